"""Model bench measurements on synthetic waveforms"""

import math
import os
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import jarro_model_bench as bench  # noqa: E402
from jarro_measure import MeasureError  # noqa: E402

VDD = 1.8


def relaxation(halves, slopes, cap, cs, vth, delays, step_time=1e-9):
    """Ramps and phases of an ideal twin-capacitor oscillator with SUM sharing its charge.

    Side 1 charges first from 0 V. Each side has its own slope and crossing-to-phase delay.
    """
    time, ramp1, ramp2, phase1, phase2 = [], [], [], [], []
    t, side, start, ramp = 0.0, 1, 0.0, {1: 0.0, 2: 0.0}
    for _ in range(halves):
        slope, delay = slopes[side], delays[side]
        start_voltage = ramp[side]
        length = (vth - start_voltage) / slope + delay
        steps = int(length / step_time)
        for index in range(steps):
            now = t + index * step_time
            ramp[side] = start_voltage + slope * (now - t)
            ramp[3 - side] = 0.0
            time.append(now)
            ramp1.append(ramp[1])
            ramp2.append(ramp[2])
            phase1.append(VDD if side == 1 else 0.0)
            phase2.append(VDD if side == 2 else 0.0)
        t += length
        sum_voltage = start_voltage + slope * length
        side = 3 - side
        ramp[side] = cs * sum_voltage / (cap[side] + cs)

    # Show the last phase change
    time.append(t)
    ramp1.append(ramp[1] if side == 1 else 0.0)
    ramp2.append(ramp[2] if side == 2 else 0.0)
    phase1.append(VDD if side == 1 else 0.0)
    phase2.append(VDD if side == 2 else 0.0)
    return time, ramp1, ramp2, phase1, phase2


def test_fit_line_known_answer():
    time = [i * 1e-9 for i in range(100)]
    value = [0.2 + 3e5 * t for t in time]
    slope, offset = bench.fit_line(time, value, 10e-9, 90e-9)
    assert slope == pytest.approx(3e5, rel=1e-9)
    assert offset == pytest.approx(0.2, abs=1e-12)


def test_fit_line_needs_points():
    with pytest.raises(MeasureError, match="points"):
        bench.fit_line([0.0, 1.0], [0.0, 1.0], 0.0, 1.0)


def test_charge_phases_give_both_capacitors_and_sum():
    current, cs, cap = 1.6e-6, 100e-15, {1: 1.6e-12, 2: 1.5e-12}
    slopes = {side: current / (cap[side] + cs) for side in (1, 2)}
    time, ramp1, ramp2, phase1, phase2 = relaxation(8, slopes, cap, cs, 0.5, {1: 15e-9, 2: 15e-9})
    phases = bench.charge_phases(time, (ramp1, ramp2), phase1, phase2, VDD)
    c1, c2, shared = bench.ramp_capacitances(phases, current)
    assert c1 == pytest.approx(1.6e-12, rel=2e-3)
    assert c2 == pytest.approx(1.5e-12, rel=2e-3)
    assert shared == pytest.approx(100e-15, rel=2e-2)


def test_charge_phases_need_both_sides():
    current, cs, cap = 1.6e-6, 100e-15, {1: 1.6e-12, 2: 1.6e-12}
    slopes = {side: current / (cap[side] + cs) for side in (1, 2)}
    time, ramp1, ramp2, phase1, phase2 = relaxation(2, slopes, cap, cs, 0.5, {1: 15e-9, 2: 15e-9})
    with pytest.raises(MeasureError, match="both ramps"):
        bench.charge_phases(time, (ramp1, ramp2), phase1, phase2, VDD)


def test_charge_phases_reject_falling_ramp():
    current, cs, cap = 1.6e-6, 100e-15, {1: 1.6e-12, 2: 1.6e-12}
    slopes = {side: current / (cap[side] + cs) for side in (1, 2)}
    time, ramp1, ramp2, phase1, phase2 = relaxation(6, slopes, cap, cs, 0.5, {1: 15e-9, 2: 15e-9})
    ramp1 = [-value for value in ramp1]
    with pytest.raises(MeasureError, match="does not rise"):
        bench.charge_phases(time, (ramp1, ramp2), phase1, phase2, VDD)


