* Behavioural stand-in for spice/summer.sp (development only; never a sign-off figure).
* summer inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 vbn vdd vss: out = G*in - V_h2*d(k-2) with the
* transistor block's first-cut numbers: G = 1.9, V_h2 = 1 mV a code (h5..h0 binary), d(k-2) = (hp - hn)/vdd
* in -1..+1 (hp high pulls outp down). One output pole at 18 GHz; common mode vdd - 0.18 V; swing limited to
* +-0.3 V (tanh).
.subckt summer inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 vbn vdd vss
.param g=1.9 vstep=1m vsat=0.3
Bcode code vss V = u(v(h0,vss)-0.35) + 2*u(v(h1,vss)-0.35) + 4*u(v(h2,vss)-0.35) + 8*u(v(h3,vss)-0.35)
+ + 16*u(v(h4,vss)-0.35) + 32*u(v(h5,vss)-0.35)
Bs o1 vss V = {g}*v(inp,inn) - {vstep}*v(code,vss)*v(hp,hn)/v(vdd,vss)
Ro o1 o2 1k                 $ output pole 18 GHz
Co o2 vss 8.8f
Bop outp vss V = v(vdd,vss) - 0.18 + 0.5*{vsat}*tanh(v(o2,vss)/{vsat})
Bon outn vss V = v(vdd,vss) - 0.18 - 0.5*{vsat}*tanh(v(o2,vss)/{vsat})
Rl1 code vss 1meg
.ends summer
