* h2_ser: full-rate d(k-2) for the summer's h2 pair.
*   hp = ck0 ? doh : deh,  hn = not hp,  switching >= 15 ps after each edge of ck0 / ck0b.
*   deh, doh  even and odd held bits (CMOS, from the hold latches)
*   ck0, ck0b buffered ck0 (cke) and buffered ck180 (cko): complementary
*   hp, hn    to the summer's h2 pair gates (~2 fF a side)
* Why: while ck0 is high the odd slicers sample next (at ck0b rising) and need d(k-2) = the last
* odd bit; while ck0 is low the even slicers need the last even bit. The select moves only after
* the slicer sampling on that edge has closed its aperture, hence the delay (ckd, ckdb).
* A held bit is valid only from ~54 ps after its sample until its hold latch reopens 2 UI after
* it; but hp must show deh until ckd rises, ~15-35 ps after the even latch has reopened. So each
* data input is caught by its own dynamic latch (a TG into the tristate gates), closed for the
* whole time its side is selected: the even TG closes at ck0 falling + ~25 ps (deh settled since
* ~54 ps after the even sample) and reopens only after the even side is deselected.
* Structure: ckd / ckdb = ck0 / ck0b through four matched inverters (most of the >= 15 ps at ff);
* ckdd / ckddb two inverters later clock the data TGs; four tristate inverters form two 2:1 muxes
* (hpb from the true latched data, hnb from the inverted), all clocked by the same ckd/ckdb, and an
* inverter each drives the summer, so hp and hn cross together.
.subckt h2_ser deh doh ck0 ck0b hp hn vdd vss
* delay chain ck0 -> ckd (4 inverters) -> ckdd (2 more). Sized so the tap starts to move 16 ps after
* the cke edge at ff (>= 15 by the plan); the same chain gives ~27 ps at ss (ratio ~1.7).
Na1p a1 ck0 vdd vdd pmos_slvt nfin=2    $ 4 fins in all on the buffered sampling clock
Na1n a1 ck0 vss vss nmos_slvt nfin=2    $ same
Na2p a2 a1 vdd vdd pmos_slvt nfin=2     $ fanout 1-2 a stage: the delay, with sharp edges
Na2n a2 a1 vss vss nmos_slvt nfin=2     $ same
Na3p a3 a2 vdd vdd pmos_slvt nfin=3     $ same
Na3n a3 a2 vss vss nmos_slvt nfin=3     $ same
Na4p ckd a3 vdd vdd pmos_slvt nfin=6    $ drives the 4 tristate clock gates (26 fins) and a5
Na4n ckd a3 vss vss nmos_slvt nfin=6    $ same
Na5p a5 ckd vdd vdd pmos_slvt nfin=1    $ TG clock tap: ~5 ps after ckd
Na5n a5 ckd vss vss nmos_slvt nfin=1    $ same
Na6p ckdd a5 vdd vdd pmos_slvt nfin=2   $ drives two TG gates (2 fins)
Na6n ckdd a5 vss vss nmos_slvt nfin=2   $ same
* matched chain ck0b -> ckdb -> ckddb
Nb1p b1 ck0b vdd vdd pmos_slvt nfin=2
Nb1n b1 ck0b vss vss nmos_slvt nfin=2
Nb2p b2 b1 vdd vdd pmos_slvt nfin=2
Nb2n b2 b1 vss vss nmos_slvt nfin=2
Nb3p b3 b2 vdd vdd pmos_slvt nfin=3
Nb3n b3 b2 vss vss nmos_slvt nfin=3
Nb4p ckdb b3 vdd vdd pmos_slvt nfin=6
Nb4n ckdb b3 vss vss nmos_slvt nfin=6
Nb5p b5 ckdb vdd vdd pmos_slvt nfin=1
Nb5n b5 ckdb vss vss nmos_slvt nfin=1
Nb6p ckddb b5 vdd vdd pmos_slvt nfin=2
Nb6n ckddb b5 vss vss nmos_slvt nfin=2
* data latches: even TG open while ckdd high (closed while hp shows deh), odd TG open while ckddb high
Nten deh ckdd xe vss nmos_slvt nfin=1   $ 1-fin TG: xe (~0.3 fF) settles in a few ps
Ntep deh ckddb xe vdd pmos_slvt nfin=1  $ same
Nton doh ckddb xo vss nmos_slvt nfin=1  $ same
Ntop doh ckdd xo vdd pmos_slvt nfin=1   $ same
Nxep xeb xe vdd vdd pmos_slvt nfin=1    $ xeb = not xe, for the hn side (not on the switching path)
Nxen xeb xe vss vss nmos_slvt nfin=1    $ same
Nxop xob xo vdd vdd pmos_slvt nfin=1    $ same, odd
Nxon xob xo vss vss nmos_slvt nfin=1    $ same
* muxes: tristate inverters into internal nodes hpb / hnb (odd side on while ckd high, even side
* on while ckd low), then one strong inverter each drives the summer's gate (2 fF + wire)
Npo1 po1 xo vdd vdd pmos_slvt nfin=8    $ data pfet, at the rail; hpb = not doh
Npo2 hpb ckdb po1 vdd pmos_slvt nfin=8  $ clock pfet, at the output (on while ckdb low)
Npo3 hpb ckd no1 vss nmos_slvt nfin=5   $ clock nfet, at the output (on while ckd high)
Npo4 no1 xo vss vss nmos_slvt nfin=5    $ data nfet; 8p/5n stacks drive hpb (~1 fF) in ~5 ps at ss
Npe1 pe1 xe vdd vdd pmos_slvt nfin=8    $ even side: hpb = not deh
Npe2 hpb ckd pe1 vdd pmos_slvt nfin=8   $ on while ckd low
Npe3 hpb ckdb ne1 vss nmos_slvt nfin=5  $ on while ckdb high
Npe4 ne1 xe vss vss nmos_slvt nfin=5    $ same
Nqo1 qo1 xob vdd vdd pmos_slvt nfin=8   $ hnb = doh (from the inverted latched bit)
Nqo2 hnb ckdb qo1 vdd pmos_slvt nfin=8
Nqo3 hnb ckd mo1 vss nmos_slvt nfin=5
Nqo4 mo1 xob vss vss nmos_slvt nfin=5
Nqe1 qe1 xeb vdd vdd pmos_slvt nfin=8   $ hnb = deh
Nqe2 hnb ckd qe1 vdd pmos_slvt nfin=8
Nqe3 hnb ckdb me1 vss nmos_slvt nfin=5
Nqe4 me1 xeb vss vss nmos_slvt nfin=5
* output drivers: hp = not hpb, hn = not hnb
Nohp hp hpb vdd vdd pmos_slvt nfin=7    $ 7 fins: ~7 ps 10-90 % into 2.2 fF at ss, matches the nfet
Nohn hp hpb vss vss nmos_slvt nfin=6    $ 6 fins
Nonp hn hnb vdd vdd pmos_slvt nfin=7    $ same for hn
Nonn hn hnb vss vss nmos_slvt nfin=6
* wire load, every node
Cw_deh   deh   vss {0.15f*wscale*cscale}
Cw_doh   doh   vss {0.15f*wscale*cscale}
Cw_ck0   ck0   vss {0.15f*wscale*cscale}
Cw_ck0b  ck0b  vss {0.15f*wscale*cscale}
Cw_hp    hp    vss {0.15f*wscale*cscale}
Cw_hn    hn    vss {0.15f*wscale*cscale}
Cw_a1    a1    vss {0.15f*wscale*cscale}
Cw_a2    a2    vss {0.15f*wscale*cscale}
Cw_a3    a3    vss {0.15f*wscale*cscale}
Cw_ckd   ckd   vss {0.15f*wscale*cscale}
Cw_a5    a5    vss {0.15f*wscale*cscale}
Cw_ckdd  ckdd  vss {0.15f*wscale*cscale}
Cw_b1    b1    vss {0.15f*wscale*cscale}
Cw_b2    b2    vss {0.15f*wscale*cscale}
Cw_b3    b3    vss {0.15f*wscale*cscale}
Cw_ckdb  ckdb  vss {0.15f*wscale*cscale}
Cw_b5    b5    vss {0.15f*wscale*cscale}
Cw_ckddb ckddb vss {0.15f*wscale*cscale}
Cw_xe    xe    vss {0.15f*wscale*cscale}
Cw_xo    xo    vss {0.15f*wscale*cscale}
Cw_xeb   xeb   vss {0.15f*wscale*cscale}
Cw_xob   xob   vss {0.15f*wscale*cscale}
Cw_po1   po1   vss {0.15f*wscale*cscale}
Cw_no1   no1   vss {0.15f*wscale*cscale}
Cw_pe1   pe1   vss {0.15f*wscale*cscale}
Cw_ne1   ne1   vss {0.15f*wscale*cscale}
Cw_qo1   qo1   vss {0.15f*wscale*cscale}
Cw_mo1   mo1   vss {0.15f*wscale*cscale}
Cw_qe1   qe1   vss {0.15f*wscale*cscale}
Cw_me1   me1   vss {0.15f*wscale*cscale}
Cw_hpb   hpb   vss {0.15f*wscale*cscale}
Cw_hnb   hnb   vss {0.15f*wscale*cscale}
.ends h2_ser
