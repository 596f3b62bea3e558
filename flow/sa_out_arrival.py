#!/usr/bin/env python3
"""Amplifier output arrival in calibration cycles, from a macro run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from rawfile import crossing, read_raw, sample  # noqa: E402

NS = 1e-9
PERIOD_NS = 10.0
BITS = 4
DECISIONS = 4
UNDEFINED_BAND = (0.25, 0.75)
# Liberty measures slew between 20% and 80% of the supply on sky130hd
SLEW_BAND = (0.2, 0.8)


class ArrivalError(RuntimeError):
    pass


def all_crossings(time, values, level, start, stop):
    """Every time in [start, stop] at which values cross level, either way."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 2:
        return []
    # take one point past each end, so a crossing in the step that holds an end is kept
    first = max(window[0] - 1, 0)
    last = min(window[-1] + 2, time.size)
    segment_time = time[first:last]
    segment = values[first:last] - level
    before, after = segment[:-1], segment[1:]
    hits = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    moments = []
    for hit in hits:
        t0, t1 = segment_time[hit], segment_time[hit + 1]
        v0, v1 = segment[hit], segment[hit + 1]
        moment = t0 - v0 * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            moments.append(float(moment))
    return moments


def slew(time, values, vdd, start, stop, rising):
    """Time between the slew thresholds on the edge in [start, stop]."""
    low, high = (level * vdd for level in SLEW_BAND)
    if rising:
        begin = crossing(time, values, low, start, stop, rising=True)
        end = crossing(time, values, high, start, stop, rising=True)
    else:
        begin = crossing(time, values, high, start, stop, rising=False)
        end = crossing(time, values, low, start, stop, rising=False)
    if begin is None or end is None or end < begin:
        return None
    return end - begin


def done_at(vectors, vdd):
    """Moment at which cal_done rises."""
    time = vectors["time"]
    done = crossing(time, vectors["access_en"], vdd / 2, 0.0, time[-1], rising=True)
    if done is None:
        raise ArrivalError("cal_done never rose")
    return done


def calibration_edges(vectors, vdd):
    """Rising clock edges before cal_done in which SAE fires."""
    time = vectors["time"]
    done = done_at(vectors, vdd)
    edges = []
    moment = crossing(time, vectors["clk"], vdd / 2, 0.0, done, rising=True)
    for _ in range(int(done / (PERIOD_NS * NS)) + 1):
        if moment is None:
            break
        stop = moment + PERIOD_NS * NS
        if crossing(time, vectors["xcore.sae"], vdd / 2, moment, stop, rising=True) is not None:
            edges.append(moment)
        moment = crossing(time, vectors["clk"], vdd / 2, moment + 0.5 * PERIOD_NS * NS, done, rising=True)
    if len(edges) != DECISIONS:
        raise ArrivalError(f"{len(edges)} calibration cycles found before cal_done, {DECISIONS} expected")
    return edges


def calibration_cycles(vectors, vdd):
    """(rising edge, end of cycle, falling edge) of every calibration cycle."""
    time = vectors["time"]
    cycles = []
    for edge in calibration_edges(vectors, vdd):
        stop = edge + PERIOD_NS * NS
        sample_time = crossing(time, vectors["clk"], vdd / 2, edge, stop, rising=False)
        if sample_time is None:
            raise ArrivalError(f"no falling clock edge after {edge / NS:.2f} ns")
        cycles.append((edge, stop, sample_time))
    return cycles


def latch_node(bit, side):
    return f"xcore.xsense{bit}.xsa_out{side}"


def decisions(vectors, vdd):
    """Latch output resolution in every calibration cycle, clock edge to mid-rail."""
    time = vectors["time"]
    found = []
    for edge, _, sample_time in calibration_cycles(vectors, vdd):
        for bit in range(BITS):
            levels = {side: sample(time, vectors[latch_node(bit, side)], sample_time) for side in ("p", "n")}
            low = [side for side, level in levels.items() if level < UNDEFINED_BAND[0] * vdd]
            high = [side for side, level in levels.items() if level > UNDEFINED_BAND[1] * vdd]
            if len(low) != 1 or len(high) != 1:
                found.append(dict(edge_ns=edge / NS, bit=bit, resolved_ns=None))
                continue
            moments = all_crossings(time, vectors[latch_node(bit, low[0])], vdd / 2, edge, sample_time)
            if not moments:
                raise ArrivalError(f"out{low[0]} of amplifier {bit} low without a crossing "
                                   f"after {edge / NS:.2f} ns")
            found.append(dict(edge_ns=edge / NS, bit=bit, resolved_ns=(moments[-1] - edge) / NS))
    return found


