* rx_term: 50 ohm line termination with a flat attenuator, and the calibration shunt (akitap front end).
* Ports: padp padn (pads, the channel's far end), outp outn (to CTLE stage 1), vcm (centre tap: the
*        common-mode reference, 0.55 V; decoupled here), cal (high: shunt outp-outn for offset cal).
* Each leg is 50 ohm to the centre tap, split 20 + 30 ohm: the CTLE sees 0.6 of the pad voltage.
* The flat attenuator sets the front end's level: long runs arrive at up to +-200 mV a side (+-218 mV at
* R+20 %), and with the CTLE's high-frequency gain the equalised signal would overdrive the CML stages
* (0.3 V differential full scale) at tt; at 0.6 the main cursor at the slicer is near 140 mV at ss_rlow (an estimate on the project's trace),
* the corner of least gain. Its source resistance (12 ohm a leg) keeps the CTLE's input pole far above
* 16 GHz.
.subckt rx_term padp padn outp outn vcm cal vdd vss
Rap padp outp {20*rscale}
Ran padn outn {20*rscale}
Rbp outp vcm {30*rscale}
Rbn outn vcm {30*rscale}
* Centre-tap decoupling: 2 pF holds the tap against the pads' common-mode current at 16 Gb/s
* (about 4 ohm at 16 GHz against 25 ohm of the two legs in parallel).
Cct vcm vss {2p*cscale}
* Calibration shunt: a PMOS switch across the pair (at the 0.55 V CM its Vsg is 0.55 V; an NMOS would see
* 0.15 V and do nothing). 320 fins give about 25 ohm, near the pair's own differential source resistance
* (24 ohm), so a residual differential input (crosstalk, an idle far end's mismatch) is halved; the far end
* is idle during calibration. Off, it adds 4 fF to each leg (a pole far above 100 GHz at 12 ohm).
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
