"""The opamp's bias, CMFB and reset devices and the stage's PHI2 switches (gurpa/sizing/bias.py, switches.py):
the replica rule on the committed design, the diode and resistor rules just past their limits, the switch search,
and two figures against a second simulation: the kit resistors' value and a transmission gate's on-resistance.
"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gurpa.design import DesignError, load_design, resistor_ohm
from gurpa.sizing import bias as B
from gurpa.sizing import switches as S

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"


# --- replicas and currents ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("role, ref, i_of", [
    ("m_ref", "m_tail", lambda d: (d.bias.ibias, 2 * d.opamp.i1)),
    ("m_bsink", "m_tail", lambda d: (d.bias.i_branch, 2 * d.opamp.i1)),
    ("m_c1tail", "m_tail", lambda d: (d.bias.i_cmfb1, 2 * d.opamp.i1)),
    ("m_rx", "m_cs", lambda d: (d.bias.i_branch, d.opamp.i2)),
    ("m_c1dio", "m_load", lambda d: (d.bias.i_cmfb1, d.opamp.i1)),
    ("m_c2dio", "m_sink", lambda d: (d.bias.i_cmfb2 / 2, d.opamp.i2)),
    ("m_c2tail", "m_bp", lambda d: (d.bias.i_cmfb2, d.bias.i_branch)),
])
def test_replica_keeps_the_current_density(design, role, ref, i_of):
    rep = design.bias.devices[role]
    dev = design.opamp.devices.get(ref) or design.bias.devices[ref]
    i, i_ref = i_of(design)
    assert rep.l == dev.l and rep.model == dev.model
    # W rounds up to 10 nm per finger: at most nf x 10 nm above the exact replica
    exact = dev.w * i / i_ref
    assert exact <= rep.w + 1e-12 and rep.w <= exact + rep.nf * 10e-9 + 1e-12


def test_sizer_keeps_every_replicas_density(design, spec):
    """The bias sizer run on the committed signal path: each replica, the CMFB tails included, at its reference's
    current density."""
    from gurpa.design import cmim_f
    from gurpa.sizing.opamp import tt_index
    c, o = design.caparray, design.opamp
    unit = cmim_f(c.unit_w, c.unit_l)
    c_reset = o.cc_f + c.c1_units * unit + spec.next_scale * (c.c1_units + c.c2_units) * unit
    bias, _ = B.size_bias(spec, TABLES, o, c_reset, tt_index(spec))
    cases = {"m_ref": ("m_tail", bias.ibias, 2 * o.i1), "m_bsink": ("m_tail", bias.i_branch, 2 * o.i1),
             "m_c1tail": ("m_tail", bias.i_cmfb1, 2 * o.i1), "m_rx": ("m_cs", bias.i_branch, o.i2),
             "m_c1dio": ("m_load", bias.i_cmfb1, o.i1), "m_c2dio": ("m_sink", bias.i_cmfb2 / 2, o.i2),
             "m_c2tail": ("m_bp", bias.i_cmfb2, bias.i_branch)}
    for role, (ref, i, i_ref) in cases.items():
        rep = bias.devices[role]
        dev = o.devices.get(ref) or bias.devices[ref]
        exact = dev.w * i / i_ref
        assert exact <= rep.w + 1e-12 and rep.w <= exact + rep.nf * 10e-9 + 1e-12, role
    assert bias.i_cmfb1 == pytest.approx(B.CMFB1_SHARE * o.i1) and bias.i_cmfb2 == pytest.approx(B.CMFB2_SHARE * o.i2)


def test_bias_current_fits_the_sizers_share(design):
    from gurpa.sizing.opamp import BIAS_SHARE
    b, o = design.bias, design.opamp
    total = b.ibias + 4 * b.i_branch + 2 * b.i_cmfb1 + b.i_cmfb2
    assert total <= BIAS_SHARE * 2 * (o.i1 + o.i2)


# --- the diode rule ----------------------------------------------------------------------------------------------

def test_diode_takes_the_shortest_length_that_leaves_the_width(spec):
    tt = spec.corners[0]
    d = B._diode(TABLES, tt, B.NMOS, 1.2, 10e-6)
    assert d.l == pytest.approx(B.DIODE_L_UM[0] * 1e-6) and d.w >= B.DIODE_W_MIN_M


def test_diode_just_past_the_width_limit_fails(spec):
    tt = spec.corners[0]
    # the longest L gives W = I / (ID/W); a current 1 % under DIODE_W_MIN x ID/W is just past the limit
    s = B._slice(TABLES, tt, B.NMOS, B.DIODE_L_UM[-1], 2.5, 0.0)
    id_w = s.at_vgs(2.5).id_w
    ok = B._diode(TABLES, tt, B.NMOS, 2.5, 1.01 * B.DIODE_W_MIN_M * id_w)
    assert ok.l == pytest.approx(B.DIODE_L_UM[-1] * 1e-6)
    with pytest.raises(B.BiasError, match="under"):
        B._diode(TABLES, tt, B.NMOS, 2.5, 0.99 * B.DIODE_W_MIN_M * id_w)


# --- resistors -----------------------------------------------------------------------------------------------------

def test_resistor_length_meets_the_value_and_refuses_an_end_only_value():
    r = B._resistor("rppd", 1445.2, 1e-6)
    assert r.ohm == pytest.approx(1445.2, abs=2.0)          # l on the 5 nm grid
    with pytest.raises(B.BiasError, match="end resistance"):
        B._resistor("rppd", 2 * 35e-6 / 1e-6 - 1.0, 1e-6)   # 1 ohm under the two ends alone


def test_resistor_formula_against_ngspice(run_case):
    """resistor_ohm against the kit model at the case's geometry (res_typ, 27 C): within 0.5 %."""
    p, got = run_case("bias_res.sp")
    assert got["r_z"] == pytest.approx(resistor_ohm("rppd", p["wz"] * 1e-6, p["lz"] * 1e-6), rel=5e-3)
    assert got["r_s"] == pytest.approx(resistor_ohm("rhigh", p["ws"] * 1e-6, p["ls"] * 1e-6), rel=5e-3)


