"""GDS writer of cfcs_network (klayout.db with the kit's PCell library SG13_dev)."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from gurpa import layers as L
from gurpa.circuits.network import CELL, PORTS, ROWS, SEED, WIDE, network_circuit
from gurpa.circuits.opamp import Mos, mirror_map, row_plan
from gurpa.design import StageDesign
from gurpa.geometry.opamp import NW_IN, TAP_EXT, TRACK_END, TRACK_SPACE, V, VIA_SPACE, track_width
from gurpa.layout import write_gds
from gurpa.layout.caparray_gds import draw_caparray
from gurpa.layout.opamp_gds import Drawer, Routed, build_rows, check_mos, cut_array, draw_rows, lay_rows

ARRAY_GAP = 3000      # rows' wells and taps to the array's guard ring
PLATE_W = 1000        # Metal5 from a bottom-plate spine to its bus
PLATE_KEEP = 300      # a bus's Metal5 inside its spine's span
RING_TIE = 2000       # Metal1 tie from the array's guard ring up to the VSS track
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
class Network:
    """cfcs_network as drawn: the cell and its rows' tracks."""

    cell: db.Cell
    routed: Routed


def write_network_gds(design: StageDesign, path: str) -> None:
    write_gds(draw_network, design, path)


def draw_network(layout: db.Layout, design: StageDesign) -> db.Cell:
    return draw_network_parts(layout, design).cell


def draw_network_parts(layout: db.Layout, design: StageDesign, array: db.Cell | None = None) -> Network:
    circuit = [e for e in network_circuit(design) if isinstance(e, Mos)]
    check_mos(circuit, CELL)
    if array is None:
        array = draw_caparray(layout, design)
    top = layout.create_cell(CELL)
    dr = Drawer(layout, top)
    net_map, _ = mirror_map(circuit, SEED)
    rows = build_rows(dr, row_plan(circuit, ROWS, SEED, halves=False, cell=CELL))
    draw_rows(dr, rows)

    # the array right of the rows
    edge = max(r.params["xr"] + TAP_EXT + (NW_IN if r.kind == "P" else 0) for r in rows)
    ab = array.bbox()
    dx = edge + ARRAY_GAP - ab.left
    right = ab.right + dx

    # edge nets and summing nodes out of the rows
    gap_x = edge + ARRAY_GAP // 2
    for n in EDGE:
        rows[-1].stubs.append((n, right - TRACK_END, None))
    summing = {}
    for c, row in enumerate(rows):
        for n in ("TOPP", "TOPN"):
            if any(s[0] == n for s in row.stubs):
                row.stubs.append((n, gap_x, None))
                summing[n] = c
    widths = dict(WIDE)
    routed = lay_rows(dr, rows, net_map, widths)

    # array height: every bus inside its plate's spine, clear of the summing nodes' stacks
    buses = port_boxes(array, L.METAL3)
    plates = ("C1BP", "C2BP", "C1BN", "C2BN")
    lo, hi = [], []
    for n in plates:
        _, c1, c2 = routed.spines[n]
        ys = [routed.track_y[(c, n)] for c in range(c1, c2 + 1) if (c, n) in routed.track_y]
        lo.append(min(ys) + PLATE_KEEP - buses[n].center().y)
        hi.append(max(ys) - PLATE_KEEP - buses[n].center().y)
    taken = [routed.track_y[(c, n)] for n, c in summing.items()]
    pad = max(pw for m, pw, _ in stack_pads(L.METAL3, L.TOPMETAL2) if m == L.METAL5)
    keep = (PLATE_W + pad) // 2 + SPACE[L.METAL5]
    dy = max(lo)
    while any(abs(buses[n].center().y + dy - t) < keep for n in plates for t in taken):
        dy += 10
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

    # summing nodes
    tm2 = port_boxes(array, L.TOPMETAL2)
    for n, c in summing.items():
        y = routed.track_y[(c, n)]
        if not stack_clear(top, gap_x, y, L.METAL3, L.TOPMETAL2):
            raise RuntimeError(f"{CELL} layout: no room for the {n} stack in the gap at y = {y} nm")
        draw_stack(top, gap_x, y, L.METAL3, L.TOPMETAL2)
        bus = tm2[n].moved(db.Vector(dx, dy))
        half = bus.height() // 2
        dr.box(L.TOPMETAL2, gap_x - 1000, min(y - 1000, bus.bottom), gap_x + 1000, max(y + 1000, bus.top))
        dr.box(L.TOPMETAL2, gap_x - 1000, bus.center().y - half, bus.left + half, bus.center().y + half)
        dr.box(L.TOPMETAL2, bus.right - half, bus.bottom, right, bus.top)
        label(top, L.TOPMETAL2, n, db.Box(right - 2000, bus.bottom, right, bus.top))

    # array's guard ring to VSS
    ring = port_boxes(array, L.METAL1)["VSS"].moved(db.Vector(dx, dy))
    vss = routed.track_y[(len(rows) - 1, "VSS")]
    x = ring.left + 2000
    dr.box(L.METAL1, x - RING_TIE // 2, ring.bottom, x + RING_TIE // 2, vss + 190)
    for k in (-1, 1):
        draw_stack(top, x + k * 500, vss, L.METAL1, L.METAL3)

    # port labels
    for port in PORTS:
        if port in summing:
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
    return Network(top, routed)
