"""Tests of the hold device list."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import hold_devices  # noqa: E402
import hold_levels  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def netlist(stack_lengths=(0.15, 0.25), high_length=0.15):
    """Two inverters, one with a high and one with a low input, and a NOR2 with both inputs high."""
    top, bottom = stack_lengths
    return f"""* tiny periphery
.subckt tiny HI LO VDD VSS
* inverter with a high input, its PMOS off
xmn1 y1 HI VSS VSS {NFET} w=0.42 l=0.15
xmp1 y1 HI VDD VDD {PFET} w=2 l={high_length}
* inverter with a low input, its PMOS on
xmn2 y2 LO VSS VSS {NFET} w=0.42 l=0.15
xmp2 y2 LO VDD VDD {PFET} w=2 l=0.15
* NOR2, two off PMOS in series over a low output
xmn3 y3 HI VSS VSS {NFET} w=0.42 l=0.15
xmn4 y3 y2 VSS VSS {NFET} w=0.42 l=0.15
xmp3 mid HI VDD VDD {PFET} w=1 l={top}
xmp4 y3 y2 mid VDD {PFET} w=1 l={bottom}
.ends tiny
"""


def resolved(text):
    """The tiny cell's rows with their leakages, from a netlist file."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tiny.spice"
        path.write_text(text)
        cells = hold_levels.subcircuits([path])
    devices = hold_devices.walk(["xt hi lo vdd 0 tiny"], cells)
    states = hold_devices.state_levels(devices, [{"hi": 1, "lo": 0, "vdd": 1, "0": 0}])
    table = hold_devices.off_table(devices, states)
    return table, hold_devices.leakage_rows(table)


def wave(rows, columns=("time", "window_from", "window_to", "v(vref)", "v(a)", "v(xcore.b)")):
    return "\n".join([" ".join(columns)] + [" ".join(f"{value:g}" for value in row) for row in rows]) + "\n"


class Netlist(unittest.TestCase):
    def test_known_answer(self):
        print("checking the off PMOS of two inverters and a NOR2")
        table, rows = resolved(netlist())
        leakages = {device.path: values[0] for device, values in rows}
        # the PMOS with the high input and the NOR2's lower device, nothing on
        self.assertEqual(sorted(leakages), ["xt.xmp1", "xt.xmp4"])
        self.assertAlmostEqual(leakages["xt.xmp1"], 2 * 76.0)
        # the stack passes no more than its 0.25 um top device, 1 um at 0.069 nA/um
        self.assertAlmostEqual(leakages["xt.xmp4"], 0.069)
        label = hold_devices.device_label(*[row for row in table if row[0].path == "xt.xmp4"][0])
        self.assertEqual(label, "xt.xmp4 (stack with xmp3)")

    def test_stack_takes_its_smaller_device_in_both_orders(self):
        print("checking a stack with its long device at either end")
        _, rows = resolved(netlist(stack_lengths=(0.25, 0.15)))
        self.assertAlmostEqual(dict((device.path, values[0]) for device, values in rows)["xt.xmp4"], 0.069)
        _, rows = resolved(netlist(stack_lengths=(0.15, 0.35)))
        self.assertAlmostEqual(dict((device.path, values[0]) for device, values in rows)["xt.xmp4"], 0.004)
        _, rows = resolved(netlist(stack_lengths=(0.18, 0.15)))
        self.assertAlmostEqual(dict((device.path, values[0]) for device, values in rows)["xt.xmp4"], 5.3)

    def test_block_sums(self):
        print("checking the sums by block and state")
        device = hold_devices.Device("xa.xmp1", "palcap_a", "p", "y", "g", "vdd", 1.0, 0.15)
        other = hold_devices.Device("xb.xmp1", "palcap_b", "p", "y", "g", "vdd", 1.0, 0.15)
        sums, totals = hold_devices.block_sums([(device, [1.0, 4.0]), (other, [3.0, 2.0]), (device, [0.5, 0.0])], 2)
        self.assertEqual(sums, {"palcap_a": [1.5, 4.0], "palcap_b": [3.0, 2.0]})
        self.assertEqual(totals, [4.5, 6.0])

    def test_length_outside_the_table_fails(self):
        print("checking that a length outside the table fails")
        for length in (0.2, 0.4, 0.15001):
            with self.assertRaises(ValueError):
                hold_devices.off_current(length)
        _, rows = resolved(netlist(high_length=0.4))
        self.assertEqual([values for device, values in rows if device.path == "xt.xmp1"], [[None]])
        sums, totals = hold_devices.block_sums(rows, 1)
        self.assertEqual(totals, [None])

    def test_garbled_netlist_fails(self):
        print("checking that a device without a width fails")
        with self.assertRaises(hold_levels.LevelError):
            resolved(netlist().replace(f"xmp1 y1 HI VDD VDD {PFET} w=2", f"xmp1 y1 HI VDD VDD {PFET}"))
        with self.assertRaises(hold_levels.LevelError):
            resolved(netlist().replace("w=1 l=0.15", "w=one l=0.15"))


