"""Primitive `quad`: four matched devices A, B, C, D of one type, every unit of one size.

Each device is an even number of unit devices (`units`), all drawn in one orientation,
in one of two arrangements:

  row   one interdigitated, mirror-symmetric row, A B C D D C B A repeated, with a dummy
        at each end; the strap bank below it:

          ring (top side) .................................................
          x A B C D D C B A x        (x: dummy; G, S, D on the rail)
          bank: one metal-1 track per net, the rail's last (it runs into the ring's sides)
          ring (bottom side, the rail's pin) ...............................

  cc    two rows, cross-coupled for a common centroid (row 1 A B C D, row 2 D C B A,
        each repeated), a dummy at each end of each row; the two rows face the ring's
        top and bottom sides across the same clearance, and their banks lie between them:

          ring (top side)
          x A B C D A B C D x        row 1: its straps drop into bank 1
          bank 1 (the nets' tracks, the rail's last)
          bank 2 (the same tracks, in the same order)   joiners: each net's two tracks,
          x D C B A D C B A x        row 2: its straps rise into bank 2   right of the rows
          ring (bottom side)

        Dummies on every outer edge: each row ends in a dummy on the left and on the
        right; along the top and bottom every device has exactly half its units in each
        row, so each device sees the outer edges (and the ring, and the n-well's edge,
        equally far from both rows) in the same proportion.  No dummy rows are drawn.

Straps.  Every net (the distinct names among ga gb gc gd da db dc dd sab scd, then the
rail) is one horizontal metal-1 track per bank, all tracks of a bank the same length.
Each unit's gate (its gate pads tied by a metal-1 bar) and each source/drain column
drops in metal 2 from a via on the terminal to a via on its net's track, and every
drop of a row runs on to the bank's far edge whatever track it lands on: so every
unit of a row carries the same drops (same metal lengths, two vias each), whichever
device and net it belongs to.  With the tracks of equal length, and in the cc
arrangement every device half in each row and every net's two tracks joined by a
joiner of the same length (the banks are stacked in the same order), the straps of
the two devices of a pair (A-B, C-D) are equal in length per layer and in via count by
construction, as are those of all four devices.  A net tied across devices (the OTA's
da = dc) carries the drops of both.

The PMOS quad sits in one n-well inside an n-tap ring (rail VDD, the well), the NMOS
quad in a p-tap ring (rail VSS, the substrate); hvi covers both.  The same parameters
write the xschem symbol and schematic (dummies included) that LVS compares with.
"""

from __future__ import annotations

import hashlib
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import schematic
from ..devices import Mos, mos
from ..errors import ParameterError, ToolError
from ..kit import Kit
from ..layout import Canvas, DeviceGeometry, import_cell, read_device_geometry, snap
from ..signoff.geometry import LayoutGeometry, Unit, read_geometry
from ..spec import Figure
from ..sweep import MOST, Choices, Edge, Grid, SweepSpace
from .base import Cell, Check, Mark, Param, Problems, outside, unit_size_problems
from .guard_ring import guard_ring

RAIL = {"nfet": "VSS", "pfet": "VDD"}
RING = {"nfet": "ptap", "pfet": "ntap"}
ARRANGEMENTS = ("cc", "row")
DEVICES = ("A", "B", "C", "D")
PAIRS = (("A", "B"), ("C", "D"))
# The net parameters in pin order, and each one's defaults: one source net.
NET_PARAMS = ("ga", "gb", "gc", "gd", "da", "db", "dc", "dd", "sab", "scd")
NET_DEFAULTS = {"ga": "GA", "gb": "GB", "gc": "GC", "gd": "GD", "da": "DA", "db": "DB", "dc": "DC", "dd": "DD",
                "sab": "S", "scd": "S"}
# Which net parameters are each device's gate, drain and source.
TERMINALS = {"A": ("ga", "da", "sab"), "B": ("gb", "db", "sab"), "C": ("gc", "dc", "scd"), "D": ("gd", "dd", "scd")}
MAX_UNITS = 16
DUMMY = "dummy"


# --- parameters ---------------------------------------------------------------------

@dataclass(frozen=True)
class QuadParams:
    """A checked quad: build one with `quad_params`."""

    name: str
    kind: str
    unit: Mos
    units: int                        # units per device
    arrangement: str
    nets: tuple[tuple[str, str], ...]  # (parameter, net name) in NET_PARAMS order

    @property
    def rail(self) -> str:
        return RAIL[self.kind]

    def net(self, param: str) -> str:
        return dict(self.nets)[param]

    def terminals(self, device: str) -> tuple[str, str, str]:
        """(gate, drain, source) nets of a device; the dummies' are all the rail."""
        if device == DUMMY:
            return (self.rail,) * 3
        return tuple(self.net(k) for k in TERMINALS[device])

    @property
    def pins(self) -> tuple[str, ...]:
        """The subcircuit's pins: the distinct net names in NET_PARAMS order, then the rail."""
        return tuple(dict.fromkeys(n for _, n in self.nets)) + (self.rail,)

    @property
    def signal_nets(self) -> tuple[str, ...]:
        return self.pins[:-1]

    @property
    def rows(self) -> tuple[tuple[str, ...], ...]:
        """Each row's units left to right, top row first: a device letter or DUMMY."""
        k = self.units // 2
        if self.arrangement == "row":
            rows = ["ABCDDCBA" * k]
        else:
            rows = ["ABCD" * k, "DCBA" * k]
        return tuple((DUMMY,) + tuple(r) + (DUMMY,) for r in rows)


