"""Settle probe: deck clocks, the post script on a hand-made run tree, and one real run at tt."""

import csv
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gurpa.measure import settle_probe as SP
from gurpa.measure import settle_probe_post as POST
from gurpa.measure._post_io import PostError
from gurpa.netlist.opamp_spice import write_opamp

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "settle_probe"
RUN = "tt/bound_p098_d1_zero"
NET = SimpleNamespace(c1=1e-12, c2=1e-12, cp=60e-15, c_next=1e-12, cp_next=30e-15, r_fb=120.0, r_ref=120.0,
                      r_bot=240.0, r_top=970.0)


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "settle_probe"
    shutil.copytree(CASE, root)
    return root


def fails(root: Path, capsys, *words: str) -> None:
    assert POST.main(["--out", str(root)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    for word in words:
        assert word in captured.err


# hand-made tree

def test_case_figures(tree):
    manifest = POST.read_manifest(tree)
    (row,) = POST.settle_rows(tree, manifest)
    assert row["err18_uv"] == pytest.approx(-100.0, abs=1e-6)
    assert row["sampled_err18_uv"] == pytest.approx(-200.0, abs=1e-6)
    assert row["held_uv"] == pytest.approx(-50.0, abs=1e-6)
    assert row["dyn_uv"] == pytest.approx(-50.0, abs=1e-6)
    assert row["env_uv"] == pytest.approx(185.914091, abs=1e-5)
    assert row["t_slew_ns"] == pytest.approx(3.0, abs=1e-9)
    assert row["tau_ns"] == pytest.approx(2.0, rel=1e-8)
    (noise,) = POST.noise_rows(tree, manifest)
    assert noise["sampled_uv"] == pytest.approx(66.0)
    assert noise["amplified_uv"] == pytest.approx(80.0)
    assert noise["input_uv"] == pytest.approx(math.hypot(66.0, 80.0))
    assert noise["input_noisy_uv"] == pytest.approx(math.hypot(66.0, 90.0))


def test_case_post_writes_csv(tree, capsys):
    assert POST.main(["--out", str(tree)]) == 0
    assert "p098_d1" in capsys.readouterr().out
    lines = (tree / "results.csv").read_text().splitlines()
    assert lines[0].startswith("#")
    rows = list(csv.DictReader(lines[1:]))
    assert tuple(rows[0]) == POST.COLUMNS
    assert float(rows[0]["err18_uv"]) == pytest.approx(-100.0)


def test_missing_run(tree, capsys):
    shutil.rmtree(tree / (RUN + "_held"))
    fails(tree, capsys, "the run is missing")


def test_garbled_line(tree, capsys):
    wave = tree / RUN / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[5] = " 2.100000000000e-08  3.0000O0000000e-01  2.999000000000e-01"
    wave.write_text("\n".join(lines) + "\n")
    fails(tree, capsys, "wave.txt:6", "not a number")


def test_short_line(tree, capsys):
    wave = tree / RUN / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[5] = " 2.100000000000e-08  3.000000000000e-01"
    wave.write_text("\n".join(lines) + "\n")
    fails(tree, capsys, "wave.txt:6", "2 columns")


def test_nan(tree, capsys):
    wave = tree / RUN / "wave.txt"
    wave.write_text(wave.read_text().replace("9.599000000000e-01  9.598000000000e-01", "nan  9.598000000000e-01"))
    fails(tree, capsys, "not finite")


def test_nan_in_log(tree, capsys):
    (tree / "tt" / "noise_phi1" / "ngspice.log").write_text("sampled_top_v = nan\nc_top_p = 2.2e-12\n"
                                                            "c_top_n = 2.2e-12\n")
    fails(tree, capsys, "sampled_top_v", "not finite")


def test_stopped_early(tree, capsys):
    wave = tree / RUN / "wave.txt"
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:15]) + "\n")
    fails(tree, capsys, "stops at 37.000 ns", "short of 38.000 ns")


def test_held_still_moving(tree, capsys):
    wave = tree / (RUN + "_held") / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[-1] = " 2.200000000000e-07  9.599600000000e-01  9.599500000000e-01"
    wave.write_text("\n".join(lines) + "\n")
    fails(tree, capsys, "still moves")


# read instant

