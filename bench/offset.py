#!/usr/bin/env python3
"""offset — the mismatch bench of rows offset (offset.trimmed_mv) and trim_range (offset.range_mv); DR6, DR14, DR15.

For each seeded draw, one ngspice transient holds the path and the five slicers on transistors, every transistor
of them with its own delvtrand from a normal draw of sigma 8 mV, and the logic's own calibration closed around
them: rtl/offset_cal.sv, unchanged, runs inside the transient through d_cosim (Icarus, ivlng) in the wrapper
tb/offset_cosim.sv, which also runs the bench's bisections.

The circuit (one a draw):
  path     bias, rx_term with cal = 1 and both pads at the centre tap's potential (0.55 V), CTLE stage x2 at the
           reset code of the logic (RSTCODES ctle, rtl/regs.sv: 8), the summer with h2 at code 0 (hp low, hn
           high) and its path-offset DAC o6..o0 from the logic (po)
  slicers  five strongarms (er, ep, em, op, om), each with its own trim t5..t0 from the logic and its sr_latch
           (q loaded as in the lane by one sel_mux pass gate and its wire), fed from the summer's outputs
           through a per-slicer series test source vt (a differential source, half on each side); thresholds
           at code 0: ideal sources at the summer's output common mode of the nominal path at this corner
           (no threshold DAC in the netlist when this bench was written), thp = thn
  clocks   two clk_bufs (nominal), one for the even group (er, ep, em) and one for the odd (op, om), driven by
           the wrapper's strobes; the odd strobe rises as the even one falls (ck0, then ck180)
Per-instance draws: every subcircuit instance gets its own copy of its subcircuit text (name suffixed) with
delvtrand on each transistor line, written into the run folder's deck; the clk_bufs stay nominal (they are
common to both sides of every slicer). The draws come from numpy's default_rng(seed), one normal value a
transistor, in the order bias, rx_term, ctle_stage 1, ctle_stage 2, summer, then for er, ep, em, op, om the
strongarm and its sr_latch, each in its file's line order. The seeds are 1001..1100, the same at every corner.

What one transient does (tb/offset_cosim.sv, words of 2 ns):
  pre     a bisection at every code 0 on all five test sources at once (+-409.6 mV, 1.6 mV): the input-referred
          offset of path + slicer before trim (sigma_mv); before it, the summer's differential output (the
          path's own offset, path_sigma_mv)
  cal     offset_cal from start to done: the path code (6-bit magnitude, the five slicers pooled), then each
          trim, every code stepped at the logic's timing: each test sets its code, waits cal_wait words (the
          register's default, read from rtl/regs.sv), then reads the slicers (DR15: the trim's mid-point and
          the path code settle inside the transient, as in the lane)
  post    a bisection at the found codes (+-204.8 mV, 0.2 mV): the residual offset of each slicer (trimmed_mv =
          the worst |residual| of all draws and slicers)
A bisection: the test source at its low end must decide 0 and at its high end 1 (else the draw fails), then
halvings. The reach (range_mv): one more transient with the nominal devices, whose sequence adds, after the
residual, the trims forced to 0, +31 and -31 (path code as found), each after a wait of cal_wait words and a
bisection (+-204.8 mV, 1.6 mV): the least of (trip at +31 - trip at 0) and (trip at 0 - trip at -31) over the five slicers.
The draws do not repeat it (each bisection costs as much as a calibration's seven path tests).

What is compressed, and why. cal_avg is 1 word (the register's default is 16), and each counted word carries
one decision of each slicer, copied into its 16 (or, pooled, 80) samples: the bench's slicers are noise-free
and decide alike every cycle at a fixed input, so 16 words of copies judge a test as one does. A path test's
five sub-windows see one code, so the slicers decide once, in the first, and their latches hold it for the
other four. The slicers are clocked once a test (and once a bisection step), 0.5 ns after the edge where the
logic's wait counter reaches cal_wait - 1, and their clocks stop otherwise. The wait is not compressed: each
code stands cal_wait words (2 ns each) before the slicers decide, less 1.5 ns (the lane's deser presents the
first counted word's oldest sample about 1.1 ns before that, tb/offset_cosim.sv), so the bench gives the
settling a little less time than the lane does.

Time steps. ASAP7's models (BSIM-CMG through OSDI) fail to converge ("timestep too small") when a strongarm
decides, or a code switches, on steps much above 2 ps; at 2 ps everywhere a draw would take a million steps.
The sequence's timing does not depend on any decision, so the bench computes it (schedule): the strobes are
PWL sources, and a PWL window around each strobe and each code change drives a 50 GHz sine burst across a
10 pF dummy capacitor, whose charge holds the step near 1.2 ps inside the window; outside, steps grow to 1 ns.
The wrapper prints the edges at which the logic's sequence asks for a strobe, and they must be the schedule's.
The codes come from the wrapper through dac_bridges with 100 ps edges (an unknown reads as 0).

Figures (name = number): sigma_mv, path_sigma_mv, trimmed_mv, residual_sigma_mv, range_mv (= range_nominal_mv),
sat_count (saturation flags set, all draws), worst_seed, worst_slicer, draws, fail_count, cosim_time_msgs (the
d_cosim shim's notes of a rejected step after the logic had run ahead: counted, not failed, tb/offset_cosim.sv),
cpu_s. Exit non-zero when any simulation fails, a search does not bracket or a figure cannot be made; no draw is
skipped.

Environment: the SIGNOFF_* variables of a command bench. OFFSET_DRAWS (default 100) cuts the number of draws
and OFFSET_FIRST (default 0) starts them further on, for development only; a sign-off run uses the defaults.
"""

