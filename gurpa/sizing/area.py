"""Area model of the sizer: the capacitor array, the opamp cell and single cmim and MOS footprints."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from gurpa.circuits.opamp import (CAP_LARGE, RAIL, ROWS, Cap, Mos, Res, Slot, element_role, mirror_map, opamp_circuit,
                                  row_plan)
from gurpa.design import GRID_M, RES_MODEL, W_FINGER_RANGE_M, StageDesign, cmim_f, resistor_ohm
from gurpa.geometry import caparray as ARRAY
from gurpa.geometry import opamp as OPAMP

# the array's extent follows gurpa/layout/caparray_gds.py shape by shape, and tests/test_sizing.py holds the two
# equal (8 + 8 units of 7 um give 93.62 um x 64.72 um, the PR boundary of run so-2)

# pSD of a ptap1 strip reaches 0.03 um beyond its Activ and sets the PR boundary
PSD_MARGIN_NM = 30
# bus stack under the array
_BUS_STACK_NM = ARRAY.BUS_GAP + len(ARRAY.BUS_ORDER) * ARRAY.BUS_W + (len(ARRAY.BUS_ORDER) - 1) * ARRAY.BUS_SPACE
_EDGE_NM = ARRAY.PLATE + ARRAY.EXT      # from a dummy plate's MIM edge to the end of its Metal5 extension

# cmim footprint (MIM.c 0.6 um enclosure, MIM.b 0.6 um space)
CMIM_EDGE_M = 0.6e-6
CMIM_SPACE_M = 0.6e-6
# MOS footprint estimate
# a finger takes its gate and one contacted source or drain, 0.96 um against the 0.91 um of a 0.31 um contact 0.3 um
# from the gate on each side, and the device adds an end diffusion and a 0.5 um margin all round
SD_PITCH_M = 0.96e-6
MOS_MARGIN_M = 0.5e-6


def _ceil10(nm: float) -> int:
    return 10 * math.ceil(round(nm) / 10)


def array_extent_m(unit_w: float, unit_l: float, rows: int, cols: int, guard_w: float, guard_space: float
                   ) -> tuple[float, float]:
    """(width, height) in m of the drawn cfcs_caparray, PR boundary, as gurpa/layout/caparray_gds.py draws it."""
    w, h = round(unit_w * 1e9), round(unit_l * 1e9)
    px = _ceil10(w + 2 * ARRAY.PLATE + ARRAY.COL_GAP)
    # the plate term sets the row pitch, because the cmim PCell's TopMetal1 lies inside the plate and the
    # generator's strap term (TopMetal1 height + TM1_SPACE) stays below it
    py = _ceil10(h + 2 * ARRAY.PLATE + ARRAY.ROW_GAP)
    ring = 2 * (round(guard_space * 1e9) + round(guard_w * 1e9) + PSD_MARGIN_NM)
    width = (cols + 1) * px + w + 2 * _EDGE_NM + ring
    height = (rows + 1) * py + h + 2 * _EDGE_NM + _BUS_STACK_NM + ring
    return width * 1e-9, height * 1e-9


def array_area_m2(unit_w: float, unit_l: float, rows: int, cols: int, guard_w: float, guard_space: float) -> float:
    wx, hy = array_extent_m(unit_w, unit_l, rows, cols, guard_w, guard_space)
    return wx * hy


def grid_up(x: float) -> float:
    """x rounded up to the 5 nm grid (m)."""
    return math.ceil(round(x / GRID_M, 6)) * GRID_M


def cmim_side_for(c_f: float) -> float:
    """Side (m, on the grid) of the smallest square cap_cmim of at least c_f farads at typical."""
    # 1.5e-3 s^2 + 160e-12 s - C = 0
    a, b = 1.5e-3, 160e-12
    s = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    s = grid_up(s)
    while cmim_f(s, s) < c_f:
        s += GRID_M
    return s


def cmim_area_m2(side_w: float, side_l: float) -> float:
    """Footprint of one cmim with its plate enclosure and half the space to its neighbours."""
    return (side_w + 2 * CMIM_EDGE_M + CMIM_SPACE_M) * (side_l + 2 * CMIM_EDGE_M + CMIM_SPACE_M)


def mos_area_m2(w: float, l: float, nf: int, m: int = 1) -> float:
    """Footprint estimate of a MOS device: fingers side by side, contacted diffusion between, margin round it."""
    x = nf * (l + SD_PITCH_M) + SD_PITCH_M + 2 * MOS_MARGIN_M
    y = w / nf + 2 * MOS_MARGIN_M
    return m * x * y


# opamp cell as gurpa/layout/opamp_gds.py draws it (nm)
MOS_STRIP_X = 150    # first source/drain strip centre from the Activ edge (Cnt.c 0.07 + Cnt.a / 2)
MOS_PITCH_X = 380    # strip pitch beyond L (Cnt.a 0.16 + 2 x Cnt.f 0.11)
BAR_END = 200        # GatPoly bar past the gate via centre
ROW_END = 300        # transistor row top beyond its ThickGateOx, NWell or ring
PASSIVE_END = 600    # passive row top beyond its tallest element
RES_SIDE = 200       # rppd and rhigh PCell beyond the body at each side
RES_END = 610        # and beyond each end
RES_PAD_X = 225      # single-segment stubs inside the body's ends (contact inset 0.02 um, pad and 0.06 um)
CMIM_EDGE = round(CMIM_EDGE_M * 1e9)
CAP_STACK_Y = 1300   # cap via stacks' centre above the plate's Metal5
CAP_TOP = 1000       # cap element top above the stacks' centre
CAP_KEEP = 1000      # Metal4 keep-out beyond a cap's Metal5

# per row kind, the sides past the pieces, the ThickGateOx bottom, and the row and cell tops past the ThickGateOx top
ROW_SIDE = {"N": OPAMP.TAP_EXT + PSD_MARGIN_NM, "P": OPAMP.TAP_EXT + OPAMP.NW_IN,
            "ring": OPAMP.TGO_SIDE + OPAMP.TGO_GAP + OPAMP.RING_W + PSD_MARGIN_NM}
TGO_BOTTOM = {"N": OPAMP.TAPW + OPAMP.TGO_GAP + OPAMP.TGO_PCELL,
              "P": OPAMP.TAPW + OPAMP.TGO_GAP + OPAMP.TGO_PCELL,
              "ring": OPAMP.RING_W + OPAMP.TGO_GAP + OPAMP.TGO_PCELL}
ROW_TOP = {"N": ROW_END, "P": OPAMP.NW_IN + ROW_END, "ring": OPAMP.TGO_GAP + OPAMP.RING_W + ROW_END}
CELL_TOP = {"N": 0, "P": OPAMP.NW_IN, "ring": OPAMP.TGO_GAP + OPAMP.RING_W + PSD_MARGIN_NM}

# finger rules of the sizer (size.py for the signal path, bias.py for the rest)
FINGER_MAX_M = 5e-6
W_FINGER_MIN_NM = round(W_FINGER_RANGE_M[0] * 1e9)
# CMFB devices that bias.py sizes in proportion to i1 and to i2
SCALE_I1 = ("m_c1tail", "m_c1pair", "m_c1dio")
SCALE_I2 = ("m_c2tail", "m_c2pair", "m_c2dio")


def _up10(x):
    return np.ceil(x / 10) * 10


def _grid_up_nm(x_m, step_nm: int):
    return np.ceil(np.round(x_m / (step_nm * 1e-9), 6)) * step_nm


def mos_piece_nm(ng, l_nm):
    """Width (nm) of one MOS piece in an opamp row: PCell Activ from its left edge to the gate bar's end."""
    return _up10(MOS_STRIP_X + OPAMP.GATE_DX + BAR_END + ng * (l_nm + MOS_PITCH_X))


