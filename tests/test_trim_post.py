"""Trim bench measurement functions against a comparator of known offset."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def comparator(offset_mv):
    """Decides 1 once the differential passes its offset."""
    return lambda differential_mv: int(differential_mv > offset_mv)


def run_search(search, decide, rounds=trim.MAX_ROUNDS + trim.MAX_WIDENINGS + 1):
    for _ in range(rounds):
        probes = search.probes()
        if not probes:
            return search.threshold
        search.record([(probe, decide(probe)) for probe in probes])
    raise AssertionError("search did not finish")


@pytest.mark.parametrize("offset", [3.37, -12.5, 0.02, 41.0])
def test_search_finds_known_offset(offset):
    print(f"offset {offset} mV")
    search = trim.Search("case", 0, 0, 0, -60.0, 60.0)
    assert run_search(search, comparator(offset)) == pytest.approx(offset, abs=trim.RESOLUTION_MV)


def test_search_widens_to_an_offset_outside_the_bracket():
    for offset in (9.0, -9.0):
        search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
        assert run_search(search, comparator(offset)) == pytest.approx(offset, abs=trim.RESOLUTION_MV)
        assert search.widenings == 1


def test_search_fails_beyond_its_widenings():
    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    with pytest.raises(trim.BenchError):
        run_search(search, comparator(1000.0))


def test_search_with_inverted_comparator_fails():
    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    with pytest.raises(trim.BenchError):
        run_search(search, lambda differential_mv: int(differential_mv < 1.0))


def test_search_rejects_bad_bookkeeping():
    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    with pytest.raises(trim.BenchError):
        search.record([(-5.0, 0), (0.0, 2), (5.0, 1)])
    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    with pytest.raises(trim.BenchError):
        search.record([(-2.0, 0), (2.0, 1)])
    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    with pytest.raises(trim.BenchError):
        search.threshold
    with pytest.raises(trim.BenchError):
        trim.Search("case", 0, 0, 0, 5.0, -5.0)


def test_unresolved_probe_narrows_like_a_bracket_end():
    print("one unresolved probe between decided ones")
    search = trim.Search("case", 0, 0, 0, -4.0, 4.0)
    search.record([(-4.0, 0), (-2.0, 0), (0.0, 0), (2.0, None), (4.0, 1)])
    assert not search.done
    assert (search.low, search.high) == (0.0, 4.0)


def test_unresolved_band_is_centred():
    print("unresolved band from 1.2 to 2.8 mV, results in both orders")
    for order in (1, -1):
        search = trim.Search("case", 0, 0, 0, -8.0, 8.0)
        rounds = 0
        while search.probes():
            probes = search.probes()
            search.record([(value, None if 1.2 < value < 2.8 else int(value > 2.0)) for value in probes][::order])
            rounds += 1
        assert search.threshold == pytest.approx(2.0, abs=0.5)
        assert 0.0 < search.spread <= 1.0
        assert rounds <= trim.MAX_ROUNDS


def test_unresolved_band_wider_than_two_steps_fails():
    print("nothing resolves between -6 and +6 mV")
    search = trim.Search("case", 0, 0, 0, -12.0, 12.0)
    with pytest.raises(trim.BenchError):
        while search.probes():
            search.record([(value, None if abs(value) < 6.0 else int(value > 0)) for value in search.probes()])


def test_unresolved_probe_below_a_decided_zero_is_dropped():
    print("a slow decision below the threshold does not pull it down")
    search = trim.Search("case", 0, 0, 0, -8.0, 8.0)
    search.record([(-8.0, 0), (-4.0, None), (0.0, 0), (4.0, 1), (8.0, 1)])
    assert not search.done
    assert (search.low, search.high) == (0.0, 4.0)


def test_undecided_bracket_end_widens_outward():
    print("unresolved low end, then unresolved high end")
    search = trim.Search("case", 0, 0, 0, -4.0, 4.0)
    search.record([(-4.0, None), (-2.0, 0), (0.0, 0), (2.0, 1), (4.0, 1)])
    assert (search.low, search.high) == (-20.0, 4.0)
    search = trim.Search("case", 0, 0, 0, -4.0, 4.0)
    search.record([(-4.0, 0), (-2.0, 0), (0.0, 0), (2.0, 1), (4.0, None)])
    assert (search.low, search.high) == (-4.0, 20.0)
    assert trim.decision(0.9, VDD, allow_undecided=True) is None
    with pytest.raises(trim.BenchError):
        trim.decision(float("nan"), VDD, allow_undecided=True)


def test_undecided_bracket_end_fails_beyond_the_widenings():
    print("a bracket end that never resolves")
    search = trim.Search("case", 0, 0, 0, -4.0, 4.0)
    with pytest.raises(trim.BenchError):
        for _ in range(trim.MAX_WIDENINGS + 1):
            low, high = search.low, search.high
            search.record([(low, None), *[(value, 1) for value in search.probes()[1:-1]], (high, 1)])


def test_latched_needs_split_outputs_and_agreeing_dout():
    print("latch outputs and dout")
    assert trim.latched(VDD, 0.0, VDD, VDD) == 1
    assert trim.latched(0.0, VDD, 0.0, VDD) == 0
    assert trim.latched(0.7, 0.6, VDD, VDD) is None
    assert trim.latched(VDD, 0.0, 0.0, VDD) is None
    assert trim.latched(0.0, VDD, VDD, VDD) is None
    assert trim.latched(VDD, 0.5 * VDD + 0.01, VDD, VDD) is None
    with pytest.raises(trim.BenchError):
        trim.latched(float("nan"), 0.0, VDD, VDD)


def test_latch_nodes_follow_the_netlist():
    assert trim.latch_nodes("Cw1 xsa_outp vss 1f\n") == ("xcolumn.xsa_outp", "xcolumn.xsa_outn")
    assert trim.latch_nodes(".subckt sense_column a b\nxsa a b sense_amp\n") == ("xcolumn.xsa.outp", "xcolumn.xsa.outn")


def test_search_round_limit_fails():
    search = trim.Search("case", 0, 0, 0, -60.0, 60.0, resolution_mv=1e-9)
    with pytest.raises(trim.BenchError):
        run_search(search, comparator(1.0), rounds=50)


def test_largest_step_in_both_orders():
    base = {position: 4.0 * position for position in range(-7, 8)}
    wide_high = dict(base)
    wide_high[7] = base[6] + 8.0
    wide_low = dict(base)
    wide_low[-7] = base[-6] - 8.0
    assert trim.largest_step(base) == pytest.approx(4.0)
    assert trim.largest_step(wide_high) == pytest.approx(8.0)
    assert trim.largest_step(wide_low) == pytest.approx(8.0)
    falling = {position: -value for position, value in wide_high.items()}
    assert trim.largest_step(falling) == pytest.approx(8.0)


def test_largest_step_widens_by_unresolved_bands():
    print("steps of 2 mV, position 1 from a band 1.5 mV wide")
    offsets = {-1: -2.0, 0: 0.0, 1: 2.0, 2: 4.0}
    assert trim.largest_step(offsets) == pytest.approx(2.0)
    assert trim.largest_step(offsets, {1: 0.75}) == pytest.approx(2.75)
    assert trim.largest_step(offsets, {0: 0.5, 1: 0.75}) == pytest.approx(3.25)


def test_largest_step_rejects_gaps_and_garbage():
    with pytest.raises(trim.BenchError):
        trim.largest_step({0: 0.0, 2: 8.0})
    with pytest.raises(trim.BenchError):
        trim.largest_step({0: 0.0})
    with pytest.raises(trim.BenchError):
        trim.largest_step({0: 0.0, 1: float("nan")})


def test_cover_against_the_offset():
    assert trim.cover(10.0, -25.0) == pytest.approx(25.0)
    assert trim.cover(-10.0, 25.0) == pytest.approx(25.0)
    assert trim.cover(-10.0, 15.0) == pytest.approx(15.0)
    assert trim.cover(20.0, -5.0) == pytest.approx(5.0)
    # a trim that moves with the offset covers nothing
    assert trim.cover(10.0, 30.0) < 0
    assert trim.cover(-10.0, -30.0) < 0


def test_residue_is_a_magnitude():
    assert trim.residue(-2.5) == pytest.approx(2.5)
    assert trim.residue(2.5) == pytest.approx(2.5)


def test_decision_levels():
    assert trim.decision(1.75, VDD) == 1
    assert trim.decision(0.02, VDD) == 0
    for level in (0.9, float("nan")):
        with pytest.raises(trim.BenchError):
            trim.decision(level, VDD)


def test_code_bits_order():
    assert trim.code_bits([1.8, 0.0, 1.8, 1.8], VDD) == (1, 3)
    assert trim.code_bits([0.0, 1.8, 0.0, 0.0], VDD) == (0, 4)
    with pytest.raises(trim.BenchError):
        trim.code_bits([1.8, 0.9, 0.0, 0.0], VDD)


def test_measurement_cycles_carry_code_and_differential():
    sources, stop, reads = trim.measurement_sources([(1, 5, 1, 2.0), (0, 2, 0, -4.0)])
    text = "\n".join(sources)
    assert "{vdd+0.0010000}" in text and "{vdd-0.0020000}" in text and "{vdd+0.0020000}" in text
    trim0 = next(line for line in sources if line.startswith("vtrim0 "))
    trim1 = next(line for line in sources if line.startswith("vtrim1 "))
    assert "{vdd*1}" in trim0.split("pwl(")[1].split()[1] and "{vdd*0}" in trim0
    assert trim1.split("pwl(")[1].split()[1] == "{vdd*0}"
    assert len(reads) == 2 and reads[1] - reads[0] == pytest.approx(trim.MEASURE_PERIOD_NS)
    assert stop > reads[-1]


def test_measurement_cycles_select_their_columns():
    print("cycles through columns 0, 3 and 0, then a cycle with no column given")
    sources, _, _ = trim.measurement_sources([(0, 0, 0, 1.0, 0), (0, 0, 0, 1.0, 3), (0, 0, 0, 1.0, 0),
                                              (0, 0, 0, 1.0)])
    lines = {line.split()[0]: line for line in sources if line.startswith("vcsel")}
    assert sorted(lines) == sorted([f"vcsel{k}" for k in range(4)] + [f"vcsel_n{k}" for k in range(4)])
    assert lines["vcsel1"].endswith("{vdd*0}") and lines["vcsel_n2"].endswith("{vdd*1}")
    levels = lines["vcsel3"].split("pwl(")[1].rstrip(")").split()[1::2]
    assert levels == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}"]
    levels = lines["vcsel_n0"].split("pwl(")[1].rstrip(")").split()[1::2]
    assert levels == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}"]
    times = [float(value.rstrip("n")) for value in lines["vcsel3"].split("pwl(")[1].split()[0::2]]
    assert times[1] == pytest.approx(trim.MEASURE_START_NS + trim.MEASURE_PERIOD_NS)
    assert times[3] == pytest.approx(trim.MEASURE_START_NS + 2 * trim.MEASURE_PERIOD_NS)


def test_select_sources_reject_other_columns():
    for columns in ([4], [-1], [], [0, "1"]):
        print(f"columns {columns}")
        with pytest.raises(trim.BenchError):
            trim.select_sources(columns)


def test_calibration_columns_setting():
    assert trim.calibration_columns(None) == [0] * trim.CALIBRATION_CYCLES
    assert trim.calibration_columns("") == [0] * trim.CALIBRATION_CYCLES
    assert trim.calibration_columns("3") == [3] * trim.CALIBRATION_CYCLES
    assert trim.calibration_columns("0123") == [0, 1, 2, 3, 0, 1, 2, 3, 0][:trim.CALIBRATION_CYCLES]
    for text in ("4", "0a", " 1", "-1", "1.0"):
        print(f"setting {text!r}")
        with pytest.raises(trim.BenchError):
            trim.calibration_columns(text)


def test_calibration_sources_follow_the_columns():
    columns = trim.calibration_columns("30")
    sources, _, _ = trim.calibration_sources(columns)
    line = next(line for line in sources if line.startswith("vcsel3 "))
    levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
    assert levels[0] == "{vdd*1}" and levels[-1] == "{vdd*1}" and "{vdd*0}" in levels
    edge = float(line.split("pwl(")[1].split()[2].rstrip("n"))
    assert edge == pytest.approx(trim.FIRST_RISE_NS + trim.PERIOD_NS + trim.SELECT_DELAY_NS)
    with pytest.raises(trim.BenchError):
        trim.calibration_sources([0] * (trim.CALIBRATION_CYCLES - 1))


def test_worst_column_in_both_orders():
    assert trim.worst_column({0: 1.2, 1: 4.5, 2: 0.3, 3: 2.0}) == (1, 4.5)
    assert trim.worst_column({0: 4.5, 1: 1.2, 2: 0.3, 3: 2.0}) == (0, 4.5)
    assert trim.worst_column({0: 0.3, 3: 6.9}) == (3, 6.9)
    for bad in ({}, {0: 1.0, 1: float("nan")}):
        print(f"residues {bad}")
        with pytest.raises(trim.BenchError):
            trim.worst_column(bad)


def test_search_takes_only_a_mux_column():
    assert trim.Search("case", 0, 0, 0, -1.0, 1.0, column=3).column == 3
    with pytest.raises(trim.BenchError):
        trim.Search("case", 0, 0, 0, -1.0, 1.0, column=4)


def make_runner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return trim.Runner(tmp_path, header, netlist, VDD)


def test_missing_raw_fails(tmp_path, monkeypatch):
    runner = make_runner(tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(trim.BenchError):
        runner.measure("case", [(0, 0, 0, 1.0)])


def test_garbled_raw_fails(tmp_path, monkeypatch):
    runner = make_runner(tmp_path)

    def fake(*args, **kwargs):
        (tmp_path / "case.raw").write_bytes((CASES / "trim_garbled_raw.txt").read_bytes())
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(trim.BenchError):
        runner.measure("case", [(0, 0, 0, 1.0)])


def test_ngspice_error_fails(tmp_path, monkeypatch):
    runner = make_runner(tmp_path)
    monkeypatch.setattr(subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "Error: no such model\n", ""))
    with pytest.raises(trim.BenchError):
        runner.measure("case", [(0, 0, 0, 1.0)])


def test_measure_reads_decisions(tmp_path, monkeypatch):
    print("decisions from the latch outputs and dout, one cycle unresolved")
    runner = make_runner(tmp_path)
    cycles = [(0, 0, 0, -3.0), (0, 0, 0, 3.0), (0, 0, 0, 0.5), (0, 0, 0, 0.1)]
    _, stop, reads = trim.measurement_sources([*trim.WARM_UP_CYCLES, *cycles])
    time = np.linspace(0, stop * 1e-9, 4000)
    dout, outp, outn = (np.zeros_like(time) for _ in range(3))
    warm_up = [int(value > 0) for *_, value in trim.WARM_UP_CYCLES]

    # the last cycle leaves both latch outputs near 0.65 V and dout on the previous decision
    for moment, decided in zip(reads, (*warm_up, 0, 1, 1, None)):
        near = np.abs(time - moment * 1e-9) < 0.3e-9
        if decided is None:
            outp[near], outn[near], dout[near] = 0.66, 0.64, VDD
        else:
            outp[near], outn[near], dout[near] = VDD * decided, VDD * (1 - decided), VDD * decided
    nodes = dict(zip(runner.latch_nodes, (outp, outn)))
    monkeypatch.setattr(trim.Runner, "run",
                        lambda self, name, sources, stop_ns, names, loaded=(0,): {"time": time, "dout": dout, **nodes})
    assert runner.measure("case", cycles) == [0, 1, 1, None]


def test_measure_runs_each_column_alone_and_keeps_the_order(tmp_path, monkeypatch):
    print("cycles through columns 2, 0, 2 and 3, decided by a comparator whose offset follows the column")
    runner = make_runner(tmp_path)
    shifts = {0: 0.0, 2: 5.0, 3: -5.0}
    runs = []

    def measure_column(self, name, column, cycles):
        runs.append((name, column, len(cycles)))
        assert all(cycle[4] == column for cycle in cycles)
        return [int(cycle[3] > shifts[column]) for cycle in cycles]

    monkeypatch.setattr(trim.Runner, "measure_column", measure_column)
    cycles = [(0, 0, 0, 1.0, 2), (0, 0, 0, 1.0, 0), (0, 0, 0, 6.0, 2), (0, 0, 0, -4.0, 3)]
    assert runner.measure("case", cycles) == [0, 1, 1, 1]
    assert runs == [("case_column0", 0, 1), ("case_column2", 2, 2), ("case_column3", 3, 1)]


def test_deck_loads_only_the_columns_asked(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = trim.deck("* case", header, netlist, True, [], 10.0, "case.raw", loaded=(2,))
    cells = re.findall(r"(?m)^xcell_c(\d)_r(\d+) (\S+) (\S+) (\S+) (\S+) ", text)
    assert len(cells) == trim.ROWS
    assert all(column == "2" and line[:3] == "wbl" and line[3:] == "2" for column, _, line, *_ in cells)
    assert all(rbl == "rbl2" and rblb == "rblb2" for *_, rbl, rblb in cells)
    for loaded in ((), (4,), (1, 1)):
        print(f"loaded {loaded}")
        with pytest.raises(trim.BenchError):
            trim.deck("* case", header, netlist, True, [], 10.0, "case.raw", loaded=loaded)


def test_mismatch_header_sets_switch_and_seed(tmp_path):
    print("mismatch header from a nominal one")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = trim.mismatch_header(header, tmp_path, 23).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=23 \n" in text


def test_mismatch_header_without_seed_fails(tmp_path):
    print("mismatch header with no seed line")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(trim.BenchError):
        trim.mismatch_header(header, tmp_path, 23)


def test_widening_survives_a_retried_end_that_flips():
    print("threshold on the low bracket end, decided 1 then 0")
    calls = {"count": 0}

    def decide(differential_mv):
        if differential_mv == -5.0:
            calls["count"] += 1
            return 1 if calls["count"] == 1 else 0
        return int(differential_mv > -5.0)

    search = trim.Search("case", 0, 0, 0, -5.0, 5.0)
    assert run_search(search, decide) == pytest.approx(-5.0, abs=trim.RESOLUTION_MV)
    assert search.widenings == 1


# Sample runs and the step sweep

OFFSET_MV = -10.3
STEP_MV = 3.1
# the untrimmed offset through each read-mux column less that through column 0
FLAT_COLUMNS = (0.0, 0.0, 0.0, 0.0)


def comparator_threshold(sign, magnitude, round_en, column=0, shifts=FLAT_COLUMNS):
    """A comparator whose every trim code moves the threshold by exactly one step."""
    rounding = 0.5 * STEP_MV * (1 if sign else -1) if round_en else 0.0
    return OFFSET_MV + shifts[column] + STEP_MV * trim.signed_code(sign, magnitude) + rounding


def run_bench(tmp_path, monkeypatch, capsys, header, steps=None, shifts=FLAT_COLUMNS, calibration=None):
    """trim.main on a header from tests/cases, with the simulations replaced by the comparator."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", str(CASES / header)), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("TRIM_MISMATCH_SEED", raising=False)
    if steps is None:
        monkeypatch.delenv(trim.SAMPLE_STEPS, raising=False)
    else:
        monkeypatch.setenv(trim.SAMPLE_STEPS, steps)
    if calibration is None:
        monkeypatch.delenv(trim.CALIBRATION_COLUMNS, raising=False)
    else:
        monkeypatch.setenv(trim.CALIBRATION_COLUMNS, calibration)
    monkeypatch.setattr(trim, "CONTROLLER", netlist)
    calibrated = []

    def calibrate(self, columns=None):
        calibrated.append(columns)
        return (1, 3), 1

    monkeypatch.setattr(trim.Runner, "calibrate", calibrate)
    runs = []

    def measure(self, name, cycles):
        runs.append(name)
        return [int(value > comparator_threshold(sign, magnitude, round_en, column, shifts))
                for sign, magnitude, round_en, value, column in cycles]

    monkeypatch.setattr(trim.Runner, "measure", measure)
    status = trim.main()
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)=(\S+)$", output.out)}
    with capsys.disabled():
        print(f"{header}, {trim.SAMPLE_STEPS}={steps}, columns {shifts}: exit {status}, runs {runs}, {figures}")
    run_bench.calibrated = calibrated
    return status, runs, figures, output.err


