"""Decks of the noise bench: the summing nodes' capacitance and the tracking network, PHI2, the sampled draws."""

from __future__ import annotations

from gurpa.circuits.network import STAGE
from gurpa.measure.settle_deck import Levels, supplies
from gurpa.measure.settle_probe import (C_FREQ_HZ, EDGE_S, G_OFF, NOISE_BAND_HZ, R_DC_FEEDBACK_OHM, R_DC_OHM,
                                        WRDATA_CONTROL)

CELL = STAGE
POINTS_PER_DECADE = 50
SAMPLES = 200
# the draw of each conversion is held from the start of its tracking phase, so the top plates have settled on it
# long before PHI1E falls; the first period only starts the sources and is not read
WARMUP_PERIODS = 1
SAMPLE_TAU_S = 100e-12
READ_AFTER_S = 1e-9

TRACKING_LOG = "tracking.log"
PHI2_LOG = "phi2.log"
SAMPLING_LOG = "sampling.log"
TRACKING_DEVICES = "tracking_devices.txt"
PHI2_DEVICES = "phi2_devices.txt"
OPERATING_POINT = "phi2_op.txt"
SAMPLING_WAVE = "sampling.txt"
SAMPLING_VECTORS = ("time", "vtop_p", "vtop_n")
CAPACITANCE_NAMES = ("c_top_p", "c_top_n", "c_off_p", "c_off_n", "gain_p", "gain_n")
MOS_VALUES = ("ids", "gm", "sid")


def _inner(net: str) -> str:
    return f"xdut.{net.lower()}"


def _stage(ports: tuple[str, ...]) -> str:
    nodes = " ".join("0" if p.upper() == "VSS" else p.lower() for p in ports)
    return f"XDUT {nodes} {CELL}"


def _summing_dc() -> list[str]:
    return [
        "* dc paths of the summing nodes, noiseless",
        f"RGP {_inner('topp')} vcmi {R_DC_OHM:g} noisy=0",
        f"RGN {_inner('topn')} vcmi {R_DC_OHM:g} noisy=0",
        f"RDP voutp {_inner('topp')} {R_DC_FEEDBACK_OHM:g} noisy=0",
        f"RDN voutn {_inner('topn')} {R_DC_FEEDBACK_OHM:g} noisy=0",
    ]


NOISE_INPUT = ["* input of the noise analysis, apart from the circuit", "VNZ nz 0 dc 0 ac 1", "RNZ nz 0 1k noisy=0"]


def _noise(output: str, devices: str) -> list[str]:
    low, high = NOISE_BAND_HZ
    return [
        f"noise {output} vnz dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
        "print onoise_total",
        f"print all > {devices}",
    ]


