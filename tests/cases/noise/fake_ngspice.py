"""Stand-in for `ngspice -b DECK` on the noise bench's decks: 2 pF summing nodes of which the sampling capacitors
hold 0.9, kT/C on them, an amplified noise of FAKE_NOISE_AMPLIFIED_UV at the input and held samples of exactly
their draw's rms."""

import math
import os
import re
import sys
from pathlib import Path

C_TOP = 2e-12
GAIN = 0.9
BOLTZMANN = 1.380649e-23


def devices(path: Path, total: float, negative: bool) -> None:
    second = -0.1 * total if negative else 0.3 * total
    first = total - second
    path.write_text("\n".join([
        "onoise_total = %.9e" % total,
        "onoise_total_n.xdut.x6.nsg13_hv_nmos = 1.234e-04",
        "onoise_total_n.xdut.x6.nsg13_hv_nmos_idid = %.9e" % (0.9 * first),
        "onoise_total_n.xdut.x6.nsg13_hv_nmos_flicker = %.9e" % (0.1 * first),
        "onoise_total_n.xdut.x6.nsg13_hv_nmos_flicker = 0.000000e+00",
        "onoise_total_n.xdut.x8.nsg13_hv_pmos = 5.0e-05",
        "onoise_total_n.xdut.x8.nsg13_hv_pmos_idid = %.9e" % second,
        "inoise_total = 1.0e-03",
    ]) + "\n")


def main() -> int:
    mode = os.environ.get("FAKE_NOISE_MODE", "ok")
    deck = Path(sys.argv[-1]).read_text()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    if mode == "crash" and "phi2" in deck.splitlines()[0]:
        print("fake ngspice: simulated crash")
        return 1
    if "sqrnoise" in deck and "c_top_p" in deck:
        for side in "pn":
            print(f"c_top_{side} = {C_TOP:.9e}")
            print(f"c_off_{side} = {C_TOP:.9e}")
        print(f"gain_p = {GAIN:.9e}")
        print(f"gain_n = {'0.9x' if mode == 'garbled' else GAIN}")
        total = 2 * BOLTZMANN * kelvin / C_TOP
        print(f"onoise_total = {total:.9e}")
        devices(Path("tracking_devices.txt"), total, False)
    elif "sqrnoise" in deck:
        if mode == "aborted":
            print("Error: simulation interrupted due to error!")
            return 0
        total = (2 * float(os.environ["FAKE_NOISE_AMPLIFIED_UV"]) * 1e-6) ** 2
        print(f"onoise_total = {total:.9e}")
        devices(Path("phi2_devices.txt"), total, mode == "negative")
        op = re.search(r"^print (@.*) > (\S+)$", deck, re.M)
        Path(op.group(2)).write_text("".join(f"{name} = 1.0e-04\n" for name in op.group(1).split()))
    else:
        if mode == "missing":
            return 0
        period = float(re.search(r"trrandom\(2 (\S+) 0 (\S+) 0\)", deck).group(1))
        sigma = [float(s) for s in re.findall(r"trrandom\(2 \S+ 0 (\S+) 0\)", deck)]
        stop = float(re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M).group(1))
        fall = float(re.findall(r"\S+ 1 (\S+) 0", re.search(r"pwl\(([^)]*)\)", deck).group(1))[0])
        # the draws (+1, +1), (+1, -1), (-1, -1), (-1, +1) in turn
        pattern = [(1, 1), (1, -1), (-1, -1), (-1, 1)]
        lines = ["time vtop_p vtop_n", "0 0 0"]
        for k in range(round(stop / period)):
            a, b = pattern[k % 4]
            for t in (k * period + fall + 0.2e-9, (k + 1) * period - 0.2e-9):
                lines.append(f"{t:.12e} {a * sigma[0]:.12e} {-b * sigma[1]:.12e}")
        Path(re.search(r"^wrdata (\S+)", deck, re.M).group(1)).write_text("\n".join(lines) + "\n")
    print("fake ngspice: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
