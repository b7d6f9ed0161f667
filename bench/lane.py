"""The lane bench: PRBS7 from the far-end driver through the channel into the whole receiver lane.

A command bench (signoff/akitap.toml, bench "lane"), run once a corner from the project root with signoff's
environment. In the run folder ($SIGNOFF_DIR) it:
 1. writes the lane deck: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, spice/rx_slice.sp, spice/rx_lane.sp, the channel
    (bench/channel_trace.sp), the far-end driver (PRBS7 x^7+x^6+1 from PRBS7_SEED, 900 mVppd into a matched
    100 ohm load: each leg +-450 mV open circuit behind 50 ohm, 20 ps linear edges, AC-coupled by ideal 100 nF),
    the bench clocks ck0..ck270
    (ideal 0..vdd squares at gbps/2 GHz, 10 ps edges), rstb, vcm (0.55 V), the bias reference at iref, and the
    code ties (CTLE, h2, the five threshold DACs' codes, the five trims and the path code, each bit at vdd or
    0). Only the driver, channel,
    clocks and references are ideal;
 2. runs the model at its corner first (model/lane_model.py, in the same run folder: benches share no results):
    pulse responses, h2 tap and aperture from the same cells, adaptation from reset codes, eye centre; then
    rx_logic itself (Verilator, the logic bench's binary built in logic/) trains the model's lane at that eye
    centre from rst_n to READY (model/logic_lane.py, case model_lane); the lane takes rx_logic's codes (CTLE,
    h1, dLev, signed h2, the threshold offsets on the threshold ports, each slicer's trim on its trim port, the
    path code on the path port) and places ck0's rising edge at (the model's eye centre - the measured delay
    from the bench clock to the slicer's sampling instant, bench/aperture.sp); model/train.py's codes are
    printed beside rx_logic's;
 3. runs ngspice once on the lane, from an operating point with the lane's storage nodes at the reset state
    (RESET_STATE): J_TRAIN bits while the dividers start and the channel fills, then N_CHECK checked bits,
    then the deserialiser's latency;
 4. recovers the bits of the demultiplexed words at the ck2g rising edges of each divider, stamps each with
    its sampling clock edge (bench/lane_recover.py: demux4's word timing), and interleaves even and odd;
 5. counts bits and errors over the check window, each bit against the driver's bit that its sampling edge
    took (model/prbs.py, check_against_sent: the codes come trained from the model, the window starts once the
    lane runs); a bit read near vdd/2 counts as an error;
 6. measures the sampling margin at each of the four speculative slicers over the bits whose decision it
    made (the mux took it: the +h1 slicer after a 1): the least distance between the summer's differential
    output at its sampling instant (its buffered clock edge + aperture_ps - clkbuf_ps of bench/aperture.sp)
    and the slicer's threshold, signed by the driver's bit, and negative for a wrong decision (a recovered
    bit unlike the driver's) whichever side of the threshold the input was on;
 7. energy: the average power of every source but the far-end driver over the checked bits, over the bit rate;
 8. the agreement (DR10): the model's summer output by superposition over the same bits, at the same codes
    (rx_logic's) and phase, with the h2 tap fed by the lane's own decisions, read by the same margin rule as step 6;
    agree_pct = |model margin - transistor margin| / transistor margin, in %;
 9. prints errors, bits, margin_mv (and the four slicers'), energy_pj, the model's margins, agree_pct,
    the model's figures (model_*: the model's own, at model/train.py's codes), logic_cpu_s (rx_logic's step,
    its build included) and cpu_s.
LANE_BEHAV (development only; a comma list of leaf cells, or "all") puts bench/behav/<cell>.sp in place of
those cells; then every figure is printed with the prefix behav_, so no behavioural figure is read as the
lane's. It exits non-zero when a simulation fails or does not reach its end, or a figure cannot be computed.
"""

import dataclasses
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))                     # bench/: the lane's scripts
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)                                                           # the root: model/

import lane_recover as lr  # noqa: E402
import lane_sim as ls  # noqa: E402
from model import adapt as ad  # noqa: E402  (the codes' ranges)
from model import lane_model, logic_lane, prbs  # noqa: E402
from model import train as train_mod  # noqa: E402

