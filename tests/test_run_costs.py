"""Tests of the run time table."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_costs  # noqa: E402
from run_costs import CostError  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CONFIG = ROOT / "signoff" / "palcap.toml"
EPOCH = 1_800_000_000


def deck_run(output, bench, where, start, end):
    """A deck's run folder whose deck is written at start and whose log at end, in seconds after EPOCH."""
    folder = Path(output) / "spec" / bench / where
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", start), ("run.log.cmd", start + 1), ("run.log", end)):
        (folder / name).write_text(f"{name}\n")
        os.utime(folder / name, (EPOCH + moment, EPOCH + moment))
    return folder


def command_run(output, bench, where, start, end):
    folder = Path(output) / "spec" / bench / where
    folder.mkdir(parents=True)
    for name, moment in (("header.spice", start), ("command.log.cmd", start + 2), ("command.log", end)):
        (folder / name).write_text(f"{name}\n")
        os.utime(folder / name, (EPOCH + moment, EPOCH + moment))
    return folder


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = run_costs.main([str(word) for word in argv])
    return status, out.getvalue(), err.getvalue()


class Times(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.output = Path(self.work.name) / "palcap"

    def tearDown(self):
        self.work.cleanup()

    def test_known_deck_time(self):
        folder = deck_run(self.output, "qcrit", "tt_vdd_1.45_temp_85", 0, 150)
        start, end, log = run_costs.run_times(folder)
        self.assertEqual(end - start, 150)
        self.assertEqual(log.name, "run.log")

    def test_post_log_ends_the_run(self):
        folder = deck_run(self.output, "snm", "tt", 0, 60)
        (folder / "post.log").write_text("post\n")
        os.utime(folder / "post.log", (EPOCH + 90, EPOCH + 90))
        start, end, _ = run_costs.run_times(folder)
        self.assertEqual(end - start, 90)

    def test_known_command_time(self):
        folder = command_run(self.output, "model_blocks", "tt", 10, 250)
        start, end, log = run_costs.run_times(folder)
        self.assertEqual((start - EPOCH, end - EPOCH), (10, 250))
        self.assertEqual(log.name, "command.log")

    def test_minutes_in_table(self):
        print("run_costs: a table of three runs")
        deck_run(self.output, "macro", "tt", 0, 1800)
        deck_run(self.output, "macro", "ss", 0, 2400)
        deck_run(self.output, "delay", "tt", 0, 120)
        runs = run_costs.collect(self.output, CORNERS, writing=set())
        text = run_costs.table(self.output, runs, CORNERS)
        self.assertIn("| macro | 2 | 70.00 | 40.00 | ss | 30.00 | 40.00 |", text)
        self.assertIn("| delay | 1 | 2.00 | 2.00 | tt | 2.00 |  |", text)
        self.assertIn("| all benches | 3 | 72.00 | 40.00 | macro ss |", text)
        self.assertIn("elapsed time of one run of a single-threaded ngspice", text)
        self.assertIn("leaves out", text)

    def test_largest_bench_in_both_orders(self):
        first = [run_costs.Run("alpha", "tt", "tt", 0, 600), run_costs.Run("beta", "tt", "tt", 0, 900)]
        self.assertEqual(run_costs.largest_bench(first), ("beta", 15))
        self.assertEqual(run_costs.largest_bench(first[::-1]), ("beta", 15))
        second = [run_costs.Run("alpha", "tt", "tt", 0, 900), run_costs.Run("beta", "tt", "tt", 0, 600)]
        self.assertEqual(run_costs.largest_bench(second), ("alpha", 15))
        self.assertEqual(run_costs.largest_bench(second[::-1]), ("alpha", 15))

    def test_total_decides_the_largest_bench(self):
        runs = [run_costs.Run("alpha", "tt", "tt", 0, 600), run_costs.Run("alpha", "ss", "ss", 0, 600),
                run_costs.Run("beta", "tt", "tt", 0, 900)]
        self.assertEqual(run_costs.largest_bench(runs), ("alpha", 20))
        self.assertEqual(run_costs.largest_bench(runs[::-1]), ("alpha", 20))

    def test_running_run_counts_to_now(self):
        folder = deck_run(self.output, "macro", "tt", 0, 60)
        runs = run_costs.collect(self.output, CORNERS, writing={str((folder / "run.log").resolve())}, now=EPOCH + 600)
        self.assertTrue(runs[0].running)
        self.assertEqual(runs[0].minutes, 10)
        self.assertIn("lower bounds (macro tt)", run_costs.table(self.output, runs, CORNERS))

    def test_main_prints_the_table(self):
        deck_run(self.output, "macro", "tt", 0, 1800)
        command_run(self.output, "model", "tt", 0, 600)
        status, out, err = run(self.output, "--config", CONFIG)
        self.assertEqual(status, 0, err)
        self.assertTrue(out.startswith("## Run time of palcap"))
        self.assertIn("The longest bench is macro, with 30.00 min", out)
        self.assertIn("run_costs: reading", err)

    def test_missing_folder_fails(self):
        status, out, err = run(Path(self.work.name) / "nokit", "--config", CONFIG)
        self.assertEqual(status, 2)
        self.assertEqual(out, "")
        self.assertIn("has no spec folder", err)

    def test_empty_spec_fails(self):
        (self.output / "spec").mkdir(parents=True)
        status, _, err = run(self.output, "--config", CONFIG)
        self.assertEqual(status, 2)
        self.assertIn("holds no run folder", err)

    def test_missing_log_fails(self):
        folder = deck_run(self.output, "macro", "tt", 0, 60)
        (folder / "run.log").unlink()
        status, _, err = run(self.output, "--config", CONFIG)
        self.assertEqual(status, 2)
        self.assertIn("has no run.log", err)

    def test_log_older_than_deck_fails(self):
        folder = deck_run(self.output, "macro", "tt", 100, 50)
        with self.assertRaises(CostError):
            run_costs.run_times(folder)


if __name__ == "__main__":
    unittest.main()
