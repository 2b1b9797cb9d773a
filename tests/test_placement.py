"""Unit placement of the capacitor array: counts, point symmetry with the sides exchanged, exact centroids."""

from fractions import Fraction

import pytest

from gurpa.design import CapArray
from gurpa.circuits.caparray import CAPS, DUMMY, OTHER, column_side, counts, placement


def array(c1=8, c2=8, rows=4, cols=8):
    return CapArray(7e-6, 7e-6, c1, c2, rows, cols, 1, 0.78e-6, 1e-6)


@pytest.mark.parametrize("c1,c2,rows,cols", [(8, 8, 4, 8), (4, 12, 4, 8), (12, 4, 4, 8), (4, 4, 2, 8),
                                              (16, 16, 8, 8), (12, 12, 6, 8), (8, 8, 2, 16), (4, 12, 2, 16)])
def test_counts_and_exact_centroids(c1, c2, rows, cols):
    c = array(c1, c2, rows, cols)
    g = placement(c)
    n = counts(g)
    assert (n["C1P"], n["C2P"], n["C1N"], n["C2N"]) == (c1, c2, c1, c2)
    assert n[DUMMY] == (rows + 2) * (cols + 2) - rows * cols
    centre = (Fraction(rows - 1, 2), Fraction(cols - 1, 2))
    for cap in CAPS:
        pos = [p for p, name in g.items() if name == cap]
        centroid = (Fraction(sum(r for r, _ in pos), len(pos)), Fraction(sum(j for _, j in pos), len(pos)))
        assert centroid == centre, cap


def test_point_mirror_holds_the_same_capacitor_of_the_other_side():
    c = array()
    g = placement(c)
    for r in range(c.rows):
        for j in range(c.cols):
            cap = g[(c.rows - 1 - r, c.cols - 1 - j)]
            assert g[(r, j)] == cap[:2] + OTHER[cap[2]]


@pytest.mark.parametrize("cols", [8, 16])
def test_each_half_is_point_symmetric(cols):
    c = array(rows=2, cols=cols, c1=cols // 2, c2=cols // 2)
    g = placement(c)
    half = cols // 2
    for r in range(c.rows):
        for j in range(half):
            assert g[(r, j)] == g[(c.rows - 1 - r, half - 1 - j)]


def test_columns_carry_one_side_each():
    c = array()
    assert "".join(column_side(c, j) for j in range(c.cols)) == "PNNPNPPN"
    g = placement(c)
    for j in range(c.cols):
        assert {g[(r, j)][-1] for r in range(c.rows)} == {column_side(c, j)}


@pytest.mark.parametrize("cols", [8, 16, 24])
def test_each_side_has_one_edge_column_and_as_many_own_neighbours(cols):
    # the columns beside the dummy ring and beside a column of the same side, per side
    c = array(rows=2, cols=cols, c1=cols // 2, c2=cols // 2)
    sides = "".join(column_side(c, j) for j in range(cols))
    assert {sides[0], sides[-1]} == {"P", "N"}
    pairs = [sides[j:j + 2] for j in range(cols - 1)]
    assert pairs.count("PP") == pairs.count("NN")


def test_c1_and_c2_alternate_in_each_column():
    c = array()
    g = placement(c)
    for j in range(c.cols):
        col = [g[(r, j)][:2] for r in range(c.rows)]
        assert all(a != b for a, b in zip(col, col[1:])), col


def test_dummy_ring_is_complete():
    c = array()
    g = placement(c)
    ring = [(r, j) for r in range(-1, c.rows + 1) for j in range(-1, c.cols + 1)
            if r in (-1, c.rows) or j in (-1, c.cols)]
    assert len(ring) == 28 and all(g[p] == DUMMY for p in ring)
