"""Sweep record tests"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sweeps  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = "tests/cases/sweeps_config"
RUNS = os.path.join(CASES, "sweeps_runs")
MISMATCH = os.path.join(CASES, "sweeps_mismatch")
VALUES = os.path.join(MISMATCH, "run", "spec", "values.csv")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows():
    return sweeps.spec_rows(sweeps.read_config(f"{CONFIG}/crossings.toml"))


def copy_runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RUNS, folder)
    return folder


# Row lines

def test_row_line_known_answer():
    row = sweeps.parse_row("row function, met on the schematic: 0.771203 MHz (at least 0.7, at most 1.4) "
                           "at ss_hot_low temp=85.0")
    assert row["name"] == "function"
    assert row["status"] == "met"
    assert row["view"] == "schematic"
    assert row["value"] == pytest.approx(0.771203)
    assert row["unit"] == "MHz"
    assert row["limit"] == "at least 0.7, at most 1.4"
    assert row["where"] == "ss_hot_low temp=85.0"


def test_row_line_with_spread_and_no_unit():
    row = sweeps.parse_row("row startup, missed: -2e-3 (at most 20) at ss_hot_low temp=85.0 tramp=1e-06; "
                           "2 values from -0.002 to 11.99, 1 outside")
    assert row["status"] == "missed"
    assert row["view"] == ""
    assert row["value"] == pytest.approx(-0.002)
    assert row["unit"] == ""
    assert row["where"] == "ss_hot_low temp=85.0 tramp=1e-06"


def test_row_line_not_measured_keeps_its_reason():
    row = sweeps.parse_row("row line, not measured: ngspice stopped; see run.log")
    assert row["status"] == "not measured"
    assert "value" not in row
    assert row["text"] == "ngspice stopped; see run.log"


@pytest.mark.parametrize("line", [
    "row function, passed: 0.77 MHz (at least 0.7) at tt",
    "row function, met on the schematic: fast MHz (at least 0.7) at tt",
    "row function, met on the schematic: 0.77 MHz at tt",
    "row function, met on the schematic: nan MHz (at least 0.7) at tt",
    "function, met on the schematic: 0.77 MHz (at least 0.7) at tt",
])
def test_garbled_row_line_fails(line):
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_row(line)


def test_figure_lines():
    assert sweeps.figures_fault("osc tt temp=85.0: freq_mhz=0.7712, duty_pct=49.995, vth_v=-5e-3") == ""
    assert sweeps.figures_fault("trim ss_cold temp=85 mismatch: fmax_mhz=1.3033..1.3042(sigma 0.000672)") == ""
    assert sweeps.figures_fault("osc tt: freq_mhz=none, duty_pct=50") != ""
    assert sweeps.figures_fault("osc tt: ngspice stopped; see build/run.log") != ""
    assert sweeps.figures_fault("osc tt: no line 'name = number' was printed") != ""


# Judging one run

def test_rows_out_of_scope_gate_nothing():
    text, returncode = sweeps.read_run(RUNS, "hot_low", "bench")
    figures, found, faults = sweeps.judge_run(text, returncode, "bench", "hot_low", rows())
    assert faults == []
    assert len(figures) == 1
    scopes = {row["name"]: row["scope"] for row in found}
    assert scopes == {"speed": "", "speed_tt": "row stated for tt only", "delay": "stretch row"}


def test_binding_miss_fails():
    text, returncode = sweeps.read_run(RUNS, "cold", "bench")
    _, _, faults = sweeps.judge_run(text, returncode, "bench", "cold", rows())
    assert faults == ["a binding row was missed"]


def test_same_row_met_at_typical_binds():
    text, _ = sweeps.read_run(RUNS, "hot_low", "bench")
    text = text.replace("hot_low", "tt").replace("speed_tt, missed", "speed_tt, met")
    _, found, faults = sweeps.judge_run(text, 0, "bench", "tt", rows())
    assert faults == []
    assert [row["scope"] for row in found if row["name"] == "speed_tt"] == [""]


def test_exit_one_without_a_miss_fails():
    text, _ = sweeps.read_run(RUNS, "hot_low", "bench")
    text = text.replace("speed_tt, missed", "speed_tt, met")
    _, _, faults = sweeps.judge_run(text, 1, "bench", "hot_low", rows())
    assert faults == ["signoff sim exited with 1 and no row was missed"]


def test_stretch_miss_does_not_explain_exit_one():
    text = ("bench hot_low: delay_ns=7.5\n"
            "row delay, missed on the schematic: 7.5 ns (at most 5) at hot_low\n")
    _, _, faults = sweeps.judge_run(text, 1, "bench", "hot_low", rows())
    assert faults == ["signoff sim exited with 1 and no row was missed"]


def test_crash_fails():
    text = "signoff: there is no bench bench; there are: osc\n"
    _, _, faults = sweeps.judge_run(text, 2, "bench", "hot_low", rows())
    assert "no figure line was printed" in faults
    assert "no row was judged" in faults
    assert any(fault.startswith("signoff sim exited with 2") for fault in faults)


def test_failed_run_and_unmeasured_row_fail():
    text = ("bench hot_low: ngspice stopped; see build/run.log\n"
            "row speed, not measured: ngspice stopped\n")
    _, _, faults = sweeps.judge_run(text, 1, "bench", "hot_low", rows())
    assert "run failed: ngspice stopped; see build/run.log" in faults
    assert "row speed not measured: ngspice stopped" in faults


def test_unknown_row_fails():
    text = ("bench hot_low: speed_mhz=1.2\n"
            "row other, met: 1.2 MHz (at least 1) at hot_low\n")
    _, _, faults = sweeps.judge_run(text, 0, "bench", "hot_low", rows())
    assert faults == ["row other is not in the configuration"]


def test_garbled_log_fails():
    text = "bench hot_low: speed_mhz=1.2\nrow speed, met: quick (at least 1) at hot_low\n"
    _, _, faults = sweeps.judge_run(text, 0, "bench", "hot_low", rows())
    assert faults == ["row speed: 'quick' is not a number"]


def test_missing_log_and_exit_status(tmp_path):
    folder = copy_runs(tmp_path)
    os.remove(folder / "hot_low.bench.rc")
    text, returncode = sweeps.read_run(str(folder), "hot_low", "bench")
    assert returncode is None
    _, _, faults = sweeps.judge_run(text, returncode, "bench", "hot_low", rows())
    assert "no exit status: the run did not finish" in faults
    text, returncode = sweeps.read_run(str(folder), "warm", "bench")
    assert sweeps.judge_run(text, returncode, "bench", "warm", rows())[2] == ["no log: the run never started"]


# Configuration

def test_include_adds_rows_and_corners():
    config = sweeps.read_config(f"{CONFIG}/crossings.toml")
    assert [corner["name"] for corner in config["corner"]] == ["tt", "hot_low", "cold"]
    assert set(sweeps.spec_rows(config)) == {"speed", "speed_tt", "delay"}


def test_own_corners_leave_included_ones_out():
    corners = sweeps.own_corners(f"{CONFIG}/crossings.toml")
    assert [(corner["name"], corner["temp"]) for corner in corners] == [("hot_low", 85), ("cold", -40)]


@pytest.mark.parametrize("name", ["no_corners.toml", "absent.toml"])
def test_own_corners_fail_without_any(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.own_corners(f"{CONFIG}/{name}")


def test_missing_include_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text('include = "tests/cases/sweeps_config/absent.toml"\n')
    with pytest.raises(sweeps.SweepError, match="no such configuration"):
        sweeps.read_config(str(config))


def test_views_from_layout_keys():
    schematic = sweeps.read_config(f"{CONFIG}/base.toml")
    assert set(sweeps.cell_views(schematic).values()) == {"schematic"}
    assert "schematic netlist" in sweeps.view_sentence(schematic)

    drawn = sweeps.cell_views(sweeps.read_config(f"{CONFIG}/drawn.toml"))
    assert drawn == {"cell_a": "schematic", "cell_b": "extracted layout", "cell_c": "schematic"}
    assert sweeps.view_sentence(sweeps.read_config(f"{CONFIG}/drawn.toml")).startswith(
        "cell_b is simulated from the extracted layout")

    most = sweeps.cell_views(sweeps.read_config(f"{CONFIG}/all_but_one.toml"))
    assert most == {"cell_a": "extracted layout", "cell_b": "extracted layout", "cell_c": "schematic"}


# Crossings record

def test_crossings_record_counts_each_failure():
    text, failed = sweeps.crossings_report(f"{CONFIG}/crossings.toml", ["bench"], RUNS, [])
    assert failed == 1
    assert "Every cell is simulated from its schematic netlist" in text
    assert "| hot_low | bench | speed_tt | 1.2 MHz | at least 0.95, at most 1.05 | missed (row stated for tt only) |" in text
    assert "| cold | bench | speed | 0.6 MHz | at least 1 | missed |" in text
    assert "FAILED: a binding row was missed" in text
    assert "Not a sign-off" not in text


def test_crossings_record_keeps_a_missing_run(tmp_path):
    folder = copy_runs(tmp_path)
    os.remove(folder / "hot_low.bench.log")
    text, failed = sweeps.crossings_report(f"{CONFIG}/crossings.toml", ["bench"], str(folder), [])
    assert failed == 2
    assert "| hot_low | bench | | | | run failed |" in text


# Mismatch record

def test_spread_known_answer_either_order():
    forward = sweeps.spread({1: 1.0, 2: 1.2, 3: 1.3, 4: 1.1})
    backward = sweeps.spread({1: 1.1, 2: 1.3, 3: 1.2, 4: 1.0})
    for figures in (forward, backward):
        assert figures["min"] == pytest.approx(1.0)
        assert figures["max"] == pytest.approx(1.3)
        assert figures["mean"] == pytest.approx(1.15)
        assert figures["sigma"] == pytest.approx(0.1290994, rel=1e-6)
        assert figures["sigma_pct"] == pytest.approx(11.22604, rel=1e-6)


def test_spread_needs_two_samples():
    with pytest.raises(sweeps.SweepError):
        sweeps.spread({1: 1.0})


def test_samples_from_values():
    values = sweeps.read_values(VALUES)
    assert sweeps.sample_table(values, "speed_mismatch", 4) == {1: 1.0, 2: 1.2, 3: 1.3, 4: 1.1}
    with pytest.raises(sweeps.SweepError, match="missing \\[5\\]"):
        sweeps.sample_table(values, "speed_mismatch", 5)


def test_duplicate_or_scattered_samples_fail(tmp_path):
    source = open(VALUES).read()
    twice = tmp_path / "twice.csv"
    twice.write_text(source.replace("sample 4", "sample 3"))
    with pytest.raises(sweeps.SweepError, match="twice"):
        sweeps.sample_table(sweeps.read_values(str(twice)), "speed_mismatch", 4)
    scattered = tmp_path / "scattered.csv"
    scattered.write_text(source.replace("slow temp=85 sample 4", "slow temp=-40 sample 4"))
    with pytest.raises(sweeps.SweepError, match="more than one place"):
        sweeps.sample_table(sweeps.read_values(str(scattered)), "speed_mismatch", 4)


def test_garbled_or_missing_values_fail(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(open(VALUES).read().replace("1.3,MHz", "x1.3,MHz"))
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.read_values(str(garbled))
    headless = tmp_path / "headless.csv"
    headless.write_text("speed,tt,1.1,MHz,schematic\n")
    with pytest.raises(sweeps.SweepError, match="columns"):
        sweeps.read_values(str(headless))
    with pytest.raises(sweeps.SweepError, match="no such file"):
        sweeps.read_values(str(tmp_path / "absent.csv"))


def mismatch(folder=MISMATCH):
    return sweeps.mismatch_report("tests/cases/sweeps_mismatch/mismatch.toml", str(folder), [])


def copy_mismatch(tmp_path):
    folder = tmp_path / "mismatch"
    shutil.copytree(MISMATCH, folder)
    return folder


def test_mismatch_record_known_answer():
    text, faults = mismatch()
    assert faults == 0
    assert "Circuit: commit 1234567 with uncommitted changes to xschem/cell_b.sch" in text
    assert "| greatest | 1.3 MHz |" in text
    assert "| least | 1 MHz |" in text
    assert "| sigma | 0.1291 MHz (11.226% of the mean) |" in text
    assert "| without mismatch | 1.05 MHz (row speed) |" in text
    assert "| speed_mismatch | slow temp=85 | 1 | 1.3 | 0.1291 | at least 1 MHz | met |" in text
    assert "mult=N" in text
    assert "In cell_b.spice, 2 kit devices carry m=N with no mult (up to m=64)." in text
    assert "too wide by up to sqrt(N) (8.0 for m=64)" in text
    assert "cell_a.spice" not in text


def test_unit_spread_devices():
    netlist = open(os.path.join(MISMATCH, "run", "netlists", "cell_b.spice")).read()
    assert sweeps.unit_spread_devices(netlist) == [("X0", 64), ("X1", 8)]
    assert sweeps.unit_spread_devices(netlist.replace("M=64", "M=64 mult=64").replace("+ M=8", "+ m=8 MULT=8")) == []


def test_mismatch_record_fails_on_a_miss(tmp_path):
    folder = copy_mismatch(tmp_path)
    log = folder / "sim.log"
    log.write_text(log.read_text().replace("speed_mismatch, met", "speed_mismatch, missed"))
    (folder / "sim.rc").write_text("1\n")
    text, faults = mismatch(folder)
    assert faults == 2
    assert "| verdict | missed |" in text
    assert "FAILED: signoff sim exited with 1; row speed_mismatch: missed" in text


def test_mismatch_record_fails_without_values_or_verdict(tmp_path):
    folder = copy_mismatch(tmp_path)
    os.remove(folder / "run" / "spec" / "values.csv")
    text, faults = mismatch(folder)
    assert faults == 2
    assert "no such file" in text
    folder = copy_mismatch(tmp_path / "second")
    (folder / "sim.log").write_text("")
    text, faults = mismatch(folder)
    assert faults == 1
    assert "no verdict was printed" in text


def test_mismatch_record_fails_without_exit_status(tmp_path):
    folder = copy_mismatch(tmp_path)
    os.remove(folder / "sim.rc")
    text, faults = mismatch(folder)
    assert faults == 1
    assert "no exit status" in text


# Circuit state

def test_state_sees_a_changed_added_or_removed_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    patterns = [str(tmp_path / "*.spice")]
    state = {"files": sweeps.fingerprints(patterns)}
    assert sweeps.state_changes(state, patterns) == []
    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    assert sweeps.state_changes(state, patterns) == [str(netlist)]
    state = {"files": sweeps.fingerprints(patterns)}
    extracted = tmp_path / "drawn.spice"
    extracted.write_text(".subckt drawn a\n.ends\n")
    assert sweeps.state_changes(state, patterns) == [str(extracted)]
    state = {"files": sweeps.fingerprints(patterns)}
    os.remove(netlist)
    assert sweeps.state_changes(state, patterns) == [str(netlist)]


def test_circuit_files_follow_the_configuration():
    files = sweeps.circuit_files(f"{CONFIG}/drawn.toml")
    assert files[:2] == [f"{CONFIG}/drawn.toml", f"{CONFIG}/base.toml"]
    for path in ("build/spice/*.spice", f"{CONFIG}/bench.sp", "tools/jarro_measure.py", "build/gds/cell_b.gds"):
        assert path in files


def test_changed_circuit_fails_the_record(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    folder = copy_runs(tmp_path)
    patterns = [str(netlist)]
    state = sweeps.read_state(str(folder / "state.json"))
    state["files"] = sweeps.fingerprints(patterns)
    (folder / "state.json").write_text(sweeps.json.dumps(state))
    _, failed = sweeps.crossings_report(f"{CONFIG}/crossings.toml", ["bench"], str(folder), patterns)
    assert failed == 1
    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    text, failed = sweeps.crossings_report(f"{CONFIG}/crossings.toml", ["bench"], str(folder), patterns)
    assert failed == 2
    assert "FAILED: the circuit changed during the sweep" in text


@pytest.mark.parametrize("content", [None, "{not json", '{"view": "x"}'])
def test_missing_or_garbled_state_fails(tmp_path, content):
    path = tmp_path / "state.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_state(str(path))


# Command line

def test_command_line_lists_corners(capsys):
    assert sweeps.main(["sweeps.py", "corners", f"{CONFIG}/crossings.toml"]) == 0
    assert capsys.readouterr().out == "hot_low 85\ncold -40\n"


def test_command_line_writes_record_and_fails(tmp_path, capsys):
    output = tmp_path / "crossings.txt"
    assert sweeps.main(["sweeps.py", "crossings", f"{CONFIG}/crossings.toml", RUNS, str(output), "bench"]) == 1
    assert output.read_text().startswith("# Crossings")
    assert "1 of 2 runs failed" in capsys.readouterr().out


def test_command_line_fails_on_missing_config(tmp_path, capsys):
    output = tmp_path / "crossings.txt"
    assert sweeps.main(["sweeps.py", "crossings", f"{CONFIG}/absent.toml", RUNS, str(output), "bench"]) == 1
    assert "no such configuration" in capsys.readouterr().err
    assert not output.exists()
