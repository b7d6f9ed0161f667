"""PRBS7 (x^7 + x^6 + 1) generator and checker for the lane bench and the model.

Generator: a Fibonacci register whose new bit is the XOR of its 6th and 7th stages,

    b[n] = b[n-6] XOR b[n-7],

the register of ITU-T O.150's PRBS7 for the polynomial x^7 + x^6 + 1. The first seven bits of the
stream are the seed, most significant bit first, so `prbs7(n, seed)` starts with the seed's bits.

Checker: behaves like the logic's `prbs7_chk` (the architecture, "Logic"):
- it seeds its own register from the last seven received bits, but never from a constant run
  (all ones or all zeros: all zeros would keep the register at zero, all ones is what a stuck lane sends);
- while acquiring, every received bit is compared with the register's prediction; a mismatch drops the
  seed, and the register is seeded again from the data;
- it locks after LOCK_BITS (127) matching bits in a row that hold at least one transition;
- while locked its register runs free (errors are counted once each, not echoed), and it counts bits and
  errors only then;
- it re-seeds (drops the lock) once a word of WORD_BITS (32) received bits holds RESEED_ERRORS (16) errors.
Words are counted from the first bit fed to the checker.

Reference check (`check_against_sent`, the lane bench's count of errors): each received bit against the
driver's bit that its sampling edge took, as the bench stamps it. It knows the sequence, so it needs no seed
and no lock; a dead lane (constant, or the driver idle) gets about half its bits wrong, a stream a bit early or
late about half (PRBS7 differs from its own shift in 64 of 127 bits).
"""

PRBS7_SEED = 0b1111111   # the bench's named fixed seed: all ones, the register's customary start
PRBS7_PERIOD = 127
LOCK_BITS = 127          # matching bits in a row before lock
WORD_BITS = 32           # the logic's word
RESEED_ERRORS = 16       # errors in one word that drop the lock


def prbs7(n, seed=PRBS7_SEED):
    """The first n bits of PRBS7 x^7 + x^6 + 1 from a 7-bit non-zero seed (its MSB is the first bit)."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value, got %r" % (seed,))
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < n:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:n]


class Prbs7Checker:
    """A bit-serial model of the logic's PRBS7 checker. Feed bits one at a time with `feed`."""

    SEEK, ACQUIRE, LOCKED = "seek", "acquire", "locked"

    def __init__(self, lock_bits=LOCK_BITS, word_bits=WORD_BITS, reseed_errors=RESEED_ERRORS):
        self.lock_bits = lock_bits
        self.word_bits = word_bits
        self.reseed_errors = reseed_errors
        self.state = self.SEEK
        self.history = []        # the last seven received bits, oldest first
        self.reg = None          # the checker's own register: the last seven predicted bits
        self.run = 0             # matching bits in a row while acquiring
        self.run_transitions = 0
        self.position = 0        # bits fed so far (sets the word boundaries)
        self.word_errors = 0
        self.bits = 0            # counted while locked
        self.errors = 0          # counted while locked
        self.seeds = 0           # times the register was seeded from the data
        self.locks = 0           # times the checker locked
        self.drops = 0           # times a word with too many errors dropped the lock

    @property
    def locked(self):
        return self.state == self.LOCKED

    def _seed_from_history(self):
        if len(self.history) == 7 and 0 < sum(self.history) < 7:   # never from a constant run
            self.reg = list(self.history)
            self.state = self.ACQUIRE
            self.run = 0
            self.run_transitions = 0
            self.seeds += 1
        else:
            self.state = self.SEEK
            self.reg = None

    def feed(self, bit):
        """Take one received bit. Returns (counted, error): counted is True when the bit was checked while
        locked, error is True when such a bit differed from the register's prediction."""
        bit = 1 if bit else 0
        if self.position % self.word_bits == 0:
            self.word_errors = 0
        self.position += 1
        counted = error = False
        if self.state == self.SEEK:
            pass
        else:
            pred = self.reg[-6] ^ self.reg[-7]
            if self.state == self.ACQUIRE:
                if bit == pred:
                    if bit != self.reg[-1]:
                        self.run_transitions += 1
                    self.reg = self.reg[1:] + [pred]
                    self.run += 1
                    if self.run >= self.lock_bits and self.run_transitions > 0:
                        self.state = self.LOCKED
                        self.locks += 1
                else:
                    self.state = self.SEEK          # the seed was wrong: seed again from the data
                    self.reg = None
            else:                                   # locked: the register runs free
                counted = True
                error = bit != pred
                self.bits += 1
                if error:
                    self.errors += 1
                    self.word_errors += 1
                self.reg = self.reg[1:] + [pred]
                if self.word_errors >= self.reseed_errors:
                    self.state = self.SEEK
                    self.reg = None
                    self.drops += 1
        self.history = (self.history + [bit])[-7:]
        if self.state == self.SEEK:
            self._seed_from_history()
        return counted, error


