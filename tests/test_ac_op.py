"""The ac bench on the schematic opamp at tt against gurpa predict: DC gain, output common mode and VDD current."""

import math
import os
import shutil
import subprocess
from pathlib import Path

from gurpa.measure import ac_post
from gurpa.netlist.opamp_spice import write_opamp
from gurpa.sizing.predict import predict
from gurpa.tables import _spiceinit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"


def test_prediction_against_the_schematic_opamp(design, spec, tmp_path):
    tt = next(c for c in spec.corners if c.name == "tt")
    write_opamp(design, tmp_path)
    body = BENCH.read_text().replace("{vdd}", f"{tt.vdd:g}").splitlines()
    deck = [body[0],
            f".lib cornerMOShv.lib {tt.mos_lib}",
            f".lib cornerRES.lib res_{tt.res}",
            f".lib cornerCAP.lib cap_{tt.cap}",
            f".temp {tt.temp:g}",
            ".include cfcs_opamp.spice",
            *body[1:]]
    (tmp_path / "ac.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(_spiceinit(), tmp_path / ".spiceinit")
    # source stepping passes a step with the Miller node z2 singular; ngspice warns and goes on, so only errors fail
    r = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                       capture_output=True, text=True, timeout=600)
    errors = [line for line in (r.stdout + r.stderr).splitlines() if line.lower().startswith("error")]
    assert r.returncode == 0 and not errors, errors
    op = ac_post.operating_point(tmp_path / ac_post.OUT_FILE)
    predicted = next(r for r in predict(design, spec, str(ROOT / "build" / "tables")) if r["corner"] == "tt")

    # the schematic at tt: 89.74 dB, -4.3 mV, 1.878 mA (run op-2); the prediction 88.13 dB and 1.852 mA
    assert abs(ac_post.dc_gain_db(op["transfer_function"]) - predicted["dc_gain_db"]) < 3
    assert abs(op["ocm_err_v"]) < 0.1
    assert math.isclose(op["idd_ma"], predicted["idd_ma"], rel_tol=0.025)
