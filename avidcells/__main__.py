"""Command line: `python -m avidcells COMMAND ...`; `python -m avidcells run CELL --help` lists a cell's flags.

  run [CELL --PARAM VALUE ...] [--variants FILE] [--mode short|full] [--out DIR]
          build, sign off and simulate: the default cells (no CELL), one cell at the
          designer's sizes and conditions, or the variants of a small YAML file; write
          GDS, netlists, results and datasheets into the run's folder; end with one
          verdict line per cell
  sweep [CELL ...] [--points N] [--seed S] [--subset ci] [--jobs J] [--scheduler ADDRESS]
          build and check a fixed-seed sweep of each cell's legal parameter sets (no
          simulation); one progress line per point, a report per cell, one verdict
          line per cell
  report  print the verdicts of a results folder
  signoff build the default cells and run sign-off steps (the make targets)
  check   the EDA tools and the process kit
  release-check  fail unless a full run of HEAD with a clean tree leaves the
                 not-yet-met list empty

Exit codes: 0 verdicts met; 1 a sign-off step failed, a step could not run, a
designer's binding row was missed (or, once released, any binding row), a sweep point
was not clean; 2 bad input
(a spec or variants file, a parameter, an unknown cell or kit, a missing tool), with
one line naming it and nothing written.
"""

from __future__ import annotations

import argparse
import contextlib
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from .cells import CELLS, get_cell
from .cells.base import Cell
from .errors import AvidError, KitError, MissingToolError, ParameterError
from .flow import MODES, ROOT, default_jobs, run_variants
from .kit import load_kit
from .provenance import git_commit
from .release import full_run_of_head, released
from .report import load_results, report, step_word
from .signoff import SIGNOFF_KEYS
from .sweep import (DEFAULT_POINTS, DEFAULT_SEED, SUBSETS, TOOLS_NEEDED, NoSweepSpace, cell_space, report_text,
                    run_sweep, scheduler_executor, subset_points, sweep_points, verdict_line)
from .tools import available_cores, check_tools
from .variants import command_line_variant, default_variants, file_variants


class _Parser(argparse.ArgumentParser):
    """argparse, but a usage error is one line and exit 2."""

    def error(self, message: str):
        sys.stderr.write(f"{self.prog}: {message} (see {self.prog} --help)\n")
        sys.exit(2)


def _flag(name: str) -> list[str]:
    dashed = name.replace("_", "-")
    return [f"--{name}"] + ([f"--{dashed}"] if dashed != name else [])


def run_parser(cell: Cell | None = None) -> _Parser:
    ap = _Parser(prog="avidcells run", description=(
        "Build, sign off and simulate cells.  Without CELL: the default cells of spec/ "
        "(what make does).  With CELL: one variant at the sizes given by its flags, judged "
        "against the cell's table.  With --variants: the variants of a YAML file."))
    ap.add_argument("cell", nargs="?", help=f"a registered cell: {', '.join(CELLS)}")
    ap.add_argument("--variants", type=Path, help="a YAML file of variants (see avidcells/variants.py)")
    ap.add_argument("--name", help="name of the variant (default: one that encodes its size)")
    ap.add_argument("--spec", type=Path, help="the table to judge against (default: spec/<cell>.yaml)")
    ap.add_argument("--mode", choices=MODES, default="full",
                    help="full: every corner at every temperature; short: CI's short list (default full)")
    ap.add_argument("--out", "--build", dest="out", type=Path,
                    help="the run's folder (default build/<mode> for the default cells, "
                         "build/designs/<variant or file> for a designer's)")
    ap.add_argument("--datasheets", type=Path, help="write datasheets and pictures here (default <out>/datasheets)")
    ap.add_argument("--figures", type=Path,
                    help="a full run of the default cells only (make): write the figures its verdicts read here "
                         "(figures/, committed), what a short run's unmeasured points are judged on")
    ap.add_argument("--jobs", type=int, default=None, help="tool runs at once (default: the cores)")
    if cell is not None:
        g = ap.add_argument_group(f"{cell.name} parameters")
        for p in cell.params:
            req = "required" if p.required else f"default {p.default}"
            choices = f"; one of {', '.join(p.choices)}" if p.choices else ""
            g.add_argument(*_flag(p.name), dest=f"param__{p.name}", metavar=p.type.__name__.upper(),
                           help=f"{p.help} ({req}{choices})")
        g = ap.add_argument_group(f"{cell.name} conditions (default: the table's)")
        for p in cell.conditions:
            g.add_argument(*_flag(p.name), dest=f"cond__{p.name}", metavar="VALUE",
                           help=f"{p.help} ({p.unit})" if p.unit else p.help)
    return ap


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _negative_values(argv: list[str], cell: Cell) -> list[str]:
    """argv with each of the cell's flags joined to the number after it (`--iref -1e-6` ->
    `--iref=-1e-6`): argparse takes `-1e-6` for an unknown option rather than a value,
    and the designer would read its "expected one argument" instead of the cell's own
    word on a negative current."""
    flags = {f for p in cell.params + cell.conditions for f in _flag(p.name)}
    out: list[str] = []
    i = 0
    while i < len(argv):
        if argv[i] in flags and i + 1 < len(argv) and _is_number(argv[i + 1]):
            out.append(f"{argv[i]}={argv[i + 1]}")
            i += 2
        else:
            out.append(argv[i])
            i += 1
    return out


