#!/usr/bin/env python3
"""Write the macro, split and leak decks from one access schedule."""

import argparse
import sys
from pathlib import Path

PERIOD_NS = 20.0

# wordline codes of the per-cycle check, beside rows 0 to 15
WL_NONE = 16
WL_ROW0_MAY_RISE = 17
FIRST_EDGE_NS = 30.0
SETUP_NS = 8.0
CAL_CYCLES = 20
CHECKER = (0x5555, 0xAAAA)

ROOT = Path(__file__).resolve().parent.parent


def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def macro_schedule():
    """Accesses as (cycle, kind, word, data); kind is 'w', 'r' or 'cal'."""
    steps = [(1, "w", 0, CHECKER[1])]
    cycle = 2
    for _ in range(CAL_CYCLES):
        steps.append((cycle, "cal", 0, None))
        cycle += 1

    # checkerboard, even words 5555
    for word in range(16):
        steps.append((cycle, "w", word, CHECKER[word % 2]))
        cycle += 1
    for word in range(16):
        steps.append((cycle, "r", word, CHECKER[word % 2]))
        cycle += 1

    # inverse, read odd word first so every read flips Q
    for word in range(16):
        steps.append((cycle, "w", word, CHECKER[1 - word % 2]))
        cycle += 1
    for pair in range(8):
        for word in (2 * pair + 1, 2 * pair):
            steps.append((cycle, "r", word, CHECKER[1 - word % 2]))
            cycle += 1

    # alternating writes and reads
    for word, data in ((4, CHECKER[0]), (7, CHECKER[1]), (8, CHECKER[0]), (11, CHECKER[1])):
        steps.append((cycle, "w", word, data))
        steps.append((cycle + 1, "r", word, data))
        cycle += 2
    return steps, cycle + 1


def split_schedule():
    steps = [(1, "w", 0, CHECKER[1])]
    cycle = 2
    for _ in range(CAL_CYCLES):
        steps.append((cycle, "cal", 0, None))
        cycle += 1
    steps += [(cycle, "w", 1, CHECKER[0]), (cycle + 1, "w", 2, CHECKER[1]),
              (cycle + 2, "r", 1, CHECKER[0]), (cycle + 3, "r", 2, CHECKER[1])]
    return steps, cycle + 5


def check_schedule(steps):
    """Every read must flip every bit of Q, so each bit is timed on every read."""
    shown = None
    for cycle, kind, word, data in steps:
        if kind == "cal":
            shown = memory_before(steps, cycle, 0)
        elif kind == "r":
            if shown is not None and data != shown ^ 0xFFFF:
                raise SystemExit(f"read in cycle {cycle} does not flip Q")
            if memory_before(steps, cycle, word) != data:
                raise SystemExit(f"read in cycle {cycle} expects data never written")
            shown = data


def memory_before(steps, cycle, word):
    value = None
    for other, kind, target, data in steps:
        if other < cycle and kind == "w" and target == word:
            value = data
    return value


def pins(steps, last):
    """Pin levels for every cycle, held from the previous low phase."""
    levels = {name: [0] * (last + 1) for name in ["en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]}
    for cycle, kind, word, data in steps:
        if kind == "cal":
            continue
        levels["en"][cycle] = 1
        levels["we"][cycle] = int(kind == "w")
        for bit in range(4):
            levels[f"a{bit}"][cycle] = (word >> bit) & 1
        if kind == "w":
            for bit in range(16):
                levels[f"d{bit}"][cycle] = (data >> bit) & 1
    return levels


def pwl(name, values):
    """A PWL source with 100 ps edges, changing 8 ns before each rising clock edge."""
    points = ["0 0"]
    level = 0
    for cycle, value in enumerate(values):
        if value != level:
            start = edge(cycle) - SETUP_NS
            points.append(f"{start:g}n {{{level}*vdd}} {start + 0.1:g}n {{{value}*vdd}}")
            level = value
    return f"v{name} {name}_src 0 pwl({' '.join(points).replace('{0*vdd}', '0').replace('{1*vdd}', '{vdd}')})"


def drivers(levels):
    lines = ["* pin drivers", "* every input passes a buf_2-sized driver on the bench's own supply"]
    for name, values in levels.items():
        lines.append(pwl(name, values))
        lines.append(f"xdrv_{name} {name}_src {name} vdrv 0 palcap_buf")
    return lines


def clock_lines(last):
    stop = edge(last)
    return ["* clock, 50 MHz, high phase first",
            f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - 0.05:g}n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n {int((stop - FIRST_EDGE_NS) / PERIOD_NS) + 1})",
            "xdrv_clk clk_src clk vdrv 0 palcap_buf"]


