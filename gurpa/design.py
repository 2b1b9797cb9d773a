"""Typed description of a stage design (StageDesign), loaded from designs/*.toml and checked on load.

Every length is an SI float in metres on the 5 nm grid; every count is an integer. A fault in the file is a
DesignError that names the file, the key and the reason. Nothing downstream re-checks these values.
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from gurpa.tomlfile import InputError, read_toml

GRID_M = 5e-9  # manufacturing grid of SG13G2, 5 nm

# cap_cmim limits of the kit: MIM.a min width 1.14 um, MIM.g max area 5625 um2 per device.
CMIM_MIN_SIDE_M = 1.14e-6
CMIM_MAX_AREA_M2 = 5625e-12
# narrowest unit of the array
# two 1.0 um Metal4 wires 0.3 um apart run under each plate, with their via drops 0.2 um inside the plate's Metal5,
# which reaches 0.6 um beyond the MIM on each side, so unit_w >= 2 x 1.0 + 0.3 + 2 x 0.2 - 2 x 0.6 = 1.5 um
# (gurpa/geometry/caparray.py, held by tests/test_layout.py)
UNIT_MIN_W_M = 1.5e-6


class DesignError(InputError):
    """A design file that cannot be used: file, key and reason."""


@dataclass(frozen=True)
class CapArray:
    """The CFCS capacitor array of one stage: C1 and C2 per side as cap_cmim units in common centroid.

    The active units fill a rows x cols grid; one ring of dummy units surrounds it. Columns are assigned
    to the sides P N N P over the left half, and the right half is the point mirror of the left with the
    sides exchanged. Each capacitor's units in a half are point-mirrored pairs about that half's centre, so
    every capacitor's centroid is the array centre.
    """

    unit_w: float  # m, cap_cmim width
    unit_l: float  # m, cap_cmim length
    c1_units: int  # units of C1 per side
    c2_units: int  # units of C2 per side
    rows: int  # active rows
    cols: int  # active columns
    dummy_rings: int  # rings of dummy units round the active grid
    guard_w: float  # m, width of the p+ guard ring (Activ)
    guard_space: float  # m, space from the array's outermost metal to the guard ring

    @property
    def unit_area_um2(self) -> float:
        return self.unit_w * self.unit_l * 1e12


# Device roles of the two-stage opamp (architecture, section 6): NMOS-input telescopic first stage, PMOS common-source
# second stage with an NMOS current sink, Miller capacitor with a nulling resistor. Each paired device is one of
# the two sides; m_tail is the one tail device. role -> model the role must use.
OPAMP_DEVICES: dict[str, str] = {
    "m_in": "sg13_hv_nmos",     # input pair
    "m_ncas": "sg13_hv_nmos",   # NMOS cascode over the input pair
    "m_pcas": "sg13_hv_pmos",   # PMOS cascode under the load
    "m_load": "sg13_hv_pmos",   # PMOS current-source load of the first stage (gate from its CMFB)
    "m_tail": "sg13_hv_nmos",   # tail current source, 2 x i1
    "m_cs": "sg13_hv_pmos",     # second-stage common-source device
    "m_sink": "sg13_hv_nmos",   # second-stage current sink (gate from its CMFB)
}
FIRST_STAGE = ("m_in", "m_ncas", "m_pcas", "m_load")   # carry i1 each; m_tail carries 2 i1; m_cs, m_sink i2
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")

# Devices of the opamp besides the signal path (gurpa/sizing/bias.py sizes them; gurpa/circuits/opamp.py names
# their nets): the bias mirrors fed from IBIAS, the two CMFB circuits and the PHI1 reset switches with their
# inverter. role -> model.
BIAS_DEVICES: dict[str, str] = {
    "m_ref": "sg13_hv_nmos",     # diode on IBIAS: VBN (a replica of m_tail)
    "m_bsink": "sg13_hv_nmos",   # sinks of the bias branches from VBN (replicas of m_tail)
    "m_bp": "sg13_hv_pmos",      # diode VBP and the source of the VBNC branch
    "m_bnc": "sg13_hv_nmos",     # diode VBNC, the NMOS cascode gate
    "m_bpc": "sg13_hv_pmos",     # diode VBPC, the PMOS cascode gate
    "m_rx": "sg13_hv_pmos",      # diode VRX, the first stage's common-mode reference (a replica of m_cs)
    "m_c1tail": "sg13_hv_nmos",  # CMFB1: the two tails of the differential-difference pair
    "m_c1pair": "sg13_hv_nmos",  # CMFB1: the four input devices (X+, X- against VRX)
    "m_c1dio": "sg13_hv_pmos",   # CMFB1: the two diode loads; VCF1 drives m_load (a replica of m_load)
    "m_c2tail": "sg13_hv_pmos",  # CMFB2: tail
    "m_c2pair": "sg13_hv_pmos",  # CMFB2: pair (sensed output common mode against VCMO)
    "m_c2dio": "sg13_hv_nmos",   # CMFB2: the two diode loads; VCF2 drives m_sink (a replica of m_sink)
    "m_sx": "sg13_hv_pmos",      # PHI1 switch between X+ and X-
    "m_so": "sg13_hv_nmos",      # PHI1 switch between VOUTP and VOUTN
    "m_invp": "sg13_hv_pmos",    # PHI1 inverter, PMOS
    "m_invn": "sg13_hv_nmos",    # PHI1 inverter, NMOS
}
# Resistors of the opamp: role -> kit model. r_z nulls the Miller zero; r_s senses the output common mode.
RESISTORS: dict[str, str] = {"r_z": "rppd", "r_s": "rhigh"}
# Capacitors of the bias part: c_s across each sense resistor (the output CMFB's sense as a divider at high frequency).
BIAS_CAPS: dict[str, str] = {"c_s": "cap_cmim"}
# Sheet and end resistance of the kit's models (resistors_mod.lib and cornerRES.lib, typical): R = rsh l / (w + dw)
# + 2 rzspec / w, where dw adds the subckt's weff offset and the r3_cmc model's xw (rppd +0.006 + 0.006 um, rhigh
# -0.04 - 0.04 um). ngspice res_typ, 27 C: rppd 1 x 5.325 um 1439 ohm against 1438 ohm from this formula.
RES_MODEL = {"rppd": {"rsh": 260.0, "rzspec": 35e-6, "dw": 0.012e-6},
             "rhigh": {"rsh": 1360.0, "rzspec": 80e-6, "dw": -0.08e-6}}


def resistor_ohm(model: str, w: float, l: float) -> float:
    """Nominal resistance of a straight kit resistor (no bend) from the model's typical sheet and end figures."""
    p = RES_MODEL[model]
    return p["rsh"] * l / (w + p["dw"]) + 2 * p["rzspec"] / w


