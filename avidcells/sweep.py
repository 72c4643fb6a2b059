"""A fixed-seed parameter sweep of any registered cell: every point built and checked.

A cell describes where its legal parameter sets lie with `sweep_space(kit)` (a
`SweepSpace`: one axis per parameter, and the edge points a sweep must always hold).
The sweep takes the edge points first, then draws points with random.Random(seed) and
keeps those the cell accepts (`cell.values` + `cell.check`; a ParameterError means the
set is illegal), until it holds the number asked for.  The same seed and the same cell
give the same points.  An edge point may ask for the largest (MOST) or smallest (LEAST)
value of one axis the cell's check accepts with the other parameters as given: the
sweep finds it by bisection on the axis's grid, so a refusal added to a cell's check
moves the edge point with it and never needs a change here.

Each point is built and signed off on its own (layout, KLayout's deck, Magic's
drc(full), LVS, the cell's geometry check; no extraction, no simulation) by
`run_point`, a top-level function of plain data, so it runs on any
concurrent.futures Executor: a local pool of JOBS processes by default, or the
executor of an existing Dask cluster (`--scheduler ADDRESS`; its workers need this
library, the EDA tools, the kit, and the sweep's folder on a file system they share).

A failing point is a bug of the cell (or of its check, for accepting it), never a
point to drop: the sweep reports it and exits 1.
"""

from __future__ import annotations

import contextlib
import math
import multiprocessing
import random
import time
from collections.abc import Callable, Iterator
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from typing import TYPE_CHECKING

from .errors import AvidError, ParameterError
from .kit import Kit, load_kit
from .provenance import magic_tech_version, primitive_commit, tool_versions
from .signoff import CHECKS
from .tools import available_cores

# Cells import this module to describe their spaces, so it imports the registry and
# the flow only where a point runs, never while the registry is being built.
if TYPE_CHECKING:
    from .cells.base import Cell

# Fixed, so a sweep is the same on every machine and the committed reports can be
# re-made; another seed is another sweep.
DEFAULT_SEED = 20240601
DEFAULT_POINTS = 50
# The CI subset is the first points of the full sweep: its edge points, then the first
# drawn ones.  The draws are sequential, so this prefix is the same for any count >= 8.
SUBSETS = {"ci": 8}
# Draws per wanted point before the sweep gives up: a space whose legal sets are that
# rare is better described by narrower axes.
DRAWS_PER_POINT = 200
TOOLS_NEEDED = ("magic", "netgen", "xschem", "klayout")


# --- the space a cell describes ----------------------------------------------------------

@dataclass(frozen=True)
class Choices:
    """An axis of a few values, each drawn with the same chance; MOST and LEAST read
    them in the order given."""

    values: tuple

    def __len__(self) -> int:
        return len(self.values)

    def at(self, i: int):
        return self.values[i]

    def draw(self, rng: random.Random):
        return self.values[rng.randrange(len(self.values))]


@dataclass(frozen=True)
class Grid:
    """A number axis from lo to hi in steps of `step` (lo and hi on it).

    Draws fall in `usual` (the sizes designs use) `usual_share` of the time and in the
    whole range otherwise, uniformly in the logarithm when the range is positive, so
    small and large sizes are both reached; the extremes come from the edge points."""

    lo: float
    hi: float
    step: float
    usual: tuple[float, float] | None = None
    usual_share: float = 0.75

    def __post_init__(self):
        if not (self.step > 0 and self.lo <= self.hi):
            raise ValueError(f"grid axis needs step > 0 and lo <= hi, got lo {self.lo}, hi {self.hi}, "
                             f"step {self.step}")
        if abs((self.hi - self.lo) / self.step - round((self.hi - self.lo) / self.step)) > 1e-6:
            raise ValueError(f"grid axis: hi {self.hi} is not lo {self.lo} plus a whole number of steps {self.step}")
        if self.usual is not None and not self.lo <= self.usual[0] < self.usual[1] <= self.hi:
            raise ValueError(f"grid axis: usual range {self.usual} is not inside [{self.lo}, {self.hi}]")

    def __len__(self) -> int:
        return round((self.hi - self.lo) / self.step) + 1

    def at(self, i: int) -> float:
        # rounded, so 0.42 + 5 * 0.01 is 0.47 and not 0.47000000000000003
        return round(self.lo + i * self.step, 6)

    def nearest(self, x: float) -> float:
        return self.at(min(len(self) - 1, max(0, round((x - self.lo) / self.step))))

    def draw(self, rng: random.Random) -> float:
        a, b = self.usual if self.usual is not None and rng.random() < self.usual_share else (self.lo, self.hi)
        x = math.exp(rng.uniform(math.log(a), math.log(b))) if a > 0 else rng.uniform(a, b)
        return self.nearest(x)


