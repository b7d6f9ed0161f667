"""Tests of model/prbs.py: the PRBS7 generator against properties derived independently of its code, the
self-seeding checker against streams that must lock cleanly, must count errors, or must never lock (DR9), and the
lane bench's reference check against streams that must count every wrong bit: a dead lane (DR9's case: constant,
alternating, the driver idle), a stream one bit early or late, flipped bits, levels read near mid-swing."""

import os
import random
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import prbs  # noqa: E402


def poly_step(state):
    """An independent PRBS7 in Galois form over GF(2): multiply the state polynomial by x modulo the
    reciprocal of x^7 + x^6 + 1. Only its properties (period, balance, states) are compared with the
    generator, since the Galois and Fibonacci forms emit shifted copies of one m-sequence."""
    state <<= 1
    if state & 0x80:
        state ^= 0x83          # x^7 = x + 1 (mod x^7 + x + 1, the reciprocal of x^7 + x^6 + 1)
    return state & 0x7F


class GeneratorTest(unittest.TestCase):
    def setUp(self):
        self.seq = prbs.prbs7(3 * 127 + 7)

    def test_starts_with_seed(self):
        self.assertEqual(self.seq[:7], [1, 1, 1, 1, 1, 1, 1])
        self.assertEqual(prbs.prbs7(7, seed=0b1000000), [1, 0, 0, 0, 0, 0, 0])

    def test_period_is_127_and_no_shorter(self):
        s = self.seq
        for i in range(len(s) - 127):
            self.assertEqual(s[i], s[i + 127], "bit %d differs from bit %d" % (i, i + 127))
        for p in range(1, 127):
            if 127 % p == 0:
                self.assertNotEqual(s[:127], (s[:p] * (127 // p + 1))[:127], "period %d" % p)

    def test_64_ones_63_zeros_a_period(self):
        for start in (0, 5, 63, 126):
            window = self.seq[start:start + 127]
            self.assertEqual(sum(window), 64)
            self.assertEqual(127 - sum(window), 63)

    def test_recurrence_taps_6_and_7(self):
        # x^7 + x^6 + 1: b[n] + b[n-6] + b[n-7] = 0 over GF(2), written here as a sum modulo 2
        s = self.seq
        for n in range(7, len(s)):
            self.assertEqual((s[n] + s[n - 6] + s[n - 7]) % 2, 0, "recurrence fails at bit %d" % n)

    def test_every_nonzero_state_once(self):
        s = self.seq
        states = [int("".join(str(b) for b in s[i:i + 7]), 2) for i in range(127)]
        self.assertEqual(sorted(states), list(range(1, 128)))

    def test_runs_match_an_m_sequence(self):
        # an m-sequence of degree 7 has one run of 7 ones, one of 6 zeros, and 64 runs in a period
        period = self.seq[:127]
        rotated = period[period.index(0):] + period[:period.index(0)]   # start at a run boundary
        runs, cur, length = [], rotated[0], 0
        for b in rotated:
            if b == cur:
                length += 1
            else:
                runs.append((cur, length))
                cur, length = b, 1
        runs.append((cur, length))
        if runs[0][0] == runs[-1][0]:
            runs[0] = (runs[0][0], runs[0][1] + runs[-1][1])
            runs.pop()
        self.assertEqual(len(runs), 64)
        self.assertEqual(max(l for v, l in runs if v == 1), 7)
        self.assertEqual(max(l for v, l in runs if v == 0), 6)

    def test_independent_galois_register_same_properties(self):
        st, states = 1, []
        for _ in range(127):
            states.append(st)
            st = poly_step(st)
        self.assertEqual(st, 1)                       # period 127
        self.assertEqual(sorted(states), list(range(1, 128)))
        out = [x & 1 for x in states]
        self.assertEqual(sum(out), 64)

    def test_bad_seed_rejected(self):
        for bad in (0, 128, -1):
            with self.assertRaises(ValueError):
                prbs.prbs7(10, seed=bad)


def run(stream, first_checked=0):
    return prbs.check_stream(stream, first_checked)


class CheckerTest(unittest.TestCase):
    N = 1000

    def test_clean_stream_locks_with_zero_errors(self):
        s = prbs.prbs7(self.N, seed=0b0110101)
        r = run(s, first_checked=200)
        self.assertEqual(r["locked"], 1)
        self.assertEqual(r["errors"], 0)
        self.assertEqual(r["bits"], self.N - 200)
        self.assertEqual(r["seeds"], 1)

    def lock_index(self, s):
        chk = prbs.Prbs7Checker()
        for i, b in enumerate(s):
            chk.feed(b)
            if chk.locked:
                return i
        return None

    def test_clean_stream_locks_after_127_matches(self):
        # seeded by bits 0..6, bits 7..133 are the 127 matches
        self.assertEqual(self.lock_index(prbs.prbs7(self.N, seed=0b0110101)), 7 + 127 - 1)
        # from the all-ones seed the first window is a constant run: seeded one bit later, by bits 1..7
        self.assertEqual(self.lock_index(prbs.prbs7(self.N)), 1 + 7 + 127 - 1)

    def test_all_zeros_never_locks(self):
        r = run([0] * self.N, first_checked=100)
        self.assertEqual(r["locked"], 0)
        self.assertEqual(r["seeds"], 0)
        self.assertEqual(r["errors"], self.N - 100)

    def test_all_ones_never_locks(self):
        r = run([1] * self.N, first_checked=100)
        self.assertEqual(r["locked"], 0)
        self.assertEqual(r["seeds"], 0)
        self.assertEqual(r["errors"], self.N - 100)

    def test_alternating_never_locks(self):
        r = run([i % 2 for i in range(self.N)], first_checked=100)
        self.assertEqual(r["locks"], 0)
        self.assertEqual(r["errors"], self.N - 100)

    def test_inverted_stream_never_locks(self):
        r = run([1 - b for b in prbs.prbs7(self.N)], first_checked=100)
        self.assertEqual(r["locks"], 0)
        self.assertEqual(r["errors"], self.N - 100)

    def test_one_bad_seed_bit_is_not_locked_on(self):
        s = prbs.prbs7(self.N)
        s[3] ^= 1                                   # inside the first seven bits, the first seed
        chk = prbs.Prbs7Checker()
        for b in s[:7 + 127]:
            chk.feed(b)
        self.assertFalse(chk.locked)                # the corrupted seed did not lock
        self.assertGreater(chk.seeds, 1)            # it was dropped and seeded again from the data
        r = run(s, first_checked=300)
        self.assertEqual(r["locked"], 1)            # clean data afterwards: lock, nothing counted wrong
        self.assertEqual(r["errors"], 0)

    def test_errors_at_1e_2_are_counted_once_each(self):
        rng = random.Random(7)
        s = prbs.prbs7(20000)
        flips = set()
        for i in range(400, len(s)):
            if rng.random() < 1e-2:
                s[i] ^= 1
                flips.add(i)
        r = run(s, first_checked=400)
        self.assertEqual(r["locked"], 1)
        self.assertEqual(r["drops"], 0)
        self.assertEqual(r["errors"], len(flips))
        self.assertGreater(r["errors"], 100)

    def test_a_word_of_errors_drops_the_lock(self):
        s = prbs.prbs7(2000)
        for i in range(640, 672):                    # one whole 32-bit word (words start at bit 0)
            s[i] ^= 1
        r = run(s, first_checked=300)
        self.assertEqual(r["drops"], 1)
        self.assertEqual(r["locked"], 0)            # the re-lock takes > 127 bits, all counted as errors
        self.assertGreater(r["unchecked"], 127)
        self.assertGreater(r["errors"], 127 + 16)
        self.assertEqual(r["bits"], 2000 - 300)

    def test_dead_lane_never_prints_zero_errors(self):
        # a dead lane that slices a tiny offset: a constant run with rare flips must not lock
        s = [0] * self.N
        for i in range(50, self.N, 97):
            s[i] = 1
        r = run(s, first_checked=200)
        self.assertEqual(r["locked"], 0)
        self.assertGreater(r["errors"], 0)


class ReferenceCheckTest(unittest.TestCase):
    """prbs.check_against_sent: the lane bench's check window, 512 bits from driver bit 41, judged against the
    driver's bits; no seed, no lock, so nothing can lock on a dead lane."""
    J0, N = 41, 512

    def setUp(self):
        self.sent = prbs.prbs7(self.J0 + self.N + 127)
        self.index = list(range(self.J0, self.J0 + self.N))

    def judge(self, received, valid=None, index=None):
        return prbs.check_against_sent(received, self.index if index is None else index, self.sent, valid)

    def test_clean_window_has_no_errors(self):
        r = self.judge([self.sent[j] for j in self.index], valid=[True] * self.N)
        self.assertEqual((r["bits"], r["errors"], r["wrong"], r["invalid"]), (self.N, 0, 0, 0))
        self.assertEqual(r["flags"], [False] * self.N)

    def test_dead_lanes_count_about_half(self):
        # PRBS7 holds 64 ones and 63 zeros a period: a constant lane is wrong on about half the bits
        ones = sum(self.sent[j] for j in self.index)
        for received, expect in (([0] * self.N, ones), ([1] * self.N, self.N - ones)):
            r = self.judge(received)
            self.assertEqual(r["errors"], expect)
            self.assertGreater(r["errors"], 240)
        r = self.judge([i % 2 for i in range(self.N)])
        self.assertGreater(r["errors"], 200)
        self.assertLess(r["errors"], 312)

    def test_a_stream_a_bit_early_or_late_is_wrong_on_half(self):
        # a PRBS7 against its own shift differs in 64 of each 127 bits
        for shift in (-1, 1, 2, 63):
            r = self.judge([self.sent[j + shift] for j in self.index])
            self.assertGreaterEqual(r["errors"], 4 * 64)
            self.assertLessEqual(r["errors"], 4 * 64 + 4)

    def test_inverted_stream_is_all_wrong(self):
        r = self.judge([1 - self.sent[j] for j in self.index])
        self.assertEqual(r["errors"], self.N)

    def test_flipped_bits_counted_once_each(self):
        rng = random.Random(11)
        flips = set(rng.sample(range(self.N), 17))
        r = self.judge([self.sent[j] ^ (k in flips) for k, j in enumerate(self.index)])
        self.assertEqual(r["errors"], 17)
        self.assertEqual({k for k, f in enumerate(r["flags"]) if f}, flips)

    def test_levels_near_mid_swing_are_errors(self):
        valid = [True] * self.N
        valid[5] = valid[300] = False
        received = [self.sent[j] for j in self.index]
        received[300] ^= 1                              # wrong and invalid: counted once
        r = self.judge(received, valid=valid)
        self.assertEqual((r["errors"], r["wrong"], r["invalid"]), (2, 1, 1))

    def test_gaps_lengths_and_range_refused(self):
        bits = [self.sent[j] for j in self.index]
        with self.assertRaises(ValueError):
            self.judge(bits[:-1])                                        # lengths differ
        with self.assertRaises(ValueError):
            self.judge(bits, index=self.index[:200] + [j + 1 for j in self.index[200:]])   # a bit missing
        with self.assertRaises(ValueError):
            self.judge(bits, index=[j + 200 for j in self.index])        # past the sent sequence
        with self.assertRaises(ValueError):
            prbs.check_against_sent([], [], self.sent)


if __name__ == "__main__":
    unittest.main()
