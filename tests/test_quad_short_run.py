"""The short run's quads (CI's build/short): each pair's offset rows, pre- and post-layout,
held to the independent check of tests/cases/quad_offset_check.py.

At every point of the run's plan (the rows are reported over corners), in both views:
the spec's samples, their statistics recomputed, the sigma within a factor of 2 of
Pelgrom; and two seeds measured again, by the check's own deck, on each netlist the
samples came from (the pre-layout schematic and the post-layout R+C netlist).
"""

from __future__ import annotations

from pathlib import Path

from avidcells.kit import Kit
from avidcells.spec import SPEC_DIR, load_spec

from cases.quad_offset_check import independent_offsets, offset_problems, sample_problems

NET_PARAMS = ("ga", "gb", "gc", "gd", "da", "db", "dc", "dd", "sab", "scd")
RAIL = {"nfet": "VSS", "pfet": "VDD"}


def test_the_short_runs_quad_offsets(short_run: dict, kit: Kit, tmp_path: Path) -> None:
    quads = {n: r for n, r in short_run["results"].items() if r["type"] == "quad"}
    assert quads, "the short run holds no quad"
    assert set(quads) == set(load_spec(SPEC_DIR / "quad.yaml").variants), sorted(quads)
    for name, result in quads.items():
        spec = load_spec(Path(result["spec"]))
        c = spec.conditions
        assert offset_problems(name, result, spec, kit) == []
        plan = ({(corner, float(t)) for corner, t in c["short"]} if result["mode"] == "short" else
                {(corner, float(t)) for corner in c["corners"] for t in c["temps"]})
        for view in ("pre", "post"):
            got = {(f["corner"], f["temp"]) for f in result["figures"]
                   if f["figure"] == "offset_sigma_ab" and f["view"] == view}
            assert got == plan, f"{name} {view}: offset sigma at {sorted(got)}, the plan is {sorted(plan)}"
        params = result["params"]
        nets = {k: params[k] for k in NET_PARAMS}
        base = c["monte_carlo"]["seed_base"]
        # the first point of the Monte Carlo set the run covers (the quad's set is every point)
        corner, temp = next((k, float(t)) for k in c["monte_carlo"]["corners"] for t in c["monte_carlo"]["temps"]
                            if (k, float(t)) in plan)
        for view in ("pre", "post"):
            rc = next(f["rc"] for f in result["figures"] if f["figure"] == "offset_sigma_ab" and f["view"] == view
                      and f["corner"] == corner)
            netlist = Path(result["netlists"]["pre" if view == "pre" else f"post:{rc}"])
            measured = independent_offsets(kit, netlist, result["cell"], nets, RAIL[params["kind"]], params["kind"],
                                           c["supply"], c["id"], corner, temp, [base, base + 1],
                                           tmp_path / f"{name}_{view}")
            assert sorted(measured) == [base, base + 1], (name, view, sorted(measured))
            assert sample_problems(name, result, measured, view, corner, temp) == []
