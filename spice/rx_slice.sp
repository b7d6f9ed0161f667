* rx_slice: one phase's look-ahead slice (doc/interfaces.md, "Parents"). Instantiation only.
*
* rx_slice inp inn thpp thnp thpm thnm tp0..tp5 tm0..tm5 clk sel q vdd vss
*   inp inn    summer output (the slicers' differential input)
*   thpp thnp  threshold pair of the +h1 slicer (thpp - thnp = +h1)
*   thpm thnm  threshold pair of the -h1 slicer (thpm - thnm = -h1)
*   tp0..tp5   the +h1 slicer's trim t0..t5, tm0..tm5 the -h1 slicer's (sign and magnitude, [5] the sign)
*   clk        this phase's buffered clock (even: cke, odd: cko)
*   sel        the other phase's held bit (1 = previous bit 1: the +h1 slicer's decision is taken)
*   q          this phase's held bit, from the hold latch, transparent while clk is high
* Each strongarm's outn (falls on decision 1) sets its sr_latch, outp resets it, so the latch's q is the
* decision and holds through precharge.
.subckt rx_slice inp inn thpp thnp thpm thnm tp0 tp1 tp2 tp3 tp4 tp5 tm0 tm1 tm2 tm3 tm4 tm5 clk sel q vdd vss
Xsap inp inn thpp thnp tp0 tp1 tp2 tp3 tp4 tp5 clk sap san vdd vss strongarm
Xlap san sap dp dpb vdd vss sr_latch
Xsam inp inn thpm thnm tm0 tm1 tm2 tm3 tm4 tm5 clk sam smn vdd vss strongarm
Xlam smn sam dm dmb vdd vss sr_latch
Xmux dp dm sel y vdd vss sel_mux
Xhold y clk q vdd vss hold_latch
.ends rx_slice
