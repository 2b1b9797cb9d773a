"""Layout tests of cfcs_network and cfcs_stage1, built once from designs/stage1.toml under KLayout."""

from pathlib import Path

import klayout.db as db
import pytest

from gurpa import layers as L
from gurpa.checks._gds import Nets, load, region
from gurpa.circuits import caparray as ARRAY
from gurpa.circuits import opamp as OPAMP
from gurpa.circuits.network import BESIDE, CELL, PORTS, ROWS, SEED, STAGE, STAGE_PORTS, network_circuit
from gurpa.circuits.opamp import Mos, row_plan
from gurpa.layout.stage_gds import BALANCE, SUMMING_W
from klayout_build import build_layouts
from test_layout_opamp import off_grid

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "stage1.toml"
METALS = (("Metal1", L.METAL1), ("Metal2", L.METAL2), ("Metal3", L.METAL3), ("Metal4", L.METAL4),
          ("Metal5", L.METAL5), ("TopMetal1", L.TOPMETAL1), ("TopMetal2", L.TOPMETAL2))
PLATES = {"C1BP": "P", "C2BP": "P", "C1BN": "N", "C2BN": "N"}
TGO = (44, 0)


@pytest.fixture(scope="module")
def out(tmp_path_factory) -> Path:
    out = build_layouts(DESIGN, tmp_path_factory.mktemp("network"))
    for cell in (ARRAY.CELL, OPAMP.CELL, CELL, STAGE):
        assert (out / f"{cell}.gds").is_file(), f"{cell}.gds was not written"
    return out


def own_labels(path: Path):
    """The flattened cell with the texts of its subcells removed: only its own labels name nets."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    for cell in ly.each_cell():
        if cell.cell_index() != top.cell_index():
            for li in ly.layer_indexes():
                for sh in list(cell.shapes(li).each(db.Shapes.STexts)):
                    cell.shapes(li).erase(sh)
    top.flatten(-1, True)
    return ly, top


def labelled(ly, top) -> dict:
    """port -> net under its label, for every text on a metal's pin or text datatype."""
    nets = Nets(ly, top)
    assert nets.problems == []
    found = {}
    for name, lp in METALS:
        for dt in (2, 25):
            li = ly.find_layer(lp[0], dt)
            for sh in (top.shapes(li).each(db.Shapes.STexts) if li is not None else ()):
                found.setdefault(sh.text.string, set()).add(nets.net(name, db.Point(sh.text.x, sh.text.y)))
    return found


def test_same_design_same_gds(out, tmp_path):
    again = build_layouts(DESIGN, tmp_path)
    for cell in (CELL, STAGE):
        assert (again / f"{cell}.gds").read_bytes() == (out / f"{cell}.gds").read_bytes(), cell


@pytest.mark.parametrize("cell, ports", [(CELL, PORTS), (STAGE, STAGE_PORTS)])
def test_every_port_labelled_on_metal(out, cell, ports):
    found = labelled(*own_labels(out / f"{cell}.gds"))
    assert sorted(found) == sorted(ports)
    assert all(found[p] == {p} for p in ports), found


def test_array_joined_to_its_switches(out):
    # with the array's own labels kept, its ports are the network's nets: the summing nodes and VSS under one
    # name each, and the bottom plates apart from every port of the network
    found = labelled(*load(str(out / f"{CELL}.gds")))
    assert sorted(found) == sorted(set(PORTS) | set(ARRAY.PORTS))
    assert all(found[p] == {p} for p in found), found


