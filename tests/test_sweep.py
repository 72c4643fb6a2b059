"""The fixed-seed sweep: its points are the same for the same seed, every one is legal,
the edge points are always there (found against the cell's own check), the points run
on any Executor handed to the sweep, and CI's subset of 8 points is clean with the
real tools (about 80 s on 2 cores)."""

from __future__ import annotations

import ast
import contextlib
import io
import pickle
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells.__main__ import main
from avidcells.cells import CELLS, get_cell
from avidcells.cells.base import Cell, Param
from avidcells.errors import ParameterError
from avidcells.flow import ROOT
from avidcells.signoff import CHECKS
from avidcells.sweep import (DEFAULT_SEED, LEAST, MOST, SUBSETS, Choices, Edge, Extreme, Grid, Point, PointResult,
                             SweepSpace, report_text, run_point, run_sweep, subset_points, sweep_points, verdict_line)

# every registered cell that describes a sweep space (a cell may leave it out)
SWEPT = sorted(name for name, cell in CELLS.items() if type(cell).sweep_space is not Cell.sweep_space)


def _key(p: Point) -> tuple:
    return (p.cell, p.name, tuple(sorted(p.values.items())), p.origin)


@pytest.fixture(scope="module")
def full_sweeps(kit) -> dict[str, list[Point]]:
    return {name: sweep_points(kit, get_cell(name)) for name in SWEPT}


# --- the points ----------------------------------------------------------------------

def test_swept_holds_every_cell_whose_sweep_space_answers(kit):
    """SWEPT parametrizes the tests below (an empty list would leave them nothing to run):
    it is each registered cell whose sweep_space gives a space, asked, not read off the class."""
    answers = []
    for name, cell in sorted(CELLS.items()):
        try:
            cell.sweep_space(kit)
        except NotImplementedError:
            continue
        answers.append(name)
    assert SWEPT and SWEPT == answers


@pytest.mark.parametrize("name", SWEPT)
def test_the_same_seed_gives_the_same_points(kit, full_sweeps, name):
    again = sweep_points(kit, get_cell(name))
    assert [_key(p) for p in again] == [_key(p) for p in full_sweeps[name]]
    other = sweep_points(kit, get_cell(name), seed=DEFAULT_SEED + 1)
    edges = [p for p in full_sweeps[name] if p.origin.startswith("edge")]
    assert edges, name
    # another seed draws other points around the same edges
    assert [_key(p) for p in other[:len(edges)]] == [_key(p) for p in edges]
    assert [_key(p) for p in other[len(edges):]] != [_key(p) for p in full_sweeps[name][len(edges):]]


@pytest.mark.parametrize("name", SWEPT)
def test_every_point_is_legal_distinct_and_on_its_axes(kit, full_sweeps, name):
    cell = get_cell(name)
    points = full_sweeps[name]
    space = cell.sweep_space(kit)
    assert len(points) == 50
    assert len({p.name for p in points}) == len({tuple(sorted(p.values.items())) for p in points}) == 50
    for p in points:
        assert cell.values(p.values, p.name) == p.values
        cell.check(kit, p.name, p.values)            # raises ParameterError for an illegal set
        assert p.name == cell.default_name(p.values)
        for axis_name, axis in space.axes.items():
            v = p.values[axis_name]
            if isinstance(axis, Grid):
                assert axis.lo <= v <= axis.hi and axis.nearest(v) == v, (p.name, axis_name, v)
            else:
                assert v in axis.values, (p.name, axis_name, v)


@pytest.mark.parametrize("name", SWEPT)
def test_every_edge_point_is_in_the_sweep_and_its_extreme_is_the_last_accepted(kit, full_sweeps, name):
    cell = get_cell(name)
    space = cell.sweep_space(kit)
    points = full_sweeps[name]
    assert points[0].origin.startswith("edge") and space.edges
    for edge in space.edges:
        holder = [p for p in points if p.origin.startswith("edge: ") and edge.why in p.origin[6:].split("; ")]
        assert len(holder) == 1, edge.why
        got = holder[0].values
        for k, v in edge.values.items():
            if not isinstance(v, Extreme):
                assert got[k] == v, (edge.why, k)
                continue
            axis = space.axes[k]
            step = axis.step if v.largest else -axis.step
            beyond = round(got[k] + step, 6)
            inside = axis.lo <= beyond <= axis.hi
            if inside:
                with pytest.raises(ParameterError):
                    cell.check(kit, "beyond", cell.values({**got, k: beyond}, "test"))


