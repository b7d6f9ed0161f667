"""bench/trim.py (DR28): the tests it schedules, how a pair finds a trip, the model's table's guesses, and the
figures it prints; its registration in signoff/akitap.toml. No simulation: the pairs read a made-up D."""
import math
import os
import re
import sys
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import lane_sim as ls  # noqa: E402
import trim  # noqa: E402

P = 125e-12


def d_of(v, trip, slope=40.0, sat=0.6):
    """A made-up D at t*: linear about the trip, saturating at +-sat."""
    return sat * math.tanh(slope * (v - trip) / sat)


def solve(it, trip, slope=40.0, rounds=None):
    """Run one item's pairs against d_of until it finds its trip; returns the pairs it took."""
    n = 0
    while it.trip is None:
        it.tell(d_of(it.g - it.d, trip, slope), d_of(it.g + it.d, trip, slope))
        n += 1
        if rounds is not None and n > rounds:
            break
    return n


class Schedule(unittest.TestCase):

    def test_bits_are_sign_and_magnitude(self):
        self.assertEqual(trim.trim_bits(0), [0, 0, 0, 0, 0, 0])
        self.assertEqual(trim.trim_bits(5), [1, 0, 1, 0, 0, 0])
        self.assertEqual(trim.trim_bits(-31), [1, 1, 1, 1, 1, 1])
        with self.assertRaises(ls.BenchError):
            trim.trim_bits(32)

    def test_codes_step_every_bit_on_each_side(self):
        for c in trim.CODES:
            if c:
                p = trim.PARENT[c]
                self.assertEqual(abs(c), 2 * abs(p) + 1, c)         # one bit more than its parent
                self.assertTrue(p == 0 or (p > 0) == (c > 0), c)
        self.assertEqual(sorted(abs(c) for c in trim.CODES if c > 0), [1, 3, 7, 15, 31])
        self.assertEqual(sorted(-c for c in trim.CODES if c < 0), [1, 3, 7, 15, 31])

    def test_histories_and_the_test_cycle(self):
        p = trim.Plan(P)
        p.add("a", "h0", 7, 0.0, 0.021, 0.020)
        p.add("b", "h1", 7, 0.0, 0.019, 0.020)
        self.assertEqual(len(p.cyc), 2 * (trim.HIST + 1))
        k = dict(p.tests)
        hist0 = [c[3] for c in p.cyc[:trim.HIST]]
        self.assertEqual(hist0, [0.020 - trim.A_HIST] * trim.HIST)      # 16 cycles that decide 0
        self.assertEqual(p.cyc[k["a"]][3], 0.021)
        self.assertEqual([c[3] for c in p.cyc[k["a"] + 1:k["b"]]], [0.020 + trim.A_HIST] * trim.HIST)
        self.assertTrue(all(c[1] == 7 for c in p.cyc))
        # the clock runs: no cycle more than one period after the one before, but the first's wait
        gaps = [b[0] - a[0] for a, b in zip(p.cyc, p.cyc[1:])]
        self.assertTrue(all(abs(g - P) < 1e-15 for g in gaps), gaps)

    def test_single_waits_with_the_clock_low(self):
        p = trim.Plan(P)
        p.add("a", "h0", 0, 0.0, 0.0, 0.0)
        p.add("s", "single", 0, 0.0, 0.001, 0.0)
        k = dict(p.tests)["s"]
        self.assertAlmostEqual(p.cyc[k][0] - p.cyc[k - 1][0], P + trim.PAUSE, delta=1e-15)

    def test_code_changes_in_the_precharge(self):
        p = trim.Plan(P)
        p.add("a", "run", 3, 0.0, 0.01, 0.01)
        p.add("b", "run", -5, 0.0, -0.01, -0.01)
        lines, changes = trim.sources(p, 0.7, 0.5)
        self.assertEqual(len(changes), 1)
        k = dict(p.tests)["a"]
        self.assertAlmostEqual(changes[0], p.cyc[k][0] + trim.CHANGE_AT, delta=1e-15)
        # the change lies after the strobe's fall and before the next cycle's rise
        self.assertGreater(changes[0], p.cyc[k][0] + P / 2 + trim.CK_EDGE / 2)
        self.assertLess(changes[0] + trim.CK_EDGE, p.cyc[k + 1][0] - trim.CK_EDGE / 2)
        t5 = [l for l in lines if l.startswith("Vt5 ")][0]
        self.assertIn("0.7", t5)                                       # the sign bit rises for -5

    def test_next_keeps_the_code(self):
        p = trim.Plan(P)
        p.add("a", "clocked", 3, 0.0, 0.01, 0.01)
        p.add("b", "next", 3, 0.0, 0.012, 0.01)
        self.assertEqual(len(p.cyc), 3)                                 # one cycle that decides 0, two tests
        with self.assertRaises(ls.BenchError):
            p.add("c", "next", 4, 0.0, 0.012, 0.01)

    def test_circuit_loads(self):
        class C:
            name, header, vdd = "tt", "/nonexistent/header.spice", 0.7
        p = trim.Plan(P)
        p.add("a", "single", 0, 0.0, 0.0, 0.0)
        text, _, _ = trim.circuit(C, "* cells\n", 0.51, p, latch=False)
        self.assertIn("Clp outp 0", text)
        self.assertNotIn("Xsr ", text)
        self.assertIn("Cx clk 0", text)
        text, _, _ = trim.circuit(C, "* cells\n", 0.51, p, latch=True)
        self.assertIn("Xsr outn outp q qb vdd 0 sr_latch", text)
        self.assertIn("Vcm cm 0 0.51", text)


