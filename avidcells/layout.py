"""klayout.db helpers shared by the cells: snapping, boxes on kit layers, contact rows,
via pads, pins, and reading the terminals of a generated device from its geometry.

The generator's cells carry no labels or pins, so terminals are found from the shapes:
source/drain metal-1 columns over the diffusion and gate pads above it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .errors import ToolError
from .kit import Kit


def snap(v: float, grid: float) -> float:
    return round(round(v / grid) * grid, 6)


def snap_out(v: float, grid: float, down: bool) -> float:
    """Snap away from the shape, so enclosures only grow."""
    steps = math.floor(v / grid + 1e-9) if down else math.ceil(v / grid - 1e-9)
    return round(steps * grid, 6)


class Canvas:
    """A cell of a layout with drawing calls in microns on kit layers."""

    def __init__(self, kit: Kit, layout: kdb.Layout, cell: kdb.Cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.grid = kit.rules.grid

    def li(self, name: str, purpose: str = "drawing") -> int:
        layer = self.kit.layer(name)
        dt = {"drawing": layer.datatype, "pin": layer.pin, "label": layer.label}[purpose]
        if dt is None:
            raise ToolError(f"layer {name} has no {purpose} purpose in kit {self.kit.name}")
        return self.layout.layer(layer.layer, dt)

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float, purpose: str = "drawing") -> kdb.DBox:
        g = self.grid
        b = kdb.DBox(snap(min(x1, x2), g), snap(min(y1, y2), g), snap(max(x1, x2), g), snap(max(y1, y2), g))
        if b.width() <= 0 or b.height() <= 0:
            raise ToolError(f"empty {layer} box {b} in {self.cell.name}")
        self.cell.shapes(self.li(layer, purpose)).insert(b)
        return b

    def dbox(self, layer: str, b: kdb.DBox, purpose: str = "drawing") -> kdb.DBox:
        return self.box(layer, b.left, b.bottom, b.right, b.top, purpose)

    def contact_row(self, layer: str, size: float, space: float, x1: float, x2: float,
                    y1: float, y2: float) -> int:
        """Square cuts centred in [x1,x2] x [y1,y2], as many as fit along the longer side."""
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        n = int((length + space + 1e-9) // (size + space))
        if n < 1:
            raise ToolError(f"no room for a {layer} cut in {self.cell.name} at ({x1},{y1};{x2},{y2})")
        span = n * size + (n - 1) * space
        start = snap_out((x1 + x2 - span) / 2 if horizontal else (y1 + y2 - span) / 2, self.grid, down=False)
        mid = snap((y1 + y2 - size) / 2 if horizontal else (x1 + x2 - size) / 2, self.grid)
        for i in range(n):
            a = start + i * (size + space)
            if horizontal:
                self.box(layer, a, mid, a + size, mid + size)
            else:
                self.box(layer, mid, a, mid + size, a + size)
        return n

    def via_pad(self, x: float, y: float, vertical_end: bool = True) -> None:
        """A via between metal 1 and metal 2 centred at (x, y), with both metals enclosing it.

        The wider enclosure goes on the top and bottom (vertical_end) so a pad on a
        vertical metal-1 column stays narrow across it."""
        r = self.kit.rules
        h = r.via / 2
        ex, ey = (r.via_enclosure, r.via_enclosure_end) if vertical_end else (r.via_enclosure_end, r.via_enclosure)
        self.box("via", x - h, y - h, x + h, y + h)
        self.box("met1", x - h - ex, y - h - ey, x + h + ex, y + h + ey)
        self.box("met2", x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def pin(self, layer: str, name: str, b: kdb.DBox) -> None:
        """A port as Magic and netgen read it: a pin-purpose box with its name on it."""
        self.dbox(layer, b)
        self.dbox(layer, b, purpose="pin")
        text = kdb.DText(name, kdb.DTrans(b.center().x, b.center().y))
        self.cell.shapes(self.li(layer, "pin")).insert(text)
        self.cell.shapes(self.li(layer, "label")).insert(text)

    def place(self, child: kdb.Cell, x: float, y: float, mirror_x: bool = False) -> kdb.Instance:
        g = self.grid
        rot = kdb.DTrans.M90 if mirror_x else kdb.DTrans.R0
        return self.cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(rot, snap(x, g), snap(y, g))))


@dataclass(frozen=True)
class DeviceGeometry:
    """Where a generated device's terminals and layers lie, in the device cell's frame (um)."""

    bbox: kdb.DBox
    diff: kdb.DBox
    poly: kdb.DBox
    columns: tuple[kdb.DBox, ...]   # source/drain metal-1 columns, left to right
    gate_pads: tuple[kdb.DBox, ...] # metal-1 pads on the gate contacts, left to right
    layers: dict[str, kdb.DBox]     # bounding box of each kit layer present

    @property
    def gate_bus_y(self) -> tuple[float, float]:
        return (min(p.bottom for p in self.gate_pads), max(p.top for p in self.gate_pads))


def read_device_geometry(kit: Kit, cell: kdb.Cell) -> DeviceGeometry:
    ly = cell.layout()
    boxes: dict[str, kdb.DBox] = {}
    for name, layer in kit.layers.items():
        idx = ly.find_layer(layer.layer, layer.datatype)
        if idx is None:
            continue
        r = kdb.Region(cell.begin_shapes_rec(idx))
        if not r.is_empty():
            boxes[name] = kdb.DBox(r.bbox()) * ly.dbu
    for need in ("diff", "poly", "met1"):
        if need not in boxes:
            raise ToolError(f"generated device {cell.name} has no {need}")
    diff = boxes["diff"]
    m1 = kdb.Region(cell.begin_shapes_rec(ly.find_layer(*kit.layer("met1").drawing))).merged()
    columns, pads = [], []
    for poly in m1.each():
        b = kdb.DBox(poly.bbox()) * ly.dbu
        if b.bottom < diff.top and b.top > diff.bottom and b.height() > b.width():
            columns.append(b)
        elif b.bottom >= diff.top:
            pads.append(b)
    if len(columns) < 2 or not pads:
        raise ToolError(f"generated device {cell.name}: found {len(columns)} S/D columns and {len(pads)} gate pads")
    columns.sort(key=lambda b: b.left)
    pads.sort(key=lambda b: b.left)
    return DeviceGeometry(kdb.DBox(cell.bbox()) * ly.dbu, diff, boxes["poly"], tuple(columns), tuple(pads), boxes)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    x: float
    y: float


def pin_texts(kit: Kit, layout: kdb.Layout, cell: kdb.Cell) -> list[Pin]:
    """Pin texts of every kit layer with a pin purpose, through the hierarchy, in um
    of the top cell."""
    found = set()
    for lay_ in kit.layers.values():
        if lay_.pin is None:
            continue
        index = layout.find_layer(lay_.layer, lay_.pin)
        if index is None:
            continue
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                p = shape.dtext.transformed(it.dtrans()).position()
                found.add(Pin(shape.text_string, lay_.name, round(p.x, 4), round(p.y, 4)))
            it.next()
    return sorted(found, key=lambda p: (p.x, p.y, p.name, p.layer))


def import_cell(target: kdb.Layout, gds: Path, name: str) -> kdb.Cell:
    """Copy the single top cell of `gds` into `target` as `name`.

    Each file is read into a layout of its own: reading into the target would silently
    merge same-named cells."""
    src = kdb.Layout()
    src.read(str(gds))
    tops = src.top_cells()
    if len(tops) != 1:
        raise ToolError(f"{gds} holds {len(tops)} top cells, expected one")
    if abs(src.dbu - target.dbu) > 1e-12:
        raise ToolError(f"{gds} has dbu {src.dbu}, the layout {target.dbu}")
    cell = target.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def write_gds(layout: kdb.Layout, path: Path) -> None:
    """Write without timestamps so the same layout gives the same bytes."""
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), opts)
