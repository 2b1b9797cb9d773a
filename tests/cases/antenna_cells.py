"""Single MOS gates on a Metal1 wire of chosen length, for the antenna check (gurpa.checks.antenna)."""

from pathlib import Path

import klayout.db as db

from gurpa import layers as L

GATE_W, GATE_L = 1000, 500
WIRE_W = 500
SHORT_WIRE_UM = 198.0
LONG_WIRE_UM = 600.0


def gate_on_wire(path, wire_um, name=None):
    """Write one gate, contacted on its poly above the Activ, with a Metal1 wire of wire_um; returns path as str."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name or Path(path).stem)
    put = lambda lp, box: top.shapes(ly.layer(*lp)).insert(box)  # noqa: E731

    # device
    put(L.ACTIV, db.Box(0, 0, 2000, GATE_W))
    x0 = 1000 - GATE_L // 2
    put(L.GATPOLY, db.Box(x0, -200, x0 + GATE_L, GATE_W + 1000))

    # gate contact and wire
    # The source and drain carry no contact, so the gate has no diffusion on its net and the deck applies the
    # ratio without a protection diode.
    y_cont = GATE_W + 550
    put(L.CONT, db.Box(920, y_cont, 1080, y_cont + 160))
    put(L.METAL1, db.Box(x0, y_cont - 170, x0 + round(wire_um * 1000), y_cont + 330))

    ly.write(str(path))
    return str(path)


def long_wire(path):
    return gate_on_wire(path, LONG_WIRE_UM)


def short_wire(path):
    return gate_on_wire(path, SHORT_WIRE_UM)
