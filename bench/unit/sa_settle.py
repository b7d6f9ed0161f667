#!/usr/bin/env python3
"""sa_settle: one slicer (nominal) with its threshold DAC, its trip a while after the trim's largest steps, against the same trip settled (DR15)."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402
import offset as OF  # noqa: E402

# The SAR's first two trim steps on one side: 0 -> +16 (bit 4 on: the most gate charge shared with cmt) and
# +16 -> +8 (bit 4 off, bit 3 on). Each bisection step starts from the step's first code held RECOVER, then the
# second code (and the test source) for WAIT before the strobe; a wait of SETTLED stands for the settled trip.
STEPS = [(0, 16), (16, 8)]
WAITS_NS = [0.5, 1.0, 2.0, 4.0, 8.0, None, 200.0]     # None: the logic's (cal_wait words less 1.5 ns)
RECOVER = 40e-9
RES = 0.1e-3


def prog(vdd, waits):
    s = "er"
    out = {}
    for a, b in STEPS:
        for w in waits:
            srch = OF.Search(RES, 0.064, 0.25)
            while (v := srch.next()) is not None:
                v = OF.vt_round(v)
                yield OF.Test(OF.state_changes({s: (a, 0, v)}, vdd), RECOVER, strobe=False)
                vals = yield OF.Test(OF.state_changes({s: (b, 0, v)}, vdd), w)
                srch.tell(v, OF.decision(vals, s, vdd))
            out[(a, b, w)] = srch.trip()
    return out


def main():
    corner = ls.Corner()
    texts = OF.read_cells(corner)
    sub = OF.draw_subckts(texts, None)
    ng = ngshared.NgShared(OF.osdi_path(), os.path.join(corner.dir, "ngspice.log"))
    vdd = corner.vdd
    wait_sar = 2e-9 * OF.reg_default("cal_wait") - 1.5e-9
    waits = [wait_sar if w is None else w * 1e-9 for w in WAITS_NS]
    (diff0, cm0), _ = OF.run_transient(ng, lambda: OF.path_circuit(corner, sub) + (OF.prog_read(),), vdd,
                                       "the path at code 0", 1e-9)
    print("sa_settle: corner %s, nominal; the logic's wait %.1f ns; steps %s" % (corner.name, wait_sar * 1e9, STEPS))
    out, _ = OF.run_transient(ng, lambda: OF.slicer_circuit(corner, texts, sub, ["er"], cm0, diff0) +
                              (prog(vdd, waits),), vdd, "sa_settle", 1e-4)
    worst_sar = 0.0
    for a, b in STEPS:
        ref = out[(a, b, waits[-1])]
        tag = "%d_%d" % (a, b)
        print("trip_%s_settled_mv = %.3f" % (tag, ref * 1e3))
        for w in waits[:-1]:
            err = (out[(a, b, w)] - ref) * 1e3
            name = "sar" if w == wait_sar else "%gns" % (w * 1e9)
            print("short_%s_%s_mv = %.3f" % (tag, name.replace(".", "p"), err))
            if w == wait_sar:
                worst_sar = max(worst_sar, abs(err))
    print("settle_sar_mv = %.3f" % worst_sar)
    print("cpu_s = %.0f" % OF.cpu_total())


if __name__ == "__main__":
    ls.run_main(main, "sa_settle", errors=(ngshared.NgError,))
