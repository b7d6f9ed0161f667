"""Tests of bench/lane_sim.py's stop-time rule (DR17): a transient run is judged against the stop time its deck's
.tran line asks for, as written, not against the unrounded time the script computed. The case from the review:
at 20 Gb/s, ss_rlow, bench/lane.py wrote 35.1561 ns (six digits of 35.15614... ns) and ngspice stopped exactly
there; the old rule wanted the unrounded time within 1e-6 and failed the run. Also cases that must fail: a run
that stops short of the written time, a deck with no .tran or two, an unreadable stop time."""

import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import lane_sim as ls  # noqa: E402

T_UNROUNDED = 35.156149e-9          # what the script computed
T_WRITTEN = float("%.6g" % T_UNROUNDED)   # 3.51561e-08: what six digits write, 1.4e-6 below it


def deck(t_stop_text):
    return "title\n.options klu\n.tran 1p %s 0 2p\n.control\nrun\n.endc\n.end\n" % t_stop_text


class StopTime(unittest.TestCase):

    def test_six_digits_round_down_past_the_old_tolerance(self):
        self.assertGreater((T_UNROUNDED - T_WRITTEN) / T_UNROUNDED, 1e-6)

    def test_reads_the_written_time(self):
        self.assertEqual(ls.deck_stop_time(deck("%.6g" % T_UNROUNDED)), T_WRITTEN)

    def test_suffixes(self):
        self.assertAlmostEqual(ls.deck_stop_time(deck("35.1561n")), 35.1561e-9, delta=1e-21)
        self.assertAlmostEqual(ls.deck_stop_time(deck("2.75ns")), 2.75e-9, delta=1e-21)
        self.assertAlmostEqual(ls.deck_stop_time(deck("150p")), 150e-12, delta=1e-24)
        self.assertEqual(ls.spice_number("2meg"), 2e6)

    def test_no_or_two_tran_lines_fail(self):
        with self.assertRaises(ls.BenchError):
            ls.deck_stop_time("title\n.op\n.end\n")
        with self.assertRaises(ls.BenchError):
            ls.deck_stop_time(deck("1n") + ".tran 1p 2n\n")

    def test_unreadable_stop_time_fails(self):
        with self.assertRaises(ls.BenchError):
            ls.deck_stop_time(deck("{tstop}"))


class RunTran(unittest.TestCase):
    """run_tran with ngspice and the raw reader replaced by stand-ins that end the run at a chosen time."""

    def run_ending_at(self, t_last, t_stop_text):
        t = np.linspace(0.0, t_last, 101)
        with tempfile.TemporaryDirectory() as tmp, \
                mock.patch.object(ls, "run_ngspice", return_value="log"), \
                mock.patch.object(ls.lr, "read_raw", return_value=({"time": t}, True)):
            return ls.run_tran(tmp, "lane", deck(t_stop_text), "the lane run")

    def test_run_that_stops_at_the_written_time_passes(self):
        data, log = self.run_ending_at(T_WRITTEN, "%.6g" % T_UNROUNDED)
        self.assertEqual(data["time"][-1], T_WRITTEN)
        self.assertEqual(log, "log")

    def test_run_that_stops_short_fails(self):
        with self.assertRaises(ls.BenchError) as cm:
            self.run_ending_at(35.0e-9, "%.6g" % T_UNROUNDED)
        self.assertIn("stopped at", str(cm.exception))

    def test_incomplete_raw_fails(self):
        t = np.linspace(0.0, T_WRITTEN, 11)
        with tempfile.TemporaryDirectory() as tmp, \
                mock.patch.object(ls, "run_ngspice", return_value="log"), \
                mock.patch.object(ls.lr, "read_raw", return_value=({"time": t}, False)):
            with self.assertRaises(ls.BenchError):
                ls.run_tran(tmp, "lane", deck("%.6g" % T_UNROUNDED), "the lane run")


if __name__ == "__main__":
    unittest.main()


