"""The datasheet's tables of figures, written from a sign-off run's spec folder.

    .venv/bin/python doc/figures.py SPEC_FOLDER --run "the CI run of 57cee57, 2026-12-22" doc/datasheet.md

Each table sits in the document between `<!-- figures NAME -->` and `<!-- end figures -->` and is rewritten in
place from the run's command.log and run.log `key = value` lines; the line above each table names the run.
A figure that the run did not print stops the script, naming it.
"""
import argparse
import os
import re
import sys

CORNERS = ("tt", "ss", "ss_rlow", "ff")


class Run:
    def __init__(self, spec):
        self.spec = spec
        self.cache = {}

    def log(self, bench, corner):
        key = (bench, corner)
        if key not in self.cache:
            d = os.path.join(self.spec, bench, corner)
            for name in ("command.log", "post.log", "run.log"):
                p = os.path.join(d, name)
                if os.path.exists(p):
                    self.cache[key] = (p, open(p).read())
                    break
            else:
                sys.exit("figures: no log in %s" % d)
        return self.cache[key]

    def get(self, bench, corner, key, fmt="%g"):
        path, text = self.log(bench, corner)
        m = re.findall(r"^%s\s*=\s*(-?[0-9.eE+]+)\s*$" % re.escape(key), text, re.M)
        if not m:
            sys.exit("figures: no %s in %s" % (key, path))
        return fmt % float(m[-1])

    def find(self, bench, corner, pattern):
        path, text = self.log(bench, corner)
        m = re.search(pattern, text)
        if not m:
            sys.exit("figures: no /%s/ in %s" % (pattern, path))
        return m

    def value(self, row, where):
        for line in open(os.path.join(self.spec, "values.csv")):
            f = line.split(",")
            if f[0] == row and f[1] == where:
                return float(f[2])
        sys.exit("figures: no row %s at %s in values.csv" % (row, where))


def table(head, rows):
    rows = [(label, [re.sub(r"(?<![\w.])-(?=[0-9])", "−", c) for c in cells]) for label, cells in rows]
    out = ["| | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|"]
    out += ["| " + label + " | " + " | ".join(cells) + " |" for label, cells in rows]
    return "\n".join(out)


def lane(r):
    cols = CORNERS + ("tt_gbps_20", "ss_wscale_2")
    head = ["tt", "ss", "ss_rlow", "ff", "tt, 20 Gb/s", "ss, wires ×2"]

    def codes(c, who):
        m = r.find("lane", c, r"%s: CTLE (\d+), h1 (-?\d+), dLev (\d+), h2 (-?\d+)" % who)
        return ", ".join(m.groups()).replace("-", "−")

    def op(c):
        m = r.find("lane", c, r"eye ([0-9.]+) ps; ck0 at ([0-9.]+) ps")
        return "%s; %s" % m.groups()

    def four(c):
        return ", ".join(r.get("lane", c, k, "%.2f") for k in
                         ("margin_even_p_mv", "margin_even_m_mv", "margin_odd_p_mv", "margin_odd_m_mv"))

    def g(k, fmt="%g"):
        return [r.get("lane", c, k, fmt) for c in cols]

    rows = [
        ("rx_logic's codes: CTLE, h1, dLev, h2 (model's lane)", [codes(c, "codes from rx_logic") for c in cols]),
        ("model/train.py's codes on the same lane", [codes(c, r"model/train.py\) on the same lane") for c in cols]),
        ("the model's eye centre (ps); ck0 at (ps)", [op(c) for c in cols]),
        ("PRBS7 errors / bits checked (schematic)", ["%s / %s" % (r.get("lane", c, "errors", "%d"),
                                                                  r.get("lane", c, "bits", "%d")) for c in cols]),
        ("sampling margin, worst speculative slicer (mV; schematic, nominal slicers)", g("margin_mv", "%.2f")),
        ("even +h1, even −h1, odd +h1, odd −h1 (mV; schematic)", [four(c) for c in cols]),
        ("model's margin over the same bits, codes and phase (mV)", g("model_margin_mv", "%.2f")),
        ("agreement (%)", g("agree_pct", "%.2f")),
        ("model: peak-distortion margin, DFE on / off (mV)",
         ["%s / %s" % (r.get("lane", c, "model_pd_margin_mv", "%.2f"),
                       r.get("lane", c, "model_margin_dfe_off_mv", "%.2f")) for c in cols]),
        ("model: margin_offset, 5 mV off each threshold (mV)", g("model_margin_offset_mv", "%.2f")),
        ("energy (pJ/bit; schematic)", g("energy_pj", "%.4f")),
        ("CPU of the run, model and rx_logic included (CPU-s)", g("cpu_s", "%.1f")),
    ]
    return table(head, rows)


