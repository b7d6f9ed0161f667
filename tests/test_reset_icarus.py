"""The reset test in Icarus: tb/tb_reset.sv runs rx_logic (rtl/files.f) from power-up to READY on a small
behavioural lane and fails on the first output port that is X or Z after the release of rst_n. A planted fault
(tests/faults/reset_unknown.patch, applied to a copy of rtl/) must make it fail, naming the unknown output.

Icarus missing is a failure, never a skip. The only compiler messages allowed are Icarus's notes that a process
with a constant bit select is made sensitive to the whole vector (a wider sensitivity: the same logic)."""

import importlib.util
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

_spec = importlib.util.spec_from_file_location("run_logic", os.path.join(ROOT, "tb", "run_logic.py"))
_run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_run_logic)

SENSITIVITY_NOTE = re.compile(r"sorry: constant selects in always_\* processes are not fully supported "
                              r"\(the process will be sensitive to all bits in '[^']+'\)\.$")
PORTS = 25          # every output port of rx_logic
MAX_WORDS = 20000   # the bench's word limit


def run_reset(root):
    """(exit status of vvp, its output) for the bench on the RTL under root."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise AssertionError("iverilog and vvp must be on PATH: the reset test cannot run")
    files = _run_logic.rtl_files(root)
    with tempfile.TemporaryDirectory(prefix="akitap_reset_") as tmp:
        out = os.path.join(tmp, "tb_reset.vvp")
        c = subprocess.run([iverilog, "-g2012", "-o", out, "-s", "tb_reset"] + files +
                           [os.path.join(ROOT, "tb", "tb_reset.sv")], capture_output=True, text=True)
        msgs = [l for l in (c.stdout + c.stderr).splitlines() if l.strip()]
        other = [l for l in msgs if not SENSITIVITY_NOTE.search(l)]
        if c.returncode != 0 or other:
            raise AssertionError("iverilog (exit %d):\n%s" % (c.returncode, "\n".join(other[:20])))
        r = subprocess.run([vvp, "-n", out, "+max_words=%d" % MAX_WORDS], capture_output=True, text=True,
                           cwd=tmp)
    return r.returncode, r.stdout + r.stderr


class TestResetIcarus(unittest.TestCase):
    def test_no_unknown_output_from_power_up_to_ready(self):
        rc, out = run_reset(ROOT)
        self.assertEqual(rc, 0, out[-2000:])
        self.assertNotIn("FAIL", out, out[-2000:])
        m = re.search(r"^RESULT PASS ready_word=(\d+) words=(\d+) ports=(\d+) checks=(\d+)$", out, re.M)
        self.assertIsNotNone(m, out[-2000:])
        ready_word, words, ports, checks = (int(x) for x in m.groups())
        self.assertEqual(ports, PORTS)
        self.assertGreater(ready_word, 1000)              # two calibrations, two adapt steps and a check
        self.assertLess(words, MAX_WORDS)
        self.assertEqual(checks, (words + 1) * PORTS)     # every word after the release and the release itself

    def test_planted_unknown_fails(self):
        patch = shutil.which("patch")
        if patch is None:
            raise AssertionError("patch is not on PATH: the planted fault cannot be applied")
        with tempfile.TemporaryDirectory(prefix="akitap_rtl_") as tmp:
            shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(tmp, "rtl"))
            with open(os.path.join(ROOT, "tests", "faults", "reset_unknown.patch")) as f:
                p = subprocess.run([patch, "-p1", "--no-backup-if-mismatch"], stdin=f, cwd=tmp,
                                   capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            rc, out = run_reset(tmp)
        self.assertNotIn("RESULT PASS", out, out[-2000:])
        self.assertRegex(out, r"RESULT FAIL unknown output los = \S+ at \d+ ps")


if __name__ == "__main__":
    unittest.main()