def _net_name(kind: str, param: str, value) -> str:
    if not isinstance(value, str) or not value.isidentifier():
        raise ParameterError(f"quad net {param} must be an identifier (a net name), got {value!r}")
    rail = RAIL[kind]
    if value.lower() == rail.lower():
        raise ParameterError(f"quad net {param}={value} collides with the rail {rail} of a {kind} quad "
                             f"(its bulk and its dummies' net): give it a name of its own")
    if value.lower() == "gnd":
        raise ParameterError(f"quad net {param}={value}: ngspice reads {value} as its ground node 0")
    return value


def _check_ties(problems: Problems, nets: dict[str, str]) -> None:
    """Names shared across roles that make no circuit sense: a device's drain or gate on
    its own source (a shorted or an always-off device).  A gate on a drain (a diode) and
    terminals tied across devices (the OTA's drains) are the caller's to choose."""
    for dev, (g, d, s) in TERMINALS.items():
        if nets[d] == nets[s]:
            problems.add(f"quad device {dev}: drain {d} and source {s} are both {nets[d]} (a shorted device)")
        if nets[g] == nets[s]:
            problems.add(f"quad device {dev}: gate {g} and source {s} are both {nets[g]} (a device that "
                         f"never turns on)")
    by_lower: dict[str, str] = {}
    for k in NET_PARAMS:
        low = nets[k].lower()
        if low in by_lower and nets[by_lower[low]] != nets[k]:
            problems.add(f"quad nets {by_lower[low]}={nets[by_lower[low]]} and {k}={nets[k]} differ only "
                         f"in case, which SPICE does not tell apart")
        by_lower.setdefault(low, k)


def quad_params(kit: Kit, name: str, kind: str, w, l, nf=1, units=2, arrangement="cc",
                **nets) -> QuadParams:
    """Check every parameter at the edge: raises ParameterError (one line per wrong
    parameter) or KitError naming it."""
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"quad name must be an identifier, got {name!r}")
    problems = Problems()
    if kind not in RAIL:
        problems.add(f"quad kind must be one of {tuple(RAIL)}, got {kind!r}")
    if arrangement not in ARRANGEMENTS:
        problems.add(f"quad {name}: arrangement must be one of {ARRANGEMENTS}, got {arrangement!r}")
    if (isinstance(units, bool) or not isinstance(units, numbers.Integral) or units < 2 or units % 2
            or units > MAX_UNITS):
        problems.add(f"quad {name}: units per device must be an even integer from 2 to {MAX_UNITS} "
                     f"(both halves of each device placed alike), got {units!r}")
    unknown = sorted(set(nets) - set(NET_PARAMS))
    if unknown:
        problems.add(f"quad {name}: unknown net parameter {', '.join(unknown)} (the nets are "
                     f"{', '.join(NET_PARAMS)})")
    if kind in RAIL:
        # the net names are judged against the kind's rail, and the ties only between good names
        given: dict[str, str] = {}
        for k in NET_PARAMS:
            with problems.catch():
                given[k] = _net_name(kind, k, nets.get(k, NET_DEFAULTS[k]))
        if len(given) == len(NET_PARAMS):
            _check_ties(problems, given)
        unit_size_problems(problems, kit, kind, w, l, nf)
    problems.raise_all()
    unit = mos(kit, kind, w, l, nf=nf)
    p = QuadParams(name, kind, unit, int(units), arrangement, tuple((k, given[k]) for k in NET_PARAMS))
    # Refused rather than drawn with taps inside the array: a tap between units would
    # change the neighbours the units match by.  The rule counts from a contact's
    # centre, the reach from its edge; one grid step of margin under it.
    limit = kit.rules.latchup_tap_distance - kit.rules.licon / 2 - kit.rules.grid
    reach = latchup_reach(kit, p)
    if reach > limit + 1e-9:
        raise ParameterError(
            f"quad {name}: fingers {unit.w:g} um tall in {'two rows' if arrangement == 'cc' else 'a row'} "
            f"{frame(kit, p).row_width:.1f} um wide put the array's centre {reach:.2f} um from the ring's taps, "
            f"past the kit's {kit.rules.latchup_tap_distance:g} um latch-up distance (LU.2/LU.3): use fingers of "
            f"at most {widest_finger(kit, p, limit):.2f} um (more of them) or fewer, shorter units")
    return p


# --- the frame: where everything lies, from the parameters alone ---------------------

@dataclass(frozen=True)
class Bank:
    tracks: dict[str, float]   # net -> centre y of its track, the rail's last (farthest from the row)
    far: float                 # the y every drop of the row runs to (the bank's far edge)


