"""Common-centroid checks of the mirror's layout script on edited copies"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "jarro_mirror.tcl")


def draw(folder, patch=None):
    """Draw a copy of the layout script in folder, after a patch from tests/cases if given.
    The script saves into build/layout under the folder it runs in."""
    for tool in ("magic", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    os.makedirs(folder / "layout")
    shutil.copy(SCRIPT, folder / "layout")
    if patch:
        print(f"applying {patch}")
        subprocess.run(["patch", "-p1", "-d", str(folder), "-i", os.path.join(CASES, patch)], check=True)
    print(f"drawing in {folder}")
    magicrc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "layout/jarro_mirror.tcl"],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    print("\n".join(line for line in output.splitlines() if line.startswith("jarro_mirror:")))
    return run.returncode, output, (folder / "build" / "layout" / "jarro_mirror.gds").exists()


def test_real_placement_draws(tmp_path):
    status, output, drawn = draw(tmp_path)
    assert status == 0, output
    assert drawn
    centroids = re.findall(r"^jarro_mirror: \S+ +\d+ units, centroid \((\S+), (\S+)\)$", output, re.M)
    assert len(centroids) == 9
    assert all(value in ("+0.000", "-0.000") for pair in centroids for value in pair)


def test_swapped_pair_in_top_row_stops(tmp_path):
    status, output, drawn = draw(tmp_path, "layout_swap_top_pair.patch")
    assert status != 0
    assert not drawn
    assert "jarro_mirror: FD centroid (-0.042, +0.000) is off the centre cell" in output
    assert "jarro_mirror: HD centroid (+0.016, +0.000) is off the centre cell" in output


def test_unequal_outer_rows_stop(tmp_path):
    status, output, drawn = draw(tmp_path, "layout_outer_rows_differ.patch")
    assert status != 0
    assert not drawn
    assert "jarro_mirror: the outer placement rows differ" in output
    assert "off the centre cell" not in output