def check_offsets_and_cover(figures):
    assert figures["offset_before_mv"] == pytest.approx(abs(OFFSET_MV), abs=trim.RESOLUTION_MV)
    assert figures["offset_after_mv"] == pytest.approx(abs(comparator_threshold(1, 3, 1)),
                                                       abs=trim.AFTER_RESOLUTION_MV)
    reach = comparator_threshold(1, 7, 1) - OFFSET_MV
    assert figures["cover_mv"] == pytest.approx(reach - abs(OFFSET_MV), abs=2 * trim.RESOLUTION_MV)


def test_header_tells_sample_from_nominal():
    assert trim.is_sample((CASES / "trim_header_sample.spice").read_text()) is True
    assert trim.is_sample((CASES / "trim_header_nominal.spice").read_text()) is False
    for case in ("trim_header_no_switch.spice", "trim_header_garbled_switch.spice"):
        print(f"header {case}")
        with pytest.raises(trim.BenchError, match="MC_MM_SWITCH"):
            trim.is_sample((CASES / case).read_text())


def test_step_sweep_on_nominal_runs_and_on_request():
    assert trim.sweeps_steps(False, None) and trim.sweeps_steps(False, "0")
    assert trim.sweeps_steps(True, "1")
    assert not trim.sweeps_steps(True, None) and not trim.sweeps_steps(True, "") and not trim.sweeps_steps(True, "0")
    for setting in ("yes", "2", " 1"):
        with pytest.raises(trim.BenchError):
            trim.sweeps_steps(True, setting)