def latch_delays(vectors, vdd):
    """Latch output to dout at mid-rail, over the reads after cal_done."""
    time = vectors["time"]
    done = done_at(vectors, vdd)
    delays = []
    moment = crossing(time, vectors["clk"], vdd / 2, done, time[-1], rising=True)
    for _ in range(int((time[-1] - done) / (PERIOD_NS * NS)) + 1):
        if moment is None:
            break
        stop = min(moment + PERIOD_NS * NS, time[-1])
        for bit in range(BITS):
            edges = all_crossings(time, vectors[f"dout{bit}"], vdd / 2, moment, stop)
            if not edges:
                continue
            rising = sample(time, vectors[f"dout{bit}"], stop) > vdd / 2
            side = "n" if rising else "p"
            falls = all_crossings(time, vectors[latch_node(bit, side)], vdd / 2, moment, edges[-1])
            if not falls:
                raise ArrivalError(f"dout{bit} moved after {moment / NS:.2f} ns with no latch output edge")
            delays.append(dict(edge_ns=moment / NS, bit=bit, delay_ns=(edges[-1] - falls[-1]) / NS,
                               rising=rising))
        moment = crossing(time, vectors["clk"], vdd / 2, moment + 0.5 * PERIOD_NS * NS, time[-1], rising=True)
    if not delays:
        raise ArrivalError("no read after cal_done moved dout")
    return delays


def dout_edges(vectors, vdd):
    """Clock edge to dout at half supply, for every dout edge of a calibration cycle."""
    time = vectors["time"]
    found = []
    for edge, stop, sample_time in calibration_cycles(vectors, vdd):
        for bit in range(BITS):
            dout = vectors[f"dout{bit}"]
            moments = all_crossings(time, dout, vdd / 2, edge, stop)
            if not moments:
                continue
            rising = sample(time, dout, stop) > vdd / 2
            found.append(dict(edge_ns=edge / NS, bit=bit, arrival_ns=(moments[-1] - edge) / NS,
                              sample_ns=(sample_time - edge) / NS, rising=rising,
                              slew=slew(time, dout, vdd, moments[-1] - 2 * NS, stop, rising)))
    return found


def arrival(vectors, vdd):
    """Latest dout arrival in a calibration cycle, measured or built from its two parts."""
    resolved = [item for item in decisions(vectors, vdd) if item["resolved_ns"] is not None]
    direct = dout_edges(vectors, vdd)
    if not resolved and not direct:
        raise ArrivalError("no calibration decision resolved and no dout edge in calibration")
    candidates = [item["arrival_ns"] for item in direct]
    if resolved:
        latest = max(item["resolved_ns"] for item in resolved)
        candidates.append(latest + max(item["delay_ns"] for item in latch_delays(vectors, vdd)))
    return max(candidates)


def add_probes(deck):
    """Save the amplifiers' latch outputs in a copy of the macro deck."""
    probes = " ".join(f"v({latch_node(bit, side)})" for bit in range(BITS) for side in ("p", "n"))
    lines = deck.read_text().split("\n")
    changed = 0
    for index, line in enumerate(lines):
        if line.startswith("save ") or line.startswith("write macro.raw"):
            lines[index] = f"{line} {probes}"
            changed += 1
    if changed != 2:
        raise ArrivalError(f"{deck}: {changed} save and write lines found, 2 expected")
    deck.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path, help="macro.raw of a macro run, or a deck with --add-probes")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--add-probes", action="store_true", help="add the latch outputs to a deck's saves")
    arguments = parser.parse_args()

    try:
        if arguments.add_probes:
            add_probes(arguments.raw)
            print(f"latch outputs saved in {arguments.raw}")
            return 0
        if arguments.vdd is None:
            raise ArrivalError("--vdd is needed")
        vectors = read_raw(arguments.raw)
        calibration = decisions(vectors, arguments.vdd)
        delays = latch_delays(vectors, arguments.vdd)
        direct = dout_edges(vectors, arguments.vdd)
        latest = arrival(vectors, arguments.vdd)
    except (OSError, ValueError, KeyError, ArrivalError) as error:
        print(f"arrival failed: {error!r}", file=sys.stderr)
        return 1

    for item in calibration:
        if item["resolved_ns"] is None:
            state = "undecided at the falling edge"
        else:
            state = f"resolved {item['resolved_ns']:.3f} ns"
        print(f"calibration cycle at {item['edge_ns']:7.2f} ns  amplifier {item['bit']}  {state}")
    for item in delays:
        print(f"read at {item['edge_ns']:7.2f} ns  dout{item['bit']}  latch to dout {item['delay_ns']:.3f} ns")
    for item in direct:
        print(f"calibration cycle at {item['edge_ns']:7.2f} ns  dout{item['bit']} edge at {item['arrival_ns']:.3f} ns")
    print(f"undecided = {sum(1 for item in calibration if item['resolved_ns'] is None)}")
    print(f"sa_out_arrival_ns = {latest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
