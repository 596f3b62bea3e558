#!/usr/bin/env python3
"""Sense amplifier kickback and floating-input offset."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from rawfile import crossing, sample  # noqa: E402
from spice_run import prepare, read_vectors, run_deck  # noqa: E402

# Read-like differential for the kickback cycles: the amplifier sees at least 400 mV at SAE
# in the macro at every corner.
READ_SWING_V = 0.4

# Cycle timing (ns) of a 100 MHz read. After the trim bench's 1.7 ns reset phase the floating
# inputs were up to 0.5 mV off their preset, with the sign of the previous decision, and the
# decisions near threshold alternated. These cycles keep a reset phase of about 7 ns, as in
# the macro.
FIRST_NS = 1.0
CYCLE_NS = 10.0
SAE_NS = 6.0
SAE_WIDTH_NS = trim.MEASURE_SAE_WIDTH_NS
SAMPLE_NS = SAE_NS + SAE_WIDTH_NS - 0.05

# The bitlines are preset through a switch and the 1 kohm source resistors while precharge is
# off, and the switch opens this long before SAE, so they float on their own 16-cell load as in
# a read. A driven probe keeps the switch closed, as the trim bench does.
RELEASE_BEFORE_SAE_NS = 0.2
SWITCH_CLOSE_NS = 0.05

# searches, bounded by ngspice runs
SPAN_MV = 20.0
POINTS = 5
MAX_WIDENINGS = 2
MAX_RUNS = 12


class KickbackError(RuntimeError):
    pass


# Measurement functions

def input_drop(time, values, start, stop):
    """Fall of a node below its level at start, within [start, stop], or zero if it never fell."""
    if not stop > start:
        raise KickbackError(f"empty window {start:g} to {stop:g} s")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise KickbackError(f"fewer than two points between {start:g} and {stop:g} s")
    level = sample(time, values, start)
    lowest = float(np.min(values[window]))
    if not np.isfinite(level) or not np.isfinite(lowest):
        raise KickbackError("node voltage is not a number")
    return level - lowest


def worst(drops):
    """Largest drop and its label, from {label: drop_v}."""
    if not drops:
        raise KickbackError("no drops to compare")
    for label, value in drops.items():
        if not np.isfinite(value):
            raise KickbackError(f"{label}: drop {value} is not a number")
    label = max(drops, key=lambda key: drops[key])
    return label, drops[label]


def outcome(outp, outn, dout, vdd):
    """1, 0, or None while the latch has not resolved or dout has not followed it."""
    try:
        return trim.latched(outp, outn, dout, vdd)
    except trim.BenchError as error:
        raise KickbackError(str(error)) from error


class Bisection:
    """Differential (mV) at which the decision turns from 0 to 1, keeping unresolved probes apart.

    An unresolved probe only says that the threshold lies near it, so it never narrows the
    bracket. The search ends at the resolution, or when a round narrows nothing because every
    probe inside the bracket stayed unresolved.
    """

    def __init__(self, name, floating, low_mv=-SPAN_MV, high_mv=SPAN_MV, resolution_mv=trim.RESOLUTION_MV):
        self.name = name
        self.floating = floating
        self.low = low_mv
        self.high = high_mv
        self.resolution = resolution_mv
        self.checked = False
        self.stalled = False
        self.widenings = 0
        self.unresolved = []

    @property
    def done(self):
        return self.checked and (self.high - self.low <= self.resolution * (1 + 1e-9) or self.stalled)

    @property
    def converged(self):
        return self.checked and self.high - self.low <= self.resolution * (1 + 1e-9)

    def probes(self):
        if self.done:
            return []
        inner = list(np.linspace(self.low, self.high, POINTS + 2)[1:-1])
        return inner if self.checked else [self.low, *inner, self.high]

    def record(self, results):
        results = sorted(results)
        for value, decided in results:
            if decided not in (0, 1, None):
                raise KickbackError(f"{self.name}: decision {decided!r} at {value} mV")
        if not self.checked:
            (low, low_decision), (high, high_decision) = results[0], results[-1]
            if low_decision is None or high_decision is None:
                raise KickbackError(f"{self.name}: unresolved at a bracket end ({low:.2f} or {high:.2f} mV)")
            span = high - low
            if low_decision == 1 or high_decision == 0:
                self.widenings += 1
                if self.widenings > MAX_WIDENINGS:
                    raise KickbackError(f"{self.name}: no decision change within {low:.1f} to {high:.1f} mV")
                if low_decision == 1:
                    self.low = low - 2 * span
                else:
                    self.high = high + 2 * span
                return
            self.checked = True

        # keep the bracket between the highest 0 and the lowest 1
        zeros = [value for value, decided in results if decided == 0]
        ones = [value for value, decided in results if decided == 1]
        if zeros and ones and max(zeros) > min(ones):
            raise KickbackError(f"{self.name}: decisions not monotonic in {results}")
        low = max([self.low, *zeros])
        high = min([self.high, *ones])
        self.unresolved += [value for value, decided in results if decided is None]
        if not low < high:
            raise KickbackError(f"{self.name}: empty bracket {low:.3f} to {high:.3f} mV")
        self.stalled = (low, high) == (self.low, self.high)
        self.low, self.high = low, high

    @property
    def midpoint(self):
        return 0.5 * (self.low + self.high)

    def summary(self):
        inside = sorted({value for value in self.unresolved if self.low < value < self.high})
        text = f"{self.name}: threshold between {self.low:.3f} and {self.high:.3f} mV"
        if inside:
            text += ", unresolved at " + ", ".join(f"{value:.3f}" for value in inside) + " mV"
        return text


def driven_offset(log_text):
    """Signed threshold at trim zero and offset_before_mv from a trim bench log."""
    threshold = re.search(r"(?m)^threshold at trim \+0: (-?[0-9.]+) mV$", log_text)
    offset = re.search(r"(?m)^offset_before_mv=([0-9.]+)$", log_text)
    if not threshold or not offset:
        raise KickbackError("trim bench log lacks its threshold at trim zero or offset_before_mv")
    return float(threshold.group(1)), float(offset.group(1))


# Deck writing

def node_names(extracted):
    inner = "xcolumn.xsa_{}" if extracted else "xcolumn.xsa.{}"
    return {
        "sa_in": "xcolumn.sa_in",
        "sa_inb": "xcolumn.sa_inb",
        "outp": inner.format("outp"),
        "outn": inner.format("outn"),
        "rbl": "rbl0",
        "rblb": "rblb0",
        "sae": "sae",
        "dout": "dout",
    }


def cycle_start(index):
    return FIRST_NS + CYCLE_NS * index


def sources(cycles):
    """Sources for cycles of (rbl_v, rblb_v, floating), levels from VDD, at trim zero."""
    def levels(values):
        return trim.stepped(values, FIRST_NS, CYCLE_NS)

    starts = [cycle_start(index) for index in range(len(cycles))]
    switch = [(0.0, 1)]
    for start, (_, _, floating) in zip(starts, cycles):
        if floating:
            release = start + SAE_NS - RELEASE_BEFORE_SAE_NS
            switch += [(start + SWITCH_CLOSE_NS, 1), (release, 1), (release + 0.01, 0),
                       (start + CYCLE_NS - 0.01, 0), (start + CYCLE_NS, 1)]
    lines = [
        f"vsae sae_source 0 pwl({trim.pulses([start + SAE_NS for start in starts], SAE_WIDTH_NS, 0, '{vdd}')})",
        "vprecharge pre_source 0 pwl(0 0 0.7n 0 0.8n {vdd})",
        "vround round_source 0 0",
        "vbl rbl_preset 0 pwl(" + levels([f"{{vdd{cycle[0]:+.7f}}}" for cycle in cycles]) + ")",
        "vblb rblb_preset 0 pwl(" + levels([f"{{vdd{cycle[1]:+.7f}}}" for cycle in cycles]) + ")",
        f"vhold hold 0 pwl({trim.pwl(switch)})",
        "sbl rbl_preset rbl_source hold 0 preset_switch",
        "sblb rblb_preset rblb_source hold 0 preset_switch",
        ".model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
        *trim.select_sources([0]),
        "",
        "* trim zero through the same buffers",
    ]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit} trim_source{bit} 0 0", f"rtrim{bit} trim_source{bit} trim_gate{bit} 200"]
    lines.append("vdone done_gate 0 0")
    stop = cycle_start(len(cycles)) + 0.2
    return lines, stop, [start + SAMPLE_NS for start in starts]


def probed(text, raw, nodes):
    """Deck text with the trim bench's save and write lines replaced by the kickback probes."""
    vectors = " ".join(f"v({node})" for node in nodes)
    text, saves = re.subn(r"(?m)^save .*$", f"save {vectors}", text)
    text, writes = re.subn(r"(?m)^write \S+ .*$", f"write {raw} {vectors}", text)
    if saves != 1 or writes != 1:
        raise KickbackError("trim bench template has no single save and write line")
    return text


