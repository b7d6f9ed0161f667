// tb_cases.svh — the cases of the logic bench, included in tb_logic's module body (they use its signals,
// tasks and monitors). One task a case; each says which review item it shows.

  // ------------------------------------------------------------------------------------------------------
  // Helpers shared by the cases.

  // The codes the lane sees now must be what the register block reports; outside a calibration each
  // threshold is its adapted code plus its slicer's threshold offset (THOFS), cut to +-127.
  task automatic codes_match_ports(input string tag);
    logic [31:0] c, th, et, to;
    int h1, o [5];
    // outside an adapt step the detector pairs move th_er every 2^blk_log2 words: a read that straddles a
    // block's edge is read once more
    for (int t = 0; t < 2; t++) begin
      rd(A_CODES, c);
      rd(A_THRESH, th);
      rd(A_ERRTH, et);
      rd(A_THOFS, to);
      if (th == {th_om, th_op, th_em, th_ep} && et[7:0] == th_er) break;
    end
    h1 = s8(c[15:8]);
    for (int x = 0; x < 5; x++) o[x] = tho_code(to[4*x +: 4]);     // er, ep, em, op, om
    chk(th == {th_om, th_op, th_em, th_ep} && et[7:0] == th_er,
        $sformatf("%s: THRESH/ERRTH (%08h/%02h) equal the threshold ports", tag, th, et[7:0]));
    chk(to == {12'd0, dut.tho_om, dut.tho_op, dut.tho_em, dut.tho_ep, dut.tho_er},
        $sformatf("%s: THOFS %08h equals offset_cal's threshold offsets", tag, to));
    chk(c[3:0] == ctle && (cal || h2_signed(h2_mag, h2_sgn) == s8(c[31:24])),
        $sformatf("%s: CODES %08h agrees with ctle %0d, h2 %0d", tag, c, ctle, h2_signed(h2_mag, h2_sgn)));
    if (!cal)
      chk(s8(th_ep) == cut127(h1 + o[1]) && s8(th_em) == cut127(-h1 + o[2]) && s8(th_op) == cut127(h1 + o[3]) &&
          s8(th_om) == cut127(-h1 + o[4]) && s8(th_er) == cut127(int'(dut.a_th_er) + o[0]),
          $sformatf("%s: thresholds %0d %0d %0d %0d / %0d are h1 %0d (+-) and th_er %0d plus offsets %0d %0d %0d %0d / %0d",
                    tag, s8(th_ep), s8(th_em), s8(th_op), s8(th_om), s8(th_er), h1, int'(dut.a_th_er), o[1], o[2],
                    o[3], o[4], o[0]));
  endtask

  // The outputs that doc/logic.md fixes at reset: no request, not ready, not failed, los = 1 from reset,
  // not locked, cal off, every offset code 0 (no trim), h2 code 0.
  task automatic outputs_at_reset(input string tag);
    chk(!req_idle && !req_prbs && !ready && !failed && !locked && !cal && los,
        $sformatf("%s: req_idle %0b req_prbs %0b ready %0b failed %0b locked %0b cal %0b los %0b (0 0 0 0 0 0 1)",
                  tag, req_idle, req_prbs, ready, failed, locked, cal, los));
    chk(po == 0 && tr_ep == 0 && tr_em == 0 && tr_op == 0 && tr_om == 0 && tr_er == 0,
        $sformatf("%s: po %0h and trims %0h %0h %0h %0h %0h at code 0", tag, po, tr_ep, tr_em, tr_op, tr_om,
                  tr_er));
    chk(h2_mag == 0 && h2_sgn == 0, $sformatf("%s: h2 at code 0 (mag %0d sgn %0b)", tag, h2_mag, h2_sgn));
    // Thresholds follow the codes: th_ep = th_op = h1, th_em = th_om = -h1 (doc/logic.md, "Adaptation core").
    chk(th_ep == th_op && s8(th_em) == -s8(th_ep) && th_om == th_em,
        $sformatf("%s: thresholds follow one h1 (%0d %0d %0d %0d)", tag, s8(th_ep), s8(th_em), s8(th_op),
                  s8(th_om)));
  endtask

  // wclk keeps running: exactly n ck2g periods make n/4 wclk periods.
  task automatic wclk_runs(input string tag);
    longint w0;
    @(negedge ck2g);
    w0 = wcnt;
    repeat (400) @(negedge ck2g);
    chk(wcnt - w0 == 100, $sformatf("%s: wclk ran 100 periods in 400 ck2g periods (%0d)", tag, wcnt - w0));
  endtask

  // The word alignment: the capture index (mod 4) that starts a word, read from deser's word while the
  // pattern source sends captures that carry their own index.
  function automatic int word_caps(input logic [31:0] d, input logic [15:0] e, input int j);
    logic [3:0] dov, dev, erv;
    for (int m = 0; m < 4; m++) begin
      dov[m] = d[8*j + 2*m];
      dev[m] = d[8*j + 2*m + 1];
      erv[m] = e[4*j + m];
    end
    return int'({erv, dev, dov});
  endfunction

  task automatic find_alignment(output int align);
    int k;
    k = pat_kind;
    pat_kind = PK_COUNT;
    wait_words(4);
    @(posedge wclk);
    #10;
    align = word_caps(`DESER_DATA, `DESER_ERR, 0) % 4;
    pat_kind = k;
    info($sformatf("words start at captures %0d mod 4", align));
  endtask

  // The next capture index >= pcap + ahead that starts a word.
  function automatic longint next_word_cap(input int align, input int ahead);
    longint c;
    c = pcap + ahead;
    while (c % 4 != align) c++;
    return c;
  endfunction

  // Wait until the pattern source has switched, then up to max_w words for locked; returns the words from
  // the switch to the first wclk edge that shows locked (or -1).
  task automatic wait_lock_after_switch(input int max_w, output int delay);
    longint c;
    c = sw_cap;
    while (pcap <= c) @(negedge ck2g);
    delay = -1;
    for (int i = 0; i < max_w; i++) begin
      @(posedge wclk);
      #10;
      if (locked) begin
        delay = int'(wcnt - sw_wcnt);
        break;
      end
    end
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 1 power_reset (DR8): from power-up, wclk runs once rst_n is released and never stops after; every output
  // at its reset value; a soft restart (CTRL.run 1 -> 0 -> 1) and SAFE never stop wclk.
  task automatic c_power_reset();
    logic [31:0] v;
    longint c0;
    max_ck2g = 60000;
    use_pat = 1'b1;
    pat_kind = PK_ZERO;
    #2;
    rst_n = 1'b0;
    wait_ck(40);
    // ck2g (the lane's) runs during reset; deser's divider is held by rst_n, its only reset (doc/logic.md,
    // "Clocks and reset"), so wclk starts at the release.
    chk(ck_cnt >= 39, $sformatf("ck2g runs during reset (%0d edges)", ck_cnt));
    info($sformatf("wclk rising edges while rst_n was low: %0d", wclk_in_reset));
    outputs_at_reset("in reset");
    chk(pready == 1'b1 && pslverr == 1'b0, "in reset: pready 1, pslverr 0");
    @(negedge ck2g);
    #100 rst_n = 1'b1;
    c0 = ck_cnt;
    @(posedge wclk);
    chk(ck_cnt - c0 <= 4, $sformatf("wclk rises within 4 ck2g periods of the release (%0d)", ck_cnt - c0));
    wclk_runs("after release");
    outputs_at_reset("after release");
    codes_match_ports("after release");
    rd(A_STATUS, v);
    chk(v == 32'h0000_0100, $sformatf("after release: STATUS %08h = 00000100 (IDLE, los)", v));
    // Soft restart: run 1 -> 0 -> 1, in REQ_IDLE1 and in CAL1.
    wr(A_CTRL, CTRL_RUN);
    wait_words(3);
    chk(req_idle && !cal, "run = 1: REQ_IDLE1 (req_idle)");
    wclk_runs("in REQ_IDLE1");
    wr(A_CTRL, CTRL_RUN | CTRL_ACK);
    wait_words(3);
    chk(cal && !req_idle, "ack: CAL1 (cal)");
    wclk_runs("in CAL1");
    wr(A_CTRL, 32'h0);
    wait_words(3);
    rd(A_STATUS, v);
    chk(v[3:0] == 4'(S_IDLE) && !cal && !req_idle && !req_prbs,
        $sformatf("run = 0 in CAL1: IDLE, cal and requests off (STATUS %08h)", v));
    wclk_runs("after run 1 -> 0");
    wr(A_TO_REQ, 32'd24);
    wr(A_CTRL, CTRL_RUN);
    wait_words(3);
    chk(req_idle, "run 0 -> 1: REQ_IDLE1 again");
    // No acknowledgement: REQ_IDLE1 times out (3 x 24 words) and the sequencer goes to SAFE.
    wait_words(100);
    rd(A_STATUS, v);
    chk(v[3:0] == 4'(S_SAFE) && failed && !cal && !req_idle && !req_prbs,
        $sformatf("no ack: SAFE, failed, cal and requests off (STATUS %08h)", v));
    wclk_runs("in SAFE");
    wr(A_CTRL, 32'h0);
    wait_words(3);
    chk(!failed, "run = 0 leaves SAFE");
    wclk_runs("after SAFE");
    wr(A_CTRL, CTRL_RUN);
    wait_words(3);
    chk(req_idle, "run 0 -> 1 after SAFE: REQ_IDLE1");
    wclk_runs("after the restart");
    wr(A_CTRL, 32'h0);
    chk(wclk_bad == 0, $sformatf("every wclk period since the release was 4 ck2g periods, no stall (%0d bad)",
                                 wclk_bad));
    chk(apb_notready == 0, "pready was 1 in every access phase");
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 2 registers (doc/registers.md): reset values and access; RW read back after a pattern (with the clamps);
  // RO not written and answering pslverr; unlisted and unaligned addresses answer pslverr and write nothing.
  typedef struct {
    logic [7:0]  a;
    logic [31:0] rst;
  } rw_reg_t;

  task automatic c_registers();
    logic [31:0] v, v2;
    bit se;
    rw_reg_t rw [12];
    logic [7:0] ro_a [11];
    logic [31:0] wpat [$], wexp [$];
    logic [7:0]  waddr [$];
    logic [7:0]  bad_a [16];
    max_ck2g = 60000;
    use_pat = 1'b1;
    pat_kind = PK_ZERO;
    power_on(20);
    wait_words(4);
    rw = '{'{A_CTRL, 32'h0}, '{A_TO_REQ, 32'h00FF_FFFF}, '{A_TO_CAL, 32'h0000_4000},
           '{A_TO_ADAPT, 32'h0004_0000}, '{A_TO_CHECK, 32'h0000_1000}, '{A_SEQCFG, 32'h2},
           '{A_CALCFG, 32'h0000_1010}, '{A_ADCFG, 32'h0340_2000}, '{A_ADGAIN, 32'h000A_0100},
           '{A_RSTCODES, 32'h0028_0008}, '{A_LOSCFG, 32'h0204_0404}, '{A_CHKCFG, 32'h0000_0040}};
    ro_a = '{A_ID, A_STATUS, A_FLAGS, A_CODES, A_CHK_BITS, A_CHK_ERRS, A_TRIM0, A_TRIM1, A_THRESH, A_ERRTH,
             A_THOFS};
    // reset values
    foreach (rw[i]) begin
      rd(rw[i].a, v);
      chk(v == rw[i].rst, $sformatf("reset value of 0x%02h: %08h (%08h)", rw[i].a, v, rw[i].rst));
    end
    rd(A_ID, v);
    chk(v == 32'h414B_5401, $sformatf("ID %08h", v));
    rd(A_STATUS, v);
    chk(v == 32'h0000_0100, $sformatf("STATUS at reset %08h (00000100: IDLE, los)", v));
    rd(A_FLAGS, v);
    chk(v == 32'h0, $sformatf("FLAGS at reset %08h", v));
    rd(A_CHK_BITS, v);
    rd(A_CHK_ERRS, v2);
    chk(v == 0 && v2 == 0, $sformatf("CHK_BITS %0d, CHK_ERRS %0d at reset", v, v2));
    rd(A_TRIM0, v);
    rd(A_TRIM1, v2);
    chk(v == 0 && v2 == 0, $sformatf("TRIM0 %08h, TRIM1 %08h at reset (no trim)", v, v2));
    rd(A_THOFS, v);
    chk(v == 0, $sformatf("THOFS %08h at reset (no threshold offset)", v));
    codes_match_ports("at reset");
    // RW: patterns and their read-back (unlisted bits read 0; clamped fields clamp).
    waddr = '{A_TO_REQ, A_TO_REQ, A_TO_REQ, A_TO_CAL, A_TO_CAL, A_TO_ADAPT, A_TO_ADAPT, A_TO_CHECK, A_TO_CHECK,
              A_SEQCFG, A_SEQCFG, A_CALCFG, A_CALCFG, A_CALCFG,
              A_ADCFG, A_ADCFG, A_ADCFG, A_ADGAIN, A_ADGAIN,
              A_RSTCODES, A_RSTCODES, A_RSTCODES, A_RSTCODES,
              A_LOSCFG, A_LOSCFG, A_LOSCFG, A_CHKCFG, A_CHKCFG, A_CTRL};
    wpat  = '{32'hFFFF_FFFF, 32'h00A5_A5A5, 32'h1234_5678, 32'hFFFF_FFFF, 32'h005A_5A5A, 32'hFFFF_FFFF,
              32'h0012_3456, 32'hFFFF_FFFF, 32'h0065_4321,
              32'hFFFF_FFFF, 32'h0000_0005, 32'hFFFF_FFFF, 32'h0000_0000, 32'h0000_A55A,
              32'hFFFF_FFFF, 32'h0000_0000, 32'h0A35_A5A5, 32'hFFFF_FFFF, 32'h0007_0503,
              32'hFFFF_FFFF, 32'h8080_8080, 32'h7F50_7F05, 32'h2114_0A03,
              32'hFFFF_FFFF, 32'h0000_0000, 32'h0000_123A, 32'hFFFF_FFFF, 32'h1234_5678, 32'hFFFF_FFFE};
    wexp  = '{32'h00FF_FFFF, 32'h00A5_A5A5, 32'h0034_5678, 32'h00FF_FFFF, 32'h005A_5A5A, 32'h00FF_FFFF,
              32'h0012_3456, 32'h00FF_FFFF, 32'h0065_4321,
              32'h0000_000F, 32'h0000_0005, 32'h0000_FFFF, 32'h0000_0103, 32'h0000_A55A,
              // blk_log2 15 -> 8, blank 15; blk_log2 0 -> 1, blank 0 -> 3
              32'h0F8F_FFFF, 32'h0310_0000, 32'h0A35_A5A5,
              // sh_tap 7 -> 6, sh_ct 15 -> 9, avg_log2 15 -> 10
              32'h000A_0906, 32'h0007_0503,
              // ctle 15, h1 -1, dLev 255 -> 127, h2 -1 | h1 -128 -> -127, dLev 128 -> 127, h2 -128 -> -63 |
              // h2 127 -> 63 | in range
              32'hFF7F_FF0F, 32'hC17F_8100, 32'h3F50_7F05, 32'h2114_0A03,
              // los_words 0 -> 1, det_lvl 0 -> 1, los_lvl 0 -> 1
              32'h7F7F_FF3F, 32'h0101_0100, 32'h0101_123A, 32'hFFFF_FFFF, 32'h1234_5678,
              // CTRL: run 0, ack and clr read 0
              32'h0000_0000};
    foreach (waddr[i]) begin
      apb(1'b1, waddr[i], wpat[i], v2, se);
      chk(!se, $sformatf("write 0x%02h <- %08h answers no error", waddr[i], wpat[i]));
      rd(waddr[i], v);
      chk(v == wexp[i], $sformatf("0x%02h <- %08h reads %08h (%08h)", waddr[i], wpat[i], v, wexp[i]));
    end
    // CTRL.run reads back and starts the sequence; 0 returns it to IDLE.
    wr(A_CTRL, 32'hFFFF_FFFF);
    rd(A_CTRL, v);
    chk(v == 32'h1, $sformatf("CTRL <- ffffffff reads %08h (00000001)", v));
    wait_words(2);
    rd(A_STATUS, v2);
    chk(v2[3:0] == 4'(S_REQ_IDLE1), $sformatf("CTRL.run = 1 started the sequence (state %0d)", v2[3:0]));
    wr(A_CTRL, 32'h0);
    rd(A_CTRL, v);
    chk(v == 32'h0, $sformatf("CTRL <- 0 reads %08h", v));
    // back to the reset values
    foreach (rw[i]) wr(rw[i].a, rw[i].rst);
    foreach (rw[i]) begin
      rd(rw[i].a, v);
      chk(v == rw[i].rst, $sformatf("0x%02h restored to %08h (%08h)", rw[i].a, v, rw[i].rst));
    end
    // RO: a write answers pslverr and changes nothing.
    foreach (ro_a[i]) begin
      logic [31:0] v_before;
      rd(ro_a[i], v_before);
      apb(1'b1, ro_a[i], ~v_before, v2, se);
      rd(ro_a[i], v);
      chk(se && v == v_before, $sformatf("RO 0x%02h: write answers pslverr %0b, reads %08h (%08h)", ro_a[i], se,
                                       v, v_before));
    end
    // Bad addresses: unaligned and unlisted. Reads answer pslverr and 0; writes answer pslverr and write nothing.
    bad_a = '{8'h01, 8'h02, 8'h03, 8'h05, 8'h06, 8'h07, 8'h11, 8'h2A, 8'h31, 8'h3F, 8'h59, 8'h5C, 8'h60, 8'h80,
              8'hA4, 8'hFC};
    foreach (bad_a[i]) begin
      apb(1'b0, bad_a[i], 32'h0, v, se);
      chk(se && v == 0, $sformatf("read of bad address 0x%02h: pslverr %0b, prdata %08h", bad_a[i], se, v));
      apb(1'b1, bad_a[i], 32'hFFFF_FFFF, v, se);
      chk(se, $sformatf("write of bad address 0x%02h: pslverr %0b", bad_a[i], se));
      apb(1'b1, bad_a[i], 32'h0000_0000, v, se);
      chk(se, $sformatf("write of 0 to bad address 0x%02h: pslverr %0b", bad_a[i], se));
    end
    foreach (rw[i]) begin
      rd(rw[i].a, v);
      chk(v == rw[i].rst, $sformatf("after the bad writes 0x%02h still %08h (%08h)", rw[i].a, v, rw[i].rst));
    end
    rd(A_STATUS, v);
    chk(v[3:0] == 4'(S_IDLE), $sformatf("after the bad writes the sequencer is still IDLE (%0d)", v[3:0]));
    chk(apb_notready == 0, "pready was 1 in every access phase");
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 3 deser_order (doc/logic.md, "Word format"): captures that carry their own index; each word read from
  // deser's output holds four consecutive captures, oldest first, with data[8c+2j] = do[j],
  // data[8c+2j+1] = de[j], err[4c+j] = er[j]; the next word goes on from the next capture; the alignment
  // never changes; the word is held for the whole wclk cycle.
  task automatic c_deser_order();
    logic [31:0] d, d_late;
    logic [15:0] e, e_late;
    int n0, n0_prev, align0, bad_seq, bad_next, bad_hold, bad_lat, words;
    max_ck2g = 20000;
    use_pat = 1'b1;
    pat_kind = PK_COUNT;
    power_on(20);
    wait_words(6);
    n0_prev = -1;
    align0 = -1;
    bad_seq = 0; bad_next = 0; bad_hold = 0; bad_lat = 0; words = 0;
    for (int w = 0; w < 200; w++) begin
      @(posedge wclk);
      #10;
      d = `DESER_DATA;
      e = `DESER_ERR;
      n0 = word_caps(d, e, 0);
      for (int j = 1; j < 4; j++)
        if (word_caps(d, e, j) != (n0 + j) % 4096) bad_seq++;
      if (n0_prev >= 0 && n0 != (n0_prev + 4) % 4096) bad_next++;
      if (align0 < 0) align0 = n0 % 4;
      // latency: the word's newest capture is a few captures behind the source
      if (((int'(pcap % 4096) - word_caps(d, e, 3) + 4096) % 4096) > 12) bad_lat++;
      n0_prev = n0;
      words++;
      #(4 * CK2G_PS - 30);          // just before the next wclk rising edge
      d_late = `DESER_DATA;
      e_late = `DESER_ERR;
      if (d_late != d || e_late != e) bad_hold++;
    end
    chk(words == 200, $sformatf("%0d words read", words));
    chk(bad_seq == 0, $sformatf("every word holds four consecutive captures in the documented order (%0d bad)",
                                bad_seq));
    chk(bad_next == 0, $sformatf("each word follows the previous one by four captures (%0d bad)", bad_next));
    chk(bad_lat == 0, $sformatf("the words are at most 12 captures behind the source (%0d bad)", bad_lat));
    chk(bad_hold == 0, $sformatf("each word is held for the whole wclk cycle (%0d bad)", bad_hold));
    // one known word: only do[0] of the word's first capture is 1 -> data = 1 (the oldest bit)
    begin
      int align;
      longint c;
      find_alignment(align);
      chk(align == align0, $sformatf("the alignment is fixed (%0d, %0d)", align, align0));
      pat_kind = PK_ZERO;
      wait_words(3);
      c = next_word_cap(align, 8);
      flip_at = c * 8;                   // the first bit in time order of the word starting at capture c
      sw_cap = -1;
      while (pcap <= c + 4) @(negedge ck2g);
      for (int w = 0; w < 4; w++) begin
        @(posedge wclk);
        #10;
        if (`DESER_DATA != 0) break;
      end
      chk(`DESER_DATA == 32'h0000_0001 && `DESER_ERR == 16'h0,
          $sformatf("a 1 in the first bit of a word is data[0]: word %08h err %04h", `DESER_DATA, `DESER_ERR));
      // the last bit of a word (de[3] of its fourth capture) is data[31]
      wait_words(2);
      c = next_word_cap(align, 8);
      flip_at = c * 8 + 31;
      while (pcap <= c + 4) @(negedge ck2g);
      for (int w = 0; w < 4; w++) begin
        @(posedge wclk);
        #10;
        if (`DESER_DATA != 0) break;
      end
      chk(`DESER_DATA == 32'h8000_0000, $sformatf("the last bit of a word is data[31]: word %08h", `DESER_DATA));
    end
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 4 checker_prbs (DR9): PRBS7 from any phase (seed and bit offset) locks within a few words, counts
  // 32 bits a word and no error; then errors at 1e-2: the error count equals the injected count exactly
  // while locked.
  task automatic c_checker_prbs();
    logic [31:0] b, e;
    int delay, maxd;
    bit [6:0] seeds [8];
    int falls0;
    longint inj0, n_inj, w0;
    max_ck2g = 200000;
    use_pat = 1'b1;
    pat_kind = PK_ZERO;
    power_on(20);
    wait_words(6);
    seeds = '{7'h7F, 7'h01, 7'h40, 7'h55, 7'h2A, 7'h13, 7'h6C, 7'h3E};
    maxd = 0;
    for (int ph = 0; ph < 8; ph++) begin
      pat_kind = PK_ZERO;
      wait_words(16);
      chk(!locked, $sformatf("phase %0d: not locked on zeros before the start", ph));
      // start at capture offset ph (any position against the word), with ph leading zero bits as well
      sw_kind = PK_PRBS;
      sw_prbs = seeds[ph];
      sw_cap = pcap + 2 + ph;
      pre_zero_bits = ph;
      wait_lock_after_switch(12, delay);
      chk(delay > 0 && delay <= 8, $sformatf("phase %0d (seed %02h, %0d captures, %0d bits in): locked after %0d words",
                                     ph, seeds[ph], 2 + ph, ph, delay));
      if (delay > maxd) maxd = delay;
      wr(A_CTRL, CTRL_CLR);
      w0 = wcnt;
      wait_words(50);
      rd(A_CHK_BITS, b);
      rd(A_CHK_ERRS, e);
      chk(e == 0 && b % 32 == 0 && b >= 32 * 48 && b <= 32 * 56,
          $sformatf("phase %0d: %0d bits (%0d words) and %0d errors counted after clr", ph, b, b / 32, e));
    end
    info($sformatf("slowest lock: %0d words", maxd));
    // Errors at 1e-2, while locked.
    wr(A_CTRL, CTRL_CLR);
    wait_words(4);
    falls0 = lock_falls;
    inj0 = pinj_count;
    pinj_rate = 0.01;
    wait_words(3000);
    pinj_rate = 0.0;
    n_inj = pinj_count - inj0;
    wait_words(6);
    rd(A_CHK_ERRS, e);
    rd(A_CHK_BITS, b);
    chk(n_inj > 500, $sformatf("%0d errors injected in 3000 words (about 1e-2)", n_inj));
    chk(longint'(e) == n_inj, $sformatf("CHK_ERRS %0d equals the injected count %0d", e, n_inj));
    chk(lock_falls == falls0 && locked, $sformatf("locked throughout (%0d drops)", lock_falls - falls0));
    chk(b % 32 == 0 && b >= 32 * 3000, $sformatf("CHK_BITS %0d counts whole words while locked", b));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 5 checker_dead (DR9): all 0, all 1 and 1010 never lock and count no bit; PRBS7 whose seed window holds
  // one bad bit re-seeds and then locks correctly, one word later than a clean start, with no error.
  task automatic c_checker_dead();
    logic [31:0] b, e;
    int kinds [3];
    string kname [3];
    int align, d_clean, d_bad, falls0;
    longint c;
    max_ck2g = 60000;
    use_pat = 1'b1;
    pat_kind = PK_ZERO;
    power_on(20);
    wait_words(6);
    wr(A_CTRL, CTRL_CLR);
    kinds = '{PK_ZERO, PK_ONE, PK_ALT};
    kname = '{"all 0", "all 1", "1010"};
    for (int k = 0; k < 3; k++) begin
      bit ever;
      pat_kind = kinds[k];
      ever = 1'b0;
      for (int w = 0; w < 400; w++) begin
        @(posedge wclk);
        if (locked) ever = 1'b1;
      end
      rd(A_CHK_BITS, b);
      rd(A_CHK_ERRS, e);
      chk(!ever, $sformatf("%s: never locked in 400 words", kname[k]));
      chk(b == 0 && e == 0, $sformatf("%s: no bit counted (CHK_BITS %0d, CHK_ERRS %0d)", kname[k], b, e));
    end
    find_alignment(align);
    // a clean start at a word boundary
    pat_kind = PK_ZERO;
    wait_words(16);
    sw_kind = PK_PRBS;
    sw_prbs = 7'h5B;
    sw_cap = next_word_cap(align, 8);
    wait_lock_after_switch(16, d_clean);
    chk(d_clean > 0, $sformatf("clean start at a word boundary: locked after %0d words", d_clean));
    // the same start with bit 28 of the first word (a seed bit, data[31:25]) flipped
    pat_kind = PK_ZERO;
    wait_words(16);
    chk(!locked, "zeros: the lock is dropped before the second start");
    sw_kind = PK_PRBS;
    sw_prbs = 7'h5B;
    sw_cap = next_word_cap(align, 8);
    flip_at = sw_cap * 8 + 28;
    wait_lock_after_switch(16, d_bad);
    chk(d_bad == d_clean + 1, $sformatf("one bad seed bit: re-seeded and locked after %0d words (clean %0d + 1)",
                                        d_bad, d_clean));
    wr(A_CTRL, CTRL_CLR);
    falls0 = lock_falls;
    wait_words(100);
    rd(A_CHK_BITS, b);
    rd(A_CHK_ERRS, e);
    chk(e == 0 && b >= 32 * 98 && lock_falls == falls0 && locked,
        $sformatf("after the re-seed the lock is right: %0d bits, %0d errors, %0d drops", b, e,
                  lock_falls - falls0));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 6 cal_offsets (doc/logic.md, "Offset calibration"; DR14, DR19): on the built trim (the tt resistor trim's
  // measured table, from the lane file +lane=, tb/lanes/tt.lane) and a path DAC whose MSB is 5 codes weak,
  // offsets across the trim's reach each give every residual (slicer offset + path share - trim) within the
  // trim's largest step plus noise and no saturation flag; an offset beyond the reach sets that code's
  // saturation flag, and only it.
  task automatic cal_scenario(input string tag, input real path, input real ep, input real em, input real op,
                              input real om, input real er, input int sat_expect);
    int last;
    bit to;
    lane.path_off_mv = path;
    lane.os_mv = '{ep, em, op, om, er};
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
    chk(last == S_REQ_PRBS1 && !to, $sformatf("%s: CAL1 ran to its end (state %0d)", tag, last));
    cal_residuals(tag, sat_expect, 1'b0);
    wr(A_CTRL, 32'h0);
  endtask

  task automatic c_cal_offsets();
    max_ck2g = 200000;
    lane.far_prbs = 1'b0;
    chk(lanef.loaded, $sformatf("the built trim's table from the lane file %s (%s)", lanef.lane_path,
                                lanef.load_error));
    lane.trim_tab = lanef.trim_t;
    lane.trim_tab_on = lanef.loaded;
    lane.po_msb_weak = 5.0;
    info($sformatf("trim: the table of %s, %.2f mV at code 0, reach %.2f / %.2f mV, largest step %.2f mV; path DAC %.2f mV a code, MSB %.0f codes weak",
                   lanef.lane_path, lane.trim_tab[31], lane.trim_tab[0], lane.trim_tab[62], trim_step_mv(),
                   lane.po_lsb_mv, lane.po_msb_weak));
    power_on(20);
    wait_words(4);
    //           tag              path    ep     em     op     om     er     flag (-1 none; 0 path 1 er 2 ep 3 em 4 op 5 om)
    cal_scenario("default lane",   35.0,  21.0, -14.0,   9.0, -26.0,  17.0, -1);
    // trims near both ends of the reach, each look-ahead pair's two offsets close together
    cal_scenario("reach +even -odd", 40.0, 88.0,  84.0, -84.0, -88.0,   5.0, -1);
    // each pair's two offsets far apart: a path step that read the data bits with every threshold at 0 let
    // such a phase latch or toggle through its mux and left trims saturated; the path step that pools the
    // five slicers, each seen alone, puts the path code at their median and every trim within reach
    cal_scenario("pairs apart",     30.0, 60.0, -55.0, -50.0,  58.0,   5.0, -1);
    cal_scenario("pairs far apart", 40.0, 88.0, -86.0, -84.0,  82.0,   5.0, -1);
    cal_scenario("reach -even +odd", -60.0, -88.0, -80.0, 80.0,  85.0, -10.0, -1);
    cal_scenario("path reach",    110.0,  -5.0,   4.0,  12.0,  -9.0,   2.0, -1);
    cal_scenario("er beyond",      35.0,  21.0, -14.0,   9.0, -26.0, 140.0,  1);
    cal_scenario("om beyond",      35.0,  21.0, -14.0,   9.0, -150.0, 17.0,  5);
    cal_scenario("ep beyond",     -20.0, -145.0, 10.0,  -8.0,  15.0,  -3.0,  2);
    cal_scenario("path beyond",   175.0,  21.0, -14.0,   9.0, -26.0,  17.0,  0);
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 6b cal_thresholds (doc/logic.md, "Threshold offsets"; DR18, DR19): a lane with the built DACs' steps
  // (threshold 2.44 mV a code, trim 4.05 mV, path DAC 2.30 mV with its MSB 5 codes short) and offsets that
  // the trims leave a few mV from 0. After CAL1 each slicer's threshold error q_x (its 50 % point against its
  // threshold code, the threshold offset included; doc/logic.md) lies within one threshold code, on its
  // side (er, ep, op at or below the 50 % point, em, om at or above), so the adapted thresholds' errors
  // |q_ep - q_er|, |q_op - q_er|, |q_em + q_er|, |q_om + q_er| are within one code as well; the ports carry
  // the reset codes plus the offsets. An error slicer beyond the trim's and the offset's reach sets its
  // saturation flags; reset codes at h1 = 127 cut the thresholds that the offsets push past 127, and set
  // their cut flags. Tolerance: 0.4 mV over one code, five times the spread of the 50 % point that 256
  // samples of 1 mV rms noise leave (1.25 x 1 mV / 16).
  task automatic th_scenario(input string tag, input real path, input real ep, input real em, input real op,
                             input real om, input real er, input int tsat_expect, input bit h1_top);
    int last;
    bit to;
    logic [31:0] t0v, t1v, tov, fl, stv;
    logic [6:0] pov;
    logic [5:0] tr [5];
    int o [5];
    real path_res, res [5], q [5], th, tol, e_sp [4];
    bit sat_any [5];
    logic [4:0] cut_exp;
    string names [5];
    names = '{"ep", "em", "op", "om", "er"};
    th = lane.th_lsb_mv;
    tol = 0.4;
    lane.path_off_mv = path;
    lane.os_mv = '{ep, em, op, om, er};
    wr(A_RSTCODES, h1_top ? 32'h0000_7F08 : 32'h0028_0008);     // h1 127, dLev 0 / the reset values
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 5000, last, to);
    chk(last == S_REQ_PRBS1 && !to, $sformatf("%s: CAL1 ran to its end (state %0d)", tag, last));
    rd(A_TRIM0, t0v);
    rd(A_TRIM1, t1v);
    rd(A_THOFS, tov);
    rd(A_FLAGS, fl);
    rd(A_STATUS, stv);
    pov   = t0v[6:0];
    tr[4] = t0v[13:8];
    tr[0] = t0v[21:16];
    tr[1] = t0v[29:24];
    tr[2] = t1v[5:0];
    tr[3] = t1v[13:8];
    // THOFS: [3:0] er, [7:4] ep, [11:8] em, [15:12] op, [19:16] om; here in the lane's order ep, em, op, om, er
    o[4] = tho_code(tov[3:0]);
    o[0] = tho_code(tov[7:4]);
    o[1] = tho_code(tov[11:8]);
    o[2] = tho_code(tov[15:12]);
    o[3] = tho_code(tov[19:16]);
    path_res = lane.path_off_mv - po_mv(pov);
    for (int x = 0; x < 5; x++) begin
      // res: the input-referred offset left by the trim (reads 1 too often when > 0); q: the threshold's error
      // at its offset code, th * o - res
      res[x] = lane.os_mv[x] + path_res - tr_mv(tr[x]);
      q[x] = th * real'(o[x]) - res[x];
      sat_any[x] = (x == tsat_expect);
      info($sformatf("%s: slicer %s offset %.1f mV, trim %0d, left by the trim %.2f mV, threshold offset %0d, error %.2f mV",
                     tag, names[x], lane.os_mv[x], tr[x][5] ? -int'(tr[x][4:0]) : int'(tr[x][4:0]), res[x], o[x],
                     q[x]));
    end
    info($sformatf("%s: path %.1f mV, po code %0d, path residual %.2f mV", tag, path,
                   pov[6] ? -int'(pov[5:0]) : int'(pov[5:0]), path_res));
    // flags: the threshold offsets' saturation (FLAGS[20:16]: er ep em op om)
    if (tsat_expect < 0)
      chk(fl[20:16] == 5'b0, $sformatf("%s: no threshold-offset saturation flag (FLAGS[20:16] = %05b)", tag,
                                       fl[20:16]));
    else
      chk(fl[20:16] == 5'b00001 && fl[1] && stv[20],
          $sformatf("%s: er's trim and threshold-offset saturation flags alone (FLAGS[20:16] = %05b, sat_er %0b, STATUS[20] %0b)",
                    tag, fl[20:16], fl[1], stv[20]));
    for (int x = 0; x < 5; x++) if (!sat_any[x]) begin
      bit below;
      below = (x == 0 || x == 2 || x == 4);
      chk(q[x] <= th + tol && q[x] >= -th - tol,
          $sformatf("%s: slicer %s threshold error %.2f mV within one code (%.2f mV)", tag, names[x], q[x], th));
      chk(below ? (q[x] <= tol) : (q[x] >= -tol),
          $sformatf("%s: slicer %s threshold on its side of the 50 %% point (%s; error %.2f mV)", tag, names[x],
                    below ? "at or below" : "at or above", q[x]));
    end
    if (tsat_expect < 0) begin
      // the adapted thresholds' errors (doc/logic.md): +h1 slicers q_p - q_er, -h1 slicers q_m + q_er
      e_sp[0] = q[0] - q[4];
      e_sp[1] = q[1] + q[4];
      e_sp[2] = q[2] - q[4];
      e_sp[3] = q[3] + q[4];
      for (int x = 0; x < 4; x++)
        chk(fabs(e_sp[x]) <= th + tol,
            $sformatf("%s: slicer %s's adapted threshold error %.2f mV within one code (without the offsets: %.2f mV)",
                      tag, names[x], e_sp[x], (x % 2 == 0) ? (res[4] - res[x]) : (-res[x] - res[4])));
    end
    // the ports outside the calibration: the reset codes plus the offsets (and the cut flags)
    codes_match_ports(tag);
    cut_exp = '0;
    if (h1_top) begin
      cut_exp[0] = (127 + o[4] > 127);       // er: h1 + dLev = 127
      cut_exp[1] = (127 + o[0] > 127);       // ep
      cut_exp[2] = (-127 + o[1] < -127);     // em
      cut_exp[3] = (127 + o[2] > 127);       // op
      cut_exp[4] = (-127 + o[3] < -127);     // om
      chk(cut_exp[1], $sformatf("%s: the case cuts ep (offset %0d at h1 127)", tag, o[0]));
    end
    chk(fl[28:24] == cut_exp && stv[22] == (cut_exp != 0),
        $sformatf("%s: cut flags %05b (expected %05b), STATUS[22] %0b", tag, fl[28:24], cut_exp, stv[22]));
    wr(A_CTRL, 32'h0);
    wr(A_RSTCODES, 32'h0028_0008);
  endtask

  task automatic c_cal_thresholds();
    real   mv [5][6];
    string tags [5];
    int    tsat [5];
    bit    top [5];
    max_ck2g = 120000;
    lane.far_prbs = 1'b0;
    lane.th_lsb_mv = 2.44;
    lane.trim_lsb_mv = 4.05;
    lane.po_lsb_mv = 2.30;
    lane.po_msb_weak = 5.0;
    power_on(20);
    wait_words(4);
    // one call site in a loop: Verilator inlines a task at each call
    //          path    ep     em     op     om     er
    mv = '{'{ 35.0,  21.0, -14.0,   9.0, -26.0,  17.0},
           '{-22.0,  -7.3,  12.9,  30.2, -18.6,   5.7},
           '{ 80.0,   3.1,  -2.2,   1.4,  -3.9,   2.6},
           '{ 35.0,  21.0, -14.0,   9.0, -26.0, 160.0},
           '{ 20.0, 140.0,  -6.0,   4.0,  -9.0,   3.0}};
    tags = '{"default offsets", "spread", "path on the weak MSB", "er beyond every reach",
             "ep beyond its trim, h1 127"};
    tsat = '{-1, -1, -1, 4, -1};        // -1 none, else the lane's index of the saturated slicer
    top = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
    for (int k = 0; k < 5; k++)
      th_scenario(tags[k], mv[k][0], mv[k][1], mv[k][2], mv[k][3], mv[k][4], mv[k][5], tsat[k], top[k]);
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 7 cal_h2_live (second review, case 4): with a non-zero h2 (the reset h2 code -20 before the first
  // calibration, the adapted one before the second), h2_mag is 0 throughout every calibration and h2 is
  // restored after; both calibrations' residuals within the bound of case 6. The lane's h2 loop is live: if
  // h2 were not forced to 0, the slicer's own decisions through the h2 tap (about 22 mV of positive
  // feedback) would hold it on one side and spoil the SAR.
  task automatic c_cal_h2_live();
    int last;
    bit to;
    max_ck2g = 200000;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    wr(A_RSTCODES, 32'hEC28_0008);                 // h2 -20, dLev 40, h1 0, ctle 8
    wr(A_ADCFG, 32'h0340_0000 | 32'd4000);          // adapt_len 4000 words (the defaults otherwise)
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
    chk(last == S_REQ_PRBS1, $sformatf("CAL1 ran to its end (state %0d)", last));
    chk(cal_h2_first[0] == -20, $sformatf("h2 before CAL1 is the reset code -20 (%0d)", cal_h2_first[0]));
    chk(after_cal_h2[0] == cal_h2_first[0], $sformatf("h2 restored after CAL1: %0d (%0d)", after_cal_h2[0],
                                                       cal_h2_first[0]));
    cal_residuals("CAL1 (h2 -20)", -1, 1'b1);
    run_user(1 << S_REQ_PRBS2 | 1 << S_SAFE, 20000, last, to);
    chk(last == S_REQ_PRBS2, $sformatf("CAL2 ran to its end (state %0d)", last));
    chk(iabs(cal_h2_first[1]) >= 15, $sformatf("the adapted h2 before CAL2 is %0d (|h2| >= 15)",
                                               cal_h2_first[1]));
    chk(after_cal_h2[1] == cal_h2_first[1], $sformatf("h2 restored after CAL2: %0d (%0d)", after_cal_h2[1],
                                                       cal_h2_first[1]));
    chk(cal_episodes == 2, $sformatf("two calibrations (%0d)", cal_episodes));
    chk(cal_h2_bad == 0, $sformatf("h2_mag = 0 in every cycle of every calibration (%0d of %0d cycles not)",
                                   cal_h2_bad, cal_cycles));
    cal_residuals("CAL2 (adapted h2)", -1, 1'b1);
    wr(A_CTRL, 32'h0);
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 8 obey_requests (second review, case 3): the far end (sending PRBS7 at the start) goes idle only when
  // req_idle is acknowledged and sends PRBS7 only when req_prbs is; the bench acknowledges only after
  // switching. With every register at its default the sequence reaches READY, checker locked, 0 errors.
  int far_in_cal = 0, far_in_adapt = 0;
  always @(posedge wclk) begin
    if (cal && lane.far_prbs && !use_pat) far_in_cal++;
    if ((`SEQ_STATE == 4'(S_ADAPT1) || `SEQ_STATE == 4'(S_ADAPT2) || `SEQ_STATE == 4'(S_CHECK)) && !lane.far_prbs
        && !use_pat) far_in_adapt++;
  end

  task automatic c_obey_requests();
    int last;
    bit to;
    logic [31:0] b, e, b2, e2;
    int falls0;
    max_ck2g = 400000;
    lane.far_prbs = 1'b1;
    power_on(20);
    wait_words(4);
    start_seq();
    run_user(1 << S_READY | 1 << S_SAFE, 60000, last, to);
    chk(last == S_READY, $sformatf("the sequence reached READY (state %0d; visited %s)", last, st_list()));
    chk(acks_idle == 2 && acks_prbs == 2, $sformatf("two idle and two PRBS requests answered (%0d, %0d)",
                                                    acks_idle, acks_prbs));
    chk(!ack_premature, "no request ended before its acknowledgement");
    chk(!u_misorder, "the far end was as asked at every acknowledgement");
    chk(req_both == 0, "req_idle and req_prbs never both 1");
    chk(far_in_cal == 0, $sformatf("the far end was idle in every calibration cycle (%0d cycles not)", far_in_cal));
    chk(far_in_adapt == 0, $sformatf("the far end sent PRBS7 in every adapt and check cycle (%0d not)",
                                     far_in_adapt));
    rd(A_CHK_BITS, b);
    rd(A_CHK_ERRS, e);
    falls0 = lock_falls;
    chk(locked && ready && e == 0 && b > 0, $sformatf("READY: locked %0b, ready %0b, %0d bits, %0d errors",
                                                      locked, ready, b, e));
    wait_words(500);
    rd(A_CHK_BITS, b2);
    rd(A_CHK_ERRS, e2);
    chk(e2 == 0 && b2 >= b + 32 * 500 && lock_falls == falls0,
        $sformatf("500 words later: %0d bits, %0d errors, %0d drops", b2, e2, lock_falls - falls0));
    codes_match_ports("READY");
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 9 sequence_dr4 (DR4): the states visited (every word, from the sequencer's state) are exactly IDLE ->
  // REQ_IDLE1 -> CAL1 -> REQ_PRBS1 -> ADAPT1 -> REQ_IDLE2 -> CAL2 -> REQ_PRBS2 -> ADAPT2 -> CHECK -> READY,
  // and the CTLE code during CAL2 is the adapted one (the code at the end of ADAPT1, held through CAL2).
  int     hs_log [$];
  int     hs_ctle [$];                 // ctle at each state change
  longint hs_time [$];
  logic [3:0] hs_q = 4'hF;
  bit     hs_on = 1'b0;
  always @(posedge wclk) begin
    #1;
    if (hs_on && `SEQ_STATE != hs_q) begin
      hs_log.push_back(int'(`SEQ_STATE));
      hs_ctle.push_back(int'(ctle));
      hs_time.push_back(wcnt);
    end
    hs_q = hs_on ? `SEQ_STATE : 4'hF;
  end

  function automatic string hs_list();
    string s;
    s = "";
    foreach (hs_log[i]) s = {s, $sformatf("%0d ", hs_log[i])};
    return s;
  endfunction

  task automatic c_sequence_dr4();
    int last;
    bit to;
    int exp_states [11];
    bit same;
    int ctle_end_adapt1;
    max_ck2g = 400000;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    hs_on = 1'b1;
    wait_words(2);
    start_seq();
    run_user(1 << S_READY | 1 << S_SAFE, 60000, last, to);
    wait_words(2);
    exp_states = '{S_IDLE, S_REQ_IDLE1, S_CAL1, S_REQ_PRBS1, S_ADAPT1, S_REQ_IDLE2, S_CAL2, S_REQ_PRBS2, S_ADAPT2,
                   S_CHECK, S_READY};
    same = (hs_log.size() == 11);
    if (same) foreach (exp_states[i]) if (hs_log[i] != exp_states[i]) same = 1'b0;
    chk(same, $sformatf("states visited: %s(0 1 2 3 4 5 6 7 8 9 10)", hs_list()));
    chk(cal_episodes == 2, $sformatf("two calibrations (%0d)", cal_episodes));
    ctle_end_adapt1 = -1;
    foreach (hs_log[i]) if (hs_log[i] == S_REQ_IDLE2) ctle_end_adapt1 = hs_ctle[i];
    chk(cal_ctle_first[0] == 8 && !cal_ctle_moved[0],
        $sformatf("CAL1 at the reset CTLE code 8 (%0d, moved %0b)", cal_ctle_first[0], cal_ctle_moved[0]));
    chk(cal_ctle_first[1] == ctle_end_adapt1 && !cal_ctle_moved[1],
        $sformatf("CAL2 at the CTLE code adapted in ADAPT1 (%0d; end of ADAPT1 %0d; moved %0b)",
                  cal_ctle_first[1], ctle_end_adapt1, cal_ctle_moved[1]));
    chk(ctle_end_adapt1 != 8, $sformatf("ADAPT1 moved the CTLE code off its reset value (%0d): CAL2's code tells the adapted code from the reset one",
                                        ctle_end_adapt1));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 10 closed_eye (second review, case 1): the lane with a large h1 cursor and the reset h1 code 0: the eye
  // is shut, the checker cannot lock before adaptation (PRBS7 at the reset codes, after CAL1), and the
  // sequence still reaches READY (adaptation is gated by loss of signal only).
  task automatic c_closed_eye();
    int last;
    bit to, ever;
    logic [31:0] b, e, c;
    max_ck2g = 400000;
    lane.kind = 1;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
    chk(last == S_REQ_PRBS1, $sformatf("CAL1 ran to its end (state %0d)", last));
    lane.far_prbs = 1'b1;                            // the far end sends PRBS7; not acknowledged yet
    ever = 1'b0;
    for (int w = 0; w < 600; w++) begin
      @(posedge wclk);
      if (locked) ever = 1'b1;
    end
    rd(A_CODES, c);
    chk(s8(c[15:8]) == 0 && s8(th_ep) == 0, $sformatf("h1 at its reset code 0 (CODES %08h)", c));
    chk(!ever, "the eye is shut at the reset codes: the checker does not lock in 600 words of PRBS7");
    run_user(1 << S_READY | 1 << S_SAFE, 60000, last, to);
    chk(last == S_READY, $sformatf("the sequence reached READY from the closed eye (state %0d; visited %s)", last,
                                   st_list()));
    rd(A_CHK_BITS, b);
    rd(A_CHK_ERRS, e);
    rd(A_CODES, c);
    chk(locked && e == 0 && b > 0, $sformatf("READY: locked %0b, %0d bits, %0d errors", locked, b, e));
    info($sformatf("adapted codes: ctle %0d h1 %0d dLev %0d h2 %0d", c[3:0], s8(c[15:8]), c[23:16],
                   s8(c[31:24])));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 11 timeouts (DR8, DR9): each step's time-out sets its status bit, retries the step exactly max_retries
  // times, then SAFE with fail_state naming the step, cal off, requests off, codes held, wclk running.
  task automatic safe_checks(input string tag, input int step, input int to_bit, input int retries,
                             input longint step_words, input longint to_words);
    logic [31:0] v, c1, c2;
    int nre;
    rd(A_STATUS, v);
    chk(v[3:0] == 4'(S_SAFE) && int'(v[15:12]) == step,
        $sformatf("%s: SAFE with fail_state %0d (STATUS %08h)", tag, step, v));
    chk(v[19:16] == 4'(1 << to_bit), $sformatf("%s: the step's time-out bit alone (STATUS[19:16] %04b)", tag,
                                              v[19:16]));
    chk(failed && !ready && !cal && !req_idle && !req_prbs,
        $sformatf("%s: failed 1, ready %0b cal %0b req_idle %0b req_prbs %0b", tag, ready, cal, req_idle,
                  req_prbs));
    // re-entries: STATUS.retries counted 0, 1, .., max_retries in the step
    nre = 0;
    foreach (retries_seen[i]) if (i > 0 && retries_seen[i] == retries_seen[i-1] + 1) nre++;
    chk(nre == retries, $sformatf("%s: %0d retries seen in STATUS.retries (%0d)", tag, nre, retries));
    chk(step_words >= (retries + 1) * to_words - 2 && step_words <= (retries + 1) * to_words + 8,
        $sformatf("%s: %0d words in the step = (%0d + 1) x %0d", tag, step_words, retries, to_words));
    rd(A_CODES, c1);
    wclk_runs({tag, ": in SAFE"});
    rd(A_CODES, c2);
    chk(c1 == c2, $sformatf("%s: codes held in SAFE (%08h, %08h)", tag, c1, c2));
    wr(A_CTRL, 32'h0);
    wait_words(3);
    chk(!failed, {tag, ": run = 0 leaves SAFE"});
  endtask

  // CHECK starts (and restarts): the sequencer clears the checker's counters on the first word of each.
  int check_entries = 0;
  always @(posedge wclk) begin
    #1;
    if (`SEQ_STATE == 4'(S_CHECK) && dut.u_seq.timer == 24'd0 && dut.u_seq.ctrl_run) check_entries++;
  end

  function automatic longint step_span(input int step);
    longint t0, t1;
    t0 = -1;
    t1 = -1;
    foreach (hs_log[i]) begin
      if (hs_log[i] == step && t0 < 0) t0 = hs_time[i];
      else if (t0 >= 0 && t1 < 0 && hs_log[i] != step) t1 = hs_time[i];
    end
    return (t0 < 0 || t1 < 0) ? -1 : t1 - t0;
  endfunction

  task automatic c_timeouts();
    int last;
    bit to;
    max_ck2g = 400000;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    hs_on = 1'b1;
    // (a) REQ_IDLE1 without an acknowledgement; max_retries 2 (default)
    wr(A_TO_REQ, 32'd40);
    u_ack_idle = 1'b0;
    hs_log.delete(); hs_time.delete();
    start_seq();
    run_user(1 << S_SAFE, 1000, last, to);
    safe_checks("request", S_REQ_IDLE1, 0, 2, step_span(S_REQ_IDLE1), 40);
    wr(A_TO_REQ, 32'h00FF_FFFF);
    u_ack_idle = 1'b1;
    // (b) CAL1 with a time-out below what a calibration needs (85 x 32 = 2720 words); max_retries 3
    wr(A_TO_CAL, 32'd500);
    wr(A_SEQCFG, 32'd3);
    hs_log.delete(); hs_time.delete();
    po_restarts = 0;
    start_seq();
    run_user(1 << S_SAFE, 4000, last, to);
    safe_checks("calibration", S_CAL1, 1, 3, step_span(S_CAL1), 500);
    chk(po_restarts == 3, $sformatf("calibration: po went back to code 0 at each of 3 restarts (%0d)",
                                    po_restarts));
    wr(A_TO_CAL, 32'h0000_4000);
    wr(A_SEQCFG, 32'd2);
    // (c) ADAPT1 with the far end idle (acknowledged, never switched): loss of signal
    wr(A_ADCFG, 32'h0340_0000 | 32'd1000);
    wr(A_TO_ADAPT, 32'd2500);
    u_switch_prbs = 1'b0;
    hs_log.delete(); hs_time.delete();
    start_seq();
    run_user(1 << S_SAFE | 1 << S_REQ_IDLE2, 12000, last, to);
    chk(last == S_SAFE, $sformatf("far end idle in ADAPT1: the step never ends (state %0d; visited %s)", last,
                                  st_list()));
    if (last == S_SAFE)
      safe_checks("adapt with the far end idle", S_ADAPT1, 2, 2, step_span(S_ADAPT1), 2500);
    else wr(A_CTRL, 32'h0);
    u_switch_prbs = 1'b1;
    wr(A_TO_ADAPT, 32'h0004_0000);
    // (d) CHECK with errors injected by the lane (2e-2) from the moment CHECK starts
    wr(A_ADCFG, 32'h0340_0000 | 32'd2000);
    lane.far_prbs = 1'b0;
    u_inj_check = 0.02;
    hs_log.delete(); hs_time.delete();
    start_seq();
    run_user(1 << S_SAFE | 1 << S_READY, 30000, last, to);
    chk(last == S_SAFE, $sformatf("check with errors: SAFE (state %0d; visited %s)", last, st_list()));
    if (last == S_SAFE) begin
      logic [31:0] v;
      rd(A_STATUS, v);
      chk(v[3:0] == 4'(S_SAFE) && v[15:12] == 4'(S_CHECK) && v[19:16] == 4'b1000,
          $sformatf("check with errors: fail_state CHECK and to_check alone (STATUS %08h)", v));
      begin
        int nre;
        nre = 0;
        foreach (retries_seen[i]) if (i > 0 && retries_seen[i] == retries_seen[i-1] + 1) nre++;
        // a failed check retries at once; the polling may miss a retry count, so count the CHECK re-entries
        // in the sequencer's retries as well
        info($sformatf("check: retries seen %0d", nre));
      end
      chk(check_entries == 3, $sformatf("check with errors: CHECK started 3 times (1 + 2 retries): %0d",
                                        check_entries));
      chk(failed && !cal && !req_idle && !req_prbs && !ready, "check with errors: failed, cal and requests off");
      wclk_runs("check with errors: in SAFE");
    end
    lane.inj_rate = 0.0;
    u_inj_check = 0.0;
    wr(A_CTRL, 32'h0);
    chk(wclk_bad == 0, $sformatf("wclk never stopped (%0d bad periods)", wclk_bad));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 12 los_freeze (second review, case 1; DR9, DR25): during an adapt step the far end goes idle: the probe (the
  // decisions stop moving) stops the votes within a few words and its detector pair raises los; the codes do not
  // move from then on; when data returns los falls after a pair and adaptation resumes (the codes move again,
  // and the step ends only after adapt_len words without loss of signal). Live PRBS7 at the adapted codes never
  // raises los: no word with los = 1 from the first pair's verdict to the idle stretch and after data is back.
  int     lf_live_los = 0;               // ADAPT1 words with los = 1 while live PRBS7 had been seen by a pair
  bit     lf_watch = 1'b0;
  always @(posedge wclk) begin
    #5;
    if (lf_watch && `SEQ_STATE == 4'(S_ADAPT1) && lane.far_prbs && los) lf_live_los++;
  end

  task automatic c_los_freeze();
    int last, L;
    bit to;
    logic [31:0] c_now;
    logic [31:0] codes_at, codes_w;
    longint t_idle, t_probe, t_rise, t_back, t_fall;
    int moved_held, held_words, moved_after, idle_len;
    string idle_word;
    max_ck2g = 400000;
    L = 16;                                           // blk_log2 4 at reset
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    hs_on = 1'b1;
    wr(A_ADCFG, 32'h0340_0000 | 32'd3000);           // adapt_len 3000
    start_seq();
    run_user(1 << S_ADAPT1 | 1 << S_SAFE, 4000, last, to);
    chk(last == S_ADAPT1, $sformatf("ADAPT1 reached (state %0d)", last));
    wait (!los);                                      // the step's first detector pair: the line is live
    lf_watch = 1'b1;
    wait_words(150);                                  // the codes are on their way
    // the far end goes idle for idle_len words (no request: a link partner that stops)
    lf_watch = 1'b0;
    idle_len = 400;
    lane.far_prbs = 1'b0;
    t_idle = wcnt;
    t_probe = -1;
    t_rise = -1;
    moved_held = 0;
    held_words = 0;
    idle_word = "";
    codes_at = '0;
    for (int w = 0; w < idle_len; w++) begin
      @(posedge wclk);
      #10;
      codes_w = {dut.a_h2, dut.a_dl, dut.a_h1, 4'd0, ctle};
      if (w == 20) begin
        logic [31:0] dw;
        int ntr;
        dw = `DESER_DATA;
        ntr = 0;
        for (int i = 1; i < 32; i++) ntr += int'(dw[i] != dw[i-1]);
        idle_word = $sformatf("the idle far end reads as words like %08h, %0d transitions, at h1 %0d (%.1f mV)", dw,
                              ntr, s8(th_ep), 2.5 * real'(s8(th_ep)));
        info(idle_word);
      end
      if (t_probe < 0 && dut.u_los.probe) t_probe = wcnt;
      if (t_rise < 0 && los) t_rise = wcnt;
      // the votes of the word before the probe act at the end of the next: the codes hold two words after it
      if (t_probe >= 0 && wcnt == t_probe + 2) codes_at = codes_w;
      else if (t_probe >= 0 && wcnt > t_probe + 2) begin
        held_words++;
        if (codes_w != codes_at) moved_held++;
      end
    end
    chk(t_probe >= 0 && t_probe - t_idle <= 4 + 4,
        $sformatf("far end idle: the probe after %0d words (los_words 4; %s)", t_probe < 0 ? -1 : t_probe - t_idle,
                  idle_word));
    chk(t_rise >= 0 && t_probe >= 0 && t_rise - t_probe <= 2 * L + 2,
        $sformatf("far end idle: los rose %0d words after the probe (a detector pair, 2 x %0d words)",
                  (t_rise < 0 || t_probe < 0) ? -1 : t_rise - t_probe, L));
    chk(held_words > idle_len - 20 && moved_held == 0,
        $sformatf("codes held from the probe to the end of the idle stretch (%0d of %0d words moved)", moved_held,
                  held_words));
    rd(A_STATUS, c_now);
    chk(c_now[3:0] == 4'(S_ADAPT1), $sformatf("still in ADAPT1 while the far end is idle (state %0d)", c_now[3:0]));
    // data returns
    lane.far_prbs = 1'b1;
    t_back = wcnt;
    t_fall = -1;
    codes_at = {dut.a_h2, dut.a_dl, dut.a_h1, 4'd0, ctle};
    moved_after = 0;
    for (int w = 0; w < 300; w++) begin
      @(posedge wclk);
      #10;
      if (!los && t_fall < 0) begin
        t_fall = wcnt;
        lf_watch = 1'b1;
      end
      codes_w = {dut.a_h2, dut.a_dl, dut.a_h1, 4'd0, ctle};
      if (codes_w != codes_at) moved_after++;
      codes_at = codes_w;
    end
    chk(t_fall >= 0 && t_fall - t_back <= 4 * L + 4,
        $sformatf("data back: los is 0 after %0d words (at most two pairs, %0d)", t_fall < 0 ? -1 : t_fall - t_back,
                  4 * L + 4));
    chk(moved_after > 0, $sformatf("adaptation resumed: the codes moved in %0d of the words after", moved_after));
    run_user(1 << S_REQ_IDLE2 | 1 << S_SAFE, 8000, last, to);
    lf_watch = 1'b0;
    chk(last == S_REQ_IDLE2, $sformatf("ADAPT1 ended (state %0d)", last));
    chk(lf_live_los == 0, $sformatf("live PRBS7 at the adapted codes: %0d ADAPT1 words with los = 1", lf_live_los));
    // the words with los = 1 are not words without loss of signal: the step needs adapt_len more
    if (t_rise >= 0 && t_fall >= 0)
      chk(step_span(S_ADAPT1) >= 3000 + (t_fall - t_rise) - 2,
          $sformatf("ADAPT1 took %0d words: adapt_len 3000 plus the %0d words with los = 1 (>= %0d)",
                    step_span(S_ADAPT1), t_fall - t_rise, 3000 + (t_fall - t_rise) - 2));
    wr(A_CTRL, 32'h0);
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 13 adapt_bitexact (DR3, DR25): rtl/adapt.sv and rtl/los_det.sv (fed with the word and adapt's schedule)
  // driven with every adapt_*.vec file of model/vectors.py; every output (h1, dLev, h2, ctle, th_er, the clamp
  // flags, los, probe) equal to the file's after every word (the freeze's avg and fin driven from the file).
  logic        bx_rst_n = 1'b0, bx_load = 1'b0, bx_run = 1'b0, bx_freeze = 1'b0, bx_probe = 1'b0, bx_hold = 1'b0;
  logic        bx_avg = 1'b0, bx_fin = 1'b0;
  logic [3:0]  bx_avg_log2 = 4'd10;
  logic [6:0]  bx_los_lvl = 7'd2;
  logic [5:0]  bx_los_min = 6'd4;
  logic [7:0]  bx_los_words = 8'd4;
  wire         bx_dcnt, bx_dneg, bx_dstart, bx_dend, bx_jump, bx_los, bx_probe_o;
  /* verilator lint_off UNUSEDSIGNAL */
  wire         bx_blk_nx, bx_det, bx_det_nx;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [31:0] bx_data = '0;
  logic [15:0] bx_err = '0;
  logic [3:0]  bx_blk = 4'd4, bx_blank = 4'd2, bx_sh_ct = 4'd0, bx_rc_ctle = 4'd8;
  logic [2:0]  bx_sh_tap = 3'd0;
  logic signed [7:0] bx_rc_h1 = 8'sd0, bx_rc_h2 = 8'sd0;
  logic [7:0]  bx_rc_dl = 8'd40;
  wire signed [7:0] bx_h1, bx_h2, bx_th_er;
  wire [7:0]   bx_dl;
  wire [3:0]   bx_ctle;
  wire         bx_f_h1, bx_f_dl, bx_f_h2, bx_f_ct;

  adapt u_bx (
    .clk(wclk), .rst_n(bx_rst_n), .load(bx_load), .run(bx_run), .freeze(bx_freeze), .probe(bx_probe),
    .hold(bx_hold), .avg(bx_avg), .fin(bx_fin), .data(bx_data),
    .err(bx_err), .blk_log2(bx_blk), .blank_words(bx_blank), .sh_tap(bx_sh_tap), .sh_ct(bx_sh_ct),
    .rc_ctle(bx_rc_ctle), .rc_h1(bx_rc_h1), .rc_dl(bx_rc_dl), .rc_h2(bx_rc_h2), .los_lvl(bx_los_lvl),
    .avg_log2(bx_avg_log2),
    .h1(bx_h1), .dl(bx_dl), .h2(bx_h2), .ctle(bx_ctle), .th_er(bx_th_er), .blk_nx(bx_blk_nx), .det(bx_det),
    .det_nx(bx_det_nx),
    .dcnt(bx_dcnt), .dneg(bx_dneg), .dstart(bx_dstart), .dend(bx_dend), .jump(bx_jump),
    .clamp_h1(bx_f_h1), .clamp_dl(bx_f_dl), .clamp_h2(bx_f_h2), .clamp_ct(bx_f_ct));

  los_det u_bxl (
    .clk(wclk), .rst_n(bx_rst_n), .load(bx_load), .data(bx_data), .err(bx_err), .dcnt(bx_dcnt), .dneg(bx_dneg),
    .dstart(bx_dstart), .dend(bx_dend), .jump(bx_jump), .los_min(bx_los_min), .los_words(bx_los_words),
    .los(bx_los), .probe(bx_probe_o));

  task automatic bx_file(input string path, output int nwords, output int nbad, output string first_bad);
    int fd, r, blk, blank, sht, shc, rctle, rh1, rdl, rh2, llvl, lmin, lwords, alog, run, hld, frz, prb, avg, fin,
        eh1, edl, eh2, ectle, eth, elos, eprb;
    logic [31:0] d;
    logic [15:0] e;
    logic [3:0] ef;
    int n;
    nwords = 0;
    nbad = 0;
    first_bad = "";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      nbad = -1;
      first_bad = {"cannot open ", path};
      return;
    end
    r = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d", blk, blank, sht, shc, rctle, rh1, rdl, rh2, llvl, lmin,
                lwords, alog);
    if (r != 12) begin
      nbad = -1;
      first_bad = "bad header";
      $fclose(fd);
      return;
    end
    r = $fscanf(fd, "%d", n);
    bx_blk = 4'(blk); bx_blank = 4'(blank); bx_sh_tap = 3'(sht); bx_sh_ct = 4'(shc);
    bx_rc_ctle = 4'(rctle); bx_rc_h1 = 8'(rh1); bx_rc_dl = 8'(rdl); bx_rc_h2 = 8'(rh2);
    bx_los_lvl = 7'(llvl); bx_los_min = 6'(lmin); bx_los_words = 8'(lwords); bx_avg_log2 = 4'(alog);
    // reset (p = 0), then one load word (its data 0, so p stays 0), then the file's words
    @(posedge wclk);
    #1;
    bx_rst_n = 1'b0;
    bx_load = 1'b0; bx_run = 1'b0; bx_freeze = 1'b0; bx_probe = 1'b0; bx_hold = 1'b0; bx_data = '0; bx_err = '0;
    bx_avg = 1'b0; bx_fin = 1'b0;
    @(posedge wclk);
    #1;
    bx_rst_n = 1'b1;
    @(posedge wclk);
    #1;
    bx_load = 1'b1;
    @(posedge wclk);
    #1;
    bx_load = 1'b0;
    for (int i = 0; i < n; i++) begin
      r = $fscanf(fd, "%h %h %d %d %d %d %d %d %d %d %d %d %d %h %d %d", d, e, run, hld, frz, prb, avg, fin, eh1,
                  edl, eh2, ectle, eth, ef, elos, eprb);
      if (r != 16) begin
        nbad++;
        if (first_bad == "") first_bad = $sformatf("line of word %0d unreadable", i);
        break;
      end
      bx_data = d; bx_err = e; bx_run = run[0]; bx_hold = hld[0]; bx_freeze = frz[0]; bx_probe = prb[0];
      bx_avg = avg[0]; bx_fin = fin[0];
      @(posedge wclk);                 // the word is taken here
      #1;                              // its update shows until the next edge
      nwords++;
      if (int'(bx_h1) != eh1 || int'(bx_dl) != edl || int'(bx_h2) != eh2 || int'(bx_ctle) != ectle ||
          int'(bx_th_er) != eth || {bx_f_ct, bx_f_h2, bx_f_dl, bx_f_h1} != ef || int'(bx_los) != elos ||
          int'(bx_probe_o) != eprb) begin
        nbad++;
        if (first_bad == "")
          first_bad = $sformatf("word %0d: rtl h1 %0d dl %0d h2 %0d ctle %0d th_er %0d flags %h los %0d probe %0d, model %0d %0d %0d %0d %0d %h %0d %0d",
                                i, bx_h1, bx_dl, bx_h2, bx_ctle, bx_th_er, {bx_f_ct, bx_f_h2, bx_f_dl, bx_f_h1},
                                bx_los, bx_probe_o, eh1, edl, eh2, ectle, eth, ef, elos, eprb);
      end
    end
    $fclose(fd);
    if (nwords != n && first_bad == "") first_bad = $sformatf("%0d of %0d words read", nwords, n);
    if (nwords != n) nbad++;
  endtask

  task automatic c_adapt_bitexact();
    string lst, path;
    int fd, r, nfiles, nw, nb, total;
    string fb;
    max_ck2g = 2000000;
    use_pat = 1'b1;
    power_on(20);
    wait_words(4);
    if (!$value$plusargs("veclist=%s", lst)) begin
      chk(1'b0, "no +veclist=FILE");
      return;
    end
    fd = $fopen(lst, "r");
    chk(fd != 0, $sformatf("vector list %s opened", lst));
    if (fd == 0) return;
    nfiles = 0;
    total = 0;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%s", path);
      if (r != 1) break;
      bx_file(path, nw, nb, fb);
      nfiles++;
      total += nw;
      chk(nb == 0 && nw > 0, $sformatf("%s: %0d words, %0d differ%s", path, nw, nb, fb == "" ? "" : {"; first ", fb}));
    end
    $fclose(fd);
    chk(nfiles > 0, $sformatf("%0d vector files, %0d words", nfiles, total));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 15 cal_live_line (DR21): a far end that acknowledges the idle request but keeps sending PRBS7 (the shunt
  // passes 40 % of it: an eye of about 60 mV at the slicers, offsets 9-26 mV). (a) It sends through every
  // calibration: each CAL1 stops on the live line, STATUS[23] is set (not to_cal), the step is retried
  // max_retries times, then SAFE naming CAL1; no calibration ends, READY never comes. (b) It sends through
  // the first CAL1 only and idles from the first retry on: the sequence reaches READY on trims found on the
  // idle line, every residual within case 6's bound, STATUS[23] still set (sticky). (c) The path offset at
  // -150, -100, +100, +150 mV (the path DAC reaches about +-126 mV): the check, whose detector in the path step
  // is the untrimmed error slicer, still stops every CAL1 within the path step. (d) The far end obeys the first
  // idle request and ignores the second: CAL2 stops, SAFE naming CAL2.
  int     lv_ready_live = 0;           // wclk cycles with ready = 1 while the far end was deaf
  int     lv_done_live = 0;            // calibrations that ended while the far end sent during them
  int     lv_live_pulses = 0;
  bit     lv_sent = 1'b0;              // the far end sent since the calibration's last start
  int     lv_path_stops = 0;           // stops that came in the path step
  always @(posedge wclk) begin
    if (ready && lane.far_deaf) lv_ready_live++;
    if (cal && lane.far_deaf) lv_sent = 1'b1;
    if (dut.cal_start) lv_sent = 1'b0;
    if (dut.cal_done && lv_sent) lv_done_live++;
    if (dut.cal_live) lv_live_pulses++;
    if (dut.cal_live && dut.u_cal.step == 4'd0) lv_path_stops++;
  end

  task automatic c_cal_live_line();
    int last;
    bit to;
    logic [31:0] v;
    longint w0;
    max_ck2g = 200000;
    lane.far_prbs = 1'b1;
    lane.far_deaf = 1'b1;
    power_on(20);
    wait_words(4);
    wr(A_CALCFG, 32'h0000_0808);                   // cal_wait 8, cal_avg 8: 1,360 words a calibration
    wr(A_ADCFG, 32'h0340_0000 | 32'd4000);          // adapt_len 4000 words
    // (a) live through every attempt
    start_seq();
    w0 = wcnt;
    run_user(1 << S_READY | 1 << S_SAFE, 20000, last, to);
    rd(A_STATUS, v);
    chk(last == S_SAFE && v[15:12] == 4'(S_CAL1),
        $sformatf("live line: SAFE naming CAL1 (state %0d, STATUS %08h; visited %s)", last, v, st_list()));
    chk(v[23] && v[19:16] == 4'b0000, $sformatf("live line: STATUS[23] set, no time-out bit (STATUS %08h)", v));
    chk(lv_live_pulses == 3, $sformatf("live line: CAL1 stopped 3 times (1 + 2 retries): %0d", lv_live_pulses));
    chk(lv_done_live == 0 && lv_ready_live == 0,
        $sformatf("live line: no calibration ended on it (%0d), READY never (%0d cycles)", lv_done_live,
                  lv_ready_live));
    info($sformatf("live line: SAFE %0d words after the start", wcnt - w0));
    // (b) live through the first CAL1, idle from its first retry on
    lv_live_pulses = 0;
    start_seq();
    fork
      begin
        wait (lv_live_pulses == 1);
        lane.far_deaf = 1'b0;                      // the far end idles at last
        info($sformatf("late idle: the far end idles at word %0d", wcnt));
      end
      run_user(1 << S_READY | 1 << S_SAFE, 30000, last, to);
    join
    rd(A_STATUS, v);
    chk(last == S_READY && ready, $sformatf("late idle: READY (state %0d; visited %s)", last, st_list()));
    chk(v[23] && v[19:16] == 4'b0000, $sformatf("late idle: STATUS[23] set (sticky), no time-out (STATUS %08h)",
                                                v));
    chk(lv_live_pulses == 1 && lv_done_live == 0 && lv_ready_live == 0,
        $sformatf("late idle: one stop (%0d), no calibration ended on the live line (%0d), no READY while live (%0d)",
                  lv_live_pulses, lv_done_live, lv_ready_live));
    chk(cal_episodes >= 3, $sformatf("calibrations run: %0d", cal_episodes));
    cal_residuals("late idle, at READY", -1, 1'b1);
    wr(A_CTRL, 32'h0);
    wait_words(2);                                 // ready falls
    // (c) large path offsets, live through every attempt
    lane.far_deaf = 1'b1;
    for (int k = 0; k < 4; k++) begin
      real paths [4];
      paths = '{-150.0, -100.0, 100.0, 150.0};
      lane.path_off_mv = paths[k];
      lv_live_pulses = 0;
      lv_path_stops = 0;
      start_seq();
      run_user(1 << S_READY | 1 << S_SAFE, 20000, last, to);
      rd(A_STATUS, v);
      chk(last == S_SAFE && v[15:12] == 4'(S_CAL1) && v[23] && lv_live_pulses == 3 && lv_path_stops == 3,
          $sformatf("path offset %.0f mV: SAFE naming CAL1, STATUS[23] (STATUS %08h), %0d stops, %0d in the path step",
                    paths[k], v, lv_live_pulses, lv_path_stops));
      wr(A_CTRL, 32'h0);
    end
    lane.path_off_mv = 35.0;
    // (d) the second idle request ignored
    lane.far_deaf = 1'b0;
    lv_live_pulses = 0;
    start_seq();
    fork
      begin
        wait (`SEQ_STATE == 4'(S_REQ_IDLE2));
        lane.far_deaf = 1'b1;
      end
      run_user(1 << S_READY | 1 << S_SAFE, 30000, last, to);
    join
    rd(A_STATUS, v);
    chk(last == S_SAFE && v[15:12] == 4'(S_CAL2) && v[23] && v[19:16] == 4'b0000 && lv_live_pulses == 3,
        $sformatf("second request ignored: SAFE naming CAL2, STATUS[23], no time-out (STATUS %08h; %0d stops)", v,
                  lv_live_pulses));
    chk(lv_ready_live == 0, $sformatf("READY never while the far end sent (%0d cycles)", lv_ready_live));
    lane.far_deaf = 1'b0;
    wr(A_CTRL, 32'h0);
  endtask

  // ------------------------------------------------------------------------------------------------------
  // 16 cal_idle_level (DR21): on an idle line a detector whose offset sits on one detection level toggles
  // there on noise alone, and the calibration must still end (the other level, 2 det_lvl codes away, stays
  // quiet). In er's trim step the detector is ep (the odd pair parked at -127): its offset is placed on
  // +det_lvl and on -det_lvl codes (+-10 mV at 2.5 mV a code) and 0.5 mV either side; the other four slicers
  // share one offset, so the path code (their median) does not move with ep's. Each CAL1 ends (REQ_PRBS1),
  // STATUS[23] stays 0, and at each level at least one run shows a live run at that level alone. Then the
  // offsets of cases 6 and 6b on an idle line (path to 175 mV, slicers to +-150 mV, beyond every reach; case 6b's
  // with the built DACs' steps): no calibration stops.
  bit lvl_seen_p = 1'b0, lvl_seen_m = 1'b0;
  always @(posedge wclk) if (cal && dut.u_cal.step == 4'd1) begin
    if (dut.u_cal.live_p) lvl_seen_p = 1'b1;
    if (dut.u_cal.live_m) lvl_seen_m = 1'b1;
  end

  task automatic c_cal_idle_level();
    int last;
    bit to;
    logic [31:0] v, t0v;
    real path_res, lvl, o_ep, target;
    int hit_p, hit_m;
    max_ck2g = 200000;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    wr(A_CALCFG, 32'h0000_0808);
    rd(A_LOSCFG, v);
    lvl = lane.th_lsb_mv * real'(v[22:16]);
    lane.path_off_mv = 35.5;
    lane.os_mv = '{0.0, 0.0, 0.0, 0.0, 0.0};
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
    rd(A_TRIM0, t0v);
    path_res = lane.path_off_mv - po_mv(t0v[6:0]);
    info($sformatf("path residual %.2f mV with the four slicers at one offset; level %.1f mV", path_res, lvl));
    wr(A_CTRL, 32'h0);
    hit_p = 0;
    hit_m = 0;
    for (int k = 0; k < 6; k++) begin
      target = ((k < 3) ? lvl : -lvl) + 0.5 * real'(k % 3 - 1);
      lane.os_mv[0] = target - path_res;
      lvl_seen_p = 1'b0;
      lvl_seen_m = 1'b0;
      start_seq();
      run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
      rd(A_STATUS, v);
      rd(A_TRIM0, t0v);
      o_ep = lane.os_mv[0] + lane.path_off_mv - po_mv(t0v[6:0]);
      chk(last == S_REQ_PRBS1 && !v[23],
          $sformatf("ep at %.2f mV (level %.1f mV): CAL1 ended, STATUS[23] %0b; a live run at + %0b, at - %0b",
                    o_ep, (k < 3) ? lvl : -lvl, v[23], lvl_seen_p, lvl_seen_m));
      if (k < 3 && lvl_seen_p) hit_p++;
      if (k >= 3 && lvl_seen_m) hit_m++;
      wr(A_CTRL, 32'h0);
    end
    chk(hit_p >= 1 && hit_m >= 1,
        $sformatf("the scan reached each level: live runs at + alone in %0d runs, at - alone in %0d", hit_p, hit_m));
    // the offsets of cases 6 and 6b
    begin
      real mv [15][6];
      //          path    ep      em      op      om      er
      mv = '{'{ 35.0,  21.0,  -14.0,    9.0,  -26.0,   17.0}, '{ 40.0,  88.0,   84.0,  -84.0,  -88.0,    5.0},
             '{ 30.0,  60.0,  -55.0,  -50.0,   58.0,    5.0}, '{ 40.0,  88.0,  -86.0,  -84.0,   82.0,    5.0},
             '{-60.0, -88.0,  -80.0,   80.0,   85.0,  -10.0}, '{110.0,  -5.0,    4.0,   12.0,   -9.0,    2.0},
             '{ 35.0,  21.0,  -14.0,    9.0,  -26.0,  140.0}, '{ 35.0,  21.0,  -14.0,    9.0, -150.0,   17.0},
             '{-20.0, -145.0,  10.0,   -8.0,   15.0,   -3.0}, '{175.0,  21.0,  -14.0,    9.0,  -26.0,   17.0},
             '{ 35.0,  21.0,  -14.0,    9.0,  -26.0,   17.0}, '{-22.0,  -7.3,   12.9,   30.2,  -18.6,    5.7},
             '{ 80.0,   3.1,   -2.2,    1.4,   -3.9,    2.6}, '{ 35.0,  21.0,  -14.0,    9.0,  -26.0,  160.0},
             '{ 20.0, 140.0,   -6.0,    4.0,   -9.0,    3.0}};
      for (int k = 0; k < 15; k++) begin
        if (k == 10) begin
          lane.th_lsb_mv = 2.44;
          lane.trim_lsb_mv = 4.05;
          lane.po_lsb_mv = 2.30;
          lane.po_msb_weak = 5.0;
        end
        lane.path_off_mv = mv[k][0];
        lane.os_mv = '{mv[k][1], mv[k][2], mv[k][3], mv[k][4], mv[k][5]};
        lv_live_pulses = 0;
        start_seq();
        run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
        rd(A_STATUS, v);
        chk(last == S_REQ_PRBS1 && !v[23] && lv_live_pulses == 0,
            $sformatf("idle, offsets %.0f / %.1f %.1f %.1f %.1f %.1f mV: CAL1 ended without a stop (STATUS %08h, %0d stops)",
                      mv[k][0], mv[k][1], mv[k][2], mv[k][3], mv[k][4], mv[k][5], v, lv_live_pulses));
        wr(A_CTRL, 32'h0);
      end
    end
  endtask

  // ------------------------------------------------------------------------------------------------------
  // lane_latency (DR26): the least waits that the registers accept, on the lane with its latency (tb/lane_model.sv
  // decides each bit with the codes that the logic drove the lane's latency before the bit's sampling instant:
  // doc/logic.md, "The lane's latency"). The case writes cal_wait 1, cal_avg 1 and blank_words 0, which the
  // registers hold at their floors 3, 1 and 3, and runs the sequence on the default lane from the reset codes to
  // READY. After each calibration every slicer's residual lies within case 6's bound (one trim step and three
  // noise sigmas) and its threshold error within one code, on its side (case 6b), with a tolerance of five times
  // the spread of a 50 % point over a test's 16 samples (1.25 x 1 mV / 4); the adaptation ends with dLev where the
  // lane's main cursor puts it (its mean over ADAPT2's last 1,024 words within one code of h0 at the adapted CTLE
  // code, dLev LSB = h0: doc/logic.md, "Adaptation core"), READY, locked, no error. Below the floors the SAR
  // reads each test on the code before (doc/design-notes.md, "lane latency: the waits below the lane's latency").
  localparam int LL_TAIL = 1024;
  bit     ll_on = 1'b0;
  int     ll_dl [LL_TAIL], ll_ct [LL_TAIL];   // dLev and the CTLE code after each ADAPT2 word
  longint ll_n = 0;
  always @(posedge wclk) begin
    bit was;
    was = ll_on && (`SEQ_STATE == 4'(S_ADAPT2));
    #1;
    if (was) begin
      ll_dl[ll_n % LL_TAIL] = int'(dut.a_dl);
      ll_ct[ll_n % LL_TAIL] = int'(ctle);
      ll_n++;
    end
  end

  task automatic ll_cal_check(input string tag);
    logic [31:0] tov;
    int o [5];
    real q [5], th, tol;
    string names [5];
    names = '{"ep", "em", "op", "om", "er"};
    th = lane.th_lsb_mv;
    tol = 5.0 * 1.25 * lane.noise_mv / 4.0;
    cal_residuals(tag, -1, 1'b1);                   // res_mv: each slicer's residual after its trim
    rd(A_THOFS, tov);
    o[4] = tho_code(tov[3:0]);
    o[0] = tho_code(tov[7:4]);
    o[1] = tho_code(tov[11:8]);
    o[2] = tho_code(tov[15:12]);
    o[3] = tho_code(tov[19:16]);
    for (int x = 0; x < 5; x++) begin
      bit below;
      below = (x == 0 || x == 2 || x == 4);
      q[x] = th * real'(o[x]) - res_mv[x];
      chk(q[x] <= th + tol && q[x] >= -th - tol && (below ? (q[x] <= tol) : (q[x] >= -tol)),
          $sformatf("%s: slicer %s threshold offset %0d, error %.2f mV within one code (%.2f mV) %s its 50 %% point",
                    tag, names[x], o[x], q[x], th, below ? "at or below" : "at or above"));
    end
  endtask

  task automatic c_lane_latency();
    int last;
    bit to;
    logic [31:0] v, b, e;
    real m_dl, m_ct, h0c;
    longint n;
    max_ck2g = 400000;
    lane.far_prbs = 1'b0;
    info($sformatf("the lane's latency %.3f UI (%.1f ps)", lane.latency_ui, lane.latency_ui * lane_latency::UI_PS));
    power_on(20);
    wait_words(4);
    wr(A_CALCFG, 32'h0000_0101);                    // cal_wait 1, cal_avg 1
    wr(A_ADCFG, 32'h0040_2000);                     // blank_words 0, blk_log2 4, adapt_len 8192
    rd(A_CALCFG, v);
    chk(v == 32'h0000_0103, $sformatf("CALCFG <- 00000101 holds cal_wait %0d, cal_avg %0d (3, 1)", v[7:0], v[15:8]));
    rd(A_ADCFG, v);
    chk(v == 32'h0340_2000, $sformatf("ADCFG <- 00402000 holds blank_words %0d (3)", v[27:24]));
    ll_on = 1'b1;
    start_seq();
    run_user(1 << S_REQ_PRBS1 | 1 << S_SAFE, 4000, last, to);
    chk(last == S_REQ_PRBS1 && !to, $sformatf("CAL1 ran to its end (state %0d)", last));
    ll_cal_check("CAL1");
    run_user(1 << S_REQ_PRBS2 | 1 << S_SAFE, 30000, last, to);
    chk(last == S_REQ_PRBS2 && !to, $sformatf("ADAPT1 and CAL2 ran to their ends (state %0d)", last));
    ll_cal_check("CAL2");
    run_user(1 << S_READY | 1 << S_SAFE, 30000, last, to);
    rd(A_CHK_BITS, b);
    rd(A_CHK_ERRS, e);
    chk(last == S_READY && !to && locked && ready && e == 0 && b > 0,
        $sformatf("READY (state %0d; visited %s): locked %0b, %0d bits, %0d errors", last, st_list(), locked, b, e));
    n = (ll_n < LL_TAIL) ? ll_n : LL_TAIL;
    chk(ll_n >= LL_TAIL, $sformatf("ADAPT2 ran %0d words (the mean takes the last %0d)", ll_n, LL_TAIL));
    m_dl = 0.0;
    m_ct = 0.0;
    for (int i = 0; i < n; i++) begin
      m_dl += real'(ll_dl[i]);
      m_ct += real'(ll_ct[i]);
    end
    m_dl = (n > 0) ? m_dl / real'(n) : -1.0;
    m_ct = (n > 0) ? m_ct / real'(n) : -1.0;
    h0c = lane.cursor(0, int'(ctle)) / lane.th_lsb_mv;
    info($sformatf("ADAPT2's last %0d words: CTLE mean %.2f, dLev mean %.2f; codes at READY: ctle %0d, h1 %0d, dLev %0d, h2 %0d",
                   n, m_ct, m_dl, ctle, dut.a_h1, dut.a_dl, dut.a_h2));
    chk(fabs(m_dl - h0c) <= 1.0, $sformatf("dLev's mean %.2f within one code of h0 at CTLE %0d (%.2f codes)", m_dl,
                                           ctle, h0c));
    codes_match_ports("READY");
  endtask

  // ------------------------------------------------------------------------------------------------------
  // los_dead_line (DR25): a far end that acknowledges req_prbs but stays idle, on the model's tt lane
  // (tb/lanes/tt.lane) with 1 mV of noise, each slicer's offset drawn at 30 mV sigma and the calibration run
  // first, so that at the reset codes (h1 0, h2 0) every data slicer sits within about a code of the idle
  // level and its decisions are random. Over LD_SEEDS seeds (each a run of the sequence with short time-outs):
  // los high in every ADAPT1 word after los_words, the codes at their reset values in every ADAPT1 word, SAFE
  // at the adapt time-out. The transition rule's own verdict on the same words is counted (info): it is what
  // the review's run saw live.
  localparam int LD_SEEDS = 20;
  localparam int LD_TO_ADAPT = 400;             // words a try of ADAPT1 may take (TO_ADAPT)
  bit     ld_on = 1'b0;
  longint ld_words = 0, ld_los_low = 0, ld_moved = 0, ld_trans_live = 0;
  int     ld_in_step = 0;                       // words since ADAPT1 (or its retry) started
  logic [3:0] ld_state_q = '0;
  logic [3:0] ld_retries_q = '0;
  logic [31:0] ld_rc;                           // the reset codes as CODES reads them (ctle, h1, dLev, h2)
  always @(posedge wclk) begin
    #5;
    if (ld_on && `SEQ_STATE == 4'(S_ADAPT1)) begin
      if (ld_state_q != 4'(S_ADAPT1) || dut.u_seq.retries != ld_retries_q) ld_in_step = 0;
      ld_in_step++;
      if (ld_in_step > 4) begin                  // los_words 4: the words after them
        ld_words++;
        if (!los) ld_los_low++;
        if ({dut.a_h2, dut.a_dl, dut.a_h1, 4'd0, ctle} != ld_rc) ld_moved++;
        if (!dut.u_los.quiet) ld_trans_live++;
      end
    end
    ld_state_q = `SEQ_STATE;
    ld_retries_q = dut.u_seq.retries;
  end

  task automatic c_los_dead_line();
    int last, safe_ok;
    bit to;
    logic [31:0] v, c;
    bit [31:0] st;
    real spare;
    bit have;
    max_ck2g = 4 * 64'(LD_SEEDS) * 4200;
    chk(lanef.loaded, $sformatf("the lane file %s loaded (%s)", lanef.lane_path, lanef.load_error));
    if (!lanef.loaded) return;
    use_file = 1'b1;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    wr(A_CALCFG, 32'h0000_0808);               // cal_wait 8, cal_avg 8: 85 x 16 words a calibration
    wr(A_TO_ADAPT, 32'(LD_TO_ADAPT));
    rd(A_RSTCODES, ld_rc);
    ld_rc = {ld_rc[31:24], ld_rc[23:16], ld_rc[15:8], 4'd0, ld_rc[3:0]};
    u_switch_prbs = 1'b0;                        // the far end acknowledges req_prbs and stays idle
    safe_ok = 0;
    for (int seed = 1; seed <= LD_SEEDS; seed++) begin
      string offs;
      st = 32'h5EED_0000 ^ (32'(seed) * 32'h9E37_79B9);
      have = 1'b0;
      offs = "";
      for (int x = 0; x < 5; x++) begin
        lanef.slicer_mv[x] = 30.0 * tb_rand::gauss(st, spare, have);
        offs = {offs, $sformatf(" %.1f", lanef.slicer_mv[x])};
      end
      lanef.noise_state = 32'h1234_5678 ^ (32'(seed) * 32'h85EB_CA6B);
      if (lanef.noise_state == 0) lanef.noise_state = 32'h1;
      ld_on = 1'b1;
      start_seq();
      run_user(1 << S_SAFE | 1 << S_READY | 1 << S_REQ_IDLE2, 8000, last, to);
      ld_on = 1'b0;
      rd(A_STATUS, v);
      rd(A_CODES, c);
      info($sformatf("seed %0d: slicer offsets er ep em op om%s mV; state %0d, STATUS %08h, CODES %08h", seed, offs,
                     last, v, c));
      if (last == S_SAFE && v[15:12] == 4'(S_ADAPT1) && v[19:16] == 4'b0100 && c == ld_rc) safe_ok++;
      wr(A_CTRL, 32'h0);
    end
    u_switch_prbs = 1'b1;
    chk(safe_ok == LD_SEEDS, $sformatf("SAFE at the adapt time-out (fail_state ADAPT1, to_adapt alone) with the reset codes in %0d of %0d seeds",
                                       safe_ok, LD_SEEDS));
    chk(ld_words >= 64'(LD_SEEDS) * 3 * (LD_TO_ADAPT - 8),
        $sformatf("%0d ADAPT1 words counted over %0d seeds (3 tries of %0d words each)", ld_words, LD_SEEDS,
                  LD_TO_ADAPT));
    chk(ld_los_low == 0, $sformatf("los high in every ADAPT1 word after los_words: %0d of %0d words low", ld_los_low,
                                   ld_words));
    chk(ld_moved == 0, $sformatf("the codes at their reset values in every ADAPT1 word: %0d of %0d words moved",
                                 ld_moved, ld_words));
    info($sformatf("the transition rule alone (los_min 4) called %0d of these %0d words live", ld_trans_live,
                   ld_words));
  endtask

  // ------------------------------------------------------------------------------------------------------
  // los_small_cursor (DR25; signoff/pending adapt-lockup): the model's tt lane with every cursor scaled by 0.13
  // (h0 6.6 mV at CTLE code 8), the far end as asked: a live line whose eye the reset codes leave closed and
  // whose decisions may stop moving. No ADAPT word after the step's first detector pair (2 L + blank words) has
  // los = 1, whether or not the eye then opens; the sequence then ends where it ends (READY or SAFE at CHECK).
  longint sc_words = 0, sc_los = 0;
  bit     sc_on = 1'b0;
  int     sc_in_step = 0;
  logic [3:0] sc_state_q = '0;
  always @(posedge wclk) begin
    #5;
    if (sc_on && (`SEQ_STATE == 4'(S_ADAPT1) || `SEQ_STATE == 4'(S_ADAPT2))) begin
      if (sc_state_q != `SEQ_STATE) sc_in_step = 0;
      sc_in_step++;
      if (sc_in_step > 2 * 16 + 4) begin         // the first pair (blk_log2 4) and its verdict
        sc_words++;
        if (los) sc_los++;
      end
    end
    sc_state_q = `SEQ_STATE;
  end

  task automatic c_los_small_cursor();
    int last;
    bit to;
    logic [31:0] v, c;
    max_ck2g = 4 * 30000;
    chk(lanef.loaded, $sformatf("the lane file %s loaded (%s)", lanef.lane_path, lanef.load_error));
    if (!lanef.loaded) return;
    for (int k = 0; k < 16; k++) for (int i = 0; i < lanef.nk; i++) lanef.cur[k][i] *= 0.13;
    info($sformatf("cursors x 0.13: h0 %.2f mV, h1 %.2f mV at CTLE code 8", lanef.cur[8][lanef.n_pre],
                   lanef.cur[8][lanef.n_pre + 1]));
    use_file = 1'b1;
    lane.far_prbs = 1'b0;
    power_on(20);
    wait_words(4);
    wr(A_CALCFG, 32'h0000_0808);
    wr(A_TO_CHECK, 32'd200);
    wr(A_SEQCFG, 32'd0);
    sc_on = 1'b1;
    start_seq();
    run_user(1 << S_SAFE | 1 << S_READY, 26000, last, to);
    sc_on = 1'b0;
    rd(A_STATUS, v);
    rd(A_CODES, c);
    info($sformatf("the sequence ended in state %0d (visited %s), STATUS %08h, CODES ctle %0d h1 %0d dLev %0d h2 %0d",
                   last, st_list(), v, c[3:0], s8(c[15:8]), c[23:16], s8(c[31:24])));
    chk(!to && (last == S_READY || (last == S_SAFE && v[15:12] == 4'(S_CHECK))),
        $sformatf("both adapt steps ended (state %0d, fail_state %0d)", last, v[15:12]));
    chk(sc_words > 2 * 8000, $sformatf("%0d ADAPT words after the first pairs", sc_words));
    chk(sc_los == 0, $sformatf("a live line with a small main cursor: %0d of %0d ADAPT words with los = 1", sc_los,
                               sc_words));
    wr(A_CTRL, 32'h0);
  endtask
