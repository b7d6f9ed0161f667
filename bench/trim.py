"""The trim bench (DR28): one strongarm under the lane's clock, its trip at trim codes that step every bit after
two data histories, against single strobes, and at the error slicer's thresholds.

A command bench (signoff/akitap.toml, bench "trim"), run once a corner from the project root with signoff's
environment. One nominal strongarm (spice/strongarm.sp) as the lane clocks it: the ideal clock at gbps/2 (10 ps
edges, rail to rail) through a clk_buf loaded as the lane's cke (bench/aperture.sp's stand-in for the other
loads), its input pair and threshold pair at the summer's output common mode (DR16; the front end's operating
point at CTLE code 15, h2 code 0, as bench/threshold.py finds it), the thresholds from ideal sources. Its outputs
carry the sr_latch's input as a capacitor each (CL_GATE of gates and the pin's wire): the latch's own load depends
on the decision it holds (doc/design-notes.md, "sr_latch: its state moved the strongarm's threshold"), which would
be counted here as the strongarm's memory; that share is measured apart, on the same strongarm with its sr_latch
(latch_memory_mv below).

Every test is a strobe of the clock whose decision's first growth is read: D(t) = v(outp) - v(outn) a fixed
time t* after the clock pin's mid-swing is linear in the input near the trip, so a pair of tests at g -+ d
gives the trip by interpolation (as model/measure.py's single-edge trim deck read its table before DR28); t* is
the latest of 4, 6 .. 40 ps at which a pair of code 0 about 0 V at -+1 mV, clocked as the tests are, keeps
|D| < 40 mV. A pair whose D is not linear (|D| >= D_LIN) or lies on one side moves its guess (by its secant
while |D| < D_SAT, else by a step that doubles, inside the bracket that the signs of D have found), and tests
again (at most MAX_ROUNDS).
Kinds of test (each a pair):
  single  the clock held low 0.5 ns (the offset bench's bisection strobes stand 0.5 ns apart), then one strobe;
  run     the clock running, three cycles at the test's input (a first guess of the clocked trip);
  h0, h1  16 cycles at the trip -100 mV (decisions 0) or +100 mV (decisions 1), then the test's cycle;
  clocked one cycle at the trip -100 mV, then the test's cycle (the shifts at the error slicer's threshold).
A test's trim code and threshold are set in the precharge 70 ps after the strobe before (the code's bits
through the decode, 10 ps edges), and a test that changes them, or a single, waits 0.5 ns with the clock low.
Codes CODES: 0, +-1, +-3, +-7, +-15, +-31 (each steps one bit on from the one before it, on each side).
All tests of a round are one transient (ngspice's shared library, bench/ngshared.py), the time step at most
0.5 ps from 6 ps before each test's clock edge to 45 ps after it (to t* + 4 ps once t* is known), 1 ps for 40 ps
after a code or threshold change, 1 ps from 5 ps before every rising clock edge to 30 ps after it and 2 ps to
40 ps, 2 ps around every falling edge; after a window at most 2 ps plus half the time since it, up to 20 ps
where the clock has been low for 120 ps and 4 ps elsewhere (against 0.5 ps throughout, 4 ps moved no trip of a
scratch deck by more than 0.07 mV, nor the two histories' difference by more than 0.004 mV; tt, 2026-12-22; 4 ps
steps through a decision stopped runs at ff, where a failed Newton step is not recovered).
The model's trim table under the clock (Table, for model/measure.py): every code -31..31 with the sr_latch on the
outputs, each pair a cycle that decides 0, the test at g - d and at once the test at g + d (which bounds the trip
only where the first decided 0: after a 1 the latch's state moves it).
Figures (mV):
  single_mv_<c>, h0_mv_<c>, h1_mv_<c>   the trips (codes written m31 for -31)
  memory_mv_<c>        h1 - h0 at code c; memory_mv the worst |h1 - h0| (row trim_memory_mv), memory_code its code
  clock_gain_pct_<c>   the clocked shift (h0 + h1)/2 less code 0's, against the single shift less code 0's, - 1
  clock_gain_pct_min, clock_gain_pct_max
  thr_mv               THR_MV: the largest |h1 +- dLev| of the lane's adapted codes at the four corners
  thgain_pct_<c>_<p|m> the clocked shift of code c at thp - thn = +-thr_mv against the shift at 0, - 1
  thshift_mv_<c>_<p|m> that shift less the shift at 0 (what the trim adds to a slicer calibrated at 0, at +-thr)
  latch_memory_mv      h1 - h0 at code 0 with the strongarm's sr_latch on its outputs in place of the capacitors
  cm_v, tstar_ps, rounds, tests, points, cpu_s
A run that fails, a trip that no pair finds within MAX_ROUNDS, or a figure that cannot be read: the bench prints
what failed and exits non-zero.
"""

