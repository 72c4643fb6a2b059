"""Geometry read from a layout alone: unit devices, their nets, and the guard ring.

netgen merges parallel devices and dummies, so LVS cannot tell how many unit devices
there are or whether the dummies sit at the row ends.  This reader takes the GDS: it
traces connectivity (poly, diffusion and tap through contacts up to metal 2) with
klayout.db, finds each unit device (a diffusion crossed by poly) and asks, for each,
where its gate and source/drain go, by the pin labels.  It also checks the guard ring:
one closed tap ring of the right type around every device, on the rail, contacted
(licon and mcon) along every side at the pitch the ring generator draws, for PMOS one
n-well holding it all, all under hvi; and it measures how far the farthest point of a
diffusion lies from a contacted tap (the latch-up distance Magic's LU rules bound).

For the matching report (signoff/matching.py) it also keeps each unit's gate, S/D and
diffusion boxes, the edges of the well around the devices, and for each net a pin or
the rail names, the length of its li1, met1 and met2 and its cuts.

What a cell expects of its units (roles, counts, sizes) is the cell's own check; this
module only reads.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import ToolError
from ..kit import Kit
from ..layout import pin_texts



@dataclass
class Unit:
    """One unit device as drawn: a diffusion crossed by poly."""

    x: float              # left edge of its diffusion (um)
    center: tuple[float, float]
    width: float          # channel width (um), summed over fingers
    length: float         # channel length (um)
    fingers: int
    finger_widths: tuple[float, ...]   # each gate's width, left to right (um)
    finger_lengths: tuple[float, ...]
    gate: str             # net name (a pin label, the rail, '?<id>' unnamed, 'split')
    terminals: tuple[str, ...]   # nets of its source/drain pieces, left to right
    # Boxes (left, bottom, right, top in um) for the matching report, which measures
    # orientation, centroids and diffusion-end distances from them.
    gate_boxes: tuple[tuple[float, float, float, float], ...] = ()       # each channel, left to right
    terminal_boxes: tuple[tuple[float, float, float, float], ...] = ()   # each S/D piece, as `terminals`
    diff_box: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)


@dataclass
class NetMetal:
    """The routing a named net uses: the length of its li1, met1 and met2 and its cuts."""

    length: dict[str, float] = field(default_factory=dict)   # layer -> um (see routed_length)
    cuts: dict[str, int] = field(default_factory=dict)        # licon, mcon, via -> count

    @property
    def total_length(self) -> float:
        return sum(self.length.values())

    @property
    def vias(self) -> int:
        """Cuts between metals (mcon: li1 to met1, via: met1 to met2)."""
        return self.cuts.get("mcon", 0) + self.cuts.get("via", 0)


@dataclass
class LayoutGeometry:
    """What the layout holds: its units left to right, and the ring's problems, if any."""

    top: str
    units: list[Unit] = field(default_factory=list)
    ring_closed: bool = False
    latchup_reach: float | None = None   # farthest diffusion point from a tap contact's edge (um)
    problems: list[str] = field(default_factory=list)
    # edges (x1, y1, x2, y2 um) of the well drawn around the devices; none in the substrate
    well_edges: tuple[tuple[float, float, float, float], ...] = ()
    nets: dict[str, NetMetal] = field(default_factory=dict)   # every net named by a pin or the rail


def _region(ly: kdb.Layout, top: kdb.Cell, kit: Kit, name: str) -> kdb.Region:
    idx = ly.find_layer(*kit.layer(name).drawing)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx)).merged()


