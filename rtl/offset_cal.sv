// offset_cal — the SAR offset calibration, on wclk, run by the sequencer with cal = 1 and the far end idle.
//
// Order (DR14, DR18): the summer's path-offset DAC po first (M = 6 magnitude bits), then the trims of the
// error slicer, even +h1, even -h1, odd +h1, odd -h1 (M = 5 each), then the same five slicers' threshold
// offsets on their own threshold DACs (M = 3 each: +-7 codes). Every code restarts from 0 at start. A
// speculative slicer is seen through its mux by parking the other phase's pair of thresholds (architecture,
// "Logic"): -127 makes the other phase decide 1 so the mux selects +h1, +127 makes it decide 0 (-h1).
//   step        observed samples a word                   thresholds (all others 0)
//   path        each slicer in turn, as in its own step   as in that slicer's own step
//   er, ter     err[15:0] (16)                            ter: th_er = the code under test
//   ep/em, tep/tem  the even bits data[2i+1] (16)         th_op = th_om = -127 / +127; tep/tem: th_ep/th_em
//                                                         = the code under test
//   op/om, top/tom  the odd bits data[2i] (16)            th_ep = th_em = -127 / +127; top/tom likewise
// The path step pools the five slicers, each seen alone: a path test is five sub-windows (er, ep, em, op, om,
// each with the parking of its own step, each with its own wait and count), and high = 2*ones > samples over
// all five. The path code so settles where most of the five read 1 and most read 0: at the median of their
// offsets (with the path's), which one slicer out of its trim's reach cannot drag along. Reading the data bits
// with every threshold at 0 would not do: through the muxes, whose selects are the other phase's decisions, a
// phase whose two slicers' offsets differ latches or toggles over that difference (seen in the logic bench,
// case cal_offsets); nor would the error slicer alone, whose own offset would then land in every other trim.
// A test: set the code, wait cal_wait words (the trim's mid-point settles, DR15; the wait also covers the
// words already in flight through deser, captured under the old code), then count the ones over cal_avg
// words; high = 2*ones > samples. Each trim or threshold test takes exactly cal_wait + cal_avg words, each
// path test five times that.
// SAR of a sign-and-magnitude value: test 0, sign = high ? + : -; then for each bit b from M-1 down to 0,
// test sign*(mag | 2^b) and keep the bit when high = (sign is +). The rule for every code: if the slicer
// reads 1 too often, the value goes up. A path or trim code is sign*mag (magnitude 0 has sign bit 0); a
// magnitude of 2^M - 1 sets that code's saturation flag (sticky until flag_clr).
// A threshold offset is held on a known side of its slicer's 50 % point (doc/logic.md, "Threshold offsets"):
// er, ep, op the largest code that reads 1 (sign + : mag; sign - : -(mag + 1)), em, om the smallest code
// that reads 0 (sign + : mag + 1; sign - : -mag), cut to +-7; so the error slicer's remainder cancels in
// each speculative threshold to within one code. A magnitude of 7 sets the offset's saturation flag.
// The code under test is written into its own output register at the start of each test, so the lane sees
// each code from one flop and the found codes stay held after done (and after an abort).
// Loss of signal during each test (DR21): a slicer that the test does not observe is held at a detection level
// of +-det_lvl codes, the sign alternating from one window to the next (path: sub-windows ep, op at +, em, om at
// -; other steps: + on even tests, - on odd ones), and the within-phase transitions of its 16 samples a word
// are counted over the window's counted words. The detector: the error slicer (th_er) in every window that
// observes a data slicer; the even bits in er's trim and threshold steps, the odd pair parked at -127 so that
// the even mux selects ep, and th_ep at the level (the path step's er sub-window has none). A word is live
// with at least los_min (and at least one) transitions; los_words live words in a row within one window set
// that sign's flag; both flags set within one code (within one test in the path step) stop the calibration:
// the live pulse, codes held. On an idle line a slicer can toggle at only one of two levels 2 det_lvl codes
// apart, whatever its offset, so only a line live at both levels stops it.
module offset_cal (
  input  logic              clk,        // wclk
  input  logic              rst_n,
  input  logic              start,      // restart the calibration from its first step (every code to 0)
  input  logic              en,         // the sequencer is in a CAL step; 0 stops it, codes held
  input  logic              flag_clr,   // clears the saturation flags and the threshold offsets (run 0 -> 1)
  input  logic [31:0]       data,
  input  logic [15:0]       err,
  input  logic [7:0]        cal_wait,   // CALCFG[7:0], >= 1
  input  logic [7:0]        cal_avg,    // CALCFG[15:8], >= 1
  input  logic [5:0]        los_min,    // LOSCFG[5:0]: transitions that make a word live
  input  logic [7:0]        los_words,  // LOSCFG[15:8]: live words in a row, >= 1
  input  logic [6:0]        det_lvl,    // LOSCFG[22:16]: the detection level, codes, >= 1
  output logic              done,       // one-cycle pulse after the last code is found
  output logic              live,       // one-cycle pulse: stopped on a live line, codes held
  output logic [6:0]        po,         // path offset, [6] the sign
  output logic [5:0]        tr_er, tr_ep, tr_em, tr_op, tr_om,   // trims, [5] the sign
  output logic [3:0]        tho_er, tho_ep, tho_em, tho_op, tho_om,   // threshold offsets, [3] the sign
  output logic signed [7:0] th_ep, th_em, th_op, th_om, th_er,   // thresholds while calibrating
  output logic [5:0]        sat,        // [0] path [1] er [2] ep [3] em [4] op [5] om
  output logic [4:0]        tsat        // threshold offsets: [0] er [1] ep [2] em [3] op [4] om
);
  import rx_pkg::*;

  logic        busy;
  logic [3:0]  step;     // CAL_PATH .. CAL_TOM
  logic [2:0]  ti;       // test within the code: 0 the sign test, then t tests bit M - t
  logic        sgn;      // 1 = negative
  logic [5:0]  mag;      // magnitude found so far
  logic [8:0]  wcnt;     // words of this test (or path sub-window) so far
  logic [2:0]  sub;      // path step: the sub-window, 0..4 = er, ep, em, op, om
  logic [14:0] ones;     // ones counted in this test (<= 5 * 255 * 16)
  logic [3:0]  obs;      // the slicer observed now (CAL_ER .. CAL_OM)
  logic        thr;      // a threshold-offset step
  logic [7:0]  lrun;     // live words in a row in this window
  logic        live_p, live_m;   // a live run seen at +det_lvl / -det_lvl in this code (path: this test)

  // ---- this word's observed ones and the test's sample count ----
  // popcount of 16 bits as a balanced tree
  function automatic logic [5:0] pop16(input logic [15:0] m);
    logic [1:0] l1 [8];
    logic [2:0] l2 [4];
    logic [3:0] l3 [2];
    for (int j = 0; j < 8; j++) l1[j] = {1'b0, m[2*j]} + {1'b0, m[2*j+1]};
    for (int j = 0; j < 4; j++) l2[j] = {1'b0, l1[2*j]} + {1'b0, l1[2*j+1]};
    for (int j = 0; j < 2; j++) l3[j] = {1'b0, l2[2*j]} + {1'b0, l2[2*j+1]};
    return {2'b0, l3[0]} + {2'b0, l3[1]};
  endfunction
  logic [15:0] ev, od;
  logic [5:0]  ones_e, ones_ev, ones_od;
  logic [5:0]  ones_w;
  logic        obs_er, obs_ev;   // the observed slicer is the error slicer / an even one (from step and sub)
  logic        obs_er_q, obs_ev_q;   // the same a word late: a test's first word never counts (cal_wait >= 1)
  /* verilator lint_off UNUSEDSIGNAL */   // samples[0]: 0 (cal_avg * 16 or * 80), and high reads samples[14:1]
  logic [14:0] samples;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [2:0]  m_bits;
  always_comb begin
    thr = (step >= CAL_TER);
    obs = (step == CAL_PATH) ? (CAL_ER + {1'b0, sub}) : thr ? (step - (CAL_TER - CAL_ER)) : step;
    for (int i = 0; i < 16; i++) begin
      ev[i] = data[2*i+1];
      od[i] = data[2*i];
    end
    ones_e  = pop16(err);
    ones_ev = pop16(ev);
    ones_od = pop16(od);
    // obs's group decoded straight from step and sub, so that no adder stands before the count's select
    obs_er = ((step == CAL_PATH) && (sub == 3'd0)) || (step == CAL_ER) || (step == CAL_TER);
    obs_ev = ((step == CAL_PATH) && ((sub == 3'd1) || (sub == 3'd2))) ||
             (step == CAL_EP) || (step == CAL_EM) || (step == CAL_TEP) || (step == CAL_TEM);
    ones_w = obs_er_q ? ones_e : obs_ev_q ? ones_ev : ones_od;
    samples = (step == CAL_PATH) ? (15'(cal_avg) * 15'd80) : (15'(cal_avg) * 15'd16);
    m_bits  = (step == CAL_PATH) ? 3'd6 : thr ? 3'd3 : 3'd5;
  end

  // The count's select from a register: step and sub change only at a test's (or a path sub-window's) start,
  // whose first word is a wait word (the register block keeps cal_wait >= 1), so the select a word late is the
  // same in every counted word; it keeps step's decoder off the count's path.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      obs_er_q <= 1'b0;
      obs_ev_q <= 1'b0;
    end else begin
      obs_er_q <= obs_er;
      obs_ev_q <= obs_ev;
    end
  end

  // ---- the end of a test and the SAR decision ----
  logic        counting, last, high, keep;
  logic [14:0] ones_tot;
  logic [5:0]  ones_lo;      // ones[4:0] + this word's count: bit 5 carries into ones[14:5]
  logic signed [10:0] d_hi;  // ones[14:5] - samples[14:6]: the count's upper part against the samples', beside the count
  logic signed [6:0]  t_lo;  // samples[5:1] - ones[4:0]: the low part's threshold for this word's count
  logic signed [6:0]  w_in;  // this word's counted ones (0 in a wait word)
  logic        sub_end;      // the end of a path sub-window that is not the test's last
  logic        sgn_n;
  logic [5:0]  mag_n, trial_n;
  logic        code_end, cal_end;
  logic [2:0]  bit_n;        // the bit the next test tries
  logic [6:0]  code_next;    // the next code written for the current step (sign at [6]; trims use [5:0])
  logic        below;        // er, ep, op: a threshold offset held on the side that reads 1
  logic [3:0]  t_held;       // a threshold offset as held at the step's end (sign at [3])
  always_comb begin
    counting = {1'b0, wcnt} >= 10'(cal_wait);
    last     = ({1'b0, wcnt} + 10'd1) >= (10'(cal_wait) + 10'(cal_avg));
    sub_end  = (step == CAL_PATH) && (sub != 3'd4);
    ones_lo  = {1'b0, ones[4:0]} + (counting ? ones_w : 6'd0);      // ones_w <= 16
    ones_tot = {ones_lo[5] ? (ones[14:5] + 10'd1) : ones[14:5], ones_lo[4:0]};
    // high = 2 * ones_tot > samples, decided without the sum: 2 * ones_tot - samples = 64 * d_hi + x with
    // x = 2 * (ones[4:0] + w_in) - samples[5:0] in -63 .. 94, so it is > 0 when d_hi >= 1, or d_hi = 0 and x > 0,
    // or d_hi = -1 and x > 64; and x > 0 <=> w_in > t_lo, x > 64 <=> w_in > t_lo + 32. d_hi and t_lo come from
    // registers only, beside this word's count.
    d_hi     = 11'({1'b0, ones[14:5]}) - 11'({1'b0, samples[14:6]});
    t_lo     = 7'({2'b0, samples[5:1]}) - 7'({2'b0, ones[4:0]});
    w_in     = counting ? 7'({1'b0, ones_w}) : 7'sd0;
    high     = (!d_hi[10] && (d_hi != 11'sd0)) || ((d_hi == 11'sd0) && (w_in > t_lo)) ||
               ((d_hi == -11'sd1) && (w_in > t_lo + 7'sd32));
    keep     = 1'b0;
    if (ti == 3'd0) begin
      sgn_n = ~high;                              // reads 1 too often: the value goes up (+)
      mag_n = '0;
    end else begin
      sgn_n = sgn;
      keep  = (high == ~sgn);                     // still on the same side: keep the bit
      mag_n = keep ? (mag | (6'd1 << (m_bits - ti))) : mag;
    end
    code_end = (ti == m_bits);
    cal_end  = code_end && (step == CAL_TOM);
    bit_n    = m_bits - ti - 3'd1;                // valid when not code_end
    trial_n  = mag_n | (6'd1 << bit_n);
    if (code_end) code_next = {sgn_n & (mag_n != 6'd0), mag_n};
    else          code_next = {sgn_n, trial_n};
    // the held threshold offset: one code further on the sign's side where the side asks for it (cut at 7)
    below = (obs == CAL_ER) || (obs == CAL_EP) || (obs == CAL_OP);
    if (below && sgn_n)         t_held = {1'b1, (mag_n[2:0] == 3'd7) ? 3'd7 : mag_n[2:0] + 3'd1};
    else if (!below && !sgn_n)  t_held = {1'b0, (mag_n[2:0] == 3'd7) ? 3'd7 : mag_n[2:0] + 3'd1};
    else                        t_held = {sgn_n & (mag_n[2:0] != 3'd0), mag_n[2:0]};
  end

  // ---- loss of signal: the detector's within-phase transitions ----
  logic        det_on, det_neg, det_even, word_live, live_now;
  logic [15:0] det_s;
  logic [4:0]  det_tr;
  logic [7:0]  lrun_n;
  logic        live_p_n, live_m_n;
  always_comb begin
    det_on   = !((step == CAL_PATH) && (sub == 3'd0));
    det_neg  = (step == CAL_PATH) ? !sub[0] : ti[0];
    det_even = (obs == CAL_ER);
    for (int i = 0; i < 16; i++) det_s[i] = obs_er_q ? data[2*i+1] : err[i];   // read only in counted words
    det_tr = '0;
    for (int i = 1; i < 16; i++) det_tr = det_tr + 5'(det_s[i] ^ det_s[i-1]);
    word_live = (det_tr != 5'd0) && ({1'b0, det_tr} >= los_min);
    lrun_n    = !counting ? lrun : word_live ? ((lrun == 8'hFF) ? lrun : lrun + 8'd1) : 8'd0;
    live_p_n  = live_p | (det_on && !det_neg && lrun_n >= los_words);
    live_m_n  = live_m | (det_on &&  det_neg && lrun_n >= los_words);
    live_now  = live_p_n && live_m_n;
  end

  // Write a code into the step's own register (the path code has a 6-bit magnitude, a trim 5 bits, a
  // threshold offset 3 bits).
  task automatic put_code(input logic [3:0] st, input logic [6:0] c);
    case (st)
      CAL_PATH: po    <= c;
      CAL_ER:   tr_er <= {c[6], c[4:0]};
      CAL_EP:   tr_ep <= {c[6], c[4:0]};
      CAL_EM:   tr_em <= {c[6], c[4:0]};
      CAL_OP:   tr_op <= {c[6], c[4:0]};
      CAL_OM:   tr_om <= {c[6], c[4:0]};
      CAL_TER:  tho_er <= {c[6], c[2:0]};
      CAL_TEP:  tho_ep <= {c[6], c[2:0]};
      CAL_TEM:  tho_em <= {c[6], c[2:0]};
      CAL_TOP:  tho_op <= {c[6], c[2:0]};
      default:  tho_om <= {c[6], c[2:0]};
    endcase
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0; step <= CAL_PATH; ti <= '0; sgn <= 1'b0; mag <= '0; wcnt <= '0; ones <= '0;
      sub <= '0;
      done <= 1'b0;
      live <= 1'b0; lrun <= '0; live_p <= 1'b0; live_m <= 1'b0;
      po <= '0; tr_er <= '0; tr_ep <= '0; tr_em <= '0; tr_op <= '0; tr_om <= '0;
      tho_er <= '0; tho_ep <= '0; tho_em <= '0; tho_op <= '0; tho_om <= '0;
      sat <= '0; tsat <= '0;
    end else begin
      done <= 1'b0;
      live <= 1'b0;
      if (flag_clr) begin
        sat  <= '0;
        tsat <= '0;
        tho_er <= '0; tho_ep <= '0; tho_em <= '0; tho_op <= '0; tho_om <= '0;   // a new sequence: none yet
      end
      if (start) begin
        // every code from 0; the first test of the path step (value 0) starts now
        busy <= 1'b1; step <= CAL_PATH; ti <= '0; sgn <= 1'b0; mag <= '0; wcnt <= '0; ones <= '0;
        sub <= '0;
        lrun <= '0; live_p <= 1'b0; live_m <= 1'b0;
        po <= '0; tr_er <= '0; tr_ep <= '0; tr_em <= '0; tr_op <= '0; tr_om <= '0;
        tho_er <= '0; tho_ep <= '0; tho_em <= '0; tho_op <= '0; tho_om <= '0;
      end else if (!en) begin
        busy <= 1'b0;                              // stopped by the sequencer: codes held
      end else if (busy && live_now) begin
        busy <= 1'b0;                              // a live line: stop, codes held
        live <= 1'b1;
      end else if (busy) begin
        live_p <= live_p_n;
        live_m <= live_m_n;
        lrun   <= lrun_n;
        if (!last) begin
          wcnt <= wcnt + 9'd1;
          ones <= ones_tot;
        end else if (sub_end) begin
          wcnt <= '0;                              // the next slicer's sub-window: wait, then count on
          ones <= ones_tot;
          sub  <= sub + 3'd1;
          lrun <= '0;
        end else begin
          wcnt <= '0;
          ones <= '0;
          sub  <= '0;
          lrun <= '0;
          if (step == CAL_PATH || code_end) begin    // the detection flags: a test (path) or a code
            live_p <= 1'b0;
            live_m <= 1'b0;
          end
          if (code_end && thr) put_code(step, {t_held[3], 3'd0, t_held[2:0]});
          else                 put_code(step, code_next);
          if (code_end) begin
            if (thr) begin
              if (mag_n == 6'd7) tsat[3'(obs - CAL_ER)] <= 1'b1;                         // 2^3 - 1
            end else if (mag_n == ((step == CAL_PATH) ? 6'd63 : 6'd31)) sat[step[2:0]] <= 1'b1;   // 2^M - 1
            sgn <= 1'b0;
            mag <= '0;
            ti  <= '0;
            if (cal_end) begin
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              step <= step + 4'd1;                 // the next code's first test is 0: already 0
            end
          end else begin
            sgn <= sgn_n;
            mag <= mag_n;
            ti  <= ti + 3'd1;
          end
        end
      end
    end
  end

  // A threshold offset as a two's complement code (-7..7).
  function automatic logic signed [7:0] sm4(input logic [3:0] c);
    return c[3] ? -$signed({5'd0, c[2:0]}) : $signed({5'd0, c[2:0]});
  endfunction

  // Thresholds while calibrating: the slicer observed at 0 (in a threshold step at the code under test, from
  // its own register), the other phase parked (table above), the detector at the detection level.
  logic signed [7:0] lvl;
  assign lvl = det_neg ? -$signed({1'b0, det_lvl}) : $signed({1'b0, det_lvl});
  always_comb begin
    th_ep = 8'sd0; th_em = 8'sd0; th_op = 8'sd0; th_om = 8'sd0; th_er = 8'sd0;
    if (busy) begin
      case (obs)
        CAL_EP: begin th_op = -8'sd127; th_om = -8'sd127; end
        CAL_EM: begin th_op =  8'sd127; th_om =  8'sd127; end
        CAL_OP: begin th_ep = -8'sd127; th_em = -8'sd127; end
        CAL_OM: begin th_ep =  8'sd127; th_em =  8'sd127; end
        default: ;
      endcase
      if (det_on) begin
        if (det_even) begin th_op = -8'sd127; th_om = -8'sd127; th_ep = lvl; end
        else th_er = lvl;
      end
      if (thr) begin
        case (obs)
          CAL_ER:  th_er = sm4(tho_er);
          CAL_EP:  th_ep = sm4(tho_ep);
          CAL_EM:  th_em = sm4(tho_em);
          CAL_OP:  th_op = sm4(tho_op);
          default: th_om = sm4(tho_om);
        endcase
      end
    end
  end

endmodule
