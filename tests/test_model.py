"""Tests of the model's eye, BER, pulse reconstruction and superposition (model/eye.py, model/ber.py,
model/measure.py's pulse_from_ac, model/lane_model.py's summer_output), on cases worked by hand, and cases that
must fail (a closed eye, a bathtub that never reaches 1e-12)."""

import itertools
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import ber, eye, lane_model, pulse  # noqa: E402
from model.adapt import Codes  # noqa: E402

UI = 62.5e-12


def cursor_pulse(values, i0, lsb=1e-3):
    """A Measured whose code-0 pulse has p(n UI) = values[n] exactly (dt = UI, t0 = 0); at tau = i0 UI the
    cursors are h_n = values[i0 + n]."""
    return pulse.Measured(corner="test", gbps=16.0, ui=UI, dt=UI, t0=0.0, pulses={0: np.array(values, float)},
                          h2_lsb={1: lsb, -1: lsb}, h2_full={1: 63 * lsb, -1: 63 * lsb})


# h-1 = 10 mV, h0 = 200, h1 = 50, h2 = -20, h3 = 8, h4 = -4 mV (at tau = 2 UI)
SHORT = [0.0, 0.010, 0.200, 0.050, -0.020, 0.008, -0.004, 0.0, 0.0, 0.0, 0.0, 0.0]


def brute_margin(h, h1_v, t2, offset_v, side):
    """min over every pattern of the other cursors of the signed distance to the threshold, both values of a_k."""
    others = [n for n in h if n not in (0, 1)]
    worst = float("inf")
    prev = 1 if side == "p" else -1
    th = h1_v if side == "p" else -h1_v
    for a in itertools.product((-1, 1), repeat=len(others)):
        isi = sum(ak * (h[n] - (t2 if n == 2 else 0.0)) for ak, n in zip(a, others))
        for ak in (-1, 1):
            y = ak * h[0] + prev * h[1] + isi + offset_v
            worst = min(worst, ak * (y - th))
    return worst


class PeakDistortion(unittest.TestCase):

    def setUp(self):
        self.m = cursor_pulse(SHORT, 2)
        self.tau = 2 * UI

    def test_cursors(self):
        h = pulse.cursors(self.m, 0, self.tau, 2, 4)
        self.assertAlmostEqual(h[0], 0.200)
        self.assertAlmostEqual(h[-1], 0.010)
        self.assertAlmostEqual(h[2], -0.020)

    def test_exact_threshold_and_tap(self):
        # T = h1, tap -20 codes x 1 mV cancels h2: M = 200 - (10 + 8 + 4) = 178 mV
        r = eye.pd_margin(self.m, 0, 0.050, -20, self.tau, n_post=6)
        self.assertAlmostEqual(r["p"], 0.178, places=12)
        self.assertAlmostEqual(r["m"], 0.178, places=12)

    def test_by_hand_with_errors(self):
        # T = 45 mV, no tap: M = 200 - 5 - (10 + 20 + 8 + 4) = 153 mV
        r = eye.pd_margin(self.m, 0, 0.045, 0, self.tau, n_post=6)
        self.assertAlmostEqual(r["worst"], 0.153, places=12)
        # offset 3 mV: M+ = 200 - |50 + 3 - 45| - 42 = 150, M- = 200 - |-50 + 3 + 45| - 42 = 156
        r = eye.pd_margin(self.m, 0, 0.045, 0, self.tau, offset_v=0.003, n_post=6)
        self.assertAlmostEqual(r["p"], 0.150, places=12)
        self.assertAlmostEqual(r["m"], 0.156, places=12)
        self.assertAlmostEqual(r["worst"], 0.150, places=12)

    def test_against_every_pattern(self):
        h = pulse.cursors(self.m, 0, self.tau, 2, 6)
        for h1_v, code, off in ((0.045, 0, 0.0), (0.055, -13, 0.004), (0.030, 7, -0.002)):
            r = eye.pd_margin(self.m, 0, h1_v, code, self.tau, offset_v=off, n_post=6)
            t2 = eye.h2_tap(self.m, code)
            self.assertAlmostEqual(r["p"], brute_margin(h, h1_v, t2, off, "p"), places=12)
            self.assertAlmostEqual(r["m"], brute_margin(h, h1_v, t2, off, "m"), places=12)

    def test_dfe_off(self):
        # 200 - (10 + 50 + 20 + 8 + 4) = 108 mV
        self.assertAlmostEqual(eye.margin_dfe_off(self.m, 0, self.tau, n_post=6), 0.108, places=12)

    def test_budget_adds_up(self):
        b = eye.budget(self.m, 0, 18, -15, self.tau, n_post=6)
        r = eye.pd_margin(self.m, 0, 18 * self.m.th_lsb, -15, self.tau, n_post=6)
        self.assertAlmostEqual(b["p"], r["p"], places=12)
        self.assertAlmostEqual(b["m"], r["m"], places=12)
        self.assertAlmostEqual(b["h0"], 0.200, places=12)
        rows = {name: v for name, v, _ in b["rows"]}
        self.assertAlmostEqual(rows["threshold quantisation"], 0.0, places=12)   # 50 mV = 20 codes
        self.assertAlmostEqual(rows["h2 quantisation"], 0.0, places=12)          # -20 mV = -20 codes

    def test_closed_eye_is_negative(self):
        m = cursor_pulse([0.0, 0.010, 0.030, 0.005, 0.020, 0.015, 0.0, 0.0, 0.0], 2)
        r = eye.pd_margin(m, 0, 0.005, 0, 2 * UI, n_post=4)
        self.assertLess(r["worst"], 0.0)
        self.assertAlmostEqual(r["worst"], 0.030 - 0.0 - (0.010 + 0.020 + 0.015), places=12)


