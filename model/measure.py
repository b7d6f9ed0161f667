"""What the model takes from the transistor blocks at one corner: pulses per CTLE code, the h2 tap, the aperture.

The path is the lane's analog front end as bench/lane.py builds it: the far-end driver (two Thevenin legs behind
50 ohm, AC-coupled by 100 nF), the channel (bench/channel_trace.sp), rx_term, ctle_stage x2, the summer with the
bias block, and the summer loaded by five strongarms (clock low, trims at code 0, thresholds at the summer's
output common mode), as in bench/ctle.sp. One ngspice deck:

 1. the operating point, the summer's output common mode vcs, the thresholds set to it;
 2. the h2 tap at DC (pads idle, CTLE at its reset code): the summer's differential output y(v, hp) at codes
    v = 0, 1, 63 with hp high (hn low) and low (hn high). hp high puts the tap current in outp's load, so

        LSB(+1) = y(0, 0) - y(1, 1)     LSB(-1) = y(1, 0) - y(0, 0)     (V a code; hp high / low)
        full(+1) = y(0, 0) - y(63, 1)   full(-1) = y(63, 0) - y(0, 0)

    (y(0, .) taken with hp low: at code 0 the h2 pair carries no current, so hp does not matter);
 3. for each CTLE code c = 0..15 the small-signal transfer H_c(f) = (v(sp) - v(sn)) / (V_drp - V_drn) on a
    linear grid f_k = k df, k = 1..K, and one point at f_lo = 10 MHz, far above the AC coupling's corner
    (100 nF into 100 ohm: 16 kHz) and far below every pole and zero of the channel and front end, taken as
    H_c(0): a pulse of one UI does not see the coupling's 10 us droop.

The pulse of one driver bit of +1 from an idle line (t = 0 at the middle of its first edge):

    D(f) = A UI sinc(f UI) sinc(f t_r) exp(-j pi f UI),   A = 0.9 V differential, t_r = 20 ps (linear edges)
    p_c(t) = integral H_c(f) D(f) exp(j 2 pi f t) df
           ~ n df irfft([H_c(f_k) D(f_k)]_{k=0..K}, zero-padded to n)[m],   t_m = m / (n df)

zero-padded to the time step dt = 0.5 ps (band-limited interpolation: H D is negligible above K df; the run
checks that |H D| at the grid's top is below 1e-3 of its largest value). The time window 1/df is periodic: the
run checks that the pulse's tail in the window's last 40 % is below 0.5 % of its peak (no wrap-around).

Then the threshold DAC's mV a code (th_deck): one tdac (spice/tdac.sp) loaded by a strongarm (clock low, trim code 0),
an operating point at each code of TH_CODES (two's complement bits at 0/vdd, as the logic drives them), and

    th_lsb = the least-squares slope of v(thp) - v(thn) against the code       (V a code)

which the model takes wherever a threshold code becomes a voltage (the lane's own LSB at this corner; it follows
vdd). Then the offset DACs that the logic calibrates, as built (the design review, DR19):

 - the summer's path-offset DAC (po_deck): bias, rx_term with the pair shunted (cal), CTLE x2 at the reset code
   8 and the summer at h2 code 0, as bench/unit/summer_po.sp; an operating point at every signed code
   -63..63 (o6 the sign), po_v[c] = v(sp) - v(sn) (V at the summer's output; a positive code lowers it);
 - each strongarm's trim under the lane's clock (bench/trim.py's Table, DR28): one strongarm loaded by its
   sr_latch, clocked through clk_buf at gbps/2 as in the lane (the ideal clock running; the lane's other loads on
   cke as bench/aperture.sp stands them), its input and both thresholds at the summer's output common mode vcs
   (DR16); for every trim code -31..31 (the codes the SAR can visit) the input-referred threshold trim_v[c] (V; a
   positive code raises it), each test one cycle of the clock after a cycle that decides 0. A threshold is found
   from the decision's first growth: D(t) = v(outp) - v(outn) a fixed time t* after the clock pin's mid-swing is
   linear in the input near the threshold, so two tests at g -+ d give the threshold by interpolation; a pair
   that is not linear or lies on one side moves g and tests again. t* is the latest of 4, 6 .. 40 ps at which a
   pair of code 0 about 0 V at -+1 mV keeps |D| < 40 mV (the same stage of the decision at every corner). The
   first guesses: the bits' codes +-1, 2, 4, 8, 16 each from the one before it, then every other code from the
   sum of its bits' shifts. (The table before DR28 was read in single strobes, which the trim's far ends did not
   see as the lane's clock does: doc/design-notes.md, "strongarm: under the lane's clock the resistor trim's far
   ends keep a memory".)

Then the aperture and clock-buffer delay from bench/aperture.sp (lane_sim.measure_aperture): measure_ac.

Then ONE transient (check_transient; model/lane_model.py runs it at the adapted CTLE code): a single bit of +1
from the lane's own driver lines (lane_sim.driver_lines) through the same path; the worst |p_tran(t) - p_ac(t)|
over the record, as a share of the ac pulse's peak, is tran_check_pct; beyond TRAN_CHECK_PCT = 3 % the run fails
(the path is not linear enough at the lane's swing, or the reconstruction is wrong: no pulse-based figure can be
trusted). The reconstruction alone: with the driver's swing cut to a tenth (a scratch copy of the transient deck;
tt, code 15, the first-cut front end, 2026-12-20) the same comparison gave 0.57 %, where the full swing gave
37.6 %: beyond the limit it is the path's compression that differs.
"""

