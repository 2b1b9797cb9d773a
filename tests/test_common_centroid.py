"""Tests of gurpa.checks.common_centroid on synthetic arrays (tests/cases/layouts.py).

Default array: 4 x 8 active units (8 per capacitor) in a 6 x 10 grid with a dummy
ring; position (1, 1) holds C1P, (1, 2) holds C2N. Moving one unit of 8 by
0.088 um moves its capacitor's centroid by 0.011 um.
"""

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from cases import layouts  # noqa: E402
from gurpa.checks.common_centroid import check  # noqa: E402

PASS, FAIL = "common_centroid: PASS: ", "common_centroid: FAIL: "
C1P, C2N = (1, 1), (1, 2)


def fails(res):
    return [l[len(FAIL):] for l in res.lines if l.startswith(FAIL)]


def test_assignment():
    grid = layouts.assignment()
    assert grid[C1P] == "C1P" and grid[C2N] == "C2N"
    assert sorted(grid.values()).count("C1P") == 8


def test_clean_array_passes(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds"))
    assert res.ok, res.lines
    assert PASS + "C1P: 8 units, centroid offset 0.0000 um <= 0.0100 um " \
                  "(dx +0.0000 um, dy +0.0000 um)" in res.lines
    assert PASS + "6 x 10 grid, 28 dummies on the outer ring, 32 active units inside" in res.lines


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("move_um, offset, ok", [
    (0.088, "0.0110", False), (0.080, "0.0100", True), (0.072, "0.0090", True)])
def test_moved_unit(tmp_path, axis, move_um, offset, ok):
    d = (move_um, 0.0) if axis == "x" else (0.0, move_um)
    res = check(layouts.array(tmp_path / "a.gds", move={C1P: d}))
    assert res.ok is ok, res.lines
    line = [l for l in res.lines if ": C1P: " in l][0]
    assert line.startswith((PASS if ok else FAIL) + f"C1P: 8 units, centroid offset {offset} um")
    if not ok:
        assert fails(res)[0].startswith("C1P: ")
        assert fails(res)[-1].startswith(f"cfcs_caparray: worst centroid offset C1P {offset} um")


@pytest.mark.parametrize("m1p, m2n, worst", [(0.096, 0.088, "C1P 0.0120"),
                                             (0.088, 0.096, "C2N 0.0120")])
def test_worst_capacitor_named(tmp_path, m1p, m2n, worst):
    res = check(layouts.array(tmp_path / "a.gds", move={C1P: (m1p, 0), C2N: (0, m2n)}))
    assert not res.ok
    assert any(l.startswith("C1P: ") for l in fails(res))
    assert any(l.startswith("C2N: ") for l in fails(res))
    assert fails(res)[-1].startswith(f"cfcs_caparray: worst centroid offset {worst} um > 0.0100 um")


def test_dummy_swapped_with_active_fails(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds", swap=((0, 1), C1P)))
    assert "grid position (0, 1) on the dummy ring holds C1P" in fails(res)


def test_missing_unit_fails(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds", drop=[(2, 3)]))
    assert "grid position (2, 3) is empty" in fails(res)
    assert "C2P has 8 units, C2N has 7: counts differ" in fails(res)


def test_no_mim_and_unreadable_files_fail(tmp_path):
    assert check(layouts.no_mim(tmp_path / "n.gds")).lines == [
        FAIL + "no capacitor array (MIM) in cfcs_caparray"]
    for name, reason in [("missing.gds", "no such file"), ("garbled.gds", "Stream has unknown format")]:
        path = tmp_path / name
        if name == "garbled.gds":
            layouts.garbled(path)
        res = check(str(path))
        assert not res.ok and len(res.lines) == 1
        assert res.lines[0].startswith(f"{FAIL}cannot read GDS {path}: {reason}")


@pytest.mark.parametrize("args, code", [
    ([], 1), (["--tol-um", "0.011"], 0), (["--tol-um", "-1"], 2), (["--bogus"], 2)])
def test_cli_exit_codes(tmp_path, args, code):
    path = layouts.array(tmp_path / "a.gds", move={C1P: (0.088, 0)})
    run = subprocess.run([sys.executable, "-m", "gurpa.checks.common_centroid", path, *args],
                         cwd=HERE.parent, capture_output=True, text=True)
    assert run.returncode == code, run.stdout + run.stderr
    assert "Traceback" not in run.stderr
