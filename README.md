# akitap

akitap is a receiver lane IP for 16 Gb/s NRZ links between accelerators on a board, designed on the ASAP7
predictive kit at 0.7 V ±5 % and −40…125 °C. It takes the differential signal from its pads, after a board
trace with 16 dB of loss at 8 GHz, through a 50 Ω termination, a two-stage CTLE and a summer with a direct h2
tap into a one-tap look-ahead (loop-unrolled) decision-feedback equaliser at half rate, and demultiplexes the
decisions to 4-bit words a phase at 2 GHz for the logic to build 32-bit words at 500 MHz. This first cut is
every block of the data path in hand-written transistor netlists (`spice/`), closed end to end with PRBS7
through the channel; the threshold DAC, the training logic, the Python model and the logic's flow are not
built yet (`signoff/pending`).

```
 far-end driver ─► channel ─► rx_term ─► ctle_stage ─► ctle_stage ─► summer ─┬─ even slice (cke) ─ strongarm +h1 ─ sr_latch ─┐
 PRBS7, 900 mVppd  16 dB at   50 Ω/leg,  code c3..c0   code c3..c0  −h2·d(k−2)│                 strongarm −h1 ─ sr_latch ─┴ sel_mux ─ hold_latch ─ qe
 20 ps edges       8 GHz,     0.6 to                                   ▲      ├─ odd slice (cko)  (the same)                                       ─ qo
                   150 fF     the CTLE                         h2_ser ─┘      └─ error strongarm (cke, h1+dLev) ─ sr_latch ─ xq
                   pads                                  (cke ? qo : qe)        each sel_mux's select is the other slice's held bit
 ck0 ck90 ck180 ck270 ─► clk_buf ×4 ─► cke cko ckre ckro      qe, xq ─► demux4 (ckre) ─► de[3:0], er[3:0];  qo ─► demux4 (ckro) ─► do[3:0]
 rstb ─► div4 (ckre) ─► ck2ge ─► div4 (ckro, rstb = ck2ge) ─► ck2go     bias (0.30 V / R·rscale) ─► CML tails
```

## Results

The rows of the specification, as `signoff run signoff/akitap.toml` judged them in the CI run named below
the table. "Pending" rows are in `signoff/pending` with their reason.

RESULTS_TABLE

## Set-up

On a machine with `signoff`, ngspice 45 and the ASAP7 kit under `$PDK_ROOT` (see below), two commands:

```
make lane    # the whole transistor lane at tt: PRBS7 through the channel; prints errors, bits, margin_mv, energy_pj, cpu_s
make test    # what CI runs: the project's own tests, then the whole sign-off, the CPU ledger and signoff/pending
```

Both make a Python venv (`.venv`, `requirements.txt`) first. `make bench B=ctle CORNER=ss` runs one bench at
one corner; `.ci/run` installs the system packages (after `apt-get update`) and runs `make test`.

## Sign-off

The project needs `signoff`, the project's sign-off tool on this machine, with the configuration
`signoff/akitap.toml` (which includes `signoff/akitap.limits.toml`, the copy of the locked specification
limits). The last line that `signoff run signoff/akitap.toml` prints is the verdict, and only
**SIGNOFF PASS** is signed off. While rows are pending the verdict is SIGNOFF OPEN: every failing item is on
`signoff/pending`. `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR.

## How the lane's codes and clock phase were chosen

The lane runs with fixed codes until the model and the logic exist (the specification wants the model's
adapted codes and eye centre). They were chosen at tt with `bench/lane_pulse.py`, a command bench run
through a private configuration (`command = ".venv/bin/python bench/lane_pulse.py"`, cells rx_term,
ctle_stage, summer, bias), on 2026-12-19: for every CTLE code, PRBS7 from the lane's own driver through
the channel, rx_term, both CTLE stages and the summer; at each sampling phase, the cursors fitted by least
squares to the summer's output at the bit instants; the h2 code nearest the fitted h2 on the tap's measured
mV a code; the worst margin of the run's own bits against ±h1. The code and phase with the largest margin
were taken, with dLev = h0:

| rate | CTLE code | h2 code | h1 | dLev | eye centre after the driver's bit boundary |
|---|---|---|---|---|---|
| 16 Gb/s | 5 | 0 | −3.6 mV | 216.4 mV | 327.7 ps |
| 20 Gb/s (stretch) | 9 | 0 | −0.5 mV | 205.0 mV | 319.5 ps |

The fitted margin was flat over codes 0…7 (195–197 mV) and fell to 160 mV at code 15. A single-bit pulse
was not used: at the lane's swing the CTLE and summer compress and the small pulse misstates h1 by tens of
mV (doc/design-notes.md). With the front end in compression at tt the fitted h1 is near zero, so the
look-ahead pair decides on thresholds a few mV apart at tt; the spath bench exercises the loop at ±40 mV.
Each lane run measures the delay from the bench clock to the slicers' sampling instant first
(`bench/aperture.sp`, DR2) and places ck0 at (eye centre − aperture).

## CPU ledger

The plan's ledger is one lane run a corner feeding every lane row, faults on short benches only, and a cap
of 20,000 CPU-s for a whole sign-off run. CI prints the CPU seconds of every bench run
(`bench/cpu_ledger.py`, from ngspice's own analysis times and the lane's `cpu_s`) and its total against
the cap. The total is reported, not gated: CPU seconds depend on the machine (the same tt lane run took
933 CPU-s on one machine and 1,594 on another), and the project's limits are counts. CI fails only when a
run records no CPU time.
The lane costs about 1.3 CPU-s a bit at tt (2 ps largest step; doc/design-notes.md), twice that at ff.

CPU_LEDGER

## Repository

`spice/` leaf blocks, one subcircuit a file, and the parents `rx_slice.sp`, `rx_lane.sp` ·
`bench/` sign-off decks (`channel.sp`, `ctle.sp`, `spath.sp`), the lane script (`lane.py` with
`lane_sim.py`, `lane_recover.py`, `prbs.py`), unit decks of the blocks, behavioural stand-ins
(`bench/behav/`, development only: their figures print as `behav_*`), plot generators ·
`signoff/` configuration, locked limits copy, pending · `tests/` own tests and planted-fault patches ·
`doc/` datasheet, interfaces, design notes, review tables, plots.
