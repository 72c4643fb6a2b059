"""Primitive `guard_ring`: a closed tap ring, contacted to metal 1 all round.

A p-tap ring ties the substrate around NMOS devices; an n-tap ring sits in one n-well
that also holds the PMOS devices inside it.  For the 5 V devices the whole ring and
what it encloses are covered by hvi, as the kit's own generator does.

`guard_ring(c, kind, inner, hv)` draws a ring into a cell being built (the mirror and
the quad call it); `CELL` is the ring alone as the flow sees it (cells/base.py):
parameters kind, width and height of the opening; a pin on its rail; no device, so no
bench and no spec rows.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import schematic
from ..devices import Mos
from ..errors import ParameterError
from ..kit import Kit
from ..layout import Canvas
from ..signoff.geometry import read_geometry
from ..spec import Figure
from ..sweep import MOST, Choices, Edge, Grid, SweepSpace
from .base import Cell, Check, Mark, Param, Problems

RING_KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class RingEdges:
    """Where a drawn ring lies."""

    kind: str
    inner: kdb.DBox          # inner edge of the tap
    outer: kdb.DBox          # outer edge of the tap (the metal-1 ring has the same edges)
    well: kdb.DBox | None    # n-well of an n-tap ring
    extent: kdb.DBox         # everything the ring draws, markers included

    def side(self, which: str) -> kdb.DBox:
        """The metal-1 strip of one side: 'bottom', 'top', 'left' or 'right'."""
        i, o = self.inner, self.outer
        return {
            "bottom": kdb.DBox(o.left, o.bottom, o.right, i.bottom),
            "top": kdb.DBox(o.left, i.top, o.right, o.top),
            "left": kdb.DBox(o.left, o.bottom, i.left, o.top),
            "right": kdb.DBox(i.right, o.bottom, o.right, o.top),
        }[which]


def min_opening(kit: Kit) -> float:
    """The smallest inner side the ring draws: room for one licon a spacing in from
    each inner corner (the mcon row, at its wider pitch, then also holds one)."""
    r = kit.rules
    return round(2 * (r.licon + r.licon_space), 6)


def _ring(c: Canvas, layer: str, inner: kdb.DBox, outer: kdb.DBox) -> None:
    c.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    c.box(layer, outer.left, inner.top, outer.right, outer.top)
    c.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    c.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def guard_ring(c: Canvas, kind: str, inner: kdb.DBox, hv: bool = True) -> RingEdges:
    """Draw a ring whose tap's inner edge is `inner`; return its edges.

    `hv` covers the ring (and, for an n-tap, its well) with hvi for 5 V devices.
    """
    if kind not in RING_KINDS:
        raise ParameterError(f"guard ring kind must be one of {RING_KINDS}, got {kind!r}")
    r = c.kit.rules
    min_side = min_opening(c.kit)
    if inner.width() < min_side or inner.height() < min_side:
        raise ParameterError(f"guard ring interior {inner} is smaller than {min_side} um")
    tw = r.tap_width
    outer = inner.enlarged(tw, tw)
    implant = "psdm" if kind == "ptap" else "nsdm"

    _ring(c, "tap", inner, outer)
    e = r.tap_implant_enclosure
    _ring(c, implant, inner.enlarged(-e, -e), outer.enlarged(e, e))
    # li1 and metal 1 follow the tap; contacts stop short of the corners, where the
    # rows of two sides would otherwise come closer than their spacing.
    li_in = (tw - r.li_width) / 2
    _ring(c, "li1", inner.enlarged(li_in, li_in), outer.enlarged(-li_in, -li_in))
    _ring(c, "met1", inner, outer)
    for cut, size, space in (("licon", r.licon, r.licon_space), ("mcon", r.mcon, r.mcon_space)):
        x1, x2 = inner.left + space, inner.right - space
        y1, y2 = inner.bottom + space, inner.top - space
        c.contact_row(cut, size, space, x1, x2, outer.bottom, inner.bottom)
        c.contact_row(cut, size, space, x1, x2, inner.top, outer.top)
        c.contact_row(cut, size, space, outer.left, inner.left, y1, y2)
        c.contact_row(cut, size, space, inner.right, outer.right, y1, y2)

    well = None
    extent = outer.enlarged(e, e)
    if kind == "ntap":
        n = r.nwell_enclosure_mv
        well = c.dbox("nwell", outer.enlarged(n, n))
        extent = well
    if hv:
        hvi = well if well is not None else outer.enlarged(r.hvi_over_tap, r.hvi_over_tap)
        c.dbox("hvi", hvi)
        extent = extent + hvi
    return RingEdges(kind, inner, outer, well, extent)


# --- the ring alone, as the flow sees it ----------------------------------------------

RAIL = {"ptap": "VSS", "ntap": "VDD"}
# The ring's tap type is the one the devices inside it need: the geometry reader is
# told the device kind whose tap and well it checks.
DEVICE_INSIDE = {"ptap": "nfet", "ntap": "pfet"}
# Each side at most the kit's widest device (wmax, 100 um): the ring alone stands for
# the rings around the primitives' device blocks (the OTA-sized quad needs 20 x 12 um),
# which this covers several times over; the mirror's longer rows are drawn by the mirror
# with guard_ring(), which sets no upper bound.  The shorter side is bounded by latch-up
# (see max_short_side).
MAX_SIDE = 100.0
# The rail pin on the middle of the ring's bottom side (um): long enough to read.
_PIN_LENGTH = 1.0


@dataclass(frozen=True)
class RingParams:
    """A checked ring: build one with `ring_params`."""

    name: str
    kind: str
    width: float
    height: float

    @property
    def rail(self) -> str:
        return RAIL[self.kind]

    @property
    def inner(self) -> kdb.DBox:
        return kdb.DBox(0, 0, self.width, self.height)


def max_short_side(kit: Kit) -> float:
    """The largest shorter side of the opening whose middle lies within the kit's
    latch-up distance of the ring's contacts (LU.2/LU.3 count from a contact's
    centre, the reach from its edge; one grid step of margin, as the mirror's check).

    A ring is meant to be the only tap of what it holds (the mirror, the quad): a wider
    opening would leave the middle of its content unguarded, so it is refused rather
    than drawn as a ring that cannot do its job."""
    r = kit.rules
    reach = r.latchup_tap_distance - r.licon / 2 - r.grid
    # the contacts sit on the ring's centre line: (tap - licon) / 2 outside the opening
    side = 2 * (reach - (r.tap_width - r.licon) / 2)
    return math.floor(side / (2 * r.grid) + 1e-9) * 2 * r.grid


def _on_grid(v: float, step: float) -> bool:
    return abs(v / step - round(v / step)) < 1e-6


def ring_params(kit: Kit, name: str, kind: str, width, height) -> RingParams:
    """Check every parameter at the edge: raises ParameterError naming it, one line per
    wrong parameter."""
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"guard ring name must be an identifier, got {name!r}")
    problems = Problems()
    if kind not in RAIL:
        problems.add(f"guard ring {name}: kind must be one of {', '.join(RAIL)}, got {kind!r}")
    # twice the grid: a user that centres the opening keeps its edges on the grid
    step = 2 * kit.rules.grid
    lo, hi = min_opening(kit), MAX_SIDE
    for what, v in (("width", width), ("height", height)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            problems.add(f"guard ring {name}: {what} must be a number of um, got {v!r}")
        elif not _on_grid(v, step):
            problems.add(f"guard ring {name}: {what} {v:g} um is off the {step:g} um grid")
        elif not lo - 1e-9 <= v <= hi + 1e-9:
            problems.add(f"guard ring {name}: {what} {v:g} um is outside {lo:g} .. {hi:g} um "
                         f"(the smallest opening that holds a contact per side, and the kit's "
                         f"widest device)")
    problems.raise_all()
    short = max_short_side(kit)
    if min(width, height) > short + 1e-9:
        raise ParameterError(
            f"guard ring {name}: opening {width:g} x {height:g} um puts its middle more than the kit's "
            f"{kit.rules.latchup_tap_distance:g} um latch-up distance (LU.2/LU.3) from the ring's contacts: "
            f"keep the shorter side at most {short:g} um")
    return RingParams(name, kind, round(float(width), 6), round(float(height), 6))


def draw_ring(kit: Kit, p: RingParams) -> kdb.Layout:
    """The ring alone, its opening's lower left corner at the origin, a pin on its rail
    in the middle of its bottom side."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(p.name)
    c = Canvas(kit, ly, top)
    ring = guard_ring(c, p.kind, p.inner)
    bottom = ring.side("bottom")
    half = min(_PIN_LENGTH, bottom.width()) / 2
    c.pin("met1", p.rail, kdb.DBox(bottom.center().x - half, bottom.bottom, bottom.center().x + half, bottom.top))
    c.dbox("boundary", ring.extent)
    return ly




