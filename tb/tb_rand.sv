// tb_rand — the bench's one random-number generator, shared by the behavioural lane (its noise and error
// injection) and the bench top (the pattern source's error injection): Marsaglia's 32-bit xorshift
// (shifts 13, 17, 5), fixed seeds chosen by the callers, never seeded with 0; and a standard normal on it.
package tb_rand;
  function automatic bit [31:0] xorshift32(input bit [31:0] x);
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction

  // Standard normal by Box-Muller on the xorshift32 stream in state; the second value of a pair waits in spare.
  function automatic real gauss(inout bit [31:0] state, inout real spare, inout bit have);
    real u1, u2, r;
    if (have) begin
      have = 1'b0;
      return spare;
    end
    state = xorshift32(state);
    u1 = (real'(state) + 1.0) / 4294967297.0;
    state = xorshift32(state);
    u2 = real'(state) / 4294967296.0;
    r = $sqrt(-2.0 * $ln(u1));
    spare = r * $sin(6.283185307179586 * u2);
    have = 1'b1;
    return r * $cos(6.283185307179586 * u2);
  endfunction
endpackage
