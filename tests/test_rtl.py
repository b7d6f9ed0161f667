"""The logic's RTL (rtl/, files in rtl/files.f) is clean SystemVerilog that synthesises without latches:
Verilator's lint with every warning on, and Yosys (read_slang) through proc, `check -assert` and synth with no
latch cell left. The logic bench (tb/run_logic.py) checks what the RTL does; this checks what it is.

A tool that is missing fails the test: it is never skipped. Each check has a planted case that must fail it,
made in a temporary copy of one module.
"""
import importlib.util
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# rtl/files.f is read by the logic bench's own reader (tb/run_logic.py, a script loaded by its path).
_spec = importlib.util.spec_from_file_location("run_logic", os.path.join(ROOT, "tb", "run_logic.py"))
_run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_run_logic)
rtl_files = _run_logic.rtl_files


def lint(files):
    """(exit status, output) of Verilator's lint with -Wall on the top rx_logic."""
    tool = shutil.which("verilator")
    if tool is None:
        raise AssertionError("verilator is not on PATH: the RTL cannot be linted")
    r = subprocess.run([tool, "--lint-only", "-Wall", "--top-module", "rx_logic"] + files,
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def synth(files):
    """(exit status, output) of Yosys: read_slang, proc, check -assert, synth, and no latch cell."""
    tool = shutil.which("yosys")
    if tool is None:
        raise AssertionError("yosys is not on PATH: the RTL's synthesis cannot be checked")
    script = ("read_slang %s; hierarchy -top rx_logic; proc; check -assert; synth -top rx_logic; "
              "select -assert-none t:$*latch* t:$_DLATCH*" % " ".join(files))
    r = subprocess.run([tool, "-q", "-p", script], capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR="/tmp"))
    return r.returncode, r.stdout + r.stderr


class PlantedCopy:
    """A copy of rtl/ in a temporary folder, with one module's text replaced (old -> new)."""

    def __init__(self, module, old, new):
        self.module, self.old, self.new = module, old, new

    def __enter__(self):
        self.tmp = tempfile.mkdtemp(prefix="akitap_rtl_")
        shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(self.tmp, "rtl"))
        path = os.path.join(self.tmp, "rtl", self.module)
        with open(path) as f:
            text = f.read()
        if self.old not in text:
            raise AssertionError("the planted case no longer finds its text in rtl/%s" % self.module)
        with open(path, "w") as f:
            f.write(text.replace(self.old, self.new, 1))
        return rtl_files(self.tmp)

    def __exit__(self, *exc):
        shutil.rmtree(self.tmp, ignore_errors=True)


class TestRtl(unittest.TestCase):
    def test_files_listed_exist(self):
        files = rtl_files()
        self.assertGreaterEqual(len(files), 8)
        for f in files:
            self.assertTrue(os.path.isfile(f), f)

    def test_lint_clean(self):
        rc, out = lint(rtl_files())
        self.assertEqual(rc, 0, out[-2000:])
        self.assertNotIn("%Warning", out, out[-2000:])

    def test_lint_catches_a_width_fault(self):
        # planted: a 6-bit sum widened silently to 8 bits must raise a width warning
        with PlantedCopy("los_det.sv", "  logic [5:0]  trans;", "  logic [7:0]  trans;") as files:
            rc, out = lint(files)
        self.assertTrue(rc != 0 or "%Warning" in out, "lint passed a width mismatch")

    def test_synthesises_without_latches(self):
        rc, out = synth(rtl_files())
        self.assertEqual(rc, 0, out[-3000:])

    def test_synthesis_catches_a_latch(self):
        # planted: the bit test of the offset calibration loses its default, so the combinational block must
        # hold its old value: a latch, which Yosys reports as a logic loop in `check -assert`
        with PlantedCopy("offset_cal.sv", "    keep     = 1'b0;\n", "") as files:
            rc, out = synth(files)
        self.assertNotEqual(rc, 0, "synthesis passed a design with a latch")


if __name__ == "__main__":
    unittest.main()
