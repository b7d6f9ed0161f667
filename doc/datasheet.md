# akitap — datasheet (first cut, pre-layout, ASAP7 predictive models)

16 Gb/s NRZ receiver lane: 50 Ω termination, two-stage CTLE, current-steering summer with a direct h2
tap, one-tap look-ahead DFE (two StrongARM slicers a phase at ±h1, SR latch, selection mux, hold latch),
an error slicer, 1:4 demultiplexers with divide-by-4 word clocks, clock buffers and constant-swing bias.
Block ports and levels: `doc/interfaces.md`. The specification's rows and their status: the README.

Every figure names its run. "Unit deck" figures come from the blocks' own decks through a private
configuration (`build/dev/*.toml`, not committed; the decks are under `bench/unit/`), not from a sign-off run.

## Lane (sign-off bench `lane`, the CI run of 57cee57, 2026-12-22)
Each lane run first runs the model at its corner (Model, below) and takes its eye centre; then `rx_logic` itself
(Verilator) trains the model's lane at that phase from rst_n to READY (doc/logic.md, "On the model's lane"; DR19),
with the lane's latency between a code and its effect (DR26), and the lane takes rx_logic's codes; model/train.py's
codes on the same lane are printed beside them. The thresholds are codes on the five threshold DACs
(spice/tdac.sp), converted by the DAC's mV a code that the model measures at the corner: the adapted codes plus
the threshold offsets that rx_logic's calibration finds (DR18); the summer's path-offset code and the trims are 0
(nominal devices, as that calibration finds them; a code other than 0 would stop the bench, since rx_lane ties
them to 0). Each speculative slicer's margin is read at its own threshold (its code times the DAC's mV a code,
plus the strongarm's own offset at trim 0): the margin of nominal slicers; a trimmed part's is the model's row
margin_offset. The slicers carry the resistor trim with its far ends set in every precharge (spice/strongarm.sp).
The transient's largest step is 2 ps.

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| rx_logic's codes: CTLE, h1, dLev, h2 (signed) | 14, 0, 28, −10 | 10, 1, 25, −7 | 14, 2, 20, −5 | 15, 0, 24, −5 |
| model/train.py's codes on the same lane | 14, 0, 29, −10 | 10, 1, 26, −8 | 14, 2, 20, −5 | 15, 0, 24, −6 |
| threshold codes: ep, em (op, om alike), er; mV a code | −1, 0, 27; 2.4374 | 0, −1, 25; 2.3135 | 1, −2, 21; 2.3104 | −1, 0, 23; 2.5595 |
| rx_logic's threshold offsets er, ep, em, op, om; READY after (words); its step (CPU-s, build included) | −1, −1, 0, −1, 0; 22,047; 43.0 | the same; 22,047; 38.0 | the same; 22,047; 43.1 | the same; 22,047; 43.8 |
| the strongarm's own offset at trim 0 (mV) | +0.72 | +0.55 | +0.52 | +1.06 |
| the model's eye centre (ps); ck0 at (ps) | 335.4; 49.31 | 339.0; 49.26 | 330.7; 40.76 | 327.5; 43.90 |
| PRBS7 errors in 512 checked bits (driver bits 41–552) | 0 | 0 | 0 | 0 |
| sampling margin, worst of the four speculative slicers (mV), row ≥ 25 | 54.50 | 46.25 | 36.45 | 49.51 |
| the four: even +h1, even −h1, odd +h1, odd −h1 (mV) | 54.50, 56.77, 55.09, 57.54 | 46.43, 46.78, 46.25, 46.33 | 36.45, 36.84, 37.01, 37.50 | 49.91, 49.51, 50.42, 49.70 |
| the model's margin over the same bits, codes and phase (mV) | 55.35 | 46.90 | 36.73 | 50.33 |
| agreement, \|model − transistor\| / transistor (%), row ≤ 20 | 1.56 | 1.41 | 0.76 | 1.64 |
| average power (mW) and energy (pJ/bit) | 4.720, 0.2950 | 3.799, 0.2374 | 5.237, 0.3273 | 6.179, 0.3862 |
| CPU of the run, model and rx_logic included (CPU-s) | 966.7 | 882.1 | 882.5 | 969.5 |

At 20 Gb/s (the stretch row, tt, same run): rx_logic's codes CTLE 9, h1 5, dLev 19, h2 −5 (train.py's the same),
eye centre 324.7 ps; 0 errors in 512 bits, margin 32.76 mV, agreement 2.25 %, 707.1 CPU-s. With wires doubled at
ss (stretch row margin_wire2x): rx_logic's codes CTLE 9, h1 2, dLev 25, h2 −7 (train.py's the same); margin
42.99 mV, agreement 6.58 %, 721.9 CPU-s.
Energy: every source of the lane deck but the far-end driver over the 512 checked bits (the clock sources
3 µW). The adaptation puts almost all of h1 into the CTLE (h1 within 2 codes of 0 at every corner at 16 Gb/s): the
look-ahead slicers then sit a few mV apart (DR22 on `signoff/pending`). What the DFE (h1 and h2) buys at the
adapted CTLE code is in the Model table. The lane's operating point holds its storage nodes at the power-on reset
state (DR24; tests/test_lane_op.py takes it alone at every corner, at the codes' extremes and on a 20-cell trace).

Against the CI run of f0bf614 (before loss of signal by amplitude, the codes frozen at their means, the lane's
latency and the trim's far ends set): the margin moved from 54.00 to 54.50 mV at tt, 43.67 to 46.25 at ss (CTLE
10 and h1 1 in place of 9 and 2), 36.11 to 36.45 at ss_rlow and 48.25 to 49.51 at ff (h1 0 in place of −1); the
lane's CPU fell from 1,493–1,686 to 882–970 CPU-s a corner (the decks the same but for the trim's ten far-end
pmos a slicer, which add devices; the difference is not traced, and issue 23 measures cuts as ratios on one
machine).

## Channel (sign-off bench `channel`, tt, 2026-12-19)
Board trace: two uncoupled 50 Ω legs, 16 RLGC cells of two 8 ps sections (256 ps), skin R–L and dielectric
R–C branches in every cell; 150 fF pad and ESD capacitance at each end (`channel`). Loss at 8 GHz 16.251 dB
(trace alone), 16.50 dB with the pads; transient pulse against the IFFT of S21: 0.085 %. Single-bit pulse
(900 mVppd driver): peak 173.2 mV, h−1 31.5, h1 79.3, h2 31.1, h3 19.0 mV. Plot: `plots/channel_loss.png`.

