#!/usr/bin/env python3
"""PALCAP settings comparison."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CONFIG = ROOT / "signoff" / "palcap.toml"

# A figure is a whole line "name = number". A meas line with more words after the
# number (targ=, from=, at=) is not one.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
# ngspice reports a failed measure as "name = failed", which signoff treats as no value
FAILED = "failed"
# statistics over samples whose difference the samples' own tolerance bounds
BOUNDED_STATISTICS = {"worst", "mean", "sigma"}
SAMPLES = re.compile(r"\bsigma of (\d+) samples\b")
# disagreements listed one by one for each setting, bench and figure
DETAIL_LIMIT = 12


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Tolerance:
    kind: str
    value: float | None
    unit: str
    basis: str

    @property
    def placeholder(self):
        return self.kind != "exact" and self.value is None

    def limit(self, strict):
        """Largest difference that still agrees with the strict value."""
        if self.kind == "exact":
            return 0.0
        if self.kind == "relative":
            return abs(strict) * self.value / 100
        return self.value

    def describe(self):
        if self.kind == "exact":
            text = "exact"
        elif self.placeholder:
            text = f"{self.kind}, not set"
        elif self.kind == "relative":
            text = f"{self.value:g}%"
        else:
            text = f"±{self.value:g} {self.unit}".rstrip()
        return f"{text} ({self.basis})"


def exact(basis):
    return Tolerance("exact", 0.0, "", basis)


def relative(percent, basis):
    return Tolerance("relative", percent, "%", basis)


def absolute(value, unit, basis):
    return Tolerance("absolute", value, unit, basis)


# Tolerances by figure
# A key is FIGURE or BENCH.FIGURE, and may hold * and ?. An exact key is tried
# before any pattern, BENCH.FIGURE before FIGURE.
QCRIT_STEP_FC = 256 / 2**16
OFFSET_STEP_MV = 300 / 2**13
SKEW_STEP_MV = 600 / 2**13
BISECTION_STEPS = 4
DELAY_STEP_PS = 5
CROSSING_PS = 5
SNM_STEP_MV = 2 * 1.45

TOLERANCES = {
    # counts and codes
    "code": exact("lock code"),
    "lock_code": exact("lock code"),
    "cal_cycles": exact("calibration cycles"),
    "errors": exact("wrong bits"),
    "reads_timed": exact("reads timed"),
    "reads_planned": exact("reads planned, fixed by the stimulus"),
    "edges": exact("output edges of the delay line"),
    "bracket_failures": exact("bracket checks that failed"),
    "failures": exact("failed logic cases"),
    "violations": exact("router and antenna violations"),
    "transistor_code": exact("lock code of the whole-macro reference"),
    "model_code": exact("model's lock code"),
    "model_fail": exact("model's FAIL, 0 or 1"),
    "model_cal_cycles": exact("model's calibration cycles"),
    "model_errors": exact("model's wrong bits"),
    "upset_errors": exact("model's upset check"),

    # flow
    "flow.setup_slack_ns": exact("the flow runs no SPICE"),
    "flow.hold_slack_ns": exact("the flow runs no SPICE"),

    # critical charge
    "qcrit.*_fc": absolute(BISECTION_STEPS * QCRIT_STEP_FC, "fC", "4 steps of a bisection over 256 fC, 256/2^16 fC each"),
    "qcrit_ratio.*_fc": absolute(BISECTION_STEPS * QCRIT_STEP_FC, "fC", "4 steps of a bisection over 256 fC, 256/2^16 fC each"),
    "qcrit_ratio.ratio": relative(0.5, "ratio of two bisections, whose 4 steps each stay within 0.5% while both charges exceed 6.25 fC"),

    # read stability
    "snm.read_snm_mv": absolute(SNM_STEP_MV, "mV", "one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V"),
    "snm.lobe_q*": absolute(SNM_STEP_MV / 1000, "V", "one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V"),

    # sense amplifiers
    "offset.offset_mv": absolute(BISECTION_STEPS * OFFSET_STEP_MV, "mV", "4 steps of a 13-step bisection over 300 mV"),
    "offset.skew_mv": absolute(BISECTION_STEPS * SKEW_STEP_MV, "mV", "4 steps of a 13-step bisection over 600 mV"),

    # delay line
    "delay.delay_code*_ps": absolute(DELAY_STEP_PS, "ps", "two crossings on a 5 ps time step, half a step each"),
    "delay.fall_code*_ps": absolute(DELAY_STEP_PS, "ps", "two crossings on a 5 ps time step, half a step each"),
    "delay.step_m*_ps": absolute(2 * DELAY_STEP_PS, "ps", "four crossings on a 5 ps time step, half a step each"),
    "delay.step_ps": absolute(2 * DELAY_STEP_PS / 15, "ps", "four crossings on a 5 ps time step over 15 codes"),
    "delay.energy_code*_pj": relative(1, "the specification's acceptance for power"),
    "delay.rest_max_na": relative(3, "a leak current averaged over a short window, as the leak bench's"),

    # whole macro and split
    # The 500 ps ceiling does not bound a crossing, because the steps near an edge are far
    # shorter, so a crossing is allowed 0.5% of the fastest read access (1.06 ns at ff).
    "access_ns": relative(1, "the specification's acceptance for access"),
    "transistor_access_ns": relative(1, "the specification's acceptance for access"),
    "wordline_hold_ps": absolute(CROSSING_PS, "ps", "a crossing's 5 ps, 0.5% of the fastest access"),
    "wordline_fall_ps": absolute(CROSSING_PS, "ps", "a crossing's 5 ps, 0.5% of the fastest access"),
    "macro.sense_write_drop_mv": absolute(10, "mV", "a sense node at rest, within about 0.5% of VDD"),
    "macro.sense_start_split_mv": absolute(1, "mV", "two sense nodes at rest, equalised by the precharge"),
    "macro.node_low": absolute(0.01, "V", "a sense node at rest, read as the lowest point of a high phase"),
    "macro.left_v": absolute(0.01, "V", "a sense node at rest, read at the clock's rise"),
    "macro.right_v": absolute(0.01, "V", "a sense node at rest, read at the clock's rise"),
    "precharge_gap_ps": absolute(CROSSING_PS, "ps", "a crossing's 5 ps, 0.5% of the fastest access"),
    "power_uw": relative(1, "the specification's acceptance for power"),
    "*_t": absolute(CROSSING_PS * 1e-12, "s", "a crossing's 5 ps, 0.5% of the fastest access"),
    "fail_v": absolute(0.01, "V", "a logic level read long after its edge and compared with VDD/2"),
    "ready_v": absolute(0.01, "V", "a logic level read long after its edge and compared with VDD/2"),
    "supply_v": absolute(0.01, "V", "the supply, read at the end of the run"),
    "code?_v": absolute(0.01, "V", "a logic level read long after its edge and compared with VDD/2"),
    "q_level": absolute(0.01, "V", "a logic level read at the end of a cycle and compared with VDD/2"),

    # bitline split
    # SAE's crossing is allowed 5 ps, and a read's bitlines part at up to about 2 mV/ps
    # (79 uA of cell current into 43 fF at tt), so every split is allowed 10 mV.
    "split.*split_mv": absolute(10, "mV", "5 ps of SAE at about 2 mV/ps of bitline split"),
    "split.replica_sense_mv": absolute(10, "mV", "5 ps of SAE at about 2 mV/ps of bitline split"),
    "split.*_v": absolute(0.01, "V", "5 ps of SAE at about 2 mV/ps of bitline split"),

    # model
    "model*.model_access_ns": relative(0.5, "sum of the block decks' delays, which no single step bounds"),
    "model*.qcrit_fc": absolute(BISECTION_STEPS * QCRIT_STEP_FC + 0.001, "fC", "as the qcrit bench, plus the model's print to 0.001 fC"),
    "model*.first_upset_fc": absolute(5, "fC", "one point of the 5 fC grid, which a critical charge within its own tolerance may cross"),
    "model.access_error_pct": absolute(1, "%", "the model's 0.5% and the reference's 5 ps of a 1.3 ns access, in points"),

    # leakage
    # The window average still falls about 2% after its 20-40 ns window (8.07 uA there
    # against 7.94 uA at 380-400 ns, state 1 at ff, gear), so a state's current is allowed 3%.
    "leak.idle_ua": relative(3, "a window average that still falls about 2% after the window"),
    "leak.high_clock_ua": relative(3, "a window average that still falls about 2% after the window"),
    "leak.state?_*_ua": relative(3, "a window average that still falls about 2% after the window"),
    "leak.q_end": absolute(0.01, "V", "a logic level read at the end of the run and compared with VDD/2"),
}


@dataclass
class Comparison:
    section: str
    bench: str
    figure: str
    where: str
    corner: str
    strict: float | None
    setting: str
    value: float | None
    tolerance: Tolerance | None
    reason: str = ""

    @property
    def difference(self):
        if self.strict is None or self.value is None:
            return None
        return self.value - self.strict

    @property
    def agrees(self):
        return not self.reason

    def size(self):
        """Magnitude by which the worst difference is picked, relative where the tolerance is."""
        difference = self.difference
        if difference is None:
            return math.inf
        if self.tolerance is not None and self.tolerance.kind == "relative":
            if self.strict == 0:
                return 0.0 if difference == 0 else math.inf
            return abs(difference / self.strict)
        return abs(difference)


def tolerance_of(bench, figure, table=None):
    table = TOLERANCES if table is None else table
    for key in (f"{bench}.{figure}", figure):
        if key in table:
            return table[key]
    for key in (f"{bench}.{figure}", figure):
        for pattern, tolerance in table.items():
            if any(mark in pattern for mark in "*?[") and fnmatch.fnmatchcase(key, pattern):
                return tolerance
    return None


def judge(comparison):
    """Set the reason for a disagreement, or leave it empty."""
    if comparison.strict is None:
        comparison.reason = "not in the strict run"
    elif comparison.value is None:
        comparison.reason = "no value"
    elif comparison.tolerance is None:
        comparison.reason = "no tolerance"
    elif comparison.tolerance.placeholder:
        comparison.reason = "tolerance not set"
    elif abs(comparison.difference) > comparison.tolerance.limit(comparison.strict) * (1 + 1e-9):
        comparison.reason = "over tolerance"
    return comparison


def read_figures(path):
    """[(name, value)] of a log's figure lines, in order. A figure line without a number fails."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CompareError(f"can't read {path}: {error}") from None
    figures = []
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if word.lower() == FAILED:
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {name} has no number: {line.strip()!r}")
        figures.append((name, value))
    return figures


