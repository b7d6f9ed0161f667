sa_power: supply power of the slicer path at 16 Gb/s (both phases, PRBS7), supplies split by block
* The two phases of the look-ahead slice as in bench/spath.sp (four strongarms at trim code 0, four
* sr_latches, two sel_muxes, two hold_latches, cross-coupled selects; clocks through clk_buf from ideal
* 8 GHz sources; thresholds +-40 mV; the same stand-in loads), driven by the first 40 bits of PRBS7 as
* v(k) = 25 mV*S(k) + 40 mV*S(k-1). Each group has its own supply at vdd: the strongarms (vdds), the
* sr_latches (vddr), the sel_muxes and hold_latches (vddm); the clock buffers and the clock pins' charge
* stay on vdd (counted with the clock buffers). Average power of each over the 32 bits (16 cycles) from
* 650 ps to 2650 ps, in uW: p_strongarm_uw (four), p_sr_latch_uw (four), p_mux_hold_uw (two muxes and
* two hold latches). Bits: 1111111000000100000110000101000111100100
.param a=25m h1=40m cm=0.55
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vddr vddr 0 {vdd}
Vddm vddm 0 {vdd}
Vck0 ck0 0 pulse(0 {vdd} 145p 10p 10p 52.5p 125p)
Vck180 ck180 0 pulse(0 {vdd} 207.5p 10p 10p 52.5p 125p)
Xbe ck0 cke vdd 0 clk_buf
Xbo ck180 cko vdd 0 clk_buf
Ccke cke 0 {(1.2f+0.3f*wscale)*cscale}
Ccko cko 0 {(0.3f+0.15f*wscale)*cscale}
Vdiff vd 0 pwl(0 {a-h1} 190p {a-h1} 200p {a+h1} 252.5p {a+h1} 262.5p {a+h1} 315p {a+h1} 325p {a+h1}
+ 377.5p {a+h1} 387.5p {a+h1} 440p {a+h1} 450p {a+h1} 502.5p {a+h1} 512.5p {a+h1} 565p {a+h1}
+ 575p {h1-a} 627.5p {h1-a} 637.5p {-a-h1} 690p {-a-h1} 700p {-a-h1} 752.5p {-a-h1} 762.5p {-a-h1}
+ 815p {-a-h1} 825p {-a-h1} 877.5p {-a-h1} 887.5p {-a-h1} 940p {-a-h1} 950p {a-h1} 1002.5p {a-h1}
+ 1012.5p {h1-a} 1065p {h1-a} 1075p {-a-h1} 1127.5p {-a-h1} 1137.5p {-a-h1} 1190p {-a-h1}
+ 1200p {-a-h1} 1252.5p {-a-h1} 1262.5p {-a-h1} 1315p {-a-h1} 1325p {a-h1} 1377.5p {a-h1}
+ 1387.5p {a+h1} 1440p {a+h1} 1450p {h1-a} 1502.5p {h1-a} 1512.5p {-a-h1} 1565p {-a-h1} 1575p {-a-h1}
+ 1627.5p {-a-h1} 1637.5p {-a-h1} 1690p {-a-h1} 1700p {a-h1} 1752.5p {a-h1} 1762.5p {h1-a}
+ 1815p {h1-a} 1825p {a-h1} 1877.5p {a-h1} 1887.5p {h1-a} 1940p {h1-a} 1950p {-a-h1} 2002.5p {-a-h1}
+ 2012.5p {-a-h1} 2065p {-a-h1} 2075p {a-h1} 2127.5p {a-h1} 2137.5p {a+h1} 2190p {a+h1} 2200p {a+h1}
+ 2252.5p {a+h1} 2262.5p {a+h1} 2315p {a+h1} 2325p {h1-a} 2377.5p {h1-a} 2387.5p {-a-h1}
+ 2440p {-a-h1} 2450p {a-h1} 2502.5p {a-h1} 2512.5p {h1-a} 2565p {h1-a} 2575p {-a-h1})
Vcm cmi 0 {cm}
Ep inp cmi vd 0 0.5
En inn cmi vd 0 -0.5
Vthh thh 0 {cm+h1/2}
Vthl thl 0 {cm-h1/2}
Xspe inp inn thh thl 0 0 0 0 0 0 cke ope one vdds 0 strongarm
Xlpe one ope dpe dpbe vddr 0 sr_latch
Xsme inp inn thl thh 0 0 0 0 0 0 cke ome mne vdds 0 strongarm
Xlme mne ome dme dmbe vddr 0 sr_latch
Xmxe dpe dme qo ye vddm 0 sel_mux
Xhle ye cke qe vddm 0 hold_latch
Xspo inp inn thh thl 0 0 0 0 0 0 cko opo ono vdds 0 strongarm
Xlpo ono opo dpo dpbo vddr 0 sr_latch
Xsmo inp inn thl thh 0 0 0 0 0 0 cko omo mno vdds 0 strongarm
Xlmo mno omo dmo dmbo vddr 0 sr_latch
Xmxo dpo dmo qe yo vddm 0 sel_mux
Xhlo yo cko qo vddm 0 hold_latch
Cqe qe 0 {(0.7f+0.3f*wscale)*cscale}
Cqo qo 0 {(0.7f+0.3f*wscale)*cscale}
.ic v(dpe)=0 v(dpbe)={vdd} v(dme)=0 v(dmbe)={vdd} v(dpo)=0 v(dpbo)={vdd} v(dmo)=0 v(dmbo)={vdd}
.ic v(qe)=0 v(qo)=0
.control
tran 0.25p 2712.5p uic
meas tran is avg i(vdds) from=650p to=2650p
meas tran ir avg i(vddr) from=650p to=2650p
meas tran im avg i(vddm) from=650p to=2650p
let ps = -is*v(vdds)[0]*1e6
let pr = -ir*v(vddr)[0]*1e6
let pm = -im*v(vddm)[0]*1e6
echo "p_strongarm_uw = $&ps"
echo "p_sr_latch_uw = $&pr"
echo "p_mux_hold_uw = $&pm"
.endc
.end
