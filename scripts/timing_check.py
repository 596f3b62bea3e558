#!/usr/bin/env python3
"""Timing check deck."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "timing_check.sp"

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
INPUT_LEAD_NS = 2.5
EDGE_NS = 0.1
TAIL_NS = 3.0
ROWS = 16
COLUMNS = 16
WORDS = 4
BITS = 4

# Only column 0 holds real cells, so every access that reaches the array uses word 0.
# The last cycle is the complement of the one before, so every register captures
# both a rise and a fall within the run. No figure is taken in the write before
# access_en, but keep it, because the delays of the write after it (pre_lag_ps among
# them) were found with that register history.
CYCLES = [
    dict(name="calibration", row=12, word=3, din=[0, 1, 0, 1], we=0, access_en=0, cal_mode=1),
    dict(name="write before access_en", row=3, word=0, din=[1, 1, 1, 1], we=1, access_en=0, cal_mode=0),
    dict(name="write", row=5, word=0, din=[1, 0, 1, 0], we=1, access_en=1, cal_mode=0),
    dict(name="read", row=3, word=0, din=[0, 1, 0, 0], we=0, access_en=1, cal_mode=0),
    dict(name="read", row=5, word=0, din=[0, 0, 1, 1], we=0, access_en=1, cal_mode=0),
    dict(name="read", row=3, word=0, din=[1, 1, 0, 1], we=0, access_en=1, cal_mode=0),
    dict(name="register toggle", row=12, word=3, din=[0, 0, 1, 0], we=1, access_en=0, cal_mode=1),
]

# register input, output node
REGISTERS = {
    "addr0": "ca0", "addr1": "ca1",
    "addr2": "ra0", "addr3": "ra1", "addr4": "ra2", "addr5": "ra3",
    "din0": "din_q0", "din1": "din_q1", "din2": "din_q2", "din3": "din_q3",
    "we": "xtiming.we_q", "access_en": "round_en", "cal_mode": "xtiming.cal_q",
}

PERIPHERY_NETS = ["pre_n", "sae", "wen", "round_en"] + [f"csel{word}" for word in range(WORDS)] \
    + [f"csel_n{word}" for word in range(WORDS)]


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def stop_ns():
    return edge_ns(len(CYCLES) - 1) + TAIL_NS


# Measures of a cycle start 1 ns ahead of its edge, so the clock's own crossing is inside.
def cycle_start_ns(index):
    return edge_ns(index) - 1.0


def cycle_end_ns(index):
    return min(edge_ns(index + 1), stop_ns())


def ns(value):
    return f"{value:g}n"


def spoken(value):
    return f"{value:g} ns"


def accesses(cycle):
    return cycle["access_en"] == 1 and cycle["cal_mode"] == 0


def is_read(cycle):
    return accesses(cycle) and cycle["we"] == 0


def is_write(cycle):
    return accesses(cycle) and cycle["we"] == 1


def input_levels():
    levels = {f"addr{bit}": [(cycle["word"] >> bit) & 1 for cycle in CYCLES] for bit in range(2)}
    levels.update({f"addr{bit + 2}": [(cycle["row"] >> bit) & 1 for cycle in CYCLES] for bit in range(4)})
    levels.update({f"din{bit}": [cycle["din"][bit] for cycle in CYCLES] for bit in range(BITS)})
    for name in ("we", "access_en", "cal_mode"):
        levels[name] = [cycle[name] for cycle in CYCLES]
    return levels


def pwl(levels, lead_ns):
    """PWL points for a logic level that changes lead_ns ahead of each rising edge."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edge_ns(index) - lead_ns
            points.append(f"{ns(start)} {{vdd*{levels[index - 1]}}} {ns(start + EDGE_NS)} {{vdd*{levels[index]}}}")
    return "pwl(" + " ".join(points) + ")"


def contents():
    """Column 0 contents after each cycle, all cells starting at 0."""
    cells = [0] * ROWS
    after = []
    for cycle in CYCLES:
        if is_write(cycle):
            cells[cycle["row"]] = cycle["din"][0]
        after.append(list(cells))
    return after


