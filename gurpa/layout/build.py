"""Entry point under KLayout: klayout -zz -rd design=designs/stage1.toml -rd out=build/gds -r gurpa/layout/build.py

Writes OUT/cfcs_caparray.gds and OUT/cfcs_opamp.gds from the design. KLAYOUT_PATH must point at the kit's klayout
folder so that the SG13_dev PCell library loads; the project root must be the working folder (or on PYTHONPATH).
A design without a [bias] table (an array-only case) gets the array alone, and the run says so.
"""

import os
import sys
import time

sys.path.insert(0, os.getcwd())

from gurpa.circuits.caparray import CELL  # noqa: E402
from gurpa.circuits.opamp import CELL as OPAMP  # noqa: E402
from gurpa.design import load_design  # noqa: E402
from gurpa.layout.caparray_gds import write_caparray_gds  # noqa: E402
from gurpa.layout.opamp_gds import write_opamp_gds  # noqa: E402

_design = globals().get("design", "designs/stage1.toml")
_out = globals().get("out", "build/gds")
os.makedirs(_out, exist_ok=True)
_d = load_design(_design)
_path = os.path.join(_out, f"{CELL}.gds")
write_caparray_gds(_d, _path)
print(f"wrote {_path}")
if _d.bias is None:
    print(f"{OPAMP}: not written: {_design} has no [bias] table")
else:
    _t = time.perf_counter()
    _path = os.path.join(_out, f"{OPAMP}.gds")
    write_opamp_gds(_d, _path)
    print(f"wrote {_path} ({time.perf_counter() - _t:.1f} s)")
