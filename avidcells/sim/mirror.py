"""Test benches of the ratioed 1:N current mirror (NMOS and PMOS), and the figures they give.

The benches are the ngspice decks in benches/mirror/ (op.spice, sweep.spice, mc.spice);
this module only fills their setup, runs them (in parallel, at most `jobs` at a time)
and turns the numbers they print into `Figure`s.  All arithmetic on the simulated
waveforms happens inside the decks, so a designer running a deck by hand sees the same
numbers; Python only takes the mean and standard deviation of the Monte Carlo samples.

The device under test is any netlist holding `.subckt <cell>` with pins named IREF, OUT
and the rail (the caller names it: the mirror cell's VSS or VDD) in any order, plus
optional substrate pins (Magic's VSUBS) that go to ground.
"""

from __future__ import annotations

import logging
import math
import statistics
from collections.abc import Sequence
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..kit import Kit
from ..netlist import subckt_pins
from ..spec import Figure
from ..tools import available_cores
from .ngspice import DeckRun, Setup, analysis_temps, integer, merge_records, positive, run_deck, wrapper_subckt

log = logging.getLogger(__name__)

BENCH_DIR = Path(__file__).resolve().parent.parent.parent / "benches" / "mirror"
BENCHES = ("op", "sweep", "mc")
WRAPPER = "bench_dut"
PORTS = ("IREF", "OUT", "RAIL")
# The sweep must resolve the knee of a characteristic whose compliance is a few hundred mV.
MAX_VSTEP = 0.01
# ngspice echoes numbers with 6 significant digits, and `setseed $&seed` goes through the
# same formatting: a larger seed would be silently rounded to another one.
MAX_SEED = 999_999

# Deck result name -> figure name, per bench.
OP_FIGURES = {"iout": "iout", "ratio": "ratio", "ratio_error": "ratio_error", "vgs": "vgs",
              "rout_ac": "rout_ac", "gm_id": "gm_id"}
SWEEP_FIGURES = {"ratio": "ratio_sweep", "ratio_error": "ratio_error_sweep", "rout": "rout_sweep",
                 "compliance": "compliance"}


@dataclass(frozen=True)
class _Task:
    bench: str
    corner: str
    mismatch: bool
    temps: tuple[float, ...]

    @property
    def folder(self) -> str:
        return f"{self.bench}_{self.corner}{'_mm' if self.mismatch else ''}"


def _figures(task: _Task, result: DeckRun, n: int, seed_base: int, mc_runs: int, view: str,
             rc: str) -> list[Figure]:
    where = f"{result.deck} in {result.run_dir}"
    simulated = analysis_temps(result.output)
    # The loop over temperatures is only trusted if ngspice says it simulated each one
    # (mc_source, for one, silently resets the temperature to the default).
    for t in task.temps:
        if not any(math.isclose(s, t, abs_tol=1e-6) for s in simulated):
            raise ToolError(f"{where}: ngspice never simulated at {t} C (it did at {sorted(set(simulated))})")
    if task.bench in ("op", "sweep"):
        names = OP_FIGURES if task.bench == "op" else SWEEP_FIGURES
        merged = merge_records(result.records, ("temp",))
        extra = [k[0] for k in merged if not any(math.isclose(k[0], t, abs_tol=1e-6) for t in task.temps)]
        if extra:
            raise ToolError(f"{where}: results for temperatures not asked for: {extra}")
        figures: list[Figure] = []
        for t in task.temps:
            rec = next((v for k, v in merged.items() if math.isclose(k[0], t, abs_tol=1e-6)), None)
            missing = [k for k in names if rec is None or k not in rec]
            if missing:
                raise ToolError(f"{where}: no {', '.join(missing)} at {t} C")
            figures += [Figure(fig, rec[key], view, task.corner, t, rc) for key, fig in names.items()]
        return figures
    # Monte Carlo: one record per sample and temperature, seeds seed_base + k at each;
    # the statistics per temperature, never over samples of another point.
    want = [seed_base + k for k in range(mc_runs)]
    figures = []
    for t in task.temps:
        samples = [r for r in result.records if "seed" in r and math.isclose(r.get("temp", math.nan), t, abs_tol=1e-6)]
        seeds = [int(r["seed"]) for r in samples]
        if seeds != want or any("ratio" not in r for r in samples):
            raise ToolError(f"{where}: expected ratio for seeds {want[0]}..{want[-1]} at {t} C, got seeds {seeds}")
        ratios = [r["ratio"] for r in samples]
        figures += [Figure("mc_sample", r, view, task.corner, t, rc, seed=s) for s, r in zip(seeds, ratios)]
        figures.append(Figure("mc_ratio_mean", statistics.fmean(ratios) / n, view, task.corner, t, rc))
        if len(ratios) >= 2:
            figures.append(Figure("mc_ratio_sigma", statistics.stdev(ratios) / n, view, task.corner, t, rc))
    return figures


