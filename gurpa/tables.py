"""Device tables of sg13_hv_nmos and sg13_hv_pmos: sweep decks, table build, loading and interpolation.

    python3 -m gurpa.tables build [--out build/tables] [--jobs N]
    python3 -m gurpa.tables case  [--out build/tables] [--case tests/cases/tables_nmos_tt27.csv]

One ngspice deck per (device, process/temperature pair, L), W = 10 um, ng = 1, models from cornerMOShv.lib. The
deck holds one device with its source at 0 V; its control block loops over VSB and VDS and, at each of the 24
pairs, runs 133 AC analyses at 1 MHz (one per VGS, for the gate current) and one DC sweep of VGS (for the
operating-point outputs). PMOS voltages are applied negative and written as magnitudes: vgs is VSG, vds is VSD,
vsb is VBS, and ID is positive. Each deck runs with `set num_threads=1` in its own folder
build/tables/run/NAME/ that holds the deck, the kit's .spiceinit, sweep.txt and ngspice.log.

Stored per point, arrays of shape (nL, nVSB, nVDS, nVGS):

| name   | unit | source |
|---|---|---|
| id_w   | A/m  | drain terminal current / W |
| gm_id  | 1/V  | PSP `gm` (derivative of the drain terminal current) / ID |
| gm_gds | 1    | PSP `gm` / PSP `gds` |
| cgg_gm | s    | Cgg / gm, Cgg = -Im(I(VG)) / (2 pi 1 MHz) with 1 V AC on the gate, drain, source, bulk AC grounded |
| vth    | V    | PSP `vth`, magnitude |
| vdsat  | V    | PSP `vdss`, magnitude |
| gamma  | 1    | PSP `sid` / (4 k T gm), T = temp_c + 273.15 K |

Cgg. The operating-point `cgg` of PSP 103 is the intrinsic part only. PSP's `fug` is gm / (2 pi (cgg + cgsol +
cgdol)) (psp103 PSP103_module.include): it counts the gate-source and gate-drain overlaps but not the gate-bulk
overlap CGBOV. Run: sg13_hv_nmos W 10 um, L 1 um, ng 1, VGS = VDS = 1 V, VSB = 0, mos_tt, 27 C, ngspice-45:

| figure | value |
|---|---|
| op `cgg` | 28.47 fF |
| gm / (2 pi fug), gm = 395.4 uS, fug = 1.725 GHz | 36.48 fF |
| -Im(I(VG)) / (2 pi f), 1 MHz | 36.75 fF |
| AC minus fug figure | 0.273 fF = lp_cgbov of the instance |

The AC gate current gives the plan's 36.7 fF total; the table uses it. For sg13_hv_pmos (L 1 um, VSG = VSD =
1.2 V, VBS = 0.5 V) lp_cgbov is 0 and both give 34.17 fF.

gamma. PSP's `sid` is the white channel thermal-noise density of the drain current. In the noise analysis PSP
splits it into the uncorrelated source "idid" = sid (1 - cigid^2) and the part "igig" that reaches the drain
through the induced-gate-noise node. Run: tests/cases/tables_gamma_noise.sp, sg13_hv_nmos L 1 um, VGS 1.0 V,
VDS 1.2 V, VSB 0, mos_tt, 27 C, ngspice `noise` at 100 MHz (fknee = 1.40 MHz): idid + igig = 5.391e-24 A^2/Hz
against sid = 5.391e-24 A^2/Hz, gamma = 0.816. The total drain noise of the device at 100 MHz is 5.693e-24
A^2/Hz: rgate (52 ohm for one 10 um finger) adds 1.38e-25, rbulk and rwell 8.8e-26, flicker 7.5e-26. The table
holds the channel part only.

gm/ID. tests/cases/tables_gm_fd.sp, same bias: (ID(1.005 V) - ID(0.995 V)) / 10 mV / ID(1.0 V) = 5.27145 1/V
against 5.27143 1/V in the table.

Tolerance. The decks set abstol = 1e-16 A, reltol = 1e-5. With ngspice's default abstol of 1e-12 A the nmos
drain current below about 1e-11 A depended on the sweep's history (mos_tt, 27 C, L 1 um, VDS 1.2 V: ID at VGS
0.15 V read 2.97 pA in the table sweep, 3.47 pA in a sweep from 0.1 V) and gm/ID rose to 32.5 1/V at 0.15 V
against 28.9 1/V at its maximum near threshold. With 1e-16 A both sweeps read 3.4995 pA; the table deck with
1e-15 A and with 1e-16 A, reltol 1e-5, wrote the same sweep.txt digits at VGS 0 .. 0.225 V.

Leakage. At low VSG and high VSD the pmos drain current is gate-induced drain leakage, which falls as VSG rises:
gm < 0 there, and gm_id, gm_gds, cgg_gm and gamma are negative. Build of this module: 533 (mos_ss 125 C) to 2222
(mos_ff -40 C) of the 28728 points of a pmos table, all at VSG <= 0.925 V; none in the nmos tables.

Look-up: multilinear in (L, VSB, VDS, VGS); a coordinate outside its axis is a TableError. `vgs_for` works on the
branch from the gm/ID maximum up to 3.3 V: the branch starts at the highest VGS below which gm/ID no longer rises
(branch_start). In each of the 12 built tables and each (L, VSB, VDS) that start is the curve's gm/ID maximum
(VGS 0.25 .. 1.2 V), and ID/W rises over the whole branch. VGS is linear between the two grid VGS points
around the crossing.

Build (python3 -m gurpa.tables build, 108 decks, this machine, ngspice-45):

| VSB points | jobs | wall | ngspice CPU, user + sys summed |
|---|---|---|---|
| 0, 0.5, 1.0 V | 8 (three runs) | 31 s .. 35 s | 195 s .. 204 s (3.2 .. 3.4 CPU-min) |
| 0, 0.5, 1.0 V | 2 | 100 s | 183 s (3.1 CPU-min) |
| 0, 0.5, 1.0, 2.0 V | 6 (run tables-2, doc/design_review.rst) | 42.9 s | 219 s (3.65 CPU-min, the Python side included) |

VSB 2.0 V serves the switch sizer (a transmission gate's channel reaches 2.05 V). The 3192 AC analyses take most
of a deck's time; ngspice reads /proc/meminfo at each analysis. With three VSB points, the tables of the 8-job and
the 2-job build were equal bit for bit.
"""

