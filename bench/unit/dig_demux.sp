dig_demux: demux4 x3 + div4 x2 as in the lane - words, q window after ck2g falls, shift margins
* Unit deck (signoff form). Ideal quadrature clocks at gbps/2 -> clk_buf x4. Even data (de) and
* error (dr) demux4 on ckre (buffered ck270) with the even div4; odd data (do) demux4 on ckro
* (buffered ck90) with the odd div4, whose rstb is the even ck2g (it loads the even count).
* Held bits as the plan gives them: bit k valid from 54 ps + ds after its sample (the cke / cko
* mid-swing crossing) until 125 ps - dh after it, the complement (a wrong value) outside.
* Word rule checked (demux4 header): the word loaded at the ck2g fall made by the falling retime edge
* F holds the bits retimed at F - 0.5, 1.5, 2.5, 3.5 retime periods in q3, q2, q1, q0.
* Figures:
*   word_bit_errors   wrong q bits, sampled at ck2g rising (even and error on the even ck2g, odd on
*                     both ck2g), and 100, 200, 300, 400, 480 ps after each ck2g fall; must be 0
*   word_bits_checked, words_checked   what was checked
*   q_change_min_ps / q_change_max_ps  q mid-swing crossings after the ck2g fall (0..100 by the plan)
*   odd_minus_even_fall_min_ps / _max_ps  odd ck2g fall less the even ck2g fall that follows it
*   shift_to_load_min_ps  last shift (ckre rising) before the output register's load (ck2gb rising)
*   load_to_shift_min_ps  load to the next shift: the load race, designed out by counting on falling ck
*   setup_window_ps / hold_window_ps  the retime edge (ckre mid-swing) against the held bit's window
*                     (cke + 54 ps, cke + 125 ps): the plan's >= 30 ps each side
*   setup_margin_ps / hold_margin_ps  how much later the window may open / earlier it may close with
*                     every bit still right (bisection over 0..72 ps, 1.1 ps resolution; the nominal
*                     run is the passing end); margin_search_unbracketed counts searches whose upper
*                     end never failed (must be 0)
*   demux_div_power_uw  3 demux4 + 2 div4; retime_buf_power_uw  the two retime clk_buf with their loads
.param tper={2n/gbps} tck=100p tb=10p ds=0 dh=0
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vck0 ck0 0 pulse(0 {vdd} {tck} 10p 10p {tper/2-10p} {tper})
vck90 ck90 0 pulse(0 {vdd} {tck+tper/4} 10p 10p {tper/2-10p} {tper})
vck180 ck180 0 pulse(0 {vdd} {tck+tper/2} 10p 10p {tper/2-10p} {tper})
vck270 ck270 0 pulse(0 {vdd} {tck+3*tper/4} 10p 10p {tper/2-10p} {tper})
* power-on reset from the bench
vrst rstb 0 pwl(0 0 335p 0 345p {vdd})
xbe ck0 cke vddb 0 clk_buf
xbo ck180 cko vddb 0 clk_buf
xbre ck270 ckre vddr 0 clk_buf
xbro ck90 ckro vddr 0 clk_buf
* stand-in loads on the sampling clocks (3 / 2 StrongARM clk pins at 1.5 fF, a hold latch at
* 0.5 fF); the retime clocks carry the real demux4 and div4 below
cle cke 0 5f
clo cko 0 3.5f
xdive ckre rstb ck2ge vdd 0 div4
xdivo ckro ck2ge ck2go vdd 0 div4
xdme de ckre ck2ge qe0 qe1 qe2 qe3 vdd 0 demux4
xdmr dr ckre ck2ge qr0 qr1 qr2 qr3 vdd 0 demux4
xdmo do ckro ck2go qo0 qo1 qo2 qo3 vdd 0 demux4
* held bits: even data and error (sampled on cke), odd data (sampled on cko)
vde de 0 pwl(
+ 0 {0*vdd} {tck+5p+tb+0+0*tper+52p+ds} {0*vdd} {tck+5p+tb+0+0*tper+56p+ds} {1*vdd} {tck+5p+tb+0+0*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+0*tper+127p-dh} {0*vdd} {tck+5p+tb+0+1*tper+52p+ds} {0*vdd} {tck+5p+tb+0+1*tper+56p+ds} {0*vdd} {tck+5p+tb+0+1*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+1*tper+127p-dh} {1*vdd} {tck+5p+tb+0+2*tper+52p+ds} {1*vdd} {tck+5p+tb+0+2*tper+56p+ds} {1*vdd} {tck+5p+tb+0+2*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+2*tper+127p-dh} {0*vdd} {tck+5p+tb+0+3*tper+52p+ds} {0*vdd} {tck+5p+tb+0+3*tper+56p+ds} {0*vdd} {tck+5p+tb+0+3*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+3*tper+127p-dh} {1*vdd} {tck+5p+tb+0+4*tper+52p+ds} {1*vdd} {tck+5p+tb+0+4*tper+56p+ds} {0*vdd} {tck+5p+tb+0+4*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+4*tper+127p-dh} {1*vdd} {tck+5p+tb+0+5*tper+52p+ds} {1*vdd} {tck+5p+tb+0+5*tper+56p+ds} {0*vdd} {tck+5p+tb+0+5*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+5*tper+127p-dh} {1*vdd} {tck+5p+tb+0+6*tper+52p+ds} {1*vdd} {tck+5p+tb+0+6*tper+56p+ds} {1*vdd} {tck+5p+tb+0+6*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+6*tper+127p-dh} {0*vdd} {tck+5p+tb+0+7*tper+52p+ds} {0*vdd} {tck+5p+tb+0+7*tper+56p+ds} {0*vdd} {tck+5p+tb+0+7*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+7*tper+127p-dh} {1*vdd} {tck+5p+tb+0+8*tper+52p+ds} {1*vdd} {tck+5p+tb+0+8*tper+56p+ds} {0*vdd} {tck+5p+tb+0+8*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+8*tper+127p-dh} {1*vdd} {tck+5p+tb+0+9*tper+52p+ds} {1*vdd} {tck+5p+tb+0+9*tper+56p+ds} {0*vdd} {tck+5p+tb+0+9*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+9*tper+127p-dh} {1*vdd} {tck+5p+tb+0+10*tper+52p+ds} {1*vdd} {tck+5p+tb+0+10*tper+56p+ds} {0*vdd} {tck+5p+tb+0+10*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+10*tper+127p-dh} {1*vdd} {tck+5p+tb+0+11*tper+52p+ds} {1*vdd} {tck+5p+tb+0+11*tper+56p+ds} {1*vdd} {tck+5p+tb+0+11*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+11*tper+127p-dh} {0*vdd} {tck+5p+tb+0+12*tper+52p+ds} {0*vdd} {tck+5p+tb+0+12*tper+56p+ds} {1*vdd} {tck+5p+tb+0+12*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+12*tper+127p-dh} {0*vdd} {tck+5p+tb+0+13*tper+52p+ds} {0*vdd} {tck+5p+tb+0+13*tper+56p+ds} {0*vdd} {tck+5p+tb+0+13*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+13*tper+127p-dh} {1*vdd} {tck+5p+tb+0+14*tper+52p+ds} {1*vdd} {tck+5p+tb+0+14*tper+56p+ds} {0*vdd} {tck+5p+tb+0+14*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+14*tper+127p-dh} {1*vdd} {tck+5p+tb+0+15*tper+52p+ds} {1*vdd} {tck+5p+tb+0+15*tper+56p+ds} {0*vdd} {tck+5p+tb+0+15*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+15*tper+127p-dh} {1*vdd} {tck+5p+tb+0+16*tper+52p+ds} {1*vdd} {tck+5p+tb+0+16*tper+56p+ds} {1*vdd} {tck+5p+tb+0+16*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+16*tper+127p-dh} {0*vdd} {tck+5p+tb+0+17*tper+52p+ds} {0*vdd} {tck+5p+tb+0+17*tper+56p+ds} {0*vdd} {tck+5p+tb+0+17*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+17*tper+127p-dh} {1*vdd} {tck+5p+tb+0+18*tper+52p+ds} {1*vdd} {tck+5p+tb+0+18*tper+56p+ds} {0*vdd} {tck+5p+tb+0+18*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+18*tper+127p-dh} {1*vdd} {tck+5p+tb+0+19*tper+52p+ds} {1*vdd} {tck+5p+tb+0+19*tper+56p+ds} {0*vdd} {tck+5p+tb+0+19*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+19*tper+127p-dh} {1*vdd} {tck+5p+tb+0+20*tper+52p+ds} {1*vdd} {tck+5p+tb+0+20*tper+56p+ds} {0*vdd} {tck+5p+tb+0+20*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+20*tper+127p-dh} {1*vdd} {tck+5p+tb+0+21*tper+52p+ds} {1*vdd} {tck+5p+tb+0+21*tper+56p+ds} {1*vdd} {tck+5p+tb+0+21*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+21*tper+127p-dh} {0*vdd} {tck+5p+tb+0+22*tper+52p+ds} {0*vdd} {tck+5p+tb+0+22*tper+56p+ds} {0*vdd} {tck+5p+tb+0+22*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+22*tper+127p-dh} {1*vdd} {tck+5p+tb+0+23*tper+52p+ds} {1*vdd} {tck+5p+tb+0+23*tper+56p+ds} {0*vdd} {tck+5p+tb+0+23*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+23*tper+127p-dh} {1*vdd} {tck+5p+tb+0+24*tper+52p+ds} {1*vdd} {tck+5p+tb+0+24*tper+56p+ds} {0*vdd} {tck+5p+tb+0+24*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+24*tper+127p-dh} {1*vdd} {tck+5p+tb+0+25*tper+52p+ds} {1*vdd} {tck+5p+tb+0+25*tper+56p+ds} {0*vdd} {tck+5p+tb+0+25*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+25*tper+127p-dh} {1*vdd} {tck+5p+tb+0+26*tper+52p+ds} {1*vdd} {tck+5p+tb+0+26*tper+56p+ds} {1*vdd} {tck+5p+tb+0+26*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+26*tper+127p-dh} {0*vdd} {tck+5p+tb+0+27*tper+52p+ds} {0*vdd} {tck+5p+tb+0+27*tper+56p+ds} {1*vdd} {tck+5p+tb+0+27*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+27*tper+127p-dh} {0*vdd} {tck+5p+tb+0+28*tper+52p+ds} {0*vdd} {tck+5p+tb+0+28*tper+56p+ds} {0*vdd} {tck+5p+tb+0+28*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+28*tper+127p-dh} {1*vdd} {tck+5p+tb+0+29*tper+52p+ds} {1*vdd} {tck+5p+tb+0+29*tper+56p+ds} {0*vdd} {tck+5p+tb+0+29*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+29*tper+127p-dh} {1*vdd})
vdr dr 0 pwl(
+ 0 {0*vdd} {tck+5p+tb+0+0*tper+52p+ds} {0*vdd} {tck+5p+tb+0+0*tper+56p+ds} {1*vdd} {tck+5p+tb+0+0*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+0*tper+127p-dh} {0*vdd} {tck+5p+tb+0+1*tper+52p+ds} {0*vdd} {tck+5p+tb+0+1*tper+56p+ds} {0*vdd} {tck+5p+tb+0+1*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+1*tper+127p-dh} {1*vdd} {tck+5p+tb+0+2*tper+52p+ds} {1*vdd} {tck+5p+tb+0+2*tper+56p+ds} {0*vdd} {tck+5p+tb+0+2*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+2*tper+127p-dh} {1*vdd} {tck+5p+tb+0+3*tper+52p+ds} {1*vdd} {tck+5p+tb+0+3*tper+56p+ds} {0*vdd} {tck+5p+tb+0+3*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+3*tper+127p-dh} {1*vdd} {tck+5p+tb+0+4*tper+52p+ds} {1*vdd} {tck+5p+tb+0+4*tper+56p+ds} {1*vdd} {tck+5p+tb+0+4*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+4*tper+127p-dh} {0*vdd} {tck+5p+tb+0+5*tper+52p+ds} {0*vdd} {tck+5p+tb+0+5*tper+56p+ds} {0*vdd} {tck+5p+tb+0+5*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+5*tper+127p-dh} {1*vdd} {tck+5p+tb+0+6*tper+52p+ds} {1*vdd} {tck+5p+tb+0+6*tper+56p+ds} {0*vdd} {tck+5p+tb+0+6*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+6*tper+127p-dh} {1*vdd} {tck+5p+tb+0+7*tper+52p+ds} {1*vdd} {tck+5p+tb+0+7*tper+56p+ds} {0*vdd} {tck+5p+tb+0+7*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+7*tper+127p-dh} {1*vdd} {tck+5p+tb+0+8*tper+52p+ds} {1*vdd} {tck+5p+tb+0+8*tper+56p+ds} {0*vdd} {tck+5p+tb+0+8*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+8*tper+127p-dh} {1*vdd} {tck+5p+tb+0+9*tper+52p+ds} {1*vdd} {tck+5p+tb+0+9*tper+56p+ds} {1*vdd} {tck+5p+tb+0+9*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+9*tper+127p-dh} {0*vdd} {tck+5p+tb+0+10*tper+52p+ds} {0*vdd} {tck+5p+tb+0+10*tper+56p+ds} {1*vdd} {tck+5p+tb+0+10*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+10*tper+127p-dh} {0*vdd} {tck+5p+tb+0+11*tper+52p+ds} {0*vdd} {tck+5p+tb+0+11*tper+56p+ds} {1*vdd} {tck+5p+tb+0+11*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+11*tper+127p-dh} {0*vdd} {tck+5p+tb+0+12*tper+52p+ds} {0*vdd} {tck+5p+tb+0+12*tper+56p+ds} {1*vdd} {tck+5p+tb+0+12*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+12*tper+127p-dh} {0*vdd} {tck+5p+tb+0+13*tper+52p+ds} {0*vdd} {tck+5p+tb+0+13*tper+56p+ds} {1*vdd} {tck+5p+tb+0+13*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+13*tper+127p-dh} {0*vdd} {tck+5p+tb+0+14*tper+52p+ds} {0*vdd} {tck+5p+tb+0+14*tper+56p+ds} {1*vdd} {tck+5p+tb+0+14*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+14*tper+127p-dh} {0*vdd} {tck+5p+tb+0+15*tper+52p+ds} {0*vdd} {tck+5p+tb+0+15*tper+56p+ds} {1*vdd} {tck+5p+tb+0+15*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+15*tper+127p-dh} {0*vdd} {tck+5p+tb+0+16*tper+52p+ds} {0*vdd} {tck+5p+tb+0+16*tper+56p+ds} {0*vdd} {tck+5p+tb+0+16*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+16*tper+127p-dh} {1*vdd} {tck+5p+tb+0+17*tper+52p+ds} {1*vdd} {tck+5p+tb+0+17*tper+56p+ds} {0*vdd} {tck+5p+tb+0+17*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+17*tper+127p-dh} {1*vdd} {tck+5p+tb+0+18*tper+52p+ds} {1*vdd} {tck+5p+tb+0+18*tper+56p+ds} {0*vdd} {tck+5p+tb+0+18*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+18*tper+127p-dh} {1*vdd} {tck+5p+tb+0+19*tper+52p+ds} {1*vdd} {tck+5p+tb+0+19*tper+56p+ds} {0*vdd} {tck+5p+tb+0+19*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+19*tper+127p-dh} {1*vdd} {tck+5p+tb+0+20*tper+52p+ds} {1*vdd} {tck+5p+tb+0+20*tper+56p+ds} {1*vdd} {tck+5p+tb+0+20*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+20*tper+127p-dh} {0*vdd} {tck+5p+tb+0+21*tper+52p+ds} {0*vdd} {tck+5p+tb+0+21*tper+56p+ds} {1*vdd} {tck+5p+tb+0+21*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+21*tper+127p-dh} {0*vdd} {tck+5p+tb+0+22*tper+52p+ds} {0*vdd} {tck+5p+tb+0+22*tper+56p+ds} {1*vdd} {tck+5p+tb+0+22*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+22*tper+127p-dh} {0*vdd} {tck+5p+tb+0+23*tper+52p+ds} {0*vdd} {tck+5p+tb+0+23*tper+56p+ds} {1*vdd} {tck+5p+tb+0+23*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+23*tper+127p-dh} {0*vdd} {tck+5p+tb+0+24*tper+52p+ds} {0*vdd} {tck+5p+tb+0+24*tper+56p+ds} {1*vdd} {tck+5p+tb+0+24*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+24*tper+127p-dh} {0*vdd} {tck+5p+tb+0+25*tper+52p+ds} {0*vdd} {tck+5p+tb+0+25*tper+56p+ds} {0*vdd} {tck+5p+tb+0+25*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+25*tper+127p-dh} {1*vdd} {tck+5p+tb+0+26*tper+52p+ds} {1*vdd} {tck+5p+tb+0+26*tper+56p+ds} {0*vdd} {tck+5p+tb+0+26*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+26*tper+127p-dh} {1*vdd} {tck+5p+tb+0+27*tper+52p+ds} {1*vdd} {tck+5p+tb+0+27*tper+56p+ds} {1*vdd} {tck+5p+tb+0+27*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+27*tper+127p-dh} {0*vdd} {tck+5p+tb+0+28*tper+52p+ds} {0*vdd} {tck+5p+tb+0+28*tper+56p+ds} {0*vdd} {tck+5p+tb+0+28*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+0+28*tper+127p-dh} {1*vdd} {tck+5p+tb+0+29*tper+52p+ds} {1*vdd} {tck+5p+tb+0+29*tper+56p+ds} {1*vdd} {tck+5p+tb+0+29*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+0+29*tper+127p-dh} {0*vdd})
vdo do 0 pwl(
+ 0 {1*vdd} {tck+5p+tb+tper/2+0*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+0*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+0*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+0*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+1*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+1*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+1*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+1*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+2*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+2*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+2*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+2*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+3*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+3*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+3*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+3*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+4*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+4*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+4*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+4*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+5*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+5*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+5*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+5*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+6*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+6*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+6*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+6*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+7*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+7*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+7*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+7*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+8*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+8*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+8*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+8*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+9*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+9*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+9*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+9*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+10*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+10*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+10*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+10*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+11*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+11*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+11*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+11*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+12*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+12*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+12*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+12*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+13*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+13*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+13*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+13*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+14*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+14*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+14*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+14*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+15*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+15*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+15*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+15*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+16*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+16*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+16*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+16*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+17*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+17*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+17*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+17*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+18*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+18*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+18*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+18*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+19*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+19*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+19*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+19*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+20*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+20*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+20*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+20*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+21*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+21*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+21*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+21*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+22*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+22*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+22*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+22*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+23*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+23*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+23*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+23*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+24*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+24*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+24*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+24*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+25*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+25*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+25*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+25*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+26*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+26*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+26*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+26*tper+127p-dh} {0*vdd} {tck+5p+tb+tper/2+27*tper+52p+ds} {0*vdd} {tck+5p+tb+tper/2+27*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+27*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+27*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+28*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+28*tper+56p+ds} {0*vdd} {tck+5p+tb+tper/2+28*tper+123p-dh} {0*vdd}
+ {tck+5p+tb+tper/2+28*tper+127p-dh} {1*vdd} {tck+5p+tb+tper/2+29*tper+52p+ds} {1*vdd} {tck+5p+tb+tper/2+29*tper+56p+ds} {1*vdd} {tck+5p+tb+tper/2+29*tper+123p-dh} {1*vdd}
+ {tck+5p+tb+tper/2+29*tper+127p-dh} {0*vdd})
.control
* run 0: the cke buffer delay, to place the held bits on the real sample instants
tran 0.5p 300p
let vh = 0.5*v(vdd)[0]
meas tran tck0 when v(ck0)=$&vh rise=1
meas tran tcke when v(cke)=$&vh rise=1
meas tran tck1 when v(ck0)=$&vh rise=2
let tbe = tcke - tck0
set tbs = "$&tbe"
let tp = tck1 - tck0
set tper_s = "$&tp"
alterparam tb = $tbs
* runs 1..13: 1 the nominal window; 2..7 bisection on ds (setup); 8..13 bisection on dh (hold)
set irun = 1
set lo_s = 0
set hi_s = 72e-12
repeat 13
 if $irun eq 2
  set lo_s = 0
  set hi_s = 72e-12
 end
 if $irun eq 8
  set r_su = "$lo_s"
  set r_suhi = "$hi_s"
  alterparam ds = 0
  set lo_s = 0
  set hi_s = 72e-12
 end
 if $irun ge 2
  let mid = ($lo_s + $hi_s)/2
  set mid_s = "$&mid"
  if $irun le 7
   alterparam ds = $mid_s
  else
   alterparam dh = $mid_s
  end
 end
 reset
 tran 1p 4037.5p
 let vh = 0.5*v(vdd)[0]
 let tper = $tper_s
 compose pate values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0
 compose patr values 1 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 0 1
 compose pato values 0 1 1 0 0 1 1 1 1 1 0 0 1 1 0 0 1 1 1 1 1 0 1 1 0 0 1 0 0 1
 let nerr = 0
 let nbits = 0
 let nwords = 0
 let qmin = 1
 let qmax = 0
 let skmin = 1
 let skmax = -1
 let s2lmin = 1
 let l2smin = 1
 let tend = time[length(time)-1]
