"""The flow from variants to verdicts, for any registered cell:

  variants -> devices (Magic, one run for all) -> layouts (klayout.db) -> GDS
  -> DRC (KLayout + Magic), LVS (Magic + xschem + netgen), geometry (the cell's own),
     matching (each matched group, read from the GDS), R+C extraction per corner style
  -> benches pre- and post-layout (ngspice) -> figures -> results, datasheets, verdicts.

The flow reaches a cell only through its interface (cells/base.py) and never names
one.  Runs come in two forms: `full` (every corner at every temperature) and `short`
(CI: the spec's short list).  Each step works in a folder of its own under the run's
folder; tool runs share at most `jobs` cores, and each finished step prints a
progress line.
"""

from __future__ import annotations

import json
import math
import os
import threading
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cache import (Cache, code_digest, file_digest, kit_file_digest, kit_identity, netlist_digest,
                    tools)
from .cells.base import Cell, Mark, Variant
from .datasheet import write_datasheet
from .evidence import design_digest, row_figures, write_evidence
from .errors import AvidError, ParameterError, ToolError
from .kit import Kit, load_kit
from .layout import write_gds
from .magic import generate_devices
from .provenance import provenance
from .signoff import (CHECKS, SIGNOFF_KEYS, extract_lvs, extract_rc, klayout_drc, magic_drc, netgen_lvs,
                      style_code, xschem_netlist)
from .signoff.matching import matching_report, one_kind_and_rail
from .spec import Figure, Spec
from .tools import available_cores

MODES = ("short", "full")
ROOT = Path(__file__).resolve().parent.parent


def default_jobs() -> int:
    """The cores this process may use, or fewer when AVID_JOBS says so."""
    return max(1, min(available_cores(), int(os.environ.get("AVID_JOBS", str(available_cores())))))


def run_plan(spec: Spec, mode: str) -> list[tuple[str, tuple[float, ...]]]:
    """(corner, temperatures) pairs a run covers, in the spec's corner order."""
    if mode not in MODES:
        raise ParameterError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    c = spec.conditions
    if mode == "full":
        return [(corner, tuple(float(t) for t in c["temps"])) for corner in c["corners"]]
    plan: dict[str, list[float]] = {}
    for corner, temp in c["short"]:
        plan.setdefault(corner, []).append(float(temp))
    return [(corner, tuple(ts)) for corner, ts in plan.items()]


def rc_styles(spec: Spec, mode: str) -> list[str]:
    """The extraction styles the run's corners pair with."""
    return sorted({spec.conditions["rc"][corner] for corner, _ in run_plan(spec, mode)})


class Progress:
    """One line per finished step: [k/N] cell step status seconds."""

    def __init__(self, total: int, out: Callable[[str], None] = print, names: list[str] = ()):
        self.total, self.count, self.out = total, 0, out
        self.width = max([len(n) for n in names] + [12])
        self.lock = threading.Lock()
        self.start = time.monotonic()

    def note(self, text: str) -> None:
        """A line of its own between the progress lines (not a step)."""
        with self.lock:
            self.out(text)

    def done(self, cell: str, step: str, seconds: float, status: str = "done") -> None:
        with self.lock:
            self.count += 1
            width = len(str(self.total))
            self.out(f"[{self.count:>{width}}/{self.total}] {cell:<{self.width}} {step:<24} {status:<8} "
                     f"{seconds:6.1f} s   (run {time.monotonic() - self.start:5.0f} s)")


@dataclass(frozen=True)
class Reused:
    """What a step returns when the cache held its result: the progress line says so."""

    result: object


def timed(progress: Progress, cell: str, step: str, fn: Callable, *args):
    """Run fn(*args), print its progress line, and return (result, error text or None).

    An error of the library (a tool that failed, a bad input) is the step's verdict, not
    the run's end: the run goes on with the other steps and cells."""
    t0 = time.monotonic()
    try:
        result = fn(*args)
    except AvidError as e:
        progress.done(cell, step, time.monotonic() - t0, "FAILED")
        return None, f"{step}: {str(e).splitlines()[0]}"
    if isinstance(result, Reused):
        progress.done(cell, step, time.monotonic() - t0, "cached")
        return result.result, None
    progress.done(cell, step, time.monotonic() - t0)
    return result, None


