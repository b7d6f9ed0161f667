# akitap — review table

The design review of the plan found eleven faults (DR1–DR11). Each needs a test or run that shows it.
This table names that test or run as the project has it now, or the reason it is pending (the same
reason stands in `signoff/pending`). "Shown" means the named run was made and printed what is quoted;
figures name their run.

| id | finding | test or run that shows it | status |
|---|---|---|---|
| DR1 | the selection muxes form a loop; a mux output is valid for one UI only | `hold_latch` after each `sel_mux` (spice/hold_latch.sp, spice/rx_slice.sp). Bench `spath` (row `loop_delay`, all four corners): both phases with cross-coupled selects, both select values, 100/011 patterns with dp ≠ dm; 149 checks a run, 31 on bits where the two slicers disagree; `delay_ps` is printed only when every held bit is right. Planted fault `hold_transparent` (hold latch transparent on both clock phases) must fail `loop_delay`. h2_ser latches each held bit while it is selected, so a held bit that changes when its latch reopens does not reach the tap (unit deck bench/dig_h2ser.sp: 0 of 76 tap checks wrong at tt, ss, ff) | shown: spath 26.3 ps tt, 36.5 ps ss and ss_rlow, 19.8 ps ff, 48.3 ps at ss with wire loads doubled (`signoff sim signoff/akitap.toml spath --corner C`, 2026-12-20) |
| DR2 | the model's eye centre is not the slicer's sampling instant | bench/aperture.sp (step swept against the ideal ck0, bisection to the 50 % point) runs inside every lane run, at the lane's corner; the lane places ck0 at (eye centre − aperture) and reads each slicer's margin at its buffered edge + (aperture − clock buffer) | shown for the lane: aperture 10.55 ps tt, 13.36 ps ss, 8.43 ps ff (`signoff sim build/dev/slicer.toml aperture`, 2026-12-20). Pending: mV per threshold and h2 code for the model, and the agreement row (no model yet) |
| DR3 | h1 and dLev cannot be told apart with one error slicer | alternating error threshold in the logic; model adaptation from two reset splits | pending: logic and model not built |
| DR4 | a common path offset goes into h1 and doubles on the −h1 slicers | cal → adapt → cal at the adapted CTLE code → adapt; model with 10 mV at the summer | pending: logic and model not built |
| DR5 | the threshold DAC cannot reach the error threshold plus trim | trim moved into each strongarm, own 6-bit sign-magnitude, unit deck bench/sa_trim.sp: 3.19 mV a code at tt, reach +98.8/−99.5 mV at tt, ±66 mV at ff (2026-12-20) | partly built; tdac, its threshold bench and the logic's clamp flag pending |
| DR6 | path offsets exceed a ±50 mV trim | path-offset run over ≥ 100 seeds | pending: not built |
| DR7 | CML headroom counted at balance; fixed tails lose gain at R−20 % | constant-swing bias (spice/bias.sp: tails = 0.30 V / R·rscale); bench `ctle` prints `tail_vds_min_mv` from a full-swing transient with long runs on the pads, gated by the project's own row `tail_headroom` ≥ 80 mV at every corner; the lane runs at ss_rlow (rows `prbs16`, `margin`) | shown: least tail Vds 206 mV tt, 198 ss, 162 ss_rlow, 220 ff (`signoff sim signoff/akitap.toml ctle --corner C`, 2026-12-19); lane margin at ss_rlow in the README's table |
| DR8 | the logic's reset stops its own clock | div4 reset only by the power-on rstb, synchronised on its clock; the odd div4 takes the even ck2g as its rstb (loads the even count). Unit deck bench/dig_div4.sp: rstb released at 8 offsets across 125 ps, even/odd skew −63.564 ps at every offset, 0 period errors (tt, 2026-12-19); two dividers that each synchronise rstb gave −62.5 ps or +62.5 ps by offset | divider part shown (unit deck, tt only); the logic bench from power-up and at every time-out pending (logic not built) |
| DR9 | the PRBS7 checker can lock on a dead lane | bench/prbs.py's checker: never seeds from a constant run, locks after 127 matching bits with transitions, counts only while locked, re-seeds after 16 errors in a word; tests/test_prbs.py: all 0, all 1, 1010, one bad seed bit, 1e-2 errors, an inverted stream must not pass; the lane prints every unchecked bit as an error and `locked` | checker shown by the unit tests (CI); the logic's prbs7_chk and its LOS gating pending |
| DR10 | the h2 tap moved inside the slicer's aperture; model and lane margins measured different things | h2_ser switches ≥ 15 ps after each edge: unit deck bench/dig_h2ser.sp, first movement 16.1 ps at ff, 95 % settled 42.8 ps at ss (2026-12-19) | h2_ser shown (unit deck); the h2-aperture run and the agreement row pending |
| DR11 | the simulation budget left out faults and calibration | one lane run a corner feeds every lane row; the lane runs nominal devices; faults on short benches only (channel, ctle, spath); CI prints the CPU seconds of each bench run (bench/cpu_ledger.py) against the 20,000 CPU-s cap; the README states the ledger | shown by CI |
