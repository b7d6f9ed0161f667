"""The lane deck's operating point alone (the design review, DR24), at every corner, at the codes' extremes and at
the review's case, built by bench/lane.py as the bench builds it.

DR24: at ss on a 20-cell trace, at the model's codes there (CTLE 10, h2 -5, thresholds +-5 and 24), the lane deck's
operating point failed under KLU ("Transient op failed") and the bench exited 1. The deck now holds the lane's
storage nodes at the reset state during the operating point (bench/lane.py, RESET_STATE) and goes straight to
source stepping. This test takes the transient's operating point (and one picosecond) of the lane deck at:
- every locked corner (tt, ss, ss_rlow, ff: process, vdd, temp, rscale, cscale and wscale as
  signoff/akitap.limits.toml sets them), on the 16-cell channel, at two code sets:
  low:  CTLE 0, h2 -63, h1 -127 (th_ep = th_op = -127, th_em = th_om = +127), th_er = h1 + dLev = -127 (dLev 0);
  high: CTLE 15, h2 +63, h1 +127 (th_ep = th_op = +127, th_em = th_om = -127), th_er = h1 + dLev cut to +127
        (dLev 127);
- the review's case: ss, the 20-cell channel (bench/channel_trace.sp, channel20), CTLE 10, h2 -5, h1 5, dLev 19
  (th_er 24).
The operating point does not depend on cscale, wscale or the bit rate (capacitors are open at DC, and every bench
clock is low at t = 0), so no other setting of the lane's rows is needed.
A point fails when ngspice exits non-zero, reports a failed analysis, does not reach the deck's end (ASAP7 aborts
with exit code 0: the log must hold the deck's end mark and the raw file the stop time), names a node of the
reset state that the lane lacks, or falls back to ngspice's transient operating point; and when the operating
point it found is not the reset state's: the word outputs and the even divider's ck2g low, the summer's output
at balance, the even +h1 threshold pair at its code (2.2-2.7 mV a code).
The points run in parallel, one run folder each, as many at a time as the process may use cores (its CPU
affinity): 4.7 s on 8 cores, 9-10 s on 2, 13-18 CPU-s (2026-12-21, doc/design-notes.md, "lane: the operating point
failed under KLU on a 20-cell trace (DR24)").
"""

import concurrent.futures
import os
import re
import sys
import tempfile
import tomllib
import types
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)

import lane  # noqa: E402
import lane_sim as ls  # noqa: E402
from model import adapt as ad  # noqa: E402
from model import train  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "akitap.limits.toml")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}     # the kit's model file of each process

# (name, CTLE, h2, h1, dLev): the codes' extremes and DR24's codes
LOW = ("low", ad.CT_MIN, ad.H2_MIN, ad.H1_MIN, ad.DL_MIN)
HIGH = ("high", ad.CT_MAX, ad.H2_MAX, ad.H1_MAX, ad.DL_MAX)
DR24 = ("dr24", 10, -5, 5, 19)
LSB_RANGE = (2.2e-3, 2.7e-3)     # the threshold DAC's V a code at every corner (bench threshold: 2.31-2.56 mV)


def locked_corners():
    """The locked corners as signoff/akitap.limits.toml gives them."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


def points():
    """(corner name, code set, trace cells) of every case."""
    pts = [(name, codes, 16) for name in ("tt", "ss", "ss_rlow", "ff") for codes in (LOW, HIGH)]
    return pts + [("ss", DR24, 20)]


def header_text(c):
    """A header as signoff writes it for a corner: the process's models, seed, temperature, parameters."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ls.BenchError("PDK_ROOT is not set")
    model = os.path.join(pdk, "asap7", "models", "ngspice", MODELS[c["process"]])
    if not os.path.isfile(model):
        raise ls.BenchError("the kit's model file is missing: %s" % model)
    p = c["params"]
    return ("* %s\n.include %s\n.option seed=1\n.temp %g\n.param vdd=%g\n.param rscale=%g\n.param cscale=%g\n"
            ".param wscale=%g\n.param gbps=%g\n" % (c["name"], model, c["temp"], c["vdd"], p["rscale"],
                                                   p["cscale"], p["wscale"], p["gbps"]))


