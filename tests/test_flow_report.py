"""Tests of nyameas.flow_report (router count, worst of two corners in both orders, bad logs fail)."""
import pathlib
import subprocess
import sys

import pytest

from nyameas.flow_report import FlowReportError, report, route_violations, sta_slacks

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration():
    assert route_violations(text("flow_route_two_iter.txt")) == 0
    assert route_violations(text("flow_route_left.txt")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError):
        route_violations(text("flow_route_none.txt"))


def test_one_corner_known_answer():
    assert sta_slacks(text("flow_sta_slow.txt")) == ("slow", 9.5024, 0.6945)


@pytest.mark.parametrize("order", [("flow_sta_slow.txt", "flow_sta_fast.txt"),
                                   ("flow_sta_fast.txt", "flow_sta_slow.txt")])
def test_worst_of_two_corners_in_both_orders(order):
    figures = dict(report(text("flow_route_left.txt"), [text(n) for n in order]))
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == 9.1683          # fast's, the smaller
    assert figures["hold_slack_ns"] == -0.2072          # fast's, negative: sign kept
    assert figures["setup_slack_slow_ns"] == 9.5024
    assert figures["hold_slack_slow_ns"] == 0.6945


@pytest.mark.parametrize("bad", ["flow_sta_nohold.txt", "flow_sta_garbled.txt", "flow_sta_inf.txt"])
def test_garbled_or_short_sta_log_fails(bad):
    with pytest.raises(FlowReportError):
        report(text("flow_route_two_iter.txt"), [text("flow_sta_slow.txt"), text(bad)])


def test_one_corner_only_or_twice_fails():
    with pytest.raises(FlowReportError):
        report(text("flow_route_two_iter.txt"), [text("flow_sta_slow.txt")])
    with pytest.raises(FlowReportError):
        report(text("flow_route_two_iter.txt"), [text("flow_sta_slow.txt"), text("flow_sta_slow.txt")])


def test_command_line_prints_figures_and_fails_on_missing_file():
    run = [sys.executable, "-m", "nyameas.flow_report", "--route-log", str(CASES / "flow_route_two_iter.txt"),
           "--sta", str(CASES / "flow_sta_slow.txt"), "--sta", str(CASES / "flow_sta_fast.txt")]
    out = subprocess.run(run, capture_output=True, text=True, cwd=CASES.parent.parent)
    assert out.returncode == 0
    assert "route_violations = 0" in out.stdout
    assert "hold_slack_ns = -0.2072" in out.stdout
    missing = run[:5] + ["--sta", str(CASES / "flow_sta_nothere.txt"), "--sta", str(CASES / "flow_sta_fast.txt")]
    out = subprocess.run(missing, capture_output=True, text=True, cwd=CASES.parent.parent)
    assert out.returncode != 0