def model(r):
    cols = CORNERS + ("ss_wscale_2",)
    head = ["tt", "ss", "ss_rlow", "ff", "ss, wires ×2"]

    def g(k, fmt="%g"):
        return [r.get("model", c, k, fmt) for c in cols]

    def codes(c):
        return ", ".join(r.get("model", c, k, "%d") for k in ("ctle_code", "h1_code", "dl_code", "h2_code")
                         ).replace("-", "−")
    rows = [
        ("timing margin at 1e-12 (UI)", g("timing_margin_ui", "%.4f")),
        ("adaptation, words to settle", g("adapt_words", "%d")),
        ("codes: CTLE, h1, dLev, h2", [codes(c) for c in cols]),
        ("eye centre (ps); main cursor h0 (mV)", ["%s; %s" % (r.get("model", c, "eye_ps", "%.2f"),
                                                             r.get("model", c, "h0_mv", "%.2f")) for c in cols]),
        ("peak-distortion margin, look-ahead DFE and h2 tap (mV)", g("margin_mv", "%.2f")),
        ("the same with the DFE off, adapted CTLE code, its best phase (mV)", g("margin_dfe_off_mv", "%.2f")),
        ("margin_offset: 5 mV on each speculative threshold's worse side (mV)", g("margin_offset_mv", "%.2f")),
        ("transient pulse against the ac-built one (%)", g("tran_check_pct", "%.2f")),
        ("trim under the clock: largest step (mV); mV a code", ["%s; %s" % (
            r.get("model", c, "trim_step_max_mv", "%.3f"), r.get("model", c, "trim_lsb_plus_mv", "%.3f"))
            for c in cols]),
        ("threshold DAC (mV a code); aperture (ps)", ["%s; %s" % (r.get("model", c, "th_lsb_mv", "%.4f"),
                                                                  r.get("model", c, "aperture_ps", "%.2f"))
                                                      for c in cols]),
        ("CPU of the bench (CPU-s)", g("cpu_s", "%.1f")),
    ]
    return table(head, rows)


def front(r):
    def g(k, fmt="%g"):
        return [r.get("ctle", c, k, fmt) for c in CORNERS]
    rows = [
        ("CTLE peaking, code 15 (dB)", g("peaking_db", "%.2f")),
        ("cascade gain at DC / at 8 GHz, code 15 (dB)", ["%s / %s" % (r.get("ctle", c, "gain_dc_db", "%.2f"),
                                                                      r.get("ctle", c, "gain_8g_db", "%.2f"))
                                                         for c in CORNERS]),
        ("compression of the largest long run, worst code (%)", g("compress_pct", "%.2f")),
        ("least tail Vds, full-swing transient (mV; bench headroom)",
         [r.get("headroom", c, "tail_vds_min_mv", "%.1f") for c in CORNERS]),
        ("long run at the summer / where compression reaches 10 %, code 15 (mV)",
         ["%s / %s" % (r.get("ctle", c, "summer_long_run_c15_mv", "%.1f"),
                       r.get("ctle", c, "summer_lin_range_c15_mv", "%.1f")) for c in CORNERS]),
        ("h2 tap, mV a code; at code 63 (mV)", ["%s; %s" % (r.get("ctle", c, "h2_lsb_pos_mv", "%.3f"),
                                                            r.get("ctle", c, "h2_full_pos_mv", "%.1f"))
                                                for c in CORNERS]),
    ]
    return table(list(CORNERS), rows)


