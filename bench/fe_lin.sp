fe_lin: front-end large-signal DC transfer, pads to summer output, codes 15 and 0 (unit deck)
* Prints, for 400 mV differential on the pads (a long run at +-200 mV a side), each stage's differential
* output (mV) and its compression: 1 - (large-signal output)/(small-signal gain * input), in %.
* A DC sweep, so the summer's outputs carry no load.
Vdd vdd 0 {vdd}
Vref iref 0 0.30
Vcode code 0 {vdd}
Vd dd 0 0
Bsp srcp 0 V = 0.55 + v(dd)
Bsn srcn 0 V = 0.55 - v(dd)
Rsp srcp padp 50
Rsn srcn padn 50
Vvcm vcm 0 0.55
xb iref vbn1 vbn2 vbns vdd 0 bias
xt padp padn i1p i1n vcm 0 vdd 0 rx_term
xs1 i1p i1n o1p o1n code code code code vbn1 vdd 0 ctle_stage
xs2 o1p o1n o2p o2n code code code code vbn2 vdd 0 ctle_stage
xsum o2p o2n 0 vdd sp sn 0 0 0 0 0 0 vbns vdd 0 summer
.control
foreach c 15 0
if $c = 0
  alter vcode dc=0
end
dc vd -0.6 0.6 0.004
let vin = v(padp)-v(padn)
let y1 = v(o1p)-v(o1n)
let y2 = v(o2p)-v(o2n)
let y3 = v(sp)-v(sn)
let g1 = deriv(y1)/deriv(vin)
let g2 = deriv(y2)/deriv(vin)
let g3 = deriv(y3)/deriv(vin)
meas dc s1 find g1 at=0
meas dc s2 find g2 at=0
meas dc s3 find g3 at=0
meas dc vd4 when vin=0.4
meas dc l1 find y1 at=$&vd4
meas dc l2 find y2 at=$&vd4
meas dc l3 find y3 at=$&vd4
let c1 = 100*(1 - l1/(0.4*s1))
let c2 = 100*(1 - l2/(0.4*s2))
let c3 = 100*(1 - l3/(0.4*s3))
let m1 = 1000*l1
let m2 = 1000*l2
let m3 = 1000*l3
echo c{$c}_stage1_out_mv = $&m1
echo c{$c}_stage1_compress_pct = $&c1
echo c{$c}_stage2_out_mv = $&m2
echo c{$c}_stage2_compress_pct = $&c2
echo c{$c}_summer_out_mv = $&m3
echo c{$c}_summer_compress_pct = $&c3
end
.endc
.end
