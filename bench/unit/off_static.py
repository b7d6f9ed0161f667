#!/usr/bin/env python3
"""off_static: the offset bench's static logic at one draw, drawn against nominal and full against the bench's reduced form."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402
import offset as OF  # noqa: E402

# The draw (bench/offset.py's order of draws), the trim codes for the decode and the threshold codes for the DACs.
SEED = int(os.environ.get("STATIC_SEED", "1010"))
TRIMS = [0, 21, -10, 31, -31]
CODES = [-127, -64, -1, 0, 1, 37, 64, 127]
# Pass marks: the decode's outputs at their rails, and the reduced DAC against the full one, far under what the
# draws move (a threshold LSB is about 2.4 mV; the bench's bisections resolve 0.5 mV, twenty times the DAC's mark).
DECODE_LIMIT_UV = 10.0
TDAC_LIMIT_UV = 25.0
VIN = 0.5                # the strongarm's inputs and threshold pair in the decode's operating point (clock low)


def decode_deck(corner, subs, slicers, trims):
    """Each slicer's full strongarm (every transistor, its draws or none) at each trim code, clock low: the decode's
    outputs b<k>p/b<k>n saved."""
    vdd = corner.vdd
    d = ["off_static: the trim's decode, drawn and nominal", '.include "%s"' % corner.header]
    for tag, sub in subs.items():
        for s in slicers:
            d.append(sub["strongarm_" + s].replace(".subckt strongarm_%s " % s, ".subckt strongarm_%s_%s " % (s, tag), 1))
    d += ["Vdd vdd 0 %.6g" % vdd, "Vin in 0 %.6g" % VIN, "Vhi hi 0 %.6g" % vdd]
    for tag in subs:
        for s in slicers:
            for c in trims:
                bits = ["hi" if (abs(c) >> k) & 1 else "0" for k in range(5)] + ["hi" if c < 0 else "0"]
                x = "x%s_%s_%d" % (tag, s, c + 32)
                d.append("X%s in in in in %s 0 op_%s on_%s vdd 0 strongarm_%s_%s"
                         % (x, " ".join(bits), x, x, s, tag))
    return "\n".join(d + [".end"]) + "\n"


def tdac_deck(corner, sub, red, slicers):
    """Each slicer's tdac full (its drawn inverters) and reduced (the bench's levels behind the drivers'
    on-conductances), each loaded by the strongarm's cmt divider, at each code."""
    vdd = corner.vdd
    d = ["off_static: the threshold DACs, full and reduced", '.include "%s"' % corner.header]
    for s in slicers:
        d += [sub["tdac_" + s], red[s].tdac_text.replace(".subckt tdac_%s " % s, ".subckt tdac_%s_red " % s, 1)]
    d += ["Vdd vdd 0 %.6g" % vdd, "Vhi hi 0 %.6g" % vdd]
    for s in slicers:
        for c in CODES:
            x = "%s_%d" % (s, c + 128)
            bits = ["hi" if ((c & 0xFF) >> k) & 1 else "0" for k in range(8)]
            d += ["Xf%s %s fp%s fn%s vdd 0 tdac_%s" % (x, " ".join(bits), x, x, s),
                  "Rcf%s fp%s fn%s {100k*rscale}    $ the strongarm's cmt divider" % (x, x, x)]
            dc = {"vb%d_%s" % (k, s): vdd if ((c & 0xFF) >> k) & 1 else 0.0 for k in range(8)}
            dc.update({"vt%d_%s" % (k, s): 0.0 for k in range(6)})
            lv = red[s].sources(dc)
            ports = {"thp": "rp" + x, "thn": "rn" + x, "vdd": "vdd", "vss": "0"}
            for n in red[s].tdac.outputs:
                ports["l_" + n] = "lv%s_%s" % (n, x)
                d.append("Vl%s_%s lv%s_%s 0 %.9g" % (n, x, n, x, lv["vbl%s_%s" % (n, s)]))
            d += ["Xr%s %s tdac_%s_red" % (x, " ".join(ports[p] for p in red[s].tdac_ports), s),
                  "Rcr%s rp%s rn%s {100k*rscale}" % (x, x, x)]
    return "\n".join(d + [".end"]) + "\n"


def op(ng, text, what):
    ng.load(text)
    ng.command("op")
    ng.check(what)


