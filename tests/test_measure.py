"""Measurement tests on synthetic run folders"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import jarro_measure as measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def run(bench, case):
    return measure.BENCHES[bench](os.path.join(CASES, case))


# Osc

def test_osc_known_answer():
    figures = run("osc", "osc_known")
    assert figures["freq_mhz"] == pytest.approx(1.000, abs=1e-4)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(25.0, abs=0.01)
    assert figures["vth_v"] == pytest.approx(0.5, abs=1e-6)


def test_osc_stopped_clock_reads_one_period_as_long_as_the_record():
    figures = run("osc", "osc_stopped")
    assert figures["freq_khz"] == pytest.approx(25.0, rel=1e-6)
    assert figures["freq_mhz"] == pytest.approx(0.025, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(3.0, abs=1e-6)
    assert "duty_pct" not in figures


def test_osc_drifting_record_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        run("osc", "osc_drifting")


def test_osc_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        run("osc", "osc_garbled")


def test_osc_missing_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "osc_known", "osc.meta"), tmp_path)
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.bench_osc(str(tmp_path))


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert measure.main(["jarro_measure.py", "osc", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_line_prints_figures(capsys):
    assert measure.main(["jarro_measure.py", "osc", os.path.join(CASES, "osc_known")]) == 0
    assert "freq_mhz = 1" in capsys.readouterr().out


# Line and drift

@pytest.mark.parametrize("case", ["line_rising", "line_falling"])
def test_line_change_either_order(case):
    figures = run("line", case)
    assert figures["change_pct"] == pytest.approx(1.4, abs=0.01)
    assert figures["f180_mhz"] == pytest.approx(1.0, abs=1e-4)


def test_drift_known_answer():
    assert run("drift", "drift_known")["change_pct"] == pytest.approx(6.0, abs=0.01)


def test_trim_known_answer():
    figures = run("trim", "trim_known")
    assert figures["fmin_mhz"] == pytest.approx(0.4, abs=1e-4)
    assert figures["fmax_mhz"] == pytest.approx(1.3, abs=1e-4)


# Ripple

@pytest.mark.parametrize("case", ["ripple_lock", "ripple_lock_swapped"])
def test_ripple_pools_phases_either_order(case):
    figures = run("ripple", case)

    # Swinging phase: +-0.4 %; locking phase: 1.000 us down to 0.994 us; pooled: 1.004 to 0.994
    assert max(figures["phase0_pp_pct"], figures["phase1_pp_pct"]) == pytest.approx(0.8, abs=0.01)
    assert min(figures["phase0_pp_pct"], figures["phase1_pp_pct"]) == pytest.approx(0.6, abs=0.01)
    assert figures["period_pp_pct"] == pytest.approx(1.0, abs=0.01)


def test_ripple_clean_supply_reads_zero():
    assert run("ripple", "ripple_none")["period_pp_pct"] == pytest.approx(0.0, abs=1e-6)


def ripple_folder(folder, meta):
    """The clean supply case's phase and clean run, with a ripple.meta of our own."""
    for name in ("ripple_0.txt", "ripple_clean.txt"):
        shutil.copy(os.path.join(CASES, "ripple_none", name), folder)
    with open(folder / "ripple.meta", "w") as handle:
        handle.write(meta)
    return str(folder)


def test_ripple_needs_forty_periods(tmp_path):
    folder = ripple_folder(tmp_path, "vdd = 1.8\nt_on0 = 30.25e-6\nphases = 1\n")
    with pytest.raises(measure.MeasureError, match="need 40"):
        measure.bench_ripple(folder)


def test_ripple_unsettled_clean_run_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        run("ripple", "ripple_unsettled")


def test_ripple_without_clean_run_fails(tmp_path):
    for name in ("ripple_0.txt", "ripple.meta"):
        shutil.copy(os.path.join(CASES, "ripple_none", name), tmp_path)
    with pytest.raises(measure.MeasureError, match="ripple_clean.txt: no such"):
        measure.bench_ripple(str(tmp_path))


def test_ripple_starting_before_the_settled_edges_fails(tmp_path):
    # Rising edges at 0.5, 1.5 and 2.5 us: a ripple from 2.4 us comes before the third, the
    # first of the settled periods
    folder = ripple_folder(tmp_path, "vdd = 1.8\nt_on0 = 2.4e-6\nphases = 1\n")
    with pytest.raises(measure.MeasureError, match="before the clean run has settled"):
        measure.bench_ripple(folder)


