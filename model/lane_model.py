"""The lane's model at one corner: measure, choose the first phase, adapt, bathtub, re-centre; the figures.

 1. m = measure_ac(corner, cells): pulses per CTLE code, h2 tap, aperture (model/measure.py); the transient
    check of the pulses is made last, at the adapted CTLE code, and fails the run beyond its tolerance.
 2. The first phase tau0 and code c0: for every CTLE code c, the ideal DFE's peak-distortion margin
    M_c(tau) = h0 - S(h2 cancelled) (model/eye.py, ideal_margin) on a grid of phases around the pulse's peak;
    the eye of code c is the run of phases around its largest margin where M_c > 0; (c0, tau0) = the code of
    the widest eye (ties: the larger margin) and the middle of that run.
 3. Adaptation from reset codes at tau (model/train.py, train), the logic's own sequence, its calibrations
    included.
 4. The bathtub at the adapted codes (model/ber.py); if its centre lies more than RECENTRE_S from tau, adapt
    again from reset codes at the centre (at most MAX_RECENTRE times) and redo the bathtub.
 5. At the adapted codes and tau: the peak-distortion margins of the speculative slicers, the margin with
    OFFSET_ALLOWANCE on the worse side of each speculative slicer's threshold in place of the remainders the
    calibration left (the design review, DR18: what the whole calibration may leave a slicer), the voltage
    budget, and the margin with the DFE off at the adapted CTLE code (its best phase, and at tau): what the
    look-ahead and the h2 tap buy (DR10).

Every figure at the adapted codes takes the thresholds that the model's lane decided on (model/train.py): each
speculative slicer's adapted code plus its threshold offset, with its trim's measured table at its calibrated
code and the path DAC's at its code. A phase's two slicers, at T+ and T-, are a symmetric pair +-T about an
offset: T = (T+ - T-)/2 and e = P(po) - (T+ + T-)/2 at the summer's output, which model/eye.py and model/ber.py
take (the worse of the even and odd phase). With nominal devices the calibrated threshold offsets are 0 or +-1
codes (doc/logic.md, "Threshold offsets"), and the adapted h1 code carries the error slicer's remainder:
lane_threshold_codes gives the five codes as the logic drives them.

tau is the sampling instant at the summer's output after the driver's bit boundary; bench/lane.py places the
bench clock at tau - aperture (DR2).

Result.summer_output gives the model's differential summer output at tau for chosen driver bits, by
superposition (model/pulse.py) of the adapted code's pulse plus the h2 tap on the lane's own decisions, on the
path DAC's output at the calibrated path code:

    y(k) = P(po) + sum_{j >= 0} a_j p_c(tau + (k - j) UI) - v LSB(sign v) d+-(k - 2),   a_j = 2 sent_j - 1

(bits before bit 0 are idle, which is the pulse's own reference; P is 0 where the path DAC's table is not
measured).
"""

from dataclasses import dataclass, field

import numpy as np

from model import ber, eye, pulse
from model import train as train_mod
from model.adapt import AdaptConfig

RECENTRE_S = 2e-12      # s: re-adapt when the bathtub's centre is further than this from tau
MAX_RECENTRE = 2        # re-adaptations at most
PHASE_STEP = 0.25e-12   # s, the grid of step 2
TH_REACH_CODE = 127     # the threshold DACs' reach in codes (two's complement; -128 is never driven)
OFFSET_ALLOWANCE = 5e-3 # V: the threshold error a slicer may keep after the whole calibration (DR18)


