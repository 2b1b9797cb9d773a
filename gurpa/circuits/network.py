"""Circuits of cfcs_network (the CFCS switches, their logic and the array) and of cfcs_stage1 (network and opamp)."""

from __future__ import annotations

from dataclasses import dataclass

from gurpa.circuits import caparray as ARRAY
from gurpa.circuits import opamp as OPAMP
from gurpa.circuits.opamp import Mos
from gurpa.design import DesignError, StageDesign
from gurpa.sizing.switches import DRIVER_NODES

CELL = "cfcs_network"
PORTS = ("VSP", "VSN", "TOPP", "TOPN", "VOUTP", "VOUTN", "VREFP", "VREFN", "VCMI", "D", "S", "PHI1", "PHI1E", "PHI2",
         "VDD", "VSS")
STAGE = "cfcs_stage1"
STAGE_PORTS = ("VSP", "VSN", "VOUTP", "VOUTN", "VREFP", "VREFN", "VCMI", "VCMO", "D", "S", "PHI1", "PHI1E", "PHI2",
               "IBIAS", "VDD", "VSS")
N, P = "VSS", "VDD"


@dataclass(frozen=True)
class Instance:
    """A subcell instance: its name, cell and the nets on the cell's ports in port order."""

    name: str
    cell: str
    nets: tuple


# controls: driver, the source net and its sense, the true and complement lines
CONTROLS = {
    "K1": ("drv_in", "PHI1", True),
    "K1E": ("drv_top", "PHI1E", True),
    "KF1": ("drv_fb", "NF1", False),
    "KF2": ("drv_fb", "NF2", False),
    "KR1H": ("drv_ref", "NR1H", False),
    "KR1L": ("drv_ref", "NR1L", False),
    "KR2H": ("drv_ref", "NR2H", False),
    "KR2L": ("drv_ref", "NR2L", False),
}

# every bottom plate: (capacitor, plate, input, output) and its two reference switches as (reference, control)
PLATES = (
    ("C1P", "C1BP", "VSP", "VOUTP", (("VREFP", "KR1H"), ("VREFN", "KR1L"))),
    ("C2P", "C2BP", "VSP", "VOUTP", (("VREFP", "KR2H"), ("VREFN", "KR2L"))),
    ("C1N", "C1BN", "VSN", "VOUTN", (("VREFN", "KR1H"), ("VREFP", "KR1L"))),
    ("C2N", "C2BN", "VSN", "VOUTN", (("VREFN", "KR2H"), ("VREFP", "KR2L"))),
)
FEEDBACK = {"C1": "KF1", "C2": "KF2"}


def _switch(design: StageDesign, node: str, name: str, a: str, b: str, control: str) -> list[Mos]:
    """One switch of its node's kind between a and b: the NMOS on the control's true line, the PMOS on its
    complement."""
    kind = design.switch_kinds[node]
    sw = design.switches
    out = []
    if kind in ("nmos", "tg"):
        out.append(Mos(f"{name}_N", f"{node}_n", a, control, b, N, sw[f"{node}_n"]))
    if kind in ("pmos", "tg"):
        out.append(Mos(f"{name}_P", f"{node}_p", a, control + "B", b, P, sw[f"{node}_p"]))
    return out


def _inv(name: str, role: str, a: str, y: str, devs) -> list[Mos]:
    n, p = devs
    return [Mos(f"{name}_N", role, y, a, N, N, n), Mos(f"{name}_P", role, y, a, P, P, p)]


def lines_needed(design: StageDesign, driver: str) -> tuple[bool, bool]:
    """(true line, complement line) that a driver's switches take."""
    kinds = [design.switch_kinds[node] for node, _ in DRIVER_NODES[driver]]
    return any(k in ("nmos", "tg") for k in kinds), any(k in ("pmos", "tg") for k in kinds)


def _driver(design: StageDesign, control: str) -> list[Mos]:
    """The inverter chain from the control's source to its lines: the last inverter gives the line its switches
    take alone or the true line, the one before it the complement."""
    driver, source, true_source = CONTROLS[control]
    stages = design.drivers[driver]
    true, bar = lines_needed(design, driver)
    count = len(stages)
    # sense of stage k's output: the source's, inverted k times
    ends = {count: control if true else control + "B"}
    if true and bar:
        ends[count - 1] = control + "B"
    el, a = [], source
    for k, devs in enumerate(stages, 1):
        y = ends.get(k, f"{control}_{k}")
        sense_true = true_source != (k % 2 == 1)
        if k in ends and sense_true == ends[k].endswith("B"):
            raise DesignError(design.source or "design", f"logic.{driver}",
                              f"{count} inverters give {ends[k]} the wrong sense")
        el += _inv(f"I{control}_{k}", f"{driver}_{k}", a, y, devs)
        a = y
    return el


