"""The sizer's search over device choices, currents, the Miller capacitor and Rz on the half-circuit model."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from gurpa.sizing import area as AREA
from gurpa.sizing import caps as CAPS
from gurpa.sizing import halfcircuit as HC
from gurpa.sizing.devices import Choice, OpPoint, choose, mirror_factors
from gurpa.sizing.model import (BIAS, ENVELOPE_NS, RESIDUE_MAX, CornerCase, conversion_cases, dc_gain_db, half_noise,
                                half_params, headroom, pm_screen, prepare, settle, settle_worst)
from gurpa.sizing.network import bound_network, rppd_factor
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
RZ_FACTORS = np.array([1.25, 1.75, 2.5])
RANK_CC_LADDER = np.array([0.7, 1.0, 1.4])
RANK_RZ_FACTORS = np.array([1.75])
RANK_STRIDE = 4           # the ranking takes every fourth current of each grid
STEP_NS = 0.005           # ns, the time-stepped check's step
FULL_CHECK_STEPS = 3      # boundary point and the next i2 values up, checked at every corner
# Miller capacitor candidates in units of beta gm1 C_L / gm2 at tt (the one-pole crossover on the second pole)
CC_LADDER = np.array([0.5, 0.7, 1.0, 1.4, 2.0])
# candidates whose closed-form margin at the fastest corner reads this far under the target are not simulated
PM_SCREEN_DEG = 10.0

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
    """Best point of one array and one set of choices; (Point or None, Miss).

    current_scale multiplies the current grids (the report's settle_mc case runs them 10 times higher); stride
    takes every stride-th point of each current grid (the sizer's ranking runs a coarser grid)."""
    cases = cases or corner_cases(spec)
    i1g, i2g = I1_GRID[::stride] * current_scale, I2_GRID[::stride] * current_scale
    i1, i2 = np.meshgrid(i1g, i2g, indexing="ij")
    kw = dict(cs=arr.cs, cp_arr=arr.cp, next_scale=spec.next_scale, vref=spec.vref, gain_before=spec.gain_before)
    ops = [{r: ch[r].ops[k] for r in ch} for k in range(len(cases))]
    mirror = [mirror_factors(ch["m_tail"].root, c, ch["m_tail"].l_um, ch["m_tail"].ops[k], ch["m_cs"].l_um,
                             ch["m_cs"].ops[k], ch["m_in"].ops[k], c.vdd, spec.vcmi, spec.vcmo)
              for k, c in enumerate(spec.corners)]
    preps = [prepare(ops[k], case, i1=i1, i2=i2, mirror=mirror[k], **kw) for k, case in enumerate(cases)]
    current = (2 * i1 + 2 * i2) * (1 + BIAS_SHARE)
    within = f"within {tg.supply_a * 1e3:.2f} mA" if math.isfinite(tg.supply_a) else "with no supply limit"
    ktc = max(float(np.min(np.sqrt(pr["n_ktc"]) / pr["gain_before"])) for pr in preps)
    if ktc >= tg.noise_v:
        return None, Miss("noise", ktc, f"noise: kT/C alone is {ktc * 1e6:.1f} uVrms against "
                                        f"{tg.noise_v * 1e6:.1f} uVrms")
    ok = current <= tg.supply_a
    if not ok.any():
        return None, Miss("settle", math.inf, f"settle: no point of the current grid lies {within}")
    ev = _Evaluator(spec, tg, arr, cases, preps, i1, i2, ch)

    # per i1, the least i2 that settles at the slowest corner with the phase margin met at the fastest
    n1, n2 = i1.shape
    top = np.array([max([k for k in range(n2) if ok[c, k]], default=-1) for c in range(n1)])
    cols = np.flatnonzero(top >= 0)
    env = ev.slow_env(cols, top[cols])
    best_seen = float(np.min(env)) if env.size else math.inf
    cols = cols[env <= tg.settle_frac]
    if cols.size == 0:
        return None, Miss("settle", best_seen, f"settle: best {100 * best_seen:.4f} % against the share "
                                               f"{100 * tg.settle_frac:.4f} % {within}")
    lo, hi = np.full(cols.size, -1), top[cols]
    while np.any(hi - lo > 1):
        act = hi - lo > 1
        mid = (lo + hi) // 2
        sel = np.flatnonzero(act)
        good = np.zeros(cols.size, dtype=bool)
        good[sel] = ev.slow_env(cols[sel], mid[sel]) <= tg.settle_frac
        hi = np.where(act & good, mid, hi)
        lo = np.where(act & ~good, mid, lo)

    # every corner on each column's boundary point and the next ones up
    cand = [(c, k) for c, k0 in zip(cols, hi) for k in range(k0, min(k0 + FULL_CHECK_STEPS, n2)) if ok[c, k]]
    ci = np.array([c for c, _ in cand])
    ki = np.array([k for _, k in cand])
    res = ev.full(ci, ki)
    if not res["feasible"].any():
        return None, res["miss"](within)
    ci, ki = ci[res["points"]], ki[res["points"]]
    i1c, i2c = i1[ci, ki], i2[ci, ki]
    dev = sum(device_area(ch[r], i1c, 2) for r in ("m_in", "m_ncas", "m_pcas", "m_load")) \
        + device_area(ch["m_tail"], 2 * i1c, 1) + sum(device_area(ch[r], i2c, 2) for r in ("m_cs", "m_sink"))
    total = arr.area + res["cc_area"] + dev
    score = total + current[ci, ki] * 1e-9
    j = int(np.argmin(score))
    pt = Point(array=arr, choices=ch, i1=float(i1c[j]), i2=float(i2c[j]), cc=float(res["cc"][j]),
               rz=float(res["rz"][j]), area=float(total[j]),
               area_parts={"array": arr.area, "miller": float(res["cc_area"][j]), "devices": float(dev[j])},
               current=float(current[ci[j], ki[j]]))
    for k, case in enumerate(cases):
        pt.corners[case.name] = {key: float(v[j]) for key, v in res["corners"][k].items()}
    return pt, None


class _ArrayStack:
    """The capacitors of several arrays as arrays (F, typical), indexed per candidate: what bound_network reads."""

    def __init__(self, c1, cs, cp):
        self.c1, self.cs, self.cp = c1, cs, cp

    def take(self, b):
        return _ArrayStack(self.c1[b], self.cs[b], self.cp[b])


def quick_areas(spec, tg: Targets, pairs: list, cases=None) -> np.ndarray:
    """A quick area of each (array, set of choices) pair, every pair in one batch: on every RANK_STRIDE-th
    current of each grid, per i1 the least i2 that settles at the slowest corner with the margin at the fastest (a
    reduced list of Miller capacitors and Rz), the array, the devices drawn there and the Miller capacitor at beta
    gm1 C_L / gm2 at tt; the least over i1. inf for a pair that settles nowhere within the supply."""
    cases = cases or corner_cases(spec)
    nb = len(pairs)
    arrs = [a for a, _ in pairs]
    sets = [ch for _, ch in pairs]
    g1, g2 = I1_GRID[::RANK_STRIDE], I2_GRID[::RANK_STRIDE]
    shape = (nb, g1.size, g2.size)
    i1 = np.broadcast_to(g1[None, :, None], shape).copy()
    i2 = np.broadcast_to(g2[None, None, :], shape).copy()
    stack = lambda vals: np.array(vals, dtype=float).reshape(nb, 1, 1)  # noqa: E731
    cs, cp = stack([a.cs for a in arrs]), stack([a.cp for a in arrs])
    preps = []
    for k, c in enumerate(spec.corners):
        ops = {r: OpPoint(**{f: stack([getattr(ch[r].ops[k], f) for ch in sets]) for f in OpPoint.__dataclass_fields__})
               for r in sets[0]}
        mir = [mirror_factors(ch["m_tail"].root, c, ch["m_tail"].l_um, ch["m_tail"].ops[k], ch["m_cs"].l_um,
                              ch["m_cs"].ops[k], ch["m_in"].ops[k], c.vdd, spec.vcmi, spec.vcmo) for ch in sets]
        pr = prepare(ops, cases[k], cs=cs, cp_arr=cp, next_scale=spec.next_scale, vref=spec.vref,
                     gain_before=spec.gain_before, i1=i1, i2=i2,
                     mirror=(stack([m[0] for m in mir]), stack([m[1] for m in mir])))
        preps.append({key: (np.broadcast_to(v, shape) if isinstance(v, np.ndarray) and v.ndim == 3 else v)
                      for key, v in pr.items()})
    g_cs = np.array([min(op.gm_id for op in ch["m_cs"].ops) for ch in sets])
    stacked = _ArrayStack(cs[:, 0, 0] / 2, cs[:, 0, 0], cp[:, 0, 0])
    ev = _Evaluator(spec, tg, stacked, cases, preps, i1, i2, sets[0], g_cs_min=g_cs, cc_ladder=RANK_CC_LADDER,
                    rz_factors=RANK_RZ_FACTORS)
    current = (2 * i1 + 2 * i2) * (1 + BIAS_SHARE)
    ok = current <= tg.supply_a
    sc, cc_ = np.nonzero(ok.any(axis=2))
    top = np.array([np.flatnonzero(ok[s, c]).max() for s, c in zip(sc, cc_)], dtype=int)
    good = ev.slow_env((sc, cc_, top)) <= tg.settle_frac
    sc, cc_, top = sc[good], cc_[good], top[good]
    lo, hi = np.full(sc.size, -1), top
    while np.any(hi - lo > 1):
        act = hi - lo > 1
        mid = (lo + hi) // 2
        sel = np.flatnonzero(act)
        g = np.zeros(sc.size, dtype=bool)
        g[sel] = ev.slow_env((sc[sel], cc_[sel], mid[sel])) <= tg.settle_frac
        hi = np.where(act & g, mid, hi)
        lo = np.where(act & ~g, mid, lo)
    out = np.full(nb, np.inf)
    pt = preps[ev.k_tt]
    for s, c, k in zip(sc, cc_, hi):
        ch = sets[s]
        a1, a2 = g1[c], g2[k]
        c_ref = float(pt["beta"][s, c, k] * pt["gm_in"][s, c, k] * pt["cl"][s, c, k] / pt["gm_cs"][s, c, k])
        dev = sum(device_area(ch[r], a1, 2) for r in ("m_in", "m_ncas", "m_pcas", "m_load")) \
            + device_area(ch["m_tail"], 2 * a1, 1) + sum(device_area(ch[r], a2, 2) for r in ("m_cs", "m_sink"))
        out[s] = min(out[s], arrs[s].area + 2 * AREA.cmim_area_m2(*(2 * [math.sqrt(c_ref / 1.5e-3)])) + dev)
    return out


def point_model(spec, pt: Point, k: int) -> tuple[dict, dict]:
    """The model of a search point at corner k: the prepare() result and the half circuit with every switch at
    its bound (the crossover from the half circuit's own loop)."""
    ch, case = pt.choices, corner_cases(spec)[k]
    c = spec.corners[k]
    mirror = mirror_factors(ch["m_tail"].root, c, ch["m_tail"].l_um, ch["m_tail"].ops[k], ch["m_cs"].l_um,
                            ch["m_cs"].ops[k], ch["m_in"].ops[k], c.vdd, spec.vcmi, spec.vcmo)
    pr = prepare({r: ch[r].ops[k] for r in ch}, case, cs=pt.array.cs, cp_arr=pt.array.cp, next_scale=spec.next_scale,
                 vref=spec.vref, gain_before=spec.gain_before, i1=pt.i1, i2=pt.i2, mirror=mirror)
    rz = pt.rz * rppd_factor(c)
    fc = pr["beta"] * pr["gm_in"] / (2 * math.pi * pt.cc * pr["f"])
    p = half_params(pr, pt.cc, rz, bound_network(pt.array, c, spec.next_scale, fc))
    fc, _ = HC.margin(dict(p, r_bot=HC.R_MIN_OHM, r_top=HC.R_MIN_OHM))
    return pr, half_params(pr, pt.cc, rz, bound_network(pt.array, c, spec.next_scale, float(fc)))




def stepped_check(spec, pt: Point, corners=None) -> dict:
    """The closed-form envelope of a search point held to the time-stepped macro-model (the input pair clipped
    at its branch current, halfcircuit.stepped) at the named corners (every corner by default): corner ->
    (closed form, stepped), fractions of the full scale."""
    out = {}
    lo, hi = ENVELOPE_NS
    for k, c in enumerate(spec.corners):
        if corners is not None and c.name not in corners:
            continue
        pr, p = point_model(spec, pt, k)
        closed = float(settle(pr, p, pr["i1"], spec.settle_window * 1e9)["env_frac"])
        rows = np.array(conversion_cases(spec.vref))
        pb = {key: np.full(len(rows), v) if key == "gm1" else v for key, v in p.items()}
        t, v, _ = HC.stepped(pb, pr["i1"], np.inf, rows[:, 0], rows[:, 1], rows[:, 2], hi, STEP_NS)
        e = 2 * v - rows[:, 3:4]
        w = (t >= lo - 1e-9)
        full = spec.gain_before * 2 * spec.vref
        out[c.name] = (closed, float(np.max(np.abs(e[:, w]))) / full)
    return out



def _take(pr: dict, idx) -> dict:
    """A prepare() result at the grid points idx (a tuple of flat index arrays, one per axis of the grid)."""
    return {k: (v[idx] if isinstance(v, np.ndarray) and v.ndim == len(idx) else v) for k, v in pr.items()}


class _Evaluator:
    """The half circuit on candidates (a grid point, a Miller capacitor, a nominal Rz), held as flat arrays: the
    phase margin at every corner first, then settling and noise on the candidates that keep the margin."""

    def __init__(self, spec, tg, arr, cases, preps, i1, i2, ch, g_cs_min=None, cc_ladder=None, rz_factors=None):
        self.spec, self.tg, self.arr, self.cases, self.preps = spec, tg, arr, cases, preps
        self.i1, self.i2 = i1, i2
        self.cc_ladder = CC_LADDER if cc_ladder is None else cc_ladder
        self.rz_factors = RZ_FACTORS if rz_factors is None else rz_factors
        self.window_ns = spec.settle_window * 1e9
        # the slowest and the fastest corner by the one-pole crossover beta gm1 / Cc at equal Cc
        w = [float(np.median(pr["beta"] * pr["gm_in"] / pr["f"])) for pr in preps]
        self.k_slow, self.k_fast = int(np.argmin(w)), int(np.argmax(w))
        self.k_tt = tt_index(spec)
        self.g_cs_min = min(op.gm_id for op in ch["m_cs"].ops) if g_cs_min is None else g_cs_min
        # Rz is drawn once; each corner sees its rppd section and temperature
        self.rzf = [rppd_factor(c) for c in spec.corners]

    def candidates(self, c, k):
        """Flat candidates of the points (c, k), or of idx when c is a tuple of index arrays: (point number, grid
        index tuple, Cc, nominal Rz)."""
        idx = c if isinstance(c, tuple) else (c, k)
        pt = _take(self.preps[self.k_tt], idx)
        c_ref = pt["beta"] * pt["gm_in"] * pt["cl"] / pt["gm_cs"] / pt["f"]
        cc = c_ref[:, None] * self.cc_ladder[None, :]
        ps = _take(self.preps[self.k_slow], idx)
        g_cs = self.g_cs_min[idx[0]] if np.ndim(self.g_cs_min) else self.g_cs_min
        gm2 = (g_cs * self.i2[idx])[:, None]
        cc_k = cc * ps["f"]
        cx, cl = ps["cx"][:, None], ps["cl"][:, None]
        p2 = ps["gm_cs"][:, None] * cc_k / (cx * cc_k + cx * cl + cc_k * cl)
        on_p2 = (1 / gm2 + 1 / (cc_k * p2)) / self.rzf[self.k_slow]
        fac = self.rz_factors
        rz = np.concatenate([np.broadcast_to((fac[None, :] / gm2)[:, None, :], cc.shape + (len(fac),)),
                             on_p2[..., None]], axis=2)
        n, ncc, nrz = rz.shape
        num = np.repeat(np.arange(n), ncc * nrz)
        idx_all, cc_all, rz_all = tuple(a[num] for a in idx), np.repeat(cc.ravel(), nrz), rz.ravel()
        pf = _take(self.preps[self.k_fast], idx_all)
        keep = pm_screen(pf, cc_all, rz_all * self.rzf[self.k_fast]) >= self.tg.pm_deg - PM_SCREEN_DEG
        return num[keep], tuple(a[keep] for a in idx_all), cc_all[keep], rz_all[keep]

    def _params(self, kk, idx, cc, rz, fc=None):
        pr = _take(self.preps[kk], idx)
        if fc is None:
            fc = pr["beta"] * pr["gm_in"] / (2 * math.pi * cc * pr["f"])
        arr = self.arr.take(idx[0]) if isinstance(self.arr, _ArrayStack) else self.arr
        net = bound_network(arr, self.spec.corners[kk], self.spec.next_scale, fc)
        return pr, half_params(pr, cc, rz * self.rzf[kk], net)

    def margin(self, kk, idx, cc, rz):
        _, p = self._params(kk, idx, cc, rz)
        fc, pm = HC.margin(dict(p, r_bot=HC.R_MIN_OHM, r_top=HC.R_MIN_OHM))
        return np.where(np.isfinite(fc), fc, 1e8), np.where(np.isfinite(pm), pm, -np.inf)

    def settle_at(self, kk, idx, cc, rz, fc):
        pr, p = self._params(kk, idx, cc, rz, fc)
        return pr, p, settle_worst(pr, p, pr["i1"], self.window_ns)

    def slow_env(self, c, k=None):
        """Least envelope at the slowest corner over the candidates whose margin at the fastest corner meets the
        target (fraction; inf where none does), per point."""
        num, idx, cc, rz = self.candidates(c, k)
        best = np.full((c[0] if isinstance(c, tuple) else c).size, np.inf)
        _, pm = self.margin(self.k_fast, idx, cc, rz)
        keep = np.flatnonzero(pm >= self.tg.pm_deg)
        if keep.size:
            sub = tuple(a[keep] for a in idx)
            fc, _ = self.margin(self.k_slow, sub, cc[keep], rz[keep])
            env = self.settle_at(self.k_slow, sub, cc[keep], rz[keep], fc)[2]["env_frac"]
            np.minimum.at(best, num[keep], env)
        return best

    def full(self, c, k):
        """Every corner on the points (c, k): per point the candidate of least Miller area that meets the phase
        margin, the settling share and the noise at every corner. Candidates drop out corner by corner: the
        fastest corner's margin, the slowest corner's settling, then the rest, the noisiest corner's noise last."""
        num, idx, cc, rz = self.candidates(c, k)
        m = num.size
        alive = np.ones(m, dtype=bool)
        best = {"pm": -np.inf, "env": np.inf, "noise": np.inf}
        nk = len(self.cases)
        fcs = [None] * nk
        pms = [None] * nk
        envs, wins = [None] * nk, [None] * nk
        k_noise = max(range(nk), key=lambda j: self.spec.corners[j].kelvin / self.spec.corners[j].cap_factor)

        def live_sub():
            li = np.flatnonzero(alive)
            return li, (idx[0][li], idx[1][li])

        for kk in [self.k_fast] + [j for j in range(nk) if j != self.k_fast]:
            li, sub = live_sub()
            if li.size == 0:
                break
            fc, pmk = self.margin(kk, sub, cc[li], rz[li])
            fcs[kk], pms[kk] = _spread(m, li, fc), _spread(m, li, pmk)
            best["pm"] = max(best["pm"], float(np.max(pmk)))
            alive[li] &= pmk >= self.tg.pm_deg
        for kk in [self.k_slow] + [j for j in range(nk) if j != self.k_slow]:
            li, sub = live_sub()
            if li.size == 0:
                break
            s = self.settle_at(kk, sub, cc[li], rz[li], fcs[kk][li])[2]
            envs[kk], wins[kk] = _spread(m, li, s["env_frac"]), _spread(m, li, s["window_frac"])
            best["env"] = min(best["env"], float(np.min(s["env_frac"])))
            alive[li] &= s["env_frac"] <= self.tg.settle_frac
        li, sub = live_sub()
        if li.size:
            pr, p = self._params(k_noise, sub, cc[li], rz[li], fcs[k_noise][li])
            nz = np.sqrt(pr["n_ktc"] / pr["gain_before"] ** 2 + half_noise(pr, p))
            best["noise"] = float(np.min(nz))
            alive[li] &= nz <= self.tg.noise_v
        cc_area = 2 * AREA.cmim_area_m2(*(2 * [np.sqrt(cc / 1.5e-3)]))
        score = np.full(c.size, np.inf)
        np.minimum.at(score, num, np.where(alive, cc_area, np.inf))
        pick = np.full(c.size, -1)
        for j in np.flatnonzero(alive):
            if cc_area[j] == score[num[j]] and pick[num[j]] < 0:
                pick[num[j]] = j
        ok = pick >= 0
        sel = pick[ok]
        corners = []
        if sel.size:
            s_idx = (idx[0][sel], idx[1][sel])
            for kk in range(nk):
                pr, p = self._params(kk, s_idx, cc[sel], rz[sel], fcs[kk][sel])
                corners.append({"pm_deg": pms[kk][sel], "fc_hz": fcs[kk][sel], "settle_frac": envs[kk][sel],
                                "window_frac": wins[kk][sel],
                                "noise_v": np.sqrt(pr["n_ktc"] / pr["gain_before"] ** 2 + half_noise(pr, p)),
                                "gain_db": 20 * np.log10(pr["a"])})

        def miss(within):
            # the row nearest to being met: settling when some candidate kept the margin, else the margin
            if math.isfinite(best["env"]):
                return Miss("settle", best["env"], f"settle: best {100 * best['env']:.4f} % against the share "
                                                   f"{100 * self.tg.settle_frac:.4f} % {within}")
            return Miss("phase margin", best["pm"], f"phase margin: best {best['pm']:.1f} deg against "
                                                    f"{self.tg.pm_deg:.0f} deg {within}")

        return {"feasible": ok, "points": np.flatnonzero(ok), "cc": cc[sel], "rz": rz[sel], "cc_area": cc_area[sel],
                "corners": corners, "miss": miss}


def _spread(m: int, li, v):
    out = np.full(m, np.nan)
    out[li] = v
    return out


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
