#!/usr/bin/env python3
"""Write the delay line and row decoder subcircuits."""

import argparse
from pathlib import Path

from generated import write_or_check

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "scripts/gen_cells.py"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LENGTH = 0.15

# Source and drain are drawn 0.29 um long beside the gate
DIFFUSION_UM = 0.29

CODE_BITS = 4
STEPS = 16
ROWS = 16

# PMOS that are off while IN is low take this length. At ff and 85 C a 0.15 um
# pfet leaks about 76 nA/um and a 0.25 um one 0.07 nA/um.
LONG = 0.25

# Inverter pairs ahead of the delay line's steps, each worth about one step of latency
INPUT_PAIRS = 3

# Step devices in um, the narrowest that keep the step near 47 ps at tt. They were
# 3.0, 3.0, 6.0 and 8.0, which cost 1.50 pJ a read at code 8 against 1.06 now.
# The select device is half the chain's pull-down, because its drain loads every
# step while it switches only once a read.
STEP_PULL_DOWN = 2.0
STEP_SELECT = 1.0
STEP_PULL_UP = 4.0
FOOT = 16.0
INJECT = 2.75


def mos(name, drain, gate, source, kind, width, reason=None, length=LENGTH):
    body, model = ("VSS", NFET) if kind == "n" else ("VDD", PFET)
    area = f"{round(width * DIFFUSION_UM, 6):g}"
    perimeter = f"{round(2 * (width + DIFFUSION_UM), 6):g}"
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return f"{line} $ {reason}" if reason else line


def inverter(suffix, output, gate, nfet, pfet, reasons=(None, None), lengths=(LENGTH, LENGTH)):
    return [mos(f"xmn{suffix}", output, gate, "VSS", "n", nfet, reasons[0], lengths[0]),
            mos(f"xmp{suffix}", output, gate, "VDD", "p", pfet, reasons[1], lengths[1])]


def header(cell, ports):
    return [f"* {cell}, written by {GENERATOR}; edit the script, not this file",
            f".subckt {cell} {' '.join(ports)}"]


