#!/usr/bin/env python3
"""Off PMOS of the periphery in hold"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gen_benches
import hold_levels

ROOT = Path(__file__).resolve().parent.parent

# pfet_01v8 off current at ff, 1.95 V and 85 C with VGS 0, in nA/um by channel length
# The 0.5 um entry is from one device's operating point in the kit's ff models, which gives
# 76.2, 5.27, 0.069 and 0.0037 nA/um at the other four lengths.
OFF_CURRENT_NA_PER_UM = {0.15: 76.0, 0.18: 5.3, 0.25: 0.069, 0.35: 0.004, 0.5: 0.004}

# blocks of the leak bench that are not periphery: its pin drivers, and the array and replica
# column, which it measures on their own supply
NOT_PERIPHERY = ("xdrv_", "xarray", "xreplica")

# core ports in the order of the macro bench's instance, by the names of its top-level nets
MACRO_CORE = ("xcore clk en we a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(16)) + " "
              + " ".join(f"q{i}" for i in range(16)) + " code0 code1 code2 code3 cal ok vdd 0 palcap_core")

RAILS = {"vdd", "0", "vss"}


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def block(self):
        return self.path.split(".")[0] if "." in self.path else ""

    @property
    def terminals(self):
        return (self.kind, self.drain, self.gate, self.source)


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name.lower()] = value
    return found


def walk(lines, cells, skip=(), path="", ports=None, cell=""):
    """MOSFETs with their instance paths, sizes and ngspice node names, in hold_levels.flatten's order."""
    ports = ports or {}

    def node(name):
        name = name.lower()
        if name in ports:
            return ports[name]
        if name == "0" or not path:
            return name
        return f"{path}.{name}"

    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".include":
            continue
        name = words[0].lower()
        if name.startswith("c"):
            continue
        if not name.startswith("x"):
            raise hold_levels.LevelError(f"{path or 'top level'}: element {words[0]} is not a MOSFET or a subcircuit")
        index = hold_levels.instance_cell(words)
        model = words[index].lower()
        nodes = [node(word) for word in words[1:index]]
        inner = f"{path}.{name}" if path else name
        if "fet" in model:
            if len(nodes) != 4:
                raise hold_levels.LevelError(f"{name} in {path or 'top level'} has {len(nodes)} nodes, not 4")
            sizes = parameters(words[index + 1:])
            try:
                width, length = float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise hold_levels.LevelError(f"{inner} has no plain width and length") from None
            kind = "n" if "nfet" in model else "p"
            devices.append(Device(inner, cell, kind, nodes[0], nodes[1], nodes[2], width, length))
        elif model in skip or model.startswith("sky130_fd_pr__cap"):
            continue
        elif model in cells:
            names, body = cells[model]
            if len(names) != len(nodes):
                raise hold_levels.LevelError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(names)} ports")
            devices += walk(body, cells, skip, inner, dict(zip(names, nodes)), model)
        else:
            raise hold_levels.LevelError(f"{name}: no subcircuit {model}")
    return devices


def off_current(length):
    """Off current in nA/um of a pfet of this length; a length outside the table fails."""
    for table_length, current in OFF_CURRENT_NA_PER_UM.items():
        if abs(length - table_length) < 1e-6:
            return current
    raise ValueError(f"no off current for a pfet of L={length:g} um")


def leakage_na(device):
    return device.width * off_current(device.length)


def off_across(device, start):
    """True when a PMOS is off with VDD across it at these starting levels.

    The inner node of a stack of off PMOS starts high, where leakage takes it, so a stack is
    found once, at its device next to the low node.
    """
    if device.kind != "p":
        return False
    for node in (device.gate, device.drain, device.source):
        if node not in start:
            raise hold_levels.LevelError(f"{device.path}: no level for {node}")
    return start[device.gate] == 1 and start[device.drain] != start[device.source]


def stack(device, high, levels, start, by_node, seen=frozenset()):
    """The off PMOS above a device, as (device, branches), with branches None at a driven node."""
    if high in levels:
        return (device, None)
    branches = []
    for other in by_node.get(high, ()):
        if other is device or other.kind != "p" or start[other.gate] != 1:
            continue
        upper = other.source if other.drain == high else other.drain
        if start[upper] == 1 and upper not in seen:
            branches.append(stack(other, upper, levels, start, by_node, seen | {high}))
    return (device, branches)


def stack_current(tree):
    """Leakage in nA of a stack, each device bounded by its own off current at full VDD.

    A device's current is at most its own and at most what the devices above it pass, so a
    chain takes its smallest device and parallel branches add. A length outside the table fails.
    """
    device, branches = tree
    own = leakage_na(device)
    if branches is None:
        return own
    return min(own, sum(stack_current(branch) for branch in branches))