class Steps(unittest.TestCase):

    def test_windows_and_pauses(self):
        p = trim.Plan(P)
        p.add("a", "h0", 0, 0.0, 0.0, 0.0)
        p.add("s", "single", 0, 0.0, 0.0, 0.0)
        _, changes = trim.sources(p, 0.7, 0.5)
        st = trim.Stepper(p, changes, 1.0)
        tm = p.cyc[dict(p.tests)["a"]][0]
        self.assertEqual(st(tm + 10e-12, 1e-11), trim.WIN_STROBE[2])              # in a strobe's window
        self.assertEqual(st(p.cyc[3][0] + 20e-12, 1e-11), trim.WIN_RISE[0][2])     # a history cycle's decision
        self.assertEqual(st(p.cyc[3][0] + 48e-12, 1e-11), trim.STEP_MAX)           # its evaluation after it
        self.assertAlmostEqual(st(p.cyc[3][0] + 41e-12, 1e-11), trim.GROW0 + trim.GROW * 1e-12, delta=1e-16)
        self.assertEqual(st(tm + 400e-12, 1e-9), trim.STEP_PAUSE)                  # the clock low, wait
        self.assertLessEqual(st(tm + 0.2e-12 + trim.WIN_STROBE[1], 1e-9), trim.STEP_PAUSE)
        # never across a window's start
        ts = p.cyc[dict(p.tests)["s"]][0] + trim.WIN_STROBE[0]
        self.assertAlmostEqual(st(ts - 3e-12, 1e-9), 3e-12, delta=1e-16)
        self.assertEqual(trim.Stepper(p, changes, 0.5)(tm + 10e-12, 1e-11), trim.WIN_STROBE[2] / 2)


class Pairs(unittest.TestCase):

    def test_finds_the_trip_from_a_near_guess(self):
        it = trim.Item("h0", 3, 0.0)
        it.g = 0.0105
        self.assertLessEqual(solve(it, 0.010), 2)
        self.assertAlmostEqual(it.trip, 0.010, delta=2e-6)

    def test_finds_the_trip_from_a_far_guess(self):
        for trip in (0.0, 0.035, -0.08):
            it = trim.Item("single", 31, 0.0)
            it.g = 0.124
            solve(it, trip)
            self.assertAlmostEqual(it.trip, trip, delta=2e-6)

    def test_no_trip_within_the_rounds_fails(self):
        it = trim.Item("h0", 31, 0.0)
        it.g = 0.0
        with self.assertRaises(ls.BenchError):
            while it.trip is None:
                it.tell(-0.6, -0.6)                  # D never rises: the input never reaches the trip

    def test_a_decision_that_is_not_monotonic_fails_but_a_run_only_guesses(self):
        it = trim.Item("h1", 1, 0.0)
        it.g = 0.0
        it.tell(0.5, 0.6)                            # > 0 at -1 mV
        it.g = 0.005
        with self.assertRaises(ls.BenchError):
            it.tell(-0.6, -0.5)                      # < 0 above it
        run = trim.Item("run", 1, 0.0)
        run.g = 0.0
        run.tell(0.5, 0.6)
        run.g = 0.005
        run.tell(-0.6, -0.5)
        self.assertIsNotNone(run.trip)

    def test_table_takes_a_pair_only_after_a_zero(self):
        it = trim.Item("clocked", 5, 0.0)
        it.accept = trim.TABLE_ACCEPT
        it.g = 0.010
        it.tell(0.02, 0.06)                          # linear, the first test decided 1: test again
        self.assertIsNone(it.trip)
        solve(it, 0.0095)
        self.assertAlmostEqual(it.trip, 0.0095, delta=2e-5)          # taken up to 2 mV from its guess

    def test_table_second_test_after_a_one_bounds_nothing(self):
        it = trim.Item("clocked", 30, 0.0)
        it.accept = trim.TABLE_ACCEPT
        it.g = 0.1172
        it.tell(0.05, -0.1)                          # 1 at 116.2 mV, then 0 at 118.2 mV after that 1 (ss, wires x2)
        self.assertAlmostEqual(it.hi, 0.1162, places=12)
        self.assertIsNone(it.lo)                     # the second does not bound the trip
        h0 = trim.Item("h0", 30, 0.0)
        h0.g = 0.1172
        with self.assertRaises(ls.BenchError):       # where each test has its own history it is a contradiction
            h0.tell(0.05, -0.1)

    def test_tstar(self):
        da = [-0.001 * (i + 1) ** 2 for i in range(len(trim.T_CAND))]
        db = [-x for x in da]
        self.assertEqual(trim.pick_tstar(da, db), trim.T_CAND[5])      # 36 mV at the sixth, 49 mV at the seventh
        with self.assertRaises(ls.BenchError):
            trim.pick_tstar([-0.05] * len(da), [0.05] * len(da))