* even and error words: the J-th fall of the even ck2g, made by the falling ckre edge number m
* (ck270 falls mid-swing at tck + 5 ps + 1.25 + m periods); q3 holds even bit m, q0 bit m - 3
 let prevok = 0
 let j = 1
 while j le 6
  let tf = -1
  meas tran tf when v(ck2ge)=$&vh fall=$&j
  let m = floor((tf - 105p - 1.25*tper)/tper)
  if (m ge 4) and (m le 30 - 1) and (tf + 500p lt tend)
   let tr = -1
   meas tran tr when v(ck2ge)=$&vh rise=1 td=$&tf
   let nwords = nwords + 2
   foreach dm e r
    let patx = pat$dm
    let i = 0
    while i le 3
     let kk = m - 3 + i
     let ex = patx[kk]
     let exprev = ex
     if prevok
      let kp = kk - 4
      let exprev = patx[kp]
     end
     foreach dt 0 100p 200p 300p 400p 480p
      let ts = tf + $dt
      if $dt eq 0
       let ts = tr
      end
      let q = -1
      meas tran q find v(q$dm$&i) at=$&ts
      let nerr = nerr + abs((q gt vh) - ex)
      let nbits = nbits + 1
     end
     if (ex ne exprev) and ($irun eq 1)
      let tq = -1
      meas tran tq when v(q$dm$&i)=$&vh cross=1 td=$&tf
      let x = tq - tf
      let qmin = qmin + (x - qmin)*(x lt qmin)
      let qmax = qmax + (x - qmax)*(x gt qmax)
     end
     let i = i + 1
    end
   end
   if ($irun eq 1) and (m ge 10)
