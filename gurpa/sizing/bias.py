"""The opamp's bias, CMFB and PHI1 reset devices, sized from the signal path that the search chose."""

from __future__ import annotations

import math

from gurpa.design import (BIAS_DEVICES, L_RANGE_M, OPAMP_DEVICES, RES_MODEL, W_FINGER_RANGE_M, Bias, Device, Resistor,
                          branch_current)
from gurpa.sizing.area import cmim_side_for, grid_up
from gurpa.sizing.devices import NMOS, PMOS, slice_of
from gurpa.sizing.model import BIAS, HEADROOM_V

IBIAS_A = 10e-6
I_BRANCH_A = 10e-6
CMFB1_SHARE = 0.1
CMFB2_SHARE = 0.2
C1_PAIR = (10.0, 1.0)     # CMFB1 pair (NMOS): gm/ID at tt (1/V), L (um)
C2_PAIR = (8.0, 0.5)      # CMFB2 pair (PMOS)
BP = (6.0, 0.5)           # m_bp, the VBP diode (PMOS)
DIODE_L_UM = (1.0, 2.0, 5.0)   # cascode-gate diodes: the shortest L that leaves W >= DIODE_W_MIN_M
DIODE_W_MIN_M = 0.5e-6
RS_FACTOR = 20.0
RS_W_M = 0.5e-6
CS_FACTOR = 2.0
RZ_W_M = 1.0e-6
RON_VDS_V = 0.2
RESET_WINDOW_S = 18e-9
RESET_TAUS = 10.0
LOGIC_W_M = 1.0e-6
FINGER_MAX_M = 5e-6
W_FINGER_MIN_M = W_FINGER_RANGE_M[0]
L_MIN_UM = {m: round(L_RANGE_M[m][0] * 1e6, 4) for m in (NMOS, PMOS)}


class BiasError(RuntimeError):
    """A bias device that the tables cannot size."""


def draw(model: str, w: float, l: float) -> Device:
    """A device of total width w: fingers of at most 5 um on the 10 nm grid, at least 0.30 um each."""
    nf = max(1, math.ceil(w / FINGER_MAX_M - 1e-9))
    wf = max(W_FINGER_MIN_M, math.ceil(round(w / nf / 10e-9, 6)) * 10e-9)
    return Device(model=model, w=round(nf * wf, 12), l=round(l, 12), nf=nf, m=1)


def _replica(ref: Device, i_ref: float, i: float) -> Device:
    return draw(ref.model, ref.w * i / i_ref, ref.l)


def _slice(tables, corner, model, l_um, vds, vsb):
    return slice_of(str(tables), model, corner.mos_lib, corner.temp, l_um, vds, vsb)


def _op(tables, corner, role: str, dev: Device, i: float):
    """Operating point of a signal-path device at its drawn density, at the role's (VDS, VSB)."""
    vds, vsb = BIAS[role]
    s = _slice(tables, corner, dev.model, round(dev.l * 1e6, 4), vds, vsb)
    return s.at_vgs(s.vgs_for_id_w(i / dev.w))


def _at_gm_id(tables, corner, model, l_um, vds, vsb, gm_id, i) -> Device:
    s = _slice(tables, corner, model, l_um, vds, vsb)
    op = s.at_vgs(s.vgs_for_gm_id(gm_id))
    return draw(model, i / op.id_w, l_um * 1e-6)


def _diode(tables, corner, model, vgs: float, i: float) -> Device:
    """A diode-connected device whose VGS at tt is vgs (VDS = VGS, VSB = 0): the shortest L of DIODE_L_UM that
    gives W >= DIODE_W_MIN_M."""
    vds = min(vgs, 2.5)
    for l_um in DIODE_L_UM:
        s = _slice(tables, corner, model, l_um, vds, 0.0)
        id_w = s.at_vgs(vgs).id_w
        if not id_w > 0:
            raise BiasError(f"{model} diode at VGS {vgs:.3f} V, L {l_um} um: ID/W {id_w} on the table")
        if i / id_w >= DIODE_W_MIN_M:
            return draw(model, i / id_w, l_um * 1e-6)
    raise BiasError(f"{model} diode at VGS {vgs:.3f} V: under {DIODE_W_MIN_M * 1e6:g} um wide even at "
                    f"L {DIODE_L_UM[-1]} um")


def ron_chord(tables, corner, model: str, l_um: float, vgs: float, vsb: float) -> float:
    """On-resistance x width (ohm m) of a device at VDS = RON_VDS_V, from ID/W: the chord, above 1/gds at 0 V."""
    s = _slice(tables, corner, model, l_um, RON_VDS_V, vsb)
    id_w = s.at_vgs(vgs).id_w
    if not id_w > 0:
        raise BiasError(f"{model} at VGS {vgs:.3f} V, VSB {vsb:.3f} V conducts nothing on the table")
    return RON_VDS_V / id_w


