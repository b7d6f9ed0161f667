"""The logic's flow: rtl/ (rtl/files.f, top rx_logic) through OpenROAD-flow-scripts on asap7, and its figures.

    .venv/bin/python flow/run.py

Runs the stock flow ($FLOW_HOME, flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl) in a run folder of its
own: $SIGNOFF_DIR/orfs (build/flow/orfs when SIGNOFF_DIR is unset), emptied first; $FLOW_HOME is only read.
Three threads (NUM_CORES = 3). Then reads the final reports and prints

    setup_slack_ns = X     worst setup slack (6_finish.rpt, routed and extracted): the worst of both corners, so
                           never above the slow corner's; setup_corners names the corners of the worst path of each group
    hold_slack_ns = X      worst hold slack (6_report.json), likewise; hold_corners likewise
    drc_violations = N     the detailed router's final DRC report (5_route_drc.rpt)
    cells = N              standard cells, fillers and taps aside
    area_um2 = X           the standard cells' area
    cpu_s = X              CPU seconds of the whole flow (every child process)

Exit status non-zero, with no figures, when the flow fails or a figure can't be read: never a zero for a
report that is missing.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THREADS = 3
PLATFORM_DIR = "asap7/akitap_logic/base"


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


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM_DIR)
    reports = os.path.join(work, "reports", PLATFORM_DIR)
    final = read(os.path.join(reports, "6_finish.rpt"))
    metrics = json.loads(read(os.path.join(logs, "6_report.json")))
    m = re.search(r"^worst slack max (\S+)$", section(final, "report_worst_slack"), re.M)
    if not m:
        raise FlowError("6_finish.rpt: no 'worst slack max' line")
    ps = 1e-3   # asap7's flow reports ps
    out = {
        # the worst over both corners, so never above either corner's; each path names its corner
        "setup_slack_ns": float(m.group(1)) * ps,
        "setup_corners": worst_path_corners(final, "max"),
        "hold_slack_ns": metric(metrics, "finish__timing__hold__ws") * ps,
        "hold_corners": worst_path_corners(final, "min"),
        "drc_violations": drc_count(os.path.join(logs, "5_2_route.log"), os.path.join(reports, "5_route_drc.rpt")),
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
    }
    return out


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("flow: $FLOW_HOME is not an OpenROAD-flow-scripts flow folder", file=sys.stderr)
        return 2
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(out, "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    cmd = ["make", "-C", flow_home, "DESIGN_CONFIG=%s" % os.path.join(ROOT, "flow", "config.mk"),
           "AKITAP_ROOT=%s" % ROOT, "WORK_HOME=%s" % work, "NUM_CORES=%d" % THREADS, "finish"]
    log = os.path.join(out, "flow.log")
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=work)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    if rc != 0:
        print("flow: make finished with status %d (see %s)" % (rc, log), file=sys.stderr)
        print("cpu_s = %.1f" % cpu)
        return 1
    try:
        figs = figures(work)
    except (FlowError, ValueError) as e:
        print("flow: %s" % e, file=sys.stderr)
        print("cpu_s = %.1f" % cpu)
        return 1
    for key in ("setup_slack_ns", "hold_slack_ns"):
        print("%s = %.4f" % (key, figs[key]))
    print("setup_corners: %s" % figs["setup_corners"])
    print("hold_corners: %s" % figs["hold_corners"])
    print("drc_violations = %d" % figs["drc_violations"])
    print("cells = %d" % figs["cells"])
    print("area_um2 = %.1f" % figs["area_um2"])
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