def test_plates_switches_on_their_side(out):
    # every Activ whose source or drain strip is on a bottom plate lies left of the rows' axis for side P and
    # right of it for side N
    ly, top = load(str(out / f"{CELL}.gds"))
    nets = Nets(ly, top)
    rows = db.Region(top.begin_shapes_rec(ly.layer(*TGO)))
    stack = rows.bbox()
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*L.METAL1)))
    seen = {p: 0 for p in PLATES}
    for activ in region(ly, top, L.ACTIV).each():
        bb = activ.bbox()
        if not bb.inside(stack):
            continue
        for strip in m1.inside(db.Region(bb)).each():
            net = nets.net("Metal1", strip.bbox().center())
            if net in PLATES:
                seen[net] += 1
                assert (bb.center().x < 0) == (PLATES[net] == "P"), (net, bb)
    assert all(seen.values()), seen


def test_boxes(out):
    # the network is its rows with the array to their right; the stage is the network with the opamp to its
    # right, inside the stage's 40,000 um2
    ly = db.Layout()
    ly.read(str(out / f"{STAGE}.gds"))
    stage = ly.cell(STAGE)
    network, opamp, array = ly.cell(CELL), ly.cell(OPAMP.CELL), ly.cell(ARRAY.CELL)
    for cell in (stage, network):
        assert db.Region(cell.begin_shapes_rec(ly.layer(*L.PR_BOUNDARY))).bbox() == cell.bbox()
    placed = {inst.cell.name: inst.bbox() for inst in stage.each_inst()}
    inside = {inst.cell.name: inst.bbox() for inst in network.each_inst()}
    assert placed[CELL].right < placed[OPAMP.CELL].left
    assert placed[CELL].left == stage.bbox().left
    assert placed[OPAMP.CELL].right == stage.bbox().right
    assert inside[ARRAY.CELL].right == network.bbox().right
    assert inside[ARRAY.CELL].left > db.Region(network.begin_shapes_rec(ly.layer(*TGO))).bbox().right
    assert placed[OPAMP.CELL].width() == opamp.bbox().width() and inside[ARRAY.CELL].width() == array.bbox().width()
    area = stage.dbbox().width() * stage.dbbox().height()
    assert area <= 40000, (stage.dbbox().width(), stage.dbbox().height())


@pytest.mark.parametrize("cell", [CELL, STAGE])
def test_on_grid(out, cell):
    lines = off_grid(out / f"{cell}.gds")
    assert not lines, "\n".join(lines)


def test_row_plan(design):
    beside = {name for pair in BESIDE.values() for name in pair}
    circuit = [e for e in network_circuit(design) if isinstance(e, Mos) and e.name not in beside]
    plan = row_plan(circuit, ROWS, SEED, halves=False, cell=CELL)

    # every element but the top-plate switches once, whole: the switches are not split into halves
    slots = [s for row in plan for s in row.slots if not s.dummy]
    assert sorted(s.name for s in slots) == sorted(e.name for e in circuit)

    # each plate's switches pair with the other side's, P side left
    for row in plan:
        for a, b in row.pairs:
            if a.dummy:
                continue
            sides = [PLATES.get(n) for n in a.nets], [PLATES.get(n) for n in b.nets]
            if "P" in sides[0]:
                assert "N" in sides[1], (a.name, b.name)

    # the switch rows come first, from the feedback switches up
    names = [row.name for row in plan]
    assert names[:2] == ["feedback_n", "reference_n"]


def net_shapes(nets: Nets, layer: str, point: db.Point) -> dict[str, db.Region]:
    """Every metal's shapes of the net under point on layer."""
    net = nets.l2n.probe_net(nets.layers[layer], point)
    assert net is not None, (layer, point)
    return {name: nets.l2n.shapes_of_net(net, nets.layers[name], True) for name, _ in METALS}


def label_point(top, lp: tuple, name: str) -> db.Point:
    ly = top.layout()
    for sh in top.shapes(ly.layer(lp[0], 2)).each(db.Shapes.STexts):
        if sh.text.string == name:
            return db.Point(sh.text.x, sh.text.y)
    raise AssertionError(f"no label {name}")