def core_instance():
    data = " ".join(f"d{i}" for i in range(16))
    outputs = " ".join(f"q{i}" for i in range(16))
    return ["* macro",
            ".include ../cells/palcap_core.spice",
            ".include ../cells/palcap_array.spice",
            ".include ../cells/palcap_replica.spice",
            f"xcore clk en we a0 a1 a2 a3 {data} {outputs} code0 code1 code2 code3 cal ok vdd 0 palcap_core",
            "* output loads",
            *[f"cq{i} q{i} 0 20f" for i in range(16)]]


def supplies(ramp=True):
    if ramp:
        shape = "pwl(0 0 20n {vdd})"
        return ["* supplies, ramped together",
                f"vvdd vdd 0 {shape}", f"vvddl vddl 0 {shape}", f"vvdrv vdrv 0 {shape}",
                "* reference for the control script", "vref vref 0 {vdd}", "rref vref 0 1meg"]
    return ["* supplies", "vvdd vdd 0 {vdd}", "vvdrv vdrv 0 {vdd}"]


def logic_lines():
    rise = edge(1) + PERIOD_NS * 0.75
    return ["* calibration logic through d_cosim",
            ".include palcap_logic.inc",
            f"vrst rst_src 0 pwl(0 0 {rise:g}n 0 {rise + 0.1:g}n {{vdd}})",
            "xdrv_rst rst_src rst_n vdrv 0 palcap_buf",
            "xlogic clk rst_n ok code0 code1 code2 code3 cal ready fail vddl 0 palcap_logic",
            ], rise


def lock_check(cal_end):
    t = edge(cal_end) - 2
    return [f"* lock at the end of the calibration window",
            f"meas tran ready_v find v(ready) at={t:g}n",
            f"meas tran fail_v find v(fail) at={t:g}n",
            *[f"meas tran code{b}_v find v(code{b}) at={t:g}n" for b in range(4)],
            "let code = (code0_v gt vh) + 2 * (code1_v gt vh) + 4 * (code2_v gt vh) + 8 * (code3_v gt vh)",
            "let locked = (ready_v gt vh) * (fail_v lt vh)"]


