"""Planted faults: each reads a good mirror GDS and writes a copy with one defect.

Positions come from the layout itself (the unit instances and the unit cell's own
terminals), so the faults follow the cell when its sizes change.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from avidcells.kit import Kit
from avidcells.layout import DeviceGeometry, read_device_geometry, write_gds


class Mirror:
    """A mirror GDS opened for editing: its top cell, unit instances left to right,
    and the unit device's geometry."""

    def __init__(self, kit: Kit, gds: Path, top: str):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(top)
        self.units = sorted(self.top.each_inst(), key=lambda i: i.dcplx_trans.disp.x)
        self.geometry: DeviceGeometry = read_device_geometry(kit, self.units[0].cell)

    def x(self, i: int) -> float:
        return self.units[i].dcplx_trans.disp.x

    def layer(self, name: str) -> int:
        return self.layout.layer(*self.kit.layer(name).drawing)

    def cut(self, layer: str, box: kdb.DBox) -> None:
        """Remove `box` from the top cell's shapes on `layer`."""
        li = self.layer(layer)
        region = kdb.Region(self.top.shapes(li)) - kdb.Region(box.to_itype(self.layout.dbu))
        self.top.shapes(li).clear()
        self.top.shapes(li).insert(region)

    def add(self, layer: str, box: kdb.DBox) -> None:
        self.top.shapes(self.layer(layer)).insert(box)

    def save(self, path: Path) -> Path:
        write_gds(self.layout, path)
        return path


def spacing_cut(kit: Kit, gds: Path, top: str, out: Path, slip: float = 0.15) -> Path:
    """The right dummy slips toward its neighbour: the diffusion gap falls from the row
    gap (0.40 um) to 0.25 um, under difftap.3 (0.27) and Magic's MV 0.30."""
    m = Mirror(kit, gds, top)
    m.units[-1].transform(kdb.DTrans(-slip, 0.0))
    return m.save(out)


def short_gate_to_drain(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    """Metal 1 from an output unit's drain column up into the gate bus."""
    m = Mirror(kit, gds, top)
    g = m.geometry
    col = g.columns[0]
    x0 = m.x(1)
    m.add("met1", kdb.DBox(x0 + col.left, col.top - 0.1, x0 + col.right, g.gate_bus_y[0] + 0.1))
    return m.save(out)


def cut_gate_strap(kit: Kit, gds: Path, top: str, out: Path, ref_index: int) -> Path:
    """Open the gate bus in the gap left of the reference unit: the outputs on the left
    lose their gates."""
    m = Mirror(kit, gds, top)
    g = m.geometry
    gap_mid = m.x(ref_index) + g.diff.left - kit.rules.diff_row_gap / 2
    y1, y2 = g.gate_bus_y
    m.cut("met1", kdb.DBox(gap_mid - 0.1, y1 - 0.2, gap_mid + 0.1, y2 + 0.4))
    return m.save(out)


def remove_dummy(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    m = Mirror(kit, gds, top)
    m.units[-1].delete()
    return m.save(out)


def delete_guard_ring(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    """Delete the ring's tap (the cell's only tap; the generated units carry none)."""
    m = Mirror(kit, gds, top)
    m.top.shapes(m.layer("tap")).clear()
    return m.save(out)


def open_guard_ring(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    """Cut one gap through the ring's tap on its right side."""
    m = Mirror(kit, gds, top)
    tap = kdb.Region(m.top.shapes(m.layer("tap")))
    b = kdb.DBox(tap.bbox()) * m.layout.dbu
    m.cut("tap", kdb.DBox(b.right - 1.0, b.center().y - 0.3, b.right + 0.1, b.center().y + 0.3))
    return m.save(out)


def ring_contacts_missing(kit: Kit, gds: Path, top: str, out: Path, side: str = "right",
                          cuts: tuple[str, ...] = ("licon", "mcon"), keep: int = 0) -> Path:
    """Remove the ring's contacts along one side, all of them or all but `keep` at the
    side's ends: the tap stays closed, so a probe of the ring's net still finds the rail."""
    m = Mirror(kit, gds, top)
    tap = kdb.Region(m.top.shapes(m.layer("tap"))).merged()
    ring = next(p for p in tap.each() if p.holes())
    dbu = m.layout.dbu
    o = kdb.DBox(ring.bbox()) * dbu
    i = kdb.DBox(kdb.Polygon(list(ring.each_point_hole(0))).bbox()) * dbu
    box = {"right": kdb.DBox(i.right, i.bottom, o.right, i.top), "left": kdb.DBox(o.left, i.bottom, i.left, i.top),
           "top": kdb.DBox(i.left, i.top, i.right, o.top), "bottom": kdb.DBox(i.left, o.bottom, i.right, i.bottom)}[side]
    for cut in cuts:
        li = m.layer(cut)
        shapes = sorted((s for s in m.top.shapes(li).each() if box.contains(s.dbbox().center())),
                        key=lambda s: (s.dbbox().center().x, s.dbbox().center().y))
        for s in shapes[keep:len(shapes) - keep] if keep else shapes:
            m.top.shapes(li).erase(s)
    return m.save(out)


def magic_only_spacing(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    """The right dummy slips 0.12 um: a 0.28 um diffusion gap, legal for the KLayout deck's
    difftap.3 (0.27) but under the 5 V diffusion spacing (0.30) only Magic's deck holds."""
    return spacing_cut(kit, gds, top, out, slip=kit.rules.diff_row_gap - 0.28)
