"""Tests of model/adapt.py (doc/logic.md, "Adaptation core"), model/synth_lane.py and model/vectors.py.

Hand-worked words (their valid samples and votes counted by hand below), each gate (run, freeze, probe,
blanking, detector blocks, d(k-1) = 1, d(k) = the block's level), each clamp, the floor of negative counters,
dLev's clamp against the new h1, the schedule (adaptation and detector blocks, jumps, restarts) and th_er, the
held votes (a word's votes act at the end of the next word) and th_er's register (the codes before the word's
update); a case that must fail (a hand word with one error bit flipped); and the design review's case for
alternating error thresholds: from two reset splits of h1 and dLev the codes meet on the synthetic lane, while a
single threshold at h1 + dLev leaves them apart. The vector files (model/vectors.py) against a second reading of
the contract, written apart from model/adapt.py and model/train.py's LosDet.
"""

import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import vectors  # noqa: E402
from model.adapt import Adapt, AdaptConfig, votes  # noqa: E402
from model.synth_lane import Pulse, SynthLane, bench_prbs, prbs7_bits  # noqa: E402

ONES = 0xFFFFFFFF
ALT = 0x55555555          # data[2i] = 1, data[2i+1] = 0: every sample of block 1 valid

# The hand word. p = 0b110: p[2] = 1, p[1] = 1, p[0] = 0. data bits 0, 1, 2, 6, 7 set (0xC7).
#   i = 0 (k = 1): d(k-1) = data[0] = 1, d(k) = data[1] = 1, d(k-2) = p[2] = 1, d(k-3) = p[1] = 1  -> block 0
#   i = 1 (k = 3): d(k-1) = data[2] = 1, d(k) = data[3] = 0, d(k-2) = data[1] = 1, d(k-3) = data[0] = 1 -> block 1
#   i = 2 (k = 5): d(k-1) = data[4] = 0                                                          -> never
#   i = 3 (k = 7): d(k-1) = data[6] = 1, d(k) = data[7] = 1, d(k-2) = data[5] = 0, d(k-3) = data[4] = 0 -> block 0
#   i >= 4: d(k-1) = data[2i] = 0                                                                -> never
# err = 0x8207: bits 0, 1, 2, 9, 15 set: s0 = +1, s1 = +1, s3 = -1; bits 2, 9, 15 sit on samples never valid.
HAND_DATA, HAND_ERR, HAND_P = 0xC7, 0x8207, 0b110
# block 0, samples 0 and 3: V_h1 = +1 - 1 = 0; V_dl = +1*(+1) - 1*(+1) = 0;
#   V_h2 = +1*(+1) + (-1)*(-1) = 2; V_ct = +1*(+1) + (-1)*(-1) = 2
HAND_BLOCK0 = (0, 0, 2, 2)
# block 1, sample 1: V_h1 = +1; V_dl = +1*(-1) = -1; V_h2 = +1*(+1) = 1; V_ct = +1*(+1) = 1
HAND_BLOCK1 = (1, -1, 1, 1)


def cfg(**kw):
    """The hand counts below take a CTLE vote as one count of c_ct (sh_ct 0, not the register's reset 2)."""
    return AdaptConfig(**{"sh_ct": 0, **kw})


def counters(ad):
    return ad.c_h1, ad.c_dl, ad.c_h2, ad.c_ct


def adapting(c):
    """A core after its load, put at the first word of an adaptation block 0 (b = 2) with run = 1 in the word
    before: where a step's first detector pair leaves it (th_q that block's threshold)."""
    ad = Adapt(c)
    ad.b, ad.wi, ad.run_q = 2, 0, True
    ad.th_q = ad.th_block(2)
    return ad


def flush(ad):
    """A word of zeros (run = 1; no d(k-1) = 1, so no valid sample): the counters take the votes held from the
    word before; the schedule moves on by a word; p = 0."""
    return ad.word(0, 0, True, False)


def frozen(ad, data):
    """A frozen word (run = 1, freeze = 1, no vote): the counters take the votes held from the word before; an
    adaptation block is left for a detector pair (a jump)."""
    return ad.word(data, 0, True, True)


