"""The symmetric OTA's input offset under mismatch, and its independent check, on the
compensated OTA and its twin (benches/ota_sym/offset.spice).

The deck runs mc.spice's Monte Carlo (the kit's *_mm section, sample k seeded seed_base + k
by `setseed` and `mc_source`, the temperatures looped inside each sample, so sample k is
the same draw at every temperature) and on each draw, at each temperature:

  primary  the OTA in buffer connection (OUT on INN, INP at vcm, the load on OUT: nothing
           at DC), an operating point: the offset vos = V(out) - V(inp)
  check    the same draw with OUT (and INN with it) held at vcm by a source: the output
           current iout0 at zero differential input over the transconductance gm from a
           +-1 mV DC step of INP: iout0/gm
  linear   the held output current over gt, its slope along the buffer's own feedback path
           (a +-1 mV step of the hold: OUT and INN together): -iout0/gt

Why the two estimates differ at all.  Held, OUT and INN sit at vcm; free, at vcm + vos.
To first order the free buffer balances iout0 + gt vos = 0, gt = -(gm + gout) + gcm (gout
the output conductance, gcm the common-mode transconductance, INN's move being common
mode as much as differential), so
    iout0/gm - vos  =  vos (gout - gcm)/gm  =  vos (1/A - 1/CMRR_dc)
with A the open-loop DC gain (~60 dB here: 0.1 %) and CMRR_dc the sample's DC common-mode
rejection (~1e-4 and below).  The linear estimate holds both terms and meets vos to second
order in vos.  Measured on the default OTA (tt 27 C and sf -40 C, 40 seeds): see
benches/ota_sym/README.md; the stated agreement (check_problems) is per sample
|iout0/gm - vos| <= CHECK_REL |vos| + CHECK_ABS.

Figures per OTA (twin_ prefix for the twin), corner and temperature, in V:
  offset_mc            each seed's vos (seed set)
  offset_mean          their mean
  offset_sigma         their sample standard deviation (divisor runs - 1)
  offset_check_mc      each seed's iout0/gm (seed set)
  offset_check_sigma   their sample standard deviation
  offset_check_worst   the largest |iout0/gm - vos| over the samples
  offset_linear_worst  the largest |-iout0/gt - vos| over the samples
  offset_nominal       vos with nominal devices (the corner's own section): the systematic
                       offset the mean scatters about (with `nominal`)

Every run is an ngspice process (`set num_threads=1` in the deck); one that fails, prints a
line the parser cannot read, or lacks a sample or a value is an error (ToolError, one line
naming the run and what is wrong; the run folder keeps the log), never a figure.
The command line: python -m avidcells.sim.ota_offset --help
"""

from __future__ import annotations

import argparse
import json
import math
import statistics
import sys
import time
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from ..errors import AvidError, KitError, MissingToolError, ParameterError, ToolError
from ..kit import Kit
from ..spec import Figure
from ..tools import which
from .ngspice import DeckRun, integer, merge_records
from .ota_sym import BENCH_DIR, DUTS, MAX_SEED, _Context, _corner, _Dut, _run, _temps, bench_context

OFFSET_DECK = "offset"
# what the deck prints per temperature and seed (one line per analysis)
KEYS = ("iout0", "gm", "gt", "vos", "vout")
# the stated agreement of the check with the primary figure, per sample: the first-order
# difference is vos (1/A - 1/CMRR_dc), ~0.1 % at A ~ 60 dB, and second-order terms add up to
# ~0.1 % more at the largest samples (11 mV): measured worst 0.15 % at tt 27 C and 0.22 % at
# sf -40 C over 40 seeds, so 1 % leaves a factor of four; CHECK_ABS covers samples near zero
# offset (the 6 digits ngspice prints of iout0 and gm, the solver's tolerances)
CHECK_REL = 0.01
CHECK_ABS = 1e-6            # V
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
NAMES = ("offset_mc", "offset_mean", "offset_sigma", "offset_check_mc", "offset_check_sigma",
         "offset_check_worst", "offset_linear_worst", "offset_nominal")


# ---------------------------------------------------------------------------------------
# statistics and the worst cases


