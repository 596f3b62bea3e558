#!/usr/bin/env python3
"""Model bench: block parameters on transistors, then model against macro on one read sequence."""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import macro_bench  # noqa: E402
import timing_check  # noqa: E402
import trim  # noqa: E402
from rawfile import crossing, sample  # noqa: E402
from spice_run import bench_environment, prepare, read_vectors, run_deck  # noqa: E402

MODEL = ROOT / "model" / "kabru_bank_model.sv"
AMPLIFIER = ROOT / "model" / "sense_amp_model.sv"
CONTROLLER_RTL = ROOT / "rtl" / "calibration_controller.sv"
CONTROLLER = ROOT / "build" / "cosim" / "calibration_controller.vvp"
ARRAY = ROOT / "circuits" / "array.spice"
CORE = ROOT / "circuits" / "kabru_core.spice"
TIME_COMMAND = "/usr/bin/time"

NS = 1e-9
REFERENCE_MV = 100.0
ROWS = 16
WORDS = 4
BITS = 4

# Read sequence: reads of word A while reset and calibration run (none is accepted), then
# word A once more to settle dout, then B and A, so every output rises and falls once in the
# judged reads. A and B sit in different rows, array halves and words and differ in every bit.
# Calibration is done by the edge of cycle 9, at 100 ns.
WORD_A = (1, 3)
WORD_B = (15, 1)
EARLY_READS = 9
SETTLE_READS = 1

# Bitline run (ns): precharge off, a current drawn from the bitline for its capacitance,
# precharge again, then RWL of row 0, whose cell drives rbl0 low. The precharge recharges
# the selected column's held amplifier input with the bitline, so it lasts 4.5 ns, about the
# clock's low half in the macro: 1.5 ns left rbl0 61 mV low at ss_cold.
PRECHARGE_OFF_NS = 1.0
PULL_START_NS = 1.5
PULL_STOP_NS = 4.0
PULL_UA = 20.0
RECHARGE_NS = 4.5
SECOND_RELEASE_NS = 9.0
WORDLINE_NS = 9.5
BITLINE_STOP_NS = 12.0
SLOPE_FROM_MV = 50.0
SLOPE_TO_MV = 250.0
BITLINE_NODES = ["rbl0", "rwl0", "xcolumn.sa_in", "xcolumn.sa_inb"]
BITLINE_VECTORS = " ".join(f"v({node})" for node in BITLINE_NODES)

# Amplifier runs. Differentials alternate in sign after the warm-up, which ends on a 1, so
# every cycle changes dout and times the SR latch and driver.
RESOLVE_DIFFERENTIALS_MV = [-300.0, 300.0, -100.0, 100.0, -30.0, 30.0]
THRESHOLD_RESOLUTION_MV = 0.1
WEIGHT_TOLERANCE_MV = 2 * THRESHOLD_RESOLUTION_MV
ZERO_SPAN_MV = 15.0
CODE_SPAN_MV = (-10.0, 40.0)
TIMING_MEASURES = ["clk_to_rwl_ps", "clk_to_sae_ps", "clk_to_sae_cal_ps", "bitline_100mv_ps", "sa_input_mv",
                   "sae_to_dout_ps", "sae_rise_ps", "clk_to_pre_ps"]
ADDRESS_REGISTERS = [f"clk_q_addr{bit}" for bit in range(6)]
# figures of the timing check that the timing run keeps; it adds sa_input_mv, sae_to_dout_ps, sae_rise_ps and
# clk_to_pre_ps
CHECK_FIGURES = ["clk_to_rwl_ps", "clk_to_sae_ps", "clk_to_sae_cal_ps", "bitline_100mv_ps", *ADDRESS_REGISTERS]


class BenchError(RuntimeError):
    pass


# Measurement functions

def parse_measures(text, names):
    """Values of ngspice .meas results by name; a missing or unreadable one fails."""
    found = {}
    for match in re.finditer(r"(?im)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", text):
        name = match.group(1).lower()
        try:
            found[name] = float(match.group(2))
        except ValueError:
            continue
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"measure {name} missing or unreadable")
        if not math.isfinite(found[name]):
            raise BenchError(f"measure {name} is {found[name]}")
        values[name] = found[name]
    return values


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def slope_time(time_s, values, vdd, start_s, from_mv, to_mv):
    """Time (s) for a falling node to go from from_mv to to_mv below VDD, after start_s."""
    if not 0 < from_mv < to_mv:
        raise BenchError(f"slope window {from_mv} to {to_mv} mV is not falling")
    stop = time_s[-1]
    first = crossing(time_s, values, vdd - from_mv * 1e-3, start_s, stop, rising=False)
    second = crossing(time_s, values, vdd - to_mv * 1e-3, start_s, stop, rising=False)
    if first is None or second is None or not second > first:
        raise BenchError(f"node did not fall through {from_mv} and {to_mv} mV below VDD after {start_s:g} s")
    return second - first


