"""Entry point under KLayout: klayout -zz -rd design=designs/stage1.toml -rd out=build/gds -r gurpa/layout/build.py"""

import os
import sys
import time

sys.path.insert(0, os.getcwd())

from gurpa.circuits.caparray import CELL  # noqa: E402
from gurpa.circuits.network import CELL as NETWORK, STAGE  # noqa: E402
from gurpa.circuits.opamp import CELL as OPAMP  # noqa: E402
from gurpa.design import load_design  # noqa: E402
from gurpa.layout.caparray_gds import write_caparray_gds  # noqa: E402
from gurpa.layout.network_gds import write_network_gds  # noqa: E402
from gurpa.layout.opamp_gds import write_opamp_gds  # noqa: E402
from gurpa.layout.stage_gds import write_stage_gds  # noqa: E402

# KLAYOUT_PATH must name the kit's klayout folder, for the SG13_dev PCells, and the project root must be the working
# folder. A design without [bias] gets the array alone, one without [switches] or [logic] no network and no stage.
_design = globals().get("design", "designs/stage1.toml")
_out = globals().get("out", "build/gds")
os.makedirs(_out, exist_ok=True)
_d = load_design(_design)


def _write(write, cell: str) -> None:
    t = time.perf_counter()
    path = os.path.join(_out, f"{cell}.gds")
    write(_d, path)
    print(f"wrote {path} ({time.perf_counter() - t:.1f} s)")


_write(write_caparray_gds, CELL)
if _d.bias is None:
    print(f"{OPAMP}, {NETWORK}, {STAGE}: not written: {_design} has no [bias] table")
else:
    _write(write_opamp_gds, OPAMP)
    if _d.switches is None or _d.drivers is None:
        print(f"{NETWORK}, {STAGE}: not written: {_design} has no [switches] or no [logic] table")
    else:
        _write(write_network_gds, NETWORK)
        _write(write_stage_gds, STAGE)
