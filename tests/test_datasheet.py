"""Every figure, worst case and verdict a datasheet prints, held against the results it
was written from.

The checks below work the page out again from the results and the spec table with
their own arithmetic (units, worst cases, verdicts), not the library's, so a bug in the
writer or in spec.evaluate shows as a difference: a worst case that is the best, a
swapped verdict, a figure off by a factor of 2, a limit printed other than the table's.
They run on the page the short run writes and on a page from hand-written results, with
faults planted in it (tests/cases/datasheet_faults.py); the matching tables likewise,
against the per-unit records of the matching report.  The committed page, whose
results are not committed, is held against itself: its worst cases and verdicts against
the figures it prints.
"""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from avidcells.datasheet import read_matching, read_page, read_tables, write_datasheet
from avidcells.flow import ROOT
from avidcells.spec import Row, Spec, load_spec

from cases.datasheet_faults import FAULTS, MATCHING_FAULTS
from cases.mirror_results import mirror_results

# Factor from SI to each unit a table uses, written out here rather than taken from
# spec.UNITS, so a wrong factor there shows up.
SCALE = {"%": 1e2, "V": 1.0, "mV": 1e3, "uA": 1e6, "nA": 1e9, "Mohm": 1e-6, "Gohm": 1e-9, "dB": 1.0,
         "deg": 1.0, "kHz": 1e-3, "uS": 1e6, "mm2": 1.0, "uVrms": 1e6,
         "count": 1.0, "1": 1.0}
# A page prints 4 significant digits: at most 5e-4 off.  A factor of 2, min for max or
# a swapped sign is far outside it.
REL = 6e-4


def close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL, abs_tol=1e-12)


def held(row: Row, v: float) -> float:
    return abs(v) if row.use_abs else v


def limit_words(row: Row) -> str | None:
    a = "|x| " if row.use_abs else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g} .. {row.max:g} {row.unit}"
    if row.max is not None:
        return f"{a}<= {row.max:g} {row.unit}"
    if row.min is not None:
        return f"{a}>= {row.min:g} {row.unit}"
    return None


def worst_of(row: Row, values: list[float]) -> float:
    """Nearest to failing: the largest for a max, the smallest for a min, the least margin
    in a window; without a limit, the side the row names as worse."""
    vals = [held(row, v) for v in values]
    if row.min is not None and row.max is not None:
        return min(vals, key=lambda v: min(v - row.min, row.max - v))
    if row.max is not None or row.worse == "high":
        return max(vals)
    return min(vals)


def passes(row: Row, v: float) -> bool:
    v = held(row, v)
    return (row.min is None or v >= row.min) and (row.max is None or v <= row.max)


def verdict_of(row: Row, by_view: dict[str, dict]) -> str:
    """Every point of the row's set (corners x temperatures) in every view it names."""
    points = len(row.conditions["corners"]) * len(row.conditions["temps"])
    counts = [len(by_view.get(v, {})) for v in row.views]
    if not any(counts):
        return "not measured"
    whole = all(n == points for n in counts)
    if row.kind == "report" or (row.min is None and row.max is None):
        return "reported" if whole else "reported in part"
    if not all(passes(row, v) for pts in by_view.values() for v in pts.values()):
        return "NOT MET"
    return "met" if whole else "INCOMPLETE"


def expected_points(row: Row, result: dict) -> dict[str, dict[tuple[str, float], float]]:
    """view -> (corner, temp) -> value in the row's unit, for each view the row holds
    (a cell without a layout is still held in its post view: it is not measured there)."""
    views = list(row.views)
    corners, temps = row.conditions.get("corners"), row.conditions.get("temps")
    out: dict[str, dict] = {v: {} for v in views}
    for f in result["figures"]:
        if f["figure"] != row.figure or f["view"] not in out or "seed" in f:
            continue
        if corners is not None and f["corner"] not in corners:
            continue
        if temps is not None and not any(math.isclose(float(f["temp"]), t) for t in temps):
            continue
        out[f["view"]][(f["corner"], float(f["temp"]))] = f["value"] * SCALE[row.unit]
    return out


