"""Predictions of a sized design per corner (gurpa predict): DC gain, settling error at the window, sampled noise
referred to the converter input, phase margin, and the settle_mc prediction at tt.

Everything comes from the design file as drawn (W, L, currents, Cc, Rz, the array) and from each corner's device
tables through the model of model.py; nothing is taken from the sizer's search. The benches' post scripts compare
these numbers with ngspice (rows predict_gain, predict_settle, predict_noise).
"""

from __future__ import annotations

import csv
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from gurpa.design import BIAS_DEVICES, OPAMP_DEVICES, StageDesign, branch_current, cmim_f
from gurpa.sizing import caps as CAPS
from gurpa.sizing.devices import mirror_factors, replica_factor, slice_of
from gurpa.sizing.opamp import BIAS_SHARE, tt_index
from gurpa.sizing import halfcircuit as HC
from gurpa.sizing.model import BIAS, CornerCase, half_noise, half_params, prepare, settle_worst
from gurpa.sizing.network import drawn_network, rppd_factor, rppd_ohm

COLUMNS = ("corner", "dc_gain_db", "settle_error_pct", "settle_env_pct", "static_pct", "noise_uvrms",
           "noise_ktc_uvrms", "noise_opamp_uvrms", "pm_deg", "fc_mhz", "slew_ns", "beta", "supply_ma",
           "idd_ma", "sigma_vos_mv")
# the mc bench: 30 fixed-seed samples; the largest |x| of 30 normal draws is about 2.5 sigma (architecture, 6)
MC_SIGMAS = 2.5
# the settle row's conversion that mismatch hurts most: Vin = +/-0.02 Vref, the error (1 - 0.02) Vref Delta
MC_RESIDUE = 0.98


class PredictError(RuntimeError):
    pass


def array_of(design: StageDesign) -> CAPS.ArrayChoice:
    c = design.caparray
    if c.c1_units != c.c2_units:
        raise PredictError(f"{design.source}: the model is written for C1 = C2; the design has "
                           f"{c.c1_units} and {c.c2_units} units")
    if abs(c.unit_w - c.unit_l) > 1e-12:
        raise PredictError(f"{design.source}: the model is written for square units")
    return CAPS.ArrayChoice(unit=c.unit_w, n=c.c1_units, rows=c.rows, cols=c.cols)


def ops_at(design: StageDesign, tables_root: str, corner, spec=None, mirror=(1.0, 1.0)) -> dict:
    """Operating point of every opamp device at one corner, from its drawn current density. With spec and the
    drawn bias, each device sits at the drain and bulk voltages that the bias sets (bias_voltages); else at the
    sizer's plan (model.BIAS). mirror scales the first and the second stage's currents."""
    o = design.opamp
    at = bias_voltages(design, tables_root, corner, spec) if spec is not None and design.bias is not None else BIAS
    ops = {}
    for role, dev in o.devices.items():
        i = branch_current(role, o.i1 * mirror[0], o.i2 * mirror[1])
        vds, vsb = at[role]
        s = slice_of(tables_root, OPAMP_DEVICES[role], corner.mos_lib, corner.temp, round(dev.l * 1e6, 4),
                     round(vds, 3), round(vsb, 3))
        ops[role] = s.at_vgs(s.vgs_for_id_w(i / (dev.w * dev.m)))
    return ops


BIAS_PASSES = 3


def bias_voltages(design: StageDesign, tables_root: str, corner, spec) -> dict:
    """(VDS, VSB) magnitudes of each opamp device at one corner as the drawn bias sets them: X at VRX = VDD - VSG
    of the m_rx diode (CMFB1 holds X there), the NMOS cascode source at VBNC - VGS_ncas, the PMOS cascode source
    at VBPC + VSG_pcas, the tail at VCMI - VGS_in, the outputs at VCMO."""
    return bias_state(design, tables_root, corner, spec)["at"]