def run_mirror_benches(kit: Kit, dut: Path, cell: str, n: int, kind: str, corners: Sequence[str],
                       temps: Sequence[float], workdir: Path, *, rail: str, view: str = "pre", rc: str = "",
                       vdd: float = 3.3, iref: float = 250e-9,
                       vout: float = 1.65, mc_runs: int = 40, seed_base: int = 1000, jobs: int = 1,
                       vstep: float = 0.005, compliance_drop: float = 0.02, mc_corner: str = "tt",
                       mc_temps: Sequence[float] = (27.0,), benches: Sequence[str] = BENCHES,
                       ground_pins: Sequence[str] = ("VSUBS",), bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """Run the mirror benches on `cell` (from netlist `dut`) and return its figures.

    n:        nominal ratio Iout/Iref.  kind: "nfet" (sinks current; the rail is 0 V) or
              "pfet" (sources current; the rail is vdd).
    rail:     the cell's pin that is its rail (VSS or VDD).
    view, rc: stamped on each figure: the netlist's view (pre/post) and extraction style.
    corners:  kit corners for op and sweep, each at every temperature in `temps` (C),
              one ngspice process per (bench, corner) looping over the temperatures.
    Monte Carlo: `mc_runs` mismatch samples (0: none) at mc_corner's _mm section and
              each of mc_temps, seeds seed_base + k at every temperature (one draw per
              seed: sample k is the same devices at each), in one process looping over
              the temperatures; the mean and sigma per temperature.
    jobs:     ngspice processes at once (at most the cores this process may use).
    benches:  which of "op", "sweep", "mc" to run.
    ground_pins: cell pins, if present, tied to the global ground (substrate).
    Each run has its own folder workdir/<cell>/<bench>_<corner>[_mm] with setup, deck,
    .spiceinit and log.

    Figures (spec.Figure, SI units; fractions for errors): per corner and temperature iout, ratio,
    ratio_error (Iout/(n Iref) - 1, signed), vgs (magnitude), rout_ac, gm_id (reference
    device) from op; ratio_sweep, ratio_error_sweep, rout_sweep, compliance (distance
    from the rail) from sweep; and mc_sample (ratio, with its seed), mc_ratio_mean and
    mc_ratio_sigma (mean and sample standard deviation of the ratio, as fractions of n).
    """
    device = kit.device(kind)
    n = integer("n", n, 1)
    vdd = positive("vdd", vdd)
    if vdd > kit.supply_max:
        raise ParameterError(f"vdd={vdd} V exceeds the {kit.name} devices' {kit.supply_max} V")
    iref = positive("iref", iref)
    vout = positive("vout", vout)
    if vout >= vdd:
        raise ParameterError(f"vout={vout} V must lie between the rails (0 and vdd={vdd} V)")
    vstep = positive("vstep", vstep)
    if vstep > MAX_VSTEP:
        raise ParameterError(f"vstep={vstep} V is coarser than {MAX_VSTEP} V")
    compliance_drop = positive("compliance_drop", compliance_drop)
    mc_runs = integer("mc_runs", mc_runs, 0)
    seed_base = integer("seed_base", seed_base, 1)
    if seed_base + max(mc_runs, 1) - 1 > MAX_SEED:
        raise ParameterError(f"seeds up to {seed_base + mc_runs - 1} exceed {MAX_SEED} (ngspice prints 6 digits)")
    jobs = integer("jobs", jobs, 1)
    if jobs > available_cores():
        raise ParameterError(f"jobs={jobs} is more than the {available_cores()} cores available")
    unknown = [b for b in benches if b not in BENCHES]
    if unknown or not benches:
        raise ParameterError(f"benches must be among {', '.join(BENCHES)}, got {list(benches)}")
    temps_t = tuple(float(t) for t in temps)
    if not temps_t or any(not math.isfinite(t) for t in temps_t) or len(set(temps_t)) != len(temps_t):
        raise ParameterError(f"temps must be distinct finite temperatures in C, got {list(temps)}")
    if isinstance(mc_temps, (str, bytes)) or not isinstance(mc_temps, Sequence):
        raise ParameterError(f"mc_temps must be a list of temperatures in C, got {mc_temps!r}")
    mc_temps_t = tuple(float(t) for t in mc_temps)
    if "mc" in benches and mc_runs and (not mc_temps_t or any(not math.isfinite(t) for t in mc_temps_t)
                                         or len(set(mc_temps_t)) != len(mc_temps_t)):
        raise ParameterError(f"mc_temps must be distinct finite temperatures in C, got {list(mc_temps)}")
    corners_t = tuple(corners)
    for c in corners_t + ((mc_corner,) if "mc" in benches and mc_runs else ()):
        kit.spice_lib(c)            # an unknown corner fails here, before any run
    dut = Path(dut).resolve()

    pins = subckt_pins(dut, cell)
    connect = {"IREF": "IREF", "OUT": "OUT", rail: "RAIL"}
    connect.update({g: "0" for g in ground_pins})
    wrapper = wrapper_subckt(WRAPPER, PORTS, cell, pins, connect)
    params = {"vdd": vdd, "iref": iref, "vout": vout, "n": n, "polarity": device.polarity,
              "vstep": vstep, "compliance_drop": compliance_drop, "mc_runs": mc_runs, "seed_base": seed_base}

    tasks = [_Task(b, c, False, temps_t) for c in corners_t for b in ("op", "sweep") if b in benches]
    if "mc" in benches and mc_runs > 0:
        tasks.append(_Task("mc", mc_corner, True, mc_temps_t))
    spinit = kit.path("spinit")

    def one(task: _Task) -> list[Figure]:
        lib, section = kit.spice_lib(task.corner, mismatch=task.mismatch)
        setup = Setup(lib=lib, section=section, includes=(dut,), subckts=(wrapper,), params=params,
                      temps=task.temps, comment=f"{task.bench} bench, cell {cell} from {dut}, {kind}, 1:{n}")
        result = run_deck(bench_dir / f"{task.bench}.spice", Path(workdir) / cell / task.folder, setup, spinit)
        log.info("%s %s: %.1f s", cell, task.folder, result.seconds)
        return _figures(task, result, n, seed_base, mc_runs, view, rc)

    figures: list[Figure] = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures: list[Future[list[Figure]]] = [pool.submit(one, t) for t in tasks]
        try:
            for f in futures:
                figures += f.result()
        except BaseException:
            for f in futures:
                f.cancel()
            raise
    return figures