def test_sample_measures_offsets_and_cover_without_the_sweep(tmp_path, monkeypatch, capsys):
    status, runs, figures, errors = run_bench(tmp_path, monkeypatch, capsys, "trim_header_sample.spice")
    assert status == 0
    assert "step_mv" not in figures
    check_offsets_and_cover(figures)
    assert runs and all(name.startswith(("first_", "full_")) for name in runs)
    assert sorted(int(value) for value in re.findall(r"(?m)^threshold at trim ([+-]\d+):", errors)) == [-7, 0, 7]


def test_nominal_run_and_requested_sample_keep_the_step(tmp_path, monkeypatch, capsys):
    _, _, alone, _ = run_bench(tmp_path / "alone", monkeypatch, capsys, "trim_header_sample.spice")
    for header, steps in (("trim_header_nominal.spice", None), ("trim_header_sample.spice", "1")):
        status, runs, figures, _ = run_bench(tmp_path / header / str(steps), monkeypatch, capsys, header, steps)
        assert status == 0
        assert figures["step_mv"] == pytest.approx(STEP_MV, abs=2 * trim.RESOLUTION_MV)
        assert any(name.startswith("steps_") for name in runs)
        check_offsets_and_cover(figures)
        assert {name: figures[name] for name in alone} == alone


