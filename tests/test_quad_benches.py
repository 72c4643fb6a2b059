"""The quad's offset bench (benches/quad/offset.spice, avidcells/sim/quad.py) against
hand-written reference quads (tests/cases/quad_*_ref.spice), and the independent check
its rows are held to.

The independent check (tests/cases/quad_offset_check.py) works from stored results
alone, with its own arithmetic (samples, statistics, Pelgrom within a factor of 2), and
holds a few samples against a deck of its own, so a bench that reports the wrong pair's
offset is caught too, which no statistic can see.  Its planted faults are here; the
short run's quads are held to it in test_quad_short_run.py.

Each ngspice process costs ~5 s (loading the models); the runs are shared per module
and run two at a time (the machine is shared).
"""

from __future__ import annotations

import math
import re
import shutil
import statistics
from pathlib import Path
from types import SimpleNamespace

import pytest

from avidcells.errors import KitError, ParameterError, ToolError
from avidcells.hand.quad import pelgrom_offset_sigma, predict
from avidcells.kit import Kit, load_kit
from avidcells.sim.quad import BENCH_DIR, run_quad_benches
from avidcells.spec import SPEC_DIR, Figure, Spec, load_spec

from cases.quad_offset_check import (PAIRS, sample_sigma, independent_offsets, offset_problems, pelgrom,
                                      sample_problems)

CASES = Path(__file__).resolve().parent / "cases"
PMOS = CASES / "quad_pmos_ref.spice"
NMOS = CASES / "quad_nmos_ref.spice"
JOBS = 2                 # never more than 2 ngspice processes at once on this machine
# the quad's net parameters (cells/quad.py) -> the reference quads' pins
ROLES = {r: r.upper() for r in ("ga", "gb", "gc", "gd", "da", "db", "dc", "dd")}
# The reference quads: W 2 L 4, nf 1, two units per device (as the spec's default variants).
REF_PARAMS = {"w": 2.0, "l": 4.0, "nf": 1, "units": 2}
QUADS = {
    "pmos": dict(netlist=PMOS, cell="quad_pmos_ref",
                 p=SimpleNamespace(kind="pfet", rail="VDD", nets={**ROLES, "sab": "S", "scd": "S"})),
    "nmos": dict(netlist=NMOS, cell="quad_nmos_ref",
                 p=SimpleNamespace(kind="nfet", rail="VSS", nets={**ROLES, "sab": "SAB", "scd": "SCD"})),
}
CHECK_SEEDS = 3          # seeds the independent deck measures again


def as_result(figs: list[Figure], kind: str) -> dict:
    return {"params": {"kind": kind, **REF_PARAMS}, "figures": [f.to_dict() for f in figs]}


# ---------------------------------------------------------------------------------------
# fixtures


@pytest.fixture(scope="module")
def kit() -> Kit:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the benches need it", pytrace=False)
    try:
        return load_kit()
    except KitError as e:
        pytest.fail(f"the kit does not load: {e}", pytrace=False)


@pytest.fixture(scope="module")
def spec() -> Spec:
    return load_spec(SPEC_DIR / "quad.yaml")


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("quad_benches")


def bench(kit: Kit, spec: Spec, which: str, workdir: Path, *, corner: str = "tt", temps=(27.0,),
          mc_runs: int | None = None, conditions: dict | None = None, **kw) -> list[Figure]:
    q = QUADS[which]
    c = conditions or spec.conditions
    runs = c["monte_carlo"]["runs"] if mc_runs is None else mc_runs
    return run_quad_benches(kit, q["netlist"], q["cell"], q["p"], c, "pre", corner, list(temps), "", workdir,
                            runs, **kw)


@pytest.fixture(scope="module")
def runs(kit: Kit, spec: Spec, work: Path) -> dict[str, list[Figure]]:
    """Both reference quads at tt 27 C: the nominal run and the spec's Monte Carlo."""
    return {w: bench(kit, spec, w, work / w, jobs=JOBS) for w in QUADS}