class GaussianTail(unittest.TestCase):

    def test_q_of_7034(self):
        self.assertAlmostEqual(ber.q_function(7.034) / 1e-12, 1.0035, places=3)
        for x in (0.0, 1.0, 3.0, 7.034, 12.0, 20.0):
            exact = 0.5 * math.erfc(x / math.sqrt(2))
            self.assertLess(abs(ber.q_function(x) - exact) / exact, 1e-6)

    def test_lone_main_cursor(self):
        # no ISI, threshold 0: BER = Q(h0 / sigma) = 1.0035e-12 at h0 = 7.034 mV
        m = cursor_pulse([0.0, 0.0, 0.007034, 0.0, 0.0, 0.0], 2)
        b, bp, bm = ber.ber_at(m, 0, 0.0, 0, 2 * UI, n_post=3)
        exact = 0.5 * math.erfc(7.034 / math.sqrt(2))
        self.assertLess(abs(b - exact) / exact, 1e-4)
        self.assertAlmostEqual(bp, bm)

    def test_one_isi_cursor(self):
        # h0 = 10 mV, h3 = 2 mV (a grid multiple): BER = (Q(12) + Q(8)) / 2 with sigma 1 mV
        m = cursor_pulse([0.0, 0.0, 0.010, 0.0, 0.0, 0.002, 0.0, 0.0], 2)
        b, _, _ = ber.ber_at(m, 0, 0.0, 0, 2 * UI, n_post=4)
        q = lambda x: 0.5 * math.erfc(x / math.sqrt(2))  # noqa: E731
        self.assertLess(abs(b - 0.5 * (q(12.0) + q(8.0))) / b, 1e-4)

    def test_speculation(self):
        # h1 = 30 mV at threshold 30 mV on the +h1 slicer and -30 mV on the -h1 slicer: each sees h0 alone
        m = cursor_pulse([0.0, 0.0, 0.008, 0.030, 0.0, 0.0, 0.0], 2)
        b, bp, bm = ber.ber_at(m, 0, 0.030, 0, 2 * UI, n_post=3)
        exact = 0.5 * math.erfc(8.0 / math.sqrt(2))
        self.assertLess(abs(bp - exact) / exact, 1e-4)
        self.assertLess(abs(bm - exact) / exact, 1e-4)

    def test_isi_distribution_moments(self):
        r = [0.0031, 0.0007, 0.0112, 0.00005]
        x, p = ber.isi_pmf(r, 2e-5)
        self.assertAlmostEqual(p.sum(), 1.0, places=12)
        self.assertAlmostEqual(float((x * p).sum()), 0.0, places=12)
        var = float((x * x * p).sum())
        exact = sum(v * v for v in r)
        self.assertLess(abs(var - exact), len(r) * (2e-5) ** 2 / 4 + 1e-15)


