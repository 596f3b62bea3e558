#!/usr/bin/env python3
"""Timing check deck."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "timing_check.sp"

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
INPUT_LEAD_NS = 2.5
EDGE_NS = 0.1
SETTLE_NS = 1.5
SAMPLE_LEAD_NS = 0.5
TAIL_NS = 3.0
ROWS = 16
COLUMNS = 16
WORDS = 4
BITS = 4

# Only column 0 holds real cells, so every access that reaches the array uses word 0.
# The last cycle is the complement of the one before, so every register captures
# both a rise and a fall within the run.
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


def senses(cycle):
    return is_read(cycle) or cycle["cal_mode"] == 1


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


def highest(nodes):
    return nested("max", [f"v({node})" for node in nodes])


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


def monitor_lines():
    """Behavioural sources that only combine node voltages for the measurements."""
    lines = ["* registers against their inputs moved to the edge"]
    for name, values in input_levels().items():
        lines.append(f"vexp_{name} exp_{name} 0 {pwl(values, 0.0)}")
    terms = " + ".join(f"u(abs(v({output})-v(exp_{name}))-{{vdd/2}})" for name, output in REGISTERS.items())
    lines.append(f"bregister register_mismatch 0 v={terms}")
    lines.append("")

    lines.append("* highest word line, all rows and all but the selected one")
    lines.append(f"bwl_all wl_all 0 v={highest([f'wl{row}' for row in range(ROWS)])}")
    lines.append(f"brwl_all rwl_all 0 v={highest([f'rwl{row}' for row in range(ROWS)])}")
    for kind, row in selected_lines():
        others = [f"{kind}{other}" for other in range(ROWS) if other != row]
        lines.append(f"b{kind}_x{row} {kind}_x{row} 0 v={highest(others)}")
    lines.append("")

    lines.append("* precharge on (pre_n below 90%) while any word line is above 10%")
    lines.append("boverlap overlap 0 v=u({0.9*vdd}-v(pre_n))*u(max(v(wl_all),v(rwl_all))-{0.1*vdd})")
    return lines


def selected_line(cycle):
    if is_write(cycle):
        return "wl", cycle["row"]
    if is_read(cycle):
        return "rwl", cycle["row"]
    return None


def selected_lines():
    found = []
    for cycle in CYCLES:
        line = selected_line(cycle)
        if line and line not in found:
            found.append(line)
    return sorted(found)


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
    after = contents()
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
    lines += [f".meas tran bitline_100mv_ps param='1e12*{nested('max', [f'bitline_{i}' for i in read_cycles])}'",
              ".meas tran sae_slack_ps param='sae_minus_rwl_ps-bitline_100mv_ps'", ""]

    lines.append("* amplifier input at SAE, signed so that a wrong read is negative")
    signed = []
    for index in read_cycles:
        lines.append(f".meas tran sa_input_{index} find par('v(xsc0.sa_in)-v(xsc0.sa_inb)') "
                     f"when v(sae)={{vdd/2}} rise=1 from={ns(cycle_start_ns(index))} to={ns(cycle_end_ns(index))}")
        signed.append(f"sa_input_{index}" if reads[index] else f"(-sa_input_{index})")
    lines += [f".meas tran sa_input_mv param='1e3*{nested('min', signed)}'", ""]

    lines.append("* access time to dout at 50%, in each read that changes dout")
    changes = [index for previous, index in zip(read_cycles, read_cycles[1:]) if reads[index] != reads[previous]]
    for index in changes:
        direction = "rise" if reads[index] else "fall"
        lines += delay(f"access_{index}", *clock, "v(dout0)", f"{half} {direction}=1", index)
    lines += [f".meas tran timing_access_ns param='1e9*{nested('max', [f'access_{i}' for i in changes])}'", ""]

    lines.append("* data read, and the column 0 cells after the writes and at the end")
    errors = []
    for index in read_cycles:
        lines.append(f".meas tran dout_{index} find v(dout0) at={ns(cycle_end_ns(index) - SAMPLE_LEAD_NS)}")
        errors.append(f"(dout_{index}{'<' if reads[index] else '>'}vdd/2)")
    for index, cycle in enumerate(CYCLES):
        if cycle["we"] == 1 and cycle["word"] == 0:
            row = cycle["row"]
            lines.append(f".meas tran cell_{index} find v(xcell{row}.q) at={ns(cycle_end_ns(index) - SAMPLE_LEAD_NS)}")
            errors.append(f"(cell_{index}{'<' if after[index][row] else '>'}vdd/2)")
    for row in range(ROWS):
        lines.append(f".meas tran cell_end_{row} find v(xcell{row}.q) at={ns(stop_ns())}")
        errors.append(f"(cell_end_{row}{'<' if after[-1][row] else '>'}vdd/2)")
    lines += [f".meas tran data_errors param='{'+'.join(errors)}'", ""]

    lines.append("* word lines in the cycles without access")
    idle = [index for index, cycle in enumerate(CYCLES) if not accesses(cycle)]
    for index in idle:
        lines.append(f".meas tran idle_wl_{index} max v(wl_all) from={ns(edge_ns(index))} to={ns(cycle_end_ns(index))}")
        lines.append(f".meas tran idle_rwl_{index} max v(rwl_all) from={ns(edge_ns(index))} "
                     f"to={ns(cycle_end_ns(index))}")
    terms = [f"idle_{kind}_{index}" for index in idle for kind in ("wl", "rwl")]
    lines += [f".meas tran early_line_mv param='1e3*{nested('max', terms)}'", ""]

    lines.append("* sense enable outside reads and calibration, write enable outside writes")
    terms = []
    for index, cycle in enumerate(CYCLES):
        window = f"from={ns(edge_ns(index))} to={ns(cycle_end_ns(index))}"
        if not senses(cycle):
            lines.append(f".meas tran stray_sae_{index} max v(sae) {window}")
            terms.append(f"stray_sae_{index}")
        if not is_write(cycle):
            lines.append(f".meas tran stray_wen_{index} max v(wen) {window}")
            terms.append(f"stray_wen_{index}")
    lines += [f".meas tran stray_enable_mv param='1e3*{nested('max', terms)}'", ""]

    lines.append("* highest non-selected word line, cycle by cycle")
    terms = []
    for index, cycle in enumerate(CYCLES):
        window = f"from={ns(edge_ns(index))} to={ns(cycle_end_ns(index))}"
        selected = selected_line(cycle)
        for kind in ("wl", "rwl"):
            node = f"{kind}_x{selected[1]}" if selected and selected[0] == kind else f"{kind}_all"
            lines.append(f".meas tran glitch_{kind}_{index} max v({node}) {window}")
            terms.append(f"glitch_{kind}_{index}")
    lines += [f".meas tran glitch_mv param='1e3*{nested('max', terms)}'", ""]

    lines.append("* precharge against the word lines, pre_n at 90% before a line reaches 10% and after it falls")
    accessed = [index for index, cycle in enumerate(CYCLES) if accesses(cycle)]
    for index in accessed:
        kind, row = selected_line(CYCLES[index])
        line = f"v({kind}{row})"
        lines += delay(f"lead_{index}", "v(pre_n)", "val={0.9*vdd} rise=1", line, "val={0.1*vdd} rise=1",
                       index)
        lines += delay(f"lag_{index}", line, "val={0.1*vdd} fall=1", "v(pre_n)", "val={0.9*vdd} fall=1", index)
    lines += [f".meas tran pre_lead_ps param='1e12*{nested('min', [f'lead_{i}' for i in accessed])}'",
              f".meas tran pre_lag_ps param='1e12*{nested('min', [f'lag_{i}' for i in accessed])}'",
              f".meas tran overlap_integral integ v(overlap) from={ns(edge_ns(0))} to={ns(stop_ns())}",
              ".meas tran overlap_ps param='1e12*overlap_integral'", ""]

    lines.append(f"* registers from {spoken(SETTLE_NS)} after each edge to the next")
    for index in range(len(CYCLES)):
        end = edge_ns(index + 1) - EDGE_NS if index + 1 < len(CYCLES) else stop_ns()
        lines.append(f".meas tran register_{index} max v(register_mismatch) "
                     f"from={ns(edge_ns(index) + SETTLE_NS)} to={ns(end)}")
    terms = [f"register_{index}" for index in range(len(CYCLES))]
    lines += [f".meas tran register_errors param='{'+'.join(terms)}'", ""]

    last = len(CYCLES) - 1
    lines.append("* slowest clock to q, last edge, where every register input toggles")
    levels = input_levels()
    for name, output in REGISTERS.items():
        direction = "rise" if levels[name][last] else "fall"
        lines += delay(f"clk_q_{name}", *clock, f"v({output})", f"{half} {direction}=1", last)
    lines.append(f".meas tran clk_to_q_ps param='1e12*{nested('max', [f'clk_q_{name}' for name in REGISTERS])}'")
    return lines


def saved_nodes():
    nodes = ["clk", "pre_n", "sae", "wen", "rbl0", "rblb0", "xsc0.sa_in", "xsc0.sa_inb", "dout0",
             "register_mismatch", "wl_all", "rwl_all", "overlap"]
    nodes += [f"{kind}{row}" for kind, row in selected_lines()]
    nodes += [f"{kind}_x{row}" for kind, row in selected_lines()]
    nodes += [f"xcell{row}.q" for row in range(ROWS)]
    nodes += list(REGISTERS.values())
    return nodes


def deck_text():
    check_cycles()
    lines = ["* Timing and decoder check, typed out by scripts/timing_check.py", "",
             ".control", "set num_threads=1", ".endc", ""]
    lines += [f".include $ROOT/circuits/{name}.spice"
              for name in ("logic_gates", "timing", "row_decoder", "column_decoder", "sense_column")]
    lines.append("")
    lines += stimulus_lines()
    lines.append("")
    lines += block_lines()
    lines.append("")
    lines += monitor_lines()
    lines.append("")
    lines.append(".save " + " ".join(f"v({node})" for node in saved_nodes()))
    lines.append(f".tran 10p {ns(stop_ns())}")
    lines.append("")
    lines += measure_lines()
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
