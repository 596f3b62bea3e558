#!/usr/bin/env python3
"""Trim codes with and without calibration noise."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_summary import SummaryError, read_sample, sample_numbers  # noqa: E402

WANTED = ("offset_before_mv", "offset_after_mv", "cover_mv")
NOISE_LINE = re.compile(r"(?m)^calibration noise from TRIM_NOISE_UV: (\S+) uV rms at sa_in - sa_inb")
CODE_LINE = re.compile(r"(?m)^controller code: sign ([01]), magnitude ([0-7]),")


def noise_of(text, name):
    """Rms in uV that a trim run's log says its calibration carried, or None for a quiet run."""
    found = NOISE_LINE.findall(text)
    if len(found) > 1:
        raise SummaryError(f"{name}: {len(found)} calibration noise lines")
    if not found:
        return None
    value = float(found[0])
    if not np.isfinite(value) or value <= 0:
        raise SummaryError(f"{name}: calibration noise {found[0]} uV is not a positive number")
    return value


def code_of(text, name):
    """Sign and magnitude that the controller found. The sign counts at magnitude zero too,
    because the rounding unit of the final code sits on the sign's side."""
    found = CODE_LINE.findall(text)
    if len(found) != 1:
        raise SummaryError(f"{name}: {len(found)} controller code lines")
    return tuple(int(value) for value in found[0])


def code_text(code):
    sign, magnitude = code
    return f"{'+' if sign else '-'}{magnitude}"


def read_run(spec, corner, expected, noisy):
    """{sample: figures} of one run, each checked to carry calibration noise or none as asked."""
    samples = {}
    for number in sample_numbers(spec, corner, expected):
        name = f"{spec} sample {number}"
        log = spec / "trim" / f"{corner}_sample_{number}" / "command.log"
        if not log.is_file():
            raise SummaryError(f"{log} is missing")
        text = log.read_text()
        figures = read_sample(text, name, WANTED)
        noise = noise_of(text, name)
        if noisy and noise is None:
            raise SummaryError(f"{name}: no calibration noise in a run meant to carry it")
        if not noisy and noise is not None:
            raise SummaryError(f"{name}: calibration noise in a run meant to be quiet")
        figures["noise_uv"] = noise
        figures["code"] = code_of(text, name)
        samples[number] = figures
    return samples


def compare(quiet, noisy):
    """Samples whose code differs, and the worst offset after trim in each run, with its sample."""
    if sorted(quiet) != sorted(noisy):
        raise SummaryError(f"the runs hold different samples: {sorted(quiet)} and {sorted(noisy)}")
    if not quiet:
        raise SummaryError("no samples to compare")
    changed = [number for number in sorted(quiet) if quiet[number]["code"] != noisy[number]["code"]]

    def worst(run):
        number = max(run, key=lambda key: run[key]["offset_after_mv"])
        return run[number]["offset_after_mv"], number

    return changed, worst(quiet), worst(noisy)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("quiet", type=Path, help="spec folder of the trim run without noise")
    parser.add_argument("noisy", type=Path, help="spec folder of the trim run with calibration noise")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, help="the number of samples each run must hold")
    args = parser.parse_args(argv)

    try:
        # read both runs
        print(f"reading {args.quiet} and {args.noisy}", flush=True)
        quiet = read_run(args.quiet, args.corner, args.samples, noisy=False)
        noisy = read_run(args.noisy, args.corner, args.samples, noisy=True)
        levels = sorted({figures["noise_uv"] for figures in noisy.values()})
        if len(levels) != 1:
            raise SummaryError(f"the noisy run's samples carry different noise levels {levels} uV")
        changed, worst_quiet, worst_noisy = compare(quiet, noisy)
    except (OSError, SummaryError, ValueError) as error:
        print(f"trim_noise: {error}", file=sys.stderr)
        return 1

    # list the samples
    print(f"trim at {args.corner}, {len(quiet)} samples, calibration noise {levels[0]:.1f} uV rms at the "
          "amplifier input (an estimate), offsets in mV, codes as sign and magnitude")
    print("        quiet                  noisy")
    print("sample  before  code  after    before  code  after")
    for number in sorted(quiet):
        mark = "  code changed" if number in changed else ""
        print(f"{number:6d}  {quiet[number]['offset_before_mv']:6.3f}  {code_text(quiet[number]['code']):>4}  "
              f"{quiet[number]['offset_after_mv']:5.3f}    {noisy[number]['offset_before_mv']:6.3f}  "
              f"{code_text(noisy[number]['code']):>4}  {noisy[number]['offset_after_mv']:5.3f}{mark}")

    # report the changes and the extremes
    listed = ", ".join(str(number) for number in changed) if changed else "none"
    print(f"code changed by the noise in {len(changed)} of {len(quiet)} samples: {listed}")
    print(f"worst offset after trim without noise: {worst_quiet[0]:.3f} mV, sample {worst_quiet[1]}")
    print(f"worst offset after trim with noise: {worst_noisy[0]:.3f} mV, sample {worst_noisy[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
