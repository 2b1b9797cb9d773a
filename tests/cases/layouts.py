"""Synthetic capacitor-array layouts for the layout-check tests.

Pattern and nets from the product: the net table is gurpa.circuits.caparray.NETS and the
capacitor of each position is gurpa.circuits.caparray.placement(CapArray(...)) with
C1 = C2 = rows x cols / 4 units per side. The fixture numbers positions
(row + 1, col + 1) of the product's (row, col), as the common-centroid check numbers
its grid: row 0, row rows + 1, column 0 and column cols + 1 hold the dummy ring.

One unit: MIM 7 x 7 um, Vmim 5 x 5 um on it, TopMetal1 patch 7 x 7 um over it,
Metal5 bottom plate 8.2 x 8.2 um under it; drawn once in cell cmim_unit and placed
at a pitch of 10.1 um (x) by 8.8 um (y), centre of (0, 0) at (20, 20) um.

Each net carries one label; every piece of it connects to that label:

- C1BP C2BP C1BN C2BN: Via4 from the plate to a 1 um Metal4 wire of the net under
  the column, Via3 to a 1 um Metal3 bus under the bottom dummy row; label 30/25 on the bus.
- TOPP TOPN: Vmim, a 3 um TopMetal1 strap over each run of one net in a column,
  TopVia2 at the run's end to a 2 um TopMetal2 bus 0.5 um above (TOPP) or below
  (TOPN) the array; label 134/25 on the bus.
- VSS (dummies, both plates): 3 um Metal5 and TopMetal1 bridges with a TopVia1
  between adjacent dummies, a Metal5 tab from the left dummy of row (rows + 2) // 2
  to a Via4-Via1 stack on the guard ring; label 8/25 on the ring's Metal1.

The generator (gurpa/layout/caparray_gds.py) joins the dummies through a TopMetal1
ring and via stacks instead of bridges; the checks see the same nets.

Guard ring: Activ + pSD ring 0.78 um wide, 1 um outside the Metal5 plates (x) and
the TopMetal2 buses (y), Cont 0.16 um squares at 0.34 um pitch on each side,
Metal1 over the ring.

Other rings are added to a layout drawn without one (redraw): the ring with its
Cont thinned on one side (thin_contacts), or two nested rings joined on VSS
(nested_rings).
"""

import random

import klayout.db as db

from gurpa import layers as L
from gurpa.design import CapArray
from gurpa.circuits.caparray import CAPS, DUMMY, NETS, placement

PX, PY = 10100, 8800                  # pitch, dbu (1 nm)
MIM_W, M5_W, VMIM_W, STRAP_W = 7000, 8200, 5000, 3000
X0, Y0 = 20000, 20000                 # centre of position (0, 0)
RING_SPACE, RING_W = 1000, 780
CONT_W, CONT_PITCH = 160, 340
WIRE, WIRE_SPACE = 1000, 300          # Metal4 wires and Metal3 buses 1 um wide; wires 0.3 um apart
BUS3 = 1500                           # Metal3 bus pitch
BUS2_W, BUS2_SPACE = 2000, 500        # TopMetal2 buses
VIA, TV1, TV2 = 200, 420, 900         # Via1-Via4, TopVia1, TopVia2 squares
NOTCH = 1000                          # corner cut from a notched MIM
TOP_NETS = (NETS["C1P"][0], NETS["C1N"][0])          # (TOPP, TOPN): bus above, bus below
BOTTOM_NETS = [NETS[k][1] for k in CAPS]             # C1BP C2BP C1BN C2BN, bottom to top under row 0


def grid(rows=4, cols=8):
    """Capacitor at each fixture position: the product's placement shifted by (+1, +1)."""
    n = rows * cols // 4
    c = CapArray(MIM_W * 1e-9, MIM_W * 1e-9, n, n, rows, cols, 1, RING_W * 1e-9, RING_SPACE * 1e-9)
    return {(r + 1, j + 1): cap for (r, j), cap in placement(c).items()}


def _um(v):
    return int(round(v * 1000))


def _box(cx, cy, w, h=None):
    h = w if h is None else h
    return db.Box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