import bisect
import collections
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))                     # bench/: the lane's scripts

import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402

CELLS = ["strongarm", "sr_latch", "clk_buf", "bias", "rx_term", "ctle_stage", "summer"]
CODES = [0, 1, 3, 7, 15, 31, -1, -3, -7, -15, -31]
PARENT = {1: 0, 3: 1, 7: 3, 15: 7, 31: 15, -1: 0, -3: -1, -7: -3, -15: -7, -31: -15}
THR_MV = 71.0            # mV: h1 + dLev = 29 codes x 2.437 mV (tt, the CI run of f0bf614), the largest of the corners
THR_CODES = [31, -31]    # codes whose shift is measured at +-THR_MV (and code 0 as the reference)
HIST = 16                # cycles of one decision before an h0 / h1 test
A_HIST = 0.1             # V: the history's input, beyond the test's trip
RUN_CYCLES = 3           # cycles of a run test
VCM = 0.55               # rx_term's common-mode reference, as in the lane
VREF = 0.30              # the bias block's reference, as in the lane
CL_GATE = 0.2e-15        # F: the sr_latch's pin, its gates (a pin's charge from vdd to 0.65 V, q at 0 or 1: 0.356 fF
                         # with its 0.15 fF wire; a scratch deck at tt, 2026-12-22)
LSB0 = 4e-3              # V: a first guess of a trim code's shift
D_SIDE = (1e-3, 0.5e-3)  # V: half the spacing of a pair, the first and the later ones
D_LIN = 0.1              # V: |D| at t* below which D is taken as linear in the input
D_SAT = 0.3              # V: |D| at t* below which a pair on one side still guesses by its secant
D_TSTAR = 0.04           # V: |D| for the t* pair (model/measure.py's TRIM_DMAX)
T_CAND = [4e-12 + 2e-12 * i for i in range(19)]   # s: candidate t* after the clock pin's mid-swing
STEP0 = 4e-3             # V: the first move of a pair on one side (doubling)
MAX_ROUNDS = 12
PAUSE = 0.5e-9           # s: the clock low before a single, and before a test whose code or threshold changed
CK_EDGE = 10e-12
IN_AT = (40e-12, 50e-12)  # s after a cycle's clock mid-swing: the input moves to the next cycle's level
CHANGE_AT = 70e-12       # s after a strobe's mid-swing: the code and threshold move (in the precharge)
WIN_STROBE = (-6e-12, 45e-12, 0.5e-12)
WIN_CHANGE = (-2e-12, 40e-12, 1e-12)
WIN_RISE = ((-5e-12, 30e-12, 1e-12), (30e-12, 40e-12, 2e-12))   # every rising clock edge to the decision's end
WIN_FALL = (-5e-12, 20e-12, 2e-12)   # every falling edge (the precharge)
GROW0, GROW = 2e-12, 0.5             # after a window: at most GROW0 + GROW x the time since it
STEP_PAUSE = 20e-12
STEP_MAX = 4e-12


def name(code):
    return ("m%d" % -code) if code < 0 else "%d" % code


def trim_bits(code):
    """t0..t5 of a signed trim code: sign and magnitude, t5 the sign (spice/strongarm.sp)."""
    return ls.sm_bits(code, 5)


# ---- the tests of a round ---------------------------------------------------------------------------------

class Plan:
    """The cycles of one transient: each (clock mid-swing, trim code, threshold, input level); the tests are
    cycles whose decision is read. Times in s."""

    def __init__(self, period):
        self.period = period
        self.t = 100e-12
        self.cyc = []
        self.tests = []          # (key, index of the cycle)
        self.code, self.thr = 0, 0.0

    def _cycle(self, code, thr, level):
        self.cyc.append((self.t, code, thr, level))
        self.t += self.period

    def add(self, key, kind, code, thr, v, guess):
        """One test: kind single, run, h0, h1 or clocked at input v (its history about guess)."""
        change = (code, thr) != (self.code, self.thr)
        if kind == "single" or change:
            self.t += PAUSE
        self.code, self.thr = code, thr
        if kind == "run":
            for _ in range(RUN_CYCLES - 1):
                self._cycle(code, thr, v)
        elif kind in ("h0", "h1"):
            for _ in range(HIST):
                self._cycle(code, thr, guess + (A_HIST if kind == "h1" else -A_HIST))
        elif kind == "clocked":
            self._cycle(code, thr, guess - A_HIST)
        elif kind == "next":
            if change:
                raise ls.BenchError("a test of kind next changes the code or threshold")
        elif kind != "single":
            raise ls.BenchError("no test kind %s" % kind)
        self.tests.append((key, len(self.cyc)))
        self._cycle(code, thr, v)

    def end(self):
        return self.cyc[-1][0] + 80e-12


