"""The adaptation core of the logic, bit for bit: sign-sign LMS of h1, dLev, h2 and the CTLE code, and the error
slicer's schedule of adaptation blocks and detector blocks (loss of signal by amplitude, DR25).

Follows doc/logic.md, "Adaptation core" (and "Word format" for the bit order). One call of `Adapt.word` is
one word of the RTL's `adapt`, which has two stages: the counters take the votes held from the previous word
(in the RTL's order: h1, h2, ctle, then dLev against the new h1), the word's own votes are held for the next
word, and the error threshold register takes the threshold of the next word's block from the codes as they
stood before this update. So the votes of word n act at the end of word n + 1 (LATENCY = 1 word more than the
votes' own), and th_er lags the codes by one more word.

The schedule: blocks of L = 2^blk_log2 words, sixteen to a cycle, b the block in the cycle, wi the word in the
block. b = 0 and 1 are detector blocks (the error slicer at +los_lvl and at 1 - los_lvl codes, no votes: the
amplitude detector of model/train.py's LosDet, rtl/los_det.sv), b = 2 .. 15 adaptation blocks (b even: h1 + dLev,
current bit 1; b odd: h1 - dLev, current bit 0). The first blank_words words of every block are blank. With run
= 0 the blocks are detector blocks only (b 0, 1, 0, 1 ...); an adaptation block whose word comes with freeze
(loss of signal) or probe (the transition rule's request) jumps to a detector pair; load, hold (a calibration)
and a change of run restart the schedule at b = 0, wi = 0.

Per error sample i of a word (k = 2i + 1, the even bit data[2i+1]):

    valid(i) = run and not freeze and not probe and b >= 2 and not blank and d(k-1) = 1 and d(k) = lvl
    s(i)     = +1 if err[i] else -1
    V_h1 = sum s(i)         V_dl = sum s(i)*d±(k)
    V_h2 = sum s(i)*d±(k-2) V_ct = sum s(i)*d±(k-3)

    at the end of word n, with the V of word n - 1 (held in q; 0 after a load):
    c_h1 <- clamp(c_h1 + (V_h1 << sh_tap), -127*64, 127*64 + 63)
    c_h2 <- clamp(c_h2 + (V_h2 << sh_tap),  -63*64,  63*64 + 63)
    c_ct <- clamp(c_ct + (V_ct << sh_ct),        0,  15*512 + 511)
    c_dl <- clamp(c_dl + (V_dl << sh_tap),       0, (127 - |c_h1 >> 6|)*64 + 63)
    th_q <- the threshold of word n + 1's block: cut127(h1 +- dLev) of the codes before this update (adaptation
            blocks), +los_lvl (b = 0) or 1 - los_lvl (b = 1)

Codes are the counters shifted down by their fraction bits; Python's >> on ints floors, as SystemVerilog's
>>> does on a signed value.

The freeze at the end of an adapt step (doc/logic.md, "Adaptation core", "The codes at a step's end"): the
sequencer marks the step's last 2^avg_log2 words without loss of signal (avg) and the word after
the step's end (fin). Each code as it stands at the start of an avg word (the outputs of the word before) is
summed, in words without freeze; at fin each counter takes the rounded mean of its sums, the code with half a
code of fraction, in place of the update:

    a_x <- avg ? (freeze ? a_x : a_x + x) : 0          x = h1, dl, h2, ctle (the codes before the update)
    fin: c_x <- (((a_x + 2^avg_log2 / 2) >> avg_log2) << F) + 2^F / 2      F = 6 (taps), 9 (ctle)
"""

from dataclasses import dataclass, field
from typing import NamedTuple

FRAC_TAP = 6                     # fraction bits of c_h1, c_dl, c_h2
FRAC_CT = 9                      # fraction bits of c_ct
LATENCY = 1                      # words between a word's votes and the update that takes them
CYCLE = 16                       # blocks in a cycle of the schedule: b = 0, 1 detector blocks, 2 .. 15 adaptation
AVG_MAX = 10                     # avg_log2's top (ADGAIN[19:16]): the freeze's mean of up to 1,024 words

H1_MIN, H1_MAX = -127, 127       # h1 code range (threshold DAC reach)
H2_MIN, H2_MAX = -63, 63         # h2 code range (sign and 6-bit magnitude)
CT_MIN, CT_MAX = 0, 15           # CTLE code range
DL_MIN, DL_MAX = 0, 127          # dLev code range before the clamp against h1


