"""Synthetic input pairs for the guard-ring check (gurpa.checks.guard_ring, --protect input-pair).

Cell cfcs_opamp, dbu 1 nm. Two transistors in the ring, Activ 2 x 4 um each, one GatPoly finger 0.4 um wide
across each: MIN1 at x 0..2 um (gate labelled VINP), MIN2 at x 3..5 um (gate labelled VINN). Each finger ends
in a GatPoly pad above its Activ with one Cont and a Metal1 pad; the label sits on the Metal1 pad (8/25).
Outside the ring: a third transistor (gate labelled OTHER) at x 10..12 um and a MIM plate at x 16..20 um, which
the input-pair box must leave out and which make --protect auto pick the pair over the MIM.

Guard ring: Activ + pSD ring 1 um wide, 1.5 um outside the pair's Activ, Cont 0.16 um at 0.34 um pitch in one
column along each side, Metal1 over the ring, label VSS on the Metal1 (8/25).

| ring | drawn |
|------|-------|
| closed | the ring |
| none | no ring |
| gap | Activ, pSD, Cont and Metal1 cut 1 um on the right side |
| m1_gap | only the Metal1 cut there |
| no_vss | the ring labelled SUB |

pair_contacts and pair_nested draw the same pair with the rings of layouts.thin_contacts and layouts.nested_rings.
"""

import klayout.db as db

from cases import layouts
from gurpa import layers as L

GATPOLY = L.GATPOLY
ACT_W, ACT_H, FINGER = 2000, 4000, 400
DEVICES = (("MIN1", 0, "VINP"), ("MIN2", 3000, "VINN"), ("MOTHER", 10000, "OTHER"))
RING_SPACE, RING_W = 1500, 1000
PAIR_BOX_UM = (0.0, 0.0, 5.0, 4.0)
RING_INNER = db.Box(-RING_SPACE, -RING_SPACE, 5000 + RING_SPACE, ACT_H + 900 + RING_SPACE)


def pair(path, ring="closed", labels=True, name="cfcs_opamp"):
    """Write the synthetic input pair to path and return path as str."""
    ly = db.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in vars(L).items() if isinstance(v, tuple)}
    li["GATPOLY"] = ly.layer(*GATPOLY)
    top = ly.create_cell(name)
    put = lambda k, shape: top.shapes(li[k]).insert(shape)  # noqa: E731

    for _, x0, net in DEVICES:
        put("ACTIV", db.Box(x0, 0, x0 + ACT_W, ACT_H))
        xc = x0 + ACT_W // 2
        put("GATPOLY", db.Box(xc - FINGER // 2, -300, xc + FINGER // 2, ACT_H + 800))
        put("GATPOLY", db.Box(xc - 300, ACT_H + 400, xc + 300, ACT_H + 900))
        put("CONT", db.Box(xc - 80, ACT_H + 570, xc + 80, ACT_H + 730))
        put("METAL1", db.Box(xc - 200, ACT_H + 450, xc + 200, ACT_H + 850))
        if labels:
            top.shapes(li["METAL1_TEXT"]).insert(db.Text(net, db.Trans(xc, ACT_H + 650)))
    put("MIM", db.Box(16000, 0, 20000, 4000))

    if ring != "none":
        layouts.guard_ring(top, li, RING_INNER, ring, RING_W)
    ly.write(str(path))
    return str(path)


def pair_contacts(path, side, keep=0):
    """The pair with keep Cont left on one side of its ring (layouts.thin_contacts)."""
    def draw(top, li):
        layouts.guard_ring(top, li, RING_INNER, "closed", RING_W)
        layouts.thin_contacts(top, li, RING_INNER, side, keep)
    return layouts.redraw(pair(path, ring="none"), draw)


def pair_nested(path, faulty, inner_first):
    """The pair inside two rings (layouts.nested_rings); the inner one is the ring of pair()."""
    return layouts.redraw(pair(path, ring="none"), lambda top, li: layouts.nested_rings(
        top, li, RING_INNER, faulty, inner_first, RING_W, RING_SPACE))