@pytest.mark.parametrize("delays", [{1: 12e-9, 2: 30e-9}, {1: 30e-9, 2: 12e-9}])
def test_phase_delays_keep_each_side(delays):
    current, cs, cap = 1.6e-6, 0.0, {1: 1.6e-12, 2: 1.6e-12}
    slopes = {side: current / cap[side] for side in (1, 2)}
    time, ramp1, ramp2, phase1, phase2 = relaxation(6, slopes, cap, cs, 0.5, delays, step_time=0.2e-9)
    threshold = [0.5] * len(time)
    results = bench.phase_delays(time, (ramp1, ramp2), threshold, phase1, phase2, VDD, 0.0)
    for result in results:
        assert result["delay"] == pytest.approx(delays[result["side"]], abs=0.5e-9)
        assert result["vth"] == pytest.approx(0.5)
    assert {result["side"] for result in results} == {1, 2}


def test_phase_delays_refuse_a_delay_past_the_hold():
    current, cap = 1.6e-6, {1: 1.6e-12, 2: 1.6e-12}
    slopes = {side: current / cap[side] for side in (1, 2)}
    time, ramp1, ramp2, phase1, phase2 = relaxation(6, slopes, cap, 0.0, 0.5, {1: 30e-9, 2: 30e-9},
                                                    step_time=0.2e-9)
    threshold = [0.5] * len(time)
    results = bench.phase_delays(time, (ramp1, ramp2), threshold, phase1, phase2, VDD, 0.0, 40e-9)
    assert {result["side"] for result in results} == {1, 2}
    with pytest.raises(MeasureError, match="past the forced ramp"):
        bench.phase_delays(time, (ramp1, ramp2), threshold, phase1, phase2, VDD, 0.0, 20e-9)


def test_phase_delays_need_a_phase_change():
    time = [i * 1e-9 for i in range(1000)]
    ramp = [min(1.0, 2e6 * t) for t in time]
    phase1 = [VDD if t > 10e-9 else 0.0 for t in time]
    phase2 = [0.0] * len(time)
    with pytest.raises(MeasureError, match="no phase change"):
        bench.phase_delays(time, (ramp, [0.0] * len(time)), [0.5] * len(time), phase1, phase2, VDD, 0.0)


def test_fit_delay_known_answer():
    slopes = [2.7e5, 9.7e5, 1.6e6]
    delays = [5e-9 + 1.2e-5 / math.sqrt(slope) for slope in slopes]
    a, b = bench.fit_delay(slopes, delays)
    assert a == pytest.approx(5e-9, rel=1e-6)
    assert b == pytest.approx(1.2e-5, rel=1e-6)


def test_fit_delay_needs_different_slopes():
    with pytest.raises(MeasureError, match="different slopes"):
        bench.fit_delay([1e6, 1e6], [10e-9, 11e-9])


def test_ramp_pwl_crosses_at_its_slope():
    points = bench.ramp_pwl(2, 1e6, 0.03, 0.5, 2)
    (t0, v0), (t1, v1) = points[1], points[2]
    assert v0 == pytest.approx(0.03)
    assert (v1 - v0) / (t1 - t0) == pytest.approx(1e6)
    assert v1 == pytest.approx(0.5 + 1e6 * bench.HOLD_PAST_CROSSING)