@dataclass(frozen=True)
class Frame:
    """The quad's layout in um, laid out from the diffusions' edges before any device is
    drawn: x = 0 is the first unit's diffusion's left edge, y = 0 row 1's diffusion top.
    The check predicts the latch-up reach from it and the drawing follows it exactly."""

    pitch: float                           # unit to unit, diffusion left edge to left edge
    diff_width: float
    height: float                          # the rows' diffusion height (the tallest unit's)
    row_x: tuple[float, ...]               # each place's diffusion left edge
    row_tops: tuple[float, ...]            # each row's diffusion top, row 1 first
    banks: tuple[Bank, ...]                # each row's strap bank
    track_x: tuple[float, float]           # every signal track's extent
    joiners: dict[str, float]              # cc: net -> x of the joiner of its two tracks
    ring_inner: kdb.DBox

    @property
    def row_width(self) -> float:
        return self.row_x[-1] + self.diff_width


def _track_height(kit: Kit) -> float:
    r = kit.rules
    return r.via + 2 * r.via_enclosure


def _sd_pad_height(kit: Kit) -> float:
    r = kit.rules
    return r.via + 2 * r.via_enclosure_end


def frame(kit: Kit, p: QuadParams, height: float | None = None) -> Frame:
    """Where the rows, tracks, joiners and ring lie (see Frame); `height`: the diffusion
    height of the tallest unit drawn (default the unit's finger width)."""
    r = kit.rules
    u = p.unit
    h = u.w if height is None else height
    diff_width = u.nf * (u.l + r.sd_strip) + r.sd_strip
    pitch = snap(diff_width + r.diff_row_gap, r.grid)
    n_units = len(p.rows[0])
    row_x = tuple(round(i * pitch, 6) for i in range(n_units))
    row_right = row_x[-1] + diff_width
    th = _track_height(kit)
    tpitch = th + r.met1_space
    nets = p.signal_nets + (p.rail,)
    # Everything the generator draws above a diffusion (and a gate via on its pads)
    # fits under `above`; the ring's tap implant keeps its own spacing past that.
    above = r.generator_above_diff
    clear = above + r.tap_implant_enclosure + r.implant_space
    sd_pad = _sd_pad_height(kit)

    def bank_below(top_edge: float) -> tuple[Bank, float]:
        ys = {net: round(top_edge - th / 2 - i * tpitch, 6) for i, net in enumerate(nets)}
        bottom = top_edge - len(nets) * th - (len(nets) - 1) * r.met1_space
        return Bank(ys, round(bottom, 6)), bottom

    row1_bank, bank1_bottom = bank_below(-h - sd_pad - r.met1_space)
    if p.arrangement == "row":
        row_tops = (0.0,)
        banks = (row1_bank,)
        ring_bottom = bank1_bottom - 2 * r.met1_space
    else:
        # Bank 2: the same tracks in the same order right under bank 1, so each net's
        # joiner spans the same height; row 2's straps rise to its top edge.
        bank2_top = bank1_bottom - r.met1_space
        below2, bank2_bottom = bank_below(bank2_top)
        bank2 = Bank(below2.tracks, round(bank2_top, 6))
        # row 2's gate vias reach `above` over its diffusion: two metal spacings to the bank
        row2_top = bank2_bottom - 2 * r.met1_space - above
        row_tops = (0.0, round(row2_top, 6))
        banks = (row1_bank, bank2)
        # Row 2 faces the ring's bottom side across the clearance row 1 has to the top:
        # the same distance to the ring and to the n-well's edge for both rows.
        if clear < sd_pad + 2 * r.met1_space:
            raise ToolError(f"quad {p.name}: the ring clearance {clear} um leaves no room for row 2's vias")
        ring_bottom = row2_top - h - clear
    track_x1 = -r.generator_beside_diff
    joiners: dict[str, float] = {}
    wide = r.via + 2 * r.via_enclosure_end
    if p.arrangement == "cc":
        x = row_right + r.generator_beside_diff + r.met2_space + wide / 2
        for i, net in enumerate(p.signal_nets):
            joiners[net] = round(x + i * (wide + r.met2_space), 6)
        track_x2 = max(joiners.values()) + wide / 2
    else:
        track_x2 = row_right + r.generator_beside_diff
    side = r.generator_beside_diff + r.tap_implant_enclosure + r.implant_space
    inner = kdb.DBox(snap(-side, r.grid), snap(ring_bottom, r.grid),
                     snap(max(row_right + side, track_x2 + 2 * r.met1_space), r.grid), snap(clear, r.grid))
    return Frame(pitch, diff_width, h, row_x, row_tops, banks, (round(track_x1, 6), round(track_x2, 6)), joiners,
                 inner)


def _reach_1d(lo: float, hi: float, c_lo: float, c_hi: float) -> float:
    """The largest, over points of [lo, hi], of the distance to the nearer of c_lo, c_hi."""
    mid = min(max((c_lo + c_hi) / 2, lo), hi)
    return min(mid - c_lo, c_hi - mid)


def latchup_reach(kit: Kit, p: QuadParams) -> float:
    """How far the diffusion point farthest from the ring's contacts lies from their edges
    (um): the ring is the cell's only tap; distances are square, as Magic grows them."""
    r = kit.rules
    f = frame(kit, p)
    inset = (r.tap_width - r.licon) / 2      # a contact's edge inside the tap's inner edge
    ring = f.ring_inner
    across = _reach_1d(0.0, f.row_width, ring.left - inset, ring.right + inset)
    down = max(_reach_1d(top - f.height, top, ring.bottom - inset, ring.top + inset) for top in f.row_tops)
    return min(across, down)


