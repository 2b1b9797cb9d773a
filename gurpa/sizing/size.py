"""gurpa size: from the typed specification to designs/NAME.toml (architecture, section 6).

Steps: targets from the rows (opamp.targets); the smallest capacitor that matching allows (CFCS tolerance, caps.py);
every set of device choices that meets gain and headroom (opamp.choice_sets); a ranking of all sets on two arrays
(those whose kT/C takes a third and a half of the noise power) keeps the best sets, a sweep runs them on every
array; the ranking is run again on the best array, and new leaders sweep the arrays again (at most REFINE_PASSES
times); the smallest drawn area wins. The design file says, per block, what binds and with what margin; the
report adds what the 0.1 % habit and the settle_mc row would need (design review S2, T5).
"""

from __future__ import annotations

import math
import time
from dataclasses import dataclass

import numpy as np

from gurpa.design import OPAMP_DEVICES, Bias, Device, Opamp, branch_current
from gurpa.sizing import caps as CAPS
from gurpa.sizing import opamp as OP
from gurpa.sizing.area import cmim_side_for, grid_up
from gurpa.sizing.bias import size_bias
from gurpa.sizing import bias as B, switches as SW
from gurpa.sizing.switches import LOGIC_W_M, P_TO_N, size_drivers, size_switches

PROBE_KTC_SHARES = (1 / 3, 1 / 2)   # the first pass's arrays: kT/C takes these shares of the noise power
PHASE_A_KEEP = 3        # sets kept from each ranking
PHASE_A_STRIDE = 2      # rankings run every other point of each current grid
SWEEP_KEEP = 3           # arrays per kept set that the full search runs on
SWEEP_STRIDE = 2         # the full search takes every other current of each grid
REFINE_PASSES = 1       # re-rankings of every set on the best array
CS_STEP = 0.03          # the sweeps take arrays at least 3 % apart in Cs
FINGER_MAX_M = OP.FINGER_MAX_M
W_FINGER_MIN_M = 0.30e-6


@dataclass
class Result:
    point: OP.Point
    opamp: Opamp
    tg: OP.Targets
    sigma_max: float          # CFCS tolerance, sigma(Delta)
    match_area_um2: float     # plate area per capacitor that matching needs
    n_sets: int
    n_arrays: int
    seconds: float
    bias: Bias | None = None
    bias_notes: dict | None = None
    switches: dict | None = None
    switch_notes: dict | None = None
    stepped: dict | None = None   # corner -> (closed-form envelope, time-stepped envelope)


def _draw(role: str, choice, i: float, model: str) -> Device:
    """W from the current and the chosen ID/W; fingers of at most 5 um, even count for paired devices."""
    w = i / choice.id_w
    nf = max(1, math.ceil(w / FINGER_MAX_M - 1e-9))
    if role != "m_tail" and nf > 1 and nf % 2:
        nf += 1
    wf = grid_up(w / nf)
    if wf < W_FINGER_MIN_M:
        nf, wf = 1, max(grid_up(w), W_FINGER_MIN_M)
    return Device(model=model, w=round(nf * wf, 12), l=round(choice.l_um * 1e-6, 12), nf=nf, m=1)


def draw_opamp(pt: OP.Point) -> Opamp:
    devs = {}
    for role, model in OPAMP_DEVICES.items():
        devs[role] = _draw(role, pt.choices[role], branch_current(role, pt.i1, pt.i2), model)
    side = cmim_side_for(pt.cc)
    return Opamp(devices=devs, i1=pt.i1, i2=pt.i2, cc_w=side, cc_l=side, rz=round(pt.rz, 1))


