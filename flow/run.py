"""The logic's flow: rtl/ (rtl/files.f, top rx_logic) through OpenROAD-flow-scripts on asap7, and its figures.

    .venv/bin/python flow/run.py [FOLDER]

Runs the stock flow ($FLOW_HOME, flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl) in a run folder of its
own: $SIGNOFF_DIR/orfs (build/flow/orfs when SIGNOFF_DIR is unset), emptied first; $FLOW_HOME is only read.
Two threads (NUM_CORES = 2; the CPU is the same on three). Given a FOLDER of a finished flow, it only reads it.
The flow runs in two makes, to the global route and on to the end. Between them the global route's timing is read
as below, on its own estimate (5_1_grt.odb, .sdc, the route kept in the database): the repair after the global
route is the flow's last, so a hold miss there is one it has given up on or counts as met (a margin below zero). On a hold miss the flow stops there and prints that stage's setup_slack_ns and hold_slack_ns and no
drc_violations (no detailed route: row flow_drc gets no value and fails), exit status 0 so that the figures are
read: a fifth of the flow's CPU. Setup is not judged there: the global route's estimate read +1.8 ps where the
routed logic read +64.1 (doc/design-notes.md, "flow: the flow stops at the global route on a hold miss").
Then times the routed, extracted logic (6_final.odb, .sdc, .spef) in two OpenSTA sessions of one corner each
(flow/corner_slack.tcl: the slow Liberty alone, then the fast alone), and prints

    setup_slack_ns = X     worst setup slack at the slow corner
    hold_slack_ns = X      worst hold, removal included, at the fast corner
    drc_violations = N     the detailed router's final DRC report (5_route_drc.rpt)
    flow_setup_ns = X      the flow's own final report (6_finish.rpt), both corners in one session
    flow_hold_ns = X       likewise (6_report.json)
    cells = N              standard cells, fillers and taps aside
    area_um2 = X           the standard cells' area
    cpu_s = X              CPU seconds of the whole flow and the two sessions (every child process)

One corner a session, as sign-off times: with both corners loaded, OpenSTA takes the divided clock wclk's
latency up to its register at the slow corner in the fast corner's checks too, and the ports timed against wclk
as it leaves the block (prdata, pslverr, the APB inputs) read misses that neither corner has (doc/design-notes.md,
"flow: the flow's two-corner session reads hold misses at the APB port"); flow_setup_ns and flow_hold_ns print
that session's figures beside them.

Exit status non-zero, with no figures, when the flow or a session fails or a figure can't be read: never a zero
for a report that is missing.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THREADS = 2
PLATFORM_DIR = "asap7/akitap_logic/base"


def cpu_s():
    """CPU seconds of every child process so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


class FlowError(Exception):
    """The flow failed or a figure could not be read."""


def read(path):
    if not os.path.isfile(path):
        raise FlowError("missing report: %s" % path)
    with open(path, errors="replace") as f:
        return f.read()


def metric(metrics, key):
    """One figure of the flow's final metrics (6_report.json), as a float."""
    if key not in metrics:
        raise FlowError("6_report.json has no %s" % key)
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise FlowError("6_report.json: %s = %r is not a number" % (key, value))
    return float(value)


def drc_count(route_log, drc_rpt):
    """Violations of the detailed router's final report, checked against its log's last count."""
    text = read(drc_rpt)
    in_report = len(re.findall(r"^\s*violation type:", text, re.M))
    counts = re.findall(r"Number of violations = (\d+)", read(route_log))
    if not counts:
        raise FlowError("the detailed router's log has no count of violations")
    if int(counts[-1]) != in_report:
        raise FlowError("detailed router: log says %s violations, its report lists %d" % (counts[-1], in_report))
    return in_report


def section(text, title):
    """The body of one section of an ORFS report (the lines under its title and rule), or FlowError."""
    m = re.search(r"^finish %s\n-+\n(.*?)(?=\n=====|\Z)" % re.escape(title), text, re.S | re.M)
    if not m:
        raise FlowError("6_finish.rpt has no section 'finish %s'" % title)
    return m.group(1)


def worst_path_corners(text, delay):
    """The corners named on the final report's worst paths (one a path group) of report_checks -path_delay DELAY."""
    found = sorted(set(re.findall(r"^Corner: (\S+)", section(text, "report_checks -path_delay %s" % delay), re.M)))
    if not found:
        raise FlowError("6_finish.rpt: no corner named on the worst %s paths" % delay)
    return " ".join(found)


