"""What the calibration's loss-of-signal check covers (the design review, DR21), from its equations.

A detector slicer with offset o (mV, input-referred: it reads 1 when v + o + n > t) sits at t = +D and t = -D
(D = det_lvl codes times the threshold DAC's step). A word is live when its 16 samples hold at least los_min
transitions (15 pairs); a window of cal_avg counted words is live at its level when it holds los_words live
words in a row; the calibration stops when a window at +D and one at -D of the same code are live.

    idle line:  v = 0, n Gaussian (noise_mv rms): p = P(o + n > t); a pair differs with probability 2 p (1 - p)
    live line:  v(k) = cal_pass * sum_j h_j a(k - j), a PRBS7 (the logic bench's lane, kind 0, CTLE code 8),
                the detector on the even bits, noise as above

Prints, for each offset o, the probability that a window is live at +D, at -D, and both (idle line), and the
share of live windows at each level on the live line; then the offsets where the live line is caught in every
window pair and where an idle line could stop the calibration.

    .venv/bin/python tb/dr21_cover.py [--lsb 2.44] [--det 4] [--noise 1.0]
"""

import argparse
import math

import numpy as np

H = {-1: 3.0 + 0.3 * 8, 0: 200.0 - 1.5 * 8, 1: 110.0 - 4.0 * 8, 2: 26.0 - 5.4 * 8, 3: 5.0 * (11 - 8)}


def prbs7(n, state=0x7F):
    out = np.empty(n, dtype=int)
    for i in range(n):
        b = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | b) & 0x7F
        out[i] = 1 if b else -1
    return out


def window_live_prob(p_word, avg, run):
    """P(a run of `run` live words within `avg` words), words independent with P(live) = p_word."""
    # states: current run length 0..run-1, absorbing at run
    s = np.zeros(run + 1)
    s[0] = 1.0
    for _ in range(avg):
        n = np.zeros(run + 1)
        n[run] = s[run]
        for r in range(run):
            n[r + 1] += s[r] * p_word
            n[0] += s[r] * (1.0 - p_word)
        s = n
    return s[run]


def idle_word_live(o, t, sigma, los_min):
    p = 0.5 * math.erfc((t - o) / (sigma * math.sqrt(2.0)))
    q = 2.0 * p * (1.0 - p)
    # P(at least los_min of 15 pairs differ), pairs taken as independent (an upper bound's order of magnitude)
    return sum(math.comb(15, k) * q ** k * (1.0 - q) ** (15 - k) for k in range(max(los_min, 1), 16))


def live_windows(o, t, sigma, los_min, los_words, avg, cal_pass, rng, n_win=400):
    a = prbs7(254 + 8)
    bits = np.array([sum(cal_pass * h * a[k - j] for j, h in H.items()) for k in range(4, 4 + 254)])
    even = bits[1::2]                     # 127 even bits: one period of the even phase, tiled without a seam
    need = 16 * avg * n_win
    v = np.resize(even, need)
    d = (v + o + sigma * rng.standard_normal(need)) > t
    w = d.reshape(n_win, avg, 16)
    tr = (w[:, :, 1:] != w[:, :, :-1]).sum(axis=2)
    live = (tr >= max(los_min, 1))
    hit = 0
    for row in live:
        r = 0
        for x in row:
            r = r + 1 if x else 0
            if r >= los_words:
                hit += 1
                break
    return hit / n_win


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lsb", type=float, default=2.44)       # threshold DAC, mV a code at tt
    ap.add_argument("--det", type=int, default=4)            # det_lvl at reset
    ap.add_argument("--noise", type=float, default=1.0)      # mV rms per decision
    ap.add_argument("--pass_", type=float, default=0.4)      # the shunt's share of the input terms
    ap.add_argument("--avg", type=int, default=16)           # cal_avg at reset
    ap.add_argument("--los_min", type=int, default=4)
    ap.add_argument("--los_words", type=int, default=4)
    a = ap.parse_args()
    D = a.det * a.lsb
    rng = np.random.default_rng(21)
    print("level +-%.2f mV, noise %.1f mV rms, cal_avg %d, los_min %d, los_words %d, shunt %.2f" %
          (D, a.noise, a.avg, a.los_min, a.los_words, a.pass_))
    print("%8s  %11s %11s %11s   %9s %9s" % ("o_mV", "idle_at+D", "idle_at-D", "idle_both", "live_+D", "live_-D"))
    worst_both = 0.0
    caught = []
    for o in np.arange(-120.0, 120.01, 2.0):
        ip = window_live_prob(idle_word_live(o, D, a.noise, a.los_min), a.avg, a.los_words)
        im = window_live_prob(idle_word_live(o, -D, a.noise, a.los_min), a.avg, a.los_words)
        lp = live_windows(o, D, a.noise, a.los_min, a.los_words, a.avg, a.pass_, rng)
        lm = live_windows(o, -D, a.noise, a.los_min, a.los_words, a.avg, a.pass_, rng)
        worst_both = max(worst_both, ip * im)
        if lp == 1.0 and lm == 1.0:
            caught.append(o)
        if abs(o) <= 40 or int(o) % 10 == 0:
            print("%8.1f  %11.3e %11.3e %11.3e   %9.3f %9.3f" % (o, ip, im, ip * im, lp, lm))
    # the idle line's worst offset: on one level
    ip = window_live_prob(idle_word_live(D, D, a.noise, a.los_min), a.avg, a.los_words)
    im = window_live_prob(idle_word_live(D, -D, a.noise, a.los_min), a.avg, a.los_words)
    print("idle, o on +D: window live at +D %.3f, at -D %.3e, both %.3e" % (ip, im, ip * im))
    print("idle_both_worst = %.3e" % max(worst_both, ip * im))
    print("live_caught_every_window_mv = %.1f .. %.1f" % (min(caught), max(caught)) if caught else
          "live_caught_every_window_mv = none")


if __name__ == "__main__":
    main()
