aperture: bench clock to the strongarm's effective sampling instant (DR2), and the clock buffer's delay
*
* The ideal ck0 (rail to rail, {gbps}/2 GHz, 10 ps edges, 0-100 %) passes a clk_buf to one strongarm
* (thresholds at 0.55 V each, trim code 0) and its sr_latch (s <- outn, r <- outp). The clk_buf's other
* loads on cke in the lane stand as Cx: two more strongarm clk pins (0.9 fF of gates each), the hold
* latch's and h2_ser's clocks (0.4 and 0.3 fF), with the four ports' wires (0.15 fF x wscale each).
* The differential input steps from -astep to +astep (1 ps ramp) at time tstep about its 0.55 V common
* mode. A step well before the sampling instant gives decision 1 (q high after the edge), well after it
* decision 0. The effective sampling instant is the step time at which the decision turns: a bisection on
* tstep (12 steps over 100 ps, about 0.025 ps), after checking that the two ends decide 1 and 0.
* aperture_ps = that instant less the ideal ck0's mid-swing (rising, at 100 ps); clkbuf_ps = the clk
* pin's mid-swing less the ideal ck0's. If the ends do not bracket, no aperture_ps is printed and
* aperture_fails = 1 says so. Each run starts from zero with the sr_latch at q = 0 (uic), 95 ps before
* the clock's first edge; the trim is at code 0, so its slow mid-point node plays no part.
*
.param astep=10m tstep=0
Vdd vdd 0 {vdd}
Vck0 ck0 0 pulse(0 {vdd} 95p 10p 10p {1/gbps*1n-10p} {2/gbps*1n})
Xbuf ck0 clk vdd 0 clk_buf
Cx clk 0 {(2.6f+0.6f*wscale)*cscale}
Vcm cm 0 0.55
Vst vs 0 pwl(0 {-astep} {tstep} {-astep} {tstep+1p} {astep})
Ep inp cm vs 0 0.5
En inn cm vs 0 -0.5
Vth th 0 0.55
Xsa inp inn th th 0 0 0 0 0 0 clk outp outn vdd 0 strongarm
Xsr outn outp q qb vdd 0 sr_latch
* the sr_latch's output load in the lane: one pass gate of the sel_mux and its port wire
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
.ic v(q)=0 v(qb)={vdd}
.control
set lo = 60e-12
set hi = 160e-12
set bad = 0
alterparam tstep = $lo
reset
tran 0.25p 150p uic
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran tck when v(ck0)=$vhs rise=1
meas tran tclk when v(clk)=$vhs rise=1
let cb = (tclk - tck)*1e12
set cbs = "$&cb"
set tcks = "$&tck"
meas tran qlo find v(q) at=148p
if qlo < $vhs
  set bad = 1
end
alterparam tstep = $hi
reset
tran 0.25p 150p uic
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
    tran 0.25p 150p uic
    meas tran qm find v(q) at=148p
    if qm > $vhs
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  let ap = (($lo + $hi)/2 - $tcks)*1e12
  echo "aperture_ps = $&ap"
else
  echo "the step search does not bracket: no aperture"
end
echo "clkbuf_ps = $cbs"
echo "aperture_fails = $bad"
.endc
.end
