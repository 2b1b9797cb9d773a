"""GDS writer of cfcs_opamp (klayout.db with the kit's PCell library SG13_dev)."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from gurpa import layers as L
from gurpa.circuits.opamp import (CELL, PORTS, RAIL, Cap, Mos, Res, Slot, element_nets, mirror_map, opamp_circuit,
                                  row_plan)
from gurpa.design import StageDesign, resistor_ohm
from gurpa.geometry.opamp import (BAR_HI, BAR_LO, CH_MARGIN, CNT, CNT_PITCH, GATE_DX, GRID, M1BAR_HI, M1BAR_LO,
                                  NW_IN, PAD, PIECE_GAP, RES_GAP, RES_SEG, RING_W, ROW_GAP, ROW_GAP_NP, ROW_GAP_R,
                                  ROW_GAP_RING, STACK_TM1, STUB, STUB_MIN, TAP_EXT, TAP_STUB, TAPW, TGO_GAP,
                                  TGO_PCELL, TGO_SIDE, TGO_TOP, TRACK_SPACE, V, VIA_SPACE, Row, route,
                                  track_width)
from gurpa.layout import write_gds

LIB = "SG13_dev"
GATPOLY = L.GATPOLY
TGO = (44, 0)


def _um(dbu: int) -> str:
    return f"{dbu / 1000:g}u"


def _nm(v_m: float) -> int:
    return round(v_m * 1e9)


def _up10(v: int) -> int:
    return 10 * -(-v // 10)


def _snap(v: int) -> int:
    return GRID * (v // GRID)


@dataclass
class Piece:
    """One PCell instance and what is drawn round it."""

    name: str            # element name, with .a/.b for halves, or DUMMY.L/.R
    kind: str            # "mos", "rppd", "rhigh", "cmim"
    nets: tuple          # as element_nets gives them
    params: dict         # PCell parameters and geometry inputs
    mirror: bool = False
    x0: int = 0          # left edge of the piece's extent, global
    width: int = 0
    stubs: list = field(default_factory=list)   # (net, x local, y local) before the mirror


class Drawer:
    """Boxes and PCell instances of the top cell, in global coordinates."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.ly, self.top = layout, top
        self._pcells: dict = {}

    def box(self, layer, x1, y1, x2, y2, t: db.Trans | None = None):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if t is not None:
            b = b.transformed(t)
        self.top.shapes(self.ly.layer(*layer)).insert(b)

    def pcell(self, name: str, params: dict) -> db.Cell:
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, LIB, params)
            if cell is None:
                raise RuntimeError(f"PCell {LIB}.{name} is not available: run under klayout with KLAYOUT_PATH set "
                                   f"to the kit's klayout folder")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell: db.Cell, t: db.Trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), t))

    def boxes(self, cell: db.Cell, layer) -> list[db.Box]:
        li = self.ly.layer(*layer)
        out = [it.shape().polygon.transformed(it.trans()).bbox() for it in cell.begin_shapes_rec(li)
               if not it.shape().is_text()]
        return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))

    def label(self, layer_pin, layer_text, name, box: db.Box):
        self.top.shapes(self.ly.layer(*layer_pin)).insert(box)
        c = box.center()
        for lay in (layer_pin, layer_text):
            self.top.shapes(self.ly.layer(*lay)).insert(db.Text(name, db.Trans(c.x, c.y)))


def _mos_pcell(dr: Drawer, model: str, wf: int, l: int, ng: int) -> db.Cell:
    name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    return dr.pcell(name, {"w": _um(wf * ng), "l": _um(l), "ng": ng})


