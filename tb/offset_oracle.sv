// offset_oracle — rtl/offset_cal.sv against table slicers, for the offset bench's mirror (tests/test_offset_cal.py).
//
// Five noise-free slicers decide from tables: slicer s reads 1 when P[po] - T_s[trim_s] - L * th_s > 0, with po
// and trim_s the codes offset_cal drives now and th_s the slicer's threshold code from offset_cal (0, the code
// under test, or the parking). The tables come from the test (+tables=<file>: 127 path values for po -63..63,
// then 63 trim values a slicer for -31..31 in the order er, ep, em, op, om, then L; integers, hex, two's
// complement). The lane's muxes as offset_cal's parking makes them select, as in the lane. Prints each test's
// step and value when it starts, then the codes found.
`timescale 1ns/1ps
module offset_oracle;
  logic clk = 1'b0;
  always #1 clk = ~clk;
  logic rst_n = 1'b0, start = 1'b0, en = 1'b0;
  logic [31:0] data;
  logic [15:0] err;
  logic        done;
  logic [6:0]  po;
  logic [5:0]  tr_er, tr_ep, tr_em, tr_op, tr_om;
  logic [3:0]  tho_er, tho_ep, tho_em, tho_op, tho_om;
  logic signed [7:0] th_ep, th_em, th_op, th_om, th_er;
  logic [5:0]  sat;
  logic [4:0]  tsat;
  int          wait_w = 2, avg_w = 1;

  offset_cal u_cal (
    .clk, .rst_n, .start, .en, .flag_clr(1'b0), .data, .err,
    .cal_wait(8'(wait_w)), .cal_avg(8'(avg_w)), .los_min(6'd4), .los_words(8'd4), .det_lvl(7'd4), .done,
    .live(), .po,
    .tr_er, .tr_ep, .tr_em, .tr_op, .tr_om, .tho_er, .tho_ep, .tho_em, .tho_op, .tho_om,
    .th_ep, .th_em, .th_op, .th_om, .th_er, .sat, .tsat
  );

  // ---- the table slicers ----
  logic [31:0] tab [0:127 + 5 * 63];
  function automatic int sm(input logic [6:0] c, input int bits);
    int mag;
    mag = c & ((1 << bits) - 1);
    return c[bits] ? -mag : mag;
  endfunction
  function automatic logic dec(input int s, input logic [5:0] tr, input logic signed [7:0] th);
    int p, t, l;
    p = $signed(tab[sm(po, 6) + 63]);
    t = $signed(tab[127 + s * 63 + sm({1'b0, tr}, 5) + 31]);
    l = $signed(tab[127 + 5 * 63]);
    return (p - t - l * int'(th)) > 0;
  endfunction
  logic q_er, q_ep, q_em, q_op, q_om, bit_e, bit_o;
  always_comb begin
    q_er = dec(0, tr_er, th_er);
    q_ep = dec(1, tr_ep, th_ep);
    q_em = dec(2, tr_em, th_em);
    q_op = dec(3, tr_op, th_op);
    q_om = dec(4, tr_om, th_om);
    bit_e = (th_op == 8'sd127) ? q_em : q_ep;
    bit_o = (th_ep == 8'sd127) ? q_om : q_op;
    err = {16{q_er}};
    for (int i = 0; i < 16; i++) begin
      data[2*i+1] = bit_e;
      data[2*i]   = bit_o;
    end
  end

  // ---- each test as it starts ----
  function automatic int value_now();
    case (u_cal.step)
      4'd0: return sm(po, 6);
      4'd1: return sm({1'b0, tr_er}, 5);
      4'd2: return sm({1'b0, tr_ep}, 5);
      4'd3: return sm({1'b0, tr_em}, 5);
      4'd4: return sm({1'b0, tr_op}, 5);
      4'd5: return sm({1'b0, tr_om}, 5);
      4'd6: return sm({3'd0, tho_er}, 3);
      4'd7: return sm({3'd0, tho_ep}, 3);
      4'd8: return sm({3'd0, tho_em}, 3);
      4'd9: return sm({3'd0, tho_op}, 3);
      default: return sm({3'd0, tho_om}, 3);
    endcase
  endfunction
  always @(posedge clk) begin
    #0.1;
    if (u_cal.busy && u_cal.wcnt == 9'd0 && u_cal.sub == 3'd0)
      $display("TEST %0d %0d", u_cal.step, value_now());
  end

  initial begin
    string f;
    if (!$value$plusargs("tables=%s", f)) begin
      $display("ORACLE_ERROR no +tables");
      $finish;
    end
    void'($value$plusargs("wait=%d", wait_w));
    void'($value$plusargs("avg=%d", avg_w));
    $readmemh(f, tab);
    #3 rst_n = 1'b1;
    @(negedge clk) begin start = 1'b1; en = 1'b1; end
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    $display("CODES po %0d tr %0d %0d %0d %0d %0d tho %0d %0d %0d %0d %0d sat %0d tsat %0d", sm(po, 6),
             sm({1'b0, tr_er}, 5), sm({1'b0, tr_ep}, 5), sm({1'b0, tr_em}, 5), sm({1'b0, tr_op}, 5),
             sm({1'b0, tr_om}, 5), sm({3'd0, tho_er}, 3), sm({3'd0, tho_ep}, 3), sm({3'd0, tho_em}, 3),
             sm({3'd0, tho_op}, 3), sm({3'd0, tho_om}, 3), sat, tsat);
    $finish;
  end
  initial begin
    #2000000 $display("ORACLE_ERROR timeout");
    $finish;
  end
endmodule
