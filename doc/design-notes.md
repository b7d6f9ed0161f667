# akitap — design notes

Each design failure met while building the lane: what failed, the cause, the fix, and the run that showed
it (command, corner, date). Newest at the end of each block's notes.


### channel: loss lumped every few sections made a stop band near 10 GHz
- What failed: a first ladder with the skin and dielectric branches placed once every five 10 ps LC sections gave a
  flat insertion loss from 8 to 12 GHz (11.5 dB at both) and 16 dB return loss at 8 GHz.
- Cause: loss elements repeated every 50 ps load the line periodically; their reflections add in phase near
  1/(2 x 50 ps) = 10 GHz, inside the band that sets the pulse response.
- Fix: the loss is distributed in every 8 ps section (bench/channel_trace.sp: one skin R-L pole in each half of a
  two-section cell, both dielectric R-C branches at its middle node); return loss is 24 dB or better from 1 to 16 GHz.
- Shown by: an ABCD (cascade-matrix) calculation of the ladder in NumPy, not a simulation run, 2026-12-19; the final
  ladder then ran as `signoff sim signoff/akitap.toml channel --corner tt` (2026-12-19): loss_db = 16.251,
  pulse_error_pct = 0.0848.

### strongarm: trim gated by the threshold pair moves with the threshold
- What failed: trim devices gated half by thp and half by thn (the least bit by the far side's threshold
  alone) in series with a switch to the tail. At thp - thn = +270 mV the same code shifted the threshold
  by up to 21 % more than at 0 mV, and at code 0 the threshold read 277.7 mV for 270 mV set (2.8 %).
- Cause: the two halves' currents are a square-law function of thp and thn, not of their mean; the
  one-fin bit on one threshold made the two sides unequal even when off (its floating node charged to
  different levels).
- Fix: every trim gate is driven from cmt = (thp + thn)/2 (a 2 x 500 kohm divider inside the strongarm).
- Run: `signoff sim build/dev/slicer.toml sa_trim --corner tt` (bench/unit/sa_trim.sp, first form), 2026-12-19.

### strongarm: undecoupled mid-point gave the trim no effect
- What failed: with the trim gates on cmt (500 kohm divider alone), code 31 moved the threshold by less
  than 10 mV (the decision at vin = 0 ... 60 mV did not change).
- Cause: each evaluation kicks cmt down through the trim devices' gate capacitance (the integration
  nodes and the tail fall by ~0.6 V); with 250 kohm behind it cmt never recovers within a cycle.
- Fix: 20 fF on cmt (RC = 10 ns): the kick averages out and cmt stays at the threshold's mid-point.
- Run: `signoff sim build/dev/dbg.toml dbg --corner tt` (build/dev/dbg.sp, codes 0/31 at vin steps), 2026-12-19.

### strongarm: switches in series with the trim devices make the trim non-binary or non-monotonic
- What failed: switch below the trim device (lvt): 3.2 / 9.0 / 20.8 / 49.6 / 82.3 mV at codes
  1 / 2 / 4 / 16 / 31; switch above it: -1.5 / -3.2 / -1.5 / 6.2 / 15.5 / -10.3 mV at 1 / 2 / 4 / 8 / 16 / 31.
- Cause: the node between switch and trim device (0.15 fF wire plus junctions, the same for every bit)
  either floats on the integration node or joins it when the bit turns on: a capacitance step that does
  not scale with the bit's fins and, with the switch on top, outweighs the current it adds.
- Fix: nothing in series with the integration node: each trim device goes straight from xn/xp to the
  tail, and its gate is switched between cmt and vss.
- Runs: `signoff sim build/dev/slicer.toml trimq --corner tt` (build/dev/sa_trim_quick.sp), 2026-12-19.

### strongarm: a weak gate driver compresses the larger trim bits
- What failed: gate-switched rvt trim devices, gate driven from cmt by a one-fin pmos: 5.6 / 8.5 / 9.7 /
  9.1 / 13.8 / 43.7 mV at codes 1 / 2 / 4 / 8 / 16 / 31, against 7.3 / 14.4 / 28.4 / 50.7 / 89.4 / 146 mV
  with ideal gate sources (build/dev/sa_trim_ideal.sp).
- Cause: the falling tail and integration node kick each trim gate down through its gate capacitance;
  the larger a bit, the larger its share of its gate node's capacitance, so the more it loses.
- Fix: a decoupling capacitor on each trim gate, 0.4 fF a fin (about 8 times its gate), so every bit
  loses the same small share.
- Run: `signoff sim build/dev/slicer.toml trimq --corner tt` and `... trimi --corner tt`, 2026-12-19.

### strongarm: stacked trim devices with both gates off leave a floating node
- What failed: to halve the least step, each trim branch was two stacked rvt devices on one switched
  gate; the operating point failed ("Transient op failed, timestep too small") at code 0.
- Cause: with both gates at vss the node between the two devices has no DC path.
- Fix: single trim devices; the least step is made smaller instead by 6-fin input and threshold pairs
  (tail 12 fins).
- Run: `signoff sim build/dev/dbg.toml dbg --corner tt` (operating point of one strongarm), 2026-12-19.

### clk_buf: first cut too weak for the assumed StrongARM pins
- What failed: a two-stage buffer with a 14p/12n-fin output stage, into the 16 fF first assumed for cke
  (three StrongARM clk pins at 4 fF, a hold latch at 1.5 fF), gave 20-80 % edges of 24.5 ps (rise) and
  21.1 ps (fall) at ss, against 10 ps.
- Cause: an slvt fin gives only ~28-34 uA at ss; 16 fF needed ~40-48 fins in the output stage.
- Fix: sized from a sweep (24/20 ... 48/40 fins); once the StrongARM existed its clk pin proved to be
  14 fins (~1 fF), so cke carries ~5 fF and the final stage is 24p/20n fins (8.1 ps rise into 8 fF at
  ss), with a 8p/7n first stage.
- Run: `signoff sim build/dev/dig_scratch.toml cbtest --corner ss` (build/dev/dig/cbtest.sp), 2026-12-19.

### h2_ser: tap passed straight from the hold latches would move inside the next aperture
- What failed (found while writing the unit bench's stimulus, before any run): the plain mux
  hp = ck0 ? doh : deh selects deh until ckd rises, 15-30 ps after cke rises; but the even hold latch
  reopens on that same cke edge, and its output may show a wrong bit (the mux re-selected with the new
  odd bit) a latch delay later, which would reach the summer inside the next even sample's aperture.
- Cause: a held bit is valid only until its latch reopens 2 UI after its sample, while the tap needs it
  until 2 UI plus the h2 delay.
- Fix: each data input is caught by a dynamic latch (a transmission gate into the mux's tristate
  gates) that is closed for the whole time its side is selected, clocked two inverters after ckd.
  bench/unit/dig_h2ser.sp drives the complement of each held bit from 2 UI after its sample and checks the
  tap at every sample and 14 ps after it.

### h2_ser: tristate inverters driving the summer directly settle too late
- What failed: 2-fin tristate inverters driving hp/hn (2 fF each) directly: at tt the tap was 95 %
  settled only 72 ps after the edge (next sample at 62.5 ps), and read 0.57 V of 0.63 V at the sample.
- Cause: a stacked 2-fin tristate into 2.2 fF is a ~30 ps edge.
- Fix: the tristates drive internal nodes hpb/hnb (8p/5n-fin stacks), each followed by a 7p/6n inverter
  into the summer; the delay chain was then trimmed so the tap starts to move 16.1 ps after cke at ff.
- Run: `signoff sim build/dev/dig.toml dig_h2ser --corner tt` (first form of bench/unit/dig_h2ser.sp),
  2026-12-19.

### div4: dividers that each synchronise the power-on reset lose the even/odd interleave
- What failed: two div4 each synchronising the bench's rstb on its own clock (ckre, ckro): the odd
  ck2g fell 62.5 ps before the even one for a release in one half of the retime period and 62.5 ps
  after it for the other half (alone_skew_k_ps = -62.5 for k = 0..3, +62.5 for k = 4..7).
- Cause: ckro's edges sit half a period from ckre's, so which one first sees the release depends on
  when it comes; no single design with ports ck rstb ck2g can decide it alone.
- Fix: the odd divider's rstb is the even ck2g (rx_lane); its counter (a' = not b and rs) treats that
  periodic "reset" as a load of the even count, sampled half a period away from its transitions. The
  odd ck2g then falls 63.6 ps before the even one for all 8 release times (skew_k_ps).
- Run: `signoff sim build/dev/dig.toml dig_div4 --corner tt` (bench/unit/dig_div4.sp, pairs 8..15 for the
  contrast), 2026-12-19.

### sr_latch: the NAND form's reset edge was slow at ss
- What failed: first spath run at ss: 19 held-bit checks failed (all on bits that are 0), and the
  reset path of the NAND latch (r falls, qb rises, q falls) took 16.5 ps after the strongarm's output at
  ss (sa_delay: clk to q 28.9 ps falling, 20.8 ps rising); the latch's q fell over ~28 ps (10-90 %), the
  mux output and the hold latch followed it, and qe reached 20 % of the rail only ~1 ps before the
  check then placed 3 ps after the hold latch closed.
- Cause: the strongarm's output falls slowly once the integration node is low; in a NAND latch each
  input edge first fights the other gate's stack (q's or qb's pull-down holds until the input is below
  the nmos threshold), so the slow tail sets the delay and the edge.
- Fix: the set-reset latch is rebuilt with the same pins and function: each input pulls its own side up
  directly and, through an inverter skewed to trip early, pulls the other side down; weak keepers hold
  it through precharge. At ss: 9.96 ps after r, 9.54 ps after s (clk to q 22.5 / 22.1 ps). The spath
  held-bit check moved from 3 ps after the latch closes to 15 ps after it, the earliest use of the held
  bit (h2_ser switches 15 ps after that edge); the retime and before-reopen checks are unchanged.
- Runs: `signoff sim build/dev/slicer.toml spath_dev --corner ss` (bench/spath.sp), `... sadv --corner ss`
  (bench/unit/sa_delay.sp with each latch), 2026-12-19.

### hold_latch: 2-fin pass gate gave 9 ps of setup at tt
- What failed: setup (10 % push-out and held to reopening) 6.8 ps rising, 9.0 ps falling at tt
  (budget 6 ps).
- Cause: the input pass gate and forward inverter (2 fins each) charge n1 and the output buffer's gates
  slowly, so a late edge is still crossing when the feedback closes.
- Fix: 3-fin pass gate and forward inverter: 6.0 / 7.6 ps at tt with the old sr_latch's edge.
- Run: `signoff sim build/dev/slicer.toml setupv --corner tt` (the setup part of bench/spath.sp), 2026-12-19.

### lane: no operating point for the lane deck with transistor slicers and flops
- What failed: the lane deck found no operating point once the transistor strongarm and sr_latch were in
  (dynamic and true gmin stepping, then source stepping failed: "singular matrix: check nodes
  xlane.xbro.mid and vck90#branch"; ngspice exited 1). The all-transistor deck failed the same way with
  SPARSE and with KLU, and .nodeset on the latch outputs helped only in one mix.
- Cause: nodes held only by off pass gates (the TG master-slave flops of demux4 and div4, the slaves'
  and latches' storage nodes with their clocks low at t = 0) and the bistable SR latches at balance leave
  the DC matrix nearly singular.
- Fix: the lane deck (bench/lane.py) runs with `.options klu rshunt=1e9`: 1 Gohm from every node to
  ground defines the stored nodes (source stepping then converges, about 20 CPU-s); it moves a 1 fF
  dynamic node by 0.35 mV over a 500 ps word and a 200 ohm CML node not at all.
- Run: `LANE_BEHAV=sel_mux,hold_latch,h2_ser,demux4,div4 .venv/bin/python bench/lane.py` with signoff's
  tt environment by hand (a scratch tree, before bench/aperture.sp existed), and op-only copies of that
  deck, 2026-12-19; the fixed deck: `signoff sim build/dev/lane.toml lane_dev --corner tt` (a private
  configuration whose bench runs bench/lane.py), 2026-12-19: errors = 0, bits = 512, margin_mv = 140.56.

### lane: the isolated pulse response misstates the cursors the slicers see
- What failed: the operating point read from single-bit pulses (bench/unit/lane_pulse.py, one bit from an
  idle line) at tt chose CTLE code 15 with h1 = -62.1 mV, h2 = -33.8 mV, h0 = 174.9 mV and predicted a
  PRBS7 margin of 102 mV by superposition; the lane, run at that point, read 140.6 mV, and a least-squares
  fit of the lane's own summer output at its bit instants gave h0 = 201.5, h1 = -23.2, h2 = -14.4 mV
  (8.5 mV rms left over). The +h1 and -h1 thresholds were about 39 mV from the h1 the slicers see.
- Cause: the pulse is small (one bit from idle), while PRBS7's long runs drive the CTLE stages and the
  summer (linear to about +-120 mV at its input) into compression, which flattens the over-equalised
  post-cursors. Superposition of small-signal pulses does not hold at the lane's swing. The same holds
  for any model built on such pulses (the agreement row).
- Fix: bench/unit/lane_pulse.py gained a third pass: PRBS7 from the lane's driver through channel + rx_term +
  CTLE x2 + summer at every CTLE code, cursors fitted by least squares at each phase, the margin read
  from the run itself; the lane's operating point comes from it. The model will need pulse responses at
  the lane's swing (or such a fit) to agree with the transistor lane within 20 %.
- Run: `signoff sim build/dev/lane.toml lane_pulse --corner tt` (passes 1-2) and `signoff sim
  build/dev/lane.toml lane_dev --corner tt`, 2026-12-19; the fit was first made on the lane's raw file
  (/tmp scratch script), then on the third pass's raw file.

### lane_pulse: time step too small at the bias reference with several front-end copies
- What failed: the third pass (five copies of the front end, each with its own bias block, on one ideal
  0.30 V source at iref) aborted at 8.565 ns: "Timestep too small ... trouble with node viref#branch",
  with SPARSE and with KLU.
- Cause: an ideal voltage source whose only load is MOS gates has a branch current of picoamps that the
  convergence test cannot settle.
- Fix: the reference drives iref through 1 kohm (bench/unit/lane_pulse.py and bench/lane.py); the gates draw
  no DC, so iref stays at 0.30 V. The same deck then ran to its end (26475 points).
- Run: `signoff sim build/dev/lane.toml lane_pulse --corner tt`, 2026-12-19, and the copy of its
  prbsfit.sp with the resistor, run by hand.
- Note: that cause is inferred from ngspice's message and from the resistor curing it; it was not isolated
  further.

### ctle_stage: first cut peaked only 9.4 dB at ss_rlow
- What failed: the first cut (input pairs of 200 fins at about 4.2 uA a fin, Rs 280 ohm, Cs 220 fF)
  gave a cascade peaking at code 15 of 12.6 dB at tt, 12.5 dB at ss and 9.4 dB at ss_rlow (row: 11 dB).
- Cause: at ss_rlow the constant-swing tails carry 1.25 times the current into loads of 0.8 times the
  resistance, so the pairs run denser (about 6.5 uA a fin at 125 C, gm/Id near 10/V): gm*RL (the
  high-frequency gain, fixed at (gm/Id)*0.15 V by the 0.15 V drop) and 1 + gm*Rs/2 (the peaking ratio)
  both fall, to about 1.4 and 2.2 a stage.
- Fix: 400-fin pairs (about 2.1 uA a fin at tt, gm/Id near 16/V at ss), Rs 320 ohm, Cs 280 fF:
  17.6 / 16.8 / 14.05 / 16.2 dB at tt / ss / ss_rlow / ff. The lower density also lowers Vgs to about
  0.22 V, which is what keeps the tails' headroom (below).
- Run: `signoff sim build/dev/fe.toml fe_op --corner ss_rlow` (a first operating-point/ac dev deck, not
  kept; the same figures now print as ctle_c15_dc_db / ctle_c15_8g_db from bench/unit/fe_sweep.sp), 2026-12-19.

### ctle_stage / rx_term: stage-1 headroom at ss, and the input level
- Checked first, by reading and by run: the plan's 0.55 - 0.18 - 0.37 = 0 V assumed Vgs 0.37 V (10 uA a
  fin). With the 400-fin pairs Vgs is about 0.22 V at ss and falls further on the side that the peak
  turns off. With a plain 50 ohm termination (no attenuator) and +-218 mV a side on the pads at ss
  (R+20 %), stage 1's least tail Vds was 191 mV: no collapse.
- What failed instead: the level. Without an attenuator the front end overdrives its 0.3 V differential
  CML full scale: at a +-200 mV-a-side long run, code 15, stage 1 compressed 26 % (tt) / 31 % (ss) and
  the summer 52 % / 48 % (bench/unit/fe_lin.sp); a linear estimate (front-end ac through the project's trace,
  one-bit pulse) put the main cursor at the slicer near 340-400 mV at tt.
- Cause: the CTLE's high-frequency gain is gm*RL per stage and varies 2-3x over the corners (gm/Id with
  temperature and density), so a chain sized for ss_rlow is two to three times too hot at tt and ff.
- Fix: rx_term legs split 20 + 30 ohm (still 50 ohm to the centre tap; the CTLE sees 0.6 of the pads).
  At code 15 the long-run compression is now 10-17 % in stage 1 and 22-29 % at the summer (tt, ss,
  ss_rlow), the main cursor estimate is about 140-165 mV at ss_rlow, and every tail keeps >= 162 mV.
  The compression that remains (41-60 % at code 0) is reported to the lane and model.
- Runs: `signoff sim build/dev/fe.toml ctle --corner ss` with rx_term at 0/50 ohm (a copy under
  build/dev/alt), `signoff sim build/dev/fe.toml fe_lin --corner tt|ss|ss_rlow`, 2026-12-19.

### summer: gain below 0 dB at ss and ss_rlow
- What failed: with Rdeg 190 ohm the summer's DC gain was +0.6 dB at tt, -0.6 dB at ss and -0.76 dB at
  ss_rlow (budget >= 0 dB).
- Cause: 1/gm of the 360-fin main pair is 90-100 ohm (gm/Id 11-15/V in place, lower than the device
  table suggested), as large as Rdeg/2.
- Fix: Rdeg 100 ohm: +3.35 dB tt, +1.83 dB ss, +1.44 dB ss_rlow, +4.25 dB ff.
- Run: `signoff sim build/dev/fe.toml fe_sweep --corner ss_rlow` (sum_gain_db), 2026-12-19.

### bias: 2 pF compensation slewed the start-up past 40 ns
- What failed: from a 2 ns supply ramp (uic), vbn_c1 was still 30 mV at 40 ns at ss.
- Cause: Cc (2 pF, g to vdd) follows the supply up and holds the replica PMOS off; the OTA's 8 uA
  slews it at 4 mV/ns. The 5 kohm / 1 pF vbn filters added a further 12 ns time constant.
