"""The model bench: the lane's model at the corner, from the transistor blocks to the adapted codes and the bathtub.

A command bench (signoff/akitap.toml, bench "model"), run once a corner from the project root with signoff's
environment (every lane cell included). It runs model/lane_model.py's run:
 1. model/measure.py: the front end's ac response at the 16 CTLE codes through the channel -> pulse responses,
    the h2 tap's V a code at both signs (DC points), the threshold DAC's mV a code, the summer's path-offset
    DAC at its 127 codes and a strongarm's trim at its 63 codes (DR19), the aperture (bench/aperture.sp);
 2. the first phase (the widest ideal-DFE eye), adaptation from reset codes (model/train.py), the bathtub at
    the adapted codes (model/ber.py), re-centred and re-adapted when its centre is more than 2 ps away; then one
    transient pulse at the adapted CTLE code against the ac-built one (tran_check_pct): beyond model/measure.py's
    TRAN_CHECK_PCT (3 %) the bench fails and prints no figure;
 3. DR4: a 10 mV path offset appearing after the first calibration (model/train.py's dr4), calibrated on the
    measured tables.
It prints `name = number` figures:
  timing_margin_ui   width of the phases with BER <= 1e-12 (1 ps rms RJ, 1 mV rms noise), UI
  adapt_words        words until every adapted code settles (model/train.py)
  margin_mv          peak-distortion margin at the adapted codes and eye_ps, worst of the four speculative
                     slicers at the thresholds the logic drives after its calibration (model/lane_model.py;
                     margin_p_mv, margin_m_mv: the +h1 and -h1 slicers of the worse phase)
  eye_ps             the sampling instant at the summer's output after the driver's bit boundary (the phase of
                     the last adaptation; bathtub_centre_ps, within 2 ps of it unless the re-adaptations ran
                     out; first_phase_ps, the widest ideal-DFE eye's centre)
  ctle_code, h1_code, dl_code, h2_code (signed), th_er_code: the adapted codes
  margin_offset_mv   the same with 5 mV on the worse side of each speculative slicer's threshold (DR18; row
                     margin_offset)
  cal_po_code, cal_trim_<s>_code, cal_tho_<s>_code: that calibration's codes (s = er ep em op om)
  trim_step_max_mv   the trim's largest step between neighbouring codes (-31 .. 31, a step backwards counted
                     whole; row trim_step); trim_step_min_mv the least (negative: a step backwards),
                     trim_lsb_plus_mv / trim_lsb_minus_mv, trim_reach_plus_mv / trim_reach_minus_mv, trim_at_0_mv
  po_lsb_plus_mv, po_lsb_minus_mv, po_step_min_mv, po_step_max_mv, po_reach_plus_mv, po_reach_minus_mv,
  po_at_0_mv         the path-offset DAC's table (mV at the summer's output)
  h0_mv              the main cursor there; margin_dfe_off_mv: DFE off at the adapted CTLE code, best phase
  tran_check_pct, h2_lsb_pos_mv, h2_lsb_neg_mv, h2_full_pos_mv, h2_full_neg_mv, aperture_ps, clkbuf_ps
  dr4_*              model/train.py's DR4 figures
  spice_cpu_s        CPU of the transistor runs; cpu_s the bench's whole CPU (ngspice and Python)
and the voltage budget as readable lines; it writes bathtub.csv, trace.csv (the training), trim_table.csv,
po_table.csv (code, mV) and lane.lane (the model's lane at eye_ps with the training's codes, model/logic_lane.py:
tb/lanes/tt.lane is the tt one) in $SIGNOFF_DIR.
LANE_BEHAV (development only) puts bench/behav cells in place, and every figure is then prefixed behav_.
It exits non-zero when a run fails or a figure cannot be computed, printing no made-up number.
"""

import datetime
import math
import os
import sys

# The project root goes first: this file's own name would otherwise shadow the package model/ (the script's
# folder, bench/, is sys.path[0] when it runs).
BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
sys.path[:] = [ROOT, BENCH] + [p for p in sys.path if os.path.abspath(p or ".") not in (ROOT, BENCH)]

import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402

from model import eye, lane_model, logic_lane  # noqa: E402
from model import train as train_mod  # noqa: E402


