"""Bench vectors for the logic bench's bit-exact case of `adapt` and `los_det`: `python -m model.vectors OUTDIR`.

Follows doc/logic.md, "Adaptation core" and "Loss of signal": each file is a stream of words (data, err, and
adapt's inputs run, hold, freeze, probe, avg, fin), the codes that model/adapt.py gives after each word, and what
model/train.py's LosDet gives after it (los, probe), fed with the word's data and err and the core's schedule of
that word, from reset and one load word (data 0). In the closed-loop files freeze and probe are LosDet's of the
word before, as rx_logic wires them; in the others they are drawn. avg and fin are the sequencer's (an adapt step
of the closed-loop files: avg in its last 2^avg_log2 words without loss of signal, fin on the word after it), or
drawn: windows of at most 2^avg_log2 words, a fin after some of them and at random words. Every stream comes from a
fixed seed. File format (text):

    line 1: blk_log2 blank_words sh_tap sh_ct rst_ctle rst_h1 rst_dl rst_h2 los_lvl los_min los_words avg_log2
    line 2: nwords
    then a line a word: DATA ERR run hold freeze probe avg fin h1 dl h2 ctle th_er flags los probe_out
        DATA 8 hex digits, ERR 4 hex digits, run, hold, freeze, probe, avg and fin 0/1, the codes and th_er signed
        decimal
        (after the word's update; th_er for the next word), flags 1 hex digit (bit0 h1, bit1 dl, bit2 h2, bit3
        ct, sticky), los and probe_out 0/1 (los_det's registers after the word).
"""

import os
import random
import sys

from model.adapt import Adapt, AdaptConfig
from model.synth_lane import Pulse, SynthLane
from model.train import LosDet

LOS_MIN, LOS_WORDS = 4, 4          # LOSCFG's reset values, for every file but the one that sets its own


def rand_err(rng, q):
    """16 error samples, each 1 with probability q."""
    e = 0
    for i in range(16):
        if rng.random() < q:
            e |= 1 << i
    return e


def load_word(ad, los):
    """The load word that every file's stream follows (data 0, run 0): LosDet takes it with the core's schedule
    at reset (b = 0, wi = 0), then the load."""
    los.word(0, 0, ad.sched(False, False, False))
    los.load()


def lane_words(cfg, schedule, los_min=LOS_MIN, los_words=LOS_WORDS, **lane_kw):
    """Closed-loop synthetic lane with loss of signal, as rx_logic wires them: freeze and probe are LosDet's of
    the word before. schedule: list of (nwords, run, hold, idle, freeze): idle the far end sends nothing;
    freeze True forces freeze (and no probe) in place of LosDet's; or ("step", adapt_len, idle): an adapt step as
    the sequencer runs it, run until adapt_len words without loss of signal, avg in the last 2^avg_log2 of them,
    then the word after it (run 0) with fin. Returns [(data, err, run, hold, freeze, probe, avg, fin)]."""
    ad = Adapt(cfg)
    lane = SynthLane(ad, **lane_kw)
    los = LosDet(los_min, los_words)
    load_word(ad, los)
    words = []

    def one(run, hold, force, avg=False, fin=False):
        freeze, probe = (1, 0) if force else (los.los, los.probe)
        s = ad.sched(run, freeze, probe)
        data, err = lane._bits()
        ad.word(data, err, run, bool(freeze), bool(probe), hold, avg, fin)
        los.word(data, err, s)
        words.append((data, err, int(run), int(hold), int(freeze), int(probe), int(avg), int(fin)))
        return freeze

    for entry in schedule:
        if entry[0] == "step":
            _, adapt_len, lane.idle = entry
            good = 0
            while good < adapt_len:
                good += 0 if one(True, False, False, avg=good >= adapt_len - (1 << cfg.avg_log2)) else 1
            one(False, False, False, fin=adapt_len >= 1 << cfg.avg_log2)
            continue
        n, run, hold, idle, force = entry
        lane.idle = idle
        for _ in range(n):
            one(run, hold, force)
    return words


