#!/usr/bin/env python3
"""Sense amplifier input noise, an estimate."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from rawfile import crossing  # noqa: E402
from spice_run import run_deck  # noqa: E402

# Integration cycles at trim zero, after the trim bench's warm-up. A few mV keeps the two
# integrating nodes together, so their common mode stands for both.
INTEGRATION_MV = (3.0, -3.0)

# The band starts at 1 MHz, a microsecond, about ten calibrations of 90 ns. Slower noise
# stands still over a calibration and acts on the search as offset does.
LOW_HZ = 1e6
SWEEP = "dec 50 1e5 1e11"

# Bias of the noise deck. Holding only the latch outputs at VDD left the integrating nodes at
# 0.57 V at tt, with the input pair in triode and a gain of 0.19, which is no integration phase.
# The deck therefore also feeds the integrating nodes their common mode at the middle of t_int
# through inductors that are open over the whole band.
HOLD_OHMS = 10
# a passive path from the source to the held inputs gains nothing
HELD_MAX = 1.01
FEED_HENRY = 1e3
FEED_TOLERANCE_V = 1e-3
HOLD_TOLERANCE_V = 0.01
AGREEMENT = 0.02

NODES = ("xsa_intp", "xsa_intn", "xsa_outp", "xsa_outn", "mux_out", "mux_outb", "sa_in", "sa_inb")
BIAS = ("xcolumn.xsa_intp", "xcolumn.xsa_intn", "xcolumn.xsa_outp", "xcolumn.xsa_outn", "xcolumn.xsa_tail",
        "xcolumn.sa_in", "xcolumn.sa_inb")


class NoiseError(RuntimeError):
    pass


# Measurement functions

def integration_time(time, sae, intp, intn, vdd, start, stop):
    """t_int and the integrating nodes' common mode at its middle, in one cycle [start, stop].

    t_int runs from SAE rising through VDD/2 to the mean of intp and intn falling through VDD/2.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise NoiseError(f"fewer than two points between {start:g} and {stop:g} s")
    for name, values in (("sae", sae), ("intp", intp), ("intn", intn)):
        if not np.all(np.isfinite(values[window])):
            raise NoiseError(f"{name} is not a number within the cycle")
    common = 0.5 * (np.asarray(intp) + np.asarray(intn))
    rise = crossing(time, sae, 0.5 * vdd, start, stop, rising=True)
    if rise is None:
        raise NoiseError(f"SAE does not rise through VDD/2 between {start:g} and {stop:g} s")
    if np.interp(rise, time, common) < 0.5 * vdd:
        raise NoiseError("the integrating nodes are below VDD/2 when SAE rises")
    fall = crossing(time, common, 0.5 * vdd, rise, stop, rising=False)
    if fall is None:
        raise NoiseError("the integrating nodes do not fall through VDD/2 after SAE")
    middle = float(np.interp(0.5 * (rise + fall), time, common))
    return fall - rise, middle


def noise_band(t_int):
    """Band (Hz) over which the density is integrated, up to the noise bandwidth of an integrator over t_int."""
    if not np.isfinite(t_int) or t_int <= 0:
        raise NoiseError(f"integration time {t_int} s is not a positive number")
    high = 1 / (2 * t_int)
    if not high > LOW_HZ:
        raise NoiseError(f"integration time {t_int:g} s leaves no band above {LOW_HZ:g} Hz")
    return LOW_HZ, high


def density_at(frequency, density, at):
    """Density at the given frequencies, interpolated on log scales."""
    frequency, density = checked_spectrum(frequency, density)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise NoiseError(f"{at} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def band_rms(frequency, density, low, high):
    """Rms of a one-sided density (V/rtHz) integrated from low to high (Hz)."""
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    frequency, density = checked_spectrum(frequency, density)
    inner = frequency[(frequency > low) & (frequency < high)]
    grid = np.concatenate([[low], inner, [high]])
    power = density_at(frequency, density, grid) ** 2

    # Integrate power times frequency over the log of frequency, which is exact for 1/f noise.
    weighted, log_grid = power * grid, np.log(grid)
    area = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(log_grid)))
    if not np.isfinite(area) or area <= 0:
        raise NoiseError(f"integrated noise power {area} is not a positive number")
    return float(np.sqrt(area))


