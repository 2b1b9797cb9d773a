"""The sizer's area model of cfcs_opamp (gurpa/sizing/area.py): the drawn cell, a hand footprint, the grid form."""

from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from gurpa.circuits.opamp import CELL
from gurpa.design import FIRST_STAGE, OPAMP_DEVICES, load_design
from gurpa.sizing import area as A
from gurpa.sizing.bias import draw
from gurpa.sizing.size import _draw
from klayout_build import build_layouts

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAGE1 = ROOT / "designs" / "stage1.toml"
RESIZED = [CASES / f"opamp_{name}.toml" for name in ("x0p6", "x1p6", "mixed")]


def _grid_inputs(design, scale_1, scale_2):
    """Signal-path widths, lengths and currents of design with i1 scaled by scale_1 and i2 by scale_2."""
    o = design.opamp
    widths = {r: o.devices[r].w * (scale_1 if r in FIRST_STAGE or r == "m_tail" else scale_2) for r in OPAMP_DEVICES}
    lengths = {r: o.devices[r].l for r in OPAMP_DEVICES}
    return widths, lengths, o.i1 * scale_1, o.i2 * scale_2


@pytest.fixture(scope="module")
def stage1_rows(design):
    return A.opamp_rows(design)


@pytest.mark.parametrize("path", [STAGE1] + RESIZED, ids=lambda p: p.stem)
def test_model_tracks_drawn_cell(path, tmp_path, stage1_rows):
    gds = build_layouts(path, tmp_path) / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} was not written"
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox()
    drawn = box.width() * box.height()
    design = load_design(path)
    assert A.opamp_area_m2(design) * 1e12 == pytest.approx(drawn, rel=0.15)

    # the grid form on the committed design's rows, its bias following the currents
    o = design.opamp
    widths, lengths, _, _ = _grid_inputs(design, 1.0, 1.0)
    grid = A.opamp_area_grid_m2(widths, lengths, o.cc_w, stage1_rows, i1=o.i1, i2=o.i2, rz=o.rz)
    assert grid * 1e12 == pytest.approx(drawn, rel=0.15)


def test_hand_footprint_of_one_device():
    # 30 fingers of 4.855 um at L 0.40 um (m_cs) drawn as one piece, from the hv PCell's rules and the generator's
    # gate bar:
    #   first strip centre   Cnt.c 0.07 + Cnt.a / 2 0.08                       =  0.15 um
    #   strip pitch          Cnt.f 0.11 + L 0.40 + Cnt.f 0.11 + Cnt.a 0.16     =  0.78 um
    #   last strip centre    0.15 + 30 x 0.78                                  = 23.55 um
    #   gate via centre      23.55 + GATE_DX 0.56                              = 24.11 um
    #   gate bar end         24.11 + 0.20                                      = 24.31 um, on the 10 nm grid
    #   height               finger 4.855 + BAR_HI 0.56 (GatPoly bar top)      =  5.415 um
    #   footprint            24.31 x 5.415                                     = 131.63865 um2
    assert A.mos_footprint_m2(145.65e-6, 0.40e-6, 30) * 1e12 == pytest.approx(131.63865, rel=1e-12)


def test_grid_equals_design_form(design, stage1_rows):
    # the committed point sits at index 1 of both current axes
    scale = np.array([0.5, 1.0, 2.0])
    widths, lengths, i1, i2 = _grid_inputs(design, scale[:, None], scale[None, :])
    o = design.opamp
    area = A.opamp_area_m2(design)
    fixed = A.opamp_area_grid_m2(widths, lengths, o.cc_w, stage1_rows)
    scaled = A.opamp_area_grid_m2(widths, lengths, o.cc_w, stage1_rows, i1=i1, i2=i2, rz=o.rz / scale[None, :])
    assert fixed.shape == scaled.shape == (3, 3)
    assert fixed[1, 1] == pytest.approx(area, rel=1e-12)
    assert scaled[1, 1] == pytest.approx(area, rel=1e-12)
    assert fixed[2, 2] > area and fixed[0, 0] < area


def test_finger_rules_are_the_sizers():
    widths = np.round(np.linspace(0.2e-6, 160e-6, 3001) / 10e-9) * 10e-9
    choice = SimpleNamespace(id_w=1.0, l_um=0.45)
    for role in ("m_in", "m_tail"):
        nf, wf = A.signal_fingers(role, widths)
        want = [_draw(role, choice, w, "sg13_hv_nmos") for w in widths]
        assert np.array_equal(nf, [d.nf for d in want]), role
        assert np.array_equal(wf, [round(d.w / d.nf * 1e9) for d in want]), role
    nf, wf = A.bias_fingers(widths)
    want = [draw("sg13_hv_nmos", w, 1e-6) for w in widths]
    assert np.array_equal(nf, [d.nf for d in want])
    assert np.array_equal(wf, [round(d.w / d.nf * 1e9) for d in want])
