# Stock-flow figure tests

import json

import pytest

import flow_figures
from flow_figures import FlowReportError

FINISH = {
    "finish__flow__errors__count": 0,
    "finish__timing__setup__ws": 0.6048,
    "finish__timing__hold__ws": -0.123,
    "finish__timing__drv__max_slew": 1,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 3,
}
ROUTE = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
}
DRC_REPORT = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def finish_text(slack):
    return f"""
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max {slack}
"""


def make_run(tmp_path, finish=None, route=None, drc=DRC_REPORT, text=finish_text("0.60")):
    logs, reports = flow_figures.folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if text is not None:
        (reports / "6_finish.rpt").write_text(text)
    return tmp_path


def test_figures_of_a_known_run(tmp_path):
    result = flow_figures.figures(make_run(tmp_path, FINISH, ROUTE))
    assert result["drc_errors"] == 2
    assert result["antenna_nets"] == 1
    assert result["electrical"] == 4
    assert result["violations"] == 7
    assert result["setup_slack_ns"] == pytest.approx(0.6048)
    assert result["hold_slack_ns"] == pytest.approx(-0.123)


def test_clean_run_has_no_violations(tmp_path):
    finish = dict(FINISH, **{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_fanout": 0})
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    result = flow_figures.figures(make_run(tmp_path, finish, route, drc=""))
    assert result["violations"] == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="6_report.json is missing"):
        flow_figures.figures(make_run(tmp_path, None, ROUTE))
    with pytest.raises(FlowReportError, match="5_route_drc.rpt is missing"):
        flow_figures.figures(make_run(tmp_path / "b", FINISH, ROUTE, drc=None))


def test_garbled_metrics_fail(tmp_path):
    run = make_run(tmp_path, FINISH, ROUTE)
    (flow_figures.folders(run)[0] / "6_report.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(FlowReportError, match="not JSON"):
        flow_figures.figures(run)


def test_missing_or_non_numeric_metric_fails(tmp_path):
    finish = dict(FINISH)
    del finish["finish__timing__hold__ws"]
    with pytest.raises(FlowReportError, match="no finish__timing__hold__ws"):
        flow_figures.figures(make_run(tmp_path, finish, ROUTE))
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": "N/A"})
    with pytest.raises(FlowReportError, match="not a number"):
        flow_figures.figures(make_run(tmp_path / "b", FINISH, route))


def test_drc_count_must_match_its_report(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 1})
    with pytest.raises(FlowReportError, match="lists 2 violations"):
        flow_figures.figures(make_run(tmp_path, FINISH, route))


def test_slack_in_another_unit_fails(tmp_path):
    finish = dict(FINISH, **{"finish__timing__setup__ws": 604.8})
    with pytest.raises(FlowReportError, match="setup slack"):
        flow_figures.figures(make_run(tmp_path, finish, ROUTE))
    with pytest.raises(FlowReportError, match="worst slack max"):
        flow_figures.figures(make_run(tmp_path / "b", FINISH, ROUTE, text="worst slack min 0.1\n"))


def test_flow_errors_fail(tmp_path):
    finish = dict(FINISH, **{"finish__flow__errors__count": 2})
    with pytest.raises(FlowReportError, match="2 errors"):
        flow_figures.figures(make_run(tmp_path, finish, ROUTE))
