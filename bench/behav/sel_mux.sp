* Behavioural stand-in for spice/sel_mux.sp (development only; never a sign-off figure).
* sel_mux dp dm sel y: y = sel ? dp : dm. XSPICE gates (4 ps a level) between bridges at vdd/2.
.subckt sel_mux dp dm sel y vdd vss
Ain [dp dm sel] [dpd dmd seld] adc_sm
Ainv seld selb inv_sm
Aa1 [dpd seld] a1 and_sm
Aa2 [dmd selb] a2 and_sm
Ao [a1 a2] yd or_sm
Aout [yd] [y] dac_sm
.model adc_sm adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model inv_sm d_inverter(rise_delay=2e-12 fall_delay=2e-12)
.model and_sm d_and(rise_delay=2e-12 fall_delay=2e-12)
.model or_sm d_or(rise_delay=2e-12 fall_delay=2e-12)
.model dac_sm dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.ends sel_mux
