"""Expected answers of the calibration-logic bench"""

import filecmp
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_generate",
                                              os.path.join(CASES, "logic_generate.py"))
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def test_cases_match_their_generator(tmp_path):
    generate.main(str(tmp_path))
    written = sorted(os.listdir(tmp_path))
    print(f"{len(written)} cases written")
    committed = sorted(name for name in os.listdir(CASES)
                       if name.startswith("logic_") and os.path.isdir(os.path.join(CASES, name)))
    assert written == committed
    for name in written:
        for file in ("params.txt", "expected.txt"):
            assert filecmp.cmp(tmp_path / name / file, os.path.join(CASES, name, file),
                               shallow=False), f"{name}/{file} differs from its generator"


def test_target_of_the_32k_range():
    assert generate.TARGET_COUNT_32K == 25390.625


def test_slower_keeps_the_bit_in_both_ranges():
    # Fewer edges in the 1 MHz range, more clock cycles in the 32 kHz range
    assert generate.keeps(1024, 0) and not generate.keeps(1025, 0)
    assert generate.keeps(25391, 1) and not generate.keeps(25390, 1)


@pytest.mark.parametrize("kept, rejected, selected, nearer", [
    (1014, 1030, 0, False),
    (1018, 1030, 0, True),
    (1020, 1030, 0, True),
    (25700, 25200, 1, False),
    (25500, 25000, 1, True),
])
def test_nearer_of_two(kept, rejected, selected, nearer):
    assert generate.kept_nearer(kept, rejected, selected) == nearer


def test_counts_of_each_range():
    # Clock cycles over 32 periods in the 32 kHz range, edges in 1024 us in the 1 MHz range
    params = generate.scaled(1.0, 1)
    assert generate.count(params, 64, 1) == pytest.approx(26e6 * 32 * generate.period_at(params, 64, 1))
    assert generate.count(params, 0, 1) > generate.count(params, 127, 1)
    params = generate.scaled(1.0, 0)
    assert generate.count(params, 64, 0) == pytest.approx(1024e-6 / generate.period_at(params, 64, 0))
    assert generate.count(params, 0, 0) < generate.count(params, 127, 0)
