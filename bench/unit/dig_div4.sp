dig_div4: even/odd ck2g interleave for the power-on rstb released at 8 offsets across 125 ps
* Unit deck (signoff form, meant for tt). Ideal quadrature clocks at gbps/2; each pair has its own
* clk_buf for ck270 (even retime, ckre) and ck90 (odd retime, ckro), as in the lane.
* Pairs 0..7, as the lane wires them: the even div4 takes the bench's rstb, released at
* 400 ps + k x 15.625 ps; the odd div4's rstb is the even ck2g (the odd divider loads the even count).
* Pairs 8..15, for contrast: both div4 take the same released rstb, each synchronising it alone.
* Figures (ps, measured on the falls after 2.5 ns):
*   skew_k_ps       odd ck2g fall less the nearest even ck2g fall, pair k (lane wiring)
*   skew_min_ps / skew_max_ps    over pairs 0..7: equal within a few ps means a fixed interleave
*   alone_skew_k_ps, alone_skew_min_ps / alone_skew_max_ps   the same for pairs 8..15
*   div_period_errors   even and odd ck2g periods off 500 ps by more than 2 ps, all pairs (must be 0)
.param tper={2n/gbps} tck=100p
vdd vdd 0 {vdd}
vck90 ck90 0 pulse(0 {vdd} {tck+tper/4} 10p 10p {tper/2-10p} {tper})
vck270 ck270 0 pulse(0 {vdd} {tck+3*tper/4} 10p 10p {tper/2-10p} {tper})
* pair 0: rstb released at 400 ps (lane wiring)
vr0 rst0 0 pwl(0 0 395p 0 405p {vdd})
xbre0 ck270 ckre0 vdd 0 clk_buf
xbro0 ck90 ckro0 vdd 0 clk_buf
xde0 ckre0 rst0 ge0 vdd 0 div4
xdo0 ckro0 ge0 go0 vdd 0 div4
* pair 1: rstb released at 415.625 ps (lane wiring)
vr1 rst1 0 pwl(0 0 410.625p 0 420.625p {vdd})
xbre1 ck270 ckre1 vdd 0 clk_buf
xbro1 ck90 ckro1 vdd 0 clk_buf
xde1 ckre1 rst1 ge1 vdd 0 div4
xdo1 ckro1 ge1 go1 vdd 0 div4
* pair 2: rstb released at 431.25 ps (lane wiring)
vr2 rst2 0 pwl(0 0 426.25p 0 436.25p {vdd})
xbre2 ck270 ckre2 vdd 0 clk_buf
xbro2 ck90 ckro2 vdd 0 clk_buf
xde2 ckre2 rst2 ge2 vdd 0 div4
xdo2 ckro2 ge2 go2 vdd 0 div4
* pair 3: rstb released at 446.875 ps (lane wiring)
vr3 rst3 0 pwl(0 0 441.875p 0 451.875p {vdd})
xbre3 ck270 ckre3 vdd 0 clk_buf
xbro3 ck90 ckro3 vdd 0 clk_buf
xde3 ckre3 rst3 ge3 vdd 0 div4
xdo3 ckro3 ge3 go3 vdd 0 div4
* pair 4: rstb released at 462.5 ps (lane wiring)
vr4 rst4 0 pwl(0 0 457.5p 0 467.5p {vdd})
xbre4 ck270 ckre4 vdd 0 clk_buf
xbro4 ck90 ckro4 vdd 0 clk_buf
xde4 ckre4 rst4 ge4 vdd 0 div4
xdo4 ckro4 ge4 go4 vdd 0 div4
* pair 5: rstb released at 478.125 ps (lane wiring)
vr5 rst5 0 pwl(0 0 473.125p 0 483.125p {vdd})
xbre5 ck270 ckre5 vdd 0 clk_buf
xbro5 ck90 ckro5 vdd 0 clk_buf
xde5 ckre5 rst5 ge5 vdd 0 div4
xdo5 ckro5 ge5 go5 vdd 0 div4
* pair 6: rstb released at 493.75 ps (lane wiring)
vr6 rst6 0 pwl(0 0 488.75p 0 498.75p {vdd})
xbre6 ck270 ckre6 vdd 0 clk_buf
xbro6 ck90 ckro6 vdd 0 clk_buf
xde6 ckre6 rst6 ge6 vdd 0 div4
xdo6 ckro6 ge6 go6 vdd 0 div4
* pair 7: rstb released at 509.375 ps (lane wiring)
vr7 rst7 0 pwl(0 0 504.375p 0 514.375p {vdd})
xbre7 ck270 ckre7 vdd 0 clk_buf
xbro7 ck90 ckro7 vdd 0 clk_buf
xde7 ckre7 rst7 ge7 vdd 0 div4
xdo7 ckro7 ge7 go7 vdd 0 div4
* pair 8: rstb released at 400 ps (both on rstb)
vr8 rst8 0 pwl(0 0 395p 0 405p {vdd})
xbre8 ck270 ckre8 vdd 0 clk_buf
xbro8 ck90 ckro8 vdd 0 clk_buf
xde8 ckre8 rst8 ge8 vdd 0 div4
xdo8 ckro8 rst8 go8 vdd 0 div4
* pair 9: rstb released at 415.625 ps (both on rstb)
vr9 rst9 0 pwl(0 0 410.625p 0 420.625p {vdd})
xbre9 ck270 ckre9 vdd 0 clk_buf
xbro9 ck90 ckro9 vdd 0 clk_buf
xde9 ckre9 rst9 ge9 vdd 0 div4
xdo9 ckro9 rst9 go9 vdd 0 div4
* pair 10: rstb released at 431.25 ps (both on rstb)
vr10 rst10 0 pwl(0 0 426.25p 0 436.25p {vdd})
xbre10 ck270 ckre10 vdd 0 clk_buf
xbro10 ck90 ckro10 vdd 0 clk_buf
xde10 ckre10 rst10 ge10 vdd 0 div4
xdo10 ckro10 rst10 go10 vdd 0 div4
* pair 11: rstb released at 446.875 ps (both on rstb)
vr11 rst11 0 pwl(0 0 441.875p 0 451.875p {vdd})
xbre11 ck270 ckre11 vdd 0 clk_buf
xbro11 ck90 ckro11 vdd 0 clk_buf
xde11 ckre11 rst11 ge11 vdd 0 div4
xdo11 ckro11 rst11 go11 vdd 0 div4
* pair 12: rstb released at 462.5 ps (both on rstb)
vr12 rst12 0 pwl(0 0 457.5p 0 467.5p {vdd})
xbre12 ck270 ckre12 vdd 0 clk_buf
xbro12 ck90 ckro12 vdd 0 clk_buf
xde12 ckre12 rst12 ge12 vdd 0 div4
xdo12 ckro12 rst12 go12 vdd 0 div4
* pair 13: rstb released at 478.125 ps (both on rstb)
vr13 rst13 0 pwl(0 0 473.125p 0 483.125p {vdd})
xbre13 ck270 ckre13 vdd 0 clk_buf
xbro13 ck90 ckro13 vdd 0 clk_buf
xde13 ckre13 rst13 ge13 vdd 0 div4
xdo13 ckro13 rst13 go13 vdd 0 div4
* pair 14: rstb released at 493.75 ps (both on rstb)
vr14 rst14 0 pwl(0 0 488.75p 0 498.75p {vdd})
xbre14 ck270 ckre14 vdd 0 clk_buf
xbro14 ck90 ckro14 vdd 0 clk_buf
xde14 ckre14 rst14 ge14 vdd 0 div4
xdo14 ckro14 rst14 go14 vdd 0 div4
* pair 15: rstb released at 509.375 ps (both on rstb)
vr15 rst15 0 pwl(0 0 504.375p 0 514.375p {vdd})
xbre15 ck270 ckre15 vdd 0 clk_buf
xbro15 ck90 ckro15 vdd 0 clk_buf
xde15 ckre15 rst15 ge15 vdd 0 div4
xdo15 ckro15 rst15 go15 vdd 0 div4
.control
tran 1p 3700p
let vh = 0.5*v(vdd)[0]
let nper = 0
let s1min = 1e6
let s1max = -1e6
let s2min = 1e6
let s2max = -1e6
meas tran tc1 when v(ck90)=$&vh rise=1
meas tran tc2 when v(ck90)=$&vh rise=2
let tp = tc2 - tc1
* pair 0
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge0)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge0)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go0)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go0)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_0_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 1
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge1)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge1)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go1)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go1)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_1_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 2
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge2)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge2)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go2)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go2)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_2_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 3
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge3)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge3)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go3)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go3)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_3_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 4
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge4)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge4)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go4)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go4)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_4_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 5
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge5)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge5)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go5)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go5)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_5_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 6
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge6)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge6)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go6)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go6)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_6_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 7
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge7)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge7)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go7)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go7)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "skew_7_ps = $&sk"
let s1min = s1min + (sk - s1min)*(sk lt s1min)
let s1max = s1max + (sk - s1max)*(sk gt s1max)
* pair 8
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge8)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge8)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go8)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go8)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_0_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 9
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge9)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge9)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go9)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go9)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_1_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 10
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge10)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge10)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go10)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go10)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_2_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 11
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge11)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge11)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go11)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go11)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_3_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 12
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge12)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge12)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go12)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go12)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_4_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 13
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge13)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge13)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go13)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go13)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_5_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 14
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge14)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge14)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go14)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go14)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_6_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
* pair 15
let tfe = -1
let tfe2 = -1
let tfo = -1
let tfo2 = -1
meas tran tfe when v(ge15)=$&vh fall=1 td=2.5n
meas tran tfe2 when v(ge15)=$&vh fall=2 td=2.5n
let tob = tfe - 250p
meas tran tfo when v(go15)=$&vh fall=1 td=$&tob
meas tran tfo2 when v(go15)=$&vh fall=2 td=$&tob
let nper = nper + (abs(tfe2 - tfe - 4*tp) gt 2p) + (abs(tfo2 - tfo - 4*tp) gt 2p)
let sk = (tfo - tfe)*1e12
echo "alone_skew_7_ps = $&sk"
let s2min = s2min + (sk - s2min)*(sk lt s2min)
let s2max = s2max + (sk - s2max)*(sk gt s2max)
echo "skew_min_ps = $&s1min"
echo "skew_max_ps = $&s1max"
echo "alone_skew_min_ps = $&s2min"
echo "alone_skew_max_ps = $&s2max"
echo "div_period_errors = $&nper"
.endc
.end
