"""Writes bench/spath.sp from bench/spath.tmpl: the bit pattern, the stimulus levels and the expected
speculative decisions of the h1-loop bench.

Usage: .venv/bin/python bench/gen_spath.py bench/spath.tmpl bench/spath.sp
bench/spath.sp is generated: edit the template or this file, then run the line above.
"""
UI = 62.5
T0 = 150.0
A, H1 = 25.0, 40.0
lead = [0, 0, 1, 1]
secA = [1, 1, 0, 1] * 2          # even alternates, odd all 1: even mux on sel = 1
secB = [1, 0, 0, 0] * 2          # even alternates, odd all 0: even mux on sel = 0
secC = [1, 1, 1, 0] * 2          # odd alternates, even all 1: odd mux on sel = 1
secD = [0, 1, 0, 0] * 2          # odd alternates, even all 0: odd mux on sel = 0
secE1 = [1, 0, 0] * 4            # DR1: 100 repeated (both phases, dp != dm on every change)
secE2 = [0, 1, 1] * 4            # DR1: 011 repeated
tail = [0, 1]
bits = lead + secA + secB + secC + secD + secE1 + secE2 + tail
N = len(bits)
S = [2 * b - 1 for b in bits]
lev = []
for k in range(N):
    prev = S[k - 1] if k > 0 else -1
    lev.append(A * S[k] + H1 * prev)
dp = [int(v > H1) for v in lev]
dm = [int(v > -H1) for v in lev]
meas = []
for k in range(N):
    m = 0
    if k >= 4:
        sel = bits[k - 1]
        before = dp[k - 2] if sel else dm[k - 2]
        if before != bits[k]:
            m = 1
    meas.append(m)
for k in range(N):
    sel = bits[k - 1] if k > 0 else 0
    assert (dp[k] if sel else dm[k]) == bits[k]
def levname(v):
    return {A + H1: "{a+h1}", A - H1: "{a-h1}", -A + H1: "{h1-a}", -A - H1: "{-a-h1}"}[v]
pts = [f"0 {levname(lev[0])}"]
for k in range(N - 1):
    t = T0 + k * UI
    pts.append(f"{t+40:g}p {levname(lev[k])}")
    pts.append(f"{t+50:g}p {levname(lev[k+1])}")
pwl_lines = []
line = "Vdiff vd 0 pwl("
for p in pts:
    if len(line) + len(p) > 100:
        pwl_lines.append(line)
        line = "+"
    line += " " + p if not line.endswith("(") else p
pwl_lines.append(line + ")")
def vals(name, v):
    out = []
    line = f"compose {name} values"
    for x in v:
        if len(line) > 95:
            out.append(line)
            line = f"compose {name}_x values"  # placeholder, replaced below
        line += f" {x}"
    out.append(line)
    return out
def compose(name, v):
    s = " ".join(str(x) for x in v)
    # ngspice lines may be long; keep one line per vector
    return f"compose {name} values {s}"
tend = T0 + (N + 1) * UI
import sys
tmpl = open(sys.argv[1]).read()
tmpl = tmpl.replace("@PWL@", "\n".join(pwl_lines))
tmpl = tmpl.replace("@BITS@", compose("bits", bits))
tmpl = tmpl.replace("@MEAS@", compose("mflag", meas))
tmpl = tmpl.replace("@DPDM@", compose("dpdm", [int(dp[k] != dm[k]) for k in range(N)]))
tmpl = tmpl.replace("@LEV@", compose("lev", [f"{v/1000:g}" for v in lev]))
tmpl = tmpl.replace("@NBITS@", str(N))
tmpl = tmpl.replace("@TEND@", f"{tend:g}p")
tmpl = tmpl.replace("@BITLIST@", "".join(str(b) for b in bits))
open(sys.argv[2], "w").write(tmpl)
print(N, sum(meas), sum(int(dp[k] != dm[k]) for k in range(N)))
