"""One cell interface for the whole flow, and the designer's command line.

The flow, the report, the datasheet writer and the command line reach cells only
through the registry; every registered cell gives the whole interface; a designer's
variant is built, signed off and simulated from one command into its own folder, with
progress, one verdict line and an exit code that follows it; the default cells' figures
stay those of the committed datasheets."""

from __future__ import annotations

import ast
import contextlib
import hashlib
import io
import json
import re
from pathlib import Path

import pytest

from avidcells.__main__ import main
from avidcells.cells import CELLS, get_cell
from avidcells.datasheet import read_tables
from avidcells.flow import ROOT
from avidcells.spec import SPEC_DIR, load_spec
from avidcells.variants import cell_spec, default_variants

# Modules downstream of the cells: they may name no cell, only the registry.
GENERIC = ("flow.py", "report.py", "datasheet.py", "variants.py", "__main__.py", "spec.py", "render.py",
           "provenance.py", "signoff/drc.py", "signoff/lvs.py", "signoff/extract.py", "signoff/geometry.py",
           "signoff/files.py", "signoff/matching.py", "cache.py", "sweep.py", "schematic.py")


def _strings_and_imports(path: Path):
    tree = ast.parse(path.read_text())
    docstrings = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.ClassDef, ast.AsyncFunctionDef)):
            body = getattr(node, "body", [])
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant):
                docstrings.add(id(body[0].value))
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            yield "import", node.module or ""
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docstrings:
            yield "string", node.value


@pytest.mark.parametrize("module", GENERIC)
def test_downstream_modules_name_no_cell(module):
    path = ROOT / "avidcells" / module
    for kind, text in _strings_and_imports(path):
        for cell in CELLS:
            if kind == "import":
                assert not re.search(rf"\b{cell}\b", text), f"{module} imports {text}"
            else:
                assert not re.search(rf"\b{cell}\b", text), f"{module} names cell {cell}: {text!r}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_registered_cell_gives_the_interface(kit, name):
    cell = get_cell(name)
    assert cell.name == name and cell.params and set(cell.views) <= {"pre", "post"}
    spec = cell_spec(kit, cell)                      # its table, with every condition its benches need
    assert spec.path == SPEC_DIR / f"{name}.yaml"
    variants = default_variants(kit, cells=[name])
    assert variants, f"{name} has no default variant"
    for v in variants:
        assert v.cell is cell and not v.designer
        # a cell without devices (a ring, a strap) has nothing to simulate: no bench, no view
        assert (cell.devices(v.params) or not cell.views) and cell.title(v.params).startswith(v.name)
        assert "C {" in cell.schematic(v.params) and "B 5" in cell.symbol(v.params)
        # a designer's variant of the same values gets a name that encodes its size
        assert re.fullmatch(r"\w+", cell.default_name(v.values))


# ------------------------------------------------------------ default cells: figures unchanged

def test_short_run_figures_match_the_committed_datasheet(short_run):
    """The default cells' figures stay those of the committed datasheet (0.1 %): a change
    that moves a figure must regenerate the datasheet with `make`."""
    checked = 0
    by_type: dict[str, dict] = {}
    for name, result in short_run["results"].items():
        spec = load_spec(Path(result["spec"]))
        if not spec.rows:
            continue   # a cell judged by its sign-off alone prints no figure
        page = by_type.setdefault(result["type"], read_tables((ROOT / "datasheets" / f"{result['type']}.md").read_text()))
        assert name in page, f"{name} is not in datasheets/{result['type']}.md"
        for row in spec.rows:
            pts = page[name].get(row.id, {})
            for f in result["figures"]:
                if f["figure"] != row.figure or "seed" in f:
                    continue
                key = (f["corner"], float(f["temp"]))
                if key not in pts or f["view"] not in pts[key]:
                    continue
                want = pts[key][f["view"]]
                got = row.to_unit(abs(f["value"]) if row.use_abs else f["value"])
                assert got == pytest.approx(want, rel=1e-3, abs=1e-9), (name, row.id, key, f["view"])
                checked += 1
    assert checked >= 40


