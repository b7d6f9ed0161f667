dig_h2ser: h2_ser switching after each edge of ck0 / ck0b, settling, and the signed tap at each sample
* Unit deck (signoff form). Ideal 8 GHz ck0/ck180 -> clk_buf -> cke/cko, loaded as in the lane by
* stand-ins (3 StrongARM clk pins at 1.5 fF, one hold-latch ck at 0.5 fF on cke; 2 + 1 on cko).
* deh/doh are the held bits as the plan gives them: valid from 54 ps after their sample until the
* hold latch reopens 2 UI after it, and the WRONG value (the complement) from then until 54 ps after
* the next sample - the worst a reopened latch can show. hp/hn drive 2 fF each (summer h2 gates).
* Full-rate bit n is sampled at the n-th cke/cko rising edge s(n) (cke for even n, cko for odd n;
* the cke falling edge coincides with cko rising); the tap must show d(n-2) xor hs there.
* The pattern runs twice, at sign hs = 0 (the tap is d(n-2)) and hs = 1 (the tap is not d(n-2), DR13),
* each from its own operating point with hs static. Figures per sign, suffix _hs0 / _hs1, and without a
* suffix the worst of the two (least start and delay, greatest delay and settling, errors and counts
* summed). Times in ps from the cke mid-swing crossing s(n) to the tap v(hp) - v(hn), over every sample
* where the tap moves, d(n-1) != d(n-2):
*   h2_start_min_ps   earliest departure of the tap by 10 % of its swing (>= 15 at ff by the plan)
*   h2_delay_min_ps / h2_delay_max_ps   tap zero crossing
*   h2_settle_max_ps  latest arrival within 5 % of the final rail on both sides (95 % settled)
*   h2_errors         samples where the tap is not d(n-2) xor hs, 95 % settled, at s(n) and at s(n) + 14 ps
*                     (the slicer aperture); must be 0.  h2_samples_checked (76 a sign: 38 samples at
*                     two instants), h2_switches_measured (21 a sign); other counts add to h2_errors.
*   h2_power_uw       h2_ser supply power (the greater of the two signs); clkbuf_e_delay_ps the cke
*                     buffer delay (data placement)
.param tper={2n/gbps} ui={1n/gbps} tck=100p tb=12p hsv=0
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vck0 ck0 0 pulse(0 {vdd} {tck} 10p 10p {tper/2-10p} {tper})
vck180 ck180 0 pulse(0 {vdd} {tck+tper/2} 10p 10p {tper/2-10p} {tper})
xbe ck0 cke vddb 0 clk_buf
xbo ck180 cko vddb 0 clk_buf
* stand-in loads: cke 3 StrongARM clk (1.5 fF each) + hold latch (0.5 fF); cko 2 StrongARM + latch
cle cke 0 5f
clo cko 0 3.5f
* the tap's sign, static (the logic's h2_sgn)
vhs hs 0 {hsv*vdd}
xh deh doh cke cko hs hp hn vdd 0 h2_ser
* summer h2 pair gates (stand-in, 2 fF a side)
chp hp 0 2f
chn hn 0 2f
* the tap as the summer sees it, for the measures
bdiff hd 0 v=v(hp)-v(hn)
* even held bit (full-rate bits 0, 2, 4, ...) and odd held bit (1, 3, 5, ...)
vdeh deh 0 pwl(
+ 0 {0*vdd} {tck+5p+tb+0*ui+52p} {0*vdd} {tck+5p+tb+0*ui+56p} {1*vdd} {tck+5p+tb+0*ui+123p} {1*vdd}
+ {tck+5p+tb+0*ui+127p} {0*vdd} {tck+5p+tb+2*ui+52p} {0*vdd} {tck+5p+tb+2*ui+56p} {0*vdd} {tck+5p+tb+2*ui+123p} {0*vdd}
+ {tck+5p+tb+2*ui+127p} {1*vdd} {tck+5p+tb+4*ui+52p} {1*vdd} {tck+5p+tb+4*ui+56p} {0*vdd} {tck+5p+tb+4*ui+123p} {0*vdd}
+ {tck+5p+tb+4*ui+127p} {1*vdd} {tck+5p+tb+6*ui+52p} {1*vdd} {tck+5p+tb+6*ui+56p} {1*vdd} {tck+5p+tb+6*ui+123p} {1*vdd}
+ {tck+5p+tb+6*ui+127p} {0*vdd} {tck+5p+tb+8*ui+52p} {0*vdd} {tck+5p+tb+8*ui+56p} {1*vdd} {tck+5p+tb+8*ui+123p} {1*vdd}
+ {tck+5p+tb+8*ui+127p} {0*vdd} {tck+5p+tb+10*ui+52p} {0*vdd} {tck+5p+tb+10*ui+56p} {0*vdd} {tck+5p+tb+10*ui+123p} {0*vdd}
+ {tck+5p+tb+10*ui+127p} {1*vdd} {tck+5p+tb+12*ui+52p} {1*vdd} {tck+5p+tb+12*ui+56p} {1*vdd} {tck+5p+tb+12*ui+123p} {1*vdd}
+ {tck+5p+tb+12*ui+127p} {0*vdd} {tck+5p+tb+14*ui+52p} {0*vdd} {tck+5p+tb+14*ui+56p} {1*vdd} {tck+5p+tb+14*ui+123p} {1*vdd}
+ {tck+5p+tb+14*ui+127p} {0*vdd} {tck+5p+tb+16*ui+52p} {0*vdd} {tck+5p+tb+16*ui+56p} {0*vdd} {tck+5p+tb+16*ui+123p} {0*vdd}
+ {tck+5p+tb+16*ui+127p} {1*vdd} {tck+5p+tb+18*ui+52p} {1*vdd} {tck+5p+tb+18*ui+56p} {1*vdd} {tck+5p+tb+18*ui+123p} {1*vdd}
+ {tck+5p+tb+18*ui+127p} {0*vdd} {tck+5p+tb+20*ui+52p} {0*vdd} {tck+5p+tb+20*ui+56p} {1*vdd} {tck+5p+tb+20*ui+123p} {1*vdd}
+ {tck+5p+tb+20*ui+127p} {0*vdd} {tck+5p+tb+22*ui+52p} {0*vdd} {tck+5p+tb+22*ui+56p} {0*vdd} {tck+5p+tb+22*ui+123p} {0*vdd}
+ {tck+5p+tb+22*ui+127p} {1*vdd} {tck+5p+tb+24*ui+52p} {1*vdd} {tck+5p+tb+24*ui+56p} {1*vdd} {tck+5p+tb+24*ui+123p} {1*vdd}
+ {tck+5p+tb+24*ui+127p} {0*vdd} {tck+5p+tb+26*ui+52p} {0*vdd} {tck+5p+tb+26*ui+56p} {1*vdd} {tck+5p+tb+26*ui+123p} {1*vdd}
+ {tck+5p+tb+26*ui+127p} {0*vdd} {tck+5p+tb+28*ui+52p} {0*vdd} {tck+5p+tb+28*ui+56p} {1*vdd} {tck+5p+tb+28*ui+123p} {1*vdd}
+ {tck+5p+tb+28*ui+127p} {0*vdd} {tck+5p+tb+30*ui+52p} {0*vdd} {tck+5p+tb+30*ui+56p} {0*vdd} {tck+5p+tb+30*ui+123p} {0*vdd}
+ {tck+5p+tb+30*ui+127p} {1*vdd} {tck+5p+tb+32*ui+52p} {1*vdd} {tck+5p+tb+32*ui+56p} {0*vdd} {tck+5p+tb+32*ui+123p} {0*vdd}
+ {tck+5p+tb+32*ui+127p} {1*vdd} {tck+5p+tb+34*ui+52p} {1*vdd} {tck+5p+tb+34*ui+56p} {0*vdd} {tck+5p+tb+34*ui+123p} {0*vdd}
+ {tck+5p+tb+34*ui+127p} {1*vdd} {tck+5p+tb+36*ui+52p} {1*vdd} {tck+5p+tb+36*ui+56p} {1*vdd} {tck+5p+tb+36*ui+123p} {1*vdd}
+ {tck+5p+tb+36*ui+127p} {0*vdd} {tck+5p+tb+38*ui+52p} {0*vdd} {tck+5p+tb+38*ui+56p} {0*vdd} {tck+5p+tb+38*ui+123p} {0*vdd}
+ {tck+5p+tb+38*ui+127p} {1*vdd})
vdoh doh 0 pwl(
+ 0 {0*vdd} {tck+5p+tb+1*ui+52p} {0*vdd} {tck+5p+tb+1*ui+56p} {1*vdd} {tck+5p+tb+1*ui+123p} {1*vdd}
+ {tck+5p+tb+1*ui+127p} {0*vdd} {tck+5p+tb+3*ui+52p} {0*vdd} {tck+5p+tb+3*ui+56p} {1*vdd} {tck+5p+tb+3*ui+123p} {1*vdd}
+ {tck+5p+tb+3*ui+127p} {0*vdd} {tck+5p+tb+5*ui+52p} {0*vdd} {tck+5p+tb+5*ui+56p} {0*vdd} {tck+5p+tb+5*ui+123p} {0*vdd}
+ {tck+5p+tb+5*ui+127p} {1*vdd} {tck+5p+tb+7*ui+52p} {1*vdd} {tck+5p+tb+7*ui+56p} {1*vdd} {tck+5p+tb+7*ui+123p} {1*vdd}
+ {tck+5p+tb+7*ui+127p} {0*vdd} {tck+5p+tb+9*ui+52p} {0*vdd} {tck+5p+tb+9*ui+56p} {0*vdd} {tck+5p+tb+9*ui+123p} {0*vdd}
+ {tck+5p+tb+9*ui+127p} {1*vdd} {tck+5p+tb+11*ui+52p} {1*vdd} {tck+5p+tb+11*ui+56p} {0*vdd} {tck+5p+tb+11*ui+123p} {0*vdd}
+ {tck+5p+tb+11*ui+127p} {1*vdd} {tck+5p+tb+13*ui+52p} {1*vdd} {tck+5p+tb+13*ui+56p} {0*vdd} {tck+5p+tb+13*ui+123p} {0*vdd}
+ {tck+5p+tb+13*ui+127p} {1*vdd} {tck+5p+tb+15*ui+52p} {1*vdd} {tck+5p+tb+15*ui+56p} {1*vdd} {tck+5p+tb+15*ui+123p} {1*vdd}
+ {tck+5p+tb+15*ui+127p} {0*vdd} {tck+5p+tb+17*ui+52p} {0*vdd} {tck+5p+tb+17*ui+56p} {0*vdd} {tck+5p+tb+17*ui+123p} {0*vdd}
+ {tck+5p+tb+17*ui+127p} {1*vdd} {tck+5p+tb+19*ui+52p} {1*vdd} {tck+5p+tb+19*ui+56p} {0*vdd} {tck+5p+tb+19*ui+123p} {0*vdd}
+ {tck+5p+tb+19*ui+127p} {1*vdd} {tck+5p+tb+21*ui+52p} {1*vdd} {tck+5p+tb+21*ui+56p} {0*vdd} {tck+5p+tb+21*ui+123p} {0*vdd}
+ {tck+5p+tb+21*ui+127p} {1*vdd} {tck+5p+tb+23*ui+52p} {1*vdd} {tck+5p+tb+23*ui+56p} {1*vdd} {tck+5p+tb+23*ui+123p} {1*vdd}
+ {tck+5p+tb+23*ui+127p} {0*vdd} {tck+5p+tb+25*ui+52p} {0*vdd} {tck+5p+tb+25*ui+56p} {1*vdd} {tck+5p+tb+25*ui+123p} {1*vdd}
+ {tck+5p+tb+25*ui+127p} {0*vdd} {tck+5p+tb+27*ui+52p} {0*vdd} {tck+5p+tb+27*ui+56p} {0*vdd} {tck+5p+tb+27*ui+123p} {0*vdd}
+ {tck+5p+tb+27*ui+127p} {1*vdd} {tck+5p+tb+29*ui+52p} {1*vdd} {tck+5p+tb+29*ui+56p} {1*vdd} {tck+5p+tb+29*ui+123p} {1*vdd}
+ {tck+5p+tb+29*ui+127p} {0*vdd} {tck+5p+tb+31*ui+52p} {0*vdd} {tck+5p+tb+31*ui+56p} {0*vdd} {tck+5p+tb+31*ui+123p} {0*vdd}
+ {tck+5p+tb+31*ui+127p} {1*vdd} {tck+5p+tb+33*ui+52p} {1*vdd} {tck+5p+tb+33*ui+56p} {1*vdd} {tck+5p+tb+33*ui+123p} {1*vdd}
+ {tck+5p+tb+33*ui+127p} {0*vdd} {tck+5p+tb+35*ui+52p} {0*vdd} {tck+5p+tb+35*ui+56p} {0*vdd} {tck+5p+tb+35*ui+123p} {0*vdd}
+ {tck+5p+tb+35*ui+127p} {1*vdd} {tck+5p+tb+37*ui+52p} {1*vdd} {tck+5p+tb+37*ui+56p} {1*vdd} {tck+5p+tb+37*ui+123p} {1*vdd}
+ {tck+5p+tb+37*ui+127p} {0*vdd} {tck+5p+tb+39*ui+52p} {0*vdd} {tck+5p+tb+39*ui+56p} {1*vdd} {tck+5p+tb+39*ui+123p} {1*vdd}
+ {tck+5p+tb+39*ui+127p} {0*vdd})
.control
* run 1: the cke buffer delay, to place the held bits on the real sample instants
tran 1p 300p
let vh = 0.5*v(vdd)[0]
meas tran tck0 when v(ck0)=$&vh rise=1
meas tran tcke when v(cke)=$&vh rise=1
let tbe = tcke - tck0
set tbs = "$&tbe"
alterparam tb = $tbs
* runs 2 and 3: the pattern (full-rate bits 0..39) at hs = 0 and hs = 1
* each tran makes a new current plot, so the figures of each sign are kept in shell variables
foreach hss 0 1
 alterparam hsv = $hss
 reset
 tran 0.5p 2787.5p
 compose d values 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 1 0 1 1 0 0 0 1 0 0 1 1 0 1
 let hsn = $hss
 let vh = 0.5*v(vdd)[0]
 let vr = v(vdd)[0]
 let smin = 1
 let dmin = 1
 let dmax = 0
 let stmax = 0
 let nerr = 0
 let nchk = 0
 let nsw = 0
