h2_aperture: the slicer's 50 % point with and without an h2 step 15 ps after the clock edge (DR10)
* Unit deck (signoff form). The lane's analog path as built: bias, rx_term, ctle_stage x2 (code 15),
* summer (h2 code 63, full scale) into one strongarm (trim code 0) and its sr_latch, clocked through a
* clk_buf from the ideal ck0 (rail to rail, {gbps}/2 GHz, 10 ps edges, mid-swing rising at 100 ps), loaded
* as in bench/aperture.sp (Cx: the other cke loads). Pads at 0.55 V (vcm) +- apad/2 each, stepping from
* -apad to +apad differential (1 ps ramp) at time tstep; the bias reference 0.30 V; the thresholds at the
* summer's output common mode (an operating point first, pads at balance), as in the lane.
* The summer's tap inputs hp / hn are ideal CMOS sources: hp low, hn high (the tap adds T to the data's
* 1 side) and, in the runs with the h2 step, hp rising / hn falling (0-100 % in 10 ps) from the cke
* mid-swing + 15 ps on: the earliest the plan lets h2_ser move (h2_ser starts 16.1 ps after cke at ff),
* against the data's 1 (to -T). The threshold thp - thn is set to T, the summer's differential output
* with the pads at balance (the first operating point), so before the step the slicer sees the data
* alone, as it sees data less the expected ISI in the lane; the tap's full-scale T (~70 mV) may exceed
* the data's own level at ss. Before the step instant the two cases are the same circuit, so the
* difference of their 50 % points is what the tap's move does inside the slicer's aperture.
* 50 % point: the step time at which the decision turns from 1 (step early) to 0 (late), by bisection
* (12 steps over 130 ps, about 0.03 ps) after checking that the two ends decide 1 and 0, as in
* bench/aperture.sp; times are given from the ideal ck0's mid-swing and include the front end's delay.
* Figures: h2ap_t50_ps (no h2 step), h2ap_t50_step_ps (with it), h2ap_shift_ps (with less without),
* h2ap_step_at_ps (the h2 step's start from the ideal ck0), h2ap_data_mv (the summer's differential
* output at 148 ps after an early step, no h2 step, less T), h2ap_tap_mv (the change the h2 step makes
* there, -2T), h2ap_thr_mv (T), cm_v, and h2ap_fails (a search that does not bracket, or no operating point; must be 0).
.param apad=0 tstep=0 cmv=0.55 thr=0 th2=115p h2on=0
* 1 Gohm from every node to ground, as the lane deck has (the strongarm's operating point at ff)
.options rshunt=1e9
Vdd vdd 0 {vdd}
Vvcm vcm 0 0.55
Viref irefs 0 0.30
Riref irefs iref {1k*rscale}
Vpp padp 0 pwl(0 {0.55-apad/2} {tstep} {0.55-apad/2} {tstep+1p} {0.55+apad/2})
Vpn padn 0 pwl(0 {0.55+apad/2} {tstep} {0.55+apad/2} {tstep+1p} {0.55-apad/2})
Xterm padp padn tp tn vcm 0 vdd 0 rx_term
Xctle1 tp tn c1p c1n vdd vdd vdd vdd vbn_c1 vdd 0 ctle_stage
Xctle2 c1p c1n c2p c2n vdd vdd vdd vdd vbn_c2 vdd 0 ctle_stage
Xsum c2p c2n hp hn sp sn vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbn_s vdd 0 summer
Xbias iref vbn_c1 vbn_c2 vbn_s vdd 0 bias
Vhp hp 0 pwl(0 0 {th2} 0 {th2+10p} {h2on*vdd})
Vhn hn 0 pwl(0 {vdd} {th2} {vdd} {th2+10p} {vdd-h2on*vdd})
Vck0 ck0 0 pulse(0 {vdd} 95p 10p 10p {1/gbps*1n-10p} {2/gbps*1n})
Xbuf ck0 clk vdd 0 clk_buf
Cx clk 0 {(2.6f+0.6f*wscale)*cscale}
Vthp thp 0 {cmv+thr/2}
Vthn thn 0 {cmv-thr/2}
Xsa sp sn thp thn 0 0 0 0 0 0 clk outp outn vdd 0 strongarm
Xsr outn outp q qb vdd 0 sr_latch
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
.ic v(q)=0 v(qb)={vdd}
.control
set fails = 0
* the h2 step's start after the cke mid-swing (the plan: h2_ser moves >= 15 ps after it)
set h2d = 15e-12
* the pads' step, differential (each pad moves by half of it about 0.55 V)
set apads = 0.2
* the summer's output common mode and the static tap T with the pads at balance (apad = 0)
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 1
  echo "the operating point failed: no common mode"
  set fails = 1
  set cms = 0.55
  set thrs = 0
else
  let cmx = (v(sp) + v(sn))/2
  set cms = "$&cmx"
  echo "cm_v = $cms"
  let thx = v(sp) - v(sn)
  set thrs = "$&thx"
  let x = thx*1000
  echo "h2ap_thr_mv = $&x"
end
alterparam cmv = $cms
alterparam thr = $thrs
alterparam apad = $apads
* early step, no h2 step: the buffered clock's edge, the data level, and the decision 1
alterparam tstep = 20p
alterparam h2on = 0
reset
tran 0.25p 150p
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran tck when v(ck0)=$vhs rise=1
meas tran tclk when v(clk)=$vhs rise=1
meas tran qe find v(q) at=148p
meas tran de find v(sp) at=148p
meas tran dn find v(sn) at=148p
let dmv = (de - dn - $thrs)*1000
set dmvs = "$&dmv"
let t2 = tclk + $h2d
set t2s = "$&t2"
set tcks = "$&tck"
let x = (t2 - tck)*1e12
echo "h2ap_step_at_ps = $&x"
echo "h2ap_data_mv = $dmvs"
if qe < $vhs
  echo "an early step does not decide 1"
  set fails = 1
end
alterparam th2 = $t2s
* the same with the h2 step: the tap's size at the summer's output
alterparam h2on = 1
reset
tran 0.25p 150p
meas tran de find v(sp) at=148p
meas tran dn find v(sn) at=148p
let x = (de - dn - $thrs)*1000 - $dmvs
echo "h2ap_tap_mv = $&x"
* the two searches: h2on = 0, then 1
foreach hon 0 1
  alterparam h2on = $hon
  set lo = 20e-12
  set hi = 150e-12
  set bad = 0
  alterparam tstep = $lo
  reset
  tran 0.25p 150p
  meas tran qlo find v(q) at=148p
  if qlo < $vhs
    set bad = 1
  end
  alterparam tstep = $hi
  reset
  tran 0.25p 150p
  meas tran qhi find v(q) at=148p
  if qhi > $vhs
    set bad = 1
  end
  if $bad = 0
    repeat 12
      let mid = ($lo + $hi)/2
      set midv = "$&mid"
      alterparam tstep = $midv
      reset
      tran 0.25p 150p
      meas tran qm find v(q) at=148p
      if qm > $vhs
        set lo = "$midv"
      else
        set hi = "$midv"
      end
    end
    let t50 = (($lo + $hi)/2 - $tcks)*1e12
    set t50_$hon = "$&t50"
  else
    echo "the step search does not bracket at h2on = $hon"
    set fails = 1
  end
end
if $fails = 0
  echo "h2ap_t50_ps = $t50_0"
  echo "h2ap_t50_step_ps = $t50_1"
  let x = $t50_1 - $t50_0
  echo "h2ap_shift_ps = $&x"
end
echo "h2ap_fails = $fails"
.endc
.end
