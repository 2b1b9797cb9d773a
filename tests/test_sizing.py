"""The sizer's physics at one point against hand formulas, its picks of a worst corner in both orders, and the
area model against the drawn array. The search itself on the real tables: tests/test_size_run.py."""

import math

import numpy as np
import pytest

from gurpa.sizing import caps as CAPS
from gurpa.sizing.area import array_area_m2, cmim_side_for
from gurpa.design import cmim_f
from gurpa.sizing.devices import OpPoint
from gurpa.sizing.model import CornerCase, _envelope, evaluate

K = 1.380649e-23


def test_ktc_against_hand_formula():
    # 2 kT / Cs at 125 C, Cs = 1 pF, no parasitic: 2 x 1.380649e-23 x 398.15 / 1e-12 = 1.09942e-8 V2, 104.853 uVrms
    v = math.sqrt(CAPS.ktc_in_v2(398.15, 1e-12, 0.0))
    assert v == pytest.approx(104.853e-6, rel=0.01)
    # the thesis's form: Cs = 2C, Cp = 0 gives kT/C at the input (section 3.3.3: 4 kT/C at the output of gain 2)
    assert CAPS.ktc_in_v2(300.0, 2e-12, 0.0) == pytest.approx(K * 300.0 / 1e-12, rel=1e-9)
    # the parasitic raises it as (Cs + Cp) / Cs
    assert CAPS.ktc_in_v2(300.0, 1e-12, 0.1e-12) / CAPS.ktc_in_v2(300.0, 1e-12, 0.0) == pytest.approx(1.1)


def test_ktc_refuses_garbled_capacitance():
    for cs, cp in ((0.0, 0.0), (-1e-12, 0.0), (1e-12, -1e-15)):
        with pytest.raises(ValueError):
            CAPS.ktc_in_v2(300.0, cs, cp)


def test_matching_against_hand_formula():
    # kit: sigma(C)/C = 1 % / sqrt(A um2); 8 units of 49 um2 per capacitor: sqrt(2) x 1 % / sqrt(392) = 0.0714 %
    assert CAPS.sigma_delta(392.0) == pytest.approx(7.143e-4, rel=1e-3)
    assert CAPS.area_for_sigma_delta(CAPS.sigma_delta(392.0)) == pytest.approx(392.0)
    # the 0.1 % habit: 0.033 % at one sigma needs (sqrt(2) / 0.0333)^2 = 1800 um2 per capacitor
    assert CAPS.area_for_sigma_delta(CAPS.HABIT_SIGMA_DELTA) == pytest.approx(1800.0, rel=1e-6)


def test_cfcs_tolerance_first_order():
    # SNDR 70 dB at OSR 4 with 150 uVrms of noise: P_sig 0.5 V2, N+D <= 5e-8, noise in band 5.625e-9, distortion
    # <= 4.4375e-8: SDR 70.51 dB; Delta = 0.1 % x 10^((80.8 - 70.51)/20) = 0.3266 %; sigma 0.1089 %
    s = CAPS.cfcs_sigma_delta_max(70.0, 150e-6, 2.0, 4)
    assert s == pytest.approx(1.0888e-3, rel=2e-3)
    # a tighter SNDR target tolerates less mismatch; more noise leaves the distortion less room
    assert CAPS.cfcs_sigma_delta_max(71.0, 150e-6, 2.0, 4) < s
    assert CAPS.cfcs_sigma_delta_max(70.0, 151e-6, 2.0, 4) < s
    with pytest.raises(ValueError, match="OSR"):
        CAPS.cfcs_sigma_delta_max(70.0, 150e-6, 2.0, 8)
    with pytest.raises(ValueError, match="in-band noise"):
        CAPS.cfcs_sigma_delta_max(70.0, 2e-3, 2.0, 4)


def test_array_area_is_the_drawn_boundary_of_run_so2():
    # run so-2 (docs/review.md): cfcs_caparray of 8 + 8 units of 7 um, PR boundary 6059.09 um2
    assert array_area_m2(7e-6, 7e-6, 4, 8, 0.78e-6, 1.0e-6) * 1e12 == pytest.approx(6059.09, abs=0.01)