def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs matching frequency and density vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("spectrum frequencies are not positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a noise density is not positive")
    return frequency, density


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise NoiseError(f"{path}: lacks {missing}")
    try:
        rows = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise NoiseError(f"{path}: rows do not match the {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: a value is not a number")
    return {name: rows[:, header.index(name)] for name in header}


def read_bias(log_text, names):
    """Operating point voltages printed by the noise deck."""
    bias = {}
    for name in names:
        found = re.findall(rf"(?m)^v\({re.escape(name)}\)\s*=\s*(\S+)\s*$", log_text)
        if len(found) != 1:
            raise NoiseError(f"noise deck printed {len(found)} values of v({name})")
        bias[name] = float(found[0])
        if not np.isfinite(bias[name]):
            raise NoiseError(f"v({name}) is not a number")
    return bias


# Deck writing

def held_netlist(text, feed_v):
    """The netlist with the extracted column's latch outputs held at VDD, its integrating
    nodes fed their common mode, and its isolation pfets bridged."""
    match = re.search(r"(?ims)^\.subckt\s+sense_column\b.*?^\.ends\b", text)
    if not match:
        raise NoiseError("the netlist holds no extracted sense_column")
    body = match.group(0)
    missing = [node for node in NODES if not re.search(rf"(?m)\b{node}\b", body)]
    if missing:
        raise NoiseError(f"the extracted sense_column lacks {missing}")
    lines = [
        f"rnoise_hold_outp xsa_outp vdd {HOLD_OHMS}",
        f"rnoise_hold_outn xsa_outn vdd {HOLD_OHMS}",
        f"vnoise_feed xsa_noise_feed vss {feed_v:.4f}",
        f"lnoise_feed_intp xsa_intp xsa_noise_feed {FEED_HENRY:g}",
        f"lnoise_feed_intn xsa_intn xsa_noise_feed {FEED_HENRY:g}",
        # SAE high holds the isolation pfets off, so these carry the bench's input past them
        "vnoise_bridge_in mux_out sa_in 0",
        "vnoise_bridge_inb mux_outb sa_inb 0",
    ]
    held = re.sub(r"(?im)^\.ends\b", "\n".join(lines) + "\n.ends", body, count=1)
    return text[:match.start()] + held + text[match.end():]


def noise_deck(corner, header, netlist):
    """Column 0 selected, precharge on, trim zero, SAE high, a differential source on its bitlines."""
    bias = " ".join(f"v({node})" for node in BIAS)
    return f"""kabru-bank sense amplifier noise at {corner}, an estimate
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}

* column 0 selected for reading, write path idle, precharge on as in calibration
vcsel0 csel0 0 {{vdd}}
vcsel1 csel1 0 0
vcsel2 csel2 0 0
vcsel3 csel3 0 0
vcsel_n0 csel_n0 0 0
vcsel_n1 csel_n1 0 {{vdd}}
vcsel_n2 csel_n2 0 {{vdd}}
vcsel_n3 csel_n3 0 {{vdd}}
vwen wen 0 0
vdin din 0 0
vprecharge pre_n 0 0

* tail on, trim zero
vsae sae 0 {{vdd}}
vround round_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* sense column under test
xcolumn rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae trim0 trim1 trim2 trim3
+ round_en dout vdd 0 sense_column
cdout dout 0 20f

* Drive the selected bitlines at VDD plus and minus half the input through noiseless sources.
* They shunt the precharge, so the figure holds the amplifier and read mux alone.
vcommon common 0 {{vdd}}
vinput difference 0 dc 0 ac 1
ebl rbl0 common difference 0 0.5
eblb rblb0 common difference 0 -0.5

* KLU breaks the noise analysis, so this deck keeps the sparse solver.
.options sparse
.control
set num_threads=1
op
print {bias}
noise v(xcolumn.xsa_intp,xcolumn.xsa_intn) vinput {SWEEP}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
ac {SWEEP}
let gain = mag(v(xcolumn.xsa_intp)-v(xcolumn.xsa_intn))
let held = mag(v(xcolumn.sa_in)-v(xcolumn.sa_inb))
wrdata gain.txt gain held
.endc
.end
"""


