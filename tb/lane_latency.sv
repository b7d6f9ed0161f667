// lane_latency — the lane's latency for the logic bench's behavioural lanes (doc/logic.md, "The lane's latency").
//
// A code that rx_logic writes at a wclk edge reaches the lane within half a word (flow/constraint.sdc) and the
// slicers meet it settled after the threshold DAC's full-scale settling, LATENCY_UI after the edge in all. Each
// lane logs the codes that rx_logic drives with the time of each change (CodeLog) and decides every bit with the
// codes it drove the latency before that bit's own sampling instant (bit_time), so a word can hold bits of two
// code sets, as model/train.py's lane does.
`timescale 1ps/1ps
package lane_latency;

  localparam real UI_PS = 62.5;   // the bench's ck2g of 500 ps is 8 UI (16 Gb/s)
  // model/train.py's lane_latency_ui at 16 Gb/s: half a word (16 UI) and 1,171 ps (row threshold_settle at ss)
  localparam real LATENCY_UI = 16.0 + 1171.0 / 62.5;

  // Every code that rx_logic drives to the lane.
  typedef struct packed {
    logic [3:0] ctle;
    logic [5:0] h2_mag;
    logic       h2_sgn;
    logic [7:0] th_ep, th_em, th_op, th_om, th_er;
    logic [5:0] tr_ep, tr_em, tr_op, tr_om, tr_er;
    logic [6:0] po;
    logic       cal;
  } codes_t;

  // The sampling instant (ps) of bit b (0..7 in time order: do[0] de[0] ... do[3] de[3]) of the capture that the
  // demux outputs at the falling edge of ck2g at t_fall: 9.5 - b UI before it (spice/demux4.sp, word timing:
  // the even q3 sampled 2.5 UI before the edge, q0 8.5 UI; the odd bits one UI earlier).
  function automatic real bit_time(input real t_fall, input int b);
    return t_fall - (9.5 - real'(b)) * UI_PS;
  endfunction

  // The codes as driven, with the time of each change; at(t) gives those driven at time t.
  class CodeLog;
    real    tv [64];
    codes_t cv [64];
    int     n;          // changes logged
    int     short_n;    // look-ups older than the log holds (none in a sound run)

    function new();
      n = 0;
      short_n = 0;
    endfunction

    function void put(real t, codes_t c);
      if (n > 0 && tv[(n - 1) % 64] == t) cv[(n - 1) % 64] = c;   // a change within the same instant: its last value
      else begin
        tv[n % 64] = t;
        cv[n % 64] = c;
        n++;
      end
    endfunction

    // The last change at or before t; before the first change logged, the first codes; now when none is logged.
    function codes_t at(real t, codes_t now);
      int lo;
      if (n == 0) return now;
      lo = (n > 64) ? n - 64 : 0;
      for (int i = n - 1; i >= lo; i--) if (tv[i % 64] <= t) return cv[i % 64];
      if (lo > 0) short_n++;
      return cv[lo % 64];
    endfunction
  endclass

endpackage
