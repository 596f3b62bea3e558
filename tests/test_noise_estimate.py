"""Noise estimate on known spectra, waveforms and case files."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_estimate  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
FREQUENCY = np.logspace(5, 11, 301)


# Band integration

@pytest.mark.parametrize("density", [10e-9, 3.3e-9, 40e-9])
def test_flat_density_gives_known_rms(density):
    print(f"flat {density:g} V/rtHz from 1 MHz to 1 GHz")
    rms = noise_estimate.band_rms(FREQUENCY, np.full_like(FREQUENCY, density), 1e6, 1e9)
    expected = density * np.sqrt(1e9 - 1e6)
    assert rms == pytest.approx(expected, rel=1e-3)
    assert rms != pytest.approx(2 * expected, rel=0.2)
    assert rms != pytest.approx(expected / np.sqrt(2), rel=0.1)


def test_flicker_density_gives_known_rms():
    # power K/f integrates to K ln(high/low)
    constant = 1.5e-9
    density = np.sqrt(constant / FREQUENCY)
    rms = noise_estimate.band_rms(FREQUENCY, density, 1e6, 3e9)
    assert rms == pytest.approx(np.sqrt(constant * np.log(3e9 / 1e6)), rel=1e-6)


def test_band_edges_between_sweep_points():
    density = np.full_like(FREQUENCY, 5e-9)
    rms = noise_estimate.band_rms(FREQUENCY, density, 1.234e6, 2.345e9)
    assert rms == pytest.approx(5e-9 * np.sqrt(2.345e9 - 1.234e6), rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e6, 1e6), (1e9, 1e6), (1e4, 1e9), (1e6, 1e12), (0, 1e9)])
def test_band_outside_the_sweep_or_empty_fails(low, high):
    print(f"band {low:g} to {high:g} Hz")
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.band_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-8), low, high)


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-9, np.inf])
def test_bad_density_fails(bad):
    density = np.full_like(FREQUENCY, 1e-8)
    density[150] = bad
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.band_rms(FREQUENCY, density, 1e6, 1e9)


def test_falling_frequency_fails():
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.band_rms(FREQUENCY[::-1], np.full_like(FREQUENCY, 1e-8), 1e6, 1e9)


def test_band_is_half_over_t_int():
    low, high = noise_estimate.noise_band(100e-12)
    assert low == noise_estimate.LOW_HZ
    assert high == pytest.approx(5e9)


@pytest.mark.parametrize("t_int", [0.0, -1e-10, np.nan, 1e-6])
def test_band_from_bad_t_int_fails(t_int):
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.noise_band(t_int)


def test_density_is_interpolated_on_log_scales():
    density = 1e-5 / np.sqrt(FREQUENCY)
    assert noise_estimate.density_at(FREQUENCY, density, 3.7e7)[0] == pytest.approx(1e-5 / np.sqrt(3.7e7), rel=1e-9)


# Integration time

def integration_waveform(sae_ns=2.0, fall_start_ns=2.1, fall_ns=0.4, rises=True, falls=True):
    """SAE rising over 0.1 ns from sae_ns, the integrating nodes falling linearly from VDD to 0."""
    time = np.linspace(0, 5e-9, 5001)
    sae = np.clip((time - sae_ns * 1e-9) / 0.1e-9, 0, 1) * VDD if rises else np.zeros_like(time)
    ramp = np.clip((time - fall_start_ns * 1e-9) / (fall_ns * 1e-9), 0, 1)
    intp = VDD * (1 - ramp) if falls else np.full_like(time, VDD)
    intn = intp + 0.004 * ramp
    return time, sae, intp, intn


def expected_fall_ns(fall_ns):
    """Common mode VDD - r (VDD - 0.002) through VDD/2, from the start of the fall."""
    return fall_ns * (VDD / 2) / (VDD - 0.002)


@pytest.mark.parametrize("fall_ns", [0.4, 0.8, 0.1])
def test_known_integration_time(fall_ns):
    print(f"fall over {fall_ns} ns")
    time, sae, intp, intn = integration_waveform(fall_ns=fall_ns)
    t_int, middle = noise_estimate.integration_time(time, sae, intp, intn, VDD, 1e-9, 4.5e-9)

    # SAE passes VDD/2 at 2.05 ns and the fall starts at 2.1 ns
    expected = 0.05 + expected_fall_ns(fall_ns)
    assert t_int == pytest.approx(expected * 1e-9, abs=1e-14)
    assert t_int != pytest.approx(2 * expected * 1e-9, rel=0.2)
    share = (2.05 + expected / 2 - 2.1) / fall_ns
    assert middle == pytest.approx(VDD - max(share, 0) * (VDD - 0.002), abs=1e-3)


@pytest.mark.parametrize("rises, falls", [(False, True), (True, False)])
def test_missing_edge_fails(rises, falls):
    time, sae, intp, intn = integration_waveform(rises=rises, falls=falls)
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.integration_time(time, sae, intp, intn, VDD, 1e-9, 4.5e-9)


def test_nodes_already_low_at_sae_fail():
    time, sae, intp, intn = integration_waveform(fall_start_ns=1.2)
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.integration_time(time, sae, intp, intn, VDD, 1e-9, 4.5e-9)


def test_nan_in_the_cycle_fails():
    time, sae, intp, intn = integration_waveform()
    intn[2200] = np.nan
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.integration_time(time, sae, intp, intn, VDD, 1e-9, 4.5e-9)


# Case files and deck

def test_spectrum_table_is_read():
    table = noise_estimate.read_table(CASES / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    assert table["frequency"][3] == pytest.approx(1e8)
    assert table["inoise_spectrum"][3] == pytest.approx(1.04e-8)


@pytest.mark.parametrize("name, wanted", [
    ("noise_spectrum_garbled.txt", ["frequency", "onoise_spectrum"]),
    ("noise_spectrum.txt", ["frequency", "gain"]),
    ("noise_spectrum_missing.txt", ["frequency"]),
])
def test_garbled_or_missing_table_fails(name, wanted):
    print(f"{name}, wanting {wanted}")
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.read_table(CASES / name, wanted)


def test_bias_is_read_and_a_missing_node_fails():
    log = "v(xcolumn.xsa_intp) = 1.597000e+00\nv(xcolumn.xsa_outp) = 1.800000e+00\n"
    assert noise_estimate.read_bias(log, ["xcolumn.xsa_intp"]) == {"xcolumn.xsa_intp": pytest.approx(1.597)}
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.read_bias(log, ["xcolumn.xsa_intn"])


def test_holds_go_inside_the_column():
    text = noise_estimate.held_netlist((CASES / "noise_column.spice").read_text(), 1.5)
    column = text.split(".ends sense_column")[0]
    for line in ("rnoise_hold_outp xsa_outp vdd 10", "rnoise_hold_outn xsa_outn vdd 10",
                 "vnoise_feed xsa_noise_feed vss 1.5000", "lnoise_feed_intp xsa_intp xsa_noise_feed 1000",
                 "lnoise_feed_intn xsa_intn xsa_noise_feed 1000", "vnoise_bridge_in mux_out sa_in 0",
                 "vnoise_bridge_inb mux_outb sa_inb 0"):
        assert line in column
    assert "noise" not in text.split(".ends sense_column")[1]


def test_column_without_its_nodes_fails():
    text = (CASES / "noise_column.spice").read_text().replace("xsa_outn", "xsa_other")
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.held_netlist(text, 1.5)
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.held_netlist(".subckt bitcell a b\n.ends\n", 1.5)


def test_deck_keeps_the_sparse_solver_and_one_thread():
    deck = noise_estimate.noise_deck("tt", Path("/h.spice"), Path("/c.spice"))
    assert ".options sparse" in deck
    assert "klu" not in deck.lower().replace("klu breaks", "")
    assert "set num_threads=1" in deck
    assert "noise v(xcolumn.xsa_intp,xcolumn.xsa_intn) vinput" in deck
    assert "ebl rbl0 common difference 0 0.5" in deck and "eblb rblb0 common difference 0 -0.5" in deck


def test_missing_trim_run_fails(tmp_path, capsys):
    assert noise_estimate.main([str(tmp_path / "tt"), "--out", str(tmp_path / "out")]) == 1
    assert "missing" in capsys.readouterr().err


def test_density_referred_to_the_held_inputs():
    density = np.array([20e-9, 10e-9, 30e-9])
    held = np.array([1.0, 0.9, 0.25])
    assert noise_estimate.held_density(density, held) == pytest.approx([20e-9, 9e-9, 7.5e-9])
    for bad in ([1.0, 0.9], [1.0, 0.0, 0.5], [1.0, float("nan"), 0.5], [1.0, 1.5, 0.5]):
        print(f"held transfer {bad}")
        with pytest.raises(noise_estimate.NoiseError):
            noise_estimate.held_density(density, np.array(bad))
