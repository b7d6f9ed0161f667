# akitap

akitap is a receiver lane IP for 16 Gb/s NRZ links between accelerators on a board, designed on the ASAP7
predictive kit at 0.7 V ±5 % and −40…125 °C. It takes the differential signal from its pads, after a board
trace with 16 dB of loss at 8 GHz, through a 50 Ω termination, a two-stage CTLE and a summer with a direct h2
tap into a one-tap look-ahead (loop-unrolled) decision-feedback equaliser at half rate, and demultiplexes the
decisions to 4-bit words a phase at 2 GHz for the logic to build 32-bit words at 500 MHz. This cut is
every block of the data path in hand-written transistor netlists (`spice/`), with a front end linear enough
for superposition (DR12), closed end to end with PRBS7 through the channel on the codes that the logic finds on
the Python model's lane (`model/`) and the model's clock phase at each corner; the logic that trains it (`rtl/`: offset calibration,
sign-sign LMS on h1, h2 (signed), dLev and the CTLE code, a PRBS7 checker, registers and a sequencer;
doc/logic.md, doc/registers.md), checked against a behavioural lane and bit for bit against the model's
adaptation core (`model/adapt.py`); and the model, which takes its pulse responses, h2 tap and aperture from
the transistor blocks at each corner and gives the peak-distortion eye, the voltage budget, the bathtub and
the adaptation. The lane's thresholds come from five threshold DACs (`spice/tdac.sp`) and the summer carries
the signed path-offset DAC that the logic calibrates first. The logic calibrates the path-offset DAC, each
slicer's trim and then each slicer's threshold offset on its own threshold DAC (DR18); the mismatch bench
(`bench/offset.py`, 30 seeded draws a corner of every transistor of the path and the five slicers, the logic's
calibration decided by the transistors at the logic's timing) judges the offset rows in sign-off. The lane's codes come from
`rx_logic` itself (Verilator) trained from reset to READY on the model's lane at each corner (DR19); the
calibration runs only on an idle line (DR21); a reset test in Icarus fails on any unknown output port. The
logic's adaptation core has two stages (a word's votes act at the end of the next word), and every threshold
to the lane, prdata and pslverr come from registers, so the logic meets its word at the slow corner. Loss of
signal is judged by amplitude (DR25): the error slicer sits at two fixed levels in detector blocks, one pair in
every sixteen blocks of an adapt step, so an idle line reads as lost at every code, the reset codes included.
At the end of each adapt step the codes are frozen at their means over its last 1,024 words. The logic
bench's and the model's lanes apply each code with the lane's latency (half a word to the DACs and the
threshold DAC's settling, 34.74 UI; DR26), and cal_wait and blank_words have floors of 3 words from it. Each
slicer's trim far ends are set to vdd in every precharge, so its threshold does not depend on the decisions
before it (DR28; bench `trim`, row trim_memory_mv). Its OpenROAD flow on asap7 (`flow/`) is the sign-off bench
`flow`: routed with no DRC violation, setup and hold met at the slow and fast corners, over its 900 CPU-s
(`signoff/pending`, flow-cpu).

```
 far-end driver ─► channel ─► rx_term ─► ctle_stage ─► ctle_stage ─► summer ─┬─ even slice (cke) ─ strongarm +h1 ─ sr_latch ─┐
 PRBS7, 900 mVppd  16 dB at   50 Ω/leg,  code c3..c0   code c3..c0  −h2·d(k−2)│                 strongarm −h1 ─ sr_latch ─┴ sel_mux ─ hold_latch ─ qe
 20 ps edges       8 GHz,     0.55 to                                  ▲      ├─ odd slice (cko)  (the same)                                       ─ qo
                   150 fF     the CTLE                         h2_ser ─┘      └─ error strongarm (cke, h1+dLev) ─ sr_latch ─ xq
                   pads                          (cke ? qo : qe) xor hs         each sel_mux's select is the other slice's held bit
 ck0 ck90 ck180 ck270 ─► clk_buf ×4 ─► cke cko ckre ckro      qe, xq ─► demux4 (ckre) ─► de[3:0], er[3:0];  qo ─► demux4 (ckro) ─► do[3:0]
 rstb ─► div4 (ckre) ─► ck2ge ─► div4 (ckro, rstb = ck2ge) ─► ck2go     bias (0.30 V / R·rscale) ─► CML tails
```

## Results

The rows of the specification, as `signoff run signoff/akitap.toml` judged them in the CI run named below
the table. "Pending" rows are in `signoff/pending` with their reason.

