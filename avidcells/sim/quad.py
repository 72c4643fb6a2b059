"""Test bench of the matched quad (four devices A, B, C, D; pairs A-B and C-D): each
pair's input-referred offset, nominal and over fixed-seed mismatch samples.

The bench is the ngspice deck benches/quad/offset.spice.  Each device is diode-connected
and forced with the same ideal current, so a pair's offset is the difference of its two
gate voltages at equal drain currents (V(GA) - V(GB), V(GC) - V(GD)).  This module fills
the deck's setup, runs it and turns what it prints into `Figure`s; the arithmetic on
node voltages is the deck's, Python only takes the mean and standard deviation of the
samples.

Two runs per corner, each one ngspice process looping over the temperatures (four when
the pairs share a net, such as the OTA's da = dc: one per pair, the other held off); a
caller may ask for either alone (the flow: the nominal run, then the Monte Carlo):
  nominal (the corner's plain section): offset_nominal_ab/_cd, and per device vgs_a..d,
    gm_id_a..d and vov_a..d (2/(gm/Id): the overdrive gm/Id implies) for the inversion
    report and the hand estimate;
  mismatch (the corner's *_mm section), `mc_runs` samples, seeds seed_base + k, each one
    draw served at every temperature: offset_sample_ab/_cd (one per seed), offset_mean_ab/
    _cd, and offset_sigma_ab/_cd, the sample standard deviation (divisor runs - 1), per
    temperature.
All offsets in V, signed; every figure stamped with the view and extraction style.

What the quad's parameters must give (`p`, cells/quad.py's QuadParams): `kind` ("nfet" |
"pfet"), `rail` (the pin of the well or substrate: VDD for PMOS, VSS for NMOS) and `nets`,
(parameter, net) pairs or a mapping for ga gb gc gd da db dc dd sab scd; each net is a pin
of the cell's subcircuit.  The bench reaches each device of a pair on its own, so the two
devices of a pair may not share a gate or drain net; a device's gate on its own drain
(a diode) and nets shared across the pairs are fine, and the sources may be one net or two.
"""

from __future__ import annotations

import logging
import math
import statistics
from collections.abc import Mapping, Sequence
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from ..errors import ParameterError, ToolError
from ..kit import Kit
from ..netlist import subckt_pins
from ..spec import Figure
from ..tools import available_cores
from .ngspice import DeckRun, Setup, analysis_temps, integer, merge_records, positive, run_deck, wrapper_subckt

log = logging.getLogger(__name__)

BENCH_DIR = Path(__file__).resolve().parent.parent.parent / "benches" / "quad"
DECK = "offset"
WRAPPER = "bench_dut"
# The quad's net parameters (cells/quad.py): each device's gate and drain, the pairs' sources.
ROLES = ("ga", "gb", "gc", "gd", "da", "db", "dc", "dd", "sab", "scd")
PORTS = ("GA", "GB", "GC", "GD", "DA", "DB", "DC", "DD", "SRC", "RAIL")
PAIRS = ("ab", "cd")
DEVICES = ("a", "b", "c", "d")
# ngspice echoes numbers with 6 significant digits, and `setseed $&seed` goes through the
# same formatting: a larger seed would be silently rounded to another one.
MAX_SEED = 999_999
# The deck senses each device's drain current; an ideal source forces it, so anything
# but `id` means the cell joins a gate or drain to another net of the bench.
CURRENT_TOLERANCE = 1e-6


def _nets(p: Any) -> dict[str, str]:
    """The quad's nets by parameter (ga .. dd, sab, scd), checked for what the bench needs."""
    raw = getattr(p, "nets", None)
    try:
        nets = {str(k).lower(): v for k, v in dict(raw or {}).items()}
    except (TypeError, ValueError):
        nets = {}
    kind, rail = getattr(p, "kind", None), getattr(p, "rail", None)
    missing = [r for r in ROLES if not isinstance(nets.get(r), str) or not nets[r]]
    if kind not in ("nfet", "pfet") or not isinstance(rail, str) or not rail or missing:
        raise ParameterError(f"the quad bench needs the quad's kind (nfet or pfet), its rail pin and its nets "
                             f"{' '.join(ROLES)}; got kind={kind!r} rail={rail!r}, no {' '.join(missing) or '-'}")
    return nets


