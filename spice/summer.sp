* summer: current-steering CML summer with the direct h2 tap (akitap analog front end).
* Ports: inp inn (from CTLE stage 2, CM vdd - 0.15 V), hp hn (CMOS 0/vdd from h2_ser; hp high = d(k-2) = 1),
*        outp outn (to the five StrongARMs), h0..h5 (h2 code, binary, h5 the MSB; 0 = no tap),
*        o0..o6 (path-offset code from the logic's calibration: o5..o0 the magnitude, o6 the sign),
*        vbn (tail gate from bias).
* out = G*in - V_h2*d(k-2): hp high steers the tap current into outp's load (outp down by I_h2*R).
* The 6-bit tap current is split by the code between the h2 pair and a dummy pair that puts its share
* equally into both loads, so the load current (and the output CM) is the same at every code.
* Constant swing: the bias sets every tail to I/rscale, so I*R, V_h2 per code and the CM drop hold.
* Figures (bench/ctle.sp, 2026-12-20, `signoff sim signoff/akitap.toml ctle --corner C`): h2 tap 1.21-1.29 mV
* a code and 71.6 (ss_rlow) to 80.3 mV (ff) at code 63, the same at both signs of d(k-2) (h2_lsb_*,
* h2_full_*); the model adapts the tap to at most 11 codes (about 14 mV, tt; `signoff sim signoff/akitap.toml
* model --corner C` at the four corners, 2026-12-20), so the reach is more than 5 times the largest |h2|.
.subckt summer inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 o0 o1 o2 o3 o4 o5 o6 vbn vdd vss
* Loads: 200 ohm carry 0.75 mA of the main pair and half of the 0.41 mA tap current each at balance:
* the CM sits 0.19 V under vdd; the main pair can swing 0.3 V differential (I_m*R), the tap about 75 mV (code 63).
RLp vdd outp {200*rscale}
RLn vdd outn {200*rscale}
* Main pair: 720 fins at about 1.04 uA a fin (tt): the lower density raises gm/Id, so more of the input
* falls on Rdeg (linear) and less on the pair's own Vgs. Regular Vt (Vgs about 0.35 V) for the same reason
* as the CTLE's pair: the sources sit near 0.2 V, so a long run leaves the pair >= 0.17 V of Vds at ss.
Nm_p outn inp mp vss nmos_rvt nfin=720
Nm_n outp inn mn vss nmos_rvt nfin=720
* Main tails: 116 fins at 6.5 uA a fin (the bias diode's density): 0.75 mA a side.
Nmt_p mp vbn vss vss nmos_slvt nfin=116
Nmt_n mn vbn vss vss nmos_slvt nfin=116
* Degeneration: 200 ohm between the split tails sets the DC gain G = R/(Rdeg/2 + 1/gm) near 1.24 at tt and
* 1.09 at ss_rlow, >= 0 dB at every corner (1.13 at ss, bench/unit/fe_lin.sp, 2026-12-20). No capacitor across
* it: the first cut's 100 fF (zero near 8 GHz) raised the pulse's peak at the summer with gm, so more at tt
* and ss than at ss_rlow (171 and 174 against 83 mV at code 15), and it left the pair less degenerated at
* that peak. This stage still compresses by about 1.5 % at 80 mV of output at ss, and changes to Rdeg, the
* pair's fins, its tails or its headroom move that little (DC sweeps of this block alone at ss, 2026-12-20:
* 1.46 % at 80 mV as built, 1.50 % at twice the fins, 1.38 % with ideal tails, 1.34 % with 60 mV more
* supply, 1.04 % with Rdeg = 400 ohm at a gain of 0.75):
* the front end's level (spice/rx_term.sp) keeps its output near 80 mV at ss, code 15.
Rdeg mp mn {200*rscale}
* h2 pair: hp high puts the tap current into outp's load. 64 fins: fully on at 6.4 uA a fin (code 63).
* Low Vt: their common source sits at vdd - Vgs, about 0.3 V at ss; with slvt it sat near 0.45 V (tt), and
* a long run that pulled an output to 0.45 V put the tap and dummy devices in triode, which moved tap current
* against the signal (the summer compressed 1.6 % more at tt) and cut the tap's reach from about 75 to 35 mV.
* Regular Vt (common source about 0.07 V lower still) left the tap tails only 87 mV at ss_rlow while hp and
* hn cross.
Nh_p outp hp hs vss nmos_lvt nfin=64
Nh_n outn hn hs vss nmos_lvt nfin=64
* Dummy pair (gates at vdd): takes the untapped share into both loads equally; 32 fins each, low Vt as the
* h2 pair.
Nd_p outp vdd ds vss nmos_lvt nfin=32
Nd_n outn vdd ds vss nmos_lvt nfin=32
* Tap bit 0: tail of 1 fin(s) at 6.5 uA a fin (1 LSB of about 1.3 mV at the output); switches of 2
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt0 t0 vbn vss vss nmos_slvt nfin=1
Nsh0 hs h0 t0 vss nmos_slvt nfin=2
Nsd0 ds h0b t0 vss nmos_slvt nfin=2
Nih0p h0b h0 vdd vdd pmos_rvt nfin=2
Nih0n h0b h0 vss vss nmos_rvt nfin=2
* Tap bit 1: tail of 2 fin(s) at 6.5 uA a fin (2 LSB of about 1.3 mV at the output); switches of 4
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt1 t1 vbn vss vss nmos_slvt nfin=2
Nsh1 hs h1 t1 vss nmos_slvt nfin=4
Nsd1 ds h1b t1 vss nmos_slvt nfin=4
Nih1p h1b h1 vdd vdd pmos_rvt nfin=2
Nih1n h1b h1 vss vss nmos_rvt nfin=2
* Tap bit 2: tail of 4 fin(s) at 6.5 uA a fin (4 LSB of about 1.3 mV at the output); switches of 8
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt2 t2 vbn vss vss nmos_slvt nfin=4
Nsh2 hs h2 t2 vss nmos_slvt nfin=8
Nsd2 ds h2b t2 vss nmos_slvt nfin=8
Nih2p h2b h2 vdd vdd pmos_rvt nfin=2
Nih2n h2b h2 vss vss nmos_rvt nfin=2
* Tap bit 3: tail of 8 fin(s) at 6.5 uA a fin (8 LSB of about 1.3 mV at the output); switches of 16
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt3 t3 vbn vss vss nmos_slvt nfin=8
Nsh3 hs h3 t3 vss nmos_slvt nfin=16
Nsd3 ds h3b t3 vss nmos_slvt nfin=16
Nih3p h3b h3 vdd vdd pmos_rvt nfin=2
Nih3n h3b h3 vss vss nmos_rvt nfin=2
* Tap bit 4: tail of 16 fin(s) at 6.5 uA a fin (16 LSB of about 1.3 mV at the output); switches of 32
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt4 t4 vbn vss vss nmos_slvt nfin=16
Nsh4 hs h4 t4 vss nmos_slvt nfin=32
Nsd4 ds h4b t4 vss nmos_slvt nfin=32
Nih4p h4b h4 vdd vdd pmos_rvt nfin=2
Nih4n h4b h4 vss vss nmos_rvt nfin=2
* Tap bit 5: tail of 32 fin(s) at 6.5 uA a fin (32 LSB of about 1.3 mV at the output); switches of 64
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt5 t5 vbn vss vss nmos_slvt nfin=32
Nsh5 hs h5 t5 vss nmos_slvt nfin=64
Nsd5 ds h5b t5 vss nmos_slvt nfin=64
Nih5p h5b h5 vdd vdd pmos_rvt nfin=2
Nih5n h5b h5 vss vss nmos_rvt nfin=2
* Bit inverters above: static, 2 fins each (they drive one switch gate of at most 3 fF).
* Path-offset DAC (DR14), o6..o0: o5..o0 the magnitude (binary), o6 the sign; a positive value (o6 = 0)
* lowers outp - outn, so that it cancels a positive offset (doc/logic.md, "Codes to the lane"). Two halves
* of the same units, steered alike by the code: an NMOS half sinks k units from one load and a PMOS half
* sources k units into the other, so the loads' total current, and the output common mode, are the same at
* every code, and outp - outn moves by 2*k*I_u*R. A bit that is off dumps its units to a rail, not into a
* load, so the supply current is the same at every code too. Unit: 1 fin at 6.5 uA (the bias diode's
* density, as the h2 tap's unit), so I*R holds over corners (constant swing). In the path (bench/unit/
* summer_po.sp, nominal, CTLE code 8, run through a private configuration at tt, ss and ff, 2026-12-20):
* 2.30 / 2.20 / 2.36 mV a code at tt / ss / ff, and 124.2 / 115.6 / 129.8 mV at code 63, the
* same each way; the common mode moves by at most 17.5 mV over the codes (at full scale the units lose
* current: outp falls and outn rises, and the tails' Vds shrink). The path's offset at the summer (every
* device drawn, 8 mV sigma, CTLE code 8, DC operating points) has a sigma of 33 mV at tt and 40 mV at ff
* over 40 draws (bench/offset.py's seeds 1001..1040), so the reach is 3.7 and 3.3 sigma. The units are slvt at the tap's density: an 8 mV draw moves
* a unit by about 15 %, and the 32-fin MSB by about 5 codes, so the DAC is not monotonic at its major carry;
* the SAR then leaves up to half such a gap at the summer, which the slicers' trims take (the offset bench).
* NMOS half: bit k's tail (2^k fins at vbn) goes to the sign pair (ao) when o_k is high, else to vdd.
* PMOS half: bit k's tail (2^k fins at vbp, 6.5 uA a fin) goes to the sign pair (bo) when o_k is high, else
* to vss. PMOS bias: a 4-fin NMOS at vbn (26 uA) into a 4-fin PMOS diode.
Nvbr vbp vbn vss vss nmos_slvt nfin=4
Nvbd vbp vbp vdd vdd pmos_slvt nfin=4
* Sign pairs, 64 fins each (6.4 uA a fin at the DAC's 410 uA full scale; the PMOS pair, gate at 0, works in
* triode). Their drains load outp and outn, so they are no larger: with 128 fins code 63 gave 128 mV at tt,
* with 32 fins 117 mV (the sign pair's drop takes the units' headroom), with 64 fins 124 mV. o6 = 0 sinks
* from outp and sources into outn (outp - outn down); o6 = 1 the other way round.
Nsa_p outp o6b ao vss nmos_slvt nfin=64
Nsa_n outn o6 ao vss nmos_slvt nfin=64
Nsb_n outn o6 bo vdd pmos_slvt nfin=64
Nsb_p outp o6b bo vdd pmos_slvt nfin=64
Nio6p o6b o6 vdd vdd pmos_rvt nfin=2
Nio6n o6b o6 vss vss nmos_rvt nfin=2
* DAC bit 0: 1 unit(s) a half; switches of 2 fins (half the tail's density), as the h2 tap's.
Npt0 pa0 vbn vss vss nmos_slvt nfin=1
Npa0 ao o0 pa0 vss nmos_slvt nfin=2
Npd0 vdd o0b pa0 vss nmos_slvt nfin=2
Nqt0 pb0 vbp vdd vdd pmos_slvt nfin=1
Nqa0 bo o0b pb0 vdd pmos_slvt nfin=2
Nqd0 vss o0 pb0 vdd pmos_slvt nfin=2
Nio0p o0b o0 vdd vdd pmos_rvt nfin=2
Nio0n o0b o0 vss vss nmos_rvt nfin=2
* DAC bit 1: 2 unit(s) a half; switches of 4 fins (half the tail's density), as the h2 tap's.
Npt1 pa1 vbn vss vss nmos_slvt nfin=2
Npa1 ao o1 pa1 vss nmos_slvt nfin=4
Npd1 vdd o1b pa1 vss nmos_slvt nfin=4
Nqt1 pb1 vbp vdd vdd pmos_slvt nfin=2
Nqa1 bo o1b pb1 vdd pmos_slvt nfin=4
Nqd1 vss o1 pb1 vdd pmos_slvt nfin=4
Nio1p o1b o1 vdd vdd pmos_rvt nfin=2
Nio1n o1b o1 vss vss nmos_rvt nfin=2
* DAC bit 2: 4 unit(s) a half; switches of 8 fins (half the tail's density), as the h2 tap's.
Npt2 pa2 vbn vss vss nmos_slvt nfin=4
Npa2 ao o2 pa2 vss nmos_slvt nfin=8
Npd2 vdd o2b pa2 vss nmos_slvt nfin=8
Nqt2 pb2 vbp vdd vdd pmos_slvt nfin=4
Nqa2 bo o2b pb2 vdd pmos_slvt nfin=8
Nqd2 vss o2 pb2 vdd pmos_slvt nfin=8
Nio2p o2b o2 vdd vdd pmos_rvt nfin=2
Nio2n o2b o2 vss vss nmos_rvt nfin=2
* DAC bit 3: 8 unit(s) a half; switches of 16 fins (half the tail's density), as the h2 tap's.
Npt3 pa3 vbn vss vss nmos_slvt nfin=8
Npa3 ao o3 pa3 vss nmos_slvt nfin=16
Npd3 vdd o3b pa3 vss nmos_slvt nfin=16
Nqt3 pb3 vbp vdd vdd pmos_slvt nfin=8
Nqa3 bo o3b pb3 vdd pmos_slvt nfin=16
Nqd3 vss o3 pb3 vdd pmos_slvt nfin=16
Nio3p o3b o3 vdd vdd pmos_rvt nfin=2
Nio3n o3b o3 vss vss nmos_rvt nfin=2
* DAC bit 4: 16 unit(s) a half; switches of 32 fins (half the tail's density), as the h2 tap's.
Npt4 pa4 vbn vss vss nmos_slvt nfin=16
Npa4 ao o4 pa4 vss nmos_slvt nfin=32
Npd4 vdd o4b pa4 vss nmos_slvt nfin=32
Nqt4 pb4 vbp vdd vdd pmos_slvt nfin=16
Nqa4 bo o4b pb4 vdd pmos_slvt nfin=32
Nqd4 vss o4 pb4 vdd pmos_slvt nfin=32
Nio4p o4b o4 vdd vdd pmos_rvt nfin=2
Nio4n o4b o4 vss vss nmos_rvt nfin=2
* DAC bit 5: 32 unit(s) a half; switches of 64 fins (half the tail's density), as the h2 tap's.
Npt5 pa5 vbn vss vss nmos_slvt nfin=32
Npa5 ao o5 pa5 vss nmos_slvt nfin=64
Npd5 vdd o5b pa5 vss nmos_slvt nfin=64
Nqt5 pb5 vbp vdd vdd pmos_slvt nfin=32
Nqa5 bo o5b pb5 vdd pmos_slvt nfin=64
Nqd5 vss o5 pb5 vdd pmos_slvt nfin=64
Nio5p o5b o5 vdd vdd pmos_rvt nfin=2
Nio5n o5b o5 vss vss nmos_rvt nfin=2
* Wire load: 0.15 fF on every node.
Cw_inp inp vss {0.15f*wscale*cscale}
Cw_inn inn vss {0.15f*wscale*cscale}
Cw_hp hp vss {0.15f*wscale*cscale}
Cw_hn hn vss {0.15f*wscale*cscale}
Cw_outp outp vss {0.15f*wscale*cscale}
Cw_outn outn vss {0.15f*wscale*cscale}
Cw_h0 h0 vss {0.15f*wscale*cscale}
Cw_h1 h1 vss {0.15f*wscale*cscale}
Cw_h2 h2 vss {0.15f*wscale*cscale}
Cw_h3 h3 vss {0.15f*wscale*cscale}
Cw_h4 h4 vss {0.15f*wscale*cscale}
Cw_h5 h5 vss {0.15f*wscale*cscale}
Cw_vbn vbn vss {0.15f*wscale*cscale}
Cw_mp mp vss {0.15f*wscale*cscale}
Cw_mn mn vss {0.15f*wscale*cscale}
Cw_hs hs vss {0.15f*wscale*cscale}
Cw_ds ds vss {0.15f*wscale*cscale}
Cw_t0 t0 vss {0.15f*wscale*cscale}
Cw_t1 t1 vss {0.15f*wscale*cscale}
Cw_t2 t2 vss {0.15f*wscale*cscale}
Cw_t3 t3 vss {0.15f*wscale*cscale}
Cw_t4 t4 vss {0.15f*wscale*cscale}
Cw_t5 t5 vss {0.15f*wscale*cscale}
Cw_h0b h0b vss {0.15f*wscale*cscale}
Cw_h1b h1b vss {0.15f*wscale*cscale}
Cw_h2b h2b vss {0.15f*wscale*cscale}
Cw_h3b h3b vss {0.15f*wscale*cscale}
Cw_h4b h4b vss {0.15f*wscale*cscale}
Cw_h5b h5b vss {0.15f*wscale*cscale}
Cw_o0 o0 vss {0.15f*wscale*cscale}
Cw_o1 o1 vss {0.15f*wscale*cscale}
Cw_o2 o2 vss {0.15f*wscale*cscale}
Cw_o3 o3 vss {0.15f*wscale*cscale}
Cw_o4 o4 vss {0.15f*wscale*cscale}
Cw_o5 o5 vss {0.15f*wscale*cscale}
Cw_o6 o6 vss {0.15f*wscale*cscale}
Cw_o0b o0b vss {0.15f*wscale*cscale}
Cw_o1b o1b vss {0.15f*wscale*cscale}
Cw_o2b o2b vss {0.15f*wscale*cscale}
Cw_o3b o3b vss {0.15f*wscale*cscale}
Cw_o4b o4b vss {0.15f*wscale*cscale}
Cw_o5b o5b vss {0.15f*wscale*cscale}
Cw_o6b o6b vss {0.15f*wscale*cscale}
Cw_vbp vbp vss {0.15f*wscale*cscale}
Cw_ao ao vss {0.15f*wscale*cscale}
Cw_bo bo vss {0.15f*wscale*cscale}
Cw_pa0 pa0 vss {0.15f*wscale*cscale}
Cw_pa1 pa1 vss {0.15f*wscale*cscale}
Cw_pa2 pa2 vss {0.15f*wscale*cscale}
Cw_pa3 pa3 vss {0.15f*wscale*cscale}
Cw_pa4 pa4 vss {0.15f*wscale*cscale}
Cw_pa5 pa5 vss {0.15f*wscale*cscale}
Cw_pb0 pb0 vss {0.15f*wscale*cscale}
Cw_pb1 pb1 vss {0.15f*wscale*cscale}
Cw_pb2 pb2 vss {0.15f*wscale*cscale}
Cw_pb3 pb3 vss {0.15f*wscale*cscale}
Cw_pb4 pb4 vss {0.15f*wscale*cscale}
Cw_pb5 pb5 vss {0.15f*wscale*cscale}
.ends summer
