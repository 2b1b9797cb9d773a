"""Layout generator (GDS writer) for cfcs_opamp (klayout.db with the kit's PCell library SG13_dev); the circuit and
its SPICE writer are gurpa/netlist/opamp_spice.py.

Run under `klayout -zz -r gurpa/layout/build.py` with KLAYOUT_PATH set to the kit's klayout folder. The devices
come from `opamp_circuit(design)`, element by element: a change of the design or of the circuit changes the
layout. A pure function of the design: the same design gives the same GDS (timestamps are not written).

Kit PCells: nmosHV, pmosHV (one per device or half device, w = fingers x finger width), rppd, rhigh, cmim,
ptap1, ntap1, via_stack. Everything else is drawn here as boxes.

Floorplan (rows bottom to top, mirror axis x = 0; table ROWS). The rows share the roles so that their widths come
close to that of the capacitor row; widths of the device extents for designs/stage1.toml, cell 63.45 um x 107.82 um:

| row | kind | elements | width (um) |
|---|---|---|---|
| caps | passive | cap_cmim of CAP_LARGE (15 um) a side or more: CC1, CC2 | 60.78 |
| passive | passive | r_z (rppd), r_s (rhigh), the smaller cap_cmim (CS1, CS2) | 58.56 |
| cmfb | NMOS | m_ref, m_bsink, m_c1tail, m_c1pair, m_bnc, m_invn, m_so | 55.52 |
| sink | NMOS | m_tail, m_sink, m_c2dio (gate VCF2) | 60.99 |
| pair | NMOS in a p+ guard ring | m_in: MIN1 MIN2 MIN2 MIN1, halves of nf/2 fingers (ABBA) | 30.54 |
| ncas | NMOS | m_ncas | 30.54 |
| load | PMOS | m_load, m_c1dio (gate VCF1), m_bp, m_c2tail, m_c2pair | 58.95 |
| pcas | PMOS | m_pcas, m_bpc, m_rx, m_invp, m_sx | 55.00 |
| cs | PMOS | m_cs | 54.10 |

Side 1 and side 2: two elements of one role are a mirror pair when their nets map onto each other, the map
seeded with the port pairs NAMEP-NAMEN (VINP-VINN, VOUTP-VOUTN, ...) and grown from the pairs found (MIN1-MIN2
gives A1-A2, MNC1-MNC2 gives X1-X2, and so on). In each row the side-1 element sits left of the axis and its
mirror image, drawn mirrored, right of it; elements that map onto themselves or have no partner sit in the
middle. A pair on one gate net with an even finger count is split into halves of nf/2 fingers and interleaved:
A B left of the axis, A B mirrored right of it (the mirror image with the sides exchanged); the input pair is
A B | B A (common centroid). Each transistor row ends in a dummy at each side (ng 1, gate, source and drain on
the row's rail; the LVS drops it as a shorted dummy).

One device (local frame, before the mirror): the PCell at the origin, fingers vertical; a GatPoly bar over the
finger tops with a Cont row and a Metal1 bar; source and drain strips (Metal1 of the PCell) get a Via1 pad at
their top; the gate gets a Via1 pad at the bar's right end, 0.56 um past the last strip. A resistor longer than
RES_SEG is drawn as an even number of straight PCells (b = 0) in series, joined by Metal1 bars at alternate
ends (res_segments: the LVS merges them and compares the summed l; their length is trimmed so that the
simulated sum, with two contact ends per segment, has the design's resistance). A cap_cmim's top plate rises on
TopMetal1 to a Metal2-TopMetal1 via stack above the plate, its bottom plate on a Metal5 tab to a Metal2-Metal5
stack.

Routing: each net of a row is one horizontal Metal3 track of that row's channel; every terminal reaches its track
on a vertical Metal2 stub (Via2 at the track). A transistor row's channel runs over the row itself, Metal3 over its
devices, from TRACK_SPACE / 2 above the row's bottom to TRACK_SPACE / 2 below the next row; the next row moves up
when the tracks need more height than the row. A passive row's channel lies above it (its via stacks hold Metal3
pads). A net in more than one channel has one vertical Metal4 spine (Via3 at each of its tracks), side-2 spines at
the mirror x of side-1 spines, and a mirror pair's tracks share a level where they do not overlap. Rows follow
each other at ROW_GAP, ROW_GAP_NP below a PMOS row and ROW_GAP_RING above the guard ring. Taps: a ptap1 (NMOS
rows) or ntap1 (PMOS rows, 1 um wide) strip under each row, joined to its rail by a stub at each end; one NWell
box covers each run of PMOS rows (steps in a merged NWell would generate nBuLay notches, NBL.b 1.5 um); the input
pair's ring (Activ, pSD, Cont, closed Metal1) joins VSS by a stub at each top corner. One ThickGateOx box covers
each transistor row. Ports are labelled on their lowest Metal3 track; a port on no element gets a Metal3 pad of
its own above the cell.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from gurpa import layers as L
from gurpa.design import StageDesign, resistor_ohm
from gurpa.layout import write_gds
from gurpa.netlist.opamp_spice import CELL, PORTS, Cap, Mos, Res, opamp_circuit

LIB = "SG13_dev"
GATPOLY = L.GATPOLY
TGO = (44, 0)

# Rows, bottom to top: (name, kind, roles). Kind N and P hold transistors; "ring" is an N row in a p+ guard ring.
ROWS = (
    ("caps", "R", ("cap_large",)),
    ("passive", "R", ("r_z", "r_s", "cap")),
    ("cmfb", "N", ("m_ref", "m_bsink", "m_c1tail", "m_c1pair", "m_bnc", "m_invn", "m_so")),
    ("sink", "N", ("m_tail", "m_sink", "m_c2dio")),
    ("pair", "ring", ("m_in",)),
    ("ncas", "N", ("m_ncas",)),
    ("load", "P", ("m_load", "m_c1dio", "m_bp", "m_c2tail", "m_c2pair")),
    ("pcas", "P", ("m_pcas", "m_bpc", "m_rx", "m_invp", "m_sx")),
    ("cs", "P", ("m_cs",)),
)
RAIL = {"N": "VSS", "ring": "VSS", "P": "VDD"}
SUPPLY = ("VSS", "VDD")
# the mirror map's seeds: ports NAMEP and NAMEN (VINP-VINN, VOUTP-VOUTN, ...)
SEED = tuple((p, p[:-1] + "N") for p in PORTS if p.endswith("P") and p[:-1] + "N" in PORTS)

# Rules and choices in dbu (1 nm); rule names from the kit's DRC deck.
V = 190            # Via1, Via2, Via3 size (V1.a, V2.a, V3.a)
STUB = 260         # Metal2 stub width (M2.a 0.20, V1 and V2 enclosed)
STUB_MIN = 560     # shortest Metal2 stub (M2.d 0.144 um2 at STUB wide)
PAD = 290          # Metal1 pad under a Via1 (V1.c1 0.05 on all sides)
BAR_LO = 100       # GatPoly bar from finger top: bar y = wf + 100 .. wf + 560 (Gat to Activ 0.07, Cnt.e)
BAR_HI = 560
CNT = 160          # Cont size (Cnt.a), pitch 360 (Cnt.b 0.18)
CNT_PITCH = 360
M1BAR_LO = 230     # Metal1 bar over the Cont row: wf + 230 .. wf + 490 (M1.b to the strips 0.23)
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
TRACK_W = 300      # Metal3 track and Metal4 spine width; supplies SUPPLY_W
SUPPLY_W = 1000
TRACK_SPACE = 300  # Metal3 between tracks, Metal4 between spines
TRACK_END = 200    # track past its last via centre
CH_MARGIN = 600    # channel above a passive row: from the row's top to the first track
ROW_GAP = 0        # transistor row top to the row above (the row heights hold TGO.b and NW.f)
ROW_GAP_NP = 200   # NMOS row top to a PMOS row above: its NWell, NW_IN below it, to the NMOS Activ (NW.d1 0.62 um)
ROW_GAP_RING = 300  # guard ring row top to the row above: the ring's pSD to the tap strip's pSD (pSD.b 0.31 um)
SPINE_STEP = 100   # search step of a spine's x
ROW_GAP_R = 1500   # between passive elements
RES_GAP = 500      # between the PCells of a segmented resistor (Sal.b 0.42 um; EXTB.b, pSD.b 0.31 um)
TRACK_MIN = 1000   # shortest Metal3 track (M3.d 0.144 um2)
STACK_TM1 = 1640   # via_stack's TopMetal1 pad (TM1.a 1.64 um)
CAP_LARGE = 15000  # a cap_cmim this wide and long or more sits in the row of large capacitors
RES_SEG = 12000    # longest straight resistor segment
GRID = 5           # drawing grid (3.1 offgrid)


def _um(dbu: int) -> str:
    return f"{dbu / 1000:g}u"


def _nm(v_m: float) -> int:
    return round(v_m * 1e9)


def _up10(v: int) -> int:
    return 10 * -(-v // 10)


def _snap(v: int) -> int:
    return GRID * (v // GRID)


# --- circuit analysis ---------------------------------------------------------------------------------------

def _role(e) -> str:
    """The element's role; a cap_cmim has none: "cap_large" from CAP_LARGE a side up, "cap" below."""
    if isinstance(e, Cap):
        return "cap_large" if min(_nm(e.w), _nm(e.l)) >= CAP_LARGE else "cap"
    return e.role


