"""The sizer's report (printed by gurpa size): what binds, the figures per corner, and what other habits need.

Besides the sized stage it prints, as the architecture (section 6) and design review S2 and T5 ask:
- the capacitance that the 0.1 % matching habit needs (sigma(Delta) = 0.033 %), with its array area;
- the capacitance that settle_mc needs from capacitor mismatch alone in its 30 samples (sigma of the differential
  Delta = sigma(Delta)/sqrt(2), the largest of 30 draws 2.5 sigma, after the nominal error at tt), its array area and
  the opamp current that the sizer needs for it with the supply row lifted;
- the predicted settle_mc of the sized stage with both terms (capacitor mismatch and the first stage's offset).
"""

from __future__ import annotations

import math
from dataclasses import replace

from gurpa.sizing import caps as CAPS
from gurpa.sizing import opamp as OP
from gurpa.sizing.area import grid_up
from gurpa.sizing.predict import MC_RESIDUE, MC_SIGMAS, predict, predict_mc

MC_STRIDE = 2     # the settle_mc case searches every other current of each grid


def smallest_array_for(cap_area_um2: float) -> CAPS.ArrayChoice | None:
    """The array of least drawn area whose capacitors have at least that plate area (units up to 75 um)."""
    best = None
    for n in (4, 6, 8, 10, 12, 16, 24, 32, 48, 64):
        side = grid_up(math.sqrt(cap_area_um2 / n) * 1e-6)
        if side > 75e-6 or side < 1.5e-6:
            continue
        fit = CAPS.arrangement(n, side)
        if fit is None:
            continue
        a = CAPS.ArrayChoice(unit=side, n=n, rows=fit[0], cols=fit[1])
        if best is None or a.area < best.area:
            best = a
    return best


