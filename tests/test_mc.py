"""The mc bench: the straddle rule either side of the resolution, D_s from the even parts, the worst pick, the
nominal header, and the bench on tests/cases/settle/fake_ngspice.py, whose mismatch error is delta |vin| with
the sign of s."""

import math
import re

import pytest

from gurpa.measure import mc
from gurpa.measure import settle_deck as SD
from gurpa.measure._post_io import PostError
from test_settle import CASES, fake_ngspice, printed, signoff_env

MC_CASES = CASES.parent / "mc"


def spec_of():
    from gurpa.spec import load_spec
    return load_spec(CASES.parent.parent.parent / "specs" / "stage1.toml")
SHORT = ["settle_error_pct", "settle_dyn_pct", "held_drift_uv", "cpu_s"]
FULL = ["settle_error_pct", "settle_dyn_pct", "straddle", "d0_uv", "d1_uv", "resolution_uv", "held_drift_uv",
        "cpu_s"]


def run_mc(monkeypatch, capsys, tmp_path, form="short", header=MC_CASES / "header.spice", **fake):
    fake_ngspice(monkeypatch, tmp_path, mode=fake.pop("mode", "ok"), error_v=fake.pop("error_v", 0.0))
    for name, value in fake.items():
        monkeypatch.setenv(f"FAKE_MC_{name.upper()}", repr(value))
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("GURPA_FORM", form)
    return printed(capsys, mc.main([]))


# the straddle rule

@pytest.mark.parametrize("d0, d1, expected", [
    (0.31e-6, -0.31e-6, 1), (-0.31e-6, 0.31e-6, 1),
    (0.29e-6, -0.31e-6, 0), (-0.31e-6, 0.29e-6, 0),
    (0.31e-6, 0.31e-6, 0), (-2e-4, -1e-4, 0),
])
def test_straddle_either_side_of_the_resolution(d0, d1, expected):
    assert mc.straddles(d0, d1) == expected


def test_straddle_of_a_value_that_is_not_a_number_fails():
    with pytest.raises(PostError, match="not finite"):
        mc.straddles(math.nan, 1e-4)


def test_even_parts_against_a_hand_case(spec):
    cases = mc.straddle_cases(spec.vref)
    # r_s(x) = a_s |x| + b_s x + c: the odd part b_s x cancels, D_s = a_s (vref / 2 - vref) = -a_s vref / 2
    a, b, c = {0: 2e-4, 1: -1e-4}, {0: 3e-3, 1: -5e-3}, 7e-4
    held = {k.name: k.residue + a[k.s] * abs(k.vin) + b[k.s] * k.vin + c for k in cases}
    d = mc.even_parts(cases, held)
    assert d[0] == pytest.approx(-a[0] * spec.vref / 2, abs=1e-12)
    assert d[1] == pytest.approx(-a[1] * spec.vref / 2, abs=1e-12)


def test_a_straddle_conversion_not_read_fails(spec):
    cases = mc.straddle_cases(spec.vref)
    held = {k.name: k.residue for k in cases if k.name != "n100_s1_zero"}
    with pytest.raises(PostError, match="n100 at s = 1 was not read"):
        mc.even_parts(cases, held)


# the worst pick and the nominal twins

@pytest.mark.parametrize("first, second", [(5e-5, 3e-4), (3e-4, 5e-5)])
def test_worst_conversion_in_both_orders(spec, first, second):
    settle = mc.settle_cases(spec.vref, "full")[:2]
    early = {c.name: c.residue for c in settle}
    held = {c.name: c.residue for c in settle}
    held[settle[0].name] += first
    held[settle[1].name] += second
    out, rows = mc.figures(spec, settle, [], early, held, early)
    assert out["settle_dyn_pct"] == pytest.approx(100 * max(first, second) / 2.0, rel=1e-9)
    assert out["settle_error_pct"] == 0
    assert "straddle" not in out


def test_dyn_adds_the_nominal_static_error(spec):
    settle = mc.settle_cases(spec.vref, "full")
    early = {c.name: c.residue + 2e-4 for c in settle}
    held = {c.name: c.residue + 1.5e-4 for c in settle}
    nominal = {c.name: c.residue - 1e-4 for c in settle}
    out, _ = mc.figures(spec, settle, [], early, held, nominal)
    assert out["settle_dyn_pct"] == pytest.approx(100 * (0.5e-4 + 1e-4) / 2.0, rel=1e-9)
    assert out["settle_error_pct"] == pytest.approx(100 * 2e-4 / 2.0, rel=1e-9)
    del nominal[settle[1].name]
    with pytest.raises(PostError, match="has no nominal twin"):
        mc.figures(spec, settle, [], early, held, nominal)


def test_nominal_header_swaps_every_mismatch_section():
    text, count = mc.nominal_header((MC_CASES / "header.spice").read_text())
    assert count == 5
    assert "_mismatch" not in text
    assert "cornerMOShv.lib mos_tt\n" in text and "cornerCAP.lib cap_typ\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert mc.nominal_header((CASES / "header.spice").read_text())[1] == 0


