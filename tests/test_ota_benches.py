"""The OTA's benches (benches/ota_sym/*.spice, avidcells/sim/ota_sym.py) on the hand-written
reference OTAs (tests/cases/ota_sym_ref.spice: `ota_sym_ref` and its twin `ota_twin_ref`, pins
in an order no bench uses), each figure against its independent method, and planted faults.

The ngspice runs are few and shared by the module: one full call at tt 27 C with both OTAs
and a 5-sample Monte Carlo (14 processes, one after another as the driver runs them), and
beside it, on a second core, one seed alone, the Monte Carlo alone at three temperatures
(one process per OTA), the operating point of a hierarchical (xschem-style) netlist of the
same circuit, and a broken deck.  Each process costs ~5 s, most of it loading the models.
"""

from __future__ import annotations

import math
import shutil
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells.errors import ParameterError, ToolError
from avidcells.kit import Kit
from avidcells.sim import ota_sym
from avidcells.sim.ota_sym import BENCH_DIR, read_operating_points, run_ota_benches
from avidcells.spec import Figure

from tests.cases.ota_reference import CASES, CONDITIONS, DUTS, PREFIXES, REF, TEMP
MC_RUNS = 5
SEED_ALONE = 2003            # sample 3 of the run from 2000
MC_TEMPS = (-40.0, 27.0, 100.0)   # the Monte Carlo alone at one corner: every temperature in one process
JOBS = 2                     # never more than 2 ngspice processes at once on this machine

NOMINAL = ("idd", "idd_branches", "adm_dc", "adm_gm_rout", "rout", "gm", "gm_ac", "cmrr_50hz", "cmrr_50hz_sep",
           "psrr_50hz", "pair_ad", "pair_acm", "ugf", "phase_margin", "ugf_gm", "op_states",
           "vout_settle_spread", "gm_id_in", "ic_in")
MONTE_CARLO = ("cmrr_50hz_median", "cmrr_50hz_min", "cmrr_50hz_p10")

# How closely each figure must meet its independent method.  Gm and the supply current are
# the same quantity read two ways (ac and DC; one source and its branches): tight.  The rest
# within a factor of 2, except the UGF: one dominant pole at 82 deg of phase margin puts
# the loop's crossing within a few % of gm/(2 pi cl) (the output's own ~0.1 pF and the far
# pole), and a factor of 2 there could not catch a Gm off by 2.
TIGHT = 1e-3
FACTOR = 2.0
FACTOR_DB = 20 * math.log10(FACTOR)
UGF_FACTOR = 1.25


# ---------------------------------------------------------------------------------------
# the independent checks, on one DUT's figures at one corner and temperature


def check_problems(v: dict[str, float], cl: float) -> list[str]:
    """Each figure against its independent method, with the same sense; the problems found."""
    problems = []

    def ratio(name: str, a: float, b: float, lo: float, hi: float) -> None:
        if not (a > 0 and b > 0 and lo <= a / b <= hi):
            problems.append(f"{name}: {a:.6g} against {b:.6g} (ratio {a / b if b else math.inf:.4g}, "
                            f"allowed {lo:.4g} .. {hi:.4g}, both > 0)")

    def db(name: str, a: float, b: float) -> None:
        if not (a > 0 and b > 0 and abs(a - b) <= FACTOR_DB):
            problems.append(f"{name}: {a:.4f} dB against {b:.4f} dB (allowed {FACTOR_DB:.2f} dB apart, both > 0)")

    ratio("gm vs gm_ac", v["gm"], v["gm_ac"], 1 - TIGHT, 1 + TIGHT)
    ratio("idd vs idd_branches", v["idd"], v["idd_branches"], 1 - TIGHT, 1 + TIGHT)
    db("adm_dc vs adm_gm_rout", v["adm_dc"], v["adm_gm_rout"])
    db("cmrr_50hz (two sources) vs cmrr_50hz_sep", v["cmrr_50hz"], v["cmrr_50hz_sep"])
    ratio("ugf vs ugf_gm", v["ugf"], v["ugf_gm"], 1 / UGF_FACTOR, UGF_FACTOR)
    # the driver's arithmetic: ugf_gm is gm_ac/(2 pi cl), adm_gm_rout is gm_ac x rout
    if not math.isclose(v["ugf_gm"], v["gm_ac"] / (2 * math.pi * cl), rel_tol=1e-9):
        problems.append(f"ugf_gm {v['ugf_gm']:.6g} is not gm_ac/(2 pi cl) = {v['gm_ac'] / (2 * math.pi * cl):.6g}")
    if not math.isclose(v["adm_gm_rout"], 20 * math.log10(v["gm_ac"] * v["rout"]), abs_tol=1e-9):
        problems.append(f"adm_gm_rout {v['adm_gm_rout']:.6g} dB is not 20 log10(gm_ac x rout)")
    return problems


