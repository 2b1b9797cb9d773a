"""Post script of the loop bench: differential and common-mode loop gain by double injection, and their margins."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from gurpa.measure._post_io import PostError, finish, read_wrdata, run_dir

VECTORS = ("v(op_p)", "v(op_n)", "v(ld_p)", "v(ld_n)", "i(vprb_p)", "i(vprb_n)")
OP_P, OP_N, LD_P, LD_N, I_P, I_N = range(len(VECTORS))
MODES = {"dm": -1, "cm": +1}                      # sign of the N probe's injection
LOW_PHASE_DEG = 45.0
PROBE_TOL = 1e-6


def control_block(text: str, indent: str = "") -> list[str]:
    """The lines from `.control` to `.endc` (both kept, trailing blanks dropped), each with `indent` removed;
    exactly one such block, or PostError."""
    lines = [ln.rstrip() for ln in text.splitlines()]
    starts = [k for k, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    ends = [k for k, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PostError(f"{len(starts)} .control and {len(ends)} .endc lines, not one block")
    block = lines[starts[0]:ends[0] + 1]
    if any(ln and not ln.startswith(indent) for ln in block):
        raise PostError(f"a line of the block is not indented by {len(indent)} spaces")
    return [ln[len(indent):] for ln in block]


def read_run(folder: Path, mode: str, kind: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and the six vectors of one run; the probe voltages must be those that the run injects."""
    path = folder / f"loop_{mode}_{kind}.txt"
    freq, vec = read_wrdata(path, len(VECTORS))
    inj = {"v": (1.0, float(MODES[mode])), "i": (0.0, 0.0)}[kind]
    for side, (op, ld) in enumerate(((OP_P, LD_P), (OP_N, LD_N))):
        drop = vec[op] - vec[ld]
        scale = np.maximum(1.0, np.maximum(abs(vec[op]), abs(vec[ld])))
        worst = np.max(abs(drop - inj[side]) / scale)
        if not worst <= PROBE_TOL:
            raise PostError(f"{path.name}: v(op) - v(ld) on side {'pn'[side]} is not {inj[side]:+g} V "
                            f"(off by {worst:.3g} of the node voltage): the run's injection is not the one "
                            f"that this file's name says")
    return freq, vec


def tian(v1: np.ndarray, i1: np.ndarray, v2: np.ndarray, i2: np.ndarray) -> np.ndarray:
    """T from the voltage run (v1, i1) and the current run (v2, i2), each per unit of injection."""
    x = 2.0 * (i1 * v2 - v1 * i2) - v1 - i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return x / (1.0 - x)


def mode_loop_gain(vrun: np.ndarray, irun: np.ndarray, sign: int) -> np.ndarray:
    """T of one mode: sign -1 for the differential mode, +1 for the common mode."""
    def half(vec, a, b):
        return (vec[a] + sign * vec[b]) / 2.0
    return tian(half(vrun, LD_P, LD_N), half(vrun, I_P, I_N), half(irun, LD_P, LD_N), half(irun, I_P, I_N))


def margin(freq: np.ndarray, t: np.ndarray, name: str = "T") -> tuple[float, float]:
    """(phase margin in deg, crossover in Hz) of the crossing with the least margin; PostError where none is
    defined."""
    if not np.all(np.isfinite(t)):
        raise PostError(f"{name} is not finite at {np.count_nonzero(~np.isfinite(t))} points")
    if np.any(t == 0):
        raise PostError(f"{name} is zero at some frequency")
    mag = 20.0 * np.log10(abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] < 0:
        raise PostError(f"|{name}| is {mag[0]:.2f} dB at {freq[0]:g} Hz, under 0 dB at the sweep's start")
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise PostError(f"the phase of {name} is {phase[0]:.1f} deg at {freq[0]:g} Hz: not a positive gain "
                        f"(within {LOW_PHASE_DEG:g} deg of 0), so the phase cannot be unwrapped from it")
    above = mag >= 0
    steps = np.nonzero(above[:-1] != above[1:])[0]
    if steps.size == 0:
        raise PostError(f"|{name}| never crosses 0 dB from {freq[0]:g} to {freq[-1]:g} Hz")
    if above[-1]:
        raise PostError(f"|{name}| is {mag[-1]:.2f} dB at {freq[-1]:g} Hz, the sweep's end: a crossing past it "
                        f"would go unseen")
    best: tuple[float, float] | None = None
    lf = np.log10(freq)
    for k in steps:
        frac = mag[k] / (mag[k] - mag[k + 1])
        fc = 10.0 ** (lf[k] + frac * (lf[k + 1] - lf[k]))
        pm = 180.0 + phase[k] + frac * (phase[k + 1] - phase[k])
        if best is None or pm < best[0]:
            best = (float(pm), float(fc))
    return best


def loop_gains(folder: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequencies and T of each mode ("dm", "cm") from the four files in folder."""
    runs = {(m, k): read_run(folder, m, k) for m in MODES for k in ("v", "i")}
    freq = runs[("dm", "v")][0]
    for key, (f, _) in runs.items():
        if not np.array_equal(f, freq):
            raise PostError(f"loop_{key[0]}_{key[1]}.txt has other frequencies than loop_dm_v.txt")
    return freq, {m: mode_loop_gain(runs[(m, "v")][1], runs[(m, "i")][1], s) for m, s in MODES.items()}


def figures(folder: Path) -> dict[str, float]:
    freq, t = loop_gains(folder)
    pm, fc = margin(freq, t["dm"], "T_dm")
    cm_pm, cm_fc = margin(freq, t["cm"], "T_cm")
    return {"pm_deg": pm, "fc_mhz": fc / 1e6, "cm_pm_deg": cm_pm, "cm_fc_mhz": cm_fc / 1e6}


def main() -> int:
    return finish("loop", lambda: figures(run_dir()), ".6f")


if __name__ == "__main__":
    sys.exit(main())
