"""A block's laid-out area, estimated from the measured area of its primitives before
the block has a layout of its own.

Each primitive is drawn the way the flow draws it (its cell's `layout`, the unit devices
from the flow's device cache), written into a work folder, held to its cell's own
geometry check (a layout that fails it is not a primitive, and its area is not taken),
and measured:

  box         the top cell's bounding box (um2): ring, wells and every strap included
  gate        read from the drawn devices: W x L of every finger of every unit device
              (nf and the multiplicity come with the count of drawn fingers), active
              units and dummies (gate and every source/drain on the rail) apart

A loose device (a kit device no primitive holds: the OTA's extractor) is charged at the
box per um2 of active gate of the closest primitive of its device kind (nearest unit
finger width and length, on a log scale; a tie goes to the larger area per gate, so
the answer does not depend on the order the primitives are given in).  The estimate is
the sum of the boxes and the loose devices' charges, times ROUTING_FACTOR when the block
has more than one part; one primitive alone is its own layout, factor 1.

The module imports no cell at load time (the registry is looked up when an estimate
runs), so a block's module may import it without a cycle.
"""

from __future__ import annotations

import math
import typing
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Any

import klayout.db as kdb

from .cache import Cache
from .devices import Mos, mos
from .errors import AvidError, ParameterError, SignoffError, ToolError
from .kit import Kit
from .layout import write_gds
from .magic import generate_devices

if typing.TYPE_CHECKING:
    from .cells.base import Cell

ROOT = Path(__file__).resolve().parent.parent

# --- the design decision ---------------------------------------------------------------
# Routing and assembly between primitives, as a factor on the sum of their boxes.
ROUTING_FACTOR = 1.3
ROUTING_REASON = (
    "1.3 for assembling a block of several primitives: each primitive's box already holds its own "
    "guard ring (its latch-up taps and its rail) and the buses that bring its nets to its pins, and no "
    "primitive draws met3, so the block's nets can run in met3 over the primitives and the block needs "
    "no ring of its own.  What assembly adds is the packing of boxes of unequal widths, the space "
    "between unlike neighbours (an n-well's edge to a p-tap ring, hvi; 2.0 um between n-wells on "
    "different nets) and the vias from each pin up to met3.  A floorplan of the default OTA's measured "
    "boxes (rows 324 um wide: each PMOS tail beside the NB mirror or beside the quad over the output "
    "mirror and the extractor; the four NMOS mirrors two by two; 2 um between neighbours) packs them at "
    "1.21 times their sum; 1.3 keeps 0.09 over that for the pin vias and the rail straps joining the "
    "rings.  One primitive alone is its own layout: factor 1.")
SINGLE_REASON = "one primitive alone is its own layout (its ring and pins are the block's): factor 1"

# The OTA's extractor (cells/ota_sym.py, _extractor): T13 and T14 one unit each, T15 two,
# all of the extractor's unit device; named as ROLE_PATHS names them.
OTA_EXTRACTOR = (("ext_13", 1), ("ext_14", 1), ("ext_15", 2))


# --- inputs ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Primitive:
    """One primitive of a block: a registered cell's name and the parameters its `check`
    returned; `role` names it in the block (default: its parameters' name)."""

    cell: str
    params: Any
    role: str = ""


# --- results ---------------------------------------------------------------------------

@dataclass(frozen=True)
class PrimitiveArea:
    """One primitive as drawn and measured."""

    label: str
    cell: str
    name: str                 # its top cell
    kind: str | None          # device kind (None: a primitive without devices)
    unit: str                 # its unit device's name ("" without devices)
    width_um: float
    height_um: float
    box_um2: float
    gate_um2: float           # active units
    dummy_gate_um2: float
    units: int                # active units drawn
    dummies: int
    finger_w: float           # the active units' finger width and length (um; 0 without devices)
    finger_l: float
    gds: Path

    @property
    def per_gate(self) -> float | None:
        """Box per um2 of active gate; None for a primitive without active devices."""
        return self.box_um2 / self.gate_um2 if self.gate_um2 > 0 else None

    @property
    def area_um2(self) -> float:
        return self.box_um2