def stack_members(tree):
    device, branches = tree
    return [member for branch in branches or () for member in [branch[0], *stack_members(branch)]]


def state_levels(devices, fixed_states):
    """Resolved and starting levels of every node, a pair a state."""
    terminals = [device.terminals for device in devices]
    states = []
    for fixed in fixed_states:
        levels = hold_levels.resolve(terminals, fixed)
        states.append((levels, hold_levels.start_levels(terminals, levels)))
    return states


def off_table(devices, states, periphery=lambda device: True):
    """Every PMOS that is off with VDD across it in some state, with its stack in each, or None."""
    by_node = {}
    for device in devices:
        for node in (device.drain, device.source):
            by_node.setdefault(node, []).append(device)
    rows = []
    for device in devices:
        if device.kind != "p" or not periphery(device):
            continue
        stacks = []
        for levels, start in states:
            if off_across(device, start):
                high = device.drain if start[device.drain] == 1 else device.source
                stacks.append(stack(device, high, levels, start, by_node))
            else:
                stacks.append(None)
        if any(stacks):
            rows.append((device, stacks))
    return rows


def leakage_rows(table):
    """Each row's leakage in nA in each state, None where a length is not in the table."""
    rows = []
    for device, stacks in table:
        leakages = []
        for tree in stacks:
            try:
                leakages.append(0.0 if tree is None else stack_current(tree))
            except ValueError:
                leakages.append(None)
        rows.append((device, leakages))
    return rows


def unknown_lengths(rows):
    return [device for device, leakages in rows if None in leakages]


def block_sums(rows, count):
    """Leakage in nA by cell and state, and the totals; a sum with an unknown term is None."""
    sums = {}
    for device, leakages in rows:
        sums.setdefault(device.cell, [0.0] * count)
        for index, value in enumerate(leakages):
            known = sums[device.cell][index]
            sums[device.cell][index] = None if value is None or known is None else known + value
    totals = []
    for index in range(count):
        values = [values[index] for values in sums.values()]
        totals.append(None if None in values else sum(values))
    return sums, totals


def figure(value):
    return "no figure" if value is None else f"{value:.3g}"


def read_switching(path, nodes):
    """Crossings of VDD/2 of each node within the power window of a wrdata file.

    The file has one time column and a header of vector names (wr_singlescale, wr_vecnames), the
    window's bounds as the vectors window_from and window_to, and v(vref) at VDD. It is read a
    line at a time, because a whole macro run is several hundred megabytes.
    """
    with open(path) as lines:
        header = [name.lower() for name in next(lines, "").split()]
        columns = {name: index for index, name in enumerate(header)}
        for needed in ("time", "window_from", "window_to", "v(vref)"):
            if needed not in columns:
                raise ValueError(f"{path}: no column {needed}")
        missing = [node for node in nodes if f"v({node})" not in columns]
        if missing:
            raise ValueError(f"{path}: no column for {', '.join(missing[:6])}")
        picked = [columns[f"v({node})"] for node in nodes]

        window = None
        sides = None
        counts = [0] * len(nodes)
        last = None
        for number, line in enumerate(lines, 2):
            words = line.split()
            if len(words) != len(header):
                raise ValueError(f"{path}:{number}: {len(words)} values, not {len(header)}")
            try:
                time = float(words[columns["time"]])
                if window is None:
                    window = (float(words[columns["window_from"]]), float(words[columns["window_to"]]))
                    half = float(words[columns["v(vref)"]]) / 2
                last = time
                if not window[0] <= time <= window[1]:
                    continue
                now = [float(words[column]) > half for column in picked]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if sides is not None:
                counts = [count + (before != after) for count, before, after in zip(counts, sides, now)]
            sides = now

    if window is None:
        raise ValueError(f"{path}: no waveform")
    if half <= 0:
        raise ValueError(f"{path}: VDD is not positive")
    if not 0 <= window[0] < window[1] <= last:
        raise ValueError(f"{path}: power window {window[0]:g} to {window[1]:g} s is not inside the run")
    return dict(zip(nodes, counts))


def macro_name(node):
    """A node of the leak bench's netlist by its name in the macro bench."""
    if node in RAILS:
        return node
    if node in gen_benches.LEAK_PINS or node in ("clk", "ok") or (node[0] == "q" and node[1:].isdigit()):
        return node
    return f"xcore.{node}"


def macro_devices():
    """The leak bench's netlist as MOSFETs, checked against hold_levels' own reading of it."""
    cells = hold_levels.subcircuits(sorted((ROOT / "cells").glob("palcap_*.spice")))
    lines = gen_benches.leak_drivers() + gen_benches.split_supply_core()
    devices = walk(lines, cells, skip={"palcap_array"})
    if [device.terminals for device in devices] != hold_levels.flatten(lines, cells, skip={"palcap_array"}):
        raise hold_levels.LevelError("the device walk differs from hold_levels.flatten")
    return devices


