#!/usr/bin/env python3
"""PALCAP model sweep table."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

# run folders are named CORNER_temp_T_vdd_V
POINT = re.compile(r"^sweep_(tt|ss|ff|sf|fs)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")
FIGURES = ["model_code", "model_fail", "model_access_ns", "qcrit_fc", "first_upset_fc", "upset_errors"]
PROCESS_ORDER = ["tt", "ss", "ff", "sf", "fs"]


class SweepError(Exception):
    pass


def point(folder_name):
    """Process, temperature and supply of a run folder."""
    match = POINT.match(folder_name)
    if not match:
        raise SweepError(f"not a sweep point: {folder_name}")
    process, temp, vdd = match.groups()
    return process, float(temp), float(vdd)


def read_point(folder):
    """The model's figures and parameters at one point, or the reason it has none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "no command.log"
    try:
        figures = model_params.read_figures(log.read_text())
        values = {name: figures[name] for name in FIGURES}
    except KeyError as missing:
        lines = [line for line in log.read_text().splitlines() if line.strip()]
        return None, f"no {missing.args[0]}: {lines[-1][:120] if lines else 'empty log'}"
    except model_params.ParameterError as error:
        return None, str(error)
    params = folder / "palcap_model.params"
    if params.exists():
        parameters = model_params.read_figures(params.read_text())
        values["step_ps"] = parameters["delay_step_ns"] * 1000
        values["skew_mv"] = parameters["skew_mv"]
    return values, None


def worst(rows):
    """Slowest access and the lowest and highest lock codes over the points that ran."""
    ran = [(where, values) for where, values, _ in rows if values is not None]
    if not ran:
        raise SweepError("no point of the sweep ran")
    slowest = max(ran, key=lambda item: item[1]["model_access_ns"])
    lowest = min(ran, key=lambda item: item[1]["model_code"])
    highest = max(ran, key=lambda item: item[1]["model_code"])
    return slowest, lowest, highest


def label(where):
    process, temp, vdd = where
    return f"{process}, {vdd:g} V, {temp:g} C"


def table(rows):
    lines = ["| Process | VDD (V) | Temp (C) | Lock code | FAIL | Access (ns) | Step (ps) | Skew (mV) | Qcrit (fC) | First upset on a 5 fC grid (fC) | Upset check |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (process, temp, vdd), values, reason in rows:
        if values is None:
            lines.append(f"| {process} | {vdd:g} | {temp:g} | failed: {reason} | | | | | | | |")
            continue
        check = "met" if values["upset_errors"] == 0 else f"{values['upset_errors']:g} errors"
        lines.append(f"| {process} | {vdd:g} | {temp:g} | {values['model_code']:g} | {values['model_fail']:g} | "
                     f"{values['model_access_ns']:.3f} | {values.get('step_ps', float('nan')):.1f} | "
                     f"{values.get('skew_mv', float('nan')):.1f} | {values['qcrit_fc']:.1f} | "
                     f"{values['first_upset_fc']:g} | {check} |")
    slowest, lowest, highest = worst(rows)
    failed = sum(1 for _, values, _ in rows if values is None)
    lines += ["",
              f"Slowest access: {slowest[1]['model_access_ns']:.3f} ns at {label(slowest[0])}. "
              f"Lock codes from {lowest[1]['model_code']:g} ({label(lowest[0])}) to {highest[1]['model_code']:g} ({label(highest[0])}). "
              f"Points that gave no figure: {failed} of {len(rows)}."]
    return "\n".join(lines)


def collect(run):
    folder = run / "spec" / "model_blocks"
    if not folder.is_dir():
        raise SweepError(f"no model runs in {folder}")
    rows = []
    for child in sorted(folder.iterdir()):
        if child.is_dir():
            values, reason = read_point(child)
            rows.append((point(child.name), values, reason))
    if not rows:
        raise SweepError(f"no sweep points in {folder}")
    rows.sort(key=lambda row: (PROCESS_ORDER.index(row[0][0]), row[0][2], row[0][1]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff output folder of the sweep")
    args = parser.parse_args()
    try:
        print(table(collect(args.run)))
    except SweepError as error:
        sys.exit(f"sweep_table: {error}")


if __name__ == "__main__":
    main()
