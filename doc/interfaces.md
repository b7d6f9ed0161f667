# akitap — block interfaces, levels and conventions

The contract between the leaf blocks of the lane, as built. Ports follow the plan's block table
(architecture, "Blocks"), with vdd and vss last. UI = 1/`{gbps}` ns (62.5 ps at 16 Gb/s).

## Netlist rules (every leaf block under `spice/`)
- One leaf subcircuit a file, `spice/NAME.sp`, defining `.subckt NAME ... vdd vss` and nothing else.
- Transistors are one instance line each, named with a leading N (`Nm1 d g s b nmos_slvt nfin=8`);
  nmos bodies on vss, pmos bodies on vdd; sizes by `nfin` only, with the reason in a comment beside.
- Every resistor is written `{R*rscale}`, every capacitor `{C*cscale}`.
- Every node of the block, ports included (vdd and vss aside), carries
  `Cw_<node> <node> vss {0.15f*wscale*cscale}`.

## Clocks and reset (from the bench)
- `ck0 ck90 ck180 ck270`: ideal rail-to-rail (0…vdd) square waves at `{gbps}`/2 GHz, 50 % duty,
  10 ps edges (0–100 %). ck0 rising is the even sampling edge, ck180 rising the odd one.
- Each passes one `clk_buf` (non-inverting CMOS chain): cke = buffered ck0, cko = buffered ck180,
  ckre = buffered ck270 (even retime), ckro = buffered ck90 (odd retime).
- `rstb`: the bench's power-on reset, low at start, released once; it reaches only the even div4, whose
  ck2g is the odd div4's rstb (DR8: the odd divider takes the even count, so the interleave is fixed).