def _mos_piece(dr: Drawer, name: str, model: str, wf: int, l: int, ng: int, nets: tuple) -> Piece:
    cell = _mos_pcell(dr, model, wf, l, ng)
    strips = [b.center().x for b in dr.boxes(cell, L.METAL1)]
    assert len(strips) == ng + 1, (name, strips)
    xg = strips[-1] + GATE_DX
    width = _up10(xg + 200)
    d, g, s = nets
    stubs = [(s if i % 2 == 0 else d, x, wf - PAD // 2) for i, x in enumerate(strips)]
    stubs.append((g, xg, wf + (M1BAR_LO + M1BAR_HI) // 2))
    return Piece(name, "mos", nets, {"model": model, "wf": wf, "l": l, "ng": ng, "strips": strips, "xg": xg},
                 width=width, stubs=stubs)


def res_segments(e: Res, height: int) -> tuple[int, int]:
    """(count, length nm) of the straight segments (b = 0) that draw a resistor in series.

    A resistor longer than height is cut into the fewest even number of segments no longer than height (even: both
    terminals at the top). The LVS merges series resistors and compares the summed l; the simulation adds two
    contact ends per segment, so the segments are shortened until their sum has the design's resistance by the
    project's model (gurpa.design.resistor_ohm): R = rsh l / (w + dw) + 2 rzspec / w per segment."""
    ltot = _nm(e.l)
    n = 1 if ltot <= height else 2 * -(-ltot // (2 * height))
    r_seg = resistor_ohm(e.model, e.w, e.l) / n
    r0 = resistor_ohm(e.model, e.w, 0.0)                  # the two contact ends
    r1 = resistor_ohm(e.model, e.w, 1e-6) - r0            # per um
    return n, 5 * round((r_seg - r0) / r1 * 1000 / 5)


def _res_piece(dr: Drawer, e: Res) -> Piece:
    """A resistor as n straight PCells side by side, joined in series by Metal1 bars at alternate ends."""
    w = _nm(e.w)
    n, seg = res_segments(e, RES_SEG)
    cell = dr.pcell(e.model, {"w": _um(w), "l": _um(seg), "b": 0})
    bb = cell.bbox()
    lo, hi = dr.boxes(cell, L.METAL1)[0], dr.boxes(cell, L.METAL1)[-1]    # bottom and top contacts
    # snap the contacts' centre, which lies at w / 2 and is off the grid for an odd multiple of 5 nm
    xc = _snap(hi.center().x)
    pitch = _up10(bb.width() + RES_GAP)
    off = -bb.left
    jumpers = []
    for i in range(n - 1):                 # joined at the bottom for even i, at the top for odd i
        pad = lo if i % 2 == 0 else hi
        jumpers.append(db.Box(off + i * pitch + pad.left, pad.bottom - bb.bottom,
                              off + (i + 1) * pitch + pad.right, pad.top - bb.bottom))
    if n == 1:
        # a from the bottom contact's right end, b from the top contact's left end
        stubs = [(e.a, off + lo.right - PAD // 2 - 60, lo.center().y - bb.bottom),
                 (e.b, off + hi.left + PAD // 2 + 60, hi.center().y - bb.bottom)]
    else:
        stubs = [(e.a, off + xc, hi.center().y - bb.bottom),
                 (e.b, off + (n - 1) * pitch + xc, hi.center().y - bb.bottom)]
    params = {"cell": cell, "n": n, "seg": seg, "pitch": pitch, "off": off, "bb": bb, "jumpers": jumpers}
    return Piece(e.name, e.model, element_nets(e), params, width=_up10((n - 1) * pitch + bb.width()), stubs=stubs)


def _cap_piece(dr: Drawer, e: Cap) -> Piece:
    w, l = _nm(e.w), _nm(e.l)
    cell = dr.pcell("cmim", {"w": _um(w), "l": _um(l)})
    m5 = dr.boxes(cell, L.METAL5)[0]          # bottom plate
    tm1 = dr.boxes(cell, L.TOPMETAL1)[0]      # top plate's TopMetal1
    off = db.Vector(-m5.left, -m5.bottom)     # bottom plate's lower-left corner at the origin
    ys = m5.height() + 1300                   # via stacks' centre, above the plate (Metal5 space 0.99 um)
    tm1 = tm1.moved(off)
    xt = 10 * -(-(tm1.left + STACK_TM1 // 2) // 10)     # top plate stack, TopMetal1 inside the plate's
    xb = 10 * ((m5.width() - 700) // 10)               # bottom plate stack at the plate's right end
    stubs = [(e.top, xt, ys), (e.bot, xb, ys)]
    params = {"cell": cell, "off": off, "tm1": tm1, "m5": m5.moved(off), "ys": ys, "xt": xt, "xb": xb}
    return Piece(e.name, "cmim", element_nets(e), params, width=_up10(m5.width()), stubs=stubs)


def _piece(dr: Drawer, slot: Slot) -> Piece:
    e = slot.element
    if isinstance(e, Mos):
        return _mos_piece(dr, slot.name, e.dev.model, _nm(e.dev.w) // e.dev.nf, _nm(e.dev.l), slot.fingers, slot.nets)
    if isinstance(e, Res):
        return _res_piece(dr, e)
    return _cap_piece(dr, e)


def check_mos(circuit: list, cell: str) -> None:
    for e in circuit:
        if isinstance(e, Mos):
            if e.dev.m != 1:
                raise ValueError(f"{cell} layout: {e.name} has m = {e.dev.m}; draw m > 1 as more fingers")
            wf = _nm(e.dev.w) / e.dev.nf
            if wf != int(wf) or int(wf) % 5:
                raise ValueError(f"{cell} layout: {e.name}: finger width {wf} nm is off the 5 nm grid")


def build_rows(dr: Drawer, plans: list) -> list[Row]:
    rows = []
    for plan in plans:
        # pieces in circuit order, because the PCell variants are named in the order they are made
        pieces = {s.name: _piece(dr, s) for s in plan.slots}
        row = Row(plan.name, plan.kind, [])
        _place_row(row, [(pieces[a.name], pieces[b.name]) for a, b in plan.pairs],
                   [pieces[s.name] for s in plan.centre], PIECE_GAP if plan.kind in RAIL else ROW_GAP_R)
        rows.append(row)
    return rows


def _place_row(row: Row, pairs: list, centre: list, gap: int):
    wc = sum(p.width for p in centre) + gap * max(len(centre) - 1, 0)
    x = -wc // 2
    for p in centre:
        p.x0, p.mirror = x, False
        x += p.width + gap
    x = -wc // 2 - (gap if centre else gap // 2)
    for p, _ in reversed(pairs):
        x -= p.width
        p.x0, p.mirror = x, False
        x -= gap
    for p, q in pairs:
        assert q.width == p.width, (p.name, q.name)
        q.x0, q.mirror = -(p.x0 + p.width), True
    row.pieces = [p for p, _ in pairs] + centre + [q for _, q in reversed(pairs)]


def _trans(p: Piece, y: int) -> db.Trans:
    if p.mirror:
        return db.Trans(db.Trans.M90, p.x0 + p.width, y)
    return db.Trans(p.x0, y)


def _gx(p: Piece, x: int) -> int:
    return p.x0 + p.width - x if p.mirror else p.x0 + x


def _via1(dr: Drawer, x: int, y: int, t: db.Trans | None = None):
    dr.box(L.VIA1, x - V // 2, y - V // 2, x + V // 2, y + V // 2, t)


def _draw_mos(dr: Drawer, p: Piece, y0: int, yd: int):
    """One MOS piece: PCell, GatPoly bar with Cont and Metal1, Via1 pads. Activ bottom at y0 + yd."""
    q = p.params
    wf, ng, strips, xg = q["wf"], q["ng"], q["strips"], q["xg"]
    t = _trans(p, y0 + yd)
    cell = _mos_pcell(dr, q["model"], wf, q["l"], ng)
    dr.place(cell, t)
    polys = dr.boxes(cell, GATPOLY)
    gx0 = min(b.left for b in polys)
    dr.box(GATPOLY, gx0, wf + BAR_LO, xg + 200, wf + BAR_HI, t)
    x = gx0 + 80
    while x + CNT <= xg + 150 - 50:
        dr.box(L.CONT, x, wf + 280, x + CNT, wf + 280 + CNT, t)
        x += CNT_PITCH
    dr.box(L.METAL1, gx0 + 20, wf + M1BAR_LO, xg + 150, wf + M1BAR_HI, t)
    _via1(dr, xg, wf + (M1BAR_LO + M1BAR_HI) // 2, t)
    for sx in strips:
        dr.box(L.METAL1, sx - PAD // 2, wf - PAD, sx + PAD // 2, wf, t)
        _via1(dr, sx, wf - PAD // 2, t)


def _draw_res(dr: Drawer, p: Piece, y0: int):
    q = p.params
    t = _trans(p, y0)
    for i in range(q["n"]):
        dr.place(q["cell"], t * db.Trans(q["off"] + i * q["pitch"], -q["bb"].bottom))
    for j in q["jumpers"]:
        dr.box(L.METAL1, j.left, j.bottom, j.right, j.top, t)
    for _, x, y in p.stubs:
        _via1(dr, x, y, t)
        dr.box(L.METAL1, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, t)


def _draw_cap(dr: Drawer, p: Piece, y0: int):
    q = p.params
    ys, xt, xb, tm1, m5 = q["ys"], q["xt"], q["xb"], q["tm1"], q["m5"]
    t = _trans(p, y0)
    dr.place(q["cell"], t * db.Trans(q["off"]))
    # top plate up to a Metal2-TopMetal1 stack
    stack = dr.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
    tb = dr.boxes(stack, L.TOPMETAL1)[0]
    dr.place(stack, t * db.Trans(xt, ys))
    dr.box(L.TOPMETAL1, xt + tb.left, tm1.top - 500, xt + tb.right, ys + tb.top, t)
    # bottom plate up to a Metal2-Metal5 stack
    stack = dr.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    mb = dr.boxes(stack, L.METAL5)[0]
    dr.place(stack, t * db.Trans(xb, ys))
    dr.box(L.METAL5, xb + mb.left, m5.top - 100, xb + mb.right, ys + mb.top, t)


def _stack_pads(dr: Drawer, p: Piece) -> list:
    """Metal4 keep-out x ranges of a cap's stacks (global)."""
    return [(p.x0 - 1000, p.x0 + p.width + 1000)]


def draw_rows(dr: Drawer, rows: list[Row]) -> None:
    """Local geometry of each row: fixes row.height, row.stubs (y local) and row.obstacles; draws at row.y later."""
    for row in rows:
        row.stubs, row.taps, row.obstacles = [], [], []
        if row.kind == "R":
            h = 0
            for p in row.pieces:
                for n, x, y in p.stubs:
                    row.stubs.append((n, _gx(p, x), y))
                top = p.params["ys"] + 1000 if p.kind == "cmim" else p.params["bb"].height()
                h = max(h, top)
                if p.kind == "cmim":
                    row.obstacles += _stack_pads(dr, p)
            row.height = _up10(h + 600)
            continue
        xl = min(p.x0 for p in row.pieces)
        xr = max(p.x0 + p.width for p in row.pieces)
        wmax = max(p.params["wf"] for p in row.pieces)
        if row.kind == "ring":
            yd = RING_W + TGO_GAP + TGO_PCELL
        else:
            yd = TAPW + TGO_GAP + TGO_PCELL
        tgo_top = yd + wmax + BAR_HI + TGO_TOP
        for p in row.pieces:
            for n, x, y in p.stubs:
                row.stubs.append((n, _gx(p, x), yd + y))
        rail = RAIL[row.kind]
        row.params = {"yd": yd, "tgo_top": tgo_top, "xl": xl, "xr": xr}
        if row.kind == "ring":
            # ring TGO_GAP outside the ThickGateOx, a VSS stub at each top corner
            inner = db.Box(xl - TGO_SIDE - TGO_GAP, RING_W, xr + TGO_SIDE + TGO_GAP, tgo_top + TGO_GAP)
            row.params["ring"] = inner
            for x in (inner.left - RING_W // 2, inner.right + RING_W // 2):
                row.stubs.append((rail, x, inner.top + RING_W // 2))
                row.taps.append((x, inner.top + RING_W // 2))
            row.height = inner.top + RING_W + 300
        else:
            for x in (xl - TAP_EXT + TAP_STUB, xr + TAP_EXT - TAP_STUB):
                row.stubs.append((rail, x, TAPW // 2))
                row.taps.append((x, TAPW // 2))
            row.height = tgo_top + (NW_IN + 300 if row.kind == "P" else 300)
        row.height = _up10(row.height)


def paint_row(dr: Drawer, row: Row) -> None:
    y0 = row.y
    if row.kind == "R":
        for p in row.pieces:
            (_draw_cap if p.kind == "cmim" else _draw_res)(dr, p, y0)
        return
    q = row.params
    yd, tgo_top, xl, xr = q["yd"], q["tgo_top"], q["xl"], q["xr"]
    for p in row.pieces:
        _draw_mos(dr, p, y0, yd)
    dr.box(TGO, xl - TGO_SIDE, y0 + yd - TGO_PCELL, xr + TGO_SIDE, y0 + tgo_top)
    if row.kind == "ring":
        _draw_ring(dr, q["ring"].moved(db.Vector(0, y0)))
    else:
        tap = "ntap1" if row.kind == "P" else "ptap1"
        x1, x2 = xl - TAP_EXT, xr + TAP_EXT
        strip = dr.pcell(tap, {"w": _um(TAPW), "l": _um(x2 - x1)})
        dr.place(strip, db.Trans(db.Trans.R90, x2, y0))
    for x, y in row.taps:
        _via1(dr, x, y0 + y)


def _draw_ring(dr: Drawer, inner: db.Box) -> None:
    """Closed p+ guard ring RING_W wide outside inner: Activ and pSD rings, two Cont columns along each side
    (the sides' columns stop RING_W + 180 from the corners, Cnt.b), and a closed Metal1 ring over the Activ."""
    outer = inner.enlarged(RING_W, RING_W)
    ring = db.Region(outer) - db.Region(inner)
    for lay in (L.ACTIV, L.METAL1):
        dr.top.shapes(dr.ly.layer(*lay)).insert(ring)
    dr.top.shapes(dr.ly.layer(*L.PSD)).insert(db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
    offs = ((RING_W - 2 * CNT - (CNT_PITCH - CNT)) // 2, (RING_W - 2 * CNT - (CNT_PITCH - CNT)) // 2 + CNT_PITCH)

    # the half slack is rounded down to the grid, because the ring's height is an odd multiple of 5 nm when wf is
    def row_x(x1, x2, y):                     # Conts along x from x1 to x2, bottom edge at y
        n = (x2 - x1 - CNT) // CNT_PITCH + 1
        x0 = x1 + _snap((x2 - x1 - (n - 1) * CNT_PITCH - CNT) // 2)
        for i in range(n):
            dr.box(L.CONT, x0 + i * CNT_PITCH, y, x0 + i * CNT_PITCH + CNT, y + CNT)

    def col_y(y1, y2, x):
        n = (y2 - y1 - CNT) // CNT_PITCH + 1
        y0 = y1 + _snap((y2 - y1 - (n - 1) * CNT_PITCH - CNT) // 2)
        for i in range(n):
            dr.box(L.CONT, x, y0 + i * CNT_PITCH, x + CNT, y0 + i * CNT_PITCH + CNT)

    for o in offs:
        row_x(outer.left + 200, outer.right - 200, outer.bottom + o)
        row_x(outer.left + 200, outer.right - 200, inner.top + o)
        col_y(inner.bottom + 180, inner.top - 180, outer.left + o)
        col_y(inner.bottom + 180, inner.top - 180, inner.right + o)


def _row_gap(row: Row, above: Row | None) -> int:
    """Space from a transistor row's top to the row above it."""
    if above is None:
        return 0
    if above.kind == "P" and row.kind != "P":
        return ROW_GAP_NP
    if row.kind == "ring":
        return ROW_GAP_RING
    return ROW_GAP


@dataclass
class Routed:
    """A stack of rows as drawn: the rows at their y, the router's spines and channels, the y of every track
    and the top of the stack."""

    rows: list
    spines: dict
    channels: list
    track_y: dict       # (channel, net) -> y of the track centre
    top: int
    widths: dict = field(default_factory=dict)

    def tracks(self, net: str) -> list[db.Box]:
        """The Metal3 tracks of net, lowest channel first."""
        out = []
        for c, channel in enumerate(self.channels):
            for _, n, x1, x2 in channel:
                if n == net:
                    ty, hw = self.track_y[(c, n)], self.widths.get(n, track_width(n)) // 2
                    out.append(db.Box(x1, ty - hw, x2, ty + hw))
        return out


def lay_rows(dr: Drawer, rows: list[Row], net_map: dict, widths: dict | None = None) -> Routed:
    """Places the rows bottom up from y = 0, paints them and draws the wells, stubs, tracks and spines."""
    spines, channels = route(rows, net_map, widths)
    widths = widths or {}

    def width(net: str) -> int:
        return widths.get(net, track_width(net))

    # row positions and track levels
    # a transistor row's tracks run over its devices and the next row moves up when they need more height; a
    # passive row keeps its channel above it, because its via stacks hold Metal3 pads
    y = 0
    track_y: dict[tuple, int] = {}
    for c, row in enumerate(rows):
        row.y = y
        levels: dict[int, int] = {}
        for k, n, _, _ in channels[c]:
            levels[k] = max(levels.get(k, 0), width(n))
        need = sum(levels.values()) + TRACK_SPACE * (len(levels) - 1)
        if row.kind == "R":
            yc = y + row.height + CH_MARGIN
            y = _up10(yc + need + TRACK_SPACE // 2)
        else:
            yc = y + TRACK_SPACE // 2
            gap = _row_gap(row, rows[c + 1] if c + 1 < len(rows) else None)
            y = _up10(max(y + row.height + gap, yc + need + TRACK_SPACE // 2))
        lev_y = {}
        for k in sorted(levels):
            lev_y[k] = yc + levels[k] // 2
            yc += levels[k] + TRACK_SPACE
        for k, n, _, _ in channels[c]:
            track_y[(c, n)] = lev_y[k]

    for row in rows:
        paint_row(dr, row)
    # one NWell box per run of PMOS rows, because NWells merged into steps would generate nBuLay notches (NBL.b
    # 1.5 um)
    runs: list[list] = []
    for c, row in enumerate(rows):
        if row.kind == "P":
            if not (runs and runs[-1][-1] == c - 1):
                runs.append([])
            runs[-1].append(c)
    for run in runs:
        box = db.Box()
        for c in run:
            r = rows[c]
            box += db.Box(r.params["xl"] - TAP_EXT - NW_IN, r.y - NW_IN, r.params["xr"] + TAP_EXT + NW_IN,
                          r.y + r.params["tgo_top"] + NW_IN)
        dr.box(L.NWELL, box.left, box.bottom, box.right, box.top)

    # stubs, tracks, spines
    for c, row in enumerate(rows):
        for n, x, ys in row.stubs:
            if ys is None:
                continue
            ty = track_y[(c, n)]
            yv = row.y + ys                     # the Via1; a track over the row may lie below it
            y1 = min(yv, ty) - V // 2 - 50
            dr.box(L.METAL2, x - STUB // 2, y1, x + STUB // 2, max(max(yv, ty) + 150, y1 + STUB_MIN))
            dr.box(L.VIA2, x - V // 2, ty - V // 2, x + V // 2, ty + V // 2)
        for k, n, x1, x2 in channels[c]:
            ty, hw = track_y[(c, n)], width(n) // 2
            dr.box(L.METAL3, x1, ty - hw, x2, ty + hw)
    for n, (sx, lo, hi) in spines.items():
        ys = [track_y[(c, n)] for c in range(lo, hi + 1) if (c, n) in track_y]
        hw = width(n) // 2
        dr.box(L.METAL4, sx - hw, min(ys) - max(hw, 150), sx + hw, max(ys) + max(hw, 150))
        for c in range(lo, hi + 1):
            if (c, n) not in track_y:
                continue
            ty = track_y[(c, n)]
            if n in widths:
                x1, x2 = next((x1, x2) for _, m, x1, x2 in channels[c] if m == n)
                cut_array(dr, L.VIA3, db.Box(max(sx - hw, x1), ty - hw, min(sx + hw, x2), ty + hw))
            else:
                dr.box(L.VIA3, sx - V // 2, ty - V // 2, sx + V // 2, ty + V // 2)
    return Routed(rows, spines, channels, track_y, y, widths)


def cut_array(dr: Drawer, layer: tuple, box: db.Box, size: int = V, space: int = VIA_SPACE, inset: int = 50):
    """The most cuts of one size that fit in box, inset from its edges, centred; one at least."""
    nx = max(1, (box.width() - 2 * inset + space) // (size + space))
    ny = max(1, (box.height() - 2 * inset + space) // (size + space))
    pitch = size + space
    x0 = box.center().x - ((nx - 1) * pitch + size) // 2
    y0 = box.center().y - ((ny - 1) * pitch + size) // 2
    for i in range(nx):
        for k in range(ny):
            dr.box(layer, x0 + i * pitch, y0 + k * pitch, x0 + i * pitch + size, y0 + k * pitch + size)


def write_opamp_gds(design: StageDesign, path: str) -> None:
    write_gds(draw_opamp, design, path)


def draw_opamp(layout: db.Layout, design: StageDesign) -> db.Cell:
    return draw_opamp_routed(layout, design)[0]


def draw_opamp_routed(layout: db.Layout, design: StageDesign) -> tuple[db.Cell, Routed]:
    circuit = opamp_circuit(design)
    check_mos(circuit, CELL)
    nm, _ = mirror_map(circuit)
    top = layout.create_cell(CELL)
    dr = Drawer(layout, top)
    rows = build_rows(dr, row_plan(circuit))
    draw_rows(dr, rows)
    routed = lay_rows(dr, rows, nm)
    channels, track_y, y = routed.channels, routed.track_y, routed.top

    # port labels, on the net's lowest track or on a Metal3 pad of their own
    xmin = min(x1 for ch in channels for _, _, x1, _ in ch)
    for port in PORTS:
        tr = sorted((c, x1, x2) for c in range(len(rows)) for _, n, x1, x2 in channels[c] if n == port)
        if tr:
            c, x1, x2 = tr[0]
            ty, hw = track_y[(c, port)], track_width(port) // 2
            dr.label(L.METAL3_PIN, L.METAL3_TEXT, port, db.Box(x1, ty - hw, min(x2, x1 + 1000), ty + hw))
        else:
            yb = y + 1000 + 1000 * PORTS.index(port)
            dr.box(L.METAL3, xmin - 3000, yb, xmin - 2000, yb + 600)
            dr.label(L.METAL3_PIN, L.METAL3_TEXT, port, db.Box(xmin - 3000, yb, xmin - 2000, yb + 600))

    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(top.bbox())
    return top, routed
