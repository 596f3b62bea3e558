"""Model bench measurement functions, and the model's read timing against its own equations."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS = 1e-9


# ngspice measures

def test_measures_read_by_name():
    text = (CASES / "model_timing_log.txt").read_text()
    values = model.parse_measures(text, ["clk_to_rwl_ps", "clk_to_sae_ps", "clk_q_addr2"])
    print(values)
    assert values["clk_to_rwl_ps"] == pytest.approx(1237.11)
    assert values["clk_to_sae_ps"] == pytest.approx(1657.19)
    assert values["clk_q_addr2"] == pytest.approx(2.777644e-10)


def test_failed_measure_fails():
    text = (CASES / "model_timing_log.txt").read_text()
    with pytest.raises(model.BenchError, match="sa_input_mv"):
        model.parse_measures(text, ["clk_to_rwl_ps", "sa_input_mv"])


def test_missing_measure_fails():
    with pytest.raises(model.BenchError):
        model.parse_measures("clk_to_rwl_ps = 1.2e3\n", ["clk_to_sae_ps"])


def test_garbled_log_fails():
    with pytest.raises(model.BenchError):
        model.parse_measures("clk_to_sae_ps = nan\n", ["clk_to_sae_ps"])
    with pytest.raises(model.BenchError):
        model.parse_measures("clk_to_sae_ps\n1657.19\n", ["clk_to_sae_ps"])


# bitline

def falling_ramp(rate_mv_per_ps, start_ns, stop_ns=5.0):
    time_s = np.linspace(0, stop_ns * NS, 5001)
    drop = np.clip((time_s - start_ns * NS) * 1e12 * rate_mv_per_ps * 1e-3, 0, VDD)
    return time_s, VDD - drop


def test_slope_time_of_a_known_ramp():
    time_s, values = falling_ramp(0.5, 1.0)
    # 200 mV at 0.5 mV/ps takes 400 ps
    assert model.slope_time(time_s, values, VDD, 0.5 * NS, 50, 250) == pytest.approx(400e-12, rel=1e-3)


def test_slope_time_needs_a_falling_window():
    time_s, values = falling_ramp(0.5, 1.0)
    with pytest.raises(model.BenchError):
        model.slope_time(time_s, values, VDD, 0.5 * NS, 250, 50)


def test_slope_time_of_a_rising_node_fails():
    time_s, values = falling_ramp(0.5, 1.0)
    with pytest.raises(model.BenchError):
        model.slope_time(time_s, VDD - values, VDD, 0.5 * NS, 50, 250)


def test_capacitance_from_current_and_fall():
    # 20 uA for 0.587 ns over 200 mV is 58.7 fF
    assert model.capacitance_ff(20.0, 0.587 * NS, 200.0) == pytest.approx(58.7)
    assert model.capacitance_ff(40.0, 0.587 * NS, 200.0) == pytest.approx(117.4)


def test_capacitance_rejects_a_zero_or_negative_input():
    for arguments in [(0.0, 1e-9, 200.0), (20.0, -1e-9, 200.0), (20.0, 1e-9, 0.0)]:
        with pytest.raises(model.BenchError):
            model.capacitance_ff(*arguments)


# amplifier

def test_resolve_fit_recovers_its_constants():
    sizes = [30.0, 100.0, 300.0]
    times = [0.3 + 0.05 * math.log(100.0 / size) for size in sizes]
    resolve, tau = model.resolve_fit(sizes, times)
    assert resolve == pytest.approx(0.3, abs=1e-9)
    assert tau == pytest.approx(0.05, abs=1e-9)
    # the sign of a differential does not change its resolve time
    assert model.resolve_fit([-30.0, 100.0, -300.0], times) == pytest.approx((0.3, 0.05))


def test_resolve_fit_rejects_faster_small_inputs():
    with pytest.raises(model.BenchError):
        model.resolve_fit([30.0, 100.0, 300.0], [0.2, 0.25, 0.3])


def test_resolve_fit_rejects_too_few_or_broken_points():
    with pytest.raises(model.BenchError):
        model.resolve_fit([100.0], [0.3])
    with pytest.raises(model.BenchError):
        model.resolve_fit([30.0, 100.0], [0.3])
    with pytest.raises(model.BenchError):
        model.resolve_fit([30.0, float("nan")], [0.3, 0.2])
    with pytest.raises(model.BenchError):
        model.resolve_fit([100.0, 101.0], [0.3, 0.3])


def test_slower_edge_is_chosen_in_either_order():
    first = {-100.0: (0.2, 0.4), 100.0: (0.2, 0.6)}
    second = {100.0: (0.2, 0.4), -100.0: (0.2, 0.6)}
    assert model.slower_edges(first) == [100.0]
    assert model.slower_edges(second) == [-100.0]


def test_slower_edge_needs_both_signs():
    with pytest.raises(model.BenchError):
        model.slower_edges({100.0: (0.2, 0.6), -30.0: (0.3, 0.5), 30.0: (0.3, 0.7)})


def test_split_resolve_keeps_the_slower_edge_whole():
    cycles = {}
    for size in (30.0, 100.0, 300.0):
        resolve = 0.3 + 0.05 * math.log(100.0 / size)
        cycles[size] = (resolve, 0.6)
        cycles[-size] = (resolve, 0.4)
    split = model.split_resolve(cycles, 0.0)
    assert split["LATCH_OUTPUT_NS"] == pytest.approx(0.6)
    assert split["RESOLVE_NS"] == pytest.approx(0.3)
    assert split["TAU_NS"] == pytest.approx(0.05)


def read_parameters(**changes):
    parameters = dict(READ_CURRENT_UA=200.0, BITLINE_CAPACITANCE_FF=40.0, SENSE_ENABLE_NS=1.3, CLOCK_REGISTER_NS=0.2,
                      DECODE_WORDLINE_NS=0.7, SWING_LIMIT_MV=1000.0, RESOLVE_NS=0.25, TAU_NS=0.03)
    parameters.update(changes)
    return parameters


def test_read_differential_is_the_linear_discharge_up_to_the_mux_limit():
    # 200 uA over 40 fF for 0.4 ns is 2,000 mV, cut to what the mux passes
    assert model.read_differential_mv(read_parameters()) == pytest.approx(1000.0)
    assert model.read_differential_mv(read_parameters(SWING_LIMIT_MV=3000.0)) == pytest.approx(2000.0)
    assert model.read_differential_mv(read_parameters(READ_CURRENT_UA=50.0)) == pytest.approx(500.0)


def test_read_latch_output_leaves_the_read_delay_whole_in_the_model():
    parameters = read_parameters()
    latch = model.read_latch_output(0.6, parameters)
    resolve = 0.25 + 0.03 * math.log(100.0 / 1000.0)
    assert latch == pytest.approx(0.6 - resolve)
    assert resolve + latch == pytest.approx(0.6)


def test_read_latch_output_within_the_resolve_time_fails():
    with pytest.raises(model.BenchError):
        model.read_latch_output(0.1, read_parameters())
    with pytest.raises(model.BenchError):
        model.read_latch_output(0.6, read_parameters(READ_CURRENT_UA=0.0))


def test_worst_picks_the_largest_in_either_order():
    assert model.worst([2.1, 2.7]) == 2.7
    assert model.worst([2.7, 2.1]) == 2.7
    with pytest.raises(model.BenchError):
        model.worst([])
    with pytest.raises(model.BenchError):
        model.worst([2.1, float("nan")])


# trim

THRESHOLDS = {"zero": -2.0, "bit0": 1.0, "bit1": 4.0, "bit2": 10.0, "round": -0.5}


def test_trim_weights_from_thresholds():
    weights = model.trim_weights(THRESHOLDS)
    assert weights == pytest.approx({"bit0": 3.0, "bit1": 6.0, "bit2": 12.0, "round": 1.5})


def test_trim_weight_against_its_sign_fails():
    thresholds = dict(THRESHOLDS, bit1=-5.0)
    with pytest.raises(model.BenchError, match="bit1"):
        model.trim_weights(thresholds)


def test_trim_weights_need_every_code():
    thresholds = dict(THRESHOLDS)
    del thresholds["round"]
    with pytest.raises(model.BenchError):
        model.trim_weights(thresholds)


def test_trim_weights_out_of_order_fail():
    # the 4-weight unit lighter than the 2-weight unit, as at a corner where the trim misbehaves
    with pytest.raises(model.BenchError, match="bit2"):
        model.trim_weights(dict(THRESHOLDS, bit2=2.0))
    # equal weights within the search resolution pass, as with the 2-weight unit of one
    weights = model.trim_weights(dict(THRESHOLDS, bit1=0.9))
    assert weights["bit1"] == pytest.approx(2.9)


def test_largest_step_of_binary_weights():
    assert model.largest_magnitude_step({"bit0": 3.0, "bit1": 6.0, "bit2": 12.0}) == pytest.approx(3.0)


def test_largest_step_moves_with_a_two_weight_unit_of_one():
    # weights 1, 1, 4: code 3 to 4 jumps by two units
    assert model.largest_magnitude_step({"bit0": 3.0, "bit1": 3.0, "bit2": 12.0}) == pytest.approx(6.0)
    # and a 4-weight unit of 2 leaves 3 to 4 going down by a unit
    assert model.largest_magnitude_step({"bit0": 3.0, "bit1": 6.0, "bit2": 6.0}) == pytest.approx(3.0)
    assert model.largest_magnitude_step({"bit0": 3.0, "bit1": 6.0, "bit2": 4.0}) == pytest.approx(5.0)


# access

def test_access_error_is_symmetric_in_size():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    # against the transistors, never against the model
    assert model.access_error_pct(2.0, 1.6) == pytest.approx(25.0)


def test_access_error_rejects_a_missing_time():
    with pytest.raises(model.BenchError):
        model.access_error_pct(2.0, 0.0)


def synthetic_macro(sequence, delays_ns):
    """Waveforms with each judged bit crossing VDD/2 delays_ns[bit] after its edge."""
    stop = (sequence[-1]["edge_ns"] + 10.0) * NS
    time_s = np.arange(0, stop, 5e-12)
    vectors = {"time": time_s, "clk": np.zeros_like(time_s)}
    for cycle in sequence:
        edge = cycle["edge_ns"] * NS
        vectors["clk"] += np.clip((time_s - edge) / 0.1e-9 + 0.5, 0, 1) * VDD * (time_s < edge + 5 * NS)
    for bit in range(model.BITS):
        level = np.zeros_like(time_s)
        for cycle in sequence:
            if cycle["expect"] is None:
                continue
            value = cycle["expect"][bit]
            moment = (cycle["edge_ns"] + delays_ns[bit]) * NS
            ramp = np.clip((time_s - moment) / 0.1e-9 + 0.5, 0, 1)
            after = time_s >= moment - 0.05e-9
            level = np.where(after, value * ramp + (1 - value) * (1 - ramp), level) if value else \
                np.where(after, level * (1 - ramp), level)
        vectors[f"dout{bit}"] = level * VDD
    return vectors


def test_transistor_access_times_each_changed_bit():
    sequence = model.read_sequence()
    delays = [2.0, 2.5, 2.2, 2.7]
    access = model.transistor_access(synthetic_macro(sequence, delays), sequence, VDD)
    print(access)
    changed = sum(1 for _, cycle in model.judged_reads(sequence) for bit in range(model.BITS))
    assert len(access) == changed - sum(1 for bit in range(4) if sequence[-2]["expect"][bit] == 0)
    assert max(access) == pytest.approx(2.7, abs=0.01)
    assert min(access) == pytest.approx(2.0, abs=0.01)


def test_transistor_access_fails_on_wrong_data():
    sequence = model.read_sequence()
    vectors = synthetic_macro(sequence, [2.0, 2.5, 2.2, 2.7])
    vectors["dout1"] = VDD - vectors["dout1"]
    with pytest.raises(model.BenchError, match="dout1"):
        model.transistor_access(vectors, sequence, VDD)


def test_model_events_read_and_timed():
    text = (CASES / "model_run_log.txt").read_text()
    events = model.model_events(text)
    assert events[0] == (0.0, 0, 0)
    sequence = model.read_sequence()
    access = model.model_access(events, sequence)
    print(access)
    assert max(access) == pytest.approx(2.7)
    assert min(access) == pytest.approx(2.4)


def test_model_events_garbled_or_cut_short_fail():
    text = (CASES / "model_run_log.txt").read_text()
    with pytest.raises(model.BenchError):
        model.model_events(text.replace("model done", ""))
    with pytest.raises(model.BenchError):
        model.model_events(text.replace("dout 2 1", "dout 2 x"))
    with pytest.raises(model.BenchError):
        model.model_events(text + "dout 3\n")


def test_model_access_fails_on_wrong_data():
    events = model.model_events((CASES / "model_run_log.txt").read_text())
    events = [(moment, bit, 1 - value if bit == 3 else value) for moment, bit, value in events]
    with pytest.raises(model.BenchError, match="dout3"):
        model.model_access(events, model.read_sequence())


def test_read_sequence_flips_every_bit():
    judged = [cycle["expect"] for _, cycle in model.judged_reads(model.read_sequence())]
    assert len(judged) == 2
    assert all(a != b for a, b in zip(*judged))


# the model against its own equations

def run_model(tmp_path, parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is missing")
    sequence = model.read_sequence()
    bench = tmp_path / "model_bench.sv"
    bench.write_text(model.model_testbench(parameters, sequence))
    binary = tmp_path / "model_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(model.MODEL), str(model.AMPLIFIER),
                    str(model.CONTROLLER_RTL)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return model.model_access(model.model_events(run.stdout), sequence)


def test_model_read_follows_its_blocks(tmp_path):
    parameters = dict(CLOCK_REGISTER_NS=0.3, DECODE_WORDLINE_NS=0.9, SENSE_ENABLE_NS=1.6,
                      CALIBRATION_SENSE_ENABLE_NS=1.2, READ_CURRENT_UA=100.0, BITLINE_CAPACITANCE_FF=50.0,
                      SWING_LIMIT_MV=800.0, RESOLVE_NS=0.3, TAU_NS=0.05, LATCH_OUTPUT_NS=0.6,
                      OFFSET0_MV=0.0, OFFSET1_MV=0.0, OFFSET2_MV=0.0, OFFSET3_MV=0.0,
                      BIT0_MV=3.0, BIT1_MV=6.0, BIT2_MV=12.0, ROUND_MV=1.5)
    access = run_model(tmp_path, parameters)
    # 2 mV/ps for 0.4 ns after RWL gives 800 mV; with no offset the code ends at zero and the
    # rounding unit adds 1.5 mV on the sa_in side, so a 0 is read on 798.5 mV
    expected = 1.6 + 0.3 + 0.05 * math.log(100.0 / 798.5) + 0.6
    print(access, expected)
    assert max(access) == pytest.approx(expected, abs=2e-3)

    # a slower bitline halves the differential and stretches the resolve time by tau ln 2
    slower = run_model(tmp_path, dict(parameters, READ_CURRENT_UA=50.0))
    assert max(slower) == pytest.approx(1.6 + 0.3 + 0.05 * math.log(100.0 / 398.5) + 0.6, abs=2e-3)