def tracking_deck(title: str, header: str, netlist: str, ports: tuple[str, ...], lv: Levels,
                  bottoms: dict[str, list[str]]) -> str:
    """PHI1 and PHI1E on: the summing nodes' capacitance at C_FREQ_HZ and the noise of v(topp, topn). bottoms maps
    TOPP and TOPN to the nets of their capacitors' bottom plates, which are tied to VSP and VSN."""
    w = f"(2*pi*{C_FREQ_HZ:g})"
    ties = []
    for top, port in (("TOPP", "vsp"), ("TOPN", "vsn")):
        for k, net in enumerate(bottoms[top]):
            ties.append(f"VB{top[-1]}{k} {port} {_inner(net)} dc 0")
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        *supplies(lv),
        f"VSP vsp 0 {lv.vcm_in:g} ac 0",
        f"VSN vsn 0 {lv.vcm_in:g} ac 0",
        "VD d 0 0",
        "VS s 0 0",
        f"VPHI1 phi1 0 {lv.vdd:g}",
        f"VPHI1E phi1e 0 {lv.vdd:g}",
        "VPHI2 phi2 0 0",
        "",
        _stage(ports),
        "",
        *_summing_dc(),
        *NOISE_INPUT,
        "",
        "* bottom plates held at the input: their own switches add nothing to the charge that PHI1E samples",
        *ties,
        "",
        "* summing-node drive",
        f"IXP 0 {_inner('topp')} dc 0 ac 0",
        f"IXN 0 {_inner('topn')} dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "* differential drive of the summing nodes, phi1e on and off",
        "alter @ixp[acmag] = 1",
        "alter @ixn[acmag] = 1",
        "alter @ixn[acphase] = 180",
        f"ac lin 1 {C_FREQ_HZ:g} {C_FREQ_HZ:g}",
        f"let c_top_p = imag(1/v({_inner('topp')}))/{w}",
        f"let c_top_n = imag(-1/v({_inner('topn')}))/{w}",
        "print c_top_p c_top_n",
        "alter @vphi1e[dc] = 0",
        f"ac lin 1 {C_FREQ_HZ:g} {C_FREQ_HZ:g}",
        f"let c_off_p = imag(1/v({_inner('topp')}))/{w}",
        f"let c_off_n = imag(-1/v({_inner('topn')}))/{w}",
        "print c_off_p c_off_n",
        "* differential input with phi1e off: the share of the summing node that the sampling capacitors hold",
        "alter @ixp[acmag] = 0",
        "alter @ixn[acmag] = 0",
        "alter @vsp[acmag] = 0.5",
        "alter @vsn[acmag] = 0.5",
        "alter @vsn[acphase] = 180",
        f"ac lin 1 {C_FREQ_HZ:g} {C_FREQ_HZ:g}",
        f"let gain_p = real(v({_inner('topp')}))/0.5",
        f"let gain_n = real(-v({_inner('topn')}))/0.5",
        "print gain_p gain_n",
        "* tracking network",
        "alter @vsp[acmag] = 0",
        "alter @vsn[acmag] = 0",
        f"alter @vphi1e[dc] = {lv.vdd:g}",
        *_noise(f"v({_inner('topp')},{_inner('topn')})", TRACKING_DEVICES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phi2_deck(title: str, header: str, netlist: str, ports: tuple[str, ...], lv: Levels, net,
              mos: list[tuple[str, str]]) -> str:
    """PHI2 on with d = 1, s = 0: noise across the next stage's capacitors behind its switches, which are
    noiseless because their noise is the next stage's own. mos lists (instance, model) whose operating point is
    written."""
    op = [f"@n.{_inner(name)}.n{model}[{value}]" for name, model in mos for value in MOS_VALUES]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        *supplies(lv),
        f"VSP vsp 0 {lv.vcm_in:g}",
        f"VSN vsn 0 {lv.vcm_in:g}",
        f"VD d 0 {lv.vdd:g}",
        "VS s 0 0",
        "VPHI1 phi1 0 0",
        "VPHI1E phi1e 0 0",
        f"VPHI2 phi2 0 {lv.vdd:g}",
        "",
        _stage(ports),
        "",
        *_summing_dc(),
        *NOISE_INPUT,
        "",
        "* next stage's sampling network",
        f"RBP voutp nbp {net.r_bot:.6g} noisy=0",
        f"RBN voutn nbn {net.r_bot:.6g} noisy=0",
        f"CNP nbp ntp {net.c_next:.6g}",
        f"CNN nbn ntn {net.c_next:.6g}",
        f"CQP ntp 0 {net.cp_next:.6g}",
        f"CQN ntn 0 {net.cp_next:.6g}",
        f"RUP ntp vcmi {net.r_top:.6g} noisy=0",
        f"RUN ntn vcmi {net.r_top:.6g} noisy=0",
        "",
        "* voltage across the next stage's capacitors",
        "ESP sp 0 nbp ntp 1",
        "ESN sn 0 nbn ntn 1",
        "",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "op",
        f"print {' '.join(op)} > {OPERATING_POINT}",
        *_noise("v(sp,sn)", PHI2_DEVICES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _steps(period: float, count: int, high: float, rise: float, fall: float, edge: float) -> str:
    points = [(0.0, high)]
    for k in range(count):
        start = k * period
        if k:
            points += [(start + rise, 0.0), (start + rise + edge, high)]
        points += [(start + fall, high), (start + fall + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.12g} {v:g}" for t, v in points) + ")"


def sampling_deck(title: str, header: str, lv: Levels, clock, c_top: tuple[float, float],
                  sigma: tuple[float, float], count: int) -> str:
    """The stage's sampling network per side: its measured summing-node capacitance behind the top-plate switch,
    whose far end carries one Gaussian draw of sigma per conversion; count periods of the stage's clock."""
    period = clock.period
    lines = [
        f"* {title}",
        f".include {header}",
        "",
        f"VCMI vcmi 0 {lv.vcmi:g}",
        f"VK1E k1e 0 {_steps(period, count, 1.0, 0.0, clock.phi1e_fall, EDGE_S)}",
        "",
        "* one draw per conversion, constant from the start of its tracking phase",
        f"VNP np vcmi dc 0 trrandom(2 {period:.12g} 0 {sigma[0]:.9g} 0)",
        f"VNN nn vcmi dc 0 trrandom(2 {period:.12g} 0 {sigma[1]:.9g} 0)",
        "",
        "* top-plate switches and summing nodes",
        f"BTP topp np I = V(topp,np)*(V(k1e)*{c_top[0] / SAMPLE_TAU_S:.9g}+{G_OFF:g})",
        f"BTN topn nn I = V(topn,nn)*(V(k1e)*{c_top[1] / SAMPLE_TAU_S:.9g}+{G_OFF:g})",
        f"CTP topp 0 {c_top[0]:.9g}",
        f"CTN topn 0 {c_top[1]:.9g}",
        "",
        *WRDATA_CONTROL,
        f"tran 10p {count * period:.12g} 0 {period / 100:.6g}",
        f"let {SAMPLING_VECTORS[1]} = v(topp)-v(vcmi)",
        f"let {SAMPLING_VECTORS[2]} = v(topn)-v(vcmi)",
        f"wrdata {SAMPLING_WAVE} {' '.join(SAMPLING_VECTORS[1:])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_instants(clock, count: int) -> list[float]:
    return [k * clock.period + clock.phi1e_fall + READ_AFTER_S for k in range(WARMUP_PERIODS, count)]