def size(spec, tables_root: str) -> Result:
    t0 = time.process_time()
    tg = OP.targets(spec)
    lim = spec.limits
    sigma_max = CAPS.cfcs_sigma_delta_max(lim.sndr_shaped_min, lim.noise_max, spec.full_scale, spec.osr)
    match_area = CAPS.area_for_sigma_delta(sigma_max)
    arrays = CAPS.candidates(match_area)
    # kT/C alone must leave the opamp some noise at every corner
    worst_kelvin_cap = [(c.kelvin, c.cap_factor) for c in spec.corners]
    arrays = [a for a in arrays
              if max(CAPS.ktc_in_v2(k, a.cs * f, a.cp * f, spec.gain_before) for k, f in worst_kelvin_cap)
              < tg.noise_v ** 2]
    if not arrays:
        raise OP.SizingError(f"noise: no array up to 60 um units meets {tg.noise_v * 1e6:.1f} uVrms by kT/C alone")
    arrays = pareto(arrays)
    sets, why = OP.choice_sets(spec, tables_root, tg)
    if not sets:
        raise OP.SizingError("opamp_gain or headroom: no set of device choices meets them at every corner; "
                             + "; ".join(f"{v}" for v in list(why.values())[:3]))
    cases = OP.corner_cases(spec)
    misses: list = []

    def rank(probes) -> list[int]:
        """Indices of the PHASE_A_KEEP sets of least quick area on the probe arrays (opamp.quick_areas)."""
        quick = OP.quick_areas(spec, tg, [(a, ch) for a in probes for ch in sets], cases)
        quick = quick.reshape(len(probes), len(sets)).min(axis=0)
        scored = sorted((float(q), k) for k, q in enumerate(quick))
        return [k for s_, k in scored[:PHASE_A_KEEP] if math.isfinite(s_)]

    def sweep(keep: list[int], best_pt):
        """The kept sets on the SWEEP_KEEP arrays of least quick area each (every array up to the best total so
        far ranked in one batch), the full search on those."""
        for k in keep:
            cand = [a for a in arrays if best_pt is None or a.area < best_pt.area]
            if not cand:
                continue
            quick = OP.quick_areas(spec, tg, [(a, sets[k]) for a in cand], cases)
            order = [j for j in np.argsort(quick, kind="stable")[:SWEEP_KEEP] if math.isfinite(quick[j])]
            for j in order:
                pt, miss = OP.solve(spec, tg, cand[j], sets[k], cases, stride=SWEEP_STRIDE)
                if pt is None:
                    misses.append(miss)
                elif best_pt is None or (pt.area, pt.current) < (best_pt.area, best_pt.current):
                    best_pt = pt
        return best_pt

    # first pass: every set on the arrays whose kT/C takes about a third and a half of the noise target
    probes = _probes(arrays, spec, tg)
    keep = rank(probes)
    tried = set(keep)
    best_pt = sweep(keep, None)
    # refinement: every set again on the best array; new leaders sweep the arrays
    for _ in range(REFINE_PASSES):
        if best_pt is None:
            break
        new = [k for k in rank([best_pt.array]) if k not in tried]
        if not new:
            break
        tried.update(new)
        best_pt = sweep(new, best_pt)
    if best_pt is None and not misses:
        # no set settles on the ranking's coarse grid: the full search on the probe arrays names what misses
        for ch in sets:
            for a in probes:
                misses.append(OP.solve(spec, tg, a, ch, cases, stride=SWEEP_STRIDE)[1])
    if best_pt is None:
        raise OP.SizingError(infeasible(misses))
    s_c, _ = worst_corner(best_pt.corners, "settle_frac")
    stepped = OP.stepped_check(spec, best_pt, corners=(s_c,))
    opamp = draw_opamp(best_pt)
    a = best_pt.array
    # the PHI1 reset switches discharge Cc and the amplifying phase's output load: C1 and the next stage's C1 + C2
    c_reset = opamp.cc_f + a.c1 + spec.next_scale * a.cs
    bias, bias_notes = size_bias(spec, tables_root, opamp, c_reset, OP.tt_index(spec))
    fc = {name: figs["fc_hz"] for name, figs in best_pt.corners.items()}
    kinds, switches, switch_notes = size_switches(spec, tables_root, a.c1, fc, a.cs)
    switch_notes["kinds"] = kinds
    switch_notes["drivers"] = size_drivers(spec, tables_root, switches)
    return Result(point=best_pt, opamp=opamp, tg=tg, sigma_max=sigma_max, match_area_um2=match_area, stepped=stepped,
                  n_sets=len(sets), n_arrays=len(arrays), seconds=time.process_time() - t0, bias=bias,
                  bias_notes=bias_notes, switches=switches, switch_notes=switch_notes)


