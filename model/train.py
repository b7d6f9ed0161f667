"""The logic's adaptation on the model's own decisions: from reset codes through the sequence to the codes.

The lane is the measured pulses (model/pulse.py) sampled at tau after each bit's driver boundary. With a(n) = +-1
the sent PRBS7 bit, d(n) in {0, 1} the lane's decision and d+-(n) = 2 d(n) - 1, bit n's summer output with the
codes in force at its sampling instant (below, "The lane's latency") is

    y(n) = sum_{k = -n_pre..n_post} h_k(ctle) a(n-k) - v2 LSB2(sign v2) d+-(n-2) + e + w(n)

h_k(ctle) = p_ctle(tau + k UI) (n_pre 2 and n_post 60 by default: N_PRE, N_POST), v2 the signed h2 code (0 in a
detector block of the core's schedule, where the logic's top forces the h2 output to 0: DR25), LSB2
the tap's measured V a code at its sign, e the offset at the summer's output: the path's (offset_v) plus the
path-offset DAC's P(po) at its code, w(n) Gaussian noise of noise_v rms from a seeded generator. Each slicer s has
a threshold code c_s (doc/logic.md, "Threshold offsets": the adapted code plus its threshold offset o_s, cut to
+-127) and a threshold at the slicer's input

    T_s = c_s th_lsb + R(t_s) - u_s

th_lsb V a threshold code, R the trim's table (its input-referred threshold at the trim code t_s, which a
positive code raises) and u_s the slicer's own offset (slicer_v; 0 unless asked). The look-ahead DFE and the
error slicer decide

    d(n)   = y(n) > T_p(n)    with c_p = +h1 + o_p    if d(n-1) = 1      (the +h1 slicer of bit n's phase)
             y(n) > T_m(n)    with c_m = -h1 + o_m    if d(n-1) = 0      (the -h1 slicer)
    err(n) = y(n) > T_er      with c_er = th_er + o_er                   on the even bits data[2i+1] only

The decisions and error samples fill words as doc/logic.md ("Word format") says: data[0] the oldest bit, data[2i]
the odd phase, data[2i+1] the even phase and err[i] its error sample. Each word goes to model.adapt.Adapt, the
logic's core bit for bit.

The lane's latency (doc/logic.md, "The lane's latency"; DR26). The codes that the logic writes at the edge that
presents word n are the core's after word n - 1 (ctle, h2, th_er: th_er is the core's register, from the codes a
word earlier, and so is the h1 of the speculative thresholds, which the logic's top holds in registers) with the
calibration's codes. They reach the lane within half a word of that edge (CODE_UI) and the slicers meet them settled
after the threshold DAC's full-scale settling (DAC_SETTLE_S), LATENCY_UI = CODE_UI + DAC_SETTLE_S / UI after the
edge; bit j of word n (data[j]) was sampled FIRST_BIT_UI - j UI before the edge that presents word n. So bit j of
word n is decided with the codes written at the edge of word n - age(j), the latest edge at least the latency
before its sampling instant, age(j) = ceil((FIRST_BIT_UI + LATENCY_UI - j) / 32): at 16 Gb/s bits 0..24 with the
codes of word n - 3 and bits 25..31 with those of word n - 2 (code_ages). A word can so hold bits of two code sets.
The lane file (model/logic_lane.py) carries the latency to tb/lane_file.sv, which decides each bit the same way.

PRBS7 has period 127, so the linear part is a table per CTLE code, isi_c[n mod 127] = sum_k h_k(c) a(n-k), made
once with numpy; only the DFE's decisions and the h2 tap are worked bit by bit.

The sequence is the sequencer's (doc/logic.md, "Sequencer"), from the load of the reset codes:

    CAL1     offset_cal at the reset codes with the path offset offset_cal1_v (0 by default); not counted
    ADAPT1   run = 1 until adapt_len words without loss of signal have passed
    CAL2     offset_cal, 85 (cal_wait + cal_avg) words (2,720 at reset values), no adaptation (run = 0)
    ADAPT2   as ADAPT1

At the end of each adapt step the codes are frozen at the rounded mean of their values over the step's last
2^avg_log2 words without loss of signal (model/adapt.py, the sequencer's avg and fin): the words of the step whose
count of words without loss of signal before them is at least adapt_len - 2^avg_log2 are summed, and the word
after the step (the first of the request or of CHECK, not counted) takes the means, so CAL2 and ADAPT2 start from
ADAPT1's mean and the codes at the end are ADAPT2's (TrainResult.codes; each step's last word's codes are in
steps[step]["last"]). With adapt_len < 2^avg_log2 there is no freeze (as in the logic).

An adapt step that has not ended after to_adapt words (TO_ADAPT) stops the training with TrainResult.failed set
and adapt_words None (the logic would retry the step up to max_retries times, then go to SAFE).
The first calibration and the requests to the user (idle, PRBS7) come before ADAPT1 and between the steps; the
user's words are not counted and the sent PRBS7 runs on across the steps as one stream. offset_v is the path
offset from ADAPT1 on: with offset_cal1_v = 0 it appears after the first calibration (DR4: the CTLE has moved).

Gates, as the logic has them:
- blanking and the detector blocks of the schedule, inside Adapt;
- freeze = loss of signal and probe, LosDet (rtl/los_det.sv bit for bit) on the model's own decisions and error
  samples: loss of signal by amplitude, the error slicer's hits at two fixed levels in the detector pairs (the
  verdict at each pair's end), and the probe from the transitions within a phase (d(i) != d(i-2)), which makes
  the core leave an adaptation block for a pair. los is taken as 1 at the start of each adapt step (it is 1 from
  reset and a load, and the request for PRBS7 may be acknowledged as soon as the far end sends, before a pair has
  seen it), so the step's first words, its restart word and its first pair (2 L + 1 words), are not counted in
  adapt_len on any line.
- Adaptation is gated by loss of signal only, never by the PRBS7 checker's lock (doc/logic.md, "Sequencer";
  second review, case 1). The checker (model/prbs.py, bit-serial, like the logic's) runs on the model's own
  decisions through each adapt step for the trace (column locked) and the figures, and gates nothing.

The calibrations (the model of offset_cal, doc/logic.md "Offset calibration" and "Threshold offsets"): with the
input shunted slicer s sees e + u_s + w against T_s; every test counts the ones of cal_avg x 16 samples (a
binomial draw from the same noise; 5 x that, the five slicers pooled, in a path test). The SARs in the logic's
order: the path-offset code (sign and 6 bits, the five slicers pooled) on the DAC's table P, each trim (sign and
5 bits) on the trim's table R, each threshold offset (sign and 3 bits) on the slicer's own threshold code, held
on its side of the 50 % point (er, ep, op: the largest code that reads 1; em, om: the smallest that reads 0).
P and R are the model's measured tables at the corner (model/measure.py; DR19); a Measured without them (the
synthetic pulses of the tests) takes an ideal DAC and trim of CalConfig's steps.

Convergence (the specification, "Adaptation converges"): words are counted from the first word of ADAPT1,
calibration words included. adapt_words is the first word count W after which, for every word, every code
(ctle, h1, dl, h2) lies within +-2 codes of its final mean (the mean over the last 1,024 words) and the model's
eye is open (model/eye.py's peak-distortion margin > 0 at that word's codes, the worst of the four speculative
slicers, each at its threshold T_s). None when the last word is not settled or the settled stretch is shorter
than the 1,024 words that set the mean.
"""

