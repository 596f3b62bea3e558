"""Report parsing of the routed controller's flow script."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402


def slack_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"# worst slack\nslow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


def run_folder(tmp_path, slack=True, route=True, drc=True):
    """A finished run folder holding the three files that the script reads."""
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / "flow_slack.rpt", reports / "flow_slack.rpt")
    if route:
        shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    return tmp_path


# known report
def test_known_slack_report():
    slack = flow.parse_slack((CASES / "flow_slack.rpt").read_text())
    assert slack[("slow", "setup")] == pytest.approx(-0.2137)
    assert slack[("fast", "hold")] == pytest.approx(0.1458)
    assert flow.worst_slack(slack, "setup") == pytest.approx(-0.2137)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.1458)


def test_known_run_folder(tmp_path):
    results = flow.figures(run_folder(tmp_path))
    assert results["route_violations"] == 2
    assert results["setup_slack_ns"] == pytest.approx(-0.2137)
    assert results["hold_slack_ns"] == pytest.approx(0.1458)


# worst of the two corners, in both orders
@pytest.mark.parametrize("slow, fast, worst", [((-0.30, 0.20), (0.10, 0.05), (-0.30, 0.05)),
                                               ((0.10, 0.05), (-0.30, 0.20), (-0.30, 0.05)),
                                               ((1.20, 0.40), (0.70, 0.90), (0.70, 0.40))])
def test_worst_of_corners(slow, fast, worst):
    slack = flow.parse_slack(slack_text(slow[0], slow[1], fast[0], fast[1]))
    assert flow.worst_slack(slack, "setup") == pytest.approx(worst[0])
    assert flow.worst_slack(slack, "hold") == pytest.approx(worst[1])


def test_last_violation_count_is_taken():
    text = (CASES / "flow_route.log").read_text()
    assert flow.parse_route_log(text) == 2
    reordered = text.replace("= 10.", "= 1.").replace("= 2.", "= 10.")
    assert flow.parse_route_log(reordered) == 10


def test_drc_markers_counted():
    assert flow.count_drc_markers((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.count_drc_markers("") == 0


# missing or garbled reports
@pytest.mark.parametrize("missing", ["slack", "route", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures(run_folder(tmp_path, **{missing: False}))


@pytest.mark.parametrize("text", [
    "",
    "slow setup -0.2\nslow hold 0.1\nfast setup 0.3\n",
    "slow setup -0.2\nslow hold 0.1\nfast setup 0.3\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup -0.2\nslow hold 0.1\nfast setup 0.3\nfast hold nan\n",
    "slow setup -0.2\nslow hold 0.1\nfast setup 0.3\nfast hold 0.1\nworst slack max -0.2\n",
    "slow setup -0.2\nslow hold 0.1\nfast setup 0.3\ntypical hold 0.1\n",
    "slow setup -0.2\nslow hold 1000000000000000019884624838656.0000\nfast setup 0.3\nfast hold 0.1\n",
    "slow setup -0.2 ns\nslow hold 0.1\nfast setup 0.3\nfast hold 0.1\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_unfinished_route_fails():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_marker_count_disagreeing_fails(tmp_path):
    folder = run_folder(tmp_path)
    drc = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "5_route_drc.rpt"
    drc.write_text("")
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


# command line
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reports-only", "--out", str(run_folder(tmp_path))])
    assert flow.main() == 0
    output = capsys.readouterr().out
    assert "route_violations = 2" in output
    assert "setup_slack_ns = -0.2137" in output
    assert "hold_slack_ns = 0.1458" in output


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, slack=False)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reports-only", "--out", str(folder)])
    assert flow.main() == 1
    output = capsys.readouterr().out
    assert "_slack_ns =" not in output
    assert "route_violations =" not in output


def test_flow_failure_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(tmp_path / "run")])
    assert flow.main() == 1
    assert "route_violations =" not in capsys.readouterr().out


# amplifier output arrival in calibration cycles
sys.path.insert(0, str(ROOT / "flow"))

import sa_out_arrival  # noqa: E402

VDD = 1.6
STEP_NS = 0.01
EDGE_NS = 0.1
STOP_NS = 130.0
CALIBRATION_EDGES = (50, 60, 70, 80)


def ramps(events, start_level):
    """Piecewise-linear waveform from (time_ns, level) steps with EDGE_NS ramps."""
    points = [(0.0, start_level)]
    level = start_level
    for moment, new_level in sorted(events):
        points += [(moment - EDGE_NS / 2, level), (moment + EDGE_NS / 2, new_level)]
        level = new_level
    points.append((STOP_NS, level))
    times, levels = zip(*points)
    time = np.arange(0.0, STOP_NS, STEP_NS)
    return time * 1e-9, np.interp(time, times, levels)


def waveforms(decided, reads=(), dout_events=None, sae_edges=CALIBRATION_EDGES, done_ns=95.0):
    """Macro vectors. decided maps (edge, bit) to (latch side, ns after the edge), and each read
    is (edge, bit, latch ns, dout ns)."""
    clock_events = []
    for edge in range(10, int(STOP_NS), 10):
        clock_events += [(edge, VDD), (edge + 5, 0.0)]
    time, clock = ramps(clock_events, 0.0)
    vectors = {"time": time, "clk": clock}
    vectors["access_en"] = ramps([(done_ns, VDD)], 0.0)[1]
    sae = [event for edge in sae_edges for event in ((edge + 2, VDD), (edge + 5.5, 0.0))]
    vectors["xcore.sae"] = ramps(sae, 0.0)[1]
    dout_events = dict(dout_events or {})
    for bit in range(4):
        sides = {"p": [], "n": []}
        for edge in sae_edges:
            if (edge, bit) in decided:
                side, moment = decided[(edge, bit)]
                sides[side] += [(edge + moment, 0.0), (edge + 6, VDD)]
            else:
                for events in sides.values():
                    events += [(edge + 2.7, 0.4 * VDD), (edge + 6, VDD)]
        for edge, read_bit, latch, dout in reads:
            if read_bit == bit:
                sides["n"] += [(edge + latch, 0.0), (edge + 6, VDD)]
                dout_events.setdefault(bit, []).append((edge + dout, VDD))
        for side, events in sides.items():
            vectors[f"xcore.xsense{bit}.xsa_out{side}"] = ramps(events, VDD)[1]
        vectors[f"dout{bit}"] = ramps(dout_events.get(bit, []), 0.0)[1]
    return vectors


KNOWN = {(60, 0): ("p", 2.60), (60, 1): ("p", 2.60), (70, 0): ("p", 2.55), (70, 2): ("n", 2.40)}
KNOWN_READS = [(100, 1, 3.26, 4.35), (110, 2, 3.00, 3.80)]


def test_known_arrival():
    vectors = waveforms(KNOWN, KNOWN_READS)
    found = sa_out_arrival.decisions(vectors, VDD)
    assert len(found) == 16
    assert sum(1 for item in found if item["resolved_ns"] is None) == 12
    delays = sorted(round(item["delay_ns"], 2) for item in sa_out_arrival.latch_delays(vectors, VDD))
    assert delays == [0.8, 1.09]
    assert sa_out_arrival.arrival(vectors, VDD) == pytest.approx(2.60 + 1.09, abs=0.01)


@pytest.mark.parametrize("first, second", [(2.9, 2.5), (2.5, 2.9)])
def test_latest_decision_either_order(first, second):
    vectors = waveforms({(60, 0): ("p", first), (80, 3): ("n", second)}, KNOWN_READS)
    assert sa_out_arrival.arrival(vectors, VDD) == pytest.approx(max(first, second) + 1.09, abs=0.01)


def test_later_dout_edge_in_calibration_wins():
    vectors = waveforms(KNOWN, KNOWN_READS, dout_events={3: [(54.6, VDD)]})
    assert sa_out_arrival.arrival(vectors, VDD) == pytest.approx(4.6, abs=0.01)


def test_no_calibration_done_fails():
    with pytest.raises(sa_out_arrival.ArrivalError):
        sa_out_arrival.arrival(waveforms(KNOWN, KNOWN_READS, done_ns=500.0), VDD)


def test_wrong_decision_count_fails():
    with pytest.raises(sa_out_arrival.ArrivalError):
        sa_out_arrival.arrival(waveforms(KNOWN, KNOWN_READS, sae_edges=(50, 60, 70)), VDD)


def test_nothing_resolved_fails():
    with pytest.raises(sa_out_arrival.ArrivalError):
        sa_out_arrival.arrival(waveforms({}, KNOWN_READS), VDD)


def test_no_read_fails():
    with pytest.raises(sa_out_arrival.ArrivalError):
        sa_out_arrival.arrival(waveforms(KNOWN), VDD)


def test_probes_added(tmp_path):
    deck = tmp_path / "macro.sp"
    deck.write_text("* macro\nsave v(clk) v(dout0)\ntran 100p 10n\nwrite macro.raw v(clk) v(dout0)\n")
    sa_out_arrival.add_probes(deck)
    text = deck.read_text()
    assert text.count("v(xcore.xsense3.xsa_outn)") == 2
    deck.write_text("* macro\ntran 100p 10n\n")
    with pytest.raises(sa_out_arrival.ArrivalError):
        sa_out_arrival.add_probes(deck)


def test_crossing_in_the_step_past_the_window_end_is_kept():
    print("a fall from 1.5 V to 0.3 V between 1.0 and 2.0 ns, window ending at 1.6 ns")
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    values = np.array([1.5, 1.5, 0.3, 0.3])
    moments = sa_out_arrival.all_crossings(time, values, 0.9, 0.0, 1.6e-9)
    assert moments == pytest.approx([1.5e-9])
    assert sa_out_arrival.all_crossings(time, values, 0.9, 0.0, 1.4e-9) == []
