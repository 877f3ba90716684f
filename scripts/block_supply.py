#!/usr/bin/env python3
"""Supply current by block"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = "palcap_core"
SCRATCH = ROOT / "build" / "blockpower"

# A resistor tap is the default because a 0 V source adds a branch current that every Newton
# iteration must settle to within reltol and abstol (1 pA), which made the macro bench ten times
# slower. At 1 mOhm a 10 mA edge drops 10 uV.
TAP_OHMS = 1e-3

INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)
SUPPLY_MEASURE = re.compile(
    r"^(?P<keyword>\.?meas\S*)\s+tran\s+(?P<name>\w+)\s+avg\s+i\((?P<source>\w+)\)\s+(?P<window>.*)$",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
RUSAGE = {
    "Circuit Equations": "equations",
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "analysis_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "truncation_s",
    "Total analysis time (seconds)": "total_s",
    "Total elapsed time (seconds)": "elapsed_s",
}


class BlockSupplyError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines, so that every element is one line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(words):
    """Index of an instance's subcircuit name, the last word that is not a parameter."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise BlockSupplyError(f"instance without a subcircuit: {' '.join(words)}")


def is_subckt(words, core):
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == core.lower()


def core_blocks(text, core=CORE, supply="VDD"):
    """The core's blocks, one for each subcircuit that takes the supply, with their instances."""
    blocks = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if is_subckt(words, core):
            inside = True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and INSTANCE.match(line):
            index = instance_cell(words)
            if any(node.lower() == supply.lower() for node in words[1:index]):
                blocks.setdefault(words[index].lower(), []).append(words[0])
    if not blocks:
        raise BlockSupplyError(f"no instance in subcircuit {core} takes {supply}")
    return blocks


def split_core(text, chosen, core=CORE, supply="VDD", tap="resistor", ohms=TAP_OHMS):
    """Put each chosen block on a supply net of its own, fed from the supply through a tap."""
    blocks = core_blocks(text, core, supply)
    chosen = [name.lower() for name in chosen]
    unknown = [name for name in chosen if name not in blocks]
    if unknown:
        raise BlockSupplyError(f"not a block of {core}: {', '.join(unknown)} (blocks: {', '.join(blocks)})")
    existing = {word.lower() for line in logical_lines(text) for word in line.split()}
    for name in chosen:
        for taken in (f"vdd_{name}", f"vb_{name}", f"rb_{name}"):
            if taken in existing:
                raise BlockSupplyError(f"{taken} is already a name in {core}")

    out = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if is_subckt(words, core):
            inside = True
            out.append(line)
            if chosen:
                out += ["", "* block supplies"]
            for name in chosen:
                if tap == "source":
                    out.append(f"vb_{name} {supply} vdd_{name} 0")
                else:
                    out.append(f"rb_{name} {supply} vdd_{name} {ohms}")
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        elif inside and INSTANCE.match(line):
            index = instance_cell(words)
            if words[index].lower() in chosen:
                net = f"vdd_{words[index].lower()}"
                nodes = [net if node.lower() == supply.lower() else node for node in words[1:index]]
                line = " ".join([words[0], *nodes, *words[index:]])
        out.append(line)
    return "\n".join(out) + "\n"


def supply_net(deck_text, core_text, instance="xcore", core=CORE, supply="VDD"):
    """The deck's net on the core's supply port."""
    ports = None
    for line in logical_lines(core_text):
        words = line.split()
        if is_subckt(words, core):
            ports = [word.lower() for word in words[2:] if "=" not in word]
    if ports is None or supply.lower() not in ports:
        raise BlockSupplyError(f"{core} has no port {supply}")
    for line in logical_lines(deck_text):
        words = line.split()
        if words and words[0].lower() == instance.lower() and words[-1].lower() == core.lower():
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise BlockSupplyError(f"{instance} has {len(nodes)} nodes but {core} has {len(ports)} ports")
            return nodes[ports.index(supply.lower())].lower()
    raise BlockSupplyError(f"the deck has no instance {instance} of {core}")