# Runs

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.extracted = re.search(r"(?im)^\s*\.subckt\s+sense_column\b", self.netlist.read_text()) is not None
        self.nodes = node_names(self.extracted)
        header_text = self.header.read_text()
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", header_text)
        if not match:
            raise KickbackError(f"{header}: no .param vdd")
        self.vdd = float(match.group(1))
        prepare(self.folder)

    def run(self, name, cycles):
        self.runs += 1
        if self.runs > MAX_RUNS:
            raise KickbackError(f"more than {MAX_RUNS} ngspice runs")
        raw = f"{name}.raw"
        lines, stop, reads = sources(cycles)
        text = trim.deck(f"kabru-bank kickback, {name}", self.header, self.netlist, self.extracted,
                         lines, stop, raw)
        text = probed(text, raw, self.nodes.values())
        print(f"{name}: {len(cycles)} cycles", flush=True)
        run_deck(self.folder, name, text, KickbackError, raw=raw)
        vectors = read_vectors(self.folder / raw, list(self.nodes.values()), KickbackError)
        return {key: vectors[node] for key, node in self.nodes.items()} | {"time": vectors["time"]}, reads

    def decisions(self, vectors, reads):
        time = vectors["time"]
        return [outcome(sample(time, vectors["outp"], moment * 1e-9), sample(time, vectors["outn"], moment * 1e-9),
                        sample(time, vectors["dout"], moment * 1e-9), self.vdd) for moment in reads]

    def sae_window(self, vectors, index):
        """From SAE leaving ground to SAE falling back through VDD/2, in one cycle."""
        time, sae = vectors["time"], vectors["sae"]
        start = cycle_start(index) * 1e-9
        stop = start + CYCLE_NS * 1e-9
        rise = crossing(time, sae, 0.05 * self.vdd, start, stop, rising=True)
        fall = crossing(time, sae, 0.5 * self.vdd, start, stop, rising=False) if rise else None
        if rise is None or fall is None:
            raise KickbackError(f"no SAE pulse in cycle {index}")
        return rise, fall