def cmd_run(argv: list[str]) -> int:
    first = run_parser()
    pre, _ = first.parse_known_args([a for a in argv if a not in ("-h", "--help")])
    cell = get_cell(pre.cell) if pre.cell else None
    args = run_parser(cell).parse_args(_negative_values(argv, cell) if cell is not None else argv)
    if args.jobs is not None and args.jobs < 1:
        raise ParameterError(f"--jobs must be at least 1, got {args.jobs}")
    kit = load_kit()
    if cell is not None and args.variants:
        raise ParameterError("give either CELL with its flags or --variants FILE, not both")
    if cell is not None:
        params = {p.name: getattr(args, f"param__{p.name}") for p in cell.params}
        conds = {p.name: getattr(args, f"cond__{p.name}") for p in cell.conditions
                 if getattr(args, f"cond__{p.name}") is not None}
        variants = [command_line_variant(kit, cell.name, params, conds, args.name, args.spec)]
        out = args.out or ROOT / "build" / "designs" / variants[0].name
    elif args.variants:
        if args.name or args.spec:
            raise ParameterError("--name and --spec go with CELL; a variants file names its own")
        variants = file_variants(kit, args.variants)
        out = args.out or ROOT / "build" / "designs" / args.variants.stem
    else:
        if args.name or args.spec:
            raise ParameterError("--name and --spec go with CELL")
        variants = default_variants(kit)
        out = args.out or ROOT / "build" / args.mode
    out = Path(out).resolve()
    datasheets = Path(args.datasheets).resolve() if args.datasheets else out / "datasheets"
    committed = (ROOT / "datasheets").resolve()
    if any(v.designer for v in variants) and (datasheets == committed or out == committed):
        raise ParameterError(f"a designer's run never writes into the committed {committed}: choose another --out")
    # Before the first folder is made: a tool found missing mid-run leaves it half-written.
    check_tools()
    if args.figures is not None and (args.mode != "full" or any(v.designer for v in variants)):
        raise ParameterError("--figures is for a full run of the default cells (make): a short run or a "
                             "designer's cell is no evidence for the committed figures")
    command = "python -m avidcells run " + " ".join(argv)
    run_variants(variants, args.mode, out, args.jobs or default_jobs(), kit, datasheets, command=command,
                 figures_dir=args.figures)
    rep = report(load_results(out / "results"))
    print("")
    print(rep.text)
    print(f"\nresults: {out / 'results'}; datasheets: {datasheets}; GDS: {out}/<variant>/layout/")
    return rep.exit_code(released())


def cmd_report(results: Path) -> int:
    rep = report(load_results(results))
    print(rep.text)
    if rep.not_met and released():
        print("released: every binding row must be met", file=sys.stderr)
    return rep.exit_code(released())


