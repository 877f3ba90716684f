"""Tests of the plot scripts' readers."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

LOCK_CASE = ROOT / "tests/cases/plot_lock"


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def step(x, threshold):
    # steep falling inverter from 1 to 0, clamped so that exp cannot overflow
    return 1 / (1 + math.exp(max(-500.0, min(500.0, (x - threshold) / 0.005))))


def butterfly(threshold_a, threshold_b):
    sweep = [-0.1 + 0.001 * index for index in range(1201)]
    q_forced = {"v(xcell.q)": sweep, "v(xcell.qb)": [step(x, threshold_a) for x in sweep]}
    qb_forced = {"v(xcell.q)": [step(x, threshold_b) for x in sweep], "v(xcell.qb)": sweep}
    return q_forced, qb_forced


class Columns(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_file(self):
        path = write(self.folder.name, "wave.txt",
                     " time  v(clk)  v(q0) \n 0.0e+00 0.0 1.8\n 1.0e-09 1.8 1.7\n 2.0e-09 1.8 0.1\n")
        columns = plots.read_columns(path)
        self.assertEqual(list(columns), ["time", "v(clk)", "v(q0)"])
        self.assertEqual(columns["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(columns["v(q0)"], [1.8, 1.7, 0.1])

    def test_missing_file_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_columns(Path(self.folder.name) / "absent.txt")

    def test_garbled_files_fail(self):
        garbled = {
            "ragged": "time v(clk)\n0 0\n1e-9\n2e-9 1.8\n",
            "text": "time v(clk)\n0 0\n1e-9 high\n2e-9 1.8\n",
            "nan": "time v(clk)\n0 0\n1e-9 nan\n2e-9 1.8\n",
            "header only": "time v(clk)\n",
            "repeated name": "time v(clk) v(clk)\n0 0 0\n1e-9 1 1\n2e-9 1.8 1.8\n",
        }
        for name, text in garbled.items():
            with self.subTest(name):
                path = write(self.folder.name, "wave.txt", text)
                with self.assertRaises(plots.InputError):
                    plots.read_columns(path)


class Figures(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_log(self):
        log = write(self.folder.name, "run.log",
                    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "qcrit_cell_fc = 6.4964843750e+01\nqcrit_plain_fc = 2.3339843750e+01\n"
                    "ratio = 2.7834309623e+00\ncode = 9\n")
        figures = plots.read_figures(log)
        self.assertEqual(figures, {"qcrit_cell_fc": 64.96484375, "qcrit_plain_fc": 23.33984375,
                                   "ratio": 2.7834309623, "code": 9.0})

    def test_figure_printed_twice_with_two_values_fails(self):
        log = write(self.folder.name, "run.log", "code = 9\ncode = 8\nratio = 2.5\n")
        figures = plots.read_figures(log)
        self.assertEqual(plots.figure(figures, "ratio", log), 2.5)
        with self.assertRaises(plots.InputError):
            plots.figure(figures, "code", log)

    def test_missing_figure_fails(self):
        log = write(self.folder.name, "run.log", "code = 9\n")
        with self.assertRaises(plots.InputError):
            plots.figure(plots.read_figures(log), "ratio", log)

    def test_missing_log_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_figures(Path(self.folder.name) / "run.log")

    def test_run_conditions(self):
        self.assertEqual(plots.run_conditions(Path("tt_temp_-40.0_vdd_1.45")),
                         ("tt", {"temp": "-40.0", "vdd": "1.45"}))
        self.assertEqual(plots.run_conditions(Path("fs_temp_27_vdd_1.8")), ("fs", {"temp": "27", "vdd": "1.8"}))
        self.assertEqual(plots.run_conditions(Path("cross_ss_cold_1v45")), ("cross_ss_cold_1v45", {}))


class CriticalCharge(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def ratio_run(self, text):
        out = Path(self.folder.name) / "ratio"
        write(out, "spec/qcrit_ratio/ff_temp_27_vdd_1.8/run.log", text)
        return out

    def test_known_run(self):
        out = self.ratio_run("qcrit_cell_fc = 58.285\nqcrit_plain_fc = 23.988\nratio = 2.4297\n")
        entry = plots.qcrit_ratio_figures(out)
        self.assertEqual(entry["corner"], "ff")
        self.assertEqual((entry["cell"], entry["plain"], entry["ratio"]), (58.285, 23.988, 2.4297))

    def test_missing_ratio_fails(self):
        out = self.ratio_run("qcrit_cell_fc = 58.285\nqcrit_plain_fc = 23.988\n")
        with self.assertRaises(plots.InputError):
            plots.qcrit_ratio_figures(out)

    def test_ratio_that_does_not_match_fails(self):
        out = self.ratio_run("qcrit_cell_fc = 58.285\nqcrit_plain_fc = 23.988\nratio = 0\n")
        with self.assertRaises(plots.InputError):
            plots.qcrit_ratio_figures(out)

    def test_run_with_no_figure_fails(self):
        out = self.ratio_run("qcrit_ratio: 2 check(s) failed, no figure\n")
        with self.assertRaises(plots.InputError):
            plots.qcrit_ratio_figures(out)

    def test_missing_run_fails(self):
        with self.assertRaises(plots.InputError):
            plots.qcrit_ratio_figures(Path(self.folder.name) / "absent")
        with self.assertRaises(plots.InputError):
            plots.qcrit_figures(Path(self.folder.name) / "absent")

    def test_zero_qcrit_fails(self):
        out = Path(self.folder.name) / "qcrit"
        write(out, "spec/qcrit/tt_temp_85_vdd_1.45/run.log", "qcrit_fc = 0\n")
        with self.assertRaises(plots.InputError):
            plots.qcrit_figures(out)


class Butterfly(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)

    def test_lobes_in_both_orders(self):
        # thresholds 0.4 and 0.7 leave boxes of 0.4 by 0.3 (q at 0) and 0.6 by 0.7 (q at 1)
        squares = plots.butterfly_squares(*butterfly(0.4, 0.7))
        self.assertAlmostEqual(squares["q0"]["side"], 0.3, delta=0.02)
        self.assertAlmostEqual(squares["q1"]["side"], 0.6, delta=0.02)
        self.assertAlmostEqual(plots.read_snm(squares), 0.3, delta=0.02)

        squares = plots.butterfly_squares(*butterfly(0.6, 0.3))
        self.assertAlmostEqual(squares["q0"]["side"], 0.6, delta=0.02)
        self.assertAlmostEqual(squares["q1"]["side"], 0.3, delta=0.02)
        self.assertAlmostEqual(plots.read_snm(squares), 0.3, delta=0.02)

    def test_square_sits_in_its_lobe(self):
        squares = plots.butterfly_squares(*butterfly(0.4, 0.7))
        low = squares["q0"]
        self.assertGreaterEqual(low["q"], -0.02)
        self.assertLessEqual(low["q"] + low["side"], 0.42)
        self.assertGreaterEqual(low["qb"], 0.68)
        high = squares["q1"]
        self.assertGreaterEqual(high["q"], 0.38)
        self.assertLessEqual(high["qb"] + high["side"], 0.72)

    def test_one_stable_point_fails(self):
        q_forced, qb_forced = butterfly(0.4, 0.7)
        qb_forced["v(xcell.q)"] = [0.5] * len(qb_forced["v(xcell.qb)"])
        with self.assertRaises(plots.InputError):
            plots.butterfly_squares(q_forced, qb_forced)

    def test_missing_vector_fails(self):
        q_forced, qb_forced = butterfly(0.4, 0.7)
        del q_forced["v(xcell.qb)"]
        with self.assertRaises(plots.InputError):
            plots.butterfly_squares(q_forced, qb_forced)

    def test_folded_curve_fails(self):
        q_forced, qb_forced = butterfly(0.4, 0.7)
        q_forced["v(xcell.qb)"] = list(q_forced["v(xcell.q)"])
        with self.assertRaises(plots.InputError):
            plots.butterfly_squares(q_forced, qb_forced)

    def test_netlist_of(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.InputError):
                plots.netlist_of(folder)
            write(folder, "cells.spice", "* The cells of bench plot_butterfly\n* palcap_cell, extracted by Magic\n")
            self.assertEqual(plots.netlist_of(folder), "palcap_cell extracted by Magic")
            write(folder, "cells.spice", ".subckt palcap_cell BL BLB WL VDD VSS\n.ends\n")
            self.assertEqual(plots.netlist_of(folder), "palcap_cell schematic")
            write(folder, "cells.spice", ".subckt palcap_sense a b\n.ends\n")
            with self.assertRaises(plots.InputError):
                plots.netlist_of(folder)


class ReadAccess(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)

    def columns(self, q0):
        return {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9],
                "v(clk)": [0.0, 0.0, 1.8, 1.8, 1.8],
                "v(q0)": q0}

    def test_rising_and_falling_output(self):
        clock, output = plots.read_access(self.columns([0.0, 0.0, 0.0, 1.8, 1.8]))
        self.assertAlmostEqual(clock, 1.5e-9)
        self.assertAlmostEqual(output, 2.5e-9)
        clock, output = plots.read_access(self.columns([1.8, 1.8, 1.8, 1.8, 0.0]))
        self.assertAlmostEqual(output - clock, 2.0e-9)

    def test_output_that_does_not_change_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_access(self.columns([0.0] * 5))

    def test_missing_vectors_fail(self):
        for name in ("time", "v(clk)", "v(q0)"):
            with self.subTest(name):
                columns = self.columns([0.0, 0.0, 0.0, 1.8, 1.8])
                del columns[name]
                with self.assertRaises(plots.InputError):
                    plots.read_access(columns)

    def test_clock_that_never_rises_fails(self):
        columns = self.columns([0.0, 0.0, 0.0, 1.8, 1.8])
        columns["v(clk)"] = [1.8] * 5
        with self.assertRaises(plots.InputError):
            plots.read_access(columns)


class LockCodes(unittest.TestCase):
    def setUp(self):
        print(f"\ntest_plots: {self.id().split('.')[-1]}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_case(self):
        codes = plots.lock_codes(LOCK_CASE)
        self.assertEqual(codes["macro"], {"tt": 5, "ss": 3, "ff": 7, "sf": 4, "fs": 6})
        self.assertEqual(codes["model"], {"tt": 5, "ss": 4, "ff": 7})

    def test_model_alone_missing_is_accepted(self):
        write(self.folder.name, "spec/macro/tt/run.log", "code = 9\n")
        self.assertEqual(plots.lock_codes(self.folder.name), {"macro": {"tt": 9}, "model": {}})

    def test_garbled_codes_fail(self):
        garbled = {
            "fraction": ("spec/macro/tt/run.log", "code = 3.5\n"),
            "out of range": ("spec/macro/tt/run.log", "code = 16\n"),
            "no figure": ("spec/macro/tt/run.log", "errors = 0\n"),
            "two values": ("spec/macro/tt/run.log", "code = 3\ncode = 4\n"),
            "model without figure": ("spec/model_blocks/tt/command.log", "model: no lock\n"),
        }
        for name, (log, text) in garbled.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write(folder, "spec/macro/tt/run.log", "code = 9\n")
                write(folder, log, text)
                with self.assertRaises(plots.InputError):
                    plots.lock_codes(folder)

    def test_macro_corner_without_log_fails(self):
        write(self.folder.name, "spec/macro/tt/run.log", "code = 9\n")
        (Path(self.folder.name) / "spec/macro/ss").mkdir(parents=True)
        with self.assertRaises(plots.InputError):
            plots.lock_codes(self.folder.name)

    def test_no_macro_run_fails(self):
        write(self.folder.name, "spec/model_blocks/tt/command.log", "model_code = 9\n")
        with self.assertRaises(plots.InputError):
            plots.lock_codes(self.folder.name)


if __name__ == "__main__":
    unittest.main()
