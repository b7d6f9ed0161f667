ctle: both CTLE stages in cascade, loaded by the summer as in the lane; ac peaking, the front end's DC linearity and the h2 tap
* Figures (ac, code 15; H = differential output of stage 2 over differential input of stage 1, the stages
* loaded as in the lane: stage 2 drives the summer, the summer drives five StrongARMs):
*   peaking_db = |H(8 GHz)| over |H(DC)| in dB, gain_dc_db, gain_8g_db.
* Figures (DC transfer, the row compress_pct, DR12): the far-end driver's long run, x = +-1 (+-450 mV a leg open
* circuit behind 50 ohm: 900 mVppd into a matched 100 ohm load; the trace's small DC resistance neglected, the
* conservative side) into
* rx_term at the corner's rscale, swept from -2.4 to 2.4 at codes 15, 8 and 0, the h2 tap at code 0; y the
* summer's differential output (loaded by the five StrongARMs):
*   compress_cNN_pct = 1 - (y(x) - y(0))/(g_small*x) at x = +1 and -1, the worse, g_small the slope at 0
*     (negative: the long run is expanded, not compressed);
*   compress_pct: the worse of codes 15 and 0 (code 8 is printed as a check of a middle code);
*   summer_long_run_cNN_mv = y(+1) - y(0); summer_lin_range_cNN_mv: the largest |y - y(0)| within the sweep
*     where the compression is still <= 10 %, the smaller of the two signs;
* Figures (h2 tap, DR13; DC operating points, main input balanced, hp/hn held both ways): V_h2 = the
* differential output's move from tap code 0, signed so that the tap subtracts V_h2*d(k-2):
*   h2_lsb_pos_mv, h2_lsb_neg_mv: V_h2 at code 1 with d(k-2) = +1 (hp high) and -1 (hn high);
*   h2_full_pos_mv, h2_full_neg_mv: the same at code 63.
* "DC" is 100 kHz: far below every pole and zero of the path (the lowest, the CTLE zero, is near 1.5 GHz).
* The source and pads are the board's elements: no corner scaling.
* The circuit (sources, pads, front end, the StrongARM loads): bench/front_end.sp, shared with bench
* headroom, whose two full-swing transients were this deck's (the row tail_headroom).
.include bench/front_end.sp

* Only what the measures below read is kept (the figures do not depend on what is saved; the CPU does).
.save v(i1p) v(i1n) v(o2p) v(o2n) v(sp) v(sn) v(ddc) v(vdd)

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
* the supply, for the codes' high level
reset
op
rusage time
let vdv = v(vdd)
set vdv = "$&vdv"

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