def macro_deck():
    steps, last = macro_schedule()
    check_schedule(steps)
    levels = pins(steps, last)
    logic, release = logic_lines()
    cal_end = 2 + CAL_CYCLES
    reads = [(c, w, d) for c, k, w, d in steps if k == "r"]
    access = {c: (k, w) for c, k, w, d in steps if k != "cal"}
    power_from, power_to = edge(last - 9), edge(last - 1)
    lines = ["PALCAP macro bench",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(), "", *clock_lines(last), "", *drivers(levels), "", *core_instance(), "", *logic, "",
             "* supply power over the alternating cycles, logic and drivers excluded",
             "* measured in the control block, because ngspice re-evaluates a netlist .meas param after it and prints it as failed",
             "",
             ".options klu",
             "",
             ".control",
             "save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) i(vvdd) "
             + " ".join(f"v(q{i})" for i in range(16)) + " " + " ".join(f"v(xcore.wl{i})" for i in range(16)),
             "* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer",
             f"tran 100p {edge(last):g}n 0 500p",
             "let vh = v(vref)[0] / 2",
             "let errors = 0",
             "",
             *lock_check(cal_end),
             "if locked lt 0.5",
             "  let errors = errors + 256",
             "end",
             f"meas tran ready_t when v(ready)=$&vh rise=1",
             f"let cal_cycles = floor((ready_t - {edge(1) + PERIOD_NS / 2:g}e-9) / {PERIOD_NS:g}e-9 + 0.5)",
             "* the logic locks code p + 1 after p + 3 falling edges from release",
             "if cal_cycles ne code + 2",
             "  let errors = errors + 256",
             "end",
             "",
             "* wordlines: exactly the addressed one rises in every access",
             "* wl_expect holds the addressed row of each cycle, 16 for none, and 17 where only row 0 may rise.",
             "* compose reads a value list with negative numbers as subtractions, so the codes stay positive.",
             ]
    expected = []
    for cycle in range(last):
        if cycle in access:
            expected.append(access[cycle][1])
        elif 2 <= cycle < cal_end:
            expected.append(WL_ROW0_MAY_RISE)
        else:
            expected.append(WL_NONE)
    wordlines = " ".join(f"xcore.wl{row}" for row in range(16))
    outputs = " ".join(f"q{bit}" for bit in range(16))
    bits = [(data >> bit) & 1 for _, _, data in reads for bit in range(16)]
    lines += [f"compose wl_expect values {' '.join(map(str, expected))}",
              "let cycle = 0",
              f"while cycle lt {last}",
              f"  let t = {edge(0) + 5:g}e-9 + cycle * {PERIOD_NS:g}e-9",
              "  let want = wl_expect[cycle]",
              "  let row = 0",
              f"  foreach line {wordlines}",
              "    meas tran wl_level find v($line) at=$&t",
              "    if row eq want",
              "      if wl_level lt vh",
              "        let errors = errors + 1",
              "      end",
              "    else",
              "      if wl_level gt vh",
              f"        if want ne {WL_ROW0_MAY_RISE} or row ne 0",
              "          let errors = errors + 1",
              "        end",
              "      end",
              "    end",
              "    let row = row + 1",
              "  end",
              "  let cycle = cycle + 1",
              "end",
              "",
              "* reads: value at the end of the cycle, and time of every bit's flip",
              f"compose read_cycle values {' '.join(str(c) for c, _, _ in reads)}",
              f"compose q_expect values {' '.join(map(str, bits))}",
              "let access = 0",
              "let reads_timed = 0",
              "let read = 0",
              f"while read lt {len(reads)}",
              f"  let t = {edge(0):g}e-9 + read_cycle[read] * {PERIOD_NS:g}e-9",
              "  let t_clk = t - 2e-9",
              "  let t_end = t + 18e-9",
              "  meas tran clk_t when v(clk)=$&vh rise=1 td=$&t_clk",
              "  let flipped = 0",
              "  let bit = 0",
              f"  foreach output {outputs}",
              "    let want = q_expect[16 * read + bit]",
              "    meas tran q_level find v($output) at=$&t_end",
              "    if (q_level gt vh) ne want",
              "      let errors = errors + 1",
              "    end",
              "    let q_t = 1",
              "    meas tran q_t when v($output)=$&vh cross=1 td=$&t",
              f"    if q_t - clk_t lt {PERIOD_NS / 2:g}e-9",
              "      let flipped = flipped + 1",
              "      if q_t - clk_t gt access",
              "        let access = q_t - clk_t",
              "      end",
              "    end",
              "    let bit = bit + 1",
              "  end",
              "  if flipped eq 16",
              "    let reads_timed = reads_timed + 1",
              "  end",
              "  let read = read + 1",
              "end",
              ]
    lines += ["",
              "let access_ns = access * 1e9",
              "echo code = $&code",
              "echo cal_cycles = $&cal_cycles",
              f"echo reads_planned = {len(reads)}",
              "echo reads_timed = $&reads_timed",
              "echo access_ns = $&access_ns",
              "echo errors = $&errors",
              "",
              "* supply power over the alternating cycles",
              f"meas tran vdd_current avg i(vvdd) from={power_from:g}n to={power_to:g}n",
              "let power_uw = -vdd_current * v(vref)[0] * 1e6",
              "echo power_uw = $&power_uw",

              ".endc",
              ".end"]
    return lines


