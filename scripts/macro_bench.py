#!/usr/bin/env python3
"""Macro bench: stimulus, expected data and the deck that runs it."""

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "macro.sp"

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
INPUT_LEAD_NS = 2.5
EDGE_NS = 0.1
RESET_RELEASE_NS = 22.5
EARLY_CYCLES = 8
SETTLE_READS = 3
ROWS = 16
WORDS = 4
BITS = 4
PRESET_SEED = 2026
STEP_PS = 100
MAX_STEP_PS = 500
TRUNCATION_TOLERANCE = 7


def edge_ns(cycle):
    return FIRST_EDGE_NS + PERIOD_NS * cycle


def preset():
    """Array contents at power-up, cell[row][column]."""
    generator = random.Random(PRESET_SEED)
    return [[generator.randint(0, 1) for _ in range(ROWS)] for _ in range(ROWS)]


def cell_node(row, column):
    """Hierarchical name of a cell, in the array half that holds its row."""
    half, local = divmod(row, ROWS // 2)
    return f"xcore.xarray{half}.xr{local}c{column}"


def word_of(cells, row, word):
    return [cells[row][4 * bit + word] for bit in range(BITS)]


def address(row, word):
    return (row << 2) | word


def checkerboard(row, word):
    return [(row + word) % 2] * BITS


def cycles():
    """Every clock cycle of the run, in order."""
    sequence = []
    cells = preset()

    # attempt writes and reads before calibration is done
    early_targets = [(0, 0), (7, 1), (8, 2), (15, 3)]
    for index in range(EARLY_CYCLES):
        row, word = early_targets[index % len(early_targets)]
        if index % 2 == 0:
            inverse = [1 - value for value in word_of(cells, row, word)]
            sequence.append(dict(phase="early", we=1, addr=address(row, word), din=inverse, expect=None))
        else:
            sequence.append(dict(phase="early", we=0, addr=address(row, word), din=[0] * BITS, expect=None))

    # read address 0 while calibration ends
    for _ in range(SETTLE_READS):
        sequence.append(dict(phase="settle", we=0, addr=0, din=[0] * BITS, expect=None))

    # write the checkerboard everywhere
    for row in range(ROWS):
        for word in range(WORDS):
            sequence.append(dict(phase="fill", we=1, addr=address(row, word),
                                 din=checkerboard(row, word), expect=None))

    # read each word and write its inverse, ascending
    for row in range(ROWS):
        for word in range(WORDS):
            data = checkerboard(row, word)
            sequence.append(dict(phase="alternate", we=0, addr=address(row, word),
                                 din=[0] * BITS, expect=data))
            sequence.append(dict(phase="alternate", we=1, addr=address(row, word),
                                 din=[1 - value for value in data], expect=None))

    # read the inverse back
    for row in range(ROWS):
        for word in range(WORDS):
            data = [1 - value for value in checkerboard(row, word)]
            sequence.append(dict(phase="inverse", we=0, addr=address(row, word),
                                 din=[0] * BITS, expect=data))

    # one-hot words catch swapped data bits
    one_hot = [((0, 1), [1, 0, 0, 0]), ((5, 2), [0, 1, 0, 0]),
               ((10, 3), [0, 0, 1, 0]), ((15, 0), [0, 0, 0, 1])]
    for (row, word), data in one_hot:
        sequence.append(dict(phase="one_hot", we=1, addr=address(row, word), din=data, expect=None))
    for (row, word), data in one_hot:
        sequence.append(dict(phase="one_hot", we=0, addr=address(row, word), din=[0] * BITS, expect=data))

    for index, cycle in enumerate(sequence):
        cycle["index"] = index
        cycle["edge_ns"] = edge_ns(index)
    return sequence


def pwl(levels):
    """PWL points for a logic input that changes ahead of each rising edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edge_ns(index) - INPUT_LEAD_NS
            points.append((start, levels[index - 1]))
            points.append((start + EDGE_NS, levels[index]))
    return " ".join(f"{time:g}n {{vdd*{level}}}" for time, level in points)


# Deck pieces

def clock_and_reset_lines():
    return [f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
            f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
            "rclk clk_source clk 50",
            f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + EDGE_NS:g}n {{vdd}})"]


def input_lines(sequence):
    """Address, data and write enable, each through 500 ohm."""
    inputs = {f"addr{bit}": [(cycle["addr"] >> bit) & 1 for cycle in sequence] for bit in range(6)}
    inputs.update({f"din{bit}": [cycle["din"][bit] for cycle in sequence] for bit in range(BITS)})
    inputs["we"] = [cycle["we"] for cycle in sequence]
    lines = []
    for name, levels in inputs.items():
        lines += [f"v{name} {name}_source 0 pwl({pwl(levels)})", f"r{name} {name}_source {name} 500"]
    return lines


def controller_lines(controller):
    """The controller in Icarus through d_cosim, from the compiled file controller, with its bridges."""
    trims = " ".join(f"trim_digital{bit}" for bit in reversed(range(16)))
    return ["aclock_in [clk rst_n dout3 dout2 dout1 dout0] "
            "[clk_digital rst_digital sa_digital3 sa_digital2 sa_digital1 sa_digital0] bridge_in",
            ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
            "acontroller [clk_digital rst_digital sa_digital3 sa_digital2 sa_digital1 sa_digital0] "
            f"[cal_mode_digital {trims} cal_done_digital] controller",
            f'.model controller d_cosim simulation="ivlng" sim_args=["{controller}"] delay=1p',
            f"aclock_out [cal_mode_digital {trims} cal_done_digital] "
            "[cal_mode_gate " + " ".join(f"trim_gate{bit}" for bit in reversed(range(16)))
            + " cal_done_gate] bridge_out",
            ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
            "t_rise=100p t_fall=100p"]


def buffer_lines():
    """Kit buffers between the controller's bridges and the core."""
    lines = ["xbuffer_cal cal_mode_gate 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_2",
             "xbuffer_done cal_done_gate 0 0 vdd vdd access_en sky130_fd_sc_hd__buf_2"]
    return lines + [f"xbuffer_trim{bit} trim_gate{bit} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2"
                    for bit in range(16)]


def core_lines():
    """The macro and its 20 fF output pins."""
    lines = ["xcore clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we",
             "+ dout0 dout1 dout2 dout3 access_en cal_mode",
             "+ " + " ".join(f"trim{bit}" for bit in range(16)),
             "+ vdd 0 kabru_core"]
    return lines + [f"cout{bit} dout{bit} 0 20f" for bit in range(BITS)]


def preset_lines():
    """Initial conditions of every storage node, one row a line."""
    cells = preset()
    return [".ic " + " ".join(f"v({cell_node(row, column)}.q)={{vdd*{cells[row][column]}}} "
                              f"v({cell_node(row, column)}.qb)={{vdd*{1 - cells[row][column]}}}"
                              for column in range(ROWS))
            for row in range(ROWS)]


def deck_text(limit=None):
    sequence = cycles()[:limit]
    stop_ns = edge_ns(len(sequence)) + 1.0
    check_ns = edge_ns(EARLY_CYCLES + SETTLE_READS) - 1.0
    lines = ["kabru-bank macro bench, typed out by scripts/macro_bench.py", ""]
    lines += [".include $ROOT/circuits/array.spice", ".include $ROOT/circuits/sense_column.spice",
              ".include $ROOT/circuits/kabru_core.spice", ""]

    # supply, clock and reset
    lines += ["vsupply vdd 0 {vdd}", *clock_and_reset_lines(), ""]

    # address, data and write enable
    lines += [*input_lines(sequence), ""]

    # controller in Icarus, outputs through kit buffers
    lines += [*controller_lines("$ROOT/build/cosim/calibration_controller.vvp"), ""]
    lines += [*buffer_lines(), ""]

    # macro and output pins
    lines += [*core_lines(), ""]

    # power-up contents
    lines += [*preset_lines(), ""]

    saved = ["v(clk)", "v(access_en)", "v(xcore.sae)", "i(vsupply)"]
    saved += [f"v(dout{bit})" for bit in range(BITS)]
    saved += [f"v(xcore.xsense{bit}.sa_in) v(xcore.xsense{bit}.sa_inb)" for bit in range(BITS)]
    lines += ["* Solver settings for a 4,100-device run of 2.8 us. Device bypass and a relative",
              "* tolerance of 2e-3 cut the analysis time of a 10-cycle run from 110 s to 73 s, and",
              "* a 26-cycle run at ss_cold gave storage-node voltages within 3 mV of a run without.",
              "* xtrtol restores the usual truncation tolerance, which ngspice drops to 1 whenever",
              "* an XSPICE device is present (here only the controller and its bridges). Keep it",
              "* at 7, because 10 moved the access time at tt by 2.6% and SAE's input by 98 mV.",
              "* A 1 ns maximum step moved the access time at 1.5 V (tt) by 4%, so keep 0.5 ns.",
              ".options klu bypass=1 reltol=2e-3", ""]
    lines += [".control", "set num_threads=1", f"set xtrtol={TRUNCATION_TOLERANCE}"]

    # Read every storage node once, while the run is paused after the early accesses, so
    # that 256 nodes need not be saved over the whole run. The value is the pull-down's
    # drain-source voltage, read through the kit's device name inside its wrapper. A run
    # that stops short of the pause, or a name that does not resolve, prints no cell, and
    # the post script then fails.
    pause_end_ns = check_ns + MAX_STEP_PS / 1000
    lines += [f"stop when time > {check_ns:g}e-9", "save " + " ".join(saved),
              f"tran {STEP_PS}p {stop_ns:g}n 0 {MAX_STEP_PS}p",
              "let paused_at = time[length(time) - 1]",
              f"if paused_at > {check_ns:g}e-9 and paused_at <= {pause_end_ns:g}e-9"]
    for row in range(ROWS):
        for column in range(ROWS):
            device = f"@m.{cell_node(row, column)}.xpdl.msky130_fd_pr__nfet_01v8"
            lines += [f"let cell_r{row}c{column} = {device}[vds]", f"print cell_r{row}c{column}"]

    # the pause is the first entry of the stop and save list
    lines += ["delete 1", "resume", "end", "rusage all"]

    lines += ["set filetype=binary", "write macro.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, help="cut the run after this many cycles, for timing only")
    parser.add_argument("--out", type=Path, default=DECK)
    options = parser.parse_args()
    text = deck_text(options.cycles)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    count = len(cycles()[:options.cycles])
    print(f"wrote {options.out} with {count} cycles")


if __name__ == "__main__":
    sys.exit(main())