# --- The lane's operating point: rx_logic's codes on the model's lane ---------------------------------
# The codes (CTLE, h1, dLev, signed h2, the threshold offsets) are those rx_logic reaches from reset on the
# model's lane at this corner (model/logic_lane.py), and the sampling instant is the model's eye centre
# (model/lane_model.py). The model measures its pulse
# responses, the h2 tap and the aperture on the same cells at the same corner, in this run folder (benches
# share no results). The thresholds are the lane's own threshold DACs (spice/tdac.sp) at the logic's codes
# (doc/logic.md, "Codes to the lane", the first block): th_ep = th_op = +h1, th_em = th_om = -h1, th_er =
# h1 + dLev cut to +-127; the margins are read against code * th_lsb plus the strongarm's trip at its trim code,
# the model's own measurements of the tdac's mV a code and of the trim's table at this corner (model/measure.py).
# Each slicer's trim and the path code go to rx_lane's trim and path ports as rx_logic sends them.


# --- Run length ---------------------------------------------------------------------------------------
T_DRIVER = 100e-12      # the driver's first bit boundary
T_RSTB = 0.70e-9        # rstb released (power-on reset: the even divider sees >= 5 falling retime edges low)
J_TRAIN = 41            # the check window's first driver bit: after the odd divider's first word (about bit
                        # 16) and the channel's memory (under 30 UI); 168 - 127, so the window holds the same
                        # PRBS7 phases as with the 134 seed and lock bits of a self-seeding checker before it
N_CHECK = 512           # checked bits: four PRBS7 periods and four bits (the row asks for 508 or more)
LATENCY_UI = 14         # from the last checked bit's sample to its word read at ck2g rising (<= 12.5 UI)
CLOCK_EDGE = 10e-12     # bench clocks: 10 ps edges (0-100 %)
FS = 1e-15              # the clock times' grid: a femtosecond
VCM = 0.55              # rx_term's common-mode reference
VREF = 0.30             # the bias block's reference at iref: a voltage of 0.30 V that draws no current
                        # (spice/bias.sp's header)
PRBS7_SEED = prbs.PRBS7_SEED

TH_CODES = ["th_ep", "th_em", "th_op", "th_om", "th_er"]     # the lane's threshold code ports, 8 bits each
TH_MAX = ad.H1_MAX                                           # the codes' reach: -128 is never driven
TRIMS = ["ep", "em", "op", "om", "er"]                       # the lane's trim ports tr_<s>, 6 bits each, this order
# the board trace: the 16-cell channel of every row, or a longer one (bench/channel_trace.sp: the design
# review's long-reach cases, DR22, DR24), by its cells a leg
TRACE_CELLS = 16
CHANNELS = {16: "channel", 20: "channel20", 24: "channel24"}
# --- The start: the storage nodes at the reset state --------------------------------------------------
# At t = 0 every bench clock and rstb are low: each strongarm precharges (both outputs high), so its sr_latch
# holds; the hold latches hold (their clocks low); demux4's shift flops keep their slaves' nodes (ys1..ys4)
# and its output flops their masters' (xo0..xo3, ck2g low) behind off pass gates, and div4's flops their
# masters' (ck low); in h2_ser, with cke and cko both low, the tristates of one side (hpb or hnb, by the
# sign) are all off. None of these has a DC value of its own: a latch is bistable (continuation met its
# balanced point, where the matrix is singular: DR24), a dynamic node is set by leakage alone. The transient's
# operating point holds them (.ic, without uic) at the state a power-on reset leaves, every held bit 0, and
# releases them at t = 0: the next clock edges write each one, long before the checked bits.
# (node under rx_lane's instance, level: 1 = vdd, 0 = 0 V)
RESET_STATE = ([("%s.%s" % (sl, n), lv) for sl in ("xeven", "xodd")                   # sr_latch: q = 0
                for n, lv in (("dp", 0), ("dpb", 1), ("dm", 0), ("dmb", 1))] +
               [("xq", 0), ("xqb", 1)] +                                               # the error slicer's
               [("%s.xhold.%s" % (sl, n), lv) for sl in ("xeven", "xodd")              # hold_latch: q = 0
                for n, lv in (("n1", 0), ("n2", 1))] +
               [("xh2.hpb", 1), ("xh2.hnb", 1)] +                                      # h2_ser: hp = hn = 0
               [("%s.ys%d" % (dm, i), 1) for dm in ("xdme", "xdmx", "xdmo") for i in range(1, 5)] +
               [("%s.xo%d" % (dm, i), 0) for dm in ("xdme", "xdmx", "xdmo") for i in range(4)] +
               [("%s.%s" % (dv, n), 0) for dv in ("xdve", "xdvo") for n in ("xr1", "xr2", "xa", "xb")])
