#!/usr/bin/env python3
"""offset: 30 mismatch draws, each slicer calibrated by the logic's own rules on its transistors' decisions in one transient, the path as a DC source."""

import collections
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402

ROOT = ls.ROOT
sys.path.insert(0, ROOT)
from model import train as train_mod  # noqa: E402
SIGMA_V = 8e-3
SEED0 = 1001
N_DRAWS = 30
CELLS = ["bias", "rx_term", "ctle_stage", "summer", "strongarm", "sr_latch", "tdac", "clk_buf"]
SLICERS = ["er", "ep", "em", "op", "om"]
# the drawn instances in the order of the draws (the path, each slicer's strongarm and sr_latch, then the five
# threshold DACs: the first 15 in the order of the bench's first form, so a seed draws the same path and slicers)
INSTANCES = ([("bias", "b"), ("rx_term", "t"), ("ctle_stage", "c1"), ("ctle_stage", "c2"), ("summer", "s")] +
             [(c, s) for s in SLICERS for c in ("strongarm", "sr_latch")] + [("tdac", s) for s in SLICERS])
PATH_BITS = 6            # the path code's magnitude bits (rtl/offset_cal.sv)
TRIM_BITS = 5
THR_BITS = 3
VCM = 0.55               # rx_term's centre tap, as in the lane
VREF = 0.30              # the bias reference, as in the lane


def code_wait_s(wait_words, ui=62.5e-12):
    """How long a test's code stands at the slicers before the first bit the logic counts: cal_wait words less
    half a word to the DAC and the oldest bit's age in its word (doc/logic.md, "The lane's latency")."""
    return (train_mod.WORD_UI * wait_words - train_mod.CODE_UI - train_mod.FIRST_BIT_UI) * ui


def reg_default(name):
    """The reset value of a register field in rtl/regs.sv (`name <= N'hXX;` or `N'dXX`)."""
    with open(os.path.join(ROOT, "rtl", "regs.sv")) as f:
        text = f.read()
    m = re.search(r"\b%s\s*<=\s*\d+'([hd])([0-9a-fA-F_]+)\s*;" % re.escape(name), text)
    if not m:
        raise ls.BenchError("no reset value of %s in rtl/regs.sv" % name)
    return int(m.group(2).replace("_", ""), 16 if m.group(1) == "h" else 10)


# ---- netlists and draws ---------------------------------------------------------------------------------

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


def draw_subckts(texts, seed):
    """{suffix or cell_suffix: drawn subcircuit text} of one draw (seed None: nominal, every delvtrand 0)."""
    rng = np.random.default_rng(seed) if seed is not None else None
    out = {}
    for cell, suffix in INSTANCES:
        n = len(transistor_lines(texts[cell]))
        d = rng.normal(0.0, SIGMA_V, n) if rng is not None else np.zeros(n)
        out["%s_%s" % (cell, suffix)] = drawn_copy(texts[cell], cell, suffix, d)
    return out


# ---- the slicers' static logic as its DC levels -----------------------------------------------------------
# The trim's decode in the strongarm (devices No*, Nis*: static gates whose outputs drive only gates, the trim
# switches' inverters) settles to its rails whatever its draws (bench/unit/off_static.py shows it), so the
# transient takes its outputs as levels from the bench. The threshold DAC's bit drivers (Nnp*, Nnn*, Npp*, Npn*: inverters driving the
# DAC's resistors) reach thp - thn through their on-resistance: each driver's output is its ideal level behind the
# on-resistance of the device that is on, measured at its draw in an operating point of the drawn device. Every
# other transistor stays in the transient with its draw. Both are found by device name in the drawn subcircuits.
DECODE_NAMES = re.compile(r"N(o|is)\w*$", re.I)             # strongarm: the trim's decode
DRIVER_NAMES = re.compile(r"N(np|nn|pp|pn)\w*$", re.I)      # tdac: the bits' drivers
RAIL = {"vdd": 1, "vss": 0}
DRIVER_VDS = 2e-3        # V across a driver measured for its on-resistance (the drivers run at 3 mV or less)


class Element:
    """One element line of a subcircuit: name, nodes, the rest of the line; transistors as d g s b model."""

    __slots__ = ("index", "name", "nodes", "rest")

    def __init__(self, index, line):
        body = line.partition("$")[0].split()
        self.index, self.name = index, body[0]
        kind = self.name[0].upper()
        if kind == "N":
            n = 4
        elif kind in "RCLVIB":
            n = 2
        else:
            raise ls.BenchError("reduce: element %s is not handled" % self.name)
        if len(body) < n + 2:
            raise ls.BenchError("reduce: short element line %s" % self.name)
        self.nodes, self.rest = [x.lower() for x in body[1:n + 1]], body[n + 1:]

    @property
    def pmos(self):
        model = self.rest[0].lower()
        if "pmos" in model:
            return True
        if "nmos" in model:
            return False
        raise ls.BenchError("reduce: %s is neither nmos nor pmos (%s)" % (self.name, model))


def subckt_parts(text):
    """(header tokens, [Element], lines) of a subcircuit text; continuation lines are not handled."""
    lines = text.splitlines()
    head = lines[0].split()
    elems = []
    for i, l in enumerate(lines[1:], 1):
        s = l.strip()
        if not s or s.startswith("*") or s.lower().startswith(".ends"):
            continue
        if s.startswith("+") or s.startswith("."):
            raise ls.BenchError("reduce: line not handled in %s: %s" % (head[1], s))
        elems.append(Element(i, l))
    return head, elems, lines


def switch_levels(devices, inputs):
    """Logic levels (0/1) of the nodes that static CMOS devices drive, given the levels of their inputs: an nmos
    conducts with its gate at 1, a pmos at 0; a node takes the rail it reaches through conducting devices. Fails on
    a node that reaches both rails. Nodes reaching neither are left out."""
    known = dict(RAIL)
    known.update(inputs)
    for _ in range(4 * len(devices) + 4):
        parent = {}

        def find(x):
            while parent.get(x, x) != x:
                x = parent[x]
            return x
        for d in devices:
            g = known.get(d.nodes[1])
            if g is not None and g == (0 if d.pmos else 1):
                a, b = find(d.nodes[0]), find(d.nodes[2])
                if a != b:
                    parent[a] = b
        rails = {}
        for r, v in RAIL.items():
            rails.setdefault(find(r), set()).add(v)
        new = {}
        for d in devices:
            for n in (d.nodes[0], d.nodes[2]):
                if n in RAIL or n in inputs:
                    continue
                got = rails.get(find(n))
                if got is None:
                    continue
                if len(got) > 1:
                    raise ls.BenchError("reduce: node %s reaches both rails" % n)
                new[n] = next(iter(got))
        if find("vdd") == find("vss"):
            raise ls.BenchError("reduce: vdd reaches vss at inputs %s" % inputs)
        changed = {n: v for n, v in new.items() if known.get(n) != v}
        if not changed:
            return {n: v for n, v in known.items() if n not in RAIL and n not in inputs}
        known.update(changed)
    raise ls.BenchError("reduce: the logic's levels do not settle at inputs %s" % inputs)


