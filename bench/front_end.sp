* front_end: the front end's circuit for the benches ctle and headroom.
* Included by bench/ctle.sp and bench/headroom.sp; not a deck. rx_term, both CTLE stages and the summer with
* its five StrongARM loads, as in the lane, from the far-end driver through a stand-in for the trace (one pole
* at 1.28 GHz) with 150 fF pads.
* Sources the decks set: Vcode, Vcode3 (the CTLE code), Vh0..Vh5 and Vhs (the h2 code and the tap's held
* side), Vdat (the transient's data), Vdc (the DC transfer's long run).

Vdd vdd 0 {vdd}
* Bias reference: a voltage, 0.30 V, constant over corners (see spice/bias.sp).
Vref iref 0 0.30
* CTLE code: bits 0-2 on code, bit 3 on code3. Code 15 for the ac and the first tran, code 0 for the second
* tran; the DC transfer runs at codes 15, 8 and 0.
Vcode code 0 {vdd}
Vcode3 code3 0 {vdd}
* Summer: h2 code 32 (h5 only); hp/hn toggle as d(k-2) of the driven data, 15 ps after each bit boundary
* at the driver (the tap only needs to move as in the lane; its timing at the summer does not matter here).
* Vhs (0 V in the ac and tran) holds hp high for the tap's operating points; h0..h4 are 0 except there.
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 {vdd}
Ehn hn 0 vdd hp 1
Ehp hp 0 hpx 0 {vdd}
Vhs hpx hpd 0
Vhpd hpd 0 PWL(
+ 0.0p 0 1065.0p 0 1075.0p 1 1690.0p 1 1700.0p 0 1752.5p 0 1762.5p 1 1815.0p 1 1825.0p 0 1877.5p 0
+ 1887.5p 1 2190.0p 1 2200.0p 0 2252.5p 0 2262.5p 1 2502.5p 1 2512.5p 0 )

* Data in units of +-1 (edges 20 ps, the far-end driver's), balanced until 0.3 ns so the ac sees balance.
Vdat dat 0 PWL(
+ 0.0p 0 280.0p 0 300.0p 0 320.0p -1 925.0p -1 945.0p 1 1550.0p 1 1570.0p -1 1612.5p -1 1632.5p 1
+ 1675.0p 1 1695.0p -1 1737.5p -1 1757.5p 1 2050.0p 1 2070.0p -1 2112.5p -1 2132.5p 1 2362.5p 1
+ 2382.5p -1 3050.0p -1 )
* Trace stand-in: one pole at 1.28 GHz (1 kohm, 124 fF) on the data, which an ideal source then drives.
Rch dat datf 1k
Cch datf 0 124f
* Far-end driver: 0.55 V CM, +-0.45 V a leg open-circuit behind 50 ohm a leg (900 mVppd into a matched
* 100 ohm load). Vdc (0 V in the ac and tran) is the DC transfer's long run, in the same units as the data
* (+-1 = the driver's full swing).
Vdc ddc 0 0
Bsp srcp 0 V = 0.55 + 0.45*(v(datf) + v(ddc))
Bsn srcn 0 V = 0.55 - 0.45*(v(datf) + v(ddc))
Vacp srcp acp dc 0 ac 0.5
Vacn srcn acn dc 0 ac 0.5 180
Rsp acp padp 50
Rsn acn padn 50
* Pad and ESD capacitance at the receiver end of the trace.
Cpp padp 0 150f
Cpn padn 0 150f
Vvcm vcm 0 0.55
Vcal cal 0 0

xb iref vbn1 vbn2 vbns vdd 0 bias
xt padp padn i1p i1n vcm cal vdd 0 rx_term
xs1 i1p i1n o1p o1n code code code code3 vbn1 vdd 0 ctle_stage
xs2 o1p o1n o2p o2n code code code code3 vbn2 vdd 0 ctle_stage
xsum o2p o2n hp hn sp sn h0 h1 h2 h3 h4 h5 0 0 0 0 0 0 0 vbns vdd 0 summer
* The summer drives five StrongARMs as in the lane (clock held low: precharged, trims at code 0,
* thresholds at the summer's output CM).
Vth th 0 0.5
xsa1 sp sn th th 0 0 0 0 0 0 0 sa1p sa1n vdd 0 strongarm
xsa2 sp sn th th 0 0 0 0 0 0 0 sa2p sa2n vdd 0 strongarm
xsa3 sp sn th th 0 0 0 0 0 0 0 sa3p sa3n vdd 0 strongarm
xsa4 sp sn th th 0 0 0 0 0 0 0 sa4p sa4n vdd 0 strongarm
xsa5 sp sn th th 0 0 0 0 0 0 0 sa5p sa5n vdd 0 strongarm

* Convergence aid: 10 Gohm from every node to ground. The StrongARM loads at trim code 0 leave nodes
* between two off devices (their trim decode's stacks), on which the operating point can fail (seen at
* ff and, with five instances, at tt); 10 Gohm is negligible beside every node of the front end (< 1 Mohm).
.option rshunt=1e10
