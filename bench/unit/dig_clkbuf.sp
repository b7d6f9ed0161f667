dig_clkbuf: the four clk_buf with their lane loads - edges, delays, power
* Unit deck (signoff form). Ideal quadrature clocks at gbps/2 (10 ps edges, 0-100 %), each into a
* clk_buf on its own supply. Loads as in the lane (rx_lane): cke drives three StrongARM clk pins, the
* even hold_latch ck and the h2_ser ck0; cko two StrongARM, the odd hold_latch and h2_ser ck0b;
* ckre two demux4 and the even div4; ckro one demux4 and the odd div4 (its rstb on the even ck2g).
* The StrongARMs see a static 20 mV input, so they resolve every cycle; latches and demuxes get a
* toggling bit.
* Figures (ps, uW; per buffer e, o, re, ro for cke, cko, ckre, ckro):
*   clkbuf_<b>_rise_ps / _fall_ps   20-80 % output edges (<= 10 ps at ss by the plan)
*   clkbuf_<b>_tpd_ps               mean of the rising and falling in-to-out mid-swing delays
*   clkbuf_<b>_power_uw             that buffer's supply power, its load charging included
*   clkbuf_edge_max_ps, clkbuf_power_total_uw (four buffers), clk_source_power_uw (the ideal
*   clock sources, which the lane's energy counts too)
.param tper={2n/gbps} tck=100p
vdd vdd 0 {vdd}
ve vde 0 {vdd}
vo vdo 0 {vdd}
vre vdre 0 {vdd}
vro vdro 0 {vdd}
* bench clocks ck0 (ine), ck180 (ino), ck270 (inre), ck90 (inro)
vck0 ine 0 pulse(0 {vdd} {tck} 10p 10p {tper/2-10p} {tper})
vck90 inro 0 pulse(0 {vdd} {tck+tper/4} 10p 10p {tper/2-10p} {tper})
vck180 ino 0 pulse(0 {vdd} {tck+tper/2} 10p 10p {tper/2-10p} {tper})
vck270 inre 0 pulse(0 {vdd} {tck+3*tper/4} 10p 10p {tper/2-10p} {tper})
* power drawn from the ideal clock sources
bpck pck 0 v=-(v(ine)*i(vck0)+v(inro)*i(vck90)+v(ino)*i(vck180)+v(inre)*i(vck270))
xbe ine cke vde 0 clk_buf
xbo ino cko vdo 0 clk_buf
xbre inre ckre vdre 0 clk_buf
xbro inro ckro vdro 0 clk_buf
* slicer inputs: 20 mV over a 0.55 V common mode, thresholds at zero, trims at code 0
vip inp 0 0.56
vin inn 0 0.54
vth th 0 0.55
xs1 inp inn th th 0 0 0 0 0 0 cke s1p s1n vdd 0 strongarm
xs2 inp inn th th 0 0 0 0 0 0 cke s2p s2n vdd 0 strongarm
xs3 inp inn th th 0 0 0 0 0 0 cke s3p s3n vdd 0 strongarm
xs4 inp inn th th 0 0 0 0 0 0 cko s4p s4n vdd 0 strongarm
xs5 inp inn th th 0 0 0 0 0 0 cko s5p s5n vdd 0 strongarm
* held bits: a toggling pattern into the hold latches, which feed h2_ser and the data demuxes
vd1 dd 0 pulse(0 {vdd} {tck+30p} 10p 10p {tper-10p} {2*tper})
xle dd cke qe vdd 0 hold_latch
xlo dd cko qo vdd 0 hold_latch
xh qe qo cke cko 0 hp hn vdd 0 h2_ser
chp hp 0 2f
chn hn 0 2f
vrst rstb 0 pwl(0 0 200p 0 210p {vdd})
xdve ckre rstb ck2ge vdd 0 div4
xdvo ckro ck2ge ck2go vdd 0 div4
xdme qe ckre ck2ge de0 de1 de2 de3 vdd 0 demux4
xdmx qo ckre ck2ge er0 er1 er2 er3 vdd 0 demux4
xdmo qo ckro ck2go do0 do1 do2 do3 vdd 0 demux4
.control
* uic: the five StrongARMs together defeat ngspice's operating point (gmin and source stepping
* fail); the clocks start low and every node settles long before the measures at 850 ps
tran 1p 1500p uic
let vh = 0.5*v(vdd)[0]
let v2 = 0.2*v(vdd)[0]
let v8 = 0.8*v(vdd)[0]
* the 6th clock period onward (after reset and the dividers' start)
let tm = 850p
let tp0 = 875p
let tp1 = 1375p
let emax = 0
let ptot = 0
foreach b e o re ro
 let tr = -1
 let tf = -1
 let dr = -1
 let df = -1
 meas tran tr trig v(ck$b) val=$&v2 rise=1 td=$&tm targ v(ck$b) val=$&v8 rise=1 td=$&tm
 meas tran tf trig v(ck$b) val=$&v8 fall=1 td=$&tm targ v(ck$b) val=$&v2 fall=1 td=$&tm
 meas tran dr trig v(in$b) val=$&vh rise=1 td=$&tm targ v(ck$b) val=$&vh rise=1 td=$&tm
 meas tran df trig v(in$b) val=$&vh fall=1 td=$&tm targ v(ck$b) val=$&vh fall=1 td=$&tm
 meas tran ib avg i(v$b) from=$&tp0 to=$&tp1
 let pb = -ib*v(vdd)[0]*1e6
 let x = tr*1e12
 echo "clkbuf_{$b}_rise_ps = $&x"
 let emax = emax + (x - emax)*(x gt emax)
 let x = tf*1e12
 echo "clkbuf_{$b}_fall_ps = $&x"
 let emax = emax + (x - emax)*(x gt emax)
 let x = (dr + df)/2*1e12
 echo "clkbuf_{$b}_tpd_ps = $&x"
 echo "clkbuf_{$b}_power_uw = $&pb"
 let ptot = ptot + pb
end
meas tran pcs avg v(pck) from=$&tp0 to=$&tp1
let pcs = pcs*1e6
echo "clkbuf_edge_max_ps = $&emax"
echo "clkbuf_power_total_uw = $&ptot"
echo "clk_source_power_uw = $&pcs"
.endc
.end