OP_ONLY_STOP = 1e-12    # an op_only deck's transient: its operating point and a picosecond
T_MAX_STEP = 2e-12      # the transient's largest step (doc/design-notes.md, "lane: largest step 3 ps, then 2 ps")
SLICERS = ["even_p", "even_m", "odd_p", "odd_m"]     # the speculative slicers: phase, +h1 (p) or -h1 (m)
SLICER_CODES = {"even_p": "th_ep", "even_m": "th_em", "odd_p": "th_op", "odd_m": "th_om"}   # their codes
# The supply net: not "vdd", the corner's parameter. ngspice 45 writes a node of an instance line that stands past
# the line's 100th node as {name} where a .param has that name, and rx_lane's supply is its 113th port: named vdd,
# every block in the lane lost its supply (doc/design-notes.md, "rx_lane: a supply past the 100th node").
SUPPLY = "vsup"
# every source of the lane deck but the far-end driver: (source, its + node; the - node is ground)
SOURCES = ([("vdd", SUPPLY), ("vck0", "ck0"), ("vck90", "ck90"), ("vck180", "ck180"), ("vck270", "ck270"),
            ("vrstb", "rstb"), ("vvcm", "vcm"), ("viref", "irefs")])


def logic_result(res, lc):
    """The model's Result with rx_logic's codes and calibration in place of model/train.py's: the lane's
    operating point, and the codes at which the model's superposition is read against the lane (step 8)."""
    codes = ad.Codes(h1=lc["h1"], dl=lc["dl"], h2=lc["h2"], ctle=lc["ctle"],
                     th_er=max(-TH_MAX, min(TH_MAX, lc["h1"] + lc["dl"])), flags={})
    cal = train_mod.CalState(po=lc["po"], trims=tuple((s, lc["tr_" + s]) for s in train_mod.SLICERS),
                             tho=tuple((s, lc["tho_" + s]) for s in train_mod.SLICERS))
    tr = dataclasses.replace(res.train, codes=codes, cal=cal)
    return dataclasses.replace(res, codes=codes, train=tr)


def codes_line(c, cs):
    return "CTLE %d, h1 %d, dLev %d, h2 %+d; path %+d; trims %s; threshold offsets %s" % (
        c.ctle, c.h1, c.dl, c.h2, cs.po, " ".join("%s %+d" % kv for kv in cs.trims),
        " ".join("%s %+d" % kv for kv in cs.tho))


def operating_point(res):
    """The lane's codes and eye centre from a model's Result (model/lane_model.py) that carries the codes the
    lane takes (rx_logic's, logic_result)."""
    c = res.codes
    lsb = res.measured.th_lsb
    if not (ad.CT_MIN <= c.ctle <= ad.CT_MAX and ad.H2_MIN <= c.h2 <= ad.H2_MAX and ad.H1_MIN <= c.h1 <= ad.H1_MAX
            and ad.DL_MIN <= c.dl <= ad.DL_MAX):
        raise ls.BenchError("the codes are outside their ranges: %r" % (c,))
    cs = res.cal
    trims = {s: cs.trim(s) for s in TRIMS}
    if not -63 <= cs.po <= 63 or any(not -31 <= v <= 31 for v in trims.values()):
        raise ls.BenchError("the path code %d or a trim %s is outside its range" % (cs.po, trims))
    th = res.lane_threshold_codes()          # the adapted codes plus each slicer's threshold offset, as driven
    # each slicer's threshold as it decides: its code on the DAC plus the strongarm's trip at its trim code
    tv = res.measured.trim_v
    if tv is None and any(trims.values()):
        raise ls.BenchError("trims %s without the model's trim table to read their thresholds" % trims)
    own = {s: tv[trims[s]] if tv is not None else 0.0 for s in TRIMS}
    return dict(ctle_code=c.ctle, h2_code=c.h2, h1_mv=c.h1 * lsb * 1e3, dlev_mv=c.dl * lsb * 1e3,
                eye_ps=res.tau * 1e12, th_codes=th, trims=trims, po=cs.po,
                th_mv={k: (v * lsb + own[k[3:]]) * 1e3 for k, v in th.items()},
                own_mv={s: v * 1e3 for s, v in own.items()})


