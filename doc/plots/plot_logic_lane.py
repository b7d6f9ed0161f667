"""rx_logic and model/train.py training one lane: the codes against words, from a lane file and rx_logic's trace.

    .venv/bin/python doc/plots/plot_logic_lane.py tb/lanes/tt.lane RX_TRACE.csv --command "..." --date 2026-12-21 \
        [-o doc/plots/logic_lane_tt.png]

RX_TRACE.csv is the logic bench's case model_lane run with +trace=FILE (word, step, ctle, h1, dl, h2 after each
ADAPT1, CAL2 and ADAPT2 word); train.py's trace comes from model/logic_lane.py's train_on on the same lane file.
Four panels (CTLE, h1, dLev, h2), both traces in each, the second calibration shaded. The footer names the run.
Exits non-zero on a missing or malformed trace.
"""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import logic_lane  # noqa: E402

CODES = (("ctle", "CTLE"), ("h1", "h1"), ("dl", "dLev"), ("h2", "h2"))


def read_rx(path):
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or any(k not in rows[0] for k in ("word", "step", "ctle", "h1", "dl", "h2")):
        raise ValueError("%s is not a model_lane trace" % path)
    out = {k: np.array([int(r[k]) for r in rows]) for k in ("word", "ctle", "h1", "dl", "h2")}
    out["step"] = [r["step"].strip() for r in rows]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lane")
    ap.add_argument("rx_trace")
    ap.add_argument("--command", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "doc", "plots", "logic_lane_tt.png"))
    a = ap.parse_args()
    rx = read_rx(a.rx_trace)
    r = logic_lane.train_on(a.lane)
    py = {k: np.array([getattr(t, k) for t in r.trace]) for k in ("word", "ctle", "h1", "dl", "h2")}
    cal = [w for w, s in zip(rx["word"], rx["step"]) if s == "cal2"]
    fig, axes = plt.subplots(4, 1, figsize=(7.5, 6.4), sharex=True)
    for ax, (k, name) in zip(axes, CODES):
        ax.plot(py["word"], py[k], lw=0.8, color="tab:blue", label="model/train.py")
        ax.plot(rx["word"], rx[k], lw=0.8, color="tab:red", alpha=0.8, label="rx_logic (Verilator)")
        if cal:
            ax.axvspan(min(cal), max(cal), color="0.82", lw=0, zorder=0)
        ax.set_ylabel(name)
        ax.grid(True, lw=0.3)
    axes[0].legend(loc="lower right", fontsize=8)
    axes[0].set_title("Training the model's tt lane: rx_logic against model/train.py (CAL2 shaded)", fontsize=10)
    axes[-1].set_xlabel("words from the first word of ADAPT1 (calibration words included)")
    fig.text(0.01, 0.005, "%s; %s" % (a.command, a.date), fontsize=6.5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(a.out, dpi=90)
    print("wrote %s" % a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