@dataclass(frozen=True)
class Phase:
    """One way of wiring the quad to the bench: the pairs it measures, the cell's pins ->
    the bench's nodes, the measured devices the cell itself diode-connects, and the
    devices held off (the other pair's, when the two pairs share a net)."""

    pairs: tuple[str, ...]
    connect: dict[str, str]
    diodes: tuple[str, ...]
    idle: tuple[str, ...] = ()

    @property
    def suffix(self) -> str:
        return "" if self.pairs == PAIRS else "_" + "_".join(self.pairs)

    @property
    def devices(self) -> tuple[str, ...]:
        return tuple(d for d in DEVICES if d not in self.idle)


@dataclass(frozen=True)
class _Task:
    corner: str
    mismatch: bool
    temps: tuple[float, ...]
    phase: Phase

    @property
    def folder(self) -> str:
        return f"{DECK}_{self.corner}{'_mm' if self.mismatch else ''}{self.phase.suffix}"


PAIR_OF = {"a": "ab", "b": "ab", "c": "cd", "d": "cd"}


def bench_phases(p: Any, ground_pins: Sequence[str] = ()) -> list[Phase]:
    """How the quad is wired to the bench: one phase measuring both pairs, or, when the
    pairs share a net (the OTA's da = dc), one phase per pair with the other held off.

    Every source pin (sab, scd: one net or two) goes to SRC and the rail to RAIL;
    `ground_pins` (substrate pins an extracted netlist may add, such as Magic's VSUBS) to
    the global ground.  A device whose gate and drain are one net of the cell is already
    a diode: its net goes to the bench's gate node.  A net shared by the two devices of
    one pair would join their diodes, and the bench could no longer force each one's
    current: refused, naming the roles.  In a phase of its own, a pair's nets go to its
    bench nodes and the other pair's own nets to SRC, so those devices carry no current
    (gate on source, or drain on source).
    """
    nets = _nets(p)
    rail = p.rail
    low = {r: nets[r].lower() for r in ROLES}
    signal = [r for r in ROLES if r[0] in "gd"]
    by_net: dict[str, list[str]] = {}
    for r in signal:
        by_net.setdefault(low[r], []).append(r)
    within = [rs for rs in by_net.values()
              if any(len({r[1] for r in rs if PAIR_OF[r[1]] == pair}) > 1 for pair in PAIRS)]
    if within:
        raise ParameterError("the offset bench forces each device of a pair through its own gate and drain, but the "
                             "quad joins " + "; ".join(f"{'/'.join(r.upper() for r in rs)} on {nets[rs[0]]}"
                                                       for rs in within))
    sources = {low["sab"], low["scd"]}
    clash = sorted(nets[rs[0]] for n, rs in by_net.items() if n in sources or n == rail.lower())
    if clash or rail.lower() in sources:
        raise ParameterError(f"the quad's gate or drain nets {', '.join(clash) or rail} are also its source or rail")
    cross = any(len({PAIR_OF[r[1]] for r in rs}) > 1 for rs in by_net.values())
    groups = [PAIRS] if not cross else [(pair,) for pair in PAIRS]
    phases = []
    for pairs in groups:
        measured = tuple(d for d in DEVICES if PAIR_OF[d] in pairs)
        connect: dict[str, str] = {}
        for rs in by_net.values():
            mine = [r for r in rs if r[1] in measured]
            # a diode's one net goes to its gate node; another pair's own net to SRC
            connect[nets[rs[0]]] = next((r for r in mine if r[0] == "g"), mine[0]).upper() if mine else "SRC"
        for r in ("sab", "scd"):
            connect[nets[r]] = "SRC"
        connect[rail] = "RAIL"
        for g in ground_pins:
            connect.setdefault(g, "0")
        diodes = tuple(d for d in measured if low[f"g{d}"] == low[f"d{d}"])
        phases.append(Phase(pairs, connect, diodes, tuple(d for d in DEVICES if d not in measured)))
    return phases


