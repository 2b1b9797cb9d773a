"""Command bench `ratio` of cfcs_caparray: the capacitance that each bottom plate couples into its own summing
node in the extracted array, and the C2/C1 ratio error that wiring adds on each side.

    python3 -m gurpa.measure.caparray_ratio            (under signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)

ngspice AC at 1 MHz with TOPP and TOPN held at 0 V: one bottom plate at a time is driven with 1 V, and the
current into its side's summing-node source gives C = |Im(I)| / (2 pi f). This counts the cap_cmim units at the
corner's capacitance and every extracted wiring capacitance between the plate's net and the summing node. The
deck connects the extracted cell by port name, in the order that its .subckt line gives; ports other than
gurpa.circuits.caparray.PORTS fail the run.

Figures, printed as `name = number` (signoff names them ratio.NAME): c1p_ff, c2p_ff, c1n_ff, c2n_ff;
delta_p_pct = 100 (C2P/C1P - 1), delta_n_pct likewise; sys_delta_pct, the larger of |delta_p_pct| and
|delta_n_pct|. With nominal units (no random mismatch in
the extracted netlist), delta is the systematic ratio error of the drawn array.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gurpa.circuits.caparray import CELL, PORTS
from gurpa.measure._post_io import PostError, env, finish

FREQ_HZ = 1e6
# (figure, driven source, summing-node source)
DRIVES = (("c1p", "vc1p", "vtp"), ("c2p", "vc2p", "vtp"), ("c1n", "vc1n", "vtn"), ("c2n", "vc2n", "vtn"))
_LINE = re.compile(r"^cap_(c[12][pn])\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*error\b.*$", re.I | re.M)


MeasureError = PostError   # the error of every measurement script (gurpa/measure/_post_io.py)


def subckt_ports(netlist: str) -> tuple[str, ...]:
    """Port order of cfcs_caparray as its one .subckt line in the netlist gives it (continuation lines joined).

    The ports must be those of gurpa.circuits.caparray.PORTS, each once, in any order; anything else fails.
    """
    lines: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [t for t in (ln.split() for ln in lines)
             if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == CELL]
    if len(heads) != 1:
        raise MeasureError(f"the netlist holds {len(heads)} .subckt {CELL} lines, not one")
    ports = tuple(t for t in heads[0][2:] if "=" not in t)
    if sorted(p.upper() for p in ports) != sorted(PORTS):
        raise MeasureError(f".subckt {CELL} has ports {' '.join(ports) or '(none)'}; the bench needs "
                           f"{' '.join(PORTS)}, each once")
    return ports


def deck(header: str, netlist: str, ports: tuple[str, ...] = PORTS) -> str:
    """The bench deck; XDUT's nodes follow the netlist's port order (VSS on node 0)."""
    nodes = " ".join("0" if p.upper() == "VSS" else p.upper() for p in ports)
    lines = [
        "* ratio bench of cfcs_caparray: bottom plate to summing node, one plate at a time",
        f".include {header}",
        f".include {netlist}",
        f"XDUT {nodes} {CELL}",
        "VTP TOPP 0 dc 0",
        "VTN TOPN 0 dc 0",
        "VC1P C1BP 0 dc 0 ac 0",
        "VC2P C2BP 0 dc 0 ac 0",
        "VC1N C1BN 0 dc 0 ac 0",
        "VC2N C2BN 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
    ]
    for name, drive, sense in DRIVES:
        lines += [
            f"alter @{drive}[acmag]=1",
            f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
            f"let cap_{name} = abs(imag(i({sense})))/(2*pi*{FREQ_HZ:g})",
            f"print cap_{name}",
            f"alter @{drive}[acmag]=0",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log: str) -> dict[str, float]:
    """Capacitances in F from the ngspice log; every one of the four must be there once, finite and positive."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        m = _LINE.match(line.strip())
        if not m:
            continue
        name, text = m.groups()
        if name in found:
            raise MeasureError(f"cap_{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"cap_{name}: cannot read {text!r}") from None
        if not value > 0 or value != value or value == float("inf"):
            raise MeasureError(f"cap_{name}: {value!r} is not a positive capacitance")
        found[name] = value
    missing = [n for n, _, _ in DRIVES if n not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join('cap_' + n for n in missing)} in the ngspice log")
    return found


def check_log(log: str) -> None:
    """An ngspice log with an error line voids the run ('Error:' or 'Error on line ...')."""
    m = _ERROR.search(log)
    if m:
        raise MeasureError(f"ngspice reported: {m.group(0).strip()}")


def figures(caps: dict[str, float]) -> dict[str, float]:
    dp = 100.0 * (caps["c2p"] / caps["c1p"] - 1.0)
    dn = 100.0 * (caps["c2n"] / caps["c1n"] - 1.0)
    out = {f"{n}_ff": caps[n] * 1e15 for n, _, _ in DRIVES}
    out.update(delta_p_pct=dp, delta_n_pct=dn, sys_delta_pct=max(abs(dp), abs(dn)))
    return out


def run(header: Path, netlist: Path, workdir: Path) -> dict[str, float]:
    for p in (header, netlist):
        if not p.is_file():
            raise MeasureError(f"missing input {p}")
    ports = subckt_ports(netlist.read_text(errors="replace"))
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", workdir / ".spiceinit")
    (workdir / "ratio.sp").write_text(deck(str(header), str(netlist), ports))
    r = subprocess.run([ngspice, "-b", "ratio.sp"], cwd=workdir, env=dict(os.environ, PDK="ihp-sg13g2"),
                       capture_output=True, text=True,
                       timeout=600)
    (workdir / "ratio.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise MeasureError(f"ngspice exited {r.returncode}; see {workdir / 'ratio.log'}")
    check_log(r.stdout + r.stderr)
    return figures(parse(r.stdout))


def main() -> int:
    return finish("ratio", lambda: run(*(Path(env(k)) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))),
                  ".6g")


if __name__ == "__main__":
    sys.exit(main())
