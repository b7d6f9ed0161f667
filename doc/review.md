# akitap — review table

The design review of the plan found eleven faults (DR1–DR11), the review of the first-cut lane six more (DR12–DR17), the review of the trained lane seven more (DR18–DR24), the review of the logic's flow and the resistor trim four more (DR25–DR28), and a second review of the plan four cases. Each needs a test or run that shows it.
This table names that test or run as the project has it now, or the reason it is pending (the same
reason stands in `signoff/pending`). "Shown" means the named run was made and printed what is quoted;
figures name their run.

| id | finding | test or run that shows it | status |
|---|---|---|---|
| DR1 | the selection muxes form a loop; a mux output is valid for one UI only | `hold_latch` after each `sel_mux` (spice/hold_latch.sp, spice/rx_slice.sp). Bench `spath` (row `loop_delay`, all four corners): both phases with cross-coupled selects, both select values, 100/011 patterns with dp ≠ dm; 149 checks a run, 31 on bits where the two slicers disagree; `delay_ps` is printed only when every held bit is right. Planted fault `hold_transparent` (hold latch transparent on both clock phases) must fail `loop_delay`. h2_ser latches each held bit while it is selected, so a held bit that changes when its latch reopens does not reach the tap (unit deck bench/unit/dig_h2ser.sp: 0 of 76 tap checks wrong at tt, ss, ff) | shown: spath 26.3 ps tt, 36.5 ps ss and ss_rlow, 19.8 ps ff, 48.3 ps at ss with wire loads doubled (`signoff sim signoff/akitap.toml spath --corner C`, 2026-12-20) |
| DR2 | the model's eye centre is not the slicer's sampling instant | the model measures the delay from the ideal ck0 to the slicer's effective sampling instant (bench/aperture.sp, now at the summer's output common mode), the h2 tap's mV a code at both signs and the threshold DAC's mV a code (spice/tdac.sp, loaded by its strongarm); bench/lane.py runs the model first and places ck0 at (the model's eye centre − aperture), then reads each slicer's margin at its buffered edge + (aperture − clock buffer); the agreement row compares the model's margin and the lane's at the same codes and phase | shown in the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20): aperture 10.75 / 13.85 / 13.75 / 8.43 ps at tt / ss / ss_rlow / ff; agree_pct 1.16 / 0.61 / 0.06 / 2.11 % |
| DR3 | h1 and dLev cannot be told apart with one error slicer | the error threshold alternates in blocks of 2^blk_log2 words between h1 + dLev (current bit 1) and h1 − dLev (current bit 0), both after a 1 (rtl/adapt.sv, doc/logic.md "Adaptation core"); model/adapt.py is the same sign-sign LMS. tests/test_adapt.py, class DesignReviewSplitTest: on the synthetic lane (model/synth_lane.py, h0 100 mV, h1 50 mV, 5 mV rms noise) from reset splits (h1, dLev) = (0, 40) and (30, 10) codes, the means over the last 1,000 of 3,000 words are (20.0, 40.0) and (20.0, 40.0); the same core with a single threshold at h1 + dLev ends at (10.0, 50.0) and (40.0, 20.0) (`.venv/bin/python -m unittest tests.test_adapt`, 2026-12-21, with the two-stage core and the error threshold from its register). Logic bench case adapt_bitexact: rtl/adapt.sv against model/adapt.py on 11 vector files (47,296 words, every code, threshold and flag each word) | shown (`signoff sim` of a private configuration with the logic bench alone, tt, 2026-12-21: failures 0, cases 17, with the two-stage core) |
| DR4 | a common path offset goes into h1 and doubles on the −h1 slicers | the sequencer runs cal → adapt → cal at the adapted CTLE code → adapt → check → ready (rtl/seq.sv); logic bench case sequence_dr4: the states visited are exactly IDLE, REQ_IDLE1, CAL1, REQ_PRBS1, ADAPT1, REQ_IDLE2, CAL2, REQ_PRBS2, ADAPT2, CHECK, READY, and the CTLE code during CAL2 is the adapted one. The model (model/train.py, dr4): 10 mV at the summer appears after the first calibration; adapt 1 folds it into h1, the second calibration (the logic's SAR on the five trims) removes it, adapt 2 restores h1 | shown: logic part in the logic bench; the model in the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20) (bench model): the −h1 peak-distortion margin 28.93 → 49.48 mV at tt (49.88 without the offset), 10.90 → 30.50 mV at ss_rlow (30.90), 20.92 → 40.52 at ss, 21.24 → 40.84 at ff |
| DR5 | the threshold DAC cannot reach the error threshold plus trim | trim moved into each strongarm (own 6-bit sign-magnitude; its devices doubled for the reach at SS, −40 °C: bench/unit/sa_trim.sp +126.0/−124.6 mV at tt, +69.7/−69.1 mV at SS 0.665 V −40 °C, 2026-12-20); the threshold DAC spice/tdac.sp (8-bit two's complement, a binary resistor DAC driven at CMOS levels, 0.73·vdd common mode), ×5 in the lane; bench `threshold` (every code −127…127 at every corner: mV a code, INL, the clipping code, static power, common mode against the summer's, settling and the clock's kick; rows threshold_lsb, threshold_clip, threshold_power, threshold_settle, threshold_kick); the model measures the DAC's mV a code at its corner and prints th_lsb_mv, th_max_code against th_reach_code 127; the logic clamps every threshold code within ±127 with flags (logic bench case adapt_bitexact) | shown in private runs of bench threshold (`signoff sim` on a configuration holding that bench, 2026-12-20): 2.437 / 2.314 / 2.310 / 2.560 mV a code at tt / ss / ss_rlow / ff, INL ≤ 0.0072 LSB, no code clipped (clip_code 128), the reach 294 mV at ss_rlow; sign-off figures in the CI run named in the README |
| DR6 | path offsets exceed a ±50 mV trim | the offset bench (bench/offset.py, sign-off bench `offset`): 30 seeded draws a corner (1001–1030) of bias, rx_term in cal, CTLE ×2 at the reset code, the summer with its path-offset DAC, and the five slicers with their sr_latches and threshold DACs, 8 mV σ on every transistor; prints the path's offset (path_sigma_mv), each slicer's before trim (sigma_mv), the codes each draw needs, the saturated codes (sat_count) and the trim's reach (range_mv, row trim_range ≥ 50 mV each way); `make offset-mc` runs 200 draws at one corner outside CI | shown in the CI run named in the README (`.ci/run`, clean clone, empty HOME, 2026-12-21): path σ 32.54 / 25.69 / 21.44 / 38.21 mV and before trim σ 41.20 / 36.00 / 32.49 / 46.04 mV at tt / ss / ss_rlow / ff, no path or trim code saturated, the trim's reach 108 / 127 / 162 / 97 mV each way (row trim_range met); `make offset-mc` at ss_rlow stopped after 125 of its 200 draws (pending, offset-mc) |
| DR7 | CML headroom counted at balance; fixed tails lose gain at R−20 % | constant-swing bias (spice/bias.sp: tails = 0.30 V / R·rscale); bench `headroom` prints `tail_vds_min_mv` from a full-swing transient with long runs on the pads, gated by the project's own row `tail_headroom` ≥ 80 mV at every corner; the lane runs at ss_rlow (rows `prbs16`, `margin`) | shown: least tail Vds 206 mV tt, 198 ss, 162 ss_rlow, 220 ff (`signoff sim signoff/akitap.toml ctle --corner C`, 2026-12-19); lane margin at ss_rlow in the README's table |
| DR8 | the logic's reset stops its own clock | div4 reset only by the power-on rstb, synchronised on its clock; the odd div4 takes the even ck2g as its rstb (loads the even count). Unit deck bench/unit/dig_div4.sp: rstb released at 8 offsets across 125 ps, even/odd skew −63.564 ps at every offset, 0 period errors (tt, 2026-12-19); two dividers that each synchronise rstb gave −62.5 ps or +62.5 ps by offset. The logic has no port to the lane's dividers; its word clock divider is reset by rst_n alone. Logic bench cases power_reset (wclk is ck2g/4 from two ck2g periods after rst_n on, and keeps running through CTRL.run 1→0→1 and a SAFE state) and timeouts (wclk runs in SAFE after each step's time-out) | shown: divider (unit deck, tt only) and logic (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13) |
| DR9 | the PRBS7 checker can lock on a dead lane | rtl/prbs7_chk.sv: never seeds from a constant run, locks after four matching words (128 bits), counts bits and errors only while locked (saturating), re-seeds after 16 errors in a word; loss of signal (rtl/los_det.sv) freezes adaptation; bounded retries (rtl/seq.sv). Logic bench cases checker_prbs (locks on PRBS7 from any phase, 0 errors; at 1e-2 injected errors the count equals the injected count), checker_dead (all 0, all 1, 1010 never lock or count; one bad seed bit re-seeds, then locks), los_freeze, timeouts (a check with injected errors fails, retries, SAFE). The lane's own checker, model/prbs.py (bit by bit, the same rules), has tests/test_prbs.py | shown (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13; unit tests in CI) |
| DR10 | the h2 tap moved inside the slicer's aperture; model and lane margins measured different things | h2_ser switches ≥ 15 ps after each edge (unit deck bench/unit/dig_h2ser.sp, both signs: first movement 16.1 ps at ff, 95 % settled 43.7 ps at ss, 2026-12-20); the h2-aperture unit deck bench/unit/h2_aperture.sp (front end at code 15, h2 at code 63 swinging from +T to −T 15 ps after the clock): the slicer's 50 % point moves by 0 ps (below its 0.03 ps step) at tt, ss and ff, 2026-12-20; a step at 0 ps flips the decision. The model's margin by superposition over the lane's own bits, codes and phase (bench/lane.py, row agreement), and separately its peak-distortion worst case (bench model, margin_mv) | shown: agreement in the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20), 0.06–2.11 % at the four corners; the model's worst case 31.52–50.52 mV below the PRBS7 margins 36.33–56.82 mV |
| DR11 | the simulation budget left out faults and calibration | one lane run a corner feeds every lane row; the lane runs nominal devices; faults on short benches only (channel, ctle, spath); CI prints the CPU seconds of each bench run (bench/cpu_ledger.py) against the 20,000 CPU-s cap; the README states the ledger | shown by CI |
| DR12 | the front end limits, so the DFE, the model and adaptation have nothing linear to work on | rx_term 0.55, CTLE stages with fixed Rs, a high-frequency degeneration resistor in series with a switched capacitor bank (the DC gain the same at every code), summer without its degeneration capacitor (doc/design-notes.md); row `compress_pct` (bench ctle: the largest long run, codes 0, 8, 15, every corner) with the planted fault front_end_limits (attenuator removed); the model's ac-built pulse held within 3 % of a full-swing transient at the adapted code; the lane's h1 is the model's adapted h1 | shown in the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20): compress_pct −1.09 / 1.37 / 0.18 / −1.43 % at tt / ss / ss_rlow / ff, fault caught; transient check 1.04–1.78 %; agreement 0.06–2.11 %. Open (on `signoff/pending`): at ss, code 15, the full-swing transient goes 39.7 mV past the DC range where compression stays within 10 % (ss adapts to code 10) |
| DR13 | the h2 tap has one sign | the logic's signed h2 counter reaches the lane as sign and magnitude (h2_sgn, h2_mag); h2_ser's sign input hs inverts d(k−2) by a pass-gate mux before its data latch (spice/h2_ser.sp), its timing held at both signs (bench/unit/dig_h2ser.sp: 16.1 ps first movement at ff, settled 43.7 ps at ss); the lane ties hs to the model's sign | shown in the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20): the tap 1.271 / 1.249 / 1.216 / 1.289 mV a code at both signs, 78.3 / 75.1 / 71.7 / 80.3 mV at code 63 (bench ctle); the model adapts h2 to −11, −8, −5, −6 codes at tt / ss / ss_rlow / ff, none at a clamp, and the lane carries them with 0 errors |
| DR14 | the path offset exceeds the slicers' trim | the summer's signed path-offset DAC (spice/summer.sp, o6..o0: an nmos half sinks and a pmos half sources k units, so the loads' current is the same at every code): 2.30 / 2.20 / 2.36 mV a code, ±124.2 / ±115.6 / ±129.8 mV at tt / ss / ff (bench/unit/summer_po.sp, 2026-12-20); the logic calibrates it first (port po), each path test pooling the five slicers, then each trim, then each threshold offset. The offset bench draws every device of the path and the five slicers, runs that calibration (its rules held bit-exact with rtl/offset_cal.sv by tests/test_offset_cal.py) with each decision made by the slicer's own transistors at the logic's timing, and prints the worst residual at any slicer after its trim (row offset ≤ 12 mV, every corner). Not taken: the tails at lower gm/Id (the path DAC's reach covers the path's spread) | shown in the CI run named in the README (`.ci/run`, clean clone, empty HOME, 2026-12-21): row offset met at every corner, worst residual after the trim 4.25 / 8.25 / 8.25 / 6.25 mV at tt / ss / ss_rlow / ff (on the resistor trim; the rvt trim's 13.75–15.75 mV missed it: doc/design-notes.md); the logic's side in the logic bench (cases cal_offsets, cal_thresholds) |
| DR15 | the trim's mid-point settles slowly | the trim no longer takes cmt: each trim bit is a resistor switched to the tail (spice/strongarm.sp), and cmt's divider is only the threshold DAC's load; the trim's trip settles within 0.5 ns of a SAR step (bench/unit/sa_settle.py, tt, 2026-12-21; the rvt trim's gates took 4–8 ns); the threshold DAC's full-scale step settles, thp − thn and cmt, within 0.67–1.17 ns (row threshold_settle); the logic waits CALCFG cal_wait words a test (16 at reset); the offset bench steps every code within one transient of each draw at that wait | shown: the settling by the unit deck (tt, 2026-12-21) and row threshold_settle in the CI run named in the README (`.ci/run`, clean clone, empty HOME, 2026-12-21) (920 / 1,171 / 796 / 669 ps at tt / ss / ss_rlow / ff); the offset bench's codes stepped within one transient a draw at cal_wait in the same run |
| DR16 | the slicer benches run at 0.55 V common mode | bench/aperture.sp and bench/unit/sa_trim.sp carry a copy of the front end, read the summer's output common mode from an operating point (0.513 / 0.479 / 0.490 / 0.546 V at tt / ss / ss_rlow / ff, the model's operating points in the CI run of fd18fa0) and drive the slicer and its thresholds there | shown: the aperture in every model and lane run of the CI run of fd18fa0 (`.ci/run`, clean clone, empty HOME, 2026-12-20); sa_trim at tt and ff (unit deck, 2026-12-20): reach ±75.5 mV at tt against ±94.7 at 0.55 V, ±65.8 at ff; loop_delay stays as measured (spath is driven at its own common mode: 37.37 ps at ss) |
| DR17 | the lane can fail on the rounding of its own stop time | bench/lane_sim.py `run_tran` reads the stop time from the deck's own `.tran` line (`deck_stop_time`) and wants the raw file to reach that written time; tests/test_lane_sim.py holds the review's case (35.156149 ns written by six digits as 35.1561 ns, ngspice ending there: passes) and cases that must fail (a run short of the written time, an incomplete raw file, no or two `.tran` lines, an unreadable stop time) | shown (`make unit`) |

## The review of the trained lane (DR18–DR24)

| id | finding | test or run that shows it | status |
|---|---|---|---|
| DR18 | the error slicer's residual offset is copied into both speculative thresholds, and the trim is coarse | after the trims, rtl/offset_cal.sv runs five threshold-offset steps (sign and 3 bits on each slicer's own threshold code; er, ep, op held on the last code reading 1, em, om on the first reading 0), and rx_logic adds each offset to its slicer's adapted code, cut to ±127 with sticky flags (registers THOFS, FLAGS, STATUS; doc/registers.md). Logic bench case cal_thresholds (a lane with uniform steps: threshold 2.44, trim 4.05 (the rvt trim's), path 2.30 mV with its MSB 5 codes short). The offset bench prints `threshold_error_mv`, the worst \|e_ep − e_er\|, \|e_em + e_er\|, \|e_op − e_er\|, \|e_om + e_er\| after the whole calibration (row threshold_error ≤ 5 mV, every corner); the model bench prints `margin_offset_mv`, the peak-distortion margin with 5 mV on the worse side of each speculative threshold (row margin_offset ≥ 25 mV, every corner), and its lane decides at the thresholds the logic drives | shown: logic bench 17 cases, 0 failures (the CI run named in the README); in the CI run named in the README (`.ci/run`, clean clone, empty HOME, 2026-12-21): threshold_error 3.66 / 3.47 / 3.47 / 3.84 mV, margin_offset 43.79 / 31.70 / 25.20 / 38.56 mV at tt / ss / ss_rlow / ff (ss_rlow 0.20 mV over the row), the lane's margins at the calibrated thresholds, on rx_logic's codes, 55.61 / 45.54 / 34.55 / 48.25 mV |
| DR19 | the model and the logic bench calibrate a finer, ideal trim and path DAC than the lane has | model/measure.py measures the path-offset DAC at its 127 codes (operating points) and a strongarm's trim at its 63 codes (transients about the threshold) at the corner; model/train.py runs the logic's calibration on those tables (row trim_step: the largest step between neighbouring trim codes, ≤ 15.9 mV, with the planted fault trim_bit_dead); tests/test_train.py test_measured_tables_with_noise (the tt tables); the model's DR4 rerun on them; rx_logic itself (Verilator) trains the model's lane (tb/lane_file.sv: model/train.py's lane in SystemVerilog, read from a lane file that model/logic_lane.py writes from the model's measurement: cursors a CTLE code, the h2 tap, the threshold LSB, the trim's and the path DAC's measured tables) from rst_n to READY, and the lane bench takes its codes from it; the logic bench's case model_lane on tb/lanes/tt.lane (generated by the model bench at tt) holds rx_logic's codes against train.py's on the same lane (means of the last 1,024 ADAPT2 words within 1 code, codes at READY within 2, path, trims and threshold offsets within 1); case cal_offsets on the tt resistor trim's measured table with a path MSB 5 codes weak; case cal_thresholds keeps uniform steps (trim 4.05 mV, the first trim's), its scenarios' reach set on them (on the built trim at tt its 140 mV slicer lies beyond the trim's 100.6 mV plus the threshold offsets' 17.1 mV) | shown: the model bench on a private configuration, 2026-12-21: trim 4.03 / 5.27 / 5.57 / 3.39 mV a code and largest step 6.745 / 8.430 / 8.865 / 6.165 mV at tt / ss / ss_rlow / ff; DR4 rerun: the −h1 margin after the first adaptation 25.83 / 15.66 / 8.10 / 19.05 mV, after the second calibration and adaptation 49.80 / 40.93 / 31.18 / 38.91 mV (without the offset 47.09 / 37.57 / 30.92 / 41.84); with the resistor trim, in the CI run named in the README (`.ci/run`, clean clone, empty HOME, 2026-12-21): row trim_step 4.297 / 5.362 / 7.517 / 3.983 mV. Logic bench (`tb/run_logic.py`, LOGIC_JOBS=3, 2026-12-21): 17 cases, 0 failures; model_lane: READY after 22,009 words at CTLE 14, h1 0, dLev 28, h2 −10 with path and trims 0 (train.py: the same trims and threshold offsets; means 13.52 / 0.47 / 28.15 / −10.26 against 13.28 / 0.54 / 27.87 / −9.83); cal_offsets: residuals −3.39…3.88 mV against a bound of 7.30 mV (the table's largest step 4.30 mV plus three noise sigmas). The model's DR4 rerun on the resistor trim at tt: −h1 margin 26.22 mV after the first adaptation, 47.88 after the second. The lane at tt on rx_logic's codes (one deck, private configuration, 2026-12-21): 0 errors, margin 55.61 mV, agreement 2.89 % |
| DR20 | adaptation is judged by the cursor it zeroes, not by the eye it leaves | — | pending (`signoff/pending`, DR20) |
| DR21 | calibration runs on a far end that keeps sending | offset_cal holds a slicer that the window does not observe (the error slicer; the even +h1 slicer in the error slicer's steps) at ±det_lvl codes (LOSCFG[22:16], reset 4), the sign alternating by window; a run of los_words live words in windows of both signs of one code stops CAL, which the sequencer retries like a time-out, with STATUS[23] (cal_live). The logic bench's lane passes 40 % of the input through the shunt and has a far end that keeps sending. Cases cal_live_line (a far end that keeps sending: each CAL1 stops within its first path test, SAFE naming CAL1, STATUS[23] set, no READY; idle from the first retry: READY with residuals at most 3.0 mV; path offsets ±100 and ±150 mV stopped within the path step; only the second idle request ignored: SAFE naming CAL2) and cal_idle_level (an idle line with the detector on each level and 0.5 mV either side, and the 15 offset sets of cal_offsets and cal_thresholds: no stop); planted fault cal_live_unchecked (the check taken out: READY on residuals up to 29.6 mV) | shown: logic bench 16 cases, 0 failures (`signoff sim` of the logic bench alone on a private configuration, 2026-12-21); the fault caught by spec:logic_failures (`signoff run --only faults` on a private configuration, 2026-12-21); coverage against offsets and noise: tb/dr21_cover.py (doc/logic.md, "Calibration only on an idle line"). Not simulated: the error slicer's kickback at ±det_lvl on the transistor lane (signoff/pending, dr21-kickback) |
| DR22 | no transistor run exercises the look-ahead | the lane deck builds the 20- and 24-cell traces (bench/channel_trace.sp: 20.31 and 24.37 dB at 8 GHz) and tests/test_lane_op.py takes its operating point on the 20-cell trace; no lane case on them yet | pending (`signoff/pending`, DR22) |
| DR23 | the lane's clocks, rstb and inputs come from ideal sources | — | pending (`signoff/pending`, DR23; issue "Wires doubled") |
| DR24 | the lane deck's operating point fails under KLU at some legitimate settings | the lane deck holds its 48 storage nodes at the reset state with `.ic` during the operating point and goes straight to source stepping (no shunt); tests/test_lane_op.py takes the lane deck's operating point alone at tt, ss, ss_rlow and ff at the codes' two extremes (CTLE 0, h2 −63, h1 −127, er −127; CTLE 15, h2 +63, h1 +127, er +127) and at the review's case (ss, 20 cells, CTLE 10, h2 −5, h1 5, dLev 19), in `make unit` | shown (`make unit`, 2026-12-21): every case converges, 1.2–2.4 CPU-s each; the lane's figures at tt unchanged by the change (doc/design-notes.md, "lane: the operating point failed under KLU on a 20-cell trace") |

## The second review of the plan

| case | finding | test or run that shows it | status |
|---|---|---|---|
| 1 | adaptation gated on checker lock can deadlock | adaptation is gated on loss of signal only (rtl/adapt.sv, rtl/seq.sv); the check step requires lock after adaptation. Logic bench case closed_eye: a lane whose h1 cursor closes the eye at the reset codes reaches READY; case los_freeze: codes do not move while the far end is idle, and adaptation resumes after | shown (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13) |
| 2 | first CTLE stage's tail headroom at the signal's peak | the headroom bench's full-swing transient, row `tail_headroom` | shown (README's table) |
| 3 | the second calibration needs an idle far end that nothing requests | status and port bits req_idle and req_prbs, the sequencer waits for the user's acknowledgement (CTRL.ack) before each cal and each adapt. Logic bench case obey_requests: a far end that obeys only the requests; READY, locked, 0 errors, no calibration cycle with data and no adapt or check cycle without | shown (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13) |
| 4 | the second calibration runs with the adapted h2 tap on | the h2 output is forced to code 0 while cal = 1 and the adapted code restored after (rtl/rx_logic.sv). Logic bench case cal_h2_live (h2 −20 codes before the first cal, the adapted h2 of at least 15 codes before the second): h2_mag = 0 in every calibration cycle, residuals within bound. Planted fault `h2_live_in_cal` (the forcing removed) fails it: residuals up to 18.4 mV in the first calibration | shown (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13; the fault through `signoff run build/dev/logic.toml --only faults`, a private configuration, 2026-12-20: caught by spec:logic_failures) |

## The review of the logic's flow and the resistor trim (DR25–DR28)

| id | finding | test or run that shows it | status |
|---|---|---|---|
| DR25 | loss of signal counts transitions, so an idle line reads as live when the DFE's feedback does not hold the decisions | loss of signal by amplitude: adapt's error slicer runs a detector pair (+los_lvl and 1 − los_lvl codes from its threshold offset, no votes, the h2 output at 0 in an adapt step) every sixteen blocks, back to back outside an adapt step; los_det sets los only at a pair's end, from the words with a hit at both levels in one group of d(k−2); the transitions within a phase only probe (doc/logic.md, "Loss of signal"; rtl/los_det.sv, rtl/adapt.sv, model/adapt.py and model/train.py bit for bit). Logic bench case los_dead_line: the far end idle after req_prbs on the model's tt lane, 20 seeds, slicer offsets at 30 mV σ, calibration first, 1 mV noise: los high in every ADAPT1 word after los_words, the codes at reset, SAFE at the adapt time-out; case los_small_cursor (the tt lane × 0.13: no ADAPT word with los after the first pair); case los_freeze (live PRBS7 at the adapted codes: no word with los); case adapt_bitexact (los_det against model/train.py's LosDet). tests/test_train.py: the dead line at the reset codes with noise and offsets, and the pending's three small-cursor lanes (tb/lanes/) | shown (`tb/run_logic.py`, LOGIC_JOBS=2, 2026-12-22: 19 cases, 0 failures; los_dead_line: 0 of 23,760 ADAPT1 words with los low, 0 with a code moved, SAFE in 20 of 20 seeds; `unittest tests.test_train`, 2026-12-22). The CI run of 57cee57 (`.ci/run`, clean clone, 2026-12-22): 20 cases, 0 failures; los_dead_line 0 of 23,760 words low; los_small_cursor 0 of 16,345 ADAPT words with los |
| DR26 | the calibration's wait register accepts waits shorter than the lane's latency, and the behavioural lanes have none | the lane's latency derived once (doc/logic.md, "The lane's latency": half a word to the DAC, flow/constraint.sdc; the threshold DAC's 1,171 ps at ss, row threshold_settle; a word's bits sampled 53.5 to 22.5 UI before its edge, where the review took 20.5: 34.74 UI in all), so the lane meets a code settled from the third word after its edge; rtl/regs.sv holds cal_wait and blank_words at 3 or more (blank_words resets to 3); the lanes tb/lane_model.sv and tb/lane_file.sv (tb/lane_latency.sv) and model/train.py decide each bit with the codes of its own sampling instant less the latency (tests/test_train.py holds the three and the floors together). Logic bench case lane_latency: cal_wait 1, cal_avg 1, blank_words 0 written, held at 3, 1, 3; READY on the default lane, residuals −1.80 … 2.00 mV (bound 6.2), threshold errors within one code on their sides, dLev's mean 73.62 against h0's 73.40 codes; without the floors residuals of 14 to 42 mV and dLev 75.15 (23 checks fail); planted fault latency_floors_gone. The model's adaptation on the lane with its latency: 4,677 / 1,387 / 5,247 / 3,332 words at tt / ss / ss_rlow / ff (6,239 / 1,254 / 3,389 / 3,349 before) | shown: `LOGIC_JOBS=2 signoff sim signoff/akitap.toml logic` (18 cases, 0 failures), the floors out on copies and `signoff run build/lat/lat_faults.toml --only faults` (3 of 3), the model bench `signoff sim signoff/akitap.toml model --corner C` at the four corners, 2026-12-22 (doc/design-notes.md, "lane latency: the waits below it" and "model: adaptation on the lane with its latency"). The CI run of 57cee57 (2026-12-22): case lane_latency passed (residuals −1.80…3.60 mV, dLev's mean 73.00 against h0's 73.40 codes, the codes frozen at their means); latency_floors_gone caught by logic_failures (2); row adaptation 5,184 / 1,130 / 2,853 / 2,391 words at tt / ss / ss_rlow / ff |
| DR27 | the CPU ledger compares with a cap that the plan no longer has, and leaves the faults out | bench/cpu_ledger.py counts the faults' reruns from signoff's records (faults/<fault>/run/spec/), prints the totals of benches, faults and both beside half of the CPU reference ledger (5,027.0 CPU-s) as a figure, no cap in seconds; fails when a run or a listed fault records no CPU time (tests/test_cpu_ledger.py) | on the CI run of 57cee57: benches 11,150.0, faults 3,507.8, both 14,657.8 CPU-s; the half itself is not reached (signoff/pending, cpu-half) |
| DR28 | the offset bench decides every trim in single strobes, where the lane calibrates under its continuous clock; the resistor trim's off far ends kept charge from cycle to cycle | spice/strongarm.sp sets every trim far end to vdd in each precharge (a clocked one-fin pmos each, Nq<k><side>). Bench `trim` (bench/trim.py): one nominal strongarm clocked through clk_buf at gbps/2 at the summer's output common mode, at codes 0, ±1, ±3, ±7, ±15, ±31 (every bit stepped on each side), its trip after 16 cycles of 0s and after 16 of 1s (own row trim_memory_mv ≤ 0.5 mV, every corner), its clocked shift against its single-strobe shift (clock_gain_pct), the trim's gain at ±71 mV (the error slicer's thresholds) and the sr_latch's own share (latch_memory_mv); tests/test_trim.py. The model's trim table (row trim_step) is measured under the clock; bench `spath` times the loop at trims ±31 as well as 0; the offset bench rerun on the new trim | shown (`signoff sim signoff/akitap.toml trim --corner C`, 2026-12-22): trim_memory_mv 0.008 / 0.025 / 0.033 / 0.011 mV at tt / ss / ss_rlow / ff (5.593 mV at ss on the strongarm before); clocked shifts 1.5–3.2 % above single strobes; trim_step 5.701 / 6.723 / 9.253 / 4.936 mV, loop_delay 28.48 / 39.90 / 40.21 / 21.48 ps, offset 6.25 / 6.25 / 8.25 / 3.75 mV, trim_range 110 / 127 / 163 / 99 mV, threshold_error 3.20 / 3.47 / 3.47 / 3.84 mV (private `signoff sim` runs of the model, spath and offset benches, 2026-12-22); the lane at tt: 0 errors, margin 53.51 mV, energy 0.2949 pJ/bit. Open: the sr_latch's own memory, 1.04–2.07 mV (`signoff/pending`, latch-memory). The CI run of 57cee57 (2026-12-22) gave the same trim_memory_mv, trim_step, loop_delay, offset, trim_range and threshold_error figures; the lane at tt: 0 errors, margin 54.50 mV, energy 0.2950 pJ/bit |

## Found in the lane as built

| id | finding | test or run that shows it | status |
|---|---|---|---|
| ports | rx_lane tied every trim and the path code inside, so the logic's codes reached nothing | bench ports: row trim_reach_lane, 139.6 mV at ss, 112.2 mV at ff (the CI run of bfff999, 2026-12-23); tests/test_netlists.py | shown |
