#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import macro_bench  # noqa: E402
import snm  # noqa: E402
import trim  # noqa: E402
from spice_run import read_vectors  # noqa: E402

# Point matplotlib at a scratch folder when HOME is read-only, or it fails while caching fonts.
if "MPLCONFIGDIR" not in os.environ and not os.access(os.environ.get("HOME", "/"), os.W_OK):
    os.environ["MPLCONFIGDIR"] = tempfile.mkdtemp(prefix="matplotlib-")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "kabru_bank" / "spec"
FIGURES = ROOT / "doc" / "figures"
SIZE_LIMIT_BYTES = 60_000
DPI = 100

# read cycle window
BIT = 0
SHOWN_CYCLES = 4
LEAD_NS = 2.0
LEAST_WINDOW_POINTS = 20

TRIM_LINE = re.compile(r"threshold at trim ([+-]\d+): (-?\d+\.\d+) mV")
CODE_LINE = re.compile(r"controller code: sign ([01]), magnitude (\d+), first decision ([01])")
SEED_LINE = re.compile(r"mismatch seed (\d+) from TRIM_MISMATCH_SEED")
TRIAL_LINE = re.compile(r"trial drop (\S+) V flipped (\S+)")

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
WRITE_MARGIN_LIMIT_MV = 500
ACCESS_LIMIT_NS = 6.0

# Read access of the first cut, every block on the schematic: the README's results table,
# bash .ci/run on a clean clone, 2026-12-25.
SCHEMATIC_ACCESS_NS = {"tt": 2.18, "ss_cold": 3.34, "ff_hot": 1.72, "sf_cold": 2.75, "fs_hot": 1.98}
MODEL_ACCESS_LINE = re.compile(r"model_access_ns = (\S+)")


class PlotError(RuntimeError):
    pass


