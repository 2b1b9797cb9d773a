"""Common-centroid and dummy-ring check of the MIM capacitor array (cfcs_caparray).

  python -m gurpa.checks.common_centroid GDS [--cell NAME] [--tol-um 0.01]

A unit is one merged MIM polygon. Top net: net of the MIM. Bottom net: net of
the Metal5 under the MIM's centre. The table below is gurpa.circuits.caparray.NETS, the
design's net table, which the writers use too.

| Capacitor | Top net | Bottom net |
|-----------|---------|------------|
| C1P       | TOPP    | C1BP       |
| C2P       | TOPP    | C2BP       |
| C1N       | TOPN    | C1BN       |
| C2N       | TOPN    | C2BN       |
| dummy     | VSS     | VSS        |

Label faults of gurpa.checks._gds.Nets (a label on no shape, one text on
unconnected nets, a short) are FAIL lines.

Array centre: centre of the bounding box of all units. Each capacitor's centroid
(mean of its unit centres) lies within tol of the array centre; the distance is
computed in integer dbu and fractions.Fraction, so 0.010 um passes at tol 0.010 um.
C1P/C1N and C2P/C2N have equal unit counts.

Grid: unit centres cluster into columns by x and rows by y (tolerance: half the
smallest unit width, resp. height). Positions are (row, col), row 0 at the bottom,
col 0 at the left. Each position holds one unit; the outer ring holds dummies,
the inner positions active units. The first misplaced position is reported.

Exit code: 0 PASS, 1 FAIL, 2 bad arguments.
"""

import sys
from fractions import Fraction

import klayout.db as db

from gurpa import layers as L
from gurpa.checks._gds import Nets, ReadError, Result, load, region
from gurpa.circuits import caparray

NAME = "common_centroid"
# (top net, bottom net) -> capacitor
CAPS = {nets: ("dummy" if name == caparray.DUMMY else name) for name, nets in caparray.NETS.items()}
ORDER = caparray.CAPS
PAIRS = (("C1P", "C1N"), ("C2P", "C2N"))
MAX_UNIT_LINES = 10                                   # unit lines printed, the rest counted


def _fail(*msgs):
    return Result(False, [f"{NAME}: FAIL: {m}" for m in msgs])


def _clusters(values, tol):
    """Map each value to a cluster index; a cluster spans at most tol from its first value."""
    index, start, n = {}, None, -1
    for v in sorted(set(values)):
        if start is None or v - start > tol:
            start, n = v, n + 1
        index[v] = n
    return index, n + 1


def _grid(units):
    """(first grid problem or None, rows, cols). units: list of (x2, y2, w, h, kind)."""
    xi, ncol = _clusters([u[0] for u in units], min(u[2] for u in units))  # x2: tol = w/2 in 1x
    yi, nrow = _clusters([u[1] for u in units], min(u[3] for u in units))
    occ = {}
    for u in units:
        occ.setdefault((yi[u[1]], xi[u[0]]), []).append(u[4])
    for r in range(nrow):
        for c in range(ncol):
            held = occ.get((r, c), [])
            edge = r in (0, nrow - 1) or c in (0, ncol - 1)
            if not held:
                return f"grid position ({r}, {c}) is empty", nrow, ncol
            if len(held) > 1:
                return f"grid position ({r}, {c}) holds {len(held)} units: {', '.join(held)}", nrow, ncol
            if edge and held[0] != "dummy":
                return f"grid position ({r}, {c}) on the dummy ring holds {held[0]}", nrow, ncol
            if not edge and held[0] == "dummy":
                return f"inner grid position ({r}, {c}) holds a dummy", nrow, ncol
    return None, nrow, ncol