import csv
import math
import time
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from model import eye, pulse
from model.adapt import Adapt, AdaptConfig, Codes
from model.synth_lane import bench_prbs    # model/prbs.py, the lane bench's PRBS7 generator and checker



SLICERS = ("er", "ep", "em", "op", "om")    # offset_cal's order after the path DAC (doc/logic.md)
BELOW = ("er", "ep", "op")                  # threshold offsets held at the largest code that reads 1 (the others:
                                            # the smallest that reads 0; doc/logic.md, "Threshold offsets")
TH_CUT = 127                                # threshold codes are cut to +-127 (doc/logic.md)
# The lane's latency (doc/logic.md, "The lane's latency"):
WORD_UI = 32                                # bits a word
CODE_UI = 16.0                              # the codes reach the lane within half a word of the edge that writes
                                            # them (flow/constraint.sdc, the lane's outputs)
DAC_SETTLE_S = 1171e-12                     # the threshold DAC's full-scale step to half an LSB at the worst corner
                                            # (row threshold_settle at ss, the CI run of f0bf614, 2026-12-21)
FIRST_BIT_UI = 53.5                         # data[0] is sampled 53.5 UI, data[31] 22.5 UI before the edge that
                                            # presents their word (rtl/deser.sv, spice/demux4.sp)
CAL_WAIT_MIN = 3                            # rtl/regs.sv's floors of cal_wait and blank_words: the words after an
BLANK_MIN = 3                               # edge whose bits may all be decided before its codes settled
SETTLE_TOL = 2                              # codes: the specification's +-2
SETTLE_TAIL = 1024                          # words that set each code's final mean
N_PRE = 2                                   # pre-cursors in the lane's sum
# Post-cursors: 30 left out 4.1 mV of tail (sum |h31..h60| at code 8) of model/measure.py's pulses at tt and moved
# the adapted CTLE code 9 -> 8; 45 and 60 give the same codes, beyond 60 the tail is 0.2 mV (scratch run of
# model/train.py on build/signoff/meas.sim.meas/spec/meas/tt/measured.pkl, tt, 2026-12-20).
N_POST = 60


@dataclass(frozen=True)
class SeqConfig:
    """The sequencer's and los_det's registers at their reset values (doc/registers.md)."""
    adapt_len: int = 8192          # ADCFG[19:0]: words without loss of signal an adapt step runs
    to_adapt: int = 0x040000       # TO_ADAPT: words an adapt step may take
    los_min: int = 4               # LOSCFG[5:0]
    los_words: int = 4             # LOSCFG[15:8]


