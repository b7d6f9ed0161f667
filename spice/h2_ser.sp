* h2_ser: full-rate signed d(k-2) for the summer's h2 pair.
*   hp = (ck0 ? doh : deh) xor hs,  hn = not hp,  switching >= 15 ps after each edge of ck0 / ck0b.
*   deh, doh  even and odd held bits (CMOS, from the hold latches)
*   ck0, ck0b buffered ck0 (cke) and buffered ck180 (cko): complementary
*   hs        the tap's sign (DR13, the logic's h2_sgn): 0 gives hp = d(k-2), 1 gives hp = not d(k-2), so
*             the summer subtracts -V_h2*d(k-2). Static during data: the logic sets it between adaptation words
*   hp, hn    to the summer's h2 pair gates (~2 fF a side)
* Why: while ck0 is high the odd slicers sample next (at ck0b rising) and need d(k-2) = the last
* odd bit; while ck0 is low the even slicers need the last even bit. The select moves only after
* the slicer sampling on that edge has closed its aperture, hence the delay (ckd, ckdb).
* A held bit is valid only from ~54 ps after its sample until its hold latch reopens 2 UI after
* it; but hp must show deh until ckd rises, ~15-35 ps after the even latch has reopened. So each
* data input is caught by its own dynamic latch (a TG into the tristate gates), closed for the
* whole time its side is selected: the even TG closes at ck0 falling + ~25 ps (deh settled since
* ~54 ps after the even sample) and reopens only after the even side is deselected.
* Sign: a static XOR on each held bit before its dynamic latch (se = deh xor hs, so = doh xor hs): a
* pass-gate mux takes the held bit itself (hs = 0) or its complement from a 3-fin inverter (hs = 1). Chosen
* over a swap of the latched polarities at the tristates' data gates because it leaves the clock-to-tap
* path (ck0 -> ckd -> tristates -> hpb/hnb -> hp/hn) with every device and load it had, so the tap
* starts to move at the same instant at either sign; a swap there would put pass gates between each
* latched node and its 13 fins of tristate gates. The data path is not free, though: after the hold
* latch reopens, the latch TG (open again) passes the reopened latch's wrong bit, and xe must return to
* the right one (valid 54 ps after the next sample) before its side is selected ~25 ps (ss) later. The
* inverter at hs = 1 costs about 1 ps of that at ss, so the latch TGs went from 1 to 2 fins
* (bench/unit/dig_h2ser.sp through a private signoff configuration, ss, 2026-12-20: tap delay max 33.2 ps
* before the sign; 33.3 at hs = 0 and 34.2 at hs = 1).
* Structure: ckd / ckdb = ck0 / ck0b through four matched inverters (most of the >= 15 ps at ff);
* ckdd / ckddb two inverters later clock the data TGs; four tristate inverters form two 2:1 muxes
* (hpb from the true latched data, hnb from the inverted), all clocked by the same ckd/ckdb, and an
* inverter each drives the summer, so hp and hn cross together.
.subckt h2_ser deh doh ck0 ck0b hs hp hn vdd vss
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
Na6p ckdd a5 vdd vdd pmos_slvt nfin=2   $ drives two TG gates (4 fins)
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
* sign: se = deh xor hs before the even latch (so = doh xor hs before the odd): a pass-gate mux takes
* deh itself (hs = 0) or deb = not deh (hs = 1), so one sign adds no gate to the held bit's path into
* the latch and the other one inverter (see the header for why the sign sits here)
Nhsp hsb hs vdd vdd pmos_slvt nfin=1    $ hsb = not hs: static, gates the pass-gate muxes
Nhsn hsb hs vss vss nmos_slvt nfin=1    $ same
Ndep deb deh vdd vdd pmos_slvt nfin=3   $ deb = not deh: 3 fins charge xe through the mux and the TG
Nden deb deh vss vss nmos_slvt nfin=3   $ about as fast as deh does (the hold latch's 4-fin buffer)
Nmen deh hsb se vss nmos_slvt nfin=3    $ hs = 0: se = deh; 3 fins: little resistance beside the 2-fin latch TG
Nmep deh hs se vdd pmos_slvt nfin=3     $ same
Nmbn deb hs se vss nmos_slvt nfin=3     $ hs = 1: se = deb
Nmbp deb hsb se vdd pmos_slvt nfin=3    $ same
Ndop dob doh vdd vdd pmos_slvt nfin=3   $ odd side, as the even: dob = not doh
Ndon dob doh vss vss nmos_slvt nfin=3   $ same
Nmon doh hsb so vss nmos_slvt nfin=3    $ hs = 0: so = doh
Nmop doh hs so vdd pmos_slvt nfin=3     $ same
Nmcn dob hs so vss nmos_slvt nfin=3     $ hs = 1: so = dob
Nmcp dob hsb so vdd pmos_slvt nfin=3    $ same
* data latches: even TG open while ckdd high (closed while hp shows the even bit), odd TG open while
* ckddb high
Nten se ckdd xe vss nmos_slvt nfin=2    $ 2-fin TG: xe (~15 fins of gate) back to the right bit in time
Ntep se ckddb xe vdd pmos_slvt nfin=2   $ same
Nton so ckddb xo vss nmos_slvt nfin=2   $ same
Ntop so ckdd xo vdd pmos_slvt nfin=2    $ same
Nxep xeb xe vdd vdd pmos_slvt nfin=1    $ xeb = not xe, for the hn side (not on the switching path)
Nxen xeb xe vss vss nmos_slvt nfin=1    $ same
Nxop xob xo vdd vdd pmos_slvt nfin=1    $ same, odd
Nxon xob xo vss vss nmos_slvt nfin=1    $ same
* muxes: tristate inverters into internal nodes hpb / hnb (odd side on while ckd high, even side
* on while ckd low), then one strong inverter each drives the summer's gate (2 fF + wire)
Npo1 po1 xo vdd vdd pmos_slvt nfin=8    $ data pfet, at the rail; hpb = not (doh xor hs)
Npo2 hpb ckdb po1 vdd pmos_slvt nfin=8  $ clock pfet, at the output (on while ckdb low)
Npo3 hpb ckd no1 vss nmos_slvt nfin=5   $ clock nfet, at the output (on while ckd high)
Npo4 no1 xo vss vss nmos_slvt nfin=5    $ data nfet; 8p/5n stacks drive hpb (~1 fF) in ~5 ps at ss
Npe1 pe1 xe vdd vdd pmos_slvt nfin=8    $ even side: hpb = not (deh xor hs)
Npe2 hpb ckd pe1 vdd pmos_slvt nfin=8   $ on while ckd low
Npe3 hpb ckdb ne1 vss nmos_slvt nfin=5  $ on while ckdb high
Npe4 ne1 xe vss vss nmos_slvt nfin=5    $ same
Nqo1 qo1 xob vdd vdd pmos_slvt nfin=8   $ hnb = doh xor hs (from the inverted latched bit)
Nqo2 hnb ckdb qo1 vdd pmos_slvt nfin=8
Nqo3 hnb ckd mo1 vss nmos_slvt nfin=5
Nqo4 mo1 xob vss vss nmos_slvt nfin=5
Nqe1 qe1 xeb vdd vdd pmos_slvt nfin=8   $ hnb = deh xor hs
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
Cw_hs    hs    vss {0.15f*wscale*cscale}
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
Cw_hsb   hsb   vss {0.15f*wscale*cscale}
Cw_deb   deb   vss {0.15f*wscale*cscale}
Cw_se    se    vss {0.15f*wscale*cscale}
Cw_dob   dob   vss {0.15f*wscale*cscale}
Cw_so    so    vss {0.15f*wscale*cscale}
.ends h2_ser