class Static:
    """A drawn subcircuit with its static logic (the devices named by `names`) taken out: the reduced text, its
    ports (the logic's outputs added as ports, inputs left with only their wire load dropped), the logic's inputs
    (ports) and outputs (nodes that remain connected), and the removed devices."""

    def __init__(self, text, cell, names, what, output_ports):
        head, elems, lines = subckt_parts(text)
        self.name = head[1]
        self.ports = [p.lower() for p in head[2:]]
        logic = [e for e in elems if e.name[0].upper() == "N" and names.match(e.name)]
        if not logic:
            raise ls.BenchError("%s: no %s devices (names %s) in the subcircuit; spice/%s.sp changed?"
                                % (cell, what, names.pattern, cell))
        kept = [e for e in elems if e not in logic]
        driven = {n for d in logic for n in (d.nodes[0], d.nodes[2])} - set(RAIL)
        used = {}
        for e in kept:
            for n in e.nodes:
                used.setdefault(n, []).append(e)
        wire = lambda e: e.name[0].upper() == "C" and e.name.lower().startswith("cw_")   # noqa: E731
        # the logic's outputs: driven nodes that an element other than a wire load still touches
        self.outputs = sorted(n for n in driven if any(not wire(e) for e in used.get(n, [])))
        if not self.outputs:
            raise ls.BenchError("%s: the %s drives nothing that remains" % (cell, what))
        self.inputs = sorted({d.nodes[1] for d in logic} - driven - set(RAIL))
        for n in self.inputs:
            if n not in self.ports:
                raise ls.BenchError("%s: the %s's input %s is not a port" % (cell, what, n))
        self.logic = logic
        # nodes left with only wire loads (the logic's inputs and inner nodes): their lines and ports go
        gone = {n for n in set(driven) | set(self.inputs)
                if all(wire(e) for e in used.get(n, []))}
        drop = {d.index for d in logic} | {e.index for e in kept if wire(e) and e.nodes[0] in gone}
        self.ports = [p for p in self.ports if p not in gone] + (self.outputs if output_ports else [])
        self.kept = [e for e in kept if e.index not in drop]
        body = [l for i, l in enumerate(lines[1:], 1) if i not in drop and not lines[i].lower().startswith(".ends")]
        self.body = body

    def text(self, extra=(), ports=()):
        return "\n".join([".subckt %s %s" % (self.name, " ".join(self.ports + list(ports)))] + self.body + list(extra) +
                         [".ends %s" % self.name])

    def levels(self, inputs):
        """{output: 0/1} at the inputs' levels {input: 0/1}; an output not driven to a rail fails."""
        got = switch_levels(self.logic, inputs)
        out = {}
        for n in self.outputs:
            if n not in got:
                raise ls.BenchError("%s: output %s is not driven at inputs %s" % (self.name, n, inputs))
            out[n] = got[n]
        return out


def reduce_strongarm(text):
    """The drawn strongarm with its trim's decode as levels. Its outputs must load only gates."""
    st = Static(text, "strongarm", DECODE_NAMES, "decode", True)
    for n in st.outputs:
        for e in st.kept:
            if n in e.nodes and not (e.name.lower().startswith("cw_") or
                                     (e.name[0].upper() == "N" and e.nodes.index(n) == 1 and e.nodes.count(n) == 1)):
                raise ls.BenchError("strongarm: the decode's output %s loads %s, not only gates" % (n, e.name))
    return st


def reduce_tdac(text):
    """The drawn tdac with its bit drivers out: each driven node is an inverter's output (one pmos from vdd, one
    nmos from vss); returns (Static, {node: (pmos, nmos)})."""
    st = Static(text, "tdac", DRIVER_NAMES, "bit driver", False)
    if len(st.logic) != sum(1 for e in subckt_parts(text)[1] if e.name[0].upper() == "N"):
        raise ls.BenchError("tdac: transistors other than the bit drivers; the reduction does not know them")
    pair = {}
    for n in st.outputs:
        up = [d for d in st.logic if d.nodes[0] == n and d.pmos and d.nodes[2] == "vdd"]
        dn = [d for d in st.logic if d.nodes[0] == n and not d.pmos and d.nodes[2] == "vss"]
        other = [d for d in st.logic if n in (d.nodes[0], d.nodes[2]) and d not in up + dn]
        if len(up) != 1 or len(dn) != 1 or other:
            raise ls.BenchError("tdac: node %s is not one inverter's output" % n)
        pair[n] = (up[0], dn[0])
    return st, pair


def on_conductances(ng, corner, devices):
    """{key: S}: each drawn transistor's on-conductance at its draw, from an operating point of the device alone
    (gate at the opposite rail, source and bulk at its rail, DRIVER_VDS across it). devices: {key: Element}."""
    vdd = corner.vdd
    d = ["offset bench: the threshold DACs' drivers at their draws", '.include "%s"' % corner.header,
         ".options rshunt=1e9", "Vdd vdd 0 %.6g" % vdd]
    keys = sorted(devices)
    for k, (key, e) in enumerate(zip(keys, (devices[x] for x in keys))):
        rail, gate, dv = ("vdd", "0", vdd - DRIVER_VDS) if e.pmos else ("0", "vdd", DRIVER_VDS)
        d += ["N%d_%s dr%d %s %s %s %s" % (k, e.name, k, gate, rail, rail, " ".join(e.rest)),
              "Vm%d dr%d 0 dc %.9g" % (k, k, dv)]
    ng.load("\n".join(d + [".end"]) + "\n")
    ng.command("op")
    ng.check("the drivers' on-conductance")
    out = {}
    for k, key in enumerate(keys):
        i = abs(ng.vector("vm%d#branch" % k)[0])
        if not (i > 0 and np.isfinite(i)):
            raise ls.BenchError("driver %s: no on-current (%r A)" % (key, i))
        out[key] = i / DRIVER_VDS
    return out


class Reduced:
    """One slicer's strongarm and tdac with their static logic as levels: the subcircuit texts, and the levels
    that the logic's bits give (the bench's sources)."""

    def __init__(self, s, sa, tdac, pair, gon, vdd):
        self.s, self.sa, self.tdac, self.pair, self.vdd = s, sa, tdac, pair, vdd
        # each driver: its level from a source (port l_<node>) behind the on device's conductance
        extra = []
        for n in tdac.outputs:
            up, dn = pair[n]
            gp, gn = gon[(s, up.name)], gon[(s, dn.name)]
            extra.append("Bdrv_%s %s vss I=(v(%s)-v(l_%s))*(%.6e+%.6e*v(l_%s,vss)/%.6g)    $ the driver at its draws"
                         % (n, n, n, n, gn, gp - gn, n, vdd))
        self.tdac_ports = tdac.ports + ["l_" + n for n in tdac.outputs]
        self.tdac_text = tdac.text(extra, ["l_" + n for n in tdac.outputs])
        self.sa_text = sa.text()

    def sources(self, dc):
        """{physical source: V} from the logical bits in dc (vt<k>_s the trim's, vb<k>_s the threshold code's)."""
        s, vdd = self.s, self.vdd
        bit = lambda name: 1 if dc[name] > vdd / 2 else 0    # noqa: E731
        out = {}
        lv = self.sa.levels({n: bit("v%s_%s" % (n, s)) for n in self.sa.inputs})
        for n, v in lv.items():
            out["vl%s_%s" % (n, s)] = vdd * v
        lv = self.tdac.levels({n: bit("v%s_%s" % (n, s)) for n in self.tdac.inputs})
        for n, v in lv.items():
            out["vbl%s_%s" % (n, s)] = vdd * v
        return out


def reduce_slicers(ng, corner, sub, slicers):
    """sub["reduced_<s>"] for each slicer: its drawn strongarm and tdac with their static logic as levels."""
    parts, devs = {}, {}
    for s in slicers:
        sa = reduce_strongarm(sub["strongarm_" + s])
        td, pair = reduce_tdac(sub["tdac_" + s])
        parts[s] = (sa, td, pair)
        for n, (up, dn) in pair.items():
            devs[(s, up.name)], devs[(s, dn.name)] = up, dn
    gon = on_conductances(ng, corner, devs)
    for s in slicers:
        sub["reduced_" + s] = Reduced(s, *parts[s], gon, corner.vdd)


