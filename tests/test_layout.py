"""The layout generator under KLayout with the kit's PCells: deterministic, and clean in the own checks.

These tests run the klayout binary with KLAYOUT_PATH set to the kit's klayout folder. A missing klayout or
kit fails them: nothing is skipped.
"""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from gurpa import layers as L
from gurpa.checks import common_centroid, guard_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def build(design: Path, out: Path) -> Path:
    assert shutil.which("klayout"), "klayout is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"the kit's klayout folder is missing: {kit}"
    env = dict(os.environ, KLAYOUT_PATH=str(kit))
    r = subprocess.run(["klayout", "-zz", "-rd", f"design={design}", "-rd", f"out={out}",
                        "-r", "gurpa/layout/build.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    gds = out / "cfcs_caparray.gds"
    assert gds.is_file()
    return gds


def test_same_design_same_gds(tmp_path):
    a = build(ROOT / "designs" / "stage1.toml", tmp_path / "a")
    b = build(ROOT / "designs" / "stage1.toml", tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()


def test_stage1_layout_units_and_checks(tmp_path):
    gds = build(ROOT / "designs" / "stage1.toml", tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    assert top.name == "cfcs_caparray"
    mim = db.Region(top.begin_shapes_rec(ly.layer(*L.MIM))).merged()
    assert mim.count() == 60                                   # 32 active units and 28 dummies
    assert {(b.width(), b.height()) for b in (p.bbox() for p in mim.each())} == {(7000, 7000)}
    for check in (guard_ring, common_centroid):
        r = check.check(str(gds))
        assert r.ok, r.lines


def test_another_size_builds_clean(tmp_path):
    # C1 = 4 units, C2 = 12 units of 5 um x 6 um, 4 x 8 active grid: unequal counts and a non-square unit
    gds = build(CASES / "caparray_4_12.toml", tmp_path)
    for check in (guard_ring, common_centroid):
        r = check.check(str(gds))
        assert r.ok, r.lines
