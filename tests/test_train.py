"""Tests of model/train.py: the logic's adaptation on the model's own decisions (pulse.synthetic()).

Hand cases first: the ISI table against a direct superposition of the pulse, the word format and the h2 tap's
sign on a made-up pulse whose cursors are exact, loss of signal (the probe on idle, constant, 1010 and PRBS7
words; the detector pairs' hits by group and their verdict, worked by hand), and the calibration (path code,
trims, threshold offsets) without noise, worked by hand, then on the trim and path DAC tables measured at tt (DR19) over seeded draws of offsets, with noise (DR18: every threshold within one code of
its 50 % point, on its side, the adapted thresholds' errors within one code). Then trainings on the synthetic
pulse: convergence within the specification's 20,000 words to the codes the cursors ask for; two reset splits of
h1 and dLev meeting (DR3); DR4's offset folded into h1 by the first adapt step and removed by the second
calibration, with the ideal and with the measured tables, and the same case with the calibration made a no-op,
which must keep the -h1 margin down; a pulse too lossy for any eye, which must never settle; the noise seeded;
more cursors moving nothing. The lane's latency (DR26): the bits that each edge's codes reach, a threshold step
worked by hand, and the floors of rtl/regs.sv and tb/lane_latency.sv's constant held to model/train.py's. Loss of
signal by amplitude (DR25): a dead line at the reset codes with 1 mV of noise and 30 mV slicer offsets never lets
los fall nor the codes move; the pending's live lanes with a small main cursor (the model's tt lane's cursors x
0.13, ss_rlow's x 0.25, the tt pulses behind one more 2.2 GHz pole: tb/lanes/) never freeze in loss of signal
after each step's first detector pair.
"""

import os
import re
import sys
import tempfile
import unittest
from types import SimpleNamespace
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model import eye, pulse  # noqa: E402
from model import train as T  # noqa: E402
from model import logic_lane  # noqa: E402
from model.adapt import Adapt, AdaptConfig, Sched  # noqa: E402
from tables_tt import TH_LSB_TT, tt_tables  # noqa: E402

UI = 62.5e-12
LANES = os.path.join(ROOT, "tb", "lanes")
PAIR = 2 * 16 + 1           # an adapt step's first words before its first verdict: the restart word and a pair
TAU_SYNTH = 67e-12          # the synthetic pulse's best ideal-DFE phase (eye.best_phase over 0..200 ps, 1 ps)
SPEC_WORDS = 20000          # the specification: adaptation converges within 20,000 words
NO_CAL = T.CalState()       # every calibration code 0

def synthetic_tt():
    """pulse.synthetic() with the tt run's threshold LSB and measured trim and path DAC tables."""
    m = pulse.synthetic()
    m.th_lsb = TH_LSB_TT
    m.po_v, m.trim_v = tt_tables()
    return m


def made_up(h, h2_lsb=2e-3):
    """A pulse whose samples are the cursors h0, h1, h2 ... at tau = 0, one sample a UI, the same at every
    CTLE code; mV a threshold code 2.5, V a tap code h2_lsb at both signs."""
    arr = np.array(h, dtype=float)
    return pulse.Measured(corner="hand", gbps=16.0, ui=UI, dt=UI, t0=0.0,
                          pulses={c: arr.copy() for c in range(16)}, h2_lsb={1: h2_lsb, -1: h2_lsb})


def sent(n, first=0):
    """The sent PRBS7 bits first .. first+n-1 (the lane's stream, model/prbs.py from its fixed seed)."""
    per = T.bench_prbs.prbs7(T.bench_prbs.PRBS7_PERIOD)
    return [per[(first + i) % len(per)] for i in range(n)]


def run_words(m, tau, cfg, nwords, noise_v=0.0):
    """nwords of the model lane with the codes held in an adaptation block (b = 2: the h2 output on; no word
    taken by the core): (data words, err words)."""
    lane = T.ModelLane(m, tau, 0.0, noise_v, np.random.default_rng(1))
    ad = Adapt(cfg)
    ad.b, ad.th_q = 2, ad.th_block(2)
    out = [lane.word(ad, NO_CAL) for _ in range(nwords)]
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


