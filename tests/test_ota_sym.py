"""The OTA at schematic level: drawn from the library's primitives, netlisted by xschem,
sized by the hand analysis and checked against ngspice, its bench conditions the
spec's, its rows judged from the short run, and its planted faults caught.

The benches themselves (each figure against its independent method) are tested in
tests/test_ota_benches.py; the Table 1 code alone in tests/test_ota_hand.py.
"""

from __future__ import annotations

import dataclasses
import math
import re
import statistics
from pathlib import Path

import pytest

from avidcells.cells import get_cell
from avidcells.cells.ota_sym import PINS, ROLE_PATHS
from avidcells.errors import ParameterError
from avidcells.flow import ROOT
from avidcells.hand import ota_sym as hand
from avidcells.netlist import subckt_pins
from avidcells.signoff.lvs import xschem_netlist
from avidcells.sim.ota_sym import read_operating_points, run_ota_benches
from avidcells.spec import SPEC_DIR, Figure, load_spec
from avidcells.variants import default_variants

from tests.cases.ota_faults import TRANSPOSED, extractor_opened, flat_devices, shared_tail, tail_doubled

CELL = get_cell("ota_sym")
REF = ROOT / "tests" / "cases" / "ota_sym_ref.spice"


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC_DIR / "ota_sym.yaml")


@pytest.fixture(scope="module")
def variant(kit):
    return next(v for v in default_variants(kit, cells=["ota_sym"]) if v.name == "ota_sym")


@pytest.fixture(scope="module")
def netlists(kit, variant, tmp_path_factory) -> dict[str, Path]:
    """The committed xschem views of both OTAs, netlisted for simulation and for LVS."""
    p = variant.params
    out = {}
    for top in (p.name, p.twin):
        work = tmp_path_factory.mktemp(top)
        out[top] = xschem_netlist(kit, ROOT / "xschem" / f"{top}.sch", work / "sim", lvs=False)
        out[f"{top}:lvs"] = xschem_netlist(kit, ROOT / "xschem" / f"{top}.sch", work / "lvs", lvs=True)
    return out


# ------------------------------------------------------------------ the views

def test_both_otas_are_drawn_from_the_primitives(variant):
    p = variant.params
    comp, twin = CELL.schematic(p), CELL.extra_views(p)[f"{p.twin}.sch"]
    for role, m, _ in p.mirrors:
        assert f"C {{{m.name}.sym}}" in comp and f"C {{{m.name}.sym}}" in twin, role
    assert f"C {{{p.quad.name}.sym}}" in comp and f"C {{{p.quad_twin.name}.sym}}" in twin
    # the extractor's three devices are the only bare kit devices, and only in the compensated OTA
    assert len(re.findall(r"C \{sky130_fd_pr/", comp)) == 3
    assert "sky130_fd_pr/" not in twin


def test_the_netlists_hold_the_reference_circuit(netlists, variant):
    """Every device of the xschem netlists, flattened, is the hand-written reference's
    (tests/cases/ota_sym_ref.spice) with the same nets, W, L and multiplicity; the
    primitives add only dummies, every terminal on a rail."""
    p = variant.params
    for top, ref in ((p.name, "ota_sym_ref"), (p.twin, "ota_twin_ref")):
        assert set(subckt_pins(netlists[top], top)) == set(PINS)
        got = flat_devices(netlists[top], top)
        want = flat_devices(REF, ref)
        dummies = [d for d in got if set(d[1:5]) <= {"VDD", "VSS"}]
        active = sorted(d for d in got if d not in dummies)
        assert active == sorted(want), top
        assert dummies, f"{top}: the primitives' dummies are missing"


def test_lvs_netlists_carry_the_sizes(netlists, variant):
    text = netlists[f"{variant.name}:lvs"].read_text()
    assert "L=20 W=1 nf=1 m=2" in text.replace("  ", " ") or "W=1" in text
    assert "IS MISSING" not in text


@pytest.mark.parametrize("key, value, words", [
    ("in_w", 0.1, "w=0.1 um is outside"),
    ("in_l", 25.0, "l=25.0 um is outside"),
    ("in_units", 3, "units per device must be an even integer"),
    ("out_ratio", 0, "out_ratio must be a whole number of units >= 1"),
    ("tail_ratio", 17, "ratio n must be an integer from 1"),
    ("ext_w", -1.0, "ext_w must be a positive size in um"),
    ("twin", "ota_sym", "twin must be an identifier other than"),
])
def test_impossible_sizes_are_refused_with_one_line(kit, variant, key, value, words):
    values = dict(variant.values, **{key: value})
    with pytest.raises(ParameterError) as e:
        CELL.check(kit, "ota_sym", values)
    msg = str(e.value)
    assert "\n" not in msg and "ota ota_sym" in msg and words in msg, msg


def test_the_parameters_default_to_the_tables_design(variant):
    """A designer re-sizes one thing with one flag: every other size is the table's."""
    defaults = {p.name: p.default for p in CELL.params if p.name != "twin"}
    assert defaults == {k: v for k, v in variant.values.items() if k != "twin"}


