"""Command bench settle of cfcs_stage1: the residue where the next stage samples, held twins and input offsets."""

from __future__ import annotations

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gurpa.measure import settle_deck as SD
from gurpa.measure._post_io import PostError, env, finish, numeric_rows, read_text, run_dir
from gurpa.measure.ac_post import DEFAULT_PREDICT, predicted
from gurpa.measure.stage_netlist import add_gate_offset, cards, merge_parallel, subckts
from gurpa.measure.settle_probe import Clock, clock_of

DESIGN = "designs/stage1.toml"
SPEC = "specs/stage1.toml"
TABLES = "build/tables"
TABLE_FILE = "settle_cases.csv"
SUMMING_NET = "TOPP"
OFFSET_SIGMAS = 3.0
# neither predecessor is the worse at every corner of the extracted stage, so the offset runs take both
OFFSET_PREDECESSORS = ("zero", "opposite")
# the short form that CI runs: every (d, s) once with both residue signs and the comparator-error conversion, and for
# the offset the largest full-scale step and the comparator error
SHORT_SETTLE = ("p098_s0_opposite", "n098_s1_opposite", "p002_s1_opposite", "n002_s0_opposite", "p005_s0_opposite")
SHORT_OFFSET = ("p098_s0_zero", "p005_s0_opposite")
PARTS = ("settle", "offset")
FORMS = ("short", "full")
EDGE_TOL_S = 1e-12
RESOLVED_V = 2e-6
HELD_SETTLED_S = 10e-9
HELD_DRIFT_V = 2e-6
CORNER_TOL = 1e-9

# a singular matrix that gmin or source stepping then gets past is only a warning; one that stops the analysis
# comes with an error line
_ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|no such vector|"
                    r"not available|can't find|could not find|unknown subckt|unable to find", re.I)
_STOPPED = re.compile(r"stepping failed", re.I)


@dataclass(frozen=True)
class Run:
    name: str
    clock: Clock
    window: float
    periods: list
    offset_v: float = 0.0
    held: bool = False


# ngspice

