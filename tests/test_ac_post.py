"""Post script of the ac bench: the bench deck run on an ideal stand-in of known gain, current and output common
mode, the transfer function's limits, and each input that must fail (exit 1, nothing on stdout).

tests/cases/predict_case.csv holds gurpa predict's layout: tt 92.0736 dB and 1.25 mA, ss_hot 89.4701 dB and
1.2 mA. The stand-in has A = 31622.7766 (90.0000 dB), so pred_delta_db is 2.0736 dB at tt (prediction above the
simulation) and 0.5299 dB at ss_hot (below).
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gurpa.measure import ac_post
from gurpa.measure._post_io import PostError

ROOT = Path(__file__).resolve().parent.parent
PREDICT = ROOT / "tests" / "cases" / "predict_case.csv"
BENCH = ROOT / "benches" / "ac.sp"

# ideal stand-in of cfcs_opamp: dc gain 31622.7766, outputs about vcmo + 10 mV, 1.5 mA from vdd; the bench's
# 10 uA into ibias comes from its vdd too, so the bench reads 1.51 mA
STANDIN = """.subckt cfcs_opamp vinp vinn voutp voutn sensep sensen vcmo ibias phi1 vdd vss
ediff d vss vinp vinn 31622.7766
ecm cm0 vss vcmo vss 1
vofs cm cm0 0.01
ep voutp cm d vss 0.5
en voutn cm d vss -0.5
isup vdd vss 1.5m
rbias ibias vss 85k
rphi phi1 vss 1meg
.ends
"""
GAIN_DB = 20 * math.log10(31622.7766)


def good(transfer=1 / (1 + 31622.7766), ocm=0.01, idd=1.51):
    return f"transfer_function = {transfer:.6e}\nocm_err_v = {ocm:.5e}\nidd_ma = {idd:.6e}\n"


def case_folder(tmp_path, text=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ac_post.OUT_FILE).write_text(good() if text is None else text)
    return folder


def run_post(monkeypatch, capsys, folder, corner="tt", predict=PREDICT):
    """main() in this process with signoff's variables; (exit code, stdout, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("GURPA_PREDICT", str(predict))
    code = ac_post.main()
    out, err = capsys.readouterr()
    return code, out, err


def printed(out: str) -> dict[str, float]:
    values = dict(line.split(" = ") for line in out.splitlines())
    assert list(values) == ["dc_gain_db", "pred_delta_db", "idd_pred_pct"], out
    return {k: float(v) for k, v in values.items()}