class VotesTest(unittest.TestCase):
    def test_hand_word_block0(self):
        self.assertEqual(votes(HAND_DATA, HAND_ERR, HAND_P, 0, False, True, False), HAND_BLOCK0)

    def test_hand_word_block1(self):
        self.assertEqual(votes(HAND_DATA, HAND_ERR, HAND_P, 1, False, True, False), HAND_BLOCK1)

    def test_hand_word_with_other_history(self):
        # p = 0: sample 0 sees d(k-2) = d(k-3) = 0: V_h2 = +1*(-1) + (-1)*(-1) = 0, V_ct the same
        self.assertEqual(votes(HAND_DATA, HAND_ERR, 0, 0, False, True, False), (0, 0, 0, 0))

    def test_error_bits_on_invalid_samples_do_not_count(self):
        self.assertEqual(votes(HAND_DATA, HAND_ERR & ~0x8204, HAND_P, 0, False, True, False), HAND_BLOCK0)
        self.assertEqual(votes(HAND_DATA, HAND_ERR | 0x7FF0, HAND_P, 1, False, True, False), HAND_BLOCK1)

    def test_flipped_error_bit_must_fail(self):
        # err[3] flipped to 1: block 0 votes become (2, 2, 0, 0); the hand expectation must no longer hold
        flipped = votes(HAND_DATA, HAND_ERR ^ 0x8, HAND_P, 0, False, True, False)
        self.assertEqual(flipped, (2, 2, 0, 0))
        self.assertNotEqual(flipped, HAND_BLOCK0)
        with self.assertRaises(AssertionError):
            self.assertEqual(flipped, HAND_BLOCK0)

    def test_gates(self):
        for blank, run, freeze in ((True, True, False), (False, False, False), (False, True, True)):
            self.assertEqual(votes(HAND_DATA, HAND_ERR, HAND_P, 0, blank, run, freeze), (0, 0, 0, 0))
        # the core's own gates: a probe, or a detector block, votes nothing either
        for b, probe in ((2, True), (0, False), (1, False)):
            ad = adapting(cfg(blank_words=0))
            ad.b, ad.p = b, HAND_P
            ad.word(HAND_DATA, HAND_ERR, True, False, probe)
            self.assertEqual(ad.q, (0, 0, 0, 0))
        ad = adapting(cfg(blank_words=0))
        ad.p = HAND_P
        ad.word(HAND_DATA, HAND_ERR, True, False)
        self.assertEqual(ad.q, HAND_BLOCK0)

    def test_full_words(self):
        self.assertEqual(votes(ONES, 0xFFFF, 0b111, 0, False, True, False), (16, 16, 16, 16))
        self.assertEqual(votes(ONES, 0x0000, 0b111, 0, False, True, False), (-16, -16, -16, -16))
        # p = 0: sample 0 sees d(k-2) = d(k-3) = 0, so 15 - 1 on h2 and ctle
        self.assertEqual(votes(ONES, 0xFFFF, 0, 0, False, True, False), (16, 16, 14, 14))
        self.assertEqual(votes(ONES, 0xFFFF, 0b111, 1, False, True, False), (0, 0, 0, 0))   # no current 0
        # ALT in block 1: d(k-2) = 0 and d(k-3) = 1 (p[1] = 1 for sample 0 here)
        self.assertEqual(votes(ALT, 0xFFFF, 0b010, 1, False, True, False), (16, -16, -16, 16))
        self.assertEqual(votes(ALT, 0xFFFF, 0b010, 0, False, True, False), (0, 0, 0, 0))