def pwl(points):
    """A PWL list from (t, v) points, written in ps."""
    return " ".join("%.6gp %.9g" % (t * 1e12, v) for t, v in points)


def sources(plan, vdd, vcs):
    """The clock, input, threshold and trim-bit sources of a plan, and the times of its code or threshold changes."""
    hp = plan.period / 2
    ck = [(0.0, 0.0)]
    for tm, _, _, _ in plan.cyc:
        ck += [(tm - CK_EDGE / 2, 0.0), (tm + CK_EDGE / 2, vdd), (tm + hp - CK_EDGE / 2, vdd),
               (tm + hp + CK_EDGE / 2, 0.0)]
    vin = [(0.0, plan.cyc[0][3])]
    bits = [[(0.0, vdd * b)] for b in trim_bits(plan.cyc[0][1])]
    thr = [(0.0, plan.cyc[0][2])]
    changes = []
    for k in range(1, len(plan.cyc)):
        tp, cp, hp_, lp = plan.cyc[k - 1]
        _, c, h, lv = plan.cyc[k]
        if lv != lp:
            vin += [(tp + IN_AT[0], lp), (tp + IN_AT[1], lv)]
        if c != cp or h != hp_:
            t0 = tp + CHANGE_AT
            changes.append(t0)
            for b, (a0, a1) in enumerate(zip(trim_bits(cp), trim_bits(c))):
                if a0 != a1:
                    bits[b] += [(t0, vdd * a0), (t0 + CK_EDGE, vdd * a1)]
            if h != hp_:
                thr += [(t0, hp_), (t0 + CK_EDGE, h)]
    lines = ["Vck ck 0 pwl(%s)" % pwl(ck),
             "Vcm cm 0 %.9g" % vcs,
             "Vd vd 0 pwl(%s)" % pwl(vin),
             "Ep inp cm vd 0 0.5",
             "En inn cm vd 0 -0.5",
             "Vth th 0 pwl(%s)" % pwl(thr),
             "Etp thp cm th 0 0.5",
             "Etn thn cm th 0 -0.5"]
    lines += ["Vt%d t%d 0 pwl(%s)" % (b, b, pwl(p)) for b, p in enumerate(bits)]
    return lines, changes


def circuit(corner, cells, vcs, plan, latch):
    """The transient's circuit text: the strongarm, its clock and sources; its outputs loaded by the sr_latch's
    pin capacitance, or (latch) by the sr_latch itself."""
    src, changes = sources(plan, corner.vdd, vcs)
    tend = plan.end()
    d = ["akitap trim bench: one strongarm under the lane's clock, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         ".options rshunt=1e9",          # as the lane deck: the trim decode's stacked nodes float in precharge
         "Vdd vdd 0 %.6g" % corner.vdd,
         "Xbuf ck clk vdd 0 clk_buf",
         "* the lane's other loads on cke, as bench/aperture.sp stands them",
         "Cx clk 0 {(3.8f+0.6f*wscale)*cscale}"]
    d += src
    d += ["Xsa inp inn thp thn t0 t1 t2 t3 t4 t5 clk outp outn vdd 0 strongarm"]
    if latch:
        d += ["Xsr outn outp q qb vdd 0 sr_latch",
              "Cq q 0 {(0.15f+0.15f*wscale)*cscale}    $ one sel_mux pass gate and its wire",
              ".ic v(q)=0 v(qb)=%.6g" % corner.vdd]
    else:
        d += ["* the sr_latch's pins as capacitors (gates and the pin's wire)",
              "Clp outp 0 {%.6gf + 0.15f*wscale*cscale}" % (CL_GATE * 1e15),
              "Cln outn 0 {%.6gf + 0.15f*wscale*cscale}" % (CL_GATE * 1e15)]
    d += ["Vdone done 0 pwl(0 0 %s 0 %s 1)" % ("%.6gp" % ((tend - 5e-12) * 1e12), "%.6gp" % ((tend - 4e-12) * 1e12)),
          "Rdone done 0 1meg",
          ".save v(done) v(clk) v(outp) v(outn)", ".end"]
    return "\n".join(d) + "\n", changes, tend


