"""Primitive `mirror`: a ratioed 1:N current mirror of one device type.

Row, left to right: dummy | N//2 outputs | reference | the other outputs | dummy, all
unit devices of one size in one orientation, so every active unit sees the same
neighbours and the reference sits at the centroid of the outputs.  Inside the row
the straps run:

  ring (top side, rail) ........................................
  gate bus (metal 1, on the units' gate pads; dummies strap up to the ring)
  unit row
  IREF bus (metal 2)  <- reference drains; a metal-2 strap takes it up to the gate bus
  OUT bus  (metal 2)  <- output drains
  ring (bottom side, rail) <- sources and dummies, by their own metal-1 columns

An NMOS mirror sits in a p-tap ring (rail VSS, the substrate); a PMOS mirror in an
n-tap ring inside one n-well (rail VDD, the well).  Both are covered by hvi.

The same parameters write the xschem symbol and schematic that LVS compares with, so
layout and schematic cannot drift apart.  `CELL` is the mirror as the flow sees it
(cells/base.py): parameters kind, w, l, nf, n; conditions supply, iref, vout.
"""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import schematic
from ..devices import Mos, mos
from ..errors import ParameterError, ToolError
from ..hand.mirror import predict
from ..kit import Kit
from ..layout import Canvas, import_cell, read_device_geometry, snap, write_gds
from ..magic import generate_devices
from ..signoff.geometry import LayoutGeometry, Unit, read_geometry
from ..sim.mirror import MAX_VSTEP, run_mirror_benches
from ..spec import Figure
from ..sweep import MOST, Choices, Edge, Grid, SweepSpace
from .base import Cell, Check, Mark, Param, Problems, outside, unit_size_problems
from .guard_ring import guard_ring

MAX_RATIO = 16
# Where this cell's ring lies from its row of diffusions: each row end to the side's
# contacts (0.75 um), and the sum of the top and bottom distances (2.60 um: the gate
# bus above; the IREF and OUT buses below).  Read off drawn mirrors of both kinds and
# held against the layout by a test; they set the latch-up reach the check predicts.
RING_CLEARANCE_SIDE = 0.75
RING_CLEARANCE_ENDS = 2.60
RAIL = {"nfet": "VSS", "pfet": "VDD"}
RING = {"nfet": "ptap", "pfet": "ntap"}


@dataclass(frozen=True)
class MirrorParams:
    """A checked mirror: build one with `mirror_params`."""

    name: str
    kind: str
    unit: Mos
    n: int
    unit_pitch: float = 0.0     # um from one unit to the next along the row (row_width's)

    @property
    def rail(self) -> str:
        return RAIL[self.kind]

    @property
    def pins(self) -> tuple[str, str, str]:
        return ("IREF", "OUT", self.rail)

    @property
    def roles(self) -> tuple[str, ...]:
        left = self.n // 2
        return ("dummy",) + ("out",) * left + ("ref",) + ("out",) * (self.n - left) + ("dummy",)


def row_width(kit: Kit, unit: Mos, n: int) -> float:
    """Width of the row of diffusions (two dummies, the reference, n outputs), um."""
    r = kit.rules
    diff = unit.nf * (unit.l + r.sd_strip) + r.sd_strip
    return (n + 3) * (diff + r.diff_row_gap) - r.diff_row_gap


def latchup_reach(kit: Kit, unit: Mos, n: int) -> float:
    """How far the centre of the row lies from the edges of the ring's nearest contacts (um).

    The ring is the cell's only tap, so the point farthest from it is the row's centre:
    the nearer of the row's ends and the ring's top and bottom sides sets its distance."""
    return min(row_width(kit, unit, n) / 2 + RING_CLEARANCE_SIDE, (unit.w + RING_CLEARANCE_ENDS) / 2)


