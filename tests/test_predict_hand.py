"""gurpa predict at tt against the hand calculation of docs/sizing-stage1.md, written out here step by step on
the design file and on table values read with gurpa.tables (not with gurpa.sizing). The tolerance is 0.5 %. A
model with the zero's sign swapped fails the settle and phase-margin cases, one with the first-stage noise halved
fails the noise case (mutation runs in the working tree, restored). It runs at tt, where the capacitor factor is
1: a corner's factor taken the wrong way is not caught here."""

import math
from pathlib import Path

import pytest

from gurpa.design import cmim_f, load_design
from gurpa.sizing.predict import predict
from gurpa.spec import load_spec
from gurpa.tables import load_table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
K = 1.380649e-23
# (VDS, VSB) of each role, as docs/sizing-stage1.md states them
BIAS = {"m_tail": (0.4, 0.0), "m_in": (0.5, 0.5), "m_ncas": (1.0, 1.0), "m_pcas": (0.4, 0.4),
        "m_load": (0.4, 0.0), "m_cs": (1.5, 0.0), "m_sink": (1.5, 0.0)}
CD_PER_W = {"sg13_hv_nmos": 0.66e-9, "sg13_hv_pmos": 0.44e-9}     # probe-C, F/m


@pytest.fixture(scope="module")
def hand():
    assert TABLES.is_dir(), "build/tables is missing: `make tables` builds it"
    d = load_design(ROOT / "designs" / "stage1.toml")
    spec = load_spec(ROOT / "specs" / "stage1.toml")
    o, c = d.opamp, d.caparray
    tt = spec.corner("tt")
    dev = {}
    for role, m in o.devices.items():
        i = 2 * o.i1 if role == "m_tail" else (o.i1 if role in ("m_in", "m_ncas", "m_pcas", "m_load") else o.i2)
        t = load_table(TABLES, m.model, "mos_tt", 27.0)
        vds, vsb = BIAS[role]
        l_um = round(m.l * 1e6, 4)
        vgs = t.vgs_for("id_w", i / m.w, l_um=l_um, vds=vds, vsb=vsb)
        q = {k: t.at(k, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb) for k in ("gm_id", "gm_gds", "cgg_gm", "gamma")}
        q["gm"] = q["gm_id"] * i
        q["cgg"] = q["cgg_gm"] * q["gm"]
        q["cd"] = CD_PER_W[m.model] * m.w
        dev[role] = q
    kt = K * (27.0 + 273.15)
    cu = cmim_f(c.unit_w, c.unit_l)
    c1 = c.c1_units * cu
    cs = (c.c1_units + c.c2_units) * cu
    cp = 2 * c.c1_units * (18.19e-15 + 2 * 7.93e-15) / 16 * (c.unit_w + 1.8e-6) / 8.8e-6 + dev["m_in"]["cgg"]
    beta = c1 / (cs + cp)
    cc = cmim_f(o.cc_w, o.cc_l)
    ktc = 2 * kt * (cs + cp) / cs ** 2
    # gain
    g = {r: (dev[r]["gm_id"], dev[r]["gm_gds"]) for r in dev}
    a1 = g["m_in"][0] / (g["m_in"][0] / (g["m_in"][1] * g["m_ncas"][1]) + g["m_load"][0] / (g["m_pcas"][1] * g["m_load"][1]))
    a2 = g["m_cs"][0] / (g["m_cs"][0] / g["m_cs"][1] + g["m_sink"][0] / g["m_sink"][1])
    a = a1 * a2
    # loop
    gm1, gm2 = dev["m_in"]["gm"], dev["m_cs"]["gm"]
    cx = dev["m_cs"]["cgg"] + dev["m_ncas"]["cd"] + dev["m_pcas"]["cd"]
    cl = cs / 2 + dev["m_cs"]["cd"] + dev["m_sink"]["cd"] + c1 * (1 - beta)
    p2 = gm2 * cc / (cx * cc + cx * cl + cc * cl)
    p_rz = 1 / (o.rz * cx)
    p_nc = dev["m_ncas"]["gm"] / (dev["m_ncas"]["cgg"] + dev["m_in"]["cd"])
    p_pc = dev["m_pcas"]["gm"] / (dev["m_pcas"]["cgg"] + dev["m_load"]["cd"])
    inv_z = cc * (1 / gm2 - o.rz)
    w0 = beta * gm1 / cc
    wc = w0
    for _ in range(50):
        wc = w0 * math.sqrt(1 + (wc * inv_z) ** 2) / math.prod(math.sqrt(1 + (wc / p) ** 2) for p in (p2, p_rz, p_nc, p_pc))
    # noise
    n1 = 2 * kt * (dev["m_in"]["gamma"] + dev["m_load"]["gamma"] * dev["m_load"]["gm"] / gm1) / (beta * cc)
    n2 = 2 * kt * (dev["m_cs"]["gamma"] + dev["m_sink"]["gamma"] * dev["m_sink"]["gm"] / gm2 + gm2 * o.rz) / cl \
        * p2 / (wc + p2)
    noise = math.sqrt(ktc + (n1 + n2) / 4)
    # settling of a 2 V step, 18 ns window
    sr = 2 * min(o.i1 / cc, o.i2 / (cl + cc))
    v_lin = min(2.0, sr / w0)
    t_slew = (2.0 - v_lin) / sr
    p = 1 / (1 / p2 + 1 / p_rz + 1 / p_nc + 1 / p_pc + inv_z)
    wn, zeta = math.sqrt(w0 * p), 0.5 * math.sqrt(p / w0)
    t = 18e-9 - t_slew
    if zeta < 1:        # underdamped: the envelope of the ringing
        dyn = v_lin * math.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2)
    else:               # overdamped: two real poles s1 (slow) and s2 (fast)
        r = math.sqrt(zeta ** 2 - 1)
        s1, s2 = -wn * (zeta - r), -wn * (zeta + r)
        dyn = v_lin * abs((s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s2 - s1))
    static = 1.1 / (1 + a * beta)
    pm = 90 - sum(math.degrees(math.atan(wc / p)) for p in (p2, p_rz, p_nc, p_pc)) - math.degrees(math.atan(wc * inv_z))
    return {"pm_deg": pm, "dc_gain_db": 20 * math.log10(a), "noise_uvrms": 1e6 * noise, "noise_ktc_uvrms": 1e6 * math.sqrt(ktc),
            "beta": beta, "slew_ns": 1e9 * t_slew, "settle_error_pct": 100 * (dyn + static) / 2.0,
            "fc_mhz": wc / (2 * math.pi) * 1e-6, "supply_ma": 1e3 * (2 * o.i1 + 2 * o.i2) * 1.2}


@pytest.fixture(scope="module")
def tt_row():
    d = load_design(ROOT / "designs" / "stage1.toml")
    spec = load_spec(ROOT / "specs" / "stage1.toml")
    return next(r for r in predict(d, spec, str(TABLES)) if r["corner"] == "tt")


@pytest.mark.parametrize("key", ["dc_gain_db", "noise_uvrms", "noise_ktc_uvrms", "beta", "slew_ns",
                                 "settle_error_pct", "fc_mhz", "pm_deg", "supply_ma"])
def test_predict_tt_equals_the_hand_calculation(hand, tt_row, key):
    assert tt_row[key] == pytest.approx(hand[key], rel=5e-3), (key, tt_row[key], hand[key])