def bias_state(design: StageDesign, tables_root: str, corner, spec) -> dict:
    """The drawn bias at one corner: each opamp device's (VDS, VSB) under "at", and the current of every bias
    branch under "branches" (A). Diodes and cascodes are looked up at their own VDS and VSB, a few fixed-point
    passes."""
    o, b = design.opamp, design.bias
    tab = lambda dev: (OPAMP_DEVICES.get(dev[0]) or BIAS_DEVICES[dev[0]], round(dev[1].l * 1e6, 4))  # noqa: E731

    def vgs(role, dev, i, vds, vsb):
        model, l_um = tab((role, dev))
        vds = min(max(vds, 0.2), 2.5)
        vsb = min(max(vsb, 0.0), 2.0)
        s = slice_of(tables_root, model, corner.mos_lib, corner.temp, l_um, round(vds, 3), round(vsb, 3))
        return s.vgs_for_id_w(i / (dev.w * dev.m))

    def diode(role, i):
        dev = b.devices[role]
        v = 1.0
        for _ in range(BIAS_PASSES):
            v = vgs(role, dev, i, v, 0.0)
        return v

    def copy(role_ref, v_ref, vds):
        """Current of a device at vds over that of the diode role_ref at its own VGS v_ref, the same density."""
        model, l_um = tab((role_ref, b.devices[role_ref]))
        return replica_factor(tables_root, model, corner, l_um, v_ref, min(max(vds, 0.2), 2.5))

    # the branches: IBIAS into the m_ref diode, sinks of its VGS into the VBP, VBPC and VRX diodes, VBP's copy
    # into the VBNC diode
    vdd = corner.vdd
    v_ref = diode("m_ref", b.ibias)
    x, vbpc, vbp, vbnc = vdd - 1.0, vdd - 1.0, vdd - 1.0, 1.5
    for _ in range(BIAS_PASSES):
        i_rx = b.i_branch * copy("m_ref", v_ref, x)
        x = vdd - diode("m_rx", i_rx)
        i_bpc = b.i_branch * copy("m_ref", v_ref, vbpc)
        vbpc = vdd - diode("m_bpc", i_bpc)
        i_bp = b.i_branch * copy("m_ref", v_ref, vbp)
        vbp = vdd - diode("m_bp", i_bp)
        i_bnc = i_bp * copy("m_bp", vdd - vbp, vdd - vbnc)
        vbnc = diode("m_bnc", i_bnc)
    d = o.devices
    tail, a, bnode = 0.4, 0.8, vdd - 0.4
    for _ in range(BIAS_PASSES):
        tail = spec.vcmi - vgs("m_in", d["m_in"], o.i1, a - tail, tail)
        a = vbnc - vgs("m_ncas", d["m_ncas"], o.i1, x - a, a)
        bnode = vbpc + vgs("m_pcas", d["m_pcas"], o.i1, bnode - x, vdd - bnode)
    out = spec.vcmo

    # CMFB tails: the first's copy m_ref under a pair at X, the second's copies m_bp over a pair at VCMO
    t1, t2 = x - 1.0, out + 1.0
    for _ in range(BIAS_PASSES):
        t1 = x - vgs("m_c1pair", b.devices["m_c1pair"], b.i_cmfb1 / 2, 1.0, t1)
        t2 = out + vgs("m_c2pair", b.devices["m_c2pair"], b.i_cmfb2 / 2, 1.0, vdd - t2)
    i_c1 = b.i_cmfb1 * copy("m_ref", v_ref, t1)
    i_c2 = b.i_cmfb2 * copy("m_bp", vdd - vbp, vdd - t2)
    return {"at": {"m_tail": (tail, 0.0), "m_in": (a - tail, tail), "m_ncas": (x - a, a),
                   "m_pcas": (bnode - x, vdd - bnode), "m_load": (vdd - bnode, 0.0), "m_cs": (vdd - out, 0.0),
                   "m_sink": (out, 0.0)},
            "branches": {"ibias": b.ibias, "vrx": i_rx, "vbpc": i_bpc, "vbp": i_bp, "vbnc": i_bnc,
                         "cmfb1": 2 * i_c1, "cmfb2": i_c2}}


def supply_current(design: StageDesign, spec, tables_root: str, corner, mirror: tuple[float, float]) -> float:
    """The opamp's current from VDD at one corner (A), the reference into IBIAS included: both stages at their
    mirrored currents and every bias and CMFB branch. The PHI1 inverter draws none with PHI1 low."""
    o = design.opamp
    branches = bias_state(design, tables_root, corner, spec)["branches"]
    return 2 * o.i1 * mirror[0] + 2 * o.i2 * mirror[1] + sum(branches.values())


