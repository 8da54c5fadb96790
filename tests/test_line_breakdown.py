"""Line breakdown tests on synthetic run folders"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import line_breakdown as breakdown  # noqa: E402
from jarro_measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# Constants of tests/cases/line_breakdown_generate.py
VTH, STEP, I_C, C_OTHER = 0.5, 0.02, 1.5e-6, 1470e-15


def run(case):
    return breakdown.breakdown(os.path.join(CASES, case))


def half_period(delay, c_comparator):
    slope = I_C / (C_OTHER + c_comparator)
    return (VTH - STEP) / slope + delay, slope


# Known answers

def test_known_case_splits_delay_and_comparator_load():
    per_supply, parts = run("line_breakdown_known")
    half, slope = half_period(19e-9, 27.5e-15)
    ramp = VTH / slope
    assert per_supply["180"]["half"] == pytest.approx(half, rel=1e-5)
    assert per_supply["180"]["c_comparator"] == pytest.approx(27.5e-15, rel=1e-3)
    assert per_supply["162"]["q_comparator"] == pytest.approx(30e-15 * VTH, rel=1e-3)

    # Delay falls 2 ns, the comparator load 5 fF: both raise f with the supply
    assert parts["delay"] == pytest.approx(100 * 2e-9 / half, abs=1e-3)
    assert parts["comparator_cap"] == pytest.approx(100 * ramp * 5e-15 / (C_OTHER + 27.5e-15) / half, abs=1e-3)
    for name in ("offset", "other_cap", "mirror", "ladder", "kick", "curvature"):
        assert parts[name] == pytest.approx(0.0, abs=1e-3)
    assert parts["residual"] == pytest.approx(0.0, abs=2e-3)


def test_known_case_measured_change_matches_the_edges():
    per_supply, parts = run("line_breakdown_known")
    f162 = 1 / (2 * half_period(20e-9, 30e-15)[0])
    f180 = 1 / (2 * half_period(19e-9, 27.5e-15)[0])
    f198 = 1 / (2 * half_period(18e-9, 25e-15)[0])
    assert per_supply["198"]["freq_mhz"] == pytest.approx(f198 / 1e6, rel=1e-5)
    assert parts["measured"] == pytest.approx(100 * (f198 - f162) / f180, abs=1e-4)
    assert parts["line"] == pytest.approx(parts["measured"], abs=1e-6)


def test_rising_delay_lowers_f_and_largest_follows_the_magnitude():
    _, known = run("line_breakdown_known")
    _, reversed_parts = run("line_breakdown_reversed")
    half, slope = half_period(19e-9, 30e-15)
    assert reversed_parts["delay"] == pytest.approx(-100 * 2e-9 / half, abs=1e-3)
    assert reversed_parts["comparator_cap"] == pytest.approx(
        100 * (VTH / slope) * 12e-15 / (C_OTHER + 30e-15) / half, abs=1e-3)
    assert breakdown.largest(known) == "delay"
    assert breakdown.largest(reversed_parts) == "comparator_cap"


def test_trip_point_is_split_from_the_delay():
    per_supply, parts = run("line_breakdown_offset")
    assert per_supply["162"]["offset"] == pytest.approx(-0.004, abs=2e-5)
    assert per_supply["198"]["offset"] == pytest.approx(-0.002, abs=2e-5)

    # A later trip at a fixed crossing-to-phase-change delay moves 2 ns from one term to the other
    half, slope = half_period(20e-9, 30e-15)
    assert parts["offset"] == pytest.approx(-100 * 0.002 / slope / half, abs=1e-3)
    assert parts["delay"] == pytest.approx(100 * 0.002 / slope / half, abs=1e-3)
    assert parts["measured"] == pytest.approx(0.0, abs=1e-4)


# Broken inputs

def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        run("line_breakdown_garbled")


def test_missing_probe_record_fails(tmp_path):
    for name in os.listdir(os.path.join(CASES, "line_breakdown_known")):
        if name != "probe_198.txt":
            shutil.copy(os.path.join(CASES, "line_breakdown_known", name), tmp_path)
    with pytest.raises(MeasureError, match="no such waveform"):
        breakdown.breakdown(str(tmp_path))


def test_probe_sweep_without_falling_edge_fails(tmp_path):
    time, traces = breakdown.read_wrdata(os.path.join(CASES, "line_breakdown_known", "probe_180.txt"), 7)
    traces[6] = [0.0] * len(time)
    with open(tmp_path / "probe.txt", "w") as handle:
        for row, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {trace[row]:.9e}" for trace in traces) + "\n")
    with pytest.raises(MeasureError, match="one rising then one falling"):
        breakdown.probes(str(tmp_path / "probe.txt"), 1.8)


def test_probe_current_that_moves_fails(tmp_path):
    time, traces = breakdown.read_wrdata(os.path.join(CASES, "line_breakdown_known", "probe_180.txt"), 7)
    traces[0] = [I_C * (1 + 0.01 * t / time[-1]) for t in time]
    with open(tmp_path / "probe.txt", "w") as handle:
        for row, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {trace[row]:.9e}" for trace in traces) + "\n")
    with pytest.raises(MeasureError, match="not steady"):
        breakdown.probes(str(tmp_path / "probe.txt"), 1.8)


# Command line

def test_measure_prints_figures(capsys):
    assert breakdown.main(["line_breakdown.py", "measure", os.path.join(CASES, "line_breakdown_known")]) == 0
    out = capsys.readouterr().out
    assert "delay_pct = 0.401" in out
    assert "td180" not in out and "delay180 = 19" in out


def test_measure_fails_on_empty_folder(tmp_path, capsys):
    assert breakdown.main(["line_breakdown.py", "measure", str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_report_names_each_corner_and_its_largest_term(capsys):
    folder = os.path.join(CASES, "line_breakdown_reversed")
    assert breakdown.main(["line_breakdown.py", "report", f"tt={folder}"]) == 0
    out = capsys.readouterr().out
    assert "## Quantities at tt" in out
    assert "| comparator input capacitance on the ramp | +0.802 |" in out
    assert "largest share at tt is the comparator input capacitance" in out
    assert "View: not recorded" in out


def test_report_rejects_an_unnamed_folder(capsys):
    assert breakdown.main(["line_breakdown.py", "report", os.path.join(CASES, "line_breakdown_known")]) == 2
