sa_cin: strongarm input capacitance per side, in precharge (clk = 0)
* One strongarm at its operating point with clk held low (precharge: the state in which the summer sees
* it for half of each cycle), thresholds at 0.55 V, trim code 0. A 1 GHz small signal on inp alone:
* cin_precharge_ff = Im(I)/(2 pi f V), the inp pin's capacitance (inn is the same by symmetry).
Vdd vdd 0 {vdd}
* 1 Gohm from every node to ground (as the lane deck has) lets the operating point converge at ff
* (-40 C), where the decode's stacked nodes and the tail float in precharge; under 1 nA a node
.options rshunt=1e9
Vcm cm 0 0.55
Vacp inp cm dc 0 ac 1
Vin inn 0 0.55
Vth th 0 0.55
Vclk clk 0 0
Xsa inp inn th th 0 0 0 0 0 0 clk outp outn vdd 0 strongarm
.control
ac lin 1 1e9 1e9
let cin = abs(imag(i(vacp)))/(2*pi*1e9)*1e15
echo "cin_precharge_ff = $&cin"
.endc
.end
