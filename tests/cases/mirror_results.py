"""Results of the mirror's two default variants written by hand (no tool runs), for the
datasheet and Monte Carlo gates, and the Monte Carlo faults planted in them.

Every figure a full run gives its rows, with values that move from corner to corner
and with temperature, so that no best case is also the worst; the NMOS ratio error is
negative at one point (its |x| rows must take the magnitude); the PMOS misses its
compliance at one post-layout point (one NOT MET); each view has 40 samples whose
statistics are worked out here independently of the library's benches.
"""

from __future__ import annotations

import copy
import random
import statistics

from avidcells.signoff import SIGNOFF_KEYS
from avidcells.spec import SPEC_DIR

SPEC = SPEC_DIR / "mirror.yaml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 100.0)
MC_CORNER, MC_TEMP, RUNS, SEED_BASE = "tt", 27.0, 40, 1000
N = 4
PROVENANCE = {"date": "2026-01-01T00:00:00Z", "commit": "0000000", "dirty": False,
              "tools": {"ngspice": "45"}, "kit": {"name": "sky130A", "root": "/nowhere"}}


def _fig(figure: str, value: float, view: str, corner: str, temp: float, seed: int | None = None) -> dict:
    d = {"figure": figure, "value": value, "view": view, "corner": corner, "temp": temp,
         "rc": "" if view == "pre" else "ngspice()"}
    if seed is not None:
        d["seed"] = seed
    return d


def _routing(net: str, length: float, vias: int) -> dict:
    return {"net": net, "length": length, "vias": vias, "metal": None}


def _matching(name: str) -> dict:
    """A matching record as signoff/matching.py writes it: the NMOS's row as drawn, one
    unit's diffusion end 4 nm farther (under the grid: it passes); the PMOS's with its
    well notched down over unit 2, so its units' well distances differ and the group
    fails.  The page must print each device's nearest, not its farthest."""
    pitch, y = 20.98, -0.155
    well = {i: None for i in range(7)} if name == "mirror_nmos" else {i: 1.63 for i in range(7)} | {2: 1.0}
    roles = ["dummy", "out", "out", "ref", "out", "out", "dummy"]
    units = [{"index": i, "device": r, "centre": [i * pitch, y], "orientation": "" if r == "dummy" else
              "gate along y, source right", "well": None if r == "dummy" else well[i],
              "lod": [] if r == "dummy" else [[0.29, 0.294 if i == 5 else 0.29]]} for i, r in enumerate(roles)]
    problems = [] if name == "mirror_nmos" else [
        "group mirror: well edge 1.000 um from unit 2 (out), 1.630 um from unit 1 (out) (well proximity differs)"]
    devices = [
        {"device": "ref", "units": [3], "centroid": [3 * pitch, y], "offset": 0.0,
         "orientation": "gate along y, source right", "well": well[3], "sa": 0.29, "sb": 0.29,
         "gate": _routing("IREF", 364.19, 289), "drain": _routing("IREF", 364.19, 289)},
        {"device": "out", "units": [1, 2, 4, 5], "centroid": [3 * pitch, y], "offset": 0.0,
         "orientation": "gate along y, source right", "well": None if well[2] is None else 1.0, "sa": 0.29,
         "sb": 0.29, "gate": _routing("IREF", 364.19, 289), "drain": _routing("OUT", 210.11, 83)}]
    group = {"name": "mirror", "centroid": "common", "common": [3 * pitch, y], "error": 0.0,
             "rows": [" ".join(roles)], "pairs": [], "devices": devices, "units": units, "problems": problems}
    return {"passed": not problems, "summary": "; ".join(problems) or "clean", "problems": problems,
            "groups": [group]}


