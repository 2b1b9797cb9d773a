"""Typed specification of a stage (StageSpec), loaded from specs/*.toml and checked on load.

Quantities are SI floats (V, Hz, s, F, A, m2); gains in dB, phases in degrees, fractions as such; counts are
integers. The file holds exactly the tables stage, timing, load, limits and an array of corner tables, and each
table exactly the keys of specs/stage1.toml. A fault in the file is a SpecError that names the file, the key
("stage.vref", "limits.noise_max", "corner[2].cap"; corner indices count from 0 in file order) and the reason.
The corners and limits of specs/stage1.toml are those of the locked signoff/cfcs_stage1.limits.toml;
tests/test_spec.py holds the two equal. Nothing downstream re-checks these values.
"""

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

from gurpa.tomlfile import InputError, read_toml

VDD_MAX_V = 3.3  # V, supply limit of the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos)
TEMP_MIN_C = -55.0  # C, lowest corner temperature accepted
TEMP_MAX_C = 175.0  # C, highest corner temperature accepted
PHASE_MAX_DEG = 180.0  # deg, a phase margin is under 180 deg

# Sections of the kit's cornerMOShv.lib: .LIB mos_tt, mos_ss, mos_ff, mos_sf, mos_fs.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# Sections of cornerRES.lib (res_typ, res_bcs, res_wcs) and cornerCAP.lib (cap_typ, cap_bcs, cap_wcs).
RC_CORNERS = ("typ", "bcs", "wcs")
# cornerCAP.lib: cap_carea = 1.5E-15 in cap_typ, 0.9*1.5E-15 in cap_bcs, 1.1*1.5E-15 in cap_wcs (F/um2 of cap_cmim).
CAP_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class SpecError(InputError):
    """A specification file that cannot be used: file, key and reason."""


@dataclass(frozen=True)
class CornerSpec:
    """One sign-off corner: MOS process section, supply, temperature, resistor and capacitor sections."""

    name: str
    process: str  # tt, ss, ff, sf, fs
    vdd: float  # V
    temp: float  # C
    res: str  # typ, bcs, wcs
    cap: str  # typ, bcs, wcs

    @property
    def mos_lib(self) -> str:
        """Section of cornerMOShv.lib, e.g. mos_ss."""
        return "mos_" + self.process

    @property
    def cap_factor(self) -> float:
        """cap_cmim area capacitance of the corner over typical: typ 1.0, bcs 0.9, wcs 1.1."""
        return CAP_FACTORS[self.cap]

    @property
    def kelvin(self) -> float:
        return self.temp + 273.15


@dataclass(frozen=True)
class Limits:
    """Specification rows that the sizer designs to; units as in specs/stage1.toml."""

    opamp_gain_min: float  # dB, opamp DC gain, every corner
    settle_error_max: float  # fraction of G_before * 2 V at the end of the settle window
    noise_max: float  # V rms, sampled noise referred to the converter input
    supply_current_max: float  # A, average VDD current at tt
    phase_margin_min: float  # deg, differential loop
    cm_phase_margin_min: float  # deg, common-mode loop
    area_max: float  # m2, stage layout area
    sndr_shaped_min: float  # dB, 15-stage SNDR at the OSR with mismatch shaping (stretch row)
    noise_samples: int  # held samples of the noise bench
    mc_samples: int  # fixed-seed mismatch samples of the mc bench


