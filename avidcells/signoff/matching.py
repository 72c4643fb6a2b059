"""The matching report of a cell, computed from its GDS alone.

A cell names its matched groups (cells/base.py, Cell.matched_groups): each group's
devices by the nets of their gate, drain and source, the pairs among them that must be
routed alike, and where their centroids lie by design.  This module reads the units
through read_geometry (signoff/geometry.py) and never asks the generator what it meant
to draw, so a layout edited after the generator, or a generator that draws other than
it says, shows here.

Assignment: a unit belongs to the device whose gate net and drain net it has; a unit
whose gate and source/drain are all on the rail is a dummy.

Measures, for each unit, device and pair:
  centroid      of a device: the centre of its channel area (every gate finger of its
                units, area-weighted); the group's common centroid is that of all its
                devices' channel area.  The centroid error is the largest distance
                between two devices' centroids: zero when they share one.
  orientation   the axis the gate poly runs along (the S/D pieces lie on either side of
                it), and on which side of each gate finger its source piece lies.
  well          the distance from the unit's gate fingers to the nearest edge of the
                well drawn around the devices (well proximity; a device in the
                substrate has none).
  SA, SB        for each finger, the distance from its gate edges to the ends of its
                diffusion along the channel (length of diffusion); a unit's SA is its
                first finger's, its SB its last finger's.
  strap         of a net: the length of its li1, met1 and met2 read as a skeleton
                (geometry.routed_length: a wire counts its length; a 0.5 um stub adds
                0.5 um) and its cuts (licon, mcon, via); "vias" prints mcon + via.

Gates (equal means less than one grid step apart, 0.005 um in sky130):
  - a common-centroid group: centroid error under one grid step; a group that gives
    designed offsets ({device: (dx, dy)} from the common centroid): each device there
    within the grid; a group without a centroid claim is reported only.
  - one orientation for all the group's units;
  - a dummy at both ends of every row that holds the group's units;
  - equal well distance and equal SA/SB for every finger across the group's units;
  - within each pair: equal strap length (per layer) and cut count of the gate nets,
    and of the drain nets.  A net is measured whole: where one device's net is tied to
    more of the group's devices than its partner's (a quad with da = dc), the two are
    not comparable, and the report notes it instead of gating it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ParameterError
from ..kit import Kit
from .geometry import LayoutGeometry, NetMetal, Unit, read_geometry

DUMMY = "dummy"
OTHER = "other"          # a unit of no device of the group, and no dummy
# Float noise on values drawn in whole database units (0.001 um) stays far under this.
EPS = 1e-9

Box = tuple[float, float, float, float]


# ------------------------------------------------------------ what the group says

def parse_group(group: dict) -> dict:
    """A group as Cell.matched_groups gives it, checked; ParameterError names what is wrong."""
    name = group.get("name") if isinstance(group, dict) else None
    if not isinstance(name, str) or not name:
        raise ParameterError(f"matched group {group!r} has no name")
    devices = group.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise ParameterError(f"matched group {name}: devices must be a mapping device -> nets")
    seen: dict[tuple[str, str], str] = {}
    for dev, nets in devices.items():
        if not isinstance(nets, dict) or not all(isinstance(nets.get(k), str) for k in ("gate", "drain", "source")):
            raise ParameterError(f"matched group {name}: device {dev} needs gate, drain and source nets")
        key = (nets["gate"], nets["drain"])
        if key in seen:
            raise ParameterError(f"matched group {name}: devices {seen[key]} and {dev} have the same gate and "
                                 f"drain nets {key}, so their units cannot be told apart")
        seen[key] = dev
    pairs = [tuple(p) for p in group.get("pairs", ())]
    for p in pairs:
        if len(p) != 2 or not all(d in devices for d in p):
            raise ParameterError(f"matched group {name}: pair {p} must name two of its devices {list(devices)}")
    centroid = group.get("centroid")
    if isinstance(centroid, dict):
        missing = [d for d in devices if d not in centroid]
        if missing:
            raise ParameterError(f"matched group {name}: designed centroid offsets lack {missing}")
        centroid = {d: (float(v[0]), float(v[1])) for d, v in centroid.items()}
    elif centroid not in ("common", None):
        raise ParameterError(f"matched group {name}: centroid must be 'common', designed offsets "
                             f"{{device: (dx, dy)}} or None, got {centroid!r}")
    return {"name": name, "devices": devices, "pairs": pairs, "centroid": centroid}


# ------------------------------------------------------------ per-unit measures

def _centre(b: Box) -> tuple[float, float]:
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def _area(b: Box) -> float:
    return (b[2] - b[0]) * (b[3] - b[1])


def channel_centroid(boxes: list[Box]) -> tuple[float, float]:
    total = sum(_area(b) for b in boxes)
    return (sum(_area(b) * _centre(b)[0] for b in boxes) / total,
            sum(_area(b) * _centre(b)[1] for b in boxes) / total)


def gate_axis(u: Unit) -> str:
    """'y' when the S/D pieces lie left and right of the gates (the poly runs along y),
    'x' when they lie below and above, '?' otherwise."""
    beside = all(t[2] <= g[0] + EPS or t[0] >= g[2] - EPS for g in u.gate_boxes for t in u.terminal_boxes)
    if beside:
        return "y"
    stacked = all(t[3] <= g[1] + EPS or t[1] >= g[3] - EPS for g in u.gate_boxes for t in u.terminal_boxes)
    return "x" if stacked else "?"


def _neighbours(u: Unit, g: Box, axis: str) -> tuple[str | None, str | None]:
    """The nets of the S/D pieces that touch gate finger `g` before and after it along
    the channel (left/right for a gate along y, below/above for one along x)."""
    lo = hi = None
    for net, t in zip(u.terminals, u.terminal_boxes):
        if axis == "y":
            if abs(t[2] - g[0]) < EPS:
                lo = net
            elif abs(t[0] - g[2]) < EPS:
                hi = net
        else:
            if abs(t[3] - g[1]) < EPS:
                lo = net
            elif abs(t[1] - g[3]) < EPS:
                hi = net
    return lo, hi


SIDES = {"y": ("left", "right"), "x": ("below", "above")}


def orientation(u: Unit, drain: str, source: str) -> str:
    """'gate along y, source right'; for several fingers the side of each, in order
    ('gate along y, sources right left')."""
    axis = gate_axis(u)
    if axis == "?":
        return "gate axis unclear"
    before, after = SIDES[axis]
    sides = []
    for g in u.gate_boxes:
        lo, hi = _neighbours(u, g, axis)
        if (lo, hi) == (source, drain):
            sides.append(before)
        elif (lo, hi) == (drain, source):
            sides.append(after)
        else:
            sides.append("?")
    word = "source" if len(sides) == 1 else "sources"
    return f"gate along {axis}, {word} {' '.join(sides)}"


def lod(u: Unit) -> tuple[tuple[float, float], ...]:
    """(SA, SB) of each finger: its gate edges to its diffusion's ends along the channel."""
    axis = gate_axis(u)
    d = u.diff_box
    if axis == "x":
        return tuple((round(g[1] - d[1], 6), round(d[3] - g[3], 6)) for g in u.gate_boxes)
    return tuple((round(g[0] - d[0], 6), round(d[2] - g[2], 6)) for g in u.gate_boxes)