def cmd_release_check(results: Path) -> int:
    """A release is cut only from the results of a full run made from HEAD with a clean
    tree whose not-yet-met list is empty and whose sign-off passed."""
    found = load_results(results)
    rep = report(found)
    print(rep.text)
    ok, words = full_run_of_head(found, ROOT)
    print(f"release-check: {words}")
    why = []
    if not ok:
        why.append("the results are not of a full run of HEAD with a clean tree")
    if rep.not_met:
        why.append(f"the not-yet-met list holds {rep.not_met} item(s)")
    if rep.signoff_failed or rep.errors:
        why.append(f"{len(rep.signoff_failed)} sign-off step(s) failed, {len(rep.errors)} step(s) could not run")
    if why:
        print("no release: " + "; ".join(why), file=sys.stderr)
        return 1
    print("release-check: a release may be cut")
    return 0


def cmd_signoff(steps: list[str], build: Path | None, jobs: int | None) -> int:
    kit = load_kit()
    variants = default_variants(kit)
    keys = tuple(s for s in steps if s != "gds")
    out = Path(build or ROOT / "build" / "full").resolve()
    runs = run_variants(variants, "full", out, jobs or default_jobs(), kit, steps=keys, simulate=False)
    failed = []
    for name, run in runs.items():
        if not run.variant.cell.has_layout:
            print(f"{name:<18} sign-off     n/a   schematic level: no layout yet")
            failed += [f"{name} {e}" for e in run.errors]
            continue
        print(f"{name:<18} gds          {run.gds}")
        for key in keys:
            s = run.signoff.get(key, {"passed": False, "summary": "not run"})
            print(f"{name:<18} {key:<12} {step_word(s):<4}  {s['summary']}")
            if not s["passed"]:
                failed.append(f"{name} {key}")
        failed += [f"{name} {e}" for e in run.errors]
    if failed:
        print("SIGN-OFF FAILED: " + ", ".join(failed), file=sys.stderr)
    return 1 if failed else 0


def sweep_parser() -> _Parser:
    ap = _Parser(prog="avidcells sweep", description=(
        "Build and check a fixed-seed sweep of each cell's legal parameter sets: the edge points of "
        "its sweep space, then random draws its check accepts.  Each point gets its layout, the "
        "kit's KLayout deck, Magic's drc(full), LVS and the cell's geometry check (no simulation); "
        "one progress line per point, a markdown report and one verdict line per cell.  Exit 0 only "
        "when every point is clean."))
    ap.add_argument("cells", nargs="*", metavar="CELL",
                    help=f"registered cells (default: every one with a sweep space: {', '.join(CELLS)})")
    ap.add_argument("--points", type=int, default=None, help=f"points per cell (default {DEFAULT_POINTS})")
    ap.add_argument("--seed", type=int, default=DEFAULT_SEED,
                    help=f"seed of the draws (default {DEFAULT_SEED}: the committed reports' sweep)")
    ap.add_argument("--subset", choices=sorted(SUBSETS),
                    help="only a fixed subset of the full sweep: " +
                         ", ".join(f"{k} = its first {n} points" for k, n in SUBSETS.items()))
    ap.add_argument("--jobs", type=int, default=None,
                    help="points at once in the local pool (default: the cores this process may use)")
    ap.add_argument("--scheduler", metavar="ADDRESS",
                    help="run the points on an existing Dask cluster, e.g. tcp://host:8786 (needs "
                         "dask.distributed; its workers need this library, the tools and the kit, and "
                         "--out on a file system they share)")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "sweep",
                    help="the points' folders go in OUT/<cell>/<point> (default build/sweep)")
    ap.add_argument("--report", type=Path, default=None,
                    help="a folder for one <cell>.md each, or for one cell a .md file (default: OUT)")
    return ap