def test_summing_nodes_alone_beside_the_array(out):
    # outside the array, a summing node has no Metal3 or Metal4 but its gate's drain stack, and no net but the
    # supplies comes within 2 um of its Metal2 to TopMetal2
    ly, top = load(str(out / f"{CELL}.gds"))
    nets = Nets(ly, top)
    lib = db.Layout()
    lib.read(str(out / f"{CELL}.gds"))
    array = db.Region([inst.bbox() for inst in lib.cell(CELL).each_inst() if inst.cell.name == ARRAY.CELL])
    vss = net_shapes(nets, "Metal1", label_point(top, L.METAL1, "VSS"))
    vdd = net_shapes(nets, "Metal3", label_point(top, L.METAL3, "VDD"))
    summing = {n: net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, n)) for n in ("TOPP", "TOPN")}
    near = {name: region(ly, top, lp) for name, lp in METALS[1:]}
    for n, shapes in summing.items():
        for name in ("Metal3", "Metal4"):
            pads = list(shapes[name].each())
            assert len(pads) == 1 and pads[0].bbox().width() <= 400 and pads[0].bbox().height() <= 400, (n, name)
        own = db.Region()
        for name, _ in METALS[1:]:
            own += shapes[name] - array
        keep = own.sized(2000)
        for name, _ in METALS[1:]:
            others = near[name] - shapes[name] - vss[name] - vdd[name] - array
            assert (others & keep).is_empty(), (n, name, (others & keep).bbox())


def test_top_plate_switches_mirrored(out):
    # the TOPP gate is the TOPN one turned upside down, both devices, their wells and their runs from the rows'
    # wells on, so that their own gates' wiring couples alike into both summing nodes
    ly, top = load(str(out / f"{CELL}.gds"))
    nets = Nets(ly, top)
    stacks = {n: net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, n))["Metal3"].bbox().center()
              for n in ("TOPP", "TOPN")}
    axis = (stacks["TOPP"].y + stacks["TOPN"].y) // 2
    x = stacks["TOPN"].x
    assert stacks["TOPP"].x == x
    rows = (region(ly, top, L.NWELL) + region(ly, top, L.ACTIV)).merged()
    left = max(p.bbox().right for p in rows.each() if p.bbox().left < 0) + 1
    assert left < x - 8000
    lib = db.Layout()
    lib.read(str(out / f"{CELL}.gds"))
    beside = sorted(inst.cell.name.split("$")[0] for inst in lib.cell(CELL).each_inst()
                    if inst.cell.name.startswith(("nmosHV", "pmosHV")) and inst.bbox().left > left)
    assert beside == ["nmosHV", "nmosHV", "pmosHV", "pmosHV"], beside
    for name, lp in METALS[:4] + (("GatPoly", L.GATPOLY), ("Activ", L.ACTIV), ("NWell", L.NWELL),
                                  ("ThickGateOx", TGO)):
        shapes = region(ly, top, lp)
        lower = shapes & db.Region(db.Box(left, stacks["TOPN"].y - 3000, x + 4000, stacks["TOPN"].y + 7000))
        upper = shapes & db.Region(db.Box(left, stacks["TOPP"].y - 7000, x + 4000, stacks["TOPP"].y + 3000))
        assert not lower.is_empty(), name
        assert (lower.transformed(db.Trans(db.Trans.M0, 0, 2 * axis)) ^ upper).is_empty(), name


def test_summing_lanes_on_their_plane(out):
    # over the opamp a summing node's TopMetal2 lies on the VSS plane of TopMetal1, but for the riser's last
    # 2.6 um and the pad under its stack
    ly, top = load(str(out / f"{STAGE}.gds"))
    nets = Nets(ly, top)
    lib = db.Layout()
    lib.read(str(out / f"{STAGE}.gds"))
    opamp = db.Region([inst.bbox() for inst in lib.cell(STAGE).each_inst() if inst.cell.name == OPAMP.CELL])
    vss = net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, "VSS"))["TopMetal1"]
    assert not vss.is_empty()
    for n in ("TOPP", "TOPN"):
        shapes = net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, n))
        bare = ((shapes["TopMetal2"] & opamp) - vss).merged()
        pieces = [p.bbox() for p in bare.each()]
        assert len(pieces) == 1, (n, [str(b) for b in pieces])
        stack = (shapes["TopMetal1"] & opamp).bbox()
        assert pieces[0].width() <= 2000 and pieces[0].top <= stack.center().y + 1000, (n, str(pieces[0]))
        assert stack.center().y - pieces[0].bottom <= 2600, (n, str(pieces[0]))


