"""Bench vectors for the logic bench's bit-exact case of `adapt` and `los_det`: `python -m model.vectors OUTDIR`.

Follows doc/logic.md, "Adaptation core" and "Loss of signal": each file is a stream of words (data, err, and
adapt's inputs run, hold, freeze, probe), the codes that model/adapt.py gives after each word, and what
model/train.py's LosDet gives after it (los, probe), fed with the word's data and err and the core's schedule of
that word, from reset and one load word (data 0). In the closed-loop files freeze and probe are LosDet's of the
word before, as rx_logic wires them; in the others they are drawn. Every stream comes from a fixed seed. File
format (text):

    line 1: blk_log2 blank_words sh_tap sh_ct rst_ctle rst_h1 rst_dl rst_h2 los_lvl los_min los_words
    line 2: nwords
    then a line a word: DATA ERR run hold freeze probe h1 dl h2 ctle th_er flags los probe_out
        DATA 8 hex digits, ERR 4 hex digits, run, hold, freeze and probe 0/1, the codes and th_er signed decimal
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
    freeze True forces freeze (and no probe) in place of LosDet's. Returns [(data, err, run, hold, freeze,
    probe)]."""
    ad = Adapt(cfg)
    lane = SynthLane(ad, **lane_kw)
    los = LosDet(los_min, los_words)
    load_word(ad, los)
    words = []
    for n, run, hold, idle, force in schedule:
        lane.idle = idle
        for _ in range(n):
            freeze, probe = (1, 0) if force else (los.los, los.probe)
            s = ad.sched(run, freeze, probe)
            data, err = lane._bits()
            ad.word(data, err, run, bool(freeze), bool(probe), hold)
            los.word(data, err, s)
            words.append((data, err, int(run), int(hold), int(freeze), int(probe)))
    return words


def random_words(seed, nwords, run_p=0.8, freeze_p=0.15, seg_max=300, hold_p=0.05, probe_p=0.1):
    """Random words in segments of random length; each segment draws run, hold, freeze, probe and an error
    bias."""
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
            words.append((data(), err(), 1, 0, 0, 0))
    return words


def mixes():
    """(file name, AdaptConfig, words, write_file's keywords) for every file."""
    out = []
    cfg = AdaptConfig()
    out.append(("adapt_lane_reset.vec", cfg,
                lane_words(cfg, [(6000, True, False, False, False)], noise_mv=5.0, seed=11), {}))
    cfg = AdaptConfig(rst_ctle=3, rst_h1=30, rst_dl=10, rst_h2=-5)
    out.append(("adapt_lane_split.vec", cfg,
                lane_words(cfg, [(1500, True, False, False, False), (37, True, False, False, True),
                                 (50, False, False, False, False), (9, False, False, False, True),
                                 (2400, True, False, False, False)],
                           noise_mv=4.0, offset_mv=3.0, seed=12, prbs_seed=0x15), {}))
    cfg = AdaptConfig(blk_log2=3, blank_words=1)
    out.append(("adapt_random.vec", cfg, random_words(13, 8000), {}))
    cfg = AdaptConfig(blk_log2=2, blank_words=0)
    out.append(("adapt_clamps.vec", cfg, clamp_words(14), {}))
    cfg = AdaptConfig(sh_tap=3, sh_ct=5)
    out.append(("adapt_shift_lane.vec", cfg,
                lane_words(cfg, [(3000, True, False, False, False)], noise_mv=5.0, seed=15,
                           pulse=Pulse(h1=80.0, h2=-30.0, h3_at0=60.0)), {}))
    cfg = AdaptConfig(blk_log2=5, blank_words=3, sh_tap=6, sh_ct=9, rst_ctle=15, rst_h1=-127, rst_dl=0,
                      rst_h2=63)
    out.append(("adapt_shift_random.vec", cfg, random_words(16, 4000), {}))
    cfg = AdaptConfig(blk_log2=1, blank_words=0)
    out.append(("adapt_blk1.vec", cfg,
                lane_words(cfg, [(2500, True, False, False, False)], noise_mv=5.0, seed=17)
                + random_words(18, 2000), {}))
    cfg = AdaptConfig(blk_log2=8, blank_words=15)
    out.append(("adapt_blk8.vec", cfg,
                lane_words(cfg, [(6000, True, False, False, False)], noise_mv=5.0, seed=19), {}))
    cfg = AdaptConfig(blk_log2=1, blank_words=15)     # every word blanked: nothing moves
    out.append(("adapt_blank_all.vec", cfg, random_words(20, 500), {}))
    cfg = AdaptConfig(blk_log2=4, blank_words=15)     # one word in 16 used
    out.append(("adapt_blank15.vec", cfg, random_words(21, 3000, run_p=0.9, freeze_p=0.05), {}))
    # Reset codes that break dLev <= 127 - |h1|: the first word's update cuts c_dl (literal reading of the
    # contract: the clamps run at the end of every word, run or not).
    cfg = AdaptConfig(rst_h1=100, rst_dl=100, rst_h2=-63, rst_ctle=0)
    out.append(("adapt_reset_cut.vec", cfg, random_words(22, 400, run_p=0.5, freeze_p=0.3, seg_max=40), {}))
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
    cfg = AdaptConfig(los_lvl=2)
    out.append(("adapt_los_random.vec", cfg, random_words(26, 3000, run_p=0.7, freeze_p=0.2, probe_p=0.3), {}))
    return out


def write_file(path, cfg, words, los_min=LOS_MIN, los_words=LOS_WORDS):
    """Run a fresh core and LosDet over the words and write the file. Returns the number of words."""
    ad = Adapt(cfg)
    los = LosDet(los_min, los_words)
    load_word(ad, los)
    lines = ["%d %d %d %d %d %d %d %d %d %d %d" % (cfg.blk_log2, cfg.blank_words, cfg.sh_tap, cfg.sh_ct,
                                                   cfg.rst_ctle, cfg.rst_h1, cfg.rst_dl, cfg.rst_h2, cfg.los_lvl,
                                                   los_min, los_words),
             "%d" % len(words)]
    for data, err, run, hold, freeze, probe in words:
        s = ad.sched(bool(run), bool(freeze), bool(probe))
        c = ad.word(data, err, bool(run), bool(freeze), bool(probe), bool(hold))
        los.word(data, err, s)
        lines.append("%08X %04X %d %d %d %d %d %d %d %d %d %X %d %d" % (
            data, err, run, hold, freeze, probe, c.h1, c.dl, c.h2, c.ctle, c.th_er, c.flag_bits(), los.los,
            los.probe))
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
