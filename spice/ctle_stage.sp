* ctle_stage: one source-degenerated CML CTLE stage (akitap analog front end).
* Ports: inp inn (input, CM about 0.55 V), outp outn (output, CM vdd - 0.15 V at balance),
*        c0..c3 (peaking code, c3 the MSB, CMOS levels; 15 = most peaking), vbn (tail gate from bias).
* Split tails (I/2 a side) with Rs || Cs between the sources: DC gain gm*RL/(1 + gm*Rs/2), zero at
* 1/(2*pi*Rs*Cs). The code switches conductance in parallel with Rs: code 15 leaves Rs alone (largest
* degeneration, lowest DC gain, most peaking); every cleared bit adds a binary-weighted branch.
* Constant swing: the bias sets I = Vref/R with {rscale}, so I/2*RL = 0.15 V at every corner.
.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn vdd vss
* Loads: 180 ohm with 0.833 mA a side (tt) drops 0.15 V, so the next stage's input CM is about 0.55 V.
RLp vdd outp {180*rscale}
RLn vdd outn {180*rscale}
* Input pair: 400 fins at about 2.1 uA a fin (tt): gm/Id near 21/V (16/V at ss), so gm*RL = 3 at the
* 0.15 V drop, and Vgs about 0.22 V keeps the tail's Vds >= 80 mV under a 0.15 V input peak at ss;
* the gate (18 fF) keeps the previous stage's output pole above 30 GHz.
Nin_p outn inp sp vss nmos_slvt nfin=400
Nin_n outp inn sn vss nmos_slvt nfin=400
* Tails: 160 fins at about 5.2 uA a fin, the bias diodes' density (2 fins at 10.4 uA), so the mirror ratio
* is 80; low density keeps Vdsat under 0.1 V.
Ntl_p sp vbn vss vss nmos_slvt nfin=160
Ntl_n sn vbn vss vss nmos_slvt nfin=160
* Degeneration at code 15: Rs = 320 ohm gives 1 + gm*Rs/2 near 2.8 at ss_rlow (3.8 at tt); Cs = 280 fF puts
* the zero near 1.8 GHz, so the stage is near its high-frequency gain (gm*RL) by 8 GHz.
Rs sp sn {320*rscale}
Cs sp sn {280f*cscale}
* Code branches, symmetric (half the resistor each side of the switch): bit k adds 2^k * 0.236 mS,
* so code 0 leaves Rs near 150 ohm (6.5-8 dB less cascade peaking than code 15). Each switch is about a fifth
* of its branch resistance at ss (about 11 kohm a fin at Vgs 0.38 V), so fins double with the bit.
Rb0p sp b0p {2120*rscale}
Rb0n sn b0n {2120*rscale}
Nsw0 b0p c0b b0n vss nmos_slvt nfin=12
Rb1p sp b1p {1060*rscale}
Rb1n sn b1n {1060*rscale}
Nsw1 b1p c1b b1n vss nmos_slvt nfin=25
Rb2p sp b2p {530*rscale}
Rb2n sn b2n {530*rscale}
Nsw2 b2p c2b b2n vss nmos_slvt nfin=50
Rb3p sp b3p {265*rscale}
Rb3n sn b3n {265*rscale}
Nsw3 b3p c3b b3n vss nmos_slvt nfin=100
* Code inverters: static, they only drive the switch gates (at most 9 fF), so 2 fins each.
Nic0p c0b c0 vdd vdd pmos_rvt nfin=2
Nic0n c0b c0 vss vss nmos_rvt nfin=2
Nic1p c1b c1 vdd vdd pmos_rvt nfin=2
Nic1n c1b c1 vss vss nmos_rvt nfin=2
Nic2p c2b c2 vdd vdd pmos_rvt nfin=2
Nic2n c2b c2 vss vss nmos_rvt nfin=2
Nic3p c3b c3 vdd vdd pmos_rvt nfin=2
Nic3n c3b c3 vss vss nmos_rvt nfin=2
* Wire load: 0.15 fF on every node.
Cw_inp inp vss {0.15f*wscale*cscale}
Cw_inn inn vss {0.15f*wscale*cscale}
Cw_outp outp vss {0.15f*wscale*cscale}
Cw_outn outn vss {0.15f*wscale*cscale}
Cw_c0 c0 vss {0.15f*wscale*cscale}
Cw_c1 c1 vss {0.15f*wscale*cscale}
Cw_c2 c2 vss {0.15f*wscale*cscale}
Cw_c3 c3 vss {0.15f*wscale*cscale}
Cw_vbn vbn vss {0.15f*wscale*cscale}
Cw_sp sp vss {0.15f*wscale*cscale}
Cw_sn sn vss {0.15f*wscale*cscale}
Cw_b0p b0p vss {0.15f*wscale*cscale}
Cw_b0n b0n vss {0.15f*wscale*cscale}
Cw_b1p b1p vss {0.15f*wscale*cscale}
Cw_b1n b1n vss {0.15f*wscale*cscale}
Cw_b2p b2p vss {0.15f*wscale*cscale}
Cw_b2n b2n vss {0.15f*wscale*cscale}
Cw_b3p b3p vss {0.15f*wscale*cscale}
Cw_b3n b3n vss {0.15f*wscale*cscale}
Cw_c0b c0b vss {0.15f*wscale*cscale}
Cw_c1b c1b vss {0.15f*wscale*cscale}
Cw_c2b c2b vss {0.15f*wscale*cscale}
Cw_c3b c3b vss {0.15f*wscale*cscale}
.ends ctle_stage