## Analog path (CML, differential)
- rx_term `padp padn outp outn vcm cal`: 50 Ω ({rscale}) a leg to a decoupled centre tap driven to
  `vcm` (0.55 V from the bench's reference); `cal` high shunts the pair (lane: cal = vss).
- rx_term passes 0.55 of the pad voltage to the CTLE (a 22.5 + 27.5 Ω split of each 50 Ω leg): the level plan
  that keeps the front end linear (DR12).
- Each CTLE output sits about 0.15 V below vdd at balance; the summer output about 0.19 V below vdd
  (it also carries the h2 tap's current); the constant-swing bias holds these drops over {rscale}.
- ctle_stage `inp inn outp outn c0 c1 c2 c3 vbn`: c3..c0 binary, 15 the most peaking; the code switches
  capacitance only, so the DC gain is the same at every code and code 0 is flat.
- summer `inp inn hp hn outp outn h0 h1 h2 h3 h4 h5 o0 o1 o2 o3 o4 o5 o6 vbn`: out = G·in − V_h2·d(k−2) + V_po,
  where hp high (d(k−2) = 1) pulls outp down; h5..h0 binary sets V_h2 (0 = no tap); o6..o0 the signed
  path-offset DAC (o6 the sign, o5..o0 binary magnitude, about 2.3 mV a code at the output; DR14); load current
  constant over both codes.
- bias `iref vbn_c1 vbn_c2 vbn_s`: tails for CTLE stage 1, stage 2 and the summer. `iref` is a reference
  voltage of 0.30 V from the bench (constant over corners; it draws no current); I = Vref/R with the
  loads' {rscale}, so I·R holds over corners. The h2 pair presents about 3 fF a side to h2_ser.

## Slicers and the h1 loop (CMOS levels)
- strongarm `inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn`: clk low precharges outp = outn = vdd;
  on clk rising, if (inp − inn) > (thp − thn) then outn falls (decision 1), else outp falls.
  The threshold pair matches the input pair, so the input-referred threshold is thp − thn.
  Trim t5..t0 sign-magnitude: t4..t0 the size, t5 = 0 raises the threshold, t5 = 1 lowers it; code 0
  (all at vss) is no trim.
- sr_latch `s r q qb`: SR latch with s and r active low (the plan's NAND form reset too slowly at ss;
  each input drives its own side up and the other down, weak keepers hold); the lane connects s ← outn, r ← outp, so q is
  the decision and holds through precharge.
- sel_mux `dp dm sel y`: y = sel ? dp : dm; dp from the +h1 slicer, dm from the −h1 slicer,
  sel = the other phase's held bit (1 = previous bit 1).
- hold_latch `d ck q`: transparent while ck is high, holds while it is low (even: cke, odd: cko).
- h2_ser `deh doh ck0 ck0b hs hp hn`: hp = (ck0 ? doh : deh) xor hs, hn its complement, switching at least
  15 ps after each edge of ck0 (= cke) and ck0b (= cko); hs = 1 inverts d(k−2), so the summer adds V_h2·d(k−2)
  (signed h2, DR13). hs is static while data flows.
- tdac `b0 b1 b2 b3 b4 b5 b6 b7 thp thn`: one slicer's threshold, thp − thn = code × LSB, b7..b0 the code in
  two's complement (−127…127, as the logic sends it), CMOS levels; the LSB is a resistor ratio times vdd
  (about 2.44 mV at tt, measured at every corner by bench threshold and by the model); the pair sits at
  0.73·vdd, the summer's output common mode; about 8.6 kΩ a side. The lane's five: +h1 and −h1 slicers of each
  phase at ±h1, the error slicer at h1 + dLev (the error threshold's first block).

## Deserialiser
- demux4 `d ck ck2g q0 q1 q2 q3`: shifts d on each rising edge of its retime clock ck; q0..q3 change
  0–100 ps after ck2g falls and are stable around ck2g rising; q0 the oldest bit, q3 the newest.
- div4 `ck rstb ck2g`: ck2g = ck/4, counting on the falling edge of ck, ck2g low during reset; rstb
  synchronised on ck; even divider on ckre with the bench's rstb, odd on ckro with the even ck2g as rstb.
  The odd ck2g falls one UI before the even one; each pair of words covers 8 consecutive bits, odd first.
- Word timing: the word loaded at the ck2g fall made by falling retime edge F holds the bits shifted at
  F − 0.5, 1.5, 2.5, 3.5 T (T one retime period) in q3, q2, q1, q0: q3 sampled at F − 2.5 UI, q0 at F − 8.5 UI.

## Parents (instantiation only)
- rx_slice `inp inn thpp thnp thpm thnm tp0..tp5 tm0..tm5 clk sel q vdd vss`: one phase's look-ahead slice —
  strongarm (+h1, on thpp/thnp, trim tp5..tp0) and strongarm (−h1, on thpm/thnm, trim tm5..tm0), an sr_latch
  each, sel_mux (dp from +h1), hold_latch on clk; q is the held bit.
- rx_lane: rx_term, ctle_stage ×2, summer (path-offset code on po6..po0), two rx_slice (even on cke, odd on
  cko, each one's sel the other's q), the error strongarm (even, on cke) with its sr_latch, tdac ×5, h2_ser,
  demux4 ×3 (even data and error on ckre, odd data on ckro), div4 ×2, clk_buf ×4, bias. Its code ports, bit 0
  first: th_ep0..7, th_em0..7, th_op0..7, th_om0..7, th_er0..7 (the five threshold DACs), tr_ep0..5,
  tr_em0..5, tr_op0..5, tr_om0..5, tr_er0..5 (each strongarm's trim: even +h1, even −h1, odd +h1, odd −h1,
  the error slicer), po0..6 (the summer's path-offset DAC). The benches name its supply net vsup, not vdd:
  ngspice 45 rewrites a node past an instance line's 100th that a parameter names, and vdd is rx_lane's
  113th port.

## The logic (rtl/rx_logic.sv)
What the logic does, bit for bit, is in doc/logic.md; its registers in doc/registers.md. Its ports against the
lane's (the lane deck does not instantiate the logic: it runs on the codes of the model's adaptation, which is
the logic's core, model/adapt.py, and the ports below that name a block not built yet drive nothing):
- `ck2g` ← the even divider's ck2ge; `rst_n` ← the bench's power-on reset (the logic has no port to the
  dividers: DR8). `de_i`, `do_i`, `er_i` ← de0..de3, do0..do3, er0..er3 (q0 the oldest bit); the logic samples
  them on ck2g rising.
- `ctle` → c3..c0 of both CTLE stages.
- `h2_mag` → h5..h0 of the summer; `h2_sgn` → the sign input hs of h2_ser (DR13).
- `th_ep`, `th_em`, `th_op`, `th_om`, `th_er` → b7..b0 of the five threshold DACs (rx_lane's th_ep0..7 …),
  two's complement codes; outside a calibration each is the adapted code plus that slicer's threshold offset
  (DR18; doc/logic.md, "Threshold offsets"), so the lane needs no port of its own for the offsets.
- `tr_ep`, `tr_em`, `tr_op`, `tr_om`, `tr_er` → rx_lane's tr_ep5..0 … tr_er5..0, t5..t0 of each strongarm.
- `po` → rx_lane's po6..po0, o6..o0 of the summer's path-offset DAC (DR14).
- `cal` → rx_term's cal (the lane ties it to vss).
- `req_idle`, `req_prbs`, `ready`, `failed`, `los`, `locked` → the user, as ports and STATUS bits.
