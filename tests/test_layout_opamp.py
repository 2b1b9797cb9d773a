"""The opamp's layout generator (gurpa/layout/opamp_gds.py) under KLayout with the kit's PCells: deterministic,
every port labelled on metal, the input pair a common-centroid A B B A row in its guard ring, every transistor row
ended by dummies, the passive elements as the netlist has them, the cell within its area bound, every shape on the
5 nm grid, and the row plan that the generator shares with the area model.

One build of designs/stage1.toml serves every layout test but the first, which builds twice; the grid test also
builds resized designs from tests/cases, and the row plan test builds nothing. The klayout binary runs with
KLAYOUT_PATH set to the kit's klayout folder; a missing klayout or kit fails the tests: nothing is skipped.
"""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gurpa import layers as L
from gurpa.checks import guard_ring
from gurpa.checks._gds import Nets, load, region
from gurpa.design import load_design
from gurpa.circuits.opamp import CELL, PORTS, RAIL, ROWS, Cap, opamp_circuit, row_plan
from gurpa.sizing.area import opamp_extent_m
from klayout_build import build_layouts

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "stage1.toml"
CASES = ROOT / "tests" / "cases"
TGO = (44, 0)
RAILS = ("VSS", "VDD")


def build(out: Path) -> Path:
    gds = build_layouts(DESIGN, out) / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} was not written"
    return gds


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    return build(tmp_path_factory.mktemp("opamp"))


@pytest.fixture(scope="module")
def flat(gds):
    return load(str(gds))


def test_same_design_same_gds(gds, tmp_path):
    # timestamps are not written, so the two files are equal byte for byte
    assert build(tmp_path).read_bytes() == gds.read_bytes()


def test_every_port_labelled_on_metal(flat):
    ly, top = flat
    nets = Nets(ly, top)
    assert nets.problems == []
    found = {}
    for name, lp in (("Metal1", L.METAL1), ("Metal2", L.METAL2), ("Metal3", L.METAL3), ("Metal4", L.METAL4),
                     ("Metal5", L.METAL5), ("TopMetal1", L.TOPMETAL1), ("TopMetal2", L.TOPMETAL2)):
        for dt in (2, 25):
            li = ly.find_layer(lp[0], dt)
            for sh in (top.shapes(li).each(db.Shapes.STexts) if li is not None else ()):
                found[sh.text.string] = nets.net(name, db.Point(sh.text.x, sh.text.y))
    assert sorted(found) == sorted(PORTS)
    assert all(found[p] == p for p in PORTS), found


def _halves(flat, net):
    """Activ boxes of the transistors whose gates are on net, sorted by x."""
    ly, top = flat
    gates = guard_ring.gate_nets(ly, top).get(net, db.Region())
    return sorted((p.bbox() for p in region(ly, top, L.ACTIV).interacting(gates).each()), key=lambda b: b.left)


def test_input_pair_abba(flat):
    a, b = _halves(flat, "VINP"), _halves(flat, "VINN")
    assert len(a) == len(b) == 2
    quad = sorted(a + b, key=lambda q: q.left)
    assert [("A" if q in a else "B") for q in quad] == ["A", "B", "B", "A"]
    assert len({q.center().y for q in quad}) == 1                       # one row
    ca = sum(q.center().x for q in a) / 2, sum(q.center().y for q in a) / 2
    cb = sum(q.center().x for q in b) / 2, sum(q.center().y for q in b) / 2
    assert abs(ca[0] - cb[0]) <= 10 and abs(ca[1] - cb[1]) <= 10      # 0.01 um
    # the design's fingers: nf / 2 gates per half
    m_in = load_design(DESIGN).opamp.devices["m_in"]
    ly, top = flat
    gates = guard_ring.gate_nets(ly, top)
    for net, halves in (("VINP", a), ("VINN", b)):
        for q in halves:
            assert gates[net].interacting(db.Region(q)).count() == m_in.nf // 2


def test_input_pair_guard_ring(gds):
    r = guard_ring.check(str(gds))
    assert r.ok, r.lines
    assert "encloses input pair box" in r.lines[0]


