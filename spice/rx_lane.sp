* rx_lane: the receiver lane, pad to demultiplexed words (doc/interfaces.md, "Parents"). Instantiation only.
*
* rx_lane padp padn vcm cal iref ck0 ck90 ck180 ck270 rstb c0 c1 c2 c3 h0 h1 h2 h3 h4 h5 hs
* +       thpp_e thnp_e thpm_e thnm_e thpp_o thnp_o thpm_o thnm_o thp_x thn_x
* +       de0 de1 de2 de3 do0 do1 do2 do3 er0 er1 er2 er3 ck2ge ck2go vdd vss
*   padp padn          receiver pads (the channel's far end)
*   vcm                input common-mode reference for rx_term (0.55 V); cal shunts the pair (vss in the lane)
*   iref               the bias block's reference
*   ck0 ck90 ck180 ck270  bench clocks at gbps/2; rstb the power-on reset (reaches only the even div4;
*                      the odd div4 takes the even ck2g as its rstb, which loads the even count: div4)
*   c3..c0             CTLE code (both stages); h5..h0 the h2 code of the summer (its magnitude)
*   hs                 the h2 tap's sign (DR13): 1 inverts d(k-2) in h2_ser; static while data flows
*   thpp_e thnp_e ...  threshold pairs: even +h1, even -h1, odd +h1, odd -h1, error (+h1 + dLev, even)
*   de0..de3 do0..do3  even and odd data words, er0..er3 the error slicer's word (q0 the oldest bit)
*   ck2ge ck2go        the even and odd dividers' word clocks
* Internal nets worth probing: sp sn (summer output, the slicers' input), cke cko ckre ckro (buffered
* clocks), qe qo (held bits), hp hn (h2 tap), xq (error decision).
.subckt rx_lane padp padn vcm cal iref ck0 ck90 ck180 ck270 rstb c0 c1 c2 c3 h0 h1 h2 h3 h4 h5 hs
+ thpp_e thnp_e thpm_e thnm_e thpp_o thnp_o thpm_o thnm_o thp_x thn_x
+ de0 de1 de2 de3 do0 do1 do2 do3 er0 er1 er2 er3 ck2ge ck2go vdd vss
* analog path
Xterm padp padn tp tn vcm cal vdd vss rx_term
Xctle1 tp tn c1p c1n c0 c1 c2 c3 vbn_c1 vdd vss ctle_stage
Xctle2 c1p c1n c2p c2n c0 c1 c2 c3 vbn_c2 vdd vss ctle_stage
Xsum c2p c2n hp hn sp sn h0 h1 h2 h3 h4 h5 vbn_s vdd vss summer
Xbias iref vbn_c1 vbn_c2 vbn_s vdd vss bias
* clocks: even sample cke, odd sample cko, even retime ckre, odd retime ckro
Xbe ck0 cke vdd vss clk_buf
Xbo ck180 cko vdd vss clk_buf
Xbre ck270 ckre vdd vss clk_buf
Xbro ck90 ckro vdd vss clk_buf
* look-ahead slices: each one's select is the other's held bit
Xeven sp sn thpp_e thnp_e thpm_e thnm_e cke qo qe vdd vss rx_slice
Xodd sp sn thpp_o thnp_o thpm_o thnm_o cko qe qo vdd vss rx_slice
* error slicer (even phase), trim at code 0
Xserr sp sn thp_x thn_x vss vss vss vss vss vss cke xsp xsn vdd vss strongarm
Xlerr xsn xsp xq xqb vdd vss sr_latch
* h2 tap: (cke ? odd held : even held) xor hs, i.e. d(k-2) with the tap's sign
Xh2 qe qo cke cko hs hp hn vdd vss h2_ser
* deserialiser: even data and error on ckre, odd data on ckro
Xdme qe ckre ck2ge de0 de1 de2 de3 vdd vss demux4
Xdmx xq ckre ck2ge er0 er1 er2 er3 vdd vss demux4
Xdmo qo ckro ck2go do0 do1 do2 do3 vdd vss demux4
Xdve ckre rstb ck2ge vdd vss div4
Xdvo ckro ck2ge ck2go vdd vss div4
.ends rx_lane