def expected_reads():
    after = contents()
    return {index: after[index][cycle["row"]] for index, cycle in enumerate(CYCLES) if is_read(cycle)}


def nested(function, terms):
    expression = terms[0]
    for term in terms[1:]:
        expression = f"{function}({expression},{term})"
    return expression


def check_cycles():
    levels = input_levels()
    last = len(CYCLES) - 1
    for name, values in levels.items():
        if values[last] == values[last - 1]:
            raise ValueError(f"{name} does not toggle at the last edge")
    for cycle in CYCLES:
        if accesses(cycle) and cycle["word"] != 0:
            raise ValueError(f"{cycle['name']} addresses a word without real cells")


def stimulus_lines():
    lines = ["vsupply vdd 0 {vdd}", "",
             f"* clock, rising edges at {spoken(FIRST_EDGE_NS)} and every {spoken(PERIOD_NS)} after",
             f"vclk clk_source 0 pulse(0 {{vdd}} {ns(FIRST_EDGE_NS - EDGE_NS / 2)} {ns(EDGE_NS)} {ns(EDGE_NS)} "
             f"{ns(PERIOD_NS / 2 - EDGE_NS)} {ns(PERIOD_NS)})",
             "rclk clk_source clk 50", "",
             f"* inputs change {spoken(INPUT_LEAD_NS)} before each rising edge",
             "* cycles: " + ", ".join(f"{cycle['name']} row {cycle['row']}" for cycle in CYCLES)]
    for name, values in input_levels().items():
        lines.append(f"v{name} {name}_source 0 {pwl(values, INPUT_LEAD_NS)}")
        lines.append(f"r{name} {name}_source {name} 500")
    return lines


def block_lines():
    lines = ["* blocks under test",
             "xtiming clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we access_en cal_mode",
             "+ ra0 ra1 ra2 ra3 ca0 ca1 din_q0 din_q1 din_q2 din_q3 pre_n wl_en rwl_en wen sae round_en vdd 0 timing",
             "xrow ra0 ra1 ra2 ra3 wl_en rwl_en",
             "+ " + " ".join(f"wl{row}" for row in range(ROWS)),
             "+ " + " ".join(f"rwl{row}" for row in range(ROWS)),
             "+ vdd 0 row_decoder",
             "xcolumn ca0 ca1 wl_en " + " ".join(f"wwl{word}" for word in range(WORDS)) + " "
             + " ".join(f"csel{word}" for word in range(WORDS)) + " "
             + " ".join(f"csel_n{word}" for word in range(WORDS)) + " vdd 0 column_decoder", ""]

    lines.append("* WWL loads, 64 cells of two 0.6 um gates and 192 um of wire, column 0's cells real")
    for word in range(WORDS):
        if word == 0:
            lines.append("xwwload0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=57.6 l=0.15 ad=16.7 as=16.7 pd=115.8 ps=115.8")
        else:
            lines.append(f"xwwload{word} 0 wwl{word} 0 0 sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 ad=22.3 as=22.3 "
                         "pd=154.2 ps=154.2")
        lines.append(f"cwwl{word} wwl{word} 0 28.8f")
    lines.append("")

    lines.append("* one real column of 16 cells on bitline pair 0, all storing 0")
    for row in range(ROWS):
        lines.append(f"xcell{row} wbl0 wblb0 rbl0 rblb0 wl{row} wwl0 rwl{row} vdd 0 bitcell")
    lines.append(".ic " + " ".join(f"v(xcell{row}.q)=0" for row in range(ROWS)))
    lines += [f"c{line}0 {line}0 0 7.2f" for line in ("wbl", "wblb", "rbl", "rblb")]
    lines.append("")

    lines.append("* the other 15 cells of each row, WL on two 0.6 um gates and RWL on two 0.5 um gates a cell, "
                 "64 um of wire")
    for row in range(ROWS):
        lines += [f"xwlload{row} 0 wl{row} 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58",
                  f"cwl{row} wl{row} 0 9.6f",
                  f"xrwlload{row} 0 rwl{row} 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 "
                  "ps=30.58",
                  f"crwl{row} rwl{row} 0 9.6f"]
    lines.append("")

    lines.append("* bitlines without cells, 16 cells' junctions and 48 um of wire")
    for column in range(1, COLUMNS):
        lines += [f"c{line}{column} {line}{column} 0 12f" for line in ("wbl", "wblb", "rbl", "rblb")]
    lines.append("")

    lines += ["* sense columns, trims at code zero", "rtrim trim 0 1k"]
    for bit in range(BITS):
        columns = range(WORDS * bit, WORDS * bit + WORDS)
        lines += [f"xsc{bit} " + " ".join(f"{line}{column}" for line in ("rbl", "rblb", "wbl", "wblb")
                                           for column in columns),
                  "+ " + " ".join(f"csel{word}" for word in range(WORDS)) + " "
                  + " ".join(f"csel_n{word}" for word in range(WORDS)) + f" pre_n wen din_q{bit} sae",
                  f"+ trim trim trim trim round_en dout{bit} vdd 0 sense_column",
                  f"cdout{bit} dout{bit} 0 20f"]
    lines.append("")

    lines.append("* periphery wires across four 16 um sense columns")
    lines += [f"cw_{net} {net} 0 10f" for net in PERIPHERY_NETS]
    return lines