def sample_sigma(values: Sequence[float]) -> float:
    """The sample standard deviation (divisor n - 1) of at least two values."""
    if len(values) < 2:
        raise ParameterError(f"a sample standard deviation needs at least 2 values, got {len(values)}")
    return statistics.stdev(values)


def worst_disagreement(primary: Mapping[int, float], check: Mapping[int, float]) -> tuple[int, float]:
    """(seed, check - primary) of the seed where the two estimates differ most in
    magnitude; on a tie the lowest seed.  Both must hold the same seeds."""
    if set(primary) != set(check):
        only_p = sorted(set(primary) - set(check))
        only_c = sorted(set(check) - set(primary))
        raise ParameterError(f"the estimates hold different seeds: only the primary {only_p}, only the check {only_c}")
    if not primary:
        raise ParameterError("no samples to compare")
    seed = min(primary, key=lambda s: (-abs(check[s] - primary[s]), s))
    return seed, check[seed] - primary[seed]


def _point_order(point: tuple[str, str, float]) -> tuple:
    view, corner, temp = point
    return (view, CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner, temp)


def worst_point(figures: Sequence[Figure], name: str, key: Callable[[float], float] = abs) -> Figure | None:
    """The figure `name` (not a sample) whose key(value) is the largest over the points it
    was measured at (default: the largest magnitude); on a tie the first point in view,
    corner and temperature order, whatever the order of `figures`.  A value that is no
    number is the worst of all.  None when no point has it."""
    at = [f for f in figures if f.figure == name and f.seed is None]
    if not at:
        return None

    def rank(f: Figure) -> tuple:
        v = f.value
        bad = not math.isfinite(v)
        return (0 if bad else 1, 0.0 if bad else -key(v), _point_order((f.view, f.corner, f.temp)))

    return min(at, key=rank)


# ---------------------------------------------------------------------------------------
# figures


def offset_figures(prefix: str, samples: Sequence[tuple[int, Mapping[str, float]]], view: str, corner: str,
                   temp: float, rc: str) -> list[Figure]:
    """The figures of one OTA at one point from its samples: [(seed, {iout0, gm, gt, vos})]
    in seed order, as offset.spice prints them."""
    if len(samples) < 2:
        raise ParameterError(f"{prefix or 'comp'} at {corner} {temp:g} C: {len(samples)} sample(s), a sigma needs 2")
    seeds = [s for s, _ in samples]
    if len(set(seeds)) != len(seeds):
        raise ParameterError(f"{prefix or 'comp'} at {corner} {temp:g} C: a seed given twice in {seeds}")
    for s, r in samples:
        lacking = [k for k in ("iout0", "gm", "gt", "vos") if k not in r]
        if lacking:
            raise ParameterError(f"{prefix or 'comp'} at {corner} {temp:g} C, seed {s}: no {', '.join(lacking)}")
        if not r["gm"] > 0 or not r["gt"] < 0:
            raise ToolError(f"{prefix or 'comp'} at {corner} {temp:g} C, seed {s}: gm {r['gm']:.4g} A/V and gt "
                            f"{r['gt']:.4g} A/V (expected gm > 0 > gt): no transconductance to refer the output "
                            "current to")

    def fig(name: str, value: float, seed: int | None = None) -> Figure:
        return Figure(prefix + name, value, view, corner, temp, rc, seed=seed)

    vos = {s: r["vos"] for s, r in samples}
    check = {s: r["iout0"] / r["gm"] for s, r in samples}
    linear = {s: -r["iout0"] / r["gt"] for s, r in samples}
    out = [fig("offset_mc", vos[s], s) for s in seeds]
    out += [fig("offset_check_mc", check[s], s) for s in seeds]
    out += [fig("offset_mean", statistics.fmean(vos.values())),
            fig("offset_sigma", sample_sigma(list(vos.values()))),
            fig("offset_check_sigma", sample_sigma(list(check.values()))),
            fig("offset_check_worst", abs(worst_disagreement(vos, check)[1])),
            fig("offset_linear_worst", abs(worst_disagreement(vos, linear)[1]))]
    return out


