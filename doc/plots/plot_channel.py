"""Plot of a channel run: insertion loss of the trace and its pulse response (transient and inverse FFT of S21).

    .venv/bin/python doc/plots/plot_channel.py RUN_FOLDER [-o doc/plots/channel_loss.png] [--command "..."]

RUN_FOLDER is a channel run folder (s21.dat, pulse.dat and signoff's run.sp), e.g.
build/signoff/akitap.sim.channel/spec/channel/tt. The footer names the run: the command (read from the folder's
place under build/signoff, or given with --command), the corner (from run.sp's first line) and the date of its
data files. The comparison is bench/channel_post.py's own.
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

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "bench"))
import channel_post  # noqa: E402

LOSS_MIN, LOSS_MAX, F_LOSS = 16.0, 16.5, 8e9   # the specification, "Channel"


def run_identity(folder, command):
    """(command, corner, date) of the run that left the folder."""
    runsp = os.path.join(folder, "run.sp")
    if not os.path.isfile(runsp):
        raise SystemExit(f"plot_channel: {runsp}: missing (not a signoff run folder)")
    with open(runsp) as fh:
        m = re.match(r"\*\s*run at (\S+?),", fh.readline())
    if not m:
        raise SystemExit(f"plot_channel: {runsp}: first line does not name the corner")
    corner = m.group(1)
    if command is None:
        parts = os.path.abspath(folder).split(os.sep)
        if len(parts) < 6 or parts[-3] != "spec" or parts[-5] != "signoff":
            raise SystemExit("plot_channel: the folder is not build/signoff/NAME/spec/BENCH/CORNER; give --command")
        name, bench = parts[-4], parts[-2]
        if name.endswith(".sim." + bench):
            command = f"signoff sim signoff/{name[:-len('.sim.' + bench)]}.toml {bench} --corner {corner}"
        else:
            command = f"signoff run signoff/{name}.toml"
    stamp = os.path.getmtime(os.path.join(folder, "pulse.dat"))
    date = datetime.datetime.fromtimestamp(stamp).strftime("%Y-%m-%d %H:%M")
    return command, corner, date


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("-o", "--out", default="doc/plots/channel_loss.png")
    ap.add_argument("--command", help="the command that made the run, if the folder does not say")
    a = ap.parse_args()
    command, corner, date = run_identity(a.folder, a.command)
    try:
        run = channel_post.load_run(a.folder)
        r = channel_post.analyse(run)
    except channel_post.PostError as e:
        raise SystemExit(f"plot_channel: {e}")

    f, s21 = run["f"], run["s21"]
    il = -20 * np.log10(np.abs(s21))
    band = f <= 20e9
    loss8 = float(np.interp(F_LOSS, f, il))

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    ax1.plot(f[band] / 1e9, il[band], color="C0", lw=1.2, label="trace, 50 ohm a leg")
    ax1.axhspan(LOSS_MIN, LOSS_MAX, color="C2", alpha=0.25, label="16.0-16.5 dB at 8 GHz")
    ax1.plot([F_LOSS / 1e9], [loss8], "o", color="C3", ms=5, label=f"{loss8:.2f} dB at 8 GHz")
    ax1.axvline(F_LOSS / 1e9, color="C3", lw=0.6, ls=":")
    ax1.set_xlim(0, 20)
    ax1.set_ylim(0, max(30, float(il[band].max()) + 2))
    ax1.invert_yaxis()
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("insertion loss (dB)")
    ax1.set_title("Differential insertion loss", fontsize=10)
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7, loc="lower left")

    t, vout = run["t"], run["vout"]
    ui, tp = r["ui"], r["tp"]
    tmax = tp + 12 * ui
    keep = t <= tmax
    ax2.plot(t[keep] * 1e9, vout[keep] * 1e3, color="C0", lw=1.6, label="transient")
    ax2.plot(t[keep] * 1e9, r["ifft_at_t"][keep] * 1e3, color="C1", lw=0.9, ls="--", label="IFFT of S21")
    ax2.plot(t[keep] * 1e9, run["vin"][keep] / 2 * 1e3, color="0.6", lw=0.8, label="source / 2")
    ks = np.arange(-1, 12)
    ax2.plot((tp + ks * ui) * 1e9, np.interp(tp + ks * ui, t, vout) * 1e3, "k.", ms=4, label="cursors, 1 UI")
    c = r["cursors"]
    ax2.set_title(f"Pulse response: worst |transient - IFFT| {r['pct']:.2f} % of peak", fontsize=10)
    ax2.text(0.98, 0.45, f"peak {r['peak']*1e3:.0f} mV, {r['delay']*1e12:.0f} ps after the source\n"
             f"h-1 {c[-1]*1e3:.0f}, h1 {c[1]*1e3:.0f}, h2 {c[2]*1e3:.0f}, h3 {c[3]*1e3:.0f} mV",
             transform=ax2.transAxes, ha="right", fontsize=7)
    ax2.set_xlabel("time (ns)")
    ax2.set_ylabel("differential (mV)")
    ax2.set_xlim(0, tmax * 1e9)
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=7, loc="upper right")

    fig.text(0.01, 0.01, f"run: {command} | corner {corner} | {date} | {os.path.relpath(a.folder)}",
             fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    fig.savefig(a.out)
    size = os.path.getsize(a.out)
    print(f"plot_channel: wrote {a.out} ({size} bytes)")
    if size > 60000:
        print("plot_channel: larger than 60 kB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