import os
import resource
import sys
import time

import numpy as np

from model import pulse

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
if BENCH not in sys.path:
    sys.path.append(BENCH)          # appended: bench/model.py must not shadow this package

import lane_sim as ls  # noqa: E402
import trim as trim_bench  # noqa: E402

CODES = list(range(16))
DF = 100e6              # Hz, the ac grid's step: a periodic window of 10 ns (160 UI at 16 Gb/s)
F_MAX = 40e9            # Hz, the ac grid's top (the trace's ladder cuts off near 40 GHz)
F_LO = 10e6             # Hz, the point read as H(0)
DT = 0.5e-12            # s, the pulses' time step after zero padding
T_KEEP = 6e-9           # s, the part of the window kept as the pulse (the rest checks the wrap-around)
TRAN_CHECK_PCT = 3.0    # %, the ac-built pulse against the transient pulse: worst sample over the peak
TAIL_PCT = 0.5          # %, largest |p| allowed in the window's last 40 %
TOP_REL = 1e-3          # |H D| at F_MAX over its largest value
CODE_H2_DC = 8          # CTLE code for the h2 tap's DC points (the reset code; the tap is after the CTLE)
VCM = 0.55              # rx_term's common-mode reference, as in the lane
VREF = 0.30             # the bias block's reference, as in the lane
T_TRAN0 = 100e-12       # s, the transient's driver boundary
T_TRAN = 2.0e-9         # s, the transient's length after it: 27 UI past the pulse's peak at 16 Gb/s
TH_CODES = [-127, -64, -1, 0, 1, 64, 127]   # the tdac's codes read for th_lsb: both ends, the middles, the sign edge
PO_CODES = list(range(-63, 64))             # the path-offset DAC's signed codes (sign and 6-bit magnitude)