def cells_text():
    """The leaf cells' includes, as signoff/akitap.toml's [library] names them (spice/{cell}.sp)."""
    return "".join('.include "%s"\n' % os.path.join(ROOT, "spice", c + ".sp") for c in ls.LANE_CELLS)


def model_result(ctle, h1, dl, h2, lsb=2.4e-3, cal=train.CalState(), trim0=None, trim_v=None):
    """What bench/lane.py reads of the model's result, at given codes: a calibration (by default every code 0,
    as for the lane's nominal devices), the threshold codes as the logic drives them, and the trim's table
    (trim_v, {code: V}), or the strongarm's own offset at trim 0 alone (trim0, V; neither: not measured)."""
    th = {"th_" + k: v for k, v in train.threshold_codes(h1, train.cut(h1 + dl), cal).items()}
    tv = trim_v if trim_v is not None else (None if trim0 is None else {0: trim0})
    return types.SimpleNamespace(codes=types.SimpleNamespace(ctle=ctle, h1=h1, dl=dl, h2=h2), cal=cal,
                                 measured=types.SimpleNamespace(th_lsb=lsb, trim_v=tv),
                                 tau=330e-12, lane_threshold_codes=lambda: th)


def take_op(corner, codes, trace_cells, folder):
    """Build the lane deck as bench/lane.py does (operating_point, then lane_deck with op_only) and run it in
    folder. Returns (data, log, op); raises ls.BenchError as the bench would."""
    name, ctle, h2, h1, dl = codes
    hdr = os.path.join(folder, "header.spice")
    with open(hdr, "w") as f:
        f.write(header_text(corner))
    ls.write_spiceinit(folder)
    gbps = corner["params"]["gbps"]
    cn = types.SimpleNamespace(ui=1e-9 / gbps, gbps=gbps, header=hdr, vdd=corner["vdd"])
    op = lane.operating_point(model_result(ctle, h1, dl, h2))
    deck = lane.lane_deck(cn, cells_text(), op, 10e-12, [1, -1] * 8, trace_cells=trace_cells, op_only=True)[0]
    data, log = ls.run_tran(folder, "lane", deck, "the lane deck's operating point")
    lane.check_start(log)
    return data, log, op


def judge(corner, codes, trace_cells):
    """Run one point in its own folder. Returns None when it holds, else the reason."""
    label = "%s, %s codes, %d cells" % (corner["name"], codes[0], trace_cells)
    with tempfile.TemporaryDirectory(prefix="lane_op_") as folder:
        try:
            data, log, op = take_op(corner, codes, trace_cells, folder)
        except (ls.BenchError, OSError) as exc:
            tail = ""
            path = os.path.join(folder, "lane.log")
            if os.path.isfile(path):
                with open(path, errors="replace") as f:
                    tail = "\n".join(l for l in f.read().splitlines()
                                     if re.search(r"error|fail|warning|abort", l, re.I))[-1500:]
            return "%s: %s\n%s" % (label, exc, tail)
        vdd = corner["vdd"]
        at0 = {k: float(lane.get(data, k)[0]) for k in ("de0", "do3", "er0", "ck2ge", "xlane.sp", "xlane.sn",
                                                       "xlane.thpp_e", "xlane.thnp_e")}
        if not all(np.isfinite(list(at0.values()))):
            return "%s: a node is not finite at the operating point: %r" % (label, at0)
        bad = []
        for k in ("de0", "do3", "er0", "ck2ge"):
            if at0[k] > 0.1 * vdd:
                bad.append("%s at %.3f V, not low (the reset state)" % (k, at0[k]))
        vcs = (at0["xlane.sp"] + at0["xlane.sn"]) / 2
        if not 0.3 < vcs < vdd:
            bad.append("the summer's output common mode %.3f V" % vcs)
        if abs(at0["xlane.sp"] - at0["xlane.sn"]) > 5e-3:
            bad.append("the summer's output %.2f mV off balance" % ((at0["xlane.sp"] - at0["xlane.sn"]) * 1e3))
        code = op["th_codes"]["th_ep"]
        lsb = (at0["xlane.thpp_e"] - at0["xlane.thnp_e"]) / code
        if not LSB_RANGE[0] < lsb < LSB_RANGE[1]:
            bad.append("the even +h1 threshold pair at %.2f mV for code %d" % (
                (at0["xlane.thpp_e"] - at0["xlane.thnp_e"]) * 1e3, code))
        return "%s: %s" % (label, "; ".join(bad)) if bad else None