def run_ngspice(deck: Path) -> float:
    """ngspice -b on deck in its folder; its log beside it; CPU seconds of the process."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PostError("ngspice is not on PATH")
    folder = deck.parent
    if not (folder / ".spiceinit").is_file():
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise PostError("PDK_ROOT is not set")
        shutil.copy(Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = read_text(log_path, "the ngspice log ")
    if code != 0:
        raise PostError(f"ngspice exited {code} on {deck.name}; see {log_path}")
    for line in text.splitlines():
        if _ERROR.search(line):
            raise PostError(f"{log_path}: ngspice reported: {line.strip()}")
    if _STOPPED.search(text) and not re.search(r"stepping completed", text, re.I):
        raise PostError(f"{log_path}: the operating point was not found")
    return usage.ru_utime + usage.ru_stime


# waveforms and clock checks

def read_wave(path: Path) -> tuple[np.ndarray, ...]:
    lines = read_text(path, "the waveform ").splitlines()
    if not lines or lines[0].split() != list(SD.WAVE_VECTORS):
        raise PostError(f"{path}:1: header {lines[0].strip() if lines else ''!r}, expected "
                        f"{' '.join(SD.WAVE_VECTORS)!r}")
    columns = numeric_rows(path, lines[1:], len(SD.WAVE_VECTORS), "", 2).T
    if not np.all(np.diff(columns[0]) > 0):
        raise PostError(f"{path}: the time axis does not rise")
    return tuple(columns)


def edge_starts(t: np.ndarray, v: np.ndarray, rising: bool) -> list[float]:
    """The instant each edge leaves its level: the last sample at the level before the mid crossing."""
    high = float(np.max(v))
    if not high > 0:
        raise PostError("a clock never leaves 0 V")
    tol = 1e-6 * high
    mid = v >= high / 2
    crossings = np.nonzero(mid[1:] & ~mid[:-1])[0] if rising else np.nonzero(~mid[1:] & mid[:-1])[0]
    starts = []
    for i in crossings:
        at_level = (v[:i + 1] <= tol) if rising else (v[:i + 1] >= high - tol)
        before = np.nonzero(at_level)[0]
        if not len(before):
            raise PostError(f"the edge near {t[i] * 1e9:.3f} ns has no sample at its starting level")
        starts.append(float(t[before[-1]]))
    return starts


def read_run(path: Path, run: Run) -> tuple[list[float], float]:
    """v_out at each period's read instant after checking it against the deck's clock waveforms; the largest
    drift of a held output over its last HELD_SETTLED_S."""
    t, phi2, next_phi1e, vout = read_wave(path)
    count = len(run.periods)
    rises = edge_starts(t, phi2, rising=True)
    falls = edge_starts(t, next_phi1e, rising=False)
    if len(rises) != count or len(falls) != count:
        raise PostError(f"{path}: {len(rises)} PHI2 rises and {len(falls)} falls of the next stage's PHI1E, "
                        f"the run has {count} periods")
    values, drift = [], 0.0
    for k, (read, rise, fall) in enumerate(zip(SD.read_instants(run.clock, count), rises, falls)):
        if abs(fall - read) > EDGE_TOL_S:
            raise PostError(f"{path}: period {k}: read instant {read * 1e9:.4f} ns, the next stage's PHI1E falls "
                            f"at {fall * 1e9:.4f} ns")
        if abs(rise + run.window - read) > EDGE_TOL_S:
            raise PostError(f"{path}: period {k}: read instant {read * 1e9:.4f} ns is not PHI2's rise at "
                            f"{rise * 1e9:.4f} ns + {run.window * 1e9:g} ns")
        if read > t[-1]:
            raise PostError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, short of {read * 1e9:.3f} ns")
        values.append(float(np.interp(read, t, vout)))
        if run.held:
            drift = max(drift, abs(values[-1] - float(np.interp(read - HELD_SETTLED_S, t, vout))))
    return values, drift


# figures

def percent(volts: float, spec) -> float:
    return 100 * volts / (spec.gain_before * spec.full_scale)


def twin_key(case) -> tuple[str, int]:
    return case.conversion, case.s


def held_values(run: Run, values: list[float]) -> dict[tuple[str, int], float]:
    return {twin_key(case): v for case, v in zip(run.periods, values)}


def table(spec, runs: list[tuple[Run, Run | None]], reads: dict[str, list[float]], held_nominal: dict | None
          ) -> list[dict]:
    """One row per conversion of every run; a run's held twin gives its v_held, and the nominal held twins give
    the nominal static error that the offset figure adds."""
    rows = []
    for run, twin in runs:
        held = held_values(twin, reads[twin.name]) if twin else {}
        for k, (case, v_read) in enumerate(zip(run.periods, reads[run.name])):
            key = twin_key(case)
            row = {"run": run.name, "period": k, "conversion": case.name, "vin_v": case.vin, "d": case.d,
                   "s": case.s, "predecessor": case.predecessor, "offset_mv": 1e3 * run.offset_v, "v_read_v": v_read,
                   "v_held_v": math.nan, "v_ideal_v": case.residue, "error_pct": percent(abs(v_read - case.residue),
                                                                                         spec),
                   "dyn_pct": math.nan}
            if twin:
                if key not in held or held_nominal is None or key not in held_nominal:
                    raise PostError(f"{case.name} has no held twin")
                row["v_held_v"] = held[key]
                row["dyn_pct"] = percent(abs(v_read - held[key]) + abs(held_nominal[key] - case.residue), spec)
            rows.append(row)
    return rows


def worst(rows: list[dict], key: str) -> dict:
    if not rows:
        raise PostError("no conversion was read")
    return max(rows, key=lambda row: row[key])


def write_table(rows: list[dict], path: Path) -> None:
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{v:.9g}" if isinstance(v, float) else v for k, v in row.items()})


def figures(spec, runs: list[tuple[Run, Run | None]], reads: dict[str, list[float]], predicted_pct: float,
            nominal_held: Run | None = None) -> tuple[dict[str, float], list[dict]]:
    """The settle part: error_pct and pred_log2_ratio of the run named nominal. The offset part (nominal_held
    given): offset_dyn_pct over the runs with an offset, and the nominal held error; where the nominal run is
    there too (the full form), the offset runs' predecessor must be the worse one."""
    held_nominal = held_values(nominal_held, reads[nominal_held.name]) if nominal_held else None
    rows = table(spec, runs, reads, held_nominal)
    own = [r for r in rows if r["run"] == "nominal"]
    out = {}
    if own:
        error = worst(own, "error_pct")
        if not error["error_pct"] > 0:
            raise PostError("error_pct is 0: the prediction cannot be compared")
        out.update(error_pct=error["error_pct"], pred_log2_ratio=abs(math.log2(predicted_pct / error["error_pct"])))
    if nominal_held is not None:
        shifted = [r for r in rows if r["run"] != "nominal"]
        out["offset_dyn_pct"] = worst(shifted, "dyn_pct")["dyn_pct"]
        out["held_error_pct"] = max(percent(abs(v - c.residue), spec)
                                    for c, v in zip(nominal_held.periods, reads[nominal_held.name]))
        if own:
            covered = {r["predecessor"] for r in shifted}
            worse = worst(own, "error_pct")
            margin = worse["error_pct"] - worst([r for r in own if r["predecessor"] in covered],
                                                "error_pct")["error_pct"]
            if margin > percent(RESOLVED_V, spec):
                raise PostError(f"the offset runs start from the {' and '.join(sorted(covered))} predecessor only, "
                                f"while the nominal run is worst from the {worse['predecessor']} one")
    if not out:
        raise PostError("no run was read")
    return out, rows


