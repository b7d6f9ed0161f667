"""Tests of bench/lane_recover.py: bit recovery from synthetic demultiplexer waveforms made from a known
sequence by an independent event model of div4 and demux4 (their headers' behaviour), including cases that
must fail: an even/odd swap, and words shifted by one retime edge."""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import lane_recover as lr  # noqa: E402
import lane_sim as ls  # noqa: E402
from model import prbs  # noqa: E402

UI = 62.5e-12
T = 2 * UI
VDD = 0.7
DT = 0.5e-12
EDGE = 10e-12
CK0 = 40e-12            # first ck0 rising mid-swing edge: even bit 0's sample; odd bit 1 at CK0 + UI


def ramp_wave(tgrid, events, v0):
    """A 0/VDD waveform with linear EDGE-long ramps centred on each (time, new level) event."""
    v = np.full(tgrid.shape, float(v0) * VDD)
    level = float(v0)
    for te, new in sorted(events):
        if new == level:
            continue
        frac = np.clip((tgrid - (te - EDGE / 2)) / EDGE, 0.0, 1.0)
        after = tgrid >= te - EDGE / 2
        v[after] = (level + (new - level) * frac[after]) * VDD
        level = float(new)
    return v


def synth_phase(seq, phase, tgrid, reset_release, div_delay=30e-12, load_shift_edges=0):
    """Event model of one phase's demux4 + div4.
    phase 0 (even): samples bits 0, 2, 4... at CK0 + 2k UI, retime (ck270) rises 1.5 UI later.
    phase 1 (odd): samples bits 1, 3, 5... at CK0 + (2k+1) UI, retime (ck90) rises 1.5 UI later.
    div4: Johnson counter a' = not b and rs, b' = a on each FALLING retime edge, rs = rstb two falling
    edges late; ck2g = b, moving div_delay after the edge. demux4: shift on RISING retime edges, load on
    ck2g falls. load_shift_edges > 0 loads the register that many rising edges late (a planted misalignment).
    Returns (q waveforms, ck2g waveform, first falling retime edge)."""
    rise0 = CK0 + phase * UI + 1.5 * UI                 # retime rising edge for the phase's first bit
    fall0 = rise0 + T / 2
    t_end = tgrid[-1]
    rises = np.arange(rise0, t_end, T)
    falls = np.arange(fall0, t_end, T)
    events = sorted([(t, "r") for t in rises] + [(t, "f") for t in falls])
    shift = [0, 0, 0, 0]                                 # s1 newest .. s4 oldest
    history = []                                         # register snapshots after each rising edge
    r1 = rs = a = b = 0
    ck2g_ev, q_ev = [], [[], [], [], []]
    for t, kind in events:
        if kind == "r":
            j = int(round((t - 1.5 * UI - CK0) / UI))    # the bit sampled 1.5 UI earlier
            bit = seq[j] if 0 <= j < len(seq) else 0
            shift = [bit] + shift[:3]
            history.append(list(shift))
        else:
            rstb = 1 if t >= reset_release else 0
            r1, rs, a, b_new = rstb, r1, int((not b) and rs), a
            if b_new != b:
                ck2g_ev.append((t + div_delay, b_new))
                if b_new == 0:                              # ck2g falls: load the word
                    reg = history[-1 - load_shift_edges] if len(history) > load_shift_edges else [0] * 4
                    for i in range(4):                      # q0 <- s4 (oldest) .. q3 <- s1 (newest)
                        q_ev[i].append((t + div_delay + 20e-12, reg[3 - i]))
            b = b_new
    q = [ramp_wave(tgrid, q_ev[i], 0) for i in range(4)]
    return q, ramp_wave(tgrid, ck2g_ev, 0), fall0