def supply_measures(match, chosen, instance="xcore", tap="resistor", net="vdd", prefix="block", ohms=TAP_OHMS):
    """Measures of each block's average current in uA, and of the total's, over the total's own window."""
    keyword, total, window = match["keyword"], match["name"], match["window"]
    lines = []

    # measure in the netlist
    if keyword.startswith("."):
        if tap != "source" and chosen:
            lines.append(f"{keyword} tran {prefix}_supply avg v({net}) {window}")
        for name in chosen:
            if tap == "source":
                lines.append(f"{keyword} tran {prefix}_supply_{name} avg i(v.{instance}.vb_{name}) {window}")
                lines.append(f"{keyword} tran {prefix}_{name}_ua param='{prefix}_supply_{name} * 1e6'")
            else:
                lines.append(f"{keyword} tran {prefix}_supply_{name} avg v({instance}.vdd_{name}) {window}")
                lines.append(f"{keyword} tran {prefix}_{name}_ua param='({prefix}_supply - {prefix}_supply_{name}) / {ohms} * 1e6'")
        lines.append(f"{keyword} tran {prefix}_total_ua param='-{total} * 1e6'")
        return lines

    # measure in the control block
    for name in chosen:
        if tap == "source":
            lines.append(f"{keyword} tran {prefix}_supply_{name} avg i(v.{instance}.vb_{name}) {window}")
        else:
            lines.append(f"let {prefix}_tap_{name} = (v({net}) - v({instance}.vdd_{name})) / {ohms}")
            lines.append(f"{keyword} tran {prefix}_supply_{name} avg {prefix}_tap_{name} {window}")
        lines.append(f"let {prefix}_{name}_ua = {prefix}_supply_{name} * 1e6")
        lines.append(f"echo {prefix}_{name}_ua = $&{prefix}_{name}_ua")
    lines.append(f"let {prefix}_total_ua = -{total} * 1e6")
    lines.append(f"echo {prefix}_total_ua = $&{prefix}_total_ua")
    return lines


def scratch_deck(text, deck_dir, out_dir, core_file, chosen, instance="xcore", rusage=False, tap="resistor", net="vdd", ohms=TAP_OHMS):
    """Rewrite a bench deck to include the split core and to print each block's supply current.

    Every average of a supply source's current gets the blocks' averages over the same window,
    printed as block_NAME_ua and block_total_ua, then block2_NAME_ua for a second window.
    """
    out = []
    measured = 0
    control = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""

        # point the includes at the scratch folder
        if keyword == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            if path.name == core_file.name:
                target = core_file
            else:
                target = path if path.is_absolute() else deck_dir / path
            line = f".include {os.path.relpath(target, out_dir)}"
        elif keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
            if rusage:
                out.append("let sim_time_ns = time[length(time) - 1] * 1e9")
                out.append("echo sim_time_ns = $&sim_time_ns")
                out.append("rusage all")
        elif keyword == "save" and control and chosen:
            if tap == "source":
                line += "".join(f" i(v.{instance}.vb_{name})" for name in chosen)
            else:
                line += f" v({net})" + "".join(f" v({instance}.vdd_{name})" for name in chosen)
        out.append(line)

        # add the block measures after the total's
        match = SUPPLY_MEASURE.match(line.strip())
        if match:
            measured += 1
            prefix = "block" if measured == 1 else f"block{measured}"
            out += supply_measures(match, chosen, instance, tap, net, prefix, ohms)

    if not measured:
        raise BlockSupplyError("the deck has no average of a supply source's current (meas tran NAME avg i(SOURCE))")
    if rusage and "rusage all" not in out:
        raise BlockSupplyError("rusage needs a .control block in the deck")
    return "\n".join(out) + "\n"