@dataclass(frozen=True)
class Extreme:
    """In an edge point: the largest (or smallest) value of that parameter's axis the
    cell's check accepts, the other parameters as given."""

    largest: bool

    def __repr__(self) -> str:
        return "MOST" if self.largest else "LEAST"


MOST = Extreme(True)
LEAST = Extreme(False)


@dataclass(frozen=True)
class Edge:
    """A point every sweep of the cell holds, and why (printed in the report)."""

    why: str
    values: dict        # parameter -> value, or MOST / LEAST for at most one parameter


@dataclass(frozen=True)
class SweepSpace:
    """Where a cell's sweep draws from: one axis per parameter it varies (parameters
    without an axis keep their defaults), and the edge points it always holds."""

    axes: dict[str, Choices | Grid]
    edges: tuple[Edge, ...] = ()


class NoSweepSpace(ParameterError):
    """A cell that does not describe a sweep space (its sweep_space is not written)."""


# --- points --------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One parameter set of a sweep: plain data, so it travels to any worker."""

    cell: str
    name: str           # the cell's size-coded variant name
    values: dict
    origin: str         # "edge: <why>" or "drawn"

    def params_text(self) -> str:
        return " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}" for k, v in self.values.items())


def cell_space(kit: Kit, cell: Cell) -> SweepSpace:
    """The cell's sweep space, checked against its parameters."""
    try:
        space = cell.sweep_space(kit)
    except NotImplementedError:
        raise NoSweepSpace(f"cell {cell.name} has no sweep space (its sweep_space method is not written)") from None
    known = {p.name for p in cell.params}
    stray = [k for k in space.axes if k not in known]
    if stray:
        raise ParameterError(f"cell {cell.name} sweep space: axis {', '.join(stray)} is not a parameter "
                             f"(the cell takes {', '.join(sorted(known))})")
    for edge in space.edges:
        extremes = [k for k, v in edge.values.items() if isinstance(v, Extreme)]
        if len(extremes) > 1 or any(k not in space.axes for k in extremes):
            raise ParameterError(f"cell {cell.name} sweep space: edge point '{edge.why}' may push one parameter "
                                 f"with an axis to its extreme, not {', '.join(extremes)}")
    return space


def _refusal(kit: Kit, cell: Cell, raw: dict) -> tuple[dict | None, str]:
    """(the parsed values, "") when the cell accepts `raw`, else (None, why not)."""
    try:
        values = cell.values(raw, f"sweep point {raw}")
        cell.check(kit, cell.default_name(values), values)
    except ParameterError as e:
        return None, str(e).splitlines()[0]
    return values, ""


def legal(kit: Kit, cell: Cell, raw: dict) -> dict | None:
    """The parsed values when the cell accepts `raw`, else None."""
    return _refusal(kit, cell, raw)[0]