def values(figs: list[Figure], prefix: str, corner: str = "tt", temp: float = TEMP) -> dict[str, float]:
    """name (without the DUT's prefix) -> value, for the figures that are not Monte Carlo samples."""
    out: dict[str, float] = {}
    for f in figs:
        if f.seed is None and f.corner == corner and math.isclose(f.temp, temp) and f.figure.startswith(prefix):
            name = f.figure[len(prefix):]
            if prefix == "" and name.startswith("twin_"):
                continue
            assert name not in out, f"{f.figure} twice at {corner} {temp} C"
            out[name] = f.value
    return out


def samples(figs: list[Figure], prefix: str) -> dict[int, float]:
    return {f.seed: f.value for f in figs if f.figure == prefix + "cmrr_50hz_mc"}


# ---------------------------------------------------------------------------------------
# a hierarchical netlist of the reference OTA, as xschem writes one: a top subckt placing
# primitive subckts, quoted expressions with blanks, continuation lines, dummies on the rails

HIERARCHICAL = Path(__file__).resolve().parent / "cases" / "ota_sym_hier.spice"
HIER_DUMMIES = {"xinput.xdum", "xbias.xm7"}


# ---------------------------------------------------------------------------------------
# fixtures


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("ota_benches")


@pytest.fixture(scope="module")
def runs(kit: Kit, work: Path) -> dict:
    """Every ngspice run of the module, at most two at a time: the full call on one core;
    the seed alone, the hierarchical netlist's operating point and a broken deck on the other."""
    hier = HIERARCHICAL
    broken = work / "broken_benches"
    shutil.copytree(BENCH_DIR, broken)
    op = broken / "op.spice"
    op.write_text(op.read_text().replace("let id = @{$d}[id]", "let id = @{$d}[no_such_parameter]"))

    def full() -> list[Figure]:
        return run_ota_benches(kit, DUTS, CONDITIONS, "tt", [TEMP], "pre", "", work / "full", MC_RUNS)

    def others() -> dict:
        alone = dict(CONDITIONS, monte_carlo=dict(CONDITIONS["monte_carlo"], seed_base=SEED_ALONE))
        out: dict = {"seed": run_ota_benches(kit, DUTS, alone, "tt", [TEMP], "pre", "", work / "seed", 1,
                                             nominal=False),
                     "temps": run_ota_benches(kit, DUTS, CONDITIONS, "tt", list(MC_TEMPS), "pre", "", work / "temps",
                                              MC_RUNS, nominal=False),
                     "hier": run_ota_benches(kit, {"comp": (hier, "ota_sym_h")}, CONDITIONS, "tt", [TEMP], "pre",
                                             "", work / "hier", 0, decks=("op",))}
        try:
            run_ota_benches(kit, {"comp": DUTS["comp"]}, CONDITIONS, "tt", [TEMP], "pre", "", work / "broken", 0,
                            bench_dir=broken)
            out["broken"] = None
        except ToolError as e:
            out["broken"] = e
        return out

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        a, b = pool.submit(full), pool.submit(others)
        return {"full": a.result(), **b.result()}


# ---------------------------------------------------------------------------------------
# the figures


def test_every_figure_is_present_finite_and_stamped(runs: dict) -> None:
    figs = runs["full"]
    for dut, prefix in PREFIXES.items():
        v = values(figs, prefix)
        want = set(NOMINAL) | set(MONTE_CARLO)
        missing = sorted(want - set(v))
        assert not missing, f"{dut}: no {', '.join(missing)}"
        assert sorted(samples(figs, prefix)) == list(range(2000, 2000 + MC_RUNS)), dut
    v = values(figs, "")
    assert {"cmrr_50hz_margin", "cmrr_50hz_margin_mc_median"} <= set(v)
    for f in figs:
        assert math.isfinite(f.value), f
        assert (f.view, f.corner, f.temp, f.rc) == ("pre", "tt", TEMP, ""), f
        assert (f.seed is not None) == f.figure.endswith("cmrr_50hz_mc"), f
    # the twin has no extractor: no VC to probe
    assert "pair_ad_vc" in values(figs, "") and "pair_ad_vc" not in values(figs, "twin_")


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_each_figure_meets_its_independent_method(runs: dict, dut: str) -> None:
    v = values(runs["full"], PREFIXES[dut])
    assert check_problems(v, CONDITIONS["load"]) == []


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_the_reference_otas_match_the_design(runs: dict, dut: str) -> None:
    """The figures the circuit was designed to, at tt 27 C, 150 nA, 3.3 V, 10 pF."""
    v = values(runs["full"], PREFIXES[dut])
    comp = dut == "comp"
    assert v["idd"] == pytest.approx(1.53e-6 if comp else 1.13e-6, rel=0.02)
    assert v["gm"] == pytest.approx(2.69e-6 if comp else 5.37e-6, rel=0.02)
    assert v["cmrr_50hz"] == pytest.approx(152 if comp else 112, abs=2)
    assert v["op_states"] == 1 and v["vout_settle_spread"] < ota_sym.STATE_TOLERANCE
    assert v["ic_in"] >= 10          # the inputs in strong inversion
    if comp:
        assert v["adm_dc"] == pytest.approx(60.2, abs=0.5)
        assert v["ugf"] == pytest.approx(42e3, rel=0.05) and v["phase_margin"] == pytest.approx(80, abs=2)


