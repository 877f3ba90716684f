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
        before, pattern = gen_benches.macro_schedule()
        self.assertEqual(before, [(1, "w", 0, 0xAAAA)])
        self.assertEqual(len(pattern), 65)
        reads = [(word, data) for kind, word, data in pattern if kind == "r"]
        self.assertEqual(len(reads), 32)
        self.assertEqual(sorted(word for word, _ in reads[:16]), list(range(16)))
        self.assertEqual(sorted(word for word, _ in reads[16:]), list(range(16)))
        self.assertEqual(reads[0][1], 0x5555)
        self.assertEqual(reads[16], (1, 0x5555))

    def test_inverse_pass_alternates_writes_and_reads(self):
        _, pattern = gen_benches.macro_schedule()
        kinds = "".join(kind for kind, _, _ in pattern[33:])
        self.assertEqual(kinds, "wr" * 16)
        for write, read in zip(pattern[33::2], pattern[34::2]):
            self.assertEqual(write, ("w", read[1], read[2]))

    def test_idle_cycle_sits_between_two_reads_that_flip_q(self):
        _, pattern = gen_benches.macro_schedule()
        idles = [index for index, (kind, _, _) in enumerate(pattern) if kind == "i"]
        self.assertEqual(idles, [24])
        before, after = pattern[23], pattern[25]
        self.assertEqual((before[0], after[0]), ("r", "r"))
        self.assertEqual(before[2] ^ after[2], 0xFFFF)
        self.assertEqual(gen_benches.held_data(pattern, 24), before[2])
        self.assertEqual(gen_benches.access_bits("i", 0, None), "0" * (len(gen_benches.STIM_PINS) - 1))

    def test_idle_cycle_without_a_read_before_is_refused(self):
        with self.assertRaises(SystemExit):
            gen_benches.held_data([("w", 0, 0x5555), ("i", 0, None)], 1)

    def test_every_read_flips_q(self):
        for schedule in (gen_benches.macro_schedule, gen_benches.split_schedule, gen_benches.reference_schedule):
            before, pattern = schedule()
            for start in (4, gen_benches.NOMINAL_START, 2 + gen_benches.CAL_CYCLES_MAX):
                gen_benches.check_schedule(gen_benches.nominal_steps(before, pattern, start))

    def test_split_reads_both_values(self):
        before, pattern = gen_benches.split_schedule()
        self.assertEqual({data for _, _, data in pattern}, {0x5555, 0xAAAA})
        self.assertTrue(all(kind == "r" for kind, _, _ in pattern))

    def test_read_that_keeps_q_is_refused(self):
        steps = [(1, "w", 0, 0xAAAA), (2, "cal", 0, None), (3, "w", 1, 0xAAAA), (4, "r", 1, 0xAAAA)]
        with self.assertRaises(SystemExit):
            gen_benches.check_schedule(steps)

    def test_read_of_unwritten_data_is_refused(self):
        steps = [(1, "w", 0, 0xAAAA), (2, "cal", 0, None), (3, "r", 1, 0x5555)]
        with self.assertRaises(SystemExit):
            gen_benches.check_schedule(steps)

    def test_pin_levels_of_a_write(self):
        bits = gen_benches.access_bits("w", 0b1010, 0x00F1)
        self.assertEqual(len(bits), len(gen_benches.STIM_PINS) - 1)
        self.assertEqual(bits[:2], "11")
        self.assertEqual(bits[2:6], "0101")
        self.assertEqual(bits[6:], "10001111" + "0" * 8)

    def test_read_drives_no_data(self):
        bits = gen_benches.access_bits("r", 3, 0xFFFF)
        self.assertEqual(bits, "10" + "1100" + "0" * 16)
        self.assertEqual(gen_benches.access_bits(None, 0, 0), "0" * 22)

    def test_accesses_before_reset_land_before_their_edges(self):
        lines = gen_benches.stimulus("split", *gen_benches.split_schedule(), 9)
        delays = [float(line.split()[0][1:]) for line in lines if line.strip().startswith("#") and "pins" in line]
        # after the 300 ps output delay, cycle 0's write lands 8 ns before its edge and cycle 1's 20 ns later
        self.assertAlmostEqual(delays[0] + 0.3, gen_benches.edge(0) - gen_benches.SETUP_NS)
        self.assertAlmostEqual(delays[1], gen_benches.PERIOD_NS)