def farthest_from(targets: kdb.Region, region: kdb.Region, limit: int) -> int:
    """The largest distance (dbu, square metric as Magic's `grow`) from a point of
    `region` to `targets`, found to one dbu by bisection; `limit` if it is farther."""
    if region.is_empty():
        return 0
    if targets.is_empty() or not (region - targets.sized(limit)).is_empty():
        return limit
    lo, hi = 0, limit
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (region - targets.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def routed_length(region: kdb.Region) -> int:
    """The length (dbu) of the Manhattan wires in `region`, read as a skeleton: cut into
    horizontal slabs at every vertex (klayout's simple trapezoid decomposition), slabs
    stacked with the same left and right edges joined again (a column stays one piece),
    each piece counted by its longer side (its bounding box's, for a slanted edge).  A
    wire counts its length, a junction the crossing wire's width once more; a stub
    0.5 um long adds 0.5 um."""
    pieces = sorted((t.bbox() for t in region.merged().decompose_trapezoids_to_region().each()),
                    key=lambda b: (b.left, b.right, b.bottom))
    total, run = 0, None
    for b in pieces:
        if run is not None and (b.left, b.right, b.bottom) == (run.left, run.right, run.top):
            run = kdb.Box(run.left, run.bottom, run.right, b.top)
            continue
        if run is not None:
            total += max(run.width(), run.height())
        run = b
    if run is not None:
        total += max(run.width(), run.height())
    return total


def ring_side_problems(kit: Kit, ring: kdb.Polygon, cuts: dict[str, kdb.Region], dbu: float) -> list[str]:
    """Each side of a rectangular ring must carry a row of each cut along its whole
    length, at the pitch the ring generator (cells/guard_ring.py) draws: a gap of a
    missing cut or two, or a side without cuts, is a ring that ties the well or the
    substrate at fewer points than the cell intends."""
    r = kit.rules
    outer = ring.bbox()
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    grid = round(r.grid / dbu)
    problems = []
    sides = {
        "bottom": (kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        "top": (kdb.Box(outer.left, inner.top, outer.right, outer.top), True),
        "left": (kdb.Box(outer.left, inner.bottom, inner.left, inner.top), False),
        "right": (kdb.Box(inner.right, inner.bottom, outer.right, inner.top), False),
    }
    for cut, (size, space) in {"licon": (r.licon, r.licon_space), "mcon": (r.mcon, r.mcon_space)}.items():
        pitch = round((size + space) / dbu)
        # the generator centres as many cuts as fit between the inner corners, one
        # spacing in from each: the ends keep under half a pitch more than that
        end_allowed = round(space / dbu) + pitch // 2 + 2 * grid
        for side, (box, horizontal) in sides.items():
            found = sorted(((b.left, b.right) if horizontal else (b.bottom, b.top))
                           for b in (c.bbox() for c in (cuts[cut] & kdb.Region(box)).each()))
            start, stop = (inner.left, inner.right) if horizontal else (inner.bottom, inner.top)
            if not found:
                problems.append(f"ring's {side} side has no {cut}")
                continue
            gaps = [b[0] - a[0] for a, b in zip(found, found[1:])]
            worst = max(gaps, default=pitch)
            if worst > pitch + grid:
                problems.append(f"ring's {side} side: {cut} {worst * dbu:.2f} um apart, drawn at {pitch * dbu:.2f} um")
            ends = max(found[0][0] - start, stop - found[-1][1])
            if ends > end_allowed:
                problems.append(f"ring's {side} side: no {cut} for {ends * dbu:.2f} um from its corner")
    return problems


def read_geometry(kit: Kit, gds: Path, top_name: str, kind: str, rail: str) -> LayoutGeometry:
    """Units and ring of cell `top_name` of `gds`, a cell of `kind` devices whose ring is
    on net `rail`.  Nets are named by the pin labels; the ring's net is the rail."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    if top is None:
        raise ToolError(f"{gds} has no cell {top_name}")
    rep = LayoutGeometry(top_name)
    dev = kit.device(kind)
    dbu = ly.dbu

    diff = _region(ly, top, kit, "diff")
    tap = _region(ly, top, kit, "tap")
    poly = _region(ly, top, kit, "poly")
    tap_implant = _region(ly, top, kit, dev.tap_implant)
    hvi = _region(ly, top, kit, "hvi")

    # --- guard ring: a tap polygon with a hole that holds every diffusion
    ring = None
    for p in tap.each():
        if p.holes() == 0:
            continue
        hole = kdb.Region(kdb.Polygon(list(p.each_point_hole(0))))
        if (diff - hole).is_empty():
            ring = p
            break
    rep.ring_closed = ring is not None
    if ring is None:
        rep.problems.append("no closed tap ring around the devices")
    else:
        ring_r = kdb.Region(ring)
        if not (ring_r - tap_implant).is_empty():
            rep.problems.append(f"ring tap is not all under {dev.tap_implant} (wrong tap type)")
        if dev.well is not None:
            wells = _region(ly, top, kit, dev.well)
            holders = [w for w in wells.each() if (ring_r + diff - kdb.Region(w)).is_empty()]
            if not holders:
                rep.problems.append(f"no single {dev.well} holds the ring and the devices")
        if not (ring_r + diff - hvi).is_empty():
            rep.problems.append("hvi does not cover the ring and devices (5 V rules)")
        cuts = {name: _region(ly, top, kit, name) for name in ("licon", "mcon")}
        rep.problems += ring_side_problems(kit, ring, cuts, dbu)

    # --- latch-up: every diffusion within the kit's distance of a tap contact's centre
    # (Magic grows the contacts by it in a square; the KLayout deck has no such rule)
    limit = round((kit.rules.latchup_tap_distance - kit.rules.licon / 2) / dbu)
    contacted = tap & _region(ly, top, kit, "licon")
    reach = farthest_from(contacted, diff, 2 * limit)
    rep.latchup_reach = reach * dbu
    if reach >= limit:
        far = "more than " if reach >= 2 * limit else ""
        rep.problems.append(f"a diffusion lies {far}{reach * dbu:.2f} um from a tap contact's edge, past the "
                            f"kit's {kit.rules.latchup_tap_distance:g} um from its centre (LU.2/LU.3)")

    # --- connectivity, to find each unit's nets
    it = kdb.RecursiveShapeIterator(ly, top, [])
    l2n = kdb.LayoutToNetlist(it)
    lay = {name: l2n.make_polygon_layer(ly.layer(*kit.layer(name).drawing), name)
           for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2")}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    chain = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
    layers = dict(lay, sd=sd)
    for a in layers.values():
        l2n.connect(a)
    for a, b in chain:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()

    def net_at(layer: str, pt: kdb.Point):
        net = l2n.probe_net(layers[layer], kdb.DPoint(pt.x * dbu, pt.y * dbu))
        return None if net is None else net.cluster_id

    names: dict[int, str] = {}
    for pin in pin_texts(kit, ly, top):
        if pin.layer not in layers:
            continue
        net = l2n.probe_net(layers[pin.layer], kdb.DPoint(pin.x, pin.y))
        if net is not None:
            names[net.cluster_id] = pin.name
    if ring is not None:
        # a trapezoid's centre lies inside it, so it is a safe probe point on the ring
        piece = next(kdb.Region(ring).decompose_trapezoids_to_region().each())
        rid = net_at("tap", piece.bbox().center())
        if rid is not None and names.get(rid, rail) != rail:
            rep.problems.append(f"ring is on net {names[rid]}, not the rail {rail}")
        if rid is not None:
            names.setdefault(rid, rail)

    def name_of(cid) -> str:
        return "?" if cid is None else names.get(cid, f"?{cid}")

    # --- what each named net is routed with, for the matching report's strap comparison:
    # the top circuit's nets (the unit cell's circuit numbers its own nets from 1 too),
    # with the shapes the units add to them
    for net in l2n.netlist().circuit_by_name(top_name).each_net():
        name = names.get(net.cluster_id)
        if name is None:
            continue
        metal = rep.nets.setdefault(name, NetMetal())
        for layer in ("li1", "met1", "met2"):
            length = routed_length(l2n.shapes_of_net(net, layers[layer], True)) * dbu
            metal.length[layer] = round(metal.length.get(layer, 0.0) + length, 6)
        for layer in ("licon", "mcon", "via"):
            count = l2n.shapes_of_net(net, layers[layer], True).merged().count()
            metal.cuts[layer] = metal.cuts.get(layer, 0) + count
    if dev.well is not None:
        rep.well_edges = tuple(tuple(round(v * dbu, 6) for v in (e.p1.x, e.p1.y, e.p2.x, e.p2.y))
                               for e in _region(ly, top, kit, dev.well).edges().each())

    def box_um(b: kdb.Box) -> tuple[float, float, float, float]:
        return (round(b.left * dbu, 6), round(b.bottom * dbu, 6), round(b.right * dbu, 6), round(b.top * dbu, 6))

    # --- unit devices: each diffusion polygon crossed by poly
    gates_all = diff & poly
    for d in sorted(diff.each(), key=lambda p: p.bbox().left):
        dr = kdb.Region(d)
        gates = gates_all & dr
        if gates.is_empty():
            continue
        gate_polys = sorted(gates.each(), key=lambda p: p.bbox().left)
        gnets = {name_of(net_at("poly", g.bbox().center())) for g in gate_polys}
        pieces = sorted((dr - poly).each(), key=lambda p: p.bbox().left)
        terms = tuple(name_of(net_at("sd", p.bbox().center())) for p in pieces)
        g0 = gate_polys[0].bbox()
        c = d.bbox().center()
        rep.units.append(Unit(
            x=d.bbox().left * dbu,
            center=(c.x * dbu, c.y * dbu),
            width=sum(g.bbox().height() for g in gate_polys) * dbu,
            length=g0.width() * dbu,
            fingers=len(gate_polys),
            finger_widths=tuple(round(g.bbox().height() * dbu, 6) for g in gate_polys),
            finger_lengths=tuple(round(g.bbox().width() * dbu, 6) for g in gate_polys),
            gate=gnets.pop() if len(gnets) == 1 else "split",
            terminals=terms,
            gate_boxes=tuple(box_um(g.bbox()) for g in gate_polys),
            terminal_boxes=tuple(box_um(p.bbox()) for p in pieces),
            diff_box=box_um(d.bbox()),
        ))

    return rep
