"""Flow figure tests on stored and synthetic reports"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import flow_report as report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def write(tmp_path, text, name="report"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# Timing logs

def test_slow_log_gives_its_setup_and_hold_slack():
    assert report.read_slacks(case("flow_timing_slow")) == (4.281, 0.179)


def test_fast_log_gives_its_setup_and_hold_slack():
    assert report.read_slacks(case("flow_timing_fast")) == (4.811, 0.117)


def test_negative_slack_is_kept(tmp_path):
    path = write(tmp_path, "worst slack min -0.040\nworst slack max -0.250\n")
    assert report.read_slacks(path) == (-0.25, -0.04)


@pytest.mark.parametrize("text, reason", [
    ("", "no worst max slack"),
    ("worst slack max 1.000\n", "no worst min slack"),
    ("worst slack min 1.000\n", "no worst max slack"),
    ("worst slack max abc\nworst slack min 1.000\n", "not a number"),
    ("worst slack max nan\nworst slack min 1.000\n", "not finite"),
    ("worst slack max 1e30\nworst slack min 1.000\n", "no path was timed"),
    ("worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n", "twice"),
    ("Warning: There are 2 unconstrained endpoints.\nworst slack max 1.0\nworst slack min 1.0\n",
     "unconstrained"),
])
def test_garbled_timing_log_fails(tmp_path, text, reason):
    with pytest.raises(ReportError, match=reason):
        report.read_slacks(write(tmp_path, text))


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.read_slacks(str(tmp_path / "missing"))


# Routing checks

def test_route_log_and_report_give_the_last_count():
    assert report.read_route_drc(case("flow_route_log"), case("flow_route_drc")) == 46


def test_clean_route_needs_its_empty_report(tmp_path):
    log = write(tmp_path, "[INFO DRT-0199]   Number of violations = 12.\n"
                          "[INFO DRT-0199]   Number of violations = 0.\n", "log")
    assert report.read_route_drc(log, write(tmp_path, "", "drc")) == 0
    with pytest.raises(ReportError, match="cannot read"):
        report.read_route_drc(log, str(tmp_path / "missing"))


def test_route_report_that_disagrees_with_the_log_fails(tmp_path):
    log = write(tmp_path, "[INFO DRT-0199]   Number of violations = 0.\n", "log")
    with pytest.raises(ReportError, match="46 violations listed"):
        report.read_route_drc(log, case("flow_route_drc"))


def test_route_log_without_a_count_fails(tmp_path):
    log = write(tmp_path, "[INFO DRT-0195] Start 0th optimization iteration.\n", "log")
    with pytest.raises(ReportError, match="no violation count"):
        report.read_route_drc(log, write(tmp_path, "", "drc"))


def test_checks_give_each_count():
    checks = report.read_checks(case("flow_checks"))
    assert checks == {"signal_nets": 542, "antenna_nets": 1, "unrouted_nets": 2,
                      "cells": 521, "area_um2": 5582.9}


@pytest.mark.parametrize("text, reason", [
    ("", "no signal_nets"),
    ("signal_nets = 542\nantenna_nets = 0\nunrouted_nets = 0\ncells = 521\n", "no area_um2"),
    ("signal_nets = 542\nantenna_nets = x\nunrouted_nets = 0\ncells = 521\narea_um2 = 1.0\n",
     "not a number"),
    ("signal_nets = 542\nantenna_nets = 0.5\nunrouted_nets = 0\ncells = 521\narea_um2 = 1.0\n",
     "not a count"),
    ("signal_nets = 0\nantenna_nets = 0\nunrouted_nets = 0\ncells = 521\narea_um2 = 1.0\n",
     "no cells or no signal nets"),
    ("signal_nets = 5\nantenna_nets = 0\nunrouted_nets = 0\nunrouted_nets = 0\ncells = 5\narea_um2 = 1.0\n",
     "twice"),
])
def test_garbled_checks_fail(tmp_path, text, reason):
    with pytest.raises(ReportError, match=reason):
        report.read_checks(write(tmp_path, text))


# Figures

CHECKS = {"signal_nets": 542, "antenna_nets": 1, "unrouted_nets": 2, "cells": 521, "area_um2": 5582.9}


def figure_map(corners, drc=4, checks=CHECKS):
    return dict(report.figures(corners, drc, checks))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_taken_from_either_corner(order):
    slacks = {"slow": (-0.3, 0.2), "fast": (1.5, -0.05)}
    figures = figure_map({name: slacks[name] for name in order})
    assert figures["setup_slack_ns"] == "-0.300"
    assert figures["hold_slack_ns"] == "-0.050"
    assert figures["setup_slack_slow_ns"] == "-0.300"
    assert figures["hold_slack_fast_ns"] == "-0.050"


def test_violations_add_the_three_counts():
    figures = figure_map({"slow": (1.0, 1.0)})
    assert (figures["drc_violations"], figures["antenna_violations"], figures["unrouted_nets"]) == (4, 1, 2)
    assert figures["violations"] == 7


def test_main_prints_the_judged_figures_last(capsys):
    status = report.main(["--timing", "slow", case("flow_timing_slow"),
                          "--timing", "fast", case("flow_timing_fast"),
                          "--route-log", case("flow_route_log"), "--drc", case("flow_route_drc"),
                          "--checks", case("flow_checks")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 4.281", "hold_slack_ns = 0.117", "violations = 49"]
    assert "setup_slack_fast_ns = 4.811" in lines
    assert "hold_slack_slow_ns = 0.179" in lines


def test_main_fails_on_a_missing_report(capsys):
    status = report.main(["--timing", "slow", case("flow_timing_slow"),
                          "--route-log", case("flow_route_log"), "--drc", case("missing"),
                          "--checks", case("flow_checks")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_refuses_a_corner_given_twice(capsys):
    status = report.main(["--timing", "slow", case("flow_timing_slow"),
                          "--timing", "slow", case("flow_timing_fast"),
                          "--route-log", case("flow_route_log"), "--drc", case("flow_route_drc"),
                          "--checks", case("flow_checks")])
    assert status == 1
    assert "twice" in capsys.readouterr().err
