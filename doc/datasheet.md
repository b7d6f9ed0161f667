# akitap — datasheet

akitap is a 16 Gb/s NRZ receiver lane on the ASAP7 predictive kit, at 0.7 V ±5 % and −40…125 °C, pre-layout.
It takes the differential signal from its pads after a board trace with 16 dB of loss at 8 GHz and delivers
32-bit words at 500 MHz. The signal passes a 50 Ω termination, two source-degenerated CTLE stages with a 4-bit
peaking code and a current-steering summer that subtracts the second post-cursor (a direct h2 tap). Each of the
two half-rate phases (8 GHz clocks) samples it with two StrongARM slicers, one at +h1 and one at −h1, and a
mux picks the one whose guess of the previous bit was right once the other phase's held decision is valid: the
look-ahead DFE. An error slicer at +h1 + dLev gives the adaptation its error sign after a 1. Two 1:4
demultiplexers with divide-by-4 clocks hand 4-bit words a phase at 2 GHz to the logic, which builds the 32-bit
word, checks PRBS7, calibrates every slicer's offset and adapts h1, h2, dLev and the CTLE code by sign-sign LMS.
Thresholds come from five 8-bit threshold DACs, each slicer has a 6-bit offset trim and the summer a 7-bit
path-offset DAC.

Every figure below names its run. "Schematic" figures are the transistor netlists of `spice/` simulated in
ngspice (no block is extracted and none is drawn); "model" figures are the Python model's (`model/`: pulse
responses measured on the transistor blocks, then peak-distortion analysis, statistical BER and adaptation);
the logic's are Verilator's and the OpenROAD flow's. Each table between `figures` marks is written by
`doc/figures.py` from a sign-off run's folder (`.venv/bin/python doc/figures.py build/signoff/akitap/spec --run
"NAME, DATE" doc/datasheet.md`), so a new CI run drops in whole. The history of each figure (earlier runs, what
was tried) is in doc/design-notes.md; the review items (DR…) in doc/review.md.

## Operating conditions

| | |
|---|---|
| data rate | 16 Gb/s NRZ (20 Gb/s stretch row at tt) |
| supply, temperature | 0.7 V ±5 %; −40…125 °C |
| corners | tt (TT, 0.70 V, 25 °C); ss (SS, 0.665 V, 125 °C, R +20 %, C +10 %); ss_rlow (as ss, R −20 %); ff (FF, 0.735 V, −40 °C, R −20 %, C −10 %); "wires ×2": every node's 0.15 fF doubled |
| channel | board trace, RLGC ladder with skin and dielectric loss, 150 fF pad and ESD each end; far-end driver 900 mVppd into a matched 100 Ω load (each leg ±450 mV open circuit behind 50 Ω), 20 ps edges |
| clocks | 8 GHz quadrature (ck0, ck90, ck180, ck270) from the bench; words at 500 MHz |
| mismatch | 8 mV σ threshold offset a transistor (offset bench only; the lane runs nominal devices) |

## Results against the specification

The sign-off's table of the CI run of bfff999 (`.ci/run` on a clean clone → `make test` → `signoff run
signoff/akitap.toml`, 2026-12-23; SIGNOFF PASS, 31 of 31 spec items, 10 of 10 planted faults caught) is the
README's results table; the tables below give every row at every corner with the figures beside it.

## Lane (sign-off bench `lane`; schematic, with the model's figures marked)

Each lane run first runs the model at its corner and takes its eye centre; `rx_logic` itself (Verilator) then
trains the model's lane from reset to READY at that phase, and the transistor lane runs PRBS7 through the channel
on rx_logic's codes, with the threshold offsets that its calibration finds and ck0 at (eye centre − aperture).
rx_logic's five trims and its path code go to rx_lane's trim and path ports; on the lane's nominal devices its
calibration finds them 0 at every deck. Errors are counted on the demultiplexed outputs over 512 bits after
training.

**The lane's margin is the margin of nominal slicers** (no mismatch, trims at the codes that rx_logic finds: 0).
A trimmed part's margin is the
model's row margin_offset: the model's peak-distortion margin with 5 mV left on the worse side of each
speculative threshold after calibration (row ≥ 25 mV; the row "margin_offset" below).

<!-- figures lane -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff | tt, 20 Gb/s | ss, wires ×2 |
|---|---|---|---|---|---|---|
| rx_logic's codes: CTLE, h1, dLev, h2 (model's lane) | 14, 0, 28, −10 | 10, 1, 25, −7 | 14, 2, 20, −5 | 15, 0, 24, −5 | 9, 5, 19, −5 | 9, 2, 25, −7 |
| model/train.py's codes on the same lane | 14, 0, 29, −10 | 10, 1, 26, −8 | 14, 2, 20, −5 | 15, 0, 24, −6 | 9, 5, 19, −5 | 9, 2, 25, −7 |
| the model's eye centre (ps); ck0 at (ps) | 335.4; 49.31 | 339.0; 49.26 | 330.7; 40.76 | 327.5; 43.90 | 324.7; 13.61 | 337.1; 45.23 |
| PRBS7 errors / bits checked (schematic) | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 |
| sampling margin, worst speculative slicer (mV; schematic, nominal slicers) | 54.50 | 46.25 | 36.45 | 49.51 | 32.76 | 42.99 |
| even +h1, even −h1, odd +h1, odd −h1 (mV; schematic) | 54.50, 56.77, 55.09, 57.54 | 46.43, 46.78, 46.25, 46.33 | 36.45, 36.84, 37.01, 37.50 | 49.91, 49.51, 50.42, 49.70 | 32.76, 34.55, 33.32, 35.39 | 43.90, 44.68, 42.99, 45.59 |
| model's margin over the same bits, codes and phase (mV) | 55.35 | 46.91 | 36.73 | 50.33 | 33.49 | 45.82 |
| agreement (%) | 1.56 | 1.42 | 0.77 | 1.64 | 2.25 | 6.59 |
| model: peak-distortion margin, DFE on / off (mV) | 48.39 / 37.45 | 41.22 / 32.04 | 30.60 / 26.18 | 42.31 / 35.96 | 24.30 / 16.31 | 38.02 / 30.96 |
| model: margin_offset, 5 mV off each threshold (mV) | 44.40 | 36.59 | 26.87 | 37.76 | 20.31 | 34.15 |
| energy (pJ/bit; schematic) | 0.2950 | 0.2374 | 0.3273 | 0.3862 | 0.2403 | 0.2427 |
| CPU of the run, model and rx_logic included (CPU-s) | 815.9 | 772.8 | 784.8 | 833.2 | 725.6 | 764.1 |
<!-- end figures -->

Rows: PRBS7 error-free (≤ 0 errors, ≥ 508 bits) at every corner and at 20 Gb/s at tt (stretch); sampling margin
≥ 25 mV (worst of the four; with wires ×2 a stretch row); agreement ≤ 20 %; energy ≤ 0.8 pJ/bit at tt (every
source of the lane deck but the far-end driver, clock buffers included, logic excluded). The model's
margin_offset at 20 Gb/s (20.31 mV) is not a row. rx_logic's threshold offsets are er −1, ep −1, em 0, op −1,
om 0 at every corner (READY after 22,047 words); the threshold DAC's mV a code is in the Model table.

![Lane eye at tt](plots/eye_tt.png) ![Lane eye at ss](plots/eye_ss.png)

`plots/eye_tt.png`, `plots/eye_ss.png` (schematic): the summer's differential output folded on the sampling
instants of the 512 checked bits, thresholds ±h1 dashed; `doc/plots/plot_eye.py` on the lane folders tt and ss
of the CI run of 57cee57 (2026-12-22).

## What the look-ahead buys (model)

The model's peak-distortion margin at the adapted codes with the look-ahead DFE and the h2 tap, against the same
CTLE code with the DFE off (h1 = h2 = 0, at that code's best phase), from the lane and model runs above:

| | tt | ss | ss_rlow | ff | tt, 20 Gb/s | ss, wires ×2 |
|---|---|---|---|---|---|---|
| DFE on (mV) | 48.39 | 41.22 | 30.60 | 42.31 | 24.30 | 38.02 |
| DFE off (mV) | 37.45 | 32.04 | 26.18 | 35.96 | 16.31 | 30.96 |
| the DFE's gain (mV) | 10.94 | 9.18 | 4.42 | 6.35 | 7.99 | 7.06 |

On the 16 dB trace the adaptation puts almost all of h1 into the CTLE (h1 within 2 codes of 0 at 16 Gb/s), so
the DFE's gain is mostly its h2 tap, and the ±h1 slicers sit a few mV apart; at 20 Gb/s h1 is 5 codes. No
transistor run yet has the DFE carry h1 at about 0.2 h0 (the 20 dB trace at ss: the design review, DR22, on
`signoff/pending`).

![Margin by corner](plots/margin_corners.png)

`plots/margin_corners.png`: the lane's four slicers (schematic) against the model over the same bits, the
model's peak-distortion margin with the DFE on and off, and margin_offset, at each corner;
`doc/plots/plot_margin.py` on the spec folder of the CI run of 57cee57 (lane and model benches, 2026-12-22).

## Changes from the published look-ahead DFE

The look-ahead DFE of Kajley, Hurst and Brown ("A Mixed-Signal Decision-Feedback Equalizer That Uses a Look-Ahead
Architecture", IEEE Journal of Solid-State Circuits, vol. 32, pp. 450–459, March 1997) was a mixed-signal DFE
for disk-drive read channels: it equalises in parallel for both values of the most recent decision and a
multiplexer picks one once that decision is valid, so the speed-limiting loop becomes the one through the second
most recent decision (a survey of DFEs for magnetic read channels credits it with 43 % more data rate than a
conventional DFE). akitap keeps that principle for h1 and changes the rest for a 16 Gb/s serial lane:

| published look-ahead DFE | akitap | why |
|---|---|---|
| full-rate, one decision path | half rate, two phases at 8 GHz; each phase's mux select is the other phase's held bit | one UI of 62.5 ps must hold StrongARM, latch and mux at ss; half rate gives each slicer two UI to resolve |
| both outcomes equalised in the analog path, then compared | the ±h1 guesses are slicer thresholds (±h1 codes on threshold DACs), the summer carries one path | one summer instead of two; the threshold moves only when the code does, so no analog tap settles in the loop |
| further taps fed back through the analog equaliser | one direct h2 tap in the summer from the held decision two bits back (h2_ser) | h2 comes from a held bit, outside the h1 loop; after the CTLE the cursors past h2 leave 13.5 mV of residual ISI at tt (the model's budget) |
| feedforward equaliser of sampled taps | two continuous-time source-degenerated CTLE stages with a 4-bit peaking code | no sample-and-hold at 16 Gb/s; the code switches capacitance only, so the DC gain is the same at every code |
| comparators | StrongARM slicers with SR latch, a clocked selection mux and a hold latch | CMOS-level decisions at 8 GHz on ASAP7, where a CML latch needs about 0.3 V of swing |
| adaptation of the taps | sign-sign LMS on h1, h2, dLev and the CTLE code with up/down counters in synthesised logic, on an error slicer at +h1 + dLev used only after a 1 | one extra slicer a lane; the logic also calibrates each slicer's offset trim and threshold offset, which 8 mV σ mismatch a device needs |

## Interfaces and registers

The lane's block ports, levels and clocking are in `doc/interfaces.md`; the logic's behaviour in `doc/logic.md`;
its registers in `doc/registers.md`. In short:

| interface | signals | levels and timing |
|---|---|---|
| pads | padp, padn | 50 Ω a leg to a decoupled centre tap at vcm; 0.55 of the pad voltage to the CTLE |
| clocks and reset (from the bench) | ck0, ck90, ck180, ck270; rstb | 8 GHz rail-to-rail quadrature; ck0 rising the even sampling edge, ck180 the odd; rstb released once |
| bias | iref | 0.30 V reference, tails I = Vref/R |
| lane → logic | de[3:0], do[3:0], er[3:0], ck2g | 4-bit words a phase and the error samples, changing 0–100 ps after ck2g (2 GHz) falls |
| logic → lane | ctle[3:0], h2_mag[5:0], h2_sgn, th_ep/em/op/om/er[7:0], tr_*[5:0], po[6:0], cal | codes from registers on wclk, two's-complement thresholds; cal high shunts the pads |
| logic: host | wclk (500 MHz out), psel, penable, pwrite, paddr[7:0], pwdata, prdata, pready, pslverr | APB-style, no wait states |
| logic: status and requests | ready, failed, los, locked, req_idle, req_prbs | the sequencer's state and its requests for an idle or a PRBS7 far end |

| addr | register | access | |
|---|---|---|---|
| 0x00 | ID | RO | 0x414B5401 |
| 0x04 | CTRL | RW | run, ack, clr |
| 0x08, 0x0C | STATUS, FLAGS | RO | state, requests, time-outs, saturation, clamp and cut flags |
| 0x10–0x1C | TO_REQ, TO_CAL, TO_ADAPT, TO_CHECK | RW | time-outs in words |
| 0x20–0x30 | SEQCFG, CALCFG, ADCFG, ADGAIN, RSTCODES | RW | retries, calibration, adaptation and reset codes |
| 0x34 | CODES | RO | the codes now |
| 0x38, 0x3C | LOSCFG, CHKCFG | RW | loss of signal, checker |
| 0x40, 0x44 | CHK_BITS, CHK_ERRS | RO | PRBS7 bits and errors |
| 0x48–0x58 | TRIM0, TRIM1, THRESH, ERRTH, THOFS | RO | calibration results and the thresholds driven |

## Channel (sign-off bench `channel`; schematic)

Two uncoupled 50 Ω legs, 16 RLGC cells of two 8 ps sections (256 ps), skin R–L and dielectric R–C branches in
every cell, 150 fF pad and ESD capacitance each end. Rows: loss 16.0–16.5 dB at 8 GHz (trace alone); transient
pulse within 5 % of the inverse FFT of its S21.

<!-- figures channel -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt |
|---|---|
| insertion loss at 8 GHz, trace alone (dB) | 16.251 |
| transient pulse against the IFFT of S21, worst sample (% of peak) | 0.0848 |
| single-bit pulse at the far end: peak; h−1, h1, h2, h3 (mV) | 173.2; 31.5, 79.3, 31.1, 19.0 |
<!-- end figures -->

![Channel loss](plots/channel_loss.png)

`plots/channel_loss.png` (schematic): the trace's loss and its pulse, transient against the IFFT of S21;
`doc/plots/plot_channel.py` on the channel folder of the CI run of 57cee57 (tt, 2026-12-22).

## Front end (sign-off benches `ctle` and `headroom`; schematic)

rx_term passes 0.55 of the pad voltage. Each CTLE stage has a fixed 750 Ω source resistance and a 240 Ω
resistor in series with its capacitor bank (7.5 fF a code step); the summer has no degeneration capacitor.
Bench ctle runs the ac response, the DC transfer and the h2 tap; bench headroom the two full-swing transients.
Rows: peaking ≥ 11 dB at code 15 at ss and ss_rlow; own rows: least tail Vds ≥ 80 mV, compression of the
largest long run ≤ 10 % (negative is expansion).

<!-- figures front -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| CTLE peaking, code 15 (dB) | 13.39 | 12.85 | 11.51 | 12.86 |
| cascade gain at DC / at 8 GHz, code 15 (dB) | −12.27 / 1.12 | −12.66 / 0.19 | −12.49 / −0.98 | −11.98 / 0.88 |
| compression of the largest long run, worst code (%) | −1.09 | 1.38 | 0.18 | −1.43 |
| least tail Vds, full-swing transient (mV; bench headroom) | 123.2 | 142.1 | 129.5 | 117.8 |
| long run at the summer / where compression reaches 10 %, code 15 (mV) | 75.9 / 140.5 | 69.9 / 104.1 | 56.9 / 103.6 | 74.4 / 157.8 |
| h2 tap, mV a code; at code 63 (mV) | 1.271; 78.3 | 1.249; 75.1 | 1.216; 71.7 | 1.289; 80.3 |
<!-- end figures -->

At ss, code 15, the full-swing transient goes beyond the DC range where compression stays within 10 % (DR12 on
`signoff/pending`); the model adapts ss to code 10.

## Slicer path (sign-off bench `spath`; schematic)

The h1 loop: from the clock's mid-swing to the selection mux's output at mid-swing, plus the setup time of the
hold latch, with a 25 mV input, both select values, at trims 0 and ±31. Row ≤ 62.5 ps (one UI); with wires
doubled at ss a stretch row.

<!-- figures spath -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff | ss, wires ×2 |
|---|---|---|---|---|---|
| h1 loop: clk → mux out + hold-latch setup, trims 0 and ±31 (ps) | 28.48 | 39.90 | 40.21 | 21.48 | none: 27 of 181 checks miss |
| clk → mux out at trims 0 / ±31 (ps) | 21.93 / 23.00 | 31.03 / 32.39 | 31.30 / 32.70 | 16.28 / 17.18 | 41.84 / 43.77 |
| hold-latch setup (ps) | 5.48 | 7.51 | 7.51 | 4.30 | 9.61 |
| clock buffer (ps) | 9.52 | 11.93 | 11.93 | 7.94 | 12.98 |
<!-- end figures -->

With wires doubled at ss the selected mux output misses one UI on 27 of 181 checked changes, so the stretch row
loop_delay_wire2x has no figure (`signoff/pending`, loop-wire2x). The bench drives the slicers and clocks from
ideal sources (DR23 on `signoff/pending`).

## Threshold DAC (sign-off bench `threshold`; schematic)

Five 8-bit binary-weighted resistor DACs driven at CMOS levels, two's complement as the logic sends it; a code
is a ratio of resistors times vdd. One DAC loaded by its strongarm, clocked, every code −127…127. Own rows:
2.28–2.6 mV a code, no clipping within ±127, ≤ 20 µW at tt, full-scale step to half an LSB ≤ 2,000 ps, the
clock's kick ≤ 0.25 LSB.

<!-- figures threshold -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| mV a code (least squares) | 2.4373 | 2.3135 | 2.3104 | 2.5595 |
| worst INL (LSB) | 0.0039 | 0.0048 | 0.0072 | 0.0037 |
| clipping code (128: none within ±127) | 128 | 128 | 128 | 128 |
| common mode less the summer's output common mode (mV) | −1.9 | 6.8 | −4.5 | −9.7 |
| static power at code 0 / full scale (µW) | 18.59 / 13.04 | 15.79 / 11.60 | 22.70 / 16.44 | 25.44 / 17.79 |
| full-scale step to half an LSB (ps) | 920 | 1171 | 796 | 669 |
| the clock's kick, averaged / at a rising edge (LSB) | 0.0004 / 0.73 | 0.0024 / 0.55 | 0.0007 / 0.50 | 0.0011 / 1.00 |
| CPU-s | 35.0 | 33.5 | 33.4 | 34.3 |
<!-- end figures -->

The power row is at tt; at ss_rlow and ff a DAC draws more than 20 µW (five of them 0.127 mW of the lane's 6.2 mW
at ff).

## Offset and trim (sign-off benches `offset`, `trim` and `ports`; schematic)

The offset bench runs the logic's own calibration (rtl/offset_cal.sv, held bit-exact with the bench by
tests/test_offset_cal.py: the path-offset DAC, then each slicer's trim, then each slicer's threshold offset) on
30 seeded draws a corner (seeds 1001–1030) of every transistor of the path and of the five slicers with their
threshold DACs, 8 mV σ a device. **Row offset is the worst |residual| after trim of 150 slicers a corner (30
draws of five)**, at threshold code 0; threshold_error is the worst residual of the speculative thresholds
against the error slicer after the whole calibration; trim_range the nominal trim's reach each way. The trim
bench clocks one strongarm at 8 GHz and compares its trip after 16 cycles of 0s and of 1s at trim codes 0, ±1,
±3, ±7, ±15, ±31 (row trim_memory_mv ≤ 0.5 mV). The ports bench sends the trims and the path code through
rx_lane's own ports and instance lines at ss and ff: the whole lane under its clock, each slicer's trip at trims 0,
+31 and −31 by bisection on the pads, the ±31 trips read with the path code at ∓63 to bring them within the front
end's reach (row trim_reach_lane ≥ 50 mV, the least of the ten shifts). Rows: offset ≤ 12 mV; trim_range
≥ 50 mV; own rows threshold_error ≤ 5 mV, trim_memory_mv ≤ 0.5 mV, trim_reach_lane ≥ 50 mV.

<!-- figures offset -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| worst \|residual\| after trim, 150 slicers (mV; row offset) | 6.25 | 6.25 | 8.25 | 3.75 |
| worst threshold error against the error slicer (mV) | 3.200 | 3.465 | 3.465 | 3.840 |
| the trim's reach, nominal, least way (mV) | 110 | 127 | 163 | 99 |
| the trim's reach through rx_lane's trim ports, least of ten (mV; bench ports) | not run | 139.6 | not run | 112.2 |
| the path code −63 / +63 through rx_lane's path port, at the summer (mV; bench ports) | not run | 115.2 / −114.5 | not run | 129.3 / −128.6 |
| σ before trim, path and slicer, of 150 (mV) | 40.16 | 35.02 | 31.49 | 44.80 |
| σ of the residual after trim (mV) | 2.21 | 2.43 | 3.42 | 1.88 |
| saturated codes | 0 | 0 | 0 | 0 |
| CPU of the bench (CPU-s) | 413 | 427 | 430 | 434 |
| trim under the clock: trips after 0s and 1s, worst code (mV; bench trim) | 0.008 | 0.025 | 0.033 | 0.011 |
| clocked shift against single strobes (%; bench trim) | 1.68–2.89 | 1.71–3.23 | 1.55–2.69 | 1.48–2.56 |
<!-- end figures -->

The bench decides in single strobes, where the logic calibrates under the lane's clock: there a trim code moves
the trip by the clocked shift above more, so a residual may read up to that share of its slicer's trim shift low
(about 1.5 mV at the draws' largest trims). Not in the bench: the slicers' kicks on each other through the
summer's outputs, noise, and the sr_latch's own memory (1.0–2.1 mV; `signoff/pending`, latch-memory).

**The 200-draw make target.** `make offset-mc CORNER=C` runs the bench with 200 draws (seeds 1001–1200) at one
corner, outside CI. It has not ended on the resistor trim: at ss_rlow it was stopped after 125 draws (625
slicers) to free the machine for a CI run, 2026-12-21, before the trim's far ends were set each precharge: worst
|r| 8.25 mV, σ of r 3.20 mV, worst threshold error 3.47 mV, σ before trim 30.3 mV, read from the bench's
per-draw lines (`signoff/pending`, offset-mc).

## Model (sign-off bench `model`; model, on pulses measured on the schematic)

Pulse responses at the 16 CTLE codes from the ac response of channel, rx_term, both CTLE stages and the loaded
summer, checked against a transient single-bit pulse at the adapted code (≤ 3 %); the h2 tap, the threshold
DAC, the path-offset DAC, the trim under the clock and the aperture are measured on the transistor blocks at the
corner. From reset codes the logic's sign-sign LMS core (model/adapt.py, bit-exact with rtl/adapt.sv) adapts on
the model's own decisions through the logic's sequence and calibration, 1 mV rms noise; then the
peak-distortion eye, the statistical BER with 1 ps rms random jitter and the bathtub. Rows: timing margin
≥ 0.20 UI at 1e-12; adaptation ≤ 20,000 words; own rows margin_offset ≥ 25 mV and trim_step ≤ 15.9 mV.

<!-- figures model -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | tt | ss | ss_rlow | ff | ss, wires ×2 |
|---|---|---|---|---|---|
| timing margin at 1e-12 (UI) | 0.5304 | 0.5298 | 0.5413 | 0.5471 | 0.5268 |
| adaptation, words to settle | 5184 | 1130 | 2853 | 2391 | 1159 |
| codes: CTLE, h1, dLev, h2 | 14, 0, 29, −10 | 10, 1, 26, −8 | 14, 2, 20, −5 | 15, 0, 24, −6 | 9, 2, 25, −7 |
| eye centre (ps); main cursor h0 (mV) | 335.40; 70.45 | 339.01; 59.65 | 330.65; 45.00 | 327.52; 61.67 | 337.06; 55.92 |
| peak-distortion margin, look-ahead DFE and h2 tap (mV) | 48.39 | 41.22 | 30.60 | 42.31 | 38.02 |
| the same with the DFE off, adapted CTLE code, its best phase (mV) | 37.45 | 32.04 | 26.18 | 35.96 | 30.96 |
| margin_offset: 5 mV on each speculative threshold's worse side (mV) | 44.40 | 36.59 | 26.87 | 37.76 | 34.15 |
| transient pulse against the ac-built one (%) | 1.46 | 1.75 | 1.08 | 0.98 | 1.58 |
| trim under the clock: largest step (mV); mV a code | 5.701; 3.618 | 6.723; 4.212 | 9.253; 5.419 | 4.936; 3.291 | 11.701; 3.972 |
| threshold DAC (mV a code); aperture (ps) | 2.4374; 11.09 | 2.3135; 14.75 | 2.3104; 14.90 | 2.5595; 8.62 | 2.3135; 16.82 |
| CPU of the bench (CPU-s) | 124.2 | 119.4 | 135.3 | 129.0 | 110.5 |
<!-- end figures -->

Voltage budget at tt (per side at the slicer input, from the model's log of that run): h0 70.45 mV; h1 −3.63 mV
against a threshold of −1.22 mV; h2 −13.21 mV against the tap's −12.71 mV (code −10); pre-cursor h−1 5.13 mV;
h3…h7 6.76 mV; h8…h30 6.74 mV; residual ISI of the worst pattern 19.14 mV; margin 49.40 / 48.39 mV (+h1 / −h1).

![Bathtub at tt](plots/bathtub_tt.png) ![Training at tt](plots/training_tt.png)

`plots/bathtub_tt.png` (model): BER against the sampling phase at the adapted codes; `doc/plots/plot_bathtub.py`.
`plots/training_tt.png` (model): the codes against words from reset through the logic's sequence;
`doc/plots/plot_training.py`. Both on the model folder tt of the CI run of 57cee57 (2026-12-22).

## Logic (rtl/, sign-off benches `logic` and `flow`)

Synthesisable SystemVerilog, top `rx_logic`: the word-clock divider and deserialiser, loss of signal by
amplitude, a PRBS7 checker, sign-sign LMS on h1, dLev, h2 (signed) and the CTLE code, the offset calibration
(path-offset code, five trims, five threshold offsets) on an idle line only, the sequencer (cal → adapt → cal →
adapt → check → ready, with requests for an idle or a PRBS7 far end) and the register block. The logic bench runs
the RTL (Verilator) against a behavioural lane, bit for bit against the model's adaptation core and on the model's
tt lane. The flow is OpenROAD-flow-scripts on asap7 at ck2g = 2 GHz and wclk = 500 MHz, slack read in one-corner
sessions of the routed, extracted logic at the slow and the fast corner. Rows: logic failures ≤ 0, cases ≥ 12;
setup slack ≥ 0 (slow), hold slack ≥ 0 (fast), DRC violations ≤ 0.

<!-- figures logic -->
Figures of the CI run of bfff999, 2026-12-23 (doc/figures.py).

| | no corner |
|---|---|
| logic bench: cases, failures; CPU-s | 20, 0; 72.4 |
| flow: setup slack, slow; hold slack, fast (ns) | +0.0641; +0.0248 |
| flow: DRC violations; cells; area (µm²) | 0; 9131; 1145.8 |
| flow: its own two-corner setup / hold (ns; not rows) | −0.0092 / −0.1287 |
| flow: CPU-s | 1758.4 |
<!-- end figures -->

The flow bench's CPU is over its 900 CPU-s (`signoff/pending`, flow-cpu). The flow's own `make lvs` fails as
installed (asap7 sets no CDL file); nothing gates on it.

![The routed logic](plots/logic_layout.png)

`plots/logic_layout.png`: the routed logic, M2–M7 over the cells' outlines; `$PYTHON_EXE flow/plot_layout.py` on
the flow folder's 6_final.gds of the CI run of 57cee57 (2026-12-22).

![rx_logic on the model's lane](plots/logic_lane_tt.png)

`plots/logic_lane_tt.png`: rx_logic's codes on the model's tt lane (doc/plots/plot_logic_lane.py); of an earlier
lane than the CI run of 57cee57, not made again on this tree.

## What was not run

- No block is extracted or drawn: every analog figure is the schematic's with 0.15 fF a node (0.30 fF with
  wires ×2).
- The crossed corners (slow-cold, fast-hot at low supply, passives against devices) were run once per block's
  shortest bench outside CI on an older tree (doc/design-notes.md); at x3 the CTLE's peaking is 10.82 dB
  (`signoff/pending`, crossed-x3-peaking).
- The transistor lane does not run under the logic in closed loop: it takes the codes that rx_logic finds on the
  model's lane.
- Open items with their figures: `signoff/pending`.
