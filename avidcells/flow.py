"""The flow from the specification's parameters to verdicts, for the mirror cells:

  spec variants -> devices (Magic) -> mirror layout (klayout.db) -> GDS
  -> DRC (KLayout + Magic), LVS (Magic + xschem + netgen), geometry, R+C extraction
  -> benches pre- and post-layout (ngspice) -> figures -> spec verdicts, datasheet.

Runs come in two forms: `full` (every corner at every temperature) and `short` (CI:
the spec's short list).  Each step works in a folder of its own under the build folder;
tool runs share at most `jobs` cores.
"""

from __future__ import annotations

import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells.mirror import MirrorParams, build_mirror, mirror_params, mirror_schematic, mirror_symbol
from .datasheet import write_datasheet
from .errors import ParameterError
from .kit import Kit, load_kit
from .magic import generate_devices
from .signoff import extract_lvs, extract_rc, klayout_drc, magic_drc, netgen_lvs, style_code, xschem_netlist
from .signoff.geometry import check_mirror_geometry
from .sim.mirror import available_cores, run_mirror_benches
from .spec import SPEC_DIR, Figure, Spec, format_not_met, format_stretch, load_all, load_spec, not_yet_met

MODES = ("short", "full")
ROOT = Path(__file__).resolve().parent.parent


def default_jobs() -> int:
    """The cores this process may use, or fewer when AVID_JOBS says so."""
    return max(1, min(available_cores(), int(os.environ.get("AVID_JOBS", str(available_cores())))))


def mirror_variants(kit: Kit, spec: Spec, names: list[str] | None = None) -> list[MirrorParams]:
    out = []
    for name, v in spec.variants.items():
        if names and name not in names:
            continue
        out.append(mirror_params(kit, name, v["kind"], v["w"], v["l"], nf=v.get("nf", 1), n=v["n"]))
    if names:
        unknown = set(names) - {p.name for p in out}
        if unknown:
            raise ParameterError(f"no mirror variant named {sorted(unknown)} in {spec.path}")
    return out


def run_plan(spec: Spec, mode: str) -> list[tuple[str, tuple[float, ...]]]:
    """(corner, temperatures) pairs a run covers, in the spec's corner order."""
    if mode not in MODES:
        raise ParameterError(f"mode must be one of {MODES}, got {mode!r}")
    c = spec.conditions
    if mode == "full":
        return [(corner, tuple(float(t) for t in c["temps"])) for corner in c["corners"]]
    plan: dict[str, list[float]] = {}
    for corner, temp in c["short"]:
        plan.setdefault(corner, []).append(float(temp))
    return [(corner, tuple(ts)) for corner, ts in plan.items()]


@dataclass
class CellRun:
    params: MirrorParams
    folder: Path
    gds: Path | None = None
    signoff: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)   # "pre" -> path; "post:<style>" -> path
    figures: list[Figure] = field(default_factory=list)

    @property
    def signoff_passed(self) -> bool:
        return all(self.signoff.get(k, {}).get("passed") for k in SIGNOFF_KEYS)


