#!/usr/bin/env python3
"""Trim mismatch summary."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("offset_before_mv", "offset_after_mv", "cover_mv", "step_mv")


class SummaryError(RuntimeError):
    pass


def read_sample(text, name, wanted=FIGURES):
    """Figures of one trim run from its command log, with the signed threshold at trim zero."""
    figures = {}
    for figure in wanted:
        found = re.findall(rf"(?m)^{figure}=(\S+)\s*$", text)
        if len(found) != 1:
            # samples print the step only when the bench is asked to sweep them
            hint = ", run with TRIM_SAMPLE_STEPS=1" if figure == "step_mv" and not found else ""
            raise SummaryError(f"{name}: {len(found)} lines of {figure}{hint}")
        figures[figure] = float(found[0])
    zero = re.findall(r"(?m)^threshold at trim \+0: (\S+) mV\s*$", text)
    code = re.findall(r"(?m)^controller code: sign (\d), magnitude (\d)", text)
    if len(zero) != 1 or len(code) != 1:
        raise SummaryError(f"{name}: no single threshold at trim zero and controller code")
    figures["threshold_mv"] = float(zero[0])
    sign, magnitude = (int(value) for value in code[0])
    figures["code"] = magnitude if sign else -magnitude
    if not all(np.isfinite(value) for value in figures.values()):
        raise SummaryError(f"{name}: a figure is not a number")
    return figures


def sample_numbers(spec, corner, expected=None):
    """Samples run at the corner, from signoff's values file and from the run folders."""
    pattern = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    numbers = set()
    with open(spec / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            match = pattern.match(row["where"])
            if match:
                numbers.add(int(match.group(1)))
    for folder in (spec / "trim").glob(f"{corner}_sample_*"):
        match = pattern.match(folder.name.replace("_sample_", " sample "))
        if match:
            numbers.add(int(match.group(1)))
    if not numbers:
        raise SummaryError(f"{spec}: no samples at {corner}")
    if expected is not None and numbers != set(range(1, expected + 1)):
        missing = sorted(set(range(1, expected + 1)) - numbers)
        raise SummaryError(f"{spec}: samples {missing} missing at {corner}, {len(numbers)} found")
    return sorted(numbers)


def summarize(samples):
    """Extremes over {sample: figures}, with the sample at each, and the spread of the signed offset."""
    if len(samples) < 2:
        raise SummaryError("fewer than two samples")
    thresholds = np.array([figures["threshold_mv"] for figures in samples.values()])

    def extreme(figure, pick):
        number = pick(samples, key=lambda key: samples[key][figure])
        return samples[number][figure], number

    return {
        "before": extreme("offset_before_mv", max),
        "after": extreme("offset_after_mv", max),
        "cover": extreme("cover_mv", min),
        "step": extreme("step_mv", max),
        "mean": float(np.mean(thresholds)),
        "sigma": float(np.std(thresholds, ddof=1)),
        "mean_magnitude": float(np.mean(np.abs(thresholds))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff sim run of the trim bench")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, help="the number of samples the run must hold")
    args = parser.parse_args(argv)

    try:
        # read every sample that signoff reports
        numbers = sample_numbers(args.spec, args.corner, args.samples)
        samples = {}
        for number in numbers:
            log = args.spec / "trim" / f"{args.corner}_sample_{number}" / "command.log"
            if not log.is_file():
                raise SummaryError(f"{log} is missing")
            samples[number] = read_sample(log.read_text(), f"sample {number}")
        nominal = args.spec / "trim" / args.corner / "command.log"
        if not nominal.is_file():
            raise SummaryError(f"{nominal} is missing")
        nominal_figures = read_sample(nominal.read_text(), "nominal")
        summary = summarize(samples)
    except (OSError, SummaryError) as error:
        print(f"trim_summary: {error}", file=sys.stderr)
        return 1

    # list the samples
    print(f"trim at {args.corner}, {len(samples)} samples, figures in mV")
    print("sample  code  threshold  before  after   cover   step")
    for number, figures in samples.items():
        print(f"{number:6d}  {figures['code']:+4d}  {figures['threshold_mv']:9.2f}  "
              f"{figures['offset_before_mv']:6.3f}  {figures['offset_after_mv']:5.3f}  "
              f"{figures['cover_mv']:6.3f}  {figures['step_mv']:5.3f}")

    # report the extremes
    for label, key in (("worst offset before trim", "before"), ("worst offset after trim", "after"),
                       ("least cover", "cover"), ("largest step", "step")):
        value, number = summary[key]
        print(f"{label}: {value:.3f} mV, sample {number}")
    print(f"offset before trim, signed: mean {summary['mean']:.2f} mV, sigma {summary['sigma']:.2f} mV; "
          f"mean magnitude {summary['mean_magnitude']:.2f} mV")
    print("nominal sample: " + ", ".join(f"{figure}={nominal_figures[figure]:.3f}" for figure in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