# Start-up

def test_startup_late_start_is_time_plus_period():
    assert run("startup", "startup_late")["start_us"] == pytest.approx(8.0, abs=1e-3)


def test_startup_running_before_reference_is_one_period():
    assert run("startup", "startup_early")["start_us"] == pytest.approx(1.001, abs=1e-3)


def test_startup_slipped_period_moves_start_later():
    assert run("startup", "startup_slip")["start_us"] == pytest.approx(5.051, abs=1e-3)


def test_startup_without_crossing_fails():
    with pytest.raises(measure.MeasureError):
        run("startup", "startup_dead")


# Bias

def test_bias_release_is_worst():
    figures = run("bias", "bias_release_worst")
    assert figures["ramp1u_us"] == pytest.approx(0.5 + 0.5 * 3.912 - 0.9, abs=0.01)
    assert figures["ramp100u_us"] == 0.0
    assert figures["start_us"] == pytest.approx(1.5 * 3.912, abs=0.01)


def test_bias_ramp_is_worst():
    figures = run("bias", "bias_ramp_worst")
    assert figures["release_us"] == pytest.approx(0.25 * 3.912, abs=0.01)
    assert figures["start_us"] == pytest.approx(0.5 + 0.5 * 3.912 - 0.9, abs=0.01)


def test_bias_that_never_starts_reads_the_whole_record():
    figures = run("bias", "bias_dead")
    assert figures["release_us"] == pytest.approx(40.0, abs=1e-6)
    assert figures["start_us"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("case, pa, pb, tail", [
    ("bias_release_worst", -0.48, -0.52, -0.42),
    ("bias_ramp_worst", -0.44, -0.50, -0.33),
])
def test_bias_node_minima_over_all_runs(case, pa, pb, tail):
    figures = run("bias", case)
    assert figures["pa_min_v"] == pytest.approx(pa, abs=1e-9)
    assert figures["pb_min_v"] == pytest.approx(pb, abs=1e-9)
    assert figures["tail_min_v"] == pytest.approx(tail, abs=1e-9)


def test_bias_takes_the_lower_tail_in_either_order(tmp_path):
    case = os.path.join(CASES, "bias_release_worst")
    shutil.copy(os.path.join(case, "bias.meta"), tmp_path)

    # Swap the two tail columns
    for name in ("bias_ramp1u.txt", "bias_ramp100u.txt", "bias_release.txt"):
        with open(os.path.join(case, name)) as source, open(tmp_path / name, "w") as target:
            for line in source:
                fields = line.split()
                if len(fields) == 10:
                    line = " ".join(fields[:6] + fields[8:] + fields[6:8]) + "\n"
                target.write(line)

    assert run("bias", "bias_release_worst")["tail_min_v"] == pytest.approx(-0.42, abs=1e-9)
    assert measure.bench_bias(str(tmp_path))["tail_min_v"] == pytest.approx(-0.42, abs=1e-9)


@pytest.mark.parametrize("name", ["bias_ramp1u.txt", "bias_ramp100u.txt", "bias_release.txt"])
def test_bias_missing_node_column_fails(tmp_path, name):
    case = os.path.join(CASES, "bias_ramp_worst")
    for other in ("bias.meta", "bias_ramp1u.txt", "bias_ramp100u.txt", "bias_release.txt"):
        shutil.copy(os.path.join(case, other), tmp_path)
    with open(os.path.join(case, name)) as source, open(tmp_path / name, "w") as target:
        for line in source:
            target.write(line if line.startswith("#") else " ".join(line.split()[:8]) + "\n")
    with pytest.raises(measure.MeasureError, match="expected 5 traces, found 4"):
        measure.bench_bias(str(tmp_path))


def test_bias_reference_time_past_record_fails(tmp_path):
    for name in ("bias_ramp1u.txt", "bias_ramp100u.txt", "bias_release.txt"):
        shutil.copy(os.path.join(CASES, "bias_ramp_worst", name), tmp_path)
    with open(tmp_path / "bias.meta", "w") as handle:
        handle.write("vdd = 1.8\nfloor = 1e-7\ntramp_fast = 1e-6\ntramp_slow = 1e-4\nt_release = 90e-6\n")
    with pytest.raises(measure.MeasureError, match="past the end"):
        measure.bench_bias(str(tmp_path))


def test_ripple_phase_without_start_time_fails(tmp_path):
    folder = ripple_folder(tmp_path, "vdd = 1.8\nphases = 1\n")
    with pytest.raises(measure.MeasureError, match="no start time"):
        measure.bench_ripple(folder)


# Mirror and comparator

@pytest.mark.parametrize("case", ["mirror_cold_worst", "mirror_hot_worst"])
def test_mirror_worst_temperature_either_order(case):
    assert run("mirror", case)["sum_error_pct"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("case", ["comparator_first_worst", "comparator_second_worst"])
def test_comparator_worst_side_either_order(case):
    figures = run("comparator", case)
    assert figures["delay_ns"] == pytest.approx(12.0, abs=0.01)
    assert figures["delay64_ns"] == pytest.approx(12.0, abs=0.01)


# Primitives

def test_crossings_tell_edges_apart():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(time, value, 0.5, "rise") == [0.5, 2.5]
    assert measure.crossings(time, value, 0.5, "fall") == [1.5]


def test_wrong_trace_count_fails():
    with pytest.raises(measure.MeasureError, match="expected 3 traces"):
        measure.read_wrdata(os.path.join(CASES, "trim_known", "trim_0.txt"), 3)


# Range switch

def test_range_switch_known_answer():
    figures = run("range_switch", "range_switch_clean")

    # Up: the first good 32 kHz period ends at 176.518 us, edge_up at 20.7 us; down: 500.343 and 461.176 us
    assert figures["up_us"] == pytest.approx(155.8176, abs=1e-3)
    assert figures["down_us"] == pytest.approx(39.1676, abs=1e-3)
    assert figures["switch_us"] == pytest.approx(155.8176, abs=1e-3)
    assert figures["longest_half_us"] == pytest.approx(22.5, abs=1e-3)


def test_range_switch_stall_fails():
    with pytest.raises(measure.MeasureError, match="stall: a half period of 32 us"):
        run("range_switch", "range_switch_stall")


def test_range_switch_stopped_clock_is_a_stall(capsys):
    with pytest.raises(measure.MeasureError, match="stall: the clock stopped after edge_up"):
        run("range_switch", "range_switch_stopped")
    assert "the figure is the window's length, 440.476 us" in capsys.readouterr().err


def copy_case(tmp_path, case, meta=None):
    """A copy of a case folder, with its meta file rewritten line by line by `meta`."""
    folder = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), folder)
    if meta is not None:
        name = next(folder.glob("*.meta"))
        name.write_text("".join(meta(line) for line in name.read_text().splitlines(keepends=True)))
    return str(folder)


