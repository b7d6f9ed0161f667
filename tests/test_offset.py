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

    def test_a_guess_finds_the_same_trip_in_fewer_tests(self):
        # the bisection inside the guess tests the same 4 mV grid as the search from its ends
        for trip in (0.0123, -0.05, 0.0, 0.127, -0.1269, 0.2, -0.3):
            with self.subTest(trip=trip):
                a = run_search(OF.Search(4e-3, 0.128, 0.32), trip)
                b = run_search(OF.Search(4e-3, 0.128, 0.32, guess=(-0.128, 0.128)), trip)
                self.assertAlmostEqual(a.trip(), b.trip(), places=12)
                if abs(trip) < 0.124:
                    self.assertEqual(b.tests, 6)
                    self.assertEqual(a.tests, 8)
        for trip in (0.0033, 0.0081, 0.0159, 0.0161, 0.03):
            with self.subTest(trip=trip):
                a = run_search(OF.Search(0.5e-3, 8e-3, 0.25, lo=0.0), trip)
                b = run_search(OF.Search(0.5e-3, 8e-3, 0.25, lo=0.0, guess=(0.0, 0.016)), trip)
                self.assertAlmostEqual(a.trip(), b.trip(), places=12)

    def test_a_guess_never_makes_a_trip_from_an_untested_end(self):
        # must fail: a trip beyond the limit, though the bisection inside the guess closed on its end
        with self.assertRaises(ls.BenchError):
            run_search(OF.Search(4e-3, 0.128, 0.32, guess=(-0.128, 0.128)), 0.5)
        s = OF.Search(4e-3, 0.128, 0.32, guess=(-0.128, 0.128))
        for v in (0.0, 0.064, 0.096, 0.112, 0.120, 0.124):
            self.assertAlmostEqual(s.next(), v)
            s.tell(v, False)
        self.assertAlmostEqual(s.next(), 0.128)     # the end itself, before any trip
        with self.assertRaises(ls.BenchError):
            s.trip()
        s = OF.Search(4e-3, 0.128, 0.32, guess=(-0.128, 0.128))
        s.tell(-0.128, True)                          # decides 1 at the lower end: out from there
        self.assertAlmostEqual(s.next(), -0.32)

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

    def test_change_windows_by_source(self):
        self.assertEqual(OF.change_kind("vo3"), "path")
        self.assertEqual(OF.change_kind("vv_er"), "vt")
        self.assertEqual(OF.change_kind("vt2_er"), "code")
        self.assertEqual(OF.change_kind("vb7_er"), "thr")
        self.assertEqual(OF.change_kind("vlb0p_er"), "level")
        self.assertEqual(OF.change_kind("vblnb7_er"), "level")

    def test_the_operating_point_as_a_starting_guess(self):
        written = ("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n.ic v(vdd) = 0.7\n"
                   ".ic v(xsa_er.tl) = 0.21\n.ic v(q_er) = 0\n.ic v(n.xsr_er.nds#t) = 0.1\n")
        deck = "t\nVdd vdd 0 0.7\n.ic v(q_er)=0 v(qb_er)=0.7\n.end\n"
        self.assertEqual(OF.nodeset_lines(written, deck), ".nodeset v(vdd)=0.7\n.nodeset v(xsa_er.tl)=0.21")
        # must fail: a state written at another time than the operating point's
        with self.assertRaises(ls.BenchError):
            OF.nodeset_lines(written.replace("time: 0", "time: 1.06e-07"), deck)
        self.assertEqual(OF.circuit_key("t\nVcp_er cmp_er 0 dc 0.51\nR1 a b 1k\n"),
                         OF.circuit_key("t\nVcp_er cmp_er 0 dc 0.49\nR1 a b 2k\n"))

    def test_an_unknown_source_fails(self):
        def prog():
            yield OF.Test({"vx_nowhere": 1.0}, 1e-9)
        with self.assertRaises(ls.BenchError):
            self.simulate(prog(), lambda t, d: False)


