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

from gurpa.design import OPAMP_DEVICES, StageDesign, branch_current, cmim_f
from gurpa.sizing import caps as CAPS
from gurpa.sizing.devices import slice_of
from gurpa.sizing.opamp import BIAS_SHARE, tt_index
from gurpa.sizing.model import BIAS, CornerCase, evaluate

COLUMNS = ("corner", "dc_gain_db", "settle_error_pct", "noise_uvrms", "noise_ktc_uvrms", "noise_opamp_uvrms",
           "pm_deg", "fc_mhz", "slew_ns", "beta", "supply_ma")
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


def ops_at(design: StageDesign, tables_root: str, corner) -> dict:
    """Operating point of every opamp device at one corner, from its drawn current density."""
    o = design.opamp
    ops = {}
    for role, dev in o.devices.items():
        i = branch_current(role, o.i1, o.i2)
        vds, vsb = BIAS[role]
        s = slice_of(tables_root, OPAMP_DEVICES[role], corner.mos_lib, corner.temp, round(dev.l * 1e6, 4), vds, vsb)
        ops[role] = s.at_vgs(s.vgs_for_id_w(i / (dev.w * dev.m)))
    return ops


def predict(design: StageDesign, spec, tables_root: str) -> list[dict]:
    arr = array_of(design)
    o = design.opamp
    rows = []
    for c in spec.corners:
        ops = ops_at(design, tables_root, c)
        r = evaluate(ops, CornerCase(c.name, c.kelvin, c.vdd, c.cap_factor), cs=arr.cs, cp_arr=arr.cp,
                     next_scale=spec.next_scale, vref=spec.vref, gain_before=spec.gain_before,
                     window=spec.settle_window, i1=o.i1, i2=o.i2, cc=cmim_f(o.cc_w, o.cc_l), rz=o.rz)
        rows.append({"corner": c.name, "dc_gain_db": float(r["gain_db"]), "settle_error_pct": 100 * float(r["settle_frac"]),
                     "noise_uvrms": 1e6 * float(r["noise_v"]), "noise_ktc_uvrms": 1e6 * float(r["noise_ktc_v"]),
                     "noise_opamp_uvrms": 1e6 * float(r["noise_op_v"]), "pm_deg": float(r["pm_deg"]),
                     "fc_mhz": 1e-6 * float(r["fc_hz"]), "slew_ns": 1e9 * float(r["t_slew"]),
                     "beta": float(r["beta"]), "supply_ma": 1e3 * (2 * o.i1 + 2 * o.i2) * (1 + BIAS_SHARE),
                     "_err_out_v": float(r["err_dyn"] + r["err_static"])})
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
    sd = CAPS.sigma_delta(arr.cap_area_um2)
    sv = sigma_vos(design, ops, kit_mismatch(pdk_root))
    cap_v = MC_SIGMAS * MC_RESIDUE * spec.vref * sd / math.sqrt(2)
    off_v = MC_SIGMAS * sv / row["beta"]
    tot = math.hypot(cap_v, off_v) + row["_err_out_v"]
    return McPrediction(sigma_delta=sd, sigma_vos=sv, cap_term_v=cap_v, offset_term_v=off_v, nominal_v=row["_err_out_v"],
                        error_pct=100 * tot / (spec.gain_before * 2 * spec.vref),
                        binds="offset" if off_v > cap_v else "capacitor mismatch")
