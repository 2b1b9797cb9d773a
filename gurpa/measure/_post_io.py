"""Reading and printing shared by the post scripts: signoff's variables, wrdata files, the figures."""

from __future__ import annotations

import math
import os
import sys
from collections.abc import Callable
from pathlib import Path

import numpy as np

MIN_ROWS = 10


class PostError(RuntimeError):
    pass


def env(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise PostError(f"{name} is not set: this script runs under signoff")
    return value


def run_dir() -> Path:
    folder = Path(env("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def read_text(path: Path, what: str = "") -> str:
    """The text of path; PostError on a missing, unreadable or binary file. what names the file in the message."""
    try:
        return path.read_text()
    except OSError as exc:
        raise PostError(f"cannot read {what}{path}: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise PostError(f"{path}: not text") from None


def numeric_rows(path: Path, lines: list[str], ncol: int, layout: str = "", first: int = 1) -> np.ndarray:
    """The lines as an (n, ncol) array of finite numbers, at least MIN_ROWS of them; PostError on any other column
    count, a word, a NaN or an infinity, naming the line (first is the number of lines[0] in the file)."""
    rows: list[list[float]] = []
    for no, line in enumerate(lines, first):
        fields = line.split()
        if len(fields) != ncol:
            raise PostError(f"{path}:{no}: {len(fields)} columns, the layout needs {ncol} {layout}".rstrip())
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise PostError(f"{path}:{no}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in values):
            raise PostError(f"{path}:{no}: a value is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise PostError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    return np.array(rows)


def read_wrdata(path: Path, nvec: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies (Hz, n) and the nvec complex vectors (nvec x n) of a wrdata file of one AC plot.

    Every row holds 3 nvec numbers; at least MIN_ROWS rows; frequencies positive and rising.
    """
    ncol = 3 * nvec
    data = numeric_rows(path, read_text(path).splitlines(), ncol,
                        f"(scale, re, im for each of {nvec} complex vectors)")
    freq = data[:, 0]
    for k in range(1, nvec):
        if not np.array_equal(data[:, 3 * k], freq):
            raise PostError(f"{path}: the scale column of vector {k + 1} differs from the first")
    if not freq[0] > 0 or not np.all(np.diff(freq) > 0):
        raise PostError(f"{path}: frequencies are not positive and rising")
    vectors = np.array([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(nvec)])
    return freq, vectors


def finish(tag: str, compute: Callable[[], dict[str, float]], fmt: str) -> int:
    """Run compute(); print its figures as `name = value` in the format spec fmt (".6f"), or on a failure print the
    reason on stderr, no figure, and return 1. Every measurement script of the project ends here."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise PostError(f"{name} is {value!r}")
    except (PostError, OSError, ValueError, KeyError) as exc:
        print(f"{tag}: FAIL: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:{fmt}}")
    return 0
