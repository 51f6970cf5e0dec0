"""The latch-up reach of the taps: the farthest part of N+ or P+ Activ from its tie, on small
layouts that the test draws."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# draws boxes (layer, datatype, x0, y0, x1, y1 in um) into a GDS and prints tap_reach's report
DRAW = """
import sys, klayout.db as db
sys.path.insert(0, 'layout')
import tap_reach
layout = db.Layout(); layout.dbu = 0.001
top = layout.create_cell('case')
for spec in sys.argv[2:]:
    l, d, *xy = spec.split(',')
    top.shapes(layout.layer(int(l), int(d))).insert(db.DBox(*map(float, xy)))
layout.write(sys.argv[1])
lines, good = tap_reach.check(sys.argv[1])
print('\\n'.join(lines)); print('good' if good else 'bad')
"""


def report(tmp_path, *boxes):
    gds = tmp_path / "case.gds"
    run = subprocess.run([PYTHON, "-c", DRAW, str(gds), *boxes], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def figure(text, rule):
    line = next(line for line in text.splitlines() if f": {rule}: " in line)
    if "no " in line.split(": ")[2]:
        return None
    return float(line.split(" within ")[1].split(" um")[0])


@pytest.fixture(autouse=True)
def kit_python():
    if subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True).returncode:
        pytest.fail(f"{PYTHON} has no klayout module, so the latch-up reach cannot be measured")


# a 1 um substrate tie (Activ under pSD) at the foot of a 30 um tall N+ strip 2 um to its right
TIE_AT_FOOT = ["1,0,0,0,1,1", "14,0,-0.2,-0.2,1.2,1.2", "1,0,3,0,4,30"]


def test_tall_strip_beside_a_small_tie_is_out_of_reach(tmp_path):
    text = report(tmp_path, *TIE_AT_FOOT)
    # the strip's far corner (4, 30) is sqrt(3^2 + 29^2) from the tie's corner (1, 1)
    assert figure(text, "LU.b") == pytest.approx(math.hypot(3, 29), abs=0.06)
    assert "LU.b: FAIL" in text and text.rstrip().endswith("bad")


def test_tie_as_tall_as_the_strip_reaches_every_part(tmp_path):
    text = report(tmp_path, "1,0,0,0,1,30", "14,0,-0.2,-0.2,1.2,30.2", "1,0,3,0,4,30")
    assert figure(text, "LU.b") == pytest.approx(3.0, abs=0.06)
    assert text.rstrip().endswith("good")


def test_strip_with_no_tie_fails(tmp_path):
    text = report(tmp_path, "1,0,3,0,4,30")
    assert figure(text, "LU.b") == math.inf
    assert "LU.b: FAIL" in text


def test_well_tie_reach_in_an_nwell(tmp_path):
    # N-well over a well tie (N+ Activ) and a P+ strip 25 um to its right, on the same baseline
    text = report(tmp_path, "31,0,-2,-2,40,3", "1,0,0,0,1,1", "1,0,26,0,27,1", "14,0,25.8,-0.2,27.2,1.2")
    assert figure(text, "LU.a") == pytest.approx(26.0, abs=0.06)
    assert figure(text, "LU.b") is None
    assert "LU.a: FAIL" in text