def read_figures(text):
    """Every 'name = number' line of a run's log, with the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return figures


def read_rusage(text):
    """The counts and times that 'rusage all' prints, with the last value of each."""
    usage = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        key = RUSAGE.get(name.strip())
        if key and value.split():
            try:
                usage[key] = float(value.split()[0])
            except ValueError:
                continue
    return usage


def block_table(runs, blocks, vdd, prefix="block"):
    """Markdown table of each block's current and power, with their sum and each run's total."""
    currents = {}
    totals = []
    for figures in runs:
        if f"{prefix}_total_ua" not in figures:
            raise BlockSupplyError(f"a run printed no {prefix}_total_ua")
        totals.append(figures[f"{prefix}_total_ua"])
        for name in blocks:
            if f"{prefix}_{name}_ua" in figures:
                currents[name] = figures[f"{prefix}_{name}_ua"]
    missing = [name for name in blocks if name not in currents]
    if missing:
        raise BlockSupplyError(f"no current printed for {', '.join(missing)}")

    total = sum(totals) / len(totals)
    block_sum = sum(currents.values())
    rows = ["| Block | Instances | Current (uA) | Power (uW) | Share of the total |", "|---|---|---|---|---|"]
    for name, count in blocks.items():
        rows.append(f"| {name} | {count} | {currents[name]:.4g} | {currents[name] * vdd:.4g} | {100 * currents[name] / total:.1f}% |")
    rows.append(f"| sum of the blocks | | {block_sum:.4g} | {block_sum * vdd:.4g} | {100 * block_sum / total:.1f}% |")
    for index, value in enumerate(totals, 1):
        label = "total" if len(totals) == 1 else f"total, run {index}"
        rows.append(f"| {label} | | {value:.4g} | {value * vdd:.4g} | |")
    return "\n".join(rows), block_sum, totals


def bench_entry(config, bench):
    """A bench's entry in a configuration or in the ones that it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            return entry
    if "include" in data:
        return bench_entry(data["include"], bench)
    raise BlockSupplyError(f"no bench {bench} in {config}")


def write_config(path, base, entries):
    """Write a configuration that includes the project's and adds the scratch benches."""
    lines = [f'include = "{base}"', ""]
    for entry in entries:
        lines.append("[[bench]]")
        for key, value in entry.items():
            if isinstance(value, list):
                value = "[" + ", ".join(f'"{item}"' for item in value) + "]"
            elif isinstance(value, str):
                value = f'"{value}"'
            lines.append(f"{key} = {value}")
        lines.append("")
    path.write_text("\n".join(lines))


def groups_of(blocks, per_run):
    if per_run <= 0 or not blocks:
        return [blocks]
    return [blocks[start:start + per_run] for start in range(0, len(blocks), per_run)]


def run_vdd(run_dir):
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)", (run_dir / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise BlockSupplyError(f"no .param vdd in {run_dir / 'run.sp'}")
    return float(match[1])


def write_scratch(args, core_text, chosen):
    """Write a split core and a deck for each group of blocks, and their configuration."""
    entry = bench_entry(args.config, args.bench)
    if "deck" not in entry:
        raise BlockSupplyError(f"bench {args.bench} runs a command, not a deck")
    deck_path = ROOT / entry["deck"]
    deck_text = deck_path.read_text()
    net = supply_net(deck_text, core_text)
    label = args.label or ("split" if chosen else "plain")

    runs = []
    entries = []
    for index, group in enumerate(groups_of(chosen, args.per_run), 1):
        name = f"{args.bench}_{label}{index}"
        folder = SCRATCH / name
        folder.mkdir(parents=True, exist_ok=True)
        core_file = folder / f"{CORE}.spice"
        core_file.write_text(split_core(core_text, group, tap=args.tap, ohms=args.tap_ohms))
        deck = scratch_deck(deck_text, deck_path.parent, folder, core_file, group,
                            rusage=args.rusage, tap=args.tap, net=net, ohms=args.tap_ohms)
        (folder / deck_path.name).write_text(deck)
        bench = {"name": name, "deck": str((folder / deck_path.name).relative_to(ROOT)), "minutes": args.minutes}
        for key in ("may_fail", "as_printed"):
            if key in entry:
                bench[key] = entry[key]
        entries.append(bench)
        runs.append((name, group))
        print(f"block_supply: wrote {folder.relative_to(ROOT)} with {', '.join(group) or 'no block'} brought out", flush=True)

    config = SCRATCH / f"{args.bench}_{label}.toml"
    write_config(config, args.config, entries)
    print(f"block_supply: wrote {config.relative_to(ROOT)}", flush=True)
    return config, runs