# ------------------------------------------------------------ the designer's command line

DESIGNER = ["run", "mirror", "--kind", "nfet", "--w", "3", "--l", "8", "--nf", "2", "--n", "6",
            "--vout", "1.6", "--mode", "short"]
DESIGNER_NAME = "mirror_n_w3_l8_nf2_x6"


def _digest(folder: Path) -> dict[str, str]:
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.iterdir()) if p.is_file()}


@pytest.fixture(scope="module")
def designer_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("designer") / "run"
    # a result left by an earlier run into the same folder must not join this run's verdicts
    (out / "results").mkdir(parents=True)
    (out / "results" / "mirror_stale.json").write_text(json.dumps({"cell": "mirror_stale", "designer": True}))
    before = _digest(ROOT / "datasheets")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        code = main(DESIGNER + ["--out", str(out)])
    lines = buf.getvalue().splitlines()
    return {"out": out, "code": code, "lines": lines, "before": before}


def test_designer_variant_from_one_command(designer_run):
    """A designer's 1:6 NMOS at W 3 L 8 nf 2: signed off, simulated, one verdict line, and
    the exit code follows it (its mismatch row misses the 2 % limit before layout: the hand
    analysis says 2.6 %; the extracted run's own 40 samples land either side of it)."""
    lines = designer_run["lines"]
    verdicts = [ln for ln in lines if ln.startswith("VERDICT ")]
    assert not (designer_run["out"] / "results" / "mirror_stale.json").exists()
    assert verdicts == [ln for ln in lines if ln.startswith(f"VERDICT {DESIGNER_NAME}: ")] and len(verdicts) == 1
    v = verdicts[0]
    for step in ("drc_klayout", "drc_magic", "lvs", "geometry", "pex"):
        assert f"{step} PASS" in v
    assert re.search(r"mismatch_sigma pre: [\d.]+ % MISSED at 1 of 1 points; post: [\d.]+ % (met|MISSED at 1 of 1 "
                     r"points) \(limit <= 2 %\)", v), v
    assert re.search(r"ratio_error_typ met pre [\d.]+, post [\d.]+ % \(limit \|x\| <= 2 %\)", v), v
    # a short run measures three of the fifteen points of the rows over corners
    assert re.search(r"ratio_error_corners pre: [\d.]+ % met at 3 of 15 points; 12 not measured in this run; "
                     r"post: [\d.]+ % met at 3 of 15 points", v), v
    assert v.startswith(f"VERDICT {DESIGNER_NAME}: FAIL")
    assert designer_run["code"] == 1


def test_designer_run_writes_its_own_folder_only(designer_run):
    out = designer_run["out"]
    assert (out / DESIGNER_NAME / "layout" / f"{DESIGNER_NAME}.gds").is_file()
    assert (out / DESIGNER_NAME / "xschem" / f"{DESIGNER_NAME}.sch").is_file()
    assert (out / "datasheets" / f"{DESIGNER_NAME}.png").is_file()
    page = (out / "datasheets" / "mirror.md").read_text()
    assert f"## {DESIGNER_NAME}" in page and "## mirror_nmos" not in page
    # provenance: date, commit, every tool's version and the kit
    for word in ("- Made: 20", "- Commit: ", "magic 8.", "netgen 1.", "ngspice ", "klayout 0.", "xschem 3.",
                 "- Kit: sky130A"):
        assert word in page, word
    assert "Conditions: supply 3.3 V, iref 250 nA, vout 1.6 V" in page
    result = json.loads((out / "results" / f"{DESIGNER_NAME}.json").read_text())
    assert result["designer"] and result["params"] == {"kind": "nfet", "w": 3.0, "l": 8.0, "nf": 2, "n": 6}
    assert result["conditions"]["vout"] == 1.6
    # the committed datasheets are untouched
    assert _digest(ROOT / "datasheets") == designer_run["before"]


