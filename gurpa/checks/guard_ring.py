"""Guard-ring check of the MIM capacitor array (cfcs_caparray).

  python -m gurpa.checks.guard_ring GDS [--cell NAME]

Protected box: bounding box of all MIM shapes.
p+ substrate diffusion: (Activ AND pSD) NOT NWell, merged.

| Rule | Pass condition |
|------|----------------|
| ring | a merged p+ polygon whose outer contour contains the box and which does not overlap the box |
| Cont | at least one Cont inside the ring on each side (left, right, top, bottom of the box) |
| Metal1 | Metal1 AND ring, merged, forms a closed ring by the same test |
| VSS  | the ring's net (Cont, Metal1 and all vias above) carries the label VSS and no other label |
| labels | no label fault of gurpa.checks._gds.Nets (label on no shape, one text on unconnected nets, a short) |

Exit code: 0 PASS, 1 FAIL, 2 bad arguments.
"""

import sys

import klayout.db as db

from gurpa import layers as L
from gurpa.checks._gds import Nets, ReadError, Result, and_list, encloses, inner_point, load, region

NAME = "guard_ring"
SIDES = ("left", "right", "top", "bottom")


def _fail(*msgs):
    return Result(False, [f"{NAME}: FAIL: {m}" for m in msgs])


def _side_boxes(box, hull):
    """Strips of the ring's hull box left, right, above and below the protected box."""
    return {
        "left": db.Box(hull.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, hull.right, box.top),
        "top": db.Box(box.left, box.top, box.right, hull.top),
        "bottom": db.Box(box.left, hull.bottom, box.right, box.bottom),
    }


def check(path, cell=None):
    """Check the guard ring around the MIM array of cell in the GDS file at path."""
    try:
        ly, top = load(path, cell)
    except ReadError as e:
        return _fail(f"cannot read GDS {path}: {e}")
    um = ly.dbu

    mim = region(ly, top, L.MIM)
    if mim.is_empty():
        return _fail(f"no capacitor array (MIM) in {top.name}")
    box = mim.bbox()

    ptap = ((region(ly, top, L.ACTIV) & region(ly, top, L.PSD))
            - region(ly, top, L.NWELL)).merged()
    rings = [p for p in ptap.each() if encloses(p, box)]
    if not rings:
        return _fail("no closed p+ substrate ring encloses the array")
    # innermost ring: smallest area inside its outer contour
    ring = min(rings, key=lambda p: db.Polygon(list(p.each_point_hull())).area())
    ring_r = db.Region(ring)
    hull = ring.bbox()
    sides = _side_boxes(box, hull)

    fails = []
    widths = []
    for s in SIDES:
        part = (ring_r & db.Region(sides[s])).bbox()
        widths.append(part.width() if s in ("left", "right") else part.height())

    conts = region(ly, top, L.CONT).inside(ring_r)
    n_cont = conts.count()
    centres = [p.bbox().center() for p in conts.each()]
    for s in SIDES:
        if not any(sides[s].contains(c) for c in centres):
            fails.append(f"guard ring has no contacts on its {s} side")

    m1 = (region(ly, top, L.METAL1) & ring_r).merged()
    if not any(encloses(p, box) for p in m1.each()):
        fails.append("guard ring has no closed Metal1")

    nets = Nets(ly, top)
    fails += nets.problems
    net = nets.net("pTap", inner_point(ring))
    texts = net.split(",") if net else []
    if "VSS" not in texts:
        fails.append(f"guard ring is not tied to VSS (its net is {net})")
    elif len(texts) > 1:
        others = [t for t in texts if t != "VSS"]
        fails.append(f"guard ring carries {and_list(['VSS'] + others)} and must carry VSS alone")

    if fails:
        return _fail(*fails)
    w_lo, w_hi = min(widths) * um, max(widths) * um
    width = f"{w_lo:.3f} um" if w_hi == w_lo else f"{w_lo:.3f} to {w_hi:.3f} um"
    b = box.to_dtype(um)
    return Result(True, [
        f"{NAME}: PASS: {top.name}: closed p+ ring, width {width}, {n_cont} contacts, "
        f"Metal1 closed, tied to VSS, encloses MIM box "
        f"({b.left:.3f}, {b.bottom:.3f}) to ({b.right:.3f}, {b.top:.3f}) um"])


def main(argv=None):
    from gurpa.checks._gds import cli
    return cli(NAME, check, argv)


if __name__ == "__main__":
    sys.exit(main())
