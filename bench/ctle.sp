ctle: both CTLE stages in cascade, loaded by the summer as in the lane; ac peaking, the full-swing headroom test, the front end's DC linearity and the h2 tap
* Figures (ac, code 15; H = differential output of stage 2 over differential input of stage 1, the stages
* loaded as in the lane: stage 2 drives the summer, the summer drives five StrongARMs):
*   peaking_db = |H(8 GHz)| over |H(DC)| in dB, gain_dc_db, gain_8g_db.
* Figures (tran; the headroom rule of the plan's "Voltage budget": every CML tail keeps Vds >= 80 mV at the
* signal's peak): the far-end driver (900 mVppd: +-450 mV a leg behind 50 ohm, 20 ps edges) into rx_term
* through a stand-in for the trace that keeps its full DC level (one pole at 1.28 GHz: 16 dB at 8 GHz, so
* the edges are as slow as the trace makes them and the CTLE's overshoot is the lane's), with 150 fF pads;
* long runs of 10 bits put +-225 mV a side on the pads at 50 ohm (+-245 mV at R+20 %), more than the
* trace's +-218 mV and the review's +-200 mV. Run at the corner being run, at code 15 and again at code 0
* (the least peaking; the DC gain is the same at every code):
*   tail_vds_s1_mv, tail_vds_s2_mv, tail_vds_sum_mv: the least drain voltage of the stage's tails (the
*     summer's main tails and its h2 tap tails) over both runs; tail_vds_min_mv: the worst of all;
*   pad_peak_mv: largest excursion of a pad from the 0.55 V CM; summer_out_peak_c15_mv, _c0_mv: largest
*     differential summer output (the h2 tap at code 32 toggling included).
* Figures (DC transfer, the row compress_pct, DR12): the same driver's long run, x = +-1 (+-450 mV a leg open
* circuit behind 50 ohm: 900 mVppd; the trace's small DC resistance neglected, the conservative side) into
* rx_term at the corner's rscale, swept from -2.4 to 2.4 at codes 15, 8 and 0, the h2 tap at code 0; y the
* summer's differential output (loaded by the five StrongARMs):
*   compress_cNN_pct = 1 - (y(x) - y(0))/(g_small*x) at x = +1 and -1, the worse, g_small the slope at 0
*     (negative: the long run is expanded, not compressed);
*   compress_pct: the worse of codes 15 and 0 (code 8 is printed as a check of a middle code);
*   summer_long_run_cNN_mv = y(+1) - y(0); summer_lin_range_cNN_mv: the largest |y - y(0)| within the sweep
*     where the compression is still <= 10 %, the smaller of the two signs;
*   peak_in_range_c15_mv, _c0_mv = summer_lin_range less the transient's summer_out_peak at that code:
*     negative when the full-swing run's peaks leave the DC range where compression is <= 10 %. The sweep
*     reaches +-2.4 so that the compression, not the sweep's end, sets that range: with the front end's DC
*     gain of 2026-12-20 (about 0.5 a CTLE stage) a sweep to +-1.6 ended near 130 mV at tt, short of it.
* Figures (h2 tap, DR13; DC operating points, main input balanced, hp/hn held both ways): V_h2 = the
* differential output's move from tap code 0, signed so that the tap subtracts V_h2*d(k-2):
*   h2_lsb_pos_mv, h2_lsb_neg_mv: V_h2 at code 1 with d(k-2) = +1 (hp high) and -1 (hn high);
*   h2_full_pos_mv, h2_full_neg_mv: the same at code 63.
* "DC" is 100 kHz: far below every pole and zero of the path (the lowest, the CTLE zero, is near 1.5 GHz).
* The stand-in, source and pads are the board's elements: no corner scaling. (The project's trace,
* bench/channel_trace.sp, makes this deck about eight times slower for the same peaks.)

Vdd vdd 0 {vdd}
* Bias reference: a voltage, 0.30 V, constant over corners (see spice/bias.sp).
Vref iref 0 0.30
* CTLE code: bits 0-2 on code, bit 3 on code3. Code 15 for the ac and the first tran, code 0 for the second
* tran; the DC transfer runs at codes 15, 8 and 0.
Vcode code 0 {vdd}
Vcode3 code3 0 {vdd}
* Summer: h2 code 32 (h5 only); hp/hn toggle as d(k-2) of the driven data, 15 ps after each bit boundary
* at the driver (the tap only needs to move as in the lane; its timing at the summer does not matter here).
* Vhs (0 V in the ac and tran) holds hp high for the tap's operating points; h0..h4 are 0 except there.
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 {vdd}
Ehn hn 0 vdd hp 1
Ehp hp 0 hpx 0 {vdd}
Vhs hpx hpd 0
Vhpd hpd 0 PWL(
+ 0.0p 0 1065.0p 0 1075.0p 1 1690.0p 1 1700.0p 0 1752.5p 0 1762.5p 1 1815.0p 1 1825.0p 0 1877.5p 0
+ 1887.5p 1 2190.0p 1 2200.0p 0 2252.5p 0 2262.5p 1 2502.5p 1 2512.5p 0 )