def test_ramp_pwl_holds_for_the_given_time():
    points = bench.ramp_pwl(1, 3e4, 0.01, 0.5, 2, hold=3.05e-6)
    rises = [(t0, v0, t1, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0 + 0.1]
    t0, v0, t1, v1 = rises[0]
    assert v0 == pytest.approx(0.01)
    assert (v1 - v0) / (t1 - t0) == pytest.approx(3e4)
    assert v1 == pytest.approx(0.5 + 3e4 * 3.05e-6)


@pytest.mark.parametrize("order", [(0, 127), (127, 0)])
def test_period_errors_pick_the_worst(order):
    model = {order[0]: 1.01e-6, order[1]: 0.997e-6}
    circuit = {0: 1.0e-6, 127: 1.0e-6}
    errors, worst = bench.period_errors(model, circuit)
    assert errors[order[0]] == pytest.approx(1.0)
    assert errors[order[1]] == pytest.approx(0.3)
    assert worst == pytest.approx(1.0)


def test_period_errors_need_the_same_codes():
    with pytest.raises(MeasureError, match="same codes"):
        bench.period_errors({0: 1e-6}, {64: 1e-6})


def test_period_errors_reject_zero_period():
    with pytest.raises(MeasureError, match="not positive"):
        bench.period_errors({0: 1e-6}, {0: 0.0})


def test_half_terms_known_answer():
    params = {"c1": 1.6e-12, "c2": 1.6e-12, "cs_0": 0.1e-12, "cs_64": 0.1e-12, "cs_127": 0.1e-12,
              "vth_0": 0.5, "vth_64": 0.5, "vth_127": 0.5, "i_fixed": 24e-8, "td_a": 10e-9, "td_b": 0.0}
    params.update({f"i_bit{index}": 2 ** index * 1e-8 for index in range(7)})
    ramp_term, delay_term = bench.half_terms(params, 64)
    assert ramp_term == pytest.approx(1.6e-12 * 0.5 / 88e-8)
    assert delay_term == pytest.approx(10e-9 * 1.6 / 1.7)


def known_parameters():
    """Both sets of the model's typed-in case, keyed as in the parameter file."""
    params = {}
    with open(os.path.join(ROOT, "tests", "cases", "model_known", "params.txt")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                params[name] = float(value)
    return params


def test_parameter_set_picks_the_range():
    params = known_parameters()
    fast, slow = bench.parameter_set(params, ""), bench.parameter_set(params, "_32k")
    assert fast["c1"] == pytest.approx(1.6e-12)
    assert slow["c1"] == pytest.approx(6.4e-12)
    assert slow["i_bit6"] == pytest.approx(8e-8)
    assert slow["td_a"] == pytest.approx(200e-9)
    assert set(slow) == set(bench.PARAMETER_NAMES)


def test_parameter_set_needs_every_key():
    params = known_parameters()
    del params["td_b_32k"]
    assert bench.parameter_set(params, "")["td_b"] == 0.0
    with pytest.raises(MeasureError, match="td_b_32k"):
        bench.parameter_set(params, "_32k")


def test_write_parameters_needs_both_sets(tmp_path):
    params = known_parameters()
    del params["vth_64_32k"]
    stand_in = SimpleNamespace(folder=str(tmp_path), corner="tt", temp="27")
    with pytest.raises(MeasureError, match="vth_64_32k"):
        bench.Bench.write_parameters(stand_in, params)


@pytest.mark.parametrize("range_index, half", [(0, 1.6e-12 * 0.5 / 88e-8 + 10e-9),
                                                (1, 6.4e-12 * 0.5 / (88 * 1.25e-9) + 200e-9)])
def test_written_parameters_run_the_model(tmp_path, range_index, half):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    stand_in = SimpleNamespace(folder=str(tmp_path), corner="tt", temp="27")
    bench.Bench.write_parameters(stand_in, known_parameters())
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "benches", "model_tb.sv"),
                    os.path.join(ROOT, "model", "jarro_model.sv")], check=True)
    run = subprocess.run(["vvp", "-n", binary, "+jarro_params=jarro_params.txt", "+code=64",
                          f"+range={range_index}"], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"^period_ns = (\S+)$", run.stdout, re.M)
    assert match, run.stdout
    assert float(match.group(1)) == pytest.approx(2e9 * half, rel=1e-5)


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="environment"):
        bench.Bench()


# Calibration figures

CALIBRATED = {"freq_mhz": 1.004, "error_pct": 0.4, "final_code": 61, "step_pct": 1.1, "done": 1, "range_error": 0}
CALIBRATED_32K = {"freq_khz": 32.9, "error_pct": 0.4028, "final_code": 42, "step_pct": 1.5, "done": 1,
                  "range_error": 0}


def test_calibration_figures_pass_a_bracketed_search():
    assert bench.calibration_figures(0, CALIBRATED, "", 0)["error_pct"] == pytest.approx(0.4)


