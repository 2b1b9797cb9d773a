"""gurpa predict at ss_hot (mos_ss, 125 C, 3.0 V, cap wcs) against a hand calculation written out here on the design
file and on table values read with gurpa.tables, not with gurpa.sizing: the capacitors at the corner's factor 1.1,
the feedback factor, the sampled kT/C, the supply, and the held error of the comparator-error conversion against
|r| / (1 + A beta). A model that takes the wcs and bcs factors the wrong way round moves the kT/C by about 20 %."""

import math
from pathlib import Path

import pytest

from gurpa.design import cmim_f, load_design
from gurpa.sizing.predict import corner_model, predict
from gurpa.spec import load_spec
from gurpa.tables import load_table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
K = 1.380649e-23
WCS = 1.1
# top-plate wiring per unit (pex-2: 18.19 fF + 2 x 7.93 fF over 16 units) at a pitch of 8.8 um, scaled by the pitch
CP_UNIT, CP_PITCH, UNIT_GAP = (18.19e-15 + 2 * 7.93e-15) / 16, 8.8e-6, 1.8e-6


@pytest.fixture(scope="module")
def setup():
    assert TABLES.is_dir(), "build/tables is missing: `make tables` builds it"
    d = load_design(ROOT / "designs" / "stage1.toml")
    spec = load_spec(ROOT / "specs" / "stage1.toml")
    row = next(r for r in predict(d, spec, str(TABLES)) if r["corner"] == "ss_hot")
    return d, spec, row


@pytest.fixture(scope="module")
def hand(setup):
    d, spec, _ = setup
    c, o = d.caparray, d.opamp
    cu = cmim_f(c.unit_w, c.unit_l)
    cs = (c.c1_units + c.c2_units) * cu * WCS
    c1 = c.c1_units * cu * WCS
    cp = (c.c1_units + c.c2_units) * CP_UNIT * (c.unit_w + UNIT_GAP) / CP_PITCH * WCS
    # the input pair's gate at its density, VDS 0.6 V and VSB 0.4 V (its bias at ss_hot)
    m = o.devices["m_in"]
    t = load_table(TABLES, m.model, "mos_ss", 125.0)
    l_um = round(m.l * 1e6, 4)
    vgs = t.vgs_for("id_w", o.i1 / m.w, l_um=l_um, vds=0.6, vsb=0.4)
    cin = t.at("cgg_gm", l_um=l_um, vgs=vgs, vds=0.6, vsb=0.4) * t.at("gm_id", l_um=l_um, vgs=vgs, vds=0.6, vsb=0.4) * o.i1
    kt = K * (125.0 + 273.15)
    beta = c1 / (cs + cp + cin)
    return {"beta": beta, "noise_ktc_uvrms": 1e6 * math.sqrt(2 * kt * (cs + cp + cin) / cs ** 2),
            "supply_ma": 1e3 * (2 * o.i1 + 2 * o.i2) * 1.2}


@pytest.mark.parametrize("key, rel", [("beta", 0.01), ("noise_ktc_uvrms", 0.01), ("supply_ma", 1e-9)])
def test_predict_ss_hot_equals_the_hand_calculation(setup, hand, key, rel):
    _, _, row = setup
    assert row[key] == pytest.approx(hand[key], rel=rel), (key, row[key], hand[key])


def test_held_error_is_the_residue_over_one_plus_a_beta(setup):
    # the comparator-error conversion, r = 1.1 V: the loop held for 200 ns falls short by |r| / (1 + A beta), A the
    # row's DC gain and beta its feedback factor
    d, spec, row = setup
    m = corner_model(d, spec, str(TABLES), spec.corner("ss_hot"))
    case = next(c for c in m["settle"]["cases"] if abs(c["r"] - 1.1) < 1e-9 and c["pred"] == 0.0)
    a = 10 ** (row["dc_gain_db"] / 20)
    assert abs(float(case["held"])) == pytest.approx(1.1 / (1 + a * row["beta"]), rel=0.05)
