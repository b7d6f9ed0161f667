"""ngspice's shared library in this process: a transient whose sources and time step a Python controller sets.

One ngspice a process (the library keeps global state). A circuit's sources written `dc 0 external` take their
value from `source(name, t)`; after each accepted time point `point(t, values)` gets the saved vectors;
`step(t, delta)` may shorten the next time step (ngspice's own choice otherwise). The bench's offset decks use it
so that a slicer's codes follow its own decisions inside one transient (bench/offset.py).
"""

import bisect
import ctypes
import ctypes.util
import os
import re
import shutil


class NgError(Exception):
    """ngspice reported an error, stopped early, or the library is missing."""


class _Vec(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VecAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_Vec)))]


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecAll), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGRun = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GetV = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                         ctypes.c_int, ctypes.c_void_p)
_GetSync = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)

# lines of ngspice's output that void a run
BAD = re.compile(r"timestep too small|simulation\(s\) aborted|operating point could not|dc solution failed|"
                 r"transient op failed|no such vector|fatal|could not find|unknown subckt|error on line|"
                 r"unknown model|failed!|^stderr error", re.I)


def library_path():
    """libngspice beside the ngspice program on PATH (its lib folder), else the loader's own search."""
    exe = shutil.which("ngspice")
    if exe:
        cand = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(exe))), "lib", "libngspice.so")
        if os.path.isfile(cand):
            return cand
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgError("libngspice (ngspice's shared library) not found beside ngspice or on the loader's path")
    return found


def osdi_path():
    """The kit's BSIM-CMG model for ngspice (OSDI) under $PDK_ROOT; a BenchError when it is missing."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NgError("PDK_ROOT is not set")
    p = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(p):
        raise NgError("OSDI model missing: %s" % p)
    return p


class Source:
    """A piecewise-linear external source (`dc 0 external`) whose future the controller appends to: set() adds a
    ramp of `edge` from t to v (False when v is already its value)."""

    __slots__ = ("t", "v")

    def __init__(self, v0):
        self.t, self.v = [0.0], [float(v0)]

    def set(self, t, v, edge):
        if v == self.v[-1]:
            return False
        if t < self.t[-1]:
            raise NgError("a source change at %.6g s before its last (%.6g s)" % (t, self.t[-1]))
        self.t += [t, t + edge]
        self.v += [self.v[-1], float(v)]
        return True

    def __call__(self, t):
        ts = self.t
        if t >= ts[-1]:
            return self.v[-1]
        k = bisect.bisect_right(ts, t) - 1
        if k < 0:
            return self.v[0]
        t0, t1 = ts[k], ts[k + 1]
        return self.v[k] + (self.v[k + 1] - self.v[k]) * (t - t0) / (t1 - t0) if t1 > t0 else self.v[k + 1]


class NgShared:
    """The library, loaded once; `run` simulates one circuit text with the controller's callbacks."""

    def __init__(self, osdi, log_path):
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.log = open(log_path, "w")
        self.lines = []
        self.source = lambda name, t: 0.0
        self.point = None
        self.step = None
        self.saved = []
        self.error = None
        self._cb = [_SendChar(self._char), _SendStat(lambda s, i, p: 0), _Exit(self._exit),
                    _SendData(self._data), _SendInit(lambda v, i, p: 0), _BGRun(lambda r, i, p: 0),
                    _GetV(self._vsrc), _GetSync(self._sync)]
        if self.lib.ngSpice_Init(*self._cb[:6], None) != 0:
            raise NgError("ngSpice_Init failed")
        ident = ctypes.c_int(0)
        if self.lib.ngSpice_Init_Sync(self._cb[6], None, self._cb[7], ctypes.byref(ident), None) != 0:
            raise NgError("ngSpice_Init_Sync failed")
        for c in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "osdi %s" % osdi):
            self.command(c)
        self.check("loading the library and %s" % osdi)

    # ---- callbacks (an exception inside one is kept and raised after the analysis) ----
    def _char(self, s, ident, user):
        text = s.decode(errors="replace")
        self.lines.append(text)
        self.log.write(text + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.error = self.error or "ngspice asked to exit (status %d)" % status
        return 0

    def _data(self, vals, n, ident, user):
        if self.point is None or self.error:
            return 0
        try:
            a = vals.contents
            v = {}
            for k in range(a.veccount):
                x = a.vecsa[k].contents
                v[x.name.decode()] = x.creal
            self.point(v["time"], v)
        except Exception as e:   # noqa: BLE001 (kept, raised after the analysis)
            self.error = self.error or "controller: %r" % e
        return 0

    def _vsrc(self, out, t, name, ident, user):
        try:
            out[0] = self.source(name.decode(), t)
        except Exception as e:   # noqa: BLE001
            self.error = self.error or "source %s at %.6g s: %r" % (name, t, e)
            out[0] = 0.0
        return 0

    def _sync(self, t, delta, olddelta, redo, ident, loc, user):
        if self.step is not None:
            try:
                delta[0] = self.step(t, delta[0])
            except Exception as e:   # noqa: BLE001
                self.error = self.error or "step at %.6g s: %r" % (t, e)
        return 0

    # ---- use ----
    def command(self, c):
        self.log.write("> %s\n" % c)
        self.log.flush()
        return self.lib.ngSpice_Command(c.encode())

    def check(self, what):
        bad = [l for l in self.lines if BAD.search(l)]
        if self.error or bad:
            raise NgError("%s: %s" % (what, self.error or bad[0].strip()))

    def load(self, text):
        """Load a circuit (the previous one is removed)."""
        self.command("destroy all")
        self.command("remcirc")
        self.lines = []
        self.error = None
        lines = text.splitlines()
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        self.lib.ngSpice_Circ(arr)
        self.check("loading the circuit")

    def transient(self, source, point, step, bound, tmax):
        """A transient of the loaded circuit, its sources, points and steps from the controller's callbacks, to
        bound or until v(done) rises past 0.5 (the circuit's end mark)."""
        self.source = source
        self.point, self.step = point, step
        self.command("stop when v(done) > 0.5")
        self.command("tran 1p %.6g 0 %.6g" % (bound, tmax))
        self.point = self.step = None

    def vector(self, name):
        """The real values of a vector of the current plot."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise NgError("no vector %s" % name)
        v = p.contents
        if not v.v_realdata or v.v_length < 1:
            raise NgError("vector %s is empty" % name)
        return [v.v_realdata[i] for i in range(v.v_length)]

    def close(self):
        self.log.close()
