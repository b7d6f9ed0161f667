* rx_lane: the receiver lane, pad to demultiplexed words (doc/interfaces.md, "Parents"). Instantiation only.
*
* rx_lane padp padn vcm cal iref ck0 ck90 ck180 ck270 rstb c0 c1 c2 c3 h0 h1 h2 h3 h4 h5 hs
* +       th_ep0..th_ep7 th_em0..th_em7 th_op0..th_op7 th_om0..th_om7 th_er0..th_er7
* +       tr_ep0..tr_ep5 tr_em0..tr_em5 tr_op0..tr_op5 tr_om0..tr_om5 tr_er0..tr_er5 po0..po6
* +       de0 de1 de2 de3 do0 do1 do2 do3 er0 er1 er2 er3 ck2ge ck2go vdd vss
*   padp padn          receiver pads (the channel's far end)
*   vcm                input common-mode reference for rx_term (0.55 V); cal shunts the pair (vss in the lane)
*   iref               the bias block's reference
*   ck0 ck90 ck180 ck270  bench clocks at gbps/2; rstb the power-on reset (reaches only the even div4;
*                      the odd div4 takes the even ck2g as its rstb, which loads the even count: div4)
*   c3..c0             CTLE code (both stages); h5..h0 the h2 code of the summer (its magnitude)
*   hs                 the h2 tap's sign (DR13): 1 inverts d(k-2) in h2_ser; static while data flows
*   th_ep0..th_ep7     threshold codes (doc/logic.md, "Codes to the lane": two's complement -127..127, [7]
*   th_em0..th_em7     the sign, CMOS levels) of the five threshold DACs (tdac): even +h1, even -h1,
*   th_op0..th_op7     odd +h1, odd -h1, and the error slicer (even phase, h1 + dLev). Each tdac drives one
*   th_om0..th_om7     slicer's threshold pair, thp - thn = code x its LSB (about 2.4 mV, in proportion to
*   th_er0..th_er7     vdd: bench/threshold.py prints it at each corner)
*   tr_ep0..tr_ep5     each strongarm's own trim t0..t5 (doc/logic.md, "Codes to the lane": sign and
*   tr_em0..tr_em5     magnitude, [5] the sign; a positive code raises the threshold), in the order of the
*   tr_op0..tr_op5     threshold codes: even +h1, even -h1, odd +h1, odd -h1, the error slicer
*   tr_om0..tr_om5
*   tr_er0..tr_er5
*   po0..po6           the summer's path-offset code o0..o6 (sign and magnitude, [6] the sign; a positive
*                      code lowers the summer's differential output)
*   de0..de3 do0..do3  even and odd data words, er0..er3 the error slicer's word (q0 the oldest bit)
*   ck2ge ck2go        the even and odd dividers' word clocks
* Internal nets worth probing: sp sn (summer output, the slicers' input), cke cko ckre ckro (buffered
* clocks), qe qo (held bits), hp hn (h2 tap), xq (error decision), thpp_e thnp_e thpm_e thnm_e thpp_o thnp_o
* thpm_o thnm_o thp_x thn_x (the threshold pairs, from the tdacs).
.subckt rx_lane padp padn vcm cal iref ck0 ck90 ck180 ck270 rstb c0 c1 c2 c3 h0 h1 h2 h3 h4 h5 hs
+ th_ep0 th_ep1 th_ep2 th_ep3 th_ep4 th_ep5 th_ep6 th_ep7 th_em0 th_em1 th_em2 th_em3 th_em4 th_em5 th_em6 th_em7
+ th_op0 th_op1 th_op2 th_op3 th_op4 th_op5 th_op6 th_op7 th_om0 th_om1 th_om2 th_om3 th_om4 th_om5 th_om6 th_om7
+ th_er0 th_er1 th_er2 th_er3 th_er4 th_er5 th_er6 th_er7
+ tr_ep0 tr_ep1 tr_ep2 tr_ep3 tr_ep4 tr_ep5 tr_em0 tr_em1 tr_em2 tr_em3 tr_em4 tr_em5
+ tr_op0 tr_op1 tr_op2 tr_op3 tr_op4 tr_op5 tr_om0 tr_om1 tr_om2 tr_om3 tr_om4 tr_om5
+ tr_er0 tr_er1 tr_er2 tr_er3 tr_er4 tr_er5 po0 po1 po2 po3 po4 po5 po6
+ de0 de1 de2 de3 do0 do1 do2 do3 er0 er1 er2 er3 ck2ge ck2go vdd vss
* analog path
Xterm padp padn tp tn vcm cal vdd vss rx_term
Xctle1 tp tn c1p c1n c0 c1 c2 c3 vbn_c1 vdd vss ctle_stage
Xctle2 c1p c1n c2p c2n c0 c1 c2 c3 vbn_c2 vdd vss ctle_stage
Xsum c2p c2n hp hn sp sn h0 h1 h2 h3 h4 h5 po0 po1 po2 po3 po4 po5 po6 vbn_s vdd vss summer
Xbias iref vbn_c1 vbn_c2 vbn_s vdd vss bias
* threshold DACs: one a slicer, its threshold pair (thpp_e thnp_e: even +h1, ... thp_x thn_x: error)
Xtep th_ep0 th_ep1 th_ep2 th_ep3 th_ep4 th_ep5 th_ep6 th_ep7 thpp_e thnp_e vdd vss tdac
Xtem th_em0 th_em1 th_em2 th_em3 th_em4 th_em5 th_em6 th_em7 thpm_e thnm_e vdd vss tdac
Xtop th_op0 th_op1 th_op2 th_op3 th_op4 th_op5 th_op6 th_op7 thpp_o thnp_o vdd vss tdac
Xtom th_om0 th_om1 th_om2 th_om3 th_om4 th_om5 th_om6 th_om7 thpm_o thnm_o vdd vss tdac
Xter th_er0 th_er1 th_er2 th_er3 th_er4 th_er5 th_er6 th_er7 thp_x thn_x vdd vss tdac
* clocks: even sample cke, odd sample cko, even retime ckre, odd retime ckro
Xbe ck0 cke vdd vss clk_buf
Xbo ck180 cko vdd vss clk_buf
Xbre ck270 ckre vdd vss clk_buf
Xbro ck90 ckro vdd vss clk_buf
* look-ahead slices: each one's select is the other's held bit
Xeven sp sn thpp_e thnp_e thpm_e thnm_e tr_ep0 tr_ep1 tr_ep2 tr_ep3 tr_ep4 tr_ep5
+ tr_em0 tr_em1 tr_em2 tr_em3 tr_em4 tr_em5 cke qo qe vdd vss rx_slice
Xodd sp sn thpp_o thnp_o thpm_o thnm_o tr_op0 tr_op1 tr_op2 tr_op3 tr_op4 tr_op5
+ tr_om0 tr_om1 tr_om2 tr_om3 tr_om4 tr_om5 cko qe qo vdd vss rx_slice
* error slicer (even phase)
Xserr sp sn thp_x thn_x tr_er0 tr_er1 tr_er2 tr_er3 tr_er4 tr_er5 cke xsp xsn vdd vss strongarm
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
