"""The specification loader, and the spec held equal to the locked limits file.

Every fault in a spec file names the file, the key and the reason. The variants edit the text of
specs/stage1.toml in tmp_path, one table at a time (spec_copy).
"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from gurpa.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "stage1.toml"
LIMITS = ROOT / "signoff" / "cfcs_stage1.limits.toml"

_HEADER = re.compile(r"^\[\[?(\w+)\]\]?\s*(#.*)?$")


def spec_copy(tmp_path, table="", key=None, value=None, drop=False, append=""):
    """Copy of specs/stage1.toml in tmp_path with one edit inside one table; returns its path.

    table: "stage", "timing", "load", "limits", "corner[i]" (i from 0 in file order), "corner" (every corner,
    for drop only) or "" (the end of the file, for append only).
    key and value: the one line `key = ...` of the table becomes `key = value`; with drop it is removed.
    drop without key: the table is removed. append: a line added at the end of the table.
    """
    lines = SPEC.read_text().splitlines(keepends=True)
    heads, n = [], 0
    for i, line in enumerate(lines):
        m = _HEADER.match(line)
        if m:
            label = m.group(1)
            if label == "corner":
                label, n = f"corner[{n}]", n + 1
            heads.append((label, i))
    spans = [(label, i, heads[j + 1][1] if j + 1 < len(heads) else len(lines))
             for j, (label, i) in enumerate(heads)]
    if table == "":
        chosen = [("", len(lines), len(lines))]
    else:
        chosen = [s for s in spans if s[0] == table or (table == "corner" and s[0].startswith("corner["))]
    assert chosen, f"no table {table} in {SPEC.name}"
    for label, start, end in reversed(chosen):
        if key is None:
            if drop:
                del lines[start:end]
            else:
                lines.insert(end, append + "\n")
            continue
        hits = [i for i in range(start, end) if re.match(rf"{re.escape(key)}\s*=", lines[i])]
        assert len(hits) == 1, f"{key} is on {len(hits)} lines of {label}"
        if drop:
            del lines[hits[0]]
        else:
            lines[hits[0]] = f"{key} = {value}\n"
    out = tmp_path / "stage1.toml"
    out.write_text("".join(lines))
    return out


def fails(path, key, reason):
    with pytest.raises(SpecError) as e:
        load_spec(path)
    msg = str(e.value)
    assert msg.startswith(f"{path}: {key}: "), msg
    assert (e.value.path, e.value.key) == (str(path), key)
    assert re.search(reason, msg), msg


def same(a, b):
    if isinstance(a, bool) or isinstance(b, bool):
        return a is b
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-12, abs_tol=0.0)
    return a == b


# row of the limits file -> (field of the row, its value from the spec, the row's corners key, its stretch flag)
def _rows(spec):
    lim = spec.limits
    return {
        "opamp_gain": ("min", lim.opamp_gain_min, "dB", None, None),
        "settle": ("max", 100 * lim.settle_error_max, "%", None, None),
        "noise": ("max", 1e6 * lim.noise_max, "uVrms", None, None),
        "supply": ("max", 1e3 * lim.supply_current_max, "mA", ["tt"], None),
        "phase_margin": ("min", lim.phase_margin_min, "deg", None, None),
        "cm_phase_margin": ("min", lim.cm_phase_margin_min, "deg", None, None),
        "area": ("max", 1e12 * lim.area_max, "um2", None, None),
        "sndr_shaped": ("min", lim.sndr_shaped_min, "dB", None, True),
        "settle_mc": ("max", 100 * lim.settle_error_max, "%", None, None),
    }


def drift(spec, locked):
    """Differences between a loaded spec and a parsed limits file; [] when the two agree."""
    out = []
    lc = locked.get("corner", [])
    if len(lc) != len(spec.corners):
        out.append(f"corner count: spec {len(spec.corners)}, limits {len(lc)}")
    for i, (c, l) in enumerate(zip(spec.corners, lc)):
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            want = l.get(key, "typ" if key in ("res", "cap") else None)
            if not same(getattr(c, key), want):
                out.append(f"corner[{i}].{key}: spec {getattr(c, key)!r}, limits {want!r}")
    rows = {r.get("name"): r for r in locked.get("spec", [])}
    for name, (field, value, unit, corners, stretch) in _rows(spec).items():
        row = rows.get(name)
        if row is None:
            out.append(f"row {name}: not in the limits file")
            continue
        for key, want in ((field, value), ("unit", unit), ("corners", corners), ("stretch", stretch)):
            if not same(row.get(key), want):
                out.append(f"row {name}.{key}: limits {row.get(key)!r}, spec {want!r}")
    if not same(rows.get("settle_mc", {}).get("samples"), spec.limits.mc_samples):
        out.append(f"row settle_mc.samples: limits {rows.get('settle_mc', {}).get('samples')!r}, "
                   f"spec {spec.limits.mc_samples!r}")
    return out


def _locked():
    with LIMITS.open("rb") as f:
        return tomllib.load(f)


# --- the file of the project ---------------------------------------------------------------------------------

def test_stage1_spec_loads():
    s = load_spec(SPEC)
    assert (s.name, s.vref, s.clock, s.limits.noise_max) == ("cfcs_stage1", 1.0, 25e6, 150e-6)
    assert [c.name for c in s.corners] == ["tt", "ss_hot", "ff_cold", "tt_hot"]
    assert (s.osr, s.limits.noise_samples, s.limits.mc_samples) == (4, 200, 30)
    assert s.source == str(SPEC)


def test_corner_properties():
    s = load_spec(SPEC)
    ss, ff = s.corner("ss_hot"), s.corner("ff_cold")
    assert (ss.mos_lib, ss.cap_factor, ff.mos_lib, ff.cap_factor) == ("mos_ss", 1.1, "mos_ff", 0.9)
    assert s.corner("tt").cap_factor == 1.0
    assert ff.kelvin == pytest.approx(233.15)


def test_absent_corner_is_a_spec_error():
    with pytest.raises(SpecError) as e:
        load_spec(SPEC).corner("nokit")
    assert str(e.value).startswith(f"{SPEC}: corner: no corner named 'nokit'")


def test_spec_equals_the_locked_limits():
    assert drift(load_spec(SPEC), _locked()) == []


@pytest.mark.parametrize("table,key,value,what", [
    ("limits", "opamp_gain_min", "76.0", "row opamp_gain.min"),
    ("limits", "settle_error_max", "2.6e-4", "row settle.max"),
    ("limits", "noise_max", "150.1e-6", "row noise.max"),
    ("limits", "supply_current_max", "3.1e-3", "row supply.max"),
    ("limits", "phase_margin_min", "60.0", "row phase_margin.min"),
    ("limits", "cm_phase_margin_min", "50.0", "row cm_phase_margin.min"),
    ("limits", "area_max", "40001.0e-12", "row area.max"),
    ("limits", "sndr_shaped_min", "69.0", "row sndr_shaped.min"),
    ("limits", "mc_samples", "31", "row settle_mc.samples"),
    ("corner[0]", "name", '"typ"', r"corner\[0\].name"),
    ("corner[1]", "process", '"sf"', r"corner\[1\].process"),
    ("corner[1]", "vdd", "3.1", r"corner\[1\].vdd"),
    ("corner[2]", "temp", "-40.000001", r"corner\[2\].temp"),
    ("corner[3]", "res", '"typ"', r"corner\[3\].res"),
    ("corner[0]", "cap", '"wcs"', r"corner\[0\].cap"),
])
def test_a_changed_spec_drifts(tmp_path, table, key, value, what):
    diffs = drift(load_spec(spec_copy(tmp_path, table, key, value)), _locked())
    assert len(diffs) == 1 + (key == "settle_error_max"), diffs      # settle and settle_mc share the figure
    assert re.match(what, diffs[0]), diffs


def test_a_dropped_corner_drifts(tmp_path):
    assert "corner count: spec 3, limits 4" in drift(load_spec(spec_copy(tmp_path, "corner[3]", drop=True)),
                                                       _locked())


def _row(d, name):
    return next(r for r in d["spec"] if r["name"] == name)


@pytest.mark.parametrize("edit,what", [
    (lambda d: d["corner"].reverse(), r"corner\[0\].name"),
    (lambda d: d["corner"][1].update(temp=126), r"corner\[1\].temp"),
    (lambda d: d["corner"][0].update(cap="bcs"), r"corner\[0\].cap"),
    (lambda d: _row(d, "opamp_gain").update(min=74), "row opamp_gain.min"),
    (lambda d: _row(d, "cm_phase_margin").update(min=45), "row cm_phase_margin.min"),
    (lambda d: _row(d, "supply").pop("corners"), "row supply.corners"),
    (lambda d: _row(d, "settle_mc").update(samples=20), "row settle_mc.samples"),
    (lambda d: _row(d, "sndr_shaped").pop("stretch"), "row sndr_shaped.stretch"),
    (lambda d: d["spec"].remove(_row(d, "noise")), "row noise: not in"),
])
def test_a_changed_limits_file_drifts(edit, what):
    locked = _locked()
    edit(locked)
    diffs = drift(load_spec(SPEC), locked)
    assert diffs and re.match(what, diffs[0]), diffs


# --- faults of a spec file -----------------------------------------------------------------------------------

@pytest.mark.parametrize("table,key", [
    ("stage", "vref"), ("stage", "name"), ("stage", "osr"), ("timing", "settle_window"), ("load", "next_scale"),
    ("limits", "noise_max"), ("limits", "mc_samples"), ("corner[2]", "cap"), ("corner[0]", "temp"),
])
def test_missing_key(tmp_path, table, key):
    fails(spec_copy(tmp_path, table, key, drop=True), f"{table}.{key}", "missing key")


@pytest.mark.parametrize("table,key", [("stage", "vref_p"), ("limits", "noise_min"), ("corner[1]", "corner")])
def test_unknown_key(tmp_path, table, key):
    fails(spec_copy(tmp_path, table, append=f"{key} = 1.0"), f"{table}.{key}", "unknown key")


@pytest.mark.parametrize("table,key", [("stage", "vref"), ("limits", "noise_max"), ("corner[2]", "vdd")])
@pytest.mark.parametrize("value,reason", [
    ('"1.0 V"', "must be an SI float, got str"),
    ("true", "must be an SI float, got bool"),
    ("1", "must be an SI float, got int"),
    ("nan", "must be a finite SI float, got nan"),
    ("inf", "must be a finite SI float, got inf"),
    ("-inf", "must be a finite SI float, got -inf"),
])
def test_garbled_float(tmp_path, table, key, value, reason):
    fails(spec_copy(tmp_path, table, key, value), f"{table}.{key}", reason)


@pytest.mark.parametrize("table,key", [("stage", "osr"), ("limits", "noise_samples"), ("limits", "mc_samples")])
@pytest.mark.parametrize("value,reason", [
    ("4.0", "must be an integer, got float"), ("true", "must be an integer, got bool"),
    ('"4"', "must be an integer, got str"), ("nan", "must be an integer, got float"),
])
def test_garbled_integer(tmp_path, table, key, value, reason):
    fails(spec_copy(tmp_path, table, key, value), f"{table}.{key}", reason)


@pytest.mark.parametrize("table,key", [("stage", "name"), ("corner[0]", "process"), ("corner[3]", "res")])
@pytest.mark.parametrize("value", ["1.0", "true", "[\"tt\"]"])
def test_garbled_string(tmp_path, table, key, value):
    fails(spec_copy(tmp_path, table, key, value), f"{table}.{key}", "must be a string")


@pytest.mark.parametrize("table", ["stage", "timing", "load", "limits", "corner"])
def test_missing_table(tmp_path, table):
    fails(spec_copy(tmp_path, table, drop=True), table, "missing table")


def test_unknown_table(tmp_path):
    fails(spec_copy(tmp_path, append="[opamp]\ngain_min = 75.0"), "opamp", "unknown key")


def test_table_of_the_wrong_kind(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text("stage = 1.0\n" + spec_copy(tmp_path, "stage", drop=True).read_text())
    fails(p, "stage", "must be a table")
    p.write_text(spec_copy(tmp_path, "corner", drop=True).read_text() + "[corner]\nname = \"tt\"\n")
    fails(p, "corner", "must be an array of tables")
    p.write_text(spec_copy(tmp_path, "corner", drop=True).read_text().replace("[stage]", "corner = []\n[stage]"))
    fails(p, "corner", "at least one corner")


def test_duplicate_corner_name(tmp_path):
    fails(spec_copy(tmp_path, "corner[3]", "name", '"tt"'), r"corner[3].name", r"duplicate corner name 'tt', "
                                                                             r"also corner\[0\]")


@pytest.mark.parametrize("table,key,value,reason", [
    ("corner[1]", "process", '"nokit"', "must be one of tt, ss, ff, sf, fs"),
    ("corner[1]", "process", '"TT"', "must be one of"),
    ("corner[2]", "res", '"nokit"', "must be one of typ, bcs, wcs"),
    ("corner[2]", "cap", '"nokit"', "must be one of typ, bcs, wcs"),
    ("corner[0]", "vdd", "3.4", "over the 3.3 V limit"),
    ("corner[0]", "vdd", "0.0", "must be positive"),
    ("corner[2]", "temp", "-55.1", "outside -55 to 175 C"),
    ("corner[1]", "temp", "175.1", "outside -55 to 175 C"),
    ("corner[0]", "name", '"tt hot"', "is not a name"),
    ("corner[0]", "name", '""', "is not a name"),
    ("stage", "name", '"1stage"', "is not a name"),
    ("stage", "supply", "3.4", "over the 3.3 V limit"),
    ("stage", "vcmi", "3.3", r"outside \(0, supply = 3.3 V\)"),
    ("stage", "vcmo", "3.5", r"outside \(0, supply"),
    ("stage", "vcm_in", "-1.5", "must be positive"),
    ("stage", "clock", "0.0", "must be positive"),
    ("stage", "gain_before", "-1.0", "must be positive"),
    ("stage", "osr", "0", "must be positive"),
    ("timing", "settle_window", "20.0e-9", "not under half the clock period, 20 ns at 25 MHz"),
    ("load", "next_scale", "1.01", r"must lie in \(0, 1\]"),
    ("load", "next_scale", "0.0", "must be positive"),
    ("limits", "settle_error_max", "1.0", r"must lie in \(0, 1\)"),
    ("limits", "noise_max", "-150.0e-6", "must be positive"),
    ("limits", "area_max", "0.0", "must be positive"),
    ("limits", "phase_margin_min", "180.0", "not under 180 deg"),
    ("limits", "mc_samples", "0", "must be positive"),
])
def test_value_out_of_range(tmp_path, table, key, value, reason):
    fails(spec_copy(tmp_path, table, key, value), f"{table}.{key}", reason)


@pytest.mark.parametrize("table,key,value", [
    ("corner[2]", "temp", "-55.0"), ("corner[1]", "temp", "175.0"), ("corner[1]", "vdd", "3.3"),
    ("load", "next_scale", "1.0"), ("timing", "settle_window", "19.99e-9"), ("corner[0]", "process", '"fs"'),
])
def test_value_at_its_limit_loads(tmp_path, table, key, value):
    load_spec(spec_copy(tmp_path, table, key, value))


def test_not_toml(tmp_path):
    p = tmp_path / "stage1.toml"
    p.write_text("[stage\nvref = = 1.0\n")
    fails(p, "(file)", "not valid TOML")


def test_not_text(tmp_path):
    p = tmp_path / "stage1.toml"
    p.write_bytes(b"\xff\xfe[stage]\x00")
    fails(p, "(file)", "not valid TOML")


def test_missing_file(tmp_path):
    fails(tmp_path / "nokit.toml", "(file)", "cannot read")