class LatencyTest(unittest.TestCase):
    """The lane's latency (DR26): each bit is decided with the codes written at the latest edge at least the latency
    before its sampling instant; the register block's floors are the words that hold a bit decided before."""

    def test_latency_and_the_bits_each_edge_reaches(self):
        # 16 UI to the DAC and 1,171 ps of settling: 34.736 UI at 16 Gb/s, 39.42 UI at 20 Gb/s. data[0] was sampled
        # 53.5 UI before its word's edge: bits 0..24 meet the codes of three edges back, bits 25..31 of two
        self.assertAlmostEqual(T.lane_latency_ui(62.5e-12), 16.0 + 1171.0 / 62.5, places=12)
        self.assertEqual(T.code_ages(T.lane_latency_ui(62.5e-12)), (3,) * 25 + (2,) * 7)
        self.assertEqual(T.code_ages(T.lane_latency_ui(50e-12)), (3,) * 29 + (2,) * 3)
        # an edge exactly the latency before a bit's sampling instant reaches that bit
        self.assertEqual(T.code_ages(2 * 32 - 53.5 + 10)[10], 2)
        self.assertEqual(T.code_ages(2 * 32 - 53.5 + 10 + 1e-9)[10], 3)

    def test_a_code_reaches_the_lane_with_the_latency(self):
        # h0 100 mV alone, no noise: the data bits are the sent bits at every threshold below it, and the error
        # slicer reads the even bits at th_er 0 and nothing at th_er 60 codes (150 mV). th_er steps 0 -> 60 at the
        # edge of word 5: words 5 and 6 still read the even bits, word 7 from bit 25 on (err[12..15]) the new code,
        # word 8 only the new code
        m = made_up([0.100])
        m.th_lsb = 2.5e-3
        lane = T.ModelLane(m, 0.0, 0.0, 0.0, np.random.default_rng(1))
        self.assertEqual(lane.age, (3,) * 25 + (2,) * 7)
        data, err = [], []
        for n in range(10):
            ad = SimpleNamespace(ctle=8, h1=0, h2=0, b=2, th_q=0 if n < 5 else 60)
            d, e = lane.word(ad, NO_CAL)
            data.append(d)
            err.append(e)
        bits = sent(10 * 32)
        self.assertEqual(word_bits(data), bits)
        even = [sum(bits[32 * n + 2 * i + 1] << i for i in range(16)) for n in range(10)]
        self.assertNotEqual(even[7] & 0xF000, 0)                        # the case shows the step
        self.assertEqual(err[:7], even[:7])
        self.assertEqual(err[7], even[7] & 0x0FFF)
        self.assertEqual(err[8:], [0, 0])
        # after a hold the codes of the next word stand for the edges before it
        lane.hold()
        d, e = lane.word(SimpleNamespace(ctle=8, h1=0, h2=0, b=2, th_q=0), NO_CAL)
        self.assertEqual(e, sum(sent(32, 320)[2 * i + 1] << i for i in range(16)))

    def test_the_floors_are_the_latency_in_words(self):
        # rtl/regs.sv's floors of cal_wait and blank_words: the words from a code's edge on that hold a bit decided
        # before the code settled, at 16 and at 20 Gb/s; the reset values stand at or above them
        with open(os.path.join(ROOT, "rtl", "regs.sv")) as f:
            rtl = f.read()
        floors = {k: int(v) for k, v in re.findall(r"localparam logic \[\d:0\] (CAL_WAIT_MIN|BLANK_MIN)\s*=\s*\d+'d(\d+);",
                                                     rtl)}
        self.assertEqual(floors, {"CAL_WAIT_MIN": T.CAL_WAIT_MIN, "BLANK_MIN": T.BLANK_MIN})
        for ui in (62.5e-12, 50e-12):
            self.assertEqual(max(T.code_ages(T.lane_latency_ui(ui))), T.CAL_WAIT_MIN)
        self.assertEqual(T.BLANK_MIN, T.CAL_WAIT_MIN)
        resets = {k: int(v, 16 if b == "h" else 10)
                  for k, b, v in re.findall(r"\b(cal_wait|blank_words)\s*<=\s*\d+'([hd])([0-9a-fA-F]+);", rtl)}
        self.assertGreaterEqual(resets["cal_wait"], T.CAL_WAIT_MIN)
        self.assertGreaterEqual(resets["blank_words"], T.BLANK_MIN)
        self.assertEqual(resets["cal_wait"], T.CalConfig().cal_wait)
        self.assertEqual(resets["blank_words"], AdaptConfig().blank_words)
        # the model holds what the registers hold: below the floors it refuses
        with self.assertRaises(ValueError):
            T.CalConfig(cal_wait=T.CAL_WAIT_MIN - 1)
        with self.assertRaises(ValueError):
            T.train(pulse.synthetic(), TAU_SYNTH, cfg=AdaptConfig(blank_words=T.BLANK_MIN - 1))

    def test_the_logic_benchs_lanes_take_the_same_latency(self):
        # tb/lane_latency.sv's latency (the behavioural lane's; the lane file carries train.py's own)
        with open(os.path.join(ROOT, "tb", "lane_latency.sv")) as f:
            sv = f.read()
        expr = re.search(r"localparam real LATENCY_UI = ([0-9.+/ ]+);", sv).group(1)
        a, b, c = re.fullmatch(r"\s*([0-9.]+) \+ ([0-9.]+) / ([0-9.]+)\s*", expr).groups()
        self.assertAlmostEqual(float(a) + float(b) / float(c), T.lane_latency_ui(62.5e-12), places=12)
        self.assertAlmostEqual(float(c) * 1e-12, UI)
        self.assertAlmostEqual(float(b) * 1e-12, T.DAC_SETTLE_S)