def test_the_compensated_otas_cmrr_exceeds_the_twins(runs: dict) -> None:
    comp, twin = values(runs["full"], ""), values(runs["full"], "twin_")
    assert comp["cmrr_50hz"] > twin["cmrr_50hz"]
    assert comp["cmrr_50hz_margin"] == pytest.approx(comp["cmrr_50hz"] - twin["cmrr_50hz"], abs=1e-9)
    assert comp["cmrr_50hz_median"] > twin["cmrr_50hz_median"]
    assert comp["cmrr_50hz_margin_mc_median"] == pytest.approx(
        comp["cmrr_50hz_median"] - twin["cmrr_50hz_median"], abs=1e-9)
    # the extractor follows the common mode with gain -1; the twin's load node sees far more of it
    assert comp["pair_acm_vc"] == pytest.approx(1.0, abs=0.05)
    assert comp["pair_acm"] < twin["pair_acm"] / 10


@pytest.mark.parametrize("prefix", list(PREFIXES.values()))
def test_the_median_is_a_median(runs: dict, prefix: str) -> None:
    figs = runs["full"]
    s = sorted(samples(figs, prefix).values())
    v = values(figs, prefix)
    assert len(set(s)) == MC_RUNS
    assert v["cmrr_50hz_median"] == statistics.median(s)
    assert s[0] < v["cmrr_50hz_median"] < s[-1]
    assert v["cmrr_50hz_min"] == s[0]
    rank = 0.1 * (len(s) - 1)
    assert v["cmrr_50hz_p10"] == pytest.approx(s[0] + (s[1] - s[0]) * rank, rel=1e-12)


def test_a_seed_is_reproduced_alone(runs: dict) -> None:
    """seed_base = 2003, one run: the numbers of sample 3 of the run from 2000."""
    for prefix in PREFIXES.values():
        alone = samples(runs["seed"], prefix)
        assert list(alone) == [SEED_ALONE]
        assert alone[SEED_ALONE] == samples(runs["full"], prefix)[SEED_ALONE]
        assert values(runs["seed"], prefix)["cmrr_50hz_median"] == alone[SEED_ALONE]
    # the Monte Carlo alone gives no nominal figure
    assert not [f for f in runs["seed"] if f.figure in NOMINAL]


def test_the_monte_carlo_alone_at_three_temperatures(runs: dict, work: Path) -> None:
    """One process per OTA runs every temperature of the corner (mc.spice loops them inside
    each sample); sample k has seed 2000 + k at each, the draw of the full run's at 27 C;
    each point's median, minimum, 10th percentile and margin are of its own samples alone."""
    figs = runs["temps"]
    assert {(f.view, f.corner, f.temp, f.rc) for f in figs} == {("pre", "tt", t, "") for t in MC_TEMPS}
    assert not [f for f in figs if f.figure in NOMINAL or f.figure.removeprefix("twin_") in NOMINAL]
    for dut, prefix in PREFIXES.items():
        assert sorted(x.name for x in (work / "temps" / dut).iterdir()) == ["mc_tt_mm"], dut
        setup = (work / "temps" / dut / "mc_tt_mm" / "setup.spice").read_text()
        assert "set temps = ( -40 27 100 )" in setup and ".param mc_runs=5" in setup, setup
        medians = []
        for t in MC_TEMPS:
            here = [f for f in figs if f.temp == t]
            s = sorted(samples(here, prefix).values())
            assert sorted(samples(here, prefix)) == list(range(2000, 2000 + MC_RUNS)), (dut, t)
            v = values(figs, prefix, "tt", t)
            assert v["cmrr_50hz_median"] == statistics.median(s) and v["cmrr_50hz_min"] == s[0], (dut, t)
            assert v["cmrr_50hz_p10"] == pytest.approx(s[0] + (s[1] - s[0]) * 0.1 * (len(s) - 1), rel=1e-12)
            medians.append(v["cmrr_50hz_median"])
        # the points differ (the CMRR moves with temperature): one median per point
        assert len(set(medians)) == len(MC_TEMPS), medians
        # sample k at 27 C is the full run's sample k: one draw per seed, whatever the other
        # temperatures (to the digits ngspice prints)
        at27 = samples([f for f in figs if f.temp == TEMP], prefix)
        assert at27 == pytest.approx(samples(runs["full"], prefix), abs=1e-3), dut
    for t in MC_TEMPS:
        comp, twin = values(figs, "", "tt", t), values(figs, "twin_", "tt", t)
        assert comp["cmrr_50hz_margin_mc_median"] == pytest.approx(
            comp["cmrr_50hz_median"] - twin["cmrr_50hz_median"], abs=1e-9), t


