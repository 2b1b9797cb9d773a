"""Post script of the loop bench (gurpa.measure.loop_post): margins read back from synthetic probe data, the inputs
that must fail, the two-probe method on a two-pole SPICE model with hand margins, and the
control block of benches/loop.sp against the case deck's.

Synthetic data. Each mode's probe quantities come from a two-port at the cut, port 1 at op and port 2 at ld, with
y11 = 1 S, y22 = 0.5 S, y21 = 0.1 S and y12 = T (y11 + y22) - y21, so that the script's T = (y12 + y21)/(y11 + y22)
is the T wanted. Each run is solved from KCL: v_op - v_ld = Vs, (y11 + y21) v_op + (y12 + y22) v_ld = I, and the
probe current from op to ld is -(y11 v_op + y12 v_ld). The N side carries -1 times the P side in the differential
runs and the P side in the common-mode runs. The frequencies are those of the bench, `ac dec 20 1e3 1e11`.

Two-pole case, tests/cases/loop_twopole_fd.sp (its comments give the circuit). Both loops are unilateral, so
T(jf) = T0 / ((1 + jf/f1) (1 + jf/f2)), and |T| = 1 at f^2 = u with
    u = [-(f1^2 + f2^2) + sqrt((f1^2 + f2^2)^2 + 4 f1^2 f2^2 (T0^2 - 1))] / 2,    pm = 180 - atan(fc/f1) - atan(fc/f2)
    differential: T0 = 1000 x 0.04 = 40, f1 = 1/(2 pi 100k 1.6p) = 994.7184 kHz, f2 = 1/(2 pi 1k 1.6p) = 99.4718 MHz
                  fc = 37.2486 MHz, pm = 180 - 88.4703 - 20.5291 = 71.0006 deg
    common mode:  T0 = 10 x 40 = 400, f1 = 1/(2 pi 10k 16p) = 994.7184 kHz, f2 = 1/(2 pi 1k 0.6p) = 265.2582 MHz
                  fc = 275.8086 MHz, pm = 180 - 89.7934 - 46.1171 = 44.0896 deg
The script's figures are compared with these: pm within 0.5 deg, fc within 2 %. ngspice-45 at 20 points per decade
read 70.9865 deg, 37.2369 MHz, 44.0999 deg, 275.7158 MHz when this test was written. With only the P probe driven
(the N probe's sources at 0: a short) the same formula read 104.10 deg at 64.58 MHz: neither loop.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gurpa.measure import loop_post
from gurpa.measure._post_io import PostError, read_wrdata
from gurpa.measure.loop_post import I_P, LD_N, LD_P, OP_N, OP_P, control_block, margin, tian

ROOT = Path(__file__).resolve().parent.parent
CASE_DECK = ROOT / "tests" / "cases" / "loop_twopole_fd.sp"
BENCH = ROOT / "benches" / "loop.sp"
FREQ = np.logspace(3.0, 11.0, 161)                         # ac dec 20 1e3 1e11

# hand numbers of the two-pole case (module docstring)
HAND = {"pm_deg": 71.0006, "fc_mhz": 37.2486, "cm_pm_deg": 44.0896, "cm_fc_mhz": 275.8086}
DM = (1000 * 1e-3 * 40, 1 / (2 * math.pi * 100e3 * 1.6e-12), 1 / (2 * math.pi * 1e3 * (0.2 + 0.4 + 2 * 0.5) * 1e-12))
CM = (1e-3 * 10e3 * 40e-3 * 1e3, 1 / (2 * math.pi * 10e3 * 16e-12), 1 / (2 * math.pi * 1e3 * (0.2 + 0.4) * 1e-12))


def closed_form(t0: float, f1: float, f2: float) -> tuple[float, float]:
    """(pm in deg, fc in Hz) of T0 / ((1 + jf/f1) (1 + jf/f2))."""
    s = f1 ** 2 + f2 ** 2
    fc = math.sqrt((-s + math.sqrt(s * s + 4 * f1 ** 2 * f2 ** 2 * (t0 ** 2 - 1))) / 2)
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


def two_pole(t0, f1, f2, f=FREQ):
    return t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def two_pole_at(pm_deg: float, fc: float, f1: float = 1e4) -> np.ndarray:
    """A two-pole T that crosses 0 dB at fc with margin pm_deg: atan(fc/f1) + atan(fc/f2) = 180 - pm and
    T0 = 1 / (cos(atan(fc/f1)) cos(atan(fc/f2)))."""
    th1 = math.atan(fc / f1)
    th2 = math.radians(180 - pm_deg) - th1
    return two_pole(1 / (math.cos(th1) * math.cos(th2)), f1, fc / math.tan(th2))


def piecewise(mag_knots, phase_knots) -> np.ndarray:
    """T with 20 log|T| and its phase (deg) linear in log f between knots at whole decades, on the bench's grid:
    the script's interpolation is then exact, and each margin follows from the knots."""
    lf = np.log10(FREQ)
    mag = np.interp(lf, *zip(*mag_knots))
    ph = np.interp(lf, *zip(*phase_knots))
    return 10 ** (mag / 20) * np.exp(1j * np.radians(ph))


