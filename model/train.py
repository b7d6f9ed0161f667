"""The logic's adaptation on the model's own decisions: from reset codes through the sequence to the codes.

The lane is the measured pulses (model/pulse.py) sampled at tau after each bit's driver boundary. With a(n) = +-1
the sent PRBS7 bit, d(n) in {0, 1} the lane's decision and d+-(n) = 2 d(n) - 1, bit n's summer output with the
codes now (ctle, h1, h2, th_er: those after the previous word, model/adapt.py) is

    y(n) = sum_{k = -n_pre..n_post} h_k(ctle) a(n-k) - v2 LSB2(sign v2) d+-(n-2) + e + w(n)

h_k(ctle) = p_ctle(tau + k UI) (n_pre 2 and n_post 60 by default: N_PRE, N_POST), v2 the signed h2 code, LSB2
the tap's measured V a code at its sign, e the path offset at the summer (offset_v), w(n) Gaussian noise of
noise_v rms from a seeded generator. The look-ahead DFE and the error slicer decide (th_lsb V a threshold code;
t_s the trim of slicer s, which raises its threshold):

    d(n)   = y(n) > +h1 th_lsb + t_p(n)    if d(n-1) = 1      (the +h1 slicer of bit n's phase)
             y(n) > -h1 th_lsb + t_m(n)    if d(n-1) = 0      (the -h1 slicer)
    err(n) = y(n) > th_er th_lsb + t_er                       on the even bits data[2i+1] only

The decisions and error samples fill words as doc/logic.md ("Word format") says: data[0] the oldest bit, data[2i]
the odd phase, data[2i+1] the even phase and err[i] its error sample. Each word goes to model.adapt.Adapt, the
logic's core bit for bit; its codes act on the next word.

PRBS7 has period 127, so the linear part is a table per CTLE code, isi_c[n mod 127] = sum_k h_k(c) a(n-k), made
once with numpy; only the DFE's decisions and the h2 tap are worked bit by bit.

The sequence is the sequencer's (doc/logic.md, "Sequencer"), from the load of the reset codes:

    ADAPT1   run = 1 until adapt_len words without loss of signal have passed
    CAL2     offset_cal, 65 (cal_wait + cal_avg) words (2,080 at reset values), no adaptation (run = 0)
    ADAPT2   as ADAPT1

An adapt step that has not ended after to_adapt words (TO_ADAPT) stops the training with TrainResult.failed set
and adapt_words None (the logic would retry the step up to max_retries times, then go to SAFE).
The first calibration and the requests to the user (idle, PRBS7) come before ADAPT1 and between the steps; the
user's words are not counted, the sent PRBS7 runs on across the steps as one stream, and the first calibration is taken as having left every trim at 0 with no offset
then: offset_v is the offset that appears at the summer after it (DR4: the CTLE has moved).

Gates, as the logic has them:
- blanking, inside Adapt;
- freeze = loss of signal, los_det on the model's own decisions: a word is quiet when it holds fewer than los_min
  transitions within a phase (d(i) != d(i-2)); los rises after los_words quiet words in a row and falls after
  los_words live words in a row. los is taken as 1 at the start of each adapt step (it is 1 from reset, and the
  calibration's shunted input is quiet; the user may acknowledge the PRBS7 request as soon as the far end
  sends), so the first los_words words of a step are frozen and not counted in adapt_len.
- Adaptation is gated by loss of signal only, never by the PRBS7 checker's lock (doc/logic.md, "Sequencer";
  second review, case 1). The checker (bench/prbs.py, bit-serial, like the logic's) runs on the model's own
  decisions through each adapt step for the trace (column locked) and the figures, and gates nothing.

The second calibration (the model of offset_cal): with the input shunted each slicer sees e + w; for each of the
five slicers (er, ep, em, op, om) the SAR of doc/logic.md ("Offset calibration") on its trim, sign and 5
magnitude bits at trim_step_v a code, every test counting the ones of cal_avg x 16 samples of e + w against
the trial threshold (a binomial draw from the same noise). The summer's path-offset DAC, which the logic sets
first to the median of the five, is not modelled: the trims take the whole offset (within their +-31 codes).

Convergence (the specification, "Adaptation converges"): words are counted from the first word of ADAPT1,
calibration words included. adapt_words is the first word count W after which, for every word, every code
(ctle, h1, dl, h2) lies within +-2 codes of its final mean (the mean over the last 1,024 words) and the model's
eye is open (model/eye.py's peak-distortion margin > 0 at that word's codes, the worst of the four speculative
slicers with each one's trim). None when the last word is not settled or the settled stretch is shorter than
the 1,024 words that set the mean.
"""