def check_problems(figures: Sequence[Figure], rel: float = CHECK_REL, abs_tol: float = CHECK_ABS) -> list[str]:
    """Each OTA, point and seed where the check misses the primary figure by more than
    rel |vos| + abs_tol; a point whose two estimates hold different seeds, or that has one
    without the other, is a problem too.  No samples at all is a problem."""
    by: dict[tuple, dict[str, dict[int, float]]] = {}
    for f in figures:
        if f.seed is None:
            continue
        for name in ("offset_mc", "offset_check_mc"):
            if f.figure.endswith(name) and f.figure[:-len(name)] in DUTS.values():
                by.setdefault((f.figure[:-len(name)], f.view, f.corner, f.temp), {}).setdefault(name, {})[f.seed] = \
                    f.value
    if not by:
        return ["no offset samples"]
    out = []
    for (prefix, view, corner, temp), got in sorted(by.items(), key=lambda kv: (kv[0][0], _point_order(kv[0][1:]))):
        who = f"{'twin' if prefix else 'comp'} {view} {corner} {temp:g} C"
        vos, check = got.get("offset_mc", {}), got.get("offset_check_mc", {})
        if set(vos) != set(check) or not vos:
            out.append(f"{who}: the offset and its check hold different seeds ({sorted(set(vos) ^ set(check))})")
            continue
        for s in sorted(vos):
            d = check[s] - vos[s]
            bound = rel * abs(vos[s]) + abs_tol
            if not (abs(d) <= bound):
                out.append(f"{who}, seed {s}: the check {check[s] * 1e3:.4f} mV misses the offset {vos[s] * 1e3:.4f} mV "
                           f"by {d * 1e6:+.2f} uV (allowed {bound * 1e6:.2f} uV)")
    return out


# ---------------------------------------------------------------------------------------
# running


def _samples(result: DeckRun, temps: Sequence[float], seeds: Sequence[int],
             where: str) -> dict[float, list[tuple[int, dict[str, float]]]]:
    """temp -> [(seed, record)] in seed order, each record holding KEYS; a seed or a value
    missing, a seed or temperature not asked for, k and seed out of step: ToolError, one
    line."""
    rows = [r for r in result.records if "seed" in r]
    merged = merge_records(rows, ("temp", "k", "seed"))
    base = seeds[0]
    for (_, k, seed) in merged:
        if seed != base + k:
            raise ToolError(f"{where}: sample k={k:g} printed seed {seed:g}, not {base + k:g}")
    extra = sorted({t for t, _, _ in merged if not any(math.isclose(t, u, abs_tol=1e-6) for u in temps)})
    if extra:
        raise ToolError(f"{where}: samples at temperatures not asked for: {extra}")
    out = {}
    for t in temps:
        got = {int(s): v for (tt, _, s), v in merged.items() if math.isclose(tt, t, abs_tol=1e-6)}
        missing = [s for s in seeds if s not in got]
        if missing:
            raise ToolError(f"{where}: {len(missing)} of {len(seeds)} sample(s) missing at {t:g} C "
                            f"(seeds {_seed_list(missing)})")
        unasked = sorted(set(got) - set(seeds))
        if unasked:
            raise ToolError(f"{where}: samples not asked for at {t:g} C (seeds {_seed_list(unasked)})")
        for s in seeds:
            lacking = [k for k in KEYS if k not in got[s]]
            if lacking:
                raise ToolError(f"{where}: seed {s} at {t:g} C has no {', '.join(lacking)}")
        out[t] = [(s, got[s]) for s in seeds]
    return out


def _seed_list(seeds: Sequence[int], most: int = 8) -> str:
    shown = ", ".join(str(s) for s in seeds[:most])
    return shown + (f", ... ({len(seeds) - most} more)" if len(seeds) > most else "")


def _one_line(e: BaseException) -> str:
    """An error's first line; when that line only announces what follows (it ends in a
    colon, as ngspice.run_deck's "ngspice reported errors in ...:" does), with the next."""
    lines = [ln.strip() for ln in str(e).strip().splitlines() if ln.strip()]
    if not lines:
        return type(e).__name__
    return f"{lines[0]} {lines[1]}" if lines[0].endswith(":") and len(lines) > 1 else lines[0]


@dataclass(frozen=True)
class _Task:
    label: str
    call: Callable[[], object]


