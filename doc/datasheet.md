# akitap — datasheet (first cut, pre-layout, ASAP7 predictive models)

16 Gb/s NRZ receiver lane: 50 Ω termination, two-stage CTLE, current-steering summer with a direct h2
tap, one-tap look-ahead DFE (two StrongARM slicers a phase at ±h1, SR latch, selection mux, hold latch),
an error slicer, 1:4 demultiplexers with divide-by-4 word clocks, clock buffers and constant-swing bias.
Block ports and levels: `doc/interfaces.md`. The specification's rows and their status: the README.

Every figure names its run. "Unit deck" figures come from the blocks' own decks through a private
configuration (`build/dev/*.toml`, not committed; the decks are under `bench/`), not from a sign-off run.

## Lane (sign-off bench `lane`, the CI run of fd18fa0, 2026-12-20)
Each lane run first runs the model at its corner (Model, below) and takes its codes and eye centre: the
hand-chosen operating point of the first cut is gone. The thresholds are ideal sources at 2.5 mV a code
(the threshold DAC is not built).

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| the model's codes: CTLE, h1, dLev, h2 (signed) | 14, 0, 28, −11 | 10, 1, 24, −8 | 15, 1, 19, −5 | 15, −2, 25, −6 |
| sampling instant after the driver's bit boundary (ps); ck0 at (ps) | 332.2; 46.44 | 336.9; 48.07 | 332.4; 43.70 | 328.9; 45.42 |
| PRBS7 errors in 512 checked bits | 0 | 0 | 0 | 0 |
| sampling margin, worst of the four speculative slicers (mV), row ≥ 25 | 56.17 | 46.84 | 36.30 | 50.17 |
| the model's margin over the same bits, codes and phase (mV) | 56.82 | 47.13 | 36.33 | 51.23 |
| agreement, \|model − transistor\| / transistor (%), row ≤ 20 | 1.16 | 0.61 | 0.06 | 2.11 |
| average power (mW) and energy (pJ/bit) | 3.965, 0.2478 | 3.189, 0.1993 | 4.399, 0.2749 | 5.185, 0.3241 |
| CPU of the run, model included (CPU-s) | 1,381.5 | 1,321.1 | 1,371.2 | 1,455.5 |

At 20 Gb/s (the stretch row, tt, same run): the model's codes CTLE 9, h1 5, dLev 19, h2 −5, sampling 321.4 ps
after the bit boundary; 0 errors in 512 bits, margin 32.90 mV, agreement 1.59 %, 1,176.3 CPU-s.
Energy: every source of the lane deck but the far-end driver over the 512 checked bits (the clock sources
3 µW). The adaptation puts almost all of h1 into the CTLE (h1 within 5 mV of 0 at every corner): the look-ahead
slicers then sit a few mV apart. What the DFE (h1 and h2) buys at the adapted CTLE code is in the Model table.

## Channel (sign-off bench `channel`, tt, 2026-12-19)
Board trace: two uncoupled 50 Ω legs, 16 RLGC cells of two 8 ps sections (256 ps), skin R–L and dielectric
R–C branches in every cell; 150 fF pad and ESD capacitance at each end (`channel`). Loss at 8 GHz 16.251 dB
(trace alone), 16.50 dB with the pads; transient pulse against the IFFT of S21: 0.085 %. Single-bit pulse
(900 mVppd driver): peak 173.2 mV, h−1 31.5, h1 79.3, h2 31.1, h3 19.0 mV. Plot: `plots/channel_loss.png`.

## Front end (bench `ctle`, the CI run of fd18fa0, 2026-12-20)
| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| CTLE peaking, code 15 (dB), row ≥ 11 at ss, ss_rlow | 13.42 | 12.88 | 11.52 | 12.89 |
| cascade gain at DC / at 8 GHz, code 15 (dB) | −12.27 / +1.15 | −12.66 / +0.21 | −12.49 / −0.97 | −11.98 / +0.91 |
| compression of the largest long run, worst of codes 0, 15 (%), row ≤ 10 | −1.09 | 1.37 | 0.18 | −1.43 |
| long run at the summer, code 15 (mV differential) | 75.9 | 69.9 | 56.9 | 74.4 |
| summer output where compression reaches 10 %, code 15 (mV) | 140.5 | 104.6 | 103.6 | 157.8 |
| full-swing transient's summer peak, code 15 / 0 (mV; h2 tap at code 32 included) | 129.6 / 91.4 | **144.3** / 87.3 | 97.2 / 77.9 | 122.6 / 91.0 |
| least tail Vds, full-swing transient (mV), own row ≥ 80 | 123.2 | 142.1 | 129.5 | 117.8 |
| h2 tap, mV a code at d(k−2) = +1 / −1; at code 63 (mV) | 1.271 / 1.271; 78.3 | 1.249 / 1.249; 75.1 | 1.216 / 1.216; 71.7 | 1.289 / 1.289; 80.3 |