def cached(cache: Cache, step: str, inputs: dict, folder: Path, fn: Callable[[], object],
           encode: Callable[[object], object] = lambda r: r,
           decode: Callable[[object], object] = lambda r: r):
    """fn()'s result, from the cache when an entry for `inputs` is whole (its files put
    back into `folder`), else from running it (and then kept, with `folder`'s files)."""
    hit = cache.lookup(step, inputs, restore_to=folder)
    if hit is not None:
        return Reused(decode(hit.result))
    result = fn()
    cache.store(step, inputs, encode(result), files_from=folder)
    return result


@dataclass
class CellRun:
    variant: Variant
    folder: Path
    gds: Path | None = None
    sch: Path | None = None
    signoff: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)   # "pre" -> path; "post:<style>" -> path
    figures: list[Figure] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    marks: tuple = ()        # what the geometry check read, for the picture

    @property
    def name(self) -> str:
        return self.variant.name

    @property
    def signoff_passed(self) -> bool:
        return all(self.signoff.get(k, {}).get("passed") for k in SIGNOFF_KEYS)


# --- building ----------------------------------------------------------------------

def build_cells(kit: Kit, runs: dict[str, CellRun], build: Path, progress: Progress, cache: Cache) -> None:
    """The unit devices of every cell with a layout (one Magic run for those the cache
    lacks), then each layout's GDS and xschem views (redrawn every time: it takes a
    fraction of a second, and the sign-off steps are then kept by what was drawn, not by
    what was asked).  A block at schematic level gets its views alone.  A cell whose
    layout fails keeps its error and is not signed off."""
    t0 = time.monotonic()
    units = [u for run in runs.values() if run.variant.cell.has_layout
             for u in run.variant.cell.devices(run.variant.params)]
    device_gds = generate_devices(kit, units, cache.root / "devices" if cache.enabled else build / "devices")
    progress.done("all", f"devices ({len(set(units))})", time.monotonic() - t0)
    for run in runs.values():
        v = run.variant

        def views(v=v, run=run) -> Path:
            xdir = run.folder / "xschem"
            xdir.mkdir(parents=True, exist_ok=True)
            (xdir / f"{v.name}.sch").write_text(v.cell.schematic(v.params))
            (xdir / f"{v.name}.sym").write_text(v.cell.symbol(v.params))
            for fname, text in v.cell.extra_views(v.params).items():
                (xdir / fname).write_text(text)
            run.sch = xdir / f"{v.name}.sch"
            return run.sch

        def draw(v=v, run=run) -> Path:
            gds = run.folder / "layout" / f"{v.name}.gds"
            write_gds(v.cell.layout(kit, v.params, device_gds), gds)
            views()
            return gds

        if v.cell.has_layout:
            run.gds, err = timed(progress, v.name, "layout", draw)
        else:
            _, err = timed(progress, v.name, "schematic", views)
        if err:
            run.errors.append(err)


# --- sign-off ----------------------------------------------------------------------