def probe_runs(t: np.ndarray) -> dict[str, np.ndarray]:
    """Per unit injection: v_op, v_ld, i (op to ld) of the voltage run ("v") and the current run ("i")."""
    y11, y22, y21 = 1.0, 0.5, 0.1
    y12 = t * (y11 + y22) - y21
    out = {}
    for kind, vs, inj in (("v", 1.0, 0.0), ("i", 0.0, 1.0)):
        # v_op - v_ld = vs and (y11 + y21) v_op + (y12 + y22) v_ld = inj, by Cramer's rule
        det = (y12 + y22) + (y11 + y21)
        v_op = (vs * (y12 + y22) + inj) / det
        v_ld = (inj - (y11 + y21) * vs) / det
        out[kind] = np.array([v_op, v_ld, -(y11 * v_op + y12 * v_ld)])
    return out


def write_runs(folder: Path, t_dm: np.ndarray, t_cm: np.ndarray, freq=FREQ) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for mode, t, sign in (("dm", t_dm, -1), ("cm", t_cm, +1)):
        for kind, (v_op, v_ld, i) in probe_runs(t).items():
            vecs = (v_op, sign * v_op, v_ld, sign * v_ld, i, sign * i)     # order of loop_post.VECTORS
            rows = []
            for k, f in enumerate(freq):
                rows.append("".join(f" {f:.8e} {v[k].real: .8e} {v[k].imag: .8e}" for v in vecs) + " \n")
            (folder / f"loop_{mode}_{kind}.txt").write_text("".join(rows))
    return folder


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = loop_post.main()
    out, err = capsys.readouterr()
    return code, out, err


def parse_figures(out: str) -> dict[str, float]:
    figs = {}
    for line in out.splitlines():
        name, value = (x.strip() for x in line.split("="))
        figs[name] = float(value)
    assert list(figs) == ["pm_deg", "fc_mhz", "cm_pm_deg", "cm_fc_mhz"], out
    return figs


CM_80 = two_pole_at(80.0, 20e6)


@pytest.mark.parametrize("pm", [55.2, 54.8])
def test_margin_either_side_of_55(tmp_path, monkeypatch, capsys, pm):
    code, out, err = run_post(monkeypatch, capsys, write_runs(tmp_path, two_pole_at(pm, 100e6), CM_80))
    assert code == 0, err
    figs = parse_figures(out)
    assert abs(figs["pm_deg"] - pm) <= 0.05
    assert figs["fc_mhz"] == pytest.approx(100.0, rel=1e-3)
    assert abs(figs["cm_pm_deg"] - 80.0) <= 0.05
    assert figs["cm_fc_mhz"] == pytest.approx(20.0, rel=1e-3)


# three crossings (down, up, down): a curve that starts above 0 dB and ends below crosses an odd number of times.
# At log f = 3 + 40/26 = 4.538462 (down), 6 + 12/20 = 6.6 (up), 8 + 8/38 = 8.210526 (down).
MAG = [(0, 40), (3, 40), (5, -12), (6, -12), (7, 8), (8, 8), (9, -30), (11, -30)]
FIRST_LEAST = [(0, 0), (3, 0), (4, -80), (5, -140), (6, -120), (7, -100), (8, -100), (9, -120), (11, -120)]
# margins 180 - 80 - 60 x 0.538462 = 67.6923, 180 - 120 + 20 x 0.6 = 72.0, 180 - 100 - 20 x 0.210526 = 75.7895
LAST_LEAST = [(0, 0), (3, 0), (4, -60), (5, -90), (6, -100), (7, -110), (8, -110), (9, -170), (11, -170)]
# margins 180 - 60 - 30 x 0.538462 = 103.8462, 180 - 100 - 10 x 0.6 = 74.0, 180 - 110 - 60 x 0.210526 = 57.3684