from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PAIRS: tuple[tuple[str, float], ...] = (
    ("mos_tt", 27.0),
    ("mos_tt", 125.0),
    ("mos_ss", 125.0),
    ("mos_ff", -40.0),
    ("mos_sf", 27.0),
    ("mos_fs", 27.0),
)
QUANTITIES = ("id_w", "gm_id", "gm_gds", "cgg_gm", "vth", "vdsat", "gamma")
AXES = ("l_um", "vsb", "vds", "vgs")

W_UM = 10.0
NG = 1
LIB = "cornerMOShv.lib"
VGS_STEP = 0.025
N_VGS = 133  # 0 .. 3.3 V
VGS = np.round(np.arange(N_VGS) * VGS_STEP, 6)
VDS = (0.2, 0.4, 0.8, 1.2, 1.65, 2.5)
VSB = (0.0, 0.5, 1.0, 2.0)
L_UM = {
    "sg13_hv_nmos": (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0),
    "sg13_hv_pmos": (0.40, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0),
}
AC_FREQ_HZ = 1e6
K_BOLTZMANN = 1.380649e-23  # J/K
CELSIUS_TO_K = 273.15

# sweep.txt columns, in the order the deck writes them (wrdata with wr_singlescale: the DC sweep's scale first)
SWEEP_COLUMNS = ("scale", "vgs", "vds", "vsb", "id", "gm", "gds", "vth", "vdsat", "sid", "cgg")
GRID_TOL = 1e-9  # a look-up this close to an axis end (V or um) is on the grid
AXIS_TOL = 1e-9  # file axes must match the build grid this closely

