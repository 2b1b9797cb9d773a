"""Operating points of a device choice at every corner, from the device tables (gurpa/tables.py).

A choice is (role, gm/ID at tt, L). Its bias conditions (VDS, VSB) are fixed by the role (BIAS below). At tt the
gm/ID gives VGS and ID/W; the device is drawn with W = ID / (ID/W), so at every other corner the same current
gives the same ID/W, and the table of that corner gives VGS, gm/ID, gm/gds, Cgg/gm, gamma and vdsat there. None
of these depends on the current itself, so the search scales currents freely once a choice is looked up.

The look-ups run on a slice of the table along VGS at the role's (L, VDS, VSB), made once per corner.
"""

from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from gurpa.design import OPAMP_DEVICES
from gurpa.tables import TableError, load_table

# role -> (device, VDS, VSB) used for the look-ups (magnitudes; source-referred for the PMOS). The stage's bias
# plan (model.headroom checks it per corner): tail, input pair, PMOS load and cascode at a few hundred mV; the
# NMOS cascode between the cascode node and X; the second stage at the output common mode.
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
QTY = ("id_w", "gm_id", "gm_gds", "cgg_gm", "vdsat", "gamma")


@dataclass(frozen=True)
class OpPoint:
    vgs: float
    id_w: float     # A/m
    gm_id: float    # 1/V
    gm_gds: float
    cgg_gm: float   # s
    vdsat: float    # V
    gamma: float


class Slice:
    """A table cut along VGS at fixed (L, VDS, VSB), for fast look-ups by gm/ID or ID/W."""

    def __init__(self, table, l_um: float, vds: float, vsb: float):
        self.where = f"{table.device} {table.process} {table.temp_c:g} C, L {l_um} um, VDS {vds} V, VSB {vsb} V"
        vg = np.asarray(table.vgs, dtype=float)
        self.vgs = vg
        self.q = {name: table.curve(name, l_um, vds, vsb) for name in QTY}
        gi = self.q["gm_id"]
        self.peak = int(np.argmax(gi))          # above it gm/ID falls with VGS

    def _branch(self) -> slice:
        return slice(self.peak, len(self.vgs))

    def at_vgs(self, vgs: float) -> OpPoint:
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"{self.where}: VGS {vgs:.3f} V is off the grid")
        return OpPoint(vgs=vgs, **{k: float(np.interp(vgs, self.vgs, v)) for k, v in self.q.items()})

    def vgs_for_gm_id(self, gm_id: float) -> float:
        b = self._branch()
        g, v = self.q["gm_id"][b][::-1], self.vgs[b][::-1]     # rising gm/ID for np.interp
        if not g[0] <= gm_id <= g[-1]:
            raise TableError(f"{self.where}: gm/ID {gm_id:g} /V is outside {g[0]:.2f}..{g[-1]:.2f} on the table")
        return float(np.interp(gm_id, g, v))

    def vgs_for_id_w(self, id_w: float) -> float:
        b = self._branch()
        i, v = self.q["id_w"][b], self.vgs[b]
        if not (np.all(np.diff(i) > 0) and i[0] <= id_w <= i[-1]):
            raise TableError(f"{self.where}: ID/W {id_w:.4g} A/m is outside {i[0]:.4g}..{i[-1]:.4g} on the table")
        return float(np.interp(id_w, i, v))


@lru_cache(maxsize=None)
def _table(root: str, device: str, process: str, temp_c: float):
    return load_table(root, device, process, temp_c)


@lru_cache(maxsize=None)
def slice_of(root: str, device: str, mos_lib: str, temp_c: float, l_um: float, vds: float, vsb: float) -> Slice:
    return Slice(_table(root, device, mos_lib, temp_c), l_um, vds, vsb)


@dataclass(frozen=True)
class Choice:
    role: str
    gm_id_tt: float
    l_um: float
    id_w: float                     # A/m at tt, the drawn density
    ops: tuple[OpPoint, ...]        # one per corner, in the spec's corner order
    root: str = ""                  # the tables it was looked up in


def choose(root: str, role: str, gm_id_tt: float, l_um: float, corners, bias: dict[str, tuple[float, float]],
           tt_index: int = 0) -> Choice:
    """Look a choice up at every corner: gm/ID at the tt corner (tt_index) sets VGS and ID/W there; every corner
    then looks up that ID/W. bias: role -> (VDS, VSB)."""
    dev = OPAMP_DEVICES[role]
    vds, vsb = bias[role]
    c_tt = corners[tt_index]
    s_tt = slice_of(root, dev, c_tt.mos_lib, c_tt.temp, l_um, vds, vsb)
    op_tt = s_tt.at_vgs(s_tt.vgs_for_gm_id(gm_id_tt))
    ops = []
    for c in corners:
        s = slice_of(root, dev, c.mos_lib, c.temp, l_um, vds, vsb)
        ops.append(s.at_vgs(s.vgs_for_id_w(op_tt.id_w)))
    return Choice(role=role, gm_id_tt=gm_id_tt, l_um=l_um, id_w=op_tt.id_w, ops=tuple(ops), root=root)


def replica_factor(root: str, device: str, corner, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
    """Drain current of a device at (vgs, vds) over that of its diode-connected replica (VDS = VGS) at the same
    density: the current that a mirror delivers when its output sits at vds."""
    t = _table(root, device, corner.mos_lib, corner.temp)
    return t.at("id_w", l_um=l_um, vgs=vgs, vds=vds, vsb=vsb) / t.at("id_w", l_um=l_um, vgs=vgs, vds=vgs, vsb=vsb)


def mirror_factors(root: str, corner, l_tail_um: float, op_tail: OpPoint, l_cs_um: float, op_cs: OpPoint,
                   op_in: OpPoint, vdd: float, vcmi: float, vcmo: float) -> tuple[float, float]:
    """(k1, k2): the first stage's and the second stage's current over their replicas' at one corner. The tail
    mirrors the IBIAS diode at VDS = VCMI - VGS_in; the second stage copies VSG of its diode replica at VSD =
    VDD - VCMO."""
    k1 = replica_factor(root, NMOS, corner, l_tail_um, op_tail.vgs, vcmi - op_in.vgs)
    k2 = replica_factor(root, PMOS, corner, l_cs_um, op_cs.vgs, vdd - vcmo)
    return k1, k2