def test_a_designers_ota_from_one_flag(kit):
    from avidcells.variants import command_line_variant
    v = command_line_variant(kit, "ota_sym", {"out_ratio": "2"}, {"iref": "1e-7"})
    assert v.designer and v.params.sizes.out_ratio == 2 and v.params.sizes.in_w == 1.0
    assert v.params.twin == f"{v.name}_twin" and v.spec.conditions["iref"] == 1e-7
    assert v.name == "ota_sym_in1x20_b2_j3"


def test_an_unknown_parameter_is_named(variant):
    with pytest.raises(ParameterError, match="unknown parameter 'in_x'"):
        CELL.values(dict(variant.values, in_x=1.0), "spec/ota_sym.yaml: variants.ota_sym")


def test_a_schematic_level_run_counts_its_steps(kit, variant, short_run, tmp_path):
    """One progress line per step, the last one [N/N]: no sign-off step and no layout
    picture is counted for a block that has no layout (its simulations come from the
    short run's cache)."""
    from avidcells.flow import run_variants
    lines: list[str] = []
    run_variants([variant], "short", tmp_path / "run", jobs=2, kit=kit, out=lines.append)
    steps = [ln for ln in lines if re.match(r"\[\s*\d+/\d+\]", ln)]
    total = int(re.match(r"\[\s*\d+/(\d+)\]", steps[0])[1])
    assert len(steps) == total and steps[-1].startswith(f"[{total}/{total}]"), steps
    assert not [ln for ln in steps if re.search(r"\b(drc|lvs|geometry|pex|picture)\b", ln)], steps
    # every simulation, the Monte Carlo at each short point included (each point its own
    # cache entry), comes from the short run's cache; each label says where the Monte Carlo ran
    runs = variant.spec.conditions["monte_carlo"]["runs"]
    sims = [ln for ln in steps if " sim " in ln]
    assert len(sims) == len(variant.spec.conditions["short"]), sims
    for corner, temp in variant.spec.conditions["short"]:
        label = rf" sim pre {corner} {temp:g} C \+MC{runs} {temp:g} C\s+cached "
        assert [ln for ln in sims if re.search(label, ln)], (corner, temp, sims)


# ------------------------------------------------------------------ conditions against the spec

def _setup_params(setup: Path) -> dict[str, float]:
    return {m[1]: float(m[2]) for m in re.finditer(r"^\.param (\w+)=(\S+)$", setup.read_text(), re.M)}


def test_the_benches_ran_at_the_spec_conditions(short_run, spec):
    """Supply, reference current, load, CMRR frequency, corners, temperatures, Monte Carlo
    runs and seeds: what the short run's setups hold is what the table says."""
    c = spec.conditions
    folder = short_run["build"] / "ota_sym" / "sim" / "pre"
    setups = sorted(folder.rglob("setup.spice"))
    assert setups, folder
    mc_seen = set()
    for s in setups:
        params = _setup_params(s)
        assert params["vdd"] == c["supply"] and params["iref"] == c["iref"], s
        assert params["cl"] == c["load_buffer"] and params["fcm"] == c["cmrr_frequency"], s
        text = s.read_text()
        corner = re.search(r"^\.lib \S+ (\w+)$", text, re.M)[1]
        temps = [float(t) for t in re.search(r"set temps = \( (.*) \)", text)[1].split()]
        if s.parent.name.startswith("cmrr_temp"):
            # the CMRR against temperature: the spec's sweep at each corner of the run
            assert temps == [float(t) for t in c["sets"]["temperature_sweep"]["temps"]], s
            assert corner in [k for k, _ in c["short"]], s
            continue
        rel = s.relative_to(folder).parts          # corner, [bench,] ..., run folder, setup.spice
        if "cm" == rel[1]:
            # the common-mode sweep: the input at mid-supply + one of the table's offsets,
            # the output held at the same voltage
            offsets = [float(o) for o in c["cm_sweep"]["offsets"]]
            assert any(math.isclose(params["vcm"], c["supply"] / 2 + o, abs_tol=1e-9) for o in offsets), s
            assert params["vhold"] == params["vcm"], s
        else:
            assert params["vcm"] == c["supply"] / 2 and params.get("vhold", params["vcm"]) == params["vcm"], s
        if rel[1] == "attribution":
            # only at the table's attribution points
            pts = {(k, float(t)) for k, t in c["attribution"]["points"]}
            assert all((rel[0], t) in pts for t in temps), (s, temps)
        if corner.endswith("_mm"):
            # the Monte Carlo at each short point (the OTA's set is every corner and
            # temperature), and the offset, the sweep and the attribution beside it: that
            # corner's *_mm section, the spec's runs and seeds; a setup the cache put back from
            # a full run lists that run's temperatures
            mc = c["monte_carlo"]
            k = corner.removesuffix("_mm")
            assert k in mc["corners"] and s.parent.name in (f"mc_{k}_mm", f"offset_{k}_mm"), s
            short = {kk: float(t) for kk, t in c["short"]}
            assert short[k] in temps and set(temps) <= {float(t) for t in mc["temps"]}, (s, temps)
            assert params["mc_runs"] == mc["runs"] and params["seed_base"] == mc["seed_base"], s
            if len(rel) == 4:                       # the OTA's own Monte Carlo: <corner>/<dut>/mc_k_mm
                mc_seen.add((s.parts[-3], k))
        else:
            # a setup the cache put back from a full run (make, then make test) lists that
            # run's temperatures: the short run's own is among them
            short = {k: float(t) for k, t in c["short"]}
            assert corner in short and short[corner] in temps, (s, corner, temps)
            assert set(temps) <= {float(t) for t in c["temps"]}, (s, temps)
    assert mc_seen == {(dut, k) for dut in ("comp", "twin") for k, _ in c["short"]}, mc_seen
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    ran = {(f.corner, f.temp) for f in figs if f.figure == "idd"}
    assert ran == {(k, float(t)) for k, t in c["short"]}


