  // ------------------------------------------------------------------------------------------------------
  // model_lane (DR19): rx_logic from rst_n to READY on the model's lane, its codes held against model/train.py's
  // on the same lane (the file's expect lines; tolerances and their reasons: doc/logic.md, "On the model's lane")
  localparam int LM_TAIL = 1024;
  bit     lm_on = 1'b0;
  int     lm_ring [4][LM_TAIL];     // ctle h1 dl h2 after each ADAPT2 word
  longint lm_n = 0;
  bit     lm_in = 1'b0;             // the word before this edge was an ADAPT2 word

  // the codes after each ADAPT2 word, read just after the edge that updated them (the last one's edge also
  // takes the sequencer out of ADAPT2)
  // +trace=FILE: the codes after every ADAPT1, CAL2 and ADAPT2 word as CSV (word, step, ctle, h1, dl, h2),
  // words counted from the first of ADAPT1 without the requests' words, as model/train.py's trace counts them
  int     lm_fd = 0;
  longint lm_w = 0;
  int     lm_prev = 0;                // the sequencer's state during the word that this edge ends

  always @(posedge wclk) begin
    bit was;
    int ps;
    was = lm_in;
    lm_in = (`SEQ_STATE == 4'(S_ADAPT2));
    ps = lm_prev;
    lm_prev = int'(`SEQ_STATE);
    #1;
    if (lm_on && lm_fd != 0 && (ps == S_ADAPT1 || ps == S_CAL2 || ps == S_ADAPT2)) begin
      string stp;
      stp = (ps == S_ADAPT1) ? "adapt1" : (ps == S_CAL2) ? "cal2" : "adapt2";
      $fdisplay(lm_fd, "%0d,%s,%0d,%0d,%0d,%0d", lm_w, stp, int'(ctle), int'(dut.a_h1), int'(dut.a_dl),
                int'(dut.a_h2));
      lm_w++;
    end
    if (lm_on && was) begin
      lm_ring[0][lm_n % LM_TAIL] = int'(ctle);
      lm_ring[1][lm_n % LM_TAIL] = int'(dut.a_h1);
      lm_ring[2][lm_n % LM_TAIL] = int'(dut.a_dl);
      lm_ring[3][lm_n % LM_TAIL] = int'(dut.a_h2);
      lm_n++;
    end
  end

  function automatic int sm_code(input logic [5:0] c, input int bits);
    int mag;
    mag = int'(c) & ((1 << bits) - 1);
    return c[bits] ? -mag : mag;
  endfunction

  task automatic c_model_lane();
    int last;
    bit to;
    longint w0, words;
    logic [31:0] cv, t0v, t1v, tov, stv;
    int code [4], cl [11];
    real mean [4];
    string names [4], cnames [11], tpath;
    names = '{"ctle", "h1", "dl", "h2"};
    cnames = '{"po", "tr_er", "tr_ep", "tr_em", "tr_op", "tr_om", "tho_er", "tho_ep", "tho_em", "tho_op",
               "tho_om"};
    if (!$test$plusargs("max_ck2g=")) max_ck2g = 200000;
    chk(lanef.loaded, $sformatf("the lane file %s loaded (%s)", lanef.lane_path, lanef.load_error));
    if (!lanef.loaded) return;
    info($sformatf("lane %s: corner %s, tau %.2f ps, cursors %0d..%0d, th_lsb %.4f mV, noise %.2f mV",
                   lanef.lane_path, lanef.corner, lanef.tau_ps, -lanef.n_pre, lanef.n_post, lanef.th_lsb_mv,
                   lanef.noise_mv));
    if ($value$plusargs("trace=%s", tpath)) begin
      lm_fd = $fopen(tpath, "w");
      chk(lm_fd != 0, {"the trace file ", tpath, " opened"});
      if (lm_fd != 0) $fdisplay(lm_fd, "word,step,ctle,h1,dl,h2");
    end
    use_file = 1'b1;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    lm_on = 1'b1;
    w0 = wcnt;
    start_seq();
    run_user(1 << S_READY | 1 << S_SAFE, 48000, last, to);
    words = wcnt - w0;
    chk(last == S_READY && !to && ready && locked,
        $sformatf("READY after %0d words (state %0d, visited %s; ready %0b, locked %0b)", words, last, st_list(),
                  ready, locked));
    rd(A_CODES, cv);
    rd(A_TRIM0, t0v);
    rd(A_TRIM1, t1v);
    rd(A_THOFS, tov);
    rd(A_STATUS, stv);
    code[0] = int'(cv[3:0]);
    code[1] = s8(cv[15:8]);
    code[2] = int'(cv[23:16]);
    code[3] = s8(cv[31:24]);
    cl = '{default: 0};
    for (int x = 0; x < 5; x++) cl[6 + x] = tho_code(tov[4*x +: 4]);      // er ep em op om
    cl[0] = t0v[6] ? -int'(t0v[5:0]) : int'(t0v[5:0]);
    cl[1] = sm_code(t0v[13:8], 5);
    cl[2] = sm_code(t0v[21:16], 5);
    cl[3] = sm_code(t0v[29:24], 5);
    cl[4] = sm_code(t1v[5:0], 5);
    cl[5] = sm_code(t1v[13:8], 5);
    for (int k = 0; k < 4; k++) begin
      longint n;
      n = (lm_n < LM_TAIL) ? lm_n : LM_TAIL;
      mean[k] = 0.0;
      for (int i = 0; i < n; i++) mean[k] += real'(lm_ring[k][i]);
      mean[k] = (n > 0) ? mean[k] / real'(n) : 1.0e9;
    end
    if (lm_n > 0) begin
      info($sformatf("codes after the last ADAPT2 word: ctle %0d h1 %0d dl %0d h2 %0d (%0d ADAPT2 words)",
                     lm_ring[0][(lm_n - 1) % LM_TAIL], lm_ring[1][(lm_n - 1) % LM_TAIL],
                     lm_ring[2][(lm_n - 1) % LM_TAIL], lm_ring[3][(lm_n - 1) % LM_TAIL], lm_n));
      chk(lm_ring[0][(lm_n - 1) % LM_TAIL] == code[0] && lm_ring[1][(lm_n - 1) % LM_TAIL] == code[1] &&
          lm_ring[2][(lm_n - 1) % LM_TAIL] == code[2] && lm_ring[3][(lm_n - 1) % LM_TAIL] == code[3],
          "CODES at READY are the codes after the last ADAPT2 word (held through CHECK)");
    end
    chk(lm_n >= LM_TAIL, $sformatf("ADAPT2 ran %0d words (the means take the last %0d)", lm_n, LM_TAIL));
    $display("lane_codes: ctle=%0d h1=%0d dl=%0d h2=%0d po=%0d tr_er=%0d tr_ep=%0d tr_em=%0d tr_op=%0d tr_om=%0d tho_er=%0d tho_ep=%0d tho_em=%0d tho_op=%0d tho_om=%0d words=%0d status=%0d ready=%0d m_ctle=%.4f m_h1=%.4f m_dl=%.4f m_h2=%.4f",
             code[0], code[1], code[2], code[3], cl[0], cl[1], cl[2], cl[3], cl[4], cl[5], cl[6], cl[7], cl[8],
             cl[9], cl[10], words, stv, ready, mean[0], mean[1], mean[2], mean[3]);
    if (lm_fd != 0) begin
      $fclose(lm_fd);
      lm_fd = 0;
    end
    chk(lanef.has_expect, "the lane file records model/train.py's codes (expect lines)");
    if (!lanef.has_expect) return;
    info($sformatf("model/train.py on this lane: codes %0d %0d %0d %0d, means %.2f %.2f %.2f %.2f, adapt_words %0d",
                   lanef.exp_final[0], lanef.exp_final[1], lanef.exp_final[2], lanef.exp_final[3],
                   lanef.exp_mean[0], lanef.exp_mean[1], lanef.exp_mean[2], lanef.exp_mean[3],
                   lanef.exp_adapt_words));
    for (int k = 0; k < 4; k++) begin
      chk(fabs(mean[k] - lanef.exp_mean[k]) <= 1.0,
          $sformatf("%s: mean over the last %0d words %.3f, train.py's %.3f (within 1 code)", names[k], LM_TAIL,
                    mean[k], lanef.exp_mean[k]));
      chk(fabs(real'(code[k]) - lanef.exp_mean[k]) <= 2.0,
          $sformatf("%s: code at READY %0d, train.py's mean %.3f (within 2 codes; its code at the end %0d)",
                    names[k], code[k], lanef.exp_mean[k], lanef.exp_final[k]));
    end
    for (int k = 0; k < 11; k++)
      chk(iabs(cl[k] - lanef.exp_cal[k]) <= 1,
          $sformatf("%s: %0d, train.py's %0d (within 1 code)", cnames[k], cl[k], lanef.exp_cal[k]));
    codes_match_ports("READY on the model's lane");
  endtask