def capacitance_ff(current_ua, fall_s, swing_mv):
    """C = I dt / dV, in fF."""
    if not current_ua > 0 or not fall_s > 0 or not swing_mv > 0:
        raise BenchError(f"capacitance from {current_ua} uA, {fall_s} s, {swing_mv} mV")
    return current_ua * 1e-6 * fall_s / (swing_mv * 1e-3) * 1e15


def resolve_fit(effective_mv, resolve_ns):
    """RESOLVE_NS and TAU_NS of t = RESOLVE_NS + TAU_NS ln(100 mV / |d|), least squares."""
    effective = np.abs(np.asarray(effective_mv, dtype=float))
    times = np.asarray(resolve_ns, dtype=float)
    if effective.size != times.size or effective.size < 2:
        raise BenchError("resolve fit needs at least two differentials, each with a time")
    if not np.all(np.isfinite(effective)) or not np.all(np.isfinite(times)):
        raise BenchError("resolve fit input is not a number")
    logs = np.log(REFERENCE_MV / np.maximum(effective, 1e-9))
    if np.ptp(logs) < 0.5:
        raise BenchError("resolve fit differentials span too little")
    tau, resolve = np.polyfit(logs, times, 1)
    if not tau > 0 or not resolve > 0:
        raise BenchError(f"resolve fit gave RESOLVE_NS {resolve:.4f} and TAU_NS {tau:.4f}")
    return float(resolve), float(tau)


def worst(values):
    """Largest of a list of delays."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"no delays to pick from: {values}")
    return max(values)


def slower_edges(cycles):
    """For each differential size, the sign whose SAE to dout delay is longer.

    cycles maps a signed differential (mV) to (resolve_ns, latch_ns).
    """
    chosen = {}
    for differential in cycles:
        size = abs(differential)
        if size in chosen:
            continue
        pair = [value for value in (size, -size) if value in cycles]
        if len(pair) != 2:
            raise BenchError(f"differential {size} mV lacks one of its signs")
        chosen[size] = max(pair, key=lambda value: sum(cycles[value]))
    return [chosen[size] for size in sorted(chosen)]


def split_resolve(cycles, offset_mv):
    """RESOLVE_NS, TAU_NS and LATCH_OUTPUT_NS from the slower output edge.

    The SAE to dout delay of the slower edge is fitted against the differential seen by the
    latch (the input plus the offset), and the SR latch and driver delay at the largest
    differential, nearest to a read, is taken out of the fit's constant.
    """
    slower = slower_edges(cycles)
    totals = [sum(cycles[value]) for value in slower]
    constant, tau = resolve_fit([value + offset_mv for value in slower], totals)
    largest = slower[-1]
    latch = finite("latch delay", cycles[largest][1])
    resolve = constant - latch
    if not resolve > 0:
        raise BenchError(f"resolve time {resolve:.4f} ns after taking out the latch's {latch:.4f} ns")
    return dict(RESOLVE_NS=resolve, TAU_NS=tau, LATCH_OUTPUT_NS=latch)


def read_differential_mv(parameters):
    """The model's differential at SAE in a read: linear discharge from RWL, up to what the mux passes."""
    developed = parameters["READ_CURRENT_UA"] / parameters["BITLINE_CAPACITANCE_FF"] * 1e3 * (
        parameters["SENSE_ENABLE_NS"] - parameters["CLOCK_REGISTER_NS"] - parameters["DECODE_WORDLINE_NS"])
    return min(max(developed, 0.0), parameters["SWING_LIMIT_MV"])


def read_latch_output(sae_to_dout_ns, parameters):
    """LATCH_OUTPUT_NS from a read of the timing block: its SAE to dout less the fitted resolve time.

    The resolve run drives the amplifier from ideal sources at the precharge level. In a read the
    inputs come from floating bitlines through the mux, far below VDD on the falling side, and
    the latch decides and drives dout more slowly, so the read's own delay sets the output term.
    """
    differential = read_differential_mv(parameters)
    if not differential > 0:
        raise BenchError(f"read differential {differential:.1f} mV")
    resolve = parameters["RESOLVE_NS"] + parameters["TAU_NS"] * math.log(REFERENCE_MV / differential)
    latch = sae_to_dout_ns - resolve
    if not latch > 0:
        raise BenchError(f"read SAE to dout {sae_to_dout_ns:.4f} ns is within the fitted resolve {resolve:.4f} ns")
    return latch