def cmd_sweep(argv: list[str]) -> int:
    args = sweep_parser().parse_args(argv)
    if args.points is not None and args.points < 1:
        raise ParameterError(f"--points must be at least 1, got {args.points}")
    if args.points is not None and args.subset:
        raise ParameterError(f"--points and --subset {args.subset} exclude each other: a subset is a fixed "
                             f"part of the full sweep")
    if args.jobs is not None and args.jobs < 1:
        raise ParameterError(f"--jobs must be at least 1, got {args.jobs}")
    kit = load_kit()
    if args.cells:
        cells = [get_cell(name) for name in dict.fromkeys(args.cells)]
    else:
        cells = []
        for cell in CELLS.values():
            try:
                cell_space(kit, cell)
                cells.append(cell)
            except NoSweepSpace:
                print(f"avidcells sweep: cell {cell.name} skipped: it has no sweep space")
        if not cells:
            raise ParameterError("no registered cell has a sweep space (Cell.sweep_space)")
    out = args.out.resolve()
    report = (args.report or out).resolve()
    if report.suffix == ".md" and len(cells) > 1:
        raise ParameterError(f"--report {args.report} is one file, but {len(cells)} cells are swept: "
                             f"give a folder")
    count = args.points or DEFAULT_POINTS
    points = {c.name: subset_points(kit, c, args.subset, args.seed) if args.subset
              else sweep_points(kit, c, count, args.seed) for c in cells}
    # before the first folder is made, like `run`
    check_tools(TOOLS_NEEDED)
    # what the sweep is made from, before it writes anything
    made = {"date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"), "commit": git_commit(ROOT)}
    jobs = min(args.jobs or default_jobs(), available_cores())
    everything = [p for pts in points.values() for p in pts]
    with (scheduler_executor(args.scheduler) if args.scheduler else contextlib.nullcontext()) as executor:
        workers = f"the Dask cluster at {args.scheduler}" if args.scheduler else \
            f"{min(jobs, len(everything))} local worker process(es)"
        print(f"avidcells sweep: {', '.join(f'{n} {len(p)} points' for n, p in points.items())}, seed {args.seed}, "
              f"on {workers}, in {out}", flush=True)
        t0 = time.monotonic()
        results = run_sweep(everything, out, executor, jobs, show=lambda line: print(line, flush=True))
        wall = time.monotonic() - t0
    print("")
    failed = False
    for cell in cells:
        mine = [r for r in results if r.point.cell == cell.name]
        path = report if report.suffix == ".md" else report / f"{cell.name}.md"
        what = f"--subset {args.subset}" if args.subset else f"--points {len(mine)}"
        command = f"python -m avidcells sweep {cell.name} {what} --seed {args.seed}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report_text(kit, cell, mine, args.seed, command, workers, wall, made))
        print(f"report: {path}")
        failed |= not all(r.clean for r in mine)
    for cell in cells:
        print(verdict_line(cell.name, [r for r in results if r.point.cell == cell.name]))
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = _Parser(prog="avidcells", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("run", help="build, sign off and simulate cells (run CELL --help for a cell's flags)",
                   add_help=False)
    sub.add_parser("sweep", help="build and check a fixed-seed sweep of legal parameter sets (sweep --help)",
                   add_help=False)
    p = sub.add_parser("report", help="print the verdicts of a results folder")
    p.add_argument("--results", type=Path, default=ROOT / "build" / "short" / "results")
    p = sub.add_parser("release-check", help="fail unless a full run of HEAD with a clean tree leaves the "
                                             "not-yet-met list empty")
    p.add_argument("--results", type=Path, default=ROOT / "build" / "full" / "results")
    st = sub.add_parser("signoff", help="build the default cells and run sign-off steps")
    st.add_argument("steps", nargs="*", choices=["gds", *SIGNOFF_KEYS], default=["gds"])
    st.add_argument("--build", type=Path, default=None)
    st.add_argument("--jobs", type=int, default=None)
    sub.add_parser("check", help="check the EDA tools and the process kit")
    try:
        if argv and argv[0] == "run":
            return cmd_run(argv[1:])
        if argv and argv[0] == "sweep":
            return cmd_sweep(argv[1:])
        args = ap.parse_args(argv)
        if args.cmd == "report":
            return cmd_report(args.results)
        if args.cmd == "check":
            for tool, path in check_tools().items():
                print(f"{tool:<8} {path}")
            kit = load_kit()
            print(f"kit      {kit.name} at {kit.root}")
            return 0
        if args.cmd == "signoff":
            return cmd_signoff(args.steps, args.build, args.jobs)
        if args.cmd == "release-check":
            return cmd_release_check(args.results)
    except (ParameterError, KitError, MissingToolError) as e:
        # one line per error: a check that found several raises them together
        for line in str(e).splitlines():
            print(f"avidcells: {line}", file=sys.stderr)
        return 2
    except AvidError as e:
        print(f"avidcells: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
