"""Figures of the noise bench from its run folder: capacitance, sampled and amplified noise, devices, the row."""

from __future__ import annotations

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from gurpa.measure import noise_deck as ND
from gurpa.measure._post_io import PostError, finish, numeric_rows, read_text
from gurpa.measure.settle_probe_post import read_printed

BOLTZMANN = 1.380649e-23
Z95 = 1.96
# the sampled part against the tracking network's .noise: x1.19 passes, a factor of 2 in power (x1.41) fails
TRACKING_AGREE_LOG2 = 0.25
DEVICE_SUM_TOL = 0.01
LIMITS = "signoff/cfcs_stage1.limits.toml"
ROW = "noise"
DEVICES_FILE = "noise_devices.csv"

_ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted|timestep too small|no such vector|not available|"
                    r"can't find|could not find|unknown subckt|unable to find", re.I)
_DEVICE = re.compile(r"^\s*onoise_total_(\S+?)((?:\s+[^=]*?)?)\s*=\s*(\S+)\s*$")
_OP = re.compile(r"^\s*@\w\.xdut\.(\w+)\.\w+\[(\w+)\]\s*=\s*(\S+)\s*$", re.I)


def read_log(path: Path) -> str:
    """An ngspice log that reports no error."""
    text = read_text(path, "the ngspice log ")
    for line in text.splitlines():
        if _ERROR.search(line):
            raise PostError(f"{path}: ngspice reported: {line.strip()}")
    return text


def device_noise(path: Path, total: float) -> dict[str, float]:
    """Noise power at the output per instance of the stage (V^2) from `print all` after .noise with sqrnoise set.
    Each device prints its own total and then its sources; only the sources are added. A source that is negative
    or not finite fails, and so do sources that do not add up to total."""
    entries: list[tuple[str, float]] = []
    for no, line in enumerate(read_text(path, "the device noise ").splitlines(), 1):
        m = _DEVICE.match(line)
        if not m:
            continue
        name = m.group(1) + m.group(2).rstrip()
        try:
            value = float(m.group(3))
        except ValueError:
            raise PostError(f"{path}:{no}: {m.group(3)!r} is not a number") from None
        entries.append((name, value))
    if not entries:
        raise PostError(f"{path}: no device noise")
    names = {name for name, _ in entries}
    prefixes = {name[:k] for name in names for k, ch in enumerate(name) if ch in "_ "}
    powers: dict[str, float] = {}
    for name, value in entries:
        if name in prefixes:
            continue
        if not math.isfinite(value) or value < 0:
            raise PostError(f"{path}: {name} gives {value!r} V^2: a device with negative or undefined noise voids "
                            f"the .noise figure")
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != "xdut":
            raise PostError(f"{path}: {name} is not a device of the stage")
        powers[parts[2]] = powers.get(parts[2], 0.0) + value
    added = sum(powers.values())
    if not abs(added - total) <= DEVICE_SUM_TOL * total:
        raise PostError(f"{path}: the devices add up to {added:.6g} V^2, onoise_total is {total:.6g} V^2")
    return powers


def operating_point(path: Path) -> dict[str, dict[str, float]]:
    values: dict[str, dict[str, float]] = {}
    for no, line in enumerate(read_text(path, "the operating point ").splitlines(), 1):
        if not line.strip():
            continue
        m = _OP.match(line)
        if not m:
            raise PostError(f"{path}:{no}: {line.strip()!r} is not an operating-point value")
        try:
            value = float(m.group(3))
        except ValueError:
            raise PostError(f"{path}:{no}: {m.group(3)!r} is not a number") from None
        values.setdefault(m.group(1).lower(), {})[m.group(2).lower()] = value
    if not values:
        raise PostError(f"{path}: no operating point")
    return values


