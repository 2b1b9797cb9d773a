"""Capacitor array of the sizer: candidates, sampled kT/C noise, matching and what other habits would need.

Noise (the thesis, section 3.3.3, eq. 3.4, written per side and differential): when PHI1E opens, the summing node
holds a charge noise of kT (Cs + Cp); in PHI2 it reaches the output through C1, so the differential output carries
2 kT (Cs + Cp) / C1^2 and, divided by the stage gain Cs / C1, the stage input 2 kT (Cs + Cp) / Cs^2. With Cp = 0
and Cs = 2C this is kT/C at the input, the thesis's 4 kT/C at the output of a stage of gain 2. Cp is the summing
node's parasitic: the array's top-plate wiring and the opamp's input Cgg. Switch noise in PHI2 is left out, as the
thesis leaves it out (direct switch noise, section 3.3.3).

Matching (the kit's capacitors_mod_mismatch.lib: each cap_cmim instance draws scale = 1 + (cap_carea_mm - 1) /
sqrt(area in um2), cap_carea_mm = agauss(1, 0.01, 1)): a capacitor of area A (um2) built of units has
sigma(C)/C = 1 % / sqrt(A), and Delta = (C1 - C2)/C (the thesis, eq. 2.5) has sigma(Delta) = sqrt(2) 1 % / sqrt(A).

CFCS tolerance, first order (until the behavioural model exists): the thesis, Table 2.1, gives SNDR 80.8 dB at
OSR 4 with s[n] = (-1)^n and 0.1 % mismatch in every stage at the worst polarity; the distortion's amplitude is
proportional to Delta (section 2.2.3, A_i = 2 Delta A / (pi (i^2 - 1))), so the distortion-limited SNDR falls
20 dB per decade of Delta. The largest Delta is the one whose SNDR, with the in-band share of the noise limit,
meets the SNDR target; it is read as 3 sigma(Delta).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from gurpa.design import cmim_f
from gurpa.sizing.area import array_area_m2
from gurpa.tables import K_BOLTZMANN

K_B = K_BOLTZMANN  # J/K, as the tables' gamma uses it

# kit: cap_cmim mismatch, 1 % um at one sigma (capacitors_mod_mismatch.lib, cap_carea_mm = agauss(1, 0.01, 1))
CMIM_MISMATCH_UM = 0.01
# the thesis, Table 2.1, row s[n] = (-1)^n: SNDR at OSR 4 with 0.1 % mismatch in every stage, worst polarity
THESIS_SNDR_DB = 80.8
THESIS_OSR = 4
THESIS_DELTA = 1e-3
SIGMAS_OF_DELTA_MAX = 3.0
# the 0.1 % habit: 0.1 % at 3 sigma of Delta
HABIT_SIGMA_DELTA = 1e-3 / 3

# Top-plate parasitic of the array per unit, from pex-2 of the 7 um array (doc/design_review.rst F2): C(TOPP, VSS) =
# 18.19 fF plus twice C(TOPP, TOPN) = 7.93 fF (the differential signal sees the coupling doubled), over the 16
# units of one side: 2.128 fF per unit at a 8.8 um pitch. Scaled by the unit pitch (straps over the columns).
CP_UNIT_F = (18.19e-15 + 2 * 7.93e-15) / 16
CP_PITCH_M = 8.8e-6
UNIT_GAP_M = 1.8e-6           # unit pitch minus unit side (generator: 2 x PLATE + COL_GAP)
GUARD_W_M = 0.78e-6
GUARD_SPACE_M = 1.0e-6
UNITS_MIN = 4                 # C1 = n Cu with n >= 4 (architecture, section 6)


@dataclass(frozen=True)
class ArrayChoice:
    unit: float       # m, side of the square cmim unit
    n: int            # units of C1 (= units of C2) per side
    rows: int
    cols: int

    @property
    def cu(self) -> float:
        """Nominal unit capacitance at typical, F."""
        return cmim_f(self.unit, self.unit)

    @property
    def c1(self) -> float:
        return self.n * self.cu

    @property
    def cs(self) -> float:
        """C1 + C2 per side at typical, F."""
        return 2 * self.n * self.cu

    @property
    def cp(self) -> float:
        """Top-plate wiring parasitic per side at typical (estimate from pex-2, scaled by the pitch), F."""
        return 2 * self.n * CP_UNIT_F * (self.unit + UNIT_GAP_M) / CP_PITCH_M

    @property
    def cap_area_um2(self) -> float:
        """Plate area of one capacitor (C1 or C2), um2."""
        return self.n * (self.unit * 1e6) ** 2

    @property
    def area(self) -> float:
        return array_area_m2(self.unit, self.unit, self.rows, self.cols, GUARD_W_M, GUARD_SPACE_M)


def arrangement(n: int, unit: float) -> tuple[int, int] | None:
    """(rows, cols) of 4n active units with the smallest drawn area, or None when none fits.

    cols is a multiple of 8 (sides P N N P in each half). rows is even: the placement then alternates C1 and C2
    down each column, so each column holds as many C1 as C2 units and their bottom-plate wiring is alike. The
    5 x 8 array of 10 + 10 units (run so-3, doc/design_review.rst) read 0.0107 % to 0.0130 % on array_ratio
    against its 0.005 % row.
    """
    best = None
    for cols in range(8, 4 * n + 1, 8):
        if (4 * n) % cols or (4 * n // cols) % 2:
            continue
        rows = 4 * n // cols
        a = array_area_m2(unit, unit, rows, cols, GUARD_W_M, GUARD_SPACE_M)
        if best is None or a < best[0]:
            best = (a, rows, cols)
    return None if best is None else (best[1], best[2])


def ktc_in_v2(kelvin: float, cs: float, cp: float, gain_before: float = 1.0) -> float:
    """Differential sampled kT/C noise power referred to the converter input, V^2: 2 kT (Cs + Cp) / Cs^2."""
    if cs <= 0 or cp < 0:
        raise ValueError(f"capacitances must be positive: cs {cs!r}, cp {cp!r}")
    return 2 * K_B * kelvin * (cs + cp) / cs ** 2 / gain_before ** 2


def sigma_delta(cap_area_um2: float) -> float:
    """sigma of Delta = (C1 - C2)/C for two capacitors of that plate area each (kit mismatch model)."""
    return math.sqrt(2) * CMIM_MISMATCH_UM / math.sqrt(cap_area_um2)


def area_for_sigma_delta(sigma: float) -> float:
    """Plate area per capacitor (um2) that gives that sigma(Delta)."""
    return (math.sqrt(2) * CMIM_MISMATCH_UM / sigma) ** 2


def cfcs_sigma_delta_max(sndr_min_db: float, noise_max_v: float, full_scale_vpp: float, osr: int) -> float:
    """Largest sigma(Delta) that CFCS with s[n] = (-1)^n tolerates at the SNDR target (thesis, first order).

    The distortion may take what the in-band noise (noise_max^2 / OSR, white) leaves of the SNDR target; the
    thesis's Table 2.1 point (80.8 dB at 0.1 %, OSR 4) scales 20 dB per decade of Delta; 3 sigma.
    """
    if osr != THESIS_OSR:
        raise ValueError(f"the thesis's first-order point is at OSR {THESIS_OSR}, not {osr}")
    p_sig = (full_scale_vpp / 2) ** 2 / 2
    p_total = p_sig / 10 ** (sndr_min_db / 10)
    p_noise = noise_max_v ** 2 / osr
    if p_noise >= p_total:
        raise ValueError(f"the in-band noise {math.sqrt(p_noise) * 1e6:.1f} uVrms alone misses {sndr_min_db} dB")
    sdr_db = 10 * math.log10(p_sig / (p_total - p_noise))
    delta_max = THESIS_DELTA * 10 ** ((THESIS_SNDR_DB - sdr_db) / 20)
    return delta_max / SIGMAS_OF_DELTA_MAX


def candidates(cap_area_min_um2: float, unit_max: float = 60e-6, n_set=(4, 8, 12, 16)) -> list[ArrayChoice]:
    """Arrays whose capacitors meet the matching area, on a 0.5 um step of the unit side."""
    out = []
    for n in n_set:
        side = 1.5e-6
        while side <= unit_max + 1e-12:
            fit = arrangement(n, side) if n * (side * 1e6) ** 2 >= cap_area_min_um2 else None
            if fit is not None:
                out.append(ArrayChoice(unit=round(side, 10), n=n, rows=fit[0], cols=fit[1]))
            side += 0.5e-6
    return out