def trim_weights(thresholds):
    """Weights (mV) of BIT0, BIT1, BIT2 and ROUND from thresholds at zero and at each code alone.

    A sign-1 code slows the sa_in side, so it raises the threshold by its weight.
    """
    needed = ["zero", "bit0", "bit1", "bit2", "round"]
    missing = [name for name in needed if name not in thresholds]
    if missing:
        raise BenchError(f"thresholds missing for {missing}")
    weights = {name: thresholds[name] - thresholds["zero"] for name in needed[1:]}
    for name, value in weights.items():
        if not math.isfinite(value) or not value > 0:
            raise BenchError(f"trim weight {name} is {value} mV; the code does not move the threshold up")
    # a unit of more devices never weighs less than one of fewer
    for lighter, heavier in (("bit0", "bit1"), ("bit1", "bit2")):
        if weights[heavier] < weights[lighter] - WEIGHT_TOLERANCE_MV:
            raise BenchError(f"trim weight {heavier} ({weights[heavier]:.2f} mV) is below {lighter} "
                             f"({weights[lighter]:.2f} mV)")
    return weights


def largest_magnitude_step(weights):
    """Largest change of trim shift between successive magnitude codes 0 to 7."""
    shifts = [sum(weights[f"bit{bit}"] for bit in range(3) if (code >> bit) & 1) for code in range(8)]
    return float(np.max(np.abs(np.diff(shifts))))


