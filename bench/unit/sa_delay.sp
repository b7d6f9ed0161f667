sa_delay: strongarm clk-to-output delay at 25 mV with its sr_latch; their power and the clk pin capacitance
*
* Xsa (with its sr_latch Xsr, both on their own supply vdda): clocked through clk_buf from an ideal 8 GHz
* clock (10 ps edges, 0-100 %), thresholds at 0.55 V, trim code 0, input +25 mV and -25 mV on alternate
* cycles (changed at mid-precharge), so q toggles every cycle. The sr_latch's q carries one sel_mux pass
* gate and its port wire. Delays (cycles 2 and 3) are from the clk pin's mid-swing (rising) to outn
* (decision 1) or outp (decision 0) falling through mid-swing, and from that output to q at mid-swing.
* Power: the average of vdda's power over cycles 2..7 (three decisions of each sign); the clock pin's
* charge is drawn through clk_buf and is counted with the clock buffers.
* Xc: a second strongarm whose clk is an ideal source: its pin capacitance is the charge of a rising and
* of a falling edge over vdd.
* The run starts from zero with the sr_latch at q = 0 (uic), 20 ps before the first clock edge.
* Input capacitance: bench/unit/sa_cin.sp. Written for 16 Gb/s (8 GHz clock).
.param tper={2/gbps*1n}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vgb gbv 0 {gbps}
Vck ck 0 pulse(0 {vdd} 20p 10p 10p {tper/2-10p} {tper})
Xbuf ck clk vdd 0 clk_buf
Vcm cm 0 0.55
* +25 mV on odd cycles (1, 3, 5, 7), -25 mV on even cycles, changed 30 ps before each rising edge
Vip inp cm pwl(0 12.5m 95p 12.5m 96p -12.5m 220p -12.5m 221p 12.5m 345p 12.5m 346p -12.5m
+ 470p -12.5m 471p 12.5m 595p 12.5m 596p -12.5m 720p -12.5m 721p 12.5m 845p 12.5m 846p -12.5m)
Vim cm inn pwl(0 12.5m 95p 12.5m 96p -12.5m 220p -12.5m 221p 12.5m 345p 12.5m 346p -12.5m
+ 470p -12.5m 471p 12.5m 595p 12.5m 596p -12.5m 720p -12.5m 721p 12.5m 845p 12.5m 846p -12.5m)
Vth thp 0 0.55
Vtn thn 0 0.55
Xsa inp inn thp thn 0 0 0 0 0 0 clk outp outn vdda 0 strongarm
Xsr outn outp q qb vdda 0 sr_latch
Cq q 0 {(0.15f+0.15f*wscale)*cscale}
.ic v(q)=0 v(qb)={vdd}
* pin capacitance instance
Vck2 clk2 0 pulse(0 {vdd} 20p 10p 10p {tper/2-10p} {tper})
Vi2n inn2 0 0.50
Xc cm inn2 thp thn 0 0 0 0 0 0 clk2 outp2 outn2 vdd 0 strongarm
.control
tran 0.25p 900p uic
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran tck1 when v(ck)=$vhs rise=1
meas tran tc2 when v(clk)=$vhs rise=2
meas tran tc3 when v(clk)=$vhs rise=3
meas tran tp2 when v(outp)=$vhs fall=1
meas tran tn3 when v(outn)=$vhs fall=2
meas tran tq2 when v(q)=$vhs fall=1
meas tran tq3 when v(q)=$vhs rise=2
meas tran tc1 when v(clk)=$vhs rise=1
let d_out0 = (tp2 - tc2)*1e12
let d_out1 = (tn3 - tc3)*1e12
let d_sr0 = (tq2 - tp2)*1e12
let d_sr1 = (tq3 - tn3)*1e12
let d_q0 = (tq2 - tc2)*1e12
let d_q1 = (tq3 - tc3)*1e12
let cb = (tc1 - tck1)*1e12
echo "clk_to_outp_ps = $&d_out0"
echo "clk_to_outn_ps = $&d_out1"
echo "sr_fall_ps = $&d_sr0"
echo "sr_rise_ps = $&d_sr1"
echo "clk_to_q_fall_ps = $&d_q0"
echo "clk_to_q_rise_ps = $&d_q1"
echo "clkbuf_ps = $&cb"
* supply power of strongarm + sr_latch over cycles 2..7 (145 ps .. 895 ps)
meas tran ia avg i(vdda) from=145p to=895p
let p_uw = -ia*v(vdda)[0]*1e6
echo "slicer_latch_power_uw = $&p_uw"
* clk pin: charge of the second rising edge (145..170 ps) and falling edge (207.5..232.5 ps)
meas tran qr integ i(vck2) from=140p to=175p
meas tran qf integ i(vck2) from=202.5p to=237.5p
let cclk_r = -qr/v(vdd)[0]*1e15
let cclk_f = qf/v(vdd)[0]*1e15
echo "clk_pin_rise_ff = $&cclk_r"
echo "clk_pin_fall_ff = $&cclk_f"
let gb = v(gbv)[0]
if abs(gb - 16) > 0.001
  echo "written for 16 Gb/s"
end
.endc
.end