# ---------------------------------------------------------------------------------------
# operating points


def test_operating_points_of_every_device(runs: dict, work: Path) -> None:
    for dut, prefix in PREFIXES.items():
        v = values(runs["full"], prefix)
        op = read_operating_points(work / "full", dut, TEMP)
        assert len(op) == (23 if dut == "comp" else 20)
        for path, d in op.items():
            assert set(d) == {"kind", "d", "g", "s", "b", "w", "l", "m", "id", "gm", "gds", "gmbs", "vgs", "vds",
                              "vth", "vdsat"}, path
            assert d["l"] == pytest.approx(20e-6) and d["vds"] > d["vdsat"] > 0, (dut, path, d)
        assert op["xt7"]["m"] == 6 and op["xt7"]["id"] == pytest.approx(2 * 150e-9, rel=0.05)
        # the input device on INN: XA; its gm/Id is gm_id_in
        assert op["xa"]["g"] == "INN" and v["gm_id_in"] == pytest.approx(op["xa"]["gm"] / op["xa"]["id"])
        # the same sum, done here from the file
        branches = sum(d["id"] for d in op.values() if d["s"] == "VDD" and d["kind"] == "pfet")
        assert branches == pytest.approx(v["idd_branches"], rel=1e-9)
    with pytest.raises(ParameterError, match="no operating points for comp at -40"):
        read_operating_points(work / "full", "comp", -40.0)


def test_a_hierarchical_netlist_gives_the_same_devices_and_operating_points(runs: dict, work: Path) -> None:
    """The xschem-style netlist flattens to the reference's devices (paths such as
    xinput.xma, nets the cell's) plus its dummies, and ngspice reaches every one."""
    hier = read_operating_points(work / "hier", "comp", TEMP)
    flat = read_operating_points(work / "full", "comp", TEMP)
    assert len(hier) == len(flat) + len(HIER_DUMMIES) and HIER_DUMMIES <= set(hier)
    assert "xinput.xma" in hier and hier["xinput.xma"]["g"] == "INN" and hier["xinput.xma"]["s"] == "TAIL_AB"

    def key(d: dict) -> tuple:
        return d["kind"], d["d"], d["g"], d["s"], d["b"], d["w"], d["l"], d["m"]

    active = sorted((key(d), d["id"]) for p, d in hier.items() if p not in HIER_DUMMIES)
    want = sorted((key(d), d["id"]) for d in flat.values())
    assert [k for k, _ in active] == [k for k, _ in want]
    for (k, got), (_, ref) in zip(active, want):
        assert got == pytest.approx(ref, rel=1e-4), k
    for p in HIER_DUMMIES:
        assert {hier[p][t] for t in "dgsb"} == {"VDD"} and abs(hier[p]["id"]) < 1e-12
    v = values(runs["hier"], "")
    assert set(v) == {"idd", "idd_branches", "gm_id_in", "ic_in"}
    assert v["idd"] == pytest.approx(values(runs["full"], "")["idd"], rel=1e-5)


# ---------------------------------------------------------------------------------------
# planted faults


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fault_a_gm_off_by_2_fails_the_ugf_check(runs: dict, factor: float) -> None:
    v = values(runs["full"], "")
    bad = dict(v, ugf_gm=v["ugf_gm"] * factor)
    problems = check_problems(bad, CONDITIONS["load"])
    assert problems and any(p.startswith("ugf vs ugf_gm") for p in problems), problems


