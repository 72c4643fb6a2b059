"""Planted faults for the matching report: each reads a good GDS and writes a copy with
one defect that DRC, LVS and the cell's geometry check may well pass, but matching must
not.  Positions come from the layout itself (the unit instances, the unit cell's own
terminals, the pin labels), so the faults follow a cell when its sizes change.

Units of one cell are instances of one unit cell: what makes a unit a reference or an
output, or sets which of its pieces is the source, is the top cell's straps drawn over
it.  So "moving a unit" moves its instance and every top-cell shape drawn within its
pitch (its straps, its via pads, a diode strap); buses, the ring and the implants run
past it and stay.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from avidcells.kit import Kit
from avidcells.layout import read_device_geometry, write_gds

# The top-cell layers whose shapes belong to a unit's straps.
STRAP_LAYERS = ("li1", "mcon", "met1", "via", "met2")
# Where one unit's straps wait while the other's take their place (um off the layout).
PARK = 2e5


class Row:
    """A GDS of one row of unit instances opened for editing: its top cell, the units
    left to right and their pitch."""

    def __init__(self, kit: Kit, gds: Path, top: str):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu
        self.units = sorted(self.top.each_inst(), key=lambda i: i.dcplx_trans.disp.x)
        self.geometry = read_device_geometry(kit, self.units[0].cell)
        xs = [self.x(i) for i in range(len(self.units))]
        self.pitch = min(b - a for a, b in zip(xs, xs[1:]))
        # the guard ring's outline and opening: its own cuts and strips stay where they are
        ring = next((p for p in kdb.Region(self.top.shapes(self.layer("tap"))).merged().each() if p.holes()), None)
        self.ring = None if ring is None else (ring.bbox(), kdb.Polygon(list(ring.each_point_hole(0))).bbox())

    def x(self, i: int) -> float:
        return self.units[i].dcplx_trans.disp.x

    def layer(self, name: str) -> int:
        return self.layout.layer(*self.kit.layer(name).drawing)

    def window(self, x1: float, x2: float) -> kdb.Box:
        return kdb.DBox(x1, -1e6, x2, 1e6).to_itype(self.dbu)

    def on_ring(self, b: kdb.Box) -> bool:
        return self.ring is not None and b.inside(self.ring[0]) and not b.overlaps(self.ring[1])

    def move_shapes_within(self, x1: float, x2: float, dx: float) -> int:
        """Move by dx every top-cell strap shape that lies wholly between x1 and x2 (and
        not on the guard ring: a strap down into the ring moves, the ring's cuts do not)."""
        win = self.window(x1, x2)
        moved = 0
        for name in STRAP_LAYERS:
            shapes = self.top.shapes(self.layer(name))
            for s in list(shapes.each()):
                if s.is_text() or not s.bbox().inside(win) or self.on_ring(s.bbox()):
                    continue
                shapes.replace(s, s.polygon.moved(round(dx / self.dbu), 0))
                moved += 1
        return moved

    def unit_window(self, i: int) -> tuple[float, float]:
        # a window spans every row: only a layout of one row has a unit's own
        assert len({u.dcplx_trans.disp.y for u in self.units}) == 1, f"{self.top.name} has more than one row"
        centre = self.x(i) + self.geometry.diff.center().x
        return centre - self.pitch / 2, centre + self.pitch / 2

    def save(self, path: Path) -> Path:
        write_gds(self.layout, path)
        return path


def swap_units(kit: Kit, gds: Path, top: str, out: Path, a: int, b: int) -> Path:
    """Units a and b (left to right, dummies counted) trade places with their straps: a
    reference and an output swapped leave every net as it was (LVS passes) but move the
    reference off the outputs' centroid."""
    r = Row(kit, gds, top)
    dx = r.x(b) - r.x(a)
    # pick both sets first: moving a's shapes into b's window would take them back
    wa, wb = r.unit_window(a), r.unit_window(b)
    parked = r.move_shapes_within(*wa, dx=-PARK)        # a's straps out of the way
    assert parked, f"no straps found over unit {a}"
    r.move_shapes_within(*wb, dx=-dx)
    r.move_shapes_within(wa[0] - PARK, wa[1] - PARK, dx=PARK + dx)
    ua, ub = r.units[a], r.units[b]
    ua.transform(kdb.DTrans(dx, 0.0))
    ub.transform(kdb.DTrans(-dx, 0.0))
    return r.save(out)


def shift_unit(kit: Kit, gds: Path, top: str, out: Path, i: int, dx: float) -> Path:
    """Unit i's instance moves by dx along the row (its straps, much wider than dx, still
    land on it): its device's centroid moves by dx / (its unit count)."""
    r = Row(kit, gds, top)
    r.units[i].transform(kdb.DTrans(dx, 0.0))
    return r.save(out)


def flip_unit(kit: Kit, gds: Path, top: str, out: Path, i: int) -> Path:
    """A one-finger unit i with its source and drain straps traded: the drain strap and
    its via pad go to the right column, the source strap to the left.  The nets are as
    before (LVS passes, a MOS being symmetric), but its current flows the other way."""
    r = Row(kit, gds, top)
    cols = r.geometry.columns
    left, right = r.x(i) + cols[0].center().x, r.x(i) + cols[1].center().x
    mid = (left + right) / 2
    x1, x2 = r.unit_window(i)
    d = right - left
    r.move_shapes_within(x1, mid, dx=-PARK)
    r.move_shapes_within(mid, x2, dx=-d)
    r.move_shapes_within(x1 - PARK, mid - PARK, dx=PARK + d)
    return r.save(out)


def notch_well(kit: Kit, gds: Path, top: str, out: Path, i: int, gap: float, well: str = "nwell") -> Path:
    """The well's top edge notched down over unit i to `gap` um above its gates (the
    layout flattened first: the unit cell draws its own well too)."""
    r = Row(kit, gds, top)
    cols = r.geometry.columns
    gate_top = r.geometry.diff.top
    x1, x2 = r.x(i) + cols[0].right, r.x(i) + cols[-1].left
    r.top.flatten(True)
    li = r.layer(well)
    region = kdb.Region(r.top.shapes(li)).merged()
    cut = kdb.DBox(x1, gate_top + gap, x2, region.bbox().top * r.dbu + 1).to_itype(r.dbu)
    region -= kdb.Region(cut)
    r.top.shapes(li).clear()
    r.top.shapes(li).insert(region)
    return r.save(out)


def _pin(r: Row, name: str) -> tuple[str, kdb.DPoint]:
    """The layer and position of the pin label `name`."""
    for lname in STRAP_LAYERS:
        layer = r.kit.layer(lname)
        if layer.pin is None:
            continue
        li = r.layout.find_layer(layer.layer, layer.pin)
        if li is None:
            continue
        for s in r.top.shapes(li).each():
            if s.is_text() and s.text_string == name:
                return lname, s.dtext.position()
    raise AssertionError(f"no pin label {name} in {r.top.name}")


def _rename_pin(r: Row, old: str, new: str) -> None:
    for layer in r.kit.layers.values():
        for dt in (layer.pin, layer.label):
            li = None if dt is None else r.layout.find_layer(layer.layer, dt)
            if li is None:
                continue
            shapes = r.top.shapes(li)
            for s in list(shapes.each()):
                if s.is_text() and s.text_string == old:
                    t = s.dtext
                    shapes.replace(s, kdb.DText(new, t.trans))


def _add_pin(r: Row, lname: str, name: str, box: kdb.DBox) -> None:
    layer = r.kit.layer(lname)
    for dt in (layer.datatype, layer.pin):
        r.top.shapes(r.layout.layer(layer.layer, dt)).insert(box)
    text = kdb.DText(name, kdb.DTrans(box.center().x, box.center().y))
    for dt in (layer.pin, layer.label):
        r.top.shapes(r.layout.layer(layer.layer, dt)).insert(text)


def split_outputs(kit: Kit, gds: Path, top: str, out: Path, bus_pin: str, rail: str,
                  gate: str, centre_unit: int) -> tuple[Path, dict]:
    """A pair made from a row whose outputs share one bus: the bus cut under unit
    `centre_unit` (whose drain is on another bus), its left half named <bus_pin>L at the
    pin it had, its right half <bus_pin>R at the mirror-image point.  The two halves are
    drawn alike, so their straps are equal; the group names the pair with the centroids
    it has by design (each half's units, mirror images about the row's centre)."""
    r = Row(kit, gds, top)
    lname, at = _pin(r, bus_pin)
    li = r.layer(lname)
    bus = next(p for p in kdb.Region(r.top.shapes(li)).merged().each()
               if p.bbox().contains(kdb.DPoint(at.x, at.y).to_itype(r.dbu)))
    b = kdb.DBox(bus.bbox()) * r.dbu
    centre = r.x(centre_unit) + r.geometry.diff.center().x
    gap = 2 * r.kit.rules.grid * 40         # 0.4 um: wider than met2's spacing rule
    region = kdb.Region(r.top.shapes(li)) - kdb.Region(kdb.DBox(centre - gap / 2, b.bottom, centre + gap / 2, b.top)
                                                       .to_itype(r.dbu))
    r.top.shapes(li).clear()
    r.top.shapes(li).insert(region)
    _rename_pin(r, bus_pin, f"{bus_pin}L")
    # the right half's pin: the left pin's box, mirrored about the row's centre
    pin_layer = r.layout.find_layer(r.kit.layer(lname).layer, r.kit.layer(lname).pin)
    left_box = next(kdb.DBox(s.bbox()) * r.dbu for s in r.top.shapes(pin_layer).each()
                    if not s.is_text() and s.bbox().contains(kdb.DPoint(at.x, at.y).to_itype(r.dbu)))
    _add_pin(r, lname, f"{bus_pin}R",
             kdb.DBox(2 * centre - left_box.right, left_box.bottom, 2 * centre - left_box.left, left_box.top))
    left_units = [i for i in range(len(r.units)) if 0 < i < centre_unit]
    half = centre - (sum(r.x(i) for i in left_units) / len(left_units) + r.geometry.diff.center().x)
    group = {"name": "halves", "pairs": [("left", "right")],
             "devices": {"left": {"gate": gate, "drain": f"{bus_pin}L", "source": rail},
                         "right": {"gate": gate, "drain": f"{bus_pin}R", "source": rail}},
             "centroid": {"left": (-half, 0.0), "right": (half, 0.0)}}
    return r.save(out), group


def lengthen_strap(kit: Kit, gds: Path, top: str, out: Path, pin: str, length: float) -> Path:
    """The wire that carries pin `pin` made `length` um longer at its end nearer the pin
    (a stub of its own width: the strap one device of a pair uses grows)."""
    r = Row(kit, gds, top)
    lname, at = _pin(r, pin)
    li = r.layer(lname)
    wire = next(p for p in kdb.Region(r.top.shapes(li)).merged().each()
                if p.bbox().contains(kdb.DPoint(at.x, at.y).to_itype(r.dbu)))
    b = kdb.DBox(wire.bbox()) * r.dbu
    if at.x - b.left < b.right - at.x:
        stub = kdb.DBox(b.left - length, b.bottom, b.left, b.top)
    else:
        stub = kdb.DBox(b.right, b.bottom, b.right + length, b.top)
    r.top.shapes(li).insert(stub)
    return r.save(out)


def lengthen_drop(kit: Kit, gds: Path, top: str, out: Path, pin: str, length: float) -> Path:
    """One metal-2 drop that lands (by a via) on the track carrying pin `pin` made
    `length` um longer at its end past that track, at the width it ends with (a strap of
    one device of a pair grows, crossing only other layers)."""
    r = Row(kit, gds, top)
    lname, at = _pin(r, pin)
    track = next(p.bbox() for p in kdb.Region(r.top.shapes(r.layer(lname))).merged().each()
                 if p.bbox().contains(kdb.DPoint(at.x, at.y).to_itype(r.dbu)))
    vias = sorted((v.bbox() for v in r.top.shapes(r.layer("via")).each() if v.bbox().inside(track)),
                  key=lambda b: b.left)
    m2 = r.top.shapes(r.layer("met2"))
    drops = [p for p in kdb.Region(m2).merged().each() if p.bbox().height() > 4 * track.height()]
    for via in vias:
        drop = next((p for p in drops if p.bbox().contains(via.center())), None)
        if drop is None:
            continue
        d = drop.bbox()
        # past the track: the end of the drop on the via's side of its middle
        y = d.bottom if via.center().y < d.center().y else d.top
        end = (kdb.Region(drop) & kdb.Region(kdb.Box(d.left, y - 1, d.right, y + 1))).bbox()
        grow = round(length / r.dbu)
        below = y == d.bottom
        m2.insert(kdb.Box(end.left, y - grow, end.right, y) if below else kdb.Box(end.left, y, end.right, y + grow))
        return r.save(out)
    raise AssertionError(f"no metal-2 drop lands on the track of {pin} in {top}")
