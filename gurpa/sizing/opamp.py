"""The search of the sizer: capacitor array, device choices, branch currents and Miller capacitor.

Order (architecture, section 6): the array's candidates meet matching (caps.py); for each array and each set of
device choices, the Miller capacitor takes the lower bound that the noise limit leaves it at the noisiest corner
(design review R7); the currents i1 and i2 run over a grid, and a point is feasible when every corner meets the
settling share, the phase-margin target, the DC gain target and the headroom, and the current at tt meets the
supply row. The sizer keeps the feasible point of smallest drawn area (area.py), the current breaking ties.

Targets, each a share of a specification row (never the row eased):
- noise: noise_max / (1 + h), h = 1.96 / sqrt(2 N) the 95 % half-width of the noise bench's N held samples;
- settling: SETTLE_SHARE of settle_error_max, the rest for the switches (not sized yet) and the prediction;
- DC gain: opamp_gain_min + GAIN_MARGIN_DB at every corner;
- phase margin: PM_TARGET_DEG at every corner (the row is phase_margin_min);
- supply: (2 i1 + 2 i2) (1 + BIAS_SHARE) <= supply_current_max at tt; BIAS_SHARE holds the bias mirrors and the
  two CMFB circuits, which the opamp issue draws.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from gurpa.sizing import area as AREA
from gurpa.sizing import caps as CAPS
from gurpa.sizing.devices import Choice, choose
from gurpa.sizing.model import BIAS, RESIDUE_MAX, CornerCase, complete, dc_gain_db, headroom, prepare
from gurpa.tables import TableError

SETTLE_SHARE = 0.5
GAIN_MARGIN_DB = 6.0
PM_TARGET_DEG = 60.0
BIAS_SHARE = 0.2
FINGER_MAX_M = 5e-6           # drawn finger width at most 5 um
I1_GRID = np.geomspace(30e-6, 1.2e-3, 28)
I2_GRID = np.geomspace(30e-6, 1.2e-3, 28)
# Rz in units of 1/gm_cs at the slowest corner: 1 puts the zero at infinity there, more moves it into the left
# half-plane at every corner, towards the second pole
CC_PASSES = 8
RZ_FACTORS = np.array([1.0, 1.5, 2.0, 3.0])

# device choices searched: (gm/ID at tt, L in um)
CHOICES = {
    "m_in": [(g, l) for g in (8.0, 10.0, 12.0) for l in (0.45, 0.6)],
    "m_cs": [(g, 0.4) for g in (6.0, 8.0, 10.0)],
    "m_load": [(g, l) for g in (6.0, 8.0) for l in (0.5, 1.0, 2.0)],
    "m_sink": [(g, l) for g in (6.0, 8.0) for l in (0.5, 1.0, 2.0)],
    "m_ncas": [(12.0, l) for l in (0.45, 0.6, 1.0)],
    "m_pcas": [(10.0, l) for l in (0.4, 0.6, 1.0)],
    "m_tail": [(8.0, 1.0)],
}
PAIRED = ("m_in", "m_ncas", "m_pcas", "m_load", "m_cs", "m_sink")   # two per opamp; m_tail one


class SizingError(RuntimeError):
    """An infeasible specification: the row that cannot be met and the best value reached."""


@dataclass(frozen=True)
class Miss:
    """Why one array and one set of choices have no feasible point: the row, the best value reached, the text."""

    row: str        # "noise", "settle" or "phase margin"
    value: float    # best value: V rms of kT/C (noise), fraction (settle), deg (phase margin)
    text: str

    def __str__(self) -> str:
        return self.text


@dataclass
class Targets:
    noise_v: float
    settle_frac: float
    gain_db: float
    pm_deg: float
    supply_a: float
    noise_margin: float


def targets(spec) -> Targets:
    lim = spec.limits
    h = 1.96 / math.sqrt(2 * lim.noise_samples)
    return Targets(noise_v=lim.noise_max / (1 + h), settle_frac=lim.settle_error_max * SETTLE_SHARE,
                   gain_db=lim.opamp_gain_min + GAIN_MARGIN_DB, pm_deg=max(PM_TARGET_DEG, lim.phase_margin_min),
                   supply_a=lim.supply_current_max, noise_margin=h)


@dataclass
class Point:
    """One sized stage: the array, the device choices, currents and Miller capacitor, and its figures."""

    array: CAPS.ArrayChoice
    choices: dict
    i1: float
    i2: float
    cc: float            # F at typical
    rz: float            # ohm
    area: float          # m2, array + Miller caps + devices
    area_parts: dict
    current: float       # A at tt, bias share included
    corners: dict = field(default_factory=dict)   # corner -> {figure: value}
    binding: dict = field(default_factory=dict)


def corner_cases(spec) -> list[CornerCase]:
    return [CornerCase(c.name, c.kelvin, c.vdd, c.cap_factor) for c in spec.corners]


def tt_index(spec) -> int:
    for k, c in enumerate(spec.corners):
        if c.process == "tt" and abs(c.temp - 27.0) < 1e-9:
            return k
    raise SizingError("the spec has no tt corner at 27 C: the supply row and the drawn W are set there")


def device_area(choice: Choice, i, count: int):
    """Drawn footprint (m2) of count devices of that choice at current(s) i (array-friendly)."""
    w = np.asarray(i, dtype=float) / choice.id_w
    nf = np.maximum(np.ceil(w / FINGER_MAX_M), 1)
    return count * AREA.mos_area_m2(w, choice.l_um * 1e-6, nf)


def _gain_headroom_ok(spec, tg: Targets, ch: dict) -> tuple[bool, str]:
    swing = RESIDUE_MAX * spec.vref / 2
    for k, c in enumerate(spec.corners):
        ops = {r: ch[r].ops[k] for r in ch}
        g = dc_gain_db(ops)
        if g < tg.gain_db:
            return False, f"DC gain at {c.name}: {g:.1f} dB < {tg.gain_db:.1f} dB"
        bad = headroom(ops, c.vdd, spec.vcmi, spec.vcmo, swing)
        if bad:
            return False, f"headroom at {c.name}: {bad[0]}"
    return True, ""


def solve(spec, tg: Targets, arr: CAPS.ArrayChoice, ch: dict, cases=None, current_scale: float = 1.0,
          stride: int = 1):
    """Best point of one array and one set of choices; (Point or None, best violation text).

    current_scale multiplies the current grids (the report's settle_mc case runs them 10 times higher); stride
    takes every stride-th point of each current grid (the sizer's first pass ranks the sets on a coarser grid)."""
    cases = cases or corner_cases(spec)
    i1, i2, kz = np.meshgrid(I1_GRID[::stride] * current_scale, I2_GRID[::stride] * current_scale, RZ_FACTORS,
                             indexing="ij")
    g_cs_min = min(op.gm_id for op in ch["m_cs"].ops)
    rz = kz / (g_cs_min * i2)             # kz = 1: zero at infinity at the slowest corner; kz > 1: left half-plane
    kw = dict(cs=arr.cs, cp_arr=arr.cp, next_scale=spec.next_scale, vref=spec.vref, gain_before=spec.gain_before,
              window=spec.settle_window, i1=i1, i2=i2, rz=rz)
    preps = [prepare({r: ch[r].ops[k] for r in ch}, case, **kw) for k, case in enumerate(cases)]
    # Miller capacitor: the noise bound at every corner (design review R7). The first stage's part of the noise
    # scales as 1/Cc exactly; the second stage's part moves a little with Cc. g(cc) is the Cc that meets the
    # target with the second stage's part taken at cc; the bound is the fixed point cc = g(cc), found by secant
    # steps on g(cc) - cc after one plain pass, at most CC_PASSES; a point that has not moved under 0.1 % by then
    # is left out.
    t2 = tg.noise_v ** 2

    def g(cc):
        cc_eval = np.where(np.isfinite(cc), cc, 1e-12)
        need = np.zeros(i1.shape)
        for pr in preps:
            r = complete(pr, cc_eval, noise_only=True)
            room = t2 - r["n_ktc_v2"] - r["n2_v2"]
            with np.errstate(divide="ignore", invalid="ignore"):
                need = np.maximum(need, np.where(room > 0, cc_eval * r["n1_v2"] / room, np.inf))
        return np.where(np.isfinite(need), np.maximum(need, 50e-15), np.inf)

    x0 = np.full(i1.shape, 1e-12)
    h0 = g(x0) - x0
    x1 = x0 + h0
    prev, cc = x0, x1
    for _ in range(CC_PASSES - 1):
        with np.errstate(invalid="ignore"):
            h1 = g(x1) - x1
        with np.errstate(divide="ignore", invalid="ignore"):
            x2 = x1 - h1 * (x1 - x0) / (h1 - h0)
        with np.errstate(invalid="ignore"):
            plain = x1 + h1
        x2 = np.where(np.isfinite(x2) & (x2 > 0), x2, plain)            # secant where it is defined, else plain
        x2 = np.where(np.isfinite(plain), x2, np.inf)
        prev, cc = x1, x2
        with np.errstate(invalid="ignore"):
            moved = np.abs(cc / prev - 1)
        if not np.any(np.isfinite(cc) & (moved > 1e-3)):
            break
        x0, h0, x1 = x1, h1, x2
    with np.errstate(invalid="ignore"):
        settled = np.isfinite(cc) & (np.abs(cc / prev - 1) <= 1e-3)
    cc = np.where(settled, cc * (1 + 2e-3), np.inf)      # the last step's size, and a little, above the bound
    # Cc stays at the bound: a point whose settling or phase margin needs a larger Cc is not searched (a listed
    # miss, gurpa:misses:solve_cc_at_bound)
    shape = i1.shape
    ok = np.isfinite(cc)
    cc_safe = np.where(ok, cc, 1e-12)
    settle_w = np.zeros(shape)
    pm_w = np.full(shape, 1e9)
    noise_w = np.zeros(shape)
    per_corner = []
    for pr in preps:
        r = complete(pr, cc_safe)
        per_corner.append(r)
        settle_w = np.maximum(settle_w, r["settle_frac"])
        pm_w = np.minimum(pm_w, r["pm_deg"])
        noise_w = np.maximum(noise_w, r["noise_v"])
    current = (2 * i1 + 2 * i2) * (1 + BIAS_SHARE)
    feas = ok & (settle_w <= tg.settle_frac) & (pm_w >= tg.pm_deg) & (noise_w <= tg.noise_v * (1 + 1e-6)) \
        & (current <= tg.supply_a)
    within = f"within {tg.supply_a * 1e3:.2f} mA" if math.isfinite(tg.supply_a) else "with no supply limit"
    if not feas.any():
        # the best violation of the row that this array and set miss: settling among the points that meet the
        # others, else the phase margin among those within the supply, else noise
        if not ok.any():
            ktc = max(float(np.min(r["noise_ktc_v"])) for r in per_corner)
            return None, Miss("noise", ktc, f"noise: no Miller capacitor meets {tg.noise_v * 1e6:.1f} uVrms; "
                                            f"kT/C alone is {ktc * 1e6:.1f} uVrms")
        m = ok & (pm_w >= tg.pm_deg) & (current <= tg.supply_a)
        if m.any():
            best = float(np.min(settle_w[m]))
            return None, Miss("settle", best, f"settle: best {100 * best:.4f} % against the share "
                                              f"{100 * tg.settle_frac:.4f} % {within}")
        m2 = ok & (current <= tg.supply_a)
        best = float(np.max(pm_w[m2])) if m2.any() else -math.inf
        return None, Miss("phase margin", best, f"phase margin: best {best:.1f} deg against {tg.pm_deg:.0f} deg "
                                                f"{within}")
    cc_area = 2 * AREA.cmim_area_m2(*(2 * [np.sqrt(np.where(ok, cc, 1e-12) / 1.5e-3)]))
    dev = sum(device_area(ch[r], i1, 2) for r in ("m_in", "m_ncas", "m_pcas", "m_load")) \
        + device_area(ch["m_tail"], 2 * i1, 1) + sum(device_area(ch[r], i2, 2) for r in ("m_cs", "m_sink"))
    total = arr.area + cc_area + dev
    score = np.where(feas, total + current * 1e-9, np.inf)       # 1 uA of current breaks a tie of 1e-15 m2
    j = np.unravel_index(int(np.argmin(score)), score.shape)
    pt = Point(array=arr, choices=ch, i1=float(i1[j]), i2=float(i2[j]), cc=float(cc[j]), rz=float(rz[j]),
               area=float(total[j]), area_parts={"array": arr.area, "miller": float(cc_area[j]),
                                                 "devices": float(dev[j])},
               current=float(current[j]))
    for k, case in enumerate(cases):
        pt.corners[case.name] = {key: float(np.broadcast_to(v, shape)[j]) for key, v in per_corner[k].items()}
    return pt, ""


def choice_sets(spec, tables_root: str, tg: Targets):
    """Every set of device choices that meets the DC gain target and the headroom at every corner.

    For each (m_in, m_cs, gm/ID of m_load, gm/ID of m_sink) the lengths of the cascodes, the load and the sink
    are the shortest that meet the gain (smallest drawn area per ampere). Returns (sets, rejected reasons).
    """
    corners = spec.corners
    kt = tt_index(spec)
    cache: dict = {}

    def get(role, g, l):
        key = (role, g, l)
        if key not in cache:
            try:
                cache[key] = choose(tables_root, role, g, l, corners, BIAS, tt_index=kt)
            except TableError as exc:
                cache[key] = exc
        return cache[key]

    sets, why = [], {}
    for gin, lin in CHOICES["m_in"]:
        c_in = get("m_in", gin, lin)
        if isinstance(c_in, Exception):
            why.setdefault("m_in", str(c_in))
            continue
        for gcs, lcs in CHOICES["m_cs"]:
            c_cs = get("m_cs", gcs, lcs)
            if isinstance(c_cs, Exception):
                why.setdefault("m_cs", str(c_cs))
                continue
            for gld in sorted({g for g, _ in CHOICES["m_load"]}):
                for gsk in sorted({g for g, _ in CHOICES["m_sink"]}):
                    best = None
                    for lld in sorted({l for g, l in CHOICES["m_load"] if g == gld}):
                        for lsk in sorted({l for g, l in CHOICES["m_sink"] if g == gsk}):
                            for gnc, lnc in CHOICES["m_ncas"]:
                                for gpc, lpc in CHOICES["m_pcas"]:
                                    ch = {"m_in": c_in, "m_cs": c_cs, "m_load": get("m_load", gld, lld),
                                          "m_sink": get("m_sink", gsk, lsk), "m_ncas": get("m_ncas", gnc, lnc),
                                          "m_pcas": get("m_pcas", gpc, lpc),
                                          "m_tail": get("m_tail", *CHOICES["m_tail"][0])}
                                    bad = [r for r, v in ch.items() if isinstance(v, Exception)]
                                    if bad:
                                        why.setdefault(bad[0], str(ch[bad[0]]))
                                        continue
                                    okk, msg = _gain_headroom_ok(spec, tg, ch)
                                    if not okk:
                                        why.setdefault(msg.split(":")[0], msg)
                                        continue
                                    # area per ampere of the lengths chosen: sum of L / (ID/W) * L
                                    a = sum(ch[r].l_um ** 2 / ch[r].id_w for r in ("m_ncas", "m_pcas", "m_load",
                                                                                    "m_sink"))
                                    if best is None or a < best[0]:
                                        best = (a, ch)
                    if best is not None:
                        sets.append(best[1])
    return sets, why