DECK = """\
* GURPA device table sweep: {device}, {process}, {temp_c:g} C, W = {w_um:g} um, L = {l_um:g} um, ng = {ng}
* Written by gurpa.tables.deck. Source at 0 V; sgn = {sgn:g} applies the voltages (negative for the pmos).
* Per (VSB, VDS): 133 AC analyses at {ac_freq:g} Hz, one per VGS, Cgg = -Im(I(VG))/(2 pi f);
* then one DC sweep of VGS for the PSP operating-point outputs. All written as magnitudes to sweep.txt.
* abstol 1e-16 A: at the default 1e-12 A the drain current below 1e-11 A depends on the sweep's history.
.lib {lib} {process}
.temp {temp_c:g}
.options abstol=1e-16 reltol=1e-5
XM1 d g 0 b {device} w={w_um:g}u l={l_um:g}u ng={ng} m=1
VD d 0 dc 0
VG g 0 dc 0 ac 1
VB b 0 dc 0
.control
set num_threads=1
set noaskquit
set wr_singlescale
set appendwrite
set numdgt=12
let sgn = {sgn:g}
let nvgs = {n_vgs}
compose vdsl values {vds_list}
compose vsbl values {vsb_list}
let cgac = vector(nvgs)
let j = 0
dowhile j < {n_vsb}
  let k = 0
  dowhile k < {n_vds}
    let vdv = sgn*vdsl[k]
    let vbv = -sgn*vsbl[j]
    alter vd dc = $&vdv
    alter vb dc = $&vbv
    delete all
    save i(vg)
    let n = 0
    dowhile n < nvgs
      let vgv = sgn*n*{vgs_step:g}
      alter vg dc = $&vgv
      ac lin 1 {ac_freq:g} {ac_freq:g}
      let const.cgac[n] = -imag(i(vg))/(2*pi*{ac_freq:g})
      destroy
      let n = n + 1
    end
    delete all
    save v(g) i(vd) {op_saves}
    dc vg 0 {vgs_stop:g} {vgs_step_signed:g}
    let vgs = sgn*v(g)
    let vds = 0*v(g) + vdsl[k]
    let vsb = 0*v(g) + vsbl[j]
    let id = -sgn*i(vd)
    let gm = {op}[gm]
    let gds = {op}[gds]
    let vth = abs({op}[vth])
    let vdsat = abs({op}[vdss])
    let sid = {op}[sid]
    let cgg = const.cgac
    wrdata sweep.txt vgs vds vsb id gm gds vth vdsat sid cgg
    destroy
    let k = k + 1
  end
  let j = j + 1
end
quit
.endc
.end
"""

# ngspice's routine lines, dropped from the stored log after the log is checked
_ROUTINE = re.compile(r"^(Doing analysis at TEMP|Using SPARSE|No\. of Data Rows|Reference value)")
_FATAL = re.compile(r"^(error|warning|fatal)|aborted|singular matrix|timestep too small|no such vector|"
                    r"not available|not found|invalid", re.I)


class TableError(ValueError):
    """A table that cannot be used: the file (or table), the key and the reason. An off-grid look-up, a missing
    file and a garbled file are TableErrors."""

    def __init__(self, where: str | Path, key: str | None = None, reason: str | None = None):
        self.where, self.key, self.reason = str(where), key, reason
        if key is None and reason is None:
            super().__init__(str(where))
        else:
            super().__init__(f"{where}: {key}: {reason}")


class BuildError(RuntimeError):
    """A table build that failed: names the deck."""


# ---------------------------------------------------------------------------------------------------------------
# names


def _temp_name(temp_c: float) -> str:
    return f"{float(temp_c):g}"


def _check_device_pair(device: str, process: str, temp_c: float) -> None:
    if device not in DEVICES:
        raise TableError(f"{device} {process} {_temp_name(temp_c)} C", "device",
                         f"{device!r} is not one of {', '.join(DEVICES)}")
    if (process, float(temp_c)) not in PAIRS:
        raise TableError(f"{device} {process} {_temp_name(temp_c)} C", "process",
                         f"({process!r}, {_temp_name(temp_c)} C) is not one of the pairs "
                         + ", ".join(f"({p}, {_temp_name(t)} C)" for p, t in PAIRS))


def table_path(root: str | Path, device: str, process: str, temp_c: float) -> Path:
    """ROOT/{device}_{process}_{temp}.npz, temp in C as %g: sg13_hv_nmos_mos_tt_27.npz, sg13_hv_pmos_mos_ff_-40.npz."""
    _check_device_pair(device, process, temp_c)
    return Path(root) / f"{device}_{process}_{_temp_name(temp_c)}.npz"


def deck_name(device: str, process: str, temp_c: float, l_um: float) -> str:
    return f"{device}_{process}_{_temp_name(temp_c)}_l{l_um:g}"


# ---------------------------------------------------------------------------------------------------------------
# the table and its look-up


