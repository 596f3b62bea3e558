"""Read SNM post script on butterflies with known squares."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import snm  # noqa: E402

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)
RAMP_V = 1e-3


def step_inverter(inputs, threshold):
    """Near-ideal inverter, switching over 1 mV at threshold."""
    return VDD * np.clip((threshold + RAMP_V / 2 - inputs) / RAMP_V, 0.0, 1.0)


def write_butterfly(folder, qb_of_q, q_of_qb, sweep=SWEEP, header=" v-sweep v(xa.qb) v(xb.q)"):
    path = folder / snm.FILE_NAME
    lines = [header] + [f" {s:.10e}  {a:.10e}  {b:.10e}" for s, a, b in zip(sweep, qb_of_q, q_of_qb)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py")], env=environment,
                          capture_output=True, text=True)


def figure(output):
    for line in output.splitlines():
        if line.startswith("read_snm_mv ="):
            return float(line.split("=")[1])
    raise AssertionError(f"no read_snm_mv in {output!r}")


@pytest.mark.parametrize("threshold_a, threshold_b", [(0.8, 0.7), (0.7, 0.8)])
def test_step_butterfly_both_orders(threshold_a, threshold_b):
    # q-low lobe is [0, ta] by [tb, VDD], q-high lobe is [ta, VDD] by [0, tb]
    print(f"step inverters at {threshold_a} and {threshold_b} V")
    q_low, q_high = snm.lobe_squares(SWEEP, step_inverter(SWEEP, threshold_a), step_inverter(SWEEP, threshold_b))
    assert q_low == pytest.approx(min(threshold_a, VDD - threshold_b), abs=3e-3)
    assert q_high == pytest.approx(min(VDD - threshold_a, threshold_b), abs=3e-3)


@pytest.mark.parametrize("threshold_a, threshold_b", [(0.8, 0.7), (0.7, 0.8)])
def test_figure_is_smaller_lobe(tmp_path, threshold_a, threshold_b):
    write_butterfly(tmp_path, step_inverter(SWEEP, threshold_a), step_inverter(SWEEP, threshold_b))
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(700.0, abs=3.0)


def test_latch_without_gain_has_no_margin():
    # two inverters of gain 0.5 cross once, so neither lobe closes
    print("gain 0.5 inverters")
    weak = 1.35 - 0.5 * SWEEP
    assert snm.lobe_squares(SWEEP, weak, weak) == (0.0, 0.0)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


@pytest.mark.parametrize("damage", ["header", "text", "short", "fields", "sweep_end"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"damage: {damage}")
    qb_of_q = step_inverter(SWEEP, 0.8)
    q_of_qb = step_inverter(SWEEP, 0.7)
    path = write_butterfly(tmp_path, qb_of_q, q_of_qb)
    text = path.read_text()
    if damage == "header":
        text = text.replace("v(xb.q)", "v(xb.qb)", 1)
    elif damage == "text":
        text = text.replace("1.8000000000e+00", "nan-ish", 1)
    elif damage == "short":
        text = "\n".join(text.splitlines()[:20]) + "\n"
    elif damage == "fields":
        lines = text.splitlines()
        lines[500] = lines[500].rsplit(" ", 1)[0]
        text = "\n".join(lines) + "\n"
    elif damage == "sweep_end":
        write_butterfly(tmp_path, qb_of_q[:1500], q_of_qb[:1500], sweep=SWEEP[:1500])
        text = path.read_text()
    path.write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
