"""Static levels of a CMOS netlist"""

from collections import deque
from pathlib import Path


class LevelError(Exception):
    pass


def subcircuits(paths):
    """Every subcircuit in the files, by lower-case name, as its ports and its element lines."""
    cells = {}
    for path in paths:
        # join continuation lines, drop comments
        lines = []
        for line in Path(path).read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                cells[current][1].append(line)
    return cells


def instance_cell(words):
    """Index of an instance's subcircuit or model, the last word that is not a parameter."""
    for index in range(len(words) - 1, 1, -1):
        if "=" not in words[index]:
            return index
    raise LevelError(f"instance without a subcircuit: {' '.join(words)}")


def flatten(lines, cells, skip=(), path="", ports=None):
    """MOSFETs as (kind, drain, gate, source) with ngspice's hierarchical node names.

    Capacitors and the subcircuits in skip are left out. Any other element fails, because a
    resistor or source that is not followed could hide a path between two levels.
    """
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
            raise LevelError(f"{path or 'top level'}: element {words[0]} is not a MOSFET or a subcircuit")
        index = instance_cell(words)
        model = words[index].lower()
        nodes = [node(word) for word in words[1:index]]
        if "fet" in model:
            if len(nodes) != 4:
                raise LevelError(f"{name} in {path or 'top level'} has {len(nodes)} nodes, not 4")
            devices.append(("n" if "nfet" in model else "p", nodes[0], nodes[1], nodes[2]))
        elif model in skip or model.startswith("sky130_fd_pr__cap"):
            continue
        elif model in cells:
            names, body = cells[model]
            if len(names) != len(nodes):
                raise LevelError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(names)} ports")
            inner = f"{path}.{name}" if path else name
            devices += flatten(body, cells, skip, inner, dict(zip(names, nodes)))
        else:
            raise LevelError(f"{name}: no subcircuit {model}")
    return devices


def reach(sources, edges, kinds):
    """Nodes joined to the sources by conducting devices of the given kinds, not through another source."""
    found = set()
    queue = deque(sources)
    while queue:
        here = queue.popleft()
        for kind, there in edges.get(here, ()):
            if kind in kinds and there not in sources and there not in found:
                found.add(there)
                queue.append(there)
    return found


def conducting(devices, levels):
    """Each node's neighbours through devices that conduct at the levels, with the device kind."""
    edges = {}
    for kind, drain, gate, source in devices:
        if levels.get(gate) == (1 if kind == "n" else 0):
            edges.setdefault(drain, []).append((kind, source))
            edges.setdefault(source, []).append((kind, drain))
    return edges


def resolve(devices, fixed):
    """Node levels (0 or 1) that follow from the fixed nodes.

    A node takes a level when a chain of PMOS joins it to a high node or a chain of NMOS to a low
    one. A node reached only through a threshold drop, or not at all, gets no level. A node that
    conducts to both levels is an error, as is a gate left without a level.
    """
    unknown = sorted(set(fixed) - {node for device in devices for node in device[1:]} - {"0"})
    if unknown:
        raise LevelError(f"fixed nodes not in the netlist: {', '.join(unknown[:8])}")
    high = {node for node, level in fixed.items() if level == 1}
    low = {node for node, level in fixed.items() if level == 0}
    if high | low != set(fixed):
        raise LevelError("fixed levels must be 0 or 1")
    levels = dict(fixed)
    for _ in range(len(devices) + 1):
        edges = conducting(devices, levels)

        # a path from one level to the other
        clash = (reach(high, edges, "np") | high) & (reach(low, edges, "np") | low)
        if clash:
            raise LevelError(f"conducts to both levels: {', '.join(sorted(clash)[:8])}")

        found = dict(fixed)
        found.update({node: 1 for node in reach(high, edges, "p")})
        found.update({node: 0 for node in reach(low, edges, "n")})
        if found == levels:
            break
        levels = found
    else:
        raise LevelError("levels never settle")

    open_gates = sorted({gate for _, _, gate, _ in devices} - set(levels))
    if open_gates:
        raise LevelError(f"gates without a level: {', '.join(open_gates[:8])}")
    return levels


def start_levels(devices, levels):
    """A starting level for every node, the resolved ones included.

    A node joined to a level only through a threshold drop starts at that level. A node between
    devices that are all off starts at the rail its devices' kind leads to, low for NMOS and high
    for PMOS, which is where leakage takes the middle of a stack.
    """
    start = dict(levels)
    edges = conducting(devices, levels)
    high = {node for node, level in levels.items() if level == 1}
    low = {node for node, level in levels.items() if level == 0}
    weak_high = reach(high, edges, "np") - set(levels)
    weak_low = reach(low, edges, "np") - set(levels)
    if weak_high & weak_low:
        raise LevelError(f"conducts to both levels: {', '.join(sorted(weak_high & weak_low)[:8])}")
    start.update({node: 1 for node in weak_high})
    start.update({node: 0 for node in weak_low})

    kinds = {}
    for kind, drain, _, source in devices:
        for node in (drain, source):
            kinds.setdefault(node, set()).add(kind)
    for node in sorted(set(kinds) - set(start)):
        if kinds[node] == {"n"}:
            start[node] = 0
        elif kinds[node] == {"p"}:
            start[node] = 1
        else:
            raise LevelError(f"{node} floats between NMOS and PMOS, so it has no starting level")
    for _, _, gate, _ in devices:
        start.setdefault(gate, levels[gate])
    return start