def bench_wrapper(cell: str, pins: Sequence[str], phase: Phase) -> str:
    """`.subckt bench_dut GA GB GC GD DA DB DC DD SRC RAIL` around the cell, by pin name.

    Ports no pin reaches stay open inside the wrapper: the drain port of a device the
    cell diode-connects itself (the deck's 0 V gate-drain source then carries no current,
    and the bench's current reaches the device through its gate node), and the ports of
    a device held off; the gate port of such a device goes to SRC through 1 kohm, so the
    deck's current into it has a path (a quarter of a millivolt at 250 nA)."""
    used = tuple(q for q in PORTS if q in phase.connect.values())
    text = wrapper_subckt(WRAPPER, used, cell, pins, phase.connect)
    if used == PORTS:
        return text
    _, rest = text.split("\n", 1)
    body, end = rest.rsplit("\n", 1)
    lines = [f".subckt {WRAPPER} {' '.join(PORTS)}",
             f"* open: {' '.join(q for q in PORTS if q not in used)} (no pin of the cell in this phase)", body]
    lines += [f"RIDLE{d.upper()} G{d.upper()} SRC 1k" for d in phase.idle]
    return "\n".join(lines + [end])


def _temp_match(t: float, temps: Sequence[float]) -> bool:
    return any(math.isclose(t, u, abs_tol=1e-6) for u in temps)


def _figures(task: _Task, result: DeckRun, id_: float, seed_base: int, mc_runs: int, view: str,
             rc: str) -> list[Figure]:
    where = f"{result.deck} in {result.run_dir}"
    simulated = analysis_temps(result.output)
    # The loop over temperatures is only trusted if ngspice says it simulated each one
    # (mc_source, for one, silently resets the temperature to the default).
    for t in task.temps:
        if not _temp_match(t, simulated):
            raise ToolError(f"{where}: ngspice never simulated at {t} C (it did at {sorted(set(simulated))})")
    extra = sorted({r["temp"] for r in result.records if "temp" in r and not _temp_match(r["temp"], task.temps)})
    if extra:
        raise ToolError(f"{where}: results for temperatures not asked for: {extra}")
    figures: list[Figure] = []
    pairs, devices, diodes = task.phase.pairs, task.phase.devices, task.phase.diodes
    if not task.mismatch:
        merged = merge_records(result.records, ("temp",))
        names = [f"off_{p}" for p in pairs] + [f"{q}_{d}" for q in ("vgs", "id", "gm_id", "vov") for d in devices]
        for t in task.temps:
            rec = next((v for k, v in merged.items() if math.isclose(k[0], t, abs_tol=1e-6)), None)
            missing = [k for k in names if rec is None or k not in rec]
            if missing:
                raise ToolError(f"{where}: no {', '.join(missing)} at {t} C")
            for d in devices:
                if d in diodes:
                    continue    # the cell's own diode: its current does not pass the deck's sense
                if not math.isclose(rec[f"id_{d}"], id_, rel_tol=CURRENT_TOLERANCE):
                    raise ToolError(f"{where}: device {d.upper()} carries {rec[f'id_{d}']:.6g} A at {t} C, not the "
                                    f"bench's {id_:.6g} A: its gate or drain is joined to another device's net")
            figures += [Figure(f"offset_nominal_{p}", rec[f"off_{p}"], view, task.corner, t, rc) for p in pairs]
            figures += [Figure(f"{q}_{d}", rec[f"{q}_{d}"], view, task.corner, t, rc)
                        for q in ("vgs", "gm_id", "vov") for d in devices]
        return figures
    want = [seed_base + k for k in range(mc_runs)]
    for t in task.temps:
        samples = [r for r in result.records if "seed" in r and math.isclose(r.get("temp", math.nan), t, abs_tol=1e-6)]
        seeds = [int(r["seed"]) for r in samples]
        if seeds != want or any(f"off_{p}" not in r for r in samples for p in pairs):
            raise ToolError(f"{where}: expected {' and '.join('off_' + p for p in pairs)} for seeds "
                            f"{want[0]}..{want[-1]} at {t} C, got seeds {seeds}")
        for p in pairs:
            values = [r[f"off_{p}"] for r in samples]
            figures += [Figure(f"offset_sample_{p}", v, view, task.corner, t, rc, seed=s)
                        for s, v in zip(seeds, values)]
            figures.append(Figure(f"offset_mean_{p}", statistics.fmean(values), view, task.corner, t, rc))
            if len(values) >= 2:
                figures.append(Figure(f"offset_sigma_{p}", statistics.stdev(values), view, task.corner, t, rc))
    return figures