def check_stream(bits, first_checked):
    """Run the checker over a whole received stream and judge the bits from index first_checked on
    (the bits after training). Every judged bit that the checker did not check while locked counts as
    an error: a lane whose checker never locks reports all its judged bits as errors, never 0.

    Returns a dict: bits (judged), errors (locked errors + unchecked), locked (1 when every judged bit
    was checked while locked), unchecked, locked_errors, seeds, locks, drops, flags (per judged bit:
    True where it counts as an error)."""
    chk = Prbs7Checker()
    judged = unchecked = locked_errors = 0
    flags = []
    for i, b in enumerate(bits):
        counted, error = chk.feed(b)
        if i < first_checked:
            continue
        judged += 1
        if not counted:
            unchecked += 1
            flags.append(True)
        else:
            locked_errors += int(error)
            flags.append(bool(error))
    return {
        "bits": judged,
        "errors": locked_errors + unchecked,
        "locked": int(judged > 0 and unchecked == 0),
        "unchecked": unchecked,
        "locked_errors": locked_errors,
        "seeds": chk.seeds,
        "locks": chk.locks,
        "drops": chk.drops,
        "flags": flags,
    }


def check_against_sent(received, index, sent, valid=None):
    """Judge received bits against the driver's: received[k] is the bit stamped with the driver's bit index
    index[k] (sent[index[k]] is what the driver sent then); valid[k] False marks a bit whose level was read too
    close to mid-swing, which counts as an error whatever its value. Indices must be consecutive (no bit of
    the window missing or twice).

    Returns a dict: bits (judged), errors (wrong or invalid), wrong (unlike the driver's), invalid (read near
    mid-swing and not already wrong), flags (per bit: True where it counts as an error)."""
    n = len(received)
    if len(index) != n or (valid is not None and len(valid) != n):
        raise ValueError("received, index and valid differ in length (%d, %d, %s)"
                         % (n, len(index), "-" if valid is None else len(valid)))
    if n == 0:
        raise ValueError("no bits to judge")
    idx = [int(j) for j in index]
    if any(b != a + 1 for a, b in zip(idx, idx[1:])):
        raise ValueError("the judged bits' driver indices are not consecutive (%d..%d)" % (idx[0], idx[-1]))
    if idx[0] < 0 or idx[-1] >= len(sent):
        raise ValueError("driver indices %d..%d outside the sent sequence (%d bits)" % (idx[0], idx[-1], len(sent)))
    flags, wrong, invalid = [], 0, 0
    for k in range(n):
        w = (1 if received[k] else 0) != sent[idx[k]]
        bad = valid is not None and not valid[k]
        wrong += int(w)
        invalid += int(bad and not w)
        flags.append(w or bad)
    return {"bits": n, "errors": wrong + invalid, "wrong": wrong, "invalid": invalid, "flags": flags}