def corner_slack(text, delay):
    """The worst slack (ps) of report_worst_slack -DELAY in a session's output, or FlowError."""
    found = re.findall(r"^worst slack %s (\S+)$" % delay, text, re.M)
    if len(found) != 1:
        raise FlowError("the %s session printed %d 'worst slack %s' lines" % (delay, len(found), delay))
    value = float(found[0])
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError("the %s session has no constrained path (worst slack %s)" % (delay, found[0]))
    return value


def figures(work):
    """The figures of the flow's own reports: the router's count, cells, area and the two-corner session's slack."""
    logs = os.path.join(work, "logs", PLATFORM_DIR)
    reports = os.path.join(work, "reports", PLATFORM_DIR)
    final = read(os.path.join(reports, "6_finish.rpt"))
    metrics = json.loads(read(os.path.join(logs, "6_report.json")))
    m = re.search(r"^worst slack max (\S+)$", section(final, "report_worst_slack"), re.M)
    if not m:
        raise FlowError("6_finish.rpt: no 'worst slack max' line")
    ps = 1e-3   # asap7's flow reports ps
    out = {
        "flow_setup_ns": float(m.group(1)) * ps,
        "flow_setup_corners": worst_path_corners(final, "max"),
        "flow_hold_ns": metric(metrics, "finish__timing__hold__ws") * ps,
        "flow_hold_corners": worst_path_corners(final, "min"),
        "drc_violations": drc_count(os.path.join(logs, "5_2_route.log"), os.path.join(reports, "5_route_drc.rpt")),
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
    }
    return out


