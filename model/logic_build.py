"""The logic bench's Verilator build and the RTL's compile order, for tb/run_logic.py and model/logic_lane.py."""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 7                 # +verilator+seed: fixes the random initial values of the unreset flops
WALL_BACKSTOP_S = 100    # only against a hung process; every case has its own cycle limit in the bench


class BenchError(Exception):
    """The bench itself could not run."""


def rtl_files(root=ROOT):
    """The RTL in compile order, from rtl/files.f under root (also read by tests/test_rtl.py)."""
    flist = os.path.join(root, "rtl", "files.f")
    if not os.path.isfile(flist):
        raise BenchError("rtl/files.f is missing")
    files = []
    with open(flist) as f:
        for line in f:
            line = line.split("//")[0].split("#")[0].strip()
            if not line:
                continue
            for cand in (os.path.join(root, line), os.path.join(root, "rtl", line)):
                if os.path.isfile(cand):
                    files.append(cand)
                    break
            else:
                raise BenchError("rtl/files.f names %s, which is missing" % line)
    return files


def build(out, cflags="-O1"):
    """The one binary in out/obj (cflags: the C++ compiler's optimisation; model/logic_lane.py builds at -O0)."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise BenchError("verilator is not on PATH")
    obj = os.path.join(out, "obj")
    os.makedirs(obj, exist_ok=True)
    cmd = [verilator, "--binary", "--timing", "-j", "2", "--top-module", "tb_logic",
           "-Wno-fatal", "-Wno-lint", "-Wno-style", "--timescale", "1ps/1ps",
           "--x-assign", "unique", "--x-initial", "unique",
           "-CFLAGS", cflags, "--Mdir", obj, "-o", "tb_logic",
           "-I" + os.path.join(ROOT, "tb")]
    cmd += rtl_files()
    cmd += [os.path.join(ROOT, "tb", n) for n in ("tb_rand.sv", "lane_latency.sv", "lane_model.sv", "lane_file.sv",
                                                   "tb_logic.sv")]
    log = os.path.join(out, "build.log")
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=out, stdout=f, stderr=subprocess.STDOUT)
    binary = os.path.join(obj, "tb_logic")
    if r.returncode != 0 or not os.path.isfile(binary):
        with open(log) as f:
            tail = f.read()[-3000:]
        raise BenchError("the Verilator build failed (%s):\n%s" % (log, tail))
    return binary


def judge(name, text, rc):
    """PASS only for a clean exit with one RESULT PASS line that counted at least one check."""
    fails = [l[len("FAIL: "):].strip() for l in text.splitlines() if l.startswith("FAIL: ")]
    results = re.findall(r"^RESULT (PASS|FAIL) checks=(\d+)", text, re.M)
    if rc is None:
        return False, "hung: no end after %d s of wall (backstop)" % WALL_BACKSTOP_S
    if not results:
        why = "no result line (exit status %d)" % rc
        return False, why + ("; " + fails[0] if fails else "")
    verdict, nchk = results[-1]
    if rc != 0:
        return False, "exit status %d" % rc
    if verdict == "PASS" and int(nchk) > 0 and not fails:
        return True, ""
    if not fails:
        fails = ["asserted nothing" if int(nchk) == 0 else "failed without a reason"]
    why = "; ".join(fails[:3])
    if len(fails) > 3:
        why += "; and %d more" % (len(fails) - 3)
    return False, why
