"""Datasheet table tests on typed sign-off values"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_table as table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = os.path.join(CASES, "datasheet.toml")


def generate(case, unmeasured=()):
    return table.tables(os.path.join(CASES, case), "abc1234", CONFIG, ROOT, unmeasured)


def sections(lines):
    """Each generated table as {heading: {row label: [cells]}}."""
    found, heading = {}, None
    for line in lines:
        if line.startswith("### "):
            heading = line[4:]
            found[heading] = {}
        elif heading and line.startswith("| ") and not line.startswith("| row |"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found[heading][cells[0]] = cells[1:]
    return found


@pytest.fixture(scope="module")
def known():
    return sections(generate("datasheet_known"))


# Known answers

def test_first_line_names_the_run_and_the_commit():
    lines = generate("datasheet_known")
    assert "`tests/cases/datasheet_known`" in lines[0]
    assert "commit abc1234" in lines[0]


def test_rows_land_in_the_range_tables(known):
    assert set(known) == {"1 MHz range (RANGE = 0)", "32 kHz range (RANGE = 1)", "Calibration logic"}
    assert list(known["1 MHz range (RANGE = 0)"]) == [
        "frequency at code 64, design centre", "duty cycle, mismatch samples", "frequency at code 0",
        "frequency at code 127", "error after calibration"]
    assert list(known["32 kHz range (RANGE = 1)"]) == [
        "frequency at code 64", "start-up after the supply reaches 1.62 V",
        "RANGE change, both directions, to the first good period", "error after calibration",
        "drift, -40 to 85 C (stretch)"]


def test_single_values_limits_and_views(known):
    one = known["1 MHz range (RANGE = 0)"]
    assert one["frequency at code 64, design centre"] == ["0.95 to 1.05 MHz", "1.000 MHz", "", "",
                                                          "extracted core"]
    assert one["error after calibration"][-1] == "model"
    range32 = known["32 kHz range (RANGE = 1)"]
    assert range32["frequency at code 64"] == ["22.94 to 45.88 kHz", "32.77 kHz", "27.16 kHz", "40.70 kHz",
                                               "extracted core"]
    assert range32["RANGE change, both directions, to the first good period"][1:4] == [
        "56.56 us", "69.08 us", "59.28 us"]
    assert known["Calibration logic"]["logic bench, failed checks"] == ["at most 0 checks", "0 checks",
                                                                        "RTL in Icarus"]


def test_command_row_named_32k_lands_in_the_32k_table(known):
    # calibration_32k has no range in its at: the calibrate bench runs both ranges
    cells = known["32 kHz range (RANGE = 1)"]["error after calibration"]
    assert cells[:4] == ["at most 1%", "0.3363% (-40 C)", "0.4219% (85 C)", "0.4810% (-40 C)"]


def test_worse_temperature_under_a_maximum_in_both_orders(known):
    # tt lists the worse (-40 C) first, ss_cold and ff_hot list it second
    cells = known["1 MHz range (RANGE = 0)"]["frequency at code 0"]
    assert cells[:4] == ["at most 0.8 MHz", "0.3000 MHz (-40 C)", "0.2500 MHz (85 C)", "0.3700 MHz (-40 C)"]


def test_worse_temperature_under_a_minimum_in_both_orders(known):
    # The smaller figure is the worse: second at tt, first at ss_cold
    cells = known["1 MHz range (RANGE = 0)"]["frequency at code 127"]
    assert cells[:4] == ["at least 1.25 MHz", "1.640 MHz (85 C)", "1.310 MHz (85 C)", "2.100 MHz (-40 C)"]


def test_worse_supply_ramp_and_printed_range_values(known):
    cells = known["32 kHz range (RANGE = 1)"]["start-up after the supply reaches 1.62 V"]
    assert cells[1:4] == ["77.60 us (1 us ramp)", "120.5 us (100 us ramp)", "58.00 us (1 us ramp)"]


def test_mismatch_samples_give_their_span(known):
    cells = known["1 MHz range (RANGE = 0)"]["duty cycle, mismatch samples"]
    assert cells[:4] == ["45 to 55%", "49.45 to 51.15% (3 samples)", "", ""]


def test_figure_text_keeps_four_digits():
    assert table.figure_text(1.00005) == "1.000"
    assert table.figure_text(0.0073251) == "0.007325"
    assert table.figure_text(120.54) == "120.5"
    assert table.figure_text(27539.4) == "27539"


# Missing and garbled input

def test_missing_row_fails():
    with pytest.raises(table.TableError, match="range_switch: no value"):
        generate("datasheet_missing_row")


def test_missing_temperature_of_one_corner_fails():
    with pytest.raises(table.TableError, match="trim_min: no value at ff_hot temp=85"):
        generate("datasheet_missing_place")


def test_row_named_not_measured_reads_so():
    found = sections(generate("datasheet_missing_row", ["range_switch"]))
    cells = found["32 kHz range (RANGE = 1)"]["RANGE change, both directions, to the first good period"]
    assert cells[1:4] == ["not measured", "not measured", "not measured"]


def test_row_named_not_measured_with_values_fails():
    with pytest.raises(table.TableError, match="named as not measured"):
        generate("datasheet_known", ["range_switch"])


def test_unknown_row_named_not_measured_fails():
    with pytest.raises(table.TableError, match="no row named trim_32k_min"):
        generate("datasheet_known", ["trim_32k_min"])


def test_values_of_a_row_the_configuration_lacks_fail():
    limits_only = os.path.join(CASES, "datasheet.limits.toml")
    with pytest.raises(table.TableError, match="no row for"):
        table.tables(os.path.join(CASES, "datasheet_known"), "abc1234", limits_only, ROOT)


def test_garbled_value_fails():
    with pytest.raises(table.TableError, match=r"values.csv:11: '1.3l' is not a number"):
        generate("datasheet_garbled")


def test_unread_where_fails():
    with pytest.raises(table.TableError, match=r"values.csv:19: cannot read 'temp:85'"):
        generate("datasheet_unread_where")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(table.TableError, match="no such file"):
        table.tables(str(tmp_path), "abc1234", CONFIG, ROOT)


def test_missing_configuration_fails():
    with pytest.raises(table.TableError, match="no such configuration"):
        table.tables(os.path.join(CASES, "datasheet_known"), "abc1234", os.path.join(CASES, "absent.toml"), ROOT)


# Document

def test_rewrite_replaces_only_the_marked_section(tmp_path):
    document = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet_document.md"), document)
    table.rewrite(str(document), ["new line"])
    text = document.read_text()
    assert "old table line" not in text
    assert text.index("Text above the section.") < text.index("new line") < text.index("Text below the section.")
    assert text.count(table.BEGIN) == 1 and text.count(table.END) == 1


def test_rewrite_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Datasheet\n\nNo generated section.\n")
    with pytest.raises(table.TableError, match="needs exactly one line"):
        table.rewrite(str(document), ["new line"])
