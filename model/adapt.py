"""The adaptation core of the logic, bit for bit: sign-sign LMS of h1, dLev, h2 and the CTLE code.

Follows doc/logic.md, "Adaptation core" (and "Word format" for the bit order). One call of `Adapt.word` is
one word of the RTL's `adapt`, which has two stages: the counters take the votes held from the previous word
(in the RTL's order: h1, h2, ctle, then dLev against the new h1), the word's own votes are held for the next
word, and the error threshold register takes the threshold of the next word's block from the codes as they
stood before this update. So the votes of word n act at the end of word n + 1 (LATENCY = 1 word more than the
votes' own), and th_er lags the codes by one more word.

Per error sample i of a word (k = 2i + 1, the even bit data[2i+1]):

    valid(i) = run and not freeze and not blank and d(k-1) = 1 and d(k) = lvl
    s(i)     = +1 if err[i] else -1
    V_h1 = sum s(i)         V_dl = sum s(i)*d±(k)
    V_h2 = sum s(i)*d±(k-2) V_ct = sum s(i)*d±(k-3)

    at the end of word n, with the V of word n - 1 (held in q; 0 after a load):
    c_h1 <- clamp(c_h1 + (V_h1 << sh_tap), -127*64, 127*64 + 63)
    c_h2 <- clamp(c_h2 + (V_h2 << sh_tap),  -63*64,  63*64 + 63)
    c_ct <- clamp(c_ct + (V_ct << sh_ct),        0,  15*512 + 511)
    c_dl <- clamp(c_dl + (V_dl << sh_tap),       0, (127 - |c_h1 >> 6|)*64 + 63)
    th_q <- cut127(h1 +- dLev)   of the codes before this update, + in block 0 and - in block 1 of word n + 1

Codes are the counters shifted down by their fraction bits; Python's >> on ints floors, as SystemVerilog's
>>> does on a signed value.
"""

from dataclasses import dataclass, field

FRAC_TAP = 6                     # fraction bits of c_h1, c_dl, c_h2
FRAC_CT = 9                      # fraction bits of c_ct
LATENCY = 1                      # words between a word's votes and the update that takes them
W_BITS = 16                      # width of the block counter w
W_MASK = (1 << W_BITS) - 1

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
    1 (h1 - dLev, current bit 0); blank, run, freeze: the word's gates."""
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
    """The registers the core reads: ADCFG blk_log2 and blank_words, ADGAIN sh_tap and sh_ct, RSTCODES, at their
    reset values by default.

    Values must lie in the core's ranges below; the register block clamps what is written into them (and
    blank_words to 3..15: the lane's latency, doc/registers.md)."""
    blk_log2: int = 4
    blank_words: int = 3
    sh_tap: int = 0
    sh_ct: int = 0
    rst_ctle: int = 8
    rst_h1: int = 0
    rst_dl: int = 40
    rst_h2: int = 0

    def __post_init__(self):
        for name, lo, hi in (("blk_log2", 1, 8), ("blank_words", 0, 15), ("sh_tap", 0, 6), ("sh_ct", 0, 9),
                             ("rst_ctle", CT_MIN, CT_MAX), ("rst_h1", H1_MIN, H1_MAX),
                             ("rst_dl", DL_MIN, DL_MAX), ("rst_h2", H2_MIN, H2_MAX)):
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


class Adapt:
    """The core's state: counters c_h1, c_dl, c_h2, c_ct, the held votes q (those of the previous word), the
    error threshold register th_q, block counter w, history p, sticky flags."""

    def __init__(self, cfg=None):
        self.cfg = cfg if cfg is not None else AdaptConfig()
        self.p = 0                       # reset: history 0, then the sequencer's load
        self.load()

    def load(self):
        """The sequencer's load at the start of a sequence: reset codes with zero fraction bits, w = 0, the
        held votes 0 (the votes of the load word and of the word before it are dropped), th_q the threshold
        of the reset codes in block 0. The sticky flags clear too (doc/registers.md: sticky until
        run = 0 -> 1, which is this load). p is not touched: it follows the data at every word."""
        c = self.cfg
        self.c_h1 = c.rst_h1 << FRAC_TAP
        self.c_dl = c.rst_dl << FRAC_TAP
        self.c_h2 = c.rst_h2 << FRAC_TAP
        self.c_ct = c.rst_ctle << FRAC_CT
        self.q = (0, 0, 0, 0)
        self.w = 0
        self.th_q = self.th_er(0)            # block 0 of the reset codes
        self.flags = {"h1": False, "dl": False, "h2": False, "ct": False}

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

    def block(self, w):
        """0: error threshold h1 + dLev (current bit 1); 1: h1 - dLev (current bit 0)."""
        return (w >> self.cfg.blk_log2) & 1

    def blank(self, w):
        """The first blank_words words of each block are not used."""
        return (w & ((1 << self.cfg.blk_log2) - 1)) < self.cfg.blank_words

    def th_er(self, w):
        """The error threshold of block counter w's block from the codes now, limited to the threshold DAC's
        +-127 (it cuts only just after a load of reset codes with |h1| + dLev > 127): what th_q takes at the
        end of a word. The lane sees th_q."""
        th = self.h1 + self.dl if self.block(w) == 0 else self.h1 - self.dl
        return max(-127, min(127, th))

    def word(self, data, err, run, freeze):
        """One word: its votes are held; the votes held from the previous word update the counters (h1, h2,
        ctle, then dLev against the new h1); th_q, w and p. Returns the Codes after the update, with th_er
        the register th_q (the next word's block, from the codes before this update)."""
        if not (0 <= data <= 0xFFFFFFFF and 0 <= err <= 0xFFFF):
            raise ValueError("data must be 32 bits and err 16 bits")
        c = self.cfg
        v_h1, v_dl, v_h2, v_ct = self.q
        self.q = votes(data, err, self.p, self.block(self.w), self.blank(self.w), run, freeze)
        w_next = ((self.w + 1) & W_MASK) if run else 0
        self.th_q = self.th_er(w_next)       # the codes before this word's update
        # Literal reading of the contract: the update (with its clamps) runs at the end of every word; with no
        # valid sample the V are 0, so only a counter already outside its range (never, after a consistent
        # load) would move.
        self.c_h1, cut = clamp(self.c_h1 + (v_h1 << c.sh_tap), H1_MIN << FRAC_TAP, (H1_MAX << FRAC_TAP) + 63)
        self.flags["h1"] |= cut
        self.c_h2, cut = clamp(self.c_h2 + (v_h2 << c.sh_tap), H2_MIN << FRAC_TAP, (H2_MAX << FRAC_TAP) + 63)
        self.flags["h2"] |= cut
        self.c_ct, cut = clamp(self.c_ct + (v_ct << c.sh_ct), CT_MIN << FRAC_CT, (CT_MAX << FRAC_CT) + 511)
        self.flags["ct"] |= cut
        dl_hi = ((127 - abs(self.c_h1 >> FRAC_TAP)) << FRAC_TAP) + 63      # against the new c_h1
        self.c_dl, cut = clamp(self.c_dl + (v_dl << c.sh_tap), DL_MIN << FRAC_TAP, dl_hi)
        self.flags["dl"] |= cut
        # w is a register: +1 after each word with run = 1 (freeze or not), 0 after a word with run = 0.
        self.w = w_next
        self.p = (data >> 29) & 7            # p[2] = data[31], p[1] = data[30], p[0] = data[29]
        return self.codes()

    def codes(self):
        """The codes now, with th_er the register th_q (the error threshold of the next word)."""
        return Codes(self.h1, self.dl, self.h2, self.ctle, self.th_q, dict(self.flags))
