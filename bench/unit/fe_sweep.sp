fe_sweep: front-end characterisation for the lane designers (unit deck, any corner)
* Prints, at the corner being run:
*   ctle_cNN_dc_db, ctle_cNN_8g_db (NN = 00..15): cascade gain of both CTLE stages at DC (100 kHz) and
*     8 GHz, stage-1 input to stage-2 output, loaded by the summer, both stages at code NN;
*   vh2_lsb_mv (least-squares slope of V_h2 over codes 0..63, mV a code), vh2_fs_mv (V_h2 at code 63),
*     vh2_inl_lsb, vh2_dnl_lsb (worst, in LSB); V_h2 = half the differential output step between
*     d(k-2) = +1 (hp high) and -1, with the main input balanced;
*   sum_cm_v (summer output common mode at balance, code 0), sum_cm_shift_mv (its change code 0 -> 63),
*   sum_gain_db (summer DC gain, its input to its output);
*   p_bias_uw, p_ctle1_mw, p_ctle2_mw, p_summer_mw, p_rxterm_uw (each block's own supply at balance);
*   drop_ctle1_mv, drop_ctle2_mv, drop_sum_mv (vdd less the output CM at balance: constant swing holds it);
*   cal_residual_pct (rx_term's differential output with cal high over that with cal low, pads driven
*     +-100 mV a side from 50 ohm).
* Loads as in the lane: the summer drives five StrongARMs (clock low, trims at code 0).
Vb vddb 0 {vdd}
* The StrongARM loads take their supply from a source of their own (not counted in any block).
Vsa vddsa 0 {vdd}
V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd}
Vs vdds 0 {vdd}
Vt vddt 0 {vdd}
Vref iref 0 0.30
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 0
Vhp hp 0 0
Bhn hn 0 V = {vdd} - v(hp)
Vacp srcp 0 dc 0.55 ac 0.5
Vacn srcn 0 dc 0.55 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Vvcm vcm 0 0.55
xb iref vbn1 vbn2 vbns vddb 0 bias
Vcal cal 0 0
xt padp padn i1p i1n vcm cal vddt 0 rx_term
xs1 i1p i1n o1p o1n c0 c1 c2 c3 vbn1 vdd1 0 ctle_stage
xs2 o1p o1n o2p o2n c0 c1 c2 c3 vbn2 vdd2 0 ctle_stage
xsum o2p o2n hp hn sp sn h0 h1 h2 h3 h4 h5 0 0 0 0 0 0 0 vbns vdds 0 summer
Vth th 0 0.5
xsa1 sp sn th th 0 0 0 0 0 0 0 sa1p sa1n vddsa 0 strongarm
xsa2 sp sn th th 0 0 0 0 0 0 0 sa2p sa2n vddsa 0 strongarm
xsa3 sp sn th th 0 0 0 0 0 0 0 sa3p sa3n vddsa 0 strongarm
xsa4 sp sn th th 0 0 0 0 0 0 0 sa4p sa4n vddsa 0 strongarm
xsa5 sp sn th th 0 0 0 0 0 0 0 sa5p sa5n vddsa 0 strongarm
* Convergence aid: 10 Gohm from every node to ground. The StrongARM loads at trim code 0 leave nodes
* between two off devices (their trim decode's stacks), on which the operating point can fail (seen at
* ff and, with five instances, at tt); 10 Gohm is negligible beside every node of the front end (< 1 Mohm).
.option rshunt=1e10

