"""The one interface every cell gives the flow.

A cell is one module that defines a subclass of `Cell` and one instance of it; the
registry (cells/__init__.py) lists those instances.  Everything downstream (sign-off,
simulation, results, datasheets, the report, the not-yet-met list, the command line)
reaches a cell only through these methods and never names one.

What a cell gives, all from the same checked parameters:
  params / conditions   the parameters a variant takes, and the bench conditions a
                        designer may override for a run (both become command-line flags)
  check                 a variant's values checked at the edge -> the cell's parameters
  check_conditions      a run's conditions held to the limits its benches enforce
  devices, layout       the unit devices Magic generates, and the klayout.db layout
  schematic, symbol     the xschem views LVS compares with
  geometry              the cell's own layout check (rings, dummies, unit counts), with
                        the marks its picture names (each unit's role, read from the layout)
  simulate              its benches on one netlist at one corner -> figures: the nominal
                        ones at some temperatures, or (a call of its own) the Monte
                        Carlo at some temperatures
  title, notes          words for the datasheet
"""

from __future__ import annotations

import contextlib
import math
import numbers
from collections.abc import Iterator
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING, Any

import klayout.db as kdb

from ..devices import Mos, mos
from ..errors import ParameterError
from ..kit import Kit
from ..spec import Figure, Spec

if TYPE_CHECKING:
    from ..sweep import SweepSpace


@dataclass(frozen=True)
class Param:
    """One named value of a variant or a run, with its type and, if optional, its default."""

    name: str
    type: type                     # float, int or str
    help: str
    default: Any = None            # None: required
    choices: tuple[str, ...] = ()
    positive: bool = False         # a number that must be > 0 (a current, a supply)
    unit: str = ""                 # SI unit of a number ("" for a count or a fraction)

    @property
    def required(self) -> bool:
        return self.default is None

    def parse(self, raw: Any, where: str) -> Any:
        """`raw` (a YAML value or a command-line string) as this parameter's type.

        Raises ParameterError naming `where` and the parameter."""
        what = f"{where}: {self.name}"
        if isinstance(raw, str) and self.type is not str:
            try:
                raw = int(raw) if self.type is int else float(raw)
            except ValueError:
                raise ParameterError(f"{what} must be {_type_word(self.type)}, got {raw!r}") from None
        if self.type is str:
            if not isinstance(raw, str):
                raise ParameterError(f"{what} must be a word, got {raw!r}")
            if self.choices and raw not in self.choices:
                raise ParameterError(f"{what} must be one of {', '.join(self.choices)}, got {raw!r}")
            return raw
        if isinstance(raw, bool) or not isinstance(raw, numbers.Real):
            raise ParameterError(f"{what} must be {_type_word(self.type)}, got {raw!r}")
        if self.type is int:
            if isinstance(raw, float) and not raw.is_integer():
                raise ParameterError(f"{what} must be an integer, got {raw!r}")
            return int(raw)
        value = float(raw)
        if not math.isfinite(value):
            raise ParameterError(f"{what} must be finite, got {raw!r}")
        if self.positive and value <= 0:
            raise ParameterError(f"{what} must be positive, got {raw!r}")
        return value


def _type_word(t: type) -> str:
    return {int: "an integer", float: "a number", str: "a word"}[t]


class Problems:
    """Every ParameterError of one check, gathered so a designer reads them all at once
    rather than one per try: `add` a line, or run an independent step in `catch`; then
    `raise_all` raises one ParameterError holding one line per problem."""

    def __init__(self) -> None:
        self.lines: list[str] = []

    def add(self, line: str) -> None:
        self.lines.append(line)

    @contextlib.contextmanager
    def catch(self, where: str = "") -> Iterator[None]:
        """Run the block; a ParameterError it raises becomes lines here, each led by `where`."""
        try:
            yield
        except ParameterError as e:
            self.lines += [f"{where}: {line}" if where else line for line in str(e).splitlines()]

    def raise_all(self) -> None:
        if self.lines:
            raise ParameterError("\n".join(self.lines))


