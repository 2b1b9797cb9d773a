"""The noise bench on a stand-in ngspice (tests/cases/noise/fake_ngspice.py): the figures against hand values, the
row either side of 150 uVrms, and runs and inputs that must fail."""

import math
from pathlib import Path

import pytest

from gurpa.measure import noise
from gurpa.measure import noise_deck as ND
from gurpa.measure import noise_post as NP
from gurpa.measure._post_io import PostError
from test_settle import printed, stand_in

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
HEADER = ROOT / "tests" / "cases" / "settle" / "header.spice"
KELVIN = 300.15
C_TOP, CS = 2e-12, 1.8e-12


def signoff_env(monkeypatch, folder, netlist=CASES / "stage.spice"):
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(netlist),
                        "GURPA_PREDICT": str(CASES / "predict.csv")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)


def fake_ngspice(monkeypatch, tmp_path, amplified_uv, mode="ok"):
    stand_in(monkeypatch, tmp_path, CASES / "fake_ngspice.py")
    monkeypatch.setenv("FAKE_NOISE_MODE", mode)
    monkeypatch.setenv("FAKE_NOISE_AMPLIFIED_UV", repr(amplified_uv))


def run_main(capsys):
    return printed(capsys, noise.main([]))


def scaled(path, factor):
    lines = []
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        lines.append(f"{name} = {float(value) * factor:.9e}" if sep else line)
    path.write_text("\n".join(lines) + "\n")


def hand_ktc_uv() -> float:
    """The stand-in's held samples: mean square 2 (kT/C) (C/Cs)^2, read with N - 1 degrees of freedom."""
    n = ND.SAMPLES
    return math.sqrt(2 * NP.BOLTZMANN * KELVIN / C_TOP * n / (n - 1)) * C_TOP / CS * 1e6


# hand cases

def test_halfwidth_of_200_samples_is_9p8_percent():
    assert NP.halfwidth(100e-6, 200) == pytest.approx(9.8e-6, rel=1e-12)
    assert NP.halfwidth(100e-6, 50) == pytest.approx(19.6e-6, rel=1e-12)
    with pytest.raises(PostError):
        NP.halfwidth(1.0, 1)


def test_combined_carries_the_sampled_half_width_by_its_share():
    total, hw = NP.combined(80e-6, 8e-6, 60e-6)
    assert total == pytest.approx(100e-6)
    assert hw == pytest.approx(6.4e-6)
    assert NP.combined(60e-6, 8e-6, 80e-6)[1] == pytest.approx(4.8e-6)


def test_sampling_sigma_is_kt_over_c():
    sigma = NP.sampling_sigma((2e-12, 1e-12), 398.15)
    assert sigma[0] == pytest.approx(52.43e-6, rel=1e-3)
    assert sigma[1] == pytest.approx(math.sqrt(2) * sigma[0])


def test_verdict_and_limit():
    limit = NP.noise_limit(ROOT / NP.LIMITS)
    assert limit == 150
    assert NP.verdict(150.01, 1.0, limit) == "fails"
    assert NP.verdict(149.99, 1.0, limit).startswith("holds without")
    assert NP.verdict(148.99, 1.0, limit) == "holds with its half-width"


def test_bottom_plates_of_the_summing_nodes():
    body = noise.stage_cards((CASES / "stage.spice").read_text())
    assert noise.bottom_plates(body) == {"TOPP": ["c1bp", "c2bp"], "TOPN": ["c1bn", "c2bn"]}
    deck = ND.tracking_deck("t", "h", "n", ("VSP",), ND.Levels(3.3, 1.4, 1.5, 1.5, 1.0, 1e-5),
                           noise.bottom_plates(body))
    assert "VBP0 vsp xdut.c1bp dc 0" in deck and "VBN1 vsn xdut.c2bn dc 0" in deck
    with pytest.raises(PostError, match="TOPN"):
        noise.bottom_plates(noise.stage_cards((CASES / "no_top_cap.spice").read_text()))


# the bench on the stand-in