def held_samples(path: Path, instants: list[float]) -> tuple[np.ndarray, np.ndarray]:
    lines = read_text(path, "the sampling waveform ").splitlines()
    if not lines or lines[0].split() != list(ND.SAMPLING_VECTORS):
        raise PostError(f"{path}:1: header {lines[0].strip() if lines else ''!r}, expected "
                        f"{' '.join(ND.SAMPLING_VECTORS)!r}")
    t, vp, vn = numeric_rows(path, lines[1:], len(ND.SAMPLING_VECTORS), "", 2).T
    # ngspice writes a point twice where a draw and a clock edge meet
    if np.any(np.diff(t) < 0):
        raise PostError(f"{path}: the time axis falls")
    last = np.append(np.diff(t) > 0, True)
    t, vp, vn = t[last], vp[last], vn[last]
    if not instants or instants[-1] > t[-1]:
        raise PostError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, before the last read")
    return np.interp(instants, t, vp), np.interp(instants, t, vn)


def halfwidth(rms: float, count: int) -> float:
    """95 % half-width of an rms read from count Gaussian samples: its relative scatter is 1 / sqrt(2 count)."""
    if count < 2:
        raise PostError(f"{count} samples give no spread")
    return Z95 * rms / math.sqrt(2 * count)


def sample_rms(samples: np.ndarray) -> float:
    return float(np.std(samples, ddof=1))


def combined(ktc: float, ktc_halfwidth: float, amplified: float) -> tuple[float, float]:
    """Sampled and amplified noise added in power, and the half-width that the sampled part carries into it."""
    total = math.hypot(ktc, amplified)
    if not total > 0:
        raise PostError("the noise is 0")
    return total, ktc_halfwidth * ktc / total


