"""Tests of gurpa.checks.antenna: two gates on Metal1 wires through the kit's deck, and its report parser."""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from cases import antenna_cells  # noqa: E402
from gurpa.checks import antenna  # noqa: E402
from gurpa.checks._gds import ReadError, Result  # noqa: E402

# Rule Ant.b: the cumulative metal area on a gate's net over its gate area must stay below 200 when the net has
# no protection diode (more than 0.16 um2 of contacted diffusion), and these gates have none. The deck flags a
# ratio of 200 or more at each level from Metal1 to TopMetal2, carrying the Metal1 sum upward.
# Gate 1.0 x 0.5 um = 0.5 um2, Metal1 wire 0.5 um wide:
#   long wire  600 um x 0.5 um = 300 um2, ratio 300 / 0.5 = 600, three times the limit, 7 markers
#   short wire 198 um x 0.5 um =  99 um2, ratio  99 / 0.5 = 198, 1 % inside the limit
# The GatPoly on field (0.5 x 1.2 um, ratio 1.2) and the Cont (0.16 x 0.16 um, ratio 0.05) stay far inside
# Ant.a (200) and Ant.c (20).

LONG_MARKERS = {f"Ant.b_{metal}": 1 for metal in
                ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}


def lyrdb(rules=antenna.RULES, markers=(), top="cell"):
    categories = "".join(f"<category><name>{rule}</name><description/></category>" for rule in rules)
    items = "".join(f"<item><category>'{rule}'</category><cell>{top}</cell></item>" for rule in markers)
    return (f'<?xml version="1.0" encoding="utf-8"?><report-database><top-cell>{top}</top-cell>'
            f"<categories>{categories}</categories><cells/><items>{items}</items></report-database>")


def run_folder(tmp_path, report=None, log=""):
    folder = tmp_path / "cell"
    folder.mkdir()
    (folder / antenna.RUN_LOG).write_text(log)
    if report is not None:
        (folder / "cell_cell_antenna.lyrdb").write_text(report)
    return folder


# real deck runs

@pytest.fixture(scope="module")
def wires(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("antenna")
    paths = [antenna_cells.long_wire(tmp / "long_wire.gds"), antenna_cells.short_wire(tmp / "short_wire.gds")]
    run = subprocess.run([sys.executable, "-m", "gurpa.checks.antenna", "--out", str(tmp / "out"), *paths],
                         cwd=HERE.parent, capture_output=True, text=True)
    return tmp / "out", run


def test_long_wire_fails(wires):
    out, run = wires
    assert run.returncode == 1, run.stdout + run.stderr
    line = run.stdout.splitlines()[0]
    assert line.startswith("antenna: FAIL: long_wire (")
    assert "7 violations (Ant.b_Metal1 1, " in line
    text = (out / "long_wire" / "long_wire_long_wire_antenna.lyrdb").read_text()
    assert antenna.parse_report(text).violations == Counter(LONG_MARKERS)
    assert "[#m1_ratio] float: 600</value>" in text


def test_short_wire_passes(wires):
    _, run = wires
    line = run.stdout.splitlines()[1]
    assert line.startswith("antenna: PASS: short_wire (")
    assert line.endswith(f"): 0 violations, {len(antenna.RULES)} rules")


def test_not_a_layout_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_text("not a layout\n")
    res = antenna.check(str(path), tmp_path / "out")
    assert not res.ok
    assert "the kit deck crashed (RuntimeError: Stream has unknown format" in res.lines[0]


# no deck run

def test_missing_gds_fails(tmp_path):
    res = antenna.check(str(tmp_path / "none.gds"), tmp_path / "out")
    assert res.lines == [f"antenna: FAIL: none: cannot read GDS {tmp_path / 'none.gds'}: no such file"]
    assert not (tmp_path / "out").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    res = antenna.check(antenna_cells.short_wire(tmp_path / "short_wire.gds"), tmp_path / "out")
    assert not res.ok and "no kit deck at" in res.lines[0]


@pytest.mark.parametrize("results, code", [([True, True], 0), ([True, False], 1)])
def test_exit_code(tmp_path, monkeypatch, results, code):
    verdicts = iter(results)
    monkeypatch.setattr(antenna, "check", lambda path, out: Result(next(verdicts), ["line"]))
    assert antenna.main(["a.gds", "b.gds"]) == code


# report parser and verdict

def test_parser_counts_markers():
    report = antenna.parse_report(lyrdb(markers=["Ant.b_Metal1", "Ant.c", "Ant.b_Metal1"], top="cfcs_opamp"))
    assert report.top == "cfcs_opamp"
    assert report.rules == list(antenna.RULES)
    assert report.violations == Counter({"Ant.b_Metal1": 2, "Ant.c": 1})


@pytest.mark.parametrize("text, reason", [
    (lyrdb()[:300], "not XML"),
    ("", "not XML"),
    ("<drc-report/>", "root element <drc-report>"),
    (lyrdb().replace("<items></items>", ""), "no <categories> or no <items>"),
    (lyrdb(markers=["Ant.z"]), "a marker of no listed rule"),
    (lyrdb().replace("<name>Ant.a</name>", "<name/>"), "a category without a name"),
], ids=["truncated", "empty", "wrong_root", "no_items", "unknown_rule", "unnamed_rule"])
def test_garbled_report_fails(tmp_path, text, reason):
    with pytest.raises(ReadError, match=reason):
        antenna.parse_report(text)
    ok, msg = antenna.verdict(run_folder(tmp_path, text), 0)
    assert not ok and msg.startswith("cannot read report")


@pytest.mark.parametrize("rules, msg", [
    ([], "the kit deck ran no antenna rule"),
    (["Ant.x"], "the kit deck ran no antenna rule"),
    (antenna.RULES[:-1], "the kit deck did not run Ant.i"),
])
def test_report_without_rules_fails(tmp_path, rules, msg):
    ok, text = antenna.verdict(run_folder(tmp_path, lyrdb(rules)), 0)
    assert not ok and text.startswith(msg)


@pytest.mark.parametrize("report, log, code, msg", [
    (None, "", 0, "the kit deck wrote no report (exit code 0, nothing)"),
    (lyrdb(), "Traceback (most recent call last):\n  ...\nMemoryError\n", 0, "the kit deck crashed (MemoryError)"),
    (lyrdb(), "", 1, "the kit deck exited with code 1 on a report without violations"),
    (lyrdb(markers=["Ant.g"]), "", 1, "1 violation (Ant.g 1)"),
    (lyrdb(), "", 0, "0 violations, 31 rules"),
], ids=["no_report", "traceback", "exit_without_violations", "violation", "clean"])
def test_verdict(tmp_path, report, log, code, msg):
    ok, text = antenna.verdict(run_folder(tmp_path, report, log), code)
    assert ok == (msg == "0 violations, 31 rules")
    assert text.startswith(msg)