def front_end(vdd):
    """The analog path's instances and sources (without the driver), the lane's nets: pads padp/padn, summer
    output sp/sn, CTLE code bits c0..c3, h2 code bits h0..h5 and hp/hn from sources set by the deck."""
    lines = [
        "Xch chp chn padp padn channel",
        "Vdd vdd 0 %.6g" % vdd,
        "Vvcm vcm 0 %g" % VCM,
        "Viref irefs 0 %g" % VREF,
        "Riref irefs iref 1k      $ as in the lane: the bias reference drives only gates",
        "Vcal cal 0 0",
    ]
    lines += ["Vc%d c%d 0 0" % (i, i) for i in range(4)]
    lines += ["Vh%d h%d 0 0" % (i, i) for i in range(6)]
    lines += ["Vhp hp 0 0", "Vhn hn 0 %.6g" % vdd]
    lines += [
        "Xterm padp padn tp tn vcm cal vdd 0 rx_term",
        "Xctle1 tp tn c1p c1n c0 c1 c2 c3 vbn_c1 vdd 0 ctle_stage",
        "Xctle2 c1p c1n c2p c2n c0 c1 c2 c3 vbn_c2 vdd 0 ctle_stage",
        "Xsum c2p c2n hp hn sp sn h0 h1 h2 h3 h4 h5 0 0 0 0 0 0 0 vbn_s vdd 0 summer",
        "Xbias iref vbn_c1 vbn_c2 vbn_s vdd 0 bias",
        "* the summer's load in the lane: four speculative strongarms and the error slicer (clock low,",
        "* trims at code 0, thresholds at the summer's output common mode, set after the operating point)",
        "Vthp thp 0 0.5",
        "Vthn thn 0 0.5",
    ]
    lines += ["Xsa%d sp sn thp thn 0 0 0 0 0 0 0 sa%dp sa%dn vdd 0 strongarm" % (i, i, i) for i in range(5)]
    # as bench/ctle.sp: the strongarms at trim code 0 leave nodes between two off devices
    lines.append(".options rshunt=1e10")
    return "\n".join(lines) + "\n"


def code_alters(name, code, bits, vdd):
    return ["alter v%s%d dc = %.6g" % (name, i, vdd if (code >> i) & 1 else 0.0) for i in range(bits)]


