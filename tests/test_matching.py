"""The matching report (signoff/matching.py), read from the GDS alone: the default cells
pass it, and each planted fault fails it by the measure meant for it, with the numbers,
while LVS (and for a swap, the cell's own geometry check) passes the same layout.  The
gates sit at one grid step: a step fails, less than a step passes."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from avidcells.cache import Cache
from avidcells.cells import get_cell
from avidcells.cells.base import Cell
from avidcells.cells.mirror import build_mirror, check_mirror_geometry, mirror_params
from avidcells.errors import ParameterError
from avidcells.flow import CellRun, Reused, _check_steps
from avidcells.signoff import CHECKS, extract_lvs, klayout_drc, netgen_lvs, xschem_netlist
from avidcells.signoff.geometry import routed_length
from avidcells.signoff.matching import box_to_edge, matching_report, parse_group
from avidcells.variants import default_variants
from cases import matching_faults as faults
from cases import mirror_faults

ROOT = Path(__file__).resolve().parent.parent
MIRRORS = ("mirror_nmos", "mirror_pmos")
REF = 3        # the default mirrors (n = 4): dummy, out, out, ref, out, out, dummy


def gds_of(short_run: dict, cell: str) -> Path:
    return Path(short_run["results"][cell]["gds"])


def groups_of(kit, cell: str) -> tuple[list[dict], str, str]:
    v = next(v for v in default_variants(kit) if v.name == cell)
    return v.cell.matched_groups(v.params), v.params.kind, v.params.rail


def report(kit, gds: Path, cell: str, groups: list[dict] | None = None):
    mine, kind, rail = groups_of(kit, cell)
    return matching_report(kit, gds, cell, kind, rail, mine if groups is None else groups)


def lvs_clean(kit, gds: Path, cell: str, work: Path) -> bool:
    lay = extract_lvs(kit, gds, cell, work)
    ref = xschem_netlist(kit, ROOT / "xschem" / f"{cell}.sch", work)
    rep = netgen_lvs(kit, lay, cell, ref, cell, work)
    return rep.clean


# ------------------------------------------------------------ the measures themselves

def test_routed_length_reads_a_wire_and_a_stub():
    dbu = 1000           # um to database units
    bus = kdb.Region(kdb.Box(0, 0, 40 * dbu, 320))                      # 40 um long, 0.32 wide
    column = kdb.Region(kdb.Box(10 * dbu, 320, 10 * dbu + 290, 5 * dbu))  # up from the bus
    assert routed_length(bus) == 40 * dbu
    assert routed_length(bus + column) == 40 * dbu + 5 * dbu - 320
    # a stub of 0.5 um on the bus's end, and a cut that splits nothing, count as drawn
    assert routed_length(bus + kdb.Region(kdb.Box(40 * dbu, 0, 40 * dbu + 500, 320))) == 40 * dbu + 500
    assert routed_length(bus + column + kdb.Region(kdb.Box(0, 320, 300, 2000))) == routed_length(bus + column) + 1680


def test_box_to_edge():
    box = (0.0, 0.0, 2.0, 1.0)
    assert box_to_edge(box, (-1.0, 3.0, 5.0, 3.0)) == pytest.approx(2.0)      # above
    assert box_to_edge(box, (5.0, 5.0, 5.0, 9.0)) == pytest.approx(5.0)       # off a corner: (3, 4)
    assert box_to_edge(box, (1.0, -5.0, 1.0, 5.0)) == 0.0                     # crosses it


@pytest.mark.parametrize("group, words", [
    ({"devices": {}}, "no name"),
    ({"name": "g", "devices": {"a": {"gate": "G", "drain": "D"}}}, "needs gate, drain and source"),
    ({"name": "g", "devices": {"a": {"gate": "G", "drain": "D", "source": "S"},
                               "b": {"gate": "G", "drain": "D", "source": "S"}}}, "cannot be told apart"),
    ({"name": "g", "devices": {"a": {"gate": "G", "drain": "D", "source": "S"}}, "pairs": [("a", "z")]},
     "pair"),
    ({"name": "g", "devices": {"a": {"gate": "G", "drain": "D", "source": "S"}}, "centroid": "middle"},
     "centroid must be"),
])
def test_a_bad_group_is_named(group, words):
    with pytest.raises(ParameterError, match=words):
        parse_group(group)


def test_a_cell_names_no_group_by_default():
    assert Cell().matched_groups(None) == []


# ------------------------------------------------------------ the default cells

def test_every_default_cell_has_a_matching_verdict(short_run):
    assert "matching" in CHECKS
    matched = []
    for name, result in short_run["results"].items():
        cell = get_cell(result["type"])
        if not cell.has_layout:
            assert not result["signoff"], name     # a block at schematic level: no sign-off yet
            continue
        m = result["signoff"]["matching"]
        v = short_run["runs"][name].variant
        if not cell.matched_groups(v.params):
            assert m["passed"] and m["summary"] == "no matched group", name
            continue
        assert m["passed"], f"{name}: {m['summary']}"
        assert [g["name"] for g in m["groups"]] == [g["name"] for g in cell.matched_groups(v.params)]
        matched.append(name)
    # the loop judged the mirrors' groups at least, not nothing
    assert set(MIRRORS) <= set(matched), matched


@pytest.mark.parametrize("cell", MIRRORS)
def test_default_mirrors_match(kit, short_run, cell):
    m = short_run["results"][cell]["signoff"]["matching"]
    assert m["passed"], m["summary"]
    (g,) = m["groups"]
    assert g["rows"] == ["dummy out out ref out out dummy"]
    assert g["error"] < kit.rules.grid
    devices = {d["device"]: d for d in g["devices"]}
    assert len(devices["ref"]["units"]) == 1 and len(devices["out"]["units"]) == 4
    assert devices["ref"]["orientation"] == devices["out"]["orientation"] == "gate along y, source right"
    assert devices["ref"]["sa"] == devices["out"]["sa"] > 0
    if cell == "mirror_pmos":
        assert devices["ref"]["well"] == devices["out"]["well"] > 0
    else:
        assert devices["ref"]["well"] is None


def test_an_odd_ratio_holds_its_centroids_to_the_designed_offsets(kit, tmp_path):
    """1:3: dummy, out, ref, out, out, dummy.  The outputs' centroid lies 2/3 of a pitch
    right of the reference by design: the mirror gives those offsets, and the report
    holds each device to them within the grid."""
    p = mirror_params(kit, "mirror_odd", "nfet", 1.0, 1.0, nf=2, n=3)
    gds = build_mirror(kit, p, tmp_path, tmp_path / "devices").gds
    groups = get_cell("mirror").matched_groups(p)
    designed = groups[0]["centroid"]
    assert designed["ref"][0] < 0 < designed["out"][0]
    rep = matching_report(kit, gds, p.name, p.kind, p.rail, groups)
    assert rep.passed, rep.problems
    g = rep.groups[0]
    assert g.rows == ["dummy out ref out out dummy"]
    ref, out = (next(d for d in g.devices if d.name == n) for n in ("ref", "out"))
    pitch = rep.layout.units[3].center[0] - rep.layout.units[2].center[0]
    assert g.error == pytest.approx(2 * pitch / 3, abs=1e-4)
    assert designed["out"][0] - designed["ref"][0] == pytest.approx(2 * pitch / 3, abs=1e-6)
    assert ref.orientation == out.orientation == "gate along y, sources right left"
    # one grid step off the design fails
    off = [dict(groups[0], centroid={"ref": (designed["ref"][0] + kit.rules.grid, 0.0), "out": designed["out"]})]
    assert not matching_report(kit, gds, p.name, p.kind, p.rail, off).passed


def test_the_matching_step_is_cached_by_the_groups(kit, tmp_path, monkeypatch):
    v = next(v for v in default_variants(kit) if v.name == "mirror_nmos")
    gds = build_mirror(kit, v.params, tmp_path / "layout", tmp_path / "devices").gds
    sch = tmp_path / "x.sch"
    sch.write_text(v.cell.schematic(v.params))
    run = CellRun(v, tmp_path / "run", gds=gds, sch=sch)
    cache = Cache(tmp_path / "cache")
    first = _check_steps(kit, run, cache)["matching"]()
    assert not isinstance(first, Reused) and first["passed"]
    again = _check_steps(kit, run, cache)["matching"]()
    assert isinstance(again, Reused) and again.result == first
    # other groups: the step runs again
    swapped = [dict(g, centroid=None) for g in v.cell.matched_groups(v.params)]
    monkeypatch.setattr(type(v.cell), "matched_groups", lambda self, p: swapped)
    other = _check_steps(kit, run, cache)["matching"]()
    assert not isinstance(other, Reused) and other["groups"][0]["centroid"] is None


# ------------------------------------------------------------ planted faults on the mirror

@pytest.mark.parametrize("cell", MIRRORS)
def test_fault_reference_and_output_swapped_fails_matching_not_lvs(kit, short_run, cell, tmp_path):
    """The reference trades places with the output on its left: the nets, the unit count
    and the dummies are as before, so LVS, the geometry check and DRC pass; the
    reference now sits 26 um off the outputs' centroid."""
    gds = faults.swap_units(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds", REF - 1, REF)
    rep = report(kit, gds, cell)
    assert not rep.passed
    (problem,) = rep.problems
    assert "centroid error" in problem and "device ref" in problem, problem
    g = rep.groups[0]
    assert g.rows == ["dummy out ref out out out dummy"]
    pitch = 20.98
    assert g.error == pytest.approx(pitch + pitch / 4, abs=0.01)    # ref one pitch left, outputs 1/4 right
    v = next(v for v in default_variants(kit) if v.name == cell)
    assert check_mirror_geometry(kit, gds, cell, v.params.kind, v.params.n, v.params.unit).passed
    assert lvs_clean(kit, gds, cell, tmp_path / "lvs")
    assert klayout_drc(kit, gds, cell, tmp_path / "drc").clean


@pytest.mark.parametrize("dx, fails", [(0.005, True), (0.004, False), (-0.005, True)])
def test_fault_reference_shifted_by_one_grid_step_fails(kit, short_run, dx, fails, tmp_path):
    """Just past the limit: the reference one grid step (5 nm) off the outputs' centroid
    fails; 4 nm, under a step no drawing can resolve, passes."""
    cell = "mirror_nmos"
    gds = faults.shift_unit(kit, gds_of(short_run, cell), cell, tmp_path / "shifted.gds", REF, dx)
    rep = report(kit, gds, cell)
    assert rep.groups[0].error == pytest.approx(abs(dx), abs=1e-6)
    assert rep.passed is not fails, rep.problems
    if fails:
        assert "centroid error 0.0050 um" in rep.problems[0]


@pytest.mark.parametrize("cell", MIRRORS)
def test_fault_output_flipped_fails_orientation_not_lvs(kit, short_run, cell, tmp_path):
    gds = faults.flip_unit(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds", 1)
    rep = report(kit, gds, cell)
    (problem,) = rep.problems
    assert "unit(s) [1] (out) drawn 'gate along y, source left'" in problem, problem
    assert lvs_clean(kit, gds, cell, tmp_path / "lvs")


@pytest.mark.parametrize("gap, fails", [(1.0, True), (None, True), (None, False)], ids=["1um", "step", "under"])
def test_fault_well_edge_near_one_unit_fails_well_proximity(kit, short_run, gap, fails, tmp_path):
    """The PMOS well notched down over one output.  Just past the limit: the notch one
    grid step nearer than the other units' well edge fails, one nm less passes."""
    cell = "mirror_pmos"
    good = report(kit, gds_of(short_run, cell), cell).groups[0]
    nominal = good.devices[0].well
    if gap is None:
        gap = nominal - (0.005 if fails else 0.004)
    gds = faults.notch_well(kit, gds_of(short_run, cell), cell, tmp_path / "notched.gds", 2, gap)
    rep = report(kit, gds, cell)
    unit2 = next(u for u in rep.groups[0].units if u.index == 2)
    assert unit2.well == pytest.approx(gap, abs=1e-6)
    assert rep.passed is not fails, rep.problems
    if fails:
        (problem,) = rep.problems
        assert f"well edge {gap:.3f} um from unit 2 (out), {nominal:.3f} um" in problem, problem


@pytest.mark.parametrize("cell", MIRRORS)
def test_fault_row_end_without_dummy_fails(kit, short_run, cell, tmp_path):
    gds = mirror_faults.remove_dummy(kit, gds_of(short_run, cell), cell, tmp_path / f"{cell}.gds")
    rep = report(kit, gds, cell)
    assert any("ends (right) in unit 5 (out), not a dummy" in p for p in rep.problems), rep.problems


# ------------------------------------------------------------ a pair's routing (a pair made from the mirror)

@pytest.fixture(scope="module")
def halves(kit, short_run, tmp_path_factory):
    """The NMOS mirror's output bus cut in two under the reference: two devices drawn
    alike, a pair whose drains run on mirror-image halves of the bus."""
    cell = "mirror_nmos"
    _, _, rail = groups_of(kit, cell)
    gds, group = faults.split_outputs(kit, gds_of(short_run, cell), cell, tmp_path_factory.mktemp("halves") / "h.gds",
                                      "OUT", rail, "IREF", REF)
    return cell, gds, group


def test_a_pair_drawn_alike_passes_with_its_designed_centroids(kit, halves):
    cell, gds, group = halves
    rep = report(kit, gds, cell, [group])
    assert rep.passed, rep.problems
    left, right = rep.groups[0].devices
    assert (left.drain.length, left.drain.vias) == (right.drain.length, right.drain.vias)
    assert left.drain.net == "OUTL" and right.drain.net == "OUTR"
    # the centroids claimed by design are held: a claim one grid step off fails
    (dx, dy), right = group["centroid"]["left"], group["centroid"]["right"]
    off = dict(group, centroid={"left": (dx - 0.005, dy), "right": right})
    bad = report(kit, gds, cell, [off])
    assert any("device left's centroid" in p and "0.0050 um from its designed" in p for p in bad.problems), bad.problems


@pytest.mark.parametrize("length, fails", [(0.5, True), (0.005, True), (0.004, False)])
def test_fault_one_drain_of_a_pair_lengthened_fails(kit, halves, length, fails, tmp_path):
    cell, gds, group = halves
    long = faults.lengthen_strap(kit, gds, cell, tmp_path / "long.gds", "OUTR", length)
    rep = report(kit, long, cell, [group])
    assert rep.passed is not fails, rep.problems
    if fails:
        (problem,) = rep.problems
        assert "pair left-right: drain routing in met2" in problem and f"{length:.3f} um apart" in problem, problem
    right = rep.groups[0].devices[1]
    left = rep.groups[0].devices[0]
    assert right.drain.length - left.drain.length == pytest.approx(length, abs=1e-6)


# ------------------------------------------------------------ planted faults on the quad

@pytest.fixture(scope="module")
def quad_row(kit, tmp_path_factory):
    """The default NMOS quad in one row (dummy A B C D D C B A dummy), drawn here."""
    from avidcells.layout import write_gds
    from avidcells.magic import generate_devices

    folder = tmp_path_factory.mktemp("quad")
    v = next(v for v in default_variants(kit, cells=["quad"]) if v.params.arrangement == "row"
             and v.params.kind == "nfet")
    devices = generate_devices(kit, v.cell.devices(v.params), folder / "devices")
    gds = folder / f"{v.name}.gds"
    write_gds(v.cell.layout(kit, v.params, devices), gds)
    (folder / f"{v.name}.sch").write_text(v.cell.schematic(v.params))
    (folder / f"{v.name}.sym").write_text(v.cell.symbol(v.params))
    return v, gds, folder / f"{v.name}.sch"


def quad_report(kit, v, gds: Path):
    return matching_report(kit, gds, v.name, v.params.kind, v.params.rail, v.cell.matched_groups(v.params))


def test_the_quad_row_matches(kit, quad_row):
    v, gds, _ = quad_row
    rep = quad_report(kit, v, gds)
    assert rep.passed, rep.problems
    assert rep.groups[0].rows == ["dummy A B C D D C B A dummy"]


def test_fault_quad_units_of_a_and_b_swapped_on_one_side_fails_centroid_not_lvs(kit, quad_row, tmp_path):
    """A and B trade their left units: each device still has its two units, wired as
    before, so LVS passes; A's centroid moves half a pitch right, B's half a pitch left."""
    v, gds, sch = quad_row
    bad = faults.swap_units(kit, gds, v.name, tmp_path / f"{v.name}.gds", 1, 2)
    rep = quad_report(kit, v, bad)
    (problem,) = rep.problems
    pitch = rep.groups[0].units[2].centre[0] - rep.groups[0].units[1].centre[0]
    assert f"centroid error {pitch:.4f} um: device A" in problem and ", B at" in problem, problem
    assert rep.groups[0].rows == ["dummy B A C D D C B A dummy"]
    lay = extract_lvs(kit, bad, v.name, tmp_path / "lvs")
    ref = xschem_netlist(kit, sch, tmp_path / "lvs")
    assert netgen_lvs(kit, lay, v.name, ref, v.name, tmp_path / "lvs").clean


@pytest.mark.parametrize("length, fails", [(0.5, True), (0.005, True), (0.004, False)])
def test_fault_quad_drain_of_a_lengthened_fails_the_pair(kit, quad_row, length, fails, tmp_path):
    v, gds, _ = quad_row
    bad = faults.lengthen_drop(kit, gds, v.name, tmp_path / f"{v.name}.gds", "DA", length)
    rep = quad_report(kit, v, bad)
    assert rep.passed is not fails, rep.problems
    if fails:
        (problem,) = rep.problems
        assert "pair A-B: drain routing in met2" in problem and f"{length:.3f} um apart" in problem, problem


def test_a_tied_drain_is_noted_not_compared(kit, tmp_path):
    """The OTA ties da = dc: that net carries C's routing as well as A's, so its length
    says nothing of the pair A-B; the report notes it and gates the rest.  Ties on both
    sides (da = dc, db = dd) leave the pair comparable again."""
    from avidcells.cells.quad import draw_quad, quad_params
    from avidcells.layout import write_gds
    from avidcells.magic import generate_devices

    quad = get_cell("quad")
    for ties, noted in (({"dc": "DA"}, 2), ({"dc": "DA", "dd": "DB"}, 0)):
        p = quad_params(kit, "quad_tied", "nfet", 2.0, 4.0, nf=1, units=2, arrangement="row", **ties)
        gds = tmp_path / "tied.gds"
        write_gds(draw_quad(kit, p, generate_devices(kit, [p.unit], tmp_path / "devices")), gds)
        rep = matching_report(kit, gds, p.name, p.kind, p.rail, quad.matched_groups(p))
        assert rep.passed, rep.problems
        assert len(rep.groups[0].notes) == noted, rep.groups[0].notes
        if noted:
            assert "pair A-B: drain routing not compared: DA is the drain of A, C, DB of B" in rep.groups[0].notes
