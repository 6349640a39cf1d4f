import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def work_folder(tmp_path, slack="flow_slack_slow_first.rpt", report="flow_report_slow_first.json",
                route="flow_route_clean.json", drc="flow_route_drc_clean.rpt"):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = [
        (slack, reports / "6_corner_slack.rpt"),
        (report, logs / "6_report.json"),
        (route, logs / "5_2_route.json"),
        (drc, reports / "5_route_drc.rpt"),
    ]
    for case, target in files:
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# known answers
def test_worst_setup_first_listed_hold_second(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    assert result == {"setup_slack_ns": -0.4210, "hold_slack_ns": 0.0874, "route_violations": 0}


def test_worst_setup_second_listed_hold_first(tmp_path):
    result = flow.figures(work_folder(tmp_path, slack="flow_slack_fast_first.rpt",
                                      report="flow_report_fast_first.json"))
    assert result == {"setup_slack_ns": 7.3522, "hold_slack_ns": -0.0523, "route_violations": 0}


def test_corner_table():
    table = flow.read_corner_slack(CASES / "flow_slack_slow_first.rpt")
    assert table == {("slow", "setup"): -0.4210, ("slow", "hold"): 0.2315,
                     ("fast", "setup"): 3.8120, ("fast", "hold"): 0.0874}


def test_route_violations_counted(tmp_path):
    result = flow.figures(work_folder(tmp_path, route="flow_route_three.json",
                                      drc="flow_route_drc_three.rpt"))
    assert result["route_violations"] == 3


def test_printed_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.4210", "hold_slack_ns = 0.0874", "route_violations = 0"]


# missing reports
@pytest.mark.parametrize("missing", ["slack", "report", "route", "drc"])
def test_missing_report(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work_folder(tmp_path, **{missing: None}))


def test_missing_folder_fails_without_figures(tmp_path, capsys):
    assert flow.main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_corner_line(tmp_path):
    with pytest.raises(flow.FlowError, match="no slack for fast hold"):
        flow.figures(work_folder(tmp_path, slack="flow_slack_short.rpt"))


# garbled reports
def test_garbled_slack(tmp_path):
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work_folder(tmp_path, slack="flow_slack_garbled.rpt"))


def test_unconstrained_slack(tmp_path):
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.figures(work_folder(tmp_path, slack="flow_slack_unconstrained.rpt"))


def test_garbled_route_count(tmp_path):
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work_folder(tmp_path, route="flow_route_garbled.json"))


def test_garbled_json(tmp_path):
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work_folder(tmp_path, report="flow_slack_slow_first.rpt"))


def test_garbled_drc_report(tmp_path):
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.figures(work_folder(tmp_path, drc="flow_slack_slow_first.rpt"))


# reports that disagree
def test_slack_against_metrics(tmp_path):
    with pytest.raises(flow.FlowError, match="differs"):
        flow.figures(work_folder(tmp_path, report="flow_report_fast_first.json"))


def test_count_against_drc_report(tmp_path):
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.figures(work_folder(tmp_path, route="flow_route_three.json"))
