* Behavioural stand-in for spice/demux4.sp (development only; never a sign-off figure).
* demux4 d ck ck2g q0 q1 q2 q3: a four-bit shift register on ck's rising edges (q3 the newest bit), and
* an output register loaded on ck2g's falling edge, with the transistor block's word timing: ck2g falls
* after a FALLING ck edge F (div4), so the word loaded then holds the bits shifted at the rising edges
* F - 0.5 T (q3), F - 1.5 T (q2), F - 2.5 T (q1), F - 3.5 T (q0), T one ck period.
* XSPICE flops (5 ps) between bridges at vdd/2; outputs 10 ps edges.
.subckt demux4 d ck ck2g q0 q1 q2 q3 vdd vss
Ain [d ck ck2g] [dd ckd c2d] adc_dm
Ainv c2d c2b inv_dm
As3 dd ckd null null s3 s3b dff_dm
As2 s3 ckd null null s2 s2b dff_dm
As1 s2 ckd null null s1 s1b dff_dm
As0 s1 ckd null null s0 s0b dff_dm
Ao0 s0 c2b null null o0 o0b dff_dm
Ao1 s1 c2b null null o1 o1b dff_dm
Ao2 s2 c2b null null o2 o2b dff_dm
Ao3 s3 c2b null null o3 o3b dff_dm
Aout [o0 o1 o2 o3] [q0 q1 q2 q3] dac_dm
.model adc_dm adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model inv_dm d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model dff_dm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model dac_dm dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends demux4
