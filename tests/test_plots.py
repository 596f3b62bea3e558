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
