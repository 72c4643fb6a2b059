"""The mirror primitive, end to end: sign-off of the default cells, the benches held
against the spec's conditions, each figure against an independent estimate, and the
planted faults, each caught by the check meant for it."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from avidcells.cells.mirror import (RAIL, MirrorParams, build_mirror, check_mirror_geometry, latchup_reach,
                                    mirror_params, mirror_schematic, mirror_symbol)
from avidcells.devices import mos
from avidcells.errors import ParameterError
from avidcells.flow import run_plan
from avidcells.hand.mirror import predict, size_mirror
from avidcells.signoff import extract_lvs, klayout_drc, magic_drc, netgen_lvs, xschem_netlist
from avidcells.sim.mirror import run_mirror_benches
from avidcells.spec import evaluate_row, load_spec
from avidcells.variants import default_variants
from cases import mirror_faults as faults

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("mirror_nmos", "mirror_pmos")


def figures(short_run: dict, cell: str, name: str, view: str = "pre") -> dict[tuple[str, float], float]:
    return {(f["corner"], f["temp"]): f["value"] for f in short_run["results"][cell]["figures"]
            if f["figure"] == name and f["view"] == view}


def _short_points(short_run: dict, cell: str) -> set[tuple[str, float]]:
    """(corner, temp) of every point of the short run's plan (spec's `short`)."""
    return {(c, float(t)) for c, t in load_spec(Path(short_run["results"][cell]["spec"])).conditions["short"]}


def gds_of(short_run: dict, cell: str) -> Path:
    return Path(short_run["results"][cell]["gds"])


# ------------------------------------------------------------ parameters and views

@pytest.mark.parametrize("kw, what", [
    ({"n": 0}, "ratio n"), ({"n": 2.5}, "ratio n"), ({"n": 17}, "ratio n"), ({"n": True}, "ratio n"),
    ({"w": 0.3}, "w=0.3"), ({"l": 20.5}, "l=20.5"), ({"l": 0.4}, "l=0.4"), ({"w": 2.3333}, "grid"),
    ({"nf": 0}, "nf"), ({"nf": 1.5}, "nf"), ({"kind": "nmos"}, "kind"), ({"name": "1bad"}, "name"),
])
def test_bad_parameters_are_named(kit, kw, what):
    args = {"name": "mirror_x", "kind": "nfet", "w": 2.3, "l": 20.0, "nf": 1, "n": 4} | kw
    with pytest.raises(ParameterError, match=re.escape(what)):
        mirror_params(kit, args["name"], args["kind"], args["w"], args["l"], nf=args["nf"], n=args["n"])


def test_spec_sizes_follow_the_hand_analysis(kit, mirror_spec):
    c = mirror_spec.conditions
    sigma = mirror_spec.row("mismatch_sigma").max / 100
    compliance = mirror_spec.row("compliance").max
    assert set(mirror_spec.variants) == set(CELLS)
    for name, v in mirror_spec.variants.items():
        s = size_mirror(kit, v["kind"], v["n"], c["iref"], c["vout"], c["supply"], sigma, compliance,
                        c["compliance_drop"])
        assert (v["w"], v["l"]) == (s.w, s.l), name
        assert v["why_l"] == s.why_l and v["why_w"] == s.why_w, name


@pytest.mark.parametrize("cell", CELLS)
def test_committed_xschem_views_are_the_generators(kit, cell):
    p = {v.name: v.params for v in default_variants(kit)}[cell]
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == mirror_schematic(p)
    assert (ROOT / "xschem" / f"{cell}.sym").read_text() == mirror_symbol(p)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_netlists_in_batch(kit, cell, tmp_path):
    net = xschem_netlist(kit, ROOT / "xschem" / f"{cell}.sch", tmp_path).read_text()
    devices = [ln for ln in net.splitlines() if ln.startswith("XM")]
    assert len(devices) == 3 and "m=4" in devices[1] and "m=2" in devices[2]


# ------------------------------------------------------------ sign-off of the default cells

@pytest.mark.parametrize("cell", CELLS)
def test_default_cells_sign_off(short_run, cell):
    s = short_run["results"][cell]["signoff"]
    for key in ("drc_klayout", "drc_magic", "lvs", "geometry", "pex"):
        assert s[key]["passed"], f"{cell} {key}: {s[key]['summary']}"
    assert s["drc_klayout"]["categories"] > 200


@pytest.mark.parametrize("cell", CELLS)
def test_post_layout_netlists_carry_parasitics_of_their_style(short_run, mirror_spec, cell):
    nets = short_run["results"][cell]["netlists"]
    styles = {mirror_spec.conditions["rc"][c] for c, _ in run_plan(mirror_spec, "short")}
    assert {k.split(":", 1)[1] for k in nets if k.startswith("post:")} == styles
    caps = {}
    for s in styles:
        text = Path(nets[f"post:{s}"]).read_text()
        assert re.search(r"^R\S* ", text, re.M) and re.search(r"^C\S* ", text, re.M)
        caps[s] = sum(float(ln.split()[3].rstrip("f")) for ln in text.splitlines()
                      if ln.startswith("C") and ln.split()[3].endswith("f"))
    assert caps["ngspice(hrhc)"] > caps["ngspice()"] > caps["ngspice(lrlc)"]


# ------------------------------------------------------------ benches use the spec's conditions

def _setup_params(text: str) -> dict[str, str]:
    return dict(re.findall(r"^\.param (\w+)\s*=\s*(\S+)", text, re.M))


@pytest.mark.parametrize("cell", CELLS)
def test_benches_use_the_spec_conditions(short_run, mirror_spec, cell):
    c = mirror_spec.conditions
    plan = dict(run_plan(mirror_spec, "short"))
    assert plan == {corner: (float(t),) for corner, t in c["short"]}
    n = mirror_spec.variants[cell]["n"]
    # the points of the Monte Carlo set in the short plan (the mirror's: tt 27 C)
    mc_short = {(k, float(t)) for k in c["monte_carlo"]["corners"] for t in c["monte_carlo"]["temps"]
                if float(t) in plan.get(k, ())}
    seen = set()
    for setup in sorted((short_run["build"] / cell / "sim").glob("*/*/*/*/setup.spice")):
        view, corner, bench = setup.parts[-5], setup.parts[-4], setup.parent.name
        text = setup.read_text()
        p = _setup_params(text)
        assert float(p["vdd"]) == c["supply"] and float(p["iref"]) == c["iref"] and float(p["vout"]) == c["vout"]
        assert int(float(p["n"])) == n
        assert float(p["vstep"]) == c["sweep_step"]
        assert float(p["compliance_drop"]) == c["compliance_drop"]
        lib = re.search(r"^\.lib\s+\S+\s+(\S+)", text, re.M).group(1)
        temps = tuple(float(t) for t in re.search(r"set temps = \(([^)]*)\)", text).group(1).split())
        if bench.startswith("mc"):
            # the Monte Carlo at the run's points of the spec's set: that corner's *_mm section
            # (a setup the cache put back from a full run lists that run's points of the set)
            mc = c["monte_carlo"]
            assert lib == f"{corner}_mm" and corner in mc["corners"], (lib, corner)
            assert (corner, plan[corner][0]) in mc_short and plan[corner][0] in temps, temps
            assert set(temps) <= set(map(float, mc["temps"])), temps
            assert int(float(p["mc_runs"])) == mc["runs"] and int(float(p["seed_base"])) == mc["seed_base"]
        else:
            # a short run may take its figures from a full run's bench (the cache keeps
            # each temperature apart): that bench ran the plan's temperatures among the spec's
            assert lib == corner and set(plan[corner]) <= set(temps) <= set(map(float, c["temps"])), temps
        dut = re.search(r"^\.include\s+\"?([^\"\s]+)", text, re.M).group(1)
        if view == "post":
            code = c["rc"][corner].replace("(", "_").replace(")", "").rstrip("_")
            assert Path(dut).name == f"{cell}_{code}.spice", (corner, dut)
        else:
            assert Path(dut).parent.name == "xschem_sim"
        seen.add((view, corner, bench.split("_")[0]))
    expected = {(v, corner, b) for v in ("pre", "post") for corner in plan for b in ("op", "sweep")}
    expected |= {(v, corner, "mc") for v in ("pre", "post") for corner, _ in mc_short}
    assert mc_short and seen == expected


# ------------------------------------------------------------ figures against independent methods

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("view", ("pre", "post"))
def test_ratio_from_op_agrees_with_the_sweep(short_run, cell, view):
    op, sw = figures(short_run, cell, "ratio_error", view), figures(short_run, cell, "ratio_error_sweep", view)
    assert op.keys() == sw.keys() and op
    for k in op:
        assert abs(op[k] - sw[k]) < 5e-4, k


@pytest.mark.parametrize("cell", CELLS)
def test_rout_from_ac_agrees_with_the_sweep_slope(short_run, cell):
    ac, sw = figures(short_run, cell, "rout_ac"), figures(short_run, cell, "rout_sweep")
    assert set(ac) == _short_points(short_run, cell)
    for k in ac:
        assert abs(ac[k] / sw[k] - 1) < 0.05, k


def _hand(kit, mirror_spec, cell):
    v, c = mirror_spec.variants[cell], mirror_spec.conditions
    return predict(kit, v["kind"], v["w"] * v["nf"], v["l"], v["n"], c["iref"], c["vout"], c["supply"],
                   c["compliance_drop"])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("view", ("pre", "post"))
def test_mismatch_sigma_within_a_factor_2_of_pelgrom(kit, mirror_spec, short_run, cell, view):
    # 40 samples estimate sigma within about 11 % (one standard error): a band of 1.5
    # either way holds the estimate yet fails a sigma reported at half or twice its value.
    sigma = figures(short_run, cell, "mc_ratio_sigma", view)[("tt", 27.0)]
    hand = _hand(kit, mirror_spec, cell).sigma_ratio
    assert 1 / 1.5 < sigma / hand < 1.5


@pytest.mark.parametrize("cell", CELLS)
def test_compliance_near_the_hand_vdsat(kit, mirror_spec, short_run, cell):
    # Vdsat moves with temperature and corner (0.8 to 1.4 x the tt 27 C hand value here);
    # a compliance read off the wrong rail, or at half or twice its value, falls outside.
    hand = _hand(kit, mirror_spec, cell)
    compliance = figures(short_run, cell, "compliance")
    assert set(compliance) == _short_points(short_run, cell)
    for k, v in compliance.items():
        assert 0.7 < v / hand.vdsat < 1.6, k


@pytest.mark.parametrize("cell", CELLS)
def test_ratio_error_has_the_sign_and_size_of_channel_length_modulation(kit, mirror_spec, short_run, cell):
    # The output sits at a larger |Vds| than the diode, so it carries more current:
    # positive, and within a factor 2 of lambda * (Vds_out - Vgs).
    hand = _hand(kit, mirror_spec, cell).ratio_error
    err = figures(short_run, cell, "ratio_error")[("tt", 27.0)]
    assert hand > 0 and 0.5 < err / hand < 2.0


@pytest.mark.parametrize("cell", CELLS)
def test_vgs_and_rout_near_the_hand_values(kit, mirror_spec, short_run, cell):
    hand = _hand(kit, mirror_spec, cell)
    assert abs(figures(short_run, cell, "vgs")[("tt", 27.0)] / hand.vgs - 1) < 0.15
    assert 0.5 < figures(short_run, cell, "rout_ac")[("tt", 27.0)] / hand.rout < 2.0


@pytest.mark.parametrize("cell", CELLS)
def test_post_layout_figures_track_the_schematic(short_run, cell):
    # The mirror carries sub-uA DC currents: parasitics may move its figures only a little.
    for name, close in (("ratio_error", lambda a, b: abs(a - b) < 2e-4),
                        ("compliance", lambda a, b: abs(a - b) < 0.01),
                        ("iout", lambda a, b: abs(a / b - 1) < 1e-3)):
        pre, post = figures(short_run, cell, name, "pre"), figures(short_run, cell, name, "post")
        assert pre.keys() == post.keys() and pre
        for k in pre:
            assert close(pre[k], post[k]), (name, k, pre[k], post[k])


def test_over_corner_rows_report_the_worst_not_the_best(mirror_spec, short_run):
    row = mirror_spec.row("compliance")
    from avidcells.spec import Figure
    figs = [Figure.from_dict(f) for f in short_run["results"]["mirror_nmos"]["figures"]]
    v = evaluate_row(row, "mirror_nmos", figs, ("pre",)).views[0]
    assert v.worst == max(val for _, _, val in v.points)
    assert len(v.points) == len(mirror_spec.conditions["short"])


# ------------------------------------------------------------ planted faults

def _lvs(kit, gds: Path, cell: str, sch: Path, work: Path):
    lay = extract_lvs(kit, gds, cell, work)
    ref = xschem_netlist(kit, sch, work)
    return netgen_lvs(kit, lay, cell, ref, cell, work)


@pytest.mark.parametrize("cell", CELLS)
def test_fault_spacing_cut_fails_both_drcs(kit, short_run, cell, tmp_path):
    bad = faults.spacing_cut(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds")
    k = klayout_drc(kit, bad, cell, tmp_path)
    m = magic_drc(kit, bad, cell, tmp_path)
    assert not k.clean and "difftap.3" in k.errors
    assert not m.clean


@pytest.mark.parametrize("cell", CELLS)
def test_fault_output_gate_shorted_to_drain_fails_lvs(kit, short_run, cell, tmp_path):
    bad = faults.short_gate_to_drain(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds")
    rep = _lvs(kit, bad, cell, ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert not rep.clean
    good = _lvs(kit, gds_of(short_run, cell), cell, ROOT / "xschem" / f"{cell}.sch", tmp_path / "good")
    assert good.clean, good.problems


@pytest.mark.parametrize("cell", CELLS)
def test_fault_gate_strap_cut_open_fails_lvs(kit, short_run, cell, tmp_path):
    p = {v.name: v.params for v in default_variants(kit)}[cell]
    bad = faults.cut_gate_strap(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds",
                                ref_index=p.roles.index("ref"))
    rep = _lvs(kit, bad, cell, ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert not rep.clean


@pytest.mark.parametrize("cell", CELLS)
def test_fault_output_multiplicity_doubled_fails_lvs_and_the_ratio_rows(kit, mirror_spec, short_run, cell, tmp_path):
    v = mirror_spec.variants[cell]
    doubled = mirror_params(kit, cell, v["kind"], v["w"], v["l"], nf=v["nf"], n=2 * v["n"])
    gds = build_mirror(kit, doubled, tmp_path / "layout", short_run["build"] / "devices").gds
    rep = _lvs(kit, gds, cell, ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert not rep.clean
    # the doubled layout, simulated against the spec's 1:n: the ratio rows must fail
    lay = extract_lvs(kit, gds, cell, tmp_path / "sim_netlist")
    c = mirror_spec.conditions
    figs = run_mirror_benches(kit, lay, cell, v["n"], v["kind"], ["tt"], [27.0], tmp_path / "sim",
                              rail=RAIL[v["kind"]], vdd=c["supply"], iref=c["iref"], vout=c["vout"], mc_runs=0,
                              benches=("op",))
    for row_id in ("ratio_error_typ", "ratio_error_corners"):
        verdict = evaluate_row(mirror_spec.row(row_id), cell, figs, ("pre",))
        assert verdict.measured and not verdict.met, row_id
    err = next(f.value for f in figs if f.figure == "ratio_error")
    assert 0.9 < err < 1.1


def _unit(kit, v: dict, **change):
    a = {k: v[k] for k in ("w", "l", "nf")} | change
    return mos(kit, v["kind"], a["w"], a["l"], nf=a["nf"])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fault", ("delete_guard_ring", "open_guard_ring", "remove_dummy"))
def test_fault_geometry(kit, mirror_spec, short_run, cell, fault, tmp_path):
    v = mirror_spec.variants[cell]
    good = check_mirror_geometry(kit, gds_of(short_run, cell), cell, v["kind"], v["n"], _unit(kit, v))
    assert good.passed, good.problems
    bad_gds = getattr(faults, fault)(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds")
    bad = check_mirror_geometry(kit, bad_gds, cell, v["kind"], v["n"], _unit(kit, v))
    assert not bad.passed
    expect = "dummy" if fault == "remove_dummy" else "ring"
    assert any(expect in p for p in bad.problems), bad.problems


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("side, keep", [("right", 0), ("top", 0), ("left", 2)])
def test_fault_ring_contacts_missing_along_a_side_fails_geometry(kit, mirror_spec, short_run, cell, side, keep,
                                                                 tmp_path):
    """The tap stays closed and on the rail, so the ring's net probes fine: only reading
    each side's contacts finds the side (or its middle) left uncontacted."""
    v = mirror_spec.variants[cell]
    bad_gds = faults.ring_contacts_missing(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds",
                                           side=side, keep=keep)
    bad = check_mirror_geometry(kit, bad_gds, cell, v["kind"], v["n"], _unit(kit, v))
    assert bad.layout.ring_closed
    assert not bad.passed and any(f"ring's {side} side" in p for p in bad.problems), bad.problems