@dataclass(frozen=True)
class LooseArea:
    """One loose device, charged at the area per gate of the primitive it is like."""

    label: str
    device: Mos
    gate_um2: float
    like: str                 # the label of that primitive
    per_gate: float
    area_um2: float


@dataclass(frozen=True)
class AreaEstimate:
    primitives: tuple[PrimitiveArea, ...]
    loose: tuple[LooseArea, ...]
    factor: float
    reason: str

    @property
    def parts(self) -> tuple[PrimitiveArea | LooseArea, ...]:
        return self.primitives + self.loose

    @property
    def parts_um2(self) -> float:
        """The primitives' boxes and the loose devices' charges, before the factor."""
        return math.fsum(p.area_um2 for p in self.parts)

    @property
    def area_um2(self) -> float:
        return self.parts_um2 * self.factor

    @property
    def area_mm2(self) -> float:
        return self.area_um2 * 1e-6

    @property
    def gate_um2(self) -> float:
        """Active gate area of every part."""
        return math.fsum([p.gate_um2 for p in self.parts])

    @property
    def dummy_gate_um2(self) -> float:
        return math.fsum(p.dummy_gate_um2 for p in self.primitives)

    @property
    def largest(self) -> str:
        """The label of the part with the largest area (a tie: the first label in order)."""
        return min(self.parts, key=lambda p: (-p.area_um2, p.label)).label

    def share(self, label: str) -> float:
        """The fraction of the parts' sum that part `label` holds."""
        return math.fsum(p.area_um2 for p in self.parts if p.label == label) / self.parts_um2

    def lines(self) -> list[str]:
        """The breakdown as a table, one line per part, then the sum and the factor."""
        out = [f"{'part':<12} {'cell':<7} {'unit device':<24} {'box (um)':>16} {'area um2':>9} "
               f"{'gate um2':>9} {'dummy um2':>9} {'um2/um2':>8} {'share':>6}"]
        for p in self.primitives:
            per = f"{p.per_gate:8.2f}" if p.per_gate is not None else f"{'-':>8}"
            out.append(f"{p.label:<12} {p.cell:<7} {p.unit:<24} {p.width_um:7.2f} x {p.height_um:6.2f} "
                       f"{p.box_um2:9.0f} {p.gate_um2:9.0f} {p.dummy_gate_um2:9.0f} {per} "
                       f"{self.share(p.label):6.1%}")
        for d in self.loose:
            out.append(f"{d.label:<12} {'loose':<7} {d.device.name:<24} {'at ' + d.like:>16} {d.area_um2:9.0f} "
                       f"{d.gate_um2:9.0f} {0:9.0f} {d.per_gate:8.2f} {self.share(d.label):6.1%}")
        out.append(f"sum of parts {self.parts_um2:.0f} um2 (gate {self.gate_um2:.0f} um2 active, "
                   f"{self.dummy_gate_um2:.0f} um2 dummies); x {self.factor:g} -> {self.area_um2:.0f} um2 = "
                   f"{self.area_mm2:.4f} mm2; largest part {self.largest}")
        return out

    def to_dict(self) -> dict:
        return {"area_um2": self.area_um2, "area_mm2": self.area_mm2, "parts_um2": self.parts_um2,
                "factor": self.factor, "reason": self.reason, "gate_um2": self.gate_um2,
                "dummy_gate_um2": self.dummy_gate_um2, "largest": self.largest,
                "primitives": [{"label": p.label, "cell": p.cell, "name": p.name, "kind": p.kind, "unit": p.unit,
                                "width_um": p.width_um, "height_um": p.height_um, "box_um2": p.box_um2,
                                "gate_um2": p.gate_um2, "dummy_gate_um2": p.dummy_gate_um2, "units": p.units,
                                "dummies": p.dummies, "per_gate": p.per_gate} for p in self.primitives],
                "loose": [{"label": d.label, "device": d.device.name, "gate_um2": d.gate_um2, "like": d.like,
                           "per_gate": d.per_gate, "area_um2": d.area_um2} for d in self.loose]}


# --- checks at the edge ----------------------------------------------------------------

def _registered(name: str) -> Cell:
    from .cells import get_cell      # at call time: no import of the registry when this module loads
    return get_cell(name)