def test_the_mirror_sweep_holds_the_kits_limits(kit, full_sweeps):
    points = full_sweeps["mirror"]
    for kind in ("nfet", "pfet"):
        dev = kit.device(kind)
        assert any(p.values["w"] == dev.wmin and p.values["l"] == dev.lmin for p in points)
        assert any(p.values["l"] == dev.lmax for p in points)
    assert any(p.values["w"] == kit.device("nfet").wmax for p in points)
    assert {p.values["nf"] for p in points} == {1, 2, 3, 4}
    assert {p.values["n"] for p in points} == set(range(1, 9))


class _Toy(Cell):
    """A cell whose check refuses w over 37.21 and l under 1.5: the sweep must find both
    from the check alone."""

    name = "toy"
    params = (Param("w", float, "width"), Param("l", float, "length"), Param("k", int, "count", default=1))

    def check(self, kit, name, values):
        if values["w"] > 37.21 or values["l"] < 1.5:
            raise ParameterError(f"{name}: refused")
        return values

    def default_name(self, values):
        return f"toy_w{values['w']:g}_l{values['l']:g}_k{values['k']}".replace(".", "p")

    def sweep_space(self, kit):
        return SweepSpace(
            axes={"w": Grid(0.42, 100.0, 0.01, usual=(1.0, 10.0)), "l": Grid(0.5, 20.0, 0.01),
                  "k": Choices((1, 2, 3))},
            edges=(Edge("widest", dict(w=MOST, l=2.0)), Edge("shortest", dict(w=1.0, l=LEAST, k=3)),
                   Edge("widest again", dict(w=MOST, l=2.0))))


def test_edges_are_found_by_bisection_against_the_check(kit):
    points = sweep_points(kit, _Toy(), 12, seed=3)
    assert points[0].values == {"w": 37.21, "l": 2.0, "k": 1}
    # two edges that land on one set are one point with both reasons
    assert points[0].origin == "edge: widest; widest again"
    assert points[1].values == {"w": 1.0, "l": 1.5, "k": 3}
    assert len(points) == 12 and all(p.values["w"] <= 37.21 and p.values["l"] >= 1.5 for p in points)
    assert [p.values for p in points] == [p.values for p in sweep_points(kit, _Toy(), 12, seed=3)]


def test_an_edge_the_check_refuses_and_too_few_points_are_one_line(kit):
    class Refused(_Toy):
        def sweep_space(self, kit):
            return SweepSpace(axes={"w": Grid(0.42, 100.0, 0.01)}, edges=(Edge("too short", dict(w=1.0, l=0.5)),))

    with pytest.raises(ParameterError, match=r"edge point 'too short' is refused: toy_w1_l0p5_k1: refused$"):
        sweep_points(kit, Refused(), 5)
    with pytest.raises(ParameterError, match="--points 1 is fewer than the 2 edge points of cell toy's sweep"):
        sweep_points(kit, _Toy(), 1)


@pytest.mark.parametrize("name", SWEPT)
def test_the_ci_subset_is_the_first_8_points_and_holds_every_edge(kit, full_sweeps, name):
    ci = subset_points(kit, get_cell(name), "ci")
    assert SUBSETS["ci"] == 8 and len(ci) == 8
    assert [_key(p) for p in ci] == [_key(p) for p in full_sweeps[name][:8]]
    edges = [p for p in full_sweeps[name] if p.origin.startswith("edge")]
    assert edges and all(_key(e) in {_key(p) for p in ci} for e in edges[:8])


# --- running them ----------------------------------------------------------------------

def _stub(point: Point, folder: str) -> PointResult:
    if point.values.get("k") == 2:
        raise RuntimeError("worker lost")
    return PointResult(point, {k: {"passed": True, "summary": "ok"} for k in CHECKS}, [], 0.5)


class _CountingPool(ThreadPoolExecutor):
    def __init__(self):
        super().__init__(max_workers=2)
        self.submitted: list[str] = []

    def submit(self, fn, *args, **kwargs):
        self.submitted.append(args[0].name)
        return super().submit(fn, *args, **kwargs)


def test_the_sweep_runs_on_the_executor_it_is_handed(kit, tmp_path):
    points = sweep_points(kit, _Toy(), 10, seed=1)
    lines: list[str] = []
    with _CountingPool() as pool:
        results = run_sweep(points, tmp_path, executor=pool, show=lines.append, runner=_stub)
        # the sweep leaves a pool it was handed open for its owner
        assert pool.submit(lambda point: 1, points[0]).result() == 1
    assert sorted(pool.submitted[:-1]) == sorted(p.name for p in points)
    assert [r.point for r in results] == points
    # a worker that fails makes a failing point, and the others still run
    lost = [r for r in results if r.point.values["k"] == 2]
    assert lost and all(not r.clean and "worker lost" in r.errors[0] for r in lost)
    others = [r for r in results if r.point.values["k"] != 2]
    assert others and all(r.clean for r in others)
    assert len(lines) == len(points)
    assert all(re.match(rf"\[\s*\d+/{len(points)}\] toy_\S+ +w=[\d.]+ l=[\d.]+ k=\d +(clean|FAIL) .* +\d+\.\d s$", ln)
               for ln in lines), lines
    assert verdict_line("toy", results).startswith(f"VERDICT toy sweep: FAIL: {len(lost)} of 10 points: ")


