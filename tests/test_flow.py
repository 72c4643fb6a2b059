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
    for v in default_variants(kit, cells=[name]):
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
    """The issue's 1:6 NMOS at W 3 L 8 nf 2: signed off, simulated, one verdict line, and
    the exit code follows it (its mismatch row misses the 2 % limit: the hand analysis
    says 2.6 %)."""
    lines = designer_run["lines"]
    verdicts = [ln for ln in lines if ln.startswith("VERDICT ")]
    assert not (designer_run["out"] / "results" / "mirror_stale.json").exists()
    assert verdicts == [ln for ln in lines if ln.startswith(f"VERDICT {DESIGNER_NAME}: ")] and len(verdicts) == 1
    v = verdicts[0]
    for step in ("drc_klayout", "drc_magic", "lvs", "geometry", "pex"):
        assert f"{step} PASS" in v
    assert re.search(r"mismatch_sigma MISSED pre [\d.]+, post [\d.]+ % \(limit <= 2 %\)", v), v
    assert re.search(r"ratio_error_typ met pre [\d.]+, post [\d.]+ % \(limit \|x\| <= 2 %\)", v), v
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
    if cell is None:
        pytest.skip("every registered cell has benches")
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
    for v in default_variants(kit):
        views = {f"{v.name}.sch": v.cell.schematic(v.params), f"{v.name}.sym": v.cell.symbol(v.params)}
        # a block's primitives and its twin, which its schematic needs beside it
        views.update(v.cell.extra_views(v.params))
        for fname, text in views.items():
            committed = ROOT / "xschem" / fname
            assert committed.is_file(), f"{committed} is not committed"
            assert committed.read_text() == text, f"{committed} differs from the generator's"