def row_problems(name: str, row: Row, shown: dict | None, result: dict) -> list[str]:
    where = f"{name} {row.id}"
    if shown is None:
        return [f"{where}: not on the page"]
    out = []
    if shown["title"] != row.title:
        out.append(f"{where}: title {shown['title']!r}, the table says {row.title!r}")
    if shown["limit"] != limit_words(row):
        out.append(f"{where}: limit {shown['limit']!r} printed, the table's is {limit_words(row)!r}")
    if shown["kind"] != row.kind:
        out.append(f"{where}: kind {shown['kind']} printed, the table's is {row.kind}")
    source = row.cite if row.origin == "requirements" else (f"design {row.origin}" if row.origin else None)
    if source and source not in shown["source"]:
        out.append(f"{where}: the limit's source {source!r} is not printed")
    want = expected_points(row, result)
    verdict = verdict_of(row, want)
    if shown["verdict"] != verdict:
        out.append(f"{where}: verdict {shown['verdict']!r} printed, the results give {verdict!r}")
    # every point, in both views, and no other
    keys = {k for pts in want.values() for k in pts}
    if set(shown["points"]) != keys:
        out.append(f"{where}: points {sorted(shown['points'])} printed, the results have {sorted(keys)}")
    for key in keys & set(shown["points"]):
        for view, pts in want.items():
            got = shown["points"][key].get(view)
            if key in pts and (got is None or not close(got, pts[key])):
                out.append(f"{where} {key} {view}: {got} printed, the results give {pts[key]:.6g}")
    measured = {view: pts for view, pts in want.items() if pts}
    if not measured:
        return out
    if shown["unit"] != row.unit:
        out.append(f"{where}: worst case in {shown['unit']}, the row's unit is {row.unit}")
    if row.min is None and row.max is None and row.worse == "both":
        wanted = {view: (min(held(row, v) for v in pts.values()), max(held(row, v) for v in pts.values()))
                  for view, pts in measured.items()}
        got = shown["range"] or {}
        if set(got) != set(wanted) or not all(isinstance(got[v], tuple) and close(got[v][0], lo)
                                              and close(got[v][1], hi) for v, (lo, hi) in wanted.items()):
            out.append(f"{where}: range {got or shown['worst']} printed, the results give {wanted}")
        return out
    wanted = {view: worst_of(row, list(pts.values())) for view, pts in measured.items()}
    got = shown["worst"] or {}
    if set(got) != set(wanted) or not all(isinstance(got[v], float) and close(got[v], w) for v, w in wanted.items()):
        out.append(f"{where}: worst case {got or shown['range']} printed, the results give "
                   + ", ".join(f"{v} {w:.6g}" for v, w in wanted.items()))
    if row.min is None and row.max is None:
        side = {"low": "lowest", "high": "highest"}[row.worse]
        if side not in (shown["note"] or ""):
            out.append(f"{where}: the worst case does not say it is the {side} ({shown['note']!r})")
    return out


def page_problems(text: str, results: dict[str, dict], spec: Spec) -> list[str]:
    """What the page prints that the results and the table do not give."""
    try:
        page = read_page(text)
    except ValueError as e:
        return [f"page: {e}"]
    out = []
    for name, result in results.items():
        if name not in page:
            out.append(f"{name}: not on the page")
            continue
        extra = [r for r in page[name] if r not in {row.id for row in spec.rows}]
        if extra:
            out.append(f"{name}: rows {extra} printed that the table has not")
        for row in spec.rows:
            out += row_problems(name, row, page[name].get(row.id), result)
    return out


# The matching tables print centroids to 0.1 nm and distances and lengths to 1 nm.
ABS4, ABS3 = 6e-5, 6e-4


def _near(a, b, tol: float) -> bool:
    return (a is None and b is None) or (a is not None and b is not None and abs(a - b) <= tol)


