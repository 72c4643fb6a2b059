"""The OTA as the flow sees it, with its benches written here (no tool runs): for the
flow's Monte Carlo plan, its per-point cache and the rows it feeds.

`stub_ota` replaces the OTA cell's `simulate` (and `simulate_corner`) for one test: the
nominal call gives `idd` at each temperature; the Monte Carlo call gives, at each of its
temperatures, `mc_runs` samples of each OTA seeded seed_base + k, their median, minimum
and 10th percentile, and the margin of the medians, as sim/ota_sym.py names them; every
call is recorded as (view, corner, temps, mc_runs).  `ota_cell_run` is a CellRun of the
default OTA whose netlists are small files of their own.
"""

from __future__ import annotations

import statistics
from pathlib import Path

from avidcells.cells import get_cell
from avidcells.flow import CellRun
from avidcells.spec import Figure
from avidcells.variants import default_variants

OTA = get_cell("ota_sym")


def samples_at(temp: float, runs: int, centre: float) -> list[float]:
    """`runs` CMRR values (dB) around `centre`, moving with temperature; all above 70 dB."""
    return [centre + temp / 50 + ((7 * k) % 11 - 5) for k in range(runs)]


def mc_figures(view: str, corner: str, temps, rc: str, runs: int, seed_base: int) -> list[Figure]:
    out = []
    for t in temps:
        medians = {}
        for prefix, centre in (("", 90.0), ("twin_", 72.0)):
            values = samples_at(t, runs, centre)
            out += [Figure(prefix + "cmrr_50hz_mc", x, view, corner, t, rc, seed=seed_base + k)
                    for k, x in enumerate(values)]
            medians[prefix] = statistics.median(values)
            out += [Figure(prefix + "cmrr_50hz_median", medians[prefix], view, corner, t, rc),
                    Figure(prefix + "cmrr_50hz_min", min(values), view, corner, t, rc),
                    Figure(prefix + "cmrr_50hz_p10", sorted(values)[runs // 10], view, corner, t, rc)]
        out.append(Figure("cmrr_50hz_margin_mc_median", medians[""] - medians["twin_"], view, corner, t, rc))
    return out


def stub_ota(monkeypatch) -> list[tuple]:
    """The OTA's benches replaced for this test; the calls it gets, in order."""
    calls: list[tuple] = []

    def simulate(kit, p, conditions, dut, view, corner, temps, rc, workdir, mc_runs, others=None):
        assert temps, "the flow asked for benches at no temperature"
        assert others and set(others) == {p.twin}, others
        calls.append((view, corner, tuple(temps), mc_runs))
        if not mc_runs:
            return [Figure("idd", 1.5e-6, view, corner, t, rc) for t in temps]
        return mc_figures(view, corner, temps, rc, mc_runs, conditions["monte_carlo"]["seed_base"])

    monkeypatch.setattr(OTA, "simulate", simulate)
    monkeypatch.setattr(OTA, "simulate_corner", lambda *args, **kw: [])
    return calls


def ota_cell_run(kit, folder: Path) -> CellRun:
    v = next(v for v in default_variants(kit, cells=["ota_sym"]) if v.name == "ota_sym")
    run = CellRun(v, Path(folder) / v.name)
    for key, top in (("pre", v.name), (f"pre:{v.params.twin}", v.params.twin)):
        path = Path(folder) / f"{top}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f".subckt {top} INP INN OUT IBIAS VDD VSS\n.ends\n")
        run.netlists[key] = str(path)
    return run