@pytest.mark.parametrize("phase,pm,lf", [(FIRST_LEAST, 67.6923, 3 + 40 / 26), (LAST_LEAST, 57.3684, 8 + 8 / 38)],
                         ids=["least-first", "least-last"])
def test_several_crossings_give_the_least_margin(tmp_path, monkeypatch, capsys, phase, pm, lf):
    t = piecewise(MAG, phase)
    # the least margin in the differential mode, then in the common mode
    for t_dm, t_cm, key in ((t, CM_80, "pm_deg"), (CM_80, t, "cm_pm_deg")):
        code, out, err = run_post(monkeypatch, capsys, write_runs(tmp_path / key, t_dm, t_cm))
        assert code == 0, err
        figs = parse_figures(out)
        assert figs[key] == pytest.approx(pm, abs=1e-3)
        assert figs[key.replace("pm_deg", "fc_mhz")] == pytest.approx(10 ** lf / 1e6, rel=1e-5)


FLAT_HIGH = piecewise([(0, 40), (11, 10)], [(0, 0), (11, -100)])
FLAT_LOW = piecewise([(0, -5), (11, -40)], [(0, 0), (11, -100)])
ENDS_HIGH = piecewise([(0, 40), (4, -10), (7, -10), (9, 10), (11, 10)], [(0, 0), (11, -100)])


@pytest.mark.parametrize("t_dm,t_cm,reason", [
    (FLAT_HIGH, CM_80, "|T_dm| never crosses 0 dB"),
    (CM_80, FLAT_HIGH, "|T_cm| never crosses 0 dB"),
    (FLAT_LOW, CM_80, "under 0 dB at the sweep's start"),
    (ENDS_HIGH, CM_80, "a crossing past it would go unseen"),
    (-two_pole_at(60, 1e8), CM_80, "not a positive gain"),
    (CM_80, -two_pole_at(60, 1e8), "not a positive gain"),
], ids=["never-crosses-dm", "never-crosses-cm", "starts-below", "ends-above", "positive-feedback-dm",
        "positive-feedback-cm"])
def test_curve_without_a_margin_fails(tmp_path, monkeypatch, capsys, t_dm, t_cm, reason):
    code, out, err = run_post(monkeypatch, capsys, write_runs(tmp_path, t_dm, t_cm))
    assert code == 1 and out == ""
    assert reason in err


def starts_at(mag_db: float, phase_deg: float) -> np.ndarray:
    """T from (mag_db, phase_deg) at 1 kHz up to 20 dB at 1 MHz, down through 0 dB at 100 MHz with 60 deg margin."""
    return piecewise([(3, mag_db), (6, 20), (8, 0), (11, -60)], [(3, phase_deg), (6, -60), (8, -120), (11, -170)])