# Measurements

def warm_up():
    """Decided floating cycles at trim zero, dropped, as in the trim bench."""
    return [(1e-3 * value / 2, -1e-3 * value / 2, True) for *_, value in trim.WARM_UP_CYCLES]


def measure_kickback(runner):
    """Drop of the non-discharging input and its bitline, both orders of a read-like differential."""
    settling = warm_up()
    reads = {"rblb low": (0.0, -READ_SWING_V, True), "rbl low": (-READ_SWING_V, 0.0, True)}
    vectors, _ = runner.run("kickback", [*settling, *reads.values()])
    time = vectors["time"]
    drops, bitline_drops = {}, {}
    for offset, (label, (rbl, rblb, _)) in enumerate(reads.items()):
        index = len(settling) + offset
        start, stop = runner.sae_window(vectors, index)
        side = "sa_in" if rbl > rblb else "sa_inb"
        high = sample(time, vectors[side], start)
        other = sample(time, vectors["sa_inb" if side == "sa_in" else "sa_in"], start)
        if not high - other > 0.5 * READ_SWING_V:
            raise KickbackError(f"{label}: {side} is not the higher input at SAE ({high:.3f} V against {other:.3f} V)")
        drops[f"{side} ({label})"] = input_drop(time, vectors[side], start, stop)
        bitline = "rbl" if side == "sa_in" else "rblb"
        bitline_drops[f"{bitline} ({label})"] = input_drop(time, vectors[bitline], start, stop)
        print(f"{label}: {side} drops {1000 * drops[f'{side} ({label})']:.1f} mV after SAE, "
              f"{bitline} {1000 * bitline_drops[f'{bitline} ({label})']:.1f} mV")

        # when the fall bottoms out against when the latch decided
        window = (time >= start) & (time <= stop)
        lowest = time[window][np.argmin(vectors[side][window])]
        falling = "outn" if side == "sa_in" else "outp"
        decided = crossing(time, vectors[falling], 0.5 * runner.vdd, start, stop, rising=False)
        decided_text = "never" if decided is None else f"{1e12 * (decided - start):.0f} ps"
        print(f"{label}: lowest {1e12 * (lowest - start):.0f} ps after SAE, {falling} fell at {decided_text}")
    return worst(drops), worst(bitline_drops)