Level plan (DR12): rx_term passes 0.55 of the pad voltage (22.5 + 27.5 Ω legs). Each CTLE stage has a fixed
Rs of 750 Ω (DC gain about 0.49 at tt) and a 240 Ω resistor in series with its capacitor bank, so it stays
degenerated at the frequencies of a pulse's peak; the code switches only capacitance (7.5 fF a step), so the
DC gain is the same at every code and code 0 is flat. The summer has no degeneration capacitor. Negative
compression is expansion. At ss, code 15, the full-swing transient (a long run, then a transition) goes 39.7
mV beyond the DC range where compression stays within 10 %; the model adapts ss to code 10, and its
single-bit check holds within 3 % at the adapted code at every corner (Model, below); listed as DR12 on
`signoff/pending`. The front end draws 5.19 mA at tt (private operating-point runs, 2026-12-20); the tails
are unchanged from the first cut.

## Slicer path (bench `spath`, the CI run of fd18fa0; aperture from the model's runs in it; unit decks bench/unit/sa_delay, sa_trim, sa_power, held_cin)
| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| h1 loop: clk → mux out + hold-latch setup (ps), limit 62.5 | 26.80 | 37.37 | 37.37 | 20.20 |
| of which hold-latch setup (ps), plan ≤ 6 | 5.34 | **7.37** | 7.37 | 4.13 |
| aperture after the ideal clock, at the summer's output common mode (ps) | 10.75 | 13.85 | 13.75 | 8.43 |
| strongarm clk → out at 25 mV (ps), plan ≤ 28 (2026-12-19, at 0.55 V) | 9.5 | 13.0 | 13.0 | 7.3 |
| trim step (mV a code) and reach from code 0 (mV), at the summer's output common mode | 2.44, ±75.5 | | | 2.13, ±65.8 |

The spath bench loads each held bit with 3.4 fF (h2_ser's data input with its latch open, 2.76 fF, and
demux4's, 0.64 fF: unit deck bench/unit/held_cin.sp at tt, 2026-12-20), not the 0.7 fF it assumed before, and the
hold latch's output buffer is 6 fins (was 4). Hold-latch setup misses the plan's 6 ps sub-budget at ss by
1.4 ps; the loop's one-UI row holds with 25 ps to spare. With wires doubled at ss the selected mux output
misses one UI on 6 checked changes (stretch row loop_delay_wire2x, on `signoff/pending`). Trim at the lane's
common mode: bench/unit/sa_trim.sp through a private configuration, 2026-12-20 (at 0.55 V it read ±94.7 mV at tt,
DR16). The sr_latch is not the plan's NAND form (its reset took 16.5 ps at ss): each active-low input drives
its own side up and the other side down; weak keepers hold. Five slicers with their latches take about 0.10
mW at tt; two muxes and two hold latches 14 µW.

## Clocked blocks (unit decks bench/unit/dig_*.sp, 2026-12-19)
| | tt | ss | ff |
|---|---|---|---|
| clk_buf worst 20–80 % edge at its lane loads (ps), plan ≤ 10 | 3.78 | 5.21 | 3.07 |
| four clock buffers with loads (µW) | 122 | 106 | 153 |
| h2_ser first movement after the edge (ps), plan ≥ 15, worst of hs = 0 and 1 (2026-12-20) | 20.4 | 27.1 | 16.1 |
| h2_ser 95 % settled (ps), worst of hs = 0 and 1 (2026-12-20) | 32.5 | 43.7 | 24.7 |
| demux q change after ck2g falls (ps), plan ≤ 100 | 9–11 | 13–15 | 7–8 |
| demux shift setup / hold margin (ps), plan ≥ 30 | 36.0 / 32.6 | 34.9 / 32.6 | 37.1 / 31.5 |
| 3 demux4 + 2 div4 (µW) | 41.8 | 39.3 | 48.0 |

At ss the h2 tap leaves the summer about 30 ps to settle, not the 40 ps of the plan's timing budget.

## Model (model/, sign-off bench `model`, the CI run of fd18fa0, 2026-12-20)
Pulse responses from the transistor blocks at the corner: the ac response of channel + rx_term + CTLE ×2 +
summer (loaded by five strongarms) at each of the 16 CTLE codes, times one driver bit's spectrum, through an
inverse FFT; checked against a full-swing transient single-bit pulse at the adapted code (tolerance 3 % of the
peak). The h2 tap's mV a code at both signs from DC points; the aperture from bench/aperture.sp; thresholds at
2.5 mV a code (nominal). Adaptation: the logic's sign-sign LMS core (model/adapt.py, bit-exact with
rtl/adapt.sv) on the model's own decisions, from reset codes, through the logic's sequence (adapt 8,192 words,
calibration 2,080, adapt 8,192), 1 mV rms noise. Then the peak-distortion eye of the unrolled DFE, the
statistical BER with 1 ps rms random jitter and 1 mV rms noise, the bathtub, and the sampling phase at its
centre (re-adapted from reset when the centre moves more than 2 ps).

