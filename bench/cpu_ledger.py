"""The CPU ledger of a sign-off run (design review DR11): the CPU seconds of each bench run, per bench.

Usage: .venv/bin/python bench/cpu_ledger.py build/signoff/akitap

Reads each run folder under SPEC/spec/<bench>/<run>/:
  - a deck's run.log: the sum of ngspice's "Total analysis time (seconds) = x" lines (each deck calls
    `rusage time` after each analysis, and `reset` before each analysis after the first: ngspice counts
    that time from the last reset, so without it a line would be a running total; tests/test_cpu_ledger.py
    holds the decks to this);
  - a command bench's command.log: its own `cpu_s = x` figure (the CPU time of all its ngspice runs and its
    own Python: the model's adaptation, the lane's bit recovery).
A run folder with neither is an error: the ledger then exits 1 rather than print a partial total.
The total is printed against the plan's cap of 20,000 CPU-s but does not gate: seconds depend on the
machine, and the project's limits are counts.
Planted faults rerun their rows in copies of the project; their runs are not in this folder and are not
counted here.
"""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
CPU_FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)
CAP_S = 20000.0   # the plan's CPU cap for a whole sign-off run (architecture, "Benches")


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


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_ledger.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    spec = pathlib.Path(argv[1]) / "spec"
    if not spec.is_dir():
        print("cpu_ledger: no folder %s" % spec, file=sys.stderr)
        return 1
    total, missing = 0.0, []
    print("%-12s %-16s %10s" % ("bench", "run", "cpu_s"))
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        subtotal = 0.0
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            s = run_seconds(run)
            if s is None:
                missing.append("%s/%s" % (bench.name, run.name))
                print("%-12s %-16s %10s" % (bench.name, run.name, "none"))
                continue
            subtotal += s
            print("%-12s %-16s %10.1f" % (bench.name, run.name, s))
        print("%-12s %-16s %10.1f" % (bench.name, "(all runs)", subtotal))
        total += subtotal
    print("%-12s %-16s %10.1f   (cap %.0f)" % ("all benches", "", total, CAP_S))
    if missing:
        print("cpu_ledger: no CPU time recorded in %s" % ", ".join(missing), file=sys.stderr)
        return 1
    # Reported, not gated: CPU seconds depend on the machine, and the project gates by counts (one lane
    # run a corner, faults on short benches), never by seconds.
    print("cpu_ledger: %.0f CPU-s, %s the plan's cap of %.0f" % (total, "within" if total <= CAP_S else "OVER", CAP_S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
