"""The OTA's CMRR taken apart (avidcells/sim/ota_cm.py): the mismatch attribution by device
group, switched by `mult` in a copy of the netlist, and the CMRR against the input common
mode with the range where a limit holds.

Tool runs here are small (tt 27 C, 3 to 8 seeds; the reported runs use the spec's 40): the
mult method against the draws it must keep, the groups' sum, decks that print too little or
garbage, the command line.  The range function is tested on planted figures.
"""

from __future__ import annotations

import json
import math
import random
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from avidcells.cells.ota_sym import ROLE_PATHS
from avidcells.errors import MissingToolError, ParameterError, ToolError
from avidcells.flow import ROOT
from avidcells.netlist import flat_instances, spice_value
from avidcells.signoff.lvs import xschem_netlist
from avidcells.sim import ota_cm
from avidcells.sim.ota_cm import (ALL, GROUPS, MULT_OFF, NONE, Group, attribution_figures, cm_range, device_draws,
                                  device_groups, inert, mismatch_off, run_attribution, run_cm_sweep, sum_problems,
                                  vcm_offset, vcm_tag)
from avidcells.sim.ota_sym import BENCH_DIR, bench_context
from avidcells.spec import SPEC_DIR, Figure, load_spec
from avidcells.variants import default_variants

SEEDS = 8          # the attribution's seeds here (the spec's 40 in the reported runs)
JOBS = 2


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC_DIR / "ota_sym.yaml")


@pytest.fixture(scope="module")
def variant(kit):
    return next(v for v in default_variants(kit, cells=["ota_sym"]) if v.name == "ota_sym")


@pytest.fixture(scope="module")
def duts(kit, variant, tmp_path_factory) -> dict[str, tuple[Path, str]]:
    """The committed xschem views of both OTAs, netlisted for simulation."""
    p = variant.params
    out = {}
    for key, top in (("comp", p.name), ("twin", p.twin)):
        work = tmp_path_factory.mktemp(top)
        out[key] = (xschem_netlist(kit, ROOT / "xschem" / f"{top}.sch", work / "sim", lvs=False), top)
    return out


@pytest.fixture(scope="module")
def checked(kit, spec, duts, tmp_path_factory):
    """The bench context and both DUTs as the drivers see them."""
    return bench_context(kit, duts, spec.conditions, "pre", "", tmp_path_factory.mktemp("ctx"),
                         decks=("mc", "mc_draws"))


@pytest.fixture(scope="module")
def attribution(kit, spec, duts, tmp_path_factory):
    """Both OTAs' attribution at tt 27 C over SEEDS seeds, with its progress lines."""
    lines: list[str] = []
    figs = run_attribution(kit, duts, spec.conditions, "tt", (27.0,), "pre", "",
                           tmp_path_factory.mktemp("attribution"), runs=SEEDS, jobs=JOBS, progress=lines.append)
    return figs, lines


def _value(figs, name, corner="tt", temp=27.0):
    got = [f.value for f in figs if f.figure == name and f.corner == corner and f.temp == temp and f.seed is None]
    assert len(got) == 1, (name, got)
    return got[0]


# ------------------------------------------------------------------ the groups

def test_every_role_of_the_cell_is_in_one_group():
    """A revised OTA with a new role fails here until the role has its group entry."""
    owners = {}
    for g in GROUPS:
        for r in g.roles:
            assert r not in owners, f"role {r} in groups {owners.get(r)} and {g.name}"
            owners[r] = g.name
    assert set(owners) == set(ROLE_PATHS), set(ROLE_PATHS) ^ set(owners)


def test_the_groups_of_both_otas(checked):
    """Every device carries current in exactly one group; what no group holds is a dummy
    (its four terminals on one net); the twin has no extractor and its C, D stay a group."""
    _, (comp, twin) = checked
    for dut, want in ((comp, [g.name for g in GROUPS]), (twin, [g.name for g in GROUPS if g.name != "extractor"])):
        groups = device_groups(dut)
        assert list(groups) == want, dut.cell
        held = [p for ps in groups.values() for p in ps]
        assert len(held) == len(set(held))
        rest = [d for d in dut.devices if d.path not in held]
        assert rest and all(inert(d) for d in rest), [d.path for d in rest]
        # the diodes of the tail mirrors are the tails'
        assert {"xtail_ab.xm1", "xtail_cd.xm1"} <= set(groups["tails"])
    assert device_groups(twin)["pair_cd"] == ("xinput.xmc", "xinput.xmd")
    assert {d.g for d in twin.devices if d.path in ("xinput.xmc", "xinput.xmd")} == {"INN", "INP"}


