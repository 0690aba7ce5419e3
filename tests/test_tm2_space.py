"""The stand-in for the kit's TM2.bR (layout/tm2_space.py) on drawn pairs of TopMetal2 lines"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "layout" / "tm2_lines.py"
CHECK = ROOT / "layout" / "tm2_space.py"


def check(tmp_path, boxes):
    """(exit code, printout) of the check on a GDS of TopMetal2 boxes (x1, y1, x2, y2 in um)."""
    env = dict(os.environ, PA_CORE_GDS=str(tmp_path / "case.gds"),
               TM2_BOXES=";".join(",".join(f"{value:g}" for value in box) for box in boxes))
    subprocess.run(["klayout", "-zz", "-r", str(CASE)], env=env, check=True, capture_output=True)
    run = subprocess.run(["klayout", "-zz", "-r", str(CHECK)], env=env, capture_output=True, text=True)
    return run.returncode, run.stdout


# (boxes, whether the rule is broken): lines along x, 600 um long unless said
CASES = {
    # the core's plane and a return 4.2 um below it, both wide, joined by risers at both ends
    "plane and return 4.2 um apart, joined": ([(-311.9, -27.9, 311.9, 1.12), (-311.9, -48.1, 311.9, -32.1),
                                              (-311.9, -48.1, -299.9, 1.12), (299.9, -48.1, 311.9, 1.12)], True),
    "plane and return 5.2 um apart, joined": ([(-311.9, -27.9, 311.9, 1.12), (-311.9, -49.1, 311.9, -33.1),
                                              (-311.9, -49.1, -299.9, 1.12), (299.9, -49.1, 311.9, 1.12)], False),
    "two wide lines 4.2 um apart": ([(0, 0, 600, 29), (0, -20.2, 600, -4.2)], True),
    "two wide lines 5.0 um apart": ([(0, 0, 600, 29), (0, -21, 600, -5)], False),
    "wide line beside a 2 um line 4 um apart": ([(0, 0, 600, 10), (0, -6, 600, -4)], True),
    "two 5 um lines 4 um apart, as the drain buses": ([(0, 0, 600, 5), (0, -9, 600, -4)], False),
    "two wide lines 4.2 um apart over 50 um": ([(0, 0, 50, 29), (0, -20.2, 50, -4.2)], False),
    "two wide lines 4.2 um apart over 51 um": ([(0, 0, 51, 29), (0, -20.2, 51, -4.2)], True),
}


@pytest.mark.parametrize("name", CASES)
def test_tm2_space(tmp_path, name):
    boxes, broken = CASES[name]
    code, printout = check(tmp_path, boxes)
    assert code == (1 if broken else 0), printout
    markers = int(re.search(r"without shielding: (\d+) markers", printout).group(1))
    assert (markers > 0) == broken, printout
