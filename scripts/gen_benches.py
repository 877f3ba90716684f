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
CHECKER = (0x5555, 0xAAAA)

# calibration takes code + 2 cycles, and 18 when no code passes
CAL_CYCLES_MAX = 18
# pattern start in the nominal schedule that check_schedule walks
NOMINAL_START = 12

# order of the stimulus outputs, first pin first
STIM_PINS = ["en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + ["done"]

ROOT = Path(__file__).resolve().parent.parent


def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def macro_schedule():
    """Accesses before reset as (cycle, kind, word, data), and the pattern played from READY as (kind, word, data)."""
    before = [(1, "w", 0, CHECKER[1])]

    # checkerboard, even words 5555
    pattern = [("w", word, CHECKER[word % 2]) for word in range(16)]
    pattern += [("r", word, CHECKER[word % 2]) for word in range(16)]

    # inverse, each word written and read back at once, odd word of a pair first so every read flips Q
    for pair in range(8):
        for word in (2 * pair + 1, 2 * pair):
            data = CHECKER[1 - word % 2]
            pattern += [("w", word, data), ("r", word, data)]
    return before, pattern


def demo_schedule():
    """Two words written and read back after calibration, for a first run."""
    before = [(1, "w", 0, CHECKER[1])]
    pattern = [("w", 0, CHECKER[0]), ("w", 1, CHECKER[1]), ("r", 0, CHECKER[0]), ("r", 1, CHECKER[1])]
    return before, pattern


def split_schedule():
    """Both stored values ready before reset, read right after READY."""
    before = [(0, "w", 1, CHECKER[0]), (1, "w", 0, CHECKER[1])]
    pattern = [("r", 1, CHECKER[0]), ("r", 0, CHECKER[1])]
    return before, pattern


def nominal_steps(before, pattern, start=NOMINAL_START):
    """The schedule as (cycle, kind, word, data) for a calibration that ends before cycle start."""
    steps = list(before)
    steps += [(cycle, "cal", 0, None) for cycle in range(2, start)]
    steps += [(start + index, kind, word, data) for index, (kind, word, data) in enumerate(pattern)]
    return steps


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


def access_bits(kind, word, data):
    """Stimulus levels of one access, in STIM_PINS order without done."""
    if kind is None:
        return "0" * (len(STIM_PINS) - 1)
    bits = [1, int(kind == "w")] + [(word >> bit) & 1 for bit in range(4)]
    bits += [(data >> bit) & 1 if kind == "w" else 0 for bit in range(16)]
    return "".join(map(str, bits))


def stimulus(name, before, pattern, done_after_ns, progress=False):
    """Icarus top of the calibration logic and the pin stimulus, which plays the pattern from READY.

    ngspice runs one Icarus simulation a process, so the logic and the stimulus share it.
    """
    width = len(STIM_PINS) - 1
    idle = f"{width}'b{access_bits(None, 0, 0)}"
    lines = [f"// PALCAP {name} bench logic and stimulus",
             "// Written by scripts/gen_benches.py; edit the script, not this file.",
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module palcap_{name}_stim (",
             "  input  logic [2:0] in,",
             f"  output logic [{width + 7}:0] out",
             ");",
             "",
             "  logic       clk;",
             "  logic [3:0] code;",
             "  logic       cal, ready, fail, done;",
             f"  logic [{width - 1}:0] pins;",
             "",
             "  assign clk = in[2];",
             "",
             "  palcap_cal core (",
             "    .clk(in[2]), .rst_n(in[1]), .ok(in[0]),",
             "    .code(code), .cal(cal), .ready(ready), .fail(fail)",
             "  );",
             "",
             "  assign out = {code[0], code[1], code[2], code[3], cal, ready, fail, pins, done};",
             "",
             *([f"  // report each calibration read as the run goes",
                "  always @(negedge clk)",
                "    if (cal) begin",
                f'      $display("{name}: %0.1f ns, calibration read at code %0d, replica %0d", $realtime, {{code[3], code[2], code[1], code[0]}}, in[0]);',
                "      $fflush;",
                "    end",
                ""] if progress else []),
             "  // Pins change 300 ps after these statements, the d_cosim output delay.",
             "  initial begin",
             f"    pins = {idle};",
             "    done = 1'b0;",
             "",
             "    // apply the accesses before reset, 8 ns ahead of their edges"]
    now = 0.0
    idle_at = None
    for cycle, kind, word, data in before:
        at = edge(cycle) - SETUP_NS - 0.3
        lines.append(f"    #{at - now:g} pins = {width}'b{access_bits(kind, word, data)};")
        now = at
        idle_at = at + PERIOD_NS
    lines += [f"    #{idle_at - now:g} pins = {idle};",
              "",
              "    // play the pattern from READY, 2 ns after each falling edge",
              "    @(posedge ready);"]
    if progress:
        lines.append(f'    $display("{name}: READY at %0.1f ns, code %0d, fail %0d", $realtime, {{code[3], code[2], code[1], code[0]}}, fail);')
        lines.append("    $fflush;")
    for index, (kind, word, data) in enumerate(pattern):
        wait = "#1.7" if index == 0 else "@(negedge clk) #1.7"
        lines.append(f"    {wait} pins = {width}'b{access_bits(kind, word, data)};")
        if progress:
            action = "write" if kind == "w" else "read"
            lines.append(f'    $display("{name}: %0.1f ns, {action} word {word}, data {data:04X}", $realtime);')
            lines.append("    $fflush;")
    lines += [f"    @(posedge clk) #{done_after_ns:g} done = 1'b1;",
              f"    @(negedge clk) #1.7 pins = {idle};",
              "  end",
              "",
              "endmodule"]
    return lines


def logic_lines(name):
    """The calibration logic and the stimulus in one d_cosim, bridged to the macro's and the bench's drivers."""
    rise = edge(1) + PERIOD_NS * 0.75
    logic_pins = [f"code{b}" for b in range(4)] + ["cal", "ready", "fail"]
    digital = " ".join(f"{pin}_d" for pin in logic_pins + STIM_PINS)
    bridged = " ".join(f"{pin}_a" for pin in logic_pins + STIM_PINS)
    lines = ["* calibration logic and pin stimulus through d_cosim",
             "* Both thresholds of the input bridge sit at VDD/2 because an unknown band between",
             "* them would fire the state machine's negedge twice on every clock edge. The pattern",
             "* starts in the cycle after READY, so a run spends exactly the calibration cycles that",
             "* its logic needs.",
             f"vrst rst_src 0 pwl(0 0 {rise:g}n 0 {rise + 0.1:g}n {{vdd}})",
             "xdrv_rst rst_src rst_n vdrv 0 palcap_buf",
             "alogic_in [clk rst_n ok] [clk_d rst_n_d ok_d] logic_in",
             ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
             f"alogic [clk_d rst_n_d ok_d] [{digital}] logic",
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/rtl/palcap_{name}_stim.vvp\"] delay=300p",
             f"alogic_out [{digital}] [{bridged}] logic_out",
             ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p",
             "* logic outputs buffered on the logic supply",
             *[f"x{pin} {pin}_a {pin} vddl 0 palcap_buf" for pin in logic_pins],
             "* pins buffered on the bench supply",
             *[f"xdrv_{pin} {pin}_a {pin} vdrv 0 palcap_buf" for pin in STIM_PINS[:-1]],
             "rdone done_a 0 1meg"]
    return lines, rise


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


def run_lines(pattern, saved):
    """Run until the stimulus raises done, or for the longest calibration when READY never rises."""
    last = 2 + CAL_CYCLES_MAX + len(pattern)
    return [".control",
            f"save {saved} v(done_a)",
            "* stop once the stimulus has played its last access",
            "stop when v(done_a) > 0.5",
            "* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer",
            f"tran 100p {edge(last):g}n 0 500p",
            "let vh = v(vref)[0] / 2"], last


def lock_lines(release):
    """READY, FAIL and the code just after lock, and the cycle in which the pattern starts."""
    return ["",
            "* lock and pattern start",
            "let locked = 0",
            "let code = 0",
            "let cal_cycles = 0",
            "let start = 0",
            "let ready_t = 0",
            "meas tran ready_t when v(ready)=$&vh rise=1",
            "if ready_t gt 0",
            "  let t = ready_t + 5e-9",
            "  meas tran fail_v find v(fail) at=$&t",
            *[f"  meas tran code{b}_v find v(code{b}) at=$&t" for b in range(4)],
            "  let code = (code0_v gt vh) + 2 * (code1_v gt vh) + 4 * (code2_v gt vh) + 8 * (code3_v gt vh)",
            "  let locked = fail_v lt vh",
            f"  let cal_cycles = floor((ready_t - {release - PERIOD_NS / 4:g}e-9) / {PERIOD_NS:g}e-9 + 0.5)",
            "  meas tran start_t when v(clk)=$&vh rise=1 td=$&ready_t",
            f"  let start = floor((start_t - {FIRST_EDGE_NS:g}e-9) / {PERIOD_NS:g}e-9 + 0.5)",
            "end"]


def macro_deck(name="macro", schedule=macro_schedule, title="PALCAP macro bench", power=True):
    before, pattern = schedule()
    check_schedule(nominal_steps(before, pattern))
    logic, release = logic_lines(name)
    reads = [(index, data) for index, (kind, _, data) in enumerate(pattern) if kind == "r"]
    saved = ("v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) i(vvdd) "
             + " ".join(f"v(q{i})" for i in range(16)) + " " + " ".join(f"v(xcore.wl{i})" for i in range(16)))
    control, last = run_lines(pattern, saved)
    wl_before = [WL_NONE, WL_NONE]
    for cycle, _, word, _ in before:
        wl_before[cycle] = word
    wl_pattern = [word for _, word, _ in pattern]
    wordlines = " ".join(f"xcore.wl{row}" for row in range(16))
    outputs = " ".join(f"q{bit}" for bit in range(16))
    bits = [(data >> bit) & 1 for _, data in reads for bit in range(16)]
    lines = [title,
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(), "", *clock_lines(last), "", *core_instance(), "", *logic, "",
             ".options klu",
             "",
             *control,
             "let errors = 0",
             "let access = 0",
             "let reads_timed = 0",
             *lock_lines(release),
             "",
             "* the logic locks code p + 1 after p + 3 falling edges from release",
             "if locked lt 0.5",
             "  let errors = errors + 256",
             "else",
             "if cal_cycles ne code + 2",
             "  let errors = errors + 256",
             "end",
             f"let last = start + {len(pattern) - 1}",
             "",
             "* wordlines: exactly the addressed one rises in every access",
             "* The tables hold the addressed row of each cycle, 16 for none, and 17 where only row 0 may rise.",
             "* compose reads a value list with negative numbers as subtractions, so the codes stay positive.",
             f"compose wl_before values {' '.join(map(str, wl_before))}",
             f"compose wl_pattern values {' '.join(map(str, wl_pattern))}",
             "let cycle = 0",
             "while cycle le last",
             "  if cycle lt 2",
             "    let want = wl_before[cycle]",
             "  else",
             "    if cycle lt start",
             f"      let want = {WL_ROW0_MAY_RISE}",
             "    else",
             "      let want = wl_pattern[cycle - start]",
             "    end",
             "  end",
             f"  let t = {edge(0) + 5:g}e-9 + cycle * {PERIOD_NS:g}e-9",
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
             f"compose read_offset values {' '.join(str(index) for index, _ in reads)}",
             f"compose q_expect values {' '.join(map(str, bits))}",
             "let read = 0",
             f"while read lt {len(reads)}",
             f"  let t = {edge(0):g}e-9 + (start + read_offset[read]) * {PERIOD_NS:g}e-9",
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
             "",
             *(["* supply power over the last eight cycles, four reads and four writes",
                f"let power_from = {edge(0):g}e-9 + (last - 8) * {PERIOD_NS:g}e-9",
                f"let power_to = {edge(0):g}e-9 + last * {PERIOD_NS:g}e-9",
                "meas tran vdd_current avg i(vvdd) from=$&power_from to=$&power_to",
                "let power_uw = -vdd_current * v(vref)[0] * 1e6",
                "echo power_uw = $&power_uw"] if power else []),
             "end",
             "",
             "let access_ns = access * 1e9",
             "echo code = $&code",
             "echo cal_cycles = $&cal_cycles",
             f"echo reads_planned = {len(reads)}",
             "echo reads_timed = $&reads_timed",
             "echo access_ns = $&access_ns",
             "echo errors = $&errors",
             ".endc",
             ".end"]
    return lines


def split_deck():
    before, pattern = split_schedule()
    check_schedule(nominal_steps(before, pattern))
    logic, release = logic_lines("split")
    saved = ("v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) "
             "v(xcore.xsar.sl) v(xcore.xsar.sr) "
             + " ".join(f"v(xcore.bl{i}) v(xcore.blb{i}) v(xcore.xsa{i}.sl) v(xcore.xsa{i}.sr)" for i in range(16)))
    control, last = run_lines(pattern, saved)
    lines = ["PALCAP bitline split bench",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(), "", *clock_lines(last), "", *core_instance(), "", *logic, "",
             ".options klu",
             "",
             *control,
             *lock_lines(release),
             "if locked lt 0.5",
             "  echo Error: calibration did not lock, so this run is void",
             "end",
             "",
             "* splits at the SAE edge of each read, on the bitlines and on the sense nodes",
             "let split = 10",
             "let sense = 10",
             "let replica = 10",
             "let replica_sense = 10",
             "let read = 0",
             f"while read lt {len(pattern)}",
             f"  let t = {edge(0):g}e-9 + (start + read) * {PERIOD_NS:g}e-9",
             "  meas tran sae_t when v(xcore.sae)=$&vh rise=1 td=$&t"]
    for column in range(16):
        lines += [f"  meas tran bl_v find v(xcore.bl{column}) at=$&sae_t",
                  f"  meas tran blb_v find v(xcore.blb{column}) at=$&sae_t",
                  "  if abs(bl_v - blb_v) lt split",
                  "    let split = abs(bl_v - blb_v)",
                  "  end",
                  f"  meas tran sl_v find v(xcore.xsa{column}.sl) at=$&sae_t",
                  f"  meas tran sr_v find v(xcore.xsa{column}.sr) at=$&sae_t",
                  "  if abs(sl_v - sr_v) lt sense",
                  "    let sense = abs(sl_v - sr_v)",
                  "  end"]
    lines += ["  meas tran rbl_v find v(xcore.rbl) at=$&sae_t",
              "  meas tran rblb_v find v(xcore.rblb) at=$&sae_t",
              "  if rblb_v - rbl_v lt replica",
              "    let replica = rblb_v - rbl_v",
              "  end",
              "  meas tran rsl_v find v(xcore.xsar.sl) at=$&sae_t",
              "  meas tran rsr_v find v(xcore.xsar.sr) at=$&sae_t",
              "  if rsr_v - rsl_v lt replica_sense",
              "    let replica_sense = rsr_v - rsl_v",
              "  end",
              "  let read = read + 1",
              "end",
              "let split_mv = split * 1000",
              "let sense_split_mv = sense * 1000",
              "let replica_split_mv = replica * 1000",
              "let replica_sense_mv = replica_sense * 1000",
              "echo code = $&code",
              "echo cal_cycles = $&cal_cycles",
              "echo split_mv = $&split_mv",
              "echo sense_split_mv = $&sense_split_mv",
              "echo replica_split_mv = $&replica_split_mv",
              "echo replica_sense_mv = $&replica_sense_mv",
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
             "* draw crowbar current that no real cell would. The nodes carry the extracted array's flat names."]
    for row in range(16):
        for column in range(16):
            bit = (CHECKER[row % 2] >> column) & 1
            cell = f"xcore.xarray.xr{row}_xc{column}"
            lines.append(f".ic v({cell}_q)={{{bit}*vdd}} v({cell}_qb)={{{1 - bit}*vdd}}")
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
    outputs = [("macro.sp", macro_deck), ("split.sp", split_deck), ("leak.sp", leak_deck),
               ("palcap_macro_stim.sv", lambda: stimulus("macro", *macro_schedule(), 19)),
               ("palcap_split_stim.sv", lambda: stimulus("split", *split_schedule(), 9)),
               ("demo.sp", lambda: macro_deck("demo", demo_schedule, "PALCAP demonstration run", power=False)),
               ("palcap_demo_stim.sv", lambda: stimulus("demo", *demo_schedule(), 19, progress=True))]
    for name, deck in outputs:
        text = "\n".join(deck()).replace("{1*vdd}", "{vdd}").replace("{0*vdd}", "0") + "\n"
        path = ROOT / "benches" / name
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