def network_circuit(design: StageDesign) -> list:
    """Every element of cfcs_network, the array instance last."""
    if design.switches is None or design.switch_kinds is None:
        raise DesignError(design.source or "design", "switches", "missing table: the network needs its switches "
                                                                 "(gurpa size writes them)")
    if design.drivers is None:
        raise DesignError(design.source or "design", "logic", "missing table: the network needs its gate drivers "
                                                              "(gurpa size writes them)")
    gate = design.drivers["gate"][0]
    gn, gp = gate
    el: list = []

    # summing nodes to VCMI
    el += _switch(design, "s_top", "STOPP", "TOPP", "VCMI", "K1E")
    el += _switch(design, "s_top", "STOPN", "TOPN", "VCMI", "K1E")

    # bottom plates
    for cap, plate, vin, vout, refs in PLATES:
        el += _switch(design, "s_in", f"SIN{cap}", plate, vin, "K1")
        el += _switch(design, "s_fb", f"SFB{cap}", plate, vout, FEEDBACK[cap[:2]])
        for ref, control in refs:
            node = "s_refp" if ref == "VREFP" else "s_refn"
            el += _switch(design, node, f"SR{cap}{ref[-1]}", plate, ref, control)

    # decision and swap: X = D XNOR S
    el += _inv("IDB", "gate", "D", "DB", gate)
    el += _inv("ISB", "gate", "S", "SB", gate)
    el += [
        Mos("AX1_N", "gate", "X", "D", "AX1", N, gn),
        Mos("AX2_N", "gate", "AX1", "SB", N, N, gn),
        Mos("AX3_N", "gate", "X", "DB", "AX3", N, gn),
        Mos("AX4_N", "gate", "AX3", "S", N, N, gn),
        Mos("AX1_P", "gate", "AXP", "D", P, P, gp),
        Mos("AX2_P", "gate", "AXP", "SB", P, P, gp),
        Mos("AX3_P", "gate", "X", "DB", "AXP", P, gp),
        Mos("AX4_P", "gate", "X", "S", "AXP", P, gp),
    ]
    el += _inv("IXB", "gate", "X", "XB", gate)

    # phi2 gates: feedback C1 when X, C2 when not; the other capacitor to the reference that D picks
    for out, inputs in (("NF1", ("PHI2", "X")), ("NF2", ("PHI2", "XB")), ("NR1H", ("PHI2", "XB", "D")),
                        ("NR1L", ("PHI2", "XB", "DB")), ("NR2H", ("PHI2", "X", "D")), ("NR2L", ("PHI2", "X", "DB"))):
        el += _nand(f"G{out}", out, inputs, gate)

    # drivers
    for control in CONTROLS:
        el += _driver(design, control)
    el.append(Instance("XARR", ARRAY.CELL, ("TOPP", "C1BP", "C2BP", "TOPN", "C1BN", "C2BN", "VSS")))
    return el


def _nand(name: str, y: str, inputs: tuple, gate) -> list[Mos]:
    gn, gp = gate
    el = [Mos(f"{name}_P{k}", "gate", y, a, P, P, gp) for k, a in enumerate(inputs, 1)]
    below = y
    for k, a in enumerate(inputs, 1):
        nxt = N if k == len(inputs) else f"{name}_{k}"
        el.append(Mos(f"{name}_N{k}", "gate", below, a, nxt, N, gn))
        below = nxt
    return el


def stage_circuit(design: StageDesign) -> list[Instance]:
    """cfcs_stage1: the network and the opamp; the summing nodes TOPN and TOPP drive VINP and VINN, and the opamp
    senses its own outputs."""
    assert ARRAY.PORTS == ("TOPP", "C1BP", "C2BP", "TOPN", "C1BN", "C2BN", "VSS")
    op = {"VINP": "TOPN", "VINN": "TOPP", "VOUTP": "VOUTP", "VOUTN": "VOUTN", "SENSEP": "VOUTP", "SENSEN": "VOUTN",
          "VCMO": "VCMO", "IBIAS": "IBIAS", "PHI1": "PHI1", "VDD": "VDD", "VSS": "VSS"}
    return [Instance("XNET", CELL, PORTS), Instance("XOP", OPAMP.CELL, tuple(op[p] for p in OPAMP.PORTS))]


# layout of cfcs_network: the rows of switches, gates and drivers bottom to top, each as (name, kind, roles or
# element names as shell patterns); an element goes to the first row that names it. The array stands right of the
# rows with its bottom-plate buses level with the NMOS switch rows, and the PHI1 switches, which have a whole
# phase to settle, sit furthest from them.
ROWS = (
    ("feedback_n", "N", ("s_fb_*",)),
    ("reference_n", "N", ("s_ref*", "s_in_*")),
    ("feedback_1p", "P", ("SFBC1*",)),
    ("feedback_2p", "P", ("SFBC2*",)),
    ("reference_1p", "P", ("SRC1*",)),
    ("reference_2p", "P", ("SRC2*",)),
    ("input_p", "P", ("s_in_*", "drv_in_*", "drv_top_*")),
    ("gates_n", "N", ("gate",)),
    ("drivers_n", "N", ("drv_fb_*", "drv_ref_*")),
    ("control_n", "N", ("drv_in_*", "drv_top_*")),
    ("gates_p", "P", ("gate",)),
    ("drivers_p", "P", ("drv_ref_*",)),
    ("control_p", "P", ("drv_fb_*",)),
)
# the top-plate gates stand outside the rows, between them and the array, each level with its summing node's bus:
# (NMOS, PMOS) of each
BESIDE = {"TOPP": ("STOPP_N", "STOPP_P"), "TOPN": ("STOPN_N", "STOPN_P")}
# mirror seeds: the P and N side of the array and its switches
SEED = (("VSP", "VSN"), ("TOPP", "TOPN"), ("VOUTP", "VOUTN"), ("C1BP", "C1BN"), ("C2BP", "C2BN"))
# track and spine widths (nm) of the nets that carry the array's charge, the outputs widest
WIDE = {"C1BP": 1000, "C2BP": 1000, "C1BN": 1000, "C2BN": 1000, "VREFP": 1000, "VREFN": 1000, "VOUTP": 2000,
        "VOUTN": 2000}
