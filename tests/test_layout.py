"""The layout generator under KLayout with the kit's PCells: deterministic, clean in the own checks, inside its
PR boundary, and equal to the SPICE writer unit by unit.

These tests run the klayout binary with KLAYOUT_PATH set to the kit's klayout folder. A missing klayout or
kit fails them: nothing is skipped.
"""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gurpa import layers as L
from gurpa.checks import common_centroid, guard_ring
from gurpa.checks._gds import Nets, load, region
from gurpa.circuits.caparray import NETS
from gurpa.design import UNIT_MIN_W_M, load_design
from gurpa.geometry.caparray import PLATE, VIA_IN, WIRE, WIRE_SPACE
from gurpa.netlist.caparray_spice import caparray_spice
from klayout_build import build_layouts

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def build(design: Path, out: Path) -> Path:
    gds = build_layouts(design, out) / "cfcs_caparray.gds"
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
    c = load_design(ROOT / "designs" / "stage1.toml").caparray
    mim = db.Region(top.begin_shapes_rec(ly.layer(*L.MIM))).merged()
    assert mim.count() == (c.rows + 2) * (c.cols + 2)          # active units and the dummy ring
    assert {(b.width(), b.height()) for b in (p.bbox() for p in mim.each())} == \
        {(round(c.unit_w * 1e9), round(c.unit_l * 1e9))}
    for check in (guard_ring, common_centroid):
        r = check.check(str(gds))
        assert r.ok, r.lines


def test_another_size_builds_clean(tmp_path):
    # C1 = 4 units, C2 = 12 units of 5 um x 6 um, 4 x 8 active grid: unequal counts and a non-square unit
    gds = build(CASES / "caparray_4_12.toml", tmp_path)
    for check in (guard_ring, common_centroid):
        r = check.check(str(gds))
        assert r.ok, r.lines


def test_unit_min_width_is_the_generators():
    # two WIRE wires WIRE_SPACE apart under a plate's Metal5 (PLATE beyond the MIM each side), VIA_IN inside it
    assert 2 * WIRE + WIRE_SPACE + 2 * VIA_IN - 2 * PLATE == round(UNIT_MIN_W_M * 1e9)


def test_boundary_encloses_every_shape(tmp_path):
    ly, top = load(str(build(ROOT / "designs" / "stage1.toml", tmp_path)))
    assert region(ly, top, L.PR_BOUNDARY).bbox() == top.bbox()
    ring = region(ly, top, L.ACTIV).bbox()                    # the guard ring's outer edge
    for li in ly.layer_indexes():
        if (ly.get_info(li).layer, ly.get_info(li).datatype) not in (L.PSD, L.PR_BOUNDARY):
            assert ring + top.bbox(li) == ring, ly.get_info(li)


def _nm(value: str) -> int:
    assert value.endswith("u"), value
    return round(float(value[:-1]) * 1000)


@pytest.mark.parametrize("design", [ROOT / "designs" / "stage1.toml", CASES / "caparray_4_12.toml"])
def test_netlist_units_equal_drawn_units(design, tmp_path):
    # (top net, bottom net, w nm, l nm) per unit: the netlist's cap_cmim lines against the GDS's MIM boxes,
    # w along x and l along y as the cmim PCell draws them
    spice = Counter()
    for line in caparray_spice(load_design(design)).splitlines():
        if line.startswith("X"):
            _, t, b, model, *par = line.split()
            p = dict(kv.split("=") for kv in par)
            assert model == "cap_cmim" and set(p) == {"w", "l"}, line
            spice[(t, b, _nm(p["w"]), _nm(p["l"]))] += 1
    ly, top = load(str(build(design, tmp_path)))
    nets = Nets(ly, top)
    drawn = Counter()
    for mim in region(ly, top, L.MIM).each():
        assert mim.is_box(), mim
        bb = mim.bbox()
        drawn[(nets.net("MIM", bb.center()), nets.net("Metal5", bb.center()), bb.width(), bb.height())] += 1
    assert {(t, b) for t, b, _, _ in drawn} == set(NETS.values())
    assert drawn == spice, f"drawn only: {dict(drawn - spice)}; netlist only: {dict(spice - drawn)}"


