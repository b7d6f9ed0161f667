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
the table. "Pending" rows are in `signoff/pending` with their reason. Every figure is the schematic's (the
transistor netlists, no block extracted) unless the row names the model, the logic or the flow.

| Row | Limit | Figure, worst corner first | Status |
|---|---|---|---|
| `prbs16_tt` PRBS7 errors, 16 Gb/s, tt | ≤ 0 | 0 (tt) | met |
| `prbs16` PRBS7 errors, 16 Gb/s | ≤ 0 | 0 at tt, ss, ss_rlow, ff | met |
| `bits16` bits checked after training | ≥ 508 | 512 at every corner | met |
| `margin` sampling margin, worst slicer | ≥ 25 mV | 36.45 (ss_rlow); 46.25 ss, 49.51 ff, 54.50 tt | met |
| `agreement` model against transistors | ≤ 20 % | 1.64 (ff); 1.56 tt, 1.41 ss, 0.76 ss_rlow | met |
| `energy` analog energy per bit | ≤ 0.8 pJ/bit | 0.2950 (tt) | met |
| `peaking` CTLE peaking, code 15 | ≥ 11 dB | 11.51 (ss_rlow); 12.85 ss | met |
| `loop_delay` h1 loop, held, 25 mV, trims 0 and ±31 | ≤ 62.5 ps | 40.21 (ss_rlow); 39.90 ss, 28.48 tt, 21.48 ff | met |
| `offset` slicer offset after trim | ≤ 12 mV | 8.25 (ss_rlow); 6.25 tt, 6.25 ss, 3.75 ff | met |
| `trim_range` trim reach each way | ≥ 50 mV | 99 (ff); 110 tt, 127 ss, 163 ss_rlow | met |
| `channel_loss` trace loss at 8 GHz | 16.0–16.5 dB | 16.251 (tt) | met |
| `channel_pulse` pulse against IFFT of S21 | ≤ 5 % | 0.0848 (tt) | met |
| `timing_margin` at BER 1e-12, model | ≥ 0.2 UI | 0.5298 (ss); 0.5304 tt, 0.5413 ss_rlow, 0.5471 ff | met |
| `adaptation` words to settle, model | ≤ 20000 | 5,184 (tt); 2,853 ss_rlow, 2,391 ff, 1,130 ss | met |
| `logic_failures` logic bench fails | ≤ 0 | 0 (20 cases, no corner) | met |
| `logic_cases` logic bench cases | ≥ 12 | 20 | met |
| `flow_setup` setup slack, slow, flow | ≥ 0 ns | +0.0641 (slow; bench flow, no corner) | met |
| `flow_hold` hold slack, fast, flow | ≥ 0 ns | +0.0248 (fast) | met |
| `flow_drc` DRC violations, flow | ≤ 0 | 0 (9,131 cells) | met |
| `prbs20_tt` (stretch) errors at 20 Gb/s, tt | ≤ 0 | 0 (tt, 20 Gb/s; margin 32.76 mV) | met |
| `margin_wire2x` (stretch) margin, wires ×2, ss | ≥ 25 mV | 42.99 (ss, wscale 2) | met |
| `loop_delay_wire2x` (stretch) h1 loop, wires ×2, ss | ≤ 62.5 ps | none: 27 of spath's 181 checks miss one UI | not measured (`signoff/pending`, loop-wire2x) |
| `timing_margin_wire2x` (stretch) model, wires ×2 | ≥ 0.2 UI | 0.5268 (ss, wscale 2) | met |
| `tail_headroom` (own) least CTLE tail Vds | ≥ 80 mV | 117.8 (ff); 123.2 tt, 129.5 ss_rlow, 142.1 ss | met |
| `compress_pct` (own, DR12) front-end compression, largest long run | ≤ 10 % | 1.38 (ss); 0.18 ss_rlow, −1.09 tt, −1.43 ff | met |
| `margin_offset` (own, DR18) model margin, 5 mV on each speculative threshold's worse side | ≥ 25 mV | 26.87 (ss_rlow); 36.59 ss, 37.76 ff, 44.40 tt | met |
| `trim_step` (own, DR19) the trim's largest step, model's table measured under the clock | ≤ 15.9 mV | 9.253 (ss_rlow); 6.723 ss, 5.701 tt, 4.936 ff | met |
| `threshold_error` (own, DR18) residual in the speculative thresholds after calibration | ≤ 5 mV | 3.84 (ff); 3.465 ss, 3.465 ss_rlow, 3.20 tt | met |
| `threshold_lsb` (own, DR5) threshold DAC mV a code | 2.28–2.6 mV | 2.3104 (ss_rlow); 2.3135 ss, 2.4373 tt, 2.5595 ff | met |
| `threshold_clip` (own) no code clipped within ±127 | ≥ 128 | 128 at every corner | met |
| `threshold_power` (own) threshold DAC static power, tt | ≤ 20 µW | 18.59 (tt) | met |
| `threshold_settle` (own, DR15) full-scale step to half an LSB | ≤ 2,000 ps | 1,171 (ss); 920 tt, 796 ss_rlow, 669 ff | met |
| `threshold_kick` (own) the clock's kick, averaged | ≤ 0.25 LSB | 0.0024 (ss); 0.0011 ff, 0.0007 ss_rlow, 0.0004 tt | met |
| `trim_memory_mv` (own, DR28) a trip's shift between 16 cycles of 0s and of 1s, one trim code, clocked | ≤ 0.5 mV | 0.033 (ss_rlow); 0.025 ss, 0.011 ff, 0.008 tt | met |