def test_a_device_of_no_group_is_a_group_of_its_own(checked):
    _, (comp, _) = checked
    fewer = [g for g in GROUPS if g.name != "bleeders"]
    groups = device_groups(comp, fewer)
    assert "bleeders" not in groups and {"xbleed_x.xm2", "xbias_nb.xm1"} <= set(groups["other"])


def test_a_group_naming_an_unknown_role_is_refused(checked):
    _, (comp, _) = checked
    with pytest.raises(ParameterError, match="no role nope"):
        device_groups(comp, [Group("x", ("nope",), False, "")])


# ------------------------------------------------------------------ the netlist copy

def _flat(path: Path, cell: str) -> dict[str, tuple]:
    _, leaves = flat_instances(path, cell)
    return {name.replace("/", ".").lower(): (nodes, model, params) for name, nodes, model, params in leaves}


def test_the_copy_changes_only_the_groups_mult(checked, tmp_path):
    _, (comp, _) = checked
    tails = device_groups(comp)["tails"]
    copy = mismatch_off(comp.netlist, comp.cell, tails, tmp_path / "tails_off.spice")
    before, after = _flat(comp.netlist, comp.cell), _flat(copy, comp.cell)
    assert before.keys() == after.keys()
    for path, (nodes, model, params) in before.items():
        n2, m2, p2 = after[path]
        assert (nodes, model) == (n2, m2), path
        assert {k: v for k, v in params.items() if k != "mult"} == {k: v for k, v in p2.items() if k != "mult"}, path
        want = spice_value(params["mult"]) * (MULT_OFF if path in tails else 1)
        assert math.isclose(spice_value(p2["mult"]), want, rel_tol=1e-12), path
        assert params["m"] == p2["m"], path


def test_a_subcircuit_placed_twice_is_copied_for_the_one_path(tmp_path):
    net = tmp_path / "two.spice"
    net.write_text("""* two placements of one subcircuit
.subckt top A B VDD
x1 A B VDD pair
x2 B A VDD pair
.ends
.subckt pair D G VDD
XM1 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 mult=2 m=2
XM2 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
.ends
""")
    copy = mismatch_off(net, "top", ["x1.xm1", "x2.xm2"], tmp_path / "copy.spice")
    flat = _flat(copy, "top")
    mult = {p: spice_value(v[2].get("mult", "1")) for p, v in flat.items()}
    assert mult == {"x1.xm1": 2 * MULT_OFF, "x1.xm2": 1, "x2.xm1": 2, "x2.xm2": MULT_OFF}
    assert {p: v[2]["m"] for p, v in flat.items()} == {"x1.xm1": "2", "x1.xm2": "1", "x2.xm1": "2", "x2.xm2": "1"}
    assert flat["x1.xm1"][0] == ["A", "B", "VDD", "VDD"] and flat["x2.xm1"][0] == ["B", "A", "VDD", "VDD"]


# ------------------------------------------------------------------ the mult method, in ngspice

def _draws(ctx, dut, name, netlist, mismatch=True) -> dict[tuple[int, str], tuple[float, float]]:
    got = device_draws(replace(ctx, workdir=ctx.workdir / name), replace(dut, netlist=netlist), "tt", (27.0,), 3,
                       mismatch=mismatch)
    return {(seed, path): v for (_, seed, path), v in got.items()}