def windows(plan, changes, scale=1.0, tstar=None):
    """(start, end, largest step) windows of small steps, in time order; a strobe's ends 4 ps after t* once t* is
    known (the decision is read there; the rest of the cycle only lets the latch settle)."""
    end = WIN_STROBE[1] if tstar is None else min(WIN_STROBE[1], tstar + 4e-12)
    w = [(plan.cyc[k][0] + WIN_STROBE[0], plan.cyc[k][0] + end, WIN_STROBE[2] * scale)
         for _, k in plan.tests]
    w += [(t + WIN_CHANGE[0], t + WIN_CHANGE[1], WIN_CHANGE[2] * scale) for t in changes]
    hp = plan.period / 2
    w += [(c[0] + a, c[0] + b, d * scale) for c in plan.cyc
          for a, b, d in WIN_RISE + ((hp + WIN_FALL[0], hp + WIN_FALL[1], WIN_FALL[2]),)]
    return sorted(w)


class Stepper:
    """ngspice's next step: inside a window its own largest step, never across a window's start; where the clock
    has been low for 120 ps and its next edge is 60 ps away STEP_PAUSE, else STEP_MAX."""

    def __init__(self, plan, changes, scale, tstar=None):
        self.w = windows(plan, changes, scale, tstar)
        self.starts = [x[0] for x in self.w]
        self.ends = list(np.maximum.accumulate([x[1] for x in self.w])) if self.w else []
        self.edges = [c[0] for c in plan.cyc]
        self.scale = scale
        self.trace = collections.deque(maxlen=40)

    def __call__(self, t, delta):
        lim = self.limit(t, delta)
        self.trace.append((t, delta, lim))
        return lim

    def limit(self, t, delta):
        i = bisect.bisect_right(self.starts, t + 0.05e-12) - 1
        lim = None
        j = i
        while j >= 0 and j >= i - 8:
            a, b, d = self.w[j]
            if a - 0.05e-12 <= t < b:
                lim = d if lim is None else min(lim, d)
            j -= 1
        if lim is None:
            # after a window the step grows gently (doubling steps stopped runs at ff, as in the offset bench)
            since = t - self.ends[i] if i >= 0 else 1.0
            lim = min(STEP_MAX, GROW0 + GROW * max(since, 0.0)) * self.scale
            k = bisect.bisect_right(self.edges, t)
            last = t - self.edges[k - 1] if k > 0 else 1.0
            nxt = self.edges[k] - t if k < len(self.edges) else 1.0
            if last > 120e-12 and nxt > 60e-12:
                lim = min(STEP_PAUSE, GROW0 + GROW * max(since, 0.0)) * self.scale
        if i + 1 < len(self.w) and self.w[i + 1][0] - t > 0.1e-12:
            lim = min(lim, self.w[i + 1][0] - t)
        return min(delta, lim)


STATS = {"rounds": 0, "tests": 0, "points": 0, "retries": 0}


def simulate(ng, corner, cells, vcs, plan, latch, tstar=None):
    """Run a plan's transient. Returns {key: D(t) at T_CAND after its clock pin's mid-swing}. A run that stops on
    "timestep too small" is run once more with every step limit halved."""
    text, changes, tend = circuit(corner, cells, vcs, plan, latch)
    for scale in (1.0, 0.5):
        ng.load(text)
        stepper = Stepper(plan, changes, scale, tstar)
        ng.step = stepper
        ng.command("stop when v(done) > 0.5")
        ng.command("tran 0.5p %.6g 0 %.6g" % (tend + 100e-12, STEP_PAUSE))
        ng.step = None
        try:
            ng.check("the trim bench's transient")
        except ngshared.NgError as e:
            ng.log.write("the last steps asked (t, ngspice's step, the limit):\n" +
                         "".join("  %.4f ps %.4g %.4g\n" % (t * 1e12, d, r) for t, d, r in stepper.trace))
            if scale == 1.0 and "timestep too small" in str(e).lower():
                STATS["retries"] += 1
                print("trim: ngspice stopped on its time step; the round runs again with every step limit halved",
                      flush=True)
                continue
            raise ls.BenchError(str(e))
        break
    t = np.array(ng.vector("time"))
    if t[-1] < tend - 5e-12:
        raise ls.BenchError("the transient stopped at %.4g s of %.4g s" % (t[-1], tend))
    clk = np.array(ng.vector("clk"))
    dd = np.array(ng.vector("outp")) - np.array(ng.vector("outn"))
    STATS["rounds"] += 1
    STATS["tests"] += len(plan.tests)
    STATS["points"] += len(t)
    half = corner.vdd / 2
    out = {}
    for key, k in plan.tests:
        tm = plan.cyc[k][0]
        idx = np.where((t > tm - 30e-12) & (t < tm + 40e-12))[0]
        c = clk[idx]
        j = np.where((c[:-1] < half) & (c[1:] >= half))[0]
        if not j.size:
            raise ls.BenchError("no rising clock edge at the test at %.4g s" % tm)
        i = idx[j[0]]
        tc = t[i] + (half - clk[i]) / (clk[i + 1] - clk[i]) * (t[i + 1] - t[i])
        out[key] = np.interp([tc + x for x in T_CAND], t, dd)
    return out


