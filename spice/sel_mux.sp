* sel_mux: y = sel ? dp : dm (doc/interfaces.md, "Slicers and the h1 loop").
* dp from the +h1 slicer's sr_latch, dm from the -h1 one; sel is the other phase's held bit
* (1 = previous bit 1). Two transmission gates and a local select inverter; y drives only the
* hold latch's input gate, so the data path is two pass gates from the sr_latch to the latch node.
.subckt sel_mux dp dm sel y vdd vss
* select inverter (sel settles a UI before the data path uses it)
Nsn selb sel vss vss nmos_slvt nfin=1      $ drives 6 gate fins of the pass gates: 1 fin is enough
Nsp selb sel vdd vdd pmos_slvt nfin=1      $ pull-up of the select inverter
* pass gate for dp (on while sel = 1)
Nnp y sel dp vss nmos_slvt nfin=3          $ 3 fins: ~1.5 kohm into the latch's node (2 fins: +0.6 ps of setup)
Npp y selb dp vdd pmos_slvt nfin=3         $ pmos half passes the high level, same size
* pass gate for dm (on while sel = 0)
Nnm y selb dm vss nmos_slvt nfin=3         $ as the dp gate
Npm y sel dm vdd pmos_slvt nfin=3          $ as the dp gate
* wire load, every node
Cw_dp   dp   vss {0.15f*wscale*cscale}
Cw_dm   dm   vss {0.15f*wscale*cscale}
Cw_sel  sel  vss {0.15f*wscale*cscale}
Cw_y    y    vss {0.15f*wscale*cscale}
Cw_selb selb vss {0.15f*wscale*cscale}
.ends sel_mux