class CoreTest(unittest.TestCase):
    def test_reset_state_is_load(self):
        ad = Adapt(cfg(rst_ctle=5, rst_h1=-3, rst_dl=7, rst_h2=-9, los_lvl=3))
        self.assertEqual(counters(ad), (-3 * 64, 7 * 64, -9 * 64, 5 * 512))
        self.assertEqual((ad.b, ad.wi, ad.run_q, ad.p), (0, 0, False, 0))
        c = ad.codes()
        # the schedule restarts at the first detector block: th_er its level
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle, c.th_er, c.flag_bits()), (-3, 7, -9, 5, 3, 0))

    def test_one_word_update(self):
        ad = adapting(cfg(blank_words=0, sh_tap=1, sh_ct=2))
        ad.p = HAND_P
        c = ad.word(HAND_DATA, HAND_ERR, True, False)
        # block 0 votes (0, 0, 2, 2) are held; the counters move at the end of the next word
        self.assertEqual(ad.q, HAND_BLOCK0)
        self.assertEqual(counters(ad), (0, 40 * 64, 0, 8 * 512))
        self.assertEqual(ad.p, 0b000)          # data[31:29] of 0xC7
        self.assertEqual((ad.b, ad.wi), (2, 1))
        c = flush(ad)
        # c_h2 = 2 << 1 = 4, c_ct = 8*512 + (2 << 2)
        self.assertEqual(counters(ad), (0, 40 * 64, 4, 8 * 512 + 8))
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle), (0, 40, 0, 8))
        self.assertEqual(ad.q, (0, 0, 0, 0))

    def test_votes_act_one_word_later_and_th_er_one_more(self):
        # ONES words in block 0: +16 each; the codes move one word after the votes, th_er one word after them
        ad = adapting(cfg(blank_words=0, sh_tap=6, rst_h1=0, rst_dl=40))
        ad.p = 0b111
        out = [ad.word(ONES, 0xFFFF, True, False) for _ in range(4)]
        self.assertEqual([c.h1 for c in out], [0, 16, 32, 48])
        self.assertEqual([c.dl for c in out], [40, 56, 72, 79])         # 127 - 48 = 79 cuts dLev
        self.assertEqual([c.th_er for c in out], [40, 40, 72, 104])     # h1 + dLev of the word before

    def test_blanking(self):
        # L = 4, one blank word: the first word of b = 2, 3, 4 blanked; all-ones words count only in the
        # block-0 words of b = 2 (wi = 1, 2, 3); b = 3 is block 1 (no current 0), b = 4's first word is blank
        ad = adapting(cfg(blk_log2=2, blank_words=1))
        for _ in range(9):
            ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual(counters(ad), (48, 40 * 64 + 48, 48, 8 * 512 + 48))
        self.assertEqual((ad.b, ad.wi), (4, 1))

    def test_blank_words_beyond_block_blank_everything(self):
        ad = adapting(cfg(blk_log2=1, blank_words=15))
        for _ in range(20):
            ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual(counters(ad), (0, 40 * 64, 0, 8 * 512))

    def test_freeze_moves_nothing_and_leaves_for_a_pair(self):
        # the first frozen word of an adaptation block jumps to D+ (b = 0); the next four are D+ words
        for gate in ("freeze", "probe"):
            ad = adapting(cfg(blank_words=0))
            for _ in range(5):
                ad.word(ONES, 0xFFFF, True, gate == "freeze", gate == "probe")
            self.assertEqual(counters(ad), (0, 40 * 64, 0, 8 * 512))
            self.assertEqual((ad.b, ad.wi, ad.th_q), (0, 4, 2))
            self.assertEqual(ad.p, 0b111)

    def test_run0_restarts_the_schedule_and_keeps_history(self):
        ad = adapting(cfg(blank_words=0))
        for _ in range(3):
            ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual((ad.b, ad.wi), (2, 3))
        frozen(ad, ONES)                       # the third word's votes
        before = counters(ad)
        ad.word(0xA0000000, 0xFFFF, False, False)
        self.assertEqual(counters(ad), before)
        self.assertEqual((ad.b, ad.wi, ad.run_q), (0, 0, False))
        self.assertEqual(ad.p, 0b101)          # updated although run = 0
        # an adaptation block again: sample 0 sees d(k-2) = p[2] = 1 and d(k-3) = p[1] = 0
        ad.b, ad.wi, ad.run_q = 2, 0, True
        c0 = counters(ad)
        ad.word(0b11, 0x0001, True, False)     # only sample 0 valid (block 0), s = +1
        flush(ad)
        self.assertEqual(ad.c_h2 - c0[2], 1)   # s*d±(k-2) = +1
        self.assertEqual(ad.c_ct - c0[3], -1)  # s*d±(k-3) = -1

    def test_floor_of_negative_counters(self):
        self.assertEqual((-1 >> 6, -64 >> 6, -65 >> 6, 63 >> 6), (-1, -1, -2, 0))
        ad = adapting(cfg(blank_words=0))
        ad.word(0b11, 0x0000, True, False)     # only sample 0 valid, s = -1, p = 0: d(k-2) = d(k-3) = 0
        c = flush(ad)
        self.assertEqual(counters(ad), (-1, 40 * 64 - 1, 1, 8 * 512 + 1))
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle), (-1, 39, 0, 8))   # floor, not toward zero
        self.assertEqual(c.th_er, 0 + 40)                                 # the codes before the update
        self.assertEqual(flush(ad).th_er, -1 + 39)                        # the next word: wi = 3, block 0
        ad = adapting(cfg(blank_words=0))
        ad.p = 0b100                           # d(k-2) = p[2] = 1 for sample 0: V_h2 = -1
        ad.word(0b11, 0x0000, True, False)
        c = flush(ad)
        self.assertEqual((ad.c_h2, c.h2), (-1, -1))
        ad = adapting(cfg(blank_words=0, sh_tap=6))
        ad.word(0b11, 0x0000, True, False)     # V_h1 = -1 << 6: exactly one code down
        c = flush(ad)
        self.assertEqual((ad.c_h1, c.h1, ad.c_dl, c.dl), (-64, -1, 39 * 64, 39))

    def test_clamp_h1_h2_ct_top(self):
        # blk_log2 = 8: block 0 for the first 256 words
        ad = adapting(cfg(blk_log2=8, blank_words=0, rst_h1=127, rst_h2=63, rst_ctle=15, rst_dl=0))
        ad.p = 0b111                                  # as if an all-ones word came before
        for n in range(4):                            # three words' votes taken, the fourth's held
            c = ad.word(ONES, 0xFFFF, True, False)
            self.assertEqual(c.flag_bits(), 0)
        self.assertEqual((ad.c_h1, ad.c_h2, ad.c_ct), (127 * 64 + 48, 63 * 64 + 48, 15 * 512 + 48))
        c = ad.word(ONES, 0xFFFF, True, False)         # +64 passes the top (code*64 + 63)
        self.assertEqual((ad.c_h1, ad.c_h2, ad.c_ct), (127 * 64 + 63, 63 * 64 + 63, 15 * 512 + 64))
        # dLev: bound (127 - 127)*64 + 63 = 63; c_dl = 0 + 64 cut to 63 in the same word
        self.assertEqual(ad.c_dl, 63)
        self.assertEqual(c.flags, {"h1": True, "dl": True, "h2": True, "ct": False})
        c = ad.word(0, 0, True, False)                # the fifth word's votes: +16 more, cut again
        self.assertEqual(counters(ad), (127 * 64 + 63, 63, 63 * 64 + 63, 15 * 512 + 80))
        c = ad.word(0, 0, True, False)                # no valid sample: nothing moves, flags stay
        self.assertEqual(counters(ad), (127 * 64 + 63, 63, 63 * 64 + 63, 15 * 512 + 80))
        self.assertEqual(c.flag_bits(), 0b0111)
        # p = 0 now: the next word gives V_ct = 14, then 16 a word: 80 + 14 + 26*16 = 510 stays under 511
        for _ in range(28):
            c = ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual((ad.c_ct, c.flags["ct"]), (15 * 512 + 510, False))
        c = ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual(ad.c_ct, 15 * 512 + 511)
        self.assertTrue(c.flags["ct"])

    def test_dl_top_flag(self):
        ad = adapting(cfg(blank_words=0, rst_h1=127, rst_dl=0))
        for _ in range(5):
            c = ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual((ad.c_dl, c.dl), (63, 0))
        self.assertTrue(c.flags["dl"])

    def test_clamp_bottoms(self):
        ad = adapting(cfg(blank_words=0, rst_h1=-127, rst_h2=-63, rst_ctle=0, rst_dl=0))
        ad.p = 0b111
        ad.word(ONES, 0x0000, True, False)            # every vote -16
        c = flush(ad)
        self.assertEqual(counters(ad), (-127 * 64, 0, -63 * 64, 0))
        self.assertEqual(c.flag_bits(), 0xF)
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle, c.th_er), (-127, 0, -63, 0, -127))

    def test_dl_clamp_against_new_h1(self):
        # h1 100 -> 101 on the 4th word; c_dl = 26*64 + 64 = 1728 fits under the old bound (27*64 + 63 = 1791)
        # but not under the new one (26*64 + 63 = 1727)
        ad = adapting(cfg(blank_words=0, rst_h1=100, rst_dl=26))
        for _ in range(4):                              # three words' votes taken
            c = ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual((ad.c_h1, ad.c_dl, c.flags["dl"]), (100 * 64 + 48, 26 * 64 + 48, False))
        c = ad.word(ONES, 0xFFFF, True, False)
        self.assertEqual((ad.c_h1, ad.c_dl), (101 * 64, 26 * 64 + 63))
        self.assertEqual((c.h1, c.dl, c.flags["dl"], c.flags["h1"]), (101, 26, True, False))

    def test_dl_clamp_against_negative_h1(self):
        # block 1 words (b = 3 and 5 with L = 2: words 2, 3, 6, 7), err 0: V_h1 = -16, V_dl = +16
        ad = adapting(cfg(blk_log2=1, blank_words=0, rst_h1=-100, rst_dl=26))
        for _ in range(8):
            ad.word(ALT, 0x0000, True, False)
        c = frozen(ad, ALT)
        self.assertEqual((ad.c_h1, ad.c_dl), (-101 * 64, 26 * 64 + 63))
        self.assertEqual((c.h1, c.dl, c.flags["dl"]), (-101, 26, True))

    def test_schedule_and_th_er(self):
        # L = 2, the levels +3 and 1 - 3 = -2; after word n th_er is the next word's block's threshold
        ad = Adapt(cfg(blk_log2=1, blank_words=0, rst_h1=5, rst_dl=40, los_lvl=3))
        ths = [ad.word(0, 0, True, False).th_er for _ in range(2)]
        # the first run word restarts (run was 0): D+ again from its first word
        self.assertEqual((ths, ad.b, ad.wi), ([3, 3], 0, 1))
        ths = [ad.word(0, 0, True, False).th_er for _ in range(32)]
        # D+ 1 word more, D- 2, then the adaptation blocks 2 .. 15, 2 words each (0 1 0 1 ...), then D+
        self.assertEqual(ths, [-2, -2] + [45, 45, -35, -35] * 7 + [3, 3])
        self.assertEqual((ad.b, ad.wi), (0, 1))
        # run = 0: detector blocks only, D+ D- D+ ...; the word that changes run restarts at D+
        ths = [ad.word(0, 0, False, False).th_er for _ in range(6)]
        self.assertEqual(ths, [3, 3, -2, -2, 3, 3])
        # hold (a calibration) keeps the schedule at its start
        ths = [ad.word(0, 0, False, False, hold=True).th_er for _ in range(3)]
        self.assertEqual((ths, ad.b, ad.wi), ([3, 3, 3], 0, 0))

    def test_schedule_jumps_and_cycle(self):
        # blk_log2 8: L = 256; a jump from the middle of an adaptation block starts D+ at its first word
        ad = adapting(cfg(blk_log2=8, blank_words=0))
        ad.b, ad.wi = 15, 255                           # the last word of the cycle: D+ next
        c = ad.word(0, 0, True, False)
        self.assertEqual((ad.b, ad.wi, c.th_er), (0, 0, 2))
        ad.b, ad.wi = 1, 255                            # the last word of D-: adaptation block 2 next (run)
        c = ad.word(0, 0, True, False)
        self.assertEqual((ad.b, ad.wi, c.th_er), (2, 0, 40))
        ad.b, ad.wi = 7, 100
        c = ad.word(0, 0, True, False, True)            # a probe in an adaptation block: a jump
        self.assertEqual((ad.b, ad.wi, c.th_er), (0, 0, 2))
        ad.b, ad.wi = 1, 100
        c = ad.word(0, 0, True, True, True)             # freeze and probe in a detector block: no jump
        self.assertEqual((ad.b, ad.wi, c.th_er), (1, 101, -1))
        s = ad.sched(True, False, False)
        self.assertEqual((s.adapt, s.dcnt, s.dstart, s.dend, s.jump), (False, True, False, False, False))

    def test_load_restores_reset_codes_and_clears_flags(self):
        ad = adapting(cfg(blank_words=0, rst_h1=-127))
        ad.word(ONES, 0x0000, True, False)
        ad.word(ONES, 0x0000, True, False)             # the first word's votes cut h1
        self.assertTrue(ad.flags["h1"])
        self.assertNotEqual(ad.q, (0, 0, 0, 0))        # votes held at the load: dropped
        ad.load()
        self.assertEqual(counters(ad), (-127 * 64, 40 * 64, 0, 8 * 512))
        self.assertEqual((ad.b, ad.wi, ad.p, ad.q, ad.codes().flag_bits(), ad.codes().th_er),
                         (0, 0, 0b111, (0, 0, 0, 0), 0, 2))
        frozen(ad, ONES)                                # no held vote moves h2 or ctle; dLev cut to 127 - 127
        self.assertEqual(counters(ad), (-127 * 64, 63, 0, 8 * 512))

    def set_codes(self, ad, h1, dl, h2, ct):
        ad.c_h1, ad.c_dl, ad.c_h2, ad.c_ct = h1 * 64, dl * 64, h2 * 64, ct * 512

    def test_freeze_takes_the_rounded_mean(self):
        # avg_log2 2: four words summed; the codes of each word as they stand before its update (run 0: no vote)
        ad = Adapt(cfg(avg_log2=2))
        seen = [(-1, 30, -5, 9), (-2, 31, -6, 10), (-2, 30, -6, 10), (-1, 31, -5, 9)]
        for i, codes in enumerate(seen):
            self.set_codes(ad, *codes)
            ad.word(0, 0, False, False, avg=True)
            self.assertEqual(ad.n_acc, i + 1)
        self.set_codes(ad, 5, 5, 5, 5)                # a word of loss of signal in the window: not summed
        ad.word(0, 0, False, True, avg=True)
        self.assertEqual((ad.acc, ad.n_acc), ((-6, 122, -22, 38), 4))
        # means -1.5 -> -1 (half up), 30.5 -> 31, -5.5 -> -5, 9.5 -> 10; half a code of fraction
        c = ad.word(0, 0, False, False, fin=True)
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle), (-1, 31, -5, 10))
        self.assertEqual(counters(ad), (-64 + 32, 31 * 64 + 32, -5 * 64 + 32, 10 * 512 + 256))
        self.assertEqual((ad.acc, ad.n_acc), ((0, 0, 0, 0), 0))    # a word without avg clears the sums
        self.assertEqual(c.flag_bits(), 0)

    def test_freeze_drops_the_held_votes_and_the_next_word_clamps(self):
        ad = adapting(cfg(blank_words=0, avg_log2=1))
        # h1 63 and 64 with dLev 64 and 63: each word at dLev's clamp, the means (63.5, 63.5) round to 64 + 64
        self.set_codes(ad, 63, 64, 0, 8)
        ad.word(0, 0, True, False, avg=True)
        self.set_codes(ad, 64, 63, 0, 8)
        ad.word(ONES, 0xFFFF, True, False, avg=True)   # its votes held, to act at the next word
        self.assertNotEqual(ad.q, (0, 0, 0, 0))
        self.assertEqual(ad.acc, (127, 127, 0, 16))
        c = ad.word(0, 0, False, False, fin=True)     # the held votes are not taken: the means stand
        self.assertEqual((c.h1, c.dl, c.h2, c.ctle), (64, 64, 0, 8))
        self.assertFalse(c.flags["dl"])
        c = ad.word(0, 0, False, False)               # no vote: dLev's clamp against |h1| = 64 cuts it
        self.assertEqual((c.h1, c.dl), (64, 63))
        self.assertEqual(ad.c_dl, 63 * 64 + 63)
        self.assertTrue(c.flags["dl"])

    def test_freeze_sums_at_most_its_window(self):
        ad = Adapt(cfg(avg_log2=1))
        ad.word(0, 0, False, False, avg=True)
        ad.word(0, 0, False, False, avg=True)
        with self.assertRaises(ValueError):
            ad.word(0, 0, False, False, avg=True)

    def test_config_ranges(self):
        for bad in ({"blk_log2": 0}, {"blk_log2": 9}, {"blank_words": 16}, {"sh_tap": 7}, {"sh_ct": 10},
                    {"rst_h1": -128}, {"rst_dl": 128}, {"rst_h2": 64}, {"rst_ctle": 16}, {"los_lvl": 0},
                    {"los_lvl": 128}, {"avg_log2": -1}, {"avg_log2": 11}):
            with self.assertRaises(ValueError):
                AdaptConfig(**bad)


