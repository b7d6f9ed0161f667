* summer: current-steering CML summer with the direct h2 tap (akitap analog front end).
* Ports: inp inn (from CTLE stage 2, CM vdd - 0.15 V), hp hn (CMOS 0/vdd from h2_ser; hp high = d(k-2) = 1),
*        outp outn (to the five StrongARMs), h0..h5 (h2 code, binary, h5 the MSB; 0 = no tap),
*        vbn (tail gate from bias).
* out = G*in - V_h2*d(k-2): hp high steers the tap current into outp's load (outp down by I_h2*R).
* The 6-bit tap current is split by the code between the h2 pair and a dummy pair that puts its share
* equally into both loads, so the load current (and the output CM) is the same at every code.
* Constant swing: the bias sets every tail to I/rscale, so I*R, V_h2 per code and the CM drop hold.
* Figures (bench/ctle.sp, 2026-12-20, `signoff sim signoff/akitap.toml ctle --corner C`): h2 tap 1.21-1.29 mV
* a code and 71.6 (ss_rlow) to 80.3 mV (ff) at code 63, the same at both signs of d(k-2) (h2_lsb_*,
* h2_full_*); the model adapts the tap to at most 11 codes (about 14 mV, tt; `signoff sim signoff/akitap.toml
* model --corner C` at the four corners, 2026-12-20), so the reach is more than 5 times the largest |h2|.
.subckt summer inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 vbn vdd vss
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
.ends summer
