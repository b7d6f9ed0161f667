// lane_model — a behavioural akitap lane for the logic bench: far-end driver, channel and front end as a
// pulse response, the summer with its path-offset DAC and h2 tap, five strongarms with their own offsets,
// thresholds and trims, the one-tap look-ahead, and the demux outputs as the logic sees them.
//
// Bit level, one loop a ck2g period: on each falling edge of ck2g it decides the eight bits of the capture that
// the demux outputs there, in time order (do[0] de[0] do[1] de[1] do[2] de[2] do[3] de[3], doc/logic.md "Word
// format": the odd bit one UI ahead), each with the codes that the logic drove latency_ui before the bit's own
// sampling instant (the lane's latency: tb/lane_latency.sv, doc/logic.md "The lane's latency"), and drives de,
// do_q, er 50 ps later (the demux outputs change 0–100 ps after ck2g falls; the logic samples them on ck2g rising).
//
// The lane, at the slicer input (mV), for bit k with far-end symbol a(k) in {-1, 0, +1} (0: idle):
//
//   v(k) = [cal ? cal_pass : 1] sum_{j=-1..3} h_j(ctle) a(k-j) + path_off - PO(po) - 1.1 mV * h2 * d±(k-2)
//
// po and h2 as signed values of their sign-magnitude codes (a positive po lowers the summer's output; the
// summer subtracts h2 * LSB * d±(k-2), d(k-2) the lane's own held decision two bits back); cal shunts the
// pair: the input terms fall to cal_pass (0.4: the shunt passes about 40 % of the pad swing, the design review,
// DR21) and every offset stays. A slicer x decides
//
//   d = v(k) + os_x + n > th_lsb_mv * th_x + trim_lsb_mv * tr_x          (n: Gaussian, noise_mv rms, per decision)
//
// with th_x the two's complement threshold code and tr_x the signed trim (positive raises the threshold), so
// a slicer's input-referred offset after its trim is  os_x + (path_off - PO(po)) - trim_lsb_mv tr_x, and its
// threshold's error at threshold code c (the threshold offset included) th_lsb_mv c less that.
// PO(po) = sign * (po_lsb_mv * mag - po_msb_weak * po_lsb_mv * mag[5]): binary, with the MSB (32 codes)
// po_msb_weak codes short of binary (the design review, DR19: the built DAC's MSB moves about 5 codes under
// mismatch). Defaults: th_lsb_mv 2.5, trim_lsb_mv 3.2, po_lsb_mv 2.0, po_msb_weak 0. With trim_tab_on the trim
// is trim_tab, a measured code table (mV at codes -31..31: the built trim, as a lane file holds it) in place
// of trim_lsb_mv tr_x.
// Look-ahead: each phase's bit is the +h1 slicer's decision when the previous bit (the other phase's held
// bit) is 1, else the -h1 slicer's; the error slicer samples every even bit at th_er.
//
// Numbers (a 16 Gb/s lane of this kind after 16 dB of board loss, the two-stage CTLE and the summer; c is the
// CTLE code 0..15). The default lane, kind 0:
//   h0(c)  = 200 - 1.5 c   mV   188 at the reset code 8, 184 at 11: the main cursor at the slicer
//   h1(c)  = 110 - 4 c     mV   78 at 8, 66 at 11: 0.36..0.41 h0, the look-ahead's job
//   h2(c)  = 26 - 5.4 c    mV   -17 at 8, -33 at 11: negative past the CTLE's overshoot, as every fit of
//                               the lane has been; the tap (1.1 mV a code) adapts to about -29 codes
//   h3(c)  = 5 (11 - c)    mV   15 at 8, 0 at 11: the post-cursor the CTLE code is adapted against (its
//                               counter votes on d(k-3)), so the CTLE counter has a target: it settles at 11
//   h-1(c) = 3 + 0.3 c     mV   5.4 at 8: the pre-cursor nothing cancels; it bounds the residuals of h2, h3
//   path offset +35 mV (rx_term + two CTLE stages + summer, referred to the slicer; the DAC reaches +-126);
//   slicer offsets ep +21, em -14, op +9, om -26, er +17 mV (sigma about 17 mV; the trims reach +-99 mV);
//   noise 1.0 mV rms per decision.
// With the registers' defaults this lane trains to ctle 11, h1 27 or 28 (68-70 mV), dLev 73 (183 mV), h2 -29
// (case obey_requests; h1 moves by a code with the trims the calibration finds).
// Kind 1, a lane with a large h1 cursor (a longer trace, the CTLE less able): h0(c) = 190 - 2.5 c,
// h1(c) = 190 - 6 c (142 at 8: 0.84 h0), the others as kind 0. With the reset h1 code 0 its eye is shut at
// the slicer (170 - 142 - 5.4 - 17 - 15 = -10 mV for the worst pattern) until h1 is adapted; it trains to
// ctle 11, h1 51, dLev 65 (h1 + dLev = 116 <= 127).
// An idle far end (a = 0) leaves each slicer at its residual offset against its threshold: with h1 adapted,
// the +h1 slicer decides 0 and the -h1 slicer 1, so the look-ahead turns an idle input into 1010... (a
// property of the loop-unrolled DFE itself: nothing in this model adds it).
// The bench sets the knobs below through hierarchical references (far_prbs, far_deaf, cal_pass, kind,
// path_off_mv, os_mv, noise_mv, the LSBs, seeds, inj_*); the outputs de, do_q, er go to the logic through the bench's source mux.
// The far end's knobs act at once; the codes from the logic act with the latency.
`timescale 1ps/1ps
module lane_model (
  output logic        ck2g,
  output logic [3:0]  de,      // even data bits q0..q3 (q0 the oldest)
  output logic [3:0]  do_q,    // odd data bits
  output logic [3:0]  er,      // error slicer samples of the even bits
  input  logic [3:0]  ctle,
  input  logic [5:0]  h2_mag,
  input  logic        h2_sgn,
  input  logic [7:0]  th_ep, th_em, th_op, th_om, th_er,
  input  logic [5:0]  tr_ep, tr_em, tr_op, tr_om, tr_er,
  input  logic [6:0]  po,
  input  logic        cal
);

  // ---- knobs (set by the bench) -------------------------------------------------------------------------
  bit        far_prbs = 1'b0;      // far end: 1 sends PRBS7, 0 is idle (differential 0)
  bit        far_deaf = 1'b0;      // 1: the far end sends PRBS7 whatever far_prbs asks (DR21)
  real       cal_pass = 0.4;       // share of the input terms that the shunt passes with cal = 1
  int        kind = 0;             // 0 the default lane, 1 the lane with a large h1 cursor
  real       path_off_mv = 35.0;
  real       os_mv [5] = '{21.0, -14.0, 9.0, -26.0, 17.0};   // ep, em, op, om, er
  real       noise_mv = 1.0;
  real       th_lsb_mv = 2.5;              // threshold DAC, mV a code
  real       trim_lsb_mv = 3.2;            // strongarm trim, mV a code
  real       po_lsb_mv = 2.0;              // path-offset DAC, mV a code at the slicer input
  real       po_msb_weak = 0.0;            // codes the path DAC's MSB falls short of 32
  bit        trim_tab_on = 1'b0;           // 1: the trim is trim_tab, a measured table (the built trim)
  real       trim_tab [63];                // mV a trim code's threshold, codes -31 .. 31
  bit [31:0] noise_state = 32'h1234_5678;  // xorshift32 state of the noise (never 0)
  bit [6:0]  prbs_state = 7'h7F;           // the far end's PRBS7 register (never 0)
  real       latency_ui = lane_latency::LATENCY_UI;   // the lane's latency (UI at 62.5 ps)
  // Errors injected at the demux outputs (the logic sees them; the lane's own feedback does not).
  real       inj_rate = 0.0;
  bit [31:0] inj_state = 32'h9E37_79B9;
  longint    inj_count = 0;               // errors injected so far

  localparam int EP = 0, EM = 1, OP = 2, OM = 3, ER = 4;
  localparam real H2_LSB = 1.1;

  // ---- the codes as the logic drives them, logged for the latency ------------------------------------------
  import lane_latency::codes_t;
  codes_t cv;
  assign cv = '{ctle: ctle, h2_mag: h2_mag, h2_sgn: h2_sgn, th_ep: th_ep, th_em: th_em, th_op: th_op,
                th_om: th_om, th_er: th_er, tr_ep: tr_ep, tr_em: tr_em, tr_op: tr_op, tr_om: tr_om, tr_er: tr_er,
                po: po, cal: cal};
  lane_latency::CodeLog clog = new;
  always @(cv) clog.put($realtime, cv);

  // +lane_seed=N moves the noise and injection streams (to look at a case's spread; the bench runs N = 0).
  initial begin
    int unsigned sd;
    if ($value$plusargs("lane_seed=%d", sd) && sd != 0) begin
      noise_state = noise_state ^ (sd * 32'h9E37_79B9);
      inj_state = inj_state ^ (sd * 32'h85EB_CA6B);
      if (noise_state == 0) noise_state = 32'h1;
      if (inj_state == 0) inj_state = 32'h1;
    end
  end

  // ---- clock: the even divider's ck2g, 2 GHz, never stopped ----------------------------------------------
  initial ck2g = 1'b0;
  always #250 ck2g = ~ck2g;

  // ---- random numbers -------------------------------------------------------------------------------------
  import tb_rand::xorshift32;

  real gauss_spare;
  bit  gauss_have = 1'b0;

  function automatic real gauss();
    return tb_rand::gauss(noise_state, gauss_spare, gauss_have);
  endfunction

  function automatic bit inject();
    if (inj_rate <= 0.0) return 1'b0;
    inj_state = xorshift32(inj_state);
    if ((real'(inj_state) / 4294967296.0) < inj_rate) begin
      inj_count++;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  // ---- code decoding ----------------------------------------------------------------------------------------
  function automatic real th_mv(input logic [7:0] c);
    return th_lsb_mv * real'($signed(c));
  endfunction
  function automatic real tr_mv(input logic [5:0] c);
    if (trim_tab_on) return trim_tab[(c[5] ? -int'(c[4:0]) : int'(c[4:0])) + 31];
    return (c[5] ? -trim_lsb_mv : trim_lsb_mv) * real'(c[4:0]);
  endfunction
  function automatic real po_mv(input logic [6:0] c);
    return (c[6] ? -po_lsb_mv : po_lsb_mv) * (real'(c[5:0]) - (c[5] ? po_msb_weak : 0.0));
  endfunction
  function automatic real h2_mv(input logic [5:0] m, input logic s);
    return (s ? -H2_LSB : H2_LSB) * real'(m);
  endfunction

  // ---- pulse response at CTLE code c (mV at the slicer input) -----------------------------------------------
  function automatic real cursor(input int j, input int c);
    real x;
    x = real'(c);
    case (j)
      -1: return 3.0 + 0.3 * x;
       0: return (kind == 1) ? 190.0 - 2.5 * x : 200.0 - 1.5 * x;
       1: return (kind == 1) ? 190.0 - 6.0 * x : 110.0 - 4.0 * x;
       2: return 26.0 - 5.4 * x;
       3: return 5.0 * (11.0 - x);
      default: return 0.0;
    endcase
  endfunction

  // ---- far end ----------------------------------------------------------------------------------------------
  // a_hist[0] = a(k+1) (the next symbol, for the pre-cursor), a_hist[1] = a(k), ..., a_hist[4] = a(k-3).
  int a_hist [5] = '{0, 0, 0, 0, 0};

  function automatic int far_symbol();
    bit b;
    if (!far_prbs && !far_deaf) return 0;
    b = prbs_state[5] ^ prbs_state[6];         // b[n] = b[n-6] xor b[n-7]; prbs_state[0] = b[n-1]
    prbs_state = {prbs_state[5:0], b};
    return b ? 1 : -1;
  endfunction

  // ---- the lane's own decisions ----------------------------------------------------------------------------
  bit d1 = 1'b0;   // d(k-1): the previous bit, the other phase's held bit (the mux select)
  bit d2 = 1'b0;   // d(k-2): this phase's held bit, the h2 tap's input

  // One bit with the codes k in force at its sampling instant: returns the data decision and, for even bits,
  // the error slicer's decision.
  task automatic one_bit(input bit even, input codes_t k, output bit d, output bit e);
    real v, thr, osx;
    int  c, sx;
    c = int'(k.ctle);
    // the far end moves on by one symbol
    for (int j = 4; j > 0; j--) a_hist[j] = a_hist[j-1];
    a_hist[0] = far_symbol();
    v = 0.0;
    for (int j = -1; j <= 3; j++) v += cursor(j, c) * real'(a_hist[j+1]);
    if (k.cal) v *= cal_pass;
    v += path_off_mv - po_mv(k.po);
    v -= h2_mv(k.h2_mag, k.h2_sgn) * (d2 ? 1.0 : -1.0);
    // the look-ahead: the other phase's held bit selects the +h1 or the -h1 slicer
    if (even) begin
      sx  = d1 ? EP : EM;
      thr = d1 ? th_mv(k.th_ep) + tr_mv(k.tr_ep) : th_mv(k.th_em) + tr_mv(k.tr_em);
    end else begin
      sx  = d1 ? OP : OM;
      thr = d1 ? th_mv(k.th_op) + tr_mv(k.tr_op) : th_mv(k.th_om) + tr_mv(k.tr_om);
    end
    osx = os_mv[sx];
    d = (v + osx + noise_mv * gauss()) > thr;
    e = 1'b0;
    if (even)
      e = (v + os_mv[ER] + noise_mv * gauss()) > th_mv(k.th_er) + tr_mv(k.tr_er);
    d2 = d1;
    d1 = d;
  endtask

  // ---- one capture a ck2g period ------------------------------------------------------------------------------
  logic [3:0] de_n, do_n, er_n;
  bit short_told = 1'b0;
  always @(negedge ck2g) begin
    bit d, e;
    real tl;
    tl = latency_ui * lane_latency::UI_PS;
    for (int j = 0; j < 4; j++) begin
      one_bit(1'b0, clog.at(lane_latency::bit_time($realtime, 2*j) - tl, cv), d, e);     // odd bit first: do[j]
      do_n[j] = d ^ inject();
      one_bit(1'b1, clog.at(lane_latency::bit_time($realtime, 2*j+1) - tl, cv), d, e);   // then the even bit de[j]
      de_n[j] = d ^ inject();                                                            // and its error sample
      er_n[j] = e;
    end
    if (clog.short_n > 0 && !short_told) begin
      $display("FAIL: lane_model: the code log is shorter than the latency (%0d look-ups)", clog.short_n);
      short_told = 1'b1;
    end
    #50;
    de   <= de_n;
    do_q <= do_n;
    er   <= er_n;
  end

endmodule