def mirror_params(kit: Kit, name: str, kind: str, w, l, nf=1, n=4) -> MirrorParams:
    """Check every parameter at the edge: raises ParameterError (one line per wrong
    parameter) or KitError naming it."""
    problems = Problems()
    if not isinstance(name, str) or not name.isidentifier():
        problems.add(f"mirror name must be an identifier, got {name!r}")
    if kind not in RAIL:
        problems.add(f"mirror kind must be one of {tuple(RAIL)}, got {kind!r}")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or not 1 <= n <= MAX_RATIO:
        problems.add(f"mirror ratio n must be an integer from 1 to {MAX_RATIO}, got {n!r}")
    if kind in RAIL:
        unit_size_problems(problems, kit, kind, w, l, nf)
    problems.raise_all()
    unit = mos(kit, kind, w, l, nf=nf)
    # Refused rather than drawn with taps inside the row: a tap between units would
    # change the neighbours the units match by, and the same total width always fits
    # as more, shorter fingers.  The rule counts from a contact's centre, the reach
    # from its edge; one grid step of margin under it.
    limit = kit.rules.latchup_tap_distance - kit.rules.licon / 2 - kit.rules.grid
    reach = latchup_reach(kit, unit, int(n))
    if reach > limit + 1e-9:
        w_max = math.floor((2 * limit - RING_CLEARANCE_ENDS) / (2 * kit.rules.grid) + 1e-6) * 2 * kit.rules.grid
        raise ParameterError(
            f"mirror {name}: fingers {unit.w:g} um tall in a row {row_width(kit, unit, int(n)):.1f} um wide put the "
            f"row's centre {reach:.2f} um from the ring's taps, past the kit's {kit.rules.latchup_tap_distance:g} um "
            f"latch-up distance (LU.2/LU.3): use fingers of at most {w_max:.2f} um (more of them) or fewer, "
            f"shorter units")
    r = kit.rules
    pitch = round(unit.nf * (unit.l + r.sd_strip) + r.sd_strip + r.diff_row_gap, 6)
    return MirrorParams(name, kind, unit, int(n), pitch)


@dataclass(frozen=True)
class MirrorLayout:
    params: MirrorParams
    gds: Path
    top: str


def is_drain(column: int) -> bool:
    # The generator puts the drain on column 0 and alternates from there.
    return column % 2 == 0


def draw_mirror(kit: Kit, p: MirrorParams, device_gds: Path) -> kdb.Layout:
    """The mirror as a klayout.db layout (top cell p.name, one child cell: the unit)."""
    r = kit.rules
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(p.name)
    unit = import_cell(ly, device_gds, p.unit.name)
    g = read_device_geometry(kit, unit)
    c = Canvas(kit, ly, top)

    pitch = snap(g.diff.width() + r.diff_row_gap, r.grid)
    xs = [i * pitch for i in range(len(p.roles))]
    for x in xs:
        c.place(unit, x, 0.0)

    # Implants and markers drawn per unit leave gaps narrower than their spacing
    # rules between units; one box over the row closes them.
    dev = kit.device(p.kind)
    for layer in (dev.implant, "hvntm"):
        if layer in g.layers:
            b = g.layers[layer]
            c.box(layer, xs[0] + b.left, b.bottom, xs[-1] + b.right, b.top)

    hb = r.via + 2 * r.via_enclosure_end          # height of a bus that takes a via
    active = [i for i, role in enumerate(p.roles) if role != "dummy"]
    first, last = active[0], active[-1]

    # Gate bus over the active units' gate pads, wide enough for the diode via.
    gy1 = g.gate_bus_y[0]
    gy2 = gy1 + hb
    gx1 = xs[first] + min(g.columns[0].left, g.gate_pads[0].left)
    gx2 = xs[last] + max(g.columns[-1].right, g.gate_pads[-1].right)
    # The dummies' gate pads sit on the bus's line but go to the rail: keep them apart.
    gap = min(gx1 - (xs[0] + g.gate_pads[-1].right), (xs[-1] + g.gate_pads[0].left) - gx2)
    if gap < r.met1_space:
        raise ToolError(f"{p.name}: gate bus {gap:.3f} um from a dummy's gate pad")
    c.box("met1", gx1, gy1, gx2, gy2)

    # Buses below the row.
    low = min(g.diff.bottom, g.poly.bottom, min(col.bottom for col in g.columns))
    y_iref = low - r.met2_space - hb / 2
    y_out = y_iref - hb - 2 * r.met2_space
    row_x1, row_x2 = xs[0] + g.bbox.left, xs[-1] + g.bbox.right
    iref_bus = c.box("met2", row_x1, y_iref - hb / 2, row_x2, y_iref + hb / 2)
    out_bus = c.box("met2", row_x1, y_out - hb / 2, row_x2, y_out + hb / 2)

    # Ring: clear of the lowest via pad and the gate bus by two metal spacings, and of
    # every device layer (implants, hvntm) by the tap implant's own enclosure.
    margin = 2 * r.met1_space
    inner = kdb.DBox(
        row_x1 - r.tap_implant_enclosure - r.implant_space,
        y_out - hb / 2 - margin,
        row_x2 + r.tap_implant_enclosure + r.implant_space,
        max(gy2 + margin, g.bbox.top + r.tap_implant_enclosure + r.implant_space),
    )
    inner = kdb.DBox(snap(inner.left, r.grid), snap(inner.bottom, r.grid), snap(inner.right, r.grid), snap(inner.top, r.grid))
    ring = guard_ring(c, RING[p.kind], inner)

    for x, role in zip(xs, p.roles):
        for i, col in enumerate(g.columns):
            if role == "dummy" or not is_drain(i):
                # to the rail: straight down into the ring's bottom metal
                c.box("met1", x + col.left, ring.outer.bottom, x + col.right, col.bottom + r.met1_width)
            else:
                y_bus = y_iref if role == "ref" else y_out
                c.box("met1", x + col.left, y_bus, x + col.right, col.bottom + r.met1_width)
                c.via_pad(x + col.center().x, y_bus)
        if role == "dummy":
            for pad in g.gate_pads:
                c.box("met1", x + pad.left, pad.bottom, x + pad.right, ring.inner.top + r.met1_width)

    # Diode connection: the reference's first drain column up to the gate bus in metal 2.
    ref_x = xs[p.roles.index("ref")] + g.columns[0].center().x
    y_gate = (gy1 + gy2) / 2
    c.via_pad(ref_x, y_gate)
    half = r.via / 2 + r.via_enclosure
    c.box("met2", ref_x - half, y_iref, ref_x + half, y_gate)

    # Ports.  A short pin box at the left end of each bus and on the ring's bottom side.
    pin_len = 2 * hb
    c.pin("met2", "IREF", kdb.DBox(iref_bus.left, iref_bus.bottom, iref_bus.left + pin_len, iref_bus.top))
    c.pin("met2", "OUT", kdb.DBox(out_bus.left, out_bus.bottom, out_bus.left + pin_len, out_bus.top))
    bottom = ring.side("bottom")
    c.pin("met1", p.rail, kdb.DBox(bottom.center().x - pin_len / 2, bottom.bottom, bottom.center().x + pin_len / 2, bottom.top))
    c.dbox("boundary", ring.extent)
    return ly