def _params_type(cell: Cell) -> type | None:
    """The type the cell's `check` returns, from its annotation (None: not stated)."""
    try:
        t = typing.get_type_hints(cell.check).get("return")
    except Exception:       # an annotation that does not resolve: nothing to hold the params to
        return None
    return t if isinstance(t, type) else None


def _check_primitive(kit: Kit, i: int, prim: Any) -> tuple[Cell, str]:
    """The primitive's cell and label; ParameterError, one line, naming what is wrong."""
    where = f"area estimate: primitive {i + 1}"
    if not isinstance(prim, Primitive):
        raise ParameterError(f"{where} must be a Primitive(cell, params), got {type(prim).__name__}")
    if not isinstance(prim.cell, str):
        raise ParameterError(f"{where}: cell must be a registered cell's name, got {prim.cell!r}")
    try:
        cell = _registered(prim.cell)
    except ParameterError as e:
        raise ParameterError(f"{where}: {e}") from None
    if not cell.has_layout:
        raise ParameterError(f"{where}: cell {prim.cell} has no layout (a block at schematic level is no "
                             f"primitive)")
    want = _params_type(cell)
    if want is not None and not isinstance(prim.params, want):
        raise ParameterError(f"{where}: cell {prim.cell} takes {want.__name__} (what its check returns), "
                             f"got {type(prim.params).__name__}")
    name = getattr(prim.params, "name", None)
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"{where}: its parameters' name must be an identifier (the layout's top cell), "
                             f"got {name!r}")
    if not isinstance(prim.role, str) or (prim.role and not prim.role.isidentifier()):
        raise ParameterError(f"{where} ({name}): role must be an identifier or empty, got {prim.role!r}")
    label = prim.role or name
    units = cell.devices(prim.params)
    for u in units:
        _check_device(kit, f"area estimate: primitive {label}", u)
    kinds = {u.kind for u in units}
    if len(kinds) > 1:
        raise ParameterError(f"area estimate: primitive {label} holds devices of {len(kinds)} kinds "
                             f"({', '.join(sorted(kinds))}); its gate area is read for one kind")
    if units and len(cell.rails(prim.params)) != 1:
        raise ParameterError(f"area estimate: primitive {label} has {len(cell.rails(prim.params))} rails; its "
                             f"dummies are read as the devices wholly on its one rail")
    return cell, label


def _check_device(kit: Kit, where: str, dev: Any) -> Mos:
    """A Mos as the kit's rules accept it (mos), else ParameterError naming it."""
    if not isinstance(dev, Mos):
        raise ParameterError(f"{where}: a device must be a devices.Mos, got {type(dev).__name__}")
    try:
        again = mos(kit, dev.kind, dev.w, dev.l, nf=dev.nf, m=dev.m)
    except AvidError as e:          # ParameterError, or KitError for an unknown kind
        raise ParameterError(f"{where}: device {dev!r}: {str(e).splitlines()[0]}") from None
    if again != dev:
        raise ParameterError(f"{where}: device {dev!r} is not as the kit draws it ({again!r})")
    return dev


def _check_loose(kit: Kit, i: int, item: Any) -> tuple[str, Mos]:
    """(label, device) of a loose device given as a Mos or a (label, Mos) pair."""
    where = f"area estimate: loose device {i + 1}"
    if isinstance(item, tuple) and len(item) == 2 and isinstance(item[0], str):
        label, dev = item
        if not label.isidentifier():
            raise ParameterError(f"{where}: label must be an identifier, got {label!r}")
    else:
        label, dev = "", item
    dev = _check_device(kit, where if not label else f"area estimate: loose device {label}", dev)
    return label or dev.name, dev


def _check_workdir(workdir: Any) -> Path:
    if not isinstance(workdir, (str, Path)) or not str(workdir):
        raise ParameterError(f"area estimate: workdir must be a folder path, got {workdir!r}")
    path = Path(workdir).resolve()
    build = ROOT / "build"
    if (path == ROOT or ROOT in path.parents) and not (path == build or build in path.parents):
        raise ParameterError(f"area estimate: workdir {path} lies in the committed tree: use a folder under "
                             f"{build} or outside the checkout")
    return path