def branch_current(role: str, i1: float, i2: float) -> float:
    """Drain current (A) of one device of that role: the tail carries both first-stage branches."""
    if role not in OPAMP_DEVICES:
        raise KeyError(f"no opamp role {role!r}")
    return 2 * i1 if role == "m_tail" else (i1 if role in FIRST_STAGE else i2)
# L range of the kit's hv models (architecture, section 4); W per finger 0.30..10 um (the model's range).
L_RANGE_M = {"sg13_hv_nmos": (0.45e-6, 10e-6), "sg13_hv_pmos": (0.40e-6, 10e-6)}
W_FINGER_RANGE_M = (0.30e-6, 10e-6)
RES_MIN_W_M = 0.5e-6   # rppd and rhigh minimum width (the models' default)


@dataclass(frozen=True)
class Device:
    """One MOS device as drawn: model, total width w, length l, fingers nf, multiplier m."""

    model: str
    w: float  # m, total width of one instance (all fingers)
    l: float  # m
    nf: int   # fingers
    m: int    # multiplier (parallel instances)

    @property
    def area_um2(self) -> float:
        """Gate area W*L*m in um2."""
        return self.w * self.l * self.m * 1e12


@dataclass(frozen=True)
class Opamp:
    """The stage's opamp as sized: devices by role, branch currents, Miller capacitor and nulling resistor."""

    devices: dict  # role -> Device, the roles of OPAMP_DEVICES
    i1: float      # A, first-stage branch current per side (the tail carries 2 x i1)
    i2: float      # A, second-stage current per side
    cc_w: float    # m, width of the Miller cap_cmim, one per side
    cc_l: float    # m, length of the Miller cap_cmim
    rz: float      # ohm, nulling resistor in series with each Miller capacitor

    @property
    def cc_f(self) -> float:
        """Nominal Miller capacitance from the cap_cmim model (1.5 fF/um2, 40 aF/um of perimeter), F."""
        return cmim_f(self.cc_w, self.cc_l)


