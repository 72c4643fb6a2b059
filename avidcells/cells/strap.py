"""Primitive `strap`: a wire on li1, metal 1 or metal 2 sized for the current it carries.

`strap(c, layer, p1, p2, current, ends)` draws a straight (or L-shaped) strap whose
width is the larger of the layer's minimum width and the current divided by the
layer's DC electromigration limit (kit.py), with an array of cuts at each end that
changes layer, as many as the current needs by the cuts' own limit and never fewer
than fill the strap's width.  Cells draw their buses with it.

`CELL` is the strap alone as the flow sees it (cells/base.py): parameters layer,
length, current and the layer its ends change to; a pin of its one net at each end;
no device, so no bench and no spec rows.

The mirror keeps its own buses: they are sized by the via that lands on them (0.32 um
of metal 2, for 250 nA) rather than by a current, so strap() would not draw its shapes.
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
from ..spec import Figure
from ..sweep import MOST, Choices, Edge, Grid, SweepSpace
from .base import Cell, Check, Mark, Param, Problems

# Lowest to highest; a cut joins two neighbours.
STRAP_LAYERS = ("li1", "met1", "met2")
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via"}


@dataclass(frozen=True)
class Cut:
    """A cut layer as the strap draws it: size, spacing, the enclosure every metal
    around it keeps on all four sides (the rules' larger, end-of-line value, so an
    array needs no orientation), and its DC current limit."""

    layer: str
    size: float
    space: float
    enclosure: float
    limit: float


def min_width(kit: Kit, layer: str) -> float:
    r = kit.rules
    return {"li1": r.li_width, "met1": r.met1_width, "met2": r.met2_width}[_layer(layer)]


def current_density(kit: Kit, layer: str) -> float:
    """The layer's DC electromigration limit, A per um of width."""
    r = kit.rules
    return {"li1": r.em_dc_li1, "met1": r.em_dc_met1, "met2": r.em_dc_met2}[_layer(layer)]


def cut_of(kit: Kit, lower: str, upper: str) -> Cut:
    r = kit.rules
    name = CUT_BETWEEN[(lower, upper)]
    if name == "mcon":
        return Cut("mcon", r.mcon, r.mcon_space, r.met1_mcon_enclosure_end, r.em_dc_mcon)
    return Cut("via", r.via, r.via_space, r.via_enclosure_end, r.em_dc_via)


def _layer(layer: str) -> str:
    if layer not in STRAP_LAYERS:
        raise ParameterError(f"strap layer must be one of {', '.join(STRAP_LAYERS)}, got {layer!r}")
    return layer


def strap_width(kit: Kit, layer: str, current: float) -> float:
    """max(the layer's minimum width, current / its DC limit), rounded up to twice the
    grid so a strap centred on a grid line has its edges on the grid."""
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise ParameterError(f"strap current must be a positive number of A, got {current!r}")
    step = 2 * kit.rules.grid
    need = max(min_width(kit, layer), current / current_density(kit, layer))
    return round(math.ceil(need / step - 1e-9) * step, 6)


def cuts_needed(kit: Kit, cut: Cut, current: float) -> int:
    return max(1, math.ceil(current / cut.limit - 1e-9))


def steps_between(a: str, b: str) -> list[tuple[str, str]]:
    """The neighbouring layer pairs from a to b, lower first: li1 -> met2 is two steps."""
    i, j = sorted((STRAP_LAYERS.index(_layer(a)), STRAP_LAYERS.index(_layer(b))))
    return [(STRAP_LAYERS[k], STRAP_LAYERS[k + 1]) for k in range(i, j)]


@dataclass(frozen=True)
class CutArray:
    cut: Cut
    across: int
    along: int

    @property
    def count(self) -> int:
        return self.across * self.along

    def span(self, n: int) -> float:
        return round(n * self.cut.size + (n - 1) * self.cut.space, 6)


