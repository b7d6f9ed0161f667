"""Tests of model/logic_lane.py: the model's lane as a file for the logic bench (tb/lane_file.sv).

The writer and the reader hand back the very lane that model/train.py trains: the cursors, the tables, the LSBs and
the offsets as the same floats, so that train.py on the file reproduces a training on the Measured it came from,
word for word. The committed tt lane (tb/lanes/tt.lane) says that it is generated, by what and from which run, and
its expect lines are train.py's codes on it (same registers, seed 1), exactly: the logic bench's case model_lane
holds rx_logic's codes within their tolerance of these lines, so this test and that case together hold rx_logic
and train.py on the same lane. The Verilator build (about 80 CPU-s) belongs to the logic bench, which has it; the
rx_logic side is there, not here. Last, bench/lane.py's operating point at rx_logic's codes, its trims and its path
code included.
"""

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model import logic_lane as LL  # noqa: E402
from model import pulse  # noqa: E402
from model import train as T  # noqa: E402
from tables_tt import TH_LSB_TT, tt_tables  # noqa: E402

TT_LANE = os.path.join(ROOT, "tb", "lanes", "tt.lane")
TAU_SYNTH = 67e-12          # the synthetic pulse's best ideal-DFE phase (tests/test_train.py)


def synthetic_tt():
    m = pulse.synthetic()
    m.th_lsb = TH_LSB_TT
    m.po_v, m.trim_v = tt_tables()
    return m


class RoundTripTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.tmp.name, "x.lane")

    def tearDown(self):
        self.tmp.cleanup()

    def test_lane_comes_back_as_the_same_floats(self):
        m = synthetic_tt()
        sv = {"er": 1e-3, "ep": -2e-3, "em": 0.5e-3, "op": 0.0, "om": 3e-3}
        LL.write_lane(m, TAU_SYNTH, self.path, "a test", offset_v=4e-3, offset_cal1_v=-1e-3, noise_v=1.5e-3,
                      slicer_v=sv)
        m2, tau2, p, expect = LL.read_lane(self.path)
        self.assertEqual(expect, {})
        for c in range(16):
            a = pulse.cursors(m, c, TAU_SYNTH, T.N_PRE, T.N_POST)
            b = pulse.cursors(m2, c, tau2, T.N_PRE, T.N_POST)
            for k in a:
                self.assertAlmostEqual(a[k], b[k], delta=1e-15, msg="code %d cursor %d" % (c, k))
        self.assertEqual(m2.trim_v, m.trim_v)
        self.assertEqual(m2.po_v, m.po_v)
        self.assertEqual((m2.th_lsb, m2.h2_lsb), (m.th_lsb, m.h2_lsb))
        self.assertEqual((p["offset_v"], p["offset_cal1_v"], p["noise_v"]), (4e-3, -1e-3, 1.5e-3))
        self.assertEqual(p["slicer_v"], sv)
        self.assertEqual(p["latency_ui"], T.lane_latency_ui(m.ui))          # the lane's latency, train.py's
        # beyond n_post the lane has no cursor: the file's pulse is 0 there
        self.assertEqual(float(m2.p(0, (T.N_POST + 2) * m2.ui)), 0.0)

    def test_training_on_the_file_is_the_training_on_the_measured(self):
        # the same words, codes and calibration: the file holds the lane train.py took, to the last bit
        m = synthetic_tt()
        r = T.train(m, TAU_SYNTH)
        LL.write_lane(m, TAU_SYNTH, self.path, "a test", train=r)
        r2 = LL.train_on(self.path)
        self.assertEqual([x[:9] for x in r.trace], [x[:9] for x in r2.trace])
        self.assertEqual(r2.cal, r.cal)
        _, _, _, expect = LL.read_lane(self.path)
        self.assertEqual(expect["final"], [r.codes.ctle, r.codes.h1, r.codes.dl, r.codes.h2])
        self.assertEqual(expect["adapt_words"], r.adapt_words)

    def test_a_lane_without_its_tables_is_refused(self):
        LL.write_lane(synthetic_tt(), TAU_SYNTH, self.path, "a test")
        with open(self.path) as f:
            text = f.read()
        for key in ("trim_v", "latency_ui"):          # latency_ui: a lane file from before the lane's latency
            with open(self.path, "w") as f:
                f.write("\n".join(l for l in text.splitlines() if not l.startswith(key)) + "\n")
            with self.assertRaises(ValueError, msg=key):
                LL.read_lane(self.path)

    def test_codes_line_parsed(self):
        c = LL.parse_codes("x\nlane_codes: ctle=13 h1=-1 po=-2 m_h1=0.8662 ready=1\nRESULT PASS checks=3\n")
        self.assertEqual(c, {"ctle": 13, "h1": -1, "po": -2, "m_h1": 0.8662, "ready": 1})
        with self.assertRaises(RuntimeError):
            LL.parse_codes("RESULT PASS checks=3\n")


