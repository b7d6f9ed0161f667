* ctle_stage: one source-degenerated CML CTLE stage (akitap analog front end).
* Ports: inp inn (input, CM about 0.55 V), outp outn (output, CM vdd - 0.15 V at balance),
*        c0..c3 (peaking code, c3 the MSB, CMOS levels; 15 = most peaking), vbn (tail gate from bias).
* Split tails (I/2 a side) with Rs || (Rz + Cs) between the sources: DC gain gm*RL/(1 + gm*Rs/2), zero at
* 1/(2*pi*(Rs + Rz)*Cs), and above 1/(2*pi*Rz*Cs) the gain levels off at RL/((Rs || Rz)/2 + 1/gm): the
* stage stays degenerated at the frequencies of a pulse's peak, so that peak is linear and its height is set
* more by a resistor ratio than by gm (DR12, second round). The code switches binary-weighted capacitors
* into Cs (code 15: all of Cs, the most peaking; code 0: none, a flat stage), so the DC gain, and with it a
* long run's level, is nearly the same at every code (within 0.4 dB): the level plan (DR12) holds at every code,
* and code 0 is flat enough that adaptation, not the level plan, sets how much ISI the DFE takes.
* Constant swing: the bias sets I = Vref/R with {rscale}, so I/2*RL = 0.15 V at every corner.
* Figures (bench/ctle.sp, both stages loaded as in the lane, 2026-12-20; `signoff sim signoff/akitap.toml ctle
* --corner C`): cascade peaking at code 15 13.4 / 12.9 / 11.5 / 12.9 dB at tt / ss / ss_rlow / ff (ac, 8 GHz
* over DC), DC gain -12.3 dB for the cascade at tt (about 0.49 a stage); a long run at the summer 75.9 / 73.6
* / 72.9 mV at codes 15 / 8 / 0 (tt). The pulse's peak at the summer grows monotonically with the code at every
* corner (the model's pulse peaks, `signoff sim signoff/akitap.toml model --corner C`).
.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn vdd vss
* Loads: 180 ohm with 0.833 mA a side (tt) drops 0.15 V, so the next stage's input CM is about 0.55 V.
RLp vdd outp {180*rscale}
RLn vdd outn {180*rscale}
* Input pair: 800 fins at about 1.04 uA a fin (tt), deep in weak inversion: gm/Id then moves less with
* the corner's current (I = Vref/R is 1.5 times higher at R-20 % than at R+20 %), and the HF gain with it;
* at 400 fins the pulse's peak at the summer was 1.53 times higher at ss than at ss_rlow, at 800 fins 1.47
* (the model's transient path at code 15, 2026-12-20, on an earlier Rs/Rz). The gate (about 36 fF) keeps
* the previous stage's output pole near 20 GHz. Regular Vt: Vgs about 0.35 V (0.23 V for slvt at the same
* gm/Id) puts the sources near 0.2 V and leaves the pair's own Vds about 0.3 V at balance: with slvt the
* sources sat at 0.32 V and a long run (source up, drain down) drove the pair into triode (DR12).
Nin_p outn inp sp vss nmos_rvt nfin=800
Nin_n outp inn sn vss nmos_rvt nfin=800
* Tails: 160 fins at about 5.2 uA a fin, the bias diodes' density (2 fins at 10.4 uA), so the mirror ratio
* is 80; low density keeps Vdsat under 0.1 V.
Ntl_p sp vbn vss vss nmos_slvt nfin=160
Ntl_n sn vbn vss vss nmos_slvt nfin=160
* Degeneration: Rs = 750 ohm sets the DC gain near 0.49 (tt), so the largest long run stays inside the
* linear range of both stages and the summer, and the peaking (HF plateau over DC) stays >= 11 dB at ss
* and ss_rlow with the HF gain held down by Rz (700 ohm left 10.96 dB at ss_rlow). Rz = 240 ohm (two halves
* of 120 ohm, between each source and its side of the capacitor bank) is the HF degeneration: (Rs || Rz)/2 =
* 91 ohm against 1/gm near 60 ohm, so the pair takes about 40 % of the input at the pulse's peak; with
* Rz near 0 (the first cut) it took nearly all of it, and stages 1 and 2 compressed the pulse's peak by
* 2.1 and 3.4 % at ss. At code 15 the full Cs (112.5 fF differential) puts the zero near 1.4 GHz and the
* plateau's pole near 5.9 GHz. With Rs = 1 kohm, Rz = 350 ohm and twice the Cs the zero sat near 0.5 GHz: the adaptation
* stopped at code 5 at ss_rlow, where the main cursor was 31.5 mV (margin 22 mV).
Rs sp sn {750*rscale}
Rzp sp spz {120*rscale}
Rzn sn snz {120*rscale}
* Code branches: bit k switches in 2^k * 7.5 fF differential (two halves of 2^k * 15 fF around a switch),
* c_k high = on, hung from spz/snz (behind Rz). The switch's resistance sits in series with its capacitor,
* so its fins go with the capacitance (32 fins for bit 0, doubling a bit; a quarter of these fins lost 1.7 dB
* of peaking at ss_rlow on the first cut); behind Rz it is the smaller part of the branch's series resistance.
* The bank's size (7.5 fF a code, with Rs = 700 ohm): 8.5 fF a code moved the adaptation at ss_rlow to code
* 13 with less margin (32.5 against 33.4 mV) and raised the pulse's compression at ss, code 15, to 2.95 %.
* Off, a branch leaves the switch's few fF in series. Each half's 50 kohm to its side only sets the switch
* nodes' DC level (an off switch leaves them floating); across Rs they raise the DC gain by < 4 % at code 15. The
* code is static: c_k drives the switch gates (at most 12 fF) straight from the register.
Cb0p spz b0p {15f*cscale}
Cb0n snz b0n {15f*cscale}
Nsw0 b0p c0 b0n vss nmos_slvt nfin=32
Rx0p spz b0p {50k*rscale}
Rx0n snz b0n {50k*rscale}
Cb1p spz b1p {30f*cscale}
Cb1n snz b1n {30f*cscale}
Nsw1 b1p c1 b1n vss nmos_slvt nfin=64
Rx1p spz b1p {50k*rscale}
Rx1n snz b1n {50k*rscale}
Cb2p spz b2p {60f*cscale}
Cb2n snz b2n {60f*cscale}
Nsw2 b2p c2 b2n vss nmos_slvt nfin=128
Rx2p spz b2p {50k*rscale}
Rx2n snz b2n {50k*rscale}
Cb3p spz b3p {120f*cscale}
Cb3n snz b3n {120f*cscale}
Nsw3 b3p c3 b3n vss nmos_slvt nfin=256
Rx3p spz b3p {50k*rscale}
Rx3n snz b3n {50k*rscale}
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
Cw_spz spz vss {0.15f*wscale*cscale}
Cw_snz snz vss {0.15f*wscale*cscale}
Cw_b0p b0p vss {0.15f*wscale*cscale}
Cw_b0n b0n vss {0.15f*wscale*cscale}
Cw_b1p b1p vss {0.15f*wscale*cscale}
Cw_b1n b1n vss {0.15f*wscale*cscale}
Cw_b2p b2p vss {0.15f*wscale*cscale}
Cw_b2n b2n vss {0.15f*wscale*cscale}
Cw_b3p b3p vss {0.15f*wscale*cscale}
Cw_b3n b3n vss {0.15f*wscale*cscale}
.ends ctle_stage
