"""Peak-distortion eye of the look-ahead DFE, and the voltage budget at the slicer input.

The summer output at the sampling instant of bit k, sampled tau after its boundary (model/pulse.py):

    y_k = a_k h0 + a_{k-1} h1 + a_{k-2} (h2 - t2) + sum_{n != 0,1,2} a_{k-n} h_n + e

with a = +-1, h_n = p_c(tau + n UI), e a path offset at the summer (offset_v), and t2 = v * LSB(sign v) the h2
tap at signed code v (doc/logic.md, "Codes to the lane": the summer subtracts v LSB d+-(k-2)).

The look-ahead DFE has two slicers a phase. The +h1 slicer's decision is used after a 1 (a_{k-1} = +1), its
threshold is +T; the -h1 slicer's after a 0, threshold -T; T = h1 code x 2.5 mV (h1_v here). Over every pattern
of the other cursors, the worst distance from the threshold, signed so that a wrong decision is negative, is

    M+ = h0 - |h1 + e - T| - S        M- = h0 - |-h1 + e + T| - S

    S  = |h2 - t2| + sum_{n = -n_pre..-1, 3..n_post} |h_n|

(for a_k = +1 the least input is h0 + h1 + e - S against T, for a_k = -1 the largest is -h0 + h1 + e + S; the
smaller distance is h0 - S - |h1 + e - T|). With the DFE off (no speculation, no h2 tap, one threshold at 0)
h1 and h2 are ISI like the rest:

    M_off = h0 - |e| - sum_{n != 0} |h_n|

A negative margin is a closed eye.
"""

import numpy as np

from model import pulse

TH_CODE_MAX = 127           # threshold DAC reach, codes (doc/logic.md)
H2_CODE_MAX = 63            # h2 tap reach, codes


def h2_tap(m, h2_code):
    """t2 = v * LSB(sign v), V at the summer output: what the tap at signed code v subtracts for d+-(k-2) = +1.
    LSB(+) and LSB(-) are the measured magnitudes of one code at each sign (m.h2_lsb)."""
    if h2_code == 0:
        return 0.0
    return h2_code * m.h2_lsb[1 if h2_code > 0 else -1]


def _residual(h, h2_res, n_pre, n_post):
    """S: the sum of |residual cursor| over every cursor the slicers do not speculate on."""
    rest = [abs(h[n]) for n in range(-n_pre, n_post + 1) if n not in (0, 1, 2)]
    return abs(h2_res) + float(sum(rest))


def pd_margin(m, ctle, h1_v, h2_code, tau, offset_v=0.0, n_pre=2, n_post=30):
    """Worst-case peak-distortion margins (V) of the +h1 slicer ("p", threshold +h1_v) and of the -h1 slicer
    ("m", threshold -h1_v) at CTLE code ctle, h2 code h2_code (signed) and phase tau (s); "worst" the smaller.
    Equations in the module's docstring."""
    h = pulse.cursors(m, ctle, tau, n_pre, n_post)
    s = _residual(h, h[2] - h2_tap(m, h2_code), n_pre, n_post)
    mp = h[0] - abs(h[1] + offset_v - h1_v) - s
    mm = h[0] - abs(-h[1] + offset_v + h1_v) - s
    return {"p": mp, "m": mm, "worst": min(mp, mm)}


def ideal_margin(m, ctle, tau, n_pre=2, n_post=30):
    """The ideal DFE's margin: threshold T = h1 exactly, h2 cancelled exactly, no offset: M = h0 - S(h2 = 0)."""
    h = pulse.cursors(m, ctle, tau, n_pre, n_post)
    return h[0] - _residual(h, 0.0, n_pre, n_post)


def margin_dfe_off(m, ctle, tau, offset_v=0.0, n_pre=2, n_post=30):
    """M_off = h0 - |e| - sum_{n != 0} |h_n|: no speculation, no h2 tap, one threshold at 0."""
    h = pulse.cursors(m, ctle, tau, n_pre, n_post)
    return h[0] - abs(offset_v) - sum(abs(h[n]) for n in h if n != 0)