def selected_line(cycle):
    if is_write(cycle):
        return "wl", cycle["row"]
    if is_read(cycle):
        return "rwl", cycle["row"]
    return None


def crossing(node, edge):
    level, direction = edge.split()
    return f"{node}={level.removeprefix('val=')} {direction}"


# Bound both events to their own cycle, so that an event missing there fails the measure
# instead of picking up the next cycle's.
def delay(name, trigger, trigger_edge, target, target_edge, index):
    window = f"from={ns(cycle_start_ns(index))} to={ns(cycle_end_ns(index))}"
    return [f".meas tran {name}_start when {crossing(trigger, trigger_edge)} {window}",
            f".meas tran {name}_end when {crossing(target, target_edge)} {window}",
            f".meas tran {name} param='{name}_end-{name}_start'"]


def measure_lines():
    reads = expected_reads()
    read_cycles = sorted(reads)
    write_cycles = [index for index, cycle in enumerate(CYCLES) if is_write(cycle)]
    calibration_cycles = [index for index, cycle in enumerate(CYCLES) if cycle["cal_mode"] == 1]
    half = "val={vdd/2}"
    clock = ("v(clk)", f"{half} rise=1")
    lines = []

    lines.append("* delays from the clock edge")
    for index in read_cycles:
        row = CYCLES[index]["row"]
        lines += delay(f"clk_rwl_{index}", *clock, f"v(rwl{row})", f"{half} rise=1", index)
    for index in calibration_cycles + read_cycles:
        lines += delay(f"clk_sae_{index}", *clock, "v(sae)", f"{half} rise=1", index)
    for index in write_cycles:
        row = CYCLES[index]["row"]
        lines += delay(f"clk_wl_{index}", *clock, f"v(wl{row})", f"{half} rise=1", index)
    lines += [
        f".meas tran clk_to_rwl_ps param='1e12*{nested('max', [f'clk_rwl_{i}' for i in read_cycles])}'",
        f".meas tran clk_to_sae_ps param='1e12*{nested('max', [f'clk_sae_{i}' for i in read_cycles])}'",
        f".meas tran clk_to_sae_cal_ps param='1e12*{nested('max', [f'clk_sae_{i}' for i in calibration_cycles])}'",
        ".meas tran sae_minus_rwl_ps param='1e12*"
        + nested("min", [f"(clk_sae_{i}-clk_rwl_{i})" for i in read_cycles]) + "'",
        f".meas tran clk_to_wl_ps param='1e12*{nested('max', [f'clk_wl_{i}' for i in write_cycles])}'", ""]

    lines.append("* read bitline 100 mV below the precharge level, from RWL at 50%")
    for index in read_cycles:
        row = CYCLES[index]["row"]
        # rbl falls when the cell holds 0, rblb when it holds 1
        falling = "rblb0" if reads[index] else "rbl0"
        lines += delay(f"bitline_{index}", f"v(rwl{row})", f"{half} rise=1",
                       f"v({falling})", "val={vdd-0.1} fall=1", index)
    lines += [f".meas tran bitline_100mv_ps param='1e12*{nested('max', [f'bitline_{i}' for i in read_cycles])}'", ""]

    lines.append("* precharge against the word lines, pre_n at 90% before a line reaches 10% and after it falls")
    accessed = [index for index, cycle in enumerate(CYCLES) if accesses(cycle)]
    for index in accessed:
        kind, row = selected_line(CYCLES[index])
        line = f"v({kind}{row})"
        lines += delay(f"lead_{index}", "v(pre_n)", "val={0.9*vdd} rise=1", line, "val={0.1*vdd} rise=1",
                       index)
        lines += delay(f"lag_{index}", line, "val={0.1*vdd} fall=1", "v(pre_n)", "val={0.9*vdd} fall=1", index)
    lines += [f".meas tran pre_lead_ps param='1e12*{nested('min', [f'lead_{i}' for i in accessed])}'",
              f".meas tran pre_lag_ps param='1e12*{nested('min', [f'lag_{i}' for i in accessed])}'", ""]

    last = len(CYCLES) - 1
    lines.append("* slowest clock to q, last edge, where every register input toggles")
    levels = input_levels()
    for name, output in REGISTERS.items():
        direction = "rise" if levels[name][last] else "fall"
        lines += delay(f"clk_q_{name}", *clock, f"v({output})", f"{half} {direction}=1", last)
    lines.append(f".meas tran clk_to_q_ps param='1e12*{nested('max', [f'clk_q_{name}' for name in REGISTERS])}'")
    return lines


