"""Pulse response of the lane's analog path from transients, and a PRBS7 fit of its cursors (a development tool).

Not a sign-off bench, and no longer the lane's operating point: bench/lane.py takes its codes and eye centre from
the model (model/lane_model.py). This script stays as a check of the front end's linearity: its transient
single-bit cursors (pass 2) against the cursors fitted to a full-swing PRBS7 run (pass 3) show what compression
does to the cursors the slicers see (doc/design-notes.md, "front end: linear for long runs, not at the pulse's
peak").

Run as a command bench (signoff's environment), normally at tt:
    far-end driver -> 100 nF -> channel -> rx_term -> ctle_stage x2 -> summer   (bias from the bias block)
Pass 1: the summer's h2 tap at codes 0, 8, ..., 56, 63 (hp and hn swapped with the line idle, CTLE at
        code 15; the tap's load current is the same at every code, so its step does not depend on the CTLE):
        V_h2(code) = half the differential output step; codes between are interpolated.
Pass 2: for every CTLE code, a single bit of +1 and one of -1 from an idle line (both legs at 0 V, as the
        lane's driver idles), h(t) = (y+(t) - y-(t)) / 2 at the summer's differential output, h2 tap off.
        For each code and each sampling phase over the UI around the peak, the peak-distortion inner eye
        of the look-ahead DFE (h1 resolved by the speculative slicers, h2 cancelled by the tap as far as
        its codes reach, 0..V_h2(63)):
            E = h0 - sum over k not in {0, 1, 2} of |h_k| - min over codes |h2 - V_h2(code)|.
        The CTLE code and phase of the largest E are chosen; h1 and h2 are read at that phase, the h2
        code is the one nearest to h2, and dLev = h0 (a 1 after a 1 sits at h1 + h0, where the error
        slicer's threshold h1 + dLev belongs).
Pass 3: the isolated pulse is small (one bit from an idle line), while the lane's long runs drive the CTLE
        and the summer into compression, so its cursors are not those the slicers see (on the first cut at tt,
        code 15: h1 -62 mV from the pulse, -19 mV fitted to PRBS7). For every CTLE code, PRBS7 from the lane's
        driver (N_FIT bits) runs through the path;
        at each sampling phase over the UI around the pass-2 phase the cursors are fitted by least squares
        to the summer's output at the bit instants (what the logic's sign-sign adaptation of h1, h2 and
        dLev tends to), the h2 code is the one nearest to the fitted h2, and the margin is read from the
        run itself: min over bits of (y - V_h2 b(k-2) - h1 b(k-1)) b(k). The code and phase of the largest
        margin are printed (fit_*), with h1, h0 and the h2 code of that fit.
Prints pulse_* (pass 2) and fit_* (pass 3) figures.
LANE_PULSE_PASS3=0 in the environment skips pass 3 (the slow one) and its fit_* figures: passes 1 and 2 only.
LANE_PULSE_CODES (a comma list, e.g. "8,12,15") limits pass 2 (and so pass 3) to those CTLE codes: a quicker
look while a front end is being sized; the chosen code is then the best of those only.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import lane_sim as ls  # noqa: E402
import prbs  # noqa: E402

T0 = 200e-12            # the pulse bit's start (its rising edge centred here)
T_END = 3.0e-9          # pulse tail: 45 UI at 16 Gb/s
K_PRE = 3               # pre-cursors counted in the eye
H2_TOGGLE = 1.0e-9      # pass 1: hp/hn swap time
PASS2_END = 1.6e-9
FRONT_CELLS = ["rx_term", "ctle_stage", "summer", "bias"]
N_FIT = 400             # pass 3: PRBS7 bits (three periods and more)
J_FIT = 40              # pass 3: bits skipped at the start (the line leaves idle)
K_FIT = range(-3, 25)   # pass 3: fitted cursors
N_FIT_CODES = 16        # pass 3: CTLE codes tried, from the widest pass-2 eye down (16: all)


def bits_of(code, n):
    return ["vdd" if (code >> i) & 1 else "0" for i in range(n)]


def chain_subckt():
    return """* one copy of the analog path behind its own driver resistors and AC-coupling capacitors