class RecoverTest(unittest.TestCase):
    NBITS = 400

    def setUp(self):
        self.seq = prbs.prbs7(self.NBITS, seed=0b1011001)
        self.t = np.arange(0.0, (self.NBITS + 30) * UI, DT)

    def recover(self, even_wave, odd_wave, fall_e, fall_o):
        ev, _ = lr.recover_phase(self.t, even_wave[0], even_wave[1], VDD, fall_e, T, UI)
        od, _ = lr.recover_phase(self.t, odd_wave[0], odd_wave[1], VDD, fall_o, T, UI)
        merged = lr.interleave(ev, od, UI, t_from=CK0 + 20 * UI)
        merged = [m for m in merged if m[0] < CK0 + (self.NBITS - 0.5) * UI]   # bits the sequence drove
        edges = [m[0] for m in merged]
        bits = [m[1] for m in merged]
        idx = lr.sent_index(edges, CK0, UI)
        return merged, idx, lr.compare_to_sent(bits, idx, self.seq)

    def test_clean_recovery_matches_the_sequence(self):
        for release in (100e-12, 137e-12, 201e-12, 263e-12):        # several reset phases
            qe, ce, fe = synth_phase(self.seq, 0, self.t, release)
            qo, co, fo = synth_phase(self.seq, 1, self.t, release)
            merged, idx, wrong = self.recover((qe, ce), (qo, co), fe, fo)
            self.assertEqual(wrong, 0, "release at %g" % release)
            self.assertTrue(all(m[2] for m in merged))
            self.assertEqual([m[3] for m in merged], [int(j % 2) for j in idx])   # even bits on even edges
            self.assertGreater(len(merged), self.NBITS - 60)
            self.assertEqual(list(np.diff(idx)), [1] * (len(idx) - 1))

    def test_divider_delays_are_read(self):
        for delay in (15e-12, 45e-12, 90e-12):
            qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12, div_delay=delay)
            _, d = lr.recover_phase(self.t, qe, ce, VDD, fe, T, UI)
            self.assertAlmostEqual(d, delay, delta=1e-12)

    def test_even_odd_swap_fails(self):
        qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12)
        qo, co, fo = synth_phase(self.seq, 1, self.t, 100e-12)
        # the even demux's words read as the odd ones and back, clocks in place
        merged, idx, wrong = self.recover((qo, ce), (qe, co), fe, fo)
        self.assertGreater(wrong, len(merged) // 4)
        # and the PRBS7 checker does not pass the swapped stream either
        r = prbs.check_stream([m[1] for m in merged], first_checked=150)
        self.assertGreater(r["errors"], 0)

    def test_word_shifted_by_one_edge_fails(self):
        qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12, load_shift_edges=1)
        qo, co, fo = synth_phase(self.seq, 1, self.t, 100e-12, load_shift_edges=1)
        merged, idx, wrong = self.recover((qe, ce), (qo, co), fe, fo)
        self.assertGreater(wrong, len(merged) // 4)
        # the stream alone is still a clean PRBS7, two UI late: only the time stamps catch it
        r = prbs.check_stream([m[1] for m in merged], first_checked=150)
        self.assertEqual(r["errors"], 0)

    def test_one_phase_shifted_by_one_edge_fails(self):
        qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12)
        qo, co, fo = synth_phase(self.seq, 1, self.t, 100e-12, load_shift_edges=1)
        merged, idx, wrong = self.recover((qe, ce), (qo, co), fe, fo)
        self.assertGreater(wrong, len(merged) // 8)

    def test_retime_clock_off_by_half_a_period_fails(self):
        qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12)
        qo, co, fo = synth_phase(self.seq, 1, self.t, 100e-12)
        # the even words timed from the wrong retime phase land on the odd bits' edges: refused
        with self.assertRaisesRegex(lr.RecoveryError, "not one UI apart"):
            self.recover((qe, ce), (qo, co), fe + T / 2, fo)

    def test_mid_level_bit_is_invalid(self):
        qe, ce, fe = synth_phase(self.seq, 0, self.t, 100e-12)
        rises = lr.crossings(self.t, ce, VDD / 2, True)
        qe[2] = qe[2].copy()
        qe[2][np.abs(self.t - rises[5]) < 2e-12] = 0.5 * VDD      # q2 at mid-level where word 5 is read
        bits, _ = lr.recover_phase(self.t, qe, ce, VDD, fe, T, UI)
        self.assertEqual(sum(1 for b in bits if not b[2]), 1)

    def test_interleave_rejects_a_gap(self):
        even = [(CK0 + 2 * k * UI, 0, True) for k in range(10)]
        odd = [(CK0 + (2 * k + 1) * UI, 1, True) for k in range(10) if k != 4]
        with self.assertRaises(lr.RecoveryError):
            lr.interleave(even, odd, UI, 0.0)

    def test_sent_index_rejects_off_grid_edges(self):
        with self.assertRaises(lr.RecoveryError):
            lr.sent_index([CK0 + 0.3 * UI], CK0, UI)