def check(path, cell=None, tol_um=0.01):
    """Check centroids and the dummy ring of the MIM array of cell in the GDS file at path."""
    try:
        ly, top = load(path, cell)
    except ReadError as e:
        return _fail(f"cannot read GDS {path}: {e}")
    dbu = Fraction(str(ly.dbu))
    tol = Fraction(str(tol_um))
    um = lambda v2: float(Fraction(v2, 2) * dbu)     # 2x-dbu coordinate to um

    mim = region(ly, top, L.MIM)
    if mim.is_empty():
        return _fail(f"no capacitor array (MIM) in {top.name}")
    nets = Nets(ly, top)

    lines, ok = [], True

    def out(good, msg):
        nonlocal ok
        ok = ok and good
        lines.append(f"{NAME}: {'PASS' if good else 'FAIL'}: {msg}")

    for msg in nets.problems:
        out(False, msg)

    units, unknown = [], 0                            # (x2, y2, w, h, kind), 2x dbu centre
    for p in mim.each():
        b = p.bbox()
        x2, y2 = b.left + b.right, b.bottom + b.top
        at = f"unit at ({um(x2):.3f}, {um(y2):.3f}) um"
        if not p.is_box():
            out(False, f"{at} is not a rectangle")
        pt = db.Point(x2 // 2, y2 // 2)
        t, bot = nets.net("MIM", pt), nets.net("Metal5", pt)
        kind = CAPS.get((t, bot))
        if kind is None:
            unknown += 1
            if unknown <= MAX_UNIT_LINES:
                out(False, f"{at} has top net {t} and bottom net {bot}: no capacitor of the array")
            kind = f"unknown ({t}/{bot})"
        units.append((x2, y2, b.width(), b.height(), kind))
    if unknown > MAX_UNIT_LINES:
        out(False, f"{unknown - MAX_UNIT_LINES} more units with nets of no capacitor of the array")

    box = mim.bbox()
    cx2, cy2 = box.left + box.right, box.bottom + box.top
    count = {k: sum(1 for u in units if u[4] == k) for k in ORDER}
    worst, worst_d2 = None, Fraction(-1)
    for k in ORDER:
        n = count[k]
        if n == 0:
            out(False, f"{k} has no units")
            continue
        # centroid - centre in dbu: (sum x2 - n cx2) / 2n
        dx = Fraction(sum(u[0] for u in units if u[4] == k) - n * cx2, 2 * n) * dbu
        dy = Fraction(sum(u[1] for u in units if u[4] == k) - n * cy2, 2 * n) * dbu
        d2 = dx * dx + dy * dy
        if d2 > worst_d2:
            worst, worst_d2 = k, d2
        good = d2 <= tol * tol
        out(good, f"{k}: {n} units, centroid offset {float(d2) ** 0.5:.4f} um "
                  f"{'<=' if good else '>'} {float(tol):.4f} um "
                  f"(dx {float(dx):+.4f} um, dy {float(dy):+.4f} um)")
    for a, b in PAIRS:
        if count[a] != count[b]:
            out(False, f"{a} has {count[a]} units, {b} has {count[b]}: counts differ")

    problem, nrow, ncol = _grid(units)
    if problem:
        out(False, problem)
    else:
        nd = sum(1 for u in units if u[4] == "dummy")
        out(True, f"{nrow} x {ncol} grid, {nd} dummies on the outer ring, "
                  f"{len(units) - nd} active units inside")

    if worst is not None:
        good = worst_d2 <= tol * tol
        out(good, f"{top.name}: worst centroid offset {worst} {float(worst_d2) ** 0.5:.4f} um "
                  f"{'<=' if good else '>'} {float(tol):.4f} um, array centre "
                  f"({um(cx2):.3f}, {um(cy2):.3f}) um")
    return Result(ok, lines)


def main(argv=None):
    from gurpa.checks._gds import cli

    def extra(ap):
        ap.add_argument("--tol-um", type=float, default=0.01,
                        help="centroid tolerance, um (default 0.01)")
    return cli(NAME, check, argv, extra)


if __name__ == "__main__":
    sys.exit(main())
