"""Tests of model/train.py: the logic's adaptation on the model's own decisions (pulse.synthetic()).

Hand cases first: the ISI table against a direct superposition of the pulse, the word format and the h2 tap's
sign on a made-up pulse whose cursors are exact, loss of signal on idle, constant, 1010 and PRBS7 words, and the
calibration's SAR without noise. Then trainings on the synthetic pulse: convergence within the specification's
20,000 words to the codes the cursors ask for; two reset splits of h1 and dLev meeting (DR3); DR4's offset folded
into h1 by the first adapt step and removed by the second calibration, and the same case with the calibration
made a no-op, which must keep the -h1 margin down; a pulse too lossy for any eye, which must never settle; the
noise seeded; more cursors moving nothing.
"""

import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import eye, pulse  # noqa: E402
from model import train as T  # noqa: E402
from model.adapt import Adapt, AdaptConfig  # noqa: E402

UI = 62.5e-12
TAU_SYNTH = 67e-12          # the synthetic pulse's best ideal-DFE phase (eye.best_phase over 0..200 ps, 1 ps)
SPEC_WORDS = 20000          # the specification: adaptation converges within 20,000 words
ZERO_TRIMS = {s: 0.0 for s in T.SLICERS}


def made_up(h, h2_lsb=2e-3):
    """A pulse whose samples are the cursors h0, h1, h2 ... at tau = 0, one sample a UI, the same at every
    CTLE code; mV a threshold code 2.5, V a tap code h2_lsb at both signs."""
    arr = np.array(h, dtype=float)
    return pulse.Measured(corner="hand", gbps=16.0, ui=UI, dt=UI, t0=0.0,
                          pulses={c: arr.copy() for c in range(16)}, h2_lsb={1: h2_lsb, -1: h2_lsb})


def sent(n, first=0):
    """The sent PRBS7 bits first .. first+n-1 (the lane's stream, bench/prbs.py from its fixed seed)."""
    per = T.bench_prbs.prbs7(T.bench_prbs.PRBS7_PERIOD)
    return [per[(first + i) % len(per)] for i in range(n)]


def run_words(m, tau, cfg, nwords, noise_v=0.0):
    """nwords of the model lane with the codes held (run = 0): (data words, err words)."""
    lane = T.ModelLane(m, tau, 0.0, noise_v, np.random.default_rng(1))
    ad = Adapt(cfg)
    out = [lane.word(ad, ZERO_TRIMS) for _ in range(nwords)]
    return [d for d, _ in out], [e for _, e in out]


def word_bits(words):
    return [(w >> j) & 1 for w in words for j in range(32)]


class LaneTest(unittest.TestCase):
    def test_isi_table_is_the_superposition(self):
        # y(n) = sum_j a_j p(tau + (n - j) UI) over a stream long enough to hold every cursor of the pulse
        m = pulse.synthetic()
        bits = sent(T.bench_prbs.PRBS7_PERIOD)
        isi = T.isi_tables(m, TAU_SYNTH, bits, n_pre=2, n_post=38)
        stream = np.array(sent(3 * 127), dtype=float) * 2 - 1
        for c in (0, 15):
            for n in (127 + 5, 2 * 127 + 60):
                direct = sum(stream[j] * float(m.p(c, TAU_SYNTH + (n - j) * UI)) for j in range(len(stream)))
                self.assertAlmostEqual(isi[c][n % 127], direct, places=12)

    def test_decisions_follow_the_sent_bits_in_word_order(self):
        # h0 100 mV, h1 50 mV, threshold code 20 (50 mV): every decision right, data[0] the oldest bit
        m = made_up([0.100, 0.050])
        data, err = run_words(m, 0.0, AdaptConfig(rst_h1=20, rst_dl=41), 8)
        self.assertEqual(word_bits(data), sent(8 * 32))
        # error slicer at h1 + dLev = 61 codes (152.5 mV) in block 0: y <= 150 mV always, no error bit is set
        self.assertEqual(err, [0] * 8)

    def test_error_samples_are_the_even_bits(self):
        # threshold h1 - dLev = -20 codes would need block 1; take block 0 with h1 + dLev = 0 + 10: 25 mV.
        # y = 100 a(n) + 50 a(n-1): err[i] = y(data[2i+1]) > 25 mV, i.e. a(n) = +1 (150 or 50 mV)
        m = made_up([0.100, 0.050])
        data, err = run_words(m, 0.0, AdaptConfig(rst_h1=0, rst_dl=10), 4)
        bits = sent(4 * 32)
        for w in range(4):
            want = sum(bits[32 * w + 2 * i + 1] << i for i in range(16))
            self.assertEqual(err[w], want)

    def test_h2_tap_sign(self):
        # h2 = -120 mV closes the eye without the tap; the tap at code -60 (2 mV a code) subtracts
        # -60 * 2 mV * d+-(n-2) and so cancels it: the sign convention of doc/logic.md, "Codes to the lane"
        m = made_up([0.100, 0.050, -0.120])
        bits = sent(16 * 32)
        data, _ = run_words(m, 0.0, AdaptConfig(rst_h1=20, rst_h2=-60), 16)
        self.assertEqual(word_bits(data), bits)
        data, _ = run_words(m, 0.0, AdaptConfig(rst_h1=20, rst_h2=0), 16)
        self.assertNotEqual(word_bits(data), bits)
        data, _ = run_words(m, 0.0, AdaptConfig(rst_h1=20, rst_h2=60), 16)     # the wrong sign: errors
        self.assertNotEqual(word_bits(data), bits)