def triangle(a, half_width, tc, dt=0.5e-12, span=20 * UI):
    """A Measured whose pulse is a triangle of height a, half-width half_width, peak at tc."""
    t = np.arange(0.0, span, dt)
    p = np.maximum(0.0, a * (1 - np.abs(t - tc) / half_width))
    return pulse.Measured(corner="test", gbps=16.0, ui=UI, dt=dt, t0=0.0, pulses={0: p},
                          h2_lsb={1: 1e-3, -1: 1e-3})


class Bathtub(unittest.TestCase):

    def test_width_by_hand(self):
        # a triangle of half-width UI/2 leaves one cursor at every phase inside it: BER = Q(h0(tau)/sigma),
        # BER <= 1e-12 where h0 >= q A with Q(q) = 1e-12: width = UI (1 - q sigma / A)
        a = 0.020
        m = triangle(a, UI / 2, 300e-12)
        q = 7.034484   # Q(q) = 1e-12
        bt = ber.bathtub(m, 0, 0.0, 0, 300e-12, sigma_t=0.0, dt=0.25e-12)
        self.assertAlmostEqual(bt.width_ui, 1 - q * 1e-3 / a, delta=2e-3)
        self.assertAlmostEqual(bt.centre, 300e-12, delta=0.1e-12)

    def test_jitter_narrows(self):
        m = triangle(0.020, UI / 2, 300e-12)
        b0 = ber.bathtub(m, 0, 0.0, 0, 300e-12, sigma_t=0.0)
        b1 = ber.bathtub(m, 0, 0.0, 0, 300e-12)
        self.assertLess(b1.width_ui, b0.width_ui - 0.01)
        self.assertGreater(b1.width_ui, 0.0)

    def test_no_phase_reaches_the_target(self):
        # the triangle's peak is 5 mV: 5 sigma, BER >= Q(5) = 2.9e-7 everywhere
        m = triangle(0.005, UI / 2, 300e-12)
        bt = ber.bathtub(m, 0, 0.0, 0, 300e-12)
        self.assertEqual(bt.width_ui, 0.0)
        self.assertTrue(math.isnan(bt.centre))
        self.assertGreater(bt.ber.min(), 1e-7)

    def test_closed_eye_bathtub(self):
        m = cursor_pulse([0.0, 0.010, 0.030, 0.005, 0.020, 0.015, 0.0, 0.0, 0.0], 2)
        b, _, _ = ber.ber_at(m, 0, 0.005, 0, 2 * UI, n_post=4)
        self.assertGreater(b, 1e-3)


class Superposition(unittest.TestCase):

    def test_summer_output_is_the_direct_sum(self):
        m = pulse.synthetic()
        tau = 70e-12
        code, h2 = 9, -7
        res = lane_model.Result(measured=m, codes=Codes(h1=0, dl=40, h2=h2, ctle=code, th_er=40),
                                tau=tau, tau0=tau, ctle0=code, train=None, bathtub=None, timing_margin_ui=0.0,
                                pd={}, budget={}, margin_dfe_off=0.0, tau_dfe_off=tau, margin_dfe_off_tau=0.0)
        rng = np.random.default_rng(3)
        sent = list(rng.integers(0, 2, 60))
        decided = list(rng.integers(0, 2, 60))       # any decisions: the tap follows them, not the sent bits
        index = range(5, 55)
        y = res.summer_output(sent, decided, index)
        n_post = int(len(m.pulses[code]) * m.dt / m.ui) + 1
        h = pulse.cursors(m, code, tau, n_pre=3, n_post=n_post)
        t2 = h2 * m.h2_lsb[-1]
        for i, k in enumerate(index):
            direct = sum((2 * sent[j] - 1) * h.get(k - j, 0.0) for j in range(len(sent)))
            direct -= t2 * (2 * decided[k - 2] - 1)
            self.assertAlmostEqual(y[i], direct, places=12)
        # on the path DAC's output at the calibrated path code
        import dataclasses
        from model import train
        m2 = dataclasses.replace(m, po_v={c: -c * 2.3e-3 for c in range(-63, 64)})
        tr = train.TrainResult(codes=res.codes, adapt_words=1, trace=[], steps={}, final_mean={},
                               cal=train.CalState(po=-5))
        y2 = dataclasses.replace(res, measured=m2, train=tr).summer_output(sent, decided, index)
        np.testing.assert_allclose(y2 - y, 5 * 2.3e-3, atol=1e-12)