def one(figs: list[Figure], name: str, corner: str = "tt", temp: float = 27.0) -> float:
    hits = [f.value for f in figs if f.figure == name and f.corner == corner and math.isclose(f.temp, temp)]
    assert len(hits) == 1, f"{name} at {corner} {temp} C: {hits}"
    return hits[0]


def samples(figs: list[Figure], pair: str) -> dict[int, float]:
    return {f.seed: f.value for f in figs if f.figure == f"offset_sample_{pair}"}


# ---------------------------------------------------------------------------------------
# the bench's figures


@pytest.mark.parametrize("which", list(QUADS))
def test_sigma_within_a_factor_of_2_of_pelgrom(which: str, runs: dict, kit: Kit, spec: Spec) -> None:
    figs = runs[which]
    kind = QUADS[which]["p"].kind
    expected = pelgrom_offset_sigma(kit, kind, REF_PARAMS["w"] * REF_PARAMS["nf"] * REF_PARAMS["units"],
                                    REF_PARAMS["l"])
    assert expected == pytest.approx(pelgrom(kit, {"kind": kind, **REF_PARAMS}), rel=1e-12)
    n = spec.conditions["monte_carlo"]["runs"]
    for pair in PAIRS:
        sigma = one(figs, f"offset_sigma_{pair}")
        assert expected / 2 < sigma < expected * 2, f"{which} {pair}: sigma {sigma * 1e3:.3f} mV, " \
                                                    f"Pelgrom {expected * 1e3:.3f} mV"
        # the mean of n samples scatters by sigma/sqrt(n)
        assert abs(one(figs, f"offset_mean_{pair}")) < 4 * sigma / math.sqrt(n)


@pytest.mark.parametrize("which", list(QUADS))
def test_nominal_offsets_vanish_and_the_devices_match(which: str, runs: dict, kit: Kit, spec: Spec) -> None:
    figs = runs[which]
    for pair in PAIRS:
        assert abs(one(figs, f"offset_nominal_{pair}")) < 1e-6
    vgs = [one(figs, f"vgs_{d}") for d in "abcd"]
    assert max(vgs) - min(vgs) < 1e-6
    h = predict(kit, QUADS[which]["p"].kind, 4.0, 4.0, spec.conditions["id"])
    assert vgs[0] == pytest.approx(kit.device(h.kind).vth + h.vov, abs=0.15)
    for d in "abcd":
        gm_id = one(figs, f"gm_id_{d}")
        # strong to moderate inversion at 250 nA: below the weak-inversion ceiling 1/(n Ut)
        assert 5 < gm_id < 1 / (1.2 * 0.02585)
        assert h.gm_id / 2 < gm_id < h.gm_id * 2
        assert one(figs, f"vov_{d}") == pytest.approx(2 / gm_id, rel=1e-5)


@pytest.mark.parametrize("which", list(QUADS))
def test_the_independent_check_holds(which: str, runs: dict, kit: Kit, spec: Spec) -> None:
    assert offset_problems(which, as_result(runs[which], QUADS[which]["p"].kind), spec, kit) == []


@pytest.mark.parametrize("which", list(QUADS))
def test_samples_match_an_independent_measurement(which: str, runs: dict, kit: Kit, spec: Spec, work: Path) -> None:
    q, c = QUADS[which], spec.conditions
    seeds = list(range(c["monte_carlo"]["seed_base"], c["monte_carlo"]["seed_base"] + CHECK_SEEDS))
    measured = independent_offsets(kit, q["netlist"], q["cell"], q["p"].nets, q["p"].rail, q["p"].kind,
                                   c["supply"], c["id"], "tt", 27.0, seeds, work / f"check_{which}")
    assert sorted(measured) == seeds
    assert sample_problems(which, as_result(runs[which], q["p"].kind), measured, "pre", "tt", 27.0) == []