def hold_fixed():
    """Fixed levels of each hold state, as the leak bench sets them."""
    states = []
    for state in gen_benches.HOLD_STATES:
        fixed = dict(gen_benches.LEAK_RAILS)
        fixed.update({f"in_{pin}": level for pin, level in gen_benches.hold_pins(state).items()})
        fixed.update(gen_benches.hold_seeds(state))
        states.append(fixed)
    return states


def periphery(device):
    return not device.block.startswith(NOT_PERIPHERY)


def gate_nodes(rows):
    """The listed devices' gate nodes by their macro bench names, rails left out."""
    return sorted({macro_name(device.gate) for device, _ in rows} - RAILS)


def length_class(length):
    if length >= 0.25:
        return "long"
    if length > 0.15:
        return "middle"
    return "short"


def device_label(device, stacks):
    """The device's path, with the other members of its stack."""
    members = []
    for tree in stacks:
        for member in stack_members(tree) if tree else ():
            name = member.path.split(".")[-1]
            if name not in members:
                members.append(name)
    return f"{device.path} (stack with {', '.join(members)})" if members else device.path


def markdown(table, rows, switching):
    """The device table, and the sums by cell with the totals."""
    count = len(table[0][1]) if table else 0
    states = " | ".join(f"state {index + 1} (nA)" for index in range(count))
    lines = [f"| Block | Device | W (um) | L (um) | {states} | Switchings | Choice |",
             "|" + "---|" * (count + 6)]
    for (device, stacks), (_, leakages) in zip(table, rows):
        cell = device.cell.removeprefix("palcap_")
        gate = macro_name(device.gate)
        if gate in RAILS:
            switched = "0"
        elif switching is None:
            switched = "not run"
        else:
            switched = str(switching[gate])
        values = " | ".join(figure(value) for value in leakages)
        lines.append(f"| {cell} | {device_label(device, stacks)} | {device.width:g} | {device.length:g} | {values} | {switched} | {choice(device)} |")

    sums, totals = block_sums(rows, count)
    lines += ["", f"| Block | {states} |", "|" + "---|" * (count + 1)]
    for cell, values in sums.items():
        lines.append(f"| {cell.removeprefix('palcap_')} | " + " | ".join(figure(value) for value in values) + " |")
    lines.append("| total | " + " | ".join(figure(value) for value in totals) + " |")
    return lines


# lengths of the listed devices in the latches, write drivers and decoder, by cell and name prefix
CHOICES = [
    ("palcap_latch", "xmp2", "long, D settles in the low phase"),
    ("palcap_latch", "xmp4", "long, switches with the data only"),
    ("palcap_latch", "xmp6", "short, clock complement; xmp5 above it is long"),
    ("palcap_latch", "xmp7", "long, Q settles in the low phase"),
    ("palcap_write", "xmp0", "long, settles in the low phase"),
    ("palcap_decoder", "xmpa", "long, address settles in the low phase"),
    ("palcap_decoder", "xmpp", "long, address settles in the low phase"),
    ("palcap_decoder", "xmpi", "long, predecode line settles in the low phase"),
    ("palcap_decoder", "xmpw", "middle, one row in sixteen moves; at 0.25 um the wordline rose late or fell slowly"),
]


def choice(device):
    name = device.path.split(".")[-1]
    for cell, prefix, text in CHOICES:
        if device.cell == cell and name.startswith(prefix):
            return text
    return length_class(device.length)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switching", help="wrdata file of the listed gates from a macro run at tt")
    parser.add_argument("--nodes", action="store_true", help="print the gate nodes to write out, and stop")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args()

    print("reading the netlist", file=sys.stderr)
    devices = macro_devices()
    print(f"resolving {len(gen_benches.HOLD_STATES)} hold states over {len(devices)} devices", file=sys.stderr)
    states = state_levels(devices, hold_fixed())
    table = off_table(devices, states, periphery)
    print(f"{len(table)} PMOS are off with VDD across them in some state", file=sys.stderr)
    if args.nodes:
        print("\n".join(gate_nodes(table)))
        return
    rows = leakage_rows(table)

    switching = None
    if args.switching:
        print(f"counting crossings in {args.switching}", file=sys.stderr)
        switching = read_switching(args.switching, gate_nodes(rows))
    text = "\n".join(markdown(table, rows, switching)) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)

    # A length outside the off-current table fails the run, after the table is written.
    unknown = unknown_lengths(rows)
    if unknown:
        names = ", ".join(f"{device.path} (L={device.length:g})" for device in unknown)
        sys.exit(f"error: no off current for {names}")


if __name__ == "__main__":
    main()