def _ring_inner(nrow, ncol):
    """Inner edge of the guard ring: RING_SPACE outside the plates (x) and the TopMetal2 buses (y)."""
    bus = M5_W // 2 + BUS2_SPACE + BUS2_W
    return db.Box(X0 - M5_W // 2, Y0 - bus, X0 + (ncol - 1) * PX + M5_W // 2,
                  Y0 + (nrow - 1) * PY + bus).enlarged(RING_SPACE, RING_SPACE)


def array(path, rows=4, cols=8, ring="closed", move=None, swap=None, drop=(), notch=(), loose=None,
          short=False, labels=(), name="cfcs_caparray", second_top=False):
    """Write a capacitor array to path and return path as str.

    ring: "closed", "gap" (Activ, pSD, Cont and Metal1 cut on the right side),
          "m1_gap" (only the Metal1 cut there), "none", "no_vss" (ring labelled SUB),
          "vss_topp" (ring labelled VSS and TOPP), "no_contacts_top" (no Cont on the top side).
    move: {(row, col): (dx_um, dy_um)} moves the unit, its wiring stays;
    swap: ((r1, c1), (r2, c2)) exchanges the capacitors of two positions, wiring follows;
    drop: positions left empty; notch: positions whose MIM has a 1 x 1 um corner cut;
    loose: {(row, col): text or None} units without their Via4, the plate labelled text on 67/25;
    short: a Metal3 box joins the C1BP and C2BP buses;
    labels: extra labels (layer key of gurpa.layers, text, x_um, y_um).
    """
    ly = db.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in vars(L).items() if isinstance(v, tuple)}
    top = ly.create_cell(name)
    put = lambda k, shape: top.shapes(li[k]).insert(shape)  # noqa: E731
    text = lambda k, s, x, y: put(k, db.Text(s, db.Trans(x, y)))  # noqa: E731

    def unit_cell(cell_name, cut):
        cell = ly.create_cell(cell_name)
        mim = db.Region(_box(0, 0, MIM_W))
        if cut:
            mim -= db.Region(db.Box(MIM_W // 2 - NOTCH, MIM_W // 2 - NOTCH, MIM_W // 2, MIM_W // 2))
        cell.shapes(li["MIM"]).insert(mim)
        cell.shapes(li["VMIM"]).insert(_box(0, 0, VMIM_W))
        cell.shapes(li["TOPMETAL1"]).insert(_box(0, 0, MIM_W))
        cell.shapes(li["METAL5"]).insert(_box(0, 0, M5_W))
        return cell

    unit = unit_cell("cmim_unit", False)
    notched = unit_cell("cmim_notch", True) if notch else None

    g = grid(rows, cols)
    if swap:
        a, b = swap
        g[a], g[b] = g[b], g[a]
    move, loose, drop = move or {}, loose or {}, set(drop)
    nrow, ncol = rows + 2, cols + 2
    X = lambda c: X0 + c * PX  # noqa: E731
    Y = lambda r: Y0 + r * PY  # noqa: E731

    for (r, c), cap in g.items():
        if (r, c) in drop:
            continue
        dx, dy = move.get((r, c), (0, 0))
        x, y = X(c) + _um(dx), Y(r) + _um(dy)
        cell = notched if (r, c) in notch else unit
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        if loose.get((r, c)):
            text("METAL5_TEXT", loose[(r, c)], x, y)

    # bottom plates: Metal3 buses under row 0, one Metal4 wire per net and column, Via3 and Via4
    bus3 = {net: Y(0) + (k * 2 - 3) * BUS3 // 2 for k, net in enumerate(BOTTOM_NETS)}
    xl, xr = X(1) - M5_W // 2, X(cols) + M5_W // 2
    for net, y in bus3.items():
        put("METAL3", db.Box(xl, y - WIRE // 2, xr, y + WIRE // 2))
        text("METAL3_TEXT", net, xl + WIRE // 2, y)
    if short:
        put("METAL3", db.Box(xl, bus3["C1BP"], xl + WIRE, bus3["C2BP"]))
    for c in range(ncol):
        nets = [n for n in BOTTOM_NETS if any(g[r, c] != DUMMY and NETS[g[r, c]][1] == n for r in range(nrow))]
        for i, net in enumerate(nets):
            xw = X(c) + (2 * i - len(nets) + 1) * (WIRE + WIRE_SPACE) // 2
            rs = [r for r in range(nrow) if g[r, c] != DUMMY and NETS[g[r, c]][1] == net]
            put("METAL4", db.Box(xw - WIRE // 2, bus3[net] - WIRE // 2, xw + WIRE // 2, Y(max(rs)) + WIRE))
            put("VIA3", _box(xw, bus3[net], VIA))
            for r in rs:
                if (r, c) not in drop and (r, c) not in loose:
                    put("VIA4", _box(xw, Y(r), VIA))

    # top plates: TopMetal1 strap over each run of one top net in a column, TopVia2 at its end to the bus
    bus2 = {TOP_NETS[0]: Y(nrow - 1) + M5_W // 2 + BUS2_SPACE + BUS2_W // 2,
            TOP_NETS[1]: Y(0) - M5_W // 2 - BUS2_SPACE - BUS2_W // 2}
    for net, y in bus2.items():
        put("TOPMETAL2", db.Box(xl, y - BUS2_W // 2, xr, y + BUS2_W // 2))
        text("TOPMETAL2_TEXT", net, xl + BUS2_W // 2, y)
    for c in range(ncol):
        r = 0
        while r < nrow:
            net, end = NETS[g[r, c]][0], r
            while end + 1 < nrow and NETS[g[end + 1, c]][0] == net:
                end += 1
            if net in TOP_NETS:
                if end > r:
                    put("TOPMETAL1", db.Box(X(c) - STRAP_W // 2, Y(r), X(c) + STRAP_W // 2, Y(end)))
                yv = Y(end) if net == TOP_NETS[0] else Y(r)
                put("TOPVIA2", _box(X(c), yv, TV2))
                put("TOPMETAL2", db.Box(X(c) - BUS2_W // 2, min(yv, bus2[net]), X(c) + BUS2_W // 2,
                                        max(yv, bus2[net])))
            r = end + 1

    # dummies: Metal5 and TopMetal1 bridges with a TopVia1 between adjacent dummies, a stack to the ring
    dummy = lambda r, c: g.get((r, c)) == DUMMY and (r, c) not in drop  # noqa: E731
    for (r, c) in g:
        for r2, c2 in ((r, c + 1), (r + 1, c)):
            if dummy(r, c) and dummy(r2, c2):
                xm, ym = (X(c) + X(c2)) // 2, (Y(r) + Y(r2)) // 2
                gx, gy = (PX - M5_W + 200, STRAP_W) if c2 > c else (STRAP_W, PY - M5_W + 200)
                put("METAL5", _box(xm, ym, gx, gy))
                gx, gy = (PX - MIM_W + 200, STRAP_W) if c2 > c else (STRAP_W, PY - MIM_W + 200)
                put("TOPMETAL1", _box(xm, ym, gx, gy))
                put("TOPVIA1", _box(xm, ym, TV1))
    inner = _ring_inner(nrow, ncol)
    xs, ys = inner.left - RING_W // 2, Y(nrow // 2)
    put("METAL5", db.Box(xs - 300, ys - WIRE // 2, X(0), ys + WIRE // 2))
    for k in ("VIA1", "VIA2", "VIA3", "VIA4"):
        put(k, _box(xs, ys, VIA))
    for k in ("METAL2", "METAL3", "METAL4"):
        put(k, _box(xs, ys, 600))

    if ring != "none":
        guard_ring(top, li, inner, ring)
    for k, s, x, y in labels:
        text(k, s, _um(x), _um(y))
    if second_top:
        ly.create_cell("other_top").shapes(li["METAL1"]).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(path))
    return str(path)


def guard_ring(top, li, inner, ring, width=RING_W):
    """A p+ ring (Activ, pSD, Metal1, Cont) width wide round inner, labelled VSS, in the fault named by ring:
    "closed", "gap", "m1_gap", "no_contacts_top", "no_vss" (labelled SUB), "vss_topp" (labelled VSS and TOPP)."""
    outer = inner.enlarged(width, width)
    shape = db.Region(outer) - db.Region(inner)
    ym = (inner.bottom + inner.top) // 2
    gap = db.Region(db.Box(inner.right - 10, ym - 500, outer.right + 10, ym + 500))
    for k in ("ACTIV", "PSD", "METAL1"):
        cut = ring == "gap" or (ring == "m1_gap" and k == "METAL1")
        top.shapes(li[k]).insert(shape - gap if cut else shape)

    off = (width - CONT_W) // 2
    conts = db.Region()
    x = outer.left + off
    while x + CONT_W <= outer.right - off:           # bottom and top sides
        conts.insert(db.Box(x, outer.bottom + off, x + CONT_W, outer.bottom + off + CONT_W))
        if ring != "no_contacts_top":
            conts.insert(db.Box(x, inner.top + off, x + CONT_W, inner.top + off + CONT_W))
        x += CONT_PITCH
    y = inner.bottom + off
    while y + CONT_W <= inner.top - off:             # left and right sides
        conts.insert(db.Box(outer.left + off, y, outer.left + off + CONT_W, y + CONT_W))
        conts.insert(db.Box(inner.right + off, y, inner.right + off + CONT_W, y + CONT_W))
        y += CONT_PITCH
    top.shapes(li["CONT"]).insert(conts.not_interacting(gap) if ring == "gap" else conts)

    xm = (outer.left + outer.right) // 2
    label = {"no_vss": ["SUB"], "vss_topp": ["VSS", "TOPP"]}.get(ring, ["VSS"])
    for k, s in enumerate(label):
        top.shapes(li["METAL1_TEXT"]).insert(db.Text(s, db.Trans(xm + k * 2000, outer.bottom + width // 2)))


def redraw(path, draw):
    """Read the layout at path, let draw(top, li) add to its top cell, write it back and return path as str."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    li = {k: ly.layer(*v) for k, v in vars(L).items() if isinstance(v, tuple)}
    draw(top, li)
    ly.write(str(path))
    return str(path)


def thin_contacts(top, li, inner, side, keep):
    """Leave keep Cont of the ring round inner on one side (left, right, top, bottom), those nearest the middle
    of that side, and delete the rest there. The corner Cont of the top and bottom rows count to both sides."""
    beyond = {"left": lambda c: c.x < inner.left, "right": lambda c: c.x > inner.right,
              "bottom": lambda c: c.y < inner.bottom, "top": lambda c: c.y > inner.top}[side]
    shapes = top.shapes(li["CONT"])
    conts = list(db.Region(shapes).each())
    mid = inner.center()
    on_side = sorted((p for p in conts if beyond(p.bbox().center())), key=lambda p: p.bbox().center().distance(mid))
    dropped = on_side[keep:]
    shapes.clear()
    for p in conts:
        if p not in dropped:
            shapes.insert(p)


def nested_rings(top, li, inner, faulty, inner_first, width=RING_W, space=RING_SPACE):
    """Two rings of guard_ring round inner, the second space outside the first, with their Metal1 joined by a
    strap across the bottom left corner, so that both are on VSS. The ring named by faulty ("inner" or "outer")
    has its Metal1 cut (m1_gap); inner_first draws the inner ring first."""
    rings = [("inner", inner), ("outer", inner.enlarged(width + space, width + space))]
    for which, box in rings if inner_first else rings[::-1]:
        guard_ring(top, li, box, "m1_gap" if which == faulty else "closed", width)
    top.shapes(li["METAL1"]).insert(db.Box(inner.left - width, inner.bottom - 2 * width - space,
                                           inner.left, inner.bottom))


def array_contacts(path, side, keep=0):
    """The default array with keep Cont left on one side of its ring (thin_contacts)."""
    inner = _ring_inner(6, 10)

    def draw(top, li):
        guard_ring(top, li, inner, "closed")
        thin_contacts(top, li, inner, side, keep)
    return redraw(array(path, ring="none"), draw)


def array_nested(path, faulty, inner_first):
    """The default array inside two rings (nested_rings); the inner one is the ring of array()."""
    return redraw(array(path, ring="none"),
                  lambda top, li: nested_rings(top, li, _ring_inner(6, 10), faulty, inner_first))


def garbled(path, size=4096, seed=1):
    """Write random bytes to path."""
    with open(path, "wb") as f:
        f.write(random.Random(seed).randbytes(size))
    return str(path)


def empty(path):
    """Write a GDS file that holds no cell."""
    ly = db.Layout()
    ly.write(str(path))
    return str(path)


def no_mim(path, name="cfcs_caparray"):
    """Write a cell with a guard ring and no MIM."""
    ly = db.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in vars(L).items() if isinstance(v, tuple)}
    guard_ring(ly.create_cell(name), li, _ring_inner(6, 10), "closed")
    ly.write(str(path))
    return str(path)