@dataclass(frozen=True)
class StageSpec:
    """A stage's specification: operating point, timing, load, limits and sign-off corners."""

    name: str
    supply: float  # V, nominal VDD
    clock: float  # Hz, conversion rate
    full_scale: float  # V, peak to peak, differential
    vref: float  # V, differential reference
    vcm_in: float  # V, input and reference common mode
    vcmi: float  # V, top-plate reset level (opamp input common mode)
    vcmo: float  # V, output common mode
    gain_before: float  # gain from the converter input to this stage's input
    osr: int  # oversampling ratio of the converter
    settle_window: float  # s, PHI2 rising to the next stage's sampling edge
    next_scale: float  # next stage's capacitors over this stage's
    limits: Limits
    corners: tuple[CornerSpec, ...]
    source: str = ""

    def corner(self, name: str) -> CornerSpec:
        """The corner of that name; SpecError naming the corner if the spec has none."""
        for c in self.corners:
            if c.name == name:
                return c
        raise SpecError(self.source, "corner", f"no corner named {name!r}; the corners are "
                                               f"{', '.join(c.name for c in self.corners)}")


# table -> key -> type; the keys of specs/stage1.toml in file order
_TABLES: dict[str, dict[str, type]] = {
    "stage": {
        "name": str, "supply": float, "clock": float, "full_scale": float, "vref": float, "vcm_in": float,
        "vcmi": float, "vcmo": float, "gain_before": float, "osr": int,
    },
    "timing": {"settle_window": float},
    "load": {"next_scale": float},
    "limits": {
        "opamp_gain_min": float, "settle_error_max": float, "noise_max": float, "supply_current_max": float,
        "phase_margin_min": float, "cm_phase_margin_min": float, "area_max": float, "sndr_shaped_min": float,
        "noise_samples": int, "mc_samples": int,
    },
}
_CORNER_KEYS: dict[str, type] = {"name": str, "process": str, "vdd": float, "temp": float, "res": str, "cap": str}
_TOP = (*_TABLES, "corner")

# Quantities that may be zero or negative: the temperature alone (checked against its own range).
_SIGNED = {"corner.temp"}

assert [k for t in ("stage", "timing", "load") for k in _TABLES[t]] + ["limits", "corners", "source"] == \
    [f.name for f in dataclasses.fields(StageSpec)]
assert list(_TABLES["limits"]) == [f.name for f in dataclasses.fields(Limits)]
assert list(_CORNER_KEYS) == [f.name for f in dataclasses.fields(CornerSpec)]


def _check_value(path: Path, key: str, value: object, typ: type, signed: bool) -> None:
    if typ is str:
        if not isinstance(value, str):
            raise SpecError(path, key, f"must be a string, got {type(value).__name__} {value!r}")
        return
    # bool is a subclass of int in Python: refuse it explicitly
    if isinstance(value, bool) or not isinstance(value, typ):
        raise SpecError(path, key, f"must be {'an SI float' if typ is float else 'an integer'}, "
                                   f"got {type(value).__name__} {value!r}")
    if typ is float and not math.isfinite(value):
        raise SpecError(path, key, f"must be a finite SI float, got {value!r}")
    if not signed and value <= 0:
        raise SpecError(path, key, f"must be positive, got {value!r}")


def _read_table(path: Path, prefix: str, raw: dict, keys: dict[str, type], kind: str) -> dict:
    for key in raw:
        if key not in keys:
            raise SpecError(path, f"{prefix}.{key}", "unknown key")
    values = {}
    for key, typ in keys.items():
        if key not in raw:
            raise SpecError(path, f"{prefix}.{key}", "missing key")
        _check_value(path, f"{prefix}.{key}", raw[key], typ, f"{kind}.{key}" in _SIGNED)
        values[key] = raw[key]
    return values


def _check_name(path: Path, key: str, name: str) -> None:
    if not _NAME.fullmatch(name):
        raise SpecError(path, key, f"{name!r} is not a name: letters, digits and underscores, a letter first")