def run_quad_benches(kit: Kit, dut: Path, cell_name: str, p: Any, conditions: Mapping, view: str, corner: str,
                     temps: Sequence[float], rc: str, workdir: Path, mc_runs: int, *, nominal: bool = True,
                     jobs: int = 1, ground_pins: Sequence[str] = ("VSUBS",),
                     bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """Run the offset bench on `cell_name` (from netlist `dut`) at `corner` and return its figures.

    p:          the quad's checked parameters (kind, rail, nets: see the module's docstring).
    conditions: the spec's (spec/quad.yaml): supply (V), id (A per device), monte_carlo
                {seed_base} (its points are the caller's to choose).
    temps:      temperatures (C) of the nominal run and of the Monte Carlo (never empty).
    mc_runs:    mismatch samples at this corner and each of `temps` (0: none), seeds
                seed_base + k at every corner and temperature, so a sample is the same
                draw wherever it runs; its statistics per temperature.
    nominal:    False: the Monte Carlo alone, at `temps` (the flow caches the nominal
                figures and each Monte Carlo point apart, and asks for them in two calls).
    view, rc:   stamped on each figure (pre/post, extraction style).
    jobs:       ngspice processes at once (the nominal run and the Monte Carlo).
    Each run has its own folder workdir/<cell>/offset_<corner>[_mm][_ab|_cd] with setup,
    deck, .spiceinit and log.  Raises ToolError when ngspice fails or prints less than asked.
    """
    device = kit.device(getattr(p, "kind", None) or "")
    supply = positive("supply", conditions.get("supply"))
    if supply > kit.supply_max:
        raise ParameterError(f"supply={supply} V exceeds the {kit.name} devices' {kit.supply_max} V")
    id_ = positive("id", conditions.get("id"))
    mc = conditions.get("monte_carlo") or {}
    mc_runs = integer("mc_runs", mc_runs, 0)
    seed_base = integer("monte_carlo.seed_base", mc.get("seed_base"), 1)
    if seed_base + max(mc_runs, 1) - 1 > MAX_SEED:
        raise ParameterError(f"seeds up to {seed_base + mc_runs - 1} exceed {MAX_SEED} (ngspice prints 6 digits)")
    jobs = integer("jobs", jobs, 1)
    if jobs > available_cores():
        raise ParameterError(f"jobs={jobs} is more than the {available_cores()} cores available")
    temps_t = tuple(float(t) for t in temps)
    if any(not math.isfinite(t) for t in temps_t) or len(set(temps_t)) != len(temps_t):
        raise ParameterError(f"temps must be distinct finite temperatures in C, got {list(temps)}")
    if not temps_t:
        raise ParameterError("nothing to simulate: no temperatures")
    nominal = bool(nominal)
    if not nominal and not mc_runs:
        raise ParameterError("nothing to simulate: no nominal run and no Monte Carlo runs")
    kit.spice_lib(corner)               # an unknown corner fails here, before any run
    dut = Path(dut).resolve()

    pins = subckt_pins(dut, cell_name)
    phases = bench_phases(p, ground_pins)
    wrappers = {ph.suffix: bench_wrapper(cell_name, pins, ph) for ph in phases}
    tasks = [t for ph in phases for t in ([_Task(corner, False, temps_t, ph)] if nominal else [])
             + ([_Task(corner, True, temps_t, ph)] if mc_runs else [])]
    spinit = kit.path("spinit")

    def one(task: _Task) -> list[Figure]:
        runs = mc_runs if task.mismatch else 0
        params = {"vdd": supply, "id": id_, "polarity": device.polarity, "mc_runs": runs, "seed_base": seed_base}
        lib, section = kit.spice_lib(task.corner, mismatch=task.mismatch)
        what = f"pair {' and '.join(task.phase.pairs).upper()}" + (
            f", {' '.join(task.phase.idle).upper()} held off" if task.phase.idle else "")
        setup = Setup(lib=lib, section=section, includes=(dut,), subckts=(wrappers[task.phase.suffix],), params=params,
                      temps=task.temps,
                      comment=f"offset bench ({'mismatch, ' + str(runs) + ' samples' if runs else 'nominal'}; {what}), "
                              f"cell {cell_name} from {dut}, {device.kind}")
        result = run_deck(bench_dir / f"{DECK}.spice", Path(workdir) / cell_name / task.folder, setup, spinit)
        log.info("%s %s: %.1f s", cell_name, task.folder, result.seconds)
        return _figures(task, result, id_, seed_base, runs, view, rc)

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