class SynthLaneTest(unittest.TestCase):
    def test_prbs_is_the_bench_generator(self):
        gen = prbs7_bits(0x15)
        self.assertEqual([next(gen) for _ in range(300)], bench_prbs.prbs7(300, seed=0x15))

    def test_word_bit_order(self):
        # no ISI, no noise, thresholds at 0: data is the sent stream, data[0] first; err[i] = data[2i+1]
        ad = Adapt(cfg(rst_h1=0, rst_dl=0))
        lane = SynthLane(ad, pulse=Pulse(pre=0, h0=100, h1=0, h2=0, h3_at0=0, h3_per_code=0))
        sent = bench_prbs.prbs7(64)
        w0 = lane._bits()
        w1 = lane._bits()
        bits = [(w0[0] >> j) & 1 for j in range(32)] + [(w1[0] >> j) & 1 for j in range(32)]
        self.assertEqual(bits, sent)
        self.assertEqual([(w0[1] >> i) & 1 for i in range(16)], [(w0[0] >> (2 * i + 1)) & 1 for i in range(16)])


def converge(adapt, nwords=3000, tail=1000, seed=5):
    lane = SynthLane(adapt, noise_mv=5.0, seed=seed)
    out = lane.run(nwords)
    last = [c for _, _, c in out[-tail:]]
    return sum(c.h1 for c in last) / tail, sum(c.dl for c in last) / tail


