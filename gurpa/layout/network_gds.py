"""GDS writer of cfcs_network (klayout.db with the kit's PCell library SG13_dev)."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from gurpa import layers as L
from gurpa.circuits.network import BESIDE, CELL, PORTS, ROWS, SEED, WIDE, network_circuit
from gurpa.circuits.opamp import Mos, mirror_map, row_plan
from gurpa.design import StageDesign
from gurpa.geometry.opamp import (BAR_HI, BAR_LO, CNT, CNT_PITCH, GATE_DX, M1BAR_HI, M1BAR_LO, NW_IN, PAD, STUB,
                                  TAP_EXT, TAPW, TGO_GAP, TGO_PCELL, TGO_SIDE, TGO_TOP, TRACK_END, TRACK_SPACE,
                                  TRACK_W, V, VIA_SPACE, track_width)
from gurpa.layout import write_gds
from gurpa.layout.caparray_gds import draw_caparray
from gurpa.layout.opamp_gds import (TGO, Drawer, Routed, _mos_pcell, _nm, _um, _up10, build_rows, check_mos,
                                    cut_array, draw_rows, lay_rows)

ARRAY_GAP = 1500      # the top-plate switches' taps to the array's guard ring
PLATE_W = 1000        # Metal5 from a bottom-plate spine to its bus
PLATE_KEEP = 300      # a bus's Metal5 inside its spine's span
RING_TIE = 2000       # Metal1 tie from the array's guard ring up to the VSS track
SUMMING_W = 2000      # summing nodes on TopMetal2

# the top-plate gates beside the array, in the frame of the NMOS: x from its gate via's side, y from its Activ's
# bottom; the PMOS left of it and the runs left of the PMOS, the drains below and the gates and sources above
SWITCH_IN = 400       # rows' wells to the outermost run
RUNS = ("K1EB", "K1E", "VCMI", "VDD")   # the runs on Metal4, from the PMOS's well outwards
RUN_IN = 500          # the PMOS's well to the first run
RUN_PITCH = 600
WELL_OUT = 300        # the PMOS's NWell beyond its ThickGateOx and its tap
WELL_TAP = 400        # the PMOS's NWell to the NMOS's tap (NW.f 0.24)
SWITCH_DRAIN = -600   # the drains' Metal2 bar and the stack up to TopMetal2
SOURCE_TRACK = 900    # the VCMI track above the Activ's top
GATE_TRACK = {"K1E": 1500, "K1EB": 2100}   # the gate tracks above the Activ's top
# nets that the rows take out to the cell's right edge over the array, on the top row's channel
EDGE = ("VDD", "VSS", "VOUTP", "VOUTN", "PHI1")

# metal and cut layers from Metal1 up: each metal's space, and each cut's size, space in an array, the metal
# round it below and above and the smallest pads below and above
METALS = (L.METAL1, L.METAL2, L.METAL3, L.METAL4, L.METAL5, L.TOPMETAL1, L.TOPMETAL2)
SPACE = {L.METAL1: 180, L.METAL2: 250, L.METAL3: 250, L.METAL4: 250, L.METAL5: 250, L.TOPMETAL1: 1640,
         L.TOPMETAL2: 2000}
CUTS = ((L.VIA1, V, VIA_SPACE, 50, 50, 380, 380), (L.VIA2, V, VIA_SPACE, 50, 50, 380, 380),
        (L.VIA3, V, VIA_SPACE, 50, 50, 380, 380), (L.VIA4, V, VIA_SPACE, 50, 50, 380, 380),
        (L.TOPVIA1, 420, 420, 100, 420, 620, 1640), (L.TOPVIA2, 900, 1060, 500, 500, 1900, 2000))


def stack_pads(bottom: tuple, top: tuple, w: int = 0, h: int = 0) -> list[tuple]:
    """(metal, pad width, pad height) of a via stack from metal bottom to metal top landing on w x h at least."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    side = {}
    for k in range(lo, hi):
        below, above = CUTS[k][5], CUTS[k][6]
        side[METALS[k]] = max(side.get(METALS[k], 0), below)
        side[METALS[k + 1]] = max(side.get(METALS[k + 1], 0), above)
    return [(m, max(side[m], w), max(side[m], h)) for m in METALS[lo:hi + 1]]