def _probes(arrays: list[CAPS.ArrayChoice], spec, tg: OP.Targets) -> list[CAPS.ArrayChoice]:
    """The arrays whose kT/C at the noisiest corner is nearest PROBE_KTC_SHARES of the noise target's power."""
    def share(a):
        return max(CAPS.ktc_in_v2(c.kelvin, a.cs * c.cap_factor, a.cp * c.cap_factor, spec.gain_before)
                   for c in spec.corners) / tg.noise_v ** 2
    out = []
    for q in PROBE_KTC_SHARES:
        a = min(arrays, key=lambda a: abs(share(a) - q))
        if a not in out:
            out.append(a)
    return out


def pareto(arrays: list[CAPS.ArrayChoice]) -> list[CAPS.ArrayChoice]:
    """The arrays that no smaller array beats on capacitance, CS_STEP apart: sorted by area, each kept only if its
    Cs exceeds that of every array of less area by CS_STEP (a larger Cs lowers kT/C; the parasitic per unit moves
    it little)."""
    out, cs_max = [], 0.0
    for a in sorted(arrays, key=lambda a: (a.area, -a.cs)):
        if a.cs > cs_max * (1 + CS_STEP):
            out.append(a)
            cs_max = a.cs
    return out


def worst_corner(corners: dict[str, dict], key: str, largest: bool = True) -> tuple[str, float]:
    """(corner, value) of the largest (or least) figure `key` over the corners; the first corner wins a tie."""
    if not corners:
        raise ValueError("no corners to pick a worst from")
    best = None
    for name, figs in corners.items():
        v = figs[key]
        if not math.isfinite(v):
            raise ValueError(f"{key} at {name} is {v!r}")
        if best is None or (v > best[1] if largest else v < best[1]):
            best = (name, v)
    return best


# A search that misses names the row nearest to being met: an array that met noise missed settling or the phase
# margin, so those rank above noise; settling ranks above the phase margin (it is judged among the points that
# meet the margin).
_MISS_ORDER = ("settle", "phase margin", "noise")


def infeasible(misses: list) -> str:
    """The row that cannot be met and the best value reached over every array and set tried."""
    if not misses:
        raise ValueError("no misses to report")
    for row in _MISS_ORDER:
        of_row = [m for m in misses if m.row == row]
        if of_row:
            # settle and noise: the least is the best; phase margin: the largest
            pick = max if row == "phase margin" else min
            return str(pick(of_row, key=lambda m: m.value))
    raise ValueError(f"misses of unknown rows: {sorted({m.row for m in misses})}")


def _len(x: float) -> str:
    return f"{x * 1e6:.3f}e-6"


