#!/usr/bin/env python3
# Offset shares of the sense amplifier's device groups
import argparse
import fnmatch
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from spice_run import prepare, run_deck  # noqa: E402

CIRCUITS = ["precharge", "column_mux", "write_driver", "sense_amp", "sense_column"]
AMPLIFIER = "sense_amp"
BUFFER = "sky130_fd_sc_hd__buf_2"

# The kit draws the threshold mismatch of these two devices over sqrt(l*w*mult), and uses mult
# nowhere else, so a huge mult removes a device's own mismatch and keeps its place in the draw
# order. Other kit devices are refused because the rule was not checked for them.
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
QUIET_MULT = "1e8"

# Each group names its subcircuit, because write_driver has its own xinp and xinn. The read
# mux group is the selected column's pair (column 0). While SAE is high the isolation pfets
# keep the input pair's kickback out of it.
GROUPS = {
    "input_pair": (AMPLIFIER, ["xinp", "xinn"]),
    "nfet_latch": (AMPLIFIER, ["xlnp", "xlnn"]),
    "pfet_latch": (AMPLIFIER, ["xlpp", "xlpn"]),
    "trim_units": (AMPLIFIER, ["xup*", "xun*", "xfix*"]),
    "read_mux": ("column_mux", ["xrp0", "xrn0"]),
    "resets": (AMPLIFIER, ["xrip", "xrin", "xrop", "xron"]),
}
ALL_GROUPS = [*GROUPS, "rest", "all"]

# Lumped wiring to ground (fF) of the compact column. The integrating nodes keep the drawn
# column's total, with fixed load in place of wiring.
WIRING_FF = {"intp": 38.0, "intn": 38.0, "outp": 10.0, "outn": 10.0, "sa_in": 10.0, "sa_inb": 10.0}

DIFFUSION_UM = 0.29
SEEDS = list(range(1, 31))
SPAN_MV = 24.0
ENDS_SPAN_MV = 1.5 * trim.BEFORE_SPAN_MV
MAGNITUDE = trim.MAGNITUDE_MAX
DEFAULT_JOBS = 4

# draw check deck
CHECK_SEED = 1
CHECK_MATCH_V = 1e-6
CHECK_QUIET_V = 1e-5


class StudyError(trim.BenchError):
    pass


# Netlist rewriting

def load_circuits(folder=ROOT / "circuits"):
    circuits = {}
    for name in CIRCUITS:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        circuits[name] = path.read_text()
    return circuits