def test_designer_conditions_reach_the_benches(designer_run):
    setups = sorted((designer_run["out"] / DESIGNER_NAME / "sim").glob("*/*/*/*/setup.spice"))
    assert setups
    for s in setups:
        assert re.search(r"^\.param vout=1\.6\b", s.read_text(), re.M), s


def test_designer_run_prints_one_progress_line_per_step(designer_run):
    steps = [ln for ln in designer_run["lines"] if re.match(r"\[\s*\d+/\d+\] ", ln)]
    counts = [tuple(map(int, re.match(r"\[\s*(\d+)/(\d+)\]", ln).groups())) for ln in steps]
    total = counts[0][1]
    assert [k for k, _ in counts] == list(range(1, total + 1)) and {n for _, n in counts} == {total}
    # every simulation task names its view and corner, with its seconds
    sims = [ln for ln in steps if " sim " in ln]
    assert len(sims) == 2 * 3 and all(re.search(r"\d+\.\d s", ln) for ln in sims)
    # the mirror's Monte Carlo set is tt 27 C: it rides with that corner's task, and says so
    mc = [ln for ln in sims if "+MC" in ln]
    assert len(mc) == 2 and all(re.search(r" sim (pre|post) tt 27 C \+MC40 27 C ", ln) for ln in mc), mc


def test_report_of_a_designer_folder_repeats_the_verdict(designer_run, capsys):
    code = main(["report", "--results", str(designer_run["out"] / "results")])
    out = capsys.readouterr().out
    assert code == designer_run["code"] == 1
    verdict = [ln for ln in out.splitlines() if ln.startswith("VERDICT ")]
    assert verdict == [ln for ln in designer_run["lines"] if ln.startswith("VERDICT ")]
    assert "NOT-YET-MET" not in out            # the project's list is not a designer's business


# ------------------------------------------------------------ a cell without benches

def test_a_cell_without_benches_runs_through_the_flow_report_and_datasheet(kit, tmp_path):
    """A registered cell with no device, no bench and no spec rows (a ring, a strap) is
    built and signed off; extraction is not applicable and says so; nothing simulates;
    the report's verdict and the datasheet page stand on its sign-off alone."""
    from avidcells.flow import run_variants
    from avidcells.report import load_results, report

    cell = next((c for c in CELLS.values() if not c.views), None)
    # the registry holds bench-less cells (the rings, the straps): without one this test checks nothing
    assert cell is not None, f"no registered cell is without benches: {sorted(CELLS)}"
    variant = default_variants(kit, cells=[cell.name])[0]
    assert not cell_spec(kit, cell).rows
    lines: list[str] = []
    runs = run_variants([variant], "short", tmp_path / "run", jobs=2, kit=kit, out=lines.append)
    run = runs[variant.name]
    assert run.signoff_passed and not run.errors and not run.figures
    assert run.signoff["pex"]["applicable"] is False
    assert not [ln for ln in lines if re.search(r"\b(sim|pex|netlist pre)\b", ln)], lines
    rep = report(load_results(tmp_path / "run" / "results"))
    verdict = next(ln for ln in rep.lines if ln.startswith(f"VERDICT {variant.name}:"))
    assert verdict.startswith(f"VERDICT {variant.name}: PASS") and "pex n/a" in verdict, verdict
    assert verdict.endswith("binding rows: none"), verdict
    page = (tmp_path / "run" / "datasheets" / f"{cell.name}.md").read_text()
    assert "no bench measures this cell" in page and "| n/a |" in page


def test_every_default_variant_commits_its_xschem_views(kit):
    """Each default cell's schematic and symbol are committed (xschem/<variant>), and are
    what its generator writes from the table's parameters."""
    variants = default_variants(kit)
    assert {v.cell.name for v in variants} == set(CELLS)
    for v in variants:
        views = {f"{v.name}.sch": v.cell.schematic(v.params), f"{v.name}.sym": v.cell.symbol(v.params)}
        # a block's primitives and its twin, which its schematic needs beside it
        views.update(v.cell.extra_views(v.params))
        for fname, text in views.items():
            committed = ROOT / "xschem" / fname
            assert committed.is_file(), f"{committed} is not committed"
            assert committed.read_text() == text, f"{committed} differs from the generator's"