def random_words(seed, nwords, run_p=0.8, freeze_p=0.15, seg_max=300, hold_p=0.05, probe_p=0.1, avg_log2=None):
    """Random words in segments of random length; each segment draws run, hold, freeze, probe and an error
    bias. With avg_log2, windows of avg (each of 1 .. 2^avg_log2 words, a word without avg after it), a fin on
    the word after half of them and on 1 % of the others, drawn apart from the rest."""
    rng = random.Random(seed)
    rng_g = random.Random(seed + 1000)       # hold and probe apart, so the rest of the stream is the seed's own
    words = []
    while len(words) < nwords:
        n = rng.randint(1, seg_max)
        run = int(rng.random() < run_p)
        freeze = int(rng.random() < freeze_p)
        hold = int(rng_g.random() < hold_p)
        probe = int(rng_g.random() < probe_p)
        q = rng.choice((0.1, 0.3, 0.5, 0.7, 0.9))
        for _ in range(min(n, nwords - len(words))):
            words.append((rng.getrandbits(32), rand_err(rng, q), run, hold, freeze, probe))
    marks = [(0, 0)] * nwords
    if avg_log2 is not None:
        rng_a = random.Random(seed + 2000)
        i = 0
        while i < nwords:
            if rng_a.random() < 0.02:
                n = rng_a.randint(1, 1 << avg_log2)
                for j in range(i, min(i + n, nwords)):
                    marks[j] = (1, int(rng_a.random() < 0.01))
                i += n
                if i < nwords:
                    marks[i] = (0, int(rng_a.random() < 0.5))
            else:
                marks[i] = (0, int(rng_a.random() < 0.01))
            i += 1
    return [w + m for w, m in zip(words, marks)]


def clamp_words(seed):
    """Crafted segments that drive h1, dLev, h2 and ctle into both ends of their clamps."""
    rng = random.Random(seed)
    ones, alt = 0xFFFFFFFF, 0x55555555      # alt: data[2i] = 1, data[2i+1] = 0 (block 1's samples)
    segs = [
        (1200, lambda: ones, lambda: 0xFFFF),   # every vote +: h1, h2, ctle up to their tops, dLev cut by h1
        (2200, lambda: ones, lambda: 0x0000),   # every vote -: h1 to -127, dLev to 0, h2 to -63, ctle to 0
        (300, lambda: alt, lambda: 0x0000),     # block 1: dLev pushed up against 127 - |h1| = 0
        (1200, lambda: alt, lambda: 0xFFFF),    # block 1: h1 up, dLev down (at 0)
        (1500, lambda: rng.getrandbits(32), lambda: rand_err(rng, 0.95)),
        (1500, lambda: rng.getrandbits(32) | 0xAAAAAAAA, lambda: rand_err(rng, 0.05)),
    ]
    words = []
    for n, data, err in segs:
        for _ in range(n):
            words.append((data(), err(), 1, 0, 0, 0, 0, 0))
    return words


