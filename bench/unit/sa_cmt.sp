sa_cmt: the trim's mid-point cmt after a trim bit changes, quiet and under the clock (DR15; unit deck)
* One strongarm with its sr_latch, clocked through clk_buf; input and both thresholds at 0.51 V (the summer's
* output common mode at tt, bench/unit/sa_trim.sp). The clock is quiet until 12 ns. At 2 ns trim bit 4 turns
* on at the + side (t4: 0 -> vdd in 20 ps; the largest bit, whose gate shares the most charge with cmt).
* Prints cmt before the step (c_before), its least value (c_min), and its shortfall against c_before at 2 ns
* and 4 ns after the step (short_2ns_mv, short_4ns_mv); then, with the clock running at 8 GHz from 12 to 22 ns,
* the mean of bit 4's gate over the last 2 ns against its quiet value at 11.9 ns (kick_g4_mv).
.options rshunt=1e9 klu
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 12n 10p 10p 52.5p 125p 80)
Xbuf ck clk vdd 0 clk_buf
Vcm cm 0 0.51
Vt4 t4 0 pwl(0 0 2n 0 2.02n {vdd})
Xsa cm cm cm cm 0 0 0 0 t4 0 clk outp outn vdd 0 strongarm
Xsr outn outp q qb vdd 0 sr_latch
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
.ic v(q)=0 v(qb)={vdd}
.control
tran 1p 22n 0 2p
meas tran c_before find v(xsa.cmt) at=1.9n
meas tran c_min min v(xsa.cmt) from=2n to=4n
meas tran c_2ns find v(xsa.cmt) at=4n
meas tran c_4ns find v(xsa.cmt) at=6n
meas tran g4_quiet find v(xsa.g4p) at=11.9n
meas tran g4_clocked avg v(xsa.g4p) from=20n to=22n
let short_2ns_mv = 1000*(c_before - c_2ns)
let short_4ns_mv = 1000*(c_before - c_4ns)
let kick_g4_mv = 1000*(g4_clocked - g4_quiet)
print short_2ns_mv short_4ns_mv kick_g4_mv
echo SA_CMT_END
.endc
.end
