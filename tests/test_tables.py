"""Device tables: look-up, vgs_for, file faults, the hand checks against separate ngspice decks, a failing deck."""

from pathlib import Path

import numpy as np
import pytest

from gurpa.tables import (DEVICES, PAIRS, QUANTITIES, BuildError, DeviceTable, TableError, branch_start, load_case,
                          load_table, run_deck, table_path)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "tables_nmos_tt27.csv"
K_BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def case() -> DeviceTable:
    return load_case(CASE)


# --- look-up -----------------------------------------------------------------------------------------------------

def test_case_holds_the_grid_and_every_quantity(case):
    assert (case.device, case.process, case.temp_c, case.w_um) == ("sg13_hv_nmos", "mos_tt", 27.0, 10.0)
    assert list(case.l_um) == [0.45, 1.0] and list(case.vsb) == [0.0] and list(case.vds) == [0.4, 1.2]
    assert len(case.vgs) == 41 and case.vgs[0] == 0.5 and case.vgs[-1] == 1.5
    assert set(QUANTITIES) <= set(case.data)


@pytest.mark.parametrize("name", QUANTITIES)
def test_grid_point_gives_the_grid_value(case, name):
    for il, ib, id_, ig in ((0, 0, 0, 0), (1, 0, 1, 40), (0, 0, 1, 20), (1, 0, 0, 7)):
        got = case.at(name, l_um=case.l_um[il], vgs=case.vgs[ig], vds=case.vds[id_], vsb=case.vsb[ib])
        assert got == case.data[name][il, ib, id_, ig]


@pytest.mark.parametrize("name", QUANTITIES)
def test_midpoint_is_linear(case, name):
    q = case.data[name]
    mid_vgs = case.at(name, l_um=1.0, vgs=1.0125, vds=1.2)
    assert mid_vgs == pytest.approx(0.5 * (q[1, 0, 1, 20] + q[1, 0, 1, 21]), rel=1e-12)
    mid_l = case.at(name, l_um=0.725, vgs=1.0, vds=1.2)
    assert mid_l == pytest.approx(0.5 * (q[0, 0, 1, 20] + q[1, 0, 1, 20]), rel=1e-12)
    mid_vds = case.at(name, l_um=1.0, vgs=1.0, vds=0.8)
    assert mid_vds == pytest.approx(0.5 * (q[1, 0, 0, 20] + q[1, 0, 1, 20]), rel=1e-12)


@pytest.mark.parametrize("axis, value", [
    ("l_um", 0.449), ("l_um", 1.001), ("vsb", -0.001), ("vsb", 0.001),
    ("vds", 0.399), ("vds", 1.201), ("vgs", 0.499), ("vgs", 1.501),
])
def test_off_grid_is_refused(case, axis, value):
    point = {"l_um": 1.0, "vgs": 1.0, "vds": 1.2, "vsb": 0.0, axis: value}
    with pytest.raises(TableError, match=axis):
        case.at("gm_id", **point)


def test_unknown_quantity_is_refused(case):
    with pytest.raises(TableError, match="gm_foo"):
        case.at("gm_foo", l_um=1.0, vgs=1.0, vds=1.2)


# --- vgs_for -----------------------------------------------------------------------------------------------------

def test_vgs_for_refuses_gm_id_above_the_maximum(case):
    top = case.data["gm_id"].max()
    with pytest.raises(TableError, match="not reached"):
        case.vgs_for("gm_id", top * 1.01, l_um=1.0, vds=1.2)


def test_vgs_for_refuses_id_w_above_the_largest(case):
    top = case.data["id_w"].max()
    with pytest.raises(TableError, match="not reached"):
        case.vgs_for("id_w", top * 1.01, l_um=1.0, vds=1.2)


