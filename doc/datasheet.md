# akitap — datasheet (first cut, pre-layout, ASAP7 predictive models)

16 Gb/s NRZ receiver lane: 50 Ω termination, two-stage CTLE, current-steering summer with a direct h2
tap, one-tap look-ahead DFE (two StrongARM slicers a phase at ±h1, SR latch, selection mux, hold latch),
an error slicer, 1:4 demultiplexers with divide-by-4 word clocks, clock buffers and constant-swing bias.
Block ports and levels: `doc/interfaces.md`. The specification's rows and their status: the README.

Every figure names its run. "Unit deck" figures come from the blocks' own decks through a private
configuration (`build/dev/*.toml`, not committed; the decks are under `bench/`), not from a sign-off run.

## Lane (sign-off bench `lane`)
See the README's table for the figures of the CI run. Operating point used at 16 Gb/s, chosen at tt
(bench/lane.py, `OPERATING_POINT`): CTLE code 5, h2 code 0, h1 −3.6 mV, dLev 216.4 mV, sampling 327.7 ps
after the driver's bit boundary. Average power at tt 4.11 mW (0.257 pJ/bit), of which the clock sources
3 µW (`signoff sim signoff/akitap.toml lane --corner tt`, 2026-12-19).

## Channel (sign-off bench `channel`, tt, 2026-12-19)
Board trace: two uncoupled 50 Ω legs, 16 RLGC cells of two 8 ps sections (256 ps), skin R–L and dielectric
R–C branches in every cell; 150 fF pad and ESD capacitance at each end (`channel`). Loss at 8 GHz 16.251 dB
(trace alone), 16.50 dB with the pads; transient pulse against the IFFT of S21: 0.085 %. Single-bit pulse
(900 mVppd driver): peak 173.2 mV, h−1 31.5, h1 79.3, h2 31.1, h3 19.0 mV. Plot: `plots/channel_loss.png`.

## Front end (bench `ctle` and unit deck bench/fe_sweep.sp, 2026-12-19)
| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| CTLE peaking, code 15 (dB) | 17.60 | 16.80 | 14.05 | 16.19 |
| least tail Vds, full-swing transient (mV) | 206 | 198 | 162 | 220 |
| summer output CM (V) | 0.506 | 0.471 | 0.481 | 0.540 |
| summer gain (dB) | +3.35 | +1.83 | +1.44 | +4.25 |
| h2 tap (mV a code) | 1.092 | 1.023 | 1.041 | 1.141 |
| CTLE 1 / CTLE 2 / summer / bias (mW) | 1.20 / 1.19 / 1.36 / 0.04 | 0.96 / 0.95 / 1.07 / 0.03 | 1.38 / 1.36 / 1.53 / 0.04 | 1.56 / 1.58 / 1.80 / 0.05 |

rx_term passes 0.6 of the pad voltage (20 + 30 Ω legs) to keep the CML stages out of compression; the
`iref` reference is 0.30 V; constant-swing tails = 0.30 V / (28.8 kΩ·rscale). The cal shunt leaves
34–52 % of a residual input. Peaking by code at tt: 9.4 dB (code 0) to 17.6 dB (code 15).

## Slicer path (bench `spath`; unit decks bench/aperture.sp, sa_delay, sa_trim, sa_power; 2026-12-19/20)
| | tt | ss | ss_rlow | ff | ss, wires ×2 |
|---|---|---|---|---|---|
| h1 loop: clk → mux out + hold-latch setup (ps), limit 62.5 | 26.26 | 36.46 | 36.46 | 19.84 | 48.29 |
| of which hold-latch setup (ps), plan ≤ 6 | 4.83 | **6.51** | 6.51 | 3.79 | 8.5 |
| aperture after the ideal clock (ps) | 10.55 | 13.36 | 13.36 | 8.43 | |
| strongarm clk → out at 25 mV (ps), plan ≤ 28 | 9.5 | 13.0 | 13.0 | 7.3 | |
| trim step (mV a code) and reach from code 0 (mV) | 3.2, ±99 | 4.6, ±142 | | 2.1, ±66 | |

Hold-latch setup misses the plan's 6 ps sub-budget at ss by 0.5 ps; the loop's one-UI row holds with
26 ps to spare. The sr_latch is not the plan's NAND form (its reset took 16.5 ps at ss): each active-low
input drives its own side up and the other side down; weak keepers hold. Five slicers with their latches
take about 0.10 mW at tt; two muxes and two hold latches 14 µW.

## Clocked blocks (unit decks bench/dig_*.sp, 2026-12-19)
| | tt | ss | ff |
|---|---|---|---|
| clk_buf worst 20–80 % edge at its lane loads (ps), plan ≤ 10 | 3.78 | 5.21 | 3.07 |
| four clock buffers with loads (µW) | 122 | 106 | 153 |
| h2_ser first movement after the edge (ps), plan ≥ 15 | 20.4 | 27.1 | 16.1 |
| h2_ser 95 % settled (ps) | 31.4 | 42.8 | 24.1 |
| demux q change after ck2g falls (ps), plan ≤ 100 | 9–11 | 13–15 | 7–8 |
| demux shift setup / hold margin (ps), plan ≥ 30 | 36.0 / 32.6 | 34.9 / 32.6 | 37.1 / 31.5 |
| 3 demux4 + 2 div4 (µW) | 41.8 | 39.3 | 48.0 |

At ss the h2 tap leaves the summer about 30 ps to settle, not the 40 ps of the plan's timing budget.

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