def mos_extent_m(w: float, l: float, nf: int) -> tuple[float, float]:
    """(x, y) in m of one MOS device drawn as one piece: the piece's width, and its finger width and gate bar."""
    return float(mos_piece_nm(nf, round(l * 1e9))) * 1e-9, (round(w * 1e9) / nf + OPAMP.BAR_HI) * 1e-9


def mos_footprint_m2(w: float, l: float, nf: int) -> float:
    x, y = mos_extent_m(w, l, nf)
    return x * y


def _res_segments(model: str, w: float, l_nm):
    """(count, segment length nm) of a resistor drawn as straight segments, as the generator's res_segments
    (array-friendly)."""
    n = np.where(l_nm <= OPAMP.RES_SEG, 1, 2 * np.ceil(l_nm / (2 * OPAMP.RES_SEG)))
    r_seg = resistor_ohm(model, w, l_nm * 1e-9) / n
    r0 = resistor_ohm(model, w, 0.0)
    r1 = resistor_ohm(model, w, 1e-6) - r0
    return n, 5 * np.round((r_seg - r0) / r1 * 1000 / 5)


def _res_length_nm(model: str, w: float, ohm):
    p = RES_MODEL[model]
    return _grid_up_nm((ohm - 2 * p["rzspec"] / w) * (w + p["dw"]) / p["rsh"], 5)


