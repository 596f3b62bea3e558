"""Offset share study: study copy, statistics and refused inputs."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import offset_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMED = {
    "input_pair": ("sense_amp", {"xinp", "xinn"}),
    "nfet_latch": ("sense_amp", {"xlnp", "xlnn"}),
    "pfet_latch": ("sense_amp", {"xlpp", "xlpn"}),
    "read_mux": ("column_mux", {"xrp0", "xrn0"}),
    "resets": ("sense_amp", {"xrip", "xrin", "xrop", "xron"}),
}


def devices(texts):
    """Kit transistor lines by (subcircuit, instance)."""
    found = {}
    for text in texts.values():
        subcircuit = None
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == ".subckt":
                subcircuit = words[1]
            elif words and words[0].startswith("x") and "sky130_fd_pr__" in line:
                found[(subcircuit, words[0])] = line
    return found


def expected_in_group(group, subcircuit, instance):
    trim_unit = subcircuit == "sense_amp" and re.match(r"x(up|un|fix)", instance) is not None
    named = trim_unit or any(
        subcircuit == owner and instance in members for owner, members in NAMED.values())
    if group == "all":
        return True
    if group == "rest":
        return not named
    if group == "trim_units":
        return trim_unit
    owner, members = NAMED[group]
    return subcircuit == owner and instance in members


def other_lines(texts):
    return [line for text in texts.values() for line in text.splitlines() if "sky130_fd_pr__" not in line]


# study copy

@pytest.mark.parametrize("group", offset_shares.ALL_GROUPS)
def test_mult_goes_on_exactly_the_devices_outside_the_group(group):
    circuits = offset_shares.load_circuits()
    texts, kept = offset_shares.quiet_outside(circuits, group)
    before, after = devices(circuits), devices(texts)
    inside = {key for key in before if expected_in_group(group, *key)}
    print(f"{group}: {len(inside)} devices keep their mismatch, {len(before) - len(inside)} quieted")
    assert inside
    assert set(kept) == inside
    assert after.keys() == before.keys()
    for key, line in before.items():
        if key in inside:
            assert after[key] == line
        else:
            assert after[key] == f"{line.rstrip()} mult={offset_shares.QUIET_MULT}"
    assert other_lines(texts) == other_lines(circuits)


def test_write_driver_inverter_is_not_the_input_pair():
    texts, kept = offset_shares.quiet_outside(offset_shares.load_circuits(), "input_pair")
    assert sorted(kept) == [("sense_amp", "xinn"), ("sense_amp", "xinp")]
    driver = [line for (subcircuit, _), line in devices(texts).items() if subcircuit == "write_driver"]
    assert driver and all(line.endswith("mult=1e8") for line in driver)


@pytest.mark.parametrize("width, length, diffusion, perimeter", [(16, 0.25, "4.64", "32.58"), (8, 0.5, "2.32", "16.58")])
def test_input_pair_resize_touches_the_pair_only(width, length, diffusion, perimeter):
    circuits = offset_shares.load_circuits()
    resized = offset_shares.resize_input_pair(circuits, width, length)
    before, after = devices(circuits), devices(resized)
    for key, line in before.items():
        if key[0] == "sense_amp" and key[1] in NAMED["input_pair"][1]:
            words = after[key].split()
            assert f"w={width:g}" in words and f"l={length:g}" in words
            assert f"ad={diffusion}" in words and f"as={diffusion}" in words
            assert f"pd={perimeter}" in words and f"ps={perimeter}" in words
        else:
            assert after[key] == line


def test_wiring_lands_in_the_amplifier():
    circuits = offset_shares.load_circuits()
    wired = offset_shares.add_wiring(circuits, offset_shares.parse_wiring(["outp=12.5", "sa_in=0"]))
    amplifier = wired["sense_amp"]
    body = amplifier[:amplifier.index("\n.ends")]
    assert "cwire_intp intp vss 38f" in body and "cwire_outp outp vss 12.5f" in body
    assert "cwire_sa_in " not in amplifier
    assert {name: text for name, text in wired.items() if name != "sense_amp"} == \
        {name: text for name, text in circuits.items() if name != "sense_amp"}


# figures

VALUES = [1.0, -2.0, 3.0, -4.0, 5.0]


@pytest.mark.parametrize("order", [1, -1])
def test_statistics_of_a_known_list(order):
    mean, sigma, worst = offset_shares.statistics(VALUES[::order])
    assert mean == pytest.approx(0.6)
    assert sigma == pytest.approx(np.sqrt(53.2 / 4))
    assert worst == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_unresolved_band_counts_at_its_far_edge(order):
    values, spreads = [-6.0, 2.0, 5.9], [0.0, 0.0, 0.3]
    mean, sigma, worst = offset_shares.statistics(values[::order], spreads[::order])
    assert mean == pytest.approx(0.6333333)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert worst == pytest.approx(6.2)


def test_trim_reach_of_known_ends():
    reach, step = offset_shares.trim_reach(15.0, -14.0)
    assert reach == pytest.approx(14.5)
    assert step == pytest.approx(29.0 / 14)


# refused inputs

@pytest.mark.parametrize("values, spreads", [([3.0], None), ([1.0, np.nan], None), ([], None),
                                             ([1.0, 2.0], [0.1]), ([1.0, 2.0], [0.1, -0.1])])
def test_statistics_refuse_too_few_or_bad_values(values, spreads):
    with pytest.raises(offset_shares.StudyError):
        offset_shares.statistics(values, spreads)


@pytest.mark.parametrize("item", ["intp=abc", "intp", "intp=-3", "intp=nan", "=5"])
def test_garbled_wiring_fails(item):
    with pytest.raises(offset_shares.StudyError):
        offset_shares.parse_wiring([item])


def test_wiring_on_an_unknown_node_fails():
    with pytest.raises(offset_shares.StudyError, match="no node"):
        offset_shares.add_wiring(offset_shares.load_circuits(), {"nokit_node": 5.0})


@pytest.mark.parametrize("text", ["1-x", "30-1", "1,1", "", "1,,2"])
def test_garbled_seeds_fail(text):
    with pytest.raises(offset_shares.StudyError):
        offset_shares.parse_seeds(text)


def test_seed_list_and_range():
    assert offset_shares.parse_seeds("1-3,7") == [1, 2, 3, 7]


def test_continued_device_line_fails():
    circuits = {"sense_amp": (CASES / "offset_shares_continued_device.spice").read_text()}
    with pytest.raises(offset_shares.StudyError, match="continues"):
        offset_shares.quiet_outside(circuits, "nfet_latch")


def test_device_that_already_sets_mult_fails():
    circuits = offset_shares.load_circuits()
    circuits["precharge"] = circuits["precharge"].replace("w=0.5 l=0.15", "w=0.5 l=0.15 mult=2")
    with pytest.raises(offset_shares.StudyError, match="already sets mult"):
        offset_shares.quiet_outside(circuits, "all")


def test_group_that_matches_nothing_fails():
    circuits = offset_shares.load_circuits()
    circuits["sense_amp"] = "\n".join(line for line in circuits["sense_amp"].splitlines()
                                      if not line.startswith(("xinp", "xinn")))
    with pytest.raises(offset_shares.StudyError, match="matches no device"):
        offset_shares.quiet_outside(circuits, "input_pair")


def test_unknown_group_fails():
    with pytest.raises(offset_shares.StudyError, match="unknown group"):
        offset_shares.quiet_outside(offset_shares.load_circuits(), "nokit")


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(offset_shares.StudyError, match="missing"):
        offset_shares.load_circuits(tmp_path)


def test_header_without_supply_fails():
    with pytest.raises(offset_shares.StudyError, match="vdd"):
        offset_shares.header_supply(CASES / "offset_shares_header_no_vdd.spice")


def test_missing_header_fails(tmp_path):
    with pytest.raises(offset_shares.StudyError, match="missing"):
        offset_shares.header_supply(tmp_path / "header.spice")


def test_header_with_mismatch_on_fails():
    with pytest.raises(offset_shares.StudyError, match="mismatch is not off"):
        offset_shares.header_supply(CASES / "offset_shares_header_mismatch_on.spice")