def design_text(spec_path: str, spec, res: Result) -> str:
    """designs/NAME.toml as gurpa size writes it."""
    pt, o, tg = res.point, res.opamp, res.tg
    a = pt.array
    n_c, n_v = worst_corner(pt.corners, "noise_v")
    s_c, s_v = worst_corner(pt.corners, "settle_frac")
    p_c, p_v = worst_corner(pt.corners, "pm_deg", largest=False)
    lines = [
        f"# Design of {spec.name}: generated by gurpa size from {spec_path}; do not edit.",
        "# Lengths are SI floats in metres on the 5 nm grid; currents in A; resistance in ohm.",
        f"# Targets: noise {tg.noise_v * 1e6:.1f} uVrms (the {spec.limits.noise_max * 1e6:.0f} uVrms row less the noise "
        f"bench's 95 % half-width, {100 * tg.noise_margin:.1f} %); settling envelope {100 * tg.settle_frac:.4f} % (half "
        f"the {100 * spec.limits.settle_error_max:.3f} % row);",
        f"# DC gain {tg.gain_db:.0f} dB; phase margin {tg.pm_deg:.0f} deg; supply {spec.limits.supply_current_max * 1e3:.1f} mA "
        f"at tt with {100 * OP.BIAS_SHARE:.0f} % for bias and CMFB.",
        "",
        "[caparray]",
        f"# The array of the least total area found: noise {n_v * 1e6:.1f} uVrms at {n_c} (kT/C and the opamp) against "
        f"the {tg.noise_v * 1e6:.1f} uVrms target.",
        f"# C1 = C2 = {a.n} x {a.cu * 1e15:.2f} fF = {a.c1 * 1e15:.1f} fF per side at typical; matching alone needs "
        f"{res.match_area_um2:.0f} um2 per capacitor",
        f"# (sigma(Delta) {100 * res.sigma_max:.3f} %, CFCS first order), the array has {a.cap_area_um2:.0f} um2: "
        f"matching margin {a.cap_area_um2 / res.match_area_um2:.2f}x in area.",
        f"unit_w = {_len(a.unit)}",
        f"unit_l = {_len(a.unit)}",
        f"c1_units = {a.n}",
        f"c2_units = {a.n}",
        f"rows = {a.rows}",
        f"cols = {a.cols}",
        "dummy_rings = 1",
        f"guard_w = {_len(CAPS.GUARD_W_M)}",
        f"guard_space = {_len(CAPS.GUARD_SPACE_M)}",
        "",
        "[opamp]",
        f"# The point of least drawn area on the search's grid: settling envelope {100 * s_v:.4f} % at {s_c} against "
        f"{100 * tg.settle_frac:.4f} %; phase margin {p_v:.1f} deg at {p_c};",
        f"# noise {n_v * 1e6:.1f} uVrms at {n_c}; supply {pt.current * 1e3:.3f} mA at tt against "
        f"{spec.limits.supply_current_max * 1e3:.1f} mA.",
        f"# Cc {pt.cc * 1e15:.1f} fF (drawn {o.cc_f * 1e15:.1f} fF) and Rz {pt.rz:.1f} ohm at 27 C: the candidates of least "
        f"Miller area that meet the three.",
        *(f"# At {name} the time-stepped macro-model reads the envelope {100 * b:.5f} % against {100 * a:.5f} % in "
          f"closed form." for name, (a, b) in (res.stepped or {}).items()),
        f"i1 = {pt.i1:.4e}",
        f"i2 = {pt.i2:.4e}",
        f"cc_w = {_len(o.cc_w)}",
        f"cc_l = {_len(o.cc_l)}",
        f"rz = {o.rz:.1f}",
    ]
    for role, dev in o.devices.items():
        ch = pt.choices[role]
        lines += ["", f"[opamp.{role}]",
                  f"# gm/ID {ch.gm_id_tt:g} /V at tt; L from the choice set (gain and area)",
                  f'model = "{dev.model}"', f"w = {_len(dev.w)}", f"l = {_len(dev.l)}", f"nf = {dev.nf}",
                  f"m = {dev.m}"]
    if res.bias is not None:
        lines += _bias_text(res)
    if res.switches is not None:
        lines += _switch_text(res)
    return "\n".join(lines) + "\n"


def _dev_lines(dev: Device) -> list[str]:
    return [f'model = "{dev.model}"', f"w = {_len(dev.w)}", f"l = {_len(dev.l)}", f"nf = {dev.nf}", f"m = {dev.m}"]