# inputs

def stage_ports(netlist: str) -> tuple[str, ...]:
    cells = subckts(cards(netlist))
    if SD.CELL not in cells:
        raise PostError(f"the netlist has no .subckt {SD.CELL}")
    ports = cells[SD.CELL].ports
    if sorted(p.upper() for p in ports) != sorted(SD.PORTS):
        raise PostError(f".subckt {SD.CELL} has ports {' '.join(ports)}; the bench needs {' '.join(SD.PORTS)}, "
                        f"each once")
    return ports


def corner_of(spec):
    corner = spec.corner(env("SIGNOFF_CORNER"))
    told = {"SIGNOFF_PROCESS": (corner.process, str), "SIGNOFF_VDD": (corner.vdd, float),
            "SIGNOFF_TEMP": (corner.temp, float)}
    for name, (mine, kind) in told.items():
        theirs = env(name)
        same = theirs == mine if kind is str else abs(float(theirs) - mine) <= CORNER_TOL
        if not same:
            raise PostError(f"{name} = {theirs}, while {spec.source} has {mine} at corner {corner.name}")
    return corner


def predictions(path: Path, corner: str) -> dict[str, float]:
    header = [h.strip() for h in next((ln for ln in read_text(path, "the predictions ").splitlines()
                                       if ln.strip() and not ln.lstrip().startswith("#")), "").split(",")]
    if "sigma_vos_mv" not in header:
        raise PostError(f"{path} has no column sigma_vos_mv, the input pair's offset sigma from gurpa predict: "
                        f"the offset runs cannot be sized")
    values = predicted(path, corner, ("settle_error_pct", "sigma_vos_mv"))
    if not values["sigma_vos_mv"] > 0 or not values["settle_error_pct"] > 0:
        raise PostError(f"{path}: corner {corner}: settle_error_pct and sigma_vos_mv must be positive")
    return values


# the bench

@dataclass(frozen=True)
class Stage:
    folder: Path
    header: Path
    netlist: str
    ports: tuple[str, ...]
    spec: object
    design: object
    corner: object
    net: object
    levels: SD.Levels


def stage_inputs() -> Stage:
    """What every command bench of the stage reads: signoff's run folder, header and netlist, the specification and
    design, the corner, the next stage's network at the corner and the levels."""
    from gurpa.design import load_design
    from gurpa.sizing.network import drawn_network
    from gurpa.sizing.predict import array_of
    from gurpa.spec import load_spec

    folder = run_dir()
    header, netlist_path = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    netlist = read_text(netlist_path, "the netlist ")
    read_text(header, "the header ")
    ports = stage_ports(netlist)
    spec = load_spec(os.environ.get("GURPA_SPEC") or SPEC)
    design = load_design(os.environ.get("GURPA_DESIGN") or DESIGN)
    corner = corner_of(spec)
    net = drawn_network(design, spec, os.environ.get("GURPA_TABLES") or TABLES, corner, array_of(design))
    levels = SD.Levels(vdd=corner.vdd, vcmi=spec.vcmi, vcmo=spec.vcmo, vcm_in=spec.vcm_in, vref=spec.vref,
                       ibias=design.bias.ibias)
    return Stage(folder, header, netlist, ports, spec, design, corner, net, levels)