def run_logs(folder):
    """The logs that hold a run's figures: run.log and post.log for a deck, command.log for a command."""
    if (folder / "command.log.cmd").exists() or (folder / "header.spice").exists():
        logs = [folder / "command.log"]
    else:
        logs = [folder / "run.log", folder / "post.log"]
        if not logs[1].exists():
            logs.pop()
    missing = [log.name for log in logs if not log.is_file()]
    if missing:
        raise CompareError(f"{folder} has no {missing[0]}")
    return logs


def read_run(folder):
    """{(figure, occurrence): value} of one run folder."""
    figures = [figure for log in run_logs(folder) for figure in read_figures(log)]
    counted, found = {}, {}
    for name, value in figures:
        counted[name] = counted.get(name, 0) + 1
        found[(name, counted[name])] = value
    return found


def check_finished(output, writing=None):
    """Fail unless signoff has finished with an output folder."""
    output = Path(output)
    if not output.is_dir():
        raise CompareError(f"{output} is not a folder")
    writing = signoff_output.open_for_writing() if writing is None else writing
    state = signoff_output.state(output, writing)
    if state != "finished":
        raise CompareError(f"{output} is from a signoff run that is {state}, so its figures are not complete")


def read_runs(output, label):
    """{(bench, where): {(figure, occurrence): value}} of a signoff output folder."""
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise CompareError(f"{output} has no spec folder")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        print(f"compare_settings: reading {label} {bench.name} ({len(folders)} run{'s' * (len(folders) != 1)})", file=sys.stderr)
        for folder in folders:
            runs[(bench.name, folder.name)] = read_run(folder)
    if not runs:
        raise CompareError(f"{spec} holds no run folder")
    return runs