def cut_array(kit: Kit, cut: Cut, width: float, current: float) -> CutArray:
    """As many cuts across as the strap's width holds inside its enclosure (at least
    one), and as many rows along it as the current then needs."""
    across = max(1, math.floor((width - 2 * cut.enclosure + cut.space) / (cut.size + cut.space) + 1e-9))
    along = max(1, math.ceil(cuts_needed(kit, cut, current) / across - 1e-9))
    return CutArray(cut, across, along)


def end_pad(kit: Kit, layer: str, end_layer: str, width: float, current: float) -> tuple[float, float, list[CutArray]]:
    """The pad at an end that changes layer: its size across and along the strap and
    the cut arrays of each step (stacked in one pad when it changes by two layers)."""
    arrays = [cut_array(kit, cut_of(kit, lo, hi), width, current) for lo, hi in steps_between(layer, end_layer)]
    across = max([width] + [a.span(a.across) + 2 * a.cut.enclosure for a in arrays])
    along = max([width] + [a.span(a.along) + 2 * a.cut.enclosure for a in arrays])
    return round(across, 6), round(along, 6), arrays


@dataclass(frozen=True)
class StrapShapes:
    """What strap() drew: its layer and width, its centre line, and each end's pad
    (None where the end stays on the strap's layer) with the cuts it holds."""

    layer: str
    width: float
    points: tuple[kdb.DPoint, ...]
    pads: tuple[kdb.DBox | None, kdb.DBox | None]
    cuts: tuple[dict[str, int], dict[str, int]]


def strap(c: Canvas, layer: str, p1: kdb.DPoint, p2: kdb.DPoint, current: float,
          ends: tuple[str | None, str | None] = (None, None), bend: str = "xy") -> StrapShapes:
    """Draw a strap on `layer` from p1 to p2 (its centre line, on the grid) carrying
    `current` (A); straight when p1 and p2 share x or y, else L-shaped, turning at
    (p2.x, p1.y) for bend "xy" or (p1.x, p2.y) for "yx".  Each end whose `ends` entry
    names another layer gets a pad on every layer between, with cut arrays sized for
    the current.  The strap runs w/2 past each end point, so its ends are square.
    """
    kit = c.kit
    _layer(layer)
    g = kit.rules.grid
    for what, pt in (("p1", p1), ("p2", p2)):
        if abs(pt.x / g - round(pt.x / g)) > 1e-6 or abs(pt.y / g - round(pt.y / g)) > 1e-6:
            raise ParameterError(f"strap {what} ({pt.x:g}, {pt.y:g}) is off the {g:g} um grid")
    if p1 == p2:
        raise ParameterError(f"strap from ({p1.x:g}, {p1.y:g}) to itself has no length")
    if bend not in ("xy", "yx"):
        raise ParameterError(f"strap bend must be xy or yx, got {bend!r}")
    w = strap_width(kit, layer, current)
    h = w / 2
    if p1.x == p2.x or p1.y == p2.y:
        points = (p1, p2)
    else:
        corner = kdb.DPoint(p2.x, p1.y) if bend == "xy" else kdb.DPoint(p1.x, p2.y)
        points = (p1, corner, p2)
    for a, b in zip(points, points[1:]):
        c.box(layer, min(a.x, b.x) - h, min(a.y, b.y) - h, max(a.x, b.x) + h, max(a.y, b.y) + h)

    pads: list[kdb.DBox | None] = []
    cuts: list[dict[str, int]] = []
    for end, (pt, nxt) in zip(ends, ((points[0], points[1]), (points[-1], points[-2]))):
        if end is None or end == layer:
            pads.append(None)
            cuts.append({})
            continue
        across, along, arrays = end_pad(kit, layer, end, w, current)
        horizontal = pt.y == nxt.y
        dx, dy = (along, across) if horizontal else (across, along)
        pad = kdb.DBox(pt.x - dx / 2, pt.y - dy / 2, pt.x + dx / 2, pt.y + dy / 2)
        lo, hi = sorted((STRAP_LAYERS.index(layer), STRAP_LAYERS.index(end)))
        for metal in STRAP_LAYERS[lo:hi + 1]:
            c.dbox(metal, pad)
        counts = {}
        for arr in arrays:
            nx, ny = (arr.along, arr.across) if horizontal else (arr.across, arr.along)
            x0 = pt.x - arr.span(nx) / 2
            y0 = pt.y - arr.span(ny) / 2
            pitch = arr.cut.size + arr.cut.space
            for i in range(nx):
                for j in range(ny):
                    x, y = x0 + i * pitch, y0 + j * pitch
                    c.box(arr.cut.layer, x, y, x + arr.cut.size, y + arr.cut.size)
            counts[arr.cut.layer] = arr.count
        pads.append(pad)
        cuts.append(counts)
    return StrapShapes(layer, w, points, (pads[0], pads[1]), (cuts[0], cuts[1]))