def _nets(e) -> tuple:
    if isinstance(e, Mos):
        return (e.d, e.g, e.s)
    if isinstance(e, Res):
        return (e.a, e.b)
    return (e.top, e.bot)


def mirror_map(circuit: list) -> tuple[dict, dict]:
    """(net map, element map) of side 1 onto side 2; a net or element not in a map is its own image."""
    nm: dict[str, str] = {}
    for a, b in SEED:
        nm[a], nm[b] = b, a
    em: dict[str, str] = {}
    changed = True
    while changed:
        changed = False
        for i, e in enumerate(circuit):
            if e.name in em:
                continue
            for f in circuit[i + 1:]:
                if f.name in em or _role(f) != _role(e) or type(f) is not type(e):
                    continue
                new, anchor, ok = {}, False, True
                for x, y in zip(_nets(e), _nets(f)):
                    if x in nm or y in nm:
                        if nm.get(x, x) != y:
                            ok = False
                            break
                        anchor |= x != y
                    elif x != y:
                        if new.get(x, y) != y or new.get(y, x) != x:
                            ok = False
                            break
                        new[x], new[y] = y, x
                if ok and anchor:
                    nm.update(new)
                    em[e.name], em[f.name] = f.name, e.name
                    changed = True
                    break
    return nm, em