import csv
import math
import time
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from model import eye, pulse
from model.adapt import Adapt, AdaptConfig, Codes
from model.synth_lane import bench_prbs    # bench/prbs.py, the lane bench's PRBS7 generator and checker



SLICERS = ("er", "ep", "em", "op", "om")    # offset_cal's order after the path DAC (doc/logic.md)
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
    """offset_cal: CALCFG at reset (cal_wait 16, cal_avg 16 words), the trim's step and magnitude bits."""
    cal_wait: int = 16
    cal_avg: int = 16
    trim_step_v: float = 3.2e-3    # V a trim code at the slicer input (tt; a parameter)
    trim_bits: int = 5             # magnitude bits of a trim (sign and magnitude, +-31)

    @property
    def words(self):
        """65 windows of cal_wait + cal_avg words: 7 path tests x 5 windows + 5 trims x 6 tests."""
        return 65 * (self.cal_wait + self.cal_avg)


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
    steps: dict                         # step name -> figures at its end (codes, trims, margins)
    final_mean: dict                    # code -> mean over the last SETTLE_TAIL words
    failed: object = None               # None, or why the sequence stopped (a time-out)
    cpu_s: float = 0.0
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


class ModelLane:
    """PRBS7 through the measured pulses into the look-ahead DFE and the error slicer, one word at a time."""

    def __init__(self, m, tau, offset_v, noise_v, rng, n_pre=N_PRE, n_post=N_POST, prbs_seed=bench_prbs.PRBS7_SEED):
        self.m = m
        self.bits = bench_prbs.prbs7(bench_prbs.PRBS7_PERIOD, prbs_seed)
        self.period = len(self.bits)
        self.isi = isi_tables(m, tau, self.bits, n_pre, n_post)
        self.offset_v = offset_v
        self.noise_v = noise_v
        self.rng = rng
        self.n = 0            # the next bit's index in the sent stream
        self.d1 = self.bits[-1]   # d(n-1): the decisions before the first word are taken as the sent bits
        self.d2 = self.bits[-2]   # d(n-2)

    def word(self, ad, trims_v):
        """(data, err) of one word with the core's codes now and the slicers' trims (V)."""
        m = self.m
        isi = self.isi[ad.ctle]
        th1 = ad.h1 * m.th_lsb
        # index by bit parity j & 1: 0 = data[2i], the odd phase; 1 = data[2i+1], the even phase
        thp = (th1 + trims_v["op"], th1 + trims_v["ep"])
        thm = (-th1 + trims_v["om"], -th1 + trims_v["em"])
        ther = ad.th_er(ad.w) * m.th_lsb + trims_v["er"]      # the block of this word (w is its counter)
        tap = tap_v(m, ad.h2)
        e = self.offset_v
        w = (self.rng.standard_normal(32) * self.noise_v).tolist() if self.noise_v else [0.0] * 32
        n, per, d1, d2 = self.n, self.period, self.d1, self.d2
        data = err = 0
        for j in range(32):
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
    """doc/logic.md, "Loss of signal": quiet = fewer than los_min transitions within a phase."""

    def __init__(self, los_min, los_words):
        self.los_min = los_min
        self.los_words = los_words
        self.los = 1
        self.quiet_run = 0
        self.live_run = 0
        self.prev = 0         # the previous word's data

    def word(self, data):
        # data[i] != data[i-2] for i = 2..31, data[0] != prev[30], data[1] != prev[31]
        ext = (data << 2) | ((self.prev >> 30) & 3)
        trans = bin((ext ^ (ext >> 2)) & 0xFFFFFFFF).count("1")
        quiet = trans < self.los_min
        self.quiet_run = min(self.quiet_run + 1, 255) if quiet else 0
        self.live_run = 0 if quiet else min(self.live_run + 1, 255)
        if quiet and self.quiet_run >= self.los_words:
            self.los = 1
        elif not quiet and self.live_run >= self.los_words:
            self.los = 0
        self.prev = data
        return self.los