class ClockTimes(unittest.TestCase):
    """bench/lane.py writes its four bench clocks so that one clock's falling edge and the next clock's rising
    edge are the same breakpoint for ngspice. Rounded to six digits they lay up to 0.5 fs apart (ck0 at
    41.4435 ps: ck180 written as 103.943 ps against ck0's fall at 103.9435 ps), and ngspice stepped between each
    such pair: 6,987 time points in the lane's first 4 ns against 2,987 with exact times (a run of the tt lane
    deck cut to 4 ns, 2026-12-20)."""

    def deck_clocks(self, eye_ps, gbps):
        import types
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
        import lane   # noqa: E402  (bench/lane.py)
        corner = types.SimpleNamespace(ui=1e-9 / gbps, gbps=gbps, header="header.spice")
        th = dict(th_ep=0, th_em=0, th_op=0, th_om=0, th_er=28)
        op = dict(ctle_code=14, h2_code=-11, h1_mv=0.0, dlev_mv=70.0, eye_ps=eye_ps, th_codes=th,
                  th_mv={k: v * 2.5 for k, v in th.items()}, trims={s: 0 for s in lane.TRIMS}, po=0)
        deck = lane.lane_deck(corner, "", op, 10.7467e-12, [1, -1] * 400)[0]
        clocks = {}
        for line in deck.splitlines():
            words = line.replace("(", " ").replace(")", " ").split()
            if words and words[0] in ("Vck0", "Vck90", "Vck180", "Vck270"):
                td, tr, tf, pw, per = (ls.spice_number(w) for w in words[6:11])
                clocks[words[0]] = (td, tr, tf, pw, per)
        self.assertEqual(len(clocks), 4)
        return clocks

    def test_falling_edge_meets_next_rising_edge(self):
        for eye_ps, gbps in ((332.19, 16.0), (336.91, 16.0), (328.85123, 16.0), (319.5, 20.0)):
            c = self.deck_clocks(eye_ps, gbps)
            order = ["Vck0", "Vck90", "Vck180", "Vck270"]
            for a, b in zip(order, order[2:] + order[:2]):      # ck0 falls as ck180 rises, ck90 as ck270
                td, tr, tf, pw, per = c[a]
                fall_start = td + tr + pw
                rise_start = c[b][0] if b in ("Vck180", "Vck270") else c[b][0] + per
                self.assertAlmostEqual(fall_start, rise_start, delta=1e-22,
                                       msg="%s falls at %.6f ps, %s rises at %.6f ps" % (
                                           a, fall_start * 1e12, b, rise_start * 1e12))

    def test_six_digit_times_would_fail(self):
        # the old writing, for the case above: %.6g of ck180's start is 0.5 fs off ck0's fall
        td0 = 41.4435e-12
        self.assertNotAlmostEqual(float("%.6g" % (td0 + 62.5e-12)), td0 + 10e-12 + 52.5e-12, delta=1e-16)


