"""The settling and noise model held to the settle probe of the sized design (tests/cases/settle_probe_e496d60.csv,
settle_probe_noise_e496d60.csv: the schematic cfcs_opamp in a stage of ideal switches and capacitors). The probe
ran on designs/stage1.toml of commit e496d60; a changed design fails here until the probe is run again."""

import csv
import hashlib
import math
from pathlib import Path

import pytest

from gurpa.sizing import halfcircuit as HC
from gurpa.sizing.model import conversion_cases, settle
from gurpa.sizing.predict import corner_model

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "cases" / "settle_probe_e496d60.csv"
NOISE = ROOT / "tests" / "cases" / "settle_probe_noise_e496d60.csv"
DESIGN_SHA256 = "90c9d19eeb7c92fb"
NAMES = {0.98: "p098_d1", 0.02: "p002_d1", 0.05: "p005_d0"}


def rows(path: Path) -> list[dict]:
    return list(csv.DictReader(ln for ln in path.read_text().splitlines() if not ln.startswith("#")))


def test_the_probe_ran_on_this_design():
    digest = hashlib.sha256((ROOT / "designs" / "stage1.toml").read_bytes()).hexdigest()[:16]
    assert digest == DESIGN_SHA256, "designs/stage1.toml changed: run make -C benches/probes settle-probe again"


def model_cases(design, spec, corner: str, r_top: str) -> dict:
    m = corner_model(design, spec, str(ROOT / "build" / "tables"), spec.corner(corner), ideal_switches=True)
    p = m["p"] if r_top == "bound" else dict(m["p"], r_top=HC.R_MIN_OHM)
    s = settle(m["pr"], p, m["pr"]["i1"], spec.settle_window * 1e9)
    out = {}
    for (vin_h, _, pred_h, _), row in zip(conversion_cases(spec.vref), s["cases"]):
        out[(NAMES[round(2 * vin_h, 2)], "zero" if pred_h == 0 else "opposite")] = row
    return out


@pytest.mark.parametrize("r_top", ["bound", "short"])
def test_worst_error_at_18_ns_within_1p3_at_tt(design, spec, r_top):
    model = model_cases(design, spec, "tt", r_top)
    probe = [r for r in rows(PROBE) if r["corner"] == "tt" and r["r_top"] == r_top]
    assert len(probe) == len(model) == 6
    worst_p = max(abs(float(r["err18_uv"])) for r in probe)
    worst_m = max(abs(float(v["err_w"])) * 1e6 for v in model.values())
    assert 1 / 1.3 <= worst_m / worst_p <= 1.3, (worst_m, worst_p)
    # every case keeps its sign
    for r in probe:
        m = model[(r["conversion"], r["predecessor"])]
        assert math.copysign(1, float(m["err_w"])) == math.copysign(1, float(r["err18_uv"])), r


def test_held_error_within_25_percent_at_every_corner(design, spec):
    for corner in ("tt", "ss_hot", "ff_cold", "tt_hot"):
        model = model_cases(design, spec, corner, "bound")
        for r in (r for r in rows(PROBE) if r["corner"] == corner and r["r_top"] == "bound"):
            m = float(model[(r["conversion"], r["predecessor"])]["held"]) * 1e6
            assert m == pytest.approx(float(r["held_uv"]), rel=0.25), (corner, r["conversion"], m, r["held_uv"])
