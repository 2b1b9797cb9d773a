"""The settle bench: read instant, figures and the worst pick, inputs that must fail, the gate rewrite, and one run
of the real decks on an ideal stand-in of the stage. tests/cases/settle/fake_ngspice.py answers a deck from its
own sources, vout = 2 (VSP - VSN) - (2d - 1) Vref plus a fixed error."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from gurpa.measure import settle, stage_netlist
from gurpa.measure import settle_deck as SD
from gurpa.measure._post_io import PostError
from gurpa.measure.settle_probe import clock_of

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "settle"
FAKE = CASES / "fake_ngspice.py"
FIGURES = {"settle": ["error_pct", "pred_log2_ratio", "cpu_s"],
           "offset": ["offset_dyn_pct", "held_error_pct", "held_drift_uv", "cpu_s"]}


def signoff_env(monkeypatch, folder, netlist, predict=CASES / "predict.csv"):
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(CASES / "header.spice"),
                        "SIGNOFF_NETLIST": str(netlist), "GURPA_PREDICT": str(predict)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)


def stand_in(monkeypatch, tmp_path, fake):
    """An ngspice on PATH that runs the stand-in script fake."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{fake}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def fake_ngspice(monkeypatch, tmp_path, mode="ok", error_v=0.0):
    stand_in(monkeypatch, tmp_path, FAKE)
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    monkeypatch.setenv("FAKE_SETTLE_ERROR_V", repr(error_v))


def printed(capsys, code):
    """The exit code, the `name = value` figures printed and the error text of a bench's main."""
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, err


def run_main(capsys, part="settle"):
    return printed(capsys, settle.main([part]))


# clock and read instant

def test_read_instant_is_the_next_stage_sampling_edge(spec):
    clock = clock_of(spec)
    assert abs(clock.read - clock.next_phi1e_fall) < 1e-15
    assert abs(clock.read - (clock.phi2_rise + spec.settle_window)) < 1e-15
    assert clock.next_phi1e_fall == pytest.approx(38.0e-9, abs=1e-15)
    reads = SD.read_instants(clock, 3)
    assert [r - k * clock.period for k, r in enumerate(reads)] == pytest.approx([clock.read] * 3, abs=1e-15)
    held = SD.held_clock(clock)
    assert held.read - held.phi2_rise == pytest.approx(SD.HOLD_S, abs=1e-15)
    assert held.read == held.next_phi1e_fall
    assert held.phi2_fall - held.next_phi1e_fall == pytest.approx(clock.phi2_fall - clock.next_phi1e_fall)


