"""What a post-layout bench costs against its pre-layout twin, per bench and netlist.

For each default mirror cell of spec/mirror.yaml: the layout, the pre-layout netlist
(xschem) and two R+C netlists in the nominal style, the full network and the reduced
one the flow simulates (no resistance on the rails).  Each bench runs on each netlist
alone, one ngspice process at a time, and its CPU time is the RUSAGE_CHILDREN delta
around the run: wall time on a shared machine says more about the neighbours.

  op     benches/mirror/op.spice (operating point and two 1 Hz ac points per temperature)
  sweep  benches/mirror/sweep.spice (output DC sweep per temperature)
  ac     benchmarks/mirror_ac.spice (current gain from 1 Hz to 10 GHz, where C shows)
  mc     benches/mirror/mc.spice (the spec's Monte Carlo, tt_mm)

Run with `make bench`, or PYTHONPATH=. .venv/bin/python benchmarks/post_pre_cost.py --help.
Not a test: it asserts nothing and takes a few minutes.
"""

from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

from avidcells.cells.mirror import build_mirror, mirror_params, mirror_schematic, mirror_symbol
from avidcells.kit import Kit, load_kit
from avidcells.netlist import subckt_pins
from avidcells.signoff import extract_rc, xschem_netlist
from avidcells.sim.mirror import PORTS, WRAPPER, run_mirror_benches
from avidcells.sim.ngspice import Setup, run_deck, wrapper_subckt
from avidcells.spec import SPEC_DIR, load_spec

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = Path(__file__).resolve().parent / "mirror_ac.spice"
BENCHES = ("op", "sweep", "ac", "mc")
VIEWS = ("pre", "full", "reduced")
STYLE = "ngspice()"


def children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_ac(kit: Kit, dut: Path, cell: str, kind: str, rail: str, n: int, cond: dict, temps: list[float],
           workdir: Path) -> dict[float, float]:
    """The ac deck on `dut`; returns f3db (Hz) per temperature."""
    device = kit.device(kind)
    wrapper = wrapper_subckt(WRAPPER, PORTS, cell, subckt_pins(dut, cell),
                             {"IREF": "IREF", "OUT": "OUT", rail: "RAIL", "VSUBS": "0"})
    lib, section = kit.spice_lib("tt")
    setup = Setup(lib=lib, section=section, includes=(dut,), subckts=(wrapper,),
                  params={"vdd": cond["supply"], "iref": cond["iref"], "vout": cond["vout"], "n": n,
                          "polarity": device.polarity},
                  temps=tuple(temps), comment=f"ac cost benchmark, cell {cell} from {dut}")
    result = run_deck(AC_DECK, workdir, setup, kit.path("spinit"), expect=("f3db",))
    return {r["temp"]: r["f3db"] for r in result.records if "f3db" in r}


def netlists(kit: Kit, name: str, v: dict, work: Path) -> tuple[object, dict[str, Path]]:
    p = mirror_params(kit, name, v["kind"], v["w"], v["l"], nf=v["nf"], n=v["n"])
    gds = build_mirror(kit, p, work / "layout", work / "devices").gds
    xdir = work / name / "xschem"
    xdir.mkdir(parents=True, exist_ok=True)
    (xdir / f"{name}.sch").write_text(mirror_schematic(p))
    (xdir / f"{name}.sym").write_text(mirror_symbol(p))
    pex = work / name / "pex"
    return p, {
        "pre": xschem_netlist(kit, xdir / f"{name}.sch", work / name / "sim_netlist", lvs=False),
        "full": extract_rc(kit, gds, name, STYLE, pex, full=True),
        "reduced": extract_rc(kit, gds, name, STYLE, pex, rails=(p.rail,)),
    }


