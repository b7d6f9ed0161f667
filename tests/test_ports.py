"""bench/ports.py's pieces that need no simulation.

rx_lane's instance line built by port name, the codes' bits (bench/lane_sim.py's sm_bits),
the bisection on the pads and the trip from a slicer's tests; and the lane decks' instance lines, which may name no
parameter past their 100th node (ngspice 45 writes such a node as {name}: the lane lost its supply)."""

import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lane  # noqa: E402
import lane_sim as ls  # noqa: E402
import ports  # noqa: E402

PARAMS = {"vdd", "rscale", "cscale", "wscale", "gbps"}      # the corner's parameters in every header


def late_params(line):
    """Nodes of an instance line past its 100th that a header parameter names."""
    nodes = line.split()[1:-1]
    return [n for n in nodes[99:] if n.lower() in PARAMS]


class InstanceLine(unittest.TestCase):

    def test_every_port_by_name(self):
        line, missing = ports.instance_line(ports.lane_ports())
        self.assertEqual(missing, [])
        words = line.split()
        self.assertEqual((words[0], words[-1]), ("Xlane", "rx_lane"))
        net = dict(zip(ports.lane_ports(), words[1:-1]))
        self.assertEqual(len(net), len(words) - 2)
        for s in ports.SLICERS:
            self.assertEqual([net["tr_%s%d" % (s, k)] for k in range(6)], ["t%d" % k for k in range(6)])
        self.assertEqual([net["po%d" % k] for k in range(7)], ["o%d" % k for k in range(7)])
        self.assertEqual({net["th_ep%d" % k] for k in range(8)} | {net["c0"], net["h5"], net["hs"]}, {"0"})
        self.assertEqual((net["vdd"], net["vss"]), (lane.SUPPLY, "0"))

    def test_missing_code_ports_are_named(self):
        old = [p for p in ports.lane_ports() if not p.startswith(("tr_", "po"))]
        _, missing = ports.instance_line(old)
        self.assertEqual(len(missing), 37)
        self.assertIn("tr_er5", missing)

    def test_an_unknown_port_fails(self):
        with self.assertRaises(ls.BenchError):
            ports.instance_line(ports.lane_ports() + ["xyz"])

    def test_no_parameter_past_the_100th_node(self):
        self.assertEqual(late_params(ports.instance_line(ports.lane_ports())[0]), [])
        from test_lane_op import model_result
        cn = type("C", (), dict(ui=62.5e-12, gbps=16.0, header="h"))()
        deck = lane.lane_deck(cn, "", lane.operating_point(model_result(9, 3, 28, -5)), 10e-12, [1, -1] * 400)[0]
        xl = [l for l in deck.splitlines() if l.startswith("Xlane ")][0]
        self.assertGreater(len(xl.split()) - 2, 100)
        self.assertEqual(late_params(xl), [])
        # planted: the supply named vdd, as the decks had it
        self.assertEqual(late_params(xl.replace(" %s 0 rx_lane" % lane.SUPPLY, " vdd 0 rx_lane")), ["vdd"])


class Bits(unittest.TestCase):

    def test_sign_and_magnitude(self):
        self.assertEqual(ls.sm_bits(31, 5), [1, 1, 1, 1, 1, 0])
        self.assertEqual(ls.sm_bits(-31, 5), [1, 1, 1, 1, 1, 1])
        self.assertEqual(ls.sm_bits(-6, 5), [0, 1, 1, 0, 0, 1])
        self.assertEqual(ls.sm_bits(-63, 6), [1] * 7)
        self.assertEqual(ls.sm_bits(5, 6), [1, 0, 1, 0, 0, 0, 0])
        for bad in (lambda: ls.sm_bits(32, 5), lambda: ls.sm_bits(-64, 6)):
            with self.assertRaises(ls.BenchError):
                bad()


def search(br, trip):
    """Run a Bracket against a slicer tripping at `trip`. Returns the tests."""
    tests = []
    while True:
        u = br.next()
        if u is None:
            return tests
        d = u > trip
        tests.append((u, d))
        br.tell(u, d)
        if len(tests) > 40:
            raise AssertionError("the search does not end")


class Bisection(unittest.TestCase):

    def test_ends_within_its_resolution(self):
        br = ports.Bracket((-0.8, 0.8))
        tests = search(br, 0.2345)
        self.assertLessEqual(br.hi - br.lo, ports.U_RES * (1 + 1e-9))
        self.assertTrue(br.lo < 0.2345 < br.hi)
        self.assertLessEqual(len(tests), 10)

    def test_moves_out_of_its_first_range(self):
        br = ports.Bracket((-0.1, 0.1))
        search(br, -0.3)
        self.assertTrue(br.lo < -0.3 < br.hi)

    def test_a_trip_beyond_the_pads_reach_fails(self):
        with self.assertRaisesRegex(ls.BenchError, "does not bracket"):
            search(ports.Bracket((-0.8, 0.8)), 0.9)

    def test_a_decision_against_the_bracket_ends_the_search(self):
        br = ports.Bracket((-0.8, 0.8))
        for u, d in ((0.0, False), (0.4, True), (0.2, True), (0.1, False)):
            br.tell(u, d)
        self.assertFalse(br.spread)
        self.assertAlmostEqual(br.next(), 0.15)
        br.tell(0.25, False)                     # a 0 above a 1: the trip moved with the decisions before
        self.assertTrue(br.spread)
        self.assertIsNone(br.next())


class Trips(unittest.TestCase):
    """trips(): the middle of the largest input decided 0 and the least decided 1, each slicer and code."""

    def made(self, per):
        tests, inputs = [], []
        for g in range(len(ports.CODES)):
            for s in ports.SLICERS:
                for x, d in per(g, s):
                    tests.append((g, s, ports.PHASE[s], 0, 0.0, d))
                    inputs.append(x)
        return tests, inputs

    def test_middle_of_the_bracket(self):
        tests, inputs = self.made(lambda g, s: [(0.010, False), (0.012, True), (0.020, True)])
        tr, _ = ports.trips(tests, inputs)
        self.assertAlmostEqual(tr[(1, "om")], 0.011)

    def test_a_spread_within_its_bound_and_beyond(self):
        tests, inputs = self.made(lambda g, s: [(0.013, False), (0.011, True)])
        tr, _ = ports.trips(tests, inputs)
        self.assertAlmostEqual(tr[(0, "ep")], 0.012)
        tests, inputs = self.made(lambda g, s: [(0.010 + ports.SPREAD_MAX + 1e-3, False), (0.010, True)])
        with self.assertRaises(ls.BenchError):
            ports.trips(tests, inputs)

    def test_an_unbracketed_slicer_fails(self):
        tests, inputs = self.made(lambda g, s: [(0.010, True), (0.012, True)])
        with self.assertRaisesRegex(ls.BenchError, "do not bracket"):
            ports.trips(tests, inputs)


if __name__ == "__main__":
    unittest.main()