def test_run_that_cannot_tell_fails(tmp_path, monkeypatch, capsys):
    for header, steps in (("trim_header_no_switch.spice", None), ("trim_header_garbled_switch.spice", "1"),
                          ("trim_header_sample.spice", "yes")):
        status, runs, figures, errors = run_bench(tmp_path / header, monkeypatch, capsys, header, steps)
        assert status == 1
        assert not runs and not figures
        assert "trim: " in errors


def test_offset_after_trim_is_the_worst_column_in_both_orders(tmp_path, monkeypatch, capsys):
    for shifts, column in (((0.0, 1.0, -0.5, 6.0), 3), ((6.0, 1.0, -0.5, 0.0), 0)):
        status, _, figures, errors = run_bench(tmp_path / str(column), monkeypatch, capsys,
                                               "trim_header_sample.spice", shifts=shifts)
        assert status == 0
        residues = [abs(comparator_threshold(1, 3, 1, index, shifts)) for index in range(trim.COLUMNS)]
        assert figures["offset_after_mv"] == pytest.approx(max(residues), abs=trim.AFTER_RESOLUTION_MV)
        assert figures["offset_after_mv"] > 6.0
        assert f"largest offset after trim through column {column}" in errors
        assert len(re.findall(r"(?m)^threshold after trim through column \d:", errors)) == trim.COLUMNS