def _extreme_index(count: int, accepted: Callable[[int], bool], largest: bool) -> int | None:
    """The last (or first) index in 0..count-1 that `accepted` takes, by bisection: the
    accepted indices must run unbroken from the axis's small end (large end)."""
    def ok(i: int) -> bool:
        return accepted(i if largest else count - 1 - i)

    good, bad = 0, count - 1
    if ok(bad):
        found = bad
    elif not ok(good):
        return None
    else:
        while bad - good > 1:
            mid = (good + bad) // 2
            good, bad = (mid, bad) if ok(mid) else (good, mid)
        found = good
    return found if largest else count - 1 - found


def edge_values(kit: Kit, cell: Cell, space: SweepSpace, edge: Edge) -> dict:
    """An edge point's parameters, its extreme (if any) found against the cell's check."""
    fixed = {k: v for k, v in edge.values.items() if not isinstance(v, Extreme)}
    pushed = [(k, v) for k, v in edge.values.items() if isinstance(v, Extreme)]
    if not pushed:
        values, why = _refusal(kit, cell, fixed)
    else:
        name, extreme = pushed[0]
        axis = space.axes[name]
        i = _extreme_index(len(axis), lambda i: legal(kit, cell, {**fixed, name: axis.at(i)}) is not None,
                           extreme.largest)
        if i is None:
            values, why = None, f"the check accepts no {name} on its axis with {fixed}"
        else:
            values, why = _refusal(kit, cell, {**fixed, name: axis.at(i)})
    if values is None:
        raise ParameterError(f"cell {cell.name} sweep space: edge point '{edge.why}' is refused: {why}")
    return values


def sweep_points(kit: Kit, cell: Cell, count: int = DEFAULT_POINTS, seed: int = DEFAULT_SEED) -> list[Point]:
    """`count` legal, distinct points of the cell: its edge points, then draws of
    random.Random(seed) that the cell accepts, in the order drawn."""
    space = cell_space(kit, cell)
    points: list[Point] = []
    seen: dict[tuple, int] = {}

    def add(values: dict, origin: str) -> bool:
        key = tuple(sorted(values.items()))
        if key in seen:
            return False
        seen[key] = len(points)
        points.append(Point(cell.name, cell.default_name(values), values, origin))
        return True

    for edge in space.edges:
        values = edge_values(kit, cell, space, edge)
        if not add(values, f"edge: {edge.why}"):
            # two edges that land on one set: one point, both reasons
            i = seen[tuple(sorted(values.items()))]
            p = points[i]
            points[i] = Point(p.cell, p.name, p.values, f"{p.origin}; {edge.why}")
    if count < len(points):
        raise ParameterError(f"--points {count} is fewer than the {len(points)} edge points of cell {cell.name}'s "
                             f"sweep (every sweep holds them)")
    rng = random.Random(seed)
    draws = 0
    while len(points) < count:
        if draws >= DRAWS_PER_POINT * count:
            raise ParameterError(f"cell {cell.name} sweep: only {len(points)} distinct legal points in {draws} "
                                 f"draws (seed {seed}); ask for fewer points")
        draws += 1
        values = legal(kit, cell, {name: axis.draw(rng) for name, axis in space.axes.items()})
        if values is not None:
            add(values, "drawn")
    return points


def subset_points(kit: Kit, cell: Cell, subset: str, seed: int = DEFAULT_SEED) -> list[Point]:
    """A fixed subset of the full sweep: its first SUBSETS[subset] points."""
    if subset not in SUBSETS:
        raise ParameterError(f"unknown subset {subset!r}: the sweep's subsets are {', '.join(SUBSETS)}")
    size = SUBSETS[subset]
    return sweep_points(kit, cell, max(DEFAULT_POINTS, size), seed)[:size]


# --- running points ------------------------------------------------------------------

