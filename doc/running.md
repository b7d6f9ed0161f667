# akitap — running the benches, the CPU ledger and the repository

Moved from the README (2026-12-22). The figures of a run are in doc/datasheet.md.

## Make targets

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

## The last CI run

Run: the CI run of commit bfff999 (`.ci/run` with an empty HOME → `make test` → `signoff run
signoff/akitap.toml`, clean clone, 2026-12-23): 302 unit tests passed (one expected failure, listed); the spec
check passed, 31 of 31 items; the ten planted faults were caught (front_end_limits → compress_pct, 13.48 % at ss;
no_skin → channel_loss, 8.78 dB; no_ctle_cs → peaking, −0.74 dB; hold_transparent → loop_delay, no delay printed;
h2_live_in_cal → logic_failures, 5; cal_live_unchecked → logic_failures, 1; latency_floors_gone →
logic_failures, 2; trim_bit_dead → trim_step, 29.6–43.5 mV; attenuator_swapped → margin_offset at ss_rlow, 20.7
mV; hold_margin_sign → flow_hold, −0.004 ns, its flow stopped at the global route); verdict SIGNOFF PASS; 2,419 s
of wall (spec 1,765 s, faults 589 s). The commits after it change only documents and comments.
The lane's codes come from rx_logic trained on the model's lane at each deck, with the lane's latency between a
code and its effect (DR26), loss of signal by amplitude (DR25) and the codes frozen at their means at the end of
each adapt step: CTLE, h1, dLev, h2 14 / 0 / 28 / −10 at tt, 10 / 1 / 25 / −7 at ss, 14 / 2 / 20 / −5 at
ss_rlow, 15 / 0 / 24 / −5 at ff (model/train.py's: 14 / 0 / 29 / −10, 10 / 1 / 26 / −8, 14 / 2 / 20 / −5,
15 / 0 / 24 / −6), path code and trims 0, READY after 22,047 words. Against the CI run of f0bf614 the margin moved
from 54.00 to 54.50 mV at tt, 43.67 to 46.25 mV at ss, 36.11 to 36.45 mV at ss_rlow and 48.25 to 49.51 mV at ff,
and row margin_offset at ss_rlow from 28.15 to 26.87 mV (the codes frozen at the mean of the step's last 1,024
words; doc/design-notes.md, "The three parts of DR25, DR26 and DR28 together"). The lane runs on the five
threshold DACs at the codes that rx_logic adapts plus the threshold offsets that its calibration finds (DR18),
its trims and path code on rx_lane's trim and path ports (0 at every deck with nominal devices), each
speculative slicer's margin read at its own threshold: the margin of nominal slicers; a trimmed part's is the
model's row margin_offset. Row offset is the worst of 150 slicers a corner (30 draws of five); each slicer's
trim far ends are set in every precharge, and the logic calibrates under the clock, where a trim code moves the
trip by 1.5–3.2 % more than in the single strobes that the offset bench decides on, so a residual there may read
up to that share of its slicer's trim shift low (bench trim, clock_gain_pct). Figures per corner, codes and phases: doc/datasheet.md.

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
as codes on its five threshold DACs), its five trims and its path code (on rx_lane's trim and path ports), and
places ck0 at (eye centre − aperture); it prints model/train.py's codes beside rx_logic's. Its margins are read
at each slicer's own sampling instant, against its threshold code plus the strongarm's trip at its trim code
(the model's trim table), and the model's margin by superposition over the same bits, codes
and phase gives the agreement row. The codes and phase at each corner are in doc/datasheet.md, "Lane".

## CPU ledger

CI prints the CPU seconds of every bench run and of every planted fault's rerun (`bench/cpu_ledger.py`, from
ngspice's own analysis times and the command benches' `cpu_s`, which counts their own Python too: the model's
adaptation, the lane's bit recovery; the faults' from signoff's folders of their reruns) and the totals of
benches, faults and both, beside half of the CPU reference run (a run of `.ci/run` on 11c854c: 7,392.1 CPU-s of
benches and 2,661.9 of fault reruns). The totals are reported, not gated: CPU seconds depend on the machine, so the
budget is judged by ratios of runs on one machine. CI fails when a run or a fault's rerun records no CPU time. The
sign-off is not at half the reference yet (`signoff/pending`, cpu-half); the lane's step cuts tried moved its
margin and were not taken.

CPU seconds of each bench run in the CI run of bfff999 (`bench/cpu_ledger.py`, as CI printed them, 8 cores),
the faults' reruns read by the same script from their copies' folders:

| bench | tt | ss | ss_rlow | ff | ss, wires ×2 | tt, 20 Gb/s | all runs |
|---|---|---|---|---|---|---|---|
| channel | 0.5 |  |  |  |  |  | 0.5 |
| ctle | 17.2 | 12.8 | 12.4 | 17.8 |  |  | 60.2 |
| headroom | 51.9 | 60.0 | 58.0 | 52.1 |  |  | 222.0 |
| spath | 134.2 | 126.0 | 137.9 | 129.4 | 133.2 |  | 660.6 |
| model | 124.2 | 119.4 | 135.3 | 129.0 | 110.5 |  | 618.4 |
| lane | 815.9 | 772.8 | 784.8 | 833.2 | 764.1 | 725.6 | 4,696.4 |
| threshold | 35.0 | 33.5 | 33.4 | 34.3 |  |  | 136.2 |
| trim | 139.7 | 139.2 | 139.0 | 131.0 |  |  | 548.9 |
| offset | 413.0 | 427.0 | 430.0 | 434.0 |  |  | 1,704.0 |
| ports |  | 95.1 |  | 89.7 |  |  | 184.8 |
| logic | 72.4 (no corner) |  |  |  |  |  | 72.4 |
| flow | 1,758.4 (no corner) |  |  |  |  |  | 1,758.4 |
| all benches | | | | | | | 10,662.9 |

| fault | bench it reruns | CPU-s |
|---|---|---|
| attenuator_swapped | model | 538.7 |
| cal_live_unchecked | logic | 82.0 |
| front_end_limits | ctle | 76.5 |
| h2_live_in_cal | logic | 82.0 |
| hold_margin_sign | flow (to the global route) | 415.1 |
| hold_transparent | spath | 578.1 |
| latency_floors_gone | logic | 81.0 |
| no_ctle_cs | ctle (ss, ss_rlow) | 42.6 |
| no_skin | channel | 0.3 |
| trim_bit_dead | model | 568.8 |
| all faults | | 2,465.0 |

Benches and faults together: 13,127.9 CPU-s, against 14,657.8 in the CI run of 57cee57 on the same kind of
machine. The lane, threshold and channel benches, unchanged since the reference, took 1.31 times its seconds in
this run (1.38 to 1.45 in the run of 57cee57: the machine's speed varies from run to run), so the run is about
10,000 CPU-s at the reference's speed, against the half of 5,027 that the plan asks (`signoff/pending`,
cpu-half). What changed since the run of 57cee57: the flow's fault stops at the global route (415.1 against
1,502.5 CPU-s); the ports bench (issue "The lane ties every slicer's offset trim and the path-offset DAC to code
0") adds 184.8 CPU-s at ss and ff, and the ctle deck's two transients moved to bench headroom, so the faults
front_end_limits and no_ctle_cs rerun only the ac and DC sweeps (76.5 and 42.6 against 264.0 and 130.2 CPU-s;
ctle and headroom together 282.2 against ctle's 315.0). The flow bench is over the 900 CPU-s of its issue
(`signoff/pending`, flow-cpu); its CPU follows the router's passes. The lane's largest step is 2 ps
(doc/design-notes.md).

## Repository

`spice/` leaf blocks, one subcircuit a file, and the parents `rx_slice.sp`, `rx_lane.sp` ·
`bench/` sign-off decks (`channel.sp`, `ctle.sp` and `headroom.sp` on the front end of `front_end.sp`, `spath.sp`), the lane's code
ports (`ports.py`), the lane and model scripts (`lane.py`,
`model.py`, with `lane_sim.py`, `lane_recover.py`; `aperture.sp`, which both run; `gen_spath.py`, the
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
budget (`eye.py`), statistical BER and bathtub (`ber.py`), adaptation on its own decisions (`train.py`, with the PRBS7 generator and checker `prbs.py` and the
logic's core `adapt.py`), the corner's run (`lane_model.py`), the model's lane as a file and rx_logic's run on
it (`logic_lane.py`); a synthetic lane for the logic's tests and
vectors (`synth_lane.py`, `vectors.py`) ·
`flow/` the logic's OpenROAD flow (`run.py`, `config.mk`, `constraint.sdc`, the flow's Tcl hooks `post_synth.tcl`, `post_cts.tcl`, `global_route.tcl`, `final_report.tcl`, the one-corner sessions `corner_slack.tcl`, `plot_layout.py`) ·
`signoff/` configuration, locked limits copy, pending · `tests/` own tests and planted-fault patches ·
`doc/` datasheet, interfaces, the logic (`logic.md`) and its registers (`registers.md`), design notes,
review tables, plots and their generators (`doc/plots/plot_*.py`).
