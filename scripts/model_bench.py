#!/usr/bin/env python3
"""PALCAP model bench."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# decks whose figures give the parameters
BLOCK_DECKS = ["model_sae", "model_wordline", "model_cell", "model_skew", "qcrit"]

# settings that signoff gives its own runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def fail(message):
    print(f"model_bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)} (run through signoff or scripts/sweep.sh)")
    return {name: os.environ[name] for name in names}


def prepare_deck(name, env):
    """Copy a deck into the run folder behind the corner's header and the cells' netlist."""
    source = ROOT / "benches" / f"{name}.sp"
    if not source.exists():
        fail(f"no deck {source}")
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    lines = source.read_text().splitlines()
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            cell_file = Path(line.split()[1])
            # the netlist already holds a listed cell, extracted where it is drawn
            if f".subckt {cell_file.stem.lower()} " in netlist:
                continue
            line = f".include {ROOT / 'cells' / cell_file.name}"
        deck.append(line.replace("$ROOT", str(ROOT)))
    path = Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_deck(name, env):
    deck = prepare_deck(name, env)
    log = deck.with_suffix(".log")
    print(f"model_bench: running {name} at {env['SIGNOFF_CORNER']}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        fail(f"ngspice exited with {status} on {name}, see {log}")
    # ngspice reports a failure as "Error: ..." and goes on; the decks' own "errors = N" is a figure
    errors = [line for line in text.splitlines() if re.match(r"(?i)\s*error\b", line)]
    if errors:
        fail(f"{name}: {errors[0]} (see {log})")
    try:
        return model_params.read_figures(text)
    except model_params.ParameterError as error:
        fail(f"{name}: {error}")


def run_model(params, env):
    """Compile the model with its run and play it with the parameters."""
    folder = Path(env["SIGNOFF_DIR"])
    image = folder / "palcap_model_run.vvp"
    sources = [ROOT / "rtl" / "palcap_cal.sv", ROOT / "rtl" / "palcap_model.sv", ROOT / "benches" / "palcap_model_run.sv"]
    print("model_bench: compiling the model", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "palcap_model_run", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        fail(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")
    print("model_bench: running the model", flush=True)
    played = subprocess.run(["vvp", "-n", str(image), f"+palcap_params={params}"], capture_output=True, text=True)
    (folder / "palcap_model_run.log").write_text(played.stdout + played.stderr)
    if played.returncode != 0 or "FATAL" in played.stdout + played.stderr:
        fail(f"the model run failed, see {folder / 'palcap_model_run.log'}")
    figures = model_params.read_figures(played.stdout)
    names = ["model_code", "model_fail", "model_cal_cycles", "model_access_ns", "model_errors", "qcrit_fc", "upset_errors", "first_upset_fc"]
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"the model run printed no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", action="store_true",
                        help="also run the whole-macro reference and print the model's access error against it")
    args = parser.parse_args()
    env = environment()
    corner = env["SIGNOFF_CORNER"]

    # block decks
    figures = {name: run_deck(name, env) for name in BLOCK_DECKS}
    try:
        values = model_params.parameters(*(figures[name] for name in BLOCK_DECKS))
    except model_params.ParameterError as error:
        fail(str(error))
    params = Path(env["SIGNOFF_DIR"]) / "palcap_model.params"
    model_params.write_parameters(values, params, f"block decks at {corner}")
    for name, value in values.items():
        print(f"model_bench: parameter {name} {value:.4g}")

    # model
    model = run_model(params, env)

    # whole-macro reference
    if args.reference:
        reference = run_deck("model_reference", env)
        for name in ["code", "access_ns", "errors", "reads_timed", "reads_planned"]:
            if name not in reference:
                fail(f"the reference printed no {name}")
        if reference["errors"] != 0 or reference["reads_timed"] != reference["reads_planned"]:
            fail(f"the reference read {reference['errors']:g} wrong bits and timed {reference['reads_timed']:g} "
                 f"of {reference['reads_planned']:g} reads, so it gives no access time")
        error_pct = abs(model["model_access_ns"] - reference["access_ns"]) / reference["access_ns"] * 100
        print(f"transistor_code = {reference['code']:g}")
        print(f"transistor_access_ns = {reference['access_ns']:.4f}")
        print(f"access_error_pct = {error_pct:.3f}")

    for name in ["model_code", "model_fail", "model_cal_cycles", "model_access_ns", "model_errors", "qcrit_fc", "upset_errors", "first_upset_fc"]:
        print(f"{name} = {model[name]:g}")


if __name__ == "__main__":
    main()
