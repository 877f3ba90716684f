"""Tests of the model sweep's table."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sweep_table  # noqa: E402
from sweep_table import SweepError  # noqa: E402


def write_point(run, name, code, access, text=None):
    folder = run / "spec" / "model_blocks" / name
    folder.mkdir(parents=True)
    if text is None:
        text = (f"model_bench: running the model\nmodel_code = {code}\nmodel_fail = 0\n"
                f"model_access_ns = {access}\nqcrit_fc = 50.2\nfirst_upset_fc = 55\nupset_errors = 0\n")
    (folder / "command.log").write_text(text)
    (folder / "palcap_model.params").write_text("delay_step_ns = 0.0425\nskew_mv = 210\n")


class Point(unittest.TestCase):
    def test_folder_name(self):
        self.assertEqual(sweep_table.point("sweep_ss_temp_-40_vdd_1.45"), ("ss", -40.0, 1.45))

    def test_other_folder_fails(self):
        with self.assertRaises(SweepError):
            sweep_table.point("tt_temp_27_vdd_1.8")


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_point(self):
        write_point(self.run, "sweep_tt_temp_27_vdd_1.8", 10, 1.36)
        text = sweep_table.table(sweep_table.collect(self.run))
        self.assertIn("| tt | 1.8 | 27 | 10 | 0 | 1.360 | 42.5 | 210.0 | 50.2 | 55 | met |", text)
        self.assertIn("Points that gave no figure: 0 of 1.", text)

    def test_worst_in_either_order(self):
        for first, second in (((9, 2.70), (11, 1.10)), ((11, 1.10), (9, 2.70))):
            with tempfile.TemporaryDirectory() as folder:
                run = Path(folder)
                write_point(run, "sweep_ss_temp_-40_vdd_1.45", *first)
                write_point(run, "sweep_ss_temp_85_vdd_1.45", *second)
                slowest, lowest, highest = sweep_table.worst(sweep_table.collect(run))
                self.assertEqual(slowest[1]["model_access_ns"], 2.70)
                self.assertEqual(lowest[1]["model_code"], 9)
                self.assertEqual(highest[1]["model_code"], 11)

    def test_failed_point_is_listed(self):
        write_point(self.run, "sweep_tt_temp_27_vdd_1.8", 10, 1.36)
        write_point(self.run, "sweep_ff_temp_85_vdd_1.95", 0, 0, text="model_bench: ngspice exited with 1 on qcrit\n")
        text = sweep_table.table(sweep_table.collect(self.run))
        self.assertIn("| ff | 1.95 | 85 | failed: no model_code", text)
        self.assertIn("Points that gave no figure: 1 of 2.", text)

    def test_garbled_figure_is_listed_as_failed(self):
        write_point(self.run, "sweep_tt_temp_27_vdd_1.8", 10, 1.36)
        write_point(self.run, "sweep_sf_temp_27_vdd_1.8", 0, 0, text="model_code = 7x\n")
        rows = sweep_table.collect(self.run)
        self.assertIsNone(rows[1][1])

    def test_nothing_ran_fails(self):
        write_point(self.run, "sweep_tt_temp_27_vdd_1.8", 0, 0, text="")
        with self.assertRaises(SweepError):
            sweep_table.table(sweep_table.collect(self.run))

    def test_missing_run_fails(self):
        with self.assertRaises(SweepError):
            sweep_table.collect(self.run / "absent")


if __name__ == "__main__":
    unittest.main()
