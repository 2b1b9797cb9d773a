"""Settle probe: cfcs_opamp in a stage of ideal switches and capacitors, transient and noise decks and their runs."""

from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from gurpa.circuits.opamp import CELL
from gurpa.design import load_design
from gurpa.measure.settle_probe_post import CPU, DECK, MANIFEST, WAVE
from gurpa.netlist.opamp_spice import opamp_spice
from gurpa.spec import load_spec
from gurpa.tables import BuildError, run_deck

EDGE_S = 100e-12
BOTTOM_DELAY_S = 0.5e-9
HOLD_S = 200e-9
# stands for 0 ohm: the short r_top case, the input switches and the predecessor hold
SHORT_OHM = 1e-3
G_OFF = 1e-12
# 20 ps keeps h^2/8 |v''| under 1 uV in the last 2.5 ns of PHI2; the held twin is read at its end alone
MAX_STEP_S = 20e-12
HELD_MAX_STEP_S = 100e-12
RELTOL = 1e-6
VNTOL = 1e-8
NOISE_BAND_HZ = (1e3, 1e11)
NOISE_POINTS_PER_DECADE = 50
NOISE_CORNERS = ("tt_hot", "tt")
C_FREQ_HZ = 1e6
R_DC_OHM = 1e9
R_DC_FEEDBACK_OHM = 1e12

# name: (vin / vref, decision)
CONVERSIONS = {"p098_d1": (0.98, 1), "p002_d1": (0.02, 1), "p005_d0": (0.05, 0)}
PREDECESSORS = ("zero", "opposite")
R_TOP_CASES = ("short", "bound")
# the head of a transient's control block whose vectors go out by wrdata
WRDATA_CONTROL = (".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12")


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Clock:
    """Edge instants of one conversion (s); every edge starts at its instant and lasts EDGE_S."""

    period: float
    phi1e_fall: float
    phi1_fall: float
    phi2_rise: float
    phi2_fall: float
    next_phi1e_fall: float
    next_phi1_fall: float
    read: float


def clock_of(spec) -> Clock:
    half = 0.5 / spec.clock
    window = spec.settle_window
    return Clock(period=1 / spec.clock, phi1e_fall=window, phi1_fall=window + BOTTOM_DELAY_S, phi2_rise=half,
                 phi2_fall=half + window + BOTTOM_DELAY_S, next_phi1e_fall=half + window,
                 next_phi1_fall=half + window + BOTTOM_DELAY_S, read=half + window)


def residue(spec, conversion: str) -> float:
    frac, d = CONVERSIONS[conversion]
    return 2 * frac * spec.vref - (2 * d - 1) * spec.vref


