"""The mirror benches against hand-written reference mirrors (tests/cases/).

Most tests share a few module-scoped runs: each ngspice process spends ~3-15 s loading
the models, so the runs are grouped and run two at a time (the machine is shared).
"""

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

from avidcells.cells.mirror import RAIL
from avidcells.errors import KitError, ParameterError, ToolError
from avidcells.kit import Kit, load_kit
from avidcells.netlist import subckt_pins
from avidcells.sim import ngspice
from avidcells.sim.mirror import BENCH_DIR, run_mirror_benches
from avidcells.spec import Figure

CASES = Path(__file__).resolve().parent / "cases"
NMOS = CASES / "mirror_nmos_ref.spice"
PMOS = CASES / "mirror_pmos_ref.spice"
N = 4
JOBS = 2                 # never more than 2 ngspice processes at once on this machine
SEED_BASE = 1000
MC_RUNS = 40
TEMPS = (-40.0, 27.0, 100.0)


# ---------------------------------------------------------------------------------------
# helpers


def benches(*args, **kw) -> list[Figure]:
    """run_mirror_benches with the mirror cell's rail for the device kind (args[4])."""
    kw.setdefault("rail", RAIL[args[4]])
    return run_mirror_benches(*args, **kw)


def ngspice_bench(name: str) -> Path:
    return BENCH_DIR / f"{name}.spice"


def one(figs: list[Figure], name: str, corner: str = "tt", temp: float = 27.0) -> float:
    hits = [f.value for f in figs if f.figure == name and f.corner == corner and math.isclose(f.temp, temp)]
    assert len(hits) == 1, f"{name} at {corner} {temp} C: {hits}"
    return hits[0]


def samples(figs: list[Figure]) -> dict[int, float]:
    return {f.seed: f.value for f in figs if f.figure == "mc_sample"}


def unit_size(netlist: Path) -> tuple[float, float]:
    """W and L (um) of the reference device XREF of a test netlist."""
    m = re.search(r"^XREF .*\bW=([\d.]+) L=([\d.]+)", netlist.read_text(), re.M | re.I)
    assert m, f"no XREF line with W= L= in {netlist}"
    return float(m.group(1)), float(m.group(2))


def pelgrom_sigma(kit: Kit, kind: str, gm_id: float, netlist: Path, n: int) -> float:
    """Expected sigma of Iout/Iref as a fraction: gm/Id * A_VT/sqrt(W L) * sqrt(1 + 1/N)."""
    w, l = unit_size(netlist)
    a_vt = kit.device(kind).a_vt * 1e-3          # mV um -> V um
    return gm_id * a_vt / math.sqrt(w * l) * math.sqrt(1 + 1 / n)


@pytest.fixture(scope="module")
def kit() -> Kit:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the benches need it", pytrace=False)
    try:
        return load_kit()
    except KitError as e:
        pytest.fail(f"the kit does not load: {e}", pytrace=False)


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("mirror_benches")


@pytest.fixture(scope="module")
def nmos(kit: Kit, work: Path) -> list[Figure]:
    """NMOS reference: op and sweep at tt over three temperatures, 40-run Monte Carlo."""
    return benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", ["tt"], TEMPS, work / "nmos",
                              mc_runs=MC_RUNS, seed_base=SEED_BASE, jobs=JOBS)


@pytest.fixture(scope="module")
def pmos(kit: Kit, work: Path) -> list[Figure]:
    """PMOS reference (pins in the order VDD OUT IREF): tt 27 C, 40-run Monte Carlo."""
    return benches(kit, PMOS, "mirror_pmos_ref", N, "pfet", ["tt"], [27.0], work / "pmos",
                              mc_runs=MC_RUNS, seed_base=SEED_BASE, jobs=JOBS)


# ---------------------------------------------------------------------------------------
# the two methods agree