class ThresholdCodes(unittest.TestCase):
    """bench/lane.py drives the five threshold DACs with the logic's codes (doc/logic.md, "Codes to the lane"):
    +h1 on both phases' +h1 slicers, -h1 on the -h1 slicers, h1 + dLev cut to +-127 on the error slicer, each as
    eight bits of two's complement, b0 first, in rx_lane's port order th_ep, th_em, th_op, th_om, th_er; then each
    slicer's trim (six bits, sign and magnitude, the sign last) in the order tr_ep, tr_em, tr_op, tr_om, tr_er, and
    the path code (seven bits, the sign last)."""

    def setUp(self):
        import types
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
        import lane   # noqa: E402  (bench/lane.py)
        self.lane = lane
        self.types = types

    def op_of(self, h1, dl, lsb=2.4e-3, **kw):
        from test_lane_op import model_result   # noqa: E402  (the model's result as the lane reads it)
        return self.lane.operating_point(model_result(9, h1, dl, -5, lsb, **kw))

    def words(self, op):
        corner = self.types.SimpleNamespace(ui=62.5e-12, gbps=16.0, header="header.spice")
        deck, _, _, _, thr = self.lane.lane_deck(corner, "", op, 10e-12, [1, -1] * 400)
        xl = [l for l in deck.splitlines() if l.startswith("Xlane ")]
        self.assertEqual(len(xl), 1)
        return xl[0].split(), thr

    def lane_bits(self, op):
        w, thr = self.words(op)
        # Xlane padp padn vcm 0 iref ck0 ck90 ck180 ck270 rstb c0..c3 h0..h5 hs | 40 threshold bits | ...
        bits = w[1 + 10 + 11:1 + 10 + 11 + 40]
        out = {}
        for n, name in enumerate(self.lane.TH_CODES):
            b = bits[8 * n:8 * n + 8]
            self.assertTrue(all(x in (self.lane.SUPPLY, "0") for x in b), b)
            u = sum(1 << i for i, x in enumerate(b) if x == self.lane.SUPPLY)
            out[name] = u - 256 if u >= 128 else u
        return out, thr

    def code_bits(self, op):
        """The trims and the path code as the Xlane line sends them: {slicer: code}, path code."""
        w, _ = self.words(op)
        bits = w[1 + 10 + 11 + 40:1 + 10 + 11 + 40 + 37]
        self.assertTrue(all(x in (self.lane.SUPPLY, "0") for x in bits), bits)

        def sm(b):
            mag = sum(1 << i for i, x in enumerate(b[:-1]) if x == self.lane.SUPPLY)
            return -mag if b[-1] == self.lane.SUPPLY else mag
        trims = {s: sm(bits[6 * n:6 * n + 6]) for n, s in enumerate(["ep", "em", "op", "om", "er"])}
        return trims, sm(bits[30:37])

    def test_codes_and_signs(self):
        op = self.op_of(3, 28)
        got, thr = self.lane_bits(op)
        self.assertEqual(got, dict(th_ep=3, th_em=-3, th_op=3, th_om=-3, th_er=31))
        self.assertAlmostEqual(thr["even_p"], 3 * 2.4e-3)
        self.assertAlmostEqual(thr["odd_p"], 3 * 2.4e-3)
        self.assertAlmostEqual(thr["even_m"], -3 * 2.4e-3)
        self.assertAlmostEqual(thr["odd_m"], -3 * 2.4e-3)

    def test_threshold_offsets_and_the_slicers_own_offset(self):
        # the logic adds each slicer's threshold offset to its code (doc/logic.md, "Threshold offsets"); the
        # margins are read at code x LSB plus the strongarm's own offset at trim 0
        from model import train
        cal = train.CalState(tho=(("er", -1), ("ep", -1), ("em", 0), ("op", 2), ("om", -3)))
        got, thr = self.lane_bits(self.op_of(3, 28, cal=cal, trim0=0.5e-3))
        self.assertEqual(got, dict(th_ep=2, th_em=-3, th_op=5, th_om=-6, th_er=30))
        self.assertAlmostEqual(thr["even_p"], 2 * 2.4e-3 + 0.5e-3)
        self.assertAlmostEqual(thr["odd_p"], 5 * 2.4e-3 + 0.5e-3)
        self.assertAlmostEqual(thr["even_m"], -3 * 2.4e-3 + 0.5e-3)
        self.assertAlmostEqual(thr["odd_m"], -6 * 2.4e-3 + 0.5e-3)

    def test_trims_and_the_path_code_go_to_the_lanes_ports(self):
        # rx_lane's trim and path ports (spice/rx_lane.sp) take the calibration's codes; each speculative slicer's
        # threshold is read at its code x LSB plus the strongarm's trip at its trim code (the model's table)
        from model import train
        cal = train.CalState(po=-37, trims=(("er", 5), ("ep", -31), ("em", 0), ("op", 31), ("om", -1)))
        table = {c: c * 3.3e-3 + 0.5e-3 for c in range(-31, 32)}
        op = self.op_of(3, 28, cal=cal, trim_v=table)
        trims, po = self.code_bits(op)
        self.assertEqual(trims, dict(er=5, ep=-31, em=0, op=31, om=-1))
        self.assertEqual(po, -37)
        _, thr = self.lane_bits(op)
        self.assertAlmostEqual(thr["even_p"], 3 * 2.4e-3 + table[-31])
        self.assertAlmostEqual(thr["even_m"], -3 * 2.4e-3 + table[0])
        self.assertAlmostEqual(thr["odd_p"], 3 * 2.4e-3 + table[31])
        self.assertAlmostEqual(thr["odd_m"], -3 * 2.4e-3 + table[-1])
        self.assertEqual(self.code_bits(self.op_of(3, 28)), ({s: 0 for s in ("ep", "em", "op", "om", "er")}, 0))

    def test_a_trim_without_its_table_or_out_of_range_is_refused(self):
        from model import train
        with self.assertRaises(self.lane.ls.BenchError):
            self.op_of(3, 28, cal=train.CalState(trims=(("er", 0), ("ep", 1), ("em", 0), ("op", 0), ("om", 0))))
        with self.assertRaises(self.lane.ls.BenchError):
            self.op_of(3, 28, cal=train.CalState(po=64), trim0=0.0)

    def test_negative_h1_and_the_reach(self):
        got, _ = self.lane_bits(self.op_of(-2, 25))
        self.assertEqual(got, dict(th_ep=-2, th_em=2, th_op=-2, th_om=2, th_er=23))
        got, thr = self.lane_bits(self.op_of(110, 30))           # h1 + dLev beyond the reach: cut at 127
        self.assertEqual(got["th_er"], 127)
        got, _ = self.lane_bits(self.op_of(-127, 0))
        self.assertEqual(got["th_ep"], -127)                       # 10000001: -128 is never driven

    def test_no_ideal_threshold_sources(self):
        deck = self.lane.lane_deck(self.types.SimpleNamespace(ui=62.5e-12, gbps=16.0, header="h"), "",
                                   self.op_of(1, 20), 10e-12, [1, -1] * 400)[0]
        self.assertNotIn("alter vth", deck)
        self.assertFalse(any(l.split()[0].lower().startswith("vth") for l in deck.splitlines() if l.strip()))