# ---- finding a trip by pairs --------------------------------------------------------------------------------

class Item:
    """One trip to find: a kind of test at a code and threshold, from a guess, by pairs (module docstring)."""

    def __init__(self, kind, code, thr, latch=False):
        self.kind, self.code, self.thr, self.latch = kind, code, thr, latch
        self.g = None
        self.d = D_SIDE[0]
        self.lo = self.hi = None
        self.move = STEP0
        self.trip = None
        self.rounds = 0
        self.accept = None      # V: the largest move from the guess taken as found (None: twice the pair's half)

    @property
    def key(self):
        return (self.kind, self.code, self.thr, self.latch)

    def tell(self, da, db):
        """The pair's D at t* (V) at g - d and g + d: the trip, or the next guess."""
        self.rounds += 1
        g, d = self.g, self.d
        # a table's second test follows its first: where the first decided 1 the latch's state moved the second's
        # trip (by the latch's memory), so it does not bound the trip
        tests = ((g - d, da), (g + d, db)) if self.accept is None or da < 0 else ((g - d, da),)
        for v, x in tests:
            if x < 0:
                self.lo = v if self.lo is None else max(self.lo, v)
            else:
                self.hi = v if self.hi is None else min(self.hi, v)
        if self.lo is not None and self.hi is not None and self.lo > self.hi:
            if self.kind == "run":
                # a run test's cycles before decide near its trip, so a trip with a memory moves with them: a run
                # only guesses the trip of the h0 and h1 tests, and takes the middle
                self.trip = (self.lo + self.hi) / 2
                return
            raise ls.BenchError("%s at code %d, threshold %.1f mV: D is not monotonic in the input (< 0 at %.3f mV, "
                                "> 0 at %.3f mV)" % (self.kind, self.code, self.thr * 1e3, self.lo * 1e3,
                                                     self.hi * 1e3))
        slope = (db - da) / (2 * d)
        if abs(da) < D_LIN and abs(db) < D_LIN and slope > 0:
            z = g - (da + db) / 2 / slope
            near = abs(z - g) <= (2 * d if self.accept is None else max(2 * d, self.accept))
            # a table's second test follows its first: taken only where the first decided 0 (the latch's state)
            if near and (self.accept is None or da < 0):
                self.trip = z
                return
            nxt = z
        elif da < 0 < db:
            nxt = g - d - da * 2 * d / (db - da)
        elif slope > 0 and max(abs(da), abs(db)) < D_SAT:
            # on one side, D not yet saturated: its secant from the nearer test, at most a move away
            v, x = (g + d, db) if abs(db) < abs(da) else (g - d, da)
            nxt = min(max(v - x / slope, g - d - self.move), g + d + self.move)
        elif db < 0:
            nxt = g + d + self.move
            self.move *= 2
        else:
            nxt = g - d - self.move
            self.move *= 2
        if self.lo is not None and self.hi is not None and not self.lo < nxt < self.hi:
            nxt = (self.lo + self.hi) / 2
        elif self.lo is not None and nxt <= self.lo:
            nxt = self.lo + d
        elif self.hi is not None and nxt >= self.hi:
            nxt = self.hi - d
        self.g = nxt
        self.d = D_SIDE[1]
        if self.rounds >= MAX_ROUNDS:
            raise ls.BenchError("%s at code %d, threshold %.1f mV: no trip within %d pairs (last guess %.3f mV)"
                                % (self.kind, self.code, self.thr * 1e3, MAX_ROUNDS, nxt * 1e3))