@pytest.mark.parametrize("l_um, vds", [(1.0, 1.2), (0.45, 0.4), (0.7, 0.9)])
def test_vgs_for_gives_the_value_back(case, l_um, vds):
    for gm_id in (6.0, 10.0, 15.0):
        vgs = case.vgs_for("gm_id", gm_id, l_um=l_um, vds=vds)
        assert case.vgs[0] <= vgs <= case.vgs[-1]
        assert case.at("gm_id", l_um=l_um, vgs=vgs, vds=vds) == pytest.approx(gm_id, rel=1e-9)
        assert case.at_gm_id("id_w", gm_id, l_um=l_um, vds=vds) == pytest.approx(
            case.at("id_w", l_um=l_um, vgs=vgs, vds=vds), rel=1e-12)
    for id_w in (1.0, 10.0):
        vgs = case.vgs_for("id_w", id_w, l_um=l_um, vds=vds)
        assert case.at("id_w", l_um=l_um, vgs=vgs, vds=vds) == pytest.approx(id_w, rel=1e-9)


@pytest.mark.parametrize("gm_id, start", [
    ([1, 3, 5, 4, 2], 2),
    ([5, 4, 3], 0),
    ([1, 2, 3], 2),
    ([2, 5, 5, 3], 1),                   # a flat top: its low-VGS end
    ([5, 1, 4, 3], 2),                   # a dip ends the branch at the nearer maximum
    ([1, 3, 3.0001, 2], 2),
    ([1, 3.0001, 3, 2], 1),
    ([-2, -1, 5, 8, 6, 3], 3),           # pmos leakage: gm/ID negative at low VSG
    ([4], 0),
], ids=["peak", "falling", "rising", "flat-top", "dip", "peak-just-high", "peak-just-low", "leakage", "one-point"])
def test_branch_starts_at_the_maximum_next_to_the_top(gm_id, start):
    assert branch_start(np.array(gm_id, dtype=float)) == start


def test_vgs_for_takes_only_gm_id_and_id_w(case):
    with pytest.raises(TableError, match="vgs_for"):
        case.vgs_for("vth", 0.6, l_um=1.0, vds=1.2)


# --- files -------------------------------------------------------------------------------------------------------

def test_table_path_names():
    assert table_path("b", "sg13_hv_nmos", "mos_tt", 27.0).name == "sg13_hv_nmos_mos_tt_27.npz"
    assert table_path("b", "sg13_hv_pmos", "mos_ff", -40).name == "sg13_hv_pmos_mos_ff_-40.npz"
    assert len(PAIRS) == 6 and DEVICES == ("sg13_hv_nmos", "sg13_hv_pmos")
    with pytest.raises(TableError, match="nokit"):
        table_path("b", "nokit", "mos_tt", 27.0)
    with pytest.raises(TableError, match="nokit"):
        table_path("b", "sg13_hv_nmos", "nokit", 27.0)


def _write_npz(case: DeviceTable, root: Path, drop: str | None = None) -> Path:
    path = table_path(root, case.device, case.process, case.temp_c)
    arrays = {q: a for q, a in case.data.items() if q != drop}
    np.savez(path, l_um=case.l_um, vsb=case.vsb, vds=case.vds, vgs=case.vgs, device=np.array(case.device),
             process=np.array(case.process), temp_c=np.array(case.temp_c), w_um=np.array(case.w_um), **arrays)
    return path


def test_npz_round_trip(case, tmp_path):
    _write_npz(case, tmp_path)
    t = load_table(tmp_path, "sg13_hv_nmos", "mos_tt", 27.0)
    assert t.at("cgg_gm", l_um=1.0, vgs=1.0, vds=1.2) == case.at("cgg_gm", l_um=1.0, vgs=1.0, vds=1.2)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load_table(tmp_path, "sg13_hv_nmos", "mos_tt", 27.0)
    with pytest.raises(TableError, match="cannot read"):
        load_case(tmp_path / "tables_none.csv")


def test_truncated_npz_is_refused(case, tmp_path):
    path = _write_npz(case, tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match="cannot read"):
        load_table(tmp_path, "sg13_hv_nmos", "mos_tt", 27.0)


def test_npz_without_a_quantity_is_refused(case, tmp_path):
    _write_npz(case, tmp_path, drop="gamma")
    with pytest.raises(TableError, match="gamma: quantity missing"):
        load_table(tmp_path, "sg13_hv_nmos", "mos_tt", 27.0)


