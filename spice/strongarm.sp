* strongarm: StrongARM comparator with a threshold pair and its own 6-bit offset trim
*
* Ports: inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd vss
* clk low precharges outp = outn = vdd. On clk rising, if (inp - inn) > (thp - thn), outn falls
* (decision 1), else outp falls. The threshold pair (thp on the outp side, thn on the outn side)
* matches the input pair, so the input-referred threshold is thp - thn.
* Trim t5..t0, sign-magnitude: t4..t0 the magnitude (binary), t5 the sign; code 0 (all at vss) is no
* trim. t5 = 0 switches the bits' resistors on at the outp side (xp): the input-referred threshold goes
* up; t5 = 1 switches them on at the outn side (xn): the threshold goes down. The mV per code is measured
* by bench/unit/sa_trim.sp.
* Internal nodes: tl (tail), xn/xp (integration nodes), cmt (threshold mid-point), r<k><side> (trim
* resistors' far ends), b<k><side>/o<k><side>/a<k><side> (decode), t5b.
*
.subckt strongarm inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd vss
* --- core
Ntail tl clk vss vss nmos_slvt nfin=10       $ tail: carries the four 5-fin pairs with little Vds
Ninp xn inp tl vss nmos_slvt nfin=5          $ input pair: 5 fins, against the trim resistors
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
* --- trim: binary-weighted resistors, each always on its integration node, its far end switched to the tail.
* A bit's weight is its resistor (ideal, no draw): switched on, it takes about (v(x) - v(tl))/R from xp or xn
* while the slicer decides, timed by the tail as the pairs are. A transistor's draw reaches the weight only
* through its switch's on-resistance, 2-10 % of the resistor (strong inversion, gate at vdd; 5.4-6.8 kohm a
* fin at tt with the tail at 0.1-0.25 V), so the steps stay near binary under mismatch and the tail's common
* mode does not set them. Off, the far end follows its integration node through R while the slicer decides;
* on or off, the far end's capacitance sits behind R on both sides, so the code moves no capacitance on xp or
* xn (a switch between xp and its resistor moved the trip by 28 mV a bit, the wrong way). a<k><side> high
* (decode) switches bit k on; at xp it raises the threshold.
* Every far end is set to vdd in each precharge by a clocked one-fin pmos (Nq<k><side>, clk low), so an off
* bit's far end starts every decision from vdd whatever the decisions before it (floating behind R, up to
* 56 ps against a 125 ps clock, it would carry charge from cycle to cycle; bench/trim.py measures the trip
* after two data histories). An on bit's pmos meets its switch only while the tail is off.
* Sizes: 280 kohm a unit (bit 0): 3.21 mV a code and +-99.4 mV at tt, +-90.7 mV at ff (bench/unit/sa_trim.sp),
* about the reach the first trim had at ff; bits 3 and 4 8 % above binary, for even steps at the carries
* 7 -> 8 and 15 -> 16 (a scratch deck of one nominal slicer, tt and ff).
* The divider to cmt no longer serves the trim; it stays as the threshold DAC's load, against which its LSB and
* common mode are set (spice/tdac.sp).
Rcmp thp cmt {50k*rscale}                   $ threshold DAC's load, as designed against (2 x 50 kohm)
Rcmn thn cmt {50k*rscale}                   $ (the other half)
Ccmt cmt vss {5f*cscale}                    $ (the threshold bench measured the DAC with it)
R0p xp r0p {280k*rscale}                    $ bit 0: the unit
Ns0p r0p a0p tl vss nmos_slvt nfin=1        $ bit 0 switch: least size, 5.4-6.8 kohm (2 % of its resistor)
R1p xp r1p {140k*rscale}
Ns1p r1p a1p tl vss nmos_slvt nfin=1        $ bit 1 switch: least size (4-5 %)
R2p xp r2p {70k*rscale}
Ns2p r2p a2p tl vss nmos_slvt nfin=1        $ bit 2 switch: least size (8-10 %)
R3p xp r3p {37.8k*rscale}                   $ 280k/8 x 1.08
Ns3p r3p a3p tl vss nmos_slvt nfin=2        $ bit 3 switch: 2 fins (7-9 %)
R4p xp r4p {18.9k*rscale}                   $ 280k/16 x 1.08
Ns4p r4p a4p tl vss nmos_slvt nfin=4        $ bit 4 switch: 4 fins (7-9 %)
R0n xn r0n {280k*rscale}
Ns0n r0n a0n tl vss nmos_slvt nfin=1        $ bit 0 switch: least size, 5.4-6.8 kohm (2 % of its resistor)
R1n xn r1n {140k*rscale}
Ns1n r1n a1n tl vss nmos_slvt nfin=1        $ bit 1 switch: least size (4-5 %)
R2n xn r2n {70k*rscale}
Ns2n r2n a2n tl vss nmos_slvt nfin=1        $ bit 2 switch: least size (8-10 %)
R3n xn r3n {37.8k*rscale}
Ns3n r3n a3n tl vss nmos_slvt nfin=2        $ bit 3 switch: 2 fins (7-9 %)
R4n xn r4n {18.9k*rscale}
Ns4n r4n a4n tl vss nmos_slvt nfin=4        $ bit 4 switch: 4 fins (7-9 %)
* far-end set: least size (on, about 10 kohm against a far end's 0.3 fF: settled in the precharge)
Nq0p r0p clk vdd vdd pmos_slvt nfin=1
Nq1p r1p clk vdd vdd pmos_slvt nfin=1
Nq2p r2p clk vdd vdd pmos_slvt nfin=1
Nq3p r3p clk vdd vdd pmos_slvt nfin=1
Nq4p r4p clk vdd vdd pmos_slvt nfin=1
Nq0n r0n clk vdd vdd pmos_slvt nfin=1
Nq1n r1n clk vdd vdd pmos_slvt nfin=1
Nq2n r2n clk vdd vdd pmos_slvt nfin=1
Nq3n r3n clk vdd vdd pmos_slvt nfin=1
Nq4n r4n clk vdd vdd pmos_slvt nfin=1
* --- decode (static): a<k>p = not nand(t<k>, t5b) high turns bit k on at xp (t5 = 0: threshold up);
*     a<k>n = not nand(t<k>, t5) high turns it on at xn (t5 = 1: threshold down). Least sizes throughout.
*     The nands are No*, the sign inverter Nis*; the output inverters (Nv*) drive the switches, whose gates
*     the falling tail kicks each cycle, so they are not gates that only drive gates.
Nisn t5b t5 vss vss nmos_rvt nfin=1          $ sign inverter
Nisp t5b t5 vdd vdd pmos_rvt nfin=1          $ sign inverter
No0p1 b0p t0 vdd vdd pmos_rvt nfin=1       $ nand2 b0p = nand(t0, t5b)
No0p2 b0p t5b vdd vdd pmos_rvt nfin=1
No0p3 b0p t0 o0p vss nmos_rvt nfin=1
No0p4 o0p t5b vss vss nmos_rvt nfin=1
Nv0p1 a0p b0p vdd vdd pmos_rvt nfin=1       $ inverter: a0p = not b0p, to its switch
Nv0p2 a0p b0p vss vss nmos_rvt nfin=1
No0n1 b0n t0 vdd vdd pmos_rvt nfin=1       $ nand2 b0n = nand(t0, t5)
No0n2 b0n t5 vdd vdd pmos_rvt nfin=1
No0n3 b0n t0 o0n vss nmos_rvt nfin=1
No0n4 o0n t5 vss vss nmos_rvt nfin=1
Nv0n1 a0n b0n vdd vdd pmos_rvt nfin=1       $ inverter: a0n = not b0n, to its switch
Nv0n2 a0n b0n vss vss nmos_rvt nfin=1
No1p1 b1p t1 vdd vdd pmos_rvt nfin=1       $ nand2 b1p = nand(t1, t5b)
No1p2 b1p t5b vdd vdd pmos_rvt nfin=1
No1p3 b1p t1 o1p vss nmos_rvt nfin=1
No1p4 o1p t5b vss vss nmos_rvt nfin=1
Nv1p1 a1p b1p vdd vdd pmos_rvt nfin=1       $ inverter: a1p = not b1p, to its switch
Nv1p2 a1p b1p vss vss nmos_rvt nfin=1
No1n1 b1n t1 vdd vdd pmos_rvt nfin=1       $ nand2 b1n = nand(t1, t5)
No1n2 b1n t5 vdd vdd pmos_rvt nfin=1
No1n3 b1n t1 o1n vss nmos_rvt nfin=1
No1n4 o1n t5 vss vss nmos_rvt nfin=1
Nv1n1 a1n b1n vdd vdd pmos_rvt nfin=1       $ inverter: a1n = not b1n, to its switch
Nv1n2 a1n b1n vss vss nmos_rvt nfin=1
No2p1 b2p t2 vdd vdd pmos_rvt nfin=1       $ nand2 b2p = nand(t2, t5b)
No2p2 b2p t5b vdd vdd pmos_rvt nfin=1
No2p3 b2p t2 o2p vss nmos_rvt nfin=1
No2p4 o2p t5b vss vss nmos_rvt nfin=1
Nv2p1 a2p b2p vdd vdd pmos_rvt nfin=1       $ inverter: a2p = not b2p, to its switch
Nv2p2 a2p b2p vss vss nmos_rvt nfin=1
No2n1 b2n t2 vdd vdd pmos_rvt nfin=1       $ nand2 b2n = nand(t2, t5)
No2n2 b2n t5 vdd vdd pmos_rvt nfin=1
No2n3 b2n t2 o2n vss nmos_rvt nfin=1
No2n4 o2n t5 vss vss nmos_rvt nfin=1
Nv2n1 a2n b2n vdd vdd pmos_rvt nfin=1       $ inverter: a2n = not b2n, to its switch
Nv2n2 a2n b2n vss vss nmos_rvt nfin=1
No3p1 b3p t3 vdd vdd pmos_rvt nfin=1       $ nand2 b3p = nand(t3, t5b)
No3p2 b3p t5b vdd vdd pmos_rvt nfin=1
No3p3 b3p t3 o3p vss nmos_rvt nfin=1
No3p4 o3p t5b vss vss nmos_rvt nfin=1
Nv3p1 a3p b3p vdd vdd pmos_rvt nfin=1       $ inverter: a3p = not b3p, to its switch
Nv3p2 a3p b3p vss vss nmos_rvt nfin=1
No3n1 b3n t3 vdd vdd pmos_rvt nfin=1       $ nand2 b3n = nand(t3, t5)
No3n2 b3n t5 vdd vdd pmos_rvt nfin=1
No3n3 b3n t3 o3n vss nmos_rvt nfin=1
No3n4 o3n t5 vss vss nmos_rvt nfin=1
Nv3n1 a3n b3n vdd vdd pmos_rvt nfin=1       $ inverter: a3n = not b3n, to its switch
Nv3n2 a3n b3n vss vss nmos_rvt nfin=1
No4p1 b4p t4 vdd vdd pmos_rvt nfin=1       $ nand2 b4p = nand(t4, t5b)
No4p2 b4p t5b vdd vdd pmos_rvt nfin=1
No4p3 b4p t4 o4p vss nmos_rvt nfin=1
No4p4 o4p t5b vss vss nmos_rvt nfin=1
Nv4p1 a4p b4p vdd vdd pmos_rvt nfin=1       $ inverter: a4p = not b4p, to its switch
Nv4p2 a4p b4p vss vss nmos_rvt nfin=1
No4n1 b4n t4 vdd vdd pmos_rvt nfin=1       $ nand2 b4n = nand(t4, t5)
No4n2 b4n t5 vdd vdd pmos_rvt nfin=1
No4n3 b4n t4 o4n vss nmos_rvt nfin=1
No4n4 o4n t5 vss vss nmos_rvt nfin=1
Nv4n1 a4n b4n vdd vdd pmos_rvt nfin=1       $ inverter: a4n = not b4n, to its switch
Nv4n2 a4n b4n vss vss nmos_rvt nfin=1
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
Cw_r0p r0p vss {0.15f*wscale*cscale}
Cw_r1p r1p vss {0.15f*wscale*cscale}
Cw_r2p r2p vss {0.15f*wscale*cscale}
Cw_r3p r3p vss {0.15f*wscale*cscale}
Cw_r4p r4p vss {0.15f*wscale*cscale}
Cw_r0n r0n vss {0.15f*wscale*cscale}
Cw_r1n r1n vss {0.15f*wscale*cscale}
Cw_r2n r2n vss {0.15f*wscale*cscale}
Cw_r3n r3n vss {0.15f*wscale*cscale}
Cw_r4n r4n vss {0.15f*wscale*cscale}
Cw_a0p a0p vss {0.15f*wscale*cscale}
Cw_a1p a1p vss {0.15f*wscale*cscale}
Cw_a2p a2p vss {0.15f*wscale*cscale}
Cw_a3p a3p vss {0.15f*wscale*cscale}
Cw_a4p a4p vss {0.15f*wscale*cscale}
Cw_a0n a0n vss {0.15f*wscale*cscale}
Cw_a1n a1n vss {0.15f*wscale*cscale}
Cw_a2n a2n vss {0.15f*wscale*cscale}
Cw_a3n a3n vss {0.15f*wscale*cscale}
Cw_a4n a4n vss {0.15f*wscale*cscale}
.ends strongarm
