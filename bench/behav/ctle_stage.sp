* Behavioural stand-in for spice/ctle_stage.sp (development only; never a sign-off figure).
* ctle_stage inp inn outp outn c0 c1 c2 c3 vbn vdd vss: a linear source-degenerated CTLE with the
* transistor block's first-cut numbers:
*   H(s) = A * (1 + s*Rs*Cs) / (1 + s*Rs*Cs/(1 + Rs/Rg)) / (1 + s/wo),
* the lead network of a degenerated pair (Rs || Cs in series, Rg = 2/gm = 114 ohm to ground), A = gm*RL = 3,
* Cs = 280 fF, Rs = 1/(1/320 + (15 - code)*0.43 mS): 320 ohm at code 15 (zero 1.8 GHz, peaking 3.8x),
* 104 ohm at code 0. Output pole 18 GHz; output common mode vdd - 0.15 V; swing limited to +-0.3 V (tanh).
.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn vdd vss
.param rg=114 cs=280f ahf=3 vsat=0.3
Bin a vss V = v(inp,inn)
Bcode code vss V = u(v(c0,vss)-0.35) + 2*u(v(c1,vss)-0.35) + 4*u(v(c2,vss)-0.35) + 8*u(v(c3,vss)-0.35)
Brs a b I = v(a,b)*(1/320 + (15 - v(code,vss))*0.43m)
Ccs a b {cs}
Rgm b vss {rg}
Bhf o1 vss V = {ahf}*v(b,vss)       $ the lead network passes 1 at high frequency, Rg/(Rs+Rg) at DC
Ro o1 o2 1k                 $ output pole 1/(2*pi*1k*8.8f) = 18 GHz
Co o2 vss 8.8f
Bop outp vss V = v(vdd,vss) - 0.15 + 0.5*{vsat}*tanh(v(o2,vss)/{vsat})
Bon outn vss V = v(vdd,vss) - 0.15 - 0.5*{vsat}*tanh(v(o2,vss)/{vsat})
Rl1 code vss 1meg
.ends ctle_stage