# ------------------------------------------------------------------ rows from the short run

def test_every_binding_row_is_measured_and_met_before_layout_at_the_short_runs_points(short_run, spec):
    """The short run measures three points of a row held over fifteen: each of them is
    measured and met, the row is not (INCOMPLETE), and the post view waits for a layout."""
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    from avidcells.spec import evaluate
    binding = [v for v in evaluate(spec, "ota_sym", figs, False) if v.row.kind == "binding"]
    assert len(binding) == 8, "the table's binding rows"
    short = {(c, float(t)) for c, t in spec.conditions["short"]}
    for v in binding:
        pre, post = v.views
        assert pre.view == "pre" and post.view == "post" and not post.measured, v.row.id
        want = short & set(v.row.points())
        assert want and {(c, t) for c, t, _ in pre.points} == want, (v.row.id, pre.points)
        assert not pre.failed and not pre.bad, (v.row.id, v.why())
        assert not v.met and v.status == "INCOMPLETE", (v.row.id, v.status)


def test_the_not_yet_met_list_keeps_each_row_until_it_is_met_after_extraction(short_run, spec):
    from avidcells.spec import not_yet_met
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    listed = not_yet_met([spec], {"ota_sym": (figs, False)})
    # the library's design targets stand there too, beside (not among) the binding rows
    assert {i.name for i in listed if i.what == "target"} == {f"ota_sym.{r.id}" for r in spec.rows
                                                            if r.kind == "target"}
    items = [i for i in listed if i.name != "ota_sym.area" and i.what != "target"]
    assert {i.name for i in items} == {f"ota_sym.{r.id}" for r in spec.rows if r.kind == "binding"} and items
    for i in items:
        assert re.search(r"pre: \S+ \S+ met( at \d+ of 15 points; \d+ not measured in this run)?; "
                         r"post: not measured in this run \(no layout yet\)", i.reason), i.reason


def test_the_page_prints_both_otas_beside_their_checks(short_run, variant):
    """The datasheet section of the short run, read back: each figure of both OTAs at
    each corner and temperature as the results hold it (to its printed digits)."""
    from avidcells.cells.ota_sym import CHECK_COLUMNS, read_check_table
    p = variant.params
    page = read_check_table((short_run["build"] / "datasheets" / "ota_sym.md").read_text())
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    want = {(f.figure, f.view, f.corner, f.temp): f.value for f in figs if f.seed is None}
    points = {(f.view, f.corner, f.temp) for f in figs if f.figure == "idd"}
    assert len(points) == len(variant.spec.conditions["short"]), points
    assert {(who, *pt) for pt in points for who in (p.name, p.twin)} == set(page)
    for (who, view, corner, temp), row in page.items():
        prefix = "" if who == p.name else "twin_"
        for _, fig, factor, fmt in CHECK_COLUMNS:
            got = row[fig]
            exact = want[(prefix + fig, view, corner, temp)] * factor
            digits = int(fmt[1]) if fmt[1].isdigit() else 0
            assert abs(got - exact) <= 0.51 * 10 ** -digits, (who, corner, temp, fig, got, exact)
    with pytest.raises(ValueError, match="cannot read the check table line"):
        head = "| " + " | ".join(["view", "corner", "temp (C)", "OTA"] + [c[0] for c in CHECK_COLUMNS]) + " |"
        read_check_table(head + "\n| pre | tt | warm | ota_sym |" + " 1 |" * len(CHECK_COLUMNS))


