* clk_buf: non-inverting two-stage CMOS clock buffer (one design for all four phases).
* in  : the bench's ideal rail-to-rail clock (10 ps edges, 0-100 %)
* out : buffered clock, in phase with in
* Sized for the heaviest load in the lane, the even sampling clock cke: three StrongARM clk pins
* (14 fins of gate each, ~1 fF), the even hold_latch ck (7 fins), the h2_ser ck0 pin (4 fins) and
* the wire of each, ~5 fF; sized for 8 fF so the StrongARM may grow. The retime clocks carry less
* (two demux4 + one div4 on ckre, ~2.5 fF). Target: 20-80 % edge <= 10 ps at ss (0.665 V, 125 C).
* p:n fin ratio 1.2: an slvt pfet gives about 0.85 of an nfet's current a fin, so rise ~ fall.
.subckt clk_buf in out vdd vss
* stage 1: fanout ~3 into stage 2, so stage 2 sees a sharp edge; ~0.8 fF on the ideal bench clock
Nmp1 mid in vdd vdd pmos_slvt nfin=8    $ pull-up, 1.2x the nfet for a symmetric mid edge
Nmn1 mid in vss vss nmos_slvt nfin=7    $ pull-down
* stage 2: into 8 fF at ss, 20-80 % rise 8.1 ps / fall 7.6 ps (20/17 fins gave 9.6 ps)
Nmp2 out mid vdd vdd pmos_slvt nfin=24  $ pull-up
Nmn2 out mid vss vss nmos_slvt nfin=20  $ pull-down
* wire load, every node
Cw_in  in  vss {0.15f*wscale*cscale}
Cw_mid mid vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends clk_buf