def pick_tstar(da, db):
    """t*: the latest candidate at which the pair about 0 V (code 0) keeps |D| < D_TSTAR on both sides."""
    ok = [T_CAND[i] for i in range(len(T_CAND)) if abs(da[i]) < D_TSTAR and abs(db[i]) < D_TSTAR]
    if not ok or not db[T_CAND.index(ok[-1])] > da[T_CAND.index(ok[-1])]:
        raise ls.BenchError("no t* at which code 0's pair about 0 V keeps |D| < %g V and D rises with the input"
                            % D_TSTAR)
    return ok[-1]


class Rounds:
    """Items found by rounds of pairs, one transient a round (a circuit with and one without the sr_latch); a
    subclass gives the items and each one's first guess from the trips found before it."""

    tstar = None
    TSTAR_KINDS = ("run", "run")     # the t* pair's tests: under the clock, as the clocked tests it reads

    def pending(self):
        """Items with a guess and no trip yet (their first guess set now)."""
        out = []
        for it in self.items.values():
            if it.trip is not None:
                continue
            if it.g is None:
                g = self.guess(it)
                if g is None:
                    continue
                it.g = g
            out.append(it)
        return out

    def plan(self, items, period):
        p = Plan(period)
        for it in items:
            for s in (-1, 1):
                p.add((it.key, s), it.kind, it.code, it.thr, it.g + s * it.d, it.g)
        return p

    def run(self, ng, corner, cells, vcs):
        period = 2e-9 / corner.gbps
        while True:
            todo = self.pending()
            if not todo:
                break
            for latch in (False, True):
                its = [it for it in todo if it.latch == latch]
                if not its:
                    continue
                p = self.plan(its, period)
                first = self.tstar is None
                if first:
                    # the t* pair: code 0, -+1 mV about 0 V
                    p.add(("tstar", -1), self.TSTAR_KINDS[0], 0, 0.0, -1e-3, 0.0)
                    p.add(("tstar", 1), self.TSTAR_KINDS[1], 0, 0.0, 1e-3, 0.0)
                curves = simulate(ng, corner, cells, vcs, p, latch, self.tstar)
                if first:
                    self.tstar = pick_tstar(curves[("tstar", -1)], curves[("tstar", 1)])
                i = T_CAND.index(self.tstar)
                for it in its:
                    it.tell(curves[(it.key, -1)][i], curves[(it.key, 1)][i])
        missing = [it.key for it in self.items.values() if it.trip is None]
        if missing:
            raise ls.BenchError("no trip for %s" % missing)


class Search(Rounds):
    """Every item of the bench (module docstring) and their guesses from the items found before them."""

    def __init__(self):
        thr = THR_MV * 1e-3
        self.items = {}
        for c in CODES:
            for kind in ("single", "run", "h0", "h1"):
                self.add(Item(kind, c, 0.0))
        for c in [0] + THR_CODES:
            self.add(Item("clocked", c, 0.0))
            for h in (thr, -thr):
                for kind in ("run", "clocked"):
                    self.add(Item(kind, c, h))
        for kind in ("h0", "h1"):
            self.add(Item(kind, 0, 0.0, latch=True))

    def add(self, it):
        self.items[it.key] = it

    def get(self, kind, code, thr=0.0, latch=False):
        return self.items[(kind, code, thr, latch)]

    def done(self, kind, code, thr=0.0, latch=False):
        return self.get(kind, code, thr, latch).trip is not None

    def trip(self, kind, code, thr=0.0, latch=False):
        return self.get(kind, code, thr, latch).trip

    def guess(self, it):
        """A first guess from the trips found before it, or None while they are not found."""
        c, h = it.code, it.thr
        if it.latch:
            return self.trip(it.kind, 0) if self.done(it.kind, 0) else None
        if it.kind == "single":
            if c == 0:
                return 0.0
            p = PARENT[c]
            if not self.done("single", p) or (abs(p) > 0 and not self.done("single", 1 if c > 0 else -1)):
                return None
            t0 = self.trip("single", 0)
            if p == 0:
                return t0 + (LSB0 if c > 0 else -LSB0)
            unit = self.trip("single", 1 if c > 0 else -1) - t0
            return t0 + 2 * (self.trip("single", p) - t0) + unit
        if it.kind == "run" and h == 0.0:
            if not self.done("single", c):
                return None
            if c == 0:
                return self.trip("single", 0)
            p = PARENT[c]
            if not self.done("run", p) or not self.done("run", 0):
                return None
            s0, r0 = self.trip("single", 0), self.trip("run", 0)
            ratio = 1.0 if p == 0 else (self.trip("run", p) - r0) / (self.trip("single", p) - s0)
            return r0 + (self.trip("single", c) - s0) * ratio
        if it.kind == "run":
            if c == 0:
                return h + self.trip("run", 0) if self.done("run", 0) else None
            if not (self.done("run", 0, h) and self.done("run", c) and self.done("run", 0)):
                return None
            return self.trip("run", 0, h) + self.trip("run", c) - self.trip("run", 0)
        # h0, h1, clocked: from the run test at the same code and threshold
        return self.trip("run", c, h) if self.done("run", c, h) else None



