"""Kickback measurement on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import kickback  # noqa: E402

VDD = 1.8
SAE_NS = 2.0


def waveform(drop_v, recover=True):
    """An input at VDD that dips by drop_v 0.2 ns after SAE and, if asked, recovers by half."""
    time = np.linspace(0, 6e-9, 601)
    values = np.full_like(time, VDD)
    dip = (time > (SAE_NS + 0.2) * 1e-9)
    values[dip] = VDD - drop_v
    if recover:
        values[time > (SAE_NS + 1.0) * 1e-9] = VDD - drop_v / 2
    return time, values


@pytest.mark.parametrize("drop", [0.5, 0.12, 0.003])
def test_known_drop_is_measured(drop):
    print(f"drop {drop} V")
    time, values = waveform(drop)
    measured = kickback.input_drop(time, values, SAE_NS * 1e-9, 5e-9)
    assert measured == pytest.approx(drop, rel=1e-6)
    assert measured != pytest.approx(2 * drop, rel=0.1)


def test_rise_is_no_drop():
    time, values = waveform(-0.2, recover=False)
    assert kickback.input_drop(time, values, SAE_NS * 1e-9, 5e-9) == pytest.approx(0.0, abs=1e-12)


def test_drop_is_taken_from_the_level_at_the_window_start():
    time, values = waveform(0.3, recover=False)
    values = values - 0.1 * (time > 1e-9)
    assert kickback.input_drop(time, values, SAE_NS * 1e-9, 5e-9) == pytest.approx(0.3, rel=1e-6)


def test_drop_outside_the_window_is_not_counted():
    time, values = waveform(0.4)
    assert kickback.input_drop(time, values, 0.0, 1.5e-9) == pytest.approx(0.0, abs=1e-12)


def test_empty_window_fails():
    time, values = waveform(0.4)
    with pytest.raises(kickback.KickbackError):
        kickback.input_drop(time, values, 3e-9, 3e-9)


def test_nan_fails():
    time, values = waveform(0.4)
    values[300] = np.nan
    with pytest.raises(kickback.KickbackError):
        kickback.input_drop(time, values, SAE_NS * 1e-9, 5e-9)


@pytest.mark.parametrize("drops, expected", [
    ({"sa_in": 0.31, "sa_inb": 0.52}, ("sa_inb", 0.52)),
    ({"sa_inb": 0.52, "sa_in": 0.31}, ("sa_inb", 0.52)),
    ({"sa_in": 0.52, "sa_inb": 0.31}, ("sa_in", 0.52)),
    ({"sa_inb": 0.31, "sa_in": 0.52}, ("sa_in", 0.52)),
    ({"sa_in": -0.05, "sa_inb": 0.01}, ("sa_inb", 0.01)),
])
def test_worst_drop_is_picked_in_either_order(drops, expected):
    print(f"drops {drops}")
    assert kickback.worst(drops) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.worst({})


def test_unresolved_latch_is_no_decision():
    assert kickback.outcome(1.2, 1.1, 1.8, VDD) is None
    assert kickback.outcome(1.8, 0.0, 0.9, VDD) is None
    assert kickback.outcome(1.8, 0.0, 0.0, VDD) is None
    assert kickback.outcome(1.8, 0.0, 1.8, VDD) == 1
    assert kickback.outcome(0.0, 1.8, 0.0, VDD) == 0


def run_bisection(search, decide):
    for _ in range(kickback.MAX_RUNS):
        probes = search.probes()
        if not probes:
            return search
        search.record([(probe, decide(probe)) for probe in probes])
    raise AssertionError("search did not finish")


@pytest.mark.parametrize("offset", [3.37, -12.5, 0.02, 45.0])
def test_bisection_finds_known_offset(offset):
    search = run_bisection(kickback.Bisection("case", True), lambda value: int(value > offset))
    assert search.converged
    assert search.midpoint == pytest.approx(offset, abs=kickback.trim.RESOLUTION_MV)


def test_unresolved_probes_never_narrow_the_bracket():
    offset, slow_mv = 1.3, 4.0

    def decide(value):
        return None if abs(value - offset) < slow_mv else int(value > offset)

    search = run_bisection(kickback.Bisection("case", True), decide)
    assert not search.converged
    assert search.low <= offset <= search.high
    assert search.high - search.low >= slow_mv
    assert "unresolved" in search.summary()


def test_unresolved_bracket_end_fails():
    search = kickback.Bisection("case", True)
    with pytest.raises(kickback.KickbackError):
        search.record([(probe, None) for probe in search.probes()])


def test_non_monotonic_decisions_fail():
    search = kickback.Bisection("case", True)
    probes = search.probes()
    decisions = [0, 1, 0, 1, 1, 1, 1]
    with pytest.raises(kickback.KickbackError):
        search.record(list(zip(probes, decisions)))


def test_trim_log_without_offset_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.driven_offset("controller code: sign 0, magnitude 0\n")
    assert kickback.driven_offset("threshold at trim +0: -0.45 mV\noffset_before_mv=0.450\n") == (-0.45, 0.45)
