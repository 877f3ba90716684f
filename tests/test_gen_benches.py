"""Tests of the access schedule behind the macro and split decks."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402


class Schedule(unittest.TestCase):
    def test_macro_reads_all_words_both_patterns(self):
        steps, last = gen_benches.macro_schedule()
        reads = [(cycle, word, data) for cycle, kind, word, data in steps if kind == "r"]
        self.assertEqual(len(reads), 36)
        self.assertEqual(sorted(word for _, word, _ in reads[:16]), list(range(16)))
        self.assertEqual(sorted(word for _, word, _ in reads[16:32]), list(range(16)))
        self.assertEqual(reads[0][2], 0x5555)
        self.assertEqual(reads[16][2], 0x5555)
        self.assertEqual(reads[16][1] % 2, 1)
        self.assertEqual(last, 95)

    def test_every_read_flips_q(self):
        for schedule in (gen_benches.macro_schedule, gen_benches.split_schedule):
            steps, _ = schedule()
            gen_benches.check_schedule(steps)

    def test_read_that_keeps_q_is_refused(self):
        steps = [(1, "w", 0, 0xAAAA), (2, "cal", 0, None), (3, "w", 1, 0xAAAA), (4, "r", 1, 0xAAAA)]
        with self.assertRaises(SystemExit):
            gen_benches.check_schedule(steps)

    def test_read_of_unwritten_data_is_refused(self):
        steps = [(1, "w", 0, 0xAAAA), (2, "cal", 0, None), (3, "r", 1, 0x5555)]
        with self.assertRaises(SystemExit):
            gen_benches.check_schedule(steps)

    def test_pin_levels_of_a_write(self):
        steps = [(3, "w", 0b1010, 0x00F1)]
        levels = gen_benches.pins(steps, 5)
        self.assertEqual([levels[f"a{bit}"][3] for bit in range(4)], [0, 1, 0, 1])
        self.assertEqual([levels[f"d{bit}"][3] for bit in range(16)], [1, 0, 0, 0, 1, 1, 1, 1] + [0] * 8)
        self.assertEqual((levels["en"][3], levels["we"][3]), (1, 1))
        self.assertEqual((levels["en"][2], levels["en"][4]), (0, 0))

    def test_pwl_edge_lands_before_the_clock(self):
        line = gen_benches.pwl("en", [0, 1, 1, 0])
        self.assertIn(f"{gen_benches.edge(1) - gen_benches.SETUP_NS:g}n 0", line)
        self.assertIn(f"{gen_benches.edge(3) - gen_benches.SETUP_NS:g}n {{vdd}}", line)


class Decks(unittest.TestCase):
    def test_committed_decks_are_current(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--check"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_stale_deck_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            (copy / "scripts").mkdir()
            (copy / "benches").mkdir()
            (copy / "scripts/gen_benches.py").write_text((ROOT / "scripts/gen_benches.py").read_text())
            subprocess.run([sys.executable, str(copy / "scripts/gen_benches.py")], check=True, capture_output=True)
            deck = copy / "benches/macro.sp"
            text = deck.read_text()
            edited = text.replace("\ntran 100p", "\ntran 200p")
            self.assertNotEqual(edited, text)
            deck.write_text(edited)
            done = subprocess.run([sys.executable, str(copy / "scripts/gen_benches.py"), "--check"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("macro.sp", done.stderr)


if __name__ == "__main__":
    unittest.main()


class ComposedTables(unittest.TestCase):
    """The macro deck's tables, as ngspice itself reads them."""

    def lengths(self, compose_lines):
        # Run each compose line through ngspice and read back the vector lengths
        names = [line.split()[1] for line in compose_lines]
        deck = ["compose check", "v1 a 0 1", "r1 a 0 1k", ".control", *compose_lines]
        for name in names:
            deck += [f"let size_{name} = length({name})", f"echo length {name} = $&size_{name}"]
        deck += [".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "check.sp"
            path.write_text("\n".join(deck))
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
        found = {}
        for line in result.stdout.splitlines():
            if line.startswith("length "):
                _, name, _, value = line.split()
                found[name] = int(float(value))
        self.assertEqual(sorted(found), sorted(names), result.stdout + result.stderr)
        return found

    def test_tables_keep_every_value(self):
        lines = [line for line in (ROOT / "benches" / "macro.sp").read_text().splitlines() if line.startswith("compose ")]
        self.assertEqual(len(lines), 3)
        found = self.lengths(lines)
        for line in lines:
            self.assertEqual(found[line.split()[1]], len(line.split()) - 3, line[:60])
        self.assertEqual(found["wl_expect"], 95)
        self.assertEqual(found["read_cycle"], 36)
        self.assertEqual(found["q_expect"], 36 * 16)

    def test_negative_values_are_merged(self):
        # A negative value after another value is read as a subtraction, the trap the codes avoid
        found = self.lengths(["compose trap values 16 -2 3"])
        self.assertEqual(found["trap"], 2)
