"""The independent check of a quad's offset figures, and the measurement it leans on.

From stored results alone (`offset_problems`), with this file's own arithmetic: at every
corner and temperature the bench reports, in every view, the samples must be the spec's
(runs, seeds seed_base ..), each statistic the one its figure names (offset_sigma: the
sample standard deviation, divisor runs - 1), and the sigma within a factor of 2 of
Pelgrom's sqrt(2) A_VT / sqrt(W L).  No statistic can tell a bench that measured the
wrong pair (A-C for A-B has the same sigma), so `sample_problems` holds a few stored
samples against `independent_offsets`, a measurement of the same seeds of its own.

The measurement: the bench (benches/quad/offset.spice) diode-connects each device and forces a current.
This check shares none of its code or its circuit: its own deck holds every drain at
half the supply from the rail and sweeps one gate voltage common to all four devices;
for each device it finds where the drain current crosses `id` (`meas ... when`), and a
pair's offset is the difference of those two gate voltages.  Both are "the gate-voltage
difference at equal drain currents"; the kit varies the threshold alone, so the two
agree to microvolts where the devices are the right ones, and differ by millivolts where
a bench measured another pair.

A seed gives the same draw here as in the bench: `setseed` then `mc_source` draws the
devices' AGAUSS values in the order the netlist expands them, and the sources around the
device under test draw none.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from avidcells.kit import Kit
from avidcells.netlist import subckt_pins
from avidcells.spec import Spec

PAIRS = ("ab", "cd")
# The two methods differ by the drain voltage (Vgs against half the supply) and by the
# sweep's interpolation: microvolts, where another pair's offset differs by millivolts.
CHECK_TOLERANCE_V = 30e-6
CHECK_TOLERANCE_REL = 0.01
ROLES = ("ga", "gb", "gc", "gd", "da", "db", "dc", "dd")   # the quad's net parameters
STEP = 0.5e-3          # V, the sweep's step: the interpolation error is common to both devices


def independent_offsets(kit: Kit, dut: Path, cell: str, nets, rail: str, kind: str,
                        supply: float, id_: float, corner: str, temp: float, seeds: list[int],
                        workdir: Path) -> dict[int, tuple[float, float]]:
    """{seed: (offset A-B, offset C-D)} in V for each seed, at `corner` (its _mm section).

    nets: the quad's (parameter, net) pairs or mapping, ga .. dd, sab, scd (cells/quad.py);
    four distinct drain nets, none of them a gate's (the spec's default variants)."""
    nets = {str(k).lower(): v for k, v in dict(nets).items()}
    # each drain sensed on its own, all gates on one swept node: the drains must be distinct nets
    drains = [nets[r].lower() for r in ROLES if r.startswith("d")]
    if len(set(drains)) != 4 or set(drains) & {nets[r].lower() for r in ROLES if r.startswith("g")}:
        raise AssertionError(f"the independent check needs four drain nets of their own, got {nets}")
    workdir.mkdir(parents=True, exist_ok=True)
    pins = subckt_pins(dut, cell)
    node = {nets[r]: ("g" if r.startswith("g") else r) for r in ROLES}
    for r in ("sab", "scd"):
        node[nets[r]] = "s"
    node[rail] = "r"
    node.setdefault("VSUBS", "0")
    lower = {k.lower(): v for k, v in node.items()}
    inst = " ".join(lower[p.lower()] for p in pins)
    nmos = kind == "nfet"
    rail_v = 0.0 if nmos else supply
    drain_v = supply / 2
    # gate swept over 0.4 .. 1.6 V from the source, in the device's own direction
    lo, hi = (0.4, 1.6) if nmos else (supply - 1.6, supply - 0.4)
    lib, section = kit.spice_lib(corner, mismatch=True)
    meas = []
    for d in "abcd":
        meas.append(f"  let i{d} = abs(i(v{d}))")
        meas.append(f"  meas dc g{d} when i{d}={id_:.12g}")
    deck = "\n".join([
        "* independent quad offset check (tests/cases/quad_offset_check.py)",
        f'.lib "{lib}" {section}',
        f'.include "{Path(dut).resolve()}"',
        f"VS s 0 DC {rail_v}",
        f"VR r 0 DC {rail_v}",
        f"VG g 0 DC {rail_v}",
        *[f"V{d} d{d} 0 DC {drain_v}" for d in "abcd"],
        f"XQ {inst} {cell}",
        ".control",
        "set num_threads=1",
        *[line for s in seeds for line in (
            f"setseed {s}", "mc_source", f"option temp={temp:g}", f"dc vg {lo:.6g} {hi:.6g} {STEP:g}",
            *meas,
            "  let ab = ga - gb", "  let cd = gc - gd",
            f'  echo "CHECK seed={s} ab=$&ab cd=$&cd"')],
        ".endc", ".end", ""])
    (workdir / "check.spice").write_text(deck)
    shutil.copyfile(kit.path("spinit"), workdir / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", "check.spice"], cwd=workdir, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"}).stdout
    (workdir / "check.log").write_text(out)
    got = {}
    for m in re.finditer(r"CHECK seed=(\d+) ab=(\S+) cd=(\S+)", out):
        got[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if sorted(got) != sorted(seeds) or any(not math.isfinite(v) for p in got.values() for v in p):
        raise AssertionError(f"the check deck in {workdir} printed {got} for seeds {seeds}")
    return got


# ---------------------------------------------------------------------------------------
# from stored results: {"params": ..., "figures": [dict, ...]}


def _mean(x: list[float]) -> float:
    return sum(x) / len(x)


def sample_sigma(x: list[float]) -> float:
    m = _mean(x)
    return math.sqrt(sum((v - m) ** 2 for v in x) / (len(x) - 1))


def pelgrom(kit: Kit, params: dict) -> float:
    """sqrt(2) A_VT / sqrt(W L), W = the total width of one device: w * nf * units."""
    a_vt = kit.device(params["kind"]).a_vt * 1e-3
    w_total = params["w"] * params["nf"] * params["units"]
    return math.sqrt(2) * a_vt / math.sqrt(w_total * params["l"])


def offset_problems(name: str, result: dict, spec: Spec, kit: Kit) -> list[str]:
    """What is wrong with a result's offset figures; [] when they hold."""
    mc = spec.conditions["monte_carlo"]
    runs, base = mc["runs"], mc["seed_base"]
    figs = result["figures"]
    expected = pelgrom(kit, result["params"])
    out = []
    # every point the bench reports a nominal offset at that is a point of the spec's Monte
    # Carlo set must have its Monte Carlo (the quad's set: every corner and temperature,
    # where: corners), and no Monte Carlo may stand at a point outside the set
    mc_points = [(c, float(t)) for c in mc["corners"] for t in mc["temps"]]

    def in_set(corner: str, temp: float) -> bool:
        return any(c == corner and math.isclose(t, temp) for c, t in mc_points)

    points = sorted({(f["view"], f["corner"], f["temp"]) for f in figs
                     if f["figure"].startswith(("offset_nominal_", "offset_sigma_", "offset_sample_"))})
    if not points:
        return [f"{name}: no offset figures"]
    for view, corner, temp in points:
        where = f"{name} {view} {corner} {temp:g} C"
        if not in_set(corner, temp):
            if any(f["figure"].startswith(("offset_sigma_", "offset_mean_", "offset_sample_")) for f in figs
                   if f["view"] == view and f["corner"] == corner and math.isclose(f["temp"], temp)):
                out.append(f"{where}: a Monte Carlo at a point outside the spec's set")
            continue
        for pair in PAIRS:
            at = [f for f in figs if f["view"] == view and f["corner"] == corner and math.isclose(f["temp"], temp)]
            samples = [f for f in at if f["figure"] == f"offset_sample_{pair}"]
            seeds = [f.get("seed") for f in samples]
            if not samples and not any(f["figure"].startswith(("offset_sigma_", "offset_mean_")) for f in at):
                out.append(f"{where}: no Monte Carlo of pair {pair} (the rows are reported at every corner and "
                           f"temperature of the plan)")
                continue
            if len(samples) != runs:
                out.append(f"{where}: {len(samples)} {pair} samples stored, the spec asks for {runs} runs")
            if sorted(seeds, key=str) != list(range(base, base + runs)):
                out.append(f"{where}: {pair} seeds are not {base} .. {base + runs - 1}")
            values = [f["value"] for f in samples]
            for figure, stat in ((f"offset_sigma_{pair}", sample_sigma), (f"offset_mean_{pair}", _mean)):
                stored = [f for f in at if f["figure"] == figure]
                if len(stored) != 1:
                    out.append(f"{where}: {len(stored)} {figure} figures stored, not one")
                    continue
                if len(values) < 2:
                    continue
                want = stat(values)
                if not math.isclose(stored[0]["value"], want, rel_tol=1e-9):
                    out.append(f"{where}: {figure} {stored[0]['value']:.6g} stored, its {len(values)} samples "
                               f"give {want:.6g}")
            if len(values) >= 2:
                sigma = sample_sigma(values)
                if not expected / 2 <= sigma <= expected * 2:
                    out.append(f"{where}: {pair} offset sigma {sigma * 1e3:.3f} mV is not within a factor of 2 "
                               f"of Pelgrom's {expected * 1e3:.3f} mV")
    return out


def sample_problems(name: str, result: dict, measured: dict[int, tuple[float, float]], view: str, corner: str,
                    temp: float) -> list[str]:
    """Stored samples against the independent deck's offsets for the same seeds."""
    out = []
    for seed, pair_values in measured.items():
        for pair, want in zip(PAIRS, pair_values):
            got = [f["value"] for f in result["figures"] if f["figure"] == f"offset_sample_{pair}"
                   and f.get("seed") == seed and f["view"] == view and f["corner"] == corner
                   and math.isclose(f["temp"], temp)]
            if len(got) != 1:
                out.append(f"{name} {view} {corner} {temp:g} C seed {seed}: {len(got)} {pair} samples stored")
            elif abs(got[0] - want) > CHECK_TOLERANCE_V + CHECK_TOLERANCE_REL * abs(want):
                out.append(f"{name} {view} {corner} {temp:g} C seed {seed}: {pair} offset {got[0] * 1e3:.4f} mV "
                           f"stored, measured again {want * 1e3:.4f} mV")
    return out