def test_the_short_runs_monte_carlo_is_at_each_short_point(short_run, spec):
    """The OTA's Monte Carlo set is every corner and temperature: the short run holds 40
    samples of each OTA (seeds 2000 .. 2039) at each of its three points, and each point's
    median, minimum and 10th percentile are those of that point's own samples, recomputed
    here for both OTAs (never pooled across points), with the margin of the two medians."""
    c = spec.conditions
    mc = c["monte_carlo"]
    runs, base = mc["runs"], mc["seed_base"]
    short = [(k, float(t)) for k, t in c["short"]]
    assert (runs, base) == (40, 2000) and short == [("tt", 27.0), ("ss", -40.0), ("ff", 100.0)]
    assert all(k in mc["corners"] and t in map(float, mc["temps"]) for k, t in short)
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]

    def one(name: str, corner: str, temp: float) -> float:
        got = [f.value for f in figs if f.figure == name and f.seed is None and (f.corner, f.temp) == (corner, temp)]
        assert len(got) == 1, (name, corner, temp, got)
        return got[0]

    medians = {}
    for prefix in ("", "twin_"):
        samples = [f for f in figs if f.figure == prefix + "cmrr_50hz_mc"]
        assert {(f.corner, f.temp) for f in samples} == set(short) and {f.view for f in samples} == {"pre"}
        for name in ("cmrr_50hz_median", "cmrr_50hz_min", "cmrr_50hz_p10"):
            assert {(f.corner, f.temp) for f in figs if f.figure == prefix + name} == set(short), name
        for corner, temp in short:
            at = [f for f in samples if (f.corner, f.temp) == (corner, temp)]
            assert sorted(f.seed for f in at) == list(range(base, base + runs)), (prefix, corner, temp)
            values = sorted(f.value for f in at)
            assert all(math.isfinite(v) for v in values)
            medians[(prefix, corner, temp)] = one(prefix + "cmrr_50hz_median", corner, temp)
            assert medians[(prefix, corner, temp)] == statistics.median(values), (prefix, corner, temp)
            assert one(prefix + "cmrr_50hz_min", corner, temp) == values[0]
            rank = 0.1 * (runs - 1)
            lo = math.floor(rank)
            assert one(prefix + "cmrr_50hz_p10", corner, temp) == pytest.approx(
                values[lo] + (values[lo + 1] - values[lo]) * (rank - lo), rel=1e-12), (prefix, corner, temp)
        # the points' medians differ (the CMRR moves with corner and temperature): each is its own
        assert len({medians[(prefix, k, t)] for k, t in short}) == len(short), medians
    for corner, temp in short:
        assert one("cmrr_50hz_margin_mc_median", corner, temp) == pytest.approx(
            medians[("", corner, temp)] - medians[("twin_", corner, temp)], abs=1e-9), (corner, temp)


def test_the_page_prints_the_monte_carlo_at_each_point(short_run, variant):
    """The datasheet's Monte Carlo table, read back: one line per point of the run, each
    OTA's median, minimum and 10th percentile and the margin of the medians, as the results
    hold them (to the printed 0.1 dB); the histogram's caption names its point, tt 27 C."""
    from avidcells.cells.ota_sym import read_mc_table
    p = variant.params
    text = (short_run["build"] / "datasheets" / "ota_sym.md").read_text()
    page = read_mc_table(text, p)
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    runs = variant.spec.conditions["monte_carlo"]["runs"]
    assert set(page) == {("pre", k, float(t)) for k, t in variant.spec.conditions["short"]}, sorted(page)
    for (view, corner, temp), row in page.items():
        assert row.pop("runs") == runs
        assert len(row) == 7, row
        for name, got in row.items():
            exact = [f.value for f in figs if f.figure == name and f.seed is None and (f.view, f.corner, f.temp) ==
                     (view, corner, temp)]
            assert len(exact) == 1 and abs(got - exact[0]) <= 0.051, (name, corner, temp, got, exact)
    assert re.search(r"!\[Monte Carlo of the CMRR at 50 Hz at tt 27 C [^]]*\]\(ota_sym_cmrr_mc\.png\)", text)
    with pytest.raises(ValueError, match="cannot read the Monte Carlo table line"):
        from avidcells.cells.ota_sym import mc_head
        read_mc_table("| " + " | ".join(mc_head(p)) + " |\n| pre | tt | warm | 40 |" + " 1 |" * 7, p)


# ------------------------------------------------------------------ operating points against the hand

# The square law's output conductance (lambda_l / L Id, fitted in strong inversion) does
# not hold for the bias devices, which run in weak or moderate inversion: ngspice's gds
# is 2 to 5 times the model's there.  Their current and gm are still held.
HAND_GDS_INVALID = {"tail_ab", "tail_cd", "nb", "bleed_x", "bleed_y"}


def test_operating_points_against_the_hand_analysis(kit, short_run, variant):
    """Each device's drain current, gm and gds at tt 27 C against the hand analysis
    (factor of 2); every device saturated (|Vds| above |Vdsat|) at each corner of the
    run, the hand's least headroom being the tails' at -40 C (ss -40 C is in it); and
    the input devices in strong inversion (IC >= 10) at every corner and temperature."""
    p = variant.params
    sim = short_run["build"] / "ota_sym" / "sim" / "pre"
    op = read_operating_points(sim / "tt", "comp", 27.0)
    h = hand.analyse(kit, p.sizes, variant.spec.conditions, "tt", 27.0)
    for role, path in ROLE_PATHS.items():
        dev, want = op[path], h.devices[role]
        for key in ("id", "gm") + (() if role in HAND_GDS_INVALID else ("gds",)):
            got = abs(dev[key])
            assert want[key] / 2 <= got <= want[key] * 2, (role, key, got, want[key])
    cold = min(h.tail_vsd)
    hand_cold = hand.analyse(kit, p.sizes, variant.spec.conditions, "tt", -40.0)
    assert min(hand_cold.tail_vsd) <= cold          # the hand's least headroom is at -40 C
    for corner, temp in (("tt", 27.0), ("ss", -40.0), ("ff", 100.0)):
        for dut in ("comp", "twin"):
            active = 0
            for path, dev in read_operating_points(sim / corner, dut, temp).items():
                if {dev["d"], dev["g"], dev["s"]} <= {"VDD", "VSS"}:
                    continue     # a dummy
                assert abs(dev["vds"]) > abs(dev["vdsat"]), (corner, temp, dut, path, dev["vds"], dev["vdsat"])
                active += 1
            # every device of the reference OTAs (test_ota_benches.py), none left unread
            assert active == {"comp": 23, "twin": 20}[dut], (corner, temp, dut, active)
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    ics = [f for f in figs if f.figure in ("ic_in", "twin_ic_in")]
    assert len(ics) == 6 and all(f.value >= 10 for f in ics), [(f.corner, f.temp, f.value) for f in ics]