def read_values(output, label):
    """{(row, where, occurrence): value} of spec/values.csv."""
    path = Path(output) / "spec" / "values.csv"
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    print(f"compare_settings: reading {label} {path}", file=sys.stderr)
    values, counted = {}, {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise CompareError(f"{path} lacks the columns row, where and value")
            for line, record in enumerate(reader, 2):
                if None in record or None in record.values() or not record["row"] or not record["where"]:
                    raise CompareError(f"{path}:{line}: expected {len(reader.fieldnames)} fields with a row and a place")
                try:
                    value = float(record["value"])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise CompareError(f"{path}:{line}: row {record['row']} has no number: {record['value']!r}")
                key = (record["row"], record["where"])
                counted[key] = counted.get(key, 0) + 1
                values[(*key, counted[key])] = value
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"can't read {path}: {error}") from None
    if not values:
        raise CompareError(f"{path} holds no value")
    return values


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    statistic: str = "worst"
    low: float | None = None
    high: float | None = None

    def passes(self, values):
        return all((self.low is None or value >= self.low) and (self.high is None or value <= self.high) for value in values)


def read_config(path):
    """Corner names and {row name: Row} of a configuration and its includes."""
    path = Path(path)
    root = path.resolve().parent.parent
    corners, rows, pending = [], {}, [path]
    while pending:
        current = pending.pop()
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"can't read the configuration {current}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(root / name)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            bench, _, figure = row.get("figure", "").rpartition(".")
            rows[row["name"]] = Row(bench, figure, row.get("statistic", "worst"), row.get("min"), row.get("max"))
    return corners, rows