import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import lane_sim as ls  # noqa: E402

ROOT = ls.ROOT
SIGMA_V = 8e-3
SEED0 = 1001
N_DRAWS = 100
CELLS = ["bias", "rx_term", "ctle_stage", "summer", "strongarm", "sr_latch", "clk_buf"]
SLICERS = ["er", "ep", "em", "op", "om"]
END_MARK = "OFFSET_DECK_END"
VT_LSB = 1e-4            # the bisection's code, volts at the slicer's input
NB = 13
TMAX = "1n"
BURST_HZ = 50e9
PATH_AT = 6.9e-9          # the summer's output read before the first strobe (every code 0)
WORD = 2e-9


def reg_default(name, width_hex=True):
    """The reset value of a register field in rtl/regs.sv (`name <= N'hXX;` or `N'dXX`)."""
    with open(os.path.join(ROOT, "rtl", "regs.sv")) as f:
        text = f.read()
    m = re.search(r"\b%s\s*<=\s*\d+'([hd])([0-9a-fA-F_]+)\s*;" % re.escape(name), text)
    if not m:
        raise ls.BenchError("no reset value of %s in rtl/regs.sv" % name)
    return int(m.group(2).replace("_", ""), 16 if m.group(1) == "h" else 10)


def read_cells(corner):
    """{cell: subcircuit text} from the netlist files that $SIGNOFF_NETLIST includes."""
    inc, behav = ls.cell_includes(corner, CELLS)
    if behav:
        raise ls.BenchError("behavioural cells are not allowed in the offset bench: " + ", ".join(behav))
    texts = {}
    for line in inc.splitlines():
        path = re.match(r'\.include\s+"([^"]+)"', line).group(1)
        cell = os.path.splitext(os.path.basename(path))[0]
        with open(path) as f:
            body = f.read()
        m = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*$" % re.escape(cell), body, re.M | re.S | re.I)
        if not m:
            raise ls.BenchError("no subcircuit %s in %s" % (cell, path))
        texts[cell] = m.group(0)
    return texts


def transistor_lines(text):
    """Indices of the transistor instance lines of a subcircuit text."""
    return [i for i, l in enumerate(text.splitlines()) if re.match(r"\s*N\w*\s", l, re.I)]


def drawn_copy(text, cell, suffix, draws):
    """The subcircuit renamed cell_suffix, each transistor line with its delvtrand (volts)."""
    lines = text.splitlines()
    idx = transistor_lines(text)
    if len(idx) != len(draws):
        raise ls.BenchError("%s: %d transistors, %d draws" % (cell, len(idx), len(draws)))
    for i, d in zip(idx, draws):
        body, sep, comment = lines[i].partition("$")
        lines[i] = "%s delvtrand=%.6e %s%s" % (body.rstrip(), d, sep, comment)
    lines[0] = re.sub(r"^(\.subckt\s+)%s\b" % re.escape(cell), r"\g<1>%s_%s" % (cell, suffix), lines[0], flags=re.I)
    return "\n".join(lines)


