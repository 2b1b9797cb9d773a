"""The bench decks (benches/ac.sp, benches/loop.sp) against the design and the specification: bias current, common
modes, references, the PHI2 switches at GURPA's sizes, the next stage's load, one ngspice thread, the cells by
port order. A change of the sizer that these decks do not follow fails here."""

import re
from pathlib import Path

import pytest

from gurpa.design import cmim_f
from gurpa.circuits.caparray import CELL as ARRAY
from gurpa.circuits.opamp import CELL as OPAMP, PORTS as OPAMP_PORTS
from gurpa.sizing.area import cmim_side_for

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("ac", "loop")


def deck(name: str) -> str:
    return (ROOT / "benches" / f"{name}.sp").read_text()


def lines(name: str) -> dict[str, list[str]]:
    """Element name (lower case) -> its tokens, outside the control block."""
    text = deck(name).split(".control")[0]
    out = {}
    for l in text.splitlines()[1:]:
        if l and not l.startswith(("*", ".", "+")):
            t = l.split()
            out[t[0].lower()] = t
    return out


def si(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([umnpf]?)", tok)
    assert m, tok
    return float(m.group(1)) * {"": 1, "u": 1e-6, "m": 1e-3, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]


@pytest.mark.parametrize("name", DECKS)
def test_levels_and_bias(name, design, spec):
    e = lines(name)
    assert e["vdd"][3] == "{vdd}"
    assert si(e["vcmi"][3]) == spec.vcmi and si(e["vcmo"][3]) == spec.vcmo
    assert e["ib"][1:3] == ["vdd", "ibias"] and si(e["ib"][4]) == pytest.approx(design.bias.ibias)
    assert si(e["vphi1"][3]) == 0.0       # PHI1 low: the amplifying phase


@pytest.mark.parametrize("name", DECKS)
def test_one_thread_and_the_opamp_by_port_order(name):
    text = deck(name)
    ctl = text.split(".control")[1]
    assert "set num_threads=1" in ctl.splitlines()[1]
    calls = [t for t in lines(name).values() if t[-1] == OPAMP]
    assert len(calls) == 1 and len(calls[0]) == len(OPAMP_PORTS) + 2


def test_ac_inputs_sit_at_vcmi_with_the_dc_loop_inverted():
    e = lines("ac")
    # VINP = VCMI - 0.5 v(dm) + 0.5 v(dif), VINN = VCMI + 0.5 v(dm) - 0.5 v(dif), dm = VOUTP - VOUTN: unity
    # feedback, so that the transfer from vdif to v(vinp,vinn) is 1 / (1 + A)
    assert e["eip"][1:] == ["vinp_dc", "vcmi", "dm", "0", "-0.5"]
    assert e["ein"][1:] == ["vinn_dc", "vcmi", "dm", "0", "0.5"]
    assert e["edm"][1:] == ["dm", "0", "voutp", "voutn", "1"]
    assert e["edp"][1:] == ["vinp", "vinp_dc", "dif", "0", "0.5"]
    assert e["edn"][1:] == ["vinn", "vinn_dc", "dif", "0", "-0.5"]
    assert e["vdif"][1:] == ["dif", "0", "0"]


def test_ac_common_mode_sense_is_ideal():
    e = lines("ac")
    # ROCM carries (VOUTP + VOUTN)/2 - VCMO as its current, fed by a controlled source that loads neither output
    assert e["eocm"][1:] == ["ocm", "0", "poly(2)", "voutp", "0", "voutn", "0", "0", "0.5", "0.5"]
    assert e["rocm"][1:] == ["ocm", "vcmo", "1"]


def opamp_nets(name: str) -> dict[str, str]:
    """Port of cfcs_opamp -> the net that the deck's one opamp instance puts on it."""
    calls = [t for t in lines(name).values() if t[-1] == OPAMP]
    assert len(calls) == 1 and len(calls[0]) == len(OPAMP_PORTS) + 2, calls
    return dict(zip(OPAMP_PORTS, calls[0][1:-1]))


def test_ac_opamp_ports_on_their_nets():
    assert opamp_nets("ac") == {
        "VINP": "vinp", "VINN": "vinn", "VOUTP": "voutp", "VOUTN": "voutn", "SENSEP": "voutp", "SENSEN": "voutn",
        "VCMO": "vcmo", "IBIAS": "ibias", "PHI1": "phi1", "VDD": "vdd", "VSS": "vss"}


def test_loop_references_and_feedback(spec):
    e = lines("loop")
    assert si(e["vrefp"][3]) == spec.vcm_in + spec.vref / 2 and si(e["vrefn"][3]) == spec.vcm_in - spec.vref / 2
    # the summing node of side P (TOPP) drives VINN. The outputs end at the probes (op_p, op_n) and the CMFB
    # senses the load side (ld_p, ld_n), so that the common-mode loop also runs through the probes.
    assert opamp_nets("loop") == {
        "VINP": "topn", "VINN": "topp", "VOUTP": "op_p", "VOUTN": "op_n", "SENSEP": "ld_p", "SENSEN": "ld_n",
        "VCMO": "vcmo", "IBIAS": "ibias", "PHI1": "phi1", "VDD": "vdd", "VSS": "vss"}
    arr = [t for t in e.values() if t[-1] == ARRAY][0]
    assert arr[1:8] == ["topp", "c1bp", "c2bp", "topn", "c1bn", "c2bn", "vss"]


@pytest.mark.parametrize("inst, role, plate, other", [
    ("xsfbn_p", "s_fb_n", "c1bp", "ld_p"), ("xsfbp_p", "s_fb_p", "c1bp", "ld_p"),
    ("xsfbn_n", "s_fb_n", "c1bn", "ld_n"), ("xsfbp_n", "s_fb_p", "c1bn", "ld_n"),
    ("xsrfp_p", "s_refp_p", "c2bp", "vrefp"), ("xsrfn_n", "s_refn_n", "c2bn", "vrefn"),
])
def test_loop_switches_at_the_sizers_sizes(design, inst, role, plate, other):
    t = lines("loop")[inst]
    dev = design.switches[role]
    nmos = dev.model.endswith("nmos")
    assert (t[1], t[3]) == (plate, other)
    assert (t[2], t[4]) == (("vdd", "vss") if nmos else ("vss", "vdd"))      # gate on, body on its rail
    assert t[5] == dev.model
    kv = dict(x.split("=") for x in t[6:])
    assert si(kv["w"]) == pytest.approx(dev.w) and si(kv["l"]) == pytest.approx(dev.l) and int(kv["ng"]) == dev.nf


def test_loop_next_stage_load(design, spec):
    c = design.caparray
    cs = (c.c1_units + c.c2_units) * cmim_f(c.unit_w, c.unit_l)
    side = cmim_side_for(spec.next_scale * cs)
    for inst, out in (("xcnx_p", "ld_p"), ("xcnx_n", "ld_n")):
        t = lines("loop")[inst]
        assert t[1:4] == ["vcmi", out, "cap_cmim"]        # top plate to the next stage's VCMI, bottom to the output
        kv = dict(x.split("=") for x in t[4:])
        assert si(kv["w"]) == pytest.approx(side) and si(kv["l"]) == pytest.approx(side)