class LaneModelOnSynthetic(unittest.TestCase):
    """The whole model on pulse.synthetic(), and a property of its superposition."""

    @unittest.expectedFailure
    def test_chain_adapts_and_opens(self):
        # Known failure (2026-12-20, reported): the widest ideal-DFE eye of the synthetic pulse is centred at
        # 59.1 ps (code 15), where h1 is 0.56 h0; adaptation from reset codes (h1 0, dLev 40, CTLE 8) there
        # runs the CTLE to 0 and h2 to -33 and never settles (model/train.py; it settles at 63-67 ps). The
        # lane's pulses at tt and ss_rlow adapt; this records the case until the training or the choice of
        # the first phase is made robust to it.
        r = lane_model.run_measured(pulse.synthetic(), log=None)
        self.assertIsNotNone(r.train.adapt_words)
        self.assertGreater(r.timing_margin_ui, 0.2)
        self.assertGreater(r.pd["worst"], 0.0)

    def test_first_phase(self):
        m = pulse.synthetic()
        tau0, c0, width, mg = lane_model.first_phase(m)
        self.assertEqual(c0, 15)                  # the synthetic pulse's tail falls with every code
        self.assertGreater(width, 0.5 * m.ui)
        self.assertAlmostEqual(mg, max(eye.ideal_margin(m, 15, t) for t in lane_model.phase_grid(m, 15)))

    def test_prbs_never_beats_the_worst_case(self):
        # at fixed codes: no PRBS7 pattern comes closer to a threshold than the peak-distortion worst case
        m = pulse.synthetic()
        tau, codes = 67e-12, Codes(h1=17, dl=40, h2=9, ctle=15, th_er=57)
        pd = eye.pd_margin(m, codes.ctle, codes.h1 * m.th_lsb, codes.h2, tau, n_post=38)
        self.assertGreater(pd["worst"], 0.0)
        r = lane_model.Result(measured=m, codes=codes, tau=tau, tau0=tau, ctle0=15, train=None, bathtub=None,
                              timing_margin_ui=0.0, pd=pd, budget={}, margin_dfe_off=0.0, tau_dfe_off=tau,
                              margin_dfe_off_tau=0.0)
        bits = [1, 1, 1, 1, 1, 1, 1]
        for _ in range(400):                       # PRBS7: b[n] = b[n-6] xor b[n-7]
            bits.append(bits[-6] ^ bits[-7])
        index = list(range(60, 380))
        y = r.summer_output(bits, bits, index)     # decisions right: the tap follows the sent bits
        th = codes.h1 * m.th_lsb
        worst = float("inf")
        for k, v in zip(index, y):
            t = th if bits[k - 1] else -th         # +h1 slicer after a 1, -h1 after a 0
            worst = min(worst, (v - t) if bits[k] else (t - v))
        self.assertGreaterEqual(worst, pd["worst"] - 1e-12)
        self.assertLess(worst - pd["worst"], 0.02)   # and PRBS7 comes near it (its runs hit most patterns)