def test_range_switch_swapped_edges_fail(tmp_path):
    def swap(line):
        return line.replace("edge_up", "edge_x").replace("edge_down", "edge_up").replace("edge_x", "edge_down")
    with pytest.raises(measure.MeasureError, match="must come after edge_up"):
        measure.bench_range_switch(copy_case(tmp_path, "range_switch_clean", swap))


def test_range_switch_edges_beyond_the_record_fail(tmp_path):
    def harness_values(line):
        if line.startswith("edge_"):
            return line.split("=")[0] + ("= 1.0000000005\n" if line.startswith("edge_up") else "= 2.0000000005\n")
        return line
    with pytest.raises(measure.MeasureError, match="RANGE edges lie outside the record"):
        measure.bench_range_switch(copy_case(tmp_path, "range_switch_clean", harness_values))


# Brown-out

@pytest.mark.parametrize("case, worst, second", [("brownout_fourth_worst", "dip090_us", "dip045_us"),
                                                 ("brownout_second_worst", "dip045_us", "dip090_us")])
def test_brownout_worst_dip_either_order(case, worst, second):
    figures = run("brownout", case)
    assert figures["dip030_us"] == pytest.approx(1.5, abs=1e-3)
    assert figures["dip060_us"] == pytest.approx(3.0, abs=1e-3)
    assert figures[worst] == pytest.approx(26.5, abs=1e-3)
    assert figures[second] == pytest.approx(15.0, abs=1e-3)
    assert figures["recover_us"] == pytest.approx(26.5, abs=1e-3)


@pytest.mark.parametrize("case", ["brownout_stuck", "brownout_stopped"])
def test_brownout_without_recovery_reads_the_window(case):
    figures = run("brownout", case)

    # The last dip returns at 284.25 us and the record ends at 344.25 us
    assert figures["dip090_us"] == pytest.approx(60.0, abs=1e-6)
    assert figures["recover_us"] == pytest.approx(60.0, abs=1e-6)
    assert figures["dip045_us"] == pytest.approx(15.0, abs=1e-3)


