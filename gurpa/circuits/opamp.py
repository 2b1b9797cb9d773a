"""Circuit of cfcs_opamp: cell name, ports, element list and the placement facts of its layout."""

from __future__ import annotations

from dataclasses import dataclass
from fnmatch import fnmatchcase

from gurpa.design import DesignError, Device, StageDesign

CELL = "cfcs_opamp"
PORTS = ("VINP", "VINN", "VOUTP", "VOUTN", "SENSEP", "SENSEN", "VCMO", "IBIAS", "PHI1", "VDD", "VSS")


@dataclass(frozen=True)
class Mos:
    """One MOS instance with its terminals (d g s b), role and drawn device."""

    name: str
    role: str
    d: str
    g: str
    s: str
    b: str
    dev: Device

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Res:
    """A kit resistor with terminals a and b and its bulk."""

    name: str
    role: str
    a: str
    b: str
    bulk: str
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Cap:
    """A cap_cmim, top plate first."""

    name: str
    top: str
    bot: str
    w: float
    l: float


def opamp_circuit(design: StageDesign) -> list:
    """Every element of cfcs_opamp, in netlist order."""
    if design.bias is None:
        raise DesignError(design.source or "design", "bias", "missing table: the opamp needs its bias devices "
                                                             "(gurpa size writes them)")
    o, b = design.opamp, design.bias
    d, x = o.devices, b.devices
    N, P = "VSS", "VDD"
    el: list = [
        # first stage
        Mos("MTAIL", "m_tail", "TAIL", "IBIAS", N, N, d["m_tail"]),
        Mos("MIN1", "m_in", "A1", "VINP", "TAIL", N, d["m_in"]),
        Mos("MIN2", "m_in", "A2", "VINN", "TAIL", N, d["m_in"]),
        Mos("MNC1", "m_ncas", "X1", "VBNC", "A1", N, d["m_ncas"]),
        Mos("MNC2", "m_ncas", "X2", "VBNC", "A2", N, d["m_ncas"]),
        Mos("MPC1", "m_pcas", "X1", "VBPC", "B1", P, d["m_pcas"]),
        Mos("MPC2", "m_pcas", "X2", "VBPC", "B2", P, d["m_pcas"]),
        Mos("MLD1", "m_load", "B1", "VCF1", P, P, d["m_load"]),
        Mos("MLD2", "m_load", "B2", "VCF1", P, P, d["m_load"]),
        # second stage
        Mos("MCS1", "m_cs", "VOUTP", "X1", P, P, d["m_cs"]),
        Mos("MCS2", "m_cs", "VOUTN", "X2", P, P, d["m_cs"]),
        Mos("MSK1", "m_sink", "VOUTP", "VCF2", N, N, d["m_sink"]),
        Mos("MSK2", "m_sink", "VOUTN", "VCF2", N, N, d["m_sink"]),
        Res("RZ1", "r_z", "X1", "Z1", N, **_res(b, "r_z")),
        Res("RZ2", "r_z", "X2", "Z2", N, **_res(b, "r_z")),
        Cap("CC1", "Z1", "VOUTP", o.cc_w, o.cc_l),
        Cap("CC2", "Z2", "VOUTN", o.cc_w, o.cc_l),
        # bias
        Mos("MREF", "m_ref", "IBIAS", "IBIAS", N, N, x["m_ref"]),
        Mos("MBS1", "m_bsink", "VBP", "IBIAS", N, N, x["m_bsink"]),
        Mos("MBS2", "m_bsink", "VBPC", "IBIAS", N, N, x["m_bsink"]),
        Mos("MBS3", "m_bsink", "VRX", "IBIAS", N, N, x["m_bsink"]),
        Mos("MBP0", "m_bp", "VBP", "VBP", P, P, x["m_bp"]),
        Mos("MBP1", "m_bp", "VBNC", "VBP", P, P, x["m_bp"]),
        Mos("MBNC", "m_bnc", "VBNC", "VBNC", N, N, x["m_bnc"]),
        Mos("MBPC", "m_bpc", "VBPC", "VBPC", P, P, x["m_bpc"]),
        Mos("MRX", "m_rx", "VRX", "VRX", P, P, x["m_rx"]),
        # first-stage cmfb
        Mos("MC1T1", "m_c1tail", "T1A", "IBIAS", N, N, x["m_c1tail"]),
        Mos("MC1T2", "m_c1tail", "T1B", "IBIAS", N, N, x["m_c1tail"]),
        Mos("MC1A", "m_c1pair", "P1", "X1", "T1A", N, x["m_c1pair"]),
        Mos("MC1B", "m_c1pair", "VCF1", "VRX", "T1A", N, x["m_c1pair"]),
        Mos("MC1C", "m_c1pair", "P1", "X2", "T1B", N, x["m_c1pair"]),
        Mos("MC1D", "m_c1pair", "VCF1", "VRX", "T1B", N, x["m_c1pair"]),
        Mos("MC1P", "m_c1dio", "P1", "P1", P, P, x["m_c1dio"]),
        Mos("MC1Q", "m_c1dio", "VCF1", "VCF1", P, P, x["m_c1dio"]),
        # output cmfb
        Res("RS1", "r_s", "SENSEP", "CMS", N, **_res(b, "r_s")),
        Res("RS2", "r_s", "SENSEN", "CMS", N, **_res(b, "r_s")),
        Cap("CS1", "CMS", "SENSEP", *b.caps["c_s"]),
        Cap("CS2", "CMS", "SENSEN", *b.caps["c_s"]),
        Mos("MC2T", "m_c2tail", "T2", "VBP", P, P, x["m_c2tail"]),
        Mos("MC2A", "m_c2pair", "R2", "CMS", "T2", P, x["m_c2pair"]),
        Mos("MC2B", "m_c2pair", "VCF2", "VCMO", "T2", P, x["m_c2pair"]),
        Mos("MC2R", "m_c2dio", "R2", "R2", N, N, x["m_c2dio"]),
        Mos("MC2Q", "m_c2dio", "VCF2", "VCF2", N, N, x["m_c2dio"]),
        # phi1 reset
        Mos("MIVP", "m_invp", "PHI1B", "PHI1", P, P, x["m_invp"]),
        Mos("MIVN", "m_invn", "PHI1B", "PHI1", N, N, x["m_invn"]),
        Mos("MSX", "m_sx", "X1", "PHI1B", "X2", P, x["m_sx"]),
        Mos("MSO", "m_so", "VOUTP", "PHI1", "VOUTN", N, x["m_so"]),
    ]
    return el