def corner_of(where, corners):
    """The corner at the head of a run folder's name or a row's place."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith((corner + "_", corner + " ", corner + ",")):
            return corner
    return re.split(r"[_ ,]", where, maxsplit=1)[0]


def occurrence_label(where, occurrence):
    return where if occurrence == 1 else f"{where} #{occurrence}"


def compare_figures(strict_runs, settings, corners):
    comparisons = []
    for name, runs in settings:
        keys = {(bench, where, figure, occurrence) for (bench, where), found in strict_runs.items() for figure, occurrence in found}
        keys |= {(bench, where, figure, occurrence) for (bench, where), found in runs.items() for figure, occurrence in found}
        for bench, where, figure, occurrence in sorted(keys):
            strict = strict_runs.get((bench, where), {}).get((figure, occurrence))
            value = runs.get((bench, where), {}).get((figure, occurrence))
            comparisons.append(judge(Comparison("figure", bench, figure, occurrence_label(where, occurrence),
                                                corner_of(where, corners), strict, name, value,
                                                tolerance_of(bench, figure))))
    return comparisons


def row_tolerance(row, where):
    """The figure's tolerance for a statistic that the samples' own differences bound."""
    if row.statistic not in BOUNDED_STATISTICS:
        return None
    tolerance = tolerance_of(row.bench, row.figure)
    samples = SAMPLES.search(where)
    if tolerance is None or tolerance.kind != "absolute" or not samples or int(samples[1]) < 2:
        return tolerance
    # A sigma moves by up to sqrt(n / (n - 1)) times what every sample moves.
    count = int(samples[1])
    return absolute(tolerance.value * math.sqrt(count / (count - 1)), tolerance.unit, tolerance.basis + ", scaled for a sigma")


def compare_rows(strict_values, settings, corners, rows):
    comparisons = []
    unknown = sorted({row for row, _, _ in strict_values} - set(rows))
    if unknown:
        raise CompareError(f"row {unknown[0]} is not in the configuration; pass the one that made the folders with --config")
    for name, values in settings:
        for row, where, occurrence in sorted(set(strict_values) | set(values)):
            if row not in rows:
                raise CompareError(f"{name}: row {row} is not in the configuration")
            entry = rows[row]
            tolerance = row_tolerance(entry, where)
            comparison = Comparison("row", entry.bench, row, occurrence_label(where, occurrence), corner_of(where, corners),
                                    strict_values.get((row, where, occurrence)), name,
                                    values.get((row, where, occurrence)), tolerance)
            judge(comparison)
            if comparison.reason == "no tolerance":
                comparison.reason = f"no tolerance for {entry.statistic}"
            comparisons.append(comparison)

        # Verdicts
        for row in sorted({row for row, _, _ in strict_values} | {row for row, _, _ in values}):
            entry = rows[row]
            strict = [value for (key, _, _), value in strict_values.items() if key == row]
            own = [value for (key, _, _), value in values.items() if key == row]
            comparison = Comparison("verdict", entry.bench, row, "all", "", float(entry.passes(strict)) if strict else None,
                                    name, float(entry.passes(own)) if own else None, exact("pass or fail of the row"))
            judge(comparison)
            if comparison.reason == "over tolerance":
                comparison.reason = "verdict differs"
            comparisons.append(comparison)
    return comparisons


def number(value):
    return "" if value is None else f"{value:.6g}"


def signed(comparison, missing=None):
    difference = comparison.difference
    if difference is None:
        return comparison.reason if missing is None else missing
    text = f"{difference:+.4g}"
    if comparison.tolerance is not None and comparison.tolerance.kind == "relative" and comparison.strict:
        text += f" ({difference / comparison.strict * 100:+.3g}%)"
    return text


def worst(comparisons):
    """The comparison with the largest difference, a missing value counting as largest."""
    return max(comparisons, key=lambda comparison: (comparison.size(), not comparison.agrees))


def where_summary(group, worst_where):
    wheres = sorted({comparison.where for comparison in group})
    if len(wheres) == 1:
        return wheres[0]
    corners = list(dict.fromkeys(comparison.corner for comparison in group))
    return f"{worst_where} (worst of {len(wheres)} at {', '.join(corners)})"


def summary_lines(comparisons, names, strict_name, kind):
    lines = [f"| Bench | {kind} | Where | {strict_name} (strict) | " + " | ".join(names)
             + " | Largest difference | Tolerance | Verdict |",
             "|---" * (7 + len(names)) + "|"]
    groups = {}
    for comparison in comparisons:
        groups.setdefault((comparison.bench, comparison.figure), []).append(comparison)
    for (bench, figure), group in groups.items():
        top = worst(group)
        at_top = {comparison.setting: comparison for comparison in group if comparison.where == top.where}
        strict = next((comparison.strict for comparison in at_top.values()), None)
        values = [number(at_top[name].value) if name in at_top else "" for name in names]
        largest = []
        for name in names:
            own = [comparison for comparison in group if comparison.setting == name]
            if own:
                biggest = worst(own)
                place = "" if biggest.where == top.where else f" at {biggest.where}"
                largest.append(f"{name} {signed(biggest)}{place}")
        tolerance = top.tolerance.describe() if top.tolerance else "none"
        failed = []
        for name in names:
            against = [comparison for comparison in group if comparison.setting == name and not comparison.agrees]
            if against:
                reasons = sorted({comparison.reason for comparison in against})
                total = sum(comparison.setting == name for comparison in group)
                failed.append(f"{name} {len(against)} of {total}, {', '.join(reasons)}")
        verdict = "agree" if not failed else "DISAGREE: " + "; ".join(failed)
        lines.append(f"| {bench} | {figure} | {where_summary(group, top.where)} | {number(strict)} | "
                     + " | ".join(values) + f" | {'; '.join(largest)} | {tolerance} | {verdict} |")
    return lines


def detail_lines(comparisons, strict_name):
    lines = [f"| Setting | Bench | Figure | Where | {strict_name} | Setting's value | Difference | Reason |",
             "|---" * 8 + "|"]
    shown, left = {}, {}
    for comparison in comparisons:
        # list only what a number can settle; a missing tolerance is given once in the tables above
        if comparison.agrees or comparison.section == "verdict" or comparison.reason.startswith(("no tolerance", "tolerance not set")):
            continue
        key = (comparison.setting, comparison.section, comparison.bench, comparison.figure)
        shown[key] = shown.get(key, 0) + 1
        if shown[key] > DETAIL_LIMIT:
            left[key] = left.get(key, 0) + 1
            continue
        lines.append(f"| {comparison.setting} | {comparison.bench} | {comparison.figure} | {comparison.where} | "
                     f"{number(comparison.strict)} | {number(comparison.value)} | {signed(comparison, '')} | {comparison.reason} |")
    for (setting, _, bench, figure), count in left.items():
        lines.append(f"| {setting} | {bench} | {figure} | and {count} more | | | | |")
    return lines if len(lines) > 2 else []


def verdict_lines(comparisons, names, strict_name):
    lines = [f"| Row | {strict_name} (strict) | " + " | ".join(names) + " | Verdict |", "|---" * (3 + len(names)) + "|"]
    words = {None: "no value", 1.0: "pass", 0.0: "fail"}
    rows = {}
    for comparison in comparisons:
        rows.setdefault(comparison.figure, {})[comparison.setting] = comparison
    for row, by_setting in rows.items():
        strict = next(iter(by_setting.values())).strict
        differ = [name for name in names if name in by_setting and not by_setting[name].agrees]
        lines.append(f"| {row} | {words[strict]} | " + " | ".join(words[by_setting[name].value] if name in by_setting else "" for name in names)
                     + f" | {'agree' if not differ else 'DISAGREE: ' + ', '.join(differ)} |")
    return lines


def report(strict, settings, comparisons):
    strict_name, strict_folder = strict
    names = [name for name, _ in settings]
    figures = [comparison for comparison in comparisons if comparison.section == "figure"]
    rows = [comparison for comparison in comparisons if comparison.section == "row"]
    verdicts = [comparison for comparison in comparisons if comparison.section == "verdict"]
    lines = [f"## Settings against {strict_name}", "",
             "This comparison was written by `scripts/compare_settings.py`; run it again rather than edit it.",
             f"The strict setting {strict_name} was read from `{strict_folder}`, and "
             + ", ".join(f"{name} from `{folder}`" for name, folder in settings) + ".",
             "A figure is a line `name = number` of a run's log, and a row value is a line of the output's `spec/values.csv`.",
             "Each line below gives the point with the largest difference and every setting's value there.",
             "A setting agrees when every figure and row value is within its tolerance, is present in both outputs, "
             "and every row passes or fails as it does with the strict setting.",
             "", "### Figures", ""]
    lines += summary_lines(figures, names, strict_name, "Figure")
    lines += ["", "### Rows", ""]
    lines += summary_lines(rows, names, strict_name, "Row")
    lines += ["", "### Row verdicts", ""]
    lines += verdict_lines(verdicts, names, strict_name)
    detail = detail_lines(comparisons, strict_name)
    if detail:
        lines += ["", "### Disagreements", ""] + detail
    lines += ["", "### Summary", "",
              "| Setting | Comparisons | Within tolerance | Benches with a disagreement | Verdict |",
              "|---|---|---|---|---|"]
    for name in names:
        own = [comparison for comparison in comparisons if comparison.setting == name]
        agreeing = sum(comparison.agrees for comparison in own)
        benches = sorted({comparison.bench for comparison in own if not comparison.agrees})
        word = "agrees" if agreeing == len(own) else "disagrees"
        lines.append(f"| {name} | {len(own)} | {agreeing} | {', '.join(benches) or 'none'} | {word} |")
    return "\n".join(lines) + "\n"


def check_runs(strict_runs, settings):
    """Fail where the outputs hold different runs, or the strict run printed nothing."""
    for (bench, where), found in strict_runs.items():
        if not found:
            raise CompareError(f"the strict run {bench} {where} printed no figure")
    for name, runs in settings:
        for key in sorted(set(strict_runs) ^ set(runs)):
            side = name if key in runs else "the strict setting"
            raise CompareError(f"run {key[0]} {key[1]} is only in the output of {side}")
        for (bench, where), found in runs.items():
            if not found:
                print(f"compare_settings: {name} {bench} {where} printed no figure", file=sys.stderr)


def named_folder(text):
    name, equals, folder = text.partition("=")
    if not equals or not name or not folder:
        raise argparse.ArgumentTypeError(f"expected NAME=DIR, not {text!r}")
    return name, folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the figures and row values of signoff output folders run with other settings "
                    "against those of the strict setting.",
        epilog="Exit status: 0 when everything agrees, 1 on a disagreement, 2 when an input can't be read.")
    parser.add_argument("--strict", type=named_folder, required=True, metavar="NAME=DIR")
    parser.add_argument("--setting", type=named_folder, action="append", required=True, metavar="NAME=DIR")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="configuration that made the folders")
    parser.add_argument("--out", help="Markdown file to write, in place of stdout")
    args = parser.parse_args(argv)
    names = [args.strict[0]] + [name for name, _ in args.setting]
    if len(set(names)) != len(names):
        parser.error("every setting needs a name of its own")

    try:
        corners, rows = read_config(args.config)

        # Read every folder before comparing any
        writing = signoff_output.open_for_writing()
        for _, folder in [args.strict, *args.setting]:
            check_finished(folder, writing)
        strict_runs = read_runs(args.strict[1], args.strict[0])
        strict_values = read_values(args.strict[1], args.strict[0])
        runs = [(name, read_runs(folder, name)) for name, folder in args.setting]
        values = [(name, read_values(folder, name)) for name, folder in args.setting]
        check_runs(strict_runs, runs)

        print("compare_settings: comparing", file=sys.stderr)
        comparisons = compare_figures(strict_runs, runs, corners) + compare_rows(strict_values, values, corners, rows)
    except CompareError as error:
        print(f"compare_settings: {error}", file=sys.stderr)
        return 2

    text = report(args.strict, args.setting, comparisons)
    if args.out:
        Path(args.out).write_text(text)
        print(f"compare_settings: wrote {args.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    for name in names[1:]:
        against = sum(not comparison.agrees for comparison in comparisons if comparison.setting == name)
        print(f"compare_settings: {name} {'agrees' if not against else f'disagrees in {against} comparisons'}", file=sys.stderr)
    return 0 if all(comparison.agrees for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
