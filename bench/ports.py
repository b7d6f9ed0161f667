"""The lane's code ports: the trims and the path code sent through rx_lane's own ports.

Each slicer's trip at trims 0, +31 and -31 sent on rx_lane's trim ports, and the summer's output at path codes
+-63 on its path port, through rx_lane's instance lines.

A command bench (signoff/akitap.toml, bench "ports"), run once a corner from the project root with signoff's
environment. One transient of the whole lane (spice/rx_lane.sp with spice/rx_slice.sp, every leaf as
$SIGNOFF_NETLIST gives it) in ngspice's shared library (bench/ngshared.py), nominal devices, the ideal bench
clocks at gbps/2 running throughout (as bench/lane.py drives them), rstb low, CTLE code 0, h2 code 0, every
threshold code 0, the pads driven from ideal sources at 0.55 V +- u/2 (no channel). The instance line is built by
port name from rx_lane's .subckt line: the five trims tr_ep, tr_em, tr_op, tr_om, tr_er (six bits each, [5] the
sign) all take the bench's trim code, po (seven bits, [6] the sign) its path code; a port that rx_lane lacks is
named in the log and left out, so its code reaches nothing.

Each slicer's trip is found by bisection on u, one test a clock cycle in each phase: the even slicers (ep, em, er
on cke) decide on u held about the even sampling instant, the odd ones (op, om on cko) on u held about the odd
one; u moves to the next level D_CHG after each sampling instant (a ramp of EDGE) and a decision is read from the
slicer's sr_latch a few ps before the level that it sets begins to ramp (71.5 ps after its instant at 16 Gb/s).
A test's input is the summer's differential output at the slicer's sampling instant (its buffered clock's
mid-swing + aperture_ps - clkbuf_ps of bench/aperture.sp, as bench/lane.py reads the margin) less its threshold
pair; the trip lies midway between the largest input decided 0 and the least decided 1 of that slicer's tests at
the code (a latch still at mid-swing at its read is taken as the trip itself). A slicer's decisions near its trip
depend on those before it by a few mV (the latch's memory, its neighbours' kicks on the summer's output): a
decision against the bisection's bracket ends that slicer's search, and its 0s may lie up to SPREAD_MAX above its
1s. The front end reaches about +-100 mV at the summer (pads +-0.8 V, ss), short of a full trim, so the trim's
tests at +31 take path code -63 (the summer's output about 115 mV up at ss) and at -31 path code +63; the path's
own figures are the first tests of each code, at u = 0.
Figures (mV):
  trip_mv_<s>_0, trip_mv_<s>_p31, trip_mv_<s>_m31   each slicer's trip at trim 0, +31, -31
  reach_mv_<s>_p, reach_mv_<s>_m   the shifts trip(+31) - trip(0) and trip(0) - trip(-31)
  reach_mv                        the least of the ten (row trim_reach_lane)
  path_mv_m63, path_mv_p63        the summer's output at u = 0 and path code -63, +63, less at code 0
  levels, cpu_s
A run that fails, a test source beyond +-U_LIMIT, a search that does not bracket or a figure that cannot be read:
the bench prints what failed and exits non-zero.
"""

import bisect
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))                     # bench/: the lane's scripts

import lane  # noqa: E402  (the lane deck's reset state, supply net and references)
import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402

SLICERS = ["ep", "em", "op", "om", "er"]
PHASE = {"ep": 0, "em": 0, "er": 0, "op": 1, "om": 1}          # 0: even (cke), 1: odd (cko)
Q_NODE = {"ep": "xlane.xeven.dp", "em": "xlane.xeven.dm", "op": "xlane.xodd.dp", "om": "xlane.xodd.dm",
          "er": "xlane.xq"}                                     # each slicer's sr_latch output
TH_NODES = {"ep": ("xlane.thpp_e", "xlane.thnp_e"), "em": ("xlane.thpm_e", "xlane.thnm_e"),
            "op": ("xlane.thpp_o", "xlane.thnp_o"), "om": ("xlane.thpm_o", "xlane.thnm_o"),
            "er": ("xlane.thp_x", "xlane.thn_x")}