def _execute(tasks: Sequence[_Task], jobs: int, progress: Callable[[str], None] | None) -> list[object]:
    """Each task's result, in order, `jobs` at once; one progress line per finished task.
    After a failure no further task starts; the failures are raised at the end as one
    ToolError, one line each (the first line of each; the whole text is the cause's)."""
    say = progress or (lambda line: None)
    results: list[object] = [None] * len(tasks)
    failed: list[tuple[str, AvidError]] = []
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending: dict[Future, tuple[int, float]] = {}
        nxt = 0
        while nxt < len(tasks) or pending:
            while nxt < len(tasks) and len(pending) < jobs and not failed:
                pending[pool.submit(tasks[nxt].call)] = (nxt, time.monotonic())
                nxt += 1
            if not pending:
                break
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for fut in finished:
                i, start = pending.pop(fut)
                done += 1
                seconds = time.monotonic() - start
                try:
                    results[i] = fut.result()
                    say(f"[{done}/{len(tasks)}] {tasks[i].label} ok {seconds:.1f} s")
                except AvidError as e:
                    say(f"[{done}/{len(tasks)}] {tasks[i].label} FAILED {seconds:.1f} s: {_one_line(e)}")
                    failed.append((tasks[i].label, e))
    if failed:
        error = ToolError("\n".join(f"{label}: {_one_line(e)}" for label, e in failed))
        raise error from failed[0][1]
    return results


def run_offset(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str,
               temps: Sequence[float], view: str, rc: str, workdir: Path, *, runs: int | None = None,
               nominal: bool = True, jobs: int = 1, progress: Callable[[str], None] | None = None,
               ground_pins: Sequence[str] = ("VSUBS",), bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """The input offset under mismatch and its check (module docstring) on each DUT.

    duts, conditions, corner, temps, view, rc: as ota_sym.run_ota_benches takes them (the
    spec's conditions as bench_context checks them: supply, iref, load_buffer (on OUT,
    nothing at DC), cmrr_frequency, monte_carlo {runs, seed_base}; the inputs and the hold
    at mid-supply).
    runs:      seeds (default the spec's monte_carlo runs; at least 2), seed_base + k, the
               same seeds as mc.spice's: sample k is the same draw as the CMRR's sample k.
    nominal:   also run the deck once in the corner's nominal section (offset_nominal).
    workdir:   runs in workdir/<dut>/offset_<corner>_mm (and offset_<corner>).
    jobs:      ngspice processes at once; `progress` gets one line per finished run.
    Returns the figures of the module docstring, each OTA at each of `temps`.  Raises
    ParameterError on bad input and MissingToolError without ngspice, before anything is
    written; ToolError (one line per failed run) when a run fails or prints less than asked.
    """
    if not isinstance(conditions, Mapping) or not isinstance(conditions.get("monte_carlo"), Mapping):
        raise ParameterError("conditions must be the spec's, with monte_carlo {runs, seed_base}")
    mc = conditions["monte_carlo"]
    runs = integer("runs", mc.get("runs") if runs is None else runs, 2)
    seed_base = integer("monte_carlo.seed_base", mc.get("seed_base"), 1)
    if seed_base + runs - 1 > MAX_SEED:
        raise ParameterError(f"seeds up to {seed_base + runs - 1} exceed {MAX_SEED} (ngspice prints 6 digits)")
    corner = _corner(kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("nothing to simulate: no temperatures")
    jobs = integer("jobs", jobs, 1)
    which("ngspice")          # a missing simulator stops the run before anything is written
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir, decks=(OFFSET_DECK,),
                                 ground_pins=ground_pins, bench_dir=bench_dir)
    seeds = list(range(seed_base, seed_base + runs))
    span = f"{corner} {'/'.join(f'{t:g}' for t in temps)} C"

    def mm(dut: _Dut) -> _Task:
        def call():
            return _deck(ctx, dut, corner, temps, seeds, mismatch=True)
        return _Task(f"offset {dut.cell} {span}, {runs} seeds", call)

    def nom(dut: _Dut) -> _Task:
        def call():
            return _deck(ctx, dut, corner, temps, [ctx.seed_base], mismatch=False)
        return _Task(f"offset {dut.cell} {span}, nominal devices", call)

    tasks = [mm(d) for d in checked] + ([nom(d) for d in checked] if nominal else [])
    results = _execute(tasks, jobs, progress)
    figures: list[Figure] = []
    for i, dut in enumerate(checked):
        for t in temps:
            figures += offset_figures(dut.prefix, results[i][t], ctx.view, corner, t, ctx.rc)
            if nominal:
                (_, rec), = results[len(checked) + i][t]
                figures.append(Figure(dut.prefix + "offset_nominal", rec["vos"], ctx.view, corner, t, ctx.rc))
    return figures


def _deck(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], seeds: Sequence[int], *,
          mismatch: bool) -> dict[float, list[tuple[int, dict[str, float]]]]:
    try:
        run = _run(ctx, dut, OFFSET_DECK, corner, temps, mismatch=mismatch, mc_runs=len(seeds))
        return _samples(run, temps, seeds, f"{OFFSET_DECK}.spice in {run.run_dir}")
    except ToolError as e:
        folder = ctx.workdir / dut.key / f"{OFFSET_DECK}_{corner}{'_mm' if mismatch else ''}"
        line = _one_line(e)
        raise ToolError(line if str(folder) in line else f"{OFFSET_DECK}.spice in {folder}: {line}") from e