def _bracket(axis: np.ndarray, x: float, where: str, key: str) -> tuple[int, float]:
    """Index i and weight t with x = (1 - t) axis[i] + t axis[i + 1]; TableError outside [axis[0], axis[-1]]."""
    if not math.isfinite(x):
        raise TableError(where, key, f"{x!r} is not a finite number")
    lo, hi = float(axis[0]), float(axis[-1])
    if x < lo - GRID_TOL or x > hi + GRID_TOL:
        raise TableError(where, key, f"{x:g} is outside the grid {lo:g} .. {hi:g}")
    if len(axis) == 1:
        return 0, 0.0
    x = min(max(x, lo), hi)
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), len(axis) - 2)
    t = (x - axis[i]) / (axis[i + 1] - axis[i])
    return i, float(t)


def branch_start(gm_id: np.ndarray) -> int:
    """Index of the gm/ID maximum that bounds the falling branch: from the top VGS down, gm/ID does not fall."""
    s = len(gm_id) - 1
    while s > 0 and gm_id[s - 1] >= gm_id[s]:
        s -= 1
    return s


@dataclass
class DeviceTable:
    """One device at one (process, temperature): axes and quantities of shape (nL, nVSB, nVDS, nVGS)."""

    device: str
    process: str
    temp_c: float
    w_um: float
    l_um: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict[str, np.ndarray] = field(repr=False)
    source: str = ""

    @property
    def where(self) -> str:
        return self.source or f"{self.device} {self.process} {_temp_name(self.temp_c)} C"

    def _quantity(self, name: str) -> np.ndarray:
        if name not in self.data:
            raise TableError(self.where, name, f"not a quantity of this table ({', '.join(self.data)})")
        return self.data[name]

    def curve(self, name: str, l_um: float, vds: float, vsb: float) -> np.ndarray:
        """The quantity over the VGS axis, interpolated multilinearly in (L, VSB, VDS)."""
        q = self._quantity(name)
        out = np.zeros(len(self.vgs))
        il, tl = _bracket(self.l_um, l_um, self.where, "l_um")
        ib, tb = _bracket(self.vsb, vsb, self.where, "vsb")
        id_, td = _bracket(self.vds, vds, self.where, "vds")
        for dl, wl in ((0, 1 - tl), (1, tl)):
            for db, wb in ((0, 1 - tb), (1, tb)):
                for dd, wd in ((0, 1 - td), (1, td)):
                    w = wl * wb * wd
                    if w:
                        out += w * q[il + dl, ib + db, id_ + dd]
        return out

    def at(self, name: str, *, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """The quantity at (L, VGS, VDS, VSB), multilinear in (L, VSB, VDS, VGS); TableError off the grid."""
        curve = self.curve(name, l_um, vds, vsb)
        i, t = _bracket(self.vgs, vgs, self.where, "vgs")
        if t == 0.0:
            return float(curve[i])
        return float((1 - t) * curve[i] + t * curve[i + 1])

    def vgs_for(self, name: str, value: float, *, l_um: float, vds: float, vsb: float = 0.0) -> float:
        """The VGS at which `name` ('gm_id' or 'id_w') equals `value`, on the branch from the gm/ID maximum up.

        The branch starts at branch_start() of the gm/ID curve at (L, VDS, VSB). The first crossing on it is
        taken; VGS is linear between the two grid points around it. TableError if the value is not reached.
        """
        if name not in ("gm_id", "id_w"):
            raise TableError(self.where, name, "vgs_for takes 'gm_id' or 'id_w'")
        if not math.isfinite(value):
            raise TableError(self.where, name, f"{value!r} is not a finite number")
        gm_id = self.curve("gm_id", l_um, vds, vsb)
        start = branch_start(gm_id)
        curve = gm_id if name == "gm_id" else self.curve("id_w", l_um, vds, vsb)
        c = curve[start:]
        if name == "gm_id":
            hit = np.nonzero((c[:-1] >= value) & (c[1:] <= value))[0]
        else:
            hit = np.nonzero((c[:-1] <= value) & (c[1:] >= value))[0]
        if len(hit) == 0:
            raise TableError(self.where, name,
                             f"{value:g} is not reached at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V: "
                             f"on the branch VGS {self.vgs[start]:g} .. {self.vgs[-1]:g} V it spans "
                             f"{c.min():.6g} .. {c.max():.6g}")
        i = start + int(hit[0])
        y0, y1 = curve[i], curve[i + 1]
        t = 0.0 if y1 == y0 else (value - y0) / (y1 - y0)
        return float(self.vgs[i] + t * (self.vgs[i + 1] - self.vgs[i]))

    def at_gm_id(self, name: str, gm_id: float, *, l_um: float, vds: float, vsb: float = 0.0) -> float:
        """at(name) at the VGS where gm/ID equals gm_id (vgs_for('gm_id', ...))."""
        vgs = self.vgs_for("gm_id", gm_id, l_um=l_um, vds=vds, vsb=vsb)
        return self.at(name, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)


def _check_table(t: DeviceTable, quantities: tuple[str, ...] = QUANTITIES) -> None:
    """Axes strictly increasing and finite; every quantity present, of the axes' shape and finite."""
    for key in AXES:
        a = getattr(t, key)
        if a.ndim != 1 or len(a) == 0:
            raise TableError(t.where, key, f"axis must be a non-empty vector, has shape {a.shape}")
        if not np.all(np.isfinite(a)):
            raise TableError(t.where, key, "axis holds a value that is not finite")
        if len(a) > 1 and not np.all(np.diff(a) > 0):
            raise TableError(t.where, key, "axis is not strictly increasing")
    shape = tuple(len(getattr(t, k)) for k in AXES)
    for name in quantities:
        if name not in t.data:
            raise TableError(t.where, name, "quantity missing")
        q = t.data[name]
        if q.shape != shape:
            raise TableError(t.where, name, f"shape {q.shape} is not the axes' {shape}")
        if not np.all(np.isfinite(q)):
            raise TableError(t.where, name, "holds a value that is not finite")


def load_table(root: str | Path, device: str, process: str, temp_c: float) -> DeviceTable:
    """The table of one device at one (process, temperature) pair; TableError if missing or garbled."""
    path = table_path(root, device, process, temp_c)
    if not path.is_file():
        raise TableError(path, "(file)", "missing: run `make tables`")
    try:
        with np.load(path, allow_pickle=False) as z:
            raw = {k: z[k] for k in z.files}
    except Exception as exc:  # zipfile, numpy format and OS errors all mean a file that cannot be read
        raise TableError(path, "(file)", f"cannot read: {type(exc).__name__}: {exc}") from None
    for key in (*AXES, "device", "process", "temp_c", "w_um"):
        if key not in raw:
            raise TableError(path, key, "missing")
    meta = {"device": str(raw["device"]), "process": str(raw["process"])}
    try:
        meta_t, meta_w = float(raw["temp_c"]), float(raw["w_um"])
    except (TypeError, ValueError):
        raise TableError(path, "temp_c", "temp_c and w_um must be numbers") from None
    if (meta["device"], meta["process"], meta_t) != (device, process, float(temp_c)):
        raise TableError(path, "device", f"holds {meta['device']} {meta['process']} {_temp_name(meta_t)} C, "
                                         f"not {device} {process} {_temp_name(temp_c)} C")
    t = DeviceTable(device=device, process=process, temp_c=meta_t, w_um=meta_w,
                    l_um=np.asarray(raw["l_um"], float), vsb=np.asarray(raw["vsb"], float),
                    vds=np.asarray(raw["vds"], float), vgs=np.asarray(raw["vgs"], float),
                    data={q: np.asarray(raw[q], float) for q in QUANTITIES if q in raw}, source=str(path))
    _check_table(t)
    return t


# ---------------------------------------------------------------------------------------------------------------
# the small text table for the unit tests

CASE_L_UM = (0.45, 1.0)
CASE_VSB = (0.0,)
CASE_VDS = (0.4, 1.2)
CASE_VGS = (0.5, 1.5)


def _index(axis: np.ndarray, values, where: str, key: str) -> list[int]:
    out = []
    for v in values:
        hit = np.nonzero(np.abs(axis - v) <= AXIS_TOL)[0]
        if len(hit) != 1:
            raise TableError(where, key, f"{v:g} is not a grid point of the table")
        out.append(int(hit[0]))
    return out


def write_case(table: DeviceTable, path: str | Path, *, l_um=CASE_L_UM, vsb=CASE_VSB, vds=CASE_VDS,
               vgs_range=CASE_VGS) -> Path:
    """Write a slice of `table` as CSV: '#' lines (generated-by line, metadata), a header, one row per point."""
    path = Path(path)
    il = _index(table.l_um, l_um, table.where, "l_um")
    ib = _index(table.vsb, vsb, table.where, "vsb")
    id_ = _index(table.vds, vds, table.where, "vds")
    ig = [i for i, v in enumerate(table.vgs) if vgs_range[0] - AXIS_TOL <= v <= vgs_range[1] + AXIS_TOL]
    if not ig:
        raise TableError(table.where, "vgs", f"no grid VGS in {vgs_range[0]:g} .. {vgs_range[1]:g} V")
    buf = io.StringIO()
    buf.write(f"# generated by gurpa.tables.write_case from table {Path(table.source).name or table.where} "
              f"(python3 -m gurpa.tables case); do not edit\n")
    buf.write(f"# device = {table.device}\n# process = {table.process}\n# temp_c = {table.temp_c!r}\n"
              f"# w_um = {table.w_um!r}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow([*AXES, *table.data])
    for a in il:
        for b in ib:
            for c in id_:
                for g in ig:
                    w.writerow([repr(float(table.l_um[a])), repr(float(table.vsb[b])), repr(float(table.vds[c])),
                                repr(float(table.vgs[g]))]
                               + [repr(float(table.data[q][a, b, c, g])) for q in table.data])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buf.getvalue())
    return path


def load_case(path: str | Path) -> DeviceTable:
    """Read a write_case file back as a DeviceTable; TableError on a missing, short or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise TableError(path, "(file)", f"cannot read: {exc.strerror or exc}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by gurpa.tables.write_case"):
        raise TableError(path, "line 1", "not a gurpa.tables.write_case file")
    meta: dict[str, str] = {}
    n = 1
    while n < len(lines) and lines[n].startswith("#"):
        key, sep, value = lines[n][1:].partition("=")
        if not sep:
            raise TableError(path, f"line {n + 1}", "a '#' line after the first must be 'key = value'")
        meta[key.strip()] = value.strip()
        n += 1
    for key in ("device", "process", "temp_c", "w_um"):
        if key not in meta:
            raise TableError(path, key, "missing")
    try:
        temp_c, w_um = float(meta["temp_c"]), float(meta["w_um"])
    except ValueError:
        raise TableError(path, "temp_c", "temp_c and w_um must be numbers") from None
    if n >= len(lines):
        raise TableError(path, "(header)", "no header line")
    header = next(csv.reader([lines[n]]))
    if header[:4] != list(AXES):
        raise TableError(path, f"line {n + 1}", f"header must start with {','.join(AXES)}")
    names = header[4:]
    for q in QUANTITIES:
        if q not in names:
            raise TableError(path, q, "quantity missing")
    rows = []
    for k, row in enumerate(csv.reader(lines[n + 1:]), start=n + 2):
        if len(row) != len(header):
            raise TableError(path, f"line {k}", f"{len(row)} fields, the header has {len(header)}")
        try:
            values = [float(x) for x in row]
        except ValueError:
            raise TableError(path, f"line {k}", f"not a number in {','.join(row)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise TableError(path, f"line {k}", "holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise TableError(path, "(rows)", "no data rows")
    arr = np.array(rows)
    axes = [np.unique(arr[:, i]) for i in range(4)]
    shape = tuple(len(a) for a in axes)
    if len(rows) != int(np.prod(shape)):
        raise TableError(path, "(rows)", f"{len(rows)} rows do not fill the grid {' x '.join(map(str, shape))} = "
                                         f"{int(np.prod(shape))}")
    idx = tuple(np.searchsorted(axes[i], arr[:, i]) for i in range(4))
    seen = np.zeros(shape, bool)
    seen[idx] = True
    if not seen.all():
        raise TableError(path, "(rows)", "a grid point is given twice and another is missing")
    data = {}
    for j, q in enumerate(names):
        a = np.empty(shape)
        a[idx] = arr[:, 4 + j]
        data[q] = a
    t = DeviceTable(device=meta["device"], process=meta["process"], temp_c=temp_c, w_um=w_um,
                    l_um=axes[0], vsb=axes[1], vds=axes[2], vgs=axes[3], data=data, source=str(path))
    _check_table(t)
    return t


# ---------------------------------------------------------------------------------------------------------------
# the build


def deck(device: str, process: str, temp_c: float, l_um: float) -> str:
    """The sweep deck of one device at one (process, temperature) and one L."""
    if device not in DEVICES:
        raise BuildError(f"{device}: not one of {', '.join(DEVICES)}")
    sgn = 1.0 if device == "sg13_hv_nmos" else -1.0
    op = f"@n.xm1.n{device}"
    saves = " ".join(f"{op}[{p}]" for p in ("gm", "gds", "vth", "vdss", "sid"))
    return DECK.format(device=device, process=process, temp_c=float(temp_c), w_um=W_UM, l_um=l_um, ng=NG,
                       sgn=sgn, lib=LIB, ac_freq=AC_FREQ_HZ, n_vgs=N_VGS, vgs_step=VGS_STEP,
                       vgs_step_signed=sgn * VGS_STEP, vgs_stop=sgn * float(VGS[-1]),
                       vds_list=" ".join(f"{v:g}" for v in VDS), vsb_list=" ".join(f"{v:g}" for v in VSB),
                       n_vds=len(VDS), n_vsb=len(VSB), op=op, op_saves=saves)


def _spiceinit() -> Path:
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BuildError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    p = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.is_file():
        raise BuildError(f"missing {p}")
    return p


def check_log(name: str, log: str) -> None:
    """A log line that starts with error, warning or fatal, or that says aborted, singular matrix, timestep too
    small, no such vector, not available, not found or invalid, fails the deck."""
    for line in re.split(r"[\r\n]+", log):
        s = line.strip()
        if s and _FATAL.search(s):
            raise BuildError(f"deck {name}: ngspice reported: {s}")


def run_deck(deck_path: str | Path) -> float:
    """Run `ngspice -b` on a deck in its own folder (with the kit's .spiceinit and PDK=ihp-sg13g2).

    The log goes to ngspice.log beside the deck. Returns the CPU time (user + sys) of the ngspice process in s.
    BuildError, naming the deck, on a nonzero exit or a fatal log line.
    """
    deck_path = Path(deck_path)
    name = deck_path.stem
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BuildError(f"deck {name}: ngspice is not on PATH")
    if not deck_path.is_file():
        raise BuildError(f"deck {name}: missing {deck_path}")
    folder = deck_path.parent
    shutil.copy(_spiceinit(), folder / ".spiceinit")
    log_path = folder / "ngspice.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log_path, "w") as log:
        p = subprocess.Popen([ngspice, "-b", deck_path.name], cwd=folder, env=env, stdout=log,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if p.returncode != 0:
        last = [s.strip() for s in re.split(r"[\r\n]+", text) if s.strip()][-3:]
        raise BuildError(f"deck {name}: ngspice exited {p.returncode}: {' | '.join(last)} (log {log_path})")
    check_log(name, text)
    lines = re.split(r"[\r\n]+", text)
    kept = [s for s in lines if s.strip() and not _ROUTINE.match(s.strip())]
    log_path.write_text(f"* {len(lines) - len(kept)} routine or blank lines dropped (Doing analysis, Using SPARSE, "
                        f"No. of Data Rows, Reference value)\n" + "\n".join(kept) + "\n")
    return cpu


def parse_sweep(name: str, path: Path, device: str, temp_c: float) -> dict[str, np.ndarray]:
    """Quantities of shape (nVSB, nVDS, nVGS) from one deck's sweep.txt; BuildError on a missing, short or
    garbled file or on values that give no finite quantity."""
    if not path.is_file():
        raise BuildError(f"deck {name}: no output {path}")
    rows = []
    for k, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != len(SWEEP_COLUMNS):
            raise BuildError(f"deck {name}: {path.name} line {k}: {len(fields)} fields, "
                             f"expected {len(SWEEP_COLUMNS)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise BuildError(f"deck {name}: {path.name} line {k}: not a number in {line.strip()!r}") from None
    need = len(VSB) * len(VDS) * N_VGS
    if len(rows) != need:
        raise BuildError(f"deck {name}: {path.name} has {len(rows)} rows, expected {need}")
    a = np.array(rows).reshape(len(VSB), len(VDS), N_VGS, len(SWEEP_COLUMNS))
    col = {c: a[..., i] for i, c in enumerate(SWEEP_COLUMNS)}
    for c, want in (("vgs", VGS[None, None, :]), ("vds", np.array(VDS)[None, :, None]),
                    ("vsb", np.array(VSB)[:, None, None])):
        bad = np.abs(col[c] - want) > 1e-6
        if bad.any():
            raise BuildError(f"deck {name}: {path.name}: column {c} is off the grid "
                             f"(first at row {int(np.argmax(bad.ravel())) + 1})")
    for c in ("id", "cgg"):
        if not np.all(col[c] > 0):
            raise BuildError(f"deck {name}: {path.name}: {c} is not positive at "
                             f"{int(np.count_nonzero(~(col[c] > 0)))} points")
    if not np.all(col["sid"] >= 0):
        raise BuildError(f"deck {name}: {path.name}: sid is negative at {int(np.count_nonzero(col['sid'] < 0))} "
                         f"points")
    kt4 = 4.0 * K_BOLTZMANN * (float(temp_c) + CELSIUS_TO_K)
    out = {
        "id_w": col["id"] / (W_UM * 1e-6),
        "gm_id": col["gm"] / col["id"],
        "gm_gds": col["gm"] / col["gds"],
        "cgg_gm": col["cgg"] / col["gm"],
        "vth": col["vth"],
        "vdsat": col["vdsat"],
        "gamma": col["sid"] / (kt4 * col["gm"]),
    }
    for q, v in out.items():
        if not np.all(np.isfinite(v)):
            raise BuildError(f"deck {name}: {q} is not finite at some point")
    return out


def _run_one(out: Path, device: str, process: str, temp_c: float, l_um: float) -> tuple[dict, float]:
    name = deck_name(device, process, temp_c, l_um)
    folder = out / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(device, process, temp_c, l_um))
    cpu = run_deck(deck_path)
    return parse_sweep(name, folder / "sweep.txt", device, temp_c), cpu


def build(out: str | Path = "build/tables", jobs: int | None = None) -> dict[str, float]:
    """Build all tables into OUT; returns wall and summed ngspice CPU time in s and the number of decks."""
    out = Path(out)
    jobs = jobs or os.cpu_count() or 1
    _spiceinit()
    out.mkdir(parents=True, exist_ok=True)
    tasks = [(d, p, t, l) for d in DEVICES for p, t in PAIRS for l in L_UM[d]]
    t0 = time.perf_counter()
    results: dict[tuple, tuple[dict, float]] = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(_run_one, out, *task): task for task in tasks}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for f in futures:
            if f in done and f.exception() is not None:
                raise f.exception()
        for f in futures:
            results[futures[f]] = f.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    wall = time.perf_counter() - t0
    cpu = sum(c for _, c in results.values())
    for d in DEVICES:
        for p, t in PAIRS:
            ls = L_UM[d]
            per_l = [results[(d, p, t, l)][0] for l in ls]
            arrays = {q: np.stack([r[q] for r in per_l]) for q in QUANTITIES}
            path = table_path(out, d, p, t)
            tmp = path.with_name(path.stem + ".tmp.npz")
            np.savez(tmp, l_um=np.array(ls, float), vsb=np.array(VSB, float), vds=np.array(VDS, float),
                     vgs=VGS.copy(), device=np.array(d), process=np.array(p), temp_c=np.array(float(t)),
                     w_um=np.array(W_UM), ng=np.array(NG), lib=np.array(LIB), ac_freq_hz=np.array(AC_FREQ_HZ),
                     **arrays)
            tmp.replace(path)
            load_table(out, d, p, t)  # the written file reads back
    return {"wall_s": wall, "cpu_s": cpu, "decks": len(tasks)}


# ---------------------------------------------------------------------------------------------------------------
# command line


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gurpa.tables")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="run the sweep decks and write the tables")
    b.add_argument("--out", default="build/tables")
    b.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the core count)")
    c = sub.add_parser("case", help="write the unit tests' small table from the nmos mos_tt 27 C table")
    c.add_argument("--out", default="build/tables")
    c.add_argument("--case", default="tests/cases/tables_nmos_tt27.csv")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            r = build(args.out, args.jobs)
            print(f"tables: {r['decks']} decks, {len(DEVICES) * len(PAIRS)} tables in {args.out}")
            print(f"tables: wall {r['wall_s']:.1f} s, ngspice CPU (user + sys, summed) {r['cpu_s']:.1f} s "
                  f"= {r['cpu_s'] / 60:.2f} CPU-min, jobs {args.jobs or os.cpu_count()}")
        else:
            t = load_table(args.out, "sg13_hv_nmos", "mos_tt", 27.0)
            t.source = str(table_path(args.out, "sg13_hv_nmos", "mos_tt", 27.0))
            print(f"wrote {write_case(t, args.case)}")
    except (TableError, BuildError) as exc:
        print(f"tables: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
