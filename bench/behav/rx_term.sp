* Behavioural stand-in for spice/rx_term.sp (development only; never a sign-off figure).
* rx_term padp padn outp outn vcm cal: 50 ohm a leg to the centre tap vcm, split 15 + 35 ohm so the CTLE
* sees 0.7 of the pad voltage (as the transistor block); the tap decoupled; cal high shunts outp-outn.
* Ideal elements, no corner scaling: only the ports and the function match.
.subckt rx_term padp padn outp outn vcm cal vdd vss
Rap padp outp 15
Ran padn outn 15
Rbp outp vcm 35
Rbn outn vcm 35
Cct vcm vss 2p
Scal outp outn cal vss swcal
.model swcal sw(vt={vdd/2} vh=0.01 ron=10 roff=1e12)
.ends rx_term