class Switching(unittest.TestCase):
    def count(self, text, nodes=("a", "xcore.b")):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gates.txt"
            path.write_text(text)
            return hold_devices.read_switching(path, list(nodes))

    def test_known_crossings(self):
        print("checking crossings of VDD/2 inside the window only")
        # a crosses at 0.5, 2.5, 3.5 and 5.5 s and b at 3.5 s, in a window from 2 to 5 s
        levels_a = [0, 1, 1, 0, 1, 1, 0]
        levels_b = [1, 1, 1, 1, 0, 0, 0]
        rows = [(time, 2, 5, 1.8, 1.8 * a, 1.8 * b) for time, a, b in zip(range(7), levels_a, levels_b)]
        counts = self.count(wave(rows))
        self.assertEqual(counts, {"a": 2, "xcore.b": 1})

    def test_unequal_counts_in_both_orders(self):
        print("checking two nodes with their counts swapped")
        fast = [0, 1, 0, 1, 0, 1]
        slow = [0, 0, 0, 1, 1, 1]
        rows = [(time, 0, 5, 1.8, 1.8 * a, 1.8 * b) for time, a, b in zip(range(6), fast, slow)]
        self.assertEqual(self.count(wave(rows)), {"a": 5, "xcore.b": 1})
        rows = [(time, 0, 5, 1.8, 1.8 * b, 1.8 * a) for time, a, b in zip(range(6), fast, slow)]
        self.assertEqual(self.count(wave(rows)), {"a": 1, "xcore.b": 5})

    def test_threshold_is_half_of_vdd(self):
        print("checking the threshold at half of VDD")
        rows = [(time, 0, 3, 1.2, level, level) for time, level in enumerate([0.5, 0.7, 0.5, 0.7])]
        self.assertEqual(self.count(wave(rows)), {"a": 3, "xcore.b": 3})
        rows = [(time, 0, 3, 1.8, level, level) for time, level in enumerate([0.5, 0.7, 0.5, 0.7])]
        self.assertEqual(self.count(wave(rows)), {"a": 0, "xcore.b": 0})

    def test_missing_or_garbled_file_fails(self):
        print("checking that a missing column, a garbled value and a missing file fail")
        rows = [(time, 0, 3, 1.8, 0, 0) for time in range(4)]
        with self.assertRaises(ValueError):
            self.count(wave(rows), nodes=("a", "c"))
        with self.assertRaises(ValueError):
            self.count(wave(rows).replace("1.8", "1.8x", 1))
        with self.assertRaises(ValueError):
            self.count(wave([row[:5] for row in rows], columns=("time", "window_from", "window_to", "v(vref)", "v(a)")))
        with self.assertRaises(ValueError):
            self.count(wave([(time, 0, 9, 1.8, 0, 0) for time in range(4)]))
        with self.assertRaises(FileNotFoundError):
            hold_devices.read_switching("/nonexistent/gates.txt", ["a"])


class Script(unittest.TestCase):
    def test_macro_list(self):
        print("checking the macro's list against its netlist")
        done = subprocess.run([sys.executable, str(ROOT / "scripts/hold_devices.py"), "--nodes"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        nodes = done.stdout.split()
        # every wordline driver's gate, and the latches' clock complements
        for row in range(16):
            self.assertIn(f"xcore.xdec.r{row}_n", nodes)
        self.assertIn("xcore.xla0.clkb", nodes)
        self.assertNotIn("xcore.pre_n", nodes)


if __name__ == "__main__":
    unittest.main()
