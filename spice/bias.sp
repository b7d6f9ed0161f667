* bias: constant-swing tail bias for CTLE stage 1, stage 2 and the summer (akitap analog front end).
* Ports: iref, vbn_c1, vbn_c2, vbn_s, vdd, vss.
* iref is a VOLTAGE: an ideal reference of 0.30 V to vss, constant over corners (bandgap-derived);
* it only drives a MOS gate and draws no current. The loop forces V(y) = V(iref) across the replica
* resistor Rrep (same kind as the loads, so it carries {rscale}): I = Vref/Rrep, copied by PMOS mirrors
* into three NMOS diodes, whose gates bias the tails. Every tail is a multiple of the diodes' fin
* density, so each tail is I*ratio/rscale and its I*R holds over corners.
.subckt bias iref vbn_c1 vbn_c2 vbn_s vdd vss
* Replica: 0.30 V across 28.8 kohm gives 10.4 uA at tt.
Rrep y vss {28.8k*rscale}
* Replica source: 4 fins at about 2.6 uA a fin keep |Vgs| near 0.27 V and Vds = vdd - 0.3 V.
Np1 y g vdd vdd pmos_slvt nfin=4
* Error amplifier (5-transistor OTA, NMOS pair: inputs at 0.30 V). The diode is on the side of y, the
* output g on the side of iref: y above iref raises g and cuts Np1 (negative feedback).
* Pair: 4 fins at about 1 uA a fin keep Vgs near 0.2 V and the common source near 0.1 V.
Ni1 g iref cs vss nmos_slvt nfin=4
Ni2 dio y cs vss nmos_slvt nfin=4
* Tail resistor: 12 kohm at about 0.1 V sinks about 8 uA; no bias loop needed, so no start-up state.
Rt cs vss {12k*rscale}
* PMOS mirror load, 2 fins at about 2 uA a fin.
Npl1 dio dio vdd vdd pmos_slvt nfin=2
Npl2 g dio vdd vdd pmos_slvt nfin=2
* Compensation: the dominant pole at g. With the OTA's gm near 80 uS and the replica's gain gm*Rrep near 4,
* 100 fF puts the loop's unity gain near 0.5 GHz, a decade under the pole at y (Rrep * 0.5 fF, 11 GHz);
* the OTA's 8 uA slews it through start-up in about 5 ns.
Cc g vdd {100f*cscale}
* Copies of the replica current (same fins, same gate, Vds close to Np1's), one for each diode.
Np2 d1 g vdd vdd pmos_slvt nfin=4
Np3 d2 g vdd vdd pmos_slvt nfin=4
* The summer's copy is 5/4 of the replica (13 uA): its DAC unit is one fin, so 6.5 uA a fin sets the
* h2 step near 1.1 mV a code on 200 ohm.
Np4 d3 g vdd vdd pmos_slvt nfin=5
* NMOS diodes: 2 fins at 5.2 uA a fin, the density of the CTLE tails (160 fins, ratio 80).
Nd1 d1 d1 vss vss nmos_slvt nfin=2
Nd2 d2 d2 vss vss nmos_slvt nfin=2
* Summer diode: 2 fins at 6.5 uA a fin, the density of the summer's tails (116 fins) and h2 DAC unit (1 fin).
Nd3 d3 d3 vss vss nmos_slvt nfin=2
* Each output is the diode's gate through a 2 kohm / 0.5 pF filter: the tails' drains (and the h2 tap's
* switching) couple into vbn through a few fF of Cgd, which 0.5 pF divides by more than 100. With the
* diode's own 1/gm (about 7 kohm) the filter settles in about 25 ns from power-up.
Rf1 d1 vbn_c1 {2k*rscale}
Rf2 d2 vbn_c2 {2k*rscale}
Rf3 d3 vbn_s {2k*rscale}
Cf1 vbn_c1 vss {0.5p*cscale}
Cf2 vbn_c2 vss {0.5p*cscale}
Cf3 vbn_s vss {0.5p*cscale}
* Wire load: 0.15 fF on every node.
Cw_iref iref vss {0.15f*wscale*cscale}
Cw_vbn_c1 vbn_c1 vss {0.15f*wscale*cscale}
Cw_vbn_c2 vbn_c2 vss {0.15f*wscale*cscale}
Cw_vbn_s vbn_s vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_g g vss {0.15f*wscale*cscale}
Cw_cs cs vss {0.15f*wscale*cscale}
Cw_dio dio vss {0.15f*wscale*cscale}
Cw_d1 d1 vss {0.15f*wscale*cscale}
Cw_d2 d2 vss {0.15f*wscale*cscale}
Cw_d3 d3 vss {0.15f*wscale*cscale}
.ends bias
