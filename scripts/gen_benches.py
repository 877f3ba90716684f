#!/usr/bin/env python3
"""Write the macro, split and leak decks from one access schedule."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import hold_levels
from generated import write_or_check

PERIOD_NS = 20.0

# wordline codes of the per-cycle check, beside rows 0 to 15
WL_NONE = 16
WL_ROW0_MAY_RISE = 17
FIRST_EDGE_NS = 30.0
# d_cosim's output delay, after which a pin that the stimulus sets reaches its bridge
COSIM_DELAY_NS = 0.3
# Pins change at each falling edge, so that their events fall in the falling edge's burst of
# time points and not 2 ns later in a burst of their own (8.9% fewer accepted time points in a
# scratch run of the macro deck at tt, verification notes, section Cost of a cycle); the setup
# before the next rising edge is then the low phase less that delay.
SETUP_NS = PERIOD_NS / 2 - COSIM_DELAY_NS
CHECKER = (0x5555, 0xAAAA)
# the checkerboard read after which the macro bench holds an idle cycle
IDLE_AFTER_WORD = 7

# calibration takes code + 2 cycles, and 18 when no code passes
CAL_CYCLES_MAX = 18
# pattern start in the nominal schedule that check_schedule walks
NOMINAL_START = 12

# order of the stimulus outputs, first pin first
STIM_PINS = ["en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + ["done"]

ROOT = Path(__file__).resolve().parent.parent

# amplifiers whose sense nodes the macro bench follows, the replica last
AMPLIFIERS = [f"xsa{bit}" for bit in range(16)] + ["xsar"]

# nodes written out by a deck that keeps its waveforms
WAVE_NODES = ["time", "clk", "xcore.wl0", "xcore.wl1", "xcore.sae", "xcore.rbl", "xcore.rblb", "xcore.bl0", "xcore.blb0", "q0"]


def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def macro_schedule():
    """Accesses before reset as (cycle, kind, word, data), and the pattern played from READY as (kind, word, data)."""
    before = [(1, "w", 0, CHECKER[1])]

    # checkerboard, even words 5555
    pattern = [("w", word, CHECKER[word % 2]) for word in range(16)]
    pattern += [("r", word, CHECKER[word % 2]) for word in range(16)]

    # idle cycle between two timed reads, in which Q must hold
    pattern.insert(pattern.index(("r", IDLE_AFTER_WORD, CHECKER[IDLE_AFTER_WORD % 2])) + 1, ("i", 0, None))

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


def reference_schedule():
    """Both words written before reset and each read once after READY, for the model's reference.

    The run costs a whole-macro cycle for every access, so the reference reads only what it times.
    """
    before = [(0, "w", 1, CHECKER[0]), (1, "w", 0, CHECKER[1])]
    pattern = [("r", 1, CHECKER[0]), ("r", 0, CHECKER[1])]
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
        if kind == "i":
            continue
        if kind == "cal":
            shown = memory_before(steps, cycle, 0)
        elif kind == "r":
            if shown is not None and data != shown ^ 0xFFFF:
                raise SystemExit(f"read in cycle {cycle} does not flip Q")
            if memory_before(steps, cycle, word) != data:
                raise SystemExit(f"read in cycle {cycle} expects data never written")
            shown = data


def held_data(pattern, index):
    """The data that Q shows in pattern cycle index: that of the last read before it."""
    for kind, _, data in reversed(pattern[:index]):
        if kind == "r":
            return data
    raise SystemExit(f"pattern cycle {index} follows no read, so Q holds no known value")


def memory_before(steps, cycle, word):
    value = None
    for other, kind, target, data in steps:
        if other < cycle and kind == "w" and target == word:
            value = data
    return value


def access_bits(kind, word, data):
    """Stimulus levels of one access, in STIM_PINS order without done."""
    if kind in (None, "i"):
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
             "    // apply the accesses before reset, at the falling edge ahead of each"]
    now = 0.0
    idle_at = None
    for cycle, kind, word, data in before:
        at = edge(cycle) - SETUP_NS - COSIM_DELAY_NS
        lines.append(f"    #{at - now:g} pins = {width}'b{access_bits(kind, word, data)};")
        now = at
        idle_at = at + PERIOD_NS
    lines += [f"    #{idle_at - now:g} pins = {idle};",
              "",
              "    // play the pattern from READY, which rises at a falling edge, at each falling edge",
              "    @(posedge ready);"]
    if progress:
        lines.append(f'    $display("{name}: READY at %0.1f ns, code %0d, fail %0d", $realtime, {{code[3], code[2], code[1], code[0]}}, fail);')
        lines.append("    $fflush;")
    for index, (kind, word, data) in enumerate(pattern):
        wait = "" if index == 0 else "@(negedge clk) "
        lines.append(f"    {wait}pins = {width}'b{access_bits(kind, word, data)};")
        if progress:
            if kind == "i":
                lines.append(f'    $display("{name}: %0.1f ns, idle cycle", $realtime);')
            else:
                action = "write" if kind == "w" else "read"
                lines.append(f'    $display("{name}: %0.1f ns, {action} word {word}, data {data:04X}", $realtime);')
            lines.append("    $fflush;")
    lines += [f"    @(posedge clk) #{done_after_ns:g} done = 1'b1;",
              f"    @(negedge clk) pins = {idle};",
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
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/rtl/palcap_{name}_stim.vvp\"] delay={COSIM_DELAY_NS * 1000:g}p",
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


def macro_deck(name="macro", schedule=macro_schedule, title="PALCAP macro bench", power=True, wave=False, sense=False):
    before, pattern = schedule()
    check_schedule(nominal_steps(before, pattern))
    logic, release = logic_lines(name)
    reads = [(index, data) for index, (kind, _, data) in enumerate(pattern) if kind == "r"]
    idles = [(index, held_data(pattern, index)) for index, (kind, _, _) in enumerate(pattern) if kind == "i"]
    saved = ("v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) i(vvdd) v(xcore.sae) v(xcore.pre_n) "
             + " ".join(f"v(q{i})" for i in range(16)) + " " + " ".join(f"v(xcore.wl{i})" for i in range(16)))
    if wave:
        saved += " " + " ".join(f"v({node})" for node in WAVE_NODES[2:] if node not in ("q0", "xcore.wl0", "xcore.wl1", "xcore.sae"))
    if sense:
        saved += " " + " ".join(f"v(xcore.{amplifier}.{side})" for amplifier in AMPLIFIERS for side in ("sl", "sr"))
    control, last = run_lines(pattern, saved)
    wl_before = [WL_NONE, WL_NONE]
    for cycle, _, word, _ in before:
        wl_before[cycle] = word
    wl_pattern = [word if kind in ("r", "w") else WL_NONE for kind, word, _ in pattern]
    sae_pattern = [int(kind == "r") for kind, _, _ in pattern]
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
             "let wordline_hold_ps = -1",
             "let precharge_gap_ps = -1",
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
             "* wordlines: exactly the addressed one rises in the high phase of every access",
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
             f"  let t = {edge(0):g}e-9 + cycle * {PERIOD_NS:g}e-9",
             f"  let t_end = t + {PERIOD_NS / 2:g}e-9",
             "  let row = 0",
             f"  foreach line {wordlines}",
             "    meas tran wl_level max v($line) from=$&t to=$&t_end",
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
             "* sense enable: it fires in every read of the pattern, and never in a write or an idle cycle",
             f"compose sae_pattern values {' '.join(map(str, sae_pattern))}",
             "let cycle = 0",
             f"while cycle lt {len(pattern)}",
             f"  let t = {edge(0):g}e-9 + (start + cycle) * {PERIOD_NS:g}e-9",
             f"  let t_end = t + {PERIOD_NS / 2:g}e-9",
             "  meas tran sae_level max v(xcore.sae) from=$&t to=$&t_end",
             "  if (sae_level gt vh) ne sae_pattern[cycle]",
             "    let errors = errors + 1",
             "  end",
             "  let cycle = cycle + 1",
             "end",
             "",
             *timing_margins(pattern),
             "let errors = errors + margin_errors",
             *idle_checks(idles),
             *(sense_node_lines(pattern) if sense else []),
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
             *(["",
                "* waveforms of the run for the datasheet",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {name}_wave.txt {' '.join(f'v({node})' for node in WAVE_NODES[1:])}"] if wave else []),
             "echo code = $&code",
             "echo cal_cycles = $&cal_cycles",
             "echo wordline_hold_ps = $&wordline_hold_ps",
             "echo wordline_fall_ps = $&wordline_fall_ps",
             "echo precharge_gap_ps = $&precharge_gap_ps",
             *(["echo sense_write_drop_mv = $&sense_write_drop_mv",
                "echo sense_start_split_mv = $&sense_start_split_mv"] if sense else []),
             f"echo reads_planned = {len(reads)}",
             "echo reads_timed = $&reads_timed",
             "echo access_ns = $&access_ns",
             "echo errors = $&errors",
             ".endc",
             ".end"]
    return lines


def idle_checks(idles):
    """Control lines that count a Q bit leaving the last read's value in an idle cycle as an error."""
    if not idles:
        return []
    lines = ["* idle cycles: every Q holds the last read's value for the whole cycle"]
    for index, data in idles:
        lines += [f"let t = {edge(0):g}e-9 + (start + {index}) * {PERIOD_NS:g}e-9",
                  f"let t_end = t + {PERIOD_NS:g}e-9"]
        for bit in range(16):
            if (data >> bit) & 1:
                lines += [f"meas tran q_low min v(q{bit}) from=$&t to=$&t_end",
                          "if q_low lt vh",
                          "  let errors = errors + 1",
                          "end"]
            else:
                lines += [f"meas tran q_high max v(q{bit}) from=$&t to=$&t_end",
                          "if q_high gt vh",
                          "  let errors = errors + 1",
                          "end"]
    return lines + [""]