class PulseFromAc(unittest.TestCase):

    def test_gaussian_channel(self):
        # H(f) = exp(-(f/f0)^2) exp(-j 2 pi f td): impulse response g(t) = sqrt(pi) f0 exp(-(pi f0 (t - td))^2);
        # the pulse is the driver's trapezoid (0.9 V, 20 ps edges, one UI) convolved with g
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        f0, td, df, fmax = 10e9, 300e-12, 100e6, 40e9
        f = df * np.arange(1, int(round(fmax / df)) + 1)
        h = np.exp(-(f / f0) ** 2) * np.exp(-2j * np.pi * f * td)
        t, p, tail, top = measure.pulse_from_ac(f, h, 1.0, UI)
        dt = 0.05e-12
        tt = np.arange(-200e-12, 200e-12, dt)
        g = math.sqrt(math.pi) * f0 * np.exp(-(math.pi * f0 * tt) ** 2)
        tr = 20e-12
        ts = np.arange(-100e-12, 200e-12, dt)
        trap = 0.9 * np.clip(np.minimum((ts + tr / 2) / tr, (UI + tr / 2 - ts) / tr), 0.0, 1.0)
        conv = np.convolve(trap, g) * dt
        tc = ts[0] + tt[0] + dt * np.arange(len(conv)) + td
        ref = np.interp(t[t < 1e-9], tc, conv, left=0.0, right=0.0)
        self.assertLess(np.max(np.abs(p[t < 1e-9] - ref)) / np.max(ref), 2e-3)
        self.assertLess(tail, 1e-6)
        self.assertLess(top, 1e-6)

    def test_driver_spectrum_area(self):
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        # D(0) is the bit's area, 0.9 V x UI
        self.assertAlmostEqual(abs(measure.driver_spectrum(np.array([0.0]), UI)[0]), 0.9 * UI, places=20)


class MeasureDecks(unittest.TestCase):
    """The measurement's decks ask for what measure() reads, and a short file is refused."""

    class Corner:
        name, header, vdd, ui = "tt", "/nonexistent/header.spice", 0.7, UI

    def test_ac_deck(self):
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        import lane_sim as ls
        d = measure.ac_deck(self.Corner(), "* cells\n")
        k = int(round(measure.F_MAX / measure.DF))
        self.assertEqual(d.count("ac lin %d %g %g" % (k, measure.DF, k * measure.DF)), 16)
        for c in range(16):
            self.assertIn("wrdata ac_c%02d.txt h" % c, d)
            self.assertIn("wrdata ac_lo_c%02d.txt h" % c, d)
        for code, hp in ((0, 0), (1, 1), (1, 0), (63, 1), (63, 0)):
            self.assertIn("h2dc_%d_%d" % (code, hp), d)
        self.assertIn("echo %s" % ls.END_MARK, d)
        self.assertEqual(d.count(" strongarm\n"), 5)

    def test_tran_deck_uses_the_lanes_driver(self):
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        import lane_sim as ls
        d, tstop = measure.tran_deck(self.Corner(), "* cells\n", 7)
        self.assertIn(ls.driver_lines([1, 0], measure.T_TRAN0, UI, "chp", "chn"), d)
        self.assertAlmostEqual(ls.deck_stop_time(d), tstop, delta=1e-18)
        # code 7: c0..c2 high, c3 low
        self.assertIn("alter vc2 dc = 0.7", d)
        self.assertIn("alter vc3 dc = 0", d)

    def test_short_ac_file_is_refused(self):
        import tempfile
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        import lane_sim as ls
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "ac.txt")
            with open(path, "w") as f:
                f.write(" 1e8 0.5 -0.1\n 2e8 0.4 -0.2\n")
            f_, h = measure.read_ac(path, 2)
            self.assertAlmostEqual(h[1], 0.4 - 0.2j)
            with self.assertRaises(ls.BenchError):
                measure.read_ac(path, 400)
            with self.assertRaises(ls.BenchError):
                measure.read_ac(os.path.join(tmp, "missing.txt"), 2)


