"""Tests of the wall and CPU time report."""

import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMED = [sys.executable, str(ROOT / "scripts/timed.py")]


def report(output):
    found = re.search(r"took [0-9.]+ min \(([0-9.]+) s\) of wall time and [0-9.]+ min \(([0-9.]+) s\) of CPU", output)
    return float(found.group(1)), float(found.group(2))


class Timed(unittest.TestCase):
    def test_busy_child_counts_as_cpu(self):
        busy = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass"
        done = subprocess.run(TIMED + [sys.executable, "-c", busy], capture_output=True, text=True, check=True)
        wall, cpu = report(done.stdout)
        self.assertGreater(cpu, 1.2)
        self.assertLess(cpu, 3.5)
        self.assertGreater(wall, 1.2)

    def test_sleeping_child_counts_as_wall_only(self):
        done = subprocess.run(TIMED + ["sleep", "1.5"], capture_output=True, text=True, check=True)
        wall, cpu = report(done.stdout)
        self.assertGreater(wall, 1.2)
        self.assertLess(cpu, 0.6)

    def test_failing_command_keeps_its_status(self):
        done = subprocess.run(TIMED + ["false"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("took", done.stdout)

    def test_missing_command_fails(self):
        done = subprocess.run(TIMED, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