def signoff_cell(kit: Kit, run: CellRun, styles: list[str], jobs: int,
                 steps: tuple[str, ...] = ("drc_klayout", "drc_magic", "lvs", "geometry", "pex")) -> None:
    """Sign-off `steps` of one built cell (DRC, LVS, geometry, extraction and the
    pre-layout netlist with it), `jobs` tool runs at a time."""
    p, folder, gds = run.params, run.folder, run.gds
    xdir = folder / "xschem"
    xdir.mkdir(parents=True, exist_ok=True)
    sch = xdir / f"{p.name}.sch"
    sch.write_text(mirror_schematic(p))
    (xdir / f"{p.name}.sym").write_text(mirror_symbol(p))

    def lvs() -> dict:
        lay = extract_lvs(kit, gds, p.name, folder / "lvs")
        ref = xschem_netlist(kit, sch, folder / "lvs")
        rep = netgen_lvs(kit, lay, p.name, ref, p.name, folder / "lvs")
        return {"passed": rep.clean, "summary": rep.summary(), "problems": list(rep.problems)}

    def drc_k() -> dict:
        rep = klayout_drc(kit, gds, p.name, folder / "drc")
        return {"passed": rep.clean, "summary": rep.summary(), "categories": rep.categories, "errors": rep.errors}

    def drc_m() -> dict:
        rep = magic_drc(kit, gds, p.name, folder / "drc")
        return {"passed": rep.clean, "summary": rep.summary(), "errors": rep.errors}

    def geometry() -> dict:
        rep = check_mirror_geometry(kit, gds, p.name, p.kind, p.n)
        return {"passed": rep.passed, "summary": rep.summary(), "problems": rep.problems}

    def pre_netlist() -> Path:
        return xschem_netlist(kit, sch, folder / "sim_netlist", lvs=False)

    def pex(style: str) -> Path:
        return extract_rc(kit, gds, p.name, style, folder / "pex" / style_code(style))

    checks = {"drc_klayout": drc_k, "drc_magic": drc_m, "lvs": lvs, "geometry": geometry}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {k: pool.submit(f) for k, f in checks.items() if k in steps}
        pre = pool.submit(pre_netlist) if "pex" in steps else None
        pex_futs = {s: pool.submit(pex, s) for s in styles} if "pex" in steps else {}
        for key, f in futs.items():
            run.signoff[key] = f.result()
        if pre is not None:
            run.netlists["pre"] = str(pre.result())
        for s, f in pex_futs.items():
            run.netlists[f"post:{s}"] = str(f.result())
    if "pex" in steps:
        # extract_rc raises unless the style switched and the netlist holds R, C and devices
        run.signoff["pex"] = {"passed": True, "summary": "R+C netlists: " + ", ".join(styles)}


def sim_tasks(spec: Spec, run: CellRun, mode: str, views: tuple[str, ...]) -> list[tuple]:
    """One task per (view, corner): its benches run in one worker, one process at a time."""
    c = spec.conditions
    tasks = []
    for view in views:
        for corner, temps in run_plan(spec, mode):
            style = c["rc"][corner]
            dut = Path(run.netlists["pre"] if view == "pre" else run.netlists[f"post:{style}"])
            tasks.append((run, view, corner, temps, style, dut))
    return tasks


def run_sim_task(kit: Kit, spec: Spec, task: tuple) -> list[Figure]:
    run, view, corner, temps, style, dut = task
    c = spec.conditions
    mc = c["monte_carlo"]
    p = run.params
    figs = run_mirror_benches(
        kit, dut, p.name, p.n, p.kind, [corner], list(temps), run.folder / "sim" / view / corner,
        vdd=c["supply"], iref=c["iref"], vout=c["vout"],
        mc_runs=mc["runs"] if corner == mc["corner"] else 0, seed_base=mc["seed_base"],
        jobs=1, mc_corner=mc["corner"], mc_temp=mc["temp"], vstep=c["sweep_step"],
        compliance_drop=c["compliance_drop"])
    return [Figure(f.name, f.value, view, f.corner, f.temp, style if view == "post" else "", f.seed)
            for f in figs]


def results_dict(run: CellRun, mode: str, kit: Kit, image: str | None = None) -> dict:
    p = run.params
    d = {"cell": p.name, "spec": "mirror", "mode": mode, "kit": kit.name,
         "params": {"kind": p.kind, "w": p.unit.w, "l": p.unit.l, "nf": p.unit.nf, "n": p.n},
         "gds": str(run.gds) if run.gds else None, "signoff": run.signoff,
         "netlists": run.netlists, "figures": [f.to_dict() for f in run.figures]}
    if image:
        d["image"] = image
    return d


def load_results(folder: Path) -> dict[str, dict]:
    out = {}
    for f in sorted(Path(folder).glob("*.json")):
        d = json.loads(f.read_text())
        out[d["cell"]] = d
    return out


def figures_by_variant(results: dict[str, dict]) -> dict[str, tuple[list[Figure], bool]]:
    return {name: ([Figure.from_dict(x) for x in d.get("figures", [])], bool(d.get("signoff")))
            for name, d in results.items()}


