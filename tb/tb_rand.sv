// tb_rand — the bench's one random-number generator, shared by the behavioural lane (its noise and error
// injection) and the bench top (the pattern source's error injection): Marsaglia's 32-bit xorshift
// (shifts 13, 17, 5), fixed seeds chosen by the callers, never seeded with 0.
package tb_rand;
  function automatic bit [31:0] xorshift32(input bit [31:0] x);
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction
endpackage