def _check_steps(kit: Kit, run: CellRun, cache: Cache) -> dict[str, Callable[[], dict]]:
    """Each check of one cell, kept by the digest of the GDS it reads, the top cell,
    the deck and tools that judge it, and the library code that drives them."""
    v, folder, gds = run.variant, run.folder, run.gds
    drawn = {"gds": file_digest(gds), "top": v.name}

    def lvs() -> dict:
        lay = extract_lvs(kit, gds, v.name, folder / "lvs")
        ref = xschem_netlist(kit, run.sch, folder / "lvs")
        rep = netgen_lvs(kit, lay, v.name, ref, v.name, folder / "lvs")
        return {"passed": rep.clean, "summary": rep.summary(), "problems": list(rep.problems)}

    def drc_k() -> dict:
        rep = klayout_drc(kit, gds, v.name, folder / "drc")
        return {"passed": rep.clean, "summary": rep.summary(), "categories": rep.categories, "errors": rep.errors}

    def drc_m() -> dict:
        rep = magic_drc(kit, gds, v.name, folder / "drc")
        return {"passed": rep.clean, "summary": rep.summary(), "errors": rep.errors}

    def geometry() -> dict:
        chk = v.cell.geometry(kit, gds, v.params)
        return {"passed": chk.passed, "summary": chk.summary, "problems": list(chk.problems), **chk.details,
                "marks": [[m.x, m.y, m.text] for m in chk.marks]}

    def geometry_marks(result: dict) -> dict:
        result = dict(result)
        run.marks = tuple(Mark(x, y, text) for x, y, text in result.pop("marks"))
        return result

    groups = v.cell.matched_groups(v.params)

    def matching() -> dict:
        if not groups:
            return {"passed": True, "summary": "no matched group", "problems": [], "groups": []}
        kind, rail = one_kind_and_rail({m.kind for m in v.cell.devices(v.params)}, v.cell.rails(v.params),
                                       [g.get("name", "?") for g in groups])
        return matching_report(kit, gds, v.name, kind, rail, groups).to_dict()

    magic = {"tech": kit_file_digest(kit, "magic_tech"), "rc": kit_file_digest(kit, "magicrc"),
             "code": code_digest("magic.py", "signoff/files.py", "tools.py")}
    inputs = {
        "drc_klayout": drawn | {"deck": kit_file_digest(kit, "klayout_drc"), "tools": tools("klayout"),
                                "code": code_digest("signoff/drc.py", "signoff/files.py", "tools.py")},
        "drc_magic": drawn | {"magic": magic, "tools": tools("magic"), "code": code_digest("signoff/drc.py")},
        "lvs": drawn | {"magic": magic, "sch": file_digest(run.sch), "xschemrc": kit_file_digest(kit, "xschemrc"),
                        "setup": kit_file_digest(kit, "netgen_setup"), "tools": tools("magic", "netgen", "xschem"),
                        "code": code_digest("signoff/lvs.py", "netlist.py")},
        "geometry": drawn | {"cell": v.cell.name, "params": v.values, "kit": kit_identity(kit),
                             "code": code_digest("cells/", "signoff/geometry.py", "layout.py", "kit.py",
                                                 "devices.py")},
        # the groups as the cell names them (their devices' kind and the rail come with the
        # cell's parameters); the report reads the GDS alone
        "matching": drawn | {"groups": groups, "params": v.values, "kit": kit_identity(kit),
                             "code": code_digest("signoff/matching.py", "signoff/geometry.py", "layout.py",
                                                 "kit.py")},
    }
    sub = {"drc_klayout": folder / "drc" / "klayout_drc", "drc_magic": folder / "drc" / "magic_drc",
           "lvs": folder / "lvs", "geometry": folder / "geometry", "matching": folder / "matching"}
    fns = {"drc_klayout": drc_k, "drc_magic": drc_m, "lvs": lvs, "geometry": geometry, "matching": matching}

    def step(key: str) -> Callable[[], object]:
        def go():
            out = cached(cache, key, inputs[key], sub[key], fns[key])
            if key != "geometry":
                return out
            return Reused(geometry_marks(out.result)) if isinstance(out, Reused) else geometry_marks(out)
        return go

    return {k: step(k) for k in fns}


def _pex_step(kit: Kit, run: CellRun, style: str, cache: Cache) -> Callable[[], object]:
    """R+C extraction in one style, kept by the GDS, the style, the rails it leaves
    without resistance, the tech file and Magic's version."""
    v = run.variant
    rails = v.cell.rails(v.params)
    folder = run.folder / "pex" / style_code(style)
    inputs = {"gds": file_digest(run.gds), "top": v.name, "style": style, "rails": list(rails),
              "tech": kit_file_digest(kit, "magic_tech"), "rc": kit_file_digest(kit, "magicrc"),
              "tools": tools("magic"), "code": code_digest("signoff/", "magic.py", "netlist.py", "tools.py")}

    def extract() -> str:
        return str(extract_rc(kit, run.gds, run.name, style, folder, rails=rails))

    def go():
        out = cached(cache, "pex", inputs, folder, extract,
                     encode=lambda path: str(Path(path).relative_to(folder)),
                     decode=lambda rel: str(folder / rel))
        return out
    return go


