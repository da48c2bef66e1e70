import json
from pathlib import Path

import pytest

from malsen import flow
from malsen.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found {first} net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {last} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def _route(tmp_path, drc=0, antenna=0, first=0, last=0):
    route_json = tmp_path / "5_2_route.json"
    route_json.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                      "detailedroute__antenna__violating__nets": antenna}))
    route_log = tmp_path / "5_2_route.log"
    route_log.write_text(ROUTE_LOG.format(first=first, last=last))
    return route_json, route_log


def _report(tmp_path, setup, hold):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    return path


def test_recorded_slack_report():
    slacks = flow.corner_slacks((CASES / "flow_slack.log").read_text())
    assert slacks == {("slow", "setup"): 3.3604, ("slow", "hold"): 0.7199,
                      ("fast", "setup"): 3.7617, ("fast", "hold"): 0.4589}


def test_violated_row_is_read_as_negative():
    text = (CASES / "flow_slack.log").read_text().replace(
        "en_a (output)                           0.0000    0.4589    0.4589 (MET)",
        "en_a (output)                           0.0000   -0.0123   -0.0123 (VIOLATED)")
    assert flow.corner_slacks(text)[("fast", "hold")] == -0.0123


def test_worst_slack_is_picked_in_both_orders():
    report = {"setup": 9.0, "hold": 9.0}
    slow_worse = {("slow", "setup"): 1.0, ("fast", "setup"): 2.0, ("slow", "hold"): 0.3, ("fast", "hold"): 0.5}
    fast_worse = {("slow", "setup"): 2.0, ("fast", "setup"): 1.0, ("slow", "hold"): 0.5, ("fast", "hold"): 0.3}
    assert flow.worst_slacks(slow_worse, report) == {"setup": 1.0, "hold": 0.3}
    assert flow.worst_slacks(fast_worse, report) == {"setup": 1.0, "hold": 0.3}


def test_flow_report_can_be_the_worst():
    corners = {("slow", "setup"): 1.0, ("fast", "setup"): 2.0, ("slow", "hold"): 0.3, ("fast", "hold"): 0.5}
    assert flow.worst_slacks(corners, {"setup": -0.2, "hold": 0.1}) == {"setup": -0.2, "hold": 0.1}


def test_missing_corner_is_an_error():
    text = (CASES / "flow_slack.log").read_text().split("corner fast")[0]
    with pytest.raises(MeasurementError, match="setup at fast, hold at fast"):
        flow.corner_slacks(text)


def test_unconstrained_check_is_an_error():
    text = (CASES / "flow_slack.log").read_text().replace(
        "en_a (output)                           0.0000    0.7199    0.7199 (MET)", "No paths found.")
    with pytest.raises(MeasurementError, match="hold at slow"):
        flow.corner_slacks(text)


def test_garbled_slack_row_is_an_error():
    text = (CASES / "flow_slack.log").read_text().replace("3.3604 (MET)", "3.36x4 (MET)")
    with pytest.raises(MeasurementError, match="not a number"):
        flow.corner_slacks(text)


def test_report_slacks(tmp_path):
    assert flow.report_slacks(_report(tmp_path, 3.36039, 0.458856)) == {"setup": 3.36039, "hold": 0.458856}


def test_report_without_hold_key_is_an_error(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": 3.3}))
    with pytest.raises(MeasurementError, match="finish__timing__hold__ws"):
        flow.report_slacks(path)


def test_report_that_is_not_json_is_an_error(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("{finish")
    with pytest.raises(MeasurementError, match="not json"):
        flow.report_slacks(path)


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.report_slacks(tmp_path / "6_report.json")


def test_slack_given_as_text_is_an_error(tmp_path):
    path = _report(tmp_path, "3.3", 0.4)
    with pytest.raises(MeasurementError, match="not a number"):
        flow.report_slacks(path)


def test_violations_add_drc_and_antenna(tmp_path):
    assert flow.violations(*_route(tmp_path)) == 0
    assert flow.violations(*_route(tmp_path, drc=3, antenna=2, last=2)) == 5


def test_antenna_count_takes_the_larger_of_metric_and_last_report(tmp_path):
    assert flow.violations(*_route(tmp_path, antenna=0, first=0, last=4)) == 4
    assert flow.violations(*_route(tmp_path, antenna=4, first=7, last=0)) == 4


def test_route_without_drc_key_is_an_error(tmp_path):
    route_json, route_log = _route(tmp_path)
    route_json.write_text(json.dumps({"detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(MeasurementError, match="drc_errors"):
        flow.violations(route_json, route_log)


def test_route_log_without_antenna_report_is_an_error(tmp_path):
    route_json, route_log = _route(tmp_path)
    route_log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasurementError, match="antenna"):
        flow.violations(route_json, route_log)


def test_figures_of_a_run_folder(tmp_path):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    _route(logs, drc=1, antenna=0, last=0)
    _report(logs, 3.36039, 0.458856)
    (tmp_path / "slack.log").write_text((CASES / "flow_slack.log").read_text())
    result = flow.figures(tmp_path)
    assert result["violations"] == 1
    assert result["setup_slack_ns"] == 3.36039
    assert result["hold_slack_ns"] == 0.458856
    assert result["hold_slack_slow_ns"] == 0.7199


def test_run_folder_without_slack_report_is_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="slack.log"):
        flow.figures(tmp_path)