.subckt fe_chain drp drn sp sn c0 c1 c2 c3 h0 h1 h2 h3 h4 h5 hp hn vcm iref vdd vss
Rdrp drp drpo %g
Rdrn drn drno %g
Cacp drpo chp %s
Cacn drno chn %s
Xch chp chn padp padn channel
Xterm padp padn tp tn vcm vss vdd vss rx_term
Xctle1 tp tn c1p c1n c0 c1 c2 c3 vbn_c1 vdd vss ctle_stage
Xctle2 c1p c1n c2p c2n c0 c1 c2 c3 vbn_c2 vdd vss ctle_stage
Xsum c2p c2n hp hn sp sn h0 h1 h2 h3 h4 h5 vss vss vss vss vss vss vss vbn_s vdd vss summer
Xbias iref vbn_c1 vbn_c2 vbn_s vdd vss bias
.ends fe_chain
""" % (ls.DRIVER_R, ls.DRIVER_R, ls.DRIVER_CAP, ls.DRIVER_CAP)


def deck_head(corner, title):
    cells, behav = ls.cell_includes(corner, FRONT_CELLS)
    text = "%s\n.include \"%s\"\n%s.include \"%s\"\n" % (
        title, corner.header, cells, os.path.join(ls.ROOT, "bench", "channel_trace.sp"))
    if not os.path.isfile(os.path.join(ls.ROOT, "bench", "channel_trace.sp")):
        raise ls.BenchError("bench/channel_trace.sp missing")
    text += chain_subckt()
    # the bias reference: ideal, behind 1 kohm (it drives only gates; an ideal source straight onto the
    # gates of several bias copies stalled the time step: "trouble with node viref#branch")
    text += "Vdd vdd 0 {vdd}\nVvcm vcm 0 0.55\nViref irefs 0 %g\nRiref irefs iref 1k\n" % VREF
    return text, behav


VREF = 0.30             # the bias block's reference: a voltage, 0.30 V (spice/bias.sp's header)


def pulse_symbols(ui, sign):
    n = int(round((T_END - T0) / ui))
    return [sign] + [0] * n


def pass2_codes():
    """The CTLE codes of pass 2: all 16, or those named by LANE_PULSE_CODES."""
    spec = os.environ.get("LANE_PULSE_CODES", "").strip()
    if not spec:
        return list(range(16))
    try:
        codes = sorted(set(int(c) for c in spec.split(",") if c.strip()))
    except ValueError:
        raise ls.BenchError("LANE_PULSE_CODES is not a comma list of codes: %r" % spec)
    if not codes or any(c < 0 or c > 15 for c in codes):
        raise ls.BenchError("LANE_PULSE_CODES names no code or one outside 0..15: %r" % spec)
    return codes


def run_pulses(corner, ui):
    text, behav = deck_head(corner, "akitap lane pulse: pass 2, every CTLE code")
    # the driver: one +1 bit from idle; the -1 copies take its legs crossed
    pts = ls.driver_pwl(pulse_symbols(ui, 1), T0, ui, +1)
    body = " ".join("%.6g %.6g" % p for p in pts)
    text += "Vdrp drp 0 PWL(%s)\n" % body
    pts = ls.driver_pwl(pulse_symbols(ui, 1), T0, ui, -1)
    text += "Vdrn drn 0 PWL(%s)\n" % " ".join("%.6g %.6g" % p for p in pts)
    saves = []
    for code in pass2_codes():
        c = bits_of(code, 4)
        for s, (a, b) in (("p", ("drp", "drn")), ("m", ("drn", "drp"))):
            text += "X%s%d %s %s s%s%d_p s%s%d_n %s 0 0 0 0 0 0 0 vdd vcm iref vdd 0 fe_chain\n" % (
                s, code, a, b, s, code, s, code, " ".join(c))
            saves += ["v(s%s%d_p)" % (s, code), "v(s%s%d_n)" % (s, code)]
    text += ".save %s\n" % " ".join(saves)
    text += ".options noinit\n.tran 1p %g 0 1p\n" % T_END
    text += ".control\nset filetype=binary\nrun\nwrite pulses.raw\necho %s\n.endc\n.end\n" % ls.END_MARK
    data, _ = ls.run_tran(corner.dir, "pulses", text, "the pulse run")
    return data, behav


def vec(data, name):
    for key in (name, name.replace("v(", "").replace(")", "")):
        if key in data:
            return data[key]
    raise ls.BenchError("vector %s not saved" % name)


def eye_scan(t, h, ui, vh2):
    """For each phase tau (pulse bit start to sample) over the UI around the peak: cursors and the inner eye.
    vh2: the h2 tap's volts at codes 0..63."""
    grid = np.arange(T0, T_END, 0.25e-12)
    hg = np.interp(grid, t, h)
    ipk = int(np.argmax(hg))
    tpk = grid[ipk]
    best = None
    rows = []
    for tau in np.arange(tpk - 0.5 * ui, tpk + 0.5 * ui, 0.25e-12):
        ks = np.arange(-K_PRE, int((T_END - tau) / ui))
        ts = tau + ks * ui
        ts = ts[ts >= 0]
        ks = ks[-len(ts):]
        hk = np.interp(ts, t, h)
        cur = dict(zip(ks.tolist(), hk.tolist()))
        isi = sum(abs(v) for k, v in cur.items() if k not in (0, 1, 2))
        h2_code = int(np.argmin(np.abs(vh2 - cur[2])))
        isi += abs(cur[2] - vh2[h2_code])
        e = cur[0] - isi
        rows.append((tau, e))
        if best is None or e > best["eye"]:
            best = {"tau": tau - T0, "eye": e, "h": cur, "isi": isi, "h2_code": h2_code}
    best["peak_tau"] = tpk - T0
    return best


