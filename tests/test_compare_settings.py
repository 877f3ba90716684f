"""Tests of the settings comparison."""

import contextlib
import io
import math
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import compare_settings  # noqa: E402
from compare_settings import CompareError, Comparison, absolute, exact, relative  # noqa: E402

CASES = ROOT / "tests" / "cases"
STRICT = CASES / "settings_strict"
CLOSE = CASES / "settings_close"
FAR = CASES / "settings_far"
CONFIG = ROOT / "signoff" / "palcap.toml"

# figures that the command benches print
COMMAND_FIGURES = {
    "flow": ["setup_slack_ns", "hold_slack_ns", "violations"],
    "logic": ["failures"],
    "model": ["transistor_code", "transistor_access_ns", "access_error_pct", "model_code", "model_fail",
              "model_cal_cycles", "model_access_ns", "model_errors", "qcrit_fc", "upset_errors", "first_upset_fc"],
    "model_blocks": ["model_code", "model_fail", "model_cal_cycles", "model_access_ns", "model_errors", "qcrit_fc",
                     "upset_errors", "first_upset_fc"],
}


def run(*argv):
    """Exit status, stdout and stderr of the script's main."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = compare_settings.main([str(word) for word in argv])
    return status, out.getvalue(), err.getvalue()


def deck_figures(text):
    """Names that a deck prints as whole figure lines: echo, print and meas with find or when."""
    names = set(re.findall(r"(?im)^\s*echo\s+\"?(\w+) = ", text))
    for line in re.findall(r"(?im)^\s*print\s+(.+)$", text):
        names |= set(line.split())
    names |= set(re.findall(r"(?im)^\s*\.?meas\w*\s+tran\s+(\w+)\s+(?:when|find|param)", text))
    return names


def comparison(strict, value, tolerance):
    return compare_settings.judge(Comparison("figure", "qcrit", "qcrit_fc", "tt", "tt", strict, "trap", value, tolerance))


class Tolerances(unittest.TestCase):
    def test_no_placeholder_remains(self):
        print("compare_settings: checking every tolerance for a value and a reason")
        for key, tolerance in compare_settings.TOLERANCES.items():
            with self.subTest(key=key):
                self.assertFalse(tolerance.placeholder)
                self.assertIsNotNone(tolerance.value)
                self.assertTrue(math.isfinite(tolerance.value))
                self.assertGreaterEqual(tolerance.value, 0)
                if tolerance.kind != "exact":
                    self.assertGreater(tolerance.value, 0)
                self.assertTrue(tolerance.basis.strip())

    def test_every_bench_figure_has_a_tolerance(self):
        config = compare_settings.tomllib.loads(CONFIG.read_text())
        for bench in config["bench"]:
            if "deck" in bench:
                names = deck_figures((ROOT / bench["deck"]).read_text())
            else:
                names = set(COMMAND_FIGURES[bench["name"]])
            print(f"compare_settings: {bench['name']} prints {len(names)} figures")
            self.assertTrue(names, bench["name"])
            for name in sorted(names):
                with self.subTest(bench=bench["name"], figure=name):
                    self.assertIsNotNone(compare_settings.tolerance_of(bench["name"], name.lower()))

    def test_resolutions(self):
        step = 256 / 2**16
        self.assertAlmostEqual(compare_settings.tolerance_of("qcrit", "qcrit_fc").value, 4 * step)
        self.assertAlmostEqual(compare_settings.tolerance_of("qcrit_ratio", "qcrit_plain_fc").value, 4 * step)
        self.assertAlmostEqual(compare_settings.tolerance_of("offset", "offset_mv").value, 4 * 300 / 2**13)
        self.assertAlmostEqual(compare_settings.tolerance_of("offset", "skew_mv").value, 4 * 600 / 2**13)
        self.assertAlmostEqual(compare_settings.tolerance_of("delay", "delay_code15_ps").value, 5)
        self.assertAlmostEqual(compare_settings.tolerance_of("delay", "step_ps").value, 10 / 15)
        self.assertAlmostEqual(compare_settings.tolerance_of("snm", "read_snm_mv").value, 2.9)
        self.assertEqual(compare_settings.tolerance_of("cosim", "lock_code").kind, "exact")
        self.assertEqual(compare_settings.tolerance_of("macro", "errors").kind, "exact")
        self.assertEqual(compare_settings.tolerance_of("model_blocks", "model_code").kind, "exact")

    def test_bench_key_wins_over_pattern(self):
        self.assertAlmostEqual(compare_settings.tolerance_of("model_blocks", "qcrit_fc").value, 4 * 256 / 2**16 + 0.001)
        self.assertIsNone(compare_settings.tolerance_of("nokit", "unknown_figure"))

    def test_placeholder_disagrees(self):
        self.assertEqual(comparison(1.0, 1.0, absolute(None, "fC", "not set")).reason, "tolerance not set")


class Judge(unittest.TestCase):
    def test_absolute_edge(self):
        tolerance = absolute(0.015625, "fC", "test")
        self.assertTrue(comparison(50.0, 50.015, tolerance).agrees)
        self.assertTrue(comparison(50.0, 49.985, tolerance).agrees)
        self.assertFalse(comparison(50.0, 50.016, tolerance).agrees)
        self.assertFalse(comparison(50.0, 49.984, tolerance).agrees)

    def test_difference_sign(self):
        self.assertAlmostEqual(comparison(50.0, 50.01, exact("test")).difference, 0.01)
        self.assertAlmostEqual(comparison(50.0, 49.99, exact("test")).difference, -0.01)

    def test_relative_edge(self):
        tolerance = relative(0.5, "test")
        self.assertTrue(comparison(200.0, 200.99, tolerance).agrees)
        self.assertFalse(comparison(200.0, 201.01, tolerance).agrees)
        self.assertFalse(comparison(-200.0, -201.01, tolerance).agrees)

    def test_exact(self):
        self.assertTrue(comparison(9, 9, exact("test")).agrees)
        self.assertFalse(comparison(9, 10, exact("test")).agrees)

    def test_missing_value_disagrees(self):
        self.assertEqual(comparison(9, None, exact("test")).reason, "no value")
        self.assertEqual(comparison(None, 9, exact("test")).reason, "not in the strict run")

    def test_worst_in_both_orders(self):
        tolerance = absolute(1, "mV", "test")
        small = comparison(10.0, 10.2, tolerance)
        large = comparison(10.0, 9.3, tolerance)
        self.assertIs(compare_settings.worst([small, large]), large)
        self.assertIs(compare_settings.worst([large, small]), large)
        missing = comparison(10.0, None, tolerance)
        self.assertIs(compare_settings.worst([missing, large]), missing)
        self.assertIs(compare_settings.worst([large, missing]), missing)


class Rows(unittest.TestCase):
    def setUp(self):
        _, self.rows = compare_settings.read_config(CONFIG)

    def test_verdict_differs(self):
        strict = {("model_lock_code", "tt", 1): 12.0}
        setting = {("model_lock_code", "tt", 1): 13.0}
        found = compare_settings.compare_rows(strict, [("trap", setting)], ["tt"], self.rows)
        verdicts = [one for one in found if one.section == "verdict"]
        self.assertEqual(len(verdicts), 1)
        self.assertEqual(verdicts[0].reason, "verdict differs")

    def test_verdict_differs_within_tolerance(self):
        strict = {("qcrit", "tt", 1): 12.0}
        setting = {("qcrit", "tt", 1): 11.99}
        found = compare_settings.compare_rows(strict, [("trap", setting)], ["tt"], self.rows)
        values = [one for one in found if one.section == "row"]
        verdicts = [one for one in found if one.section == "verdict"]
        self.assertTrue(values[0].agrees)
        self.assertFalse(verdicts[0].agrees)

    def test_sigma_tolerance_scaled(self):
        tolerance = compare_settings.row_tolerance(self.rows["sense_offset_sigma"], "tt vdd=1.45, sigma of 30 samples")
        self.assertAlmostEqual(tolerance.value, 4 * 300 / 2**13 * math.sqrt(30 / 29))

    def test_unknown_row_fails(self):
        with self.assertRaises(CompareError):
            compare_settings.compare_rows({("nokit_row", "tt", 1): 1.0}, [("trap", {("nokit_row", "tt", 1): 1.0})], ["tt"], self.rows)


class KnownAnswer(unittest.TestCase):
    def test_close_setting_agrees(self):
        print("compare_settings: comparing the close case")
        status, out, err = run("--strict", f"gear={STRICT}", "--setting", f"trap={CLOSE}", "--config", CONFIG)
        self.assertEqual(status, 0, err)
        self.assertIn("| trap | 22 | 22 | none | agrees |", out)
        self.assertIn("| qcrit | qcrit_fc | tt_vdd_1.45_temp_85 | 50 | 50.015 | trap +0.015 |", out)
        self.assertNotIn("DISAGREE", out)
        self.assertIn("reading gear", err)

    def test_far_setting_disagrees(self):
        print("compare_settings: comparing the far case")
        status, out, _ = run("--strict", f"gear={STRICT}", "--setting", f"trap={FAR}", "--config", CONFIG)
        self.assertEqual(status, 1)
        self.assertIn("| qcrit | qcrit_fc | tt_vdd_1.45_temp_85 | 50 | 50.016 | trap +0.016 |", out)
        self.assertIn("| offset | offset_mv | tt_vdd_1.45_sample_2 (worst of 2 at tt) | -2.25 | -2.45 | trap -0.2 |", out)
        self.assertIn("| trap | model_blocks | model_code | tt | 9 | 10 | +1 | over tolerance |", out)
        self.assertIn("| trap | 22 | 13 | model_blocks, offset, qcrit | disagrees |", out)

    def test_both_settings_in_one_table(self):
        status, out, _ = run("--strict", f"gear={STRICT}", "--setting", f"close={CLOSE}", "--setting", f"far={FAR}",
                             "--config", CONFIG)
        self.assertEqual(status, 1)
        self.assertIn("| close | 22 | 22 | none | agrees |", out)
        self.assertIn("| far | 22 | 13 | model_blocks, offset, qcrit | disagrees |", out)

    def test_meas_lines_with_more_words_are_no_figures(self):
        found = compare_settings.read_run(STRICT / "spec/qcrit/tt_vdd_1.45_temp_85")
        self.assertNotIn(("tr", 1), found)
        self.assertEqual(found[("qcrit_fc", 1)], 50.0)

    def test_figure_missing_in_setting_disagrees(self):
        with tempfile.TemporaryDirectory() as work:
            setting = Path(work) / "setting"
            shutil.copytree(STRICT, setting)
            log = setting / "spec/offset/tt_vdd_1.45_sample_1/run.log"
            log.write_text(log.read_text().replace("skew_mv = 219.5\n", "skew_mv = failed\n"))
            status, out, _ = run("--strict", f"gear={STRICT}", "--setting", f"trap={setting}", "--config", CONFIG)
        self.assertEqual(status, 1)
        self.assertIn("| trap | offset | skew_mv | tt_vdd_1.45_sample_1 | 219.5 |  |  | no value |", out)

    def test_figure_missing_in_strict_disagrees(self):
        with tempfile.TemporaryDirectory() as work:
            setting = Path(work) / "setting"
            shutil.copytree(STRICT, setting)
            log = setting / "spec/offset/tt_vdd_1.45_sample_1/run.log"
            log.write_text(log.read_text() + "extra_mv = 1\n")
            status, out, _ = run("--strict", f"gear={STRICT}", "--setting", f"trap={setting}", "--config", CONFIG)
        self.assertEqual(status, 1)
        self.assertIn("not in the strict run", out)


class BadInput(unittest.TestCase):
    def broken(self, change):
        """Exit status and stderr with a copy of the strict case, changed, as the setting."""
        with tempfile.TemporaryDirectory() as work:
            setting = Path(work) / "setting"
            shutil.copytree(STRICT, setting)
            change(setting)
            status, out, err = run("--strict", f"gear={STRICT}", "--setting", f"trap={setting}", "--config", CONFIG)
        self.assertEqual(status, 2, out)
        self.assertEqual(out, "")
        return err

    def test_missing_folder(self):
        status, out, err = run("--strict", f"gear={STRICT}", "--setting", f"trap={CASES / 'settings_nokit'}", "--config", CONFIG)
        self.assertEqual(status, 2)
        self.assertIn("is not a folder", err)

    def test_missing_values(self):
        err = self.broken(lambda folder: (folder / "spec/values.csv").unlink())
        self.assertIn("values.csv is missing", err)

    def test_missing_log(self):
        err = self.broken(lambda folder: (folder / "spec/qcrit/tt_vdd_1.45_temp_85/run.log").unlink())
        self.assertIn("has no run.log", err)

    def test_missing_command_log(self):
        err = self.broken(lambda folder: (folder / "spec/model_blocks/tt/command.log").unlink())
        self.assertIn("has no command.log", err)

    def test_missing_run_folder(self):
        err = self.broken(lambda folder: shutil.rmtree(folder / "spec/offset/tt_vdd_1.45_sample_2"))
        self.assertIn("is only in the output of the strict setting", err)

    def test_unfinished_run(self):
        err = self.broken(lambda folder: (folder / "report.json").unlink())
        self.assertIn("stopped", err)

    def test_garbled_value(self):
        def garble(folder):
            path = folder / "spec/values.csv"
            path.write_text(path.read_text().replace("qcrit,tt vdd=1.45 temp=85,50.0,", "qcrit,tt vdd=1.45 temp=85,5O.0,"))
        err = self.broken(garble)
        self.assertIn("has no number", err)

    def test_short_line(self):
        def garble(folder):
            path = folder / "spec/values.csv"
            path.write_text(path.read_text() + "model_lock_code,tt\n")
        err = self.broken(garble)
        self.assertIn("fields", err)

    def test_long_line(self):
        def garble(folder):
            path = folder / "spec/values.csv"
            path.write_text(path.read_text() + "model_lock_code,tt,9,,configured,extra\n")
        err = self.broken(garble)
        self.assertIn("fields", err)

    def test_missing_columns(self):
        err = self.broken(lambda folder: (folder / "spec/values.csv").write_text("row,place,number\nqcrit,tt,50\n"))
        self.assertIn("lacks the columns", err)

    def test_garbled_log(self):
        def garble(folder):
            path = folder / "spec/qcrit/tt_vdd_1.45_temp_85/run.log"
            path.write_text(path.read_text().replace("qcrit_fc = 50.0", "qcrit_fc = 5O.0"))
        err = self.broken(garble)
        self.assertIn("has no number", err)

    def test_strict_values_missing(self):
        with tempfile.TemporaryDirectory() as work:
            strict = Path(work) / "strict"
            shutil.copytree(STRICT, strict)
            (strict / "spec/values.csv").unlink()
            status, _, err = run("--strict", f"gear={strict}", "--setting", f"trap={CLOSE}", "--config", CONFIG)
        self.assertEqual(status, 2)
        self.assertIn("values.csv is missing", err)

    def test_unreadable_config(self):
        status, _, err = run("--strict", f"gear={STRICT}", "--setting", f"trap={CLOSE}", "--config", CASES / "nokit.toml")
        self.assertEqual(status, 2)
        self.assertIn("can't read the configuration", err)


if __name__ == "__main__":
    unittest.main()
