"""The CFCS network: switch kinds from the sizer, the logic against the thesis's Table 2.2 at switch level, the
drivers' sense and the design file's switch and logic tables."""

import itertools
from pathlib import Path

import pytest

from gurpa.circuits.network import CONTROLS, PLATES, network_circuit
from gurpa.circuits.opamp import Mos
from gurpa.design import DesignError, load_design
from gurpa.sizing import switches as S

ROOT = Path(__file__).resolve().parent.parent
TABLES = str(ROOT / "build" / "tables")


def test_switch_kinds_follow_the_node_voltages(design):
    assert design.switch_kinds == {"s_in": "tg", "s_top": "tg", "s_fb": "tg", "s_refp": "pmos", "s_refn": "nmos"}
    top = design.switches
    assert top["s_top_p"].w == pytest.approx(S.TOP_PMOS_RATIO * top["s_top_n"].w, abs=10e-9 * top["s_top_p"].nf)


@pytest.mark.parametrize("volts, kind", [((1.0,), "nmos"), ((2.0,), "pmos"), ((2.0, 1.0), "tg"), ((1.0, 2.0), "tg")])
def test_least_gate_area_picks_the_kind(spec, volts, kind):
    r = [200.0] * len(spec.corners)
    assert S.switch_size(TABLES, spec.corners, volts, r)[0] == kind


def test_a_switch_meets_its_target_and_a_narrower_one_does_not(spec):
    from gurpa.sizing.network import switch_ron
    r = [300.0] * len(spec.corners)
    kind, devs, _ = S.switch_size(TABLES, spec.corners, (2.0,), r)
    p = devs["p"]
    worst = max(switch_ron(TABLES, c, [p], (2.0,)) for c in spec.corners)
    assert worst <= 300.0
    narrow = p.__class__(p.model, p.w * 0.97, p.l, p.nf, p.m)
    assert max(switch_ron(TABLES, c, [narrow], (2.0,)) for c in spec.corners) > 300.0


def _logic(design, inputs: dict) -> dict:
    """Static values of the logic nets at switch level: a net is 1 when a path of conducting logic devices joins it
    to VDD, 0 when to VSS; both or neither fails."""
    logic = [e for e in network_circuit(design) if isinstance(e, Mos) and not e.role.startswith("s_")]
    value = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(40):
        changed = False
        nets = {n for e in logic for n in (e.d, e.s)} - set(value)
        for net in sorted(nets):
            reach = {}
            for rail, model in ((1, "pmos"), (0, "nmos")):
                seen, todo = {net}, [net]
                while todo:
                    a = todo.pop()
                    for e in logic:
                        on = value.get(e.g)
                        if on is None or not e.dev.model.endswith(model) or on != (model == "nmos"):
                            continue
                        for x, y in ((e.d, e.s), (e.s, e.d)):
                            if x == a and y not in seen:
                                seen.add(y)
                                todo.append(y)
                reach[rail] = ("VDD" if rail else "VSS") in seen
            if reach[1] != reach[0]:
                value[net] = 1 if reach[1] else 0
                changed = True
        if not changed:
            break
    return value


@pytest.mark.parametrize("d, s, phi2", list(itertools.product((0, 1), repeat=3)))
def test_controls_follow_table_2_2(design, d, s, phi2):
    v = _logic(design, {"D": d, "S": s, "PHI2": phi2, "PHI1": 1 - phi2, "PHI1E": 1 - phi2})
    x = int(d == s)                     # C1 feeds back when d XNOR s
    want = {"KF1": phi2 and x, "KF2": phi2 and not x, "KR1H": phi2 and not x and d, "KR1L": phi2 and not x and not d,
            "KR2H": phi2 and x and d, "KR2L": phi2 and x and not d, "K1": 1 - phi2, "K1E": 1 - phi2}
    for control, on in want.items():
        assert v[control] == int(bool(on)), control
        if control + "B" in v:
            assert v[control + "B"] == 1 - int(bool(on)), control + "B"


@pytest.mark.parametrize("d", (0, 1))
def test_references_cross_on_the_n_side(design, d):
    # in PHI2 the capacitor that does not feed back goes to VREFP (d = 1) or VREFN (d = 0) on side P, the other on N
    v = _logic(design, {"D": d, "S": 1 - d, "PHI2": 1, "PHI1": 0, "PHI1E": 0})
    switches = [e for e in network_circuit(design) if isinstance(e, Mos) and e.role.startswith("s_ref")]
    on = {(e.d, e.s) for e in switches if v[e.g] == (1 if e.dev.model.endswith("nmos") else 0)}
    ref_p, ref_n = ("VREFP", "VREFN") if d else ("VREFN", "VREFP")
    # s = 1 - d: X = 0, so C2 feeds back and C1 takes the references
    assert on == {("C1BP", ref_p), ("C1BN", ref_n)}


