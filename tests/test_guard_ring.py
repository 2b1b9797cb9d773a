"""Tests of gurpa.checks.guard_ring on synthetic arrays (tests/cases/layouts.py) and synthetic input pairs
(tests/cases/pair_layouts.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from cases import layouts, pair_layouts  # noqa: E402
from gurpa.checks.guard_ring import check  # noqa: E402

FAIL = "guard_ring: FAIL: "


def test_closed_ring_passes(tmp_path):
    res = check(layouts.array(tmp_path / "a.gds"))
    assert res.ok, res.lines
    assert res.lines == [
        "guard_ring: PASS: cfcs_caparray: closed p+ ring, width 0.780 um, 944 contacts, "
        "Metal1 closed, tied to VSS, encloses MIM box (16.500, 16.500) to (114.400, 67.500) um"]


@pytest.mark.parametrize("ring, msg", [
    ("none", "no closed p+ substrate ring encloses the array"),
    ("gap", "no closed p+ substrate ring encloses the array"),
    ("no_vss", "guard ring is not tied to VSS (its net is SUB)"),
    ("no_contacts_top", "guard ring has no contacts on its top side"),
    ("m1_gap", "guard ring has no closed Metal1"),       # p+ ring and Cont closed, Metal1 cut
])
def test_ring_faults_fail(tmp_path, ring, msg):
    res = check(layouts.array(tmp_path / "a.gds", ring=ring))
    assert not res.ok
    assert res.lines == [FAIL + msg]


def test_ring_shorted_to_topp_fails(tmp_path):
    # the ring labelled VSS and TOPP: TOPP is also the label of the TopMetal2 bus
    res = check(layouts.array(tmp_path / "a.gds", ring="vss_topp"))
    assert res.lines == [FAIL + "label TOPP sits on 2 unconnected pieces",
                         FAIL + "labels TOPP and VSS are on one net: a short",
                         FAIL + "guard ring carries VSS and TOPP and must carry VSS alone"]


@pytest.mark.parametrize("kw, msg", [
    ({"loose": {(2, 1): "C1BP"}}, "label C1BP sits on 2 unconnected pieces"),
    ({"labels": [("METAL4_TEXT", "C1BP", 0, 0)]}, "label C1BP on Metal4 at (0.000, 0.000) um touches no Metal4"),
    ({"short": True}, "labels C1BP and C2BP are on one net: a short"),
], ids=["one_label_two_pieces", "label_on_no_shape", "short"])
def test_label_faults_fail(tmp_path, kw, msg):
    # one_label_two_pieces: the C1P plate at (2, 1), off its wire, carries a second label C1BP
    res = check(layouts.array(tmp_path / "a.gds", **kw))
    assert res.lines == [FAIL + msg]


def test_no_mim_fails(tmp_path):
    res = check(layouts.no_mim(tmp_path / "a.gds"))
    assert res.lines == [FAIL + "no capacitor array (MIM) in cfcs_caparray"]


@pytest.mark.parametrize("kind, reason", [
    ("missing", "no such file"),
    ("garbled", "Stream has unknown format"),
    ("empty", "no cells"),
])
def test_unreadable_file_fails(tmp_path, kind, reason):
    path = tmp_path / f"{kind}.gds"
    if kind != "missing":
        getattr(layouts, kind)(path)
    res = check(str(path))
    assert not res.ok and len(res.lines) == 1
    assert res.lines[0].startswith(f"{FAIL}cannot read GDS {path}: {reason}")


def test_cell_choice(tmp_path):
    path = layouts.array(tmp_path / "a.gds", second_top=True)
    assert check(path).lines == [
        FAIL + f"cannot read GDS {path}: 2 top cells (cfcs_caparray, other_top); "
        "name one with --cell"]
    assert check(path, cell="cfcs_caparray").ok
    assert check(path, cell="nope").lines == [FAIL + f"cannot read GDS {path}: no cell nope"]


@pytest.mark.parametrize("ring, args, code", [
    ("closed", [], 0), ("gap", [], 1), ("closed", ["--cell", "nope"], 1),
    ("closed", ["--bogus"], 2),
])
def test_cli_exit_codes(tmp_path, ring, args, code):
    path = layouts.array(tmp_path / "a.gds", ring=ring)
    run = subprocess.run([sys.executable, "-m", "gurpa.checks.guard_ring", path, *args],
                         cwd=HERE.parent, capture_output=True, text=True)
    assert run.returncode == code, run.stdout + run.stderr
    if code < 2:
        assert run.stdout.startswith("guard_ring: " + ("PASS" if code == 0 else "FAIL"))
        assert "Traceback" not in run.stderr


# --- input pair (cfcs_opamp): the box is the Activ of the transistors whose gates are on VINP or VINN ---------

def test_pair_closed_ring_passes(tmp_path):
    # MOTHER (gate OTHER) and the MIM plate lie outside the ring: the box leaves them out, auto picks the pair.
    # The ring is tests/cases/layouts.guard_ring's, 1 um wide: 27 contacts on the top and bottom sides and 21 on
    # the left and right at its 0.34 um pitch
    res = check(pair_layouts.pair(tmp_path / "p.gds"))
    assert res.lines == [
        "guard_ring: PASS: cfcs_opamp: closed p+ ring, width 1.000 um, 96 contacts, Metal1 closed, tied to VSS, "
        "encloses input pair box (0.000, 0.000) to (5.000, 4.000) um"]


@pytest.mark.parametrize("ring, msg", [
    ("none", "no closed p+ substrate ring encloses the input pair"),
    ("gap", "no closed p+ substrate ring encloses the input pair"),
    ("m1_gap", "guard ring has no closed Metal1"),
    ("no_vss", "guard ring is not tied to VSS (its net is SUB)"),
])
def test_pair_ring_faults_fail(tmp_path, ring, msg):
    res = check(pair_layouts.pair(tmp_path / "p.gds", ring=ring))
    assert res.lines == [FAIL + msg]


def test_pair_protect_choice(tmp_path):
    path = pair_layouts.pair(tmp_path / "p.gds")
    assert check(path, protect="input-pair").ok
    # the MIM plate is outside the ring
    assert check(path, protect="mim").lines == [FAIL + "no closed p+ substrate ring encloses the array"]
    # no VINP or VINN label: auto checks the MIM; input-pair finds no pair
    bare = pair_layouts.pair(tmp_path / "bare.gds", labels=False)
    assert check(bare).lines == [FAIL + "no closed p+ substrate ring encloses the array"]
    assert check(bare, protect="input-pair").lines == [FAIL + "no input pair (a gate on VINP or VINN) in cfcs_opamp"]
    assert check(layouts.array(tmp_path / "a.gds"), protect="input-pair").lines == [
        FAIL + "no input pair (a gate on VINP or VINN) in cfcs_caparray"]


@pytest.mark.parametrize("ring, args, code", [
    ("closed", [], 0), ("gap", [], 1), ("closed", ["--protect", "input-pair"], 0),
    ("closed", ["--protect", "mim"], 1), ("closed", ["--protect", "ring"], 2),
])
def test_pair_cli_exit_codes(tmp_path, ring, args, code):
    path = pair_layouts.pair(tmp_path / "p.gds", ring=ring)
    run = subprocess.run([sys.executable, "-m", "gurpa.checks.guard_ring", path, *args],
                         cwd=HERE.parent, capture_output=True, text=True)
    assert run.returncode == code, run.stdout + run.stderr
    assert "Traceback" not in run.stderr


# contacts on each side, nested rings
CONTACTS = {"array": layouts.array_contacts, "pair": pair_layouts.pair_contacts}
NESTED = {"array": layouts.array_nested, "pair": pair_layouts.pair_nested}
INNER_CONTACTS = {"array": 944, "pair": 96}          # those of the single ring; the outer ring holds more
SIDES = ["left", "right", "top", "bottom"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("fixture", CONTACTS)
def test_one_contact_on_a_side_passes(tmp_path, fixture, side):
    res = check(CONTACTS[fixture](tmp_path / "c.gds", side, keep=1))
    assert res.ok, res.lines


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("fixture", CONTACTS)
def test_no_contact_on_a_side_fails(tmp_path, fixture, side):
    res = check(CONTACTS[fixture](tmp_path / "c.gds", side, keep=0))
    assert res.lines == [FAIL + f"guard ring has no contacts on its {side} side"]


@pytest.mark.parametrize("inner_first", [True, False], ids=["inner-drawn-first", "outer-drawn-first"])
@pytest.mark.parametrize("fixture", NESTED)
def test_innermost_ring_is_judged(tmp_path, fixture, inner_first):
    # a closed outer ring does not make up for the inner ring's cut Metal1, and a cut outer ring does not fail
    # a closed inner one
    res = check(NESTED[fixture](tmp_path / "cut_inner.gds", "inner", inner_first))
    assert res.lines == [FAIL + "guard ring has no closed Metal1"]
    res = check(NESTED[fixture](tmp_path / "cut_outer.gds", "outer", inner_first))
    assert res.ok, res.lines
    assert f" {INNER_CONTACTS[fixture]} contacts," in res.lines[0]
