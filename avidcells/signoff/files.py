"""Inputs and run folders shared by the sign-off steps."""

from __future__ import annotations

import shutil
from pathlib import Path

from ..errors import ParameterError


def input_file(path: Path, what: str) -> Path:
    """`path` made absolute; ParameterError when it is not an existing file.

    Tools are handed absolute paths because each one runs in a folder of its own.
    """
    p = Path(path).resolve()
    if not p.is_file():
        raise ParameterError(f"{what} {p} does not exist")
    return p


def cell_name(name: str, what: str) -> str:
    # Names go into Tcl and netgen's "file cell" argument unquoted.
    if not name or any(c.isspace() or c in '{}[]$"\\;' for c in name):
        raise ParameterError(f"{what} {name!r} is not a usable cell name")
    return name


def fresh_dir(path: Path) -> Path:
    """An empty folder at `path`: a rerun must not read the previous run's outputs, and
    Magic's `load` would pick up a stale .mag of the same name from its cwd."""
    path = Path(path).resolve()
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path