def test_the_mult_method_keeps_every_other_draw(checked, tmp_path):
    """Per seed, in the copy with one group on, that group's devices draw what they draw in
    the unchanged netlist and every other device sits at the nominal section's threshold
    (to 1e-5 of the draws' spread); with every group off every device carries the
    nominal section's current: the operating point of no mismatch."""
    ctx, (comp, _) = checked
    ctx = replace(ctx, workdir=tmp_path)
    groups = device_groups(comp)
    switched = [p for ps in groups.values() for p in ps]
    base = _draws(ctx, comp, "all", comp.netlist)
    nominal = _draws(ctx, comp, "nominal", comp.netlist, mismatch=False)
    spread = max(abs(d) for d, _ in base.values())
    assert spread > 1e-4, "no mismatch drawn"
    for on in ("inputs_ab",):
        off = [p for p in switched if p not in groups[on]]
        copy = _draws(ctx, comp, on, mismatch_off(comp.netlist, comp.cell, off, tmp_path / f"{on}.spice"))
        for (seed, path), (delvto, _) in copy.items():
            if path in off:
                assert abs(delvto - nominal[(seed, path)][0]) <= 1e-5 * spread, (on, seed, path, delvto)
            else:
                assert delvto == base[(seed, path)][0], (on, seed, path)
    none = _draws(ctx, comp, "none", mismatch_off(comp.netlist, comp.cell, switched, tmp_path / "none.spice"))
    for key, (_, current) in none.items():
        assert math.isclose(current, nominal[key][1], rel_tol=2e-5, abs_tol=1e-15), (key, current, nominal[key][1])
    # and the mismatch does move the operating point where it is on
    assert max(abs(base[k][1] / nominal[k][1] - 1) for k in base if nominal[k][1] > 1e-9) > 0.01


# ------------------------------------------------------------------ the attribution

def test_the_attribution_gives_every_figure(attribution, variant):
    figs, lines = attribution
    p = variant.params
    runs = {"": [ALL, NONE] + [g.name for g in GROUPS],
            "twin_": [ALL, NONE] + [g.name for g in GROUPS if g.name != "extractor"]}
    assert len(lines) == len(runs[""]) + len(runs["twin_"])
    assert all(re.match(r"\[\s*\d+/15\] attribution .* ok ", ln) for ln in lines), lines
    assert {ln.split()[2] for ln in lines} == {p.name, p.twin}
    for prefix, names in runs.items():
        for r in names:
            samples = [f for f in figs if f.figure == f"{prefix}cmrr_50hz_mc_mm_{r}"]
            assert sorted(f.seed for f in samples) == list(range(2000, 2000 + SEEDS)), (prefix, r)
            assert math.isfinite(_value(figs, f"{prefix}cmrr_50hz_median_mm_{r}"))
            assert _value(figs, f"{prefix}gcm_ms_mm_{r}") > 0
        shares = [_value(figs, f"{prefix}gcm_ms_share_mm_{g}") for g in names[2:]]
        assert all(s >= 0 for s in shares) and 0.5 < sum(shares) < 1.5, shares
    # the compensated OTA's mismatch CMRR is set by its two input pairs, the twin's by its loads
    assert _value(figs, "gcm_ms_share_mm_inputs_ab") + _value(figs, "gcm_ms_share_mm_pair_cd") > 0.8
    assert _value(figs, "twin_gcm_ms_share_mm_loads") > 0.8
    # nothing on: the nominal CMRR, far above the all-on median
    assert _value(figs, "cmrr_50hz_median_mm_none") > _value(figs, "cmrr_50hz_median_mm_all") + 40


def test_the_groups_mean_squares_add_up_to_the_all_on_one(attribution):
    """Within SUM_SIGMAS expected spreads of the cross terms and interactions (less the
    interactions' mean square), and per seed within SUPERPOSITION_TOLERANCE of the rms."""
    figs, _ = attribution
    assert sum_problems(figs) == []
    for prefix in ("", "twin_"):
        ratio = _value(figs, prefix + "gcm_ms_sum_ratio_mm")
        # the identity the check rests on: ratio = 1 - cross - residual
        cross, residual = (_value(figs, prefix + n) for n in ("gcm_ms_cross_mm", "gcm_ms_residual_mm"))
        assert math.isclose(ratio, 1 - cross - residual, abs_tol=1e-9)
        assert _value(figs, prefix + "gcm_superposition_mm") < ota_cm.SUPERPOSITION_TOLERANCE


