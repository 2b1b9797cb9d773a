"""The stage at one corner: gain, headroom, and the amplifying phase as a half circuit (settling, loop, noise)."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from gurpa.design import OPAMP_DEVICES
from gurpa.sizing import halfcircuit as HC
from gurpa.sizing.caps import K_B

# Drain capacitance per metre of width at VDS = 1 V, gate at 0.85 V, tt 27 C, from the AC drain current of one
# 10 um device (doc/design_review.rst, probe-C): 6.77 fF (nmos) and 4.45 fF (pmos) at L 0.45 um, within 3 % at L 1 and
# 2 um. The tables hold no drain capacitance; this figure stands for it at every corner.
C_DRAIN_PER_W = {"sg13_hv_nmos": 0.66e-9, "sg13_hv_pmos": 0.44e-9}   # F/m
RESIDUE_MAX = 1.1          # |r| / Vref of the comparator-error conversion
HEADROOM_V = 0.1           # V, kept above vdsat for every device at every corner
# (VDS, VSB) of each role for the table look-ups, magnitudes (see headroom() for the voltages per corner)
BIAS = {"m_tail": (0.4, 0.0), "m_in": (0.5, 0.5), "m_ncas": (1.0, 1.0), "m_pcas": (0.4, 0.4),
        "m_load": (0.4, 0.0), "m_cs": (1.5, 0.0), "m_sink": (1.5, 0.0)}


@dataclass(frozen=True)
class CornerCase:
    """What the model needs of one corner besides the device operating points."""

    name: str
    kelvin: float
    vdd: float
    cap_factor: float


def _g(op, i):
    return op.gm_id * i


def prepare(ops: dict, corner: CornerCase, *, cs: float, cp_arr: float, next_scale: float, vref: float,
            gain_before: float, i1, i2, c_sense: float = 0.0, mirror: tuple[float, float] = (1.0, 1.0)) -> dict:
    """The parts of the model at one corner that depend on neither Cc nor Rz. ops: role -> OpPoint at this corner;
    cs, cp_arr and c_sense (the output CMFB's capacitor on each output) at typical (F); i1, i2 numbers or arrays
    of one shape, the replicas' currents; mirror: the stages' currents over them (devices.mirror_factors)."""
    f = corner.cap_factor
    o = ops
    i1 = np.asarray(i1, dtype=float) * mirror[0]
    i2 = np.asarray(i2, dtype=float) * mirror[1]
    gm_in, gm_nc, gm_pc, gm_ld = (_g(o[r], i1) for r in ("m_in", "m_ncas", "m_pcas", "m_load"))
    gm_cs, gm_sk = _g(o["m_cs"], i2), _g(o["m_sink"], i2)
    gds = lambda r, gm: gm / o[r].gm_gds  # noqa: E731
    a1 = gm_in / (gds("m_in", gm_in) * gds("m_ncas", gm_nc) / gm_nc + gds("m_pcas", gm_pc) * gds("m_load", gm_ld) / gm_pc)
    a2 = gm_cs / (gds("m_cs", gm_cs) + gds("m_sink", gm_sk))
    cgg = lambda r, gm: o[r].cgg_gm * gm  # noqa: E731
    cin = cgg("m_in", gm_in)
    cs_k, cp_k = cs * f, cp_arr * f + cin
    c1 = cs_k / 2
    beta = c1 / (cs_k + cp_k)
    cd = lambda r, i: C_DRAIN_PER_W[OPAMP_DEVICES[r]] * i / o[r].id_w  # noqa: E731
    c_out = cd("m_cs", i2) + cd("m_sink", i2)
    cl = next_scale * cs_k + c_out + c1 * (1 - beta)
    cx = cgg("m_cs", gm_cs) + cd("m_ncas", i1) + cd("m_pcas", i1)
    kt = K_B * corner.kelvin
    c_sense = c_sense * f
    o_in, o_ld, o_cs, o_sk = o["m_in"], o["m_load"], o["m_cs"], o["m_sink"]
    gain = cs_k / c1
    return {"f": f, "kt": kt, "kelvin": corner.kelvin, "i1": i1, "i2": i2, "gm_in": gm_in, "gm_cs": gm_cs,
            "gm_nc": gm_nc, "a1": a1, "a2": a2, "a": a1 * a2, "cin": cin, "beta": beta, "cl": cl, "cx": cx,
            "c_a": cgg("m_ncas", gm_nc) + cd("m_in", i1), "c_out": c_out, "c_sense": c_sense,
            "n_ktc": 2 * kt * (cs_k + cp_k) / cs_k ** 2,
            "g1": o_in.gamma + o_ld.gamma * gm_ld / gm_in,
            "g2": o_cs.gamma + o_sk.gamma * gm_sk / gm_cs, "g_nc": o["m_ncas"].gamma,
            "gain": gain, "gain_before": gain_before, "vref": vref}


def pm_screen(pr: dict, cc, rz) -> np.ndarray:
    """Phase margin (deg) in closed form: the dominant pole, the second pole, the nulling resistor's pole and zero
    and the NMOS cascode node. The search drops candidates far under the target with it before the half circuit
    takes over."""
    cc_k = np.asarray(cc, dtype=float) * pr["f"]
    gm_cs, cx, cl = pr["gm_cs"], pr["cx"], pr["cl"]
    p2 = gm_cs * cc_k / (cx * cc_k + cx * cl + cc_k * cl)
    inv_z = cc_k * (1.0 / gm_cs - rz)
    poles = (p2, 1.0 / (rz * cx), pr["gm_nc"] / pr["c_a"])
    wc0 = pr["beta"] * pr["gm_in"] / cc_k
    wc = wc0
    for _ in range(6):
        mag = np.sqrt(1 + (wc * inv_z) ** 2)
        for q in poles:
            mag = mag / np.sqrt(1 + (wc / q) ** 2)
        wc = wc0 * mag
    return 90.0 - sum(np.degrees(np.arctan(wc / q)) for q in poles) - np.degrees(np.arctan(wc * inv_z))


def half_params(pr: dict, cc, rz, net: dict, **override) -> dict:
    """The half circuit's elements (gurpa.sizing.halfcircuit) at one corner from a prepare() result, the Miller
    capacitor cc (typical, F), Rz and the network of gurpa.sizing.network (capacitors at the corner)."""
    p = {"gm1": pr["gm_in"], "gm_nc": pr["gm_nc"], "c_a": pr["c_a"], "g_x": pr["gm_in"] / pr["a1"], "c_x": pr["cx"],
         "rz": rz, "cc": np.asarray(cc, dtype=float) * pr["f"], "gm2": pr["gm_cs"], "g_o": pr["gm_cs"] / pr["a2"],
         "c_o": pr["c_out"], "c_sense": pr["c_sense"], "c1": net["c1"], "c2": net["c2"], "c_sum": net["cp"] + pr["cin"],
         "r_fb": net["r_fb"], "r_ref": net["r_ref"], "c_fb": net.get("c_fb", 0.0), "c_ref": net.get("c_ref", 0.0),
         "c_next": net["c_next"], "cp_next": net["cp_next"],
         "r_bot": net["r_bot"], "r_top": net["r_top"]}
    p.update(override)
    return p


def half_noise(pr: dict, p: dict) -> np.ndarray:
    """Noise power (V2) of the amplifying phase referred to the converter input, from the half circuit: the
    voltage that the next stage samples across its capacitor, its own switches noiseless (their noise is its own
    sampling noise), both sides uncorrelated."""
    v2 = HC.noise_v2(p, pr["kelvin"], pr["g1"], pr["g2"], pr["g_nc"])
    return 2 * v2 / pr["gain"] ** 2 / pr["gain_before"] ** 2


# the settle row's conversions: (vin / Vref, d) with the residue r = 2 vin - (2d - 1) Vref; the negative inputs
# mirror these in the linear half circuit
CONVERSIONS = ((0.98, 1), (0.02, 1), (0.05, 0))
ENVELOPE_NS = (16.0, 18.5)        # from PHI2's rise: the envelope runs to the end of PHI2
ENVELOPE_POINTS = 11


def conversion_cases(vref: float):
    """(vin_h, u_ref_h, pred_h, r) of every conversion and predecessor: the next stage's load from 0 V and from the
    opposite residue."""
    out = []
    for vin, d in CONVERSIONS:
        r = 2 * vin * vref - (2 * d - 1) * vref
        for pred in (0.0, -r):
            out.append((vin * vref / 2, (2 * d - 1) * vref / 2, pred / 2, r))
    return out


def settle_worst(pr: dict, p: dict, i1, window_ns: float) -> dict:
    """settle() with the next stage's PHI1E gate at its bound and at 1 ohm, the worse of the two per point: the
    gate is not sized yet, and less resistance damps the load less. The cases of both loads are listed, the bound's
    first."""
    a = settle(pr, p, i1, window_ns)
    b = settle(pr, dict(p, r_top=HC.R_MIN_OHM), i1, window_ns)
    return dict(a, env_frac=np.maximum(a["env_frac"], b["env_frac"]),
                window_frac=np.maximum(a["window_frac"], b["window_frac"]), cases=a["cases"] + b["cases"])


def settle(pr: dict, p: dict, i1, window_ns: float) -> dict:
    """Settling of every case of conversion_cases() from PHI2's rise: a slewing segment with the input pair at its branch
    current, then the linear half circuit by residues from the state it hands over. Returns per case the error at
    the window, the held error (the loop held to HC.HOLD_S), the envelope over ENVELOPE_NS and the end of the
    slewing segment, and the worst of each."""
    modes = HC.Modes(p)
    slew = HC.SlewModes(p)
    env_t = np.linspace(*ENVELOPE_NS, ENVELOPE_POINTS)
    rows_in = [(vin, u, pred, r / 2) for vin, u, pred, r in conversion_cases(pr["vref"])]
    v, ts, v_held = HC.settle_cases(modes, slew, i1, rows_in, np.append(env_t, window_ns))
    rows = []
    worst_env = worst_w = 0.0
    for k, (vin_h, u_h, pred_h, r) in enumerate(conversion_cases(pr["vref"])):
        e = 2 * v[k] - r
        env = np.max(np.abs(e[..., :-1]), axis=-1)
        e_w = e[..., -1]
        worst_env = np.maximum(worst_env, env)
        worst_w = np.maximum(worst_w, np.abs(e_w))
        rows.append({"r": r, "pred": 2 * pred_h, "err_w": e_w, "held": 2 * v_held[k] - r, "env": env,
                     "t_slew": ts[k]})
    full = pr["gain_before"] * 2.0 * pr["vref"]
    return {"env_frac": worst_env / full, "window_frac": worst_w / full, "cases": rows, "modes": modes, "slew": slew}


def dc_gain_db(ops: dict) -> float:
    """DC gain (dB) from the operating points alone: the currents cancel (every gm and gds of a stage scales with
    its branch current)."""
    g = {r: (op.gm_id, op.gm_gds) for r, op in ops.items()}
    gi, Gi = g["m_in"]
    _, Gn = g["m_ncas"]
    _, Gp = g["m_pcas"]
    gl, Gl = g["m_load"]
    gc, Gc = g["m_cs"]
    gs, Gs = g["m_sink"]
    a1 = gi / (gi / (Gi * Gn) + gl / (Gp * Gl))
    a2 = gc / (gc / Gc + gs / Gs)
    return 20 * math.log10(a1 * a2)


def headroom(ops: dict, vdd: float, vcmi: float, vcmo: float, swing: float) -> list[str]:
    """Voltages of the stack at one corner; returns what does not fit (empty when all fits).

    Tail top V_t = VCMI - VGS_in; the NMOS cascode holds the input pair at VDS = vdsat_in + HEADROOM; X = VDD -
    VSG_cs; the PMOS load and cascode share VSG_cs; the output swings swing per side about VCMO.
    """
    o, m = ops, HEADROOM_V
    bad = []
    vt = vcmi - o["m_in"].vgs
    if vt < o["m_tail"].vdsat + m:
        bad.append(f"tail: V_t = VCMI - VGS_in = {vt:.3f} V < vdsat {o['m_tail'].vdsat:.3f} V + {m} V")
    va = vt + o["m_in"].vdsat + m
    x = vdd - o["m_cs"].vgs
    if x - va < o["m_ncas"].vdsat + m:
        bad.append(f"NMOS cascode: X - V_a = {x - va:.3f} V < vdsat {o['m_ncas'].vdsat:.3f} V + {m} V")
    if o["m_cs"].vgs < o["m_pcas"].vdsat + o["m_load"].vdsat + 2 * m:
        bad.append(f"PMOS load and cascode: VSG_cs = {o['m_cs'].vgs:.3f} V < vdsat {o['m_pcas'].vdsat:.3f} + "
                   f"{o['m_load'].vdsat:.3f} V + {2 * m} V")
    if vdd - (vcmo + swing) < o["m_cs"].vdsat + m:
        bad.append(f"m_cs: VDD - (VCMO + {swing} V) = {vdd - vcmo - swing:.3f} V < vdsat {o['m_cs'].vdsat:.3f} V + {m} V")
    if vcmo - swing < o["m_sink"].vdsat + m:
        bad.append(f"m_sink: VCMO - {swing} V = {vcmo - swing:.3f} V < vdsat {o['m_sink'].vdsat:.3f} V + {m} V")
    if not 0 <= va <= 1.0:
        bad.append(f"NMOS cascode source V_a = {va:.3f} V is off the tables' VSB grid 0..1 V")
    return bad
