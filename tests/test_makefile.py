import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*args: str) -> str:
    out = subprocess.run(["make", "-n", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    return out.stdout


def test_signoff_waits_for_a_fresh_prediction():
    lines = dry_run("-W", "designs/stage1.toml", "signoff-cfcs_stage1").splitlines()
    predict = [k for k, line in enumerate(lines) if "-m gurpa predict" in line]
    signoff = [k for k, line in enumerate(lines) if line.startswith("signoff run signoff/cfcs_stage1.toml")]
    assert predict, "a changed design must rebuild build/predict/stage1.csv before signoff"
    assert signoff and predict[0] < signoff[0]
