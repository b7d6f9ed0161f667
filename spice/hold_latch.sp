* hold_latch: D latch, transparent while ck is high, holding while ck is low
* (doc/interfaces.md, "Slicers and the h1 loop"). Even phase on cke, odd on cko.
* It breaks the mux-mux loop (a mux output is valid for one UI only) and holds d(k) for the h2 tap,
* the other phase's sel_mux and the demux, which retimes it 1.5 UI after the sample.
* Pass gate into the storage node n1, inverter to n2, and a feedback inverter through a pass gate
* that closes the loop while ck is low; q is buffered from n2 to drive its three loads.
.subckt hold_latch d ck q vdd vss
* local complement clock
Nckn ckb ck vss vss nmos_slvt nfin=2       $ ckb lags ck by one small gate; the input gate shuts on ck
Nckp ckb ck vdd vdd pmos_slvt nfin=2       $ pull-up of the clock inverter
* input pass gate, on while ck = 1
Nin n1 ck d vss nmos_slvt nfin=4           $ 4 fins: n1 settles fast (setup at ss 6.5 ps; 7.3 with 3 fins)
Npin n1 ckb d vdd pmos_slvt nfin=4          $ pmos half, same size, passes the high level
* forward inverter n1 -> n2
Nfn n2 n1 vss vss nmos_slvt nfin=3         $ drives the feedback inverter and the 6-fin output buffer
Nfp n2 n1 vdd vdd pmos_slvt nfin=3         $ pull-up, same size
* feedback inverter n2 -> n3, through a pass gate to n1 while ck = 0
Nbn n3 n2 vss vss nmos_slvt nfin=1         $ weak: the input gate overrides it while transparent
Nbp n3 n2 vdd vdd pmos_slvt nfin=1         $ weak pull-up
Ngn n1 ckb n3 vss nmos_slvt nfin=1         $ feedback gate, on while ck = 0
Ngp n1 ck n3 vdd pmos_slvt nfin=1          $ feedback gate, pmos half
* output buffer n2 -> q (q = d): the other mux's select, the h2 tap and the demux
Non q n2 vss vss nmos_slvt nfin=6          $ 6 fins for its three loads (about 5 fF with wires; bench/unit/held_cin.sp)
Nop q n2 vdd vdd pmos_slvt nfin=6          $ pull-up, same size
* wire load, every node
Cw_d   d   vss {0.15f*wscale*cscale}
Cw_ck  ck  vss {0.15f*wscale*cscale}
Cw_q   q   vss {0.15f*wscale*cscale}
Cw_ckb ckb vss {0.15f*wscale*cscale}
Cw_n1  n1  vss {0.15f*wscale*cscale}
Cw_n2  n2  vss {0.15f*wscale*cscale}
Cw_n3  n3  vss {0.15f*wscale*cscale}
.ends hold_latch
