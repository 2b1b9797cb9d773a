"""Tests of gurpa.checks.common_centroid on synthetic arrays (tests/cases/layouts.py).

Default array: the product's pattern (gurpa.circuits.caparray.placement) of 4 x 8 active
units (8 per capacitor) in a 6 x 10 grid with a dummy ring, numbered as the check
numbers it: position (2, 1) holds C1P, (1, 2) holds C2N, (2, 3) holds C2N. Moving
one unit of 8 by 0.088 um moves its capacitor's centroid by 0.011 um.
"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from cases import layouts  # noqa: E402
from gurpa import layers as L  # noqa: E402
from gurpa.checks._gds import Nets, load, region  # noqa: E402
from gurpa.checks.common_centroid import check  # noqa: E402
from gurpa.circuits.caparray import NETS, placement  # noqa: E402
from gurpa.design import CapArray  # noqa: E402

PASS, FAIL = "common_centroid: PASS: ", "common_centroid: FAIL: "
C1P, C2N = (2, 1), (1, 2)
AT_C1P = "unit at (30.100, 37.600) um"          # centre of position (2, 1)


def fails(res):
    return [l[len(FAIL):] for l in res.lines if l.startswith(FAIL)]


def test_fixture_draws_the_product_pattern(tmp_path):
    # each unit's capacitor from its extracted nets, against the product's placement shifted by (+1, +1)
    ly, top = load(layouts.array(tmp_path / "a.gds"))
    nets, cap = Nets(ly, top), {v: k for k, v in NETS.items()}
    drawn = {}
    for p in region(ly, top, L.MIM).each():
        c = p.bbox().center()
        pos = ((c.y - layouts.Y0) // layouts.PY, (c.x - layouts.X0) // layouts.PX)
        drawn[pos] = cap[nets.net("MIM", c), nets.net("Metal5", c)]
    product = placement(CapArray(7e-6, 7e-6, 8, 8, 4, 8, 1, 0.78e-6, 1e-6))
    assert drawn == {(r + 1, j + 1): k for (r, j), k in product.items()}
    assert (drawn[C1P], drawn[C2N], drawn[2, 3]) == ("C1P", "C2N", "C2N")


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


@pytest.mark.parametrize("kw, msg", [
    ({"loose": {C1P: "C1BP"}}, "label C1BP sits on 2 unconnected pieces"),
    ({"labels": [("METAL4_TEXT", "C1BP", 0, 0)]}, "label C1BP on Metal4 at (0.000, 0.000) um touches no Metal4"),
    ({"short": True}, "labels C1BP and C2BP are on one net: a short"),
], ids=["one_label_two_pieces", "label_on_no_shape", "short"])
def test_label_faults_fail(tmp_path, kw, msg):
    # one_label_two_pieces: the plate at (2, 1), off its wire, carries a second label C1BP
    res = check(layouts.array(tmp_path / "a.gds", **kw))
    assert not res.ok and fails(res)[0] == msg


def test_unit_not_a_rectangle_fails(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds", notch=[C1P]))
    assert fails(res) == [f"{AT_C1P} is not a rectangle"]


def test_unit_of_unknown_net_fails(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds", loose={C1P: "XBP"}))
    assert f"{AT_C1P} has top net TOPP and bottom net XBP: no capacitor of the array" in fails(res)
    assert "C1P has 7 units, C1N has 8: counts differ" in fails(res)


def test_nets_reach_the_plates_through_vias(tmp_path):
    # labels only on the Metal3 and TopMetal2 buses and the ring's Metal1: each plate takes its net through
    # Via4, Metal4 and Via3 (bottom) or Vmim, TopMetal1 and TopVia2 (top)
    path = layouts.array(tmp_path / "a.gds")
    ly, top = load(path)
    texts = {(ly.get_info(li).layer, sh.text.string) for li in ly.layer_indexes()
             for sh in top.shapes(li).each(db.Shapes.STexts)}
    assert texts == {(L.METAL3[0], n) for n in ("C1BP", "C2BP", "C1BN", "C2BN")} | {
        (L.TOPMETAL2[0], "TOPP"), (L.TOPMETAL2[0], "TOPN"), (L.METAL1[0], "VSS")}
    assert check(path).ok
    res = check(layouts.array(tmp_path / "b.gds", loose={C1P: None}))    # the C1P plate without its Via4
    assert any(l.startswith(f"{AT_C1P} has top net TOPP and bottom net <unlabelled #") for l in fails(res))


def test_no_mim_and_unreadable_files_fail(tmp_path):
    assert check(layouts.no_mim(tmp_path / "n.gds")).lines == [
        FAIL + "no capacitor array (MIM) in cfcs_caparray"]
    for kind, reason in [("missing", "no such file"), ("garbled", "Stream has unknown format"),
                         ("empty", "no cells")]:
        path = tmp_path / f"{kind}.gds"
        if kind != "missing":
            getattr(layouts, kind)(path)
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
