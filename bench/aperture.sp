aperture: bench clock to the strongarm's effective sampling instant (DR2), and the clock buffer's delay
*
* The ideal ck0 (rail to rail, {gbps}/2 GHz, 10 ps edges, 0-100 %) passes a clk_buf to one strongarm
* (trim code 0) and its sr_latch (s <- outn, r <- outp). The clk_buf's other
* loads on cke in the lane stand as Cx: two more strongarm clk pins (1.55 fF of gates each with the trim's
* far-end pmos: bench/unit/sa_delay.sp's 1.70 fF at tt, its 0.15 fF wire in), the hold latch's and
* h2_ser's clocks (0.4 and 0.3 fF), with the four ports' wires (0.15 fF x wscale each).
* The differential input steps from -astep to +astep (1 ps ramp) at time tstep about its common mode cmv.
* A step well before the sampling instant gives decision 1 (q high after the edge), well after it
* decision 0, q read at 198 ps, in the precharge after the edge (the latch holds until the next edge at 220 ps;
* read at 148 ps, a latch not yet settled at ss with wires doubled read as no decision, and at ss_rlow moved the
* instant by 0.29 ps). The effective sampling instant is the step time at which the decision turns: a bisection on
* tstep (12 steps over 100 ps, about 0.025 ps), after checking that the two ends decide 1 and 0.
* aperture_ps = that instant less the ideal ck0's mid-swing (rising, at 100 ps); clkbuf_ps = the clk
* pin's mid-swing less the ideal ck0's. If the ends do not bracket, no aperture_ps is printed and
* aperture_fails = 1 says so. Each run starts from zero with the sr_latch at q = 0 (uic), 95 ps before
* the clock's first edge; the trim is at code 0, so its slow mid-point node plays no part.
* Common mode (DR16): the slicer's input and both thresholds sit at the summer's output common mode at
* this corner, as in the lane. A copy of the lane's front end (bias, rx_term, ctle_stage x2, summer; pads
* at the vcm potential of 0.55 V, the bias reference 0.30 V, as bench/lane.py drives them) on its own
* supply gives it: an operating point at CTLE code 0, then at code 15, h2 code 0, reads (v(sp) + v(sn))/2
* of the summer each time; cmv is set to the one at code 15 (printed as cm_v; cm_c0_v and
* cm_c15_less_c0_mv show how little the code moves it) before the transients. The CTLE code switches
* only resistors between the stage's two sources, which carry no current at balance, so the common mode is
* the same at every code (and at the logic's reset code, 8) while the front end is as built today.
* The deck holds two circuits chosen by the parameter fe (.if): the front end's copy alone for the
* operating points (fe = 1), the slicer alone for the transients (fe = 0), so the copy costs the
* transients nothing. A failed operating point or a common mode outside 0.3..0.7 V prints no cm_v and
* sets aperture_fails.
*
.param astep=10m tstep=0 cmv=0.55 fe=1 clo=0 chi=0
.if (fe == 1)
* the front end's copy, only in the operating points (fe = 1): supply, references, CTLE code ties
* (c2..c0 = clo, c3 = chi), h2 code 0 (hp low, hn high: the tap's pair carries no current at code 0)
Vddf vddf 0 {vdd}
Vvcmf vcmf 0 0.55
Virf irf 0 0.30
Vclo clo 0 {clo*vdd}
Vchi chi 0 {chi*vdd}
Xfbias irf vbn_c1 vbn_c2 vbn_s vddf 0 bias
Xfterm vcmf vcmf tp tn vcmf 0 vddf 0 rx_term
Xfct1 tp tn c1p c1n clo clo clo chi vbn_c1 vddf 0 ctle_stage
Xfct2 c1p c1n c2p c2n clo clo clo chi vbn_c2 vddf 0 ctle_stage
Xfsum c2p c2n 0 vddf sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn_s vddf 0 summer
.else
* the slicer, only in the transients (fe = 0)
Vdd vdd 0 {vdd}
Vck0 ck0 0 pulse(0 {vdd} 95p 10p 10p {1/gbps*1n-10p} {2/gbps*1n})
Xbuf ck0 clk vdd 0 clk_buf
Cx clk 0 {(3.8f+0.6f*wscale)*cscale}
Vcm cm 0 {cmv}
Vst vs 0 pwl(0 {-astep} {tstep} {-astep} {tstep+1p} {astep})
Ep inp cm vs 0 0.5
En inn cm vs 0 -0.5
Vth th 0 {cmv}
Xsa inp inn th th 0 0 0 0 0 0 clk outp outn vdd 0 strongarm
Xsr outn outp q qb vdd 0 sr_latch
* the sr_latch's output load in the lane: one pass gate of the sel_mux and its port wire
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
.ic v(q)=0 v(qb)={vdd}
.endif
.control
set lo = 60e-12
set hi = 160e-12
set bad = 0
* the summer's output common mode at CTLE codes 0 and 15 (the one used); a failed operating point
* makes no new plot, so each op must leave a plot other than the one before it
set cmok = 1
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set cmok = 0
end
set prevplot = "$curplot"
let cmx = (v(sp) + v(sn))/2
set cm0s = "$&cmx"
alterparam clo = 1
alterparam chi = 1
reset
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set cmok = 0
end
let cmx = (v(sp) + v(sn))/2
set cms = "$&cmx"
if $cmok = 0
  echo "an operating point of the front end failed: no common mode"
  set bad = 1
else
  if $cm0s < 0.3 or $cm0s > 0.7 or $cms < 0.3 or $cms > 0.7
    echo "the summer's common mode is outside 0.3..0.7 V: $cm0s (code 0), $cms (code 15)"
    set bad = 1
  else
    echo "cm_v = $cms"
    echo "cm_c0_v = $cm0s"
    let cmd = ($cms - $cm0s)*1000
    echo "cm_c15_less_c0_mv = $&cmd"
  end
end
alterparam cmv = $cms
alterparam fe = 0
alterparam tstep = $lo
reset
tran 0.25p 200p uic
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran tck when v(ck0)=$vhs rise=1
meas tran tclk when v(clk)=$vhs rise=1
let cb = (tclk - tck)*1e12
set cbs = "$&cb"
set tcks = "$&tck"
meas tran qlo find v(q) at=198p
if qlo < $vhs
  set bad = 1
end
* the slicer's threshold at the common mode read above
meas tran cmchk find v(th) at=50p
if abs(cmchk - $cms) > 1e-3
  echo "the transient's common mode is not the one read"
  set bad = 1
end
alterparam tstep = $hi
reset
tran 0.25p 200p uic
meas tran qhi find v(q) at=198p
if qhi > $vhs
  set bad = 1
end
if $bad = 0
  repeat 12
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam tstep = $midv
    reset
    tran 0.25p 200p uic
    meas tran qm find v(q) at=198p
    if qm > $vhs
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  let ap = (($lo + $hi)/2 - $tcks)*1e12
  echo "aperture_ps = $&ap"
else
  echo "no aperture: no common mode, or the step search does not bracket"
end
echo "clkbuf_ps = $cbs"
echo "aperture_fails = $bad"
.endc
.end