def compute(part: str = "settle", form: str = "short") -> dict[str, float]:
    st = stage_inputs()
    folder, header, netlist, ports, spec, corner, net, levels = (st.folder, st.header, st.netlist, st.ports, st.spec,
                                                                 st.corner, st.net, st.levels)
    pred = predictions(Path(os.environ.get("GURPA_PREDICT") or DEFAULT_PREDICT), corner.name)

    clock = clock_of(spec)
    held = SD.held_clock(clock)
    offset = OFFSET_SIGMAS * pred["sigma_vos_mv"] * 1e-3
    runs, nominal_held = plan(spec, clock, held, part, form, offset)
    every = [one for both in runs for one in both if one] + ([nominal_held] if nominal_held else [])

    netlists = {}
    for run in every:
        if run.offset_v in netlists:
            continue
        text = netlist
        if run.offset_v:
            text, moved = add_gate_offset(netlist, SD.CELL, SUMMING_NET, run.offset_v)
            print(f"settle: {run.name}: {run.offset_v * 1e3:+.4f} mV in series with {', '.join(moved)}",
                  file=sys.stderr)
        text, before, after = merge_parallel(text)
        netlists[run.offset_v] = folder / f"{run.name}_cells.spice"
        netlists[run.offset_v].write_text(text)
        print(f"settle: {run.name}: {before} MOS instances, {after} once parallel ones are merged", file=sys.stderr)

    cpu = 0.0
    reads: dict[str, list[float]] = {}
    drift = 0.0
    for run in every:
        deck = folder / f"settle_{run.name}.sp"
        wave = f"settle_{run.name}.txt"
        deck.write_text(SD.deck(f"settle: {corner.name}, {run.name.replace('_', ' ')}", str(header),
                                str(netlists[run.offset_v]), ports, levels, net, run.clock, run.periods, wave))
        seconds = run_ngspice(deck)
        cpu += seconds
        print(f"settle: {run.name}: {len(run.periods)} periods, ngspice cpu {seconds:.1f} s", file=sys.stderr)
        reads[run.name], moved_by = read_run(folder / wave, run)
        drift = max(drift, moved_by)
    if drift > HELD_DRIFT_V:
        raise PostError(f"a held output still moves {drift * 1e6:.2f} uV over its last {HELD_SETTLED_S * 1e9:g} ns")

    out, rows = figures(spec, runs, reads, pred["settle_error_pct"], nominal_held)
    write_table(rows, folder / TABLE_FILE)
    if "error_pct" in out:
        own = worst([r for r in rows if r["run"] == "nominal"], "error_pct")
        print(f"settle: {form} form, worst conversion {own['conversion']}, {own['error_pct']:.6f} %", file=sys.stderr)
    if "offset_dyn_pct" in out:
        shifted = worst([r for r in rows if r["run"] != "nominal"], "dyn_pct")
        print(f"settle: {form} form, with an offset {shifted['conversion']} at {shifted['offset_mv']:+.3f} mV, "
              f"{shifted['dyn_pct']:.6f} %", file=sys.stderr)
        if form == "short":
            print("settle: the short form takes p098_s0 from 0 V and p005_s0 from the opposite residue only",
                  file=sys.stderr)
        out["held_drift_uv"] = 1e6 * drift
    out["cpu_s"] = cpu
    return out


def plan(spec, clock: Clock, held: Clock, part: str, form: str, offset: float
         ) -> tuple[list[tuple[Run, Run | None]], Run | None]:
    """The runs of a part and form, each with its held twin, and the nominal held twins (offset part only)."""
    def pick(cases, names):
        chosen = [c for c in cases if form == "full" or c.name in names]
        if not chosen:
            raise PostError(f"the {form} form of the {part} part has no conversion")
        return chosen

    nominal = Run("nominal", clock, spec.settle_window, pick(SD.schedule(spec.vref, SD.PREDECESSORS), SHORT_SETTLE))
    if part == "settle":
        return [(nominal, None)], None
    shifted = pick(SD.schedule(spec.vref, OFFSET_PREDECESSORS), SHORT_OFFSET)
    keys = {twin_key(c) for c in shifted}
    twins = [c for c in SD.schedule(spec.vref, SD.HELD_PREDECESSORS) if twin_key(c) in keys]
    runs = [(nominal, None)] if form == "full" else []
    for name, v in (("offset_plus", offset), ("offset_minus", -offset)):
        runs.append((Run(name, clock, spec.settle_window, shifted, v),
                     Run(name + "_held", held, SD.HOLD_S, twins, v, held=True)))
    return runs, Run("nominal_held", held, SD.HOLD_S, twins, 0.0, held=True)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    part = args[0] if args else "settle"
    form = os.environ.get("GURPA_FORM") or "short"

    def run() -> dict[str, float]:
        if len(args) > 1 or part not in PARTS:
            raise PostError(f"usage: python3 -m gurpa.measure.settle [{'|'.join(PARTS)}]")
        if form not in FORMS:
            raise PostError(f"GURPA_FORM is {form!r}: {' or '.join(FORMS)}")
        return compute(part, form)

    return finish("settle", run, ".6g")


if __name__ == "__main__":
    sys.exit(main())