def widest_finger(kit: Kit, p: QuadParams, limit: float) -> float:
    """The tallest finger (on the drawable grid) whose array stays within `limit`."""
    step = 2 * kit.rules.grid
    dev = kit.device(p.kind)

    def ok(w: float) -> bool:
        q = QuadParams(p.name, p.kind, Mos(p.kind, w, p.unit.l, p.unit.nf), p.units, p.arrangement, p.nets)
        return latchup_reach(kit, q) <= limit + 1e-9

    lo, hi = 0, round((dev.wmax - dev.wmin) / step)
    if ok(dev.wmax):
        return dev.wmax
    if not ok(dev.wmin):
        return 0.0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if ok(round(dev.wmin + mid * step, 6)) else (lo, mid)
    return round(dev.wmin + lo * step, 6)


# --- layout ---------------------------------------------------------------------------

def is_drain(column: int) -> bool:
    # The generator puts the drain on column 0 and alternates from there.
    return column % 2 == 0


def _check_unit(kit: Kit, g: DeviceGeometry, m: Mos) -> None:
    """The frame assumes the generator's reach past the diffusion (kit.Rules): hold each
    drawn device to it, so a new generator cannot slip a shape under the straps."""
    r = kit.rules
    name = m.name
    pad_top = max(pad.center().y for pad in g.gate_pads) + _track_height(kit) / 2
    if max(g.bbox.top, pad_top) - g.diff.top > r.generator_above_diff + 1e-6:
        raise ToolError(f"generated device {name} reaches {g.bbox.top - g.diff.top:.3f} um above its diffusion, "
                        f"the quad allows {r.generator_above_diff} um")
    # beside the diffusion only the implant and hvntm meet the ring's spacing (the wells
    # and hvi lie inside the ring's own)
    for layer in (kit.device(m.kind).implant, "hvntm"):
        b = g.layers.get(layer)
        if b is not None and max(g.diff.left - b.left, b.right - g.diff.right) > r.generator_beside_diff + 1e-6:
            raise ToolError(f"generated device {name}: its {layer} reaches {g.diff.left - b.left:.3f} um beside its "
                            f"diffusion, the quad allows {r.generator_beside_diff} um")
    for col in g.columns:
        if abs(col.bottom - g.diff.bottom) > 1e-6:
            raise ToolError(f"generated device {name}: a source/drain column ends {col.bottom - g.diff.bottom:+.3f} "
                            f"um off its diffusion's bottom edge")


