"""The model's training trace: the adapted codes against words, from a trace.csv (model/train.py's write_csv).

    .venv/bin/python doc/plots/plot_training.py RUN_FOLDER --command "..." --corner tt --date 2026-12-20 \
        [-o doc/plots/training_tt.png]

RUN_FOLDER holds trace.csv (a model run folder, e.g. build/signoff/akitap/spec/model/tt), or is the CSV itself.
One panel: CTLE, h1, dLev and h2 codes per word from the first word of the first adapt step, the calibration
between the steps shaded, and the settling word (adapt_words) as a dashed line when it is given. The footer names
the run: the command, corner and date from the command line. Exits non-zero on a missing or malformed trace.
"""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (Matplotlib's own dependency)

COLUMNS = ("word", "step", "ctle", "h1", "dl", "h2")


def read_trace(path):
    """The trace's columns as arrays (step as a list of names). Raises ValueError on a malformed file."""
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise ValueError("%s holds no words" % path)
    missing = [c for c in COLUMNS if c not in rows[0]]
    if missing:
        raise ValueError("%s lacks the columns %s" % (path, ", ".join(missing)))
    out = {c: np.array([int(r[c]) for r in rows]) for c in COLUMNS if c != "step"}
    out["step"] = [r["step"] for r in rows]
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder", help="a model run folder holding trace.csv, or the CSV itself")
    ap.add_argument("--command", required=True, help="the command that made the run (for the footer)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("--adapt-words", type=int, default=None, help="the run's adapt_words, drawn as a line")
    ap.add_argument("-o", "--out", default=None, help="default doc/plots/training_<corner>.png")
    args = ap.parse_args()

    path = args.folder if args.folder.endswith(".csv") else os.path.join(args.folder, "trace.csv")
    try:
        tr = read_trace(path)
    except (OSError, ValueError, KeyError) as e:
        raise SystemExit("plot_training: %s" % e)
    out = args.out or "doc/plots/training_%s.png" % args.corner

    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    w = tr["word"]
    for name, label, color in (("ctle", "CTLE", "tab:purple"), ("h1", "h1", "tab:blue"),
                               ("dl", "dLev", "tab:green"), ("h2", "h2 (signed)", "tab:orange")):
        ax.step(w, tr[name], where="post", lw=0.9, color=color, label=label)
    cal = np.array([s.startswith("cal") for s in tr["step"]])
    if cal.any():
        ax.axvspan(w[cal][0], w[cal][-1] + 1, color="0.85", lw=0, label="calibration")
    if args.adapt_words is not None:
        ax.axvline(args.adapt_words, color="k", lw=0.8, ls="--", label="settled (%d words)" % args.adapt_words)
    ax.set_xlabel("words from the first adapt word")
    ax.set_ylabel("code")
    ax.set_title("Model adaptation from reset codes, %s" % args.corner, fontsize=9)
    ax.legend(fontsize=6, ncol=3, loc="best")
    fig.text(0.01, 0.01, "run: %s (corner %s, %s)" % (args.command, args.corner, args.date), fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    Image.open(out).convert("RGB").quantize(colors=48).save(out, optimize=True)  # a small PNG
    print("plot_training: wrote %s from %d words" % (out, len(w)))


if __name__ == "__main__":
    sys.exit(main())