def run_h2_tap(corner, code, candidates):
    text, behav = deck_head(corner, "akitap lane pulse: pass 1, the h2 tap at CTLE code %d" % code)
    text += "Vdrp drp 0 0\nVdrn drn 0 0\n"
    text += "Vhp hp 0 PWL(0 0 %g 0 %g {vdd})\n" % (H2_TOGGLE - 5e-12, H2_TOGGLE + 5e-12)
    text += "Vhn hn 0 PWL(0 {vdd} %g {vdd} %g 0)\n" % (H2_TOGGLE - 5e-12, H2_TOGGLE + 5e-12)
    saves = []
    for h in candidates:
        text += "Xh%d drp drn sh%d_p sh%d_n %s %s hp hn vcm iref vdd 0 fe_chain\n" % (
            h, h, h, " ".join(bits_of(code, 4)), " ".join(bits_of(h, 6)))
        saves += ["v(sh%d_p)" % h, "v(sh%d_n)" % h]
    text += ".save %s\n" % " ".join(saves)
    text += ".options noinit\n.tran 1p %g 0 1p\n" % PASS2_END
    text += ".control\nset filetype=binary\nrun\nwrite h2tap.raw\necho %s\n.endc\n.end\n" % ls.END_MARK
    data, _ = ls.run_tran(corner.dir, "h2tap", text, "the h2 tap run")
    t = data["time"]
    out = {}
    for h in candidates:
        y = vec(data, "v(sh%d_p)" % h) - vec(data, "v(sh%d_n)" % h)
        before = np.mean(y[(t > H2_TOGGLE - 200e-12) & (t < H2_TOGGLE - 20e-12)])
        after = np.mean(y[(t > PASS2_END - 200e-12)])
        out[h] = -(after - before) / 2       # hp rising: d(k-2) from -1 to +1 pulls outp down by 2 V_h2
        # settling: share of the step reached one UI and two UI after the toggle's mid-point
    return out, behav