def test_every_plate_has_its_four_switches(design):
    el = [e for e in network_circuit(design) if isinstance(e, Mos) and e.role.startswith("s_")]
    for _, plate, vin, vout, refs in PLATES:
        others = {e.s for e in el if e.d == plate}
        assert others == {vin, vout, *(r for r, _ in refs)}


def _design_copy(tmp_path, old: str, new: str) -> Path:
    text = (ROOT / "designs" / "stage1.toml").read_text()
    assert old in text
    p = tmp_path / "stage1.toml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old, new, key", [
    ('s_refp = "pmos"', 's_refp = "nmos"', "switches.s_refp_p"),
    ('s_top = "tg"', 's_top = "npn"', "switches.s_top"),
    ('s_top = "tg"', 's_top = "nmos"', "switches.s_top_p"),
    ("[logic.drv_top_2p]", "[logic.drv_top_3p]", "logic.drv_top_2p"),
    ("[logic.gate_n]", "[logic.gate_x]", "logic.gate_x"),
])
def test_garbled_switch_and_logic_tables_are_refused(tmp_path, old, new, key):
    with pytest.raises(DesignError, match=key.replace(".", r"\.")):
        load_design(_design_copy(tmp_path, old, new))


def test_a_driver_of_the_wrong_sense_is_refused(tmp_path, design):
    # one inverter more on the PHI1E driver gives K1E the complement
    text = (ROOT / "designs" / "stage1.toml").read_text()
    extra = "\n".join(["", "[logic.drv_top_3n]", 'model = "sg13_hv_nmos"', "w = 1.000e-6", "l = 0.450e-6", "nf = 1",
                       "m = 1", "", "[logic.drv_top_3p]", 'model = "sg13_hv_pmos"', "w = 2.000e-6", "l = 0.400e-6",
                       "nf = 1", "m = 1", ""])
    p = tmp_path / "stage1.toml"
    p.write_text(text + extra)
    with pytest.raises(DesignError, match="wrong sense"):
        network_circuit(load_design(p))


def test_every_control_has_a_driver(design):
    assert {CONTROLS[c][0] for c in CONTROLS} <= set(design.drivers)


def test_gate_capacitance_per_width_is_the_case_decks(run_case):
    # 10 um devices at the shortest L, gate at the rail that turns them on, tt
    _, printed = run_case("gate_cap.sp")
    assert printed["c_nmos"] / 10e-6 == pytest.approx(S.C_GATE_PER_W["sg13_hv_nmos"], rel=0.02)
    assert printed["c_pmos"] / 10e-6 == pytest.approx(S.C_GATE_PER_W["sg13_hv_pmos"], rel=0.02)


def test_an_inverter_meets_its_edge_and_a_narrower_one_does_not(spec):
    c_load = 400e-15
    n, p = S.inverter(TABLES, spec.corners, c_load)

    def rc(scale):
        return max(c_load / (scale * d.w * S.g_per_w(TABLES, c, d.model, c.vdd, 0.0)) for c in spec.corners
                   for d in (n, p))
    assert rc(1.0) <= S.EDGE_S * (1 + 1e-9)
    # 3 % narrower misses: the widths round up by at most 10 nm per finger
    assert rc(0.97) > S.EDGE_S


def test_driver_last_stages_close_their_switches_within_the_edge(design, spec):
    from gurpa.circuits.network import lines_needed
    for drv in ("drv_in", "drv_top", "drv_fb", "drv_ref"):
        true, bar = lines_needed(design, drv)
        c_true, c_bar = S.driver_load(design.switches, drv)
        stages = design.drivers[drv]
        last = stages[-1]
        load = c_true if true else c_bar
        worst = max(load / (d.w * S.g_per_w(TABLES, c, d.model, c.vdd, 0.0)) for c in spec.corners for d in last)
        assert worst <= S.EDGE_S * (1 + 1e-9), drv
        assert len(stages) % 2 == (0 if drv in S.SOURCE_TRUE else 1) or not (true and bar), drv