def in_mode(mode: str, t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    return (t, CM_80) if mode == "dm" else (CM_80, t)


@pytest.mark.parametrize("mode", ["dm", "cm"])
@pytest.mark.parametrize("mag, phase", [(0.1, 0.0), (20.0, 44.0), (20.0, -44.0)],
                         ids=["just-above-0-db", "phase-plus-44", "phase-minus-44"])
def test_start_just_inside_the_limits_passes(tmp_path, monkeypatch, capsys, mode, mag, phase):
    code, out, err = run_post(monkeypatch, capsys, write_runs(tmp_path, *in_mode(mode, starts_at(mag, phase))))
    assert code == 0, err
    figs = parse_figures(out)
    key = "pm_deg" if mode == "dm" else "cm_pm_deg"
    assert figs[key] == pytest.approx(60.0, abs=1e-3)
    assert figs[key.replace("pm_deg", "fc_mhz")] == pytest.approx(100.0, rel=1e-5)


# the curve that starts under 0 dB rises through it at once, so only the start check can refuse it
@pytest.mark.parametrize("mode", ["dm", "cm"])
@pytest.mark.parametrize("mag, phase, reason", [
    (-0.1, 0.0, "under 0 dB at the sweep's start"),
    (20.0, 46.0, "not a positive gain"),
    (20.0, -46.0, "not a positive gain"),
], ids=["just-under-0-db", "phase-plus-46", "phase-minus-46"])
def test_start_just_past_the_limits_fails(tmp_path, monkeypatch, capsys, mode, mag, phase, reason):
    code, out, err = run_post(monkeypatch, capsys, write_runs(tmp_path, *in_mode(mode, starts_at(mag, phase))))
    assert code == 1 and out == ""
    assert f"T_{mode}" in err and reason in err


def test_zero_loop_gain_at_one_point_fails():
    t = two_pole_at(60.0, 100e6)
    k = 150                                           # 31.6 GHz, far under 0 dB
    tiny = t.copy()
    tiny[k] = 1e-12
    pm, fc = margin(FREQ, tiny)
    assert pm == pytest.approx(60.0, abs=0.05) and fc == pytest.approx(100e6, rel=1e-3)
    zero = t.copy()
    zero[k] = 0.0
    with pytest.raises(PostError, match="zero at some frequency"):
        margin(FREQ, zero)


def good_folder(tmp_path):
    return write_runs(tmp_path / "run", two_pole_at(60.0, 100e6), CM_80)


def edit_line(path: Path, row: int, new: str) -> None:
    lines = path.read_text().splitlines(keepends=True)
    lines[row] = new
    path.write_text("".join(lines))


def test_the_good_folder_passes(tmp_path, monkeypatch, capsys):
    """The folder that the failure cases below start from gives its four figures."""
    code, out, err = run_post(monkeypatch, capsys, good_folder(tmp_path))
    assert code == 0, err
    assert parse_figures(out)["pm_deg"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("name", ["loop_dm_v.txt", "loop_dm_i.txt", "loop_cm_v.txt", "loop_cm_i.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = good_folder(tmp_path)
    (folder / name).unlink()
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "cannot read" in err and name in err


def garble_word(p):
    edit_line(p, 40, p.read_text().splitlines()[40].replace("e", "x", 3) + "\n")


def garble_nan(p):
    fields = p.read_text().splitlines()[40].split()
    fields[7] = "nan"
    edit_line(p, 40, " ".join(fields) + "\n")


def garble_columns(p):
    edit_line(p, 40, " ".join(p.read_text().splitlines()[40].split()[:15]) + "\n")


def garble_scale(p):
    fields = p.read_text().splitlines()[40].split()
    fields[9] = "1.5e+02"
    edit_line(p, 40, " ".join(fields) + "\n")


def garble_short(p):
    p.write_text("".join(p.read_text().splitlines(keepends=True)[:9]))


def garble_blank(p):
    edit_line(p, 40, "\n")


@pytest.mark.parametrize("garble,reason", [
    (garble_word, "not a number"),
    (garble_nan, "not finite"),
    (garble_columns, "15 columns, the layout needs 18"),
    (garble_scale, "scale column of vector 4 differs"),
    (garble_short, "9 rows, at least 10"),
    (garble_blank, "0 columns"),
], ids=["word", "nan", "columns", "scale", "short", "blank-line"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, garble, reason):
    folder = good_folder(tmp_path)
    garble(folder / "loop_cm_i.txt")
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert reason in err


@pytest.mark.parametrize("src,dst", [("loop_dm_v.txt", "loop_dm_i.txt"), ("loop_dm_v.txt", "loop_cm_v.txt"),
                                     ("loop_cm_i.txt", "loop_cm_v.txt")])
def test_run_with_another_injection_fails(tmp_path, monkeypatch, capsys, src, dst):
    """A file that holds another run than its name says (an alter missed or runs swapped in the control block)."""
    folder = good_folder(tmp_path)
    shutil.copy(folder / src, folder / dst)
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "the run's injection is not the one" in err and dst in err


def rewrite_runs(path: Path, freq: np.ndarray, vec: np.ndarray) -> None:
    # 17 digits, so that the frequencies read back equal those of the other three files
    rows = ["".join(f" {f:.16e} {v[k].real: .16e} {v[k].imag: .16e}" for v in vec) + " \n"
            for k, f in enumerate(freq)]
    path.write_text("".join(rows))


def shift_probe(path: Path, side: str, rel: float) -> None:
    """Move v(op) of one side by rel of the node voltage at every point, off the drop that the run injects."""
    freq, vec = read_wrdata(path, 6)
    op, ld = {"p": (OP_P, LD_P), "n": (OP_N, LD_N)}[side]
    scale = np.maximum(1.0, np.maximum(abs(vec[op]), abs(vec[ld])))
    vec[op] = vec[op] + rel * scale
    rewrite_runs(path, freq, vec)


RUN_FILES = ["loop_dm_v.txt", "loop_dm_i.txt", "loop_cm_v.txt", "loop_cm_i.txt"]


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("name", RUN_FILES)
@pytest.mark.parametrize("rel", [0.9e-6, -0.9e-6])
def test_probe_drop_just_inside_the_tolerance_passes(tmp_path, monkeypatch, capsys, name, side, rel):
    folder = good_folder(tmp_path)
    shift_probe(folder / name, side, rel)
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 0, err
    assert parse_figures(out)["pm_deg"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("name", RUN_FILES)
@pytest.mark.parametrize("rel", [1.1e-6, -1.1e-6])
def test_probe_drop_just_past_the_tolerance_fails(tmp_path, monkeypatch, capsys, name, side, rel):
    folder = good_folder(tmp_path)
    shift_probe(folder / name, side, rel)
    code, out, err = run_post(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert f"{name}: v(op) - v(ld) on side {side}" in err


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_post.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR is not set" in err


def test_hand_numbers_are_the_closed_form():
    for (t0, f1, f2), pm_key, fc_key in ((DM, "pm_deg", "fc_mhz"), (CM, "cm_pm_deg", "cm_fc_mhz")):
        pm, fc = closed_form(t0, f1, f2)
        assert pm == pytest.approx(HAND[pm_key], abs=1e-4)
        assert fc / 1e6 == pytest.approx(HAND[fc_key], abs=1e-4)
    assert HAND["pm_deg"] - HAND["cm_pm_deg"] >= 20                    # a swapped mode is caught


def ngspice(folder: Path, deck: str) -> None:
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    r = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert "error" not in log.lower(), log
    assert "num_threads=1" in deck


def test_two_probes_on_the_two_pole_model(tmp_path):
    """The case deck through ngspice, then `python3 -m gurpa.measure.loop_post` as signoff starts it."""
    run = tmp_path / "run"
    ngspice(run, CASE_DECK.read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(run), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "gurpa.measure.loop_post"], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    figs = parse_figures(p.stdout)
    assert abs(figs["pm_deg"] - HAND["pm_deg"]) <= 0.5
    assert abs(figs["cm_pm_deg"] - HAND["cm_pm_deg"]) <= 0.5
    assert figs["fc_mhz"] == pytest.approx(HAND["fc_mhz"], rel=0.02)
    assert figs["cm_fc_mhz"] == pytest.approx(HAND["cm_fc_mhz"], rel=0.02)


SINGLE_PROBE = """.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
alter @vprb_p[acmag]=1
alter @vprb_n[acmag]=0
alter @iprb_p[acmag]=0
alter @iprb_n[acmag]=0
ac dec 20 1e3 1e11
wrdata loop_p_v.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
alter @vprb_p[acmag]=0
alter @iprb_p[acmag]=1
ac dec 20 1e3 1e11
wrdata loop_p_i.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
.endc
"""


def test_one_probe_measures_neither_loop(tmp_path):
    """R6: the same circuit with only the P probe driven (N probe: 0 V, 0 A), T from the P side alone."""
    text = CASE_DECK.read_text()
    deck = text[:text.lower().index("\n.control") + 1] + SINGLE_PROBE + ".end\n"
    run = tmp_path / "single"
    ngspice(run, deck)
    freq, v = read_wrdata(run / "loop_p_v.txt", 6)
    _, i = read_wrdata(run / "loop_p_i.txt", 6)
    pm, fc = margin(freq, tian(v[LD_P], v[I_P], i[LD_P], i[I_P]), "T_p")
    assert abs(pm - HAND["pm_deg"]) > 5, pm
    assert abs(pm - HAND["cm_pm_deg"]) > 5, pm


def test_bench_block_is_the_case_deck_block():
    """Fails until benches/loop.sp holds the control block of the case deck, line for line."""
    assert BENCH.is_file(), f"{BENCH.relative_to(ROOT)} does not exist"
    bench = control_block(BENCH.read_text())
    case = control_block(CASE_DECK.read_text())
    for k, (b, c) in enumerate(zip(bench, case)):
        assert b == c, f"line {k + 1} of the block: bench {b!r}, case deck {c!r}"
    assert len(bench) == len(case), f"the bench's block has {len(bench)} lines, the case deck's {len(case)}"