def test_cmim_side():
    s = cmim_side_for(1e-12)
    assert cmim_f(s, s) >= 1e-12 > cmim_f(s - 5e-9, s - 5e-9)
    assert round(s / 5e-9) * 5e-9 == pytest.approx(s, abs=1e-15)


def test_arrangement_picks_the_smallest_area_in_both_orders():
    # 8 units per capacitor: 32 active units as 4 x 8 or 8 x 4 (cols a multiple of 4); the area model decides
    rows, cols = CAPS.arrangement(8, 7e-6)
    a = array_area_m2(7e-6, 7e-6, rows, cols, 0.78e-6, 1e-6)
    other = array_area_m2(7e-6, 7e-6, cols, rows, 0.78e-6, 1e-6) if rows % 4 == 0 else math.inf
    assert a <= other
    assert (rows, cols) in ((4, 8), (8, 4), (2, 16), (1, 32))


# --- the model at one point against hand formulas --------------------------------------------------------------

def op(gm_id=10.0, gm_gds=100.0, cgg_gm=20e-12, gamma=2 / 3, vgs=1.0, vdsat=0.15):
    return OpPoint(vgs=vgs, id_w=10.0, gm_id=gm_id, gm_gds=gm_gds, cgg_gm=cgg_gm, vdsat=vdsat, gamma=gamma)


def ops_equal(**kw):
    return {r: op(**kw) for r in ("m_in", "m_ncas", "m_pcas", "m_load", "m_tail", "m_cs", "m_sink")}


CASE = CornerCase("tt", 300.0, 3.3, 1.0)


def run(ops, **kw):
    args = dict(cs=2e-12, cp_arr=0.0, next_scale=0.5, vref=1.0, gain_before=1.0, window=18e-9, i1=100e-6,
                i2=200e-6, cc=1e-12, rz=500.0)
    args.update(kw)
    return evaluate(ops, CASE, **args)


def test_opamp_noise_is_the_thesis_eq_3_4():
    # gamma 2/3 and gm_load = gm_in: 2 kT (2/3 + 2/3) / (beta Cc) = (1/beta) 8 kT / (3 Cc) at the output (eq. 3.4);
    # referred to the input by the stage gain Cs / C1 = 2
    o = ops_equal(cgg_gm=1e-30)                 # no input capacitance: beta = C1 / Cs = 0.5
    r = run(o)
    assert float(r["beta"]) == pytest.approx(0.5, rel=1e-6)
    hand = (1 / 0.5) * 8 * K * 300.0 / (3 * 1e-12) / 4
    assert float(r["n1_v2"]) == pytest.approx(hand, rel=1e-6)


def test_dc_gain_against_hand_formula():
    # gm/gds 100 everywhere, equal gm/ID: A1 = gm/(gds^2/gm + gds^2/gm) = (gm/gds)^2 / 2 = 5000; A2 = 100/2 = 50
    r = run(ops_equal())
    assert float(r["gain_db"]) == pytest.approx(20 * math.log10(5000 * 50), abs=1e-9)


def test_static_error_is_the_largest_residue_over_one_plus_a_beta():
    r = run(ops_equal(cgg_gm=1e-30))
    a = 5000 * 50
    assert float(r["err_static"]) == pytest.approx(1.1 / (1 + a * 0.5), rel=1e-9)


def test_settling_envelope_limits():
    # zeta large: the slow pole alone, exp(-t/tau) with tau -> 1/omega_c0 (zeta -> inf: slow pole omega_n/(2 zeta))
    wn, zeta, t = 1e9, 50.0, 5e-9
    slow = wn / (2 * zeta)
    assert float(_envelope(np.array([wn]), np.array([zeta]), np.array([t]))[0]) == pytest.approx(math.exp(-slow * t),
                                                                                                   rel=1e-3)
    # critical damping: (1 + wn t) exp(-wn t)
    assert float(_envelope(np.array([wn]), np.array([1.0]), np.array([t]))[0]) == pytest.approx(
        (1 + wn * t) * math.exp(-wn * t), rel=1e-9)
    # underdamped: the envelope exp(-zeta wn t) / sqrt(1 - zeta^2)
    z = 0.6
    assert float(_envelope(np.array([wn]), np.array([z]), np.array([t]))[0]) == pytest.approx(
        math.exp(-z * wn * t) / math.sqrt(1 - z * z), rel=1e-9)