# ---- the logic's calibration (rtl/offset_cal.sv; tests/test_offset_cal.py holds it bit-exact) -------------
# The bench's slicers are noise-free: a slicer decides alike in every counted word, so a test's
# "high = 2 ones > samples" is the slicer's one decision (a trim or threshold test), or at least three of the
# five slicers deciding 1 (a path test: 16 samples a slicer a word against 80).

def sar(m_bits):
    """One code's SAR as offset_cal runs it: yields each value under test (a signed integer), receives high;
    returns (negative, magnitude). Test 0 sets the sign (high: +); each bit from the top is kept while the
    slicer stays on the sign's side (high for +, low for -)."""
    high = yield 0
    neg = not high
    mag = 0
    for b in range(m_bits - 1, -1, -1):
        trial = mag | (1 << b)
        high = yield (-trial if neg else trial)
        if high == (not neg):
            mag = trial
    return neg, mag


def sm_code(neg, mag):
    """A path or trim code as found: sign * magnitude (magnitude 0 is written with the sign bit 0)."""
    return -mag if (neg and mag) else mag


def held_offset(slicer, neg, mag):
    """A threshold offset as offset_cal holds it (doc/logic.md, "Threshold offsets"): er, ep, op the largest code
    that reads 1, em, om the smallest that reads 0, cut to +-7."""
    nxt = min(mag + 1, (1 << THR_BITS) - 1)
    below = slicer in ("er", "ep", "op")
    if below and neg:
        return -nxt
    if not below and not neg:
        return nxt
    return -mag if neg else mag


def path_high(decisions):
    """A path test: high when at least three of the five slicers decide 1 (2 * 16 n > 80)."""
    return 2 * 16 * sum(1 for d in decisions if d) > 80


def calibrate(decide):
    """The whole calibration in the logic's order: decide(step, slicer, value) -> the slicer's decision (the
    path step asks each of the five at its code). Returns {po, tr_<s>, tho_<s>, sat (path and trims, bits as
    offset_cal's sat), tsat, tests: [(step, value)]}."""
    out, tests = {}, []
    sat = tsat = 0
    g = sar(PATH_BITS)
    v = next(g)
    try:
        while True:
            tests.append(("path", v))
            v = g.send(path_high([decide("path", s, v) for s in SLICERS]))
    except StopIteration as e:
        neg, mag = e.value
    out["po"] = sm_code(neg, mag)
    sat |= 1 if mag == (1 << PATH_BITS) - 1 else 0
    for k, s in enumerate(SLICERS):
        g = sar(TRIM_BITS)
        v = next(g)
        try:
            while True:
                tests.append((s, v))
                v = g.send(decide("trim", s, v))
        except StopIteration as e:
            neg, mag = e.value
        out["tr_" + s] = sm_code(neg, mag)
        sat |= (1 << (k + 1)) if mag == (1 << TRIM_BITS) - 1 else 0
    for k, s in enumerate(SLICERS):
        g = sar(THR_BITS)
        v = next(g)
        try:
            while True:
                tests.append(("t" + s, v))
                v = g.send(decide("thr", s, v))
        except StopIteration as e:
            neg, mag = e.value
        out["tho_" + s] = held_offset(s, neg, mag)
        tsat |= (1 << k) if mag == (1 << THR_BITS) - 1 else 0
    out["sat"], out["tsat"], out["tests"] = sat, tsat, tests
    return out


# ---- the transient: sources and time steps set by a controller that reads the slicers' decisions ----------
# Times in seconds. A strobe is one cycle of the lane's 8 GHz clock (10 ps edges, 62.5 ps between mid-swings)
# into the slicer's clk_buf; its decision is read from the sr_latch after the precharge.
CK_EDGE = 10e-12
CK_HIGH = 52.5e-12       # flat top: 62.5 ps between the edges' mid-swings
READ_AT = 52e-12         # the latch read after the strobe's start (regenerated and latched by about 45 ps)
LATE_READS = (36e-12, 150e-12, 450e-12)   # a latch not settled at READ_AT is read again this much later, then later
                                         # (an input within microvolts of its trip leaves the latch slow to settle)
GAP = 5e-12              # the next change after a read
# steps while a strobe decides (ASAP7's models need about 1 ps steps where a strongarm decides; a larger step
# there gave "timestep too small" or a decision some mV off; doc/design-notes.md, "offset bench: ..."):
# (from, to, largest step) after the strobe's start
PROFILE = [(-2e-12, 6e-12, 2e-12), (6e-12, 30e-12, 1.0e-12), (30e-12, 52e-12, 3e-12), (52e-12, 92e-12, 2.5e-12)]
# after a change of a slicer's trim bits (through the decode's gates), its threshold DAC's bits (whose 32-fin
# drivers switch for longer), the path's bits and the test source: the windows of small steps while the bits' RC
# edges and the gates pass (larger steps there stopped runs with "timestep too small", from which ngspice did not
# recover). "level": the static logic's levels of a reduced slicer (reduce_slicers), where no gate switches: the
# test source's window.
CHANGE = {"code": [(-2e-12, 40e-12, 1e-12)], "thr": [(-2e-12, 40e-12, 1e-12), (40e-12, 100e-12, 2e-12)],
          "vt": [(-2e-12, 60e-12, 5e-12)], "level": [(-2e-12, 60e-12, 5e-12)],
          "path": [(-2e-12, 100e-12, 1e-12)]}
TMAX = 5e-9
GROW0, GROW = 2e-12, 0.5
DEBUG = int(os.environ.get("OFFSET_DEBUG", "0"))


def change_kind(name):
    """The window of small steps that a change of the source `name` needs (CHANGE)."""
    if name.startswith("vo"):
        return "path"
    if name.startswith("vv_"):
        return "vt"
    if name.startswith(("vl", "vbl")):
        return "level"
    return "thr" if name.startswith("vb") else "code"


class Test:
    """One test of a controller program: set `changes` ({source: value}), wait, then strobe and read the slicers
    (or, with strobe False, read the saved nodes)."""

    __slots__ = ("changes", "wait", "strobe", "kind")

    def __init__(self, changes, wait, strobe=True, kind="vt"):
        self.changes, self.wait, self.strobe, self.kind = changes, wait, strobe, kind


