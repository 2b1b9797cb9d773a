"""The ratio bench of cfcs_caparray: parsing, the worst-side pick and a hand check with ngspice."""

import os
from pathlib import Path

import pytest

from gurpa.measure.caparray_ratio import MeasureError, check_log, deck, figures, parse, run, subckt_ports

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


def tt_header(tmp_path):
    kit = os.environ.get("PDK_ROOT", "")
    lib = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    assert lib.is_file(), f"the kit's cornerCAP.lib is missing: {lib}"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {lib} cap_typ\n.temp 27\n")
    return header


@pytest.mark.parametrize("case", ["caparray_ratio_case.spice", "caparray_ratio_case_ports.spice"])
def test_hand_check_with_ngspice(tmp_path, case):
    # the second case is the first with its ports in another order, which the bench reads from the .subckt line
    f = run(tt_header(tmp_path), CASES / case, tmp_path / "run")
    unit = 1.5e-3 * 49e-12 + 40e-12 * 28e-6                        # F: area and perimeter of 7 um x 7 um
    hand = {"c1p_ff": (unit + 2e-15) * 1e15, "c2p_ff": (unit + 3e-15) * 1e15,
            "c1n_ff": (unit + 3e-15) * 1e15, "c2n_ff": (unit + 2e-15) * 1e15}
    for name, value in hand.items():
        assert f[name] == pytest.approx(value, rel=1e-3), name
    assert f["delta_p_pct"] == pytest.approx(100 * (hand["c2p_ff"] / hand["c1p_ff"] - 1), rel=1e-3)
    assert f["delta_n_pct"] == pytest.approx(100 * (hand["c2n_ff"] / hand["c1n_ff"] - 1), rel=1e-3)
    assert f["sys_delta_pct"] == pytest.approx(1.3052, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    # one defect: the header is there, the netlist is not
    with pytest.raises(MeasureError, match="missing input .*nokit.spice"):
        run(tt_header(tmp_path), tmp_path / "nokit.spice", tmp_path / "run")


ORDERED = ".subckt cfcs_caparray TOPP C1BP C2BP TOPN C1BN C2BN VSS\nX1 TOPP C1BP cap_cmim w=7u l=7u\n.ends\n"


def test_ports_read_from_the_subckt_line():
    assert subckt_ports(ORDERED) == ("TOPP", "C1BP", "C2BP", "TOPN", "C1BN", "C2BN", "VSS")
    wrapped = "* x\n.SUBCKT cfcs_caparray VSS C2BN C1BN\n+ TOPN C2BP\n+ C1BP TOPP\n.ends\n"
    assert subckt_ports(wrapped) == ("VSS", "C2BN", "C1BN", "TOPN", "C2BP", "C1BP", "TOPP")
    assert "XDUT 0 C2BN C1BN TOPN C2BP C1BP TOPP cfcs_caparray" in deck("h", "n", subckt_ports(wrapped))


@pytest.mark.parametrize("netlist,reason", [
    (ORDERED.replace(" VSS\n", "\n"), "has ports TOPP C1BP C2BP TOPN C1BN C2BN; the bench needs"),
    (ORDERED.replace(" VSS\n", " VSS SUB\n"), "has ports .* SUB; the bench needs"),
    (ORDERED.replace("C2BN", "C2BX"), "has ports .*C2BX"),
    (ORDERED.replace(" C1BN ", " C1BP "), "has ports .*C1BP .*C1BP"),
    (ORDERED.replace("cfcs_caparray", "cfcs_array"), "holds 0 .subckt cfcs_caparray lines"),
    (ORDERED + ORDERED, "holds 2 .subckt cfcs_caparray lines"),
    ("\x00\x13garbled", "holds 0 .subckt"),
    (".subckt\n", "holds 0 .subckt"),                          # a .subckt line with no name
])
def test_port_mismatch_fails(netlist, reason):
    with pytest.raises(MeasureError, match=reason):
        subckt_ports(netlist)


def test_port_mismatch_fails_the_run(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "caparray_ratio_case.spice").read_text().replace(" C2BN VSS\n", " C2BN\n", 1))
    with pytest.raises(MeasureError, match="the bench needs"):
        run(tt_header(tmp_path), bad, tmp_path / "run")


@pytest.mark.parametrize("log", ["Error: unknown subckt: xdut\n", "Error on line 3 :\n", "  error: no such vector\n"])
def test_error_lines_void_the_run(log):
    with pytest.raises(MeasureError, match="ngspice reported"):
        check_log("Circuit: x\n" + log + GOOD)


def test_clean_log_passes():
    check_log("Circuit: x\nNote: No compatibility mode selected!\n" + GOOD)


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing input"):
        run(tmp_path / "nokit.spice", CASES / "caparray_ratio_case.spice", tmp_path / "run")
