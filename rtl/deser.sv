// deser — the gearbox from the lane's 4-bit demux outputs at 2 GHz to the logic's 32-bit word at 500 MHz.
//
// It makes wclk (ck2g / 4) from a 2-bit counter that only rst_n resets: nothing else in the logic can stop
// or restart the word clock, so a soft restart or a retry never stops the clock that would end it (DR8).
// Which of the four captures starts a word is therefore fixed by rst_n and never changes. wclk is a register
// of its own that takes the counter's MSB one ck2g period late and that no logic reads: the counter and the
// word registers' enable read the counter, never the clock net.
//
// Capture: each ck2g rising edge samples de, do and er (they change 0–100 ps after ck2g falls, so they are
// half a ck2g period old and stable at the rising edge). The eight data bits of one capture, in time order,
// are do[0] de[0] do[1] de[1] do[2] de[2] do[3] de[3] (the odd word is one UI ahead), so capture c of a word
// gives data[8c+2j] = do[j], data[8c+2j+1] = de[j] and err[4c+j] = er[j]: err[i] is the error slicer's
// sample of the even bit data[2i+1]. data[0] is the oldest bit of the word, data[31] the newest.
//
// Timing: the fourth capture completes the word on the ck2g edge where the counter leaves 0 (wclk falls);
// the word is held there for four ck2g periods. wclk rises two ck2g periods later (counter leaves 2) and the
// word register on wclk takes it then, so data/err change on wclk's rising edge and are held a whole wclk
// cycle, with two ck2g periods of set-up and of hold between the domains.
// rst_n: asserted asynchronously, released synchronously to ck2g (by the lane); wclk's first rising edge
// comes two ck2g periods after release, so the wclk flops leave reset cleanly without a synchroniser here.
module deser (
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [3:0]  de_i,      // even data bits q0..q3, q0 the oldest
  input  logic [3:0]  do_i,      // odd data bits (one UI ahead of the even ones)
  input  logic [3:0]  er_i,      // error slicer samples (even phase)
  output logic        wclk,      // word clock, ck2g / 4: a register read by no logic
  output logic [31:0] data,      // presented on wclk rising, data[0] the oldest bit
  output logic [15:0] err        // err[i] samples data[2i+1]
);

  logic [1:0]  cnt;       // the word-clock divider's count; rst_n is its only reset (DR8)
  logic        ld;        // cnt is 0: the fourth capture completes the word (a register: cnt was 3)
  logic [23:0] d_sh;      // the word's first three captures of data, oldest at [7:0]
  logic [11:0] e_sh;      // the word's first three captures of error samples, oldest at [3:0]
  logic [31:0] d_word;    // the completed word, held on ck2g for a whole word
  logic [15:0] e_word;
  logic [7:0]  cap_d;     // this capture's eight data bits in time order
  logic [3:0]  cap_e;

  assign cap_d = {de_i[3], do_i[3], de_i[2], do_i[2], de_i[1], do_i[1], de_i[0], do_i[0]};
  assign cap_e = er_i;

  // 2 GHz capture and the divider. cnt starts at 1 so that wclk runs as the counter's MSB from 0 would:
  // wclk first rises two ck2g periods after the release, and the first word is the first four captures.
  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= 2'd1;
      ld      <= 1'b0;
      wclk    <= 1'b0;
      d_sh    <= '0;
      e_sh    <= '0;
      d_word  <= '0;
      e_word  <= '0;
    end else begin
      cnt     <= cnt + 2'd1;
      ld      <= (cnt == 2'd3);
      wclk    <= cnt[1];        // high after the counter leaves 2 and 3; a flop: no glitch
      d_sh    <= {cap_d, d_sh[23:8]};
      e_sh    <= {cap_e, e_sh[11:4]};
      if (ld) begin
        d_word <= {cap_d, d_sh};
        e_word <= {cap_e, e_sh};
      end
    end
  end

  // The word presented to the rest of the logic on wclk.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      data <= '0;
      err  <= '0;
    end else begin
      data <= d_word;
      err  <= e_word;
    end
  end

endmodule
