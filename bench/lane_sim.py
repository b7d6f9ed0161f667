"""Shared pieces of the lane's command benches (bench/lane.py, bench/unit/lane_pulse.py): the corner from
signoff's environment, the cell netlist (with behavioural stand-ins for development), the far-end driver,
and an ngspice runner that counts CPU seconds and refuses a run that did not reach its end."""

import os
import re
import resource
import subprocess
import sys

import lane_recover as lr

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

LANE_CELLS = ["rx_term", "ctle_stage", "summer", "h2_ser", "strongarm", "sr_latch", "sel_mux",
              "hold_latch", "demux4", "div4", "clk_buf", "bias", "tdac"]

END_MARK = "LANE_DECK_END"     # echoed by every deck's control block after its last analysis


class BenchError(Exception):
    """A run failed or a figure cannot be computed: the bench exits non-zero and prints no made-up number."""


class Corner:
    """The run's corner from signoff's environment. Every variable must be there."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WSCALE", "SIGNOFF_GBPS"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise BenchError("signoff environment missing: " + ", ".join(missing))
        e = os.environ
        self.header = e["SIGNOFF_HEADER"]
        self.netlist = e["SIGNOFF_NETLIST"]
        self.dir = e["SIGNOFF_DIR"]
        self.name = e["SIGNOFF_CORNER"]
        self.vdd = float(e["SIGNOFF_VDD"])
        self.temp = float(e["SIGNOFF_TEMP"])
        self.rscale = float(e["SIGNOFF_RSCALE"])
        self.cscale = float(e["SIGNOFF_CSCALE"])
        self.wscale = float(e["SIGNOFF_WSCALE"])
        self.gbps = float(e["SIGNOFF_GBPS"])
        self.seed = e.get("SIGNOFF_SEED", "")
        self.ui = 1e-9 / self.gbps
        for p in (self.header, self.netlist):
            if not os.path.isfile(p):
                raise BenchError("signoff file missing: %s" % p)
        os.makedirs(self.dir, exist_ok=True)


def behavioural_cells():
    """The cells named by LANE_BEHAV (a comma list, or 'all'); empty when unset."""
    spec = os.environ.get("LANE_BEHAV", "").strip()
    if not spec:
        return []
    if spec == "all":
        return list(LANE_CELLS)
    cells = [c.strip() for c in spec.split(",") if c.strip()]
    bad = [c for c in cells if c not in LANE_CELLS]
    if bad:
        raise BenchError("LANE_BEHAV names unknown cells: " + ", ".join(bad))
    return cells


def cell_includes(corner, need):
    """The include lines for the cells in need: $SIGNOFF_NETLIST's, with bench/behav/<cell>.sp in place of
    each cell named by LANE_BEHAV (added when the netlist lacks it). Returns (text, behavioural cells).
    A needed cell with no include, or an include whose file is missing, is an error."""
    behav = behavioural_cells()
    found = {}
    with open(corner.netlist) as f:
        for line in f:
            m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
            if not m:
                continue
            path = m.group(1)
            cell = os.path.splitext(os.path.basename(path))[0]
            found[cell] = path
    lines, used_behav = [], []
    for cell in need:
        if cell in behav:
            path = os.path.join(ROOT, "bench", "behav", cell + ".sp")
        elif cell in found:
            path = found[cell]
        else:
            raise BenchError("cell %s is not in $SIGNOFF_NETLIST" % cell)
        if not os.path.isabs(path):
            path = os.path.join(ROOT, path)
        if not os.path.isfile(path):
            raise BenchError("netlist of %s missing: %s" % (cell, path))
        if os.path.realpath(path).startswith(os.path.realpath(os.path.join(ROOT, "bench", "behav")) + os.sep):
            used_behav.append(cell)
        lines.append('.include "%s"' % path)
    return "\n".join(lines) + "\n", used_behav


def sm_bits(code, mag_bits):
    """A signed code's bits in sign and magnitude, bit 0 first and the sign last (the trims: 5 + 1 bits, the path
    code and the h2 code: 6 + 1); a magnitude beyond mag_bits is an error."""
    mag = abs(code)
    if mag >= 1 << mag_bits:
        raise BenchError("code %d is beyond %d bits of magnitude" % (code, mag_bits))
    return [(mag >> i) & 1 for i in range(mag_bits)] + [1 if code < 0 else 0]


def run_main(main, name, errors=()):
    """Run a command bench's main(); a BenchError or RecoveryError (or one of `errors`) prints
    "<name>: FAILED: <reason>" and exits 1, so signoff sees a bench that could not make its figures."""
    try:
        main()
    except (BenchError, lr.RecoveryError) + tuple(errors) as exc:
        print("%s: FAILED: %s" % (name, exc))
        sys.exit(1)


def write_spiceinit(folder):
    """A command bench's ngspice does not get signoff's start-up file: write the run folder's own."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise BenchError("OSDI model missing: %s" % osdi)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n" % osdi)