# ---------------------------------------------------------------------------------------
# the report


def _cell(value: float, factor: float, fmt: str, width: int) -> str:
    return f"{'-' if math.isnan(value) else format(value * factor, fmt):>{width}}"


def offset_table(figures: Sequence[Figure], names: Mapping[str, str]) -> list[str]:
    """One line per OTA and point: samples, mean (with its standard error) beside the
    nominal offset, sigma, the check's sigma, the worst disagreements; then the largest
    sigma of each OTA over the points."""
    val = {(f.figure, f.view, f.corner, f.temp): f.value for f in figures if f.seed is None}
    points = sorted({(f.view, f.corner, f.temp) for f in figures if f.figure.endswith("offset_sigma")},
                    key=_point_order)
    lines = [f"{'OTA':<12} {'point':<14} {'runs':>4} {'mean (mV)':>14} {'nominal (mV)':>12} {'sigma (mV)':>10} "
             f"{'check sigma (mV)':>16} {'worst |check-vos| (uV)':>22} {'worst |linear-vos| (uV)':>23}"]
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        for view, corner, t in points:
            def v(name: str) -> float:
                return val.get((prefix + name, view, corner, t), math.nan)
            n = sum(1 for f in figures if f.figure == prefix + "offset_mc" and f.seed is not None
                    and (f.view, f.corner, f.temp) == (view, corner, t))
            se = v("offset_sigma") / math.sqrt(n) if n else math.nan
            where = f"{view} {corner} {t:g} C"
            mean = "-" if math.isnan(v("offset_mean")) else f"{v('offset_mean') * 1e3:+.3f} +- {se * 1e3:.3f}"
            cells = [_cell(v("offset_nominal"), 1e3, "+.3f", 12), _cell(v("offset_sigma"), 1e3, ".3f", 10),
                     _cell(v("offset_check_sigma"), 1e3, ".3f", 16), _cell(v("offset_check_worst"), 1e6, ".2f", 22),
                     _cell(v("offset_linear_worst"), 1e6, ".3f", 23)]
            lines.append(f"{names[key]:<12} {where:<14} {n:>4} {mean:>14} " + " ".join(cells))
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        w = worst_point(figures, prefix + "offset_sigma")
        if w is not None:
            lines.append(f"largest offset sigma of {names[key]}: {w.value * 1e3:.3f} mV ({w.view} {w.corner} "
                         f"{w.temp:g} C, of {len(points)} point(s))")
    return lines


# ---------------------------------------------------------------------------------------
# command line


