"""Command bench noise of cfcs_stage1: sampled and amplified noise where the next stage samples, at the input."""

from __future__ import annotations

import json
import os
import sys
from pathlib import Path

from gurpa.measure import noise_deck as ND
from gurpa.measure import noise_post as NP
from gurpa.measure._post_io import PostError, finish, read_text
from gurpa.measure.ac_post import DEFAULT_PREDICT, predicted
from gurpa.measure import settle as ST
from gurpa.measure.settle import run_ngspice
from gurpa.measure.settle_probe import clock_of
from gurpa.measure.stage_netlist import cards, instance, merge_parallel, subckts

SUMMING_NETS = ("TOPP", "TOPN")
CAP_MODEL = "cap_cmim"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RUN_FILE = "noise_run.json"


def stage_cards(netlist: str) -> list[str]:
    found = cards(netlist)
    cell = subckts(found)[ND.CELL]
    return found[cell.head + 1:cell.tail]


def bottom_plates(body: list[str]) -> dict[str, list[str]]:
    """The nets that the cap_cmim instances of each summing node join it to."""
    found: dict[str, list[str]] = {net: [] for net in SUMMING_NETS}
    for card in body:
        parts = instance(card)
        if parts is None or parts[2].lower() != CAP_MODEL or len(parts[1]) != 2:
            continue
        a, b = (n.upper() for n in parts[1])
        for top, other in ((a, parts[1][1]), (b, parts[1][0])):
            if top in found and other.upper() not in SUMMING_NETS and other not in found[top]:
                found[top].append(other)
    for net, plates in found.items():
        if not plates:
            raise PostError(f"no {CAP_MODEL} of {ND.CELL} has a plate on {net}")
    return found


def mos_instances(body: list[str]) -> tuple[list[tuple[str, str]], dict[str, str]]:
    mos, text = [], {}
    for card in body:
        parts = instance(card)
        if parts is None:
            continue
        name = parts[0].lower()
        text[name] = card
        if parts[2].lower() in MOS_MODELS:
            mos.append((name, parts[2].lower()))
    if not mos:
        raise PostError(f"{ND.CELL} holds no MOS")
    return mos, text


def read_folder(folder: Path, corner_name: str) -> tuple[dict[str, float], list[dict]]:
    """Figures of a run folder that the bench has filled, from its files alone."""
    from gurpa.spec import load_spec

    spec = load_spec(os.environ.get("GURPA_SPEC") or ST.SPEC)
    spec.corner(corner_name)
    pred = predicted(Path(os.environ.get("GURPA_PREDICT") or DEFAULT_PREDICT), corner_name, ("noise_uvrms",))
    limit = NP.noise_limit(Path(os.environ.get("GURPA_LIMITS") or NP.LIMITS))
    values, devices = NP.figures(folder, clock_of(spec), spec.gain_before, pred["noise_uvrms"], limit)
    run = json.loads(read_text(folder / RUN_FILE, "the run record "))
    rows = NP.write_devices(folder / NP.DEVICES_FILE, devices, run["cards"],
                            NP.operating_point(folder / ND.OPERATING_POINT), spec.gain_before)
    return values, rows


def compute() -> dict[str, float]:
    st = ST.stage_inputs()
    folder, header, netlist, ports, spec, design, corner, net, levels = (
        st.folder, st.header, st.netlist, st.ports, st.spec, st.design, st.corner, st.net, st.levels)

    merged, before, after = merge_parallel(netlist)
    cells = folder / "noise_cells.spice"
    cells.write_text(merged)
    print(f"noise: {before} MOS instances, {after} once parallel ones are merged", file=sys.stderr)
    body = stage_cards(merged)
    bottoms = bottom_plates(body)
    mos, text = mos_instances(body)
    (folder / RUN_FILE).write_text(json.dumps({"corner": corner.name, "cards": text}, indent=1) + "\n")

    cpu = {}
    title = f"noise: {corner.name}"
    for name, deck in (("tracking", ND.tracking_deck(f"{title}, tracking network", str(header), str(cells), ports,
                                                     levels, bottoms)),
                       ("phi2", ND.phi2_deck(f"{title}, phi2", str(header), str(cells), ports, levels, net, mos))):
        path = folder / f"{name}.sp"
        path.write_text(deck)
        cpu[name] = run_ngspice(path)

    caps = NP.capacitance(folder / ND.TRACKING_LOG)
    sigma = NP.sampling_sigma(caps["c_top"], corner.kelvin)
    clock = clock_of(spec)
    count = ND.SAMPLES + ND.WARMUP_PERIODS
    path = folder / "sampling.sp"
    path.write_text(ND.sampling_deck(f"{title}, sampled draws", str(header), levels, clock, caps["c_top"], sigma,
                                     count))
    cpu["sampling"] = run_ngspice(path)
    print("noise: ngspice cpu " + ", ".join(f"{k} {v:.1f} s" for k, v in cpu.items()), file=sys.stderr)

    values, rows = read_folder(folder, corner.name)
    for row in rows[:5]:
        print(f"noise: {row['instance']} {row['share_pct']:.1f} % of the amplified power: {row['card']}",
              file=sys.stderr)
    limit = NP.noise_limit(Path(os.environ.get("GURPA_LIMITS") or NP.LIMITS))
    print(f"noise: {values['input_uvrms']:.2f} +/- {values['input_halfwidth_uvrms']:.2f} uVrms, the row "
          f"{NP.verdict(values['input_uvrms'], values['input_halfwidth_uvrms'], limit)}", file=sys.stderr)
    values["cpu_s"] = sum(cpu.values())
    return values


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv

    def run() -> dict[str, float]:
        if args:
            raise PostError("usage: python3 -m gurpa.measure.noise")
        return compute()

    return finish("noise", run, ".6g")


if __name__ == "__main__":
    sys.exit(main())