# --- offset calibration ------------------------------------------------------------------------------------

def offset_cal(offset_v, noise_v, cal, rng):
    """Each slicer's trim code by the logic's SAR (doc/logic.md, "Offset calibration") on what it sees with the
    input shunted: e + w against the trial threshold t*trim_step_v. A test is high when 2 ones > samples, the
    ones of cal_avg x 16 samples. Returns {slicer: code}, codes sign and magnitude as signed ints."""
    n = cal.cal_avg * 16
    step = cal.trim_step_v

    def high(code):
        thr = code * step
        if noise_v > 0:
            p = 0.5 * math.erfc((thr - offset_v) / (noise_v * math.sqrt(2.0)))    # P(e + w > thr)
            ones = int(rng.binomial(n, p))
        else:
            ones = n if offset_v > thr else 0
        return 2 * ones > n

    codes = {}
    for s in SLICERS:
        sign = 1 if high(0) else -1
        mag = 0
        for b in range(cal.trim_bits - 1, -1, -1):
            trial = mag | (1 << b)
            if high(sign * trial) == (sign > 0):
                mag = trial
        codes[s] = sign * mag if mag else 0
    return codes


# --- the eye at a word's codes -----------------------------------------------------------------------------

def slicer_margins(m, ctle, h1, h2, tau, offset_v, trims_v, n_pre=N_PRE, n_post=N_POST):
    """Peak-distortion margins (V) of the four speculative slicers, each with its own trim (a trim t raises its
    threshold, which is an offset of e - t against the untrimmed threshold): {"ep", "em", "op", "om"}."""
    out = {}
    for ph in ("e", "o"):
        for side, key in (("p", "p"), ("m", "m")):
            s = ph + side
            r = eye.pd_margin(m, ctle, h1 * m.th_lsb, h2, tau, offset_v - trims_v[s], n_pre, n_post)
            out[s] = r[key]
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
          n_pre=N_PRE, n_post=N_POST, prbs_seed=bench_prbs.PRBS7_SEED):
    """The sequence ADAPT1, CAL2, ADAPT2 on the model's lane (module docstring) -> TrainResult."""
    missing = sorted(set(range(16)) - set(m.codes()))
    if missing:
        raise ValueError("the pulses lack CTLE codes %s: the counter may reach any of 0..15" % missing)
    t_start = time.process_time()
    rng = np.random.default_rng(seed)                 # the lane's noise
    rng_cal = np.random.default_rng([seed, 2])        # the calibration's samples
    lane = ModelLane(m, tau, offset_v, noise_v, rng, n_pre, n_post, prbs_seed)
    ad = Adapt(cfg)                                   # the sequencer's load of the reset codes
    trims = {s: 0 for s in SLICERS}                   # the first calibration's codes (no offset then)
    trace, steps = [], {}
    failed = None
    margin_cache = {}

    def trims_v():
        return {s: c * cal.trim_step_v for s, c in trims.items()}

    def margins(ctle, h1, h2):
        key = (ctle, h1, h2, tuple(trims[s] for s in SLICERS))
        if key not in margin_cache:
            margin_cache[key] = slicer_margins(m, ctle, h1, h2, tau, offset_v, trims_v(), n_pre, n_post)
        return margin_cache[key]

    def row(step, los, locked):
        mg = margins(ad.ctle, ad.h1, ad.h2)
        return TraceRow(len(trace), step, ad.ctle, ad.h1, ad.dl, ad.h2, ad.th_er(ad.w), los, locked,
                        1e3 * min(mg.values()))

    def end_of(step, extra=None):
        mg = margins(ad.ctle, ad.h1, ad.h2)
        d = {"words": len(trace), "ctle": ad.ctle, "h1": ad.h1, "dl": ad.dl, "h2": ad.h2,
             "trims": dict(trims), "margins_mv": {k: 1e3 * v for k, v in mg.items()}}
        d.update(extra or {})
        steps[step] = d

    for step in ("adapt1", "cal2", "adapt2"):
        if step == "cal2":
            for _ in range(cal.words):                # run = 0: no votes, w held at 0; codes held
                ad.word(0, 0, False, False)
                trace.append(row(step, 1, 0))
            trims = offset_cal(offset_v, noise_v, cal, rng_cal)
            end_of(step)
            continue
        los = LosDet(seq.los_min, seq.los_words)
        chk = bench_prbs.Prbs7Checker()
        good = words = 0
        first_lock = None
        tv = trims_v()
        while good < seq.adapt_len:
            if words >= seq.to_adapt:
                failed = "%s time-out after %d words (%d without loss of signal)" % (step, words, good)
                break
            freeze = los.los                          # los as it stood after the previous word
            data, err = lane.word(ad, tv)
            ad.word(data, err, True, bool(freeze))
            good += 0 if freeze else 1
            words += 1
            los.word(data)
            for j in range(32):
                chk.feed((data >> j) & 1)
            if chk.locked and first_lock is None:
                first_lock = len(trace)
            trace.append(row(step, los.los, int(chk.locked)))
        end_of(step, {"step_words": words, "first_lock_word": first_lock, "checker_errors": chk.errors,
                      "checker_bits": chk.bits, "locked": int(chk.locked)})
        if failed:
            break

    adapt_words, mean = settle(trace)
    if failed:
        adapt_words = None
    return TrainResult(codes=ad.codes(), adapt_words=adapt_words, trace=trace, steps=steps, final_mean=mean,
                       failed=failed, cpu_s=time.process_time() - t_start,
                       params={"tau": tau, "noise_v": noise_v, "seed": seed, "offset_v": offset_v,
                               "n_pre": n_pre, "n_post": n_post, "cfg": cfg, "seq": seq, "cal": cal})


