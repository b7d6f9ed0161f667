"""The offset bench's own pieces without ngspice (bench/offset.py): the searches, the codes' bits, the driver's
schedule and time steps on a made-up transient, the figures; and cases that must fail."""

import os
import sys
import tomllib
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import lane_sim as ls  # noqa: E402
import offset as OF  # noqa: E402


def run_search(search, trip):
    while True:
        v = search.next()
        if v is None:
            return search
        search.tell(v, v > trip)


class TestSearch(unittest.TestCase):
    def test_brackets_and_halves(self):
        for trip in (0.0123, -0.05, 0.3, -0.2, 0.0, 0.127):
            with self.subTest(trip=trip):
                s = run_search(OF.Search(4e-3, 0.128, 0.32), trip)
                self.assertLessEqual(s.hi - s.lo, 4e-3 * (1 + 1e-9))
                self.assertTrue(s.lo <= trip < s.hi)
                self.assertLessEqual(s.tests, 9)

    def test_a_known_end_starts_the_search(self):
        s = run_search(OF.Search(0.5e-3, 8e-3, 0.25, lo=0.0), 0.0173)
        self.assertTrue(s.lo <= 0.0173 < s.hi)
        self.assertLessEqual(s.hi - s.lo, 0.5e-3 * (1 + 1e-9))
        s = run_search(OF.Search(0.5e-3, 3.8e-3, 0.25, hi=0.0), -0.0012)
        self.assertTrue(s.lo <= -0.0012 < s.hi <= 0.0)

    def test_no_bracket_fails(self):
        # must fail: a slicer that decides 0 up to the limit
        with self.assertRaises(ls.BenchError):
            run_search(OF.Search(4e-3, 0.128, 0.32), 0.5)
        with self.assertRaises(ls.BenchError):
            run_search(OF.Search(4e-3, 0.128, 0.32), -0.5)

    def test_non_monotonic_decisions_fail(self):
        # must fail: a decision of 1 below a decision of 0
        s = OF.Search(1e-3, 8e-3, 0.25)
        s.tell(0.008, False)
        with self.assertRaises(ls.BenchError):
            s.tell(0.004, True)

    def test_an_unbracketed_trip_is_not_made_up(self):
        with self.assertRaises(ls.BenchError):
            OF.Search(1e-3, 8e-3, 0.25, lo=0.0).trip()


class TestCodes(unittest.TestCase):
    def test_trim_is_sign_and_magnitude(self):
        vdd = 0.7
        ch = OF.state_changes({"ep": (-5, 0, 0.0)}, vdd)
        self.assertEqual([ch["vt%d_ep" % k] for k in range(6)], [vdd, 0, vdd, 0, 0, vdd])
        ch = OF.state_changes({"ep": (31, 0, 0.0)}, vdd)
        self.assertEqual([ch["vt%d_ep" % k] for k in range(6)], [vdd] * 5 + [0])
        ch = OF.state_changes({"ep": (0, 0, 0.0)}, vdd)
        self.assertEqual([ch["vt%d_ep" % k] for k in range(6)], [0] * 6)

    def test_threshold_is_twos_complement(self):
        vdd = 0.7
        ch = OF.state_changes({"er": (0, -1, 0.0)}, vdd)
        self.assertEqual([ch["vb%d_er" % k] for k in range(8)], [vdd] * 8)
        ch = OF.state_changes({"er": (0, 5, 0.0)}, vdd)
        self.assertEqual([ch["vb%d_er" % k] for k in range(8)], [vdd, 0, vdd, 0, 0, 0, 0, 0])
        ch = OF.state_changes({"er": (0, -127, 0.0)}, vdd)
        self.assertEqual([ch["vb%d_er" % k] for k in range(8)], [vdd, 0, 0, 0, 0, 0, 0, vdd])

    def test_codes_out_of_range_fail(self):
        with self.assertRaises(ls.BenchError):
            OF.state_changes({"er": (32, 0, 0.0)}, 0.7)
        with self.assertRaises(ls.BenchError):
            OF.state_changes({"er": (0, -128, 0.0)}, 0.7)
        with self.assertRaises(ls.BenchError):
            OF.path_changes(64, 0.7)

    def test_path_code(self):
        ch = OF.path_changes(-33, 0.7)
        self.assertEqual([ch["vo%d" % k] for k in range(7)], [0.7, 0, 0, 0, 0, 0.7, 0.7])

    def test_a_latch_between_levels_is_no_decision(self):
        self.assertTrue(OF.decision({"q_er": 0.70}, "er", 0.7))
        self.assertFalse(OF.decision({"q_er": 0.01}, "er", 0.7))
        with self.assertRaises(ls.BenchError):       # must fail: q near mid-swing
            OF.decision({"q_er": 0.36}, "er", 0.7)