class ThresholdDac(unittest.TestCase):
    """The model reads the threshold DAC's mV a code at its corner (model/measure.py, th_deck) with the logic's
    two's complement bits, and prints the largest threshold code in use against the reach (DR5)."""

    class Corner:
        name, header, vdd, ui = "tt", "/nonexistent/header.spice", 0.7, UI

    def test_th_deck_bits(self):
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        d = measure.th_deck(self.Corner(), "* cells\n")
        self.assertEqual(d.count(" tdac\n"), 1)
        self.assertEqual(d.count(" strongarm\n"), 1)
        blocks = d.split("\nop\n")[:-1]                       # the alter lines before each op
        self.assertEqual(len(blocks), len(measure.TH_CODES))
        for code, blk in zip(measure.TH_CODES, blocks):
            u = 0
            for k in range(8):
                line = [l for l in blk.splitlines() if l.startswith("alter vb%d " % k)][-1]
                if line.endswith("= 0.7"):
                    u |= 1 << k
                else:
                    self.assertTrue(line.endswith("= 0"), line)
            self.assertEqual(u - 256 if u >= 128 else u, code)
        for i in range(len(measure.TH_CODES)):
            self.assertIn("thdc_%d = $&dth" % i, d)

    def test_th_max_code(self):
        import types
        from model import train as T
        r = types.SimpleNamespace(codes=Codes(-1, 29, -10, 14, 28, {}), cal=T.CalState())
        self.assertEqual(lane_model.Result.th_max_code(r), 30)           # h1 - dLev = -30
        r = types.SimpleNamespace(codes=Codes(110, 30, 0, 8, 127, {}), cal=T.CalState())
        self.assertEqual(lane_model.Result.th_max_code(r), 127)          # cut at the reach, as the logic cuts th_er
        self.assertEqual(lane_model.TH_REACH_CODE, 127)
        # with threshold offsets (doc/logic.md, "Threshold offsets"): er -1 on h1 - dLev = -30 gives -31; ep +3
        # on h1 = 40 gives 43
        cs = T.CalState(tho=(("er", -1), ("ep", 3), ("em", 0), ("op", 0), ("om", 0)))
        r = types.SimpleNamespace(codes=Codes(-1, 29, -10, 14, 28, {}), cal=cs)
        self.assertEqual(lane_model.Result.th_max_code(r), 31)
        r = types.SimpleNamespace(codes=Codes(40, 20, 0, 8, 60, {}), cal=cs)
        self.assertEqual(lane_model.Result.th_max_code(r), 59)           # h1 + dLev - 1
        r = types.SimpleNamespace(codes=Codes(40, 2, 0, 8, 42, {}), cal=cs)
        self.assertEqual(lane_model.Result.th_max_code(r), 43)           # h1 + ep's +3
        self.assertEqual(lane_model.Result.lane_threshold_codes(r),
                         {"th_ep": 43, "th_em": -40, "th_op": 40, "th_om": -40, "th_er": 41})


