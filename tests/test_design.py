"""The design loader: every fault in a design file names the file, the key and the reason."""

import re
from pathlib import Path

import pytest

from gurpa.design import DesignError, load_design

ROOT = Path(__file__).resolve().parent.parent
GOOD = {
    "unit_w": "7.0e-6", "unit_l": "7.0e-6", "c1_units": "8", "c2_units": "8", "rows": "4", "cols": "8",
    "dummy_rings": "1", "guard_w": "0.78e-6", "guard_space": "1.0e-6",
}


def write(tmp_path, values=None, drop=(), extra="", top=""):
    v = dict(GOOD, **(values or {}))
    body = "".join(f"{k} = {val}\n" for k, val in v.items() if k not in drop)
    p = tmp_path / "d.toml"
    p.write_text(f"{top}[caparray]\n{body}{extra}")
    return p


def fails(path, key, reason):
    with pytest.raises(DesignError) as e:
        load_design(path)
    msg = str(e.value)
    assert msg.startswith(f"{path}: {key}: "), msg
    assert re.search(reason, msg), msg


def test_stage1_design_loads():
    d = load_design(ROOT / "designs" / "stage1.toml")
    c = d.caparray
    assert (c.c1_units, c.c2_units, c.rows, c.cols) == (8, 8, 4, 8)
    assert c.unit_area_um2 == pytest.approx(49.0)


def test_good_file_loads(tmp_path):
    assert load_design(write(tmp_path)).caparray.guard_space == 1.0e-6


def test_missing_key(tmp_path):
    fails(write(tmp_path, drop=("rows",)), "caparray.rows", "missing key")


def test_unknown_key(tmp_path):
    fails(write(tmp_path, extra="unit_x = 1.0e-6\n"), "caparray.unit_x", "unknown key")


def test_unknown_table(tmp_path):
    fails(write(tmp_path, top="[opamp2]\nx = 1\n"), "opamp2", "unknown key")


def test_missing_table(tmp_path):
    p = tmp_path / "d.toml"
    p.write_text("# nothing\n")
    fails(p, "caparray", "missing table")


def test_garbled_file(tmp_path):
    p = tmp_path / "d.toml"
    p.write_text("[caparray\nunit_w = = 7e-6\n")
    fails(p, "(file)", "not valid TOML")


def test_garbled_value(tmp_path):
    fails(write(tmp_path, {"unit_w": '"7u"'}), "caparray.unit_w", "must be an SI float, got str")


def test_missing_file(tmp_path):
    fails(tmp_path / "nokit.toml", "(file)", "cannot read")


@pytest.mark.parametrize("key,value,reason", [
    ("unit_w", "7", "must be an SI float, got int"),
    ("rows", "4.0", "must be an integer, got float"),
    ("rows", "true", "must be an integer, got bool"),
])
def test_wrong_type(tmp_path, key, value, reason):
    fails(write(tmp_path, {key: value}), f"caparray.{key}", reason)


@pytest.mark.parametrize("key,value", [("unit_l", "-7.0e-6"), ("guard_w", "0.0"), ("c1_units", "0")])
def test_non_positive(tmp_path, key, value):
    fails(write(tmp_path, {key: value}), f"caparray.{key}", "must be positive")


def test_off_grid(tmp_path):
    fails(write(tmp_path, {"unit_w": "7.0025e-6"}), "caparray.unit_w", "off the 5 nm grid")
    load_design(write(tmp_path, {"unit_w": "7.005e-6"}))          # one grid step: on the grid


@pytest.mark.parametrize("key", ["unit_w", "guard_space"])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_length(tmp_path, key, value):
    fails(write(tmp_path, {key: value}), f"caparray.{key}", "must be a finite SI float")


def test_unit_width_minimum_of_the_wiring_just_past(tmp_path):
    fails(write(tmp_path, {"unit_w": "1.495e-6"}), "caparray.unit_w", "under the 1.5 um that the two bottom-plate wires")
    fails(write(tmp_path, {"unit_w": "1.2e-6"}), "caparray.unit_w", "under the 1.5 um")   # over the cmim minimum
    load_design(write(tmp_path, {"unit_w": "1.5e-6"}))


def test_cmim_minimum_side_just_past(tmp_path):
    fails(write(tmp_path, {"unit_l": "1.135e-6"}), "caparray.unit_l", "under the cmim minimum")
    load_design(write(tmp_path, {"unit_l": "1.14e-6"}))


def test_cmim_maximum_area_just_past(tmp_path):
    load_design(write(tmp_path, {"unit_w": "75.0e-6", "unit_l": "75.0e-6"}))    # 5625 um2
    fails(write(tmp_path, {"unit_w": "75.005e-6", "unit_l": "75.0e-6"}), "caparray.unit_w", "over the cmim maximum")


@pytest.mark.parametrize("values,key,reason", [
    ({"c1_units": "7", "c2_units": "9"}, "caparray.c1_units", "count must be even"),
    ({"cols": "6", "rows": "4", "c1_units": "6", "c2_units": "6"}, "caparray.cols", "multiple of 4"),
    ({"rows": "5"}, "caparray.rows", "cannot hold"),
    ({"dummy_rings": "2"}, "caparray.dummy_rings", "exactly one ring"),
])
def test_counts_that_cannot_make_a_common_centroid(tmp_path, values, key, reason):
    fails(write(tmp_path, values), key, reason)