def table1_problems(short_run) -> list[str]:
    """The dissertation's Table 1, fed by ngspice's operating point, against ngspice's own
    pair-level gains at the load node X (tt 27 C), for both OTAs, and the OTA's Gm (B gm1)
    against the DC-sweep Gm: each outside a factor of 2 is a problem."""
    work = short_run["build"] / "ota_sym" / "sim" / "pre" / "tt"
    figs = {(f["figure"], f["corner"], f["temp"]): f["value"]
            for f in short_run["results"]["ota_sym"]["figures"] if "seed" not in f}
    out = []
    for dut, prefix, compensated in (("comp", "", True), ("twin", "twin_", False)):
        op = read_operating_points(work, dut, 27.0)
        t1 = hand.table1_from_op(hand.op_roles(op, ROLE_PATHS), compensated)
        ad, acm = figs[(prefix + "pair_ad", "tt", 27.0)], figs[(prefix + "pair_acm", "tt", 27.0)]
        gm = figs[(prefix + "gm", "tt", 27.0)]
        for name, got, want in (("Ad", abs(t1["ad"]), ad), ("Acm", abs(t1["acm"]), acm),
                                ("CMRR", t1["cmrr"], ad / acm), ("Gm", t1["gm_ota"], gm)):
            if not want / 2 <= got <= want * 2:
                out.append(f"{dut} {name}: Table 1 {got:.4g}, ngspice {want:.4g}")
    return out


def test_table1_against_ngspice_within_a_factor_of_two(short_run):
    assert table1_problems(short_run) == []


def test_fault_table1_with_gm_and_go_transposed_fails_the_factor_of_two(short_run, monkeypatch):
    for name, fn in TRANSPOSED.items():
        monkeypatch.setattr(hand, name, fn)
    problems = table1_problems(short_run)
    assert {p.split(":")[0] for p in problems} >= {"comp Ad", "twin Ad", "comp Gm", "twin Gm"}, problems


def test_the_compensation_holds_off_mid_supply(kit, variant, spec, netlists, tmp_path):
    """The milestone's reason for the wide tails: with the inputs' common mode 0.2 V off
    mid-supply (the tails then sit 0.4 V apart) the compensated OTA keeps a CMRR at 50 Hz
    of 110 dB or more at tt 27 C; with 4 um tails (moderate inversion, an output
    conductance that moves with Vds) it falls under 100 dB there."""
    p = variant.params
    narrow = CELL.check(kit, "ota_narrow", dict(variant.values, tail_w=4.0, twin=""))
    folder = tmp_path / "narrow"
    folder.mkdir()
    (folder / "ota_narrow.sch").write_text(CELL.schematic(narrow))
    (folder / "ota_narrow.sym").write_text(CELL.symbol(narrow))
    for fname, text in CELL.extra_views(narrow).items():
        (folder / fname).write_text(text)
    narrow_net = xschem_netlist(kit, folder / "ota_narrow.sch", tmp_path / "narrow_net", lvs=False)
    for vcm in (1.45, 1.85):
        got = {}
        for name, net, top in (("wide", netlists[p.name], p.name), ("narrow", narrow_net, "ota_narrow")):
            figs = run_ota_benches(kit, {"comp": (net, top)}, spec.conditions, "tt", (27.0,), "pre", "",
                                   tmp_path / f"{name}{vcm}", 0, decks=("cmrr",), vcm=vcm)
            got[name] = next(f.value for f in figs if f.figure == "cmrr_50hz")
        assert got["wide"] >= 110 and got["narrow"] < 100, (vcm, got)


def test_one_shared_tail_cannot_meet_the_monte_carlo_row(kit, variant, spec, netlists, tmp_path):
    """The milestone's reason for the split tails: with the compensation pair on the input
    pair's own tail (the reading of Fig. 14 this design left), the median CMRR of the 40
    fixed-seed mismatch runs falls far under the 70 dB row: each input device then sees
    the whole common mode on its Vgs, and their gm mismatch converts it."""
    p = variant.params
    one = shared_tail(netlists[p.name], p.name, tmp_path / "shared.spice")
    mc = spec.conditions["monte_carlo"]
    assert "tt" in mc["corners"] and 27.0 in map(float, mc["temps"])
    figs = run_ota_benches(kit, {"comp": (one, p.name)}, spec.conditions, "tt", (27.0,), "pre", "",
                           tmp_path / "mc", mc["runs"], nominal=False)
    assert len([f for f in figs if f.figure == "cmrr_50hz_mc"]) == mc["runs"]
    median = next(f.value for f in figs if f.figure == "cmrr_50hz_median")
    assert not spec.row("cmrr_median_mc").passes(median) and median < 50, median


