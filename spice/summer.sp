* summer: current-steering CML summer with the direct h2 tap (akitap analog front end).
* Ports: inp inn (from CTLE stage 2, CM vdd - 0.15 V), hp hn (CMOS 0/vdd from h2_ser; hp high = d(k-2) = 1),
*        outp outn (to the five StrongARMs), h0..h5 (h2 code, binary, h5 the MSB; 0 = no tap),
*        vbn (tail gate from bias).
* out = G*in - V_h2*d(k-2): hp high steers the tap current into outp's load (outp down by I_h2*R).
* The 6-bit tap current is split by the code between the h2 pair and a dummy pair that puts its share
* equally into both loads, so the load current (and the output CM) is the same at every code.
* Constant swing: the bias sets every tail to I/rscale, so I*R, V_h2 per code and the CM drop hold.
.subckt summer inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 vbn vdd vss
* Loads: 200 ohm carry 0.75 mA of the main pair and half of the 0.41 mA tap current each at balance:
* the CM sits 0.19 V under vdd; the main pair can swing 0.3 V differential (I_m*R), the tap about 70 mV.
RLp vdd outp {200*rscale}
RLn vdd outn {200*rscale}
* Main pair: 360 fins at about 2.1 uA a fin (tt), Vgs about 0.22 V as in the CTLE; 1/gm about 85 ohm at tt.
Nm_p outn inp mp vss nmos_slvt nfin=360
Nm_n outp inn mn vss nmos_slvt nfin=360
* Main tails: 116 fins at 6.5 uA a fin (the bias diode's density): 0.75 mA a side.
Nmt_p mp vbn vss vss nmos_slvt nfin=116
Nmt_n mn vbn vss vss nmos_slvt nfin=116
* Degeneration: 100 ohm between the split tails sets G = R/(Rdeg/2 + 1/gm) near 1.4 at tt and 1.15 at
* ss_rlow (1/gm about 85-100 ohm), so the gain is >= 0 dB at every corner; a 140 mV differential input
* (a long run through both CTLEs at code 15, tt) is compressed about 15 %.
Rdeg mp mn {100*rscale}
* h2 pair: hp high puts the tap current into outp's load. 64 fins: fully on at 6.4 uA a fin (code 63).
Nh_p outp hp hs vss nmos_slvt nfin=64
Nh_n outn hn hs vss nmos_slvt nfin=64
* Dummy pair (gates at vdd): takes the untapped share into both loads equally; 32 fins each.
Nd_p outp vdd ds vss nmos_slvt nfin=32
Nd_n outn vdd ds vss nmos_slvt nfin=32
* Tap bit 0: tail of 1 fin(s) at 6.5 uA a fin (1 LSB of about 1.1 mV at the output); switches of 2
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt0 t0 vbn vss vss nmos_slvt nfin=1
Nsh0 hs h0 t0 vss nmos_slvt nfin=2
Nsd0 ds h0b t0 vss nmos_slvt nfin=2
Nih0p h0b h0 vdd vdd pmos_rvt nfin=2
Nih0n h0b h0 vss vss nmos_rvt nfin=2
* Tap bit 1: tail of 2 fin(s) at 6.5 uA a fin (2 LSB of about 1.1 mV at the output); switches of 4
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt1 t1 vbn vss vss nmos_slvt nfin=2
Nsh1 hs h1 t1 vss nmos_slvt nfin=4
Nsd1 ds h1b t1 vss nmos_slvt nfin=4
Nih1p h1b h1 vdd vdd pmos_rvt nfin=2
Nih1n h1b h1 vss vss nmos_rvt nfin=2
* Tap bit 2: tail of 4 fin(s) at 6.5 uA a fin (4 LSB of about 1.1 mV at the output); switches of 8
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt2 t2 vbn vss vss nmos_slvt nfin=4
Nsh2 hs h2 t2 vss nmos_slvt nfin=8
Nsd2 ds h2b t2 vss nmos_slvt nfin=8
Nih2p h2b h2 vdd vdd pmos_rvt nfin=2
Nih2n h2b h2 vss vss nmos_rvt nfin=2
* Tap bit 3: tail of 8 fin(s) at 6.5 uA a fin (8 LSB of about 1.1 mV at the output); switches of 16
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt3 t3 vbn vss vss nmos_slvt nfin=8
Nsh3 hs h3 t3 vss nmos_slvt nfin=16
Nsd3 ds h3b t3 vss nmos_slvt nfin=16
Nih3p h3b h3 vdd vdd pmos_rvt nfin=2
Nih3n h3b h3 vss vss nmos_rvt nfin=2
* Tap bit 4: tail of 16 fin(s) at 6.5 uA a fin (16 LSB of about 1.1 mV at the output); switches of 32
* fin(s) (half the tail's density), hk to the h2 pair, its complement to the dummy pair.
Nt4 t4 vbn vss vss nmos_slvt nfin=16
Nsh4 hs h4 t4 vss nmos_slvt nfin=32
Nsd4 ds h4b t4 vss nmos_slvt nfin=32
Nih4p h4b h4 vdd vdd pmos_rvt nfin=2
Nih4n h4b h4 vss vss nmos_rvt nfin=2
* Tap bit 5: tail of 32 fin(s) at 6.5 uA a fin (32 LSB of about 1.1 mV at the output); switches of 64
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
