#!/usr/bin/env python3
"""Trim drift between the supply and temperature extremes."""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

EXTREMES = {"cold": (1.62, -40), "hot": (1.98, 105)}
NOMINAL = (1.8, 27)

# conditions around the nominal point, one quantity at a time and then the four extremes
WINDOW = [(1.8, -40), (1.8, -7), (1.8, 60), (1.8, 105),
          (1.62, 27), (1.71, 27), (1.89, 27), (1.98, 27),
          (1.62, -40), (1.62, 105), (1.98, -40), (1.98, 105)]
SEEDS = (11, 12, 13, 14, 15)
CELLS = ["bitcell", "precharge", "column_mux", "write_driver", "sense_amp"]
LIMIT_MV = 6.0
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def header_text(pdk, seed, vdd, temp):
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* tt with mismatch, seed {seed}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise SystemExit(f"trim_drift: model file {path} is missing")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", ""]
    return "\n".join(lines)


def cells_text(pdk):
    parts = [(ROOT / "circuits" / f"{name}.spice").read_text() for name in CELLS]
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    match = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", library.read_text())
    if match is None:
        raise SystemExit(f"trim_drift: no sky130_fd_sc_hd__buf_2 in {library}")
    parts.append(match.group(0) + "\n")
    return "\n".join(parts)


def runner(folder, pdk, seed, condition):
    vdd, temp = EXTREMES[condition] if isinstance(condition, str) else condition
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(pdk, seed, vdd, temp))
    netlist.write_text(cells_text(pdk))
    return trim.Runner(folder, header, netlist, vdd)


def frozen_offset(folder, pdk, seed, sign, magnitude, condition):
    measure = runner(folder, pdk, seed, condition)
    search = trim.Search("drift", sign, magnitude, 1, -trim.AFTER_SPAN_MV, trim.AFTER_SPAN_MV,
                         trim.AFTER_RESOLUTION_MV)
    measure.bisect([search], "drift")
    return search.threshold


def extremes(out, pdk, seeds):
    worst = 0.0
    rows = []
    for seed in seeds:
        for calibrated, measured in (("cold", "hot"), ("hot", "cold")):
            base = out / f"seed{seed}_{calibrated}_to_{measured}"

            # calibrate at one extreme
            print(f"seed {seed}: calibrating at {calibrated}", flush=True)
            (sign, magnitude), _ = runner(base / "calibrate", pdk, seed, calibrated).calibrate()

            # measure with that code frozen at the other
            print(f"seed {seed}: code {sign}/{magnitude}, measuring at {measured}", flush=True)
            offset = frozen_offset(base / "measure", pdk, seed, sign, magnitude, measured)
            rows.append((seed, calibrated, measured, sign, magnitude, offset))
            worst = max(worst, trim.residue(offset))

    print("| Seed | Calibrated | Measured | Sign | Magnitude | Offset (mV) |")
    print("|---|---|---|---|---|---|")
    for seed, calibrated, measured, sign, magnitude, offset in rows:
        print(f"| {seed} | {calibrated} | {measured} | {sign} | {magnitude} | {offset:.2f} |")
    print(f"worst_drift_residue_mv = {worst:.2f}")
    if worst > LIMIT_MV:
        print(f"over the 6 mV limit by {worst - LIMIT_MV:.2f} mV")


def window_task(task):
    out, pdk, seed, sign, magnitude, condition = task
    vdd, temp = condition
    folder = out / f"seed{seed}_{vdd:.2f}v_{temp}c"
    offset = frozen_offset(folder, pdk, seed, sign, magnitude, condition)
    print(f"seed {seed}: {vdd:.2f} V {temp} C offset {offset:+.2f} mV", flush=True)
    return seed, condition, offset


def window(out, pdk, seeds, jobs, reference):
    codes = {}
    for seed in seeds:
        # calibrate at the reference point
        print(f"seed {seed}: calibrating at {reference[0]} V {reference[1]} C", flush=True)
        (sign, magnitude), _ = runner(out / f"seed{seed}_calibrate", pdk, seed, reference).calibrate()
        codes[seed] = (sign, magnitude)
        print(f"seed {seed}: code {sign}/{magnitude}", flush=True)

    # measure every condition with the code frozen
    tasks = [(out, pdk, seed, *codes[seed], condition) for seed in seeds for condition in [NOMINAL, *WINDOW]]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(window_task, tasks))

    print(f"| Supply (V) | Temperature (C) | {' | '.join(f'Seed {seed} (mV)' for seed in seeds)} | Worst (mV) |")
    print("|---|---|" + "---|" * len(seeds) + "---|")
    outside = []
    for condition in [NOMINAL, *WINDOW]:
        offsets = [offset for seed in seeds for seed_, condition_, offset in results
                   if seed_ == seed and condition_ == condition]
        worst = max(trim.residue(offset) for offset in offsets)
        if worst > LIMIT_MV:
            outside.append(condition)
        print(f"| {condition[0]:.2f} | {condition[1]} | {' | '.join(f'{offset:+.2f}' for offset in offsets)} "
              f"| {worst:.2f} |")
    if outside:
        print("over 6 mV at: " + ", ".join(f"{vdd:.2f} V {temp} C" for vdd, temp in outside))
    else:
        print("every condition within 6 mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_drift"))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--window", action="store_true",
                        help="calibrate at one point and measure around the nominal one, in place of the extremes")
    parser.add_argument("--at", type=float, nargs=2, default=list(NOMINAL), metavar=("VDD", "TEMP"),
                        help="calibration point of the window (default %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    arguments = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("trim_drift: PDK_ROOT is not set")
    if not trim.CONTROLLER.is_file():
        raise SystemExit(f"trim_drift: {trim.CONTROLLER} is missing, run make cosim")

    out = Path(arguments.out).resolve()
    if arguments.window:
        vdd, temp = arguments.at
        reference = (vdd, int(temp) if float(temp).is_integer() else temp)
        folder = "window" if reference == NOMINAL else f"window_{vdd:.2f}v_{reference[1]}c"
        window(out / folder, pdk, arguments.seeds, max(1, arguments.jobs), reference)
    else:
        extremes(out, pdk, arguments.seeds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except trim.BenchError as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        sys.exit(1)