def summing_wires(out) -> tuple[dict[str, float], db.Box]:
    """The stage's own TopMetal2 area of each summing node in um2, TOPN's dead end left out, and that dead end."""
    ly, top = load(str(out / f"{STAGE}.gds"))
    nets = Nets(ly, top)
    lib = db.Layout()
    lib.read(str(out / f"{STAGE}.gds"))
    stage = lib.cell(STAGE)
    own = db.Region(stage.shapes(lib.layer(*L.TOPMETAL2)))
    boxes = {inst.cell.name: inst.bbox() for inst in stage.each_inst()}
    wires = {n: (own & net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, n))["TopMetal2"]).merged()
             for n in ("TOPP", "TOPN")}
    lane = (wires["TOPN"] & db.Region(boxes[OPAMP.CELL])).bbox().bottom
    gap = db.Box(boxes[CELL].right, boxes[CELL].bottom, boxes[OPAMP.CELL].left, lane)
    dead = wires["TOPN"] & db.Region(gap)
    areas = {"TOPP": wires["TOPP"].area() / 1e6, "TOPN": (wires["TOPN"] - dead).area() / 1e6}
    return areas, dead.bbox()


def alike(areas: dict[str, float], limit_um2: float = 1.0) -> bool:
    return abs(areas["TOPP"] - areas["TOPN"]) <= limit_um2


def test_summing_wires_equally_long(out):
    # the lanes' height gives both summing nodes the same length of TopMetal2 in the stage, within 0.5 um of
    # 2 um wire; TOPN's dead end down the gap is the one difference
    areas, dead = summing_wires(out)
    assert alike(areas), areas
    assert (dead.width(), dead.height()) == (SUMMING_W, BALANCE - SUMMING_W // 2), str(dead)
    assert alike({"TOPP": areas["TOPN"] + 0.9, "TOPN": areas["TOPN"]})
    assert not alike({"TOPP": areas["TOPN"] + 1.1, "TOPN": areas["TOPN"]})


def test_supply_straps_as_far_from_both_summing_nodes(out):
    # over the network the VDD strap keeps from TOPP's TopMetal2 the distance that lies between TOPN's, its dead
    # end aside, and the VSS strap
    ly, top = load(str(out / f"{STAGE}.gds"))
    nets = Nets(ly, top)
    lib = db.Layout()
    lib.read(str(out / f"{STAGE}.gds"))
    network = db.Region([inst.bbox() for inst in lib.cell(STAGE).each_inst() if inst.cell.name == CELL])
    tm2 = {n: net_shapes(nets, "TopMetal2", label_point(top, L.TOPMETAL2, n))["TopMetal2"]
           for n in ("TOPP", "TOPN", "VDD", "VSS")}
    for n in ("TOPP", "TOPN"):
        tm2[n] &= network
    strap = max(tm2["VSS"].each(), key=lambda p: p.bbox().width()).bbox()
    apart = min(p.bbox().bottom for p in tm2["TOPN"].each()) - strap.top
    assert apart > 10000, apart
    for near, far in (("VDD", "TOPP"), ("VSS", "TOPN")):
        assert (tm2[near].sized(apart - 10) & tm2[far]).is_empty(), near
    assert not (tm2["VDD"].sized(apart + 2000) & tm2["TOPP"]).is_empty()
