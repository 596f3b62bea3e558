"""Macro bench post script on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import macro  # noqa: E402
import macro_bench  # noqa: E402
from rawfile import crossing, read_raw  # noqa: E402

VDD = 1.8
STEP = 10e-12


def ramp(time, start, level_from, level_to, width=50e-12):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def synthetic(access_ns=1.5, current_ma=0.2, differential_mv=300.0, errors_at=None, done_ns=96.0):
    """Waveforms of a macro that reads as the sequence expects."""
    sequence = macro_bench.cycles()
    stop = (sequence[-1]["edge_ns"] + 11) * 1e-9
    time = np.arange(0.0, stop, STEP)
    vectors = {"time": time}
    clock = np.zeros_like(time)
    for cycle in sequence:
        edge = cycle["edge_ns"] * 1e-9
        clock = np.maximum(clock, ramp(time, edge - 25e-12, 0, VDD) - ramp(time, edge + 5e-9 - 25e-12, 0, VDD))
    vectors["clk"] = clock
    vectors["access_en"] = ramp(time, done_ns * 1e-9, 0, VDD)
    sae = np.zeros_like(time)
    for cycle in sequence:
        if cycle["expect"] is not None:
            edge = cycle["edge_ns"] * 1e-9
            sae = np.maximum(sae, ramp(time, edge + 1e-9, 0, VDD) - ramp(time, edge + 5e-9, 0, VDD))
    vectors["xcore.sae"] = sae
    for bit in range(macro_bench.BITS):
        level = np.zeros_like(time)
        value = 0
        for cycle in sequence:
            if cycle["expect"] is None:
                continue
            target = cycle["expect"][bit]
            if errors_at is not None and (cycle["index"], bit) in errors_at:
                target = 1 - target
            if target != value:
                moment = cycle["edge_ns"] * 1e-9 + access_ns * 1e-9 - 25e-12
                level = np.where(time >= moment, ramp(time, moment, value * VDD, target * VDD), level)
                value = target
        vectors[f"dout{bit}"] = level
        vectors[f"xcore.xsense{bit}.sa_in"] = np.full_like(time, VDD)
        vectors[f"xcore.xsense{bit}.sa_inb"] = np.full_like(time, VDD)
        for cycle in sequence:
            if cycle["expect"] is None:
                continue
            edge = cycle["edge_ns"] * 1e-9
            window = (time > edge + 0.5e-9) & (time < edge + 5e-9)
            side = "sa_inb" if cycle["expect"][bit] == 1 else "sa_in"
            vectors[f"xcore.xsense{bit}.{side}"][window] = VDD - differential_mv * 1e-3
    vectors["i(vsupply)"] = np.full_like(time, -current_ma * 1e-3)
    return vectors


def cell_log(flip=()):
    preset = macro_bench.preset()
    lines = []
    for row in range(macro_bench.ROWS):
        for column in range(macro_bench.ROWS):
            value = preset[row][column]
            if (row, column) in flip:
                value = 1 - value
            lines.append(f"cell_r{row}c{column}          =  {value * VDD:e}")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def clean():
    return synthetic()


def test_clean_macro_reads_without_errors(clean):
    print("clean synthetic macro")
    results = macro.figures(clean, cell_log(), VDD)
    assert results["bit_errors"] == 0
    assert results["early_changes"] == 0
    assert results["access_ns"] == pytest.approx(1.5, abs=0.03)
    assert results["supply_ma"] == pytest.approx(0.2, rel=1e-3)
    assert results["sae_differential_mv"] == pytest.approx(300.0, abs=1.0)


def test_access_time_scales_and_picks_the_worst():
    print("slower outputs give a longer access time")
    results = macro.figures(synthetic(access_ns=3.0), cell_log(), VDD)
    assert results["access_ns"] == pytest.approx(3.0, abs=0.03)


def test_current_is_not_off_by_two():
    results = macro.figures(synthetic(current_ma=0.4), cell_log(), VDD)
    assert results["supply_ma"] == pytest.approx(0.4, rel=1e-3)


def test_wrong_bits_are_counted():
    sequence = macro_bench.cycles()
    reads = [cycle["index"] for cycle in sequence if cycle["expect"] is not None]
    flipped = {(reads[3], 0), (reads[40], 2), (reads[-1], 3)}
    print(f"flipping {len(flipped)} read bits")
    results = macro.figures(synthetic(errors_at=flipped), cell_log(), VDD)
    assert results["bit_errors"] >= 3


def test_early_changes_in_both_directions():
    preset = macro_bench.preset()
    ones = [(r, c) for r in range(16) for c in range(16) if preset[r][c] == 1][:2]
    zeros = [(r, c) for r in range(16) for c in range(16) if preset[r][c] == 0][:3]
    cells = macro.read_cells(cell_log(flip=set(ones + zeros)), 16, 16)
    assert macro.early_changes(cells, preset, VDD) == 5


def test_wrong_sign_differential_is_negative():
    results = macro.figures(synthetic(differential_mv=-120.0), cell_log(), VDD)
    assert results["sae_differential_mv"] == pytest.approx(-120.0, abs=1.0)


def test_late_calibration_fails():
    with pytest.raises(macro.BenchError):
        macro.figures(synthetic(done_ns=600.0), cell_log(), VDD)


def test_missing_cell_measure_fails():
    text = "\n".join(cell_log().splitlines()[:-1])
    with pytest.raises(macro.BenchError):
        macro.read_cells(text, 16, 16)


def test_missing_vector_fails(clean):
    broken = dict(clean)
    del broken["dout2"]
    with pytest.raises(KeyError):
        macro.figures(broken, cell_log(), VDD)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time, "vsupply#branch": -time})
    vectors = read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["out"], 2 * time)
    assert np.allclose(vectors["i(vsupply)"], -time)


def test_truncated_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-40])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "b.raw")


def test_crossing_direction_and_order():
    time = np.linspace(0, 10, 101)
    wave = np.where(time < 5, time / 5, 2 - time / 5)
    assert crossing(time, wave, 0.5, 0, 10, rising=True) == pytest.approx(2.5)
    assert crossing(time, wave, 0.5, 0, 10, rising=False) == pytest.approx(7.5)
    assert crossing(time, wave, 0.5, 3, 10, rising=True) is None
