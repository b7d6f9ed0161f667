"""The CPU ledger (bench/cpu_ledger.py) adds the "Total analysis time" lines that each sign-off deck prints
with `rusage time` after each analysis. ngspice counts that time from the circuit's last `reset`, not from
the last analysis, so a deck that runs a second analysis without a reset prints a running total and the
ledger counts it twice. The rule checked here: in every deck of a [[bench]] in signoff/akitap.toml, each
analysis after the first is preceded by a `reset` since the analysis before it.

A deck that breaks the rule is planted in memory and must fail.
"""
import os
import re
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
ANALYSIS = re.compile(r"^(ac|tran|dc|op|noise|tf|pz|sens|disto)\b", re.I)


def deck_paths():
    with open(os.path.join(ROOT, "signoff", "akitap.toml"), "rb") as f:
        cfg = tomllib.load(f)
    return [os.path.join(ROOT, b["deck"]) for b in cfg.get("bench", []) if "deck" in b]


def unreset_analyses(text):
    """The analysis lines of a deck's .control block that follow another analysis with no reset between."""
    bad, seen_analysis, reset_since = [], False, True
    in_control = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if not in_control or not line or line.startswith("*"):
            continue
        if low == "reset":
            reset_since = True
        elif ANALYSIS.match(low):
            if seen_analysis and not reset_since:
                bad.append("%d: %s" % (n, line))
            seen_analysis, reset_since = True, False
    return bad


class TestDeckResets(unittest.TestCase):
    def test_every_bench_deck_resets_between_analyses(self):
        paths = deck_paths()
        self.assertGreaterEqual(len(paths), 3)
        for p in paths:
            with open(p) as f:
                bad = unreset_analyses(f.read())
            self.assertEqual(bad, [], "%s: analyses with no reset before them: %s" % (p, bad))

    def test_planted_deck_without_reset_fails(self):
        deck = "x\n.control\nac dec 10 1 1e9\nrusage time\ntran 1p 1n\nrusage time\n.endc\n.end\n"
        self.assertEqual(unreset_analyses(deck), ["5: tran 1p 1n"])

    def test_reset_inside_loops_counts(self):
        deck = ".control\nreset\ntran 1p 1n\nrepeat 3\n  reset\n  tran 1p 1n\nend\n.endc\n"
        self.assertEqual(unreset_analyses(deck), [])


if __name__ == "__main__":
    unittest.main()


class TestLedgerTotals(unittest.TestCase):
    """The ledger counts the bench runs and the faults' reruns, and fails on a run that records no CPU."""

    def tree(self, root, fault_log=True, faults=True):
        import pathlib
        root = pathlib.Path(root)
        (root / "spec/ctle/tt").mkdir(parents=True)
        (root / "spec/ctle/tt/run.log").write_text(
            "Total analysis time (seconds) = 10.5\nTotal analysis time (seconds) = 2.0\n")
        (root / "spec/lane/ss").mkdir(parents=True)
        (root / "spec/lane/ss/command.log").write_text("margin_mv = 40\ncpu_s = 100.0\n")
        if faults:
            (root / "faults/planted/run/spec/lane/ss").mkdir(parents=True)
            if fault_log:
                (root / "faults/planted/run/spec/lane/ss/command.log").write_text("cpu_s = 30.0\n")
        return root

    def run_ledger(self, root):
        import io
        import contextlib
        import importlib.util
        spec = importlib.util.spec_from_file_location("cpu_ledger", os.path.join(ROOT, "bench", "cpu_ledger.py"))
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            rc = mod.main(["cpu_ledger.py", str(root)])
        return rc, out.getvalue(), err.getvalue()

    def test_totals_count_faults(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            rc, out, _ = self.run_ledger(self.tree(d))
        self.assertEqual(rc, 0)
        self.assertRegex(out, r"all benches\s+112\.5 CPU-s")
        self.assertRegex(out, r"all faults\s+30\.0 CPU-s")
        self.assertRegex(out, r"both\s+142\.5 CPU-s")
        self.assertRegex(out, r"planted\s+lane\s+30\.0")
        self.assertNotIn("cap", out)

    def test_fault_without_cpu_fails(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            rc, _, err = self.run_ledger(self.tree(d, fault_log=False))
        self.assertEqual(rc, 1)
        self.assertIn("planted", err)

    def test_run_without_faults_folder_fails(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            rc, _, err = self.run_ledger(self.tree(d, faults=False))
        self.assertEqual(rc, 1)
        self.assertIn("no faults folder", err)