def delay_lines():
    ports = [f"C{bit}" for bit in range(CODE_BITS)]
    lines = header("palcap_delay", ["IN", *ports, "OUT", "VDD", "VSS"])

    # code inverses
    lines += ["", "* code inverses"]
    for bit in range(CODE_BITS):
        reasons = ("minimum, the code moves only while IN is low", "long, off for a set bit") if bit == 0 else (None, None)
        lines += inverter(f"cb{bit}", f"cb{bit}", f"C{bit}", 0.42, 0.42, reasons, (LENGTH, LONG))

    # predecode NAND2 gates, one pair of code bits each
    lines += ["", "* predecode, low pair and high pair, active low"]
    for index in range(4):
        for group, low_bit in (("lo", 0), ("hi", 2)):
            node = f"{group}{index}"
            first = f"C{low_bit}" if index & 1 else f"cb{low_bit}"
            second = f"C{low_bit + 1}" if index & 2 else f"cb{low_bit + 1}"
            reasons = ("minimum stack, off the timed path", "long, both are off on the selected line") if node == "lo0" else (None, None)
            lines += [mos(f"xmn{node}a", node, first, f"{node}_m", "n", 0.42, reasons[0]),
                      mos(f"xmn{node}b", f"{node}_m", second, "VSS", "n", 0.42),
                      mos(f"xmp{node}a", node, first, "VDD", "p", 0.42, reasons[1], LONG),
                      mos(f"xmp{node}b", node, second, "VDD", "p", 0.42, None, LONG)]

    # step selects
    lines += ["", "* step selects, NOR of the two predecodes"]
    for step in range(STEPS):
        low, high = f"lo{step % 4}", f"hi{step // 4}"
        select = f"s{step}"
        reason = "two 0.84 in series pull up like one 0.42, long since off on fifteen lines" if step == 0 else None
        lines += [mos(f"xmns{step}a", select, low, "VSS", "n", 0.42),
                  mos(f"xmns{step}b", select, high, "VSS", "n", 0.42),
                  mos(f"xmps{step}a", f"{select}_m", low, "VDD", "p", 0.84, reason, LONG),
                  mos(f"xmps{step}b", select, high, f"{select}_m", "p", 0.84, None, LONG)]

    # input section
    lines += ["", "* input section, sets the latency of code 0",
              "* Each pair of inverters adds about one step. Rising stages are skewed to their",
              "* long pull-up, falling stages to their pull-down."]
    last = 2 * INPUT_PAIRS
    for stage in range(1, last + 1):
        source = "IN" if stage == 1 else f"in{stage - 1}"
        output = "start" if stage == last else f"in{stage}"
        if stage == 1:
            lines += inverter("in1", "in1", "IN", 1.26, 1.26, ("1.26 also drives the run buffer", "on while IN is low"))
        elif stage == last:
            lines += inverter(f"in{stage}", output, source, 0.84, 3.36, (None, "3.36 drives the inject pull-down"), (LENGTH, LONG))
        elif stage % 2:
            reasons = ("1.26 for the falling edge into a 2.5 um gate", None) if stage == 3 else (None, None)
            lines += inverter(f"in{stage}", output, source, 1.26, 0.42, reasons)
        else:
            reasons = (None, "2.5 for the rising edge") if stage == 2 else (None, None)
            lines += inverter(f"in{stage}", output, source, 0.42, 2.5, reasons, (LENGTH, LONG))

    # run and inject
    lines += ["", "* run and inject",
              "* run follows IN through two stages. It gates the footer shared by the steps and",
              "* holds them at rest, so every step returns to rest two transitions after run",
              "* falls. The inject pull-down is cut by run as well, so no step is held low",
              "* against its rest pull-up."]
    lines += inverter("run", "run", "in1", 2.5, 8.4, ("2.5 ends the read quickly", "8.4 lifts about 55 fF well before start rises"), (LENGTH, LONG))
    lines += [mos("xmnfoot", "foot", "run", "VSS", "n", FOOT, f"{FOOT:g} um shared by every step, only one switches at a time"),
              mos("xmninjecta", "inject", "start", "inject_m", "n", INJECT, f"two {INJECT:g} um in series, so the select device sets the injected fall"),
              mos("xmninjectb", "inject_m", "run", "VSS", "n", INJECT),
              mos("xmpinject", "inject", "start", "VDD", "p", 1.26, "1.26 restores inject between reads")]

    # steps
    lines += ["", "* steps, 15 farthest from OUT",
              "* A step falls when the step above it rises or, if selected, when start pulls",
              "* inject low, and the wave runs down to step 0 and OUT. Steps above the selected",
              "* one never switch. Step 15 has no step above it, so those gates sit on VSS and",
              "* it still loads inject like the others."]
    for step in range(STEPS - 1, -1, -1):
        low, high, middle = f"step{step}_n", f"step{step}", f"step{step}_m"
        above = "VSS" if step == STEPS - 1 else f"step{step + 1}"
        first = step == STEPS - 1
        rest, rest_reason = 0.42, ("minimum rest pull-up, not timed" if first else None)
        lines += [mos(f"xmnst{step}a", low, above, "foot", "n", STEP_PULL_DOWN, f"{STEP_PULL_DOWN} pulls down the {STEP_PULL_UP:g} um gate of its inverter" if first else None),
                  mos(f"xmnst{step}s", low, f"s{step}", "inject", "n", STEP_SELECT, f"{STEP_SELECT}, switches once a read but loads every step" if first else None),
                  mos(f"xmpst{step}r", low, "run", "VDD", "p", rest, rest_reason),
                  mos(f"xmpst{step}a", low, above, middle, "p", 0.42, "minimum hold while the read waits" if first else None),
                  mos(f"xmpst{step}s", middle, f"s{step}", "VDD", "p", 0.42, "long, off on the selected step" if first else None, LONG)]
        if step > 0:
            reasons = ("minimum, the fall is the rest edge", f"{STEP_PULL_UP} for the rising edge at 0.25 um") if first else (None, None)
            lines += inverter(f"up{step}", high, low, 0.42, STEP_PULL_UP, reasons, (LENGTH, LONG))

    # output
    lines += ["", "* output, held low by in_n from two gate delays after IN falls",
              f"* The pull-up on step0_n is {STEP_PULL_UP:g} um like the other steps, so step 0 sees the same load."]
    lines += inverter("inn", "in_n", "IN", 0.42, 1.26, ("minimum, falls long before step 0", "1.26 lifts the 8.4 um gate when IN falls"))
    lines += [mos("xmnouta", "OUT", "step0_n", "VSS", "n", 0.42),
              mos("xmnoutb", "OUT", "in_n", "VSS", "n", 0.84, "0.84 pulls OUT and the control gates down"),
              mos("xmpouta", "out_m", "in_n", "VDD", "p", 8.4, f"8.4 in series with {STEP_PULL_UP} for about 10 fF", LONG),
              mos("xmpoutb", "OUT", "step0_n", "out_m", "p", STEP_PULL_UP, None, LONG)]
    lines += [".ends palcap_delay"]
    return lines