def _planted(scramble: bool, n: int = 40) -> dict[str, list]:
    """Two independent groups acting linearly on a nominal phasor (plus a small
    interaction); `scramble` pairs group b's draws with other seeds than the all-on run's,
    as a copy that drew other numbers would."""
    rnd = random.Random(7)
    c0 = complex(1e-13, 2e-14)
    a = [complex(rnd.gauss(0, 1e-10), rnd.gauss(0, 2e-11)) for _ in range(n)]
    b = [complex(rnd.gauss(0, 1.3e-10), rnd.gauss(0, 2e-11)) for _ in range(n)]
    full = [c0 + x + y + 0.02 * x * y / 1e-10 for x, y in zip(a, b)]
    b_run = b[1:] + b[:1] if scramble else b
    seeds = range(2000, 2000 + n)
    row = lambda cs: [(s, 2.7e-6, abs(c), c) for s, c in zip(seeds, cs)]  # noqa: E731
    return {ALL: row(full), NONE: row([c0] * n), "a": row([c0 + x for x in a]), "b": row([c0 + y for y in b_run])}


def test_the_sum_check_catches_draws_that_moved():
    good = attribution_figures("", _planted(False), "pre", "tt", 27.0, "")
    assert sum_problems(good) == []
    bad = attribution_figures("", _planted(True), "pre", "tt", 27.0, "")
    problems = sum_problems(bad)
    assert any("per seed" in p for p in problems), problems


def test_a_none_run_that_still_moves_fails():
    s = _planted(False)
    s[NONE] = s["a"]
    with pytest.raises(ToolError, match="some mismatch was not switched off"):
        attribution_figures("", s, "pre", "tt", 27.0, "")


# ------------------------------------------------------------------ runs that cannot be trusted

def _garbled(tmp_path: Path, deck: str, old: str, new: str) -> Path:
    bench = tmp_path / "bench"
    shutil.copytree(BENCH_DIR, bench)
    text = (bench / f"{deck}.spice").read_text()
    assert old in text, old
    (bench / f"{deck}.spice").write_text(text.replace(old, new))
    return bench


GCM_ECHO = 'echo "RES temp=$t k=$&k seed=$&seed gcm=$&gcm gcm_re=$&gcm_re gcm_im=$&gcm_im"'


@pytest.mark.parametrize("new, words", [
    # one seed's common-mode line never printed
    (f"if k <> 1\n      {GCM_ECHO}\n    end", "no gcm, gcm_im, gcm_re for some seeds at 27 C"),
    # a line the parser cannot read
    (GCM_ECHO.replace("gcm_im=$&gcm_im", "gcm_im=oops"), "not a number"),
])
def test_a_garbled_monte_carlo_fails_the_attribution(kit, spec, duts, tmp_path, new, words):
    bench = _garbled(tmp_path, "mc", GCM_ECHO, new)
    lines: list[str] = []
    with pytest.raises(ToolError, match=words):
        run_attribution(kit, {"comp": duts["comp"]}, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run",
                        runs=3, jobs=1, progress=lines.append, bench_dir=bench)
    # the first run failed, and no other started
    assert len(lines) == 1 and "FAILED" in lines[0], lines


def test_a_garbled_cmrr_fails_the_cm_sweep(kit, spec, duts, tmp_path):
    bench = _garbled(tmp_path, "cmrr", 'echo "RES temp=$t ad2=$&ad2 acm2=$&acm2 cmrr2=$&cmrr2"',
                     'echo "RES temp=$t ad2=$&ad2 acm2=$&acm2"')
    with pytest.raises(ToolError, match="no cmrr2"):
        run_cm_sweep(kit, {"comp": duts["comp"]}, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run",
                     runs=2, offsets=(0.0,), jobs=1, bench_dir=bench)


def test_no_ngspice_is_an_error_before_any_run(kit, spec, duts, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MissingToolError, match="ngspice"):
        run_attribution(kit, {"comp": duts["comp"]}, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run",
                        runs=2)
    assert not (tmp_path / "run").exists()
    net, cell = duts["comp"]
    code = ota_cm.main(["cm-sweep", "--corner", "tt", "--temps", "27", "--out", str(tmp_path / "cli"),
                        "--netlist", str(net), "--cell", cell, "--runs", "2"])
    assert code != 0 and "ngspice is not on PATH" in capsys.readouterr().err