TABLE_BITS = [0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16]
TABLE_ACCEPT = 2e-3      # V: a table's pair with D linear is taken up to this far from its guess


class Table(Rounds):
    """A strongarm's trim table under the lane's clock (model/measure.py): the trip of every code -31..31 with its
    sr_latch on its outputs, each test one cycle after a cycle that decides 0 (kind clocked), the clock running.
    Codes 0 and +-1 first, then the bits' codes from +-1's shift, then every other code from the code without its
    lowest bit and that bit's shift."""

    TSTAR_KINDS = ("clocked", "next")

    def __init__(self, codes=range(-31, 32)):
        self.items = {}
        for c in codes:
            it = Item("clocked", c, 0.0, latch=True)
            it.accept = TABLE_ACCEPT
            self.items[c] = it
        for c in TABLE_BITS:
            if c not in self.items:
                raise ls.BenchError("the trim table needs code %d" % c)

    def trip(self, c):
        return self.items[c].trip

    def plan(self, items, period):
        """Each pair: a cycle that decides 0, the test at g - d, then at once the test at g + d."""
        p = Plan(period)
        for it in items:
            p.add((it.key, -1), "clocked", it.code, it.thr, it.g - it.d, it.g)
            p.add((it.key, 1), "next", it.code, it.thr, it.g + it.d, it.g)
        return p

    def guess(self, it):
        c = it.code
        sign = 1 if c > 0 else -1
        if c == 0:
            return 0.0
        if abs(c) == 1:
            return sign * LSB0
        t0, t1 = self.trip(0), self.trip(sign)
        if t0 is None or t1 is None:
            return None
        if c in TABLE_BITS:
            return t0 + abs(c) * (t1 - t0)
        low = sign * (abs(c) & -abs(c))          # its lowest bit, and the code without it (one bit fewer)
        rest = c - low
        if self.trip(low) is None or self.trip(rest) is None:
            return None
        return self.trip(rest) + self.trip(low) - t0

    def table(self):
        return {c: it.trip for c, it in self.items.items()}


def measure_table(corner, cells, vcs, log_path):
    """The trim table under the clock (Table) of the corner's strongarm: ({code: V}, t*, tests run, CPU-s of this
    process). Loads ngspice's shared library into this process."""
    osdi = ngshared.osdi_path()
    c0 = own_cpu()
    n0 = STATS["tests"]
    ng = ngshared.NgShared(osdi, log_path)
    t = Table()
    t.run(ng, corner, cells, vcs)
    ng.close()
    return t.table(), t.tstar, STATS["tests"] - n0, own_cpu() - c0


def own_cpu():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


# ---- the common mode, the figures ---------------------------------------------------------------------------

def common_mode(ng, corner, cells):
    """The summer's output common mode: the front end at CTLE code 15, h2 code 0, pads at the vcm potential
    (bench/threshold.py's operating point, a strongarm on the summer's outputs, clock low)."""
    d = ["akitap trim bench: the summer's output common mode, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "Vdd vdd 0 %.6g" % corner.vdd,
         "Vvcm vcm 0 %g" % VCM,
         "Viref irefs 0 %g" % VREF,
         "Riref irefs iref 1k      $ as in the lane: the bias reference drives only gates",
         "Xbias iref vbn_c1 vbn_c2 vbn_s vdd 0 bias",
         "Xterm vcm vcm tp tn vcm 0 vdd 0 rx_term",
         "Xctle1 tp tn c1p c1n vdd vdd vdd vdd vbn_c1 vdd 0 ctle_stage",
         "Xctle2 c1p c1n c2p c2n vdd vdd vdd vdd vbn_c2 vdd 0 ctle_stage",
         "Xsum c2p c2n 0 vdd sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn_s vdd 0 summer",
         "Xsa sp sn vcs vcs 0 0 0 0 0 0 0 sap san vdd 0 strongarm    $ the summer's load: a slicer, clock low",
         "Vth vcs 0 0.5",
         ".options rshunt=1e10", ".end"]
    ng.load("\n".join(d) + "\n")
    ng.command("op")
    ng.check("the front end's operating point")
    vcs = (ng.vector("sp")[0] + ng.vector("sn")[0]) / 2
    if not 0.3 < vcs < 0.7:
        raise ls.BenchError("the summer's output common mode %.4f V is outside 0.3..0.7 V" % vcs)
    return vcs