def ring_schematic(p: RingParams) -> str:
    """One pin, the rail, and no device: what the layout holds once extracted."""
    return schematic.HEADER + f"C {{iopin.sym}} -200 -60 0 0 {{name=p1 lab={p.rail}}}\n"


def ring_symbol(p: RingParams) -> str:
    """A square ring with its rail pin at the bottom (p-tap) or top (n-tap)."""
    rail_y = 60 if p.kind == "ptap" else -60
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        "B 4 -40 -40 40 40 {}", "B 4 -30 -30 30 30 {}",
        f"L 4 0 {rail_y * 2 // 3} 0 {rail_y} {{}}",
        f"B 5 -2.5 {rail_y - 2.5} 2.5 {rail_y + 2.5} {{name={p.rail} dir=inout}}",
        "T {@symname} -35 -55 0 0 0.25 0.25 {}",
        "T {@name} -35 45 0 0 0.25 0.25 {}",
        f"T {{{p.kind} ring {p.width:g} x {p.height:g}}} -28 -8 0 0 0.12 0.12 {{}}",
    ]
    return "\n".join(lines) + "\n"


def check_ring_geometry(kit: Kit, gds: Path, p: RingParams) -> Check:
    """The ring read from the layout alone: one closed tap ring of the right type,
    contacted on every side at the pitch (ring_side_problems), on its rail's pin, under
    hvi (and for an n-tap inside one n-well), around an opening of the asked size."""
    geo = read_geometry(kit, gds, p.name, DEVICE_INSIDE[p.kind], p.rail)
    problems = list(geo.problems)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(p.name)
    tap = kdb.Region(top.begin_shapes_rec(ly.layer(*kit.layer("tap").drawing))).merged()
    rings = [t for t in tap.each() if t.holes()]
    opening = None
    if rings:
        hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
        opening = (round(hole.width() * ly.dbu, 4), round(hole.height() * ly.dbu, 4))
        if abs(opening[0] - p.width) > ly.dbu / 2 or abs(opening[1] - p.height) > ly.dbu / 2:
            problems.append(f"opening is {opening[0]:g} x {opening[1]:g} um, asked {p.width:g} x {p.height:g} um")
    if tap.count() != 1:
        problems.append(f"tap is {tap.count()} pieces, expected one ring")
    verdict = "PASS" if not problems else "FAIL: " + "; ".join(problems)
    size = f"{opening[0]:g} x {opening[1]:g} um" if opening else "none"
    summary = (f"geometry {p.name}: {p.kind} ring {'closed' if geo.ring_closed else 'OPEN'}, opening {size}, "
               f"on {p.rail} -- {verdict}")
    marks = ()
    if rings:
        # on the middle of the ring's top side: the opening is empty
        b = kdb.DBox(rings[0].bbox()) * ly.dbu
        marks = (Mark(b.center().x, b.top - kit.rules.tap_width / 2, f"{p.kind} ring on {p.rail}"),)
    return Check(not problems, summary, tuple(problems),
                 {"ring_closed": geo.ring_closed, "opening_um": list(opening) if opening else None}, marks)