def _pulse(high: float, rise: float | None, fall: float | None) -> str:
    points = [(0.0, 0.0 if rise else high)]
    if rise:
        points += [(rise, 0.0), (rise + EDGE_S, high)]
    if fall:
        points += [(fall, high), (fall + EDGE_S, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _switch(name: str, a: str, b: str, clk: str, r_on: float) -> str:
    return f"B{name} {a} {b} I = V({a},{b})*(V({clk})*{1 / r_on:.9g}+{G_OFF:g})"


def next_stage(net, r_top: float, outp: str, outn: str) -> list[str]:
    """The next stage's sampling network on the outputs: its bottom-plate switches (kn1), capacitors with their
    top-plate parasitic and its PHI1E gate to VCMI (kn1e)."""
    return [
        _switch("BP", outp, "nbp", "kn1", net.r_bot),
        _switch("BN", outn, "nbn", "kn1", net.r_bot),
        f"CNP nbp ntp {net.c_next:.6g}",
        f"CNN nbn ntn {net.c_next:.6g}",
        f"CQP ntp 0 {net.cp_next:.6g}",
        f"CQN ntn 0 {net.cp_next:.6g}",
        _switch("UP", "ntp", "vcmi", "kn1e", r_top),
        _switch("UN", "ntn", "vcmi", "kn1e", r_top),
    ]


def next_stage_hold() -> list[str]:
    """The next stage's plates held at the predecessor (predp, predn) and VCMI in its PHI2 (kn2)."""
    return [
        _switch("HP", "nbp", "predp", "kn2", SHORT_OHM),
        _switch("HN", "nbn", "predn", "kn2", SHORT_OHM),
        _switch("GP", "ntp", "vcmi", "kn2", SHORT_OHM),
        _switch("GN", "ntn", "vcmi", "kn2", SHORT_OHM),
    ]


def _head(title: str, corner) -> list[str]:
    return [
        f"* {title}",
        f".lib cornerMOShv.lib {corner.mos_lib}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".include {CELL}.spice",
    ]


def _levels(design, spec, corner, ac_source: str = "") -> list[str]:
    def ac(name):
        return " ac 1" if name == ac_source else ""
    return [
        "* supplies and levels",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
        f"VCMI vcmi 0 {spec.vcmi:g}{ac('VCMI')}",
        f"VCMO vcmo 0 {spec.vcmo:g}",
        f"VREFP vrefp 0 {spec.vcm_in + spec.vref / 2:g}{ac('VREFP')}",
        f"VREFN vrefn 0 {spec.vcm_in - spec.vref / 2:g}",
        f"IB vdd ibias dc {design.bias.ibias:g}",
    ]


def _caps(net, bottom_p: tuple[str, str], bottom_n: tuple[str, str]) -> list[str]:
    return [
        "* sampling capacitors and top-plate parasitics",
        f"C1P topp {bottom_p[0]} {net.c1:.6g}",
        f"C2P topp {bottom_p[1]} {net.c2:.6g}",
        f"CPP topp 0 {net.cp:.6g}",
        f"C1N topn {bottom_n[0]} {net.c1:.6g}",
        f"C2N topn {bottom_n[1]} {net.c2:.6g}",
        f"CPN topn 0 {net.cp:.6g}",
    ]


def _opamp(phi1: str) -> list[str]:
    return [f"xop topn topp outp outn outp outn vcmo ibias {phi1} vdd vss {CELL}"]


def tran_deck(design, spec, corner, net, r_top_own: float, r_top_case: str, conversion: str, predecessor: str,
              held: bool) -> str:
    clk = clock_of(spec)
    frac, d = CONVERSIONS[conversion]
    vin = frac * spec.vref
    r = residue(spec, conversion)
    pred = {"zero": 0.0, "opposite": -r}[predecessor]
    r_top = SHORT_OHM if r_top_case == "short" else net.r_top
    ref_p, ref_n = ("vrefp", "vrefn") if d else ("vrefn", "vrefp")
    stop = clk.phi2_rise + HOLD_S if held else clk.period
    phi2_fall = None if held else clk.phi2_fall
    next_phi1e_fall = None if held else clk.next_phi1e_fall
    next_phi1_fall = None if held else clk.next_phi1_fall
    title = (f"settle probe: {corner.name}, r_top {r_top_case}, vin {frac:+g} vref, d = {d}, predecessor "
             f"{predecessor}{', phi2 held' if held else ''}")
    lines = _head(title, corner) + [
        f".options reltol={RELTOL:g} vntol={VNTOL:g}",
        "",
        *_levels(design, spec, corner),
        f"VSP vsp 0 {spec.vcm_in + vin / 2:.9g}",
        f"VSN vsn 0 {spec.vcm_in - vin / 2:.9g}",
        f"VPP predp 0 {spec.vcmo + pred / 2:.9g}",
        f"VPN predn 0 {spec.vcmo - pred / 2:.9g}",
        "",
        "* clocks, 0 to 1 except the opamp's phi1 port",
        f"VPHI1 phi1 0 {_pulse(corner.vdd, None, clk.phi1_fall)}",
        f"VK1E k1e 0 {_pulse(1, None, clk.phi1e_fall)}",
        f"VK1 k1 0 {_pulse(1, None, clk.phi1_fall)}",
        f"VK2 k2 0 {_pulse(1, clk.phi2_rise, phi2_fall)}",
        f"VKN1E kn1e 0 {_pulse(1, clk.phi2_rise, next_phi1e_fall)}",
        f"VKN1 kn1 0 {_pulse(1, clk.phi2_rise, next_phi1_fall)}",
        f"VKN2 kn2 0 {_pulse(1, None, clk.phi1_fall)}",
        "",
        *_opamp("phi1"),
        "",
        *_caps(net, ("c1bp", "c2bp"), ("c1bn", "c2bn")),
        "",
        "* switches: conductances that follow their clock over the edge, with no charge injection",
        "* phi1e top plates",
        _switch("TP", "topp", "vcmi", "k1e", r_top_own),
        _switch("TN", "topn", "vcmi", "k1e", r_top_own),
        "* phi1 bottom plates",
        _switch("S1P", "c1bp", "vsp", "k1", SHORT_OHM),
        _switch("S2P", "c2bp", "vsp", "k1", SHORT_OHM),
        _switch("S1N", "c1bn", "vsn", "k1", SHORT_OHM),
        _switch("S2N", "c2bn", "vsn", "k1", SHORT_OHM),
        "* phi2 feedback and reference",
        _switch("FP", "c1bp", "outp", "k2", net.r_fb),
        _switch("FN", "c1bn", "outn", "k2", net.r_fb),
        _switch("RP", "c2bp", ref_p, "k2", net.r_ref),
        _switch("RN", "c2bn", ref_n, "k2", net.r_ref),
        "",
        "* next stage",
        *next_stage(net, r_top, "outp", "outn"),
        "* predecessor held on the next stage until its phi2 ends",
        *next_stage_hold(),
        "",
        *WRDATA_CONTROL,
        f"tran 10p {stop:.6g} 0 {HELD_MAX_STEP_S if held else MAX_STEP_S:g}",
        "let vout = v(outp)-v(outn)",
        "let vsamp = v(nbp)-v(ntp)-v(nbn)+v(ntn)",
        f"wrdata {WAVE} vout vsamp",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _noise_control(output: str, source: str, name: str) -> list[str]:
    low, high = NOISE_BAND_HZ
    return [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}",
        "setplot noise2",
        f"let {name} = onoise_total",
        f"print {name}",
    ]


def phi2_noise_deck(design, spec, corner, net, r_top_case: str, noisy_load: bool) -> str:
    quiet = "" if noisy_load else " noisy=0"
    r_top = SHORT_OHM if r_top_case == "short" else net.r_top
    lines = _head(f"settle probe noise, phi2: {corner.name}, r_top {r_top_case}, load switches "
                  f"{'noisy' if noisy_load else 'noiseless'}", corner) + [
        "",
        *_levels(design, spec, corner, ac_source="VREFP"),
        "VPHI1 phi1 0 0",
        "",
        *_opamp("phi1"),
        "",
        *_caps(net, ("c1bp", "c2bp"), ("c1bn", "c2bn")),
        "",
        "* phi2 gates, d = 1",
        f"RFP c1bp outp {net.r_fb:.6g}",
        f"RFN c1bn outn {net.r_fb:.6g}",
        f"RRP c2bp vrefp {net.r_ref:.6g}",
        f"RRN c2bn vrefn {net.r_ref:.6g}",
        "",
        "* next stage",
        f"RBP outp nbp {net.r_bot:.6g}{quiet}",
        f"RBN outn nbn {net.r_bot:.6g}{quiet}",
        f"CNP nbp ntp {net.c_next:.6g}",
        f"CNN nbn ntn {net.c_next:.6g}",
        f"CQP ntp 0 {net.cp_next:.6g}",
        f"CQN ntn 0 {net.cp_next:.6g}",
        f"RUP ntp vcmi {r_top:.6g}{quiet}",
        f"RUN ntn vcmi {r_top:.6g}{quiet}",
        "",
        "* operating point of the summing nodes",
        f"RGP topp vcmi {R_DC_OHM:g} noisy=0",
        f"RGN topn vcmi {R_DC_OHM:g} noisy=0",
        f"RDP outp topp {R_DC_FEEDBACK_OHM:g} noisy=0",
        f"RDN outn topn {R_DC_FEEDBACK_OHM:g} noisy=0",
        "",
        "* voltage across the next stage's capacitors",
        "ESP sp 0 nbp ntp 1",
        "ESN sn 0 nbn ntn 1",
        "",
        *_noise_control("v(sp,sn)", "vrefp", "amplified_v"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phi1_noise_deck(design, spec, corner, net, r_top_own: float) -> str:
    w = f"(2*pi*{C_FREQ_HZ:g})"
    lines = _head(f"settle probe noise, phi1: {corner.name}, top plates to vcmi through the stage's own phi1e gate",
                  corner) + [
        "",
        *_levels(design, spec, corner),
        f"VSP vsp 0 {spec.vcm_in:g} ac 1",
        f"VSN vsn 0 {spec.vcm_in:g}",
        f"VPHI1 phi1 0 {corner.vdd:g}",
        "",
        *_opamp("phi1"),
        "",
        *_caps(net, ("vsp", "vsp"), ("vsn", "vsn")),
        "",
        "* phi1e gates, with sources for the summing-node admittance",
        f"RTP topp xp {r_top_own:.6g}",
        f"RTN topn xn {r_top_own:.6g}",
        "VXP xp vcmi dc 0 ac 0",
        "VXN xn vcmi dc 0 ac 0",
        "",
        *_noise_control("v(topp,topn)", "vsp", "sampled_top_v"),
        "setplot const",
        "alter @vsp[acmag]=0",
        "alter @vxp[acmag]=0.5",
        "alter @vxn[acmag]=-0.5",
        f"ac lin 1 {C_FREQ_HZ:g} {C_FREQ_HZ:g}",
        f"let c_top_p = imag((v(xp)-v(topp))/{r_top_own:.6g}/v(topp))/{w}",
        f"let c_top_n = imag((v(xn)-v(topn))/{r_top_own:.6g}/v(topn))/{w}",
        "print c_top_p",
        "print c_top_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _cards(text: str) -> list[str]:
    return [line for line in text.splitlines() if not line.startswith("*")]


def write_probe(design_path: str, spec_path: str, tables: str, opamp_path: str, out: str | Path) -> list[Path]:
    """Write every run folder of the probe under out and its manifest; return the decks."""
    # the sizer is imported here, so the deck writers and the post script load without it
    from gurpa.sizing.network import drawn_network, r_top_bound
    from gurpa.sizing.predict import array_of

    design = load_design(design_path)
    spec = load_spec(spec_path)
    opamp = Path(opamp_path)
    if not opamp.is_file() or _cards(opamp.read_text()) != _cards(opamp_spice(design)):
        raise ProbeError(f"{opamp} is missing or not written from {design_path}: run gurpa build first")
    arr = array_of(design)
    clk = clock_of(spec)
    for name in NOISE_CORNERS:
        spec.corner(name)

    out = Path(out)
    if out.is_dir() and any(out.iterdir()):
        if not (out / MANIFEST).is_file():
            raise ProbeError(f"{out} is not empty and holds no {MANIFEST}: not removed")
        shutil.rmtree(out)
    decks: list[Path] = []
    manifest = {"design": str(design_path), "spec": str(spec_path), "clock": asdict(clk),
                "held_stop": clk.phi2_rise + HOLD_S,
                "limit_v": spec.limits.settle_error_max * spec.gain_before * spec.full_scale,
                "tran": [], "noise": []}

    def put(folder: str, text: str) -> None:
        path = out / folder / DECK
        path.parent.mkdir(parents=True)
        path.write_text(text)
        shutil.copy(opamp, path.parent / f"{CELL}.spice")
        decks.append(path)

    for corner in spec.corners:
        net = drawn_network(design, spec, tables, corner, arr)
        r_top_own = r_top_bound(arr, corner, 1.0)
        for r_top_case in R_TOP_CASES:
            for conversion in CONVERSIONS:
                for predecessor in PREDECESSORS:
                    run = f"{corner.name}/{r_top_case}_{conversion}_{predecessor}"
                    for held in (False, True):
                        put(run + ("_held" if held else ""),
                            tran_deck(design, spec, corner, net, r_top_own, r_top_case, conversion, predecessor,
                                      held))
                    manifest["tran"].append({"run": run, "held": run + "_held", "corner": corner.name,
                                             "r_top": r_top_case, "conversion": conversion,
                                             "predecessor": predecessor, "r_ideal": residue(spec, conversion)})
        if corner.name in NOISE_CORNERS:
            phi1 = f"{corner.name}/noise_phi1"
            put(phi1, phi1_noise_deck(design, spec, corner, net, r_top_own))
            for r_top_case in R_TOP_CASES:
                entry = {"corner": corner.name, "r_top": r_top_case, "phi1": phi1, "gain": (net.c1 + net.c2) / net.c1,
                         "cs": net.c1 + net.c2}
                for noisy in (False, True):
                    key = "phi2_noisy" if noisy else "phi2_quiet"
                    entry[key] = f"{corner.name}/noise_{r_top_case}_{key}"
                    put(entry[key], phi2_noise_deck(design, spec, corner, net, r_top_case, noisy))
                manifest["noise"].append(entry)

    (out / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return decks


def run_one(deck: Path) -> tuple[Path, float | str]:
    try:
        cpu = run_deck(deck)
    except BuildError as exc:
        return deck, str(exc)
    (deck.parent / CPU).write_text(f"cpu_s = {cpu:.3f}\n")
    return deck, cpu


def run_all(decks: list[Path], jobs: int) -> list[str]:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_one, decks))
    failed = [f"{deck.parent}: {result}" for deck, result in results if isinstance(result, str)]
    total = sum(result for _, result in results if not isinstance(result, str))
    print(f"settle probe: {len(decks) - len(failed)} of {len(decks)} runs, ngspice cpu {total:.1f} s")
    return failed


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gurpa.measure.settle_probe")
    ap.add_argument("--design", default="designs/stage1.toml")
    ap.add_argument("--spec", default="specs/stage1.toml")
    ap.add_argument("--tables", default="build/tables")
    ap.add_argument("--opamp", default=f"build/spice/{CELL}.spice")
    ap.add_argument("--out", default="build/probes/settle_probe")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--write-only", action="store_true")
    args = ap.parse_args(argv)
    try:
        decks = write_probe(args.design, args.spec, args.tables, args.opamp, args.out)
    except (ProbeError, OSError, ValueError) as exc:
        print(f"settle probe: {exc}", file=sys.stderr)
        return 1
    if args.write_only:
        print(f"settle probe: wrote {len(decks)} decks under {args.out}")
        return 0
    failed = run_all(decks, max(1, min(args.jobs, os.cpu_count() or 1)))
    for line in failed:
        print(f"settle probe: FAIL {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
