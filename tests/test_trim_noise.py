"""Calibration noise of the trim bench and the comparison of quiet and noisy runs."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402
import trim_noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = "tt"


# Noise draw

@pytest.mark.parametrize("rms", [350e-6, 1e-3])
def test_draw_has_the_asked_rms(rms):
    print(f"rms {rms:g} V")
    values = trim.noise_values(20000, rms, [7, 1])
    assert np.sqrt(np.mean(values ** 2)) == pytest.approx(rms, rel=0.03)
    assert abs(np.mean(values)) < 0.05 * rms


def test_draw_repeats_for_a_seed_and_differs_for_another():
    first = trim.noise_values(trim.CALIBRATION_CYCLES, 400e-6, [4, 1])
    again = trim.noise_values(trim.CALIBRATION_CYCLES, 400e-6, [4, 1])
    other = trim.noise_values(trim.CALIBRATION_CYCLES, 400e-6, [5, 1])
    nominal = trim.noise_values(trim.CALIBRATION_CYCLES, 400e-6, [4, 0])
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert not np.allclose(first, nominal)


@pytest.mark.parametrize("count, rms", [(0, 1e-4), (9, 0.0), (9, -1e-4), (9, np.nan)])
def test_bad_draw_fails(count, rms):
    with pytest.raises(trim.BenchError):
        trim.noise_values(count, rms, [1, 0])


def test_seed_comes_from_the_header():
    sample = (CASES / "trim_header_sample.spice").read_text()
    nominal = (CASES / "trim_header_nominal.spice").read_text()
    assert trim.noise_seed(sample, True) == [4, 1]
    assert trim.noise_seed(nominal, False) == [1, 0]


@pytest.mark.parametrize("text", ["* no seed\n.param vdd=1.8\n", ".option seed=1\n.option seed=2\n", ".option seed=x\n"])
def test_header_without_one_seed_fails(text):
    with pytest.raises(trim.BenchError):
        trim.noise_seed(text, True)


@pytest.mark.parametrize("text, expected", [(None, None), ("", None), ("350", 350.0), ("412.5", 412.5)])
def test_setting_is_read(text, expected):
    assert trim.noise_setting(text) == expected


@pytest.mark.parametrize("text", ["0", "-300", "nan", "inf", "loud"])
def test_bad_setting_fails(text):
    with pytest.raises(trim.BenchError):
        trim.noise_setting(text)


# Divider

def test_known_divider():
    # an offset of 0.4 mV at the amplifier input does not enter the slope
    assert trim.divider_ratio([10.0, -10.0], [6.9, -6.1]) == pytest.approx(0.65)


@pytest.mark.parametrize("source, measured", [
    ([10.0, -10.0], [-6.5, 6.5]),
    ([10.0, -10.0], [13.0, -13.0]),
    ([10.0, -10.0], [np.nan, -6.5]),
    ([10.0, 10.0], [6.5, 6.5]),
    ([10.0], [6.5]),
])
def test_swapped_or_bad_divider_fails(source, measured):
    print(f"{source} mV at the sources, {measured} mV at the amplifier")
    with pytest.raises(trim.BenchError):
        trim.divider_ratio(source, measured)


# Noise sources

def pwl_value(text, name, moment_ns):
    """Value of a named PWL source at a moment, from its line."""
    line = next(line for line in text if line.startswith(f"{name} "))
    numbers = re.findall(r"(\S+)n (\S+)", line.split("pwl(", 1)[1].rstrip(")"))
    times = [float(time) for time, _ in numbers]
    values = [float(value) for _, value in numbers]
    return float(np.interp(moment_ns, times, values))


def test_each_decision_sees_its_own_value_on_both_bitlines():
    values = [100e-6 * (cycle + 1) * (-1) ** cycle for cycle in range(trim.CALIBRATION_CYCLES)]
    lines, _, _ = trim.calibration_sources()
    noisy = trim.with_noise(lines, values)
    assert "vbl rbl_quiet 0 {vdd}" in noisy and "vblb rblb_quiet 0 {vdd}" in noisy
    assert "vbl rbl_source 0 {vdd}" not in noisy
    for cycle, value in enumerate(values):
        sae = trim.FIRST_RISE_NS + trim.PERIOD_NS * cycle + trim.SAE_DELAY_NS
        for moment in (sae, sae + 0.3, sae + trim.PERIOD_NS / 2 - trim.SAE_DELAY_NS):
            # rbl_source - rbl_quiet and rblb_quiet - rblb_source are each half the differential
            assert pwl_value(noisy, "vnoise_rbl rbl_source rbl_quiet", moment) == pytest.approx(value / 2)
            assert pwl_value(noisy, "vnoise_rblb rblb_quiet rblb_source", moment) == pytest.approx(value / 2)


def test_quiet_sources_are_untouched_without_noise():
    lines, _, _ = trim.calibration_sources()
    assert "vbl rbl_source 0 {vdd}" in lines and "vblb rblb_source 0 {vdd}" in lines
    assert not any(line.startswith("vnoise") or "_quiet" in line for line in lines)


def test_sources_without_bitlines_fail():
    lines, _, _ = trim.calibration_sources()
    with pytest.raises(trim.BenchError):
        trim.with_noise([line for line in lines if not line.startswith("vblb ")], [1e-4] * 9)


def test_divider_probe_is_plus_then_minus():
    lines, stop, reads, source_mv = trim.divider_sources()
    assert source_mv == [trim.DIVIDER_PROBE_MV, -trim.DIVIDER_PROBE_MV]
    assert all(0 < moment < stop for moment in reads)
    assert "vprecharge pre_source 0 0" in lines and "vsae sae_source 0 0" in lines
    half = 0.5e-3 * trim.DIVIDER_PROBE_MV
    assert f"{{vdd{half:+.7f}}}" in next(line for line in lines if line.startswith("vbl "))


# Comparison of quiet and noisy runs

def command_log(code, before, after, noise_uv=None):
    sign, magnitude = int(code[0] == "+"), int(code[1:])
    noise = "" if noise_uv is None else (
        f"calibration noise from TRIM_NOISE_UV: {noise_uv:.1f} uV rms at sa_in - sa_inb (an estimate), "
        "divider 0.6493, 1.0 uV rms at the sources, seed [1, 1]\n")
    return (f"mismatch sample, no inner trim positions\n{noise}"
            f"controller code: sign {sign}, magnitude {magnitude}, first decision 0\n"
            f"threshold at trim +0: {before:.2f} mV\n"
            f"offset_before_mv={abs(before):.3f}\noffset_after_mv={after:.3f}\ncover_mv=12.000\n")


def run_folder(path, samples, noise_uv=None):
    spec = path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for number, (code, before, after) in samples.items():
        rows.append(f"offset_before_trim,{CORNER} sample {number},{abs(before):.3f},mV,extracted")
        folder = spec / "trim" / f"{CORNER}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_log(code, before, after, noise_uv))
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec


QUIET = {1: ("-3", 8.1, 0.4), 2: ("+2", -5.2, 0.9), 3: ("+0", 0.3, 0.3), 4: ("-0", 0.2, 0.2)}
NOISY = {1: ("-3", 8.1, 0.4), 2: ("+1", -5.2, 2.7), 3: ("-1", 0.3, 1.1), 4: ("+0", 0.2, 1.4)}


def test_changed_codes_and_worst_offset(tmp_path, capsys):
    quiet = run_folder(tmp_path / "quiet", QUIET)
    noisy = run_folder(tmp_path / "noisy", NOISY, noise_uv=678.0)
    assert trim_noise.main([str(quiet), str(noisy), CORNER, "--samples", "4"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "calibration noise 678.0 uV rms" in output
    # a sign turned at magnitude zero moves the rounding unit, so it counts as a change
    assert "code changed by the noise in 3 of 4 samples: 2, 3, 4" in output
    assert re.search(r"(?m)^ +4 +0\.200 +-0 +0\.200 +0\.200 +\+0 +1\.400 +code changed$", output)
    assert "worst offset after trim without noise: 0.900 mV, sample 2" in output
    assert "worst offset after trim with noise: 2.700 mV, sample 2" in output


def test_noisy_run_without_noise_fails(tmp_path, capsys):
    quiet = run_folder(tmp_path / "quiet", QUIET)
    noisy = run_folder(tmp_path / "noisy", NOISY)
    assert trim_noise.main([str(quiet), str(noisy), CORNER]) == 1
    assert "no calibration noise" in capsys.readouterr().err


def test_quiet_run_with_noise_fails(tmp_path, capsys):
    quiet = run_folder(tmp_path / "quiet", QUIET, noise_uv=678.0)
    noisy = run_folder(tmp_path / "noisy", NOISY, noise_uv=678.0)
    assert trim_noise.main([str(quiet), str(noisy), CORNER]) == 1
    assert "meant to be quiet" in capsys.readouterr().err


def test_garbled_or_missing_sample_fails(tmp_path, capsys):
    quiet = run_folder(tmp_path / "quiet", QUIET)
    noisy = run_folder(tmp_path / "noisy", NOISY, noise_uv=678.0)
    log = noisy / "trim" / f"{CORNER}_sample_2" / "command.log"
    log.write_text(log.read_text().replace("offset_after_mv=2.700", "offset_after_mv=nan"))
    assert trim_noise.main([str(quiet), str(noisy), CORNER]) == 1
    log.unlink()
    assert trim_noise.main([str(quiet), str(noisy), CORNER]) == 1
    assert trim_noise.main([str(quiet), str(noisy), CORNER, "--samples", "5"]) == 1
    assert "trim_noise:" in capsys.readouterr().err
