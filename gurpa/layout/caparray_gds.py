"""GDS writer of cfcs_caparray (klayout.db with the kit's PCell library SG13_dev)."""

from __future__ import annotations

import klayout.db as db

from gurpa import layers as L
from gurpa.circuits.caparray import CELL, NETS, column_side, placement
from gurpa.design import StageDesign
from gurpa.geometry.caparray import (BUS_GAP, BUS_ORDER, BUS_SPACE, BUS_W, COL_GAP, EXT, M1_INSET, PLATE, ROW_GAP,
                                     TM1_SPACE, TM2_W, TV1, TV1_IN, VIA, VIA_IN, VIA_PITCH, WIRE, WIRE_SPACE)
from gurpa.layout import write_gds

LIB = "SG13_dev"


def _um(dbu: int) -> str:
    return f"{dbu / 1000:g}u"


def _box(cell: db.Cell, layout: db.Layout, layer: tuple[int, int], x1: int, y1: int, x2: int, y2: int) -> None:
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _label(cell: db.Cell, layout: db.Layout, pin: tuple[int, int], text: tuple[int, int], name: str,
           box: db.Box) -> None:
    cell.shapes(layout.layer(*pin)).insert(box)
    c = box.center()
    for lay in (pin, text):
        cell.shapes(layout.layer(*lay)).insert(db.Text(name, db.Trans(c.x, c.y)))


def _pcell(layout: db.Layout, name: str, params: dict) -> db.Cell:
    cell = layout.create_cell(name, LIB, params)
    if cell is None:
        raise RuntimeError(f"PCell {LIB}.{name} is not available: run under klayout with KLAYOUT_PATH set to "
                           f"the kit's klayout folder")
    return cell


def _bbox(cell: db.Cell, layout: db.Layout, layer: tuple[int, int]) -> db.Box:
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()


