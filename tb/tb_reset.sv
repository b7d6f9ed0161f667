// tb_reset — the reset test in Icarus: every output port of rx_logic known (no X, no Z) from the release of
// rst_n to READY, checked after every wclk rising edge; ends RESULT PASS or RESULT FAIL (doc/logic.md, "Reset test").
`timescale 1ps/1ps
module tb_reset;

  // ---- the logic's ports, every input driven from time 0 ----
  logic        ck2g = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  de_i = '0, do_i = '0, er_i = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire         wclk;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [3:0]  ctle;
  wire  [5:0]  h2_mag;
  wire         h2_sgn;
  wire  [7:0]  th_ep, th_em, th_op, th_om, th_er;
  wire  [5:0]  tr_ep, tr_em, tr_op, tr_om, tr_er;
  wire  [6:0]  po;
  wire         cal, req_idle, req_prbs, ready, failed, los, locked;

  rx_logic dut (
    .ck2g(ck2g), .rst_n(rst_n), .de_i(de_i), .do_i(do_i), .er_i(er_i), .wclk(wclk),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .pready(pready), .pslverr(pslverr),
    .ctle(ctle), .h2_mag(h2_mag), .h2_sgn(h2_sgn),
    .th_ep(th_ep), .th_em(th_em), .th_op(th_op), .th_om(th_om), .th_er(th_er),
    .tr_ep(tr_ep), .tr_em(tr_em), .tr_op(tr_op), .tr_om(tr_om), .tr_er(tr_er),
    .po(po), .cal(cal), .req_idle(req_idle), .req_prbs(req_prbs), .ready(ready), .failed(failed),
    .los(los), .locked(locked));

  always #250 ck2g = ~ck2g;       // 2 GHz, never stopped

  // ---- a small behavioural lane (mV at the slicer input) ----
  // v(k) = g * (150 a(k) + 40 a(k-1)) + 12 - 2 po, g = 1 (0.4 with cal = 1: the shunt), a(k) = +-1 (PRBS7) or 0
  // (idle); slicer x decides v + os_x + n > 2.5 th_x + 3 tr_x, n uniform within +-1 mV. The look-ahead: the
  // previous bit selects the +h1 or the -h1 slicer of each phase; the error slicer samples the even bits.
  bit        far_prbs = 1'b0;
  bit [6:0]  prbs = 7'h7F;
  bit [31:0] nz = 32'h1234_5678;
  int        a0 = 0, a1 = 0;
  bit        dprev = 1'b0;
  real       os [5] = '{6.0, -5.0, 4.0, -7.0, 3.0};        // ep, em, op, om, er

  function automatic real noise();
    nz ^= nz << 13; nz ^= nz >> 17; nz ^= nz << 5;
    return 2.0 * (real'(nz) / 4294967296.0) - 1.0;
  endfunction
  function automatic real sm(input logic [6:0] c, input int m, input real lsb);
    int mag;
    mag = int'(c) & ((1 << m) - 1);
    return (c[m] ? -lsb : lsb) * real'(mag);
  endfunction
  function automatic real thv(input logic [7:0] c);
    return 2.5 * real'($signed(c));
  endfunction

  task automatic one_bit(input bit even, output bit d, output bit e);
    real v, g;
    bit b;
    a1 = a0;
    if (far_prbs) begin
      b = prbs[5] ^ prbs[6];
      prbs = {prbs[5:0], b};
      a0 = b ? 1 : -1;
    end else a0 = 0;
    g = cal ? 0.4 : 1.0;
    v = g * (150.0 * a0 + 40.0 * a1) + 12.0 - sm(po, 6, 2.0);
    if (even) d = dprev ? (v + os[0] + noise() > thv(th_ep) + sm({1'b0, tr_ep}, 5, 3.0))
                        : (v + os[1] + noise() > thv(th_em) + sm({1'b0, tr_em}, 5, 3.0));
    else      d = dprev ? (v + os[2] + noise() > thv(th_op) + sm({1'b0, tr_op}, 5, 3.0))
                        : (v + os[3] + noise() > thv(th_om) + sm({1'b0, tr_om}, 5, 3.0));
    e = even && (v + os[4] + noise() > thv(th_er) + sm({1'b0, tr_er}, 5, 3.0));
    dprev = d;
  endtask

  always @(negedge ck2g) begin
    logic [3:0] nde, ndo, ner;
    bit d, e;
    for (int j = 0; j < 4; j++) begin
      one_bit(1'b0, d, e);
      ndo[j] = d;
      one_bit(1'b1, d, e);
      nde[j] = d;
      ner[j] = e;
    end
    #50;
    de_i <= nde;
    do_i <= ndo;
    er_i <= ner;
  end

  // ---- the check of every output port ----
  bit     released = 1'b0;
  longint words = 0, checks = 0, max_words = 20000;
  int     nports = 0;

  task automatic fail(input string why);
    $display("FAIL: %s", why);
    $display("RESULT FAIL %s", why);
    $finish;
  endtask

  task automatic one(input string name, input logic [31:0] v);
    nports++;
    checks++;
    if ($isunknown(v)) fail($sformatf("unknown output %s = %h at %0t ps (word %0d after the release)", name, v,
                                      $time, words));
  endtask

  task automatic check_ports();
    nports = 0;
    one("wclk", 32'(wclk));       one("prdata", prdata);       one("pready", 32'(pready));
    one("pslverr", 32'(pslverr)); one("ctle", 32'(ctle));      one("h2_mag", 32'(h2_mag));
    one("h2_sgn", 32'(h2_sgn));   one("th_ep", 32'(th_ep));    one("th_em", 32'(th_em));
    one("th_op", 32'(th_op));     one("th_om", 32'(th_om));    one("th_er", 32'(th_er));
    one("tr_ep", 32'(tr_ep));     one("tr_em", 32'(tr_em));    one("tr_op", 32'(tr_op));
    one("tr_om", 32'(tr_om));     one("tr_er", 32'(tr_er));    one("po", 32'(po));
    one("cal", 32'(cal));         one("req_idle", 32'(req_idle)); one("req_prbs", 32'(req_prbs));
    one("ready", 32'(ready));     one("failed", 32'(failed));  one("los", 32'(los));
    one("locked", 32'(locked));
  endtask

  always @(posedge wclk) if (released) begin
    #200;
    words++;
    check_ports();
    if (words >= max_words) fail($sformatf("word limit of %0d words reached before READY", max_words));
  end

  // ---- APB on wclk: set-up phase at a falling edge, access phase to the next ----
  task automatic apb_write(input logic [7:0] a, input logic [31:0] v);
    @(negedge wclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = v;
    @(negedge wclk);
    penable = 1'b1;
    @(negedge wclk);
    if (pslverr !== 1'b0) fail($sformatf("write of 0x%02h answered pslverr", a));
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic apb_read(input logic [7:0] a, output logic [31:0] v);
    @(negedge wclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(negedge wclk);
    penable = 1'b1;
    #900 v = prdata;
    @(negedge wclk);
    psel = 1'b0; penable = 1'b0;
  endtask
  task automatic wait_words(input int n);
    repeat (n) @(posedge wclk);
  endtask

  // ---- the sequence: power-up, short registers, the far end as asked, READY ----
  initial begin
    logic [31:0] st;
    longint ready_word;
    void'($value$plusargs("max_words=%d", max_words));
    #1 rst_n = 1'b0;
    repeat (20) @(posedge ck2g);
    @(negedge ck2g);
    #100 rst_n = 1'b1;
    released = 1'b1;
    #1 check_ports();
    wait_words(4);
    apb_write(8'h24, 32'h0000_0403);     // CALCFG: cal_wait 3, cal_avg 4 (85 x 7 words a calibration)
    apb_write(8'h28, 32'h0340_0040);     // ADCFG: adapt_len 64, blk_log2 4, blank_words 3
    apb_write(8'h3C, 32'h0000_0010);     // CHKCFG: check_words 16, check_errs 0
    apb_write(8'h04, 32'h1);             // CTRL.run
    forever begin
      @(posedge wclk);
      if (ready) break;
      if (failed) fail($sformatf("the sequence went to SAFE (word %0d)", words));
      if (req_idle) begin
        far_prbs = 1'b0;
        wait_words(8);
        apb_write(8'h04, 32'h3);         // run and ack
        wait (!req_idle);
      end else if (req_prbs) begin
        far_prbs = 1'b1;
        wait_words(8);
        apb_write(8'h04, 32'h3);
        wait (!req_prbs);
      end
    end
    ready_word = words;
    wait_words(16);
    apb_read(8'h08, st);
    if (st[3:0] !== 4'd10 || st[6] !== 1'b1) fail($sformatf("STATUS %h is not READY after the run", st));
    wait_words(1);
    $display("RESULT PASS ready_word=%0d words=%0d ports=%0d checks=%0d", ready_word, words, nports, checks);
    $finish;
  end

endmodule