def test_bench_on_the_stand_in(tmp_path):
    """The bench deck itself, kit-free, then the script as signoff starts it."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = tmp_path / "run"
    run.mkdir()
    deck = BENCH.read_text().replace("{vdd}", "3.3").splitlines()
    (run / "ac.sp").write_text("\n".join([deck[0], STANDIN, *deck[1:]]) + "\n")
    r = subprocess.run([ngspice, "-b", "ac.sp"], cwd=run, capture_output=True, text=True, timeout=60)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "error" not in log.lower(), log
    assert "ocm_err_v = 1.000000e-02" in log and "idd_ma = 1.510000e+00" in log
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", GURPA_PREDICT=str(PREDICT), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "gurpa.measure.ac_post"], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    got = printed(p.stdout)
    assert got["dc_gain_db"] == pytest.approx(90.0, abs=1e-4)
    assert got["pred_delta_db"] == pytest.approx(2.0736, abs=1e-4)
    assert got["idd_pred_pct"] == pytest.approx(100 * (1.51 / 1.25 - 1), abs=1e-4)


def test_print_line_is_the_decks():
    assert ac_post.OUT_LINE in BENCH.read_text().splitlines()


@pytest.mark.parametrize("corner, delta, idd_pct", [("tt", 92.0736 - GAIN_DB, 100 * (1.51 / 1.25 - 1)),
                                                    ("ss_hot", GAIN_DB - 89.4701, 100 * (1.51 / 1.2 - 1))])
def test_figures_against_the_corners_row(tmp_path, monkeypatch, capsys, corner, delta, idd_pct):
    code, out, err = run_post(monkeypatch, capsys, case_folder(tmp_path), corner)
    assert code == 0, err
    got = printed(out)
    assert got["pred_delta_db"] == pytest.approx(delta, abs=1e-5)
    assert got["idd_pred_pct"] == pytest.approx(idd_pct, abs=1e-5)
    assert len(out.splitlines()[1].split("=")[1].strip().split(".")[1]) >= 4     # 4 decimals or more


@pytest.mark.parametrize("idd, expected", [(1.3, 4.0), (1.2, -4.0)])
def test_current_error_keeps_its_sign(tmp_path, monkeypatch, capsys, idd, expected):
    code, out, err = run_post(monkeypatch, capsys, case_folder(tmp_path, good(idd=idd)))
    assert code == 0, err
    assert printed(out)["idd_pred_pct"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("transfer, gain", [(1e-9, 20 * math.log10(1e9 - 1)), (0.999, 20 * math.log10(1 / 0.999 - 1))])
def test_transfer_just_inside_its_range(transfer, gain):
    assert ac_post.dc_gain_db(transfer) == pytest.approx(gain, abs=1e-9)


@pytest.mark.parametrize("transfer", [0.0, -1e-9, 1.0, 1.001])
def test_transfer_outside_its_range_fails(transfer):
    with pytest.raises(PostError, match="outside 0 .. 1"):
        ac_post.dc_gain_db(transfer)


@pytest.mark.parametrize("text, reason", [
    (good().replace("idd_ma", "idd_ua"), "is not the line of idd_ma"),
    ("".join(reversed(good().splitlines(keepends=True))), "is not the line of transfer_function"),
    ("".join(good().splitlines(keepends=True)[:2]), "2 lines, the deck prints 3"),
    (good() + "dc_gain_db = 90.0\n", "4 lines, the deck prints 3"),
    (good().replace("= 1.51", "= one"), "not a number"),
    (good(ocm=float("nan")), "ocm_err_v = 'nan' is not finite"),
    (good().replace("ocm_err_v =", "ocm_err_v"), "is not the line of ocm_err_v"),
    (good(idd=0.0), "draws no current"),
    (good(idd=-1.51), "draws no current"),
    (good(transfer=1.5), "outside 0 .. 1"),
    ("", "0 lines"),
], ids=["name", "order", "short", "extra", "word", "nan", "no-equals", "no-current", "negative-current",
        "positive-feedback", "empty"])
def test_garbled_output_fails(tmp_path, monkeypatch, capsys, text, reason):
    code, out, err = run_post(monkeypatch, capsys, case_folder(tmp_path, text))
    assert code == 1 and out == ""
    assert reason in err


def test_smallest_current_passes(tmp_path):
    path = case_folder(tmp_path, good(idd=1e-9)) / ac_post.OUT_FILE
    assert ac_post.operating_point(path)["idd_ma"] == 1e-9


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "cannot read" in err and ac_post.OUT_FILE in err


HEAD = PREDICT.read_text().splitlines()


def csv_with(*edits: tuple[int, str | None]) -> str:
    lines = list(HEAD)
    for row, new in edits:
        lines[row] = new
    return "\n".join(ln for ln in lines if ln is not None) + "\n"


@pytest.mark.parametrize("corner,text,reason", [
    ("tt_cold", None, "no row of corner 'tt_cold'"),
    ("tt", csv_with((4, HEAD[2].replace("92.0736", "91.0"))), "two rows of corner 'tt'"),
    ("ss_hot", csv_with((4, HEAD[2].replace("92.0736", "91.0"))), "two rows of corner 'tt'"),
    ("tt", csv_with((1, HEAD[1].replace("dc_gain_db", "gain_db"))), "0 columns named 'dc_gain_db'"),
    ("tt", csv_with((1, HEAD[1].replace("corner", "name"))), "0 columns named 'corner'"),
    ("tt", csv_with((1, HEAD[1].replace("idd_ma", "idd_a"))), "0 columns named 'idd_ma'"),
    ("tt", csv_with((2, HEAD[2].replace("92.0736", "92.07x6"))), "dc_gain_db = '92.07x6' is not a number"),
    ("tt", csv_with((2, HEAD[2].replace("71.264", "n/a"))), "pm_deg = 'n/a' is not a number"),
    ("tt", csv_with((2, HEAD[2].replace("92.0736", "nan"))), "is not finite"),
    ("tt", csv_with((2, HEAD[2] + ",1.0")), "a row has 13 fields, the header 12"),
    ("tt", "# only a comment\n", "no header line"),
], ids=["corner-missing", "duplicate-corner", "duplicate-other-corner", "column-missing", "corner-column-missing", "current-column-missing",
        "gain-not-a-number", "other-value-not-a-number", "nan", "extra-field", "no-header"])
def test_bad_predictions_fail(tmp_path, monkeypatch, capsys, corner, text, reason):
    predict = tmp_path / "predict.csv"
    predict.write_text(PREDICT.read_text() if text is None else text)
    code, out, err = run_post(monkeypatch, capsys, case_folder(tmp_path), corner, predict)
    assert code == 1 and out == ""
    assert reason in err


def test_missing_predictions_and_environment_fail(tmp_path, monkeypatch, capsys):
    folder = case_folder(tmp_path)
    code, out, err = run_post(monkeypatch, capsys, folder, "tt", tmp_path / "absent.csv")
    assert code == 1 and out == "" and "cannot read the predictions" in err
    code, out, err = run_post(monkeypatch, capsys, folder, None)
    assert code == 1 and out == "" and "SIGNOFF_CORNER is not set" in err
    monkeypatch.delenv("GURPA_PREDICT")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.chdir(tmp_path)                      # no build/predict/stage1.csv here: the default must be read
    assert ac_post.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and ac_post.DEFAULT_PREDICT in err