def cmim_f(w: float, l: float) -> float:
    """Nominal cap_cmim capacitance (capacitors_mod.lib: CJ = 1.5 fF/um2, CJSW = 40 aF/um of perimeter), F."""
    return 1.5e-3 * w * l + 40e-12 * 2 * (w + l)


@dataclass(frozen=True)
class Resistor:
    """A kit resistor as drawn: model, width w, length l (straight, no bend)."""

    model: str
    w: float
    l: float

    @property
    def ohm(self) -> float:
        return resistor_ohm(self.model, self.w, self.l)


@dataclass(frozen=True)
class Bias:
    """The opamp's bias and CMFB devices (BIAS_DEVICES), their currents and resistors (RESISTORS)."""

    ibias: float       # A, into the IBIAS port
    i_branch: float    # A, each bias branch (VBP, VBNC, VBPC, VRX)
    i_cmfb1: float     # A, each tail of CMFB1
    i_cmfb2: float     # A, the tail of CMFB2
    devices: dict      # role -> Device
    resistors: dict    # role -> Resistor
    caps: dict         # role -> (w, l) of a cap_cmim, m


@dataclass(frozen=True)
class StageDesign:
    """A stage's design. Parts are added as they are built (switches, logic, bootstrap)."""

    caparray: CapArray
    opamp: Opamp
    source: str = ""
    bias: Bias | None = None
    switches: dict | None = None   # role -> Device, the stage's switches (gurpa/sizing/switches.py)
    switch_kinds: dict | None = None   # node -> "nmos", "pmos" or "tg"
    drivers: dict | None = None    # driver -> [(nmos, pmos), ...] first inverter to last; "gate" -> [(nmos, pmos)]


# key -> (type, kind) ; kind "length" is an SI length on the grid, "count" a positive integer
_CAPARRAY_KEYS: dict[str, tuple[type, str]] = {
    "unit_w": (float, "length"),
    "unit_l": (float, "length"),
    "c1_units": (int, "count"),
    "c2_units": (int, "count"),
    "rows": (int, "count"),
    "cols": (int, "count"),
    "dummy_rings": (int, "count"),
    "guard_w": (float, "length"),
    "guard_space": (float, "length"),
}
assert list(_CAPARRAY_KEYS) == [f.name for f in dataclasses.fields(CapArray)]

