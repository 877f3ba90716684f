"""Tests of the delay line and decoder generator."""

import importlib.util
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/gen_cells.py"
CELLS = ("palcap_delay", "palcap_decoder")


def written_copy(folder):
    """A copy of the generator in folder, with the cells it writes."""
    copy = Path(folder)
    (copy / "scripts").mkdir()
    (copy / "cells").mkdir()
    for script in (SCRIPT, "scripts/generated.py"):
        (copy / script).write_text((ROOT / script).read_text())
    subprocess.run([sys.executable, str(copy / SCRIPT)], check=True, capture_output=True)
    return copy


def generator():
    """The generator as a module, so a test can change its constants."""
    spec = importlib.util.spec_from_file_location("gen_cells", ROOT / SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "scripts"))
    return module


def check(root):
    return subprocess.run([sys.executable, str(root / SCRIPT), "--check"], capture_output=True, text=True)


class Check(unittest.TestCase):
    def test_committed_cells_are_current(self):
        done = check(ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        for cell in CELLS:
            self.assertIn(f"checked cells/{cell}.spice", done.stdout)

    def test_changed_size_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = written_copy(folder)
            path = copy / "cells/palcap_decoder.spice"
            text = path.read_text()
            edited = text.replace("xmnw3 WL3 r3_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.0", "xmnw3 WL3 r3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0")
            self.assertNotEqual(edited, text)
            path.write_text(edited)
            done = check(copy)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("palcap_decoder.spice", done.stderr)
            self.assertNotIn("palcap_delay.spice", done.stderr)

    def test_changed_comment_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = written_copy(folder)
            path = copy / "cells/palcap_delay.spice"
            path.write_text(path.read_text().replace("* run and inject\n", "* run\n"))
            done = check(copy)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("palcap_delay.spice", done.stderr)

    def test_missing_cell_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = written_copy(folder)
            (copy / "cells/palcap_delay.spice").unlink()
            done = check(copy)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("palcap_delay.spice", done.stderr)


class Devices(unittest.TestCase):
    def devices(self, cell):
        lines = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
        return [line.split(" $ ")[0] for line in lines if line.startswith("xm")]

    def test_every_mosfet_has_junctions_and_no_multiplier(self):
        for cell in CELLS:
            for line in self.devices(cell):
                for key in ("w", "l", "ad", "as", "pd", "ps"):
                    self.assertRegex(line, rf" {key}=[0-9.]+( |$)", line)
                self.assertNotRegex(line, r" m=", line)

    def test_device_counts(self):
        # delay: 8 code inverses, 32 predecode, 64 select, 12 input, 6 run and inject, 110 steps, 6 output
        self.assertEqual(len(self.devices("palcap_delay")), 238)
        # decoder: 8 complements, 48 predecode, 128 row gates and drivers
        self.assertEqual(len(self.devices("palcap_decoder")), 184)

    def test_junctions_follow_the_width(self):
        for cell in CELLS:
            for line in self.devices(cell):
                width = float(re.search(r" w=([0-9.]+)", line).group(1))
                self.assertAlmostEqual(float(re.search(r" ad=([0-9.]+)", line).group(1)), width * 0.29, places=6, msg=line)
                self.assertAlmostEqual(float(re.search(r" pd=([0-9.]+)", line).group(1)), 2 * (width + 0.29), places=6, msg=line)


class DelayLine(unittest.TestCase):
    def test_input_pairs_leave_the_steps_alone(self):
        module = generator()
        lines = module.delay_lines()
        module.INPUT_PAIRS += 1
        longer = module.delay_lines()
        devices = [line for line in lines if line.startswith("xm")]
        self.assertEqual(len([line for line in longer if line.startswith("xm")]), len(devices) + 4)
        tail = lines[lines.index("* run and inject"):]
        self.assertEqual(longer[longer.index("* run and inject"):], tail)

    def test_pmos_off_at_rest_are_long(self):
        # nets that are low while IN is low: IN, the rising input stages, start, run and the steps
        rest_low = re.compile(r"(IN|VSS|in\d*[02468]|start|run|step\d+)$")
        lines = (ROOT / "cells/palcap_delay.spice").read_text().splitlines()
        for line in (line.split(" $ ")[0] for line in lines if line.startswith("xm")):
            fields = line.split()
            if fields[5].endswith("pfet_01v8") and not rest_low.match(fields[2]):
                self.assertGreaterEqual(float(re.search(r" l=([0-9.]+)", line).group(1)), 0.25, line)


if __name__ == "__main__":
    unittest.main()