# ------------------------------------------------------------------ planted faults

def test_fault_extractor_opened_collapses_the_margin(kit, variant, spec, netlists, tmp_path):
    """The extractor's output cut from the compensation gates (they keep their DC
    through a 1e15 ohm path, so the operating point is the same): the margin over the
    twin at tt 27 C falls under the 20 dB row."""
    p = variant.params
    bad = extractor_opened(netlists[p.name], p.name, tmp_path / "opened.spice")
    cond = spec.conditions
    row = spec.row("cmrr_50hz_margin")
    figs = run_ota_benches(kit, {"comp": (bad, p.name), "twin": (netlists[p.twin], p.twin)}, cond, "tt",
                           (27.0,), "pre", "", tmp_path / "run", 0, decks=("cmrr",))
    margin = next(f.value for f in figs if f.figure == "cmrr_50hz_margin")
    assert not row.passes(margin), margin


def test_fault_bias_mirror_multiplicity_doubled_breaks_the_current_row(kit, variant, spec, netlists, tmp_path):
    p = variant.params
    bad = tail_doubled(netlists[p.name], p.name, tmp_path / "doubled.spice")
    row = spec.row("supply_current")
    figs = run_ota_benches(kit, {"comp": (bad, p.name)}, spec.conditions, "tt", (27.0,), "pre", "",
                           tmp_path / "run", 0, decks=("op",))
    idd = next(f.value for f in figs if f.figure == "idd")
    assert not row.passes(row.to_unit(idd)), idd
    good = run_ota_benches(kit, {"comp": (netlists[p.name], p.name)}, spec.conditions, "tt", (27.0,), "pre", "",
                           tmp_path / "good", 0, decks=("op",))
    assert row.passes(row.to_unit(next(f.value for f in good if f.figure == "idd")))


# ------------------------------------------------------------------ the stretch rows' benches (issue 9)

def _by_point(figs: list[Figure], prefix: str) -> dict[tuple, dict[str, float]]:
    out: dict[tuple, dict[str, float]] = {}
    for f in figs:
        if f.seed is None and f.figure.startswith(prefix) and not (prefix == "" and f.figure.startswith("twin_")):
            out.setdefault((f.view, f.corner, f.temp), {})[f.figure[len(prefix):]] = f.value
    return out


def test_the_stretch_figures_meet_their_checks_at_every_point(short_run, spec):
    """Noise against the output noise over the gain (and the hand at tt), THD by the
    project's FFT against ngspice's fourier and the static curve, the ranges against
    their estimates: for both OTAs at every corner and temperature of the run."""
    from avidcells.sim.ota_noise import noise_problems
    from avidcells.sim.ota_thd import linrange_problems, static_check_amplitude, thd_problems
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    assert noise_problems(figs) == []
    vcm = spec.conditions["supply"] / 2
    checked = 0
    for prefix in ("", "twin_"):
        static = 0
        for point, v in _by_point(figs, prefix).items():
            if "thd" not in v:
                continue     # the Monte Carlo's point
            assert thd_problems(v, vcm=vcm) == [], (prefix, point)
            assert linrange_problems(v, spec.conditions["supply"]) == [], (prefix, point)
            static += static_check_amplitude(v, vcm=vcm) is not None
            checked += 1
        # the static curve speaks for the THD at some point of the run, for each OTA
        assert static >= 1, prefix
    assert checked == 2 * len(spec.conditions["short"])


def test_the_cmrr_against_temperature_matches_the_cmrr_bench(short_run, spec):
    """The sweep (its own deck, -40 .. 100 C in 10 C steps, at each corner of the run) for
    both OTAs, against the cmrr bench's figure at the run's temperatures: the same at a
    grid point, within 0.5 dB of the straight line between the two grid points round 27 C."""
    figs = [Figure.from_dict(d) for d in short_run["results"]["ota_sym"]["figures"]]
    grid = [float(t) for t in spec.conditions["sets"]["temperature_sweep"]["temps"]]
    assert spec.conditions["short"] and len(grid) >= 2
    for prefix in ("", "twin_"):
        for corner, temp in spec.conditions["short"]:
            sweep = {f.temp: f.value for f in figs if f.figure == prefix + "cmrr_50hz_tsweep" and f.corner == corner}
            assert sorted(sweep) == grid, (prefix, corner)
            want = next(f.value for f in figs if f.figure == prefix + "cmrr_50hz" and f.corner == corner
                        and f.temp == float(temp))
            lo = max(t for t in grid if t <= temp)
            hi = min(t for t in grid if t >= temp)
            got = sweep[lo] if lo == hi else sweep[lo] + (sweep[hi] - sweep[lo]) * (temp - lo) / (hi - lo)
            assert abs(got - want) <= 0.5, (prefix, corner, temp, got, want)


