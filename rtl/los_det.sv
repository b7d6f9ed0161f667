// los_det — loss of signal, word by word on wclk: by amplitude, from the error slicer's detector pairs (DR25),
// and a probe from the decisions' transitions.
//
// Amplitude: adapt's schedule holds the error slicer at two fixed levels in detector blocks, D+ at +los_lvl and
// D- at 1 - los_lvl codes from its threshold offset (the offset is held on the side that reads 1, so the
// slicer's 50 % point lies between o_er and o_er + 1 and the two levels sit los_lvl - 1/2 codes either side
// of it). A counted detector word's error sample i is a hit when it reads 1 at D+ or 0 at D-, in group
// g = d(k-2) (k = 2i + 1: data[2i-1], the previous word's data[31] for i = 0), since the h2 tap subtracts
// from the error slicer's input a term set by d(k-2). n_sg counts the words of the pair at level s with a
// hit in group g; at the pair's last word (dend) los = 0 when some group counted los_words words at both
// levels, else 1. On an idle line each group's input is one level plus noise, which can reach at most one
// of two levels 2 los_lvl - 1 codes apart; a live line crosses both. los is 1 from reset and from a load,
// and holds between verdicts; adapt sees it as freeze in the next word.
// Probe: a word is quiet when it holds fewer than los_min transitions within a phase (data[i] != data[i-2]:
// the 30 inside the word and the two from the previous word's last two bits). After los_words words in a
// row that are not quiet the probe is armed; los_words quiet words in a row then raise it, and adapt leaves
// its adaptation block for a detector pair at once (jump, which disarms it). At adapted codes an idle line's
// decisions stop moving (the look-ahead turns it into 1010 or constants: within a phase, no transition), so
// the pair follows within los_words words and no vote is taken on the dead line meanwhile; a live line whose
// decisions stop (a closed eye) is checked once and adapts on. The transitions alone never set los.
module los_det (
  input  logic        clk,        // wclk
  input  logic        rst_n,
  input  logic        load,       // the sequencer's load: a new sequence
  input  logic [31:0] data,
  input  logic [15:0] err,
  input  logic        dcnt,       // adapt: a counted detector word
  input  logic        dneg,       // adapt: its level is D- (1 - los_lvl)
  input  logic        dstart,     // adapt: the first word of a pair (its counts start)
  input  logic        dend,       // adapt: the last word of a pair (the verdict)
  input  logic        jump,       // adapt: an adaptation block left for a pair (disarms the probe)
  input  logic [5:0]  los_min,    // LOSCFG[5:0]
  input  logic [7:0]  los_words,  // LOSCFG[15:8], >= 1 (the register block clamps it)
  output logic        los,
  output logic        probe
);

  logic [1:0]  p;          // previous word's data[31:30]
  logic [7:0]  quiet_run;  // quiet words in a row (saturating)
  logic [7:0]  live_run;   // words in a row that are not quiet (saturating)
  logic [5:0]  trans;      // transitions of this word, 0..32
  logic        quiet, armed, armed_n;
  logic [7:0]  quiet_run_n, live_run_n;

  always_comb begin
    trans = 6'(data[0] ^ p[0]) + 6'(data[1] ^ p[1]);
    for (int i = 2; i < 32; i++) trans = trans + 6'(data[i] ^ data[i-2]);
    quiet = trans < los_min;
    quiet_run_n = quiet ? ((quiet_run == 8'hFF) ? quiet_run : quiet_run + 8'd1) : 8'd0;
    live_run_n  = quiet ? 8'd0 : ((live_run == 8'hFF) ? live_run : live_run + 8'd1);
    armed_n     = jump ? 1'b0 : (!quiet && live_run_n >= los_words) ? 1'b1 : armed;
  end

  // ---- amplitude: hits of a counted detector word, by group ----
  logic [15:0] g, hit;
  logic        any0, any1;
  logic [7:0]  np0, np1, nm0, nm1;            // words with a hit: D+ group 0, 1; D- group 0, 1
  logic [7:0]  np0_n, np1_n, nm0_n, nm1_n;
  logic        live;
  function automatic logic [7:0] inc(input logic [7:0] n, input logic c, input logic on);
    return !on ? n : (c && n != 8'hFF) ? n + 8'd1 : n;
  endfunction
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      g[i]   = (i == 0) ? p[1] : data[2*i-1];
      hit[i] = err[i] ^ dneg;
    end
    any1  = |(hit & g);
    any0  = |(hit & ~g);
    np0_n = inc(dstart ? 8'd0 : np0, any0, dcnt && !dneg);
    np1_n = inc(dstart ? 8'd0 : np1, any1, dcnt && !dneg);
    nm0_n = inc(dstart ? 8'd0 : nm0, any0, dcnt && dneg);
    nm1_n = inc(dstart ? 8'd0 : nm1, any1, dcnt && dneg);
    live  = (np0_n >= los_words && nm0_n >= los_words) || (np1_n >= los_words && nm1_n >= los_words);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p         <= 2'b0;
      quiet_run <= 8'd0;
      live_run  <= 8'd0;
      armed     <= 1'b0;
      probe     <= 1'b0;
      np0 <= 8'd0; np1 <= 8'd0; nm0 <= 8'd0; nm1 <= 8'd0;
      los       <= 1'b1;   // a lane is lost until a detector pair has shown it live
    end else begin
      p         <= data[31:30];
      quiet_run <= quiet_run_n;
      live_run  <= live_run_n;
      np0 <= np0_n; np1 <= np1_n; nm0 <= nm0_n; nm1 <= nm1_n;
      if (load) begin
        armed <= 1'b0;
        probe <= 1'b0;
        los   <= 1'b1;
      end else begin
        armed <= armed_n;
        probe <= armed_n && quiet && (quiet_run_n >= los_words);
        if (dend) los <= !live;
      end
    end
  end

endmodule