@dataclass(frozen=True)
class CalConfig:
    """offset_cal: CALCFG at reset (cal_wait 16, cal_avg 16 words), the codes' magnitude bits, and the ideal
    trim and path DAC that stand in where a Measured has no measured table (the tests' synthetic pulses)."""
    cal_wait: int = 16
    cal_avg: int = 16
    trim_step_v: float = 3.2e-3    # V a trim code at the slicer input, ideal trim
    po_step_v: float = 2.0e-3      # V a path-offset code at the summer's output, ideal DAC
    path_bits: int = 6             # magnitude bits: path code (+-63), trims (+-31), threshold offsets (+-7)
    trim_bits: int = 5
    tho_bits: int = 3

    def __post_init__(self):
        if not (CAL_WAIT_MIN <= self.cal_wait <= 255 and 1 <= self.cal_avg <= 255):
            raise ValueError("cal_wait %r, cal_avg %r: the register block holds %d..255 and 1..255"
                             % (self.cal_wait, self.cal_avg, CAL_WAIT_MIN))

    @property
    def words(self):
        """85 windows of cal_wait + cal_avg words: 7 path tests x 5 windows + 5 trims x 6 tests + 5 threshold
        offsets x 4 tests."""
        return 85 * (self.cal_wait + self.cal_avg)


def tables(m, cal):
    """(P, R): the path-offset DAC's table (signed code -> V at the summer's output) and the trim's (signed code
    -> input-referred threshold, V), m's measured ones, or CalConfig's ideal ones where m has none."""
    po = m.po_v if getattr(m, "po_v", None) is not None else {
        c: -c * cal.po_step_v for c in range(-(2 ** cal.path_bits - 1), 2 ** cal.path_bits)}
    tr = m.trim_v if getattr(m, "trim_v", None) is not None else {
        c: c * cal.trim_step_v for c in range(-(2 ** cal.trim_bits - 1), 2 ** cal.trim_bits)}
    return po, tr


@dataclass(frozen=True)
class CalState:
    """What a calibration leaves: the path code, each slicer's trim and threshold offset (signed codes), and the
    saturation flags ("path", each slicer's trim, "t" + slicer for its threshold offset)."""
    po: int = 0
    trims: tuple = tuple((s, 0) for s in SLICERS)
    tho: tuple = tuple((s, 0) for s in SLICERS)
    sat: tuple = ()

    def trim(self, s):
        return dict(self.trims)[s]

    def offset(self, s):
        return dict(self.tho)[s]


def cut(code):
    return max(-TH_CUT, min(TH_CUT, code))


def slicer_thresholds(m, h1, th_er, cs, trim_table, slicer_v=None):
    """T_s = c_s th_lsb + R(t_s) - u_s (V) of the five slicers (module docstring)."""
    codes = threshold_codes(h1, th_er, cs)
    u = slicer_v or {}
    return {s: codes[s] * m.th_lsb + trim_table[cs.trim(s)] - u.get(s, 0.0) for s in SLICERS}


def threshold_codes(h1, th_er, cs):
    """The five threshold codes the logic drives outside a calibration: each slicer's adapted code plus its
    threshold offset, cut to +-127 (doc/logic.md, "Threshold offsets")."""
    return {"ep": cut(h1 + cs.offset("ep")), "em": cut(-h1 + cs.offset("em")), "op": cut(h1 + cs.offset("op")),
            "om": cut(-h1 + cs.offset("om")), "er": cut(th_er + cs.offset("er"))}


class TraceRow(NamedTuple):
    word: int          # from the first word of ADAPT1, calibration words included
    step: str          # adapt1, cal2, adapt2
    ctle: int
    h1: int
    dl: int
    h2: int
    th_er: int         # error threshold code for the next word
    los: int           # loss of signal after this word (the next word's freeze)
    locked: int        # the PRBS7 checker locked at the end of this word (adapt steps; 0 in cal)
    margin_mv: float   # peak-distortion margin at the codes after this word, worst of the four slicers