# the codes, in order: (name, trim code, path code, the search's first range of u)
CODES = [("0", 0, 0, (-0.1, 0.1)), ("p31", 31, -63, (-0.8, 0.8)), ("m31", -31, 63, (-0.8, 0.8))]
U_LIMIT = 0.8            # V: the pads' differential at most (each pad 0.55 V +- 0.4 V)
U_RES = 6e-3             # V of u: a search ends within this (about 0.8 mV at the summer near u = 0)
SPREAD_MAX = 5e-3        # V: the most that a slicer's 0s may lie above its 1s (the trip's memory of its decisions)
VCM = lane.VCM
VREF = lane.VREF
CK_EDGE = lane.CLOCK_EDGE
EDGE = 10e-12            # s: u's ramp between levels
D_CHG = 12e-12           # s: a level's ramp starts this long after the sampling instant before it
READ_MARGIN = 3e-12      # s: a decision is read this long before the level it sets begins to ramp
START_CYCLES = 3         # clock cycles before the first test (the latches take their first decisions)
SETTLE = 250e-12         # s: a new trim and path code stands this long before its first test
TMAX = lane.T_MAX_STEP   # s: the largest step, as the lane's
GAP = 2e-12
DEBUG = bool(os.environ.get("PORTS_DEBUG"))   # development: print each test as it is read