def build_mirror(kit: Kit, p: MirrorParams, outdir: Path, cache: Path) -> MirrorLayout:
    """Generate the unit device (cached), draw the mirror, write <outdir>/<name>.gds."""
    dev_gds = generate_devices(kit, [p.unit], cache)[p.unit]
    gds = outdir / f"{p.name}.gds"
    write_gds(draw_mirror(kit, p, dev_gds), gds)
    return MirrorLayout(p, gds, p.name)


# --- schematic side -----------------------------------------------------------------

def mirror_schematic(p: MirrorParams) -> str:
    """xschem schematic: reference, N outputs (mult=N) and both dummies on the rail."""
    rows = [("M1", 1, {"D": "IREF", "G": "IREF", "S": p.rail}),
            ("M2", p.n, {"D": "OUT", "G": "IREF", "S": p.rail}),
            ("M3", 2, {"D": p.rail, "G": p.rail, "S": p.rail})]
    return schematic.of_devices(p.unit, p.rail, rows, p.pins)


def mirror_symbol(p: MirrorParams) -> str:
    """xschem symbol: IREF left, OUT right, the rail at the bottom (NMOS) or top (PMOS)."""
    rail_y = 60 if p.kind == "nfet" else -60
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        "L 4 -60 0 -40 0 {}", "L 4 40 0 60 0 {}", f"L 4 0 {rail_y // 2} 0 {rail_y} {{}}",
        "B 4 -40 -30 40 30 {}",
        "B 5 -62.5 -2.5 -57.5 2.5 {name=IREF dir=inout}",
        "B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}",
        f"B 5 -2.5 {rail_y - 2.5} 2.5 {rail_y + 2.5} {{name={p.rail} dir=inout}}",
        "T {@symname} -35 -50 0 0 0.25 0.25 {}",
        "T {@name} -35 35 0 0 0.25 0.25 {}",
        f"T {{1:{p.n}  {p.kind}  W={p.unit.w * p.unit.nf:g} L={p.unit.l:g}}} -35 -8 0 0 0.15 0.15 {{}}",
        "T {IREF} -55 -15 0 0 0.15 0.15 {}", "T {OUT} 35 -15 0 0 0.15 0.15 {}",
    ]
    return "\n".join(lines) + "\n"