## Front end (bench `ctle`, the CI run of fd18fa0, 2026-12-20)
The CI run of b0214a7 (2026-12-20; the summer now carries its path-offset DAC) gave peaking 13.39 / 12.85 /
11.51 / 12.86 dB at tt / ss / ss_rlow / ff, compress_pct −1.09 / 1.38 / 0.18 / −1.43 %, the least tail Vds as
below, peak_in_range_c15 at ss −39.3 mV; the table below is the run of fd18fa0.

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

## Slicer path (bench `spath`, the CI run of d16aace, 2026-12-21; aperture from the model's runs in it; unit decks bench/unit/sa_delay, sa_trim, sa_power, held_cin)
| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| h1 loop: clk → mux out + hold-latch setup (ps), limit 62.5, trims 0 and ±31 (2026-12-22) | 28.48 | 39.90 | 40.21 | 21.48 |
| of which hold-latch setup (ps), plan ≤ 6 | 5.48 | **7.51** | **7.51** | 4.30 |
| clk → mux out at trims 0 / ±31 (ps) | 21.93 / 23.00 | 31.03 / 32.39 | 31.30 / 32.70 | 16.28 / 17.18 |
| aperture after the ideal clock, at the summer's output common mode (ps) | 11.09 | 14.75 | 14.90 | 8.62 |
| strongarm clk → out at 25 mV (ps), plan ≤ 28 (at 0.55 V, 2026-12-22) | 9.8 | 14.0 | 14.4 | 7.4 |
| trim step (mV a code), reach from code 0 (mV) and largest step (mV), single strobes at the summer's output common mode (unit deck, 2026-12-22) | 3.35, +103.8/−103.8, 4.82 | 3.90, +120.9/−120.6, 5.80 | 5.05, +156.4/−155.9, 8.06 | 3.11, +96.5/−96.6, 4.15 |
| the trim under the lane's clock: the two data histories' trips, worst code, row trim_memory_mv ≤ 0.5 (mV) | 0.008 | 0.025 | 0.033 | 0.011 |
| the same with the sr_latch on the outputs (its own memory, signoff/pending latch-memory) (mV) | −1.37 | −1.06 | −1.04 | −2.07 |
| clocked shift against single strobes (%); the shift of code +31 at thp − thn = +71 / −71 mV against 0 (%) | 1.7–2.9; +7.9 / −1.6 | 1.7–3.2; +5.9 / −1.8 | 1.6–2.7; +6.1 / −2.7 | 1.5–2.6; +9.4 / −1.4 |

Rows loop, setup, clk → mux out and aperture: `signoff sim signoff/akitap.toml spath --corner C` and the model
bench's runs (private runs on the tree with the trim's far-end pmos, 2026-12-22; in the CI run of d16aace before it
the loop read 27.00 / 37.62 / 37.73 / 20.27 ps and the aperture 10.16 / 13.14 / 13.24 / 7.96 ps). Each trim far end
is now set to vdd in every precharge by a clocked pmos (spice/strongarm.sp; DR28): the clk pin 1.70 fF at tt (1.09
before), the clock buffer's delay up 0.84 ps at tt, and the loop is timed at trims ±31 (each trimmed slicer at the
threshold that puts its trip at its own ±h1; 0.9–1.4 ps slower than at trim 0). Clk → out: bench/unit/sa_delay.sp.
Trim under the clock: bench `trim` (`signoff sim signoff/akitap.toml trim --corner C`, 2026-12-22): one strongarm
clocked at 8 GHz, its trip after 16 cycles of 0s and of 1s at codes 0, ±1, ±3, ±7, ±15, ±31, its outputs loaded
as by the sr_latch's pins; before the far ends were set it read 5.59 mV at ss. The spath bench loads each held bit
with 3.4 fF (h2_ser's data input with its latch open, 2.76 fF, and demux4's, 0.64 fF: unit deck
bench/unit/held_cin.sp at tt, 2026-12-20), not the 0.7 fF it assumed before, and the hold latch's output buffer is
6 fins (was 4). Hold-latch setup misses the plan's 6 ps sub-budget at ss by 1.5 ps; the loop's one-UI row holds
with 22.3 ps to spare. With wires doubled at ss the selected mux output misses
one UI on 8 checked changes (15 with the rvt trim) (stretch row loop_delay_wire2x, on `signoff/pending`); with the
far-end pmos 27 of 181 (2026-12-22). Trim at the lane's common mode: bench/unit/sa_trim.sp through a private
configuration (`signoff sim build/tm/dev.toml sa_trim --corner C`, 2026-12-22), monotonic at every corner (least
step 1.40 / 1.40 / 1.10 / 1.65 mV), fail_count 0.
With the rvt trim (CI run of b0214a7) the loop was 28.06 / 38.57 / 38.57 / 21.24 ps and the aperture 11.62 / 14.92 /
14.80 / 9.09 ps: the resistor trim's integration nodes no longer carry the 64 trim fins' drains. The trim's shift grows at a large threshold: at
thp − thn = 270 mV by 18.8 % / −8.8 % of 270 mV at codes +31 / −31 (tt; 21.5 / −6.4 % at ss_rlow, 21.2 / −9.9 %
at ff, the same deck, 2026-12-22), where the rvt trim's moved by a few % (doc/design-notes.md, "strongarm: the trim's weights set by
resistors, ..."). The sr_latch is not the plan's NAND form (its reset took 16.5 ps at ss): each active-low input drives
its own side up and the other side down; weak keepers hold. Five slicers with their latches take about 0.10
mW at tt; two muxes and two hold latches 14 µW.