class Driver:
    """Runs a program (a generator yielding Tests and receiving the read values) through one transient of the
    loaded circuit. Values read: {node: volts} of the saved nodes at the read."""

    def __init__(self, ng, dc, vdd, program, scale=1.0, expand=None):
        self.ng, self.dc, self.vdd, self.prog = ng, dict(dc), vdd, program
        self.expand = expand or dict     # the logical sources' values -> the circuit's sources
        self.phys = self.expand(self.dc)
        self.src = {"vck": ngshared.Source(0.0), "vdone": ngshared.Source(0.0)}
        self.pending = []         # (time, {source: value}) to alter when the transient reaches the time
        self.scale = scale        # every step limit times this (0.5 when a run is tried again)
        self.events = []          # (start, end, largest step): strobe and change windows, in time order
        self.reads = []           # the pending read time (at most one)
        self.done = False
        self.n_strobes = 0
        self.n_points = 0
        self.last_end = 0.0
        self.n_postponed = 0
        self.postponed = 0
        self.read_t = 0.0
        self.strobe_read = False
        self.first = True
        self.result = None
        self.trace = collections.deque(maxlen=24)
        self.nodeset_file = None  # write the operating point here at the first point (run_transient)
        self.nodeset_text = ""

    # the controller's side
    def _schedule(self, test, t_now):
        tc = t_now + GAP
        kinds, alter = set(), {}
        for name, v in test.changes.items():
            if name not in self.dc:
                raise ls.BenchError("no source %s" % name)
            self.dc[name] = v
        for name, v in self.expand(self.dc).items():
            if name not in self.phys:
                raise ls.BenchError("no source %s" % name)
            if v != self.phys[name]:
                self.phys[name] = v
                alter[name] = v
                kinds.add(change_kind(name))
        if alter:
            self.pending.append((tc, alter))
        for kind in kinds:
            for a, b, d in CHANGE[kind]:
                self.events.append((tc + a, tc + b, d))
        ts = tc + max(test.wait, CHANGE["code"][-1][1])
        if test.strobe:
            ck = self.src["vck"]
            ck.set(ts, self.vdd, CK_EDGE)
            ck.set(ts + CK_EDGE + CK_HIGH, 0.0, CK_EDGE)
            for a, b, d in PROFILE:
                self.events.append((ts + a, ts + b, d))
            self.reads.append(ts + READ_AT)
            self.read_t = ts + READ_AT
            self.n_strobes += 1
        else:
            self.reads.append(ts)
        self.strobe_read = test.strobe
        self.events.sort()

    def point(self, t, vals):
        self.n_points += 1
        while self.pending and t >= self.pending[0][0] - 0.05e-12:
            for name, v in self.pending.pop(0)[1].items():
                self.ng.command("alter %s dc=%.9g" % (name, v))
        if self.done:
            return
        if self.first:
            self.first = False
            if self.nodeset_file:
                # the operating point, read at once (ngspice writes the file again later in the run)
                self.ng.command("wrnodev %s" % self.nodeset_file)
                with open(self.nodeset_file) as f:
                    self.nodeset_text = f.read()
            self._schedule(next(self.prog), t)
            return
        if self.reads and t >= self.reads[0] - 0.05e-12:
            self.reads.pop(0)
            if self.strobe_read and self.postponed < len(LATE_READS) and self.undecided(vals):
                # a latch not yet settled: read again after the precharge, then later
                self.reads.insert(0, self.read_t + LATE_READS[self.postponed])
                self.postponed += 1
                self.n_postponed += 1
                return
            self.postponed = 0
            try:
                test = self.prog.send(vals)
            except StopIteration as e:
                self.result = e.value
                self.done = True
                self.src["vdone"].set(t + GAP, 1.0, 1e-12)
                self.events.append((t + GAP, t + GAP + 2e-12, 1e-12))
                return
            self._schedule(test, t)
            if DEBUG > 1:
                print("  t %.4f ns: %d strobes, read %s" % (t * 1e9, self.n_strobes,
                      " ".join("%s=%.3f" % (k, v) for k, v in sorted(vals.items()) if k != "time")), flush=True)
        # drop events that have ended
        while self.events and self.events[0][1] < t:
            self.last_end = max(self.last_end, self.events.pop(0)[1])

    def step(self, t, delta):
        """The next step: within a window its own largest step, never across the start of a window or a read,
        and after a window growing gently (a step that grew by doubling stopped a run, "timestep too small",
        once 14 ps after a code change): at most GROW0 + GROW * the time since the last window."""
        self.trace.append((t, delta))
        inside = False
        nxt = t + TMAX
        for a, b, d in self.events:
            if a - 0.05e-12 <= t < b:
                inside = True
                delta = min(delta, d * self.scale)
            elif a > t + 0.05e-12:
                nxt = min(nxt, a)
        for r in self.reads + [p[0] for p in self.pending]:
            if r > t + 0.05e-12:
                nxt = min(nxt, r)
        if not inside:
            delta = min(delta, (GROW0 + GROW * max(t - self.last_end, 0.0)) * self.scale)
        return min(delta, nxt - t) if nxt - t > 0.05e-12 else delta

    def undecided(self, vals):
        return any(abs(v - self.vdd / 2) < 0.25 * self.vdd for k, v in vals.items() if k.startswith(("q_", "v(q_")))


def slicer_circuit(corner, texts, sub, slicers, cm, diff):
    """The slicers' transient: each slicer its strongarm, sr_latch and tdac (drawn), clocked through its own
    clk_buf (nominal) loaded as the lane's cke; its input at cm +- (diff + vt)/2 (the path at the summer's
    outputs as a DC source, and the bench's test source vt); its trim and threshold bits and vt from DC sources
    that the controller alters, each bit through an RC of 10 ps (the logic's flops) and vt through 20 ps. A slicer
    with sub["reduced_<s>"] (reduce_slicers) has its static logic as levels: the sources are then the decode's
    outputs and the drivers' levels that the bits give, each through the same RC.
    Returns (circuit text, {logical source: value} at the start, the map from logical to the circuit's sources)."""
    vdd = corner.vdd
    red = {s: sub.get("reduced_" + s) for s in slicers}
    d = ["offset bench: %d slicers of one draw" % len(slicers), '.include "%s"' % corner.header, texts["clk_buf"]]
    for s in slicers:
        d += [red[s].sa_text, sub["sr_latch_" + s], red[s].tdac_text] if red[s] else \
             [sub["strongarm_" + s], sub["sr_latch_" + s], sub["tdac_" + s]]
    d += [".options noinit klu rshunt=1e9", "Vdd vdd 0 %.6g" % vdd,
          "Vck cki 0 dc 0 external", "Vdone done 0 dc 0 external", "Rdone done 0 1meg"]
    src = {}
    for s in slicers:
        src.update({"vt%d_%s" % (k, s): 0.0 for k in range(6)})
        src.update({"vb%d_%s" % (k, s): 0.0 for k in range(8)})
        src["vv_" + s] = 0.0

    def expand(dc):
        out = {}
        for s in slicers:
            if red[s]:
                out.update(red[s].sources(dc))
            else:
                out.update({k: dc[k] for k in ["vt%d_%s" % (b, s) for b in range(6)] +
                            ["vb%d_%s" % (b, s) for b in range(8)]})
            out["vv_" + s] = dc["vv_" + s]
        return out

    phys = expand(src)
    for s in slicers:
        # bench stimulus (no corner scaling): bits (or the static logic's levels) and the test source through
        # their RCs, the input pair's DC
        if red[s]:
            for name in sorted(k for k in phys if k.endswith("_" + s) and k != "vv_" + s):
                node = name[1:]
                d += ["%s %sr 0 dc %.9g" % (name.capitalize(), node, phys[name]),
                      "R%s %sr %s 10k" % (node, node, node), "C%s %s 0 1f" % (node, node)]
        else:
            for k in range(6):
                d += ["Vt%d_%s t%dr_%s 0 dc 0" % (k, s, k, s), "Rt%d_%s t%dr_%s t%d_%s 10k" % (k, s, k, s, k, s),
                      "Ct%d_%s t%d_%s 0 1f" % (k, s, k, s)]
            for k in range(8):
                d += ["Vb%d_%s b%dr_%s 0 dc 0" % (k, s, k, s), "Rb%d_%s b%dr_%s b%d_%s 10k" % (k, s, k, s, k, s),
                      "Cb%d_%s b%d_%s 0 1f" % (k, s, k, s)]
        d += ["Vv_%s vtr_%s 0 dc 0" % (s, s), "Rv_%s vtr_%s vt_%s 10k" % (s, s, s), "Cv_%s vt_%s 0 2f" % (s, s),
              "Vcp_%s cmp_%s 0 dc %.9g" % (s, s, cm + diff / 2), "Vcn_%s cmn_%s 0 dc %.9g" % (s, s, cm - diff / 2),
              "Bp_%s inp_%s 0 V=v(cmp_%s)+0.5*v(vt_%s)" % (s, s, s, s), "Bn_%s inn_%s 0 V=v(cmn_%s)-0.5*v(vt_%s)" % (s, s, s, s)]
        d += ["Xbuf_%s cki clk_%s vdd 0 clk_buf" % (s, s),
              "Cck_%s clk_%s 0 {4f*cscale}    $ the rest of the lane's cke (two strongarms, a hold latch, h2_ser)" % (s, s)]
        if red[s]:
            sa_nets = {"inp": "inp_" + s, "inn": "inn_" + s, "thp": "thp_" + s, "thn": "thn_" + s,
                       "clk": "clk_" + s, "outp": "outp_" + s, "outn": "outn_" + s, "vdd": "vdd", "vss": "0"}
            sa_nets.update({n: "l%s_%s" % (n, s) for n in red[s].sa.outputs})
            th_nets = {"thp": "thp_" + s, "thn": "thn_" + s, "vdd": "vdd", "vss": "0"}
            th_nets.update({"l_" + n: "bl%s_%s" % (n, s) for n in red[s].tdac.outputs})
            try:
                d += ["Xth_%s %s tdac_%s" % (s, " ".join(th_nets[p] for p in red[s].tdac_ports), s),
                      "Xsa_%s %s strongarm_%s" % (s, " ".join(sa_nets[p] for p in red[s].sa.ports), s)]
            except KeyError as e:
                raise ls.BenchError("slicer %s: a reduced subcircuit's port %s has no net" % (s, e))
        else:
            d += ["Xth_%s %s thp_%s thn_%s vdd 0 tdac_%s" % (s, " ".join("b%d_%s" % (b, s) for b in range(8)), s, s, s),
                  "Xsa_%s inp_%s inn_%s thp_%s thn_%s %s clk_%s outp_%s outn_%s vdd 0 strongarm_%s"
                  % (s, s, s, s, s, " ".join("t%d_%s" % (b, s) for b in range(6)), s, s, s, s)]
        d += ["Xsr_%s outn_%s outp_%s q_%s qb_%s vdd 0 sr_latch_%s" % (s, s, s, s, s, s),
              "Cq_%s q_%s 0 {(0.15f+0.15f*wscale)*cscale}    $ one sel_mux pass gate and its wire" % (s, s),
              ".ic v(q_%s)=0 v(qb_%s)=%.6g" % (s, s, vdd)]
    d += [".save done " + " ".join("q_%s" % s for s in slicers), ".end"]
    return "\n".join(d) + "\n", src, expand