def mirror_of(design: StageDesign, spec, tables_root: str, corner, ops: dict) -> tuple[float, float]:
    d = design.opamp.devices
    return mirror_factors(tables_root, corner, round(d["m_tail"].l * 1e6, 4), ops["m_tail"], round(d["m_cs"].l * 1e6, 4),
                          ops["m_cs"], ops["m_in"], corner.vdd, spec.vcmi, spec.vcmo)


def corner_model(design: StageDesign, spec, tables_root: str, corner, ideal_switches: bool = False) -> dict:
    """The model of the drawn design at one corner: the prepare() result, the half circuit's elements with the
    drawn network, its settling (every case) and its loop. ideal_switches leaves out the gates' own capacitance,
    as the settle probe's ideal switches have none."""
    arr = array_of(design)
    o = design.opamp
    mirror = mirror_of(design, spec, tables_root, corner, ops_at(design, tables_root, corner, spec))
    ops = ops_at(design, tables_root, corner, spec, mirror)
    c_sense = cmim_f(*design.bias.caps["c_s"]) if design.bias is not None else 0.0
    pr = prepare(ops, CornerCase(corner.name, corner.kelvin, corner.vdd, corner.cap_factor), cs=arr.cs, cp_arr=arr.cp,
                 next_scale=spec.next_scale, vref=spec.vref, gain_before=spec.gain_before, i1=o.i1, i2=o.i2,
                 c_sense=c_sense, mirror=mirror)
    net = drawn_network(design, spec, tables_root, corner, arr).as_dict()
    if ideal_switches:
        net.update(c_fb=0.0, c_ref=0.0)
    rz = design.bias.resistors["r_z"] if design.bias is not None else None
    rz_k = rppd_ohm(rz.w, rz.l, corner) if rz is not None else o.rz * rppd_factor(corner)
    p = half_params(pr, cmim_f(o.cc_w, o.cc_l), rz_k, net)
    fc, pm = HC.margin(dict(p, r_bot=HC.R_MIN_OHM, r_top=HC.R_MIN_OHM))
    s = settle_worst(pr, p, pr["i1"], spec.settle_window * 1e9)
    return {"pr": pr, "p": p, "net": net, "settle": s, "fc": float(fc), "pm": float(pm), "mirror": mirror}


def predict(design: StageDesign, spec, tables_root: str) -> list[dict]:
    o = design.opamp
    rows = []
    full = spec.gain_before * 2 * spec.vref
    vos = sigma_vos(design, ops_at(design, tables_root, spec.corners[tt_index(spec)]), kit_mismatch())
    for c in spec.corners:
        m = corner_model(design, spec, tables_root, c)
        pr, s = m["pr"], m["settle"]
        n_op = float(half_noise(pr, m["p"]))
        n_ktc = float(pr["n_ktc"]) / spec.gain_before ** 2
        worst = max(s["cases"], key=lambda r: abs(float(r["err_w"])))
        held = max(abs(float(r["held"])) for r in s["cases"])
        rows.append({"corner": c.name, "dc_gain_db": float(20 * math.log10(pr["a"])),
                     "settle_error_pct": 100 * float(s["window_frac"]), "settle_env_pct": 100 * float(s["env_frac"]),
                     "static_pct": 100 * held / full,
                     "noise_uvrms": 1e6 * math.sqrt(n_ktc + n_op), "noise_ktc_uvrms": 1e6 * math.sqrt(n_ktc),
                     "noise_opamp_uvrms": 1e6 * math.sqrt(n_op), "pm_deg": m["pm"], "fc_mhz": 1e-6 * m["fc"],
                     "slew_ns": float(worst["t_slew"]), "beta": float(pr["beta"]),
                     "supply_ma": 1e3 * (2 * o.i1 + 2 * o.i2) * (1 + BIAS_SHARE),
                     "idd_ma": 1e3 * supply_current(design, spec, tables_root, c, m["mirror"]),
                     "sigma_vos_mv": 1e3 * vos, "_err_out_v": abs(float(worst["err_w"]))})
    return rows


