// seq — the sequencer of the plan, on wclk: cal -> adapt -> cal again at the adapted CTLE code (DR4) ->
// adapt -> check -> ready, each step with a time-out, a bounded retry count and a safe state.
//
// Review items kept here:
//  - DR4: the second calibration runs at the adapted CTLE code (the CTLE code is never touched here).
//  - DR8: nothing here resets or stops a clock; CTRL.run = 0 (the soft restart) returns this block to IDLE.
//  - DR9: the check needs checker lock and a bounded error count; retries are bounded; SAFE on failure.
//  - second review, case 1: adaptation is gated by loss of signal only, never by checker lock; lock is
//    required only in CHECK, after convergence.
//  - second review, case 3: the far end is asked for PRBS7 (req_prbs) before each adapt step, as it is
//    asked to go idle (req_idle) before each calibration; each request ends on CTRL.ack.
//  - second review, case 4: cal = 1 during CAL; the top forces the h2 output to 0 from it.
//
// Every step but IDLE, READY and SAFE counts words from its start (timer); when the step has not ended by
// the word that brings the count to its time-out register, the step's sticky status bit is set and the step
// restarts (adapt counters keep their values; a check clears the checker's counters again), at most
// max_retries times for that step; one more failure goes to SAFE, naming the step in fail_state.
// A failed check (more than check_errs errors) counts like a time-out of CHECK and sets to_check. A calibration
// stopped on a live line (offset_cal's live pulse, DR21) counts like a time-out of CAL and sets live_seen.
// The codes at a step's end: avg marks the adapt step's last 2^avg_log2 words without loss of signal (a word
// whose count of such words before it, good, is at least adapt_len - 2^avg_log2: a compare of two registers),
// fin the word after a step that ended by adapt_len (adapt sets its counters to the means there); with
// adapt_len < 2^avg_log2 there is no fin.
// Port outputs (cal, run, fin, requests, ready, failed) are flops loaded from the next state, so none glitches;
// avg is decoded from the state and good registers.
module seq (
  input  logic        clk,          // wclk
  input  logic        rst_n,
  input  logic        ctrl_run,     // CTRL.run
  input  logic        ack,          // CTRL.ack written 1 (one-cycle pulse)
  input  logic        los,
  input  logic        chk_locked,
  // bits / 32 is the number of words counted; the low five bits are always 0 (32 a word)
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] chk_bits,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [31:0] chk_errs,
  input  logic        cal_done,     // offset_cal's done pulse
  input  logic        cal_live,     // offset_cal's live pulse: the line was live during a test
  input  logic [23:0] to_req,
  input  logic [23:0] to_cal,
  input  logic [23:0] to_adapt,
  input  logic [23:0] to_check,
  input  logic [3:0]  max_retries,
  input  logic [19:0] adapt_len,
  input  logic [3:0]  avg_log2,     // ADGAIN[19:16]: the freeze's window, 2^avg_log2 words
  input  logic [23:0] check_words,
  input  logic [7:0]  check_errs,
  output logic [3:0]  state,        // STATUS.state
  output logic        load,         // adapt: load the reset codes (run 0 -> 1); also clears sticky flags
  output logic        cal_start,    // offset_cal: start from the first step
  output logic        chk_clr,      // prbs7_chk: clear bits and errors (first word of CHECK)
  output logic        cal,          // a calibration runs
  output logic        adapt_run,    // adapt: run
  output logic        adapt_avg,    // adapt: this word is one of the step's last 2^avg_log2
  output logic        adapt_fin,    // adapt: the step ended at the word before; take the means
  output logic        req_idle,
  output logic        req_prbs,
  output logic        ready,
  output logic        failed,
  output logic [3:0]  fail_state,   // STATUS.fail_state
  output logic        to_req_seen,  // STATUS[19:16], sticky until run 0 -> 1
  output logic        to_cal_seen,
  output logic        to_adapt_seen,
  output logic        to_check_seen,
  output logic        live_seen,    // STATUS[23]: a calibration stopped on a live line, sticky until run 0 -> 1
  output logic [3:0]  retries       // retries used in the current step
);
  import rx_pkg::*;

  logic [23:0] timer;       // words since the step (or its retry) started
  logic [19:0] good;        // ADAPT: words without loss of signal since the step started

  function automatic logic is_cal(input logic [3:0] s);
    return (s == ST_CAL1) || (s == ST_CAL2);
  endfunction
  function automatic logic is_adapt(input logic [3:0] s);
    return (s == ST_ADAPT1) || (s == ST_ADAPT2);
  endfunction

  logic [3:0]  state_n, retries_n, fail_state_n;
  logic [23:0] timer_n, to_now;
  logic [19:0] good_n;
  logic        tmo, step_fail, pass, check_bad;
  logic        set_to_req, set_to_cal, set_to_adapt, set_to_check, set_live;
  logic [26:0] words_checked;
  logic [20:0] win;         // 2^avg_log2
  logic [19:0] thr_q;       // adapt_len - 2^avg_log2, 0 where negative (a register: one word behind a write)
  logic        full_q;      // adapt_len >= 2^avg_log2
  logic        fin_n, adapt_done;

  always_comb begin
    state_n      = state;
    retries_n    = retries;
    fail_state_n = fail_state;
    timer_n      = timer + 24'd1;
    good_n       = good + ((is_adapt(state) && !los) ? 20'd1 : 20'd0);
    load         = 1'b0;
    cal_start    = 1'b0;
    set_to_req = 1'b0; set_to_cal = 1'b0; set_to_adapt = 1'b0; set_to_check = 1'b0; set_live = 1'b0;

    case (state)
      ST_REQ_IDLE1, ST_REQ_IDLE2, ST_REQ_PRBS1, ST_REQ_PRBS2: to_now = to_req;
      ST_CAL1, ST_CAL2:                                       to_now = to_cal;
      ST_ADAPT1, ST_ADAPT2:                                   to_now = to_adapt;
      default:                                                to_now = to_check;
    endcase
    tmo = ({1'b0, timer} + 25'd1) >= {1'b0, to_now};   // this word is the to_now-th of the step

    // CHECK: the counters were cleared on the step's first word (timer = 0), so judge from the second on.
    words_checked = chk_bits[31:5];
    check_bad = (timer != 24'd0) && (chk_errs > 32'(check_errs));
    pass      = (timer != 24'd0) && chk_locked && (words_checked >= 27'(check_words)) &&
                (chk_errs <= 32'(check_errs));
    step_fail = 1'b0;
    adapt_done = 1'b0;

    case (state)
      ST_IDLE: begin
        if (ctrl_run) begin
          load    = 1'b1;                 // adapt counters from the reset codes; sticky flags cleared
          state_n = ST_REQ_IDLE1;
        end
      end
      ST_REQ_IDLE1, ST_REQ_IDLE2: begin
        if (ack) state_n = (state == ST_REQ_IDLE1) ? ST_CAL1 : ST_CAL2;
        else if (tmo) begin step_fail = 1'b1; set_to_req = 1'b1; end
      end
      ST_CAL1, ST_CAL2: begin
        if (cal_live) begin step_fail = 1'b1; set_live = 1'b1; end
        else if (cal_done) state_n = (state == ST_CAL1) ? ST_REQ_PRBS1 : ST_REQ_PRBS2;
        else if (tmo) begin step_fail = 1'b1; set_to_cal = 1'b1; end
      end
      ST_REQ_PRBS1, ST_REQ_PRBS2: begin
        if (ack) state_n = (state == ST_REQ_PRBS1) ? ST_ADAPT1 : ST_ADAPT2;
        else if (tmo) begin step_fail = 1'b1; set_to_req = 1'b1; end
      end
      ST_ADAPT1, ST_ADAPT2: begin
        if (good_n >= adapt_len) begin
          state_n    = (state == ST_ADAPT1) ? ST_REQ_IDLE2 : ST_CHECK;
          adapt_done = 1'b1;
        end else if (tmo) begin step_fail = 1'b1; set_to_adapt = 1'b1; end
      end
      ST_CHECK: begin
        if (pass) state_n = ST_READY;
        else if (check_bad || tmo) begin step_fail = 1'b1; set_to_check = 1'b1; end
      end
      ST_READY: ;                           // codes held; the checker keeps counting
      ST_SAFE:  ;                           // only CTRL.run = 0 leaves
      default:  state_n = ST_SAFE;          // an unused code is a failure, never a silent state
    endcase

    if (state_n != state) begin
      // a new step starts: its own timer, retry count and adapt word count
      timer_n   = '0;
      good_n    = '0;
      retries_n = '0;
      if (is_cal(state_n)) cal_start = 1'b1;
    end else if (step_fail) begin
      if (retries >= max_retries) begin
        state_n      = ST_SAFE;
        fail_state_n = state;
      end else begin
        // retry the step from its start
        retries_n = retries + 4'd1;
        timer_n   = '0;
        good_n    = '0;
        if (is_cal(state)) cal_start = 1'b1;
      end
    end

    if (load) fail_state_n = '0;

    // CTRL.run = 0 in any state: back to IDLE, codes held, cal, requests and adaptation off.
    if (!ctrl_run) begin
      state_n   = ST_IDLE;
      timer_n   = '0;
      good_n    = '0;
      retries_n = '0;
      cal_start = 1'b0;
      set_to_req = 1'b0; set_to_cal = 1'b0; set_to_adapt = 1'b0; set_to_check = 1'b0; set_live = 1'b0;
    end

    // the step's end, as state_n has it
    fin_n = ctrl_run && adapt_done && full_q;
  end

  // The freeze's window: this word is one of the step's last 2^avg_log2 without loss of signal.
  assign win       = 21'd1 << avg_log2;
  assign adapt_avg = is_adapt(state) && (good >= thr_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      thr_q  <= '0;
      full_q <= 1'b0;
    end else begin
      full_q <= {1'b0, adapt_len} >= win;
      thr_q  <= ({1'b0, adapt_len} >= win) ? 20'({1'b0, adapt_len} - win) : 20'd0;
    end
  end

  // The first word of CHECK (and of each retry of it) clears the checker's counters.
  assign chk_clr = (state == ST_CHECK) && (timer == 24'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= ST_IDLE;
      timer      <= '0;
      good       <= '0;
      retries    <= '0;
      fail_state <= '0;
      to_req_seen <= 1'b0; to_cal_seen <= 1'b0; to_adapt_seen <= 1'b0; to_check_seen <= 1'b0;
      live_seen <= 1'b0;
      cal <= 1'b0; adapt_run <= 1'b0; adapt_fin <= 1'b0; req_idle <= 1'b0; req_prbs <= 1'b0; ready <= 1'b0; failed <= 1'b0;
    end else begin
      state      <= state_n;
      timer      <= timer_n;
      good       <= good_n;
      retries    <= retries_n;
      fail_state <= fail_state_n;
      if (load) begin
        to_req_seen <= 1'b0; to_cal_seen <= 1'b0; to_adapt_seen <= 1'b0; to_check_seen <= 1'b0;
        live_seen <= 1'b0;
      end else begin
        if (set_to_req)   to_req_seen   <= 1'b1;
        if (set_to_cal)   to_cal_seen   <= 1'b1;
        if (set_to_adapt) to_adapt_seen <= 1'b1;
        if (set_to_check) to_check_seen <= 1'b1;
        if (set_live)     live_seen     <= 1'b1;
      end
      cal       <= is_cal(state_n);
      adapt_run <= is_adapt(state_n);
      adapt_fin <= fin_n;
      req_idle  <= (state_n == ST_REQ_IDLE1) || (state_n == ST_REQ_IDLE2);
      req_prbs  <= (state_n == ST_REQ_PRBS1) || (state_n == ST_REQ_PRBS2);
      ready     <= (state_n == ST_READY);
      failed    <= (state_n == ST_SAFE);
    end
  end

endmodule