def timing_margins(pattern, precharge=True):
    """Control lines that time the read wordline's fall against SAE, and every wordline's fall against precharge.

    A crossing that falls outside its own cycle counts in margin_errors and spoils the figures.
    """
    lines = ["* read wordline held until SAE has isolated the sense nodes, at 90% of VDD on both,",
             "* then under 10% of VDD soon after, and precharge kept off until the wordline is under 10%",
             "let wordline_hold = 1",
             "let wordline_fall = -1",
             "let precharge_gap = 1",
             "let margin_errors = 0",
             "let v_high = 1.8 * vh",
             "let v_low = 0.2 * vh"]
    for index, (kind, word, _) in enumerate(pattern):
        if kind not in ("r", "w"):
            continue
        lines += [f"let t = {edge(0):g}e-9 + (start + {index}) * {PERIOD_NS:g}e-9",
                  f"let t_next = t + {PERIOD_NS:g}e-9",
                  "let wl_low_t = 0",
                  f"meas tran wl_low_t when v(xcore.wl{word})=$&v_low fall=1 td=$&t",
                  "if wl_low_t le t or wl_low_t ge t_next",
                  "  let margin_errors = margin_errors + 1",
                  "end"]
        if precharge:
            lines += ["let pre_t = 0",
                      "meas tran pre_t when v(xcore.pre_n)=$&v_high fall=1 td=$&t",
                      "if pre_t le t or pre_t ge t_next",
                      "  let margin_errors = margin_errors + 1",
                      "end",
                      "if pre_t - wl_low_t lt precharge_gap",
                      "  let precharge_gap = pre_t - wl_low_t",
                      "end"]
        if kind == "r":
            lines += ["let sae_high_t = 0",
                      "let wl_high_t = 0",
                      "meas tran sae_high_t when v(xcore.sae)=$&v_high rise=1 td=$&t",
                      f"meas tran wl_high_t when v(xcore.wl{word})=$&v_high fall=1 td=$&t",
                      "if sae_high_t le t or sae_high_t ge t_next or wl_high_t le t or wl_high_t ge t_next",
                      "  let margin_errors = margin_errors + 1",
                      "end",
                      "if wl_high_t - sae_high_t lt wordline_hold",
                      "  let wordline_hold = wl_high_t - sae_high_t",
                      "end",
                      "if wl_low_t - sae_high_t gt wordline_fall",
                      "  let wordline_fall = wl_low_t - sae_high_t",
                      "end"]
    lines += ["* a missing crossing fails every margin",
              "if margin_errors gt 0",
              "  let wordline_hold = -1",
              "  let wordline_fall = 1",
              "  let precharge_gap = -1",
              "end",
              "let wordline_hold_ps = wordline_hold * 1e12",
              "let wordline_fall_ps = wordline_fall * 1e12",
              "let precharge_gap_ps = precharge_gap * 1e12",
              ""]
    return lines