def _check_factor(factor: Any) -> float:
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor < 1:
        raise ParameterError(f"area estimate: factor must be a finite number >= 1, got {factor!r}")
    return float(factor)


# --- building and measuring ------------------------------------------------------------

def device_folder(workdir: Path) -> Path:
    """Where the flow keeps the unit devices: the cache's devices/, or the run's own."""
    cache = Cache.default()
    return cache.root / "devices" if cache.enabled else Path(workdir) / "devices"


def _one_line(e: BaseException) -> str:
    lines = str(e).strip().splitlines()
    return lines[0] if lines else type(e).__name__


def measure_primitive(kit: Kit, cell: Cell, params: Any, label: str, folder: Path, devices: Path) -> PrimitiveArea:
    """Draw one (checked) primitive into `folder`, hold it to its cell's geometry check and
    measure it.  A primitive that cannot be built raises the library's error, one line,
    naming it."""
    from .signoff.geometry import read_geometry
    what = f"area estimate: {label} ({cell.name} {params.name}) cannot be built"
    try:
        units = cell.devices(params)
        device_gds = generate_devices(kit, units, devices) if units else {}
        gds = folder / f"{params.name}.gds"
        write_gds(cell.layout(kit, params, device_gds), gds)
        chk = cell.geometry(kit, gds, params)
        if not chk.passed:
            why = chk.problems[0] if chk.problems else chk.summary
            raise SignoffError(f"its {cell.name} geometry check fails: {why}")
        ly = kdb.Layout()
        ly.read(str(gds))
        top = ly.cell(params.name)
        if top is None:
            raise ToolError(f"{gds} has no cell {params.name}")
        box = top.dbbox()
        active, dummy, fw, fl = [], [], [], []
        kind = units[0].kind if units else None
        if units:
            rail = cell.rails(params)[0]
            for u in read_geometry(kit, gds, params.name, kind, rail).units:
                gate = math.fsum(w * ln for w, ln in zip(u.finger_widths, u.finger_lengths))
                if u.gate == rail and set(u.terminals) == {rail}:
                    dummy.append(gate)
                else:
                    active.append(gate)
                    fw += u.finger_widths
                    fl += u.finger_lengths
            if not active:
                raise SignoffError("no active device was read from its layout")
    except AvidError as e:
        raise type(e)(f"{what}: {_one_line(e)}") from None
    except (OSError, RuntimeError) as e:       # the file system, klayout's reader
        raise ToolError(f"{what}: {_one_line(e)}") from None
    return PrimitiveArea(
        label=label, cell=cell.name, name=params.name, kind=kind, unit=units[0].name if units else "",
        width_um=round(box.width(), 6), height_um=round(box.height(), 6), box_um2=box.width() * box.height(),
        gate_um2=math.fsum(active), dummy_gate_um2=math.fsum(dummy), units=len(active), dummies=len(dummy),
        finger_w=sum(fw) / len(fw) if fw else 0.0, finger_l=sum(fl) / len(fl) if fl else 0.0, gds=gds)


def _like(dev: Mos, measured: tuple[PrimitiveArea, ...]) -> PrimitiveArea | None:
    """The primitive a loose device is priced like: same device kind, nearest finger width
    and length on a log scale; a tie goes to the larger area per gate, then the label."""
    same = [p for p in measured if p.kind == dev.kind and p.per_gate is not None]
    if not same:
        return None
    return min(same, key=lambda p: (round(abs(math.log(p.finger_w / dev.w)) + abs(math.log(p.finger_l / dev.l)), 9),
                                    -p.per_gate, p.label))


