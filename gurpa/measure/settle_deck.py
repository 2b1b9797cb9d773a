"""Decks of the settle bench: the conversions, their order, the clocks and the next stage's sampling network."""

from __future__ import annotations

from dataclasses import dataclass, replace

from gurpa.circuits.network import STAGE, STAGE_PORTS
from gurpa.measure.settle_probe import EDGE_S, WRDATA_CONTROL, Clock, next_stage, next_stage_hold

CELL, PORTS = STAGE, STAGE_PORTS
WAVE_VECTORS = ("time", "clock_phi2", "clock_next_phi1e", "vout")

# name: (vin / vref, d)
CONVERSIONS = {"p098": (0.98, 1), "n098": (-0.98, 0), "p002": (0.02, 1), "n002": (-0.02, 0), "p005": (0.05, 0)}
PREDECESSORS = ("zero", "opposite")
HOLD_S = 120e-9
# the predecessor moves a held output by under 0.3 uV, so one twin serves both
HELD_PREDECESSORS = ("zero",)

# inputs and the next stage's hold change in the gap after PHI2, while no plate switch is on
GAP_LEAD_S = 0.75e-9
LOGIC_DELAY_S = 2e-9



@dataclass(frozen=True)
class Numerics:
    reltol: float
    vntol: float
    max_step: float
    label: str


SETTLE_NUMERICS = Numerics(1e-5, 1e-6, 200e-12, "* reltol 1e-5, 200 ps step: reads within 2 uV of a 5 ps step and of "
                                                "reltol 3e-6, so 10 uV is resolved")


@dataclass(frozen=True)
class Case:
    conversion: str
    vin: float
    d: int
    s: int
    predecessor: str
    residue: float
    predecessor_v: float

    @property
    def name(self) -> str:
        return f"{self.conversion}_s{self.s}_{self.predecessor}"


def cases(vref: float, predecessors: tuple[str, ...] = PREDECESSORS) -> list[Case]:
    found = []
    for conversion, (fraction, d) in CONVERSIONS.items():
        vin = fraction * vref
        residue = 2 * vin - (2 * d - 1) * vref
        for s in (0, 1):
            for predecessor in predecessors:
                previous = {"zero": 0.0, "opposite": -residue}[predecessor]
                found.append(Case(conversion, vin, d, s, predecessor, residue, previous))
    return found


def order(found: list[Case], vref: float) -> list[Case]:
    """Full-scale residues alternating in sign, then the rest in their order."""
    full = [c for c in found if abs(abs(c.residue) - vref) < 0.05 * vref]
    positive = [c for c in full if c.residue > 0]
    negative = [c for c in full if c.residue < 0]
    if len(positive) != len(negative):
        raise ValueError(f"{len(positive)} positive and {len(negative)} negative full-scale residues do not "
                         f"alternate")
    alternating = [c for pair in zip(positive, negative) for c in pair]
    return alternating + [c for c in found if c not in full]


def schedule(vref: float, predecessors: tuple[str, ...] = PREDECESSORS) -> list[Case]:
    return order(cases(vref, predecessors), vref)


def held_clock(clock: Clock, hold: float = HOLD_S) -> Clock:
    """The clock with PHI2 and the next stage's phases stretched so that the read comes hold after PHI2 rises."""
    extra = hold - (clock.read - clock.phi2_rise)
    return replace(clock, period=clock.period + extra, phi2_fall=clock.phi2_fall + extra,
                   next_phi1e_fall=clock.next_phi1e_fall + extra, next_phi1_fall=clock.next_phi1_fall + extra,
                   read=clock.read + extra)


def read_instants(clock: Clock, count: int) -> list[float]:
    return [k * clock.period + clock.read for k in range(count)]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


def steps(start: float, changes: list[tuple[float, float]]) -> str:
    """A source at start that ramps to each new value over EDGE_S from the instant given."""
    points = [(0.0, start)]
    level = start
    for when, value in changes:
        if value == level:
            continue
        if when <= points[-1][0]:
            raise ValueError(f"a change at {when:g} s comes before the last one")
        points += [(when, level), (when + EDGE_S, value)]
        level = value
    return _pwl(points)