def spath(r):
    cols = CORNERS + ("ss_wscale_2",)

    def delay(c):
        fails = int(float(r.get("spath", c, "check_fails")))
        if fails:
            return "none: %d of %s checks miss" % (fails, r.get("spath", c, "checks", "%d"))
        return r.get("spath", c, "delay_ps", "%.2f")

    def g(k, fmt="%g"):
        return [r.get("spath", c, k, fmt) for c in cols]
    rows = [
        ("h1 loop: clk → mux out + hold-latch setup, trims 0 and ±31 (ps)", [delay(c) for c in cols]),
        ("clk → mux out at trims 0 / ±31 (ps)", ["%s / %s" % (r.get("spath", c, "clk_to_y_trim0_ps", "%.2f"),
                                                              r.get("spath", c, "clk_to_y_trim_ps", "%.2f"))
                                                 for c in cols]),
        ("hold-latch setup (ps)", g("setup_ps", "%.2f")),
        ("clock buffer (ps)", g("clkbuf_ps", "%.2f")),
    ]
    return table(list(CORNERS) + ["ss, wires ×2"], rows)


def threshold(r):
    def g(k, fmt="%g"):
        return [r.get("threshold", c, k, fmt) for c in CORNERS]
    rows = [
        ("mV a code (least squares)", g("mv_per_code", "%.4f")),
        ("worst INL (LSB)", g("inl_lsb", "%.4f")),
        ("clipping code (128: none within ±127)", g("clip_code", "%d")),
        ("common mode less the summer's output common mode (mV)", g("cm_err_mv", "%.1f")),
        ("static power at code 0 / full scale (µW)", ["%s / %s" % (r.get("threshold", c, "power_c0_uw", "%.2f"),
                                                                  r.get("threshold", c, "power_fs_uw", "%.2f"))
                                                     for c in CORNERS]),
        ("full-scale step to half an LSB (ps)", g("settle_ps", "%d")),
        ("the clock's kick, averaged / at a rising edge (LSB)", ["%s / %s" % (
            r.get("threshold", c, "kick_avg_lsb", "%.4f"), r.get("threshold", c, "kick_edge_lsb", "%.2f"))
            for c in CORNERS]),
        ("CPU-s", g("cpu_s", "%.1f")),
    ]
    return table(list(CORNERS), rows)


PORTS_CORNERS = ("ss", "ff")      # the corners of bench ports (row trim_reach_lane)


def offset(r):
    def g(b, k, fmt="%g"):
        return [r.get(b, c, k, fmt) for c in CORNERS]

    def ports(k, fmt):
        return [r.get("ports", c, k, fmt) if c in PORTS_CORNERS else "not run" for c in CORNERS]
    rows = [
        ("worst \\|residual\\| after trim, 150 slicers (mV; row offset)", g("offset", "trimmed_mv", "%.2f")),
        ("worst threshold error against the error slicer (mV)", g("offset", "threshold_error_mv", "%.3f")),
        ("the trim's reach, nominal, least way (mV)", g("offset", "range_mv", "%d")),
        ("the trim's reach through rx_lane's trim ports, least of ten (mV; bench ports)", ports("reach_mv", "%.1f")),
        ("the path code −63 / +63 through rx_lane's path port, at the summer (mV; bench ports)",
         ["%s / %s" % (r.get("ports", c, "path_mv_m63", "%.1f"), r.get("ports", c, "path_mv_p63", "%.1f"))
          if c in PORTS_CORNERS else "not run" for c in CORNERS]),
        ("σ before trim, path and slicer, of 150 (mV)", g("offset", "sigma_mv", "%.2f")),
        ("σ of the residual after trim (mV)", g("offset", "residual_sigma_mv", "%.2f")),
        ("saturated codes", g("offset", "sat_count", "%d")),
        ("CPU of the bench (CPU-s)", g("offset", "cpu_s", "%.0f")),
        ("trim under the clock: trips after 0s and 1s, worst code (mV; bench trim)", g("trim", "memory_mv", "%.3f")),
        ("clocked shift against single strobes (%; bench trim)", ["%s–%s" % (
            r.get("trim", c, "clock_gain_pct_min", "%.2f"), r.get("trim", c, "clock_gain_pct_max", "%.2f"))
            for c in CORNERS]),
    ]
    return table(list(CORNERS), rows)