def _point_segment(px: float, py: float, e: Box) -> float:
    x1, y1, x2, y2 = e
    dx, dy = x2 - x1, y2 - y1
    t = 0.0 if dx == dy == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / (dx * dx + dy * dy)))
    return math.hypot(px - (x1 + t * dx), py - (y1 + t * dy))


def box_to_edge(b: Box, e: Box) -> float:
    """Distance between an axis-aligned box and a segment (0 where they meet)."""
    x1, y1, x2, y2 = e
    # the segment crosses or touches the box: clip it (Liang-Barsky)
    t0, t1 = 0.0, 1.0
    for p, q in ((-(x2 - x1), x1 - b[0]), (x2 - x1, b[2] - x1), (-(y2 - y1), y1 - b[1]), (y2 - y1, b[3] - y1)):
        if p == 0:
            if q < 0:
                t0, t1 = 1.0, 0.0
                break
        else:
            r = q / p
            if p < 0:
                t0 = max(t0, r)
            else:
                t1 = min(t1, r)
    if t0 <= t1:
        return 0.0
    corners = ((b[0], b[1]), (b[0], b[3]), (b[2], b[1]), (b[2], b[3]))
    ends = ((x1, y1), (x2, y2))
    from_ends = [max(b[0] - px, 0.0, px - b[2]) ** 2 + max(b[1] - py, 0.0, py - b[3]) ** 2 for px, py in ends]
    return min([math.sqrt(v) for v in from_ends] + [_point_segment(cx, cy, e) for cx, cy in corners])


def well_distance(u: Unit, edges: tuple[Box, ...]) -> float | None:
    if not edges:
        return None
    return round(min(box_to_edge(g, e) for g in u.gate_boxes for e in edges), 6)


