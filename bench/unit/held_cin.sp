held_cin: the held bits' loads outside the h1 loop, h2_ser's and demux4's data inputs (unit deck)
* Each hold latch's output (qe, qo) drives the other phase's sel_mux select (inside the spath bench), h2_ser's
* data input (deh or doh) and a demux4 data input. The spath bench stands the last two in as a capacitor; this
* deck measures them: a 1 GHz small signal on the input at a 0.35 V bias, Im(I)/(2 pi f V).
* h2_ser is measured with its clock each way (the data side selected: its dynamic latch closed; deselected: the
* latch open, so the input sees the latch node and the tristate gates) and at both signs hs; the held bit moves
* while its own phase clock is high, which deselects its side in h2_ser (the larger load). demux4 with its
* retime clock low.
Vdd vdd 0 {vdd}
.options rshunt=1e9
.param ckv=0 hsv=0
Vck ck 0 {ckv*vdd}
Vckb ckb 0 {(1-ckv)*vdd}
Vhs hs 0 {hsv*vdd}
Vd d 0 dc {vdd/2} ac 1
Vd2 d2 0 {vdd/2}
Xh d d2 ck ckb hs hp hn vdd 0 h2_ser
Vdx dx 0 dc {vdd/2} ac 1
Vck2 ck2 0 0
Vck2g ck2g 0 0
Xdm dx ck2 ck2g q0 q1 q2 q3 vdd 0 demux4
.control
* states: 0 clock low (this side selected), 1 clock high (deselected), 2 clock high and hs = 1, 3 clock low and
* hs = 1; alterparam then reset re-reads the sources
foreach state 0 1 2 3
  if $state = 1
    alterparam ckv = 1
  end
  if $state = 2
    alterparam hsv = 1
  end
  if $state = 3
    alterparam ckv = 0
  end
  if $state > 0
    reset
  end
  ac lin 1 1e9 1e9
  rusage time
  let c1 = abs(imag(i(vd)))/(2*pi*1e9)*1e15
  echo "h2ser_cin_s{$state}_ff = $&c1"
  if $state = 0
    let c2 = abs(imag(i(vdx)))/(2*pi*1e9)*1e15
    echo "demux_cin_ff = $&c2"
  end
end
.endc
.end
