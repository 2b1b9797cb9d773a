"""Synthetic capacitor-array layouts for the layout-check tests.

One unit: MIM 7 x 7 um, Vmim 5 x 5 um on it, TopMetal1 patch 7 x 7 um over it,
Metal5 bottom plate 8.2 x 8.2 um under it; drawn once in cell cmim_unit and placed
as instances at a pitch of 10.1 um (x) by 8.8 um (y). Rows count from the bottom,
columns from the left; row 0, the last row, column 0 and the last column are dummies.

Nets: a TopMetal1 strap joins each run of units in a column that share a top net,
with one label on 126/25; each Metal5 plate carries its bottom-net label on 67/25.

Guard ring: Activ + pSD ring 0.78 um wide, 1 um outside the Metal5 plates, Cont
0.16 um squares at 0.34 um pitch on each side, Metal1 over the ring labelled on 8/25.
"""

import random

import klayout.db as db

from gurpa import layers as L

PX, PY = 10100, 8800                  # pitch, dbu (1 nm)
MIM_W, M5_W, VMIM_W, STRAP_W = 7000, 8200, 5000, 3000
X0, Y0 = 20000, 20000                 # centre of position (0, 0)
RING_SPACE, RING_W = 1000, 780
CONT_W, CONT_PITCH = 160, 340

NETS = {
    "C1P": ("TOPP", "C1BP"), "C2P": ("TOPP", "C2BP"),
    "C1N": ("TOPN", "C1BN"), "C2N": ("TOPN", "C2BN"),
    "D": ("VSS", "VSS"),
}


def assignment(rows=4, cols=8):
    """Capacitor at each (row, col) of the full grid, dummy ring included.

    Active column sides repeat P N N P; column c alternates C1/C2 of its side,
    starting with C1 on even c; column cols-1-c holds column c reversed.
    """
    sides = "PNNP"
    grid = {}
    for r in range(rows + 2):
        for c in range(cols + 2):
            grid[r, c] = "D"
    for c in range(cols // 2):
        side = sides[c % 4]
        seq = [f"C{1 + (i + c) % 2}{side}" for i in range(rows)]
        for i in range(rows):
            grid[i + 1, c + 1] = seq[i]
            grid[i + 1, cols - c] = seq[rows - 1 - i]
    return grid


def _um(v):
    return int(round(v * 1000))


def _box(cx, cy, w):
    return db.Box(cx - w // 2, cy - w // 2, cx + w // 2, cy + w // 2)


def array(path, rows=4, cols=8, ring="closed", move=None, swap=None, drop=(),
          name="cfcs_caparray", second_top=False):
    """Write a capacitor array to path and return path as str.

    ring: "closed", "gap", "none", "no_vss" (ring labelled SUB),
          "no_contacts_top" (no Cont on the top side).
    move: {(row, col): (dx_um, dy_um)}; swap: ((r1, c1), (r2, c2)) exchanges the
    capacitors of two positions; drop: positions left empty.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in vars(L).items() if isinstance(v, tuple)}
    top = ly.create_cell(name)

    unit = ly.create_cell("cmim_unit")
    unit.shapes(li["MIM"]).insert(_box(0, 0, MIM_W))
    unit.shapes(li["VMIM"]).insert(_box(0, 0, VMIM_W))
    unit.shapes(li["TOPMETAL1"]).insert(_box(0, 0, MIM_W))
    unit.shapes(li["METAL5"]).insert(_box(0, 0, M5_W))

    grid = assignment(rows, cols)
    if swap:
        a, b = swap
        grid[a], grid[b] = grid[b], grid[a]
    move = move or {}
    drop = set(drop)
    nrow, ncol = rows + 2, cols + 2

    def centre(r, c):
        dx, dy = move.get((r, c), (0, 0))
        return X0 + c * PX + _um(dx), Y0 + r * PY + _um(dy)

    for (r, c), cap in grid.items():
        if (r, c) in drop:
            continue
        x, y = centre(r, c)
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
        top.shapes(li["METAL5_TEXT"]).insert(db.Text(NETS[cap][1], db.Trans(x, y)))

    # TopMetal1 straps: one per run of equal top nets in a column, one label per run
    for c in range(ncol):
        r = 0
        while r < nrow:
            net = NETS[grid[r, c]][0]
            end = r
            while end + 1 < nrow and NETS[grid[end + 1, c]][0] == net:
                end += 1
            (xa, ya), (xb, yb) = centre(r, c), centre(end, c)
            xs = X0 + c * PX
            if end > r:
                top.shapes(li["TOPMETAL1"]).insert(
                    db.Box(xs - STRAP_W // 2, ya, xs + STRAP_W // 2, yb))
            top.shapes(li["TOPMETAL1_TEXT"]).insert(db.Text(net, db.Trans(xs, ya)))
            r = end + 1

    if ring != "none":
        _guard_ring(top, li, ncol, nrow, ring)
    if second_top:
        ly.create_cell("other_top").shapes(li["METAL1"]).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(path))
    return str(path)


def _guard_ring(top, li, ncol, nrow, ring):
    inner = db.Box(X0 - M5_W // 2, Y0 - M5_W // 2,
                   X0 + (ncol - 1) * PX + M5_W // 2,
                   Y0 + (nrow - 1) * PY + M5_W // 2).enlarged(RING_SPACE, RING_SPACE)
    outer = inner.enlarged(RING_W, RING_W)
    shape = db.Region(outer) - db.Region(inner)
    gap = db.Region()
    if ring == "gap":
        ym = (inner.bottom + inner.top) // 2
        gap = db.Region(db.Box(inner.right - 10, ym - 500, outer.right + 10, ym + 500))
    shape -= gap
    for k in ("ACTIV", "PSD", "METAL1"):
        top.shapes(li[k]).insert(shape)

    off = (RING_W - CONT_W) // 2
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
    top.shapes(li["CONT"]).insert(conts.not_interacting(gap))

    label = "SUB" if ring == "no_vss" else "VSS"
    top.shapes(li["METAL1_TEXT"]).insert(
        db.Text(label, db.Trans((outer.left + outer.right) // 2, outer.bottom + RING_W // 2)))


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
    _guard_ring(ly.create_cell(name), li, 10, 6, "closed")
    ly.write(str(path))
    return str(path)