@dataclass
class PointResult:
    point: Point
    checks: dict[str, dict] = field(default_factory=dict)    # check -> {"passed", "summary"}
    errors: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.errors and all(self.checks.get(k, {}).get("passed") for k in CHECKS)

    def failures(self) -> list[str]:
        """What went wrong, one phrase each: the failing checks' summaries, then errors
        (a point that could not be built has only its error: no check ran)."""
        out = [f"{k}: {self.checks[k].get('summary', '')}" for k in CHECKS
               if k in self.checks and not self.checks[k].get("passed")]
        if not self.errors:
            out += [f"{k}: not run" for k in CHECKS if k not in self.checks]
        return out + self.errors

    def verdict(self) -> str:
        if self.clean:
            return "clean"
        failed = [k for k in CHECKS if k in self.checks and not self.checks[k].get("passed")]
        return "FAIL " + ", ".join(failed or ["(not built)"])


def run_point(point: Point, folder: str) -> PointResult:
    """Build one point in `folder` and run the sign-off checks on it, one tool at a time;
    the flow's own progress lines go to <folder>/sweep.log."""
    t0 = time.monotonic()
    where = Path(folder)
    where.mkdir(parents=True, exist_ok=True)
    from .cells import get_cell
    from .cells.base import Variant
    from .flow import run_variants
    from .variants import cell_spec

    result = PointResult(point)
    with open(where / "sweep.log", "w") as log:
        try:
            kit = load_kit()
            cell = get_cell(point.cell)
            variant = Variant(cell, point.name, cell.check(kit, point.name, dict(point.values)), dict(point.values),
                              cell_spec(kit, cell), origin=f"sweep point {point.name}", designer=False)
            runs = run_variants([variant], mode="short", build=where, jobs=1, kit=kit, steps=CHECKS,
                                simulate=False, out=lambda line: print(line, file=log, flush=True))
            run = runs[point.name]
            result.checks = {k: {"passed": bool(s.get("passed")), "summary": str(s.get("summary", ""))}
                             for k, s in run.signoff.items()}
            result.errors = list(run.errors)
        except AvidError as e:
            # a step outside the flow's own error handling (the devices' Magic run, say)
            result.errors.append(str(e).splitlines()[0])
            print(f"sweep: {e}", file=log)
    result.seconds = time.monotonic() - t0
    return result


def point_folder(out: Path, point: Point) -> Path:
    return Path(out) / point.cell / point.name


def local_pool(jobs: int) -> ProcessPoolExecutor:
    """JOBS worker processes, never more than the cores this process may use.  Fresh
    ('spawn') processes: a forked copy of a process that holds threads may hang."""
    return ProcessPoolExecutor(max_workers=max(1, min(jobs, available_cores())),
                               mp_context=multiprocessing.get_context("spawn"))


@contextlib.contextmanager
def scheduler_executor(address: str) -> Iterator[Executor]:
    """The executor of an existing Dask cluster (dask.distributed, which this library
    does not install): one line and exit 2 when it is missing or cannot be reached."""
    try:
        from distributed import Client
    except ImportError:
        raise ParameterError(f"--scheduler {address}: dask.distributed is not installed (pip install distributed "
                             f"into this environment, or leave out --scheduler to run a local pool)") from None
    try:
        client = Client(address, timeout="20s")
    except (OSError, TimeoutError, ValueError) as e:
        raise ParameterError(f"--scheduler {address}: cannot reach the scheduler: {str(e).splitlines()[0]}") from None
    try:
        yield client.get_executor()
    finally:
        client.close()


