// adapt — the sign-sign LMS core: h1, dLev, h2 and the CTLE code, and the error slicer's schedule.
// Each word's error samples vote on every code through up/down counters clamped at their DACs' reach; the
// error slicer alternates between adaptation blocks (h1 + dLev, h1 - dLev) and loss-of-signal detector blocks.
// Two stages: a word's votes are held and act at the end of the next word; at a step's end each code is set to
// its mean over the step's last words. Equations, schedule and latency: doc/logic.md, "Adaptation core".
module adapt (
  input  logic              clk,          // wclk
  input  logic              rst_n,
  input  logic              load,         // from the sequencer at the start of a sequence
  input  logic              run,          // the sequencer is in an adapt step
  input  logic              freeze,       // loss of signal
  input  logic              probe,        // los_det: the decisions stopped moving; check the line
  input  logic              hold,         // a calibration runs: the schedule waits at its start
  input  logic              avg,          // one of the step's last 2^avg_log2 words: its codes are summed
  input  logic              fin,          // the word after the step's end: the counters take the means
  input  logic [31:0]       data,
  input  logic [15:0]       err,
  input  logic [3:0]        blk_log2,     // ADCFG[23:20], 1..8 (register clamps); any 0..15 computes
  input  logic [3:0]        blank_words,  // ADCFG[27:24]
  input  logic [2:0]        sh_tap,       // ADGAIN[2:0], 0..6
  input  logic [3:0]        sh_ct,        // ADGAIN[11:8], 0..9
  input  logic [3:0]        rc_ctle,      // RSTCODES reset codes
  input  logic signed [7:0] rc_h1,
  input  logic [7:0]        rc_dl,
  input  logic signed [7:0] rc_h2,
  input  logic [6:0]        los_lvl,      // LOSCFG[30:24], >= 1: the detector blocks' level, codes
  input  logic [3:0]        avg_log2,     // ADGAIN[19:16], 0..10 (register clamps)
  output logic signed [7:0] h1,           // -127..127
  output logic [7:0]        dl,           // 0..127 - |h1|
  output logic signed [7:0] h2,           // -63..63
  output logic [3:0]        ctle,         // 0..15
  output logic signed [7:0] th_er,        // error threshold for the next word (a register)
  output logic              blk_nx,       // the block of the word after this one (th_er's register takes it)
  output logic              det,          // this word is in a detector block (b < 2)
  output logic              det_nx,       // the word after this one is in a detector block
  output logic              dcnt,         // this word: a detector word that counts
  output logic              dneg,         // this word's block is b = 1 (the lower level; adaptation: h1 - dLev)
  output logic              dstart,       // this word starts a detector pair
  output logic              dend,         // this word ends a detector pair
  output logic              jump,         // this word leaves an adaptation block for a detector pair
  output logic              clamp_h1,     // sticky until load
  output logic              clamp_dl,
  output logic              clamp_h2,
  output logic              clamp_ct
);

  // Counters: 16-bit signed holds every loaded code and every clamped value.
  logic signed [15:0] c_h1, c_dl, c_h2, c_ct;
  logic [3:0]         b, b_nx;     // block in the cycle
  logic [7:0]         wi, wi_nx;   // word in the block
  logic               run_q;       // run of the word before
  // p[0] (the previous word's data[29]) is history as the contract names it, but no vote reads d(k-4).
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0]         p;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- votes of this word ----
  logic [34:0]        x;       // x[j+3] = data[j], x[2:0] = p: x[2i+4] = d(k), x[2i+3] = d(k-1), ...
  logic [7:0]         blk_mask;
  logic               a_blk, block, blank, lvl, restart, blk_end;
  logic signed [5:0]  v_h1, v_dl, v_h2, v_ct;   // each -16..16
  logic signed [5:0]  q_h1, q_dl, q_h2, q_ct;   // held votes: the previous word's

  // popcount of 16 bits as a balanced tree
  function automatic logic [4:0] pop16(input logic [15:0] m);
    logic [1:0] l1 [8];
    logic [2:0] l2 [4];
    logic [3:0] l3 [2];
    for (int j = 0; j < 8; j++) l1[j] = {1'b0, m[2*j]} + {1'b0, m[2*j+1]};
    for (int j = 0; j < 4; j++) l2[j] = {1'b0, l1[2*j]} + {1'b0, l1[2*j+1]};
    for (int j = 0; j < 2; j++) l3[j] = {1'b0, l2[2*j]} + {1'b0, l2[2*j+1]};
    return {1'b0, l3[0]} + {1'b0, l3[1]};
  endfunction

  logic [15:0] vm, ph1, pdl, ph2, pct;   // valid; valid and the vote is +1
  logic signed [5:0] nv;                 // #valid
  always_comb begin
    x        = {data, p};
    blk_mask = 8'((16'd1 << blk_log2) - 16'd1);
    a_blk    = |b[3:1];
    block    = b[0];
    blank    = wi < 8'(blank_words);
    lvl      = ~block;
    for (int i = 0; i < 16; i++) begin
      vm[i]  = run && !freeze && !probe && a_blk && !blank && x[2*i+3] && (x[2*i+4] == lvl);
      ph1[i] = vm[i] & err[i];
      pdl[i] = vm[i] & (err[i] ~^ x[2*i+4]);
      ph2[i] = vm[i] & (err[i] ~^ x[2*i+2]);
      pct[i] = vm[i] & (err[i] ~^ x[2*i+1]);
    end
    // V = (#agree) - (#disagree) = 2 * #agree - #valid
    nv   = 6'(signed'({1'b0, pop16(vm)}));
    v_h1 = 6'(signed'({1'b0, pop16(ph1), 1'b0})) - nv;
    v_dl = 6'(signed'({1'b0, pop16(pdl), 1'b0})) - nv;
    v_h2 = 6'(signed'({1'b0, pop16(ph2), 1'b0})) - nv;
    v_ct = 6'(signed'({1'b0, pop16(pct), 1'b0})) - nv;
  end

  // ---- the update: widths as needed (taps: 16-bit counter + 16 << 7; ctle: + 16 << 15) ----
  logic signed [17:0] sum_h1, sum_h2, sum_dl;
  logic signed [21:0] sum_ct;
  // The clamped values fit 16 bits; their upper bits are sign copies and are not stored.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [17:0] new_h1, new_h2, new_dl;
  logic signed [21:0] new_ct;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [11:0] xh, dd, dpx, dmx, xa;   // sum_h1 >>> 6, sum_dl >>> 6, dd + xh, dd - xh, min(|xh|, 127)
  logic signed [17:0] dl_hi;
  logic               cut_h1, cut_h2, cut_ct, cut_dl, dl_over;

  always_comb begin
    sum_h1 = 18'(c_h1) + (18'(q_h1) <<< sh_tap);
    sum_h2 = 18'(c_h2) + (18'(q_h2) <<< sh_tap);
    sum_ct = 22'(c_ct) + (22'(q_ct) <<< sh_ct);
    sum_dl = 18'(c_dl) + (18'(q_dl) <<< sh_tap);

    cut_h1 = (sum_h1 < -18'sd8128) || (sum_h1 > 18'sd8191);
    new_h1 = (sum_h1 < -18'sd8128) ? -18'sd8128 : (sum_h1 > 18'sd8191) ? 18'sd8191 : sum_h1;
    cut_h2 = (sum_h2 < -18'sd4032) || (sum_h2 > 18'sd4095);
    new_h2 = (sum_h2 < -18'sd4032) ? -18'sd4032 : (sum_h2 > 18'sd4095) ? 18'sd4095 : sum_h2;
    cut_ct = (sum_ct < 22'sd0) || (sum_ct > 22'sd8191);
    new_ct = (sum_ct < 22'sd0) ? 22'sd0 : (sum_ct > 22'sd8191) ? 22'sd8191 : sum_ct;

    // new h1 code = clamp(xh, -127, 127); sum_dl > (127 - |code|)*64 + 63  <=>  dd > 0 and dd + |xh| > 127
    xh  = 12'(sum_h1 >>> 6);
    dd  = 12'(sum_dl >>> 6);
    dpx = dd + xh;
    dmx = dd - xh;
    dl_over = (dd > 12'sd0) && (xh[11] ? (dmx > 12'sd127) : (dpx > 12'sd127));
    xa  = xh[11] ? ((xh < -12'sd127) ? 12'sd127 : -xh) : ((xh > 12'sd127) ? 12'sd127 : xh);
    dl_hi = (18'(12'sd127 - xa) <<< 6) + 18'sd63;
    cut_dl = (sum_dl < 18'sd0) || dl_over;
    new_dl = (sum_dl < 18'sd0) ? 18'sd0 : dl_over ? dl_hi : sum_dl;
  end

  // ---- the freeze: sums of the codes, their rounded means, the counters' values at fin ----
  logic signed [17:0] a_h1, a_h2;      // 1024 x -127..127
  logic [16:0]        a_dl;            // 1024 x 0..127
  logic [13:0]        a_ct;            // 1024 x 0..15
  // The rounded mean (a + 2^n / 2) >>> n as (a >>> n) + a[n-1] (0 for n = 0): the shift keeps only the code's
  // bits, and the rounding is an increment of them. The means fit their codes; the shifted sums' upper bits are
  // sign copies (or 0).
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [17:0] s_h1, s_h2;
  logic [16:0]        s_dl;
  logic [13:0]        s_ct;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               r_h1, r_dl, r_h2, r_ct;
  logic signed [7:0]  m_h1, m_h2;
  logic [6:0]         m_dl;
  logic [3:0]         m_ct;
  logic signed [15:0] f_h1, f_dl, f_h2, f_ct;       // the counters at fin
  logic signed [15:0] l_h1, l_dl, l_h2, l_ct;       // at load or fin: one select ahead of the update's
  function automatic logic rbit(input logic [17:0] a, input logic [3:0] n);
    return (n == 4'd0) ? 1'b0 : a[5'(n) - 5'd1];
  endfunction
  always_comb begin
    s_h1 = a_h1 >>> avg_log2;
    s_h2 = a_h2 >>> avg_log2;
    s_dl = a_dl >> avg_log2;
    s_ct = a_ct >> avg_log2;
    r_h1 = rbit(a_h1, avg_log2);
    r_h2 = rbit(a_h2, avg_log2);
    r_dl = rbit({1'b0, a_dl}, avg_log2);
    r_ct = rbit({4'd0, a_ct}, avg_log2);
    m_h1 = s_h1[7:0] + 8'(r_h1);
    m_h2 = s_h2[7:0] + 8'(r_h2);
    m_dl = s_dl[6:0] + 7'(r_dl);
    m_ct = s_ct[3:0] + 4'(r_ct);
    f_h1 = 16'({{2{m_h1[7]}}, m_h1, 6'd32});
    f_h2 = 16'({{2{m_h2[7]}}, m_h2, 6'd32});
    f_dl = 16'({3'd0, m_dl, 6'd32});
    f_ct = 16'({3'd0, m_ct, 9'd256});
    l_h1 = load ? 16'(rc_h1) <<< 6             : f_h1;   // reset code, fraction bits zero
    l_dl = load ? 16'({1'b0, rc_dl}) <<< 6     : f_dl;
    l_h2 = load ? 16'(rc_h2) <<< 6             : f_h2;
    l_ct = load ? 16'({1'b0, rc_ctle}) <<< 9   : f_ct;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_h1 <= '0; c_dl <= '0; c_h2 <= '0; c_ct <= '0;
      b    <= '0;
      wi   <= '0;
      run_q <= 1'b0;
      p    <= '0;
      q_h1 <= '0; q_dl <= '0; q_h2 <= '0; q_ct <= '0;
      clamp_h1 <= 1'b0; clamp_dl <= 1'b0; clamp_h2 <= 1'b0; clamp_ct <= 1'b0;
    end else begin
      p <= data[31:29];                 // history moves at every word, whatever run, freeze or load
      q_h1 <= load ? 6'sd0 : v_h1;      // the load word's votes are dropped
      q_dl <= load ? 6'sd0 : v_dl;
      q_h2 <= load ? 6'sd0 : v_h2;
      q_ct <= load ? 6'sd0 : v_ct;
      b     <= b_nx;                    // the schedule: every word, a load's included (it restarts it)
      wi    <= wi_nx;
      run_q <= run;
      if (load || fin) begin
        c_h1 <= l_h1;                   // a load's reset codes, or the freeze's means
        c_dl <= l_dl;
        c_h2 <= l_h2;
        c_ct <= l_ct;
        if (load) begin
          clamp_h1 <= 1'b0; clamp_dl <= 1'b0; clamp_h2 <= 1'b0; clamp_ct <= 1'b0;
        end
      end else begin
        c_h1 <= new_h1[15:0];
        c_h2 <= new_h2[15:0];
        c_ct <= new_ct[15:0];
        c_dl <= new_dl[15:0];
        if (cut_h1) clamp_h1 <= 1'b1;
        if (cut_h2) clamp_h2 <= 1'b1;
        if (cut_ct) clamp_ct <= 1'b1;
        if (cut_dl) clamp_dl <= 1'b1;
      end
    end
  end

  // ---- outputs: the codes after the last update; th_er from its register ----
  // Codes at full width; the ports take the low bits (the clamps make the rest sign copies).
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [15:0] h1_full, dl_full, h2_full, ct_full;
  /* verilator lint_on UNUSEDSIGNAL */
  always_comb begin
    h1_full = c_h1 >>> 6;
    dl_full = c_dl >>> 6;
    h2_full = c_h2 >>> 6;
    ct_full = c_ct >>> 9;
  end

  // the freeze's sums: the codes as they stand (before this word's update), in avg words without freeze
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_h1 <= '0; a_dl <= '0; a_h2 <= '0; a_ct <= '0;
    end else if (load || !avg) begin
      a_h1 <= '0; a_dl <= '0; a_h2 <= '0; a_ct <= '0;
    end else if (!freeze) begin
      a_h1 <= a_h1 + 18'(h1_full);
      a_dl <= a_dl + 17'(dl_full[6:0]);
      a_h2 <= a_h2 + 18'(h2_full);
      a_ct <= a_ct + 14'(ct_full[3:0]);
    end
  end

  // ---- the schedule: the next word's block, and this word's signals to los_det ----
  always_comb begin
    restart = load || hold || (run != run_q);
    jump    = run && a_blk && (freeze || probe);
    blk_end = (wi == blk_mask);
    if (restart || jump) begin
      b_nx  = 4'd0;
      wi_nx = 8'd0;
    end else if (blk_end) begin
      b_nx  = (b == 4'd1) ? (run ? 4'd2 : 4'd0) : (b + 4'd1);
      wi_nx = 8'd0;
    end else begin
      b_nx  = b;
      wi_nx = wi + 8'd1;
    end
    blk_nx = b_nx[0];
    det    = !a_blk;
    det_nx = ~|b_nx[3:1];
    dcnt   = !a_blk && !blank;
    dneg   = b[0];
    dstart = (b == 4'd0) && (wi == 8'd0);
    dend   = (b == 4'd1) && blk_end;
  end

  // th_er's register: the next word's block, h1 +- dLev of the codes now cut to +-127, or a detector level.
  // The cut acts only on codes loaded outside the dLev reach (|h1| + dLev > 127) before their first update.
  logic signed [9:0] th_p, th_m;
  logic signed [7:0] th_q, th_dp, th_dm;
  function automatic logic signed [7:0] cut127(input logic signed [9:0] v);
    return (v > 10'sd127) ? 8'sd127 : (v < -10'sd127) ? -8'sd127 : v[7:0];
  endfunction
  always_comb begin
    th_p   = 10'(h1_full) + 10'(dl_full);      // both candidates beside the block's select
    th_m   = 10'(h1_full) - 10'(dl_full);
    th_dp  = $signed({1'b0, los_lvl});         // the detector levels: +los_lvl, 1 - los_lvl
    th_dm  = 8'sd1 - $signed({1'b0, los_lvl});
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      th_q <= '0;
    else if (det_nx) th_q <= blk_nx ? th_dm : th_dp;
    else             th_q <= blk_nx ? cut127(th_m) : cut127(th_p);
  end

  // The clamps keep every code within its port's width, so the upper bits dropped here are sign copies.
  assign h1    = h1_full[7:0];
  assign dl    = dl_full[7:0];
  assign h2    = h2_full[7:0];
  assign ctle  = ct_full[3:0];
  assign th_er = th_q;

endmodule
