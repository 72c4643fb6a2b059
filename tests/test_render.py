"""Layout pictures: a long row is folded into strips, pins are read through the
hierarchy, the PNG is page-sized and the same GDS gives the same bytes."""

from __future__ import annotations

import struct

import klayout.db as kdb
import pytest

from avidcells.errors import ToolError
from avidcells.layout import pin_texts
from avidcells.render import layout_png, strips


def png_size(path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def write_row(kit, path, top, width, height, units):
    """`units` unit cells of boxes side by side in a width x height cell, with an
    IREF pin on met2 at the left end and a VSS pin on met1 in the middle."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    unit = ly.create_cell("unit")
    pitch = width / units

    def li(name, purpose="drawing"):
        layer = kit.layer(name)
        return ly.layer(layer.layer, layer.datatype if purpose == "drawing" else layer.pin)

    unit.shapes(li("diff")).insert(kdb.DBox(0.3, 0.3 * height, pitch - 0.3, 0.7 * height))
    unit.shapes(li("poly")).insert(kdb.DBox(0.8, 0.2 * height, pitch - 0.8, 0.8 * height))
    for i in range(units):
        cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(i * pitch, 0)))
    cell.shapes(li("met1")).insert(kdb.DBox(0, 0, width, 0.1 * height))
    cell.shapes(li("met2")).insert(kdb.DBox(0, 0.9 * height, width, height))
    cell.shapes(li("met2", "pin")).insert(kdb.DText("IREF", kdb.DTrans(1.0, 0.95 * height)))
    cell.shapes(li("met1", "pin")).insert(kdb.DText("VSS", kdb.DTrans(width / 2, 0.05 * height)))
    ly.write(str(path))
    marks = [((i + 0.5) * pitch, height / 2, "dummy" if i in (0, units - 1) else "out")
             for i in range(units)]
    return marks


def test_a_long_row_is_folded_into_overlapping_strips():
    parts = strips(150.0, 10.0)
    assert len(parts) > 1
    assert parts[0][0] == 0.0 and parts[-1][1] == pytest.approx(150.0)
    for (a1, a2), (b1, b2) in zip(parts, parts[1:]):
        assert a1 < b1 < a2 < b2          # consecutive and overlapping
    # folded, each strip is drawn larger than the whole row would be
    assert max(b - a for a, b in parts) < 0.6 * 150.0


def test_a_square_or_tall_cell_is_one_strip():
    assert strips(50.0, 50.0) == [(0.0, 50.0)]
    assert strips(10.0, 100.0) == [(0.0, 10.0)]
    assert strips(25.0, 10.0) == [(0.0, 25.0)]


def test_pins_are_read_through_the_hierarchy(kit):
    ly = kdb.Layout()
    top = ly.create_cell("top")
    child = ly.create_cell("child")
    met1 = kit.layer("met1")
    child.shapes(ly.layer(*met1.pin_purpose)).insert(kdb.DText("G", kdb.DTrans(1.0, 2.0)))
    child.shapes(ly.layer(met1.layer, met1.label)).insert(kdb.DText("not a pin", kdb.DTrans(0, 0)))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DTrans.R90, 10.0, 0.0)))
    (pin,) = pin_texts(kit, ly, top)
    assert (pin.name, pin.layer) == ("G", "met1")
    assert (pin.x, pin.y) == pytest.approx((8.0, 1.0))


def test_a_long_row_renders_page_sized_and_reproducibly(kit, tmp_path):
    gds = tmp_path / "row.gds"
    marks = write_row(kit, gds, "row", 150.0, 10.0, 7)
    first = layout_png(kit, gds, "row", tmp_path / "a" / "row.png", "row: 7 units", marks)
    second = layout_png(kit, gds, "row", tmp_path / "b" / "row.png", "row: 7 units", marks)
    w, h = png_size(first)
    assert 1400 <= w <= 2200
    assert 1.0 <= w / h <= 3.5
    assert first.stat().st_size < 400_000
    assert first.read_bytes() == second.read_bytes()
    # unfolded, a 15:1 row at this width would be about 120 px tall
    assert h > 600


def test_a_square_cell_is_not_folded(kit, tmp_path):
    gds = tmp_path / "sq.gds"
    write_row(kit, gds, "sq", 40.0, 40.0, 2)
    w, h = png_size(layout_png(kit, gds, "sq", tmp_path / "sq.png", "square"))
    assert 1400 <= w <= 2200
    assert 1.0 <= w / h <= 3.5


def test_a_missing_top_cell_names_the_file(kit, tmp_path):
    gds = tmp_path / "row.gds"
    write_row(kit, gds, "row", 30.0, 10.0, 2)
    with pytest.raises(ToolError) as e:
        layout_png(kit, gds, "nosuchcell", tmp_path / "x.png", "x")
    message = str(e.value)
    assert str(gds) in message and "nosuchcell" in message and "\n" not in message
    assert not (tmp_path / "x.png").exists()
    with pytest.raises(ToolError, match="missing.gds"):
        layout_png(kit, tmp_path / "missing.gds", "row", tmp_path / "y.png", "y")