* Data in units of +-1 (edges 20 ps, the far-end driver's), balanced until 0.3 ns so the ac sees balance.
Vdat dat 0 PWL(
+ 0.0p 0 280.0p 0 300.0p 0 320.0p -1 925.0p -1 945.0p 1 1550.0p 1 1570.0p -1 1612.5p -1 1632.5p 1
+ 1675.0p 1 1695.0p -1 1737.5p -1 1757.5p 1 2050.0p 1 2070.0p -1 2112.5p -1 2132.5p 1 2362.5p 1
+ 2382.5p -1 3050.0p -1 )
* Trace stand-in: one pole at 1.28 GHz (1 kohm, 124 fF) on the data, which an ideal source then drives.
Rch dat datf 1k
Cch datf 0 124f
* Far-end driver: 0.55 V CM, +-0.45 V a leg open-circuit behind 50 ohm a leg (900 mVppd). Vdc (0 V in the
* ac and tran) is the DC transfer's long run, in the same units as the data (+-1 = the driver's full swing).
Vdc ddc 0 0
Bsp srcp 0 V = 0.55 + 0.45*(v(datf) + v(ddc))
Bsn srcn 0 V = 0.55 - 0.45*(v(datf) + v(ddc))
Vacp srcp acp dc 0 ac 0.5
Vacn srcn acn dc 0 ac 0.5 180
Rsp acp padp 50
Rsn acn padn 50
* Pad and ESD capacitance at the receiver end of the trace.
Cpp padp 0 150f
Cpn padn 0 150f
Vvcm vcm 0 0.55
Vcal cal 0 0