def clock_wave(clock: Clock, count: int, high: float, rise: float, fall: float, high_at_zero: bool) -> str:
    changes = []
    for k in range(count):
        start = k * clock.period
        if k or not high_at_zero:
            changes.append((start + rise, high))
        changes.append((start + fall, 0.0))
    return steps(high if high_at_zero else 0.0, changes)


def period_wave(clock: Clock, periods: list[Case], value, lead: float) -> str:
    changes = [(k * clock.period + lead, value(case)) for k, case in enumerate(periods) if k]
    return steps(value(periods[0]), changes)


@dataclass(frozen=True)
class Levels:
    vdd: float
    vcmi: float
    vcmo: float
    vcm_in: float
    vref: float
    ibias: float


def supplies(lv: Levels) -> list[str]:
    return [
        "* supplies and levels",
        f"VDD vdd 0 {lv.vdd:g}",
        f"VCMI vcmi 0 {lv.vcmi:g}",
        f"VCMO vcmo 0 {lv.vcmo:g}",
        f"VREFP vrefp 0 {lv.vcm_in + lv.vref / 2:g}",
        f"VREFN vrefn 0 {lv.vcm_in - lv.vref / 2:g}",
        f"IB vdd ibias dc {lv.ibias:g}",
    ]


def deck(title: str, header: str, netlist: str, ports: tuple[str, ...], levels: Levels, net, clock: Clock,
         periods: list[Case], wave: str, numerics: Numerics = SETTLE_NUMERICS) -> str:
    """One continuous transient over the periods; net holds the next stage's c_next, cp_next, r_bot and r_top."""
    count = len(periods)
    lv = levels
    nm = numerics
    nodes = " ".join("0" if p.upper() == "VSS" else p.lower() for p in ports)
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        nm.label,
        f".options reltol={nm.reltol:g} vntol={nm.vntol:g}",
        "",
        *supplies(lv),
        "",
        "* sampled input and decision bits",
        f"VSP vsp 0 {period_wave(clock, periods, lambda c: lv.vcm_in + c.vin / 2, -GAP_LEAD_S)}",
        f"VSN vsn 0 {period_wave(clock, periods, lambda c: lv.vcm_in - c.vin / 2, -GAP_LEAD_S)}",
        f"VD d 0 {period_wave(clock, periods, lambda c: c.d * lv.vdd, LOGIC_DELAY_S)}",
        f"VS s 0 {period_wave(clock, periods, lambda c: c.s * lv.vdd, LOGIC_DELAY_S)}",
        "",
        "* clocks",
        f"VPHI1E phi1e 0 {clock_wave(clock, count, lv.vdd, 0.0, clock.phi1e_fall, True)}",
        f"VPHI1 phi1 0 {clock_wave(clock, count, lv.vdd, 0.0, clock.phi1_fall, True)}",
        f"VPHI2 phi2 0 {clock_wave(clock, count, lv.vdd, clock.phi2_rise, clock.phi2_fall, False)}",
        "",
        "* next stage's clocks, 0 to 1",
        f"VKN1E kn1e 0 {clock_wave(clock, count, 1.0, clock.phi2_rise, clock.next_phi1e_fall, False)}",
        f"VKN1 kn1 0 {clock_wave(clock, count, 1.0, clock.phi2_rise, clock.next_phi1_fall, False)}",
        f"VKN2 kn2 0 {clock_wave(clock, count, 1.0, 0.0, clock.phi1_fall, True)}",
        "",
        f"XDUT {nodes} {CELL}",
        "",
        "* next stage's sampling network",
        *next_stage(net, net.r_top, "voutp", "voutn"),
        "",
        "* predecessor held on the next stage during its phi2",
        f"VPP predp 0 {period_wave(clock, periods, lambda c: lv.vcmo + c.predecessor_v / 2, -GAP_LEAD_S)}",
        f"VPN predn 0 {period_wave(clock, periods, lambda c: lv.vcmo - c.predecessor_v / 2, -GAP_LEAD_S)}",
        *next_stage_hold(),
        "",
        *WRDATA_CONTROL,
        f"tran 10p {count * clock.period:.12g} 0 {nm.max_step:g}",
        f"let {WAVE_VECTORS[1]} = v(phi2)",
        f"let {WAVE_VECTORS[2]} = v(kn1e)",
        f"let {WAVE_VECTORS[3]} = v(voutp)-v(voutn)",
        f"wrdata {wave} {' '.join(WAVE_VECTORS[1:])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

