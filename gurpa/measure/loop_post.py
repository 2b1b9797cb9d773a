"""Post script of the loop bench (benches/loop.sp): the differential and the common-mode loop gain of cfcs_opamp
in its amplifying-phase feedback network, by double injection at both outputs, and their phase margins.

    python3 -m gurpa.measure.loop_post          (under signoff, after each run: reads SIGNOFF_DIR)

Figures, printed as `name = number` (signoff names them loop.NAME):
    pm_deg      differential loop: 180 deg + phase of T_dm where |T_dm| = 1
    fc_mhz      differential loop: that crossing's frequency, MHz
    cm_pm_deg   common-mode loop, the same for T_cm
    cm_fc_mhz

Probes. The loop is broken at each opamp output, between the opamp's output pin node (op_p, op_n) and the load
side (ld_p, ld_n), which carries the feedback network, the next stage's load and all else that the output drives.
The voltage sources carry the operating point at 0 V; the current sources inject into the load side:

    vprb_p op_p ld_p dc 0 ac 0
    vprb_n op_n ld_n dc 0 ac 0
    iprb_p 0 ld_p dc 0 ac 0
    iprb_n 0 ld_n dc 0 ac 0

One probe in a fully differential loop measures neither loop (design review R6, doc/design_review.rst): the loop seen
from one output holds both modes. Driven in antiphase (+1, -1) the two probes give the differential loop, driven in
phase (+1, +1) the common-mode loop. Every loop must pass through the probes: a common-mode feedback circuit that
senses the output inside the cell, ahead of op_p and op_n, closes without them, and T_cm then holds only the
common-mode path through the feedback network (it does not reach 0 dB and the script fails).

Runs. The control block below (also in tests/cases/loop_twopole_fd.sp, and pasted into benches/loop.sp; a test
compares the three) runs four AC analyses and writes the raw probe quantities of each into the run folder:
loop_dm_v.txt, loop_dm_i.txt, loop_cm_v.txt, loop_cm_i.txt, each with the six complex vectors v(op_p) v(op_n)
v(ld_p) v(ld_n) i(vprb_p) i(vprb_n) in wrdata's layout (gurpa.measure._post_io). The sweep runs from 1 kHz to
100 GHz. Below 1 kHz the bench's operating-point resistors (1 Gohm, 1 Tohm) take part in the loop: with the array
they add a zero at 0 Hz and a pole near 80 Hz (benches/loop.sp, header), whose phase at 1 kHz is under 5 deg. The
loop's first pole lies near 6.4 kHz at tt (118.9 MHz crossover over a loop gain of 85.4 dB in
build/predict/stage1.csv) and turns the phase by 8.9 deg at 1 kHz: T starts under 14 deg from positive real,
inside the 45 deg that the margin rule below allows. 100 GHz lies above the devices' transit frequencies, so |T|
ends below 0 dB. At 20 points per decade (161 points a run) the two-pole case deck reads 70.9865 deg at
37.2369 MHz and 44.0999 deg at 275.7158 MHz against the closed form's 71.0006 deg at 37.2486 MHz and 44.0896 deg
at 275.8086 MHz (ngspice-45); the same deck at 400 points per decade reads the closed form to 0.0001 deg and
0.001 %.

    .control
    set num_threads=1
    unset wr_singlescale
    unset wr_vecnames
    * differential mode, voltage injection: +1 V in vprb_p, -1 V in vprb_n
    alter @vprb_p[acmag]=1
    alter @vprb_n[acmag]=-1
    alter @iprb_p[acmag]=0
    alter @iprb_n[acmag]=0
    ac dec 20 1e3 1e11
    wrdata loop_dm_v.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
    * differential mode, current injection: +1 A into ld_p, -1 A into ld_n
    alter @vprb_p[acmag]=0
    alter @vprb_n[acmag]=0
    alter @iprb_p[acmag]=1
    alter @iprb_n[acmag]=-1
    ac dec 20 1e3 1e11
    wrdata loop_dm_i.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
    * common mode, voltage injection: +1 V in both
    alter @vprb_p[acmag]=1
    alter @vprb_n[acmag]=1
    alter @iprb_p[acmag]=0
    alter @iprb_n[acmag]=0
    ac dec 20 1e3 1e11
    wrdata loop_cm_v.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
    * common mode, current injection: +1 A into both
    alter @vprb_p[acmag]=0
    alter @vprb_n[acmag]=0
    alter @iprb_p[acmag]=1
    alter @iprb_n[acmag]=1
    ac dec 20 1e3 1e11
    wrdata loop_cm_i.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
    .endc

Loop gain. For one mode, per unit of injection, v = (v(ld_p) +- v(ld_n))/2 and i = (i(vprb_p) +- i(vprb_n))/2
(minus for the differential mode, plus for the common mode); i(vprb) is the current from op through the probe to
ld. The voltage run gives v1, i1, the current run v2, i2, and

    X = 2 (i1 v2 - v1 i2) - v1 - i2,        T = X / (1 - X) = -1 / (1 - 1/X)

the form in which SPICE loop probes apply the loop-based two-port algorithm of Tian, Visvanathan, Hantgan and
Kundert ("Striving for small-signal stability", IEEE Circuits and Devices Magazine, January 2001), written here
for the current injected on the probe's ld side. With the rest of the circuit written as a two-port at the cut,
port 1 at op and port 2 at ld, with admittances y11 y12 y21 y22, KCL at op and ld in the two runs (solved
symbolically) gives X = (y12 + y21)/(y11 + y12 + y21 + y22), so T = (y12 + y21)/(y11 + y22): the normal and the
reverse loop transmission over the two sides' driving-point admittances; T does not depend on the probe's
orientation. 1 + T = (y11 + y12 + y21 + y22)/(y11 + y22) is zero at the closed
loop's natural frequencies. With no reverse transmission (y21 = 0), T = y12/(y11 + y22): the loop transmission
into the opamp's output admittance in parallel with the load. The voltage run alone, -v(op)/v(ld), would give
(y12 + y22)/y11, which counts the load as gain. T is positive real at low frequency in a negative-feedback loop.

Margin. The phase of T is unwrapped from the lowest frequency. At each 0 dB crossing (a pair of points with
20 log|T| >= 0 at one and < 0 at the other) the frequency is interpolated linearly in log f, and the phase at the
same fraction of the step; the margin is 180 deg + that phase. With several crossings the least margin is taken,
with its frequency. The script prints no figure and exits 1 when a file is missing, short or garbled, when a
voltage run's probe voltage is not the injected +-1 V or a current run's is not 0 V, when T is not finite, when
|T| is under 0 dB or its phase more than 45 deg from 0 at the lowest frequency, when |T| never crosses 0 dB, or
when it is still at or above 0 dB at the highest frequency (a crossing past the sweep would go unseen).
"""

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