def test_samples_are_reproducible_by_seed(kit: Kit, spec: Spec, work: Path, runs: dict) -> None:
    """Seed s as sample k of base b gives what it gives as sample 0 of base s; the Monte
    Carlo alone (nominal=False) runs at the temperatures it is given."""
    full = samples(runs["pmos"], "ab")
    base = spec.conditions["monte_carlo"]["seed_base"]
    assert sorted(full) == list(range(base, base + spec.conditions["monte_carlo"]["runs"]))
    assert len(set(full.values())) == len(full), "the samples do not vary"
    c = {**spec.conditions, "monte_carlo": {**spec.conditions["monte_carlo"], "seed_base": base + 7}}
    again = bench(kit, spec, "pmos", work / "shifted", temps=(27.0,), mc_runs=3, conditions=c, nominal=False)
    assert {f.figure for f in again} == {f"offset_{s}_{p}" for s in ("sample", "mean", "sigma") for p in PAIRS}
    assert {(f.corner, f.temp) for f in again} == {("tt", 27.0)}
    for pair in PAIRS:
        assert sorted(samples(again, pair)) == [base + 7, base + 8, base + 9], pair
        for seed, value in samples(again, pair).items():
            assert value == samples(runs["pmos"], pair)[seed], f"seed {seed} {pair}"


def test_the_bench_runs_under_the_specs_conditions(kit: Kit, spec: Spec, work: Path, runs: dict) -> None:
    c = spec.conditions
    # the spec's rows are reported over corners: the Monte Carlo runs at every corner and
    # temperature of the plan (the spec's Monte Carlo set is all of them)
    assert {r.where for r in spec.rows} == {"corners"}
    mc = c["monte_carlo"]
    assert mc["corners"] == c["corners"] and [float(t) for t in mc["temps"]] == [float(t) for t in c["temps"]]
    for corner in c["corners"]:
        kit.spice_lib(corner, mismatch=True)
    setup = (work / "pmos" / "quad_pmos_ref" / "offset_tt_mm" / "setup.spice").read_text()
    assert re.search(r"^\.lib \S+ tt_mm$", setup, re.M)
    for name, value in (("vdd", c["supply"]), ("id", c["id"]), ("mc_runs", c["monte_carlo"]["runs"]),
                        ("seed_base", c["monte_carlo"]["seed_base"])):
        m = re.search(rf"^\.param {name}=(\S+)$", setup, re.M)
        assert m and float(m.group(1)) == pytest.approx(value, rel=1e-12), name
    nominal = (work / "pmos" / "quad_pmos_ref" / "offset_tt" / "setup.spice").read_text()
    assert re.search(r"^\.lib \S+ tt$", nominal, re.M) and re.search(r"^\.param mc_runs=0$", nominal, re.M)
    # another corner and two temperatures of the plan, in one process: same seeds at each,
    # that corner's mismatch section, the statistics of each temperature's samples alone
    other = bench(kit, spec, "nmos", work / "ss", corner="ss", temps=(-40.0, 100.0), mc_runs=3, nominal=False)
    assert {(f.corner, f.temp) for f in other} == {("ss", -40.0), ("ss", 100.0)}
    assert {f.figure for f in other} == {f"offset_{s}_{p}" for s in ("sample", "mean", "sigma") for p in PAIRS}
    assert [x.name for x in (work / "ss" / "quad_nmos_ref").iterdir()] == ["offset_ss_mm"]
    assert re.search(r"^\.lib \S+ ss_mm$", (work / "ss" / "quad_nmos_ref" / "offset_ss_mm" / "setup.spice")
                     .read_text(), re.M)
    base = c["monte_carlo"]["seed_base"]
    for t in (-40.0, 100.0):
        here = [f for f in other if f.temp == t]
        assert sorted(samples(here, "ab")) == [base, base + 1, base + 2], t
        assert one(here, "offset_sigma_ab", "ss", t) == pytest.approx(
            statistics.stdev(samples(here, "ab").values()), rel=1e-12)
        # the kit varies the threshold alone, so a seed's offset hardly moves with corner and temperature
        for seed, value in samples(here, "ab").items():
            assert value == pytest.approx(samples(runs["nmos"], "ab")[seed], rel=0.05, abs=20e-6), (t, seed)