@dataclass
class Result:
    measured: pulse.Measured
    codes: object               # model.adapt.Codes at the end of the last adaptation: .ctle .h1 .dl .h2 (signed) .th_er
    tau: float                  # s, sampling instant at the summer's output after the driver's boundary
    tau0: float                 # s, the first phase (step 2)
    ctle0: int                  # the code of step 2
    train: object               # model.train.TrainResult of the last adaptation
    bathtub: ber.Bathtub
    timing_margin_ui: float
    pd: dict                    # pd_margin at the adapted codes and tau: p, m, worst (V)
    budget: dict                # eye.budget at the adapted codes and tau
    margin_dfe_off: float       # V, DFE off at the adapted CTLE code, its best phase
    tau_dfe_off: float          # s, that phase
    margin_dfe_off_tau: float   # V, DFE off at the adapted CTLE code and tau
    margin_offset: float = float("nan")   # V, pd margin with OFFSET_ALLOWANCE on the worse side of each threshold
    passes: list = field(default_factory=list)   # per adaptation: tau, codes, adapt_words, bathtub centre, width

    def summer_output(self, sent, decided, index):
        """y(k) (V) for each driver bit index k in index: superposition of the adapted code's pulse over the sent
        bits (0/1 from driver bit 0) and the h2 tap on decided[k - 2] (the lane's decision, 0/1, by driver
        index), on the path DAC's output at the calibrated path code. A missing decision is an error."""
        m = self.measured
        c = self.codes.ctle
        t2 = eye.h2_tap(m, self.codes.h2)
        p0 = m.po_v[self.cal.po] if m.po_v is not None and self.train is not None else 0.0
        a = 2.0 * np.asarray(sent, dtype=float) - 1.0
        j = np.arange(len(a))
        out = []
        for k in index:
            k = int(k)
            y = p0 + float(np.dot(a, m.p(c, self.tau + (k - j) * m.ui)))
            if t2 != 0.0:
                if k - 2 < 0:
                    raise ValueError("bit %d has no decision two bits back" % k)
                y -= t2 * (2 * int(decided[k - 2]) - 1)
            out.append(y)
        return np.array(out)

    @property
    def cal(self):
        """The last calibration's codes (model/train.py's CalState): path code, trims, threshold offsets."""
        return self.train.cal

    def lane_threshold_codes(self):
        """The five threshold codes as the logic drives them after its calibration (doc/logic.md, "Threshold
        offsets"): +-h1 plus each speculative slicer's threshold offset, and the error slicer's block-0 code
        h1 + dLev plus its offset, each cut to +-127: {"th_ep", "th_em", "th_op", "th_om", "th_er"}."""
        c = self.codes
        t = train_mod.threshold_codes(c.h1, max(-TH_REACH_CODE, min(TH_REACH_CODE, c.h1 + c.dl)), self.cal)
        return {"th_" + k: v for k, v in t.items()}

    def th_max_code(self):
        """The largest |code| that any threshold DAC takes at the adapted codes (doc/logic.md, "Codes to the
        lane"): +-h1 on the speculative slicers, h1 + dLev and h1 - dLev on the error slicer (its two blocks),
        each with its slicer's threshold offset and cut to the reach as the logic cuts it. DR5: printed against
        th_reach_code."""
        c, cs = self.codes, self.cal
        ths = train_mod.threshold_codes(c.h1, max(-TH_REACH_CODE, min(TH_REACH_CODE, c.h1 + c.dl)), cs)
        ths1 = train_mod.threshold_codes(c.h1, max(-TH_REACH_CODE, min(TH_REACH_CODE, c.h1 - c.dl)), cs)
        return max([abs(v) for v in ths.values()] + [abs(ths1["er"])])

    def figures(self):
        """The model's figures as name -> formatted number, only those that could be computed (adapt_words is
        left out when the adaptation did not settle, bathtub_centre_ps when no phase reaches 1e-12)."""
        m, c = self.measured, self.codes
        f = [("timing_margin_ui", self.timing_margin_ui, "%.4f"),
             ("adapt_words", self.train.adapt_words if self.train is not None else None, "%d"),
             ("pd_margin_mv", self.pd["worst"] * 1e3, "%.2f"),
             ("pd_margin_p_mv", self.pd["p"] * 1e3, "%.2f"),
             ("pd_margin_m_mv", self.pd["m"] * 1e3, "%.2f"),
             ("eye_ps", self.tau * 1e12, "%.2f"),
             ("bathtub_centre_ps", self.bathtub.centre * 1e12 if self.timing_margin_ui > 0 else None, "%.2f"),
             ("first_phase_ps", self.tau0 * 1e12, "%.2f"),
             ("ctle_code", c.ctle, "%d"), ("h1_code", c.h1, "%d"), ("dl_code", c.dl, "%d"),
             ("h2_code", c.h2, "%d"), ("th_er_code", c.th_er, "%d"),
             ("h0_mv", self.budget["h0"] * 1e3, "%.2f"),
             ("margin_dfe_off_mv", self.margin_dfe_off * 1e3, "%.2f"),
             ("tran_check_pct", m.tran_check_pct, "%.2f"),
             ("h2_lsb_pos_mv", m.h2_lsb[1] * 1e3, "%.4f"), ("h2_lsb_neg_mv", m.h2_lsb[-1] * 1e3, "%.4f"),
             ("h2_full_pos_mv", m.h2_full[1] * 1e3, "%.3f"), ("h2_full_neg_mv", m.h2_full[-1] * 1e3, "%.3f"),
             ("aperture_ps", m.aperture * 1e12, "%.2f"), ("clkbuf_ps", m.clkbuf * 1e12, "%.2f"),
             ("th_lsb_mv", m.th_lsb * 1e3, "%.4f"),
             ("th_max_code", self.th_max_code(), "%d"), ("th_reach_code", TH_REACH_CODE, "%d"),
             ("margin_offset_mv", self.margin_offset * 1e3, "%.2f"),
             ("cal_po_code", self.cal.po, "%d")]
        f += [("cal_trim_%s_code" % s, self.cal.trim(s), "%d") for s in train_mod.SLICERS]
        f += [("cal_tho_%s_code" % s, self.cal.offset(s), "%d") for s in train_mod.SLICERS]
        if m.trim_v is not None:
            ts = measure_summary_trim(m.trim_v)
            f += [("trim_%s_mv" % k, v * 1e3, "%.3f") for k, v in ts.items()]
        if m.po_v is not None:
            ps = measure_summary_po(m.po_v)
            f += [("po_%s_mv" % k, v * 1e3, "%.4f") for k, v in ps.items()]
        f += [("spice_cpu_s", m.cpu_s, "%.1f")]
        out = {}
        for name, v, fmt in f:
            if v is None or (isinstance(v, float) and not np.isfinite(v)):
                continue
            out[name] = fmt % v
        return out


