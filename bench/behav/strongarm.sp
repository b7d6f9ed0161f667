* Behavioural stand-in for spice/strongarm.sp (development only; never a sign-off figure).
* strongarm inp inn thp thn t0..t5 clk outp outn: a track-and-hold on (inp - inn) - (thp - thn) + trim,
* tracking while clk is low (1 ps), holding from clk's mid-swing; while clk is high, outn falls for a
* positive held value (decision 1), else outp falls; both precharged to vdd while clk is low. Trim t5..t0
* sign-magnitude, 100 mV / 31 a code, added to the input (t5 = 1 makes it negative).
.subckt strongarm inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd vss
Btr tr vss V = (1 - 2*u(v(t5,vss)-0.35)) * 3.226m * (u(v(t0,vss)-0.35) + 2*u(v(t1,vss)-0.35)
+ + 4*u(v(t2,vss)-0.35) + 8*u(v(t3,vss)-0.35) + 16*u(v(t4,vss)-0.35))
Bx x vss V = v(inp,inn) - v(thp,thn) + v(tr,vss)
* track while clk low: conductance 0.1 S into 10 fF (1 ps); hold while clk high
Bth x hold I = 0.1*0.5*(1 - tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.01))*v(x,hold)
Chold hold vss 10f
Rleak hold vss 1e9
Bon on vss V = v(vdd,vss)*(1 - 0.5*(1 + tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.02))*0.5*(1 + tanh(v(hold,vss)/0.5m)))
Bop op vss V = v(vdd,vss)*(1 - 0.5*(1 + tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.02))*0.5*(1 - tanh(v(hold,vss)/0.5m)))
Ron on outn 1k          $ output time constant 5 ps
Con outn vss 5f
Rop op outp 1k
Cop outp vss 5f
Rl1 tr vss 1meg
.ends strongarm