def channel(r):
    rows = [
        ("insertion loss at 8 GHz, trace alone (dB)", ["%.3f" % r.value("channel_loss", "tt")]),
        ("transient pulse against the IFFT of S21, worst sample (% of peak)",
         [r.get("channel", "tt", "pulse_error_pct", "%.4f")]),
        ("single-bit pulse at the far end: peak; h−1, h1, h2, h3 (mV)", ["%s; %s, %s, %s, %s" % tuple(
            r.get("channel", "tt", k, "%.1f") for k in ("pulse_peak_mv", "hm1_mv", "h1_mv", "h2_mv", "h3_mv"))]),
    ]
    return table(["tt"], rows)


def logic(r):
    rows = [
        ("logic bench: cases, failures; CPU-s", ["%s, %s; %s" % (
            r.get("logic", "tt", "cases", "%d"), r.get("logic", "tt", "failures", "%d"),
            r.get("logic", "tt", "cpu_s", "%.1f"))]),
        ("flow: setup slack, slow; hold slack, fast (ns)", ["%+.4f; %+.4f" % (
            float(r.get("flow", "tt", "setup_slack_ns")), float(r.get("flow", "tt", "hold_slack_ns")))]),
        ("flow: DRC violations; cells; area (µm²)", ["%s; %s; %s" % (
            r.get("flow", "tt", "drc_violations", "%d"), r.get("flow", "tt", "cells", "%d"),
            r.get("flow", "tt", "area_um2", "%.1f"))]),
        ("flow: its own two-corner setup / hold (ns; not rows)", ["%+.4f / %+.4f" % (
            float(r.get("flow", "tt", "flow_setup_ns")), float(r.get("flow", "tt", "flow_hold_ns")))]),
        ("flow: CPU-s", [r.get("flow", "tt", "cpu_s", "%.1f")]),
    ]
    return table(["no corner"], rows)


TABLES = {"lane": lane, "model": model, "front": front, "spath": spath, "threshold": threshold,
          "offset": offset, "channel": channel, "logic": logic}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spec", help="a sign-off run's spec folder, e.g. build/signoff/akitap/spec")
    ap.add_argument("--run", required=True, help="the run's name and date, for the line above each table")
    ap.add_argument("doc", nargs="+")
    args = ap.parse_args()
    r = Run(args.spec)
    pat = re.compile(r"(<!-- figures (\w+) -->\n).*?(<!-- end figures -->)", re.S)
    for path in args.doc:
        text = open(path).read()

        def fill(m):
            if m.group(2) not in TABLES:
                sys.exit("figures: no table %s (%s)" % (m.group(2), path))
            return "%sFigures of %s (doc/figures.py).\n\n%s\n%s" % (m.group(1), args.run, TABLES[m.group(2)](r),
                                                                    m.group(3))
        new, n = pat.subn(fill, text)
        open(path, "w").write(new)
        print("figures: %s: %d tables" % (path, n))


if __name__ == "__main__":
    main()
