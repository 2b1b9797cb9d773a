"""The stage's switches, each of the least gate area that meets its R_on rule, and the drivers of their gates."""

from __future__ import annotations

import math

import numpy as np

from gurpa.design import DRIVERS, Device
from gurpa.sizing.bias import L_MIN_UM, LOGIC_W_M, NMOS, PMOS, RON_VDS_V, draw
from gurpa.sizing.devices import slice_of
from gurpa.tables import VSB

SW_TAU_SHARE = 0.1
TOP_TAU_S = 1e-9
RATIOS = tuple(np.round(np.arange(0.25, 4.01, 0.25), 2))
N_POINTS = 12          # channel voltages over the output swing
VSB_MAX = max(VSB)
KINDS = ("nmos", "pmos", "tg")
# The top-plate gate is a transmission gate whose PMOS takes up the NMOS's channel charge at the sampling instant.
# With an NMOS alone the conversion at +0.98 Vref read 154 uV further below its residue than the one at -0.02 Vref
# with the same residue; with a PMOS of half its width 11 uV, and 5.5 uV with an ideal switch (run topq-1).
TOP_PMOS_RATIO = 0.5

# gate capacitance per metre of width of a device that is on, at the shortest L (run gate-cap, tt, 1 MHz)
C_GATE_PER_W = {NMOS: 2.47e-9, PMOS: 2.0e-9}
EDGE_S = 0.15e-9       # R_on C of a driver's last stages
FANOUT = 4.0
P_TO_N = 2.0           # inverter PMOS width over NMOS width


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


def switch_size(tables, corners, volts, r_target, kinds=KINDS, ratios=RATIOS) -> tuple[str, dict, float]:
    """The switch of least gate area, an NMOS, a PMOS or a transmission gate, whose R_on stays <= r_target[k] at
    every corner k and channel voltage in volts. Returns (kind, {"n": Device, "p": Device} as the kind has them,
    PMOS over NMOS width of a gate)."""
    g = []    # (corner index, g_n, g_p) per point
    for k, c in enumerate(corners):
        for v in volts:
            g.append((k, g_per_w(tables, c, NMOS, c.vdd - v, v), g_per_w(tables, c, PMOS, v, c.vdd - v)))
    ln, lp = L_MIN_UM[NMOS], L_MIN_UM[PMOS]
    best = None
    for kind in kinds:
        for r in (ratios if kind == "tg" else (None,)):
            # width of the NMOS (the PMOS alone for kind pmos) that meets every point
            w = 0.0
            for k, gn, gp in g:
                cond = {"nmos": gn, "pmos": gp, "tg": gn + (r or 0) * gp}[kind]
                if cond <= 0:
                    w = math.inf
                    break
                w = max(w, 1.0 / (r_target[k] * cond))
            if not math.isfinite(w):
                continue
            area = {"nmos": w * ln, "pmos": w * lp, "tg": w * (ln + (r or 0) * lp)}[kind]
            if best is None or area < best[0] - 1e-24:
                best = (area, kind, r, w)
    if best is None:
        raise SwitchError("no switch conducts at every corner and channel voltage")
    _, kind, r, w = best
    devs = {}
    if kind in ("nmos", "tg"):
        devs["n"] = draw(NMOS, w, ln * 1e-6)
    if kind == "pmos":
        devs["p"] = draw(PMOS, w, lp * 1e-6)
    if kind == "tg":
        devs["p"] = draw(PMOS, r * w, lp * 1e-6)
    return kind, devs, r or 0.0


# switch node -> what its channel sees, and which time-constant rule sizes it
NODES = ("s_in", "s_top", "s_fb", "s_refp", "s_refn")


def node_volts(spec, node: str) -> tuple:
    swing = 1.1 * spec.vref / 2
    if node == "s_in":
        return tuple(np.linspace(spec.vcm_in - spec.vref / 2, spec.vcm_in + spec.vref / 2, N_POINTS))
    if node == "s_top":
        return (spec.vcmi,)
    if node == "s_fb":
        return tuple(np.linspace(spec.vcmo - swing, spec.vcmo + swing, N_POINTS))
    if node == "s_refp":
        return (spec.vcm_in + spec.vref / 2,)
    if node == "s_refn":
        return (spec.vcm_in - spec.vref / 2,)
    raise KeyError(node)


