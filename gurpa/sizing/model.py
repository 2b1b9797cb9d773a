"""The stage's analytic model at one corner: gain, loop, slewing and settling, sampled noise, headroom.

Topology (architecture, section 6): NMOS-input telescopic first stage (m_in, m_ncas, m_pcas, m_load, m_tail),
PMOS common-source second stage (m_cs) with an NMOS sink (m_sink), a Miller capacitor Cc with a nulling resistor
Rz per side. Amplifying phase: feedback capacitor C1, C2 to a reference, the next stage's C1 + C2 on the output.

Per corner, with gm = (gm/ID) I and gds = gm / (gm/gds) from that corner's tables:
- DC gain A = A1 A2, A1 = gm_in / (gds_in gds_ncas / gm_ncas + gds_pcas gds_load / gm_pcas) (body effect of the
  cascodes left out, which reads low), A2 = gm_cs / (gds_cs + gds_sink).
- beta = C1 / (C1 + C2 + Cp + Cin), Cin = Cgg of m_in; the load C_L = C_next + C_out + C1 (1 - beta).
- loop: L(s) = beta A / (1 + s/p1) times the non-dominant poles p2 = gm_cs Cc / (C_X Cc + C_X C_L + Cc C_L),
  p_rz = 1 / (Rz C_X), the cascode nodes gm_ncas / (Cgg_ncas + Cd_in) and gm_pcas / (Cgg_pcas + Cd_load),
  and the zero 1 / (Cc (1/gm_cs - Rz)). The crossover solves |L| = 1 (fixed point, 6 passes); the phase margin
  is 180 deg less every pole's phase there, the zero's added with its sign.
- drain capacitance: C_DRAIN_PER_W times the device's width W = I / (ID/W) (probe-C; not in the tables).
- settling of the settle row's worst conversion: a 2 V differential step slews at 2 min(i1/Cc, i2/(C_L + Cc))
  until the linear response of amplitude SR / omega_c0 takes over (omega_c0 = beta gm_in / Cc); the linear part
  is the envelope of the two-pole closed loop with omega_n^2 = omega_c0 p, zeta = sqrt(p / omega_c0) / 2, where
  1/p sums the non-dominant time constants less the zero's; the static error is |r| / (1 + A beta) at the
  comparator-error residue |r| = 1.1 Vref.
- sampled noise referred to the converter input: kT/C (caps.ktc_in_v2) plus the amplifying phase at the output,
  2 kT (gamma_in + gamma_load gm_load/gm_in) / (beta Cc) (the thesis, eq. 3.4, with the loads counted) and
  2 kT (gamma_cs + gamma_sink gm_sink/gm_cs + gm_cs Rz) / C_L times p2 / (omega_c + p2) (the second stage and the
  nulling resistor, band-limited by the loop), divided by the stage gain Cs / C1 squared.

Every function takes numpy arrays for the currents and Cc, so the search evaluates a grid at once.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from gurpa.design import OPAMP_DEVICES
from gurpa.sizing.caps import K_B

# Drain capacitance per metre of width at VDS = 1 V, gate at 0.85 V, tt 27 C, from the AC drain current of one
# 10 um device (docs/review.md, probe-C): 6.77 fF (nmos) and 4.45 fF (pmos) at L 0.45 um, within 3 % at L 1 and
# 2 um. The tables hold no drain capacitance; this figure stands for it at every corner.
C_DRAIN_PER_W = {"sg13_hv_nmos": 0.66e-9, "sg13_hv_pmos": 0.44e-9}   # F/m
SLEW_STEP_V = 2.0          # V, differential step of the settle row's largest conversions (issue 3, design review S5)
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
            gain_before: float, window: float, i1, i2, rz) -> dict:
    """The parts of the model at one corner that do not depend on Cc. ops: role -> OpPoint at this corner;
    cs and cp_arr at typical (F); i1, i2, rz numbers or arrays of one shape."""
    f = corner.cap_factor
    o = ops
    i1 = np.asarray(i1, dtype=float)
    i2 = np.asarray(i2, dtype=float)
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
    o_in, o_ld, o_cs, o_sk = o["m_in"], o["m_load"], o["m_cs"], o["m_sink"]
    gain = cs_k / c1
    return {"f": f, "kt": kt, "i1": i1, "i2": i2, "rz": rz, "gm_in": gm_in, "gm_cs": gm_cs, "a1": a1, "a2": a2,
            "a": a1 * a2, "cin": cin, "beta": beta, "cl": cl, "cx": cx, "p_rz": 1.0 / (rz * cx),
            "p_nc": gm_nc / (cgg("m_ncas", gm_nc) + cd("m_in", i1)),
            "p_pc": gm_pc / (cgg("m_pcas", gm_pc) + cd("m_load", i1)),
            "n_ktc": 2 * kt * (cs_k + cp_k) / cs_k ** 2,
            "g1": o_in.gamma + o_ld.gamma * gm_ld / gm_in,
            "g2": o_cs.gamma + o_sk.gamma * gm_sk / gm_cs + gm_cs * rz,
            "gain": gain, "gain_before": gain_before, "vref": vref, "window": window}


def complete(pr: dict, cc, noise_only: bool = False) -> dict:
    """The model at one corner for the Miller capacitor cc (typical, F) on a prepare() result. noise_only leaves
    out the gain, phase margin and settling (the Miller-capacitor passes of the search need the noise alone)."""
    cc_k = np.asarray(cc, dtype=float) * pr["f"]
    gm_cs, cx, cl, rz = pr["gm_cs"], pr["cx"], pr["cl"], pr["rz"]
    p2 = gm_cs * cc_k / (cx * cc_k + cx * cl + cc_k * cl)
    inv_z = cc_k * (1.0 / gm_cs - rz)           # 1/z: > 0 right half-plane, < 0 left half-plane
    poles = (p2, pr["p_rz"], pr["p_nc"], pr["p_pc"])
    wc0 = pr["beta"] * pr["gm_in"] / cc_k
    wc = wc0
    for _ in range(6):
        mag = np.sqrt(1 + (wc * inv_z) ** 2)
        for p in poles:
            mag = mag / np.sqrt(1 + (wc / p) ** 2)
        wc = wc0 * mag
    # noise, referred to the converter input
    kt, gain, gb2 = pr["kt"], pr["gain"], pr["gain_before"] ** 2
    n1 = 2 * kt * pr["g1"] / (pr["beta"] * cc_k)
    n2 = 2 * kt * pr["g2"] / cl * p2 / (wc + p2)
    n_ktc = pr["n_ktc"]
    n_op = (n1 + n2) / gain ** 2
    out = {"noise_v": np.sqrt(n_ktc + n_op) / pr["gain_before"], "noise_ktc_v": np.sqrt(n_ktc) / pr["gain_before"],
           "noise_op_v": np.sqrt(n_op) / pr["gain_before"], "n_ktc_v2": n_ktc / gb2, "n1_v2": n1 / gain ** 2 / gb2,
           "n2_v2": n2 / gain ** 2 / gb2}
    if noise_only:
        return out
    phase = 90.0 - sum(np.degrees(np.arctan(wc / p)) for p in poles)
    pm = phase - np.degrees(np.arctan(wc * inv_z))          # RHP zero lags, LHP zero leads
    # settling
    i1, i2, beta, a, vref = pr["i1"], pr["i2"], pr["beta"], pr["a"], pr["vref"]
    sr = 2 * np.minimum(i1 / cc_k, i2 / (cl + cc_k))
    v_lin = np.minimum(SLEW_STEP_V, sr / wc0)
    t_slew = (SLEW_STEP_V - v_lin) / sr
    tau_np = sum(1.0 / p for p in poles) + inv_z
    tau_np = np.maximum(tau_np, 1e-15)
    p_eff = 1.0 / tau_np
    wn = np.sqrt(wc0 * p_eff)
    zeta = 0.5 * np.sqrt(p_eff / wc0)
    t = np.maximum(pr["window"] - t_slew, 0.0)
    err_dyn = v_lin * _envelope(wn, zeta, t)
    err_static = RESIDUE_MAX * vref / (1 + a * beta)
    settle = (err_dyn + err_static) / (pr["gain_before"] * 2.0 * vref)
    out.update({"gain_db": 20 * np.log10(a), "a1_db": 20 * np.log10(pr["a1"]), "a2_db": 20 * np.log10(pr["a2"]),
                "beta": beta, "fc_hz": wc / (2 * math.pi), "pm_deg": pm, "t_slew": t_slew, "err_dyn": err_dyn,
                "err_static": err_static, "settle_frac": settle, "cin": pr["cin"], "cl": cl, "cx": cx,
                "p2_hz": p2 / (2 * math.pi), "zeta": zeta})
    return out


def evaluate(ops: dict, corner: CornerCase, *, cs: float, cp_arr: float, next_scale: float, vref: float,
             gain_before: float, window: float, i1, i2, cc, rz):
    """The model at one corner (prepare, then complete). ops: role -> OpPoint at this corner. cs, cp_arr, cc at
    typical (F).

    Returns a dict of arrays: gain_db, beta, fc_hz, pm_deg, t_slew, err_dyn, err_static, settle_frac, noise_v,
    noise_ktc_v, noise_op_v, the noise powers n_ktc_v2, n1_v2, n2_v2, cin, cl, cx, p2_hz, zeta.
    """
    pr = prepare(ops, corner, cs=cs, cp_arr=cp_arr, next_scale=next_scale, vref=vref, gain_before=gain_before,
                 window=window, i1=i1, i2=i2, rz=rz)
    return complete(pr, cc)


def _envelope(wn, zeta, t):
    """Envelope of the unit-step error of a two-pole closed loop (omega_n, zeta) at time t."""
    wn, zeta, t = np.broadcast_arrays(np.asarray(wn, float), np.asarray(zeta, float), np.asarray(t, float))
    out = np.empty_like(wn)
    under = zeta < 0.999
    over = zeta > 1.001
    crit = ~(under | over)
    z = zeta[under]
    out[under] = np.exp(-z * wn[under] * t[under]) / np.sqrt(1 - z ** 2)
    z, w, tt = zeta[over], wn[over], t[over]
    r = np.sqrt(z ** 2 - 1)
    s1, s2 = -w * (z - r), -w * (z + r)         # slow and fast poles
    out[over] = np.abs((s2 * np.exp(s1 * tt) - s1 * np.exp(s2 * tt)) / (s2 - s1))
    w, tt = wn[crit], t[crit]
    out[crit] = (1 + w * tt) * np.exp(-w * tt)
    return out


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