_cpu_total = [0.0]


def cpu_seconds():
    """CPU seconds (user + system) of every ngspice run of this process so far, plus this process's own (the
    model's adaptation and the lane's recovery run in Python): the bench's whole CPU cost."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return _cpu_total[0] + own.ru_utime + own.ru_stime


def run_ngspice(folder, deck_name, deck_text, expect_end=True):
    """Write deck_name in folder and run ngspice in batch there. Returns the log text. Raises BenchError
    when ngspice exits non-zero, reports an abort, or (expect_end) the deck's end mark is not in the log."""
    deck = os.path.join(folder, deck_name)
    log = os.path.join(folder, os.path.splitext(deck_name)[0] + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck_name], cwd=folder, stdout=lf, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    _cpu_total[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as f:
        text = f.read()
    # gmin or source stepping may fail on the way to an operating point that a later method finds; what
    # counts is that an analysis was not aborted and nothing was left undefined
    bad = [l for l in text.splitlines()
           if re.search(r"timestep too small|simulation\(s\) aborted|operating point could not|"
                        r"dc solution failed|transient op failed|no such vector|no writable vector|"
                        r"fatal|could not find|unknown subckt|error on line|unknown model|"
                        r"measure .* failed|failed!", l, re.I)]
    if rc != 0:
        raise BenchError("ngspice exited %d on %s (log %s)" % (rc, deck_name, log))
    if bad:
        raise BenchError("ngspice reported on %s: %s (log %s)" % (deck_name, bad[0].strip(), log))
    if expect_end and END_MARK not in text:
        raise BenchError("ngspice did not reach the end of %s (log %s)" % (deck_name, log))
    return text


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    """A SPICE number with its scale suffix (1p, 35.1561n, 2meg, 3.5e-08) as a float; BenchError if it is not one."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", word.strip(), re.I)
    if not m:
        raise BenchError("not a SPICE number: %r" % word)
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def deck_stop_time(deck_text):
    """The stop time that the deck's .tran line asks for, as written (DR17: the deck rounds it; the run is
    judged against what it asked ngspice for, not against the unrounded time the script computed)."""
    lines = [l for l in deck_text.splitlines() if re.match(r"\s*\.tran\s", l, re.I)]
    if len(lines) != 1:
        raise BenchError("the deck has %d .tran lines; exactly one is needed to know its stop time" % len(lines))
    words = lines[0].split()
    if len(words) < 3:
        raise BenchError("the .tran line has no stop time: %r" % lines[0])
    return spice_number(words[2])


def run_tran(folder, name, deck_text, what):
    """Run the transient deck <name>.sp, which writes <name>.raw. Returns (its vectors, the log text);
    raises BenchError unless the raw file is complete and reaches the stop time written in the deck's .tran line
    (within 1e-9 of it: ngspice ends on the written time itself)."""
    t_end = deck_stop_time(deck_text)
    log = run_ngspice(folder, name + ".sp", deck_text)
    data, complete = lr.read_raw(os.path.join(folder, name + ".raw"))
    if not complete or data["time"][-1] < t_end * (1 - 1e-9):
        raise BenchError("%s stopped at %.9g s of the %.9g s its deck asks for" % (what, data["time"][-1], t_end))
    return data, log


def figures(text):
    """name = number lines of an ngspice log (its .meas and print output)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def measure_aperture(corner, cells):
    """Run bench/aperture.sp with the lane's header and cells. Returns (aperture, clkbuf) in seconds: the
    ideal ck0's mid-swing to the slicer's effective sampling instant, and to the buffered clock's."""
    path = os.path.join(ROOT, "bench", "aperture.sp")
    if not os.path.isfile(path):
        raise BenchError("bench/aperture.sp missing: the clock cannot be placed (DR2)")
    with open(path) as f:
        lines = f.read().splitlines()
    deck = "%s\n.include \"%s\"\n%s%s\n" % (lines[0], corner.header, cells, "\n".join(lines[1:]))
    text = run_ngspice(corner.dir, "aperture.sp", deck, expect_end=False)
    figs = figures(text)
    for name in ("aperture_ps", "clkbuf_ps", "aperture_fails"):
        if name not in figs:
            raise BenchError("bench/aperture.sp printed no %s" % name)
    if figs["aperture_fails"] != 0:
        raise BenchError("bench/aperture.sp says aperture_fails = %g" % figs["aperture_fails"])
    ap, cb = figs["aperture_ps"], figs["clkbuf_ps"]
    if not (0 < ap < 2e12 * corner.ui and 0 < cb < 2e12 * corner.ui):
        raise BenchError("aperture_ps = %g and clkbuf_ps = %g are not delays within two UI" % (ap, cb))
    return ap * 1e-12, cb * 1e-12