class MarginTest(unittest.TestCase):
    """slicer_margins: the slicer is chosen by the decided previous bit; a wrong decision is negative."""

    def setUp(self):
        self.sent = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]
        self.thr = {"even_p": 0.05, "odd_p": 0.05, "even_m": -0.05, "odd_m": -0.05}

    def run_margins(self, bits, v):
        merged = [(k * UI, b, True, k % 2) for k, b in enumerate(bits)]
        return lr.slicer_margins(merged, 1, len(bits), list(range(len(bits))), self.sent,
                                 lambda k: v[k], self.thr)

    def test_clean_decisions(self):
        v = [0.2 if b else -0.2 for b in self.sent]
        v[3] = 0.08                                  # a 1 after a 1 (+h1 slicer, odd): 30 mV above +h1
        v[5] = -0.09                                 # a 0 after a 0 (-h1 slicer, odd): 40 mV below -h1
        w = self.run_margins(self.sent, v)
        self.assertEqual(set(w), {"even_p", "even_m", "odd_p", "odd_m"})
        self.assertAlmostEqual(w["odd_p"], 0.03)
        self.assertAlmostEqual(w["odd_m"], 0.04)
        self.assertAlmostEqual(w["even_p"], 0.25)     # bits 2, 8: 1 after 1 at 0.2 V; bit 4: 0 after 1
        self.assertAlmostEqual(w["even_m"], 0.25)     # bit 6: 1 after 0 at 0.2 V against -h1

    def test_each_slicer_reads_its_own_threshold(self):
        v = [0.2 if b else -0.2 for b in self.sent]
        v[3] = 0.08                                  # a 1 after a 1 on the odd +h1 slicer
        self.thr["odd_p"] = 0.0575                   # its threshold offset: one code above even_p's
        w = self.run_margins(self.sent, v)
        self.assertAlmostEqual(w["odd_p"], 0.0225)
        self.assertAlmostEqual(w["even_p"], 0.25)

    def test_input_on_the_wrong_side_is_negative(self):
        v = [0.2 if b else -0.2 for b in self.sent]
        v[5] = -0.01                                 # a 0 after a 0, above -h1, yet decided 0: negative
        w = self.run_margins(self.sent, v)
        self.assertAlmostEqual(w["odd_m"], -0.04)
        v[5] = -0.2
        v[3] = 0.02                                  # a 1 after a 1, below +h1 = 50 mV: the slicer errs
        bits = list(self.sent)
        bits[3] = 0
        w = self.run_margins(bits, v)
        self.assertAlmostEqual(w["odd_p"], -0.03)

    def test_wrong_decision_is_negative_whichever_side(self):
        v = [0.2 if b else -0.2 for b in self.sent]
        bits = list(self.sent)
        bits[7] = 1                                  # a faulty slicer: input -0.2 V, decided 1
        w = self.run_margins(bits, v)
        self.assertLess(min(w.values()), 0)

    def test_selection_follows_the_decided_previous_bit(self):
        v = [0.2 if b else -0.2 for b in self.sent]
        bits = list(self.sent)
        bits[2] = 0                                  # bit 3 then sees a decided 0 before it: -h1 slicer
        w = self.run_margins(bits, v)
        self.assertIn("odd_m", w)
        self.assertAlmostEqual(w["even_m"], -0.25)   # bit 2 itself was decided wrong (a 1 after a 0)

    def test_no_previous_bit_is_refused(self):
        merged = [(0.0, 1, True, 0), (UI, 0, True, 1)]
        with self.assertRaises(lr.RecoveryError):
            lr.slicer_margins(merged, 0, 2, [0, 1], [1, 0], lambda k: 0.1, self.thr)


