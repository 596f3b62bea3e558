#!/usr/bin/env python3
"""Read static noise margin from the butterfly that benches/snm.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

FILE_NAME = "butterfly.txt"
COLUMNS = ("v-sweep", "v(xa.qb)", "v(xb.q)")
LEAST_POINTS = 100
TOUCH_V = 1e-4
SUPPLY_TOLERANCE_V = 1e-3


def read_butterfly(path):
    """Sweep, qb against forced q, and q against forced qb, from an ngspice wrdata file."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if len(rows) < LEAST_POINTS:
        raise ValueError(f"{path}: {len(rows)} points, at least {LEAST_POINTS} expected")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: sweep is not increasing")
    return table[:, 0], table[:, 1], table[:, 2]


def rotated(x, y):
    """Curve in axes turned by 45 degrees, ordered along u."""
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise ValueError("a transfer curve folds back, so it has no single butterfly")
    return u, v


def closed_runs(sign):
    """Index ranges of equal nonzero sign with a sample of another sign on each side."""
    runs = []
    start = None
    for index in range(len(sign) + 1):
        value = sign[index] if index < len(sign) else 0
        if start is not None and value != sign[start]:
            if start > 0 and index < len(sign):
                runs.append((start, index))
            start = None
        if start is None and value != 0:
            start = index
    return runs


def lobe_squares(sweep, qb_of_q, q_of_qb):
    """Largest square side in the q-low and q-high lobes, in volts."""
    curve_a = rotated(sweep, qb_of_q)
    curve_b = rotated(q_of_qb, sweep)
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[0][-1], curve_b[0][-1])
    if high <= low:
        raise ValueError("the two transfer curves do not overlap")
    grid = np.unique(np.concatenate([curve_a[0], curve_b[0]]))
    grid = grid[(grid >= low) & (grid <= high)]

    # a square's diagonal runs along v, so its side is the gap in v over root 2
    gap = np.interp(grid, *curve_a) - np.interp(grid, *curve_b)
    sign = np.where(gap > TOUCH_V, 1, np.where(gap < -TOUCH_V, -1, 0))

    # tails past the outer crossings are open and hold no square
    sides = {1: 0.0, -1: 0.0}
    for start, stop in closed_runs(sign):
        side = np.max(np.abs(gap[start:stop])) / np.sqrt(2)
        sides[sign[start]] = max(sides[sign[start]], side)
    return sides[1], sides[-1]


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"{name} is not set", file=sys.stderr)
            return 1
    path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        sweep, qb_of_q, q_of_qb = read_butterfly(path)
        if abs(sweep[0]) > SUPPLY_TOLERANCE_V or abs(sweep[-1] - vdd) > SUPPLY_TOLERANCE_V:
            raise ValueError(f"{path}: sweep runs {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {vdd:g} V")
        print(f"read {len(sweep)} butterfly points from {path}")
        q_low, q_high = lobe_squares(sweep, qb_of_q, q_of_qb)
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"lobe squares {1000 * q_low:.1f} mV (q low) and {1000 * q_high:.1f} mV (q high)")
    print(f"read_snm_mv = {1000 * min(q_low, q_high):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
