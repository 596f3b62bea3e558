#!/usr/bin/env python3
"""Logic bench: controller testbench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_offsets.txt"
CONTROLLER = ROOT / "rtl" / "calibration_controller.sv"
AMPLIFIER = ROOT / "model" / "sense_amp_model.sv"
BANK = ROOT / "model" / "kabru_bank_model.sv"

BENCHES = {
    "logic_tb": [ROOT / "benches" / "logic_tb.sv", CONTROLLER, AMPLIFIER, BANK],
    "reset_tb": [ROOT / "benches" / "reset_tb.sv", CONTROLLER, AMPLIFIER],
}
TOOLS = ["iverilog", "vvp"]
COMPILE_SECONDS = 60
RUN_SECONDS = 120
OUTPUTS = 18

CHECK = re.compile(r"(PASS|FAIL) \S.*")
RESET_CHECK = re.compile(
    rf"(PASS|FAIL) \S.*: (\d+) of {OUTPUTS} outputs (unknown|unknown or off their reset value)")
NOTE = re.compile(r"NOTE \S.*")
LOGIC_DONE = re.compile(r"DONE checks (\d+) failures (\d+)")
RESET_DONE = re.compile(r"DONE checks (\d+) failures (\d+) unknowns (\d+)")


class BenchError(RuntimeError):
    pass


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("Icarus Verilog not found: " + ", ".join(missing))


def body_lines(text, done_pattern):
    """Return the check lines and the DONE match; every line must be known."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the testbench printed nothing")
    done = done_pattern.fullmatch(lines[-1])
    if done is None:
        raise BenchError(f"no DONE line at the end, last line: {lines[-1]!r}")
    for line in lines[:-1]:
        if line.startswith("DONE"):
            raise BenchError(f"DONE line before the end: {line!r}")
    return lines[:-1], done


def parse_logic(text):
    """Failed checks of the controller testbench."""
    lines, done = body_lines(text, LOGIC_DONE)
    passed = failed = 0
    for line in lines:
        if NOTE.fullmatch(line):
            continue
        match = CHECK.fullmatch(line)
        if match is None:
            raise BenchError(f"unparsed line: {line!r}")
        if match[1] == "PASS":
            passed += 1
        else:
            failed += 1
    checks, failures = int(done[1]), int(done[2])
    if checks == 0 or checks != passed + failed or failures != failed:
        raise BenchError(f"DONE says {checks} checks and {failures} failures, "
                         f"the lines give {passed + failed} and {failed}")
    return failed


def parse_reset(text):
    """Outputs unknown or off their reset value, summed over the reset test's check points."""
    lines, done = body_lines(text, RESET_DONE)
    checks = failed = unknowns = 0
    for line in lines:
        if NOTE.fullmatch(line):
            continue
        match = RESET_CHECK.fullmatch(line)
        if match is None:
            raise BenchError(f"unparsed line: {line!r}")
        count = int(match[2])
        if (match[1] == "PASS") != (count == 0):
            raise BenchError(f"verdict and count disagree: {line!r}")
        checks += 1
        failed += count != 0
        unknowns += count
    told = tuple(int(value) for value in done.groups())
    if told[0] == 0 or told != (checks, failed, unknowns):
        raise BenchError(f"DONE says checks, failures, unknowns {told}, "
                         f"the lines give {(checks, failed, unknowns)}")
    return unknowns


def run(command, seconds, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took longer than {seconds} s")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stderr.strip()}")
    return result


def simulate(name, sources, work, compile_seconds=COMPILE_SECONDS, run_seconds=RUN_SECONDS):
    """Compile and run one testbench, echoing its lines; return its output."""
    check_tools()
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    binary = Path(work) / f"{name}.vvp"
    print(f"{name}: compiling", flush=True)
    run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
        compile_seconds, f"compiling {name}")

    print(f"{name}: running", flush=True)
    result = run(["vvp", "-n", str(binary), f"+cases={CASES}"], run_seconds, f"running {name}")
    if result.stderr.strip():
        raise BenchError(f"{name} wrote to stderr:\n{result.stderr.strip()}")
    for line in result.stdout.splitlines():
        print(f"{name}: {line}", flush=True)
    (Path(work) / f"{name}.log").write_text(result.stdout)
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not CASES.is_file():
            raise BenchError(f"missing case file {CASES}")
        failures = parse_logic(simulate("logic_tb", BENCHES["logic_tb"], work))
        unknowns = parse_reset(simulate("reset_tb", BENCHES["reset_tb"], work))
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