xb iref vbn1 vbn2 vbns vdd 0 bias
xt padp padn i1p i1n vcm cal vdd 0 rx_term
xs1 i1p i1n o1p o1n code code code code3 vbn1 vdd 0 ctle_stage
xs2 o1p o1n o2p o2n code code code code3 vbn2 vdd 0 ctle_stage
xsum o2p o2n hp hn sp sn h0 h1 h2 h3 h4 h5 0 0 0 0 0 0 0 vbns vdd 0 summer
* The summer drives five StrongARMs as in the lane (clock held low: precharged, trims at code 0,
* thresholds at the summer's output CM).
Vth th 0 0.5
xsa1 sp sn th th 0 0 0 0 0 0 0 sa1p sa1n vdd 0 strongarm
xsa2 sp sn th th 0 0 0 0 0 0 0 sa2p sa2n vdd 0 strongarm
xsa3 sp sn th th 0 0 0 0 0 0 0 sa3p sa3n vdd 0 strongarm
xsa4 sp sn th th 0 0 0 0 0 0 0 sa4p sa4n vdd 0 strongarm
xsa5 sp sn th th 0 0 0 0 0 0 0 sa5p sa5n vdd 0 strongarm

* Convergence aid: 10 Gohm from every node to ground. The StrongARM loads at trim code 0 leave nodes
* between two off devices (their trim decode's stacks), on which the operating point can fail (seen at
* ff and, with five instances, at tt); 10 Gohm is negligible beside every node of the front end (< 1 Mohm).
.option rshunt=1e10

* Only what the measures below read is kept (the figures do not depend on what is saved; the CPU does).
.save v(i1p) v(i1n) v(o2p) v(o2n) v(padp) v(sp) v(sn) v(xs1.sp) v(xs1.sn) v(xs2.sp) v(xs2.sn)
+ v(xsum.mp) v(xsum.mn) v(xsum.t0) v(xsum.t5) v(ddc) v(vdd)

.control
set noaskquit
ac dec 40 1e5 40e9
rusage time
let hdb = db((v(o2p)-v(o2n))/(v(i1p)-v(i1n)))
meas ac m_gdc find hdb at=1e5
meas ac m_g8 find hdb at=8e9
let m_pk = m_g8 - m_gdc
echo "peaking_db = $&m_pk"
echo "gain_dc_db = $&m_gdc"
echo "gain_8g_db = $&m_g8"

* reset before each later analysis: ngspice's "Total analysis time" counts from the last reset, so each
* rusage line is one analysis's CPU time and the CPU ledger (bench/cpu_ledger.py) can add them
reset
tran 0.8p 2.75n
rusage time
let tlast = time[length(time)-1]
if tlast < 2.749e-9
  echo "ctle: the transient stopped early; the run is void"
  let void = tran_ended_early_vector
end
let vdv = vecmax(v(vdd))
set vdv = "$&vdv"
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
set pk15 = "$&o15"
reset
alter vcode dc=0
alter vcode3 dc=0
tran 0.8p 2.75n
rusage time
let tlast = time[length(time)-1]
if tlast < 2.749e-9
  echo "ctle: the transient stopped early; the run is void"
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
set pk0 = "$&o0"

* --- DC transfer: the row compress_pct (definition in the header), the h2 tap off (code 0) ---
set cmpl = ( )
set rngl = ( )
foreach c 15 8 0
  reset
  alter vh5 dc=0
  if $c = 15
    alter vcode dc=$vdv
    alter vcode3 dc=$vdv
  end
  if $c = 8
    alter vcode dc=0
    alter vcode3 dc=$vdv
  end
  if $c = 0
    alter vcode dc=0
    alter vcode3 dc=0
  end
  dc vdc -2.4 2.4 0.01
  rusage time
  let xx = v(ddc)
  if length(xx) < 481
    echo "ctle: the DC transfer at code $c stopped early; the run is void"
    let void = dc_sweep_ended_early_vector
  end
  let yy = v(sp)-v(sn)
  let gg = deriv(yy)/deriv(xx)
  let y0 = yy[240]
  let g0 = gg[240]
  let cp = 1 - (yy - y0)/(g0*xx + 1e-12*(xx eq 0))
  let yp1 = yy[340] - y0
  let yn1 = yy[140] - y0
  let cpos = 100*(1 - yp1/g0)
  let cneg = 100*(1 + yn1/g0)
  let cw = cpos*(cpos ge cneg) + cneg*(cneg gt cpos)
  let rp = vecmax((cp le 0.1)*(xx gt 0.05)*(yy - y0))
  let rn = vecmax((cp le 0.1)*(xx lt -0.05)*(y0 - yy))
  let rr = 1000*(rp*(rp le rn) + rn*(rn lt rp))
  let y1m = 1000*yp1
  echo "compress_c{$c}_pct = $&cw"
  echo "summer_long_run_c{$c}_mv = $&y1m"
  echo "summer_lin_range_c{$c}_mv = $&rr"
  set cmpl = ( $cmpl $&cw )
  set rngl = ( $rngl $&rr )
end
* the worse of codes 15 and 0, compared as numbers (compose would read "-2.9 -3.7" as one difference)
let cm15 = $cmpl[1]
let cm0 = $cmpl[3]
let cmax = cm15*(cm15 ge cm0) + cm0*(cm0 gt cm15)
echo "compress_pct = $&cmax"
let rg15 = $rngl[1]
let rg0 = $rngl[3]
let m15 = rg15 - $pk15
let m0 = rg0 - $pk0
echo "peak_in_range_c15_mv = $&m15"
echo "peak_in_range_c0_mv = $&m0"

* --- h2 tap: operating points, main input balanced, hp/hn held both ways, codes 0, 1 and 63 ---
set hvals = ( )
foreach hc 0 1 63
  foreach hs 1 0
    reset
    alter vh5 dc=0
    if $hc = 1
      alter vh0 dc=$vdv
    end
    if $hc = 63
      alter vh0 dc=$vdv
      alter vh1 dc=$vdv
      alter vh2 dc=$vdv
      alter vh3 dc=$vdv
      alter vh4 dc=$vdv
      alter vh5 dc=$vdv
    end
    alter vhs dc=$hs
    op
    rusage time
    let vdo = v(sp)-v(sn)
    set hvals = ( $hvals $&vdo )
  end
end
let lp = -1000*($hvals[3] - $hvals[1])
let ln = 1000*($hvals[4] - $hvals[2])
let fp = -1000*($hvals[5] - $hvals[1])
let fn = 1000*($hvals[6] - $hvals[2])
echo "h2_lsb_pos_mv = $&lp"
echo "h2_lsb_neg_mv = $&ln"
echo "h2_full_pos_mv = $&fp"
echo "h2_full_neg_mv = $&fn"
.endc
.end
