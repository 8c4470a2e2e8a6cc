# Flow report parsing

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.count_route_drc(tmp_path / "5_route_drc.rpt", CASES / "flow_route_three.txt")
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.count_antennas(tmp_path / "drt_antennas.log", CASES / "flow_route_three.txt")
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.read_text(tmp_path / "slow.log")


def test_garbled_slack_fails():
    text = (CASES / "flow_timing_garbled.txt").read_text()
    with pytest.raises(flow_run.FlowError, match="unreadable"):
        flow_run.parse_figure(text, "worst_setup_slack")
    with pytest.raises(flow_run.FlowError, match="nothing was timed"):
        flow_run.parse_figure(text, "worst_hold_slack")


def test_absent_or_repeated_slack_fails():
    with pytest.raises(flow_run.FlowError, match="found 0"):
        flow_run.parse_figure("placement_check clean\n", "worst_setup_slack")
    with pytest.raises(flow_run.FlowError, match="found 2"):
        flow_run.parse_figure("worst_hold_slack 0.1\nworst_hold_slack 0.2\n", "worst_hold_slack")


def test_slacks_are_parsed():
    text = (CASES / "flow_timing_slow.txt").read_text()
    assert flow_run.parse_figure(text, "worst_setup_slack") == pytest.approx(3.0868, abs=1e-4)
    assert flow_run.parse_figure(text, "worst_hold_slack") == pytest.approx(0.2299, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_both_orders(order):
    slacks = {}
    for corner in ["slow", "fast"][::order]:
        text = (CASES / f"flow_timing_{corner}.txt").read_text()
        slacks[corner] = {name: flow_run.parse_figure(text, f"worst_{name}_slack") for name in ("setup", "hold")}
    setup = flow_run.worst({corner: values["setup"] for corner, values in slacks.items()})
    hold = flow_run.worst({corner: values["hold"] for corner, values in slacks.items()})
    assert setup == ("slow", pytest.approx(3.0868, abs=1e-4))
    assert hold == ("fast", pytest.approx(0.0911, abs=1e-4))


def test_worst_of_nothing_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst({})


def test_route_drc_counts_each_violation():
    assert flow_run.count_route_drc(CASES / "flow_route_drc.rpt", CASES / "flow_route_three.txt") == 3


def test_route_drc_disagreeing_with_log_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(flow_run.FlowError, match="lists 0 violations"):
        flow_run.count_route_drc(report, CASES / "flow_route_three.txt")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("detailed_route ended early\n")
    with pytest.raises(flow_run.FlowError, match="no violation record"):
        flow_run.count_route_drc(report, CASES / "flow_route_three.txt")


def test_antennas_from_log(tmp_path):
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    assert flow_run.count_antennas(report, CASES / "flow_route_three.txt") == 0
    report.write_text("Net _0412_\n")
    with pytest.raises(flow_run.FlowError, match="does not agree"):
        flow_run.count_antennas(report, CASES / "flow_route_three.txt")


def test_placement(tmp_path):
    assert flow_run.count_placement("placement_check clean\n", tmp_path / "none.json") == 0
    assert flow_run.count_placement("placement_check failed\n", CASES / "flow_placement.json") == 2
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.count_placement("placement_check failed\n", tmp_path / "none.json")
    with pytest.raises(flow_run.FlowError, match="no placement verdict"):
        flow_run.count_placement("worst_hold_slack 0.1\n", tmp_path / "none.json")


def test_time_limit_stops_a_step(tmp_path):
    with pytest.raises(flow_run.FlowError, match="timed out"):
        flow_run.run_logged(["sleep", "30"], tmp_path / "sleep.log", 1, None, tmp_path)


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="status 3"):
        flow_run.run_logged(["sh", "-c", "exit 3"], tmp_path / "exit.log", 10, None, tmp_path)
