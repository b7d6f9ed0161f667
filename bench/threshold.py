"""The threshold bench (DR5): one threshold DAC (spice/tdac.sp) loaded as in the lane, every code, every corner.

A command bench (signoff/akitap.toml, bench "threshold"), run once a corner from the project root with signoff's
environment. The tdac drives one strongarm's threshold pair (trim code 0, its cmt divider and gates, the wire
load of both blocks) and has a supply source of its own (Vdt), so its static power is read alone. Three ngspice
runs in the run folder ($SIGNOFF_DIR):

 0. threshold_fe.sp: a copy of the lane's front end (bias, rx_term with the pads at the vcm potential, CTLE x2 at
    code 15, the summer at h2 code 0, as bench/aperture.sp builds it, loaded by a strongarm) gives the summer's
    output common mode vcs from an operating point.
 1. threshold_sweep.sp: every code in turn, -127 to 127, each held T_HOLD (bits at 0/vdd, two's complement as
    the logic drives them, all switching together), the strongarm's inputs at vcs and its clock low
    (precharge). Each code is read as the average over the last T_READ of its hold. (A DC sweep of one code
    source through behavioural bits was tried first: at tt each point needed gmin stepping, 75 CPU-s, and a
    point failed to converge; the transient reads every code for about 19 CPU-s.) From it:
      mv_per_code   the least-squares slope of thp - thn against the code, mV a code
      inl_lsb       the worst |thp - thn - line| over the 255 codes, in LSB (mv_per_code)
      clip_code     the least |code| whose step from its neighbour toward zero is below half an LSB; 128 if
                    none within +-127
      dv0_mv        thp - thn at code 0 (the offset that the slicer's trim takes up)
      cm_err_mv     (thp + thn)/2 at code 0 less the summer's output common mode vcs
      power_c0_uw, power_fs_uw   the tdac's static power at code 0 and the larger of codes -127 and 127;
      power_uw      the larger of the two
 2. threshold_tran.sp: the strongarm clocked as in the lane (the bench's ck through a clk_buf, gbps/2 GHz), its
    differential input at the code's threshold (code x mv_per_code) +-A_IN, the sign alternating each cycle, so
    both decisions and the kick of each are in the figures at every code; its sr_latch on its outputs; the codes
    step -127 -> +127 -> -127 -> 0 at T_STEP intervals, T_OFF into the clock's low phase (every bit switches).
    The threshold the slicer meets is read just before each rising edge of its clock (1 ps before mid-swing):
      settle_ps     after each step, the time to the first edge from which every later edge of the segment has
                    thp - thn, and the strongarm's cmt, within half an LSB of their values at the segment's last
                    edges; the worst of the three steps and the two nodes (an upper bound: edges are
                    1/(gbps/2) apart)
      kick_avg_lsb  the worst |average of thp - thn over the segment's last whole clock cycles - its DC value at
                    that code| in LSB: the kick's average shift
      kick_edge_lsb the worst |thp - thn at those edges - its DC value| in LSB: what the kick leaves at the
                    sampling instant
A figure is printed only when the run that makes it reached its end and every value it rests on was read; else
the bench prints what failed and exits non-zero.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))                     # bench/: the lane's scripts

import lane_recover as lr  # noqa: E402
import lane_sim as ls  # noqa: E402

CELLS = ["tdac", "strongarm", "sr_latch", "clk_buf", "bias", "rx_term", "ctle_stage", "summer"]
CODES = np.arange(-127, 128)
VCM = 0.55              # rx_term's common-mode reference, as in the lane
VREF = 0.30             # the bias block's reference, as in the lane
T_STEP = 2.5e-9         # s, each code's hold in the transient (settling is judged within it)
T_OFF = 30e-12          # s, the steps' offset: inside the clock's low phase, clear of both clock edges (a step on
                        # the falling edge stopped the ff run: time step too small, 2026-12-20)
SEQ = [-127, 127, -127, 0]   # the transient's codes: full-scale steps both ways, then back to zero
A_IN = 0.03             # V, the strongarm's differential input about the code's threshold, alternating each cycle
CLOCK_EDGE = 10e-12     # the bench clock's edges, as in the lane; the bits' edges too
T_HOLD = 1.2e-9         # s, each code's hold in the sweep: a one-code step settles within 1e-3 LSB
T_READ = 0.3e-9         # s, the end of each hold that is averaged


def control(raw):
    """The deck's closing lines: run, write the vectors to `raw`, and the end mark that run_ngspice checks."""
    return [".control", "set noaskquit", "set filetype=binary", "run", "write %s" % raw,
            "echo %s" % ls.END_MARK, ".endc", ".end"]