def test_truncated_case_is_refused(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    short = tmp_path / "short.csv"
    short.write_text("".join(lines[:-10]))  # whole rows missing
    with pytest.raises(TableError, match="rows do not fill the grid"):
        load_case(short)
    cut = tmp_path / "cut.csv"
    text = "".join(lines)
    cut.write_text(text[: len(text) - 40])  # the last row cut inside
    with pytest.raises(TableError, match="line"):
        load_case(cut)


def test_case_with_a_non_number_is_refused(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    fields = lines[20].split(",")
    fields[5] = "abc"
    lines[20] = ",".join(fields)
    bad = tmp_path / "bad.csv"
    bad.write_text("".join(lines))
    with pytest.raises(TableError, match="line 21: not a number"):
        load_case(bad)


def test_case_without_a_quantity_is_refused(tmp_path):
    out = []
    for line in CASE.read_text().splitlines():
        out.append(line if line.startswith("#") else ",".join(line.split(",")[:-1]))  # gamma is the last column
    assert out[5].endswith("vdsat")
    bad = tmp_path / "nogamma.csv"
    bad.write_text("\n".join(out) + "\n")
    with pytest.raises(TableError, match="gamma: quantity missing"):
        load_case(bad)


# --- hand checks against separate decks (ngspice, the kit) ------------------------------------------------------

def test_gm_id_equals_finite_difference(case, run_case):
    p, r = run_case("tables_gm_fd.sp")
    assert (r["fd_vgs"], r["fd_vds"], abs(r["fd_vsb"])) == pytest.approx((p["vgs"], p["vds"], p["vsb"]), abs=1e-9)
    table = case.at("gm_id", l_um=p["l_um"], vgs=p["vgs"], vds=p["vds"], vsb=p["vsb"])
    assert table == pytest.approx(r["fd_gm_id"], rel=0.02)


def test_cgg_gm_equals_ac_gate_current(case, run_case):
    p, r = run_case("tables_cgg_ac.sp")
    assert (r["ac_vgs"], r["ac_vds"], abs(r["ac_vsb"])) == pytest.approx((p["vgs"], p["vds"], p["vsb"]), abs=1e-9)
    table = case.at("cgg_gm", l_um=p["l_um"], vgs=p["vgs"], vds=p["vds"], vsb=p["vsb"])
    assert table == pytest.approx(r["ac_cgg"] / r["ac_gm"], rel=0.05)


def test_gamma_equals_channel_noise_of_the_noise_analysis(case, run_case):
    p, r = run_case("tables_gamma_noise.sp")
    assert (r["nz_vgs"], r["nz_vds"], abs(r["nz_vsb"])) == pytest.approx((p["vgs"], p["vds"], p["vsb"]), abs=1e-9)
    assert r["nz_freq"] > 50 * r["nz_fknee"]
    assert r["nz_chan"] == pytest.approx(r["nz_sid"], rel=0.005)
    gamma_noise = r["nz_chan"] / (4 * K_BOLTZMANN * (27.0 + 273.15) * r["nz_gm"])
    table = case.at("gamma", l_um=p["l_um"], vgs=p["vgs"], vds=p["vds"], vsb=p["vsb"])
    assert table == pytest.approx(gamma_noise, rel=0.02)


# --- the build's deck runner -------------------------------------------------------------------------------------

def test_deck_error_names_the_deck(tmp_path):
    folder = tmp_path / "nokit_deck"
    folder.mkdir()
    deck = folder / "nokit_deck.sp"
    deck.write_text("* a device with the model nokit\n.lib cornerMOShv.lib mos_tt\n"
                    "XM1 d g 0 0 nokit w=10u l=1u ng=1 m=1\nVD d 0 dc 1\nVG g 0 dc 1\n"
                    ".control\nset num_threads=1\nop\nprint i(vd)\nquit\n.endc\n.end\n")
    with pytest.raises(BuildError, match="deck nokit_deck: ngspice exited 1"):
        run_deck(deck)