def test_the_command_line_fails_on_a_failed_run(duts, tmp_path, capsys):
    bench = _garbled(tmp_path, "mc", GCM_ECHO, GCM_ECHO.replace("gcm=$&gcm ", ""))
    net, cell = duts["comp"]
    code = ota_cm.main(["attribution", "--corner", "tt", "--temps", "27", "--out", str(tmp_path / "cli"),
                        "--netlist", str(net), "--cell", cell, "--runs", "2", "--bench-dir", str(bench)])
    out = capsys.readouterr()
    assert code == 1, out
    assert re.search(r"\[1/\d+\] attribution .* FAILED", out.out) and "no gcm" in out.err


# ------------------------------------------------------------------ the CM sweep

def test_the_cm_sweep_from_the_command_line(kit, duts, attribution, tmp_path, capsys):
    """One progress line per run and a table.  At mid-supply the sweep runs the flow's
    benches (mc.spice through ota_sym's Monte Carlo, cmrr.spice, the output at vdd/2): its
    median is the all-on attribution's (the same deck, seeds and setup), and the none-on
    attribution's median is its nominal CMRR (cmrr.spice's separate Ad and Acm runs, the same
    excitation, in the nominal section).  Off mid-supply the inputs and the held output both
    sit at the swept common mode."""
    net, cell = duts["comp"]
    out = tmp_path / "cli"
    code = ota_cm.main(["cm-sweep", "--corner", "tt", "--temps", "27", "--out", str(out), "--netlist", str(net),
                        "--cell", cell, "--runs", str(SEEDS), "--offsets", "-0.1", "0", "--jobs", str(JOBS)])
    text = capsys.readouterr().out
    assert code == 0, text
    assert len(re.findall(r"^\[\d/4\] cm-sweep .* ok ", text, re.M)) == 4, text
    assert re.search(r"MC median >= 70 dB, ota_sym, tt 27 C: ", text), text
    figs = [Figure.from_dict(d) for d in json.loads((out / "cm-sweep_figures.json").read_text())]
    all_on, _ = attribution
    assert _value(figs, "cmrr_50hz_median_vcm_0mv") == _value(all_on, "cmrr_50hz_median_mm_all")
    assert abs(_value(figs, "cmrr_50hz_sep_vcm_0mv") - _value(all_on, "cmrr_50hz_median_mm_none")) < 0.05
    assert sorted(f.seed for f in figs if f.figure == "cmrr_50hz_mc_vcm_m100mv") == list(range(2000, 2000 + SEEDS))
    for tag, vcm in (("m100mv", 1.55), ("0mv", 1.65)):
        for deck in ("cmrr_tt", "mc_tt_mm"):
            setup = (out / "cm_sweep" / f"vcm_{tag}" / "comp" / deck / "setup.spice").read_text()
            assert f".param vcm={vcm:g}\n" in setup and f".param vhold={vcm:g}\n" in setup, (tag, deck)
    # the CMRR falls off mid-supply (the nominal one by tens of dB at tt 27 C)
    assert _value(figs, "cmrr_50hz_vcm_m100mv") < _value(figs, "cmrr_50hz_vcm_0mv") - 10


def test_offsets_off_the_supply_or_the_mv_grid_are_refused(kit, spec, duts, tmp_path):
    for offsets, words in (((0.0, 2.0), "outside the supply"), ((0.0, 0.0004), "whole number of mV"),
                           ((0.1, 0.1), "distinct")):
        with pytest.raises(ParameterError, match=words):
            run_cm_sweep(kit, {"comp": duts["comp"]}, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "r",
                         runs=2, offsets=offsets)
    assert not list((tmp_path / "r").glob("vcm_*"))


def test_figure_names_carry_the_offset():
    for o in (-0.3, -0.1, 0.0, 0.2):
        assert vcm_offset(f"twin_cmrr_50hz_median_vcm_{vcm_tag(o)}") == ("twin_cmrr_50hz_median", pytest.approx(o))
    assert vcm_tag(-0.3) == "m300mv" and vcm_tag(0.0) == "0mv" and vcm_tag(0.1) == "p100mv"
    assert vcm_offset("cmrr_50hz_median") is None


