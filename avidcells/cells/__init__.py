"""The registry of cells: name -> the cell as the flow sees it (cells/base.py).

A new cell is a module of its own plus one line here.
"""

from __future__ import annotations

from ..errors import ParameterError
from .base import Cell
from .guard_ring import CELL as _guard_ring
from .mirror import CELL as _mirror
from .ota_sym import CELL as _ota_sym
from .quad import CELL as _quad
from .strap import CELL as _strap

CELLS: dict[str, Cell] = {c.name: c for c in (
    _mirror,
    _quad,
    _guard_ring,
    _strap,
    _ota_sym,
)}


def get_cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise ParameterError(f"unknown cell {name!r}: registered cells are {', '.join(CELLS)}") from None
