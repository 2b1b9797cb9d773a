"""Post script of the ac bench: DC gain and VDD current of cfcs_opamp, and both against gurpa predict."""

from __future__ import annotations

import csv
import math
import os
import sys
from pathlib import Path

from gurpa.measure._post_io import PostError, env, finish, read_text, run_dir

OUT_FILE = "op_out.txt"
OUT_LINE = "print transfer_function ocm_err_v idd_ma > op_out.txt"
NAMES = ("transfer_function", "ocm_err_v", "idd_ma")
DEFAULT_PREDICT = "build/predict/stage1.csv"


def number(text: str, where: str) -> float:
    """A finite float, or PostError naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{where} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{where} {text.strip()!r} is not finite")
    return value


def operating_point(path: Path) -> dict[str, float]:
    """The deck's print: one `name = value` line for each of NAMES, in that order."""
    lines = [ln for ln in read_text(path).splitlines() if ln.strip()]
    if len(lines) != len(NAMES):
        raise PostError(f"{path}: {len(lines)} lines, the deck prints {len(NAMES)} ({', '.join(NAMES)})")
    values: dict[str, float] = {}
    for no, (line, name) in enumerate(zip(lines, NAMES), 1):
        key, sep, text = line.partition("=")
        if not sep or key.strip() != name:
            raise PostError(f"{path}:{no}: {line.strip()!r} is not the line of {name}")
        values[name] = number(text, f"{path}:{no}: {name} =")
    if not values["idd_ma"] > 0:
        raise PostError(f"{path}: idd_ma = {values['idd_ma']:g}: the opamp draws no current from VDD")
    return values


def dc_gain_db(transfer: float) -> float:
    """Open-loop gain from the closed dc loop's input error: v(vinp,vinn) / vdif = 1 / (1 + A)."""
    if not 0 < transfer < 1:
        raise PostError(f"transfer_function = {transfer:g}: outside 0 .. 1, so the dc loop is not negative "
                        f"feedback through a gain above 0")
    return 20.0 * math.log10(1.0 / transfer - 1.0)


def predicted(path: Path, corner: str, columns: tuple[str, ...] = ("dc_gain_db",)) -> dict[str, float]:
    """The values of `columns` in the row of `corner` in a CSV of gurpa predict."""
    text = read_text(path, "the predictions ")
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise PostError(f"{path}: no header line")
    header = [h.strip() for h in rows[0]]
    for name in ("corner", *columns):
        if header.count(name) != 1:
            raise PostError(f"{path}: the header has {header.count(name)} columns named {name!r}, not one")
    found: dict[str, list[str]] = {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise PostError(f"{path}: a row has {len(row)} fields, the header {len(header)}: {','.join(row)!r}")
        name = row[header.index("corner")].strip()
        if name in found:
            raise PostError(f"{path}: two rows of corner {name!r}")
        found[name] = row
    if corner not in found:
        raise PostError(f"{path}: no row of corner {corner!r} (rows: {', '.join(found) or 'none'})")
    values = {key: number(text, f"{path}: corner {corner}: {key} =")
              for key, text in zip(header, found[corner]) if key != "corner"}
    return {column: values[column] for column in columns}


def figures(folder: Path, corner: str, predict_csv: Path) -> dict[str, float]:
    op = operating_point(folder / OUT_FILE)
    gain = dc_gain_db(op["transfer_function"])
    pred = predicted(predict_csv, corner, ("dc_gain_db", "idd_ma"))
    return {"dc_gain_db": gain, "pred_delta_db": abs(pred["dc_gain_db"] - gain),
            "idd_pred_pct": 100 * (op["idd_ma"] / pred["idd_ma"] - 1)}


def main() -> int:
    return finish("ac", lambda: figures(run_dir(), env("SIGNOFF_CORNER"),
                                        Path(os.environ.get("GURPA_PREDICT") or DEFAULT_PREDICT)), ".6f")


if __name__ == "__main__":
    sys.exit(main())
