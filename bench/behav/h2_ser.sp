* Behavioural stand-in for spice/h2_ser.sp (development only; never a sign-off figure).
* h2_ser deh doh ck0 ck0b hs hp hn: hp = (ck0 ? doh : deh) xor hs, hn = not hp; the select is ck0 delayed
* by 20 ps, so hp switches 20 ps after each edge of ck0 (ck0b, the other phase's clock, is its complement
* here and is not needed by the stand-in). hs is the tap's sign, static. Output 10 ps edges.
.subckt h2_ser deh doh ck0 ck0b hs hp hn vdd vss
Ain [deh doh ck0 hs] [ded dod ckd hsd] adc_h2
Adl ckd ckdl buf_h2
Ainv ckdl ckb inv_h2
Aa1 [dod ckdl] a1 and_h2
Aa2 [ded ckb] a2 and_h2
Ao [a1 a2] hmx or_h2
Ax [hmx hsd] hpd xor_h2
Ai2 hpd hnd inv_h2
Aout [hpd hnd] [hp hn] dac_h2
Rck ck0b vss 1meg
.model adc_h2 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model buf_h2 d_buffer(rise_delay=18e-12 fall_delay=18e-12)
.model inv_h2 d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model and_h2 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_h2 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model xor_h2 d_xor(rise_delay=1e-13 fall_delay=1e-13)
.model dac_h2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends h2_ser