def test_thresholds_before_trim_follow_the_first_decision_column(tmp_path, monkeypatch, capsys):
    shifts = (0.0, 1.0, -0.5, 6.0)
    status, _, figures, _ = run_bench(tmp_path, monkeypatch, capsys, "trim_header_sample.spice",
                                      shifts=shifts, calibration="0123")
    assert status == 0
    assert run_bench.calibrated == [[0, 1, 2, 3, 0, 1, 2, 3, 0]]
    column = trim.calibration_columns("0123")[trim.FIRST_DECISION_CYCLE]
    assert figures["offset_before_mv"] == pytest.approx(abs(OFFSET_MV + shifts[column]), abs=trim.RESOLUTION_MV)


def test_bad_calibration_columns_fail(tmp_path, monkeypatch, capsys):
    status, runs, figures, errors = run_bench(tmp_path, monkeypatch, capsys, "trim_header_sample.spice",
                                              calibration="04")
    assert status == 1
    assert not runs and not figures
    assert trim.CALIBRATION_COLUMNS in errors


def test_first_decision_against_the_threshold(capsys):
    trim.check_first_decision(1, -3.0, 1.0)
    trim.check_first_decision(0, 3.0, 1.0)
    trim.check_first_decision(0, -0.5, 1.0)
    trim.check_first_decision(None, 1.5, 1.0)
    assert "still resolving" in capsys.readouterr().err
    for first, threshold in ((0, -3.0), (1, 3.0), (None, -2.5), (None, 4.0)):
        print(f"first decision {first} at {threshold} mV")
        with pytest.raises(trim.BenchError):
            trim.check_first_decision(first, threshold, 1.0)
