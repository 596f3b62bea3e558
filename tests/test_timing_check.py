"""Timing check deck: measure selection and saved nodes."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import timing_check  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = ["pre_lead_ps", "sae_minus_rwl_ps", "pre_lag_ps"]
DATASHEET = ["clk_to_q_ps", "clk_to_wl_ps", "clk_to_rwl_ps", "clk_to_sae_ps", "clk_to_sae_cal_ps", "bitline_100mv_ps"]


def case_lines():
    return (CASES / "timing_measures.txt").read_text().splitlines()


def names(lines):
    return list(timing_check.measure_names(lines))


def deck_measures(text):
    return [line for line in text.splitlines() if line.startswith(".meas ")]


def deck_saves(text):
    saves = [line for line in text.splitlines() if line.startswith(".save ")]
    assert len(saves) == 1
    return re.findall(r"v\(([^()]+)\)", saves[0])


def test_selection_follows_the_parameters():
    print("sae_minus_rwl_ps rests on both delays, clk_to_rwl_ps on one")
    assert names(timing_check.select(case_lines(), ["sae_minus_rwl_ps"])) == [
        "clk_rwl_3_start", "clk_rwl_3_end", "clk_rwl_3", "clk_sae_3_start", "clk_sae_3_end", "clk_sae_3",
        "sae_minus_rwl_ps"]
    assert names(timing_check.select(case_lines(), ["clk_to_rwl_ps"])) == [
        "clk_rwl_3_start", "clk_rwl_3_end", "clk_rwl_3", "clk_to_rwl_ps"]
    both = timing_check.select(case_lines(), ["sa_input_mv", "clk_to_rwl_ps"])
    assert both == timing_check.select(case_lines(), ["clk_to_rwl_ps", "sa_input_mv"])
    assert names(both)[-2:] == ["sa_input_3", "sa_input_mv"]


def test_selection_of_a_missing_or_doubled_measure_fails():
    with pytest.raises(ValueError, match="glitch_mv"):
        timing_check.select(case_lines(), ["glitch_mv"])
    doubled = case_lines() + [".meas tran clk_rwl_3 param='clk_rwl_3_end'"]
    with pytest.raises(ValueError, match="twice"):
        timing_check.select(doubled, ["clk_to_rwl_ps"])


def test_saved_nodes_are_those_measured():
    assert timing_check.saved_nodes(case_lines()) == ["clk", "rwl3", "sae", "xsc0.sa_in", "xsc0.sa_inb"]
    with pytest.raises(ValueError):
        timing_check.saved_nodes([".meas tran total param='1+1'"])
    with pytest.raises(ValueError):
        timing_check.saved_nodes([])


def test_committed_deck_keeps_rows_and_datasheet_figures():
    text = (ROOT / "benches" / "timing_check.sp").read_text()
    assert text == timing_check.deck_text()
    figures = names(deck_measures(text))
    print(f"{len(figures)} measures")
    for figure in ROWS + DATASHEET:
        assert figure in figures
    assert timing_check.select(deck_measures(text), ROWS + DATASHEET) == deck_measures(text)
    assert deck_saves(text) == timing_check.saved_nodes(deck_measures(text))
    assert not re.search(r"(?m)^b", text)


def test_model_timing_run_measures_what_the_bench_reads():
    text = model.timing_deck(Path("header.spice"), Path("cells.spice"))
    figures = names(deck_measures(text))
    print(f"{len(figures)} measures")
    for figure in model.TIMING_MEASURES + model.ADDRESS_REGISTERS:
        assert figure in figures
    assert not {"clk_to_wl_ps", "pre_lead_ps", "pre_lag_ps", "sae_minus_rwl_ps", "clk_to_q_ps"} & set(figures)
    assert sorted(deck_saves(text)) == sorted(["clk", "rwl3", "rwl5", "sae", "rbl0", "rblb0", "ca0", "ca1", "ra0",
                                               "ra1", "ra2", "ra3", "xsc0.sa_in", "xsc0.sa_inb", "pre_n",
                                               "dout0"])
    assert ".include header.spice" in text and "$ROOT" not in text and ".control" not in text
