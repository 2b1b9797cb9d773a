"""Antenna check of built cells with the kit's KLayout DRC deck, run with its antenna rules only."""

import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from gurpa.checks._gds import METALS, ReadError, Result, and_list

NAME = "antenna"
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
RUN_LOG = "run.log"
TRACEBACK = "Traceback (most recent call last)"

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{kind}_{metal}" for kind in "be" for metal, _ in METALS)
         + tuple(f"Ant.{kind}_{via}" for kind in "df" for via in VIAS)
         + ("Ant.g", "Ant.h", "Ant.i"))


@dataclass
class Report:
    top: str
    rules: list
    violations: Counter = field(default_factory=Counter)


def parse_report(text):
    """Rules and markers of a KLayout marker database (.lyrdb). Raises ReadError with the reason."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReadError(f"not XML ({e})")
    if root.tag != "report-database":
        raise ReadError(f"root element <{root.tag}>, not <report-database>")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise ReadError("no <categories> or no <items>")

    rules = []
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReadError("a category without a name")
        rules.append(name)

    report = Report((root.findtext("top-cell") or "").strip(), rules)
    for item in items:
        # names with a dot are quoted in the items, not in the categories
        rule = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or rule not in rules:
            raise ReadError(f"a marker of no listed rule (<{item.tag}>, category '{rule}')")
        report.violations[rule] += 1
    return report


def _last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        return "nothing"
    return lines[-1] if len(lines[-1]) <= 160 else lines[-1][:157] + "..."


def verdict(folder, code):
    """(ok, message) of the deck's run in folder, which ended with exit code code."""
    folder = Path(folder)
    log = folder / RUN_LOG

    # crash
    for path in sorted(folder.glob("*.log")):
        if TRACEBACK in path.read_text(errors="replace"):
            return False, f"the kit deck crashed ({_last_line(log) if log.exists() else path.name}), log {log}"
    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        last = _last_line(log) if log.exists() else "no log"
        return False, f"the kit deck wrote no report (exit code {code}, {last}), log {log}"
    if len(reports) > 1:
        return False, f"the kit deck wrote {len(reports)} reports, expected one, in {folder}"

    # report
    path = reports[0]
    try:
        report = parse_report(path.read_text(errors="replace"))
    except ReadError as e:
        return False, f"cannot read report {path}: {e}"
    missing = [rule for rule in RULES if rule not in report.rules]
    if len(missing) == len(RULES):
        return False, f"the kit deck ran no antenna rule, report {path}"
    if missing:
        return False, f"the kit deck did not run {and_list(missing)}, report {path}"

    # result
    total = sum(report.violations.values())
    if total:
        counts = ", ".join(f"{rule} {count}" for rule, count in sorted(report.violations.items()))
        return False, f"{total} violation{'s' * (total > 1)} ({counts}), report {path}"
    # The kit's runner exits with 1 on violations. Without any, a non-zero exit is a failed run.
    if code != 0:
        return False, f"the kit deck exited with code {code} on a report without violations, log {log}"
    return True, f"0 violations, {len(report.rules)} rules"


def run_deck(deck, gds, folder):
    """Run the kit's antenna deck on gds in folder with one thread; returns its exit code."""
    command = [sys.executable, str(deck), f"--path={Path(gds).resolve()}", f"--run_dir={folder.resolve()}",
               "--antenna_only", "--mp=1", "--density_thr=1"]
    with open(folder / RUN_LOG, "w") as log:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def check(path, out="build/antenna"):
    """Run the kit's antenna deck on the GDS at path in out/<cell>, emptied first, and judge its report."""
    cell = Path(path).stem
    fail = lambda msg: Result(False, [f"{NAME}: FAIL: {cell}: {msg}"])  # noqa: E731

    # tools
    if not os.path.isfile(path):
        return fail(f"cannot read GDS {path}: no such file")
    if not os.environ.get("PDK_ROOT"):
        return fail("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / DECK
    if not deck.is_file():
        return fail(f"no kit deck at {deck}")
    if shutil.which("klayout") is None:
        return fail("klayout is not on PATH")

    folder = Path(out) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    start = time.monotonic()
    code = run_deck(deck, path, folder)
    seconds = time.monotonic() - start

    ok, msg = verdict(folder, code)
    return Result(ok, [f"{NAME}: {'PASS' if ok else 'FAIL'}: {cell} ({seconds:.1f} s): {msg}"])


def main(argv=None):
    ap = argparse.ArgumentParser(prog=f"python -m gurpa.checks.{NAME}")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--out", default="build/antenna", help="folder of the run folders, one per cell")
    args = ap.parse_args(argv)
    cells = Counter(Path(path).stem for path in args.gds)
    twice = sorted(cell for cell, count in cells.items() if count > 1)
    if twice:
        ap.error(f"{and_list(twice)} given twice: each cell needs its own run folder")

    ok = True
    for path in args.gds:
        try:
            res = check(path, args.out)
        except Exception as e:  # a check must end with a verdict line, not a trace
            res = Result(False, [f"{NAME}: FAIL: internal error on {path}: {type(e).__name__}: {e}"])
        for line in res.lines:
            print(line)
        sys.stdout.flush()
        ok = ok and res.ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