def test_rows_end_in_dummies(flat):
    # each transistor row lies under one ThickGateOx box; its first and last Activ are dummies: gate and every
    # source and drain strip (Metal1 on the Activ) on the row's rail, and no other device of the row is
    ly, top = flat
    nets = Nets(ly, top)
    gates = guard_ring.gate_nets(ly, top)
    rail_gates = {r: gates.get(r, db.Region()) for r in RAILS}
    activ, m1 = region(ly, top, L.ACTIV), db.Region(top.begin_shapes_rec(ly.layer(*L.METAL1)))
    rows = list(region(ly, top, TGO).each())
    assert len(rows) == sum(1 for _, kind, _ in ROWS if kind != "R")

    def rail_of(q):
        g = {r for r in RAILS if not rail_gates[r].interacting(db.Region(q)).is_empty()}
        sd = {nets.net("Metal1", s.bbox().center()) for s in m1.inside(db.Region(q)).each()}
        return g.pop() if len(g) == 1 and sd == g else None

    for tgo in rows:
        devs = sorted((p.bbox() for p in activ.inside(db.Region(tgo)).each()), key=lambda b: b.left)
        assert len(devs) >= 3, tgo
        rails = [rail_of(q) for q in devs]
        assert rails[0] is not None and rails[-1] == rails[0], (tgo, rails)
        assert all(r is None for r in rails[1:-1]), (tgo, rails)


def test_caps_as_the_netlist(flat):
    # each cap_cmim of the netlist is one MIM plate of its w and l on its bottom-plate net (a port); the top
    # plates' nets (internal, unlabelled) map one to one onto the netlist's top nets
    ly, top = flat
    nets = Nets(ly, top)
    want = {(e.bot, round(e.w * 1e9), round(e.l * 1e9)): e.top
            for e in opamp_circuit(load_design(DESIGN)) if isinstance(e, Cap)}
    got = {}
    for mim in region(ly, top, L.MIM).each():
        bb = mim.bbox()
        key = (nets.net("Metal5", bb.center()), bb.width(), bb.height())
        assert key not in got, key
        got[key] = nets.net("MIM", bb.center())
    assert sorted(got) == sorted(want)
    pairs = {(want[k], got[k]) for k in want}
    assert len(pairs) == len({t for t, _ in pairs}) == len({g for _, g in pairs}), pairs


def test_boundary_is_the_bbox(flat):
    ly, top = flat
    assert region(ly, top, L.PR_BOUNDARY).bbox() == top.bbox()


def test_area(flat, design):
    # rows that share the roles, with their tracks over the devices; the area model draws the same box, and the
    # cell leaves the stage's 40,000 um2 room for the array and the network
    ly, top = flat
    bb = top.dbbox()
    w, h = opamp_extent_m(design)
    assert (bb.width(), bb.height()) == pytest.approx((w * 1e6, h * 1e6), abs=0.01)
    assert bb.width() * bb.height() <= 15000, (bb.width(), bb.height())


def test_side_nets_mirrored(flat):
    # every Metal3 track and Metal4 spine of a side-1 net has its mirror image about x = 0 on the side-2 net, in
    # x and width (a pair's tracks that overlap sit on two levels of their channel); VOUTP-VOUTN and
    # SENSEP-SENSEN are the labelled pairs (internal nets are unlabelled). The A B B A input pair is its own
    # mirror image, so VINP and VINN are each mirrored onto themselves. Metal2 is left out: the stubs of a switch
    # in the middle of its row (MSO between VOUTP and VOUTN) alternate and have no mirror image.
    ly, top = flat
    nets = Nets(ly, top)
    for name, lp in (("Metal3", L.METAL3), ("Metal4", L.METAL4)):
        shapes = list(db.Region(top.begin_shapes_rec(ly.layer(*lp))).each())
        boxes = {}
        for p in shapes:
            bb = p.bbox()
            boxes.setdefault(nets.net(name, bb.center()), Counter())[(bb.left, bb.right, bb.height())] += 1
        for a, b in (("VINP", "VINP"), ("VINN", "VINN"), ("VOUTP", "VOUTN"), ("SENSEP", "SENSEN")):
            mirror = Counter({(-x2, -x1, h): k for (x1, x2, h), k in boxes.get(a, Counter()).items()})
            assert mirror == boxes.get(b, Counter()), (name, a, b)
        assert boxes.get("VOUTP"), name