class RawTest(unittest.TestCase):
    def test_binary_raw_round_trip(self):
        t = np.linspace(0, 1e-9, 11)
        v = np.sin(t * 1e9)
        header = ("Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                  "No. Points: 11\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
        body = np.column_stack([t, v]).astype("<f8").tobytes()
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.raw")
            with open(p, "wb") as f:
                f.write(header.encode() + body)
            data, complete = lr.read_raw(p)
            self.assertTrue(complete)
            np.testing.assert_array_equal(data["v(a)"], v)
            with open(p, "wb") as f:
                f.write(header.encode() + body[:-24])          # cut short: not complete
            data, complete = lr.read_raw(p)
            self.assertFalse(complete)
            self.assertEqual(len(data["time"]), 9)


class NetlistTest(unittest.TestCase):
    """LANE_BEHAV rewrites $SIGNOFF_NETLIST's include lines, and the bench knows which cells it swapped."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.netlist = os.path.join(self.tmp.name, "cells.spice")
        with open(self.netlist, "w") as f:
            f.write("* The cells of bench lane\n")
            for c in ls.LANE_CELLS:
                f.write('.include "%s"\n' % os.path.join(self.tmp.name, c + ".sp"))
                open(os.path.join(self.tmp.name, c + ".sp"), "w").close()

        class C:
            pass
        self.corner = C()
        self.corner.netlist = self.netlist
        self.saved = os.environ.get("LANE_BEHAV")

    def tearDown(self):
        if self.saved is None:
            os.environ.pop("LANE_BEHAV", None)
        else:
            os.environ["LANE_BEHAV"] = self.saved
        self.tmp.cleanup()

    def test_no_substitution(self):
        os.environ.pop("LANE_BEHAV", None)
        text, behav = ls.cell_includes(self.corner, ls.LANE_CELLS)
        self.assertEqual(behav, [])
        self.assertEqual(text.count(".include"), len(ls.LANE_CELLS))
        self.assertNotIn("behav", text)

    def test_some_cells_behavioural(self):
        os.environ["LANE_BEHAV"] = "div4, strongarm"
        text, behav = ls.cell_includes(self.corner, ls.LANE_CELLS)
        self.assertEqual(sorted(behav), ["div4", "strongarm"])
        self.assertIn(os.path.join("bench", "behav", "div4.sp"), text)
        self.assertNotIn(os.path.join(self.tmp.name, "div4.sp"), text)
        self.assertIn(os.path.join(self.tmp.name, "summer.sp"), text)

    def test_all_behavioural(self):
        os.environ["LANE_BEHAV"] = "all"
        text, behav = ls.cell_includes(self.corner, ls.LANE_CELLS)
        self.assertEqual(sorted(behav), sorted(ls.LANE_CELLS))

    def test_unknown_cell_refused(self):
        os.environ["LANE_BEHAV"] = "strongarm,nosuchcell"
        with self.assertRaises(ls.BenchError):
            ls.cell_includes(self.corner, ls.LANE_CELLS)

    def test_missing_cell_file_is_an_error(self):
        os.environ.pop("LANE_BEHAV", None)
        os.remove(os.path.join(self.tmp.name, "h2_ser.sp"))
        with self.assertRaises(ls.BenchError):
            ls.cell_includes(self.corner, ls.LANE_CELLS)

    def test_cell_absent_from_the_netlist_is_an_error(self):
        os.environ.pop("LANE_BEHAV", None)
        with self.assertRaises(ls.BenchError):
            ls.cell_includes(self.corner, ls.LANE_CELLS + ["nosuchcell"])


class DriverTest(unittest.TestCase):
    def test_levels_and_edges(self):
        pts = ls.driver_pwl([1, 1, -1, 0], 100e-12, UI, +1)
        self.assertEqual(pts[0], (0.0, 0.0))
        self.assertEqual(pts[1], (100e-12 - 10e-12, 0.0))          # idle until the first edge's start
        self.assertEqual(pts[2], (100e-12 + 10e-12, 0.45))          # 20 ps linear edge, centred
        self.assertEqual(pts[3], (100e-12 + 2 * UI - 10e-12, 0.45))
        self.assertEqual(pts[4], (100e-12 + 2 * UI + 10e-12, -0.45))
        self.assertEqual(pts[-1][1], 0.0)                           # back to idle
        neg = ls.driver_pwl([1, 1, -1, 0], 100e-12, UI, -1)
        self.assertEqual([v for _, v in neg], [-v for _, v in pts])


if __name__ == "__main__":
    unittest.main()