| | tt | ss | ss_rlow | ff | ss, wires ×2 |
|---|---|---|---|---|---|
| timing margin at 1e-12 (UI), row ≥ 0.20 | 0.5319 | 0.5342 | 0.5515 | 0.5528 | 0.5339 |
| adaptation, words to settle (row ≤ 20,000) | 7,236 | 1,270 | 4,738 | 3,556 | 1,301 |
| main cursor h0 at the eye centre (mV) | 70.28 | 59.85 | 47.30 | 62.62 | 59.73 |
| peak-distortion margin, look-ahead DFE with h2 tap (mV) | 50.52 | 41.41 | 31.52 | 42.82 | 41.66 |
| the same with the DFE off (h1 = h2 = 0), at the adapted CTLE code, its best phase (mV) | 37.82 | 32.58 | 27.01 | 36.18 | 32.45 |
| transient single-bit pulse against the ac-built one, at the adapted code (%) | 1.49 | 1.78 | 1.15 | 1.04 | 1.78 |
| DR4: −h1 margin after adapt 1 / after the second cal and adapt 2, 10 mV at the summer (mV) | 28.93 / 49.48 | 20.92 / 40.52 | 10.90 / 30.50 | 21.24 / 40.84 | 19.92 / 40.77 |
| CPU of the bench (CPU-s), of which transistor runs | 97.7, 83.7 | 102.9, 87.1 | 98.4, 83.7 | 108.9, 93.1 | 83.7, 71.6 |

What the look-ahead DFE and the h2 tap buy at the adapted codes: 12.7 mV at tt, 8.8 at ss, 4.5 at ss_rlow and
6.6 at ff of peak-distortion margin. Voltage budget at ss_rlow (per side at the slicer input, the model's
log): h0 47.30 mV; h1 0.87 mV against a threshold of 2.50 mV (1.63 mV error); h2 −6.83 mV against the tap's
−6.08 mV (code −5; 0.75 mV left); pre-cursor h−1 3.37 mV; h3…h7 4.64 mV; h8…h30 5.40 mV; margin 31.52 mV.
Plots: `plots/bathtub_tt.png` (doc/plots/plot_bathtub.py) and `plots/training_tt.png` (doc/plots/plot_training.py),
from the tt model run of the CI run above.

## Logic (rtl/, sign-off bench `logic`)
Synthesisable SystemVerilog, top `rx_logic`: the word-clock divider and deserialiser (ck2g ÷ 4, 32 data bits
and 16 error samples a word at 500 MHz), loss of signal, a PRBS7 checker, the sign-sign LMS of h1, dLev, h2
(signed) and the CTLE code, the offset calibration (the summer's path-offset code, then the five trims), the
sequencer (cal → adapt → cal → adapt → check → ready, with requests to the user for an idle or a PRBS7 far end)
and an APB-style register block. Behaviour: `doc/logic.md`; registers: `doc/registers.md`; ports against the
lane's: `doc/interfaces.md`, "The logic". The transistor lane does not run under the logic yet.

| | figure | run |
|---|---|---|
| generic synthesis (Yosys, read_slang, `synth`; not the ASAP7 flow) | 6,348 cells, 672 flip-flops, no latch | `yosys -p "read_slang …; synth -top rx_logic; stat"`, 2026-12-20 |
| one offset calibration at the reset registers | 2,080 words (4.2 µs at 500 MHz): 65 windows of 16 + 16 words | doc/logic.md |
| one adapt step at the reset registers | 8,192 words without loss of signal | doc/registers.md, ADCFG |
| logic bench against a behavioural lane and the model's core | 13 cases, 0 failures, about 35 s | `signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20 |
| the bench's default lane (h0 188 mV, h1 78 mV at CTLE code 8) trained from reset | READY at CTLE 11, h1 27 codes, dLev 73, h2 −29; 0 errors in 18,272 bits | logic bench case obey_requests, same run |
