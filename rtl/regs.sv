// regs — the register block: APB-style, on wclk, 8-bit byte address, 32-bit data (the register map).
//
// pready is always 1 (no wait states). An access (psel & penable) to an address not in the map or not a
// multiple of 4 answers pslverr = 1, reads 0 and writes nothing; so does a write to a read-only register.
// Fields not listed read 0 and ignore writes. CTRL.ack and CTRL.clr are write-1 pulses: a write of 1 gives
// a one-cycle pulse on the next wclk cycle, and they read 0. A write to CTRL writes run as well (pwdata[0]):
// to acknowledge while running, write 0x3. Values out of a field's range are clamped when written
// (blk_log2 1..8, sh_tap 0..6, sh_ct 0..9, avg_log2 0..10, cal_wait and blank_words >= 3: the lane meets a code written at a
// word's edge settled from the third word after it on; cal_avg, los_words, det_lvl >= 1, reset codes: h1 -127..127,
// dLev 0..127 (the 8-bit field read unsigned), h2 -63..63); a read returns the stored, clamped value, as it
// stood at the end of the transfer's setup phase (prdata and pslverr come from registers taken there).
// CTRL.run = 0 is the soft restart: it returns the sequencer to IDLE and never touches the word clock (DR8).
module regs (
  input  logic              clk,        // wclk
  input  logic              rst_n,
  // APB
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  // configuration out
  output logic              ctrl_run,
  output logic              ack_p,      // CTRL.ack pulse
  output logic              clr_p,      // CTRL.clr pulse
  output logic [23:0]       to_req, to_cal, to_adapt, to_check,
  output logic [3:0]        max_retries,
  output logic [7:0]        cal_wait, cal_avg,
  output logic [19:0]       adapt_len,
  output logic [3:0]        blk_log2, blank_words,
  output logic [2:0]        sh_tap,
  output logic [3:0]        sh_ct,
  output logic [3:0]        avg_log2,   // ADGAIN[19:16]: the freeze's mean over 2^avg_log2 words, 0..10
  output logic [3:0]        rc_ctle,
  output logic signed [7:0] rc_h1,
  output logic [7:0]        rc_dl,
  output logic signed [7:0] rc_h2,
  output logic [5:0]        los_min,
  output logic [7:0]        los_words,
  output logic [6:0]        det_lvl,
  output logic [6:0]        los_lvl,    // LOSCFG[30:24]: the detector blocks' level (DR25), >= 1
  output logic [23:0]       check_words,
  output logic [7:0]        check_errs,
  // status in
  input  logic [3:0]        st_state,
  input  logic              st_req_idle, st_req_prbs, st_ready, st_failed, st_los, st_locked, st_cal,
  input  logic [3:0]        st_fail_state,
  input  logic [3:0]        st_to,          // {to_check, to_adapt, to_cal, to_req}
  input  logic              st_live,        // a calibration stopped on a live line (sticky)
  input  logic [3:0]        st_retries,
  input  logic [5:0]        sat,            // [0] path [1] er [2] ep [3] em [4] op [5] om
  input  logic [4:0]        tsat,           // threshold offsets saturated: [0] er [1] ep [2] em [3] op [4] om
  input  logic [4:0]        cut,            // thresholds cut at +-127: the same order
  input  logic [3:0]        clamp,          // [0] h1 [1] dl [2] h2 [3] ct
  input  logic [3:0]        code_ctle,
  input  logic signed [7:0] code_h1,
  input  logic [7:0]        code_dl,
  input  logic signed [7:0] code_h2,
  input  logic [31:0]       chk_bits, chk_errs,
  input  logic [6:0]        po,
  input  logic [5:0]        tr_er, tr_ep, tr_em, tr_op, tr_om,
  input  logic [3:0]        tho_er, tho_ep, tho_em, tho_op, tho_om,
  input  logic [7:0]        th_ep, th_em, th_op, th_om, th_er   // as driven to the lane
);
  import rx_pkg::*;

  localparam logic [7:0] A_ID       = 8'h00, A_CTRL   = 8'h04, A_STATUS  = 8'h08, A_FLAGS    = 8'h0C,
                         A_TO_REQ   = 8'h10, A_TO_CAL = 8'h14, A_TO_ADAPT = 8'h18, A_TO_CHECK = 8'h1C,
                         A_SEQCFG   = 8'h20, A_CALCFG = 8'h24, A_ADCFG   = 8'h28, A_ADGAIN   = 8'h2C,
                         A_RSTCODES = 8'h30, A_CODES  = 8'h34, A_LOSCFG  = 8'h38, A_CHKCFG   = 8'h3C,
                         A_CHK_BITS = 8'h40, A_CHK_ERRS = 8'h44, A_TRIM0 = 8'h48, A_TRIM1    = 8'h4C,
                         A_THRESH   = 8'h50, A_ERRTH  = 8'h54, A_THOFS   = 8'h58;

  // ---- address decode ----
  logic known, writable;
  always_comb begin
    known = 1'b1; writable = 1'b0;
    case (paddr)
      A_CTRL, A_TO_REQ, A_TO_CAL, A_TO_ADAPT, A_TO_CHECK, A_SEQCFG, A_CALCFG, A_ADCFG, A_ADGAIN,
      A_RSTCODES, A_LOSCFG, A_CHKCFG:                            writable = 1'b1;
      A_ID, A_STATUS, A_FLAGS, A_CODES, A_CHK_BITS, A_CHK_ERRS,
      A_TRIM0, A_TRIM1, A_THRESH, A_ERRTH, A_THOFS:              writable = 1'b0;
      default:                                                   known = 1'b0;   // includes unaligned
    endcase
  end

  logic access, bad, wr;
  logic bad_q;          // the transfer's address decoded at the end of its setup phase
  logic [31:0] rd_n;    // the addressed register's value
  logic [31:0] rd_q;    // taken at the end of a read's setup phase
  assign access  = psel && penable;
  assign bad     = !known || (pwrite && !writable);
  assign pslverr = access && bad_q;
  assign pready  = 1'b1;
  assign wr      = access && pwrite && !bad;

  // ---- clamps applied on write ----
  // the floors of the waits after a code change (doc/registers.md, doc/logic.md "The lane's latency")
  localparam logic [7:0] CAL_WAIT_MIN = 8'd3;
  localparam logic [3:0] BLANK_MIN    = 4'd3;
  logic [3:0]        w_blank;
  logic [3:0]        w_blk, w_sh_ct;
  logic [2:0]        w_sh_tap;
  logic [7:0]        w_cal_wait, w_cal_avg, w_los_words, w_rc_dl;
  logic [3:0]        w_avg;
  logic [6:0]        w_det_lvl, w_los_lvl;
  logic signed [7:0] w_rc_h1, w_rc_h2;
  always_comb begin
    w_blk       = (pwdata[23:20] == 4'd0) ? 4'd1 : (pwdata[23:20] > 4'd8) ? 4'd8 : pwdata[23:20];
    w_sh_tap    = (pwdata[2:0] > 3'd6) ? 3'd6 : pwdata[2:0];
    w_sh_ct     = (pwdata[11:8] > 4'd9) ? 4'd9 : pwdata[11:8];
    w_avg       = (pwdata[19:16] > 4'd10) ? 4'd10 : pwdata[19:16];
    w_cal_wait  = (pwdata[7:0] < CAL_WAIT_MIN) ? CAL_WAIT_MIN : pwdata[7:0];
    w_blank     = (pwdata[27:24] < BLANK_MIN) ? BLANK_MIN : pwdata[27:24];
    w_cal_avg   = (pwdata[15:8] == 8'd0) ? 8'd1 : pwdata[15:8];
    w_los_words = (pwdata[15:8] == 8'd0) ? 8'd1 : pwdata[15:8];
    w_det_lvl   = (pwdata[22:16] == 7'd0) ? 7'd1 : pwdata[22:16];
    w_los_lvl   = (pwdata[30:24] == 7'd0) ? 7'd1 : pwdata[30:24];
    w_rc_h1     = ($signed(pwdata[15:8]) < -8'sd127) ? -8'sd127 : $signed(pwdata[15:8]);
    w_rc_dl     = (pwdata[23:16] > 8'd127) ? 8'd127 : pwdata[23:16];
    w_rc_h2     = ($signed(pwdata[31:24]) < -8'sd63) ? -8'sd63 :
                  ($signed(pwdata[31:24]) >  8'sd63) ?  8'sd63 : $signed(pwdata[31:24]);
  end

  // ---- the writable registers ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_run    <= 1'b0;
      ack_p       <= 1'b0;
      clr_p       <= 1'b0;
      to_req      <= 24'hFF_FFFF;
      to_cal      <= 24'h00_4000;
      to_adapt    <= 24'h04_0000;
      to_check    <= 24'h00_1000;
      max_retries <= 4'd2;
      cal_wait    <= 8'h10;
      cal_avg     <= 8'h10;
      adapt_len   <= 20'h02000;
      blk_log2    <= 4'd4;
      blank_words <= 4'd3;
      sh_tap      <= 3'd0;
      sh_ct       <= 4'd1;     // the CTLE's vote: 2/512 of a code (doc/registers.md)
      avg_log2    <= 4'd10;    // the freeze's mean over 1,024 words
      rc_ctle     <= 4'd8;
      rc_h1       <= 8'sd0;
      rc_dl       <= 8'd40;    // 0x28
      rc_h2       <= 8'sd0;
      los_min     <= 6'd4;
      los_words   <= 8'd4;
      det_lvl     <= 7'd4;
      los_lvl     <= 7'd2;
      check_words <= 24'h00_0040;
      check_errs  <= 8'd0;
    end else begin
      ack_p <= 1'b0;
      clr_p <= 1'b0;
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            ctrl_run <= pwdata[0];
            ack_p    <= pwdata[1];
            clr_p    <= pwdata[2];
          end
          A_TO_REQ:   to_req   <= pwdata[23:0];
          A_TO_CAL:   to_cal   <= pwdata[23:0];
          A_TO_ADAPT: to_adapt <= pwdata[23:0];
          A_TO_CHECK: to_check <= pwdata[23:0];
          A_SEQCFG:   max_retries <= pwdata[3:0];
          A_CALCFG: begin
            cal_wait <= w_cal_wait;
            cal_avg  <= w_cal_avg;
          end
          A_ADCFG: begin
            adapt_len   <= pwdata[19:0];
            blk_log2    <= w_blk;
            blank_words <= w_blank;
          end
          A_ADGAIN: begin
            sh_tap <= w_sh_tap;
            sh_ct  <= w_sh_ct;
            avg_log2 <= w_avg;
          end
          A_RSTCODES: begin
            rc_ctle <= pwdata[3:0];
            rc_h1   <= w_rc_h1;
            rc_dl   <= w_rc_dl;
            rc_h2   <= w_rc_h2;
          end
          A_LOSCFG: begin
            los_min   <= pwdata[5:0];
            los_words <= w_los_words;
            det_lvl   <= w_det_lvl;
            los_lvl   <= w_los_lvl;
          end
          A_CHKCFG: begin
            check_words <= pwdata[23:0];
            check_errs  <= pwdata[31:24];
          end
          default: ;
        endcase
      end
    end
  end

  // ---- read data: the addressed value taken at the end of the setup phase (the host's 40 % of a word on each
  // side leaves no time for the decoder within the access phase); 0 for a bad address and outside a read ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rd_q  <= '0;
      bad_q <= 1'b0;
    end else if (psel && !penable) begin
      rd_q  <= rd_n;
      bad_q <= bad;
    end
  end
  assign prdata = (psel && !pwrite) ? rd_q : 32'd0;

  always_comb begin
    rd_n = '0;
    if (!pwrite) begin
      case (paddr)
        A_ID:       rd_n = REG_ID;
        A_CTRL:     rd_n = {31'd0, ctrl_run};                    // ack and clr read 0
        A_STATUS:   rd_n = {4'd0, st_retries, st_live, |cut, |clamp, |sat | |tsat, st_to, st_fail_state, 1'b0,
                              st_cal, st_locked, st_los, st_failed, st_ready, st_req_prbs, st_req_idle,
                              st_state};
        A_FLAGS:    rd_n = {3'd0, cut, 3'd0, tsat, 4'd0, clamp[3], clamp[2], clamp[1], clamp[0], 2'd0, sat};
        A_TO_REQ:   rd_n = {8'd0, to_req};
        A_TO_CAL:   rd_n = {8'd0, to_cal};
        A_TO_ADAPT: rd_n = {8'd0, to_adapt};
        A_TO_CHECK: rd_n = {8'd0, to_check};
        A_SEQCFG:   rd_n = {28'd0, max_retries};
        A_CALCFG:   rd_n = {16'd0, cal_avg, cal_wait};
        A_ADCFG:    rd_n = {4'd0, blank_words, blk_log2, adapt_len};
        A_ADGAIN:   rd_n = {12'd0, avg_log2, 4'd0, sh_ct, 5'd0, sh_tap};
        A_RSTCODES: rd_n = {rc_h2, rc_dl, rc_h1, 4'd0, rc_ctle};
        A_CODES:    rd_n = {code_h2, code_dl, code_h1, 4'd0, code_ctle};
        A_LOSCFG:   rd_n = {1'b0, los_lvl, 1'b0, det_lvl, los_words, 2'd0, los_min};
        A_CHKCFG:   rd_n = {check_errs, check_words};
        A_CHK_BITS: rd_n = chk_bits;
        A_CHK_ERRS: rd_n = chk_errs;
        A_TRIM0:    rd_n = {2'd0, tr_em, 2'd0, tr_ep, 2'd0, tr_er, 1'b0, po};
        A_TRIM1:    rd_n = {18'd0, tr_om, 2'd0, tr_op};
        A_THRESH:   rd_n = {th_om, th_op, th_em, th_ep};
        A_ERRTH:    rd_n = {24'd0, th_er};
        A_THOFS:    rd_n = {12'd0, tho_om, tho_op, tho_em, tho_ep, tho_er};
        default:    rd_n = '0;
      endcase
    end
  end

endmodule