def test_calibration_figures_pass_a_bracketed_32k_search():
    figures = bench.calibration_figures(0, CALIBRATED_32K, "", 1)
    assert figures["error_pct"] == pytest.approx(0.4028)
    assert figures["freq_khz"] == pytest.approx(32.9)


@pytest.mark.parametrize("range_index, unit, frequency, error", [
    (0, "freq_mhz", 1.0100, 1.0),
    (0, "freq_mhz", 0.9900, 1.0),
    (0, "freq_mhz", 1.0300, 3.0),
    (1, "freq_khz", 33.09568, 1.0),
    (1, "freq_khz", 32.44032, 1.0),
    (1, "freq_khz", 31.78496, 3.0),
])
def test_calibration_error_is_percent_of_the_range_target(range_index, unit, frequency, error):
    figures = {"error_pct": error, "final_code": 60, "step_pct": 1.2, "done": 1, "range_error": 0,
               unit: frequency}
    assert bench.calibration_figures(0, figures, "", range_index)["error_pct"] == pytest.approx(error)


@pytest.mark.parametrize("range_index, figures", [
    (1, CALIBRATED),
    (0, CALIBRATED_32K),
])
def test_calibration_figures_need_the_range_unit(range_index, figures):
    with pytest.raises(MeasureError, match="printed no freq_"):
        bench.calibration_figures(0, figures, "", range_index)


@pytest.mark.parametrize("figures", [
    dict(CALIBRATED, error_pct=0.004),
    dict(CALIBRATED, freq_mhz=1004.0),
    dict(CALIBRATED_32K, error_pct=0.8),
])
def test_calibration_figures_refuse_an_error_that_misses_the_frequency(figures):
    range_index = 1 if "freq_khz" in figures else 0
    with pytest.raises(MeasureError, match="does not match"):
        bench.calibration_figures(0, figures, "", range_index)


def test_calibration_figures_refuse_an_unknown_range():
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        bench.calibration_figures(0, CALIBRATED, "", 2)


@pytest.mark.parametrize("change", [{"range_error": 1, "done": 0}, {"done": 0}, {"range_error": 1}])
@pytest.mark.parametrize("base", [CALIBRATED, CALIBRATED_32K])
def test_calibration_figures_fail_a_search_without_done(change, base):
    range_index = 1 if "freq_khz" in base else 0
    figures = dict(base, **change)
    assert bench.calibration_figures(1, figures, "", range_index)["error_pct"] == 100.0


def test_calibration_figures_need_every_figure():
    figures = dict(CALIBRATED)
    del figures["step_pct"]
    with pytest.raises(MeasureError, match="step_pct"):
        bench.calibration_figures(0, figures, "", 0)


def test_calibration_figures_fail_a_crash_after_done():
    with pytest.raises(MeasureError, match="failed"):
        bench.calibration_figures(1, CALIBRATED, "vvp crashed", 0)


# Calibrate run: the range from the environment

class StandInBench:
    """Records what run_calibrate asks of the bench and answers with fixed figures."""

    def __init__(self, figures):
        self.figures = figures
        self.calls = []

    def say(self, text):
        print(text)

    def block_parameters(self):
        self.calls.append("block_parameters")

    def icarus(self, name, sources, plusargs):
        self.calls.append(("icarus", name, tuple(plusargs)))
        return 0, dict(self.figures), ""


class TwoRangeBench(StandInBench):
    """Answers each range's search with that range's figures."""

    def icarus(self, name, sources, plusargs):
        self.calls.append(("icarus", name, tuple(plusargs)))
        return 0, dict(self.figures["+range=1" in plusargs]), ""


def test_calibrate_run_searches_both_ranges_on_one_parameter_file(capsys):
    stand_in = TwoRangeBench({False: CALIBRATED, True: CALIBRATED_32K})
    bench.run_calibrate(stand_in)
    assert stand_in.calls[0] == "block_parameters"
    assert [call[2][-1] for call in stand_in.calls[1:]] == ["+range=0", "+range=1"]
    lines = capsys.readouterr().out.splitlines()
    assert "error_pct = 0.4" in lines
    assert "error_32k_pct = 0.4028" in lines
    assert "freq_khz_32k = 32.9" in lines
    assert "final_code_32k = 42" in lines
    assert "freq_mhz = 1.004" in lines