def estimate_area(kit: Kit, primitives: typing.Sequence[Primitive], workdir: Path | str,
                  loose: typing.Sequence[Mos | tuple[str, Mos]] = (), factor: float = ROUTING_FACTOR,
                  devices: Path | None = None) -> AreaEstimate:
    """The block's area estimated from its primitives' measured boxes (see the module).

    primitives: Primitive(cell name, that cell's checked params, role); loose: kit
    devices no primitive holds (a Mos, or a (label, Mos) pair; m counts its units);
    workdir: where the layouts are written (never the committed tree); factor: the
    routing factor for a block of more than one part (ROUTING_FACTOR, its reason in
    ROUTING_REASON); devices: the unit devices' folder (default: the flow's).
    Raises ParameterError, one line, naming a wrong input; a primitive that cannot be
    built raises the library's error, one line, naming it."""
    if not isinstance(kit, Kit):
        raise ParameterError(f"area estimate: kit must be a Kit, got {type(kit).__name__}")
    for what, seq in (("primitives", primitives), ("loose", loose)):
        if isinstance(seq, (str, bytes)) or not isinstance(seq, typing.Sequence):
            raise ParameterError(f"area estimate: {what} must be a list, got {type(seq).__name__}")
    if not primitives:
        raise ParameterError("area estimate: no primitive given (loose devices are priced by their kind's "
                             "primitives)")
    factor = _check_factor(factor)
    folder = _check_workdir(workdir)
    if devices is not None and not isinstance(devices, (str, Path)):
        raise ParameterError(f"area estimate: devices must be a folder path, got {devices!r}")
    checked = [_check_primitive(kit, i, p) for i, p in enumerate(primitives)]
    free = [_check_loose(kit, i, d) for i, d in enumerate(loose)]
    labels = [label for _, label in checked] + [label for label, _ in free]
    twice = sorted({x for x in labels if labels.count(x) > 1})
    if twice:
        raise ParameterError(f"area estimate: parts named twice: {', '.join(twice)} (give each a role or label)")
    for label, dev in free:
        if not any(dev.kind in {u.kind for u in cell.devices(p.params)} for (cell, _), p in zip(checked, primitives)):
            raise ParameterError(f"area estimate: loose device {label} ({dev.kind}): no primitive of its kind to "
                                 f"take an area per gate area from")
    dev_dir = Path(devices).resolve() if devices is not None else device_folder(folder)
    measured = tuple(measure_primitive(kit, cell, p.params, label, folder / f"{i:02d}_{label}", dev_dir)
                     for i, ((cell, label), p) in enumerate(zip(checked, primitives)))
    priced = []
    for label, dev in free:
        like = _like(dev, measured)
        if like is None:      # its kind's primitives hold no active device
            raise ParameterError(f"area estimate: loose device {label} ({dev.kind}): no primitive of its kind "
                                 f"holds an active device to take an area per gate area from")
        gate = dev.w * dev.l * dev.nf * dev.m
        priced.append(LooseArea(label, dev, gate, like.label, like.per_gate, gate * like.per_gate))
    several = len(measured) + len(priced) > 1
    return AreaEstimate(measured, tuple(priced), factor if several else 1.0,
                        ROUTING_REASON if several and factor == ROUTING_FACTOR
                        else f"{factor:g}, as the caller asked" if several else SINGLE_REASON)


def ota_area_estimate(kit: Kit, p: Any, workdir: Path | str) -> tuple[float, AreaEstimate]:
    """The OTA's area (um2) and its breakdown, from its primitives: the mirrors and the
    input quad of an OtaParams (taken duck-typed: .mirrors as (role, MirrorParams, pins),
    .quad, .ext), and the extractor's devices loose (OTA_EXTRACTOR).  The twin's quad is
    not counted: the twin is a circuit of its own beside the OTA, not part of it."""
    missing = [a for a in ("name", "mirrors", "quad", "ext") if not hasattr(p, a)]
    if missing:
        raise ParameterError(f"area estimate: the OTA's parameters lack {', '.join(missing)} (an OtaParams "
                             f"has them), got {type(p).__name__}")
    if not isinstance(p.mirrors, (tuple, list)) or not all(isinstance(m, tuple) and len(m) == 3 for m in p.mirrors):
        raise ParameterError(f"area estimate: {p.name}.mirrors must be (role, MirrorParams, pins) triples")
    if not isinstance(p.ext, Mos):
        raise ParameterError(f"area estimate: {p.name}.ext must be a devices.Mos, got {type(p.ext).__name__}")
    prims = [Primitive("mirror", m, role) for role, m, _ in p.mirrors] + [Primitive("quad", p.quad, "input")]
    loose = [(role, replace(p.ext, m=p.ext.m * mult)) for role, mult in OTA_EXTRACTOR]
    est = estimate_area(kit, prims, workdir, loose=loose)
    return est.area_um2, est