def _variant(name: str, kind: str, k: float, sigma: float) -> dict:
    figs = []
    for view in ("pre", "post"):
        post = 1.0 if view == "pre" else 1.003
        for ci, corner in enumerate(CORNERS):
            for t in TEMPS:
                step = ci + t / 200
                err = (0.004 + 0.0005 * step) * k * post
                if (corner, t) == ("sf", -40.0):
                    err = -0.009 * k * post          # the largest magnitude, and negative
                comp = (0.30 + 0.01 * step) * post
                if name == "mirror_pmos" and view == "post" and (corner, t) == ("ss", 100.0):
                    comp = 0.52                      # past the 0.5 V limit
                figs += [_fig("ratio_error", err, view, corner, t),
                         _fig("compliance", comp, view, corner, t),
                         _fig("iout", 1e-6 * (1 + 0.002 * step) * post, view, corner, t),
                         _fig("rout_ac", (200e6 + 10e6 * ci + 0.2e6 * t) * k * post, view, corner, t)]
        rng = random.Random(f"{name} {view}")
        ratios = [N * (1 + rng.gauss(0.0, sigma)) for _ in range(RUNS)]
        figs += [_fig("mc_sample", r, view, MC_CORNER, MC_TEMP, SEED_BASE + i) for i, r in enumerate(ratios)]
        figs += [_fig("mc_ratio_mean", statistics.fmean(ratios) / N, view, MC_CORNER, MC_TEMP),
                 _fig("mc_ratio_sigma", statistics.stdev(ratios) / N, view, MC_CORNER, MC_TEMP)]
    return {
        "provenance": PROVENANCE, "cell": name, "type": "mirror", "title": f"{name}: a hand-written result",
        "designer": False, "origin": "tests/cases/mirror_results.py", "spec": str(SPEC), "mode": "full",
        "kit": "sky130A", "params": {"kind": kind, "w": 2.3, "l": 20.0, "nf": 1, "n": N},
        "conditions": {"supply": 3.3, "iref": 2.5e-7, "vout": 1.65},
        "condition_units": {"supply": "V", "iref": "A", "vout": "V"}, "notes": [],
        "gds": None, "image": None,
        "signoff": {key: {"passed": True, "summary": "clean"} for key in SIGNOFF_KEYS} | {"matching": _matching(name)},
        "errors": [], "netlists": {}, "figures": figs,
    }


def mirror_results() -> dict[str, dict]:
    """Both default variants, as write_results would store them."""
    return {"mirror_nmos": _variant("mirror_nmos", "nfet", 1.0, 0.011),
            "mirror_pmos": _variant("mirror_pmos", "pfet", 0.2, 0.012)}


# --- Monte Carlo faults, each in the NMOS pre-layout view -----------------------------

def _samples(result: dict, view: str) -> list[dict]:
    return [f for f in result["figures"] if f["figure"] == "mc_sample" and f["view"] == view]


def _set(result: dict, figure: str, view: str, value: float) -> None:
    for f in result["figures"]:
        if f["figure"] == figure and f["view"] == view:
            f["value"] = value


def _keep(result: dict, view: str, keep) -> list[float]:
    """Keep only the samples `keep` accepts; returns the kept ratios."""
    result["figures"] = [f for f in result["figures"]
                         if not (f["figure"] == "mc_sample" and f["view"] == view and not keep(f))]
    return [f["value"] for f in _samples(result, view)]


def sample_dropped(result: dict) -> None:
    """Seed 1017's sample is lost; the sigma is still the one of all 40."""
    _keep(result, "pre", lambda f: f["seed"] != SEED_BASE + 17)


def sample_dropped_and_sigma_of_the_rest(result: dict) -> None:
    """Seed 1017's sample is lost and the sigma taken over the other 39."""
    ratios = _keep(result, "pre", lambda f: f["seed"] != SEED_BASE + 17)
    _set(result, "mc_ratio_sigma", "pre", statistics.stdev(ratios) / N)


def population_sigma(result: dict) -> None:
    """The population standard deviation (divisor 40) stands for the sample one (39)."""
    ratios = [f["value"] for f in _samples(result, "pre")]
    _set(result, "mc_ratio_sigma", "pre", statistics.pstdev(ratios) / N)


def mean_as_sigma(result: dict) -> None:
    ratios = [f["value"] for f in _samples(result, "pre")]
    _set(result, "mc_ratio_sigma", "pre", statistics.fmean(ratios) / N)


def sigma_not_divided_by_n(result: dict) -> None:
    ratios = [f["value"] for f in _samples(result, "pre")]
    _set(result, "mc_ratio_sigma", "pre", statistics.stdev(ratios))


def twenty_runs(result: dict) -> None:
    """20 runs where the spec asks for 40, their statistics consistent with themselves."""
    ratios = _keep(result, "pre", lambda f: f["seed"] < SEED_BASE + 20)
    _set(result, "mc_ratio_sigma", "pre", statistics.stdev(ratios) / N)
    _set(result, "mc_ratio_mean", "pre", statistics.fmean(ratios) / N)


def seeds_from_one(result: dict) -> None:
    """40 runs, but seeded 1..40 rather than the spec's seed_base 1000 .. 1039."""
    for f in _samples(result, "pre"):
        f["seed"] -= SEED_BASE - 1


def sample_at_another_corner(result: dict) -> None:
    _samples(result, "pre")[5]["corner"] = "ss"


MC_FAULTS = {f.__name__: f for f in (sample_dropped, sample_dropped_and_sigma_of_the_rest, population_sigma,
                                     mean_as_sigma, sigma_not_divided_by_n, twenty_runs, seeds_from_one,
                                     sample_at_another_corner)}


def with_fault(fault: str) -> dict[str, dict]:
    results = copy.deepcopy(mirror_results())
    MC_FAULTS[fault](results["mirror_nmos"])
    return results