def build_cells(kit: Kit, spec: Spec, build: Path, names: list[str] | None) -> dict[str, CellRun]:
    """Generate the unit devices (one Magic run for all) and draw each mirror's GDS."""
    params = mirror_variants(kit, spec, names)
    cache = build / "devices"
    generate_devices(kit, [p.unit for p in params], cache)
    runs = {}
    for p in params:
        run = CellRun(p, build / p.name)
        run.gds = build_mirror(kit, p, run.folder / "layout", cache).gds
        runs[p.name] = run
    return runs


def run_signoff(steps: tuple[str, ...], mode: str = "full", build: Path | None = None,
                names: list[str] | None = None, jobs: int | None = None) -> dict[str, CellRun]:
    """The make targets gds, drc, lvs, geometry and pex: build the cells and run `steps`."""
    kit = load_kit()
    spec = load_spec(SPEC_DIR / "mirror.yaml")
    build = Path(build or ROOT / "build" / mode).resolve()
    runs = build_cells(kit, spec, build, names)
    styles = sorted({spec.conditions["rc"][corner] for corner, _ in run_plan(spec, mode)})
    for run in runs.values():
        signoff_cell(kit, run, styles, jobs or default_jobs(), steps)
    return runs


def run_mirrors(mode: str = "short", build: Path | None = None, names: list[str] | None = None,
                jobs: int | None = None, kit: Kit | None = None, spec_path: Path | None = None,
                datasheet_dir: Path | None = None, images: bool = False) -> dict[str, CellRun]:
    """Build, sign off and simulate the mirror variants; write results and a datasheet."""
    kit = kit or load_kit()
    jobs = jobs or default_jobs()
    spec = load_spec(spec_path or SPEC_DIR / "mirror.yaml")
    build = Path(build or ROOT / "build" / mode).resolve()
    styles = sorted({spec.conditions["rc"][corner] for corner, _ in run_plan(spec, mode)})
    runs = build_cells(kit, spec, build, names)
    for run in runs.values():
        signoff_cell(kit, run, styles, jobs)
    tasks = [t for run in runs.values() for t in sim_tasks(spec, run, mode, ("pre", "post"))]
    # the slow post-layout sweeps first, so the pool ends together
    tasks.sort(key=lambda t: t[1] != "post")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, figs in zip(tasks, pool.map(lambda t: run_sim_task(kit, spec, t), tasks)):
            task[0].figures.extend(figs)
    results_dir = build / "results"
    results_dir.mkdir(parents=True, exist_ok=True)
    all_results = {}
    for name, run in runs.items():
        image = None
        if images and datasheet_dir is not None:
            from .render import layout_png
            image = layout_png(run.gds, name, Path(datasheet_dir) / f"{name}.png").name
        d = results_dict(run, mode, kit, image)
        (results_dir / f"{name}.json").write_text(json.dumps(d, indent=1) + "\n")
        all_results[name] = d
    write_datasheet(spec, all_results, (Path(datasheet_dir) if datasheet_dir else build / "datasheets") / "mirror.md")
    return runs


SIGNOFF_KEYS = ("drc_klayout", "drc_magic", "lvs", "geometry", "pex")


def signoff_failures(results_dir: Path) -> list[str]:
    """'<cell> <check>' for each sign-off step that failed or is missing in a results folder."""
    out = []
    for name, d in load_results(results_dir).items():
        for key in SIGNOFF_KEYS:
            if not d.get("signoff", {}).get(key, {}).get("passed"):
                out.append(f"{name} {key}")
    return out


def report(results_dir: Path, spec_dir: Path = SPEC_DIR) -> tuple[str, int]:
    """Sign-off lines, the not-yet-met list and the stretch rows; and how many binding
    rows are not met."""
    results = load_results(results_dir)
    specs = load_all(spec_dir)
    lines = []
    for name, d in results.items():
        for key, s in d.get("signoff", {}).items():
            lines.append(f"{name:<14} {key:<12} {'PASS' if s.get('passed') else 'FAIL'}  {s.get('summary', '')}")
    items = not_yet_met(specs, figures_by_variant(results))
    lines += ["", format_stretch(specs, figures_by_variant(results)), "", format_not_met(items)]
    return "\n".join(lines), len(items)
