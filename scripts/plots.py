#!/usr/bin/env python3
"""PALCAP datasheet plots"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class InputError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


# Run outputs

def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: a header and at least two rows are needed")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise InputError(f"{path}: a vector name is repeated in the header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}:{number}: '{field}' is not finite")
            columns[name].append(value)
    return columns


def read_figures(path):
    """Every "name = number" line of a log. A name printed with two values, as ngspice's
    meas lines in a loop are, reads as None and fails only where it is used."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.group(1), float(found.group(2))
        if name in figures and figures[name] != value:
            value = None
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise InputError(f"{path}: no figure {name}")
    if figures[name] is None:
        raise InputError(f"{path}: {name} printed more than once with different values")
    return figures[name]


def run_folders(out, bench):
    # Take every run of the bench, because a row's own conditions add to the folder's name
    root = Path(out) / "spec" / bench
    folders = sorted(path.parent for path in root.glob("*/run.log"))
    if not folders:
        raise InputError(f"{root}: no run of {bench}")
    return folders


def run_conditions(folder):
    found = re.fullmatch(r"(.+?)((?:_(?:temp|vdd)_[-+0-9.]+)*)", folder.name)
    corner = found.group(1)
    conditions = dict(re.findall(r"_(temp|vdd)_([-+0-9.]+)", found.group(2)))
    return corner, conditions


def netlist_of(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells}: no such file")
    text = cells.read_text()
    if re.search(r"^\* palcap_cell, extracted", text, re.MULTILINE):
        return "palcap_cell extracted by Magic"
    if re.search(r"^\.subckt palcap_cell\b", text, re.MULTILINE | re.IGNORECASE):
        return "palcap_cell schematic"
    raise InputError(f"{cells}: palcap_cell is not in the run's netlist")


def corner_order(name):
    return (CORNERS.index(name), name) if name in CORNERS else (len(CORNERS), name)


# Butterfly

def _rotated(columns, path):
    # Turn each curve into q + qb against q - qb, which is single-valued for an inverter
    for name in ("v(xcell.q)", "v(xcell.qb)"):
        if name not in columns:
            raise InputError(f"{path}: no vector {name}")
    points = sorted((q - qb, q + qb) for q, qb in zip(columns["v(xcell.q)"], columns["v(xcell.qb)"]))
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise InputError(f"{path}: the transfer curve folds back on itself")
    return points


def _interpolate(points, u):
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, w0), (u1, w1) = points[low], points[high]
    return w0 + (w1 - w0) * (u - u0) / (u1 - u0)


def butterfly_squares(q_forced, qb_forced, path="butterfly"):
    """Largest square in each lobe, from the curve with q forced and the one with qb forced."""
    curve_a = _rotated(q_forced, path)
    curve_b = _rotated(qb_forced, path)

    # Compare the curves on the diagonals that both cover
    start = max(curve_a[0][0], curve_b[0][0])
    stop = min(curve_a[-1][0], curve_b[-1][0])
    grid = sorted({u for u, _ in curve_a + curve_b if start <= u <= stop})
    gaps = [(_interpolate(curve_a, u) - _interpolate(curve_b, u)) / 2 for u in grid]

    # Search between the outermost crossings, which are the two stable points
    crossings = [index for index in range(1, len(gaps)) if (gaps[index - 1] > 0) != (gaps[index] > 0)]
    if len(crossings) < 2:
        raise InputError(f"{path}: the curves cross fewer than twice, so the cell holds no data in read")
    first, last = crossings[0], crossings[-1]
    squares = []
    for sign in (1, -1):
        index = max(range(first, last), key=lambda i: sign * gaps[i])
        side = sign * gaps[index]
        if side <= 0:
            raise InputError(f"{path}: one lobe is empty, so the cell holds no data in read")
        u = grid[index]
        w_a = _interpolate(curve_a, u)
        w_b = _interpolate(curve_b, u)
        q = min((u + w_a) / 2, (u + w_b) / 2)
        qb = min((w_a - u) / 2, (w_b - u) / 2)
        squares.append({"side": side, "q": q, "qb": qb})

    # Name each lobe by the data that the cell holds there
    squares.sort(key=lambda square: square["q"] - square["qb"])
    return {"q0": squares[0], "q1": squares[1]}


def read_snm(squares):
    return min(square["side"] for square in squares.values())