def table(values):
    """Values for compose, which makes a scalar of a single value, so a lone value is repeated."""
    return list(values) * 2 if len(values) == 1 else list(values)


def sense_node_lines(pattern):
    """Control lines for the amplifiers' sense nodes: the largest drop below VDD in the high phase of a
    write or an idle cycle, and the largest split between the two nodes of one amplifier as a read starts."""
    quiet = [index for index, (kind, _, _) in enumerate(pattern) if kind in ("w", "i")]
    reads = [index for index, (kind, _, _) in enumerate(pattern) if kind == "r"]
    nodes = [f"xcore.{amplifier}.{side}" for amplifier in AMPLIFIERS for side in ("sl", "sr")]
    list_lines, words = node_list_lines("sense_nodes", nodes)
    lines = ["* sense nodes held at the precharge level through writes and idle cycles",
             *list_lines,
             "let sense_low = 2 * vh",
             f"compose quiet_offset values {' '.join(map(str, table(quiet)))}",
             "let cycle = 0",
             f"while cycle lt {len(quiet)}",
             f"  let t = {edge(0):g}e-9 + (start + quiet_offset[cycle]) * {PERIOD_NS:g}e-9",
             f"  let t_end = t + {PERIOD_NS / 2:g}e-9",
             f"  foreach node {words}",
             "    meas tran node_low min v($node) from=$&t to=$&t_end",
             "    if node_low lt sense_low",
             "      let sense_low = node_low",
             "    end",
             "  end",
             "  let cycle = cycle + 1",
             "end",
             "let sense_write_drop_mv = (2 * vh - sense_low) * 1000",
             "",
             "* sense nodes equal as each read starts, at the clock's rise",
             "let sense_start = 0",
             f"compose read_start_offset values {' '.join(map(str, table(reads)))}",
             "let read = 0",
             f"while read lt {len(reads)}",
             f"  let t = {edge(0):g}e-9 + (start + read_start_offset[read]) * {PERIOD_NS:g}e-9"]
    for amplifier in AMPLIFIERS:
        lines += [f"  meas tran left_v find v(xcore.{amplifier}.sl) at=$&t",
                  f"  meas tran right_v find v(xcore.{amplifier}.sr) at=$&t",
                  "  if abs(left_v - right_v) gt sense_start",
                  "    let sense_start = abs(left_v - right_v)",
                  "  end"]
    lines += ["  let read = read + 1",
              "end",
              "let sense_start_split_mv = sense_start * 1000",
              ""]
    return lines


def split_deck():
    before, pattern = split_schedule()
    check_schedule(nominal_steps(before, pattern))
    logic, release = logic_lines("split")
    saved = ("v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) "
             "v(xcore.xsar.sl) v(xcore.xsar.sr) v(xcore.pre_n) "
             + " ".join(f"v(xcore.wl{word})" for word in sorted({word for _, word, _ in pattern})) + " "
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
             "* The split run stops before the last read's clock falls, so it times the wordline against SAE only.",
             *timing_margins(pattern, precharge=False),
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
              "echo wordline_hold_ps = $&wordline_hold_ps",
              "echo wordline_fall_ps = $&wordline_fall_ps",
              ".endc",
              ".end"]
    return lines


def checkerboard_ic(array):
    """Initial conditions that store the checkerboard in the extracted array, by its flat node names."""
    lines = []
    for row in range(16):
        for column in range(16):
            bit = (CHECKER[row % 2] >> column) & 1
            cell = f"{array}.xr{row}_xc{column}"
            lines.append(f".ic v({cell}_q)={{{bit}*vdd}} v({cell}_qb)={{{1 - bit}*vdd}}")
    return lines


# leak bench hold states, each with the clock stopped low and CAL low
@dataclass(frozen=True)
class HoldState:
    enable: int
    write: int
    address: int
    data: int
    code: int
    stored: tuple
    q: int
    ok: int