def _res(b, role: str) -> dict:
    r = b.resistors[role]
    return {"model": r.model, "w": r.w, "l": r.l}


# layout rows, bottom to top, as (name, kind, roles)
# kinds N and P hold transistors, ring is an N row inside a p+ guard ring, R holds passives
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
# mirror seeds, the port pairs NAMEP and NAMEN
SEED = tuple((p, p[:-1] + "N") for p in PORTS if p.endswith("P") and p[:-1] + "N" in PORTS)
# a cap_cmim this wide and long (nm) or more goes to the caps row
CAP_LARGE = 15000


def element_role(e) -> str:
    """The element's role; a cap_cmim is "cap_large" from CAP_LARGE a side up, else "cap"."""
    if isinstance(e, Cap):
        return "cap_large" if min(round(e.w * 1e9), round(e.l * 1e9)) >= CAP_LARGE else "cap"
    return e.role


def element_nets(e) -> tuple:
    """Drawn terminals: (d, g, s) of a MOS, (a, b) of a resistor, (top, bot) of a capacitor."""
    if isinstance(e, Mos):
        return (e.d, e.g, e.s)
    if isinstance(e, Res):
        return (e.a, e.b)
    return (e.top, e.bot)


def element_side(e) -> str:
    """The row kind an element can go to: "N" for an NMOS, "P" for a PMOS, "R" for a passive."""
    if isinstance(e, Mos):
        return "P" if e.dev.model.endswith("pmos") else "N"
    return "R"


def mirror_map(circuit: list, seed: tuple = SEED) -> tuple[dict, dict]:
    """(net map, element map) of side 1 onto side 2, grown from the seed pairs of nets; a net or element missing
    from a map is its own image."""
    nm: dict[str, str] = {}
    for a, b in seed:
        nm[a], nm[b] = b, a
    em: dict[str, str] = {}
    changed = True
    while changed:
        changed = False
        for i, e in enumerate(circuit):
            if e.name in em:
                continue
            for f in circuit[i + 1:]:
                if f.name in em or element_role(f) != element_role(e) or type(f) is not type(e):
                    continue
                new, anchor, ok = {}, False, True
                for x, y in zip(element_nets(e), element_nets(f)):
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