def clamp(x, lo, hi):
    """(the value cut into [lo, hi], True when it was cut)"""
    if x < lo:
        return lo, True
    if x > hi:
        return hi, True
    return x, False


def bit(x, i):
    return (x >> i) & 1


def pm(d):
    """d±(k) = 2*d(k) - 1"""
    return 2 * d - 1


def votes(data, err, p, block, blank, run, freeze):
    """The votes (V_h1, V_dl, V_h2, V_ct) of one word.

    data: 32-bit word, data[0] the oldest bit; err: 16 bits, err[i] the error sample of data[2i+1];
    p: the previous word's data[31:29] (p[2] = data[31]); block: 0 (threshold h1 + dLev, current bit 1) or
    1 (h1 - dLev, current bit 0); blank, run, freeze: the word's gates (freeze: anything that stops the votes:
    loss of signal, a probe, a detector block)."""
    if not run or freeze or blank:
        return 0, 0, 0, 0
    # ext[j + 3] = data[j]; ext[2] = p[2], ext[1] = p[1], ext[0] = p[0]: the bits before data[0]
    ext = (data << 3) | (p & 7)
    lvl = 1 - block
    v_h1 = v_dl = v_h2 = v_ct = 0
    for i in range(16):
        k = 2 * i + 1 + 3                    # position of d(k) in ext
        if bit(ext, k - 1) != 1 or bit(ext, k) != lvl:
            continue
        s = 1 if bit(err, i) else -1
        v_h1 += s                            # h1 <- h1 + sgn(e)*d±(k-1), d±(k-1) = +1
        v_dl += s * pm(bit(ext, k))
        v_h2 += s * pm(bit(ext, k - 2))
        v_ct += s * pm(bit(ext, k - 3))
    return v_h1, v_dl, v_h2, v_ct


@dataclass(frozen=True)
class AdaptConfig:
    """The registers the core reads: ADCFG blk_log2 and blank_words, ADGAIN sh_tap and sh_ct, RSTCODES, and
    LOSCFG los_lvl (the detector blocks' level) and ADGAIN avg_log2 (the freeze's window, 2^avg_log2 words), at
    their reset values by default.

    Values must lie in the core's ranges below; the register block clamps what is written into them (and
    blank_words to 3..15: the lane's latency, doc/registers.md)."""
    blk_log2: int = 4
    blank_words: int = 3
    sh_tap: int = 0
    sh_ct: int = 1
    rst_ctle: int = 8
    rst_h1: int = 0
    rst_dl: int = 40
    rst_h2: int = 0
    los_lvl: int = 2
    avg_log2: int = 10

    def __post_init__(self):
        for name, lo, hi in (("blk_log2", 1, 8), ("blank_words", 0, 15), ("sh_tap", 0, 6), ("sh_ct", 0, 9),
                             ("rst_ctle", CT_MIN, CT_MAX), ("rst_h1", H1_MIN, H1_MAX),
                             ("rst_dl", DL_MIN, DL_MAX), ("rst_h2", H2_MIN, H2_MAX), ("los_lvl", 1, 127),
                             ("avg_log2", 0, AVG_MAX)):
            v = getattr(self, name)
            if not (isinstance(v, int) and lo <= v <= hi):
                raise ValueError("%s = %r outside %d..%d" % (name, v, lo, hi))


@dataclass(frozen=True)
class Codes:
    """The codes after a word's update, the error threshold for the next word and the sticky clamp flags."""
    h1: int
    dl: int
    h2: int
    ctle: int
    th_er: int
    flags: dict = field(default_factory=dict)   # {"h1", "dl", "h2", "ct"} -> bool

    def flag_bits(self):
        """bit0 h1, bit1 dl, bit2 h2, bit3 ct (the vector files' flags digit)"""
        return (int(self.flags["h1"]) | int(self.flags["dl"]) << 1 | int(self.flags["h2"]) << 2
                | int(self.flags["ct"]) << 3)


