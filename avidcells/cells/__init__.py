"""The registry of cells: name -> the cell as the flow sees it (cells/base.py).

A new cell is a module of its own plus one line here.
"""

from __future__ import annotations

from ..errors import ParameterError
from .base import Cell
from .mirror import CELL as _mirror

CELLS: dict[str, Cell] = {c.name: c for c in (
    _mirror,
)}


def get_cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise ParameterError(f"unknown cell {name!r}: registered cells are {', '.join(CELLS)}") from None