# --- geometry: what the layout must show ----------------------------------------------

ROLE_CODE = {"dummy": "D", "ref": "R", "out": "O"}
ROLE_WORD = {"dummy": "dummy", "ref": "reference", "out": "output"}


def unit_role(u: Unit, rail: str) -> str:
    nets = set(u.terminals)
    if {u.gate} | nets == {rail}:
        return "dummy"
    if u.gate == "IREF" and "IREF" in nets:
        return "ref"
    if u.gate == "IREF" and "OUT" in nets:
        return "out"
    return "unknown"


@dataclass
class GeometryReport:
    """The mirror's geometry check: the layout read alone, against 1:n with two dummies."""

    cell: str
    layout: LayoutGeometry
    roles: list[str]
    problems: list[str]

    @property
    def units(self) -> list[Unit]:
        return self.layout.units

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        row = "".join(ROLE_CODE.get(r, "?") for r in self.roles)
        verdict = "PASS" if self.passed else "FAIL: " + "; ".join(self.problems)
        reach = self.layout.latchup_reach
        far = "" if reach is None else f", farthest diffusion {reach:.2f} um from a tap"
        return (f"geometry {self.cell}: row {row}, ring {'closed' if self.layout.ring_closed else 'OPEN'}{far} "
                f"-- {verdict}")


def check_mirror_geometry(kit: Kit, gds: Path, top: str, kind: str, n: int, unit: Mos) -> GeometryReport:
    """Read the layout and hold it against a 1:n mirror of `kind`: one closed ring on the
    rail, contacted all round, one dummy at each row end, one reference, n outputs, and
    every unit drawn at exactly the requested finger width, length and finger count
    (netgen allows W and L 1 % and merges fingers, so only the layout can say)."""
    rail = RAIL[kind]
    geo = read_geometry(kit, gds, top, kind, rail)
    roles = [unit_role(u, rail) for u in geo.units]
    problems = list(geo.problems)
    if not geo.units:
        problems.append("no unit devices found")
        return GeometryReport(top, geo, roles, problems)
    if roles.count("dummy") != 2 or roles[0] != "dummy" or roles[-1] != "dummy":
        problems.append(f"expected one dummy at each row end, row is {roles}")
    if roles.count("ref") != 1:
        problems.append(f"expected 1 diode-connected reference unit, found {roles.count('ref')}")
    if roles.count("out") != n:
        problems.append(f"expected {n} output units, found {roles.count('out')}")
    if "unknown" in roles:
        problems.append(f"units with unexpected connections: {[i for i, r in enumerate(roles) if r == 'unknown']}")
    grid = kit.rules.grid / 10    # the GDS holds 0.001 um: equal means within a database unit
    for i, u in enumerate(geo.units):
        drawn = f"unit {i} ({ROLE_WORD.get(roles[i], roles[i])}) is drawn"
        if u.fingers != unit.nf:
            problems.append(f"{drawn} with {u.fingers} fingers, asked {unit.nf}")
        bad_w = sorted({w for w in u.finger_widths if abs(w - unit.w) > grid})
        if bad_w:
            problems.append(f"{drawn} with fingers {', '.join(f'{w:g}' for w in bad_w)} um wide, asked {unit.w:g} um")
        bad_l = sorted({x for x in u.finger_lengths if abs(x - unit.l) > grid})
        if bad_l:
            problems.append(f"{drawn} {', '.join(f'{x:g}' for x in bad_l)} um long, asked {unit.l:g} um")
    return GeometryReport(top, geo, roles, problems)


# --- the mirror as the flow sees it ---------------------------------------------------

