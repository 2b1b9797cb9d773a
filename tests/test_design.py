"""The design loader: every fault in a design file names the file, the key and the reason."""

import re
from pathlib import Path

import pytest

from gurpa.design import OPAMP_DEVICES, DesignError, cmim_f, load_design

ROOT = Path(__file__).resolve().parent.parent
GOOD = {
    "unit_w": "7.0e-6", "unit_l": "7.0e-6", "c1_units": "8", "c2_units": "8", "rows": "4", "cols": "8",
    "dummy_rings": "1", "guard_w": "0.78e-6", "guard_space": "1.0e-6",
}


# A complete [opamp] table (values of the shape the sizer writes); `opamp` edits replace lines of it.
OPAMP = """
[opamp]
i1 = 2.0e-4
i2 = 4.0e-4
cc_w = 25.0e-6
cc_l = 25.0e-6
rz = 800.0
[opamp.m_in]
model = "sg13_hv_nmos"
w = 40.0e-6
l = 0.5e-6
nf = 4
m = 1
[opamp.m_ncas]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 0.45e-6
nf = 2
m = 1
[opamp.m_pcas]
model = "sg13_hv_pmos"
w = 40.0e-6
l = 0.4e-6
nf = 4
m = 1
[opamp.m_load]
model = "sg13_hv_pmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
[opamp.m_tail]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
[opamp.m_cs]
model = "sg13_hv_pmos"
w = 80.0e-6
l = 0.4e-6
nf = 8
m = 1
[opamp.m_sink]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
"""


def opamp_text(edits=None, drop=()):
    """The OPAMP block with `edits` {("m_in", "l"): "0.4e-6", (None, "i1"): "..."} and `drop` {(table, key)}."""
    out, table = [], None
    edits = edits or {}
    for line in OPAMP.splitlines():
        if line.startswith("[opamp."):
            table = line[7:-1]
        elif line.startswith("[opamp]"):
            table = None
        elif "=" in line:
            key = line.split("=")[0].strip()
            if (table, key) in drop:
                continue
            if (table, key) in edits:
                line = f"{key} = {edits[(table, key)]}"
        out.append(line)
    return "\n".join(out) + "\n"


def write(tmp_path, values=None, drop=(), extra="", top="", opamp=None):
    v = dict(GOOD, **(values or {}))
    body = "".join(f"{k} = {val}\n" for k, val in v.items() if k not in drop)
    p = tmp_path / "d.toml"
    p.write_text(f"{top}[caparray]\n{body}{extra}" + (OPAMP if opamp is None else opamp))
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
    assert c.c1_units == c.c2_units and c.c1_units >= 4
    assert 2 * (c.c1_units + c.c2_units) == c.rows * c.cols
    assert set(d.opamp.devices) == set(OPAMP_DEVICES)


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
    p.write_text("# nothing\n" + OPAMP)
    fails(p, "caparray", "missing table")
    fails(write(tmp_path, opamp=""), "opamp", "missing table")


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
    ({"c1_units": "7", "c2_units": "9"}, "caparray.c1_units", "must be a multiple of 4"),
    ({"c1_units": "6", "c2_units": "10"}, "caparray.c1_units", "must be a multiple of 4"),
    ({"cols": "12", "rows": "4", "c1_units": "12", "c2_units": "12"}, "caparray.cols", "multiple of 8"),
    ({"rows": "5"}, "caparray.rows", "cannot hold"),
    ({"dummy_rings": "2"}, "caparray.dummy_rings", "exactly one ring"),
])
def test_counts_that_cannot_make_a_common_centroid(tmp_path, values, key, reason):
    fails(write(tmp_path, values), key, reason)


# --- the [opamp] table ------------------------------------------------------------------------------------------

def test_opamp_loads(tmp_path):
    o = load_design(write(tmp_path)).opamp
    assert o.devices["m_in"].w == 40.0e-6 and o.devices["m_cs"].nf == 8
    assert o.cc_f == pytest.approx(1.5e-15 * 625 + 40e-18 * 100)      # 941.5 fF
    assert cmim_f(7e-6, 7e-6) == pytest.approx(74.62e-15)              # the array's unit: 596.96 fF / 8