# ---------------------------------------------------------------------------------------
# planted faults


def test_a_bench_measuring_the_wrong_pair_is_caught(kit: Kit, spec: Spec, work: Path, tmp_path: Path) -> None:
    """A deck that reports A-C as the A-B offset: its sigma is as Pelgrom says (the
    statistics cannot see it), the independent measurement of the same seeds does."""
    bad = tmp_path / "bench"
    bad.mkdir()
    text = (BENCH_DIR / "offset.spice").read_text()
    assert text.count("let off_ab = v(ga) - v(gb)") == 2
    (bad / "offset.spice").write_text(text.replace("let off_ab = v(ga) - v(gb)", "let off_ab = v(ga) - v(gc)"))
    c = spec.conditions
    figs = bench(kit, spec, "pmos", work / "wrong_pair", temps=(27.0,), mc_runs=CHECK_SEEDS, bench_dir=bad, jobs=JOBS)
    base = c["monte_carlo"]["seed_base"]
    measured = independent_offsets(kit, PMOS, "quad_pmos_ref", QUADS["pmos"]["p"].nets, "VDD", "pfet",
                                   c["supply"], c["id"], "tt", 27.0, list(range(base, base + CHECK_SEEDS)),
                                   work / "check_wrong_pair")
    problems = sample_problems("pmos", as_result(figs, "pfet"), measured, "pre", "tt", 27.0)
    assert problems and all(" ab offset " in p for p in problems), problems
    assert len(problems) == CHECK_SEEDS


def _faulted(figs: list[Figure], fault: str) -> list[Figure]:
    out = list(figs)
    pick = lambda name: next(i for i, f in enumerate(out) if f.figure == name)   # noqa: E731
    ab = [f.value for f in figs if f.figure == "offset_sample_ab"]
    if fault == "population sigma":
        i = pick("offset_sigma_ab")
        out[i] = Figure(**{**out[i].__dict__, "value": statistics.pstdev(ab)})
    elif fault == "sigma of the other pair":
        i = pick("offset_sigma_ab")
        out[i] = Figure(**{**out[i].__dict__, "value": next(f.value for f in figs if f.figure == "offset_sigma_cd")})
    elif fault == "a sample dropped":
        del out[pick("offset_sample_ab")]
    elif fault == "wrong seeds":
        out = [Figure(**{**f.__dict__, "seed": f.seed + 1}) if f.seed is not None else f for f in out]
    elif fault == "no Monte Carlo at a corner":
        out.append(Figure("offset_nominal_ab", 0.0, "pre", "ss", -40.0))
    elif fault == "sigma ten times Pelgrom":
        out = [Figure(**{**f.__dict__, "value": 10 * f.value}) if f.figure.startswith(("offset_sample_ab",
               "offset_sigma_ab", "offset_mean_ab")) else f for f in out]
    else:
        raise AssertionError(fault)
    return out


@pytest.mark.parametrize("fault", ["population sigma", "sigma of the other pair", "a sample dropped", "wrong seeds",
                                   "no Monte Carlo at a corner", "sigma ten times Pelgrom"])
def test_a_planted_statistics_fault_is_caught(fault: str, runs: dict, kit: Kit, spec: Spec) -> None:
    problems = offset_problems("pmos", as_result(_faulted(runs["pmos"], fault), "pfet"), spec, kit)
    assert problems, f"{fault}: not caught"


