"""flow/run.py's reading of the flow's final reports (figures()) and of its one-corner sessions (corner_slack()):
the figures from a run folder, and an error, never a figure, where a report, a line or a count is missing or
disagrees."""

import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run  # noqa: E402

RULE = "=" * 74
DASH = "-" * 74

FINISH = "\n".join([
    RULE, "finish report_tns", DASH, "tns max -120.00", "",
    RULE, "finish report_worst_slack", DASH, "worst slack max -60.25", "worst slack min 12.50", "",
    RULE, "finish report_checks -path_delay min", DASH,
    "Startpoint: a", "Endpoint: b", "Path Group: ck2g", "Path Type: min", "Corner: fast", "", "slack (MET)", "",
    RULE, "finish report_checks -path_delay max", DASH,
    "Startpoint: c", "Endpoint: d", "Path Group: wclk", "Path Type: max", "Corner: slow", "", "slack (VIOLATED)",
    "Startpoint: e", "Endpoint: f", "Path Group: ck2g", "Path Type: max", "Corner: slow", "",
    RULE, "finish report_checks -unconstrained", DASH, "Corner: fast", ""])

METRICS = {"finish__timing__hold__ws": 12.5, "finish__design__instance__count__stdcell": 8000,
           "finish__design__instance__area__stdcell": 950.5}

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 40.\n[INFO DRT-0199]   Number of violations = 2.\n"
DRC_RPT = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
           "violation type: EOL\n  srcs: net3\n  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer M3\n")


def make_run(folder, finish=FINISH, metrics=None, route_log=ROUTE_LOG, drc=DRC_RPT, skip=()):
    """A run folder laid out as the flow writes it, with the given reports (a name in skip is left out)."""
    logs = os.path.join(folder, "logs", run.PLATFORM_DIR)
    reports = os.path.join(folder, "reports", run.PLATFORM_DIR)
    os.makedirs(logs)
    os.makedirs(reports)
    files = {os.path.join(reports, "6_finish.rpt"): finish,
             os.path.join(logs, "6_report.json"): json.dumps(METRICS if metrics is None else metrics),
             os.path.join(logs, "5_2_route.log"): route_log,
             os.path.join(reports, "5_route_drc.rpt"): drc}
    for path, text in files.items():
        if os.path.basename(path) not in skip:
            with open(path, "w") as f:
                f.write(text)
    return folder


class FlowFigures(unittest.TestCase):

    def test_figures(self):
        with tempfile.TemporaryDirectory() as tmp:
            figs = run.figures(make_run(tmp))
        self.assertAlmostEqual(figs["flow_setup_ns"], -0.06025)
        self.assertAlmostEqual(figs["flow_hold_ns"], 0.0125)
        self.assertEqual(figs["flow_setup_corners"], "slow")
        self.assertEqual(figs["flow_hold_corners"], "fast")
        self.assertEqual(figs["drc_violations"], 2)
        self.assertEqual(figs["cells"], 8000)
        self.assertAlmostEqual(figs["area_um2"], 950.5)

    def test_no_violations(self):
        with tempfile.TemporaryDirectory() as tmp:
            log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
            self.assertEqual(run.figures(make_run(tmp, route_log=log, drc=""))["drc_violations"], 0)

    def test_missing_reports_fail(self):
        for name in ("6_finish.rpt", "6_report.json", "5_2_route.log", "5_route_drc.rpt"):
            with self.subTest(missing=name), tempfile.TemporaryDirectory() as tmp:
                with self.assertRaises(run.FlowError):
                    run.figures(make_run(tmp, skip=(name,)))

    def test_log_and_report_disagree(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, route_log="[INFO DRT-0199]   Number of violations = 3.\n"))

    def test_no_count_in_log(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, route_log="[INFO DRT-0194] Start detail routing.\n", drc=""))

    def test_no_worst_slack_line(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, finish=FINISH.replace("worst slack max -60.25", "")))

    def test_no_corner_on_paths(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, finish=FINISH.replace("Corner: fast", "Corner:")))

    def test_hold_not_a_number(self):
        with tempfile.TemporaryDirectory() as tmp:
            bad = dict(METRICS, finish__timing__hold__ws="N/A")
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, metrics=bad))

    def test_hold_missing(self):
        with tempfile.TemporaryDirectory() as tmp:
            bad = {k: v for k, v in METRICS.items() if k != "finish__timing__hold__ws"}
            with self.assertRaises(run.FlowError):
                run.figures(make_run(tmp, metrics=bad))



SESSION = ("read_db x\n[WARNING STA-1111] cell ...\nworst slack max -12.345\n\nStartpoint: a\n"
           "Endpoint: b\n  -12.345   slack (VIOLATED)\n")


class CornerSessions(unittest.TestCase):

    def test_slack(self):
        self.assertAlmostEqual(run.corner_slack(SESSION, "max"), -12.345)
        self.assertAlmostEqual(run.corner_slack(SESSION.replace("max", "min"), "min"), -12.345)

    def test_other_delay_is_no_figure(self):
        with self.assertRaises(run.FlowError):
            run.corner_slack(SESSION, "min")

    def test_no_line(self):
        with self.assertRaises(run.FlowError):
            run.corner_slack("[ERROR ORD-0001] read_spef failed\n", "max")

    def test_two_lines(self):
        with self.assertRaises(run.FlowError):
            run.corner_slack(SESSION + "worst slack max 3.000\n", "max")

    def test_unconstrained(self):
        for word in ("INF", "-INF", "nan"):
            with self.subTest(word=word), self.assertRaises((run.FlowError, ValueError)):
                run.corner_slack("worst slack max %s\n" % word, "max")


if __name__ == "__main__":
    unittest.main()


class TestStopAtGlobalRoute(unittest.TestCase):
    """after_grt stops the flow on a hold miss at the global route (printing that stage's figures and no DRC
    count) and lets it go on when hold is met, whatever setup reads there."""

    def run_after_grt(self, setup_ps, hold_ps):
        import contextlib
        import io
        saved = run.session, run.make_value, run.lib_files
        run.make_value = lambda *a: "rc.tcl"
        run.lib_files = lambda *a: ["lib"]
        run.session = lambda work, libs, kind, *a: setup_ps if kind == "max" else hold_ps
        out, err = io.StringIO(), io.StringIO()
        try:
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                stop = run.after_grt("flow_home", [], "work")
        finally:
            run.session, run.make_value, run.lib_files = saved
        return stop, out.getvalue()

    def test_hold_miss_stops_with_figures(self):
        stop, out = self.run_after_grt(1.6, -4.0)
        self.assertTrue(stop)
        self.assertIn("hold_slack_ns = -0.0040", out)
        self.assertIn("setup_slack_ns = 0.0016", out)
        self.assertNotIn("drc_violations", out)

    def test_hold_met_goes_on(self):
        stop, out = self.run_after_grt(-5.0, 26.2)
        self.assertFalse(stop)
        self.assertEqual(out, "")