def front_end():
    """The lane's front end at code 15, h2 code 0, pads at the vcm potential (bench/aperture.sp's copy)."""
    return ["Vvcm vcm 0 %g" % VCM,
            "Viref irefs 0 %g" % VREF,
            "Riref irefs iref 1k      $ as in the lane: the bias reference drives only gates",
            "Xbias iref vbn_c1 vbn_c2 vbn_s vdd 0 bias",
            "Xterm vcm vcm tp tn vcm 0 vdd 0 rx_term",
            "Xctle1 tp tn c1p c1n vdd vdd vdd vdd vbn_c1 vdd 0 ctle_stage",
            "Xctle2 c1p c1n c2p c2n vdd vdd vdd vdd vbn_c2 vdd 0 ctle_stage",
            "Xsum c2p c2n 0 vdd sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn_s vdd 0 summer"]


def fe_deck(corner, cells):
    """The front end's operating point: the summer's output common mode vcs."""
    d = ["akitap threshold bench: the summer's output common mode, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "Vdd vdd 0 %.6g" % corner.vdd]
    d += front_end()
    d += ["Xsa sp sn vcs vcs 0 0 0 0 0 0 0 sap san vdd 0 strongarm    $ the summer's load: a slicer, clock low",
          "Vth vcs 0 0.5",
          ".options rshunt=1e10"]
    c = [".control", "set noaskquit", "op", "let vcs = (v(sp) + v(sn))/2", "echo \"vcs = $&vcs\"",
         "echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + c) + "\n"


def bit_sources(vdd, seq, hold, names="b", t_off=0.0):
    """PWL sources of b7..b0 stepping through the codes of seq (two's complement, as the logic drives them),
    each held for hold, the steps at j hold + t_off; all bits switch together in CLOCK_EDGE."""
    out = []
    for k in range(8):
        levels = [vdd if ((int(c) % 256) >> k) & 1 else 0.0 for c in seq]
        pts = ["0 %.6g" % levels[0]]
        for j in range(1, len(seq)):
            if levels[j] != levels[j - 1]:
                t0 = j * hold + t_off
                pts += ["%.6gp %.6g" % (t0 * 1e12, levels[j - 1]), "%.6gp %.6g" % ((t0 + CLOCK_EDGE) * 1e12, levels[j])]
        out.append("V%s%d %s%d 0 pwl(%s)" % (names, k, names, k, " ".join(pts)))
    return out


def sweep_deck(corner, cells, vcs):
    """Every code in turn, each held T_HOLD, the strongarm's clock low (precharge): the DC value of each code."""
    vdd = corner.vdd
    tstop = T_HOLD * len(CODES)
    d = ["akitap threshold bench: tdac codes -127..127, each held %g ns, %s" % (T_HOLD * 1e9, corner.name),
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "Vdd vdd 0 %.6g" % vdd,
         "Vdt vdt 0 %.6g      $ the tdac's own supply: its static power" % vdd]
    d += bit_sources(vdd, CODES, T_HOLD)
    d += ["Xt b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdt 0 tdac",
          "* the strongarm's inputs at the summer's output common mode; clock low (precharge)",
          "Vip inp 0 %.6g" % vcs,
          "Vin inn 0 %.6g" % vcs,
          "Xsa inp inn thp thn 0 0 0 0 0 0 0 sap san vdd 0 strongarm",
          # as bench/ctle.sp: the strongarm at trim code 0 leaves nodes between two off devices
          ".options rshunt=1e10",
          ".save v(thp) v(thn) v(xsa.cmt) i(vdt)",
          ".tran 5p %.6gn 0 50p" % (tstop * 1e9)]
    return "\n".join(d + control("threshold_sweep.raw")) + "\n"


def tran_deck(corner, cells, vcs, lsb):
    vdd = corner.vdd
    tck = 2e-9 / corner.gbps
    tstop = T_STEP * len(SEQ) + T_OFF
    d = ["akitap threshold bench: tdac code steps with its strongarm clocked, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "Vdd vdd 0 %.6g" % vdd,
         "Vdt vdt 0 %.6g" % vdd]
    d += bit_sources(vdd, SEQ, T_STEP, t_off=T_OFF)
    # the input: vd = the code's threshold (steps with the code) + A_IN alternating; inp, inn = vcs +- vd/2
    pts = ["0 %.6g" % (SEQ[0] * lsb)]
    for j in range(1, len(SEQ)):
        t0 = j * T_STEP + T_OFF
        pts += ["%.6gp %.6g" % (t0 * 1e12, SEQ[j - 1] * lsb), "%.6gp %.6g" % ((t0 + CLOCK_EDGE) * 1e12, SEQ[j] * lsb)]
    d += ["* the strongarm's input: the code's threshold %+g mV, the sign alternating each clock cycle" % (A_IN * 1e3),
          "Vdc vdc 0 pwl(%s)" % " ".join(pts),
          "Vda vd vdc pulse(%.6g %.6g 0 5p 5p %.6gp %.6gp)" % (-A_IN, A_IN, (tck - 10e-12) * 1e12, 2 * tck * 1e12),
          "Vcm cmi 0 %.6g" % vcs,
          "Eip inp cmi vd 0 0.5",
          "Ein inn cmi vd 0 -0.5",
          "* the bench clock at gbps/2 through a clk_buf, as the lane's slicers get it",
          "Vck ck 0 pulse(0 %.6g %.6gp %.6gp %.6gp %.6gp %.6gp)" % (vdd, tck * 0.5e12, CLOCK_EDGE * 1e12,
                                                                 CLOCK_EDGE * 1e12, (tck / 2 - CLOCK_EDGE) * 1e12,
                                                                 tck * 1e12),
          "Xcb ck clk vdd 0 clk_buf",
          "Xt b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdt 0 tdac",
          "Xsa inp inn thp thn 0 0 0 0 0 0 clk sap san vdd 0 strongarm",
          "Xsr san sap q qb vdd 0 sr_latch",
          ".options rshunt=1e10",
          ".save v(thp) v(thn) v(xsa.cmt) v(clk) v(q)",
          ".tran 1p %.6gn 0 1p" % (tstop * 1e9)]        # 2 ps stopped at ff on the first clock edge
    return "\n".join(d + control("threshold_tran.raw")) + "\n"



def read_sweep(data, vdd):
    """thp - thn, the common mode, cmt and the tdac's power of each code: averages over the last T_READ of its
    hold (the supply current of an ideal source into gate capacitance alternates from one time step to the next
    under the trapezoidal rule; its average over the window is the static current)."""
    t = data["time"]
    if t[-1] < len(CODES) * T_HOLD * (1 - 1e-9):
        raise ls.BenchError("the sweep ended at %.4g s, before its last code" % t[-1])
    cur = ls_current(data, "vdt")
    out = {k: [] for k in ("thp", "thn", "cmt", "i")}
    for j in range(len(CODES)):
        t1 = (j + 1) * T_HOLD - 1e-12
        t0 = t1 - T_READ
        m = (t >= t0) & (t <= t1)
        if m.sum() < 3:
            raise ls.BenchError("code %d: %d time points in its read window" % (CODES[j], m.sum()))
        for k, y in (("thp", data["v(thp)"]), ("thn", data["v(thn)"]), ("cmt", data["v(xsa.cmt)"]), ("i", cur)):
            out[k].append(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    thp, thn = np.array(out["thp"]), np.array(out["thn"])
    return dict(dv=thp - thn, cm=(thp + thn) / 2, cmt=np.array(out["cmt"]), p=-np.array(out["i"]) * vdd)


def ls_current(data, src):
    for key in ("i(%s)" % src, "%s#branch" % src):
        if key in data:
            return data[key]
    raise ls.BenchError("current of %s not in the raw file" % src)


def clip_code(dv, slope):
    """The least |code| whose step from its neighbour toward zero is below half an LSB (slope); 128 if none.
    dv holds thp - thn at the codes -127..127."""
    clip = 128
    for i, st in enumerate(np.diff(dv)):
        c_lo, c_hi = int(CODES[i]), int(CODES[i + 1])
        far = c_hi if c_lo >= 0 else c_lo            # the code of the pair further from zero
        if st < 0.5 * slope:
            clip = min(clip, abs(far))
    return clip


def edges(t, clk, vdd):
    """Rising mid-swing crossings of the strongarm's clock pin."""
    return lr.crossings(t, clk, 0.5 * vdd, True)


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    cells, behav = ls.cell_includes(corner, CELLS)
    if behav:
        raise ls.BenchError("behavioural cells are not allowed on the threshold bench: %s" % ", ".join(behav))
    vdd = corner.vdd

    # --- 1. DC: every code -------------------------------------------------------------------------
    figs = ls.figures(ls.run_ngspice(corner.dir, "threshold_fe.sp", fe_deck(corner, cells)))
    if "vcs" not in figs or not 0.3 < figs["vcs"] < 0.7:
        raise ls.BenchError("no summer output common mode in 0.3..0.7 V from the front end's operating point")
    vcs = figs["vcs"]
    data, _ = ls.run_tran(corner.dir, "threshold_sweep", sweep_deck(corner, cells, vcs), "the code sweep")
    r = read_sweep(data, vdd)
    dv = r["dv"]
    slope, icpt = np.polyfit(CODES, dv, 1)
    if not slope > 0:
        raise ls.BenchError("thp - thn does not rise with the code (slope %.4g V a code)" % slope)
    inl = np.max(np.abs(dv - (slope * CODES + icpt))) / slope
    step = np.diff(dv)                               # step[i] = dv(code i+1) - dv(code i), codes -127..126
    clip = clip_code(dv, slope)
    i0 = int(np.where(CODES == 0)[0][0])
    p_c0 = r["p"][i0]
    p_fs = max(r["p"][0], r["p"][-1])
    if not (p_c0 > 0 and p_fs > 0):
        raise ls.BenchError("the tdac's supply delivers no power (%.3g W at code 0)" % p_c0)
    print("threshold: summer output common mode %.4f V; tdac common mode %.4f V (code 0), %.4f / %.4f V "
          "(codes -127 / 127); cmt %.4f V" % (vcs, r["cm"][i0], r["cm"][0], r["cm"][-1], r["cmt"][i0]))
    print("threshold: thp - thn %.3f mV at -127, %.4f mV at 0, %.3f mV at 127; worst step %.4f mV, least %.4f mV"
          % (dv[0] * 1e3, dv[i0] * 1e3, dv[-1] * 1e3, step.max() * 1e3, step.min() * 1e3))
    lsb = slope

    # --- 2. the strongarm clocked: kick and settling -------------------------------------------------
    data, _ = ls.run_tran(corner.dir, "threshold_tran", tran_deck(corner, cells, vcs, lsb), "the threshold transient")
    t = data["time"]
    x = data["v(thp)"] - data["v(thn)"]
    cmt = data["v(xsa.cmt)"]
    te = edges(t, data["v(clk)"], vdd)
    if te.size < 10 * len(SEQ):
        raise ls.BenchError("the strongarm's clock made %d rising edges" % te.size)
    xe = np.interp(te - 1e-12, t, x)
    ce = np.interp(te - 1e-12, t, cmt)
    tck = 2e-9 / corner.gbps
    settle, kick_avg, kick_edge = 0.0, 0.0, 0.0
    for j, code in enumerate(SEQ):
        a, b = j * T_STEP + T_OFF, (j + 1) * T_STEP + T_OFF
        sel = (te > a) & (te < b)
        if sel.sum() < 8:
            raise ls.BenchError("segment %d holds %d clock edges" % (j, sel.sum()))
        ts, xs, cs = te[sel], xe[sel], ce[sel]
        # the decisions of the segment's last eight cycles, read 40 ps after each edge: both must occur
        qs = np.interp(ts[-8:] + 40e-12, t, data["v(q)"]) > 0.5 * vdd
        if qs.all() or not qs.any():
            raise ls.BenchError("code %d: the strongarm made one decision only (the input does not straddle the "
                                "threshold)" % code)
        dc_val = dv[int(np.where(CODES == code)[0][0])]
        xf, cf = xs[-3:].mean(), cs[-3:].mean()
        kick_edge = max(kick_edge, np.max(np.abs(xs[-3:] - dc_val)) / lsb)
        # the average over the segment's last four whole cycles, from one edge to the fourth after
        w0, w1 = ts[-5], ts[-1]
        m = (t >= w0) & (t <= w1)
        avg = np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0])
        kick_avg = max(kick_avg, abs(avg - dc_val) / lsb)
        if j == 0:
            continue
        for name, ys, yf in (("thp - thn", xs, xf), ("cmt", cs, cf)):
            bad = np.where(np.abs(ys - yf) > 0.5 * lsb)[0]
            if bad.size and bad[-1] >= len(ys) - 4:
                raise ls.BenchError("%s does not settle within half an LSB before the end of segment %d" % (name, j))
            t_ok = ts[bad[-1] + 1] - a if bad.size else ts[0] - a
            settle = max(settle, t_ok)
        print("threshold: code %d: thp - thn %.3f mV before the edges (DC %.3f mV, cycle average %.3f mV); "
              "cmt %.4f V" % (code, xf * 1e3, dc_val * 1e3, avg * 1e3, cf))
    print("threshold: clock period %.1f ps: settling is read on the edges, %.1f ps apart" % (tck * 1e12, tck * 1e12))

    # --- figures ------------------------------------------------------------------------------------
    print("mv_per_code = %.4f" % (slope * 1e3))
    print("inl_lsb = %.4f" % inl)
    print("clip_code = %d" % clip)
    print("dv0_mv = %.4f" % (dv[i0] * 1e3))
    print("cm_err_mv = %.2f" % ((r["cm"][i0] - vcs) * 1e3))
    print("power_c0_uw = %.3f" % (p_c0 * 1e6))
    print("power_fs_uw = %.3f" % (p_fs * 1e6))
    print("power_uw = %.3f" % (max(p_c0, p_fs) * 1e6))
    print("settle_ps = %.0f" % (settle * 1e12))
    print("kick_avg_lsb = %.4f" % kick_avg)
    print("kick_edge_lsb = %.3f" % kick_edge)
    print("cpu_s = %.1f" % ls.cpu_seconds())


if __name__ == "__main__":
    ls.run_main(main, "threshold")
