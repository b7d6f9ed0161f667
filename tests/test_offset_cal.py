"""The offset bench's mirror of the logic's calibration (bench/offset.py: sar, held_offset, path_high, calibrate)
against rtl/offset_cal.sv itself, run by Icarus in tb/offset_oracle.sv on table slicers: every test's value in
order and every code found must be equal. Random tables (monotonic or not), a few waits and counts; a mirror
with a planted fault must disagree."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import offset as OF  # noqa: E402

STEP_NAMES = ["path", "er", "ep", "em", "op", "om", "ter", "tep", "tem", "top", "tom"]


def tables(seed, monotonic):
    rng = np.random.default_rng(seed)
    if monotonic:
        p = np.cumsum(rng.uniform(1500, 3000, 127))
        p = (p - p[63] + rng.normal(0, 30000)).astype(int)
        t = [np.round(np.cumsum(rng.uniform(2000, 7000, 63)) - rng.normal(60000, 30000)).astype(int)
             for _ in OF.SLICERS]
    else:
        p = rng.integers(-150000, 150000, 127)
        t = [rng.integers(-150000, 150000, 63) for _ in OF.SLICERS]
    lsb = int(rng.integers(1500, 3000))
    # the path lowers the slicers' input as its code rises (bench/offset.py's sign)
    return -p, [np.asarray(x) for x in t], lsb


def run_rtl(p, t, lsb, wait=2, avg=1):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise AssertionError("iverilog and vvp must be on PATH: the mirror cannot be checked")
    with tempfile.TemporaryDirectory() as tmp:
        tab = os.path.join(tmp, "tables.hex")
        with open(tab, "w") as f:
            for x in list(p) + [y for tt in t for y in tt] + [lsb]:
                f.write("%08x\n" % (int(x) & 0xFFFFFFFF))
        out = os.path.join(tmp, "oracle.vvp")
        subprocess.run([iverilog, "-g2012", "-o", out, "-s", "offset_oracle",
                        os.path.join(ROOT, "rtl", "rx_pkg.sv"), os.path.join(ROOT, "rtl", "offset_cal.sv"),
                        os.path.join(ROOT, "tb", "offset_oracle.sv")], check=True, capture_output=True)
        r = subprocess.run([vvp, "-n", out, "+tables=" + tab, "+wait=%d" % wait, "+avg=%d" % avg],
                           capture_output=True, text=True, check=True)
    text = r.stdout
    if "ORACLE_ERROR" in text:
        raise AssertionError(text)
    tests = [(STEP_NAMES[int(a)], int(b)) for a, b in re.findall(r"^TEST (\d+) (-?\d+)$", text, re.M)]
    m = re.search(r"^CODES po (-?\d+) tr (.*) tho (.*) sat (\d+) tsat (\d+)$", text, re.M)
    if not m:
        raise AssertionError("no codes from the RTL:\n" + text[-2000:])
    tr = [int(x) for x in m.group(2).split()]
    tho = [int(x) for x in m.group(3).split()]
    codes = {"po": int(m.group(1)), "sat": int(m.group(4)), "tsat": int(m.group(5))}
    for k, s in enumerate(OF.SLICERS):
        codes["tr_" + s], codes["tho_" + s] = tr[k], tho[k]
    return tests, codes


class TestMirror(unittest.TestCase):
    def check(self, seed, monotonic, wait=2, avg=1, mirror=None):
        p, t, lsb = tables(seed, monotonic)
        rtl_tests, rtl_codes = run_rtl(p, t, lsb, wait, avg)
        got = (mirror or mirror_codes)(p, t, lsb)
        return rtl_tests, rtl_codes, got

    def test_random_tables(self):
        for seed in range(6):
            for mono in (True, False):
                with self.subTest(seed=seed, monotonic=mono):
                    rtl_tests, rtl_codes, (tests, codes) = self.check(seed, mono)
                    self.assertEqual(len(rtl_tests), 57)
                    self.assertEqual(tests, rtl_tests)
                    self.assertEqual(codes, rtl_codes)

    def test_wait_and_count_do_not_matter_to_noise_free_slicers(self):
        for wait, avg in ((1, 1), (5, 3)):
            with self.subTest(wait=wait, avg=avg):
                rtl_tests, rtl_codes, (tests, codes) = self.check(11, True, wait, avg)
                self.assertEqual(tests, rtl_tests)
                self.assertEqual(codes, rtl_codes)

    def test_saturations_reach_the_flags(self):
        # a path far beyond the path DAC, every slicer beyond its trim and its threshold offset
        p = np.full(127, 10 ** 6)
        t = [np.full(63, -(10 ** 6)) for _ in OF.SLICERS]
        rtl_tests, rtl_codes = run_rtl(p, t, 2000)
        tests, codes = mirror_codes(p, t, 2000)
        self.assertEqual(codes, rtl_codes)
        self.assertEqual(rtl_codes["sat"], 0b111111)
        self.assertEqual(rtl_codes["tsat"], 0b11111)

    def test_a_planted_mirror_fault_is_seen(self):
        # must fail: a path test judged on two slicers of five
        def bad(decisions):
            return sum(1 for d in decisions if d) >= 2
        seen = False
        for seed in range(6):
            p, t, lsb = tables(seed, False)
            rtl_tests, rtl_codes = run_rtl(p, t, lsb)
            with mock.patch.object(OF, "path_high", bad):
                tests, codes = mirror_codes(p, t, lsb)
            if tests != rtl_tests or codes != rtl_codes:
                seen = True
                break
        self.assertTrue(seen, "a mirror that pools the path step wrongly agreed with the RTL on every table")

    def test_a_planted_held_side_fault_is_seen(self):
        # must fail: the error slicer's offset held on the wrong side
        orig = OF.held_offset

        def bad(slicer, neg, mag):
            return orig("em" if slicer == "er" else slicer, neg, mag)
        seen = False
        for seed in range(6):
            p, t, lsb = tables(seed, True)
            rtl_tests, rtl_codes = run_rtl(p, t, lsb)
            with mock.patch.object(OF, "held_offset", bad):
                tests, codes = mirror_codes(p, t, lsb)
            if codes != rtl_codes:
                seen = True
                break
        self.assertIs(OF.held_offset, orig)
        self.assertTrue(seen, "a mirror holding er's offset on the wrong side agreed with the RTL on every table")


def mirror_codes(p, t, lsb):
    """The mirror's tests and codes on the tables: each step's decisions read the codes found by the steps
    before it, as the logic's registers hold them."""
    found = {}

    def decide(step, s, v):
        k = OF.SLICERS.index(s)
        if step == "path":
            return p[v + 63] - t[k][31] > 0
        if step == "trim":
            return p[found["po"] + 63] - t[k][v + 31] > 0
        return p[found["po"] + 63] - t[k][found["tr_" + s] + 31] - lsb * v > 0

    # calibrate() runs the steps in order; hook the end of each code through sar() to record it
    orig_sar, order = OF.sar, ["po"] + ["tr_" + s for s in OF.SLICERS] + [None] * 5

    def sar_hook(m):
        res = yield from orig_sar(m)
        key = order.pop(0)
        if key:
            found[key] = OF.sm_code(*res)
        return res

    with mock.patch.object(OF, "sar", sar_hook):
        r = OF.calibrate(decide)
    return r["tests"], {k: v for k, v in r.items() if k != "tests"}


if __name__ == "__main__":
    unittest.main()
