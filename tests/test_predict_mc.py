"""The settle_mc prediction: the sized design's terms against a hand calculation, and the pick of the binding term
with each term the larger in turn."""

import math

import pytest

from gurpa.sizing.caps import sigma_delta
from gurpa.sizing.predict import array_of, kit_mismatch, mc_terms, ops_at, predict, predict_mc

TABLES = "build/tables"


def test_sized_design_terms_against_hand(design, spec):
    rows = predict(design, spec, TABLES)
    mc = predict_mc(design, spec, TABLES, rows)
    tt = next(r for r in rows if r["corner"] == "tt")
    # capacitors: 2.5 x 0.98 x 1 V x sigma(Delta) / sqrt(2), sigma(Delta) = sqrt(2) x 1 % / sqrt(plate area in um2)
    arr = array_of(design)
    sd = math.sqrt(2) * 0.01 / math.sqrt(arr.cap_area_um2)
    assert mc.sigma_delta == pytest.approx(sd, rel=1e-9)
    assert mc.cap_term_v == pytest.approx(2.5 * 0.98 * sd / math.sqrt(2), rel=1e-9)
    # offset: the pair and its loads, Pelgrom per device (sigma^2 = A^2 / (W L)), two devices each, the loads'
    # share through (gm_load / gm_in)^2 and the current factors through 1 / (gm/ID)^2
    mm = kit_mismatch()
    o = design.opamp
    ops = ops_at(design, TABLES, spec.corner("tt"))
    wl = {r: o.devices[r].w * o.devices[r].l * o.devices[r].m * 1e12 for r in ("m_in", "m_load")}
    g_in, g_ld = ops["m_in"].gm_id, ops["m_load"].gm_id
    var = 2 * mm["sg13g2_hv_nmos_delvto_mm"] ** 2 / wl["m_in"] \
        + 2 * mm["sg13g2_hv_nmos_factuo_mm"] ** 2 / wl["m_in"] / g_in ** 2 \
        + (g_ld / g_in) ** 2 * 2 * mm["sg13g2_hv_pmos_delvto_mm"] ** 2 / wl["m_load"] \
        + 2 * mm["sg13g2_hv_pmos_factuo_mm"] ** 2 / wl["m_load"] / g_in ** 2
    assert mc.sigma_vos == pytest.approx(math.sqrt(var), rel=1e-9)
    assert mc.offset_term_v == pytest.approx(2.5 * math.sqrt(var) / tt["beta"], rel=1e-9)
    hand = 100 * (math.hypot(mc.cap_term_v, mc.offset_term_v) + tt["_err_out_v"]) / 2.0
    assert mc.error_pct == pytest.approx(hand, rel=1e-9)
    assert mc.binds == ("offset" if mc.offset_term_v > mc.cap_term_v else "capacitor mismatch")


@pytest.mark.parametrize("sd, svos, binds", [
    (1e-3, 0.1e-3, "capacitor mismatch"),     # 1.73 mV from the capacitors against 0.54 mV from the offset
    (1e-4, 1e-3, "offset"),                   # 0.17 mV against 5.4 mV
])
def test_binds_names_the_larger_term(sd, svos, binds):
    mc = mc_terms(sd, svos, 0.46, 50e-6, 1.0, 1.0)
    assert mc.binds == binds
    cap, off = 2.5 * 0.98 * sd / math.sqrt(2), 2.5 * svos / 0.46
    assert (mc.cap_term_v, mc.offset_term_v) == pytest.approx((cap, off), rel=1e-12)
    assert mc.error_pct == pytest.approx(100 * (math.hypot(cap, off) + 50e-6) / 2.0, rel=1e-12)


def test_equal_terms_and_sigma_of_the_array():
    assert sigma_delta(676.0) == pytest.approx(math.sqrt(2) * 0.01 / 26.0, rel=1e-12)
    mc = mc_terms(1e-3, 2.5 * 0.98 * 1e-3 / math.sqrt(2) * 0.46 / 2.5, 0.46, 0.0, 1.0, 1.0)
    assert mc.cap_term_v == pytest.approx(mc.offset_term_v, rel=1e-12)