# --- the far-end driver -------------------------------------------------------------------------------
DRIVER_VLEG = 0.45      # each leg a Thevenin source of +-450 mV behind 50 ohm: +-225 mV into a matched load
DRIVER_R = 50.0
DRIVER_EDGE = 20e-12    # linear edges, centred on the bit boundaries
DRIVER_CAP = "100n"     # the board's AC-coupling capacitors, ideal (board parts: no corner scaling)


def driver_pwl(symbols, t0, ui, sign):
    """PWL points of one driver leg. symbols: per bit +1, -1, or 0 (idle, both legs at 0 V); bit j spans
    [t0 + j ui, t0 + (j+1) ui); before t0 the leg idles at 0 V. Edges are DRIVER_EDGE long, linear,
    centred on the bit boundaries."""
    pts = [(0.0, 0.0)]
    prev = 0
    half = DRIVER_EDGE / 2
    for j, s in enumerate(symbols):
        if s != prev:
            tb = t0 + j * ui
            pts.append((tb - half, sign * DRIVER_VLEG * prev))
            pts.append((tb + half, sign * DRIVER_VLEG * s))
            prev = s
    return pts


def driver_sources(symbols, t0, ui):
    """The far-end driver's two Thevenin voltages, Vdrp at drp and Vdrn at drn (one leg the other's negative)."""
    def pwl(name, node, sign):
        pts = driver_pwl(symbols, t0, ui, sign)
        words = ["%.6g %.6g" % p for p in pts]
        rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]   # continuation lines
        return "%s %s 0 PWL(\n+ %s )\n" % (name, node, "\n+ ".join(rows))
    return pwl("Vdrp", "drp", +1) + pwl("Vdrn", "drn", -1)


def driver_lines(symbols, t0, ui, outp="chp", outn="chn"):
    """The far-end driver: two Thevenin legs behind 50 ohm, AC-coupled by ideal 100 nF to outp/outn."""
    return (driver_sources(symbols, t0, ui) +
            "Rdrp drp drpo %g\nRdrn drn drno %g\n" % (DRIVER_R, DRIVER_R) +
            "Cacp drpo %s %s\nCacn drno %s %s\n" % (outp, DRIVER_CAP, outn, DRIVER_CAP))
