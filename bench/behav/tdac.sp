* Behavioural stand-in for spice/tdac.sp (development only; never a sign-off figure).
* tdac b0 .. b7 thp thn vdd vss: thp - thn = code x vdd/288 (two's complement code, b7 the sign; the bits read
* as 1 above vdd/2), both about 0.73 vdd, behind 8.6 kohm a side as the transistor block.
.subckt tdac b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdd vss
Bc code vss v = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(b4,vss) > v(vdd,vss)/2 ? 16 : 0)
+ + (v(b5,vss) > v(vdd,vss)/2 ? 32 : 0) + (v(b6,vss) > v(vdd,vss)/2 ? 64 : 0) - (v(b7,vss) > v(vdd,vss)/2 ? 128 : 0)
Bp tp vss v = 0.73*v(vdd,vss) + v(code,vss)*v(vdd,vss)/576
Bn tn vss v = 0.73*v(vdd,vss) - v(code,vss)*v(vdd,vss)/576
Rp tp thp 8.6k
Rn tn thn 8.6k
.ends tdac
