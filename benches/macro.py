#!/usr/bin/env python3
"""Macro bench figures: bit errors, early changes, access time, supply current."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import macro_bench  # noqa: E402
from rawfile import crossing, read_raw, sample  # noqa: E402

NS = 1e-9
SAMPLE_BEFORE_EDGE_NS = 0.5
UNDEFINED_BAND = (0.25, 0.75)


class BenchError(RuntimeError):
    pass


def logic_level(value, vdd):
    if value > UNDEFINED_BAND[1] * vdd:
        return 1
    if value < UNDEFINED_BAND[0] * vdd:
        return 0
    return None


def read_cells(log_text, rows, columns):
    """Storage-node voltages that the deck's measures printed, cell[row][column]."""
    found = {}
    for match in re.finditer(r"^\s*cell_r(\d+)c(\d+)\s*=\s*(\S+)", log_text, re.MULTILINE):
        found[(int(match.group(1)), int(match.group(2)))] = float(match.group(3))
    missing = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in found]
    if missing:
        raise BenchError(f"{len(missing)} cell measures missing, first {missing[0]}")
    return [[found[(row, column)] for column in range(columns)] for row in range(rows)]


def early_changes(cells, preset, vdd):
    changed = 0
    for row, values in enumerate(cells):
        for column, value in enumerate(values):
            if logic_level(value, vdd) != preset[row][column]:
                changed += 1
    return changed


def calibration_done_ns(vectors, vdd, first_judged_edge_ns):
    time = vectors["time"]
    moment = crossing(time, vectors["access_en"], vdd / 2, 0.0, time[-1], rising=True)
    if moment is None or moment > (first_judged_edge_ns - macro_bench.PERIOD_NS) * NS:
        raise BenchError("calibration was not done a cycle before the first judged access")
    return moment / NS


def read_results(vectors, sequence, vdd):
    """Bit errors, access times and sense differentials over the judged reads."""
    time = vectors["time"]
    errors = 0
    access = []
    differential = []
    for cycle in sequence:
        if cycle["expect"] is None:
            continue
        edge = cycle["edge_ns"] * NS
        end = edge + (macro_bench.PERIOD_NS - SAMPLE_BEFORE_EDGE_NS) * NS
        clock = crossing(time, vectors["clk"], vdd / 2, edge - 1 * NS, edge + 1 * NS, rising=True)
        if clock is None:
            raise BenchError(f"no clock edge near {cycle['edge_ns']} ns")
        strobe = crossing(time, vectors["xcore.sae"], vdd / 2, clock, end, rising=True)
        for bit in range(macro_bench.BITS):
            dout = vectors[f"dout{bit}"]
            before = logic_level(sample(time, dout, clock), vdd)
            after = logic_level(sample(time, dout, end), vdd)
            expected = cycle["expect"][bit]
            if after != expected:
                errors += 1
            if before is not None and before != expected:
                moment = crossing(time, dout, vdd / 2, clock, end, rising=expected == 1)
                access.append(macro_bench.PERIOD_NS if moment is None else (moment - clock) / NS)
            if strobe is None:
                differential.append(float("-inf"))
            else:
                sense = (sample(time, vectors[f"xcore.xsense{bit}.sa_in"], strobe)
                         - sample(time, vectors[f"xcore.xsense{bit}.sa_inb"], strobe))
                differential.append(sense * 1e3 if expected == 1 else -sense * 1e3)
    return errors, access, differential


def supply_ma(vectors, sequence):
    alternate = [cycle for cycle in sequence if cycle["phase"] == "alternate"]
    if not alternate:
        raise BenchError("no alternating reads and writes in the sequence")
    start = alternate[0]["edge_ns"] * NS
    stop = (alternate[-1]["edge_ns"] + macro_bench.PERIOD_NS) * NS
    time = vectors["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise BenchError("too few points in the supply window")
    current = -vectors["i(vsupply)"][window]
    return float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]) * 1e3)


def figures(vectors, log_text, vdd):
    sequence = macro_bench.cycles()
    judged = [cycle for cycle in sequence if cycle["expect"] is not None or cycle["phase"] == "fill"]
    done = calibration_done_ns(vectors, vdd, judged[0]["edge_ns"])
    print(f"calibration done at {done:.1f} ns")
    cells = read_cells(log_text, macro_bench.ROWS, macro_bench.ROWS)
    changed = early_changes(cells, macro_bench.preset(), vdd)
    errors, access, differential = read_results(vectors, sequence, vdd)
    reads = sum(1 for cycle in sequence if cycle["expect"] is not None)
    print(f"{reads} reads judged, {len(access)} output transitions timed")
    if not access:
        raise BenchError("no read changed an output, so no access time was measured")
    current = supply_ma(vectors, sequence)
    return dict(bit_errors=errors, early_changes=changed, access_ns=max(access),
                supply_ma=current, sae_differential_mv=min(differential))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        vectors = read_raw(folder / "macro.raw")
        log_text = (folder / "run.log").read_text()
        results = figures(vectors, log_text, vdd)
    except (OSError, ValueError, KeyError, BenchError) as error:
        print(f"macro post failed: {error!r}", file=sys.stderr)
        return 1
    print(f"bit_errors = {results['bit_errors']}")
    print(f"early_changes = {results['early_changes']}")
    print(f"access_ns = {results['access_ns']:.4f}")
    print(f"supply_ma = {results['supply_ma']:.5f}")
    print(f"sae_differential_mv = {results['sae_differential_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
