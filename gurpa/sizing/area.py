"""Area model of the sizer: the capacitor array from the generator's own geometry, cmim and MOS footprints.

The array's extent follows gurpa/layout/caparray_gds.py shape by shape (pitch, dummy extensions, the four Metal3
buses, the guard ring and its pSD margin): for the 8 + 8 units of 7 um it gives 93.62 um x 64.72 um = 6059.09
um2, the PR boundary of run so-2 (tests/test_sizing.py holds the two equal). The MOS footprint is an estimate
from the hv PCell's contacted diffusion (0.31 um contact, 0.3 um spaces) and a 0.5 um margin round each device;
the stretch row area_prediction compares the total with the drawn stage once it exists.
"""

from __future__ import annotations

import math

from gurpa.design import GRID_M, cmim_f
from gurpa.layout import caparray_gds as G

# pSD of a ptap1 strip reaches 0.03 um beyond its Activ (the PR boundary is set by it)
PSD_MARGIN_NM = 30
# bus stack under the array: BUS_GAP, four buses and three spaces
_BUS_STACK_NM = G.BUS_GAP + len(G.BUS_ORDER) * G.BUS_W + (len(G.BUS_ORDER) - 1) * G.BUS_SPACE
_EDGE_NM = G.PLATE + G.EXT      # from a dummy plate's MIM edge to the end of its Metal5 extension

# cmim footprint: MIM.c 0.6 um Metal5 enclosure each side, MIM.b 0.6 um space to the next
CMIM_EDGE_M = 0.6e-6
CMIM_SPACE_M = 0.6e-6
# MOS footprint (estimate): per finger the gate plus one contacted source/drain (0.31 um contact, 0.3 um to the
# gate on each side would give 0.91 um; 0.96 um is used), an end diffusion, and a 0.5 um margin all round.
SD_PITCH_M = 0.96e-6
MOS_MARGIN_M = 0.5e-6


def _ceil10(nm: float) -> int:
    return 10 * math.ceil(round(nm) / 10)


def array_extent_m(unit_w: float, unit_l: float, rows: int, cols: int, guard_w: float, guard_space: float
                   ) -> tuple[float, float]:
    """(width, height) in m of the drawn cfcs_caparray, PR boundary, as gurpa/layout/caparray_gds.py draws it."""
    w, h = round(unit_w * 1e9), round(unit_l * 1e9)
    px = _ceil10(w + 2 * G.PLATE + G.COL_GAP)
    # the TopMetal1 strap term of the generator, (tm1 height) + TM1_SPACE, stays below h + PLATE + ROW_GAP for
    # the cmim PCell (its TopMetal1 lies inside the plate): the plate term sets the row pitch
    py = _ceil10(h + 2 * G.PLATE + G.ROW_GAP)
    ring = 2 * (round(guard_space * 1e9) + round(guard_w * 1e9) + PSD_MARGIN_NM)
    width = (cols + 1) * px + w + 2 * _EDGE_NM + ring
    height = (rows + 1) * py + h + 2 * _EDGE_NM + _BUS_STACK_NM + ring
    return width * 1e-9, height * 1e-9


def array_area_m2(unit_w: float, unit_l: float, rows: int, cols: int, guard_w: float, guard_space: float) -> float:
    wx, hy = array_extent_m(unit_w, unit_l, rows, cols, guard_w, guard_space)
    return wx * hy


def grid_up(x: float) -> float:
    """x rounded up to the 5 nm grid (m)."""
    return math.ceil(round(x / GRID_M, 6)) * GRID_M


def cmim_side_for(c_f: float) -> float:
    """Side (m, on the grid) of the smallest square cap_cmim of at least c_f farads at typical."""
    # 1.5e-3 s^2 + 160e-12 s - C = 0
    a, b = 1.5e-3, 160e-12
    s = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    s = grid_up(s)
    while cmim_f(s, s) < c_f:
        s += GRID_M
    return s


def cmim_area_m2(side_w: float, side_l: float) -> float:
    """Footprint of one cmim with its plate enclosure and half the space to its neighbours."""
    return (side_w + 2 * CMIM_EDGE_M + CMIM_SPACE_M) * (side_l + 2 * CMIM_EDGE_M + CMIM_SPACE_M)


def mos_area_m2(w: float, l: float, nf: int, m: int = 1) -> float:
    """Footprint estimate of a MOS device: fingers side by side, contacted diffusion between, margin round it."""
    x = nf * (l + SD_PITCH_M) + SD_PITCH_M + 2 * MOS_MARGIN_M
    y = w / nf + 2 * MOS_MARGIN_M
    return m * x * y