GRID = 5
# texts on TEXT, HeatTrans and HeatRes are left out: the kit's PCells put their device labels there at the
# device's centre, and the kit's offgrid rules skip these layers
KIT_LABELS = {(63, 0), (51, 0), (52, 0)}
GRID_CASES = [CASES / f"{name}.toml" for name in ("opamp_offgrid", "opamp_offgrid_res", "opamp_x0p6")]


def off_grid(gds: Path) -> list[str]:
    """One line for each layer of the flattened cell with shapes off the grid, naming one point."""
    ly, top = load(str(gds))
    lines, checked = [], 0
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        count, first = 0, None
        for sh in top.shapes(li).each():
            if sh.is_text():
                if (info.layer, info.datatype) in KIT_LABELS:
                    continue
                points = [db.Point(sh.text.x, sh.text.y)]
            elif sh.is_path():
                points = list(sh.path.each_point())
            elif sh.is_box():
                points = [sh.box.p1, sh.box.p2]
            else:
                poly = sh.polygon
                points = list(poly.each_point_hull())
                for h in range(poly.holes()):
                    points += list(poly.each_point_hole(h))
            checked += 1
            bad = [q for q in points if q.x % GRID or q.y % GRID]
            if bad:
                count += 1
                if first is None:
                    first = bad[0]
        if count:
            lines.append(f"{info.layer}/{info.datatype}: {count} shape{'s' * (count > 1)} off the {GRID} nm grid, "
                         f"one at ({first.x / 1000:.3f}, {first.y / 1000:.3f}) um")
    return lines if checked else ["no shapes in the cell"]


def test_on_grid(gds):
    lines = off_grid(gds)
    assert not lines, "\n".join(lines)


@pytest.mark.parametrize("path", GRID_CASES, ids=lambda p: p.stem)
def test_on_grid_resized(path, tmp_path):
    # the guard ring's Cont arrays and the rhigh contacts' centres fell off the grid at these sizes
    gds = build_layouts(path, tmp_path) / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} was not written"
    lines = off_grid(gds)
    assert not lines, "\n".join(lines)


def test_row_plan(design):
    plan = {row.name: row for row in row_plan(opamp_circuit(design))}
    devices = design.opamp.devices

    def names(row):
        return [(a.name, b.name) for a, b in row.pairs if not a.dummy]

    # input pair A B | B A, a pair on one gate A B | A B, halves of nf / 2
    assert names(plan["pair"]) == [("MIN1.a", "MIN1.b"), ("MIN2.a", "MIN2.b")]
    assert names(plan["ncas"]) == [("MNC1.a", "MNC2.b"), ("MNC2.a", "MNC1.b")]
    for row, role in (("pair", "m_in"), ("ncas", "m_ncas")):
        assert all(s.half and s.fingers == devices[role].nf // 2 for p in plan[row].pairs[1:] for s in p)

    # gates on X1 and X2: whole devices, one each side
    assert names(plan["cs"]) == [("MCS1", "MCS2")]
    assert [s.fingers for s in plan["cs"].pairs[1]] == [devices["m_cs"].nf] * 2

    # the tail has no twin
    assert plan["sink"].centre[0].name == "MTAIL"
    assert not any(s.name.startswith("MTAIL") for p in plan["sink"].pairs for s in p)

    # two dummies on the rail in every transistor row, outermost, none in a passive row
    assert [name for name, kind, _ in ROWS if kind in RAIL] == [name for name in plan if plan[name].kind in RAIL]
    for row in plan.values():
        dummies = [(s.name, s.fingers, s.nets) for p in row.pairs for s in p if s.dummy]
        if row.kind in RAIL:
            rail = (RAIL[row.kind],) * 3
            assert dummies == [(f"DUMMY.{row.name}.L", 1, rail), (f"DUMMY.{row.name}.R", 1, rail)]
            assert row.pairs[0][0].dummy and row.pairs[0][1].dummy
        else:
            assert dummies == []

    # every element once, whole or as two halves
    slots = [s for row in plan.values() for s in row.slots if not s.dummy]
    drawn = Counter(s.element.name for s in slots)
    assert sorted(drawn) == sorted(e.name for e in opamp_circuit(design))
    assert all(drawn[s.element.name] == 1 + s.half for s in slots)
