"""Writes bench/spath.sp from bench/spath.tmpl: the bit pattern, the stimulus levels, the checked bits and the
trim sections of the h1-loop bench.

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
settle = [0, 0, 1, 1]            # the trims and thresholds change at the first of these: not checked
secT = [0, 0, 0, 1, 1, 1]        # after settle: a change on each phase at each select value
tail = [0, 1]
# trim sections: 0 trims at 0; 1 (P) +h1 slicers at +31, -h1 slicers at -31; 2 (M) the other way round
base = lead + secA + secB + secC + secD + secE1 + secE2
bits = base + settle + secT + settle + secT + tail
sec = [0] * len(base) + [1] * (len(settle) + len(secT)) + [2] * (len(settle) + len(secT)) + [0] * len(tail)
chk = [1] * len(base) + ([0] * len(settle) + [1] * len(secT)) * 2 + [1] * len(tail)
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
    if k >= 4 and chk[k] and chk[k - 1] and chk[k - 2]:
        sel = bits[k - 1]
        before = dp[k - 2] if sel else dm[k - 2]
        if before != bits[k]:
            m = 1
    meas.append(m)
for k in range(N):
    sel = bits[k - 1] if k > 0 else 0
    assert (dp[k] if sel else dm[k]) == bits[k]
# each trim section measures a change on each phase at each select value
for s in (1, 2):
    seen = {(k % 2, bits[k - 1]) for k in range(N) if sec[k] == s and meas[k]}
    assert len(seen) == 4, (s, seen)


def levname(v):
    return {A + H1: "{a+h1}", A - H1: "{a-h1}", -A + H1: "{h1-a}", -A - H1: "{-a-h1}"}[v]


def wrap(head, pts):
    """A PWL source's line from its points, continued (+) at about 100 characters."""
    lines = []
    line = head + "("
    for p in pts:
        if len(line) + len(p) > 100:
            lines.append(line)
            line = "+"
        line += " " + p if not line.endswith("(") else p
    lines.append(line + ")")
    return lines


pts = [f"0 {levname(lev[0])}"]
for k in range(N - 1):
    t = T0 + k * UI
    pts.append(f"{t+40:g}p {levname(lev[k])}")
    pts.append(f"{t+50:g}p {levname(lev[k+1])}")
pwl_lines = wrap("Vdiff vd 0 pwl", pts)
# the trim sections' changes: at the first settle bit's level change, T(k - 1) + 50 ps, 10 ps edges
t1 = T0 + (sec.index(1) - 1) * UI + 50
t2 = T0 + (sec.index(2) - 1) * UI + 50


def step(v0, v1, v2):
    """PWL points: v0, then v1 from t1, then v2 from t2."""
    return [f"0 {v0}", f"{t1:g}p {v0}", f"{t1+10:g}p {v1}", f"{t2:g}p {v1}", f"{t2+10:g}p {v2}"]


trim_lines = ["* trim sections: bits %d-%d (P) and %d-%d (M), the first %d of each not checked; t0..t4 of every"
              % (sec.index(1), sec.index(2) - 1, sec.index(2), sec.index(2) + len(settle) + len(secT) - 1, len(settle)),
              "* slicer, t5 of the +h1 slicers and of the -h1 slicers, the +h1 and the -h1 slicers' thresholds"]
trim_lines += wrap("Vtb tb 0 pwl", step("0", "{vdd}", "{vdd}"))
trim_lines += wrap("Vtsp tsp 0 pwl", step("0", "0", "{vdd}"))
trim_lines += wrap("Vtsm tsm 0 pwl", step("0", "{vdd}", "0"))
trim_lines += wrap("Vtpd tpd 0 pwl", step("{h1}", "{tha}", "{thb}"))
trim_lines += wrap("Vtmd tmd 0 pwl", step("{-h1}", "{-tha}", "{-thb}"))


def compose(name, v):
    return f"compose {name} values " + " ".join(str(x) for x in v)


tend = T0 + (N + 1) * UI
import sys
tmpl = open(sys.argv[1]).read()
tmpl = tmpl.replace("@PWL@", "\n".join(pwl_lines))
tmpl = tmpl.replace("@TRIMPWL@", "\n".join(trim_lines))
tmpl = tmpl.replace("@BITS@", compose("bits", bits))
tmpl = tmpl.replace("@CHK@", compose("chk", chk))
tmpl = tmpl.replace("@SEC@", compose("sec", sec))
tmpl = tmpl.replace("@NBITS@", str(N))
tmpl = tmpl.replace("@TEND@", f"{tend:g}p")
tmpl = tmpl.replace("@BITLIST@", "".join(str(b) for b in bits))
open(sys.argv[2], "w").write(tmpl)
print(N, sum(meas), sum(int(dp[k] != dm[k]) for k in range(N)))