- Fix: Cc 100 fF (loop unity gain near 0.5 GHz, a decade under the replica node's pole), filters
  2 kohm / 0.5 pF: vbn_c1 within 2 mV of final 41 ns after the ramp starts at ss (21 ns at ff), no ringing.
- Run: `signoff sim build/dev/fe.toml fe_start --corner ss` (bench/unit/fe_start.sp), 2026-12-19.

### front-end benches: the StrongARM loads fail the operating point
- What failed: with five spice/strongarm.sp instances (clock low, trims at code 0) on the summer,
  the operating point failed at ff (gmin and source stepping both fail; ctle bench at ff gave no
  figures), and at tt in bench/unit/fe_sweep.sp; one instance alone fails at ff too, and 4 (not 3 or 5)
  identical instances fail at tt.
- Cause (by reading, in the StrongARM): at trim code 0 its decode leaves nodes between two off
  NMOS (the nand stacks' middle nodes o<k>n, between gates t<k> = 0 and t5 = 0), which only leakage
  defines; the kit's models at -40 C leave them nearly singular.
- Fix in these benches: `.option rshunt=1e10` (10 Gohm from every node to ground, negligible beside
  the front end's nodes, all under 1 Mohm): ctle runs at all four corners, fe_sweep too. The
  StrongARM itself is not this block's file; the lane deck will meet the same operating point.
- Runs: `signoff sim build/dev/fe.toml ctle --corner ff`, `... fe_sweep --corner tt`, 2026-12-19.
- Cause confirmed by run: one StrongARM alone at ff, trims t4..t0 = 1 and t5 = 0 (every stack node
  driven), converges; at code 0 it fails (ngspice on the ctle bench's own run folder, 2026-12-19).

### spath: the setup search ran past its own end at wscale = 2
- What failed: `signoff sim signoff/akitap.toml spath --corner ss_rlow` printed delay_ps = 35.68 ps, but
  its wscale = 2 run stopped on "the measure qz found nothing".
- Cause: the hold check of the setup search reads q 60 ps after the clock falls; with doubled wire
  loads the buffered clock falls later and that instant lay beyond the 285 ps run.
- Fix: the setup runs last 300 ps (rising d) and 425 ps (falling d).
- Run: `signoff sim signoff/akitap.toml spath --corner ss_rlow --out build/signoff/sa-off-x`, 2026-12-19.

### spath: held-bit checks at three instants missed the transparent hold latch at wscale = 2
- What failed: with tests/faults/hold_transparent.patch on a copy, the tt run counted 18 wrong held bits,
  but the tt wscale = 2 run counted none (only the setup search, which cannot bracket a latch that never
  holds, stopped delay_ps).
- Cause: with a transparent latch the held bit is re-selected when the other phase's bit lands, about
  T(k) + 1 UI + 50 ps plus the mux and latch; with doubled wire loads that lands just before the latch
  would reopen, between the retime instant and the last instant checked (1 ps before reopening), and
  was seen only as q moving at the window's very end.
- Fix: the held bit is checked over its whole hold (from 15 ps after the latch closes to 1 ps before
  it reopens, the retime instant inside), by its least and largest value, not at three instants.
- Run: `signoff sim build/dev/f.toml spdbg --corner tt --at wscale=2` on the patched copy (waveforms of
  k = 36..38), 2026-12-19.

### strongarm: no operating point at ff without a shunt
- What failed: bench/unit/sa_cin.sp (one strongarm, clk = 0, .ac) at ff: "Transient op failed, timestep too
  small"; tt and ss converged.
- Cause: in precharge the tail and the trim decode's stacked nmos nodes (both gates low) float; at
  -40 C their leakage is too small to define them.
- Fix: none in the cell (every CMOS stack has such nodes); the deck sets `.options rshunt=1e9`, as the
  lane deck does. The transient benches start from `uic` with the latches' states given.
- Run: `signoff sim build/dev/slicer.toml sa_cin --corner ff`, 2026-12-19.

### strongarm: trim as built (tt)
- Gate-switched rvt trim devices of 1, 2, 4, 8 and 17 fins a side (17: one over binary, because the
  largest bit compresses; with 16 the step from code 15 to 16 was 1 mV), 5-fin pairs, gate decoupling
  0.4 fF a fin, cmt from a 2 x 500 kohm divider with 20 fF (250 kohm x 20 fF = 5 ns; "RC = 10 ns" in the
  note above is wrong).
- bench/unit/sa_trim.sp at tt: code 0 -1.31 mV, +31 +97.5 mV, -31 -100.8 mV; 3.19 / 3.21 mV a code; least
  step 1.53 mV (monotonic over all 63 codes); at thp - thn = 270 mV the trim's shift grows by 5.8 %
  (code +31) / 3.1 % (code -31) of 270 mV.
- Run: `signoff sim build/dev/slicer.toml sa_trim --corner tt`, 2026-12-19.

### sr_latch: its state moved the strongarm's threshold
- What failed: the threshold at trim code 0 read -1.31 mV (tt) and -2.47 mV (ss) in bench/unit/sa_trim.sp;
  started with the latch at q = 1 instead of q = 0 it read +2.69 mV at ss (-2.69 mV with q = 0).
- Cause: the set and reset pull-ups take their gates straight from the strongarm's outputs; a pmos's
  gate capacitance as it turns on depends on its drain (in triode with q at vdd, in saturation with q at
  0), so each output's load, and the decision, leaned on the previous decision.
- Fix: a one-fin pmos on each input with drain and source on the other output balances the two loads:
  +1.04 / -0.79 mV at ss for q = 0 / 1 (three fins overshot to +5.9 / -6.3 mV).
- Runs: `signoff sim build/dev/slicer.toml trimq0 --corner ss` and `... trimq1 --corner ss` (bench/unit/sa_trim.sp
  at code 0, latch started at q = 0 or q = 1, with build/dev/srv2.sp's variant), 2026-12-19.

### lane: 1 ps steps cost 2.4 CPU-s a bit, against the plan's ledger of about 1
- What failed: the transistor lane at tt (701 UI, ~950 devices) took 1666 CPU-s with a 1 ps largest step
  (`signoff sim signoff/akitap.toml lane --corner tt`, 2026-12-19): six lane runs would take ~10,000 CPU-s
  against the plan's ~4,000.
- Cause: the largest step, not the solver, sets the number of time points; BSIM-CMG evaluation dominates.
- Fix: largest step 2 ps in bench/lane.py. The same deck rerun by hand with `.tran 1p T 0 2p` took 937 CPU-s;
  against the 1 ps run its summer output differed by at most 4.8 mV (1.0 mV rms) from 5 ns to the end, and
  every demux output and ck2g matched within 43 mV of the rails (same bits). `reltol=2e-3` at 1 ps took
  1364 CPU-s and was not taken. (Hand runs in /tmp of the lane deck of that run, 2026-12-20.)

### sign-off: loop_delay errored at several corners, and the headroom goal saw no figure
- What failed: the rehearsal CI run (`signoff run signoff/akitap.toml` in a clean clone, 2026-12-19)
  ended SIGNOFF FAIL: `loop_delay` errored "clk_buf has no schematic" (a deck bench run at more than one
  corner, whose row names a cell, needs the cells' schematics), the goal `ctle.tail_vds_min_mv` "measured
  no figure" (goals see only the figures that rows record), and the planted fault `hold_transparent`
  could catch nothing because `loop_delay` failed without it.
- Cause: configuration, not circuit: `[library]` named the netlists but no schematics; a goal cannot read a
  bench figure that no row uses.
- Fix: `schematic = "spice/{cell}.sp"` in `[library]` (the hand-written subcircuits are the schematics until
  a layout exists); the headroom rule is the project's own row `tail_headroom` (ctle.tail_vds_min_mv ≥ 80
  mV, every corner) in place of the goal. A copy of the project with a one-line spath deck showed the
  schematic error with the old `[library]` and none with the new one (`signoff run ... --only spec`,
  2026-12-20).

### lane: CPU seconds depend on the machine
- The same tt lane deck took 933 CPU-s in the rehearsal CI run (2026-12-19) and 1,594 CPU-s on this
  session's machine, a 2.0 GHz KVM Xeon (`signoff sim signoff/akitap.toml lane --corner tt`, 2026-12-20),
  with the same figures (margin 191.01 mV, energy 0.2572 pJ/bit). The CPU ledger is therefore printed against
  the plan's cap but does not gate CI; what the plan fixes by count (one lane run a corner, faults on short
  benches) is what the configuration holds.

## The logic (rtl/, tb/, model/adapt.py)

### los_det: an idle far end read as a live lane through the look-ahead
- What failed: the logic bench's case los_freeze (far end idle during an adapt step): `los` never rose in 400
  words, the codes kept moving, and the idle words counted towards the adapt step's length
  (`.venv/bin/python tb/run_logic.py`, 2026-12-20, first form of rtl/los_det.sv).
- Cause: the first loss-of-signal rule counted transitions between neighbouring bits. With the input at 0 and
  h1 not 0, the +h1 slicer decides 0 and the −h1 slicer 1, and each mux picks by the other phase's last
  bit, so an idle lane reads 1010… (31 transitions a word) once h1 is 3 codes (7.5 mV) or more.
- Fix: transitions within a phase, bit i against bit i − 2: idle, constant and 1010 words give 0, PRBS7 about
  16 a word (d(i) xor d(i−2) of PRBS7 is PRBS7 again). doc/logic.md, "Loss of signal".
- Shown by: the same bench after the fix: los_freeze passes, and so do the other 12 cases
  (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20: failures 0, cases 13).

### offset_cal: the path step cannot read the data bits with every threshold at 0
- What failed: with the path test judged on all 32 data bits and 16 error samples, a lane whose even +h1 and
  −h1 slicers were 88 and −86 mV off left the path code at 0 and saturated trims (logic bench case
  cal_offsets, first scenarios, 2026-12-20).
- Cause: the data bits come through the look-ahead muxes, whose selects are the other phase's decisions; with
  the input shunted and both thresholds of a phase at 0, a phase whose two slicers' offsets differ latches or
  toggles over that difference, so its share of ones says little about the path's offset.
- A second form, the error slicer alone as the path's reference, failed the scenario "er beyond": with the
  error slicer 140 mV off, the path code took its offset and the other four trims saturated.
- Fix: a path test is five sub-windows, each slicer seen alone with its own step's parking, wait and count,
  judged over all five: the path code settles at the median of the five offsets, which one slicer out of
  reach cannot drag along. doc/logic.md, "Offset calibration".
- Shown by: cal_offsets with both far-apart scenarios ("pairs apart", "pairs far apart") and "er beyond"
  passes (`signoff sim signoff/akitap.toml logic --corner tt`, 2026-12-20).

### offset_cal: a threshold offset held as sign x magnitude can leave two codes on a -h1 slicer
- What failed: worked through doc/logic.md's algebra (DR18) before the threshold offsets were built: the SAR of a
  sign-and-magnitude code ends toward zero, so a slicer's remainder q_x lies below its 50 % point for a
  positive code and above it for a negative one. The -h1 slicers decide against -h1 + (q_em + q_er): with both
  offsets positive both remainders lie below, and the sum reaches almost two codes (4.9 mV at 2.44 mV a code,
  about 5.1 mV at ff), at the offset row's own 5 mV.
- Cause: the error slicer's remainder enters the +h1 slicers with a minus sign and the -h1 slicers with a plus
  sign; two remainders of either sign add up on one of them.
- Fix: the SAR as for the trims, then the held code on a fixed side of the 50 % point, known from the SAR's last
  tests: er, ep, op the largest code that reads 1, em, om the smallest that reads 0. Then q_ep - q_er and
  q_em + q_er both lie within one code (doc/logic.md, "Threshold offsets").
- Shown by: the logic bench's case cal_thresholds (every adapted threshold's error within one code plus 0.4 mV,
  worst 2.25 mV; `.venv/bin/python tb/run_logic.py`, LOGIC_JOBS=2, 2026-12-21) and tests/test_train.py
  (200 seeded draws without noise, 40 with noise on the measured tt tables).

### tb: the wclk registers were not reset in simulation
- What failed: the bench's first runs read random register values (case registers) and the sequencer went to
  SAFE at once in the RTL's smoke test.
- Cause: wclk is held while rst_n is low (the divider is in reset), so the wclk registers are reset only by
  rst_n's asynchronous fall; a simulation whose rst_n starts at 0 has no falling edge.
- Fix: the bench's rst_n starts at 1 and falls at 1 ps (tb/tb_logic.sv); rtl/rx_logic.sv says so.
- Shown by: case power_reset, every register at its reset value (`.venv/bin/python tb/run_logic.py`,
  2026-12-20).

### tb: the Verilator build took 93 s of the bench's 120
- Cause: the register-access task was inlined at every call site (one C++ function of about 44,000 lines).
- Fix: one process does the bus accesses, and each case is a process of its own; the build takes about 36 s
  of wall on two threads, the whole bench about 35 s (`/usr/bin/time .venv/bin/python tb/run_logic.py`,
  2026-12-20).

### logic_lane: a lane file in mV to six decimals was not the lane that model/train.py trained
- What failed: model/train.py on a lane file read back (model/logic_lane.py, read_lane) left the training on
  the Measured it came from at word 1,482 (dLev 23 against 24), and its final means moved by 0.08 code.
- Cause: the cursors, LSBs and tables rounded to 1 nV (mV to six decimals): a decision within that of its
  threshold, over 640,000 noisy decisions, tips one way or the other, and sign-sign LMS runs on from it.
- Fix: the file holds volts in 17 digits, the same floats both ways; tests/test_logic_lane.py holds the
  trace of a training on a written lane word for word against the training on its Measured.
- Shown by: a scratch comparison of the two trainings on the model's tt pulses (2026-12-21).

### logic_lane: the read-back pulse lost its last cursor
- What failed: after the fix above the trainings still parted; cursor h60 read 0 V (4 uV at tt).
- Cause: the read-back pulse ended on its last cursor, and the query at 60 UI fell a rounding beyond the last
  sample, where model/pulse.py's interpolation gives 0.
- Fix: a zero sample at each end of the read-back pulse.
- Shown by: the same comparison: every cursor within 1e-17 V, the two traces equal word for word.

### tb: an assignment pattern of function calls read 0 under Verilator
- What failed: the logic bench's case model_lane read h1 and h2 at READY as 0 while the ports and the last
  ADAPT2 word held 1 and -10.
- Cause: `code = '{int'(cv[3:0]), s8(cv[15:8]), ...}` into an int array gave 0 for the elements made by a
  function call (Verilator 5.046); the same calls in plain assignments are right.
- Fix: one assignment an element (tb/tb_lane_cases.svh).
- Shown by: the case's first runs on a scratch tt lane (model/logic_lane.py's run_lane_file, 2026-12-21).

### tb: a string chosen by ?: came out padded
- What failed: the training trace of case model_lane wrote its step names as "  cal2" and "adapt2", and the plot
  found no calibration to shade.
- Cause: `c ? "adapt1" : "cal2"` is an expression of packed literals, as wide as the widest; %s printed the
  narrower one with leading blanks.
- Fix: the name goes through a string variable (tb/tb_lane_cases.svh); the plot strips the field as well.
- Shown by: the trace of a model_lane run with +trace (2026-12-21).

### lane: the logic step cost 108 CPU-s, against 100
- What failed: the lane bench's first run with rx_logic's codes spent 108.5 CPU-s on rx_logic's step (signoff sim
  on a private configuration of the lane at tt, 2026-12-21), against the issue's 100.
- Cause: the Verilator build of the logic bench's binary at -O1 (about 106 CPU-s of C++ compilation on two
  threads beside a lane deck); the case itself took 1.3.
- Fix: the lane bench builds at -O0 (model/logic_lane.py): build 57 CPU-s, the case 9.8; the logic bench keeps
  -O1.
- Shown by: the rerun of the same lane bench: 68.0 CPU-s for the step, the same codes (tt, 2026-12-21).

### cal_thresholds on the built trim: its slicer beyond the trim is beyond the threshold offsets too
- What failed: case cal_thresholds run with the tt resistor trim's table in place of its uniform 4.05 mV steps
  (a scratch edit of tb/tb_cases.svh, not kept): 3 of 101 checks failed, all in the scenario "ep beyond its trim,
  h1 127" (ep 140 mV): trim 31 leaves 39.38 mV, the threshold offset saturates at 7 codes and leaves a threshold
  error of -22.30 mV (`tb/run_logic.py`, LOGIC_JOBS=3, 2026-12-21); every other scenario passed.
- Cause: the scenario was set on the uniform steps, whose reach (31 x 4.05 = 125.6 mV) plus the threshold
  offsets' 17.1 mV covers 140 mV; the resistor trim reaches 100.6 mV at tt, so 140 mV lies beyond both.
- Kept: cal_thresholds on its uniform steps, where each of its scenarios tests what it names; cal_offsets and
  model_lane run on the built trim's table.

## The logic's flow (flow/: OpenROAD-flow-scripts, asap7)

### flow: the word clock's generated clock vanished in the tree builder
- What failed: the SDC put wclk's generated clock on the inverter after deser's divider register (the register
  has only a QN output); the flow's clock-tree step stopped when the SDC was read again after the tree
  ("constraint.sdc: the divider register must drive one gate, the word clock's"; a scratch run of flow/config.mk,
  2026-12-21).
- Cause: the tree builder's first step (repair_clock_inverters) clones a clock inverter next to its registers
  and removes the original; the clock named on the old inverter's pin went with it.
- Fix: flow/post_synth.tcl puts a buffer, wclk_root, after that inverter straight after synthesis (do-not-touch),
  and the SDC puts wclk on wclk_root/Y; the inverter then drives one buffer and its clone is no clock source.

### flow: no tree for wclk, and a 750 ps hold miss on the word's crossing
- What failed: the first run with wclk_root stopped in hold repair after the tree at -752.8 ps (endpoint
  u_deser.data[29], 680 passes, 277 buffers; `signoff sim build/hG/hG_flow.toml flow --corner tt`, 2026-12-21,
  stopped by hand).
- Cause: the tree builder skipped wclk ("CTS-0105: Net wclk already has clock buffer wclk_root"): with no buffer
  list, every buffer counts as a clock buffer, so a net driven by one is taken for a built tree. The 621 wclk
  registers hung on one BUFx4f. Also, the SDC timed the ck2g -> wclk crossing (deser's word registers to the
  word on wclk) and rst_n's release at the wclk registers with the default edges (set-up 500 ps, hold 0), where
  deser gives two ck2g periods each way.
- Fix: CTS_BUF_LIST = BUFx16f BUFx24 (the two the builder picked anyway): wclk gets its tree (653 sinks).
  Multicycle paths from the word registers to the word, and from rst_n to the wclk registers: set-up 1000 ps,
  hold against the ck2g edge one period after wclk's (500 ps, half of what deser holds).
- Shown by: the next run (below): hold repair after the tree from -148 ps (374 endpoints) to +25 ps.

