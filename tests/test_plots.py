"""Datasheet plots on a missing run and on a synthetic raw file."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

VDD = 1.8
NODES = ["clk", "xcore.sae", "xcore.xsense0.sa_in", "xcore.xsense0.sa_inb", "dout0"]


def write_raw(path, time, vectors):
    """Binary ngspice raw file, one row of doubles a time point."""
    names = ["time", *vectors]
    lines = ["Title: synthetic read cycles", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(vectors, start=1)]
    table = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def synthetic_vectors():
    time = np.arange(740e-9, 810e-9, 0.1e-9)
    clock = VDD * (((time * 1e9) % 10) < 5)
    vectors = {"clk": clock, "xcore.sae": np.roll(clock, 15), "xcore.xsense0.sa_in": VDD - 0.6 * clock,
               "xcore.xsense0.sa_inb": VDD - 0.2 * clock, "dout0": VDD * (time > 782e-9)}
    return time, vectors


def test_missing_run_fails(tmp_path):
    print("running plots.py on an absent folder")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), str(tmp_path / "absent"),
                             "--out", str(tmp_path / "figures")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "figures").exists()


def test_synthetic_raw_gives_png(tmp_path):
    print("plotting a synthetic raw file")
    raw = tmp_path / "macro.raw"
    write_raw(raw, *synthetic_vectors())
    png = tmp_path / "read_cycle_tt.png"
    plots.plot_read_cycle(raw, "synthetic", png)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < plots.SIZE_LIMIT_BYTES


@pytest.mark.parametrize("damage", ["truncate", "drop_node", "short_run"])
def test_damaged_raw_fails(tmp_path, damage):
    print(f"plotting a raw file with damage: {damage}")
    time, vectors = synthetic_vectors()
    if damage == "drop_node":
        del vectors["xcore.sae"]
    if damage == "short_run":
        keep = time < 790e-9
        time, vectors = time[keep], {name: values[keep] for name, values in vectors.items()}
    raw = tmp_path / "macro.raw"
    write_raw(raw, time, vectors)
    if damage == "truncate":
        raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(plots.PlotError):
        plots.plot_read_cycle(raw, "synthetic", tmp_path / "read_cycle_tt.png")
    assert not (tmp_path / "read_cycle_tt.png").exists()


def test_write_margin_trials_known_answer(tmp_path):
    print("reading a write-margin log with three trials")
    log = tmp_path / "run.log"
    log.write_text("noise\ntrial drop 0 V flipped 1\ntrial drop 0.9 V flipped 0\ntrial drop 0.45 V flipped 1\n")
    assert plots.read_trials(log) == [(0.0, True), (0.9, False), (0.45, True)]


@pytest.mark.parametrize("text", ["no trials at all\n", "trial drop x V flipped 1\n", "trial drop 0.4 V flipped 2\n",
                                  "trial drop 0.4 V\n"])
def test_write_margin_garbled_log_fails(tmp_path, text):
    print(f"reading a garbled write-margin log: {text.strip()!r}")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_trials(log)


def values_text(rows):
    return "row,where,value,unit,netlist\n" + "".join(
        f"read_access_time,{corner} vdd=1.8,{value},ns,schematic\n" for corner, value in rows)


def test_access_by_corner_known_answer(tmp_path):
    print("reading read access times of five corners from values.csv")
    values = tmp_path / "values.csv"
    rows = [("tt", 2.78), ("ss_cold", 4.30), ("ff_hot", 2.18), ("sf_cold", 3.68), ("fs_hot", 2.55)]
    values.write_text(values_text(rows) + "supply_current,tt vdd=1.8,0.325,mA,schematic\n")
    assert plots.read_access(values) == dict(rows)


def test_access_missing_corner_or_garbled_fails(tmp_path):
    print("reading values.csv with a corner missing, then with a garbled value")
    values = tmp_path / "values.csv"
    values.write_text(values_text([("tt", 2.78), ("ss_cold", 4.30)]))
    with pytest.raises(plots.PlotError):
        plots.read_access(values)
    values.write_text(values_text([("tt", "fast"), ("ss_cold", 4.30), ("ff_hot", 2.18), ("sf_cold", 3.68),
                                   ("fs_hot", 2.55)]))
    with pytest.raises(plots.PlotError):
        plots.read_access(values)
    values.write_text("")
    with pytest.raises(plots.PlotError):
        plots.read_access(values)
