"""Stand-in for `ngspice -b DECK` on the settle and mc benches' decks: writes the wrdata file from the deck's own
sources. Under a header with mismatch sections, FAKE_MC_DELTA adds delta |vin| with the sign of s (a capacitor
error that the swap alternates) and FAKE_MC_OFFSET a fixed shift."""

import os
import re
import sys
from pathlib import Path

import numpy as np


def pwl(deck: str, source: str) -> tuple[np.ndarray, np.ndarray]:
    m = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck, re.M)
    numbers = [float(x) for x in m.group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def main() -> int:
    mode = os.environ.get("FAKE_NGSPICE_MODE", "ok")
    if mode == "crash":
        print("fake ngspice: simulated crash")
        return 1
    if mode in ("singular", "unsolved"):
        print("Warning: singular matrix:  check node xdut.net_1")
        print("Note: Starting dynamic gmin stepping")
        print("Note: Dynamic gmin stepping completed" if mode == "singular" else
              "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed")
    deck = Path(sys.argv[-1]).read_text()
    stop = float(re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M).group(1))
    wave, *vectors = re.search(r"^wrdata\s+(.*)$", deck, re.M).group(1).split()
    vdd = float(re.search(r"^VDD\s+\S+\s+\S+\s+(\S+)", deck, re.M).group(1))
    vref = float(re.search(r"^VREFP\s+\S+\s+\S+\s+(\S+)", deck, re.M).group(1)) - \
        float(re.search(r"^VREFN\s+\S+\s+\S+\s+(\S+)", deck, re.M).group(1))
    corners = np.concatenate([pwl(deck, name)[0] for name in ("VPHI2", "VKN1E", "VSP", "VD")])
    t = np.unique(np.round(np.concatenate([corners, np.linspace(0, stop, int(stop / 1e-9) + 1)]), 15))
    t = t[t <= stop]
    level = {name: np.interp(t, *pwl(deck, name)) for name in ("VPHI2", "VKN1E", "VSP", "VSN", "VD", "VS")}
    d = np.round(level["VD"] / vdd)
    vin = level["VSP"] - level["VSN"]
    vout = 2 * vin - (2 * d - 1) * vref + float(os.environ.get("FAKE_SETTLE_ERROR_V", "0"))
    header = Path(re.search(r"^\.include\s+(\S+)", deck, re.M).group(1))
    if header.is_file() and "_mismatch" in header.read_text():
        sign = 1 - 2 * np.round(level["VS"] / vdd)
        vout = vout + float(os.environ.get("FAKE_MC_DELTA", "0")) * np.abs(vin) * sign + \
            float(os.environ.get("FAKE_MC_OFFSET", "0"))
    if mode == "missing":
        return 0
    lines = [" ".join(["time", *vectors])]
    lines += [f"{a:.12e} {b:.12e} {c:.12e} {e:.12e}" for a, b, c, e in zip(t, level["VPHI2"], level["VKN1E"], vout)]
    if mode == "garbled":
        middle = lines[len(lines) // 2].split()
        lines[len(lines) // 2] = " ".join(middle[:-1] + ["0.95x"])
    Path(wave).write_text("\n".join(lines) + "\n")
    print("fake ngspice: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