class SingleThreshold(Adapt):
    """The variant without alternation: every adaptation block is block 0 (error threshold h1 + dLev, current
    bit 1); the detector blocks as in the core."""

    def sched(self, run, freeze, probe):
        s = super().sched(run, freeze, probe)
        return s._replace(block=0) if s.adapt else s

    def th_block(self, b):
        return super().th_block(b if b < 2 else 2)


class DesignReviewSplitTest(unittest.TestCase):
    """Pulse: h0 = 100 mV (dLev 40 codes), h1 = 50 mV (h1 20 codes)."""

    SPLITS = ((0, 40), (30, 10))

    def test_alternating_thresholds_meet(self):
        (h1a, dla), (h1b, dlb) = [converge(Adapt(cfg(rst_h1=h, rst_dl=d))) for h, d in self.SPLITS]
        self.assertLessEqual(abs(h1a - h1b), 2)
        self.assertLessEqual(abs(dla - dlb), 2)
        for h1, dl in ((h1a, dla), (h1b, dlb)):            # and where the channel puts them
            self.assertLessEqual(abs(h1 - 20), 2)
            self.assertLessEqual(abs(dl - 40), 2)

    def test_single_threshold_keeps_the_split(self):
        (h1a, dla), (h1b, dlb) = [converge(SingleThreshold(cfg(rst_h1=h, rst_dl=d))) for h, d in self.SPLITS]
        # only h1 + dLev is observed (about 60 codes each); the difference stays where reset put it
        self.assertLessEqual(abs((h1a + dla) - (h1b + dlb)), 2)
        self.assertGreater(abs(h1a - h1b), 2)
        self.assertGreater(abs(dla - dlb), 2)


