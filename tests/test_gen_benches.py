"""Tests of the access schedule behind the macro and split decks."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import hold_levels  # noqa: E402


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
        # after the d_cosim output delay, cycle 0's write lands SETUP_NS before its edge and cycle 1's 20 ns later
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
            for script in ("scripts/gen_benches.py", "scripts/generated.py", "scripts/hold_levels.py"):
                (copy / script).write_text((ROOT / script).read_text())
            # the wordline deck takes the core's instances from its netlist, and the leak deck reads every cell
            for cell in (ROOT / "cells").glob("palcap_*.spice"):
                (copy / "cells" / cell.name).write_text(cell.read_text())
            subprocess.run([sys.executable, str(copy / "scripts/gen_benches.py")], check=True, capture_output=True)
            deck = copy / "benches/macro.sp"
            text = deck.read_text()
            edited = text.replace("\ntran 100p", "\ntran 200p")
            self.assertNotEqual(edited, text)
            deck.write_text(edited)
            done = subprocess.run([sys.executable, str(copy / "scripts/gen_benches.py"), "--check"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("macro.sp", done.stderr)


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
        self.assertEqual(len(lines), 7)
        found = self.lengths(lines)
        for line in lines:
            self.assertEqual(found[line.split()[1]], len(line.split()) - 3, line[:60])
        self.assertEqual(found["wl_before"], 2)
        self.assertEqual(found["wl_pattern"], 65)
        self.assertEqual(found["sae_pattern"], 65)
        self.assertEqual(found["read_offset"], 32)
        self.assertEqual(found["q_expect"], 32 * 16)
        self.assertEqual(found["quiet_offset"], 33)
        self.assertEqual(found["read_start_offset"], 32)

    def test_negative_values_are_merged(self):
        # A negative value after another value is read as a subtraction, the trap the codes avoid
        found = self.lengths(["compose trap values 16 -2 3"])
        self.assertEqual(found["trap"], 2)


INVERTER = """* inv
.subckt inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
.subckt nand A B Y VDD VSS
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ $ continued
.ends nand
"""


class HoldLevels(unittest.TestCase):
    """The static resolver behind the leak deck's starting levels."""

    def devices(self, top):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(INVERTER)
            cells = hold_levels.subcircuits([path])
        return hold_levels.flatten(top, cells)

    def test_small_netlist_resolves(self):
        print("hold levels: inverter chain, cross-coupled pair and NAND stack")
        devices = self.devices(["x1 a b vdd 0 inv", "x2 b c vdd 0 inv",
                                "x3 p pb vdd 0 inv", "x4 pb p vdd 0 inv",
                                "x5 c a y vdd 0 nand", "c1 y 0 1f"])
        levels = hold_levels.resolve(devices, {"vdd": 1, "0": 0, "a": 0, "p": 1})
        self.assertEqual({node: levels[node] for node in ("b", "c", "pb", "y")}, {"b": 1, "c": 0, "pb": 0, "y": 1})
        self.assertNotIn("x5.mid", levels)
        start = hold_levels.start_levels(devices, levels)
        self.assertEqual(start["x5.mid"], 0)
        self.assertEqual(set(start), {node for device in devices for node in device[1:]})

    def test_threshold_drop_gives_no_level(self):
        devices = self.devices(["x1 a b vdd 0 inv", "xpass b vdd c 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "x2 c d vdd 0 inv"])
        with self.assertRaisesRegex(hold_levels.LevelError, "gates without a level: c"):
            hold_levels.resolve(devices, {"vdd": 1, "0": 0, "a": 0})

    def test_unknown_node_raises(self):
        devices = self.devices(["x1 a b vdd 0 inv"])
        with self.assertRaisesRegex(hold_levels.LevelError, "not in the netlist: xsa0.hold"):
            hold_levels.resolve(devices, {"vdd": 1, "0": 0, "a": 0, "xsa0.hold": 1})

    def test_contradiction_raises(self):
        devices = self.devices(["x1 a b vdd 0 inv", "x2 b a vdd 0 inv"])
        with self.assertRaisesRegex(hold_levels.LevelError, "both levels"):
            hold_levels.resolve(devices, {"vdd": 1, "0": 0, "a": 1, "b": 1})

    def test_garbled_netlist_raises(self):
        cases = [(["x1 a b vdd inv"], "ports"), (["x1 a b vdd 0 buf"], "no subcircuit buf"),
                 (["r1 a b 1k"], "not a MOSFET"), (["xm a b c sky130_fd_pr__nfet_01v8 w=1"], "not 4")]
        for top, message in cases:
            with self.subTest(top=top[0]), self.assertRaisesRegex(hold_levels.LevelError, message):
                self.devices(top)
        with self.assertRaisesRegex(hold_levels.LevelError, "0 or 1"):
            hold_levels.resolve(self.devices(["x1 a b vdd 0 inv"]), {"vdd": 1, "0": 0, "a": 0.5})


class LeakStates(unittest.TestCase):
    """The leak deck's hold states on the macro's own cells."""

    @classmethod
    def setUpClass(cls):
        print("leak states: resolving the three hold states")
        cls.nodes, cls.defined = gen_benches.hold_nodes()

    def test_every_node_starts_at_a_level(self):
        for levels in self.nodes.values():
            self.assertEqual(len(levels), len(gen_benches.HOLD_STATES))
            self.assertTrue(set(levels) <= {0, 1})
        self.assertNotIn("0", self.nodes)

    def test_hold_levels_of_known_nodes(self):
        expect = {"sae": (0, 0, 0), "wlen": (0, 0, 0), "wl10": (0, 0, 0), "pre_n": (0, 0, 0), "bl3": (1, 1, 1),
                  "en_l": (0, 1, 1), "we_l": (0, 1, 0), "q0": (0, 1, 0), "q1": (0, 1, 1), "ok": (0, 1, 1),
                  "xarray.xr10_xc0_q": (1, 0, 1), "xarray.xr10_xc0_qb": (0, 1, 0)}
        for node, levels in expect.items():
            self.assertEqual(self.nodes[node], levels, node)
            for state, level in enumerate(levels):
                self.assertEqual(self.defined[state][node], level, node)

    def test_deck_skips_the_operating_point(self):
        deck = gen_benches.leak_deck()
        runs = [line for line in deck if line.startswith("tran ")]
        self.assertEqual(len(runs), len(gen_benches.HOLD_STATES) + 1)
        self.assertTrue(all(line.endswith(" uic") for line in runs))
        self.assertFalse([line for line in deck if line.split()[:1] in (["op"], [".op"])])
        ics = {node for line in deck if line.startswith(".ic ") for node in re.findall(r"v\(([^)]+)\)", line)}
        self.assertEqual(ics, set(self.nodes))


class LeakControl(unittest.TestCase):
    """The leak deck's state runs, on a load whose current each state sets."""

    def run_states(self, loads, defined):
        print(f"leak control: loads of {loads} ohm")
        states = len(gen_benches.HOLD_STATES)
        loads = list(loads) + [loads[-1]] * (states - len(loads))
        resistance = "+".join(f"state{index + 1}*{load}" for index, load in enumerate(loads))
        deck = ["leak control check",
                f".param vdd=1.8 {' '.join(f'state{index + 1}={int(index == 0)}' for index in range(states))}",
                "vvdd vdd 0 {vdd}", "varray vdd vdd_array 0", f"rload vdd_array mid {{{resistance}}}", "rlow mid 0 1meg",
                "cmid mid 0 1f", ".ic v(vdd)={vdd} v(vdd_array)={vdd} v(mid)=0", ".control"]
        for number in range(1, states + 1):
            deck += gen_benches.state_lines(number, defined)
        deck += ["echo idle_ua = $idle", ".endc", ".end"]
        values, result = run_ngspice(deck)
        self.assertIn("idle_ua", values, result.stdout + result.stderr)
        return values, [line for line in result.stdout.splitlines() if line.startswith("Error:")]

    def test_largest_state_is_reported_in_either_order(self):
        defined = {"vdd": 1, "mid": 0}
        for loads in ((1e6, 3e6), (3e6, 1e6)):
            values, errors = self.run_states(loads, defined)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(values["idle_ua"], 1.8 / (min(loads) + 1e6) * 1e6, places=4)
            self.assertAlmostEqual(values["idle_ua"], max(values[f"state{n}_total_ua"] for n in (1, 2, 3)))

    def test_node_on_the_wrong_side_is_an_error(self):
        _, errors = self.run_states((1e6,), {"vdd": 1, "mid": 1})
        self.assertEqual(errors[:1], ["Error: mid ended low in state1"])

    def test_missing_node_is_an_error(self):
        _, errors = self.run_states((1e6,), {"vdd": 1, "gone": 0})
        self.assertIn("Error: only 1 of the 2 defined nodes of state1 are in the circuit", errors)


def run_ngspice(deck_lines):
    """Run a deck through ngspice, with the "name = number" figures it printed and its result."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "control.sp"
        path.write_text("\n".join(deck_lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return values, result


def run_control(deck_lines):
    """Run a control check through ngspice, with the figures it printed and its error lines."""
    values, result = run_ngspice(deck_lines)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    return values, errors


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def fall(at_ns, width_ns=0.1):
    """A node at 1.8 V that falls to 0 over width_ns, starting at at_ns."""
    return [(0, 1.8), (at_ns, 1.8), (at_ns + width_ns, 0)]


class TimingMargins(unittest.TestCase):
    """The macro deck's wordline and precharge margins on waveforms of known timing."""

    # cycles start at 30 and 50 ns; SAE rises through 90% at 35.1 and 55.1 ns
    PATTERN = [("r", 0, 0x5555), ("r", 1, 0xAAAA)]

    def run_margins(self, wordline_falls, sae_at=(35.0, 55.0)):
        print(f"timing margins: wordlines falling at {wordline_falls} ns")
        sae = [(0, 0)]
        for at in sae_at:
            sae += [(at, 0), (at + 0.1, 1.8), (at + 5, 1.8), (at + 5.1, 0)]
        # PRE_N falls through 90% 1 ns after each wordline starts to fall
        pre = [(0, 1.8)]
        for index, at in enumerate(wordline_falls):
            start = 30 + 20 * index
            pre += [(start, 1.8), (at + 1, 1.8), (at + 1.01, 0), (start + 19, 0), (start + 19.5, 1.8)]
        lines = ["margin check", ".subckt core",
                 f"vsae sae 0 {pwl(sae)}",
                 f"vpre pre_n 0 {pwl(pre)}"]
        for word, at in enumerate(wordline_falls):
            start = 30 + 20 * word
            lines.append(f"vwl{word} wl{word} 0 {pwl([(0, 0), (start, 0), (start + 0.1, 1.8), (at, 1.8), (at + 0.1, 0)])}")
        lines += [".ends", "xcore core", ".control", "tran 10p 80n", "let vh = 0.9", "let start = 0", "let errors = 0",
                  *gen_benches.timing_margins(self.PATTERN), "let errors = errors + margin_errors",
                  "echo wordline_hold_ps = $&wordline_hold_ps", "echo wordline_fall_ps = $&wordline_fall_ps",
                  "echo precharge_gap_ps = $&precharge_gap_ps", "echo errors = $&errors", ".endc", ".end"]
        values, _ = run_control(lines)
        for name in ("wordline_hold_ps", "wordline_fall_ps", "precharge_gap_ps", "errors"):
            self.assertIn(name, values)
        return values

    def test_latest_fall_is_reported_in_either_order(self):
        # a wordline falling at at_ns passes 90% 10 ps and 10% 90 ps later; SAE passes 90% at 35.09 ns
        for falls in ((35.2, 55.05), (35.05, 55.2)):
            values = self.run_margins(falls)
            self.assertEqual(values["errors"], 0)
            self.assertAlmostEqual(values["wordline_fall_ps"], 200, delta=3)
            self.assertAlmostEqual(values["wordline_hold_ps"], -30, delta=3)
            self.assertAlmostEqual(values["precharge_gap_ps"], 911, delta=3)

    def test_wordline_that_never_falls_is_an_error(self):
        values = self.run_margins((35.2, 90.0))
        self.assertGreaterEqual(values["errors"], 1)
        self.assertGreater(values["wordline_fall_ps"], 1e11)
        self.assertLess(values["wordline_hold_ps"], -1e11)


class SenseNodes(unittest.TestCase):
    """The macro deck's sense-node figures on nodes of known levels."""

    # a write at 30 ns, a read at 50 ns and an idle cycle at 70 ns
    PATTERN = [("w", 0, 0x5555), ("r", 0, 0x5555), ("i", 0, None)]

    def run_sense(self, dips, splits, names=None):
        print(f"sense nodes: dips {dips}, splits {splits}")
        lines = ["sense node check"]
        amplifiers = names or gen_benches.AMPLIFIERS
        for index, amplifier in enumerate(amplifiers):
            # a dip of the left node in mV, at the given time, and a split at the read's start
            at, depth = dips.get(index, (0, 0))
            left = [(0, 1.8), (10, 1.8)]
            if depth:
                left += [(at, 1.8), (at + 0.5, 1.8 - depth / 1000), (at + 1, 1.8)]
            split = splits.get(index, 0) / 1000
            right = [(0, 1.8), (45, 1.8), (49, 1.8 - split), (51, 1.8 - split), (52, 1.8)]
            lines += [f".subckt amp{index}", f"vl sl 0 {pwl(left)}", f"vr sr 0 {pwl(right)}", ".ends"]
        lines.append(".subckt core")
        lines += [f"{amplifier} amp{index}" for index, amplifier in enumerate(amplifiers)]
        lines += [".ends", "xcore core", ".control", "tran 50p 95n", "let vh = 0.9", "let start = 0",
                  *gen_benches.sense_node_lines(self.PATTERN),
                  "echo sense_write_drop_mv = $&sense_write_drop_mv",
                  "echo sense_start_split_mv = $&sense_start_split_mv", ".endc", ".end"]
        return run_control(lines)

    def test_deepest_dip_and_widest_split_in_either_order(self):
        for first, second in ((300, 40), (40, 300)):
            values, errors = self.run_sense({2: (33, first), 16: (73, second)}, {4: 25, 16: 60} if first > second else {4: 60, 16: 25})
            self.assertEqual(errors, [])
            self.assertAlmostEqual(values["sense_write_drop_mv"], 300, delta=2)
            self.assertAlmostEqual(values["sense_start_split_mv"], 60, delta=1)

    def test_dip_in_the_low_phase_or_a_read_is_not_counted(self):
        values, errors = self.run_sense({3: (43, 500), 5: (53, 400), 7: (73, 70)}, {})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(values["sense_write_drop_mv"], 70, delta=2)
        self.assertAlmostEqual(values["sense_start_split_mv"], 0, delta=1)

    def test_missing_amplifier_fails(self):
        values, errors = self.run_sense({}, {}, names=gen_benches.AMPLIFIERS[:-1])
        self.assertTrue(errors)


if __name__ == "__main__":
    unittest.main()
