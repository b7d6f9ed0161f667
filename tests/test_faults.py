"""The planted faults of signoff/akitap.toml still apply to the product as it is now, and each says what it is.

signoff reruns each fault's row on a patched copy; a patch whose context no longer matches the netlist it edits
errors there, late in a sign-off run (the CI run of b570eba/fd18fa0 met it twice, 2026-12-20, after the CTLE's
capacitor bank and the hold latch's output buffer changed). This test finds that at `make unit`: for every
[[fault]], `patch -p1 --dry-run` from the project root must apply every hunk and change no file, and the
patch's first line must say that it is a deliberate test bug. Cases that must fail: a patch with a hunk whose
context is not in the file, and a patch without the opening line."""

import os
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def faults():
    with open(os.path.join(ROOT, "signoff", "akitap.toml"), "rb") as f:
        return tomllib.load(f).get("fault", [])


def dry_run(patch_path, cwd):
    """(exit code, output) of patch -p1 --dry-run in cwd."""
    with open(patch_path) as f:
        r = subprocess.run(["patch", "-p1", "--dry-run", "--force"], stdin=f, cwd=cwd,
                           capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def opens_as_test_bug(patch_path):
    with open(patch_path) as f:
        return "deliberate test bug" in f.readline().lower()


class PlantedFaults(unittest.TestCase):

    def test_there_are_faults(self):
        self.assertGreaterEqual(len(faults()), 5)

    def test_each_applies_and_says_so(self):
        if shutil.which("patch") is None:
            self.fail("the program patch is not on PATH: the faults cannot be checked")
        for fault in faults():
            with self.subTest(fault=fault["name"]):
                path = os.path.join(ROOT, fault["patch"])
                self.assertTrue(os.path.isfile(path), path)
                self.assertTrue(opens_as_test_bug(path), "%s does not open as a deliberate test bug" % path)
                rc, out = dry_run(path, ROOT)
                self.assertEqual(rc, 0, "%s does not apply:\n%s" % (fault["patch"], out))
                self.assertNotIn("FAILED", out)

    def test_every_patch_file_applies(self):
        # every patch in tests/faults, registered or not: each still applies to the file it edits
        if shutil.which("patch") is None:
            self.fail("the program patch is not on PATH: the faults cannot be checked")
        folder = os.path.join(ROOT, "tests", "faults")
        names = sorted(n for n in os.listdir(folder) if n.endswith(".patch"))
        self.assertGreaterEqual(len(names), len(faults()))
        for name in names:
            with self.subTest(patch=name):
                path = os.path.join(folder, name)
                self.assertTrue(opens_as_test_bug(path), "%s does not open as a deliberate test bug" % path)
                rc, out = dry_run(path, ROOT)
                self.assertEqual(rc, 0, "%s does not apply:\n%s" % (name, out))
                self.assertNotIn("FAILED", out)

    def test_a_stale_patch_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            os.makedirs(os.path.join(tmp, "spice"))
            with open(os.path.join(tmp, "spice", "x.sp"), "w") as f:
                f.write("* x\nR1 a b 1k\nR2 b c 2k\n")
            patch = os.path.join(tmp, "stale.patch")
            with open(patch, "w") as f:
                f.write("Deliberate test bug.\n\n--- a/spice/x.sp\n+++ b/spice/x.sp\n@@ -1,3 +1,3 @@\n * x\n"
                        "-R1 a b 3k\n+R1 a b 4k\n R2 b c 2k\n")
            rc, out = dry_run(patch, tmp)
            self.assertNotEqual(rc, 0)
            with open(patch, "w") as f:
                f.write("A patch.\n\n--- a/spice/x.sp\n+++ b/spice/x.sp\n@@ -1,3 +1,3 @@\n * x\n"
                        "-R1 a b 1k\n+R1 a b 4k\n R2 b c 2k\n")
            self.assertEqual(dry_run(patch, tmp)[0], 0)
            self.assertFalse(opens_as_test_bug(patch))


if __name__ == "__main__":
    unittest.main()
