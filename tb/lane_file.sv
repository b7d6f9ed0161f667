// lane_file — model/train.py's ModelLane for the logic, read from a lane file (+lane=FILE, model/logic_lane.py).
// Bit level like tb/lane_model.sv; the lane's equations are model/train.py's, its contents doc/logic.md's
// "On the model's lane". Each bit is decided with the codes that rx_logic drove the file's latency_ui before the
// bit's own sampling instant (the lane's latency: tb/lane_latency.sv, model/train.py).
`timescale 1ps/1ps
module lane_file (
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic        far_prbs,  // the far end: 1 sends PRBS7, 0 idle
  output logic [3:0]  de,
  output logic [3:0]  do_q,
  output logic [3:0]  er,
  input  logic [3:0]  ctle,
  input  logic [5:0]  h2_mag,
  input  logic        h2_sgn,
  input  logic [7:0]  th_ep, th_em, th_op, th_om, th_er,
  input  logic [5:0]  tr_ep, tr_em, tr_op, tr_om, tr_er,
  input  logic [6:0]  po,
  input  logic        cal
);

  localparam int NK_MAX = 128;                 // cursors a code at most
  localparam int ER = 0, EP = 1, EM = 2, OP = 3, OM = 4;   // the file's slicer order

  // ---- what the file holds ----------------------------------------------------------------------------------
  bit        loaded = 1'b0;
  string     load_error = "no +lane=FILE";
  string     lane_path = "";
  string     corner = "";
  real       tau_ps = 0.0;
  int        n_pre = -1, n_post = -1, nk = 0;
  real       th_lsb_mv = 0.0, h2_lsb_pos = 0.0, h2_lsb_neg = 0.0, noise_mv = 0.0;
  real       offset_mv = 0.0, offset_cal1_mv = 0.0;
  real       latency_ui = -1.0;                 // the lane's latency, UI
  real       slicer_mv [5];
  real       trim_t [63];                       // codes -31 .. 31
  real       po_t [127];                        // codes -63 .. 63
  real       cur [16][NK_MAX];                  // cur[c][k + n_pre] = h_k(c)
  bit        cur_ok [16];
  bit [31:0] noise_state = 32'h1234_5678;
  bit        has_expect = 1'b0;
  int        exp_final [4];                     // ctle h1 dl h2
  real       exp_mean [4];
  int        exp_cal [11];                      // po, trims er ep em op om, offsets er ep em op om
  int        exp_adapt_words = -1;

  task automatic fail_load(input string why);
    if (load_error == "") load_error = why;
  endtask

  task automatic load(input string path);
    int fd, n, got, want, c, sd;
    real v;
    string key, rest;
    lane_path = path;
    load_error = "";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      load_error = {"cannot open ", path};
      return;
    end
    got = 0;
    want = 0;
    forever begin
      n = $fscanf(fd, "%s", key);
      if (n != 1) begin fail_load("no end line"); break; end
      if (key.substr(0, 0) == "#") begin void'($fgets(rest, fd)); continue; end
      if (key == "end") break;
      case (key)
        "corner":         begin got += $fscanf(fd, "%s", corner); want += 1; end
        "tau_ps":         begin got += $fscanf(fd, "%f", tau_ps); want += 1; end
        "n_pre":          begin got += $fscanf(fd, "%d", n_pre); want += 1; end
        "n_post":         begin got += $fscanf(fd, "%d", n_post); want += 1; end
        "th_lsb_v":       begin got += $fscanf(fd, "%f", v); want += 1; th_lsb_mv = 1e3 * v; end
        "h2_lsb_v":       begin
          got += $fscanf(fd, "%f", v); h2_lsb_pos = 1e3 * v;
          got += $fscanf(fd, "%f", v); h2_lsb_neg = 1e3 * v;
          want += 2;
        end
        "noise_v":        begin got += $fscanf(fd, "%f", v); want += 1; noise_mv = 1e3 * v; end
        "noise_seed":     begin got += $fscanf(fd, "%d", sd); want += 1; noise_state = sd; end
        "offset_v":       begin got += $fscanf(fd, "%f", v); want += 1; offset_mv = 1e3 * v; end
        "offset_cal1_v":  begin got += $fscanf(fd, "%f", v); want += 1; offset_cal1_mv = 1e3 * v; end
        "latency_ui":     begin got += $fscanf(fd, "%f", latency_ui); want += 1; end
        "slicer_v":  for (int i = 0; i < 5; i++) begin got += $fscanf(fd, "%f", v); want += 1; slicer_mv[i] = 1e3 * v; end
        "trim_v":    for (int i = 0; i < 63; i++) begin got += $fscanf(fd, "%f", v); want += 1; trim_t[i] = 1e3 * v; end
        "po_v":      for (int i = 0; i < 127; i++) begin got += $fscanf(fd, "%f", v); want += 1; po_t[i] = 1e3 * v; end
        "cursor": begin
          got += $fscanf(fd, "%d", c);
          want += 1;
          nk = n_pre + n_post + 1;
          if (n_pre < 0 || n_post < 0 || nk > NK_MAX || c < 0 || c > 15) begin
            fail_load("a cursor line before n_pre and n_post, or out of range");
            break;
          end
          for (int i = 0; i < nk; i++) begin got += $fscanf(fd, "%f", v); want += 1; cur[c][i] = 1e3 * v; end
          cur_ok[c] = 1'b1;
        end
        "expect_final": begin
          for (int i = 0; i < 4; i++) begin got += $fscanf(fd, "%d", exp_final[i]); want += 1; end
          has_expect = 1'b1;
        end
        "expect_mean":  for (int i = 0; i < 4; i++) begin got += $fscanf(fd, "%f", exp_mean[i]); want += 1; end
        "expect_cal":   for (int i = 0; i < 11; i++) begin got += $fscanf(fd, "%d", exp_cal[i]); want += 1; end
        "expect_adapt_words": begin got += $fscanf(fd, "%d", exp_adapt_words); want += 1; end
        default: void'($fgets(rest, fd));         // gbps and the like: not used here
      endcase
    end
    $fclose(fd);
    if (got != want) fail_load($sformatf("%0d of %0d numbers read", got, want));
    for (int k = 0; k < 16; k++) if (!cur_ok[k]) fail_load($sformatf("no cursor line for CTLE code %0d", k));
    if (th_lsb_mv <= 0.0) fail_load("no threshold LSB");
    if (latency_ui <= 0.0) fail_load("no latency_ui line (a lane file from before the lane's latency)");
    if (noise_state == 0) fail_load("noise seed 0");
    loaded = (load_error == "");
  endtask

  initial begin
    string f;
    if ($value$plusargs("lane=%s", f)) load(f);
  end

  // ---- random numbers ---------------------------------------------------------------------------------------
  real gauss_spare;
  bit  gauss_have = 1'b0;

  function automatic real gauss();
    return tb_rand::gauss(noise_state, gauss_spare, gauss_have);
  endfunction

  // ---- code decoding (the tables are indexed by the signed code) --------------------------------------------
  function automatic real trim_mv(input logic [5:0] c);
    return trim_t[(c[5] ? -int'(c[4:0]) : int'(c[4:0])) + 31];
  endfunction
  function automatic real pdac_mv(input logic [6:0] c);
    return po_t[(c[6] ? -int'(c[5:0]) : int'(c[5:0])) + 63];
  endfunction
  function automatic real tap_mv(input logic [5:0] mag, input logic sgn);
    int v;
    v = sgn ? -int'(mag) : int'(mag);
    return real'(v) * (v > 0 ? h2_lsb_pos : h2_lsb_neg);
  endfunction
  function automatic real thr_mv(input logic [7:0] code, input logic [5:0] tr, input int s);
    return th_lsb_mv * real'($signed(code)) + trim_mv(tr) - slicer_mv[s];
  endfunction

  // ---- the far end: hist[i] = a(n + n_pre - i), the symbol of bit n + n_pre first ---------------------------
  int       hist [NK_MAX];
  bit [6:0] prbs_state = 7'h7F;
  initial foreach (hist[i]) hist[i] = 0;

  function automatic int far_symbol();
    bit b;
    if (!far_prbs) return 0;
    b = prbs_state[5] ^ prbs_state[6];
    prbs_state = {prbs_state[5:0], b};
    return b ? 1 : -1;
  endfunction

  // ---- the codes as rx_logic drives them, logged for the latency ------------------------------------------------
  import lane_latency::codes_t;
  codes_t cv;
  assign cv = '{ctle: ctle, h2_mag: h2_mag, h2_sgn: h2_sgn, th_ep: th_ep, th_em: th_em, th_op: th_op,
                th_om: th_om, th_er: th_er, tr_ep: tr_ep, tr_em: tr_em, tr_op: tr_op, tr_om: tr_om, tr_er: tr_er,
                po: po, cal: cal};
  lane_latency::CodeLog clog = new;
  always @(cv) clog.put($realtime, cv);

  // the path offset: offset_cal1 until the first calibration has ended
  bit in_cal1 = 1'b0, after_cal1 = 1'b0;
  always @(posedge ck2g) begin
    if (!rst_n) in_cal1 <= 1'b0;
    else if (cal) in_cal1 <= 1'b1;
    else if (in_cal1) after_cal1 <= 1'b1;
  end

  bit d1 = 1'b0;   // d(n-1)
  bit d2 = 1'b0;   // d(n-2)

  // One bit with the codes k in force at its sampling instant.
  task automatic one_bit(input bit even, input codes_t k, output bit d, output bit e);
    real y;
    int  c, sx;
    for (int i = nk - 1; i > 0; i--) hist[i] = hist[i-1];
    hist[0] = far_symbol();
    c = int'(k.ctle);
    y = 0.0;
    if (!k.cal)
      for (int i = 0; i < nk; i++) if (hist[i] != 0) y += (hist[i] > 0) ? cur[c][i] : -cur[c][i];
    y -= tap_mv(k.h2_mag, k.h2_sgn) * (d2 ? 1.0 : -1.0);
    y += (after_cal1 ? offset_mv : offset_cal1_mv) + pdac_mv(k.po) + noise_mv * gauss();
    if (even) sx = d1 ? EP : EM;
    else      sx = d1 ? OP : OM;
    case (sx)
      EP:      d = y > thr_mv(k.th_ep, k.tr_ep, EP);
      EM:      d = y > thr_mv(k.th_em, k.tr_em, EM);
      OP:      d = y > thr_mv(k.th_op, k.tr_op, OP);
      default: d = y > thr_mv(k.th_om, k.tr_om, OM);
    endcase
    e = even ? (y > thr_mv(k.th_er, k.tr_er, ER)) : 1'b0;
    d2 = d1;
    d1 = d;
  endtask

  logic [3:0] de_n, do_n, er_n;
  bit short_told = 1'b0;
  initial begin de = '0; do_q = '0; er = '0; end
  always @(negedge ck2g) if (loaded) begin
    bit d, e;
    real tl;
    tl = latency_ui * lane_latency::UI_PS;
    for (int j = 0; j < 4; j++) begin
      one_bit(1'b0, clog.at(lane_latency::bit_time($realtime, 2*j) - tl, cv), d, e);     // the odd bit first: do[j]
      do_n[j] = d;
      one_bit(1'b1, clog.at(lane_latency::bit_time($realtime, 2*j+1) - tl, cv), d, e);   // then the even bit de[j]
      de_n[j] = d;                                                                       // and its error sample
      er_n[j] = e;
    end
    if (clog.short_n > 0 && !short_told) begin
      $display("FAIL: lane_file: the code log is shorter than the latency (%0d look-ups)", clog.short_n);
      short_told = 1'b1;
    end
    #50;
    de   <= de_n;
    do_q <= do_n;
    er   <= er_n;
  end

endmodule
