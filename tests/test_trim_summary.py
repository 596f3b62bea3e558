"""Trim mismatch summary against hand-made run folders."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_summary  # noqa: E402

CORNER = "ff_hot"


def command_log(threshold, after, cover, step, sign=0, magnitude=3):
    return (f"controller code: sign {sign}, magnitude {magnitude}, first decision 0\n"
            "ngspice runs: 9\n"
            f"threshold at trim -1: {threshold - step:.2f} mV\n"
            f"threshold at trim +0: {threshold:.2f} mV\n"
            f"threshold at trim +1: {threshold + step:.2f} mV\n"
            f"offset_before_mv={abs(threshold):.3f}\n"
            f"offset_after_mv={after:.3f}\n"
            f"cover_mv={cover:.3f}\n"
            f"step_mv={step:.3f}\n")


def run_folder(tmp_path, samples, nominal=(0.2, 0.9, 15.0, 2.1)):
    spec = tmp_path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for number, figures in samples.items():
        rows.append(f"offset_before_trim,{CORNER} sample {number},{abs(figures[0]):.3f},mV,schematic")
        folder = spec / "trim" / f"{CORNER}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_log(*figures))
    if nominal is not None:
        folder = spec / "trim" / CORNER
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_log(*nominal))
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec


def test_extremes_and_signed_spread(tmp_path, capsys):
    samples = {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6), 3: (6.0, 0.2, 7.5, 2.4)}
    spec = run_folder(tmp_path, samples, nominal=(0.2, 0.9, 15.0, 2.1))
    print(f"summary of {spec}")
    assert trim_summary.main([str(spec), CORNER]) == 0
    output = capsys.readouterr().out
    assert "worst offset before trim: 8.000 mV, sample 2" in output
    assert "worst offset after trim: 1.500 mV, sample 2" in output
    assert "least cover: 3.000 mV, sample 2" in output
    assert "largest step: 2.600 mV, sample 2" in output
    assert "mean 0.67 mV, sigma 7.57 mV" in output
    assert "mean magnitude 6.00 mV" in output
    assert "nominal sample: offset_before_mv=0.200" in output


def test_summary_keeps_a_negative_cover(tmp_path):
    samples = {1: (4.0, 0.5, 9.0, 2.2), 2: (-19.0, 4.1, -2.5, 2.6)}
    summary = trim_summary.summarize(
        {number: trim_summary.read_sample(command_log(*figures), str(number)) for number, figures in samples.items()})
    assert summary["cover"] == (pytest.approx(-2.5), 2)


def test_missing_figure_fails(tmp_path, capsys):
    print("sample 2 run without the step sweep")
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)})
    log = spec / "trim" / f"{CORNER}_sample_2" / "command.log"
    log.write_text(log.read_text().replace("step_mv=2.600\n", ""))
    assert trim_summary.main([str(spec), CORNER]) == 1
    assert "sample 2: 0 lines of step_mv, run with TRIM_SAMPLE_STEPS=1" in capsys.readouterr().err


def test_failed_sample_run_fails(tmp_path):
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)})
    (spec / "trim" / f"{CORNER}_sample_2" / "command.log").write_text("trim: cal_done never rose\n")
    assert trim_summary.main([str(spec), CORNER]) == 1


def test_missing_sample_folder_fails(tmp_path):
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)})
    (spec / "trim" / f"{CORNER}_sample_1" / "command.log").unlink()
    assert trim_summary.main([str(spec), CORNER]) == 1


def test_no_samples_at_the_corner_fails(tmp_path):
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)})
    assert trim_summary.main([str(spec), "ss_cold"]) == 1


def test_short_run_fails(tmp_path):
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)})
    assert trim_summary.main([str(spec), CORNER, "--samples", "2"]) == 0
    assert trim_summary.main([str(spec), CORNER, "--samples", "3"]) == 1


def test_missing_nominal_run_fails(tmp_path):
    spec = run_folder(tmp_path, {1: (4.0, 0.5, 9.0, 2.2), 2: (-8.0, 1.5, 3.0, 2.6)}, nominal=None)
    assert trim_summary.main([str(spec), CORNER]) == 1
