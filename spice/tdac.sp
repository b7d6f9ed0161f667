* tdac: 8-bit threshold DAC of one slicer (doc/interfaces.md, "Codes to the lane"): thp - thn = code x LSB
*
* Ports: b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdd vss
*   b7..b0  the code, two's complement -127..+127 as the logic drives it (th_ep ... th_er; b7 the sign,
*           -128 is never driven), CMOS levels 0/vdd, static while data flows
*   thp thn one strongarm's threshold pair: thp - thn = code x LSB, at the summer's output common mode
*
* A binary-weighted resistor DAC driven at CMOS levels. Bit k puts a conductance 2^k g from thp to its
* level and 2^k g from thn to the complement (the sign bit's two swapped: weight -128); a fixed g from
* thp to vss and from thn to vdd takes off the half step of the offset-binary sum, so
*     thp - thn = vdd (2 g / G) code,     G = each side's conductance to the common mode
* (the bits, 256 g; the pull-up Ry; the strongarm's cmt divider, 50 kohm a side). Two's complement, as
* the logic sends it: the sign bit is one more binary weight, so no decoding stands between the logic
* and the resistors. A code is a ratio of resistors times vdd: no transistor sets it, and a device's
* mismatch draw reaches thp - thn only through a driver's on-resistance, about 0.5 % of its resistor
* (a 4 % draw of one driver's on-resistance moves thp - thn by at most 0.03 LSB, and the code-0 offset
* stays in the microvolts). The LSB follows vdd: 2.437 mV at tt, 2.314 at ss, 2.310 at ss_rlow, 2.560 at ff,
* within 0.01 LSB of a straight line over -127..127, no code clipped; thp - thn at code 0 -0.015 mV (the
* threshold bench, bench/threshold.py, in a private configuration holding that bench alone: `signoff sim
* build/tdac/dev_thr.toml threshold --corner C`, 2026-12-20).
* Common mode: the bits alone sit at vdd/2; Ry to vdd lifts both sides to 0.73 vdd, the summer's
* output common mode (0.733 vdd at tt, 0.720 to 0.744 vdd at the four corners): the pair sits -1.9 mV
* from it at tt, +6.8 at ss, -4.5 at ss_rlow, -9.7 at ff (cm_err_mv, same runs). It holds at every code:
* the two sides' levels are complements.
* A replica of the summer's load (a tail fin on vbn with an amplifier) was built first and dropped: it
* lifted the pair by a current into the centre tap of a resistor pair across thp/thn, whose conductance
* is part of G; against the strongarm's 2 x 50 kohm cmt divider that pair leaves no room for the drop
* (doc/design-notes.md, "tdac: a replica-fed common mode cannot lift the pair against a 2 x 50 kohm cmt
* divider"). Ry needs no transistor and no bias, and no device's draw moves the common mode.
* Output impedance about 8.6 kohm a side (tt); with Co a full-scale step (-127 to 127 and back) settles
* within half an LSB, thp - thn and the strongarm's cmt, in 0.67 (ff) to 1.17 ns (ss), the cmt because the
* common mode does not move with the code. The strongarm's clock kick moves thp - thn by under 0.004 LSB on
* average; just before a rising clock edge it leaves up to 1.1 LSB at full scale (under 1 % of the threshold).
* Static power 18.6 uW at tt, code 0 (13.0 at full scale); 25.4 uW at ff (same runs).
.subckt tdac b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdd vss
* --- bit drivers: inverters on vdd/vss. nb<k> = not b<k>, pb<k> = b<k> (from nb<k>). Each is sized so
* its on-resistance (about 6.6 kohm a fin) is at most 0.6 % of its resistor: 1 fin up to bit 2
* (Ru/4), then doubling with the bit; the common 0.5 % only scales the LSB.
Nnp0 nb0 b0 vdd vdd pmos_slvt nfin=1     $ bit 0: nb0 high, 1 fin(s) against Ru/1
Nnn0 nb0 b0 vss vss nmos_slvt nfin=1     $ bit 0: nb0 low, as its pmos
Npp0 pb0 nb0 vdd vdd pmos_slvt nfin=1    $ bit 0: pb0 high (from nb0), as above
Npn0 pb0 nb0 vss vss nmos_slvt nfin=1    $ bit 0: pb0 low, as above
Nnp1 nb1 b1 vdd vdd pmos_slvt nfin=1     $ bit 1: nb1 high, 1 fin(s) against Ru/2
Nnn1 nb1 b1 vss vss nmos_slvt nfin=1     $ bit 1: nb1 low, as its pmos
Npp1 pb1 nb1 vdd vdd pmos_slvt nfin=1    $ bit 1: pb1 high (from nb1), as above
Npn1 pb1 nb1 vss vss nmos_slvt nfin=1    $ bit 1: pb1 low, as above
Nnp2 nb2 b2 vdd vdd pmos_slvt nfin=1     $ bit 2: nb2 high, 1 fin(s) against Ru/4
Nnn2 nb2 b2 vss vss nmos_slvt nfin=1     $ bit 2: nb2 low, as its pmos
Npp2 pb2 nb2 vdd vdd pmos_slvt nfin=1    $ bit 2: pb2 high (from nb2), as above
Npn2 pb2 nb2 vss vss nmos_slvt nfin=1    $ bit 2: pb2 low, as above
Nnp3 nb3 b3 vdd vdd pmos_slvt nfin=2     $ bit 3: nb3 high, 2 fin(s) against Ru/8
Nnn3 nb3 b3 vss vss nmos_slvt nfin=2     $ bit 3: nb3 low, as its pmos
Npp3 pb3 nb3 vdd vdd pmos_slvt nfin=2    $ bit 3: pb3 high (from nb3), as above
Npn3 pb3 nb3 vss vss nmos_slvt nfin=2    $ bit 3: pb3 low, as above
Nnp4 nb4 b4 vdd vdd pmos_slvt nfin=4     $ bit 4: nb4 high, 4 fin(s) against Ru/16
Nnn4 nb4 b4 vss vss nmos_slvt nfin=4     $ bit 4: nb4 low, as its pmos
Npp4 pb4 nb4 vdd vdd pmos_slvt nfin=4    $ bit 4: pb4 high (from nb4), as above
Npn4 pb4 nb4 vss vss nmos_slvt nfin=4    $ bit 4: pb4 low, as above
Nnp5 nb5 b5 vdd vdd pmos_slvt nfin=8     $ bit 5: nb5 high, 8 fin(s) against Ru/32
Nnn5 nb5 b5 vss vss nmos_slvt nfin=8     $ bit 5: nb5 low, as its pmos
Npp5 pb5 nb5 vdd vdd pmos_slvt nfin=8    $ bit 5: pb5 high (from nb5), as above
Npn5 pb5 nb5 vss vss nmos_slvt nfin=8    $ bit 5: pb5 low, as above
Nnp6 nb6 b6 vdd vdd pmos_slvt nfin=16     $ bit 6: nb6 high, 16 fin(s) against Ru/64
Nnn6 nb6 b6 vss vss nmos_slvt nfin=16     $ bit 6: nb6 low, as its pmos
Npp6 pb6 nb6 vdd vdd pmos_slvt nfin=16    $ bit 6: pb6 high (from nb6), as above
Npn6 pb6 nb6 vss vss nmos_slvt nfin=16    $ bit 6: pb6 low, as above
Nnp7 nb7 b7 vdd vdd pmos_slvt nfin=32     $ bit 7: nb7 high, 32 fin(s) against Ru/128
Nnn7 nb7 b7 vss vss nmos_slvt nfin=32     $ bit 7: nb7 low, as its pmos
Npp7 pb7 nb7 vdd vdd pmos_slvt nfin=32    $ bit 7: pb7 high (from nb7), as above
Npn7 pb7 nb7 vss vss nmos_slvt nfin=32    $ bit 7: pb7 low, as above
* --- binary resistors: bit k is Ru/2^k a side, Ru = 4.95meg (256 units: about 52 uS a side); the sign
* bit's thp resistor hangs on nb7 and its thn resistor on pb7
Rp0 pb0 thp {4.95meg*rscale/1}
Rn0 nb0 thn {4.95meg*rscale/1}
Rp1 pb1 thp {4.95meg*rscale/2}
Rn1 nb1 thn {4.95meg*rscale/2}
Rp2 pb2 thp {4.95meg*rscale/4}
Rn2 nb2 thn {4.95meg*rscale/4}
Rp3 pb3 thp {4.95meg*rscale/8}
Rn3 nb3 thn {4.95meg*rscale/8}
Rp4 pb4 thp {4.95meg*rscale/16}
Rn4 nb4 thn {4.95meg*rscale/16}
Rp5 pb5 thp {4.95meg*rscale/32}
Rn5 nb5 thn {4.95meg*rscale/32}
Rp6 pb6 thp {4.95meg*rscale/64}
Rn6 nb6 thn {4.95meg*rscale/64}
Rp7 nb7 thp {4.95meg*rscale/128}
Rn7 pb7 thn {4.95meg*rscale/128}
Rpu thp vss {4.95meg*rscale}        $ the fixed half step: g from thp to vss
Rnu thn vdd {4.95meg*rscale}        $ and g from thn to vdd
* --- common mode: Ry from each side to vdd lifts the pair from vdd/2 to 0.73 vdd, the summer's output
* common mode (0.733 vdd at tt). It is part of G, so it costs LSB as the cmt divider does.
Ryp thp vdd {22.7k*rscale}
Ryn thn vdd {22.7k*rscale}
* kick filter: with the output impedance (about 8.6 kohm a side) a time constant near 0.15 ns
Cop thp vss {15f*cscale}
Con thn vss {15f*cscale}
* --- wire load: 0.15 fF on every node
Cw_b0 b0 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_b2 b2 vss {0.15f*wscale*cscale}
Cw_b3 b3 vss {0.15f*wscale*cscale}
Cw_b4 b4 vss {0.15f*wscale*cscale}
Cw_b5 b5 vss {0.15f*wscale*cscale}
Cw_b6 b6 vss {0.15f*wscale*cscale}
Cw_b7 b7 vss {0.15f*wscale*cscale}
Cw_thp thp vss {0.15f*wscale*cscale}
Cw_thn thn vss {0.15f*wscale*cscale}
Cw_nb0 nb0 vss {0.15f*wscale*cscale}
Cw_nb1 nb1 vss {0.15f*wscale*cscale}
Cw_nb2 nb2 vss {0.15f*wscale*cscale}
Cw_nb3 nb3 vss {0.15f*wscale*cscale}
Cw_nb4 nb4 vss {0.15f*wscale*cscale}
Cw_nb5 nb5 vss {0.15f*wscale*cscale}
Cw_nb6 nb6 vss {0.15f*wscale*cscale}
Cw_nb7 nb7 vss {0.15f*wscale*cscale}
Cw_pb0 pb0 vss {0.15f*wscale*cscale}
Cw_pb1 pb1 vss {0.15f*wscale*cscale}
Cw_pb2 pb2 vss {0.15f*wscale*cscale}
Cw_pb3 pb3 vss {0.15f*wscale*cscale}
Cw_pb4 pb4 vss {0.15f*wscale*cscale}
Cw_pb5 pb5 vss {0.15f*wscale*cscale}
Cw_pb6 pb6 vss {0.15f*wscale*cscale}
Cw_pb7 pb7 vss {0.15f*wscale*cscale}
.ends tdac