def measure_summary_trim(tv):
    from model import measure
    return measure.trim_summary(tv)


def measure_summary_po(po):
    from model import measure
    return measure.po_summary(po)


def phase_pairs(m, codes, cs, cal=train_mod.CalConfig()):
    """{"e": (T, e), "o": (T, e)}: each phase's pair of speculative thresholds T+ and T- (model/train.py's
    slicer_thresholds at the adapted h1 and the calibration's codes cs) as +-T about an offset e at the summer's
    output (module docstring)."""
    po_t, tr_t = train_mod.tables(m, cal)
    t = train_mod.slicer_thresholds(m, codes.h1, 0, cs, tr_t)
    e0 = po_t[cs.po]
    return {ph: ((t[ph + "p"] - t[ph + "m"]) / 2, e0 - (t[ph + "p"] + t[ph + "m"]) / 2) for ph in ("e", "o")}


def pd_at(m, codes, tau, pairs):
    """pd_margin at the adapted codes and tau, the worse of the phases' pairs; with its (T, e)."""
    out = None
    for th, e in pairs.values():
        r = eye.pd_margin(m, codes.ctle, th, codes.h2, tau, e)
        if out is None or r["worst"] < out[0]["worst"]:
            out = (r, th, e)
    return out


def bathtub_at(m, codes, tau, pairs):
    """The bathtub at the adapted codes around tau, the phase whose pair gives the narrower eye."""
    out = None
    for key in sorted(set(pairs.values())):
        bt = ber.bathtub(m, codes.ctle, key[0], codes.h2, tau, offset_v=key[1])
        if out is None or bt.width_ui < out.width_ui:
            out = bt
    return out


def h1_referred(m, codes, cs, cal=train_mod.CalConfig()):
    """LSB h1 + q_er (V): the h1 that the adaptation sets through the error slicer, whose threshold error q_er
    (model/train.py's cal_errors) it carries (doc/logic.md, "Threshold offsets"); the speculative thresholds
    are aimed at +-this, and miss it by their remainders q_p - q_er, q_m + q_er."""
    return codes.h1 * m.th_lsb + train_mod.cal_errors(m, 0.0, cs, cal)["q"]["er"]


def margin_offset(m, codes, tau, cs, cal=train_mod.CalConfig(), allowance=OFFSET_ALLOWANCE):
    """The peak-distortion margin at the adapted codes and tau with `allowance` on the worse side of each
    speculative slicer's threshold, in place of the remainders the calibration left (DR18: the allowance is
    what the whole calibration may leave a slicer): the +h1 slicers at h1_referred -+ allowance, the -h1
    slicers at -h1_referred -+ allowance, the worst of the four. In model/eye.py's equations this is the
    margin at +-h1_referred less the allowance, both sides of the eye having the same residual S."""
    th = h1_referred(m, codes, cs, cal)
    out = []
    for d in (allowance, -allowance):
        out.append(eye.pd_margin(m, codes.ctle, th + d, codes.h2, tau)["p"])
        out.append(eye.pd_margin(m, codes.ctle, th - d, codes.h2, tau)["m"])
    return min(out)


def phase_grid(m, code, span_ui=1.0, step=PHASE_STEP):
    """Phases around the peak of p_code: t_peak +- span_ui UI."""
    t_pk = m.t0 + m.dt * int(np.argmax(m.pulses[code]))
    n = int(round(span_ui * m.ui / step))
    return t_pk + step * np.arange(-n, n + 1)


def open_run(taus, margins):
    """(first, last) index of the run of positive margins around the largest one, or None when it is <= 0."""
    i0 = int(np.argmax(margins))
    if margins[i0] <= 0:
        return None
    lo = i0
    while lo > 0 and margins[lo - 1] > 0:
        lo -= 1
    hi = i0
    while hi < len(margins) - 1 and margins[hi + 1] > 0:
        hi += 1
    return lo, hi