def matching_problems(text: str, results: dict[str, dict]) -> list[str]:
    """Each matching table against the per-unit records it was written from, with this
    test's own arithmetic: a device's unit count, centroid (its units' centres: the
    units are of one size), distance from the common centroid, nearest well edge and
    least SA and SB; the group's error as the widest distance between the printed
    centroids; its verdict from its problems."""
    try:
        page = read_matching(text)
    except ValueError as e:
        return [f"page: {e}"]
    out = []
    for name, result in results.items():
        groups = ((result.get("signoff") or {}).get("matching") or {}).get("groups") or []
        shown = page.get(name, {})
        if set(shown) != {g["name"] for g in groups}:
            out.append(f"{name} matching: groups {sorted(shown)} printed, the results have "
                       f"{sorted(g['name'] for g in groups)}")
        for g in groups:
            where = f"{name} matching {g['name']}"
            s = shown.get(g["name"])
            if s is None:
                continue
            claim = "designed" if isinstance(g["centroid"], dict) else (g["centroid"] or "none")
            verdict = "FAIL" if g["problems"] else "PASS"
            for what, got, want in (("claim", s["claim"], claim), ("verdict", s["verdict"], verdict),
                                    ("rows", s["rows"], g["rows"]),
                                    ("pairs", s["pairs"], [tuple(p) for p in g["pairs"]])):
                if got != want:
                    out.append(f"{where}: {what} {got!r} printed, the results give {want!r}")
            active = [u for u in g["units"] if u["device"] in {d["device"] for d in g["devices"]}]
            common = tuple(sum(u["centre"][k] for u in active) / len(active) for k in (0, 1))
            if s["common"] is None or not all(_near(a, b, ABS4) for a, b in zip(s["common"], common)):
                out.append(f"{where}: common centroid {s['common']} printed, its units give {common}")
            cents = {d: (row["x"], row["y"]) for d, row in s["devices"].items() if row["x"] is not None}
            widest = max((math.dist(a, b) for a in cents.values() for b in cents.values()), default=0.0)
            if not _near(s["error"], widest, 2 * ABS4):
                out.append(f"{where}: centroid error {s['error']} printed, its centroids are {widest:.4f} um apart")
            if set(s["devices"]) != {d["device"] for d in g["devices"]}:
                out.append(f"{where}: devices {sorted(s['devices'])} printed")
            for d in g["devices"]:
                row = s["devices"].get(d["device"])
                if row is None:
                    continue
                mine = [u for u in active if u["device"] == d["device"]]
                x = sum(u["centre"][0] for u in mine) / len(mine)
                y = sum(u["centre"][1] for u in mine) / len(mine)
                wells = [u["well"] for u in mine if u["well"] is not None]
                kinds = sorted({u["orientation"] for u in mine})
                want = {"units": len(mine), "x": x, "y": y, "offset": math.hypot(x - common[0], y - common[1]),
                        "orientation": kinds[0] if len(kinds) == 1 else "mixed: " + "; ".join(kinds),
                        "well": min(wells) if wells else None, "sa": min(u["lod"][0][0] for u in mine),
                        "sb": min(u["lod"][-1][1] for u in mine),
                        **{f"{net}_{what}": d[net][what] for net in ("gate", "drain")
                           for what in ("net", "length", "vias")}}
                for key, value in want.items():
                    got = row[key]
                    tol = ABS4 if key in ("x", "y", "offset") else ABS3
                    ok = _near(got, value, tol) if isinstance(value, float) or key in ("well",) else got == value
                    if not ok:
                        out.append(f"{where} {d['device']}: {key} {got!r} printed, the results give {value!r}")
    return out


@pytest.fixture(scope="module")
def hand_page(tmp_path_factory) -> tuple[str, dict, Spec]:
    results = mirror_results()
    spec = load_spec(Path(results["mirror_nmos"]["spec"]))
    path = write_datasheet(spec, results, tmp_path_factory.mktemp("page") / "mirror.md")
    return path.read_text(), results, spec


def test_a_page_from_hand_written_results_holds(hand_page):
    text, results, spec = hand_page
    assert page_problems(text, results, spec) == []
    page = read_page(text)
    # the hand-written results make each sense count: a NOT MET, a negative |x|, a range
    assert page["mirror_pmos"]["compliance"]["verdict"] == "NOT MET"
    assert page["mirror_nmos"]["ratio_error_corners"]["worst"]["pre"] == pytest.approx(0.9, rel=REL)
    assert page["mirror_nmos"]["rout"]["worst"]["pre"] == pytest.approx(192.0, rel=REL)
    assert set(page["mirror_nmos"]["iout"]["range"]) == {"pre", "post"}
    # read_page and read_tables read the same table
    assert read_tables(text)["mirror_nmos"]["rout"] == page["mirror_nmos"]["rout"]["points"]


@pytest.mark.parametrize("fault", list(FAULTS))
def test_a_planted_fault_in_the_page_is_caught(hand_page, fault):
    text, results, spec = hand_page
    edit, variant, row = FAULTS[fault]
    bad = edit(text)
    assert bad != text
    problems = page_problems(bad, results, spec)
    assert problems, f"{fault}: not caught"
    assert all(p.startswith(f"{variant} {row}") for p in problems), problems


def test_the_matching_tables_of_a_hand_page_hold(hand_page):
    text, results, _ = hand_page
    assert matching_problems(text, results) == []
    page = read_matching(text)
    # the hand-written records make each sense count: a failing group, a nearest unit
    assert page["mirror_pmos"]["mirror"]["verdict"] == "FAIL"
    assert page["mirror_pmos"]["mirror"]["devices"]["out"]["well"] == 1.0
    assert page["mirror_nmos"]["mirror"]["devices"]["out"]["units"] == 4


