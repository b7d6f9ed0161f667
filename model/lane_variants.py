"""Lane files of the small-cursor lanes (DR25; signoff/pending, adapt-lockup): the model's pulses behind one more
real pole, for model/train.py's tests and the logic bench.

    .venv/bin/python -m model.lane_variants RUN_DIR OUT [F_POLE_HZ]

RUN_DIR is a model bench's run folder at one corner (bench/model.py's $SIGNOFF_DIR: ac_cNN.txt, ac_lo_cNN.txt
and lane.lane). The pulses are rebuilt from its ac files as model/measure.py builds them (pulse_from_ac), with
each H_c(f) behind one more real pole at F_POLE_HZ (2.2 GHz unless given), DC gain 1:

    H'_c(f) = H_c(f) / (1 + j f / F_POLE)        (H'_c(0) = H_c(0): the f_lo point stands for DC)

The h2 tap's V a code, the threshold LSB, the trim's and the path DAC's tables come from RUN_DIR/lane.lane
(model/logic_lane.py's read_lane). The phase is the centre of the widest ideal-DFE eye over the codes
(model/lane_model.py's first_phase, the model bench's first phase). The file (model/logic_lane.py's write_lane)
holds no expect lines: no code is held against it, only what loss of signal does on it.
"""

import datetime
import os
import sys

import numpy as np

from model import lane_model, logic_lane, measure, pulse

F_POLE = 2.2e9          # Hz: the extra pole of the pending's lane (adapt-lockup)


def pulses_behind_pole(run_dir, ui, f_pole=F_POLE):
    """{code: pulse (V, step measure.DT from t = 0)} rebuilt from run_dir's ac files behind one more pole."""
    k = int(round(measure.F_MAX / measure.DF))
    out = {}
    for code in measure.CODES:
        f, h = measure.read_ac(os.path.join(run_dir, "ac_c%02d.txt" % code), k)
        _, hlo = measure.read_ac(os.path.join(run_dir, "ac_lo_c%02d.txt" % code), 1)
        t, p, _tail, _top = measure.pulse_from_ac(f, h / (1.0 + 1j * f / f_pole), hlo[0].real, ui)
        out[code] = p[t < measure.T_KEEP]
    return out


def behind_pole(run_dir, f_pole=F_POLE):
    """(Measured, tau): run_dir's lane with its pulses behind one more pole, at its widest ideal-DFE eye."""
    m0, _, _, _ = logic_lane.read_lane(os.path.join(run_dir, "lane.lane"))
    m = pulse.Measured(corner=m0.corner, gbps=m0.gbps, ui=m0.ui, dt=measure.DT, t0=0.0,
                       pulses=pulses_behind_pole(run_dir, m0.ui, f_pole), h2_lsb=dict(m0.h2_lsb),
                       th_lsb=m0.th_lsb, po_v=dict(m0.po_v), trim_v=dict(m0.trim_v))
    tau, _c0, _width, _mg = lane_model.first_phase(m)
    return m, tau


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    run_dir, out = argv[1], argv[2]
    f_pole = float(argv[3]) if len(argv) == 4 else F_POLE
    m, tau = behind_pole(run_dir, f_pole)
    source = ("model/lane_variants.py: the pulses of the model bench's run folder %s (corner %s) behind one more "
              "pole at %.4g GHz, at its first phase, %s" % (os.path.relpath(os.path.abspath(run_dir)), m.corner,
                                                            f_pole / 1e9, datetime.date.today().isoformat()))
    logic_lane.write_lane(m, tau, out, source)
    h = pulse.cursors(m, 8, tau)
    print("%s: tau %.2f ps, at CTLE code 8 h0 %.2f mV, h1 %.2f mV" % (out, tau * 1e12, h[0] * 1e3, h[1] * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