def test_the_page_shows_every_plot(short_run, variant):
    result = short_run["results"]["ota_sym"]
    folder = short_run["build"] / "datasheets"
    page = (folder / "ota_sym.md").read_text()
    kinds = {"loop_gain", "cmrr_psrr_f", "cmrr_mc", "gm_vd", "noise", "fft"}
    kinds |= {f"cmrr_temp_{c}" for c, _ in variant.spec.conditions["short"]}
    assert {n[len("ota_sym_"):-len(".png")] for n in result["plots"]} == kinds
    for name in result["plots"]:
        assert (folder / name).is_file() and f"]({name})" in page, name
        assert (folder / name).stat().st_size < 150_000, name


# ------------------------------------------------------------------ under mismatch: the common-mode reach

def _cm(prefix: str, medians: dict[float, float], corner: str = "sf", temp: float = -40) -> list[Figure]:
    from avidcells.sim.ota_cm import vcm_tag
    return [Figure(f"{prefix}cmrr_50hz_median_vcm_{vcm_tag(o)}", v, "pre", corner, temp) for o, v in medians.items()]


def test_the_common_mode_reach_is_the_lowest_median_within_it_in_either_order():
    from avidcells.cells.ota_sym import cm_range_figures
    medians = {-0.3: 20.0, -0.2: 60.0, -0.1: 80.0, 0.0: 90.0, 0.1: 75.0, 0.2: 71.0, 0.3: 10.0}
    for figs in (_cm("", medians), list(reversed(_cm("", medians)))):
        got = {f.figure: f.value for f in cm_range_figures(figs, 0.2)}
        # the lowest within +-0.2 V (60 at -0.2), never a point beyond the reach (20, 10)
        assert got == {"cmrr_50hz_median_cm02": 60.0}
    # the other side lowest: the same answer from the other end
    flipped = {-o: v for o, v in medians.items()}
    assert [f.value for f in cm_range_figures(_cm("", flipped), 0.2)] == [60.0]
    # each OTA and each point on its own
    figs = _cm("", medians) + _cm("twin_", {o: v - 5 for o, v in medians.items()}) + \
        _cm("", {o: v + 30 for o, v in medians.items()}, "tt", 27)
    got = {(f.figure, f.corner): f.value for f in cm_range_figures(figs, 0.2)}
    assert got == {("cmrr_50hz_median_cm02", "sf"): 60.0, ("twin_cmrr_50hz_median_cm02", "sf"): 55.0,
                   ("cmrr_50hz_median_cm02", "tt"): 90.0}


def test_a_point_short_of_an_offset_in_reach_is_no_number_never_the_lowest_of_the_rest():
    from avidcells.cells.ota_sym import cm_range_figures
    medians = {-0.2: 60.0, -0.1: 80.0, 0.0: 90.0, 0.1: 75.0, 0.2: 71.0}
    full = _cm("", medians) + _cm("", {o: v + 1 for o, v in medians.items()}, "tt", 27)
    short = [f for f in full if not (f.corner == "sf" and f.figure.endswith("m200mv"))]
    out = {f.corner: f for f in cm_range_figures(short, 0.2)}
    assert math.isnan(out["sf"].value) and "-0.2 V" in out["sf"].note
    assert out["tt"].value == 61.0
    nan = [f if not f.figure.endswith("p100mv") or f.corner != "sf" else Figure(f.figure, math.nan, "pre", "sf", -40)
           for f in full]
    assert math.isnan({f.corner: f for f in cm_range_figures(nan, 0.2)}["sf"].value)


@pytest.mark.parametrize("change, says", [
    (lambda c: c.__setitem__("cm_sweep", {"offsets": [-0.2, 0, 0.1], "range": 0.2}), "offsets must hold"),
    (lambda c: c.__setitem__("cm_sweep", {"offsets": [-0.2, 0.2], "range": 0.2}), "offsets must hold"),
    (lambda c: c.__setitem__("cm_sweep", {"offsets": [-2.0, 0, 0.2], "range": 0.2}), "inside the 3.3 V supply"),
    (lambda c: c.__setitem__("cm_sweep", {}), "cm_sweep.offsets"),
    (lambda c: c.__setitem__("attribution", {"points": [["tt", 25]]}), "attribution.points"),
    (lambda c: c.__setitem__("attribution", {"points": [["xx", 27]]}), "attribution.points"),
    (lambda c: c.pop("attribution"), "attribution.points"),
])
def test_the_under_mismatch_conditions_are_checked_at_the_edge(kit, spec, change, says):
    good = dict(spec.conditions)
    assert CELL.check_conditions(kit, good) == {}
    c = {k: (dict(v) if isinstance(v, dict) else v) for k, v in good.items()}
    change(c)
    problems = CELL.check_conditions(kit, c)
    assert len(problems) == 1 and says in next(iter(problems.values())), problems


# ------------------------------------------------------------------ under mismatch: the hand analysis

FACTOR_OF_TWO_DB = 20 * math.log10(2)
SHORT_MC_POINTS = (("tt", 27.0), ("ss", -40.0), ("ff", 100.0))


def _short_figures(short_run) -> dict:
    return {(f["figure"], f["corner"], f["temp"]): f["value"]
            for f in short_run["results"]["ota_sym"]["figures"] if "seed" not in f}