@pytest.mark.parametrize("which", ["nmos", "pmos"])
def test_op_and_sweep_agree(which: str, request: pytest.FixtureRequest) -> None:
    figs: list[Figure] = request.getfixturevalue(which)
    temps = TEMPS if which == "nmos" else (27.0,)
    for t in temps:
        op, sw = one(figs, "ratio_error", temp=t), one(figs, "ratio_error_sweep", temp=t)
        assert abs(op - sw) < 0.002, f"{which} {t} C: ratio error op {op:.4%} vs sweep {sw:.4%}"
        r_ac, r_sw = one(figs, "rout_ac", temp=t), one(figs, "rout_sweep", temp=t)
        assert r_ac > 0 and r_sw > 0
        assert abs(r_ac / r_sw - 1) < 0.2, f"{which} {t} C: rout ac {r_ac:.4g} vs sweep {r_sw:.4g}"
        c = one(figs, "compliance", temp=t)
        assert 0 < c < 1.0, f"{which} {t} C: compliance {c} V"
        assert one(figs, "ratio", temp=t) == pytest.approx(N * (1 + op), rel=1e-5)


def test_pmos_senses_current_in_the_right_direction(pmos: list[Figure]) -> None:
    """The PMOS mirror sources current out of OUT; the bench must count that as positive."""
    assert one(pmos, "iout") > 0
    assert one(pmos, "ratio") == pytest.approx(N, rel=0.05)
    assert one(pmos, "ratio_sweep") == pytest.approx(N, rel=0.05)


def test_nmos_ratio_near_nominal(nmos: list[Figure]) -> None:
    assert one(nmos, "iout") > 0
    assert abs(one(nmos, "ratio_error")) < 0.05


# ---------------------------------------------------------------------------------------
# temperatures


def test_temperature_loop_changes_vgs(nmos: list[Figure]) -> None:
    """Vgs of a device at constant current falls with temperature (Vth dominates here)."""
    vgs = [one(nmos, "vgs", temp=t) for t in TEMPS]
    assert vgs[0] - vgs[1] > 0.01 and vgs[1] - vgs[2] > 0.01, f"Vgs at {TEMPS} C: {vgs}"


def test_temperature_loop_matches_a_fresh_process(kit: Kit, work: Path, nmos: list[Figure]) -> None:
    """`option temp` inside the loop gives what a process simulating only that temperature gives."""
    alone = benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", ["tt"], [100.0], work / "alone",
                               benches=("op",), jobs=1)
    for name in ("vgs", "iout", "rout_ac"):
        assert one(alone, name, temp=100.0) == pytest.approx(one(nmos, name, temp=100.0), rel=1e-5)


# ---------------------------------------------------------------------------------------
# faults the benches must catch


def test_doubled_multiplicity_shows_as_ratio_error(kit: Kit, work: Path) -> None:
    figs = benches(kit, CASES / "mirror_nmos_x8.spice", "mirror_nmos_x8", N, "nfet", ["tt"], [27.0],
                              work / "x8", benches=("op",), jobs=1)
    assert one(figs, "ratio_error") == pytest.approx(1.0, abs=0.05)


def test_extracted_style_netlist(kit: Kit, work: Path, nmos: list[Figure]) -> None:
    """Pins on a continuation line in another order, VSUBS, '.', '#', '/' names, R and C."""
    figs = benches(kit, CASES / "mirror_nmos_extracted.spice", "mirror_nmos_ext", N, "nfet", ["tt"],
                              [27.0], work / "ext", benches=("op",), jobs=1)
    # Same devices as the reference; the few-hundred-ohm resistances move the ratio little.
    assert one(figs, "ratio_error") == pytest.approx(one(nmos, "ratio_error"), abs=0.002)


# ---------------------------------------------------------------------------------------
# Monte Carlo


def test_mc_is_reproducible_by_seed(kit: Kit, work: Path, nmos: list[Figure]) -> None:
    """Seed s as sample k of base b gives what it gives as sample 0 of base s."""
    full = samples(nmos)
    assert sorted(full) == list(range(SEED_BASE, SEED_BASE + MC_RUNS))
    assert len(set(full.values())) > MC_RUNS // 2, "the samples do not vary"
    shifted = benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", [], [27.0], work / "mc_shift",
                                 mc_runs=3, seed_base=SEED_BASE + 7, benches=("mc",), jobs=1)
    again = samples(shifted)
    assert sorted(again) == [SEED_BASE + 7, SEED_BASE + 8, SEED_BASE + 9]
    for seed, value in again.items():
        assert value == full[seed], f"seed {seed}: {value} now, {full[seed]} as sample {seed - SEED_BASE}"