# --- pieces: one PCell instance and what is drawn round it -----------------------------------------------------

@dataclass
class Piece:
    name: str            # element name, with .a/.b for halves, or DUMMY.L/.R
    kind: str            # "mos", "rppd", "rhigh", "cmim"
    nets: tuple          # mos: (d, g, s); resistor: (a, b); cap: (top, bot)
    params: dict         # PCell parameters and geometry inputs
    mirror: bool = False
    x0: int = 0          # left edge of the piece's extent, global
    width: int = 0
    stubs: list = field(default_factory=list)   # (net, x local, y local) before the mirror


@dataclass
class Row:
    name: str
    kind: str
    pieces: list
    y: int = 0
    height: int = 0
    stubs: list = field(default_factory=list)   # (net, x global, y local)
    taps: list = field(default_factory=list)    # (x global, y local) of the Via1 on a tap strip or the ring
    params: dict = field(default_factory=dict)
    obstacles: list = field(default_factory=list)   # Metal4 keep-out x ranges (global)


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
    # the contacts' centre is at w / 2, off the grid when w is an odd multiple of 5 nm
    xc = _snap(hi.center().x)
    pitch = _up10(bb.width() + RES_GAP)
    off = -bb.left
    jumpers = []
    for i in range(n - 1):                 # segment i to i + 1: bottom ends for even i, top ends for odd i
        pad = lo if i % 2 == 0 else hi
        jumpers.append(db.Box(off + i * pitch + pad.left, pad.bottom - bb.bottom,
                              off + (i + 1) * pitch + pad.right, pad.top - bb.bottom))
    if n == 1:
        # bottom contact (a): stub on the right, up past the body; top contact (b): stub on the left
        stubs = [(e.a, off + lo.right - PAD // 2 - 60, lo.center().y - bb.bottom),
                 (e.b, off + hi.left + PAD // 2 + 60, hi.center().y - bb.bottom)]
    else:
        stubs = [(e.a, off + xc, hi.center().y - bb.bottom),
                 (e.b, off + (n - 1) * pitch + xc, hi.center().y - bb.bottom)]
    params = {"cell": cell, "n": n, "seg": seg, "pitch": pitch, "off": off, "bb": bb, "jumpers": jumpers}
    return Piece(e.name, e.model, _nets(e), params, width=_up10((n - 1) * pitch + bb.width()), stubs=stubs)


def _cap_piece(dr: Drawer, e: Cap) -> Piece:
    w, l = _nm(e.w), _nm(e.l)
    cell = dr.pcell("cmim", {"w": _um(w), "l": _um(l)})
    m5 = dr.boxes(cell, L.METAL5)[0]          # bottom plate
    tm1 = dr.boxes(cell, L.TOPMETAL1)[0]      # top plate's TopMetal1
    off = db.Vector(-m5.left, -m5.bottom)     # local frame: bottom plate's lower-left corner at (0, 0)
    ys = m5.height() + 1300                   # via stacks' centre, above the plate (Metal5 space 0.99 um)
    tm1 = tm1.moved(off)
    xt = 10 * -(-(tm1.left + STACK_TM1 // 2) // 10)     # top plate stack: its TopMetal1 inside the plate's
    xb = 10 * ((m5.width() - 700) // 10)               # bottom plate stack at the plate's right end
    stubs = [(e.top, xt, ys), (e.bot, xb, ys)]
    params = {"cell": cell, "off": off, "tm1": tm1, "m5": m5.moved(off), "ys": ys, "xt": xt, "xb": xb}
    return Piece(e.name, "cmim", _nets(e), params, width=_up10(m5.width()), stubs=stubs)


# --- rows -------------------------------------------------------------------------------------------------------

def _split(e: Mos, halves: bool):
    dv = e.dev
    if halves:
        return [(f"{e.name}.a", dv.nf // 2), (f"{e.name}.b", dv.nf // 2)]
    return [(e.name, dv.nf)]


def build_rows(dr: Drawer, circuit: list, design: StageDesign) -> list[Row]:
    nm, em = mirror_map(circuit)
    by_role: dict[str, list] = {}
    for e in circuit:
        by_role.setdefault(_role(e), []).append(e)
    placed = {r for _, _, roles in ROWS for r in roles}
    missing = sorted(set(by_role) - placed)
    if missing:
        raise ValueError(f"cfcs_opamp layout: no row for the roles {', '.join(missing)} (gurpa/layout/opamp_gds.py, "
                         f"ROWS)")
    for e in circuit:
        if isinstance(e, Mos):
            if e.dev.m != 1:
                raise ValueError(f"cfcs_opamp layout: {e.name} has m = {e.dev.m}; draw m > 1 as more fingers")
            wf = _nm(e.dev.w) / e.dev.nf
            if wf != int(wf) or int(wf) % 5:
                raise ValueError(f"cfcs_opamp layout: {e.name}: finger width {wf} nm is off the 5 nm grid")

    rows = []
    for rname, kind, roles in ROWS:
        left, centre = [], []     # left: pieces left of the axis (outside in); centre: middle pieces
        right_of = {}             # side-1 piece name -> its side-2 twin
        done = set()
        for role in roles:
            for e in by_role.get(role, []):
                if e.name in done:
                    continue
                done.add(e.name)
                twin = next((f for f in by_role[role] if f.name == em.get(e.name)), None)
                if twin is not None:
                    done.add(twin.name)
                if isinstance(e, Mos):
                    mk = lambda el, nme, ng: _mos_piece(dr, nme, el.dev.model, _nm(el.dev.w) // el.dev.nf,  # noqa
                                                        _nm(el.dev.l), ng, _nets(el))
                    if twin is None or twin.name == e.name:
                        centre += [mk(e, n, ng) for n, ng in _split(e, False)]
                        continue
                    shared_gate = nm.get(e.g, e.g) == twin.g == e.g
                    abba = kind == "ring"
                    halves = (shared_gate or abba) and e.dev.nf % 2 == 0
                    pa, pb = _split(e, halves), _split(twin, halves)
                    if halves and abba:       # A B | B A
                        left += [mk(e, *pa[0]), mk(twin, *pb[0])]
                        right_of[pa[0][0]] = mk(e, *pa[1])
                        right_of[pb[0][0]] = mk(twin, *pb[1])
                    elif halves:              # A B | A B
                        left += [mk(e, *pa[0]), mk(twin, *pb[0])]
                        right_of[pa[0][0]] = mk(twin, *pb[1])
                        right_of[pb[0][0]] = mk(e, *pa[1])
                    else:                     # A | B
                        left.append(mk(e, *pa[0]))
                        right_of[pa[0][0]] = mk(twin, *pb[0])
                else:
                    mk = (lambda el: _res_piece(dr, el)) if isinstance(e, Res) else \
                        (lambda el: _cap_piece(dr, el))
                    if twin is None or twin.name == e.name:
                        centre.append(mk(e))
                    else:
                        p = mk(e)
                        left.append(p)
                        right_of[p.name] = mk(twin)
        if not (left or centre):
            continue
        row = Row(rname, kind, [])
        if kind in RAIL:
            rail = RAIL[kind]
            ref = (left or centre)[0]
            model = ref.params["model"]
            dl = _mos_piece(dr, f"DUMMY.{rname}.L", model, ref.params["wf"], ref.params["l"], 1, (rail,) * 3)
            refr = right_of[left[0].name] if left else ref
            dright = _mos_piece(dr, f"DUMMY.{rname}.R", model, refr.params["wf"], refr.params["l"], 1, (rail,) * 3)
            left = [dl] + left
            right_of[dl.name] = dright
        _place_row(row, left, centre, right_of, PIECE_GAP if kind in RAIL else ROW_GAP_R)
        rows.append(row)
    return rows


def _place_row(row: Row, left: list, centre: list, right_of: dict, gap: int):
    wc = sum(p.width for p in centre) + gap * max(len(centre) - 1, 0)
    x = -wc // 2
    for p in centre:
        p.x0, p.mirror = x, False
        x += p.width + gap
    x = -wc // 2 - (gap if centre else gap // 2)
    lefts = []
    for p in reversed(left):
        x -= p.width
        p.x0, p.mirror = x, False
        lefts.append(p)
        x -= gap
    rights = []
    for p in left:
        q = right_of[p.name]
        assert q.width == p.width, (p.name, q.name)
        q.x0, q.mirror = -(p.x0 + p.width), True
        rights.append(q)
    row.pieces = list(reversed(lefts)) + centre + list(reversed(rights))


def _trans(p: Piece, y: int) -> db.Trans:
    if p.mirror:
        return db.Trans(db.Trans.M90, p.x0 + p.width, y)
    return db.Trans(p.x0, y)


def _gx(p: Piece, x: int) -> int:
    return p.x0 + p.width - x if p.mirror else p.x0 + x


# --- drawing of the rows (local y from the row's bottom) --------------------------------------------------------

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
    # top plate: TopMetal1 up from the plate's TopMetal1 to a Metal2-TopMetal1 stack above the bottom plate
    stack = dr.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
    tb = dr.boxes(stack, L.TOPMETAL1)[0]
    dr.place(stack, t * db.Trans(xt, ys))
    dr.box(L.TOPMETAL1, xt + tb.left, tm1.top - 500, xt + tb.right, ys + tb.top, t)
    # bottom plate: a Metal5 tab up to a Metal2-Metal5 stack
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
            # inner edge TGO_GAP outside the row's ThickGateOx; a VSS stub at each top corner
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

    # half the slack, rounded down to the grid: the ring's height is an odd multiple of 5 nm when wf is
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


# --- routing -----------------------------------------------------------------------------------------------------

def _w(net: str) -> int:
    return SUPPLY_W if net in SUPPLY else TRACK_W


def _span(net: str, xs: list) -> tuple:
    """(net, x1, x2) of a track: TRACK_END past its outer vias, TRACK_MIN at least, centred on them."""
    x1, x2 = min(xs) - TRACK_END, max(xs) + TRACK_END
    if x2 - x1 < TRACK_MIN:
        c = 10 * round((x1 + x2) / 20)          # round() keeps a mirror pair's tracks mirrored
        x1, x2 = c - TRACK_MIN // 2, c + TRACK_MIN // 2
    return (net, x1, x2)


def route(rows: list[Row], nm: dict) -> tuple[dict, list]:
    """Spine x of each net in more than one channel, and the tracks of each channel.

    Returns (spines {net: (x, c_lo, c_hi)}, channels [[(level, net, x1, x2)], ...])."""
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
            if slo <= hi and lo <= shi and abs(sx - x) < (w + _w(m)) // 2 + TRACK_SPACE:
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
        w = _w(n)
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
        for n, x, _ in row.stubs:
            spans.setdefault(n, []).append(x)
        for n, (sx, lo, hi) in spines.items():
            if lo <= c <= hi and n in spans:
                spans[n].append(sx)
        for n in sorted(spans):                  # a mirror pair's tracks: each the mirror image of the other
            t = nm.get(n, n)
            if t != n and t in spans and n < t:
                both = spans[n] + [-x for x in spans[t]]
                spans[n], spans[t] = both, [-x for x in both]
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


def _row_gap(row: Row, above: Row | None) -> int:
    """Space from a transistor row's top to the row above it."""
    if above is None:
        return 0
    if above.kind == "P" and row.kind != "P":
        return ROW_GAP_NP
    if row.kind == "ring":
        return ROW_GAP_RING
    return ROW_GAP


def write_opamp_gds(design: StageDesign, path: str) -> None:
    write_gds(draw_opamp, design, path)


def draw_opamp(layout: db.Layout, design: StageDesign) -> db.Cell:
    circuit = opamp_circuit(design)
    nm, _ = mirror_map(circuit)
    top = layout.create_cell(CELL)
    dr = Drawer(layout, top)
    rows = build_rows(dr, circuit, design)
    draw_rows(dr, rows)
    spines, channels = route(rows, nm)

    # row positions and track levels: a transistor row's tracks run over the row itself (Metal3 over its devices),
    # from TRACK_SPACE / 2 above its bottom up to TRACK_SPACE / 2 below the next row, which moves up if they need
    # more; a passive row keeps a channel above it (its via stacks hold Metal3 pads)
    y = 0
    track_y: dict[tuple, int] = {}    # (channel, net) -> y of the track centre
    for c, row in enumerate(rows):
        row.y = y
        levels: dict[int, int] = {}
        for k, n, _, _ in channels[c]:
            levels[k] = max(levels.get(k, 0), _w(n))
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
    # one NWell box over each run of PMOS rows, NW_IN beyond everything of them: NWells of neighbouring rows that
    # merged into steps would generate nBuLay notches (NBL.b 1.5 um)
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
            ty = track_y[(c, n)]
            yv = row.y + ys                     # the Via1; a track over the row may lie below it
            y1 = min(yv, ty) - V // 2 - 50
            dr.box(L.METAL2, x - STUB // 2, y1, x + STUB // 2, max(max(yv, ty) + 150, y1 + STUB_MIN))
            dr.box(L.VIA2, x - V // 2, ty - V // 2, x + V // 2, ty + V // 2)
        for k, n, x1, x2 in channels[c]:
            ty, hw = track_y[(c, n)], _w(n) // 2
            dr.box(L.METAL3, x1, ty - hw, x2, ty + hw)
    for n, (sx, lo, hi) in spines.items():
        ys = [track_y[(c, n)] for c in range(lo, hi + 1) if (c, n) in track_y]
        hw = _w(n) // 2
        dr.box(L.METAL4, sx - hw, min(ys) - max(hw, 150), sx + hw, max(ys) + max(hw, 150))
        for ty in ys:
            dr.box(L.VIA3, sx - V // 2, ty - V // 2, sx + V // 2, ty + V // 2)

    # port labels on the lowest track of each port's net; a port on no element gets a Metal3 pad of its own
    xmin = min(x1 for ch in channels for _, _, x1, _ in ch)
    for port in PORTS:
        tr = sorted((c, x1, x2) for c in range(len(rows)) for _, n, x1, x2 in channels[c] if n == port)
        if tr:
            c, x1, x2 = tr[0]
            ty, hw = track_y[(c, port)], _w(port) // 2
            dr.label(L.METAL3_PIN, L.METAL3_TEXT, port, db.Box(x1, ty - hw, min(x2, x1 + 1000), ty + hw))
        else:
            yb = y + 1000 + 1000 * PORTS.index(port)
            dr.box(L.METAL3, xmin - 3000, yb, xmin - 2000, yb + 600)
            dr.label(L.METAL3_PIN, L.METAL3_TEXT, port, db.Box(xmin - 3000, yb, xmin - 2000, yb + 600))

    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(top.bbox())
    return top