def figures(s):
    """The bench's figures from a finished Search, as [(name, value, format)]."""
    missing = [k for k, it in s.items.items() if it.trip is None]
    if missing:
        raise ls.BenchError("no trip for %s: no figures" % missing)
    thr = THR_MV * 1e-3
    f = []
    s0 = s.trip("single", 0)
    c0 = (s.trip("h0", 0) + s.trip("h1", 0)) / 2
    mem, worst, gains = -1.0, None, []
    for c in CODES:
        h0, h1, sg = s.trip("h0", c), s.trip("h1", c), s.trip("single", c)
        f += [("single_mv_" + name(c), sg * 1e3, "%.3f"), ("h0_mv_" + name(c), h0 * 1e3, "%.3f"),
              ("h1_mv_" + name(c), h1 * 1e3, "%.3f"), ("memory_mv_" + name(c), (h1 - h0) * 1e3, "%.3f")]
        if abs(h1 - h0) > mem:
            mem, worst = abs(h1 - h0), c
        if c:
            g = ((h0 + h1) / 2 - c0) / (sg - s0) - 1
            gains.append(g)
            f.append(("clock_gain_pct_" + name(c), g * 100, "%.2f"))
    f += [("memory_mv", mem * 1e3, "%.3f"), ("memory_code", worst, "%d"),
          ("clock_gain_pct_min", min(gains) * 100, "%.2f"), ("clock_gain_pct_max", max(gains) * 100, "%.2f"),
          ("thr_mv", THR_MV, "%.1f")]
    for c in THR_CODES:
        base = s.trip("clocked", c) - s.trip("clocked", 0)
        for h, tag in ((thr, "p"), (-thr, "m")):
            sh = s.trip("clocked", c, h) - s.trip("clocked", 0, h)
            f += [("thgain_pct_%s_%s" % (name(c), tag), (sh / base - 1) * 100, "%.2f"),
                  ("thshift_mv_%s_%s" % (name(c), tag), (sh - base) * 1e3, "%.3f")]
    f.append(("latch_memory_mv", (s.trip("h1", 0, latch=True) - s.trip("h0", 0, latch=True)) * 1e3, "%.3f"))
    return f


def main():
    corner = ls.Corner()
    cells, behav = ls.cell_includes(corner, CELLS)
    if behav:
        raise ls.BenchError("behavioural cells are not allowed on the trim bench: %s" % ", ".join(behav))
    osdi = ngshared.osdi_path()
    ng = ngshared.NgShared(osdi, os.path.join(corner.dir, "ngspice.log"))
    vcs = common_mode(ng, corner, cells)
    s = Search()
    s.run(ng, corner, cells, vcs)
    print("trim: summer output common mode %.4f V; t* %.0f ps after the clock pin's mid-swing; %d rounds, %d tests, "
          "%d time points, %d rounds run again" % (vcs, s.tstar * 1e12, STATS["rounds"], STATS["tests"],
                                                   STATS["points"], STATS["retries"]))
    s0 = s.trip("single", 0)
    c0 = (s.trip("h0", 0) + s.trip("h1", 0)) / 2
    for c in CODES:
        print("trim: code %+3d: single %+9.3f mV (shift %+8.3f), after 0s %+9.3f, after 1s %+9.3f (clocked shift "
              "%+8.3f)" % (c, s.trip("single", c) * 1e3, (s.trip("single", c) - s0) * 1e3, s.trip("h0", c) * 1e3,
                           s.trip("h1", c) * 1e3, ((s.trip("h0", c) + s.trip("h1", c)) / 2 - c0) * 1e3))
    for n, v, fmt in [("cm_v", vcs, "%.4f"), ("tstar_ps", s.tstar * 1e12, "%.0f")] + figures(s):
        print(("%s = " + fmt) % (n, v))
    for k in ("rounds", "tests", "points"):
        print("%s = %d" % (k, STATS[k]))
    print("cpu_s = %.1f" % ls.cpu_seconds())


if __name__ == "__main__":
    ls.run_main(main, "trim", errors=(ngshared.NgError,))