def netlist_steps(run: CellRun, mode: str) -> tuple[bool, list[str]]:
    """What the cell's benches run on: the pre-layout netlist (a "pre" view) and the
    extraction styles of the run's corners (a "post" view).  A cell without benches
    needs neither."""
    views = run.variant.cell.views
    return "pre" in views, (rc_styles(run.variant.spec, mode) if "post" in views else [])


def pre_tops(run: CellRun) -> tuple[str, ...]:
    """The schematics netlisted for the pre-layout benches: the cell's, then its sim_tops."""
    v = run.variant
    return (v.name,) + tuple(v.cell.sim_tops(v.params))


def _netlist_pre(kit: Kit, run: CellRun, top: str) -> Path:
    """The simulation netlist of one schematic of the run, each in a folder of its own."""
    sub = run.folder / "sim_netlist"
    return xschem_netlist(kit, run.folder / "xschem" / f"{top}.sch", sub if top == run.name else sub / top,
                          lvs=False)


# The pex verdict of a cell no bench runs on after layout: nothing to extract for.
PEX_NOT_APPLICABLE = {"passed": True, "applicable": False,
                      "summary": "not applicable: no bench of this cell runs on an extracted netlist"}


def signoff_count(runs: dict[str, CellRun], steps: tuple[str, ...], mode: str) -> int:
    n = 0
    for run in runs.values():
        if run.variant.cell.has_layout:
            n += sum(1 for k in CHECKS if k in steps)
        if "pex" in steps:
            pre, styles = netlist_steps(run, mode)
            n += int(pre) * len(pre_tops(run)) + len(styles)   # the pre-layout netlists and each style
    return n