def test_population_sigma_is_not_thesample_sigma() -> None:
    """The two differ by sqrt(40/39), 1.3 %: the check must see that, not round it away."""
    x = [0.001, -0.002, 0.0005, 0.003]
    assert not math.isclose(sample_sigma(x), statistics.pstdev(x), rel_tol=1e-3)


def test_a_deck_error_raises_tool_error(kit: Kit, spec: Spec, work: Path, tmp_path: Path) -> None:
    broken = tmp_path / "broken.spice"
    broken.write_text(PMOS.read_text().replace("XB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5",
                                               "XB DB GB S VDD no_such_model"))
    with pytest.raises(ToolError, match="(?i)unknown subckt"):
        run_quad_benches(kit, broken, "quad_pmos_ref", QUADS["pmos"]["p"], spec.conditions, "pre", "tt", [27.0], "",
                         work / "broken", 0)
    bad = tmp_path / "bench"
    bad.mkdir()
    deck = (BENCH_DIR / "offset.spice").read_text()
    (bad / "offset.spice").write_text(deck.replace("let off_cd = v(gc) - v(gd)", "let off_cd = v(gc) - v(nowhere)"))
    with pytest.raises(ToolError):
        bench(kit, spec, "nmos", work / "bad_deck", mc_runs=0, bench_dir=bad)


def test_a_drain_joined_to_another_device_fails_the_run(kit: Kit, spec: Spec, work: Path, tmp_path: Path) -> None:
    """C's drain wired to D's inside the cell: the bench's currents cannot be equal."""
    joined = tmp_path / "joined.spice"
    joined.write_text(NMOS.read_text().replace("XC DC GC SCD VSS", "XC DD GC SCD VSS"))
    with pytest.raises(ToolError):
        run_quad_benches(kit, joined, "quad_nmos_ref", QUADS["nmos"]["p"], spec.conditions, "pre", "tt", [27.0], "",
                         work / "joined", 0)


def test_parameters_are_checked(kit: Kit, spec: Spec, work: Path) -> None:
    c = spec.conditions
    q = QUADS["pmos"]
    args = (kit, q["netlist"], q["cell"])
    with pytest.raises(ParameterError, match="GA/GB on GA"):       # one pair's two gates on one net
        shared = SimpleNamespace(kind="pfet", rail="VDD", nets={**ROLES, "gb": "GA", "sab": "S", "scd": "S"})
        run_quad_benches(*args, shared, c, "pre", "tt", [27.0], "", work / "p", 0)
    with pytest.raises(ParameterError, match="id"):
        run_quad_benches(*args, q["p"], {**c, "id": -1e-6}, "pre", "tt", [27.0], "", work / "p", 0)
    with pytest.raises(ParameterError, match="seeds"):
        run_quad_benches(*args, q["p"], {**c, "monte_carlo": {**c["monte_carlo"], "seed_base": 999_990}},
                         "pre", "tt", [27.0], "", work / "p", 40)
    with pytest.raises(ParameterError, match="no sab scd"):
        run_quad_benches(*args, SimpleNamespace(kind="pfet", rail="VDD", nets=ROLES), c, "pre", "tt", [27.0], "",
                         work / "p", 0)
    with pytest.raises(KitError, match="corner"):
        run_quad_benches(*args, q["p"], c, "pre", "typical", [27.0], "", work / "p", 0)
    with pytest.raises(ParameterError, match="nothing to simulate"):
        run_quad_benches(*args, q["p"], c, "pre", "tt", [], "", work / "p", 0)
    with pytest.raises(ParameterError, match="nothing to simulate: no temperatures"):
        run_quad_benches(*args, q["p"], c, "pre", "tt", [], "", work / "p", 3, nominal=False)
    with pytest.raises(ParameterError, match="nothing to simulate"):
        run_quad_benches(*args, q["p"], c, "pre", "tt", [27.0], "", work / "p", 0, nominal=False)
    with pytest.raises(ParameterError, match="no bench node for S, VDD"):   # a PMOS quad's pins on an NMOS bench
        run_quad_benches(*args, QUADS["nmos"]["p"], c, "pre", "tt", [27.0], "", work / "p", 0)