def _rout2(corner, opamp) -> float:
    """One side's second-stage output resistance at a corner: 1 / (gds_cs + gds_sink), gds = gm/ID x ID / (gm/gds)."""
    from gurpa.design import branch_current
    g = 0.0
    for role in ("m_cs", "m_sink"):
        i = branch_current(role, opamp.i1, opamp.i2)
        op = B._op(TABLES, corner, role, opamp.devices[role], i)
        g += op.gm_id * i / op.gm_gds
    return 1.0 / g


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_sense_resistor_is_20_rout2_at_every_corner(design, spec, order):
    import dataclasses
    from gurpa.design import cmim_f
    from gurpa.sizing.opamp import tt_index
    corners = spec.corners if order == "listed" else spec.corners[::-1]
    sized = dataclasses.replace(spec, corners=tuple(corners))
    c, o = design.caparray, design.opamp
    unit = cmim_f(c.unit_w, c.unit_l)
    c_reset = o.cc_f + c.c1_units * unit + spec.next_scale * (c.c1_units + c.c2_units) * unit
    bias, _ = B.size_bias(sized, TABLES, o, c_reset, tt_index(sized))
    r_s = bias.resistors["r_s"].ohm
    margin = {k.name: r_s / (20 * _rout2(k, o)) for k in corners}
    assert min(margin.values()) >= 1.0, margin
    # the worst corner sets r_s: only the length grid lies between it and the bound
    assert min(margin.values()) <= 1.001, margin
    assert max(margin.values()) > 1.1, margin                # the corners differ, so the worst one matters


# --- the PHI2 switches -------------------------------------------------------------------------------------------

def _ron(spec, corner, dn, dp, v):
    gn = S.g_per_w(TABLES, corner, B.NMOS, corner.vdd - v, v)
    gp = S.g_per_w(TABLES, corner, B.PMOS, v, corner.vdd - v)
    return 1.0 / (dn.w * gn + dp.w * gp)


