"""Report reading of the controller flow."""

import shutil
from pathlib import Path

import pytest

from hipsi import flow

CASES = Path(__file__).parent / "cases" / "flow"


def reports(tmp_path, corners="corners_slow_first.rpt", drc="route_drc.rpt"):
    # Lay out a finished run's reports from the sample excerpts
    shutil.copy(CASES / corners, tmp_path / "6_corners.rpt")
    shutil.copy(CASES / drc, tmp_path / "5_route_drc.rpt")
    return tmp_path


def test_worst_slacks_with_the_slow_corner_first():
    slacks, antennas = flow.read_corners(CASES / "corners_slow_first.rpt")
    assert flow.worst(slacks, "setup") == pytest.approx(805.2774)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1318)
    assert antennas == 0


def test_worst_slacks_with_the_fast_corner_first():
    slacks, antennas = flow.read_corners(CASES / "corners_fast_first.rpt")
    assert flow.worst(slacks, "setup") == pytest.approx(790.125)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1875)
    assert antennas == 2


def test_a_negative_slack_keeps_its_sign():
    slacks, _ = flow.read_corners(CASES / "corners_negative.rpt")
    assert flow.worst(slacks, "hold") == pytest.approx(-0.042)


def test_a_report_without_the_fast_corner_fails():
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.read_corners(CASES / "corners_slow_only.rpt")


def test_a_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_corners(CASES / "corners_garbled.rpt")


def test_an_unconstrained_slack_fails(tmp_path):
    text = (CASES / "corners_slow_first.rpt").read_text().replace("811.2658", "1e+30")
    (tmp_path / "corners.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="no path"):
        flow.read_corners(tmp_path / "corners.rpt")


def test_drc_violations_are_counted():
    assert flow.count_drc(CASES / "route_drc.rpt") == 3


def test_an_empty_drc_report_counts_none(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert flow.count_drc(tmp_path / "drc.rpt") == 0


def test_figures_sum_every_violation(tmp_path):
    results = flow.figures(reports(tmp_path), CASES / "metrics.json")
    assert results == {"violations": 3 + 0 + 1, "setup_slack_ns": pytest.approx(805.2774), "hold_slack_ns": pytest.approx(0.1318)}


def test_corners_that_disagree_with_the_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="final metrics"):
        flow.figures(reports(tmp_path, corners="corners_fast_first.rpt"), CASES / "metrics.json")


def test_a_missing_report_fails(tmp_path):
    (reports(tmp_path) / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(tmp_path, CASES / "metrics.json")


def test_metrics_without_a_count_fail(tmp_path):
    text = (CASES / "metrics.json").read_text().replace('"finish__timing__drv__max_cap": 0,', "")
    (tmp_path / "metrics.json").write_text(text)
    with pytest.raises(flow.FlowError, match="max_cap"):
        flow.figures(reports(tmp_path), tmp_path / "metrics.json")


def test_flow_environment_drops_the_calling_make_and_anchors_a_relative_python(tmp_path):
    calling = {"MAKEFLAGS": " -- PYTHON=build/venv/bin/python", "MAKELEVEL": "1", "PATH": "/usr/bin",
               "PYTHON_EXE": "build/venv/bin/python", "PYTHON": "python3"}
    cleaned = flow.flow_environment(calling, root=tmp_path)
    assert "MAKEFLAGS" not in cleaned and "MAKELEVEL" not in cleaned
    assert cleaned["PATH"] == "/usr/bin"
    assert cleaned["PYTHON_EXE"] == str((tmp_path / "build/venv/bin/python").resolve())
    assert cleaned["PYTHON"] == "python3"
    assert flow.flow_environment({"PYTHON_EXE": "/opt/eda/bin/python3"})["PYTHON_EXE"] == "/opt/eda/bin/python3"