def run_sweep(points: list[Point], out: Path, executor: Executor | None = None, jobs: int = 1,
              show: Callable[[str], None] = print,
              runner: Callable[[Point, str], PointResult] = run_point) -> list[PointResult]:
    """Every point on `executor` (default: a local pool of `jobs` processes), one
    progress line per finished point; the results in the points' order.  A point whose
    worker fails is a failing point, not the sweep's end."""
    own = executor is None
    pool = local_pool(jobs) if own else executor
    width = max([len(p.name) for p in points] + [12])
    params_width = max([len(p.params_text()) for p in points] + [12])
    digits = len(str(len(points)))
    results: dict[int, PointResult] = {}
    try:
        futures = {pool.submit(runner, p, str(point_folder(out, p))): i for i, p in enumerate(points)}
        for k, fut in enumerate(as_completed(futures), 1):
            i = futures[fut]
            try:
                r = fut.result()
            except Exception as e:     # a worker that died or raised outside the library's own errors
                r = PointResult(points[i], errors=[f"the point's worker failed: {type(e).__name__}: "
                                                   f"{(str(e).splitlines() or [''])[0]}"])
            results[i] = r
            show(f"[{k:>{digits}}/{len(points)}] {r.point.name:<{width}} {r.point.params_text():<{params_width}} "
                 f"{r.verdict():<8} {r.seconds:6.1f} s")
    finally:
        if own:
            pool.shutdown(wait=True, cancel_futures=True)
    return [results[i] for i in range(len(points))]


# --- verdicts and the report -----------------------------------------------------------

def verdict_line(cell: str, results: list[PointResult]) -> str:
    bad = [r for r in results if not r.clean]
    if not bad:
        return f"VERDICT {cell} sweep: {len(results)}/{len(results)} points clean"
    shown = "; ".join(f"{r.point.name} ({', '.join(r.failures())})" for r in bad)
    return f"VERDICT {cell} sweep: FAIL: {len(bad)} of {len(results)} points: {shown}"


def _cell_text(v) -> str:
    return f"{v:g}" if isinstance(v, float) else str(v)


def report_text(kit: Kit, cell: Cell, results: list[PointResult], seed: int, command: str,
                workers: str, wall: float, made: dict | None = None) -> str:
    """A short markdown page: how the points were drawn and made (the run's date and
    commit in `made`, taken when it started), then one row per point."""
    clean = sum(r.clean for r in results)
    edges = sum(r.point.origin.startswith("edge") for r in results)
    tools = ", ".join(f"{t} {v}" for t, v in tool_versions().items() if t != "ngspice")
    tech = kit.paths.get("magic_tech", kit.root / "libs.tech" / "magic" / f"{kit.name}.tech")
    names = [p.name for p in cell.params]
    lines = [
        f"# Sweep of {cell.name}: {clean}/{len(results)} points clean, seed {seed}",
        "",
        f"{len(results)} points: {edges} edge points of the cell's sweep space, then {len(results) - edges} drawn "
        f"by random.Random({seed}) among the sets the cell's check accepts. Each point is built and checked: "
        f"the kit's KLayout deck (feol, beol, offgrid), Magic drc(full), LVS (netgen; for a cell without devices, "
        f"which netgen does not compare, the pins and nets of Magic's extraction), the cell's geometry check and "
        f"the matching report of its matched groups.",
        "",
        f"Made by `{command}`, {(made or {}).get('date', 'date unknown')}, from commit "
        f"{(made or {}).get('commit', 'unknown')}. Tools: {tools}. Kit: {kit.name} (Magic tech {magic_tech_version(tech)}, "
        f"sky130_fd_pr {primitive_commit(kit.root)}).",
        "",
        "| # | point | from | " + " | ".join(names) + " | " + " | ".join(CHECKS) + " | s |",
        "|---|---|---|" + "---|" * len(names) + "---|" * len(CHECKS) + "---|",
    ]
    for i, r in enumerate(results, 1):
        verdicts = ["pass" if r.checks.get(k, {}).get("passed") else "**FAIL**" for k in CHECKS]
        lines.append(f"| {i} | {r.point.name} | {r.point.origin} | "
                     + " | ".join(_cell_text(r.point.values[n]) for n in names) + " | "
                     + " | ".join(verdicts) + f" | {r.seconds:.0f} |")
    bad = [r for r in results if not r.clean]
    if bad:
        lines += ["", "Failing points:", ""]
        lines += [f"- {r.point.name}: " + "; ".join(r.failures()) for r in bad]
    lines += ["", f"Wall time {wall / 60:.1f} min on {workers}."]
    return "\n".join(lines) + "\n"