def test_the_hand_estimate(kit: Kit) -> None:
    # sky130 pfet_g5v0d10v5: A_VT 12 mV um; W 4 um (2 units of 2 um) and L 4 um: 3 mV per device
    assert pelgrom_offset_sigma(kit, "pfet", 4.0, 4.0) == pytest.approx(math.sqrt(2) * 3e-3, rel=1e-12)
    h = predict(kit, "nfet", 4.0, 4.0, 250e-9)
    assert h.sigma_offset == pytest.approx(math.sqrt(2) * 8.2e-3 / 4, rel=1e-12)
    assert "2.90 mV" in h.note(40) and "40-run" in h.note(40)
    with pytest.raises(ParameterError):
        pelgrom_offset_sigma(kit, "nfet", 0.0, 4.0)


# ---------------------------------------------------------------------------------------
# the quad cell's own schematic netlist (cells/quad.py)


@pytest.fixture(scope="module")
def cell_runs(kit: Kit, spec: Spec, work: Path) -> dict[str, tuple]:
    """The spec's default PMOS quad, an NMOS quad with split sources and one with the OTA's
    tie (A's and C's drains one net; three fingers per unit), each from the simulation
    netlist xschem writes of the cell's own schematic, at tt 27 C."""
    from avidcells.cells.quad import CELL
    from avidcells.signoff.lvs import xschem_netlist

    out = {}
    for name, given in (("quad_cc_pmos", spec.variants["quad_cc_pmos"]),
                        ("quad_row_nmos", {**spec.variants["quad_row_nmos"], "scd": "SCD"}),
                        ("quad_tied_nmos", dict(kind="nfet", w=1.5, l=2.0, nf=3, units=2, dc="DA"))):
        values = CELL.values(given, name)
        p = CELL.check(kit, name, values)
        folder = work / "cell" / name
        folder.mkdir(parents=True)
        sch = folder / f"{name}.sch"
        sch.write_text(CELL.schematic(p))
        (folder / f"{name}.sym").write_text(CELL.symbol(p))
        netlist = xschem_netlist(kit, sch, folder, lvs=False)
        figs = run_quad_benches(kit, netlist, name, p, spec.conditions, "pre", "tt", [27.0], "", folder / "sim",
                                spec.conditions["monte_carlo"]["runs"], jobs=JOBS)
        out[name] = (p, values, netlist, figs)
    return out


def test_the_cells_schematic_holds(cell_runs: dict, kit: Kit, spec: Spec, work: Path) -> None:
    from avidcells.cells.quad import pelgrom_sigma_mv

    for name, (p, values, netlist, figs) in cell_runs.items():
        result = {"params": values, "figures": [f.to_dict() for f in figs]}
        assert offset_problems(name, result, spec, kit) == []
        # the cell's datasheet note and the hand module give one Pelgrom figure
        assert pelgrom_sigma_mv(kit, p) * 1e-3 == pytest.approx(pelgrom(kit, values), rel=1e-12)
        assert predict(kit, p.kind, p.unit.total_width * p.units, p.unit.l, 1e-7).sigma_offset == \
            pytest.approx(pelgrom(kit, values), rel=1e-12)
        # the tied quad's idle device leaks a few pA into the measured one's drain: 0.5 uV
        assert abs(one(figs, "offset_nominal_ab")) < 1e-5
    p, values, netlist, figs = cell_runs["quad_cc_pmos"]
    c = spec.conditions
    base = c["monte_carlo"]["seed_base"]
    measured = independent_offsets(kit, netlist, p.name, p.nets, p.rail, p.kind, c["supply"], c["id"], "tt", 27.0,
                                   [base, base + 1], work / "check_cell")
    assert sorted(measured) == [base, base + 1]
    assert sample_problems(p.name, {"figures": [f.to_dict() for f in figs]}, measured, "pre", "tt", 27.0) == []