VT_UNIT = 1e-5           # the test source's resolution (10 uV)


def vt_round(vt):
    return round(vt / VT_UNIT) * VT_UNIT


def state_changes(state, vdd):
    """{source: value} of the slicers' states {s: (trim, thr, vt)}: the trim's bits (sign and magnitude, t5 the
    sign), the threshold code's (two's complement) and the test source."""
    out = {}
    for s, (trim, thr, vt) in state.items():
        mag = abs(trim)
        if mag > (1 << TRIM_BITS) - 1:
            raise ls.BenchError("trim code %d out of range" % trim)
        if not -127 <= thr <= 127:
            raise ls.BenchError("threshold code %d out of range" % thr)
        for k in range(TRIM_BITS):
            out["vt%d_%s" % (k, s)] = vdd if (mag >> k) & 1 else 0.0
        out["vt5_" + s] = vdd if trim < 0 else 0.0
        for k in range(8):
            out["vb%d_%s" % (k, s)] = vdd if ((thr & 0xFF) >> k) & 1 else 0.0
        out["vv_" + s] = vt
    return out


class Search:
    """A slicer's trip on the test source by bisection: decision 1 when vt > trip. `lo`/`hi`: a vt already known
    to decide 0 / 1 (None if not). With neither known the first test is +span; an end not yet bracketed moves
    out by twice the last distance each test, up to `limit`. Done when hi - lo <= res; trip = (lo + hi)/2.
    `guess` (a, b): the bisection runs inside a..b before its untested ends are tested; an untested end is tested
    only when the bracket has closed on it (then, if the trip lies beyond, the search moves out from there by
    b - a, doubling; likewise when a test beyond an end tells so). A trip is made only between two tested values."""

    def __init__(self, res, span, limit, lo=None, hi=None, guess=None):
        self.res, self.span, self.limit, self.lo, self.hi = res, span, limit, lo, hi
        self.ext = span
        self.tests = 0
        self.guess = guess
        self.edge = False

    def next(self):
        if self.lo is not None and self.hi is not None:
            return None if self.hi - self.lo <= self.res * (1 + 1e-9) else (self.lo + self.hi) / 2
        if self.guess is not None:
            a = self.lo if self.lo is not None else self.guess[0]
            b = self.hi if self.hi is not None else self.guess[1]
            if b - a > self.res * (1 + 1e-9):
                return (a + b) / 2
            # closed on an untested end of the guess: test it
            self.ext = self.guess[1] - self.guess[0]
            self.guess = None
            self.edge = True
            return a if self.lo is None else b
        if self.lo is None and self.hi is None:
            return self.span
        if self.hi is None:
            if self.lo >= self.limit - 1e-12:
                raise ls.BenchError("the search does not bracket: decides 0 at +%.1f mV" % (self.lo * 1e3))
            return min(self.lo + self.ext, self.limit)
        if self.hi <= -self.limit + 1e-12:
            raise ls.BenchError("the search does not bracket: decides 1 at %.1f mV" % (self.hi * 1e3))
        return max(self.hi - self.ext, -self.limit)

    def tell(self, v, d):
        first = self.lo is None and self.hi is None
        self.tests += 1
        if d:
            self.hi = v if self.hi is None else min(self.hi, v)
        else:
            self.lo = v if self.lo is None else max(self.lo, v)
        if self.lo is not None and self.hi is not None and self.lo >= self.hi:
            raise ls.BenchError("the search's decisions are not monotonic (0 at %.2f mV, 1 at %.2f mV)"
                                % (self.lo * 1e3, self.hi * 1e3))
        if self.guess is not None and ((d and v <= self.guess[0]) or (not d and v >= self.guess[1])):
            # the trip lies beyond an end of the guess: move out from there
            self.ext = self.guess[1] - self.guess[0]
            self.guess = None
            self.edge = True
        if self.guess is None and not self.edge and (self.lo is None or self.hi is None):
            self.ext = 2 * self.span if first else 2 * self.ext
        self.edge = False

    def trip(self):
        if self.lo is None or self.hi is None:
            raise ls.BenchError("the search ended unbracketed")
        return (self.lo + self.hi) / 2


def decision(vals, s, vdd):
    """The slicer's decision from its latch: 1 when q is high; a level within a quarter of vdd of mid-swing is
    no decision."""
    q = vals.get("q_" + s, vals.get("v(q_%s)" % s))
    if q is None:
        raise ls.BenchError("no latch output q_%s saved" % s)
    if abs(q - vdd / 2) < 0.25 * vdd:
        raise ls.BenchError("slicer %s: no decision (q = %.3f V)" % (s, q))
    return q > vdd / 2


