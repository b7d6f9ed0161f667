"""Channel bench, after the deck: the trace's transient pulse against the inverse FFT of its S21.

The deck (bench/channel.sp) leaves in its run folder
  s21.dat   : frequency, Re S21, Im S21 on a linear grid from 0 Hz (S21 = 2*Vout/Vsource, differential);
  pulse.dat : time, source (Thevenin, differential) and far-end (differential) voltages of the one-bit pulse.
The far end predicted from the ac analysis is
  vout(t) = IFFT[ S21(f)/2 * FFT[vsource](f) ]
on the ac grid's period 1/df. The figure is the worst sample of |transient - IFFT| over the whole transient
window, as a share of the transient pulse's peak, x100 (the specification, "Channel": at most 5).
It also prints the pulse peak, the peak's delay from the source pulse's centre (mid-point of its 50 %
crossings), and the cursors h-1, h1, h2, h3 (mV, one UI apart around the peak; the UI is the source pulse's
width at 50 %).

Run folder: the first argument, else $SIGNOFF_DIR. Exits non-zero, saying why, if a file is missing, empty or
unparsable, or the data cannot support the comparison.
"""
import os
import sys

import numpy as np

DT = 0.25e-12  # resampling step for the FFT (s): 4 THz sampling, far above the 100 GHz ac grid


class PostError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file (one scale, vector names on the first line), as float arrays."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: missing")
    if os.path.getsize(path) == 0:
        raise PostError(f"{path}: empty")
    with open(path) as fh:
        header = fh.readline().split()
        if header != names:
            raise PostError(f"{path}: header {header}, expected {names}")
        rows = []
        for n, line in enumerate(fh, start=2):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != len(names):
                raise PostError(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise PostError(f"{path}:{n}: not numbers: {line.strip()!r}")
    if len(rows) < 16:
        raise PostError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite values")
    return data.T


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation), rising and falling."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    return [t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) for i in idx]


def load_run(folder):
    f, s_re, s_im = read_table(os.path.join(folder, "s21.dat"), ["frequency", "s21_re", "s21_im"])
    t, vin, vout = read_table(os.path.join(folder, "pulse.dat"), ["time", "vin_d", "vout_d"])
    return dict(f=f, s21=s_re + 1j * s_im, t=t, vin=vin, vout=vout)


def analyse(run):
    f, s21, t, vin, vout = run["f"], run["s21"], run["t"], run["vin"], run["vout"]
    # The ac grid: linear, from 0 Hz.
    if f[0] != 0.0:
        raise PostError(f"s21.dat: grid starts at {f[0]} Hz, not 0")
    df = f[1] - f[0]
    if df <= 0 or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise PostError("s21.dat: frequency grid is not uniform")
    if abs(s21[-1]) > 1e-3:
        raise PostError(f"s21.dat: |S21| = {abs(s21[-1]):.2e} at the grid's top {f[-1]/1e9:.1f} GHz; "
                        "the grid must reach where S21 is below -60 dB")
    # The transient: increasing time; the source pulse ends inside it.
    if np.any(np.diff(t) <= 0):
        raise PostError("pulse.dat: time does not increase")
    vmax = np.max(vin)
    if vmax <= 0:
        raise PostError("pulse.dat: the source pulse has no positive peak")
    cr = crossings(t, vin, 0.5 * vmax)
    if len(cr) != 2:
        raise PostError(f"pulse.dat: the source crosses its 50 % level {len(cr)} times, expected 2")
    ui = cr[1] - cr[0]
    t_src = 0.5 * (cr[0] + cr[1])
    if abs(vin[-1]) > 1e-9 * vmax:
        raise PostError("pulse.dat: the source has not returned to 0 by the end of the transient")

    # Inverse FFT of S21/2 times the source spectrum, on the ac grid's period.
    period = 1.0 / df
    n = int(round(period / DT))
    if abs(n * DT - period) > 1e-6 * period or n % 2:
        raise PostError(f"ac step {df:g} Hz does not fit the {DT:g} s resampling grid")
    if t[-1] > 0.5 * period:
        raise PostError("the transient is longer than half the ac grid's period")
    tg = np.arange(n) * DT
    vin_g = np.interp(tg, t, vin, right=0.0)
    spec = np.fft.rfft(vin_g)
    fg = np.fft.rfftfreq(n, DT)
    h = np.zeros(fg.size, dtype=complex)
    m = min(f.size, fg.size)
    if np.max(np.abs(fg[:m] - f[:m])) > 1e-6 * df:
        raise PostError("the FFT grid does not match the ac grid")
    h[:m] = s21[:m] / 2.0
    y = np.fft.irfft(spec * h, n)
    ifft_at_t = np.interp(t, tg, y)

    # Worst sample over the whole transient window, as a share of the transient's peak.
    err = np.abs(vout - ifft_at_t)
    k = int(np.argmax(err))
    peak = float(np.max(vout))
    if peak <= 0:
        raise PostError("pulse.dat: the far-end pulse has no positive peak")

    # Peak time and cursors from the transient, resampled on the fine grid.
    tu = np.arange(0.0, t[-1], DT)
    vu = np.interp(tu, t, vout)
    tp = tu[int(np.argmax(vu))]
    if tp - ui < 0 or tp + 20 * ui > t[-1]:
        raise PostError("pulse.dat: the transient does not reach from one UI before the peak to 20 UI after it")
    cur = {c: float(np.interp(tp + c * ui, t, vout)) for c in (-1, 1, 2, 3)}
    return dict(pct=100.0 * err[k] / peak, worst_t=t[k], peak=peak, delay=tp - t_src, tp=tp, ui=ui,
                cursors=cur, ifft_t=tg, ifft_v=y, ifft_at_t=ifft_at_t, df=df, n=n)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: no run folder (argument or $SIGNOFF_DIR)")
        return 1
    try:
        r = analyse(load_run(folder))
    except PostError as e:
        print(f"channel_post: {e}")
        return 1
    print(f"channel_post: IFFT on {r['n']} points, period {1e9/r['df']:.0f} ns; UI {r['ui']*1e12:.2f} ps; "
          f"worst difference at t {r['worst_t']*1e12:.1f} ps")
    print(f"pulse_error_pct = {r['pct']:.4f}")
    print(f"pulse_peak_mv = {r['peak']*1e3:.3f}")
    print(f"pulse_delay_ps = {r['delay']*1e12:.2f}")
    print(f"hm1_mv = {r['cursors'][-1]*1e3:.3f}")
    print(f"h1_mv = {r['cursors'][1]*1e3:.3f}")
    print(f"h2_mv = {r['cursors'][2]*1e3:.3f}")
    print(f"h3_mv = {r['cursors'][3]*1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
