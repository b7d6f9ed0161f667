"""Bench vectors for the logic bench's bit-exact case of `adapt`: `python -m model.vectors OUTDIR`.

Follows doc/logic.md, "Adaptation core": each file is a stream of words (data, err, run, freeze) and the codes
that model/adapt.py gives after each word, from reset (the state after load with p = 0). Every stream comes
from a fixed seed. File format (text):

    line 1: blk_log2 blank_words sh_tap sh_ct rst_ctle rst_h1 rst_dl rst_h2
    line 2: nwords
    then a line a word: DATA ERR run freeze h1 dl h2 ctle th_er flags
        DATA 8 hex digits, ERR 4 hex digits, run and freeze 0/1, the codes and th_er signed decimal (after the
        word's update; th_er for the next word), flags 1 hex digit (bit0 h1, bit1 dl, bit2 h2, bit3 ct, sticky).
"""

import os
import random
import sys

from model.adapt import Adapt, AdaptConfig
from model.synth_lane import Pulse, SynthLane


def rand_err(rng, q):
    """16 error samples, each 1 with probability q."""
    e = 0
    for i in range(16):
        if rng.random() < q:
            e |= 1 << i
    return e


def lane_words(cfg, schedule, **lane_kw):
    """Closed-loop synthetic lane. schedule: list of (nwords, run, freeze). Returns [(data, err, run, freeze)]."""
    lane = SynthLane(Adapt(cfg), **lane_kw)
    words = []
    for n, run, freeze in schedule:
        for _ in range(n):
            data, err, _codes = lane.word(run, freeze)
            words.append((data, err, int(run), int(freeze)))
    return words


def random_words(seed, nwords, run_p=0.8, freeze_p=0.15, seg_max=300):
    """Random words in segments of random length; each segment draws run, freeze and an error bias."""
    rng = random.Random(seed)
    words = []
    while len(words) < nwords:
        n = rng.randint(1, seg_max)
        run = int(rng.random() < run_p)
        freeze = int(rng.random() < freeze_p)
        q = rng.choice((0.1, 0.3, 0.5, 0.7, 0.9))
        for _ in range(min(n, nwords - len(words))):
            words.append((rng.getrandbits(32), rand_err(rng, q), run, freeze))
    return words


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
            words.append((data(), err(), 1, 0))
    return words


def mixes():
    """(file name, AdaptConfig, words) for every file."""
    out = []
    cfg = AdaptConfig()
    out.append(("adapt_lane_reset.vec", cfg,
                lane_words(cfg, [(6000, True, False)], noise_mv=5.0, seed=11)))
    cfg = AdaptConfig(rst_ctle=3, rst_h1=30, rst_dl=10, rst_h2=-5)
    out.append(("adapt_lane_split.vec", cfg,
                lane_words(cfg, [(1500, True, False), (37, True, True), (50, False, False), (9, False, True),
                                 (2400, True, False)],
                           noise_mv=4.0, offset_mv=3.0, seed=12, prbs_seed=0x15)))
    cfg = AdaptConfig(blk_log2=3, blank_words=1)
    out.append(("adapt_random.vec", cfg, random_words(13, 8000)))
    cfg = AdaptConfig(blk_log2=2, blank_words=0)
    out.append(("adapt_clamps.vec", cfg, clamp_words(14)))
    cfg = AdaptConfig(sh_tap=3, sh_ct=5)
    out.append(("adapt_shift_lane.vec", cfg,
                lane_words(cfg, [(3000, True, False)], noise_mv=5.0, seed=15,
                           pulse=Pulse(h1=80.0, h2=-30.0, h3_at0=60.0))))
    cfg = AdaptConfig(blk_log2=5, blank_words=3, sh_tap=6, sh_ct=9, rst_ctle=15, rst_h1=-127, rst_dl=0,
                      rst_h2=63)
    out.append(("adapt_shift_random.vec", cfg, random_words(16, 4000)))
    cfg = AdaptConfig(blk_log2=1, blank_words=0)
    out.append(("adapt_blk1.vec", cfg,
                lane_words(cfg, [(2500, True, False)], noise_mv=5.0, seed=17) + random_words(18, 2000)))
    cfg = AdaptConfig(blk_log2=8, blank_words=15)
    out.append(("adapt_blk8.vec", cfg,
                lane_words(cfg, [(6000, True, False)], noise_mv=5.0, seed=19)))
    cfg = AdaptConfig(blk_log2=1, blank_words=15)     # every word blanked: nothing moves
    out.append(("adapt_blank_all.vec", cfg, random_words(20, 500)))
    cfg = AdaptConfig(blk_log2=4, blank_words=15)     # one word in 16 used
    out.append(("adapt_blank15.vec", cfg, random_words(21, 3000, run_p=0.9, freeze_p=0.05)))
    # Reset codes that break dLev <= 127 - |h1|: the first word's update cuts c_dl (literal reading of the
    # contract: the clamps run at the end of every word, run or not).
    cfg = AdaptConfig(rst_h1=100, rst_dl=100, rst_h2=-63, rst_ctle=0)
    out.append(("adapt_reset_cut.vec", cfg, random_words(22, 400, run_p=0.5, freeze_p=0.3, seg_max=40)))
    return out


def write_file(path, cfg, words):
    """Run a fresh core over the words and write the file. Returns the number of words."""
    ad = Adapt(cfg)
    lines = ["%d %d %d %d %d %d %d %d" % (cfg.blk_log2, cfg.blank_words, cfg.sh_tap, cfg.sh_ct,
                                          cfg.rst_ctle, cfg.rst_h1, cfg.rst_dl, cfg.rst_h2),
             "%d" % len(words)]
    for data, err, run, freeze in words:
        c = ad.word(data, err, bool(run), bool(freeze))
        lines.append("%08X %04X %d %d %d %d %d %d %d %X" % (data, err, run, freeze, c.h1, c.dl, c.h2, c.ctle,
                                                          c.th_er, c.flag_bits()))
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
    for name, cfg, words in mixes():
        n = write_file(os.path.join(outdir, name), cfg, words)
        total += n
        print("%s %d words" % (name, n))
    print("total %d words" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
