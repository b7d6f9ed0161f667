* Behavioural stand-in for spice/clk_buf.sp (development only; never a sign-off figure).
* clk_buf in out: non-inverting, a fixed 12 ps delay (a matched lossless line) then a regenerating stage
* with a 3 ps output time constant: about 15 ps from input to output mid-swing, rail to rail.
.subckt clk_buf in out vdd vss
Ein a vss in vss 2
Rs a b 50
T1 b vss c vss z0=50 td=12p
Rl c vss 50
Bo d vss V = 0.5*v(vdd,vss)*(1 + tanh((v(c,vss) - 0.5*v(vdd,vss))/0.03))
Ro d out 1k
Co out vss 3f
.ends clk_buf
