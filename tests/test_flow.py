"""Tests of the figures read from the logic's flow reports."""

import shutil
from pathlib import Path

import pytest

from ingaro import flow
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DESIGN = "ihp-sg13g2/ingaro_logic/base"


def make_run(tmp_path, slack, drc, metrics="flow_report.json"):
    reports = tmp_path / "reports" / DESIGN
    reports.mkdir(parents=True)
    logs = tmp_path / "logs" / DESIGN
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if metrics:
        shutil.copy(CASES / metrics, logs / "6_report.json")
    return tmp_path


def test_known_run(tmp_path):
    result = flow.figures(make_run(tmp_path, "flow_slack.rpt", "flow_drc.rpt"), DESIGN)
    assert result["route_violations"] == 2
    assert result["setup_slack_ns"] == pytest.approx(20.2213)
    assert result["hold_slack_ns"] == pytest.approx(0.1429)
    assert result["setup_slack_fast_ns"] == pytest.approx(22.3914)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3818)
    assert result["die_area_um2"] == pytest.approx(95994.6)
    assert result["cell_area_um2"] == pytest.approx(30612.5)


def test_worst_corner_in_either_order(tmp_path):
    result = flow.figures(make_run(tmp_path, "flow_slack_swapped.rpt", "flow_drc_clean.rpt"), DESIGN)
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(19.8)
    assert result["hold_slack_ns"] == pytest.approx(0.0917)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="no min slack at the fast corner"):
        flow.corner_slacks(CASES / "flow_slack_missing.rpt")


def test_garbled_slack_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        flow.corner_slacks(CASES / "flow_slack_garbled.rpt")


def test_unconstrained_corner_fails():
    with pytest.raises(MeasureError, match="no constrained path"):
        flow.corner_slacks(CASES / "flow_slack_unconstrained.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="5_route_drc.rpt is missing"):
        flow.figures(make_run(tmp_path, "flow_slack.rpt", None), DESIGN)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="6_corner_slack.rpt is missing"):
        flow.figures(make_run(tmp_path, None, "flow_drc.rpt"), DESIGN)


def test_missing_report_exits_non_zero(tmp_path, capsys):
    assert flow.main([str(make_run(tmp_path, "flow_slack.rpt", None)), DESIGN]) == 1
    assert "Error" in capsys.readouterr().out


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(MeasureError, match="6_report.json is missing"):
        flow.figures(make_run(tmp_path, "flow_slack.rpt", "flow_drc.rpt", None), DESIGN)


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(MeasureError, match="not JSON"):
        flow.design_area(CASES / "flow_report_garbled.json")
    with pytest.raises(MeasureError, match="no positive finish__design__instance__area"):
        flow.design_area(CASES / "flow_report_no_cells.json")


def test_cell_area_over_die_area_fails():
    with pytest.raises(MeasureError, match="more cell area than die area"):
        flow.design_area(CASES / "flow_report_swapped.json")