def _res_piece_nm(w_nm: int, n):
    pitch = 10 * math.ceil((w_nm + 2 * RES_SIDE + OPAMP.RES_GAP) / 10)
    return _up10((n - 1) * pitch + w_nm + 2 * RES_SIDE)


def _cmim_side_nm(c_f):
    a, b = 1.5e-3, 160e-12
    s = _grid_up_nm((-b + np.sqrt(b * b + 4 * a * c_f)) / (2 * a), 5)
    return np.where(cmim_f(s * 1e-9, s * 1e-9) < c_f, s + 5, s)


def _is_large(w_nm, l_nm):
    return np.minimum(w_nm, l_nm) >= CAP_LARGE


def signal_fingers(role: str, w):
    """(nf, finger width nm) of signal-path devices of total width w (m) by size.py's rule: fingers of at most
    5 um on the 5 nm grid, an even count for the paired roles (array-friendly)."""
    nf = np.maximum(1, np.ceil(w / FINGER_MAX_M - 1e-9))
    if role != "m_tail":
        nf = np.where((nf > 1) & (nf % 2 == 1), nf + 1, nf)
    # a finger under the minimum can only occur at nf = 1, where the rule draws max(W, minimum)
    return nf, np.maximum(_grid_up_nm(w / nf, 5), W_FINGER_MIN_NM)


def bias_fingers(w):
    """(nf, finger width nm) of bias devices of total width w (m) by bias.py's rule, on the 10 nm grid."""
    nf = np.maximum(1, np.ceil(w / FINGER_MAX_M - 1e-9))
    return nf, np.maximum(_grid_up_nm(w / nf, 10), W_FINGER_MIN_NM)


@dataclass(frozen=True)
class Group:
    """MOS elements of one role that a row draws alike: a mirror pair (count 2) or one middle element."""

    role: str
    count: int
    split: bool     # drawn as halves of nf / 2 when nf is even


@dataclass(frozen=True)
class OpampRows:
    """cfcs_opamp's rows at a reference design: the groups of each transistor row, the channel heights, and the
    parts that the grid form keeps from the reference."""

    groups: dict        # row name -> tuple of Group, for the transistor rows of ROWS
    dummy: dict         # row name -> role whose finger width and L the row's end dummies take
    need: dict          # row name -> height (nm) of the row's tracks at the reference
    devices: dict       # role -> Device, every MOS role
    resistors: dict     # role -> Resistor
    caps: dict          # "CC", "CS" -> (w, l) in m
    counts: dict        # "CC", "CS", "r_z", "r_s" -> elements
    i1: float
    i2: float
    sums: dict = field(default_factory=dict, compare=False, repr=False)


def _group_nm(group: Group, nf, l_nm):
    """(pieces, their summed width nm) of one group at nf fingers per element."""
    if not group.split:
        return group.count, group.count * mos_piece_nm(nf, l_nm)
    halves = 1 + (nf % 2 == 0)
    return group.count * halves, group.count * halves * mos_piece_nm(nf / halves, l_nm)


def _row_sums(rows: OpampRows, name: str, mos: dict, roles) -> tuple:
    """(pieces, summed width nm, widest finger nm) of the groups of roles in row name."""
    pieces, width, widest = 0, 0.0, 0.0
    for group in rows.groups[name]:
        if group.role in roles:
            nf, wf, l_nm = mos[group.role]
            n, w = _group_nm(group, nf, l_nm)
            pieces, width, widest = pieces + n, width + w, np.maximum(widest, wf)
    return pieces, width, widest