def test_a_device_the_cell_diode_connects(kit: Kit, spec: Spec, work: Path, tmp_path: Path) -> None:
    """A's gate and drain one net of the cell (da = ga): the bench forces its current
    through the gate node, and its offset is measured like the others'."""
    diode = tmp_path / "diode.spice"
    diode.write_text(PMOS.read_text().replace("XA DA GA S VDD", "XA GA GA S VDD")
                     .replace(".subckt quad_pmos_ref DA GA", ".subckt quad_pmos_ref GA"))
    p = SimpleNamespace(kind="pfet", rail="VDD", nets={**ROLES, "da": "GA", "sab": "S", "scd": "S"})
    figs = run_quad_benches(kit, diode, "quad_pmos_ref", p, spec.conditions, "pre", "tt", [27.0], "",
                            work / "diode", 0)
    assert abs(one(figs, "offset_nominal_ab")) < 1e-6
    assert one(figs, "vgs_a") == pytest.approx(one(figs, "vgs_b"), abs=1e-6)
    setup = (work / "diode" / "quad_pmos_ref" / "offset_tt" / "setup.spice").read_text()
    assert ".subckt bench_dut GA GB GC GD DA DB DC DD SRC RAIL\n" in setup
    assert "X1 GA DB GB SRC GC DC GD DD RAIL quad_pmos_ref" in setup


def test_pairs_that_share_nets_are_measured_one_at_a_time(kit: Kit, spec: Spec, work: Path, tmp_path: Path,
                                                          runs: dict) -> None:
    """The OTA's tie (da = dc, db = dd): one run per pair, the other pair held off.  A
    seed draws the same devices as in the untied reference quad, so its offsets are the
    reference's (the kit varies the threshold alone; the drains sit elsewhere)."""
    tied = tmp_path / "tied.spice"
    tied.write_text(PMOS.read_text().replace("XC DC GC S VDD", "XC DA GC S VDD")
                    .replace("XD DD GD S VDD", "XD DB GD S VDD")
                    .replace(".subckt quad_pmos_ref DA GA DB GB S GC DC GD DD VDD",
                             ".subckt quad_pmos_ref DA GA DB GB S GC GD VDD"))
    p = SimpleNamespace(kind="pfet", rail="VDD", nets={**ROLES, "dc": "DA", "dd": "DB", "sab": "S", "scd": "S"})
    figs = run_quad_benches(kit, tied, "quad_pmos_ref", p, spec.conditions, "pre", "tt", [27.0], "", work / "tied", 5,
                            jobs=JOBS)
    folder = work / "tied" / "quad_pmos_ref"
    assert sorted(x.name for x in folder.iterdir()) == ["offset_tt_ab", "offset_tt_cd", "offset_tt_mm_ab",
                                                         "offset_tt_mm_cd"]
    setup = (folder / "offset_tt_ab" / "setup.spice").read_text()
    # measuring A-B: C's and D's gates on the sources (held off), their bench ports idle
    assert "X1 DA GA DB GB SRC SRC SRC RAIL quad_pmos_ref" in setup and "RIDLEC GC SRC 1k" in setup
    for pair in PAIRS:
        assert abs(one(figs, f"offset_nominal_{pair}")) < 1e-6
        assert len([f for f in figs if f.figure == f"offset_sigma_{pair}"]) == 1
        base = spec.conditions["monte_carlo"]["seed_base"]
        assert sorted(samples(figs, pair)) == list(range(base, base + 5)), pair
        for seed, value in samples(figs, pair).items():
            assert value == pytest.approx(samples(runs["pmos"], pair)[seed], rel=0.01, abs=20e-6), (pair, seed)
    assert sorted(f.figure for f in figs if f.figure.startswith("vgs_")) == ["vgs_a", "vgs_b", "vgs_c", "vgs_d"]
