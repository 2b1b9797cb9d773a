"""The sizer's physics at one point against hand formulas, its picks of a worst corner in both orders, and the
area model against the drawn array. The search itself on the real tables: tests/test_size_run.py."""

import math

import numpy as np
import pytest

from gurpa.sizing import caps as CAPS
from gurpa.sizing.area import array_area_m2, cmim_side_for
from gurpa.design import cmim_f
from gurpa.sizing.devices import OpPoint
from gurpa.sizing import halfcircuit as HC
from gurpa.sizing.model import CornerCase, dc_gain_db, half_noise, prepare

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
    # run so-2 (doc/design_review.rst): cfcs_caparray of 8 + 8 units of 7 um, PR boundary 6059.09 um2
    assert array_area_m2(7e-6, 7e-6, 4, 8, 0.78e-6, 1.0e-6) * 1e12 == pytest.approx(6059.09, abs=0.01)


def test_cmim_side():
    s = cmim_side_for(1e-12)
    assert cmim_f(s, s) >= 1e-12 > cmim_f(s - 5e-9, s - 5e-9)
    assert round(s / 5e-9) * 5e-9 == pytest.approx(s, abs=1e-15)


def test_arrangement_picks_the_smallest_area_in_both_orders():
    # 16 units per capacitor: 64 active units as 8 x 8 or 4 x 16 (cols a multiple of 8); the area model decides
    rows, cols = CAPS.arrangement(16, 7e-6)
    a = array_area_m2(7e-6, 7e-6, rows, cols, 0.78e-6, 1e-6)
    other = array_area_m2(7e-6, 7e-6, cols, rows, 0.78e-6, 1e-6) if rows % 8 == 0 else math.inf
    assert a <= other
    assert (rows, cols) in ((8, 8), (4, 16), (2, 32))


def test_arrangement_keeps_cols_a_multiple_of_8():
    # 32 units: 8 x 4 is the smaller box, but 4 columns cannot give each side one edge column
    assert CAPS.arrangement(8, 7e-6) == (4, 8)
    assert array_area_m2(7e-6, 7e-6, 8, 4, 0.78e-6, 1e-6) < array_area_m2(7e-6, 7e-6, 4, 8, 0.78e-6, 1e-6)


# --- the model at one point against hand formulas --------------------------------------------------------------

def op(gm_id=10.0, gm_gds=100.0, cgg_gm=20e-12, gamma=2 / 3, vgs=1.0, vdsat=0.15):
    return OpPoint(vgs=vgs, id_w=10.0, gm_id=gm_id, gm_gds=gm_gds, cgg_gm=cgg_gm, vdsat=vdsat, gamma=gamma)


def ops_equal(**kw):
    return {r: op(**kw) for r in ("m_in", "m_ncas", "m_pcas", "m_load", "m_tail", "m_cs", "m_sink")}


CASE = CornerCase("tt", 300.0, 3.3, 1.0)


def prep(ops, **kw):
    args = dict(cs=2e-12, cp_arr=0.0, next_scale=0.5, vref=1.0, gain_before=1.0, i1=100e-6, i2=200e-6)
    args.update(kw)
    return prepare(ops, CASE, **args)


def ideal(**kw):
    """A half circuit whose opamp is close to an integrator gm1 / (s Cc): the second stage, the cascode and X fast
    (poles near 1e11 /s against a loop of 2e9 /s), Rz at 1/gm2 (no zero), the switches and the next stage small."""
    p = dict(gm1=4e-3, gm_nc=0.1, c_a=20e-15, g_x=1e-9, c_x=20e-15, rz=10.0, cc=1e-12, gm2=0.1, g_o=1e-9,
             c_o=20e-15, c_sense=0.0, c1=1e-12, c2=1e-12, c_sum=0.1e-12, r_fb=1.0, r_ref=1.0, c_next=1e-15,
             cp_next=1e-15, r_bot=1.0, r_top=1.0, c_fb=0.0, c_ref=0.0)
    p.update(kw)
    return p


