// adapt — the sign-sign LMS core: h1, dLev, h2 and the CTLE code, bit for bit as the logic page's
// "Adaptation core" (the model's adaptation core follows the same text and the logic bench compares the
// two word by word).
//
// Review items kept here:
//  - DR3: one error slicer cannot tell h1 from dLev; its threshold alternates in blocks of 2^blk_log2 words
//    between h1 + dLev (block 0, current bit 1) and h1 - dLev (block 1, current bit 0), both after a 1, and
//    the first blank_words words of each block are not used while the threshold settles.
//  - DR13: h2 is a signed counter (the lane takes it as sign and magnitude).
//  - DR5: every counter is clamped at its DAC's reach, with a sticky flag, so every threshold stays in +-127.
//  - second review, case 1: run and freeze (loss of signal) are the only gates; checker lock is not one.
//
// LATENCY (for benches that drive this module directly): the word presented in the wclk cycle that starts
// at rising edge n (data, err, run, freeze, load and the configuration all taken in that cycle) is
// processed at rising edge n+1; its outputs (h1, dl, h2, ctle, th_er, the clamp flags) are combinational
// functions of the registers and so show that word's update from edge n+1 until edge n+2. One register
// stage: sample the outputs just before edge n+2 (or just after n+1) and compare them with the model's
// outputs for that word. After reset the outputs are all 0 (th_er = 0) until load.
//
// Per word (k = 2i+1 is error sample i's bit; the bit before data[0] is p[2], then p[1], p[0]):
//   d(k) = data[2i+1], d(k-1) = data[2i], d(k-2) = data[2i-1] (p[2] for i = 0), d(k-3) = data[2i-2] (p[1]).
//   block = (w >> blk_log2) & 1, blank = (w & (L-1)) < blank_words, lvl = 1 - block, L = 2^blk_log2
//   valid(i) = run & ~freeze & ~blank & d(k-1) = 1 & d(k) = lvl,  s(i) = err[i] ? +1 : -1
//   V_h1 = sum s, V_dl = sum s*d+-(k), V_h2 = sum s*d+-(k-2), V_ct = sum s*d+-(k-3)   (over valid samples)
//   c_h1 <- clamp(c_h1 + (V_h1 << sh_tap), -127*64, 127*64+63)
//   c_h2 <- clamp(c_h2 + (V_h2 << sh_tap), -63*64, 63*64+63)
//   c_ct <- clamp(c_ct + (V_ct << sh_ct), 0, 15*512+511)
//   c_dl <- clamp(c_dl + (V_dl << sh_tap), 0, (127 - |new c_h1 >>> 6|)*64+63)
//   w    <- run ? w + 1 : 0 (16 bits, wrapping);  p <- data[31:29]  (every word, whatever run and freeze)
// Codes: h1 = c_h1 >>> 6, dl = c_dl >>> 6, h2 = c_h2 >>> 6, ctle = c_ct >>> 9 (floor shifts).
// th_er = h1 + dl if the NEXT word's block (that of the updated w) is 0, else h1 - dl.
// Literal reading (contract): the update and its clamps are applied at every word that is not a load,
// run or not; with no valid sample every vote is 0, so a counter only moves if it lies outside its clamp
// (possible only just after a load of reset codes outside the dLev reach), and then the clamp sets its flag.
// load (a word of its own: that word's votes are dropped) sets each counter to its reset code shifted up by
// its fraction bits, w to 0 and clears the four clamp flags; p is updated on that word as on every other.
module adapt (
  input  logic              clk,          // wclk
  input  logic              rst_n,
  input  logic              load,         // from the sequencer at the start of a sequence
  input  logic              run,          // the sequencer is in an adapt step
  input  logic              freeze,       // loss of signal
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
  output logic signed [7:0] h1,           // -127..127
  output logic [7:0]        dl,           // 0..127 - |h1|
  output logic signed [7:0] h2,           // -63..63
  output logic [3:0]        ctle,         // 0..15
  output logic signed [7:0] th_er,        // error threshold for the next word
  output logic              clamp_h1,     // sticky until load
  output logic              clamp_dl,
  output logic              clamp_h2,
  output logic              clamp_ct
);

  // Counters: 16-bit signed holds every loaded code and every clamped value.
  logic signed [15:0] c_h1, c_dl, c_h2, c_ct;
  logic [15:0]        w;      // block counter
  // p[0] (the previous word's data[29]) is history as the contract names it, but no vote reads d(k-4).
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0]         p;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- votes of this word ----
  logic [34:0]        x;       // x[j+3] = data[j], x[2:0] = p: x[2i+4] = d(k), x[2i+3] = d(k-1), ...
  logic [15:0]        blk_mask;
  logic               block, blank, lvl;
  logic signed [5:0]  v_h1, v_dl, v_h2, v_ct;   // each -16..16
  logic signed [5:0]  s;

  always_comb begin
    x        = {data, p};
    blk_mask = (16'd1 << blk_log2) - 16'd1;
    block    = w[blk_log2];
    blank    = (w & blk_mask) < 16'(blank_words);
    lvl      = ~block;
    v_h1 = '0; v_dl = '0; v_h2 = '0; v_ct = '0;
    for (int i = 0; i < 16; i++) begin
      s = err[i] ? 6'sd1 : -6'sd1;
      if (run && !freeze && !blank && x[2*i+3] && (x[2*i+4] == lvl)) begin
        v_h1 = v_h1 + s;                                // d+-(k-1) = +1
        v_dl = x[2*i+4] ? (v_dl + s) : (v_dl - s);      // s * d+-(k)
        v_h2 = x[2*i+2] ? (v_h2 + s) : (v_h2 - s);      // s * d+-(k-2)
        v_ct = x[2*i+1] ? (v_ct + s) : (v_ct - s);      // s * d+-(k-3)
      end
    end
  end

  // ---- the update, in the contract's order: h1, h2, ctle, then dLev against the new h1 ----
  // 24-bit sums: a vote of +-16 shifted by up to 15 plus a 16-bit counter never overflows, so any sh_ct the
  // port can carry gives the model's unbounded-integer result.
  logic signed [23:0] sum_h1, sum_h2, sum_ct, sum_dl;
  // The clamped values fit 16 bits; their upper bits are sign copies and are not stored.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [23:0] new_h1, new_h2, new_ct, new_dl;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [23:0] dl_hi;
  logic signed [23:0] h1_code_new;
  logic               cut_h1, cut_h2, cut_ct, cut_dl;

  always_comb begin
    sum_h1 = 24'(c_h1) + (24'(v_h1) <<< sh_tap);
    sum_h2 = 24'(c_h2) + (24'(v_h2) <<< sh_tap);
    sum_ct = 24'(c_ct) + (24'(v_ct) <<< sh_ct);
    sum_dl = 24'(c_dl) + (24'(v_dl) <<< sh_tap);

    cut_h1 = (sum_h1 < -24'sd8128) || (sum_h1 > 24'sd8191);    // -127*64 .. 127*64+63
    new_h1 = (sum_h1 < -24'sd8128) ? -24'sd8128 : (sum_h1 > 24'sd8191) ? 24'sd8191 : sum_h1;

    cut_h2 = (sum_h2 < -24'sd4032) || (sum_h2 > 24'sd4095);    // -63*64 .. 63*64+63
    new_h2 = (sum_h2 < -24'sd4032) ? -24'sd4032 : (sum_h2 > 24'sd4095) ? 24'sd4095 : sum_h2;

    cut_ct = (sum_ct < 24'sd0) || (sum_ct > 24'sd8191);         // 0 .. 15*512+511
    new_ct = (sum_ct < 24'sd0) ? 24'sd0 : (sum_ct > 24'sd8191) ? 24'sd8191 : sum_ct;

    h1_code_new = new_h1 >>> 6;                                   // the new h1 code, -127..127
    dl_hi  = ((24'sd127 - ((h1_code_new < 0) ? -h1_code_new : h1_code_new)) <<< 6) + 24'sd63;
    cut_dl = (sum_dl < 24'sd0) || (sum_dl > dl_hi);
    new_dl = (sum_dl < 24'sd0) ? 24'sd0 : (sum_dl > dl_hi) ? dl_hi : sum_dl;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_h1 <= '0; c_dl <= '0; c_h2 <= '0; c_ct <= '0;
      w    <= '0;
      p    <= '0;
      clamp_h1 <= 1'b0; clamp_dl <= 1'b0; clamp_h2 <= 1'b0; clamp_ct <= 1'b0;
    end else begin
      p <= data[31:29];                 // history moves at every word, whatever run, freeze or load
      if (load) begin
        c_h1 <= 16'(rc_h1) <<< 6;       // reset code, fraction bits zero
        c_dl <= 16'({1'b0, rc_dl}) <<< 6;
        c_h2 <= 16'(rc_h2) <<< 6;
        c_ct <= 16'({1'b0, rc_ctle}) <<< 9;
        w    <= '0;
        clamp_h1 <= 1'b0; clamp_dl <= 1'b0; clamp_h2 <= 1'b0; clamp_ct <= 1'b0;
      end else begin
        c_h1 <= new_h1[15:0];
        c_h2 <= new_h2[15:0];
        c_ct <= new_ct[15:0];
        c_dl <= new_dl[15:0];
        w    <= run ? (w + 16'd1) : 16'd0;   // counts every run word, frozen or not
        if (cut_h1) clamp_h1 <= 1'b1;
        if (cut_h2) clamp_h2 <= 1'b1;
        if (cut_ct) clamp_ct <= 1'b1;
        if (cut_dl) clamp_dl <= 1'b1;
      end
    end
  end

  // ---- outputs: the codes after the last update, and the error threshold for the next word ----
  // Codes at full width; the ports take the low bits (the clamps make the rest sign copies).
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [15:0] h1_full, dl_full, h2_full, ct_full;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [15:0] th_full;
  always_comb begin
    h1_full = c_h1 >>> 6;
    dl_full = c_dl >>> 6;
    h2_full = c_h2 >>> 6;
    ct_full = c_ct >>> 9;
    th_full = w[blk_log2] ? (h1_full - dl_full) : (h1_full + dl_full);
  end

  // The clamps keep every code within its port's width, so the upper bits dropped here are sign copies.
  // th_er is limited to +-127 only so that no out-of-range reset code (cut at the first word after a load)
  // can put -128 or a wrapped value on the DAC; with the counters in their clamps this never cuts.
  assign h1   = h1_full[7:0];
  assign dl   = dl_full[7:0];
  assign h2   = h2_full[7:0];
  assign ctle = ct_full[3:0];
  assign th_er = (th_full > 16'sd127) ? 8'sd127 : (th_full < -16'sd127) ? -8'sd127 : th_full[7:0];

endmodule