def _check_stage(path: Path, v: dict) -> None:
    _check_name(path, "stage.name", v["name"])
    if v["supply"] > VDD_MAX_V:
        raise SpecError(path, "stage.supply", f"{v['supply']!r} V is over the {VDD_MAX_V} V limit of the "
                                              f"kit's 3.3 V devices")
    for key in ("vcm_in", "vcmi", "vcmo"):
        if not 0 < v[key] < v["supply"]:
            raise SpecError(path, f"stage.{key}", f"{v[key]!r} V is outside (0, supply = {v['supply']!r} V)")
    half_period = 1 / (2 * v["clock"])
    if not v["settle_window"] < half_period:
        raise SpecError(path, "timing.settle_window", f"{v['settle_window'] * 1e9:.4g} ns is not under half the "
                                                      f"clock period, {half_period * 1e9:.4g} ns at "
                                                      f"{v['clock'] * 1e-6:.4g} MHz")
    if not v["next_scale"] <= 1:
        raise SpecError(path, "load.next_scale", f"must lie in (0, 1], got {v['next_scale']!r}")


def _check_limits(path: Path, v: dict) -> None:
    if not v["settle_error_max"] < 1:
        raise SpecError(path, "limits.settle_error_max", f"must lie in (0, 1), got {v['settle_error_max']!r}")
    for key in ("phase_margin_min", "cm_phase_margin_min"):
        if not v[key] < PHASE_MAX_DEG:
            raise SpecError(path, f"limits.{key}", f"{v[key]!r} deg is not under {PHASE_MAX_DEG:g} deg")


def _check_corner(path: Path, p: str, v: dict) -> None:
    _check_name(path, f"{p}.name", v["name"])
    if v["process"] not in PROCESSES:
        raise SpecError(path, f"{p}.process", f"must be one of {', '.join(PROCESSES)} (sections mos_* of "
                                              f"cornerMOShv.lib), got {v['process']!r}")
    if v["vdd"] > VDD_MAX_V:
        raise SpecError(path, f"{p}.vdd", f"{v['vdd']!r} V is over the {VDD_MAX_V} V limit of the kit's "
                                          f"3.3 V devices")
    if not TEMP_MIN_C <= v["temp"] <= TEMP_MAX_C:
        raise SpecError(path, f"{p}.temp", f"{v['temp']!r} C is outside {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
    for key, lib in (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib")):
        if v[key] not in RC_CORNERS:
            raise SpecError(path, f"{p}.{key}", f"must be one of {', '.join(RC_CORNERS)} (sections {key}_* of "
                                                f"{lib}), got {v[key]!r}")


def load_spec(path: str | Path) -> StageSpec:
    """Load and check a specification file; raise SpecError naming the file, key and reason."""
    path = Path(path)
    data = read_toml(path, SpecError)

    for key in data:
        if key not in _TOP:
            raise SpecError(path, key, "unknown key")
    for key in _TOP:
        if key not in data:
            raise SpecError(path, key, "missing table")
    for key in _TABLES:
        if not isinstance(data[key], dict):
            raise SpecError(path, key, "must be a table")
    raw_corners = data["corner"]
    if not isinstance(raw_corners, list) or not all(isinstance(c, dict) for c in raw_corners):
        raise SpecError(path, "corner", "must be an array of tables ([[corner]])")
    if not raw_corners:
        raise SpecError(path, "corner", "at least one corner is needed")

    v = {}
    for table, keys in _TABLES.items():
        v[table] = _read_table(path, table, data[table], keys, table)
    flat = {**v["stage"], **v["timing"], **v["load"]}
    _check_stage(path, flat)
    _check_limits(path, v["limits"])

    corners = []
    seen: dict[str, int] = {}
    for i, raw in enumerate(raw_corners):
        p = f"corner[{i}]"
        c = _read_table(path, p, raw, _CORNER_KEYS, "corner")
        _check_corner(path, p, c)
        if c["name"] in seen:
            raise SpecError(path, f"{p}.name", f"duplicate corner name {c['name']!r}, also corner[{seen[c['name']]}]")
        seen[c["name"]] = i
        corners.append(CornerSpec(**c))

    return StageSpec(**flat, limits=Limits(**v["limits"]), corners=tuple(corners), source=str(path))
