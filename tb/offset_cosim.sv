// offset_cosim — the offset bench's digital half (bench/offset.py): rtl/offset_cal.sv, unchanged, closed around
// the transistor slicers inside one ngspice transient through d_cosim (Icarus, ivlng).
//
// Ports (d_cosim takes each port's bits MSB first, the ports in this order; ivlng passes no port wider than
// 32 bits, so the outputs are split):
//   q[4:0]   the five sr_latch outputs q (1 = the slicer decided 1: its input above its threshold), q[0] the
//            error slicer, then ep, em, op, om
//   yc0      {tr_op, tr_em, tr_ep, tr_er, po}: the trims t5..t0 and the summer's path-offset code o6..o0
//   yc1      {win, cko, cke, tr_om}: the window of small steps, the odd and the even strobe; the deck does
//            not bridge these three: its strobes and window are analog sources made from the same schedule
//            (bench/offset.py, schedule), and the bench checks the edges at which this module asks for a
//            strobe ("OFFSET_COSIM trigger") against it (with the strobes driven from here, ngspice met the
//            strobes' edges late after rejected steps and stopped on "timestep too small")
//   yv0..2   {vt1, vt0}, {vt3, vt2}, vt4: five 13-bit two's-complement test codes, 0.1 mV a code at the
//            slicer's input (the bench's series source), vt0 the error slicer's
// The word clock wclk (500 MHz) is made here; the slicers are clocked only by the strobes.
//
// What stands in for the lane between the slicers and the logic (the bench has no muxes and no deser):
//   err[15:0]  = sixteen copies of the error slicer's last decision
//   data[2i+1] = the even bit: the even mux's select is the odd phase's held bit, and offset_cal parks the
//                odd thresholds at -127 (the odd slicers decide 1: the mux takes +h1, ep) or +127 (they
//                decide 0: em); with the odd thresholds at 0 it is not observed, and ep is given
//   data[2i]   = the odd bit, likewise from the even thresholds (op or om)
// A slicer keeps its last decision in its sr_latch while its clock is stopped, so every word until the next
// strobe carries it: the logic counts cal_avg words of one decision each (the bench runs cal_avg = 1: a
// noise-free slicer decides alike every cycle, so 16 counted words of copies would judge the same).
//
// Timing of the strobes. offset_cal writes a test's code on the wclk edge E0 and counts the word presented at
// E0 + (cal_wait + 1) words (wcnt = cal_wait). In the lane that word's oldest sample is taken about
// 1.1 ns before E0 + cal_wait words (deser: the word completes 1 ns before the wclk edge that presents it,
// its four captures span 1.5 ns and the demux adds about 0.6 ns). Here the slicers decide once at
// E0 + cal_wait words - 1.5 ns (0.5 ns after the edge where wcnt becomes cal_wait - 1), a little earlier
// than the lane would: the trim's and the path code's settling get cal_wait * 2 ns - 1.5 ns, no more.
// In a path test each of the five sub-windows waits and strobes the same way (the code does not change).
//
// Sequence (words of 2 ns; the bench's stop time follows the same count):
//   SETTLE   4 words, every code 0
//   PRE      a bisection at every code 0 (+-409.6 mV, 9 halvings): the offset of path + slicer before trim
//   CAL      start, then offset_cal until done (cal_wait = WAIT, cal_avg = 1)
//   POST     a bisection at the found codes (+-204.8 mV, 11 halvings: 0.2 mV): the residual
//   R0, RP, RM  trims forced to 0, +31, -31 (path code as found), each after a wait of WAIT words: the reach
//            (bisections over +-204.8 mV: with every trim device on, test inputs near +-410 mV, above the
//            supply on one side, stopped ngspice at tt and ff)
// A bisection: v at its low end (must decide 0), at its high end (must decide 1), then halvings of [lo, hi];
// the trip point is (lo + hi)/2 codes; a search whose ends do not decide 0 and 1 is reported unbracketed.
// Results are printed as lines "OFFSET_COSIM ..." that bench/offset.py reads.
`timescale 1ps/1fs
module offset_cosim #(
  parameter int WAIT = 16,             // cal_wait, words (the register's default, rtl/regs.sv)
  parameter bit RANGE = 1'b0           // 1: after the residual, the reach bisections (trims 0, +31, -31)
) (
  input  logic [4:0]   q,
  output logic [30:0]  yc0,
  output logic [8:0]   yc1,
  output logic [25:0]  yv0,
  output logic [25:0]  yv1,
  output logic [12:0]  yv2
);
  localparam int NB = 13;              // bisection code width
  localparam real WIN_AFTER = 50.0;    // ps of small steps after the strobe's fall (precharge)
  localparam real WIN_CODE = 150.0;    // ps of small steps from a code's change (the deck's code edges take 100 ps)
  localparam int VLO = -4096, VHI = 4095;

  logic wclk = 1'b0;
  always #1000 wclk = ~wclk;

  // reset: asserted at 1 ps (an edge, so offset_cal's asynchronous reset sets every code to 0 at once; the
  // deck's bridges also read an unknown as 0) and released between the first two wclk edges
  logic rst_n = 1'b1;
  initial begin
    #1 rst_n = 1'b0;
    #1499 rst_n = 1'b1;
  end

  // ---- the logic under test, unchanged ----
  logic        start, en, done;
  logic [31:0] data;
  logic [15:0] err;
  logic [6:0]  po;
  logic [5:0]  tr_er, tr_ep, tr_em, tr_op, tr_om;
  logic signed [7:0] th_ep, th_em, th_op, th_om, th_er;
  logic [5:0]  sat;
  offset_cal u_cal (
    .clk(wclk), .rst_n(rst_n), .start(start), .en(en), .flag_clr(1'b0),
    .data(data), .err(err), .cal_wait(8'(WAIT)), .cal_avg(8'd1),
    .done(done), .po(po), .tr_er(tr_er), .tr_ep(tr_ep), .tr_em(tr_em), .tr_op(tr_op), .tr_om(tr_om),
    .th_ep(th_ep), .th_em(th_em), .th_op(th_op), .th_om(th_om), .th_er(th_er), .sat(sat)
  );

  // ---- the lane's muxes as offset_cal's parking makes them select ----
  logic q_er, q_ep, q_em, q_op, q_om, bit_e, bit_o;
  assign {q_om, q_op, q_em, q_ep, q_er} = q;
  always_comb begin
    bit_e = (th_op == 8'sd127) ? q_em : q_ep;
    bit_o = (th_ep == 8'sd127) ? q_om : q_op;
    err   = {16{q_er}};
    for (int i = 0; i < 16; i++) begin
      data[2*i+1] = bit_e;
      data[2*i]   = bit_o;
    end
  end

  // ---- the bench's own sequence ----
  localparam int S_SETTLE = 0, S_PRE = 1, S_CAL = 2, S_POST = 3, S_R0 = 5, S_RP = 6, S_RM = 7, S_END = 8;
  int          st = S_SETTLE;
  int          wc = 0;                 // words in this state
  int          bstep = 0;              // bisection step: 0 = lo end, 1 = hi end, 2.. halvings
  int          lo [5], hi [5], v [5];
  logic        okl [5], okh [5];
  logic        force_tr = 1'b0;
  logic [5:0]  tr_force = 6'd0;
  logic        cke = 1'b0, cko = 1'b0;

  function automatic string st_name(input int s);
    case (s)
      S_PRE: return "pre"; S_POST: return "post"; S_R0: return "r0"; S_RP: return "rp"; S_RM: return "rm";
      default: return "none";
    endcase
  endfunction

  // one strobe: the even group (er, ep, em) at +501 ps after the edge, 62.5 ps high, then the odd group (op,
  // om) as ck180 (in the lane the two phases kick the summer's outputs in turn). win_s marks the time around
  // it and win_c the time around a change of any code (the logic's on its edges, the bench's test codes
  // 1 ps after them): in those windows the deck holds its time step small (bench/offset.py: the kit's models
  // need steps of about 1 ps while a strongarm decides or a code switches, and large steps elsewhere keep
  // the waits cheap)
  event ev_strobe, ev_code_next, ev_code_now;
  logic win_s = 1'b0, win_c1 = 1'b0, win_c2 = 1'b0;
  always @(ev_strobe) begin
    #490 win_s = 1'b1;
    #10 cke = 1'b1;
    #62.5 cke = 1'b0; cko = 1'b1;
    #62.5 cko = 1'b0;
    #WIN_AFTER win_s = 1'b0;
  end
  // a code the logic writes on the next edge (triggered 1 ps after an edge): from 20 ps before it
  always @(ev_code_next) begin
    #1979 win_c1 = 1'b1;
    #WIN_CODE win_c1 = 1'b0;
  end
  // a code the bench changes now (1 ps after an edge)
  always @(ev_code_now) begin
    win_c2 = 1'b1;
    #WIN_CODE win_c2 = 1'b0;
  end
  task automatic strobe();
    -> ev_strobe;
    $display("OFFSET_COSIM trigger %0t", $time);
  endtask

  // a bisection's words: the ends lo0 (must decide 0) and hi0 (must decide 1), then nh halvings; returns 1
  // when the search is over (results printed)
  int lo0 = VLO, hi0 = VHI, nh = NB;
  task automatic bisect_word(output logic over);
    over = 1'b0;
    // read the decision of the previous step (taken 1.5 ns ago, held in the latches)
    if (bstep > 0) begin
      for (int k = 0; k < 5; k++) begin
        if (bstep == 1) okl[k] = (q[k] == 1'b0);
        else if (bstep == 2) okh[k] = (q[k] == 1'b1);
        else if (q[k]) hi[k] = v[k]; else lo[k] = v[k];
      end
    end
    if (bstep == 2 + nh) begin
      for (int k = 0; k < 5; k++)
        $display("OFFSET_COSIM bisect %s slicer %0d lo %0d hi %0d bracket %0d", st_name(st), k, lo[k], hi[k],
                 (okl[k] && okh[k]) ? 1 : 0);
      over = 1'b1;
      bstep = 0;
      for (int k = 0; k < 5; k++) v[k] = 0;
      -> ev_code_now;
    end else begin
      for (int k = 0; k < 5; k++) begin
        if (bstep == 0) begin lo[k] = lo0; hi[k] = hi0; v[k] = lo0; end
        else if (bstep == 1) v[k] = hi0;
        else v[k] = (lo[k] + hi[k]) >>> 1;
      end
      bstep++;
      -> ev_code_now;
      strobe();
    end
  endtask

  function automatic logic all_bracketed();
    for (int k = 0; k < 5; k++) if (!(okl[k] && okh[k])) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge wclk) begin : word
    logic over;
    #1;                                // after offset_cal's own update on this edge
    start = 1'b0;
    wc++;
    if (u_cal.busy && en && u_cal.last && !u_cal.sub_end) -> ev_code_next;   // a test ends on the next edge
    case (st)
      S_SETTLE: if (wc >= 4) begin
        st = S_PRE; wc = 0; bstep = 0; lo0 = VLO; hi0 = VHI; nh = NB - 4;
        bisect_word(over);
      end
      S_PRE: begin
        bisect_word(over);
        if (over) begin
          st = S_CAL; wc = 0; start = 1'b1; en = 1'b1;
          $display("OFFSET_COSIM cal_start %0t", $time);
        end
      end
      S_CAL: begin
        if (done) begin
          $display("OFFSET_COSIM codes po %0d tr %0d %0d %0d %0d %0d sat %0d end %0t", po, tr_er, tr_ep, tr_em,
                   tr_op, tr_om, sat, $time);
          st = S_POST; wc = 0; en = 1'b0; bstep = 0; lo0 = VLO / 2; hi0 = VHI / 2; nh = NB - 2;
          bisect_word(over);
        end else if (u_cal.busy && u_cal.wcnt == 9'(WAIT - 1) &&
                     (u_cal.step != rx_pkg::CAL_PATH || u_cal.sub == 3'd0)) begin
          // a path test's five sub-windows see one code: their slicers' decisions are taken once, in the
          // first sub-window, after its wait, and held in the latches for the other four
          strobe();
          $display("OFFSET_COSIM strobe step %0d code_po %0d %0t", u_cal.step, po, $time);
        end
      end
      S_POST: begin
        bisect_word(over);
        if (over) begin
          wc = 0;
          if (RANGE) begin
            st = S_R0; force_tr = 1'b1; tr_force = 6'd0; lo0 = VLO / 2; hi0 = VHI / 2; nh = NB - 5;
            -> ev_code_now;
          end else begin
            st = S_END; $display("OFFSET_COSIM end %0t", $time);
          end
        end
      end
      S_R0, S_RP, S_RM: begin
        if (wc >= WAIT) begin
          bisect_word(over);
          if (over) begin
            wc = 0;
            -> ev_code_now;
            if (st == S_R0)      begin st = S_RP; tr_force = 6'b011111; end
            else if (st == S_RP) begin st = S_RM; tr_force = 6'b111111; end
            else begin st = S_END; force_tr = 1'b0; $display("OFFSET_COSIM end %0t", $time); end
          end
        end
      end
      default: ;
    endcase
  end

  initial begin
    start = 1'b0; en = 1'b0;
    for (int k = 0; k < 5; k++) begin v[k] = 0; lo[k] = 0; hi[k] = 0; okl[k] = 1'b0; okh[k] = 1'b0; end
  end

  // ---- the output vector ----
  logic [5:0] t_er, t_ep, t_em, t_op, t_om;
  always_comb begin
    t_er = force_tr ? tr_force : tr_er;
    t_ep = force_tr ? tr_force : tr_ep;
    t_em = force_tr ? tr_force : tr_em;
    t_op = force_tr ? tr_force : tr_op;
    t_om = force_tr ? tr_force : tr_om;
  end
  logic [NB-1:0] vt0, vt1, vt2, vt3, vt4;
  assign vt0 = NB'(v[0]);
  assign vt1 = NB'(v[1]);
  assign vt2 = NB'(v[2]);
  assign vt3 = NB'(v[3]);
  assign vt4 = NB'(v[4]);
  assign yc0 = {t_op, t_em, t_ep, t_er, po};
  assign yc1 = {win_s | win_c1 | win_c2, cko, cke, t_om};
  assign yv0 = {vt1, vt0};
  assign yv1 = {vt3, vt2};
  assign yv2 = vt4;
endmodule
