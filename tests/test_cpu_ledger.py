"""The CPU ledger (bench/cpu_ledger.py): its totals of benches, faults and both from a run folder (DR27), and
the decks' resets that its sums rest on.

The ledger adds the "Total analysis time" lines that each sign-off deck prints
with `rusage time` after each analysis. ngspice counts that time from the circuit's last `reset`, not from
the last analysis, so a deck that runs a second analysis without a reset prints a running total and the
ledger counts it twice. The rule checked here: in every deck of a [[bench]] in signoff/akitap.toml, each
analysis after the first is preceded by a `reset` since the analysis before it.

A deck that breaks the rule is planted in memory and must fail.
"""
import contextlib
import io
import json
import os
import pathlib
import re
import sys
import tempfile
import tomllib
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import cpu_ledger  # noqa: E402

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


def write_run(folder, kind, seconds):
    """A run folder as signoff leaves it: a deck's run.log or a command bench's command.log."""
    folder.mkdir(parents=True)
    if kind == "deck":
        text = "".join("Total analysis time (seconds) = %g\n" % s for s in seconds)
        (folder / "run.log").write_text("ngspice\n" + text)
    elif kind == "command":
        (folder / "command.log").write_text("lane: ...\ncpu_s = %g\n" % seconds)
    else:
        (folder / "command.log").write_text("lane: no figure\n")


class TestLedger(unittest.TestCase):
    """A sign-off run folder made in a temporary folder: two benches, two faults and their reruns."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.top = pathlib.Path(self.tmp.name)
        write_run(self.top / "spec" / "ctle" / "tt", "deck", [10.0, 2.5])
        write_run(self.top / "spec" / "ctle" / "ss", "deck", [11.0])
        write_run(self.top / "spec" / "lane" / "tt", "command", 700.0)
        write_run(self.top / "faults" / "no_ctle_cs" / "run" / "spec" / "ctle" / "ss", "deck", [20.0, 1.0])
        write_run(self.top / "faults" / "no_ctle_cs" / "run" / "spec" / "ctle" / "tt", "deck", [30.0])
        write_run(self.top / "faults" / "hold" / "run" / "spec" / "flow" / "tt", "command", 100.5)
        self.report(["no_ctle_cs", "hold"])

    def tearDown(self):
        self.tmp.cleanup()

    def report(self, names):
        items = [{"name": n, "status": "pass", "text": "caught"} for n in names]
        (self.top / "report.json").write_text(json.dumps({"checks": {"faults": {"items": items}}}))

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            rc = cpu_ledger.main(["cpu_ledger.py", str(self.top)])
        return rc, out.getvalue(), err.getvalue()

    def test_totals_of_benches_faults_and_both(self):
        rc, out, err = self.run_main()
        self.assertEqual(rc, 0, err)
        self.assertIn("cpu_ledger: benches 723.5 CPU-s, faults 151.5, both 875.0", out)
        self.assertRegex(out, r"no_ctle_cs +ctle +ss +21\.0")
        self.assertRegex(out, r"no_ctle_cs +\(all reruns\) +51\.0")
        self.assertRegex(out, r"hold +flow +tt +100\.5")

    def test_reference_half_printed_and_no_cap(self):
        rc, out, _ = self.run_main()
        self.assertEqual(rc, 0)
        self.assertIn("the reference's half 5027.0 CPU-s", out)
        self.assertNotIn("cap", out.lower())
        self.assertNotIn("within", out)

    def test_run_without_cpu_fails(self):
        write_run(self.top / "spec" / "lane" / "ff", "none", None)
        rc, out, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("lane/ff", err)

    def test_fault_rerun_without_cpu_fails(self):
        write_run(self.top / "faults" / "hold" / "run" / "spec" / "flow" / "ff", "none", None)
        rc, _, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("fault hold: flow/ff", err)

    def test_listed_fault_without_rerun_fails(self):
        self.report(["no_ctle_cs", "hold", "no_skin"])
        rc, _, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("fault no_skin (no rerun recorded)", err)

    def test_no_spec_folder_fails(self):
        rc, _, err = self.run_main.__func__(type("T", (), {"top": self.top / "nowhere"})())
        self.assertEqual(rc, 1)
        self.assertIn("no folder", err)


if __name__ == "__main__":
    unittest.main()