def test_forms_take_the_settle_bench_conversions(spec):
    from gurpa.measure import settle
    names = [c.name for c in mc.settle_cases(spec.vref, "full")]
    assert names == [c.name for c in SD.schedule(spec.vref) if c.name in settle.SHORT_SETTLE]
    assert [c.name for c in mc.settle_cases(spec.vref, "short")] == ["n098_s1_opposite"]
    assert len(mc.straddle_cases(spec.vref)) == 8
    assert {(c.vin / spec.vref, c.s) for c in mc.straddle_cases(spec.vref)} == {
        (x, s) for x in (0.5, -0.5, 1.0, -1.0) for s in (0, 1)}


# the bench on the stand-in

@pytest.mark.parametrize("delta, expected", [(0.62e-6, 1), (0.58e-6, 0)])
def test_bench_straddle_either_side_of_the_resolution(monkeypatch, capsys, tmp_path, delta, expected):
    # D_s = -delta vref / 2 with the sign of s: 0.31 and 0.29 uV
    code, values, err = run_mc(monkeypatch, capsys, tmp_path, form="full", delta=delta)
    assert code == 0, err
    assert list(values) == FULL
    assert values["d0_uv"] == pytest.approx(-delta * 1e6 / 2, rel=1e-3)
    assert values["d1_uv"] == pytest.approx(delta * 1e6 / 2, rel=1e-3)
    assert values["straddle"] == expected
    assert values["resolution_uv"] == pytest.approx(0.3)


@pytest.mark.parametrize("offset_pct", [0.0251, 0.0249])
def test_bench_settle_error_either_side_of_the_row(monkeypatch, capsys, tmp_path, offset_pct):
    code, values, err = run_mc(monkeypatch, capsys, tmp_path, offset=offset_pct / 100 * 2.0)
    assert code == 0, err
    assert list(values) == SHORT
    assert values["settle_error_pct"] == pytest.approx(offset_pct, rel=1e-5)
    assert (values["settle_error_pct"] > 0.025) == (offset_pct > 0.025)
    # the offset is a static shift, which the held twin takes and the nominal twin leaves out
    assert values["settle_dyn_pct"] == pytest.approx(0, abs=1e-9)
    assert "leaves the straddle conversions out" in err


def test_bench_without_mismatch_takes_the_held_twins_as_nominal(monkeypatch, capsys, tmp_path):
    code, values, err = run_mc(monkeypatch, capsys, tmp_path, header=CASES / "header.spice", error_v=1e-4)
    assert code == 0, err
    assert values["settle_dyn_pct"] == pytest.approx(100 * 1e-4 / 2.0, rel=1e-5)
    assert "no mismatch section" in err


@pytest.mark.parametrize("mode, reason", [("crash", "ngspice exited 1"), ("missing", "cannot read the waveform"),
                                          ("garbled", "not a number"),
                                          ("unsolved", "operating point was not found")])
def test_failed_run_fails(monkeypatch, capsys, tmp_path, mode, reason):
    code, values, err = run_mc(monkeypatch, capsys, tmp_path, form="full", mode=mode)
    assert code == 1 and values == {}
    assert reason in err


@pytest.mark.parametrize("name, value, reason", [("GURPA_FORM", "long", "GURPA_FORM is 'long'"),
                                                 ("GURPA_NUMERICS", "loose", "GURPA_NUMERICS is 'loose'"),
                                                 ("GURPA_HOLD_FACTOR", "0.5", "shorter than the bench's holds")])
def test_bad_setting_fails(monkeypatch, capsys, tmp_path, name, value, reason):
    fake_ngspice(monkeypatch, tmp_path)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    monkeypatch.setenv(name, value)
    code = mc.main([])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert reason in err


@pytest.mark.parametrize("factor", ["1", "2"])
def test_holds_of_the_runs(monkeypatch, capsys, tmp_path, factor):
    monkeypatch.setenv("GURPA_HOLD_FACTOR", factor)
    code, values, err = run_mc(monkeypatch, capsys, tmp_path, form="full")
    assert code == 0, err
    decks = {name: (tmp_path / "run" / f"mc_{name}.sp").read_text() for name in ("held", "straddle", "settle")}
    stop = {name: float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)) for name, text in decks.items()}
    clock = mc.clock_of(spec_of())
    assert stop["settle"] == pytest.approx(5 * clock.period, rel=1e-9)
    for name, periods, hold in (("held", 5, mc.TWIN_HOLD_S), ("straddle", 8, mc.STRADDLE_HOLD_S)):
        held = SD.held_clock(clock, hold * float(factor))
        assert stop[name] == pytest.approx(periods * held.period, rel=1e-9)
    assert "reltol=1e-06" in decks["straddle"] and "reltol=1e-05" in decks["held"]