def test_brownout_single_dip_reads_to_the_end_of_the_record(tmp_path):
    folder = copy_case(tmp_path, "brownout_fourth_worst", lambda line: line.replace("dips = 4", "dips = 1"))

    # End the record where the second dip would start, as a one-dip run does
    record = os.path.join(folder, "brownout.txt")
    with open(record) as handle:
        lines = [line for line in handle if line.startswith("#") or float(line.split()[0]) < 101.25e-6]
    with open(record, "w") as handle:
        handle.writelines(lines)
    assert measure.bench_brownout(folder) == pytest.approx({"dip030_us": 1.5, "recover_us": 1.5}, abs=1e-3)

    # Keep only the dip that the clock never recovers from
    def last_only(line):
        if line.startswith("dip0_"):
            return ""
        return line.replace("dips = 4", "dips = 1").replace("dip3_", "dip0_")
    folder = copy_case(tmp_path / "stuck", "brownout_stuck", last_only)
    assert measure.bench_brownout(folder) == pytest.approx({"dip090_us": 60.0, "recover_us": 60.0}, abs=1e-6)


def test_brownout_after_an_unrecovered_dip_fails(tmp_path):
    folder = copy_case(tmp_path, "brownout_stuck", lambda line: line.replace("dips = 4", "dips = 5"))
    with open(os.path.join(folder, "brownout.meta"), "a") as handle:
        handle.write("dip4_level = 1.2\ndip4_start = 320e-6\ndip4_return = 325e-6\n")
    with pytest.raises(measure.MeasureError, match="never recovered from dip 3"):
        measure.bench_brownout(folder)


def test_brownout_dips_out_of_order_fail(tmp_path):
    folder = copy_case(tmp_path, "brownout_fourth_worst",
                       lambda line: "dip1_start = 30e-6\n" if line.startswith("dip1_start") else line)
    with pytest.raises(measure.MeasureError, match="dip 0 does not fall"):
        measure.bench_brownout(folder)


def test_brownout_needs_settled_clock_before_a_dip(tmp_path):
    folder = copy_case(tmp_path, "brownout_fourth_worst",
                       lambda line: "dip0_start = 3e-6\n" if line.startswith("dip0_start") else line)
    with pytest.raises(measure.MeasureError, match="the clock before dip 0: 2 periods, need 5"):
        measure.bench_brownout(folder)


# Missing and garbled inputs of the recovery benches

RECOVERY_CASES = [("range_switch", "range_switch_clean", "edge_down"),
                  ("brownout", "brownout_fourth_worst", "dip2_return")]


@pytest.mark.parametrize("bench, case, key", RECOVERY_CASES)
def test_recovery_bench_missing_waveform_fails(tmp_path, bench, case, key):
    folder = copy_case(tmp_path, case)
    os.remove(os.path.join(folder, f"{bench}.txt"))
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.BENCHES[bench](folder)


@pytest.mark.parametrize("bench, case, key", RECOVERY_CASES)
def test_recovery_bench_garbled_meta_fails(tmp_path, bench, case, key):
    folder = copy_case(tmp_path, case, lambda line: line.replace(f"{key} =", f"{key} :"))
    with pytest.raises(measure.MeasureError, match="expected 'name = number'"):
        measure.BENCHES[bench](folder)


@pytest.mark.parametrize("bench, case, key", RECOVERY_CASES)
def test_recovery_bench_missing_meta_key_fails(tmp_path, bench, case, key):
    folder = copy_case(tmp_path, case, lambda line: "" if line.startswith(key) else line)
    with pytest.raises(measure.MeasureError, match=f"no {key}"):
        measure.BENCHES[bench](folder)


def test_recovery_bench_command_line_fails(tmp_path, capsys):
    assert measure.main(["jarro_measure.py", "brownout", str(tmp_path)]) == 1
    assert "brownout.meta: no such file" in capsys.readouterr().err


def test_recovery_needs_four_periods_in_the_window():
    # Three good periods count as a stopped clock; a fourth lets the first one count
    assert measure.recovery_time([0.5, 1.5, 2.5, 3.5], 0.0, 4.0, 1.0, "window") == (4.0, False)
    assert measure.recovery_time([0.5, 1.5, 2.5, 3.5, 4.5], 0.0, 5.0, 1.0, "window") == (1.5, True)
