"""Reading a TOML input of the project (specs/*.toml, designs/*.toml): a file that cannot be read or parsed is the
caller's error class with the key "(file)"."""

from __future__ import annotations

import tomllib
from pathlib import Path


class InputError(ValueError):
    """An input file that cannot be used: file, key and reason ("PATH: KEY: REASON")."""

    def __init__(self, path: str | Path, key: str, reason: str):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}")


def read_toml(path: Path, error: type) -> dict:
    """The parsed file; error(path, "(file)", reason) when it cannot be read, is not UTF-8 or is not TOML."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise error(path, "(file)", f"cannot read: {exc.strerror or exc}") from None
    except UnicodeDecodeError as exc:
        raise error(path, "(file)", f"not valid TOML: not UTF-8 text ({exc.reason})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise error(path, "(file)", f"not valid TOML: {exc}") from None