class LosTest(unittest.TestCase):
    @staticmethod
    def sch(level, dcnt=True, dstart=False, dend=False, jump=False):
        """A detector word's schedule (model/adapt.py's Sched): level 0 D+, 1 D-."""
        return Sched(adapt=False, block=level, blank=not dcnt, dcnt=dcnt, dstart=dstart, dend=dend, jump=jump)

    def test_probe_on_quiet_and_live_words(self):
        prbs_words = [sum(b << j for j, b in enumerate(sent(32, 32 * i))) for i in range(8)]
        for quiet in (0, 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA):
            d = T.LosDet(4, 4)
            out = [(d.word(quiet), d.probe) for _ in range(6)]
            self.assertEqual(out, [(1, 0)] * 6)             # never armed: no probe; los only from a verdict
        d = T.LosDet(4, 4)
        for w in prbs_words:
            d.word(w)
        self.assertEqual((d.armed, d.probe, d.los), (1, 0, 1))     # armed by four live words; los untouched
        probes = [(d.word(0x55555555), d.probe)[1] for _ in range(5)]
        self.assertEqual(probes, [0, 0, 0, 1, 1])           # the fourth quiet word raises the probe
        d.word(0x55555555, 0, Sched(adapt=True, block=0, blank=False, dcnt=False, dstart=False, dend=False,
                                    jump=True))
        self.assertEqual((d.armed, d.probe), (0, 0))         # the core's jump disarms it

    def test_detector_pair_verdict_by_hand(self):
        # L = 4, blank 0: D+ 4 words, D- 4 words; los_words 2. A hit: err 1 at D+, 0 at D-; its group is
        # d(k-2) = data[2i-1] (prev[31] for i = 0). data 0: every sample in group 0; 0xAAAAAAAA: group 1.
        d = T.LosDet(4, 2)
        plan = [(0, 0x0001, 0, True, False), (0, 0x0000, 0, False, False), (0, 0x8000, 0, False, False),
                (0, 0x0000, 0, False, False),
                (0, 0x0000, 1, False, False), (0, 0xFFFF, 1, False, False), (0, 0x7FFF, 1, False, False),
                (0, 0xFFFF, 1, False, True)]
        for data, err, level, start, end in plan:
            d.word(data, err, self.sch(level, dstart=start, dend=end))
        # group 0: two D+ words with a hit, two D- words with a hit (0x0000 and 0x7FFF's sample 15): live
        self.assertEqual((d.n, d.los), ([[2, 0], [2, 0]], 0))
        # D+ hits only on sample 15 of words 0xAAAAAAAA (d(k-2) = data[29] = 1: group 1), D- hits only on
        # sample 15 of words 0 (group 0): each level has two words with a hit, but no group has them at both
        A = 0xAAAAAAAA
        plan = [(A, 0x8000, 0, True, False), (A, 0x0000, 0, False, False), (A, 0x8000, 0, False, False),
                (A, 0x0000, 0, False, False),
                (0, 0xFFFF, 1, False, False), (0, 0x7FFF, 1, False, False), (0, 0xFFFF, 1, False, False),
                (0, 0x7FFF, 1, False, True)]
        d = T.LosDet(4, 2)
        for data, err, level, start, end in plan:
            d.word(data, err, self.sch(level, dstart=start, dend=end))
        self.assertEqual((d.n, d.los), ([[0, 2], [2, 0]], 1))
        # must fail: with the groups merged (any hit counts) the same pair would read live
        merged = [sum(row) for row in d.n]
        self.assertTrue(all(x >= 2 for x in merged))

    def test_blank_and_adaptation_words_count_nothing(self):
        d = T.LosDet(4, 1)
        d.word(0, 0xFFFF, self.sch(0, dcnt=False, dstart=True))      # D+ blank
        d.word(0, 0xFFFF, Sched(adapt=True, block=0, blank=False, dcnt=False, dstart=False, dend=False,
                                jump=False))
        d.word(0, 0x0000, self.sch(1, dcnt=True, dend=True))         # one D- hit: D+ has none
        self.assertEqual((d.n, d.los), ([[0, 0], [1, 0]], 1))


