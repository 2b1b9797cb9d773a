"""The stage's network per corner: the switch capacitance against its case deck, rppd at the kit's corners."""

import dataclasses

import pytest

from gurpa.sizing.network import RPPD_RSH, SWITCH_C_PER_W, drawn_network, rppd_factor, rppd_ohm, switch_c
from gurpa.sizing.predict import array_of
from gurpa.spec import CornerSpec


def test_switch_capacitance_per_width_is_the_case_decks(run_case):
    # 10 um devices, two fingers, channel at 1.5 V, tt
    params, printed = run_case("switch_cap.sp")
    assert params["vch"] == 1.5
    assert printed["c_nmos"] / 10e-6 == pytest.approx(SWITCH_C_PER_W["sg13_hv_nmos"], rel=0.02)
    assert printed["c_pmos"] / 10e-6 == pytest.approx(SWITCH_C_PER_W["sg13_hv_pmos"], rel=0.02)


def test_switch_c_adds_both_devices(design):
    sw = design.switches
    # hand calculation: 1.11 fF/um x W_n + 0.91 fF/um x W_p
    hand = 1.11e-9 * sw["s_fb_n"].w + 0.91e-9 * sw["s_fb_p"].w
    assert switch_c([sw["s_fb_n"], sw["s_fb_p"]]) == pytest.approx(hand, rel=1e-12)


def corner(res: str, temp: float) -> CornerSpec:
    return CornerSpec(name="x", process="tt", vdd=3.3, temp=temp, res=res, cap="typ")


def test_rppd_at_its_corners_against_ngspice():
    # ngspice, rppd w 1 um l 5.355 um: res_typ 27 C 1445.84 ohm, res_wcs 125 C 1607.94 ohm
    assert rppd_ohm(1e-6, 5.355e-6, corner("typ", 27.0)) == pytest.approx(1445.84, rel=2e-3)
    assert rppd_ohm(1e-6, 5.355e-6, corner("wcs", 125.0)) == pytest.approx(1607.94, rel=2e-3)


def test_rppd_factor_follows_the_sheet_and_the_temperature():
    assert rppd_factor(corner("typ", 27.0)) == 1.0
    assert rppd_factor(corner("wcs", 27.0)) == pytest.approx(RPPD_RSH["wcs"] / RPPD_RSH["typ"])
    # 98 K above 27 C: 1 + 170e-6 x 98 + 0.4e-6 x 98^2 = 1.020502
    assert rppd_factor(corner("typ", 125.0)) == pytest.approx(1.020502, rel=1e-6)
    assert rppd_factor(corner("bcs", -40.0)) < RPPD_RSH["bcs"] / RPPD_RSH["typ"]


def test_drawn_network_needs_the_switches(design, spec):
    arr = array_of(design)
    net = drawn_network(design, spec, "build/tables", spec.corner("tt"), arr)
    assert net.r_bot == pytest.approx(net.r_fb / spec.next_scale)
    assert net.c1 == pytest.approx(arr.c1) and net.c_next == pytest.approx(spec.next_scale * arr.cs)
    with pytest.raises(ValueError, match="switches"):
        drawn_network(dataclasses.replace(design, switches=None), spec, "build/tables", spec.corner("tt"), arr)