def plot_butterfly(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = [folder for out in args.runs for folder in run_folders(out, "plot_butterfly")]
    figure_, axes = plt.subplots(1, len(folders), figsize=(min(8.0, 2.67 * len(folders)), 3.5), dpi=100, squeeze=False)
    netlists = set()
    for axis, folder in zip(axes[0], folders):
        corner, conditions = run_conditions(folder)
        netlists.add(netlist_of(folder))
        say(f"reading the butterfly of {folder}")
        q_forced = read_columns(folder / "butterfly_q_forced.txt")
        qb_forced = read_columns(folder / "butterfly_qb_forced.txt")
        squares = butterfly_squares(q_forced, qb_forced, folder)
        vdd = float(conditions.get("vdd", max(q_forced["v(xcell.qb)"])))
        temp = conditions.get("temp")
        if temp is None:
            temp = read_corner_temp(folder)
        say(f"{corner}, {vdd:g} V, {float(temp):g} C: lobes {squares['q0']['side'] * 1000:.1f} and "
            f"{squares['q1']['side'] * 1000:.1f} mV, read SNM {read_snm(squares) * 1000:.1f} mV")

        # Draw both curves and the square of each lobe
        axis.plot(q_forced["v(xcell.q)"], q_forced["v(xcell.qb)"], color="tab:blue", label="qb, q forced")
        axis.plot(qb_forced["v(xcell.q)"], qb_forced["v(xcell.qb)"], color="tab:orange", label="q, qb forced")
        for square in squares.values():
            axis.add_patch(plt.Rectangle((square["q"], square["qb"]), square["side"], square["side"],
                                         fill=False, color="tab:green", linewidth=1.2))
            axis.annotate(f"{square['side'] * 1000:.0f} mV",
                          (square["q"] + square["side"] / 2, square["qb"] + square["side"] / 2),
                          ha="center", va="center", fontsize=7, color="tab:green")
        axis.set_xlim(-0.02 * vdd, 1.02 * vdd)
        axis.set_ylim(-0.02 * vdd, 1.02 * vdd)
        axis.set_aspect("equal")
        axis.set_xlabel("q (V)", fontsize=8)
        axis.set_ylabel("qb (V)", fontsize=8)
        axis.set_title(f"{corner}, {vdd:g} V, {float(temp):g} C, SNM {read_snm(squares) * 1000:.0f} mV", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0][0].legend(fontsize=7, loc="upper right")

    if len(netlists) != 1:
        raise InputError(f"the runs simulated different netlists: {', '.join(sorted(netlists))}")
    figure_.suptitle(f"Read butterfly, wordline and bitlines at VDD ({netlists.pop()})", fontsize=10)
    figure_.tight_layout()
    save(figure_, args.out)


def read_corner_temp(folder):
    # The deck's header names the corner's own temperature when no row sets one
    deck = Path(folder) / "run.sp"
    found = re.search(r"^\.temp\s+([-+0-9.]+)", deck.read_text() if deck.is_file() else "", re.MULTILINE)
    if not found:
        raise InputError(f"{deck}: no temperature")
    return found.group(1)


# Critical charge

def qcrit_ratio_figures(out):
    folders = run_folders(out, "qcrit_ratio")
    if len(folders) != 1:
        raise InputError(f"{out}: {len(folders)} runs of qcrit_ratio, one is needed")
    log = folders[0] / "run.log"
    figures = read_figures(log)
    cell = figure(figures, "qcrit_cell_fc", log)
    plain = figure(figures, "qcrit_plain_fc", log)
    ratio = figure(figures, "ratio", log)
    if cell <= 0 or plain <= 0 or abs(ratio - cell / plain) > 0.01 * ratio:
        raise InputError(f"{log}: ratio {ratio:g} does not match {cell:g} fC over {plain:g} fC")
    corner, conditions = run_conditions(folders[0])
    return {"corner": corner, "conditions": conditions, "cell": cell, "plain": plain, "ratio": ratio}


def qcrit_figures(out):
    folders = run_folders(out, "qcrit")
    if len(folders) != 1:
        raise InputError(f"{out}: {len(folders)} runs of qcrit, one is needed")
    log = folders[0] / "run.log"
    value = figure(read_figures(log), "qcrit_fc", log)
    if value <= 0:
        raise InputError(f"{log}: qcrit_fc is {value:g}")
    corner, conditions = run_conditions(folders[0])
    return {"corner": corner, "conditions": conditions, "qcrit": value}


def plot_qcrit(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = []
    for out in args.ratio:
        say(f"reading qcrit_ratio from {out}")
        ratios.append(qcrit_ratio_figures(out))
    ratios.sort(key=lambda entry: corner_order(entry["corner"]))
    for entry in ratios:
        say(f"{entry['corner']}: cell {entry['cell']:.2f} fC, plain {entry['plain']:.2f} fC, ratio {entry['ratio']:.2f}")
    lows = {}
    for out in args.qcrit:
        say(f"reading qcrit from {out}")
        entry = qcrit_figures(out)
        lows[entry["corner"]] = entry
        say(f"{entry['corner']}: {entry['qcrit']:.2f} fC")

    figure_, axis = plt.subplots(figsize=(7.5, 4.2), dpi=100)
    width = 0.26 if lows else 0.38
    positions = range(len(ratios))
    cells = [entry["cell"] for entry in ratios]
    plains = [entry["plain"] for entry in ratios]
    axis.bar([x - width for x in positions] if lows else [x - width / 2 for x in positions], cells, width,
             label="palcap_cell, 1.8 V, 27 C", color="tab:blue")
    axis.bar([x for x in positions] if lows else [x + width / 2 for x in positions], plains, width,
             label="palcap_cell_plain, 1.8 V, 27 C", color="tab:gray")
    if lows:
        missing = [entry["corner"] for entry in ratios if entry["corner"] not in lows]
        if missing:
            raise InputError(f"no qcrit run at {', '.join(missing)}")
        axis.bar([x + width for x in positions], [lows[entry["corner"]]["qcrit"] for entry in ratios], width,
                 label="palcap_cell, 1.45 V, 85 C", color="tab:cyan")
        axis.axhline(12, color="tab:red", linestyle="--", linewidth=1, label="limit of 12 fC at 1.45 V, 85 C")
    for x, entry in zip(positions, ratios):
        axis.text(x - (width / 2 if lows else 0), max(entry["cell"], entry["plain"]) + 2,
                  f"{entry['ratio']:.2f}x", ha="center", va="bottom", fontsize=9)
    axis.set_xticks(list(positions))
    axis.set_xticklabels([entry["corner"] for entry in ratios])
    axis.set_ylabel("critical charge (fC)")
    axis.set_ylim(0, max(cells) * 1.45)
    axis.set_title("Critical charge of the extracted cells, ratio over the plain cell (limit 2x)", fontsize=10)
    axis.legend(fontsize=8, loc="upper center", ncol=2)
    axis.grid(axis="y", alpha=0.3)
    figure_.tight_layout()
    save(figure_, args.out)


# Read waveform

def crossing(times, values, level, rising=None, after=None):
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        up = before < level <= now
        down = before > level >= now
        if (rising is None and (up or down)) or (rising is True and up) or (rising is False and down):
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def read_access(columns, path="read"):
    for name in ("time", "v(clk)", "v(q0)"):
        if name not in columns:
            raise InputError(f"{path}: no vector {name}")
    times = columns["time"]
    level = max(columns["v(clk)"]) / 2
    if level <= 0:
        raise InputError(f"{path}: the clock never rises")
    clock = crossing(times, columns["v(clk)"], level, rising=True)
    if clock is None:
        raise InputError(f"{path}: no rising clock edge")
    output = crossing(times, columns["v(q0)"], level, after=clock)
    if output is None:
        raise InputError(f"{path}: q0 does not change after the clock edge")
    return clock, output


def last_read_cycle(columns, path="read"):
    """The columns cut to the clock cycle of the last change of q0, from 1 ns before its edge."""
    for name in ("time", "v(clk)", "v(q0)"):
        if name not in columns:
            raise InputError(f"{path}: no vector {name}")
    times = columns["time"]
    level = max(columns["v(clk)"]) / 2
    q0 = columns["v(q0)"]
    clock = columns["v(clk)"]
    changes = [index for index in range(1, len(times)) if (q0[index - 1] - level) * (q0[index] - level) < 0]
    if not changes:
        raise InputError(f"{path}: q0 never changes")
    edges = [times[index] for index in range(1, changes[-1] + 1) if clock[index - 1] < level <= clock[index]]
    if not edges:
        raise InputError(f"{path}: no rising clock edge before the last change of q0")
    start, stop = edges[-1] - 1e-9, edges[-1] + 11e-9
    keep = [index for index, t in enumerate(times) if start <= t <= stop]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def plot_read(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    say(f"reading {args.file}")
    columns = read_columns(args.file)
    if args.last_read:
        columns = last_read_cycle(columns, args.file)
    clock, output = read_access(columns, args.file)
    say(f"access {1e9 * (output - clock):.3f} ns, clock edge at {1e9 * clock:.3f} ns")

    # Plot what the file holds, in a fixed order
    order = ["v(clk)", "v(xcore.wl0)", "v(xcore.wl1)", "v(xcore.sae)", "v(xcore.rbl)", "v(xcore.rblb)",
             "v(xcore.bl0)", "v(xcore.blb0)", "v(q0)"]
    shown = [name for name in order if name in columns]
    missing = [name for name in order if name not in columns]
    if missing:
        say(f"not in the file: {', '.join(missing)}")
    times = [1e9 * t for t in columns["time"]]
    figure_, axes = plt.subplots(len(shown), 1, sharex=True, figsize=(7.5, 0.62 * len(shown) + 0.9), dpi=100)
    for axis, name in zip(axes, shown):
        axis.plot(times, columns[name], linewidth=1)
        axis.set_ylabel(name[2:-1].replace("xcore.", ""), rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.axvline(1e9 * clock, color="tab:gray", linewidth=0.7, linestyle=":")
        axis.axvline(1e9 * output, color="tab:red", linewidth=0.7, linestyle=":")
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{args.title}, access {1e9 * (output - clock):.3f} ns from CLK to Q0 at VDD/2", fontsize=9)
    figure_.tight_layout(h_pad=0.2)
    save(figure_, args.out)


# Lock code

def lock_codes(out):
    out = Path(out)
    codes = {"macro": {}, "model": {}}
    sources = {"macro": ("macro", "run.log", "code"), "model": ("model_blocks", "command.log", "model_code")}
    for bench, (folder_name, log_name, name) in sources.items():
        for folder in sorted(path for path in (out / "spec" / folder_name).glob("*") if path.is_dir()):
            log = folder / log_name
            if not log.is_file():
                if bench == "macro":
                    raise InputError(f"{log}: no such file")
                say(f"no {log_name} in {folder}, left out")
                continue
            value = figure(read_figures(log), name, log)
            if value != int(value) or not 0 <= value <= 15:
                raise InputError(f"{log}: {name} = {value:g} is not a code from 0 to 15")
            codes[bench][folder.name] = int(value)
    if not codes["macro"]:
        raise InputError(f"{out}: no run of the macro bench")
    return codes


def plot_lock(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    say(f"reading lock codes from {args.out_dir}")
    codes = lock_codes(args.out_dir)
    corners = sorted(set(codes["macro"]) | set(codes["model"]), key=corner_order)
    for corner in corners:
        say(f"{corner}: transistors {codes['macro'].get(corner, 'not run')}, model {codes['model'].get(corner, 'not run')}")
    if not codes["model"]:
        say("no model figures, the transistors alone are plotted")

    figure_, axis = plt.subplots(figsize=(6.5, 3.8), dpi=100)
    for bench, label, marker in (("macro", "transistors (macro bench)", "o"), ("model", "model", "x")):
        points = [(corners.index(corner), code) for corner, code in codes[bench].items()]
        if points:
            axis.plot([x for x, _ in points], [y for _, y in points], marker, markersize=8, label=label,
                      linestyle="none", markerfacecolor="none" if marker == "o" else None)
    axis.set_xticks(range(len(corners)))
    axis.set_xticklabels(corners)
    axis.set_ylim(-0.5, 15.5)
    axis.set_yticks(range(0, 16, 3))
    axis.set_ylabel("lock code")
    axis.set_title(args.title, fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure_.tight_layout()
    save(figure_, args.out)


def save(figure_, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(out)
    say(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PALCAP datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)

    butterfly = commands.add_parser("butterfly", help="read butterfly from plot_butterfly runs")
    butterfly.add_argument("runs", nargs="+", help="signoff sim output folders of plot_butterfly")
    butterfly.add_argument("--out", required=True)
    butterfly.set_defaults(action=plot_butterfly)

    qcrit = commands.add_parser("qcrit", help="critical charge against the plain cell")
    qcrit.add_argument("--ratio", nargs="+", required=True, help="signoff sim output folders of qcrit_ratio")
    qcrit.add_argument("--qcrit", nargs="*", default=[], help="signoff sim output folders of qcrit")
    qcrit.add_argument("--out", required=True)
    qcrit.set_defaults(action=plot_qcrit)

    read = commands.add_parser("read", help="read cycle from a wrdata file")
    read.add_argument("file")
    read.add_argument("--title", default="Read cycle")
    read.add_argument("--last-read", action="store_true", help="cut a whole run to the cycle of the last change of q0")
    read.add_argument("--out", required=True)
    read.set_defaults(action=plot_read)

    lock = commands.add_parser("lock", help="lock code against corner")
    lock.add_argument("out_dir", help="signoff output folder with spec/macro and spec/model_blocks")
    lock.add_argument("--title", default="Lock code after calibration")
    lock.add_argument("--out", required=True)
    lock.set_defaults(action=plot_lock)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