def write_csv(rows: list[dict], path: str | Path, header: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        fh.write(f"# {header}\n")
        w = csv.writer(fh)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([r["corner"]] + [f"{r[k]:.6g}" for k in COLUMNS[1:]])
    return path


# --- mismatch: the kit's Pelgrom parameters -------------------------------------------------------------------

_PARAM = re.compile(r"^\s*\.param\s+(sg13g2_hv_[np]mos_(?:delvto|factuo)_mm)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def kit_mismatch(pdk_root: str | None = None) -> dict[str, float]:
    """delvto and factuo sigmas of the hv devices (per sqrt(um2)) from the kit's sg13g2_moshv_mismatch.lib."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise PredictError("PDK_ROOT is not set: the kit's mismatch parameters cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as exc:
        raise PredictError(f"{path}: cannot read: {exc.strerror or exc}") from None
    found = {m.group(1): float(m.group(2)) for m in _PARAM.finditer(text)}
    need = [f"sg13g2_hv_{d}_{p}_mm" for d in ("nmos", "pmos") for p in ("delvto", "factuo")]
    missing = [k for k in need if k not in found]
    if missing:
        raise PredictError(f"{path}: no .param {', '.join(missing)}")
    return found


def sigma_vos(design: StageDesign, ops_tt: dict, mm: dict[str, float]) -> float:
    """Input-referred offset sigma (V) of the first stage: the input pair and its PMOS loads (Pelgrom, per device
    sigma = p / sqrt(m W L in um2); a pair counts two devices)."""
    o = design.opamp

    def dev_var(role: str, kind: str) -> float:
        d = o.devices[role]
        wl = d.m * d.w * d.l * 1e12
        dvt = mm[f"sg13g2_hv_{kind}_delvto_mm"] ** 2 / wl
        dbeta = mm[f"sg13g2_hv_{kind}_factuo_mm"] ** 2 / wl
        return 2 * dvt, 2 * dbeta

    vt_in, b_in = dev_var("m_in", "nmos")
    vt_ld, b_ld = dev_var("m_load", "pmos")
    g_in, g_ld = ops_tt["m_in"].gm_id, ops_tt["m_load"].gm_id
    var = vt_in + b_in / g_in ** 2 + (g_ld / g_in) ** 2 * vt_ld + b_ld / g_in ** 2
    return math.sqrt(var)


@dataclass
class McPrediction:
    sigma_delta: float       # sigma of Delta = (C1 - C2)/C per side
    sigma_vos: float         # V, input-referred
    cap_term_v: float        # V at the output, MC_SIGMAS sigma of the capacitor term
    offset_term_v: float     # V at the output, MC_SIGMAS sigma of Vos / beta
    nominal_v: float         # V at the output, nominal static + dynamic error at tt
    error_pct: float         # predicted worst of the samples, % of G_before x 2 V
    binds: str               # 'offset' or 'capacitor mismatch'


def predict_mc(design: StageDesign, spec, tables_root: str, rows: list[dict], pdk_root: str | None = None
               ) -> McPrediction:
    arr = array_of(design)
    c_tt = spec.corners[tt_index(spec)]
    ops = ops_at(design, tables_root, c_tt)
    row = next(r for r in rows if r["corner"] == c_tt.name)
    return mc_terms(CAPS.sigma_delta(arr.cap_area_um2), sigma_vos(design, ops, kit_mismatch(pdk_root)), row["beta"],
                    row["_err_out_v"], spec.vref, spec.gain_before)


def mc_terms(sigma_delta: float, sigma_vos_v: float, beta: float, nominal_v: float, vref: float,
             gain_before: float) -> McPrediction:
    """The worst of the mc bench's samples from the two terms: MC_SIGMAS sigma of the capacitors' Delta on the
    conversion at MC_RESIDUE Vref, per side (so / sqrt(2) of the differential), and MC_SIGMAS sigma of the input
    offset over beta, added in power, on top of the nominal error; binds names the larger term."""
    cap_v = MC_SIGMAS * MC_RESIDUE * vref * sigma_delta / math.sqrt(2)
    off_v = MC_SIGMAS * sigma_vos_v / beta
    tot = math.hypot(cap_v, off_v) + nominal_v
    return McPrediction(sigma_delta=sigma_delta, sigma_vos=sigma_vos_v, cap_term_v=cap_v, offset_term_v=off_v,
                        nominal_v=nominal_v, error_pct=100 * tot / (gain_before * 2 * vref),
                        binds="offset" if off_v > cap_v else "capacitor mismatch")