def kit_device(line):
    """(instance, model) of a kit transistor line, None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    models = [word for word in words if word.lower().startswith("sky130_fd_pr__")]
    if not models:
        return None
    if len(models) != 1 or models[0].lower() not in KIT_DEVICES:
        raise StudyError(f"device {words[0]} is not one of {', '.join(KIT_DEVICES)}")
    return words[0].lower(), models[0].lower()


def named_in(group, subcircuit, instance):
    owner, patterns = GROUPS[group]
    return subcircuit == owner and any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns)


def in_group(group, subcircuit, instance):
    if group == "all":
        return True
    if group == "rest":
        return not any(named_in(name, subcircuit, instance) for name in GROUPS)
    if group not in GROUPS:
        raise StudyError(f"unknown group {group}")
    return named_in(group, subcircuit, instance)


def edit_devices(text, edit):
    """Apply edit(subcircuit, instance, line) to every kit device line of a netlist."""
    lines = text.splitlines()
    subcircuit = None
    result = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise StudyError(f"line {index + 1}: .subckt without a name")
            subcircuit = words[1].lower()
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        device = kit_device(line)
        if device is None:
            result.append(line)
            continue
        if subcircuit is None:
            raise StudyError(f"line {index + 1}: device {device[0]} outside a subcircuit")
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if following.lstrip().startswith("+"):
            raise StudyError(f"line {index + 1}: device {device[0]} continues on the next line")
        result.append(edit(subcircuit, device[0], line))
    return "\n".join(result) + ("\n" if text.endswith("\n") else "")


def quiet_outside(circuits, group):
    """Give every device outside the group mult=1e8. Returns the texts and the devices kept."""
    if group not in ALL_GROUPS:
        raise StudyError(f"unknown group {group}")
    kept = []

    def edit(subcircuit, instance, line):
        if re.search(r"(?i)\bmult\s*=", line):
            raise StudyError(f"{subcircuit}.{instance} already sets mult")
        if in_group(group, subcircuit, instance):
            kept.append((subcircuit, instance))
            return line
        return f"{line.rstrip()} mult={QUIET_MULT}"

    texts = {name: edit_devices(text, edit) for name, text in circuits.items()}
    if not kept:
        raise StudyError(f"group {group} matches no device")
    return texts, kept


def resize_input_pair(circuits, width, length):
    """Input pair at a new width and length, with its diffusion at 0.29 um a um of width."""
    if not (width > 0 and length > 0):
        raise StudyError(f"input pair {width} by {length} um is not a size")
    values = {"w": width, "l": length, "ad": DIFFUSION_UM * width, "as": DIFFUSION_UM * width,
              "pd": 2 * (width + DIFFUSION_UM), "ps": 2 * (width + DIFFUSION_UM)}
    resized = []

    def edit(subcircuit, instance, line):
        if not named_in("input_pair", subcircuit, instance):
            return line
        for name, value in values.items():
            line, count = re.subn(rf"(?i)(\s{name}\s*=\s*)[^\s]+", rf"\g<1>{value:.6g}", line)
            if count != 1:
                raise StudyError(f"{instance}: no single {name}= to set")
        resized.append(instance)
        return line

    text = edit_devices(circuits[AMPLIFIER], edit)
    if sorted(resized) != sorted(GROUPS["input_pair"][1]):
        raise StudyError(f"input pair found as {resized}")
    return {**circuits, AMPLIFIER: text}


def add_wiring(circuits, wiring):
    """Lumped capacitors from amplifier nodes to vss, in fF."""
    text = circuits[AMPLIFIER]
    nets = set()
    for line in text.splitlines():
        words = line.lower().split()
        if words and (words[0] == ".subckt" or kit_device(line) is not None):
            nets.update(words[1:5] if words[0] != ".subckt" else words[2:])
    lines = []
    for node, femtofarads in wiring.items():
        if node.lower() not in nets:
            raise StudyError(f"no node {node} in {AMPLIFIER}")
        if not (np.isfinite(femtofarads) and femtofarads >= 0):
            raise StudyError(f"wiring on {node} of {femtofarads} fF")
        if femtofarads > 0:
            lines.append(f"cwire_{node} {node} vss {femtofarads:g}f")
    if not lines:
        return circuits
    parts = re.split(r"(?im)^(?=\.ends\b)", text)
    if len(parts) != 2:
        raise StudyError(f"{AMPLIFIER}: no single .ends")
    wired = parts[0] + "* lumped wiring of the study\n" + "\n".join(lines) + "\n" + parts[1]
    return {**circuits, AMPLIFIER: wired}


def buffer_text(pdk):
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise StudyError(f"{library} is missing")
    match = re.search(rf"(?ms)^\.subckt {BUFFER} .*?^\.ends", library.read_text())
    if match is None:
        raise StudyError(f"no {BUFFER} in {library}")
    return match.group(0) + "\n"


def study_netlist(circuits, group, wiring, input_pair, buffer):
    if input_pair is not None:
        circuits = resize_input_pair(circuits, *input_pair)
    circuits = add_wiring(circuits, wiring)
    texts, kept = quiet_outside(circuits, group)
    pair = "present input pair" if input_pair is None else f"input pair w={input_pair[0]:g} l={input_pair[1]:g}"
    title = f"* Sense column study copy, mismatch on {group}, {pair}, written by scripts/offset_shares.py"
    return "\n".join([title, *(texts[name] for name in CIRCUITS), buffer]), kept


# Inputs

def parse_wiring(items):
    wiring = dict(WIRING_FF)
    for item in items or []:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([^\s]+)\s*", item)
        if match is None:
            raise StudyError(f"wiring {item!r} is not NODE=FF")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise StudyError(f"wiring {item!r} has no number of fF") from error
        if not (np.isfinite(value) and value >= 0):
            raise StudyError(f"wiring {item!r} is not a capacitance")
        wiring[match.group(1).lower()] = value
    return wiring


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)(?:\s*-\s*(\d+))?\s*", part)
        if match is None:
            raise StudyError(f"seeds {text!r} are not a list like 1-30 or 3,7")
        first = int(match.group(1))
        last = int(match.group(2) or first)
        if last < first:
            raise StudyError(f"seeds {part!r} run backwards")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise StudyError(f"seeds {text!r} repeat")
    return seeds


def header_supply(header):
    path = Path(header)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    text = path.read_text()
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([^\s]+)\s*$", text)
    switches = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text)
    if len(supplies) != 1:
        raise StudyError(f"{path}: no single .param vdd")
    if switches != ["0"]:
        raise StudyError(f"{path}: mismatch is not off in the corner header")
    try:
        vdd = float(supplies[0])
    except ValueError as error:
        raise StudyError(f"{path}: vdd {supplies[0]!r} is not a number") from error
    if not 1.0 < vdd < 2.5:
        raise StudyError(f"{path}: vdd {vdd} V is not a supply")
    return vdd


# Figures

def statistics(values, spreads=None):
    """Mean, sigma (n - 1) and largest magnitude of signed thresholds.

    spreads holds half the unresolved band of a threshold taken from one, or zero, and moves
    that threshold to the far edge of its band for the largest magnitude.
    """
    values = np.asarray(values, dtype=float)
    spreads = np.zeros_like(values) if spreads is None else np.asarray(spreads, dtype=float)
    if values.size < 2:
        raise StudyError(f"{values.size} thresholds, at least 2 needed")
    if spreads.shape != values.shape:
        raise StudyError(f"{spreads.size} spreads for {values.size} thresholds")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(spreads))):
        raise StudyError("a threshold is not a number")
    if np.any(spreads < 0):
        raise StudyError("a negative spread")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.max(np.abs(values) + spreads))


def trim_reach(plus_mv, minus_mv):
    """Range (half the spread of the two full codes) and average step (the spread over 14)."""
    if not (np.isfinite(plus_mv) and np.isfinite(minus_mv)):
        raise StudyError("a full-code threshold is not a number")
    spread = plus_mv - minus_mv
    return abs(spread) / 2, abs(spread) / (2 * MAGNITUDE)


# Runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def threshold_task(folder, header, netlist, vdd, seed, span_mv):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    result = {"seed": seed, "threshold": None, "band": None, "error": None, "runs": 0}
    try:
        seeded = trim.mismatch_header(header, folder, seed)
        runner = trim.Runner(folder, seeded, netlist, vdd)
        search = trim.Search(f"seed{seed}", 0, 0, 0, -span_mv, span_mv)
        try:
            runner.bisect([search], "zero")
        finally:
            result["runs"] = runner.runs
        result["threshold"] = search.threshold
        result["band"] = search.band
    except trim.BenchError as error:
        result["error"] = str(error)
    result["cpu"] = cpu_seconds() - start
    return result


def nominal_task(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    result = {"error": None, "runs": 0}
    try:
        runner = trim.Runner(folder, header, netlist, vdd)
        ends = {sign: trim.Search(f"sign{sign}_magnitude{MAGNITUDE}", sign, MAGNITUDE, 0, -ENDS_SPAN_MV, ENDS_SPAN_MV)
                for sign in (1, 0)}
        try:
            runner.bisect(list(ends.values()), "ends")
        finally:
            result["runs"] = runner.runs
        for sign, search in ends.items():
            result[sign] = (search.threshold, search.band)
    except trim.BenchError as error:
        result["error"] = str(error)
    result["cpu"] = cpu_seconds() - start
    return result


def band_text(band):
    return f"{band[0]:+.2f} to {band[1]:+.2f}"


def spread(result):
    band = result["band"]
    return 0.0 if band is None else 0.5 * (band[1] - band[0])


def cell_text(result):
    if result["error"] is not None:
        return "failed"
    if result["band"] is not None:
        return f"{result['threshold']:+.2f} (unresolved {band_text(result['band'])})"
    return f"{result['threshold']:+.2f}"


def report(groups, seeds, results, nominal):
    failed = False

    # summarize the groups
    print("\n| Group | Seeds | Mean (mV) | Sigma (mV) | Worst (mV) | Unresolved | Widest band (mV) | Failed |")
    print("|---|---|---|---|---|---|---|---|")
    variances = {}
    for group in groups:
        rows = [results[(group, seed)] for seed in seeds]
        measured = [row for row in rows if row["error"] is None]
        banded = [row for row in measured if row["band"] is not None]
        errors = len(rows) - len(measured)
        if errors:
            failed = True
        try:
            mean, sigma, worst = statistics([row["threshold"] for row in measured], [spread(row) for row in measured])
            variances[group] = sigma ** 2
            figures = f"{mean:+.2f} | {sigma:.2f} | {worst:.2f}"
        except StudyError as error:
            failed = True
            figures = f"none ({error}) | | "
        widest = f"{max(2 * spread(row) for row in banded):.2f}" if banded else "none"
        print(f"| {group} | {len(measured)} of {len(rows)} | {figures} | {len(banded)} | {widest} | {errors} |")
    parts = [group for group in GROUPS if group in variances] + (["rest"] if "rest" in variances else [])
    if "all" in variances and len(parts) == len(GROUPS) + 1:
        print(f"\nroot sum of the five groups' variances {np.sqrt(sum(variances[group] for group in parts)):.2f} mV, "
              f"all devices {np.sqrt(variances['all']):.2f} mV")

    # list every seed
    print("\n| Seed | " + " | ".join(f"{group} (mV)" for group in groups) + " |")
    print("|---|" + "---|" * len(groups))
    for seed in seeds:
        print(f"| {seed} | " + " | ".join(cell_text(results[(group, seed)]) for group in groups) + " |")
    for group in groups:
        for seed in seeds:
            if results[(group, seed)]["error"] is not None:
                print(f"{group} seed {seed} failed: {results[(group, seed)]['error']}")

    # give the range and step on the nominal sample
    if nominal is not None:
        print()
        if nominal["error"] is not None:
            failed = True
            print(f"nominal trim ends failed: {nominal['error']}")
        else:
            for sign in (1, 0):
                threshold, band = nominal[sign]
                note = "" if band is None else f", unresolved {band_text(band)}"
                print(f"nominal threshold at sign {sign} magnitude {MAGNITUDE}, half step off: {threshold:+.2f} mV{note}")
            (plus, plus_band), (minus, minus_band) = nominal[1], nominal[0]
            reach, step = trim_reach(plus, minus)
            print(f"nominal range {reach:.2f} mV, average step {step:.3f} mV")
            if plus_band is not None or minus_band is not None:
                # bound both figures by the edges of the unresolved bands
                margin = sum(0.0 if band is None else 0.5 * (band[1] - band[0]) for band in (plus_band, minus_band))
                print(f"from the bands: range {reach - margin / 2:.2f} to {reach + margin / 2:.2f} mV, "
                      f"average step {step - margin / (2 * MAGNITUDE):.3f} to {step + margin / (2 * MAGNITUDE):.3f} mV")
    return failed


# Draw check

def check_deck(header, quiet):
    def mult(device):
        return f" mult={QUIET_MULT}" if quiet == device else ""

    lines = ["* Mismatch draw check", f".include {header}", "", ".subckt trio d g vdd",
             f"xna d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15{mult('na')}",
             f"xnb d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15{mult('nb')}",
             f"xpc d g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15{mult('pc')}",
             ".ends", "", "vsupply vdd 0 {vdd}", "vd d 0 {vdd/2}", "vg g 0 {vdd/2}",
             "x1 d g vdd trio", "x2 d g vdd trio", "", ".control", "set num_threads=1", "op"]
    for copy in ("x1", "x2"):
        for device, model in (("xna", "nfet"), ("xnb", "nfet"), ("xpc", "pfet")):
            lines.append(f"print @m.{copy}.{device}.msky130_fd_pr__{model}_01v8[vth]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_draws(header, folder):
    """Thresholds of six devices with one device type quieted at a time, on one seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    seeded = trim.mismatch_header(header, folder, CHECK_SEED)
    cases = {"off": (header, None), "plain": (seeded, None),
             "quiet_na": (seeded, "na"), "quiet_nb": (seeded, "nb"), "quiet_pc": (seeded, "pc")}
    thresholds = {}
    for name, (deck_header, quiet) in cases.items():
        log = run_deck(folder, name, check_deck(deck_header, quiet), StudyError)
        found = re.findall(r"(?m)^@m\.(x\d)\.x(\w+)\.m\S+\[vth\]\s*=\s*(\S+)", log)
        if len(found) != 6:
            raise StudyError(f"{name}: {len(found)} thresholds in the log, 6 expected")
        thresholds[name] = {f"{copy}.{device}": float(value) for copy, device, value in found}

    # compare each case with mismatch off
    devices = list(thresholds["off"])
    shifts = {name: {device: 1e3 * (thresholds[name][device] - thresholds["off"][device]) for device in devices}
              for name in cases if name != "off"}
    print(f"\nthreshold shift (mV) from mismatch, seed {CHECK_SEED}, against mismatch off")
    print("| Case | " + " | ".join(devices) + " |")
    print("|---|" + "---|" * len(devices))
    for name, row in shifts.items():
        print(f"| {name} | " + " | ".join(f"{row[device]:+.4f}" for device in devices) + " |")

    # check that quieted devices lose their shift and the others keep theirs
    problems = []
    for name, (_, quiet) in cases.items():
        if quiet is None:
            continue
        for device in devices:
            moved = abs(thresholds[name][device] - thresholds["off" if device.endswith(quiet) else "plain"][device])
            limit = CHECK_QUIET_V if device.endswith(quiet) else CHECK_MATCH_V
            if moved > limit:
                problems.append(f"{name}: {device} {1e3 * moved:.4f} mV away")
    if min(abs(value) for value in shifts["plain"].values()) < 1.0:
        problems.append("a plain draw moved its device by under 1 mV, too small to tell")
    for problem in problems:
        print(problem)
    print("draw check " + ("failed" if problems else "passed"))
    return not problems