@pytest.mark.parametrize("design", [ROOT / "designs" / "stage1.toml", CASES / "caparray_4_12.toml"])
def test_area_model_is_the_drawn_boundary(design, tmp_path):
    # the sizer's area model (gurpa/sizing/area.py) against the PR boundary that the generator draws
    from gurpa.sizing.area import array_extent_m
    c = load_design(design).caparray
    ly, top = load(str(build(design, tmp_path)))
    bb = region(ly, top, L.PR_BOUNDARY).bbox()
    wx, hy = array_extent_m(c.unit_w, c.unit_l, c.rows, c.cols, c.guard_w, c.guard_space)
    assert (round(wx * 1e9), round(hy * 1e9)) == (bb.width(), bb.height())


@pytest.mark.parametrize("design", [ROOT / "designs" / "stage1.toml", CASES / "caparray_4_12.toml"])
def test_c1_wire_left_of_c2_wire_in_every_column(design, tmp_path):
    # the Metal4 bottom-plate wires, named by the bus each reaches: C1 left and C2 right under every active column
    from gurpa.circuits.caparray import column_side
    c = load_design(design).caparray
    ly, top = load(str(build(design, tmp_path)))
    nets = Nets(ly, top)
    wires = sorted((p.bbox() for p in region(ly, top, L.METAL4).each() if p.bbox().width() == WIRE),
                   key=lambda b: b.left)
    assert len(wires) == 2 * c.cols
    for k in range(c.cols):
        left, right = wires[2 * k], wires[2 * k + 1]
        assert right.left - left.right == WIRE_SPACE, (k, left, right)
        side = column_side(c, k)
        got = (nets.net("Metal4", left.center()), nets.net("Metal4", right.center()))
        assert got == (f"C1B{side}", f"C2B{side}"), (k, got)


def turned_apart(a: db.Region, b: db.Region, centre: db.Point) -> db.Region:
    """What differs between a turned by 180 degrees about centre and b."""
    return a.transformed(db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)) ^ b


@pytest.mark.parametrize("design", [ROOT / "designs" / "stage1.toml", CASES / "caparray_4_12.toml"])
def test_summing_nodes_turned_alike(design, tmp_path):
    # TOPN's top plates, straps, stacks and bus are TOPP's turned about the array's centre, so that both summing
    # nodes see the same neighbours; a 5 nm shift of one TOPP strap is caught
    ly, top = load(str(build(design, tmp_path)))
    nets = Nets(ly, top)
    centre = region(ly, top, L.MIM).bbox().center()
    shapes = {}
    for net in ("TOPP", "TOPN"):
        pin = next(sh for sh in top.shapes(ly.find_layer(*L.TOPMETAL2_PIN)).each(db.Shapes.STexts)
                   if sh.text.string == net)
        probe = nets.l2n.probe_net(nets.layers["TopMetal2"], db.Point(pin.text.x, pin.text.y))
        shapes[net] = {layer: nets.l2n.shapes_of_net(probe, nets.layers[layer], True)
                       for layer in ("MIM", "TopMetal1", "TopMetal2")}
    for layer in ("MIM", "TopMetal1", "TopMetal2"):
        assert not shapes["TOPP"][layer].is_empty(), layer
        assert turned_apart(shapes["TOPP"][layer], shapes["TOPN"][layer], centre).is_empty(), layer
    strap = max(shapes["TOPP"]["TopMetal1"].each(), key=lambda p: p.bbox().height())
    shifted = (shapes["TOPP"]["TopMetal1"] - db.Region(strap)) + db.Region(strap.moved(5, 0))
    assert not turned_apart(shifted, shapes["TOPN"]["TopMetal1"], centre).is_empty()