def _reference_mos(rows: OpampRows) -> dict:
    return {role: (d.nf, round(d.w * 1e9) / d.nf, round(d.l * 1e9)) for role, d in rows.devices.items()}


def _fixed_sums(rows: OpampRows, varying) -> dict:
    """Row sums of the groups whose roles do not vary, kept on rows per set of varying roles."""
    key = frozenset(varying)
    if key not in rows.sums:
        mos = _reference_mos(rows)
        rows.sums[key] = {name: _row_sums(rows, name, mos, set(mos) - key) for name in rows.groups}
    return rows.sums[key]


@dataclass
class _Piece:
    width: int
    stubs: list           # (net, x) before the mirror
    keep: bool = False    # a cap: Metal4 keeps out
    x0: int = 0
    mirror: bool = False


def _mos_piece(nets: tuple, ng: int, l_nm: int) -> _Piece:
    d, g, s = nets
    strips = [MOS_STRIP_X + i * (l_nm + MOS_PITCH_X) for i in range(ng + 1)]
    stubs = [(s if i % 2 == 0 else d, x) for i, x in enumerate(strips)]
    stubs.append((g, strips[-1] + OPAMP.GATE_DX))
    return _Piece(int(mos_piece_nm(ng, l_nm)), stubs)


def _passive_piece(e) -> _Piece:
    if isinstance(e, Cap):
        w = round(e.w * 1e9) + 2 * CMIM_EDGE
        top = CMIM_EDGE + OPAMP.STACK_TM1 // 2
        return _Piece(int(_up10(w)), [(e.top, top), (e.bot, 10 * ((w - 700) // 10))], keep=True)
    w = round(e.w * 1e9)
    n, _ = _res_segments(e.model, e.w, round(e.l * 1e9))
    width = int(_res_piece_nm(w, n))
    if n == 1:
        return _Piece(width, [(e.a, w - RES_PAD_X), (e.b, 2 * RES_SIDE + RES_PAD_X)])
    return _Piece(width, [(e.a, RES_SIDE + w // 2), (e.b, width - RES_SIDE - w + w // 2)])


def _place(left: list, centre: list, gap: int) -> list:
    wc = sum(p.width for p in centre) + gap * max(len(centre) - 1, 0)
    x = -wc // 2
    for p in centre:
        p.x0 = x
        x += p.width + gap
    x = -wc // 2 - (gap if centre else gap // 2)
    pieces = list(centre)
    for p, q in reversed(left):
        x -= p.width
        p.x0 = x
        x -= gap
        q.x0, q.mirror = -(p.x0 + p.width), True
        pieces += [p, q]
    return pieces


def _slot_piece(slot: Slot) -> _Piece:
    e = slot.element
    if isinstance(e, Mos):
        return _mos_piece(slot.nets, slot.fingers, round(e.dev.l * 1e9))
    return _passive_piece(e)


def opamp_rows(design: StageDesign) -> OpampRows:
    """The row structure of the drawn cfcs_opamp for design, with the heights that the generator's router
    (gurpa.geometry.opamp.route on the pieces' stubs) gives each row's tracks."""
    circuit = opamp_circuit(design)
    net_map, _ = mirror_map(circuit)

    groups, dummy, routed, names = {}, {}, [], []
    for plan in row_plan(circuit):
        name, kind = plan.name, plan.kind
        if kind in RAIL:
            groups[name] = tuple(Group(u.role, len(u.elements), u.split) for u in plan.units
                                 if isinstance(u.elements[0], Mos))
            dummy[name] = element_role(plan.pairs[0][0].element)
        left = [(_slot_piece(a), _slot_piece(b)) for a, b in plan.pairs]
        centre = [_slot_piece(s) for s in plan.centre]

        # placement and the stubs that the router sees
        pieces = _place(left, centre, OPAMP.PIECE_GAP if kind in RAIL else OPAMP.ROW_GAP_R)
        row = OPAMP.Row(name, kind, [])
        row.stubs = [(n, p.x0 + p.width - x if p.mirror else p.x0 + x, 0) for p in pieces for n, x in p.stubs]
        if kind in RAIL:
            xl = min(p.x0 for p in pieces)
            xr = max(p.x0 + p.width for p in pieces)
            if kind == "ring":
                reach = OPAMP.TGO_SIDE + OPAMP.TGO_GAP + OPAMP.RING_W // 2
            else:
                reach = OPAMP.TAP_EXT - OPAMP.TAP_STUB
            row.stubs += [(RAIL[kind], xl - reach, 0), (RAIL[kind], xr + reach, 0)]
        row.obstacles = [(p.x0 - CAP_KEEP, p.x0 + p.width + CAP_KEEP) for p in pieces if p.keep]
        routed.append(row)
        names.append(name)

    _, channels = OPAMP.route(routed, net_map)
    need = {}
    for name, channel in zip(names, channels):
        levels: dict[int, int] = {}
        for k, n, _, _ in channel:
            levels[k] = max(levels.get(k, 0), OPAMP.track_width(n))
        need[name] = sum(levels.values()) + OPAMP.TRACK_SPACE * (len(levels) - 1)

    caps, counts = {}, {}
    for e in circuit:
        if isinstance(e, Cap):
            key = e.name.rstrip("0123456789")
            caps[key] = (e.w, e.l)
            counts[key] = counts.get(key, 0) + 1
        elif isinstance(e, Res):
            counts[e.role] = counts.get(e.role, 0) + 1
    o, b = design.opamp, design.bias
    return OpampRows(groups=groups, dummy=dummy, need=need, devices={**o.devices, **b.devices},
                     resistors=dict(b.resistors), caps=caps, counts=counts, i1=o.i1, i2=o.i2)


def _passive_row(rows: OpampRows, roles, caps: dict, resistors: dict) -> tuple:
    """(elements, width nm, height nm) of a passive row."""
    count, width, tallest = 0, 0.0, 0.0
    for key, (w, l) in caps.items():
        large = _is_large(w, l)
        member = large if "cap_large" in roles else ~large if "cap" in roles else False
        n = rows.counts[key] * member
        count, width = count + n, width + n * _up10(w + 2 * CMIM_EDGE)
        tallest = np.maximum(tallest, np.where(member, l + 2 * CMIM_EDGE + CAP_STACK_Y + CAP_TOP, 0))
    for role, (model, w, l_nm) in resistors.items():
        if role in roles:
            segments, length = _res_segments(model, w, l_nm)
            n = rows.counts[role]
            count, width = count + n, width + n * _res_piece_nm(round(w * 1e9), segments)
            tallest = np.maximum(tallest, length + 2 * RES_END)
    return count, width + OPAMP.ROW_GAP_R * np.maximum(count - 1, 0), _up10(tallest + PASSIVE_END)


def _extent_nm(rows: OpampRows, mos: dict, caps: dict, resistors: dict) -> tuple:
    """(width, height) in nm of the cell. mos: role -> (nf, finger width nm, L nm) of the roles that vary, the
    others are the reference's; caps: key -> (w, l) in nm; resistors: role -> (model, w m, l nm). Arrays
    broadcast."""
    fixed = _fixed_sums(rows, mos)
    present = [(name, kind, roles) for name, kind, roles in ROWS if kind == "R" or name in rows.groups]
    width, y = 0.0, 0.0
    for index, (name, kind, roles) in enumerate(present):
        need = rows.need.get(name, OPAMP.TRACK_W)
        if kind == "R":
            count, row_width, height = _passive_row(rows, roles, caps, resistors)
            width = np.maximum(width, row_width)
            y = y + np.where(count > 0, height + OPAMP.CH_MARGIN + need + OPAMP.TRACK_SPACE // 2, 0)
            continue

        pieces, row_width, widest = fixed[name]
        n, w, wf = _row_sums(rows, name, mos, mos)
        role = rows.dummy[name]
        l_nm = mos[role][2] if role in mos else round(rows.devices[role].l * 1e9)
        row_width = row_width + w + 2 * mos_piece_nm(1, l_nm) + OPAMP.PIECE_GAP * (pieces + n + 1)
        width = np.maximum(width, row_width + 2 * ROW_SIDE[kind])
        tgo_top = TGO_BOTTOM[kind] + np.maximum(widest, wf) + OPAMP.BAR_HI + OPAMP.TGO_TOP
        if index == len(present) - 1:
            y = y + np.maximum(tgo_top + CELL_TOP[kind], OPAMP.TRACK_SPACE // 2 + need)
            break
        above = present[index + 1][1]
        if above == "P" and kind != "P":
            gap = OPAMP.ROW_GAP_NP
        else:
            gap = OPAMP.ROW_GAP_RING if kind == "ring" else OPAMP.ROW_GAP
        y = y + np.maximum(_up10(tgo_top + ROW_TOP[kind]) + gap, OPAMP.TRACK_SPACE + need)
    return width, y


def _reference_passives(rows: OpampRows) -> tuple[dict, dict]:
    caps = {key: (round(w * 1e9), round(l * 1e9)) for key, (w, l) in rows.caps.items()}
    resistors = {role: (r.model, r.w, round(r.l * 1e9)) for role, r in rows.resistors.items()}
    return caps, resistors


def opamp_extent_m(design: StageDesign) -> tuple[float, float]:
    """(width, height) in m of the drawn cfcs_opamp (its PR boundary) for design."""
    rows = opamp_rows(design)
    w, h = _extent_nm(rows, {}, *_reference_passives(rows))
    return float(w) * 1e-9, float(h) * 1e-9


def opamp_area_m2(design: StageDesign) -> float:
    w, h = opamp_extent_m(design)
    return w * h


def opamp_extent_grid_m(widths: dict, lengths: dict, cc_side, rows: OpampRows, i1=None, i2=None, rz=None):
    """(width, height) arrays in m of the drawn cfcs_opamp over a grid; the arguments are opamp_area_grid_m2's."""
    mos = {}
    for role, w in widths.items():
        mos[role] = (*signal_fingers(role, w), round(lengths[role] * 1e9))
    for roles, current, reference in ((SCALE_I1, i1, rows.i1), (SCALE_I2, i2, rows.i2)):
        if current is not None:
            for role in roles:
                d = rows.devices[role]
                mos[role] = (*bias_fingers(d.w * (current / reference)), round(d.l * 1e9))
    caps, resistors = _reference_passives(rows)
    side = np.round(np.asarray(cc_side) * 1e9)
    caps["CC"] = (side, side)
    if i2 is not None:
        side = _cmim_side_nm(cmim_f(*rows.caps["CS"]) * (i2 / rows.i2))
        caps["CS"] = (side, side)
        r = rows.resistors["r_s"]
        resistors["r_s"] = (r.model, r.w, _res_length_nm(r.model, r.w, r.ohm * (rows.i2 / i2)))
    if rz is not None:
        r = rows.resistors["r_z"]
        resistors["r_z"] = (r.model, r.w, _res_length_nm(r.model, r.w, rz))
    w, h = _extent_nm(rows, mos, caps, resistors)
    return w * 1e-9, h * 1e-9


def opamp_area_grid_m2(widths: dict, lengths: dict, cc_side, rows: OpampRows, i1=None, i2=None, rz=None):
    """Drawn area (m2) of cfcs_opamp over a grid of signal-path sizes: the box of opamp_area_m2.

    widths: role -> total W (m) of one device, for the seven roles of OPAMP_DEVICES (m_tail the one tail device);
        numpy arrays that broadcast against each other, or scalars. The fingers follow size.py (signal_fingers).
        Arrays shaped along their own current's axis only, (n1, 1, 1) for the i1 roles and (1, n2, 1) for the i2
        roles, cost less than full grids.
    lengths: role -> L (m) of each role, scalars.
    cc_side: side (m) of each square Miller cap_cmim, on the 5 nm grid (cmim_side_for). A side under
        CAP_LARGE moves the pair from the caps row into the passive row.
    rows: row structure and fixed parts of a reference design (opamp_rows). The bias, CMFB and PHI1 reset
        devices, r_s, r_z and c_s are the reference's, and so is the height of each row's tracks.
    i1, i2: branch currents (A), optional. Given, the CMFB1 devices (SCALE_I1) scale with i1 / rows.i1, the
        CMFB2 devices (SCALE_I2) and the capacitance of c_s with i2 / rows.i2, and r_s with rows.i2 / i2, as
        bias.py sizes them at fixed device choices.
    rz: nulling resistance (ohm), optional. Given, r_z's length follows it at the reference's width.
    """
    w, h = opamp_extent_grid_m(widths, lengths, cc_side, rows, i1, i2, rz)
    return w * h
