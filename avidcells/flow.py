"""The flow from variants to verdicts, for any registered cell:

  variants -> devices (Magic, one run for all) -> layouts (klayout.db) -> GDS
  -> DRC (KLayout + Magic), LVS (Magic + xschem + netgen), geometry (the cell's own),
     R+C extraction per corner style
  -> benches pre- and post-layout (ngspice) -> figures -> results, datasheets, verdicts.

The flow reaches a cell only through its interface (cells/base.py) and never names
one.  Runs come in two forms: `full` (every corner at every temperature) and `short`
(CI: the spec's short list).  Each step works in a folder of its own under the run's
folder; tool runs share at most `jobs` cores, and each finished step prints a
progress line.
"""

from __future__ import annotations

import json
import os
import threading
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells.base import Variant
from .datasheet import write_datasheet
from .errors import AvidError, ParameterError, ToolError
from .kit import Kit, load_kit
from .layout import write_gds
from .magic import generate_devices
from .provenance import provenance
from .signoff import (CHECKS, SIGNOFF_KEYS, extract_lvs, extract_rc, klayout_drc, magic_drc, netgen_lvs,
                      style_code, xschem_netlist)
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

    def done(self, cell: str, step: str, seconds: float, status: str = "done") -> None:
        with self.lock:
            self.count += 1
            width = len(str(self.total))
            self.out(f"[{self.count:>{width}}/{self.total}] {cell:<{self.width}} {step:<24} {status:<8} "
                     f"{seconds:6.1f} s   (run {time.monotonic() - self.start:5.0f} s)")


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
    progress.done(cell, step, time.monotonic() - t0)
    return result, None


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

def build_cells(kit: Kit, runs: dict[str, CellRun], build: Path, progress: Progress) -> None:
    """The unit devices of every cell (one Magic run), then each layout's GDS and
    xschem views.  A cell whose layout fails keeps its error and is not signed off."""
    t0 = time.monotonic()
    units = [u for run in runs.values() for u in run.variant.cell.devices(run.variant.params)]
    device_gds = generate_devices(kit, units, build / "devices")
    progress.done("all", f"devices ({len(set(units))})", time.monotonic() - t0)
    for run in runs.values():
        v = run.variant

        def draw(v=v, run=run) -> Path:
            gds = run.folder / "layout" / f"{v.name}.gds"
            write_gds(v.cell.layout(kit, v.params, device_gds), gds)
            xdir = run.folder / "xschem"
            xdir.mkdir(parents=True, exist_ok=True)
            (xdir / f"{v.name}.sch").write_text(v.cell.schematic(v.params))
            (xdir / f"{v.name}.sym").write_text(v.cell.symbol(v.params))
            run.sch = xdir / f"{v.name}.sch"
            return gds

        run.gds, err = timed(progress, v.name, "layout", draw)
        if err:
            run.errors.append(err)


# --- sign-off ----------------------------------------------------------------------

def _check_steps(kit: Kit, run: CellRun) -> dict[str, Callable[[], dict]]:
    v, folder, gds = run.variant, run.folder, run.gds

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
        run.marks = chk.marks
        return {"passed": chk.passed, "summary": chk.summary, "problems": list(chk.problems), **chk.details}

    return {"drc_klayout": drc_k, "drc_magic": drc_m, "lvs": lvs, "geometry": geometry}


def signoff_count(runs: dict[str, CellRun], steps: tuple[str, ...], mode: str) -> int:
    n = 0
    for run in runs.values():
        n += sum(1 for k in CHECKS if k in steps)
        if "pex" in steps:
            n += 1 + len(rc_styles(run.variant.spec, mode))   # the pre-layout netlist and each style
    return n


def signoff_cells(kit: Kit, runs: dict[str, CellRun], mode: str, steps: tuple[str, ...], jobs: int,
                  progress: Progress) -> None:
    """Sign-off `steps` of every built cell, `jobs` tool runs at a time."""
    work: list[tuple[CellRun, str, Callable]] = []
    for run in runs.values():
        if run.gds is None:
            continue
        checks = _check_steps(kit, run)
        work += [(run, k, checks[k]) for k in CHECKS if k in steps]
        if "pex" in steps:
            work.append((run, "netlist pre", lambda run=run: xschem_netlist(
                kit, run.sch, run.folder / "sim_netlist", lvs=False)))
            for s in rc_styles(run.variant.spec, mode):
                work.append((run, f"pex {s}", lambda run=run, s=s: extract_rc(
                    kit, run.gds, run.name, s, run.folder / "pex" / style_code(s))))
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
            else:
                run.netlists[f"post:{key.split(' ', 1)[1]}"] = str(result)
    if "pex" in steps:
        for run in runs.values():
            styles = rc_styles(run.variant.spec, mode)
            got = [s for s in styles if f"post:{s}" in run.netlists]
            missing = [s for s in styles if s not in got]
            # extract_rc raises unless the style switched and the netlist holds R, C and devices
            run.signoff["pex"] = {"passed": run.gds is not None and not missing,
                                  "summary": ("R+C netlists: " + ", ".join(got)) if not missing
                                  else "no R+C netlist in " + ", ".join(missing)}


# --- simulation --------------------------------------------------------------------

@dataclass(frozen=True)
class SimTask:
    run: CellRun
    view: str
    corner: str
    temps: tuple[float, ...]
    rc: str
    mc_runs: int

    @property
    def label(self) -> str:
        temps = ",".join(f"{t:g}" for t in self.temps) + " C" if self.temps else ""
        mc = f" +MC{self.mc_runs}" if self.mc_runs else ""
        return f"sim {self.view} {self.corner} {temps}{mc}".strip()