def size_report(spec, res, design, tables_root: str) -> str:
    pt, tg, o = res.point, res.tg, res.opamp
    a = pt.array
    L = []
    L.append(f"gurpa size {spec.name}: {res.n_sets} device-choice sets, {res.n_arrays} arrays, "
             f"{res.seconds:.1f} s CPU")
    L.append("")
    L.append("Capacitors (per side, typical)")
    L.append(f"  C1 = C2 = {a.n} x {a.cu * 1e15:.2f} fF ({a.unit * 1e6:.2f} um square) = {a.c1 * 1e15:.1f} fF; "
             f"Cs = {a.cs * 1e15:.1f} fF; top-plate wiring {a.cp * 1e15:.1f} fF; array {a.rows} x {a.cols} "
             f"+ dummy ring, {a.area * 1e12:.0f} um2")
    match_c = res.match_area_um2 * 1.5e-15
    L.append(f"  the array of the least total area found. Matching (CFCS, s[n] = (-1)^n, first order from the "
             f"thesis's Table 2.1) allows sigma(Delta) {100 * res.sigma_max:.3f} %: {res.match_area_um2:.0f} um2, "
             f"about {match_c * 1e15:.0f} fF per capacitor")
    habit = CAPS.area_for_sigma_delta(CAPS.HABIT_SIGMA_DELTA)
    ha = smallest_array_for(habit)
    L.append(f"  0.1 % habit (sigma(Delta) {100 * CAPS.HABIT_SIGMA_DELTA:.3f} %): {habit:.0f} um2 per capacitor, "
             f"about {habit * 1.5e-3:.2f} pF, {habit / a.cap_area_um2:.1f}x the sized plate area; array "
             f"{ha.n} units of {ha.unit * 1e6:.2f} um, {ha.area * 1e12:.0f} um2")
    L.append("")
    L.append("Opamp")
    L.append(f"  i1 = {pt.i1 * 1e6:.1f} uA per side (tail {2 * pt.i1 * 1e6:.1f} uA), i2 = {pt.i2 * 1e6:.1f} uA per "
             f"side; supply {pt.current * 1e3:.3f} mA at tt with {100 * OP.BIAS_SHARE:.0f} % for bias and CMFB")
    L.append(f"  Cc = {pt.cc * 1e15:.1f} fF (drawn {o.cc_f * 1e15:.1f} fF, {o.cc_w * 1e6:.3f} um square); "
             f"Rz = {o.rz:.0f} ohm at 27 C")
    for name, (closed, stepped) in (res.stepped or {}).items():
        L.append(f"  settling envelope at {name}: {100 * closed:.5f} % in closed form, {100 * stepped:.5f} % from the "
                 f"time-stepped macro-model")
    k_tt = OP.tt_index(spec)
    tt = spec.corners[k_tt]
    g1 = pt.choices["m_in"].ops[k_tt].gm_id * pt.i1
    g2 = pt.choices["m_cs"].ops[k_tt].gm_id * pt.i2
    L.append(f"  at {tt.name}: gm1 = {g1 * 1e3:.3f} mS, gm2 = {g2 * 1e3:.3f} mS, f_u = gm1/(2 pi Cc) = "
             f"{g1 / (2 * math.pi * pt.cc) * 1e-6:.0f} MHz")
    L.append("  device    model          gm/ID   L um    W um  nf")
    for role, dev in o.devices.items():
        L.append(f"  {role:8s}  {dev.model:13s} {pt.choices[role].gm_id_tt:5.1f} {dev.l * 1e6:6.2f} {dev.w * 1e6:7.2f} "
                 f"{dev.nf:3d}")
    L.append(f"  area: array {pt.area_parts['array'] * 1e12:.0f} um2, Miller caps {pt.area_parts['miller'] * 1e12:.0f} "
             f"um2, devices {pt.area_parts['devices'] * 1e12:.0f} um2 (estimate), total {pt.area * 1e12:.0f} um2")
    L.append("")
    rows = predict(design, spec, tables_root)
    L.append("Predicted from the drawn design (gurpa predict)")
    L.append("  corner    gain dB  settle %   noise uVrms (kT/C, opamp)   PM deg  fc MHz  slew ns")
    for r in rows:
        L.append(f"  {r['corner']:8s} {r['dc_gain_db']:7.1f}  {r['settle_error_pct']:8.5f}  {r['noise_uvrms']:6.1f} "
                 f"({r['noise_ktc_uvrms']:5.1f}, {r['noise_opamp_uvrms']:5.1f})      {r['pm_deg']:6.1f} "
                 f"{r['fc_mhz']:7.1f} {r['slew_ns']:7.2f}")
    mc = predict_mc(design, spec, tables_root, rows)
    lim_pct = 100 * spec.limits.settle_error_max
    L.append("")
    L.append(f"settle_mc (row {lim_pct:.3f} %, {spec.limits.mc_samples} samples), predicted for the sized stage: "
             f"{mc.error_pct:.3f} %")
    L.append(f"  capacitor term {MC_SIGMAS} x {MC_RESIDUE} Vref x sigma(Delta)/sqrt(2) = {mc.cap_term_v * 1e3:.3f} mV "
             f"(sigma(Delta) {100 * mc.sigma_delta:.4f} %); offset term {MC_SIGMAS} x sigma(Vos)/beta = "
             f"{mc.offset_term_v * 1e3:.3f} mV (sigma(Vos) {mc.sigma_vos * 1e3:.3f} mV); nominal "
             f"{mc.nominal_v * 1e6:.0f} uV; binds: {mc.binds}")
    room = spec.limits.settle_error_max * spec.gain_before * 2 * spec.vref - mc.nominal_v
    if room <= 0:
        L.append("  settle_mc needs: no capacitance; the nominal error alone takes the row")
    else:
        sd_need = math.sqrt(2) * room / (MC_SIGMAS * MC_RESIDUE * spec.vref)
        need = CAPS.area_for_sigma_delta(sd_need)
        ma = smallest_array_for(need)
        if ma is None:
            L.append(f"  settle_mc needs sigma(Delta) {100 * sd_need:.4f} %: {need:.0f} um2 per capacitor; no array "
                     f"of units up to 75 um holds it")
        else:
            lifted = replace(tg, supply_a=math.inf)
            mp, miss = OP.solve(spec, lifted, ma, pt.choices, current_scale=10.0, stride=MC_STRIDE)
            cur = f"{mp.current * 1e3:.2f} mA" if mp else f"no current on the grid ({miss})"
            cur += " (current grid to 12 mA per branch)"
            L.append(f"  settle_mc needs from capacitors alone sigma(Delta) {100 * sd_need:.4f} %: {need:.0f} um2 per "
                     f"capacitor, about {need * 1.5e-3:.1f} pF, array {ma.n} units of {ma.unit * 1e6:.2f} um, "
                     f"{ma.area * 1e12:.0f} um2; opamp current {cur} with the supply row lifted; the offset term "
                     f"stays")
    return "\n".join(L)
