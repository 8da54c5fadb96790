"""Datasheet curve helpers on typed records"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots as plots  # noqa: E402
from jarro_measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
ONE_MHZ, THIRTY_TWO_KHZ = plots.RANGES


# Circuit marks from the model bench's record

def test_circuit_marks_of_both_ranges():
    folder = os.path.join(CASES, "datasheet_model_log")
    assert plots.circuit_points(folder, ONE_MHZ) == pytest.approx({0: 1e3 / 3500, 64: 1.0, 127: 1e3 / 600})
    marks = plots.circuit_points(folder, THIRTY_TWO_KHZ)
    assert 1e3 * marks[64] == pytest.approx(32.768)
    assert 1e3 * marks[0] == pytest.approx(10.0)
    assert 1e3 * marks[127] == pytest.approx(50.0)


def test_record_without_the_32k_figures_fails():
    folder = os.path.join(CASES, "datasheet_model_log_1mhz_only")
    assert plots.circuit_points(folder, ONE_MHZ)[64] == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="no circuit period at code 0 in the 32 kHz range"):
        plots.circuit_points(folder, THIRTY_TWO_KHZ)


# Run folders that signoff names after --at range=N

def test_corner_folder_matches_the_range_value(tmp_path):
    for name in ("tt_range_0.0", "tt_range_1.0", "ss_cold_range_1.0"):
        (tmp_path / name).mkdir()
    assert plots.corner_folder(str(tmp_path), "tt", THIRTY_TWO_KHZ) == str(tmp_path / "tt_range_1.0")
    assert plots.corner_folder(str(tmp_path), "tt", ONE_MHZ) == str(tmp_path / "tt_range_0.0")
    with pytest.raises(MeasureError, match="0 run folders of ss_cold at range=0"):
        plots.corner_folder(str(tmp_path), "ss_cold", ONE_MHZ)


def test_corner_folder_given_twice_fails(tmp_path):
    for name in ("tt_range_1", "tt_range_1.0"):
        (tmp_path / name).mkdir()
    with pytest.raises(MeasureError, match="2 run folders"):
        plots.corner_folder(str(tmp_path), "tt", THIRTY_TWO_KHZ)


# Frequency of each cycle around a RANGE edge

def test_cycle_frequencies_take_each_period_at_its_end():
    rises = [0.0, 1e-6, 2e-6, 32.5e-6, 63e-6]
    cycles = plots.cycle_frequencies(rises, 1.5e-6, 63e-6)
    assert [end for end, _ in cycles] == pytest.approx([2e-6, 32.5e-6, 63e-6])
    assert [value for _, value in cycles] == pytest.approx([1000.0, 1e3 / 30.5, 1e3 / 30.5])


def test_cycle_frequencies_leave_periods_outside_the_window():
    rises = [0.0, 1e-6, 2e-6, 3e-6]
    assert plots.cycle_frequencies(rises, 2.5e-6, 2.9e-6) == []
