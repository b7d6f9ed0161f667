"""bench/threshold.py: the codes it drives (the logic's two's complement) and its clipping rule."""
import os
import re
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import threshold as th  # noqa: E402


def levels_at(lines, t):
    """The value of each PWL bit source b0..b7 at time t (its last point at or before t)."""
    out = []
    for k in range(8):
        line = [l for l in lines if l.startswith("Vb%d " % k)][0]
        pts = re.findall(r"(\S+) (\S+)", line[line.index("(") + 1:line.rindex(")")])
        val = None
        for tt, v in pts:
            ts = float(tt[:-1]) * 1e-12 if tt.endswith("p") else float(tt)
            if ts <= t:
                val = float(v)
        out.append(val)
    return out


class Codes(unittest.TestCase):
    def test_sweep_bits_are_twos_complement(self):
        lines = th.bit_sources(0.7, th.CODES, th.T_HOLD)
        for j in (0, 1, 126, 127, 128, 200, 254):
            lv = levels_at(lines, (j + 0.5) * th.T_HOLD)
            self.assertTrue(all(v in (0.0, 0.7) for v in lv), lv)
            u = sum(1 << k for k, v in enumerate(lv) if v == 0.7)
            self.assertEqual(u - 256 if u >= 128 else u, th.CODES[j])

    def test_steps_reach_each_code(self):
        lines = th.bit_sources(0.7, th.SEQ, th.T_STEP, t_off=th.T_OFF)
        for j, code in enumerate(th.SEQ):
            lv = levels_at(lines, j * th.T_STEP + th.T_OFF + th.CLOCK_EDGE + 1e-12)
            u = sum(1 << k for k, v in enumerate(lv) if v == 0.7)
            self.assertEqual(u - 256 if u >= 128 else u, code)


class Clip(unittest.TestCase):
    def test_straight_line_does_not_clip(self):
        dv = 2.4e-3 * th.CODES
        self.assertEqual(th.clip_code(dv, 2.4e-3), 128)

    def test_flat_top_clips_at_its_first_short_step(self):
        dv = 2.4e-3 * np.clip(th.CODES, -127, 100).astype(float)
        self.assertEqual(th.clip_code(dv, 2.4e-3), 101)
        dv = 2.4e-3 * np.clip(th.CODES, -90, 127).astype(float)
        self.assertEqual(th.clip_code(dv, 2.4e-3), 91)


if __name__ == "__main__":
    unittest.main()