def unit_size_problems(problems: Problems, kit: Kit, kind: str, w, l, nf) -> None:
    """The kit's rules for a unit device (devices.mos) applied to w, l and nf one at a
    time, so each wrong one is named: mos stops at the first.  The others are held at
    the kit's smallest device, which it always draws."""
    dev = kit.device(kind)
    for sizes in (dict(w=w, l=dev.lmin), dict(w=dev.wmin, l=l), dict(w=dev.wmin, l=dev.lmin, nf=nf)):
        with problems.catch():
            mos(kit, kind, **sizes)


def outside(name: str, value: float, unit: str, allowed: str, why: str) -> str:
    """A condition's value refused: its name and value, the range it must lie in, and why."""
    return f"{name}={value:g}{' ' + unit if unit else ''} is outside {allowed} ({why})"


@dataclass(frozen=True)
class Mark:
    """A point of a layout to name in its picture (a unit's role, say), in um."""

    x: float
    y: float
    text: str


@dataclass(frozen=True)
class Check:
    """The verdict of a cell's own layout check, and what it read for the picture."""

    passed: bool
    summary: str
    problems: tuple[str, ...] = ()
    details: dict = field(default_factory=dict)
    marks: tuple[Mark, ...] = ()


class Cell:
    """Base of every cell; a subclass overrides what its cell does."""

    name: str = ""                              # registry key; its table is spec/<name>.yaml
    params: tuple[Param, ...] = ()              # a variant's parameters
    conditions: tuple[Param, ...] = ()          # spec conditions a run may override
    views: tuple[str, ...] = ("pre", "post")    # netlists its benches run on
    has_layout: bool = True                     # False: a block at schematic level (no GDS, no sign-off yet)

    # --- parameters ---------------------------------------------------------------
    def spec_path(self, spec_dir: Path) -> Path:
        return Path(spec_dir) / f"{self.name}.yaml"

    def values(self, given: dict, where: str) -> dict:
        """The variant's values, each parsed and defaulted; unknown names are errors, every
        one of them raised at once."""
        known = {p.name: p for p in self.params}
        problems = Problems()
        unknown = [k for k in given if k not in known]
        if unknown:
            problems.add(f"{where}: unknown parameter {', '.join(map(repr, unknown))} "
                         f"(cell {self.name} takes {', '.join(known)})")
        out = {}
        for p in self.params:
            if p.name in given and given[p.name] is not None:
                with problems.catch():
                    out[p.name] = p.parse(given[p.name], where)
            elif p.required:
                problems.add(f"{where}: {p.name} is missing ({p.help})")
            else:
                out[p.name] = p.default
        problems.raise_all()
        return out

    def check(self, kit: Kit, name: str, values: dict) -> Any:
        """The cell's checked parameters for variant `name`; ParameterError names what is
        wrong, one line per wrong parameter."""
        raise NotImplementedError

    def check_conditions(self, kit: Kit, conditions: dict) -> dict[str, str]:
        """The run's conditions (every one of `conditions`, parsed: each Param's type and
        sign hold; beside them the table's other conditions, as the table gives them)
        against the limits the cell's benches enforce, so that a run they would refuse
        stops before anything is built: condition -> what is wrong (see `outside`).  None
        by default."""
        return {}

    def default_name(self, values: dict) -> str:
        """A variant name that encodes its size, for a variant the designer did not name."""
        raise NotImplementedError

    # --- views --------------------------------------------------------------------
    def title(self, p: Any) -> str:
        raise NotImplementedError

    def devices(self, p: Any) -> list[Mos]:
        raise NotImplementedError

    def layout(self, kit: Kit, p: Any, device_gds: dict[Mos, Path]) -> kdb.Layout:
        """The layout, top cell named after the variant."""
        raise NotImplementedError

    def schematic(self, p: Any) -> str:
        raise NotImplementedError

    def symbol(self, p: Any) -> str:
        raise NotImplementedError

    def extra_views(self, p: Any) -> dict[str, str]:
        """Other xschem files its schematic needs beside it (file name -> text): the
        symbols and schematics of the primitives a block is drawn from.  None by default."""
        return {}

    def sim_tops(self, p: Any) -> tuple[str, ...]:
        """Schematics among `extra_views` that its benches also run on (a block's twin);
        `simulate` gets their netlists as `others`.  None by default."""
        return ()

    def rails(self, p: Any) -> tuple[str, ...]:
        """The supply pins of the cell: the extraction keeps resistance off these nets
        (their drop at the currents the benches run is far below any limit)."""
        return ()

    def sweep_space(self, kit: Kit) -> SweepSpace:
        """The parameter sets a sweep draws from (see sweep.py)."""
        raise NotImplementedError

    # --- checks and benches -------------------------------------------------------
    def geometry(self, kit: Kit, gds: Path, p: Any) -> Check:
        raise NotImplementedError

    def matched_groups(self, p: Any) -> list[dict]:
        """The groups the matching report (signoff/matching.py) holds the layout to:
        [{"name": str, "devices": {device: {"gate": net, "drain": net, "source": net}},
        "pairs": [(a, b), ...], "centroid": "common"}].  None by default."""
        return []

    def bench_files(self) -> list[Path]:
        """The ngspice decks its benches run (their digests key the cached figures)."""
        return sorted((Path(__file__).resolve().parents[2] / "benches" / self.name).glob("*.spice"))

    def datasheet_lines(self, p: Any, figures: list[Figure], plots: list[str]) -> list[str]:
        """Sections of its own for the datasheet, after the rows (markdown, each headed
        `### `): a block's figures beside their independent checks, its plots (file names
        beside the page), say.  None by default."""
        return []

    def plots(self, p: Any, run_folder: Path, figures: list[Figure], out_dir: Path) -> list[str]:
        """PNG plots of its benches' curves (left in its run folder), written into
        `out_dir`; their file names.  None by default."""
        return []

    def simulate_corner(self, kit: Kit, p: Any, conditions: dict, dut: Path, view: str, corner: str, rc: str,
                        workdir: Path, others: dict[str, Path] | None = None) -> list[Figure]:
        """Benches that run once per corner of the run, over temperatures of their own (a
        figure against temperature): figures stamped with those temperatures.  None by
        default."""
        return []

    def notes(self, kit: Kit, p: Any, conditions: dict) -> list[str]:
        """Lines of hand analysis for the datasheet."""
        return []

    def simulate(self, kit: Kit, p: Any, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        """The cell's benches on netlist `dut` at `corner`, in one of two calls:

        mc_runs == 0: the nominal benches at each of `temps` (the corner's plain section);
        mc_runs > 0:  the Monte Carlo alone, `mc_runs` mismatch samples at `corner`'s
                      *_mm section and each of `temps`, sample k seeded seed_base + k
                      (conditions.monte_carlo) at every point, so a sample is reproduced
                      by its seed alone; its statistics per (corner, temperature), never
                      pooled across points.
        `temps` is never empty; the flow asks for the Monte Carlo only at points of
        conditions.monte_carlo.  Figures in SI units, each stamped with `view`, `corner`,
        its temperature and the extraction style `rc` (samples with their seed).  A cell
        with `sim_tops` takes their netlists as a keyword `others` (top name -> netlist)."""
        raise NotImplementedError


@dataclass(frozen=True)
class Variant:
    """One cell at one set of parameters, judged against one table under its conditions."""

    cell: Cell
    name: str
    params: Any                     # what cell.check returned
    values: dict                    # the parameters as given, parsed
    spec: Spec                      # its table, conditions with the run's overrides applied
    origin: str                     # where it was asked for: a spec, a file, the command line
    designer: bool                  # asked for by the designer (misses fail the run)
    notes: tuple[str, ...] = ()     # the spec's reasons for its sizes