STATS = {"retries": 0, "postponed": 0, "points": 0}
NODESETS = {}            # circuit key -> .nodeset lines (one worker's first operating point of that circuit)


def circuit_key(text):
    """The circuit's element and node names (its values aside): circuits of one key have one node list."""
    return tuple(l.split()[0] + " " + " ".join(l.split()[1:3]) for l in text.splitlines()
                 if l[:1].isalpha() and not l.lower().startswith(("vcp_", "vcn_")))


def nodeset_lines(written, text):
    """.nodeset lines from ngspice's wrnodev text at time 0: every named node but those the circuit's .ic holds
    (the latches' outputs) and the devices' inner nodes. A text of another time or without nodes fails."""
    m = re.search(r"Recorded at simulation time:\s*(\S+)", written)
    if not m or float(m.group(1)) != 0.0:
        raise ls.BenchError("the operating point was not written at time 0 (%s)" % (m.group(1) if m else "no time"))
    held = set(re.findall(r"v\((\w+)\)\s*=", " ".join(l for l in text.splitlines() if l.lower().startswith(".ic"))))
    out = []
    for line in written.splitlines():
        m = re.match(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line)
        if m and "#" not in m.group(1) and m.group(1).lower() not in held:
            out.append(".nodeset v(%s)=%s" % (m.group(1), m.group(2)))
    if not out:
        raise ls.BenchError("no operating point written")
    return "\n".join(out)


def run_transient(ng, make, vdd, name, bound):
    """Run a controller program through one transient: make() gives (circuit text, sources, program), or with the
    map from the sources to the circuit's before the program (slicer_circuit). A run that
    stops on "timestep too small" is run again once from the start with every step limit halved (ngspice does
    not recover from a failed Newton step with the kit's models; STATS counts these). Returns the program's
    value and the driver."""
    for scale in (1.0, 0.5):
        made = make()     # (text, sources, program) or (text, sources, their map to the circuit's, program)
        text, dc, program = made[0], made[1], made[-1]
        drv = Driver(ng, dc, vdd, program, scale, made[2] if len(made) == 4 else None)
        c0 = ls.cpu_seconds()
        key = None
        if len(made) == 4:
            # the slicers' operating point from the first such circuit's as its starting guess
            key = circuit_key(text)
            if key in NODESETS:
                text = text.replace("\n.end\n", "\n%s\n.end\n" % NODESETS[key])
            else:
                drv.nodeset_file = os.path.join(os.path.dirname(os.path.abspath(ng.log.name)), "op_nodeset.txt")
        ng.load(text)
        ng.transient(lambda n, t: drv.src[n](t), drv.point, drv.step, bound, TMAX)
        try:
            ng.check(name)
        except ngshared.NgError as e:
            ng.log.write("the last steps asked (t, ngspice's step):\n" +
                         "".join("  %.6f ns %.4g\n" % (t * 1e9, d) for t, d in drv.trace))
            if scale == 1.0 and "timestep too small" in str(e).lower():
                STATS["retries"] += 1
                print("%s: ngspice stopped on its time step (ngspice.log); the transient runs again from its start "
                      "with every step limit halved" % name, flush=True)
                continue
            raise ls.BenchError(str(e))
        break
    if not drv.done:
        raise ls.BenchError("%s: the transient ended before its program (at %.4g s)" % (name, bound))
    if drv.nodeset_file:
        NODESETS[key] = nodeset_lines(drv.nodeset_text, text)
    drv.cpu = ls.cpu_seconds() - c0
    STATS["postponed"] += drv.n_postponed
    STATS["points"] += drv.n_points
    if DEBUG:
        print("%s: %d points, %d strobes, %.1f CPU-s" % (name, drv.n_points, drv.n_strobes, drv.cpu), flush=True)
    return drv.result, drv


# ---- the programs -----------------------------------------------------------------------------------------

def prog_trips(slicers, vdd, res, wait):
    """Each slicer's trip on the test source at trim 0 and threshold code 0 (the path at its code): {s: V}."""
    yield Test(state_changes({s: (0, 0, 0.0) for s in slicers}, vdd), wait, strobe=False)
    # the lower end of +-128 mV first (every slicer's latch then holds a 0, as before the first form's test at 0,
    # which followed +128 and -128), then the bisection inside; +128 is tested only when a bracket closes on it
    srch = {s: Search(res, 0.128, 0.32, guess=(-0.128, 0.128)) for s in slicers}
    vals = yield Test(state_changes({s: (0, 0, -0.128) for s in slicers}, vdd), wait)
    for s in slicers:
        srch[s].tell(-0.128, decision(vals, s, vdd))
    while True:
        vts = {s: srch[s].next() for s in slicers}
        if all(v is None for v in vts.values()):
            break
        active = [s for s in slicers if vts[s] is not None]
        vts = {s: vt_round(v) if v is not None else vt_round(srch[s].trip()) for s, v in vts.items()}
        vals = yield Test(state_changes({s: (0, 0, vts[s]) for s in slicers}, vdd), wait)
        for s in active:
            srch[s].tell(vts[s], decision(vals, s, vdd))
    return {s: srch[s].trip() for s in slicers}


def prog_path(vdd, thresholds, settle):
    """The path step on the path's own values: each test sets the path code, lets it stand `settle` (the logic's
    wait) and reads the summer's outputs; slicer s decides 1 at a path code when the path's output exceeds its
    threshold (thresholds: {s: V}, from the trips at code 0). Returns (po, saturated, {code: (sp - sn,
    (sp + sn)/2)})."""
    table = {}
    g = sar(PATH_BITS)
    v = next(g)
    vals = yield Test(path_changes(v, vdd), settle, strobe=False)
    while True:
        table[v] = (vals["sp"] - vals["sn"], (vals["sp"] + vals["sn"]) / 2)
        high = path_high([table[v][0] > thresholds[s] for s in SLICERS])
        try:
            v = g.send(high)
        except StopIteration as e:
            neg, mag = e.value
            break
        vals = yield Test(path_changes(v, vdd), settle, strobe=False)
    po = sm_code(neg, mag)
    if po not in table:
        raise ls.BenchError("the path code %d was not read" % po)
    return po, mag == (1 << PATH_BITS) - 1, table


def prog_read():
    """The path at code 0 from its operating point: (sp - sn, (sp + sn)/2)."""
    vals = yield Test({}, 0.2e-9, strobe=False)
    return vals["sp"] - vals["sn"], (vals["sp"] + vals["sn"]) / 2


def path_changes(code, vdd):
    """{source: value} of the path code's bits (o5..o0 the magnitude, o6 the sign)."""
    mag = abs(code)
    if mag > (1 << PATH_BITS) - 1:
        raise ls.BenchError("path code %d out of range" % code)
    out = {"vo%d" % k: (vdd if (mag >> k) & 1 else 0.0) for k in range(PATH_BITS)}
    out["vo6"] = vdd if code < 0 else 0.0
    return out


