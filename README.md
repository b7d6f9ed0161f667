# akitap

akitap is a receiver lane IP for 16 Gb/s NRZ links between accelerators on a board, designed on the ASAP7
predictive kit at 0.7 V ±5 % and −40…125 °C. It takes the differential signal from its pads, after a board
trace with 16 dB of loss at 8 GHz, through a 50 Ω termination, a two-stage CTLE and a summer with a direct h2
tap into a one-tap look-ahead (loop-unrolled) decision-feedback equaliser at half rate, and demultiplexes the
decisions to 4-bit words a phase at 2 GHz for the logic to build 32-bit words at 500 MHz. This cut is
every block of the data path in hand-written transistor netlists (`spice/`), with a front end linear enough
for superposition (DR12), closed end to end with PRBS7 through the channel on the codes and clock phase that
the Python model (`model/`) adapts at each corner; the logic that trains it (`rtl/`: offset calibration,
sign-sign LMS on h1, h2 (signed), dLev and the CTLE code, a PRBS7 checker, registers and a sequencer;
doc/logic.md, doc/registers.md), checked against a behavioural lane and bit for bit against the model's
adaptation core (`model/adapt.py`); and the model, which takes its pulse responses, h2 tap and aperture from
the transistor blocks at each corner and gives the peak-distortion eye, the voltage budget, the bathtub and
the adaptation. The threshold DAC, the path-offset DAC with its mismatch bench and the logic's flow are not
built yet (`signoff/pending`).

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
| `margin` sampling margin, worst slicer | ≥ 25 mV | 88.19 (ss_rlow); 135.36 ss, 188.01 ff, 191.01 tt | met |
| `agreement` model against transistors | ≤ 20 % | none: the model is not built | pending |
| `energy` analog energy per bit | ≤ 0.8 pJ/bit | 0.2572 (tt) | met |
| `peaking` CTLE peaking, code 15 | ≥ 11 dB | 14.05 (ss_rlow); 16.80 ss | met |
| `loop_delay` h1 loop, held, 25 mV | ≤ 62.5 ps | 36.46 (ss, ss_rlow); 26.26 tt, 19.84 ff | met |
| `offset` slicer offset after trim | ≤ 12 mV | none: the offset bench is not built | pending |
| `trim_range` trim reach each way | ≥ 50 mV | none: the offset bench is not built (unit deck: ±99 mV tt, ±66 ff) | pending |
| `channel_loss` trace loss at 8 GHz | 16.0–16.5 dB | 16.251 (tt) | met |
| `channel_pulse` pulse against IFFT of S21 | ≤ 5 % | 0.0848 (tt) | met |
| `timing_margin` at BER 1e-12, model | ≥ 0.2 UI | none: the model is not built | pending |
| `adaptation` words to settle, model | ≤ 20000 | none: the model is not built | pending |
| `logic_failures` logic bench fails | ≤ 0 | 0 (13 cases, no corner) | met |
| `logic_cases` logic bench cases | ≥ 12 | 13 | met |
| `flow_setup` setup slack, slow | ≥ 0 ns | none: the flow is not built | pending |
| `flow_hold` hold slack, fast | ≥ 0 ns | none: the flow is not built | pending |
| `flow_drc` DRC violations | ≤ 0 | none: the flow is not built | pending |
| `prbs20_tt` (stretch) errors at 20 Gb/s, tt | ≤ 0 | 0 (tt, 20 Gb/s) | met |
| `margin_wire2x` (stretch) margin, wires ×2, ss | ≥ 25 mV | 136.17 (ss, wscale 2) | met |
| `loop_delay_wire2x` (stretch) h1 loop, wires ×2, ss | ≤ 62.5 ps | 48.29 (ss, wscale 2) | met |
| `timing_margin_wire2x` (stretch) model, wires ×2 | ≥ 0.2 UI | none: the model is not built | not measured |
| `tail_headroom` (the project's own) least CTLE tail Vds | ≥ 80 mV | 162.49 (ss_rlow); 197.62 ss, 206.15 tt, 220.05 ff | met |

Run: the CI run of commit 94b08de (`.ci/run` with an empty HOME → `make test` → `signoff run
signoff/akitap.toml`, clean clone, 2026-12-20); verdict SIGNOFF OPEN, exit 0, spec 12 of 20 items passed,
every open row on `signoff/pending`. The four planted faults each turned their row from passing to failing in
the same run: `no_skin` (channel_loss 8.78 dB), `no_ctle_cs` (peaking −0.36 dB at ss), `hold_transparent`
(loop_delay printed no delay) and `h2_live_in_cal` (logic_failures 1: the logic bench's case cal_h2_live). The
analog rows printed the same figures as in the CI run of 474beca: nothing in the lane changed. The energy of 0.2572 pJ/bit at tt is 4.11 mW at 16 Gb/s (doc/datasheet.md).

Plots, from the tt folders of the CI run of 474beca (not remade: the run above printed the same figures): ![channel loss](doc/plots/channel_loss.png) `doc/plots/channel_loss.png`
(bench/plot_channel.py: the trace's loss and its pulse, transient against the IFFT of S21) and
![tt eye](doc/plots/eye_tt.png) `doc/plots/eye_tt.png` (bench/plot_eye.py: the summer's differential output,
the slicers' input, folded on the sampling instants of the 512 checked bits). `make plots` remakes both from
the folders of the last `make test`.

## Set-up

On a machine with `signoff`, ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5 and Yosys with
read_slang (see below), two commands:

```
make lane    # the model, then the whole transistor lane at tt on its codes: errors, bits, margin_mv, energy_pj, agree_pct
make test    # what CI runs: the project's own tests, then the whole sign-off, the CPU ledger and signoff/pending
```

Both make a Python venv (`.venv`, `requirements.txt`) first. `make lane` runs the lane bench at tt at 16 Gb/s,
and also at 20 Gb/s and with the wires doubled, because rows that the lane feeds name those settings. `make bench B=model CORNER=ss` runs one bench at one corner; `make logic` runs
the logic bench alone (tb/run_logic.py: the RTL against a behavioural lane and against model/adapt.py, about
35 s); `.ci/run` installs the system packages (after `apt-get update`) and runs `make test`.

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
more than 2 ps). The lane then takes the adapted CTLE, h1, dLev and signed h2 codes (thresholds at 2.5 mV a code
from ideal sources until the threshold DAC exists) and places ck0 at (eye centre − aperture). Its margins are
read at each slicer's own sampling instant, and the model's margin by superposition over the same bits, codes
and phase gives the agreement row. The codes and phase at each corner are in doc/datasheet.md, "Lane".

## CPU ledger

The plan's ledger is one lane run a corner feeding every lane row, faults on short benches only, and a cap
of 20,000 CPU-s for a whole sign-off run. CI prints the CPU seconds of every bench run
(`bench/cpu_ledger.py`, from ngspice's own analysis times and the lane's `cpu_s`) and its total against
the cap. The total is reported, not gated: CPU seconds depend on the machine (the same tt lane run took
933 CPU-s on one machine and 1,594 on another), and the project's limits are counts. CI fails only when a
run records no CPU time.
The lane's largest step is 2 ps (doc/design-notes.md).

CPU seconds of each bench run in the CI run named above (`bench/cpu_ledger.py`, as CI printed them, on a
2.0 GHz KVM Xeon with 8 cores; wall time of the whole `make test` 2,584 s):

| bench | tt | ss | ss_rlow | ff | ss, wires ×2 | tt, 20 Gb/s | all runs |
|---|---|---|---|---|---|---|---|
| channel | 0.8 | | | | | | 0.8 |
| ctle | 71.8 | 93.7 | 100.4 | 73.9 | | | 339.8 |
| spath | 585.3 | 559.9 | 573.1 | 562.1 | 522.1 | | 2,802.6 |
| lane | 1,138.7 | 1,034.1 | 1,021.6 | 2,056.3 | 1,032.0 | 969.7 | 7,252.4 |
| logic | 71.6 (no corner) | | | | | | 71.6 |
| all | | | | | | | 10,467.2 |

Against the CI run of 474beca (13,602.6 CPU-s) most of the drop is the machine, not the project: the same
lane decks took 6 to 27 % less (19 % in all), and spath's decks 29 % less. Two changes of this commit bear on it, each shown by runs before and after at tt,
side by side, with every figure equal (doc/design-notes.md, "The CPU ledger"): the ledger over-counted ctle
by about half (ngspice's analysis time runs on until a `reset`, and ctle had none between its three analyses;
it now resets, as spath always did), and ctle and spath save only the vectors they measure (1 to 2 % less
CPU). The logic bench adds 71.6 CPU-s (its Verilator build most of it). Against the plan's ledger (six lane
runs about 4,000 CPU-s, the rest about 500): the lane takes 1.8 times its share and spath 5.6 times the rest's.
The planted faults rerun their rows in copies (518 s of wall: spath at four corners, ctle at two, channel and
logic at one); their CPU seconds are not in this folder and not in the total. Counted at the base runs'
figures they add about 2,500, so the whole run is about 13,000 CPU-s (an estimate, not a measurement), within
the cap of 20,000.

## Repository

`spice/` leaf blocks, one subcircuit a file, and the parents `rx_slice.sp`, `rx_lane.sp` ·
`bench/` sign-off decks (`channel.sp`, `ctle.sp`, `spath.sp`), the lane and model scripts (`lane.py`,
`model.py`, with `lane_sim.py`, `lane_recover.py`, `prbs.py`; `aperture.sp`, which both run), unit decks of the blocks, behavioural stand-ins
(`bench/behav/`, development only: their figures print as `behav_*`), plot generators ·
`rtl/` the logic, one module a file (`rx_logic.sv` the top; `files.f` the compile order) · `tb/` the logic
bench (`run_logic.py`, a behavioural lane `lane_model.sv`, the cases `tb_cases.svh`) · `model/` the model:
pulse responses from the transistor blocks (`measure.py`, `pulse.py`), the peak-distortion eye and voltage
budget (`eye.py`), statistical BER and bathtub (`ber.py`), adaptation on its own decisions (`train.py`, with the
logic's core `adapt.py`), the corner's run (`lane_model.py`); a synthetic lane for the logic's tests and
vectors (`synth_lane.py`, `vectors.py`) ·
`signoff/` configuration, locked limits copy, pending · `tests/` own tests and planted-fault patches ·
`doc/` datasheet, interfaces, the logic (`logic.md`) and its registers (`registers.md`), design notes,
review tables, plots.