Run: the CI run of commit 57cee57 (`.ci/run` with an empty HOME → `make test` → `signoff run
signoff/akitap.toml`, clean clone, 2026-12-22): 278 unit tests passed (one expected failure, listed); the spec
check passed, 30 of 30 items; the ten planted faults were caught (front_end_limits → compress_pct, 13.48 % at ss;
no_skin → channel_loss, 8.78 dB; no_ctle_cs → peaking, −0.74 dB; hold_transparent → loop_delay, no delay printed;
h2_live_in_cal → logic_failures, 5; cal_live_unchecked → logic_failures, 1; latency_floors_gone →
logic_failures, 2; trim_bit_dead → trim_step, 29.6–43.5 mV; attenuator_swapped → margin_offset at ss_rlow, 20.7
mV; hold_margin_sign → flow_hold, −0.0042 ns); verdict SIGNOFF PASS; 2,756 s of wall (spec 1,752 s, faults 924
s). The commits after it change only documents.
The lane's codes come from rx_logic trained on the model's lane at each deck, with the lane's latency between a
code and its effect (DR26), loss of signal by amplitude (DR25) and the codes frozen at their means at the end of
each adapt step: CTLE, h1, dLev, h2 14 / 0 / 28 / −10 at tt, 10 / 1 / 25 / −7 at ss, 14 / 2 / 20 / −5 at
ss_rlow, 15 / 0 / 24 / −5 at ff (model/train.py's: 14 / 0 / 29 / −10, 10 / 1 / 26 / −8, 14 / 2 / 20 / −5,
15 / 0 / 24 / −6), path code and trims 0, READY after 22,047 words. Against the CI run of f0bf614 the margin moved
from 54.00 to 54.50 mV at tt, 43.67 to 46.25 mV at ss, 36.11 to 36.45 mV at ss_rlow and 48.25 to 49.51 mV at ff,
and row margin_offset at ss_rlow from 28.15 to 26.87 mV (the codes frozen at the mean of the step's last 1,024
words; doc/design-notes.md, "The three parts of DR25, DR26 and DR28 together"). The lane runs on the five
threshold DACs at the codes that rx_logic adapts plus the threshold offsets that its calibration finds (DR18;
the trims and the path code at 0, which rx_logic's calibration gives at every deck with nominal devices), each
speculative slicer's margin read at its own threshold: the margin of nominal slicers; a trimmed part's is the
model's row margin_offset. Row offset is the worst of 150 slicers a corner (30 draws of five); each slicer's
trim far ends are set in every precharge, and the logic calibrates under the clock, where a trim code moves the
trip by 1.5–3.2 % more than in the single strobes that the offset bench decides on, so a residual there may read
up to that share of its slicer's trim shift low (bench trim, clock_gain_pct). Figures per corner, codes and phases: doc/datasheet.md.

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

CI prints the CPU seconds of every bench run (`bench/cpu_ledger.py`, from ngspice's own analysis times and the
command benches' `cpu_s`, which counts their own Python too: the model's adaptation, the lane's bit recovery) and
their total. The total is reported, not gated: CPU seconds depend on the machine, and the project's limits are
counts. CI fails only when a run records no CPU time. The ledger still leaves the planted faults' reruns out and
holds the first plan's cap of 20,000 CPU-s (DR27, `signoff/pending`); the plan's budget is now half of the CPU
reference run (a run of `.ci/run` on 11c854c: 7,392.1 CPU-s of benches and 2,661.9 of fault reruns), which is
the issue "Wires doubled"'s work.

CPU seconds of each bench run in the CI run of 57cee57 (`bench/cpu_ledger.py`, as CI printed them, 8 cores);
the faults' reruns read by the same script from their copies' folders after the run:

| bench | tt | ss | ss_rlow | ff | ss, wires ×2 | tt, 20 Gb/s | all runs |
|---|---|---|---|---|---|---|---|
| channel | 0.7 |  |  |  |  |  | 0.7 |
| ctle | 84.2 | 87.2 | 73.8 | 69.9 |  |  | 315.0 |
| spath | 127.9 | 135.7 | 143.3 | 146.6 | 149.5 |  | 703.0 |
| model | 179.7 | 144.1 | 159.0 | 159.7 | 121.8 |  | 764.3 |
| lane | 966.7 | 882.1 | 882.5 | 969.5 | 721.9 | 707.1 | 5,129.8 |
| threshold | 35.2 | 32.9 | 32.6 | 31.5 |  |  | 132.2 |
| trim | 128.6 | 133.6 | 137.5 | 131.9 |  |  | 531.6 |
| offset | 438.0 | 436.0 | 476.0 | 510.0 |  |  | 1,860.0 |
| logic | 89.7 (no corner) |  |  |  |  |  | 89.7 |
| flow | 1,623.7 (no corner) |  |  |  |  |  | 1,623.7 |
| all benches | | | | | | | 11,150.0 |

| fault | bench it reruns | CPU-s |
|---|---|---|
| attenuator_swapped | model | 465.2 |
| cal_live_unchecked | logic | 69.9 |
| front_end_limits | ctle | 264.0 |
| h2_live_in_cal | logic | 68.7 |
| hold_margin_sign | flow | 1,502.5 |
| hold_transparent | spath | 465.3 |
| latency_floors_gone | logic | 68.8 |
| no_ctle_cs | ctle (ss, ss_rlow) | 130.2 |
| no_skin | channel | 0.4 |
| trim_bit_dead | model | 472.8 |
| all faults | | 3,507.8 |

Benches and faults together: 14,657.8 CPU-s. On the benches that did not change since the reference (ctle,
threshold, channel) this machine spent 1.38 to 1.45 times the reference's seconds, so the run is about 10,400
CPU-s at the reference's speed, against the half of 5,027 that the plan now asks (`signoff/pending`, DR27).
What the issue "Offsets and loss of signal as the lane runs" added: the trim bench, 128.6–137.5 CPU-s a corner
(531.6 in all; about 95 a corner at the reference's speed by the ratio above, within the 150 that the issue
set); three logic cases (lane_latency, los_dead_line, los_small_cursor: the logic bench took 89.7 CPU-s for 20
cases, 48.9 for 17 in the reference, so about 65 at its speed: 16 more) and the fault latency_floors_gone, 68.8
CPU-s (the logic bench rerun). The offset bench's slicers carry ten more transistors each (the trim's far ends):
1,860.0 CPU-s against the reference's 1,197.0, 1.55 times, where the unchanged benches took 1.38–1.45 times. The
spath bench times each corner at trims ±31 as well as 0 and its setup searches were cut (138.5 → 9.9 CPU-s at
tt, the same machine, 2026-12-22), so it holds 703.0 against the reference's 718.2. The flow bench is over the
900 CPU-s of its issue (`signoff/pending`, flow-cpu); its CPU follows the router's passes. The lane's largest
step is 2 ps (doc/design-notes.md).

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