class LaneBenchTest(unittest.TestCase):
    """bench/lane.py takes rx_logic's codes (the case's lane_codes line) in place of model/train.py's."""

    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "bench"))
        import lane   # noqa: E402  (bench/lane.py)
        from model import lane_model
        self.lane = lane
        m = synthetic_tt()
        tr = T.TrainResult(codes=T.Codes(h1=3, dl=28, h2=-5, ctle=9, th_er=31), adapt_words=1, trace=[],
                           steps={}, final_mean={}, cal=T.CalState())
        self.res = lane_model.Result(measured=m, codes=tr.codes, tau=TAU_SYNTH, tau0=TAU_SYNTH, ctle0=9, train=tr,
                                     bathtub=None, timing_margin_ui=0.0, pd={}, budget={}, margin_dfe_off=0.0,
                                     tau_dfe_off=0.0, margin_dfe_off_tau=0.0)
        self.lc = dict(ctle=10, h1=2, dl=27, h2=-6, po=0, tr_er=0, tr_ep=0, tr_em=0, tr_op=0, tr_om=0, tho_er=-1,
                       tho_ep=-1, tho_em=0, tho_op=1, tho_om=0)

    def test_the_lane_runs_at_rx_logics_codes(self):
        op = self.lane.operating_point(self.lane.logic_result(self.res, self.lc))
        self.assertEqual((op["ctle_code"], op["h2_code"]), (10, -6))
        self.assertEqual(op["th_codes"], dict(th_ep=1, th_em=-2, th_op=3, th_om=-2, th_er=28))
        self.assertAlmostEqual(op["h1_mv"], 2 * TH_LSB_TT * 1e3)
        self.assertEqual(self.res.codes.ctle, 9)          # the model's own result is left as it was

    def test_rx_logics_trims_and_path_code_go_to_the_lane(self):
        lc = dict(self.lc, po=-3, tr_ep=2, tr_er=-1)
        op = self.lane.operating_point(self.lane.logic_result(self.res, lc))
        self.assertEqual(op["po"], -3)
        self.assertEqual(op["trims"], dict(ep=2, em=0, op=0, om=0, er=-1))
        _, trim = tt_tables()
        self.assertAlmostEqual(op["th_mv"]["th_ep"], (1 * TH_LSB_TT + trim[2]) * 1e3)
        self.assertAlmostEqual(op["th_mv"]["th_em"], (-2 * TH_LSB_TT + trim[0]) * 1e3)


class TtLaneTest(unittest.TestCase):
    """The committed tt lane."""

    def test_says_it_is_generated_by_what_and_from_which_run(self):
        with open(TT_LANE) as f:
            head = [next(f) for _ in range(2)]
        self.assertIn("GENERATED by model/logic_lane.py", head[0])
        self.assertIn("bench/model.py at corner tt", head[1])
        self.assertRegex(head[1], r"2026-\d\d-\d\d")

    def test_holds_the_tt_tables_measured_by_the_model_bench(self):
        m, _, p, _ = LL.read_lane(TT_LANE)
        po, tr = tt_tables()
        self.assertEqual(m.corner, "tt")
        self.assertAlmostEqual(m.th_lsb, TH_LSB_TT, delta=1e-7)
        self.assertLess(max(abs(m.trim_v[c] - tr[c]) for c in tr), 1e-7)     # the table's 4 digits of mV
        self.assertLess(max(abs(m.po_v[c] - po[c]) for c in po), 3e-6)       # its 3 to 4 digits
        self.assertEqual((p["offset_v"], p["offset_cal1_v"]), (0.0, 0.0))   # the lane's nominal devices
        self.assertEqual(set(p["slicer_v"].values()), {0.0})
        self.assertAlmostEqual(p["latency_ui"], T.lane_latency_ui(62.5e-12), places=12)

    def test_expect_lines_are_train_py_on_this_lane(self):
        _, _, _, expect = LL.read_lane(TT_LANE)
        self.assertTrue(expect, "the tt lane has no expect lines")
        r = LL.train_on(TT_LANE)
        c, cs = r.codes, r.cal
        self.assertEqual(expect["final"], [c.ctle, c.h1, c.dl, c.h2])
        np.testing.assert_allclose(expect["mean"], [r.final_mean[k] for k in ("ctle", "h1", "dl", "h2")],
                                   atol=5e-5)
        self.assertEqual(expect["cal"], [cs.po] + [cs.trim(s) for s in T.SLICERS] +
                         [cs.offset(s) for s in T.SLICERS])
        self.assertEqual(expect["adapt_words"], r.adapt_words)
        self.assertIsNone(r.failed)


if __name__ == "__main__":
    unittest.main()