def best_phase(fn, taus):
    """(tau, value) of the largest fn(tau) over the grid taus."""
    vals = np.array([fn(t) for t in taus])
    i = int(np.argmax(vals))
    return float(taus[i]), float(vals[i])


def nearest_code(v, lsb, lo, hi):
    """The code nearest to v / lsb, cut into [lo, hi]."""
    return int(max(lo, min(hi, round(v / lsb))))


def budget(m, ctle, h1_code, h2_code, tau, offset_v=0.0, n_pre=2, n_post=30, n_list=7, th_v=None):
    """The voltage budget at the slicer input at the given codes and phase, as rows (name, V, note), each a
    term of M = h0 - |h1 + e -+ T| - S in the order they are subtracted; then the two informative rows of
    quantisation (what the nearest code would leave; already inside the rows above) and the margins.
    T is h1_code x th_lsb, or th_v when given (a pair of thresholds +-T about an offset e, as the calibrated
    slicers make them: model/lane_model.py). Returns {"rows": [...], "p": M+, "m": M-, "worst": ...}; the
    margins equal pd_margin's."""
    h = pulse.cursors(m, ctle, tau, n_pre, n_post)
    th = h1_code * m.th_lsb if th_v is None else th_v
    t2 = h2_tap(m, h2_code)
    r2 = h[2] - t2
    rows = [("h0", h[0], "main cursor, CTLE code %d, tau %.2f ps" % (ctle, tau * 1e12)),
            ("h1", h[1], "first post-cursor (speculated)"),
            ("threshold", th, ("h1 code %d x %.2f mV" % (h1_code, m.th_lsb * 1e3)) if th_v is None else
             "the slicer pair's (T+ - T-)/2, h1 code %d" % h1_code),
            ("|h1 + e - T|", abs(h[1] + offset_v - th), "+h1 slicer's h1 error, offset e = %.2f mV" % (
                offset_v * 1e3)),
            ("|-h1 + e + T|", abs(-h[1] + offset_v + th), "-h1 slicer's h1 error"),
            ("h2", h[2], "second post-cursor"),
            ("h2 tap", t2, "code %+d" % h2_code),
            ("|h2 - tap|", abs(r2), "h2 residual"),
            ]
    for n in range(-n_pre, 0):
        rows.append(("|h%d|" % n, abs(h[n]), "pre-cursor"))
    for n in range(3, min(n_list, n_post) + 1):
        rows.append(("|h%d|" % n, abs(h[n]), "post-cursor"))
    tail = sum(abs(h[n]) for n in range(n_list + 1, n_post + 1))
    rows.append(("sum |h%d..h%d|" % (n_list + 1, n_post), tail, "tail"))
    s = _residual(h, r2, n_pre, n_post)
    rows.append(("S", s, "residual ISI, worst pattern"))
    # informative: the part of the errors above that quantisation alone leaves
    lsb2 = m.h2_lsb[1 if h[2] >= 0 else -1]
    best2 = nearest_code(h[2] / lsb2, 1.0, -H2_CODE_MAX, H2_CODE_MAX)
    rows.append(("h2 quantisation", abs(h[2] - h2_tap(m, best2)), "residual at the nearest code %+d" % best2))
    best1 = nearest_code(h[1], m.th_lsb, -TH_CODE_MAX, TH_CODE_MAX)
    rows.append(("threshold quantisation", abs(h[1] - best1 * m.th_lsb),
                 "h1 against the nearest code %+d" % best1))
    mp = h[0] - abs(h[1] + offset_v - th) - s
    mm = h[0] - abs(-h[1] + offset_v + th) - s
    rows.append(("margin +h1", mp, "h0 - |h1 + e - T| - S"))
    rows.append(("margin -h1", mm, "h0 - |-h1 + e + T| - S"))
    return {"rows": rows, "h0": h[0], "p": mp, "m": mm, "worst": min(mp, mm)}


def format_budget(b):
    """The budget's rows as readable lines, mV."""
    return ["%-24s %9.2f mV   %s" % (name, v * 1e3, note) for name, v, note in b["rows"]]