def test_dc_gain_against_hand_formula():
    # gm/gds 100 everywhere, equal gm/ID: A1 = gm/(gds^2/gm + gds^2/gm) = (gm/gds)^2 / 2 = 5000; A2 = 100/2 = 50
    pr = prep(ops_equal())
    assert 20 * math.log10(float(pr["a"])) == pytest.approx(20 * math.log10(5000 * 50), abs=1e-9)
    assert dc_gain_db(ops_equal()) == pytest.approx(20 * math.log10(5000 * 50), abs=1e-9)


def test_doublet_slow_term_against_hand():
    # s_ref of R = 5 kohm in series with C2 makes the feedback a pole-zero pair: beta(s) = beta0 (1 + s/wz) /
    # (1 + s/wp), wz = 1/(R C2) = 2e8 /s, wp = (C1 + Csum + C2) / (R C2 (C1 + Csum)) = 3.818e8 /s, beta0 = 1/2.1.
    # With the integrator, L = (wu/s)(1 + s/wz)/(1 + s/wp), wu = beta0 gm1/Cc = 1.905e9 /s. The closed loop's poles
    # are the roots of s^2/wp + s (1 + wu/wz) + wu; a reference step u gives out(s) = -(C2/C1) u L/((1+L)(1+s/wz))/s
    # = -(C2/C1) u wu wp / (s (s - s1)(s - s2)): the slow term's residue is -(C2/C1) wu wp / (s2 (s2 - s1)).
    r, c1, c2, cs, gm1, cc = 5e3, 1e-12, 1e-12, 0.1e-12, 4e-3, 1e-12
    wz = 1 / (r * c2)
    wp = (c1 + cs + c2) / (r * c2 * (c1 + cs))
    wu = c1 / (c1 + c2 + cs) * gm1 / cc
    roots = np.roots([1 / wp, 1 + wu / wz, wu])
    s_slow, s_fast = max(roots), min(roots)
    amp = -(c2 / c1) * wu * wp / (s_slow * (s_slow - s_fast))
    p = ideal(r_ref=r, gm1=gm1, cc=cc, c1=c1, c2=c2, c_sum=cs)
    modes = HC.Modes(p)
    lam = np.sort(modes.lam.real)
    assert np.any(np.isclose(lam, s_slow * 1e-9, rtol=2e-3)), (lam, s_slow)
    # the fast pole moves by the second stage's own poles (1e11 /s): 1 %
    assert np.any(np.isclose(lam, s_fast * 1e-9, rtol=1e-2)), (lam, s_fast)
    # a reference step of 1 V with nothing sampled: after the fast term has gone, out + C2/C1 is the slow term
    t_ns = np.array([15.0, 25.0])
    v, t_slew, _ = HC.settle_cases(modes, HC.SlewModes(p), 1.0, [(0.0, 1.0, 0.0, -1.0)], t_ns)
    err = v[0] + c2 / c1 * (1 - 1 / (1 + c1 / (c1 + c2 + cs) * gm1 / 1e-12 * cc / cc))
    slow = amp * np.exp(s_slow * t_ns * 1e-9)
    assert t_slew[0] == 0.0
    assert err == pytest.approx(slow, rel=5e-3)
    assert np.log(err[0] / err[1]) / 10e-9 == pytest.approx(-s_slow, rel=5e-3)


def test_switch_noise_on_its_own_is_kt_over_c():
    # only s_ref's resistor is noisy enough to count: the summing node held by a 1 nF Csum, so C2 alone sits across
    # it: kT / C2 at B2 (300 K, 1 pF: 4.142e-9 V2)
    p = ideal(gm1=1e-12, gm2=1e-12, rz=1e12, r_fb=1e-1, r_ref=1e3, c_sum=1e-9)
    v2 = HC.noise_v2(p, 300.0, 0.0, 0.0, node_pair=(HC.B2, None))
    assert float(v2) == pytest.approx(K * 300.0 / 1e-12, rel=0.01)


def test_first_stage_noise_is_the_thesis_eq_3_4():
    # the integrator's own noise: kT gamma / (beta Cc) at the output per side (the thesis, eq. 3.4, gamma 2/3 and
    # the load's share folded into gamma1); beta = C1 / (C1 + C2 + Csum) = 1/2.1
    p = ideal()
    gamma1 = 4 / 3
    # the other sources are uncorrelated with it: their part is taken away
    v2 = HC.noise_v2(p, 300.0, gamma1, 0.0, node_pair=(HC.OUT, None)) \
        - HC.noise_v2(p, 300.0, 0.0, 0.0, node_pair=(HC.OUT, None))
    hand = K * 300.0 * gamma1 / (1 / 2.1 * 1e-12)
    assert float(v2) == pytest.approx(hand, rel=0.02)


