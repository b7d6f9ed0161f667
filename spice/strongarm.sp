* strongarm: StrongARM comparator with a threshold pair and its own 6-bit offset trim
*
* Ports: inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd vss
* clk low precharges outp = outn = vdd. On clk rising, if (inp - inn) > (thp - thn), outn falls
* (decision 1), else outp falls. The threshold pair (thp on the outp side, thn on the outn side)
* matches the input pair, so the input-referred threshold is thp - thn.
* Trim t5..t0, sign-magnitude: t4..t0 the magnitude (binary), t5 the sign; code 0 (all at vss) is no
* trim. t5 = 0 adds current on the outp side (xp): the input-referred threshold goes up; t5 = 1 adds it
* on the outn side (xn): the threshold goes down. The mV per code is measured by bench/unit/sa_trim.sp.
* Internal nodes: tl (tail), xn/xp (integration nodes), cmt (threshold mid-point), g<k><side> (trim
* gates), b<k><side>/o<k><side> (decode), t5b.
*
.subckt strongarm inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd vss
* --- core
Ntail tl clk vss vss nmos_slvt nfin=10       $ tail: carries the four 5-fin pairs with little Vds
Ninp xn inp tl vss nmos_slvt nfin=5          $ input pair: 5 fins, so one trim fin is about 2 mV (tt)
Ninn xp inn tl vss nmos_slvt nfin=5          $ input pair, other side
Nthn xn thn tl vss nmos_slvt nfin=5          $ threshold pair matches the input pair (unit gain)
Nthp xp thp tl vss nmos_slvt nfin=5          $ threshold pair, other side
Nln outn outp xn vss nmos_slvt nfin=4        $ latch nmos: regeneration gm
Nlp outp outn xp vss nmos_slvt nfin=4        $ latch nmos, other side
Npn outn outp vdd vdd pmos_slvt nfin=2       $ latch pmos: restores the losing side
Npp outp outn vdd vdd pmos_slvt nfin=2       $ latch pmos, other side
Nrn outn clk vdd vdd pmos_slvt nfin=2        $ output precharge: resets within half a cycle
Nrp outp clk vdd vdd pmos_slvt nfin=2        $ output precharge, other side
Nrxn xn clk vdd vdd pmos_slvt nfin=1         $ integration node precharge (no memory between cycles)
Nrxp xp clk vdd vdd pmos_slvt nfin=1         $ integration node precharge, other side
* --- trim: binary rvt trim devices from an integration node to the tail, in parallel with the pairs.
* Each one's gate is switched between cmt, the threshold pair's mid-point (on: it works like a weak fin
* of the pairs, about 2 mV a fin at tt, and its current does not move with the threshold), and vss (off).
* Sizes: every trim device and its gate capacitor twice the first cut's (1/2/4/8/17 fins, 0.4 fF a fin). At SS,
* 0.665 V, -40 C the gates' level (cmt, about 0.49 V) leaves the rvt devices deep in subthreshold, and the first
* cut reached +39.8/-39.1 mV there (1.27 mV a code) against the 50 mV each way that the specification asks;
* doubled: +69.7/-69.1 mV at that crossing, +126.0/-124.6 mV at tt (4.05 mV a code, least step 2.20 mV)
* (bench/unit/sa_trim.sp on a private configuration holding tt and the crossed corners, 2026-12-20;
* doc/design-notes.md, "strongarm: the trim reached +-39.5 mV slow and cold").
* Nothing is switched in series with the integration node, so a bit's capacitance scales with its fins
* as its current does. Each gate node carries a decoupling capacitor in proportion to its fins, so the
* gate's kick from the falling tail and integration node is about the same share for every bit.
* The divider is low (DR15): at 2 x 500 kohm with 20 fF, switching bit 4 on took cmt 122 mV down and it was
* still 35 mV low 10 ns later, tens of logic words a SAR step. At 2 x 50 kohm with 5 fF (the threshold DAC
* drives 50 kohm a side; spice/tdac.sp) the same step (tt, code 0 -> bit 4 at +) dips 96 mV and recovers to
* 3.6 mV at 2 ns and 0.11 mV at 4 ns; the logic waits cal_wait words (16, 32 ns) a test. Under a continuous
* 8 GHz clock the gate of bit 4 sits 0.5 mV under its quiet level: the clock's kick is held by the gates'
* own decoupling capacitors, not by Ccmt (20 fF gave the same 0.6 mV). Unit deck bench/unit/sa_cmt.sp, run
* through a private configuration at tt, 2026-12-20 (short_2ns_mv 3.64, short_4ns_mv 0.11, kick_g4_mv -0.51).
Rcmp thp cmt {50k*rscale}                   $ cmt = (thp + thn)/2; loads the threshold DAC by < 1 uA a side
Rcmn thn cmt {50k*rscale}                   $ (the other half of the divider)
Ccmt cmt vss {5f*cscale}                    $ with the on gates, 25 kohm x C gives a time constant near 0.6 ns
Na0p xp g0p tl vss nmos_rvt nfin=2         $ bit 0 trim device, 2 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu0p g0p b0p cmt vdd pmos_rvt nfin=1     $ bit 0 gate on: passes cmt (static, least size)
Nd0p g0p b0p vss vss nmos_rvt nfin=1     $ bit 0 gate off: to vss
Cg0p g0p vss {0.8f*cscale}                $ bit 0 gate decoupling, 0.4 fF a fin (8x its gate)
Na1p xp g1p tl vss nmos_rvt nfin=4         $ bit 1 trim device, 4 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu1p g1p b1p cmt vdd pmos_rvt nfin=1     $ bit 1 gate on: passes cmt (static, least size)
Nd1p g1p b1p vss vss nmos_rvt nfin=1     $ bit 1 gate off: to vss
Cg1p g1p vss {1.6f*cscale}                $ bit 1 gate decoupling, 0.4 fF a fin (8x its gate)
Na2p xp g2p tl vss nmos_rvt nfin=8         $ bit 2 trim device, 8 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu2p g2p b2p cmt vdd pmos_rvt nfin=1     $ bit 2 gate on: passes cmt (static, least size)
Nd2p g2p b2p vss vss nmos_rvt nfin=1     $ bit 2 gate off: to vss
Cg2p g2p vss {3.2f*cscale}               $ bit 2 gate decoupling, 0.4 fF a fin (8x its gate)
Na3p xp g3p tl vss nmos_rvt nfin=16         $ bit 3 trim device, 16 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu3p g3p b3p cmt vdd pmos_rvt nfin=1     $ bit 3 gate on: passes cmt (static, least size)
Nd3p g3p b3p vss vss nmos_rvt nfin=1     $ bit 3 gate off: to vss
Cg3p g3p vss {6.4f*cscale}               $ bit 3 gate decoupling, 0.4 fF a fin (8x its gate)
Na4p xp g4p tl vss nmos_rvt nfin=34        $ bit 4: 34 fins, two over binary for its compression (first cut 17 over 16: 16 gave a 1 mV step 15 -> 16)
Nu4p g4p b4p cmt vdd pmos_rvt nfin=1     $ bit 4 gate on: passes cmt (static, least size)
Nd4p g4p b4p vss vss nmos_rvt nfin=1     $ bit 4 gate off: to vss
Cg4p g4p vss {13.6f*cscale}              $ bit 4 gate decoupling, 0.4 fF a fin (8x its gate)
Na0n xn g0n tl vss nmos_rvt nfin=2         $ bit 0 trim device, 2 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu0n g0n b0n cmt vdd pmos_rvt nfin=1     $ bit 0 gate on: passes cmt (static, least size)
Nd0n g0n b0n vss vss nmos_rvt nfin=1     $ bit 0 gate off: to vss
Cg0n g0n vss {0.8f*cscale}                $ bit 0 gate decoupling, 0.4 fF a fin (8x its gate)
Na1n xn g1n tl vss nmos_rvt nfin=4         $ bit 1 trim device, 4 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu1n g1n b1n cmt vdd pmos_rvt nfin=1     $ bit 1 gate on: passes cmt (static, least size)
Nd1n g1n b1n vss vss nmos_rvt nfin=1     $ bit 1 gate off: to vss
Cg1n g1n vss {1.6f*cscale}                $ bit 1 gate decoupling, 0.4 fF a fin (8x its gate)
Na2n xn g2n tl vss nmos_rvt nfin=8         $ bit 2 trim device, 8 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu2n g2n b2n cmt vdd pmos_rvt nfin=1     $ bit 2 gate on: passes cmt (static, least size)
Nd2n g2n b2n vss vss nmos_rvt nfin=1     $ bit 2 gate off: to vss
Cg2n g2n vss {3.2f*cscale}               $ bit 2 gate decoupling, 0.4 fF a fin (8x its gate)
Na3n xn g3n tl vss nmos_rvt nfin=16         $ bit 3 trim device, 16 fins (binary; twice the first cut for the reach at SS, -40 C)
Nu3n g3n b3n cmt vdd pmos_rvt nfin=1     $ bit 3 gate on: passes cmt (static, least size)
Nd3n g3n b3n vss vss nmos_rvt nfin=1     $ bit 3 gate off: to vss
Cg3n g3n vss {6.4f*cscale}               $ bit 3 gate decoupling, 0.4 fF a fin (8x its gate)
Na4n xn g4n tl vss nmos_rvt nfin=34        $ bit 4: 34 fins, two over binary for its compression (first cut 17 over 16: 16 gave a 1 mV step 15 -> 16)
Nu4n g4n b4n cmt vdd pmos_rvt nfin=1     $ bit 4 gate on: passes cmt (static, least size)
Nd4n g4n b4n vss vss nmos_rvt nfin=1     $ bit 4 gate off: to vss
Cg4n g4n vss {13.6f*cscale}              $ bit 4 gate decoupling, 0.4 fF a fin (8x its gate)
* --- decode (static): b<k>p = nand(t<k>, t5b) low turns bit k on at xp (t5 = 0: threshold up);
*     b<k>n = nand(t<k>, t5) low turns it on at xn (t5 = 1: threshold down). Least sizes throughout.
Nisn t5b t5 vss vss nmos_rvt nfin=1          $ sign inverter
Nisp t5b t5 vdd vdd pmos_rvt nfin=1          $ sign inverter
No0p1 b0p t0 vdd vdd pmos_rvt nfin=1       $ nand2 b0p = nand(t0, t5b)
No0p2 b0p t5b vdd vdd pmos_rvt nfin=1
No0p3 b0p t0 o0p vss nmos_rvt nfin=1
No0p4 o0p t5b vss vss nmos_rvt nfin=1
No0n1 b0n t0 vdd vdd pmos_rvt nfin=1       $ nand2 b0n = nand(t0, t5)
No0n2 b0n t5 vdd vdd pmos_rvt nfin=1
No0n3 b0n t0 o0n vss nmos_rvt nfin=1
No0n4 o0n t5 vss vss nmos_rvt nfin=1
No1p1 b1p t1 vdd vdd pmos_rvt nfin=1       $ nand2 b1p = nand(t1, t5b)
No1p2 b1p t5b vdd vdd pmos_rvt nfin=1
No1p3 b1p t1 o1p vss nmos_rvt nfin=1
No1p4 o1p t5b vss vss nmos_rvt nfin=1
No1n1 b1n t1 vdd vdd pmos_rvt nfin=1       $ nand2 b1n = nand(t1, t5)
No1n2 b1n t5 vdd vdd pmos_rvt nfin=1
No1n3 b1n t1 o1n vss nmos_rvt nfin=1
No1n4 o1n t5 vss vss nmos_rvt nfin=1
No2p1 b2p t2 vdd vdd pmos_rvt nfin=1       $ nand2 b2p = nand(t2, t5b)
No2p2 b2p t5b vdd vdd pmos_rvt nfin=1
No2p3 b2p t2 o2p vss nmos_rvt nfin=1
No2p4 o2p t5b vss vss nmos_rvt nfin=1
No2n1 b2n t2 vdd vdd pmos_rvt nfin=1       $ nand2 b2n = nand(t2, t5)
No2n2 b2n t5 vdd vdd pmos_rvt nfin=1
No2n3 b2n t2 o2n vss nmos_rvt nfin=1
No2n4 o2n t5 vss vss nmos_rvt nfin=1
No3p1 b3p t3 vdd vdd pmos_rvt nfin=1       $ nand2 b3p = nand(t3, t5b)
No3p2 b3p t5b vdd vdd pmos_rvt nfin=1
No3p3 b3p t3 o3p vss nmos_rvt nfin=1
No3p4 o3p t5b vss vss nmos_rvt nfin=1
No3n1 b3n t3 vdd vdd pmos_rvt nfin=1       $ nand2 b3n = nand(t3, t5)
No3n2 b3n t5 vdd vdd pmos_rvt nfin=1
No3n3 b3n t3 o3n vss nmos_rvt nfin=1
No3n4 o3n t5 vss vss nmos_rvt nfin=1
No4p1 b4p t4 vdd vdd pmos_rvt nfin=1       $ nand2 b4p = nand(t4, t5b)
No4p2 b4p t5b vdd vdd pmos_rvt nfin=1
No4p3 b4p t4 o4p vss nmos_rvt nfin=1
No4p4 o4p t5b vss vss nmos_rvt nfin=1
No4n1 b4n t4 vdd vdd pmos_rvt nfin=1       $ nand2 b4n = nand(t4, t5)
No4n2 b4n t5 vdd vdd pmos_rvt nfin=1
No4n3 b4n t4 o4n vss nmos_rvt nfin=1
No4n4 o4n t5 vss vss nmos_rvt nfin=1
* --- wire load: 0.15 fF on every node
Cw_inp inp vss {0.15f*wscale*cscale}
Cw_inn inn vss {0.15f*wscale*cscale}
Cw_thp thp vss {0.15f*wscale*cscale}
Cw_thn thn vss {0.15f*wscale*cscale}
Cw_t0 t0 vss {0.15f*wscale*cscale}
Cw_t1 t1 vss {0.15f*wscale*cscale}
Cw_t2 t2 vss {0.15f*wscale*cscale}
Cw_t3 t3 vss {0.15f*wscale*cscale}
Cw_t4 t4 vss {0.15f*wscale*cscale}
Cw_t5 t5 vss {0.15f*wscale*cscale}
Cw_clk clk vss {0.15f*wscale*cscale}
Cw_outp outp vss {0.15f*wscale*cscale}
Cw_outn outn vss {0.15f*wscale*cscale}
Cw_tl tl vss {0.15f*wscale*cscale}
Cw_xn xn vss {0.15f*wscale*cscale}
Cw_xp xp vss {0.15f*wscale*cscale}
Cw_cmt cmt vss {0.15f*wscale*cscale}
Cw_t5b t5b vss {0.15f*wscale*cscale}
Cw_g0p g0p vss {0.15f*wscale*cscale}
Cw_g1p g1p vss {0.15f*wscale*cscale}
Cw_g2p g2p vss {0.15f*wscale*cscale}
Cw_g3p g3p vss {0.15f*wscale*cscale}
Cw_g4p g4p vss {0.15f*wscale*cscale}
Cw_b0p b0p vss {0.15f*wscale*cscale}
Cw_b1p b1p vss {0.15f*wscale*cscale}
Cw_b2p b2p vss {0.15f*wscale*cscale}
Cw_b3p b3p vss {0.15f*wscale*cscale}
Cw_b4p b4p vss {0.15f*wscale*cscale}
Cw_o0p o0p vss {0.15f*wscale*cscale}
Cw_o1p o1p vss {0.15f*wscale*cscale}
Cw_o2p o2p vss {0.15f*wscale*cscale}
Cw_o3p o3p vss {0.15f*wscale*cscale}
Cw_o4p o4p vss {0.15f*wscale*cscale}
Cw_g0n g0n vss {0.15f*wscale*cscale}
Cw_g1n g1n vss {0.15f*wscale*cscale}
Cw_g2n g2n vss {0.15f*wscale*cscale}
Cw_g3n g3n vss {0.15f*wscale*cscale}
Cw_g4n g4n vss {0.15f*wscale*cscale}
Cw_b0n b0n vss {0.15f*wscale*cscale}
Cw_b1n b1n vss {0.15f*wscale*cscale}
Cw_b2n b2n vss {0.15f*wscale*cscale}
Cw_b3n b3n vss {0.15f*wscale*cscale}
Cw_b4n b4n vss {0.15f*wscale*cscale}
Cw_o0n o0n vss {0.15f*wscale*cscale}
Cw_o1n o1n vss {0.15f*wscale*cscale}
Cw_o2n o2n vss {0.15f*wscale*cscale}
Cw_o3n o3n vss {0.15f*wscale*cscale}
Cw_o4n o4n vss {0.15f*wscale*cscale}
.ends strongarm