@pytest.mark.parametrize("fault", list(MATCHING_FAULTS))
def test_a_planted_fault_in_a_matching_table_is_caught(hand_page, fault):
    text, results, _ = hand_page
    edit, variant = MATCHING_FAULTS[fault]
    bad = edit(text)
    assert bad != text
    problems = matching_problems(bad, results)
    assert problems, f"{fault}: not caught"
    assert all(p.startswith(f"{variant} matching") for p in problems), problems
    # the figures' reader reads past the matching tables
    assert read_page(bad) == read_page(text)


def test_the_page_of_the_short_run_holds(short_run):
    """The page the flow itself wrote, against the results it wrote them from."""
    by_type: dict[str, dict[str, dict]] = {}
    for name, result in short_run["results"].items():
        by_type.setdefault(result["type"], {})[name] = result
    for cell_type, results in by_type.items():
        text = (short_run["build"] / "datasheets" / f"{cell_type}.md").read_text()
        spec = load_spec(Path(next(iter(results.values()))["spec"]))
        assert page_problems(text, results, spec) == []
        assert matching_problems(text, results) == []


# ------------------------------------------------------------ the committed page, against itself

def _committed_problems(text: str, spec: Spec) -> list[str]:
    """Worst cases and verdicts against the figures the page prints (4 digits: a verdict
    within rounding of its limit is not judged)."""
    try:
        page = read_page(text)
    except ValueError as e:
        return [f"page: {e}"]
    out = []
    for name in spec.variants:
        if name not in page:
            out.append(f"{name}: not on the page")
            continue
        for row in spec.rows:
            where = f"{name} {row.id}"
            shown = page[name].get(row.id)
            if shown is None:
                out.append(f"{where}: not on the page")
                continue
            if shown["limit"] != limit_words(row) or shown["kind"] != row.kind:
                out.append(f"{where}: limit {shown['limit']!r} ({shown['kind']}) printed, the table's is "
                           f"{limit_words(row)!r} ({row.kind})")
            by_view = {v: {k: p[v] for k, p in shown["points"].items() if v in p} for v in ("pre", "post")}
            by_view = {v: pts for v, pts in by_view.items() if pts}
            if not by_view:
                continue
            if row.min is None and row.max is None and row.worse == "both":
                want = {v: (min(held(row, x) for x in p.values()), max(held(row, x) for x in p.values()))
                        for v, p in by_view.items()}
                if shown["range"] != want:
                    out.append(f"{where}: range {shown['range'] or shown['worst']} printed, its figures give {want}")
            else:
                want = {v: worst_of(row, list(p.values())) for v, p in by_view.items()}
                if shown["worst"] != want:
                    out.append(f"{where}: worst case {shown['worst'] or shown['range']} printed, "
                               f"its figures give {want}")
            limits = [x for x in (row.min, row.max) if x is not None]
            near = any(close(held(row, x), lim) for p in by_view.values() for x in p.values() for lim in limits)
            verdict = verdict_of(row, by_view)
            if not near and shown["verdict"] != verdict:
                out.append(f"{where}: verdict {shown['verdict']!r} printed, its figures give {verdict!r}")
    return out


@pytest.mark.parametrize("page", sorted((ROOT / "datasheets").glob("*.md")), ids=lambda p: p.name)
def test_the_committed_page_agrees_with_itself(page):
    spec = load_spec(ROOT / "spec" / f"{page.stem}.yaml")
    assert _committed_problems(page.read_text(), spec) == []


def test_the_committed_page_check_catches_the_planted_faults(hand_page):
    text, results, spec = hand_page
    assert _committed_problems(text, spec) == []
    for fault in ("compliance worst case is the lowest (min reported for max)",
                  "rout worst case is the highest (lower is worse)",
                  "|ratio error| worst case is the largest signed value, not the largest magnitude",
                  "a missed row printed as met", "a met row printed as NOT MET", "a worst case doubled",
                  "a limit printed looser than the table's"):
        assert _committed_problems(FAULTS[fault][0](text), spec), fault


def test_a_page_is_rewritten_only_when_a_figure_on_it_changes(tmp_path):
    """`make` on an unchanged tree leaves the committed pages as they are: a page whose
    figures are the same keeps the provenance of the run that made them."""
    results = mirror_results()
    spec = load_spec(Path(results["mirror_nmos"]["spec"]))
    path = write_datasheet(spec, results, tmp_path / "mirror.md")
    first = path.read_text()
    later = {n: {**r, "provenance": {**r["provenance"], "date": "2030-01-01T00:00:00Z", "commit": "9999999",
                                     "command": "make"}} for n, r in results.items()}
    write_datasheet(spec, later, path)
    assert path.read_text() == first
    later["mirror_nmos"]["figures"][0]["value"] *= 1.5
    write_datasheet(spec, later, path)
    text = path.read_text()
    assert text != first and "- Commit: 9999999" in text and "- Command: `make`" in text