# ------------------------------------------------------------------ the range, on planted figures

def _sweep(values: dict[float, float], corner="sf", temp=-40.0, name="cmrr_50hz_median", prefix=""):
    return [Figure(f"{prefix}{name}_vcm_{vcm_tag(o)}", v, "pre", corner, temp) for o, v in values.items()]


# unequal on the two sides: the low side stops at -0.2 although -0.3 is above the limit again
LOW_STOPS = {-0.3: 75.0, -0.2: 65.0, -0.1: 80.0, 0.0: 90.0, 0.1: 85.0, 0.2: 71.0, 0.3: 69.9}


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("order", ["given", "reversed", "shuffled"])
def test_the_range_ends_where_a_point_drops_under_the_limit(order, mirror):
    values = {(-o if mirror else o): v for o, v in LOW_STOPS.items()}
    figs = _sweep(values)
    figs += _sweep({o: v - 30 for o, v in values.items()}, prefix="twin_")      # another OTA: not read
    figs += [Figure("cmrr_50hz_median_vcm_p100mv", 1.0, "pre", "sf", -40.0, seed=2000)]   # a sample: not read
    if order == "reversed":
        figs.reverse()
    elif order == "shuffled":
        random.Random(3).shuffle(figs)
    r = cm_range(figs, 70.0)[("sf", -40.0)]
    lo, hi = (-0.2, 0.1) if mirror else (-0.1, 0.2)
    assert (r.lo, r.hi) == (pytest.approx(lo), pytest.approx(hi)), r
    assert not r.lo_edge and not r.hi_edge
    assert ("65.00 dB < 70 dB" in (r.hi_stop if mirror else r.lo_stop))
    assert ("69.90 dB < 70 dB" in (r.lo_stop if mirror else r.hi_stop))
    assert "1.55 V" in r.text(3.3) or "1.45 V" in r.text(3.3)


def test_the_range_is_open_at_the_sweeps_ends_and_empty_when_mid_supply_misses():
    r = cm_range(_sweep({-0.1: 80.0, 0.0: 90.0, 0.1: 80.0}), 70.0)[("sf", -40.0)]
    assert (r.lo, r.hi, r.lo_edge, r.hi_edge) == (pytest.approx(-0.1), pytest.approx(0.1), True, True)
    assert "or lower" in r.text() and "or higher" in r.text()
    r = cm_range(_sweep({-0.1: 80.0, 0.0: 69.0, 0.1: 80.0}), 70.0)[("sf", -40.0)]
    assert r.lo is None and r.hi is None and "not even at mid-supply" in r.text()


def test_a_point_not_measured_or_no_number_ends_the_range():
    figs = _sweep({-0.2: 90.0, -0.1: 90.0, 0.0: 90.0, 0.1: 90.0, 0.2: 90.0}, temp=27.0)
    figs += _sweep({-0.2: 90.0, 0.0: 90.0, 0.1: math.nan, 0.2: 90.0})     # -0.1 missing at -40 C
    r = cm_range(figs, 70.0)
    assert (r[("sf", 27.0)].lo, r[("sf", 27.0)].hi) == (pytest.approx(-0.2), pytest.approx(0.2))
    cold = r[("sf", -40.0)]
    assert (cold.lo, cold.hi) == (0.0, 0.0) and "not measured" in cold.lo_stop and "not a number" in cold.hi_stop
    corner = cm_range(figs, 70.0, per_corner=True)[("sf",)]
    assert (corner.lo, corner.hi, corner.temp) == (0.0, 0.0, None)


def test_a_corner_holds_a_point_only_at_every_temperature():
    figs = _sweep({-0.1: 80.0, 0.0: 90.0, 0.1: 80.0}, temp=27.0) + _sweep({-0.1: 60.0, 0.0: 90.0, 0.1: 80.0})
    r = cm_range(figs, 70.0, per_corner=True)[("sf",)]
    assert (r.lo, r.hi, r.hi_edge) == (0.0, pytest.approx(0.1), True) and "60.00 dB" in r.lo_stop
    with pytest.raises(ParameterError, match="no point at mid-supply"):
        cm_range(_sweep({-0.1: 80.0, 0.1: 80.0}), 70.0)
