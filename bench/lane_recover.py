"""Bit recovery for the lane bench: from the demultiplexers' words to time-stamped bits.

Word timing (the header of spice/demux4.sp, "Word timing", and spice/div4.sp). div4 counts on the FALLING
edges of its retime clock ck, so ck2g falls a short delay after a falling ck edge F; demux4 shifts on the
RISING edges of ck and loads its word on ck2g's falling edge. The word loaded at the ck2g fall made by F
holds the bits shifted at the rising edges

    q3: F - 0.5 T,  q2: F - 1.5 T,  q1: F - 2.5 T,  q0: F - 3.5 T          (T = one ck period = 2 UI)

and the logic reads it at the next ck2g rising edge. The retime edge is 1.5 UI after the bit's sample
(even: ck270 after ck0; odd: ck90 after ck180), so q_i was taken by the slicer clock edge
F - (3.5 - i) T - 1.5 UI. The recovery takes F from the bench's ideal retime clock (the latest falling
edge before the measured ck2g fall, checked to be one consistent delay for every word), so every bit gets
the ideal clock edge that sampled it; the slicer's effective sampling instant is that edge plus the
measured aperture delay.
"""

import math

import numpy as np

Q3_SHIFT_T = -0.5      # q3's shift edge, in ck periods, relative to the falling ck edge F that made ck2g fall
RETIME_UI = 1.5        # retime edge after the sample, in UI
LEVEL_MARGIN = 0.25    # a word bit read closer than this share of vdd to vdd/2 is not a valid level


class RecoveryError(Exception):
    """The waveforms cannot be read as words: a figure built on them would be made up."""


def read_raw(path):
    """Read an ngspice binary raw file of real data. Returns ({vector name, lower case: array}, complete),
    complete False when the file holds fewer points than its header announces."""
    with open(path, "rb") as f:
        data = f.read()
    names, npts, nvars, pos = [], None, None, 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RecoveryError("raw file %s has no data section" % path)
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise RecoveryError("raw file %s holds complex data" % path)
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode("latin-1").split()[1].lower())
                pos = end + 1
        elif key == "binary":
            break
        elif key == "values":
            raise RecoveryError("raw file %s is ascii; the bench writes binary" % path)
    if nvars is None or npts is None or len(names) != nvars:
        raise RecoveryError("raw file %s has no readable header" % path)
    have = (len(data) - pos) // (nvars * 8)
    n = min(have, npts)
    arr = np.frombuffer(data[pos:pos + n * nvars * 8], dtype="<f8").reshape(n, nvars)
    return {name: arr[:, k].copy() for k, name in enumerate(names)}, n == npts