def access_error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise BenchError(f"access times {model_ns} and {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def judged_reads(sequence):
    return [(index, cycle) for index, cycle in enumerate(sequence) if cycle["expect"] is not None]


def transistor_access(vectors, sequence, vdd):
    """Clock edge to dout at VDD/2 over every judged transition, as the macro bench times it."""
    time_s = vectors["time"]
    access = []
    for index, cycle in judged_reads(sequence):
        edge = cycle["edge_ns"] * NS
        end = edge + (macro_bench.PERIOD_NS - 0.5) * NS
        clock = crossing(time_s, vectors["clk"], vdd / 2, edge - 1 * NS, edge + 1 * NS, rising=True)
        if clock is None:
            raise BenchError(f"no clock edge near {cycle['edge_ns']} ns")
        for bit in range(BITS):
            dout = vectors[f"dout{bit}"]
            expected = cycle["expect"][bit]
            before = sample(time_s, dout, clock) > vdd / 2
            after = sample(time_s, dout, end)
            if (after > 0.75 * vdd) != bool(expected) or (after < 0.25 * vdd) == bool(expected):
                raise BenchError(f"transistor read {index}: dout{bit} at {after:.3f} V, expected {expected}")
            if int(before) != expected:
                moment = crossing(time_s, dout, vdd / 2, clock, end, rising=expected == 1)
                if moment is None:
                    raise BenchError(f"transistor read {index}: dout{bit} never crossed")
                access.append((moment - clock) / NS)
    if not access:
        raise BenchError("no judged read changed a transistor output")
    return access


def model_access(events, sequence):
    """The same from the model's output events, (time_ns, bit, value) in time order."""
    access = []
    for index, cycle in judged_reads(sequence):
        edge = cycle["edge_ns"]
        end = edge + macro_bench.PERIOD_NS - 0.5
        for bit in range(BITS):
            expected = cycle["expect"][bit]
            history = [(moment, value) for moment, event_bit, value in events if event_bit == bit]
            before = [value for moment, value in history if moment <= edge]
            after = [value for moment, value in history if moment <= end]
            if not after or after[-1] != expected:
                raise BenchError(f"model read {index}: dout{bit} ends at {after[-1] if after else None}, "
                                 f"expected {expected}")
            if not before or before[-1] != expected:
                changes = [moment for moment, value in history if edge < moment <= end and value == expected]
                if not changes:
                    raise BenchError(f"model read {index}: dout{bit} never changed")
                access.append(changes[0] - edge)
    if not access:
        raise BenchError("no judged read changed a model output")
    return access


def model_events(text):
    """(time_ns, bit, value) from the model testbench's output lines."""
    events = []
    finished = False
    for line in text.splitlines():
        if line.startswith("dout "):
            parts = line.split()
            if len(parts) != 4 or parts[2] not in ("0", "1", "x", "z"):
                raise BenchError(f"garbled model line: {line!r}")
            if parts[2] in ("x", "z"):
                raise BenchError(f"model output unknown: {line!r}")
            events.append((float(parts[3]), int(parts[1]), int(parts[2])))
        elif line.strip() == "model done":
            finished = True
    if not finished:
        raise BenchError("model run did not reach its end")
    return events


# Read sequence

def read_sequence():
    """Cycles of the read run, with the word each judged read must return."""
    cells = macro_bench.preset()
    word_a = macro_bench.word_of(cells, *WORD_A)
    word_b = macro_bench.word_of(cells, *WORD_B)
    if any(a == b for a, b in zip(word_a, word_b)):
        raise BenchError(f"words {WORD_A} and {WORD_B} share a bit, {word_a} and {word_b}")
    plan = [(WORD_A, None)] * EARLY_READS + [(WORD_A, None)] * SETTLE_READS
    plan += [(WORD_B, word_b), (WORD_A, word_a)]
    sequence = []
    for index, ((row, word), expect) in enumerate(plan):
        sequence.append(dict(index=index, we=0, addr=macro_bench.address(row, word), din=[0] * BITS,
                             expect=expect, edge_ns=macro_bench.edge_ns(index)))
    return sequence


# Deck writing

def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def timing_deck(header, netlist):
    """The timing check deck on the corner's models and the bench's netlist, with the measures the bench reads."""
    try:
        measures = timing_check.select(timing_check.measure_lines(), CHECK_FIGURES)
    except ValueError as error:
        raise BenchError(f"timing check deck: {error}") from error

    # amplifier input at SAE, signed so that a wrong read is negative
    expected = timing_check.expected_reads()
    reads = sorted(expected)
    signed = []
    for index in reads:
        measures.append(f".meas tran sa_input_{index} find par('v(xsc0.sa_in)-v(xsc0.sa_inb)') "
                        f"when v(sae)={{vdd/2}} rise=1 from={timing_check.ns(timing_check.cycle_start_ns(index))} "
                        f"to={timing_check.ns(timing_check.cycle_end_ns(index))}")
        signed.append(f"sa_input_{index}" if expected[index] else f"(-sa_input_{index})")
    measures.append(f".meas tran sa_input_mv param='1e3*{timing_check.nested('min', signed)}'")

    # SAE to dout in each read that changes dout, whose slower edge sets the latch and driver delay
    changing = [index for previous, index in zip(reads, reads[1:]) if expected[index] != expected[previous]]
    if not changing:
        raise BenchError("timing check deck has no read that changes dout")
    for index in changing:
        after = timing_check.ns(timing_check.edge_ns(index) - 1.0)
        measures.append(f".meas tran sae_dout_{index} trig v(sae) val={{vdd/2}} rise=1 td={after} "
                        f"targ v(dout0) val={{vdd/2}} cross=1 td={after}")
    measures.append(f".meas tran sae_to_dout_ps param='1e12*{timing_check.nested('max', [f'sae_dout_{i}' for i in changing])}'")

    # SAE's own rise, 10% to 90%, in each read; the amplifier runs copy it
    rises = []
    for index in reads:
        after = timing_check.ns(timing_check.edge_ns(index) - 1.0)
        rises.append(f".meas tran sae_rise_{index} trig v(sae) val={{0.1*vdd}} rise=1 td={after} "
                     f"targ v(sae) val={{0.9*vdd}} rise=1 td={after}")
    rises.append(f".meas tran sae_rise_ps param='1e12*{timing_check.nested('max', [f'sae_rise_{i}' for i in reads])}'")

    # precharge release in each read, for comparison with the macro's
    for index in reads:
        after = timing_check.ns(timing_check.edge_ns(index) - 1.0)
        rises.append(f".meas tran clk_pre_{index} trig v(clk) val={{vdd/2}} rise=1 td={after} "
                     f"targ v(pre_n) val={{vdd/2}} rise=1 td={after}")
    rises.append(f".meas tran clk_to_pre_ps param='1e12*{timing_check.nested('max', [f'clk_pre_{i}' for i in reads])}'")

    # type out the deck, which saves only the nodes that these measures read
    try:
        text = timing_check.deck_text([*measures, *rises])
    except ValueError as error:
        raise BenchError(f"timing check deck: {error}") from error
    text, count = re.subn(r"(?m)^\.include \$ROOT/circuits/\S+\n", "", text)
    if count == 0:
        raise BenchError("timing check deck has no includes to replace")
    text, controls = re.subn(r"(?ms)^\.control\n.*?^\.endc\n", "", text)
    if controls != 1:
        raise BenchError("timing check deck has no single control block")

    # the macro bench's solver settings, which halve the CPU time of this deck
    text, ends = re.subn(r"(?m)^\.end$", ".options klu bypass=1 reltol=2e-3\n.end", text)
    if ends != 1:
        raise BenchError("timing check deck has no single .end")
    title, body = text.split("\n", 1)
    return "\n".join([title, *includes(header, netlist), body])


def bitline_deck(header, netlist):
    lines = ["* kabru-bank model bench, read bitline", *includes(header, netlist), "",
             "vsupply vdd 0 {vdd}", "",
             "* column 0 selected, amplifier idle, write path off",
             "vselect select_on 0 {vdd}",
             "rcsel0 select_on csel0 500"]
    lines += [f"rcsel{word} 0 csel{word} 500" for word in range(1, WORDS)]
    lines += ["rcsel_n0 0 csel_n0 500"]
    lines += [f"rcsel_n{word} select_on csel_n{word} 500" for word in range(1, WORDS)]
    lines += ["rwen 0 wen 500", "rdin 0 din 500", "rsae 0 sae 200", "rround 0 round_en 500",
              "rtrim0 0 trim0 500", "rtrim1 0 trim1 500", "rtrim2 0 trim2 500", "rtrim3 0 trim3 500",
              "xcolumn rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3",
              "+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae trim0 trim1 trim2 trim3",
              "+ round_en dout vdd 0 sense_column",
              "cdout dout 0 20f", ""]

    lines.append("* precharge released twice, then RWL of row 0")
    pre = (f"pwl(0 0 {PRECHARGE_OFF_NS}n 0 {PRECHARGE_OFF_NS + 0.1}n {{vdd}} {RECHARGE_NS}n {{vdd}} "
           f"{RECHARGE_NS + 0.1}n 0 {SECOND_RELEASE_NS}n 0 {SECOND_RELEASE_NS + 0.1}n {{vdd}})")
    lines += [f"vprecharge pre_source 0 {pre}", "rprecharge pre_source pre_n 200",
              f"vword word_source 0 pwl(0 0 {WORDLINE_NS}n 0 {WORDLINE_NS + 0.05}n {{vdd}})",
              "rword word_source rwl0 100", "rword_off word_off 0 100", ""]

    lines.append("* capacitance: a known current out of rbl0 while it floats")
    lines.append(f"ipull rbl0 0 pwl(0 0 {PULL_START_NS}n 0 {PULL_START_NS + 0.05}n {PULL_UA}u "
                 f"{PULL_STOP_NS}n {PULL_UA}u {PULL_STOP_NS + 0.05}n 0)")
    lines.append("")

    lines.append("* sixteen cells on pair 0, row 0 storing 0 so that it pulls rbl0")
    states = []
    for row in range(ROWS):
        rwl = "rwl0" if row == 0 else "word_off"
        lines.append(f"xcell{row} wbl0 wblb0 rbl0 rblb0 word_off word_off {rwl} vdd 0 bitcell")
        value = row % 2
        states.append(f".ic v(xcell{row}.q)={{vdd*{value}}} v(xcell{row}.qb)={{vdd*{1 - value}}}")
    lines += ["* bitline wire, 48 um at 0.15 fF/um"]
    lines += [f"c{line}{column} {line}{column} 0 7.2f" for line in ("rbl", "rblb", "wbl", "wblb")
              for column in range(WORDS)]
    lines += ["", *states, "",
              ".options klu reltol=1e-4",
              ".control",
              f"save {BITLINE_VECTORS}",
              f"tran 2p {BITLINE_STOP_NS}n",
              "set filetype=binary",
              f"write bitline.raw {BITLINE_VECTORS}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_deck(header, netlist, sequence, raw_name):
    """The macro on its read sequence, with the macro bench's sources, solver settings and loads."""
    stop_ns = macro_bench.edge_ns(len(sequence))
    lines = ["* kabru-bank model bench, macro read run", *includes(header, netlist),
             f".include {ARRAY}", f".include {CORE}", "",
             "vsupply vdd 0 {vdd}", *macro_bench.clock_and_reset_lines(), "",
             *macro_bench.input_lines(sequence), "",
             *macro_bench.controller_lines(CONTROLLER), *macro_bench.buffer_lines(), "",
             *macro_bench.core_lines(), "",
             *macro_bench.preset_lines()]
    saved = ["v(clk)", "v(access_en)", "v(xcore.sae)", "v(xcore.pre_n)"] + [f"v(dout{bit})" for bit in range(BITS)]
    lines += ["", ".options klu bypass=1 reltol=2e-3", ".control",
              f"set xtrtol={macro_bench.TRUNCATION_TOLERANCE}",
              "save " + " ".join(saved),
              f"tran {macro_bench.STEP_PS}p {stop_ns:g}n 0 {macro_bench.MAX_STEP_PS}p",
              "set filetype=binary",
              f"write {raw_name} " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_testbench(parameters, sequence):
    """Icarus testbench: the same clock, reset, inputs and array contents as the macro run."""
    cells = macro_bench.preset()
    overrides = ",\n        ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    stop_ns = macro_bench.edge_ns(len(sequence))
    lines = ["// kabru-bank model bench testbench, written by benches/model.py", "",
             "`timescale 1ns / 1ps", "", "module model_bench;", "",
             "    logic clk = 1'b0;", "    logic rst_n = 1'b0;", "    logic [5:0] addr;",
             "    logic [3:0] din;", "    logic we;", "    logic [3:0] dout;", "    logic cal_done;", "",
             f"    kabru_bank_model #(\n        {overrides}\n    ) dut (",
             "        .clk(clk), .rst_n(rst_n), .addr(addr), .din(din), .we(we), .dout(dout), .cal_done(cal_done)",
             "    );", "",
             f"    initial #({macro_bench.FIRST_EDGE_NS - macro_bench.PERIOD_NS / 2:g}) "
             f"forever #({macro_bench.PERIOD_NS / 2:g}) clk = ~clk;",
             f"    initial #({macro_bench.RESET_RELEASE_NS + macro_bench.EDGE_NS / 2:g}) rst_n = 1'b1;", ""]
    for bit in range(BITS):
        lines.append(f"    always @(dout[{bit}]) $display(\"dout {bit} %b %.4f\", dout[{bit}], $realtime);")
    lines += ["", "    initial begin"]
    for row in range(ROWS):
        value = sum(cells[row][column] << column for column in range(ROWS))
        lines.append(f"        dut.cells[{row}] = 16'h{value:04x};")
    first = sequence[0]
    lines.append(f"        addr = 6'd{first['addr']}; din = 4'd0; we = 1'b{first['we']};")
    for cycle in sequence[1:]:
        moment = cycle["edge_ns"] - macro_bench.INPUT_LEAD_NS
        din = sum(value << bit for bit, value in enumerate(cycle["din"]))
        lines.append(f"        #({moment:g} - $realtime) addr = 6'd{cycle['addr']}; din = 4'd{din}; "
                     f"we = 1'b{cycle['we']};")
    lines += [f"        #({stop_ns:g} - $realtime) $display(\"model done\");", "        $finish;", "    end", "",
              "endmodule", ""]
    return "\n".join(lines)


def sense_enable_source(sources, count, rise_ns):
    """The trim bench's sources with SAE rising as slowly as the timing block drives it.

    SAE from the timing block takes several times longer to rise than the trim bench's own
    source, and the tail's slower turn-on adds to the resolve time, so the runs copy its rise.
    """
    if not 0 < rise_ns < trim.MEASURE_SAE_WIDTH_NS / 2:
        raise BenchError(f"SAE rise of {rise_ns} ns does not fit its pulse")
    ramp = rise_ns / 0.8
    points = [(0.0, 0)]
    for index in range(count):
        start = trim.MEASURE_START_NS + trim.MEASURE_PERIOD_NS * index + trim.MEASURE_SAE_NS
        points += [(start, 0), (start + ramp, "{vdd}"), (start + trim.MEASURE_SAE_WIDTH_NS, "{vdd}"),
                   (start + trim.MEASURE_SAE_WIDTH_NS + trim.EDGE_NS, 0)]
    replaced = []
    for line in sources:
        if line.startswith("vsae "):
            line = f"vsae sae_source 0 pwl({trim.pwl(points)})"
        replaced.append(line)
    if replaced == sources:
        raise BenchError("trim bench sources have no SAE source")
    return replaced


# Runs

class CountingRunner(trim.Runner):
    """The trim bench's runner, counting probes still unresolved when dout is sampled."""

    undecided = 0

    def measure(self, name, cycles):
        decisions = super().measure(name, cycles)
        self.undecided += sum(1 for decided in decisions if decided is None)
        return decisions


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        netlist_text = self.netlist.read_text()
        self.extracted = re.search(r"(?im)^\s*\.subckt\s+sense_column\b", netlist_text) is not None
        if not self.extracted:
            raise BenchError(f"{netlist} has no sense_column")
        prepare(self.folder)

    def ngspice(self, name, text):
        """Run one deck under /usr/bin/time; its log, and the CPU seconds it took."""
        timing = self.folder / f"{name}.time"
        started = time.monotonic()
        log = run_deck(self.folder, name, text, BenchError, prefix=[TIME_COMMAND, "-f", "%U %S", "-o", timing.name])
        try:
            user, system = (float(value) for value in timing.read_text().split()[-2:])
        except (OSError, ValueError) as error:
            raise BenchError(f"{name}: no CPU time from {TIME_COMMAND}") from error
        print(f"{name}: {user + system:.1f} CPU s, {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
        return log, user + system

    def raw(self, name, names):
        return read_vectors(self.folder / name, names, BenchError, label=name)

    def timing(self):
        """Clock to registered address, RWL and SAE on the timing block and decoders with real loads."""
        log, _ = self.ngspice("timing", timing_deck(self.header, self.netlist))
        values = parse_measures(log, TIMING_MEASURES + ADDRESS_REGISTERS)
        register_ns = worst(values[name] for name in ADDRESS_REGISTERS) * 1e9
        self.sae_rise_ns = values["sae_rise_ps"] * 1e-3
        return dict(
            CLOCK_REGISTER_NS=register_ns,
            DECODE_WORDLINE_NS=values["clk_to_rwl_ps"] * 1e-3 - register_ns,
            SENSE_ENABLE_NS=values["clk_to_sae_ps"] * 1e-3,
            CALIBRATION_SENSE_ENABLE_NS=values["clk_to_sae_cal_ps"] * 1e-3,
        ), values

    def bitline(self):
        """Bitline capacitance from a known current, read current from the cell's discharge slope."""
        self.ngspice("bitline", bitline_deck(self.header, self.netlist))
        vectors = self.raw("bitline.raw", BITLINE_NODES)
        time_s, rbl = vectors["time"], vectors["rbl0"]
        swing = SLOPE_TO_MV - SLOPE_FROM_MV
        pulled = slope_time(time_s, rbl, self.vdd, PULL_START_NS * NS, SLOPE_FROM_MV, SLOPE_TO_MV)
        if PULL_START_NS * NS + pulled > PULL_STOP_NS * NS:
            raise BenchError("the bitline did not fall far enough while the current was drawn")
        capacitance = capacitance_ff(PULL_UA, pulled, swing)
        start = crossing(time_s, vectors["rwl0"], self.vdd / 2, WORDLINE_NS * NS, time_s[-1], rising=True)
        if start is None:
            raise BenchError("RWL never rose")
        level = sample(time_s, rbl, start)
        if level < self.vdd - SLOPE_FROM_MV * 1e-3:
            raise BenchError(f"rbl0 at {level:.3f} V when RWL rose, not precharged")
        discharged = slope_time(time_s, rbl, self.vdd, start, SLOPE_FROM_MV, SLOPE_TO_MV)
        current = capacitance * 1e-15 * swing * 1e-3 / discharged * 1e6
        limit = (vectors["xcolumn.sa_inb"][-1] - vectors["xcolumn.sa_in"][-1]) * 1e3
        return dict(READ_CURRENT_UA=current, BITLINE_CAPACITANCE_FF=capacitance, SWING_LIMIT_MV=limit)

    def thresholds(self):
        """Thresholds at trim zero and with each trim unit alone, on the sense column with its load."""
        runner = CountingRunner(self.folder, self.header, self.netlist, self.vdd)
        searches = {
            "zero": trim.Search("zero", 0, 0, 0, -ZERO_SPAN_MV, ZERO_SPAN_MV, THRESHOLD_RESOLUTION_MV),
            "bit0": trim.Search("bit0", 1, 1, 0, *CODE_SPAN_MV, THRESHOLD_RESOLUTION_MV),
            "bit1": trim.Search("bit1", 1, 2, 0, *CODE_SPAN_MV, THRESHOLD_RESOLUTION_MV),
            "bit2": trim.Search("bit2", 1, 4, 0, *CODE_SPAN_MV, THRESHOLD_RESOLUTION_MV),
            "round": trim.Search("round", 1, 0, 1, *CODE_SPAN_MV, THRESHOLD_RESOLUTION_MV),
        }
        try:
            runner.bisect(list(searches.values()), "threshold")
            self.undecided = runner.undecided
            return {name: search.threshold for name, search in searches.items()}
        except trim.BenchError as error:
            raise BenchError(str(error)) from error

    def resolve(self, offset_mv, sae_rise_ns):
        """Resolve time against differential, and the SR latch and driver delay."""
        cycles = [(0, 0, 0, value) for value in RESOLVE_DIFFERENTIALS_MV]
        sources, stop, _ = trim.measurement_sources([*trim.WARM_UP_CYCLES, *cycles])
        sources = sense_enable_source(sources, len(trim.WARM_UP_CYCLES) + len(cycles), sae_rise_ns)
        inner = "xcolumn.xsa_{}" if self.extracted else "xcolumn.xsa.{}"
        nodes = ["sae", "dout", inner.format("outp"), inner.format("outn")]
        text = trim.deck("* kabru-bank model bench, amplifier resolve", self.header, self.netlist,
                         self.extracted, sources, stop, "resolve.raw", saved=nodes)
        self.ngspice("resolve", text)
        vectors = self.raw("resolve.raw", nodes)
        time_s = vectors["time"]
        cycles = {}
        for index, differential in enumerate(RESOLVE_DIFFERENTIALS_MV):
            start = (trim.MEASURE_START_NS + trim.MEASURE_PERIOD_NS * (index + len(trim.WARM_UP_CYCLES))) * NS
            stop_s = start + trim.MEASURE_PERIOD_NS * NS
            sae = crossing(time_s, vectors["sae"], self.vdd / 2, start, stop_s, rising=True)
            # the output on the side that decides low falls: outn for a 1, outp for a 0
            side = vectors[inner.format("outn" if differential > 0 else "outp")]
            decided = None if sae is None else crossing(time_s, side, self.vdd / 2, sae, stop_s, rising=False)
            output = None if decided is None else crossing(time_s, vectors["dout"], self.vdd / 2, decided, stop_s,
                                                           rising=differential > 0)
            if output is None:
                raise BenchError(f"resolve cycle at {differential:+g} mV: SAE, latch or dout edge missing")
            cycles[differential] = ((decided - sae) / NS, (output - decided) / NS)
            print(f"{differential:+7.1f} mV: resolve {cycles[differential][0]:.4f} ns, latch and driver "
                  f"{cycles[differential][1]:.4f} ns", file=sys.stderr)
        return split_resolve(cycles, offset_mv)

    def macro(self, sequence):
        log, cpu = self.ngspice("macro", macro_deck(self.header, self.netlist, sequence, "macro.raw"))
        names = ["clk", "access_en", "xcore.sae", "xcore.pre_n"] + [f"dout{bit}" for bit in range(BITS)]
        vectors = self.raw("macro.raw", names)
        access = transistor_access(vectors, sequence, self.vdd)

        # report the macro's own precharge release and SAE, which the model does not use
        time_s = vectors["time"]
        for index, cycle in judged_reads(sequence):
            edge = cycle["edge_ns"] * NS
            moments = [crossing(time_s, vectors[node], self.vdd / 2, edge, edge + 5 * NS, rising=True)
                       for node in ("xcore.pre_n", "xcore.sae")]
            spoken = ", ".join("none" if moment is None else f"{(moment - edge) / NS:.3f} ns" for moment in moments)
            print(f"macro read {index}: pre_n and SAE at {spoken} after the edge", file=sys.stderr)
        return access, cpu

    def model(self, parameters, sequence):
        bench = self.folder / "model_bench.sv"
        bench.write_text(model_testbench(parameters, sequence))
        binary = self.folder / "model_bench.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL), str(AMPLIFIER),
                                str(CONTROLLER_RTL)], capture_output=True, text=True)
        (self.folder / "model_build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise BenchError(f"iverilog exited with {build.returncode}, see model_build.log")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=self.folder)
        (self.folder / "model_run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"vvp exited with {run.returncode}, see model_run.log")
        return model_access(model_events(run.stdout), sequence)


def main():
    try:
        header, netlist, folder, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete ({error})", file=sys.stderr)
        return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            print(f"model: {tool} is missing", file=sys.stderr)
            return 2
    if not Path(TIME_COMMAND).is_file():
        print(f"model: {TIME_COMMAND} is missing", file=sys.stderr)
        return 2
    if not CONTROLLER.is_file():
        print(f"model: {CONTROLLER} is missing, run make cosim", file=sys.stderr)
        return 2

    try:
        bench = Bench(folder, header, netlist, vdd)
        sequence = read_sequence()

        # block runs
        print("timing block and decoders", file=sys.stderr, flush=True)
        parameters, timing_values = bench.timing()
        print("read bitline", file=sys.stderr, flush=True)
        parameters.update(bench.bitline())
        print("sense column thresholds", file=sys.stderr, flush=True)
        thresholds = bench.thresholds()
        weights = trim_weights(thresholds)
        # decision = input + OFFSET_MV > 0, so the threshold at trim zero is -OFFSET_MV
        offset = -thresholds["zero"]
        print("sense column resolve time", file=sys.stderr, flush=True)
        parameters.update(bench.resolve(offset, bench.sae_rise_ns))
        resolve_latch_ns = parameters["LATCH_OUTPUT_NS"]
        parameters["LATCH_OUTPUT_NS"] = read_latch_output(timing_values["sae_to_dout_ps"] * 1e-3, parameters)
        for bit in range(BITS):
            parameters[f"OFFSET{bit}_MV"] = offset
        parameters.update(BIT0_MV=weights["bit0"], BIT1_MV=weights["bit1"], BIT2_MV=weights["bit2"],
                          ROUND_MV=weights["round"])
        for name, value in parameters.items():
            finite(name, value)

        # the model on the same sequence
        print("model in Icarus", file=sys.stderr, flush=True)
        model = bench.model(parameters, sequence)

        # transistor read run of the whole macro on the same sequence
        print("macro read run", file=sys.stderr, flush=True)
        transistor, macro_cpu = bench.macro(sequence)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_ns, transistor_ns = worst(model), worst(transistor)
    print(f"timing block: pre_n at {timing_values['clk_to_pre_ps'] * 1e-3:.3f} ns after the edge, "
          f"{timing_values['sa_input_mv']:.1f} mV at the amplifier when SAE fires, bitline 100 mV "
          f"{timing_values['bitline_100mv_ps']:.1f} ps after RWL, SAE to dout "
          f"{timing_values['sae_to_dout_ps'] * 1e-3:.4f} ns", file=sys.stderr)
    print(f"model differential at SAE {read_differential_mv(parameters):.1f} mV", file=sys.stderr)
    print(f"latch and driver at 300 mV in the resolve run {resolve_latch_ns:.4f} ns, "
          f"from the read {parameters['LATCH_OUTPUT_NS']:.4f} ns", file=sys.stderr)
    print(f"access model {model_ns:.4f} ns, transistors {transistor_ns:.4f} ns", file=sys.stderr)
    print(f"access_error_pct = {access_error_pct(model_ns, transistor_ns):.3f}")
    print(f"sae_rise_ns = {bench.sae_rise_ns:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"transistor_read_cpu_s = {macro_cpu:.1f}")
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"trim_step_mv = {largest_magnitude_step(weights):.4f}")
    print(f"undecided_decisions = {bench.undecided}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