def test_read_instant_in_case_deck():
    path = CASE / RUN / "probe.sp"
    deck = path.read_text()
    POST.check_read(deck, path, 20e-9, 38e-9)
    for off in (38.5e-9, 37.5e-9):
        with pytest.raises(PostError, match="not the next stage's sampling edge"):
            POST.check_read(deck, path, 20e-9, off)


def test_read_instant_from_clock(design, spec):
    clock = SP.clock_of(spec)
    assert clock.read == pytest.approx(clock.phi2_rise + spec.settle_window, abs=1e-15)
    assert clock.read == pytest.approx(38.0e-9, abs=1e-15)
    deck = SP.tran_deck(design, spec, spec.corner("tt"), NET, 485.0, "bound", "p098_d1", "zero", held=False)
    rise, sample = POST.deck_clock(deck, Path("tran"))
    assert rise == pytest.approx(clock.phi2_rise, abs=1e-15)
    assert sample == pytest.approx(clock.read, abs=1e-15)
    POST.check_read(deck, Path("tran"), clock.phi2_rise, clock.read)
    for off in (clock.phi2_fall, clock.read - SP.BOTTOM_DELAY_S):
        with pytest.raises(PostError):
            POST.check_read(deck, Path("tran"), clock.phi2_rise, off)


def test_residues(spec):
    assert SP.residue(spec, "p098_d1") == pytest.approx(0.96)
    assert SP.residue(spec, "p002_d1") == pytest.approx(-0.96)
    assert SP.residue(spec, "p005_d0") == pytest.approx(1.1)


# figures on synthetic waveforms

def test_slew_and_tau_on_exponential():
    t = np.arange(0, 2001) * 10e-12 + 20e-9
    dev = -np.exp(-(t - 20e-9) / 2e-9)
    assert POST.slew_time(t, dev, 20e-9, 38e-9) * 1e9 == pytest.approx(2 * math.log(1 / 0.3), abs=1e-4)
    assert POST.tail_tau(t, dev, 38e-9) == pytest.approx(2e-9, rel=1e-9)


def test_tau_of_a_ringing_tail():
    t = np.arange(0, 2001) * 10e-12 + 20e-9
    dev = 1e-3 * np.exp(-(t - 20e-9) / 2e-9) * np.cos(2 * math.pi * (t - 20e-9) / 3e-9)
    assert POST.tail_tau(t, dev, 38e-9) is None


def test_worst_in_both_orders():
    a = {"err18_uv": 100.0, "sampled_err18_uv": -300.0}
    b = {"err18_uv": -250.0, "sampled_err18_uv": 200.0}
    assert POST.worst([a, b]) is a
    assert POST.worst([b, a]) is a
    c = {"err18_uv": -400.0, "sampled_err18_uv": 10.0}
    assert POST.worst([a, c]) is c
    assert POST.worst([c, a]) is c


# committed results

def test_committed_results():
    path = ROOT / "tests" / "cases" / "settle_probe_8711384.csv"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "8711384" in lines[0]
    rows = list(csv.DictReader(ln for ln in lines if not ln.startswith("#")))
    assert tuple(rows[0]) == POST.COLUMNS
    assert len(rows) == 4 * len(SP.R_TOP_CASES) * len(SP.CONVERSIONS) * len(SP.PREDECESSORS)


# one real run

def test_real_run_tt(design, spec, tmp_path):
    root = tmp_path / "settle_probe"
    opamp = write_opamp(design, tmp_path / "spice")
    SP.write_probe(str(ROOT / "designs" / "stage1.toml"), str(ROOT / "specs" / "stage1.toml"),
                   str(ROOT / "build" / "tables"), str(opamp), root)
    manifest = json.loads((root / POST.MANIFEST).read_text())
    entry = next(e for e in manifest["tran"] if e["run"] == "tt/bound_p098_d1_zero")
    manifest["tran"], manifest["noise"] = [entry], []
    assert SP.run_all([root / entry["run"] / POST.DECK, root / entry["held"] / POST.DECK], 2) == []
    (row,) = POST.settle_rows(root, manifest)
    assert row["err18_uv"] == pytest.approx(row["held_uv"] + row["dyn_uv"], abs=1e-6)
    assert abs(row["held_uv"]) < 200
    assert abs(row["err18_uv"]) < 2000 and abs(row["sampled_err18_uv"]) < 2000
    assert 1.0 < row["t_slew_ns"] < 6.0
    assert row["cpu_s"] + row["held_cpu_s"] < 15
