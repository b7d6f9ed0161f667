fe_lin: front-end large-signal DC transfer, pads to summer output, codes 15, 8 and 0 (unit deck)
* The far-end driver's long run: +-450 mV a leg open circuit behind 50 ohm (900 mVppd into a matched 100 ohm
* load), into rx_term.
* Prints, for each code, each stage's small-signal DC gain (gain_stage1 from rx_term's output), its
* differential output (mV) at the full long run and the compression from the pads to that output,
* 1 - y(x_large)/(g_small*x_large) in % (cumulative: stage 2's includes stage 1's), g_small the slope at 0;
* the summer's is the worse of the two signs. The row's figure is bench/ctle.sp's compress_pct (the same
* definition, with the StrongARM loads); this deck shows where the compression arises.
* A DC sweep, so the summer's outputs carry no load.
Vdd vdd 0 {vdd}
Vref iref 0 0.30
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vd dd 0 0
Bsp srcp 0 V = 0.55 + v(dd)
Bsn srcn 0 V = 0.55 - v(dd)
Rsp srcp padp 50
Rsn srcn padn 50
Vvcm vcm 0 0.55
xb iref vbn1 vbn2 vbns vdd 0 bias
xt padp padn i1p i1n vcm 0 vdd 0 rx_term
xs1 i1p i1n o1p o1n c0 c1 c2 c3 vbn1 vdd 0 ctle_stage
xs2 o1p o1n o2p o2n c0 c1 c2 c3 vbn2 vdd 0 ctle_stage
xsum o2p o2n 0 vdd sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbns vdd 0 summer
.control
foreach c 15 8 0
if $c = 8
  alter vc0 dc=0
  alter vc1 dc=0
  alter vc2 dc=0
end
if $c = 0
  alter vc3 dc=0
end
dc vd -0.45 0.45 0.005
let y1 = v(o1p)-v(o1n)
let y2 = v(o2p)-v(o2n)
let y3 = v(sp)-v(sn)
let yi = v(i1p)-v(i1n)
let g1 = deriv(y1)
let g2 = deriv(y2)
let g3 = deriv(y3)
let gi = deriv(yi)
meas dc s1 find g1 at=0
meas dc s2 find g2 at=0
meas dc s3 find g3 at=0
meas dc si find gi at=0
meas dc l1 find y1 at=0.45
meas dc l2 find y2 at=0.45
meas dc l3 find y3 at=0.45
meas dc n3 find y3 at=-0.45
let c1 = 100*(1 - l1/(0.45*s1))
let c2 = 100*(1 - l2/(0.45*s2))
let c3 = 100*(1 - l3/(0.45*s3))
let c3n = 100*(1 + n3/(0.45*s3))
let m1 = 1000*l1
let m2 = 1000*l2
let m3 = 1000*l3
let g1s = s1/si
let g2s = s2/s1
let g3s = s3/s2
let c3w = c3
if c3n > c3
  let c3w = c3n
end
echo c{$c}_gain_stage1 = $&g1s
echo c{$c}_gain_stage2 = $&g2s
echo c{$c}_gain_summer = $&g3s
echo c{$c}_stage1_out_mv = $&m1
echo c{$c}_stage1_compress_pct = $&c1
echo c{$c}_stage2_out_mv = $&m2
echo c{$c}_stage2_compress_pct = $&c2
echo c{$c}_summer_out_mv = $&m3
echo c{$c}_summer_compress_pct = $&c3w
reset
end
.endc
.end