def mirror_condition_problems(kit: Kit, c: dict) -> dict[str, str]:
    """The run's conditions against what the mirror benches take (sim/mirror.py's
    run_mirror_benches and benches/mirror/sweep.spice): condition -> what is wrong.
    Each is positive already (its Param)."""
    out = {}
    supply, vout = c["supply"], c["vout"]
    if supply > kit.supply_max:
        out["supply"] = outside("supply", supply, "V", f"0 < supply <= {kit.supply_max:g} V",
                                f"the {kit.name} devices' maximum")
    if vout >= supply:
        out["vout"] = outside("vout", vout, "V", f"0 < vout < supply = {supply:g} V",
                              "the output is held between the rails")
    # sweep.spice finds the compliance where Iout falls this fraction under its saturation
    # line, walking from vout to the rail, where Iout is 0: a drop of 1 or more is never
    # crossed, and the bench fails after the whole build.  (A drop just under 1 can still
    # fall inside the sweep's first step, where ngspice's meas does not look; where that
    # happens is the device's overdrive's, not the conditions'.)
    if c["compliance_drop"] >= 1:
        out["compliance_drop"] = outside("compliance_drop", c["compliance_drop"], "", "0 < compliance_drop < 1",
                                         "a fraction of the saturation line's current")
    if c["sweep_step"] > MAX_VSTEP:
        out["sweep_step"] = outside("sweep_step", c["sweep_step"], "V", f"0 < sweep_step <= {MAX_VSTEP:g} V",
                                    "the sweep must resolve the knee of the output characteristic")
    return out


def _code(v: float) -> str:
    return f"{v:g}".replace(".", "p")


