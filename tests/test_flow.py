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

SLOW = {"setup": 4.267, "hold": 0.356, "register": 23.716, "input": 4.267}
FAST = {"setup": 4.806, "hold": 0.120, "register": 34.439, "input": 4.806}
SLACKS = ("worst slack max 4.281\nworst slack min 0.179\n"
          "worst register-to-register slack max 21.532\nworst input slack max 4.281\n")


def test_slow_log_gives_each_slack():
    assert report.read_slacks(case("flow_timing_slow")) == SLOW


def test_fast_log_gives_each_slack():
    assert report.read_slacks(case("flow_timing_fast")) == FAST


@pytest.mark.parametrize("text", [SLACKS, "".join(reversed(SLACKS.splitlines(keepends=True)))])
def test_each_kind_of_slack_is_kept_apart(tmp_path, text):
    assert report.read_slacks(write(tmp_path, text)) == {
        "setup": 4.281, "hold": 0.179, "register": 21.532, "input": 4.281}


def test_negative_slack_is_kept(tmp_path):
    path = write(tmp_path, "worst slack min -0.040\nworst slack max -0.250\n"
                           "worst input slack max 3.000\nworst register-to-register slack max -0.250\n")
    assert report.read_slacks(path) == {"setup": -0.25, "hold": -0.04, "register": -0.25, "input": 3.0}


@pytest.mark.parametrize("text, reason", [
    ("", "no worst setup slack"),
    ("worst slack max 1.000\n", "no worst hold slack"),
    ("worst slack min 1.000\n", "no worst setup slack"),
    ("worst slack max 1.000\nworst slack min 1.000\n", "no worst register slack"),
    ("worst slack max 1.0\nworst slack min 1.0\nworst register-to-register slack max 2.0\n",
     "no worst input slack"),
    (SLACKS + "no register-to-register path\n", "no register-to-register path was timed"),
    ("no input path\n" + SLACKS, "no input path was timed"),
    (SLACKS.replace("max 21.532", "max abc"), "not a number"),
    (SLACKS.replace("max 4.281\nworst slack min", "max nan\nworst slack min"), "not finite"),
    (SLACKS.replace("max 21.532", "max 1e30"), "no path was timed"),
    (SLACKS + "worst register-to-register slack max 2.0\n", "twice"),
    (SLACKS + "worst input slack min 2.0\n", "unexpected line"),
    (SLACKS.replace("register-to-register slack max 21.532", "register-to-register slack max 3.0"),
     "below the worst of every path"),
    (SLACKS.replace("input slack max 4.281", "input slack max 4.2"), "below the worst of every path"),
    ("Warning: There are 2 unconstrained endpoints.\n" + SLACKS, "unconstrained"),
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


def slacks(setup, hold, register, input_slack):
    return {"setup": setup, "hold": hold, "register": register, "input": input_slack}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_taken_from_either_corner(order):
    corners = {"slow": slacks(-0.3, 0.2, 12.0, -0.3), "fast": slacks(1.5, -0.05, 25.0, 1.5)}
    figures = figure_map({name: corners[name] for name in order})
    assert figures["setup_slack_ns"] == "-0.300"
    assert figures["hold_slack_ns"] == "-0.050"
    assert figures["setup_slack_slow_ns"] == "-0.300"
    assert figures["hold_slack_fast_ns"] == "-0.050"


def test_each_corner_names_its_register_and_input_setup():
    figures = figure_map({"slow": slacks(4.281, 0.179, 21.532, 4.281), "fast": slacks(4.8, 0.1, 30.25, 5.5)})
    assert figures["setup_slack_slow_register_ns"] == "21.532"
    assert figures["setup_slack_slow_input_ns"] == "4.281"
    assert figures["setup_slack_fast_register_ns"] == "30.250"
    assert figures["setup_slack_fast_input_ns"] == "5.500"
    assert figures["setup_slack_ns"] == "4.281"


def test_violations_add_the_three_counts():
    figures = figure_map({"slow": slacks(1.0, 1.0, 1.0, 1.0)})
    assert (figures["drc_violations"], figures["antenna_violations"], figures["unrouted_nets"]) == (4, 1, 2)
    assert figures["violations"] == 7


def test_main_prints_the_judged_figures_last(capsys):
    status = report.main(["--timing", "slow", case("flow_timing_slow"),
                          "--timing", "fast", case("flow_timing_fast"),
                          "--route-log", case("flow_route_log"), "--drc", case("flow_route_drc"),
                          "--checks", case("flow_checks")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 4.267", "hold_slack_ns = 0.120", "violations = 49"]
    assert "setup_slack_fast_ns = 4.806" in lines
    assert "setup_slack_slow_register_ns = 23.716" in lines
    assert "setup_slack_fast_input_ns = 4.806" in lines
    assert "hold_slack_slow_ns = 0.356" in lines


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
