"""ngspice run step and raw-file reading shared by the benches."""

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL_RAW = ("Title: case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
             "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(sae)\tvoltage\nValues:\n"
             " 0\t0.0\n\t0.0\n 1\t1e-9\n\t1.8\n")


class CaseError(RuntimeError):
    pass


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints text and exits with a status, both read from files."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\ncat \"$(dirname \"$0\")/output\"\nexit \"$(cat \"$(dirname \"$0\")/status\")\"\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def behave(output, status):
        (tools / "output").write_text(output)
        (tools / "status").write_text(str(status))

    return behave


# run folder and run step

def test_spiceinit_keeps_one_thread(tmp_path):
    spice_run.prepare(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    print(lines)
    assert "set num_threads=1" in lines


def test_clean_run_returns_its_log(tmp_path, fake_ngspice):
    fake_ngspice("Note: run done\n", 0)
    log = spice_run.run_deck(tmp_path, "case", "* case\n.end\n", CaseError)
    assert log == "Note: run done\n"
    assert (tmp_path / "case.sp").read_text() == "* case\n.end\n"
    assert (tmp_path / "case.log").read_text() == log


def test_non_zero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice("", 1)
    with pytest.raises(CaseError, match="exited with 1"):
        spice_run.run_deck(tmp_path, "case", "* case\n.end\n", CaseError)


@pytest.mark.parametrize("line", ["Error: no such model", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation interrupted"])
def test_error_line_fails(tmp_path, fake_ngspice, line):
    fake_ngspice(f"{line}\n", 0)
    with pytest.raises(CaseError, match="reported an error"):
        spice_run.run_deck(tmp_path, "case", "* case\n.end\n", CaseError)


def test_old_raw_file_is_removed(tmp_path, fake_ngspice):
    fake_ngspice("", 0)
    (tmp_path / "case.raw").write_text(SMALL_RAW)
    spice_run.run_deck(tmp_path, "case", "* case\n.end\n", CaseError, raw="case.raw")
    assert not (tmp_path / "case.raw").exists()
    with pytest.raises(CaseError):
        spice_run.read_vectors(tmp_path / "case.raw", ["sae"], CaseError)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        spice_run.run_deck(tmp_path, "case", "* case\n.end\n", CaseError)


# raw files

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(CaseError):
        spice_run.read_vectors(tmp_path / "absent.raw", ["sae"], CaseError)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "case.raw"
    raw.write_bytes((CASES / "trim_garbled_raw.txt").read_bytes())
    with pytest.raises(CaseError):
        spice_run.read_vectors(raw, ["sae"], CaseError)


def test_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "case.raw"
    raw.write_text(SMALL_RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(CaseError):
        spice_run.read_vectors(raw, ["sae"], CaseError)


def test_raw_file_without_a_probe_fails(tmp_path):
    raw = tmp_path / "case.raw"
    raw.write_text(SMALL_RAW)
    assert spice_run.read_vectors(raw, ["sae"], CaseError)["sae"][1] == pytest.approx(1.8)
    with pytest.raises(CaseError, match="lacks"):
        spice_run.read_vectors(raw, ["sae", "xcolumn.sa_in"], CaseError)


# environment of a command bench

def test_incomplete_environment_fails(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", "run"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert spice_run.bench_environment() == ("header.spice", "cells.spice", "run", 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(ValueError):
        spice_run.bench_environment()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(KeyError):
        spice_run.bench_environment()
