#!/usr/bin/env python3
"""Figures of the routed calibration logic from the ORFS reports"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

# OpenSTA prints about 1e30 for a check without paths
LARGEST_SLACK_NS = 1e6

# The metrics hold full precision and the corner report four digits
AGREEMENT_NS = 0.001

CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(r"^(setup|hold) (\S+)$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type: ", re.MULTILINE)


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def parse_slack(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FigureError(f"{where}: {text!r} is no number") from error
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FigureError(f"{where}: {text} means that no path was timed")
    return value


def parse_corners(text):
    """Return {corner: {"setup": ns, "hold": ns}} from 6_corners.rpt."""
    corners = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            current = match.group(1)
            if current in corners:
                raise FigureError(f"line {number}: corner {current} appears twice")
            corners[current] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or current is None:
            raise FigureError(f"line {number}: cannot read {line!r}")
        check, value = match.groups()
        if check in corners[current]:
            raise FigureError(f"line {number}: {check} of {current} appears twice")
        corners[current][check] = parse_slack(value, f"line {number}")
    if not corners:
        raise FigureError("no corner in the slack report")
    for corner, slacks in corners.items():
        for check in ("setup", "hold"):
            if check not in slacks:
                raise FigureError(f"corner {corner} has no {check} slack")
    return corners


def last_count(pattern, text, name):
    counts = pattern.findall(text)
    if not counts:
        raise FigureError(f"the route log holds no {name} count")
    return int(counts[-1])


def parse_route_log(text):
    """Return (routing DRC violations, antenna net violations) of the last check."""
    return last_count(DRC_COUNT, text, "DRC"), last_count(ANTENNA_COUNT, text, "antenna")


def parse_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"the metrics are no JSON: {error}") from error
    worst = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if not isinstance(metrics, dict) or key not in metrics:
            raise FigureError(f"the metrics hold no {key}")
        worst[check] = parse_slack(str(metrics[key]), key)
    return worst


def figures(corners_text, drc_text, route_log_text, metrics_text):
    corners = parse_corners(corners_text)
    setup = min(slacks["setup"] for slacks in corners.values())
    hold = min(slacks["hold"] for slacks in corners.values())

    # Check the corners against the flow's own worst slacks
    worst = parse_metrics(metrics_text)
    for check, value in (("setup", setup), ("hold", hold)):
        if abs(worst[check] - value) > AGREEMENT_NS:
            raise FigureError(
                f"worst {check} slack {value} over the corners differs from the flow's {worst[check]}")

    # Check the DRC report against the router's count
    drc, antenna = parse_route_log(route_log_text)
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != drc:
        raise FigureError(f"the DRC report lists {listed} violations and the router counted {drc}")

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antenna}


def format_figures(values):
    return "\n".join([
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
        f"violations = {values['violations']}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    args = parser.parse_args(argv)
    reports = Path(args.reports)
    logs = Path(args.logs)
    try:
        values = figures(
            read(reports / "6_corners.rpt"),
            read(reports / "5_route_drc.rpt"),
            read(logs / "5_2_route.log"),
            read(logs / "6_report.json"),
        )
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