def test_phase_margin_against_hand():
    # s_fb of R in series with C1 puts a pole in the feedback: beta(s) = beta0 / (1 + s/wf), wf = (C1 + C2 + Csum)
    # / (R C1 (C2 + Csum)); with the integrator |L| = 1 at wc, wc^2 (1 + wc^2/wf^2) = wu^2; PM = 90 - atan(wc/wf)
    r, c1, c2, cs, gm1, cc = 2e3, 1e-12, 1e-12, 0.1e-12, 4e-3, 1e-12
    wf = (c1 + c2 + cs) / (r * c1 * (c2 + cs))
    wu = c1 / (c1 + c2 + cs) * gm1 / cc
    x = wf ** 2 / 2 * (-1 + math.sqrt(1 + 4 * wu ** 2 / wf ** 2))
    wc = math.sqrt(x)
    fc, pm = HC.margin(ideal(r_fb=r, gm1=gm1, cc=cc, c1=c1, c2=c2, c_sum=cs))
    assert float(fc) == pytest.approx(wc / (2 * math.pi), rel=5e-3)
    assert float(pm) == pytest.approx(90 - math.degrees(math.atan(wc / wf)), abs=0.2)
    # the loop bench's method at the output reads the same loop (a finite gain of 4e4, so that the loop gain starts
    # real at 100 Hz)
    f = np.geomspace(1e2, 2e10, 1000)
    t = HC.loop_tian(ideal(r_fb=r, gm1=gm1, cc=cc, c1=c1, c2=c2, c_sum=cs, g_x=1e-5, g_o=1e-3), f)
    from gurpa.measure.loop_post import margin
    pm_t, fc_t = margin(f, t)
    assert pm_t == pytest.approx(float(pm), abs=0.3) and fc_t == pytest.approx(float(fc), rel=0.01)


def test_held_error_is_the_residue_over_one_plus_a_beta():
    # finite gain A = gm1 / g_x x gm2 / g_o = 4e4; beta = 1/2.1; the held error |r| / (1 + A beta) for r = -1 V of
    # a reference step (C2 / C1 = 1): 5.25e-5 V
    a = 4e-3 / 1e-5 * 0.1 / 1e-3
    p = ideal(g_x=1e-5, g_o=1e-3)
    modes = HC.Modes(p)
    _, _, held = HC.settle_cases(modes, HC.SlewModes(p), 1.0, [(0.0, 1.0, 0.0, -1.0)], [18.0])
    assert float(held[0]) + 1.0 == pytest.approx(1.0 / (1 + a / 2.1), rel=0.02)


def test_noisiest_corner_sets_the_noise_in_both_orders():
    # the hot corner has the most kT: whichever order the corners come in, its noise is the larger
    hot, cold = CornerCase("hot", 398.15, 3.3, 0.9), CornerCase("cold", 233.15, 3.3, 0.9)
    o = ops_equal()
    for order in ((hot, cold), (cold, hot)):
        n = []
        for c in order:
            pr = prepare(o, c, cs=2e-12, cp_arr=0.0, next_scale=0.5, vref=1.0, gain_before=1.0, i1=1e-4, i2=2e-4)
            n.append(float(half_noise(pr, ideal(gm1=float(pr["gm_in"]), gm2=float(pr["gm_cs"])))))
        assert order[int(np.argmax(n))].name == "hot"


def test_arrangement_rows_are_even_or_none():
    # each column alternates C1 and C2, so rows must be even (run so-3: the 5 x 8 array missed array_ratio)
    for n in (4, 8, 12, 16):
        rows, cols = CAPS.arrangement(n, 8e-6)
        assert rows % 2 == 0 and cols % 8 == 0 and rows * cols == 4 * n
    assert CAPS.arrangement(2, 8e-6) is None        # 8 units: 1 x 8 only, an odd row count
    assert CAPS.arrangement(6, 8e-6) is None        # 24 units: 3 x 8 or 1 x 24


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