def mixes():
    """(file name, AdaptConfig, words, write_file's keywords) for every file."""
    out = []
    cfg = AdaptConfig()                               # two adapt steps, each frozen at its last 1,024 words' mean
    out.append(("adapt_lane_reset.vec", cfg,
                lane_words(cfg, [("step", 4000, False), (200, False, False, False, False), ("step", 1800, False),
                                 (100, False, False, False, False)], noise_mv=5.0, seed=11), {}))
    cfg = AdaptConfig(rst_ctle=3, rst_h1=30, rst_dl=10, rst_h2=-5, avg_log2=6)
    out.append(("adapt_lane_split.vec", cfg,
                lane_words(cfg, [(1500, True, False, False, False), (37, True, False, False, True),
                                 (50, False, False, False, False), (9, False, False, False, True),
                                 ("step", 2400, False)],
                           noise_mv=4.0, offset_mv=3.0, seed=12, prbs_seed=0x15), {}))
    cfg = AdaptConfig(blk_log2=3, blank_words=1, avg_log2=3)
    out.append(("adapt_random.vec", cfg, random_words(13, 8000, avg_log2=3), {}))
    cfg = AdaptConfig(blk_log2=2, blank_words=0)
    out.append(("adapt_clamps.vec", cfg, clamp_words(14), {}))
    cfg = AdaptConfig(sh_tap=3, sh_ct=5)
    out.append(("adapt_shift_lane.vec", cfg,
                lane_words(cfg, [(3000, True, False, False, False)], noise_mv=5.0, seed=15,
                           pulse=Pulse(h1=80.0, h2=-30.0, h3_at0=60.0)), {}))
    cfg = AdaptConfig(blk_log2=5, blank_words=3, sh_tap=6, sh_ct=9, rst_ctle=15, rst_h1=-127, rst_dl=0,
                      rst_h2=63)
    out.append(("adapt_shift_random.vec", cfg, random_words(16, 4000, avg_log2=10), {}))
    cfg = AdaptConfig(blk_log2=1, blank_words=0, avg_log2=5)
    out.append(("adapt_blk1.vec", cfg,
                lane_words(cfg, [(2500, True, False, False, False)], noise_mv=5.0, seed=17)
                + random_words(18, 2000, avg_log2=5), {}))
    cfg = AdaptConfig(blk_log2=8, blank_words=15)
    out.append(("adapt_blk8.vec", cfg,
                lane_words(cfg, [(6000, True, False, False, False)], noise_mv=5.0, seed=19), {}))
    cfg = AdaptConfig(blk_log2=1, blank_words=15)     # every word blanked: nothing moves
    out.append(("adapt_blank_all.vec", cfg, random_words(20, 500), {}))
    cfg = AdaptConfig(blk_log2=4, blank_words=15)     # one word in 16 used
    out.append(("adapt_blank15.vec", cfg, random_words(21, 3000, run_p=0.9, freeze_p=0.05), {}))
    # Reset codes that break dLev <= 127 - |h1|: the first word's update cuts c_dl (literal reading of the
    # contract: the clamps run at the end of every word, run or not).
    cfg = AdaptConfig(rst_h1=100, rst_dl=100, rst_h2=-63, rst_ctle=0, avg_log2=2)
    out.append(("adapt_reset_cut.vec", cfg, random_words(22, 400, run_p=0.5, freeze_p=0.3, seg_max=40,
                                                         avg_log2=2), {}))
    # The freeze at the clamps: windows of two words and a fin after each, while h1, dLev, h2 and ctle run into
    # their clamps; where h1's and dLev's means both round up against dLev's clamp the next word cuts dLev.
    cfg = AdaptConfig(blk_log2=2, blank_words=0, avg_log2=1)
    out.append(("adapt_freeze_clamps.vec", cfg,
                [w[:6] + ((1, 0) if i % 7 < 2 else (0, 1) if i % 7 == 2 else (0, 0))
                 for i, w in enumerate(clamp_words(27)[:3400])], {}))
    # Loss of signal in the loop (DR25): the far end idle and back, at the request (run 0) and mid-step, a
    # calibration between; the levels 1 and 3 codes; the idle synthetic lane's decisions stop moving, so the
    # probe runs; and with 1 mV of noise an idle line at the reset codes.
    cfg = AdaptConfig(los_lvl=2)
    out.append(("adapt_los_lane.vec", cfg,
                lane_words(cfg, [(300, False, False, True, False), (200, False, False, False, False),
                                 (2500, True, False, False, False), (400, True, False, True, False),
                                 (1500, True, False, False, False), (300, False, True, True, False),
                                 (200, False, False, False, False), (1200, True, False, False, False)],
                           noise_mv=1.0, seed=23), {}))
    cfg = AdaptConfig(los_lvl=1, blank_words=0, blk_log2=3)
    out.append(("adapt_los_lvl1.vec", cfg,
                lane_words(cfg, [(1500, True, False, False, False), (300, True, False, True, False),
                                 (700, True, False, False, False)], los_words=2, noise_mv=3.0, seed=24),
                {"los_words": 2}))
    cfg = AdaptConfig(los_lvl=3, blank_words=4, blk_log2=5)
    out.append(("adapt_los_idle.vec", cfg,
                lane_words(cfg, [(2000, True, False, True, False), (1500, True, False, False, False)],
                           noise_mv=1.0, seed=25, pulse=Pulse(h1=0.0, h2=0.0, h3_at0=0.0, h3_per_code=0.0)), {}))
    cfg = AdaptConfig(los_lvl=2, avg_log2=0)
    out.append(("adapt_los_random.vec", cfg, random_words(26, 3000, run_p=0.7, freeze_p=0.2, probe_p=0.3,
                                                          avg_log2=0), {}))
    return out


def write_file(path, cfg, words, los_min=LOS_MIN, los_words=LOS_WORDS):
    """Run a fresh core and LosDet over the words and write the file. Returns the number of words."""
    ad = Adapt(cfg)
    los = LosDet(los_min, los_words)
    load_word(ad, los)
    lines = ["%d %d %d %d %d %d %d %d %d %d %d %d" % (cfg.blk_log2, cfg.blank_words, cfg.sh_tap, cfg.sh_ct,
                                                      cfg.rst_ctle, cfg.rst_h1, cfg.rst_dl, cfg.rst_h2, cfg.los_lvl,
                                                      los_min, los_words, cfg.avg_log2),
             "%d" % len(words)]
    for data, err, run, hold, freeze, probe, avg, fin in words:
        s = ad.sched(bool(run), bool(freeze), bool(probe))
        c = ad.word(data, err, bool(run), bool(freeze), bool(probe), bool(hold), bool(avg), bool(fin))
        los.word(data, err, s)
        lines.append("%08X %04X %d %d %d %d %d %d %d %d %d %d %d %X %d %d" % (
            data, err, run, hold, freeze, probe, avg, fin, c.h1, c.dl, c.h2, c.ctle, c.th_er, c.flag_bits(),
            los.los, los.probe))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return len(words)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m model.vectors OUTDIR", file=sys.stderr)
        return 2
    outdir = argv[1]
    os.makedirs(outdir, exist_ok=True)
    total = 0
    for name, cfg, words, kw in mixes():
        n = write_file(os.path.join(outdir, name), cfg, words, **kw)
        total += n
        print("%s %d words" % (name, n))
    print("total %d words" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