def test_tg_ron_from_the_tables_against_ngspice(design, spec, run_case):
    """The sizer's on-resistance of each device of the feedback gate at ss_hot, channel 1.5 V (tables, chord at
    0.2 V, W = 10 um per finger) against an ngspice operating point of the drawn devices. First run: NMOS 237.9 ohm
    simulated against 242.3 ohm from the tables (1.8 % high); PMOS 534.4 ohm against 502.9 ohm (6.3 % low: VBS 1.5 V lies between the
    tables' 1.0 V and 2.0 V, and the linear interpolation reads the current high). Bound: 10 %."""
    p, got = run_case("bias_tg_ron.sp")
    sw = design.switches
    assert (p["wn"], p["nfn"], p["wp"], p["nfp"]) == pytest.approx(
        (sw["s_fb_n"].w * 1e6, sw["s_fb_n"].nf, sw["s_fb_p"].w * 1e6, sw["s_fb_p"].nf))
    ss = next(c for c in spec.corners if c.name == "ss_hot")
    assert (p["vdd"], p["vch"]) == (ss.vdd, 1.5)
    gn = S.g_per_w(TABLES, ss, B.NMOS, ss.vdd - 1.5, 1.5)
    gp = S.g_per_w(TABLES, ss, B.PMOS, 1.5, ss.vdd - 1.5)
    assert got["ron_n"] == pytest.approx(1 / (sw["s_fb_n"].w * gn), rel=0.10)
    assert got["ron_p"] == pytest.approx(1 / (sw["s_fb_p"].w * gp), rel=0.10)


def test_switches_meet_their_target_and_a_smaller_gate_does_not(design, spec):
    from gurpa.sizing.predict import predict
    fc = {r["corner"]: r["fc_mhz"] * 1e6 for r in predict(design, spec, TABLES)}
    c1 = design.caparray.c1_units * 1.5e-3 * design.caparray.unit_w * design.caparray.unit_l
    kinds, devs, notes = S.size_switches(spec, TABLES, c1, fc, 2 * c1)
    assert kinds["s_fb"] == "tg"
    swing = 1.1 * spec.vref / 2
    volts = np.linspace(spec.vcmo - swing, spec.vcmo + swing, S.N_POINTS)
    worst = []
    for k, c in enumerate(spec.corners):
        r_t = S.SW_TAU_SHARE / (2 * math.pi * fc[c.name]) / (c1 * c.cap_factor)
        worst.append(max(_ron(spec, c, devs["s_fb_n"], devs["s_fb_p"], v) for v in volts) / r_t)
    assert max(worst) <= 1.0
    # 3 % narrower gates miss the target at the tightest point (the widths round up by at most 10 nm per finger)
    assert max(worst) / 0.97 > 1.0


def test_vsb_just_past_the_tables_counts_the_device_off(spec):
    ss = next(c for c in spec.corners if c.name == "ss_hot")
    assert S.g_per_w(TABLES, ss, B.NMOS, 1.3, S.VSB_MAX) > 0
    assert S.g_per_w(TABLES, ss, B.NMOS, 1.3, S.VSB_MAX + 0.01) == 0.0


def test_no_gate_conducts_fails(spec):
    import dataclasses
    ss = next(c for c in spec.corners if c.name == "ss_hot")
    # a supply of 0 V and the channel at 0 V: neither device has a gate voltage, so no gate meets any target
    dead = dataclasses.replace(ss, vdd=0.0)
    with pytest.raises(S.SwitchError):
        S.switch_size(TABLES, [dead], [0.0], [100.0])


# --- the design file ----------------------------------------------------------------------------------------------

def _design_copy(tmp_path: Path, old: str, new: str) -> Path:
    text = (ROOT / "designs" / "stage1.toml").read_text()
    assert old in text
    p = tmp_path / "stage1.toml"
    p.write_text(text.replace(old, new, 1))
    return p


def test_design_without_bias_has_no_opamp_netlist(tmp_path):
    from gurpa.circuits.opamp import opamp_circuit
    text = (ROOT / "designs" / "stage1.toml").read_text()
    p = tmp_path / "stage1.toml"
    p.write_text(text[: text.index("\n[bias]")] + "\n")
    d = load_design(p)
    with pytest.raises(DesignError, match="bias"):
        opamp_circuit(d)


@pytest.mark.parametrize("old, new, key", [
    ('[bias.m_rx]\nmodel = "sg13_hv_pmos"', '[bias.m_rx]\nmodel = "sg13_hv_nmos"', "bias.m_rx.model"),
    ('[bias.r_s]\n', '[bias.r_x]\n', "bias.r_x"),
    ("ibias = 1.0000e-05", "ibias = \"10u\"", "bias.ibias"),
    ('model = "rhigh"\nw = 0.500e-6', 'model = "rhigh"\nw = 0.495e-6', "bias.r_s.w"),
    ('model = "rhigh"', 'model = "rsil"', "bias.r_s.model"),
])
def test_garbled_bias_is_refused(tmp_path, old, new, key):
    with pytest.raises(DesignError, match=re.escape(key)):
        load_design(_design_copy(tmp_path, old, new))