def existing(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    print(f"reading {path}")
    return path


def save(figure, path):
    """Write through a scratch file so that a failed plot never replaces a good one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    figure.savefig(scratch, dpi=DPI, format="png")
    plt.close(figure)
    size = scratch.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        scratch.unlink()
        raise PlotError(f"{path.name} came out at {size} bytes, over {SIZE_LIMIT_BYTES}")
    scratch.replace(path)
    print(f"wrote {path} ({size / 1000:.1f} kB)")


def netlist_kind(run_root):
    """Netlist kind of a run, from the netlists folder beside its spec folder.

    Schematic netlists end in .schematic.spice; the only other one recognised is the
    extracted sense column.
    """
    folder = run_root.parent / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise PlotError(f"{folder} holds no netlists, so the netlist kind is unknown")
    others = [name for name in names if not name.endswith(".schematic.spice")]
    if not others:
        return "schematic"
    if others == ["sense_column.spice"]:
        return "extracted sense column"
    raise PlotError(f"{folder}: {', '.join(others)} are not schematic netlists")


# Read cycle

def shown_cycles():
    alternate = [cycle for cycle in macro_bench.cycles() if cycle["phase"] == "alternate"]
    if len(alternate) < SHOWN_CYCLES:
        raise PlotError(f"the macro pattern has only {len(alternate)} alternating cycles")
    return alternate[:SHOWN_CYCLES]


def plot_read_cycle(raw_path, title, png_path):
    names = {"clk": "clk", "sae": "xcore.sae", "sa_in": f"xcore.xsense{BIT}.sa_in",
             "sa_inb": f"xcore.xsense{BIT}.sa_inb", "dout": f"dout{BIT}"}
    vectors = read_vectors(raw_path, names.values(), PlotError)

    # cut the window
    cycles = shown_cycles()
    start = cycles[0]["edge_ns"] - LEAD_NS
    stop = cycles[-1]["edge_ns"] + macro_bench.PERIOD_NS
    time = vectors["time"] * 1e9
    if time[0] > start or time[-1] < stop:
        raise PlotError(f"{raw_path}: run covers {time[0]:.1f} to {time[-1]:.1f} ns, "
                        f"not {start:.1f} to {stop:.1f} ns")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < LEAST_WINDOW_POINTS:
        raise PlotError(f"{raw_path}: only {np.count_nonzero(window)} points from {start:.1f} to {stop:.1f} ns")
    traces = {key: vectors[node][window] for key, node in names.items()}
    for key, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{raw_path}: {names[key]} is not finite in the window")
    time = time[window]

    # draw three panels on one time axis
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8))
    axes[0].plot(time, traces["clk"], color="black", linewidth=1, label="clk")
    axes[0].plot(time, traces["sae"], color="tab:orange", linewidth=1, label="sae")
    axes[1].plot(time, traces["sa_in"], color="tab:blue", linewidth=1, label=f"sa_in (bit {BIT})")
    axes[1].plot(time, traces["sa_inb"], color="tab:red", linewidth=1, label=f"sa_inb (bit {BIT})")
    axes[2].plot(time, traces["dout"], color="tab:green", linewidth=1, label=f"dout{BIT}")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=7, framealpha=0.9)
        for cycle in cycles:
            axis.axvline(cycle["edge_ns"], color="grey", linewidth=0.5, linestyle=":")
    top = max(np.max(traces["clk"]), np.max(traces["sae"]))
    for cycle in cycles:
        operation = "write" if cycle["we"] else "read"
        axes[0].text(cycle["edge_ns"] + 0.3, 1.08 * top, f"{operation} {cycle['addr']}", fontsize=7)
    axes[0].set_ylim(top=1.3 * top)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, png_path)


# Butterfly

def smaller_square(sweep, qb_of_q, q_of_qb):
    """Lower-left corner (q, qb) and side of the largest square in the smaller lobe, in volts."""
    curve_a = snm.rotated(sweep, qb_of_q)
    curve_b = snm.rotated(q_of_qb, sweep)
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[0][-1], curve_b[0][-1])
    if high <= low:
        raise PlotError("the two transfer curves do not overlap")
    grid = np.unique(np.concatenate([curve_a[0], curve_b[0]]))
    grid = grid[(grid >= low) & (grid <= high)]
    upper = np.interp(grid, *curve_a)
    lower = np.interp(grid, *curve_b)
    gap = upper - lower
    sign = np.where(gap > snm.TOUCH_V, 1, np.where(gap < -snm.TOUCH_V, -1, 0))

    # find the widest gap in each closed lobe
    best = {}
    for first, last in snm.closed_runs(sign):
        index = first + int(np.argmax(np.abs(gap[first:last])))
        lobe = sign[first]
        if lobe not in best or abs(gap[index]) > abs(gap[best[lobe]]):
            best[lobe] = index
    if len(best) < 2:
        raise PlotError("the butterfly has fewer than two closed lobes")
    index = min(best.values(), key=lambda position: abs(gap[position]))
    side = abs(gap[index]) / np.sqrt(2)

    # the lobe's diagonal runs along v at one u, and its ends are opposite corners
    ends = [((grid[index] + v) / np.sqrt(2), (v - grid[index]) / np.sqrt(2)) for v in (lower[index], upper[index])]
    corner = (min(end[0] for end in ends), min(end[1] for end in ends))

    expected = min(snm.lobe_squares(sweep, qb_of_q, q_of_qb))
    if abs(expected - side) > 1e-9:
        raise PlotError(f"square of {1000 * side:.2f} mV disagrees with the snm reader's {1000 * expected:.2f} mV")
    return corner, side


def plot_butterfly(path, title, png_path):
    try:
        sweep, qb_of_q, q_of_qb = snm.read_butterfly(path)
    except ValueError as error:
        raise PlotError(str(error)) from error
    try:
        corner, side = smaller_square(sweep, qb_of_q, q_of_qb)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    print(f"smaller lobe square {1000 * side:.1f} mV at q = {corner[0]:.3f} V, qb = {corner[1]:.3f} V")

    figure, axis = plt.subplots(figsize=(4.8, 4.8))
    axis.plot(sweep, qb_of_q, color="tab:blue", linewidth=1.2, label="qb against forced q")
    axis.plot(q_of_qb, sweep, color="tab:red", linewidth=1.2, label="q against forced qb")
    axis.add_patch(Rectangle(corner, side, side, fill=False, edgecolor="black", linewidth=1,
                             label=f"read SNM {1000 * side:.0f} mV"))
    limit = 1.02 * sweep[-1]
    axis.set_xlim(0, limit)
    axis.set_ylim(0, limit)
    axis.set_aspect("equal")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, png_path)


# Trim thresholds

def read_trim_log(path):
    """Thresholds (mV) by signed trim code, and the controller's code, from the bench's own report."""
    thresholds = {}
    codes = []
    seeds = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if line.startswith("threshold at trim"):
            match = TRIM_LINE.fullmatch(line)
            if not match:
                raise PlotError(f"{path}:{number}: unreadable threshold line {line!r}")
            position = int(match.group(1))
            if position in thresholds:
                raise PlotError(f"{path}:{number}: trim {position:+d} appears twice")
            thresholds[position] = float(match.group(2))
        elif line.startswith("controller code"):
            match = CODE_LINE.fullmatch(line)
            if not match:
                raise PlotError(f"{path}:{number}: unreadable controller line {line!r}")
            codes.append(trim.signed_code(int(match.group(1)), int(match.group(2))))
        elif SEED_LINE.fullmatch(line):
            seeds.append(int(SEED_LINE.fullmatch(line).group(1)))
    expected = list(range(-trim.MAGNITUDE_MAX, trim.MAGNITUDE_MAX + 1))
    if sorted(thresholds) != expected:
        raise PlotError(f"{path}: thresholds for trim {sorted(thresholds)}, not {expected[0]} to {expected[-1]}")
    if len(codes) != 1:
        raise PlotError(f"{path}: {len(codes)} controller code lines, one expected")
    if len(seeds) > 1:
        raise PlotError(f"{path}: {len(seeds)} mismatch seed lines")
    return thresholds, codes[0], seeds[0] if seeds else None


def mismatch_label(header_path, seed):
    if seed is not None:
        return f"mismatch seed {seed}"
    text = header_path.read_text()
    switch = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", text)
    if len(switch) != 1:
        raise PlotError(f"{header_path}: no single MC_MM_SWITCH")
    if switch[0] == "0":
        return "no mismatch"
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)", text)
    if len(seeds) != 1:
        raise PlotError(f"{header_path}: mismatch on, but no single seed")
    return f"mismatch seed {seeds[0]}"


def plot_trim(log_path, header_path, title, png_path):
    thresholds, chosen, seed = read_trim_log(log_path)
    label = mismatch_label(existing(header_path), seed)
    codes = np.array(sorted(thresholds))
    values = np.array([thresholds[code] for code in codes])
    average = (values[-1] - values[0]) / (codes[-1] - codes[0])
    print(f"{len(codes)} thresholds, {values[0]:.2f} to {values[-1]:.2f} mV, controller code {chosen:+d}")

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.plot(codes, values, color="tab:blue", marker="o", markersize=4, linewidth=1,
              label=f"threshold, {average:.2f} mV a code on average")
    axis.plot([chosen], [thresholds[chosen]], linestyle="none", marker="s", markersize=9,
              markerfacecolor="none", markeredgecolor="tab:red", label=f"controller's code {chosen:+d}")
    axis.set_xticks(codes)
    axis.set_xlabel("signed trim code")
    axis.set_ylabel("input-referred threshold, rbl - rblb (mV)")
    axis.grid(linewidth=0.3)
    axis.legend(loc="upper left", fontsize=7)
    axis.set_title(f"{title}, {label}", fontsize=9)
    figure.tight_layout()
    save(figure, png_path)


# Write margin

def read_trials(path):
    """(drop in V, flipped) of every bisection trial in a write-margin run log."""
    trials = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("trial drop"):
            continue
        match = TRIAL_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: unreadable trial line {line!r}")
        try:
            drop, flipped = float(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if flipped not in (0.0, 1.0):
            raise PlotError(f"{path}:{number}: flipped is {flipped}, not 0 or 1")
        trials.append((drop, bool(flipped)))
    if not trials:
        raise PlotError(f"{path}: no bisection trials")
    return trials


def plot_write_margin(run, png_path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for row, corner in enumerate(CORNERS):
        trials = read_trials(existing(run / "write_margin" / corner / "run.log"))
        flipped = [1000 * drop for drop, done in trials if done]
        held = [1000 * drop for drop, done in trials if not done]
        if not flipped:
            raise PlotError(f"{corner}: the cell never flipped")
        margin = max(flipped)
        print(f"{corner}: {len(trials)} trials, largest drop that still wrote {margin:.0f} mV")
        axis.plot(flipped, [row] * len(flipped), linestyle="none", marker="o", color="tab:blue",
                  label="written" if row == 0 else None)
        axis.plot(held, [row] * len(held), linestyle="none", marker="x", color="tab:red",
                  label="not written" if row == 0 else None)
        axis.annotate(f"{margin:.0f} mV", (margin, row), textcoords="offset points", xytext=(4, 5), fontsize=7)
    axis.axvline(WRITE_MARGIN_LIMIT_MV, color="black", linewidth=0.8, linestyle="--",
                 label=f"limit {WRITE_MARGIN_LIMIT_MV} mV")
    axis.set_yticks(range(len(CORNERS)))
    axis.set_yticklabels(CORNERS)
    axis.set_xlabel("WL and WWL below the supply (mV)")
    axis.grid(linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    axis.set_title("Write margin of the bit cell, bisection trials, schematic", fontsize=9)
    figure.tight_layout()
    save(figure, png_path)


# Access time over corners

def read_access(values_path):
    """Read access time (ns) by corner from a run's values.csv."""
    access = {}
    lines = values_path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise PlotError(f"{values_path}: no header row")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if fields[0] != "read_access_time":
            continue
        if len(fields) < 3:
            raise PlotError(f"{values_path}:{number}: short line {line!r}")
        corner = fields[1].split()[0]
        try:
            access[corner] = float(fields[2])
        except ValueError as error:
            raise PlotError(f"{values_path}:{number}: {error}") from error
    missing = [corner for corner in CORNERS if corner not in access]
    if missing:
        raise PlotError(f"{values_path}: no read access time at {', '.join(missing)}")
    return access


def read_model_access(path):
    found = [MODEL_ACCESS_LINE.fullmatch(line.strip()) for line in path.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} model_access_ns lines, one expected")
    try:
        return float(found[0].group(1))
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error


def plot_access(run, png_path):
    extracted = read_access(existing(run / "values.csv"))
    model = {corner: read_model_access(existing(run / "model" / corner / "command.log")) for corner in CORNERS}
    positions = np.arange(len(CORNERS))
    width = 0.26
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    series = [("schematic", SCHEMATIC_ACCESS_NS, "tab:grey"), ("extracted sense column", extracted, "tab:blue"),
              ("model", model, "tab:orange")]
    for index, (label, values, color) in enumerate(series):
        heights = [values[corner] for corner in CORNERS]
        print(f"{label}: " + ", ".join(f"{corner} {value:.2f} ns" for corner, value in zip(CORNERS, heights)))
        axis.bar(positions + (index - 1) * width, heights, width, color=color, label=label)
    axis.axhline(ACCESS_LIMIT_NS, color="black", linewidth=0.8, linestyle="--", label=f"limit {ACCESS_LIMIT_NS:g} ns")
    axis.set_xticks(positions)
    axis.set_xticklabels(CORNERS)
    axis.set_ylabel("read access, clock to dout (ns)")
    axis.set_ylim(0, ACCESS_LIMIT_NS * 1.15)
    axis.legend(loc="upper right", fontsize=7, ncol=2)
    axis.set_title("Read access time over corners", fontsize=9)
    figure.tight_layout()
    save(figure, png_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help="spec folder of a signoff run (default %(default)s)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=FIGURES, help="folder for the PNG files")
    options = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    run, corner = options.run, options.corner
    if not run.is_dir():
        print(f"plots: run folder {run} is missing", file=sys.stderr)
        return 1
    print(f"plotting the {corner} corner of {run}")

    # plot each figure, keep going after a failure
    jobs = [
        ("read cycle", lambda: plot_read_cycle(
            existing(run / "macro" / corner / "macro.raw"),
            f"Read and write cycles at {corner}, {netlist_kind(run)} netlist",
            options.out / f"read_cycle_{corner}.png")),
        ("butterfly", lambda: plot_butterfly(
            existing(run / "snm" / corner / snm.FILE_NAME),
            f"Read butterfly of the bit cell at {corner}",
            options.out / f"butterfly_{corner}.png")),
        ("trim", lambda: plot_trim(
            existing(run / "trim" / corner / "command.log"), run / "trim" / corner / "header.spice",
            f"Sense-amplifier threshold against trim at {corner}",
            options.out / f"trim_{corner}.png")),
        ("write margin", lambda: plot_write_margin(run, options.out / "write_margin.png")),
        ("access time", lambda: plot_access(run, options.out / "access_corners.png")),
    ]
    failures = 0
    for name, job in jobs:
        try:
            job()
        except (PlotError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"plots: {failures} of {len(jobs)} figures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
