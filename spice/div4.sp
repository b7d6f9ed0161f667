* div4: divide-by-4 of the retime clock, 50 % duty, counting on the FALLING edges of ck.
*   ck    retime clock, 8 GHz (even divider: buffered ck270; odd divider: buffered ck90)
*   rstb  active-low reset, synchronised inside by two flops on falling ck
*   ck2g  ck/4; low while reset; moves ~20-35 ps after a falling edge of ck (half a period away
*         from the rising edges on which demux4 shifts)
* Counter: a two-flop Johnson counter (a, b) with the reset folded into one input:
*     a' = not(b) and rs,   b' = a,   ck2g = b (buffered),   rs = rstb delayed two falling edges.
* States (a b): 00 -> 10 -> 11 -> 01 -> 00. rs low for two edges forces 00; and since a' = 0
* already whenever b = 1, an rs that is low exactly on the two edges where b = 1 changes nothing.
* So rstb may be a periodic signal in that phase: it then LOADS the count instead of resetting it.
*
* Even/odd interleave (the plan's "the odd divider loads the even count on ck90"). In the lane the
* even divider takes the bench's power-on rstb; the odd divider's rstb is the even divider's
* ck2g. The even ck2g moves ~20-35 ps after a falling ckre edge, that is after a rising ckro edge,
* and the odd divider samples it on the next falling ckro edge, 62.5 ps after that rising edge
* (25-40 ps after the even ck2g moved): no race. The odd counter is held while the even count is
* in reset and follows it from then on (its first ck2g fall comes just before the even divider's
* second), whatever the time rstb is released: the odd ck2g falls one UI (T/2) BEFORE the even
* ck2g, always (unit deck dig_div4). Even and odd words then cover consecutive bits, odd first:
*     o(q0) e(q0) o(q1) e(q1) o(q2) e(q2) o(q3) e(q3)
* (the bits of the odd word loaded on the odd ck2g fall just before the even ck2g fall).
* Flops: transmission-gate master-slave (8 transistors); master open while ck high, slave open
* while ck low; ckb = not ck, local.
.subckt div4 ck rstb ck2g vdd vss
Nmckp ckb ck vdd vdd pmos_slvt nfin=2   $ local ckb; 2 fins: drives 8 TG gates and wire, ~3 ps
Nmckn ckb ck vss vss nmos_slvt nfin=2   $ same
* reset synchroniser, first flop (falling ck)
Ntr1mn rstb ck xr1 vss nmos_slvt nfin=1      $ master TG nfet, 1 fin: x (~0.3 fF) follows D in < 5 ps at ss
Ntr1mp rstb ckb xr1 vdd pmos_slvt nfin=1     $ master TG pfet, 1 fin: passes the high level
Nir1mp mr1 xr1 vdd vdd pmos_slvt nfin=1      $ master inverter, 1 fin: drives only the slave TG and y
Nir1mn mr1 xr1 vss vss nmos_slvt nfin=1      $ master inverter nfet
Ntr1sn mr1 ckb yr1 vss nmos_slvt nfin=1      $ slave TG nfet, 1 fin: y follows m in < 5 ps
Ntr1sp mr1 ck yr1 vdd pmos_slvt nfin=1       $ slave TG pfet
Nir1sp r1 yr1 vdd vdd pmos_slvt nfin=1       $ slave inverter, 1 fin: static output into one TG or gate and wire
Nir1sn r1 yr1 vss vss nmos_slvt nfin=1       $ slave inverter nfet
* reset synchroniser, second flop: rs
Ntr2mn r1 ck xr2 vss nmos_slvt nfin=1        $ same sizes as the first flop
Ntr2mp r1 ckb xr2 vdd pmos_slvt nfin=1
Nir2mp mr2 xr2 vdd vdd pmos_slvt nfin=1
Nir2mn mr2 xr2 vss vss nmos_slvt nfin=1
Ntr2sn mr2 ckb yr2 vss nmos_slvt nfin=1
Ntr2sp mr2 ck yr2 vdd pmos_slvt nfin=1
Nir2sp rs yr2 vdd vdd pmos_slvt nfin=1
Nir2sn rs yr2 vss vss nmos_slvt nfin=1
* a's input: da = bb and rs (NAND then inverter)
Nmnap nd bb vdd vdd pmos_slvt nfin=1   $ NAND pfet (bb)
Nmnbp nd rs vdd vdd pmos_slvt nfin=1   $ NAND pfet (rs)
Nmnan nd bb nst vss nmos_slvt nfin=1   $ NAND nfet stack (bb), 1 fin: half a period to settle
Nmnbn nst rs vss vss nmos_slvt nfin=1  $ NAND nfet stack (rs)
Nmdap da nd vdd vdd pmos_slvt nfin=1   $ inverter: da = bb and rs
Nmdan da nd vss vss nmos_slvt nfin=1   $ inverter nfet
* Johnson flop a: a' = bb and rs
Ntamn da ck xa vss nmos_slvt nfin=1          $ same sizes as the first flop
Ntamp da ckb xa vdd pmos_slvt nfin=1
Niamp ma xa vdd vdd pmos_slvt nfin=1
Niamn ma xa vss vss nmos_slvt nfin=1
Ntasn ma ckb ya vss nmos_slvt nfin=1
Ntasp ma ck ya vdd pmos_slvt nfin=1
Niasp a ya vdd vdd pmos_slvt nfin=1
Niasn a ya vss vss nmos_slvt nfin=1
* Johnson flop b: b' = a
Ntbmn a ck xb vss nmos_slvt nfin=1           $ same sizes as the first flop
Ntbmp a ckb xb vdd pmos_slvt nfin=1
Nibmp mb xb vdd vdd pmos_slvt nfin=1
Nibmn mb xb vss vss nmos_slvt nfin=1
Ntbsn mb ckb yb vss nmos_slvt nfin=1
Ntbsp mb ck yb vdd pmos_slvt nfin=1
Nibsp b yb vdd vdd pmos_slvt nfin=1
Nibsn b yb vss vss nmos_slvt nfin=1
* output: bb = not b (also the counter's feedback), ck2g = not bb drives two demux4 ck2g pins
* (2+2 fins each), the odd divider's rstb (a TG) and the logic's input, ~2 fF with wire
Nmbbp bb b vdd vdd pmos_slvt nfin=2    $ 2 fins: fanout ~3 into the output stage and the NAND
Nmbbn bb b vss vss nmos_slvt nfin=2    $ same
Nmogp ck2g bb vdd vdd pmos_slvt nfin=4 $ 4 fins: ck2g edge ~5 ps into ~2 fF
Nmogn ck2g bb vss vss nmos_slvt nfin=4 $ same
* wire load, every node
Cw_ck ck vss {0.15f*wscale*cscale}
Cw_rstb rstb vss {0.15f*wscale*cscale}
Cw_ck2g ck2g vss {0.15f*wscale*cscale}
Cw_ckb ckb vss {0.15f*wscale*cscale}
Cw_xr1 xr1 vss {0.15f*wscale*cscale}
Cw_mr1 mr1 vss {0.15f*wscale*cscale}
Cw_yr1 yr1 vss {0.15f*wscale*cscale}
Cw_r1 r1 vss {0.15f*wscale*cscale}
Cw_xr2 xr2 vss {0.15f*wscale*cscale}
Cw_mr2 mr2 vss {0.15f*wscale*cscale}
Cw_yr2 yr2 vss {0.15f*wscale*cscale}
Cw_rs rs vss {0.15f*wscale*cscale}
Cw_nd nd vss {0.15f*wscale*cscale}
Cw_nst nst vss {0.15f*wscale*cscale}
Cw_da da vss {0.15f*wscale*cscale}
Cw_xa xa vss {0.15f*wscale*cscale}
Cw_ma ma vss {0.15f*wscale*cscale}
Cw_ya ya vss {0.15f*wscale*cscale}
Cw_a a vss {0.15f*wscale*cscale}
Cw_xb xb vss {0.15f*wscale*cscale}
Cw_mb mb vss {0.15f*wscale*cscale}
Cw_yb yb vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_bb bb vss {0.15f*wscale*cscale}
.ends div4
