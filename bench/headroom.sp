headroom: the front end at full swing; the least drain voltage of every CML tail in a transient with long runs on the pads
* Figures (tran; the headroom rule of the plan's "Voltage budget": every CML tail keeps Vds >= 80 mV at the
* signal's peak): the far-end driver (900 mVppd into a matched 100 ohm load: +-450 mV a leg open circuit
* behind 50 ohm, 20 ps edges) into rx_term through a stand-in for the trace that keeps its full DC level (one
* pole at 1.28 GHz: 16 dB at 8 GHz, so
* the edges are as slow as the trace makes them and the CTLE's overshoot is the lane's), with 150 fF pads;
* long runs of 10 bits put +-225 mV a side on the pads at 50 ohm (+-245 mV at R+20 %), more than the
* trace's +-218 mV and the review's +-200 mV. Run at the corner being run, at code 15 and again at code 0
* (the least peaking; the DC gain is the same at every code):
*   tail_vds_s1_mv, tail_vds_s2_mv, tail_vds_sum_mv: the least drain voltage of the stage's tails (the
*     summer's main tails and its h2 tap tails) over both runs; tail_vds_min_mv: the worst of all;
*   pad_peak_mv: largest excursion of a pad from the 0.55 V CM; summer_out_peak_c15_mv, _c0_mv: largest
*     differential summer output (the h2 tap at code 32 toggling included).
* The DC range that these peaks are held against (DR12: summer_lin_range_c15_mv and _c0_mv, where the
* compression reaches 10 %) is bench ctle's; its figure less summer_out_peak here is the review's remainder.
* The stand-in, source and pads are the board's elements: no corner scaling. (The project's trace,
* bench/channel_trace.sp, makes this deck about eight times slower for the same peaks.)
* The circuit: bench/front_end.sp, as bench ctle drives it.
.include bench/front_end.sp

* Only what the measures below read is kept (the figures do not depend on what is saved; the CPU does).
.save v(padp) v(sp) v(sn) v(xs1.sp) v(xs1.sn) v(xs2.sp) v(xs2.sn)
+ v(xsum.mp) v(xsum.mn) v(xsum.t0) v(xsum.t5)

.control
set noaskquit
* code 15 (the front end's sources as bench/front_end.sp sets them)
tran 0.8p 2.75n
rusage time
let tlast = time[length(time)-1]
if tlast < 2.749e-9
  echo "headroom: the transient stopped early; the run is void"
  let void = tran_ended_early_vector
end
meas tran a1p min v(xs1.sp) from=0.2n to=2.75n
meas tran a1n min v(xs1.sn) from=0.2n to=2.75n
meas tran a2p min v(xs2.sp) from=0.2n to=2.75n
meas tran a2n min v(xs2.sn) from=0.2n to=2.75n
meas tran a3p min v(xsum.mp) from=0.2n to=2.75n
meas tran a3n min v(xsum.mn) from=0.2n to=2.75n
meas tran a30 min v(xsum.t0) from=0.2n to=2.75n
meas tran a35 min v(xsum.t5) from=0.2n to=2.75n
let xpk = abs(v(padp)-0.55)
let xout = abs(v(sp)-v(sn))
meas tran apk max xpk from=0.2n to=2.75n
meas tran aout max xout from=0.2n to=2.75n
set sa = ( $&a1p $&a1n $&a2p $&a2n $&a3p $&a3n $&a30 $&a35 )
let pk = 1000*apk
let o15 = 1000*aout
echo "pad_peak_mv = $&pk"
echo "summer_out_peak_c15_mv = $&o15"
* reset before each later analysis: ngspice's "Total analysis time" counts from the last reset, so each
* rusage line is one analysis's CPU time and the CPU ledger (bench/cpu_ledger.py) can add them
reset
alter vcode dc=0
alter vcode3 dc=0
tran 0.8p 2.75n
rusage time
let tlast = time[length(time)-1]
if tlast < 2.749e-9
  echo "headroom: the transient stopped early; the run is void"
  let void = tran_ended_early_vector
end
meas tran b1p min v(xs1.sp) from=0.2n to=2.75n
meas tran b1n min v(xs1.sn) from=0.2n to=2.75n
meas tran b2p min v(xs2.sp) from=0.2n to=2.75n
meas tran b2n min v(xs2.sn) from=0.2n to=2.75n
meas tran b3p min v(xsum.mp) from=0.2n to=2.75n
meas tran b3n min v(xsum.mn) from=0.2n to=2.75n
meas tran b30 min v(xsum.t0) from=0.2n to=2.75n
meas tran b35 min v(xsum.t5) from=0.2n to=2.75n
let yout = abs(v(sp)-v(sn))
meas tran bout max yout from=0.2n to=2.75n
set sb = ( $&b1p $&b1n $&b2p $&b2n $&b3p $&b3n $&b30 $&b35 )
compose w1 values $sa[1] $sa[2] $sb[1] $sb[2]
compose w2 values $sa[3] $sa[4] $sb[3] $sb[4]
compose w3 values $sa[5] $sa[6] $sa[7] $sa[8] $sb[5] $sb[6] $sb[7] $sb[8]
let v1 = 1000*vecmin(w1)
let v2 = 1000*vecmin(w2)
let v3 = 1000*vecmin(w3)
compose w4 values $&v1 $&v2 $&v3
let vmin = vecmin(w4)
let o0 = 1000*bout
echo "tail_vds_s1_mv = $&v1"
echo "tail_vds_s2_mv = $&v2"
echo "tail_vds_sum_mv = $&v3"
echo "tail_vds_min_mv = $&vmin"
echo "summer_out_peak_c0_mv = $&o0"

.endc
.end