def lane_ports():
    """rx_lane's ports, in order, from its .subckt line (continuations joined)."""
    path = os.path.join(ls.ROOT, "spice", "rx_lane.sp")
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+rx_lane\b(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise ls.BenchError("no .subckt rx_lane line in %s" % path)
    return " ".join(l.lstrip("+") for l in m.group(1).splitlines()).split()


def port_net(port):
    """The bench's net on a port of rx_lane, or None for a port that the bench does not know."""
    fixed = {"padp": "padp", "padn": "padn", "vcm": "vcm", "cal": "0", "iref": "iref", "rstb": "0", "hs": "0",
             "vdd": lane.SUPPLY, "vss": "0", "ck0": "ck0", "ck90": "ck90", "ck180": "ck180", "ck270": "ck270",
             "ck2ge": "ck2ge", "ck2go": "ck2go"}
    if port in fixed:
        return fixed[port]
    if re.fullmatch(r"c[0-3]|h[0-5]|th_(ep|em|op|om|er)[0-7]", port):
        return "0"                                    # CTLE code 0, h2 code 0, threshold codes 0
    if re.fullmatch(r"(de|do|er)[0-3]", port):
        return port
    m = re.fullmatch(r"tr_(ep|em|op|om|er)([0-5])", port)
    if m:
        return "t%s" % m.group(2)                     # every slicer's trim: the bench's code
    m = re.fullmatch(r"po([0-6])", port)
    if m:
        return "o%s" % m.group(1)
    return None


def instance_line(ports):
    """Xlane by rx_lane's own port order; returns (line, the code ports that rx_lane lacks)."""
    nets = []
    for p in ports:
        n = port_net(p)
        if n is None:
            raise ls.BenchError("rx_lane has a port %s that the bench does not know" % p)
        nets.append(n)
    wanted = ["tr_%s%d" % (s, k) for s in SLICERS for k in range(6)] + ["po%d" % k for k in range(7)]
    return "Xlane %s rx_lane" % " ".join(nets), [p for p in wanted if p not in ports]


class Bracket:
    """One slicer's trip on u by bisection: decision 1 when u is above it. Inside the first range (a, b) while
    neither end is tested; an end that the bracket closes on is tested, and a trip beyond it moves the range out
    to U_LIMIT. A decision against the bracket (a 1 at or below a 0, or a 0 at or above a 1: the trip moves with
    the decisions before it, by the latch's memory and its neighbours' kicks) ends the search there."""

    def __init__(self, rng):
        self.a, self.b = rng
        self.lo = self.hi = None
        self.at = None           # a test whose latch was still at mid-swing: the trip
        self.spread = False      # decisions against the bracket: the trip lies in their spread

    def width(self):
        if self.at is not None or self.spread:
            return 0.0
        a = self.lo if self.lo is not None else self.a
        b = self.hi if self.hi is not None else self.b
        return b - a

    def next(self):
        """The next u to test, or None when done."""
        if self.at is not None or self.spread:
            return None
        a = self.lo if self.lo is not None else self.a
        b = self.hi if self.hi is not None else self.b
        if b - a > U_RES * (1 + 1e-9):
            return (a + b) / 2
        if self.lo is not None and self.hi is not None:
            return None
        end = self.a if self.lo is None else self.b          # closed on an untested end: test it
        return end

    def tell(self, u, d):
        if d is None:
            self.at = u
            return
        if (d and self.lo is not None and u <= self.lo) or (not d and self.hi is not None and u >= self.hi):
            self.spread = True
            return
        if d:
            self.hi = u if self.hi is None else min(self.hi, u)
            if u <= self.a + 1e-12 and self.lo is None:
                if self.a <= -U_LIMIT + 1e-12:
                    raise ls.BenchError("the search does not bracket: decides 1 at u = %.3f V" % u)
                self.a, self.b = -U_LIMIT, self.a
        else:
            self.lo = u if self.lo is None else max(self.lo, u)
            if u >= self.b - 1e-12 and self.hi is None:
                if self.b >= U_LIMIT - 1e-12:
                    raise ls.BenchError("the search does not bracket: decides 0 at u = %.3f V" % u)
                self.a, self.b = self.b, U_LIMIT


class Controller:
    """The tests of the transient: the levels of u in each phase, the codes, the reads; ngspice's callbacks."""

    def __init__(self, vdd, r0, tck, ap):
        self.vdd, self.r0, self.tck, self.ap = vdd, r0, tck, ap
        self.read_after = tck / 2 + D_CHG - READ_MARGIN
        if self.read_after < 50e-12:
            raise ls.BenchError("a half cycle of %.1f ps leaves a decision %.1f ps to its read"
                                % (tck / 2 * 1e12, self.read_after * 1e12))
        self.src = {"vdone": ngshared.Source(0.0)}   # vu, vt0..vt5 and vo0..vo6 from the first code
        self.marks = []            # times the steps land on (ramps' ends, reads)
        self.reads = []            # (time, phase, cycle)
        self.tests = []            # (code index, slicer, phase, cycle, u, decision or None)
        self.seg = -1
        self.done = False
        self.points = 0
        self.levels = 0
        self.trace = []
        self.cur = {}              # phase -> (cycle, u) of its test under way
        self.start_code(0, START_CYCLES)

    def sample(self, phase, n):
        """The ideal sampling instant of cycle n in a phase (bench clock mid-swing + aperture)."""
        return self.r0 + n * self.tck + phase * self.tck / 2 + self.ap

    def mark(self, *ts):
        for t in ts:
            bisect.insort(self.marks, t)

    def set_u(self, t, u):
        self.src["vu"].set(t, u, EDGE)
        self.mark(t, t + EDGE)

    def start_code(self, g, n0, t_change=None):
        """Code g's trim and path code from t_change (None: from the start), its first tests in cycle n0."""
        self.seg = g
        name, trim, path, rng = CODES[g]
        for k, b in enumerate(ls.sm_bits(trim, 5)):
            if t_change is None:
                self.src["vt%d" % k] = ngshared.Source(b * self.vdd)
            else:
                self.src["vt%d" % k].set(t_change, b * self.vdd, EDGE)
        for k, b in enumerate(ls.sm_bits(path, 6)):
            if t_change is None:
                self.src["vo%d" % k] = ngshared.Source(b * self.vdd)
            else:
                self.src["vo%d" % k].set(t_change, b * self.vdd, EDGE)
        if t_change is not None:
            self.mark(t_change, t_change + EDGE)
        self.br = {s: Bracket(rng) for s in SLICERS}
        self.live = {0: True, 1: True}
        u0 = self.level(0)
        if self.level(1) != u0:
            raise ls.BenchError("the two phases' first levels differ")
        if t_change is not None:
            self.set_u(t_change, u0)
        else:
            self.src["vu"] = ngshared.Source(u0)
        for ph in (0, 1):
            self.at_level(ph, n0, u0)

    def level(self, phase):
        """The next u of a phase: the middle of its widest open bracket, or None when its slicers are done."""
        open_ = [(self.br[s].width(), s) for s in SLICERS if PHASE[s] == phase and self.br[s].next() is not None]
        if not open_:
            return None
        return self.br[max(open_)[1]].next()

    def at_level(self, phase, n, u):
        """Phase's test in cycle n at u: its decision read before the phase's next level would ramp."""
        self.cur[phase] = (n, u)
        self.levels += 1
        t_read = self.sample(phase, n) + self.read_after
        bisect.insort(self.reads, (t_read, phase, n))
        self.mark(t_read)

    def point(self, t, vals):
        self.points += 1
        try:
            while self.reads and t >= self.reads[0][0] - 0.05e-12:
                t_read, phase, n = self.reads.pop(0)
                self.on_read(t, phase, n, vals)
                if self.done:
                    return
        except Exception:
            # end the transient at once; ngshared keeps the error and raises it after the analysis
            self.reads = []
            self.src["vdone"].set(t + GAP, 1.0, 1e-12)
            self.mark(t + GAP, t + GAP + 1e-12)
            raise

    def decision(self, s, vals):
        q = vals.get(Q_NODE[s], vals.get("v(%s)" % Q_NODE[s]))
        if q is None:
            raise ls.BenchError("no latch output %s saved" % Q_NODE[s])
        if abs(q - self.vdd / 2) < 0.25 * self.vdd:
            return None
        return q > self.vdd / 2

    def on_read(self, t, phase, n, vals):
        n_cur, u = self.cur[phase]
        if n_cur != n:
            raise ls.BenchError("a read of cycle %d found the phase at cycle %d" % (n, n_cur))
        if DEBUG:
            x = vals.get("xlane.sp", vals.get("v(xlane.sp)")) - vals.get("xlane.sn", vals.get("v(xlane.sn)"))
            print("  %.1f ps: code %s, phase %d, cycle %d, u %.4f V (x now %.2f mV): %s" % (
                t * 1e12, CODES[self.seg][0], phase, n, u, x * 1e3, " ".join(
                    "%s=%s" % (s, self.decision(s, vals)) for s in SLICERS if PHASE[s] == phase)), flush=True)
        for s in SLICERS:
            if PHASE[s] == phase:
                d = self.decision(s, vals)
                self.tests.append((self.seg, s, phase, n, u, d))
                self.br[s].tell(u, d)
        nxt = self.level(phase)
        if nxt is not None:
            # the next level about the next sampling instant of this phase, ramped after the other phase's
            t_ramp = self.sample(1 - phase, n + phase) + D_CHG
            if t_ramp < t:
                raise ls.BenchError("the level of cycle %d is due before its read" % (n + 1))
            self.set_u(t_ramp, nxt)
            self.at_level(phase, n + 1, nxt)
            return
        self.live[phase] = False
        if any(self.live.values()):
            return
        # both phases done: the next code, or the end
        if self.seg + 1 < len(CODES):
            t_c = t + GAP
            n0 = int(np.ceil((t_c + SETTLE - self.r0 - self.ap) / self.tck))
            self.start_code(self.seg + 1, n0, t_c)
        else:
            self.done = True
            self.src["vdone"].set(t + GAP, 1.0, 1e-12)
            self.mark(t + GAP, t + GAP + 1e-12)

    def step(self, t, delta):
        self.trace.append((t, delta))
        del self.trace[:-24]
        k = bisect.bisect_right(self.marks, t + 0.05e-12)
        if k < len(self.marks):
            delta = min(delta, self.marks[k] - t)
        return min(delta, TMAX)


def circuit(corner, cells, xlane, r0, tck):
    """The lane's transient: rx_lane, the ideal clocks, the pads from u, the codes from the controller."""
    d = ["akitap ports bench: rx_lane's trim and path ports, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         '.include "%s"' % os.path.join(ls.ROOT, "spice", "rx_slice.sp"),
         '.include "%s"' % os.path.join(ls.ROOT, "spice", "rx_lane.sp"),
         "Vdd %s 0 %.6g      $ not vdd: bench/lane.py, SUPPLY" % (lane.SUPPLY, corner.vdd),
         "Vvcm vcm 0 %g" % VCM,
         "Viref irefs 0 %g" % VREF,
         "Riref irefs iref 1k      $ as in the lane: the bias reference drives only gates",
         "* the pads: 0.55 V +- u/2 from ideal sources",
         "Vu u 0 dc 0 external",
         "Vpc pc 0 %g" % VCM,
         "Ep padp pc u 0 0.5",
         "En padn pc u 0 -0.5",
         "* the codes: every slicer's trim on t0..t5, the path code on o0..o6",
         "Vdone done 0 dc 0 external", "Rdone done 0 1meg"]
    d += ["Vt%d t%d 0 dc 0 external" % (k, k) for k in range(6)]
    d += ["Vo%d o%d 0 dc 0 external" % (k, k) for k in range(7)]
    for name, frac in (("ck0", 0.0), ("ck90", 0.25), ("ck180", 0.5), ("ck270", 0.75)):
        td = r0 + frac * tck - CK_EDGE / 2
        d.append("V%s %s 0 PULSE(0 %.6g %.3fp %.3fp %.3fp %.3fp %.3fp)" % (
            name, name, corner.vdd, td * 1e12, CK_EDGE * 1e12, CK_EDGE * 1e12, (tck / 2 - CK_EDGE) * 1e12,
            tck * 1e12))
    d.append(xlane)
    nodes = ["done", "xlane.sp", "xlane.sn", "xlane.cke", "xlane.cko"] + [Q_NODE[s] for s in SLICERS] + \
        [n for s in SLICERS for n in TH_NODES[s]]
    d.append(".save " + " ".join("v(%s)" % n for n in nodes))
    d.append(lane.reset_state_ic())
    d.append(".options noinit klu rshunt=1e9 gminsteps=0 noopiter")
    d.append(".end")
    return "\n".join(d) + "\n"


def crossings(t, v, level):
    """Rising crossings of level, interpolated."""
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def trips(tests, inputs):
    """{(code index, slicer): trip (V)} from the tests and each test's input (x - thr at its instant)."""
    out, spans = {}, {}
    for g in range(len(CODES)):
        for s in SLICERS:
            mine = [(inputs[k], d) for k, (g2, s2, _, _, _, d) in enumerate(tests) if g2 == g and s2 == s]
            meta = [x for x, d in mine if d is None]
            if meta:
                out[(g, s)] = meta[-1]
                spans[(g, s)] = (meta[-1], meta[-1])
                continue
            lo = [x for x, d in mine if d is False]
            hi = [x for x, d in mine if d is True]
            if not lo or not hi:
                raise ls.BenchError("slicer %s at code %s: its tests do not bracket its trip" % (s, CODES[g][0]))
            a, b = max(lo), min(hi)
            if a > b + SPREAD_MAX:
                raise ls.BenchError("slicer %s at code %s: decided 0 at %.2f mV, %.2f mV above a 1 at %.2f mV"
                                    % (s, CODES[g][0], a * 1e3, (a - b) * 1e3, b * 1e3))
            out[(g, s)] = (a + b) / 2
            spans[(g, s)] = (a, b)
    return out, spans


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    cells, behav = ls.cell_includes(corner, ls.LANE_CELLS)
    if behav:
        raise ls.BenchError("behavioural cells are not allowed on the ports bench: %s" % ", ".join(behav))
    ap, cb = ls.measure_aperture(corner, cells)
    print("ports: aperture %.2f ps, its clock buffer %.2f ps (bench/aperture.sp)" % (ap * 1e12, cb * 1e12))
    xlane, missing = instance_line(lane_ports())
    if missing:
        print("ports: rx_lane has no port %s: the bench's codes reach nothing there" % " ".join(missing))
    tck = 2 * corner.ui
    r0 = 50e-12
    bound = 200 * tck
    ng = ngshared.NgShared(ngshared.osdi_path(), os.path.join(corner.dir, "ngspice.log"))
    ctl = Controller(corner.vdd, r0, tck, ap)
    ng.load(circuit(corner, cells, xlane, r0, tck))
    ng.transient(lambda n, t: ctl.src[n](t), ctl.point, ctl.step, bound, TMAX)
    try:
        ng.check("the ports bench's transient")
    except ngshared.NgError as e:
        raise ls.BenchError("%s (the last steps: %s)" % (e, " ".join("%.2fps/%.3g" % (a * 1e12, b)
                                                                      for a, b in ctl.trace[-6:])))
    if not ctl.done:
        raise ls.BenchError("the transient ended before its tests (%.3g s)" % bound)
    def vec(name):
        try:
            return np.array(ng.vector(name))
        except ngshared.NgError:
            return np.array(ng.vector("v(%s)" % name))

    t = vec("time")
    x = vec("xlane.sp") - vec("xlane.sn")
    half = corner.vdd / 2
    edges = [crossings(t, vec("xlane.cke"), half), crossings(t, vec("xlane.cko"), half)]
    thr = {s: vec(TH_NODES[s][0]) - vec(TH_NODES[s][1]) for s in SLICERS}
    inputs, at = [], []
    for g, s, ph, n, u, d in ctl.tests:
        bench_edge = r0 + n * tck + ph * tck / 2
        e = edges[ph][(edges[ph] > bench_edge) & (edges[ph] < bench_edge + tck / 2)]
        if e.size != 1:
            raise ls.BenchError("no buffered clock edge after the bench's at %.2f ps" % (bench_edge * 1e12))
        ts = e[0] + ap - cb
        at.append(float(np.interp(ts, t, x)))
        inputs.append(at[-1] - float(np.interp(ts, t, thr[s])))
    tr, spans = trips(ctl.tests, inputs)
    print("ports: %d tests in %d cycles, %d time points, the transient to %.3f ns" % (
        len(ctl.tests), max(n for _, _, _, n, _, _ in ctl.tests) + 1, ctl.points, t[-1] * 1e9))
    for g, (name, trim, path, _) in enumerate(CODES):
        print("ports: trim %+d, path %+d: %s" % (trim, path, ", ".join(
            "%s %.2f mV (%.2f..%.2f)" % (s, tr[(g, s)] * 1e3, spans[(g, s)][0] * 1e3, spans[(g, s)][1] * 1e3)
            for s in SLICERS)))
    # the path: the first test of each code is at u = 0 (the even phase's)
    first = {}
    for k, (g, s, ph, n, u, d) in enumerate(ctl.tests):
        if s == "ep" and g not in first:
            if u != 0.0:
                raise ls.BenchError("code %s's first test is not at u = 0" % CODES[g][0])
            first[g] = at[k]
    reach = []
    for s in SLICERS:
        for g in range(len(CODES)):
            print("trip_mv_%s_%s = %.3f" % (s, CODES[g][0], tr[(g, s)] * 1e3))
        rp, rm = tr[(1, s)] - tr[(0, s)], tr[(0, s)] - tr[(2, s)]
        print("reach_mv_%s_p = %.3f" % (s, rp * 1e3))
        print("reach_mv_%s_m = %.3f" % (s, rm * 1e3))
        reach += [rp, rm]
    print("reach_mv = %.3f" % (min(reach) * 1e3))
    print("path_mv_m63 = %.3f" % ((first[1] - first[0]) * 1e3))
    print("path_mv_p63 = %.3f" % ((first[2] - first[0]) * 1e3))
    print("levels = %d" % ctl.levels)
    print("cpu_s = %.1f" % ls.cpu_seconds())


if __name__ == "__main__":
    ls.run_main(main, "ports", errors=(ngshared.NgError,))