def sim_tasks(run: CellRun, mode: str) -> list[SimTask]:
    """One task per (view, corner): its benches run in one worker, one process at a
    time; the Monte Carlo rides with its corner's task, or has one of its own."""
    spec = run.variant.spec
    c = spec.conditions
    mc = c["monte_carlo"]
    plan = run_plan(spec, mode)
    if mc["corner"] not in dict(plan):
        plan.append((mc["corner"], ()))
    tasks = []
    for view in run.variant.cell.views:
        for corner, temps in plan:
            style = c["rc"][corner] if view == "post" else ""
            tasks.append(SimTask(run, view, corner, temps, style, mc["runs"] if corner == mc["corner"] else 0))
    return tasks


def _dut(task: SimTask) -> Path:
    key = "pre" if task.view == "pre" else f"post:{task.rc}"
    if key not in task.run.netlists:
        raise ToolError(f"no {key} netlist (its extraction failed)")
    return Path(task.run.netlists[key])


def simulate_cells(kit: Kit, tasks: list[SimTask], jobs: int, progress: Progress) -> None:
    # a cell that could not be drawn has nothing to simulate; its tasks still count
    for t in tasks:
        if t.run.gds is None:
            progress.done(t.run.name, t.label, 0.0, "skipped")
    # the slow post-layout tasks first, so the pool ends together
    tasks = sorted((t for t in tasks if t.run.gds is not None), key=lambda t: t.view != "post")

    def one(task: SimTask) -> list[Figure]:
        v = task.run.variant
        return v.cell.simulate(kit, v.params, v.spec.conditions, _dut(task), task.view, task.corner,
                               task.temps, task.rc, task.run.folder / "sim" / task.view / task.corner,
                               task.mc_runs)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [(t, pool.submit(timed, progress, t.run.name, t.label, one, t)) for t in tasks]
        for t, f in futs:
            figs, err = f.result()
            if err:
                t.run.errors.append(err)
            else:
                t.run.figures.extend(figs)


# --- results -----------------------------------------------------------------------

def results_dict(run: CellRun, mode: str, kit: Kit, image: str | None, prov: dict) -> dict:
    v = run.variant
    return {
        "provenance": prov,
        "cell": v.name, "type": v.cell.name, "title": v.cell.title(v.params), "designer": v.designer,
        "origin": v.origin, "spec": str(v.spec.path.resolve()), "mode": mode, "kit": kit.name,
        "params": v.values,
        "conditions": {p.name: v.spec.conditions[p.name] for p in v.cell.conditions},
        "condition_units": {p.name: p.unit for p in v.cell.conditions},
        "notes": list(v.notes) + v.cell.notes(kit, v.params, v.spec.conditions),
        "gds": str(run.gds) if run.gds else None, "image": image,
        "signoff": run.signoff, "errors": run.errors, "netlists": run.netlists,
        "figures": [f.to_dict() for f in run.figures],
    }


def write_results(kit: Kit, runs: dict[str, CellRun], mode: str, build: Path, datasheet_dir: Path,
                  progress: Progress, prov: dict) -> dict[str, dict]:
    """results/<variant>.json, a picture of each layout, and one datasheet per cell type."""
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
        d = results_dict(run, mode, kit, image, prov)
        (results_dir / f"{name}.json").write_text(json.dumps(d, indent=1) + "\n")
        out[name] = d
    t0 = time.monotonic()
    by_type: dict[str, list[str]] = {}
    for name, run in runs.items():
        by_type.setdefault(run.variant.cell.name, []).append(name)
    for cell_name, names in by_type.items():
        spec = runs[names[0]].variant.spec
        designer = all(runs[n].variant.designer for n in names)
        write_datasheet(spec, {n: out[n] for n in names}, datasheet_dir / f"{cell_name}.md", only_given=designer)
    progress.done("all", f"datasheets ({len(by_type)})", time.monotonic() - t0)
    return out


# --- the whole run -----------------------------------------------------------------

def run_variants(variants: list[Variant], mode: str = "short", build: Path | None = None,
                 jobs: int | None = None, kit: Kit | None = None, datasheet_dir: Path | None = None,
                 steps: tuple[str, ...] = SIGNOFF_KEYS, simulate: bool = True,
                 out: Callable[[str], None] = print) -> dict[str, CellRun]:
    """Build, sign off and (with `simulate`) simulate `variants`; write their results,
    pictures and datasheets (into `datasheet_dir`, default <build>/datasheets)."""
    if mode not in MODES:
        raise ParameterError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    kit = kit or load_kit()
    # never more tool runs than the cores this process may use
    jobs = min(jobs or default_jobs(), available_cores())
    build = Path(build or ROOT / "build" / mode).resolve()
    datasheet_dir = Path(datasheet_dir or build / "datasheets").resolve()
    runs = {v.name: CellRun(v, build / v.name) for v in variants}
    tasks = [t for run in runs.values() for t in sim_tasks(run, mode)] if simulate else []
    # devices, layouts, sign-off, simulations, pictures and the datasheets: the total
    # is known before the first line
    total = 1 + len(runs) + signoff_count(runs, steps, mode) + (len(tasks) + len(runs) + 1 if simulate else 0)
    # what the run is made from, before it writes anything (its own outputs would count
    # as uncommitted changes)
    prov = provenance(kit, ROOT)
    progress = Progress(total, out, [v.name for v in variants])
    out(f"avidcells: {len(variants)} cell(s), {mode} run, {jobs} job(s), {total} steps, in {build}")
    build_cells(kit, runs, build, progress)
    signoff_cells(kit, runs, mode, steps, jobs, progress)
    if simulate:
        simulate_cells(kit, tasks, jobs, progress)
        write_results(kit, runs, mode, build, datasheet_dir, progress, prov)
    return runs