def cell_text(cell):
    """A cell's subcircuit from spice/ (as read_cells takes it from the run's netlist)."""
    import re
    with open(os.path.join(ROOT, "spice", cell + ".sp")) as f:
        body = f.read()
    return re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*$" % cell, body, re.M | re.S | re.I).group(0)


def drawn(cell, seed=7):
    text = cell_text(cell)
    n = len(OF.transistor_lines(text))
    return OF.drawn_copy(text, cell, "er", np.random.default_rng(seed).normal(0.0, 8e-3, n))


def trim_bits(code):
    bits = {"t%d" % k: (abs(code) >> k) & 1 for k in range(5)}
    bits["t5"] = 1 if code < 0 else 0
    return bits


class TestReduce(unittest.TestCase):
    """The slicers' static logic as levels (bench/offset.py, reduce_strongarm, reduce_tdac)."""

    def test_the_decode_is_a_nand_per_bit_and_side(self):
        st = OF.reduce_strongarm(drawn("strongarm"))
        self.assertEqual(sorted(st.inputs), ["t%d" % k for k in range(6)])
        self.assertEqual(sorted(st.outputs), sorted("b%d%s" % (k, side) for k in range(5) for side in "pn"))
        for code in range(-31, 32):
            lv = st.levels(trim_bits(code))
            for k in range(5):
                on = (abs(code) >> k) & 1
                self.assertEqual(lv["b%dp" % k], 0 if on and code >= 0 else 1, (code, k))
                self.assertEqual(lv["b%dn" % k], 0 if on and code < 0 else 1, (code, k))

    def test_the_reduced_strongarm_keeps_every_other_transistor_and_its_draw(self):
        text = drawn("strongarm")
        st = OF.reduce_strongarm(text)
        red = st.text()
        full = [l for l in text.splitlines() if l.startswith("N")]
        kept = [l for l in full if not OF.DECODE_NAMES.match(l.split()[0])]
        self.assertEqual(len(full) - len(kept), 42)
        self.assertEqual([l for l in red.splitlines() if l.startswith("N")], kept)
        self.assertTrue(all("delvtrand=" in l for l in kept))
        head = red.splitlines()[0].split()
        self.assertNotIn("t0", head)
        self.assertIn("b4n", head)
        self.assertNotIn("Cw_t5b", red)
        self.assertIn("Cw_b0p", red)

    def test_the_tdac_drivers_are_inverters(self):
        st, pair = OF.reduce_tdac(drawn("tdac"))
        self.assertEqual(len(st.logic), 32)
        self.assertEqual(sorted(pair), sorted(["nb%d" % k for k in range(8)] + ["pb%d" % k for k in range(8)]))
        for n, (up, dn) in pair.items():
            self.assertTrue(up.pmos and not dn.pmos)
        for code in (-127, -5, -1, 0, 1, 77, 127):
            bits = {"b%d" % k: ((code & 0xFF) >> k) & 1 for k in range(8)}
            lv = st.levels(bits)
            for k in range(8):
                self.assertEqual(lv["pb%d" % k], bits["b%d" % k])
                self.assertEqual(lv["nb%d" % k], 1 - bits["b%d" % k])
        self.assertEqual(st.ports, ["thp", "thn", "vdd", "vss"])

    def test_missing_names_fail(self):
        # must fail: a strongarm whose decode is not named No*/Nis* (the bench would not know what it takes out)
        text = drawn("strongarm").replace("\nNo", "\nNx").replace("\nNis", "\nNjs")
        with self.assertRaises(ls.BenchError):
            OF.reduce_strongarm(text)
        text = drawn("tdac").replace("\nNnp", "\nNqq").replace("\nNnn", "\nNqr")
        with self.assertRaises(ls.BenchError):
            OF.reduce_tdac(text)

    def test_a_decode_output_with_a_dc_load_fails(self):
        # must fail: a decode output that drives more than gates would carry its draws into a level
        text = drawn("strongarm").replace("\n.ends", "\nRleak b0p vss 1meg\n.ends")
        with self.assertRaises(ls.BenchError):
            OF.reduce_strongarm(text)

    def test_a_stacked_driver_fails(self):
        # must fail: a driver that is not one inverter's output
        text = drawn("tdac").replace("Nnn0 nb0 b0 vss vss", "Nnn0 nb0 b0 xs vss").replace(
            "\n.ends", "\nNxs xs b0 vss vss nmos_slvt nfin=1\n.ends")
        with self.assertRaises(ls.BenchError):
            OF.reduce_tdac(text)

    def test_a_fight_fails(self):
        a = OF.Element(1, "Nup x g vdd vdd pmos_slvt nfin=1")
        b = OF.Element(2, "Ndn x h vss vss nmos_slvt nfin=1")
        self.assertEqual(OF.switch_levels([a, b], {"g": 0, "h": 0}), {"x": 1})
        with self.assertRaises(ls.BenchError):
            OF.switch_levels([a, b], {"g": 0, "h": 1})

    def reduced(self):
        sa = OF.reduce_strongarm(drawn("strongarm"))
        td, pair = OF.reduce_tdac(drawn("tdac"))
        gon = {("er", d.name): 1e-4 * (2 if d.pmos else 3) for p in pair.values() for d in p}
        return OF.Reduced("er", sa, td, pair, gon, 0.7)

    def test_the_reduced_sources_follow_the_bits(self):
        r = self.reduced()
        dc = OF.state_changes({"er": (-5, 3, 0.0)}, 0.7)
        out = r.sources(dc)
        self.assertEqual(out["vlb0n_er"], 0.0)      # t0 and t5: bit 0 on at xn
        self.assertEqual(out["vlb2n_er"], 0.0)
        self.assertEqual(out["vlb1n_er"], 0.7)
        self.assertTrue(all(out["vlb%dp_er" % k] == 0.7 for k in range(5)))
        self.assertEqual([out["vblpb%d_er" % k] for k in range(8)], [0.7, 0.7] + [0.0] * 6)
        self.assertEqual([out["vblnb%d_er" % k] for k in range(8)], [0.0, 0.0] + [0.7] * 6)
        self.assertIn("Bdrv_nb7 nb7 vss I=(v(nb7)-v(l_nb7))*(3.000000e-04+-1.000000e-04*v(l_nb7,vss)/0.7)",
                      r.tdac_text)
        self.assertNotIn("\nN", r.tdac_text)

    def test_the_slicer_circuit_and_the_driver_alter_only_what_changes(self):
        r = self.reduced()
        sub = {"reduced_er": r, "sr_latch_er": ".subckt sr_latch_er a b q qb vdd vss\n.ends"}
        corner = type("C", (), {"vdd": 0.7, "header": "h.spice"})()
        text, src, expand = OF.slicer_circuit(corner, {"clk_buf": ""}, sub, ["er"], 0.5, 0.01)
        self.assertIn("Vlb0p_er lb0p_err 0 dc 0.7", text)
        self.assertIn("Xsa_er inp_er inn_er thp_er thn_er clk_er outp_er outn_er vdd 0 lb0n_er", text)
        self.assertIn("Xth_er thp_er thn_er vdd 0 blnb0_er", text)
        self.assertNotIn("Vt0_er", text)
        drv = OF.Driver(FakeNg(), src, 0.7, iter(()), expand=expand)
        drv._schedule(OF.Test(OF.state_changes({"er": (1, 0, 0.0)}, 0.7), 1e-9), 0.0)
        self.assertEqual(drv.pending[-1][1], {"vlb0p_er": 0.0})
        drv._schedule(OF.Test(OF.state_changes({"er": (1, -1, 0.0)}, 0.7), 1e-9), 2e-9)
        self.assertEqual(len(drv.pending[-1][1]), 16)           # every driver of the threshold DAC
        self.assertTrue(all(k.startswith("vbl") for k in drv.pending[-1][1]))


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