def size_bias(spec, tables, opamp, c_reset: float, k_tt: int) -> tuple[Bias, dict]:
    """Bias devices and resistors for the sized opamp. c_reset: the capacitance that each PHI1 reset switch
    discharges (F, typical). k_tt: index of the tt corner. Returns (Bias, notes)."""
    d, i1, i2 = opamp.devices, opamp.i1, opamp.i2
    tt = spec.corners[k_tt]
    i_c1, i_c2 = CMFB1_SHARE * i1, CMFB2_SHARE * i2
    cur = {r: branch_current(r, i1, i2) for r in OPAMP_DEVICES}
    x = {}
    x["m_ref"] = _replica(d["m_tail"], cur["m_tail"], IBIAS_A)
    x["m_bsink"] = _replica(d["m_tail"], cur["m_tail"], I_BRANCH_A)
    x["m_bp"] = _at_gm_id(tables, tt, PMOS, BP[1], 1.2, 0.0, BP[0], I_BRANCH_A)
    ops = {r: _op(tables, tt, r, d[r], cur[r]) for r in ("m_in", "m_ncas", "m_pcas", "m_load")}
    v_t = spec.vcmi - ops["m_in"].vgs
    v_a = v_t + ops["m_in"].vdsat + HEADROOM_V
    vbnc = v_a + ops["m_ncas"].vgs
    vsg_bpc = ops["m_load"].vdsat + HEADROOM_V + ops["m_pcas"].vgs
    x["m_bnc"] = _diode(tables, tt, NMOS, vbnc, I_BRANCH_A)
    x["m_bpc"] = _diode(tables, tt, PMOS, vsg_bpc, I_BRANCH_A)
    x["m_rx"] = _replica(d["m_cs"], cur["m_cs"], I_BRANCH_A)
    x["m_c1tail"] = _replica(d["m_tail"], cur["m_tail"], i_c1)
    # CMFB1 pair: gates at X (VDD - VSG_cs, about 2 V), sources a VGS lower: VSB 1 V on the tables
    x["m_c1pair"] = _at_gm_id(tables, tt, NMOS, C1_PAIR[1], 0.8, 1.0, C1_PAIR[0], i_c1 / 2)
    x["m_c1dio"] = _replica(d["m_load"], cur["m_load"], i_c1)
    x["m_c2tail"] = _replica(x["m_bp"], I_BRANCH_A, i_c2)
    # CMFB2 pair: gates at VCMO, sources a VSG higher: VBS about 0.8 V, VSD about 1.2 V
    x["m_c2pair"] = _at_gm_id(tables, tt, PMOS, C2_PAIR[1], 1.2, 1.0, C2_PAIR[0], i_c2 / 2)
    x["m_c2dio"] = _replica(d["m_sink"], cur["m_sink"], i_c2 / 2)
    # PHI1 reset switches: gate at the corner's supply, channel at VCMO (NMOS, outputs); X sits at VDD - VSG_cs,
    # so the PMOS switch has VSG = VDD - VSG_cs (gate at 0 V) and VBS = VSG_cs
    r_max = RESET_WINDOW_S / (RESET_TAUS * c_reset)
    vcm = spec.vcmo
    rw_n = max(ron_chord(tables, c, NMOS, L_MIN_UM[NMOS], c.vdd - vcm, vcm) for c in spec.corners)
    rw_p = 0.0
    for c in spec.corners:
        vsg_cs = _op(tables, c, "m_cs", d["m_cs"], cur["m_cs"]).vgs
        rw_p = max(rw_p, ron_chord(tables, c, PMOS, L_MIN_UM[PMOS], c.vdd - vsg_cs, vsg_cs))
    x["m_so"] = draw(NMOS, rw_n / r_max, L_MIN_UM[NMOS] * 1e-6)
    x["m_sx"] = draw(PMOS, rw_p / r_max, L_MIN_UM[PMOS] * 1e-6)
    x["m_invp"] = draw(PMOS, LOGIC_W_M, L_MIN_UM[PMOS] * 1e-6)
    x["m_invn"] = draw(NMOS, LOGIC_W_M, L_MIN_UM[NMOS] * 1e-6)
    missing = set(BIAS_DEVICES) - set(x)
    if missing:
        raise BiasError(f"no rule sizes {sorted(missing)}")
    # output common-mode sense resistors
    rs = RS_FACTOR * max(_rout2(tables, c, d, cur) for c in spec.corners)
    resistors = {"r_s": _resistor("rhigh", rs, RS_W_M), "r_z": _resistor("rppd", opamp.rz, RZ_W_M)}
    s_pair = _slice(tables, tt, PMOS, C2_PAIR[1], 1.2, 1.0)
    op_pair = s_pair.at_vgs(s_pair.vgs_for_gm_id(C2_PAIR[0]))
    cgg_pair = op_pair.cgg_gm * C2_PAIR[0] * i_c2 / 2
    side = cmim_side_for(CS_FACTOR * cgg_pair)
    bias = Bias(ibias=IBIAS_A, i_branch=I_BRANCH_A, i_cmfb1=i_c1, i_cmfb2=i_c2, devices=x, resistors=resistors,
                caps={"c_s": (side, side)})
    total = IBIAS_A + 4 * I_BRANCH_A + 2 * i_c1 + i_c2
    notes = {"cgg_c2pair": cgg_pair, "vbnc": vbnc, "vsg_bpc": vsg_bpc, "v_a": v_a, "rs": rs, "r_max_reset": r_max, "i_bias_total": total}
    return bias, notes


def _rout2(tables, corner, d, cur) -> float:
    """Output resistance of one side of the second stage at a corner, from gm/gds at the drawn density."""
    g = 0.0
    for r in ("m_cs", "m_sink"):
        op = _op(tables, corner, r, d[r], cur[r])
        g += op.gm_id * cur[r] / op.gm_gds
    return 1.0 / g


def _resistor(model: str, ohm: float, w: float) -> Resistor:
    p = RES_MODEL[model]
    l = (ohm - 2 * p["rzspec"] / w) * (w + p["dw"]) / p["rsh"]
    if l <= 0:
        raise BiasError(f"{model} {ohm:.0f} ohm at {w * 1e6:g} um: the end resistance alone is larger")
    return Resistor(model=model, w=w, l=grid_up(l))
