"""Pulse responses of the lane's analog path, as the model holds them, and the cursors read from them.

A pulse p_c(t) is the differential summer output (V) for one bit of +1 sent by the far-end driver from an idle
line, at CTLE code c, with the h2 tap at code 0. The path is linear enough (its front end compresses the largest
signal by at most 10 %) that a bit sequence a_j = +-1 gives

    y(t) = sum_j a_j * p_c(t - j*UI)

with t measured from the driver's boundary at the start of bit 0 (the middle of its edge). The h2 tap adds
-v * LSB(sign v) * d±(k-2) at the sampling instant of bit k, where v is the signed h2 code and d±(k-2) the lane's
decision two bits back, as +-1 (doc/logic.md, "Codes to the lane").

The cursors of bit k sampled at tau after its own boundary are h_n(tau) = p_c(tau + n*UI): h_0 the main cursor,
h_1, h_2 ... the post-cursors, h_-1 ... the pre-cursors.
"""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Measured:
    """What the model takes from the transistor blocks at one corner (model/measure.py fills it)."""
    corner: str
    gbps: float
    ui: float                          # s
    dt: float                          # s, the pulses' uniform time step
    t0: float                          # s, time of pulses[c][0] after the driver's boundary of the pulse bit
    pulses: dict                       # CTLE code -> np.ndarray, V
    h2_lsb: dict                       # sign (+1, -1) -> V a code of the h2 tap at the summer output
    h2_full: dict = field(default_factory=dict)    # sign -> V at the full code (63)
    # (model/measure.py measures sign +1 with hp high, the tap pulling the output down, and -1 with hp low; the
    # model takes LSB(sign v) for both values of d+-(k-2), which is exact when the two are equal: the run
    # prints both)
    aperture: float = 0.0              # s, bench clock mid-swing to the slicer's sampling instant
    clkbuf: float = 0.0                # s, bench clock to the buffered clock's mid-swing
    tran_check_pct: float = float("nan")   # ac-built pulse against a transient pulse: worst sample / peak, %
    th_lsb: float = 2.5e-3             # V a threshold code at the slicer input: model/measure.py measures the tdac's
                                       # at the corner; 2.5 mV (the plan's) only in synthetic pulses
    po_v: dict = None                  # path-offset DAC: signed code -63..63 -> V at the summer's output (a positive
                                       # code lowers it); None: the model's calibration takes an ideal DAC
    trim_v: dict = None                # a strongarm's trim: signed code -31..31 -> input-referred threshold, V (a
                                       # positive code raises it); None: an ideal trim (model/train.py, CalConfig)
    cpu_s: float = 0.0                 # CPU seconds of the transistor runs that made it
    tran_code: int = -1                # CTLE code of the transient check
    tran_t: object = None              # s, its time points after the driver's boundary, and its pulse (V)
    tran_y: object = None

    def codes(self):
        return sorted(self.pulses)

    def p(self, code, t):
        """p_c(t) by linear interpolation; 0 before the pulse's first sample and after its last."""
        pc = self.pulses[code]
        tt = self.t0 + self.dt * np.arange(len(pc))
        return np.interp(t, tt, pc, left=0.0, right=0.0)


def cursors(m, code, tau, n_pre=2, n_post=30):
    """h_n(tau) = p_c(tau + n*UI) for n = -n_pre .. n_post: a dict n -> V."""
    ns = np.arange(-n_pre, n_post + 1)
    vals = m.p(code, tau + ns * m.ui)
    return {int(n): float(v) for n, v in zip(ns, vals)}


def synthetic(ui=62.5e-12, dt=0.5e-12, codes=range(16), h0=0.1, tau_r=30e-12, gbps=16.0, corner="synthetic"):
    """A smooth made-up pulse for tests: a bit of width UI through two real poles whose time constant falls with
    the CTLE code (more peaking, shorter tail), scaled so the peak of code 15 is h0. Not the lane's pulse."""
    t = np.arange(0.0, 40 * ui, dt)
    pulses = {}
    for c in codes:
        tau = tau_r * (1.6 - 0.04 * c)
        # step response of two equal poles, s(t) = 1 - (1 + t/tau) exp(-t/tau); a bit is s(t) - s(t - UI)
        s = lambda x: np.where(x > 0, 1 - (1 + x / tau) * np.exp(-np.maximum(x, 0) / tau), 0.0)  # noqa: E731
        pulses[c] = s(t) - s(t - ui)
    peak = pulses[max(codes)].max()
    for c in pulses:
        pulses[c] = pulses[c] * h0 / peak
    return Measured(corner=corner, gbps=gbps, ui=ui, dt=dt, t0=0.0, pulses=pulses,
                    h2_lsb={1: 1.0e-3, -1: 1.0e-3}, h2_full={1: 63e-3, -1: 63e-3})