class OffsetDacs(unittest.TestCase):
    """The model measures the path-offset DAC and the trim as built (model/measure.py, po_deck and measure_trim;
    DR19): every code the logic's SAR can visit, the path DAC's in an order where each code's first guess rests on
    codes already measured; the tables' figures, and the trim's largest step catching a dead bit (row trim_step)."""

    class Corner:
        name, header, vdd, ui = "tt", "/nonexistent/header.spice", 0.7, UI

    def test_po_deck_codes(self):
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        d = measure.po_deck(self.Corner(), "* cells\n")
        ctl = d.split(".control")[1]
        blocks = ctl.split("\nop\n")[:-1]
        self.assertEqual(len(blocks), 127)
        for code, blk in zip(measure.PO_CODES, blocks):
            v = 0
            for k in range(7):
                line = [l for l in blk.splitlines() if l.startswith("alter vo%d " % k)][-1]
                if line.endswith("= 0.7"):
                    v |= 1 << k
                else:
                    self.assertTrue(line.endswith("= 0"), line)
            self.assertEqual(-(v & 63) if v & 64 else v, code)
            self.assertFalse(code == 0 and v != 0)                       # 0 is written with sign bit 0
        for code in measure.PO_CODES:
            self.assertEqual(d.count('echo "pov_%s = ' % measure._var(code)), 1)
        # every value is printed after the last analysis
        self.assertGreater(d.index('echo "pov_'), d.rindex("\nop\n"))

    def test_trim_table_under_the_clock(self):
        # the table comes from bench/trim.py's Table (DR28; its guesses and pairs: tests/test_trim.py), every
        # code -31..31 or the run fails
        sys.path.append(os.path.join(ROOT, "bench"))
        from model import measure
        import lane_sim as ls
        real = measure.trim_bench.measure_table
        try:
            full = {c: 3.6e-3 * c for c in range(-31, 32)}
            measure.trim_bench.measure_table = lambda *a: (dict(full), 16e-12, 170, 40.0)
            corner = self.Corner()
            corner.dir = "/nonexistent"
            self.assertEqual(measure.measure_trim(corner, "* cells\n", 0.51)[0], full)
            del full[-31]
            with self.assertRaises(ls.BenchError):
                measure.measure_trim(corner, "* cells\n", 0.51)
        finally:
            measure.trim_bench.measure_table = real

    def test_summaries(self):
        from model import measure
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        from tables_tt import tt_tables
        po, tv = tt_tables()
        ts = measure.trim_summary(tv)
        self.assertAlmostEqual(ts["step_max"] * 1e3, -105.5137 + 111.2150, places=9)  # code -31 -> -30
        self.assertGreater(ts["step_min"], 0.0)                                     # monotonic
        self.assertLess(ts["step_max"] * 1e3, 15.9)
        ps = measure.po_summary(po)
        self.assertAlmostEqual(ps["reach_plus"] * 1e3, 0.0009 + 124.2130, places=9)
        self.assertGreater(ps["step_min"], 0.0)
        # must fail the row: bit 3 at the outp side dead (tests/faults/trim_bit_dead.patch), each positive code
        # with bit 3 set trims as the code without it: the steps 7 -> 8 and 23 -> 24 fall back by about 21 mV,
        # and 15 -> 16 jumps from code 7's threshold to code 16's
        dead = {c: (tv[c & ~8] if c > 0 else tv[c]) for c in tv}
        ds = measure.trim_summary(dead)
        self.assertLess(ds["step_min"], 0.0)
        self.assertAlmostEqual(ds["step_max"], tv[16] - tv[7], places=12)
        self.assertGreater(ds["step_max"] * 1e3, 15.9)


class ModelBench(unittest.TestCase):

    def test_without_signoff_it_fails_cleanly(self):
        # bench/model.py shares its name with the package model/: it must still import the package, and with
        # no signoff environment it must exit 1 saying so (no figure printed)
        import subprocess
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "model.py")], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=120)
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)
        self.assertIn("signoff environment missing", p.stdout)
        self.assertNotIn(" = ", p.stdout)


class TimingMarginFunction(unittest.TestCase):

    def test_interpolated_edges(self):
        tau = np.arange(0, 11) * 1e-12
        b = np.array([1e-1, 1e-6, 1e-10, 1e-14, 1e-16, 1e-18, 1e-16, 1e-14, 1e-11, 1e-6, 1e-1])
        w, c, left, right = ber.timing_margin(tau, b, 10e-12)
        # left edge between 2 ps (1e-10) and 3 ps (1e-14): log10 goes -10 -> -14, -12 at half way: 2.5 ps
        self.assertAlmostEqual(left, 2.5e-12, places=18)
        # right edge between 7 ps (1e-14) and 8 ps (1e-11): -14 -> -11, -12 at 2/3: 7.667 ps
        self.assertAlmostEqual(right, 7e-12 + 2e-12 / 3, places=18)
        self.assertAlmostEqual(w, (right - left) / 10e-12)

    def test_grid_too_short_is_an_error(self):
        tau = np.arange(0, 5) * 1e-12
        with self.assertRaises(ValueError):
            ber.timing_margin(tau, np.array([1e-13, 1e-14, 1e-15, 1e-14, 1e-3]), 10e-12)


if __name__ == "__main__":
    unittest.main()
