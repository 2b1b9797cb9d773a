"""Settle probe figures: settling per run, the worst case per corner and the sampled noise, from the run folders."""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from gurpa.measure._post_io import PostError, numeric_rows, read_text

WAVE = "wave.txt"
LOG = "ngspice.log"
CPU = "cpu.txt"
DECK = "probe.sp"
MANIFEST = "runs.json"
WAVE_HEADER = ["time", "vout", "vsamp"]
EDGE_TOL_S = 1e-12

ENVELOPE_START_S = 16e-9
SLEW_V = 0.3
TAU_SPAN_S = 4e-9
TAU_MIN_SPAN_S = 1e-9
TAU_FLOOR_V = 2e-6
HELD_SETTLED_S = 50e-9
HELD_DRIFT_V = 1e-6

COLUMNS = ("corner", "r_top", "conversion", "predecessor", "err18_uv", "held_uv", "dyn_uv", "env_uv", "t_slew_ns",
           "tau_ns", "sampled_err18_uv")
NOISE_COLUMNS = ("corner", "r_top", "c_top_ff", "sampled_uv", "amplified_uv", "input_uv", "amplified_noisy_uv",
                 "input_noisy_uv")


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, vout and vsamp of a wrdata file with wr_singlescale and wr_vecnames set."""
    lines = read_text(path, "the waveform ").splitlines()
    if not lines or lines[0].split() != WAVE_HEADER:
        raise PostError(f"{path}:1: header {lines[0].strip() if lines else ''!r}, expected {' '.join(WAVE_HEADER)!r}")
    t, vout, vsamp = numeric_rows(path, lines[1:], len(WAVE_HEADER), f"({' '.join(WAVE_HEADER)})", 2).T
    if not np.all(np.diff(t) > 0):
        raise PostError(f"{path}: the time axis does not rise")
    return t, vout, vsamp


def read_printed(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Values of `name = number` lines; each name exactly once."""
    found: dict[str, list[str]] = {name: [] for name in names}
    for line in read_text(path, "the log ").splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in found:
            found[m.group(1)].append(m.group(2))
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise PostError(f"{path}: {name} printed {len(texts)} times, expected once")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise PostError(f"{path}: {name} = {texts[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise PostError(f"{path}: {name} = {texts[0]!r} is not finite")
    return values


def _pwl(deck: str, source: str, path: Path) -> list[tuple[float, float]]:
    m = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck, re.M | re.I)
    if not m:
        raise PostError(f"{path}: no pwl source {source}")
    numbers = [float(x) for x in m.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _edge(points: list[tuple[float, float]], rising: bool) -> float | None:
    for (t0, v0), (_, v1) in zip(points, points[1:]):
        if (v1 > v0) == rising and v1 != v0:
            return t0
    return None


def deck_clock(deck: str, path: Path) -> tuple[float, float]:
    """PHI2's rise and the instant the next stage samples (its PHI1E falls), from a tran deck's sources."""
    rise = _edge(_pwl(deck, "VK2", path), rising=True)
    sample = _edge(_pwl(deck, "VKN1E", path), rising=False)
    if rise is None or sample is None:
        raise PostError(f"{path}: PHI2 does not rise or the next stage's PHI1E does not fall")
    return rise, sample


def check_read(deck: str, path: Path, phi2_rise: float, read: float) -> None:
    rise, sample = deck_clock(deck, path)
    if abs(rise - phi2_rise) > EDGE_TOL_S:
        raise PostError(f"{path}: PHI2 rises at {rise * 1e9:.3f} ns, the manifest says {phi2_rise * 1e9:.3f} ns")
    if abs(sample - read) > EDGE_TOL_S:
        raise PostError(f"{path}: read instant {read * 1e9:.3f} ns is not the next stage's sampling edge at "
                        f"{sample * 1e9:.3f} ns")


def _at(t: np.ndarray, v: np.ndarray, when: float, path: Path) -> float:
    if not t[0] <= when <= t[-1]:
        raise PostError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, short of {when * 1e9:.3f} ns")
    return float(np.interp(when, t, v))


def held_value(t: np.ndarray, vout: np.ndarray, stop: float, path: Path) -> float:
    end = _at(t, vout, stop, path)
    drift = end - _at(t, vout, stop - HELD_SETTLED_S, path)
    if abs(drift) > HELD_DRIFT_V:
        raise PostError(f"{path}: the held output still moves {drift * 1e6:+.2f} uV over its last "
                        f"{HELD_SETTLED_S * 1e9:g} ns")
    return end


def slew_time(t: np.ndarray, dev: np.ndarray, start: float, end: float) -> float:
    """Last instant in [start, end] at which |dev| >= SLEW_V, interpolated between samples, less start."""
    keep = (t >= start) & (t <= end)
    tt, dd = t[keep], np.abs(dev[keep])
    above = np.nonzero(dd >= SLEW_V)[0]
    if above.size == 0:
        return 0.0
    k = above[-1]
    if k + 1 >= tt.size:
        return float(tt[k] - start)
    t0, t1, d0, d1 = tt[k], tt[k + 1], dd[k], dd[k + 1]
    return float(t0 + (t1 - t0) * (d0 - SLEW_V) / (d0 - d1) - start)


def tail_tau(t: np.ndarray, dev: np.ndarray, read: float) -> float | None:
    """Time constant of a straight line fitted to ln|dev| over [read - TAU_SPAN_S, read]. None when dev changes
    sign in that span, when it grows, or when less than TAU_MIN_SPAN_S of it lies above TAU_FLOOR_V."""
    keep = (t >= read - TAU_SPAN_S) & (t <= read)
    tt, dd = t[keep], dev[keep]
    if np.any(dd > 0) and np.any(dd < 0):
        return None
    tt, dd = tt[np.abs(dd) >= TAU_FLOOR_V], dd[np.abs(dd) >= TAU_FLOOR_V]
    if tt.size < 3 or tt[-1] - tt[0] < TAU_MIN_SPAN_S:
        return None
    slope = np.polyfit(tt, np.log(np.abs(dd)), 1)[0]
    return float(-1 / slope) if slope < 0 else None


def settle_figures(wave, v_held: float, r_ideal: float, clock: dict, path: Path) -> dict:
    t, vout, vsamp = wave
    rise, read, end = clock["phi2_rise"], clock["read"], clock["phi2_fall"]
    v18 = _at(t, vout, read, path)
    s18 = _at(t, vsamp, read, path)
    _at(t, vout, end, path)
    env_start = rise + ENVELOPE_START_S
    inside = (t > env_start) & (t < end)
    window = np.concatenate(([np.interp(env_start, t, vout)], vout[inside], [np.interp(end, t, vout)]))
    dev = vout - v_held
    tau = tail_tau(t, dev, read)
    return {"err18_uv": (v18 - r_ideal) * 1e6, "held_uv": (v_held - r_ideal) * 1e6, "dyn_uv": (v18 - v_held) * 1e6,
            "env_uv": float(np.max(np.abs(window - r_ideal))) * 1e6,
            "t_slew_ns": slew_time(t, dev, rise, read) * 1e9, "tau_ns": None if tau is None else tau * 1e9,
            "sampled_err18_uv": (s18 - r_ideal) * 1e6}


def worst(rows: list[dict]) -> dict:
    """The row with the largest |err18| of the output or of the sampled value; the first one on a tie."""
    return max(rows, key=lambda r: max(abs(r["err18_uv"]), abs(r["sampled_err18_uv"])))


def read_cpu(folder: Path) -> float:
    return read_printed(folder / CPU, ("cpu_s",))["cpu_s"]


def read_manifest(root: Path) -> dict:
    text = read_text(root / MANIFEST, "the manifest ")
    try:
        manifest = json.loads(text)
    except json.JSONDecodeError as exc:
        raise PostError(f"{root / MANIFEST}: {exc}") from None
    for key in ("clock", "held_stop", "limit_v", "tran", "noise"):
        if key not in manifest:
            raise PostError(f"{root / MANIFEST}: no {key!r}")
    return manifest


def settle_rows(root: Path, manifest: dict) -> list[dict]:
    clock = manifest["clock"]
    rows = []
    for entry in manifest["tran"]:
        main, held = root / entry["run"], root / entry["held"]
        for folder in (main, held):
            if not folder.is_dir():
                raise PostError(f"{folder}: the run is missing")
        check_read(read_text(main / DECK, "the deck "), main / DECK, clock["phi2_rise"], clock["read"])
        held_wave = read_wave(held / WAVE)
        v_held = held_value(held_wave[0], held_wave[1], manifest["held_stop"], held / WAVE)
        figures = settle_figures(read_wave(main / WAVE), v_held, entry["r_ideal"], clock, main / WAVE)
        rows.append({**{k: entry[k] for k in COLUMNS[:4]}, **figures,
                     "cpu_s": read_cpu(main), "held_cpu_s": read_cpu(held)})
    return rows


def noise_rows(root: Path, manifest: dict) -> list[dict]:
    rows = []
    for entry in manifest["noise"]:
        quiet = read_printed(root / entry["phi2_quiet"] / LOG, ("amplified_v",))["amplified_v"]
        noisy = read_printed(root / entry["phi2_noisy"] / LOG, ("amplified_v",))["amplified_v"]
        phi1 = read_printed(root / entry["phi1"] / LOG, ("sampled_top_v", "c_top_p", "c_top_n"))
        c_top = (phi1["c_top_p"] + phi1["c_top_n"]) / 2
        if not c_top > entry["cs"]:
            raise PostError(f"{root / entry['phi1']}: summing-node capacitance {c_top * 1e15:.1f} fF is not above "
                            f"Cs {entry['cs'] * 1e15:.1f} fF")
        sampled = phi1["sampled_top_v"] * c_top / entry["cs"] * 1e6
        amplified, amplified_noisy = quiet / entry["gain"] * 1e6, noisy / entry["gain"] * 1e6
        cpu = "/".join(f"{read_cpu(root / entry[k]):.2f}" for k in ("phi2_quiet", "phi2_noisy", "phi1"))
        rows.append({"corner": entry["corner"], "r_top": entry["r_top"], "c_top_ff": c_top * 1e15,
                     "sampled_uv": sampled, "amplified_uv": amplified, "input_uv": math.hypot(sampled, amplified),
                     "amplified_noisy_uv": amplified_noisy, "input_noisy_uv": math.hypot(sampled, amplified_noisy),
                     "cpu": cpu})
    return rows


def _cell(value) -> str:
    if value is None:
        return ""
    return value if isinstance(value, str) else f"{value:.3f}"


def write_csv(path: Path, rows: list[dict], columns: tuple[str, ...], comment: str) -> None:
    with open(path, "w", newline="") as f:
        f.write(f"# {comment}\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(columns)
        for r in rows:
            w.writerow([_cell(r[c]) for c in columns])


def _tau(value) -> str:
    return "   ring" if value is None else f"{value:7.3f}"


def report(rows: list[dict], noise: list[dict], limit_v: float) -> str:
    out = ["corner   r_top conversion predecessor   err18   sampled    held      dyn     env  t_slew    tau"
           "   cpu   cpu",
           "                                           uV        uV      uV       uV      uV      ns     ns"
           "     s  held"]
    for r in rows:
        out.append(f"{r['corner']:8s} {r['r_top']:5s} {r['conversion']:10s} {r['predecessor']:9s} "
                   f"{r['err18_uv']:+8.1f} {r['sampled_err18_uv']:+9.1f} {r['held_uv']:+7.1f} {r['dyn_uv']:+8.1f} "
                   f"{r['env_uv']:7.1f} {r['t_slew_ns']:7.3f} {_tau(r['tau_ns'])} "
                   f"{r['cpu_s']:5.2f} {r['held_cpu_s']:5.2f}")
    out += ["", f"worst per corner and r_top case, limit {limit_v * 1e6:.0f} uV "
                f"(largest |err18| of the output or the sampled value)"]
    for corner in dict.fromkeys(r["corner"] for r in rows):
        for case in dict.fromkeys(r["r_top"] for r in rows):
            group = [r for r in rows if r["corner"] == corner and r["r_top"] == case]
            if group:
                w = worst(group)
                out.append(f"{corner:8s} {case:5s} {w['conversion']:10s} {w['predecessor']:9s} "
                           f"err18 {w['err18_uv']:+8.1f} uV  sampled {w['sampled_err18_uv']:+8.1f} uV  "
                           f"dyn {w['dyn_uv']:+8.1f} uV  held {w['held_uv']:+7.1f} uV  "
                           f"t_slew {w['t_slew_ns']:.2f} ns  tau {_tau(w['tau_ns']).strip()} ns")
    out += ["", "noise referred to the input, uVrms; C_top in fF; the load switches noiseless, then noisy",
            "corner   r_top   C_top  sampled  amplified   input  amplified   input  cpu s (phi2, noisy, phi1)"]
    for n in noise:
        out.append(f"{n['corner']:8s} {n['r_top']:5s} {n['c_top_ff']:7.1f} {n['sampled_uv']:8.1f} "
                   f"{n['amplified_uv']:10.1f} {n['input_uv']:7.1f} {n['amplified_noisy_uv']:10.1f} "
                   f"{n['input_noisy_uv']:7.1f}  {n['cpu']}")
    return "\n".join(out)


def cpu_total(root: Path, manifest: dict) -> tuple[float, int]:
    folders = {e[k] for e in manifest["tran"] for k in ("run", "held")}
    folders |= {e[k] for e in manifest["noise"] for k in ("phi1", "phi2_quiet", "phi2_noisy")}
    return sum(read_cpu(root / f) for f in folders), len(folders)


def post(root: Path) -> str:
    manifest = read_manifest(root)
    rows = settle_rows(root, manifest)
    noise = noise_rows(root, manifest)
    source = f"settle probe of {manifest.get('design', '?')} and {manifest.get('spec', '?')}"
    write_csv(root / "results.csv", rows, COLUMNS, source)
    write_csv(root / "noise.csv", noise, NOISE_COLUMNS, source)
    total, runs = cpu_total(root, manifest)
    text = report(rows, noise, manifest["limit_v"]) + f"\n\nngspice cpu {total:.1f} s over {runs} runs\n"
    (root / "results.txt").write_text(text)
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gurpa.measure.settle_probe_post")
    ap.add_argument("--out", default="build/probes/settle_probe")
    args = ap.parse_args(argv)
    try:
        text = post(Path(args.out))
    except PostError as exc:
        print(f"settle probe: FAIL: {exc}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