def measure(kit: Kit, p, nets: dict[str, Path], cond: dict, temps: list[float], mc_runs: int, repeat: int,
            work: Path) -> tuple[dict[tuple[str, str], float], dict[str, dict[float, float]]]:
    """CPU seconds per (bench, view), the least of `repeat` runs, and f3db per view."""
    mc = cond["monte_carlo"]
    cpu: dict[tuple[str, str], float] = {}
    f3db: dict[str, dict[float, float]] = {}
    for view, dut in nets.items():
        for bench in BENCHES:
            best = float("inf")
            for k in range(repeat):
                where = work / p.name / "runs" / view / f"{bench}_{k}"
                t0 = children_cpu()
                if bench == "ac":
                    f3db[view] = run_ac(kit, dut, p.name, p.kind, p.rail, p.n, cond, temps, where)
                else:
                    run_mirror_benches(
                        kit, dut, p.name, p.n, p.kind, ["tt"], temps, where, rail=p.rail, vdd=cond["supply"],
                        iref=cond["iref"], vout=cond["vout"], mc_runs=mc_runs, seed_base=mc["seed_base"], jobs=1,
                        vstep=cond["sweep_step"], compliance_drop=cond["compliance_drop"], mc_corner=mc["corners"][0],
                        mc_temps=[float(t) for t in mc["temps"]], benches=(bench,))
                best = min(best, children_cpu() - t0)
            cpu[(bench, view)] = best
            print(f"  {p.name} {bench:<5} {view:<7} {best:7.2f} CPU-s", flush=True)
    return cpu, f3db


def table(name: str, cpu: dict[tuple[str, str], float]) -> str:
    lines = [f"{name}: ngspice CPU seconds per bench (tt, nominal RC)",
             f"  {'bench':<6} {'pre':>8} {'full':>8} {'reduced':>8} {'full/pre':>9} {'reduced/pre':>12}"]
    rows = list(BENCHES) + ["total"]
    for b in rows:
        pick = (lambda v: sum(cpu[(x, v)] for x in BENCHES)) if b == "total" else (lambda v, b=b: cpu[(b, v)])
        pre, full, red = (pick(v) for v in VIEWS)
        lines.append(f"  {b:<6} {pre:8.2f} {full:8.2f} {red:8.2f} {full / pre:9.2f} {red / pre:12.2f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--workdir", type=Path, default=ROOT / "build" / "bench")
    ap.add_argument("--cells", nargs="+", default=None, help="default: every variant of spec/mirror.yaml")
    ap.add_argument("--temps", type=float, nargs="+", default=None,
                    help="temperatures each op/sweep/ac run loops over (default: the spec's)")
    ap.add_argument("--mc-runs", type=int, default=None, help="default: the spec's")
    ap.add_argument("--repeat", type=int, default=1, help="runs per point; the least CPU time is kept")
    args = ap.parse_args(argv)
    kit = load_kit()
    spec = load_spec(SPEC_DIR / "mirror.yaml")
    cond = spec.conditions
    temps = args.temps or [float(t) for t in cond["temps"]]
    mc_runs = cond["monte_carlo"]["runs"] if args.mc_runs is None else args.mc_runs
    cells = args.cells or list(spec.variants)
    work = args.workdir.resolve()
    print(f"post/pre cost: cells {', '.join(cells)}; temps {temps}; MC {mc_runs} runs; in {work}")
    out = []
    for name in cells:
        p, nets = netlists(kit, name, spec.variants[name], work)
        counts = {v: sum(1 for ln in nets[v].read_text().splitlines() if ln[:1] in "Rr") for v in VIEWS}
        print(f"  {name}: resistors full {counts['full']}, reduced {counts['reduced']}")
        cpu, f3db = measure(kit, p, nets, cond, temps, mc_runs, args.repeat, work)
        out.append(table(name, cpu))
        out.append("  f-3dB of Iout/Iref (MHz): " + "; ".join(
            f"{v} " + " ".join(f"{f / 1e6:.4g}" for _, f in sorted(f3db[v].items())) for v in VIEWS))
    print("\n" + "\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
