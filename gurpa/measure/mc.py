"""Command bench mc of cfcs_stage1: one mismatch sample's settle conversions, their held twins and the swap's straddle."""

from __future__ import annotations

import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gurpa.measure import settle as ST
from gurpa.measure import settle_deck as SD
from gurpa.measure._post_io import PostError, finish, read_text
from gurpa.measure.settle_probe import Clock, clock_of
from gurpa.measure.stage_netlist import merge_parallel

TABLE_FILE = "mc_cases.csv"
FORMS = ("short", "full")
# the short form reads the settle bench's largest step from reset at 18 ns in its own held twin, and leaves the
# straddle conversions to the full form
SHORT_SETTLE = ("n098_s1_opposite",)
# the settle conversions and their twins are read to the settle bench's 10 uV, the straddle conversions to 0.3 uV;
# reltol 1e-7 stops on a time step too small at a clock edge of the extracted stage
NUMERICS = {
    "mc": SD.Numerics(1e-6, 1e-8, 1e-9, "* reltol 1e-6, 1 ns step: D_s within 0.03 uV of reltol 3e-7 and of a "
                                        "50 ps step"),
    "tight": SD.Numerics(3e-7, 3e-9, 200e-12, "* reltol 3e-7, 200 ps step: the resolution rerun"),
}
# the output common mode settles with a tail of about 34 ns, which mismatch turns differential, so the straddle
# conversions are held twice as long as the twins
TWIN_HOLD_S = SD.HOLD_S
STRADDLE_HOLD_S = 2 * SD.HOLD_S
RESOLUTION_V = 0.3e-6
# name: (vin / vref, d); D_s = E_s(vref / 2) - E_s(vref)
STRADDLE = {"p050": (0.5, 1), "n050": (-0.5, 0), "p100": (1.0, 1), "n100": (-1.0, 0)}
HELD_SETTLED_S = 10e-9
TWIN_DRIFT_V = 2e-6
STRADDLE_DRIFT_V = 0.1e-6
_MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+\s+)(\w+?)_mismatch\s*$", re.I | re.M)


@dataclass(frozen=True)
class Reads:
    early: list[float]
    held: list[float]
    drift: list[float]


# conversions

def straddle_cases(vref: float) -> list[SD.Case]:
    cases = []
    for s in (0, 1):
        for name, (fraction, d) in STRADDLE.items():
            vin = fraction * vref
            cases.append(SD.Case(name, vin, d, s, "zero", 2 * vin - (2 * d - 1) * vref, 0.0))
    return cases


def settle_cases(vref: float, form: str) -> list[SD.Case]:
    names = ST.SHORT_SETTLE if form == "full" else SHORT_SETTLE
    return [c for c in SD.schedule(vref, SD.PREDECESSORS) if c.name in names]


def nominal_header(text: str) -> tuple[str, int]:
    """The header with each kit library's mismatch section swapped for its nominal one, and the count swapped."""
    return _MISMATCH_LIB.subn(lambda m: m.group(1) + m.group(2), text)


# reading

def read_held(path: Path, clock: Clock, window: float, count: int) -> Reads:
    """Per period of a run on the held clock: v_out window after PHI2 rises, v_out at the held read (the next
    stage's PHI1E fall) and its move over the last HELD_SETTLED_S; every instant checked against the waveforms."""
    t, phi2, next_phi1e, vout = ST.read_wave(path)
    rises = ST.edge_starts(t, phi2, rising=True)
    falls = ST.edge_starts(t, next_phi1e, rising=False)
    if len(rises) != count or len(falls) != count:
        raise PostError(f"{path}: {len(rises)} PHI2 rises and {len(falls)} falls of the next stage's PHI1E, "
                        f"the run has {count} periods")
    early, held, drift = [], [], []
    for k, (read, rise, fall) in enumerate(zip(SD.read_instants(clock, count), rises, falls)):
        if abs(fall - read) > ST.EDGE_TOL_S:
            raise PostError(f"{path}: period {k}: held read {read * 1e9:.4f} ns, the next stage's PHI1E falls at "
                            f"{fall * 1e9:.4f} ns")
        start = k * clock.period + clock.phi2_rise
        if abs(rise - start) > ST.EDGE_TOL_S:
            raise PostError(f"{path}: period {k}: PHI2 rises at {rise * 1e9:.4f} ns, the clock has "
                            f"{start * 1e9:.4f} ns")
        if read > t[-1]:
            raise PostError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, short of {read * 1e9:.3f} ns")
        early.append(float(np.interp(rise + window, t, vout)))
        held.append(float(np.interp(read, t, vout)))
        drift.append(abs(held[-1] - float(np.interp(read - HELD_SETTLED_S, t, vout))))
    return Reads(early, held, drift)


