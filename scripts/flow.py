#!/usr/bin/env python3
"""Routed calibration controller: stock OpenROAD flow on sky130hd."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "calibration_controller"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_MINUTES = 20
# OpenSTA gives about 1e30 where no path was timed
UNTIMED_NS = 1e3

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


def parse_slack(text):
    """Worst slack of each corner and check from the flow's slack report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SLACK_LINE.match(line)
        if match is None:
            raise FlowError(f"slack report line {number} not understood: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"slack report names an unknown corner {corner!r}")
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"slack report has no timed path for {corner} {check}")
        if (corner, check) in slack:
            raise FlowError(f"slack report gives {corner} {check} twice")
        slack[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def parse_route_log(text):
    """Violations left by the detailed router, from the last count after routing ended."""
    if ROUTE_DONE not in text:
        raise FlowError("detailed routing did not complete")
    counts = VIOLATIONS_LINE.findall(text[:text.index(ROUTE_DONE)])
    if not counts:
        raise FlowError("route log holds no violation count")
    return int(counts[-1])


def count_drc_markers(text):
    """Markers in the router's DRC report, one 'violation type' line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type"))


def figures(work):
    """Route violations and worst slack from a finished run folder."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        slack_text = (reports / "flow_slack.rpt").read_text()
        route_text = (logs / "5_2_route.log").read_text()
        drc_text = (reports / "5_route_drc.rpt").read_text()
    except OSError as error:
        raise FlowError(f"report missing: {error}") from error

    violations = parse_route_log(route_text)
    markers = count_drc_markers(drc_text)
    if markers != violations:
        raise FlowError(f"route log counts {violations} violations, DRC report holds {markers}")

    slack = parse_slack(slack_text)
    for corner in CORNERS:
        print(f"{corner}: setup {slack[(corner, 'setup')]:.4f} ns, hold {slack[(corner, 'hold')]:.4f} ns")
    return dict(route_violations=violations, setup_slack_ns=worst_slack(slack, "setup"),
                hold_slack_ns=worst_slack(slack, "hold"))


def run_flow(work, timeout_minutes):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    if shutil.which("make") is None:
        raise FlowError("make not found")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    print("running " + " ".join(command), flush=True)
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"flow timed out after {timeout_minutes} minutes") from error
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit {result.returncode}, see {work / 'flow.log'}")
    print("flow finished", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow" / "run",
                        help="run folder, emptied first")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_MINUTES, help="minutes")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of a finished run without running the flow")
    arguments = parser.parse_args()
    work = arguments.out.resolve()

    try:
        if not arguments.reports_only:
            run_flow(work, arguments.timeout)
        results = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
