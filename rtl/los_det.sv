// los_det — loss of signal, word by word on wclk.
//
// A word is quiet when it holds fewer than los_min transitions within a phase: data[i] != data[i-2], the 30
// inside the word and the two from the previous word's last two bits (p, 0 after reset) to data[0] and
// data[1]. A transition between neighbouring bits would not do: with the far end idle and h1 not 0, the +h1
// slicer decides 0 and the -h1 slicer 1, so the look-ahead muxes make 1010... of an idle lane (31
// transitions a word; seen in the logic bench, case los_freeze). Within a phase, idle, constant and 1010
// words all give 0, and PRBS7 about 16 a word (d(i) xor d(i-2) of PRBS7 is PRBS7 again). los rises after los_words quiet words in a row and falls after los_words words
// in a row that are not quiet; it is 1 from reset. It freezes adaptation, and it is the only gate on
// adaptation (second review, case 1; DR9: a dead lane must not train or pass).
module los_det (
  input  logic        clk,        // wclk
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic [5:0]  los_min,    // LOSCFG[5:0]
  input  logic [7:0]  los_words,  // LOSCFG[15:8], >= 1 (the register block clamps it)
  output logic        los
);

  logic [1:0]  p;          // previous word's data[31:30]
  logic [7:0]  quiet_run;  // quiet words in a row (saturating)
  logic [7:0]  live_run;   // words in a row that are not quiet (saturating)
  logic [5:0]  trans;      // transitions of this word, 0..32
  logic        quiet;
  logic [7:0]  quiet_run_n, live_run_n;

  always_comb begin
    trans = 6'(data[0] ^ p[0]) + 6'(data[1] ^ p[1]);
    for (int i = 2; i < 32; i++) trans = trans + 6'(data[i] ^ data[i-2]);
    quiet = trans < los_min;
    quiet_run_n = quiet ? ((quiet_run == 8'hFF) ? quiet_run : quiet_run + 8'd1) : 8'd0;
    live_run_n  = quiet ? 8'd0 : ((live_run == 8'hFF) ? live_run : live_run + 8'd1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p         <= 2'b0;
      quiet_run <= 8'd0;
      live_run  <= 8'd0;
      los       <= 1'b1;   // a lane is lost until it has shown los_words live words
    end else begin
      p         <= data[31:30];
      quiet_run <= quiet_run_n;
      live_run  <= live_run_n;
      if (quiet && quiet_run_n >= los_words)      los <= 1'b1;
      else if (!quiet && live_run_n >= los_words) los <= 1'b0;
    end
  end

endmodule
