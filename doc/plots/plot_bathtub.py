"""The model's bathtub: BER against the sampling phase at the adapted codes, from a bathtub.csv (model/ber.py).

    .venv/bin/python doc/plots/plot_bathtub.py RUN_FOLDER --command "..." --corner tt --date 2026-12-20 \
        [-o doc/plots/bathtub_tt.png]

RUN_FOLDER holds bathtub.csv (a model run folder, e.g. build/signoff/akitap/spec/model/tt), or is the CSV itself.
One panel: log10 BER with 1 ps rms random jitter (solid) and without it (dotted) against the phase after the
driver's bit boundary, the 1e-12 line, and the width of the phases at or below it (read from the curve, as
model/ber.py's timing_margin does). The footer names the run: the command, corner and date from the command line.
Exits non-zero on a missing or malformed file.
"""
import argparse
import csv
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (Matplotlib's own dependency)

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model import ber  # noqa: E402

COLUMNS = ("tau_ps", "tau_ui", "ber", "ber_nojitter")


def read_bathtub(path):
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if len(rows) < 3:
        raise ValueError("%s holds %d phases" % (path, len(rows)))
    missing = [c for c in COLUMNS if c not in rows[0]]
    if missing:
        raise ValueError("%s lacks the columns %s" % (path, ", ".join(missing)))
    return {c: np.array([float(r[c]) for r in rows]) for c in COLUMNS}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder", help="a model run folder holding bathtub.csv, or the CSV itself")
    ap.add_argument("--command", required=True, help="the command that made the run (for the footer)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("-o", "--out", default=None, help="default doc/plots/bathtub_<corner>.png")
    args = ap.parse_args()

    path = args.folder if args.folder.endswith(".csv") else os.path.join(args.folder, "bathtub.csv")
    try:
        b = read_bathtub(path)
    except (OSError, ValueError, KeyError) as e:
        raise SystemExit("plot_bathtub: %s" % e)
    out = args.out or "doc/plots/bathtub_%s.png" % args.corner
    tau, t_ui = b["tau_ps"] * 1e-12, b["tau_ui"]
    ui = float(np.median(tau[t_ui != 0] / t_ui[t_ui != 0]))
    try:
        width, centre, left, right = ber.timing_margin(tau, b["ber"], ui)
    except ValueError as e:
        raise SystemExit("plot_bathtub: %s" % e)

    floor = 1e-40
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    ax.plot(b["tau_ps"], np.log10(np.maximum(b["ber"], floor)), color="tab:blue", lw=1.2,
            label="1 ps rms RJ, 1 mV rms noise")
    ax.plot(b["tau_ps"], np.log10(np.maximum(b["ber_nojitter"], floor)), color="tab:blue", lw=0.8, ls=":",
            label="no jitter")
    ax.axhline(-12, color="tab:red", lw=0.8, ls="--")
    if width > 0:
        ax.annotate("", xy=(left * 1e12, -12), xytext=(right * 1e12, -12),
                    arrowprops=dict(arrowstyle="<->", color="tab:red", lw=0.8))
        ax.text(centre * 1e12, -11.3, "%.3f UI at 1e-12" % width, ha="center", fontsize=8, color="tab:red")
    else:
        ax.text(float(np.mean(b["tau_ps"])), -11.3, "no phase at 1e-12", ha="center", fontsize=8,
                color="tab:red")
    ax.set_ylim(max(-40, float(np.log10(max(b["ber"].min(), floor))) - 2), 0.5)
    ax.set_xlabel("sampling phase after the driver's bit boundary (ps)")
    ax.set_ylabel("log10 BER")
    ax.set_title("Model bathtub at the adapted codes, %s" % args.corner, fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    foot = textwrap.fill("run: %s (corner %s, %s)" % (args.command, args.corner, args.date), 110)
    fig.text(0.01, 0.01, foot, fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out)
    Image.open(out).convert("RGB").quantize(colors=48).save(out, optimize=True)   # a small PNG
    print("plot_bathtub: wrote %s (%.4f UI at 1e-12)" % (out, width))


if __name__ == "__main__":
    main()