def default_duts(kit: Kit, out: Path) -> tuple[dict[str, tuple[Path, str]], dict]:
    """The default OTA and its twin netlisted as the flow does (views written from the
    cell, xschem's simulation netlist of each), under out/; the spec's conditions."""
    from ..cells.ota_sym import CELL
    from ..signoff.lvs import xschem_netlist
    from ..variants import default_variants
    v = next(x for x in default_variants(kit, cells=[CELL.name]) if x.name == CELL.name)
    p = v.params
    xdir = Path(out) / "xschem"
    xdir.mkdir(parents=True, exist_ok=True)
    (xdir / f"{p.name}.sch").write_text(CELL.schematic(p))
    (xdir / f"{p.name}.sym").write_text(CELL.symbol(p))
    for fname, text in CELL.extra_views(p).items():
        (xdir / fname).write_text(text)
    sub = Path(out) / "sim_netlist"
    duts = {"comp": (xschem_netlist(kit, xdir / f"{p.name}.sch", sub, lvs=False), p.name),
            "twin": (xschem_netlist(kit, xdir / f"{p.twin}.sch", sub / p.twin, lvs=False), p.twin)}
    return duts, v.spec.conditions


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avidcells.sim.ota_offset", description=(
        "The symmetric OTA's input offset under mismatch (buffer connection, V(out) - V(inp) per fixed seed) "
        "beside its check (the held output current over Gm), both OTAs."))
    ap.add_argument("--corner", required=True, help="process corner (tt ss ff sf fs)")
    ap.add_argument("--temps", type=float, nargs="+", help="temperatures (C; default the spec's)")
    ap.add_argument("--out", type=Path, required=True, help="the run's folder")
    ap.add_argument("--runs", type=int, default=None, help="Monte Carlo seeds (default the spec's, 40)")
    ap.add_argument("--ota", choices=("comp", "twin", "both"), default="both")
    ap.add_argument("--netlist", type=Path, help="the compensated OTA's netlist (default: the default OTA's, "
                                                 "netlisted as the flow does)")
    ap.add_argument("--cell", help="its subckt name (with --netlist)")
    ap.add_argument("--twin-netlist", type=Path, help="the twin's netlist")
    ap.add_argument("--twin-cell", help="its subckt name (with --twin-netlist)")
    ap.add_argument("--no-nominal", action="store_true", help="skip the nominal-device run")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    ap.add_argument("--bench-dir", type=Path, default=BENCH_DIR, help=argparse.SUPPRESS)
    try:
        args = ap.parse_args(list(sys.argv[1:] if argv is None else argv))
    except SystemExit as e:
        return int(e.code or 0)
    try:
        from ..kit import load_kit
        from ..spec import SPEC_DIR, load_spec
        kit = load_kit()
        out = Path(args.out)
        if args.netlist or args.twin_netlist:
            for flag, net, cell in (("--netlist", args.netlist, args.cell),
                                    ("--twin-netlist", args.twin_netlist, args.twin_cell)):
                if (net is None) != (cell is None):
                    raise ParameterError(f"{flag} and its cell name go together")
            duts = {}
            if args.netlist:
                duts["comp"] = (args.netlist, args.cell)
            if args.twin_netlist:
                duts["twin"] = (args.twin_netlist, args.twin_cell)
            conditions = load_spec(SPEC_DIR / "ota_sym.yaml").conditions
        else:
            duts, conditions = default_duts(kit, out)
        if args.ota != "both":
            if args.ota not in duts:
                raise ParameterError(f"--ota {args.ota}: no such netlist given")
            duts = {args.ota: duts[args.ota]}
        names = {k: cell for k, (_, cell) in duts.items()}
        temps = args.temps if args.temps else conditions["temps"]
        say = lambda line: print(line, flush=True)  # noqa: E731
        figures = run_offset(kit, duts, conditions, args.corner, temps, "pre", "", out / "offset", runs=args.runs,
                             nominal=not args.no_nominal, jobs=args.jobs, progress=say, bench_dir=args.bench_dir)
    except (ParameterError, KitError, MissingToolError) as e:
        for line in str(e).splitlines():
            print(f"ota_offset: {line}", file=sys.stderr)
        return 2
    except AvidError as e:
        print(f"ota_offset: a run failed:\n{e}", file=sys.stderr)
        return 1
    table = offset_table(figures, names)
    problems = check_problems(figures)
    out.mkdir(parents=True, exist_ok=True)
    (out / "offset_figures.json").write_text(json.dumps([f.to_dict() for f in figures], indent=1) + "\n")
    (out / "offset.txt").write_text("\n".join(table + problems) + "\n")
    print("\n".join(table))
    for p in problems:
        print(f"CHECK FAILED: {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
