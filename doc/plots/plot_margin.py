"""Margin scan over the corners: the lane's four slicers (schematic) against the model, with and without the DFE.

    .venv/bin/python doc/plots/plot_margin.py SPEC_FOLDER --command "..." --date 2026-12-22 \
        [-o doc/plots/margin_corners.png]

SPEC_FOLDER is a sign-off run's spec folder (build/signoff/akitap/spec) holding lane/CORNER/command.log and
model/CORNER/command.log. Per corner: the transistor lane's margin at each speculative slicer (margin_even_p_mv
... margin_odd_m_mv), the model's margin over the same bits (model_margin_mv), the model's peak-distortion margin
at the adapted codes (model_pd_margin_mv) and with the DFE off at the adapted CTLE code (model_margin_dfe_off_mv) and the model's row margin_offset (5 mV on the
worse side of each threshold), against the 25 mV row. Exits non-zero on a missing figure.
"""
import argparse
import os
import re
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (Matplotlib's own dependency)

CORNERS = ("tt", "ss", "ss_rlow", "ff")
SLICERS = ("margin_even_p_mv", "margin_even_m_mv", "margin_odd_p_mv", "margin_odd_m_mv")


def figures(path):
    """The key = value lines of a command.log."""
    try:
        text = open(path).read()
    except OSError as e:
        raise SystemExit("plot_margin: %s" % e)
    return {k: float(v) for k, v in re.findall(r"^([a-z0-9_]+) = (-?[0-9.]+)$", text, re.M)}


def need(d, key, path):
    if key not in d:
        raise SystemExit("plot_margin: no %s in %s" % (key, path))
    return d[key]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spec")
    ap.add_argument("--command", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("-o", "--out", default="doc/plots/margin_corners.png")
    args = ap.parse_args()

    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    for i, c in enumerate(CORNERS):
        lp = os.path.join(args.spec, "lane", c, "command.log")
        mp = os.path.join(args.spec, "model", c, "command.log")
        lane, model = figures(lp), figures(mp)
        ax.scatter([i - 0.15] * 4, [need(lane, k, lp) for k in SLICERS], s=14, color="tab:blue",
                   label="lane, four slicers (schematic)" if i == 0 else None)
        ax.scatter([i + 0.05], [need(lane, "model_margin_mv", lp)], s=22, marker="D", color="tab:orange",
                   label="model, same bits and codes" if i == 0 else None)
        ax.scatter([i + 0.15], [need(lane, "model_pd_margin_mv", lp)], s=22, marker="^", color="black",
                   label="model, peak distortion, DFE on" if i == 0 else None)
        ax.scatter([i + 0.15], [need(lane, "model_margin_dfe_off_mv", lp)], s=22, marker="v", color="tab:gray",
                   label="model, peak distortion, DFE off" if i == 0 else None)
        ax.scatter([i + 0.25], [need(model, "margin_offset_mv", mp)], s=22, marker="s", color="tab:green",
                   label="model, margin_offset (5 mV off)" if i == 0 else None)
    ax.axhline(25, color="tab:red", lw=0.8, ls="--")
    ax.text(len(CORNERS) - 0.6, 25.8, "row 25 mV", fontsize=7, color="tab:red", ha="right")
    ax.set_ylim(20, 82)
    ax.set_xticks(range(len(CORNERS)))
    ax.set_xticklabels(CORNERS)
    ax.set_ylabel("sampling margin (mV)")
    ax.set_title("Sampling margin by corner, 16 Gb/s", fontsize=9)
    ax.legend(fontsize=6.5, loc="upper right", ncol=2)
    foot = textwrap.fill("run: %s (lane and model benches, %s)" % (args.command, args.date), 110)
    fig.text(0.01, 0.01, foot, fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(args.out)
    Image.open(args.out).convert("RGB").quantize(colors=48).save(args.out, optimize=True)   # a small PNG
    print("plot_margin: wrote %s" % args.out)


if __name__ == "__main__":
    main()