def run_prbs(corner, ui, codes):
    """Pass 3: PRBS7 from the lane's driver through the path at each CTLE code in codes (h2 tap off)."""
    text, behav = deck_head(corner, "akitap lane pulse: pass 3, PRBS7 at CTLE codes %s" % codes)
    sent = prbs.prbs7(N_FIT)
    symbols = [2 * b - 1 for b in sent]
    text += ls.driver_sources(symbols, T0, ui)
    t_end = T0 + (N_FIT + 2) * ui
    saves = []
    for code in codes:
        text += "Xf%d drp drn sf%d_p sf%d_n %s 0 0 0 0 0 0 0 vdd vcm iref vdd 0 fe_chain\n" % (
            code, code, code, " ".join(bits_of(code, 4)))
        saves += ["v(sf%d_p)" % code, "v(sf%d_n)" % code]
    text += ".save %s\n" % " ".join(saves)
    text += ".options noinit\n.tran 1p %g 0 1p\n" % t_end
    text += ".control\nset filetype=binary\nrun\nwrite prbsfit.raw\necho %s\n.endc\n.end\n" % ls.END_MARK
    data, _ = ls.run_tran(corner.dir, "prbsfit", text, "the PRBS run")
    return data, sent, behav


def fit_scan(t, y, sent, ui, tau0, vh2):
    """Pass 3 at one CTLE code: for each phase, least-squares cursors and the run's own margin."""
    b = np.array([2 * x - 1 for x in sent], dtype=float)
    js = np.arange(J_FIT, N_FIT)
    ks = list(K_FIT)
    x = np.array([[b[j - k] if 0 <= j - k < N_FIT else 0.0 for k in ks] for j in js])
    x = np.column_stack([x, np.ones(len(js))])
    best = None
    for tau in np.arange(tau0 - 0.5 * ui, tau0 + 0.5 * ui, 0.5e-12):
        yj = np.interp(T0 + tau + js * ui, t, y)
        coef, *_ = np.linalg.lstsq(x, yj, rcond=None)
        cur = dict(zip(ks, coef[:-1].tolist()))
        h2_code = int(np.argmin(np.abs(vh2 - cur[2])))
        yc = yj - vh2[h2_code] * b[js - 2]
        m = float(np.min((yc - cur[1] * b[js - 1]) * b[js]))
        rms = float(np.sqrt(np.mean((yj - x @ coef) ** 2)))
        if best is None or m > best["margin"]:
            best = {"tau": tau, "margin": m, "h": cur, "h2_code": h2_code, "rms": rms, "dc": coef[-1]}
    return best