class TableGuesses(unittest.TestCase):

    def test_every_code_guessed_from_codes_found_before(self):
        t = trim.Table()
        true = {c: 0.0007 + 0.0036 * c + 0.0004 * math.sin(c) for c in range(-31, 32)}
        rounds = 0
        while True:
            todo = t.pending()
            if not todo:
                break
            rounds += 1
            for it in todo:
                self.assertLess(abs(it.g - true[it.code]), 0.012, it.code)
                it.trip = true[it.code]
        self.assertEqual(sorted(t.table()), list(range(-31, 32)))
        self.assertEqual(t.table(), true)
        self.assertLessEqual(rounds, 7)
        self.assertEqual(trim.Table.TSTAR_KINDS, ("clocked", "next"))


class Figures(unittest.TestCase):

    def found(self):
        s = trim.Search()
        for (kind, c, h, latch), it in s.items.items():
            shift = 0.0035 * c * (1.02 if kind != "single" else 1.0) * (1.05 if h > 0 and c > 0 else 1.0)
            mem = 0.0001 if kind == "h1" else 0.0
            it.trip = h + shift + mem + (0.0007 if latch and kind == "h1" else 0.0)
        return s

    def test_names_and_values(self):
        f = {n: v for n, v, _ in trim.figures(self.found())}
        self.assertAlmostEqual(f["memory_mv"], 0.1, places=9)
        self.assertAlmostEqual(f["clock_gain_pct_31"], 2.0, places=6)
        self.assertAlmostEqual(f["thgain_pct_31_p"], 5.0, places=6)
        self.assertAlmostEqual(f["latch_memory_mv"], 0.8, places=9)
        for c in trim.CODES:
            for k in ("single_mv_", "h0_mv_", "h1_mv_", "memory_mv_"):
                self.assertIn(k + trim.name(c), f)
        self.assertEqual(f["thr_mv"], trim.THR_MV)

    def test_a_missing_trip_has_no_figure(self):
        s = self.found()
        s.get("h1", 15).trip = None
        with self.assertRaises(ls.BenchError):
            trim.figures(s)

    def test_printed_figures_parse(self):
        text = "\n".join(("%s = " + fmt) % (n, v) for n, v, fmt in trim.figures(self.found()))
        parsed = ls.figures(text)
        self.assertEqual(len(parsed), len(trim.figures(self.found())))
        self.assertIn("memory_mv", parsed)


class Registration(unittest.TestCase):

    def test_bench_row_and_cells(self):
        with open(os.path.join(ROOT, "signoff", "akitap.toml"), "rb") as f:
            cfg = tomllib.load(f)
        bench = [b for b in cfg["bench"] if b["name"] == "trim"]
        self.assertEqual(len(bench), 1)
        self.assertIn("bench/trim.py", bench[0]["command"])
        self.assertEqual(sorted(bench[0]["cell"]), sorted(trim.CELLS))
        row = [s for s in cfg["spec"] if s["name"] == "trim_memory_mv"]
        self.assertEqual(len(row), 1)
        self.assertEqual(row[0]["figure"], "trim.memory_mv")
        self.assertEqual(row[0]["max"], 0.5)
        self.assertNotIn("corners", row[0])                              # every corner

    def test_bench_prints_cpu(self):
        with open(os.path.join(ROOT, "bench", "trim.py")) as f:
            self.assertRegex(f.read(), re.compile(r'print\("cpu_s = %\.1f" % ls\.cpu_seconds\(\)\)'))


if __name__ == "__main__":
    unittest.main()
