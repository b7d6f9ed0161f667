"""Eye of a lane run at the summer output (the slicers' differential input), folded on the sampling clocks.

    .venv/bin/python doc/plots/plot_eye.py RUN_FOLDER --command "..." [-o doc/plots/eye_tt.png]

RUN_FOLDER is a lane run folder (lane.raw, lane.sp and command.log, left by bench/lane.py), for example
build/signoff/akitap/spec/lane/tt. Each trace is the summer's differential output over two UI, centred on
one sampling instant: a buffered sampling clock's rising mid-swing plus (aperture - clock buffer) of the
run's own aperture measurement, as bench/lane.py reads its margins. Only the run's checked bits are drawn
(the bench's J_TRAIN and N_CHECK). The thresholds +h1 and -h1 are the run's. The footer names the run.
"""
import argparse
import datetime
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (Matplotlib's own dependency)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "bench"))
import lane  # noqa: E402
import lane_recover as lr  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder")
    ap.add_argument("--command", required=True, help="the command that made the run (for the footer)")
    ap.add_argument("-o", "--out", default="doc/plots/eye_tt.png")
    args = ap.parse_args()

    log = open(os.path.join(args.folder, "command.log")).read()
    m = re.search(r"lane: aperture ([0-9.]+) ps, its clock buffer ([0-9.]+) ps \(bench/aperture.sp at (\S+)\)",
                  log)
    op = re.search(r"h1 (-?[0-9.]+) mV, dLev", log)
    if not m or not op:
        raise SystemExit("plot_eye: %s/command.log does not name the aperture or h1" % args.folder)
    delay = (float(m.group(1)) - float(m.group(2))) * 1e-12
    corner, h1 = m.group(3), float(op.group(1))
    data, complete = lr.read_raw(os.path.join(args.folder, "lane.raw"))
    if not complete:
        raise SystemExit("plot_eye: lane.raw is incomplete")
    t = data["time"]
    v = (data["v(xlane.sp)"] - data["v(xlane.sn)"]) * 1e3
    vdd = float(np.median(data["v(vdd)"]))
    gbps = float(re.search(r"([0-9.]+) Gb/s", open(os.path.join(args.folder, "lane.sp")).readline()).group(1))
    ui = 1e-9 / gbps

    instants = np.sort(np.concatenate([lr.crossings(t, data["v(xlane.cke)"], vdd / 2, True),
                                       lr.crossings(t, data["v(xlane.cko)"], vdd / 2, True)])) + delay
    # the checked bits: the last N_CHECK + the deserialiser's latency worth of sampling instants
    instants = instants[(instants > t[-1] - (lane.N_CHECK + lane.LATENCY_UI) * ui) &
                        (instants < t[-1] - lane.LATENCY_UI * ui)]
    if len(instants) < 100:
        raise SystemExit("plot_eye: only %d sampling instants in the checked window" % len(instants))
    grid = np.linspace(-ui, ui, 161)
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    for ts in instants:
        ax.plot(grid * 1e12, np.interp(ts + grid, t, v), color="tab:blue", lw=0.4, alpha=0.25)
    ax.axvline(0, color="k", lw=0.8, ls=":")
    for th in (h1, -h1):
        ax.axhline(th, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("summer output, differential (mV)")
    ax.set_title("Lane eye at the slicers' input, %s, %g Gb/s, %d bits" % (corner, gbps, len(instants)),
                 fontsize=9)
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(args.folder, "lane.raw")))
    fig.text(0.01, 0.01, "run: %s\n(corner %s, %s); dashed: thresholds +-h1" % (
        args.command, corner, stamp.strftime("%Y-%m-%d %H:%M")), fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(args.out)
    Image.open(args.out).convert("RGB").quantize(colors=48).save(args.out, optimize=True)  # a small PNG
    print("plot_eye: wrote %s from %d sampling instants" % (args.out, len(instants)))


if __name__ == "__main__":
    main()