* the hs source as simulated, so a sign that did not reach the circuit fails
 meas tran vhsm find v(hs) at=1n
 if abs(vhsm - hsn*vr) gt 0.05*vr
  echo "hs is $&vhsm V, not the sign $hss"
  let nerr = nerr + 1000
 end
* sample n: the (n+1)-th mid-swing crossing of cke (it starts low)
 let n = 2
 while n le 39
  let c = n + 1
  let te = -1
  meas tran te when v(cke)=$&vh cross=$&c
  let k2 = n - 2
  let k1 = n - 1
* the tap's bits: d xor hs
  let old = d[k2] + hsn - 2*d[k2]*hsn
  let new = d[k1] + hsn - 2*d[k1]*hsn
  let sg = 2*old - 1
  foreach off 0 14p
   let ts = te + $off
   let vs = -9
   meas tran vs find v(hd) at=$&ts
   let nerr = nerr + (sg*vs lt 0.9*vr)
   let nchk = nchk + 1
  end
  if new ne old
   let t10 = -1
   let t50 = -1
   let t95 = -1
   if new eq 1
    let l10 = -0.8*vr
    let l95 = 0.9*vr
    meas tran t10 when v(hd)=$&l10 rise=1 td=$&te
    meas tran t50 when v(hd)=0 rise=1 td=$&te
    meas tran t95 when v(hd)=$&l95 rise=1 td=$&te
   else
    let l10 = 0.8*vr
    let l95 = -0.9*vr
    meas tran t10 when v(hd)=$&l10 fall=1 td=$&te
    meas tran t50 when v(hd)=0 fall=1 td=$&te
    meas tran t95 when v(hd)=$&l95 fall=1 td=$&te
   end