# Main

def main():
    parser = argparse.ArgumentParser(description="Untrimmed offset of the sense amplifier with mismatch on one "
                                                 "device group at a time, over fixed mismatch seeds.")
    parser.add_argument("--header", required=True, help="corner header that a trim run leaves (header.spice)")
    parser.add_argument("--group", action="append", choices=ALL_GROUPS, default=[],
                        help="device group with mismatch on, repeatable")
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}", help="mismatch seeds (default %(default)s)")
    parser.add_argument("--wiring", action="append", metavar="NODE=FF",
                        help="lumped wiring to ground on an amplifier node, replacing its default "
                             + ", ".join(f"{node}={value:g}" for node, value in WIRING_FF.items()))
    parser.add_argument("--input-pair", type=float, nargs=2, metavar=("W", "L"),
                        help="input pair width and length (um) of the study copy")
    parser.add_argument("--no-nominal", action="store_true", help="skip the full-code thresholds on the nominal sample")
    parser.add_argument("--check-draws", action="store_true", help="run the mismatch draw check deck and stop")
    parser.add_argument("--span", type=float, default=SPAN_MV, help="first bracket, plus and minus (mV)")
    parser.add_argument("--out", default=str(ROOT / "build" / "offset_shares"))
    parser.add_argument("-j", "--jobs", type=int, default=min(DEFAULT_JOBS, os.cpu_count() or 1),
                        help="ngspice runs at once (default %(default)s)")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    header = Path(arguments.header).resolve()
    vdd = header_supply(header)
    if arguments.check_draws:
        return 0 if check_draws(header, out / "draw_check") else 1

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    if arguments.jobs < 1:
        raise StudyError(f"{arguments.jobs} jobs")
    if not arguments.group and arguments.no_nominal:
        raise StudyError("nothing to run, give a group or leave the nominal run on")
    groups = list(dict.fromkeys(arguments.group))
    seeds = parse_seeds(arguments.seeds)
    wiring = parse_wiring(arguments.wiring)
    circuits = load_circuits()
    buffer = buffer_text(pdk)

    # write the study copies
    netlists = out / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    paths = {}
    for group in dict.fromkeys([*groups, "all"]):
        text, kept = study_netlist(circuits, group, wiring, arguments.input_pair, buffer)
        paths[group] = netlists / f"{group}.spice"
        paths[group].write_text(text)
        print(f"{group}: mismatch on {len(kept)} devices, {paths[group]}", flush=True)
    print("wiring: " + ", ".join(f"{node} {value:g} fF" for node, value in wiring.items()), flush=True)
    if arguments.input_pair:
        print(f"input pair w={arguments.input_pair[0]:g} l={arguments.input_pair[1]:g}", flush=True)

    # bisect every group and seed, and the nominal full codes
    results = {}
    nominal = None
    total = len(groups) * len(seeds) + (0 if arguments.no_nominal else 1)
    print(f"{total} searches on {arguments.jobs} workers, header {header}", flush=True)
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {}
        if not arguments.no_nominal:
            futures[pool.submit(nominal_task, out / "nominal", header, paths["all"], vdd)] = None
        for group in groups:
            for seed in seeds:
                folder = out / group / f"seed{seed:02d}"
                futures[pool.submit(threshold_task, folder, header, paths[group], vdd, seed, arguments.span)] = (group, seed)
        for done, future in enumerate(as_completed(futures), 1):
            key = futures[future]
            result = future.result()
            if key is None:
                nominal = result
                label = "nominal full codes"
                outcome = "failed" if result["error"] else "done"
            else:
                results[key] = result
                label = f"{key[0]} seed {key[1]}"
                outcome = cell_text(result)
            print(f"[{done}/{total}] {label}: {outcome}, {result['runs']} runs, {result['cpu']:.0f} s", flush=True)

    failed = report(groups, seeds, results, nominal)
    every = list(results.values()) + ([nominal] if nominal else [])
    print(f"\nngspice runs {sum(row['runs'] for row in every)}, CPU {sum(row['cpu'] for row in every) / 60:.1f} min")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except trim.BenchError as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        sys.exit(1)
