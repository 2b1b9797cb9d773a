"""The mc run's tables: the worst of the samples in both orders, the straddle count and D_s, and samples that are
missing, garbled or failed, each failing the report."""

import pytest

from gurpa.measure import mc_report
from gurpa.measure._post_io import PostError


def sample_log(error=0.5, dyn=0.01, d0=-120.0, d1=95.0, straddle=1, extra=""):
    return (f"mc: 989 MOS instances, 259 once parallel ones are merged\nmc: held: 5 periods, ngspice cpu 90.1 s\n"
            f"settle_error_pct = {error}\nsettle_dyn_pct = {dyn}\nstraddle = {straddle}\nd0_uv = {d0}\n"
            f"d1_uv = {d1}\nresolution_uv = 0.3\nheld_drift_uv = 0.02\ncpu_s = 400.2\n{extra}")


def write_run(folder, logs):
    for seed, text in enumerate(logs, 1):
        (folder / f"tt_sample_{seed}").mkdir(parents=True)
        (folder / f"tt_sample_{seed}" / "command.log").write_text(text)
    return folder


@pytest.mark.parametrize("values", [[0.31, 0.62, 0.47], [0.62, 0.31, 0.47], [0.47, 0.31, 0.62]])
def test_worst_of_the_samples_in_any_order(tmp_path, values):
    run = write_run(tmp_path, [sample_log(error=v, dyn=v / 10) for v in values])
    samples = mc_report.read_run(run, 3)
    assert mc_report.worst(samples, "settle_error_pct") == (values.index(0.62) + 1, 0.62)
    assert mc_report.worst(samples, "settle_dyn_pct") == (values.index(0.62) + 1, pytest.approx(0.062))


def test_summary_counts_the_straddling_samples(tmp_path):
    run = write_run(tmp_path, [sample_log(d0=-100, d1=80), sample_log(d0=0.2, d1=80, straddle=0),
                               sample_log(d0=-300, d1=-50, straddle=0)])
    s = mc_report.summary(mc_report.read_run(run, 3))
    assert s["straddle_count"] == 1
    assert s["d0_least_abs_uv"] == pytest.approx(0.2)
    assert s["d1_mean_uv"] == pytest.approx((80 + 80 - 50) / 3)
    text = mc_report.markdown(mc_report.read_run(run, 3), "mc-test")
    assert "1 of 3 samples straddle." in text and "| 2 | 0.5000 | 0.01000 | 0.20 | 80.00 | 0 |" in text


def test_short_form_run(tmp_path):
    log = "mc: the short form leaves the straddle conversions out\nsettle_error_pct = 0.3\nsettle_dyn_pct = 0.02\n"
    run = write_run(tmp_path, [log, log])
    assert "straddle" not in mc_report.markdown(mc_report.read_run(run, 2, "short"), "mc-short")
    with pytest.raises(PostError, match="no straddle, d0_uv, d1_uv, resolution_uv"):
        mc_report.read_run(run, 2)


@pytest.mark.parametrize("logs, reason", [
    ([sample_log()], "cannot read the sample's log"),
    ([sample_log(), sample_log(d0="-1.2x")], "not a number"),
    ([sample_log(), sample_log(extra="Warning: timestep too small\n")], "not a figure"),
    ([sample_log(), "mc: held: 5 periods\nmc: FAIL: ngspice exited 1 on mc_held.sp\n"], "the sample failed"),
    ([sample_log(), sample_log(d1="nan")], "d1_uv is nan"),
    ([sample_log(), "settle_error_pct = 0.5\n"], "no settle_dyn_pct"),
])
def test_bad_sample_fails(tmp_path, logs, reason):
    run = write_run(tmp_path, logs)
    with pytest.raises(PostError, match=reason):
        mc_report.read_run(run, 2)
    assert mc_report.main([str(run), "--samples", "2"]) == 1