class TestDraws(unittest.TestCase):
    TEXT = ".subckt cell a b\nN1 a b 0 0 nmos_slvt nfin=1 $ one\nR1 a b 1k\nN2 b a 0 0 pmos_slvt nfin=2\n.ends cell"

    def test_each_transistor_gets_its_draw(self):
        out = OF.drawn_copy(self.TEXT, "cell", "x", [1e-3, -2e-3])
        self.assertIn(".subckt cell_x a b", out)
        self.assertIn("nfin=1 delvtrand=1.000000e-03 $ one", out)
        self.assertIn("nfin=2 delvtrand=-2.000000e-03", out)
        self.assertIn("R1 a b 1k\n", out)

    def test_a_draw_count_mismatch_fails(self):
        with self.assertRaises(ls.BenchError):
            OF.drawn_copy(self.TEXT, "cell", "x", [1e-3])

    def test_the_first_instances_keep_the_first_forms_order(self):
        # a seed draws the same path and slicers as the bench's first form (the private runs' seeds)
        first = ([("bias", "b"), ("rx_term", "t"), ("ctle_stage", "c1"), ("ctle_stage", "c2"), ("summer", "s")] +
                 [(c, s) for s in OF.SLICERS for c in ("strongarm", "sr_latch")])
        self.assertEqual(OF.INSTANCES[:15], first)
        self.assertEqual(OF.INSTANCES[15:], [("tdac", s) for s in OF.SLICERS])

    def test_thirty_seeds_named(self):
        self.assertGreaterEqual(OF.N_DRAWS, 30)
        self.assertEqual(OF.SEED0, 1001)


class FakeNg:
    def __init__(self):
        self.commands = []

    def command(self, c):
        self.commands.append(c)


class TestDriver(unittest.TestCase):
    """The driver on a made-up transient: points every step it allows, a latch that decides at once."""

    def simulate(self, program, decide, t_end=2e-6):
        ng = FakeNg()
        dc = {**{"vt%d_er" % k: 0.0 for k in range(6)}, **{"vb%d_er" % k: 0.0 for k in range(8)}, "vv_er": 0.0}
        drv = OF.Driver(ng, dc, 0.7, program)
        t, steps, log = 0.0, [], []
        drv.point(t, {"q_er": 0.0})
        while not drv.done and t < t_end:
            d = drv.step(t, 1e-9)
            steps.append((t, d))
            t += d
            ck = drv.src["vck"](t)
            q = 0.7 if decide(t, drv) else 0.0
            drv.point(t, {"q_er": q, "vck": ck})
        return drv, ng, steps

    def test_sar_tests_stand_the_logic_wait_and_strobes_get_small_steps(self):
        wait = 30.5e-9
        got = []

        def prog():
            for code in (0, 16, -8, 3):
                vals = yield OF.Test(OF.state_changes({"er": (code, 0, 0.0)}, 0.7), wait)
                got.append(vals["q_er"])
            return "ok"
        drv, ng, steps = self.simulate(prog(), lambda t, d: False)
        self.assertTrue(drv.done)
        self.assertEqual(drv.result, "ok")
        self.assertEqual(drv.n_strobes, 4)
        # each strobe rises wait after its code change
        ck = drv.src["vck"]
        rises = [ck.t[i] for i in range(1, len(ck.t) - 1, 4)]
        alters = [c for c in ng.commands if c.startswith("alter vt")]
        self.assertGreater(len(alters), 0)
        self.assertEqual(len(rises), 4)
        for r in rises[1:]:
            # a change lands exactly on its time: find the point before the rise by wait
            self.assertTrue(any(abs((r - wait) - t) < 1e-15 for t, _ in steps), "no change point %g s before %g" % (wait, r))
        # inside each decision window the step is at most the profile's
        for r in rises:
            inside = [d for t, d in steps if r + 6e-12 <= t < r + 30e-12]
            self.assertTrue(inside and max(inside) <= 1.0e-12 + 1e-18)
        # no step crosses a strobe's start
        for r in rises:
            self.assertFalse(any(t < r - 2e-12 - 1e-16 and t + d > r - 2e-12 + 1e-16 for t, d in steps))

    def test_changes_are_altered_once_and_only_when_they_change(self):
        def prog():
            yield OF.Test(OF.state_changes({"er": (5, 0, 0.0)}, 0.7), 1e-9)
            yield OF.Test(OF.state_changes({"er": (5, 0, 1e-3)}, 0.7), 1e-9)
            return None
        drv, ng, steps = self.simulate(prog(), lambda t, d: False)
        self.assertEqual(sorted(c for c in ng.commands), sorted(["alter vt0_er dc=0.7", "alter vt2_er dc=0.7",
                                                                 "alter vv_er dc=0.001"]))

    def test_an_unsettled_latch_is_read_again_after_the_precharge(self):
        def prog():
            vals = yield OF.Test(OF.state_changes({"er": (0, 0, 0.0)}, 0.7), 1e-9)
            return vals["q_er"]
        ng = FakeNg()
        dc = {**{"vt%d_er" % k: 0.0 for k in range(6)}, **{"vb%d_er" % k: 0.0 for k in range(8)}, "vv_er": 0.0}
        drv = OF.Driver(ng, dc, 0.7, prog())
        drv.point(0.0, {"q_er": 0.0})
        t = 0.0
        while not drv.done:
            t += drv.step(t, 1e-9)
            late = drv.n_postponed > 0
            drv.point(t, {"q_er": 0.70 if late else 0.35})
        self.assertEqual(drv.n_postponed, 1)
        self.assertEqual(drv.result, 0.70)

    def test_an_unknown_source_fails(self):
        def prog():
            yield OF.Test({"vx_nowhere": 1.0}, 1e-9)
        with self.assertRaises(ls.BenchError):
            self.simulate(prog(), lambda t, d: False)