def prog_calibrate(slicers, vdd, wait_sar, wait_bis, res, lsb_thr):
    """Each slicer's trim step and threshold-offset step at the logic's timing (a code stands wait_sar before
    its decision), the five in parallel (each step reads only its own slicer); after the trims its residual r
    (threshold code 0), after the threshold offsets its residual e at its final codes (adapted codes 0), each
    by bisection on the test source. Returns {s: {trim, trim_sat, tho, tho_sat, r, e}}."""
    out = {s: {} for s in slicers}
    state = {s: (0, 0, 0.0) for s in slicers}

    def step(m_bits, code_of):
        """One step's SAR in every slicer at once; returns {s: (neg, mag, {value: decision})}."""
        gen = {s: sar(m_bits) for s in slicers}
        val = {s: next(gen[s]) for s in slicers}
        seen, res_ = {s: {} for s in slicers}, {}
        while len(res_) < len(slicers):
            live = [s for s in slicers if s not in res_]
            for s in live:
                state[s] = code_of(s, val[s])
            vals = yield Test(state_changes(state, vdd), wait_sar)
            for s in live:
                d = decision(vals, s, vdd)
                seen[s][val[s]] = d
                try:
                    val[s] = gen[s].send(d)
                except StopIteration as e:
                    res_[s] = e.value + (seen[s],)
        return res_

    def search(what, known, span, thr_of):
        """Each slicer's trip on the test source at (its trim, thr_of(s)); known[s]: its decision at vt = 0 from
        the step's own test of that code (None if not tested)."""
        srch = {s: Search(res, span, 0.25, lo=0.0 if known[s] is False else None, hi=0.0 if known[s] is True else None)
                for s in slicers}
        first = True
        while True:
            vts = {s: srch[s].next() for s in slicers}
            if all(v is None for v in vts.values()):
                break
            active = [s for s in slicers if vts[s] is not None]
            for s in slicers:
                vts[s] = vt_round(vts[s] if vts[s] is not None else srch[s].trip())
                state[s] = (out[s]["trim"], thr_of(s), vts[s])
            vals = yield Test(state_changes(state, vdd), wait_sar if first else wait_bis)
            first = False
            for s in active:
                srch[s].tell(vts[s], decision(vals, s, vdd))
        for s in slicers:
            out[s][what] = srch[s].trip()

    trims = yield from step(TRIM_BITS, lambda s, v: (v, 0, 0.0))
    for s, (neg, mag, seen) in trims.items():
        out[s].update(trim=sm_code(neg, mag), trim_sat=mag == (1 << TRIM_BITS) - 1)
        out[s]["trim_seen"] = seen
    yield from search("r", {s: out[s]["trim_seen"].get(out[s]["trim"]) for s in slicers}, 8e-3, lambda s: 0)
    thrs = yield from step(THR_BITS, lambda s, v: (out[s]["trim"], v, 0.0))
    for s, (neg, mag, seen) in thrs.items():
        out[s].update(tho=held_offset(s, neg, mag), tho_sat=mag == (1 << THR_BITS) - 1)
        out[s]["tho_seen"] = seen
    yield from search("e", {s: out[s]["tho_seen"].get(out[s]["tho"]) for s in slicers}, 1.5 * lsb_thr,
                      lambda s: out[s]["tho"])
    return out


def prog_reach(s, vdd, wait_sar, res):
    """The trim's reach on one slicer: its trip at trims 0, +31 and -31 (threshold code 0). Returns {code: V}."""
    out = {}
    full = (1 << TRIM_BITS) - 1
    for code in (0, full, -full):
        srch = Search(res, 0.064, 0.32)
        first = True
        while True:
            v = srch.next()
            if v is None:
                break
            v = vt_round(v)
            vals = yield Test(state_changes({s: (code, 0, v)}, vdd), wait_sar if first else WAIT_BIS)
            first = False
            srch.tell(v, decision(vals, s, vdd))
        out[code] = srch.trip()
    return out


def path_circuit(corner, sub):
    """The path of one draw with the pads at the centre tap's potential (cal): bias, rx_term in cal, CTLE x2 at
    the reset code 8, the summer at h2 code 0 with its path-offset code from the controller. sp, sn saved."""
    vdd = corner.vdd
    d = ["offset bench: the path of one draw", '.include "%s"' % corner.header] + \
        [sub[k] for k in ("bias_b", "rx_term_t", "ctle_stage_c1", "ctle_stage_c2", "summer_s")] + \
        [".options klu rshunt=1e9", "Vdd vdd 0 %.6g" % vdd, "Viref irefs 0 %g" % VREF,
         "Riref irefs iref 1k      $ as in the lane: the bias reference drives only gates",
         "Vvcm vcm 0 %g" % VCM, "Vcal cal 0 %.6g" % vdd, "Vhi hi 0 %.6g" % vdd,
         "Vdone done 0 dc 0 external", "Rdone done 0 1meg",
         "Xb iref vbn_c1 vbn_c2 vbn_s vdd 0 bias_b",
         "Xt vcm vcm tp tn vcm cal vdd 0 rx_term_t",
         "Xc1 tp tn c1p c1n 0 0 0 hi vbn_c1 vdd 0 ctle_stage_c1",
         "Xc2 c1p c1n c2p c2n 0 0 0 hi vbn_c2 vdd 0 ctle_stage_c2",
         "Xs c2p c2n 0 hi sp sn 0 0 0 0 0 0 o0 o1 o2 o3 o4 o5 o6 vbn_s vdd 0 summer_s"]
    src = {}
    for b in range(7):     # bench stimulus: the code's bits through 10 ps RCs (no corner scaling)
        d += ["Vo%d o%dr 0 dc 0" % (b, b), "Ro%d o%dr o%d 10k" % (b, b, b), "Co%d o%d 0 1f" % (b, b)]
        src["vo%d" % b] = 0.0
    d += ["Vck cki 0 dc 0 external", "Rck cki 0 1meg", ".save done sp sn", ".end"]
    return "\n".join(d) + "\n", src


WAIT_BIS = 0.5e-9        # a bisection's test source stands this long before its strobe
RES_TRIP = 4e-3          # the trips before trim (sigma and the path step)
RES_RESIDUAL = 0.5e-3    # the residuals after the calibration


def run_draw(ng, corner, texts, seed, wait_sar):
    """One draw: its trips before trim, the path step on its path, each slicer's calibration and residuals."""
    vdd = corner.vdd
    sub = draw_subckts(texts, seed)
    tag = "seed %s" % seed
    before = dict(STATS)
    reduce_slicers(ng, corner, sub, SLICERS)

    (diff0, cm0), _ = run_transient(ng, lambda: path_circuit(corner, sub) + (prog_read(),), vdd,
                                    tag + ": path at code 0", 1e-9)
    # trips before trim (sigma) and the thresholds the path step compares the path with
    trips, d1 = run_transient(
        ng, lambda: slicer_circuit(corner, texts, sub, SLICERS, cm0, diff0) +
        (prog_trips(SLICERS, vdd, RES_TRIP, WAIT_BIS),), vdd, tag + ": trips", 1e-6)
    thresholds = {s: diff0 + trips[s] for s in SLICERS}
    # the path step
    (po, po_sat, table), _ = run_transient(
        ng, lambda: path_circuit(corner, sub) + (prog_path(vdd, thresholds, wait_sar),), vdd, tag + ": path step",
        1e-6)
    diff, cm = table[po]
    # each slicer's calibration and residuals, the path at its code
    lsb = 2.437e-3 * vdd / 0.7
    cal, d2 = run_transient(
        ng, lambda: slicer_circuit(corner, texts, sub, SLICERS, cm, diff) +
        (prog_calibrate(SLICERS, vdd, wait_sar, WAIT_BIS, RES_RESIDUAL, lsb),), vdd, tag + ": calibration", 1e-5)
    return {"seed": seed, "diff0": diff0, "cm0": cm0, "trips": trips, "po": po, "po_sat": po_sat,
            "diff": diff, "cm": cm, "cal": cal, "strobes": d1.n_strobes + d2.n_strobes,
            "retries": STATS["retries"] - before["retries"], "postponed": STATS["postponed"] - before["postponed"]}