def test_calibrate_run_fails_when_a_range_prints_the_other_unit():
    with pytest.raises(MeasureError, match="printed no freq_khz"):
        bench.run_calibrate(TwoRangeBench({False: CALIBRATED, True: CALIBRATED}))


def test_calibrate_run_reads_a_failed_32k_search_as_100_pct(capsys):
    failed = dict(CALIBRATED_32K, done=0, range_error=1)
    bench.run_calibrate(TwoRangeBench({False: CALIBRATED, True: failed}))
    lines = capsys.readouterr().out.splitlines()
    assert "error_32k_pct = 100" in lines
    assert "error_pct = 0.4" in lines


# Calibrate testbench on a typed-in parameter set

KNOWN = os.path.join(ROOT, "tests", "cases", "calibrate_known", "params.txt")
TARGETS = {0: (1.0e6, 1.0e6, "freq_mhz"), 1: (32768.0, 1.0e3, "freq_khz")}


def typed_range_set(range_index):
    """The typed-in set of one range, without the _32k suffix."""
    suffix = "_32k" if range_index else ""
    params = {}
    with open(KNOWN) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and not fields[0].startswith("#"):
                name, value = fields
                if range_index and name.endswith(suffix):
                    params[name[:-len(suffix)]] = float(value)
                elif not range_index and not name.endswith("_32k"):
                    params[name] = float(value)
    return params


def known_frequency(params, code):
    """Frequency of a set with no SUM capacitance and a fixed delay, Hz."""
    current = bench.Bench.code_current(params, code)
    return 1 / (2 * (params["c1"] * params["vth_64"] / current + params["td_a"]))


def run_calibrate_testbench(tmp_path, *plusargs, params=KNOWN):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = str(tmp_path / "calibrate.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("benches/calibrate_tb.sv", "rtl/jarro_cal.sv", "model/jarro_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+jarro_params={params}", *plusargs],
                         capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run.returncode, figures, run.stdout + run.stderr


@pytest.mark.parametrize("range_index, expected_code", [(0, 60), (1, 42)])
def test_calibrate_testbench_lands_on_the_nearer_code(tmp_path, range_index, expected_code):
    print(f"calibrate testbench, range {range_index}, typed-in parameters")
    status, figures, text = run_calibrate_testbench(tmp_path, f"+range={range_index}")
    assert status == 0, text
    params = typed_range_set(range_index)
    target, unit_hz, unit = TARGETS[range_index]
    frequency = known_frequency(params, expected_code)
    step = abs(known_frequency(params, expected_code + 1) - frequency) / frequency
    result = bench.calibration_figures(status, figures, text, range_index)
    assert result["final_code"] == expected_code
    assert result[unit] == pytest.approx(frequency / unit_hz, rel=1e-5)
    assert result["error_pct"] == pytest.approx(100 * abs(frequency - target) / target, abs=1e-3)
    assert result["step_pct"] == pytest.approx(100 * step, abs=1e-3)
    assert (result["done"], result["range_error"]) == (1, 0)


@pytest.mark.parametrize("range_index", [0, 1])
def test_calibrate_testbench_out_of_reach_keeps_the_stored_code(tmp_path, range_index):
    print(f"calibrate testbench, range {range_index}, out of reach")
    status, figures, text = run_calibrate_testbench(
        tmp_path, f"+range={range_index}",
        params=os.path.join(ROOT, "tests", "cases", "calibrate_out_of_reach", "params.txt"))
    assert status != 0
    result = bench.calibration_figures(status, figures, text, range_index)
    assert (result["done"], result["range_error"]) == (0, 1)
    assert result["final_code"] == 64
    assert result["error_pct"] == 100.0


def test_calibrate_testbench_refuses_a_garbled_range(tmp_path):
    status, _, text = run_calibrate_testbench(tmp_path, "+range=2")
    assert status != 0
    assert "+range must be 0 or 1" in text