# the drawn instances, in the order of the draws
INSTANCES = ([("bias", "b"), ("rx_term", "t"), ("ctle_stage", "c1"), ("ctle_stage", "c2"), ("summer", "s")] +
             [(c, s) for s in SLICERS for c in ("strongarm", "sr_latch")])


def draw_subckts(texts, seed):
    """The per-instance subcircuit copies of one draw (seed None: nominal, every delvtrand 0)."""
    rng = np.random.default_rng(seed) if seed is not None else None
    out = []
    for cell, suffix in INSTANCES:
        n = len(transistor_lines(texts[cell]))
        d = rng.normal(0.0, SIGMA_V, n) if rng is not None else np.zeros(n)
        out.append(drawn_copy(texts[cell], cell, suffix, d))
    out.append(texts["clk_buf"])
    return "\n\n".join(out) + "\n"


def deck(corner, subckts, cm_v, wait, tstop, vvp, srcs, save_all=False):
    """One draw's transient deck. cm_v: the thresholds' common mode (V)."""
    vdd = corner.vdd
    d = ["offset bench: path + five slicers, one draw, the logic's calibration closed around them",
         '.include "%s"' % corner.header, subckts,
         ".options noinit klu rshunt=1e9",
         "Vdd vdd 0 {vdd}",
         "Viref iref 0 0.30",
         "Vvcm vcm 0 0.55",
         "Vcal cal 0 {vdd}",
         "Vhi hi 0 {vdd}",
         "Xb iref vbn_c1 vbn_c2 vbn_s vdd 0 bias_b",
         "Xt vcm vcm tp tn vcm cal vdd 0 rx_term_t",
         # CTLE code 8: c3 = 1, c2..c0 = 0
         "Xc1 tp tn c1p c1n 0 0 0 hi vbn_c1 vdd 0 ctle_stage_c1",
         "Xc2 c1p c1n c2p c2n 0 0 0 hi vbn_c2 vdd 0 ctle_stage_c2",
         "Xs c2p c2n 0 hi sp sn 0 0 0 0 0 0 o0 o1 o2 o3 o4 o5 o6 vbn_s vdd 0 summer_s",
         "Vth thc 0 %.6f" % cm_v]
    # the d_cosim block (tb/offset_cosim.sv): each port's bits MSB first, the ports in their order
    d.append(".model adb adc_bridge in_low=%.4f in_high=%.4f rise_delay=1p fall_delay=1p" % (vdd / 2, vdd / 2))
    # the codes' edges take 100 ps (the logic's flops drive them in the lane; the settling that matters, the
    # trim's mid-point and the path's, takes nanoseconds); the strobes' 10 ps
    d.append(".model dab_v dac_bridge out_low=0 out_high=%.4f out_undef=0 t_rise=100p t_fall=100p input_load=0" % vdd)
    d.append(".model dab_1 dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p input_load=0")
    d.append('.model cosim d_cosim simulation="ivlng" sim_args=["%s"] delay=1e-12' % vvp)
    qd = " ".join("qd_%s" % s for s in reversed(SLICERS))
    d.append("Aq [%s] [%s] adb" % (" ".join("q_%s" % s for s in reversed(SLICERS)), qd))
    po = ["po%d" % i for i in range(7)]
    tr = {s: ["tr_%s_%d" % (s, i) for i in range(6)] for s in SLICERS}
    vt = {s: ["vt_%s_%d" % (s, i) for i in range(NB)] for s in SLICERS}
    # each field listed MSB first, the fields in the order of their port's concatenation
    ylist = []
    for fields in ([tr["op"], tr["em"], tr["ep"], tr["er"], po], [["win"], ["cko"], ["cke"], tr["om"]],
                   [vt["ep"], vt["er"]], [vt["op"], vt["em"]], [vt["om"]]):
        for f in fields:
            ylist += list(reversed(f))
    assert len(ylist) == 105
    d.append("Acal [%s] [%s] cosim" % (qd, " ".join("y_" + n for n in ylist)))
    for i in range(7):
        d.append("Apo%d [y_po%d] [o%d] dab_v" % (i, i, i))
    for s in SLICERS:
        for i in range(6):
            d.append("Atr_%s_%d [y_tr_%s_%d] [t%d_%s] dab_v" % (s, i, s, i, i, s))
        for i in range(NB):
            d.append("Avt_%s_%d [y_vt_%s_%d] [v%d_%s] dab_1" % (s, i, s, i, i, s))
        terms = " + ".join("%d*V(v%d_%s)" % (1 << i, i, s) for i in range(NB - 1))
        d.append("Bvt_%s vt_%s 0 V = %g*(%s - %d*V(v%d_%s))" % (s, s, VT_LSB, terms, 1 << (NB - 1), NB - 1, s))
    # the strobes and the window from the schedule (the wrapper's own strobe outputs y_cke, y_cko, y_win are
    # left unbridged; its trigger times are checked against these)
    d.append("Vcke ckea 0 pwl(%s)" % srcs[0])
    d.append("Vcko ckoa 0 pwl(%s)" % srcs[1])
    d.append("Vwin envw 0 pwl(%s)" % srcs[2])
    d.append("Xbe ckea clke vdd 0 clk_buf")
    d.append("Xbo ckoa clko vdd 0 clk_buf")
    # the window around each strobe: a 40 GHz sine burst on a dummy node, whose charge keeps the time step near
    # 2 ps while the strongarms decide (ASAP7's models fail to converge on larger steps there)
    d.append("Bsm nsm 0 V = V(envw)*0.1*sin(2*3.14159265*%g*time)" % BURST_HZ)
    d.append("Csm nsm 0 10p")
    for s in SLICERS:
        ck = "clke" if s in ("er", "ep", "em") else "clko"
        d.append("Ep_%s ip_%s sp vt_%s 0 0.5" % (s, s, s))
        d.append("En_%s sn in_%s vt_%s 0 0.5" % (s, s, s))
        d.append("Xsa_%s ip_%s in_%s thc thc %s %s outp_%s outn_%s vdd 0 strongarm_%s" %
                 (s, s, s, " ".join("t%d_%s" % (i, s) for i in range(6)), ck, s, s, s))
        d.append("Xsr_%s outn_%s outp_%s q_%s qb_%s vdd 0 sr_latch_%s" % (s, s, s, s, s, s))
        d.append("Cq_%s q_%s 0 {(0.15f+0.15f*wscale)*cscale}" % (s, s))
        d.append(".ic v(q_%s)=0 v(qb_%s)={vdd}" % (s, s))
    d.append(".control")
    if not save_all:
        d.append("save v(sp) v(sn)")
    d.append("tran 2p %.6g 0 %s" % (tstop, TMAX))
    d.append("meas tran path_sp find v(sp) at=%g" % PATH_AT)
    d.append("meas tran path_sn find v(sn) at=%g" % PATH_AT)
    d.append("let path_mv = 1000*(path_sp - path_sn)")
    d.append("print path_mv")
    d.append("echo %s" % END_MARK)
    d.append(".endc")
    d.append(".end")
    return "\n".join(d) + "\n"