### flow: adapt's update does not fit in a word at the slow corner (flow_setup)
- What failed: setup at the slow corner (ORFS's WC: SS libraries, 0.63 V, 100 C) about -2.6 ns against the 2 ns
  word: worst endpoints u_adapt.c_dl, c_h2, c_ct (the counters' D), start u_regs.blk_log2 or adapt's counters.
  Before placement, without wires: 4.88 ns of path (RVT, slow), 2.94 ns at the typical libraries, 2.14 ns at the
  fast; after placement 4.45 ns at slow (openroad sessions on the flow's 1_2_yosys.v and 3_place.odb, one corner
  each, 2026-12-21).
- Cause: the RTL does a whole SS-LMS update in one wclk cycle: the block select (w >> blk_log2), sixteen votes
  summed four ways, shifted, added to the counters, clamped, then dLev clamped against the new |h1|: about 70
  gates deep, with four adders in series.
- Attempt 1 (stock repair, RVT): after the tree, 60 passes of repair_timing moved the worst slack from -2748 to
  -2687 ps (all endpoints); stopped by hand at about 7 minutes. Attempt 2 (repair on the worst 5 % of
  endpoints): 30 passes from -2587 to -2537 ps. Attempt 3 (SLVT cells throughout, synthesis only,
  ASAP7_USE_VT=SLVT): the same path 2.94 ns before placement, still about 1 ns beyond the word before wires.
- Not fixed in the flow: repair leaves the figure where it is, so flow/config.mk leaves setup repair out
  (SETUP_SLACK_MARGIN = -3000 ps) and the bench prints the unrepaired slack. The fix is in the RTL: a register
  stage in adapt (votes in one word, the counters' update in the next), which moves the model's contract
  (model/adapt.py, "LATENCY") by one word; for the RTL's owner and the lead.
- Also seen: deser's counter reads wclk (the net is div_cnt[1]), so the clock reaches the counter's carry and the
  word registers' enables, and the tree builder balances that data net as a clock net (CTS-0011, "_02681_ for
  macros", 72 sinks). It is timed as data from wclk's source (ck2g group); a counter that reads its own register
  before the clock's buffer would keep the 2 GHz path off the tree.
- Closed by adapt's two stages (note "adapt's update, the structures tried", Built): routed and extracted, setup
  +0.050 ns at slow (th_om[0] from u_cal.sub[0]), ck2g +0.117 ns, with setup repair back on (SETUP_SLACK_MARGIN
  0); the flow bench in `signoff run build/hL/hL_flow.toml -j 2`, 2026-12-21.

### flow: the bench takes about seven times its 900 CPU-s
- What failed: the flow bench's CPU, against the issue's 900 CPU-s, and the bench's own 40-minute limit. Per step of
  the run of 2026-12-21 (`signoff sim build/hG/hG_flow.toml flow --corner tt`, three threads; the steps' own
  "Elapsed" lines): synthesis 56, floorplan and grid 54, placement 212, clock tree with hold repair 293 (463 hold
  buffers, 374 endpoints), global route 593 (pin access alone 347: 213 unique instances, 1.6 CPU-s each), the
  detailed router 4,854 (28 minutes of wall; 2,004 violations after its first pass, then 112, 5, 0), fill and the
  final report about 220: about 6,300 CPU-s. The bench's 40-minute limit stopped it in the final report; the same
  folder was finished by the flow's own make (the final report only) and read by flow/run.py's reading.
- Cause: ASAP7's pin access and detailed routing on about 10,000 instances (7,163 cells from synthesis, 708 tie
  cells, 486 hold buffers, the trees); each OpenROAD step also reads both corners' Liberty (about 9 CPU-s).
- Cuts taken, each shown by a stage's CPU before and after: the floorplan's wire-load setup repair left out
  (REMOVE_ABC_BUFFERS = 1): 176 -> 28 CPU-s; worst setup slack after placement -2504 ps with it, -2557 ps
  without (a private run of 2026-12-21 against the one above; the row fails by 2.5 ns either way). Setup repair
  left out (above). The bench's limit is now 60 minutes. Not tried for lack of time: a smaller cell set (fewer
  unique instances for pin access), one tie cell for the registers' unused set pins, a lower density for the
  router, fewer hold buffers (the APB inputs' 20 ps minimum drives most of them).


### flow: adapt's update, the structures tried (synthesis and OpenSTA only)
- What failed: the whole update in one word, -3.09 ns at slow before placement (5.03 ns, u_regs.blk_log2 ->
  u_adapt.c_dl): the votes a chain of sixteen adders, dLev's clamp waiting for the new h1.
- Tried (ORFS synthesis at WC, OpenSTA with the slow libraries and the flow's SDC, ideal clocks, no wires; scratch
  copies of rtl/, 2026-12-21; the same session on the routed run's files gave its -2567.8 ps):
  (a) a register stage between the votes and the update: votes stage -1.62 ns, update +0.12 ns;
  (c) the same function with the votes as balanced popcounts (V = 2 #agree - #valid), the sums at their widths
  and dLev's clamp decided beside h1's adder: -1.02 ns (equal to the present adapt over 30,000 random words in
  Icarus); (c) on SLVT cells throughout: +0.18 ns, under the 0.4 ns that wires added;
  (e) = (a) + (c): votes stage +0.42 ns, update +0.43 ns (equal to (a) over 30,000 random words).
- Fix (proposed, not built): (e). The votes of word n act at the end of word n + 1 (one more word in the loop; a
  load drops the votes of its own word and of the word before), so doc/logic.md's "Adaptation core",
  model/adapt.py and the case adapt_bitexact follow; setup repair back on after placement (synthesis alone moves
  0.15-0.3 ns between near-equal netlists).
- Still open in every structure tried: th_er, the output to the lane, misses its half word by 0.56-0.94 ns before
  placement and by 1.203 ns routed at slow (h1 +- dLev and the +-127 cut after the counters); a th_er taken
  straight from a flop costs another word of contract. And the ck2g group misses by 0.724 ns routed: wclk's
  source through 21 delay buffers and deser's counter carry (the counter reads wclk as data) to
  u_deser.e_word[15].
- Built (rtl/adapt.sv, 2026-12-21): (e), with th_er a register too (at the end of a word it takes the next
  word's block of h1 ± dLev from the codes before that word's update); a load drops the votes of its own word and
  of the word before (the held votes go to 0). The votes of word n act at the end of word n + 1; the lane sees
  them on h1 from word n + 2 and on th_er from word n + 3. model/adapt.py follows (LATENCY 1) and the case
  adapt_bitexact holds the two on the regenerated vectors (47,296 words). On the committed tt lane train.py
  settles in 4,199 words against 4,122 with the one-stage core, its means within 0.1 code; at seeds 1–8 on the
  regenerated lane, median 6,430 words (6,203–6,557) against 6,470 (4,168–7,223) for the one-stage core
  (scratch runs of model/logic_lane.train_on, 2026-12-21).
- Figures, slow corner before placement, ideal clocks (ORFS synthesis at WC of a scratch copy of rtl/ at
  97fcbe5 with the flow's config, OpenSTA with the SS libraries and the flow's SDC, its register name changed to
  u_deser.wclk; build/hK/v_8, 2026-12-21): adapt's update c_dl +263 ps (u_regs.sh_tap → u_adapt.c_dl[6]; +157
  to +470 ps over the eight syntheses, below), the votes +460 ps (u_regs.blk_log2 → u_adapt.q_h1[5]), th_er's
  port register +451 ps, the port th_er +302 ps (u_cal.step through the calibration's threshold and the select);
  ck2g +63.9 ps (do_i[0] at the fall + 100 ps into u_deser.d_word[24]: the lane's input budget, one gate), the
  word registers' enable +146 ps (u_deser.ld, a register since 97fcbe5), the counter +283 ps, wclk's register
  +337 ps, and no data pin on the clock net (744 clock pins). The routed paths were about 0.3–0.4 ns longer
  than unplaced ones. Not a figure of the logic: rst_n's recovery −2.3 ns, its 756 loads on one unbuffered input
  before placement (the routed run buffered it: +163 ps). Hold at the fast libraries, before any repair, ideal
  clocks: ck2g +16.8 ps (u_deser.cnt[0]), wclk +16.0 ps (pwdata[29] → u_regs.check_errs[5]), rst_n's removal
  +537 ps. What else this uncovered: below.

### flow: behind adapt's update, five more groups of paths missed the word before placement
- What failed: with adapt's two stages and its th_er register in place (scratch synthesis and OpenSTA at slow,
  2026-12-21), the wclk group still missed: u_chk.errors −507 ps (the PRBS7 checker's error count), u_cal's codes
  and flags −136 ps (offset_cal's count to its SAR decision), prdata −135 ps and pslverr −46 ps (the register
  port's read), th_em and th_om −18 ps (the speculative thresholds to the lane); the routed run had shown only its
  worst endpoints, all adapt's.
- Cause: each is a count or an adder in series with a decision: the checker's 32-bit error count rippled through
  26 half adders after the word's popcount; offset_cal's count (15 bits) rippled into its compare and the SAR's
  decision, behind step's decoder; prdata is a decoder and a 24-way select from paddr (at 40 % of the word) to
  the port (due at 60 %); −h1 + o was a negation and an adder.
- Fix, each function the same (the logic bench's 17 cases, tests/test_offset_cal.py's Icarus oracle, the reset
  test) but for the registers at the ports: the checker's count as a balanced popcount and its upper 26 bits
  incremented beside it (u_chk.errors +295 ps); offset_cal (attempts below); prdata and pslverr from registers
  taken at the end of the setup phase (a read returns the value as it stood then: +106 ps, +207 ps, the rest of
  each path psel or pwrite at 40 % of the word through one gate); the five adapted thresholds from registers at
  the top (th_ep, th_em, th_op, th_om take h1 + o at the end of each word, so the lane sees h1 a word late, as
  th_er; train.py's lane follows, and the model bench at tt gave the same lane file): +281 to +395 ps, each now
  from u_cal.step through the calibration's threshold and the select (build/hK/v_8).
- offset_cal, three attempts and a fourth: (1) the count's upper bits incremented beside its low bits: −136 →
  −127 ps (Yosys folded the select of the two back into one adder, below); (2) the observed slicer's group
  decoded straight from step and sub, the three popcounts balanced: −74 ps; (3) high = 2 · count > samples
  decided without the sum (64 · (ones[14:5] − samples[14:6]) + (2 · low count − samples[5:0]), the first part
  beside the count; the rule checked against the sum on 1.3 million cases): +2.4 ps; (4) the count's select
  from a register a word late (a test's first word is a wait word and never counts: the register block keeps
  cal_wait ≥ 1): +116 ps (u_deser.data[2] → u_cal.tr_em[5]); (5) the compare's low part as this word's count
  against a threshold taken from registers only (samples[5:1] − ones[4:0], and + 32), so no sum stands between
  the popcount and the decision (checked against the sum on 1.2 million cases): +245 ps (u_cal.step →
  u_cal.tr_om[2]), under the +0.4 ns asked for the long wclk paths.
- Shown by: the scratch synthesis and OpenSTA of each attempt (build/hK/v_1 … v_8, 2026-12-21).

### synthesis: a carry-select in the RTL came back as one adder
- What failed: offset_cal's count written as low bits + count, with the upper bits incremented beside them and a
  select by the carry, timed as before (−127 ps against −136; the path still ran through ten half adders after
  the carry).
- Cause: Yosys's sharing of operators turns carry ? hi + 1 : hi into hi + carry.
- Fix: decide the compare without the sum (offset_cal, attempt 3 above). The checker's count kept its
  carry-select, where the saturation makes the select three-way and it stayed (+372 ps).

### synthesis: a path's slack before placement moves with the worst path elsewhere
- What failed: adapt's c_dl read +266, +470, +60, +227, +157, +375, +313 and +263 ps in eight syntheses whose
  changes after the first were all outside adapt (build/hK/v_1 … v_8, 2026-12-21); th_ep read +146, +63, +32,
  +17, −4 ps while its logic did not change.
- Cause: the flow's synthesis gives ABC no delay target (clock_period.txt is empty: the config sets no
  ABC_CLOCK_PERIOD_IN_PS), so ABC works on its own delays over the whole flattened logic and gives area back on
  cones short of its longest one; a cone's depth follows the worst one left.
- Fix: none in the RTL; each figure here is of one synthesis, named. A delay target for ABC is the flow's
  setting (for hL and the lead).

### rx_logic: a register read before its declaration
- What failed: the reset test in Icarus stopped ("Unable to bind wire/reg/memory `er_q'"; tests/test_reset_icarus,
  2026-12-21), where Verilator's lint and the ORFS synthesis (slang) took the same file.
- Cause: er_q was declared after the assignment that reads it.
- Fix: declared with the thresholds' sums, before use; the reset test passes.

### flow: the detailed router's 4,854 CPU-s are the cell count and M2's spacing, not congestion
- Seen in the routed run of 2026-12-21 (its logs and reports, read afterwards): the global route has no
  overflow (M2 30 %, M3 25 %, M4 and up under 12 %); the 2,004 violations after the router's first pass are local
  (M2 end-of-line keep-out 681, rechecks 361, shorts 169; M3 and M1 spacing); the passes cost 1,479, 1,733, 788
  and 414 CPU-s, pin access 370 (and 347 more in the global route); 2,542 of the 9,615 instances carry no logic
  (1,834 BUFx2 with the 486 hold buffers, 708 TIEHI, one for each flop's SETN, 1,275 INVx1 for the flops' QN).
- Cause: on ASAP7 the router's cost follows the instances and M2's pin density; the only asynchronous-reset flop
  has a set pin, so every flop brings a tie cell.
- Not fixed: the steps other than the router already take about 1,450 CPU-s, so no router setting alone reaches
  900. Cuts left, none run: fewer ties (a synchronous reset where an asynchronous one is not needed), fewer hold
  buffers (the APB inputs' 20 ps minimum delay), a lower placement density (0.45 at 40 % utilisation).

### flow: the APB inputs' hold buffers came from the port wclk on the tree's root
- What failed: 463 hold buffers after the tree in the routed run of 2026-12-21 (486 with the global route's),
  about a twentieth of the instances the router had to route. On the tree before repair (the clock-tree stage
  rerun on one placement with CTS_SNAPSHOTS, build/hL/runBc, 2026-12-21), a session of the fast corner alone found
  244 endpoints missing hold, every one from a port: pwdata[*] into u_regs, and rst_n; worst −55.5 ps
  (pwdata[29] → u_regs.check_errs[5]).
- Cause: the port wclk hung on the tree's root net (wclk_root's output). The SDC times the APB against wclk as it
  leaves the port (the host's registers), so the host launched 20 ps after the root, about 100 ps (the tree's
  four levels at fast) before this block's registers took their clock.
- Fix: flow/post_cts.tcl moves the port onto the net of the leaf buffer of wclk's tree nearest it, before the
  SDC is read again: wclk leaves the block with its registers' own clock.
- Shown by: the same stage on the same placement with the fix (build/hL/runBd, two threads, 2026-12-21): the
  fast session before repair 244 endpoints → 11 (rst_n's removal at the ck2g registers, worst −1.57 ps); the
  flow's repair 397 endpoints and 485 hold buffers → 163 and 220; the stage 161.6 → 129.0 CPU-s.

### flow: the flow's two-corner session reads hold misses at the APB port
- What failed: on the merged RTL (adapt's two stages, prdata and pslverr from registers), the flow's repair after
  the tree stopped with pslverr at −122.3 ps of hold ("Unable to repair all hold checks within margin") and
  prdata[29] at −9.3 ps of setup ("Unable to repair all setup violations"). Sessions of one corner on the same
  database (build/hL/sta_one.tcl on 4_cts.odb, placement parasitics, 2026-12-21): hold +25.7 ps worst at fast
  (pslverr +34.2 ps), setup +3.1 ps worst at slow (th_ep[1]; prdata not among the eight worst).
- Cause: with both corners loaded, OpenSTA gives the divided clock wclk the slow corner's latency up to its
  register in the fast corner's checks too ('signoff help closing'), and no reconvergence credit on the
  generated clock's source path: the ports timed against wclk at the port (prdata, pslverr, the APB inputs)
  read misses that neither corner has. Hold repair cannot add delay there without breaking that session's setup.
- Fix: flow/run.py takes setup_slack_ns and hold_slack_ns from two sessions of one corner each on the routed,
  extracted logic (flow/corner_slack.tcl: 6_final.odb, 6_final.sdc, 6_final.spef; the slow Liberty, then the
  fast), as sign-off times, and prints the flow's own figures beside them (flow_setup_ns, flow_hold_ns). On the
  routed run of the old RTL (build/hL/runB) the two readings agree: setup −2.7033 ns both, hold +0.0239 ns
  against +0.0247 ns; 26 CPU-s for both sessions. The flow's repair still works in its two-corner session.

### flow: the CPU, cut by cut (the issue's 900 CPU-s)
- What failed: the flow took about 6,300 CPU-s (6,289 by its steps' own lines), seven times the 900 of the issue
  "The logic complete".
- Each cut below was shown by the CPU of the stage it touches (the steps' "CPU time" lines, user + sys) before
  and after, on the same input where one was kept (ORFS's make targets on a copy of a kept run folder); private
  runs under build/hL/, 2026-12-21. runB is the first whole run with cuts (the RTL before adapt's two stages,
  three threads): 5,254 CPU-s (make's children), setup −2.703 ns (slow), hold +0.025 ns (fast), 0 violations,
  9,606 cells.

| setting | stage: CPU-s before → after | figures | runs |
|---|---|---|---|
| SKIP_REPORT_METRICS = 1, the final report kept (flow/final_report.tcl) | floorplan 28.5 → 10.8; resize 52.6 → 18.5; detailed placement 42.4 → 13.4 | the reports no step reads; 6_finish.rpt and 6_report.json as before | hG's routed run → runB |
| SKIP_REPAIR_TIE_FANOUT = 1 | instances 10,053 → 9,606 (with the rows above and below) | one TIEHI, buffered by repair, for the flops' set pins, where there were 708 | hG's → runB |
| PLACE_DENSITY 0.60 → 0.50 | router's first pass 2,004 → 1,998 violations | no effect; kept (placement raises it to the padded cells' uniform density) | hG's → runB |
| DONT_USE of 14 logic cells used 13 times or fewer | pin access 347 → 324 (213 → 190 unique instances) | synthesis 7,163 → 7,505 cells; **dropped** with the padding below | hG's → runB |
| OMP_WAIT_POLICY = PASSIVE | global placement 72.2 → 81.1 (two threads, same input) | **dropped** | runOA → runOPASSIVE |
| the port wclk on a leaf of its tree (flow/post_cts.tcl) | clock-tree stage 161.6 → 129.0 | hold buffers 485 → 220 (note above) | runBc → runBd |
| detailed route -no_pin_access (the global route's access points) | the router's pin access 302 → 0 | its first pass: the same 1,998 violations | runB → runT1 |
| cell padding, one site each side | global route 443 → 107 (its pin access 324 → 23); router's first pass 1,354 → 1,246 | first pass 1,998 → 1,764 violations | runB → runP |
| M2's capacity cut by 60 % / 80 % in the global route (flow/global_route.tcl) | router's first pass 1,246 → 993 / 986 | 1,764 → 1,657 / 1,473 violations; no overflow (M2 61 % used at 80 %) | runP → runG1 / runG3 |
| signal routing on M2–M5 only | router's first pass 1,246 → 1,107 | 1,986 violations: **dropped** | runP → runG2 |
| two threads in place of three | the router's first pass 1,354 (three) and 1,388 (two) on the same database | the CPU is the thread count's only to a few %; two for the bench | runB, runT1 |
- The bench with all the cuts kept, on the merged RTL (adapt's two stages; `signoff run build/hL/hL_flow.toml
  -j 2`, the bench and its fault, 2026-12-21): 3,508.5 CPU-s by the steps' lines, 3,594.5 as flow/run.py counts
  them (every child: make, the steps' start-up runs, the two sessions); 44 % under the run of the old RTL. By
  step: synthesis 55.6, floorplan 37.9, placement 143.7, clock tree 86.0 (42 hold buffers), global route 241.1
  (pin access 50; setup repair 64 s of wall on the two-corner session's misses), detailed route 2,792.7, fill
  and final report 151.5.

### flow: the planted fault hold_margin_sign, run
- The fault (tests/faults/hold_margin_sign.patch: HOLD_SLACK_MARGIN −25 in flow/config.mk) in the same sign-off
  run as the bench (`signoff run build/hL/hL_flow.toml -j 2`, 2026-12-21): caught by flow_hold, −0.0256 ns at the
  fast corner (rst_n's removal at u_deser.d_word[27]) against +0.0253 ns clean. The repair after the tree found 33
  endpoints below −25 ps in its two-corner session, all at the APB port (pslverr first, −122.3 ps), none of which
  it can mend, and inserted no buffer; the one-corner misses (−18.8 ps before repair on the clean run's
  placement, 88 endpoints) stayed. The rerun cost 2,742.9 CPU-s (its router 2,008: 79 violations after the
  second pass, 30, then 0). The fault reruns the whole flow, so the bench's CPU counts twice in the sign-off.

### flow: 900 CPU-s is out of reach on ASAP7: the router's passes over the whole logic (open, flow-cpu)
- What failed: the issue's 900 CPU-s. Three recorded attempts: (1) reports, ties, density and a smaller cell set
  (runB, old RTL): 6,289 → 5,254 CPU-s; (2) on runB's database, the router's pin access once, cell padding and
  M2 left to pin access (runT1, runP, runG1, runG3): the router's first pass 1,354 → 986 CPU-s, its violations
  1,998 → 1,473, the global route 443 → 126; (3) all of them with the port's tap and setup repair on, on the
  merged RTL (7,533 cells, 832 flops): 3,594.5 CPU-s, the router 2,793 of them.
- Where the CPU goes (the third run): the router's first three passes reroute every worker that holds a
  violation (OpenROAD's schedule: passes 0–2 rip up all, later passes only at violations), so with 1,398
  violations after the first pass, spread over the block, the second costs as much as the first: 974, 1,025,
  314 CPU-s; then 63 for the last violation's guide passes and 313 for one stubborn tile. The first pass alone is
  about 1,000 CPU-s for 7,533 cells and 7,642 nets on 2,245 µm² of core; every step before the router together
  564, and the final report (extraction, two corners' reports, images) 124.
- What would reach it: a first pass with no violation (the router then stops: about 1,000 + 800 CPU-s), which no
  setting tried gave (the least: 1,398); or fewer cells to route. Not tried for lack of time: a lower
  utilisation with the padding (fewer eolKeepOut on M2, the first pass's largest group: 378 of 1,398), the M2
  track pattern, a delay target for synthesis (ABC_CLOCK_PERIOD_IN_PS: fewer cells on paths short of the
  longest; design note "a path's slack before placement moves with the worst path elsewhere").

### flow: the flow stops at the global route on a hold miss (flow-cpu, the fault's rerun)
- What failed: the planted fault hold_margin_sign reran the whole flow (1,502.5 CPU-s in the CI run of 57cee57)
  for a hold figure that is already there after the global route.
- First try, a stop after the clock tree on a miss within the repair's margin: no stop. On the fault's copy the
  tree's one-corner hold read +0.7 ps (setup +7.8) on the placement's estimate; the miss comes with the routes
  (private `signoff run build/fl/f.toml --only faults`, 2026-12-22, stopped by hand in the detailed route).
- Fix: flow/run.py makes `grt`, times 5_1_grt.odb in the two one-corner sessions (flow/corner_slack.tcl, the
  global route's own estimate on the kit's layer RC), and stops on a hold miss there: the repair after the global
  route is the flow's last, so that miss is one the flow has given up on. It prints that stage's setup_slack_ns
  and hold_slack_ns and no drc_violations (flow_drc gets no value and fails), exit status 0 so that the figures
  are read. Setup is printed, not judged there: the clean run's global route read +1.8 ps against +64.1 routed.
- Second failure, on the way: the stop first exited 1 with its figures; signoff then reads no value, and the
  fault was not counted as caught ("no item of spec:flow_hold went from pass to fail ... exited with 1";
  `signoff run build/fl/f.toml --only faults`, 2026-12-22). Fix: exit status 0 on the stop, the missing
  drc_violations failing flow_drc.

| run (2026-12-22, this machine) | stops at | setup_slack_ns | hold_slack_ns | drc | CPU-s |
|---|---|---|---|---|---|
| clean, CI run of 57cee57 (before) | end | +0.0641 | +0.0248 | 0 | 1,623.7 |
| clean, `SIGNOFF_DIR=build/fl/clean .venv/bin/python flow/run.py` (after) | end (grt: +1.8 / +26.2 ps) | +0.0641 | +0.0248 | 0 | 1,646.8 |
| fault, CI run of 57cee57 (before) | end | +0.0657 | −0.0042 | 0 | 1,502.5 |
| fault, `SIGNOFF_DIR=build/fl/fault2 .venv/bin/python flow/run.py` on a patched copy (after) | global route | +0.0016 | −0.0040 | none, exit 0 | 351.7 |

- The fault's rerun: 351.7 / 1,502.5 = 0.23 of its CPU (321.7 in the first stopped run, exit 1); caught by −0.0040 ns at the global route (−0.0042 routed
  before: the estimate within 0.2 ps; u_deser.d_sh[10]'s reset removal). The clean flow's figures are unchanged
  to the last digit (9,131 cells, 1,145.8 µm²); its CPU +23.1 (1.4 %: two sessions of 5 s, a second make, and
  the machine's other runs). Not done: the stop after the detailed route on violations (fill and final report,
  about 70 CPU-s) and item 2 (a lower utilisation).

## The CPU ledger

### cpu_ledger: two decks' CPU seconds were counted one and a half times
- What failed: `signoff sim signoff/akitap.toml ctle --corner tt` (2026-12-20) printed "Total analysis time"
  0.94, 44.7 and 92.1 s after its ac and two transients; the ledger adds those lines, 137.8 CPU-s for a run
  whose three analyses took 92.1. The channel deck (ac, then a transient) had the same fault, on 0.9 s.
- Cause: ngspice counts "Total analysis time" from the circuit's last `reset`, not from the last analysis;
  spath resets before every run, ctle and channel did not. A ten-line deck run twice by hand showed it: 11.6 s,
  then 25.5 s for two equal transients.
- Fix: ctle and channel reset before each analysis after the first; tests/test_cpu_ledger.py holds every
  sign-off deck to that rule. Figures unchanged: all 31 figures of ctle and all 8 of channel equal before and
  after (runs of the same commands at tt, side by side, in a copy of the previous commit and in the working
  tree, 2026-12-20). The ledger's ctle figures in earlier CI runs were too high by about half.
- Also: ctle and spath now `.save` only the vectors their measures read. Side
  by side at tt (same commands, same time) spath took 883 against 899 CPU-s (two decks, tt and wires ×2) and
  ctle 92.1 against 93.0: a saving of 1 to 2 %, with every figure equal.

### ctle: the faults on peaking and compression reran two full-swing transients
- What failed: the planted faults no_ctle_cs (row peaking, at ss and ss_rlow) and front_end_limits (row
  compress_pct, every corner) reran the whole ctle deck, whose two 2.75 ns transients at 0.8 ps (the row
  tail_headroom's) took 60.3 of its 76.3 CPU-s at ss, where the ac took 0.6 and the DC sweeps and the tap's
  operating points about 15: 130.2 and 264.0 CPU-s in the CI run of 57cee57. The ports bench (issue "The lane ties
  every slicer's offset trim and the path-offset DAC to code 0") adds about 90 CPU-s a run at ss and ff.
- Fix: the circuit moves to bench/front_end.sp; bench ctle keeps the ac, the DC transfer and the h2 tap, and a new
  bench headroom (bench/headroom.sp) the two transients and row tail_headroom. The figure peak_in_range_c15_mv,
  which took the DC range of one and the transient's peak of the other, is no longer printed: its two parts are
  (summer_lin_range_c15_mv, bench ctle; summer_out_peak_c15_mv, bench headroom).
- Shown by: `signoff sim signoff/akitap.toml ctle --corner ss` before (76.3 CPU-s), and ctle and headroom after
  (12.0 and 47.3 CPU-s; every one of the 25 figures that both print equal to the last digit), 2026-12-23. So a
  fault on ctle reruns about 12 CPU-s a corner in place of 76.

## The linear front end, the signed h2 tap and the model

### ctle_stage, summer: slvt input pairs went into triode on a long run
- What failed: with 450 mV differential on the pads (the driver's long run), CTLE stage 1's input pair at code 15
  kept only 56 mV of Vds at tt, and the summer's h2 and dummy pairs sat at 0.45 V common source, so a long run
  pulled an output into their triode region (the summer compressed 1.6 % more at tt and the tap reached 34.6 mV
  instead of about 75).
- Cause: slvt pairs at this current put their sources near 0.32 V, following the input up while the drain fell.
- Fix: regular-Vt main pairs in both CTLE stages and the summer (sources near 0.2 V); low-Vt h2 and dummy pairs
  (regular-Vt left the tap tail 87 mV at ss_rlow while hp and hn cross; low-Vt gives 129 mV).
- Shown by: a private operating-point deck at tt, and `signoff sim signoff/akitap.toml ctle --corner tt`, `--corner
  ss_rlow` on work copies (2026-12-20).

### ctle_stage: a resistor-switched code made the long-run level depend on the code
- What failed: code 0 (the most Rs conductance) had the largest DC gain, so the largest long run into stage 2 and
  the summer, and still peaked about 10 dB; compression was worst at code 0 (60 % at tt in the first cut).
- Cause: switching conductance across Rs changes the DC gain with the peaking.
- Fix: a fixed Rs (480 ohm, later 750) and the code switching capacitance (2^k x 12.5 fF, later 7.5 fF a step:
  "front end: linear for long runs, not at the pulse's peak" below) across the sources: the DC gain is the
  same at every code within 0.2 dB and code 0 is flat. A first switched-Cs cut with switches of 12-96 fins peaked
  10.07 dB at ss_rlow (the switch resistance in series with its capacitor put a pole near 9 GHz); four times the
  fins gave 11.8 dB with Rs 320 ohm, 13.5 dB with 480.
- Shown by: a private ac deck at tt and ss_rlow, then `signoff sim signoff/akitap.toml ctle` at the four corners
  (2026-12-20).

### rx_term: at 0.6 division stage 1 saw 295 mV at ss
- What failed: stage 1's tail and pair both fell to 100 mV of Vds at ss, 2.3 % compression in stage 1 alone.
- Fix: first 0.5 division (25 + 25 ohm legs), then 0.55 (22.5 + 27.5 ohm) once the CTLE kept its degeneration at
  high frequency (below): 0.5 left too little main cursor at ss_rlow, 0.6 brought the single-bit pulse at ss near
  the model's 3 % check.
- Shown by: bench/unit/fe_lin.sp and bench/unit/lane_pulse.py (codes 11, 13, 15) at ss and ss_rlow on work copies, then the
  model bench at ss and ss_rlow through a private configuration (2026-12-20).

### front end: linear for long runs, not at the pulse's peak
- What failed: with the long runs within 6 % (compress_pct) the model still found its ac-built single-bit pulse
  9.23 % (tt) and 12.48 % (ss) above the full-swing transient at CTLE code 15, where it adapted; the lane at tt on
  those codes gave a transistor margin of 113.1 mV against the model's 147.8 (agree_pct 30.7). A PRBS7 fit at tt,
  code 15, read h1 -58 mV where the pulse said -77.5.
- Cause: the summer's degeneration capacitor (Cdeg) and the CTLE's bank shorting Rs left every stage
  undegenerated at the pulse's peak, and its height grew with gm: 171 mV at tt and 174 at ss against 83 at ss_rlow,
  into a linear range that constant-swing bias holds at about 0.6 of I*R at every corner.
- Fix: Cdeg removed; in each CTLE stage a 240 ohm resistor in series with the capacitor bank (the stage stays
  degenerated at the peak, whose height then rests more on a resistor ratio than on gm), Rs 750 ohm, the bank
  7.5 fF a code step, input pairs of 800 fins. The check is then 1.04-1.78 % at the adapted codes and at most
  2.50 % at code 15 (ss). Rs 700 ohm had left ss_rlow at 10.96 dB of peaking; a bank of 8.5 fF a step took ss to
  2.95 % at code 15 for no gain at ss_rlow; a bank of 15 fF a step (Rs 1 kohm) put the zero near 0.5 GHz and the
  model adapted ss_rlow to code 5 with a 22 mV margin.
- Shown by: the model bench at each corner through a private configuration and bench/lane.py at tt through another
  (2026-12-20).
- Left: at ss the ctle bench's full-swing transient (a long run, then a transition: twice an isolated bit's step)
  puts 144 mV at the summer at code 15, 39.7 mV beyond the DC range where compression stays within 10 %
  (peak_in_range_c15_mv). The summer keeps about 1.5 % of compression at 80 mV output at ss whatever its
  degeneration, pair size, tails or a 60 mV higher supply (DC sweeps of the block alone); the cause is not
  understood. The level is set to keep the summer near 80 mV at ss, which leaves the model's margin at ss_rlow at
  31.5 mV.

### bench/ctle.sp: `compose` read two negative values as one difference
- What failed: at ss the deck printed compress_pct = -6.54 from -2.86 and -3.69.
- Cause: `compose w values $a $b` with a negative second value is read as an expression.
- Fix: numeric comparisons with `let`.
- Shown by: `signoff sim signoff/akitap.toml ctle --corner ss` (2026-12-20).

### front_end_limits: the first planted fault stopped failing
- What failed: the first form of the fault (the first cut's slvt summer pair with 100 ohm of degeneration) gave
  compress_pct 5.69 % at ss on the final front end: not caught.
- Fix: the fault takes the attenuator out of rx_term (legs of 0.5 + 49.5 ohm): 13.47 % at ss.
- Shown by: the ctle bench at ss on a patched copy (2026-12-20).

### h2_ser: a weak sign XOR in front of the data latch made the held bit late
- What failed: 1-fin XOR gates before the dynamic latch gave 20 errors at ff (hs = 0); 3-fin gates 0 errors but
  settling 53.6 ps at ss against 42.8 before; an XOR ending in a 4-fin inverter 5 errors at ss (hs = 1).
- Cause: after the hold latch reopens, the latched node must return to the right bit within about 35 ps at ss;
  every gate added between the hold latch's output and that node eats the margin.
- Fix: a pass-gate mux of the held bit or its 3-fin inverse (hs = 0 adds no gate), and the latch pass gates from
  1 to 2 fins: start 16.1 ps at ff, settled 43.7 ps at ss at either sign.
- Shown by: bench/unit/dig_h2ser.sp through a private configuration at ss and ff (2026-12-20).

### spath: the held bits' load outside the loop was a guess, and low
- What failed: the spath bench stood h2_ser's and demux4's data inputs on each held bit in as 0.7 fF. The new
  h2_ser presents 2.76 fF while its data latch is open (the held bit moves while its own clock is high, which is
  when h2_ser has deselected that side), demux4 0.64 fF; the first-cut h2_ser already presented 1.41 fF there.
- Cause: the figure was an estimate of gate area, not a measurement, and missed the latch node and the tristate
  gates behind the open transmission gate.
- Fix: a unit deck that measures them (bench/unit/held_cin.sp: 1 GHz small signal at four clock and sign states), and
  the spath bench's load set to 3.4 fF (its worst, tt).
- Shown by: `signoff sim build/lead/unit.toml held_cin --corner tt` and `--corner ss`, a private configuration
  (2026-12-20).

### aperture: no sampling instant at ss_rlow with wires doubled
- What failed: the model bench at ss_rlow, wscale 2 stopped with "aperture_ps = -4.3921 and clkbuf_ps = 11.8422 are
  not delays within two UI" (`signoff sim` of a private configuration with the model bench alone, `--corner
  ss_rlow -j 1`, 2026-12-21); at ss_rlow, wscale 1 the same run gave timing margin 0.5454 UI and 3,389 words to
  settle and an aperture of 13.24 ps, and at ss, wscale 2 the aperture is 12.33 ps.
- Cause: not traced. The locked row timing_margin_wire2x is at ss only, so sign-off never runs this case.
- Fix: none yet (signoff/pending, aperture-ssr-wire2x); the wires-doubled work of the next issue takes it.

### aperture, sa_trim: the slicer benches ran at 0.55 V, the lane's slicers at 0.48-0.55 V (DR16)
- What failed: the trim reach read +94.8/-94.5 mV at tt at 0.55 V; at the summer's output common mode (0.513 V at
  tt) it is +75.7/-75.4 mV (2.44 mV a code, not 3.06). The aperture moves by up to +0.5 ps at ss.
- Fix: both decks carry a copy of the front end, read its summer output common mode from an operating point and
  set the slicer's input and thresholds to it (`alterparam`: a `reset` re-parses the deck and would undo an
  `alter`).
- Shown by: bench/unit/sa_trim.sp and bench/aperture.sp old and new side by side at tt, ss and ff through a private
  configuration (2026-12-20).

### ngspice: comparing words in `if` tests nothing
- What failed: `if "$curplot" = "$prevplot"` never detected a failed operating point.
- Cause: ngspice reads the quoted words as vector names.
- Fix: `strcmp`. Also: vectors made by `let` or `compose` live in the current plot and are gone after the next
  analysis; results carried across analyses go in shell variables.
- Shown by: bench/unit/sa_trim.sp with the operating point skipped, at ff (2026-12-20).

### model: the transient pulse was a step
- What failed: the transient check's single bit held its level to the end of the run.
- Cause: `lane_sim.driver_lines([1])` holds the last symbol. Fix: `[1, 0]`.
- Shown by: the first model bench run at tt through a private configuration (2026-12-20).

### model: KLU slowed the ac deck about five times
- What failed: the 16-code ac deck took 160 CPU-s at tt with KLU against 32 without; in the transient it gave
  nothing (41.7 against 36.7 s). Fix: no KLU in either. 2 ps steps moved the transient pulse by 1.7 mV of 207 mV
  against 1 ps, so the transient keeps 1 ps.
- Shown by: the model bench at tt through a private configuration, with and without (2026-12-20).

### model: the first-cut front end's pulse was not the lane's
- What failed: the ac-built pulse peaked at 402 mV at code 0 where the full-swing transient reached 219 mV (45 %).
  At a tenth of the swing the two agree to 0.57 %: the ac reconstruction is right, the front end compressed.
- Fix: the front end made linear (the notes above); the model holds its pulses to a transient at the adapted code
  within 3 % (model/measure.py, TRAN_CHECK_PCT), a tolerance set before any pulse was compared.
- Shown by: a scratch deck at a tenth of the swing, and the model bench at tt (2026-12-20).

### model: 30 post-cursors left out the pulse's tail
- What failed: on the measured pulses at tt, cursors 31-60 carried 4.1 mV at code 8 and moved the adapted CTLE code
  from 9 to 8. Fix: 60 post-cursors in the adaptation (45 and 60 give the same codes).
- Shown by: model/train.py over n_post on the tt pulses (2026-12-20).

### model: adaptation from a closed eye settles falsely
- What failed: from reset codes h1 -20 (dLev 60 or 80), where the eye at the reset codes is -45.6 mV, adaptation on
  the synthetic pulse settles at CTLE 0, h1 5, dLev 25, h2 -26 with the eye closed; from h1 -15 to 40 every split
  converges to the same codes. With h1 60 and dLev 5 both slicers give 1010..., loss of signal stays up and the
  adapt step times out (DR9's intended behaviour).
- Fix: none needed at the register's reset values (h1 0); the reset codes must leave the eye open.
- Shown by: model/train.py from those reset codes on model/pulse.py's synthetic pulse (2026-12-20).

### model: adaptation from reset codes locks in loss of signal on a small main cursor (open)
- What failed: searching for a planted circuit fault that the model's rows catch, training from the register's
  reset codes did not end on pulses whose main cursor is small against the reset dLev, or whose eye at the reset
  codes is closed: the measured pulses scaled by 0.13 (tt) and 0.25 (ss_rlow), and the tt pulses behind an extra
  2.2 GHz pole. h1 runs negative, the slicers' decisions freeze, loss of signal stays up and the adapt step times
  out; the lane has no way out of it but a reset with other codes.
- Cause: sign-sign LMS moves h1 and dLev on decisions that a closed eye makes wrong; with h0 under the reset
  dLev the error slicer reads 0 on every bit, dLev falls while h1 is pushed the other way. The model's pulses at
  the four corners are far from it (adapt_words 1,341-4,073).
- Fix: none yet (the logic's issue "The logic complete" takes the adaptation's start); listed on
  signoff/pending (adapt-lockup).
- Later (DR25, 2026-12-22): loss of signal by amplitude ("logic: loss of signal by amplitude" below). A closed
  eye no longer reads as a quiet line: on the three lanes no adapt-step word after the step's first detector pair
  has los = 1 (the transition rule had los on 262,095, 262,034 and 261,654 of 262,144 ADAPT1 words and timed out);
  the pole lane at its own first phase (354.88 ps) now settles in 4,544 words, the two scaled lanes run both
  steps but their eyes stay shut (ctle 6, h1 −16, dLev 24, h2 −15 and 6, −14, 22, −13): h1 still runs negative
  there (signoff/pending, adapt-small-cursor).
- Shown by: model/train.py on scaled and filtered copies of the model bench's measured pulses (scratch runs,
  tt and ss_rlow, 2026-12-21); the planted fault that was kept instead (attenuator_swapped) is in
  tests/faults/.

### model: a strongarm's threshold from a DC balance of its currents is seven times the trim's
- What failed: a DC stand-in for the trim table (clock high, outp and outn held at vdd, the input where the two
  sides' currents balance) gave 29.1 mV a code at tt where a bisection on the decision gives 4.0 (a scratch deck,
  2026-12-21).
- Cause: the decision is made in the first picoseconds of integration, with the integration nodes near vdd and
  the tail falling; held at DC the pairs and the rvt trim devices sit at other drains and another tail voltage,
  and the trim's share of current is a different one.
- Fix: transients, two a code: D = v(outp) - v(outn) a fixed time after the clock grows linearly with the input
  near the threshold, so a pair 2 mV apart that straddles it gives the threshold by interpolation. Read 16 ps
  after the clock the pair underestimates a bisection's threshold by 0.6 % (code 31: 123.04 mV against 123.73);
  read where |D| for 1 mV is still under 40 mV (t* chosen at each corner from code 0's pair: 16 ps at tt, 24 at
  ss, 12 at ff), within 0.12 mV at codes 0, 1, 4, 15, 16, 31, -16, -31 (tt). Steps of 1 ps read 2 % high, 0.25 ps
  within 0.4 % of 0.5 ps: 0.5 ps. About 39 CPU-s at tt, 62 at ss_rlow (75 and 81 pairs of transients).
- Shown by: scratch decks beside model/measure.py's trim_deck at tt, ss and ff, and the model bench at tt and
  ss_rlow on a private configuration (2026-12-21).

### model: 127 operating points of the path cost 23 CPU-s
- What failed: the path-offset DAC's table, an operating point at each code, took 0.18 CPU-s a point at tt: every
  `op` began with a Newton that failed from its initial guess, then gmin stepping.
- Fix: `.options klu noopiter` (straight to gmin stepping): 0.057 CPU-s a point, the same values to the printed
  digit; 8.1 CPU-s at tt for the table.
- Also: ngspice's notes on stderr split an `echo` line on stdout ("0.01Note: Starting dynamic gmin stepping"),
  which read as 10.0 mV; every table's values are now kept in variables and printed after the last analysis.
- Shown by: scratch decks at tt (2026-12-21).

### model: figures at thresholds the model's lane did not decide on
- What failed: once the model's lane decided at the calibrated thresholds (each adapted code plus its threshold
  offset and the trim's measured code-0 offset, about 0.5 mV), its bathtub and peak-distortion margin still took
  +-h1 codes with no offset. The adapted h1 carries the error slicer's remainder (one code higher at tt and
  ss_rlow), so the bathtub's centre moved and the re-centring stopped at another phase: ss_rlow ended at 326.37
  ps with margin 27.09 mV and margin_offset_mv 22.09 (`signoff sim` of the model bench on a private
  configuration, 2026-12-21).
- Fix: every figure at the thresholds the lane decided on, a phase's pair as +-T about an offset
  (model/lane_model.py); margin_offset_mv at +-(LSB h1 + q_er), the thresholds the calibration aims at, with 5 mV
  on the worse side in place of the remainders. On the same measured ss_rlow pulses: 331.22 ps, margin 31.54 mV,
  margin_offset_mv 27.95 (a scratch run of model/lane_model.py on the pickled measurement, 2026-12-21).
- What remains: the model now carries the slicers' remainders, up to one code: at tt the margin at the same
  phase is about 2 mV under the figure of the model without offsets (332.41 ps: 47.99 against 49.95 mV).

### lane: clock times rounded apart doubled the steps
- What failed: the lane at tt on the model's codes took 2,736 CPU-s (77,757 time points over 43.8 ns) against
  1,139 CPU-s (34,000 points) in the CI run of 94b08de, with every cell of the old lane giving the same count.
- Cause: bench/lane.py wrote each clock's delay with six digits. With ck0 at 41.4435 ps, ck180's rising edge was
  written as 103.943 ps while ck0's falling edge, which ngspice computes from its own delay, width and edge, lay
  at 103.9435 ps: two breakpoints 0.5 fs apart at every clock edge, and ngspice steps between them. The old
  operating point's times happened to be exact.
- Fix: the clocks' first edge on a whole femtosecond, every clock time written exactly in ps
  (tests/test_lane_sim.py, ClockTimes, which fails on the old writing).
- Shown by: the tt lane deck cut to its first 4 ns, run as written (6,987 points, 250 CPU-s with its operating
  point) and with ck180's and ck270's delays written exactly (2,987 points, 168 CPU-s), 2026-12-20. The lane's
  figures before (private runs of bench/lane.py at the four corners, 2026-12-20) and after (the CI run) are in
  the README's record of that run.

### faults: two planted patches no longer applied
- What failed: the CI run of fd18fa0 (2026-12-20) ended SIGNOFF FAIL: faults no_ctle_cs and hold_transparent
  errored, "1 out of 1 hunk FAILED", because the CTLE's degeneration capacitor had become a switched bank and the
  hold latch's output buffer had changed; every row itself was met or on `signoff/pending`.
- Cause: a patch holds lines of the netlist it edits; nothing checked them before the sign-off's fault step.
- Fix: both patches remade on the netlists as they are (no_ctle_cs now removes the capacitor bank); a unit test
  (tests/test_faults.py) dry-runs every fault's patch at `make unit` and fails on a stale one.
- Shown by: `signoff run signoff/akitap.toml --only faults` after the remake, and the test against the old
  patches (it fails on no_ctle_cs), 2026-12-20.

## Corners closed: crossed corners, the threshold DAC, the path-offset DAC and the offset bench

The crossed corners (issue "Crossed corners"), each block's shortest bench once, outside CI, on a private
configuration that defines them as corners of its own (x1 slow and cold: SS, 0.665 V, -40 C, R +20 %, C +10 %;
x2 fast and hot at low supply: FF, 0.665 V, 125 C, R -20 %, C -10 %; x3: SS, 0.665 V, 125 C, R -20 %, C -10 %;
x4: FF, 0.735 V, -40 C, R +20 %, C +10 %), `signoff sim <that configuration> BENCH --corner xN -j 1`, on the tree of
dfb0539, 2026-12-20. The benches ctle, spath, model and the unit decks bench/unit/dig_h2ser, dig_demux,
dig_div4, dig_clkbuf, sa_trim and bench/aperture.sp ran at all four; every analysis ended; two rows missed.

### strongarm: the trim reached +-39.5 mV slow and cold
- What failed: bench/unit/sa_trim.sp at x1 gave +39.83/-39.09 mV at codes 31/63 (1.27 mV a code) against the
  trim_range row's 50 mV each way (tt +76.6/-74.7, ff +66.6/-64.2 in the same tree).
- Cause: the trim devices (rvt) take cmt, the threshold pair's mid-point at about 0.49 V, on their gates; at SS,
  -40 C that is deep subthreshold, and the falling tail kicks each gate down when the clock rises, by a share
  that the gate's decoupling capacitor sets.
- Fix: every trim device and its gate capacitor doubled (Na0..Na4 2/4/8/16/34 fins, Cg 0.8..13.6 fF). With the
  low cmt divider of DR15 in place: +69.7/-69.1 mV at x1 (2.24 mV a code), +126.0/-124.6 mV at tt (4.05 mV a
  code, least step 2.20 mV), fail_count 0 (`signoff sim` of bench/unit/sa_trim.sp on a private configuration
  with tt and the crossings, 2026-12-20). Focused runs at x1 on the old divider: Cg x2 alone +-45.6 mV, Cg x4
  alone +-49.0, fins x2 alone +50.1/-49.6, both x2 +63.9/-63.4; lvt devices +-162 mV but 7.1-7.7 mV a code at tt.
- Cost: the slicer's aperture about 1 ps later at x1 and x3, spath 35.18 -> 36.43 ps at x3 (check_fails 0).

### ctle_stage: peaking 10.82 dB with slow devices and low passives (listed, not mended)
- What failed: the ctle bench at x3 gave peaking 10.82 dB at code 15 against the row's 11 dB (ss_rlow, which
  differs only in C +10 %, gives 11.52).
- Cause: the plateau pole 1/(2 pi Rz Cs) moves from about 5.9 to 8.2 GHz at R x0.8 and C x0.9, so at 8 GHz the
  high-frequency degeneration is not yet bypassed: each stage loses about 0.35 dB against ss_rlow; DC gain as at
  ss_rlow.
- Mends tried on a copy, not taken: the bank at 8.5 fF a code gives 11.28 dB at x3 (9.0 fF: 11.46) and moves no
  other figure of the bench at x3, but the code-15 overshoot at ss grows (the summer's peak 144.3 -> 155.9 mV,
  peak_in_range_c15 -39.7 -> -51.3 mV, the DR12 remainder already open), and at x4 -26.9 -> -45.1 mV; Rz 200 or
  160 ohm give 11.36 or 11.92 dB but about 1 dB more high-frequency gain at every corner. A front-end change
  reruns the lane at every corner; left for the wires-doubled issue, where the CTLE's plateau pole is
  re-planned with the DR12 remainder. Listed on `signoff/pending` (key crossed-x3-peaking).

### bench/unit/sa_trim.sp: "none" as a value made signoff void the run
- What failed: `signoff sim` of the deck exited 1 at every corner, "vector none is not available" 128 times,
  though every figure printed and fail_count was 0.
- Cause: nutmeg reads a word in an `if` test as a vector name ("ngspice: comparing words in `if` tests nothing",
  above, met again); each such test is an error, and signoff voids a run with an ngspice error.
- Fix: 999 stands for "no value yet". Shown by the runs of the trim fix above (no error line).

### Reported from the crossings, no row missed
- x1 tail headroom 86.19 mV (stage 1), 6 mV over the row: the rvt pair's sources at 0.195 V at balance; an lvt
  pair lifts the tail to 147 mV but leaves the pair's own Vds at 79.5 mV (x1) and 60.7 mV (x2).
- The model at x2 and x3 adapts the CTLE to code 15 with peak-distortion margins of 29.9 and 28.2 mV (ss_rlow
  31.5); the lane was not run at the crossings.
- The hold latch's setup is 6.25 ps at x1 and 6.97 at x3, over the plan's 6 ps (ss is 7.37 already); loop_delay
  holds by at least 27 ps.

### tdac: a common mode fed from a replica of the summer's load had no room against a 2 x 50 kohm cmt divider
- What failed: with the strongarm's cmt divider at 2 x 50 kohm (DR15) the replica-fed DAC's LSB fell to 1.889 mV
  (bench threshold at tt); restoring it needs the replica's tap pair near 96 kohm, and the 4.5 uA a side through
  it would put the tap near 0.95 V, above vdd.
- Cause: the tap pair is a differential shunt competing with the cmt divider for one attenuation budget (the
  bits must be about 0.45 of each side's conductance).
- Fix: a resistor Ry from each side to vdd: 0.73 vdd, within -9.7..+6.8 mV of the summer's output common mode at
  the four corners, 18.6 uW at tt, and no transistor's draw moves it.
- Shown by: `signoff sim` of bench threshold on a private configuration, tt, 2026-12-20.

### bench threshold: a DC sweep of codes did not converge; a code step on a clock edge stopped the ff run
- What failed: behavioural bits under `dc` needed gmin stepping at every point (75 CPU-s at tt) and one point
  failed ("time step too small", node iref); smoothed bit edges gave singular matrices inside the kit's devices.
  In the transient sweep that replaced it, a code step on the clock's falling edge stopped the ff run ("time step
  too small" at 5.0096 ns), and the ideal supply's current alternated under trapezoidal integration (one point
  read 40.75 uW against 18.6).
- Fix: a transient sweep, 1.2 ns a code, read as averages (19 CPU-s at tt); code steps 30 ps into the clock's
  low phase; power averaged over the read window.
- Shown by: the same private runs at tt and ff, 2026-12-20.

### offset bench: ASAP7 needs small steps wherever a strongarm decides, and the bench costs 780 CPU-s a draw
- What failed: several strongarms deciding at once stopped with "timestep too small" on steps above about 2 ps
  (trap or gear, KLU, itl4 = 100; a 3-strongarm deck at tmax 1 ns or 20 ps); a 10 ps code edge failed alike
  (ff, 711 ns). Strobes from d_cosim arrived late after rejected steps (about 250 "time reversal" lines a run,
  then "timestep too small" in the +31 reach step at tt and ff).
- Cause: BSIM-CMG through OSDI converges only on small steps through a regeneration; a digital strobe from the
  co-simulation cannot be placed before ngspice has stepped past it.
- Fix: the sequence's timing does not depend on any decision, so the bench computes it: strobes are PWL sources,
  and a PWL window around each strobe and code change drives a 50 GHz burst across a dummy 10 pF, which holds the
  step near 1.2 ps there (1 ns outside); code edges take 100 ps. The many small steps remain the cost: about 780
  CPU-s a draw at tt and ff, so the bench is not in sign-off (signoff/pending, offset-bench).
- Also met in d_cosim with Icarus: outputs wider than 32 bits never changed (ports split); a default 1 ns output
  delay (delay = 1e-12); fork/join_none in an automatic task aborted Icarus (events instead); outputs unknown
  before the first clock sat at 0.5 V in the operating point and switched every code line at 1 ns (ff, seed 1002
  died; reset asserted at 1 ps, out_undef = 0).
- Shown by: `signoff sim` of bench offset on private configurations (OFFSET_DRAWS 1-3) at tt and ff, 2026-12-20.

### summer: the path-offset DAC's full scale against its sign pairs' size
- What failed: with 32-fin sign pairs the DAC reached 117 mV at code 63 (tt), short of 3 sigma of the path at ff.
- Fix: 64-fin pairs, 124.2 mV (128 fins: 128 mV, for twice the capacitance at the outputs).
- Shown by: bench/unit/summer_po.sp on a private configuration, tt, 2026-12-20.

## Offsets closed: the lane's operating point (DR24) and its CPU

### lane: the operating point failed under KLU on a 20-cell trace (DR24)
- What failed: the lane deck at ss on a 20-cell trace at the model's codes there (CTLE 10, h2 −5, thresholds ±5,
  error slicer 24) found no operating point under KLU: both gmin steppings and source stepping failed, ngspice's
  transient operating point stopped ("timestep too small", node xlane.c2n) and every node was NaN, after 380
  CPU-s. The same deck on 16 cells converged (21 CPU-s), and without KLU on 20 cells (45 CPU-s), each only by
  source stepping after both gmin steppings had failed; the tt lane of the CI runs did the same, twice a run (the
  `op` that printed the summer's common mode, then the transient's own). In the operating points that converged,
  the error slicer's SR latch sat at its balanced point (xq = xqb = 0.318 V at ss).
- Cause: at t = 0 every bench clock and rstb are low, so the lane's storage nodes have no DC value of their own:
  the five SR latches (strongarms precharged) and the two hold latches are bistable, and the flops of demux4 and
  div4 and one side of h2_ser's muxes hold dynamic nodes behind off gates. Continuation from zero follows a
  symmetric latch's balanced branch into the point where its loop gain crosses one and the matrix is singular (the
  warnings name the SR latches' devices). BSIM-CMG through OSDI needs continuation at all (plain Newton from zero
  fails even on a chain of three inverters), so the lane's operating point always rested on it, and whether it
  got through depended on the pivot order: four more cells of trace changed it.
- Fix (bench/lane.py): the transient's operating point holds the 48 storage nodes at the state a power-on reset
  leaves (RESET_STATE: every held bit 0; `.ic` without uic, so they are held during the operating point only and
  released at t = 0, where the next clock edges write each one), and goes straight to source stepping
  (`gminsteps=0 noopiter`), which ramps the held levels with the supplies. The separate `op` is gone: the
  summer's common mode is read at the transient's first point. The bench refuses a run whose log shows an `.ic`
  on a node the lane lacks or ngspice's fallback to a transient operating point. No shunt was added (rshunt =
  1e9 as before).
- Shown by: the lane deck's operating point alone (tests/test_lane_op.py, `make unit`) at tt, ss, ss_rlow and ff
  at both code extremes (CTLE 0, h2 −63, h1 −127, error slicer −127; CTLE 15, h2 +63, h1 +127, error slicer +127)
  and at DR24's case: all nine converge by source stepping alone, 1.2–2.4 CPU-s each, with no singular matrix.
  The test adds 4.7 s to `make unit` on 8 cores and 9–10 s on 2 (`taskset -c 0,1`, where the whole `make unit`
  took 78.6 s), 13–18 CPU-s (2026-12-21).
  Without the held nodes (straight to source stepping only) the DR24 case still failed (so does the test's own
  point, with the .ic taken out of the deck: ngspice exits 1, "Transient op failed", in 25 s); with them but gmin
  stepping left on, three of nine fell through both gmin steppings to source stepping (15–34 CPU-s; the others
  3–6 CPU-s) (probe runs of the op-only deck, 2026-12-21). The tt lane before (the tree of 182ff8d) and after the mend, side by side, `signoff sim
  build/hD/hD_lane.toml lane --corner tt` (a private configuration holding the lane bench alone, tt as locked),
  2026-12-21: every printed figure equal (errors 0, bits 512, margin 55.74 mV and each slicer's, energy 0.2944
  pJ/bit, agreement 1.15 %), 32,966 time points in each, the summer's output within 0.35 µV of the old run
  from 1 ns on (32 mV apart before it, where the h2 tap leaves the reset state); 1,661.6 CPU-s against 1,736.8.

### channel: longer traces for the long-reach cases (DR22, DR24)
- bench/channel_trace.sp defines trace_cell at the top level and adds trace_ext4 (four more cells a leg),
  channel20 and channel24 (the trace and one or two trace_ext4 between the pads); trace and channel are as
  before. bench/lane.py's deck builder takes the trace by its cells a leg (16, 20, 24; 16 is every row's).
- The channel bench's deck (bench/channel.sp, passive: no corner bears on it) run by ngspice before and after the
  move wrote byte-identical s21.dat and pulse.dat (loss_db 16.251). Loss at 8 GHz between 50 Ω (the same deck with the extension cells,
  by hand, 2026-12-21): 20.31 dB with 20 cells, 24.37 dB with 24.
- Not built: the model's measurement (model/measure.py) still names channel; the DR22 lane needs the model on the
  same trace before the bench can take the cell count from a row.

### lane: 127 of the run's bits only waited for the checker's lock (J_TRAIN 168 → 41)
- What: the check window began at driver bit 168: the odd divider's first word (about bit 16), then the 7 seed
  and 127 lock bits of a self-seeding checker that behaved like the logic's prbs7_chk. The lane's codes come
  trained from the model, so those bits trained nothing: 127 of the run's 701 UI waited for a lock.
- Change: bench/lane.py counts errors with a reference check (bench/prbs.py, check_against_sent): each bit of the
  window against the driver's bit that its sampling edge took, by the bench's own time stamps (which already had
  to agree with the checker, or the run failed); a bit read near vdd/2 is an error, as before. It has no seed and
  no lock, so nothing locks on a dead lane: a constant or idle lane, a stream one bit early or late, an inverted
  one count about half or all of their bits (tests/test_prbs.py, ReferenceCheckTest). The window starts at driver
  bit 41 = 168 − 127: PRBS7 repeats every 127 bits, so it holds the same phases as before, each four times, twice
  on each slicer phase (the four bits past 508 are phases already in it), and every checked bit has more than the
  channel's 30 UI of PRBS7 behind it. The first recovered bit is driver bit 13 at tt. `locked` is no longer
  printed (no row reads it); errors and bits are, and the self-seeding checker stays in bench/prbs.py for the
  model and the logic's tests.
- Shown by: the tt lane with the mend alone against the mend and the new window (`signoff sim
  build/hD/hD_lane.toml lane --corner tt`, 2026-12-21; not side by side, each beside another lane run at a load
  of 4–5 on 8 cores): every printed figure equal (errors 0, bits 512, margin 55.74 mV and each slicer's, energy
  0.2944 pJ/bit, agreement 1.15 %); 35.90 ns (574 UI) simulated against 43.84 ns (701 UI), 26,994 time points
  against 32,966, 1,345.3 CPU-s against 1,661.6.

### lane: largest step 3 ps, then 2 ps
- What: the largest step sets the count of time points. The tt lane with the window from bit 41 took 44,223
  points at 1 ps, 26,994 at 2 ps, 20,106 at 3 ps and 16,948 at 4 ps (35.90 ns; the rest are the steps that
  ngspice cuts after each clock and driver breakpoint and through each decision).
- Figures at 1 / 2 / 3 / 4 ps (`signoff sim build/hD/hD_lane.toml lane --corner tt`, 2026-12-21): margin 55.96 /
  55.74 / 55.60 / 55.15 mV (the other slicers alike: even_m 57.84 / 57.80 / 57.68 / 57.65, odd_p 56.51 / 56.38 /
  56.20 / 55.69, odd_m 57.74 / 57.63 / 57.57 / 57.37), energy 0.2942 / 0.2944 / 0.2945 / 0.2947 pJ/bit,
  agreement 0.76 / 1.15 / 1.40 / 2.24 %, 0 errors in 512 bits in each. Against the 1 ps run the buffered clocks
  cross 0.04–0.11 / 0.17 / 0.26–0.34 ps later, and the summer's output at its sampling instants lies within 0.20 /
  0.47 / 0.81 mV.
- Taken: 3 ps. The margin reads 0.14 mV lower than at 2 ps and 0.36 mV lower than at 1 ps (2 ps: 0.22 mV): the
  coarser step reads the eye a little smaller, not larger, by 0.6 % of the figure, beside a row at 25 mV and a
  worst corner at 35.30 mV; the agreement moves from 1.15 to 1.40 % (row 20 %), the energy in its last digit.
  4 ps was not taken: 0.81 mV under the 1 ps run and 2.24 % agreement, for about 7 % more of the run saved.
- CPU, side by side at tt: 2 ps 1,649.8 CPU-s, 3 ps 1,321.5 (−20 %); an earlier pair 2 ps 1,345.3, 4 ps 988.1
  (−27 %). The same 2 ps deck took 1,345.3 and 1,649.8 CPU-s in two runs at different loads from other work on
  the machine: only runs side by side compare.
- What is saved was not cut: the deck saves the 36 vectors the bench reads (28 voltages, 8 source currents), a
  raw file of 9.8 MB at 2 ps.
- Then 2 ps (after the resistor trim): in the CI run of dedfc50 (2026-12-21) the lane at ff stopped at 53.5 ps,
  at its first clock edges ("Timestep too small"; singular-matrix warnings at the error slicer's sr_latch node
  rb before it), and so did the threshold bench's transient at ff at 73.9 ps, at its 2 ps largest step; both had
  run at every corner with the rvt trim. Not traced into the kit's models; what was seen: the same lane deck, cut
  to 600 ps, stops at 3 ps and passes at 2 and 1 ps; the threshold deck passes at 1 ps (ff, 1 ns). Taken: the
  lane at 2 ps (about a quarter more CPU than 3 ps, by the pair of runs above) and the threshold bench's
  transient at 1 ps (the bench's figures the same at every corner but the clock's kick in its fourth digit; 59-65
  CPU-s a corner against 45-51; `signoff sim` on a private configuration holding that bench, 2026-12-21).

### lane: the three cuts together, against the tree before them
- The tt lane of the tree of 182ff8d and of the tree with the mend, the window from bit 41 and 3 ps steps, side
  by side (`signoff sim build/hD/hD_lane.toml lane --corner tt`, 2026-12-21, load about 3–4 on 8 cores):
  1,922.3 against 1,270.8 CPU-s (−651.5, −33.9 %); 32,966 against 20,106 time points; errors 0 and bits 512 in
  both; margin 55.74 → 55.60 mV, energy 0.2944 → 0.2945 pJ/bit, agreement 1.15 → 1.40 % (the step's, above).
  The same pair at ss_rlow (the least margin): 1,525.1 against 1,080.6 CPU-s (−444.5, −29.1 %); 34,349 against
  20,097 time points; errors 0 and bits 512 in both (the first recovered bit is driver bit 15); margin 35.30 →
  35.16 mV (each slicer 0.11–0.19 mV lower), energy 0.3265 → 0.3266 pJ/bit, agreement 0.52 → 0.90 %.
  The model's part of the run (about 110 CPU-s of ngspice) is unchanged. Those shares on the ledger of the CI run
  of b0214a7 (six lane runs, 9,965.6 CPU-s; tt's share for tt at both rates, ss_rlow's for the ss runs, their
  mean for ff) come to about 3,100 CPU-s; the next CI run's ledger is the measure. A 4 ps step would add about
  7 % of each run (tt), for margins about 0.45 mV lower still.

## Offsets closed: the offset bench (bench/offset.py)

The bench as built: per draw (seeds 1001..1030, 8 mV sigma on every transistor of the path, the five slicers
and their threshold DACs), a transient of the path (its operating point at code 0, then the path step: each code
stands the logic's wait and the summer's outputs are read), and a transient of the five slicers, each with its
own tdac and clk_buf, its input a DC source pair at the path's output (code 0 for the trips before trim, the
path code found for the rest). The slicers' codes follow their own decisions inside the transient: bench/offset.py
drives ngspice through its shared library (bench/ngshared.py) and alters the trim, threshold and test-source DC
sources when a decision has been read; the time step is set from Python (about 1 ps where a strongarm decides or
a code's bits switch, growing after). The logic's rules (path step pooled over the five, sign-and-magnitude SAR,
the threshold offsets' held side) are mirrored in Python and held bit-exact with rtl/offset_cal.sv by
tests/test_offset_cal.py (Icarus on table slicers, tb/offset_oracle.sv). The path step is computed from each
slicer's trip at code 0 (to 4 mV) and the path's own values; the five slicers' trim steps, then their threshold
offset steps, run side by side (each reads only its own slicer), each test's code standing 30.5 ns (cal_wait 16
words less 1.5 ns) before one strobe of the lane's clock; then r (threshold code 0, the row offset) and e (the
final codes, adapted codes 0) by bisection on the test source to 0.5 mV. The reach: one nominal slicer at trims
0, +31 and -31.

### offset bench: the residuals of up to three trim steps were one step of a trim under mismatch, and the latch's memory
- What failed: the bench's first form left residuals up to 9.6 mV in its private runs (2 draws a corner,
  2026-12-20), three mean trim steps from the code its SAR had found (ff, seed 1002, slicer ep: trim -3,
  +9.6 mV), read as the SAR's decisions and the residual's bisection disagreeing.
- Cause: two properties of the slicer, both seen on that one slicer (bench/unit/sa_steps.py: ep of seed 1002 at
  ff with its threshold DAC, its input at the path's code-0 output, single strobes 30.5 ns after each code as
  the bench takes them):
  1. A SAR ends on the last code before its crossing, so it leaves up to one local step of the trim, and under
     the draws the steps are far from even: the trips at codes 0, -1 ... -5 are +12.13, +8.38, +8.13, +3.88,
     -3.88, -7.63 mV, steps of 3.75, 0.25, 4.25, 7.75 and 3.75 mV (nominal devices at ff: 4.50, 4.50, 5.25,
     2.00, 4.75 mV).
  2. The SR latch's state moves the trip: at code -4 it is -3.38 mV after a 0 and -4.88 mV after a 1 (1.5 mV;
     1.75 mV at -3; 1.25 mV with nominal devices at -3). With the path at the code the bench finds (+3.83 mV at code 2, 4.22 mV under code 0) the
     trip at -4 lies at +0.85 mV after a 0 and -0.65 mV after a 1; the SAR's test of -4 follows its test of -8,
     which read 1, so it read 1 and kept -3, whose trip is +8.1 mV. The bench as built finds the same: trim -3,
     residual +8.25 mV, where -4 would have left under 1 mV.
  The rest agrees: the trip is the same for strobes 2 ns and 32 ns apart (a private deck, 2026-12-21), and at
  code -3 the same after 0, 1, 4 and 16 cycles of the lane's clock (+3.88 mV); at -4 the clock moves it to
  -5.63 and -6.13 mV after 4 and 16 cycles (see "the lane's clock", below).
- Fix: none in the bench, which now shows both effects; in the logic, the threshold-offset steps (the design
  review, DR18; rtl/offset_cal.sv) take what the trim leaves on the finer threshold DAC, and the bench prints both
  residuals: r after the trim (the row offset, threshold at code 0) and e after the whole calibration. Not
  changed: the trim's uneven steps and the latch's memory, which set the row offset (see the runs below).
- Shown by: `signoff sim build/hA/hA_dev.toml sa_steps --corner ff` (STEPS_CODES "0 -1 -2 -3 -4 -5" and
  "-3 -4 -5"; STEPS_SEED=0 for the nominal devices), 2026-12-21; the bench's seed 1002 at ff (doc/datasheet.md,
  "Offset").

### offset bench: a failed Newton step with the kit's models is never recovered
- What failed: transients of the five slicers stopped with "timestep too small" where a step of 5 to 12 ps met a
  code's bits switching (the tdac's drivers, the trim's decode) or where the step had doubled to 8 ps 6 ps after
  a code change; every retry from the last accepted point, down to 1e-20 s, failed alike.
- Cause: not traced into ngspice; what was seen: once one Newton solve has failed, the BSIM-CMG devices through
  OSDI do not converge again from the last accepted point, so one step too large is fatal, not a rejection.
- Fix: the step is set from Python: 1 ps from 2 ps before a code change to 40 ps after (its bits come through
  10 ps RCs), the strobe's profile (1 ps from 6 to 30 ps, 3 ps to 52 ps, 2.5 ps through the precharge), and
  after any window at most 2 ps plus half the time since it; a run that still stops is run again once from the
  start with every limit halved (figure retries; 0 in the four runs of 30 draws, 5 at ff before the tdac's
  code changes kept 2 ps steps to 100 ps). 2 ps in the strobe's first 30 ps moved trips by up to 1.5 mV against
  0.5 ps steps; 1 ps keeps them within 0.5 mV (five slicers, 0.5 mV sweeps, ff, 2026-12-21). The latch is read
  52 ps after the strobe's start, and again at 88, 202 and 502 ps while it sits within a quarter of vdd of
  mid-swing (figure late_reads: 26 at tt, 0 at ff, 344 at ss, 353 at ss_rlow, where the latch sets after 52 ps;
  one slicer at ss read 0.499 V at 88 ps).
- Shown by: private runs of the five slicers of seed 1002 at ff through bench/offset.py's driver, 2026-12-21.

### offset bench: the codes through Python callbacks cost half the CPU
- What failed: with each code bit, the threshold bits and the inputs as ngspice "external" sources, a strobe of
  the five slicers cost about twice a deck with fixed sources (494 points: 22.7 against 10.0 CPU-s; 238,374
  callbacks); decoding one external number per slicer into its bits with behavioural sources cost as much.
- Cause: ngspice asks an external source for its value at every Newton iteration, through a ctypes callback of
  about 50 us.
- Fix: plain DC sources that the controller alters (ngspice's `alter`, from the callback of an accepted point)
  when a decision has been read; only the strobe and the end mark stay external. (Voltage-controlled voltage
  sources for the inputs left the slicers without an operating point, "source stepping failed"; behavioural
  sources with the same linear expression converge.)
- Shown by: the same private decks at ff, 2026-12-21.

### offset bench: the draws move the summer's output common mode by 46 mV sigma, and the trim with it
- What: the row offset is missed at every corner (tt 13.75, ss 14.25, ss_rlow 15.75, ff 14.25 mV against 12;
  doc/datasheet.md, "Offset"), by slicers left with a whole step of their trim at small codes (tt, seed 1010: er at trim +1 with
  -13.75 mV, op at trim 0 with -12.75 mV, em at -2 with +11.75 mV).
- Cause: the path's output common mode at code 0 over the 30 draws at tt has a mean of 0.501 V, a sigma of 46 mV
  and a range of 0.409-0.600 V (nominal 0.513 V); the bias block's draws set every tail. The threshold DAC holds
  each slicer's threshold pair, and the trim gates through cmt, at 0.73 vdd (0.511 V at tt) whatever the draw,
  while the input pair, and with it the tail node under the trim devices, follows the summer. The trim's
  strength and the threshold pair's gain then move with the draw: at tt a draw's worst |r| falls as its common
  mode rises (rank correlation -0.62 over the 30 draws), and the five largest (9.75-13.75 mV) all lie in draws
  below 0.47 V; in seed 1010 (0.438 V) er's four threshold codes moved its trip by 13.5 mV, 1.38 times their
  9.75 mV.
- Fix: none in the bench (the lane has the same). For the design (not made; spice/ is not this issue's part): a
  threshold common mode that follows the summer's output, or a bias block whose draws move the tails less.
- Shown by: the path's operating point of each draw (bench/offset.py's path transient at tt, seeds 1001-1030,
  2026-12-21) and `signoff sim build/hA/hA_off.toml offset --corner tt --out build/signoff/hA_off_tt`, 2026-12-21.

### offset bench: a path code read after the logic's wait is not its operating point
- What: at ff, seed 1002, the path at code 16 reads -20.63 mV 6 to 30 ns after the code is set, -21.38 mV in an
  operating point at that code (the other codes within 0.1 mV).
- Cause: not found; a node of the path DAC that the transient leaves at its charge is the likely one.
- Taken: the path step reads the path as the lane's logic does, after its wait (the bench's trips and the path
  code's value both from the transient); the difference is for the path DAC's next review.
- Shown by: the path transient and `op` at each code in the same ngspice, ff, 2026-12-21.

### offset bench: the lane's clock moves some codes' trips; the bench decides on single strobes
- What: the bench strobes a slicer once a test, after the code has stood 30.5 ns; the lane clocks it at 8 GHz
  throughout. On ep of seed 1002 at ff (bench/unit/sa_steps.py) the trip at trim -3 is +3.88 mV after 0, 1, 4
  and 16 cycles of the lane's clock alike, at -4 it is -3.88 mV after 0 and 1 cycles, -5.63 after 4 and -6.13
  after 16. With ideal threshold sources (no tdac, a private deck) the clock's kick lifted cmt by 9.5 mV within
  8 cycles and moved the trip at -3 by 3.7 mV; the tdac's output capacitors hold most of it.
- Not changed: a strobe costs about 60 time points of the five slicers; 16 cycles before each of a draw's ~29
  decisions would cost 17 times the bench. The bench's residuals are those of single strobes: under the lane's
  clock some codes' trips differ by up to about 2 mV (that one slicer; not measured over the draws).
- Shown by: `signoff sim build/hA/hA_dev.toml sa_steps --corner ff` with STEPS_CODES "-3 -4 -5", 2026-12-21.

### offset bench: 30 draws cost about 1,650 CPU-s a corner, against the issue's 800
- What failed: the bench's printed cpu_s at tt, ss, ss_rlow and ff: 1,658, 1,634, 1,960, 1,633 (30 draws and the
  reach; about 55 CPU-s a draw), twice the budget; a run at a higher load from other work on the machine took
  2,107 at tt.
- Cause: a draw is about 29 strobes of the five slicers (8 for the trips before trim, 6 trim and 4 threshold
  tests, about 11 for r and e) and 10 code changes, some 2,400 time points of about 625 transistors (20-35 ms a
  point: BSIM-CMG through OSDI, about 3.4 Newton iterations a point); the path's transient adds about 3 CPU-s.
  A strobe needs its 1 ps steps (2 ps moved trips by 1.5 mV), a code change its own (larger steps stopped the
  run for good), and every transistor of the slicers and their threshold DACs is in the transient, 74 of each
  slicer's 125 in static logic (the trim's decode, the tdac's drivers) that switches only at a code change.
- Tried: the code bits as external sources (twice the CPU, above); coarser steps (trips off by 1.5 mV, or runs
  stopped); growing steps faster after a window (runs stopped). In a private deck, not taken: the decode and the
  tdac's drivers as their DC levels at codes 0 (sources at the rails in place of their 74 transistors a slicer)
  gave the same five trips at code 0 to 0.25 mV as the full deck (tt, seed 1010: -7.625, +19.125, +51.875,
  +3.875, +31.875 mV) on the same 872 time points in 10.0 CPU-s against 23.7; taken, the bench would fit its
  budget, but those transistors would no longer carry their draws, which the issue asks of every transistor. Not
  tried: fewer draws (the issue asks 30), a coarser search (the trips before trim to 8 mV would save one strobe of
  29).
- Shown by: the four runs of doc/datasheet.md, "Offset" (`signoff sim build/hA/hA_off.toml offset --corner C
  --out build/signoff/hA_off_C`, 2026-12-21).
- Taken since: the decode and the drivers as their levels, with the drivers' draws kept, and the cuts of "the
  other cuts, taken and not" (below): cpu_s 914 / 1,052 / 865 / 846 at tt / ss / ss_rlow / ff, about 0.55 of the
  cost before and still over the 800 at every corner in those runs (another helper's three workers on the machine,
  load average 4 to 7). Open: listed for signoff/pending (offset-bench-cpu).

### offset bench: the slicers' static logic as its levels, with the drivers' draws kept
- What: of each slicer's 135 transistors in the transient (131 drawn: strongarm 85, sr_latch 14, tdac 32; the
  clk_buf's 4 nominal), 74 are static logic that switches only at a code change: the trim's decode (strongarm
  No*, Nis*: 42) and the threshold DAC's bit drivers (tdac Nnp*, Nnn*, Npp*, Npn*: 32).
- Taken: bench/offset.py derives a reduced strongarm and tdac from each draw's drawn subcircuits by device name
  (reduce_slicers), and fails when the names are not found, when a decode output loads anything but gates, or
  when a driven node of the tdac is not one inverter's output.
  1. The decode: its devices go, its outputs b<k>p/b<k>n become the bench's level sources (through the bits'
     10 ps RCs), at the levels that the netlist's own devices give at the trim code (a switch-level reading of
     the decode, not a written truth table). A static CMOS gate whose load is only gates settles to its rail
     whatever its draws, so its draws reach no DC level: bench/unit/off_static.py (seed 1010, the five full
     strongarms with their draws and with none, trims 0, +21, -10, +31, -31, one operating point each, clock
     low): every decode output within 0.74 uV of its rail, drawn against nominal within 0.35 uV.
  2. The drivers: their devices go, each driven node (nb<k>, pb<k>) is its ideal level behind the on-conductance
     of the device that is on at that level, measured for each draw in an operating point of that drawn device
     alone (gate at the opposite rail, source and bulk at its rail, 2 mV across it; the drivers run at 3 mV or
     less), as a behavioural current (v(node) - level) x g, g the pmos's or the nmos's by the level. Every
     transistor of the threshold DACs still carries its draw into thp - thn. The same check, the five tdacs of
     seed 1010 loaded by the cmt divider at codes -127, -64, -1, 0, 1, 37, 64, 127, full against reduced: thp -
     thn within 9.0 uV and the common mode within 2.0 uV; the draws move thp - thn by at most 6.4 uV (full) and
     5.5 uV (reduced), their share within 1.8 uV of the full DAC's (0.004 of an LSB of 2.43 mV; the bisections
     resolve 0.5 mV).
  3. Unchanged: the pass devices Nu*/Nd*, the trim devices, the core, the sr_latch, the tdac's resistors and
     capacitors, the clk_buf; the five slicers decide in one transient as before. A slicer transient's Newton
     iteration now costs about 4 ms in place of 6 to 10.
- The time steps at a code change follow (kind "level"): with no gate switching at a trim or threshold code, a
  level change takes the test source's window (5 ps steps to 60 ps) in place of 1 ps to 40 ps (trim) and 1 ps to
  40 ps, 2 ps to 100 ps (threshold). The full slicers of the unit decks (bench/unit/sa_steps.py, sa_settle.py)
  keep their windows.
- Shown by: `OFFSET_DRAWS=6 OFFSET_JOBS=3 signoff sim build/hF/hF_off.toml offset --corner tt` against the same
  run of the bench before (build/hF/hF_before.toml, a copy of the tree's bench/offset.py at 6f88e12), tt,
  2026-12-21: every figure of the six draws the same (path, trips before trim, codes, r, e), cpu_s 354 -> 185;
  the checks `signoff sim build/hF/hF_dev.toml off_static --corner tt`, 2026-12-21 (cpu_s 26).
- The four corners, 30 draws (`OFFSET_JOBS=3 signoff sim build/hF/hF_off.toml offset --corner C --out
  build/signoff/hF_off_C`, 2026-12-21), draw by draw against the runs before (doc/datasheet.md, "Offset"): every
  row's figure the same at every corner. ff: every figure the same. tt: four residuals one bisection step apart
  (1015 om e +0.69 -> +0.23, 1024 om e +0.23 -> +0.69, 1026 op r +4.75 -> +4.25, 1027 om e +1.15 -> +0.69 mV).
  ss and ss_rlow, where the latches settle late (343 and 352 late reads): in 7 of 300 slicers a SAR test that lay
  within a fraction of a mV of its trip decided the other way (ss 1007 em's threshold offset -1 -> -2; 1009 om's
  trim -1 -> -2, r +8.25 -> +0.25 mV; ss_rlow 1023 om's trim 0 -> -1, r +7.75 -> +0.25 mV; the threshold offsets
  of ss_rlow 1001 op, 1009 er, 1016 ep and em by one), two trips before trim moved by one 4 mV step (ss 1005 er +30 -> +26, ss_rlow 1010 om +26 -> +22), and
  e and r elsewhere by one to three steps. Cause, seed by seed through bench/offset.py with the other cuts undone
  (the old windows, the old search, no starting guess; private runs, 2026-12-21): ss 1007, ss 1009 and ss_rlow
  1023 decide as in the new runs with the reduction alone (the levels move thp - thn and the trim gates by
  microvolts and the transient takes other time points), tt 1015 as before with the reduction alone and as in the
  new run with the level windows (above).

### offset bench: the other cuts, taken and not
- Taken, no figure moved:
  1. The trips before trim: the lower end of +-128 mV first (every latch then holds a 0, as before the first
     form's test at 0, which followed +128 and -128), then the bisection inside; +128 is tested only when a
     bracket closes on it (the search then moves out as before). The same 4 mV grid, 7 strobes in place of 8.
  2. The slicers' operating point: ngspice's dynamic gmin stepping took about 1 CPU-s at each slicer transient's
     start; a worker's first operating point of the five slicers (ngspice's wrnodev at the first point, read at
     once: ngspice writes the file a second time later in the run) is the starting guess (.nodeset) of its later
     ones (0.06 CPU-s, no gmin stepping in a private deck at tt), every node but the latches' outputs, which
     .ic holds.
- Tried, not taken (each on the same draws, against the bench before; a figure moved):
  1. The bisection before trim from 0, as the transient's first strobe: tt seed 1003 om's trip moved from -2 to
     +2 mV (a first strobe after the operating point decides otherwise than one after a strobe).
  2. The path code's window 1 ps to 40 ps in place of 100 ps: ff seed 1003 om's trim +5 -> +6 and its r -3.75 ->
     -0.25 mV (the path's value at code -16 after the wait moved; "a path code read after the logic's wait is not
     its operating point", above).
  3. The strobe's precharge window (52-92 ps at 2.5 ps) left to the steps' growth: 113 of seed 1001's 1,614 time
     points of the calibration fewer (7 %); tt seed 1004 om's e +1.60 -> +0.69 mV, two bisection steps.
  4. Steps doubling after a window and 10 ns at most (in place of 2 ps plus half the time since it, and 5 ns): 5 %
     fewer Newton iterations (seed 1001, tt: 9,328 -> 8,839 a draw); the same e of 1004 om, and at ff seed 1004
     ep's r -3.25 -> -3.75 mV.
  5. The residual r's bisection inside twice its first span from the SAR's known end (its first test as before):
     two strobes fewer in the draws with an |r| over 8 mV (about 2 %); tt seed 1003 em's r 11.75 -> 12.25 mV, one
     step, but in the large residuals that make the row's figure, and by the latch's state before each test,
     which nothing bounds to one step.
- Where a draw's CPU goes now (seed 1001, tt, one worker, before the operating point's starting guess; the
  calibration's transient: 4,968 Newton iterations):
  the strobes' first 30 ps at 1 ps 1,592; their precharge 1,123; 30-52 ps 589; the waits 710; changes 607; the
  operating point 132. The trips' transient 1,850, the path's step 2,324 (about a third of the cost an iteration).
- Shown by: private runs through bench/offset.py on the same draws at tt and ff, 2026-12-21.

### off_static: one operating point of fifty strongarms did not finish
- What failed: the check's first form, the five slicers' full strongarms at five codes, drawn and nominal, as 50
  instances in one deck, ran 12 CPU-minutes in one `op` and was stopped.
- Fix: one operating point a strongarm and code (0.13 CPU-s each).
- Shown by: `signoff sim build/hF/hF_dev.toml off_static --corner tt`, 2026-12-21.

### sa_settle: the trim acts 4 to 8 ns after its code, through its gate's pass device
- What: bench/unit/sa_settle.py (one nominal slicer with its tdac, tt) measures the trip a while after the SAR's
  first two trim steps, each bisection step starting from the first code: after 0 -> +16 the trip is 71.94 mV
  short of its settled +71.97 mV at 0.5 and 1 ns (the trim has not yet acted), 62.0 mV short at 2 ns, 6.0 at
  4 ns, within 0.1 mV from 8 ns; after +16 -> +8, 39.0 / 31.5 / 4.0 mV short at 0.5 / 1 / 2 ns, within 0.1 mV
  from 4 ns. At the logic's timing (30.5 ns) both are within 0.1 mV.
- Cause: the bit's gate charges from vss to cmt through its one-fin pass device against its 13.6 fF decoupling;
  cmt itself recovers sooner (bench/unit/sa_cmt.sp: 3.6 mV at 2 ns).
- Taken: the logic's wait (cal_wait 16 words, 32 ns) covers it four times over; nothing changed.
- Shown by: `signoff sim build/hA/hA_dev.toml sa_settle --corner tt`, 2026-12-21 (settle_sar_mv 0.000).

### strongarm: the trim's weights set by resistors, not by rvt devices in subthreshold (row offset, attempt 1)
- What failed: row offset at every corner, 13.75 / 14.25 / 15.75 / 14.25 mV at tt / ss / ss_rlow / ff (the runs
  above).
- Cause, checked on the worst slicers (bench/unit/sa_steps.py, the slicer with its threshold DAC, its input at the
  path's code-0 output, single strobes at the logic's timing): at ss_rlow, seed 1008 er, the trips at trims 5 ... 9
  are -54.13, -47.88, -40.88, -23.88, -19.63 mV, so the carry 7 -> 8 is a step of 17.0 mV beside 6.25, 7.00 and 4.25
  (the SAR kept 7: -15.75 mV); at tt, seed 1010 er, trims 0 ... 3 trip at -7.63, +3.88, +18.13, +28.38 mV, steps of
  11.5, 14.25 and 10.25 mV, about three nominal steps each: that draw's summer common mode (0.438 V) lies 73 mV
  under cmt, the tail sits lower and the rvt devices, in subthreshold at cmt, carry about three times their current.
  Both are a trim device's current set by a threshold: its own draw (some 20 % a sigma in subthreshold, whatever its
  fins) and the tail's level.
- Fix (spice/strongarm.sp): each bit a binary-weighted resistor (280 kohm a unit, bits 3 and 4 8 % over binary),
  always on xp or xn, whose far end an nmos switch (gate at vdd when on; 2-10 % of its resistor) joins to the tail;
  the decode's outputs inverted for the nmos switches (one inverter a bit and side, Nv<k><side>1/2: not named as
  the decode's No*/Nis*, because the falling tail kicks the switches' gates each cycle, so these inverters are not
  gates that only drive gates); the cmt divider kept unchanged as the threshold DAC's load. A device's draw reaches a
  weight only through a switch's on-resistance, and the tail's level barely moves a resistor's current. Transistors:
  85 a strongarm, as before.
- Forms that failed first (a scratch deck of one nominal slicer with ideal threshold sources, single strobes, tt and
  ff, 2026-12-21): (1) a pmos switch between xp and its resistor, the far end on a clocked foot: each bit moved the
  trip the wrong way, by -28 to -56 mV: the switched-in node's capacitance on xp outweighed the resistor's 1.5 uA
  (400 kohm a unit); (2) the resistors always on xp and xn, far ends switched to a clocked foot of their own (4 fins
  a side): compressive and not monotonic (trims 12 and 13 at +35.06 and +34.88 mV at tt; bit 0 added 0.7 mV to bit 3
  against 4.3 mV alone): xp and xn fall within about 3 ps of the clock's edge while the foot still discharges the
  far ends. On the tail, a resistor's current starts with the pairs'.
- Shown by: the offset bench at the four corners, `OFFSET_JOBS=3 signoff sim build/hE/hE_off.toml offset --corner C
  --out build/signoff/hE_off_a1_C` (a private configuration holding the bench alone, the limits included),
  2026-12-21: trimmed_mv 4.25 / 8.25 / 8.25 / 6.25 mV at tt / ss / ss_rlow / ff, row offset met at all four;
  trim_range 108 / 127 / 162 / 97 mV; threshold_error 3.66 / 3.47 / 3.47 / 3.84 mV; residual_sigma 1.92 / 2.44 /
  3.27 / 2.02 mV; no saturated code; worst residuals seed 1010 op (tt), 1016 ep (ss), 1028 op (ss_rlow), 1016 ep
  (ff). cpu_s 2,138 / 2,182 / 2,347 / 2,036 against 1,658 / 1,634 / 1,960 / 1,633 before (the same transistor count;
  these runs shared the machine with seven other busy processes).
- Other figures, private runs on the same tree, 2026-12-21: the model bench at tt (`signoff sim
  build/hE/hE_model.toml model --corner tt`): row trim_step 4.297 mV (6.7 before), reach +99.03/-99.03 mV, 3.195 mV
  a code, aperture 10.16 ps (11.62 before), margin 48.12 mV, timing margin 0.530 UI, margin_offset 43.79 mV;
  bench/aperture.sp at ss: 13.14 ps (14.92 before); spath at ss: loop delay 37.62 ps (38.57), hold-latch setup 7.37
  ps (7.37), check_fails 0; with wires doubled at ss check_fails 8 (15 before: the stretch row loop_delay_wire2x
  stays open); clk to outn at 25 mV past the trip, one slicer in a scratch deck at ss: 12.57 ps at code 0,
  12.87-12.96 ps at codes 1 and 16, against 14.85-15.16 ps with the rvt trim (the integration nodes lose the 64 trim
  fins' drains). bench/unit/sa_trim.sp (`signoff sim build/hE/hE_dev.toml sa_trim --corner C`): 3.21 / 3.79 / 4.91 /
  2.93 mV a code at tt / ss / ss_rlow / ff, reach +99.4/-99.4, +117.6/-117.3, +152.3/-151.8, +90.7/-90.8 mV,
  monotonic (least step 1.59 / 1.53 / 0.73 / 1.83 mV, largest 4.39 / 5.37 / 7.57 / 3.85 mV; at ss_rlow between 30
  and 31), fail_count 0; at the crossing x1 (SS, 0.665 V, -40 C, R +20 %, C +10 %) a scratch deck read +90.8/-90.7
  mV, against +68.3/-68.3 mV for the rvt trim in the same deck. bench/unit/sa_settle.py at tt: the trip is settled
  0.5 ns after the SAR's first two trim steps (settle_sar_mv 0; the rvt trim's gates took 4-8 ns). The planted fault
  tests/faults/trim_bit_dead.patch (re-made: bit 3's switch at the outp side, Ns3p, held off) fails row trim_step at
  tt, 28.9 mV (`signoff run build/hE/hE_fault.toml --only faults`).
- With the bench of main at 77cafb5 (the decode's No*/Nis* as their levels), on a scratch merge with this
  strongarm at ss_rlow: trimmed_mv 8.25, trim_range 162 mV, threshold_error 3.47 mV, cpu_s 905 (three workers).
  With the output inverters named in the decode (No*) the same run gave a reach of 184 mV: a level source through
  its 10 kohm and 1 fF holds a switch's gate against the tail's kick better than its inverter does, hence Nv*.
- What weakened (not in any row; scratch decks of one nominal slicer with ideal threshold sources, tt, 2026-12-21):
  the trim's shift at a large threshold. At thp - thn = 270 mV the shift of code +31 grows from 99.4 to 147.7 mV
  (+48 %) and of code -31 from 99.3 to 123.6 mV (+24 %), where the rvt trim's moved by -4 % and +1 %
  (bench/unit/sa_trim.sp at ff: gain_err_pct_31 +20.9, gain_err_pct_63 -10.4). At 70 mV, about the error slicer's
  threshold at tt (code 28), codes +-10 move by 0.66 mV (the rvt trim's by 0.33 mV at codes +-10, which trim 51 mV
  there) and code +31 by 6.8 mV. Likely cause (not traced further): a resistor's current does not follow the pairs'
  transconductance, which falls when a large threshold difference drives each side's two devices far apart; a trim
  device biased like the pairs followed it.
- Retired with it: bench/unit/sa_cmt.sp, which measured cmt's recovery after trim bit 4's gate took charge from it
  (DR15). No trim gate is fed from cmt any more (the divider is only the threshold DAC's load, which bench
  threshold settles); the deck read node g4p, which the resistor trim no longer has. Its last figures (3.64 mV at
  2 ns, 0.11 mV at 4 ns, tt, 2026-12-20) are those of the rvt trim.

### strongarm: under the lane's clock the resistor trim's far ends keep a memory (attempt 2, measured on one nominal slicer)
- What: the offset bench decides on single strobes (30.5 ns after a code, bisection strobes 0.5 ns apart); the lane
  clocks the slicers at 8 GHz. With the resistor trim, the trips at trims 0, 1, 2, 3, 4, 7, 8, 15, 16, 31 after 16
  cycles of the clock are +0.15, +2.69, +8.94, +10.99, +18.70, +26.03, +32.86, +51.12, +57.37, +103.17 mV (steps up
  to 7.7 mV, 3 -> 4), against single strobes' +0.93, +4.25, +7.18, +10.40, +12.35, +21.73, +25.44, +46.63, +50.44,
  +100.24 mV (steps 1.95-3.8 mV). With the rvt trim, after 8 cycles: +0.34, +6.88, +13.23, +20.07, +27.39, +45.56,
  +52.98, +85.79, +94.78 mV at trims 0 ... 16 (steps 6.35-9.0 mV; in single strobes +0.54, +7.18 and +77.20 mV at
  trims 0, 1 and 16). So under the clock the resistor trim's largest step (7.7 mV) is still under the rvt trim's
  (9.0 mV), but the bench's single strobes do not show it.
- Cause: an off bit's far end follows its integration node through R, with a time constant of up to 56 ps (280 kohm
  against its node's 0.2 fF); under a 125 ps clock it does not return to vdd in the precharge, so the current it
  gives back to its node depends on the cycles before.
- Tried (attempt 2, not taken): a one-fin clocked pmos from each far end to vdd (Nq<k><side>, clk low: the far ends
  start every cycle at vdd, as after a single strobe's wait). Under the clock, 8 cycles: +0.83, +4.35, +7.47,
  +10.89, +12.94, +22.90, +27.30, +49.37, +54.05 mV at trims 0 ... 16, steps 2.05-4.7 mV, as the single strobes; clk
  to outn at ss 12.88 ps at code 0 against 12.57 (ten more fins on the clock pin). Not run in the offset bench, the
  aperture or the spath bench for lack of time; not in spice/strongarm.sp.
- Shown by: scratch decks of one nominal strongarm, its sr_latch and clk_buf, ideal threshold sources at 0.511 V,
  input common mode 0.513 V, tt (ss for the delays), 12-step bisections on the input, 2026-12-21.

### trim bench: the trim's memory measured on one strongarm under the lane's clock (DR28, attempt 1 of record)
- What: bench/trim.py (sign-off bench `trim`, row trim_memory_mv ≤ 0.5 mV): one nominal strongarm clocked through
  clk_buf at gbps/2 at the summer's output common mode, its trip after 16 cycles of 0s and after 16 of 1s at codes
  0, ±1, ±3, ±7, ±15, ±31, its outputs loaded by the sr_latch's pin capacitance. On the strongarm of 11c854c (far
  ends left to follow their nodes) the two histories' trips differ by 1.607 mV at tt (the bench's first form) and
  5.593 mV at ss, 0.457 mV at ff, worst at code 0 (all ten far ends off); at ss code 1's clocked shift is −104 % of
  its single-strobe shift (it moves the trip the wrong way under the clock), code 31's +2 %. At tt and ss_rlow the
  bench's final form stops on that strongarm ("run at code −3: no trip within 12 pairs"; "clocked at code −31: D is
  not monotonic in the input"): a trip that depends on the decisions before it is not a trip the pairs can close on.
- Cause: an off bit's far end floats behind its resistor (up to 56 ps against a 125 ps clock): at the start of an
  evaluation it holds what the last decisions left (0.38 V at bit 0 at tt where a single strobe starts it at vdd;
  scratch deck, 2026-12-22), and it drags its integration node's precharge with it (x short of vdd by 30-36 mV).
- Shown by: `signoff sim build/tm/dev_v0.toml trim --corner C --out build/signoff/trim_v0_C` (a private
  configuration, the cells of spice/ with the strongarm of 11c854c; ss and ff ended, tt and ss_rlow stopped as
  above), and `signoff sim build/tm/dev.toml trim --corner tt` on the bench's first form, 2026-12-22.

### strongarm: every far end set to vdd in each precharge (DR28, attempt 2 built; row trim_memory_mv met)
- Fix (spice/strongarm.sp): a one-fin clocked pmos from each far end to vdd (Nq<k><side>, ten a strongarm): an off
  bit's far end starts every decision from vdd whatever the decisions before it. 95 transistors a strongarm.
- Figures (bench `trim`, `signoff sim signoff/akitap.toml trim --corner C --out build/signoff/trim_rec_C`, four
  corners side by side, 2026-12-22): memory_mv 0.008 / 0.025 / 0.033 / 0.011 mV at tt / ss / ss_rlow / ff (worst
  at code −31; ≤ 0.0005 mV at codes 0 … ±15 at tt); single-strobe reach +106.6 / +126.1 / +162.8 / +97.8 mV;
  clocked shift against single 1.68–2.89 / 1.71–3.23 / 1.55–2.69 / 1.48–2.56 %; cpu_s 141.4 / 133.8 / 145.9 /
  134.9 (four runs at once on a machine shared with two other sessions; 144.6 at tt alone, load about 3).
- Cost (bench/unit/sa_delay.sp, `signoff sim build/tm/dev_a2.toml sa_delay --corner C` against the same deck on
  the strongarm of 11c854c, 2026-12-22): the clk pin 1.70 fF at tt against 1.09 (1.53 against 0.99 at ss), so
  bench/aperture.sp's stand-in for two more pins on cke grows from 2.6 to 3.8 fF and bench/spath.tmpl's for the
  error slicer's from 1.2 to 1.85 fF; clk → outn at 25 mV 9.80 / 13.97 ps at tt / ss against 9.40 / 12.96; the
  strongarm and its latch 25.4 µW against 24.1 at tt.
- Forms tried (bench `trim` at tt on private configurations build/tm/dev_<v>.toml, 2026-12-22): (1) the same with a
  one-fin pmos equalising outp and outn in the precharge: memory 0.008 mV, no better (with 1.5 fF on each output in
  place of the latch's pin the outputs did not recover in the precharge, and the equaliser took that 0.75 mV away;
  with the latch's 0.35 fF they do); not taken. (2) an off far end held at vdd by the decode (a pmos gated by
  a<k><side>, nothing on the clock), resistors 1.5 and 2 times: memory 0.346 and 0.266 mV, the reach 79.2 and 60.2
  mV in single strobes and 100.8 and 84.0 mV under the clock (+27 and +40 %): an off resistor pulls its node up while
  the slicer decides, so the trim's weight depends on how fast the node falls; not taken.

### trim bench: the sr_latch's own memory (listed, latch-memory)
- What: with the sr_latch on the strongarm's outputs in place of the capacitors, the two histories' trips at code 0
  differ by −1.371 / −1.058 / −1.041 / −2.070 mV (latch_memory_mv, the runs above): after 16 cycles of 1s the trip is
  lower, the latch holding 1.
- Cause: the sr_latch's input load depends on the decision it holds ("sr_latch: its state moved the strongarm's
  threshold", above: its balance pmos left ±0.9 mV at ss in single strobes); in a scratch deck at tt single strobes
  after a 0 and after a 1 differ by −1.59 mV at code 0 with the far ends set, and the strongarm alone (capacitors)
  by 0.000 mV. On the strongarm of 11c854c the far ends' memory, of the other sign, took most of it away at code 0
  (−0.145 mV at tt with the latch, +1.607 mV without), not at other codes (scratch decks: −0.33 mV at code 3, −0.82 at
  code 31, tt).
- Not mended: spice/sr_latch.sp is not this part's file. The row trim_memory_mv is the strongarm's (capacitors: the
  latch's pin as 0.2 fF of gates and its 0.15 fF wire, a pin's charge from vdd to 0.65 V at q = 0 and at q = 1 in a
  scratch deck at tt); the latch's share is printed beside it and listed (signoff/pending, latch-memory). The offset
  bench decides with the latch, so its residuals carry the latch's state as before.

### trim bench: where it reads a decision, and its steps
- The trip of a pair of tests from D = v(outp) − v(outn) at t* after the clock pin's mid-swing (model/measure.py's
  rule: the latest of 4 … 40 ps at which code 0's pair at ∓1 mV keeps |D| < 40 mV). A t* taken from single strobes
  read the clocked tests late: under the clock D grew 125 mV a mV at 22 ps (tt, with the latch), so few pairs were
  linear and the model's table took 26 rounds; the t* pair is now clocked (14 ps at tt with the capacitors, 16 with
  the latch). Against a bisection on the latch's decision under the clock (tt, 0.5 mV steps, scratch deck) D's zero
  at 22 ps lay within the bisection's step at codes 0, 16, 31 (113.35 mV at 31, the decision turning between 113.0 and
  113.5 mV); at 16 ps it read 0.47 mV lower at code 31.
- Steps: 4 ps through a history cycle's decision stopped runs at ff ("timestep too small" at xbuf.mid, never
  recovered, as the offset bench found), and so did 2 ps on the first cycle after a wait (608 ps, ff); the round's
  retry with every limit halved passed, at ten retries a run. Taken: 1 ps from 5 ps before every rising clock
  edge to 30 ps after it, 2 ps to 40 ps and about the falling edge, a step that grows gently after a window (2 ps
  plus half the time since it, as bench/offset.py): no retry at any corner in the four runs above nor in the
  model's; 0.5 ps where a test is read.

### trim bench: the clocked shift against single strobes, and the trim's gain at the error slicer's threshold
- Clocked against single: 1.5–3.2 % larger under the clock at every corner and code (clock_gain_pct; one run at ff
  read 0.11 % at code 1, where a halved-step retry had moved a 3 mV shift by 0.05 mV; no retry in the runs above).
  The logic calibrates under the clock, so the gain is no harm; the offset bench decides in single strobes, so its
  residuals may read up to that share of a slicer's trim shift low.
- The reach at +31 at tt: 106.6 mV in the bench's single strobes and 109.7 mV after 16 cycles of 0s (the capacitor
  load), 112.2 mV in the model's table under the clock (the sr_latch on the outputs), where the model's table in
  single edges read 99.0 mV on the strongarm of 11c854c.
- At the error slicer's threshold (thp − thn = ±71 mV: h1 ± dLev of the lane's adapted codes, 29 codes × 2.437 mV at
  tt, the largest of the four corners): code +31's clocked shift is 7.86 / 5.89 / 6.06 / 9.38 % larger at +71 mV and
  1.61 / 1.78 / 2.67 / 1.44 % smaller at −71 mV (tt / ss / ss_rlow / ff; code −31 the mirror), 8.6 / 7.6 / 10.0 /
  9.4 mV at +71 mV. What it does to threshold_error: the adapted h1 carries the error slicer's offset at its two
  thresholds averaged, so its trim's shift grows by the mean of the two, 3.1 / 2.1 / 1.7 / 4.0 % of it; on the
  offset bench's draws (the runs below: the error slicer's trims up to ±13 / 12 / 9 / 16 codes) threshold_error
  becomes 3.40 / 3.98 / 3.75 / 4.22 mV in place of 3.20 / 3.47 / 3.47 / 3.84 (a scratch reading of the bench's draw
  lines, each error slicer's shift its trim code times code 31's mV a code under the clock; with the shift taken
  the other way 5.88 mV at ff). Not run: the offset bench with the error slicer at its adapted thresholds.

### spath: trims ±31 timed in the same transient; the hold latch's setup on its sub-bench alone
- What: the loop was timed with every trim at 0. Now two more sections follow the pattern: P (+h1 slicers at +31,
  −h1 slicers at −31) and M (the other way), each 4 settle bits (not checked: the trims and thresholds change at the
  first) and 000111 (a change on each phase at each select value). Each trimmed slicer's threshold puts its trip at
  its own ±h1 under the clock, so it still decides with 25 mV: a bisection on two +h1 slicers at +31 and −31 (mode 2:
  their sr_latches, a clk_buf loaded as cke, the third strobe's decision, 11 steps over 210 mV), the −h1 slicers
  taking the mirror. 82 bits in place of 62.
- Cut: the hold latch's setup was searched in the whole circuit (22 runs of both phases); the searches now run the
  sub-bench alone on cke (mode 1: the even phase's hold latch, its two strongarms' clk pins as 3.1 fF, the lane's
  other loads). tt, two runs side by side: setup_ps 5.4754 against 5.4482 ps in the whole circuit, delay_ps 28.496
  against 28.469 ps; the searches 9.9 against 138.5 CPU-s (the whole deck 143 against 175.5 CPU-s).
- Figures (`signoff sim signoff/akitap.toml spath --corner C --out build/signoff/spath_fin_C`, 2026-12-22): delay_ps
  28.48 / 39.90 / 40.21 / 21.48 ps at tt / ss / ss_rlow / ff (27.00 / 37.62 / 37.73 / 20.27 before), check_fails 0;
  of the clk-to-mux-out, 21.93 / 31.03 / 31.30 / 16.28 ps at trim 0 (21.65 at tt before: the far-end pmos and the
  heavier clock pins) and 23.00 / 32.39 / 32.70 / 17.18 ps at trims ±31 (the resistors' pull on one integration
  node); setup 5.48 / 7.51 / 7.51 / 4.30 ps; the thresholds found for a +h1 slicer −57.9 / −60.7 / −92.4 / −61.8 mV
  at +31 and +141.7 / +143.8 / +177.7 / +146.2 mV at −31. The deck's CPU at one corner: 143.3 CPU-s at tt, 156 at ss
  and ff, 143 at ss_rlow (two or four runs at once), against 161 at tt before (the tree of 11c854c, alone).
- With wires doubled (not a locked corner of row loop_delay; the stretch row loop_delay_wire2x is listed,
  loop-wire2x): ss now fails 27 of its 181 checks (8 of 149 before), throughout the pattern and not only at ±31; tt
  37.03 ps and ff 26.81 ps hold.

### model: the trim table under the lane's clock (row trim_step)
- The model's table (model/measure.py) came from single clock edges; it is now bench/trim.py's Table: each code's
  pair one cycle of the running clock after a cycle that decides 0, the latch on the outputs, the codes' first
  guesses from ±1's shift and from the code without its lowest bit. `signoff sim signoff/akitap.toml model
  --corner C --out build/signoff/model_f4_C`, 2026-12-22: trim_step 5.701 / 6.723 / 9.253 / 4.936 mV at tt / ss /
  ss_rlow / ff (4.297 / 5.362 / 7.517 / 3.983 in single edges before), 3.62 / 4.21 / 5.42 / 3.29 mV a code, least
  step 0.97 / 1.06 / 1.03 / 1.36 mV (monotonic); margin_offset 44.73 / 36.10 / 27.11 / 38.38 mV (44.49 / 35.96 /
  28.15 / 38.56 in the CI run of f0bf614), the aperture 11.09 / 14.75 / 14.90 / 8.62 ps (10.16 / 13.14 / 13.24 /
  7.96: the clock pins' load and the later read). With wires doubled the table's largest step reads 10.3 (tt), 11.7
  (ss), 10.9 (ss_rlow), 9.2 mV (ff), not traced (no row there).
- Cost: the table 43.4 CPU-s at tt alone (14 rounds, 166 tests; 55-80 with four runs at once) against 28.1 for the
  single-edge deck; the model bench 145 / 128 / 160 / 162 CPU-s (four at once) against 97.2 at tt alone on a copy of
  11c854c (`signoff sim` there, 2026-12-22). A first form read t* from single strobes and took 26 rounds (92 CPU-s).
- At ss with wires doubled a table's pair whose first test decided 1 made its second test, after that 1, decide 0
  1 mV higher ("D is not monotonic"): the second test of a pair now bounds the trip only where the first decided 0,
  and a test whose code changed waits 0.5 ns with the clock low.
- Planted fault trim_bit_dead on the table under the clock: trim_step 32.4 mV at tt (7 → 8 and 23 → 24 back by 22.0
  and 24.8 mV) against 5.70 mV, caught; hold_transparent caught on loop_delay on the new spath deck (`signoff run
  build/tm/faults.toml --only faults`, tt alone, 2026-12-22).

### aperture: the decision read after the latch had settled
- What failed: with the far-end pmos on the clock pins, bench/aperture.sp at ss with wires doubled printed no
  aperture ("the step search does not bracket"): the latch was read 148 ps into the run, 48 ps after the ideal
  clock's edge, and at ss with wires doubled (the clock buffer 12.97 ps) it had not settled.
- Fix: q read at 198 ps (the latch holds through the precharge until the next edge at 220 ps), each run 200 ps.
  tt unchanged (11.09 ps); ss_rlow 14.90 against 14.60 ps with the early read (a decision near the turning step
  had read as not yet made); ss with wires doubled 16.82 ps; ss_rlow with wires doubled 17.07 ps, where the early
  read gave −4.39 ps (signoff/pending, aperture-ssr-wire2x: its cause was this read).
- Shown by: `signoff sim build/tm/dev.toml ap --corner C [--at wscale=2]` against the same deck with the late
  read (build/tm/ap200.sp), 2026-12-22.

### The offset bench on the new trim (rows offset, trim_range, threshold_error)
- `OFFSET_JOBS=1 signoff sim signoff/akitap.toml offset --corner C --out build/signoff/off_new_C`, the four corners
  at once, 2026-12-22: trimmed_mv 6.25 / 6.25 / 8.25 / 3.75 mV at tt / ss / ss_rlow / ff (4.25 / 8.25 / 8.25 / 6.25
  before), range_mv 110 / 127 / 163 / 99, threshold_error_mv 3.20 / 3.47 / 3.47 / 3.84, residual σ 2.21 / 2.43 /
  3.42 / 1.88, no saturated code; cpu_s 409 / 411 / 426 / 414 (the CPU reference's run: 291 / 308 / 297 / 301 on a
  machine about 1.25 times faster, alone). The strongarm's ten more transistors take ten more draws each, so every
  slicer's draws after the first strongarm's differ from the runs before: the rows are met on another sample of
  slicers, not on the same ones.

### The lane at tt on the new trim (rows energy, margin, agreement)
- `signoff sim signoff/akitap.toml lane --corner tt -j 3 --out build/signoff/lane_tt`, 2026-12-22 (its three decks,
  rx_logic's codes from the model's lane with the table under the clock): 0 errors, 512 bits, margin 53.51 mV
  (54.00 in the CI run of f0bf614), agreement 1.60 %, energy 0.2949 pJ/bit (0.2938); at 20 Gb/s 0 errors, margin
  34.48 mV (31.40); wires doubled 52.74 mV; cpu_s 835.7 / 726.4 / 810.0 (three at once). Not run: the lane at ss,
  ss_rlow and ff.

## Logic: the reset test in Icarus and calibration only on an idle line (DR21)

### logic: one popcount in rx_pkg for adapt, offset_cal and prbs7_chk stopped the Icarus reset test
- What failed: the three modules' balanced popcounts (pop16 twice, pop32) moved into rx_pkg as automatic
  functions, pop32 as two pop16: yosys (read_slang) and the logic bench took it (17 cases, 0 failures, 109.1
  CPU-s), but tests/test_reset_icarus.py's vvp ran over 9 minutes of CPU without ending, where the whole unit
  suite takes about 75 s (2026-12-21, stopped by hand).
- Cause: not traced; Icarus with a package function called from the modules' combinational blocks.
- Fix: none yet; the three copies stay in their modules.

### reset test: Icarus's notes on constant selects are sensitivity notes, not faults
`iverilog -g2012` on rtl/files.f prints "sorry: constant selects in always_* processes are not fully supported
(the process will be sensitive to all bits in ...)" for los_det, prbs7_chk, offset_cal, seq and regs: the
always_comb process is made sensitive to the whole vector, a wider sensitivity that computes the same values.
The RTL stays as it is; tests/test_reset_icarus.py allows these notes and fails on any other compiler message.
The bench (tb/tb_reset.sv, a small lane of its own) reaches READY in 1,402 words and checks 25 ports on 1,421
words; with tests/faults/reset_unknown.patch it stops at the release naming los (`.venv/bin/python -m unittest
tests.test_reset_icarus`, 2026-12-21).

### DR21: one detection level gives a false live line on an idle one
What failed (analysis, then the logic bench): a detector slicer held at one detection level toggles on noise
alone when its offset sits on that level, and an idle line would then stop the calibration; with untrimmed
detectors (the path step, er's trim) no level short of the largest offset (σ 41 mV before trim at tt) avoids
that. The brief's first candidate, the other phase's pair parked at ±D instead of ±127, has the same limit and
a worse one: an untrimmed parked slicer past the level flips the mux's select and calibrates the wrong slicer.
Fix: the detector alternates between +det_lvl and −det_lvl from one window to the next and a live line needs a
live run at both (doc/logic.md, "Calibration only on an idle line"); the observed slicers' parking stays at ±127.
The run: case cal_idle_level (the even +h1 slicer placed on each level and 0.5 mV either side in er's trim
step): in 6 of 6 runs a live run was seen at the one level, and every calibration ended with STATUS[23] at 0;
so did the 15 offset sets of cases cal_offsets and cal_thresholds on an idle line (path to 175 mV, slicers to
±150 mV)
(`SIGNOFF_DIR=build/hH/logic LOGIC_JOBS=2 .venv/bin/python tb/run_logic.py`, 2026-12-21).

### DR21: a far end that keeps sending through the shunt
What failed (the design review, DR21): the calibration read data through the shunt (40 % of the swing) and set
its codes on it. The logic bench's lane dropped the input terms whenever cal = 1, so no case could show it; the
lane now passes cal_pass = 0.4 of them and has a far end that ignores the idle request (far_deaf). With the check,
case cal_live_line: each CAL1 on the live line stops within its first path test (three attempts and SAFE 168
words after the start), STATUS[23] set and no time-out bit; idling from the first retry on, the sequence
reaches READY on trims within 3.0 mV of each slicer's offset; path offsets of ±100 and ±150 mV stop within the
path step; a far end that ignores only the second idle request stops CAL2 (SAFE naming CAL2). Without the check (tests/faults/cal_live_unchecked.patch
on a copy, the case alone, 2026-12-21) both calibrations ended on the live line and the sequence reached READY
(STATUS 0x0010024A: READY, locked, a saturation flag set) with residual offsets of 16.0, 29.0, −5.6, 23.4 and
−29.6 mV (ep, em, op, om, er; 2.4 mV at most on the idle line), and the case failed on every check of part (a);
as the planted fault cal_live_unchecked it is caught by spec:logic_failures (1 failure; `signoff run
build/hH/hH_fault.toml --only faults`, a private configuration, 118 s, 2026-12-21).

## The lane's latency (DR26)

### lane latency: the waits below it
- What failed (the design review, DR26): rtl/regs.sv raised cal_wait only from 0 to 1 and took blank_words from 0
  (reset 2), and the logic bench's lanes decided each capture with the codes at its ck2g fall, so a code acted on
  the second half of the word after its edge; the lane meets it settled only from the third word after its edge
  (doc/logic.md, "The lane's latency": half a word to the DAC and 1,171 ps of threshold DAC settling at ss against
  bits sampled 53.5 to 22.5 UI before their word's edge). At cal_wait 1 every counted bit of a test was decided
  with the code of the test before, at 2 data[0] … data[24] of its counted word; at blank_words 0 or 2 the first
  words of each adaptation block voted with the other block's error threshold.
- Shown by: the logic bench's case lane_latency (cal_wait 1, cal_avg 1 and blank_words 0 written; the default
  lane with its latency, reset codes to READY) on copies of rtl/ and tb/ built by tb/run_logic.py's build, lane
  seed 0 unless named, 2026-12-22:

  | registers' floors | lanes | CAL1 and CAL2: slicer residuals (bound 6.2 mV) | dLev's mean, ADAPT2's last 1,024 words (h0: 73.40 codes) | checks failed |
  |---|---|---|---|---|
  | 3, 3 (this tree) | with the latency | −1.80 … 2.00 mV | 73.62 (lane seeds 1–6: 73.49 … 73.77) | 0 of 36 |
  | none (cal_wait 1, blank_words 0) | with the latency | −25.2, 42.2, 14.0, −21.0, −29.2 mV (ep, em, op, om, er); threshold errors to −42.2 mV | 75.15 | 23 |
  | cal_wait's only (blank_words 0) | with the latency | within the bound | 75.13 (lane seeds 1–6: 75.10 … 75.24) | 2 (dLev; the read-back) |
  | blank_words' only (cal_wait 1) | with the latency | as with none | 73.54 | 21 |
  | none, the case writing cal_wait 2 and blank_words 2 | with the latency | as with none | 74.80 | 23 |
  | none, the case writing cal_wait 2 and blank_words 2 | as before (the codes at each capture's fall) | within the bound | 73.85 | 2 (the read-backs only) |

  So on the lanes as they were no case could see it at the old reset blank_words 2 or at cal_wait 2; at cal_wait 1
  with cal_avg 1 the old lanes failed too (half of the counted word was decided before the edge there).
- Cause: the SAR of each code tests the code under trial on bits that the lane decided with the trial before; the
  first words of a block count error samples of the current bit against the other block's threshold, every one
  of them a vote for a larger dLev (about 1.7 codes on the default lane; about 0.3 code on the model's tt lane at
  blank_words 0, seeds 1–3: scratch runs of model/train.py, 2026-12-22).
- Fix: floors of 3 words on cal_wait and blank_words in rtl/regs.sv (a write below is held at 3), blank_words
  resets to 3; the lanes (tb/lane_model.sv, tb/lane_file.sv through tb/lane_latency.sv, and model/train.py) decide
  each bit with the codes that the logic drove the lane's latency (34.74 UI) before its sampling instant; case
  lane_latency at the least waits the registers accept. As the planted fault latency_floors_gone
  (tests/faults/latency_floors_gone.patch: the floors at 1 and 0) it is caught by spec:logic_failures (cases
  registers and lane_latency fail); on the lanes with the latency h2_live_in_cal is still caught (cal_h2_live,
  cal_live_line, model_lane and lane_latency fail) and so is cal_live_unchecked (cal_live_line): `LOGIC_JOBS=2 signoff run
  build/lat/lat_faults.toml --only faults` (a private configuration, the logic bench and its three faults), 3 of 3,
  170 s, 2026-12-22.
- The other codes' settling (doc/logic.md's table): the path DAC's full-scale sign step settles to half an LSB in
  117 ps at ss (a private deck of the path as bench/unit/summer_po.sp builds it, `signoff sim build/lat/lat_dev.toml
  po_step --corner ss`, 2026-12-22); the trim's step settled within 0.5 ns at tt (bench/unit/sa_settle.py, DR15) and
  was not run at ss: the first bit of the third word is sampled 485 ps after the threshold DAC has settled at ss.

### model: adaptation on the lane with its latency
- What changed: model/train.py decides bit j of word n with the codes written at the edge of word n − 3 (bits
  0 … 24) or n − 2 (bits 25 … 31), where it took the codes written at word n's own edge for the whole word; with
  blank_words 3 (the register's new reset). The lane file carries the latency (`latency_ui`), so tb/lane_file.sv
  takes the same; tb/lanes/tt.lane was made again by the model bench at tt.
- Row adaptation, words to settle (the model bench, `signoff sim signoff/akitap.toml model --corner C -j 1`): before,
  the CI run of f0bf614 (2026-12-21) and the tree before this change at tt (6,239, the same; 2026-12-22); after,
  2026-12-22:

  | | tt | ss | ss_rlow | ff |
  |---|---|---|---|---|
  | before | 6,239 | 1,254 | 3,389 | 3,349 |
  | after | 4,677 | 1,387 | 5,247 | 3,332 |
  | codes after (CTLE, h1, dLev, h2) | 14, 0, 29, −11 | 10, 2, 25, −8 | 15, 2, 21, −6 | 15, 0, 24, −5 |
  | eye centre after (ps) | 333.23 | 337.65 | 330.66 | 327.98 |

  The settling word is a noisy measure: on the new tt lane, model/train.py at seeds 1–3 settles in 4,453 to 4,677
  words, and at blank_words 2 in 4,358 to 4,579 (scratch runs, 2026-12-22). Other rows the model bench gives moved
  with the codes and phases (margin_offset 46.38 / 35.96 / 28.15 / 36.93 mV at tt / ss / ss_rlow / ff, against
  44.49 / 35.96 / 28.15 / 38.56; timing_margin 0.5308 / 0.5304 / 0.5454 / 0.5491 UI, against 0.5308 / 0.5304 /
  0.5454 / 0.5516); the lane bench, which takes rx_logic's codes on these lanes, was not run.
- On the synthetic pulse two checks of tests/test_train.py now fail and are listed misses (signoff/pending,
  test_train.h1_at_its_cursor and test_train.dr4_h1_back): h1's mean 1.039 codes from its cursor at seed 1, where
  the seeds put it about 0 or about 1 code from it with the latency and without; DR4's h1 code after ADAPT2 two
  codes from the reference's, one word's code against another's.

## Logic: loss of signal by amplitude (DR25)

### logic: loss of signal counted transitions, which hold an idle line only through the DFE's feedback
- What failed (the design review, DR25, on the logic bench's binary and the model's tt lane): a far end that
  acknowledges req_prbs and stays idle left los low in 403 of 46,043 ADAPT1 words and the codes moved on the dead
  line. At the reset codes every data slicer sits within a code of the idle level and 1 mV of noise makes its
  decisions random, so a word holds transitions within a phase. The other way round, a live line whose closed
  eye stops the decisions (h1 running negative on a small main cursor) read as quiet, and adaptation froze
  (signoff/pending, adapt-lockup).
- Cause: the rule judged the decisions, which depend on the adapted codes, not the signal.
- Fix: the error slicer at two fixed levels in detector blocks of adapt's schedule (a pair every sixteen blocks
  of an adapt step, back to back outside it; +los_lvl and 1 − los_lvl codes from its threshold offset), no votes
  there; los_det sets los only at a pair's end, from the words with a hit at each level; the transitions only
  probe (a jump to a pair, which stops the votes at once). doc/logic.md, "Loss of signal".
- Shown by: the logic bench's case los_dead_line (20 seeds, slicer offsets at 30 mV σ, calibrated, the far end
  idle after req_prbs: los high in all 23,760 ADAPT1 words after los_words, the codes at their reset values,
  SAFE at the time-out; the transition rule's own verdict called 17,089 of those words live) and los_small_cursor
  (the tt lane's cursors × 0.13: 0 of 16,345 ADAPT words with los); with the old rule put back in los_det (a
  scratch copy) the two cases fail (647 words low and 18,474 moved; 24,466 of 24,549 words with los)
  (`tb/run_logic.py`, LOGIC_JOBS=2, and the cases alone on the copy, 2026-12-22).
- Cost in the logic: generic synthesis 7,289 → 7,803 cells, 832 → 870 flip-flops (`yosys -p "read_slang …;
  synth -top rx_logic; stat"`, before and after, 2026-12-22); the flow bench on it (`signoff sim
  signoff/akitap.toml flow --corner tt`, two threads, 2026-12-22): setup +0.0614 ns at slow (th_ep[6] from
  u_cal.step[0], and rst_n's recovery at u_deser), hold +0.024 ns at fast (rst_n's removal at u_deser), 0 DRC
  violations, 7,763 cells, 989.3 µm², 1,498.3 CPU-s (14.5 minutes of wall); the rows flow_setup, flow_hold and
  flow_drc met (before: +0.050 ns, +0.025 ns, 0, 7,533 cells).

### logic: the detector's hits across the h2 tap's two values read a small live line as dead
- What failed: with the h2 tap on in the detector blocks and the hits split by d(k−2) (the bit the tap
  subtracts), model/train.py on ss_rlow's pulses × 0.25 froze in loss of signal after 305 words of ADAPT1 and
  timed out: adaptation on the closed eye had run h2 to −10 codes (12.7 mV), more than the signal's swing, so in
  each group the input stayed on one side of both levels.
- Cause: the tap's term is set by the decisions, which a closed eye makes wrong; within a group it shifts the
  whole signal.
- Fix: the h2 output is code 0 in the detector blocks of an adapt step (rtl/rx_logic.sv, beside the
  calibration's forcing; the next adaptation block's blank words cover the tap's return); outside an adapt step
  (CHECK, READY, the requests) the tap stays on and the groups keep an idle line from reading live there.
- Shown by: model/train.py on tb/lanes/ss_rlow.lane × 0.25 (scratch run, 2026-12-22): after the fix 0 words with
  los after each step's first pair.

### model: detector pairs every eight blocks nearly doubled adapt_words at tt
- What failed: with a pair every eight blocks (a quarter of the words without votes) model/train.py on
  tb/lanes/tt.lane settled in 5,369–11,158 words at seeds 1–6 (four of six in the second step), where the
  transition rule alone gave 6,203–6,557.
- Fix: a pair every sixteen blocks (an eighth): 6,342–7,560 words at the same seeds (scratch runs of
  model/train.py, 2026-12-22). A far end that stops where the decisions keep moving is found within 256 words.
- The model bench after the change (`signoff sim build/los/los_model.toml model --corner C -j 1`, a private
  configuration holding the model bench, 2026-12-22), adapt_words before → after: tt 6,239 → 7,114 (the same
  configuration before the change), ss_rlow 3,389 → 4,072 (the same), ss 1,254 → 1,384 and ff 3,349 → 3,389 (the
  CI run of f0bf614 before); with wires doubled 4,710 at tt, 11,809 at ss, 4,287 at ff (not a row). ss_rlow's
  codes and margins are unchanged; at tt the codes end at 14, −1, 28, −10 (14, 0, 29, −11 before) and the
  regenerated tb/lanes/tt.lane's eye centre moved from 335.01 to 334.65 ps.


## Logic: the codes at a step's end

### adapt: the code of the step's last word
- What failed: the model bench at ss_rlow on the merged tree of 3829f8c (`signoff sim signoff/akitap.toml model
  --corner ss_rlow -j 1`, 2026-12-22) gave row margin_offset 24.06 mV against its 25 (DR18), at CTLE 14, h1 3,
  dLev 20, h2 −6, where h1's mean over the last 1,024 words was 2.29 and h2's −5.35. On that run's lane
  (tb/lanes/ss_rlow.lane as it was, tau 329.72 ps) margin_offset at seed 2's calibration, by code (scratch runs of
  model/lane_model.py's margin_offset, 2026-12-22):

  | CTLE | h1 | h2 −7 | h2 −6 | h2 −5 |
  |---|---|---|---|---|
  | 14 | 1 | 22.78 | 24.00 | 24.78 |
  | 14 | 2 | 25.09 | 26.31 | 27.09 |
  | 14 | 3 | 22.84 | 24.06 | 24.83 |
  | 15 | 2 | 26.81 | 28.03 | 26.93 |
  | 15 | 3 | 25.27 | 26.49 | 25.39 |

  A code one off its mean costs 1 to 3 mV, where the plan's voltage budget allows quantisation 1.3 mV
  (architecture, "Voltage budget at the slicer input"): whether the row passed depended on the word at which the
  step ended.
- Cause: sign-sign LMS with a quantised code: each counter dithers about a code boundary (h1 between codes 2 and 3
  there), and the code kept was that of the step's last word.
- Fix: at the end of each adapt step every code is set to the rounded mean (half up) of its values over the step's
  last 2^avg_log2 words without loss of signal, the counter with half a code of fraction (rtl/adapt.sv's sums and
  fin, rtl/seq.sv's avg and fin, ADGAIN[19:16] avg_log2, reset 10; model/adapt.py bit for bit, model/train.py's
  sequence with it; doc/logic.md, "The codes at a step's end"). ADAPT2 starts from ADAPT1's means, CAL2 runs at the
  mean CTLE code, CHECK and READY hold ADAPT2's. Cost: four sums (18, 17, 18 and 14 bits), their rounding and
  the load beside the reset codes' (synthesis and the flow: below).
- Runs: model/train.py on the lanes as they stood on 3829f8c, seeds 1–8, margin_offset at each training's codes
  and calibration and adapt_words (scratch runs of model/train.py and model/lane_model.py's margin_offset,
  2026-12-22; "before" is 3829f8c's model/ itself):

  | lane | figure | before | freeze, 256 words, sh_ct 0 | freeze, 1,024 words, sh_ct 0 | freeze, 1,024 words, sh_ct 1 (this tree) |
  |---|---|---|---|---|---|
  | ss_rlow | margin_offset (mV), seeds 1–8 | 24.06, 27.09, 27.09, 27.09, 27.09, 25.39, 27.09, 24.06 | 27.09 at seeds 1–7, 28.03 | 27.09 every seed | 27.09 every seed |
  | ss_rlow | adapt_words | 4,293 – 5,049 | 4,294 – 5,049 | 4,294 – 5,049 | 2,399 – 2,630 |
  | tt | margin_offset (mV) | 44.23 – 45.95 | 42.52 – 45.95 | 44.23 – 45.95 | 44.23 – 45.95 |
  | tt | adapt_words | 5,440 – 13,069 | 5,440 – 13,080 | 5,440 – 13,073 | 3,033 – 6,213 |

  The window: at sh_ct 2 on the ss_rlow lane the worst seed gives 25.39 mV with a window of one word (avg_log2 0)
  and of 64 words, 26.31 with 256 and 27.09 with 1,024 (every seed 27.09 there); 1,024 words is also the
  specification's final mean, so the reset value is 10, the field's top.
- The model bench with the freeze and sh_ct 1 (`signoff sim signoff/akitap.toml model --corner C -j 1`,
  2026-12-22): ss_rlow margin_offset 27.18 mV, adapt_words 3,464, timing_margin 0.5474 UI, codes 15, 1, 20, −5 at
  332.72 ps (its wires-doubled run stops on the aperture bench, as on the pending list: aperture-ssr-wire2x); tt
  43.65 mV, 2,983 words, 0.5317 UI, codes 13, 0, 28, −10 at 333.23 ps (wires doubled: 42.16 mV, 2,921 words,
  0.5269 UI); ss 36.48 mV, 1,159 words, 0.5304 UI, codes 10, 2, 25, −8 (wires doubled: 1,163 words, 0.5243 UI);
  ff 37.51 mV, 2,191 words, 0.5476 UI, codes 15, 0, 24, −6 (wires doubled: 2,398 words, 0.5493 UI); every row
  of the bench met but timing_margin_wire2x at ss_rlow, not measured there as before. Before, adapt_words on
  3829f8c: 13,069 at tt and 5,049 at ss_rlow (the lane files' expect lines of that tree; ss and ff were last run
  on the two branches before the merge: 1,384 and 1,387 at ss, 3,389 and 3,332 at ff, above). On the lanes those
  runs wrote (tb/lanes/ss_rlow.lane and tt.lane now), seeds 1–8: ss_rlow 26.22 to 27.18 mV (h1's mean there is
  1.38 to 1.61, so three seeds round to 2: 26.22), 3,112 – 3,568 words, where 3829f8c's model gives 26.22 to
  27.54 mV and 6,200 – 6,613 words; tt 43.65 – 44.39 mV, 2,762 – 3,016 words (3829f8c's: 42.22 – 45.51 mV,
  5,176 – 5,494 words).

### adapt: the CTLE's vote at reset (sh_ct 0 → 1)
- What was seen: at tt the model bench's adapt_words was 13,069 on the merged tree of 3829f8c (row adaptation ≤
  20,000; 4,677 and 7,114 on the two branches before the merge): the CTLE code rose from 8 to 13 over about 7,000
  words of ADAPT1 and to 14 in ADAPT2, and h2 followed it (0 to −10); the settling word was h2's last word more
  than 2 codes from its final mean, at word 13,031 (model/train.py on tb/lanes/tt.lane, seed 1, with the freeze).
- Cause: a CTLE vote moves c_ct by 1/512 of a code at sh_ct 0, and the votes are few: one error sample of four
  in an adaptation block's words is valid, the detector pairs take 2 blocks of 16 and the blank words 3 of each
  16.
- Fix: sh_ct resets to 1 (ADGAIN 0x000A0100). With the freeze a code's larger dither does not decide the code
  kept. model/train.py, avg_log2 10, seeds 1–8 (scratch runs, 2026-12-22), adapt_words:

  | sh_ct | tt lane | ss_rlow lane | tt_pole2g2 lane |
  |---|---|---|---|
  | 0 | 5,440 – 13,073 | 4,294 – 5,049 | 4,637 – 5,366 |
  | 1 (reset) | 3,033 – 6,213 | 2,399 – 2,630 | 3,485 – 4,455 |
  | 2 | 1,528 – 3,136 | 1,413 – 1,637 | 3,950 – 7,511 |
  | 3 | 1,207 – 17,056 | 1,098 – 1,182 | 11,144 – 12,428 |

  Every seed's codes and margin_offset on tt_pole2g2 are the same at each sh_ct (13, 9, 14, 1; 11.60 mV); on the
  other two lanes margin_offset stays within the ranges above (ss_rlow 26.93 at one seed at sh_ct 3). On the lane
  behind the extra pole the reset codes leave the eye closed and h1 runs negative first; a larger CTLE gain runs
  the CTLE further down meanwhile (to code 1 at sh_ct 2, seed 8), so the eye opens later (its last closed word
  6,966 there, 3,454 at sh_ct 1 and 3,607 at sh_ct 0; at sh_ct 3, seed 1, 11,798, the CTLE counter reaching its
  clamp). sh_ct 1 gives the least worst seed over the three lanes (6,213 words). adapt_len (8,192) was left: the
  gain was enough.

### flow: the freeze's window behind the step's decision
- What failed: the flow bench at tt on the first freeze (`signoff sim signoff/akitap.toml flow --corner tt`, two
  threads, 2026-12-22): setup −0.6466 ns at slow (row flow_setup missed), u_seq.state[2] → u_seq.adapt_avg; hold
  +0.0245 ns, 0 DRC violations, 9,454 cells, 3,860.3 CPU-s (the repair loops on the missed path).
- Cause: avg for the next word was a register taken from good_n and state_n, so after the step's whole decision
  (good's, the timer's and the checker's compares, then the clears of a new step and of a retry) it added
  2^avg_log2 to good_n in 21 bits and compared the sum with adapt_len.
- Fix: avg is decoded in its own word from registers: is_adapt(state) and good ≥ thr_q, where thr_q = adapt_len −
  2^avg_log2 (0 where negative) and full_q = (adapt_len ≥ 2^avg_log2) are registers of seq (one word behind a
  write of ADCFG or ADGAIN); a word's state and good are the state_n and good_n of the word before, so the words
  are the same (the logic bench: 20 cases, 0 failures; the step-end check in 10 of them). And the rounded mean is
  (a >>> n) + a[n − 1], an increment of the code's bits, in place of an 18-bit add of 2^n / 2 before the shift.
  ORFS synthesis: 7,294 cells on 3829f8c, 8,711 with the first freeze, 8,542 now; scratch OpenSTA at slow before
  placement, ideal clocks: u_seq +291.8 ps (+343.1 on 3829f8c), u_adapt.c_dl +192.5 (the update; +319.5 on
  3829f8c, and +313.8 in the first freeze's netlist: synthesis moves it by that much between near-equal netlists),
  er_q +203.1 (+236.1).
- The flow bench after (the same command, 2026-12-22): setup +0.0641 ns at slow (u_cal.sub → th_om[5], the
  calibration's threshold to the lane), hold +0.0248 ns at fast, 0 DRC violations, 9,131 cells, 1,145.8 µm²,
  1,841.8 CPU-s (17.7 minutes of wall); rows flow_setup, flow_hold and flow_drc met (the last run before, on the
  loss-of-signal branch before its merge, "logic: loss of signal by amplitude" above: +0.0614 ns, +0.024 ns, 0,
  7,763 cells, 989.3 µm², 1,498.3 CPU-s). So the freeze costs about 1,370 cells (18 %) and 157 µm²: four sums and
  their shifts, the counters' second load, seq's threshold; the flow was not run on 3829f8c itself.

## The three parts of DR25, DR26 and DR28 together

### merge: a register read that straddled a detector block's edge
- What failed: on the merge of the latency and loss of signal by amplitude (d3a9004) with its lane files made
  again, case lane_latency failed one check at READY: "THRESH/ERRTH (e51ce51b/03) equal the threshold ports".
- Cause: outside an adapt step the detector pairs move th_er every 2^blk_log2 words (D+ and D−); the bench's
  codes_match_ports read ERRTH over the register port and compared it with the port a few words later, so a read
  that straddles a block's edge compares two blocks' levels. Each branch's cases happened to read inside a block.
- Fix: codes_match_ports reads again once when the first read disagrees (a block lasts 16 words, longer than
  two reads); a real difference stays on the second read.
- Shown by: `LOGIC_JOBS=2 .venv/bin/python tb/run_logic.py` on that tree: 20 cases, 0 failures (2026-12-22).

### merge: margin_offset at ss_rlow missed on the code of the step's last word
- What failed: the model bench at ss_rlow on the merged tree (`signoff sim signoff/akitap.toml model --corner
  ss_rlow -j 1`, 2026-12-22) gave row margin_offset 24.06 mV against 25 at CTLE 14, h1 3, dLev 20, h2 −6; each
  branch alone had given 28.15 mV (CTLE 15, h1 2).
- Cause: the codes were those of the adapt step's last word; h1's mean was 2.29 and h2's −5.35, and a code one
  off its mean costs 1–3 mV there (doc/design-notes.md, "adapt: the code of the step's last word").
- Fix: the codes frozen at the rounded mean of each adapt step's last 1,024 words, and the CTLE's vote doubled
  at reset (sh_ct 1): the model bench at ss_rlow on the merged tree with the trim's change then gave 26.87 mV,
  adapt_words 2,853 (`signoff sim signoff/akitap.toml model --corner ss_rlow -j 1`, 2026-12-22).

### offset bench: within 800 CPU-s a corner in the CI run of 57cee57
- What: the offset bench took 438 / 436 / 476 / 510 CPU-s at tt / ss / ss_rlow / ff in the CI run of 57cee57
  (2026-12-22), against 830–896 in those of b9732a1 and d16aace and the 800 a corner of the issue "Offsets closed".
- Cause: no cut: the slicers carry ten more transistors each since (the trim's far ends), and the benches that did
  not change (ctle, threshold) took 1.38–1.45 times the CPU reference's seconds in that run, the offset bench 1.55
  times. The earlier runs were on a machine that spent 2.45–3.0 times the reference's seconds.
- Taken: signoff/pending loses offset-bench-cpu; the bench's cost against the reference is part of the issue
  "Wires doubled"'s ratio, where it is measured before and after on one machine.

## The sign-off at half its CPU (issue "Wires doubled", part 1)

### cpu_ledger: the faults' reruns counted, no cap (DR27)
- What: bench/cpu_ledger.py held the first plan's cap of 20,000 CPU-s and counted the spec's runs only.
- Fix: it reads the faults' reruns from signoff's run folders (faults/<fault>/run/spec/<bench>/<run>/), prints
  the totals of benches, faults and both beside half of the CPU reference ledger (5,027.0 CPU-s at the
  reference's speed) as a figure, with no cap in seconds, and exits 1 when a run, a fault's rerun, or a fault that
  report.json lists records no CPU time (tests/test_cpu_ledger.py, on a made-up run folder).
- Shown by: `.venv/bin/python bench/cpu_ledger.py` on a copy of the CI run of 57cee57 (2026-12-22): benches
  11,150.0, faults 3,507.8, both 14,657.8 CPU-s, the same as the README's tables.

### lane: 3 ps steps under gear, not taken
- What was tried: the lane's largest step 3 ps (from 2 ps) with `method=gear`, since trapezoidal integration at
  3 ps had stopped the ff lane. Gear passed the ff deck cut to 600 ps (13.1 CPU-s; trapezoidal at 3 and 4 ps and
  gear at 4 ps stopped at 51–239 ps with "Timestep too small" at a channel cell's node x3, after singular-matrix
  warnings at the slicers' nodes).
- What failed: the whole ff lane at 3 ps under gear stopped at 927 ps ("Timestep too small", trouble at node
  xch.xtr.xp.xc15.x3; `signoff sim build/cost_lane.toml lane --corner ff`, a private configuration with the lane
  bench alone, 2026-12-22). At tt it ran: 585.4 CPU-s against 733.6 for the tree before it side by side (0.80
  times; the same private configuration, 2026-12-22), errors 0 of 512 in both, but margin 53.70 against 54.50 mV
  (even_m 55.76 / 56.77, odd_p 54.32 / 55.09, odd_m 56.49 / 57.54), agreement 3.06 against 1.56 %, energy
  0.2954 against 0.2950 pJ/bit: gear reads the eye 0.8 mV smaller, where trapezoidal at 3 ps had read it 0.14 mV
  smaller (note "lane: largest step 3 ps, then 2 ps").
- Cause: not traced. The ladder's LC sections (8 ps) under a 3 ps step, with the slicers' latches switching,
  give the step control no step it accepts at ff; gear's damping moves the tt margin beyond the brief's few
  hundredths of a mV.
- Kept: 2 ps, trapezoidal. Not tried for want of time: reltol alone (3 % by the tool notes), the channel's vector
  fit with its delay in a T line (which takes the ladder, and the node named above, out of the lane).


### lane: reltol 2e-3, not taken
- Tried: `reltol=2e-3` on the lane deck at 2 ps (a copy of the tree, `signoff sim build/cost_lane.toml lane
  --corner tt|ff`, private lane-only configuration, 2026-12-22). Every lane figure equal to the 2 ps run before
  it (tt margin 54.50 mV, agreement 1.56 %, energy 0.2950; ff 49.51 mV, 1.64 %, 0.3862; 0 errors in 512), but
  833.8 CPU-s at tt against 733.6 for the run before under another load: no cut shown, so not taken.

### lane: largest step 2.5 ps, not taken (issue "Wires doubled", part 1)
- What was tried: the lane's largest step 2.5 ps (from 2 ps), trapezoidal. First the ff lane deck of the CI run of
  57cee57 by hand, one thread, cut short: at 600 ps, 3 ps stopped at 238 ps ("Timestep too small", node
  xch.xtr.xp.xc16.x3) where 2.5 ps, 2 ps and 3 ps under gear ran; over 1.2 ns at 2 ps, reltol=2e-3 took the same
  877 time points as the default (22.7 against 22.2 CPU-s): reltol gives nothing while the largest step sets
  the count.
- Run: `signoff sim build/c2/lane.toml lane --corner tt` (a private configuration with the lane bench alone)
  on the tree of e18e893 and on the tree with 2.5 ps, side by side, and the same at ff with 2.5 ps, 2026-12-22.
  tt: 823.0 → 777.8 CPU-s (0.945 times; 26,709 → 22,685 time points), errors 0 of 512 in both, margin
  54.50 → 54.08 mV (even_p 54.50 / 54.08, even_m 56.77 / 56.37, odd_p 55.09 / 55.24, odd_m 57.54 / 57.53),
  agreement 1.56 → 2.35 %, energy 0.2950 → 0.2951 pJ/bit; the model's part (model_spice_cpu_s 127.0 / 128.1)
  unchanged. ff ran to its end: 810.7 CPU-s, 23,245 time points, errors 0, margin 49.41 mV against 49.51 in the
  CI run of 57cee57 (26,984 points at 2 ps), agreement 1.86 against 1.64 %.
- Not taken: the tt margin reads 0.42 mV lower for 5.5 % of the run, beyond a few hundredths of a mV; the time
  points fall by 15 % but the CPU by 5.5 %: the steps cut after the clocks' and the driver's breakpoints and
  through each decision stay.

## Wires doubled: the slicer-latch-mux at ss

### hold_latch: the held bit missed its hold window at ss with wires doubled
- What failed: spath at ss, wscale 2 (`signoff sim build/src/sp.toml spath --corner ss --at wscale=2`, a private
  configuration with the spath bench alone, 2026-12-22): check_fails 27, of them 22 held bits 1 that were still
  rising (q 0.47–0.51 V against 0.53) 15 ps after their latch closed, and 5 mux outputs that missed one UI;
  clk_to_y_ps 43.77, setup_ps 9.61.
- Cause: the hold latch's 6-fin output buffer into the held bit's 3.4 fF of h2_ser and demux4, the other mux's
  select and the doubled wires: q reached 80 % of the rail about 25 ps after n2 switched (the mode-0 transient
  of that run's deck, with the latch's n1 and n2 saved).
- Fix tried: output buffer pmos 6 → 12, nmos 6 → 8, forward inverter 3 → 4 fins each. On that transient alone
  the held-bit check (evaluated outside the bench) went from 18 misses (worst −58 mV) to 0 (worst +71 mV); pmos
  10 alone left 2 falling bits (−15 mV); the sr_latch's pull-ups 3 → 4 made it worse (17 misses).
- The bench's own run with this latch (`signoff sim build/src/sp.toml spath --corner ss|tt`, with the wscale 2
  runs, 2026-12-22): at ss wscale 2 check_fails 6 (from 27), so still no delay_ps; at wscale 1 loop_delay 41.07 ps
  at ss (39.90 before) and 29.43 at tt (28.48 before): the larger buffer loads the latch's own n2 and slows the
  loop at wscale 1. Not taken (the issue asks no row at wscale 1 weakened); spice/hold_latch.sp stays as it was.
  The first of three attempts on loop-wire2x of this issue.
## The datasheet before the rewrite of 2026-12-22: earlier runs and what was tried

The datasheet now holds the figures of one run (the CI run of 57cee57, tables written by doc/figures.py). Its
earlier text, with the figures of older runs, the trims and forms tried and the unit decks, moved here as it
stood (commit e18e893), each figure still naming its run. Section headings are one level down.

### Lane (sign-off bench `lane`, the CI run of 57cee57, 2026-12-22)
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

### Channel (sign-off bench `channel`, tt, 2026-12-19)
Board trace: two uncoupled 50 Ω legs, 16 RLGC cells of two 8 ps sections (256 ps), skin R–L and dielectric
R–C branches in every cell; 150 fF pad and ESD capacitance at each end (`channel`). Loss at 8 GHz 16.251 dB
(trace alone), 16.50 dB with the pads; transient pulse against the IFFT of S21: 0.085 %. Single-bit pulse
(900 mVppd driver): peak 173.2 mV, h−1 31.5, h1 79.3, h2 31.1, h3 19.0 mV. Plot: `plots/channel_loss.png`.

### Front end (bench `ctle`, the CI run of fd18fa0, 2026-12-20)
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

### Slicer path (bench `spath`, the CI run of d16aace, 2026-12-21; aperture from the model's runs in it; unit decks bench/unit/sa_delay, sa_trim, sa_power, held_cin)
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

### Threshold DAC (spice/tdac.sp, ×5; bench `threshold`, private runs of 2026-12-20: `signoff sim` on a configuration holding that bench alone, the same deck as sign-off's)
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

### Offset (sign-off bench `offset`, bench/offset.py; the CI run of 57cee57, 2026-12-22; that of f0bf614 before the trim's far ends were set)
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

### Crossed corners (each block's shortest bench once, outside CI; a private configuration defining the crossings as corners, on the tree of dfb0539, 2026-12-20)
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

### Clocked blocks (unit decks bench/unit/dig_*.sp, 2026-12-19)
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

### Model (model/, sign-off bench `model`, the CI run of fd18fa0, 2026-12-20)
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

### Logic (rtl/, sign-off bench `logic`)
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

### Logic layout (flow/: OpenROAD-flow-scripts on asap7, the sign-off bench `flow`)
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
## Wires doubled: the slicer-latch-mux at ss (loop-wire2x, open)

### sr_latch: the selected bit rises too slowly into the mux and the hold latch at ss with wires doubled
- What failed: spath at ss, wscale 2 (tree of e18e893): check_fails 27 of 181, no delay_ps; clk_to_y 43.77 ps, setup
  9.61 ps (`signoff sim build/p/sp.toml spath --corner ss --at wscale=2`, a private configuration with the spath
  bench alone, 2026-12-22). Every failure is a rising held bit (q between 0.47 and 0.51 V against 0.532 V, 80 % of
  the rail, at the start of its hold) or a rising mux output late.
- Cause (waveforms of the same deck, k = 2, even phase on sel = 0): the -h1 strongarm's outn falls through
  mid-swing about 16 ps after cke; the sr_latch's q (dme) then takes about 30 ps to reach mid-swing, pulled up by
  its 3-fin pmos (gate on the slowly falling outn, against the 1-fin keeper nmos until qb falls) through the mux's
  pass gate into the hold latch's 4+4-fin input gate and n1; the held bit crosses 80 % about 2 ps after its hold
  window opens. Falling bits, pulled down by nmos, pass.
- Attempt 1: the four keepers rvt in place of slvt (weaker, so the set and reset fight less): check_fails 31,
  clk_to_y 43.54 ps, setup 9.88 ps. No help.
- Attempt 2: as 1, with the set and reset pull-ups (Nqu, Nbu) 4 fins in place of 3: check_fails 16, clk_to_y
  42.08 ps, setup 9.76 ps. Better, not met; not taken into spice/ (wscale 1 not rerun, and the larger pull-ups load
  the strongarm's outputs and the latch's memory, pending latch-memory).
- Next: buffer the sr_latch's output (an inverter from qb) so the latch's q carries only its own node, or a
  stronger set pull-up with the balance pmos resized; both timed at wscale 1 and 2.
- Shown by: `signoff sim build/p/vN.toml spath --corner ss --at wscale=2` with copies of spice/ under build/p/vN
  (2026-12-22).

## The lane's code ports (issue "The lane ties every slicer's offset trim and the path-offset DAC to code 0")

### rx_lane: the trims and the path code were tied inside the lane
- What failed: spice/rx_slice.sp tied t0..t5 of both strongarms, spice/rx_lane.sp those of the error strongarm
  and the summer's o0..o6 to vss, and neither had a port for them: rx_logic's tr_ep, tr_em, tr_op, tr_om, tr_er
  and po reached nothing, so on a chip built from rx_lane the trim's reach was 0 mV against the specification's
  ±50 mV.
- Cause: the lane bench ran nominal devices with the trims and the path code at 0, and the offset bench drives
  the strongarms and the summer that it instantiates itself: no bench sent a code through rx_lane's ports.
- Shown by: bench ports (bench/ports.py, row trim_reach_lane ≥ 50 mV at ss and ff) on the netlists of 5007ebc:
  reach_mv −0.509 mV at ss, −0.62 mV at ff (every trip within 0.6 mV of code 0's; `signoff sim
  build/ports/ports.toml ports --corner C`, a private configuration with the bench and the row, 2026-12-23);
  tests/test_netlists.py's check listed the 37 pins (30 trim bits, 7 path bits) as reaching vss.
- Fix: rx_slice takes tp0..tp5 and tm0..tm5, rx_lane tr_ep0..5, tr_em0..5, tr_op0..5, tr_om0..5, tr_er0..5 and
  po0..6 after th_er7; bench/lane.py drives them from rx_logic's codes and reads each speculative slicer's
  threshold at its code plus the strongarm's trip at its trim code (the model's trim table); the model's
  superposition adds the path DAC's output at the calibrated code. After: reach_mv 139.60 mV at ss, 112.23 mV at
  ff; path codes −63 / +63 move the summer's output by +115.2 / −114.5 mV at ss, +129.3 / −128.6 mV at ff (the same
  command, 2026-12-23). The lane at tt on rx_logic's codes (all trims and the path code 0) gave the figures of the
  CI run of 57cee57: 0 errors in 512 bits, margin 54.50 mV, energy 0.2950 pJ/bit, agree_pct 1.56; at 20 Gb/s 0
  errors, 32.76 mV; with the wires doubled 0 errors, 52.47 mV (`signoff sim build/lanecfg/lane.toml lane --corner
  tt`, 2026-12-23).
- Seen, not traced: through the lane the trim reaches 10 to 13 % further than row trim_range's nominal slicer
  (127 at ss, 99 mV at ff): that slicer decides single strobes at the summer's balanced common mode, where here it
  runs under the clock and the summer's output common mode at its ±31 trips lies 16 mV below balance (0.460 against
  0.476 V, ss). At ff the odd slicers reach 121.8 mV against the even ones' 112.3 (at ss 139.7 against 140.9); cko
  drives one strongarm fewer than cke.

### rx_lane: its supply past the 100th node of the instance line
- What failed: with the 37 ports, rx_lane has 114; in the ports bench every block of the lane sat unpowered (the
  summer's outputs at 2.7 µV, the supply's current 1.3 nA) and the search found no trip within ±0.8 V.
- Cause: ngspice 45 writes a node that stands past an instance line's 100th node as {name} where a .param has
  that name; rx_lane's vdd is its 113th port and every header sets .param vdd, so the blocks' supply became a net
  of its own. A scratch subcircuit shows the limit: with 98 ports before vdd and vss its resistor draws 1 mA, with
  99 none; a supply net named vsup draws 1 mA at 110 (ngspice 45 in batch, 2026-12-23).
- Fix: the lane decks name the supply net vsup (bench/lane.py, SUPPLY; bench/ports.py takes it);
  tests/test_ports.py holds both instance lines to no parameter past their 100th node, with the old name planted.

### ports: a slicer's decisions near its trip moved with the decisions before it
- What failed: the first mended run at ss stopped: "decisions not monotonic in u (0 at 0.2437 V, 1 at 0.2250 V)"
  at trim +31, the even +h1 slicer.
- Cause: its 1 at 0.2250 V followed 1s, its 0 at 0.2437 V a 0; within about 2 mV of its trip a slicer's decision
  follows its latch's state and its neighbours' kicks on the summer's output (pending latch-memory: 1.06 mV at ss
  on the strongarm with its sr_latch alone).
- Fix: a decision against the bisection's bracket ends that slicer's search, and its trip is the middle of its
  0s and 1s by the summer's output at their sampling instants, which may overlap by up to 5 mV (SPREAD_MAX). The
  same run then gave the figures above (the brackets 0.1 to 0.9 mV wide, none overlapping).