* the load race: ck2gb rising in the even data demux4 against the ckre rising edges either side
    let tl = -1
    meas tran tl when v(xdme.ck2gb)=$&vh rise=1 td=$&tf
    let tlb = tl - 125p
    let tsb = -1
    let tsa = -1
    meas tran tsb when v(ckre)=$&vh rise=1 td=$&tlb
    meas tran tsa when v(ckre)=$&vh rise=1 td=$&tl
    let x = tl - tsb
    let s2lmin = s2lmin + (x - s2lmin)*(x lt s2lmin)
    let x = tsa - tl
    let l2smin = l2smin + (x - l2smin)*(x lt l2smin)
* the odd ck2g fall just before this even fall
    let tob = tf - 250p
    let tfo = -1
    meas tran tfo when v(ck2go)=$&vh fall=1 td=$&tob
    let x = tfo - tf
    let skmin = skmin + (x - skmin)*(x lt skmin)
    let skmax = skmax + (x - skmax)*(x gt skmax)
   end
   let prevok = 1
  end
  let j = j + 1
 end
* odd words: the J-th fall of the odd ck2g, made by the falling ckro edge number m (ck90 falls
* mid-swing at tck + 5 ps + 0.75 + m periods); q3 holds odd bit m - 1, q0 bit m - 4; checked at the
* odd ck2g rising and at the even ck2g rising that follows the odd fall (where the logic samples)
 let prevok = 0
 let j = 1
 while j le 5
  let tf = -1
  meas tran tf when v(ck2go)=$&vh fall=$&j
  let m = floor((tf - 105p - 0.75*tper)/tper)
  if (m ge 5) and (m le 30) and (tf + 562.5p lt tend)
   let tr = -1
   let tre = -1
   meas tran tr when v(ck2go)=$&vh rise=1 td=$&tf
   meas tran tre when v(ck2ge)=$&vh rise=1 td=$&tf
   let nwords = nwords + 1
   let i = 0
   while i le 3
    let kk = m - 4 + i
    let ex = pato[kk]
    let exprev = ex
    if prevok
     let kp = kk - 4
     let exprev = pato[kp]
    end
    foreach dt 0 1 100p 200p 300p 400p 480p
     let ts = tf + $dt
     if $dt eq 0
      let ts = tr
     end
     if $dt eq 1
      let ts = tre
     end
     let q = -1
     meas tran q find v(qo$&i) at=$&ts
     let nerr = nerr + abs((q gt vh) - ex)
     let nbits = nbits + 1
    end
    if (ex ne exprev) and ($irun eq 1)
     let tq = -1
     meas tran tq when v(qo$&i)=$&vh cross=1 td=$&tf
     let x = tq - tf
     let qmin = qmin + (x - qmin)*(x lt qmin)
     let qmax = qmax + (x - qmax)*(x gt qmax)
    end
    let i = i + 1
   end
   let prevok = 1
  end
  let j = j + 1
 end
 if $irun eq 1
  let tw0 = 1.1n
  let tw1 = tw0 + 16*125p
  meas tran idd avg i(vdd) from=$&tw0 to=$&tw1
  meas tran idr avg i(vddr) from=$&tw0 to=$&tw1
  let pdd = -idd*v(vdd)[0]*1e6
  let pdr = -idr*v(vdd)[0]*1e6