# --- the strap alone, as the flow sees it ---------------------------------------------

NET = "A"
SAME = "same"
# Wider than this, a bus is better drawn as several straps side by side (the kit's
# wide-metal spacing rules then apply to each alone); at 20 um, li1 carries 16 mA and
# metal 1 and 2 56 mA, far above what the library's analog cells draw.
MAX_WIDTH = 20.0
MAX_LENGTH = 200.0      # a strap spans a cell, never a die
MIN_LENGTH = 1.0


@dataclass(frozen=True)
class StrapParams:
    name: str
    layer: str
    length: float
    current: float
    end_layer: str         # the layer both ends change to (the strap's own: no change)

    @property
    def changes_layer(self) -> bool:
        return self.end_layer != self.layer


def strap_params(kit: Kit, name: str, layer: str, length, current, end_layer: str = SAME) -> StrapParams:
    """Check every parameter at the edge: raises ParameterError naming it, one line per
    wrong parameter."""
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"strap name must be an identifier, got {name!r}")
    problems = Problems()
    if layer not in STRAP_LAYERS:
        problems.add(f"strap {name}: layer must be one of {', '.join(STRAP_LAYERS)}, got {layer!r}")
    end = layer if end_layer == SAME else end_layer
    if end_layer != SAME and end_layer not in STRAP_LAYERS:
        problems.add(f"strap {name}: end_layer must be {SAME} or one of {', '.join(STRAP_LAYERS)}, "
                     f"got {end_layer!r}")
    elif end_layer == layer:
        # one spelling per strap, so one variant name per layout
        problems.add(f"strap {name}: end_layer {end_layer} is the strap's own layer: say {SAME}")
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) \
            or current <= 0:
        problems.add(f"strap {name}: current must be a positive number of A, got {current!r}")
    elif layer in STRAP_LAYERS:
        w = strap_width(kit, layer, current)
        if w > MAX_WIDTH + 1e-9:
            most = MAX_WIDTH * current_density(kit, layer)
            problems.add(f"strap {name}: {current:g} A needs {layer} {w:g} um wide, over the {MAX_WIDTH:g} um "
                         f"a strap may be: at most {most:g} A on {layer}, or run several straps")
    step = 2 * kit.rules.grid
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        problems.add(f"strap {name}: length must be a number of um, got {length!r}")
    elif abs(length / step - round(length / step)) > 1e-6:
        problems.add(f"strap {name}: length {length:g} um is off the {step:g} um grid")
    # the shortest strap follows from its layers and its width (its current): judged once those hold
    problems.raise_all()
    shortest = min_length(kit, layer, end, current)
    if not shortest - 1e-9 <= length <= MAX_LENGTH + 1e-9:
        raise ParameterError(f"strap {name}: length {length:g} um is outside {shortest:g} .. {MAX_LENGTH:g} um "
                             f"(its end pads and one width between them; a strap spans a cell)")
    return StrapParams(name, layer, round(float(length), 6), float(current), end)


def min_length(kit: Kit, layer: str, end_layer: str, current: float) -> float:
    """The shortest strap whose two end pads keep one strap width between them."""
    w = strap_width(kit, layer, current)
    along = end_pad(kit, layer, end_layer, w, current)[1] if end_layer != layer else 0.0
    step = 2 * kit.rules.grid
    return max(MIN_LENGTH, round(math.ceil((along + w) / step - 1e-9) * step, 6))


