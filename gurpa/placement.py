"""The CFCS capacitor array as the design defines it: cell name, port order, the net table of each capacitor and
the unit placement. Pure Python, in the design layer: the SPICE writer, the layout generator, the layout checks,
the ratio bench and the tests take these from here and write none of them again.

Positions are (row, col) with row 0 at the bottom. Active units fill rows 0..R-1 and columns 0..C-1; the
dummy ring takes row -1, row R, column -1 and column C. Columns carry one side each, P N N P repeated over the
left half and mirrored into the right half. A unit at (r, c) in the right half is the point mirror of (R-1-r,
C-1-c) through the array centre and holds the same capacitor, so each capacitor's centroid is the centre.
"""

from __future__ import annotations

from gurpa.design import CapArray

CELL = "cfcs_caparray"
# Port order of the cell: top plate (summing node) first, then the two bottom plates of that side.
PORTS = ("TOPP", "C1BP", "C2BP", "TOPN", "C1BN", "C2BN", "VSS")

CAPS = ("C1P", "C2P", "C1N", "C2N")
DUMMY = "D"

# capacitor -> (top-plate net, bottom-plate net)
NETS = {
    "C1P": ("TOPP", "C1BP"),
    "C2P": ("TOPP", "C2BP"),
    "C1N": ("TOPN", "C1BN"),
    "C2N": ("TOPN", "C2BN"),
    DUMMY: ("VSS", "VSS"),
}


def column_side(c: CapArray, col: int) -> str:
    """Side ('P' or 'N') of active column col."""
    half = c.cols // 2
    j = col if col < half else c.cols - 1 - col
    return "PNNP"[j % 4]


def placement(c: CapArray) -> dict[tuple[int, int], str]:
    """Map every grid position, dummies included, to C1P, C2P, C1N, C2N or D."""
    half = c.cols // 2
    grid: dict[tuple[int, int], str] = {}
    for side in "PN":
        cols = [j for j in range(half) if column_side(c, j) == side]
        total = len(cols) * c.rows          # left-half positions of this side
        n1 = c.c1_units // 2                # C1 units among them
        acc = 0
        for k, j in enumerate(cols):
            # serpentine: every other column of the side is walked top-down
            for r in (range(c.rows) if k % 2 == 0 else range(c.rows - 1, -1, -1)):
                # error diffusion spreads the C1 units evenly through the C2 units
                acc += n1
                if acc >= total:
                    acc -= total
                    cap = "C1" + side
                else:
                    cap = "C2" + side
                grid[(r, j)] = cap
                grid[(c.rows - 1 - r, c.cols - 1 - j)] = cap
    for r in range(-1, c.rows + 1):
        for j in range(-1, c.cols + 1):
            if r in (-1, c.rows) or j in (-1, c.cols):
                grid[(r, j)] = DUMMY
    return grid


def counts(grid: dict[tuple[int, int], str]) -> dict[str, int]:
    out = {name: 0 for name in (*CAPS, DUMMY)}
    for name in grid.values():
        out[name] += 1
    return out
