"""Typed description of a stage design (StageDesign), loaded from designs/*.toml and checked on load.

Every length is an SI float in metres on the 5 nm grid; every count is an integer. A fault in the file is a
DesignError that names the file, the key and the reason. Nothing downstream re-checks these values.
"""

from __future__ import annotations

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID_M = 5e-9  # manufacturing grid of SG13G2, 5 nm

# cap_cmim limits of the kit: MIM.a min width 1.14 um, MIM.g max area 5625 um2 per device.
CMIM_MIN_SIDE_M = 1.14e-6
CMIM_MAX_AREA_M2 = 5625e-12
# The array's bottom-plate wiring (gurpa/layout/caparray_gds.py) runs two 1.0 um Metal4 wires, 0.3 um apart, under
# each plate, with their via drops 0.2 um inside the plate's Metal5, which reaches 0.6 um beyond the MIM on each
# side: unit_w >= 2 x 1.0 + 0.3 + 2 x 0.2 - 2 x 0.6 = 1.5 um. tests/test_layout.py holds the generator to it.
UNIT_MIN_W_M = 1.5e-6


class DesignError(ValueError):
    """A design file that cannot be used: file, key and reason."""

    def __init__(self, path: str | Path, key: str, reason: str):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}")


@dataclass(frozen=True)
class CapArray:
    """The CFCS capacitor array of one stage: C1 and C2 per side as cap_cmim units in common centroid.

    The active units fill a rows x cols grid; one ring of dummy units surrounds it. Columns are assigned
    to the sides P N N P (repeated, mirrored about the centre), and each unit pairs with its point mirror
    through the array centre, so every capacitor's centroid is the centre.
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


@dataclass(frozen=True)
class StageDesign:
    """A stage's design. Parts are added as they are built (opamp, switches, logic, bootstrap)."""

    caparray: CapArray
    source: str = ""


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

_TOP_TABLES = {"caparray"}


def _on_grid(value: float) -> bool:
    steps = value / GRID_M
    return abs(steps - round(steps)) < 1e-6


def _check_value(path: Path, key: str, value: object, typ: type, kind: str) -> None:
    # bool is a subclass of int in Python: refuse it explicitly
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
        if getattr(c, key) % 2:
            raise DesignError(path, p + key, f"{getattr(c, key)} units cannot make a common centroid: each "
                                             f"capacitor is built from point-mirrored pairs, so the count must be even")
    if c.cols % 4:
        raise DesignError(path, p + "cols", f"{c.cols} columns cannot make a common centroid: the side pattern "
                                            f"P N N P needs a multiple of 4 columns")
    if c.rows * c.cols != 2 * (c.c1_units + c.c2_units):
        raise DesignError(path, p + "rows", f"{c.rows} x {c.cols} = {c.rows * c.cols} positions cannot hold "
                                            f"2 x ({c.c1_units} + {c.c2_units}) = "
                                            f"{2 * (c.c1_units + c.c2_units)} active units exactly")


def load_design(path: str | Path) -> StageDesign:
    """Load and check a design file; raise DesignError naming the file, key and reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise DesignError(path, "(file)", f"cannot read: {exc.strerror or exc}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise DesignError(path, "(file)", f"not valid TOML: {exc}") from None

    for key in data:
        if key not in _TOP_TABLES:
            raise DesignError(path, key, "unknown key")
    for key in sorted(_TOP_TABLES):
        if key not in data:
            raise DesignError(path, key, "missing table")
        if not isinstance(data[key], dict):
            raise DesignError(path, key, "must be a table")

    raw = data["caparray"]
    for key in raw:
        if key not in _CAPARRAY_KEYS:
            raise DesignError(path, f"caparray.{key}", "unknown key")
    values = {}
    for key, (typ, kind) in _CAPARRAY_KEYS.items():
        if key not in raw:
            raise DesignError(path, f"caparray.{key}", "missing key")
        _check_value(path, f"caparray.{key}", raw[key], typ, kind)
        values[key] = raw[key]
    caparray = CapArray(**values)
    _check_caparray(path, caparray)
    return StageDesign(caparray=caparray, source=str(path))
