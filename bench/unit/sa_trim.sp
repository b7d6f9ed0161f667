sa_trim: strongarm input-referred threshold against its trim code (unit bench of the slicer path)
* One strongarm loaded by its sr_latch (q carries one sel_mux pass gate and its port wire), clocked through
* clk_buf from an ideal 8 GHz clock (10 ps edges). For a trim code, a bisection (13 steps over +-250 mV
* about the set threshold, 0.06 mV) on the differential input finds where the decision turns from 0 to
* 1: the input-referred threshold, after checking that the two ends decide 0 and 1 (a search that does
* not bracket prints no figure and counts in fail_count). The code is sign-magnitude: c = 32*t5 + |c|.
* Common mode (DR16): the input and both thresholds sit at the summer's output common mode at this corner,
* as in the lane (not at 0.55 V). A copy of the lane's front end (bias, rx_term, ctle_stage x2, summer;
* pads at the vcm potential of 0.55 V, the bias reference 0.30 V, as bench/lane.py drives them) gives it:
* an operating point at CTLE code 0 and one at code 15, h2 code 0, each reading (v(sp) + v(sn))/2 of the
* summer; the one at code 15 is used (cm_v; cm_c0_v and cm_c15_less_c0_mv show how little the code moves
* it). The deck holds two circuits chosen by the parameter fe (.if): the front end's copy alone for the
* operating points (fe = 1), the slicer alone for the searches (fe = 0). A failed operating point or a
* common mode outside 0.3..0.7 V prints no figure but fail_count = 1.
* Part 1, thresholds at the common mode each (thp - thn = 0): th_mv_<c> for every magnitude and sign.
* Part 2, the threshold's gain with trim: for a few codes, the threshold at thp - thn = 0 and at +270 mV
* (the error slicer's largest threshold); gain_err_pct_<c> = (th270 - 270 mV - th0) / 270 mV.
* lsb_plus_mv / lsb_minus_mv: codes 31 / 63 against code 0, over 31; step_min_mv: the least step between
* neighbouring codes of part 1, in the trim's direction (> 0: the threshold is monotonic in the code; a
* search skipped for want of a bracket leaves its neighbours unpaired).
.param vin=0 thr=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 cmv=0.55 fe=1 clo=0 chi=0
.param tper={2/gbps*1n}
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
* the slicer, only in the searches (fe = 0)
Vdd vdd 0 {vdd}
* 1 Gohm from every node to ground (as the lane deck has): at ff (-40 C) the operating point does not
* converge without it (the decode's stacked nodes and the tail float in precharge); under 1 nA a node
.options rshunt=1e9
Vck ck 0 pulse(0 {vdd} 20p 10p 10p {tper/2-10p} {tper})
Xbuf ck clk vdd 0 clk_buf
Vcm cm 0 {cmv}
Vip inp cm {vin/2}
Vim cm inn {vin/2}
Vthp thp 0 {cmv+thr/2}
Vthn thn 0 {cmv-thr/2}
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Vt3 t3 0 {c3*vdd}
Vt4 t4 0 {c4*vdd}
Vt5 t5 0 {c5*vdd}
Xsa inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd 0 strongarm
Xsr outn outp q qb vdd 0 sr_latch
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
* the sr_latch is bistable: start it at q = 0
.ic v(q)=0 v(qb)={vdd}
.endif
.control
set fails = 0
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
if $cmok = 1
  if $cm0s < 0.3 or $cm0s > 0.7 or $cms < 0.3 or $cms > 0.7
    echo "the summer's common mode is outside 0.3..0.7 V: $cm0s (code 0), $cms (code 15)"
    set cmok = 0
  end
end
if $cmok = 0
  echo "no common mode: no search"
  set fails = 1
else
echo "cm_v = $cms"
echo "cm_c0_v = $cm0s"
let cmd = ($cms - $cm0s)*1000
echo "cm_c15_less_c0_mv = $&cmd"
alterparam cmv = $cms
alterparam fe = 0
* codes searched at thp - thn = 0 (codes0, in order 0..31 then -1..-31 for the steps) and for the gain
set codes0 = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
set codes270 = ( 0 31 63 )
* 999 stands for "no value yet": a word here (none) reads as a vector name in the tests below, and
* ngspice counts each such test as an error
set th0_0 = 999
set th0_31 = 999
set th0_63 = 999
* ---- part 1: every code at thp - thn = 0; the steps between neighbours
set prev = 999
set stepmin = 999
foreach code $codes0
  let cv = $code
  let sgn = floor(cv/32)
  let mag = cv - 32*sgn
  let b4 = floor(mag/16)
  let b3 = floor((mag - 16*b4)/8)
  let b2 = floor((mag - 16*b4 - 8*b3)/4)
  let b1 = floor((mag - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = mag - 16*b4 - 8*b3 - 4*b2 - 2*b1
  set s5 = "$&sgn"
  set s4 = "$&b4"
  set s3 = "$&b3"
  set s2 = "$&b2"
  set s1 = "$&b1"
  set s0 = "$&b0"
  alterparam c5 = $s5
  alterparam c4 = $s4
  alterparam c3 = $s3
  alterparam c2 = $s2
  alterparam c1 = $s1
  alterparam c0 = $s0
  alterparam thr = 0
  let lo0 = 0 - 0.25
  let hi0 = 0 + 0.25
  set lo = "$&lo0"
  set hi = "$&hi0"
  set th = 999
  alterparam vin = $lo
  reset
  tran 0.5p 90p
  meas tran qlo find v(q) at=85p
  set qlov = "$&qlo"
  alterparam vin = $hi
  reset
  tran 0.5p 90p
  meas tran qhi find v(q) at=85p
  set qhiv = "$&qhi"
  if $qlov > 0.35 or $qhiv < 0.35
    echo "no bracket at code $code, thp - thn = 0"
    let f = $fails + 1
    set fails = "$&f"
  else
    repeat 13
      let mid = ($lo + $hi)/2
      set midv = "$&mid"
      alterparam vin = $midv
      reset
      tran 0.5p 90p
      meas tran qm find v(q) at=85p
      if qm > 0.35
        set hi = "$midv"
      else
        set lo = "$midv"
      end
    end
    let thv = ($lo + $hi)/2*1000
    set th = "$&thv"
  end
  if $th = 999
  else
    echo "th_mv_$code = $th"
    if $code = 0
      set th0_0 = $th
    end
    if $code = 31
      set th0_31 = $th
    end
    if $code = 63
      set th0_63 = $th
    end
    if $code = 0
      set prev = $th
    else
      if $prev = 999
      else
        if $code = 33
          let st = $th0_0 - $th
        else
          if $code < 32
            let st = $th - $prev
          else
            let st = $prev - $th
          end
        end
        if st < $stepmin
          set stepmin = "$&st"
        end
      end
      set prev = $th
    end
  end
end
* ---- part 2: threshold gain with trim
foreach code $codes270
  let cv = $code
  let sgn = floor(cv/32)
  let mag = cv - 32*sgn
  let b4 = floor(mag/16)
  let b3 = floor((mag - 16*b4)/8)
  let b2 = floor((mag - 16*b4 - 8*b3)/4)
  let b1 = floor((mag - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = mag - 16*b4 - 8*b3 - 4*b2 - 2*b1
  set s5 = "$&sgn"
  set s4 = "$&b4"
  set s3 = "$&b3"
  set s2 = "$&b2"
  set s1 = "$&b1"
  set s0 = "$&b0"
  alterparam c5 = $s5
  alterparam c4 = $s4
  alterparam c3 = $s3
  alterparam c2 = $s2
  alterparam c1 = $s1
  alterparam c0 = $s0
  alterparam thr = 0
  let lo0 = 0 - 0.25
  let hi0 = 0 + 0.25
  set lo = "$&lo0"
  set hi = "$&hi0"
  set tha = 999
  alterparam vin = $lo
  reset
  tran 0.5p 90p
  meas tran qlo find v(q) at=85p
  set qlov = "$&qlo"
  alterparam vin = $hi
  reset
  tran 0.5p 90p
  meas tran qhi find v(q) at=85p
  set qhiv = "$&qhi"
  if $qlov > 0.35 or $qhiv < 0.35
    echo "no bracket at code $code, thp - thn = 0"
    let f = $fails + 1
    set fails = "$&f"
  else
    repeat 13
      let mid = ($lo + $hi)/2
      set midv = "$&mid"
      alterparam vin = $midv
      reset
      tran 0.5p 90p
      meas tran qm find v(q) at=85p
      if qm > 0.35
        set hi = "$midv"
      else
        set lo = "$midv"
      end
    end
    let thv = ($lo + $hi)/2*1000
    set tha = "$&thv"
  end
  alterparam thr = 0.27
  let lo0 = 0.27 - 0.25
  let hi0 = 0.27 + 0.25
  set lo = "$&lo0"
  set hi = "$&hi0"
  set thb = 999
  alterparam vin = $lo
  reset
  tran 0.5p 90p
  meas tran qlo find v(q) at=85p
  set qlov = "$&qlo"
  alterparam vin = $hi
  reset
  tran 0.5p 90p
  meas tran qhi find v(q) at=85p
  set qhiv = "$&qhi"
  if $qlov > 0.35 or $qhiv < 0.35
    echo "no bracket at code $code, thp - thn = 0.27"
    let f = $fails + 1
    set fails = "$&f"
  else
    repeat 13
      let mid = ($lo + $hi)/2
      set midv = "$&mid"
      alterparam vin = $midv
      reset
      tran 0.5p 90p
      meas tran qm find v(q) at=85p
      if qm > 0.35
        set hi = "$midv"
      else
        set lo = "$midv"
      end
    end
    let thv = ($lo + $hi)/2*1000
    set thb = "$&thv"
  end
  if $tha = 999 or $thb = 999
  else
    let ge = ($thb - 270 - $tha)/270*100
    echo "gain_err_pct_$code = $&ge"
  end
end
if $th0_0 = 999 or $th0_31 = 999 or $th0_63 = 999
  echo "no lsb: a search did not bracket"
else
  let lsbp = ($th0_31 - $th0_0)/31
  let lsbm = ($th0_0 - $th0_63)/31
  echo "lsb_plus_mv = $&lsbp"
  echo "lsb_minus_mv = $&lsbm"
end
echo "step_min_mv = $stepmin"
end
echo "fail_count = $fails"
.endc
.end