@pytest.mark.parametrize("table,key", [(None, "i1"), (None, "rz"), ("m_in", "model"), ("m_sink", "l"), ("m_cs", "nf")])
def test_opamp_missing_key(tmp_path, table, key):
    fails(write(tmp_path, opamp=opamp_text(drop={(table, key)})), f"opamp.{table + '.' if table else ''}{key}",
          "missing key")


def test_opamp_missing_device(tmp_path):
    text = OPAMP.split("[opamp.m_sink]")[0]
    fails(write(tmp_path, opamp=text), "opamp.m_sink", "missing table")


def test_opamp_unknown_keys(tmp_path):
    fails(write(tmp_path, opamp=OPAMP + "[opamp.m_extra]\nmodel = \"sg13_hv_nmos\"\n"), "opamp.m_extra", "unknown key")
    fails(write(tmp_path, opamp=OPAMP.replace("rz = 800.0", "rz = 800.0\ncc = 1e-12")), "opamp.cc", "unknown key")
    fails(write(tmp_path, opamp=OPAMP.replace("nf = 4\nm = 1\n[opamp.m_ncas]", "nf = 4\nm = 1\nng = 4\n[opamp.m_ncas]")),
          "opamp.m_in.ng", "unknown key")


@pytest.mark.parametrize("table,key,value,reason", [
    (None, "i1", '"200u"', "must be an SI float, got str"),
    (None, "i2", "nan", "must be a finite SI float"),
    (None, "rz", "-800.0", "must be positive"),
    ("m_in", "w", "true", "must be an SI float, got bool"),
    ("m_in", "nf", "4.0", "must be an integer, got float"),
    ("m_in", "model", "3", "must be a string"),
    ("m_in", "model", '"nokit_nmos"', "unknown model"),
    ("m_in", "model", '"sg13_hv_pmos"', "cannot serve as m_in"),
    ("m_in", "l", "0.445e-6", "outside the sg13_hv_nmos range"),
    ("m_in", "l", "10.005e-6", "outside the sg13_hv_nmos range"),
    ("m_pcas", "l", "0.395e-6", "outside the sg13_hv_pmos range"),
    ("m_in", "w", "40.0025e-6", "off the 5 nm grid"),
    ("m_in", "w", "20.01e-6", "per finger .* off the 5 nm grid"),      # 5.0025 um on each of 4 fingers
    ("m_ncas", "w", "0.59e-6", "outside the model's 0.30..10 um"),      # 0.295 um per finger
    (None, "cc_w", "1.135e-6", "under the cmim minimum"),
    (None, "cc_w", "75.005e-6", None),
])
def test_opamp_garbled_values(tmp_path, table, key, value, reason):
    edits = {(table, key): value}
    if key == "cc_w" and value == "75.005e-6":
        edits[(None, "cc_l")] = "75.0e-6"
        reason = "over the cmim maximum"
    fails(write(tmp_path, opamp=opamp_text(edits)), f"opamp.{table + '.' if table else ''}{key}", reason)


def test_opamp_finger_too_wide(tmp_path):
    fails(write(tmp_path, opamp=opamp_text({("m_in", "nf"): "1"})), "opamp.m_in.w",
          "40.000 um per finger is outside the model's 0.30..10 um")


def test_opamp_limits_just_inside(tmp_path):
    load_design(write(tmp_path, opamp=opamp_text({("m_in", "l"): "0.45e-6", ("m_pcas", "l"): "0.4e-6",
                                                   ("m_ncas", "w"): "0.6e-6", ("m_in", "nf"): "4"})))


def test_not_utf8_file(tmp_path):
    p = tmp_path / "d.toml"
    p.write_bytes(b"[caparray]\nunit_w = \xff\n")
    fails(p, "(file)", "not valid TOML: not UTF-8")


def test_branch_current_per_role():
    from gurpa.design import branch_current
    assert branch_current("m_tail", 1e-4, 3e-4) == 2e-4
    assert {r: branch_current(r, 1e-4, 3e-4) for r in ("m_in", "m_ncas", "m_pcas", "m_load")} == dict.fromkeys(
        ("m_in", "m_ncas", "m_pcas", "m_load"), 1e-4)
    assert branch_current("m_cs", 1e-4, 3e-4) == branch_current("m_sink", 1e-4, 3e-4) == 3e-4
    with pytest.raises(KeyError):
        branch_current("nokit", 1e-4, 3e-4)
