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
TAPS = 16
ROWS = 16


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
        reasons = ("minimum, the code moves only in the low phase of the clock", None) if bit == 0 else (None, None)
        lines += inverter(f"cb{bit}", f"cb{bit}", f"C{bit}", 0.42, 0.42, reasons)

    # predecode NAND2 gates, one pair of code bits each
    lines += ["", "* predecode, low pair and high pair, active low"]
    for index in range(4):
        for group, low_bit in (("lo", 0), ("hi", 2)):
            node = f"{group}{index}"
            first = f"C{low_bit}" if index & 1 else f"cb{low_bit}"
            second = f"C{low_bit + 1}" if index & 2 else f"cb{low_bit + 1}"
            reason = "minimum stack, off the timed path" if node == "lo0" else None
            lines += [mos(f"xmn{node}a", node, first, f"{node}_m", "n", 0.42, reason),
                      mos(f"xmn{node}b", f"{node}_m", second, "VSS", "n", 0.42),
                      mos(f"xmp{node}a", node, first, "VDD", "p", 0.42),
                      mos(f"xmp{node}b", node, second, "VDD", "p", 0.42)]

    # tap selects
    lines += ["", "* tap selects, NOR of the two predecodes and its inverse"]
    for tap in range(TAPS):
        low, high = f"lo{tap % 4}", f"hi{tap // 4}"
        select = f"s{tap}"
        reason = "two 0.84 in series pull up like one 0.42" if tap == 0 else None
        lines += [mos(f"xmns{tap}a", select, low, "VSS", "n", 0.42),
                  mos(f"xmns{tap}b", select, high, "VSS", "n", 0.42),
                  mos(f"xmps{tap}a", f"{select}_m", low, "VDD", "p", 0.84, reason),
                  mos(f"xmps{tap}b", select, high, f"{select}_m", "p", 0.84)]
        lines += inverter(f"sb{tap}", f"sb{tap}", select, 0.42, 0.42)

    # input buffer, five skewed pairs
    lines += ["", "* input buffer", "* sets the code-0 latency; each pair adds about one step"]
    for stage in range(1, 11):
        source = "IN" if stage == 1 else f"in{stage - 1}"
        output = "n0" if stage == 10 else f"in{stage}"
        if stage % 2:
            lines += inverter(f"in{stage}", output, source, 0.84, 0.84)
        else:
            reasons = ("0.42 lightens the load on the stage before", "1.68 for the rising edge") if stage == 2 else (None, None)
            lines += inverter(f"in{stage}", output, source, 0.42, 1.68, reasons)

    # chain with its dummy load
    lines += ["", "* chain, a tap every second inverter",
              "* Stages are skewed for the rising edge that times SAE: odd stages fall with an",
              "* 0.84 nfet, even stages rise with a 1.68 pfet. The slow recovery edge settles",
              "* within the clock's low phase, before the code can change."]
    for stage in range(1, 2 * TAPS - 1):
        if stage % 2:
            lines += inverter(f"ch{stage}", f"n{stage}", f"n{stage - 1}", 0.84, 0.84)
        else:
            lines += inverter(f"ch{stage}", f"n{stage}", f"n{stage - 1}", 0.42, 1.68)
    last = 2 * TAPS - 1
    lines += ["* dummy load, so the last tap sees the same load as the others"]
    lines += inverter(f"ch{last}", f"n{last}", f"n{last - 1}", 0.84, 0.84)

    # tap mux
    lines += ["", "* tap mux", "* minimum gates, since all sixteen load the mux node"]
    for tap in range(TAPS):
        lines += [mos(f"xmntg{tap}", f"n{2 * tap}", f"s{tap}", "mux", "n", 0.42),
                  mos(f"xmptg{tap}", f"n{2 * tap}", f"sb{tap}", "mux", "p", 0.42)]

    # output buffer
    lines += ["", "* output buffer, skewed like the chain"]
    lines += inverter("o1", "o1", "mux", 0.84, 0.42, (None, "0.42 keeps the mux node light"))
    lines += inverter("o2", "OUT", "o1", 0.42, 1.68, (None, "1.68 drives the rising edge into the control gating"))
    lines += [".ends palcap_delay"]
    return lines


def address_term(bit, high):
    return f"A{bit}" if high else f"a{bit}_n"


def decoder_lines():
    ports = [f"A{bit}" for bit in range(4)] + ["WLEN"] + [f"WL{row}" for row in range(ROWS)]
    lines = header("palcap_decoder", [*ports, "VDD", "VSS"])

    # address complements
    lines += ["", "* address complements"]
    for bit in range(4):
        reasons = ("each complement drives two predecode gates", None) if bit == 0 else (None, None)
        lines += inverter(f"a{bit}", f"a{bit}_n", f"A{bit}", 0.42, 0.84, reasons)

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
                      mos(f"xmpp{group}{index}a", f"{line}_n", first, "VDD", "p", 0.84),
                      mos(f"xmpp{group}{index}b", f"{line}_n", second, "VDD", "p", 0.84)]
            lines += [mos(f"xmni{group}{index}", line, f"{line}_n", "VSS", "n", 0.84),
                      mos(f"xmpi{group}{index}", line, f"{line}_n", "VDD", "p", 1.68, first_reasons[1])]

    # row gates and wordline drivers
    lines += ["", "* row gates and wordline drivers",
              "* 32 access gates and 68 um of metal1 make about 60 fF a wordline, so the",
              "* driver is 2/4 um; the NAND3 stack is 1.26 um to match a 0.42 um single device"]
    for row in range(ROWS):
        gate = f"r{row}_n"
        inputs = ("WLEN", f"p0_{row % 4}", f"p1_{row // 4}")
        lines += [f"* row {row}",
                  mos(f"xmnr{row}a", gate, inputs[0], f"r{row}_s1", "n", 1.26),
                  mos(f"xmnr{row}b", f"r{row}_s1", inputs[1], f"r{row}_s2", "n", 1.26),
                  mos(f"xmnr{row}c", f"r{row}_s2", inputs[2], "VSS", "n", 1.26)]
        lines += [mos(f"xmpr{row}{letter}", gate, signal, "VDD", "p", 0.84) for letter, signal in zip("abc", inputs)]
        lines += inverter(f"w{row}", f"WL{row}", gate, 2.0, 4.0)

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