def rows_of(units: list[Unit]) -> list[list[int]]:
    """Unit indices by row, top to bottom (as a picture reads), each left to right:
    units whose diffusions overlap in y share a row."""
    order = sorted(range(len(units)), key=lambda i: -units[i].diff_box[3])
    rows: list[list[int]] = []
    bottom = math.inf
    for i in order:
        d = units[i].diff_box
        if rows and d[3] > bottom + EPS:
            rows[-1].append(i)
            bottom = min(bottom, d[1])
        else:
            rows.append([i])
            bottom = d[1]
    return [sorted(r, key=lambda i: units[i].diff_box[0]) for r in rows]


# ------------------------------------------------------------ the report

@dataclass
class UnitRecord:
    index: int                 # in read_geometry's order (left to right)
    device: str                # a device of the group, DUMMY or OTHER
    centre: tuple[float, float]    # of its channel area (um)
    orientation: str = ""
    well: float | None = None
    lod: tuple[tuple[float, float], ...] = ()


@dataclass
class Strap:
    net: str
    length: float | None       # um, li1 + met1 + met2 (None: no pin names the net)
    vias: int | None
    metal: NetMetal | None = None


@dataclass
class DeviceRecord:
    name: str
    units: list[int]
    centroid: tuple[float, float] | None
    offset: float | None       # from the group's common centroid (um)
    orientation: str
    well: float | None         # the nearest of its units
    sa: float | None           # the least of its units'
    sb: float | None
    gate: Strap
    drain: Strap


@dataclass
class GroupReport:
    name: str
    centroid: str | dict | None
    common: tuple[float, float] | None = None
    error: float | None = None     # largest distance between two devices' centroids
    rows: list[str] = field(default_factory=list)
    devices: list[DeviceRecord] = field(default_factory=list)
    units: list[UnitRecord] = field(default_factory=list)
    pairs: list[tuple[str, str]] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)     # what was measured but not gated, and why

    def to_dict(self) -> dict:
        def strap(s: Strap) -> dict:
            return {"net": s.net, "length": s.length, "vias": s.vias,
                    "metal": None if s.metal is None else {"length": s.metal.length, "cuts": s.metal.cuts}}
        r4 = (lambda v: None if v is None else round(v, 4))
        return {
            "name": self.name, "centroid": self.centroid,
            "common": None if self.common is None else [r4(v) for v in self.common],
            "error": r4(self.error), "rows": self.rows, "pairs": [list(p) for p in self.pairs],
            "devices": [{"device": d.name, "units": d.units,
                         "centroid": None if d.centroid is None else [r4(v) for v in d.centroid],
                         "offset": r4(d.offset), "orientation": d.orientation, "well": d.well,
                         "sa": d.sa, "sb": d.sb, "gate": strap(d.gate), "drain": strap(d.drain)}
                        for d in self.devices],
            "units": [{"index": u.index, "device": u.device, "centre": [r4(v) for v in u.centre],
                       "orientation": u.orientation, "well": u.well, "lod": [list(x) for x in u.lod]}
                      for u in self.units],
            "problems": self.problems, "notes": self.notes,
        }


@dataclass
class MatchingReport:
    top: str
    groups: list[GroupReport]
    layout: LayoutGeometry | None = None

    @property
    def problems(self) -> list[str]:
        return [p for g in self.groups for p in g.problems]

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def summary(self) -> str:
        if not self.groups:
            return "no matched group"
        parts = []
        for g in self.groups:
            err = "-" if g.error is None else f"{g.error:.4f} um"
            parts.append(f"{g.name}: {len(g.devices)} devices, centroid error {err}, "
                         f"{len({u.orientation for u in g.units if u.device not in (DUMMY, OTHER)})} orientation(s), "
                         f"{len(g.pairs)} pair(s)")
        verdict = "PASS" if self.passed else "FAIL: " + "; ".join(self.problems)
        return f"matching {self.top}: " + "; ".join(parts) + f" -- {verdict}"

    def to_dict(self) -> dict:
        return {"passed": self.passed, "summary": self.summary, "problems": self.problems,
                "groups": [g.to_dict() for g in self.groups]}


def _strap(geo: LayoutGeometry, net: str) -> Strap:
    m = geo.nets.get(net)
    if m is None:
        return Strap(net, None, None)
    return Strap(net, round(m.total_length, 6), m.vias, m)


