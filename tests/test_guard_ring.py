"""Primitive `guard_ring`: both kinds alone are clean in both DRCs; bad sizes are named."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from avidcells.cells.guard_ring import guard_ring
from avidcells.errors import ParameterError
from avidcells.layout import Canvas, write_gds
from avidcells.signoff import klayout_drc, magic_drc


def _ring(kit, kind: str, inner: kdb.DBox):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(f"ring_{kind}")
    c = Canvas(kit, ly, top)
    return ly, top, guard_ring(c, kind, inner)


@pytest.mark.parametrize("kind", ("ptap", "ntap"))
def test_ring_alone_is_clean(kit, kind, tmp_path):
    ly, top, ring = _ring(kit, kind, kdb.DBox(0, 0, 12, 5))
    gds = tmp_path / "ring.gds"
    write_gds(ly, gds)
    assert klayout_drc(kit, gds, top.name, tmp_path).clean
    assert magic_drc(kit, gds, top.name, tmp_path).clean
    assert ring.outer.width() == pytest.approx(12 + 2 * kit.rules.tap_width)
    if kind == "ntap":
        assert ring.well is not None and (ring.well & ring.outer) == ring.outer


def test_ring_sides_are_its_metal(kit):
    _, _, ring = _ring(kit, "ptap", kdb.DBox(0, 0, 10, 4))
    assert ring.side("bottom").height() == pytest.approx(kit.rules.tap_width)
    assert ring.side("left").width() == pytest.approx(kit.rules.tap_width)


def test_bad_rings_are_named(kit):
    with pytest.raises(ParameterError, match="kind"):
        _ring(kit, "xtap", kdb.DBox(0, 0, 10, 4))
    with pytest.raises(ParameterError, match="smaller than"):
        _ring(kit, "ptap", kdb.DBox(0, 0, 0.3, 4))
