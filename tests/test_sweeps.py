"""Sweep record tests"""

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sweeps  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = "tests/cases/sweeps_config"
NETLISTS = os.path.join(CASES, "sweeps_mismatch", "run", "netlists")

# Tables and logs as signoff sim writes them
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Speed at mid code | at least 1 | 0.6 | MHz | cold temp=-40.0 | 0.6 | 0.6 | missed on the schematic |
| Delay of the comparator | at most 5 | 4.2 | ns | cold temp=-40.0 | 4.2 | 4.2 | met on the schematic |
"""
UNMEASURED = TABLE.replace("| 4.2 | ns | cold temp=-40.0 | 4.2 | 4.2 | met on the schematic |",
                           "|  |  |  |  |  | not measured |")
HEADER_ONLY = "\n".join(TABLE.splitlines()[:2]) + "\n"
LOG = ("bench cold temp=-40.0: speed_mhz=0.6, delay_ns=4.2\n"
       "row speed, missed on the schematic: 0.6 MHz (at least 1) at cold temp=-40.0\n"
       "Not a sign-off. Schematic of cell_a, cell_b, cell_c; runs in build/test/cold/out/spec\n")
COMMAND = "signoff sim tests/cases/sweeps_config/crossings.toml bench --corner cold --out build/test/cold/out"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def make_run(parent, name="cold", command=COMMAND, status="1", log=LOG, table=TABLE):
    """A run folder as the sweep scripts leave it; None leaves a file out."""
    folder = parent / name
    (folder / "out" / "spec").mkdir(parents=True)
    for path, text in ((folder / "command", command), (folder / "rc", status), (folder / "log", log),
                       (folder / "out" / "spec" / "table.md", table)):
        if text is not None:
            path.write_text(text + ("\n" if not text.endswith("\n") else ""))
    return str(folder)


def make_state(parent, files=None):
    path = parent / "state.json"
    path.write_text(json.dumps({"commit": "1234567", "changed": ["xschem/cell_b.sch"],
                                "started": "2000-01-01 00:00 UTC", "files": files or {}}))
    return str(path)


def record(tmp_path, folders, kind="crossings", patterns=()):
    return sweeps.record(kind, f"{CONFIG}/crossings.toml", make_state(tmp_path), folders, list(patterns))


# Records

def test_record_copies_the_table_of_each_run(tmp_path):
    text, faults = record(tmp_path, [make_run(tmp_path)])
    assert faults == []
    assert text.startswith("# Crossings\n")
    assert TABLE in text
    assert f"\n    {COMMAND}\n" in text
    assert "## cold\n" in text
    assert "signoff sim exited with 1, and its values are in " in text
    assert os.path.join(tmp_path, "cold", "out", "spec", "values.csv") in text
    assert "Not a sign-off. Schematic of cell_a, cell_b, cell_c" in text
    assert "commit 1234567 with uncommitted changes to xschem/cell_b.sch" in text
    assert "started at 2000-01-01 00:00 UTC" in text
    assert "The circuit's files did not change during the sweep." in text
    assert "| hot_low | ss | 1.62 V | 85 C | high |" in text
    assert "FAILED" not in text


def test_record_keeps_runs_in_order(tmp_path):
    folders = [make_run(tmp_path, "hot_low", table=TABLE.replace("cold", "hot_low")), make_run(tmp_path)]
    text, faults = record(tmp_path, folders)
    assert faults == []
    assert text.index("## hot_low") < text.index("## cold") < text.index("cold temp=-40.0 | 0.6")


@pytest.mark.parametrize("change, fault", [
    ({"status": "2", "table": None, "log": "SIGNOFF ERROR: there is no bench brownout"},
     "signoff sim exited with 2: SIGNOFF ERROR: there is no bench brownout"),
    ({"table": None}, "signoff sim wrote no spec/table.md"),
    ({"status": None}, "no exit status: the run did not finish"),
    ({"status": "killed"}, "no exit status: the run did not finish"),
    ({"command": None, "status": None, "log": None, "table": None}, "the run never started"),
    ({"table": HEADER_ONLY}, "the table holds no row"),
    ({"table": UNMEASURED}, "not measured: Delay of the comparator"),
])
def test_record_fails_on_a_run_that_failed(tmp_path, change, fault):
    text, faults = record(tmp_path, [make_run(tmp_path), make_run(tmp_path, "hot_low", **change)])
    assert fault in faults
    assert "FAILED: " + fault in text


def test_unmeasured_row_keeps_the_reason_from_the_log(tmp_path):
    reason = ("row delay, not measured: 1 of 1 runs gave no value: at cold temp=-40.0, the post command failed; "
              "see build/test/cold/out/spec/bench/cold/post.log")
    folder = make_run(tmp_path, table=UNMEASURED, log=LOG + "row speed, missed on the schematic: 0.6 MHz\n" + reason)
    text, faults = record(tmp_path, [folder])
    assert faults == ["not measured: Delay of the comparator"]
    assert f"\n{reason}\n" in text
    assert "\nrow speed, missed" not in text


def test_brownout_record_lists_corners_of_every_include(tmp_path):
    text, faults = record(tmp_path, [make_run(tmp_path)], kind="brownout")
    assert faults == []
    assert text.startswith("# Brownout sweep\n")
    assert ("Generated by `make brownout-sweep` (tools/brownout_sweep.sh and tools/sweeps.py) "
            f"from {CONFIG}/crossings.toml. Do not edit.") in text
    assert "(`dips = 1`)" in text
    corners = text.index("| tt | tt | 1.8 V | 27 C | typical |")
    assert corners < text.index("| hot_low | ss | 1.62 V | 85 C | high |") < text.index("| cold | ff | 1.98 V | -40 C | low |")
    assert TABLE in text
    assert "## cold\n" in text


def test_missed_row_is_no_fault_of_the_sweep(tmp_path):
    _, faults = record(tmp_path, [make_run(tmp_path, status="0"), make_run(tmp_path, "hot_low", status="1")])
    assert faults == []


def test_changed_circuit_fails_the_record(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    patterns = [str(netlist)]
    state = make_state(tmp_path, sweeps.fingerprints(patterns))
    folders = [make_run(tmp_path)]
    assert sweeps.record("crossings", f"{CONFIG}/crossings.toml", state, folders, patterns)[1] == []
    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    text, faults = sweeps.record("crossings", f"{CONFIG}/crossings.toml", state, folders, patterns)
    assert faults == ["the circuit's files changed during the sweep"]
    assert f"FAILED: the circuit's files changed during the sweep, so the record may mix two circuits: {netlist}" in text


def test_mismatch_record_warns_about_merged_devices(tmp_path):
    folder = make_run(tmp_path, "run")
    shutil.copytree(NETLISTS, os.path.join(folder, "out", "netlists"))
    text, faults = record(tmp_path, [folder], kind="mismatch")
    assert faults == []
    assert text.startswith("# Mismatch\n")
    assert "In cell_b.spice, 2 kit devices carry m=N with no mult (up to m=64)." in text
    assert "too wide by up to sqrt(N) (8.0 for m=64)" in text
    assert "cell_a.spice" not in text
    assert "| corner |" not in text


def test_unit_spread_devices():
    netlist = open(os.path.join(NETLISTS, "cell_b.spice")).read()
    assert sweeps.unit_spread_devices(netlist) == [("X0", 64), ("X1", 8)]
    assert sweeps.unit_spread_devices(netlist.replace("M=64", "M=64 mult=64").replace("+ M=8", "+ m=8 MULT=8")) == []


def test_table_rows():
    assert sweeps.table_rows(TABLE)[1] == ["Delay of the comparator", "at most 5", "4.2", "ns",
                                           "cold temp=-40.0", "4.2", "4.2", "met on the schematic"]
    assert sweeps.table_rows(HEADER_ONLY) == []


# Configuration

def test_own_corners_leave_included_ones_out():
    corners = sweeps.own_corners(f"{CONFIG}/crossings.toml")
    assert [(corner["name"], corner["temp"]) for corner in corners] == [("hot_low", 85), ("cold", -40)]


def test_every_corner_follows_includes_innermost_first():
    corners = sweeps.every_corner(f"{CONFIG}/crossings.toml")
    assert [corner["name"] for corner in corners] == ["tt", "hot_low", "cold"]
    assert [corner["name"] for corner in sweeps.every_corner(f"{CONFIG}/no_corners.toml")] == ["tt"]


def test_every_corner_fails_without_any(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('name = "empty"\n')
    with pytest.raises(sweeps.SweepError, match="holds no"):
        sweeps.every_corner(str(config))
    config.write_text('include = "tests/cases/sweeps_config/base.toml"\n\n[[corner]]\nname = "hot"\n')
    with pytest.raises(sweeps.SweepError, match="lacks its name or temp"):
        sweeps.every_corner(str(config))


@pytest.mark.parametrize("name", ["no_corners.toml", "absent.toml"])
def test_own_corners_fail_without_any(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.own_corners(f"{CONFIG}/{name}")


def test_missing_include_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text('include = "tests/cases/sweeps_config/absent.toml"\n')
    with pytest.raises(sweeps.SweepError, match="no such configuration"):
        sweeps.config_files(str(config))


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


def test_state_notes_commit_time_and_files():
    state = sweeps.circuit_state(f"{CONFIG}/crossings.toml", [f"{CONFIG}/*.toml"])
    assert state["started"].endswith(" UTC")
    assert f"{CONFIG}/base.toml" in state["files"]


@pytest.mark.parametrize("content", [None, "{not json", '{"commit": "1234567"}', "[]"])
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


def test_command_line_writes_record_and_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sweeps, "circuit_files", lambda path: [])
    state, output = make_state(tmp_path), tmp_path / "crossings.txt"
    good, bad = make_run(tmp_path), make_run(tmp_path, "hot_low", table=None)
    assert sweeps.main(["sweeps.py", "crossings", f"{CONFIG}/crossings.toml", state, str(output), good]) == 0
    assert output.read_text().startswith("# Crossings")
    assert sweeps.main(["sweeps.py", "crossings", f"{CONFIG}/crossings.toml", state, str(output), good, bad]) == 1
    assert "FAILED: signoff sim wrote no spec/table.md" in output.read_text()
    assert "1 faults" in capsys.readouterr().out


def test_command_line_writes_brownout_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "circuit_files", lambda path: [])
    output = tmp_path / "brownout-sweep.txt"
    arguments = ["sweeps.py", "brownout", f"{CONFIG}/crossings.toml", make_state(tmp_path), str(output),
                 make_run(tmp_path)]
    assert sweeps.main(arguments) == 0
    assert output.read_text().startswith("# Brownout sweep\n")
    assert sweeps.main(["sweeps.py", "brownouts", *arguments[2:]]) == 2


def test_command_line_fails_without_state(tmp_path, capsys):
    output = tmp_path / "crossings.txt"
    arguments = ["sweeps.py", "crossings", f"{CONFIG}/crossings.toml", str(tmp_path / "absent.json"),
                 str(output), make_run(tmp_path)]
    assert sweeps.main(arguments) == 1
    assert "no record of the circuit" in capsys.readouterr().err
    assert not output.exists()


# Sweep scripts

def sweep_script(script, **settings):
    result = subprocess.run(["bash", script], capture_output=True, text=True, timeout=60,
                            env={**os.environ, "DRY_RUN": "1", **settings})
    return result.returncode, result.stdout.splitlines(), result.stderr


def dry_run(script, **settings):
    status, commands, error = sweep_script(script, **settings)
    assert status == 0, error
    return commands


def test_crossings_sweep_runs_every_bench_at_every_crossing():
    commands = dry_run("tools/crossings.sh")
    crossings = [corner["name"] for corner in sweeps.own_corners("sweeps/crossings.toml")]
    assert len(commands) == len(crossings) == 5
    benches = "bias mirror comparator osc line trim startup brownout range_switch"
    for command, name in zip(commands, crossings):
        assert command.startswith(f"signoff sim sweeps/crossings.toml {benches} --corner {name} --at temp=")
        assert "--samples 0 -j 1 " in command


def test_mismatch_sweep_runs_both_ranges_in_one_table():
    assert dry_run("tools/mismatch.sh") == [
        "signoff sim sweeps/mismatch.toml osc trim --samples 20 -j 2 --out build/signoff-mismatch/run/out"]
    rows = {row["name"]: row for row in sweeps.load_toml("sweeps/mismatch.toml")["spec"]}
    assert {name for name, row in rows.items() if row.get("at", {}).get("range") == 1} == {
        "function_32k_mismatch", "trim_32k_max_mismatch", "trim_32k_min_mismatch"}


def test_brownout_sweep_runs_more_lengths_at_the_corners_than_at_the_crossings():
    commands = dry_run("tools/brownout_sweep.sh")
    corners = [corner["name"] for corner in sweeps.own_corners("signoff/jarro.limits.toml")]
    crossings = [corner["name"] for corner in sweeps.own_corners("sweeps/crossings.toml")]
    expected = [(corner, bench, length) for corner in corners
                for bench, length in (("dip", "2u"), ("dip", "20u"), ("dip", "200u"), ("dip_32k", "20u"),
                                      ("dip_32k", "1m"))]
    expected += [(corner, "dip", "20u") for corner in crossings]
    assert len(commands) == len(expected) == 20
    for command, (corner, bench, length) in zip(commands, expected):
        assert command == (f"signoff sim sweeps/brownout.toml {bench} --corner {corner} --at tdip={length} -j 1 "
                           f"--out build/signoff-brownout/{corner}_{bench}_{length}/out")


def test_brownout_sweep_takes_narrower_settings_and_fails_on_none():
    commands = dry_run("tools/brownout_sweep.sh", CORNERS="ss_cold", LENGTHS="", LENGTHS_32K="2u", CROSSINGS="",
                       RUNS="build/test-brownout")
    assert commands == ["signoff sim sweeps/brownout.toml dip_32k --corner ss_cold --at tdip=2u -j 1 "
                        "--out build/test-brownout/ss_cold_dip_32k_2u/out"]
    commands = dry_run("tools/brownout_sweep.sh", CORNERS="", CROSSINGS="ff_cold", CROSSING_LENGTHS="1m",
                       CROSSING_LENGTHS_32K="200u")
    assert [command.split(" --out")[0].split("brownout.toml ")[1] for command in commands] == [
        "dip --corner ff_cold --at tdip=1m -j 1", "dip_32k --corner ff_cold --at tdip=200u -j 1"]
    status, commands, error = sweep_script("tools/brownout_sweep.sh", CORNERS="", CROSSINGS="")
    assert status == 1 and commands == []
    assert "no corner and dip length to run" in error


def test_brownout_rows_cover_every_depth_of_both_ranges_with_one_dip():
    config = sweeps.load_toml("sweeps/brownout.toml")
    assert config["include"] == "sweeps/crossings.toml"
    assert config["bench"] == [{"name": name, "deck": "benches/brownout.sp",
                                "post": "python3 tools/jarro_measure.py brownout"} for name in ("dip", "dip_32k")]
    depths = {}
    for row in config["spec"]:
        at = row["at"]
        assert set(at) == {"range", "dips", "level0"} and at["dips"] == 1
        suffix = "_32k" if at["range"] == 1 else ""
        code = f"dip{round(100 * at['level0']):03d}"
        assert row["figure"] == f"dip{suffix}.{code}_us"
        assert row["name"] == code + suffix
        assert row["max"] == (200 if at["range"] == 1 else 20)
        depths.setdefault(at["range"], []).append(at["level0"])
    assert depths == {0: [0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2], 1: [0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2]}