# Runs

def header_vdd(header):
    match = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", Path(header).read_text())
    if len(match) != 1:
        raise NoiseError(f"{header}: no single .param vdd")
    return float(match[0])


def measure_integration(runner, nodes):
    """t_int and the mid-window common mode, averaged over the integration cycles."""
    cycles = [*trim.WARM_UP_CYCLES, *[(0, 0, 0, value) for value in INTEGRATION_MV]]
    sources, stop, _ = trim.measurement_sources(cycles)
    names = ["sae", *nodes]
    vectors = runner.run("integration", sources, stop, names)
    time = vectors["time"]
    times, levels = [], []
    for index, value in enumerate(INTEGRATION_MV, start=len(trim.WARM_UP_CYCLES)):
        start = (trim.MEASURE_START_NS + trim.MEASURE_PERIOD_NS * index) * 1e-9
        stop_s = start + trim.MEASURE_PERIOD_NS * 1e-9
        t_int, level = integration_time(time, vectors["sae"], vectors[nodes[0]], vectors[nodes[1]],
                                        runner.vdd, start, stop_s)
        print(f"  t_int {1e12 * t_int:.1f} ps at {value:+.1f} mV, common mode {level:.3f} V at its middle",
              flush=True)
        times.append(t_int)
        levels.append(level)
    return float(np.mean(times)), float(np.mean(levels))