def address_term(bit, high):
    return f"A{bit}" if high else f"a{bit}_n"


def decoder_lines():
    ports = [f"A{bit}" for bit in range(4)] + ["WLEN"] + [f"WL{row}" for row in range(ROWS)]
    lines = header("palcap_decoder", [*ports, "VDD", "VSS"])

    # address complements
    # Every decoder PMOS that is off in hold is long. The address settles in the low phase, and
    # a wordline moves in one cycle of sixteen, so their gates seldom switch.
    lines += ["", "* address complements"]
    for bit in range(4):
        reasons = ("each complement drives two predecode gates", "off in hold when the bit is high") if bit == 0 else (None, None)
        lines += inverter(f"a{bit}", f"a{bit}_n", f"A{bit}", 0.42, 0.84, reasons, (LENGTH, LONG))

    # predecoders
    lines += ["", "* predecoders, NAND2 then inverter", "* each predecode line drives four NAND3 gates, about 10 fF"]
    for group, low_bit in ((0, 0), (1, 2)):
        for index in range(4):
            line = f"p{group}_{index}"
            first = address_term(low_bit, index & 1)
            second = address_term(low_bit + 1, index & 2)
            first_reasons = (None, None)
            if (group, index) == (0, 0):
                first_reasons = ("two 0.84 in series match one 0.42", "0.84/1.68 for the gates and 9 fF of wire")
            lines += [mos(f"xmnp{group}{index}a", f"{line}_n", first, f"{line}_s", "n", 0.84, first_reasons[0]),
                      mos(f"xmnp{group}{index}b", f"{line}_s", second, "VSS", "n", 0.84),
                      mos(f"xmpp{group}{index}a", f"{line}_n", first, "VDD", "p", 0.84, None, LONG),
                      mos(f"xmpp{group}{index}b", f"{line}_n", second, "VDD", "p", 0.84, None, LONG)]
            lines += [mos(f"xmni{group}{index}", line, f"{line}_n", "VSS", "n", 0.84),
                      mos(f"xmpi{group}{index}", line, f"{line}_n", "VDD", "p", 1.68, first_reasons[1], LONG)]

    # row gates and wordline drivers
    lines += ["", "* row gates and wordline drivers",
              "* 32 access gates and 68 um of metal1 make about 60 fF a wordline. The pull-up, off",
              "* in hold on every row, is 4 um at 0.18 um. At 0.25 um it moved the lock code at tt",
              "* from 8 to 10 at 4 um, and at 10 um its gate slowed the read wordline's fall."]
    for row in range(ROWS):
        gate = f"r{row}_n"
        inputs = ("WLEN", f"p0_{row % 4}", f"p1_{row // 4}")
        reason = "the NAND3 stack is 1.26 um to match a 0.42 um single device" if row == 0 else None
        lines += [f"* row {row}",
                  mos(f"xmnr{row}a", gate, inputs[0], f"r{row}_s1", "n", 1.26, reason),
                  mos(f"xmnr{row}b", f"r{row}_s1", inputs[1], f"r{row}_s2", "n", 1.26),
                  mos(f"xmnr{row}c", f"r{row}_s2", inputs[2], "VSS", "n", 1.26)]
        lines += [mos(f"xmpr{row}{letter}", gate, signal, "VDD", "p", 0.84) for letter, signal in zip("abc", inputs)]
        lines += inverter(f"w{row}", f"WL{row}", gate, 2.0, 4.0, lengths=(LENGTH, 0.18))

    # wire estimates
    lines += ["", "* wire estimates", "* predecode lines run 88 um along the array edge on metal1"]
    lines += [f"cwp{group}{index} p{group}_{index} VSS 9f" for group in range(2) for index in range(4)]
    lines += [".ends palcap_decoder"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a committed cell differs from what this script writes")
    args = parser.parse_args()
    files = [(ROOT / "cells" / f"{name}.spice", "\n".join(cell()) + "\n")
             for name, cell in (("palcap_delay", delay_lines), ("palcap_decoder", decoder_lines))]
    write_or_check(ROOT, files, args.check, GENERATOR)

if __name__ == "__main__":
    main()