class LosTest(unittest.TestCase):
    def test_quiet_and_live_words(self):
        prbs_words = [sum(b << j for j, b in enumerate(sent(32, 32 * i))) for i in range(8)]
        for quiet in (0, 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA):
            d = T.LosDet(4, 4)
            los = [d.word(quiet) for _ in range(6)]
            self.assertEqual(los, [1] * 6)                  # from reset, never live
        d = T.LosDet(4, 4)
        los = [d.word(w) for w in prbs_words]
        self.assertEqual(los, [1, 1, 1, 0, 0, 0, 0, 0])      # falls with the fourth live word
        los = [d.word(0x55555555) for _ in range(5)]
        self.assertEqual(los, [0, 0, 0, 1, 1])               # rises with the fourth quiet word


class OffsetCalTest(unittest.TestCase):
    def test_sar_without_noise(self):
        cal = T.CalConfig()
        rng = np.random.default_rng(1)
        # the SAR keeps a bit while the slicer still reads high: magnitude floor(|e| / step), toward zero
        for e, code in ((10e-3, 3), (-10e-3, -3), (0.1e-3, 0), (-0.1e-3, 0), (3.3e-3, 1), (200e-3, 31),
                        (-200e-3, -31)):
            got = T.offset_cal(e, 0.0, cal, rng)
            self.assertEqual(got, {s: code for s in T.SLICERS}, "e = %g V" % e)

    def test_sar_with_noise_lands_within_a_step(self):
        cal = T.CalConfig()
        got = T.offset_cal(10e-3, 1e-3, cal, np.random.default_rng(1))
        for s, c in got.items():
            self.assertLessEqual(abs(10e-3 - c * cal.trim_step_v), cal.trim_step_v, s)

    def test_calibration_words(self):
        self.assertEqual(T.CalConfig().words, 2080)          # doc/registers.md, CALCFG at reset


class TrainTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.m = pulse.synthetic()
        cls.r = T.train(cls.m, TAU_SYNTH)

    def test_converges_within_spec(self):
        r = self.r
        self.assertIsNone(r.failed)
        self.assertIsNotNone(r.adapt_words)
        self.assertLessEqual(r.adapt_words, SPEC_WORDS)
        self.assertEqual(len(r.trace), 2 * 8192 + 4 * 2 + 2080)  # two steps, four frozen words each, the cal
        self.assertGreater(r.trace[-1].margin_mv, 0.0)

    def test_codes_are_what_the_cursors_ask(self):
        # sign-sign LMS sets h1 to h1's cursor, dLev to h0 and the h2 tap to h2, in codes, at the final CTLE
        m, r = self.m, self.r
        h = pulse.cursors(m, r.codes.ctle, TAU_SYNTH)
        self.assertLessEqual(abs(r.final_mean["h1"] - h[1] / m.th_lsb), 1.0)
        self.assertLessEqual(abs(r.final_mean["dl"] - h[0] / m.th_lsb), 1.0)
        self.assertLessEqual(abs(r.final_mean["h2"] - h[2] / m.h2_lsb[1]), 1.0)
        # the synthetic pulse's tail falls with every code, so the CTLE counter runs to its top and clamps
        self.assertEqual(r.codes.ctle, 15)

    def test_trace_csv(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "trace.csv")
            self.r.write_csv(path)
            with open(path) as f:
                lines = f.read().splitlines()
        self.assertEqual(lines[0].split(","), list(T.TraceRow._fields))
        self.assertEqual(len(lines), len(self.r.trace) + 1)
        last = lines[-1].split(",")
        self.assertEqual([int(x) for x in last[2:6]],
                         [self.r.codes.ctle, self.r.codes.h1, self.r.codes.dl, self.r.codes.h2])

    def test_reset_splits_meet(self):
        # DR3: from h1 30, dLev 10 and from h1 0, dLev 80 the codes end where they end from the reset values
        # (h1 0, dLev 40)
        for h1, dl in ((30, 10), (0, 80)):
            other = T.train(self.m, TAU_SYNTH, cfg=AdaptConfig(rst_h1=h1, rst_dl=dl))
            self.assertIsNotNone(other.adapt_words)
            for k in ("ctle", "h1", "dl", "h2"):
                self.assertLessEqual(abs(getattr(other.codes, k) - getattr(self.r.codes, k)), T.SETTLE_TOL,
                                     "%s from h1 %d, dLev %d" % (k, h1, dl))

    def test_noise_is_seeded(self):
        seq = T.SeqConfig(adapt_len=512)
        a = T.train(self.m, TAU_SYNTH, seq=seq, seed=7)
        b = T.train(self.m, TAU_SYNTH, seq=seq, seed=7)
        c = T.train(self.m, TAU_SYNTH, seq=seq, seed=8)
        self.assertEqual(a.trace, b.trace)
        self.assertNotEqual(a.trace, c.trace)

    def test_more_cursors_move_nothing(self):
        self.assertGreaterEqual(T.N_POST, 38)               # the synthetic pulse is 40 UI long: all of it
        r = T.train(self.m, TAU_SYNTH, n_post=90)
        self.assertEqual(r.adapt_words, self.r.adapt_words)
        self.assertEqual(r.codes, self.r.codes)

    def test_lossy_pulse_never_settles(self):
        # must fail: two poles of 160 ps leave more residual ISI than h0 at every code and phase (the ideal
        # DFE's margin is below 0), so no word has an open eye and adapt_words is None
        m = pulse.synthetic(tau_r=100e-12)
        taus = np.arange(0.0, 400e-12, 1e-12)
        tau, best = eye.best_phase(lambda t: max(eye.ideal_margin(m, c, t) for c in m.codes()), taus)
        self.assertLess(best, 0.0)
        r = T.train(m, tau)
        self.assertIsNone(r.adapt_words)
        self.assertLess(max(row.margin_mv for row in r.trace), 0.0)


    def test_dead_lane_times_out(self):
        # must fail: no signal (every cursor 0, no noise) decides all zeros, loss of signal never falls, the
        # adapt step reaches its time-out (here 300 words) and the training reports it with adapt_words None
        m = made_up([0.0])
        r = T.train(m, 0.0, noise_v=0.0, seq=T.SeqConfig(to_adapt=300))
        self.assertIsNone(r.adapt_words)
        self.assertIn("adapt1 time-out", r.failed)
        self.assertEqual(len(r.trace), 300)
        self.assertEqual({row.los for row in r.trace}, {1})
        self.assertEqual((r.codes.h1, r.codes.dl, r.codes.h2, r.codes.ctle), (0, 40, 0, 8))   # frozen


class Dr4Test(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.m = pulse.synthetic()
        cls.d = T.dr4(cls.m, TAU_SYNTH)

    def test_first_step_folds_the_offset_into_h1(self):
        d = self.d
        # +10 mV at the summer: h1 takes it (4 codes of 2.5 mV), the -h1 slicers lose about twice it
        self.assertEqual(d["h1_after_adapt1"] - d["h1_no_offset"], 4)
        self.assertLess(d["mh1_after_adapt1_mv"], d["mh1_no_offset_mv"] - 15.0)

    def test_second_calibration_recovers_the_margin(self):
        d, step = self.d, T.CalConfig().trim_step_v * 1e3
        for s, res in d["residual_mv"].items():
            self.assertLess(abs(res), step, s)
        self.assertLessEqual(abs(d["h1_after_adapt2"] - d["h1_no_offset"]), 1)
        self.assertGreaterEqual(d["mh1_after_adapt2_mv"], d["mh1_no_offset_mv"] - step)
        self.assertIsNotNone(d["adapt_words"])
        self.assertLessEqual(d["adapt_words"], SPEC_WORDS)

    def test_without_the_second_calibration_the_margin_stays_down(self):
        # must fail: offset_cal made a no-op (every trim 0), the -h1 slicers keep the doubled offset
        with mock.patch.object(T, "offset_cal", lambda e, nv, cal, rng: {s: 0 for s in T.SLICERS}):
            r = T.train(self.m, TAU_SYNTH, offset_v=10e-3)
        f = T.dr4_figures(r)
        self.assertLess(f["mh1_after_adapt2_mv"], self.d["mh1_no_offset_mv"] - 15.0)


if __name__ == "__main__":
    unittest.main()
