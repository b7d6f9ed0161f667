* Behavioural stand-in for spice/sr_latch.sp (development only; never a sign-off figure).
* sr_latch s r q qb: NAND SR latch, s and r active low (s low sets q = 1), holding while both are high.
* XSPICE gates (3 ps) between bridges at vdd/2; outputs 5 ps edges.
.subckt sr_latch s r q qb vdd vss
Ain [s r] [sd rd] adc_sr
An1 [sd qbd] qd nand_sr
An2 [rd qd] qbd nand_sr
Aout [qd qbd] [q qb] dac_sr
.model adc_sr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model nand_sr d_nand(rise_delay=3e-12 fall_delay=3e-12)
.model dac_sr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.ends sr_latch
