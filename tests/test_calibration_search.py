"""Calibration search of the controller against a behavioural comparator, in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calibration_offsets.txt"
RESULT = re.compile(
    r"RESULT run (\d+) amp (\d) offset (\S+) sign (\d) magnitude (\d) residue (\S+) cycles (\d+)")


def simulate(tmp_path, cases):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "rtl" / "calibration_controller.sv"),
                    str(ROOT / "tests" / "rtl" / "calibration_search_tb.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+cases={cases}"],
                         capture_output=True, text=True, check=True)
    return run.stdout


def parse(text):
    if "FATAL" in text or "UNKNOWN" in text:
        raise ValueError("bench reported: " + text)
    rows = [RESULT.match(line) for line in text.splitlines() if line.startswith("RESULT")]
    if not rows or any(row is None for row in rows) or "DONE" not in text:
        raise ValueError("incomplete or garbled bench output")
    return [dict(run=int(r[1]), amp=int(r[2]), offset=float(r[3]), sign=int(r[4]),
                 magnitude=int(r[5]), residue=float(r[6]), cycles=int(r[7])) for r in rows]


def test_search_leaves_at_most_half_a_step(tmp_path):
    rows = parse(simulate(tmp_path, CASES))
    lines = [line for line in CASES.read_text().splitlines() if line.strip()]
    assert len(rows) == 4 * len(lines)
    for row in rows:
        print(f"offset {row['offset']:+.2f} steps: sign {row['sign']} magnitude "
              f"{row['magnitude']} residue {row['residue']:+.2f}")
        assert row["sign"] == (1 if row["offset"] > 0 else 0)
        if abs(row["offset"]) <= 7.5:
            assert abs(row["residue"]) <= 0.5 + 1e-9
        else:
            assert row["magnitude"] == 7


def test_search_takes_the_planned_cycles(tmp_path):
    rows = parse(simulate(tmp_path, CASES))
    cycles = {row["cycles"] for row in rows}
    print(f"cycles from reset release to cal_done: {sorted(cycles)}")
    assert cycles == {8}


def test_garbled_case_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.5 zero 0.1\n")
    with pytest.raises(ValueError):
        parse(simulate(tmp_path, garbled))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(ValueError):
        parse(simulate(tmp_path, tmp_path / "absent.txt"))


def test_parser_refuses_truncated_output():
    with pytest.raises(ValueError):
        parse("RESULT run 0 amp 0 offset 0.1 sign 1\n")
