// tb_logic — the logic bench: rtl/rx_logic.sv against the behavioural lane (tb/lane_model.sv) or a pattern
// source, and rtl/adapt.sv against the model's adaptation core (model/adapt.py) through its vector files.
//
// One case a run, chosen by +case=NAME (tb/run_logic.py runs every case as a run of this one binary). Each
// case asserts through chk(); the run ends with
//     RESULT PASS checks=N        or        RESULT FAIL checks=N fails=M
// after one "FAIL: why" line for each failed check. A run that ends otherwise (a crash, the cycle limit of
// its case, no RESULT line) is a failed case for the runner. Limits are counts of ck2g cycles and words.
//
// Clocks: the lane's ck2g (2 GHz) runs from time 0 and never stops; wclk = ck2g / 4 comes from the logic.
// The bench drives the lane's demux outputs 50 ps after ck2g falls (lane_model) and APB between wclk edges.
`timescale 1ps/1ps
// Hierarchical names inside rtl/rx_logic.sv that the bench reads (deser's word, the sequencer's state).
`define DESER_DATA dut.u_deser.data
`define DESER_ERR  dut.u_deser.err
`define SEQ_STATE  dut.u_seq.state

module tb_logic;

  localparam int  CK2G_PS = 500;
  localparam int  WCLK_HALF_PS = 2 * CK2G_PS;
  // Register addresses (doc/registers.md).
  localparam logic [7:0] A_ID = 8'h00, A_CTRL = 8'h04, A_STATUS = 8'h08, A_FLAGS = 8'h0C, A_TO_REQ = 8'h10,
    A_TO_CAL = 8'h14, A_TO_ADAPT = 8'h18, A_TO_CHECK = 8'h1C, A_SEQCFG = 8'h20, A_CALCFG = 8'h24,
    A_ADCFG = 8'h28, A_ADGAIN = 8'h2C, A_RSTCODES = 8'h30, A_CODES = 8'h34, A_LOSCFG = 8'h38,
    A_CHKCFG = 8'h3C, A_CHK_BITS = 8'h40, A_CHK_ERRS = 8'h44, A_TRIM0 = 8'h48, A_TRIM1 = 8'h4C,
    A_THRESH = 8'h50, A_ERRTH = 8'h54, A_THOFS = 8'h58;
  // Sequencer states (doc/logic.md, "Sequencer").
  localparam int S_IDLE = 0, S_REQ_IDLE1 = 1, S_CAL1 = 2, S_REQ_PRBS1 = 3, S_ADAPT1 = 4, S_REQ_IDLE2 = 5,
    S_CAL2 = 6, S_REQ_PRBS2 = 7, S_ADAPT2 = 8, S_CHECK = 9, S_READY = 10, S_SAFE = 15;
  localparam logic [31:0] CTRL_RUN = 32'h1, CTRL_ACK = 32'h2, CTRL_CLR = 32'h4;

  // ---- the logic and its ports -----------------------------------------------------------------------------
  logic        rst_n = 1'b1;             // power-up: goes low at 1 ps (an event for the async resets)
  initial #1 rst_n = 1'b0;
  wire         ck2g;
  logic [3:0]  de_i, do_i, er_i;
  wire         wclk;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [3:0]  ctle;
  wire  [5:0]  h2_mag;
  wire         h2_sgn;
  wire  [7:0]  th_ep, th_em, th_op, th_om, th_er;
  wire  [5:0]  tr_ep, tr_em, tr_op, tr_om, tr_er;
  wire  [6:0]  po;
  wire         cal, req_idle, req_prbs, ready, failed, los, locked;

  rx_logic dut (
    .ck2g(ck2g), .rst_n(rst_n), .de_i(de_i), .do_i(do_i), .er_i(er_i), .wclk(wclk),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .pready(pready), .pslverr(pslverr),
    .ctle(ctle), .h2_mag(h2_mag), .h2_sgn(h2_sgn),
    .th_ep(th_ep), .th_em(th_em), .th_op(th_op), .th_om(th_om), .th_er(th_er),
    .tr_ep(tr_ep), .tr_em(tr_em), .tr_op(tr_op), .tr_om(tr_om), .tr_er(tr_er),
    .po(po), .cal(cal), .req_idle(req_idle), .req_prbs(req_prbs), .ready(ready), .failed(failed),
    .los(los), .locked(locked));

  // ---- the behavioural lane ------------------------------------------------------------------------------
  wire [3:0] l_de, l_do, l_er;
  lane_model lane (
    .ck2g(ck2g), .de(l_de), .do_q(l_do), .er(l_er), .ctle(ctle), .h2_mag(h2_mag), .h2_sgn(h2_sgn),
    .th_ep(th_ep), .th_em(th_em), .th_op(th_op), .th_om(th_om), .th_er(th_er),
    .tr_ep(tr_ep), .tr_em(tr_em), .tr_op(tr_op), .tr_om(tr_om), .tr_er(tr_er), .po(po), .cal(cal));

  // ---- the model's lane from a lane file (case model_lane; tb/lane_file.sv) --------------------------------
  wire [3:0] f_de, f_do, f_er;
  bit        use_file = 1'b0;
  lane_file lanef (
    .ck2g(ck2g), .rst_n(rst_n), .far_prbs(lane.far_prbs), .de(f_de), .do_q(f_do), .er(f_er), .ctle(ctle),
    .h2_mag(h2_mag), .h2_sgn(h2_sgn), .th_ep(th_ep), .th_em(th_em), .th_op(th_op), .th_om(th_om), .th_er(th_er),
    .tr_ep(tr_ep), .tr_em(tr_em), .tr_op(tr_op), .tr_om(tr_om), .tr_er(tr_er), .po(po), .cal(cal));

  // ---- the pattern source (cases on the word format and the checker) ------------------------------------
  // Drives the demux outputs directly, bit by bit in time order, 50 ps after ck2g falls, like the lane.
  localparam int PK_ZERO = 0, PK_ONE = 1, PK_ALT = 2, PK_PRBS = 3, PK_COUNT = 4;
  bit         use_pat = 1'b0;
  int         pat_kind = PK_ZERO;
  bit [6:0]   pat_prbs = 7'h7F;     // PRBS7 register, [0] the newest bit
  bit         pat_alt = 1'b0;
  longint     pcap = 0;             // index of the next capture the source drives
  longint     pbit = 0;             // index of the next bit (8 a capture, time order)
  longint     flip_at = -1;         // a bit index to flip (one bad bit)
  int         pre_zero_bits = 0;    // zeros sent before PRBS7 starts after a switch (a bit offset)
  longint     sw_cap = -1;          // a capture index where pat_kind becomes sw_kind
  int         sw_kind = PK_ZERO;
  bit [6:0]   sw_prbs = 7'h7F;
  longint     sw_wcnt = -1;         // wcnt when the switch capture was driven
  real        pinj_rate = 0.0;      // errors injected into the pattern
  bit [31:0]  pinj_state = 32'h2545_F491;
  longint     pinj_count = 0;
  logic [3:0] p_de = '0, p_do = '0, p_er = '0;

  assign de_i = use_pat ? p_de : use_file ? f_de : l_de;
  assign do_i = use_pat ? p_do : use_file ? f_do : l_do;
  assign er_i = use_pat ? p_er : use_file ? f_er : l_er;

  import tb_rand::xorshift32;

  function automatic bit pat_next_bit();
    bit b;
    case (pat_kind)
      PK_ONE:  b = 1'b1;
      PK_ALT:  begin b = pat_alt; pat_alt = ~pat_alt; end
      PK_PRBS: begin
        if (pre_zero_bits > 0) begin
          b = 1'b0;
          pre_zero_bits--;
        end else begin
          b = pat_prbs[5] ^ pat_prbs[6];
          pat_prbs = {pat_prbs[5:0], b};
        end
      end
      default: b = 1'b0;
    endcase
    if (pbit == flip_at) b = ~b;
    if (pinj_rate > 0.0) begin
      pinj_state = xorshift32(pinj_state);
      if ((real'(pinj_state) / 4294967296.0) < pinj_rate) begin
        b = ~b;
        pinj_count++;
      end
    end
    pbit++;
    return b;
  endfunction

  always @(negedge ck2g) begin
    logic [3:0] nde, ndo, ner;
    logic [11:0] n;
    if (pcap == sw_cap) begin
      pat_kind = sw_kind;
      pat_prbs = sw_prbs;
      sw_wcnt  = wcnt;
    end
    if (pat_kind == PK_COUNT) begin
      // capture n carries its own index: do = n[3:0], de = n[7:4], er = n[11:8]
      n = pcap[11:0];
      ndo = n[3:0];
      nde = n[7:4];
      ner = n[11:8];
      pbit += 8;
    end else begin
      for (int j = 0; j < 4; j++) begin
        ndo[j] = pat_next_bit();
        nde[j] = pat_next_bit();
      end
      ner = '0;
    end
    pcap++;
    #50;
    p_de <= nde;
    p_do <= ndo;
    p_er <= ner;
  end

  // ---- time base and monitors ----------------------------------------------------------------------------
  longint wcnt = 0;                 // wclk rising edges so far
  longint ck_cnt = 0;               // ck2g rising edges so far
  int     ck_since_w = 0;           // ck2g rising edges since the last wclk rising edge
  bit     wclk_seen = 1'b0;
  int     wclk_bad = 0;             // wclk periods that were not exactly four ck2g periods (or a stall)
  longint wclk_in_reset = 0;        // wclk rising edges while rst_n was low
  int     cal_h2_bad = 0;           // wclk cycles with cal = 1 and h2_mag != 0
  int     req_both = 0;             // wclk cycles with req_idle and req_prbs both 1
  int     lock_falls = 0;
  bit     locked_q = 1'b0;
  longint cal_cycles = 0;
  int     cal_episodes = 0;         // rising edges of cal
  bit     cal_q = 1'b0;
  int     cal_ctle_first [8];       // ctle at each calibration's first cycle
  bit     cal_ctle_moved [8];       // ctle changed during that calibration
  int     cal_h2_first [8];         // the adapted h2 (signed) just before each calibration
  int     after_cal_h2 [8];         // h2 (signed) just after each calibration
  int     po_restarts = 0;          // po going from a non-zero code to 0 while cal = 1 (a calibration restart)
  logic [6:0] po_q = '0;
  int     h2_now;

  always @(posedge ck2g) begin
    ck_cnt++;
    if (rst_n) begin
      ck_since_w++;
      if (wclk_seen && ck_since_w == 5) wclk_bad++;     // a stall: counted once
    end
  end

  function automatic int h2_signed(input logic [5:0] m, input logic s);
    return s ? -int'(m) : int'(m);
  endfunction

  always @(posedge wclk) begin
    wcnt++;
    if (!rst_n) wclk_in_reset++;
    else begin
      if (wclk_seen && ck_since_w != 4 && ck_since_w < 5) wclk_bad++;
      wclk_seen = 1'b1;
    end
    ck_since_w = 0;
    h2_now = h2_signed(h2_mag, h2_sgn);
    if (cal && h2_mag != 0) cal_h2_bad++;
    if (req_idle && req_prbs) req_both++;
    if (locked_q && !locked) lock_falls++;
    locked_q = locked;
    if (cal) begin
      cal_cycles++;
      if (!cal_q) begin
        if (cal_episodes < 8) cal_ctle_first[cal_episodes] = int'(ctle);
        cal_episodes++;
      end else if (cal_episodes <= 8 && int'(ctle) != cal_ctle_first[cal_episodes-1])
        cal_ctle_moved[cal_episodes-1] = 1'b1;
      if (po_q != 0 && po == 0) po_restarts++;
    end else if (cal_q && cal_episodes <= 8) after_cal_h2[cal_episodes-1] = h2_now;
    if (!cal && cal_episodes < 8) cal_h2_first[cal_episodes] = h2_now;   // the last value before a calibration
    cal_q = cal;
    po_q = po;
  end

  // ---- checks and the result ---------------------------------------------------------------------------
  string case_name = "";
  int    n_checks = 0, n_fails = 0;
  longint max_ck2g = 400000;

  task automatic chk(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_fails++;
      $display("FAIL: %s", what);
    end else
      $display("ok: %s", what);
  endtask

  task automatic info(input string what);
    $display("info: %s", what);
  endtask

  // th_er's port register (rx_logic's er_q) against what it stands for: outside a calibration the lane's
  // th_er is adapt's th_er plus the error slicer's threshold offset, cut to +-127, at every wclk edge.
  longint er_words = 0, er_bad = 0;
  function automatic int er_expect();
    int o, t;
    o = dut.tho_er[3] ? -int'(dut.tho_er[2:0]) : int'(dut.tho_er[2:0]);
    t = int'(dut.a_th_er) + o;
    return (t > 127) ? 127 : (t < -127) ? -127 : t;
  endfunction
  always @(posedge wclk) if (rst_n && !cal) begin
    er_words++;
    if (int'($signed(th_er)) != er_expect()) begin
      if (er_bad == 0)
        $display("info: th_er %0d where adapt's th_er %0d and o_er give %0d (word %0d)", $signed(th_er),
                 dut.a_th_er, er_expect(), wcnt);
      er_bad++;
    end
  end

  // The codes at an adapt step's end (doc/logic.md, "The codes at a step's end"), read apart from the sequencer's
  // counters: the codes as they stand in each word of an adapt step without loss of signal, the last 2^avg_log2
  // of them kept; a step that ends by adapt_len (the next word's state REQ_IDLE2 or CHECK) with adapt_len >=
  // 2^avg_log2 must leave, from the word after that one on, each code at the rounded mean (half up) of those
  // words, dLev within its clamp against that h1: adapt's sums at the step's end equal the words' sums, and each
  // counter holds its mean with half a code of fraction (dLev cut to the top of its clamp where the means pass it).
  int     fz_q [4][$];                 // h1, dl, h2, ctle of the step's words without loss of signal
  int     fz_state_q = 0;
  int     fz_due = 0;                  // 2: the step ended at the word before; 1: the means stand now
  int     fz_exp [4];
  int     fz_cnt [4];                  // the counters that the means give
  longint fz_steps = 0, fz_bad = 0;
  always @(posedge wclk) if (rst_n) begin
    int st, n, h1m, dlm;
    int now [4], cnt [4], acc [4], sums [4];
    real sum;
    st = int'(`SEQ_STATE);
    now = '{int'(dut.a_h1), int'(dut.a_dl), int'(dut.a_h2), int'(ctle)};
    cnt = '{int'(dut.u_adapt.c_h1), int'(dut.u_adapt.c_dl), int'(dut.u_adapt.c_h2), int'(dut.u_adapt.c_ct)};
    acc = '{int'(dut.u_adapt.a_h1), int'(dut.u_adapt.a_dl), int'(dut.u_adapt.a_h2), int'(dut.u_adapt.a_ct)};
    n = int'(dut.avg_log2);
    if (fz_due == 1) begin
      fz_steps++;
      if (now != fz_exp || cnt != fz_cnt) begin
        if (fz_bad == 0)
          $display("info: after a step's end (word %0d) the codes are %0d %0d %0d %0d (counters %0d %0d %0d %0d) where the means give %0d %0d %0d %0d (%0d %0d %0d %0d)",
                   wcnt, now[0], now[1], now[2], now[3], cnt[0], cnt[1], cnt[2], cnt[3], fz_exp[0], fz_exp[1],
                   fz_exp[2], fz_exp[3], fz_cnt[0], fz_cnt[1], fz_cnt[2], fz_cnt[3]);
        fz_bad++;
      end
    end
    if (fz_due > 0) fz_due--;
    if ((st == S_ADAPT1 || st == S_ADAPT2) && st != fz_state_q)
      foreach (fz_q[k]) fz_q[k].delete();
    if ((st == S_ADAPT1 || st == S_ADAPT2) && !los)
      foreach (fz_q[k]) begin
        fz_q[k].push_back(now[k]);
        if (fz_q[k].size() > (1 << n)) void'(fz_q[k].pop_front());
      end
    if ((fz_state_q == S_ADAPT1 && st == S_REQ_IDLE2) || (fz_state_q == S_ADAPT2 && st == S_CHECK))
      if (int'(dut.adapt_len) >= (1 << n) && fz_q[0].size() == (1 << n)) begin
        foreach (fz_q[k]) begin
          sum = 0.0;
          sums[k] = 0;
          foreach (fz_q[k][j]) begin
            sum += real'(fz_q[k][j]);
            sums[k] += fz_q[k][j];
          end
          fz_exp[k] = int'($floor(sum / real'(1 << n) + 0.5));
          fz_cnt[k] = fz_exp[k] * ((k == 3) ? 512 : 64) + ((k == 3) ? 256 : 32);
        end
        h1m = (fz_exp[0] < 0) ? -fz_exp[0] : fz_exp[0];
        dlm = 127 - h1m;
        if (fz_exp[1] > dlm) begin
          fz_exp[1] = dlm;
          fz_cnt[1] = dlm * 64 + 63;
        end
        if (acc != sums) begin
          if (fz_bad == 0)
            $display("info: at a step's end (word %0d) adapt's sums are %0d %0d %0d %0d where its last words give %0d %0d %0d %0d",
                     wcnt, acc[0], acc[1], acc[2], acc[3], sums[0], sums[1], sums[2], sums[3]);
          fz_bad++;
        end
        fz_due = 2;
      end
    fz_state_q = st;
  end

  task automatic finish_case();
    if (n_checks == 0) begin
      $display("FAIL: the case asserted nothing");
      n_fails++;
    end
    if (er_words > 0)
      chk(er_bad == 0, $sformatf("th_er's register equals adapt's th_er + o_er on all %0d words outside a calibration (%0d differ)",
                                 er_words, er_bad));
    if (fz_steps > 0)
      chk(fz_bad == 0, $sformatf("the codes after each of %0d adapt steps are the rounded means of its last %0d words without loss of signal (%0d differ)",
                                 fz_steps, 1 << int'(dut.avg_log2), fz_bad));
    if (n_fails == 0) $display("RESULT PASS checks=%0d", n_checks);
    else $display("RESULT FAIL checks=%0d fails=%0d", n_checks, n_fails);
    $finish;
  endtask

  // The cycle limit of the case (counted in ck2g cycles).
  initial begin
    #1;
    while (ck_cnt < max_ck2g) @(posedge ck2g);
    $display("FAIL: cycle limit of %0d ck2g cycles reached (%0d words)", max_ck2g, wcnt);
    $display("RESULT FAIL checks=%0d fails=%0d", n_checks, n_fails + 1);
    $finish;
  end

  // ---- APB (on wclk): set-up phase, one access phase (pready is always 1) --------------------------------
  int apb_notready = 0;

  // One process makes every transfer (the callers only post it): the bus code exists once.
  bit          apb_req = 1'b0, apb_wr = 1'b0, apb_se = 1'b0;
  logic [7:0]  apb_a = '0;
  logic [31:0] apb_wd = '0, apb_rd = '0;

  initial forever begin
    @(negedge wclk);
    if (apb_req) begin
      psel = 1'b1; penable = 1'b0; pwrite = apb_wr; paddr = apb_a; pwdata = apb_wd;
      @(negedge wclk);
      penable = 1'b1;
      #(WCLK_HALF_PS - 100);           // the end of the access phase, just before the completing edge
      apb_rd = prdata;
      apb_se = pslverr;
      if (pready !== 1'b1) apb_notready++;
      @(posedge wclk);
      #1;
      psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
      apb_req = 1'b0;
    end
  end

  task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] wd, output logic [31:0] rd,
                     output bit se);
    apb_wr = wr;
    apb_a = a;
    apb_wd = wd;
    apb_req = 1'b1;
    wait (apb_req == 1'b0);
    rd = apb_rd;
    se = apb_se;
  endtask

  task automatic rd(input logic [7:0] a, output logic [31:0] v);
    bit se;
    apb(1'b0, a, 32'h0, v, se);
    if (se) begin
      $display("FAIL: read of 0x%02h answered pslverr", a);
      n_fails++;
    end
  endtask

  task automatic wr(input logic [7:0] a, input logic [31:0] v);
    bit se;
    logic [31:0] dummy;
    apb(1'b1, a, v, dummy, se);
    if (se) begin
      $display("FAIL: write of 0x%02h answered pslverr", a);
      n_fails++;
    end
  endtask

  task automatic wait_words(input longint n);
    repeat (n) @(posedge wclk);
  endtask

  task automatic wait_ck(input longint n);
    repeat (n) @(posedge ck2g);
  endtask

  // Power-on reset: low from time 0, released synchronously to ck2g (just after a falling edge).
  task automatic power_on(input int ck_low);
    #2;
    rst_n = 1'b0;
    wait_ck(ck_low);
    @(negedge ck2g);
    #100 rst_n = 1'b1;
  endtask

  // ---- code helpers ----------------------------------------------------------------------------------------
  // the lane's own decoding (tb/lane_model.sv)
  function automatic real tr_mv(input logic [5:0] c);
    return lane.tr_mv(c);
  endfunction
  // the trim's largest step between neighbouring codes (mV): its LSB, or its table's
  function automatic real trim_step_mv();
    real st;
    if (!lane.trim_tab_on) return lane.trim_lsb_mv;
    st = 0.0;
    for (int i = 0; i < 62; i++) if (fabs(lane.trim_tab[i+1] - lane.trim_tab[i]) > st) st = fabs(lane.trim_tab[i+1] - lane.trim_tab[i]);
    return st;
  endfunction
  function automatic real po_mv(input logic [6:0] c);
    return lane.po_mv(c);
  endfunction
  // a threshold offset (sign and magnitude, [3] the sign) as a signed code
  function automatic int tho_code(input logic [3:0] c);
    return c[3] ? -int'(c[2:0]) : int'(c[2:0]);
  endfunction
  function automatic int cut127(input int x);
    return x > 127 ? 127 : x < -127 ? -127 : x;
  endfunction
  function automatic int s8(input logic [7:0] c);
    return int'($signed(c));
  endfunction
  function automatic real fabs(input real x);
    return x < 0.0 ? -x : x;
  endfunction
  function automatic int iabs(input int x);
    return x < 0 ? -x : x;
  endfunction

  // ---- the user: polls STATUS, answers the requests -----------------------------------------------------
  bit     u_obey = 1'b1;            // switch the far end as asked before acknowledging
  bit     u_ack_idle = 1'b1;        // acknowledge req_idle
  bit     u_ack_prbs = 1'b1;        // acknowledge req_prbs
  bit     u_switch_prbs = 1'b1;     // on req_prbs, turn the far end to PRBS7 (0: it stays idle)
  int     u_ack_delay = 20;         // words between switching and acknowledging
  real    u_inj_check = 0.0;        // error rate injected by the lane while the state is CHECK
  bit     u_misorder = 1'b0;        // the far end was not as asked when the bench acknowledged (self-check)
  int     st_log [$];               // states visited, in order
  int     st = -1;                  // the last state seen
  int     retries_seen [$];         // STATUS.retries values seen, in order of change
  int     acks_idle = 0, acks_prbs = 0;
  bit     ack_premature = 1'b0;     // the state left a request before the bench acknowledged it
  bit     req_pending_unacked = 1'b0;

  // The lane injects errors while the sequencer is in CHECK (case timeouts), when u_inj_check > 0.
  always @(posedge wclk) if (u_inj_check > 0.0) lane.inj_rate = (`SEQ_STATE == 4'(S_CHECK)) ? u_inj_check : 0.0;

  task automatic log_state(input int s_new, input logic [31:0] stv);
    int r;
    if (s_new != st) begin
      st_log.push_back(s_new);
      if ((st == S_REQ_IDLE1 || st == S_REQ_IDLE2 || st == S_REQ_PRBS1 || st == S_REQ_PRBS2)
          && req_pending_unacked && s_new != S_IDLE && s_new != S_SAFE && s_new != st)
        ack_premature = 1'b1;
      st = s_new;
      req_pending_unacked = 1'b0;
    end
    r = int'(stv[27:24]);
    if (retries_seen.size() == 0 || retries_seen[retries_seen.size()-1] != r) retries_seen.push_back(r);
  endtask

  function automatic string st_list();
    string s;
    s = "";
    foreach (st_log[i]) s = {s, $sformatf("%0d ", st_log[i])};
    return s;
  endfunction

  // Run the sequence until a state in stop_mask is seen or max_words pass. Returns the last state.
  task automatic run_user(input int stop_mask, input longint max_words, output int last, output bit timed_out);
    logic [31:0] v;
    longint t0;
    int s;
    t0 = wcnt;
    timed_out = 1'b0;
    forever begin
      rd(A_STATUS, v);
      s = int'(v[3:0]);
      log_state(s, v);
      if ((stop_mask >> s) & 1) break;
      if (wcnt - t0 > max_words) begin
        timed_out = 1'b1;
        break;
      end
      if ((s == S_REQ_IDLE1 || s == S_REQ_IDLE2) && v[4]) begin
        req_pending_unacked = 1'b1;
        if (u_obey) lane.far_prbs = 1'b0;
        if (u_ack_idle) begin
          wait_words(u_ack_delay);
          rd(A_STATUS, v);
          if (int'(v[3:0]) != s) ack_premature = 1'b1;
          if (u_obey && lane.far_prbs) u_misorder = 1'b1;
          wr(A_CTRL, CTRL_RUN | CTRL_ACK);
          acks_idle++;
          req_pending_unacked = 1'b0;
          rd(A_STATUS, v);      // the ack lands: the request has ended
          log_state(int'(v[3:0]), v);
        end
      end else if ((s == S_REQ_PRBS1 || s == S_REQ_PRBS2) && v[5]) begin
        req_pending_unacked = 1'b1;
        if (u_obey && u_switch_prbs) lane.far_prbs = 1'b1;
        if (u_ack_prbs) begin
          wait_words(u_ack_delay);
          rd(A_STATUS, v);
          if (int'(v[3:0]) != s) ack_premature = 1'b1;
          if (u_obey && u_switch_prbs && !lane.far_prbs) u_misorder = 1'b1;
          wr(A_CTRL, CTRL_RUN | CTRL_ACK);
          acks_prbs++;
          req_pending_unacked = 1'b0;
          rd(A_STATUS, v);
          log_state(int'(v[3:0]), v);
        end
      end
    end
    last = s;
  endtask

  // Restart the sequence: run 0 then 1 (clears the sticky status), with a fresh state log.
  task automatic start_seq();
    wr(A_CTRL, 32'h0);
    wait_words(4);
    st_log.delete();
    retries_seen.delete();
    st = -1;
    wr(A_CTRL, CTRL_RUN);
  endtask

  // ---- calibration residuals (case 6, 7) -----------------------------------------------------------------
  // Each slicer's input-referred offset after its trim: its own offset, plus the path's residual, minus
  // its trim. Bound: one trim LSB (the table's largest step, a measured trim) plus three noise sigmas.
  real res_mv [5];

  task automatic cal_residuals(input string tag, input int sat_expect, input bit check_all);
    logic [31:0] t0v, t1v, fl;
    logic [6:0] pov;
    logic [5:0] tr [5];
    real path_res, bound;
    string names [5];
    names = '{"ep", "em", "op", "om", "er"};
    rd(A_TRIM0, t0v);
    rd(A_TRIM1, t1v);
    rd(A_FLAGS, fl);
    pov   = t0v[6:0];
    tr[4] = t0v[13:8];
    tr[0] = t0v[21:16];
    tr[1] = t0v[29:24];
    tr[2] = t1v[5:0];
    tr[3] = t1v[13:8];
    chk(pov == po && tr[4] == tr_er && tr[0] == tr_ep && tr[1] == tr_em && tr[2] == tr_op && tr[3] == tr_om,
        $sformatf("%s: TRIM0/TRIM1 equal the ports po, tr_*", tag));
    path_res = lane.path_off_mv - po_mv(pov);
    bound = trim_step_mv() + 3.0 * lane.noise_mv;
    info($sformatf("%s: path offset %.1f mV, po code %0d (%.1f mV), path residual %.2f mV", tag,
                   lane.path_off_mv, pov[6] ? -int'(pov[5:0]) : int'(pov[5:0]), po_mv(pov), path_res));
    for (int x = 0; x < 5; x++) begin
      res_mv[x] = lane.os_mv[x] + path_res - tr_mv(tr[x]);
      info($sformatf("%s: slicer %s offset %.1f mV, trim %0d (%.1f mV), residual %.2f mV", tag, names[x],
                     lane.os_mv[x], tr[x][5] ? -int'(tr[x][4:0]) : int'(tr[x][4:0]), tr_mv(tr[x]), res_mv[x]));
    end
    // FLAGS: [0] path, [1] er, [2] ep, [3] em, [4] op, [5] om; sat_expect: -1 none, else that bit alone
    if (sat_expect < 0)
      chk(fl[5:0] == 6'b0, $sformatf("%s: no saturation flag (FLAGS[5:0] = %06b)", tag, fl[5:0]));
    else
      chk(fl[5:0] == 6'(1 << sat_expect),
          $sformatf("%s: only saturation flag %0d set (FLAGS[5:0] = %06b)", tag, sat_expect, fl[5:0]));
    for (int x = 0; x < 5; x++) begin
      int fbit;
      fbit = (x == 4) ? 1 : x + 2;
      if (check_all || fbit != sat_expect)
        chk(fabs(res_mv[x]) <= bound, $sformatf("%s: slicer %s residual %.2f mV within %.1f mV", tag, names[x],
                                                res_mv[x], bound));
    end
  endtask

  // ---- the cases ----------------------------------------------------------------------------------------------
  `include "tb_cases.svh"
  `include "tb_lane_cases.svh"

  // The case: each in its own process (so each is compiled on its own).
  bit started = 1'b0;
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL: no +case=NAME");
      $display("RESULT FAIL checks=0 fails=1");
      $finish;
    end
    void'($value$plusargs("max_ck2g=%d", max_ck2g));
    $display("case %s", case_name);
    if (!(case_name inside {"power_reset", "registers", "deser_order", "checker_prbs", "checker_dead",
                            "cal_offsets", "cal_thresholds", "cal_h2_live", "obey_requests", "sequence_dr4",
                            "closed_eye", "timeouts", "los_freeze", "adapt_bitexact", "cal_live_line",
                            "cal_idle_level", "model_lane", "lane_latency", "los_dead_line",
                            "los_small_cursor"})) begin
      $display("FAIL: unknown case %s", case_name);
      $display("RESULT FAIL checks=0 fails=1");
      $finish;
    end
    started = 1'b1;
  end
  initial begin wait (started); if (case_name == "power_reset")    begin c_power_reset();    finish_case(); end end
  initial begin wait (started); if (case_name == "registers")      begin c_registers();      finish_case(); end end
  initial begin wait (started); if (case_name == "deser_order")    begin c_deser_order();    finish_case(); end end
  initial begin wait (started); if (case_name == "checker_prbs")   begin c_checker_prbs();   finish_case(); end end
  initial begin wait (started); if (case_name == "checker_dead")   begin c_checker_dead();   finish_case(); end end
  initial begin wait (started); if (case_name == "cal_offsets")    begin c_cal_offsets();    finish_case(); end end
  initial begin wait (started); if (case_name == "cal_thresholds") begin c_cal_thresholds(); finish_case(); end end
  initial begin wait (started); if (case_name == "cal_h2_live")    begin c_cal_h2_live();    finish_case(); end end
  initial begin wait (started); if (case_name == "obey_requests")  begin c_obey_requests();  finish_case(); end end
  initial begin wait (started); if (case_name == "sequence_dr4")   begin c_sequence_dr4();   finish_case(); end end
  initial begin wait (started); if (case_name == "closed_eye")     begin c_closed_eye();     finish_case(); end end
  initial begin wait (started); if (case_name == "timeouts")       begin c_timeouts();       finish_case(); end end
  initial begin wait (started); if (case_name == "los_freeze")     begin c_los_freeze();     finish_case(); end end
  initial begin wait (started); if (case_name == "adapt_bitexact") begin c_adapt_bitexact(); finish_case(); end end
  initial begin wait (started); if (case_name == "cal_live_line")  begin c_cal_live_line();  finish_case(); end end
  initial begin wait (started); if (case_name == "cal_idle_level") begin c_cal_idle_level(); finish_case(); end end
  initial begin wait (started); if (case_name == "model_lane")     begin c_model_lane();     finish_case(); end end
  initial begin wait (started); if (case_name == "lane_latency")   begin c_lane_latency();   finish_case(); end end
  initial begin wait (started); if (case_name == "los_dead_line")  begin c_los_dead_line();  finish_case(); end end
  initial begin wait (started); if (case_name == "los_small_cursor") begin c_los_small_cursor(); finish_case(); end end

endmodule