def measure_noise(folder, corner, header, netlist, feed_v, vdd):
    """Input-referred density from the .noise deck, checked against its gain and bias."""
    text = held_netlist(Path(netlist).read_text(), feed_v)
    held = folder / "cells_held.spice"
    held.write_text(text)
    for name in ("noise.txt", "gain.txt"):
        (folder / name).unlink(missing_ok=True)
    log = run_deck(folder, "noise", noise_deck(corner, Path(header).resolve(), held.resolve()), NoiseError)

    # check the bias
    bias = read_bias(log, BIAS)
    print("  bias: " + ", ".join(f"{name.split('.')[-1]} {value:.3f} V" for name, value in bias.items()), flush=True)
    for node in ("xcolumn.xsa_intp", "xcolumn.xsa_intn"):
        if abs(bias[node] - feed_v) > FEED_TOLERANCE_V:
            raise NoiseError(f"{node} sits at {bias[node]:.4f} V, not at its feed of {feed_v:.4f} V")
    for node in ("xcolumn.xsa_outp", "xcolumn.xsa_outn", "xcolumn.sa_in", "xcolumn.sa_inb"):
        if abs(bias[node] - vdd) > HOLD_TOLERANCE_V:
            raise NoiseError(f"{node} sits at {bias[node]:.4f} V, not at VDD")

    # check input noise against output noise over the gain
    noise = read_table(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    gain = read_table(folder / "gain.txt", ["frequency", "gain", "held"])
    if noise["frequency"].shape != gain["frequency"].shape or not np.allclose(noise["frequency"], gain["frequency"]):
        raise NoiseError("noise and gain sweeps differ")
    expected = noise["onoise_spectrum"] / gain["gain"]
    worst = float(np.max(np.abs(noise["inoise_spectrum"] / expected - 1)))
    if not np.isfinite(worst) or worst > AGREEMENT:
        raise NoiseError(f"input noise differs from output noise over the gain by {100 * worst:.1f} %")
    low_gain = float(np.interp(LOW_HZ, gain["frequency"], gain["gain"]))
    print(f"  gain to v(xsa_intp, xsa_intn) {low_gain:.2f} at {LOW_HZ / 1e6:g} MHz, input noise within "
          f"{100 * worst:.2f} % of output noise over the gain", flush=True)
    return noise["frequency"], held_density(noise["inoise_spectrum"], gain["held"])


def held_density(density, held):
    """Density referred to sa_in - sa_inb from that referred to the bench's source.

    The read mux and the hold capacitors filter the source on its way to the amplifier's
    inputs, which in a decision hold their differential, so the source-referred density grows
    past that pole with no noise of the amplifier's own.
    """
    density = np.asarray(density, dtype=float)
    held = np.asarray(held, dtype=float)
    if density.shape != held.shape or not density.size:
        raise NoiseError("density and held transfer differ in length")
    if not (np.all(np.isfinite(held)) and np.all(held > 0) and np.all(held <= HELD_MAX)):
        raise NoiseError(f"the transfer to sa_in - sa_inb runs from {np.min(held):.3g} to {np.max(held):.3g}")
    return density * held


def estimate(folder, out):
    """Figures of one corner from its trim bench folder."""
    corner = folder.name
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
    vdd = header_vdd(header)
    work = out / corner
    work.mkdir(parents=True, exist_ok=True)
    runner = trim.Runner(work, header.resolve(), netlist.resolve(), vdd)
    if not runner.has_sense_column:
        raise NoiseError(f"{netlist} holds no extracted sense column")
    print(f"== {corner}: {folder}, extracted sense column, vdd {vdd} V", flush=True)

    # time the integration
    t_int, feed_v = measure_integration(runner, ["xcolumn.xsa_intp", "xcolumn.xsa_intn"])
    low, high = noise_band(t_int)

    # measure the calibration divider
    divider = runner.divider()
    print(f"  divider from the bitline sources to sa_in - sa_inb in a calibration cycle {divider:.4f}", flush=True)

    # run the noise deck and integrate
    frequency, density = measure_noise(work, corner, header, netlist, feed_v, vdd)
    rms = band_rms(frequency, density, low, high)
    middle = float(np.sqrt(low * high))
    at_middle = float(density_at(frequency, density, middle)[0])
    marks = [low, 1e7, 1e8, 1e9, high]
    print("  input-referred density " + ", ".join(
        f"{1e9 * value:.1f} nV/rtHz at {mark / 1e6:.0f} MHz"
        for mark, value in zip(marks, density_at(frequency, density, marks))), flush=True)
    return {"corner": corner, "t_int": t_int, "feed": feed_v, "high": high, "middle": middle,
            "density": at_middle, "rms": rms, "divider": divider}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_runs", type=Path, nargs="+",
                        help="trim bench folders of signoff sim, spec/trim/CORNER, with header.spice and cells.spice")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    results = []
    try:
        for folder in arguments.trim_runs:
            results.append(estimate(folder, arguments.out))
    except (NoiseError, trim.BenchError, OSError, ValueError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1

    print("Input-referred noise of the sense amplifier, an ESTIMATE from a .noise analysis about a fixed bias.")
    print("ngspice has no periodic noise analysis, so the density is integrated over 1/(2 t_int), the noise")
    print("bandwidth of an integrator over t_int. t_int runs from SAE rising through VDD/2 to the mean of")
    print("xsa_intp and xsa_intn falling through VDD/2, at 3 mV either way.")
    for result in results:
        print(f"{result['corner']}: t_int {1e12 * result['t_int']:.1f} ps, band {LOW_HZ / 1e6:g} MHz to "
              f"{result['high'] / 1e9:.3f} GHz, density {1e9 * result['density']:.2f} nV/rtHz at "
              f"{result['middle'] / 1e6:.1f} MHz, divider {result['divider']:.4f}")
        print(f"{result['corner']}: noise_estimate_uv={1e6 * result['rms']:.1f} rms at the amplifier input, an estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