RUN_STATS = {"cosim_time_msgs": 0}
PRE_NH, POST_NH, RANGE_NH = 9, 9, 9      # halvings of the bisections (tb/offset_cosim.sv)


PRE_NH, POST_NH, RANGE_NH = 9, 11, 8     # halvings of the bisections (tb/offset_cosim.sv: NB - 4, NB - 2, NB - 5)


def schedule(wait, with_range):
    """The wrapper's sequence in time (tb/offset_cosim.sv), as wclk edges in ns (the edges are at odd ns):
    (strobe edges, code-change edges, stop time in s). Its timing does not depend on any decision, so the deck's
    strobes and small-step windows are analog sources with their edges known to ngspice in advance; the
    wrapper prints the edges at which it asks for a strobe, and the bench checks that they are these."""
    strobes, codes = [], []
    def bisect(e0, nh):
        for i in range(2 + nh):
            strobes.append(e0 + 2 * i)
            codes.append(e0 + 2 * i)                 # the test code vt changes 1 ps after the edge
        over = e0 + 2 * (2 + nh)
        codes.append(over)                           # vt back to 0
        return over
    over = bisect(7, PRE_NH)                         # SETTLE ends on the fourth edge (7 ns)
    test = 2 * (wait + 1)                            # ns a test window takes (cal_avg = 1)
    s0 = over + 2                                    # offset_cal sees start on the next edge
    for w in range(65):
        sw = s0 + test * w
        if w >= 35 or w % 5 == 0:                    # path tests: their first sub-window only
            strobes.append(sw + 2 * (wait - 1))
        if w >= 35 or w % 5 == 4:                    # the logic writes a code where a test ends
            codes.append(sw + test)
    done = s0 + test * 65
    over = bisect(done, POST_NH)
    if with_range:
        for _ in range(3):                           # trims forced to 0, +31, -31, each after a wait
            codes.append(over)
            over = bisect(over + 2 * wait, RANGE_NH)
        codes.append(over)                           # trims back to the logic's
    return sorted(strobes), sorted(set(codes)), (over + 8) * 1e-9


