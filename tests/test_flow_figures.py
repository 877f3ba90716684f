"""Tests of the flow's figure parser."""

import importlib.util
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/flow_figures.py"
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def corners_report(slow, fast):
    return "".join(
        f"corner {name}\nsetup {setup}\nhold {hold}\n"
        for name, (setup, hold) in (("slow", slow), ("fast", fast)))


def metrics(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


class Fixture(unittest.TestCase):
    """The reports of a routed run, with a route log and DRC report from an early router pass."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.reports = self.folder / "reports"
        self.logs = self.folder / "logs"
        self.reports.mkdir()
        self.logs.mkdir()
        for name in ("6_corners.rpt", "5_route_drc.rpt"):
            shutil.copy(CASES / name, self.reports / name)
        for name in ("5_2_route.log", "6_report.json"):
            shutil.copy(CASES / name, self.logs / name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self):
        return subprocess.run(
            [sys.executable, str(SCRIPT), "--reports", str(self.reports), "--logs", str(self.logs)],
            capture_output=True, text=True)

    def test_known_answer(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), [
            "setup_slack_ns = 0.2519",
            "hold_slack_ns = 0.1705",
            "violations = 2",
        ])

    def test_antenna_violations_add_to_drc(self):
        log = self.logs / "5_2_route.log"
        log.write_text(log.read_text().replace("Found 0 net violations", "Found 3 net violations"))
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("violations = 5", done.stdout.splitlines())

    def test_missing_report_fails(self):
        for name in ("reports/6_corners.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log", "logs/6_report.json"):
            with self.subTest(name=name):
                saved = (self.folder / name).read_text()
                (self.folder / name).unlink()
                done = self.run_script()
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertIn("cannot read", done.stderr)
                (self.folder / name).write_text(saved)

    def test_garbled_corner_report_fails(self):
        report = self.reports / "6_corners.rpt"
        report.write_text(report.read_text().replace("setup 3.4298", "setup 3.4298 ns"))
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_empty_corner_report_fails(self):
        (self.reports / "6_corners.rpt").write_text("")
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_route_log_without_counts_fails(self):
        (self.logs / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_drc_report_that_disagrees_fails(self):
        (self.reports / "5_route_drc.rpt").write_text("")
        self.assertNotEqual(self.run_script().returncode, 0)


class WorstCorner(unittest.TestCase):
    def test_known_corners(self):
        corners = flow_figures.parse_corners(corners_report(("-0.1234", "0.9000"), ("2.5000", "0.0456")))
        self.assertEqual(corners, {"slow": {"setup": -0.1234, "hold": 0.9}, "fast": {"setup": 2.5, "hold": 0.0456}})

    def check_worst(self, slow, fast, setup, hold):
        route_log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
        values = flow_figures.figures(corners_report(slow, fast), "", route_log, metrics(setup, hold))
        self.assertEqual(values["setup_slack_ns"], setup)
        self.assertEqual(values["hold_slack_ns"], hold)
        self.assertEqual(values["violations"], 0)

    def test_worst_at_slow(self):
        self.check_worst(("-0.3000", "0.2000"), ("1.5000", "0.4000"), -0.3, 0.2)

    def test_worst_at_fast(self):
        self.check_worst(("1.5000", "0.4000"), ("-0.3000", "0.2000"), -0.3, 0.2)

    def test_mixed_corners(self):
        self.check_worst(("0.1000", "0.8000"), ("2.0000", "-0.0500"), 0.1, -0.05)
        self.check_worst(("2.0000", "-0.0500"), ("0.1000", "0.8000"), 0.1, -0.05)

    def test_disagreeing_metrics_fail(self):
        route_log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
        report = corners_report(("0.3000", "0.8000"), ("2.0000", "0.2000"))
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.figures(report, "", route_log, metrics(0.2, 0.3))
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.figures(report, "", route_log, metrics(-0.3, 0.2))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.parse_corners("corner slow\nsetup 0.1\nhold 0.2\ncorner fast\nsetup 0.3\n")

    def test_untimed_corner_fails(self):
        for text in ("1e+30", "inf", "nan", "-"):
            with self.subTest(text=text), self.assertRaises(flow_figures.FigureError):
                flow_figures.parse_corners(f"corner slow\nsetup {text}\nhold 0.2\n")

    def test_line_before_corner_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.parse_corners("setup 0.1\ncorner slow\nsetup 0.1\nhold 0.2\n")


if __name__ == "__main__":
    unittest.main()
