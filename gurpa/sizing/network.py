"""The stage's passive network at one corner: capacitors, the PHI2 gates and the next stage's sampling switches."""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass

import numpy as np

from gurpa.sizing.switches import SW_TAU_SHARE, TOP_TAU_S, g_per_w, node_volts

# Capacitance of a switch that is on, per metre of width, on one terminal with the other held (junction and its
# share of the gate), at a channel of 1.5 V, tt (run sw-c, tests/cases/switch_cap.sp): 11.1 fF (nmos, 10 um, L
# 0.45 um) and 9.1 fF (pmos, 10 um, L 0.4 um). The search, which has no drawn switches yet, takes a gate of
# on-resistance r to bring SWITCH_RC_S / r: R_on times this capacitance of the s_fb gate that gurpa size drew at tt
# (59.8 ohm, 267 fF).
SWITCH_C_PER_W = {"sg13_hv_nmos": 1.11e-9, "sg13_hv_pmos": 0.91e-9}
SWITCH_RC_S = 16e-12


@dataclass(frozen=True)
class Network:
    """Per side, at one corner (F, ohm). The next stage's capacitors sit behind its bottom-plate switch (r_bot)
    and its top-plate PHI1E switch to VCMI (r_top)."""

    c1: float
    c2: float
    cp: float
    c_next: float
    cp_next: float
    r_fb: float
    r_ref: float
    r_bot: float
    r_top: float
    c_fb: float = 0.0       # s_fb's own capacitance on each of its terminals
    c_ref: float = 0.0      # s_ref's, on the bottom plate

    def as_dict(self) -> dict:
        return asdict(self)


def caps(arr, corner, next_scale: float) -> dict:
    f = corner.cap_factor
    return {"c1": arr.c1 * f, "c2": arr.c1 * f, "cp": arr.cp * f, "c_next": next_scale * arr.cs * f,
            "cp_next": next_scale * arr.cp * f}


def r_top_bound(arr, corner, next_scale: float) -> float:
    """The next stage's PHI1E gate at the s_top rule on its own array: R_on (C1 + C2) = TOP_TAU_S."""
    return TOP_TAU_S / (next_scale * arr.cs * corner.cap_factor)


def bound_network(arr, corner, next_scale: float, fc_hz) -> dict:
    """The network with every switch at its sizing bound, for a crossover fc_hz (numbers or arrays): the PHI2
    gates at R_on C1 = SW_TAU_SHARE / (2 pi fc); the next stage's bottom-plate switch at the same R_on C on its
    capacitors (r_fb / next_scale); its PHI1E gate at r_top_bound."""
    c = caps(arr, corner, next_scale)
    r_fb = SW_TAU_SHARE / (2 * math.pi * np.asarray(fc_hz, dtype=float) * c["c1"])
    return {**c, "r_fb": r_fb, "r_ref": r_fb, "r_bot": r_fb / next_scale,
            "r_top": r_top_bound(arr, corner, next_scale), "c_fb": SWITCH_RC_S / r_fb, "c_ref": SWITCH_RC_S / r_fb}


def switch_ron(tables_root: str, corner, devices, volts) -> float:
    """Largest R_on (ohm) of a drawn switch (its NMOS, its PMOS or both) over the channel voltages volts at one
    corner."""
    worst = 0.0
    for v in volts:
        g = 0.0
        for d in devices:
            vgs, vsb = (corner.vdd - v, v) if d.model == "sg13_hv_nmos" else (v, corner.vdd - v)
            g += d.w * d.m * g_per_w(tables_root, corner, d.model, vgs, vsb)
        worst = math.inf if g <= 0 else max(worst, 1.0 / g)
    return worst


def node_devices(sw: dict, node: str) -> list:
    return [sw[f"{node}_{t}"] for t in "np" if f"{node}_{t}" in sw]


def drawn_network(design, spec, tables_root: str, corner, arr) -> Network:
    """The network of a sized design at one corner: its own PHI2 switches from the tables, the next stage's
    bottom-plate switch as its s_fb scaled with the capacitors, its PHI1E gate at the bound. The reference
    resistance is the worse of the VREFP and VREFN switches; every switch off on a bottom plate adds its
    capacitance there."""
    sw = design.switches
    if not sw:
        raise ValueError(f"{design.source}: no [switches]: gurpa size writes them")
    r_fb = switch_ron(tables_root, corner, node_devices(sw, "s_fb"), node_volts(spec, "s_fb"))
    r_ref = max(switch_ron(tables_root, corner, node_devices(sw, n), node_volts(spec, n)) for n in ("s_refp", "s_refn"))
    c_plate = sum(switch_c(node_devices(sw, n)) for n in ("s_refp", "s_refn", "s_in"))
    return Network(**caps(arr, corner, spec.next_scale), r_fb=r_fb, r_ref=r_ref, r_bot=r_fb / spec.next_scale,
                   r_top=r_top_bound(arr, corner, spec.next_scale), c_fb=switch_c(node_devices(sw, "s_fb")),
                   c_ref=c_plate)


def switch_c(devices) -> float:
    """A drawn switch's capacitance on one terminal when it is on (F)."""
    return sum(SWITCH_C_PER_W[d.model] * d.w * d.m for d in devices)


# rppd at the kit's resistor corners (cornerRES.lib) and its temperature terms (resistors_mod.lib, res_rppd):
# the body follows rsh, tc1 and tc2, the two ends rzspec / w and tc1rc, about 27 C
RPPD_RSH = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC = (170e-6, 0.4e-6)
RPPD_TC_END = -950e-6
RPPD_T0_C = 27.0


def rppd_ohm(w: float, l: float, corner) -> float:
    """A straight rppd of the drawn w and l at the corner's resistor section and temperature."""
    from gurpa.design import RES_MODEL
    p = RES_MODEL["rppd"]
    dt = corner.temp - RPPD_T0_C
    body = RPPD_RSH[corner.res] * l / (w + p["dw"]) * (1 + RPPD_TC[0] * dt + RPPD_TC[1] * dt * dt)
    return body + 2 * p["rzspec"] / w * (1 + RPPD_TC_END * dt)


def rppd_factor(corner) -> float:
    """The body's resistance at the corner over typical at 27 C: the sizer's Rz before its geometry is drawn."""
    dt = corner.temp - RPPD_T0_C
    return RPPD_RSH[corner.res] / RPPD_RSH["typ"] * (1 + RPPD_TC[0] * dt + RPPD_TC[1] * dt * dt)