# figures

def even_parts(cases: list[SD.Case], held: dict[str, float]) -> dict[int, float]:
    """D_s = E_s(vref / 2) - E_s(vref) for s = 0 and 1, E_s(x) = (r_s(x) + r_s(-x)) / 2, r the held residue error."""
    error = {(c.conversion, c.s): held[c.name] - c.residue for c in cases if c.name in held}
    found = {}
    for s in (0, 1):
        try:
            half = (error[("p050", s)] + error[("n050", s)]) / 2
            full = (error[("p100", s)] + error[("n100", s)]) / 2
        except KeyError as missing:
            raise PostError(f"the straddle conversion {missing.args[0][0]} at s = {s} was not read") from None
        found[s] = half - full
    return found


def straddles(d0: float, d1: float, resolution: float = RESOLUTION_V) -> int:
    """1 when D_0 and D_1 have opposite signs, each at least the resolution; an undecided sample counts 0."""
    if not all(math.isfinite(x) for x in (d0, d1)):
        raise PostError(f"D_s is not finite: {d0!r}, {d1!r}")
    if abs(d0) < resolution or abs(d1) < resolution:
        return 0
    return int((d0 > 0) != (d1 > 0))


def settle_rows(spec, cases: list[SD.Case], early: dict[str, float], held: dict[str, float],
                nominal: dict[str, float]) -> list[dict]:
    rows = []
    for c in cases:
        for name, source in (("read", early), ("held twin", held), ("nominal twin", nominal)):
            if c.name not in source:
                raise PostError(f"{c.name} has no {name}")
        rows.append({"conversion": c.name, "vin_v": c.vin, "d": c.d, "s": c.s, "v_ideal_v": c.residue,
                     "v_read_v": early[c.name], "v_held_v": held[c.name], "v_nominal_v": nominal[c.name],
                     "error_pct": ST.percent(abs(early[c.name] - c.residue), spec),
                     "dyn_pct": ST.percent(abs(early[c.name] - held[c.name]) + abs(nominal[c.name] - c.residue),
                                           spec)})
    return rows


def figures(spec, settle: list[SD.Case], straddle: list[SD.Case], early: dict[str, float], held: dict[str, float],
            nominal: dict[str, float]) -> tuple[dict[str, float], list[dict]]:
    """settle_error_pct and settle_dyn_pct over the settle conversions, and the straddle figures where the straddle
    conversions were run."""
    rows = settle_rows(spec, settle, early, held, nominal)
    if not rows:
        raise PostError("no settle conversion was read")
    out = {"settle_error_pct": ST.worst(rows, "error_pct")["error_pct"],
           "settle_dyn_pct": ST.worst(rows, "dyn_pct")["dyn_pct"]}
    if straddle:
        d = even_parts(straddle, held)
        out.update(straddle=float(straddles(d[0], d[1])), d0_uv=1e6 * d[0], d1_uv=1e6 * d[1],
                   resolution_uv=1e6 * RESOLUTION_V)
    return out, rows


def check_drift(names: list[str], drift: list[float], limit: float, what: str) -> float:
    worst = max(range(len(drift)), key=lambda k: drift[k])
    if drift[worst] > limit:
        raise PostError(f"{what} {names[worst]} still moves {drift[worst] * 1e6:.3f} uV over its last "
                        f"{HELD_SETTLED_S * 1e9:g} ns (at most {limit * 1e6:g} uV)")
    return drift[worst]


def write_table(rows: list[dict], straddle: list[SD.Case], held: dict[str, float], path: Path) -> None:
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{v:.9g}" if isinstance(v, float) else v for k, v in row.items()})
        for c in straddle:
            writer.writerow({"conversion": c.name, "vin_v": f"{c.vin:.9g}", "d": c.d, "s": c.s,
                             "v_ideal_v": f"{c.residue:.9g}", "v_held_v": f"{held[c.name]:.9g}"})


# the bench

