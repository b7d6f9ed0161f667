* Behavioural stand-in for spice/hold_latch.sp (development only; never a sign-off figure).
* hold_latch d ck q: D latch, transparent while ck is high, holding while it is low. XSPICE d_dlatch
* (3 ps) between bridges at vdd/2; output 5 ps edges.
.subckt hold_latch d ck q vdd vss
Ain [d ck] [dd ckd] adc_hl
Al dd ckd null null qd qbd dlatch_hl
Aout [qd] [q] dac_hl
.model adc_hl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model dlatch_hl d_dlatch(data_delay=3e-12 enable_delay=3e-12 set_delay=3e-12 reset_delay=3e-12
+ ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_hl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.ends hold_latch