def lib_files(flow_home, make_vars, name):
    """A Liberty list of the flow's configuration (SLOW_LIB_FILES, FAST_LIB_FILES), as make has it."""
    r = subprocess.run(["make", "-s", "-C", flow_home] + make_vars + ["print-%s" % name],
                       capture_output=True, text=True)
    m = re.search(r"^%s: (.+)$" % name, r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise FlowError("make print-%s failed: %s" % (name, (r.stdout + r.stderr).strip()[-300:]))
    files = m.group(1).split()
    missing = [f for f in files if not os.path.isfile(f)]
    if not files or missing:
        raise FlowError("%s: missing Liberty %s" % (name, missing or "(empty)"))
    return files


def make_value(flow_home, make_vars, name):
    """One variable of the flow's configuration (HOLD_SLACK_MARGIN, SET_RC_TCL), as make has it."""
    r = subprocess.run(["make", "-s", "-C", flow_home] + make_vars + ["print-%s" % name],
                       capture_output=True, text=True)
    m = re.search(r"^%s: ?(.*)$" % name, r.stdout, re.M)
    if r.returncode != 0 or not m or not m.group(1).strip():
        raise FlowError("make print-%s failed: %s" % (name, (r.stdout + r.stderr).strip()[-300:]))
    return m.group(1).strip()


def session(work, libs, delay, stage="6_final", rc_tcl=""):
    """One OpenSTA session on a stage of the logic with one corner's Liberty; its worst slack (ps) for DELAY.
    The final stage is read with its SPEF; the global route with its estimate on the layers' RC."""
    results = os.path.join(work, "results", PLATFORM_DIR)
    odb, sdc = (os.path.join(results, stage + ext) for ext in (".odb", ".sdc"))
    spef = os.path.join(results, stage + ".spef") if stage == "6_final" else ""
    for path in (odb, sdc, spef or rc_tcl):
        if not os.path.isfile(path):
            raise FlowError("missing %s" % path)
    env = dict(os.environ, AKITAP_LIBS=" ".join(libs), AKITAP_ODB=odb, AKITAP_STAGE_SDC=sdc,
               AKITAP_SPEF=spef, AKITAP_RC=rc_tcl, AKITAP_DELAY=delay)
    log = os.path.join(work, "corner_%s_%s.log" % (stage, delay))
    with open(log, "w") as f:
        rc = subprocess.call(["openroad", "-no_init", "-threads", "1", "-exit",
                              os.path.join(ROOT, "flow", "corner_slack.tcl")],
                             stdout=f, stderr=subprocess.STDOUT, env=env, cwd=work)
    if rc != 0:
        raise FlowError("the %s session of %s ended with status %d (see %s)" % (delay, stage, rc, log))
    return corner_slack(read(log), delay)


def make_stage(flow_home, make_vars, work, out, target):
    """One make target of the flow (its log appended to flow.log); make's status."""
    with open(os.path.join(out, "flow.log"), "a") as f:
        return subprocess.call(["make", "-C", flow_home] + make_vars + [target],
                               stdout=f, stderr=subprocess.STDOUT, cwd=work)


def after_grt(flow_home, make_vars, work):
    """The global route's timing, one corner a session. Its repair is the flow's last: a hold miss there is one
    the flow has given up on, and stops the flow, printing that stage's figures (drc_violations not printed: no
    detailed route). Setup is printed, not judged: its estimate here reads about 62 ps under the routed figure."""
    ps = 1e-3
    rc_tcl = make_value(flow_home, make_vars, "SET_RC_TCL")
    setup = session(work, lib_files(flow_home, make_vars, "SLOW_LIB_FILES"), "max", "5_1_grt", rc_tcl)
    hold = session(work, lib_files(flow_home, make_vars, "FAST_LIB_FILES"), "min", "5_1_grt", rc_tcl)
    if hold >= 0:
        return False
    print("flow: stopped after the global route, whose repair is the flow's last: hold missed there (no detailed "
          "route, no DRC count)", file=sys.stderr)
    print("setup_slack_ns = %.4f" % (setup * ps))
    print("hold_slack_ns = %.4f" % (hold * ps))
    return True


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("flow: $FLOW_HOME is not an OpenROAD-flow-scripts flow folder", file=sys.stderr)
        return 2
    given = len(sys.argv) > 1
    if given:
        work = os.path.abspath(sys.argv[1])
        if not os.path.isdir(work):
            print("flow: no run folder %s" % work, file=sys.stderr)
            return 2
    else:
        out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
        work = os.path.join(out, "orfs")
        if os.path.isdir(work):
            shutil.rmtree(work)
        os.makedirs(work)
    make_vars = ["DESIGN_CONFIG=%s" % os.path.join(ROOT, "flow", "config.mk"), "AKITAP_ROOT=%s" % ROOT,
                 "WORK_HOME=%s" % work, "NUM_CORES=%d" % THREADS]
    if not given:
        open(os.path.join(out, "flow.log"), "w").close()
        rc = make_stage(flow_home, make_vars, work, out, "grt")
        if rc == 0:
            try:
                stop = after_grt(flow_home, make_vars, work)
            except (FlowError, ValueError) as e:
                print("flow: after the global route: %s" % e, file=sys.stderr)
                print("cpu_s = %.1f" % cpu_s())
                return 1
            if stop:
                print("cpu_s = %.1f" % cpu_s())
                return 0
            rc = make_stage(flow_home, make_vars, work, out, "finish")
        if rc != 0:
            print("flow: make finished with status %d (see %s)" % (rc, os.path.join(out, "flow.log")),
                  file=sys.stderr)
            print("cpu_s = %.1f" % cpu_s())
            return 1
    try:
        figs = figures(work)
        ps = 1e-3
        figs["setup_slack_ns"] = session(work, lib_files(flow_home, make_vars, "SLOW_LIB_FILES"), "max") * ps
        figs["hold_slack_ns"] = session(work, lib_files(flow_home, make_vars, "FAST_LIB_FILES"), "min") * ps
    except (FlowError, ValueError) as e:
        print("flow: %s" % e, file=sys.stderr)
        print("cpu_s = %.1f" % cpu_s())
        return 1
    for key in ("setup_slack_ns", "hold_slack_ns"):
        print("%s = %.4f" % (key, figs[key]))
    print("drc_violations = %d" % figs["drc_violations"])
    print("flow_setup_ns = %.4f" % figs["flow_setup_ns"])
    print("flow_hold_ns = %.4f" % figs["flow_hold_ns"])
    print("flow_corners: setup %s, hold %s" % (figs["flow_setup_corners"], figs["flow_hold_corners"]))
    print("cells = %d" % figs["cells"])
    print("area_um2 = %.1f" % figs["area_um2"])
    print("cpu_s = %.1f" % cpu_s())
    return 0


if __name__ == "__main__":
    sys.exit(main())