def prbs_margin(h, h1, vh2, ui):
    """Superposition over one PRBS7 period (both phases): the least distance of the DFE-corrected signal
    to the selected speculative threshold, signed so that a wrong decision is negative."""
    seq = [2 * b - 1 for b in prbs.prbs7(127 * 2)]
    ks = sorted(h)
    worst = 1e9
    for n in range(127, 254):
        y = sum(h[k] * seq[n - k] for k in ks if 0 <= n - k < len(seq))
        y -= vh2 * seq[n - 2]
        th = h1 if seq[n - 1] > 0 else -h1
        worst = min(worst, (y - th) * seq[n])
    return worst


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    ui = corner.ui
    tap_codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    vtap, behav2 = run_h2_tap(corner, 15, tap_codes)
    volts = np.array([vtap[c] for c in tap_codes])
    if np.any(np.diff(volts) <= 0):
        raise ls.BenchError("the summer's h2 tap is not monotonic over codes %s: %s" % (tap_codes, volts))
    vh2 = np.interp(np.arange(64), tap_codes, volts)      # codes between the measured ones: linear
    data, behav = run_pulses(corner, ui)
    t = data["time"]
    results = {}
    if pass2_codes() != list(range(16)):
        print("lane_pulse: pass 2 limited to CTLE codes %s (LANE_PULSE_CODES)" % pass2_codes())
    for code in pass2_codes():
        yp = vec(data, "v(sp%d_p)" % code) - vec(data, "v(sp%d_n)" % code)
        ym = vec(data, "v(sm%d_p)" % code) - vec(data, "v(sm%d_n)" % code)
        h = (yp - ym) / 2
        results[code] = eye_scan(t, h, ui, vh2)
        r = results[code]
        print("pulse code %2d: eye %6.1f mV at %6.1f ps (peak at %6.1f ps): h0 %6.1f h1 %6.1f h2 %6.1f "
              "h-1 %6.1f mV, ISI left %6.1f mV, sum of cursors %6.1f mV" % (
                  code, r["eye"] * 1e3, r["tau"] * 1e12, r["peak_tau"] * 1e12, r["h"][0] * 1e3,
                  r["h"][1] * 1e3, r["h"][2] * 1e3, r["h"][-1] * 1e3, r["isi"] * 1e3,
                  sum(r["h"].values()) * 1e3))
    code = max(results, key=lambda c: results[c]["eye"])
    best = results[code]
    h1, h2, h0 = best["h"][1], best["h"][2], best["h"][0]
    h2_code = best["h2_code"]
    v_applied = float(vh2[h2_code])
    margin = prbs_margin(best["h"], h1, v_applied, ui)

    prefix12 = "behav_" if (behav + behav2) else ""
    print("lane_pulse: pulse at code %d: %s" % (code, ", ".join(
        "h%d %.1f" % (k, v * 1e3) for k, v in sorted(best["h"].items()) if -K_PRE <= k <= 12)))
    for name, val in (("pulse_ctle_code", code), ("pulse_eye_ps", best["tau"] * 1e12),
                      ("pulse_h0_mv", h0 * 1e3), ("pulse_h1_mv", h1 * 1e3), ("pulse_h2_mv", h2 * 1e3),
                      ("pulse_h2_code", h2_code), ("pulse_eye_mv", best["eye"] * 1e3),
                      ("pulse_prbs_margin_mv", margin * 1e3)):
        print("%s%s = %.2f" % (prefix12, name, val))
    if os.environ.get("LANE_PULSE_PASS3", "1") == "0":
        print("lane_pulse: pass 3 skipped (LANE_PULSE_PASS3=0): no fit_* figures")
        print("%scpu_s = %.1f" % (prefix12, ls.cpu_seconds()))
        return

    fit_codes = sorted(sorted(results, key=lambda c: -results[c]["eye"])[:N_FIT_CODES])
    pdata, sent, behav3 = run_prbs(corner, ui, fit_codes)
    fits = {}
    for c in fit_codes:
        y = vec(pdata, "v(sf%d_p)" % c) - vec(pdata, "v(sf%d_n)" % c)
        fits[c] = fit_scan(pdata["time"], y, sent, ui, results[c]["tau"], vh2)
        f = fits[c]
        print("prbs code %2d: margin %6.1f mV at %6.1f ps: h0 %6.1f h1 %6.1f h2 %6.1f h-1 %6.1f mV (h2 code %d), "
              "fit residual %.1f mV rms, offset %.1f mV" % (
                  c, f["margin"] * 1e3, f["tau"] * 1e12, f["h"][0] * 1e3, f["h"][1] * 1e3, f["h"][2] * 1e3,
                  f["h"][-1] * 1e3, f["h2_code"], f["rms"] * 1e3, f["dc"] * 1e3))
    fcode = max(fits, key=lambda c: fits[c]["margin"])
    fb = fits[fcode]

    behav_all = sorted(set(behav + behav2 + behav3))
    prefix = "behav_" if behav_all else ""
    if behav_all:
        print("lane_pulse: behavioural cells: %s" % ", ".join(behav_all))
    print("lane_pulse: h2 tap mV at codes %s: %s" % (
        tap_codes, ", ".join("%.2f" % (v * 1e3) for v in volts)))
    print("lane_pulse: pulse cursors at the pulse's phase (mV): %s" % ", ".join(
        "h%d %.1f" % (k, v * 1e3) for k, v in sorted(best["h"].items()) if -K_PRE <= k <= 12))
    print("lane_pulse: fitted cursors at the PRBS phase (mV): %s" % ", ".join(
        "h%d %.1f" % (k, v * 1e3) for k, v in sorted(fb["h"].items()) if -K_PRE <= k <= 12))
    for name, val in (("fit_ctle_code", fcode), ("fit_eye_ps", fb["tau"] * 1e12), ("fit_h0_mv", fb["h"][0] * 1e3),
                      ("fit_h1_mv", fb["h"][1] * 1e3), ("fit_h2_mv", fb["h"][2] * 1e3),
                      ("fit_h2_code", fb["h2_code"]), ("fit_margin_mv", fb["margin"] * 1e3)):
        print("%s%s = %.2f" % (prefix, name, val))
    print("%scpu_s = %.1f" % (prefix, ls.cpu_seconds()))


if __name__ == "__main__":
    ls.run_main(main, "lane_pulse")