def signoff_cells(kit: Kit, runs: dict[str, CellRun], mode: str, steps: tuple[str, ...], jobs: int,
                  progress: Progress, cache: Cache) -> None:
    """Sign-off `steps` of every built cell, `jobs` tool runs at a time."""
    work: list[tuple[CellRun, str, Callable]] = []
    for run in runs.values():
        if run.variant.cell.has_layout:
            if run.gds is None:
                continue
            checks = _check_steps(kit, run, cache)
            work += [(run, k, checks[k]) for k in CHECKS if k in steps]
        elif run.sch is None:
            continue
        if "pex" in steps:
            pre, styles = netlist_steps(run, mode)
            if pre:
                for top in pre_tops(run):
                    step = "netlist pre" if top == run.name else f"netlist pre {top}"
                    work.append((run, step, lambda run=run, top=top: _netlist_pre(kit, run, top)))
            for s in styles:
                # the post-layout benches' network: resistance on the signal nets only
                work.append((run, f"pex {s}", _pex_step(kit, run, s, cache)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [(run, key, pool.submit(timed, progress, run.name, key, fn)) for run, key, fn in work]
        for run, key, f in futs:
            result, err = f.result()
            if key in CHECKS:
                run.signoff[key] = result if err is None else {"passed": False, "summary": f"could not run: {err}"}
            elif err is not None:
                run.errors.append(err)
            elif key == "netlist pre":
                run.netlists["pre"] = str(result)
            elif key.startswith("netlist pre "):
                run.netlists[f"pre:{key.split(' ', 2)[2]}"] = str(result)
            else:
                run.netlists[f"post:{key.split(' ', 1)[1]}"] = str(result)
    if "pex" in steps:
        for run in runs.values():
            if not run.variant.cell.has_layout:
                continue   # schematic level: no sign-off step applies yet
            if "post" not in run.variant.cell.views:
                if run.gds is not None:
                    run.signoff["pex"] = dict(PEX_NOT_APPLICABLE)
                continue
            styles = rc_styles(run.variant.spec, mode)
            got = [s for s in styles if f"post:{s}" in run.netlists]
            missing = [s for s in styles if s not in got]
            # extract_rc raises unless the style switched, the netlist holds R, C and devices, every
            # device reaches its nets and each coupling capacitance is counted once
            rails = ", ".join(run.variant.cell.rails(run.variant.params)) or "none"
            run.signoff["pex"] = {"passed": run.gds is not None and not missing,
                                  "summary": (f"R+C netlists (resistance on the signal nets; rails {rails} "
                                              f"with capacitance only): " + ", ".join(got)) if not missing
                                  else "no R+C netlist in " + ", ".join(missing)}


# --- simulation --------------------------------------------------------------------

@dataclass(frozen=True)
class SimTask:
    """The benches of one view at one corner: the nominal ones at `temps`, and
    `mc_runs` mismatch samples at each of `mc_temps` (the temperatures of the task that
    are points of the spec's Monte Carlo set)."""

    run: CellRun
    view: str
    corner: str
    temps: tuple[float, ...]
    rc: str
    mc_runs: int
    mc_temps: tuple[float, ...] = ()

    @property
    def label(self) -> str:
        parts = ["sim", self.view, self.corner]
        if self.temps:
            parts.append(",".join(f"{t:g}" for t in self.temps) + " C")
        if self.mc_runs and self.mc_temps:
            parts.append(f"+MC{self.mc_runs} " + ",".join(f"{t:g}" for t in self.mc_temps) + " C")
        return " ".join(parts)


def mc_points(spec: Spec) -> list[tuple[str, float]]:
    """Every (corner, temperature) of the spec's Monte Carlo set, in its order."""
    mc = spec.conditions["monte_carlo"]
    return [(corner, float(t)) for corner in mc["corners"] for t in mc["temps"]]


def _in_points(corner: str, temp: float, points: list[tuple[str, float]]) -> bool:
    return any(c == corner and math.isclose(t, temp) for c, t in points)


def sim_tasks(run: CellRun, mode: str) -> list[SimTask]:
    """One task per (view, corner): its benches run in one worker, one process at a
    time.  The Monte Carlo runs at each temperature of a task whose (corner,
    temperature) is a point of the spec's Monte Carlo set (a full run's plan holds every
    point).  A short run whose plan holds no point of the set still has a Monte Carlo:
    at the set's first point, with that corner's task if the plan has the corner, else
    in a task of its own."""
    spec = run.variant.spec
    c = spec.conditions
    runs = int(c["monte_carlo"]["runs"])
    points = mc_points(spec)
    plan = [(corner, temps, tuple(t for t in temps if _in_points(corner, t, points)))
            for corner, temps in run_plan(spec, mode)]
    if not any(mc for _, _, mc in plan):
        corner, temp = points[0]
        at = next((i for i, (k, _, _) in enumerate(plan) if k == corner), None)
        if at is None:
            plan.append((corner, (), (temp,)))
        else:
            plan[at] = (corner, plan[at][1], (temp,))
    tasks = []
    for view in run.variant.cell.views:
        for corner, temps, mc_temps in plan:
            style = c["rc"][corner] if view == "post" else ""
            tasks.append(SimTask(run, view, corner, temps, style, runs if mc_temps else 0, mc_temps))
    return tasks


def _dut(task: SimTask) -> Path:
    key = "pre" if task.view == "pre" else f"post:{task.rc}"
    if key not in task.run.netlists:
        raise ToolError(f"no {key} netlist (its extraction failed)")
    return Path(task.run.netlists[key])


def _others(task: SimTask) -> dict[str, Path]:
    """The netlists of the cell's sim_tops for the task's view (pre-layout only, so far)."""
    v = task.run.variant
    tops = v.cell.sim_tops(v.params)
    if not tops:
        return {}
    if task.view != "pre":
        raise ToolError(f"no {task.view} netlist of {', '.join(tops)} (only pre-layout ones exist)")
    missing = [t for t in tops if f"pre:{t}" not in task.run.netlists]
    if missing:
        raise ToolError(f"no pre-layout netlist of {', '.join(missing)} (its netlisting failed)")
    return {t: Path(task.run.netlists[f"pre:{t}"]) for t in tops}


def _sim_inputs(kit: Kit, task: SimTask, dut: Path, others: dict[str, Path] | None = None) -> dict:
    """What a bench's figures at one corner depend on: the netlist (without its
    comments), the cell's parameters and bench conditions, the decks, the library's
    simulation code, the models and ngspice's version."""
    v = task.run.variant
    decks = {d.name: file_digest(d) for d in v.cell.bench_files()}
    return {"cell": v.cell.name, "params": v.values, "view": task.view, "corner": task.corner, "rc": task.rc,
            "conditions": {p.name: v.spec.conditions[p.name] for p in v.cell.conditions},
            "dut": netlist_digest(dut), "decks": decks,
            "others": {t: netlist_digest(p) for t, p in sorted((others or {}).items())}, "kit": kit_identity(kit),
            "models": kit_file_digest(kit, "spice_lib"), "spinit": kit_file_digest(kit, "spinit"),
            "tools": tools("ngspice"), "code": code_digest("sim/", "cells/", "spec.py", "netlist.py", "tools.py",
                                                      "estimate.py", "layout.py", "devices.py", "magic.py")}


def simulate_task(kit: Kit, task: SimTask, cache: Cache) -> list[Figure] | Reused:
    """The task's figures: each nominal temperature and each Monte Carlo point kept apart
    in the cache, so a short run finds what a full run already simulated, and only what
    is missing runs (the nominal temperatures in one call, the Monte Carlo's in
    another: one ngspice process per bench and DUT where the cell can)."""
    v = task.run.variant
    dut = _dut(task)
    others = _others(task)
    # a cell with no other netlist is simulated as it always was
    extra = {"others": others} if others else {}
    base = _sim_inputs(kit, task, dut, others)
    workdir = task.run.folder / "sim" / task.view / task.corner

    figures: list[Figure] = []

    def as_dicts(figs: list[Figure]) -> list[dict]:
        return [f.to_dict() for f in figs]

    def per_temp(step: str, temps: tuple[float, ...], inputs: Callable[[float], dict], mc_runs: int) -> bool:
        """Figures at each of `temps`, from the cache or from one call of the cell for the
        missing ones (each kept under its own temperature); whether anything ran."""
        # figures go out in the order of `temps`, whether they came from the cache or
        # from the call, so an unchanged design gives the same results file and pages
        by_temp: dict[float, list[Figure]] = {}
        missing: list[float] = []
        for t in temps:
            hit = cache.lookup(step, inputs(t), restore_to=workdir)
            if hit is None:
                missing.append(t)
            else:
                by_temp[t] = [Figure.from_dict(d) for d in hit.result]
        figs: list[Figure] = []
        if missing:
            figs = v.cell.simulate(kit, v.params, v.spec.conditions, dut, task.view, task.corner,
                                   tuple(missing), task.rc, workdir, mc_runs, **extra)
            for t in missing:
                at = [f for f in figs if math.isclose(f.temp, t)]
                by_temp[t] = at
                if at:      # a point the call gave nothing at is asked for again next time
                    cache.store(step, inputs(t), as_dicts(at), files_from=workdir)
        for t in temps:
            figures.extend(by_temp.get(t, []))
        # a figure at none of the asked temperatures is kept (and judged) all the same
        figures.extend(f for f in figs if not any(math.isclose(f.temp, t) for t in missing))
        return bool(missing)

    ran = per_temp("sim", task.temps, lambda t: base | {"temp": t}, 0)
    if task.temps:
        # benches over temperatures of their own, once per corner: kept apart from the
        # per-temperature entries (they are not the task's temperatures)
        hit = cache.lookup("sim_corner", base, restore_to=workdir)
        if hit is None:
            figs = v.cell.simulate_corner(kit, v.params, v.spec.conditions, dut, task.view, task.corner, task.rc,
                                          workdir, **extra)
            if figs:
                ran = True
                cache.store("sim_corner", base, as_dicts(figs), files_from=workdir)
                figures += figs
        else:
            figures += [Figure.from_dict(d) for d in hit.result]
    if task.mc_runs and task.mc_temps:
        # each Monte Carlo point apart: its runs and seeds, not the set it belongs to (a
        # point keeps its entry when the set grows)
        seeds = {"runs": task.mc_runs, "seed_base": v.spec.conditions["monte_carlo"]["seed_base"]}
        ran = per_temp("sim_mc", task.mc_temps, lambda t: base | {"temp": t, "monte_carlo": seeds},
                       task.mc_runs) or ran
    return figures if ran else Reused(figures)


def simulate_cells(kit: Kit, tasks: list[SimTask], jobs: int, progress: Progress, cache: Cache) -> None:
    # a cell that could not be drawn has nothing to simulate; its tasks still count
    def drawn(t: SimTask) -> bool:
        return t.run.gds is not None if t.run.variant.cell.has_layout else t.run.sch is not None

    for t in tasks:
        if not drawn(t):
            progress.done(t.run.name, t.label, 0.0, "skipped")
    # the slow post-layout tasks first, so the pool ends together
    tasks = sorted((t for t in tasks if drawn(t)), key=lambda t: t.view != "post")

    def one(task: SimTask) -> list[Figure] | Reused:
        return simulate_task(kit, task, cache)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [(t, pool.submit(timed, progress, t.run.name, t.label, one, t)) for t in tasks]
        for t, f in futs:
            figs, err = f.result()
            if err:
                t.run.errors.append(err)
            else:
                t.run.figures.extend(figs)


# --- results -----------------------------------------------------------------------

def makes_plots(cell) -> bool:
    """Whether a cell draws plots of its own (a step of its own in the run's progress)."""
    return type(cell).plots is not Cell.plots


def results_dict(run: CellRun, mode: str, kit: Kit, image: str | None, prov: dict,
                 plots: list[str] | None = None) -> dict:
    v = run.variant
    plots = list(plots or [])
    return {
        "provenance": prov,
        # what the figures are made from (evidence.py): committed figures of a full run
        # stand in for a short run's missing points only when it is the same
        "design_digest": design_digest(kit, v),
        "cell": v.name, "type": v.cell.name, "title": v.cell.title(v.params), "designer": v.designer,
        "origin": v.origin, "spec": str(v.spec.path.resolve()), "mode": mode, "kit": kit.name,
        "params": v.values,
        "conditions": {p.name: v.spec.conditions[p.name] for p in v.cell.conditions},
        "condition_units": {p.name: p.unit for p in v.cell.conditions},
        "notes": list(v.notes) + v.cell.notes(kit, v.params, v.spec.conditions),
        "gds": str(run.gds) if run.gds else None, "image": image, "layout": v.cell.has_layout,
        "signoff": run.signoff, "errors": run.errors, "netlists": run.netlists,
        "figures": [f.to_dict() for f in run.figures],
        "plots": plots,
        "sections": v.cell.datasheet_lines(v.params, run.figures, plots) if run.figures else [],
    }


def write_results(kit: Kit, runs: dict[str, CellRun], mode: str, build: Path, datasheet_dir: Path,
                  progress: Progress, prov: dict, figures_dir: Path | None = None) -> dict[str, dict]:
    """results/<variant>.json, a picture of each layout, and one datasheet per cell type;
    with `figures_dir` (a full run of default cells: make), each variant's row figures
    for the committed evidence (evidence.py)."""
    from .render import layout_png   # matplotlib and klayout.lay only where pictures are made

    results_dir = build / "results"
    results_dir.mkdir(parents=True, exist_ok=True)
    # A results folder holds one run: a cell of an earlier run into the same folder
    # must not stand in this run's verdicts.
    for old in results_dir.glob("*.json"):
        old.unlink()
    out = {}
    for name, run in runs.items():
        v = run.variant
        image = None
        if run.gds is not None:
            def picture(run=run, v=v) -> str:
                marks = [(m.x, m.y, m.text) for m in run.marks]
                return layout_png(kit, run.gds, v.name, datasheet_dir / f"{v.name}.png",
                                  v.cell.title(v.params), marks).name
            image, err = timed(progress, name, "picture", picture)
            if err:
                run.errors.append(err)
        plots: list[str] = []
        if makes_plots(v.cell):
            def draw_plots(run=run, v=v) -> list[str]:
                return v.cell.plots(v.params, run.folder, run.figures, datasheet_dir)
            made, err = timed(progress, name, "plots", draw_plots)
            if err:
                run.errors.append(err)
            plots = made or []
        d = results_dict(run, mode, kit, image, prov, plots)
        (results_dir / f"{name}.json").write_text(json.dumps(d, indent=1) + "\n")
        out[name] = d
    t0 = time.monotonic()
    write_pages(runs, out, datasheet_dir, progress, prov, figures_dir)
    progress.done("all", f"datasheets ({len({r.variant.cell.name for r in runs.values()})})", time.monotonic() - t0)
    return out


def write_pages(runs: dict[str, CellRun], out: dict[str, dict], datasheet_dir: Path, progress: Progress,
                prov: dict, figures_dir: Path | None = None) -> None:
    """One datasheet per cell type and, with `figures_dir`, each variant's committed row
    figures; a committed page is kept as it was when a step of its cell could not run."""
    by_type: dict[str, list[str]] = {}
    for name, run in runs.items():
        by_type.setdefault(run.variant.cell.name, []).append(name)
    for cell_name, names in by_type.items():
        spec = runs[names[0]].variant.spec
        designer = all(runs[n].variant.designer for n in names)
        broken = [n for n in names if runs[n].errors]
        if figures_dir is not None and broken:
            # the committed page and figures are the product's record: a run in which a
            # step could not run leaves them as they were (its verdicts say why)
            progress.note(f"{cell_name}: datasheet and committed figures kept as they were: "
                          f"{', '.join(broken)} had a step that could not run")
            continue
        write_datasheet(spec, {n: out[n] for n in names}, datasheet_dir / f"{cell_name}.md", only_given=designer)
        if figures_dir is not None:
            for n in names:
                write_evidence(figures_dir, n, cell_name, out[n]["design_digest"], prov,
                               row_figures(spec, runs[n].figures))


# --- the whole run -----------------------------------------------------------------

def run_variants(variants: list[Variant], mode: str = "short", build: Path | None = None,
                 jobs: int | None = None, kit: Kit | None = None, datasheet_dir: Path | None = None,
                 steps: tuple[str, ...] = SIGNOFF_KEYS, simulate: bool = True,
                 out: Callable[[str], None] = print, cache: Cache | None = None, command: str = "",
                 figures_dir: Path | None = None) -> dict[str, CellRun]:
    """Build, sign off and (with `simulate`) simulate `variants`; write their results,
    pictures and datasheets (into `datasheet_dir`, default <build>/datasheets), and with
    `figures_dir` the figures the verdicts read (a full run of the default cells only:
    what a short run's missing points are judged on).  Steps whose inputs are unchanged
    come from `cache` (default: build/cache, see cache.py).  `command` is recorded in
    the results as the command that made them."""
    cache = cache if cache is not None else Cache.default()
    if mode not in MODES:
        raise ParameterError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    if figures_dir is not None and (mode != "full" or any(v.designer for v in variants) or not simulate):
        raise ParameterError("committed figures come from a simulated full run of the default cells only")
    kit = kit or load_kit()
    # never more tool runs than the cores this process may use
    jobs = min(jobs or default_jobs(), available_cores())
    build = Path(build or ROOT / "build" / mode).resolve()
    datasheet_dir = Path(datasheet_dir or build / "datasheets").resolve()
    runs = {v.name: CellRun(v, build / v.name) for v in variants}
    tasks = [t for run in runs.values() for t in sim_tasks(run, mode)] if simulate else []
    # devices, layouts, sign-off, simulations, pictures and the datasheets: the total
    # is known before the first line
    plotting = sum(1 for run in runs.values() if makes_plots(run.variant.cell))
    pictures = sum(1 for run in runs.values() if run.variant.cell.has_layout)
    total = 1 + len(runs) + signoff_count(runs, steps, mode) + (len(tasks) + pictures + plotting + 1
                                                               if simulate else 0)
    # what the run is made from, before it writes anything (its own outputs would count
    # as uncommitted changes)
    prov = provenance(kit, ROOT, command)
    progress = Progress(total, out, [v.name for v in variants])
    out(f"avidcells: {len(variants)} cell(s), {mode} run, {jobs} job(s), {total} steps, in {build}")
    build_cells(kit, runs, build, progress, cache)
    signoff_cells(kit, runs, mode, steps, jobs, progress, cache)
    if simulate:
        simulate_cells(kit, tasks, jobs, progress, cache)
        write_results(kit, runs, mode, build, datasheet_dir, progress, prov,
                      Path(figures_dir).resolve() if figures_dir is not None else None)
    return runs
