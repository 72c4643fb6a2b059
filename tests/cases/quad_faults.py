"""Planted faults of the quad: each writes a copy of a good quad with one defect.

Positions come from the layout itself (the unit instances, the ring's tap), so the
faults follow the cell when its sizes change.  Swapped units and a lengthened strap
are the matching report's faults (tests of signoff/matching.py).
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from avidcells.cells.quad import QuadParams, draw_quad
from avidcells.devices import mos
from avidcells.kit import Kit
from avidcells.layout import write_gds
from avidcells.magic import generate_devices


def _open(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def spacing_cut(kit: Kit, gds: Path, top: str, out: Path, slip: float = 0.15) -> Path:
    """The top row's right dummy slips toward its neighbour: the diffusion gap falls from
    the row gap (0.40 um) to 0.25 um, under difftap.3 (0.27, the KLayout deck) and the
    5 V diffusion spacing (0.30, Magic's diff/tap.15a)."""
    ly, cell = _open(gds, top)
    insts = list(cell.each_inst())
    top_y = max(i.dcplx_trans.disp.y for i in insts)
    right = max((i for i in insts if abs(i.dcplx_trans.disp.y - top_y) < 1e-6), key=lambda i: i.dcplx_trans.disp.x)
    right.transform(kdb.DTrans(-slip, 0.0))
    write_gds(ly, out)
    return out


def merged_fingers(kit: Kit, p: QuadParams, devices: Path, out: Path) -> Path:
    """The quad of `p` (units of nf >= 2) drawn with its first device-A unit replaced by a
    one-finger unit of the same total width: netgen merges fingers, so LVS passes it;
    the geometry check, which reads each unit's fingers, must not."""
    if p.unit.nf < 2:
        raise ValueError("merged_fingers needs a quad of units with two fingers or more")
    merged = mos(kit, p.kind, p.unit.w * p.unit.nf, p.unit.l, nf=1)
    gds = generate_devices(kit, [p.unit, merged], devices)
    cells = [[p.unit for _ in row] for row in p.rows]
    cells[0][p.rows[0].index("A")] = merged
    write_gds(draw_quad(kit, p, gds, tuple(tuple(r) for r in cells)), out)
    return out


def delete_ring_segment(kit: Kit, gds: Path, top: str, out: Path) -> Path:
    """Delete the tap of the ring's right side, corner to corner: the ring is open."""
    ly, cell = _open(gds, top)
    li = ly.layer(*kit.layer("tap").drawing)
    tap = kdb.Region(cell.shapes(li)).merged()
    ring = next(poly for poly in tap.each() if poly.holes())
    o = ring.bbox()
    i = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    remaining = tap - kdb.Region(kdb.Box(i.right, o.bottom, o.right, o.top))
    cell.shapes(li).clear()
    cell.shapes(li).insert(remaining)
    write_gds(ly, out)
    return out