def simulate(config, name, corner, out):
    """Run one scratch bench through signoff sim, and return its run folder and result."""
    folder = Path(out) / f"{name}_{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner, "--out", str(folder)]
    print(f"block_supply: started {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"block_supply: {name} ended with status {result.returncode}", flush=True)
    return folder / "spec" / name / corner, result


def report(args, blocks, runs, results):
    """Print each run's figures, and the table of the blocks for each window."""
    all_figures = []
    vdd = None
    for (name, _), (run_dir, result) in zip(runs, results):
        log = run_dir / "run.log"
        if not log.exists():
            sys.stderr.write(result.stdout + result.stderr)
            raise BlockSupplyError(f"{name} left no log at {log}")
        text = log.read_text()
        figures = read_figures(text)
        vdd = run_vdd(run_dir)
        shown = ", ".join(f"{key} = {value:g}" for key, value in figures.items() if not re.match(r"block\d*_", key))
        print(f"{name} at {args.corner}: {shown}")
        if args.rusage:
            usage = ", ".join(f"{key} = {value:g}" for key, value in read_rusage(text).items())
            print(f"{name} at {args.corner}, rusage: {usage}")
        if result.returncode != 0:
            print(f"block_supply: signoff sim of {name} returned {result.returncode}, ending with:")
            print("\n".join((result.stdout + result.stderr).splitlines()[-5:]))
        all_figures.append(figures)

    chosen = [name for _, group in runs for name in group]
    if not chosen:
        return
    prefixes = sorted({match[1] for key in all_figures[0] if (match := re.match(r"(block\d*)_total_ua$", key))})
    if not prefixes:
        raise BlockSupplyError("no run printed a block current")
    for prefix in prefixes:
        table, block_sum, totals = block_table(all_figures, {name: len(blocks[name]) for name in chosen}, vdd, prefix)
        window = "" if prefix == "block" else f", window {prefix[5:]}"
        print(f"\nSupply by block, bench {args.bench} at {args.corner}{window}, VDD {vdd:g} V\n")
        print(table)
        print(f"\nsum of the blocks = {block_sum:.6g} uA, total = {', '.join(f'{value:.6g}' for value in totals)} uA")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Bring out chosen blocks' supplies in a scratch copy of the core, run a bench "
                    "through signoff sim, and print each block's average supply current.")
    parser.add_argument("bench", nargs="?", help="deck bench of the configuration, for example macro or leak")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/palcap.toml")
    parser.add_argument("--blocks", default="all", help="subcircuit names separated by commas, all, or none")
    parser.add_argument("--per-run", type=int, default=0, help="blocks brought out in each run, 0 for all in one run")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once")
    parser.add_argument("--minutes", type=int, default=240, help="time-out of each run")
    parser.add_argument("--tap", choices=["resistor", "source"], default="resistor", help="tap in each block's supply")
    parser.add_argument("--tap-ohms", type=float, default=TAP_OHMS, help="resistance of a resistor tap")
    parser.add_argument("--rusage", action="store_true", help="print ngspice's run-time figures as well")
    parser.add_argument("--label", help="name of the scratch benches (default split, or plain with no block)")
    parser.add_argument("--out", default="/tmp/blockpower", help="folder for signoff's run folders")
    parser.add_argument("--list", action="store_true", help="list the core's blocks and stop")
    parser.add_argument("--write-only", action="store_true", help="write the scratch files and stop")
    args = parser.parse_args(argv)

    try:
        os.chdir(ROOT)
        core_text = (ROOT / "cells" / f"{CORE}.spice").read_text()
        blocks = core_blocks(core_text)
        if args.list:
            for name, instances in blocks.items():
                print(f"{name}: {len(instances)} instances")
            return 0
        if not args.bench:
            parser.error("a bench is needed")

        if args.blocks == "all":
            chosen = list(blocks)
        elif args.blocks == "none":
            chosen = []
        else:
            chosen = [name.strip().lower() for name in args.blocks.split(",") if name.strip()]

        # write the scratch files
        config, runs = write_scratch(args, core_text, chosen)
        if args.write_only:
            return 0

        # run the benches
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda run: simulate(config, run[0], args.corner, args.out), runs))

        # print the figures and tables
        report(args, blocks, runs, results)
        return 0 if all(result.returncode == 0 for _, result in results) else 1
    except (BlockSupplyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"block_supply: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