MEASURE = re.compile(r"^\.meas tran ([a-z_][a-z0-9_]*) (.+)$")


def measure_names(lines):
    """Each measure's name and the rest of its line."""
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if match:
            if match.group(1) in found:
                raise ValueError(f"measure {match.group(1)} appears twice")
            found[match.group(1)] = match.group(2)
    return found


def select(lines, figures):
    """The measure lines that the named figures rest on, in their order."""
    found = measure_names(lines)
    wanted, pending = set(), list(figures)
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        if name not in found:
            raise ValueError(f"no measure named {name}")
        wanted.add(name)
        expression = re.search(r"param='([^']*)'", found[name])
        if expression:
            pending += [word for word in re.findall(r"[a-z_][a-z0-9_]*", expression.group(1)) if word in found]
    return [line for line in lines if MEASURE.match(line) and MEASURE.match(line).group(1) in wanted]


def saved_nodes(lines):
    """The nodes that the measures read, in the order they first appear."""
    nodes = []
    for rest in measure_names(lines).values():
        for node in re.findall(r"\bv\(([^()]+)\)", rest):
            if node not in nodes:
                nodes.append(node)
    if not nodes:
        raise ValueError("the measures read no node")
    return nodes


def deck_text(measures=None):
    """The deck, with the measures given or else every figure of the check."""
    check_cycles()
    measures = measure_lines() if measures is None else list(measures)
    lines = ["* Timing and decoder check, typed out by scripts/timing_check.py", "",
             ".control", "set num_threads=1", ".endc", ""]
    lines += [f".include $ROOT/circuits/{name}.spice"
              for name in ("logic_gates", "timing", "row_decoder", "column_decoder", "sense_column")]
    lines.append("")
    lines += stimulus_lines()
    lines.append("")
    lines += block_lines()
    lines.append("")
    lines.append(".save " + " ".join(f"v({node})" for node in saved_nodes(measures)))
    # KLU takes 44% less CPU time here than the default solver, every figure within 1 ps
    lines.append(".options klu")
    lines.append(f".tran 10p {ns(stop_ns())}")
    lines.append("")
    lines += measures
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DECK)
    options = parser.parse_args()
    text = deck_text()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out} with {len(CYCLES)} cycles to {spoken(stop_ns())}")


if __name__ == "__main__":
    sys.exit(main())