# ------------------------------------------------------------ the Monte Carlo's points

def _mc_plan(tasks) -> dict[tuple[str, str], tuple]:
    """(view, corner) -> (nominal temperatures, Monte Carlo runs, Monte Carlo temperatures)."""
    return {(t.view, t.corner): (t.temps, t.mc_runs, t.mc_temps) for t in tasks}


def _variant_of(kit, cell: str, **conditions):
    import dataclasses

    v = default_variants(kit, cells=[cell])[0]
    return dataclasses.replace(v, spec=v.spec.with_conditions(conditions)) if conditions else v


def test_the_monte_carlo_runs_at_every_point_of_its_set_the_run_covers(kit, tmp_path):
    """A task's Monte Carlo is at its temperatures that are points of the spec's set: the
    OTA's and the quad's sets are every point (a full run: every corner at -40, 27 and
    100 C; a short run: its three points), the mirror's tt 27 C alone; the labels say
    where it runs."""
    from avidcells.flow import CellRun, sim_tasks

    temps = (-40.0, 27.0, 100.0)
    short = {"tt": (27.0,), "ss": (-40.0,), "ff": (100.0,)}
    for cell in ("ota_sym", "quad"):
        v = _variant_of(kit, cell)
        runs = v.spec.conditions["monte_carlo"]["runs"]
        full = sim_tasks(CellRun(v, tmp_path / v.name), "full")
        assert _mc_plan(full) == {(view, corner): (temps, runs, temps)
                                  for view in v.cell.views for corner in v.spec.conditions["corners"]}
        assert {t.label for t in full if t.view == "pre" and t.corner == "ss"} == \
            {"sim pre ss -40,27,100 C +MC40 -40,27,100 C"}
        got = _mc_plan(sim_tasks(CellRun(v, tmp_path / v.name), "short"))
        assert got == {(view, k): (ts, runs, ts) for view in v.cell.views for k, ts in short.items()}, got
    v = _variant_of(kit, "mirror")
    tasks = sim_tasks(CellRun(v, tmp_path / v.name), "short")
    assert _mc_plan(tasks) == {(view, k): (ts, 40 if k == "tt" else 0, ts if k == "tt" else ())
                               for view in ("pre", "post") for k, ts in short.items()}
    assert sorted(t.label for t in tasks if t.mc_runs) == ["sim post tt 27 C +MC40 27 C", "sim pre tt 27 C +MC40 27 C"]
    assert not [t for t in tasks if not t.mc_runs and "+MC" in t.label]


def test_a_short_plan_without_a_monte_carlo_point_runs_the_sets_first(kit, tmp_path):
    """A short plan that holds no point of the set still has its Monte Carlo, at the set's
    first point: a task of its own when the plan lacks that corner, else with its corner's
    task."""
    from avidcells.flow import CellRun, sim_tasks

    v = _variant_of(kit, "mirror", short=[["ss", -40]])
    tasks = sim_tasks(CellRun(v, tmp_path / "a"), "short")
    assert _mc_plan(tasks) == {(view, k): plan for view in ("pre", "post")
                               for k, plan in (("ss", ((-40.0,), 0, ())), ("tt", ((), 40, (27.0,))))}
    assert {t.label for t in tasks if t.mc_runs} == {"sim pre tt +MC40 27 C", "sim post tt +MC40 27 C"}
    v = _variant_of(kit, "mirror", short=[["tt", -40], ["ff", 100]])
    got = _mc_plan(sim_tasks(CellRun(v, tmp_path / "b"), "short"))
    assert got == {(view, k): plan for view in ("pre", "post")
                   for k, plan in (("tt", ((-40.0,), 40, (27.0,))), ("ff", ((100.0,), 0, ())))}, got


