fe_start: bias start-up and loop settling from a supply ramp (unit deck)
* The supply ramps 0 -> vdd in 2 ns; prints vbn_final_mv (vbn_c1 at 80 ns), vbn_err_mv (largest distance
* of vbn_c1 from its final value over 60-80 ns: ringing or drift), vbn_settle_ns (last time vbn_c1 is
* more than 2 mV from its final value), y_err_mv (replica node less the reference at 80 ns).
* The bias drives one CTLE stage's tails on each CTLE output and the summer's on vbn_s, as in the lane.
Vdd vdd 0 PWL(0 0 2n {vdd})
Vref iref 0 0.30
xb iref vbn1 vbn2 vbns vdd 0 bias
xs1 i1p i1n o1p o1n vdd vdd vdd vdd vbn1 vdd 0 ctle_stage
xs2 o1p o1n o2p o2n vdd vdd vdd vdd vbn2 vdd 0 ctle_stage
xsum o2p o2n 0 vdd sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbns vdd 0 summer
Vi1 i1p 0 0.55
Vi2 i1n 0 0.55
.control
tran 10p 80n uic
meas tran vf find v(vbn1) at=80n
meas tran yf find v(xb.y) at=80n
let dv = abs(v(vbn1)-vf)
meas tran derr max dv from=60n to=80n
meas tran tset when dv=2e-3 fall=last
let a = 1000*vf
let b = 1000*derr
let c = 1e9*tset
let d = 1000*(yf-0.30)
echo "vbn_final_mv = $&a"
echo "vbn_err_mv = $&b"
echo "vbn_settle_ns = $&c"
echo "y_err_mv = $&d"
.endc
.end
