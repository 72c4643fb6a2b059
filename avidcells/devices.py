"""Device parameters: typed, checked at the edge, named by their size.

A `Mos` is one call of the kit's generator.  `w` is the width of ONE finger (the
generator's meaning); the device's total width is w * nf * m.
"""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

from .errors import ParameterError
from .kit import Kit, MosDevice

# Options handed to the generator for every unit device of the library.  The cells
# draw their own shared guard rings, so devices come without one; the gate contact
# sits on top only, leaving the bottom free for the source/drain straps.
GENERATOR_OPTIONS = {
    "guard": 0,
    "topc": 1,
    "botc": 0,
    "viasrc": 100,
    "viadrn": 100,
    "viagate": 100,
    "full_metal": 1,
    "diffcov": 100,
    "polycov": 100,
    "doverlap": 1,
    "poverlap": 0,
}


def _number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} must be a number of microns, got {value!r}")
    v = float(value)
    if not math.isfinite(v):
        raise ParameterError(f"{name} must be finite, got {value!r}")
    return v


def _count(name: str, value, upper: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name} must be an integer, got {value!r}")
    v = int(value)
    if not 1 <= v <= upper:
        raise ParameterError(f"{name} must be between 1 and {upper}, got {v}")
    return v


def _on_grid(name: str, v: float, grid: float) -> float:
    steps = round(v / grid)
    if abs(steps * grid - v) > 1e-9:
        raise ParameterError(f"{name}={v} um is off the {grid} um manufacturing grid")
    return round(steps * grid, 6)


def _drawable(cell: str, name: str, v: float, grid: float) -> float:
    # The kit's generator draws a device centred on its origin, so each edge lies at
    # +-W/2 and +-L/2: an odd multiple of the grid puts both edges half a grid step off,
    # and Magic rounds them out (W 2.305 is drawn 2.31, which netgen's 1 % passes).
    v = _on_grid(name, v, grid)
    if round(v / grid) % 2:
        raise ParameterError(f"{cell}: {name}={v:g} um cannot be drawn as asked: the generator centres the "
                             f"device, so {name} must be a multiple of {2 * grid:g} um (twice the {grid:g} um grid)")
    return v


def _code(v: float) -> str:
    # three decimals: one for each digit the 0.005 um grid can hold, so no two sizes share a name
    return f"{v:.3f}".replace(".", "p")


@dataclass(frozen=True)
class Mos:
    """One thick-oxide MOS as the kit's generator draws it."""

    kind: str
    w: float
    l: float
    nf: int = 1
    m: int = 1

    @property
    def name(self) -> str:
        """A cell name that encodes the size: n5_w2p500_l20p000_nf1 (m only when > 1)."""
        base = f"{self.kind[0]}5_w{_code(self.w)}_l{_code(self.l)}_nf{self.nf}"
        return base + (f"_m{self.m}" if self.m > 1 else "")

    @property
    def total_width(self) -> float:
        return self.w * self.nf * self.m

    def generator_params(self) -> dict[str, object]:
        return {"w": self.w, "l": self.l, "nf": self.nf, "m": self.m, **GENERATOR_OPTIONS}


def mos(kit: Kit, kind: str, w, l, nf=1, m=1) -> Mos:
    """A checked `Mos`: raises ParameterError naming the bad value before any tool runs."""
    dev: MosDevice = kit.device(kind)
    wv = _drawable(dev.cell, "w", _number("w", w), kit.rules.grid)
    lv = _drawable(dev.cell, "l", _number("l", l), kit.rules.grid)
    if not dev.wmin <= wv <= dev.wmax:
        raise ParameterError(f"{dev.cell}: w={wv} um is outside [{dev.wmin}, {dev.wmax}] um")
    if not dev.lmin <= lv <= dev.lmax:
        raise ParameterError(f"{dev.cell}: l={lv} um is outside [{dev.lmin}, {dev.lmax}] um")
    return Mos(kind, wv, lv, _count("nf", nf, 64), _count("m", m, 64))