class ResetState(unittest.TestCase):
    """Every node of RESET_STATE is a net of the cell that the instance path names (the ngspice run also refuses
    an .ic on a missing node; this says which)."""

    CELLS = {"xeven": "rx_slice", "xodd": "rx_slice", "xhold": "hold_latch", "xh2": "h2_ser", "xdme": "demux4",
             "xdmx": "demux4", "xdmo": "demux4", "xdve": "div4", "xdvo": "div4"}

    def nets(self, cell):
        with open(os.path.join(ROOT, "spice", cell + ".sp")) as f:
            text = f.read()
        body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % cell, text, re.S | re.M | re.I)
        self.assertIsNotNone(body, "no subckt %s" % cell)
        return set(re.findall(r"[A-Za-z_]\w*", "\n".join(l.split("$")[0] for l in body.group(1).splitlines()
                                                          if not l.startswith("*"))))

    def test_nodes_exist(self):
        for node, level in lane.RESET_STATE:
            self.assertIn(level, (0, 1))
            parts = node.split(".")
            cell = self.CELLS[parts[-2]] if len(parts) > 1 else "rx_lane"
            self.assertIn(parts[-1], self.nets(cell), "%s: no net %s in %s" % (node, parts[-1], cell))

    def test_ic_line(self):
        ic = lane.reset_state_ic()
        self.assertTrue(ic.startswith(".ic "))
        self.assertEqual(len(re.findall(r"v\(xlane\.[\w.]+\)=(?:0|\{vdd\})", ic)), len(lane.RESET_STATE))


class Trace(unittest.TestCase):
    """The lane deck's builder takes the board trace by its cells a leg (bench/channel_trace.sp): channel (16, every
    row's), channel20 and channel24 (DR22, DR24); channel and trace themselves are unchanged."""

    def subckts(self):
        with open(os.path.join(ROOT, "bench", "channel_trace.sp")) as f:
            lines = [l.split("$")[0].split() for l in f if l.strip() and not l.startswith("*")]
        subs, stack = {}, []
        for w in lines:
            if w[0].lower() == ".subckt":
                stack.append(w[1])
                subs[w[1]] = []
            elif w[0].lower() == ".ends":
                stack.pop()
            elif stack and w[0][0] in "xX":
                subs[stack[-1]].append(w[-1])
        return subs

    def cells(self, name, subs):
        """trace_cell instances under subckt name, recursively."""
        return sum(1 if c == "trace_cell" else self.cells(c, subs) for c in subs[name])

    def test_cells_a_leg(self):
        subs = self.subckts()
        for n, name in lane.CHANNELS.items():
            self.assertEqual(self.cells(name, subs), 2 * n, name)
        self.assertEqual(self.cells("trace", subs), 32)

    def test_deck_names_the_channel(self):
        cn = types.SimpleNamespace(ui=62.5e-12, gbps=16.0, header="header.spice")
        op = lane.operating_point(model_result(10, 5, 19, -5))
        for n, name in ((16, "channel"), (20, "channel20"), (24, "channel24")):
            deck = lane.lane_deck(cn, "", op, 10e-12, [1, -1] * 8, trace_cells=n)[0]
            self.assertIn("\nXch chp chn padp padn %s\n" % name, deck)
        self.assertEqual(lane.lane_deck(cn, "", op, 10e-12, [1, -1] * 8)[0].count("padp padn channel\n"), 1)
        with self.assertRaises(ls.BenchError):
            lane.lane_deck(cn, "", op, 10e-12, [1, -1] * 8, trace_cells=17)


class OperatingPoint(unittest.TestCase):

    def test_every_corner_extremes_and_dr24(self):
        corners = locked_corners()
        self.assertEqual(sorted(corners), ["ff", "ss", "ss_rlow", "tt"])
        pts = points()
        workers = max(1, min(len(pts), len(os.sched_getaffinity(0))))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda p: judge(corners[p[0]], p[1], p[2]), pts))
        failed = [r for r in results if r is not None]
        self.assertEqual(failed, [], "\n".join(failed))
        self.assertEqual(len(results), 9)


if __name__ == "__main__":
    unittest.main()