@pytest.mark.parametrize("target_uv", [150.1, 149.9])
def test_noise_either_side_of_the_row(monkeypatch, capsys, tmp_path, target_uv):
    ktc = hand_ktc_uv()
    fake_ngspice(monkeypatch, tmp_path, math.sqrt(target_uv ** 2 - ktc ** 2))
    signoff_env(monkeypatch, tmp_path / "run")
    code, values, err = run_main(capsys)
    assert code == 0, err
    assert values["input_uvrms"] == pytest.approx(target_uv, rel=1e-5)
    assert (values["input_uvrms"] > 150) == (target_uv > 150)
    assert values["ktc_uvrms"] == pytest.approx(ktc, rel=1e-5)
    assert values["tracking_uvrms"] == pytest.approx(ktc * math.sqrt((ND.SAMPLES - 1) / ND.SAMPLES), rel=1e-5)
    hw = 1.96 * ktc / math.sqrt(2 * ND.SAMPLES) * ktc / target_uv
    assert values["input_halfwidth_uvrms"] == pytest.approx(hw, rel=1e-5)
    assert values["row_margin_uvrms"] == pytest.approx(150 - target_uv - hw, rel=1e-5)
    assert values["pred_delta_pct"] == pytest.approx(100 * abs(100.0 - target_uv) / target_uv, rel=1e-5)
    assert values["c_top_ff"] == pytest.approx(2000) and values["cs_ff"] == pytest.approx(1800)
    assert values["samples"] == ND.SAMPLES
    assert ("the row fails" in err) == (target_uv > 150)
    devices = (tmp_path / "run" / NP.DEVICES_FILE).read_text().splitlines()
    assert devices[1].startswith("x6,70,") and devices[2].startswith("x8,30,")


@pytest.mark.parametrize("mode, reason", [
    ("crash", "ngspice exited 1"),
    ("aborted", "ngspice reported"),
    ("missing", "cannot read the sampling waveform"),
    ("garbled", "is not a number"),
    ("negative", "negative or undefined noise"),
])
def test_failed_run_fails(monkeypatch, capsys, tmp_path, mode, reason):
    fake_ngspice(monkeypatch, tmp_path, 100.0, mode)
    signoff_env(monkeypatch, tmp_path / "run")
    code, values, err = run_main(capsys)
    assert code == 1
    assert values == {}
    assert reason in err


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, 100.0)
    signoff_env(monkeypatch, tmp_path / "run", CASES / "missing.spice")
    code, values, err = run_main(capsys)
    assert code == 1 and values == {}
    assert "cannot read the netlist" in err


def test_rereading_a_run_gives_its_figures_and_fails_on_a_garbled_device_line(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, 90.0)
    signoff_env(monkeypatch, tmp_path / "run")
    code, values, _ = run_main(capsys)
    assert code == 0
    assert NP.main([str(tmp_path / "run"), "tt"]) == 0
    again = {k: float(v) for k, _, v in (ln.partition(" = ") for ln in capsys.readouterr().out.splitlines())}
    assert again == pytest.approx({k: v for k, v in values.items() if k != "cpu_s"}, rel=1e-5)

    devices = tmp_path / "run" / ND.PHI2_DEVICES
    devices.write_text(devices.read_text().replace("_idid = ", "_idid = 1.0e-1x", 1))
    assert NP.main([str(tmp_path / "run"), "tt"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_devices_must_add_up_and_the_tracking_network_must_agree(monkeypatch, capsys, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, 90.0)
    signoff_env(monkeypatch, tmp_path / "run")
    assert run_main(capsys)[0] == 0
    folder = tmp_path / "run"

    devices = folder / ND.TRACKING_DEVICES
    kept = devices.read_text()
    devices.write_text("\n".join(ln for ln in kept.splitlines() if "x8" not in ln) + "\n")
    assert NP.main([str(folder), "tt"]) == 1
    assert "add up to" in capsys.readouterr().err
    devices.write_text(kept)

    # the tracking network's .noise at half the power of the sampled part: a factor of 2 must fail
    log = folder / ND.TRACKING_LOG
    text = log.read_text()
    total = float(text.split("onoise_total = ")[1].split()[0])
    log.write_text(text.replace(f"onoise_total = {total:.9e}", f"onoise_total = {total / 2:.9e}"))
    scaled(devices, 0.5)
    assert NP.main([str(folder), "tt"]) == 1
    assert "differ by x1.4" in capsys.readouterr().err
