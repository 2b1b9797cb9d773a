"""Runs the project's layout entry (gurpa/layout/build.py) under the klayout binary with the kit's PCells, for the
layout tests. A missing klayout or kit fails the calling test: nothing is skipped."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build_layouts(design: Path, out: Path) -> Path:
    """Write every cell's GDS of design into out; returns out."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"the kit's klayout folder is missing: {kit}"
    # the kit's PCell library writes fixed names into the temporary folder: one folder per run
    tmp = Path(out) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(tmp.resolve()))
    r = subprocess.run(["klayout", "-zz", "-rd", f"design={design}", "-rd", f"out={out}",
                        "-r", "gurpa/layout/build.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return out