def test_a_point_travels_to_any_worker():
    # what an Executor of processes or a cluster sends: the function by name, the point as data
    point = Point("mirror", "mirror_n_w1_l1_nf1_x1", {"kind": "nfet", "w": 1.0, "l": 1.0, "nf": 1, "n": 1}, "drawn")
    assert pickle.loads(pickle.dumps(run_point)) is run_point
    assert pickle.loads(pickle.dumps(point)) == point


def test_the_report_is_one_row_per_point_and_only_times_vary(kit):
    points = sweep_points(kit, _Toy(), 6, seed=1)
    lvs_fails = {**{k: {"passed": True, "summary": "ok"} for k in CHECKS}, "lvs": {"passed": False, "summary": "nets differ"}}
    results = [_stub(p, "") if p.values["k"] != 2 else PointResult(p, lvs_fails, [], 3.0) for p in points]
    text = report_text(kit, _Toy(), results, 1, "python -m avidcells sweep toy --points 6 --seed 1", "2 workers", 61.0)
    rows = [ln for ln in text.splitlines() if re.match(r"\| \d+ \|", ln)]
    assert len(rows) == 6
    assert text.splitlines()[0].startswith(f"# Sweep of toy: {sum(r.clean for r in results)}/6 points clean, seed 1")
    assert "| # | point | from | w | l | k | drc_klayout | drc_magic | lvs | geometry | matching | s |" in text
    assert not re.search(r"\d{4}-\d\d-\d\d", text)     # no date
    again = report_text(kit, _Toy(), [PointResult(r.point, r.checks, r.errors, 99.0) for r in results], 1,
                        "python -m avidcells sweep toy --points 6 --seed 1", "2 workers", 300.0)
    strip = (lambda t: re.sub(r"\| \d+ \|$", "|", re.sub(r"Wall time .*", "", t), flags=re.M))
    assert strip(text) == strip(again)


def test_the_sweep_names_no_cell():
    """Like the flow, the sweep reaches cells only through the registry."""
    tree = ast.parse((ROOT / "avidcells" / "sweep.py").read_text())
    for node in ast.walk(tree):
        words = [node.module or ""] if isinstance(node, ast.ImportFrom) else \
            [node.value] if isinstance(node, ast.Constant) and isinstance(node.value, str) else []
        for cell in CELLS:
            assert not any(re.search(rf"\b{cell}\b", w) for w in words), f"sweep.py names cell {cell}: {words}"


# --- CI's subset, with the tools ----------------------------------------------------------

@pytest.fixture(scope="module")
def ci_sweep(tmp_path_factory) -> dict:
    out = tmp_path_factory.mktemp("sweep")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        code = main(["sweep", *SWEPT, "--subset", "ci", "--out", str(out)])
    return {"out": out, "code": code, "lines": buf.getvalue().splitlines()}


def test_every_ci_subset_point_is_clean(ci_sweep):
    """CI's 8 fixed points of each cell's sweep: KLayout's deck, Magic's drc(full), LVS
    and geometry all clean; a failing point is a bug to fix."""
    verdicts = [ln for ln in ci_sweep["lines"] if ln.startswith("VERDICT ")]
    assert verdicts == [f"VERDICT {c} sweep: 8/8 points clean" for c in SWEPT], "\n".join(verdicts)
    assert ci_sweep["code"] == 0


def test_the_ci_subset_prints_a_line_per_point_and_writes_its_report(ci_sweep):
    progress = [ln for ln in ci_sweep["lines"] if re.match(r"\[\s*\d+/\d+\] ", ln)]
    total = 8 * len(SWEPT)
    assert sorted(int(re.match(r"\[\s*(\d+)/", ln).group(1)) for ln in progress) == list(range(1, total + 1))
    for name in SWEPT:
        report = (Path(ci_sweep["out"]) / f"{name}.md").read_text()
        assert len([ln for ln in report.splitlines() if re.match(r"\| \d+ \|", ln)]) == 8
        assert f"sweep {name} --subset ci --seed {DEFAULT_SEED}" in report