def draw_caparray(layout: db.Layout, design: StageDesign) -> db.Cell:
    c = design.caparray
    R, C = c.rows, c.cols
    w = round(c.unit_w * 1e9)
    h = round(c.unit_l * 1e9)
    top = layout.create_cell(CELL)
    box = lambda layer, *xy: _box(top, layout, layer, *xy)  # noqa: E731

    unit = _pcell(layout, "cmim", {"w": _um(w), "l": _um(h)})
    tm1 = _bbox(unit, layout, L.TOPMETAL1)          # the PCell's top-plate TopMetal1, inside the MIM
    tx1, ty1, tx2, ty2 = tm1.left, tm1.bottom, tm1.right, tm1.top

    px = w + 2 * PLATE + COL_GAP
    py = max(h + 2 * PLATE + ROW_GAP, (ty2 - ty1) + TM1_SPACE)
    px, py = 10 * -(-px // 10), 10 * -(-py // 10)   # on a 10 nm step so that centres stay on the 5 nm grid
    X = lambda j: j * px  # noqa: E731
    Y = lambda r: r * py  # noqa: E731

    grid = placement(c)
    for (r, j) in sorted(grid):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(X(j), Y(r))))

    def vias(layer: tuple[int, int], x1: int, y1: int, x2: int, y2: int) -> None:
        """An array of square vias centred in the box, VIA_IN inside its edges."""
        nx = (x2 - x1 - 2 * VIA_IN + VIA_PITCH - VIA) // VIA_PITCH
        ny = (y2 - y1 - 2 * VIA_IN + VIA_PITCH - VIA) // VIA_PITCH
        x0 = (x1 + x2) // 2 - (nx * VIA_PITCH - (VIA_PITCH - VIA)) // 2
        y0 = (y1 + y2) // 2 - (ny * VIA_PITCH - (VIA_PITCH - VIA)) // 2
        for i in range(nx):
            for k in range(ny):
                box(layer, x0 + i * VIA_PITCH, y0 + k * VIA_PITCH, x0 + i * VIA_PITCH + VIA,
                    y0 + k * VIA_PITCH + VIA)

    # bottom plates, wires and buses
    y_ext_bot = Y(-1) - PLATE - EXT
    bus_y = {}
    for k, net in enumerate(BUS_ORDER):
        yt = y_ext_bot - BUS_GAP - k * (BUS_W + BUS_SPACE)
        bus_y[net] = (yt - BUS_W, yt)
    x_min = X(-1) - PLATE - EXT
    x_max = X(C) + w + PLATE + EXT
    for net, (yb, yt) in bus_y.items():
        box(L.METAL3, x_min, yb, x_max, yt)
        _label(top, layout, L.METAL3_PIN, L.METAL3_TEXT, net, db.Box(x_min, yb, x_min + BUS_W, yt))

    for j in range(C):
        side = column_side(c, j)
        cx = X(j) + w // 2
        left = (cx - WIRE_SPACE // 2 - WIRE, cx - WIRE_SPACE // 2)
        right = (cx + WIRE_SPACE // 2, cx + WIRE_SPACE // 2 + WIRE)
        # C1 left and C2 right in every column. Mirrored in the right half, the order put both centre P columns'
        # C2 wires innermost, facing each other's TOPP strap: C2BP gained 22 aF over C1BP (array_ratio 0.0021 %
        # against 0 on side P, where every order leaves side N at 0.0004 %).
        wires = {"C1" + side: left, "C2" + side: right}
        for cap, (xa, xb) in wires.items():
            yb, yt = bus_y[NETS[cap][1]]
            box(L.METAL4, xa, yb, xb, Y(R - 1) + h // 2 + 3 * VIA_PITCH)
            vias(L.VIA3, xa, yb, xb, yt)
        for r in range(R):
            xa, xb = wires[grid[(r, j)]]
            yc = Y(r) + h // 2
            vias(L.VIA4, xa, yc - 3 * VIA_PITCH, xb, yc + 3 * VIA_PITCH)

    # top plates, straps and buses
    stack = _pcell(layout, "via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2",
                                          "vn_columns": 1, "vn_rows": 1, "vt2_columns": 1, "vt2_rows": 1})
    s_tm1 = _bbox(stack, layout, L.TOPMETAL1)
    bus_top = {"P": (Y(R) + h // 2 - TM2_W // 2, Y(R) + h // 2 + TM2_W // 2),
               "N": (Y(-1) + h // 2 - TM2_W // 2, Y(-1) + h // 2 + TM2_W // 2)}
    for side, (yb, yt) in bus_top.items():
        box(L.TOPMETAL2, X(0), yb, X(C - 1) + w, yt)
        net = "TOPP" if side == "P" else "TOPN"
        _label(top, layout, L.TOPMETAL2_PIN, L.TOPMETAL2_TEXT, net, db.Box(X(0), yb, X(0) + TM2_W, yt))
    for j in range(C):
        box(L.TOPMETAL1, X(j) + tx1, Y(0) + ty1, X(j) + tx2, Y(R - 1) + ty2)
        cx = X(j) + (tx1 + tx2) // 2
        if column_side(c, j) == "P":
            cy = Y(R - 1) + ty2 - s_tm1.top          # stack's TopMetal1 flush with the strap's top
            yb, yt = bus_top["P"]
            box(L.TOPMETAL2, cx - TM2_W // 2, cy, cx + TM2_W // 2, yt)
        else:
            cy = Y(0) + ty1 - s_tm1.bottom
            yb, yt = bus_top["N"]
            box(L.TOPMETAL2, cx - TM2_W // 2, yb, cx + TM2_W // 2, cy)
        top.insert(db.CellInstArray(stack.cell_index(), db.Trans(cx, cy)))

    # dummy ring and plate extensions
    y_max = Y(R) + h + PLATE + EXT
    box(L.TOPMETAL1, X(-1) + tx1, Y(R) + ty1, X(C) + tx2, y_max)          # top
    box(L.TOPMETAL1, X(-1) + tx1, y_ext_bot, X(C) + tx2, Y(-1) + ty2)     # bottom
    box(L.TOPMETAL1, x_min, Y(-1) + ty1, X(-1) + tx2, Y(R) + ty2)         # left
    box(L.TOPMETAL1, X(C) + tx1, Y(-1) + ty1, x_max, Y(R) + ty2)          # right

    def tv1_row_x(x1: int, x2: int, y1: int) -> None:
        n = (x2 - x1 + TV1) // (2 * TV1)
        x0 = (x1 + x2) // 2 - (n * 2 * TV1 - TV1) // 2
        for i in range(n):
            box(L.TOPVIA1, x0 + 2 * i * TV1, y1, x0 + 2 * i * TV1 + TV1, y1 + TV1)

    def tv1_col_y(y1: int, y2: int, x1: int) -> None:
        n = (y2 - y1 + TV1) // (2 * TV1)
        y0 = (y1 + y2) // 2 - (n * 2 * TV1 - TV1) // 2
        for i in range(n):
            box(L.TOPVIA1, x1, y0 + 2 * i * TV1, x1 + TV1, y0 + 2 * i * TV1 + TV1)

    for j in range(-1, C + 1):
        xa, xb = X(j) - PLATE, X(j) + w + PLATE
        box(L.METAL5, xa, Y(R) + h + PLATE - 100, xb, y_max)                 # top row, upward
        tv1_row_x(X(j) + tx1 + TV1_IN, X(j) + tx2 - TV1_IN, y_max - TV1_IN - TV1)
        box(L.METAL5, xa, y_ext_bot, xb, Y(-1) - PLATE + 100)                # bottom row, downward
        tv1_row_x(X(j) + tx1 + TV1_IN, X(j) + tx2 - TV1_IN, y_ext_bot + TV1_IN)
    for r in range(R):
        ya, yb = Y(r) - PLATE, Y(r) + h + PLATE
        box(L.METAL5, x_min, ya, X(-1) - PLATE + 100, yb)                    # left column, leftward
        tv1_col_y(Y(r) + ty1 + TV1_IN, Y(r) + ty2 - TV1_IN, x_min + TV1_IN)
        box(L.METAL5, X(C) + w + PLATE - 100, ya, x_max, yb)                 # right column, rightward
        tv1_col_y(Y(r) + ty1 + TV1_IN, Y(r) + ty2 - TV1_IN, x_max - TV1_IN - TV1)

    # guard ring
    gs = round(c.guard_space * 1e9)
    gw = round(c.guard_w * 1e9)
    y_min = bus_y[BUS_ORDER[-1]][0]
    ix1, iy1, ix2, iy2 = x_min - gs, y_min - gs, x_max + gs, y_max + gs      # inner edge of the ring
    ox1, oy1, ox2, oy2 = ix1 - gw, iy1 - gw, ix2 + gw, iy2 + gw              # outer edge
    horiz = _pcell(layout, "ptap1", {"w": _um(gw), "l": _um(ox2 - ox1)})
    vert = _pcell(layout, "ptap1", {"w": _um(gw), "l": _um(iy2 - iy1)})
    # a ptap1 strip lies at x 0..w, y 0..l, and at x -l..0, y 0..w turned by 90 degrees
    top.insert(db.CellInstArray(horiz.cell_index(), db.Trans(db.Trans.R90, ox2, oy1)))
    top.insert(db.CellInstArray(horiz.cell_index(), db.Trans(db.Trans.R90, ox2, iy2)))
    top.insert(db.CellInstArray(vert.cell_index(), db.Trans(ox1, iy1)))
    top.insert(db.CellInstArray(vert.cell_index(), db.Trans(ix2, iy1)))
    m = M1_INSET
    for (x1, y1, x2, y2) in ((ox1 + m, oy1 + m, ox2 - m, iy1 - m), (ox1 + m, iy2 + m, ox2 - m, oy2 - m),
                             (ox1 + m, oy1 + m, ix1 - m, oy2 - m), (ix2 + m, oy1 + m, ox2 - m, oy2 - m)):
        box(L.METAL1, x1, y1, x2, y2)
    yc_top = (iy2 + oy2) // 2
    _label(top, layout, L.METAL1_PIN, L.METAL1_TEXT, "VSS",
           db.Box((ix1 + ix2) // 2 - 1000, yc_top - (gw - 2 * m) // 2, (ix1 + ix2) // 2 + 1000,
                  yc_top + (gw - 2 * m) // 2))

    # dummy plates to the ring
    # the Metal1-Metal5 stacks sit in the corner columns' extensions, where the array has no Metal1 to Metal4, and
    # the two bottom wires pass under the Metal3 buses
    vstack = _pcell(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2,
                                           "vn_rows": 2})
    v_m1 = _bbox(vstack, layout, L.METAL1)
    yc_bot = (oy1 + iy1) // 2
    for j in (-1, C):
        cx = X(j) + w // 2
        for yc, ring_yc in ((y_max - EXT // 2, yc_top), (y_ext_bot + EXT // 2, yc_bot)):
            top.insert(db.CellInstArray(vstack.cell_index(), db.Trans(cx, yc)))
            box(L.METAL1, cx + v_m1.left, yc, cx + v_m1.right, ring_yc)

    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(top.bbox())     # every shape, the pSD margin included
    return top


def write_caparray_gds(design: StageDesign, out: str) -> None:
    write_gds(draw_caparray, design, out)