def deck_and_wave(tmp_path, spec, design, deck_clock, periods):
    levels = SD.Levels(3.3, spec.vcmi, spec.vcmo, spec.vcm_in, spec.vref, design.bias.ibias)

    class Load:
        c_next, cp_next, r_bot, r_top = 1e-12, 3e-14, 130.0, 970.0

    folder = tmp_path / "wave"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(SD.deck("case", "header.spice", "cells.spice", SD.PORTS, levels, Load, deck_clock,
                                           periods, "wave.txt"))
    subprocess.run([sys.executable, str(FAKE), "run.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "wave.txt"


def test_deck_clock_gives_the_read_instant(tmp_path, spec, design):
    clock = clock_of(spec)
    periods = SD.schedule(spec.vref)[:3]
    values, drift = settle.read_run(deck_and_wave(tmp_path, spec, design, clock, periods),
                                    settle.Run("nominal", clock, spec.settle_window, periods))
    assert values == pytest.approx([c.residue for c in periods], abs=1e-12)
    assert drift == 0.0


@pytest.mark.parametrize("edge", ["next_phi1e_fall", "phi2_rise"])
def test_clock_off_by_one_edge_fails(tmp_path, spec, design, edge):
    """The next stage's PHI1E falling with PHI2 (0.5 ns late), or PHI2 rising 0.5 ns late."""
    clock = clock_of(spec)
    shifted = replace(clock, **{edge: getattr(clock, edge) + 0.5e-9})
    periods = SD.schedule(spec.vref)[:3]
    wave = deck_and_wave(tmp_path, spec, design, shifted, periods)
    with pytest.raises(PostError, match="read instant"):
        settle.read_run(wave, settle.Run("nominal", clock, spec.settle_window, periods))


# figures

@pytest.mark.parametrize("error_pct", [0.0251, 0.0249])
def test_error_either_side_of_the_row(monkeypatch, capsys, tmp_path, error_pct):
    fake_ngspice(monkeypatch, tmp_path, error_v=error_pct / 100 * 2.0)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys)
    assert code == 0, err
    assert list(values) == FIGURES["settle"]
    assert values["error_pct"] == pytest.approx(error_pct, rel=1e-5)
    assert (values["error_pct"] > 0.025) == (error_pct > 0.025)
    assert values["pred_log2_ratio"] == pytest.approx(abs(math.log2(0.0100 / error_pct)), rel=1e-5)
    assert "worst conversion" in err
    rows = (tmp_path / "run" / settle.TABLE_FILE).read_text().splitlines()
    assert rows[0].startswith("run,period,conversion,vin_v,d,s,predecessor,offset_mv,v_read_v,v_held_v,v_ideal_v")
    assert len(rows) == 1 + len(settle.SHORT_SETTLE)

    # the offset part: the fixed error is the nominal held error, and the offset runs read their held twins
    signoff_env(monkeypatch, tmp_path / "offset", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys, "offset")
    assert code == 0, err
    assert list(values) == FIGURES["offset"]
    assert values["offset_dyn_pct"] == pytest.approx(error_pct, rel=1e-5)
    assert values["held_error_pct"] == pytest.approx(error_pct, rel=1e-5)


def test_short_form_covers_every_d_and_s_with_both_signs(spec):
    cases = {c.name: c for c in SD.schedule(spec.vref)}
    short = [cases[name] for name in settle.SHORT_SETTLE]
    assert {(c.d, c.s) for c in short} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    full_scale = [c for c in short if abs(abs(c.residue) - spec.vref) < 0.05]
    assert {c.residue > 0 for c in full_scale} == {True, False}
    assert any(abs(c.residue) > 1.05 * spec.vref for c in short)
    offset = [cases[name] for name in settle.SHORT_OFFSET]
    assert {c.predecessor for c in offset} == set(SD.PREDECESSORS) == set(settle.OFFSET_PREDECESSORS)


@pytest.mark.parametrize("part, args", [("settle", ["settle", "extra"]), ("settle", ["mc"])])
def test_unknown_part_fails(monkeypatch, capsys, tmp_path, part, args):
    fake_ngspice(monkeypatch, tmp_path)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    assert settle.main(args) == 1
    assert "usage" in capsys.readouterr().err


def test_unknown_form_fails(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    monkeypatch.setenv("GURPA_FORM", "long")
    assert settle.main(["settle"]) == 1
    assert "GURPA_FORM" in capsys.readouterr().err


def synthetic(spec, errors: dict[str, float], offset_errors: dict[str, float] | None = None,
              offset_predecessors=SD.PREDECESSORS):
    """The full form's runs and reads where every conversion reads its residue, plus the errors given by case
    name (V)."""
    clock, held = clock_of(spec), SD.held_clock(clock_of(spec))
    twins = SD.schedule(spec.vref, SD.HELD_PREDECESSORS)
    nominal = settle.Run("nominal", clock, spec.settle_window, SD.schedule(spec.vref, SD.PREDECESSORS))
    shifted = settle.Run("offset_plus", clock, spec.settle_window, SD.schedule(spec.vref, offset_predecessors), 0.006)
    shifted_held = settle.Run("offset_plus_held", held, SD.HOLD_S, twins, 0.006, held=True)
    nominal_held = settle.Run("nominal_held", held, SD.HOLD_S, twins, 0.0, held=True)
    reads = {"nominal": [c.residue + errors.get(c.name, 0.0) for c in nominal.periods],
             "offset_plus": [c.residue + (offset_errors or {}).get(c.name, 0.0) for c in shifted.periods],
             "offset_plus_held": [c.residue for c in twins], "nominal_held": [c.residue for c in twins]}
    return [(nominal, None), (shifted, shifted_held)], reads, nominal_held


@pytest.mark.parametrize("first, second", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_worst_conversion_in_both_orders(spec, first, second):
    runs, reads, nominal_held = synthetic(spec, {"p098_s0_zero": first, "p005_s1_opposite": -second},
                                          {"n002_s0_zero": -second, "p002_s1_opposite": first})
    values, rows = settle.figures(spec, runs, reads, 0.01, nominal_held)
    nominal = settle.worst([r for r in rows if r["run"] == "nominal"], "error_pct")
    offset = settle.worst([r for r in rows if r["run"] != "nominal"], "dyn_pct")
    assert nominal["conversion"] == ("p005_s1_opposite" if second > first else "p098_s0_zero")
    assert offset["conversion"] == ("n002_s0_zero" if second > first else "p002_s1_opposite")
    assert values["error_pct"] == pytest.approx(100 * max(first, second) / 2.0)
    assert values["offset_dyn_pct"] == pytest.approx(100 * max(first, second) / 2.0)


@pytest.mark.parametrize("worse, fails", [("opposite", False), ("zero", True)])
def test_offset_runs_cover_the_worse_predecessor(spec, worse, fails):
    runs, reads, nominal_held = synthetic(spec, {f"p098_s0_{worse}": 1e-4, "n098_s1_zero": 5e-5,
                                                 "n098_s1_opposite": 5e-5}, offset_predecessors=("opposite",))
    if fails:
        with pytest.raises(PostError, match="worst from the zero one"):
            settle.figures(spec, runs, reads, 0.01, nominal_held)
    else:
        assert settle.figures(spec, runs, reads, 0.01, nominal_held)[0]["error_pct"] == pytest.approx(100 * 1e-4 / 2)


def test_offset_figure_adds_the_nominal_static_error(spec):
    runs, reads, nominal_held = synthetic(spec, {"p098_s0_zero": 10e-6})
    twins = runs[1][1].periods
    reads["nominal_held"] = [c.residue - 50e-6 for c in twins]
    reads["offset_plus_held"] = [c.residue + 0.0125 for c in twins]
    reads["offset_plus"] = [c.residue + 0.0125 + 30e-6 for c in runs[1][0].periods]
    values, _ = settle.figures(spec, runs, reads, 0.01, nominal_held)
    assert values["offset_dyn_pct"] == pytest.approx(100 * 80e-6 / 2.0, rel=1e-6)
    assert values["held_error_pct"] == pytest.approx(100 * 50e-6 / 2.0, rel=1e-6)


def test_a_run_without_its_held_twin_fails(spec):
    runs, reads, nominal_held = synthetic(spec, {})
    short = settle.Run("nominal_held", nominal_held.clock, SD.HOLD_S, nominal_held.periods[:-1], 0.0, held=True)
    reads["nominal_held"] = reads["nominal_held"][:-1]
    with pytest.raises(PostError, match="has no held twin"):
        settle.figures(spec, runs, reads, 0.01, short)


# inputs that must fail

@pytest.mark.parametrize("mode, reason", [("crash", "ngspice exited 1"), ("missing", "cannot read the waveform"),
                                          ("garbled", "not a number"),
                                          ("unsolved", "operating point was not found")])
def test_failed_run_fails(monkeypatch, capsys, tmp_path, mode, reason):
    fake_ngspice(monkeypatch, tmp_path, mode=mode)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys)
    assert code == 1
    assert values == {}
    assert reason in err


@pytest.mark.parametrize("part, predict, netlist, reason", [
    ("settle", "predict_no_sigma.csv", "ideal_stage.spice", "no column sigma_vos_mv"),
    ("offset", "predict.csv", "no_pair.spice", "input pair is not found"),
    ("settle", "predict.csv", "missing.spice", "cannot read the netlist"),
])
def test_bad_input_fails(monkeypatch, capsys, tmp_path, part, predict, netlist, reason):
    fake_ngspice(monkeypatch, tmp_path)
    signoff_env(monkeypatch, tmp_path / "run", CASES / netlist, CASES / predict)
    code, values, err = run_main(capsys, part)
    assert code == 1
    assert values == {}
    assert reason in err


def test_corner_other_than_the_spec_fails(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    code, values, err = run_main(capsys)
    assert code == 1 and values == {}
    assert "SIGNOFF_VDD" in err


def test_a_singular_matrix_that_gmin_stepping_gets_past_passes(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, mode="singular", error_v=1e-4)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys)
    assert code == 0, err
    assert values["error_pct"] == pytest.approx(100 * 1e-4 / 2.0, rel=1e-5)


# gate rewrite

def instances(text: str, cell: str) -> dict[str, tuple[list[str], str]]:
    cards = stage_netlist.cards(text)
    found = stage_netlist.subckts(cards)[cell.lower()]
    out = {}
    for card in cards[found.head + 1:found.tail]:
        parsed = stage_netlist.instance(card)
        if parsed:
            out[parsed[0].lower()] = (parsed[1], parsed[2])
    return out


def sources(text: str) -> list[list[str]]:
    return [card.split() for card in stage_netlist.cards(text) if card.lower().startswith("vvos")]


def test_gate_rewrite_flat():
    text, moved = stage_netlist.add_gate_offset((CASES / "flat_pair.spice").read_text(), "cfcs_stage1", "TOPP", 0.00687)
    assert moved == ["x1", "x2"]
    cells = instances(text, "cfcs_stage1")
    assert cells["x1"][0][1] == "TOPP_vos"
    assert cells["x2"][0][1] == "TOPP__3_vos"
    assert cells["x0"][0][1] == "TOPN"
    assert cells["x3"][0] == ["TOPP", "PHI1E", "VCMI", "VSS"]
    assert sorted(sources(text)) == [["Vvos_topp", "TOPP_vos", "topp", "dc", "0.00687"],
                                     ["Vvos_topp__3", "TOPP__3_vos", "topp__3", "dc", "0.00687"]]


def test_gate_rewrite_hierarchical():
    original = (CASES / "hier_pair.spice").read_text()
    text, moved = stage_netlist.add_gate_offset(original, "cfcs_stage1", "TOPP", -0.005)
    assert moved == ["xop.xmin2a", "xop.xmin2b.xm", "xspare.xmin2a", "xspare.xmin2b.xm"]
    top = instances(text, "cfcs_stage1")
    assert top["xop"][1] == top["xspare"][1] == "cfcs_opamp_vos"
    assert top["xarr"][1] == "cfcs_caparray"
    shifted = instances(text, "cfcs_opamp_vos")
    assert shifted["xmin2a"][0][1] == "VINN_vos"
    assert shifted["xmin2b"] == (["A2", "VINN", "TAIL", "VSS"], "pair_half_vos")
    assert shifted["xmin1"][0][1] == "VINP"
    assert instances(text, "pair_half_vos")["xm"][0][1] == "g_vos"
    assert instances(text, "cfcs_opamp") == instances(original, "cfcs_opamp")
    assert sorted(sources(text)) == [["Vvos_g", "g_vos", "g", "dc", "-0.005"],
                                     ["Vvos_vinn", "VINN_vos", "vinn", "dc", "-0.005"]]


@pytest.mark.parametrize("name, net, reason", [("no_pair.spice", "TOPP", "input pair is not found"),
                                               ("flat_pair.spice", "SUMP", "has no net SUMP")])
def test_gate_rewrite_without_the_pair_fails(name, net, reason):
    with pytest.raises(PostError, match=reason):
        stage_netlist.add_gate_offset((CASES / name).read_text(), "cfcs_stage1", net, 0.001)


# the decks on an ideal stage

@pytest.mark.ngspice
def test_ideal_stage(monkeypatch, capsys, tmp_path):
    """Gain 1e4 without poles, beta 0.5: every read is the held value, r / (1 + A beta) short of the ideal, and the
    offset of 3 x 2 mV moves the output by -6 mV / (beta + 1 / A)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    signoff_env(monkeypatch, tmp_path / "run", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys)
    assert code == 0, err
    static = 100 * 1.1 / (1 + 5e3) / 2.0
    assert values["error_pct"] == pytest.approx(static, rel=2e-3)
    monkeypatch.setenv("GURPA_FORM", "full")
    signoff_env(monkeypatch, tmp_path / "offset", CASES / "ideal_stage.spice")
    code, values, err = run_main(capsys, "offset")
    assert code == 0, err
    assert values["held_error_pct"] == pytest.approx(static, rel=2e-3)
    assert values["offset_dyn_pct"] == pytest.approx(static, rel=2e-3)
    rows = {(r.split(",")[0], r.split(",")[2]): r.split(",") for r in
            (tmp_path / "offset" / settle.TABLE_FILE).read_text().splitlines()[1:]}
    held = {run: float(rows[(run, "p098_s0_opposite")][9]) for run in ("offset_plus", "offset_minus")}
    held["nominal"] = float(rows[("nominal", "p098_s0_opposite")][8])
    gain = 1 / (0.5 + 1 / 1e4)
    assert held["offset_plus"] - held["nominal"] == pytest.approx(-0.006 * gain, rel=1e-3)
    assert held["offset_minus"] - held["nominal"] == pytest.approx(0.006 * gain, rel=1e-3)


# supply deck

def pwl_points(deck: str, source: str, vdd: float) -> tuple[list[float], list[float]]:
    m = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck, re.M)
    words = m.group(1).replace("{vdd}", repr(vdd)).split()
    times = [float(w[:-1]) * 1e-9 if w.endswith("n") else float(w) for w in words[0::2]]
    return times, [float(w) for w in words[1::2]]


def test_supply_deck_clocks(spec):
    import numpy as np
    deck = (ROOT / "benches" / "supply.sp").read_text()
    assert deck.startswith("* supply")
    assert "set num_threads=1" in deck and re.search(r"^VDD vdd 0 \{vdd\}$", deck, re.M)
    clock = clock_of(spec)
    starts = [k * clock.period for k in range(3)]
    for source, rising, offset in (("VPHI1E", False, clock.phi1e_fall), ("VPHI1", False, clock.phi1_fall),
                                   ("VPHI2", True, clock.phi2_rise), ("VPHI2", False, clock.phi2_fall),
                                   ("VKN1E", False, clock.next_phi1e_fall), ("VKN1", False, clock.next_phi1_fall)):
        t, v = (np.array(x) for x in pwl_points(deck, source, 3.3))
        assert settle.edge_starts(t, v, rising) == pytest.approx([s + offset for s in starts], abs=1e-13), source
    window = re.search(r"^meas tran idd_avg avg i\(vdd\) from=(\S+)n to=(\S+)n$", deck, re.M)
    assert float(window.group(1)) * 1e-9 == pytest.approx(clock.period)
    assert float(window.group(2)) * 1e-9 == pytest.approx(3 * clock.period)
    assert re.search(r"^tran \S+ 120n ", deck, re.M)


SUPPLY_STANDIN = """.subckt cfcs_stage1 vsp vsn voutp voutn vrefp vrefn vcmi vcmo d s phi1 phi1e phi2 ibias vdd vss
isup vdd vss 1.5m
rbias ibias vss 85k
rop voutp vcmo 1k
ron voutn vcmo 1k
.ends
"""


@pytest.mark.ngspice
def test_supply_deck_on_a_stand_in(tmp_path):
    """1.5 mA from a stand-in's VDD and the 10 uA into IBIAS: 1.51 mA."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    lines = (ROOT / "benches" / "supply.sp").read_text().splitlines()
    (tmp_path / "supply.sp").write_text("\n".join([lines[0], ".param vdd=3.3", SUPPLY_STANDIN, *lines[1:]]) + "\n")
    r = subprocess.run([ngspice, "-b", "supply.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    found = re.findall(r"^idd_ma = (\S+)$", r.stdout, re.M)
    assert len(found) == 1 and float(found[0]) == pytest.approx(1.51, rel=1e-6)


# parallel devices

def test_merge_parallel_fingers():
    """X0, X1 (drain and source exchanged) and X2 (m=2) are one device of m=4; X3's junctions differ; the dummies
    merge; a device in another subcircuit stays apart."""
    text, before, after = stage_netlist.merge_parallel((CASES / "fingers.spice").read_text())
    assert (before, after) == (9, 6)
    cells = instances(text, "cfcs_stage1")
    assert sorted(cells) == ["x0", "x3", "x4", "x6", "x7"]
    card = next(c for c in stage_netlist.cards(text) if c.startswith("X0 a2"))
    assert card.split()[-1] == "m=4" and "ad=1p" in card and "as=0.5p" in card
    assert next(c for c in stage_netlist.cards(text) if c.startswith("X4 ")).split()[-1] == "m=2"
    assert "x0" in instances(text, "side") and "x0" in instances(text, "other")


def test_merge_after_the_gate_rewrite():
    shifted, moved = stage_netlist.add_gate_offset((CASES / "fingers.spice").read_text(), "cfcs_stage1", "TOPP", 0.001)
    assert moved == ["x0", "x1", "x2", "x3"]
    text, before, after = stage_netlist.merge_parallel(shifted)
    assert (before, after) == (9, 6)
    assert instances(text, "cfcs_stage1")["x0"][0] == ["a2", "TOPP_vos", "tail", "VSS"]