* a failed measure keeps -1 (before te): it counts as an error, not as a time
   if t10 lt te or t50 lt te or t95 lt te
    echo "sign $hss sample $&n: a switching measure failed"
    let nerr = nerr + 1
   end
   let x = t10 - te
   let smin = smin + (x - smin)*(x lt smin)
   let x = t50 - te
   let dmin = dmin + (x - dmin)*(x lt dmin)
   let dmax = dmax + (x - dmax)*(x gt dmax)
   let x = t95 - te
   let stmax = stmax + (x - stmax)*(x gt stmax)
   let nsw = nsw + 1
  end
  let n = n + 1
 end
* power of h2_ser over 16 whole clock periods
 if nchk ne 76 or nsw ne 21
  echo "sign $hss: $&nchk samples checked and $&nsw switches measured, not 76 and 21"
  let nerr = nerr + 1
 end
 meas tran ih avg i(vdd) from=350p to=2350p
 let ph = -ih*vr*1e6
 let x = smin*1e12
 echo "h2_start_min_ps_hs$hss = $&x"
 let x = dmin*1e12
 echo "h2_delay_min_ps_hs$hss = $&x"
 let x = dmax*1e12
 echo "h2_delay_max_ps_hs$hss = $&x"
 let x = stmax*1e12
 echo "h2_settle_max_ps_hs$hss = $&x"
 echo "h2_errors_hs$hss = $&nerr"
 echo "h2_samples_checked_hs$hss = $&nchk"
 echo "h2_switches_measured_hs$hss = $&nsw"
 echo "h2_power_uw_hs$hss = $&ph"
 set smin_hs$hss = "$&smin"
 set dmin_hs$hss = "$&dmin"
 set dmax_hs$hss = "$&dmax"
 set stmax_hs$hss = "$&stmax"
 set nerr_hs$hss = "$&nerr"
 set nchk_hs$hss = "$&nchk"
 set nsw_hs$hss = "$&nsw"
 set ph_hs$hss = "$&ph"
end
let a = $smin_hs0
let b = $smin_hs1
let x = (a + (b - a)*(b lt a))*1e12
echo "h2_start_min_ps = $&x"
let a = $dmin_hs0
let b = $dmin_hs1
let x = (a + (b - a)*(b lt a))*1e12
echo "h2_delay_min_ps = $&x"
let a = $dmax_hs0
let b = $dmax_hs1
let x = (a + (b - a)*(b gt a))*1e12
echo "h2_delay_max_ps = $&x"
let a = $stmax_hs0
let b = $stmax_hs1
let x = (a + (b - a)*(b gt a))*1e12
echo "h2_settle_max_ps = $&x"
let x = $nerr_hs0 + $nerr_hs1
echo "h2_errors = $&x"
let x = $nchk_hs0 + $nchk_hs1
echo "h2_samples_checked = $&x"
let x = $nsw_hs0 + $nsw_hs1
echo "h2_switches_measured = $&x"
let a = $ph_hs0
let b = $ph_hs1
let x = a + (b - a)*(b gt a)
echo "h2_power_uw = $&x"
let x = $tbs*1e12
echo "clkbuf_e_delay_ps = $&x"
.endc
.end