def measure_offsets(runner):
    searches = [Bisection("floating", True), Bisection("driven", False)]
    settling = warm_up()
    for round_index in range(MAX_RUNS):
        owners = [(search, probe) for search in searches for probe in search.probes()]
        if not owners:
            return searches
        cycles = [(0.5e-3 * probe, -0.5e-3 * probe, search.floating) for search, probe in owners]
        vectors, reads = runner.run(f"offset_{round_index}", [*settling, *cycles])
        outcomes = runner.decisions(vectors, reads)[len(settling):]
        for search in searches:
            results = [(probe, decided) for (owner, probe), decided in zip(owners, outcomes) if owner is search]
            if results:
                search.record(results)
                unresolved = sum(decided is None for _, decided in results)
                print(f"  {search.summary()} ({unresolved} of {len(results)} unresolved this round)", flush=True)
    raise KickbackError("offset searches unfinished after the run limit")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", type=Path, help="a trim bench folder of signoff sim, with header.spice, "
                        "cells.spice and command.log")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        folder = arguments.trim_run
        for name in ("header.spice", "cells.spice", "command.log"):
            if not (folder / name).is_file():
                raise KickbackError(f"{folder / name} is missing")
        # a trim bench that stopped early still lends its header and netlist
        try:
            trim_figures = driven_offset((folder / "command.log").read_text())
        except KickbackError as error:
            trim_figures = None
            print(f"kickback: {folder / 'command.log'}: {error}", file=sys.stderr)
        runner = Runner(arguments.out, folder / "header.spice", folder / "cells.spice")
        netlist = "extracted layout" if runner.extracted else "schematic"
        print(f"{folder}: {netlist}, vdd {runner.vdd} V")

        (input_side, input_drop_v), (bitline_side, bitline_drop_v) = measure_kickback(runner)
        floating, driven = measure_offsets(runner)
    except (KickbackError, ValueError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1

    print(f"ngspice runs: {runner.runs}")
    print(f"kickback_mv={1000 * input_drop_v:.1f} ({input_side})")
    print(f"bitline_kickback_mv={1000 * bitline_drop_v:.1f} ({bitline_side})")
    print(floating.summary())
    print(driven.summary())
    status = 0
    if trim_figures:
        print(f"trim bench threshold at trim zero {trim_figures[0]:.2f} mV, offset_before_mv={trim_figures[1]:.3f}")
    else:
        print("trim bench gave no offset_before_mv at this corner")
        status = 1
    for search in (floating, driven):
        if search.converged:
            print(f"{search.name}_offset_mv={search.midpoint:.3f}")
        else:
            print(f"{search.name}_offset_mv unresolved: bracket {search.high - search.low:.3f} mV wide")
            status = 1
    if floating.converged and driven.converged:
        print(f"floating_minus_driven_mv={floating.midpoint - driven.midpoint:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