def test_one_missing_ring_contact_fails_geometry(kit, mirror_spec, short_run, tmp_path):
    # just past the limit: one contact fewer than the generator draws, mid-side
    v = mirror_spec.variants["mirror_nmos"]
    gds = gds_of(short_run, "mirror_nmos")
    geo = check_mirror_geometry(kit, gds, "mirror_nmos", v["kind"], v["n"], _unit(kit, v))
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("mirror_nmos")
    li = ly.layer(*kit.layer("licon").drawing)
    right = max(s.bbox().right for s in top.shapes(li).each())
    column = sorted((s for s in top.shapes(li).each() if s.bbox().right == right), key=lambda s: s.bbox().bottom)
    top.shapes(li).erase(column[len(column) // 2])
    bad_gds = tmp_path / "one.gds"
    ly.write(str(bad_gds))
    bad = check_mirror_geometry(kit, bad_gds, "mirror_nmos", v["kind"], v["n"], _unit(kit, v))
    assert geo.passed and not bad.passed
    assert any("ring's right side: licon" in p for p in bad.problems), bad.problems


def test_geometry_counts_the_ratio(kit, mirror_spec, short_run):
    v = mirror_spec.variants["mirror_nmos"]
    rep = check_mirror_geometry(kit, gds_of(short_run, "mirror_nmos"), "mirror_nmos", v["kind"], v["n"] + 1,
                                _unit(kit, v))
    assert not rep.passed and any("output units" in p for p in rep.problems)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("change, what", [
    ({"w_step": +1}, "wide"), ({"w_step": -1}, "wide"), ({"l_step": -1}, "long"), ({"l_step": -2}, "long"),
    ({"nf": 2}, "fingers"),
])
def test_geometry_holds_each_unit_to_the_request_exactly(kit, mirror_spec, short_run, cell, change, what):
    """One drawable step (0.01 um, under netgen's 1 % on every default size) off the
    request in W or L, or another finger count, fails: sizes are read from the GDS."""
    v = mirror_spec.variants[cell]
    step = 2 * kit.rules.grid
    asked = _unit(kit, v, w=round(v["w"] + step * change.get("w_step", 0), 3),
                  l=round(v["l"] + step * change.get("l_step", 0), 3),   # the default cells sit at the models' L
                  nf=change.get("nf", v["nf"]))
    gds = gds_of(short_run, cell)
    assert check_mirror_geometry(kit, gds, cell, v["kind"], v["n"], _unit(kit, v)).passed
    rep = check_mirror_geometry(kit, gds, cell, v["kind"], v["n"], asked)
    assert not rep.passed and any(what in p for p in rep.problems), rep.problems


@pytest.mark.parametrize("cell", CELLS)
def test_fault_spacing_only_magic_holds_fails_magic_drc(kit, short_run, cell, tmp_path):
    """A 0.28 um gap between 5 V diffusions: the KLayout deck (difftap.3, 0.27) passes it,
    so only Magic's drc(full) gate (diff/tap.15a, 0.30) stands between it and sign-off."""
    bad = faults.magic_only_spacing(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds")
    k = klayout_drc(kit, bad, cell, tmp_path)
    m = magic_drc(kit, bad, cell, tmp_path)
    assert k.clean, k.summary()
    assert not m.clean and any("15a" in e for e in m.errors), m.summary()


def test_deleted_ring_also_fails_magic_latchup_rules(kit, short_run, tmp_path):
    bad = faults.delete_guard_ring(kit, gds_of(short_run, "mirror_pmos"), "mirror_pmos", tmp_path / "p.gds")
    assert not magic_drc(kit, bad, "mirror_pmos", tmp_path).clean


# ------------------------------------------------------------ other sizes a designer may ask for

@pytest.mark.parametrize("kind, w, l, nf, n", [
    ("nfet", 1.0, 1.0, 2, 2),        # even fingers: drains on both outer columns
    ("pfet", 1.5, 2.0, 3, 3),        # odd fingers, odd ratio
    ("nfet", 0.42, 0.5, 1, 1),       # the kit's smallest device, 1:1
    ("pfet", 4.0, 8.0, 4, 5),
    ("nfet", 27.22, 1.0, 4, 4),      # tall fingers in a wide row: the tallest the latch-up check accepts
    ("pfet", 100.0, 0.5, 1, 1),      # the kit's widest finger, in a row narrow enough for the ring
])
def test_other_sizes_sign_off(kit, tmp_path, kind, w, l, nf, n):
    name = f"mirror_{kind[0]}{nf}x{n}"
    p = mirror_params(kit, name, kind, w, l, nf=nf, n=n)
    gds = build_mirror(kit, p, tmp_path, tmp_path / "devices").gds
    sch = tmp_path / f"{name}.sch"
    sch.write_text(mirror_schematic(p))
    (tmp_path / f"{name}.sym").write_text(mirror_symbol(p))
    assert klayout_drc(kit, gds, name, tmp_path).clean
    assert magic_drc(kit, gds, name, tmp_path).clean
    rep = _lvs(kit, gds, name, sch, tmp_path)
    assert rep.clean, rep.problems
    geo = check_mirror_geometry(kit, gds, name, kind, n, p.unit)
    assert geo.passed, geo.problems
    assert {(u.fingers, round(u.width, 3), round(u.length, 3)) for u in geo.units} == {(nf, round(w * nf, 3), l)}
    # the check's latch-up reach is the layout's, never less (a grid step of rounding aside)
    predicted = latchup_reach(kit, p.unit, n)
    assert geo.layout.latchup_reach <= predicted + kit.rules.grid
    assert predicted - geo.layout.latchup_reach < 0.25, (predicted, geo.layout.latchup_reach)


def test_tall_fingers_in_a_wide_row_are_refused_with_the_latchup_rule(kit):
    # one drawable step past the tallest the check accepts (27.22 um in this 40 um row)
    mirror_params(kit, "ok", "nfet", 27.22, 1.0, nf=4, n=4)
    with pytest.raises(ParameterError, match=r"LU\.2/LU\.3.*at most 27\.22 um"):
        mirror_params(kit, "tall", "nfet", 27.24, 1.0, nf=4, n=4)
    # the same finger in a narrow row is near the ring's sides: accepted
    mirror_params(kit, "narrow", "nfet", 60.0, 0.5, nf=1, n=1)


def test_a_mirror_past_the_latchup_reach_fails_magic_and_geometry(kit, tmp_path):
    """Why the check refuses it: one drawable step past the tallest finger it accepts
    (27.24 um for the PMOS, whose ring sits exactly where the check assumes; 27.22 signs
    off in the sweep), drawn anyway, Magic's LU.3 and the geometry's own latch-up reading
    both fail it; the KLayout deck has no such rule."""
    p = MirrorParams("tall", "pfet", mos(kit, "pfet", 27.24, 1.0, nf=4), 4)
    gds = build_mirror(kit, p, tmp_path, tmp_path / "devices").gds
    m = magic_drc(kit, gds, "tall", tmp_path)
    assert not m.clean and set(m.errors) == {"LU.3"}, m.summary()
    assert klayout_drc(kit, gds, "tall", tmp_path).clean
    geo = check_mirror_geometry(kit, gds, "tall", "pfet", 4, p.unit)
    assert not geo.passed and any("LU.2/LU.3" in x for x in geo.problems), geo.problems