def draw_stack(cell: db.Cell, x: int, y: int, bottom: tuple, top: tuple, w: int = 0, h: int = 0) -> None:
    """Pads and cut arrays centred on (x, y) from metal bottom up to metal top, each pad w x h at least."""
    ly = cell.layout()
    dr = Drawer(ly, cell)
    pads = {}
    for metal, pw, ph in stack_pads(bottom, top, w, h):
        pads[metal] = db.Box(x - pw // 2, y - ph // 2, x - pw // 2 + pw, y - ph // 2 + ph)
        dr.box(metal, pads[metal].left, pads[metal].bottom, pads[metal].right, pads[metal].top)
    for k in range(METALS.index(bottom), METALS.index(top)):
        cut, size, space, below, above, _, _ = CUTS[k]
        inner = pads[METALS[k]] & pads[METALS[k + 1]]
        cut_array(dr, cut, inner, size, space, max(below, above))


def stack_clear(cell: db.Cell, x: int, y: int, bottom: tuple, top: tuple, skip=(), w: int = 0, h: int = 0) -> bool:
    """Whether a stack at (x, y) keeps its metal's space to every shape of cell (subcells included) on the
    metals above bottom, but those in skip."""
    for metal, pw, ph in stack_pads(bottom, top, w, h)[1:]:
        pad = db.Box(x - pw // 2, y - ph // 2, x - pw // 2 + pw, y - ph // 2 + ph)
        if metal not in skip and not box_clear(cell, metal, pad):
            return False
    return True


def box_clear(cell: db.Cell, metal: tuple, box: db.Box) -> bool:
    """Whether box keeps the metal's space to every shape of that metal in cell, subcells included."""
    probe = box.enlarged(SPACE[metal], SPACE[metal])
    shapes = db.Region(cell.begin_shapes_rec_touching(cell.layout().layer(*metal), probe))
    return (shapes & db.Region(probe)).is_empty()


def label(cell: db.Cell, metal: tuple, name: str, box: db.Box) -> None:
    """A port: pin box and text on the metal's pin and text datatypes."""
    ly = cell.layout()
    pin, text = (metal[0], 2), (metal[0], 25)
    cell.shapes(ly.layer(*pin)).insert(box)
    c = box.center()
    for lay in (pin, text):
        cell.shapes(ly.layer(*lay)).insert(db.Text(name, db.Trans(c.x, c.y)))


def port_boxes(cell: db.Cell, metal: tuple) -> dict[str, db.Box]:
    """name -> the shape of metal under each label on its pin datatype, in cell's coordinates."""
    ly = cell.layout()
    shapes = db.Region(cell.begin_shapes_rec(ly.layer(*metal)))
    out = {}
    for sh in cell.shapes(ly.layer(metal[0], 2)).each(db.Shapes.STexts):
        p = db.Point(sh.text.x, sh.text.y)
        under = [q.bbox() for q in shapes.each() if q.bbox().contains(p)]
        if under:
            out[sh.text.string] = under[0]
    return out


@dataclass
class Switch:
    """A top-plate gate as drawn: its drains' stack, the end of each run at this gate, and its VCMI track."""

    drain: db.Point
    runs: dict
    vcmi: db.Box


def switch_pcell(dr: Drawer, e: Mos) -> tuple[db.Cell, int, list[int], int]:
    """(PCell, finger width, strip x, piece width) of a top-plate switch."""
    wf = _nm(e.dev.w) // e.dev.nf
    cell = _mos_pcell(dr, e.dev.model, wf, _nm(e.dev.l), e.dev.nf)
    strips = [b.center().x for b in dr.boxes(cell, L.METAL1)]
    return cell, wf, strips, _up10(strips[-1] + GATE_DX + 200)


def switch_frame(dr: Drawer, pmos: Mos) -> tuple[int, dict]:
    """(x of the PMOS, x of each run) in the NMOS's frame."""
    pmos_width = switch_pcell(dr, pmos)[3]
    at = -TAP_EXT - WELL_TAP - WELL_OUT - TGO_SIDE - pmos_width
    x = at - TGO_SIDE - WELL_OUT - RUN_IN
    runs = {}
    for net in RUNS:
        runs[net] = x
        x -= RUN_PITCH
    return at, runs


def draw_device(dr: Drawer, e: Mos, t: db.Trans, at: int, gate_track: int) -> tuple[list, list, int, int]:
    """One device of a top-plate gate, at x in the gate's frame t, with its thick oxide and its gate bar, its
    sources up to the VCMI track, its gate up to gate_track and its drains down to the drain bar. Returns (sources,
    drains, gate x, width) in the frame."""
    cell, wf, strips, width = switch_pcell(dr, e)
    xg = strips[-1] + GATE_DX
    local = t * db.Trans(at, 0)
    device = local * db.Trans(db.Trans.M90, width, 0)
    dr.place(cell, device)

    # gate bar, as the rows draw it
    gx0 = min(b.left for b in dr.boxes(cell, L.GATPOLY))
    dr.box(L.GATPOLY, gx0, wf + BAR_LO, xg + 200, wf + BAR_HI, device)
    x = gx0 + 80
    while x + CNT <= xg + 150 - 50:
        dr.box(L.CONT, x, wf + 280, x + CNT, wf + 280 + CNT, device)
        x += CNT_PITCH
    dr.box(L.METAL1, gx0 + 20, wf + M1BAR_LO, xg + 150, wf + M1BAR_HI, device)
    gate_y = wf + (M1BAR_LO + M1BAR_HI) // 2
    dr.box(L.VIA1, xg - V // 2, gate_y - V // 2, xg + V // 2, gate_y + V // 2, device)

    # sources up from the strips' tops, drains down from their bottoms
    sources, drains = [], []
    for k, sx in enumerate(strips):
        yv = wf - PAD // 2 if k % 2 == 0 else PAD // 2
        dr.box(L.METAL1, sx - PAD // 2, yv - PAD // 2, sx + PAD // 2, yv + PAD // 2, device)
        dr.box(L.VIA1, sx - V // 2, yv - V // 2, sx + V // 2, yv + V // 2, device)
        (sources if k % 2 == 0 else drains).append(width - sx)
    source_y = wf + SOURCE_TRACK
    for x in sources:
        dr.box(L.METAL2, x - STUB // 2, wf - PAD, x + STUB // 2, source_y + 150, local)
        dr.box(L.VIA2, x - V // 2, source_y - V // 2, x + V // 2, source_y + V // 2, local)
    gx = width - xg
    dr.box(L.METAL2, gx - STUB // 2, gate_y - V // 2 - 50, gx + STUB // 2, gate_track + 150, local)
    dr.box(L.VIA2, gx - V // 2, gate_track - V // 2, gx + V // 2, gate_track + V // 2, local)
    for x in drains:
        dr.box(L.METAL2, x - STUB // 2, SWITCH_DRAIN - STUB // 2, x + STUB // 2, PAD // 2 + 150, local)
    dr.box(TGO, -TGO_SIDE, -TGO_PCELL, width + TGO_SIDE, wf + BAR_HI + TGO_TOP, local)
    return [at + x for x in sources], [at + x for x in drains], at + gx, width


def draw_switch(dr: Drawer, nmos: Mos, pmos: Mos, x0: int, y0: int, flip: bool, ring: int) -> Switch:
    """One top-plate gate with its taps, the NMOS's frame at (x0, y0), upside down when flip, the NMOS's tap out to
    x ring on Metal1. Both gate vias are on the left, the PMOS left of the NMOS and the runs left of both; the gates
    and sources leave to the left on Metal3 tracks over the devices, and the drains leave downwards on one Metal2
    bar under both."""
    t = db.Trans(db.Trans.M0 if flip else db.Trans.R0, x0, y0)
    wf = _nm(nmos.dev.w) // nmos.dev.nf
    if _nm(pmos.dev.w) // pmos.dev.nf != wf:
        raise ValueError(f"{CELL} layout: the top-plate gate's devices have fingers of different widths")
    at, runs = switch_frame(dr, pmos)
    gate_y = {net: wf + y for net, y in GATE_TRACK.items()}
    n_sources, n_drains, n_gate, width = draw_device(dr, nmos, t, 0, gate_y[nmos.g])
    p_sources, p_drains, p_gate, pmos_width = draw_device(dr, pmos, t, at, gate_y[pmos.g])

    # drain bar under both, its stack over the NMOS's drains
    drains = n_drains + p_drains
    dr.box(L.METAL2, min(drains) - STUB // 2, SWITCH_DRAIN - STUB // 2, max(drains) + STUB // 2,
           SWITCH_DRAIN + STUB // 2, t)

    # VCMI and gate tracks out to their runs
    hw = TRACK_W // 2
    source_y = wf + SOURCE_TRACK
    vcmi = db.Box(runs["VCMI"] - TRACK_END, source_y - hw, max(n_sources + p_sources) + TRACK_END, source_y + hw)
    dr.box(L.METAL3, vcmi.left, vcmi.bottom, vcmi.right, vcmi.top, t)
    for net, gx in ((nmos.g, n_gate), (pmos.g, p_gate)):
        dr.box(L.METAL3, runs[net] - TRACK_END, gate_y[net] - hw, gx + TRACK_END, gate_y[net] + hw, t)

    # taps: the NMOS's out to the array's guard ring, the PMOS's in its own well out to the VDD run
    y = -(TGO_PCELL + TGO_GAP + TAPW)
    tap = dr.pcell("ptap1", {"w": _um(TAPW), "l": _um(width + 2 * TAP_EXT)})
    dr.place(tap, t * db.Trans(db.Trans.R90, width + TAP_EXT, y))
    dr.box(L.METAL1, 0, y + 80, ring - x0, y + TAPW - 80, t)
    x1, x2 = at - TGO_SIDE, at + pmos_width
    tap = dr.pcell("ntap1", {"w": _um(TAPW), "l": _um(x2 - x1)})
    dr.place(tap, t * db.Trans(db.Trans.R90, x2, y))
    dr.box(L.METAL1, runs["VDD"] - 190, y + 80, x1 + 500, y + TAPW - 80, t)
    vdd = t * db.Point(runs["VDD"], y + TAPW // 2)
    draw_stack(dr.top, vdd.x, vdd.y, L.METAL1, L.METAL4)
    dr.box(L.NWELL, x1 - WELL_OUT, y - WELL_OUT, at + pmos_width + TGO_SIDE + WELL_OUT,
           wf + BAR_HI + TGO_TOP + WELL_OUT, t)

    ends = {net: t * db.Point(runs[net], gate_y[net]) for net in GATE_TRACK}
    ends["VCMI"] = t * db.Point(runs["VCMI"], source_y)
    ends["VDD"] = vdd
    drain = t * db.Point((min(n_drains) + max(n_drains)) // 2, SWITCH_DRAIN)
    return Switch(drain, ends, vcmi.transformed(t))


@dataclass
class Network:
    """cfcs_network as drawn: the cell and its rows' tracks."""

    cell: db.Cell
    routed: Routed
    plane: db.Box       # the TopMetal1 of the array's right dummy column, on VSS


def write_network_gds(design: StageDesign, path: str) -> None:
    write_gds(draw_network, design, path)


def draw_network(layout: db.Layout, design: StageDesign) -> db.Cell:
    return draw_network_parts(layout, design).cell


def draw_network_parts(layout: db.Layout, design: StageDesign, array: db.Cell | None = None) -> Network:
    circuit = [e for e in network_circuit(design) if isinstance(e, Mos)]
    check_mos(circuit, CELL)
    tops = {e.name: e for e in circuit if e.role.startswith("s_top")}
    if sorted(tops) != sorted(name for pair in BESIDE.values() for name in pair):
        raise ValueError(f"{CELL} layout: the top-plate switches are drawn as transmission gates, and s_top is "
                         f"{design.switch_kinds['s_top']}")
    switches = {n: tuple(tops[name] for name in pair) for n, pair in BESIDE.items()}
    in_rows = [e for e in circuit if e.name not in tops]
    if array is None:
        array = draw_caparray(layout, design)
    top = layout.create_cell(CELL)
    dr = Drawer(layout, top)
    net_map, _ = mirror_map(in_rows, SEED)
    rows = build_rows(dr, row_plan(in_rows, ROWS, SEED, halves=False, cell=CELL))
    draw_rows(dr, rows)

    # the top-plate gates right of the rows, the array right of them
    edge = max(r.params["xr"] + TAP_EXT + (NW_IN if r.kind == "P" else 0) for r in rows)
    _, runs = switch_frame(dr, switches["TOPN"][1])
    x0 = edge + SWITCH_IN - runs[RUNS[-1]]
    reach = max(x0 + switch_pcell(dr, nmos)[3] + TAP_EXT for nmos, _ in switches.values())
    ab = array.bbox()
    dx = reach + ARRAY_GAP - ab.left
    right = ab.right + dx

    # edge nets out of the top row; K1E and K1EB out of their driver's highest row to their runs, VDD out of the
    # PMOS row nearest K1E's
    for n in EDGE:
        rows[-1].stubs.append((n, right - TRACK_END, None))

    def drawn_in(net: str) -> list[int]:
        return [c for c, row in enumerate(rows) if any(st[0] == net and st[2] is not None for st in row.stubs)]

    hooks = {n: max(drawn_in(n)) for n in GATE_TRACK}
    hooks["VDD"] = min(drawn_in("VDD"), key=lambda c: (abs(c - hooks["K1E"]), c))
    for n, c in hooks.items():
        rows[c].stubs.append((n, x0 + runs[n], None))
    widths = dict(WIDE)
    routed = lay_rows(dr, rows, net_map, widths)

    # array height: every bus inside its plate's spine
    buses = port_boxes(array, L.METAL3)
    plates = ("C1BP", "C2BP", "C1BN", "C2BN")
    lo, hi = [], []
    for n in plates:
        _, c1, c2 = routed.spines[n]
        ys = [routed.track_y[(c, n)] for c in range(c1, c2 + 1) if (c, n) in routed.track_y]
        lo.append(min(ys) + PLATE_KEEP - buses[n].center().y)
        hi.append(max(ys) - PLATE_KEEP - buses[n].center().y)
    dy = max(lo)
    if dy > min(hi):
        raise RuntimeError(f"{CELL} layout: no height of the array puts every bottom-plate bus inside its spine")
    at = db.Trans(dx, dy)
    top.insert(db.CellInstArray(array.cell_index(), at))

    # edge tracks above the array's Metal3
    array_m3 = db.Region(array.begin_shapes_rec(layout.layer(*L.METAL3))).bbox().moved(db.Vector(dx, dy))
    floor = min(routed.track_y[(len(rows) - 1, n)] - widths.get(n, track_width(n)) // 2 for n in EDGE)
    if floor < array_m3.top + TRACK_SPACE:
        raise RuntimeError(f"{CELL} layout: the top row's channel ({floor} nm) is lower than the array's Metal3 "
                           f"({array_m3.top} nm)")

    # bottom plates
    for n in plates:
        sx = routed.spines[n][0]
        bus = buses[n].moved(db.Vector(dx, dy))
        y = bus.center().y
        xb = bus.left + 1000
        dr.box(L.METAL5, sx - PLATE_W // 2, y - PLATE_W // 2, xb + 1000, y + PLATE_W // 2)
        draw_stack(top, sx, y, L.METAL4, L.METAL5, PLATE_W, PLATE_W)
        draw_stack(top, xb, y, L.METAL3, L.METAL5, 2000, bus.height())

    # top-plate gates level with their buses, the TOPP one upside down so that both face their drivers; each
    # drain stack goes straight up to TopMetal2 and on to its bus, so that no other net runs beside a summing node
    tm2 = port_boxes(array, L.TOPMETAL2)
    ring_x = db.Region(array.begin_shapes_rec(layout.layer(*L.METAL1))).bbox().left + dx + 500
    drawn = {}
    half = SUMMING_W // 2
    for n, (nmos, pmos) in switches.items():
        bus = tm2[n].moved(db.Vector(dx, dy))
        flip = n == "TOPP"
        y0 = bus.center().y + (SWITCH_DRAIN if flip else -SWITCH_DRAIN)
        sw = drawn[n] = draw_switch(dr, nmos, pmos, x0, y0, flip, ring_x)
        draw_stack(top, sw.drain.x, sw.drain.y, L.METAL2, L.TOPMETAL2)
        dr.box(L.TOPMETAL2, sw.drain.x - half, sw.drain.y - half, bus.left + half, sw.drain.y + half)

    # runs between the gates, each joined to its track in the rows
    lo_sw, hi_sw = drawn["TOPN"], drawn["TOPP"]
    hw = TRACK_W // 2
    for n in RUNS:
        a, b = lo_sw.runs[n], hi_sw.runs[n]
        dr.box(L.METAL4, a.x - hw, a.y - hw, b.x + hw, b.y + hw)
        if n == "VDD":
            continue
        for y in (a.y, b.y):
            dr.box(L.VIA3, a.x - V // 2, y - V // 2, a.x + V // 2, y + V // 2)
    for n, c in hooks.items():
        y, x = routed.track_y[(c, n)], lo_sw.runs[n].x
        if not lo_sw.runs[n].y < y < hi_sw.runs[n].y:
            raise RuntimeError(f"{CELL} layout: the {n} track ({y} nm) is not between the top-plate gates")
        dr.box(L.VIA3, x - V // 2, y - V // 2, x + V // 2, y + V // 2)

    # summing nodes straight out from their buses to the right edge
    for n in ("TOPP", "TOPN"):
        bus = tm2[n].moved(db.Vector(dx, dy))
        yc = bus.center().y
        dr.box(L.TOPMETAL2, bus.right - half, yc - half, right, yc + half)
        label(top, L.TOPMETAL2, n, db.Box(right - 2000, yc - half, right, yc + half))

    # the right dummy column's TopMetal1, the array's outermost on VSS
    plane = max((sh.bbox() for sh in array.shapes(layout.layer(*L.TOPMETAL1)).each()),
                key=lambda b: (b.right, b.height())).moved(db.Vector(dx, dy))

    # array's guard ring to VSS
    ring = port_boxes(array, L.METAL1)["VSS"].moved(db.Vector(dx, dy))
    vss = routed.track_y[(len(rows) - 1, "VSS")]
    x = ring.left + 2000
    dr.box(L.METAL1, x - RING_TIE // 2, ring.bottom, x + RING_TIE // 2, vss + 190)
    for k in (-1, 1):
        draw_stack(top, x + k * 500, vss, L.METAL1, L.METAL3)

    # port labels
    for port in PORTS:
        if port in BESIDE:
            continue
        if port == "VCMI":
            box = lo_sw.vcmi
            label(top, L.METAL3, port, db.Box(box.left, box.bottom, box.left + 1000, box.top))
            continue
        if port in EDGE:
            box = [b for b in routed.tracks(port) if b.right >= right][0]
            label(top, L.METAL3, port, db.Box(right - 1000, box.bottom, right, box.top))
            continue
        tracks = routed.tracks(port)
        if not tracks:
            raise RuntimeError(f"{CELL} layout: port {port} has no track")
        box = tracks[0]
        label(top, L.METAL3, port, db.Box(box.left, box.bottom, min(box.right, box.left + 1000), box.top))

    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(top.bbox())
    return Network(top, routed, plane)
