"""Latch study measurements on synthetic waveforms."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import latch_study  # noqa: E402

VDD = 1.8
STEP_S = 1e-12
# SAE of the judged cycle crosses mid-rail halfway up its 0.1 ns ramp
SAE_RISE_S = ((latch_study.CYCLES - 1) * latch_study.PERIOD_NS + latch_study.SAE_DELAY_NS + 0.05) * 1e-9


def ramp(time, points):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def cycle_wave(resolve_ns, decision=1, tau_ns=0.1, differential_mv=0.0, kick_mv=0.0):
    """One study run: SAE pulses as the deck drives them and a latch that splits exponentially
    from 1 mV with time constant tau_ns, reaching VDD/2 resolve_ns after SAE."""
    time = np.arange(0.0, latch_study.CYCLES * latch_study.PERIOD_NS * 1e-9, STEP_S)
    sae_points = [(0.0, 0.0)]
    for cycle in range(latch_study.CYCLES):
        start = (cycle * latch_study.PERIOD_NS + latch_study.SAE_DELAY_NS) * 1e-9
        high = start + latch_study.SAE_HIGH_NS * 1e-9
        sae_points += [(start, 0.0), (start + latch_study.EDGE_NS * 1e-9, VDD), (high, VDD),
                       (high + latch_study.EDGE_NS * 1e-9, 0.0)]
    sae_points.append((time[-1], 0.0))
    sae = ramp(time, sae_points)

    # split grows as 1 mV e^(t/tau), shifted so that it passes VDD/2 at the asked time
    elapsed = time - SAE_RISE_S
    growth = np.log(VDD / 2 / 1e-3) * tau_ns * 1e-9
    split = np.where(elapsed > 0, np.minimum(1e-3 * np.exp((elapsed - resolve_ns * 1e-9 + growth) / (tau_ns * 1e-9)),
                                             VDD), 0.0)
    sign = 1 if decision else -1
    outp = VDD / 2 + sign * split / 2
    outn = VDD / 2 - sign * split / 2

    # input pair held at the applied differential, with a kick during SAE
    kicked = (elapsed > 0.2e-9) & (elapsed < 0.4e-9)
    difference = np.full_like(time, differential_mv * 1e-3) + np.where(kicked, kick_mv * 1e-3, 0.0)
    wave = {"time": time, "v(sae)": sae, "v(x1.outp)": outp, "v(x1.outn)": outn,
            "v(sa_in)": VDD / 2 + difference / 2, "v(sa_inb)": VDD / 2 - difference / 2,
            "i(vsupply)": np.zeros_like(time)}
    return wave


# resolve time

@pytest.mark.parametrize("resolve", [0.35, 0.8, 2.5])
def test_known_resolve_time(resolve):
    measured, sae_at = latch_study.resolve_ns(cycle_wave(resolve), VDD)
    print(f"resolve {resolve} ns, measured {measured:.4f} ns")
    assert sae_at == pytest.approx(SAE_RISE_S, abs=2 * STEP_S)
    assert measured == pytest.approx(resolve, abs=0.005)


def test_resolve_is_the_same_for_either_decision():
    one, _ = latch_study.resolve_ns(cycle_wave(0.5, decision=1), VDD)
    zero, _ = latch_study.resolve_ns(cycle_wave(0.5, decision=0), VDD)
    assert one == pytest.approx(0.5, abs=0.005)
    assert zero == pytest.approx(one, abs=STEP_S * 1e9)


def test_unresolved_latch_gives_none():
    wave = cycle_wave(0.5)
    wave["v(x1.outp)"] = np.full_like(wave["time"], VDD / 2 + 0.1)
    wave["v(x1.outn)"] = np.full_like(wave["time"], VDD / 2 - 0.1)
    measured, sae_at = latch_study.resolve_ns(wave, VDD)
    assert measured is None
    assert sae_at == pytest.approx(SAE_RISE_S, abs=2 * STEP_S)


def test_growth_time_constant():
    for tau in (0.05, 0.12):
        wave = cycle_wave(1.5, tau_ns=tau)
        _, sae_at = latch_study.resolve_ns(wave, VDD)
        measured = latch_study.growth_ns(wave, VDD, sae_at)
        print(f"tau {tau} ns, measured {measured:.4f} ns")
        assert measured == pytest.approx(tau, rel=0.02)


def test_kickback_against_the_applied_differential():
    wave = cycle_wave(0.5, differential_mv=5.0, kick_mv=-2.0)
    _, sae_at = latch_study.resolve_ns(wave, VDD)
    assert latch_study.kickback_mv(wave, sae_at, 5.0) == pytest.approx(2.0, abs=1e-6)
    assert latch_study.kickback_mv(wave, sae_at, -5.0) == pytest.approx(10.0, abs=1e-6)


def test_supply_charge_of_a_known_pulse():
    wave = cycle_wave(0.5)
    _, sae_at = latch_study.resolve_ns(wave, VDD)
    # 1 mA for 0.1 ns out of the supply source is 100 fC
    pulse = (wave["time"] > sae_at + 1e-9) & (wave["time"] <= sae_at + 1.1e-9)
    wave["i(vsupply)"] = np.where(pulse, -1e-3, 0.0)
    assert latch_study.supply_charge_fc(wave, sae_at) == pytest.approx(100.0, rel=0.02)


# threshold bisection

@pytest.mark.parametrize("threshold", [3.3, -6.1, 0.05])
def test_bisection_finds_a_known_threshold(monkeypatch, tmp_path, threshold):
    applied = {}

    def deck(name, header, variant, millivolts, int_cap, out_cap):
        applied[name] = millivolts
        return name

    def run(folder, name, text, reuse=False):
        return cycle_wave(0.5, decision=int(applied[name] > threshold))

    monkeypatch.setattr(latch_study, "deck", deck)
    monkeypatch.setattr(latch_study, "run", run)
    arguments = SimpleNamespace(int_cap=36.0, out_cap=37.0)
    found = latch_study.bisect(tmp_path, "tt", tmp_path / "header.spice", VDD, "base", arguments)
    print(f"threshold {threshold} mV, found {found:.3f} mV in {len(applied)} runs")
    assert len(applied) == latch_study.BISECTIONS
    assert found == pytest.approx(threshold, abs=20.0 / 2 ** latch_study.BISECTIONS)


# run tables

def test_table_is_loaded_by_column(tmp_path):
    table = tmp_path / "case.txt"
    table.write_text(" time v(sae) v(xcolumn.xsa_outp) v(xcolumn.sa_in)\n"
                     " 0.0 0.0 0.9 0.9\n 1e-12 0.1 1.0 0.8\n 2e-12 0.2 1.1 0.7\n")
    wave = latch_study.load(table)
    assert sorted(wave) == ["time", "v(sa_in)", "v(sae)", "v(x1.outp)"]
    assert wave["v(x1.outp)"][2] == pytest.approx(1.1)
    assert wave["v(sa_in)"][1] == pytest.approx(0.8)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        latch_study.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("body", [
    " time v(sae)\n 0.0 0.0\n 1e-12 0.1 0.5\n",
    " time v(sae)\n 0.0 0.0\n 1e-12 volts\n",
    " time v(sae)\n 0.0 0.0 0.9\n 1e-12 0.1 0.8\n",
    " time v(sae) v(dout)\n 0.0 0.0\n 1e-12 0.1\n",
    " time v(sae)\n",
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_table_fails(tmp_path, body):
    table = tmp_path / "case.txt"
    table.write_text(body)
    with pytest.raises(ValueError):
        latch_study.load(table)


def test_missing_node_fails():
    wave = cycle_wave(0.5)
    del wave["v(x1.outn)"]
    with pytest.raises(KeyError):
        latch_study.resolve_ns(wave, VDD)


def test_run_without_sae_fails():
    wave = cycle_wave(0.5)
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(IndexError):
        latch_study.resolve_ns(wave, VDD)


# Latch fingers of an extracted column

EXTRACTED_LINES = """.subckt sense_column sa_in sa_inb vdd vss
X0 xsa_outp xsa_outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3
X1 vdd xsa_outp xsa_outn vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3
X2 xsa_intp xsa_outp xsa_outn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3
X3 xsa_outp xsa_outn xsa_intn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3
X4 xsa_outn xsa_outp xsa_intp vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3
.ends
"""


def test_latch_fingers_found_by_gate_and_drain():
    fingers = latch_study.latch_fingers(EXTRACTED_LINES)
    assert fingers == {"xlpn": "X0", "xlpp": "X1", "xlnp": "X2", "xlnn": "X3"}


def test_missing_latch_finger_fails():
    text = EXTRACTED_LINES.replace("X3 xsa_outp xsa_outn xsa_intn", "X3 xsa_intn xsa_sae xsa_tail")
    with pytest.raises(SystemExit, match="xlnn"):
        latch_study.latch_fingers(text)