def first_phase(m, log=None):
    """(tau0, c0, eye width s, margin V) of the widest ideal-DFE peak-distortion eye over the codes (step 2)."""
    best = None
    for c in m.codes():
        taus = phase_grid(m, c)
        mg = np.array([eye.ideal_margin(m, c, t) for t in taus])
        run = open_run(taus, mg)
        if run is None:
            continue
        lo, hi = run
        width = taus[hi] - taus[lo]
        key = (round(width / PHASE_STEP), float(mg.max()))
        if best is None or key > best[0]:
            best = (key, 0.5 * (taus[lo] + taus[hi]), c, width, float(mg.max()))
    if best is None:
        raise RuntimeError("no CTLE code opens the ideal DFE's eye")
    _, tau0, c0, width, mg = best
    if log:
        log("model: first phase %.2f ps at CTLE code %d (ideal-DFE eye %.2f ps wide, margin %.1f mV)"
            % (tau0 * 1e12, c0, width * 1e12, mg * 1e3))
    return float(tau0), int(c0), float(width), mg


def dfe_off(m, ctle):
    """(margin V, tau) of the best phase with the DFE off at code ctle."""
    taus = phase_grid(m, ctle)
    mg = np.array([eye.margin_dfe_off(m, ctle, t) for t in taus])
    i = int(np.argmax(mg))
    return float(mg[i]), float(taus[i])


def adapt_at(m, tau, cfg, log):
    r = train_mod.train(m, tau, cfg=cfg)
    c = r.codes
    if log:
        log("model: adapted at %.2f ps: CTLE %d, h1 %d, dLev %d, h2 %+d, th_er %d; adapt_words %s%s"
            % (tau * 1e12, c.ctle, c.h1, c.dl, c.h2, c.th_er, r.adapt_words,
               ("; FAILED: %s" % r.failed) if r.failed else ""))
        cs = r.cal
        log("model: the second calibration's codes: path %+d; trims %s; threshold offsets %s%s"
            % (cs.po, " ".join("%s %+d" % kv for kv in cs.trims), " ".join("%s %+d" % kv for kv in cs.tho),
               ("; saturated: %s" % ", ".join(cs.sat)) if cs.sat else ""))
    return r, c


def run_measured(m, log=print, cfg=None):
    """Steps 2-5 on a Measured."""
    cfg = cfg if cfg is not None else AdaptConfig()
    tau0, c0, _, _ = first_phase(m, log)
    tau = tau0
    passes = []
    for k in range(MAX_RECENTRE + 1):
        r, codes = adapt_at(m, tau, cfg, log)
        pairs = phase_pairs(m, codes, r.cal, r.params["cal"])
        bt = bathtub_at(m, codes, tau, pairs)
        passes.append({"tau": tau, "codes": codes, "adapt_words": r.adapt_words, "centre": bt.centre,
                       "width_ui": bt.width_ui})
        if log:
            log("model: bathtub at those codes: %.4f UI at 1e-12, centre %s" % (
                bt.width_ui, "%.2f ps" % (bt.centre * 1e12) if bt.width_ui > 0 else "none"))
        if bt.width_ui <= 0 or abs(bt.centre - tau) <= RECENTRE_S or k == MAX_RECENTRE:
            break
        tau = float(bt.centre)
    pd, th, e = pd_at(m, codes, tau, pairs)
    bud = eye.budget(m, codes.ctle, codes.h1, codes.h2, tau, offset_v=e, th_v=th)
    off, t_off = dfe_off(m, codes.ctle)
    return Result(measured=m, codes=codes, tau=tau, tau0=tau0, ctle0=c0, train=r, bathtub=bt,
                  timing_margin_ui=bt.width_ui, pd=pd, budget=bud, margin_dfe_off=off, tau_dfe_off=t_off,
                  margin_dfe_off_tau=eye.margin_dfe_off(m, codes.ctle, tau),
                  margin_offset=margin_offset(m, codes, tau, r.cal, r.params["cal"]), passes=passes)


def run(corner, cells, log=print, cfg=None, check=True):
    """measure at the corner (lane_sim.Corner, and the include text of the lane's cells), run_measured, then the
    measurement's transient check at the adapted CTLE code (the pulse that every figure and the lane use): a
    BenchError beyond its tolerance (model/measure.py, TRAN_CHECK_PCT). check False computes and keeps
    tran_check_pct (Result.figures) without raising: for a caller whose own rows do not rest on the pulses'
    accuracy and which reports the figure itself; bench/model.py always checks."""
    from model import measure
    m = measure.measure_ac(corner, cells, log=log or (lambda s: None))
    r = run_measured(m, log=log, cfg=cfg)
    measure.check_transient(corner, cells, m, r.codes.ctle, log=log or (lambda s: None), check=check)
    return r
