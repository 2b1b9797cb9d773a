"""Circuit of cfcs_caparray: cell name, ports, net table and unit placement."""

from __future__ import annotations

from gurpa.design import CapArray

CELL = "cfcs_caparray"
# summing node first, then that side's two bottom plates
PORTS = ("TOPP", "C1BP", "C2BP", "TOPN", "C1BN", "C2BN", "VSS")

CAPS = ("C1P", "C2P", "C1N", "C2N")
DUMMY = "D"
OTHER = {"P": "N", "N": "P"}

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
    if col < half:
        return "PNNP"[col % 4]
    return OTHER[column_side(c, c.cols - 1 - col)]


def placement(c: CapArray) -> dict[tuple[int, int], str]:
    """Map every grid position (row, col), dummies included, to C1P, C2P, C1N, C2N or D."""
    half, quarter = c.cols // 2, c.cols // 4
    grid: dict[tuple[int, int], str] = {}
    for side in "PN":
        cols = [j for j in range(quarter) if column_side(c, j) == side]
        total = len(cols) * c.rows          # first-quarter positions of this side
        n1 = c.c1_units // 4                # C1 units among them
        acc = 0
        for k, j in enumerate(cols):
            # serpentine walk, every other column top-down
            for r in (range(c.rows) if k % 2 == 0 else range(c.rows - 1, -1, -1)):
                # error diffusion spreads C1 evenly through C2
                acc += n1
                if acc >= total:
                    acc -= total
                    cap = "C1" + side
                else:
                    cap = "C2" + side
                grid[(r, j)] = cap
                # point mirror into the second quarter
                grid[(c.rows - 1 - r, half - 1 - j)] = cap

    # point mirror into the right half, on the other side, so that each side has one edge column
    for (r, j), cap in list(grid.items()):
        grid[(c.rows - 1 - r, c.cols - 1 - j)] = cap[:2] + OTHER[cap[2]]

    # dummy ring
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
