"""The CPU ledger of a sign-off run (design review DR11, DR27): the CPU seconds of each bench run and of each
planted fault's reruns, with the totals of benches, of faults and of both.

Usage: .venv/bin/python bench/cpu_ledger.py build/signoff/akitap

Reads each run folder under SPEC/spec/<bench>/<run>/ and, for each planted fault, the reruns that signoff records
under SPEC/faults/<fault>/run/spec/<bench>/<run>/ (the same layout):
  - a deck's run.log: the sum of ngspice's "Total analysis time (seconds) = x" lines (each deck calls
    `rusage time` after each analysis, and `reset` before each analysis after the first: ngspice counts
    that time from the last reset, so without it a line would be a running total; tests/test_cpu_ledger.py
    holds the decks to this);
  - a command bench's command.log: its own `cpu_s = x` figure (the CPU time of all its ngspice runs and its
    own Python: the model's adaptation, the lane's bit recovery).
A run folder with neither is an error, and so is a fault that the run's report.json lists with no rerun
recorded: the ledger then exits 1 rather than print a partial total.
The totals are printed beside half of the CPU reference ledger (a run of `.ci/run` on 11c854c: 7,392.1 CPU-s of
benches and 2,661.9 of fault reruns) as a figure, not a cap: CPU seconds depend on the machine, so a cut is
shown as a ratio of two runs on one machine, and the project's limits are counts.
"""

import json
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
CPU_FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)
REFERENCE_S = 10054.0   # the CPU reference ledger: 7,392.1 benches + 2,661.9 fault reruns
REFERENCE_HALF_S = REFERENCE_S / 2


def run_seconds(folder):
    """CPU seconds of one run folder, or None when it records none."""
    log = folder / "run.log"
    if log.is_file():
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        return sum(float(x) for x in found) if found else None
    log = folder / "command.log"
    if log.is_file():
        found = CPU_FIGURE.findall(log.read_text(errors="replace"))
        return float(found[-1]) if found else None
    return None


def spec_runs(spec):
    """(bench, run, seconds or None) for every run folder under a spec/ folder."""
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            rows.append((bench.name, run.name, run_seconds(run)))
    return rows


def listed_faults(top):
    """The faults that the run's report.json lists, or None when there is no report."""
    report = top / "report.json"
    if not report.is_file():
        return None
    checks = json.loads(report.read_text()).get("checks") or {}
    faults = checks.get("faults") or {}
    return [item["name"] for item in faults.get("items", [])]


def ledger(top):
    """Bench rows, fault rows and the missing runs of one sign-off run folder."""
    spec = top / "spec"
    if not spec.is_dir():
        raise FileNotFoundError("no folder %s" % spec)
    benches = spec_runs(spec)
    faults, missing = [], []
    names = set()
    fdir = top / "faults"
    if fdir.is_dir():
        names = {p.name for p in fdir.iterdir() if p.is_dir()}
    listed = listed_faults(top)
    if listed is not None:
        names |= set(listed)
    for name in sorted(names):
        fspec = fdir / name / "run" / "spec"
        rows = spec_runs(fspec) if fspec.is_dir() else []
        if not rows:
            missing.append("fault %s (no rerun recorded)" % name)
        faults += [(name, b, r, s) for b, r, s in rows]
    missing += ["%s/%s" % (b, r) for b, r, s in benches if s is None]
    missing += ["fault %s: %s/%s" % (f, b, r) for f, b, r, s in faults if s is None]
    return benches, faults, missing


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_ledger.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    top = pathlib.Path(argv[1])
    try:
        benches, faults, missing = ledger(top)
    except FileNotFoundError as e:
        print("cpu_ledger: %s" % e, file=sys.stderr)
        return 1
    show = lambda s: "none" if s is None else "%.1f" % s
    print("%-12s %-16s %10s" % ("bench", "run", "cpu_s"))
    bench_total = 0.0
    for name in sorted({b for b, _, _ in benches}):
        rows = [(r, s) for b, r, s in benches if b == name]
        for r, s in rows:
            print("%-12s %-16s %10s" % (name, r, show(s)))
        sub = sum(s for _, s in rows if s is not None)
        print("%-12s %-16s %10.1f" % (name, "(all runs)", sub))
        bench_total += sub
    print()
    print("%-20s %-12s %-16s %10s" % ("fault", "bench", "run", "cpu_s"))
    fault_total = 0.0
    for name in sorted({f for f, _, _, _ in faults}):
        rows = [(b, r, s) for f, b, r, s in faults if f == name]
        for b, r, s in rows:
            print("%-20s %-12s %-16s %10s" % (name, b, r, show(s)))
        sub = sum(s for _, _, s in rows if s is not None)
        print("%-20s %-12s %-16s %10.1f" % (name, "", "(all reruns)", sub))
        fault_total += sub
    print()
    both = bench_total + fault_total
    print("cpu_ledger: benches %.1f CPU-s, faults %.1f, both %.1f" % (bench_total, fault_total, both))
    print("cpu_ledger: the reference's half %.1f CPU-s at the reference's speed (reference %.1f); "
          "seconds depend on the machine, a cut is a ratio of two runs on one machine" % (REFERENCE_HALF_S, REFERENCE_S))
    if missing:
        print("cpu_ledger: no CPU time recorded in %s" % ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