@dataclass(frozen=True)
class Slot:
    """One piece of a row: an element, a half of one, or an end dummy."""

    name: str           # the element's, with .a or .b for a half, or DUMMY.<row>.L and .R
    element: object     # for a dummy, the element whose model, finger width and L it takes
    fingers: int        # ng of a MOS piece, 0 for a passive
    nets: tuple         # as element_nets gives them, the rail three times for a dummy
    half: bool = False
    dummy: bool = False


@dataclass(frozen=True)
class Unit:
    """An element on the axis or a mirror pair (side 1 first), with the slots it is drawn as."""

    role: str
    elements: tuple
    split: bool         # a MOS pair on one shared gate net or in the ring row, halved when nf is even
    slots: tuple


@dataclass(frozen=True)
class RowPlan:
    """Placement of one row: slots on the axis, and slot pairs mirrored about it."""

    name: str
    kind: str
    units: tuple        # every element and pair of the row, in circuit order
    centre: tuple       # left to right
    pairs: tuple        # (left, right), outermost first, the end dummies included

    @property
    def slots(self) -> tuple:
        """Every slot once, unit by unit, then the dummies."""
        return tuple(s for u in self.units for s in u.slots) + tuple(s for p in self.pairs for s in p if s.dummy)


def _whole(e) -> Slot:
    return Slot(e.name, e, e.dev.nf if isinstance(e, Mos) else 0, element_nets(e))


def _halves(e) -> tuple[Slot, Slot]:
    return tuple(Slot(f"{e.name}.{h}", e, e.dev.nf // 2, element_nets(e), half=True) for h in "ab")


def row_plan(circuit: list, rows: tuple = ROWS, seed: tuple = SEED, halves: bool = True,
             cell: str = CELL) -> list[RowPlan]:
    """The rows of a row table that hold elements, bottom to top, each with its pieces in placement order.

    A row names roles or element names, either as shell patterns; it takes the matching MOS of its own kind (the
    ring row takes NMOS) or, as a passive row, the matching passives, each element in the first row that names
    it. With halves, a mirror pair on one shared gate net is split as the opamp draws it; a pair in a ring row
    always is."""
    net_map, element_map = mirror_map(circuit, seed)
    sides = {"N": "N", "ring": "N", "P": "P", "R": "R"}

    def named(e, pattern: str) -> bool:
        return fnmatchcase(element_role(e), pattern) or fnmatchcase(e.name, pattern)

    missing = sorted({f"{element_role(e)} ({element_side(e)})" for e in circuit
                      if not any(named(e, pattern) for _, kind, patterns in rows if sides[kind] == element_side(e)
                                 for pattern in patterns)})
    if missing:
        raise ValueError(f"{cell} layout: no row for the roles {', '.join(missing)}")

    plan, placed = [], set()
    for name, kind, patterns in rows:
        units, centre, pairs = [], [], []
        for pattern in patterns:
            group = [e for e in circuit
                     if element_side(e) == sides[kind] and e.name not in placed and named(e, pattern)]
            for e in group:
                if e.name in placed:
                    continue
                placed.add(e.name)
                role = element_role(e)
                twin = next((f for f in group if f.name == element_map.get(e.name)), None)
                if twin is None:
                    slot = _whole(e)
                    units.append(Unit(role, (e,), False, (slot,)))
                    centre.append(slot)
                    continue

                placed.add(twin.name)
                split = isinstance(e, Mos) and ((halves and net_map.get(e.g, e.g) == twin.g == e.g) or kind == "ring")
                if split and e.dev.nf % 2 == 0:
                    a, b = _halves(e), _halves(twin)
                    if kind == "ring":
                        # A B | B A
                        pairs += [(a[0], a[1]), (b[0], b[1])]
                    else:
                        # A B | A B
                        pairs += [(a[0], b[1]), (b[0], a[1])]
                    slots = a + b
                else:
                    a, b = _whole(e), _whole(twin)
                    pairs.append((a, b))
                    slots = (a, b)
                units.append(Unit(role, (e, twin), split, slots))
        if not units:
            continue

        # end dummies, drawn as the outermost pair or the first centred element
        if kind in RAIL:
            rail = (RAIL[kind],) * 3
            left, right = pairs[0] if pairs else (centre[0], centre[0])
            pairs.insert(0, (Slot(f"DUMMY.{name}.L", left.element, 1, rail, dummy=True),
                             Slot(f"DUMMY.{name}.R", right.element, 1, rail, dummy=True)))
        plan.append(RowPlan(name, kind, tuple(units), tuple(centre), tuple(pairs)))
    return plan
