summer_po: the summer's path-offset DAC at the summer's output, in the path (unit deck; DR14)
* bias, rx_term with cal = 1 and both pads at the centre tap's potential, CTLE stage x2 at code 8 (the logic's
* reset code), the summer with h2 at code 0; nominal devices. For each path-offset code v (o6 the sign, o5..o0
* the magnitude; doc/logic.md) a DC operating point gives the differential output d_<v> (mV) and the common
* mode cm_<v> (V). Prints lsb_plus_mv = (d_0 - d_1), lsb_minus_mv = (d_m1 - d_0), fs_plus_mv = d_0 - d_63,
* fs_minus_mv = d_m63 - d_0 (a positive value lowers outp - outn) and cm_span_mv, the largest common-mode
* move over the codes. A failed operating point leaves no plot: the deck checks each one.
.options klu rshunt=1e9
Vdd vdd 0 {vdd}
Viref iref 0 0.30
Vvcm vcm 0 0.55
Vcal cal 0 {vdd}
Vhi hi 0 {vdd}
Xb iref vbn_c1 vbn_c2 vbn_s vdd 0 bias
Xt vcm vcm tp tn vcm cal vdd 0 rx_term
Xc1 tp tn c1p c1n 0 0 0 hi vbn_c1 vdd 0 ctle_stage
Xc2 c1p c1n c2p c2n 0 0 0 hi vbn_c2 vdd 0 ctle_stage
Xs c2p c2n 0 hi sp sn 0 0 0 0 0 0 o0 o1 o2 o3 o4 o5 o6 vbn_s vdd 0 summer
Vo0 o0 0 0
Vo1 o1 0 0
Vo2 o2 0 0
Vo3 o3 0 0
Vo4 o4 0 0
Vo5 o5 0 0
Vo6 o6 0 0
.control
op
let vddv = v(vdd)
set vddval = "$&vddv"
set fails = 0
alter Vo0 dc = 0
alter Vo1 dc = 0
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = 0
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_0 = 1000*(v(sp) - v(sn))
let cm_0 = (v(sp) + v(sn))/2
set d0 = "$&d_0"
set c0 = "$&cm_0"
alter Vo0 dc = $vddval
alter Vo1 dc = 0
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = 0
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_1 = 1000*(v(sp) - v(sn))
let cm_1 = (v(sp) + v(sn))/2
set d1 = "$&d_1"
set c1 = "$&cm_1"
alter Vo0 dc = 0
alter Vo1 dc = $vddval
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = 0
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_2 = 1000*(v(sp) - v(sn))
let cm_2 = (v(sp) + v(sn))/2
set d2 = "$&d_2"
set c2 = "$&cm_2"
alter Vo0 dc = $vddval
alter Vo1 dc = $vddval
alter Vo2 dc = $vddval
alter Vo3 dc = $vddval
alter Vo4 dc = $vddval
alter Vo5 dc = 0
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_31 = 1000*(v(sp) - v(sn))
let cm_31 = (v(sp) + v(sn))/2
set d31 = "$&d_31"
set c31 = "$&cm_31"
alter Vo0 dc = 0
alter Vo1 dc = 0
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = $vddval
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_32 = 1000*(v(sp) - v(sn))
let cm_32 = (v(sp) + v(sn))/2
set d32 = "$&d_32"
set c32 = "$&cm_32"
alter Vo0 dc = $vddval
alter Vo1 dc = $vddval
alter Vo2 dc = $vddval
alter Vo3 dc = $vddval
alter Vo4 dc = $vddval
alter Vo5 dc = $vddval
alter Vo6 dc = 0
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_63 = 1000*(v(sp) - v(sn))
let cm_63 = (v(sp) + v(sn))/2
set d63 = "$&d_63"
set c63 = "$&cm_63"
alter Vo0 dc = $vddval
alter Vo1 dc = 0
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = 0
alter Vo6 dc = $vddval
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_m1 = 1000*(v(sp) - v(sn))
let cm_m1 = (v(sp) + v(sn))/2
set dm1 = "$&d_m1"
set cm1 = "$&cm_m1"
alter Vo0 dc = 0
alter Vo1 dc = 0
alter Vo2 dc = 0
alter Vo3 dc = 0
alter Vo4 dc = 0
alter Vo5 dc = $vddval
alter Vo6 dc = $vddval
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_m32 = 1000*(v(sp) - v(sn))
let cm_m32 = (v(sp) + v(sn))/2
set dm32 = "$&d_m32"
set cm32 = "$&cm_m32"
alter Vo0 dc = $vddval
alter Vo1 dc = $vddval
alter Vo2 dc = $vddval
alter Vo3 dc = $vddval
alter Vo4 dc = $vddval
alter Vo5 dc = $vddval
alter Vo6 dc = $vddval
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  set fails = 1
end
let d_m63 = 1000*(v(sp) - v(sn))
let cm_m63 = (v(sp) + v(sn))/2
set dm63 = "$&d_m63"
set cm63 = "$&cm_m63"
echo
echo d_0 = $d0
echo cm_0 = $c0
echo d_1 = $d1
echo cm_1 = $c1
echo d_2 = $d2
echo cm_2 = $c2
echo d_31 = $d31
echo cm_31 = $c31
echo d_32 = $d32
echo cm_32 = $c32
echo d_63 = $d63
echo cm_63 = $c63
echo d_m1 = $dm1
echo cm_m1 = $cm1
echo d_m32 = $dm32
echo cm_m32 = $cm32
echo d_m63 = $dm63
echo cm_m63 = $cm63
let lsb_plus_mv = $d0 - $d1
let lsb_minus_mv = $dm1 - $d0
let fs_plus_mv = $d0 - $d63
let fs_minus_mv = $dm63 - $d0
let cms = vector(9)
let cms[0] = $c0
let cms[1] = $c1
let cms[2] = $c2
let cms[3] = $c31
let cms[4] = $c32
let cms[5] = $c63
let cms[6] = $cm1
let cms[7] = $cm32
let cms[8] = $cm63
let cm_span_mv = 1000*(maximum(cms) - minimum(cms))
print lsb_plus_mv lsb_minus_mv fs_plus_mv fs_minus_mv cm_span_mv
echo fail_count = $fails
echo SUMMER_PO_END
.endc
.end