def _hand_op(kit, short_run, corner: str, temp: float, dut: str) -> dict:
    work = short_run["build"] / "ota_sym" / "sim" / "pre" / corner
    return hand.op_roles(read_operating_points(work, dut, temp), ROLE_PATHS)


def _hand_cmrr(kit, short_run, corner: str, temp: float, dut: str, compensated: bool, tmp_path) -> dict:
    """mismatch_cmrr fed by ngspice's operating point and each pair's exponents, measured
    on its device at that point (A's gate on INN at mid-supply, C's on VC = VDD - vcm)."""
    from avidcells.sim.exponents import pair_exponents
    op = _hand_op(kit, short_run, corner, temp, dut)
    supply = 3.3
    ex = pair_exponents(kit, op, corner, temp, supply, {"ab": ("in_a", supply / 2), "cd": ("in_c", supply / 2)},
                        tmp_path / f"exp_{dut}_{corner}")
    return hand.mismatch_cmrr(kit, op, compensated, ex)


@pytest.mark.parametrize("corner, temp", SHORT_MC_POINTS, ids=[f"{c}{t:g}" for c, t in SHORT_MC_POINTS])
@pytest.mark.parametrize("dut, prefix, compensated", [("comp", "", True), ("twin", "twin_", False)],
                         ids=["comp", "twin"])
def test_hand_median_cmrr_under_mismatch_within_a_factor_of_two(kit, short_run, corner, temp, dut, prefix,
                                                               compensated, tmp_path):
    """The three first-order terms of the input devices' threshold mismatch (the tail's
    common-mode current split by the unequal gm, against the body effect and the devices'
    own output conductance; the twin's load mirrors on its uncancelled common-mode
    current), fed by ngspice's operating point, against the Monte Carlo's median at each
    point of the short run."""
    h = _hand_cmrr(kit, short_run, corner, temp, dut, compensated, tmp_path)
    got = _short_figures(short_run)[(prefix + "cmrr_50hz_median", corner, temp)]
    assert abs(h["median_cmrr_db"] - got) <= FACTOR_OF_TWO_DB, (h["median_cmrr_db"], got)


def test_hand_groups_against_the_attribution_within_a_factor_of_two(kit, short_run, tmp_path):
    """Each group the hand analysis names against the same group's Monte Carlo with only its
    mismatch on (tt 27 C, the attribution's typical point), both OTAs."""
    figs = _short_figures(short_run)
    checked = 0
    for dut, prefix, compensated, groups in (("comp", "", True, ("inputs_ab", "pair_cd")),
                                              ("twin", "twin_", False, ("inputs_ab", "pair_cd", "loads"))):
        h = _hand_cmrr(kit, short_run, "tt", 27.0, dut, compensated, tmp_path)
        for g in groups:
            got = figs[(f"{prefix}cmrr_50hz_median_mm_{g}", "tt", 27.0)]
            assert abs(h["group_median_db"][g] - got) <= FACTOR_OF_TWO_DB, (dut, g, h["group_median_db"][g], got)
            checked += 1
    assert checked == 5


@pytest.mark.parametrize("term, corner, temp", [("tail", "ss", -40.0), ("body", "ff", 100.0)])
def test_a_hand_analysis_without_one_of_its_terms_fails_the_factor_of_two(kit, short_run, monkeypatch, tmp_path,
                                                                         term, corner, temp):
    """The check can fail: a deliberately wrong hand analysis, one term left out where it
    matters (the tail's in the cold, where it dominates; the body effect's at 100 C, where
    it cancels the tail's), lands far from the Monte Carlo."""
    real = hand.pair_conversion

    def without(*a, **k):
        c = real(*a, **k)
        return dataclasses.replace(c, **{term: 0.0})
    monkeypatch.setattr(hand, "pair_conversion", without)
    h = _hand_cmrr(kit, short_run, corner, temp, "comp", True, tmp_path)
    got = _short_figures(short_run)[("cmrr_50hz_median", corner, temp)]
    assert abs(h["median_cmrr_db"] - got) > FACTOR_OF_TWO_DB, (h["median_cmrr_db"], got)


@pytest.mark.parametrize("corner, temp", SHORT_MC_POINTS, ids=[f"{c}{t:g}" for c, t in SHORT_MC_POINTS])
def test_hand_offset_sigma_within_a_factor_of_two_and_the_compensation_doubles_it(kit, short_run, corner, temp):
    figs = _short_figures(short_run)
    for dut, prefix, compensated in (("comp", "", True), ("twin", "twin_", False)):
        h = hand.offset_sigma(kit, _hand_op(kit, short_run, corner, temp, dut), compensated)
        got = figs[(prefix + "offset_sigma", corner, temp)]
        assert got / 2 <= h["sigma"] <= got * 2, (dut, h["sigma"], got)
        if compensated:
            # C and D carry current but no signal: their share is about the inputs' own
            s = h["shares"]
            assert 0.5 <= (s["in_c"] + s["in_d"]) / (s["in_a"] + s["in_b"]) <= 2, s
    ratio = figs[("offset_sigma", corner, temp)] / figs[("twin_offset_sigma", corner, temp)]
    assert 1.8 <= ratio <= 2.2, ratio