_TOP_TABLES = {"caparray", "opamp"}
_OPTIONAL_TABLES = {"bias", "switches", "logic"}
_BIAS_KEYS: dict[str, tuple[type, str]] = {
    "ibias": (float, "current"),
    "i_branch": (float, "current"),
    "i_cmfb1": (float, "current"),
    "i_cmfb2": (float, "current"),
}
_RESISTOR_KEYS: dict[str, tuple[type, str]] = {
    "model": (str, "resistor"),
    "w": (float, "length"),
    "l": (float, "length"),
}
# The stage's switches by node (gurpa/sizing/switches.py): each an NMOS, a PMOS or a transmission gate ("tg"),
# whichever meets its R_on rule with the least gate area; the design names the kind and holds NODE_n, NODE_p.
SWITCH_NODES = ("s_in", "s_top", "s_fb", "s_refp", "s_refn")
SWITCH_KINDS = {"nmos": ("n",), "pmos": ("p",), "tg": ("n", "p")}
SWITCH_DEVICES: dict[str, str] = {f"{node}_{t}": {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[t]
                                  for node in SWITCH_NODES for t in "np"}
# The drivers of the switch gates: inverters first to last, each as DRIVER_k_n and DRIVER_k_p from 1.
DRIVERS = ("drv_in", "drv_top", "drv_fb", "drv_ref")
DRIVER_MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
# the logic gates' devices (inverters, AOI22, NAND2, NAND3 at one size)
LOGIC_GATES = {"gate_n": "sg13_hv_nmos", "gate_p": "sg13_hv_pmos"}

_DEVICE_KEYS: dict[str, tuple[type, str]] = {
    "model": (str, "model"),
    "w": (float, "length"),
    "l": (float, "length"),
    "nf": (int, "count"),
    "m": (int, "count"),
}
_OPAMP_KEYS: dict[str, tuple[type, str]] = {
    "i1": (float, "current"),
    "i2": (float, "current"),
    "cc_w": (float, "length"),
    "cc_l": (float, "length"),
    "rz": (float, "resistance"),
}


def _on_grid(value: float) -> bool:
    steps = value / GRID_M
    return abs(steps - round(steps)) < 1e-6


def _check_value(path: Path, key: str, value: object, typ: type, kind: str) -> None:
    # bool is a subclass of int in Python: refuse it explicitly
    if typ is str:
        if not isinstance(value, str):
            raise DesignError(path, key, f"must be a string, got {type(value).__name__} {value!r}")
        if kind == "model" and value not in MODELS:
            raise DesignError(path, key, f"unknown model {value!r}: the design uses {', '.join(MODELS)}")
        if kind == "resistor" and value not in RES_MODEL:
            raise DesignError(path, key, f"unknown resistor model {value!r}: the design uses "
                                         f"{', '.join(RES_MODEL)}")
        return
    if isinstance(value, bool) or not isinstance(value, typ):
        raise DesignError(path, key, f"must be {'an SI float' if typ is float else 'an integer'}, "
                                     f"got {type(value).__name__} {value!r}")
    if typ is float and not math.isfinite(value):
        raise DesignError(path, key, f"must be a finite SI float, got {value!r}")
    if value <= 0:
        raise DesignError(path, key, f"must be positive, got {value!r}")
    if kind == "length" and not _on_grid(value):
        raise DesignError(path, key, f"{value!r} m is off the 5 nm grid")


def _check_caparray(path: Path, c: CapArray) -> None:
    p = "caparray."
    for key in ("unit_w", "unit_l"):
        if getattr(c, key) < CMIM_MIN_SIDE_M:
            raise DesignError(path, p + key, f"{getattr(c, key) * 1e6:.3f} um is under the cmim minimum of 1.14 um")
    if c.unit_w < UNIT_MIN_W_M * (1 - 1e-9):
        raise DesignError(path, p + "unit_w", f"{c.unit_w * 1e6:.3f} um is under the 1.5 um that the two "
                                              f"bottom-plate wires under each plate need")
    if c.unit_w * c.unit_l > CMIM_MAX_AREA_M2 * (1 + 1e-9):
        raise DesignError(path, p + "unit_w", f"unit area {c.unit_area_um2:.1f} um2 is over the cmim maximum "
                                              f"of 5625 um2")
    if c.dummy_rings != 1:
        raise DesignError(path, p + "dummy_rings", f"{c.dummy_rings} rings: the generator and the common-centroid "
                                                   f"check draw and check exactly one ring")
    for key in ("c1_units", "c2_units"):
        if getattr(c, key) % 4:
            raise DesignError(path, p + key, f"{getattr(c, key)} units cannot make a common centroid: each "
                                             f"capacitor is built from point-mirrored pairs in both halves, so "
                                             f"the count must be a multiple of 4")
    if c.cols % 8:
        raise DesignError(path, p + "cols", f"{c.cols} columns cannot make a common centroid: the side pattern "
                                            f"P N N P in each half needs a multiple of 8 columns")
    if c.rows * c.cols != 2 * (c.c1_units + c.c2_units):
        raise DesignError(path, p + "rows", f"{c.rows} x {c.cols} = {c.rows * c.cols} positions cannot hold "
                                            f"2 x ({c.c1_units} + {c.c2_units}) = "
                                            f"{2 * (c.c1_units + c.c2_units)} active units exactly")


def _check_device(path: Path, role: str, d: Device, prefix: str = "opamp", roles: dict | None = None) -> None:
    p = f"{prefix}.{role}."
    want = (roles or OPAMP_DEVICES)[role]
    if d.model != want:
        raise DesignError(path, p + "model", f"{d.model} cannot serve as {role}: the role takes {want}")
    lo, hi = L_RANGE_M[d.model]
    if not lo * (1 - 1e-9) <= d.l <= hi * (1 + 1e-9):
        raise DesignError(path, p + "l", f"{d.l * 1e6:.3f} um is outside the {d.model} range "
                                         f"{lo * 1e6:.2f}..{hi * 1e6:.0f} um")
    wf = d.w / d.nf
    if not W_FINGER_RANGE_M[0] * (1 - 1e-9) <= wf <= W_FINGER_RANGE_M[1] * (1 + 1e-9):
        raise DesignError(path, p + "w", f"{wf * 1e6:.3f} um per finger is outside the model's 0.30..10 um")
    if not _on_grid(wf):
        raise DesignError(path, p + "w", f"{wf!r} m per finger ({d.nf} fingers) is off the 5 nm grid")


def _check_opamp(path: Path, o: Opamp) -> None:
    for key in ("cc_w", "cc_l"):
        if getattr(o, key) < CMIM_MIN_SIDE_M:
            raise DesignError(path, f"opamp.{key}", f"{getattr(o, key) * 1e6:.3f} um is under the cmim minimum "
                                                    f"of 1.14 um")
    if o.cc_w * o.cc_l > CMIM_MAX_AREA_M2 * (1 + 1e-9):
        raise DesignError(path, "opamp.cc_w", f"Miller cmim area {o.cc_w * o.cc_l * 1e12:.1f} um2 is over the "
                                              f"cmim maximum of 5625 um2")


def _load_table(path: Path, raw: dict, prefix: str, keys: dict[str, tuple[type, str]]) -> dict:
    for key in raw:
        if key not in keys:
            raise DesignError(path, f"{prefix}.{key}", "unknown key")
    values = {}
    for key, (typ, kind) in keys.items():
        if key not in raw:
            raise DesignError(path, f"{prefix}.{key}", "missing key")
        _check_value(path, f"{prefix}.{key}", raw[key], typ, kind)
        values[key] = raw[key]
    return values


def _load_opamp(path: Path, raw: dict) -> Opamp:
    scalars = {k: v for k, v in raw.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in raw.items() if isinstance(v, dict)}
    for key in tables:
        if key not in OPAMP_DEVICES:
            raise DesignError(path, f"opamp.{key}", "unknown key")
    values = _load_table(path, scalars, "opamp", _OPAMP_KEYS)
    devices = {}
    for role in OPAMP_DEVICES:
        if role not in tables:
            raise DesignError(path, f"opamp.{role}", "missing table")
        dev = Device(**_load_table(path, tables[role], f"opamp.{role}", _DEVICE_KEYS))
        _check_device(path, role, dev)
        devices[role] = dev
    opamp = Opamp(devices=devices, **values)
    _check_opamp(path, opamp)
    return opamp


def _load_devices(path: Path, tables: dict, prefix: str, roles: dict) -> dict:
    for key in tables:
        if key not in roles:
            raise DesignError(path, f"{prefix}.{key}", "unknown key")
    devices = {}
    for role in roles:
        if role not in tables:
            raise DesignError(path, f"{prefix}.{role}", "missing table")
        if not isinstance(tables[role], dict):
            raise DesignError(path, f"{prefix}.{role}", "must be a table")
        dev = Device(**_load_table(path, tables[role], f"{prefix}.{role}", _DEVICE_KEYS))
        _check_device(path, role, dev, prefix, roles)
        devices[role] = dev
    return devices


def _load_bias(path: Path, raw: dict) -> Bias:
    scalars = {k: v for k, v in raw.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in raw.items() if isinstance(v, dict)}
    values = _load_table(path, scalars, "bias", _BIAS_KEYS)
    res_raw = {k: tables.pop(k) for k in list(tables) if k in RESISTORS}
    cap_raw = {k: tables.pop(k) for k in list(tables) if k in BIAS_CAPS}
    devices = _load_devices(path, tables, "bias", BIAS_DEVICES)
    resistors = {}
    for role, model in RESISTORS.items():
        if role not in res_raw:
            raise DesignError(path, f"bias.{role}", "missing table")
        r = Resistor(**_load_table(path, res_raw[role], f"bias.{role}", _RESISTOR_KEYS))
        if r.model != model:
            raise DesignError(path, f"bias.{role}.model", f"{r.model} cannot serve as {role}: the role takes {model}")
        if r.w < RES_MIN_W_M * (1 - 1e-9):
            raise DesignError(path, f"bias.{role}.w", f"{r.w * 1e6:.3f} um is under the kit's 0.5 um minimum")
        resistors[role] = r
    caps = {}
    for role, model in BIAS_CAPS.items():
        if role not in cap_raw:
            raise DesignError(path, f"bias.{role}", "missing table")
        v = _load_table(path, cap_raw[role], f"bias.{role}", {"model": (str, "model"), "w": (float, "length"),
                                                                "l": (float, "length")})
        if v["model"] != model:
            raise DesignError(path, f"bias.{role}.model", f"{v['model']} cannot serve as {role}: the role takes {model}")
        for key in ("w", "l"):
            if v[key] < CMIM_MIN_SIDE_M:
                raise DesignError(path, f"bias.{role}.{key}", f"{v[key] * 1e6:.3f} um is under the cmim minimum "
                                                               f"of 1.14 um")
        caps[role] = (v["w"], v["l"])
    return Bias(devices=devices, resistors=resistors, caps=caps, **values)


def load_design(path: str | Path) -> StageDesign:
    """Load and check a design file; raise DesignError naming the file, key and reason."""
    path = Path(path)
    data = read_toml(path, DesignError)

    for key in data:
        if key not in _TOP_TABLES | _OPTIONAL_TABLES:
            raise DesignError(path, key, "unknown key")
    for key in _OPTIONAL_TABLES & set(data):
        if not isinstance(data[key], dict):
            raise DesignError(path, key, "must be a table")
    for key in sorted(_TOP_TABLES):
        if key not in data:
            raise DesignError(path, key, "missing table")
        if not isinstance(data[key], dict):
            raise DesignError(path, key, "must be a table")

    caparray = CapArray(**_load_table(path, data["caparray"], "caparray", _CAPARRAY_KEYS))
    _check_caparray(path, caparray)
    opamp = _load_opamp(path, data["opamp"])
    bias = _load_bias(path, data["bias"]) if "bias" in data else None
    switches = kinds = drivers = None
    if "switches" in data:
        kinds, switches = _load_switches(path, data["switches"])
    if "logic" in data:
        drivers = _load_drivers(path, data["logic"])
    return StageDesign(caparray=caparray, opamp=opamp, source=str(path), bias=bias, switches=switches,
                       switch_kinds=kinds, drivers=drivers)


def _load_switches(path: Path, raw: dict) -> tuple[dict, dict]:
    kinds = {k: v for k, v in raw.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in raw.items() if isinstance(v, dict)}
    for key in kinds:
        if key not in SWITCH_NODES:
            raise DesignError(path, f"switches.{key}", "unknown key")
    roles = {}
    for node in SWITCH_NODES:
        if node not in kinds:
            raise DesignError(path, f"switches.{node}", "missing key")
        if kinds[node] not in SWITCH_KINDS:
            raise DesignError(path, f"switches.{node}", f"{kinds[node]!r} is no switch kind: nmos, pmos or tg")
        for t in SWITCH_KINDS[kinds[node]]:
            roles[f"{node}_{t}"] = SWITCH_DEVICES[f"{node}_{t}"]
    return kinds, _load_devices(path, tables, "switches", roles)


def _load_drivers(path: Path, raw: dict) -> dict:
    roles = dict(LOGIC_GATES)
    for key in raw:
        if key in LOGIC_GATES:
            continue
        drv, _, rest = key.rpartition("_")
        if drv not in DRIVERS or rest[:-1] == "" or not rest[:-1].isdigit() or rest[-1] not in DRIVER_MODELS:
            raise DesignError(path, f"logic.{key}", "unknown key")
        roles[key] = DRIVER_MODELS[rest[-1]]
    for drv in DRIVERS:
        count = sum(1 for k in roles if k.startswith(drv + "_"))
        want = {f"{drv}_{k}{t}" for k in range(1, count // 2 + 1) for t in "np"}
        missing = sorted(want - set(roles)) or ([f"{drv}_1n"] if count == 0 else [])
        if missing or count % 2:
            raise DesignError(path, f"logic.{missing[0] if missing else drv}", "missing table")
    devices = _load_devices(path, raw, "logic", roles)
    gates = {"gate": [(devices["gate_n"], devices["gate_p"])]}
    return gates | {drv: [(devices[f"{drv}_{k}n"], devices[f"{drv}_{k}p"])
                  for k in range(1, sum(1 for r in roles if r.startswith(drv + "_")) // 2 + 1)] for drv in DRIVERS}