def crossings(t, v, level, rising):
    """Times at which v crosses level upward (rising) or downward, by linear interpolation."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def recover_phase(t, q, ck2g, vdd, ck_fall0, tck, ui):
    """Recover one demultiplexer's bits.

    t, q (four arrays q0..q3), ck2g: the saved waveforms; vdd the supply; ck_fall0 one ideal falling
    mid-swing edge of this demux's retime clock at the bench, tck its period, ui the bit time.
    Returns (bits, delay): bits a list of (edge, bit, valid) where edge is the ideal slicer clock edge that
    sampled the bit and valid is False for a level read too close to vdd/2; delay the median time from the
    ideal falling retime edge to the ck2g fall (for the log)."""
    half = 0.5 * vdd
    rises = crossings(t, ck2g, half, True)
    falls = crossings(t, ck2g, half, False)
    out, delays = [], []
    for tr in rises:
        prior = falls[falls < tr]
        if prior.size == 0:
            continue                                  # no word loaded yet
        tf = prior[-1]
        if tr - tf > 4 * tck:
            raise RecoveryError("ck2g rising at %.1f ps has no fall within a word" % (tr * 1e12))
        f_edge = ck_fall0 + math.floor((tf - ck_fall0) / tck) * tck
        delays.append(tf - f_edge)
        for i in range(4):
            level = float(np.interp(tr, t, q[i]))
            shift = f_edge + (Q3_SHIFT_T - (3 - i)) * tck
            out.append((shift - RETIME_UI * ui, int(level > half), abs(level - half) >= LEVEL_MARGIN * vdd))
    if delays:
        d = np.array(delays)
        if d.max() - d.min() > 0.25 * tck or d.min() < 0.02 * tck or d.max() > 0.98 * tck:
            raise RecoveryError("ck2g falls at no consistent delay after the retime clock's falling edge "
                                "(%.1f..%.1f ps): the word alignment is ambiguous"
                                % (d.min() * 1e12, d.max() * 1e12))
    return out, (float(np.median(delays)) if delays else float("nan"))


def interleave(even, odd, ui, t_from):
    """Merge even and odd bits by sample edge, from t_from on; consecutive bits must be one UI apart and on
    alternate phases. Returns a list of (edge, bit, valid, phase) with phase 0 even, 1 odd."""
    merged = sorted([(e, b, ok, 0) for e, b, ok in even if e >= t_from] +
                    [(e, b, ok, 1) for e, b, ok in odd if e >= t_from])
    if not merged:
        raise RecoveryError("no bits recovered after %.1f ps" % (t_from * 1e12))
    for a, b in zip(merged, merged[1:]):
        if abs((b[0] - a[0]) - ui) > 0.1 * ui or a[3] == b[3]:
            raise RecoveryError("recovered bits at %.2f ps (%s) and %.2f ps (%s) are not one UI apart on "
                                "alternate phases" % (a[0] * 1e12, "eo"[a[3]], b[0] * 1e12, "eo"[b[3]]))
    return merged


def sent_index(edges, first_edge, ui):
    """The driver's bit index of each sample edge: bit j is sampled by the edge first_edge + j UI.
    Raises if an edge is off that grid."""
    x = (np.asarray(edges) - first_edge) / ui
    j = np.rint(x).astype(int)
    if np.any(np.abs(x - j) > 0.05):
        raise RecoveryError("sample edges are off the driver's bit grid by up to %.2f UI"
                            % float(np.max(np.abs(x - j))))
    return j


def compare_to_sent(bits, index, sent):
    """Count the recovered bits that differ from the driver's bit at their index. A wrong time stamp, an
    even/odd swap or a word shifted by an edge shows up here even when the stream is a clean PRBS7."""
    wrong = 0
    for b, j in zip(bits, index):
        if j < 0 or j >= len(sent):
            raise RecoveryError("bit index %d outside the driven sequence" % j)
        wrong += int(b != sent[j])
    return wrong


def slicer_margins(merged, k0, k1, index, sent, vdiff_at, thr):
    """Sampling margin of the four speculative slicers over the bits merged[k0:k1].

    merged: (edge, bit, valid, phase) by time; index: the driver's bit index of each; sent: the driver's
    bits; vdiff_at(k): the slicers' differential input at bit k's sampling instant; thr: each slicer's
    threshold {even_p, even_m, odd_p, odd_m} (V). The decision of bit k was made by the +h1 slicer of its phase when the
    decided previous bit was 1 (the mux selected it), else by the -h1 one. A bit's margin is its input's
    distance to that threshold, signed by the driver's bit; a wrong decision (a recovered bit unlike the
    driver's) is negative whichever side the input was on. Returns {slicer: least margin}, slicers named
    even_p, even_m, odd_p, odd_m; a slicer that made no decision is absent."""
    worst = {}
    for k in range(k0, k1):
        if k < 1:
            raise RecoveryError("bit %d has no previous bit to select its slicer" % k)
        _, bit, _, phase = merged[k]
        prev = merged[k - 1][1]
        slicer = ("even" if phase == 0 else "odd") + ("_p" if prev else "_m")
        th = thr[slicer]
        v = vdiff_at(k)
        s = sent[index[k]]
        m = ((v - th) if s else (th - v)) if bit == s else -abs(v - th)
        worst[slicer] = min(worst.get(slicer, m), m)
    return worst