def _bias_text(res: Result) -> list[str]:
    from gurpa.sizing import bias as B
    b, n = res.bias, res.bias_notes
    out = ["", "[bias]",
           "# Bias mirrors from IBIAS, CMFB1 (X against VRX), CMFB2 (output against VCMO), PHI1 reset (gurpa/sizing/bias.py).",
           f"# VBNC {n['vbnc']:.3f} V (V_A {n['v_a']:.3f} V), VDD - VBPC {n['vsg_bpc']:.3f} V at tt; bias and CMFB "
           f"{n['i_bias_total'] * 1e6:.1f} uA per opamp at tt.",
           f"ibias = {b.ibias:.4e}", f"i_branch = {b.i_branch:.4e}", f"i_cmfb1 = {b.i_cmfb1:.4e}",
           f"i_cmfb2 = {b.i_cmfb2:.4e}"]
    why = {"m_sx": f"PHI1 reset: R_on <= {n['r_max_reset']:.0f} ohm at every corner",
           "m_so": f"PHI1 reset: R_on <= {n['r_max_reset']:.0f} ohm at every corner"}
    for role, dev in b.devices.items():
        out += ["", f"[bias.{role}]"] + ([f"# {why[role]}"] if role in why else []) + _dev_lines(dev)
    for role, r in b.resistors.items():
        note = (f"# sense: {n['rs'] / 1e3:.1f} kohm, {B.RS_FACTOR:g} x the second stage's output resistance"
                if role == "r_s" else f"# nulling resistor {res.opamp.rz:.1f} ohm")
        out += ["", f"[bias.{role}]", note, f'model = "{r.model}"', f"w = {_len(r.w)}", f"l = {_len(r.l)}"]
    w, l = b.caps["c_s"]
    out += ["", "[bias.c_s]", f"# across each sense resistor: {B.CS_FACTOR:g} x Cgg of m_c2pair "
                              f"({n['cgg_c2pair'] * 1e15:.1f} fF) at tt",
            'model = "cap_cmim"', f"w = {_len(w)}", f"l = {_len(l)}"]
    return out


def _switch_text(res: Result) -> list[str]:
    n = res.switch_notes
    out = ["", "[switches]",
           "# Each switch node an NMOS, a PMOS or a transmission gate, whichever meets its rule with the least gate area",
           f"# over its channel voltages at every corner (gurpa/sizing/switches.py). PHI2 (s_fb, s_refp, s_refn): R_on x C1 "
           f"<= a tenth of 1/(2 pi fc), {n['r_target_ohm']:.1f} ohm at the tightest;",
           f"# PHI1 (s_in): R_on x C1 <= 1 ns, {n['r_in_ohm']:.1f} ohm; PHI1E (s_top): R_on x (C1 + C2) <= 1 ns, "
           f"{n['r_top_ohm']:.1f} ohm, always a transmission gate",
           f"# with its PMOS {SW.TOP_PMOS_RATIO:g} x the NMOS width, which takes up the NMOS's channel charge at the "
           f"sampling instant."]
    out += [f'{node} = "{kind}"' for node, kind in n["kinds"].items()]
    for role, dev in res.switches.items():
        out += ["", f"[switches.{role}]"] + _dev_lines(dev)
    out += ["", "[logic]",
            f"# Logic gates at {LOGIC_W_M * 1e6:g} um (PMOS {P_TO_N:g} x); each driver's inverters, first to last, close its "
            f"switches within {SW.EDGE_S * 1e12:.0f} ps (R_on C)",
            f"# at every corner and taper by {SW.FANOUT:g} (gurpa/sizing/switches.py)."]
    gate_n = B.draw(B.NMOS, LOGIC_W_M, B.L_MIN_UM[B.NMOS] * 1e-6)
    gate_p = B.draw(B.PMOS, P_TO_N * LOGIC_W_M, B.L_MIN_UM[B.PMOS] * 1e-6)
    out += ["", "[logic.gate_n]"] + _dev_lines(gate_n) + ["", "[logic.gate_p]"] + _dev_lines(gate_p)
    for drv, stages in n["drivers"].items():
        for k, (dn, dp) in enumerate(stages, 1):
            out += ["", f"[logic.{drv}_{k}n]"] + _dev_lines(dn) + ["", f"[logic.{drv}_{k}p]"] + _dev_lines(dp)
    return out
