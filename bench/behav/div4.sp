* Behavioural stand-in for spice/div4.sp (development only; never a sign-off figure).
* div4 ck rstb ck2g: ck2g = ck/4, counting on the FALLING edges of ck, as the transistor block does:
* a two-flop Johnson counter a' = not(b) and rs, b' = a, ck2g = b, where rs is rstb through two flops on
* falling ck. ck2g moves 25 ps after a falling ck edge. In the lane the odd divider's rstb is the even
* divider's ck2g, which loads the even count into it. XSPICE flops between bridges at vdd/2.
.subckt div4 ck rstb ck2g vdd vss
Ain [ck rstb] [ckd rbd] adc_dv
Ainv ckd ckf inv_dv
As1 rbd ckf null null r1 r1b dff_dv
As2 r1 ckf null null rs rsb dff_dv
An0 [bb rs] da and_dv
Afa da ckf null null a ab dff_dv
Afb a ckf null null b bb dff_cnt
Aout [b] [ck2g] dac_dv
.model adc_dv adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model inv_dv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model and_dv d_and(rise_delay=1e-13 fall_delay=1e-13)
.model dff_dv d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model dff_cnt d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model dac_dv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends div4
