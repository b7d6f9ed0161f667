* demux4: 1:4 deserialiser of one phase - a 4-bit shift register on the rising edge of the retime
* clock ck, and a 4-bit output register loaded on the falling edge of ck2g.
*   d     held bit (CMOS, from the hold latch or the error slicer's latch)
*   ck    retime clock, 8 GHz (even data and error: buffered ck270; odd data: buffered ck90)
*   ck2g  ck/4 from div4; div4 moves ck2g only on FALLING edges of ck (see div4)
*   q0..q3  parallel word, q0 the oldest bit, q3 the newest; they change 0-100 ps after ck2g falls
*           and hold for a whole ck2g period (stable around ck2g rising, where the logic samples)
*
* Flops: transmission-gate master-slave, 8 transistors and 4 nodes each, with statically driven
* outputs; clocks local: ckb = not ck, ck2gb = not ck2g.
*   shift flop  (rising ck):    master TG open while ck low, slave TG open while ck high.
*   output flop (falling ck2g): master TG open while ck2g high, slave TG open while ck2g low.
* Clock overlap from the local inverters (ckb lags ck by ~3 ps) is safe: a race-through needs a
* TG plus an inverter (> 5 ps at ff) inside the overlap, and the shift flops' D (the previous flop's
* Q) moves only a slave delay after the edge.
*
* The load race, and how it is designed out. ck2g is made by ck (through div4), so a register
* loaded on a ck2g edge caused by a rising ck edge would race the shift it must capture. div4
* counts on the FALLING edges of ck, so ck2g falls ~20-35 ps after a falling ck edge F, half a
* period away from both shifts around it (F - 62.5 ps and F + 62.5 ps at 16 Gb/s). The output
* master closes about a local-inverter delay after ck2g falls: the register has settled since the
* shift at F - T/2, and the next shift (F + T/2, plus the shift flop's clock-to-Q) comes later
* than the load; the unit deck dig_demux prints both margins.
*
* Word timing (T = one ck period = 2 UI). A word loaded at the ck2g falling edge made by the
* falling ck edge F holds the bits shifted in at the rising ck edges
*     q3: F - 0.5 T,   q2: F - 1.5 T,   q1: F - 2.5 T,   q0: F - 3.5 T.
* With the retime edge 1.5 UI after the sample, the bit in q3 was sampled at F - 0.5 T - 1.5 UI
* = F - 2.5 UI, q2 at F - 4.5 UI, q1 at F - 6.5 UI, q0 at F - 8.5 UI.
.subckt demux4 d ck ck2g q0 q1 q2 q3 vdd vss
* local clock inverters (each drives 8 TG gates of 1 fin and wire, ~0.7 fF)
Nmckp ckb ck vdd vdd pmos_slvt nfin=2    $ 2 fins: ckb edge ~3 ps, keeps the ck/ckb overlap short
Nmckn ckb ck vss vss nmos_slvt nfin=2    $ 2 fins: same
Nmgkp ck2gb ck2g vdd vdd pmos_slvt nfin=2 $ 2 fins: ck2gb for the output register, ~3 ps
Nmgkn ck2gb ck2g vss vss nmos_slvt nfin=2 $ 2 fins: same
* shift register, rising ck: s1 newest ... s4 oldest
* shift flop 1: d -> s1
Nts1mn d ckb xs1 vss nmos_slvt nfin=1        $ master TG nfet, 1 fin: x (~0.3 fF) follows D in < 5 ps at ss
Nts1mp d ck xs1 vdd pmos_slvt nfin=1         $ master TG pfet, 1 fin: passes the high level
Nis1mp ms1 xs1 vdd vdd pmos_slvt nfin=1      $ master inverter, 1 fin: drives only the slave TG and y
Nis1mn ms1 xs1 vss vss nmos_slvt nfin=1      $ master inverter nfet
Nts1sn ms1 ck ys1 vss nmos_slvt nfin=1       $ slave TG nfet, 1 fin: y (~0.3 fF) follows m in < 5 ps
Nts1sp ms1 ckb ys1 vdd pmos_slvt nfin=1      $ slave TG pfet
Nis1sp s1 ys1 vdd vdd pmos_slvt nfin=1       $ slave inverter, 1 fin: static output into two TGs and wire
Nis1sn s1 ys1 vss vss nmos_slvt nfin=1       $ slave inverter nfet
* shift flop 2: s1 -> s2
Nts2mn s1 ckb xs2 vss nmos_slvt nfin=1       $ same sizes as the first flop
Nts2mp s1 ck xs2 vdd pmos_slvt nfin=1
Nis2mp ms2 xs2 vdd vdd pmos_slvt nfin=1
Nis2mn ms2 xs2 vss vss nmos_slvt nfin=1
Nts2sn ms2 ck ys2 vss nmos_slvt nfin=1
Nts2sp ms2 ckb ys2 vdd pmos_slvt nfin=1
Nis2sp s2 ys2 vdd vdd pmos_slvt nfin=1
Nis2sn s2 ys2 vss vss nmos_slvt nfin=1
* shift flop 3: s2 -> s3
Nts3mn s2 ckb xs3 vss nmos_slvt nfin=1       $ same sizes as the first flop
Nts3mp s2 ck xs3 vdd pmos_slvt nfin=1
Nis3mp ms3 xs3 vdd vdd pmos_slvt nfin=1
Nis3mn ms3 xs3 vss vss nmos_slvt nfin=1
Nts3sn ms3 ck ys3 vss nmos_slvt nfin=1
Nts3sp ms3 ckb ys3 vdd pmos_slvt nfin=1
Nis3sp s3 ys3 vdd vdd pmos_slvt nfin=1
Nis3sn s3 ys3 vss vss nmos_slvt nfin=1
* shift flop 4: s3 -> s4
Nts4mn s3 ckb xs4 vss nmos_slvt nfin=1       $ same sizes as the first flop
Nts4mp s3 ck xs4 vdd pmos_slvt nfin=1
Nis4mp ms4 xs4 vdd vdd pmos_slvt nfin=1
Nis4mn ms4 xs4 vss vss nmos_slvt nfin=1
Nts4sn ms4 ck ys4 vss nmos_slvt nfin=1
Nts4sp ms4 ckb ys4 vdd pmos_slvt nfin=1
Nis4sp s4 ys4 vdd vdd pmos_slvt nfin=1
Nis4sn s4 ys4 vss vss nmos_slvt nfin=1
* output register, falling ck2g: q3 <- s1 (newest) ... q0 <- s4 (oldest)
* output flop: s1 -> q3
Nto3mn s1 ck2g xo3 vss nmos_slvt nfin=1      $ same sizes as the first flop
Nto3mp s1 ck2gb xo3 vdd pmos_slvt nfin=1
Nio3mp mo3 xo3 vdd vdd pmos_slvt nfin=1
Nio3mn mo3 xo3 vss vss nmos_slvt nfin=1
Nto3sn mo3 ck2gb yo3 vss nmos_slvt nfin=1
Nto3sp mo3 ck2g yo3 vdd pmos_slvt nfin=1
Nio3sp q3 yo3 vdd vdd pmos_slvt nfin=1
Nio3sn q3 yo3 vss vss nmos_slvt nfin=1
* output flop: s2 -> q2
Nto2mn s2 ck2g xo2 vss nmos_slvt nfin=1      $ same sizes as the first flop
Nto2mp s2 ck2gb xo2 vdd pmos_slvt nfin=1
Nio2mp mo2 xo2 vdd vdd pmos_slvt nfin=1
Nio2mn mo2 xo2 vss vss nmos_slvt nfin=1
Nto2sn mo2 ck2gb yo2 vss nmos_slvt nfin=1
Nto2sp mo2 ck2g yo2 vdd pmos_slvt nfin=1
Nio2sp q2 yo2 vdd vdd pmos_slvt nfin=1
Nio2sn q2 yo2 vss vss nmos_slvt nfin=1
* output flop: s3 -> q1
Nto1mn s3 ck2g xo1 vss nmos_slvt nfin=1      $ same sizes as the first flop
Nto1mp s3 ck2gb xo1 vdd pmos_slvt nfin=1
Nio1mp mo1 xo1 vdd vdd pmos_slvt nfin=1
Nio1mn mo1 xo1 vss vss nmos_slvt nfin=1
Nto1sn mo1 ck2gb yo1 vss nmos_slvt nfin=1
Nto1sp mo1 ck2g yo1 vdd pmos_slvt nfin=1
Nio1sp q1 yo1 vdd vdd pmos_slvt nfin=1
Nio1sn q1 yo1 vss vss nmos_slvt nfin=1
* output flop: s4 -> q0
Nto0mn s4 ck2g xo0 vss nmos_slvt nfin=1      $ same sizes as the first flop
Nto0mp s4 ck2gb xo0 vdd pmos_slvt nfin=1
Nio0mp mo0 xo0 vdd vdd pmos_slvt nfin=1
Nio0mn mo0 xo0 vss vss nmos_slvt nfin=1
Nto0sn mo0 ck2gb yo0 vss nmos_slvt nfin=1
Nto0sp mo0 ck2g yo0 vdd pmos_slvt nfin=1
Nio0sp q0 yo0 vdd vdd pmos_slvt nfin=1
Nio0sn q0 yo0 vss vss nmos_slvt nfin=1
* wire load, every node
Cw_d d vss {0.15f*wscale*cscale}
Cw_ck ck vss {0.15f*wscale*cscale}
Cw_ck2g ck2g vss {0.15f*wscale*cscale}
Cw_q0 q0 vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_ckb ckb vss {0.15f*wscale*cscale}
Cw_ck2gb ck2gb vss {0.15f*wscale*cscale}
Cw_xs1 xs1 vss {0.15f*wscale*cscale}
Cw_ms1 ms1 vss {0.15f*wscale*cscale}
Cw_ys1 ys1 vss {0.15f*wscale*cscale}
Cw_s1 s1 vss {0.15f*wscale*cscale}
Cw_xs2 xs2 vss {0.15f*wscale*cscale}
Cw_ms2 ms2 vss {0.15f*wscale*cscale}
Cw_ys2 ys2 vss {0.15f*wscale*cscale}
Cw_s2 s2 vss {0.15f*wscale*cscale}
Cw_xs3 xs3 vss {0.15f*wscale*cscale}
Cw_ms3 ms3 vss {0.15f*wscale*cscale}
Cw_ys3 ys3 vss {0.15f*wscale*cscale}
Cw_s3 s3 vss {0.15f*wscale*cscale}
Cw_xs4 xs4 vss {0.15f*wscale*cscale}
Cw_ms4 ms4 vss {0.15f*wscale*cscale}
Cw_ys4 ys4 vss {0.15f*wscale*cscale}
Cw_s4 s4 vss {0.15f*wscale*cscale}
Cw_xo3 xo3 vss {0.15f*wscale*cscale}
Cw_mo3 mo3 vss {0.15f*wscale*cscale}
Cw_yo3 yo3 vss {0.15f*wscale*cscale}
Cw_xo2 xo2 vss {0.15f*wscale*cscale}
Cw_mo2 mo2 vss {0.15f*wscale*cscale}
Cw_yo2 yo2 vss {0.15f*wscale*cscale}
Cw_xo1 xo1 vss {0.15f*wscale*cscale}
Cw_mo1 mo1 vss {0.15f*wscale*cscale}
Cw_yo1 yo1 vss {0.15f*wscale*cscale}
Cw_xo0 xo0 vss {0.15f*wscale*cscale}
Cw_mo0 mo0 vss {0.15f*wscale*cscale}
Cw_yo0 yo0 vss {0.15f*wscale*cscale}
.ends demux4