def draw_strap(kit: Kit, p: StrapParams) -> kdb.Layout:
    """The strap alone, along x from the origin; a pin of its net on each end's top layer."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(p.name)
    c = Canvas(kit, ly, top)
    end = p.end_layer if p.changes_layer else None
    s = strap(c, p.layer, kdb.DPoint(0, 0), kdb.DPoint(p.length, 0), p.current, ends=(end, end))
    h = s.width / 2
    for pt, pad in zip((s.points[0], s.points[-1]), s.pads):
        box = pad if pad is not None else kdb.DBox(pt.x - h, pt.y - h, pt.x + h, pt.y + h)
        c.pin(p.end_layer, NET, box)
    c.dbox("boundary", top.dbbox())
    return ly




def strap_schematic(p: StrapParams) -> str:
    """One pin, the strap's net, and no device: both ends are that one net."""
    return schematic.HEADER + f"C {{iopin.sym}} -200 -60 0 0 {{name=p1 lab={NET}}}\n"


def strap_symbol(p: StrapParams) -> str:
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        "B 4 -40 -5 40 5 {}", "L 4 -60 0 -40 0 {}",
        f"B 5 -62.5 -2.5 -57.5 2.5 {{name={NET} dir=inout}}",
        "T {@symname} -35 -25 0 0 0.25 0.25 {}",
        "T {@name} -35 10 0 0 0.25 0.25 {}",
    ]
    return "\n".join(lines) + "\n"


