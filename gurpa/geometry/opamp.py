"""Drawing rules of cfcs_opamp (dbu, 1 nm) and the track router of its rows and the network's."""

from __future__ import annotations

from dataclasses import dataclass, field

from gurpa.circuits.opamp import SUPPLY

# rules and choices, names from the kit's DRC deck
V = 190            # Via1, Via2, Via3 size (V1.a, V2.a, V3.a)
VIA_SPACE = 290    # between the vias of an array (V1.b1 to V4.b1, more than three neighbours)
STUB = 260         # Metal2 stub width (M2.a 0.20, V1 and V2 enclosed)
STUB_MIN = 560     # shortest Metal2 stub (M2.d 0.144 um2 at STUB wide)
PAD = 290          # Metal1 pad under a Via1 (V1.c1 0.05 on all sides)
BAR_LO = 100       # GatPoly bar from the finger top, y = wf + 100 .. wf + 560 (Gat to Activ 0.07, Cnt.e)
BAR_HI = 560
CNT = 160          # Cont size (Cnt.a), pitch 360 (Cnt.b 0.18)
CNT_PITCH = 360
M1BAR_LO = 230     # Metal1 bar over the Cont row, wf + 230 .. wf + 490 (M1.b to the strips 0.23)
M1BAR_HI = 490
GATE_DX = 560      # gate via centre past the last strip centre (M2.b 0.21 between the stubs)
PIECE_GAP = 700    # between the extents of neighbouring devices in a row
TAPW = 1000        # tap strip width (ntap1 1 um for NBL.a)
TAP_EXT = 1200     # tap strip beyond the row's devices
TAP_STUB = 500     # tap stub centre from the tap strip's end
TGO_GAP = 300      # ThickGateOx to Activ outside it (TGO.b 0.27)
TGO_PCELL = 620    # the MOS PCells' ThickGateOx beyond their Activ (pmosHV 0.62 um, nmosHV 0.52 um)
TGO_SIDE = 700     # row ThickGateOx beyond the row's device extents
TGO_TOP = 300      # row ThickGateOx above the GatPoly bars
NW_IN = 700        # NWell beyond everything of a PMOS row (NW.c1 0.62, NW.e 0.24)
RING_W = 1000      # input-pair guard ring width
TRACK_W = 300      # Metal3 track and Metal4 spine width, SUPPLY_W for supplies
SUPPLY_W = 1000
TRACK_SPACE = 300  # Metal3 between tracks, Metal4 between spines
TRACK_END = 200    # track past its last via centre
CH_MARGIN = 600    # passive row top to the first track of its channel
ROW_GAP = 0        # transistor row top to the row above (the row heights hold TGO.b and NW.f)
ROW_GAP_NP = 200   # NMOS row top to a PMOS row above, NWell to NMOS Activ (NW.d1 0.62 um)
ROW_GAP_RING = 300  # guard ring row top to the row above, ring pSD to tap pSD (pSD.b 0.31 um)
SPINE_STEP = 100   # search step of a spine's x
ROW_GAP_R = 1500   # between passive elements
RES_GAP = 500      # between the PCells of a segmented resistor (Sal.b 0.42 um, EXTB.b and pSD.b 0.31 um)
TRACK_MIN = 1000   # shortest Metal3 track (M3.d 0.144 um2)
STACK_TM1 = 1640   # via_stack's TopMetal1 pad (TM1.a 1.64 um)
RES_SEG = 12000    # longest straight resistor segment
GRID = 5           # drawing grid (3.1 offgrid)


@dataclass
class Row:
    """One row of the cell; the router reads its stubs and obstacles."""

    name: str
    kind: str
    pieces: list
    y: int = 0
    height: int = 0
    stubs: list = field(default_factory=list)   # (net, x global, y local)
    taps: list = field(default_factory=list)    # (x global, y local) of the Via1 on a tap strip or the ring
    params: dict = field(default_factory=dict)
    obstacles: list = field(default_factory=list)   # Metal4 keep-out x ranges (global)


def track_width(net: str) -> int:
    return SUPPLY_W if net in SUPPLY else TRACK_W


def _span(net: str, xs: list) -> tuple:
    """(net, x1, x2) of a track: TRACK_END past its outer vias, TRACK_MIN at least, centred on them."""
    x1, x2 = min(xs) - TRACK_END, max(xs) + TRACK_END
    if x2 - x1 < TRACK_MIN:
        c = 10 * round((x1 + x2) / 20)          # round() keeps a mirror pair's tracks mirrored
        x1, x2 = c - TRACK_MIN // 2, c + TRACK_MIN // 2
    return (net, x1, x2)