def draw_quad(kit: Kit, p: QuadParams, device_gds: dict[Mos, Path],
              cells: tuple[tuple[Mos, ...], ...] | None = None) -> kdb.Layout:
    """The quad as a klayout.db layout (top cell p.name; one child cell per unit size).

    `cells`: the device drawn at each place of each row (default p.unit everywhere); a
    test draws a different one in one place to plant a fault."""
    r = kit.rules
    cells = cells or tuple(tuple(p.unit for _ in row) for row in p.rows)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(p.name)
    c = Canvas(kit, ly, top)
    imported: dict[Mos, tuple[kdb.Cell, DeviceGeometry]] = {}
    for m in dict.fromkeys(m for row in cells for m in row):
        cell = import_cell(ly, device_gds[m], m.name)
        g = read_device_geometry(kit, cell)
        _check_unit(kit, g, m)
        imported[m] = (cell, g)
    f = frame(kit, p, height=max(m.w for row in cells for m in row))
    th = _track_height(kit)
    sd_pad = _sd_pad_height(kit)
    half_drop = r.met2_width / 2
    dev = kit.device(p.kind)

    ring = guard_ring(c, RING[p.kind], f.ring_inner)
    # met2 pads on each (bank, track): same-net pads closer than the spacing are joined
    pads: dict[tuple[int, str], list[tuple[float, float]]] = {}

    def land(row: int, net: str, x: float) -> None:
        """A via from a drop at x onto its net's track: met2 pad wide across the drop."""
        y = f.banks[row].tracks[net]
        c.via_pad(x, y, vertical_end=False)
        half = r.via / 2 + r.via_enclosure_end
        pads.setdefault((row, net), []).append((x - half, x + half))

    def drop(row: int, x: float, y_from: float) -> None:
        c.box("met2", x - half_drop, y_from, x + half_drop, f.banks[row].far)

    for ri, (roles, row_cells) in enumerate(zip(p.rows, cells)):
        y_top = f.row_tops[ri]
        placed = []
        for x0, role, m in zip(f.row_x, roles, row_cells):
            cell, g = imported[m]
            dx, dy = x0 - g.diff.left, y_top - g.diff.top
            c.place(cell, dx, dy)
            placed.append((dx, dy, g))
            gate, drain, source = p.terminals(role)
            # the gate: one bar over the fingers' pads, a via on the middle(-left) one
            pad_y1 = min(pd.bottom for pd in g.gate_pads) + dy
            pad_y2 = max(pd.top for pd in g.gate_pads) + dy
            c.box("met1", g.gate_pads[0].left + dx, pad_y1, g.gate_pads[-1].right + dx, pad_y2)
            mid = g.gate_pads[(len(g.gate_pads) - 1) // 2].center()
            gx, gy = mid.x + dx, mid.y + dy
            c.via_pad(gx, gy, vertical_end=False)
            drop(ri, gx, gy)
            land(ri, gate, gx)
            # each source/drain column: a via under its bottom end, a drop, a via on its track
            for i, col in enumerate(g.columns):
                cx = col.center().x + dx
                bottom = col.bottom + dy
                c.box("met1", col.left + dx, bottom - sd_pad, col.right + dx, bottom + r.met1_width)
                c.via_pad(cx, bottom - sd_pad / 2)
                drop(ri, cx, bottom - sd_pad / 2)
                land(ri, drain if is_drain(i) else source, cx)
        # Implants and markers drawn per unit leave gaps narrower than their spacing
        # rules between units; one box over the row closes them.
        for layer in (dev.implant, "hvntm"):
            boxes = [g.layers[layer].moved(dx, dy) for dx, dy, g in placed if layer in g.layers]
            if boxes:
                b = boxes[0]
                for other in boxes[1:]:
                    b = b + other
                c.dbox(layer, b)

    # Tracks: every signal track of every bank spans the same x; the rail's runs into the
    # ring's sides, which it joins.
    x1, x2 = f.track_x
    for bi, bank in enumerate(f.banks):
        for net, y in bank.tracks.items():
            if net == p.rail:
                c.box("met1", ring.inner.left, y - th / 2, ring.inner.right, y + th / 2)
            else:
                c.box("met1", x1, y - th / 2, x2, y + th / 2)
    for net, x in f.joiners.items():
        y1, y2 = f.banks[0].tracks[net], f.banks[1].tracks[net]
        c.box("met2", x - half_drop, y2, x + half_drop, y1)
        for bi in (0, 1):
            land(bi, net, x)
    # Same-net pads on one track closer than the metal-2 spacing (a dummy's gate and
    # columns, a diode-tied gate and drain) are joined into one pad.
    for (bi, net), spans in pads.items():
        y = f.banks[bi].tracks[net]
        spans.sort()
        for (a1, a2), (b1, b2) in zip(spans, spans[1:]):
            if a2 < b1 < a2 + r.met2_space:
                c.box("met2", a2, y - th / 2, b1, y + th / 2)

    # Ports: a pin box at the left end of each signal track of bank 1, the rail on the
    # ring's bottom side.
    pin_len = 2 * th
    for net in p.signal_nets:
        y = f.banks[0].tracks[net]
        c.pin("met1", net, kdb.DBox(x1, y - th / 2, x1 + pin_len, y + th / 2))
    bottom = ring.side("bottom")
    c.pin("met1", p.rail, kdb.DBox(bottom.center().x - pin_len / 2, bottom.bottom,
                                   bottom.center().x + pin_len / 2, bottom.top))
    c.dbox("boundary", ring.extent)
    return ly


# --- schematic side ---------------------------------------------------------------------

def n_dummies(p: QuadParams) -> int:
    return sum(row.count(DUMMY) for row in p.rows)


def quad_schematic(p: QuadParams) -> str:
    """xschem schematic: devices A..D (mult = units each) and the dummies (one symbol,
    mult = their number) with G, S, D and B on the rail."""
    rows = [(f"M{d}", p.units, dict(zip(("G", "D", "S"), p.terminals(d)))) for d in DEVICES]
    rows.append(("MDUM", n_dummies(p), {"G": p.rail, "D": p.rail, "S": p.rail}))
    return schematic.of_devices(p.unit, p.rail, rows, p.pins)


def quad_symbol(p: QuadParams) -> str:
    """xschem symbol: gates on the left, drains on the right, sources and the rail on the
    side of the rail (bottom for the NMOS, top for the PMOS); pins in the subcircuit's
    order (QuadParams.pins)."""
    first_role: dict[str, str] = {}
    for k, net in p.nets:
        first_role.setdefault(net, k[0])     # g, d or s
    first_role[p.rail] = "r"
    sides = {side: [n for n in p.pins if first_role[n] == side] for side in "gdsr"}
    height = 40 * max(len(sides["g"]), len(sides["d"]), 1)
    bottom_pins = sides["s"] + sides["r"]
    width = max(80, 40 * (len(bottom_pins) + 1))
    edge_y = height // 2 + 20 if p.kind == "nfet" else -(height // 2 + 20)
    pin_y = edge_y + (20 if p.kind == "nfet" else -20)
    where: dict[str, tuple[int, int, str]] = {}
    for i, n in enumerate(sides["g"]):
        where[n] = (-width // 2 - 20, -height // 2 + 20 + 40 * i, "g")
    for i, n in enumerate(sides["d"]):
        where[n] = (width // 2 + 20, -height // 2 + 20 + 40 * i, "d")
    for i, n in enumerate(bottom_pins):
        where[n] = (-width // 2 + 40 * (i + 1), pin_y, "b")
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        f"B 4 {-width // 2} {-height // 2 - 20} {width // 2} {height // 2 + 20} {{}}",
    ]
    for n in p.pins:
        x, y, side = where[n]
        if side == "g":
            lines.append(f"L 4 {x} {y} {x + 20} {y} {{}}")
            lines.append(f"T {{{n}}} {x + 25} {y - 6} 0 0 0.15 0.15 {{}}")
        elif side == "d":
            lines.append(f"L 4 {x - 20} {y} {x} {y} {{}}")
            lines.append(f"T {{{n}}} {x - 25} {y - 6} 0 1 0.15 0.15 {{}}")
        else:
            lines.append(f"L 4 {x} {edge_y} {x} {y} {{}}")
            lines.append(f"T {{{n}}} {x + 3} {edge_y + (-16 if p.kind == 'nfet' else 4)} 0 0 0.12 0.12 {{}}")
    for n in p.pins:
        x, y, _ = where[n]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={n} dir=inout}}")
    u = p.unit
    lines += [
        f"T {{@symname}} {-width // 2} {-height // 2 - 45} 0 0 0.25 0.25 {{}}",
        f"T {{@name}} {-width // 2} {height // 2 + 25} 0 0 0.25 0.25 {{}}",
        f"T {{quad {p.arrangement} {p.kind} {p.units}x W={u.w * u.nf:g} L={u.l:g}}} {-width // 2 + 5} -6 0 0 0.12 "
        f"0.12 {{}}",
    ]
    return "\n".join(lines) + "\n"


# --- geometry: what the layout must show -------------------------------------------------

def unit_role(p: QuadParams, u: Unit) -> str:
    """The device(s) whose gate, drain and source nets the unit has ('A', or 'A=B' when
    two devices share all three), DUMMY, or 'unknown'."""
    if {u.gate, *u.terminals} == {p.rail}:
        return DUMMY
    drains, sources = set(u.terminals[0::2]), set(u.terminals[1::2])
    match = [d for d in DEVICES
             if (u.gate, drains, sources) == (p.terminals(d)[0], {p.terminals(d)[1]}, {p.terminals(d)[2]})]
    return "=".join(match) if match else "unknown"


def _rows_of(units: list[Unit]) -> list[list[int]]:
    """Unit indices by row, top row first, each left to right: units whose diffusions
    overlap in y share a row."""
    def span(u: Unit) -> tuple[float, float]:
        h = max(u.finger_widths, default=0.0)
        return (u.center[1] - h / 2, u.center[1] + h / 2)

    order = sorted(range(len(units)), key=lambda i: -span(units[i])[1])
    rows: list[list[int]] = []
    low = math.inf
    for i in order:
        lo, hi = span(units[i])
        if rows and hi > low:
            rows[-1].append(i)
            low = min(low, lo)
        else:
            rows.append([i])
            low = lo
    return [sorted(r, key=lambda i: units[i].x) for r in rows]


@dataclass
class QuadGeometry:
    cell: str
    layout: LayoutGeometry
    rows: list[list[int]]
    roles: list[str]
    problems: list[str]

    @property
    def units(self) -> list[Unit]:
        return self.layout.units

    @property
    def passed(self) -> bool:
        return not self.problems

    def row_text(self) -> list[str]:
        return ["".join("x" if self.roles[i] == DUMMY else self.roles[i] if len(self.roles[i]) == 1 else "?"
                        for i in row) for row in self.rows]

    def summary(self) -> str:
        verdict = "PASS" if self.passed else "FAIL: " + "; ".join(self.problems)
        reach = self.layout.latchup_reach
        far = "" if reach is None else f", farthest diffusion {reach:.2f} um from a tap"
        return (f"geometry {self.cell}: rows {' / '.join(self.row_text())}, ring "
                f"{'closed' if self.layout.ring_closed else 'OPEN'}{far} -- {verdict}")


def check_quad_geometry(kit: Kit, gds: Path, p: QuadParams) -> QuadGeometry:
    """Read the layout and hold it against the quad: one closed ring on the rail,
    contacted all round, within the latch-up reach; the rows the arrangement draws, each
    with a dummy at both ends; every device with exactly `units` units; and every unit
    at exactly the requested finger width, length and finger count (netgen allows W and
    L 1 % and merges fingers, so only the layout can say)."""
    geo = read_geometry(kit, gds, p.name, p.kind, p.rail)
    roles = [unit_role(p, u) for u in geo.units]
    rows = _rows_of(geo.units)
    problems = list(geo.problems)
    if not geo.units:
        problems.append("no unit devices found")
        return QuadGeometry(p.name, geo, rows, roles, problems)
    if len(rows) != len(p.rows):
        problems.append(f"expected {len(p.rows)} row(s) of units, found {len(rows)}")
    for k, row in enumerate(rows):
        ends = [roles[row[0]], roles[row[-1]]]
        if ends != [DUMMY, DUMMY] or sum(roles[i] == DUMMY for i in row) != 2:
            problems.append(f"row {k + 1}: expected one dummy at each end, row is "
                            f"{' '.join(roles[i] for i in row)}")
    # devices sharing all three nets cannot be told apart: they are counted together
    groups: dict[str, int] = {}
    for d in DEVICES:
        twins = "=".join(e for e in DEVICES if p.terminals(e) == p.terminals(d))
        groups[twins] = groups.get(twins, 0) + p.units
    for group, want in groups.items():
        got = roles.count(group)
        if got != want:
            problems.append(f"device {group} (gate {p.terminals(group[0])[0]}, drain {p.terminals(group[0])[1]}, "
                            f"source {p.terminals(group[0])[2]}): expected {want} units, found {got}")
    unknown = [i for i, role in enumerate(roles) if role == "unknown"]
    if unknown:
        problems.append(f"units with connections of no device: {unknown} "
                        f"({', '.join(f'gate {geo.units[i].gate} S/D {list(geo.units[i].terminals)}' for i in unknown[:3])})")
    grid = kit.rules.grid / 10    # the GDS holds 0.001 um: equal means within a database unit
    unit = p.unit
    for i, u in enumerate(geo.units):
        drawn = f"unit {i} ({roles[i]}) is drawn"
        if u.fingers != unit.nf:
            problems.append(f"{drawn} with {u.fingers} fingers, asked {unit.nf}")
        bad_w = sorted({w for w in u.finger_widths if abs(w - unit.w) > grid})
        if bad_w:
            problems.append(f"{drawn} with fingers {', '.join(f'{w:g}' for w in bad_w)} um wide, asked {unit.w:g} um")
        bad_l = sorted({x for x in u.finger_lengths if abs(x - unit.l) > grid})
        if bad_l:
            problems.append(f"{drawn} {', '.join(f'{x:g}' for x in bad_l)} um long, asked {unit.l:g} um")
    return QuadGeometry(p.name, geo, rows, roles, problems)


# --- the quad as the flow sees it -----------------------------------------------------------

def _code(v: float) -> str:
    return f"{v:g}".replace(".", "p")


def pelgrom_sigma_mv(kit: Kit, p: QuadParams) -> float:
    """Offset sigma of one pair (mV): A_VT / sqrt(units W L) per device, sqrt(2) for two."""
    u = p.unit
    return kit.device(p.kind).a_vt / math.sqrt(p.units * u.w * u.nf * u.l) * math.sqrt(2)


class Quad(Cell):
    name = "quad"
    params = (
        Param("kind", str, "device type", choices=tuple(RAIL)),
        Param("w", float, "width of one finger of the unit device (um)"),
        Param("l", float, "channel length (um)"),
        Param("nf", int, "fingers per unit device", default=1),
        Param("units", int, f"unit devices per device, even (2..{MAX_UNITS})", default=2),
        Param("arrangement", str, "cc: two cross-coupled rows (common centroid); row: one interdigitated row",
              default="cc", choices=ARRANGEMENTS),
        Param("ga", str, "net of device A's gate", default="GA"),
        Param("gb", str, "net of device B's gate", default="GB"),
        Param("gc", str, "net of device C's gate", default="GC"),
        Param("gd", str, "net of device D's gate", default="GD"),
        Param("da", str, "net of device A's drain", default="DA"),
        Param("db", str, "net of device B's drain", default="DB"),
        Param("dc", str, "net of device C's drain", default="DC"),
        Param("dd", str, "net of device D's drain", default="DD"),
        Param("sab", str, "net of the sources of A and B", default="S"),
        Param("scd", str, "net of the sources of C and D (equal to sab: one source net)", default="S"),
    )
    conditions = (
        Param("supply", float, "supply voltage", positive=True, unit="V"),
        Param("id", float, "drain current per device", positive=True, unit="A"),
    )

    def check(self, kit: Kit, name: str, values: dict) -> QuadParams:
        nets = {k: values[k] for k in NET_PARAMS if k in values}
        return quad_params(kit, name, values["kind"], values["w"], values["l"], nf=values["nf"],
                           units=values["units"], arrangement=values["arrangement"], **nets)

    def check_conditions(self, kit: Kit, conditions: dict) -> dict[str, str]:
        # sim/quad.py's run_quad_benches: the supply within the devices' rating; id is
        # positive already (its Param), and no other limit holds there.
        supply = conditions["supply"]
        if supply > kit.supply_max:
            return {"supply": outside("supply", supply, "V", f"0 < supply <= {kit.supply_max:g} V",
                                      f"the {kit.name} devices' maximum")}
        return {}

    def default_name(self, values: dict) -> str:
        base = (f"quad_{values['arrangement']}_{values['kind'][0]}_w{_code(values['w'])}_l{_code(values['l'])}"
                f"_nf{values['nf']}_u{values['units']}")
        nets = {k: values.get(k, NET_DEFAULTS[k]) for k in NET_PARAMS}
        if nets == NET_DEFAULTS:
            return base
        if {k: v for k, v in nets.items() if k != "scd"} == {k: v for k, v in NET_DEFAULTS.items() if k != "scd"}:
            return base + "_splitsrc"
        # other net names: a short digest keeps two such variants apart
        digest = hashlib.sha256(" ".join(nets[k] for k in NET_PARAMS).encode()).hexdigest()[:6]
        return f"{base}_nets{digest}"

    def title(self, p: QuadParams) -> str:
        u = p.unit
        how = "two cross-coupled rows" if p.arrangement == "cc" else "one interdigitated row"
        return (f"{p.name}: four matched {p.kind} A B C D in {how}, {p.units} units each of W {u.w * u.nf:g} um "
                f"(nf {u.nf}) L {u.l:g} um")

    def devices(self, p: QuadParams) -> list[Mos]:
        return [p.unit]

    def layout(self, kit: Kit, p: QuadParams, device_gds: dict[Mos, Path]) -> kdb.Layout:
        return draw_quad(kit, p, device_gds)

    def schematic(self, p: QuadParams) -> str:
        return quad_schematic(p)

    def symbol(self, p: QuadParams) -> str:
        return quad_symbol(p)

    def rails(self, p: QuadParams) -> tuple[str, ...]:
        return (p.rail,)

    def matched_groups(self, p: QuadParams) -> list[dict]:
        return [{"name": "quad",
                 "devices": {d: dict(zip(("gate", "drain", "source"), p.terminals(d))) for d in DEVICES},
                 "pairs": list(PAIRS), "centroid": "common"}]

    def geometry(self, kit: Kit, gds: Path, p: QuadParams) -> Check:
        rep = check_quad_geometry(kit, gds, p)
        # Marks from the layout read, so the picture shows what was drawn, not what was meant.
        marks = tuple(Mark(u.center[0], u.center[1], role) for u, role in zip(rep.units, rep.roles))
        reach = rep.layout.latchup_reach
        return Check(rep.passed, rep.summary(), tuple(rep.problems),
                     {"rows": rep.row_text(),
                      "units": [{"w": list(u.finger_widths), "l": u.length, "nf": u.fingers} for u in rep.units],
                      "latchup_reach_um": None if reach is None else round(reach, 3)}, marks)

    def notes(self, kit: Kit, p: QuadParams, conditions: dict) -> list[str]:
        a_vt = kit.device(p.kind).a_vt
        return [f"Hand analysis (Pelgrom, A_VT {a_vt:g} mV um, tt 27 C): offset sigma of each pair (A-B, C-D) "
                f"{pelgrom_sigma_mv(kit, p):.2f} mV = sqrt(2) A_VT / sqrt(units W L) with {p.units} units of "
                f"W {p.unit.w * p.unit.nf:g} um, L {p.unit.l:g} um per device."]

    def simulate(self, kit: Kit, p: QuadParams, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        try:
            from ..sim.quad import run_quad_benches
        except ModuleNotFoundError as e:
            if e.name != f"{__package__.rsplit('.', 1)[0]}.sim.quad":
                raise
            raise ToolError("quad: its benches (avidcells/sim/quad.py) are not written yet") from None
        # mc_runs > 0: the Monte Carlo alone at `corner` and each of `temps` (the rows are
        # offset sigmas over every corner and temperature: the spec's Monte Carlo set is
        # all of them, the same seeds at each); else the nominal run at `temps`
        return run_quad_benches(kit, dut, p.name, p, conditions, view, corner, temps, rc, workdir, mc_runs,
                                nominal=not mc_runs)

    def sweep_space(self, kit: Kit) -> SweepSpace:
        """Both kinds and arrangements, nf 1..4, 2, 4 or 6 units per device, one source net
        or two, W and L anywhere between the kit's limits (draws favour the 1-10 um designs
        use); the edges hold the kit's smallest device, the models' longest, and the
        tallest fingers the check accepts in short and long arrays."""
        devs = [kit.device(k) for k in RAIL]
        step = 2 * kit.rules.grid   # the generator centres each device: even grid steps only
        w = Grid(max(d.wmin for d in devs), min(d.wmax for d in devs), step, usual=(1.0, 10.0))
        l = Grid(max(d.lmin for d in devs), min(d.lmax for d in devs), step, usual=(1.0, 10.0))
        nmos, pmos = kit.device("nfet"), kit.device("pfet")
        return SweepSpace(
            axes={"kind": Choices(tuple(RAIL)), "arrangement": Choices(ARRANGEMENTS), "w": w, "l": l,
                  "nf": Choices((1, 2, 3, 4)), "units": Choices((2, 4, 6)), "scd": Choices(("S", "SCD"))},
            edges=(
                Edge("kit minimum W and L", dict(kind="nfet", arrangement="cc", w=nmos.wmin, l=nmos.lmin, nf=1,
                                                 units=2)),
                Edge("kit minimum W and L, one row, split sources",
                     dict(kind="pfet", arrangement="row", w=pmos.wmin, l=pmos.lmin, nf=1, units=2, scd="SCD")),
                Edge("models' maximum L, most fingers and units, two rows",
                     dict(kind="pfet", arrangement="cc", w=pmos.wmin, l=pmos.lmax, nf=4, units=6)),
                Edge("models' maximum L, one row", dict(kind="nfet", arrangement="row", w=2.0, l=nmos.lmax, nf=1,
                                                        units=2)),
                Edge("widest finger the check accepts, one short row",
                     dict(kind="nfet", arrangement="row", w=MOST, l=nmos.lmin, nf=1, units=2)),
                Edge("widest finger the check accepts, two rows",
                     dict(kind="pfet", arrangement="cc", w=MOST, l=pmos.lmin, nf=1, units=2)),
                Edge("widest finger the check accepts in the longest two rows",
                     dict(kind="pfet", arrangement="cc", w=MOST, l=4.0, nf=4, units=6, scd="SCD")),
            ))


CELL = Quad()