def _group_report(kit: Kit, geo: LayoutGeometry, rail: str, group: dict) -> GroupReport:
    grid = kit.rules.grid
    rep = GroupReport(group["name"], group["centroid"], pairs=list(group["pairs"]))
    where = f"group {rep.name}"
    devices = group["devices"]
    by_nets = {(n["gate"], n["drain"]): d for d, n in devices.items()}

    def role(u: Unit) -> str:
        if {u.gate, *u.terminals} == {rail}:
            return DUMMY
        for (gate, drain), dev in by_nets.items():
            if u.gate == gate and drain in u.terminals:
                return dev
        return OTHER

    roles = [role(u) for u in geo.units]
    for i, (u, r) in enumerate(zip(geo.units, roles)):
        if r in (DUMMY, OTHER):
            if r == DUMMY:
                rep.units.append(UnitRecord(i, r, channel_centroid(list(u.gate_boxes))))
            continue
        nets = devices[r]
        stray = sorted(set(u.terminals) - {nets["drain"], nets["source"]})
        if stray:
            rep.problems.append(f"{where}: unit {i} of device {r} has S/D on {', '.join(stray)}, the group gives "
                                f"drain {nets['drain']} and source {nets['source']}")
        rep.units.append(UnitRecord(i, r, channel_centroid(list(u.gate_boxes)),
                                    orientation(u, nets["drain"], nets["source"]),
                                    well_distance(u, geo.well_edges), lod(u)))
    active = [x for x in rep.units if x.device not in (DUMMY, OTHER)]

    # --- rows: a dummy at each end of every row that holds the group's units
    mine = {x.index for x in active}
    for row in rows_of(geo.units):
        if not mine & set(row):
            continue
        rep.rows.append(" ".join(roles[i] for i in row))
        for end, i in (("left", row[0]), ("right", row[-1])):
            if roles[i] != DUMMY:
                rep.problems.append(f"{where}: the row at y {geo.units[i].center[1]:.3f} um ends ({end}) in unit {i} "
                                    f"({roles[i]}), not a dummy on {rail}")

    # --- devices and their centroids
    boxes: dict[str, list] = {d: [] for d in devices}
    for x in active:
        boxes[x.device] += list(geo.units[x.index].gate_boxes)
    present = [d for d in devices if boxes[d]]
    for d in devices:
        if not boxes[d]:
            rep.problems.append(f"{where}: device {d} (gate {devices[d]['gate']}, drain {devices[d]['drain']}) "
                                f"has no unit in the layout")
    if present:
        rep.common = channel_centroid([b for d in present for b in boxes[d]])
    for d in devices:
        units = [x for x in active if x.device == d]
        c = channel_centroid(boxes[d]) if boxes[d] else None
        offset = None if c is None else math.hypot(c[0] - rep.common[0], c[1] - rep.common[1])
        drawn = sorted({x.orientation for x in units})
        wells = [x.well for x in units if x.well is not None]
        rep.devices.append(DeviceRecord(
            d, [x.index for x in units], c, offset, drawn[0] if len(drawn) == 1 else "mixed: " + "; ".join(drawn),
            min(wells) if wells else None,
            min((x.lod[0][0] for x in units), default=None), min((x.lod[-1][1] for x in units), default=None),
            _strap(geo, devices[d]["gate"]), _strap(geo, devices[d]["drain"])))
    cents = {r.name: r.centroid for r in rep.devices if r.centroid is not None}
    names = list(cents)
    far = max(((math.dist(cents[a], cents[b]), a, b) for i, a in enumerate(names) for b in names[i + 1:]),
              default=(0.0, None, None))
    rep.error = far[0] if cents else None

    def at(p: tuple[float, float]) -> str:
        return f"({p[0]:.4f}, {p[1]:.4f})"

    if rep.centroid == "common" and far[1] is not None and far[0] >= grid - EPS:
        a, b = far[1], far[2]
        rep.problems.append(f"{where}: centroid error {far[0]:.4f} um: device {a} at {at(cents[a])}, {b} at "
                            f"{at(cents[b])} (a common centroid must hold within the {grid:g} um grid)")
    elif isinstance(rep.centroid, dict):
        for d, c in cents.items():
            want = (rep.common[0] + rep.centroid[d][0], rep.common[1] + rep.centroid[d][1])
            miss = math.dist(c, want)
            if miss >= grid - EPS:
                rep.problems.append(f"{where}: device {d}'s centroid {at(c)} is {miss:.4f} um from its designed "
                                    f"{at(want)} (offset {rep.centroid[d]} from the common centroid)")

    # --- one orientation; equal well and diffusion distances across the group
    kinds: dict[str, list[int]] = {}
    for x in active:
        kinds.setdefault(x.orientation, []).append(x.index)
    if len(kinds) > 1:
        common_one = max(kinds, key=lambda k: len(kinds[k]))
        for k, idx in kinds.items():
            if k != common_one:
                devs = sorted({roles[i] for i in idx})
                rep.problems.append(f"{where}: unit(s) {idx} ({', '.join(devs)}) drawn '{k}', the rest of the "
                                    f"group '{common_one}'")
    wells = [(x.well, x) for x in active if x.well is not None]
    if wells:
        lo, hi = min(wells, key=lambda w: w[0]), max(wells, key=lambda w: w[0])
        if hi[0] - lo[0] >= grid - EPS:
            rep.problems.append(f"{where}: well edge {lo[0]:.3f} um from unit {lo[1].index} ({lo[1].device}), "
                                f"{hi[0]:.3f} um from unit {hi[1].index} ({hi[1].device}) (well proximity differs)")
    if active:
        ref = active[0]
        for x in active[1:]:
            if len(x.lod) != len(ref.lod) or any(abs(a - b) >= grid - EPS for p, q in zip(x.lod, ref.lod)
                                                 for a, b in zip(p, q)):
                rep.problems.append(f"{where}: unit {x.index} ({x.device}) has SA/SB {_lod_text(x.lod)} um, unit "
                                    f"{ref.index} ({ref.device}) {_lod_text(ref.lod)} um (length of diffusion differs)")

    # --- pairs: the same routing on the same layers, the same cuts
    recs = {r.name: r for r in rep.devices}
    for a, b in rep.pairs:
        for which in ("gate", "drain"):
            sa, sb = getattr(recs[a], which), getattr(recs[b], which)
            # a net tied to more of the group's devices on one side than the other (the
            # OTA's da = dc) carries their routing too: its whole length says nothing of
            # the pair's
            share = {s.net: sorted(d for d in devices if devices[d][which] == s.net) for s in (sa, sb)}
            if sa.net != sb.net and len(share[sa.net]) != len(share[sb.net]):
                rep.notes.append(f"pair {a}-{b}: {which} routing not compared: {sa.net} is the {which} of "
                                 f"{', '.join(share[sa.net])}, {sb.net} of {', '.join(share[sb.net])}")
                continue
            for s, dev in ((sa, a), (sb, b)):
                if s.metal is None:
                    rep.problems.append(f"{where}: pair {a}-{b}: {dev}'s {which} net {s.net} has no pin in the layout")
            if sa.metal is None or sb.metal is None:
                continue
            for layer in sorted(set(sa.metal.length) | set(sb.metal.length)):
                la, lb = sa.metal.length.get(layer, 0.0), sb.metal.length.get(layer, 0.0)
                if abs(la - lb) >= grid - EPS:
                    rep.problems.append(f"{where}: pair {a}-{b}: {which} routing in {layer} {la:.3f} um on {sa.net}, "
                                        f"{lb:.3f} um on {sb.net}: {abs(lb - la):.3f} um apart")
            for cut in sorted(set(sa.metal.cuts) | set(sb.metal.cuts)):
                ca, cb = sa.metal.cuts.get(cut, 0), sb.metal.cuts.get(cut, 0)
                if ca != cb:
                    rep.problems.append(f"{where}: pair {a}-{b}: {which} net {sa.net} has {ca} {cut} cuts, "
                                        f"{sb.net} {cb}")
    return rep


def _lod_text(v: tuple[tuple[float, float], ...]) -> str:
    return " ".join(f"{a:.3f}/{b:.3f}" for a, b in v)


def matching_report(kit: Kit, gds: Path, top: str, kind: str, rail: str, groups: list[dict]) -> MatchingReport:
    """The matching report of cell `top` of `gds` (devices of `kind`, dummies and ring on
    `rail`) for each of `groups` (Cell.matched_groups)."""
    parsed = [parse_group(g) for g in groups]
    if not parsed:
        return MatchingReport(top, [])
    geo = read_geometry(kit, Path(gds), top, kind, rail)
    return MatchingReport(top, [_group_report(kit, geo, rail, g) for g in parsed], geo)


def one_kind_and_rail(kinds: set[str], rails: tuple[str, ...], group_names: list[str]) -> tuple[str, str]:
    """The device kind and the rail a cell's matching report reads with: a cell of one
    kind with one rail (its ring's).  ParameterError otherwise."""
    if len(kinds) != 1 or len(rails) != 1:
        raise ParameterError(f"matched groups {', '.join(group_names)}: the matching report reads cells of one "
                             f"device kind with one rail, this one has kinds {sorted(kinds)} and rails {list(rails)}")
    return next(iter(kinds)), rails[0]