def dr4_figures(r):
    """The -h1 (and +h1) slicers' worst margins after each adapt step of a training, mV, with h1 and the trims."""
    a1, c2, a2 = r.steps.get("adapt1"), r.steps.get("cal2"), r.steps.get("adapt2")
    if a1 is None or c2 is None or a2 is None:
        raise RuntimeError("the training did not reach the end of ADAPT2: %s" % r.failed)
    return {
        "offset_mv": 1e3 * r.params["offset_v"],
        "h1_after_adapt1": a1["h1"], "h1_after_adapt2": a2["h1"],
        "mh1_after_adapt1_mv": min(a1["margins_mv"]["em"], a1["margins_mv"]["om"]),
        "mh1_after_adapt2_mv": min(a2["margins_mv"]["em"], a2["margins_mv"]["om"]),
        "ph1_after_adapt1_mv": min(a1["margins_mv"]["ep"], a1["margins_mv"]["op"]),
        "ph1_after_adapt2_mv": min(a2["margins_mv"]["ep"], a2["margins_mv"]["op"]),
        "trims_after_cal2": dict(c2["trims"]),
        "residual_mv": {s: 1e3 * (r.params["offset_v"] - c * r.params["cal"].trim_step_v)
                        for s, c in c2["trims"].items()},
    }


def dr4(m, tau, offset_v=10e-3, **kw):
    """DR4: offset_v appears at the summer after the first calibration. Trains with it and, for reference,
    without it (same seed); returns the -h1 margins after ADAPT1 and ADAPT2 (mV) and the reference's."""
    r = train(m, tau, offset_v=offset_v, **kw)
    ref = train(m, tau, offset_v=0.0, **kw)
    d = dr4_figures(r)
    fr = dr4_figures(ref)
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
    return 0 if r.adapt_words is not None else 1


if __name__ == "__main__":
    raise SystemExit(main())