def ac_deck(corner, cells):
    """The deck of steps 1-3. Writes ac_cNN.txt (f, Re H, Im H) for each code and prints h2dc_* figures."""
    vdd = corner.vdd
    k = int(round(F_MAX / DF))
    d = ["akitap model: front end ac per CTLE code and the h2 tap at DC, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         '.include "%s"' % os.path.join(ls.ROOT, "bench", "channel_trace.sp"),
         "* far-end driver: two Thevenin legs of 0.5 V ac each way (1 V differential), 50 ohm, 100 nF",
         "Vdrp drp 0 dc 0 ac 0.5",
         "Vdrn drn 0 dc 0 ac 0.5 180",
         "Rdrp drp drpo %g" % ls.DRIVER_R,
         "Rdrn drn drno %g" % ls.DRIVER_R,
         "Cacp drpo chp %s" % ls.DRIVER_CAP,
         "Cacn drno chn %s" % ls.DRIVER_CAP,
         front_end(vdd).rstrip("\n")]
    c = [".control", "set noaskquit"]
    c += code_alters("c", CODE_H2_DC, 4, vdd)
    c += ["op", "let vcs = (v(sp) + v(sn))/2", "echo \"vcs = $&vcs\"",
          "alter vthp dc = vcs", "alter vthn dc = vcs"]
    # h2 tap at DC: (code, hp) -> y
    for code, hp in ((0, 0), (1, 1), (1, 0), (63, 1), (63, 0)):
        c += code_alters("h", code, 6, vdd)
        c += ["alter vhp dc = %.6g" % (vdd if hp else 0.0), "alter vhn dc = %.6g" % (0.0 if hp else vdd),
              "op", "let y = v(sp) - v(sn)", "echo \"h2dc_%d_%d = $&y\"" % (code, hp)]
    c += code_alters("h", 0, 6, vdd)
    c += ["alter vhp dc = 0", "alter vhn dc = %.6g" % vdd]
    for code in CODES:
        c += code_alters("c", code, 4, vdd)
        c += ["ac lin 1 %g %g" % (F_LO, F_LO), "let h = v(sp) - v(sn)", "wrdata ac_lo_c%02d.txt h" % code,
              "ac lin %d %g %g" % (k, DF, k * DF), "let h = v(sp) - v(sn)", "wrdata ac_c%02d.txt h" % code,
              "destroy all"]
    c += ["echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + c) + "\n"


def read_ac(path, n_expect):
    """(f, H) from a wrdata file of one complex vector; an error unless it holds n_expect rows."""
    if not os.path.isfile(path):
        raise ls.BenchError("ngspice wrote no %s" % path)
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[0] != n_expect or rows.shape[1] < 3:
        raise ls.BenchError("%s holds %d rows of %d columns, expected %d rows of 3"
                            % (path, rows.shape[0], rows.shape[1], n_expect))
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def th_deck(corner, cells):
    """One tdac loaded by a strongarm (clock low, trim code 0, inputs at 0.5 V: its gates draw no current), an
    operating point at each code of TH_CODES; prints thdc_<i> = v(thp) - v(thn) for the i-th code."""
    vdd = corner.vdd
    d = ["akitap model: the threshold DAC's mV a code, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "Vdd vdd 0 %.6g" % vdd]
    d += ["Vb%d b%d 0 0" % (k, k) for k in range(8)]
    d += ["Xt b0 b1 b2 b3 b4 b5 b6 b7 thp thn vdd 0 tdac",
          "Vin in 0 0.5",
          "Xsa in in thp thn 0 0 0 0 0 0 0 sap san vdd 0 strongarm",
          ".options rshunt=1e10"]
    c = [".control", "set noaskquit"]
    for i, code in enumerate(TH_CODES):
        u = code % 256                                  # two's complement, b7 the sign
        c += ["alter vb%d dc = %.6g" % (k, vdd if (u >> k) & 1 else 0.0) for k in range(8)]
        c += ["op", "let dth = v(thp) - v(thn)", "echo \"thdc_%d = $&dth\"" % i, "destroy all"]
    c += ["echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + c) + "\n"


def measure_th_lsb(corner, cells):
    """th_lsb (V a code) from th_deck: the least-squares slope over TH_CODES. Every code must be read."""
    figs = ls.figures(ls.run_ngspice(corner.dir, "model_th.sp", th_deck(corner, cells)))
    missing = [c for i, c in enumerate(TH_CODES) if "thdc_%d" % i not in figs]
    if missing:
        raise ls.BenchError("the threshold DAC's deck read no thp - thn at codes %s" % missing)
    dv = np.array([figs["thdc_%d" % i] for i in range(len(TH_CODES))])
    slope = float(np.polyfit(TH_CODES, dv, 1)[0])
    if not slope > 0:
        raise ls.BenchError("thp - thn does not rise with the threshold code (%.3g V a code)" % slope)
    return slope, dv


def _var(code):
    """A control-language variable name for a signed code."""
    return ("m%d" % -code) if code < 0 else ("%d" % code)


def po_deck(corner, cells):
    """The path-offset DAC's deck: an operating point at every signed code of PO_CODES; the differential output
    of each is kept in a variable and printed after the last analysis (pov_<code> = V)."""
    vdd = corner.vdd
    d = ["akitap model: the summer's path-offset DAC, %s" % corner.name,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         "* the path as bench/unit/summer_po.sp: pair shunted, pads at the centre tap, CTLE code 8, h2 code 0",
         ".options klu noopiter rshunt=1e9",
         "Vdd vdd 0 %.6g" % vdd, "Viref iref 0 %g" % VREF, "Vvcm vcm 0 %g" % VCM,
         "Vcal cal 0 %.6g" % vdd, "Vhi hi 0 %.6g" % vdd,
         "Xb iref vbn_c1 vbn_c2 vbn_s vdd 0 bias",
         "Xt vcm vcm tp tn vcm cal vdd 0 rx_term",
         "Xc1 tp tn c1p c1n 0 0 0 hi vbn_c1 vdd 0 ctle_stage",
         "Xc2 c1p c1n c2p c2n 0 0 0 hi vbn_c2 vdd 0 ctle_stage",
         "Xs c2p c2n 0 hi sp sn 0 0 0 0 0 0 o0 o1 o2 o3 o4 o5 o6 vbn_s vdd 0 summer"]
    d += ["Vo%d o%d 0 0" % (i, i) for i in range(7)]
    c = [".control", "set noaskquit"]
    for code in PO_CODES:
        mag = abs(code)
        bits = [(mag >> i) & 1 for i in range(6)] + [1 if code < 0 else 0]
        c += ["alter vo%d dc = %.6g" % (i, vdd * b) for i, b in enumerate(bits)]
        c += ["op", "let y = v(sp) - v(sn)", "set po_%s = \"$&y\"" % _var(code), "destroy all"]
    # printed after the last analysis: ngspice's notes on stderr cannot split a line
    c += ["echo \"pov_%s = $po_%s\"" % (_var(code), _var(code)) for code in PO_CODES]
    c += ["echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + c) + "\n"


def measure_po(corner, cells):
    """po_v: signed code -> V at the summer's output (po_deck). Every code must be read."""
    figs = ls.figures(ls.run_ngspice(corner.dir, "model_po.sp", po_deck(corner, cells)))
    missing = [c for c in PO_CODES if "pov_%s" % _var(c) not in figs]
    if missing:
        raise ls.BenchError("the path-offset DAC's deck read no output at codes %s" % missing)
    po = {c: figs["pov_%s" % _var(c)] for c in PO_CODES}
    if not (po[1] < po[0] < po[-1]):
        raise ls.BenchError("the path-offset DAC does not lower the output for a positive code (%.3g, %.3g, %.3g V "
                            "at -1, 0, 1)" % (po[-1], po[0], po[1]))
    return po


def measure_trim(corner, cells, vcs):
    """(trim_v: signed code -> V, t* in s, tests run, CPU-s) from bench/trim.py's Table: every code -31..31 under the
    lane's clock. The Table fails the run when a code's threshold is not found."""
    tv, tstar, tests, cpu = trim_bench.measure_table(corner, cells, vcs, os.path.join(corner.dir, "model_trim.log"))
    if sorted(tv) != list(range(-31, 32)):
        raise ls.BenchError("the trim table holds codes %s, not -31..31" % sorted(tv))
    return tv, tstar, tests, cpu


def trim_summary(tv):
    """Figures of a trim table (V): the steps between neighbouring codes in the trim's direction
    (-31, -30 .. 0 .. 31), a step backwards counted whole: step_max the largest |step|, step_min the least step
    (negative when the table steps backwards), lsb_plus / lsb_minus the mean step each way, reach each way."""
    codes = sorted(tv)
    steps = [tv[b] - tv[a] for a, b in zip(codes[:-1], codes[1:])]
    return {"step_max": max(abs(x) for x in steps), "step_min": min(steps),
            "lsb_plus": (tv[31] - tv[0]) / 31, "lsb_minus": (tv[0] - tv[-31]) / 31,
            "reach_plus": tv[31] - tv[0], "reach_minus": tv[0] - tv[-31], "at_0": tv[0]}


def po_summary(po):
    """Figures of a path-offset table (V at the summer's output; a positive code lowers it): mean step each way,
    the least and largest step, reach each way."""
    codes = sorted(po)
    steps = [po[a] - po[b] for a, b in zip(codes[:-1], codes[1:])]      # > 0: the output falls with the code
    return {"lsb_plus": (po[0] - po[63]) / 63, "lsb_minus": (po[-63] - po[0]) / 63,
            "step_min": min(steps), "step_max": max(steps),
            "reach_plus": po[0] - po[63], "reach_minus": po[-63] - po[0], "at_0": po[0]}


def driver_spectrum(f, ui, amp=2 * ls.DRIVER_VLEG, tr=ls.DRIVER_EDGE):
    """D(f) = A UI sinc(f UI) sinc(f t_r) exp(-j pi f UI): one bit of width UI with linear edges of t_r centred
    on its boundaries, from 0 to A and back (np.sinc(x) = sin(pi x)/(pi x))."""
    return amp * ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-1j * np.pi * f * ui)


def pulse_from_ac(f, h, h0, ui, dt=DT):
    """p(t_m), t_m = m dt, from H on the grid f = k df (k = 1..K) and H(0) = h0, by the zero-padded inverse
    FFT (module docstring). Returns (t, p, worst |p| in the window's last 40 % over the peak, |HD| at the
    top over its largest)."""
    df = f[0]
    if not np.allclose(f, df * np.arange(1, len(f) + 1), rtol=1e-6, atol=0):
        raise ls.BenchError("the ac grid is not f = k df")
    hf = np.concatenate([[h0], h])
    ff = df * np.arange(len(hf))
    x = hf * driver_spectrum(ff, ui)
    n = int(round(1.0 / (df * dt)))
    if n // 2 + 1 < len(x):
        raise ls.BenchError("time step %.3g s too coarse for the ac grid's top" % dt)
    p = n * df * np.fft.irfft(x, n=n)
    t = dt * np.arange(n)
    peak = np.max(np.abs(p))
    tail = np.max(np.abs(p[t >= 0.6 / df])) / peak
    top = np.abs(x[-1]) / np.max(np.abs(x))
    return t, p, tail, top


def spice_cpu():
    """CPU seconds (user + system) of this process's finished children: the ngspice runs."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def tran_deck(corner, cells, code):
    vdd = corner.vdd
    ui = corner.ui
    tstop = T_TRAN0 + T_TRAN
    d = ["akitap model: one bit through the front end at CTLE code %d, %s" % (code, corner.name),
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         '.include "%s"' % os.path.join(ls.ROOT, "bench", "channel_trace.sp"),
         "* far-end driver: the lane's own lines, one bit of +1 from idle",
         ls.driver_lines([1, 0], T_TRAN0, ui, "chp", "chn").rstrip("\n"),
         front_end(vdd).rstrip("\n"),
         ".save v(sp) v(sn)",
         # 1 ps steps: at 2 ps the pulse moved by 1.7 mV of its 207 mV peak (0.8 %, a quarter of the check's
         # limit; tt, code 15, first-cut front end, 2026-12-20); at 1 ps the ac-built pulse's tail matches
         # the transient's to 0.01 mV
         ".tran 1p %.9g 0 1p" % tstop]
    c = [".control", "set noaskquit", "set filetype=binary"]
    c += code_alters("c", code, 4, vdd)
    c += ["op", "let vcs = (v(sp) + v(sn))/2", "alter vthp dc = vcs", "alter vthn dc = vcs",
          "run", "write pulse_tran.raw", "echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + c) + "\n", tstop


def tran_check(corner, cells, m, code):
    """Run the transient pulse at code; return (worst |p_tran - p_ac| / peak in %, t, p_tran)."""
    deck, _ = tran_deck(corner, cells, code)
    data, _ = ls.run_tran(corner.dir, "pulse_tran", deck, "the transient pulse")
    t = data["time"]
    y = data["v(sp)"] - data["v(sn)"]
    base = y[t <= T_TRAN0 - ls.DRIVER_EDGE]
    if base.size < 2:
        raise ls.BenchError("no baseline before the transient's bit")
    y = y - float(np.mean(base))
    tt = t - T_TRAN0
    sel = tt >= 0
    pa = m.p(code, tt[sel])
    peak = float(np.max(np.abs(m.pulses[code])))
    err = float(np.max(np.abs(y[sel] - pa))) / peak * 100.0
    return err, tt[sel], y[sel]


def measure_ac(corner, cells, log=print):
    """Steps 1-3 (the ac deck) and the aperture: a Measured without the transient check (tran_check_pct nan)."""
    ls.write_spiceinit(corner.dir)
    t_start = time.time()
    cpu0 = spice_cpu()
    ui = corner.ui
    k = int(round(F_MAX / DF))
    text = ls.run_ngspice(corner.dir, "model_ac.sp", ac_deck(corner, cells))
    log("measure: ac deck %.1f CPU-s" % (spice_cpu() - cpu0))
    figs = ls.figures(text)
    y = {}
    for code, hp in ((0, 0), (1, 1), (1, 0), (63, 1), (63, 0)):
        key = "h2dc_%d_%d" % (code, hp)
        if key not in figs:
            raise ls.BenchError("the ac deck printed no %s" % key)
        y[(code, hp)] = figs[key]
    h2_lsb = {1: y[(0, 0)] - y[(1, 1)], -1: y[(1, 0)] - y[(0, 0)]}
    h2_full = {1: y[(0, 0)] - y[(63, 1)], -1: y[(63, 0)] - y[(0, 0)]}
    for s in (1, -1):
        if not (h2_lsb[s] > 0 and h2_full[s] > 0):
            raise ls.BenchError("the h2 tap moves the summer output the wrong way or not at all (hp %s: "
                                "%.3g V a code, %.3g V at 63)" % ("high" if s > 0 else "low", h2_lsb[s],
                                                                  h2_full[s]))
    log("measure: h2 tap %.3f / %.3f mV a code (hp high / low), %.2f / %.2f mV at code 63; summer output CM "
        "%.4f V" % (h2_lsb[1] * 1e3, h2_lsb[-1] * 1e3, h2_full[1] * 1e3, h2_full[-1] * 1e3,
                    figs.get("vcs", float("nan"))))
    pulses = {}
    worst_tail = worst_top = 0.0
    for code in CODES:
        f, h = read_ac(os.path.join(corner.dir, "ac_c%02d.txt" % code), k)
        _, hlo = read_ac(os.path.join(corner.dir, "ac_lo_c%02d.txt" % code), 1)
        if abs(f[0] - DF) > 1e-6 * DF or abs(f[-1] - k * DF) > 1e-6 * k * DF:
            raise ls.BenchError("the ac grid of code %d is not %g..%g Hz" % (code, DF, k * DF))
        t, p, tail, top = pulse_from_ac(f, h, hlo[0].real, ui)
        worst_tail, worst_top = max(worst_tail, tail), max(worst_top, top)
        pulses[code] = p[t < T_KEEP]
    if worst_tail * 100 > TAIL_PCT:
        raise ls.BenchError("the pulse's tail at the end of the 1/df window is %.2f %% of its peak (> %g %%): "
                            "df too coarse" % (worst_tail * 100, TAIL_PCT))
    if worst_top > TOP_REL:
        raise ls.BenchError("|H D| at %g GHz is %.2g of its largest (> %g): the ac grid stops too low"
                            % (F_MAX / 1e9, worst_top, TOP_REL))
    th_lsb, th_dv = measure_th_lsb(corner, cells)
    log("measure: threshold DAC %.4f mV a code (least squares over codes %s: thp - thn %s mV)" % (
        th_lsb * 1e3, " ".join("%d" % c for c in TH_CODES), " ".join("%.3f" % (v * 1e3) for v in th_dv)))
    if "vcs" not in figs:
        raise ls.BenchError("the ac deck printed no summer output common mode (vcs)")
    cpu_d = spice_cpu()
    po_v = measure_po(corner, cells)
    ps = po_summary(po_v)
    log("measure: path-offset DAC %.4f / %.4f mV a code (+ / -), steps %.4f..%.4f mV, reach %.2f / %.2f mV, "
        "%.4f mV at code 0; %.1f CPU-s" % (ps["lsb_plus"] * 1e3, ps["lsb_minus"] * 1e3, ps["step_min"] * 1e3,
                                          ps["step_max"] * 1e3, ps["reach_plus"] * 1e3, ps["reach_minus"] * 1e3,
                                          ps["at_0"] * 1e3, spice_cpu() - cpu_d))
    trim_v, tstar, tests, trim_cpu = measure_trim(corner, cells, figs["vcs"])
    tsum = trim_summary(trim_v)
    log("measure: trim under the clock %.4f / %.4f mV a code (+ / -), reach %.2f / %.2f mV, %.3f mV at code 0, least "
        "step %.3f mV, largest |step| %.3f mV; read %.0f ps after the clock, %d tests; %.1f CPU-s" % (
            tsum["lsb_plus"] * 1e3, tsum["lsb_minus"] * 1e3, tsum["reach_plus"] * 1e3, tsum["reach_minus"] * 1e3,
            tsum["at_0"] * 1e3, tsum["step_min"] * 1e3, tsum["step_max"] * 1e3, tstar * 1e12, tests, trim_cpu))
    m = pulse.Measured(corner=corner.name, gbps=corner.gbps, ui=ui, dt=DT, t0=0.0, pulses=pulses,
                       h2_lsb=h2_lsb, h2_full=h2_full, th_lsb=th_lsb, po_v=po_v, trim_v=trim_v)
    peaks = {c: float(np.max(pulses[c])) for c in CODES}
    log("measure: pulse peaks %s mV (codes 0..15); tail %.3f %% of the peak, |HD| at the top %.1e of its "
        "largest" % (" ".join("%.1f" % (peaks[c] * 1e3) for c in CODES), worst_tail * 100, worst_top))
    ap, cb = ls.measure_aperture(corner, cells)
    m.aperture, m.clkbuf = ap, cb
    log("measure: aperture %.2f ps, clock buffer %.2f ps (bench/aperture.sp)" % (ap * 1e12, cb * 1e12))
    m.cpu_s = spice_cpu() - cpu0 + trim_cpu
    log("measure: %.1f CPU-s of ngspice so far, %.1f s wall" % (m.cpu_s, time.time() - t_start))
    return m


def check_transient(corner, cells, m, code, log=print, check=True):
    """The transient check at CTLE code: sets m.tran_check_pct, m.tran_code (and the transient's pulse), adds its
    CPU to m.cpu_s, and raises BenchError beyond TRAN_CHECK_PCT (check False: it only records the figure, for
    bench/lane.py, which prints it)."""
    cpu1 = spice_cpu()
    err, tt, ytran = tran_check(corner, cells, m, code)
    m.cpu_s += spice_cpu() - cpu1
    m.tran_check_pct = err
    m.tran_code = code
    m.tran_t, m.tran_y = tt, ytran
    log("measure: transient pulse at code %d against the ac-built pulse: worst %.2f %% of the peak (limit "
        "%g %%), %.1f CPU-s" % (code, err, TRAN_CHECK_PCT, spice_cpu() - cpu1))
    if check and not err <= TRAN_CHECK_PCT:
        raise ls.BenchError("the transient pulse at CTLE code %d differs from the ac-built pulse by %.2f %% of "
                            "the peak (> %g %%)" % (code, err, TRAN_CHECK_PCT))
    return err


def measure(corner, cells, log=print, tran_code=None, check=True):
    """measure_ac, then the transient check at tran_code (an int, or a function of the Measured; default the
    code with the largest pulse peak). check False returns the Measured even when the check fails (development
    only: the bench always checks)."""
    m = measure_ac(corner, cells, log)
    if tran_code is None:
        code = max(CODES, key=lambda c: float(np.max(m.pulses[c])))
    elif callable(tran_code):
        code = int(tran_code(m))
    else:
        code = int(tran_code)
    check_transient(corner, cells, m, code, log, check)
    return m