def main():
    corner = ls.Corner()
    vdd = corner.vdd
    texts = OF.read_cells(corner)
    subs = {"d": OF.draw_subckts(texts, SEED), "n": OF.draw_subckts(texts, None)}
    ng = ngshared.NgShared(OF.osdi_path(), os.path.join(corner.dir, "ngspice.log"))
    sl = OF.SLICERS
    print("off_static: corner %s, seed %d (drawn) against nominal devices; slicers %s; trims %s; threshold codes %s"
          % (corner.name, SEED, " ".join(sl), TRIMS, CODES))

    # the decode: every output at its rail, drawn or not, and at the switch-level value the bench drives (one
    # operating point a strongarm and code)
    rail_dev, draw_dev, n_out = 0.0, 0.0, 0
    for s in sl:
        st = OF.reduce_strongarm(subs["d"]["strongarm_" + s])
        for c in TRIMS:
            bits = {"t%d" % k: (abs(c) >> k) & 1 for k in range(5)}
            bits["t5"] = 1 if c < 0 else 0
            want = st.levels(bits)
            v = {}
            for tag in subs:
                op(ng, decode_deck(corner, {tag: subs[tag]}, [s], [c]), "the decode's operating point")
                v[tag] = {node: ng.vector("xx%s_%s_%d.%s" % (tag, s, c + 32, node))[0] for node in want}
            for node, lvl in want.items():
                rail_dev = max(rail_dev, abs(v["d"][node] - vdd * lvl), abs(v["n"][node] - vdd * lvl))
                draw_dev = max(draw_dev, abs(v["d"][node] - v["n"][node]))
                n_out += 1
    print("decode: %d outputs (5 slicers x %d codes x %d), drawn and nominal" % (n_out, len(TRIMS), len(want)))
    print("decode_rail_uv = %.4f" % (rail_dev * 1e6))
    print("decode_draw_uv = %.4f" % (draw_dev * 1e6))

    # the threshold DACs: full (drawn inverters) against reduced (levels behind the drawn drivers' conductances)
    res = {}
    for tag in ("d", "n"):
        OF.reduce_slicers(ng, corner, subs[tag], sl)
        red = {s: subs[tag]["reduced_" + s] for s in sl}
        op(ng, tdac_deck(corner, subs[tag], red, sl), "the threshold DACs' operating point")
        for s in sl:
            for c in CODES:
                x = "%s_%d" % (s, c + 128)
                fp, fn = ng.vector("fp" + x)[0], ng.vector("fn" + x)[0]
                rp, rn = ng.vector("rp" + x)[0], ng.vector("rn" + x)[0]
                res[(tag, s, c)] = (fp - fn, (fp + fn) / 2, rp - rn, (rp + rn) / 2)
    err_diff = max(abs(v[0] - v[2]) for v in res.values())
    err_cm = max(abs(v[1] - v[3]) for v in res.values())
    draw_full = max(abs(res[("d", s, c)][0] - res[("n", s, c)][0]) for s in sl for c in CODES)
    draw_red = max(abs(res[("d", s, c)][2] - res[("n", s, c)][2]) for s in sl for c in CODES)
    # the draws' own share of thp - thn: drawn less nominal, full against reduced
    draw_err = max(abs((res[("d", s, c)][0] - res[("n", s, c)][0]) - (res[("d", s, c)][2] - res[("n", s, c)][2]))
                   for s in sl for c in CODES)
    lsb = (res[("n", "er", 127)][0] - res[("n", "er", -127)][0]) / 254
    print("tdac: %d operating points a form (5 slicers x %d codes), full and reduced, drawn and nominal; LSB %.4f mV"
          % (len(sl) * len(CODES), len(CODES), lsb * 1e3))
    print("tdac_diff_err_uv = %.4f" % (err_diff * 1e6))
    print("tdac_cm_err_uv = %.4f" % (err_cm * 1e6))
    print("tdac_draw_full_uv = %.4f" % (draw_full * 1e6))
    print("tdac_draw_reduced_uv = %.4f" % (draw_red * 1e6))
    print("tdac_draw_err_uv = %.4f" % (draw_err * 1e6))
    print("cpu_s = %.1f" % OF.cpu_total())
    bad = []
    if rail_dev * 1e6 > DECODE_LIMIT_UV:
        bad.append("a decode output %.2f uV off its rail" % (rail_dev * 1e6))
    if err_diff * 1e6 > TDAC_LIMIT_UV or err_cm * 1e6 > TDAC_LIMIT_UV:
        bad.append("the reduced threshold DAC %.2f / %.2f uV off the full one" % (err_diff * 1e6, err_cm * 1e6))
    if bad:
        raise ls.BenchError("; ".join(bad))


if __name__ == "__main__":
    ls.run_main(main, "off_static", errors=(ngshared.NgError,))
