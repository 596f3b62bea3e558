"""Logic bench parsing and failure handling."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOGIC_TEXT = """\
PASS group 0: cal_done on falling edge 8 after reset release, planned 8
FAIL group 0 amplifier 0, offset 0.02 steps: sign 1 magnitude 7, expected sign 1 magnitude 0
PASS group 0 amplifier 0, offset 0.02 steps: residue 0.480 steps with round_en, at most 0.5
FAIL group 0 amplifier 1, offset -0.02 steps: sign 0 magnitude 7, expected sign 0 magnitude 0
NOTE a line that carries no verdict
DONE checks 4 failures 2
"""

RESET_TEXT = """\
PASS power-up, rst_n low at 2 ns: 0 of 18 outputs unknown or off their reset value
NOTE rst_n low from time zero: 18 of 18 outputs unknown at 4 ns
FAIL reset during calibration, rst_n just asserted: 3 of 18 outputs unknown or off their reset value
FAIL calibration after power-up, falling edge 1: 18 of 18 outputs unknown
DONE checks 3 failures 2 unknowns 21
"""


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_known_logic_text_gives_its_failures():
    assert logic.parse_logic(LOGIC_TEXT) == 2


def test_known_reset_text_gives_its_outputs():
    assert logic.parse_reset(RESET_TEXT) == 21


@pytest.mark.parametrize("text", [
    LOGIC_TEXT.replace("FAIL group 0 amplifier 1", "FAILED group 0 amplifier 1"),
    LOGIC_TEXT.replace("PASS group 0:", "FATAL unreadable case line after group 0\nPASS group 0:"),
    LOGIC_TEXT.replace("DONE checks 4 failures 2", "DONE checks 4 failures 1"),
    LOGIC_TEXT.replace("DONE checks 4 failures 2", "DONE checks 5 failures 2"),
    "\n".join(LOGIC_TEXT.splitlines()[:3]),
    "DONE checks 0 failures 0\n",
    "",
])
def test_garbled_or_truncated_logic_text_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


@pytest.mark.parametrize("text", [
    RESET_TEXT.replace("3 of 18", "three of 18"),
    RESET_TEXT.replace("FAIL reset during", "PASS reset during"),
    RESET_TEXT.replace("unknowns 21", "unknowns 3"),
    RESET_TEXT.replace("18 of 18 outputs unknown\n", "18 of 18 outputs\n"),
    "\n".join(RESET_TEXT.splitlines()[:-1]),
    RESET_TEXT + "PASS a line after DONE: 0 of 18 outputs unknown\n",
])
def test_garbled_or_truncated_reset_text_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_missing_tool_fails_without_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main() != 0
    output = capsys.readouterr()
    print(output.err)
    assert "failures =" not in output.out
    assert "reset_unknowns =" not in output.out


def test_compile_error_fails(tmp_path):
    icarus()
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(logic.BenchError, match="compiling"):
        logic.simulate("broken_tb", [broken], tmp_path)


def test_time_out_fails(tmp_path):
    icarus()
    endless = tmp_path / "endless_tb.sv"
    endless.write_text("`timescale 1ns / 1ps\nmodule endless_tb;\n"
                       "    logic clk = 1'b0;\n    always #5 clk = ~clk;\nendmodule\n")
    with pytest.raises(logic.BenchError, match="longer than"):
        logic.simulate("endless_tb", [endless], tmp_path, run_seconds=2)


def test_reset_test_runs_clean(tmp_path):
    icarus()
    text = logic.simulate("reset_tb", logic.BENCHES["reset_tb"], tmp_path)
    assert logic.parse_reset(text) == 0
