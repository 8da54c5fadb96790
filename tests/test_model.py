"""Real-number model in Icarus against its equation"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_known")
MODEL = os.path.join(ROOT, "model", "jarro_model.sv")


def simulate(tmp_path, testbench, params, *plusargs):
    """Compile the model with a testbench and run it; return exit status and output."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, testbench, MODEL], check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+jarro_params={params}", *plusargs],
                         capture_output=True, text=True, cwd=tmp_path)
    return run.returncode, run.stdout + run.stderr


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert match, f"no {name} in:\n{text}"
    return float(match.group(1))


@pytest.mark.parametrize("code", [0, 64, 127])
def test_period_follows_the_equation(tmp_path, code):
    status, text = simulate(tmp_path, os.path.join(ROOT, "benches", "model_tb.sv"),
                            os.path.join(CASE, "params.txt"), f"+code={code}")
    assert status == 0, text
    half = 1.6e-12 * 0.5 / ((24 + code) * 1e-8) + 10e-9
    assert figure(text, "period_ns") == pytest.approx(2e9 * half, rel=1e-5)


@pytest.mark.parametrize("code", [0, 64, 127])
def test_period_in_the_32k_range_follows_its_own_set(tmp_path, code):
    status, text = simulate(tmp_path, os.path.join(ROOT, "benches", "model_tb.sv"),
                            os.path.join(CASE, "params.txt"), f"+code={code}", "+range=1")
    assert status == 0, text
    half = 6.4e-12 * 0.5 / ((24 + code) * 1.25e-9) + 200e-9
    assert figure(text, "period_ns") == pytest.approx(2e9 * half, rel=1e-5)
    assert figure(text, "equation_ns") == pytest.approx(2e9 * half, rel=1e-5)


def test_range_change_mid_ramp_is_integrated(tmp_path):
    status, text = simulate(tmp_path, os.path.join(CASE, "range_change_tb.sv"),
                            os.path.join(CASE, "params.txt"))
    assert status == 0, text
    slope_before, slope_after = 88e-8 / 1.6e-12, 88 * 1.25e-9 / 6.4e-12
    half = 100e-9 + (0.5 - slope_before * 100e-9) / slope_after + 200e-9
    assert figure(text, "half_ns") == pytest.approx(1e9 * half, abs=0.01)


def test_code_change_mid_ramp_is_integrated(tmp_path):
    status, text = simulate(tmp_path, os.path.join(CASE, "code_change_tb.sv"),
                            os.path.join(CASE, "params.txt"))
    assert status == 0, text
    slope_before, slope_after = 24e-8 / 1.6e-12, 88e-8 / 1.6e-12
    half = 100e-9 + (0.5 - slope_before * 100e-9) / slope_after + 10e-9
    assert figure(text, "half_ns") == pytest.approx(1e9 * half, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("td_b ")], "parameter 'td_b' missing"),
    (lambda lines: lines + ["c1 1e-12"], "given twice"),
    (lambda lines: lines + ["c3 1e-12"], "unknown parameter 'c3'"),
    (lambda lines: [line.replace("vth_64 0.50", "vth_64 half") for line in lines], "expected 'name value'"),
    (lambda lines: [line.replace("i_bit3 8e-8", "i_bit3 -8e-8") for line in lines], "i_bit3 must be positive"),
    (lambda lines: [line.replace("c1 1.60e-12", "c1 1.52p") for line in lines], "plain number"),
    (lambda lines: [line.replace("c1 1.60e-12", "c1 1.52e-12 extra") for line in lines], "plain number"),
    (lambda lines: [line.replace("vth_0 0.50", "vth_0 0.50V") for line in lines], "plain number"),
    (lambda lines: [line.replace("td_a 10e-9", "td_a 1e") for line in lines], "plain number"),
    (lambda lines: [line for line in lines if not line.startswith("c2_32k")], "parameter 'c2_32k' missing"),
    (lambda lines: [line.replace("i_bit6_32k 8e-8", "i_bit6_32k 0") for line in lines],
     "i_bit6_32k must be positive"),
])
def test_bad_parameter_file_fails(tmp_path, change, message):
    with open(os.path.join(CASE, "params.txt")) as handle:
        lines = handle.read().splitlines()
    bad = tmp_path / "params.txt"
    bad.write_text("\n".join(change(lines)) + "\n")
    status, text = simulate(tmp_path, os.path.join(ROOT, "benches", "model_tb.sv"), str(bad), "+code=64")
    assert status != 0
    assert message in text


def test_missing_parameter_file_fails(tmp_path):
    status, text = simulate(tmp_path, os.path.join(ROOT, "benches", "model_tb.sv"),
                            str(tmp_path / "none.txt"), "+code=64")
    assert status != 0
    assert "cannot open parameter file" in text
