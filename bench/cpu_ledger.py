"""The CPU ledger of a sign-off run: each bench run's CPU seconds, each planted fault's rerun, and the totals.

Usage: .venv/bin/python bench/cpu_ledger.py build/signoff/akitap

Reads each run folder under RUN/spec/<bench>/<run>/ and, for each planted fault, under
RUN/faults/<fault>/run/spec/<bench>/<run>/ (signoff's record of the fault's rerun in its copy):
  - a deck's run.log: the sum of ngspice's "Total analysis time (seconds) = x" lines (each deck calls
    `rusage time` after each analysis, and `reset` before each analysis after the first: ngspice counts
    that time from the last reset; tests/test_cpu_ledger.py holds the decks to this);
  - a command bench's command.log: its own `cpu_s = x` figure (its ngspice runs and its own Python).
A run folder with neither, a fault with no rerun folder, or a run with no faults folder is an error: the
ledger then exits 1 rather than print a partial total. The totals are reported, not gated: CPU seconds
depend on the machine, so the plan's budget (half of the CPU reference run) is judged by ratios of runs
on one machine, not by a cap here.
"""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
CPU_FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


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
    """{(bench, run): seconds or None} of one spec folder."""
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            out[(bench.name, run.name)] = run_seconds(run)
    return out


def ledger(root):
    """(bench runs, fault reruns, missing): {(bench, run): s}, {fault: (benches, s)}, [what records none]."""
    root = pathlib.Path(root)
    missing = []
    spec = root / "spec"
    if not spec.is_dir():
        return {}, {}, ["%s (no spec folder)" % spec]
    benches = spec_runs(spec)
    missing += ["%s/%s" % k for k, s in benches.items() if s is None]
    faults = {}
    fdir = root / "faults"
    if not fdir.is_dir():
        missing.append("%s (no faults folder)" % fdir)
    else:
        for fault in sorted(p for p in fdir.iterdir() if p.is_dir()):
            fspec = fault / "run" / "spec"
            runs = spec_runs(fspec) if fspec.is_dir() else {}
            if not runs:
                missing.append("fault %s (no rerun folder)" % fault.name)
                continue
            missing += ["fault %s: %s/%s" % ((fault.name,) + k) for k, s in runs.items() if s is None]
            names = sorted({b for b, _ in runs})
            faults[fault.name] = (names, sum(s for s in runs.values() if s is not None))
    return benches, faults, missing


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_ledger.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    benches, faults, missing = ledger(argv[1])
    print("%-12s %-16s %10s" % ("bench", "run", "cpu_s"))
    total_b = 0.0
    for name in sorted({b for b, _ in benches}):
        sub = 0.0
        for (b, run), s in sorted(benches.items()):
            if b != name:
                continue
            print("%-12s %-16s %10s" % (b, run, "none" if s is None else "%.1f" % s))
            sub += s or 0.0
        print("%-12s %-16s %10.1f" % (name, "(all runs)", sub))
        total_b += sub
    print("%-20s %-16s %10s" % ("fault", "bench rerun", "cpu_s"))
    total_f = 0.0
    for name, (names, s) in sorted(faults.items()):
        print("%-20s %-16s %10.1f" % (name, ",".join(names), s))
        total_f += s
    print("all benches    %10.1f CPU-s" % total_b)
    print("all faults     %10.1f CPU-s" % total_f)
    print("both           %10.1f CPU-s" % (total_b + total_f))
    if missing:
        print("cpu_ledger: no CPU time recorded in %s" % ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