def route(rows: list[Row], nm: dict, widths: dict | None = None) -> tuple[dict, list]:
    """Spine x of each net in more than one channel, and the tracks of each channel.

    A stub whose y is None has no Metal2 of its own: it only draws its net's track out to it. widths gives nets
    that are wider than track_width's.
    Returns (spines {net: (x, c_lo, c_hi)}, channels [[(level, net, x1, x2)], ...])."""
    widths = widths or {}

    def width(net: str) -> int:
        return widths.get(net, track_width(net))

    chans: dict[str, list] = {}
    xs: dict[str, list] = {}
    for c, row in enumerate(rows):
        for n, x, _ in row.stubs:
            if c not in chans.setdefault(n, []):
                chans[n].append(c)
            xs.setdefault(n, []).append(x)
    multi = sorted((n for n in chans if len(chans[n]) > 1),
                   key=lambda n: (n not in SUPPLY, -len(chans[n]), n))
    spines: dict[str, tuple] = {}

    def free(x, w, lo, hi):
        for m, (sx, slo, shi) in spines.items():
            if slo <= hi and lo <= shi and abs(sx - x) < (w + width(m)) // 2 + TRACK_SPACE:
                return False
        for r in range(lo + 1, hi + 1):
            for a, b in rows[r].obstacles:
                if a - w // 2 - TRACK_SPACE < x < b + w // 2 + TRACK_SPACE:
                    return False
        return True

    for n in multi:
        if n in spines:
            continue
        twin = nm.get(n, n)
        lo, hi = min(chans[n]), max(chans[n])
        v = sorted(xs[n])
        pref = 10 * (v[len(v) // 2] // 10)
        w = width(n)
        for k in range(0, 4000):
            for x in ((pref + k * SPINE_STEP, pref - k * SPINE_STEP) if k else (pref,)):
                if twin != n and twin in chans:
                    tlo, thi = min(chans[twin]), max(chans[twin])
                    if abs(2 * x) < w + TRACK_SPACE or not (free(x, w, lo, hi) and free(-x, w, tlo, thi)):
                        continue
                    spines[n] = (x, lo, hi)
                    if len(chans[twin]) > 1:
                        spines[twin] = (-x, tlo, thi)
                    break
                if free(x, w, lo, hi):
                    spines[n] = (x, lo, hi)
                    break
            if n in spines:
                break
        else:
            raise RuntimeError(f"no room for the spine of {n}")

    channels = []
    for c, row in enumerate(rows):
        spans: dict[str, list] = {}
        for n, x, y in row.stubs:
            if y is not None:
                spans.setdefault(n, []).append(x)
        for n, (sx, lo, hi) in spines.items():
            if lo <= c <= hi and n in spans:
                spans[n].append(sx)
        for n in sorted(spans):                  # mirror pairs get mirrored tracks
            t = nm.get(n, n)
            if t != n and t in spans and n < t:
                both = spans[n] + [-x for x in spans[t]]
                spans[n], spans[t] = both, [-x for x in both]
        for n, x, y in row.stubs:                # a track out to a stub without Metal2 is not mirrored
            if y is None:
                spans.setdefault(n, []).append(x)
                if n in spines and spines[n][1] <= c <= spines[n][2] and spines[n][0] not in spans[n]:
                    spans[n].append(spines[n][0])
        items, seen = [], set()
        for n in sorted(spans, key=lambda n: (n not in SUPPLY, n)):
            if n in seen:
                continue
            seen.add(n)
            iv = [_span(n, spans[n])]
            t = nm.get(n, n)
            if t != n and t in spans and t not in seen:
                it = _span(t, spans[t])
                if it[1] > iv[0][2] + TRACK_SPACE or iv[0][1] > it[2] + TRACK_SPACE:
                    iv.append(it)
                    seen.add(t)
            items.append(iv)
        items.sort(key=lambda iv: (iv[0][0] not in SUPPLY, -max(b - a for _, a, b in iv), iv[0][0]))
        levels: list[list] = []
        placed = []
        for iv in items:
            for k, lev in enumerate(levels):
                if all(a > b2 + TRACK_SPACE or a2 > b + TRACK_SPACE for _, a, b in iv for _, a2, b2 in lev):
                    lev += iv
                    placed += [(k, *i) for i in iv]
                    break
            else:
                levels.append(list(iv))
                placed += [(len(levels) - 1, *i) for i in iv]
        channels.append(placed)
    return spines, channels

