#!/usr/bin/env python3
"""PALCAP run time by bench."""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output  # noqa: E402
from compare_settings import DEFAULT_CONFIG, CompareError, corner_of, read_config  # noqa: E402


class CostError(Exception):
    pass


@dataclass
class Run:
    bench: str
    where: str
    corner: str
    start: float
    end: float
    running: bool = False

    @property
    def minutes(self):
        return (self.end - self.start) / 60


def modified(path):
    try:
        return path.stat().st_mtime
    except OSError as error:
        raise CostError(f"can't read the time of {path}: {error}") from None


def run_times(folder):
    """Start and end of one run folder, in seconds since the epoch."""
    if (folder / "command.log.cmd").exists() or (folder / "header.spice").exists():
        first, last = ["header.spice", "command.log.cmd"], ["command.log"]
    else:
        first, last = ["run.sp", "run.log.cmd"], ["run.log"]
        if (folder / "post.log").exists():
            last.append("post.log")
    if not (folder / last[0]).is_file():
        raise CostError(f"{folder} has no {last[0]}")
    starts = [modified(folder / name) for name in first if (folder / name).exists()]
    if not starts:
        raise CostError(f"{folder} has neither {first[0]} nor {first[1]}")
    start, end = min(starts), max(modified(folder / name) for name in last)
    if end < start:
        raise CostError(f"{folder}: {last[0]} was last written before {first[0]}")
    return start, end, folder / last[0]


def collect(output, corners, writing=None, now=None):
    """Every run of an output folder. A run whose log is still open counts up to now."""
    writing = signoff_output.open_for_writing() if writing is None else writing
    now = time.time() if now is None else now
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise CostError(f"{output} has no spec folder")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        print(f"run_costs: reading {bench} ({len(folders)} run{'s' * (len(folders) != 1)})", file=sys.stderr)
        for folder in folders:
            start, end, log = run_times(folder)
            running = signoff_output.is_writing(log, writing)
            runs.append(Run(bench.name, folder.name, corner_of(folder.name, corners), start, now if running else end, running))
    if not runs:
        raise CostError(f"{spec} holds no run folder")
    return runs


def minutes(value):
    return f"{value:.2f}"


def bench_totals(runs):
    totals = {}
    for run in runs:
        totals[run.bench] = totals.get(run.bench, 0.0) + run.minutes
    return totals


def largest_bench(runs):
    """(bench, total minutes) of the bench whose runs took longest together."""
    return max(bench_totals(runs).items(), key=lambda item: item[1])


def table(output, runs, corners):
    found = {run.corner for run in runs}
    columns = [corner for corner in corners if corner in found] + sorted(found - set(corners))
    header = ["| Bench | Runs | Total (min) | Longest (min) | Longest run | "
              + " | ".join(f"{corner} (min)" for corner in columns) + " |",
              "|---" * (5 + len(columns)) + "|"]

    def line(name, group, longest_label):
        longest = max(group, key=lambda run: run.minutes)
        by_corner = [minutes(sum(run.minutes for run in group if run.corner == corner))
                     if any(run.corner == corner for run in group) else "" for corner in columns]
        return (f"| {name} | {len(group)} | {minutes(sum(run.minutes for run in group))} | {minutes(longest.minutes)} | "
                f"{longest_label(longest)} | " + " | ".join(by_corner) + " |")

    # List the benches, longest first
    totals = bench_totals(runs)
    rows = []
    for bench in sorted(totals, key=lambda name: (-totals[name], name)):
        rows.append(line(bench, [run for run in runs if run.bench == bench], lambda run: run.where + " (running)" * run.running))
    rows.append(line("all benches", runs, lambda run: f"{run.bench} {run.where}{' (running)' * run.running}"))

    bench, total = largest_bench(runs)
    span = (max(run.end for run in runs) - min(run.start for run in runs)) / 60
    lines = [f"## Run time of {Path(output).resolve().name}", "",
             "This table was written by `scripts/run_costs.py`; run it again rather than edit it.",
             f"The longest bench is {bench}, with {minutes(total)} min over its runs.",
             "Each time is the elapsed time of one run of a single-threaded ngspice, which stands for its CPU time. "
             "It leaves out signoff's own work before and after each run, such as writing the netlists and reading the logs. "
             "It overstates the CPU time of a run that shared its core, or that waited for a core after its deck was written. "
             "The flow bench runs OpenROAD, which may use more than one thread, so its time can understate its CPU time.",
             "A deck's run starts when run.sp or run.log.cmd is written, whichever is earlier, and ends with the last "
             "write of run.log (or of post.log, where the bench has a post script).",
             "A command's run starts when header.spice or command.log.cmd is written, whichever is earlier, and ends "
             "with the last write of command.log.",
             f"The runs span {minutes(span)} min of wall time from the first start to the last end."]
    running = [run for run in runs if run.running]
    if running:
        names = ", ".join(f"{run.bench} {run.where}" for run in running)
        lines.append(f"{len(running)} of the runs had not ended when this table was written and count up to then, "
                     f"so their times are lower bounds ({names}).")
    return "\n".join(lines + [""] + header + rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run time of each bench of a signoff output folder.")
    parser.add_argument("output", metavar="DIR", help="signoff output folder, such as build/signoff/palcap")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="configuration that names the corners")
    parser.add_argument("--out", help="Markdown file to write, in place of stdout")
    args = parser.parse_args(argv)

    try:
        corners, _ = read_config(args.config)
        runs = collect(args.output, corners)
    except (CostError, CompareError) as error:
        print(f"run_costs: {error}", file=sys.stderr)
        return 2

    bench, total = largest_bench(runs)
    print(f"run_costs: {len(runs)} runs, the longest bench is {bench} with {minutes(total)} min", file=sys.stderr)
    text = table(args.output, runs, corners)
    if args.out:
        Path(args.out).write_text(text)
        print(f"run_costs: wrote {args.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
