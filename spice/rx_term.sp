* rx_term: 50 ohm line termination with a flat attenuator, and the calibration shunt (akitap front end).
* Ports: padp padn (pads, the channel's far end), outp outn (to CTLE stage 1), vcm (centre tap: the
*        common-mode reference, 0.55 V; decoupled here), cal (high: shunt outp-outn for offset cal).
* Each leg is 50 ohm to the centre tap, split 22.5 + 27.5 ohm: the CTLE sees 0.55 of the pad voltage.
* The flat attenuator sets the front end's level (DR12). The far-end driver's long run (900 mVppd into a
* matched 100 ohm load: each leg +-450 mV open circuit behind 50 ohm) puts 450 mV differential on the
* pads at tt (491 mV at R+20 %, ss), so stage 1 sees at most 270 mV at DC, which the CTLE's low DC gain
* (spice/ctle_stage.sp) keeps inside every later stage's range. What limits the level now is the single-bit pulse at the CTLE's HF gain: the front end
* must reproduce it within 3 % of its peak at full swing (the model's transient check), and its peak at
* the summer follows the termination (R+20 % puts 1.22 times the pad voltage of R-20 %) and gm, so it is
* highest at ss and lowest at ss_rlow, where the main cursor sets the margin. At 0.55 the pulse's peak at
* the summer at code 15 is 74.6 mV at ss, 47.6 mV at ss_rlow (`signoff sim signoff/akitap.toml model`); at
* ss, code 15, it differs from a tenth-swing pulse by 2.50 % of the peak (both runs 2026-12-20); 0.58,
* with a larger capacitor bank in the CTLE, left it compressed 3.7 %. Its source resistance (about 20 ohm
* a leg: 27.5 ohm against 22.5 ohm and the line's 50 ohm) keeps the CTLE's input pole far above 16 GHz.
.subckt rx_term padp padn outp outn vcm cal vdd vss
Rap padp outp {22.5*rscale}
Ran padn outn {22.5*rscale}
Rbp outp vcm {27.5*rscale}
Rbn outn vcm {27.5*rscale}
* Centre-tap decoupling: 2 pF holds the tap against the pads' common-mode current at 16 Gb/s
* (about 4 ohm at 16 GHz against 25 ohm of the two legs in parallel).
Cct vcm vss {2p*cscale}
* Calibration shunt: a PMOS switch across the pair (at the 0.55 V CM its Vsg is 0.55 V; an NMOS would see
* 0.15 V and do nothing). 320 fins give about 25 ohm against the pair's own differential source resistance
* (about 40 ohm with the 22.5 + 27.5 ohm legs and a 50 ohm far end), so a residual differential input (crosstalk, an
* idle far end's mismatch) is cut to about 40 %; the far end is idle during calibration. Off, it adds 4 fF
* to each leg (a pole far above 100 GHz at 20 ohm).
Ncal outp calb outn vdd pmos_slvt nfin=320
* cal inverter: static, 2 fins.
Nical_p calb cal vdd vdd pmos_rvt nfin=2
Nical_n calb cal vss vss nmos_rvt nfin=2
* Wire load: 0.15 fF on every node.
Cw_padp padp vss {0.15f*wscale*cscale}
Cw_padn padn vss {0.15f*wscale*cscale}
Cw_outp outp vss {0.15f*wscale*cscale}
Cw_outn outn vss {0.15f*wscale*cscale}
Cw_vcm vcm vss {0.15f*wscale*cscale}
Cw_cal cal vss {0.15f*wscale*cscale}
Cw_calb calb vss {0.15f*wscale*cscale}
.ends rx_term