def noise_limit(path: Path) -> float:
    try:
        table = tomllib.loads(read_text(path, "the limits "))
    except tomllib.TOMLDecodeError as exc:
        raise PostError(f"{path}: {exc}") from None
    rows = [r for r in table.get("spec", []) if r.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise PostError(f"{path}: no single row {ROW!r} with a max")
    return float(rows[0]["max"])


def verdict(total: float, total_halfwidth: float, limit: float) -> str:
    if total > limit:
        return "fails"
    if total + total_halfwidth > limit:
        return "holds without the margin of its half-width"
    return "holds with its half-width"


def capacitance(path: Path) -> dict[str, tuple[float, float]]:
    """Summing-node capacitance per side with PHI1E on and off and the sampling capacitance Cs, in F."""
    v = read_printed(path, ND.CAPACITANCE_NAMES)
    out = {"c_top": (v["c_top_p"], v["c_top_n"]), "c_off": (v["c_off_p"], v["c_off_n"]),
           "cs": (v["gain_p"] * v["c_off_p"], v["gain_n"] * v["c_off_n"])}
    for side in (0, 1):
        gain = (v["gain_p"], v["gain_n"])[side]
        if not 0 < gain < 1:
            raise PostError(f"{path}: the sampling capacitors hold {gain:g} of the summing node, outside 0 .. 1")
        if not out["c_top"][side] > out["cs"][side] > 0:
            raise PostError(f"{path}: summing node {out['c_top'][side] * 1e15:.1f} fF is not above Cs "
                            f"{out['cs'][side] * 1e15:.1f} fF")
    return out


def sampling_sigma(c_top: tuple[float, float], kelvin: float) -> tuple[float, float]:
    """rms of the draw on each summing node: kT / C."""
    return tuple(math.sqrt(BOLTZMANN * kelvin / c) for c in c_top)


def figures(folder: Path, clock, gain_before: float, predicted_uvrms: float, limit: float) -> tuple[dict, dict]:
    """The bench's figures and the devices' noise at PHI2 (instance: V^2 at the output)."""
    for log in (ND.TRACKING_LOG, ND.PHI2_LOG, ND.SAMPLING_LOG):
        read_log(folder / log)
    caps = capacitance(folder / ND.TRACKING_LOG)
    tracking_v2 = read_printed(folder / ND.TRACKING_LOG, ("onoise_total",))["onoise_total"]
    device_noise(folder / ND.TRACKING_DEVICES, tracking_v2)
    amplified_v2 = read_printed(folder / ND.PHI2_LOG, ("onoise_total",))["onoise_total"]
    devices = device_noise(folder / ND.PHI2_DEVICES, amplified_v2)

    count = ND.SAMPLES + ND.WARMUP_PERIODS
    vp, vn = held_samples(folder / ND.SAMPLING_WAVE, ND.read_instants(clock, count))
    ratio = [c / s for c, s in zip(caps["c_top"], caps["cs"])]
    samples = (vp * ratio[0] - vn * ratio[1]) / gain_before
    ktc = sample_rms(samples)
    ktc_hw = halfwidth(ktc, len(samples))
    amplified = math.sqrt(amplified_v2) / (2 * gain_before)
    c_dm = sum(caps["c_top"]) / 2
    tracking = math.sqrt(tracking_v2) * c_dm / (sum(caps["cs"]) / 2) / gain_before
    if not ktc > 0 or not tracking > 0:
        raise PostError(f"the sampled noise reads {ktc:g} V and the tracking network {tracking:g} V")
    agree = math.log2(ktc / tracking)
    if abs(agree) > TRACKING_AGREE_LOG2:
        raise PostError(f"the sampled part {ktc * 1e6:.2f} uVrms and the tracking network's .noise "
                        f"{tracking * 1e6:.2f} uVrms differ by x{2 ** abs(agree):.3f}")
    total, total_hw = combined(ktc, ktc_hw, amplified)
    total_uv, hw_uv = total * 1e6, total_hw * 1e6
    if not predicted_uvrms > 0:
        raise PostError(f"the predicted noise is {predicted_uvrms:g} uVrms")
    out = {"input_uvrms": total_uv, "input_halfwidth_uvrms": hw_uv,
           "pred_delta_pct": 100 * abs(predicted_uvrms - total_uv) / total_uv,
           "ktc_uvrms": ktc * 1e6, "ktc_halfwidth_uvrms": ktc_hw * 1e6, "amplified_uvrms": amplified * 1e6,
           "tracking_uvrms": tracking * 1e6, "ktc_tracking_log2": agree, "samples": float(len(samples)),
           "c_top_ff": c_dm * 1e15, "cs_ff": sum(caps["cs"]) / 2 * 1e15,
           "row_margin_uvrms": limit - total_uv - hw_uv}
    return out, devices


def write_devices(path: Path, devices: dict[str, float], cards: dict[str, str], op: dict[str, dict[str, float]],
                  gain_before: float) -> list[dict]:
    """The devices by their share of the amplified noise power, with their card and operating point."""
    total = sum(devices.values())
    rows = []
    for name, power in sorted(devices.items(), key=lambda item: -item[1]):
        point = op.get(name, {})
        rows.append({"instance": name, "share_pct": 100 * power / total,
                     "input_uvrms": math.sqrt(power) / (2 * gain_before) * 1e6,
                     "ids_ua": point.get("ids", math.nan) * 1e6, "gm_ms": point.get("gm", math.nan) * 1e3,
                     "sid_a2hz": point.get("sid", math.nan), "card": cards.get(name, "")})
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{v:.6g}" if isinstance(v, float) else v for k, v in row.items()})
    return rows


def main(argv: list[str] | None = None) -> int:
    """Read a finished run folder again: python3 -m gurpa.measure.noise_post FOLDER CORNER."""
    from gurpa.measure import noise
    args = sys.argv[1:] if argv is None else argv

    def run() -> dict[str, float]:
        if len(args) != 2:
            raise PostError("usage: python3 -m gurpa.measure.noise_post FOLDER CORNER")
        return noise.read_folder(Path(args[0]), args[1])[0]

    return finish("noise", run, ".6g")


if __name__ == "__main__":
    sys.exit(main())
