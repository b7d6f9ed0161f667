#!/usr/bin/env python3
"""sa_steps: one slicer of one offset-bench draw, its trip at each trim code near the SAR's, after each previous decision, and under the clock."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import lane_sim as ls  # noqa: E402
import ngshared  # noqa: E402
import offset as OF  # noqa: E402

# The draw and slicer (bench/offset.py's order of draws; seed 0: nominal devices) and the trim codes.
SEED = int(os.environ.get("STEPS_SEED", "1002"))
SLICER = os.environ.get("STEPS_SLICER", "ep")
CODES = [int(c) for c in os.environ.get("STEPS_CODES", "0 -1 -2 -3 -4 -5").split()]
RES = 0.25e-3
CYCLES = (0, 1, 4, 16)       # clock cycles (8 GHz) before the counted decision
PRESET = 0.05                # V: a preset strobe's input, far past the trip, sets the latch's previous decision


def prog(vdd, wait_sar, code_p):
    """Single strobes at the logic's timing: each code stands wait_sar, then a bisection (strobes WAIT_BIS
    apart). Then at code_p: the bisection with the latch preset to 0 and to 1 before each strobe, and with
    1, 4, 16 cycles of the lane's clock before the counted one."""
    s = SLICER
    out = {}
    for code in CODES:
        srch = OF.Search(RES, 0.016, 0.25)
        first = True
        while (v := srch.next()) is not None:
            v = OF.vt_round(v)
            vals = yield OF.Test(OF.state_changes({s: (code, 0, v)}, vdd), wait_sar if first else OF.WAIT_BIS)
            first = False
            srch.tell(v, OF.decision(vals, s, vdd))
        out["trip_mv_c%d" % code] = srch.trip()
    for prev in (0, 1):
        srch = OF.Search(RES, 0.016, 0.25)
        while (v := srch.next()) is not None:
            v = OF.vt_round(v)
            yield OF.Test(OF.state_changes({s: (code_p, 0, PRESET if prev else -PRESET)}, vdd), OF.WAIT_BIS)
            vals = yield OF.Test(OF.state_changes({s: (code_p, 0, v)}, vdd), OF.WAIT_BIS)
            srch.tell(v, OF.decision(vals, s, vdd))
        out["trip_prev%d_mv" % prev] = srch.trip()
    for n in CYCLES[1:]:
        srch = OF.Search(RES, 0.016, 0.25)
        while (v := srch.next()) is not None:
            v = OF.vt_round(v)
            vals = yield OF.Test(OF.state_changes({s: (code_p, 0, v)}, vdd), OF.WAIT_BIS)
            for _ in range(n):        # the next strobe 125 ps after the last: the lane's clock
                vals = yield OF.Test({}, 125e-12 - OF.READ_AT - OF.GAP)
            srch.tell(v, OF.decision(vals, s, vdd))
        out["trip_cycles%d_mv" % n] = srch.trip()
    return out


def main():
    corner = ls.Corner()
    texts = OF.read_cells(corner)
    sub = OF.draw_subckts(texts, SEED if SEED else None)
    ng = ngshared.NgShared(OF.osdi_path(), os.path.join(corner.dir, "ngspice.log"))
    vdd = corner.vdd
    wait_sar = 2e-9 * OF.reg_default("cal_wait") - 1.5e-9
    (diff0, cm0), _ = OF.run_transient(ng, lambda: OF.path_circuit(corner, sub) + (OF.prog_read(),), vdd,
                                       "the path at code 0", 1e-9)
    code_p = CODES[len(CODES) // 2] if len(CODES) > 2 else CODES[0]
    print("sa_steps: corner %s, seed %s, slicer %s; input at the path's code-0 output %.2f mV, common mode %.4f V;"
          " codes %s; presets and cycles at code %d" % (corner.name, SEED or "nominal", SLICER, diff0 * 1e3, cm0,
                                                        CODES, code_p))
    out, _ = OF.run_transient(ng, lambda: OF.slicer_circuit(corner, texts, sub, [SLICER], cm0, diff0) +
                              (prog(vdd, wait_sar, code_p),), vdd, "sa_steps", 1e-5)
    for k, v in out.items():
        print("%s = %.3f" % (k, v * 1e3))
    steps = [abs(out["trip_mv_c%d" % b] - out["trip_mv_c%d" % a]) for a, b in zip(CODES, CODES[1:])]
    print("step_max_mv = %.3f" % (1e3 * max(steps)))
    print("hysteresis_mv = %.3f" % (1e3 * (out["trip_prev0_mv"] - out["trip_prev1_mv"])))
    print("cpu_s = %.0f" % OF.cpu_total())


if __name__ == "__main__":
    ls.run_main(main, "sa_steps", errors=(ngshared.NgError,))