.control
set noaskquit
* --- power of each block and the summer's CM at balance (code 15, h2 code 0) ---
op
let vdv = v(vddb)
set vdv = "$&vdv"
let pb = -1e6*vdv*i(vb)
let p1 = -1e3*vdv*i(v1)
let p2 = -1e3*vdv*i(v2)
let ps = -1e3*vdv*i(vs)
let pt = -1e6*vdv*i(vt)
let cm0 = (v(sp)+v(sn))/2
echo "p_bias_uw = $&pb"
echo "p_ctle1_mw = $&p1"
echo "p_ctle2_mw = $&p2"
echo "p_summer_mw = $&ps"
echo "p_rxterm_uw = $&pt"
echo "sum_cm_v = $&cm0"
let dr1 = 1000*(vdv - (v(o1p)+v(o1n))/2)
let dr2 = 1000*(vdv - (v(o2p)+v(o2n))/2)
let drs = 1000*(vdv - cm0)
echo "drop_ctle1_mv = $&dr1"
echo "drop_ctle2_mv = $&dr2"
echo "drop_sum_mv = $&drs"
* --- rx_term calibration shunt ---
alter vacp dc = 0.65
alter vacn dc = 0.45
op
let dlo = v(i1p)-v(i1n)
set dlo = "$&dlo"
alter vcal dc = $vdv
op
let calr = 100*(v(i1p)-v(i1n))/$dlo
echo "cal_residual_pct = $&calr"
alter vcal dc = 0
alter vacp dc = 0.55
alter vacn dc = 0.55
* --- summer DC gain ---
ac lin 1 1e5 1e5
let sgr = real(db((v(sp)-v(sn))/(v(o2p)-v(o2n))))
echo "sum_gain_db = $&sgr"
* --- CTLE code sweep ---
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let cc = $code
  let u0 = (cc - 2*floor(cc/2))*$vdv
  let u1 = (floor(cc/2) - 2*floor(cc/4))*$vdv
  let u2 = (floor(cc/4) - 2*floor(cc/8))*$vdv
  let u3 = floor(cc/8)*$vdv
  alter vc0 dc = $&u0
  alter vc1 dc = $&u1
  alter vc2 dc = $&u2
  alter vc3 dc = $&u3
  ac lin 1 1e5 1e5
  let gdc = real(db((v(o2p)-v(o2n))/(v(i1p)-v(i1n))))
  set gdc = "$&gdc"
  ac lin 1 8e9 8e9
  let g8 = real(db((v(o2p)-v(o2n))/(v(i1p)-v(i1n))))
  echo ctle_c{$code}_dc_db = $gdc
  echo ctle_c{$code}_8g_db = $&g8
end
* --- h2 DAC: V_h2 for every code, d(k-2) = +1 and -1 ---
set vhl = ( )
set cml = ( )
let cc = 0
set codes = ( )
foreach b5 0 1
 foreach b4 0 1
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
      alter vh0 dc = $b0*$vdv
      alter vh1 dc = $b1*$vdv
      alter vh2 dc = $b2*$vdv
      alter vh3 dc = $b3*$vdv
      alter vh4 dc = $b4*$vdv
      alter vh5 dc = $b5*$vdv
      alter vhp dc = $vdv
      op
      let dpos = v(sp)-v(sn)
      let cpos = (v(sp)+v(sn))/2
      set dpos = "$&dpos"
      set cpos = "$&cpos"
      alter vhp dc = 0
      op
      let vhc = (v(sp)-v(sn) - $dpos)/2
      set vhl = ( $vhl $&vhc )
      set cml = ( $cml $cpos )
     end
    end
   end
  end
 end
end
compose vh values $vhl
compose cm values $cml
let n = vector(64)
let mn = mean(n)
let mv = mean(vh)
let slope = mean((n-mn)*(vh-mv))/mean((n-mn)*(n-mn))
let icpt = mv - slope*mn
let inlmax = vecmax(abs(vh - (icpt + slope*n))/slope)
let d1 = vh[1,63]
let d0 = vh[0,62]
let dnlmax = vecmax(abs((d1-d0)/slope - 1))
let lsb = 1000*slope
let fs = 1000*vh[63]
let cms = 1000*(cm[63]-cm[0])
echo "vh2_lsb_mv = $&lsb"
echo "vh2_fs_mv = $&fs"
echo "vh2_inl_lsb = $&inlmax"
echo "vh2_dnl_lsb = $&dnlmax"
echo "sum_cm_shift_mv = $&cms"
.endc
.end