CHECKERBOARD = tuple(CHECKER[row % 2] for row in range(16))
INVERSE_CHECKERBOARD = tuple(word ^ 0xFFFF for word in CHECKERBOARD)
HOLD_STATES = (
    HoldState(0, 0, 0b0000, 0x0000, 0b1000, CHECKERBOARD, 0x0000, 0),
    HoldState(1, 1, 0b1111, 0xFFFF, 0b0111, INVERSE_CHECKERBOARD, 0xFFFF, 1),
    HoldState(1, 0, 0b1010, 0x5A5A, 0b1000, CHECKERBOARD, 0xAAAA, 1),
)
# the state whose pending read the clock-high run lets through
HIGH_CLOCK_STATE = 3
LEAK_PINS = ["en", "we", "cal"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + [f"code{i}" for i in range(4)]
LEAK_RAILS = {"vdd": 1, "vdrv": 1, "vdd_array": 1, "vss": 0, "0": 0}
LEAK_STOP_NS = 40
LEAK_WINDOW_NS = (20, 40)
CLOCK_RISE_NS = 5
# nodes in each list variable of the deck's control block
NODE_LIST_SIZE = 40


def hold_pins(state):
    """Pin levels of a hold state, the clock included."""
    pins = {"clk": 0, "cal": 0, "en": state.enable, "we": state.write}
    pins.update({f"a{i}": (state.address >> i) & 1 for i in range(4)})
    pins.update({f"d{i}": (state.data >> i) & 1 for i in range(16)})
    pins.update({f"code{i}": (state.code >> i) & 1 for i in range(4)})
    return pins


def hold_seeds(state):
    """Output latches of the amplifiers, which nothing else decides in hold."""
    seeds = {}
    for bit in range(16):
        level = (state.q >> bit) & 1
        seeds[f"xsa{bit}.hold"] = level
        seeds[f"xsa{bit}.holdb"] = 1 - level
    # the replica amplifier drives OK from hold's complement
    seeds["xsar.hold"] = 1 - state.ok
    seeds["xsar.holdb"] = state.ok
    return seeds


def array_levels(state):
    """Cell nodes by the extracted array's flat names."""
    levels = {}
    for row in range(16):
        for column in range(16):
            bit = (state.stored[row] >> column) & 1
            levels[f"xarray.xr{row}_xc{column}_q"] = bit
            levels[f"xarray.xr{row}_xc{column}_qb"] = 1 - bit
    return levels


def split_supply_core():
    """The core's instances at the top level, with the array and replica column on vdd_array."""
    body = []
    for line in (ROOT / "cells" / "palcap_core.spice").read_text().splitlines():
        if line.startswith((".subckt", ".ends", "* palcap_core")):
            continue
        words = line.split()
        if words and words[0] in ("xarray", "xreplica"):
            if words[-3] != "VDD":
                raise SystemExit(f"{words[0]} in palcap_core.spice no longer takes VDD third from last")
            line = " ".join(words[:-3] + ["vdd_array"] + words[-2:])
        body.append(line)
    return body


def leak_drivers():
    return [f"xdrv_{pin} in_{pin} {pin} vdrv 0 palcap_buf" for pin in ["clk"] + LEAK_PINS]


def hold_nodes():
    """Starting levels of every node in each state, and the levels that the netlist defines."""
    cells = hold_levels.subcircuits(sorted((ROOT / "cells").glob("palcap_*.spice")))
    devices = hold_levels.flatten(leak_drivers() + split_supply_core(), cells, skip={"palcap_array"})
    starts = []
    defined = []
    for state in HOLD_STATES:
        fixed = dict(LEAK_RAILS)
        fixed.update({f"in_{pin}": level for pin, level in hold_pins(state).items()})
        fixed.update(hold_seeds(state))
        levels = hold_levels.resolve(devices, fixed)
        start = hold_levels.start_levels(devices, levels)
        levels.update(array_levels(state))
        start.update(array_levels(state))
        starts.append(start)
        defined.append(levels)

    # netlist order by block, the array last
    order = [node for _, drain, gate, source in devices for node in (drain, gate, source)]
    order = list(dict.fromkeys(order + list(array_levels(HOLD_STATES[0]))))
    order.remove("0")
    blocks = list(dict.fromkeys(node_block(node) for node in [""] + order))
    order.sort(key=lambda node: blocks.index(node_block(node)))
    nodes = {node: tuple(start[node] for start in starts) for node in order}
    return nodes, [{node: levels[node] for node in order if node in levels} for levels in defined]


def node_block(node):
    """The block instance that holds a node, or "" for a net between blocks."""
    return node.split(".")[0] if "." in node else ""


def block_label(block):
    if block.startswith("xdrv_"):
        return "input drivers"
    return block or "nets between blocks"


def level_expression(levels):
    """A level in each state, as an expression of the state parameters."""
    if all(levels):
        return "{vdd}"
    if not any(levels):
        return "0"
    chosen = "+".join(f"state{index + 1}" for index, level in enumerate(levels) if level)
    return f"{{({chosen})*vdd}}" if "+" in chosen else f"{{{chosen}*vdd}}"


def hold_state_text(state):
    level = ("low", "high")
    stored = "checkerboard" if state.stored == CHECKERBOARD else "inverse checkerboard"
    return (f"EN {level[state.enable]}, WE {level[state.write]}, A {state.address:04b}, D 0x{state.data:04X}, "
            f"code {state.code:04b}, {stored}, Q 0x{state.q:04X}, OK {level[state.ok]}")


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def state_selection(number):
    return [f"alterparam state{index + 1}={int(index + 1 == number)}" for index in range(len(HOLD_STATES))]


def node_list_lines(name, nodes):
    """The nodes as list variables of the control block, one line each, and the words that expand them."""
    parts = chunks(list(nodes), NODE_LIST_SIZE)
    lines = [f"set {name}_{index + 1} = ( {' '.join(part)} )" for index, part in enumerate(parts)]
    return lines, " ".join(f"${name}_{index + 1}" for index in range(len(parts)))


def level_check_lines(name, defined):
    """Lines that print an error for every defined node that ends on the wrong side of VDD/2."""
    lines = []
    for level, side, wrong in ((1, "high", "lt"), (0, "low", "gt")):
        nodes = [node for node, value in defined.items() if value == level]
        list_lines, words = node_list_lines(f"{name}_{side}", nodes)
        lines += [*list_lines,
                  f"foreach node {words}",
                  "  if length(v($node)) gt 0",
                  "    let found = found + 1",
                  "  end",
                  f"  if v($node)[last] {wrong} vh",
                  f"    echo Error: $node ended {'low' if level else 'high'} in {name}",
                  "  end",
                  "end"]

    # A missing vector gives only a warning, so the nodes found are counted.
    return ["let found = 0", *lines,
            f"if found ne {len(defined)}",
            f"  echo Error: only $&found of the {len(defined)} defined nodes of {name} are in the circuit",
            "end"]


def state_lines(number, defined):
    start, stop = LEAK_WINDOW_NS
    name = f"state{number}"
    lines = ["", f"* {name}"]
    if number > 1:
        lines += [*state_selection(number), "reset"]
    lines += [f"tran 1n {LEAK_STOP_NS}n uic",
              "let vh = v(vdd)[0] / 2",
              "let last = length(time) - 1",
              f"meas tran {name}_supply avg i(vvdd) from={start}n to={stop}n",
              f"meas tran {name}_array avg i(varray) from={start}n to={stop}n",
              f"let total_ua = -{name}_supply * 1e6",
              f"let array_ua = {name}_array * 1e6",
              "let periphery_ua = total_ua - array_ua",
              f"echo {name}_array_ua = $&array_ua",
              f"echo {name}_periphery_ua = $&periphery_ua",
              f"echo {name}_total_ua = $&total_ua"]
    if number == 1:
        lines.append('set idle = "$&total_ua"')
    else:
        lines += ["if total_ua gt $idle", '  set idle = "$&total_ua"', "end"]
    lines += ["", "* levels at the end", *level_check_lines(name, defined)]
    return lines


def high_clock_lines():
    state = HOLD_STATES[HIGH_CLOCK_STATE - 1]
    row = state.address
    word = state.stored[row]
    start, stop = LEAK_WINDOW_NS
    ones = [str(bit) for bit in range(16) if (word >> bit) & 1]
    zeros = [str(bit) for bit in range(16) if not (word >> bit) & 1]
    return ["",
            f"* clock-high run, a read of word {row} from state {HIGH_CLOCK_STATE}",
            *state_selection(HIGH_CLOCK_STATE),
            "alterparam raise_clock=1",
            "reset",
            "* The 100 ps ceiling keeps the read's edges on several time points.",
            f"tran 10p {LEAK_STOP_NS}n 0 100p uic",
            "let vh = v(vdd)[0] / 2",
            "* A measure that finds no crossing leaves its time at 0, which fails the check below.",
            "let clock_t = 0",
            "let sae_t = 0",
            "let wordline_t = 0",
            "meas tran clock_t when v(clk)=$&vh rise=1",
            "meas tran sae_t when v(sae)=$&vh rise=1",
            f"meas tran wordline_t when v(wl{row})=$&vh fall=1",
            "if sae_t le clock_t or wordline_t le clock_t",
            f"  echo Error: the read of word {row} in the clock-high run did not finish",
            "end",
            f"foreach bit {' '.join(ones)}",
            f"  meas tran q_end find v(q$bit) at={stop}n",
            "  if q_end lt vh",
            "    echo Error: Q$bit did not read 1 in the clock-high run",
            "  end",
            "end",
            f"foreach bit {' '.join(zeros)}",
            f"  meas tran q_end find v(q$bit) at={stop}n",
            "  if q_end gt vh",
            "    echo Error: Q$bit did not read 0 in the clock-high run",
            "  end",
            "end",
            f"meas tran high_supply avg i(vvdd) from={start}n to={stop}n",
            "let high_clock_ua = -high_supply * 1e6",
            "echo high_clock_ua = $&high_clock_ua"]


def leak_deck():
    nodes, defined = hold_nodes()
    pins = [hold_pins(state) for state in HOLD_STATES]
    read = HOLD_STATES[HIGH_CLOCK_STATE - 1]
    lines = ["PALCAP hold leakage bench",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "vvdrv vdrv 0 {vdd}",
             "vvss vss 0 0",
             "* array and replica column, measured on their own",
             "varray vdd vdd_array 0",
             "",
             "* hold states, clock low and CAL low",
             *[f"* state {index + 1}: {hold_state_text(state)}" for index, state in enumerate(HOLD_STATES)],
             f"* The clock-high run raises the clock once in state {HIGH_CLOCK_STATE}, a read of word {read.address}"
             f" (0x{read.stored[read.address]:04X}) that flips every bit of Q.",
             f".param {' '.join(f'state{index + 1}={int(index == 0)}' for index in range(len(HOLD_STATES)))} raise_clock=0",
             "",
             "* clock",
             f"vin_clk in_clk 0 pwl(0 0 {CLOCK_RISE_NS}n 0 {CLOCK_RISE_NS + 0.1:g}n {{raise_clock*vdd}})",
             "",
             "* inputs",
             *[f"vin_{pin} in_{pin} 0 {level_expression(tuple(levels[pin] for levels in pins))}" for pin in LEAK_PINS],
             *leak_drivers(),
             "",
             "* core, its instances at the top level",
             ".include ../cells/palcap_array.spice",
             ".include ../cells/palcap_replica.spice",
             *split_supply_core(),
             "* output loads",
             *[f"cq{i} q{i} 0 20f" for i in range(16)],
             "",
             ".options klu",
             "",
             "* saved vectors",
             "* The level checks look every node up by name, which is slow in a plot that also holds every",
             "* internal and body node, so only the supply currents and the set nodes are saved.",
             ".save vvdd#branch varray#branch",
             *[".save " + " ".join(f"v({node})" for node in row) for row in chunks(list(nodes), 8)],
             "",
             "* starting levels",
             "* Every node starts at its level in the state, and the runs skip the operating point, so no",
             "* bistable node is left for a search to settle. The array's nodes carry the extracted array's",
             "* flat names."]
    label = None
    for node, levels in nodes.items():
        block = node_block(node)
        if block_label(block) != label:
            label = block_label(block)
            lines.append(f"* {label}")
        if block == "xarray":
            if node.endswith("_q"):
                lines.append(f".ic v({node})={level_expression(levels)} v({node}b)={level_expression(nodes[node + 'b'])}")
        else:
            lines.append(f".ic v({node})={level_expression(levels)}")

    lines += ["", ".control"]
    for number in range(1, len(HOLD_STATES) + 1):
        lines += state_lines(number, defined[number - 1])
    lines += ["", "* hold leakage, the largest state", "echo idle_ua = $idle"]
    lines += high_clock_lines()
    lines += [".endc", ".end"]
    return lines


# split levels at which the wordline deck times the replica's bitlines and sense nodes, in mV
MODEL_LEVELS_MV = [50, 100, 150, 200, 250, 300, 350, 400]
# split that the output deck puts on the data amplifiers, about the sense-node split at lock
MODEL_SPLIT_MV = 200


def model_code_sources(period, first):
    """Delay code stepped by one in every cycle, changing while the clock is low."""
    lines = ["* code steps by one each cycle, in the middle of the low phase"]
    for bit in range(4):
        width = period * 2 ** bit
        lines.append(f"vc{bit} c{bit}s 0 pulse(0 {{vdd}} {first - period / 4 + width:g}n 100p 100p {width - 0.1:g}n {2 * width:g}n)")
        lines.append(f"xc{bit}buf c{bit}s code{bit} vdrv 0 palcap_buf")
    return lines


def model_sae_deck():
    """Clock to DLY at every code, DLY to SAE into 17 amplifiers, and SAE to Q at 20 fF."""
    cycles = 16
    # The deck runs the macro's own clock: SAE is gated by CLK, so the high phase is the window
    # in which a slow code can still fire, and a shorter cycle would cut off the slow codes.
    # The operating point settles the circuit, so the first edge comes early.
    period = PERIOD_NS
    first = 5.0
    half = MODEL_SPLIT_MV / 2000
    lines = ["PALCAP model deck, clock to sense enable and output",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(ramp=False), "",
             "* clock, one cycle for each code",
             f"vclk clk_src 0 pulse(0 {{vdd}} {first - 0.05:g}n 100p 100p {period / 2 - 0.1:g}n {period:g}n {cycles})",
             "xdrv_clk clk_src clk vdrv 0 palcap_buf",
             "* the input latches load the clock as in the core",
             *[f"xlatch{i} vss clk latch{i} vdd vss palcap_latch" for i in range(22)],
             "vss vss 0 0",
             "",
             *model_code_sources(period, first),
             "",
             "* forced read, as in calibration",
             "vhigh high 0 {vdd}",
             "xdrv_en high en vdrv 0 palcap_buf",
             "xdrv_we vss we vdrv 0 palcap_buf",
             "xdrv_cal high cal vdrv 0 palcap_buf",
             "xctrl clk en we cal dly pre_n wlen sae iso wen_i start vdd vss palcap_ctrl",
             "xdelay start code0 code1 code2 code3 dly vdd vss palcap_delay",
             "",
             "* precharge blocks on the 17 columns' wire load",
             *[f"xpre{i} pbl{i} pblb{i} pre_n vdd palcap_precharge" for i in range(17)],
             *[f"cpbl{i} pbl{i} 0 20f\ncpblb{i} pblb{i} 0 20f" for i in range(17)],
             "* wordline enable into the decoder's 16 row gates, and write enable into 16 drivers",
             "cwlen wlen 0 60f",
             "cwen wen_i 0 40f",
             "",
             "* amplifiers on bitlines 50 mV under VDD, the split turned over in every cycle",
             "* 10 kohm sources settle each bitline within 0.2 ns, before the earliest SAE.",
             "* The step ceiling of 20 ps keeps each delay within a few ps; 100 ps moved them by up to 30 ps.",
             "vcm cm 0 {vdd-0.05}",
             f"vsplit cm blsrc pulse({-half:g} {half:g} {first + period * 0.75:g}n 100p 100p {period - 0.1:g}n {2 * period:g}n)",
             "esplit blbsrc cm cm blsrc 1",
             *[f"rbl{i} blsrc bl{i} 10k\nrblb{i} blbsrc blb{i} 10k\ncbl{i} bl{i} 0 20f\ncblb{i} blb{i} 0 20f\nxsa{i} bl{i} blb{i} sae iso pre_n q{i} vdd vss palcap_sense\ncq{i} q{i} 0 20f" for i in range(16)],
             "* the replica amplifier sees a split well past its skew",
             f"vrbl rblsrc 0 {{vdd-0.05-{2 * half:g}}}",
             "vrblb rblbsrc 0 {vdd-0.05}",
             "rrbl rblsrc rbl 10k",
             "rrblb rblbsrc rblb 10k",
             "crbl rbl 0 20f",
             "crblb rblb 0 20f",
             "xsar rbl rblb sae iso pre_n ok vdd vss palcap_sense_replica",
             "cok ok 0 10f",
             "",
             ".options klu",
             "",
             ".control",
             "save v(vdd) v(clk) v(dly) v(sae) v(q0)",
             f"tran 5p {first + cycles * period:g}n 0 20p",
             "let vh = v(vdd)[0] / 2",
             "",
             "* time each cycle's edges",
             "let cycle = 0",
             f"while cycle lt {cycles}",
             "  let index = cycle + 1",
             "  * A failed meas keeps its old value, so each time is cleared first and checked after.",
             "  let clk_t = 0",
             "  let dly_t = 0",
             "  let sae_t = 0",
             "  let q0_t = 0",
             "  meas tran clk_t when v(clk)=$&vh rise=$&index",
             "  meas tran dly_t when v(dly)=$&vh rise=1 td=$&clk_t",
             "  meas tran sae_t when v(sae)=$&vh rise=1 td=$&clk_t",
             "  meas tran q0_t when v(q0)=$&vh cross=1 td=$&sae_t",
             "  let clk_dly_ps = (dly_t - clk_t) * 1e12",
             "  let dly_sae_ps = (sae_t - dly_t) * 1e12",
             "  let sae_q_ps = (q0_t - sae_t) * 1e12",
             "  * only edges inside this cycle's high phase count, since SAE falls with CLK",
             f"  let late = clk_t + {period / 2:g}e-9",
             "  if clk_t gt 0 and dly_t gt clk_t and sae_t gt dly_t and sae_t lt late",
             "    echo clk_dly_ps_$&cycle = $&clk_dly_ps",
             "    echo dly_sae_ps_$&cycle = $&dly_sae_ps",
             "  end",
             "  * Q starts in either state, so the first cycle may not flip it",
             "  if cycle gt 0 and q0_t gt sae_t and q0_t lt late",
             "    echo sae_q_ps_$&cycle = $&sae_q_ps",
             "  end",
             "  let cycle = cycle + 1",
             "end",
             ".endc",
             ".end"]
    return "\n".join(lines).split("\n")


def core_body_without_delay():
    """The core's instances at the top level, with the delay line left out and DLY held low."""
    body = []
    for line in (ROOT / "cells" / "palcap_core.spice").read_text().splitlines():
        if line.startswith((".subckt", ".ends", "xdelay")) or line.startswith("* palcap_core"):
            continue
        body.append(line)
    return body


def model_wordline_deck():
    """Clock to the wordline at the replica column, and the replica's bitline and sense-node splits."""
    levels = " ".join(str(level) for level in MODEL_LEVELS_MV)
    first = 5.0
    lines = ["PALCAP model deck, wordline and replica column",
             "* Written by scripts/gen_benches.py; edit the script, not this deck.",
             "",
             *supplies(ramp=False),
             "vss vss 0 0", "",
             "* one clock edge, once the operating point has set the precharge",
             f"vclk clk_src 0 pulse(0 {{vdd}} {first - 0.05:g}n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n 1)",
             "xdrv_clk clk_src clk vdrv 0 palcap_buf",
             "",
             "* forced read of word 0, as in calibration",
             "vhigh high 0 {vdd}",
             *[f"xdrv_{pin} vss {pin} vdrv 0 palcap_buf" for pin in ["we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]],
             "xdrv_en high en vdrv 0 palcap_buf",
             "xdrv_cal high cal vdrv 0 palcap_buf",
             "* SAE never fires, so the sense nodes follow the bitlines for the whole cycle",
             "vdly dly 0 0",
             "",
             "* the core without its delay line",
             ".include ../cells/palcap_array.spice",
             ".include ../cells/palcap_replica.spice",
             *core_body_without_delay(),
             "* output loads",
             *[f"cq{i} q{i} 0 20f" for i in range(16)],
             "",
             "* stored checkerboard",
             "* Every cell starts from a set state, because a symmetric cell can sit at VDD/2 and draw crowbar current."]
    lines += checkerboard_ic("xarray")
    lines += ["",
              ".options klu",
              "",
              ".control",
              "save v(vdd) v(clk) v(wl0) v(rbl) v(rblb) v(xsar.sl) v(xsar.sr)",
              "* The step ceiling of 20 ps puts several points on the split's ramp; 100 ps moved the slope by 7%.",
              "* The window is 6 ns, because a 3 ns window ended before the replica's sense nodes reached 400 mV at ss.",
              f"tran 5p {first + 6:g}n 0 20p",
              "let vh = v(vdd)[0] / 2",
              "",
              "let clk_t = 0",
              "let wl_t = 0",
              "meas tran clk_t when v(clk)=$&vh rise=1",
              "meas tran wl_t when v(wl0)=$&vh rise=1 td=$&clk_t",
              "let wordline_ps = (wl_t - clk_t) * 1e12",
              "if clk_t gt 0 and wl_t gt clk_t",
              "  echo wordline_ps = $&wordline_ps",
              "end",
              "",
              "* time each split level on the replica's bitlines and on its sense nodes",
              "let bitline_split = v(rblb) - v(rbl)",
              "let sense_split = v(xsar.sr) - v(xsar.sl)",
              f"foreach level {levels}",
              "  let volts = $level / 1000",
              "  let bitline_t = 0",
              "  let sense_t = 0",
              "  meas tran bitline_t when bitline_split=$&volts rise=1 td=$&clk_t",
              "  meas tran sense_t when sense_split=$&volts rise=1 td=$&clk_t",
              "  let bitline_ps = (bitline_t - clk_t) * 1e12",
              "  let sense_ps = (sense_t - clk_t) * 1e12",
              "  if bitline_t gt clk_t and sense_t gt clk_t",
              "    echo bitline_ps_$level = $&bitline_ps",
              "    echo sense_ps_$level = $&sense_ps",
              "  end",
              "end",
              ".endc",
              ".end"]
    return lines


def model_cell_deck():
    """Read current of the replica column, its bitline held at the middle of the timed split."""
    held = sum(MODEL_LEVELS_MV[:5]) / 5 / 1000
    return ["PALCAP model deck, replica column read current",
            "* Written by scripts/gen_benches.py; edit the script, not this deck.",
            "",
            *supplies(ramp=False),
            "vss vss 0 0", "",
            "* wordline 0 on through a driver, the others off",
            "vhigh high 0 {vdd}",
            "xwl0 high wl0 vdrv 0 palcap_buf",
            *[f"xwl{row} vss wl{row} vdrv 0 palcap_buf" for row in range(1, 16)],
            "",
            f"* bitline held {held * 1000:g} mV down, the middle of the split that the wordline deck times",
            f"vrbl rbl 0 {{vdd-{held:g}}}",
            "vrblb rblb 0 {vdd}",
            ".include ../cells/palcap_replica.spice",
            "xreplica rbl rblb " + " ".join(f"wl{row}" for row in range(16)) + " vdd vss palcap_replica",
            "",
            ".control",
            "save i(vrbl)",
            "tran 10p 2n",
            "let n = length(i(vrbl)) - 1",
            "let cell_current_ua = -i(vrbl)[n] * 1e6",
            "echo cell_current_ua = $&cell_current_ua",
            ".endc",
            ".end"]


def model_skew_deck():
    """Skew of the replica amplifier, by bisection of a held split."""
    return ["PALCAP model deck, replica amplifier skew",
            "* Written by scripts/gen_benches.py; edit the script, not this deck.",
            "",
            *supplies(ramp=False),
            "vss vss 0 0", "",
            "* sense enable",
            "vsae saein 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)",
            "xsaebuf saein sae vdd vss palcap_buf",
            "",
            "* replica bitlines, BL lowered by a positive split and BLB by a negative one",
            "* 10 kohm holds each bitline at its source against the pass devices' leakage.",
            "vrtop rtop 0 {vdd}",
            "vrsplit rtop rblsrc dc 0",
            "vrsplitb rtop rblbsrc dc 0",
            "rrbl rblsrc rbl 10k",
            "rrblb rblbsrc rblb 10k",
            "crbl rbl 0 20f",
            "crblb rblb 0 20f",
            "* pass devices on SAE and precharge off, as in a read",
            "xreplica rbl rblb sae sae vdd ok vdd vss palcap_sense_replica",
            "cok ok 0 10f",
            "",
            ".control",
            "save v(ok) v(vdd)",
            "",
            "* bisect over both signs, so a skew the wrong way shows as negative",
            "let lo = -0.3",
            "let hi = 0.3",
            "repeat 13",
            "  let mid = (lo + hi) / 2",
            "  let down = mid * (mid gt 0)",
            "  let downb = -mid * (mid lt 0)",
            "  alter vrsplit dc = $&down",
            "  alter vrsplitb dc = $&downb",
            "  tran 20p 3n",
            "  let n = length(v(ok)) - 1",
            "  let okhigh = v(ok)[n] gt 0.5*v(vdd)[n]",
            "  set okhigh = \"$&okhigh\"",
            "  setplot const",
            "  if $okhigh",
            "    let hi = mid",
            "  else",
            "    let lo = mid",
            "  end",
            "  destroy all",
            "end",
            "",
            "* the bracket must have closed inside the search",
            "let skew_mv = 1000 * (lo + hi) / 2",
            "if hi - lo lt 0.001",
            "  echo skew_mv = $&skew_mv",
            "end",
            ".endc",
            ".end"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a committed deck differs from what this script writes")
    args = parser.parse_args()
    outputs = [("macro.sp", lambda: macro_deck(sense=True)), ("split.sp", split_deck), ("leak.sp", leak_deck),
               ("palcap_macro_stim.sv", lambda: stimulus("macro", *macro_schedule(), 19)),
               ("palcap_split_stim.sv", lambda: stimulus("split", *split_schedule(), 9)),
               ("demo.sp", lambda: macro_deck("demo", demo_schedule, "PALCAP demonstration run", power=False)),
               ("palcap_demo_stim.sv", lambda: stimulus("demo", *demo_schedule(), 19, progress=True)),
               ("model_reference.sp", lambda: macro_deck("model_reference", reference_schedule, "PALCAP model reference, whole macro", power=False, wave=True)),
               ("palcap_model_reference_stim.sv", lambda: stimulus("model_reference", *reference_schedule(), 19, progress=True)),
               ("model_sae.sp", model_sae_deck), ("model_wordline.sp", model_wordline_deck),
               ("model_cell.sp", model_cell_deck), ("model_skew.sp", model_skew_deck)]
    files = [(ROOT / "benches" / name, "\n".join(deck()).replace("{1*vdd}", "{vdd}").replace("{0*vdd}", "0") + "\n")
             for name, deck in outputs]
    write_or_check(ROOT, files, args.check, "scripts/gen_benches.py")

if __name__ == "__main__":
    main()