def compute(form: str = "short") -> dict[str, float]:
    st = ST.stage_inputs()
    folder, header_path, spec, corner = st.folder, st.header, st.spec, st.corner
    header = read_text(header_path, "the header ")
    numerics = NUMERICS[os.environ.get("GURPA_NUMERICS") or "mc"]
    factor = float(os.environ.get("GURPA_HOLD_FACTOR") or 1)
    if not factor >= 1:
        raise PostError(f"GURPA_HOLD_FACTOR {factor:g} would hold PHI2 shorter than the bench's holds")

    clock = clock_of(spec)
    held_clock = SD.held_clock(clock, TWIN_HOLD_S * factor)
    straddle_clock = SD.held_clock(clock, STRADDLE_HOLD_S * factor)
    settle = settle_cases(spec.vref, form)
    straddle = straddle_cases(spec.vref)
    if form == "short":
        print("mc: the short form leaves the straddle conversions out", file=sys.stderr)
    nominal_text, swapped = nominal_header(header)
    merged, before, after = merge_parallel(st.netlist)
    (folder / "mc_cells.spice").write_text(merged)
    print(f"mc: {before} MOS instances, {after} once parallel ones are merged", file=sys.stderr)
    if swapped:
        (folder / "nominal_header.spice").write_text(nominal_text)
    else:
        print("mc: the header has no mismatch section, so the nominal twins are the held ones", file=sys.stderr)

    runs = [("held", header_path, held_clock, settle, SD.SETTLE_NUMERICS)]
    if swapped:
        runs.append(("nominal", folder / "nominal_header.spice", held_clock, settle, SD.SETTLE_NUMERICS))
    if form == "full":
        runs.insert(0, ("settle", header_path, clock, settle, SD.SETTLE_NUMERICS))
        runs.append(("straddle", header_path, straddle_clock, straddle, numerics))
    cpu = 0.0
    reads: dict[str, Reads] = {}
    for name, head, run_clock, periods, run_numerics in runs:
        deck = folder / f"mc_{name}.sp"
        wave = f"mc_{name}.txt"
        deck.write_text(SD.deck(f"mc: {corner.name} seed {os.environ.get('SIGNOFF_SEED') or 'none'}, {name}",
                                str(head), str(folder / "mc_cells.spice"), st.ports, st.levels, st.net, run_clock,
                                periods, wave, run_numerics))
        seconds = ST.run_ngspice(deck)
        cpu += seconds
        print(f"mc: {name}: {len(periods)} periods, ngspice cpu {seconds:.1f} s", file=sys.stderr)
        if run_clock is clock:
            values, _ = ST.read_run(folder / wave, ST.Run(name, clock, spec.settle_window, periods))
            reads[name] = Reads(values, [], [])
        else:
            reads[name] = read_held(folder / wave, run_clock, spec.settle_window, len(periods))

    settle_names = [c.name for c in settle]
    drift = check_drift(settle_names, reads["held"].drift, TWIN_DRIFT_V, "a held twin")
    early = dict(zip(settle_names, reads["settle" if form == "full" else "held"].early))
    held = dict(zip(settle_names, reads["held"].held))
    nominal = dict(zip(settle_names, reads["nominal"].held)) if swapped else held
    if form == "full":
        drift = max(drift, check_drift([c.name for c in straddle], reads["straddle"].drift, STRADDLE_DRIFT_V,
                                       "a straddle conversion"))
        held.update(zip([c.name for c in straddle], reads["straddle"].held))
    else:
        straddle = []
    out, rows = figures(spec, settle, straddle, early, held, nominal)
    write_table(rows, straddle, held, folder / TABLE_FILE)
    out.update(held_drift_uv=1e6 * drift, cpu_s=cpu)
    return out


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    form = os.environ.get("GURPA_FORM") or "short"
    numerics = os.environ.get("GURPA_NUMERICS") or "mc"

    def run() -> dict[str, float]:
        if args:
            raise PostError("usage: python3 -m gurpa.measure.mc")
        if form not in FORMS:
            raise PostError(f"GURPA_FORM is {form!r}: {' or '.join(FORMS)}")
        if numerics not in NUMERICS:
            raise PostError(f"GURPA_NUMERICS is {numerics!r}: {' or '.join(NUMERICS)}")
        return compute(form)

    return finish("mc", run, ".6g")


if __name__ == "__main__":
    sys.exit(main())
