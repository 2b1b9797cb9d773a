"""The ratio bench of cfcs_caparray: parsing, the worst-side pick and a hand check with ngspice."""

import os
from pathlib import Path

import pytest

from gurpa.measure.caparray_ratio import MeasureError, check_log, figures, parse, run

CASES = Path(__file__).resolve().parent / "cases"
GOOD = "cap_c1p = 6.0e-13\ncap_c2p = 6.006e-13\ncap_c1n = 6.0e-13\ncap_c2n = 5.997e-13\n"


def test_parse_good_log():
    caps = parse("Circuit: x\n" + GOOD + "ngspice-45 done\n")
    assert caps == {"c1p": 6.0e-13, "c2p": 6.006e-13, "c1n": 6.0e-13, "c2n": 5.997e-13}


@pytest.mark.parametrize("log,reason", [
    ("", "no value for cap_c1p"),
    (GOOD.replace("cap_c2n = 5.997e-13\n", ""), "no value for cap_c2n"),
    (GOOD.replace("5.997e-13", "5.99x7e-13"), "cannot read"),
    (GOOD.replace("5.997e-13", "nan"), "not a positive capacitance"),
    (GOOD.replace("5.997e-13", "-5.997e-13"), "not a positive capacitance"),
    (GOOD + "cap_c1p = 6.0e-13\n", "printed twice"),
])
def test_parse_fails_on_missing_or_garbled(log, reason):
    with pytest.raises(MeasureError, match=reason):
        parse(log)


def test_worst_side_in_both_orders():
    p_worse = figures({"c1p": 1.0, "c2p": 1.0003, "c1n": 1.0, "c2n": 0.9999})
    assert p_worse["sys_delta_pct"] == pytest.approx(0.03)
    n_worse = figures({"c1p": 1.0, "c2p": 1.0001, "c1n": 1.0, "c2n": 0.9997})
    assert n_worse["sys_delta_pct"] == pytest.approx(0.03)          # by magnitude: delta_n is negative
    assert n_worse["delta_n_pct"] == pytest.approx(-0.03)


def test_hand_check_with_ngspice(tmp_path):
    kit = os.environ.get("PDK_ROOT", "")
    lib = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    assert lib.is_file(), f"the kit's cornerCAP.lib is missing: {lib}"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {lib} cap_typ\n.temp 27\n")
    f = run(header, CASES / "caparray_ratio_case.spice", tmp_path / "run")
    unit = 1.5e-3 * 49e-12 + 40e-12 * 28e-6                        # F: area and perimeter of 7 um x 7 um
    hand = {"c1p_ff": (unit + 2e-15) * 1e15, "c2p_ff": (unit + 3e-15) * 1e15,
            "c1n_ff": (unit + 3e-15) * 1e15, "c2n_ff": (unit + 2e-15) * 1e15}
    for name, value in hand.items():
        assert f[name] == pytest.approx(value, rel=1e-3), name
    assert f["delta_p_pct"] == pytest.approx(100 * (hand["c2p_ff"] / hand["c1p_ff"] - 1), rel=1e-3)
    assert f["delta_n_pct"] == pytest.approx(100 * (hand["c2n_ff"] / hand["c1n_ff"] - 1), rel=1e-3)
    assert f["sys_delta_pct"] == pytest.approx(1.3052, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing input"):
        run(tmp_path / "header.spice", tmp_path / "nokit.spice", tmp_path / "run")


@pytest.mark.parametrize("log", ["Error: unknown subckt: xdut\n", "Error on line 3 :\n", "  error: no such vector\n"])
def test_error_lines_void_the_run(log):
    with pytest.raises(MeasureError, match="ngspice reported"):
        check_log("Circuit: x\n" + log + GOOD)


def test_clean_log_passes():
    check_log("Circuit: x\nNote: No compatibility mode selected!\n" + GOOD)


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing input"):
        run(tmp_path / "nokit.spice", CASES / "caparray_ratio_case.spice", tmp_path / "run")
