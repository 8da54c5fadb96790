"""Jitter estimate tests on synthetic spectra and records"""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import jitter  # noqa: E402
import jitter_generate as generated  # noqa: E402
from jarro_measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

PERIOD = 1e-6
SLOPE = 1e6
CURRENT = 1e-6
FREQUENCY = jitter.log_grid(1.0, 1e10, 20)


def lorentzian(level, corner):
    return [level / (1 + (f / corner) ** 2) for f in FREQUENCY]


def noise(threshold=None, comparator=None, charge=None, relative=None):
    zero = [0.0] * len(FREQUENCY)
    return {
        "frequency": FREQUENCY,
        "point": {"i_charge": CURRENT, "vth": SLOPE * PERIOD / 2},
        "threshold": {"test": threshold or zero},
        "comparator": comparator or zero,
        "charge": {"test": charge or zero},
        "relative": relative or zero,
        "ladder": [complex(1, 0)] * len(FREQUENCY),
    }


TIMING = {"slope": SLOPE, "period": PERIOD, "ramp_time": PERIOD / 2, "delay": 0.0}


# Raw files

def test_raw_known():
    print("reading a known raw file")
    vectors = jitter.read_raw(os.path.join(CASES, "jitter_raw_known", "noise_raw.txt"))
    assert vectors["frequency"] == [1.0, 10.0, 100.0]
    frequency, total, devices = jitter.device_spectra(vectors)
    assert sorted(devices) == ["m.xmirror.x1.msky130_fd_pr__pfet_01v8", "r.xladder.xrl1.rbody"]
    assert total == [5e-8] * 3
    assert jitter.group("r.xladder.xrl1.rbody") == "r_string"
    assert jitter.group("r.xladder.xri.rbody") == "r_input"
    assert jitter.group("r.xbias.xrb2.rhead") == "r_bias"
    assert jitter.group("m.xmirror.x1.msky130_fd_pr__pfet_01v8") == "mirror"
    assert jitter.group("m.xcomparator1.xminp.msky130_fd_pr__pfet_01v8_lvt") == "comparator1"


@pytest.mark.parametrize("case", ["jitter_raw_garbled", "jitter_raw_missing"])
def test_raw_bad_fails(case):
    print(f"reading {case}")
    with pytest.raises(MeasureError):
        jitter.read_raw(os.path.join(CASES, case, "noise_raw.txt"))


def test_devices_must_add_up():
    print("devices that miss the total")
    vectors = jitter.read_raw(os.path.join(CASES, "jitter_raw_unbalanced", "noise_raw.txt"))
    with pytest.raises(MeasureError):
        jitter.device_spectra(vectors)


def test_noise_folder_without_operating_point_fails():
    print("noise folder with no operating point")
    with pytest.raises(MeasureError):
        jitter.read_noise_folder(os.path.join(CASES, "jitter_raw_known"))


# Ramp record

def test_ramp_timing_known():
    print("ramp of known slope and period")
    timing = jitter.ramp_timing(os.path.join(CASES, "jitter_ramp_known"))
    assert timing["slope"] == pytest.approx(generated.SLOPE, rel=1e-3)
    assert timing["period"] == pytest.approx(generated.PERIOD, rel=1e-6)
    assert timing["delay"] == pytest.approx(generated.DELAY - generated.STEP / 2, abs=1e-10)


# Terms against closed forms

def test_ramp_white_noise():
    print("white charging-current noise integrated over the ramp")
    level = 1e-24
    variances = {count: jitter.terms(noise(charge=[level] * len(FREQUENCY)), TIMING, count)["ramp"]["test"]
                 for count in (0, 1)}
    half = level * PERIOD / 2 / 2 / CURRENT ** 2
    assert variances[0] == pytest.approx(half, rel=0.03)
    assert variances[1] == pytest.approx(2 * half, rel=0.03)


def test_comparators_are_two_and_independent():
    print("comparator noise, two comparators a period")
    level, corner = 1e-15, 1e8
    variances = jitter.terms(noise(comparator=lorentzian(level, corner)), TIMING, 1)["comparator"]["comparators"]
    assert variances == pytest.approx(2 * level * math.pi / 2 * corner / SLOPE ** 2, rel=0.03)


def test_threshold_fast_and_slow():
    print("threshold noise, fast halves independent and slow halves together")
    level = 1e-15
    fast = jitter.terms(noise(threshold=lorentzian(level, 1e8)), TIMING, 1)["threshold"]["test"]
    assert fast == pytest.approx(2 * level * math.pi / 2 * 1e8 / SLOPE ** 2, rel=0.03)
    slow = jitter.terms(noise(threshold=lorentzian(level, 1e3)), TIMING, 1)["threshold"]["test"]
    assert slow == pytest.approx(4 * level * math.pi / 2 * 1e3 / SLOPE ** 2, rel=0.03)


def test_reference_cancels_when_slow():
    print("slow reference noise moves threshold and slope alike")
    level, corner = 1e-10, 100.0
    bias = jitter.terms(noise(relative=lorentzian(level, corner)), TIMING, 1)["bias"]["reference"]
    apart = 4 * (PERIOD / 2) ** 2 * level * math.pi / 2 * corner
    assert bias < 0.01 * apart