* the window against the retime edge, at a cke rising edge after reset
  let tce = -1
  let tcr = -1
  meas tran tce when v(cke)=$&vh rise=5
  meas tran tcr when v(ckre)=$&vh rise=1 td=$&tce
  let sw = (tcr - tce - 54p)*1e12
  let hw = (tce + 125p - tcr)*1e12
  set r_nerr = $&nerr
  set r_nbits = "$&nbits"
  set r_nwords = "$&nwords"
  set r_qmin = "$&qmin"
  set r_qmax = "$&qmax"
  set r_skmin = "$&skmin"
  set r_skmax = "$&skmax"
  set r_s2lmin = "$&s2lmin"
  set r_l2smin = "$&l2smin"
  set r_pdd = "$&pdd"
  set r_pdr = "$&pdr"
  set r_sw = "$&sw"
  set r_hw = "$&hw"
 else
  if nerr eq 0
   set lo_s = "$mid_s"
  else
   set hi_s = "$mid_s"
  end
 end
 let r = $irun + 1
 set irun = "$&r"
end
set r_ho = "$lo_s"
* a search whose upper end never failed has not bracketed the margin: it counts as a failure
let nub = ($r_suhi ge 72e-12) + ($hi_s ge 72e-12)
echo "margin_search_unbracketed = $&nub"
let x = $r_nerr
echo "word_bit_errors = $&x"
echo "word_bits_checked = $r_nbits"
echo "words_checked = $r_nwords"
let x = $r_qmin*1e12
echo "q_change_min_ps = $&x"
let x = $r_qmax*1e12
echo "q_change_max_ps = $&x"
let x = $r_skmin*1e12
echo "odd_minus_even_fall_min_ps = $&x"
let x = $r_skmax*1e12
echo "odd_minus_even_fall_max_ps = $&x"
let x = $r_s2lmin*1e12
echo "shift_to_load_min_ps = $&x"
let x = $r_l2smin*1e12
echo "load_to_shift_min_ps = $&x"
echo "setup_window_ps = $r_sw"
echo "hold_window_ps = $r_hw"
let x = $r_su*1e12
echo "setup_margin_ps = $&x"
let x = $r_ho*1e12
echo "hold_margin_ps = $&x"
echo "demux_div_power_uw = $r_pdd"
echo "retime_buf_power_uw = $r_pdr"
.endc
.end
