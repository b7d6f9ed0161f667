"""A small synthetic bit-level lane that feeds the adaptation core: for tests and for bench vectors only.

It is not the specification's model of the lane. It follows doc/logic.md, "Word format" (bit order of data
and err) and "Codes to the lane" (threshold codes at 2.5 mV, the h2 tap subtracting v*LSB*d±(k-2)), closed
loop with model/adapt.py: the codes after word n act on word n+1.

For each bit n (a(n) = ±1 the sent PRBS7 bit, d(n) the lane's decision, d±(n) = 2*d(n) - 1):

    y(n)  = h-1*a(n+1) + h0*a(n) + h1*a(n-1) + h2*a(n-2) + h3(ctle)*a(n-3) + offset + noise
            - h2_code*LSB_H2*d±(n-2)
    d(n)  = y(n) > (d(n-1) ? +h1_code : -h1_code)*LSB_TH        the unrolled DFE: the mux picks by d(n-1)
    err   = y(n) > th_er*LSB_TH                                  on the even bits only (data[2i+1])

h3 falls with the CTLE code (more peaking, less tail), so the CTLE counter has a target.
"""

import itertools
import random
from dataclasses import dataclass

from model.adapt import Adapt


from model import prbs as bench_prbs    # the lane bench's PRBS7 generator and checker

LSB_TH = 2.5        # mV a threshold DAC code at the slicer input (doc/logic.md, "Codes to the lane")
LSB_H2 = 1.0        # mV a code of the h2 tap (the datasheet measures 1.02..1.14 at the corners)


@dataclass(frozen=True)
class Pulse:
    """Pulse response cursors in mV at the slicer input; h3 = h3_at0 + h3_per_code*ctle."""
    pre: float = 10.0           # h-1
    h0: float = 100.0           # dLev's target: 40 codes
    h1: float = 50.0            # h1's target: 20 codes
    h2: float = -20.0           # negative, as every fit of the lane asks (h2 code -20)
    h3_at0: float = 40.0
    h3_per_code: float = -4.0   # h3 crosses 0 at CTLE code 10

    def cursors(self, ctle):
        return self.pre, self.h0, self.h1, self.h2, self.h3_at0 + self.h3_per_code * ctle


def prbs7_bits(seed=0x7F):
    """PRBS7 x^7 + x^6 + 1 forever, from the lane bench's generator (model/prbs.py): one period of 127 bits
    from the seed, repeated."""
    return itertools.cycle(bench_prbs.prbs7(bench_prbs.PRBS7_PERIOD, seed))


class SynthLane:
    """PRBS7 through a fixed pulse response into the look-ahead DFE, words out to an Adapt, codes back."""

    def __init__(self, adapt=None, pulse=Pulse(), offset_mv=0.0, noise_mv=0.0, seed=1, prbs_seed=0x7F):
        self.adapt = adapt if adapt is not None else Adapt()
        self.idle = False                    # True: the far end sends nothing (a = 0), the PRBS7 stream pauses
        self.pulse = pulse
        self.offset_mv = offset_mv
        self.noise_mv = noise_mv
        self.rng = random.Random(seed)
        self.tx = prbs7_bits(prbs_seed)
        self.a = [-1, -1, -1, -1, 2 * next(self.tx) - 1]   # a(n-4) .. a(n): the sent bits, a[-1] the newest
        self.d1 = 0                          # d(n-1), the lane's previous decision
        self.d2 = 0                          # d(n-2)

    def _bits(self):
        """The 32 decisions and 16 error samples of one word with the codes now."""
        ad = self.adapt
        pre, h0, h1, h2, h3 = self.pulse.cursors(ad.ctle)
        th_h1 = ad.h1 * LSB_TH
        th_er = ad.th_q * LSB_TH                     # the error threshold register, as the lane sees it
        tap = ad.h2 * LSB_H2
        data = err = 0
        for j in range(32):
            self.a = self.a[1:] + [0 if self.idle else 2 * next(self.tx) - 1]   # a[-1] = a(n+1), a[-2] = a(n) ...
            a_p1, a0, a1, a2, a3 = self.a[-1], self.a[-2], self.a[-3], self.a[-4], self.a[-5]
            y = pre * a_p1 + h0 * a0 + h1 * a1 + h2 * a2 + h3 * a3 + self.offset_mv - tap * (2 * self.d2 - 1)
            if self.noise_mv:
                y += self.rng.gauss(0.0, self.noise_mv)
            d = 1 if y > (th_h1 if self.d1 else -th_h1) else 0
            data |= d << j
            if j & 1 and y > th_er:                   # even bit data[2i+1]: the error slicer's sample err[i]
                err |= 1 << (j >> 1)
            self.d2, self.d1 = self.d1, d
        return data, err

    def word(self, run=True, freeze=False):
        """One closed-loop word: (data, err, the Codes after the core has taken it)."""
        data, err = self._bits()
        return data, err, self.adapt.word(data, err, run, freeze)

    def run(self, nwords, run=True, freeze=False):
        return [self.word(run, freeze) for _ in range(nwords)]