class TestFigures(unittest.TestCase):
    def result(self, seed, r, e):
        cal = {s: {"r": r[k], "e": e[k], "trim": 0, "tho": 0, "trim_sat": False, "tho_sat": False}
               for k, s in enumerate(OF.SLICERS)}
        return {"seed": seed, "diff0": 0.01 * seed % 0.03, "trips": {s: 0.001 * k for k, s in enumerate(OF.SLICERS)},
                "po": 0, "po_sat": False, "cal": cal}

    def test_threshold_error_is_the_reviews(self):
        # e_er = -1, e_ep = +1, e_em = +0.5, e_op = -1, e_om = 2 (mV): |ep - er| = 2, |em + er| = 0.5,
        # |op - er| = 0, |om + er| = 1 -> 2 mV
        cal = {s: {"e": v * 1e-3} for s, v in zip(OF.SLICERS, (-1, 1, 0.5, -1, 2))}
        self.assertAlmostEqual(OF.threshold_error(cal), 2e-3)

    def test_trimmed_is_the_worst_residual_of_every_draw(self):
        rs = [self.result(1001, [1e-3, -2e-3, 0, 0, 0], [0] * 5),
              self.result(1002, [0, 0, 0, -9.6e-3, 3e-3], [0] * 5)]
        f = OF.figures_of(rs)
        self.assertAlmostEqual(f["trimmed_mv"], 9.6)
        self.assertEqual(f["worst_seed"], 1002)
        self.assertEqual(f["worst_slicer"], 4)


class TestRegistration(unittest.TestCase):
    def test_the_bench_and_its_rows(self):
        with open(os.path.join(ROOT, "signoff", "akitap.toml"), "rb") as f:
            cfg = tomllib.load(f)
        bench = [b for b in cfg["bench"] if b["name"] == "offset"]
        self.assertEqual(len(bench), 1)
        self.assertIn("bench/offset.py", bench[0]["command"])
        for cell in ("strongarm", "sr_latch", "tdac", "summer", "ctle_stage", "rx_term", "bias", "clk_buf"):
            self.assertIn(cell, bench[0]["cell"])
        rows = {r["name"]: r for r in cfg.get("spec", [])}
        self.assertEqual(rows["threshold_error"]["figure"], "offset.threshold_error_mv")
        self.assertEqual(rows["threshold_error"]["max"], 5)
        self.assertNotIn("corners", rows["threshold_error"])


if __name__ == "__main__":
    unittest.main()
