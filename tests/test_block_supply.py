"""Tests of the supply-by-block script."""

import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import block_supply  # noqa: E402
from block_supply import BlockSupplyError  # noqa: E402

# Two 1k loads and a 2k load on VDD, so at 1.8 V the blocks draw 3.6 and 0.9 mA.
CORE = """* tiny core
.subckt tiny_core A VDD VSS
* loads
xa1 VDD VSS load r=1k
xa2 VDD
+ VSS load r=1k
xb A VDD VSS divider
.ends tiny_core
.subckt load P N r=1k
r1 P N {r}
.ends load
.subckt divider A P N
r1 P A 1k
r2 A N 1k
.ends divider
"""

NETLIST_DECK = """tiny leak deck
vvdd vdd 0 1.8
.include ../cells/tiny_core.spice
xcore a vdd 0 tiny_core
.tran 1n 10n
.meas tran idle_current avg i(vvdd) from=2n to=8n
.end
"""

CONTROL_DECK = """tiny power deck
vvdd vdd 0 1.8
.include ../cells/tiny_core.spice
xcore a vdd 0 tiny_core
.control
save i(vvdd) v(a)
tran 1n 10n
meas tran vdd_current avg i(vvdd) from=2n to=8n
echo done
.endc
.end
"""


class SplitCore(unittest.TestCase):
    def test_blocks_are_listed_by_subcircuit(self):
        blocks = block_supply.core_blocks(CORE, core="tiny_core")
        self.assertEqual(blocks, {"load": ["xa1", "xa2"], "divider": ["xb"]})

    def test_a_chosen_block_gets_its_own_supply(self):
        text = block_supply.split_core(CORE, ["load"], core="tiny_core", tap="source")
        self.assertIn("vb_load VDD vdd_load 0", text)
        self.assertIn("xa1 vdd_load VSS load r=1k", text)
        self.assertIn("xa2 vdd_load VSS load r=1k", text)
        self.assertIn("xb A VDD VSS divider", text)
        self.assertNotIn("vb_divider", text)

    def test_a_resistor_tap_adds_no_source(self):
        text = block_supply.split_core(CORE, ["load"], core="tiny_core")
        self.assertIn(f"rb_load VDD vdd_load {block_supply.TAP_OHMS}", text)
        self.assertNotIn("vb_load", text)

    def test_the_supply_net_follows_the_port_order(self):
        self.assertEqual(block_supply.supply_net(CONTROL_DECK, CORE, core="tiny_core"), "vdd")
        with self.assertRaises(BlockSupplyError):
            block_supply.supply_net(CONTROL_DECK.replace("xcore a vdd 0", "xcore a vdd"), CORE, core="tiny_core")

    def test_an_unknown_block_fails(self):
        with self.assertRaises(BlockSupplyError) as stop:
            block_supply.split_core(CORE, ["sense"], core="tiny_core")
        self.assertIn("sense", str(stop.exception))

    def test_a_core_without_its_subcircuit_fails(self):
        with self.assertRaises(BlockSupplyError):
            block_supply.core_blocks(CORE.replace(".subckt tiny_core", ".subckt other"), core="tiny_core")

    def test_a_deck_without_a_supply_measure_fails(self):
        deck = NETLIST_DECK.replace(".meas tran idle_current avg i(vvdd) from=2n to=8n\n", "")
        with self.assertRaises(BlockSupplyError):
            block_supply.scratch_deck(deck, ROOT, ROOT, ROOT / "tiny_core.spice", ["load"])

    def test_a_log_without_a_block_fails(self):
        runs = [block_supply.read_figures("block_load_ua = 3600\nblock_total_ua = 4500\n")]
        with self.assertRaises(BlockSupplyError):
            block_supply.block_table(runs, {"load": 2, "divider": 1}, 1.8)

    def test_an_unknown_bench_fails(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            status = block_supply.main(["no_such_bench", "--write-only"])
        self.assertEqual(status, 2)
        self.assertIn("no_such_bench", errors.getvalue())

    def test_rusage_figures_are_read(self):
        usage = block_supply.read_rusage("Accepted timepoints = 59\nRejected timepoints = 3\nTransient iterations = 116\n")
        self.assertEqual(usage, {"accepted": 59, "rejected": 3, "iterations": 116})


@unittest.skipUnless(shutil.which("ngspice"), "needs ngspice")
class KnownCurrents(unittest.TestCase):
    def simulate(self, deck_text, tap):
        with tempfile.TemporaryDirectory() as tmp:
            root = Path(tmp)
            (root / "cells").mkdir()
            (root / "benches").mkdir()
            scratch = root / "scratch"
            scratch.mkdir()
            core_file = scratch / "tiny_core.spice"
            core_file.write_text(block_supply.split_core(CORE, ["load", "divider"], core="tiny_core", tap=tap))
            deck = block_supply.scratch_deck(deck_text, root / "benches", scratch, core_file, ["load", "divider"], tap=tap)
            (scratch / "deck.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=scratch, capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            return block_supply.read_figures(result.stdout)

    def check(self, figures):
        self.assertAlmostEqual(figures["block_load_ua"], 3600, delta=0.1)
        self.assertAlmostEqual(figures["block_divider_ua"], 900, delta=0.1)
        self.assertAlmostEqual(figures["block_total_ua"], 4500, delta=0.1)
        _, block_sum, totals = block_supply.block_table([figures], {"load": 2, "divider": 1}, 1.8)
        self.assertAlmostEqual(block_sum, totals[0], delta=0.01)

    def test_source_taps_in_the_netlist(self):
        self.check(self.simulate(NETLIST_DECK, "source"))

    def test_source_taps_in_the_control_block(self):
        self.check(self.simulate(CONTROL_DECK, "source"))

    def test_resistor_taps_in_the_control_block(self):
        self.check(self.simulate(CONTROL_DECK, "resistor"))

    def test_resistor_taps_in_the_netlist(self):
        self.check(self.simulate(NETLIST_DECK, "resistor"))


if __name__ == "__main__":
    unittest.main()
