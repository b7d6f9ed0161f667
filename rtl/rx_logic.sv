// rx_logic — the logic of the akitap lane: the top, with the lane's ports.
//
// deser makes the word clock (ck2g / 4, reset by rst_n only: DR8) and the 32-bit data and 16-bit error words;
// everything else runs on wclk: loss of signal, the PRBS7 checker (DR9), the SS-LMS adaptation core (DR3,
// DR13), the offset calibration (DR14, DR15), the sequencer (DR4, DR8, DR9; second review, cases 1 and 3)
// and the register block. This file connects them and chooses what reaches the lane:
//  - during a calibration (cal = 1) the thresholds come from offset_cal (0 or the code under test for the
//    slicer under test, the other phase parked at +-127, a detector of loss of signal at +-det_lvl: DR21);
//    otherwise each slicer's adapted code plus its own threshold offset (DR18): th_ep = h1 + o_ep,
//    th_em = -h1 + o_em, th_op = h1 + o_op, th_om = -h1 + o_om,
//    th_er = adapt's th_er + o_er, each cut to +-127; a cut sets that slicer's sticky flag (cleared by the
//    load of a new sequence); every adapted threshold reaches the lane from a register (a half word to the
//    DAC): the speculative ones take h1 + o at the end of each word (so the lane sees h1 a word late, as
//    adapt's th_er), th_er's (er_q) takes what adapt's th_er plus o_er will be after the edge;
//  - the h2 output is forced to code 0 while cal = 1 and adapt's h2 counter keeps its value, so h2 comes
//    back unchanged after the calibration (second review, case 4);
//  - the CTLE code always comes from adapt (DR4: the second calibration runs at the adapted code).
// adapt's avg and fin come from the sequencer (the codes at a step's end: their means over its last words).
// adapt's freeze is the loss-of-signal flag as it stands after the previous word (one word behind), its probe
// los_det's request for a detector pair; los_det counts the error slicer's hits in adapt's detector blocks
// (DR25), where th_er is a fixed level (+los_lvl or 1 - los_lvl) plus o_er, and adapt's schedule waits at
// its start through a calibration (hold = cal).
// rst_n: power-on reset, active low, asserted asynchronously and released synchronously to ck2g. wclk does
// not run while rst_n is low (the divider is held), so the wclk flops are reset by rst_n's asynchronous
// assertion alone: a simulation must give rst_n a falling edge (a signal that starts at 0 has none).
module rx_logic (
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [3:0]  de_i,
  input  logic [3:0]  do_i,
  input  logic [3:0]  er_i,
  output logic        wclk,
  // APB on wclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // codes to the lane
  output logic [3:0]  ctle,
  output logic [5:0]  h2_mag,
  output logic        h2_sgn,
  output logic [7:0]  th_ep,
  output logic [7:0]  th_em,
  output logic [7:0]  th_op,
  output logic [7:0]  th_om,
  output logic [7:0]  th_er,
  output logic [5:0]  tr_ep,
  output logic [5:0]  tr_em,
  output logic [5:0]  tr_op,
  output logic [5:0]  tr_om,
  output logic [5:0]  tr_er,
  output logic [6:0]  po,
  output logic        cal,
  // status
  output logic        req_idle,
  output logic        req_prbs,
  output logic        ready,
  output logic        failed,
  output logic        los,
  output logic        locked
);

  // ---- words ----
  logic [31:0] data;
  logic [15:0] err;

  deser u_deser (
    .ck2g, .rst_n, .de_i, .do_i, .er_i,
    .wclk, .data, .err
  );

  // ---- registers ----
  logic        ctrl_run, ack_p, clr_p;
  logic [23:0] to_req, to_cal, to_adapt, to_check;
  logic [3:0]  max_retries;
  logic [7:0]  cal_wait, cal_avg;
  logic [19:0] adapt_len;
  logic [3:0]  blk_log2, blank_words;
  logic [2:0]  sh_tap;
  logic [3:0]  sh_ct;
  logic [3:0]  avg_log2;
  logic [3:0]  rc_ctle;
  logic signed [7:0] rc_h1, rc_h2;
  logic [7:0]  rc_dl;
  logic [5:0]  los_min;
  logic [7:0]  los_words;
  logic [6:0]  det_lvl, los_lvl;
  logic [23:0] check_words;
  logic [7:0]  check_errs;

  // ---- status ----
  logic [3:0]  state, fail_state, retries;
  logic        to_req_seen, to_cal_seen, to_adapt_seen, to_check_seen;
  logic        load, cal_start, chk_clr, adapt_run, adapt_avg, adapt_fin, cal_done, cal_live, live_seen;
  logic [31:0] chk_bits, chk_errs;
  logic [5:0]  sat;
  logic [4:0]  tsat;         // threshold offsets saturated: [0] er [1] ep [2] em [3] op [4] om
  logic [4:0]  cut;          // a threshold cut at +-127 after its offset: the same order
  logic        clamp_h1, clamp_dl, clamp_h2, clamp_ct;

  // ---- codes ----
  logic signed [7:0] a_h1, a_h2, a_th_er;
  logic              a_blk_nx, a_det_nx, a_det;
  logic              probe, dcnt, dneg, dstart, dend, jump;   // the detector pairs (adapt <-> los_det)
  logic [7:0]        a_dl;
  logic signed [7:0] c_th_ep, c_th_em, c_th_op, c_th_om, c_th_er;
  logic [3:0]        tho_er, tho_ep, tho_em, tho_op, tho_om;

  los_det u_los (
    .clk(wclk), .rst_n, .load, .data, .err, .dcnt, .dneg, .dstart, .dend, .jump, .los_min, .los_words,
    .los, .probe
  );

  prbs7_chk u_chk (
    .clk(wclk), .rst_n, .clear(chk_clr | clr_p), .data,
    .locked, .bits(chk_bits), .errors(chk_errs)
  );

  adapt u_adapt (
    .clk(wclk), .rst_n, .load, .run(adapt_run), .freeze(los), .probe, .hold(cal), .avg(adapt_avg), .fin(adapt_fin),
    .data, .err, .blk_log2, .blank_words, .sh_tap, .sh_ct, .rc_ctle, .rc_h1, .rc_dl, .rc_h2, .los_lvl, .avg_log2,
    .h1(a_h1), .dl(a_dl), .h2(a_h2), .ctle, .th_er(a_th_er), .blk_nx(a_blk_nx), .det(a_det), .det_nx(a_det_nx),
    .dcnt, .dneg, .dstart, .dend, .jump,
    .clamp_h1, .clamp_dl, .clamp_h2, .clamp_ct
  );

  offset_cal u_cal (
    .clk(wclk), .rst_n, .start(cal_start), .en(cal), .flag_clr(load), .data, .err,
    .cal_wait, .cal_avg, .los_min, .los_words, .det_lvl, .done(cal_done), .live(cal_live),
    .po, .tr_er, .tr_ep, .tr_em, .tr_op, .tr_om, .tho_er, .tho_ep, .tho_em, .tho_op, .tho_om,
    .th_ep(c_th_ep), .th_em(c_th_em), .th_op(c_th_op), .th_om(c_th_om), .th_er(c_th_er),
    .sat, .tsat
  );

  seq u_seq (
    .clk(wclk), .rst_n, .ctrl_run, .ack(ack_p), .los, .chk_locked(locked), .chk_bits, .chk_errs,
    .cal_done, .cal_live, .to_req, .to_cal, .to_adapt, .to_check, .max_retries, .adapt_len, .avg_log2,
    .check_words, .check_errs,
    .state, .load, .cal_start, .chk_clr, .cal, .adapt_run, .adapt_avg, .adapt_fin, .req_idle, .req_prbs, .ready, .failed,
    .fail_state, .to_req_seen, .to_cal_seen, .to_adapt_seen, .to_check_seen, .live_seen, .retries
  );

  // ---- what reaches the lane ----
  // Thresholds: offset_cal's during a calibration, else each slicer's adapted code plus its threshold offset
  // (h1 >= -127, so -h1 fits), cut to +-127 (-128 is never driven).
  function automatic logic signed [8:0] sm4(input logic [3:0] c);
    return c[3] ? -$signed({6'd0, c[2:0]}) : $signed({6'd0, c[2:0]});
  endfunction
  function automatic logic signed [7:0] cut127(input logic signed [8:0] x);
    return (x > 9'sd127) ? 8'sd127 : (x < -9'sd127) ? -8'sd127 : x[7:0];
  endfunction
  logic signed [8:0] s_ep, s_em, s_op, s_om, s_er;
  logic signed [7:0] er_q, er_p, er_m, er_dp, er_dm;   // th_er's port register and its next values (below)
  assign s_ep = 9'(a_h1) + sm4(tho_ep);
  assign s_em = sm4(tho_em) - 9'(a_h1);
  assign s_op = 9'(a_h1) + sm4(tho_op);
  assign s_om = sm4(tho_om) - 9'(a_h1);
  assign s_er = 9'(a_th_er) + sm4(tho_er);
  // The speculative thresholds reach the lane from registers that take them at the end of each word (from the
  // codes before that word's update), so each half word to its DAC holds only the calibration's select.
  logic signed [7:0] ep_q, em_q, op_q, om_q;
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      ep_q <= '0; em_q <= '0; op_q <= '0; om_q <= '0;
    end else begin
      ep_q <= cut127(s_ep); em_q <= cut127(s_em); op_q <= cut127(s_op); om_q <= cut127(s_om);
    end
  end
  assign th_ep = cal ? c_th_ep : ep_q;
  assign th_em = cal ? c_th_em : em_q;
  assign th_op = cal ? c_th_op : op_q;
  assign th_om = cal ? c_th_om : om_q;
  assign th_er = cal ? c_th_er : er_q;

  // er_q: cut127(adapt's th_er + o_er) one edge early. adapt's th_er takes h1 + dLev or h1 - dLev of the
  // codes now (blk_nx: the next word's block), each cut to +-127, or in a detector block (det_nx) the level
  // los_lvl or 1 - los_lvl (a load restarts the schedule at the first of these); the candidates take o_er
  // beside the block's select. A load also clears o_er (offset_cal's flag_clr), so it takes los_lvl alone.
  // o_er is read as it stands before the edge: it changes only in a calibration (cal = 1, where the lane
  // sees offset_cal's threshold) and at a load.
  function automatic logic signed [7:0] cut10(input logic signed [9:0] x);
    return (x > 10'sd127) ? 8'sd127 : (x < -10'sd127) ? -8'sd127 : x[7:0];
  endfunction
  always_comb begin
    er_p  = cut127(9'(cut10(10'(a_h1) + 10'({2'b0, a_dl}))) + sm4(tho_er));
    er_m  = cut127(9'(cut10(10'(a_h1) - 10'({2'b0, a_dl}))) + sm4(tho_er));
    er_dp = cut127(9'({2'b0, los_lvl}) + sm4(tho_er));
    er_dm = cut127(9'sd1 - 9'({2'b0, los_lvl}) + sm4(tho_er));
  end
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)        er_q <= '0;
    else if (load)     er_q <= $signed({1'b0, los_lvl});
    else if (a_det_nx) er_q <= a_blk_nx ? er_dm : er_dp;
    else               er_q <= a_blk_nx ? er_m : er_p;
  end

  // The cut flags: sticky while the adapted thresholds reach the lane, cleared by a sequence's load.
  logic [4:0] cut_now;
  assign cut_now = {s_om > 9'sd127 || s_om < -9'sd127, s_op > 9'sd127 || s_op < -9'sd127,
                    s_em > 9'sd127 || s_em < -9'sd127, s_ep > 9'sd127 || s_ep < -9'sd127,
                    s_er > 9'sd127 || s_er < -9'sd127};
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)    cut <= '0;
    else if (load) cut <= '0;
    else if (!cal) cut <= cut | cut_now;
  end

  // h2 (second review, case 4): THE one place where the h2 output is forced to code 0 during a
  // calibration. Only the output is forced; adapt's h2 counter keeps its value and returns after.
  logic signed [7:0] h2_out;
  assign h2_out = cal ? 8'sd0 : a_h2;

  // DR25: and in the detector blocks of an adapt step, so that the error slicer's input on an idle line is its
  // offset alone, whatever the decisions (a closed eye makes them wrong). The adaptation block after a pair
  // starts with blank words, which cover the tap's return.
  logic signed [7:0] h2_lane;
  assign h2_lane = (adapt_run && a_det) ? 8'sd0 : h2_out;

  // Sign and magnitude for the lane (DR13): h2_sgn = 1 inverts d(k-2) in h2_ser; 0 has sign bit 0.
  // adapt clamps h2 to -63..63, so the magnitude fits six bits and bits [7:6] of it are always 0.
  /* verilator lint_off UNUSEDSIGNAL */   // bits [7:6] are 0 by adapt's h2 clamp
  logic [7:0] h2_abs;
  /* verilator lint_on UNUSEDSIGNAL */
  assign h2_abs = h2_lane[7] ? 8'(-h2_lane) : 8'(h2_lane);
  assign h2_sgn = h2_lane[7];
  assign h2_mag = h2_abs[5:0];

  regs u_regs (
    .clk(wclk), .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ctrl_run, .ack_p, .clr_p, .to_req, .to_cal, .to_adapt, .to_check, .max_retries,
    .cal_wait, .cal_avg, .adapt_len, .blk_log2, .blank_words, .sh_tap, .sh_ct, .avg_log2,
    .rc_ctle, .rc_h1, .rc_dl, .rc_h2, .los_min, .los_words, .det_lvl, .los_lvl, .check_words, .check_errs,
    .st_state(state), .st_req_idle(req_idle), .st_req_prbs(req_prbs), .st_ready(ready),
    .st_failed(failed), .st_los(los), .st_locked(locked), .st_cal(cal), .st_fail_state(fail_state),
    .st_to({to_check_seen, to_adapt_seen, to_cal_seen, to_req_seen}), .st_live(live_seen), .st_retries(retries),
    .sat, .tsat, .cut, .clamp({clamp_ct, clamp_h2, clamp_dl, clamp_h1}),
    .code_ctle(ctle), .code_h1(a_h1), .code_dl(a_dl), .code_h2(a_h2),
    .chk_bits, .chk_errs, .po, .tr_er, .tr_ep, .tr_em, .tr_op, .tr_om,
    .tho_er, .tho_ep, .tho_em, .tho_op, .tho_om,
    .th_ep, .th_em, .th_op, .th_om, .th_er
  );

endmodule
