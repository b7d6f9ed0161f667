* sr_latch: set-reset latch, s and r active low (doc/interfaces.md, "Slicers and the h1 loop").
* The lane connects s <- strongarm outn, r <- strongarm outp: during precharge both are high and the
* latch holds (its drivers are off and two weak keeper inverters hold q/qb), so q is the last decision.
* Each input drives its own side's pull-up directly and, through an inverter that trips early on the
* falling edge, the other side's pull-down: neither edge fights a stack (the NAND form of this latch took
* 16.5 ps after r at ss against 10 ps here; see doc/design-notes.md). The s and r pins
* load the strongarm's two outputs alike (3 + 2 + 1 pmos and 1 nmos fins each), so the latch adds no offset.
.subckt sr_latch s r q qb vdd vss
* input inverters, skewed (pmos 2 : nmos 1) so they trip above mid-swing on the slow falling input
Nisp sb s vdd vdd pmos_slvt nfin=2         $ sb rises as s falls through ~0.4 V
Nisn sb s vss vss nmos_slvt nfin=1         $ weak pull-down: sb returns low in precharge (a half cycle)
Nirp rb r vdd vdd pmos_slvt nfin=2         $ as for s
Nirn rb r vss vss nmos_slvt nfin=1         $ as for s
* drivers: set pulls q up and qb down, reset pulls qb up and q down
Nqu q s vdd vdd pmos_slvt nfin=3           $ set: q up straight from s (one gate), 3 fins for ~1 fF
Nqd q rb vss vss nmos_slvt nfin=3          $ reset: q down from rb (two gates), 3 fins
Nbu qb r vdd vdd pmos_slvt nfin=3          $ reset: qb up straight from r
Nbd qb sb vss vss nmos_slvt nfin=3         $ set: qb down from sb
* balance: a pull-up's gate capacitance depends on its drain (q or qb), so each input would load the
* strongarm more when the latch already holds that input's decision: a threshold shift with the previous
* decision of +-1.3 mV at tt, +-2.7 mV at ss. A one-fin pmos on each input with its channel on the other
* output cancels most of it (+-0.9 mV at ss; three fins overshoot to -+6 mV).
Nds qb s qb vdd pmos_slvt nfin=1           $ s's load on the qb side: drain and source both on qb
Ndr q r q vdd pmos_slvt nfin=1             $ r's load on the q side
* keepers: hold q/qb through precharge; least size, so the drivers overpower them at once
Nk1n q qb vss vss nmos_slvt nfin=1         $ keeper q = not qb
Nk1p q qb vdd vdd pmos_slvt nfin=1         $ keeper q = not qb
Nk2n qb q vss vss nmos_slvt nfin=1         $ keeper qb = not q
Nk2p qb q vdd vdd pmos_slvt nfin=1         $ keeper qb = not q
* wire load, every node
Cw_s  s  vss {0.15f*wscale*cscale}
Cw_r  r  vss {0.15f*wscale*cscale}
Cw_q  q  vss {0.15f*wscale*cscale}
Cw_qb qb vss {0.15f*wscale*cscale}
Cw_sb sb vss {0.15f*wscale*cscale}
Cw_rb rb vss {0.15f*wscale*cscale}
.ends sr_latch