def main():
    corner = ls.Corner()
    ls.write_spiceinit(corner.dir)
    cells, behav = ls.cell_includes(corner, ls.LANE_CELLS)
    prefix = "behav_" if behav else ""
    if behav:
        print("model: behavioural cells (development only, figures prefixed behav_): %s" % ", ".join(behav))

    r = lane_model.run(corner, cells, log=print, check=True)     # beyond the transient check: no figure
    m = r.measured
    r.bathtub.write_csv(os.path.join(corner.dir, "bathtub.csv"), m.ui)
    r.train.write_csv(os.path.join(corner.dir, "trace.csv"))
    # the model's lane at its eye centre for the logic bench, with the codes train.py reached on it
    logic_lane.write_lane(m, r.tau, os.path.join(corner.dir, "lane.lane"),
                          "bench/model.py at corner %s (vdd %g V, %g C, rscale %g, cscale %g, wscale %g, %g Gb/s) "
                          "in %s, %s" % (corner.name, corner.vdd, corner.temp, corner.rscale, corner.cscale,
                                         corner.wscale, corner.gbps, os.path.relpath(corner.dir, ROOT),
                                         datetime.date.today().isoformat()),
                          train=r.train)
    for name, table in (("trim_table.csv", m.trim_v), ("po_table.csv", m.po_v)):
        with open(os.path.join(corner.dir, name), "w") as f:
            f.write("code,mv\n")
            for code in sorted(table):
                f.write("%d,%.4f\n" % (code, table[code] * 1e3))
    print("model: voltage budget at the adapted codes (per side, at the summer output = the slicer input):")
    for line in eye.format_budget(r.budget):
        print("model:   " + line)
    print("model: margin with the DFE off at CTLE code %d: %.2f mV at its best phase %.2f ps, %.2f mV at %.2f ps"
          % (r.codes.ctle, r.margin_dfe_off * 1e3, r.tau_dfe_off * 1e12, r.margin_dfe_off_tau * 1e3,
             r.tau * 1e12))
    for k, p in enumerate(r.passes):
        c = p["codes"]
        print("model: adaptation %d at %.2f ps: CTLE %d, h1 %d, dLev %d, h2 %+d; adapt_words %s; bathtub %.4f UI "
              "centred at %s" % (k + 1, p["tau"] * 1e12, c.ctle, c.h1, c.dl, c.h2, p["adapt_words"], p["width_ui"],
            "%.2f ps" % (p["centre"] * 1e12) if p["width_ui"] > 0 else "none"))

    dr4 = train_mod.dr4(m, r.tau)
    dr4_figs = {}
    for k, v in dr4.items():
        if isinstance(v, dict):
            print("model: dr4 %s: %s" % (k, ", ".join("%s %s" % (a, ("%.3f" % b) if isinstance(b, float) else b)
                                                      for a, b in v.items())))
        elif isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
            dr4_figs[k] = v
        else:
            print("model: dr4 %s: %s (no figure)" % (k, v))

    figs = r.figures()
    # margin_mv is the row's name for the peak-distortion worst case here (bench/lane.py prints the model's
    # superposition margin over its own bits as model_margin_mv, so figures() calls this one pd_margin_mv)
    out = [("margin_mv", figs.get("pd_margin_mv")), ("margin_p_mv", figs.get("pd_margin_p_mv")),
           ("margin_m_mv", figs.get("pd_margin_m_mv"))]
    out += [(k, v) for k, v in figs.items() if not k.startswith("pd_margin")]
    out += [("dr4_" + k, "%d" % v if isinstance(v, int) else "%.3f" % v) for k, v in dr4_figs.items()]
    for name, v in out:
        if v is not None:
            print("%s%s = %s" % (prefix, name, v))
    need = ["timing_margin_ui", "adapt_words", "margin_mv", "margin_offset_mv", "trim_step_max_mv", "eye_ps",
            "ctle_code", "h1_code", "dl_code", "h2_code", "h0_mv", "margin_dfe_off_mv", "tran_check_pct",
            "h2_lsb_pos_mv", "h2_lsb_neg_mv", "aperture_ps"]
    missing = [k for k in need if dict(out).get(k) is None]
    print("%scpu_s = %.1f" % (prefix, ls.cpu_seconds()))
    if missing:
        raise ls.BenchError("no figure for %s (see the lines above)" % ", ".join(missing))


if __name__ == "__main__":
    ls.run_main(main, "model", errors=(RuntimeError, ValueError, ngshared.NgError))
