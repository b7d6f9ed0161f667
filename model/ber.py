"""Statistical BER of the look-ahead DFE, its bathtub over the sampling phase, and the timing margin at 1e-12.

At phase tau, for the +h1 slicer (used after a 1, threshold +T) the summer output is

    y = a_k h0 + h1 + e + X + n,    X = sum_{n in R} a_{k-n} r_n,    n ~ N(0, sigma_v^2)

with R the residual cursors (pre-cursors, r_2 = h2 - t2, h3 and on; model/eye.py), the a's independent and +-1
with probability 1/2 each, e the path offset, sigma_v = 1 mV rms. The -h1 slicer is the same with h1 -> -h1 and
T -> -T. X's distribution is exact up to the grid: the convolution of the two-point laws
(delta(x - r_n) + delta(x + r_n))/2 on a uniform grid of step dv, each point split linearly between its two
neighbours (which keeps the mean and adds at most dv^2/4 to the variance). With Q(x) = erfc(x/sqrt 2)/2,

    P(err | a_k = +1) = sum_x P(X = x) Q((h0 + h1 + e - T + x)/sigma_v)
    P(err | a_k = -1) = sum_x P(X = x) Q((h0 - h1 - e + T - x)/sigma_v)
    BER+(tau) = (P(err | +1) + P(err | -1))/2,     BER(tau) = (BER+(tau) + BER-(tau))/2

(the +h1 slicer decides after a 1, the -h1 slicer after a 0, each half of the bits). Q is read from a table of
ln Q (from erfc) on a grid of 0.001 sigma, linearly interpolated: within 1e-6 of Q, relative, from Q = 0.5 down
to 1e-300; no Monte Carlo.

Random jitter of sigma_t = 1 ps rms moves the sampling instant of every cursor together:

    BER_j(tau) = integral BER(tau + t) phi(t / sigma_t) dt / sigma_t

summed on the phase grid (step dt) over |t| <= 8 sigma_t with normalised Gaussian weights.

The bathtub is BER_j over phases across the UI around the eye. The timing margin is the width, in UI, of the
run of phases around the bathtub's lowest point whose BER_j <= 1e-12, each edge interpolated in log10 BER
between the two grid phases that straddle it; its centre is the middle of the two edges. No phase at or below
1e-12 gives a width of 0 and no centre.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import eye, pulse

SIGMA_V = 1e-3          # V rms, noise at the slicer input
SIGMA_T = 1e-12         # s rms, random jitter of the sampling instant
BER_TARGET = 1e-12

# ln Q(x) on a table: x from -40 to 38 sigma (Q(38) ~ 3e-317, still a normal double after the log)
_X0, _DX, _X1 = -40.0, 1e-3, 38.0
_XS = np.arange(_X0, _X1 + _DX / 2, _DX)
_LNQ = np.array([math.log(max(0.5 * math.erfc(x / math.sqrt(2.0)), 1e-320)) for x in _XS])


def q_function(x):
    """Q(x) = P(N(0,1) > x), from the ln Q table (x beyond 38 gives 0, below -40 gives 1)."""
    x = np.asarray(x, dtype=float)
    out = np.exp(np.interp(x, _XS, _LNQ))
    return np.where(x > _X1, 0.0, np.where(x < _X0, 1.0, out))


def isi_pmf(r, dv):
    """P(X = j dv) for j = -J..J, X = sum a_n r_n (a_n = +-1 each with 1/2): returns (grid V, probabilities).
    Each two-point law is put on the grid by splitting each of its points linearly between two neighbours."""
    r = [abs(float(v)) for v in r if abs(v) > 0.0]
    half = int(math.ceil(sum(r) / dv)) + 2
    p = np.zeros(2 * half + 1)
    p[half] = 1.0
    for v in r:
        k = int(math.floor(v / dv))
        f = v / dv - k                      # v = (k + f) dv
        # +v goes to bins +k (weight (1 - f)/2) and +(k+1) (f/2); -v to -k and -(k+1) alike
        new = np.zeros_like(p)
        for s, w in ((k, 0.5 * (1 - f)), (k + 1, 0.5 * f)):
            if w == 0.0:
                continue
            if s == 0:
                new += 2 * w * p
            else:
                new[s:] += w * p[:-s]       # x + v
                new[:-s] += w * p[s:]       # x - v
        p = new
    return dv * np.arange(-half, half + 1), p


def slicer_ber(h0, h1, th, x, px, offset_v=0.0, sigma_v=SIGMA_V):
    """BER of one speculative slicer: (P(err|+1) + P(err|-1))/2 with the speculated cursor h1 (already signed
    for the slicer: +h1 for the +h1 slicer, -h1 for the -h1 slicer) and its threshold th."""
    e_pos = np.sum(px * q_function((h0 + h1 + offset_v - th + x) / sigma_v))
    e_neg = np.sum(px * q_function((h0 - h1 - offset_v + th - x) / sigma_v))
    return 0.5 * (float(e_pos) + float(e_neg))


def ber_at(m, ctle, h1_v, h2_code, tau, offset_v=0.0, n_pre=2, n_post=30, sigma_v=SIGMA_V, dv=None):
    """(BER, BER+, BER-) at phase tau without jitter, at the quantised thresholds +-h1_v and the h2 tap code."""
    h = pulse.cursors(m, ctle, tau, n_pre, n_post)
    r = [h[n] for n in range(-n_pre, n_post + 1) if n not in (0, 1, 2)]
    r.append(h[2] - eye.h2_tap(m, h2_code))
    x, px = isi_pmf(r, dv if dv is not None else sigma_v / 20.0)
    bp = slicer_ber(h[0], h[1], h1_v, x, px, offset_v, sigma_v)
    bm = slicer_ber(h[0], -h[1], -h1_v, x, px, offset_v, sigma_v)
    return 0.5 * (bp + bm), bp, bm


@dataclass
class Bathtub:
    tau: np.ndarray             # s, phases after the driver's bit boundary
    ber: np.ndarray             # BER with random jitter
    ber_nojit: np.ndarray       # BER without jitter
    width_ui: float             # timing margin at BER_TARGET, UI (0 when no phase reaches it)
    centre: float               # s, middle of the two edges (nan when width is 0)
    left: float                 # s, edges (nan when width is 0)
    right: float

    def write_csv(self, path, ui):
        with open(path, "w") as f:
            f.write("tau_ps,tau_ui,ber,ber_nojitter\n")
            for t, b, b0 in zip(self.tau, self.ber, self.ber_nojit):
                f.write("%.4f,%.6f,%.6e,%.6e\n" % (t * 1e12, t / ui, b, b0))


def jitter_average(ber, dt, sigma_t=SIGMA_T, n_sigma=8.0):
    """BER_j[i] = sum_j w_j BER[i + j], w_j proportional to exp(-(j dt)^2 / (2 sigma_t^2)), |j dt| <= n_sigma
    sigma_t, sum w = 1. The ends of the grid are extended with their edge values (the grid is chosen so the
    ends are far outside the eye, where BER is about 0.5)."""
    if sigma_t <= 0:
        return np.array(ber, dtype=float)
    nj = int(math.ceil(n_sigma * sigma_t / dt))
    j = np.arange(-nj, nj + 1)
    w = np.exp(-0.5 * (j * dt / sigma_t) ** 2)
    w /= w.sum()
    pad = np.concatenate([np.full(nj, ber[0]), ber, np.full(nj, ber[-1])])
    return np.array([np.dot(w, pad[i:i + 2 * nj + 1]) for i in range(len(ber))])


def timing_margin(tau, ber, ui, target=BER_TARGET):
    """(width_ui, centre, left, right) of the run of grid phases around the lowest BER whose BER <= target,
    edges interpolated in log10 BER. Width 0 and nan edges when no phase reaches the target; an error when
    the run reaches an end of the grid (the grid does not cover the eye)."""
    ber = np.asarray(ber, dtype=float)
    i0 = int(np.argmin(ber))
    if not ber[i0] <= target:
        return 0.0, float("nan"), float("nan"), float("nan")
    i_l = i0
    while i_l > 0 and ber[i_l - 1] <= target:
        i_l -= 1
    i_r = i0
    while i_r < len(ber) - 1 and ber[i_r + 1] <= target:
        i_r += 1
    if i_l == 0 or i_r == len(ber) - 1:
        raise ValueError("the phases with BER <= %g reach the end of the bathtub's grid" % target)
    lt = math.log10(target)

    def edge(i_in, i_out):
        a, b = math.log10(max(ber[i_in], 1e-300)), math.log10(max(ber[i_out], 1e-300))
        f = (lt - a) / (b - a)
        return tau[i_in] + f * (tau[i_out] - tau[i_in])

    left, right = edge(i_l, i_l - 1), edge(i_r, i_r + 1)
    return (right - left) / ui, 0.5 * (left + right), left, right


def bathtub(m, ctle, h1_v, h2_code, tau_c, offset_v=0.0, span_ui=0.75, dt=0.25e-12, sigma_t=SIGMA_T,
            sigma_v=SIGMA_V, n_pre=2, n_post=30, target=BER_TARGET):
    """The bathtub at the given codes over tau_c +- span_ui UI (plus the jitter's 8 sigma each side, for the
    average), step dt, and its timing margin."""
    ui = m.ui
    nj = int(math.ceil(8 * sigma_t / dt)) if sigma_t > 0 else 0
    n = int(round(span_ui * ui / dt))
    taus = tau_c + dt * np.arange(-n - nj, n + nj + 1)
    raw = np.array([ber_at(m, ctle, h1_v, h2_code, t, offset_v, n_pre, n_post, sigma_v)[0] for t in taus])
    bj = jitter_average(raw, dt, sigma_t)
    sl = slice(nj, len(taus) - nj)
    taus, raw, bj = taus[sl], raw[sl], bj[sl]
    w, c, l, r = timing_margin(taus, bj, ui, target)
    return Bathtub(tau=taus, ber=bj, ber_nojit=raw, width_ui=w, centre=c, left=l, right=r)