def test_fault_a_broken_deck_fails_the_run(runs: dict) -> None:
    e = runs["broken"]
    assert isinstance(e, ToolError), "a deck reading a parameter no device has ran through"
    assert "op.spice" in str(e).splitlines()[0]


@pytest.mark.parametrize("old, new, words", [
    (".subckt ota_sym_ref OUT INN INP VSS", ".subckt ota_sym_ref OUT INN IN_P VSS", "no bench node for IN_P"),
    (".subckt ota_sym_ref OUT INN INP VSS", ".subckt ota_sym_ref OUT INN VSS", "bench port(s) INP"),
])
def test_fault_a_missing_or_misnamed_pin_fails_with_one_line(kit: Kit, tmp_path: Path, old: str, new: str,
                                                             words: str) -> None:
    bad = tmp_path / "bad_pins.spice"
    text = REF.read_text()
    assert old in text
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(ParameterError) as e:
        run_ota_benches(kit, {"comp": (bad, "ota_sym_ref")}, CONDITIONS, "tt", [TEMP], "pre", "",
                        tmp_path / "run", 0)
    msg = str(e.value)
    assert "\n" not in msg and words in msg and str(bad) in msg, msg
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("change, words", [
    ({"duts": {"comp2": DUTS["comp"]}}, "unknown DUT 'comp2'"),
    ({"duts": {"comp": (REF, "no_such_cell")}}, "holds no '.subckt no_such_cell'"),
    ({"conditions": dict(CONDITIONS, iref=-1e-7)}, "iref must be a positive number"),
    ({"conditions": {k: v for k, v in CONDITIONS.items() if k != "load"}}, "load must be a positive number"),
    ({"conditions": dict(CONDITIONS, load_buffer=20e-12)}, "which differ"),
    ({"conditions": dict(CONDITIONS, supply=6.0)}, "exceeds"),
    ({"corner": "xx"}, "corner: kit sky130A has no corner 'xx'"),
    ({"temps": [27.0, 27.0]}, "temps must be distinct"),
    ({"temps": [], "mc_runs": 0}, "nothing to simulate"),
    ({"temps": [], "corner": "ss", "mc_runs": 3}, "nothing to simulate: no temperatures"),
    ({"nominal": False, "mc_runs": 0}, "nothing to simulate: no nominal run and no Monte Carlo runs"),
    ({"mc_runs": -1}, "mc_runs must be an integer >= 0"),
    ({"conditions": dict(CONDITIONS, monte_carlo=dict(CONDITIONS["monte_carlo"], seed_base=999_999)),
      "mc_runs": 2}, "exceed 999999"),
    ({"decks": ("op", "noise")}, "decks must be distinct names among"),
])
def test_bad_input_is_refused_with_one_line_before_any_run(kit: Kit, tmp_path: Path, change: dict,
                                                            words: str) -> None:
    args = dict(duts=DUTS, conditions=CONDITIONS, corner="tt", temps=[TEMP], mc_runs=0)
    args.update(change)
    extra = {k: args.pop(k) for k in ("decks", "nominal") if k in args}
    with pytest.raises(ParameterError) as e:
        run_ota_benches(kit, args["duts"], args["conditions"], args["corner"], args["temps"], "pre", "",
                        tmp_path / "run", args["mc_runs"], **extra)
    msg = str(e.value)
    assert "\n" not in msg and words in msg, msg
    assert not (tmp_path / "run").exists()


# ---------------------------------------------------------------------------------------
# the driver's own arithmetic


@pytest.mark.parametrize("ic", [0.05, 1.0, 17.7, 200.0])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 100.0])
def test_the_inversion_coefficient_inverts_the_ekv_relation(ic: float, temp: float) -> None:
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    gm_id = 2 / (1.3 * ut * (1 + math.sqrt(1 + 4 * ic)))
    assert ota_sym._ic_from_gm_id(gm_id, temp) == pytest.approx(ic, rel=1e-9)
    # past the weak-inversion limit 1/(n UT): 0, not a negative coefficient
    assert ota_sym._ic_from_gm_id(1.1 / (1.3 * ut), temp) == 0.0


def test_startup_states_are_counted_within_the_tolerance() -> None:
    count = ota_sym._settled_states
    assert len(count([(1.650, 1.650), (1.655, 1.655), (1.6501, 1.6501)])) == 1
    assert len(count([(1.650, 1.650), (3.290, 3.290), (3.295, 3.295)])) == 2
    # a run still moving is a state of its own, even where it passes the settled one
    assert len(count([(1.650, 1.650), (1.651, 1.700)])) == 2