## Threshold DAC (spice/tdac.sp, ×5; bench `threshold`, private runs of 2026-12-20: `signoff sim` on a configuration holding that bench alone, the same deck as sign-off's)
8-bit, two's complement as the logic sends it; a binary-weighted resistor DAC driven at CMOS levels (each bit
2^k·g from thp to its level and from thn to the complement; a fixed g takes off the half step), so a code is a
ratio of resistors times vdd and a transistor's draw reaches thp − thn only through a driver's on-resistance
(about 0.5 % of its resistor). Common mode: a resistor to vdd lifts both sides to 0.73·vdd, the summer's output
common mode over the corners (the plan's replica of the summer's load was built first and dropped: against
the strongarm's 2 × 50 kΩ cmt divider it had no room inside 20 µW; doc/design-notes.md). 32 transistors,
about 8.6 kΩ a side at tt. One tdac loaded by its strongarm, clocked, every code −127…127:

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| mV a code (least squares), rows 2.28…2.6 | 2.4373 | 2.3135 | 2.3104 | 2.5595 |
| worst INL (LSB) | 0.0039 | 0.0048 | 0.0072 | 0.0037 |
| clipping code (128: none within ±127) | 128 | 128 | 128 | 128 |
| thp − thn at code 0 (mV) | −0.015 | −0.020 | −0.026 | −0.014 |
| common mode less the summer's output common mode (mV) | −1.9 | +6.8 | −4.5 | −9.7 |
| static power at code 0 / full scale (µW), row ≤ 20 at tt | 18.59 / 13.04 | 15.80 / 11.60 | **22.70** / 16.44 | **25.44** / 17.79 |
| full-scale step to half an LSB, thp − thn and cmt (ps), row ≤ 2,000 | 920 | 1,171 | 796 | 669 |
| the clock's kick, averaged / just before a rising edge at full scale (LSB) | 0.0018 / 0.80 | 0.0037 / 0.62 | 0.0019 / 0.58 | 0.0009 / 1.08 |
| CPU-s | 34.2 | 34.9 | 32.7 | 30.7 |

The LSB follows vdd (2.31–2.56 mV over the corners, against the plan's 2.5): 127 codes reach 293 mV at ss_rlow,
above the error slicer's 290 mV of DR5; the model measures the LSB at its corner and converts every threshold
code with it. Static power passes the plan's 20 µW at ss_rlow (R −20 %) and ff (0.735 V): 5 × 25.4 µW is 0.127
mW of the lane's 5.2 mW at ff. The sign-off figures of the final CI run: the README.

## Offset (sign-off bench `offset`, bench/offset.py; the CI run of 57cee57, 2026-12-22; that of f0bf614 before the trim's far ends were set)
The calibration as the logic does it (rtl/offset_cal.sv: the path-offset DAC, then each slicer's trim, then each
slicer's threshold offset, DR18), on 30 seeded draws a corner (seeds 1001–1030) of every transistor of the path
(bias, rx_term in cal with the pads at one potential, CTLE ×2 at the reset code 8, the summer at h2 code 0 with its
path-offset DAC), the five slicers (strongarm and sr_latch) and their five threshold DACs, 8 mV σ each. A draw is
two transients: the path (its operating point at code 0, then the path step, each code read after the logic's
wait), and the five slicers, each with its own threshold DAC and clk_buf, its input a DC source at the path's
output. In the slicers' transient the trim's decode and the threshold DACs' bit drivers (74 of each slicer's 131
drawn transistors) are their levels: the decode's outputs at the rails that its own devices give at the code (a
static gate that drives only gates settles to its rail whatever its draws), each driver's output its level behind
its own on-conductance at its draw, measured for each draw; every other transistor is in the transient with its
draw (the design notes, "offset bench: the slicers' static logic as its levels, ..."). Their codes follow their own
decisions inside the transient (ngspice's shared library driven from the bench); each test's code stands 27.66 ns
(cal_wait 16 words less half a word to the DAC and the 53.5 UI by which the counted word's oldest bit precedes its
edge: doc/logic.md, "The lane's latency") before one strobe of the lane's 8 GHz clock. The path step is computed from each
slicer's trip at code 0 (to 4 mV, by bisection on a series test source) and the path's own values; then the five
trim steps side by side, each slicer's residual r after its trim (threshold code 0: the row offset, as the
specification defines it), the five threshold-offset steps, and each slicer's residual e at its final codes
(adapted codes 0), both by bisection to 0.5 mV. The logic's rules are mirrored in the bench and held bit-exact with
the RTL (tests/test_offset_cal.py). The reach: one slicer with nominal devices, its trip at trims 0, +31 and −31
(threshold code 0) at the nominal path's output.

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| `trimmed_mv` worst \|r\| after the trim, row offset ≤ 12 mV | 6.25 | 6.25 | 8.25 | 3.75 |
| `threshold_error_mv` worst \|e_ep − e_er\|, \|e_em + e_er\|, \|e_op − e_er\|, \|e_om + e_er\|, row ≤ 5 mV | 3.20 | 3.47 | 3.47 | 3.84 |
| `range_mv` the trim's reach, nominal, least way, row ≥ 50 mV | 110 | 127 | 163 | 99 |
| `sigma_mv` path and slicer before trim, σ of 150 | 40.16 | 35.02 | 31.49 | 44.80 |
| `path_sigma_mv` the path at code 0, σ of 30 (the same draws as before) | 32.54 | 25.69 | 21.44 | 38.21 |
| `residual_sigma_mv` σ of r | 2.21 | 2.43 | 3.42 | 1.88 |
| saturated path or trim codes / threshold offsets | 0 | 0 | 0 | 0 |
| `cpu_s` (30 draws and the reach), the CI run of 57cee57 (one worker, the four corners at once in private runs: 409 / 411 / 426 / 414) | 438 | 436 | 476 | 510 |
| before the far ends were set (the CI run of f0bf614): trimmed_mv; threshold_error_mv; range_mv; cpu_s | 4.25; 3.66; 108; 832 | 8.25; 3.47; 127; 860 | 8.25; 3.47; 162; 833 | 6.25; 3.84; 97; 830 |

Runs: the CI run of 57cee57 (2026-12-22) gave the rows above; with the trim's far ends set in each precharge
(DR28), `OFFSET_JOBS=1 signoff sim signoff/akitap.toml offset --corner C` at the four corners at once, 2026-12-22,
gave the same rows (a machine shared with two other sessions; the CPU
reference's run of 11c854c took 291 / 308 / 297 / 301 CPU-s on a machine about 1.25 times faster). The
strongarm's ten more transistors take ten more draws each, so every slicer's draws after the first strongarm's
differ from the runs before: the rows are met on another sample of slicers. Under the lane's clock the trim's
shifts are 1.5–3.2 % larger than in the single strobes that this bench decides on (bench `trim`,
clock_gain_pct): the logic calibrates under the clock and takes that in, but a residual read here may read up to
that share of its slicer's trim shift low (at the draws' largest trims, ±16 codes, about 1.5 mV). At the error
slicer's thresholds (about ±71 mV) its trim shifts 2–4 % more on average over the two (bench `trim`,
thgain_pct): on these draws that would take threshold_error to 3.40 / 3.98 / 3.75 / 4.22 mV (a reading of the
draws, not a run; doc/design-notes.md, "trim bench: the clocked shift against single strobes, ..."). Before: the CI
run of f0bf614 (`signoff run signoff/akitap.toml`, one worker a corner; the CI run of d16aace gave the
same rows, 875 / 879 / 896 / 888 CPU-s). At ss_rlow this table held σ 32.52 mV and the worst
draw 1028 op (also 8.25 mV) before; the run that gave those figures is not on record, and the difference has not
been traced (signoff/pending, offset-repeat). The same figures,
draw by draw, came from `OFFSET_JOBS=7 signoff sim build/hF/hF_off.toml offset --corner C` (a private configuration
holding the bench alone; tt, ss, ff) and from the same bench with three workers at ss_rlow, 2026-12-21. The trim is
the resistor trim (spice/strongarm.sp: each bit a binary-weighted resistor whose far end a switch joins to the
tail); rows offset, trim_range and threshold_error are met at every corner. With the first trim (rvt devices gated
at cmt) the bench gave 13.75 / 14.25 / 15.75 / 14.25 mV (`signoff sim build/hA/hA_off.toml offset --corner C`,
2026-12-21): its steps were uneven under the draws (a carry of 17 mV at ss_rlow, seed 1008 er) and three nominal
steps wide in draws whose summer output common mode lay far under cmt (doc/design-notes.md, "strongarm: the trim's
weights set by resistors, ..."). What is left: up to one local step of the trim (about 3–7.5 mV), the SR latch's
state (1.25–1.75 mV) and the bisection's 0.5 mV; the threshold offsets take what the trims leave.

The bench's cost: with every transistor in the slicers' transient it took 1,658 / 1,634 / 1,960 / 1,633 CPU-s at tt
/ ss / ss_rlow / ff (rvt trim) and 2,036–2,347 with the resistor trim (private runs under load); the decode and the
drivers as their levels (their draws kept in the drivers' on-resistance) and the cuts in the design notes ("offset
bench: the other cuts, taken and not") brought it to 830–896 CPU-s a corner in the CI runs of b9732a1 and d16aace, and to 436–510 in the
CI run of 57cee57 (within the issue's 800 a corner; the decks the same but for the trim's far ends, so the fall
is the machine's, not a cut). On the rvt trim the reduction left every row's figure as it was at every
corner; per draw, a SAR test within a fraction of a mV of its trip decided the other way in 7 of 300 slicers at ss
and ss_rlow (the design notes, "offset bench: the slicers' static logic as its levels, ...").

Not in the bench: the lane's continuous clock (the bench decides in single strobes). Before the trim's far ends
were set in each precharge its steps under the clock were less even than in single strobes (one nominal slicer at
tt: up to 7.7 mV after 16 cycles against 3.8 mV); with them set, a strongarm's trip after 16 cycles of 0s and of 1s
differs by at most 0.033 mV (row trim_memory_mv), and its sr_latch's own state by 1.0–2.1 mV (signoff/pending,
latch-memory).

`make offset-mc CORNER=ss_rlow JOBS=2` (200 draws, seeds 1001–1200) was started on this tree and stopped after 125
draws (seeds 1001–1125) to free the machine for the CI run, 2026-12-21: over those 625 slicers the worst |r| is
8.25 mV (seed 1080, op), σ of r 3.20 mV, the worst threshold error 3.47 mV (seed 1001), σ before trim 30.3 mV (from
the bench's per-draw lines; no figure line, as the run did not end). The 200-draw run is still to be made
(signoff/pending, offset-mc).

With the first trim (rvt devices gated at cmt), the trim's settling at the logic's timing (bench/unit/sa_settle.py,
one nominal slicer with its threshold DAC, tt,
`signoff sim build/hA/hA_dev.toml sa_settle --corner tt`, 2026-12-21): the trip after the SAR's first two trim
steps (0 → +16, +16 → +8) is within 0.1 mV of its settled value 30.5 ns after the step, as the logic decides
(settle_sar_mv 0.000); at 2 ns it is 62.0 and 4.0 mV short, at 4 ns 6.0 and 0.0, from 8 ns within 0.1 mV (the
trim bit's gate charging through its pass device).

With the first trim, one slicer of one draw (bench/unit/sa_steps.py: ep of seed 1002 at ff, with its threshold DAC, single strobes
30.5 ns after each code; `signoff sim build/hA/hA_dev.toml sa_steps --corner ff`, 2026-12-21):

| trim code | 0 | −1 | −2 | −3 | −4 | −5 |
|---|---|---|---|---|---|---|
| trip, seed 1002 ep (mV) | +12.13 | +8.38 | +8.13 | +3.88 | −3.88 | −7.63 |
| trip, nominal devices (mV) | +0.13 | −4.38 | −8.88 | −14.13 | −16.13 | −20.88 |

The latch's state moves the trip by 1.5 mV at −4 and 1.75 mV at −3 (1.25 mV nominal); the lane's clock (1, 4, 16
cycles before the decision) moves it by 0 mV at −3 and up to 2.25 mV at −4, which the bench's single strobes do
not include. Not in the bench either: the slicers' kicks on each other through the summer's outputs (the path is a
DC source), and noise.

The planted fault tests/faults/trim_bit_dead.patch (trim bit 3's switch at the outp side never on; registered on
the model bench's row trim_step, not on this bench), in one private run at tt (`signoff run build/hE/hE_fault.toml
--only faults`: a configuration holding tt alone and a copy of row trim_step, 2026-12-21): trim_step 28.9 mV
against 4.30 mV without it (steps 7 → 8 and 23 → 24 back by 20.6 and 21.7 mV). With the first trim it was run on
this bench at tt (`signoff run build/hA/hA_fault.toml --only faults`, 2026-12-21): trimmed_mv 16.25 mV against
13.75; with the resistor trim this bench was not run against it.

## Crossed corners (each block's shortest bench once, outside CI; a private configuration defining the crossings as corners, on the tree of dfb0539, 2026-12-20)
x1 slow and cold (SS, 0.665 V, −40 °C, R +20 %, C +10 %); x2 fast and hot at low supply (FF, 0.665 V, 125 °C,
R −20 %, C −10 %); x3 passives against devices (SS, 0.665 V, 125 °C, R −20 %, C −10 %); x4 (FF, 0.735 V, −40 °C,
R +20 %, C +10 %). `signoff sim <that configuration> BENCH --corner xN -j 1`. Rows missed in bold.

| | x1 | x2 | x3 | x4 |
|---|---|---|---|---|
| ctle: peaking (dB), row ≥ 11 | 13.88 | 11.66 | **10.82** | 14.62 |
| ctle: least tail Vds (mV), row ≥ 80; compress_pct (%), row ≤ 10 | 86.19; −4.10 | 170.33; 1.30 | 128.98; 0.18 | 106.73; −0.44 |
| spath: h1 loop (ps), row ≤ 62.5; checks failed of 149 | 31.07; 0 | 26.64; 0 | 35.18; 0 | 21.32; 0 |
| h2_ser: first movement / 95 % settled after the edge (ps); tap errors of 152 | 23.3 / 36.4; 0 | 19.85 / 32.7; 0 | 25.98 / 42.7; 0 | 16.65 / 25.4; 0 |
| demux4: bit errors; setup, hold margin (ps), plan ≥ 30 | 0 of 352; 34.9, 32.6 | 0 of 352; 36.0, 31.5 | 0 of 352; 34.9, 32.6 | 0 of 428; 36.0, 31.5 |
| div4: even/odd skew at 8 release offsets (ps); period errors | −63.77; 0 | −63.51; 0 | −63.86; 0 | −63.41; 0 |
| clk_buf: worst edge (ps), plan ≤ 10 | 3.92 | 4.14 | 5.15 | 3.20 |
| strongarm trim reach at codes 31 / 63 (mV), row ≥ 50 (first-cut trim) | **+39.83 / −39.09** | +96.34 / −93.17 | +100.25 / −98.24 | +65.95 / −63.81 |
| aperture after the ideal clock (ps) | 12.63 | 10.23 | 13.16 | 8.79 |
| model: timing margin (UI), row ≥ 0.2; adaptation (words), row ≤ 20,000 | 0.5299; 4,059 | 0.5423; 3,079 | 0.5482; 2,539 | 0.5176; 3,430 |
| model: CTLE code; peak-distortion margin (mV) | 11; 65.6 | 15; 29.9 | 15; 28.2 | 11; 67.7 |

The trim's reach at x1 is mended (the trim devices doubled: +69.7/−69.1 mV at x1, the same deck on the tree of
this change, 2026-12-20); peaking at x3 is listed on `signoff/pending` (doc/design-notes.md has the cause and the
mends tried).

The lane once at x3, where the model's peak-distortion margin is least (a private configuration holding x3 and
the lane alone, `signoff sim build/lead/lead_x3.toml lane --corner x3 -j 1`, on the tree of 5d37074, 2026-12-21;
the lane as it was before the threshold offsets reached it):

| lane at x3 | value |
|---|---|
| PRBS7 errors / bits checked | 0 / 512 |
| sampling margin, worst speculative slicer (mV), row ≥ 25 | 33.24 (even +h1 34.22, even −h1 33.42, odd +h1 34.55, odd −h1 33.24) |
| model margin at the same codes and phase (mV); agreement (%) | 34.30; 3.18 |
| model: timing margin (UI); adaptation (words); peak-distortion margin (mV) | 0.5487; 3,220; 28.00 |
| codes: CTLE, h1, dLev, h2 | 15, 1, 19, −3 |
| energy (pJ/bit) | 0.3257 |
| cpu_s | 1,785.5 |

Nothing failed at x3: the lane carries PRBS7 with 8.2 mV over the margin row.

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
The CI run of b0214a7 (2026-12-20; thresholds at the threshold DAC's measured mV a code) gave timing margin
0.5328 / 0.5333 / 0.5464 / 0.5527 UI, adaptation 6,538 / 1,261 / 3,299 / 3,357 words, peak-distortion margin
50.42 / 41.33 / 30.61 / 43.06 mV (DFE off 37.45 / 32.04 / 26.18 / 35.96) at tt / ss / ss_rlow / ff, and at ss with
wires doubled 0.5320 UI; the tables below are the run of fd18fa0.

Pulse responses from the transistor blocks at the corner: the ac response of channel + rx_term + CTLE ×2 +
summer (loaded by five strongarms) at each of the 16 CTLE codes, times one driver bit's spectrum, through an
inverse FFT; checked against a full-swing transient single-bit pulse at the adapted code (tolerance 3 % of the
peak). The h2 tap's mV a code at both signs from DC points; the aperture from bench/aperture.sp; thresholds at
2.5 mV a code (nominal). Adaptation: the logic's sign-sign LMS core (model/adapt.py, bit-exact with
rtl/adapt.sv) on the model's own decisions, from reset codes, through the logic's sequence (adapt 8,192 words,
calibration 2,080 words then, 2,720 now, adapt 8,192), 1 mV rms noise. Then the peak-distortion eye of the unrolled DFE, the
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

**Calibrated as built (DR18, DR19).** The model now measures the summer's path-offset DAC at its 127 codes and a
strongarm's trim at its 63 codes at the corner (model/measure.py), runs the logic's whole calibration on those
tables in both calibrations (path code pooled over the five slicers, trims, threshold offsets held on their
side: doc/logic.md), decides at the thresholds the logic then drives, and takes every figure there. The bench
once at each corner on a private configuration holding the model bench and the rows margin_offset and trim_step
(`signoff sim build/hB/hB_model.toml model --corner C -j 1`, 2026-12-21; not sign-off figures; it also ran each
corner with wires doubled, the last column):

| | tt | ss | ss_rlow | ff | ss, wires ×2 |
|---|---|---|---|---|---|
| timing margin at 1e-12 (UI), row ≥ 0.20 | 0.5273 | 0.5266 | 0.5425 | 0.5482 | 0.5192 |
| adaptation, words to settle (row ≤ 20,000) | 4,073 | 1,341 | 3,444 | 3,389 | 1,368 |
| codes: CTLE, h1, dLev, h2; sampling instant (ps) | 14, 1, 28, −10; 332.80 | 10, 3, 25, −8; 336.68 | 15, 2, 20, −6; 331.22 | 15, −1, 25, −5; 329.80 | 9, 4, 24, −7; 334.50 |
| peak-distortion margin at the calibrated thresholds (mV) | 47.73 | 38.06 | 31.54 | 42.65 | 35.25 |
| the same with 5 mV on the worse side of each speculative threshold (mV), row margin_offset ≥ 25 | 44.20 | 34.53 | 27.95 | 38.36 | 31.97 |
| threshold offsets after the second calibration: er, ep, em, op, om (path code and trims 0) | −1, −1, 0, −1, 0 | the same | the same | the same | the same |
| trim: mV a code (+/−), reach (mV), at code 0 (mV) | 4.03/4.02, +124.8/−124.5, 0.48 | 5.27/5.26, +163.5/−163.1, 0.43 | 5.57/5.55, +172.6/−172.1, 0.45 | 3.39/3.38, +105.0/−104.6, 0.67 | 5.66/5.65, +175.5/−175.2, 0.30 |
| trim: largest and least step between neighbouring codes (mV), row trim_step ≤ 15.9 | 6.745, 2.196 | 8.430, 3.460 | 8.865, 3.553 | 6.165, 1.424 | 9.026, 3.440 |
| path-offset DAC at the summer's output: mV a code, steps, reach (mV) | 1.97, 1.63…2.30, ±124.2 | 1.84, 1.50…2.20, ±115.6 | 1.66, 1.36…2.01, ±104.6 | 2.06, 1.72…2.36, ±129.8 | as ss |
| DR4, 10 mV at the summer: −h1 margin after adapt 1 / after the second calibration and adapt 2 / without the offset (mV); path code found | 25.83 / 49.80 / 47.09; 4 | 15.66 / 40.93 / 37.57; 4 | 8.10 / 31.18 / 30.92; 4 | 19.05 / 38.91 / 41.84; 3 | 15.50 / 39.89 / 34.75; 4 |
| DR4: the adapted thresholds' worst error after the second calibration, \|q_p − q_er\|, \|q_m + q_er\| (mV) | 1.71 | 0.64 | 0.90 | 1.97 | 0.38 |
| CPU of the bench (CPU-s), of which transistor runs; of those the path DAC and the trim | 165.9, 149.2; 9.7, 42.6 | 231.2, 215.1; 6.9, 56.9 | 175.4, 156.7; 6.7, 56.2 | 197.6, 176.7; 27.6, 43.4 | 188.2, 176.7; 5.3, 47.2 |

The trim's mean step is larger hot (5.3–5.6 mV at ss, ss_rlow), its largest step always over its first code
(code 0 → 1); every table is monotonic. With nominal devices the path code and the trims stay 0 and the
threshold offsets take each slicer's measured 0.4–0.7 mV at trim code 0: the error slicer and the +h1 slicers
hold −1 (at or below their 50 % point), the −h1 slicers 0, so the adapted h1 carries the error slicer's
remainder (one code more than the model without offsets) and the −h1 slicers keep q_em + q_er, up to one code.
At the same phase the margins are 0.6–2.0 mV under the model without threshold offsets (scratch runs on the
measured tt, ss and ss_rlow pulses, 2026-12-21); with the re-centring the figures above against the CI run of
b0214a7 (0.5328 / 0.5333 / 0.5464 / 0.5527 UI; 6,538 / 1,261 / 3,299 / 3,357 words; 50.42 / 41.33 / 30.61 /
43.06 mV): −2.7, −3.3, +0.9, −0.4 mV of margin. DR4 after the second calibration: the −h1 margin back within
about one code of the run without the offset (ff 2.9 mV under it, ss_rlow 0.3 over). The planted fault
trim_bit_dead (trim bit 3's device at the outp side never on) is registered on row trim_step: on a patched copy
the trim's largest step read 39.2 / 52.1 / 54.9 / 34.4 mV at tt / ss / ss_rlow / ff, a step backwards from code 7
to 8 (`signoff run build/hB/hB_model.toml --only faults`, 2026-12-21: caught; 686 s of wall for the clean and
the patched runs).

With the two-stage adaptation core (a word's votes act at the end of the next word; th_er and the data
thresholds from registers), the CI run of f0bf614 (2026-12-21), model bench at tt / ss / ss_rlow / ff and ss with
wires doubled: timing margin 0.5308 / 0.5304 / 0.5454 / 0.5516 / 0.5268 UI; adaptation 6,239 / 1,254 / 3,389 /
3,349 / 1,286 words; peak-distortion margin 48.82 / 40.01 / 32.15 / 43.56 / 39.00 mV (DFE off 37.45 / 32.04 /
26.75 / 35.96 / 31.86); margin_offset 44.49 / 35.96 / 28.15 / 38.56 / 35.57 mV; codes CTLE, h1, dLev, h2 14, 0,
29, −11 / 10, 2, 26, −8 / 15, 2, 20, −6 / 15, −1, 24, −5; the trim's largest step unchanged; CPU 219.0 / 192.1 /
198.4 / 228.5 / 170.3 CPU-s. The paragraph below is the run before it.

Those tables are of the rvt trim. With the resistor trim (spice/strongarm.sp), the CI run of d16aace
(2026-12-21), model bench at tt / ss / ss_rlow / ff and ss with wires doubled: timing margin 0.5301 / 0.5241 /
0.5408 / 0.5516 / 0.5202 UI; adaptation 4,122 / 1,437 / 3,301 / 3,389 / 1,390 words; margin_offset 43.79 / 31.70 /
25.20 / 38.56 / 31.89 mV; the trim's largest step (row trim_step) 4.297 / 5.362 / 7.517 / 3.983 / 9.947 mV; CPU
182.8 / 172.9 / 181.0 / 201.9 / 154.2 CPU-s. The codes at ss_rlow moved to CTLE 14, h1 3 (from 15, 2), and
margin_offset there to 0.20 mV over its row. The planted fault trim_bit_dead is re-made for the resistor trim (bit
3's switch at the outp side held off): caught at every corner in the CI run of d16aace, the largest step 26.8–38.8 mV (row trim_step).

**The trim table under the lane's clock (DR28).** With each trim far end set in every precharge (spice/strongarm.sp)
the model measures its trim table under the clock (bench/trim.py's Table: each code's pair one cycle of the running
clock after a cycle that decides 0, the sr_latch on the outputs; model/measure.py), in place of single clock edges.
`signoff sim signoff/akitap.toml model --corner C`, private runs, 2026-12-22:

| | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| trim: mV a code (+/−), reach (mV), least step (mV) | 3.62/3.61, +112.2/−111.9, 0.97 | 4.21/4.20, +130.6/−130.2, 1.06 | 5.42/5.40, +168.0/−167.5, 1.03 | 3.29/3.29, +102.0/−102.0, 1.36 |
| trim: largest step (mV), row trim_step ≤ 15.9 | 5.701 | 6.723 | 9.253 | 4.936 |
| margin_offset (mV), row ≥ 25; aperture (ps) | 44.73; 11.09 | 36.10; 14.75 | 27.11; 14.90 | 38.38; 8.62 |
| the table (CPU-s, four runs at once); the bench (CPU-s) | 56.7; 145.0 | 57.5; 128.1 | 79.5; 159.7 | 55.2; 161.5 |

With wires doubled the aperture reads 16.82 ps at ss and 17.07 ps at ss_rlow (bench/aperture.sp now reads its latch
after it has settled; doc/design-notes.md, "aperture: the decision read after the latch had settled"). The table
alone took 43.4 CPU-s at tt in a run by itself, against 28.1 for the single-edge deck. The planted fault
trim_bit_dead on it: trim_step 32.4 mV at tt, caught (`signoff run build/tm/faults.toml --only faults`, tt alone).

What the look-ahead DFE and the h2 tap buy at the adapted codes: 12.7 mV at tt, 8.8 at ss, 4.5 at ss_rlow and
6.6 at ff of peak-distortion margin. Voltage budget at ss_rlow (per side at the slicer input, the model's
log): h0 47.30 mV; h1 0.87 mV against a threshold of 2.50 mV (1.63 mV error); h2 −6.83 mV against the tap's
−6.08 mV (code −5; 0.75 mV left); pre-cursor h−1 3.37 mV; h3…h7 4.64 mV; h8…h30 5.40 mV; margin 31.52 mV.
Plots: `plots/bathtub_tt.png` (doc/plots/plot_bathtub.py) and `plots/training_tt.png` (doc/plots/plot_training.py),
from the tt model run of the CI run above.

## Logic (rtl/, sign-off bench `logic`)
Synthesisable SystemVerilog, top `rx_logic`: the word-clock divider and deserialiser (ck2g ÷ 4, 32 data bits
and 16 error samples a word at 500 MHz), loss of signal, a PRBS7 checker, the sign-sign LMS of h1, dLev, h2
(signed) and the CTLE code, the offset calibration (the summer's path-offset code, the five trims, then the
five slicers' threshold offsets, DR18, each added to its slicer's threshold code), the sequencer (cal → adapt → cal → adapt → check → ready, with requests to the user for an idle or a PRBS7 far end)
and an APB-style register block. Behaviour: `doc/logic.md`; registers: `doc/registers.md`; ports against the
lane's: `doc/interfaces.md`, "The logic". The transistor lane does not run under the logic in closed loop: it
takes the codes that rx_logic finds on the model's lane (Lane, above). A reset test in Icarus (tb/tb_reset.sv,
tests/test_reset_icarus.py in `make unit`) checks all 25 output ports of rx_logic for X or Z at the release of
rst_n and on every word clock to READY (1,421 words; READY at word 1,402, about 2.3 s), and a copy with one
register left without its reset (tests/faults/reset_unknown.patch: los) fails naming los. Calibration runs only on
an idle line (DR21; doc/logic.md, "Calibration only on an idle line"): a live line stops CAL, which is retried like
a time-out, with STATUS[23].

| | figure | run |
|---|---|---|
| generic synthesis (Yosys, read_slang, `synth`; not the ASAP7 flow) | 7,217 cells, 707 flip-flops, no latch (6,348 and 672 before the threshold offsets) | `yosys -p "read_slang …; synth -top rx_logic; stat"`, 2026-12-21 |
| one offset calibration at the reset registers | 2,720 words (5.4 µs at 500 MHz): 85 windows of 16 + 16 words | doc/logic.md |
| threshold offsets (DR18): each slicer's residual after its trim on its own threshold code, ±7 codes, held on a fixed side of its 50 % point | adapted thresholds within one code of the cursor they speculate on (q_ep − q_er, q_em + q_er): every scenario of case cal_thresholds, lane with threshold 2.44, trim 4.05, path DAC 2.30 mV a code (its MSB 5 codes short), 1 mV rms noise; worst adapted-threshold error 2.25 mV, where the trims alone would leave up to 4.25 mV (11.45 mV with a slicer beyond its trim's reach) | `tb/run_logic.py` (LOGIC_JOBS=2), 2026-12-21 |
| one adapt step at the reset registers | 8,192 words without loss of signal | doc/registers.md, ADCFG |
| logic bench against a behavioural lane, the model's core and the model's tt lane | 20 cases, 0 failures, 89.7 CPU-s | the CI run of 57cee57 (bench `logic`), 2026-12-22 |
| the same, by hand (17 cases then) | 17 cases, 0 failures, 137.4 CPU-s, 73 s of wall (LOGIC_JOBS=3) | `time tb/run_logic.py`, 2026-12-21 |
| DR21: a far end that keeps sending through CAL (case cal_live_line) | each CAL1 stops within its first path test; SAFE naming CAL1 after 168 words, STATUS[23] set, no READY; idle from the first retry: READY with residuals at most 3.0 mV; path offsets ±100 and ±150 mV stopped within the path step | logic bench, same run |
| DR21: an idle line (case cal_idle_level) | no stop with the detector on each level and 0.5 mV either side, nor on the 15 offset sets of cal_offsets and cal_thresholds | logic bench, same run |
| the bench's default lane (h0 188 mV, h1 78 mV at CTLE code 8) trained from reset | READY at CTLE 11, h1 27 codes, dLev 73, h2 −29; 0 errors in 18,272 bits | logic bench case obey_requests, same run |
| rx_logic on the model's tt lane (case model_lane, tb/lanes/tt.lane; DR19), on the lane with its latency (DR26) | READY after 22,047 words at CTLE 14, h1 0, dLev 28, h2 −10, path and trims 0, threshold offsets er −1, ep −1, em 0, op −1, om 0; means over the last 1,024 ADAPT2 words 13.69, −0.43, 28.46, −9.67 against model/train.py's 13.84, −0.44, 28.79, −10.15 on the same lane (doc/plots/logic_lane_tt.png is of an earlier lane) | the CI run of 57cee57 (bench `logic`), 2026-12-22 |
| case cal_offsets on the tt resistor trim's table, path MSB 5 codes short | residuals −3.39…3.88 mV (bound 7.30: the table's largest step 4.30 plus three noise sigmas) | `tb/run_logic.py` (SIGNOFF_DIR=build/hI/logic, LOGIC_JOBS=2), 2026-12-21 |
| the lane's latency (DR26): from the wclk edge that writes a code to the first sampling instant that meets it settled | 34.74 UI (2,171 ps): half a word to the DAC and the threshold DAC's 1,171 ps at ss; a word's bits sampled 53.5 to 22.5 UI before its edge, so the words 0, 1 and 2 after an edge hold bits of the codes before (word 2: data[0] … data[24]) | doc/logic.md, "The lane's latency" |
| the floors of cal_wait and blank_words | 3 words each (a write below is held at 3); blank_words resets to 3 | rtl/regs.sv, doc/registers.md |
| case lane_latency: cal_wait 1, cal_avg 1, blank_words 0 written (held at 3, 1, 3), the default lane with its latency, reset codes to READY | residuals −1.80…3.60 mV (bound 6.2), threshold errors −2.00…1.80 mV (one code 2.50 mV); dLev's mean 73.00 against h0's 73.40 codes; READY, 0 errors in 2,176 bits. With the floors taken out (before the codes were frozen at their means): residuals −29.2…42.2 mV and dLev 75.15; blank_words 0 alone: dLev 75.10…75.24 over lane seeds 1–6 (73.49…73.77 with the floor); the planted fault latency_floors_gone: 2 failures | the CI run of 57cee57; the floors out on copies (doc/design-notes.md, "lane latency: the waits below it") |
| loss of signal by amplitude (DR25): an idle far end that acknowledges req_prbs, each slicer's offset drawn at 30 mV σ, the calibration first (case los_dead_line, 20 seeds) | LOS high in every ADAPT word after los_words (0 of 23,760 words low), the codes unchanged, SAFE at the adapt time-out | the CI run of 57cee57 |
| a live line with a small main cursor (case los_small_cursor: the tt lane's cursors × 0.13, h0 6.63 mV at CTLE 8) | 0 of 16,345 ADAPT words with LOS; both adapt steps end (the eye does not open: h1 −15, signoff/pending adapt-small-cursor) | the CI run of 57cee57 |
| a far end that goes idle in ADAPT1 and comes back (case los_freeze) | LOS 33 words after the probe, codes held over 392 idle words, LOS low 33 words after data return; live PRBS7 at the adapted codes: 0 ADAPT1 words with LOS | the CI run of 57cee57 |

## Logic layout (flow/: OpenROAD-flow-scripts on asap7, the sign-off bench `flow`)
The logic (rtl/files.f, top `rx_logic`) through the kit's stock flow at ck2g = 2 GHz and wclk = ck2g / 4 =
500 MHz (flow/constraint.sdc, in ps and fF: the demux outputs 0–100 ps after ck2g falls, APB and status against
wclk as it leaves the port, the lane's codes half a word, 5 % early and late derates), synthesis at the slow
corner, repair at slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 25 °C), two threads. The port wclk leaves
from a leaf of its tree (flow/post_cts.tcl). flow/run.py times the routed, extracted logic in two sessions of one
corner each (flow/corner_slack.tcl) and prints the flow's own two-corner figures beside them.

Run: `signoff run build/hL/hL_flow.toml -j 2` (a private configuration: this bench and its planted fault
hold_margin_sign), on the RTL with adapt's two stages, 2026-12-21. The fault was caught by flow_hold (−0.0256 ns
at the fast corner with HOLD_SLACK_MARGIN −25; its rerun 2,742.9 CPU-s).
The CI run of f0bf614 (clean clone, 2026-12-21) gave the same figures (setup +0.0504 ns, hold +0.0253 ns, 0
violations after the same 1,398, 104, 36, 1, 1, 0; 7,533 cells, 947 µm²) at 2,900.1 CPU-s, and its rerun of the
fault hold −0.0256 ns at 3,083.7 CPU-s: the router's CPU follows the machine's load. The CI run of 57cee57
(2026-12-22; the logic with DR25's detector pairs and the codes frozen at their means) gave setup +0.0641 ns, hold
+0.0248 ns, 0 violations, 9,131 cells, 1,145.8 µm², the flow's own two-corner figures −0.0092 / −0.1287 ns (not
rows), 1,623.7 CPU-s; its rerun of the fault hold_margin_sign read hold −0.0042 ns (caught; 1,502.5 CPU-s). The
table below is of the run of 2026-12-21.

| | figure | row |
|---|---|---|
| worst setup slack, slow corner (one-corner session, routed, extracted) | +0.050 ns: th_om[0] from u_cal.sub[0]; ck2g group +0.117 ns | flow_setup ≥ 0: met |
| worst hold slack, fast corner (likewise; removal included) | +0.025 ns: u_deser.d_sh[20] → d_sh[12] (ck2g); wclk group +0.028 ns; after 43 hold buffers | flow_hold ≥ 0: met |
| DRC violations (detailed router's final report) | 0 (1,398 after the router's first pass, then 104, 36, 1, 0) | flow_drc ≤ 0: met |
| the flow's own final report, both corners in one session | setup +0.013 ns; hold −0.113 ns at pslverr (the divided clock's latency taken at slow in the fast checks: doc/design-notes.md, "flow: the flow's two-corner session reads hold misses at the APB port") | not a row |
| cells (taps and fillers aside) | 7,533 (832 flip-flops, 1,350 inverters, 431 repair buffers, 2 ties), 947 µm² | |
| core / die | 2,245 / 2,662 µm² (42.2 % of the core in cells, each padded by a site each side) | |
| CPU | 3,594.5 CPU-s (flow/run.py's count): the detailed router 2,793 (passes 974, 1,025, 314, 63, 313), the steps before it 564, fill and the final report 152; 25 minutes of wall for the router on two threads | 900 CPU-s: over (signoff/pending, flow-cpu) |

![The routed logic, M2-M7 over the cells' outlines](plots/logic_layout.png)

doc/plots/logic_layout.png: `$PYTHON_EXE flow/plot_layout.py` on that run's 6_final.gds
(build/signoff/hL_flow/spec/flow/tt/orfs/results/asap7/akitap_logic/base/6_final.gds; `make layout-plot
LAYOUT_GDS=...`), 2026-12-21. Open: the bench's CPU is about four times its 900 CPU-s (doc/design-notes.md, "flow:
900 CPU-s is out of reach on ASAP7"); `make lvs` of the flow fails as installed (asap7 sets no CDL_FILE) and
nothing gates on it.