@pytest.mark.parametrize("which,kind,netlist", [("nmos", "nfet", NMOS), ("pmos", "pfet", PMOS)])
def test_mc_sigma_matches_pelgrom(which: str, kind: str, netlist: Path, kit: Kit,
                                  request: pytest.FixtureRequest) -> None:
    figs: list[Figure] = request.getfixturevalue(which)
    sigma = one(figs, "mc_ratio_sigma")
    expected = pelgrom_sigma(kit, kind, one(figs, "gm_id"), netlist, N)
    assert expected / 2 < sigma < expected * 2, f"{which}: MC sigma {sigma:.3%}, Pelgrom {expected:.3%}"
    assert one(figs, "mc_ratio_mean") == pytest.approx(1.0, abs=3 * sigma)


# ---------------------------------------------------------------------------------------
# corner labels


def test_cross_corner_labels_are_reversed_for_nfet(kit: Kit, work: Path, nmos: list[Figure]) -> None:
    """For nfet_g5v0d10v5 the kit's "sf" section holds a FAST nfet and "fs" a slow one
    (its header says the opposite): the lower Vgs at the same current is the faster device."""
    figs = benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", ["sf", "fs"], [27.0], work / "cross",
                              benches=("op",), jobs=JOBS)
    assert one(figs, "vgs", "sf") < one(nmos, "vgs") < one(figs, "vgs", "fs")


# ---------------------------------------------------------------------------------------
# errors


def test_missing_dut_is_a_clear_error(kit: Kit, work: Path) -> None:
    with pytest.raises(ParameterError, match="does not exist"):
        benches(kit, CASES / "no_such_mirror.spice", "mirror", N, "nfet", ["tt"], [27.0], work / "none")


def test_deck_with_a_missing_include_raises_tool_error(kit: Kit, work: Path) -> None:
    """The runner on its own: a setup whose DUT include is missing fails with ngspice's message."""
    lib, section = kit.spice_lib("tt")
    setup = ngspice.Setup(lib=lib, section=section, includes=(work / "gone.spice",), temps=(27.0,))
    with pytest.raises(ToolError, match="(?s)exited.*gone.spice"):
        ngspice.run_deck(ngspice_bench("op"), work / "gone", setup, kit.path("spinit"))


def test_wrong_cell_or_pins_is_a_clear_error(kit: Kit, work: Path) -> None:
    with pytest.raises(ParameterError, match="subcircuits found: mirror_nmos_ref"):
        benches(kit, NMOS, "mirror_x", N, "nfet", ["tt"], [27.0], work / "wrong")
    with pytest.raises(ParameterError, match="VSS"):     # a PMOS bench wants VDD, the netlist has VSS
        benches(kit, NMOS, "mirror_nmos_ref", N, "pfet", ["tt"], [27.0], work / "wrong")


def test_undefined_subcircuit_in_dut_raises_tool_error(kit: Kit, work: Path, tmp_path: Path) -> None:
    broken = tmp_path / "broken.spice"
    broken.write_text(NMOS.read_text().replace("XO4  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20",
                                               "XO4  OUT  IREF VSS VSS unit_not_defined"))
    with pytest.raises(ToolError, match="(?i)unknown subckt"):
        benches(kit, broken, "mirror_nmos_ref", N, "nfet", ["tt"], [27.0], work / "broken",
                           benches=("op",))


def test_length_outside_the_model_bins_raises_tool_error(kit: Kit, work: Path, tmp_path: Path) -> None:
    """The g5v0d10v5 models are binned up to L = 20.2 um: L = 22 um has no model."""
    long = tmp_path / "long.spice"
    long.write_text(NMOS.read_text().replace("L=20", "L=22"))
    with pytest.raises(ToolError, match="valid modelname"):
        benches(kit, long, "mirror_nmos_ref", N, "nfet", ["tt"], [27.0], work / "long", benches=("op",))