def size_switches(spec, tables, c1_typ: float, fc_hz: dict, cs_typ: float) -> tuple[dict, dict, dict]:
    """Every switch of the stage. c1_typ, cs_typ: C1 and C1 + C2 at typical (F); fc_hz: corner -> predicted
    crossover (Hz). Returns (node -> kind, role -> Device, notes)."""
    corners = spec.corners
    r_phi2 = [SW_TAU_SHARE / (2 * np.pi * fc_hz[c.name]) / (c1_typ * c.cap_factor) for c in corners]
    r_top = [TOP_TAU_S / (cs_typ * c.cap_factor) for c in corners]
    r_in = [TOP_TAU_S / (c1_typ * c.cap_factor) for c in corners]
    target = {"s_in": r_in, "s_top": r_top, "s_fb": r_phi2, "s_refp": r_phi2, "s_refn": r_phi2}
    kinds, devs, ratios = {}, {}, {}
    for node in NODES:
        rule = {"kinds": ("tg",), "ratios": (TOP_PMOS_RATIO,)} if node == "s_top" else {}
        kind, d, r = switch_size(tables, corners, node_volts(spec, node), target[node], **rule)
        kinds[node], ratios[node] = kind, r
        for t, dev in d.items():
            devs[f"{node}_{t}"] = dev
    return kinds, devs, {"r_target_ohm": min(r_phi2), "r_top_ohm": min(r_top), "r_in_ohm": min(r_in),
                         "ratios": ratios}


def gate_c(dev: Device) -> float:
    """Gate capacitance of a device that is on (F)."""
    return C_GATE_PER_W[dev.model] * dev.w * dev.m


# the switch nodes that one control of each driver closes, with the count of each
SOURCE_TRUE = ("drv_in", "drv_top")
DRIVER_NODES = {"drv_in": (("s_in", 4),), "drv_top": (("s_top", 2),), "drv_fb": (("s_fb", 2),),
                "drv_ref": (("s_refp", 1), ("s_refn", 1))}


def driver_load(devs: dict, drv: str) -> tuple[float, float]:
    """(F on the true line, F on the complement line) of one control of a driver: the NMOS gates it closes on the
    true line, the PMOS gates on the complement. A reference control closes one VREFP and one VREFN switch."""
    n = p = 0.0
    for node, count in DRIVER_NODES[drv]:
        n += count * sum(gate_c(d) for t, d in devs.items() if t == f"{node}_n")
        p += count * sum(gate_c(d) for t, d in devs.items() if t == f"{node}_p")
    return n, p


def inverter(tables, corners, c_load: float) -> tuple[Device, Device]:
    """The inverter whose slower side charges c_load within EDGE_S (R_on C) at every corner; PMOS P_TO_N wider."""
    w = LOGIC_W_M
    for c in corners:
        gn = g_per_w(tables, c, NMOS, c.vdd, 0.0)
        gp = g_per_w(tables, c, PMOS, c.vdd, 0.0)
        if gn <= 0 or gp <= 0:
            raise SwitchError(f"an inverter does not conduct at {c.name}")
        w = max(w, c_load / (EDGE_S * gn), c_load / (EDGE_S * P_TO_N * gp))
    ln, lp = L_MIN_UM[NMOS] * 1e-6, L_MIN_UM[PMOS] * 1e-6
    return draw(NMOS, w, ln), draw(PMOS, P_TO_N * w, lp)


def _input_c(n: Device, p: Device) -> float:
    return gate_c(n) + gate_c(p)


def size_drivers(spec, tables, devs: dict) -> dict:
    """The inverters of each driver, first to last (driver -> [(nmos, pmos), ...]).

    The last inverter gives the true line (NMOS gates), the one before it the complement (PMOS gates); a driver
    whose switches have no NMOS ends on the complement. Earlier stages taper by FANOUT to the logic size, and one
    more small stage is added where the count would give the last line the wrong sense: the clock ports are true,
    the PHI2 gates (NAND) give the complement."""
    corners = spec.corners
    ln, lp = L_MIN_UM[NMOS] * 1e-6, L_MIN_UM[PMOS] * 1e-6
    c_logic = _input_c(draw(NMOS, LOGIC_W_M, ln), draw(PMOS, P_TO_N * LOGIC_W_M, lp))
    out = {}
    for drv in DRIVERS:
        c_true, c_bar = driver_load(devs, drv)
        stages = []
        if c_true > 0:
            stages.append(inverter(tables, corners, c_true))
        if c_bar > 0:
            stages.append(inverter(tables, corners, c_bar + (_input_c(*stages[-1]) if stages else 0.0)))
        if not stages:
            raise SwitchError(f"{drv} drives no gate")
        while _input_c(*stages[-1]) > FANOUT * c_logic:
            stages.append(inverter(tables, corners, _input_c(*stages[-1]) / FANOUT))
        last_true = c_true > 0
        source_true = drv in SOURCE_TRUE
        # n inverters invert when n is odd
        if (len(stages) % 2 == 1) == (source_true == last_true):
            stages.append(inverter(tables, corners, _input_c(*stages[-1]) / FANOUT))
        out[drv] = list(reversed(stages))
    return out