def sm_nets(code, bits):
    """A signed code's nets in sign and magnitude, bit 0 first, the sign last (trims: 5 + 1, path and h2: 6 + 1)."""
    return [SUPPLY if b else "0" for b in ls.sm_bits(code, bits)]


def reset_state_ic():
    """The .ic line of RESET_STATE, with rx_lane's instance prefix, in continuation lines."""
    words = ["v(xlane.%s)=%s" % (node, "{vdd}" if level else "0") for node, level in RESET_STATE]
    return ".ic " + "\n+ ".join(" ".join(words[i:i + 6]) for i in range(0, len(words), 6))


def lane_deck(corner, cells, op, ap, seq_symbols, trace_cells=TRACE_CELLS, op_only=False):
    if trace_cells not in CHANNELS:
        raise ls.BenchError("no board trace of %r cells a leg in bench/channel_trace.sp (%s)"
                            % (trace_cells, ", ".join(str(n) for n in sorted(CHANNELS))))
    ui = corner.ui
    tck = 2 * ui
    # the ideal ck edge that samples bit 0, on a whole femtosecond: every clock time below is then written
    # exactly, so one clock's falling edge and the next clock's rising edge give ngspice the same breakpoint.
    # Rounded to six digits they lay up to 0.5 fs apart, and ngspice took a step between every such pair:
    # 2.3 times the time points (doc/design-notes.md, "lane: clock times rounded apart doubled the steps").
    first_edge = round((T_DRIVER + op["eye_ps"] * 1e-12 - ap) / FS) * FS
    r0 = first_edge - np.floor((first_edge - 10e-12) / tck) * tck  # first ck0 rising mid-swing >= 10 ps
    j_last = J_TRAIN + N_CHECK - 1
    tstop = first_edge + (j_last + LATENCY_UI) * ui + 100e-12
    # the thresholds the slicers meet, code * th_lsb: +h1 (p), -h1 (m), and the error slicer's (x)
    thr = {slicer: op["th_mv"][code] * 1e-3 for slicer, code in SLICER_CODES.items()}
    # CTLE code binary; h2 sign and magnitude (doc/logic.md, "Codes to the lane")
    code_nets = [SUPPLY if (op["ctle_code"] >> i) & 1 else "0" for i in range(4)] + sm_nets(op["h2_code"], 6)
    # the threshold codes: two's complement, b0 first (doc/logic.md, "Codes to the lane")
    th_nets = [SUPPLY if ((op["th_codes"][name] % 256) >> i) & 1 else "0" for name in TH_CODES for i in range(8)]
    # the trims and the path code: sign and magnitude, bit 0 first (doc/logic.md, "Codes to the lane")
    th_nets += [n for s in TRIMS for n in sm_nets(op["trims"][s], 5)] + sm_nets(op["po"], 6)
    d = ["akitap lane: PRBS7 through the channel, %s Gb/s" % corner.gbps,
         '.include "%s"' % corner.header, cells.rstrip("\n"),
         '.include "%s"' % os.path.join(ls.ROOT, "spice", "rx_slice.sp"),
         '.include "%s"' % os.path.join(ls.ROOT, "spice", "rx_lane.sp"),
         '.include "%s"' % os.path.join(ls.ROOT, "bench", "channel_trace.sp"),
         "* far-end driver: PRBS7 from seed %s, AC-coupled" % bin(PRBS7_SEED),
         ls.driver_lines(seq_symbols, T_DRIVER, ui, "chp", "chn").rstrip("\n"),
         "Xch chp chn padp padn %s" % CHANNELS[trace_cells],
         "* supply and references",
         "Vdd %s 0 {vdd}" % SUPPLY,
         "Vvcm vcm 0 %g" % VCM,
         "Viref irefs 0 %g" % VREF,
         "Riref irefs iref 1k      $ the bias reference drives only gates: 1 kohm keeps its branch well posed",
         "Vrstb rstb 0 PWL(0 0 %g 0 %g {vdd})" % (T_RSTB, T_RSTB + CLOCK_EDGE),
         "* bench clocks at gbps/2: ck0 rising mid-swing at %.3f ps, then every %.3f ps" % (r0 * 1e12,
                                                                                           tck * 1e12)]
    for name, frac in (("ck0", 0.0), ("ck90", 0.25), ("ck180", 0.5), ("ck270", 0.75)):
        td = r0 + frac * tck - CLOCK_EDGE / 2
        d.append("V%s %s 0 PULSE(0 {vdd} %.3fp %.3fp %.3fp %.3fp %.3fp)" % (
            name, name, td * 1e12, CLOCK_EDGE * 1e12, CLOCK_EDGE * 1e12, (tck / 2 - CLOCK_EDGE) * 1e12, tck * 1e12))
    d.append("* threshold codes %s: %s; trims %s: %s; path code %d" % (
        " ".join(TH_CODES), " ".join("%d" % op["th_codes"][n] for n in TH_CODES), " ".join(TRIMS),
        " ".join("%d" % op["trims"][s] for s in TRIMS), op["po"]))
    d.append("Xlane padp padn vcm 0 iref ck0 ck90 ck180 ck270 rstb %s %s de0 de1 de2 de3 do0 do1 do2 do3 "
             "er0 er1 er2 er3 ck2ge ck2go %s 0 rx_lane" % (" ".join(code_nets), " ".join(th_nets), SUPPLY))
    nodes = (["de%d" % i for i in range(4)] + ["do%d" % i for i in range(4)] + ["er%d" % i for i in range(4)] +
             ["ck2ge", "ck2go", "xlane.sp", "xlane.sn", "xlane.cke", "xlane.cko", "xlane.thpp_e", "xlane.thnp_e"] +
             [n for _, n in SOURCES])
    d.append(".save " + " ".join("v(%s)" % n for n in nodes) + " " + " ".join("i(%s)" % s for s, _ in SOURCES))
    # the operating point: the storage nodes held at the reset state (RESET_STATE) and found by source stepping
    d.append(reset_state_ic())
    # KLU, and 1 Gohm from every node to ground (rshunt): the demux and divider flops hold dynamic nodes behind
    # off pass gates, which it defines between clock edges. 1 Gohm moves a 1 fF dynamic node by under 1 mV over
    # a 2 GHz word; a CML node (~200 ohm) not at all. noopiter and gminsteps=0: straight to source stepping
    # (doc/design-notes.md, "lane: the operating point failed under KLU on a 20-cell trace (DR24)").
    d.append(".options noinit klu rshunt=1e9 gminsteps=0 noopiter")
    # Largest step T_MAX_STEP, 2 ps: 3 ps stopped the ff run at its first clock edges with the resistor trim
    # ("Timestep too small"); against 1 ps the margin read 0.22 mV lower at tt (doc/design-notes.md).
    # op_only: the transient's operating point alone (tests/test_lane_op.py), then a picosecond
    d.append(".tran 1p %.6g 0 %gp" % ((OP_ONLY_STOP, 1) if op_only else (tstop, T_MAX_STEP * 1e12)))
    ctl = [".control", "set filetype=binary", "run", "write lane.raw", "echo %s" % ls.END_MARK, ".endc", ".end"]
    return "\n".join(d + ctl) + "\n", first_edge, r0, tstop, thr