class Sched(NamedTuple):
    """The schedule of one word, from the state before it (the RTL's combinational outputs of that word)."""
    adapt: bool        # an adaptation block (b >= 2)
    block: int         # b & 1: adaptation block 0 (h1 + dLev) or 1 (h1 - dLev); detector block + (0) or - (1)
    blank: bool        # one of the block's first blank_words words
    dcnt: bool         # a detector word that counts (detector block, not blank)
    dstart: bool       # the first word of a detector pair (b = 0, wi = 0): the detector's counts start
    dend: bool         # the last word of a pair (b = 1, wi = L - 1): the detector's verdict
    jump: bool         # an adaptation block left for a detector pair (freeze or probe)


class Adapt:
    """The core's state: counters c_h1, c_dl, c_h2, c_ct, the held votes q (those of the previous word), the
    error threshold register th_q, the schedule (b, wi, run_q), history p, sticky flags, and the freeze's sums
    acc (h1, dl, h2, ctle) with the count of words summed (n_acc: the logic has no such counter; the sequencer
    gives at most 2^avg_log2 words, and the model checks it)."""

    def __init__(self, cfg=None):
        self.cfg = cfg if cfg is not None else AdaptConfig()
        self.p = 0                       # reset: history 0, then the sequencer's load
        self.b = 0                       # reset: the schedule at its start, run_q 0
        self.wi = 0
        self.run_q = False
        self.load()

    def load(self):
        """The sequencer's load at the start of a sequence, as one load word does it: reset codes with zero
        fraction bits, the held votes 0 (the votes of the load word and of the word before it are dropped),
        the schedule restarted (b = 0, wi = 0) and th_q the first detector block's level. The sticky flags
        clear too (doc/registers.md: sticky until run = 0 -> 1, which is this load), and so do the freeze's sums.
        p is not touched: it
        follows the data at every word; run_q takes the load word's run (0)."""
        c = self.cfg
        self.c_h1 = c.rst_h1 << FRAC_TAP
        self.c_dl = c.rst_dl << FRAC_TAP
        self.c_h2 = c.rst_h2 << FRAC_TAP
        self.c_ct = c.rst_ctle << FRAC_CT
        self.q = (0, 0, 0, 0)
        self.b, self.wi, self.run_q = 0, 0, False
        self.th_q = self.th_block(0)         # the first detector block's level
        self.flags = {"h1": False, "dl": False, "h2": False, "ct": False}
        self.acc, self.n_acc = (0, 0, 0, 0), 0

    # the codes: counter >> fraction bits (floor)
    @property
    def h1(self):
        return self.c_h1 >> FRAC_TAP

    @property
    def dl(self):
        return self.c_dl >> FRAC_TAP

    @property
    def h2(self):
        return self.c_h2 >> FRAC_TAP

    @property
    def ctle(self):
        return self.c_ct >> FRAC_CT

    def th_block(self, b):
        """The error threshold of block b from the codes now: what th_q takes at the end of a word for the next
        word's block. Adaptation blocks: h1 + dLev (b even) or h1 - dLev (b odd), limited to the threshold
        DAC's +-127 (it cuts only just after a load of reset codes with |h1| + dLev > 127); detector blocks:
        +los_lvl (b = 0) or 1 - los_lvl (b = 1). The lane sees th_q (plus the error slicer's threshold
        offset)."""
        if b == 0:
            return self.cfg.los_lvl
        if b == 1:
            return 1 - self.cfg.los_lvl
        th = self.h1 + self.dl if b % 2 == 0 else self.h1 - self.dl
        return max(-127, min(127, th))

    def sched(self, run, freeze, probe):
        """The schedule of the word about to be taken (Sched), from the state now and the word's run, freeze
        and probe."""
        size = 1 << self.cfg.blk_log2
        b, wi = self.b, self.wi
        adapt = b >= 2
        blank = wi < self.cfg.blank_words
        return Sched(adapt=adapt, block=b & 1, blank=blank, dcnt=not adapt and not blank,
                     dstart=b == 0 and wi == 0, dend=b == 1 and wi == size - 1,
                     jump=bool(run and adapt and (freeze or probe)))

    def next_block(self, s, run, hold):
        """(b, wi) of the next word: restart (a load, hold, a change of run) or a jump start a detector pair;
        after the last word of a block, the next block (after D-: the first adaptation block while run,
        else D+; 15 wraps to 0); else the next word of this block."""
        if hold or bool(run) != self.run_q or s.jump:
            return 0, 0
        if self.wi == (1 << self.cfg.blk_log2) - 1:
            if self.b == 1:
                return (2 if run else 0), 0
            return (self.b + 1) % CYCLE, 0
        return self.b, self.wi + 1

    def means(self):
        """The rounded means of the freeze's sums (h1, dl, h2, ctle): (a + 2^avg_log2 / 2) >> avg_log2."""
        n = self.cfg.avg_log2
        return tuple((a + ((1 << n) >> 1)) >> n for a in self.acc)

    def word(self, data, err, run, freeze, probe=False, hold=False, avg=False, fin=False):
        """One word: its votes are held; the votes held from the previous word update the counters (h1, h2,
        ctle, then dLev against the new h1); th_q, the schedule and p. probe: the transition rule's request
        for a detector pair (model/train.py's LosDet); hold: a calibration runs (the schedule waits at its
        start); avg: the word is one of the adapt step's last 2^avg_log2 (its codes are summed unless freeze);
        fin: the word after the step's end (the counters take the sums' rounded means in place of the update).
        Returns the Codes after the update, with th_er the register th_q (the next word's block, from the codes
        before this update)."""
        if not (0 <= data <= 0xFFFFFFFF and 0 <= err <= 0xFFFF):
            raise ValueError("data must be 32 bits and err 16 bits")
        c = self.cfg
        s = self.sched(run, freeze, probe)
        v_h1, v_dl, v_h2, v_ct = self.q
        self.q = votes(data, err, self.p, s.block, s.blank, run, freeze or probe or not s.adapt)
        b_next, wi_next = self.next_block(s, run, hold)
        self.th_q = self.th_block(b_next)    # the codes before this word's update
        before = (self.h1, self.dl, self.h2, self.ctle)
        if fin:
            # the step's end: each counter at its rounded mean, half a code of fraction; flags as they are
            m_h1, m_dl, m_h2, m_ct = self.means()
            self.c_h1 = (m_h1 << FRAC_TAP) + (1 << (FRAC_TAP - 1))
            self.c_dl = (m_dl << FRAC_TAP) + (1 << (FRAC_TAP - 1))
            self.c_h2 = (m_h2 << FRAC_TAP) + (1 << (FRAC_TAP - 1))
            self.c_ct = (m_ct << FRAC_CT) + (1 << (FRAC_CT - 1))
        else:
            # Literal reading of the contract: the update (with its clamps) runs at the end of every word; with
            # no valid sample the V are 0, so only a counter outside its range (after a load of inconsistent
            # reset codes, or a freeze at dLev's edge) moves.
            self.c_h1, cut = clamp(self.c_h1 + (v_h1 << c.sh_tap), H1_MIN << FRAC_TAP, (H1_MAX << FRAC_TAP) + 63)
            self.flags["h1"] |= cut
            self.c_h2, cut = clamp(self.c_h2 + (v_h2 << c.sh_tap), H2_MIN << FRAC_TAP, (H2_MAX << FRAC_TAP) + 63)
            self.flags["h2"] |= cut
            self.c_ct, cut = clamp(self.c_ct + (v_ct << c.sh_ct), CT_MIN << FRAC_CT, (CT_MAX << FRAC_CT) + 511)
            self.flags["ct"] |= cut
            dl_hi = ((127 - abs(self.c_h1 >> FRAC_TAP)) << FRAC_TAP) + 63      # against the new c_h1
            self.c_dl, cut = clamp(self.c_dl + (v_dl << c.sh_tap), DL_MIN << FRAC_TAP, dl_hi)
            self.flags["dl"] |= cut
        # the freeze's sums: the codes before this word's update, in avg words without freeze; 0 elsewhere
        if not avg:
            self.acc, self.n_acc = (0, 0, 0, 0), 0
        elif not freeze:
            self.acc = tuple(a + x for a, x in zip(self.acc, before))
            self.n_acc += 1
            if self.n_acc > 1 << c.avg_log2:
                raise ValueError("%d words summed for the freeze: the sequencer gives at most 2^avg_log2 = %d"
                                 % (self.n_acc, 1 << c.avg_log2))
        self.b, self.wi, self.run_q = b_next, wi_next, bool(run)
        self.p = (data >> 29) & 7            # p[2] = data[31], p[1] = data[30], p[0] = data[29]
        return self.codes()

    def codes(self):
        """The codes now, with th_er the register th_q (the error threshold of the next word)."""
        return Codes(self.h1, self.dl, self.h2, self.ctle, self.th_q, dict(self.flags))
