#!/usr/bin/env python3
"""Bit-cell array netlist."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "array.spice"

ROWS = 16
COLUMNS = 16
HALVES = 2
HALF_ROWS = ROWS // HALVES
WORDS = 4
PITCH_ROW_UM = 4.0
PITCH_COLUMN_UM = 3.0
WIRE_FF_PER_UM = 0.15


def ports():
    names = []
    for prefix in ("wbl", "wblb", "rbl", "rblb"):
        names += [f"{prefix}{column}" for column in range(COLUMNS)]
    for prefix in ("wl", "rwl"):
        names += [f"{prefix}{row}" for row in range(HALF_ROWS)]
    names += [f"wwl{word}" for word in range(WORDS)]
    return names + ["vdd", "vss"]


def wrapped(head, names, width=100):
    lines = [head]
    for name in names:
        if len(lines[-1]) + 1 + len(name) > width:
            lines.append("+")
        lines[-1] += " " + name
    return lines


def capacitor(name, node, length_um):
    return f"c{name} {node} vss {length_um * WIRE_FF_PER_UM:.2f}f"


def netlist_text():
    bitline_um = HALF_ROWS * PITCH_COLUMN_UM
    word_line_um = COLUMNS * PITCH_ROW_UM
    # a WWL runs down its four columns and along the array's foot between them, half of it a half
    write_word_line_um = ((COLUMNS // WORDS) * ROWS * PITCH_COLUMN_UM
                          + (COLUMNS - WORDS) * PITCH_ROW_UM) / HALVES

    lines = ["* Bit-cell array, half of the rows, typed out by scripts/array.py", ""]
    lines += ["* Built as two halves of 8 rows (86 ports each). Inside another subcircuit, ngspice leaves",
              "* an instance's 100th and later nodes unconnected when their name is also a parameter's,",
              "* and a 16-row array would have had vdd as its 101st port."]
    lines += wrapped(".subckt array_half", ports())

    lines += ["", "* cells, bit b of word w in column 4b + w"]
    for row in range(HALF_ROWS):
        for column in range(COLUMNS):
            word = column % WORDS
            lines.append(
                f"xr{row}c{column} wbl{column} wblb{column} rbl{column} rblb{column} "
                f"wl{row} wwl{word} rwl{row} vdd vss bitcell"
            )

    lines += ["", f"* bitline wires, {bitline_um:g} um each"]
    for prefix in ("wbl", "wblb", "rbl", "rblb"):
        lines += [capacitor(f"w_{prefix}{column}", f"{prefix}{column}", bitline_um) for column in range(COLUMNS)]

    lines += ["", f"* word line wires, {word_line_um:g} um each"]
    for prefix in ("wl", "rwl"):
        lines += [capacitor(f"w_{prefix}{row}", f"{prefix}{row}", word_line_um) for row in range(HALF_ROWS)]

    lines += ["", f"* write word line wires, {write_word_line_um:g} um each"]
    lines += [capacitor(f"w_wwl{word}", f"wwl{word}", write_word_line_um) for word in range(WORDS)]

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=NETLIST)
    options = parser.parse_args()
    text = netlist_text()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out} with {HALF_ROWS * COLUMNS} cells a half")


if __name__ == "__main__":
    sys.exit(main())