def split_deck():
    steps, last = split_schedule()
    check_schedule(steps)
    levels = pins(steps, last)
    logic, _ = logic_lines()
    cal_end = 2 + CAL_CYCLES
    reads = [c for c, k, w, d in steps if k == "r"]
    lines = ["PALCAP bitline split bench",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(), "", *clock_lines(last), "", *drivers(levels), "", *core_instance(), "", *logic, "",
             ".options klu",
             "",
             ".control",
             "save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) "
             + " ".join(f"v(xcore.bl{i}) v(xcore.blb{i})" for i in range(16)),
             "* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer",
             f"tran 100p {edge(last):g}n 0 500p",
             "let vh = v(vref)[0] / 2",
             *lock_check(cal_end),
             "if locked lt 0.5",
             "  echo Error: calibration did not lock, so this run is void",
             "end",
             "let split = 10",
             "let replica = 10"]
    for cycle in reads:
        lines.append(f"meas tran sae_t when v(xcore.sae)=$&vh rise=1 td={edge(cycle):g}n")
        for column in range(16):
            lines.append(f"meas tran bl_v find v(xcore.bl{column}) at=$&sae_t")
            lines.append(f"meas tran blb_v find v(xcore.blb{column}) at=$&sae_t")
            lines.append("if abs(bl_v - blb_v) lt split")
            lines.append("  let split = abs(bl_v - blb_v)")
            lines.append("end")
        lines.append("meas tran rbl_v find v(xcore.rbl) at=$&sae_t")
        lines.append("meas tran rblb_v find v(xcore.rblb) at=$&sae_t")
        lines.append("if rblb_v - rbl_v lt replica")
        lines.append("  let replica = rblb_v - rbl_v")
        lines.append("end")
    lines += ["let split_mv = split * 1000",
              "let replica_split_mv = replica * 1000",
              "echo code = $&code",
              "echo split_mv = $&split_mv",
              "echo replica_split_mv = $&replica_split_mv",
              ".endc",
              ".end"]
    return lines


def leak_deck():
    lines = ["PALCAP hold leakage bench",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(ramp=False), "",
             "* clock stopped low, every input low",
             "vstill still 0 0",
             "xdrv_clk still clk vdrv 0 palcap_buf",
             *[f"xdrv_{name} still {name} vdrv 0 palcap_buf" for name in ["en", "we", "cal"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + [f"code{i}" for i in range(4)]],
             "", *core_instance(), "",
             "* stored checkerboard",
             "* Every cell starts from a set state, because a symmetric cell ramped from 0 V can sit at VDD/2 and",
             "* draw crowbar current that no real cell would."]
    for row in range(16):
        for column in range(16):
            bit = (CHECKER[row % 2] >> column) & 1
            cell = f"xcore.xarray.xr{row}.xc{column}"
            lines.append(f".ic v({cell}.q)={{{bit}*vdd}} v({cell}.qb)={{{1 - bit}*vdd}}")
    lines += ["",
              ".tran 100p 60n",
              ".meas tran idle_current avg i(vvdd) from=40n to=60n",
              ".meas tran idle_ua param='-idle_current * 1e6'",
              ".end"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a committed deck differs from what this script writes")
    args = parser.parse_args()
    stale = []
    for name, deck in (("macro", macro_deck), ("split", split_deck), ("leak", leak_deck)):
        text = "\n".join(deck()).replace("{1*vdd}", "{vdd}").replace("{0*vdd}", "0") + "\n"
        path = ROOT / "benches" / f"{name}.sp"
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path.relative_to(ROOT)))
            print(f"checked {path.relative_to(ROOT)}")
        else:
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")
    if stale:
        sys.exit(f"out of date, rerun scripts/gen_benches.py: {', '.join(stale)}")


if __name__ == "__main__":
    main()
