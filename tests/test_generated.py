"""Tests of the write-or-check step that the deck and cell generators share."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from generated import write_or_check  # noqa: E402


class WriteOrCheck(unittest.TestCase):
    def run_quietly(self, *args):
        with contextlib.redirect_stdout(io.StringIO()):
            write_or_check(*args)

    def test_written_files_then_pass_the_check(self):
        with tempfile.TemporaryDirectory() as tmp:
            root = Path(tmp)
            files = [(root / "a.sp", "first\n"), (root / "b.sp", "second\n")]
            self.run_quietly(root, files, False, "gen")
            self.assertEqual((root / "b.sp").read_text(), "second\n")
            self.run_quietly(root, files, True, "gen")

    def test_a_changed_file_fails_and_is_named(self):
        with tempfile.TemporaryDirectory() as tmp:
            root = Path(tmp)
            (root / "a.sp").write_text("first\n")
            (root / "b.sp").write_text("edited by hand\n")
            with self.assertRaises(SystemExit) as stop:
                self.run_quietly(root, [(root / "a.sp", "first\n"), (root / "b.sp", "second\n")], True, "gen")
            self.assertIn("b.sp", str(stop.exception))
            self.assertNotIn("a.sp", str(stop.exception))
            self.assertEqual((root / "b.sp").read_text(), "edited by hand\n")

    def test_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            root = Path(tmp)
            with self.assertRaises(SystemExit) as stop:
                self.run_quietly(root, [(root / "a.sp", "first\n")], True, "gen")
            self.assertIn("a.sp", str(stop.exception))


if __name__ == "__main__":
    unittest.main()