def strobe_sources(vdd, strobes, codes):
    """PWL text of the even and odd strobes and of the small-step window, from the schedule (ns edges)."""
    ps = 1e-12
    ck_e, ck_o, win = ["0 0"], ["0 0"], []
    for e in strobes:
        t = e * 1e-9
        ck_e += ["%.12g 0" % (t + 501 * ps), "%.12g %g" % (t + 511 * ps, vdd), "%.12g %g" % (t + 563.5 * ps, vdd),
                 "%.12g 0" % (t + 573.5 * ps)]
        ck_o += ["%.12g 0" % (t + 563.5 * ps), "%.12g %g" % (t + 573.5 * ps, vdd), "%.12g %g" % (t + 626 * ps, vdd),
                 "%.12g 0" % (t + 636 * ps)]
        win.append((t + 491 * ps, t + 676 * ps))
    for e in codes:
        t = e * 1e-9
        win.append((t - 20 * ps, t + (1 + 150) * ps))
    win.sort()
    merged = []
    for lo, hi in win:
        if merged and lo <= merged[-1][1] + 210 * ps:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    env = ["0 0"]
    for lo, hi in merged:
        env += ["%.12g 0" % lo, "%.12g 1" % (lo + 10 * ps), "%.12g 1" % hi, "%.12g 0" % (hi + 200 * ps)]
    return " ".join(ck_e), " ".join(ck_o), " ".join(env)