# ---- the run ---------------------------------------------------------------------------------------------

_WORKER = {}


def worker_init(folder):
    """A worker process (make offset-mc): its own ngspice and run folder."""
    os.makedirs(folder, exist_ok=True)
    corner = ls.Corner()
    _WORKER["corner"], _WORKER["texts"] = corner, read_cells(corner)
    _WORKER["ng"] = ngshared.NgShared(ngshared.osdi_path(), os.path.join(folder, "ngspice.log"))
    _WORKER["wait"] = code_wait_s(reg_default("cal_wait"))


def draw_task(seed):
    """One draw in the worker: (seed, result or None, error text or None, its printed line)."""
    w = _WORKER
    try:
        r = run_draw(w["ng"], w["corner"], w["texts"], seed, w["wait"])
        return seed, r, None, draw_line(r)
    except (ls.BenchError, ngshared.NgError) as e:
        return seed, None, str(e), "seed %d: FAIL: %s" % (seed, e)


def draw_line(r):
    c = r["cal"]
    return ("seed %d: path %+6.2f mV (code %+d); before trim %s mV; trims %s; threshold offsets %s; "
            "r %s mV; e %s mV" % (r["seed"], r["diff0"] * 1e3, r["po"],
                                 " ".join("%+.0f" % (r["trips"][s] * 1e3) for s in SLICERS),
                                 " ".join("%+d" % c[s]["trim"] for s in SLICERS),
                                 " ".join("%+d" % c[s]["tho"] for s in SLICERS),
                                 " ".join("%+.2f" % (c[s]["r"] * 1e3) for s in SLICERS),
                                 " ".join("%+.2f" % (c[s]["e"] * 1e3) for s in SLICERS)))


def threshold_error(cal):
    """The worst of |e_ep - e_er|, |e_em + e_er|, |e_op - e_er|, |e_om + e_er| (the design review, DR18)."""
    e = {s: cal[s]["e"] for s in SLICERS}
    return max(abs(e["ep"] - e["er"]), abs(e["em"] + e["er"]), abs(e["op"] - e["er"]), abs(e["om"] + e["er"]))


def figures_of(results):
    """The bench's figures from the draws' results (every draw: a figure is made only from all of them)."""
    pre = np.array([r["trips"][s] for r in results for s in SLICERS])
    res = np.array([r["cal"][s]["r"] for r in results for s in SLICERS])
    paths = np.array([r["diff0"] for r in results])
    terr = [threshold_error(r["cal"]) for r in results]
    worst = max(((abs(r["cal"][s]["r"]), r["seed"], s) for r in results for s in SLICERS))
    worst_t = max(((threshold_error(r["cal"]), r["seed"]) for r in results))
    return {
        "sigma_mv": 1e3 * pre.std(ddof=1),
        "path_sigma_mv": 1e3 * paths.std(ddof=1),
        "trimmed_mv": 1e3 * np.abs(res).max(),
        "residual_sigma_mv": 1e3 * res.std(ddof=1),
        "threshold_error_mv": 1e3 * max(terr),
        "worst_seed": worst[1], "worst_slicer": SLICERS.index(worst[2]) + 1,
        "threshold_error_seed": worst_t[1],
        "sat_count": sum(int(r["po_sat"]) + sum(int(r["cal"][s]["trim_sat"]) for s in SLICERS) for r in results),
        "tsat_count": sum(sum(int(r["cal"][s]["tho_sat"]) for s in SLICERS) for r in results),
    }


def main():
    corner = ls.Corner()
    n_draws = int(os.environ.get("OFFSET_DRAWS", N_DRAWS))
    jobs = int(os.environ.get("OFFSET_JOBS", "1"))
    if n_draws < 1 or jobs < 1:
        raise ls.BenchError("OFFSET_DRAWS and OFFSET_JOBS must be at least 1")
    seeds = [SEED0 + i for i in range(n_draws)]
    wait_words = reg_default("cal_wait")
    if reg_default("rc_ctle") != 8:
        raise ls.BenchError("the path ties the CTLE code to 8; rtl/regs.sv resets it to %d" % reg_default("rc_ctle"))
    wait_sar = code_wait_s(wait_words)
    print("offset: corner %s, %d draws (seeds %d..%d), the logic's calibration with cal_wait %d words (a code "
          "stands %.1f ns before its decision), %d worker(s)" % (corner.name, n_draws, seeds[0], seeds[-1],
                                                                wait_words, wait_sar * 1e9, jobs), flush=True)
    results, fails = [], []
    if jobs == 1:
        worker_init(corner.dir)
        out = map(draw_task, seeds)
    else:
        import multiprocessing
        ctx = multiprocessing.get_context("spawn")
        pool = ctx.Pool(jobs, initializer=_pool_init, initargs=(corner.dir,))
        out = pool.imap(draw_task, seeds)
    for seed, r, err, line in out:
        print(line, flush=True)
        if err:
            fails.append(seed)
        else:
            results.append(r)
    if jobs > 1:
        pool.close()
        pool.join()
    # the trim's reach on nominal devices (one slicer: with nominal devices the five are alike)
    reach = None
    try:
        if jobs > 1:
            worker_init(corner.dir)
        w = _WORKER
        sub = draw_subckts(w["texts"], None)
        reduce_slicers(w["ng"], corner, sub, ["er"])
        (diff0, cm0), _ = run_transient(w["ng"], lambda: path_circuit(corner, sub) + (prog_read(),), corner.vdd,
                                        "nominal: the path at code 0", 1e-9)
        trips, _ = run_transient(
            w["ng"], lambda: slicer_circuit(corner, w["texts"], sub, ["er"], cm0, diff0) +
            (prog_reach("er", corner.vdd, wait_sar, 1e-3),), corner.vdd, "nominal: the trim's reach", 1e-5)
        reach = (trips[31] - trips[0], trips[0] - trips[-31])
        print("nominal: trip at trim 0 %+.2f mV, +31 %+.2f mV, -31 %+.2f mV: reach +%.2f / -%.2f mV"
              % (trips[0] * 1e3, trips[31] * 1e3, trips[-31] * 1e3, reach[0] * 1e3, reach[1] * 1e3))
    except (ls.BenchError, ngshared.NgError) as e:
        print("nominal (the reach): FAIL: %s" % e)
        fails.append("nominal")
    if results and not fails:
        figs = figures_of(results)
        print("worst residual: seed %d, slicer %s; worst threshold error: seed %d"
              % (figs["worst_seed"], SLICERS[figs["worst_slicer"] - 1], figs["threshold_error_seed"]))
        for k, v in figs.items():
            print("%s = %s" % (k, ("%.3f" % v) if isinstance(v, float) else v))
    if reach is not None:
        print("range_mv = %.3f" % (1e3 * min(reach)))
    print("draws = %d" % len(results))
    print("fail_count = %d" % len(fails))
    print("retries = %d" % sum(r["retries"] for r in results))
    print("late_reads = %d" % sum(r["postponed"] for r in results))
    print("cpu_s = %.0f" % cpu_total())
    if fails:
        raise ls.BenchError("%d of %d runs failed (%s): no figure is made from the others"
                            % (len(fails), n_draws + 1, ", ".join(str(x) for x in fails)))


def _pool_init(folder):
    worker_init(os.path.join(folder, "worker_%d" % os.getpid()))


def cpu_total():
    """CPU seconds of this process (ngspice runs in it) and of its finished workers."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


if __name__ == "__main__":
    ls.run_main(main, "offset", errors=(ngshared.NgError,))
