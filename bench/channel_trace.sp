* akitap board channel: the trace and its pads (the specification, "Channel").
*
* trace   inp inn outp outn : two uncoupled 50 ohm legs, each an RLGC ladder of 16 cells.
* channel inp inn outp outn : trace with 150 fF of pad and ESD capacitance to ground at each end of each leg.
* channel20, channel24      : the same with 20 or 24 cells a leg (about 20 and 24 dB at 8 GHz): the design
*                             review's long-reach cases (DR22, DR24); trace and channel are untouched by them.
*
* These are the board's elements, not the receiver's: every value is fixed, with no {rscale}/{cscale}, because
* the board is the same at every corner of the receiver. Nets: one leg is inp -> outp, the other inn -> outn.
*
* A cell is two lumped LC sections of 8 ps (L = 0.4 nH, C = 160 fF: sqrt(L/C) = 50 ohm, sqrt(L*C) = 8 ps,
* Bragg cut-off 1/(pi*8 ps) = 40 GHz), in pi form (80 fF at each end, so cells in cascade share 160 fF):
*
*   a --0.4n--R0--(R1||L1)-- m --0.4n--(R2||L2)-- b        skin: series R with parallel R-L branches
*   |                        |                    |
*  80f              160f, R-C, R-C               80f      dielectric: series R-C branches beside C
*
* - Skin: R(f) = R0 + R1*(f/f1)^2/(1+(f/f1)^2) + R2*(...f2...), with f1 = R1/(2*pi*L1) = 0.30 GHz and
*   f2 = R2/(2*pi*L2) = 7.2 GHz: a two-pole fit to sqrt(f) over 0.25-20 GHz. The R-L branches' inductance at
*   low frequency is the conductor's internal inductance, which the skin effect removes as f rises.
* - Dielectric: G(f) from two series R-C (Debye) branches, corners 1.0 and 14 GHz: a fit to G ~ f over 0.25-20 GHz.
* - Loss at 8 GHz between 50 ohm terminations: 16.25 dB (the specification's 16.0-16.5 dB), printed by the
*   channel bench. Alone, the DC resistance gives 0.3 dB, the conductor (R0 with the skin branches) 6.7 dB and
*   the dielectric 8.4 dB. Together they give more than the sum: the ladder's impedance at 8 GHz is 47 ohm with
*   both, 53 ohm with the conductor alone and 45 ohm with the dielectric alone, and the losses go as R/(2Z), G*Z/2.
*   Return loss between 50 ohm: 18.7 dB at worst, near 0.35 GHz (the ladder's impedance there is
*   52.5 - j8.9 ohm); 24 dB or better from 1 to 16 GHz.
*   Rd2 = 125 ohm trims the loss to 16.25 dB (about +0.026 dB an ohm).
* - Delay: 16 cells x 16 ps = 256 ps at high frequency; the dielectric and internal-inductance branches add
*   delay at low frequency (the pulse peak arrives later; the channel bench prints it).
* - Node count: 7 a cell (x1 x2 m d1 d2 x3 b), 112 a leg beyond its input, 226 for the trace with inp and
*   inn (plus 128 inductor branch currents); channel adds none. A 45 ns transient of channel alone at 1 ps
*   steps takes about 4 s.
* - Lumped sections because LTRA stalls in the lane transient and TXL/CPL have no valid ac analysis.

.subckt trace_cell a b
Ca   a  0   80f     $ half section C: 0.5 * 8 ps / 50 ohm (the neighbour cell adds the other half)
La   a  x1  0.4n    $ section L: 8 ps * 50 ohm
R0   x1 x2  0.22    $ DC resistance: 3.5 ohm a leg (0.3 dB into 50 ohm) over 16 cells
R1   x2 m   1.68    $ skin, low pole: adds 1.68 ohm above 0.30 GHz
L1   x2 m   0.89n   $ skin, low pole: 1.68 ohm / (2*pi*0.30 GHz), internal inductance below it
Cm   m  0   160f    $ section C: 8 ps / 50 ohm
Rd1  m  d1  1.65k   $ dielectric, low pole: G = 0.61 mS above 1.0 GHz
Cd1  d1 0   95f     $ dielectric, low pole: corner 1/(2*pi*1.65k*95f) = 1.0 GHz
Rd2  m  d2  125     $ dielectric, high pole: G = 8.0 mS above 14 GHz
Cd2  d2 0   91f     $ dielectric, high pole: corner 1/(2*pi*125*91f) = 14 GHz
Lb   m  x3  0.4n    $ section L: 8 ps * 50 ohm
R2   x3 b   5.4     $ skin, high pole: adds 5.4 ohm above 7.2 GHz
L2   x3 b   0.12n   $ skin, high pole: 5.4 ohm / (2*pi*7.2 GHz)
Cb   b  0   80f     $ half section C
.ends trace_cell

.subckt trace inp inn outp outn

.subckt trace_leg in out
Xc1  in  n1  trace_cell
Xc2  n1  n2  trace_cell
Xc3  n2  n3  trace_cell
Xc4  n3  n4  trace_cell
Xc5  n4  n5  trace_cell
Xc6  n5  n6  trace_cell
Xc7  n6  n7  trace_cell
Xc8  n7  n8  trace_cell
Xc9  n8  n9  trace_cell
Xc10 n9  n10 trace_cell
Xc11 n10 n11 trace_cell
Xc12 n11 n12 trace_cell
Xc13 n12 n13 trace_cell
Xc14 n13 n14 trace_cell
Xc15 n14 n15 trace_cell
Xc16 n15 out trace_cell
.ends trace_leg

Xp inp outp trace_leg   $ the two legs are uncoupled: no mutual L or C between them
Xn inn outn trace_leg
.ends trace

.subckt channel inp inn outp outn
Cpip inp  0 150f    $ pad and ESD capacitance, far-end driver side (the specification: 150 fF each end)
Cpin inn  0 150f
Xtr  inp inn outp outn trace
Cpop outp 0 150f    $ pad and ESD capacitance, receiver side
Cpon outn 0 150f
.ends channel

* --- longer traces: the 16-cell trace and 4 or 8 more cells a leg (the design review, DR22, DR24) ---------
.subckt trace_ext4 inp inn outp outn
Xp1 inp pa trace_cell
Xp2 pa  pb trace_cell
Xp3 pb  pc trace_cell
Xp4 pc  outp trace_cell
Xn1 inn na trace_cell
Xn2 na  nb trace_cell
Xn3 nb  nc trace_cell
Xn4 nc  outn trace_cell
.ends trace_ext4

.subckt channel20 inp inn outp outn
Cpip inp  0 150f    $ pad and ESD capacitance, as in channel
Cpin inn  0 150f
Xtr  inp inn m1p m1n trace
Xe1  m1p m1n outp outn trace_ext4
Cpop outp 0 150f
Cpon outn 0 150f
.ends channel20

.subckt channel24 inp inn outp outn
Cpip inp  0 150f    $ pad and ESD capacitance, as in channel
Cpin inn  0 150f
Xtr  inp inn m1p m1n trace
Xe1  m1p m1n m2p m2n trace_ext4
Xe2  m2p m2n outp outn trace_ext4
Cpop outp 0 150f
Cpon outn 0 150f
.ends channel24