def check_start(log):
    """Refuse a run whose operating point did not come from the deck's own start: an .ic on a node that the
    netlist lacks (ngspice ignores it with a warning), or ngspice's fallback to a transient operating point
    (its end is not a DC solution: the AC-coupling capacitors alone take 10 us)."""
    for pattern, why in ((r"IC on non-existent node", "an .ic of the reset state names a node the lane lacks"),
                         (r"transient op started", "the operating point fell back to ngspice's transient op")):
        m = re.search(r"^.*%s.*$" % pattern, log, re.I | re.M)
        if m:
            raise ls.BenchError("%s: %s" % (why, m.group(0).strip()))


def get(data, node):
    """A node voltage from the raw file."""
    for key in ("v(%s)" % node, node):
        if key in data:
            return data[key]
    raise ls.BenchError("voltage of %s not in the lane's raw file" % node)


def current(data, src):
    """A voltage source's branch current from the raw file (positive into its + node from the circuit)."""
    for key in ("i(%s)" % src, "%s#branch" % src):
        if key in data:
            return data[key]
    raise ls.BenchError("current of %s not in the lane's raw file" % src)


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    cells, behav = ls.cell_includes(corner, ls.LANE_CELLS)
    prefix = "behav_" if behav else ""
    if behav:
        print("lane: behavioural cells (development only, figures prefixed behav_): %s" % ", ".join(behav))
    ui = corner.ui
    tck = 2 * ui

    # --- 1. the model at this corner: codes, eye centre, aperture (model/lane_model.py) ---------------
    # check=False: the lane's own rows do not rest on the pulses' accuracy; the model's transient check is
    # printed here (model_tran_check_pct) and gates the model bench's rows
    res_model = lane_model.run(corner, cells, log=lambda msg: print("lane: %s" % msg), check=False)

    # --- 2. rx_logic (Verilator) trains the model's lane at its eye centre: the codes the lane takes ------
    lc, ok, why, logic_cpu = logic_lane.run_logic(
        res_model.measured, res_model.tau, os.path.join(corner.dir, "logic"),
        "bench/lane.py's model run at corner %s in %s" % (corner.name, os.path.relpath(corner.dir, ROOT)),
        train=res_model.train)
    if not (lc.get("ready") == 1 and (lc.get("status", 0) & 0xF) == 10):
        raise ls.BenchError("rx_logic did not reach READY on the model's lane (status %s): %s"
                            % (lc.get("status"), why or "see logic/case/run.log"))
    res = logic_result(res_model, lc)
    print("lane: codes from rx_logic: %s; READY after %d words (logic/case/run.log); %.1f CPU-s, its build "
          "included" % (codes_line(res.codes, res.cal), lc["words"], logic_cpu))
    print("lane: the model's codes (model/train.py) on the same lane: %s" % codes_line(res_model.codes,
                                                                                     res_model.cal))
    print("lane: rx_logic's codes %s model/train.py's within the logic bench's tolerance (case model_lane)%s"
          % ("agree with" if ok else "DIFFER from", "" if ok else ": " + why))
    print("logic_cpu_s = %.1f" % logic_cpu)
    op = operating_point(res)
    ap, cb = res.measured.aperture, res.measured.clkbuf
    print("lane: aperture %.2f ps, its clock buffer %.2f ps (bench/aperture.sp at %s), measured by the model"
          % (ap * 1e12, cb * 1e12, corner.name))

    n_bits = J_TRAIN + N_CHECK + LATENCY_UI + 16
    sent = prbs.prbs7(n_bits, PRBS7_SEED)
    deck, first_edge, r0, tstop, thr = lane_deck(corner, cells, op, ap, [2 * b - 1 for b in sent])
    print("lane: the operating point (rx_logic's codes, the model's eye centre): CTLE %d, h2 %d, h1 %.1f mV, dLev "
          "%.1f mV, eye %.1f ps; ck0 at %.2f ps; %.2f ns simulated (%d UI)" % (
              op["ctle_code"], op["h2_code"], op["h1_mv"], op["dlev_mv"], op["eye_ps"], r0 * 1e12, tstop * 1e9,
              round(tstop / ui)))
    print("lane: threshold codes %s with the threshold offsets (%.4f mV a code, the model's measurement); trims %s, "
          "path code %+d; the strongarm's trip at each trim code %s mV (the model's trim table)" % (
              ", ".join("%s %d" % (n, op["th_codes"][n]) for n in TH_CODES), res.measured.th_lsb * 1e3,
              ", ".join("%s %+d" % (s, op["trims"][s]) for s in TRIMS), op["po"],
              ", ".join("%s %+.2f" % (s, op["own_mv"][s]) for s in TRIMS)))
    data, log = ls.run_tran(corner.dir, "lane", deck, "the lane run")
    check_start(log)
    print("lane: summer output common mode %.4f V; the even +h1 threshold pair's %.4f V (operating point)"
          % ((get(data, "xlane.sp")[0] + get(data, "xlane.sn")[0]) / 2,
             (get(data, "xlane.thpp_e")[0] + get(data, "xlane.thnp_e")[0]) / 2))
    t = data["time"]

    # --- 4. bits from the words -----------------------------------------------------------------------
    vdd = corner.vdd
    even, de = lr.recover_phase(t, [get(data, "de%d" % i) for i in range(4)], get(data, "ck2ge"), vdd,
                                r0 + 1.25 * tck, tck, ui)          # even retime ck270 falls at r0 + 1.25 T
    odd, do = lr.recover_phase(t, [get(data, "do%d" % i) for i in range(4)], get(data, "ck2go"), vdd,
                               r0 + 0.75 * tck, tck, ui)           # odd retime ck90 falls at r0 + 0.75 T
    err, _ = lr.recover_phase(t, [get(data, "er%d" % i) for i in range(4)], get(data, "ck2ge"), vdd,
                              r0 + 1.25 * tck, tck, ui)
    print("lane: ck2g falls %.1f ps (even) and %.1f ps (odd) after the retime clock's falling edge" % (
        de * 1e12, do * 1e12))
    if not even or not odd:
        raise ls.BenchError("a divider made no words (even %d, odd %d bits)" % (len(even), len(odd)))
    t_from = max(even[0][0], odd[0][0])
    merged = lr.interleave(even, odd, ui, t_from)
    idx = lr.sent_index([m[0] for m in merged], first_edge, ui)
    pos = {int(j): k for k, j in enumerate(idx)}
    if J_TRAIN not in pos or J_TRAIN + N_CHECK - 1 not in pos:
        raise ls.BenchError("the recovered bits (driver bits %d..%d) do not cover the check window %d..%d"
                            % (idx[0], idx[-1], J_TRAIN, J_TRAIN + N_CHECK - 1))
    k0, k1 = pos[J_TRAIN], pos[J_TRAIN + N_CHECK - 1] + 1
    if k0 < 1:
        raise ls.BenchError("the check window's first bit (driver bit %d) has no recovered bit before it" % J_TRAIN)

    # --- 5. errors: each checked bit against the driver's bit at its sampling edge ---------------------
    judged = merged[k0:k1]
    try:
        ref = prbs.check_against_sent([m[1] for m in judged], idx[k0:k1], sent, [m[2] for m in judged])
    except ValueError as exc:
        raise ls.BenchError("the checked bits cannot be judged: %s" % exc)
    errors, bits = ref["errors"], ref["bits"]
    print("lane: checked driver bits %d..%d (the first recovered bit is driver bit %d): %d unlike the driver's "
          "bit at their sampling edge, %d more read near vdd/2" % (idx[k0], idx[k1 - 1], idx[0], ref["wrong"],
                                                                    ref["invalid"]))

    # --- 6. sampling margin at the four speculative slicers ------------------------------------------
    # each slicer samples at its own buffered clock edge (cke even, cko odd, measured here) plus the
    # aperture deck's buffered-clock-to-sampling-instant delay (aperture_ps - clkbuf_ps)
    vdiff = get(data, "xlane.sp") - get(data, "xlane.sn")
    buf_edges = [lr.crossings(t, get(data, "xlane.cke"), 0.5 * vdd, True),
                 lr.crossings(t, get(data, "xlane.cko"), 0.5 * vdd, True)]
    buf_delay = [[], []]
    t_sample = {}
    for k in range(k0, k1):
        edge, _, _, phase = merged[k]
        after = buf_edges[phase][(buf_edges[phase] > edge) & (buf_edges[phase] < edge + ui)]
        if after.size != 1:
            raise ls.BenchError("no buffered %s clock edge within a UI after the bench edge at %.2f ps"
                                % ("even" if phase == 0 else "odd", edge * 1e12))
        buf_delay[phase].append(after[0] - edge)
        t_sample[k] = after[0] + (ap - cb)
    worst = lr.slicer_margins(merged, k0, k1, idx, sent,
                              lambda k: float(np.interp(t_sample[k], t, vdiff)), thr)
    print("lane: buffered clock delay in the lane %.2f ps (even), %.2f ps (odd); %.2f ps in bench/aperture.sp"
          % (np.mean(buf_delay[0]) * 1e12, np.mean(buf_delay[1]) * 1e12, cb * 1e12))

    # the model's margin over the same bits, codes and phase (DR10): its summer output by superposition of
    # its pulse responses, with the h2 tap fed by the lane's own decisions, read by the same margin rule
    decided = {int(idx[k]): merged[k][1] for k in range(len(merged))}
    y_model = res.summer_output(sent, decided, [int(j) for j in idx[k0:k1]])
    y_at = {int(j): float(v) for j, v in zip(idx[k0:k1], y_model)}
    worst_model = lr.slicer_margins(merged, k0, k1, idx, sent, lambda k: y_at[int(idx[k])], thr)

    # error slicer: its decisions after a previous 1 (recorded, not judged)
    err_at = {round(e / ui): b for e, b, _ in err}
    hits = {0: [0, 0], 1: [0, 0]}
    for k in range(k0, k1):
        edge, bit, _, phase = merged[k]
        if phase == 0 and merged[k - 1][1] == 1 and round(edge / ui) in err_at:
            hits[bit][0] += err_at[round(edge / ui)]
            hits[bit][1] += 1
    print("lane: error slicer (h1 + dLev) after a 1: above on %d of %d ones, %d of %d zeros" % (
        hits[1][0], hits[1][1], hits[0][0], hits[0][1]))

    # --- 7. energy over the checked bits --------------------------------------------------------------
    w0 = judged[0][0]
    w1 = w0 + (bits // 8) * 8 * ui                         # whole words
    sel = (t >= w0) & (t <= w1)
    if sel.sum() < 100:
        raise ls.BenchError("too few time points in the energy window")
    power = {}
    for src, node in SOURCES:
        p = -get(data, node) * current(data, src)   # delivered: the branch current flows in at its + node
        power[src] = float(np.trapezoid(p[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    ptot = sum(power.values())
    energy = ptot / corner.gbps / 1e9
    print("lane: average power %.3f mW (supply %.3f mW, clock sources %.4f mW, references %.4f mW) over %.2f ns"
          % (ptot * 1e3, power["vdd"] * 1e3,
                                     sum(power[s] for s in ("vck0", "vck90", "vck180", "vck270")) * 1e3,
                                     sum(power[s] for s in power if s not in
                                         ("vdd", "vck0", "vck90", "vck180", "vck270")) * 1e3, (w1 - w0) * 1e9))

    # --- 8. figures -----------------------------------------------------------------------------------
    print("%serrors = %d" % (prefix, errors))
    print("%sbits = %d" % (prefix, bits))
    worst = {k: v * 1e3 for k, v in worst.items()}
    if len(worst) == 4:
        print("%smargin_mv = %.2f" % (prefix, min(worst.values())))
    for k in SLICERS:
        if k in worst:
            print("%smargin_%s_mv = %.2f" % (prefix, k, worst[k]))
    print("%senergy_pj = %.4f" % (prefix, energy * 1e12))
    # agreement: |model margin - transistor margin| / transistor margin, at the same codes and clock phase
    if len(worst) == 4 and len(worst_model) == 4:
        m_tr = min(worst.values())
        m_mod = min(worst_model.values()) * 1e3
        for k in SLICERS:
            print("%smodel_margin_%s_mv = %.2f" % (prefix, k, worst_model[k] * 1e3))
        print("%smodel_margin_mv = %.2f" % (prefix, m_mod))
        if m_tr > 0:
            print("%sagree_pct = %.2f" % (prefix, 100.0 * abs(m_mod - m_tr) / m_tr))
        else:
            print("lane: no agree_pct: the transistor margin %.2f mV is not positive" % m_tr)
    for name, value in res_model.figures().items():
        print("%smodel_%s = %s" % (prefix, name, value))
    print("%scpu_s = %.1f" % (prefix, ls.cpu_seconds()))
    if len(worst) != 4:
        raise ls.BenchError("no sampling margin: the slicers %s made no checked decision"
                            % ", ".join(k for k in SLICERS if k not in worst))


if __name__ == "__main__":
    ls.run_main(main, "lane")