def _code(v: float) -> str:
    return f"{v:g}".replace(".", "p")


class GuardRing(Cell):
    name = "guard_ring"
    params = (
        Param("kind", str, "tap type: ptap (substrate, rail VSS) or ntap (in an n-well, rail VDD)",
              choices=tuple(RAIL)),
        Param("width", float, "width of the ring's inner opening (um, on the 0.01 um grid)"),
        Param("height", float, "height of the ring's inner opening (um, on the 0.01 um grid)"),
    )
    conditions = ()
    views = ()           # no device, so no bench: the ring is judged by its sign-off alone

    def check(self, kit: Kit, name: str, values: dict) -> RingParams:
        return ring_params(kit, name, values["kind"], values["width"], values["height"])

    def default_name(self, values: dict) -> str:
        return f"guard_ring_{values['kind'][0]}_{_code(values['width'])}x{_code(values['height'])}"

    def title(self, p: RingParams) -> str:
        return f"{p.name}: {p.kind} guard ring around a {p.width:g} x {p.height:g} um opening, rail {p.rail}"

    def devices(self, p: RingParams) -> list[Mos]:
        return []

    def layout(self, kit: Kit, p: RingParams, device_gds: dict[Mos, Path]) -> kdb.Layout:
        return draw_ring(kit, p)

    def schematic(self, p: RingParams) -> str:
        return ring_schematic(p)

    def symbol(self, p: RingParams) -> str:
        return ring_symbol(p)

    def rails(self, p: RingParams) -> tuple[str, ...]:
        return (p.rail,)

    def geometry(self, kit: Kit, gds: Path, p: RingParams) -> Check:
        return check_ring_geometry(kit, gds, p)

    def notes(self, kit: Kit, p: RingParams, conditions: dict) -> list[str]:
        return ["No device and no bench: the ring is judged by DRC (both decks), LVS (one pin, one net, "
                "no device) and its geometry (closed, contacted on every side at the pitch)."]

    def simulate(self, kit: Kit, p: RingParams, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        return []

    def sweep_space(self, kit: Kit) -> SweepSpace:
        """Both kinds, each side on the 0.01 um grid from the smallest opening to the
        kit's widest device (the shorter side within latch-up reach); draws favour the
        2-30 um rings the primitives use; edges at the smallest ring and the largest."""
        step = 2 * kit.rules.grid
        lo = min_opening(kit)
        side = Grid(lo, MAX_SIDE, step, usual=(2.0, 30.0))
        return SweepSpace(
            axes={"kind": Choices(tuple(RAIL)), "width": side, "height": side},
            edges=(
                Edge("smallest opening, p-tap", dict(kind="ptap", width=lo, height=lo)),
                Edge("smallest opening, n-tap", dict(kind="ntap", width=lo, height=lo)),
                Edge("widest opening, tallest the check accepts, p-tap",
                     dict(kind="ptap", width=MAX_SIDE, height=MOST)),
                Edge("tallest opening, widest the check accepts, n-tap",
                     dict(kind="ntap", width=MOST, height=MAX_SIDE)),
                Edge("around the OTA-sized quad, n-tap", dict(kind="ntap", width=20.0, height=12.0)),
            ))


CELL = GuardRing()
