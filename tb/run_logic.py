"""The logic bench: builds tb/tb_logic.sv with rtl/ (Verilator), writes the model's bit-exact vectors and runs
every case of doc/logic.md's bench as a run of the one binary.

    .venv/bin/python tb/run_logic.py

Works in $SIGNOFF_DIR (build/logic/ when unset): obj/ (the build), vectors/ (model/vectors.py's files) and
cases/NAME/ (each case's log). Prints one line a case, `case NAME: PASS` or `case NAME: FAIL <why>`, then

    cpu_s = X        (CPU seconds of the build and every case: the sign-off's CPU ledger reads it)
    failures = N
    cases = N

Exit status: 0 when the bench ran (whatever the cases gave); non-zero only when the bench itself could not
run (Verilator missing, the build failed, the vector generator crashed). A case that crashes, reaches its
cycle limit, prints no result or asserts nothing is a failed case. Cases run in parallel, up to
min(nproc, 4) processes (LOGIC_JOBS lowers it), one thread each, with a fixed Verilator seed.
"""

import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The cases, in the order of the bench's brief; each is a +case=NAME run of the one binary.
CASES = [
    "power_reset",      # DR8
    "registers",        # register map
    "deser_order",      # word format
    "checker_prbs",     # DR9
    "checker_dead",     # DR9
    "cal_offsets",      # offset calibration, DR14
    "cal_thresholds",   # threshold offsets, DR18
    "cal_h2_live",      # second review, case 4
    "obey_requests",    # second review, case 3
    "sequence_dr4",     # DR4
    "closed_eye",       # second review, case 1
    "timeouts",         # DR8, DR9
    "los_freeze",       # second review, case 1
    "adapt_bitexact",   # DR3
    "cal_live_line",    # DR21
    "cal_idle_level",   # DR21
    "model_lane",       # DR19: rx_logic trains the model's tt lane (LANE_FILE; cal_offsets takes its trim)
    "lane_latency",     # DR26: the least waits that the registers accept, on the lane with its latency
    "los_dead_line",    # DR25: an idle far end at the reset codes, 20 seeds (LANE_FILE)
    "los_small_cursor", # DR25, adapt-lockup: the tt lane's cursors x 0.13, live (LANE_FILE)
]

LANE_FILE = os.path.join(ROOT, "tb", "lanes", "tt.lane")   # the model's lane at tt (bench/model.py made it)


sys.path.insert(0, ROOT)
from model.logic_build import SEED, WALL_BACKSTOP_S, BenchError, build, judge, rtl_files  # noqa: E402,F401


def vectors(out):
    vdir = os.path.join(out, "vectors")
    if os.path.isdir(vdir):
        shutil.rmtree(vdir)
    os.makedirs(vdir)
    log = os.path.join(out, "vectors.log")
    with open(log, "w") as f:
        r = subprocess.run([sys.executable, "-m", "model.vectors", vdir], cwd=ROOT, stdout=f,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        with open(log) as f:
            tail = f.read()[-2000:]
        raise BenchError("python -m model.vectors failed (%s):\n%s" % (log, tail))
    files = sorted(n for n in os.listdir(vdir) if n.startswith("adapt_") and n.endswith(".vec"))
    lst = os.path.join(vdir, "vectors.lst")
    with open(lst, "w") as f:
        for n in files:
            f.write(os.path.join(vdir, n) + "\n")
    return lst, len(files)


def run_case(binary, out, name, veclist):
    cdir = os.path.join(out, "cases", name)
    os.makedirs(cdir, exist_ok=True)
    cmd = [binary, "+case=" + name, "+verilator+seed+%d" % SEED, "+verilator+rand+reset+2",
           "+veclist=" + veclist]
    if name in ("model_lane", "cal_offsets", "los_dead_line", "los_small_cursor"):
        cmd.append("+lane=" + LANE_FILE)
    log = os.path.join(cdir, "run.log")
    try:
        with open(log, "w") as f:
            r = subprocess.run(cmd, cwd=cdir, stdout=f, stderr=subprocess.STDOUT, timeout=WALL_BACKSTOP_S)
        rc = r.returncode
    except subprocess.TimeoutExpired:
        rc = None
    with open(log, errors="replace") as f:
        text = f.read()
    return judge(name, text, rc)


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    try:
        binary = build(out)
        veclist, nvec = vectors(out)
        if nvec == 0:
            raise BenchError("model.vectors wrote no adapt_*.vec file")
    except BenchError as e:
        print("logic bench: could not run: %s" % e, file=sys.stderr)
        return 2
    jobs = min(os.cpu_count() or 1, 4)
    if os.environ.get("LOGIC_JOBS"):
        jobs = max(1, min(jobs, int(os.environ["LOGIC_JOBS"])))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {name: pool.submit(run_case, binary, out, name, veclist) for name in CASES}
        results = {name: futs[name].result() for name in CASES}
    failures = 0
    for name in CASES:
        ok, why = results[name]
        if ok:
            print("case %s: PASS" % name)
        else:
            failures += 1
            print("case %s: FAIL %s" % (name, why))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)       # Verilator, the C++ build and every case
    print("cpu_s = %.1f" % (ru.ru_utime + ru.ru_stime))
    print("failures = %d" % failures)
    print("cases = %d" % len(CASES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