def check_strap_geometry(kit: Kit, gds: Path, p: StrapParams) -> Check:
    """The strap read from the layout alone: one piece on its layer, nowhere narrower
    than its current needs, and at each end that changes layer every step's cuts, as
    many as the current needs, each inside the metals on both sides of it."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(p.name)
    dbu = ly.dbu

    def region(name: str) -> kdb.Region:
        idx = ly.find_layer(*kit.layer(name).drawing)
        return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx)).merged()

    problems = []
    wire = region(p.layer)
    need_w = strap_width(kit, p.layer, p.current)
    if wire.count() != 1:
        problems.append(f"{p.layer} is {wire.count()} pieces, expected one strap")
    narrow = wire.width_check(round(need_w / dbu))
    if not narrow.is_empty():
        e = next(narrow.each())
        problems.append(f"{p.layer} narrower than the {need_w:g} um that {p.current:g} A needs, "
                        f"{e.distance() * dbu:g} um at ({e.first.p1.x * dbu:g}, {e.first.p1.y * dbu:g})")
    counts = []
    if p.changes_layer:
        ends = [kdb.DBox(-p.length / 2, -MAX_WIDTH, p.length / 2, MAX_WIDTH),
                kdb.DBox(p.length / 2, -MAX_WIDTH, 1.5 * p.length, MAX_WIDTH)]
        for side, half in zip(("start", "end"), ends):
            got = {}
            for lo, hi in steps_between(p.layer, p.end_layer):
                cut = cut_of(kit, lo, hi)
                cuts = region(cut.layer) & kdb.Region(half.to_itype(dbu))
                n = cuts.count()
                got[cut.layer] = n
                want = cuts_needed(kit, cut, p.current)
                if n < want:
                    problems.append(f"{side} of the strap: {n} {cut.layer} where {p.current:g} A needs {want}")
                for metal in (lo, hi):
                    if not (cuts - region(metal)).is_empty():
                        problems.append(f"{side} of the strap: a {cut.layer} is not inside {metal}")
            counts.append(got)
    verdict = "PASS" if not problems else "FAIL: " + "; ".join(problems)
    ends_text = f", cuts per end {counts}" if counts else ""
    summary = f"geometry {p.name}: {p.layer} strap, {need_w:g} um needed for {p.current:g} A{ends_text} -- {verdict}"
    marks = (Mark(p.length / 2, 0.0, f"{p.layer} {need_w:g} um"),)
    return Check(not problems, summary, tuple(problems), {"width_needed_um": need_w, "cuts": counts}, marks)


def _code(v: float) -> str:
    return f"{v:g}".replace(".", "p")


class Strap(Cell):
    name = "strap"
    params = (
        Param("layer", str, "the strap's layer", choices=STRAP_LAYERS),
        Param("length", float, f"centre to centre of its ends (um, on the 0.01 um grid, up to {MAX_LENGTH:g})"),
        Param("current", float, "the DC current it carries (A); sets its width and its cuts", positive=True,
              unit="A"),
        Param("end_layer", str, "the layer both ends change to through cut arrays (same: no change)",
              default=SAME, choices=(SAME,) + STRAP_LAYERS),
    )
    conditions = ()
    views = ()           # no device, so no bench: the strap is judged by its sign-off alone

    def check(self, kit: Kit, name: str, values: dict) -> StrapParams:
        return strap_params(kit, name, values["layer"], values["length"], values["current"], values["end_layer"])

    def default_name(self, values: dict) -> str:
        end = "" if values["end_layer"] == SAME else f"_to_{values['end_layer']}"
        return f"strap_{values['layer']}_l{_code(values['length'])}_i{_code(round(values['current'] * 1e6, 3))}u{end}"

    def title(self, p: StrapParams) -> str:
        ends = f", ends on {p.end_layer}" if p.changes_layer else ""
        return f"{p.name}: {p.layer} strap {p.length:g} um long for {p.current * 1e3:g} mA{ends}"

    def devices(self, p: StrapParams) -> list[Mos]:
        return []

    def layout(self, kit: Kit, p: StrapParams, device_gds: dict[Mos, Path]) -> kdb.Layout:
        return draw_strap(kit, p)

    def schematic(self, p: StrapParams) -> str:
        return strap_schematic(p)

    def symbol(self, p: StrapParams) -> str:
        return strap_symbol(p)

    def geometry(self, kit: Kit, gds: Path, p: StrapParams) -> Check:
        return check_strap_geometry(kit, gds, p)

    def notes(self, kit: Kit, p: StrapParams, conditions: dict) -> list[str]:
        return [f"Width {strap_width(kit, p.layer, p.current):g} um: the larger of {p.layer}'s minimum "
                f"{min_width(kit, p.layer):g} um and {p.current * 1e3:g} mA over its DC limit "
                f"{current_density(kit, p.layer) * 1e3:g} mA/um (kit.py, Tj 90 C). Both ends are pins of its "
                f"one net {NET}: LVS checks they are one net."]

    def simulate(self, kit: Kit, p: StrapParams, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        return []

    def sweep_space(self, kit: Kit) -> SweepSpace:
        """Each layer and end layer, lengths from 1 um to the longest, currents from 1 uA
        to the most a 20 um strap carries (draws favour 10 uA .. 5 mA)."""
        step = 2 * kit.rules.grid
        return SweepSpace(
            axes={"layer": Choices(STRAP_LAYERS), "end_layer": Choices((SAME,) + STRAP_LAYERS),
                  "length": Grid(MIN_LENGTH, MAX_LENGTH, step, usual=(2.0, 50.0)),
                  "current": Grid(1e-6, 56e-3, 1e-6, usual=(1e-5, 5e-3))},
            edges=(
                Edge("thinnest li1, shortest", dict(layer="li1", end_layer=SAME, length=MIN_LENGTH, current=1e-6)),
                Edge("most current on li1, up to met2 (stacked cuts)",
                     dict(layer="li1", end_layer="met2", length=60.0, current=MOST)),
                Edge("most current on met1, down to li1", dict(layer="met1", end_layer="li1", length=60.0,
                                                               current=MOST)),
                Edge("most current on met2, down to met1, longest",
                     dict(layer="met2", end_layer="met1", length=MAX_LENGTH, current=MOST)),
            ))


CELL = Strap()