| Row | Limit | Figure, worst corner first | Status |
|---|---|---|---|
| `prbs16_tt` PRBS7 errors, 16 Gb/s, tt | ≤ 0 | 0 (tt) | met |
| `prbs16` PRBS7 errors, 16 Gb/s | ≤ 0 | 0 at tt, ss, ss_rlow, ff | met |
| `bits16` bits checked after training | ≥ 508 | 512 at every corner | met |
| `margin` sampling margin, worst slicer | ≥ 25 mV | 36.11 (ss_rlow); 43.67 ss, 48.25 ff, 54.00 tt | met |
| `agreement` model against transistors | ≤ 20 % | 4.87 (ff); 2.81 tt, 2.00 ss, 1.31 ss_rlow | met |
| `energy` analog energy per bit | ≤ 0.8 pJ/bit | 0.2938 (tt) | met |
| `peaking` CTLE peaking, code 15 | ≥ 11 dB | 11.51 (ss_rlow); 12.85 ss | met |
| `loop_delay` h1 loop, held, 25 mV | ≤ 62.5 ps | 37.73 (ss_rlow); 37.62 ss, 27.00 tt, 20.27 ff | met |
| `offset` slicer offset after trim | ≤ 12 mV | 8.25 (ss, ss_rlow); 6.25 ff, 4.25 tt | met |
| `trim_range` trim reach each way | ≥ 50 mV | 97 (ff); 108 tt, 127 ss, 162 ss_rlow | met |
| `channel_loss` trace loss at 8 GHz | 16.0–16.5 dB | 16.251 (tt) | met |
| `channel_pulse` pulse against IFFT of S21 | ≤ 5 % | 0.0848 (tt) | met |
| `timing_margin` at BER 1e-12, model | ≥ 0.2 UI | 0.5304 (ss); 0.5308 tt, 0.5454 ss_rlow, 0.5516 ff | met |
| `adaptation` words to settle, model | ≤ 20000 | 6,239 (tt); 3,389 ss_rlow, 3,349 ff, 1,254 ss | met |
| `logic_failures` logic bench fails | ≤ 0 | 0 (17 cases, no corner) | met |
| `logic_cases` logic bench cases | ≥ 12 | 17 | met |
| `flow_setup` setup slack, slow | ≥ 0 ns | +0.0504 (slow; bench flow, no corner) | met |
| `flow_hold` hold slack, fast | ≥ 0 ns | +0.0253 (fast) | met |
| `flow_drc` DRC violations | ≤ 0 | 0 | met |
| `prbs20_tt` (stretch) errors at 20 Gb/s, tt | ≤ 0 | 0 (tt, 20 Gb/s; margin 31.40 mV) | met |
| `margin_wire2x` (stretch) margin, wires ×2, ss | ≥ 25 mV | 46.05 (ss, wscale 2) | met |
| `loop_delay_wire2x` (stretch) h1 loop, wires ×2, ss | ≤ 62.5 ps | none: 8 checked mux changes miss one UI | not measured (`signoff/pending`, loop-wire2x) |
| `timing_margin_wire2x` (stretch) model, wires ×2 | ≥ 0.2 UI | 0.5268 (ss, wscale 2) | met |
| `tail_headroom` (the project's own) least CTLE tail Vds | ≥ 80 mV | 117.8 (ff); 123.2 tt, 129.5 ss_rlow, 142.1 ss | met |
| `compress_pct` (the project's own, DR12) front-end compression, largest long run | ≤ 10 % | 1.38 (ss); 0.18 ss_rlow, −1.09 tt, −1.43 ff | met |
| `margin_offset` (own, DR18) model margin, 5 mV on each speculative threshold's worse side | ≥ 25 mV | 28.15 (ss_rlow); 35.96 ss, 38.56 ff, 44.49 tt | met |
| `trim_step` (own, DR19) the trim's largest step, model's measured table | ≤ 15.9 mV | 7.517 (ss_rlow); 5.362 ss, 4.297 tt, 3.983 ff | met |
| `threshold_error` (own, DR18) residual in the speculative thresholds after calibration | ≤ 5 mV | 3.84 (ff); 3.66 tt, 3.47 ss, 3.47 ss_rlow | met |
| `threshold_lsb` (own, DR5) threshold DAC mV a code | 2.28–2.6 mV | 2.3104 (ss_rlow); 2.3135 ss, 2.4373 tt, 2.5595 ff | met |
| `threshold_clip` (own) no code clipped within ±127 | ≥ 128 | 128 at every corner | met |
| `threshold_power` (own) threshold DAC static power, tt | ≤ 20 µW | 18.59 (tt; 25.44 at ff, 22.70 at ss_rlow, not gated) | met |
| `threshold_settle` (own, DR15) full-scale step to half an LSB | ≤ 2,000 ps | 1,171 (ss); 920 tt, 796 ss_rlow, 669 ff | met |
| `threshold_kick` (own) the clock's kick, averaged | ≤ 0.25 LSB | 0.0029 (ss); 0.0016 ff, 0.0015 tt, 0.0008 ss_rlow | met |

Run: the CI run of commit f0bf614 (`.ci/run` with an empty HOME → `make test` → `signoff run
signoff/akitap.toml`, clean clone, 2026-12-21): 243 unit tests passed (one expected failure, listed); the spec
check passed, 29 of 29 items; the nine planted faults were caught (front_end_limits → compress_pct, 13.48 % at ss,
no_skin → channel_loss, no_ctle_cs → peaking, hold_transparent → loop_delay, h2_live_in_cal → logic_failures,
cal_live_unchecked → logic_failures, trim_bit_dead → trim_step at every corner, 26.8–38.8 mV, attenuator_swapped →
margin_offset at ss_rlow, 21.72 mV, hold_margin_sign → flow_hold, −0.0256 ns); verdict SIGNOFF PASS; 5,092 s of
wall (spec 3,237 s, faults 1,854 s, the flow's fault the longest). The commits after it change only documents.
The rows that only the analog blocks set (peaking, loop_delay, offset, trim_range, channel, tail_headroom,
compress_pct, the threshold DAC's) give the same figures as in the CI run of b9732a1: spice/ did not change. The
flow's figures come from sessions of one corner each on the routed, extracted logic (doc/datasheet.md, "Logic
layout").
The lane's codes come from rx_logic trained on the model's lane at each deck (the two-stage adaptation core):
CTLE, h1, dLev, h2 14 / 0 / 29 / −10 at tt, 9 / 2 / 24 / −7 at ss, 14 / 2 / 20 / −5 at ss_rlow, 15 / −1 / 24 / −5
at ff (model/train.py's: 14 / 0 / 29 / −11, 10 / 2 / 26 / −8, 15 / 2 / 20 / −6, 15 / −1 / 24 / −5), path code and
trims 0, READY after 22,015 words; against the CI run of b9732a1 (the one-stage core) the margin moved from 55.61
to 54.00 mV at tt, 45.54 to 43.67 mV at ss and 34.55 to 36.11 mV at ss_rlow, the codes by one or two, and the
model's words to settle at tt from 4,122 to 6,239 (the settling measure's spread on the regenerated lane: over
seeds 1–8 the two cores settle in a median of 6,430 and 6,470 words; doc/logic.md, "Adaptation core").
The lane runs on the five threshold DACs at the codes that rx_logic adapts plus the threshold offsets that its
calibration finds (DR18; the trims and the path code at 0, which rx_logic's calibration gives at every deck with
nominal devices), each speculative slicer's margin read at its own threshold. The slicers' offset trim is a
binary-weighted resistor trim (spice/strongarm.sp; doc/design-notes.md, "strongarm: the trim's weights set by
resistors, ..."), which took row offset from 15.75 to 8.25 mV at the worst corner and moved the ss_rlow margin
from 37.96 to 34.55 mV (the model adapts ss_rlow to CTLE 14 in place of 15; `signoff sim
build/lead/lead_ssr.toml lane --corner ss_rlow`, a private configuration, on the rvt trim at the lane's 3 ps step,
2026-12-21; 34.38 mV on the resistor trim at that step), leaving row margin_offset 0.20 mV
over its limit there. Figures per corner, codes and phases: doc/datasheet.md.

Plots, from the tt folders of the CI run of b0214a7 (2026-12-20; `make plots`), not yet made again on this tree: ![channel loss](doc/plots/channel_loss.png)
`doc/plots/channel_loss.png` (doc/plots/plot_channel.py: the trace's loss and its pulse, transient against the IFFT
of S21), ![tt eye](doc/plots/eye_tt.png) `doc/plots/eye_tt.png` (doc/plots/plot_eye.py: the summer's differential
output, the slicers' input, folded on the sampling instants of the 512 checked bits),
![bathtub](doc/plots/bathtub_tt.png) `doc/plots/bathtub_tt.png` (doc/plots/plot_bathtub.py: the model's BER against
the sampling phase at the adapted codes) and ![training](doc/plots/training_tt.png) `doc/plots/training_tt.png`
(doc/plots/plot_training.py: the model's codes against words from reset, through the logic's sequence).

## Set-up

On a machine with `signoff`, ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog
(`iverilog`, `vvp`) and Yosys with read_slang (see below), two commands:

```
make lane    # the model, then the whole transistor lane at tt on its codes: errors, bits, margin_mv, energy_pj, agree_pct
make test    # what CI runs: the project's own tests, then the whole sign-off, the CPU ledger and signoff/pending
```

Both make a Python venv (`.venv`, `requirements.txt`) first. `make lane` runs the lane bench at tt at 16 Gb/s,
and also at 20 Gb/s and with the wires doubled, because rows that the lane feeds name those settings. `make bench B=model CORNER=ss` runs one bench at one corner; `make logic` runs
the logic bench alone (tb/run_logic.py: the RTL against a behavioural lane, against model/adapt.py and on the
model's tt lane, about 75 s); `make flow` runs the logic's OpenROAD flow (flow/run.py: OpenROAD-flow-scripts from
`$FLOW_HOME`, platform asap7, on rtl/files.f with flow/config.mk, flow/constraint.sdc and its Tcl hooks, in
build/flow/orfs, never in `$FLOW_HOME`, as the sign-off bench `flow` runs it; it prints setup_slack_ns (a session
of the slow corner on the routed, extracted logic), hold_slack_ns (the fast corner's), drc_violations, the flow's
own two-corner figures flow_setup_ns and flow_hold_ns, cells, area_um2 and cpu_s; about 35 minutes on two
threads; `flow/run.py FOLDER` only reads a finished run) and `make layout-plot` draws doc/plots/logic_layout.png
from its GDS. The flow's own `make lvs` fails as installed (`can't read "::env(CDL_FILE)": no such variable`: the
asap7 platform sets no CDL file); nothing gates on it. `.ci/run` installs the system packages (after `apt-get update`) and runs `make test`.

## Sign-off

The project needs `signoff`, the project's sign-off tool on this machine, with the configuration
`signoff/akitap.toml` (which includes `signoff/akitap.limits.toml`, the copy of the locked specification
limits). The last line that `signoff run signoff/akitap.toml` prints is the verdict, and only
**SIGNOFF PASS** is signed off. While rows are pending the verdict is SIGNOFF OPEN: every failing item is on
`signoff/pending`. `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR.

## How the lane's codes and clock phase are chosen

By the model, at each corner, inside each lane run (bench/lane.py runs model/lane_model.py first in its own run
folder: benches share no results). It measures the path's pulse responses at the 16 CTLE codes (the ac response
of channel, rx_term, both CTLE stages and the loaded summer, times one driver bit's spectrum; checked against a
full-swing transient pulse at the adapted code within 3 %), the h2 tap's mV a code at both signs and the delay
from the bench clock to the slicers' sampling instant (bench/aperture.sp, DR2). From reset codes it runs the
logic's own sign-sign LMS (model/adapt.py) on its own decisions through the logic's sequence, then the bathtub
at the adapted codes; the sampling phase is the bathtub's centre (re-adapted from reset when the centre moved
more than 2 ps). It also measures the threshold DAC's mV a code (a tdac loaded by its strongarm, seven codes) and
converts every threshold code with it. At that phase `rx_logic` itself (Verilator, model/logic_lane.py) trains the
model's lane (tb/lane_file.sv: the measured cursors at each CTLE code, the h2 tap, the threshold LSB, the trim's and
the path DAC's measured tables) from rst_n to READY through the register port, with the far end following its
requests. The lane then takes rx_logic's CTLE, h1, dLev and signed h2 codes and threshold offsets (the thresholds
as codes on its five threshold DACs; a trim or path code other than 0 stops the bench, since rx_lane ties them to
0) and places ck0 at (eye centre − aperture); it prints model/train.py's codes beside rx_logic's. Its margins are
read at each slicer's own sampling instant, and the model's margin by superposition over the same bits, codes
and phase gives the agreement row. The codes and phase at each corner are in doc/datasheet.md, "Lane".

## CPU ledger

The plan's ledger is one lane run a corner feeding every lane row, faults on short benches only, and a cap
of 20,000 CPU-s for a whole sign-off run. CI prints the CPU seconds of every bench run
(`bench/cpu_ledger.py`, from ngspice's own analysis times and the command benches' `cpu_s`, which now counts
their own Python too: the model's adaptation, the lane's bit recovery) and its total against the cap. The
total is reported, not gated: CPU seconds depend on the machine, and the project's limits are counts. CI fails
only when a run records no CPU time. The lane's largest step is 2 ps (doc/design-notes.md).

CPU seconds of each bench run in the CI run named above (`bench/cpu_ledger.py`, as CI printed them, on a
2.0 GHz KVM Xeon with 8 cores):

| bench | tt | ss | ss_rlow | ff | ss, wires ×2 | tt, 20 Gb/s | all runs |
|---|---|---|---|---|---|---|---|
| channel | 0.6 |  |  |  |  |  | 0.6 |
| ctle | 137.2 | 140.4 | 141.3 | 148.0 |  |  | 566.9 |
| spath | 387.5 | 385.8 | 398.8 | 393.0 | 397.7 |  | 1,962.8 |
| model | 219.0 | 192.1 | 198.4 | 228.5 | 170.3 |  | 1,008.3 |
| lane | 1,518.7 | 1,493.4 | 1,530.0 | 1,685.7 | 1,308.5 | 1,239.4 | 8,775.7 |
| threshold | 68.4 | 68.3 | 72.4 | 71.1 |  |  | 280.2 |
| offset | 863.0 | 885.0 | 932.0 | 930.0 |  |  | 3,610.0 |
| logic | 133.1 (no corner) |  |  |  |  |  | 133.1 |
| flow | 2,900.1 (no corner) |  |  |  |  |  | 2,900.1 |
| all | | | | | | | 19,237.7 |

Against the CI run of b9732a1 (16,641.5 CPU-s) the benches grew by 2,596.2 CPU-s: the flow is a bench now
(2,900.1 CPU-s; 3,594.5 in its private run of the same day: the router's passes vary with the placement, which
is not bit-reproducible on threads); ctle and spath fell (734.8 → 566.9, 2,415.7 → 1,962.8) and the offset bench
rose (3,355 → 3,610) on the same decks and figures: the machine's load. The sum is over the plan's budget of
12,000 CPU-s with faults, the flow over the 900 CPU-s of its issue (`signoff/pending`, flow-cpu) and the offset
bench over the 800 a corner that its issue set (`signoff/pending`, offset-bench-cpu); the cuts are the issue
"Wires doubled"'s work. The planted faults rerun their rows in copies (1,854 s of wall in that run, the flow's
fault 3,083.7 CPU-s of it); their CPU seconds are not in this folder and not in the total.

## Repository

`spice/` leaf blocks, one subcircuit a file, and the parents `rx_slice.sp`, `rx_lane.sp` ·
`bench/` sign-off decks (`channel.sp`, `ctle.sp`, `spath.sp`), the lane and model scripts (`lane.py`,
`model.py`, with `lane_sim.py`, `lane_recover.py`, `prbs.py`; `aperture.sp`, which both run; `gen_spath.py`, the
generator of `spath.sp`), the threshold DAC's bench (`threshold.py`), the mismatch bench (`offset.py`, driving
ngspice's shared library through `ngshared.py`), behavioural stand-ins (`bench/behav/`, development only: their figures print as `behav_*`) ·
`bench/unit/` the blocks' unit decks, run through a private configuration while working, never by sign-off ·
`rtl/` the logic, one module a file (`rx_logic.sv` the top; `files.f` the compile order) · `tb/` the logic
bench (`run_logic.py`, a behavioural lane `lane_model.sv`, the cases `tb_cases.svh`; the model's lane
`lane_file.sv` reading `lanes/tt.lane`, generated by the model bench; the lane's latency that both lanes take,
`lane_latency.sv`; the reset test in Icarus `tb_reset.sv`)
and the wrapper that holds
the offset bench's calibration rules bit-exact with `rtl/offset_cal.sv` (`offset_oracle.sv`, in Icarus) · `model/` the model:
pulse responses from the transistor blocks (`measure.py`, `pulse.py`), the peak-distortion eye and voltage
budget (`eye.py`), statistical BER and bathtub (`ber.py`), adaptation on its own decisions (`train.py`, with the
logic's core `adapt.py`), the corner's run (`lane_model.py`), the model's lane as a file and rx_logic's run on
it (`logic_lane.py`); a synthetic lane for the logic's tests and
vectors (`synth_lane.py`, `vectors.py`) ·
`flow/` the logic's OpenROAD flow (`run.py`, `config.mk`, `constraint.sdc`, the flow's Tcl hooks `post_synth.tcl`, `post_cts.tcl`, `global_route.tcl`, `final_report.tcl`, the one-corner sessions `corner_slack.tcl`, `plot_layout.py`) ·
`signoff/` configuration, locked limits copy, pending · `tests/` own tests and planted-fault patches ·
`doc/` datasheet, interfaces, the logic (`logic.md`) and its registers (`registers.md`), design notes,
review tables, plots and their generators (`doc/plots/plot_*.py`).