class Stimulus(unittest.TestCase):
    """The generated Icarus top, clocked as in the decks, with the replica passing at a chosen time."""

    def edges(self, name, ok_at_ns):
        bench = f"""`timescale 1ns / 1ps
module stim_tb;
  logic clk = 1'b0, rst_n = 1'b0, ok = 1'b0;
  logic [29:0] out;
  palcap_{name}_stim dut (.in({{clk, rst_n, ok}}), .out(out));
  initial begin
    #{gen_benches.FIRST_EDGE_NS - 0.05};
    forever begin clk = 1'b1; #10; clk = 1'b0; #10; end
  end
  initial #{gen_benches.edge(1) + 15} rst_n = 1'b1;
  initial #{ok_at_ns} ok = 1'b1;
  always @(posedge clk) $display("edge %b %b %b", out[24], out[22:1], out[0]);
  initial #2500 $finish;
endmodule
"""
        with tempfile.TemporaryDirectory() as folder:
            tb = Path(folder) / "stim_tb.sv"
            tb.write_text(bench)
            vvp = Path(folder) / "stim_tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/palcap_cal.sv"),
                            str(ROOT / f"benches/palcap_{name}_stim.sv"), str(tb)], check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
        rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("edge ")]
        self.assertGreater(len(rows), 40, result.stdout)
        return rows

    def check(self, name, schedule, ok_at_ns):
        before, pattern = schedule()
        rows = self.edges(name, ok_at_ns)
        for cycle, kind, word, data in before:
            self.assertEqual(rows[cycle][1], gen_benches.access_bits(kind, word, data))
        # ready is seen at the first rising edge after the falling edge that raised it
        start = next(index for index, row in enumerate(rows) if row[0] == "1")
        for index, (kind, word, data) in enumerate(pattern):
            self.assertEqual(rows[start + index][1], gen_benches.access_bits(kind, word, data), f"access {index}")
            self.assertEqual(rows[start + index][2], "0")
        self.assertEqual(rows[start + len(pattern)][2], "1")
        busy = {cycle for cycle, _, _, _ in before}
        for cycle in range(start):
            if cycle not in busy:
                self.assertEqual(rows[cycle][1], gen_benches.access_bits(None, 0, 0), f"cycle {cycle}")
        return start

    def test_split_pattern_follows_ready(self):
        # a pass sampled at the falling edge that ends cycle 8
        start = self.check("split", gen_benches.split_schedule, gen_benches.edge(8) + 5)
        self.assertEqual(start, 9)

    def test_macro_pattern_follows_ready(self):
        early = self.check("macro", gen_benches.macro_schedule, gen_benches.edge(5) + 5)
        late = self.check("macro", gen_benches.macro_schedule, gen_benches.edge(11) + 5)
        self.assertEqual(late - early, 6)


class Decks(unittest.TestCase):
    def test_committed_decks_are_current(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--check"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_stale_deck_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            (copy / "scripts").mkdir()
            (copy / "benches").mkdir()
            (copy / "cells").mkdir()
            for script in ("scripts/gen_benches.py", "scripts/generated.py"):
                (copy / script).write_text((ROOT / script).read_text())
            # the wordline deck takes the core's instances from its netlist
            (copy / "cells/palcap_core.spice").write_text((ROOT / "cells/palcap_core.spice").read_text())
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
        self.assertEqual(len(lines), 5)
        found = self.lengths(lines)
        for line in lines:
            self.assertEqual(found[line.split()[1]], len(line.split()) - 3, line[:60])
        self.assertEqual(found["wl_before"], 2)
        self.assertEqual(found["wl_pattern"], 65)
        self.assertEqual(found["sae_pattern"], 65)
        self.assertEqual(found["read_offset"], 32)
        self.assertEqual(found["q_expect"], 32 * 16)

    def test_negative_values_are_merged(self):
        # A negative value after another value is read as a subtraction, the trap the codes avoid
        found = self.lengths(["compose trap values 16 -2 3"])
        self.assertEqual(found["trap"], 2)