class OffsetCalTest(unittest.TestCase):
    """offset_cal on made-up offsets: ideal tables (CalConfig: path 2.0 mV, trim 3.2 mV a code; threshold 2.5 mV
    a code) without noise, worked by hand; then the measured tt tables with noise."""

    def cal(self, e, slicer_v=None, noise_v=0.0, m=None, seed=1):
        m = m or pulse.synthetic()
        return T.offset_cal(m, e, noise_v, T.CalConfig(), np.random.default_rng(seed), slicer_v)

    def test_path_offset_by_hand(self):
        # +10.5 mV at the summer: path code 5 (10 mV) leaves +0.5 mV; the trims stay 0 (3.2 mV > 0.5); each slicer
        # reads 1 at threshold code 0 and 0 at code 1: er, ep, op hold 0 (the largest code reading 1), em, om
        # hold +1 (the smallest reading 0)
        cs = self.cal(10.5e-3)
        self.assertEqual(cs.po, 5)
        self.assertEqual(dict(cs.trims), {s: 0 for s in T.SLICERS})
        self.assertEqual(dict(cs.tho), {"er": 0, "ep": 0, "em": 1, "op": 0, "om": 1})
        self.assertEqual(cs.sat, ())

    def test_slicer_offsets_by_hand(self):
        # no path offset; the slicers' own: er +7 mV (trim 2 leaves +0.6), ep -12 (trim -3 leaves -2.4), em +20
        # (trim 6 leaves +0.8), op 0, om -3 (trim 0): the path code stays 0 (two of five read 1 at code 0, three
        # at code -1)
        u = {"er": 7e-3, "ep": -12e-3, "em": 20e-3, "op": 0.0, "om": -3e-3}
        cs = self.cal(0.0, u)
        self.assertEqual(cs.po, 0)
        self.assertEqual(dict(cs.trims), {"er": 2, "ep": -3, "em": 6, "op": 0, "om": 0})
        self.assertEqual(dict(cs.tho), {"er": 0, "ep": -1, "em": 1, "op": -1, "om": -1})
        e = T.cal_errors(pulse.synthetic(), 0.0, cs, slicer_v=u)
        want_q = {"er": -0.6, "ep": -0.1, "em": 1.7, "op": -2.5, "om": 0.5}
        for s in T.SLICERS:
            self.assertAlmostEqual(e["q"][s] * 1e3, want_q[s], places=9, msg=s)
        for s, v in e["spec"].items():
            self.assertLessEqual(abs(v), 2.5e-3 + 1e-12, s)

    def test_thresholds_on_their_sides_without_noise(self):
        # DR18: over 200 seeded draws (path 20 mV, slicers 17 mV rms) every threshold error within one code on
        # its side and every adapted threshold's error within one code (doc/logic.md, "Threshold offsets")
        m, lsb = pulse.synthetic(), pulse.synthetic().th_lsb
        rng = np.random.default_rng(11)
        for k in range(200):
            e = float(rng.normal(0, 20e-3))
            u = {s: float(rng.normal(0, 17e-3)) for s in T.SLICERS}
            cs = self.cal(e, u)
            if cs.sat:
                continue
            err = T.cal_errors(m, e, cs, slicer_v=u)
            for s, q in err["q"].items():
                if s in T.BELOW:
                    self.assertTrue(-lsb <= q <= 0.0, "draw %d %s %g" % (k, s, q))
                else:
                    self.assertTrue(0.0 <= q < lsb, "draw %d %s %g" % (k, s, q))
            for s, v in err["spec"].items():
                self.assertLessEqual(abs(v), lsb + 1e-12, "draw %d %s" % (k, s))

    def test_saturation(self):
        # er 120 mV beyond the trim's 99.2: trim +31 and threshold offset +7 (17.5 mV), both flagged
        cs = self.cal(0.0, {"er": 120e-3})
        self.assertEqual(cs.trim("er"), 31)
        self.assertEqual(cs.offset("er"), 7)
        self.assertEqual(set(cs.sat), {"er", "ter"})

    def test_measured_tables_with_noise(self):
        # DR19: the tt tables as built (trim 4.0 mV a code, 6.7 mV over its first codes; path DAC 2.30..1.63 mV a
        # code), 1 mV rms noise, 40 draws: every adapted threshold's error within one code plus 0.5 mV, where
        # the trims alone (the error slicer's residual copied into both speculative thresholds) leave up to
        # two trim steps
        m = synthetic_tt()
        rng = np.random.default_rng(5)
        worst = worst_trim = 0.0
        for k in range(40):
            e = float(rng.normal(0, 20e-3))
            u = {s: float(rng.normal(0, 17e-3)) for s in T.SLICERS}
            cs = self.cal(e, u, noise_v=1e-3, m=m, seed=k)
            self.assertEqual(cs.sat, (), "draw %d" % k)
            err = T.cal_errors(m, e, cs, slicer_v=u)
            r = err["res"]
            worst_trim = max(worst_trim, abs(r["er"] - r["ep"]), abs(r["er"] - r["op"]), abs(r["er"] + r["em"]),
                             abs(r["er"] + r["om"]))
            worst = max(worst, max(abs(v) for v in err["spec"].values()))
        self.assertLessEqual(worst, TH_LSB_TT + 0.5e-3)
        self.assertGreater(worst_trim, 2 * worst)

    def test_calibration_words(self):
        self.assertEqual(T.CalConfig().words, 2720)          # doc/logic.md: 85 windows of 16 + 16 words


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
        self.assertEqual(len(r.trace), 2 * (8192 + PAIR) + 2720)  # two steps, each first pair's words, the cal
        self.assertGreater(r.trace[-1].margin_mv, 0.0)

    def test_codes_are_what_the_cursors_ask(self):
        # sign-sign LMS sets h1 to h1's cursor, dLev to h0 and the h2 tap to h2, in codes, at the final CTLE;
        # h1 with the error slicer's threshold error q_er (doc/logic.md, "Threshold offsets": the adapted h1
        # carries -q_er, LSB h1 + q_er = the cursor; q_er is a code here, o_er -1 on the slicer's 50 % point)
        m, r = self.m, self.r
        h = pulse.cursors(m, r.codes.ctle, TAU_SYNTH)
        q_er = T.cal_errors(m, 0.0, r.cal)["q"]["er"] / m.th_lsb
        self.assertLessEqual(abs(r.final_mean["h1"] + q_er - h[1] / m.th_lsb), 1.0)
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

    def test_each_step_leaves_the_rounded_mean_of_its_last_words(self):
        # the sequencer's freeze: each adapt step's codes are the rounded means (half up) of the codes in force in
        # its last 2^avg_log2 words without loss of signal (the codes after the word before each: the trace's
        # row before), with avg_log2 8 here and sh_tap 3, whose dither leaves each step's last word off the mean;
        # CAL2's rows hold ADAPT1's means; the codes at the end are ADAPT2's
        n = 8
        r = T.train(self.m, TAU_SYNTH, cfg=AdaptConfig(avg_log2=n, sh_tap=3), seq=T.SeqConfig(adapt_len=2048))
        self.assertIsNone(r.failed)
        names = ("ctle", "h1", "dl", "h2")
        for step in ("adapt1", "adapt2"):
            idx = [i for i, row in enumerate(r.trace) if row.step == step]
            good, window = 0, []
            for i in idx:
                freeze = r.trace[i - 1].los if i != idx[0] else 1       # los after the word before; 1 at the start
                if not freeze and good >= 2048 - 2 ** n:
                    window.append([getattr(r.trace[i - 1], k) for k in names])
                good += 0 if freeze else 1
            self.assertEqual((good, len(window)), (2048, 2 ** n))
            means = [int(np.floor(sum(w[j] for w in window) / 2 ** n + 0.5)) for j in range(4)]
            self.assertEqual([r.steps[step][k] for k in names], means, step)
            self.assertEqual(r.steps[step]["last"], {k: getattr(r.trace[idx[-1]], k) for k in names})
            self.assertNotEqual([r.steps[step]["last"][k] for k in names], means, step)
        self.assertEqual({tuple(getattr(row, k) for k in names) for row in r.trace if row.step == "cal2"},
                         {tuple(r.steps["adapt1"][k] for k in names)})
        self.assertEqual([getattr(r.codes, k) for k in names], [r.steps["adapt2"][k] for k in names])
        # adapt_len below the window: no freeze; the codes at the end are the last word's
        r = T.train(self.m, TAU_SYNTH, cfg=AdaptConfig(avg_log2=10), seq=T.SeqConfig(adapt_len=512))
        self.assertEqual({k: getattr(r.codes, k) for k in names}, r.steps["adapt2"]["last"])
        self.assertEqual({k: getattr(r.codes, k) for k in names}, {k: getattr(r.trace[-1], k) for k in names})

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

    def test_dead_line_at_reset_codes_with_noise(self):
        # DR25: no signal, 1 mV of noise, each slicer's offset drawn at 30 mV sigma and calibrated: at the
        # reset codes (h1 0, h2 0) every data slicer sits within a code of the idle level and decides at random,
        # so the transitions alone would call most words live; los never falls and no code moves
        m = made_up([0.0])
        m.th_lsb = TH_LSB_TT
        m.po_v, m.trim_v = tt_tables()
        trans_live = words = 0
        for seed in range(1, 9):
            rng = np.random.default_rng([seed, 25])
            slicer_v = {s: float(v) for s, v in zip(T.SLICERS, 30e-3 * rng.standard_normal(5))}
            r = T.train(m, 0.0, noise_v=1e-3, seed=seed, slicer_v=slicer_v, seq=T.SeqConfig(to_adapt=600))
            self.assertIn("adapt1 time-out", r.failed)
            self.assertEqual(len(r.trace), 600)
            self.assertEqual({row.los for row in r.trace}, {1}, "seed %d" % seed)
            self.assertEqual({(row.ctle, row.h1, row.dl, row.h2) for row in r.trace}, {(8, 0, 40, 0)})
            lane = T.ModelLane(m, 0.0, 0.0, 1e-3, np.random.default_rng(seed), slicer_v=slicer_v)
            ad = Adapt(AdaptConfig())
            for _ in range(100):
                data, _ = lane.word(ad, r.cal)
                trans = bin(((data << 2) ^ data) & 0xFFFFFFFC).count("1")
                trans_live += trans >= 4
                words += 1
        self.assertGreater(trans_live, words // 2)          # the words the transition rule alone calls live


class SmallCursorTest(unittest.TestCase):
    """The pending's lanes with a small main cursor (DR25, adapt-lockup): live lines whose eye the reset codes
    leave closed. No word of an adapt step after its first detector pair is frozen by loss of signal, whether
    or not the eye then opens."""

    LANES = (("tt.lane", 0.13), ("ss_rlow.lane", 0.25), ("tt_pole2g2.lane", 1.0))

    def test_no_freeze_in_loss_of_signal(self):
        for name, k in self.LANES:
            m, tau, p, _ = logic_lane.read_lane(os.path.join(LANES, name))
            for c in m.pulses:
                m.pulses[c] = m.pulses[c] * k
            r = T.train(m, tau, noise_v=p["noise_v"])
            self.assertIsNone(r.failed, name)
            for step in ("adapt1", "adapt2"):
                rows = [row for row in r.trace if row.step == step]
                self.assertEqual(len(rows), 8192 + PAIR, "%s %s" % (name, step))
                frozen = [i for i, row in enumerate(rows) if row.los and i >= PAIR - 1]
                self.assertEqual(frozen, [], "%s x %g %s: %d words with los after the first pair"
                                 % (name, k, step, len(frozen)))


class Dr4Test(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.m = pulse.synthetic()
        cls.d = T.dr4(cls.m, TAU_SYNTH)
        cls.mt = synthetic_tt()
        cls.dt = T.dr4(cls.mt, TAU_SYNTH)

    def test_first_step_folds_the_offset_into_h1(self):
        for d in (self.d, self.dt):
            # +10 mV at the summer: h1 takes it (4 codes of 2.5 mV, within a code), the -h1 slicers lose about
            # twice it
            self.assertLessEqual(abs(d["h1_after_adapt1"] - d["h1_no_offset"] - 4), 1)
            self.assertLess(d["mh1_after_adapt1_mv"], d["mh1_no_offset_mv"] - 15.0)

    def test_second_calibration_recovers_the_margin(self):
        for d, m, step in ((self.d, self.m, T.CalConfig().trim_step_v * 1e3), (self.dt, self.mt, 6.8)):
            for s, res in d["residual_mv"].items():
                self.assertLess(abs(res), step, s)
            lsb = m.th_lsb * 1e3
            self.assertLessEqual(d["spec_error_max_mv"], lsb + 1e-9)
            # h1 back to the reference's: test_second_calibration_brings_h1_back, a listed miss
            # the -h1 margin back to the reference's within two codes: the remainder of the threshold offsets
            # (one code) and the adapted h1, which may end a code apart (where 10 mV took 20 mV of it)
            self.assertGreaterEqual(d["mh1_after_adapt2_mv"], d["mh1_no_offset_mv"] - 2 * lsb)
            self.assertIsNotNone(d["adapt_words"])
            self.assertLessEqual(d["adapt_words"], SPEC_WORDS)

    def test_second_calibration_brings_h1_back(self):
        # each is the code of one word, which dithers about its mean
        for d in (self.d, self.dt):
            self.assertLessEqual(abs(d["h1_after_adapt2"] - d["h1_no_offset"]), 1)

    def test_without_the_second_calibration_the_margin_stays_down(self):
        # must fail: offset_cal made a no-op (every code 0), the -h1 slicers keep the doubled offset
        with mock.patch.object(T, "offset_cal", lambda *a, **k: T.CalState()):
            r = T.train(self.m, TAU_SYNTH, offset_v=10e-3)
        f = T.dr4_figures(r)
        self.assertLess(f["mh1_after_adapt2_mv"], self.d["mh1_no_offset_mv"] - 15.0)


if __name__ == "__main__":
    unittest.main()
