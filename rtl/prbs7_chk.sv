// prbs7_chk — the word-wise PRBS7 checker (x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7]), on wclk.
//
// It keeps DR9: a dead lane (all zeros or all ones from an idle far end and a residual offset) must never
// lock and report zero errors. So it never seeds from a constant run, locks only after four whole words
// (128 >= 127 bits) of matching bits from a non-constant seed (which always holds transitions), counts bits
// and errors only while locked (32-bit, saturating) and drops the lock on a word with 16 or more errors.
//   SEEK:   data[31:25] not all equal -> they seed the register, ACQ; otherwise stay.
//   ACQ:    the word equals the 32 predicted bits -> one more word matched, the register moves on, the
//           fourth matched word locks; any bit different -> SEEK, the same word seeding again if it can.
//   LOCKED: the register runs free; bits += 32, errors += the differing bits; 16 or more -> SEEK (this word
//           is still counted, it was checked while locked), the same word seeding again if it can.
// clear zeroes bits and errors; it wins over the word counted in the same cycle.
module prbs7_chk (
  input  logic        clk,      // wclk
  input  logic        rst_n,
  input  logic        clear,    // CTRL.clr or the sequencer's CHECK start
  input  logic [31:0] data,
  output logic        locked,
  output logic [31:0] bits,     // CHK_BITS
  output logic [31:0] errors    // CHK_ERRS
);

  typedef enum logic [1:0] {SEEK = 2'd0, ACQ = 2'd1, LOCK = 2'd2} chk_state_t;

  chk_state_t  state;
  logic [6:0]  seed;     // the last seven bits, seed[0] the oldest (b[n-7]) .. seed[6] the newest (b[n-1])
  logic [1:0]  matched;  // words matched in a row in ACQ (the fourth one locks)
  logic [31:0] pred;
  logic [5:0]  nerr;     // differing bits of this word, 0..32
  logic        can_seed; // this word's last seven bits are not constant
  logic [32:0] bits_sum;
  logic [6:0]  errs_lo;  // errors[5:0] + nerr: its bit 6 carries into errors[31:6]
  logic [25:0] errs_hi1; // errors[31:6] + 1, beside the count
  logic [31:0] errs_n;   // errors + nerr, saturating

  // The 32 bits that follow a seven-bit history r (r[0] the oldest): b[n] = b[n-6] xor b[n-7].
  function automatic logic [31:0] prbs7_next32(input logic [6:0] r);
    logic [38:0] ext;    // the history followed by the 32 predicted bits
    ext = {32'd0, r};
    for (int i = 7; i < 39; i++) ext[i] = ext[i-6] ^ ext[i-7];
    return ext[38:7];
  endfunction

  // popcount of 32 bits as a balanced tree
  function automatic logic [5:0] pop32(input logic [31:0] m);
    logic [1:0] l1 [16];
    logic [2:0] l2 [8];
    logic [3:0] l3 [4];
    logic [4:0] l4 [2];
    for (int j = 0; j < 16; j++) l1[j] = {1'b0, m[2*j]} + {1'b0, m[2*j+1]};
    for (int j = 0; j < 8; j++)  l2[j] = {1'b0, l1[2*j]} + {1'b0, l1[2*j+1]};
    for (int j = 0; j < 4; j++)  l3[j] = {1'b0, l2[2*j]} + {1'b0, l2[2*j+1]};
    for (int j = 0; j < 2; j++)  l4[j] = {1'b0, l3[2*j]} + {1'b0, l3[2*j+1]};
    return {1'b0, l4[0]} + {1'b0, l4[1]};
  endfunction

  always_comb begin
    pred = prbs7_next32(seed);
    nerr = pop32(data ^ pred);
    can_seed = (data[31:25] != 7'h00) && (data[31:25] != 7'h7F);
    bits_sum = {1'b0, bits} + 33'd32;
    // errors + nerr, saturating at 2^32 - 1, with the upper 26 bits' increment ready beside the count
    errs_lo  = {1'b0, errors[5:0]} + {1'b0, nerr};
    errs_hi1 = errors[31:6] + 26'd1;
    if (!errs_lo[6])          errs_n = {errors[31:6], errs_lo[5:0]};
    else if (&errors[31:6])   errs_n = 32'hFFFF_FFFF;
    else                      errs_n = {errs_hi1, errs_lo[5:0]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= SEEK;
      seed    <= '0;
      matched <= '0;
      bits    <= '0;
      errors  <= '0;
    end else begin
      case (state)
        SEEK: begin
          if (can_seed) begin
            seed    <= data[31:25];
            matched <= '0;
            state   <= ACQ;
          end
        end
        ACQ: begin
          if (nerr == 6'd0) begin
            seed    <= pred[31:25];
            matched <= matched + 2'd1;
            if (matched == 2'd3) state <= LOCK;   // the fourth matched word: 128 bits
          end else if (can_seed) begin
            seed    <= data[31:25];
            matched <= '0;
          end else begin
            matched <= '0;
            state   <= SEEK;
          end
        end
        LOCK: begin
          if (nerr >= 6'd16) begin
            matched <= '0;
            if (can_seed) begin
              seed  <= data[31:25];
              state <= ACQ;
            end else begin
              state <= SEEK;
            end
          end else begin
            seed <= pred[31:25];   // runs free: an error is counted once, never echoed
          end
        end
        default: state <= SEEK;
      endcase

      if (clear) begin
        bits   <= '0;
        errors <= '0;
      end else if (state == LOCK) begin
        bits   <= bits_sum[32]  ? 32'hFFFF_FFFF : bits_sum[31:0];
        errors <= errs_n;
      end
    end
  end

  assign locked = (state == LOCK);

endmodule
