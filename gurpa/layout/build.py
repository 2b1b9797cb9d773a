"""Entry point under KLayout: klayout -zz -rd design=designs/stage1.toml -rd out=build/gds -r gurpa/layout/build.py

Writes OUT/cfcs_caparray.gds from the design. KLAYOUT_PATH must point at the kit's klayout folder so that
the SG13_dev PCell library loads; the project root must be the working folder (or on PYTHONPATH).
"""

import os
import sys

sys.path.insert(0, os.getcwd())

from gurpa.design import load_design  # noqa: E402
from gurpa.layout.caparray_gds import write_caparray_gds  # noqa: E402
from gurpa.placement import CELL  # noqa: E402

_design = globals().get("design", "designs/stage1.toml")
_out = globals().get("out", "build/gds")
os.makedirs(_out, exist_ok=True)
_path = os.path.join(_out, f"{CELL}.gds")
write_caparray_gds(load_design(_design), _path)
print(f"wrote {_path}")
