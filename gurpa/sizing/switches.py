"""The stage's PHI2 and PHI1E transmission gates, sized from their share of the settling window."""

from __future__ import annotations

import numpy as np

from gurpa.design import Device
from gurpa.sizing.bias import L_MIN_UM, NMOS, PMOS, RON_VDS_V, draw
from gurpa.sizing.devices import slice_of
from gurpa.tables import VSB

SW_TAU_SHARE = 0.1
TOP_TAU_S = 1e-9
RATIOS = tuple(np.round(np.arange(0.25, 4.01, 0.25), 2))
N_POINTS = 12          # channel voltages over the output swing
VSB_MAX = max(VSB)


class SwitchError(RuntimeError):
    pass


def g_per_w(tables, corner, model: str, vgs: float, vsb: float) -> float:
    """Chord conductance per metre of width (S/m) at VDS = RON_VDS_V; 0 where VSB is off the tables' axis."""
    if vsb > VSB_MAX + 1e-9:
        return 0.0
    s = slice_of(str(tables), model, corner.mos_lib, corner.temp, L_MIN_UM[model], RON_VDS_V, max(vsb, 0.0))
    if vgs <= s.vgs[0]:
        return 0.0
    return max(s.at_vgs(min(vgs, s.vgs[-1])).id_w, 0.0) / RON_VDS_V


def tg_size(tables, corners, volts, r_target) -> tuple[Device, Device, float]:
    """The transmission gate of least gate area whose R_on stays <= r_target[k] at every corner k and channel
    voltage in volts. Returns (nmos, pmos, worst R_on x W_n factor)."""
    g = []    # (corner index, g_n, g_p) per point
    for k, c in enumerate(corners):
        for v in volts:
            g.append((k, g_per_w(tables, c, NMOS, c.vdd - v, v), g_per_w(tables, c, PMOS, v, c.vdd - v)))
    best = None
    for r in RATIOS:
        w_n = 0.0
        for k, gn, gp in g:
            cond = gn + r * gp
            if cond <= 0:
                w_n = np.inf
                break
            w_n = max(w_n, 1.0 / (r_target[k] * cond))
        if not np.isfinite(w_n):
            continue
        area = w_n * (L_MIN_UM[NMOS] + r * L_MIN_UM[PMOS])
        if best is None or area < best[0]:
            best = (area, r, w_n)
    if best is None:
        raise SwitchError("no transmission gate conducts at every corner and channel voltage")
    _, r, w_n = best
    return draw(NMOS, w_n, L_MIN_UM[NMOS] * 1e-6), draw(PMOS, r * w_n, L_MIN_UM[PMOS] * 1e-6), r


def size_switches(spec, tables, c1_typ: float, fc_hz: dict, cs_typ: float) -> tuple[dict, dict]:
    """The PHI2 gates and the PHI1E top-plate gate. c1_typ, cs_typ: C1 and C1 + C2 at typical (F); fc_hz: corner
    -> predicted crossover (Hz). Returns (role -> Device, notes)."""
    corners = spec.corners
    r_t = [SW_TAU_SHARE / (2 * np.pi * fc_hz[c.name]) / (c1_typ * c.cap_factor) for c in corners]
    swing = 1.1 * spec.vref / 2
    v_out = np.linspace(spec.vcmo - swing, spec.vcmo + swing, N_POINTS)
    v_ref = (spec.vcm_in - spec.vref / 2, spec.vcm_in + spec.vref / 2)
    fb_n, fb_p, r_fb = tg_size(tables, corners, v_out, r_t)
    ref_n, ref_p, r_ref = tg_size(tables, corners, v_ref, r_t)
    r_top = [TOP_TAU_S / (cs_typ * c.cap_factor) for c in corners]
    top_n, top_p, r_tp = tg_size(tables, corners, (spec.vcmi,), r_top)
    devs = {"s_fb_n": fb_n, "s_fb_p": fb_p, "s_ref_n": ref_n, "s_ref_p": ref_p, "s_top_n": top_n, "s_top_p": top_p}
    return devs, {"r_target_ohm": min(r_t), "r_top_ohm": min(r_top), "ratio_fb": r_fb, "ratio_ref": r_ref,
                  "ratio_top": r_tp}