def test_a_monte_carlo_task_one_point_short_leaves_the_median_row_not_met(kit, tmp_path, monkeypatch):
    """The OTA's full run through the flow's tasks, its benches written here
    (tests/cases/mc_stub.py, every median above the 70 dB limit): with every point of the
    set the median row is met; planted, the Monte Carlo of one task given one point fewer
    leaves it not met, the missing point named; one sample fewer at a point leaves it NOT
    MET."""
    import dataclasses

    from avidcells.cache import Cache
    from avidcells.flow import Reused, sim_tasks, simulate_task
    from avidcells.spec import evaluate_row

    from cases.mc_stub import ota_cell_run, stub_ota

    calls = stub_ota(monkeypatch)
    run = ota_cell_run(kit, tmp_path)
    spec = run.variant.spec
    row = spec.row("cmrr_median_mc")
    assert row.kind == "binding" and len(row.points()) == 15

    def figures(tasks) -> list:
        out = []
        for task in tasks:
            got = simulate_task(kit, task, Cache(None))
            out += got.result if isinstance(got, Reused) else got
        return out

    tasks = sim_tasks(run, "full")
    whole = figures(tasks)
    assert sorted(c for c in calls if c[3]) == sorted(("pre", k, (-40.0, 27.0, 100.0), 40)
                                                      for k in spec.conditions["corners"])
    v = evaluate_row(row, "ota_sym", whole, ("pre",))
    assert v.met and v.status == "met" and len(v.views[0].points) == 15, v.why()
    planted = [dataclasses.replace(t, mc_temps=t.mc_temps[:-1]) if t.corner == "ss" else t for t in tasks]
    assert [t.label for t in planted if t.corner == "ss"] == ["sim pre ss -40,27,100 C +MC40 -40,27 C"]
    v = evaluate_row(row, "ota_sym", figures(planted), ("pre",))
    assert not v.met and v.status != "met" and v.views[0].missing == (("ss", 100.0),), v.why()
    assert "14 of 15 points" in v.why(), v.why()
    dropped = [f for f in whole
               if not (f.figure == "cmrr_50hz_mc" and (f.corner, f.temp, f.seed) == ("ff", 27.0, 2017))]
    v = evaluate_row(row, "ota_sym", dropped, ("pre",))
    assert v.status == "NOT MET" and "ff 27 C: 39 of 40 Monte Carlo samples" in v.why(), v.why()


def test_a_run_that_could_not_run_a_step_keeps_the_committed_page_and_figures(tmp_path, monkeypatch):
    """A full run of the default cells in which one variant's step could not run writes
    neither that cell's datasheet nor any of its committed figures; a cell whose every
    step ran is written as usual."""
    from types import SimpleNamespace

    import avidcells.flow as flow

    written, kept = [], []
    monkeypatch.setattr(flow, "write_datasheet", lambda spec, res, path, only_given=False: written.append(path.name))
    monkeypatch.setattr(flow, "write_evidence", lambda d, n, *a: written.append(n))
    monkeypatch.setattr(flow, "row_figures", lambda spec, figs: [])

    def run(name, cell, errors):
        variant = SimpleNamespace(name=name, cell=SimpleNamespace(name=cell), spec=None, designer=False)
        return SimpleNamespace(variant=variant, errors=errors, figures=[])

    runs = {"mirror_nmos": run("mirror_nmos", "mirror", []),
            "mirror_pmos": run("mirror_pmos", "mirror", ["COULD NOT RUN: sim pre sf"]),
            "quad_cc_pmos": run("quad_cc_pmos", "quad", [])}
    out = {n: {"design_digest": "d"} for n in runs}
    progress = flow.Progress(1, out=kept.append)
    flow.write_pages(runs, out, tmp_path, progress, {}, figures_dir=tmp_path / "figures")
    assert written == ["quad.md", "quad_cc_pmos"]
    assert len(kept) == 1 and "mirror: datasheet and committed figures kept" in kept[0] and "mirror_pmos" in kept[0]
    # a designer's run (no committed figures) still gets its page, errors and all
    written.clear()
    flow.write_pages(runs, out, tmp_path, progress, {}, figures_dir=None)
    assert written == ["mirror.md", "quad.md"]
