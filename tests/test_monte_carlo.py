"""Each Monte Carlo figure worked out again from the per-seed samples stored beside it.

A run stores every sample (figure mc_sample: the ratio Iout/Iref, with its seed) next to
the statistics the spec rows hold.  Here the samples must be the spec's: at each point
of conditions.monte_carlo the run covers (every point in a full run; in a short run
those of its plan, else the set's first), as many as conditions.monte_carlo.runs,
seeded seed_base .. seed_base + runs - 1, and none elsewhere; and each statistic must
be the one its row names, computed from that point's samples alone with this file's
own arithmetic (mc_ratio_sigma: the sample standard
deviation, divisor runs - 1, of the ratio, over the nominal ratio N).  Planted faults
(tests/cases/mirror_results.py): a sample dropped, the population sigma, the mean
reported as the sigma, the wrong run count or seeds.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from avidcells.spec import Spec, load_spec

from cases.mirror_results import MC_FAULTS, mirror_results, with_fault


def _mean(x: list[float]) -> float:
    return sum(x) / len(x)


def _sample_sigma(x: list[float]) -> float:
    m = _mean(x)
    return math.sqrt(sum((v - m) ** 2 for v in x) / (len(x) - 1))


# figure -> its statistic of the samples, given the result (for the nominal ratio)
STATISTICS = {
    "mc_ratio_sigma": lambda x, result: _sample_sigma(x) / result["params"]["n"],
    "mc_ratio_mean": lambda x, result: _mean(x) / result["params"]["n"],
}
# what a row's title must say of its statistic
TITLE_WORDS = {"mc_ratio_sigma": "sample standard deviation"}


def mc_points(spec: Spec, mode: str) -> list[tuple[str, float]]:
    """The points of the spec's Monte Carlo set a run of `mode` covers: every one in a full
    run; in a short run those of its plan, or the set's first point when the plan has none."""
    mc = spec.conditions["monte_carlo"]
    points = [(c, float(t)) for c in mc["corners"] for t in mc["temps"]]
    if mode == "full":
        return points
    short = [(c, float(t)) for c, t in spec.conditions["short"]]
    return [p for p in points if p in short] or points[:1]


def mc_problems(name: str, result: dict, spec: Spec) -> list[str]:
    mc = spec.conditions["monte_carlo"]
    runs, base = mc["runs"], mc["seed_base"]
    points = mc_points(spec, result.get("mode", "full"))
    where_text = ", ".join(f"{c} {t:g} C" for c, t in points)
    figs = result["figures"]
    stats = {f["view"] for f in figs if f["figure"] in STATISTICS}
    views = sorted(stats | {f["view"] for f in figs if f["figure"] == "mc_sample"})
    out = [] if views else [f"{name}: no Monte Carlo sample or statistic stored"]

    def at(f: dict, corner: str, temp: float) -> bool:
        return f["corner"] == corner and math.isclose(f["temp"], temp)

    for view in views:
        where = f"{name} {view}"
        samples = [f for f in figs if f["figure"] == "mc_sample" and f["view"] == view]
        off = [f["seed"] for f in samples if not any(at(f, c, t) for c, t in points)]
        if off:
            out.append(f"{where}: samples of seeds {off[:5]} are not at a Monte Carlo point of the run ({where_text})")
        for figure in STATISTICS:
            stray = [f for f in figs if f["figure"] == figure and f["view"] == view
                     and not any(at(f, c, t) for c, t in points)]
            for f in stray:
                out.append(f"{where}: {figure} is at {f['corner']} {f['temp']} C, not at a Monte Carlo point of the "
                           f"run ({where_text})")
        # each point's samples and statistics apart: a statistic is of its own point's samples alone
        for corner, temp in points:
            here = f"{where}: {corner} {temp:g} C"
            mine = [f for f in samples if at(f, corner, temp)]
            seeds = [f.get("seed") for f in mine]
            if len(mine) != runs:
                out.append(f"{here}: {len(mine)} samples stored, the spec asks for {runs} runs")
            if sorted(seeds, key=str) != list(range(base, base + runs)):
                missing = sorted(set(range(base, base + runs)) - set(seeds))
                other = sorted(set(seeds) - set(range(base, base + runs)), key=str)
                out.append(f"{here}: seeds are not {base} .. {base + runs - 1} (missing {missing[:5]}, "
                           f"others {other[:5]}, {len(seeds) - len(set(seeds))} repeated)")
            ratios = [f["value"] for f in mine]
            for figure, stat in STATISTICS.items():
                stored = [f for f in figs if f["figure"] == figure and f["view"] == view and at(f, corner, temp)]
                if len(stored) != 1:
                    out.append(f"{here}: {len(stored)} {figure} figures stored, not one")
                    continue
                if len(ratios) < 2:
                    continue
                want = stat(ratios, result)
                if not math.isclose(stored[0]["value"], want, rel_tol=1e-9):
                    out.append(f"{here}: {figure} {stored[0]['value']:.6g} stored, its {len(ratios)} samples give "
                               f"{want:.6g}")
    return out


def mc_rows(spec: Spec) -> list:
    """The rows that hold a statistic of the Monte Carlo samples."""
    return [r for r in spec.rows if r.figure in STATISTICS or r.where == "monte_carlo"]


def test_each_monte_carlo_row_names_its_statistic():
    spec = load_spec(Path(mirror_results()["mirror_nmos"]["spec"]))
    runs = spec.conditions["monte_carlo"]["runs"]
    rows = mc_rows(spec)
    assert rows
    for row in rows:
        # a statistic this file cannot work out again would go unchecked
        assert row.figure in STATISTICS, f"{row.id}: no recomputation of {row.figure} here"
        assert TITLE_WORDS.get(row.figure, "") in row.title, row.title
        m = re.search(r"(\d+) fixed-seed runs", row.title)
        assert m and int(m.group(1)) == runs, f"{row.id}: title {row.title!r}, the spec runs {runs}"


def test_hand_written_samples_hold():
    results = mirror_results()
    assert set(results) == {"mirror_nmos", "mirror_pmos"}
    for name, result in results.items():
        assert mc_problems(name, result, load_spec(Path(result["spec"]))) == []


@pytest.mark.parametrize("fault", list(MC_FAULTS))
def test_a_planted_monte_carlo_fault_is_caught(fault):
    results = with_fault(fault)
    spec = load_spec(Path(results["mirror_nmos"]["spec"]))
    problems = mc_problems("mirror_nmos", results["mirror_nmos"], spec)
    assert problems, f"{fault}: not caught"
    assert all(p.startswith("mirror_nmos pre: ") for p in problems), problems
    assert mc_problems("mirror_pmos", results["mirror_pmos"], spec) == []


def test_population_sigma_is_not_the_sample_sigma():
    """The two differ by sqrt(40/39), 1.3 %: the check must see that, not round it away."""
    x = [4.0, 4.1, 3.9, 4.05]
    assert not math.isclose(_sample_sigma(x), math.sqrt(sum((v - _mean(x)) ** 2 for v in x) / len(x)), rel_tol=1e-3)


def test_the_short_runs_monte_carlo_figures_are_their_samples(short_run):
    checked = 0
    for name, result in short_run["results"].items():
        spec = load_spec(Path(result["spec"]))
        if not any(r.figure == "mc_ratio_sigma" for r in spec.rows):
            continue    # no ratio Monte Carlo (the quad's offsets: test_quad_short_run.py)
        assert mc_problems(name, result, spec) == []
        views = {f["view"] for f in result["figures"] if f["figure"] == "mc_ratio_sigma"}
        assert views == {"pre", "post"}, name
        checked += 1
    assert checked >= 2