def reference(head, words):
    """A second reading of the contract, written apart from model/adapt.py and model/train.py's LosDet: bit
    lists, floor division, min/max clamps, the schedule as (block, word) counters. head: the file's first line;
    words: (data, err, run, hold, freeze, probe, avg, fin). Returns the file's outputs: codes, th_er, flags, los,
    probe."""
    blk_log2, blank_words, sh_tap, sh_ct, r_ct, r_h1, r_dl, r_h2, lvl, los_min, los_words, avg_log2 = head
    c = {"h1": r_h1 * 64, "dl": r_dl * 64, "h2": r_h2 * 64, "ct": r_ct * 512}
    frac = {"h1": 64, "dl": 64, "h2": 64, "ct": 512}
    sums = {k: 0 for k in c}                 # the freeze's sums of the codes (0 after the load)
    flag = {"h1": 0, "dl": 0, "h2": 0, "ct": 0}
    before = [0, 0, 0]                       # p[0], p[1], p[2] in time order: the three bits before data[0]
    held = (0, 0, 0, 0)                      # the votes of the word before (0 after the load)
    size = 2 ** blk_log2
    # the load word (data 0, run 0) after reset: the schedule at its start, run_q 0; los_det's load
    blk, wrd, run_q = 0, 0, 0
    prev = [0] * 32                          # the previous word's bits (0 after reset and the load word's data)
    quiet_run, live_run = 1, 0               # the load word's data (0 after 0) is quiet
    armed, prb, los = 0, 0, 1
    hits = {(s_, g_): 0 for s_ in (0, 1) for g_ in (0, 1)}    # the load word is D+'s first: counts cleared
    out = []

    def cut(name, x, lo, hi):
        if x < lo or x > hi:
            flag[name] = 1
        return min(max(x, lo), hi)

    for data, err, run, hold, freeze, probe, avg, fin in words:
        codes_now = {k: c[k] // frac[k] for k in c}
        bits = [(data >> j) & 1 for j in range(32)]
        e = [(err >> i) & 1 for i in range(16)]
        adapt_blk = blk >= 2
        blank = wrd < blank_words
        jump = bool(run and adapt_blk and (freeze or probe))
        d = before + bits
        vh1 = vdl = vh2 = vct = 0
        for i in range(16):
            k = 2 * i + 1 + 3
            if (run and not freeze and not probe and adapt_blk and not blank and d[k - 1] == 1
                    and d[k] == 1 - blk % 2):
                sgn = 1 if e[i] else -1
                vh1 += sgn
                vdl += sgn * (2 * d[k] - 1)
                vh2 += sgn * (2 * d[k - 2] - 1)
                vct += sgn * (2 * d[k - 3] - 1)
        (vh1, vdl, vh2, vct), held = held, (vh1, vdl, vh2, vct)
        # the next word's block
        if hold or run != run_q or jump:
            nblk, nwrd = 0, 0
        elif wrd == size - 1:
            nblk, nwrd = ((2 if run else 0) if blk == 1 else (blk + 1) % 16), 0
        else:
            nblk, nwrd = blk, wrd + 1
        h1, dl = c["h1"] // 64, c["dl"] // 64          # th_er: the codes before this word's update
        if nblk == 0:
            th = lvl
        elif nblk == 1:
            th = 1 - lvl
        else:
            th = min(max(h1 + dl if nblk % 2 == 0 else h1 - dl, -127), 127)
        if fin:
            # each counter at the rounded mean of its sums (half up: floor(s / 2^n + 1/2)), half a code over
            for k in c:
                c[k] = ((2 * sums[k] + 2 ** avg_log2) // 2 ** (avg_log2 + 1)) * frac[k] + frac[k] // 2
        else:
            c["h1"] = cut("h1", c["h1"] + vh1 * 2 ** sh_tap, -127 * 64, 127 * 64 + 63)
            c["h2"] = cut("h2", c["h2"] + vh2 * 2 ** sh_tap, -63 * 64, 63 * 64 + 63)
            c["ct"] = cut("ct", c["ct"] + vct * 2 ** sh_ct, 0, 15 * 512 + 511)
            c["dl"] = cut("dl", c["dl"] + vdl * 2 ** sh_tap, 0, (127 - abs(c["h1"] // 64)) * 64 + 63)
        for k in c:
            sums[k] = (sums[k] + (0 if freeze else codes_now[k])) if avg else 0
        # loss of signal: transitions within a phase, then the detector's hits by group d(k-2)
        ext = prev[30:] + bits
        trans = sum(1 for j in range(32) if ext[j + 2] != ext[j])
        quiet = trans < los_min
        quiet_run = min(quiet_run + 1, 255) if quiet else 0
        live_run = 0 if quiet else min(live_run + 1, 255)
        if jump:
            armed = 0
        elif not quiet and live_run >= los_words:
            armed = 1
        prb = 1 if (armed and quiet and quiet_run >= los_words) else 0
        if blk == 0 and wrd == 0:
            hits = {key: 0 for key in hits}
        if not adapt_blk and not blank:
            level = blk                                  # 0: D+ (a hit reads 1), 1: D- (a hit reads 0)
            seen = {0: 0, 1: 0}
            for i in range(16):
                grp = prev[31] if i == 0 else bits[2 * i - 1]
                if e[i] == 1 - level:
                    seen[grp] = 1
            for g_ in (0, 1):
                hits[(level, g_)] = min(hits[(level, g_)] + seen[g_], 255)
        if blk == 1 and wrd == size - 1:
            los = 0 if any(hits[(0, g_)] >= los_words and hits[(1, g_)] >= los_words for g_ in (0, 1)) else 1
        blk, wrd, run_q = nblk, nwrd, run
        before = d[-3:]
        prev = bits
        out.append((c["h1"] // 64, c["dl"] // 64, c["h2"] // 64, c["ct"] // 512, th,
                    flag["h1"] | flag["dl"] << 1 | flag["h2"] << 2 | flag["ct"] << 3, los, prb))
    return out


class VectorsTest(unittest.TestCase):
    LINE = re.compile(r"^[0-9A-F]{8} [0-9A-F]{4} [01] [01] [01] [01] [01] [01] -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ "
                      r"[0-9A-F] [01] [01]$")

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.files = {}
        for name, c, words, kw in vectors.mixes():
            path = os.path.join(cls.tmp.name, name)
            vectors.write_file(path, c, words, **kw)
            with open(path) as f:
                cls.files[name] = f.read().split("\n")

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def rows(self, name):
        lines = self.files[name]
        return [ln.split() for ln in lines[2:2 + int(lines[1])]]

    def test_format_and_counts(self):
        total = 0
        for name, lines in self.files.items():
            self.assertTrue(name.startswith("adapt_") and name.endswith(".vec"))
            self.assertEqual(len(lines[0].split()), 12)
            n = int(lines[1])
            self.assertEqual(lines[2 + n:], [""])
            for ln in lines[2:2 + n]:
                self.assertRegex(ln, self.LINE)
            total += n
        self.assertLessEqual(total, 70000)

    def test_files_agree_with_a_second_reading(self):
        for name, lines in self.files.items():
            head = tuple(int(x) for x in lines[0].split())
            rows = self.rows(name)
            words = [(int(r[0], 16), int(r[1], 16)) + tuple(int(x) for x in r[2:8]) for r in rows]
            got = [tuple(int(x) for x in r[8:13]) + (int(r[13], 16), int(r[14]), int(r[15])) for r in rows]
            ref = reference(head, words)
            for n, (a, b) in enumerate(zip(got, ref)):
                self.assertEqual(a, b, "%s word %d" % (name, n))
            self.assertEqual(len(got), len(ref))

    def test_a_changed_rule_must_fail(self):
        # must fail: the second reading with the groups of the detector's hits merged (the h2 tap's d(k-2)
        # ignored) or the D- level at -los_lvl differs from the files somewhere
        name = "adapt_los_lane.vec"
        head = tuple(int(x) for x in self.files[name][0].split())
        rows = self.rows(name)
        words = [(int(r[0], 16), int(r[1], 16)) + tuple(int(x) for x in r[2:8]) for r in rows]
        got = [tuple(int(x) for x in r[8:13]) + (int(r[13], 16), int(r[14]), int(r[15])) for r in rows]
        self.assertEqual(got, reference(head, words))
        self.assertNotEqual(got, reference(head[:8] + (head[8] + 1,) + head[9:], words))     # other levels
        self.assertNotEqual(got, reference(head[:10] + (head[10] + 1,) + head[11:], words))  # los_words + 1
        # and the freeze over a window of twice the words (the sums halved) differs on a file with steps
        name = "adapt_lane_reset.vec"
        head = tuple(int(x) for x in self.files[name][0].split())
        rows = self.rows(name)
        words = [(int(r[0], 16), int(r[1], 16)) + tuple(int(x) for x in r[2:8]) for r in rows]
        got = [tuple(int(x) for x in r[8:13]) + (int(r[13], 16), int(r[14]), int(r[15])) for r in rows]
        self.assertEqual(got, reference(head, words))
        self.assertNotEqual(got, reference(head[:11] + (head[11] + 1,), words))

    def test_mixes_cover_the_brief(self):
        heads = [tuple(int(x) for x in lines[0].split()) for lines in self.files.values()]
        self.assertTrue({1, 8} <= {h[0] for h in heads})
        self.assertTrue({0, 15} <= {h[1] for h in heads})
        self.assertTrue(any(h[2] and h[3] for h in heads))
        self.assertTrue({1, 2, 3} <= {h[8] for h in heads})
        rows = self.rows("adapt_clamps.vec")
        self.assertEqual({int(r[8]) for r in rows} & {-127, 127}, {-127, 127})
        self.assertEqual({int(r[10]) for r in rows} & {-63, 63}, {-63, 63})
        self.assertEqual({int(r[11]) for r in rows} & {0, 15}, {0, 15})
        self.assertEqual(rows[-1][13], "F")
        rows = self.rows("adapt_random.vec")
        self.assertEqual({(r[2], r[4]) for r in rows}, {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")})
        self.assertEqual({r[3] for r in rows} | {r[5] for r in rows}, {"0", "1"})
        # the freeze: avg with and without freeze, fin after a window, inside one and elsewhere
        self.assertEqual({(r[4], r[6]) for r in rows}, {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")})
        self.assertEqual({(r[6], r[7]) for r in rows}, {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")})
        # the sequencer's steps: a fin after each; a fin whose means sit beyond dLev's clamp, cut at the next word
        self.assertEqual(sum(r[7] == "1" for r in self.rows("adapt_lane_reset.vec")), 2)
        rows = self.rows("adapt_freeze_clamps.vec")
        over = [i for i, r in enumerate(rows) if r[7] == "1" and int(r[9]) + abs(int(r[8])) > 127]
        self.assertTrue(over)
        self.assertTrue(all(int(rows[i + 1][9]) + abs(int(rows[i + 1][8])) <= 127 for i in over))
        # loss of signal: risen and fallen in the loop, and the probe raised, in the closed-loop files
        for name in ("adapt_los_lane.vec", "adapt_los_lvl1.vec"):
            los = [r[14] for r in self.rows(name)]
            self.assertIn("0", los)
            self.assertTrue(any(a == "0" and b == "1" for a, b in zip(los, los[1:])), name)
        self.assertIn("1", [r[15] for r in self.rows("adapt_los_lane.vec")])
        # the idle line at the reset codes: los never falls while the far end is idle (its first 2,000 words)
        self.assertEqual({r[14] for r in self.rows("adapt_los_idle.vec")[:2000]}, {"1"})

if __name__ == "__main__":
    unittest.main()