def test_noisiest_corner_sets_the_miller_bound_in_both_orders():
    # the hot corner has the most kT: whichever order the corners come in, its noise is the larger
    hot, cold = CornerCase("hot", 398.15, 3.3, 0.9), CornerCase("cold", 233.15, 3.3, 0.9)
    o = ops_equal()
    args = dict(cs=2e-12, cp_arr=0.0, next_scale=0.5, vref=1.0, gain_before=1.0, window=18e-9, i1=1e-4, i2=2e-4,
                cc=1e-12, rz=500.0)
    for order in ((hot, cold), (cold, hot)):
        n = [float(evaluate(o, c, **args)["noise_v"]) for c in order]
        worst = order[int(np.argmax(n))].name
        assert worst == "hot"


def test_arrangement_rows_are_even_or_none():
    # each column alternates C1 and C2, so rows must be even (run so-3: the 5 x 8 array missed array_ratio)
    for n in (4, 6, 8, 10, 12, 16):
        rows, cols = CAPS.arrangement(n, 8e-6)
        assert rows % 2 == 0 and cols % 4 == 0 and rows * cols == 4 * n
    assert CAPS.arrangement(1, 8e-6) is None        # 4 units: 1 x 4 only, an odd row count


def test_infeasible_names_the_nearest_row_and_its_best_value_in_both_orders():
    from gurpa.sizing.opamp import Miss
    from gurpa.sizing.size import infeasible
    noise = Miss("noise", 140e-6, "noise: kT/C alone is 140.0 uVrms")
    s1, s2 = Miss("settle", 3e-4, "settle: best 0.0300 %"), Miss("settle", 2e-4, "settle: best 0.0200 %")
    p1, p2 = Miss("phase margin", 45.0, "phase margin: best 45.0 deg"), Miss("phase margin", 50.0, "phase margin: best 50.0 deg")
    for order in ([noise, s1, s2, p1], [p1, s2, s1, noise]):
        assert infeasible(order) == "settle: best 0.0200 %"
    for order in ([noise, p1, p2], [p2, p1, noise]):
        assert infeasible(order) == "phase margin: best 50.0 deg"
    n2 = Miss("noise", 120e-6, "noise: kT/C alone is 120.0 uVrms")
    for order in ([noise, n2], [n2, noise]):
        assert infeasible(order) == str(n2)
    with pytest.raises(ValueError):
        infeasible([])
    with pytest.raises(ValueError, match="unknown rows"):
        infeasible([Miss("nokit", 1.0, "x")])


def test_headroom_just_past_each_margin():
    from gurpa.sizing.model import HEADROOM_V, headroom
    base = {"m_in": op(vgs=0.90, vdsat=0.20), "m_tail": op(vdsat=0.20), "m_ncas": op(vdsat=0.20),
            "m_pcas": op(vdsat=0.20), "m_load": op(vdsat=0.20), "m_cs": op(vgs=0.90, vdsat=0.20),
            "m_sink": op(vdsat=0.20)}
    # VCMI 1.2 V puts V_t = 0.30 V on the tail's vdsat 0.20 V + 0.10 V: 1 mV above passes, 1 mV below fails
    assert headroom(base, 3.0, 1.201, 1.5, 0.55) == []
    bad = headroom(base, 3.0, 1.199, 1.5, 0.55)
    assert len(bad) == 1 and bad[0].startswith("tail"), bad
    # PMOS load and cascode share VSG_cs = 0.90 V: vdsat 0.35 V each plus 2 x 0.10 V is the edge
    tight = dict(base, m_pcas=op(vdsat=0.349), m_load=op(vdsat=0.35))
    assert headroom(tight, 3.0, 1.201, 1.5, 0.55) == []
    tight = dict(base, m_pcas=op(vdsat=0.351), m_load=op(vdsat=0.35))
    assert any(b.startswith("PMOS load and cascode") for b in headroom(tight, 3.0, 1.201, 1.5, 0.55))
    # output swing: VCMO - 0.55 V against the sink's vdsat 0.20 V + 0.10 V, VCMO 0.85 V the edge
    assert headroom(base, 3.0, 1.201, 0.851, 0.55) == []
    assert any(b.startswith("m_sink") for b in headroom(base, 3.0, 1.201, 0.849, 0.55))
    assert HEADROOM_V == 0.1
