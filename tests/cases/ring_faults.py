"""Planted faults of a guard ring or a strap alone: each reads a good GDS and writes a
copy with one defect.  Positions come from the layout itself (the ring's tap, the
strap's cuts), so the faults follow the cell when its sizes change."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from avidcells.kit import Kit
from avidcells.layout import write_gds

# Every layer a ring draws along its sides (the markers hvi and nwell cover the whole
# ring and stay: a deleted segment leaves them as they were).
RING_LAYERS = ("tap", "psdm", "nsdm", "li1", "licon", "met1", "mcon")


class Edited:
    """A GDS opened for editing: its top cell's shapes by kit layer."""

    def __init__(self, kit: Kit, gds: Path, top: str):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu

    def layer(self, name: str) -> int:
        return self.layout.layer(*self.kit.layer(name).drawing)

    def region(self, name: str) -> kdb.Region:
        return kdb.Region(self.top.shapes(self.layer(name))).merged()

    def cut(self, names: tuple[str, ...], box: kdb.DBox) -> None:
        """Remove `box` from the top cell's shapes on each of `names`; cuts (contacts,
        vias) it touches go whole, as a real missing cut would."""
        hole = kdb.Region(box.to_itype(self.dbu))
        for name in names:
            li = self.layer(name)
            if name in ("licon", "mcon", "via"):
                for s in list(self.top.shapes(li).each()):
                    if not (kdb.Region(s.polygon) & hole).is_empty():
                        self.top.shapes(li).erase(s)
                continue
            region = kdb.Region(self.top.shapes(li)) - hole
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(region)

    def ring_box(self) -> tuple[kdb.DBox, kdb.DBox]:
        """The outer and inner edges of the tap ring."""
        ring = next(p for p in self.region("tap").each() if p.holes())
        outer = kdb.DBox(ring.bbox()) * self.dbu
        inner = kdb.DBox(kdb.Polygon(list(ring.each_point_hole(0))).bbox()) * self.dbu
        return outer, inner

    def save(self, path: Path) -> Path:
        write_gds(self.layout, path)
        return path


def side_box(outer: kdb.DBox, inner: kdb.DBox, side: str) -> kdb.DBox:
    """One side of the ring between its inner corners."""
    return {"right": kdb.DBox(inner.right, inner.bottom, outer.right, inner.top),
            "left": kdb.DBox(outer.left, inner.bottom, inner.left, inner.top),
            "top": kdb.DBox(inner.left, inner.top, inner.right, outer.top),
            "bottom": kdb.DBox(inner.left, outer.bottom, inner.right, inner.bottom)}[side]


def delete_ring_segment(kit: Kit, gds: Path, top: str, out: Path, side: str = "right",
                        length: float = 0.6) -> Path:
    """A segment of the ring deleted: `length` um of one side's tap, implant, li1 and
    metal 1 (with their contacts) cut out at the side's middle, the ring then open."""
    e = Edited(kit, gds, top)
    outer, inner = e.ring_box()
    s = side_box(outer, inner, side)
    c = s.center()
    grow = kit.rules.tap_implant_enclosure + kit.rules.grid
    if side in ("left", "right"):
        box = kdb.DBox(s.left - grow, c.y - length / 2, s.right + grow, c.y + length / 2)
    else:
        box = kdb.DBox(c.x - length / 2, s.bottom - grow, c.x + length / 2, s.top + grow)
    e.cut(RING_LAYERS, box)
    return e.save(out)


def ring_contacts_missing(kit: Kit, gds: Path, top: str, out: Path, side: str = "right",
                          cuts: tuple[str, ...] = ("licon", "mcon")) -> Path:
    """Every contact along one side removed: the ring stays closed and on its rail."""
    e = Edited(kit, gds, top)
    outer, inner = e.ring_box()
    e.cut(cuts, side_box(outer, inner, side))
    return e.save(out)


def narrow_strap(kit: Kit, gds: Path, top: str, out: Path, layer: str, by: float) -> Path:
    """The strap's layer trimmed `by` um along its whole top edge (pads included)."""
    e = Edited(kit, gds, top)
    b = kdb.DBox(e.region(layer).bbox()) * e.dbu
    e.cut((layer,), kdb.DBox(b.left - 1, b.top - by, b.right + 1, b.top + 1))
    return e.save(out)


def strap_cuts_missing(kit: Kit, gds: Path, top: str, out: Path, cut: str, keep: int = 1) -> Path:
    """All but `keep` of the cuts at the strap's far end removed."""
    e = Edited(kit, gds, top)
    li = e.layer(cut)
    shapes = sorted(e.top.shapes(li).each(), key=lambda s: -s.dbbox().center().x)
    far = [s for s in shapes if s.dbbox().center().x > kdb.DBox(e.top.dbbox()).center().x]
    for s in far[keep:]:
        e.top.shapes(li).erase(s)
    return e.save(out)
