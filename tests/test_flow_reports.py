# ---------------------------------------------------------------------------
# test_flow_reports.py -- known-answer tests of the flow report parsing
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402
from figures import figures  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "flow", "run_flow.py")
CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def slack_report(slow, fast):
    """Each corner's (side, value) pairs, in the order given."""
    lines = []
    for corner, pairs in (("slow", slow), ("fast", fast)):
        lines.append(f"Corner: {corner}")
        lines.extend(f"worst slack {side} {value}" for side, value in pairs)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Router violations
# ---------------------------------------------------------------------------

class RouteViolations(unittest.TestCase):
    def test_known_answer(self):
        count = run_flow.route_violations(case("flow_route.json"), case("flow_route_drc.rpt"))
        self.assertEqual(count, 2)

    def test_clean_route(self):
        metrics = json.dumps({run_flow.ROUTE_METRIC: 0})
        self.assertEqual(run_flow.route_violations(metrics, ""), 0)

    def test_metric_against_listed_markers_fails(self):
        metrics = json.dumps({run_flow.ROUTE_METRIC: 0})
        with self.assertRaises(run_flow.ReportError):
            run_flow.route_violations(metrics, case("flow_route_drc.rpt"))

    def test_missing_metric_fails(self):
        metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 31})
        with self.assertRaises(run_flow.ReportError):
            run_flow.route_violations(metrics, "")

    def test_garbled_metrics_fail(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.route_violations(case("flow_route.json")[:60], case("flow_route_drc.rpt"))

    def test_negative_count_fails(self):
        metrics = json.dumps({run_flow.ROUTE_METRIC: -1})
        with self.assertRaises(run_flow.ReportError):
            run_flow.route_violations(metrics, "")


# ---------------------------------------------------------------------------
# Corner slack
# ---------------------------------------------------------------------------

class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        sections = run_flow.corner_sections(case("flow_corner_slack.rpt"))
        run_flow.check_finish_metrics(sections, case("flow_finish.json"))
        self.assertAlmostEqual(run_flow.corner_slack(sections, "slow"), 0.4810, places=6)
        self.assertAlmostEqual(run_flow.corner_slack(sections, "fast"), 0.2075, places=6)

    def test_worst_in_either_order(self):
        orders = [
            ([("max", 3.5), ("min", 0.25)], [("min", 0.75), ("max", 2.0)]),
            ([("min", 0.25), ("max", 3.5)], [("max", 2.0), ("min", 0.75)]),
        ]
        for slow, fast in orders:
            sections = run_flow.corner_sections(slack_report(slow, fast))
            self.assertEqual(run_flow.corner_slack(sections, "slow"), 0.25)
            self.assertEqual(run_flow.corner_slack(sections, "fast"), 0.75)

    def test_setup_worse_than_hold(self):
        sections = run_flow.corner_sections(
            slack_report([("max", 0.05), ("min", 0.4)], [("min", 0.3), ("max", 0.1)]))
        self.assertEqual(run_flow.corner_slack(sections, "slow"), 0.05)
        self.assertEqual(run_flow.corner_slack(sections, "fast"), 0.1)

    def test_negative_slack_keeps_its_sign(self):
        sections = run_flow.corner_sections(
            slack_report([("max", 12.0), ("min", 0.3)], [("max", 14.0), ("min", -0.052)]))
        self.assertAlmostEqual(run_flow.corner_slack(sections, "fast"), -0.052, places=6)

    def test_sign_against_final_metrics_fails(self):
        # hold reads +0.2075 at fast while the final report has -0.2075
        metrics = json.dumps({"finish__timing__setup__ws": 12.3456, "finish__timing__hold__ws": -0.2075})
        sections = run_flow.corner_sections(case("flow_corner_slack.rpt"))
        with self.assertRaises(run_flow.ReportError):
            run_flow.check_finish_metrics(sections, metrics)

    def test_final_metrics_without_hold_fail(self):
        metrics = json.dumps({"finish__timing__setup__ws": 12.3456})
        sections = run_flow.corner_sections(case("flow_corner_slack.rpt"))
        with self.assertRaises(run_flow.ReportError):
            run_flow.check_finish_metrics(sections, metrics)

    def test_missing_corner_fails(self):
        text = "Corner: slow\nworst slack max 12.3\nworst slack min 0.4\n"
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections(text)

    def test_missing_side_fails(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections(slack_report([("max", 12.0), ("min", 0.3)], [("max", 14.0)]))

    def test_garbled_report_fails(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections(case("flow_corner_slack_garbled.rpt"))

    def test_unbounded_slack_fails(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections(slack_report([("max", "INF"), ("min", 0.3)],
                                                  [("max", 14.0), ("min", 0.2)]))

    def test_repeated_corner_fails(self):
        text = case("flow_corner_slack.rpt") + "Corner: fast\nworst slack max 1.0\nworst slack min 0.1\n"
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections(text)

    def test_empty_report_fails(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.corner_sections("")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class ReportsScript(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name
        self.logs = os.path.join(self.work, "logs", str(run_flow.STAGE_PATH))
        self.reports = os.path.join(self.work, "reports", str(run_flow.STAGE_PATH))
        os.makedirs(self.logs)
        os.makedirs(self.reports)
        for name, folder, target in (
                ("flow_route.json", self.logs, "5_2_route.json"),
                ("flow_finish.json", self.logs, "6_report.json"),
                ("flow_route_drc.rpt", self.reports, "5_route_drc.rpt"),
                ("flow_corner_slack.rpt", self.reports, "6_corner_slack.rpt")):
            shutil.copy(os.path.join(CASES, name), os.path.join(folder, target))

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self):
        return subprocess.run([sys.executable, SCRIPT, "--reports", self.work],
                              capture_output=True, text=True)

    def test_known_answer(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout),
                         {"route_violations": 2, "slack_slow_ns": 0.481, "slack_fast_ns": 0.2075})

    def test_missing_slack_report_fails(self):
        os.remove(os.path.join(self.reports, "6_corner_slack.rpt"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {"route_violations": 2})

    def test_missing_route_metrics_fail(self):
        os.remove(os.path.join(self.logs, "5_2_route.json"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("route_violations", figures(result.stdout))

    def test_garbled_slack_report_fails(self):
        shutil.copy(os.path.join(CASES, "flow_corner_slack_garbled.rpt"),
                    os.path.join(self.reports, "6_corner_slack.rpt"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {"route_violations": 2})

    def test_missing_folder_fails(self):
        shutil.rmtree(os.path.join(self.work, "logs"))
        shutil.rmtree(os.path.join(self.work, "reports"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