def parse_run(log, with_range, schedule_edges):
    """The wrapper's lines of one run: codes, sat, and the bisections {tag: [(lo, hi, bracketed)] * 5}."""
    if "OFFSET_COSIM end" not in log:
        raise ls.BenchError("the calibration sequence did not reach its end")
    m = re.search(r"OFFSET_COSIM codes po (\d+) tr (\d+) (\d+) (\d+) (\d+) (\d+) sat (\d+)", log)
    if not m:
        raise ls.BenchError("no codes from the calibration")
    po, *tr, sat = [int(x) for x in m.groups()]
    bis = {}
    for mm in re.finditer(r"OFFSET_COSIM bisect (\w+) slicer (\d) lo (-?\d+) hi (-?\d+) bracket (\d)", log):
        bis.setdefault(mm.group(1), [None] * 5)[int(mm.group(2))] = (int(mm.group(3)), int(mm.group(4)),
                                                                     mm.group(5) == "1")
    need = ["pre", "post"] + (["r0", "rp", "rm"] if with_range else [])
    for tag in need:
        if tag not in bis or None in bis[tag]:
            raise ls.BenchError("bisection %s missing" % tag)
    strobes = len(re.findall(r"OFFSET_COSIM strobe ", log))
    if strobes != 37:
        raise ls.BenchError("the calibration strobed the slicers %d times; its 37 tests need 37" % strobes)
    asked = sorted((int(x) - 1000) // 1000000 for x in re.findall(r"OFFSET_COSIM trigger (\d+)", log))
    if asked != schedule_edges:
        raise ls.BenchError("the wrapper asked for strobes at other edges than the deck's schedule")
    return po, tr, sat, bis


def trip_mv(entry, what):
    lo, hi, ok = entry
    if not ok:
        raise ls.BenchError("%s: the search does not bracket (lo %d, hi %d)" % (what, lo, hi))
    return 0.5 * (lo + hi) * VT_LSB * 1e3


def sm_value(code, bits):
    """A sign-and-magnitude code (sign at bit `bits`) as a signed integer."""
    mag = code & ((1 << bits) - 1)
    return -mag if (code >> bits) & 1 else mag


def run_one(corner, texts, seed, cm_v, wait, vvp, with_range, name):
    sub = draw_subckts(texts, seed)
    strobes, codes, tstop = schedule(wait, with_range)
    srcs = strobe_sources(corner.vdd, strobes, codes)
    log = ls.run_ngspice(corner.dir, name + ".sp", deck(corner, sub, cm_v, wait, tstop, vvp, srcs), expect_end=False)
    if END_MARK not in log:
        raise ls.BenchError("%s did not reach the end of its deck" % name)
    po, tr, sat, bis = parse_run(log, with_range, strobes)
    # d_cosim cannot take Icarus back in time: when ngspice rejects a step after the logic has run to its end,
    # the shim says so ("time reversal", "XSPICE time is behind"); the logic's own events are on its clock and
    # the latches' q hold, so nothing it reads or drives moves within such a step (a few ps). Counted.
    RUN_STATS["cosim_time_msgs"] += len(re.findall(r"time reversal|XSPICE time is behind", log))
    m = re.search(r"^path_mv\s*=\s*([-0-9.eE+]+)", log, re.M)
    if not m:
        raise ls.BenchError("no path offset measure")
    return po, tr, sat, bis, float(m.group(1))


def common_mode(corner, texts):
    """The summer's output common mode of the nominal path at this corner (the thresholds' level)."""
    keep = [t for t in draw_subckts(texts, None).split("\n\n")
            if re.search(r"^\.subckt (bias_b|rx_term_t|ctle_stage_c1|ctle_stage_c2|summer_s)\b", t, re.M)]
    d = ["offset bench: the nominal path's output common mode", '.include "%s"' % corner.header] + keep + [
        ".options klu rshunt=1e9", "Vdd vdd 0 {vdd}", "Viref iref 0 0.30", "Vvcm vcm 0 0.55", "Vcal cal 0 {vdd}",
        "Vhi hi 0 {vdd}", "Xb iref vbn_c1 vbn_c2 vbn_s vdd 0 bias_b", "Xt vcm vcm tp tn vcm cal vdd 0 rx_term_t",
        "Xc1 tp tn c1p c1n 0 0 0 hi vbn_c1 vdd 0 ctle_stage_c1", "Xc2 c1p c1n c2p c2n 0 0 0 hi vbn_c2 vdd 0 ctle_stage_c2",
        "Xs c2p c2n 0 hi sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn_s vdd 0 summer_s",
        ".control", "op", "let cm_v = (v(sp) + v(sn))/2", "print cm_v", "echo %s" % END_MARK, ".endc", ".end"]
    log = ls.run_ngspice(corner.dir, "offset_cm.sp", "\n".join(d) + "\n", expect_end=False)
    if END_MARK not in log:
        raise ls.BenchError("the common-mode operating point did not finish")
    m = re.search(r"^cm_v\s*=\s*([-0-9.eE+]+)", log, re.M)
    if not m:
        raise ls.BenchError("no common mode")
    cm = float(m.group(1))
    if not 0.3 < cm < 0.7:
        raise ls.BenchError("common mode %.4f V out of 0.3..0.7 V" % cm)
    return cm


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    n_draws = int(os.environ.get("OFFSET_DRAWS", N_DRAWS))
    wait = reg_default("cal_wait")
    ctle_code = reg_default("rc_ctle")
    if ctle_code != 8:
        raise ls.BenchError("the deck ties the CTLE code to 8; rtl/regs.sv resets it to %d" % ctle_code)
    first = int(os.environ.get("OFFSET_FIRST", 0))      # development only: the first seed's index (0 in sign-off)
    seeds = [SEED0 + first + i for i in range(n_draws)]
    print("offset: corner %s, %d draws (seeds %d..%d), cal_wait %d words, cal_avg 1 word (compressed), CTLE code %d"
          % (corner.name, n_draws, seeds[0], seeds[-1], wait, ctle_code))
    texts = read_cells(corner)
    vvps = {}
    for rng in (0, 1):
        vvps[rng] = os.path.join(corner.dir, "offset_cosim_r%d.vvp" % rng)
        subprocess.check_call(["iverilog", "-g2012", "-o", vvps[rng], "-s", "offset_cosim",
                               "-P", "offset_cosim.WAIT=%d" % wait, "-P", "offset_cosim.RANGE=%d" % rng,
                               os.path.join(ROOT, "rtl", "rx_pkg.sv"), os.path.join(ROOT, "rtl", "offset_cal.sv"),
                               os.path.join(ROOT, "tb", "offset_cosim.sv")])
    cm = common_mode(corner, texts)
    print("thresholds: ideal sources at the nominal summer output common mode, %.4f V" % cm)
    fails = 0
    pre, res, paths, nsat = [], [], [], 0
    worst = (0.0, None, None)
    for i, seed in enumerate(seeds):
        try:
            po, tr, sat, bis, path_mv = run_one(corner, texts, seed, cm, wait, vvps[0], False, "offset_draw")
        except ls.BenchError as e:
            print("draw %d seed %d: FAIL: %s" % (i, seed, e))
            fails += 1
            continue
        post = bis["post"]
        try:
            p0 = [trip_mv(bis["pre"][k], "seed %d %s before trim" % (seed, s)) for k, s in enumerate(SLICERS)]
            r = [trip_mv(post[k], "seed %d %s after trim" % (seed, s)) for k, s in enumerate(SLICERS)]
        except ls.BenchError as e:
            print("draw %d seed %d: FAIL: %s" % (i, seed, e))
            fails += 1
            continue
        pre += p0
        res += r
        paths.append(path_mv)
        nsat += bin(sat).count("1")
        w = max(abs(x) for x in r)
        if w >= worst[0]:
            worst = (w, seed, SLICERS[max(range(5), key=lambda k: abs(r[k]))])
        print("draw %3d seed %d: path %+7.2f mV; before trim %s mV; po %+d, trims %s; sat %s; residual %s mV; cpu %.0f s"
              % (i, seed, path_mv, " ".join("%+.1f" % x for x in p0), sm_value(po, 6),
                 " ".join("%+d" % sm_value(t, 5) for t in tr), format(sat, "06b"),
                 " ".join("%+.2f" % x for x in r), ls.cpu_seconds()))
        sys.stdout.flush()
    if not res:
        print("fail_count = %d" % max(fails, 1))
        raise ls.BenchError("%d of %d draws failed" % (fails, n_draws))
    pre, res, paths = np.array(pre), np.array(res), np.array(paths)
    print("sigma_mv = %.3f" % pre.std())
    print("path_sigma_mv = %.3f" % paths.std())
    print("trimmed_mv = %.3f" % np.abs(res).max())
    print("residual_sigma_mv = %.3f" % res.std())
    print("sat_count = %d" % nsat)
    print("worst_seed = %d" % worst[1])
    print("worst_slicer = %s" % worst[2])
    print("draws = %d" % len(paths))
    sys.stdout.flush()
    # the nominal devices: the reach (range_nominal_mv)
    try:
        po, tr, sat, bis, path_mv = run_one(corner, texts, None, cm, wait, vvps[1], True, "offset_nominal")
    except ls.BenchError as e:
        print("nominal (the reach): FAIL: %s" % e)
        print("fail_count = %d" % (fails + 1))
        print("cpu_s = %.0f" % ls.cpu_seconds())
        raise
    reach = []
    for k, s in enumerate(SLICERS):
        t0 = trip_mv(bis["r0"][k], "nominal %s trim 0" % s)
        tp = trip_mv(bis["rp"][k], "nominal %s trim +31" % s)
        tm = trip_mv(bis["rm"][k], "nominal %s trim -31" % s)
        reach += [tp - t0, t0 - tm]
        print("nominal %s: trip at trim 0 %+.2f mV, +31 %+.2f, -31 %+.2f: reach +%.2f / -%.2f mV"
              % (s, t0, tp, tm, tp - t0, t0 - tm))
    range_nom = min(reach)
    print("range_mv = %.3f" % range_nom)
    print("range_nominal_mv = %.3f" % range_nom)
    print("fail_count = %d" % fails)
    print("cosim_time_msgs = %d" % RUN_STATS["cosim_time_msgs"])
    print("cpu_s = %.0f" % ls.cpu_seconds())
    if fails:
        raise ls.BenchError("%d of %d draws failed" % (fails, n_draws))


if __name__ == "__main__":
    try:
        main()
    except ls.BenchError as e:
        print("offset: FAIL: %s" % e)
        sys.exit(1)