class Mirror(Cell):
    name = "mirror"
    params = (
        Param("kind", str, "device type", choices=tuple(RAIL)),
        Param("w", float, "width of one finger of the unit device (um)"),
        Param("l", float, "channel length (um)"),
        Param("nf", int, "fingers per unit device", default=1),
        Param("n", int, f"output units per reference unit, the ratio 1:n (1..{MAX_RATIO})"),
    )
    conditions = (
        Param("supply", float, "supply voltage", positive=True, unit="V"),
        Param("iref", float, "reference current", positive=True, unit="A"),
        Param("vout", float, "output voltage the figures are taken at", positive=True, unit="V"),
        Param("compliance_drop", float, "fraction under the saturation line that sets the compliance",
              positive=True),
        Param("sweep_step", float, "output sweep step", positive=True, unit="V"),
    )

    def check(self, kit: Kit, name: str, values: dict) -> MirrorParams:
        return mirror_params(kit, name, values["kind"], values["w"], values["l"], nf=values["nf"], n=values["n"])

    def check_conditions(self, kit: Kit, conditions: dict) -> dict[str, str]:
        return mirror_condition_problems(kit, conditions)

    def default_name(self, values: dict) -> str:
        return (f"mirror_{values['kind'][0]}_w{_code(values['w'])}_l{_code(values['l'])}"
                f"_nf{values['nf']}_x{values['n']}")

    def title(self, p: MirrorParams) -> str:
        u = p.unit
        return f"{p.name}: 1:{p.n} {p.kind} mirror, unit W {u.w * u.nf:g} um (nf {u.nf}) L {u.l:g} um"

    def devices(self, p: MirrorParams) -> list[Mos]:
        return [p.unit]

    def layout(self, kit: Kit, p: MirrorParams, device_gds: dict[Mos, Path]) -> kdb.Layout:
        return draw_mirror(kit, p, device_gds[p.unit])

    def schematic(self, p: MirrorParams) -> str:
        return mirror_schematic(p)

    def symbol(self, p: MirrorParams) -> str:
        return mirror_symbol(p)

    def rails(self, p: MirrorParams) -> tuple[str, ...]:
        return (p.rail,)

    def geometry(self, kit: Kit, gds: Path, p: MirrorParams) -> Check:
        rep = check_mirror_geometry(kit, gds, p.name, p.kind, p.n, p.unit)
        # Marks from the layout read, so the picture shows what was drawn, not what was meant.
        marks = tuple(Mark(u.center[0], u.center[1], ROLE_WORD.get(role, role)) for u, role in zip(rep.units, rep.roles))
        reach = rep.layout.latchup_reach
        return Check(rep.passed, rep.summary(), tuple(rep.problems),
                     {"row": [ROLE_CODE.get(r, "?") for r in rep.roles],
                      "units": [{"w": list(u.finger_widths), "l": u.length, "nf": u.fingers} for u in rep.units],
                      "latchup_reach_um": None if reach is None else round(reach, 3)}, marks)

    def notes(self, kit: Kit, p: MirrorParams, conditions: dict) -> list[str]:
        c = conditions
        h = predict(kit, p.kind, p.unit.total_width, p.unit.l, p.n, c["iref"], c["vout"], c["supply"],
                    c["compliance_drop"])
        return [f"Hand analysis (square law, Pelgrom; tt 27 C): Vov {h.vov * 1e3:.0f} mV, "
                f"Vgs {h.vgs:.3f} V, gm/Id {h.gm_id:.1f} /V, mismatch sigma of the ratio {h.sigma_ratio:.2%}, "
                f"ratio error {h.ratio_error:+.2%}, compliance {h.compliance:.3f} V, "
                f"rout {h.rout / 1e6:.0f} Mohm."]

    def simulate(self, kit: Kit, p: MirrorParams, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        c = conditions
        # mc_runs > 0: the Monte Carlo alone, at `corner` and each of `temps`; else op and
        # sweep at `temps`
        return run_mirror_benches(
            kit, dut, p.name, p.n, p.kind, [] if mc_runs else [corner], list(temps), workdir, rail=p.rail,
            view=view, rc=rc, vdd=c["supply"], iref=c["iref"], vout=c["vout"], mc_runs=mc_runs,
            seed_base=c["monte_carlo"]["seed_base"], jobs=1, mc_corner=corner, mc_temps=tuple(temps),
            vstep=c["sweep_step"], compliance_drop=c["compliance_drop"],
            benches=("mc",) if mc_runs else ("op", "sweep"))

    def sweep_space(self, kit: Kit) -> SweepSpace:
        """Both kinds, nf 1..4, ratios 1..8, W and L anywhere between the kit's limits
        (draws favour the 1-10 um designs use); the edges hold the kit's smallest device,
        the models' longest, and the tallest fingers the check accepts in short and long
        rows (it refuses tall fingers in wide rows: their centres fall out of the ring's
        latch-up reach)."""
        devs = [kit.device(k) for k in RAIL]
        # twice the grid: the generator centres each device, so an odd multiple of the
        # grid would put its edges off it
        step = 2 * kit.rules.grid
        w = Grid(max(d.wmin for d in devs), min(d.wmax for d in devs), step, usual=(1.0, 10.0))
        l = Grid(max(d.lmin for d in devs), min(d.lmax for d in devs), step, usual=(1.0, 10.0))
        nmos, pmos = kit.device("nfet"), kit.device("pfet")
        return SweepSpace(
            axes={"kind": Choices(tuple(RAIL)), "w": w, "l": l, "nf": Choices((1, 2, 3, 4)),
                  "n": Choices(tuple(range(1, 9)))},
            edges=(
                Edge("kit minimum W and L", dict(kind="nfet", w=nmos.wmin, l=nmos.lmin, nf=1, n=1)),
                Edge("kit minimum W and L, most fingers and outputs",
                     dict(kind="pfet", w=pmos.wmin, l=pmos.lmin, nf=4, n=8)),
                Edge("models' maximum L, the longest row", dict(kind="nfet", w=nmos.wmin, l=nmos.lmax, nf=4, n=8)),
                Edge("models' maximum L", dict(kind="pfet", w=2.0, l=pmos.lmax, nf=1, n=1)),
                Edge("widest finger the check accepts, short row", dict(kind="nfet", w=MOST, l=nmos.lmin, nf=1, n=1)),
                Edge("widest finger the check accepts in the longest row",
                     dict(kind="pfet", w=MOST, l=pmos.lmax, nf=4, n=8)),
                Edge("longest L the check accepts with the kit's widest finger",
                     dict(kind="pfet", w=pmos.wmax, l=MOST, nf=2, n=2)),
            ))

    def matched_groups(self, p: MirrorParams) -> list[dict]:
        # The reference sits at the centroid of the outputs (see the row at the top) when
        # n is even; an odd n puts one more output right of it, half a unit off on
        # average: the report holds each device to that designed offset.
        centroid: str | dict = "common"
        if p.n % 2:
            xs = {i: i * p.unit_pitch for i in range(len(p.roles))}
            ref = next(xs[i] for i, role in enumerate(p.roles) if role == "ref")
            outs = [xs[i] for i, role in enumerate(p.roles) if role == "out"]
            out = sum(outs) / len(outs)
            common = (ref + p.n * out) / (p.n + 1)      # channel-area weighted: n outputs, one reference
            centroid = {"ref": (round(ref - common, 6), 0.0), "out": (round(out - common, 6), 0.0)}
        return [{"name": "mirror",
                 "devices": {"ref": {"gate": "IREF", "drain": "IREF", "source": p.rail},
                             "out": {"gate": "IREF", "drain": "OUT", "source": p.rail}},
                 "pairs": [], "centroid": centroid}]


CELL = Mirror()