@dataclass
class TrainResult:
    """What a training leaves: the codes at the end, the settling word, the trace, the figures of each step."""
    codes: Codes
    adapt_words: object                 # int, or None when it never settles
    trace: list                         # TraceRow per word
    steps: dict                         # step name -> figures at its end (codes, calibration, margins)
    final_mean: dict                    # code -> mean over the last SETTLE_TAIL words
    failed: object = None               # None, or why the sequence stopped (a time-out)
    cpu_s: float = 0.0
    cal: object = None                  # CalState of the last calibration (the codes the lane keeps)
    dr4: object = None                  # dict, when asked (dr4())
    params: dict = field(default_factory=dict)

    def write_csv(self, path):
        with open(path, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(TraceRow._fields)
            for r in self.trace:
                w.writerow(r[:-1] + ("%.3f" % r.margin_mv,))


# --- the lane ---------------------------------------------------------------------------------------------

def isi_tables(m, tau, bits, n_pre=N_PRE, n_post=N_POST):
    """isi_c[n] = sum_{k=-n_pre..n_post} h_k(c) a(n-k) over one period of the sent bits (a = 2 bits - 1), for
    every CTLE code c of m: a dict c -> list of floats, indexed by n mod period."""
    a = 2.0 * np.asarray(bits, dtype=float) - 1.0
    out = {}
    for c in m.codes():
        h = pulse.cursors(m, c, tau, n_pre, n_post)
        isi = np.zeros_like(a)
        for k, hk in h.items():
            isi += hk * np.roll(a, k)          # np.roll(a, k)[n] = a[n - k]
        out[c] = isi.tolist()
    return out


def tap_v(m, h2_code):
    """v2 LSB2(sign v2): what the h2 tap subtracts for d+-(n-2) = +1 (model/eye.py's h2_tap)."""
    return eye.h2_tap(m, h2_code)


def lane_latency_ui(ui):
    """The lane's latency in UI at a UI of ui seconds: from the edge that writes a code to the first sampling
    instant at which the slicers meet it settled (module docstring)."""
    return CODE_UI + DAC_SETTLE_S / ui


def code_ages(latency_ui):
    """age[j], j = 0..31: bit j of word n is decided with the codes written at the edge that presents word
    n - age[j], the latest edge at least latency_ui before the bit's sampling instant."""
    return tuple(int(math.ceil((FIRST_BIT_UI + latency_ui - j) / WORD_UI)) for j in range(WORD_UI))


class ModelLane:
    """PRBS7 through the measured pulses into the look-ahead DFE and the error slicer, one word at a time, each
    bit with the codes in force at its sampling instant (the lane's latency: module docstring)."""

    def __init__(self, m, tau, offset_v, noise_v, rng, n_pre=N_PRE, n_post=N_POST, prbs_seed=bench_prbs.PRBS7_SEED,
                 cal=CalConfig(), slicer_v=None, latency_ui=None):
        self.m = m
        self.po_t, self.tr_t = tables(m, cal)
        self.slicer_v = {s: (slicer_v or {}).get(s, 0.0) for s in SLICERS}
        self.bits = bench_prbs.prbs7(bench_prbs.PRBS7_PERIOD, prbs_seed)
        self.period = len(self.bits)
        self.isi = isi_tables(m, tau, self.bits, n_pre, n_post)
        self.offset_v = offset_v
        self.noise_v = noise_v
        self.rng = rng
        self.latency_ui = lane_latency_ui(m.ui) if latency_ui is None else latency_ui
        if not self.latency_ui >= 0.0:
            raise ValueError("the lane's latency %r UI: a code acts after the edge that writes it" % latency_ui)
        self.age = code_ages(self.latency_ui)
        self.sets = []        # what the codes of the last edges decide with, the newest last
        self.n = 0            # the next bit's index in the sent stream
        self.d1 = self.bits[-1]   # d(n-1): the decisions before the first word are taken as the sent bits
        self.d2 = self.bits[-2]   # d(n-2)

    def thresholds(self, h1, th_er, cs):
        """T_s (V) of the five slicers at the core's h1 and th_er and the calibration's codes cs."""
        return slicer_thresholds(self.m, h1, th_er, cs, self.tr_t, self.slicer_v)

    def hold(self):
        """The codes of the next word have stood for longer than the latency (the words of the user's request
        before an adapt step): they stand for the edges before it too."""
        self.sets = []

    def word(self, ad, cs, h1=None):
        """(data, err) of one word. ad, cs, h1: the codes written at the edge that presents this word: the
        core's codes now, the calibration's codes cs (a CalState) and h1, the h1 code that the speculative
        thresholds' registers hold (the logic's top takes it at the end of each word from the codes before that
        word's update; None: the core's h1 now). Each bit is decided with the codes of the edge age[j] words
        back; before the first word (or a hold) the codes are taken to have stood as they are."""
        t = self.thresholds(ad.h1 if h1 is None else h1, ad.th_q, cs)   # th_er's register: this word's block
        # thresholds indexed by bit parity j & 1: 0 = data[2i], the odd phase; 1 = data[2i+1], the even phase
        tap = tap_v(self.m, ad.h2 if ad.b >= 2 else 0)   # the h2 output is 0 in a detector block of an adapt step
        self.sets.append((self.isi[ad.ctle], (t["op"], t["ep"]), (t["om"], t["em"]), t["er"], tap,
                          self.offset_v + self.po_t[cs.po]))
        depth = max(self.age) + 1
        if len(self.sets) > depth:
            del self.sets[:-depth]
        last = len(self.sets) - 1
        w = (self.rng.standard_normal(32) * self.noise_v).tolist() if self.noise_v else [0.0] * 32
        n, per, d1, d2 = self.n, self.period, self.d1, self.d2
        data = err = 0
        for j in range(32):
            isi, thp, thm, ther, tap, e = self.sets[max(0, last - self.age[j])]
            y = isi[(n + j) % per] + e + w[j] - (tap if d2 else -tap)
            par = j & 1
            d = 1 if y > (thp[par] if d1 else thm[par]) else 0
            data |= d << j
            if par and y > ther:
                err |= 1 << (j >> 1)
            d2, d1 = d1, d
        self.n, self.d1, self.d2 = n + 32, d1, d2
        return data, err


# --- loss of signal (los_det) -------------------------------------------------------------------------------

class LosDet:
    """doc/logic.md, "Loss of signal" (rtl/los_det.sv bit for bit): loss of signal by amplitude from the error
    slicer's detector pairs, and the transition rule's probe.

    Amplitude: in the detector blocks of model/adapt.py's schedule the error slicer sits at +los_lvl (D+) and
    at 1 - los_lvl (D-) codes from its threshold offset. Each error sample i of a counted detector word is a
    hit when it reads 1 at D+ or 0 at D-, and falls in group g = d(k-2) (k = 2i + 1: the even bit two bits
    back, which the h2 tap subtracts from the error slicer's input). n[s][g] counts the words of a pair at
    level s with at least one hit in group g; at the pair's last word los = 0 when some group counted
    los_words words at both levels, else 1. los is 1 from reset and from a load; between verdicts it holds.
    Transitions (the probe): a word is quiet with fewer than los_min transitions within a phase (d(i) !=
    d(i-2)); armed after los_words words in a row that are not quiet, disarmed when the core jumps to a
    detector pair; probe = armed and los_words quiet words in a row. Both are registers: the core sees
    them in the next word."""

    def __init__(self, los_min, los_words):
        self.los_min = los_min
        self.los_words = los_words
        self.los = 1
        self.probe = 0
        self.armed = 0
        self.quiet_run = 0
        self.live_run = 0
        self.n = [[0, 0], [0, 0]]   # [level: 0 D+, 1 D-][group g]
        self.prev = 0         # the previous word's data

    def load(self):
        """The sequencer's load: lost until a pair shows the line live; the probe disarmed."""
        self.los, self.probe, self.armed = 1, 0, 0

    def word(self, data, err=0, s=None):
        """One word: data, err and the core's schedule of this word (model/adapt.py's Sched, None: no
        detector word). Returns los after the word."""
        # transitions: data[i] != data[i-2] for i = 2..31, data[0] != prev[30], data[1] != prev[31]
        ext = (data << 2) | ((self.prev >> 30) & 3)
        trans = bin((ext ^ (ext >> 2)) & 0xFFFFFFFF).count("1")
        quiet = trans < self.los_min
        self.quiet_run = min(self.quiet_run + 1, 255) if quiet else 0
        self.live_run = 0 if quiet else min(self.live_run + 1, 255)
        if s is not None and s.jump:
            self.armed = 0
        elif not quiet and self.live_run >= self.los_words:
            self.armed = 1
        self.probe = int(self.armed and quiet and self.quiet_run >= self.los_words)
        # amplitude: the hits of a counted detector word, by group d(k-2) (data[2i-1]; prev[31] for i = 0)
        if s is not None:
            if s.dstart:
                self.n = [[0, 0], [0, 0]]
            if s.dcnt:
                g = ((data << 1) | ((self.prev >> 31) & 1)) & 0xFFFFFFFF     # bit 2i: d(k-2) of sample i
                hit = [0, 0]
                for i in range(16):
                    e = (err >> i) & 1
                    if e != s.block:                                       # 1 at D+, 0 at D-
                        hit[(g >> (2 * i)) & 1] = 1
                for grp in (0, 1):
                    self.n[s.block][grp] = min(self.n[s.block][grp] + hit[grp], 255)
            if s.dend:
                w = self.los_words
                live = any(self.n[0][grp] >= w and self.n[1][grp] >= w for grp in (0, 1))
                self.los = 0 if live else 1
        self.prev = data
        return self.los


# --- offset calibration ------------------------------------------------------------------------------------

def offset_cal(m, offset_v, noise_v, cal, rng, slicer_v=None):
    """The logic's calibration (doc/logic.md, "Offset calibration" and "Threshold offsets") on what the slicers
    see with the input shunted: slicer s reads e + P(po) + u_s + w against c th_lsb + R(t), a test high when
    2 ones > samples. Returns a CalState."""
    po_t, tr_t = tables(m, cal)
    u = {s: (slicer_v or {}).get(s, 0.0) for s in SLICERS}
    n = cal.cal_avg * 16

    def ones(s, po, trim, code):
        y = offset_v + po_t[po] + u[s]
        thr = code * m.th_lsb + tr_t[trim]
        if noise_v > 0:
            p = 0.5 * math.erfc((thr - y) / (noise_v * math.sqrt(2.0)))     # P(y + w > thr)
            return int(rng.binomial(n, p))
        return n if y > thr else 0

    def sar(bits, high):
        """(sign, magnitude) of the logic's SAR: test 0, then keep each bit while the trial reads high = (sign +)."""
        sign = 1 if high(0) else -1
        mag = 0
        for b in range(bits - 1, -1, -1):
            trial = mag | (1 << b)
            if high(sign * trial) == (sign > 0):
                mag = trial
        return sign, mag

    sat = []
    sign, mag = sar(cal.path_bits, lambda v: 2 * sum(ones(s, v, 0, 0) for s in SLICERS) > len(SLICERS) * n)
    po = sign * mag
    if mag == 2 ** cal.path_bits - 1:
        sat.append("path")
    trims = {}
    for s in SLICERS:
        sign, mag = sar(cal.trim_bits, lambda v: 2 * ones(s, po, v, 0) > n)
        trims[s] = sign * mag
        if mag == 2 ** cal.trim_bits - 1:
            sat.append(s)
    tho = {}
    top = 2 ** cal.tho_bits - 1
    for s in SLICERS:
        sign, mag = sar(cal.tho_bits, lambda v: 2 * ones(s, po, trims[s], v) > n)
        if s in BELOW:
            tho[s] = -min(mag + 1, top) if sign < 0 else mag
        else:
            tho[s] = min(mag + 1, top) if sign > 0 else -mag
        if mag == top:
            sat.append("t" + s)
    return CalState(po=po, trims=tuple((s, trims[s]) for s in SLICERS), tho=tuple((s, tho[s]) for s in SLICERS),
                    sat=tuple(sat))


def cal_errors(m, offset_v, cs, cal=CalConfig(), slicer_v=None):
    """What a calibration leaves (V), as doc/logic.md's "Threshold offsets" writes it: per slicer the offset left
    by the path code and its trim ("res": the slicer reads 1 too often when > 0) and its threshold error
    q_s = o_s th_lsb - res_s; and the adapted thresholds' errors q_ep - q_er, q_em + q_er, q_op - q_er,
    q_om + q_er ("spec")."""
    po_t, tr_t = tables(m, cal)
    u = {s: (slicer_v or {}).get(s, 0.0) for s in SLICERS}
    res = {s: offset_v + po_t[cs.po] + u[s] - tr_t[cs.trim(s)] for s in SLICERS}
    q = {s: cs.offset(s) * m.th_lsb - res[s] for s in SLICERS}
    spec = {"ep": q["ep"] - q["er"], "em": q["em"] + q["er"], "op": q["op"] - q["er"], "om": q["om"] + q["er"]}
    return {"res": res, "q": q, "spec": spec}


# --- the eye at a word's codes -----------------------------------------------------------------------------

def slicer_margins(m, ctle, h1, h2, tau, cs, offset_v=0.0, cal=CalConfig(), slicer_v=None, n_pre=N_PRE,
                   n_post=N_POST):
    """Peak-distortion margins (V) of the four speculative slicers, each at its own threshold T_s (the adapted
    code plus its threshold offset, its trim's table value, its own offset) with the offset at the summer's
    output e = offset_v + P(po): {"ep", "em", "op", "om"}. T_s is the +h1 slicers' threshold and -T_s the
    argument that model/eye.py's pd_margin takes for a -h1 slicer."""
    po_t, tr_t = tables(m, cal)
    t = slicer_thresholds(m, h1, 0, cs, tr_t, slicer_v)
    e = offset_v + po_t[cs.po]
    out = {}
    for s in ("ep", "op"):
        out[s] = eye.pd_margin(m, ctle, t[s], h2, tau, e, n_pre, n_post)["p"]
    for s in ("em", "om"):
        out[s] = eye.pd_margin(m, ctle, -t[s], h2, tau, e, n_pre, n_post)["m"]
    return out


# --- settling ----------------------------------------------------------------------------------------------

def settle(trace, tol=SETTLE_TOL, tail=SETTLE_TAIL):
    """(adapt_words, final means): the first word count after which every code stays within tol of its mean
    over the last `tail` words and the eye is open; None when that stretch is shorter than `tail` words."""
    if len(trace) < tail:
        return None, {}
    names = ("ctle", "h1", "dl", "h2")
    cols = {k: np.array([getattr(r, k) for r in trace], dtype=float) for k in names}
    mean = {k: float(cols[k][-tail:].mean()) for k in names}
    bad = np.array([r.margin_mv <= 0.0 for r in trace])
    for k in names:
        bad |= np.abs(cols[k] - mean[k]) > tol
    if not bad.any():
        return 0, mean
    w = int(np.nonzero(bad)[0][-1]) + 1          # words up to and including the last unsettled one
    if w > len(trace) - tail:
        return None, mean
    return w, mean


# --- the training ------------------------------------------------------------------------------------------

def train(m, tau, cfg=AdaptConfig(), noise_v=1e-3, seed=1, offset_v=0.0, seq=SeqConfig(), cal=CalConfig(),
          n_pre=N_PRE, n_post=N_POST, prbs_seed=bench_prbs.PRBS7_SEED, offset_cal1_v=0.0, slicer_v=None,
          latency_ui=None):
    """The sequence CAL1, ADAPT1, CAL2, ADAPT2 on the model's lane (module docstring) -> TrainResult.
    latency_ui: the lane's latency in UI (None: lane_latency_ui at m's UI)."""
    missing = sorted(set(range(16)) - set(m.codes()))
    if missing:
        raise ValueError("the pulses lack CTLE codes %s: the counter may reach any of 0..15" % missing)
    if cfg.blank_words < BLANK_MIN:
        raise ValueError("blank_words %d: the register block holds %d..15" % (cfg.blank_words, BLANK_MIN))
    t_start = time.process_time()
    rng = np.random.default_rng(seed)                 # the lane's noise
    rng_cal = np.random.default_rng([seed, 2])        # the calibrations' samples
    lane = ModelLane(m, tau, offset_v, noise_v, rng, n_pre, n_post, prbs_seed, cal, slicer_v, latency_ui)
    ad = Adapt(cfg)                                   # the sequencer's load of the reset codes
    cs = offset_cal(m, offset_cal1_v, noise_v, cal, rng_cal, slicer_v)       # CAL1, before any counted word
    trace, steps = [], {"cal1": {"cal": cs}}
    failed = None
    margin_cache = {}

    def margins(ctle, h1, h2):
        key = (ctle, h1, h2, cs)
        if key not in margin_cache:
            margin_cache[key] = slicer_margins(m, ctle, h1, h2, tau, cs, offset_v, cal, slicer_v, n_pre, n_post)
        return margin_cache[key]

    def row(step, los, locked):
        mg = margins(ad.ctle, ad.h1, ad.h2)
        return TraceRow(len(trace), step, ad.ctle, ad.h1, ad.dl, ad.h2, ad.th_q, los, locked,
                        1e3 * min(mg.values()))

    def end_of(step, extra=None):
        mg = margins(ad.ctle, ad.h1, ad.h2)
        d = {"words": len(trace), "ctle": ad.ctle, "h1": ad.h1, "dl": ad.dl, "h2": ad.h2, "cal": cs,
             "trims": dict(cs.trims), "margins_mv": {k: 1e3 * v for k, v in mg.items()}}
        d.update(extra or {})
        steps[step] = d

    for step in ("adapt1", "cal2", "adapt2"):
        if step == "cal2":
            for _ in range(cal.words):                # run = 0, hold: no votes, the schedule at its start; codes held
                ad.word(0, 0, False, False, hold=True)
                trace.append(row(step, 1, 0))
            cs = offset_cal(m, offset_v, noise_v, cal, rng_cal, slicer_v)
            end_of(step)
            continue
        los = LosDet(seq.los_min, seq.los_words)
        chk = bench_prbs.Prbs7Checker()
        good = words = 0
        first_lock = None
        h1_port = ad.h1                               # the speculative thresholds' registers (codes held before)
        lane.hold()                                   # the codes stood through the user's request
        window = seq.adapt_len - (1 << cfg.avg_log2)  # the step's last 2^avg_log2 words without loss of signal
        while good < seq.adapt_len:
            if words >= seq.to_adapt:
                failed = "%s time-out after %d words (%d without loss of signal)" % (step, words, good)
                break
            freeze, probe = los.los, los.probe        # los_det's registers as they stood after the previous word
            sch = ad.sched(True, freeze, probe)       # this word's block (detector or adaptation)
            data, err = lane.word(ad, cs, h1_port)
            h1_port = ad.h1                           # taken at the end of this word, before its update
            ad.word(data, err, True, bool(freeze), bool(probe), avg=good >= window)
            good += 0 if freeze else 1
            words += 1
            los.word(data, err, sch)
            for j in range(32):
                chk.feed((data >> j) & 1)
            if chk.locked and first_lock is None:
                first_lock = len(trace)
            trace.append(row(step, los.los, int(chk.locked)))
        last = {"ctle": ad.ctle, "h1": ad.h1, "dl": ad.dl, "h2": ad.h2}     # the step's last word's codes
        if not failed and seq.adapt_len >= 1 << cfg.avg_log2:
            ad.word(0, 0, False, False, fin=True)     # the word after the step (a request's or CHECK's): the freeze
        end_of(step, {"step_words": words, "first_lock_word": first_lock, "checker_errors": chk.errors,
                      "checker_bits": chk.bits, "locked": int(chk.locked), "last": last})
        if failed:
            break

    adapt_words, mean = settle(trace)
    if failed:
        adapt_words = None
    return TrainResult(codes=ad.codes(), adapt_words=adapt_words, trace=trace, steps=steps, final_mean=mean,
                       failed=failed, cpu_s=time.process_time() - t_start, cal=cs,
                       params={"tau": tau, "noise_v": noise_v, "seed": seed, "offset_v": offset_v,
                               "offset_cal1_v": offset_cal1_v, "slicer_v": slicer_v,
                               "n_pre": n_pre, "n_post": n_post, "cfg": cfg, "seq": seq, "cal": cal,
                               "latency_ui": lane.latency_ui})


def dr4_figures(r, m=None):
    """The -h1 (and +h1) slicers' worst margins after each adapt step of a training, mV, with h1 and the second
    calibration's codes; with m (the Measured the training ran on) also what that calibration left
    (cal_errors, mV)."""
    a1, c2, a2 = r.steps.get("adapt1"), r.steps.get("cal2"), r.steps.get("adapt2")
    if a1 is None or c2 is None or a2 is None:
        raise RuntimeError("the training did not reach the end of ADAPT2: %s" % r.failed)
    cs = c2["cal"]
    d = {
        "offset_mv": 1e3 * r.params["offset_v"],
        "h1_after_adapt1": a1["h1"], "h1_after_adapt2": a2["h1"],
        "mh1_after_adapt1_mv": min(a1["margins_mv"]["em"], a1["margins_mv"]["om"]),
        "mh1_after_adapt2_mv": min(a2["margins_mv"]["em"], a2["margins_mv"]["om"]),
        "ph1_after_adapt1_mv": min(a1["margins_mv"]["ep"], a1["margins_mv"]["op"]),
        "ph1_after_adapt2_mv": min(a2["margins_mv"]["ep"], a2["margins_mv"]["op"]),
        "po_after_cal2": cs.po,
        "trims_after_cal2": dict(cs.trims),
        "offsets_after_cal2": dict(cs.tho),
    }
    if m is not None:
        e = cal_errors(m, r.params["offset_v"], cs, r.params["cal"], r.params["slicer_v"])
        d["residual_mv"] = {s: 1e3 * v for s, v in e["res"].items()}
        d["threshold_error_mv"] = {s: 1e3 * v for s, v in e["q"].items()}
        d["spec_error_mv"] = {s: 1e3 * v for s, v in e["spec"].items()}
        d["spec_error_max_mv"] = max(abs(v) for v in d["spec_error_mv"].values())
    return d


def dr4(m, tau, offset_v=10e-3, **kw):
    """DR4: offset_v appears at the summer after the first calibration. Trains with it and, for reference,
    without it (same seed); returns the -h1 margins after ADAPT1 and ADAPT2 (mV) and the reference's."""
    r = train(m, tau, offset_v=offset_v, **kw)
    ref = train(m, tau, offset_v=0.0, **kw)
    d = dr4_figures(r, m)
    fr = dr4_figures(ref, m)
    d["mh1_no_offset_mv"] = fr["mh1_after_adapt2_mv"]
    d["ph1_no_offset_mv"] = fr["ph1_after_adapt2_mv"]
    d["h1_no_offset"] = fr["h1_after_adapt2"]
    d["adapt_words"] = r.adapt_words
    r.dr4 = d
    return d


def main(argv=None):
    """`python -m model.train`: a training and DR4 on pulse.synthetic() at its best ideal-DFE phase, printed as
    `name = number` lines; --trace PATH writes the training's trace.csv (for doc/plots/plot_training.py)."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--trace", default=None)
    args = ap.parse_args(argv)
    m = pulse.synthetic()
    taus = np.arange(0.0, 200e-12, 1e-12)
    tau, _ = eye.best_phase(lambda t: max(eye.ideal_margin(m, c, t) for c in m.codes()), taus)
    r = train(m, tau)
    c = r.codes
    print("tau_ps = %.1f" % (tau * 1e12))
    print("adapt_words = %s" % r.adapt_words)
    print("ctle_code = %d\nh1_code = %d\ndl_code = %d\nh2_code = %d\nth_er_code = %d" % (
        c.ctle, c.h1, c.dl, c.h2, c.th_er))
    print("clamp_flags = %s" % ",".join(k for k, v in c.flags.items() if v))
    print("margin_mv = %.2f" % r.trace[-1].margin_mv)
    print("train_cpu_s = %.2f" % r.cpu_s)
    if args.trace:
        r.write_csv(args.trace)
    d = dr4(m, tau)
    for k in ("h1_after_adapt1", "h1_after_adapt2", "h1_no_offset", "mh1_after_adapt1_mv", "mh1_after_adapt2_mv",
              "mh1_no_offset_mv", "ph1_after_adapt1_mv", "ph1_after_adapt2_mv", "adapt_words"):
        v = d[k]
        print("dr4_%s = %s" % (k, ("%.2f" % v) if isinstance(v, float) else v))
    print("dr4_trims_after_cal2 = %s" % ",".join("%s:%d" % kv for kv in d["trims_after_cal2"].items()))
    print("dr4_offsets_after_cal2 = %s" % ",".join("%s:%d" % kv for kv in d["offsets_after_cal2"].items()))
    print("dr4_spec_error_max_mv = %.3f" % d["spec_error_max_mv"])
    return 0 if r.adapt_words is not None else 1


if __name__ == "__main__":
    raise SystemExit(main())
