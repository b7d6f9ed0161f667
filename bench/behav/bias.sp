* Behavioural stand-in for spice/bias.sp (development only; never a sign-off figure).
* bias iref vbn_c1 vbn_c2 vbn_s vdd vss: as the transistor block, iref is a voltage reference (0.30 V) that
* draws no current; the behavioural CML blocks take no bias, so the vbn outputs are fixed levels.
.subckt bias iref vbn_c1 vbn_c2 vbn_s vdd vss
Rir iref vss 1e12       $ a gate: no current
Ev1 vbn_c1 vss vdd vss 0.5
Ev2 vbn_c2 vss vdd vss 0.5
Ev3 vbn_s vss vdd vss 0.5
.ends bias