def test_failed_measurement_raises_tool_error(kit: Kit, work: Path) -> None:
    """A compliance criterion the current can never reach (500 % under the line): meas fails."""
    with pytest.raises(ToolError, match="(?i)meas"):
        benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", ["tt"], [27.0], work / "meas",
                           benches=("sweep",), compliance_drop=5.0)


def test_parameters_are_checked(kit: Kit, work: Path) -> None:
    args = (kit, NMOS, "mirror_nmos_ref", N, "nfet", ["tt"], [27.0], work / "params")
    with pytest.raises(ParameterError, match="jobs"):
        benches(*args, jobs=10_000)
    with pytest.raises(ParameterError, match="seeds"):
        benches(*args, seed_base=999_990, mc_runs=40)
    with pytest.raises(ParameterError, match="vout"):
        benches(*args, vout=3.3)
    with pytest.raises(KitError, match="corner"):
        benches(kit, NMOS, "mirror_nmos_ref", N, "nfet", ["typical"], [27.0], work / "params")


# ---------------------------------------------------------------------------------------
# the runner's parsing and checks, without ngspice


def test_pins_from_an_extracted_netlist() -> None:
    assert subckt_pins(CASES / "mirror_nmos_extracted.spice", "MIRROR_NMOS_EXT") == ["VSS", "OUT", "IREF", "VSUBS"]
    assert subckt_pins(PMOS, "mirror_pmos_ref") == ["VDD", "OUT", "IREF"]


def test_wrapper_maps_by_name() -> None:
    text = ngspice.wrapper_subckt("bench_dut", ("IREF", "OUT", "RAIL"), "m", ["vdd", "OUT", "iref"],
                                  {"IREF": "IREF", "OUT": "OUT", "VDD": "RAIL"})
    assert "X1 RAIL OUT IREF m" in text
    with pytest.raises(ParameterError, match="no bench node for VSUBS"):
        ngspice.wrapper_subckt("bench_dut", ("IREF", "OUT", "RAIL"), "m", ["IREF", "OUT", "VDD", "VSUBS"],
                               {"IREF": "IREF", "OUT": "OUT", "VDD": "RAIL"})


def test_result_parsing() -> None:
    out = 'junk\nRES temp=-40 iout=1.00352E-06 ratio=4.01406\n"RES temp=27 rout_ac=2.27521E+08"\nRES temp=-40 vgs=1.04\n'
    recs = ngspice.parse_records(out)
    assert recs[1] == {"temp": 27.0, "rout_ac": 2.27521e8}
    merged = ngspice.merge_records(recs, ("temp",))
    assert merged[(-40.0,)] == {"temp": -40.0, "iout": 1.00352e-06, "ratio": 4.01406, "vgs": 1.04}
    for bad, why in (("RES temp=27 x=nan", "nan"), ("RES temp=27 x=", "empty"), ("RES temp=27 x=abc", "not a number"),
                     ("RES temp=27 x=1 2 3", "not key=value"), ("RES temp=27 x=-inf", "inf")):
        with pytest.raises(ToolError, match=why):
            ngspice.parse_records(bad)
    with pytest.raises(ToolError, match="printed twice"):
        ngspice.merge_records([{"temp": 27, "x": 1.0}, {"temp": 27, "x": 2.0}], ("temp",))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut.x1 ref out rail nosuchcell",
    "Warning: singular matrix:  check node ref",
    "doAnalyses: TRAN:  Timestep too small",
    " meas dc vc when err=-2.000000e-02 rise=last from=0 to=0.1 failed!",
    "Reference value :  0.00000e+00Error: no such parameter",     # glued onto a progress line
])
def test_error_lines_fail_the_run(line: str) -> None:
    with pytest.raises(ToolError, match="log tail"):
        ngspice.check_output(f"Circuit: x\n{line}\nRES a=1\n", "test")
    ngspice.check_output("Circuit: x\nNote: Starting dynamic gmin stepping\nRES a=1\n", "test")
