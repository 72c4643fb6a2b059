"""The quad primitive's layout side: parameters refused by name, the committed xschem
views, sign-off of both arrangements and kinds at the spec's size and at other sizes
(DRC in both decks, LVS exact, the geometry check), pairs' straps equal, and the
planted faults, each caught by the check meant for it.  The benches are tested with
avidcells/sim/quad.py."""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells.cells.quad import (CELL, NET_DEFAULTS, NET_PARAMS, QuadParams, check_quad_geometry, draw_quad,
                                  latchup_reach, pelgrom_sigma_mv, quad_params, quad_schematic, quad_symbol)
from avidcells.devices import Mos
from avidcells.errors import ParameterError
from avidcells.flow import default_jobs
from avidcells.layout import write_gds
from avidcells.magic import generate_devices
from avidcells.signoff import extract_lvs, klayout_drc, magic_drc, netgen_lvs, xschem_netlist
from avidcells.variants import default_variants
from cases import quad_faults as faults

ROOT = Path(__file__).resolve().parent.parent
DEFAULTS = ("quad_cc_pmos", "quad_row_pmos", "quad_cc_nmos", "quad_row_nmos")


def _values(**kw) -> dict:
    return {"kind": "nfet", "w": 2.0, "l": 4.0, "nf": 1, "units": 2, "arrangement": "cc"} | kw


# ------------------------------------------------------------ parameters

@pytest.mark.parametrize("kw, what", [
    ({"units": 3}, "units per device must be an even"), ({"units": 0}, "units"), ({"units": 1}, "units"),
    ({"units": 18}, "units"), ({"units": 2.5}, "units"), ({"units": True}, "units"),
    ({"arrangement": "grid"}, "arrangement"), ({"kind": "nmos"}, "kind"),
    ({"da": "VSS"}, "da=VSS collides with the rail VSS"), ({"sab": "vss"}, "sab=vss collides with the rail"),
    ({"kind": "pfet", "gc": "VDD"}, "gc=VDD collides with the rail VDD"),
    ({"ga": "1x"}, "net ga must be an identifier"), ({"dd": "D D"}, "net dd must be an identifier"),
    ({"db": "S"}, "device B: drain db and source sab"), ({"gd": "SCD", "scd": "SCD"}, "device D: gate gd and source scd"),
    ({"db": "da"}, "differ only in case"), ({"ga": "GND"}, "ground"),
    ({"w": 0.3}, "w=0.3"), ({"l": 20.5}, "l=20.5"), ({"nf": 0}, "nf"),
    ({"w": 20.0, "units": 6, "nf": 4}, "LU.2/LU.3"),
])
def test_bad_parameters_are_named(kit, kw, what):
    v = _values(**kw)
    nets = {k: v[k] for k in NET_PARAMS if k in v}
    with pytest.raises(ParameterError, match=re.escape(what)):
        quad_params(kit, "quad_x", v["kind"], v["w"], v["l"], nf=v["nf"], units=v["units"],
                    arrangement=v["arrangement"], **nets)


def test_unknown_net_parameter_is_named(kit):
    with pytest.raises(ParameterError, match="unknown net parameter sd"):
        quad_params(kit, "q", "nfet", 2.0, 4.0, sd="X")


def test_ties_that_make_circuit_sense_are_taken(kit):
    # the OTA's drains tied across pairs, a diode-connected device, one source net or two
    p = quad_params(kit, "q", "pfet", 2.0, 4.0, dc="DA", ga="DA", scd="SCD")
    assert p.pins == ("DA", "GB", "GC", "GD", "DB", "DD", "S", "SCD", "VDD")


def test_pins_matched_groups_and_names(kit):
    p = quad_params(kit, "q", "nfet", 2.0, 4.0, scd="SCD")
    assert p.pins == ("GA", "GB", "GC", "GD", "DA", "DB", "DC", "DD", "S", "SCD", "VSS")
    (group,) = CELL.matched_groups(p)
    assert group["name"] == "quad" and group["pairs"] == [("A", "B"), ("C", "D")] and group["centroid"] == "common"
    assert group["devices"]["C"] == {"gate": "GC", "drain": "DC", "source": "SCD"}
    base = _values()
    names = {CELL.default_name(CELL.values(base | extra, "t")) for extra in
             ({}, {"scd": "SCD"}, {"da": "X"}, {"arrangement": "row"})}
    assert len(names) == 4
    assert CELL.default_name(CELL.values(base, "t")) == "quad_cc_n_w2_l4_nf1_u2"


def test_notes_give_the_pelgrom_sigma_of_a_pair(kit):
    p = quad_params(kit, "q", "pfet", 2.0, 4.0, units=2)
    # A_VT 12 mV um, 2 units of 2 x 4 um: 12 / sqrt(16) * sqrt(2) = 4.24 mV
    assert abs(pelgrom_sigma_mv(kit, p) - 12 / 4 * 2 ** 0.5) < 1e-9
    assert "4.24 mV" in CELL.notes(kit, p, {})[0]


def test_rows_are_the_asked_arrangements(kit):
    row = quad_params(kit, "q", "nfet", 1.0, 1.0, units=4, arrangement="row")
    assert ["".join(x if x != "dummy" else "x" for x in r) for r in row.rows] == ["xABCDDCBAABCDDCBAx"]
    cc = quad_params(kit, "q", "nfet", 1.0, 1.0, units=4)
    assert ["".join(x if x != "dummy" else "x" for x in r) for r in cc.rows] == ["xABCDABCDx", "xDCBADCBAx"]


# ------------------------------------------------------------ committed xschem views

@pytest.mark.parametrize("cell", DEFAULTS)
def test_committed_xschem_views_are_the_generators(kit, cell):
    p = {v.name: v.params for v in default_variants(kit, cells=["quad"])}[cell]
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == quad_schematic(p)
    assert (ROOT / "xschem" / f"{cell}.sym").read_text() == quad_symbol(p)


@pytest.mark.parametrize("cell", DEFAULTS)
def test_committed_schematic_netlists_in_batch(kit, cell, tmp_path):
    net = xschem_netlist(kit, ROOT / "xschem" / f"{cell}.sch", tmp_path).read_text()
    devices = [ln for ln in net.splitlines() if ln.startswith("XM")]
    dummies = 2 if "row" in cell else 4
    assert len(devices) == 5 and all("m=2" in d for d in devices[:4]) and f"m={dummies}" in devices[4]
    pins = re.search(r"^\.subckt \S+ (.*)$", net, re.M).group(1).split()
    assert set(pins) == {"GA", "GB", "GC", "GD", "DA", "DB", "DC", "DD", "S", "VDD" if "pmos" in cell else "VSS"}


# ------------------------------------------------------------ sign-off at sizes

SIZES = {
    "spec": dict(w=2.0, l=4.0, nf=1, units=2),                              # the spec's default size
    "u4nf2": dict(w=1.0, l=1.0, nf=2, units=4),                             # more units, even fingers
    "split": dict(w=0.42, l=0.5, nf=1, units=2, scd="SCD"),                 # kit minimum, split sources
    "tied": dict(w=1.5, l=2.0, nf=3, units=2, dc="DA"),                     # the OTA's tie: A's and C's drains
}


def _build(kit, tmp: Path, name: str, kind: str, arrangement: str, size: dict) -> tuple[QuadParams, Path, Path]:
    nets = {k: size[k] for k in NET_PARAMS if k in size}
    p = quad_params(kit, name, kind, size["w"], size["l"], nf=size["nf"], units=size["units"],
                    arrangement=arrangement, **nets)
    dev = generate_devices(kit, [p.unit], tmp / "devices")
    gds = tmp / f"{name}.gds"
    write_gds(draw_quad(kit, p, dev), gds)
    sch = tmp / f"{name}.sch"
    sch.write_text(quad_schematic(p))
    (tmp / f"{name}.sym").write_text(quad_symbol(p))
    return p, gds, sch


def _lvs(kit, gds: Path, cell: str, sch: Path, work: Path):
    lay = extract_lvs(kit, gds, cell, work)
    ref = xschem_netlist(kit, sch, work)
    return netgen_lvs(kit, lay, cell, ref, cell, work)


@pytest.mark.parametrize("size", SIZES)
@pytest.mark.parametrize("arrangement", ("cc", "row"))
@pytest.mark.parametrize("kind", ("nfet", "pfet"))
def test_sizes_sign_off(kit, tmp_path, kind, arrangement, size):
    name = f"quad_{arrangement}_{kind[0]}_{size}"
    p, gds, sch = _build(kit, tmp_path, name, kind, arrangement, SIZES[size])
    # the three tool runs side by side, within the cores the run may use (AVID_JOBS)
    with ThreadPoolExecutor(min(3, default_jobs())) as pool:
        k = pool.submit(klayout_drc, kit, gds, name, tmp_path / "k")
        m = pool.submit(magic_drc, kit, gds, name, tmp_path / "m")
        lvs = pool.submit(_lvs, kit, gds, name, sch, tmp_path / "lvs")
        k, m, lvs = k.result(), m.result(), lvs.result()
    assert k.clean and k.categories > 200, k.summary()
    assert m.clean, m.summary()
    assert lvs.clean, lvs.problems
    geo = check_quad_geometry(kit, gds, p)
    assert geo.passed, geo.problems
    assert len(geo.rows) == (2 if arrangement == "cc" else 1)
    assert {(u.fingers, u.finger_widths[0], u.length) for u in geo.units} == {(p.unit.nf, p.unit.w, p.unit.l)}
    # the check's latch-up reach is the layout's, never less (a grid step of rounding aside)
    predicted = latchup_reach(kit, p)
    assert geo.layout.latchup_reach <= predicted + kit.rules.grid
    assert predicted - geo.layout.latchup_reach < 0.25, (predicted, geo.layout.latchup_reach)
    if "dc" not in SIZES[size]:
        # equal straps by construction: the matching report finds the pairs' straps equal
        from avidcells.signoff.matching import matching_report
        rep = matching_report(kit, gds, name, kind, p.rail, CELL.matched_groups(p))
        assert rep.passed, rep.problems


# ------------------------------------------------------------ planted faults

@pytest.fixture(scope="module")
def default_quads(kit, tmp_path_factory) -> dict[str, tuple[QuadParams, Path, Path]]:
    """The spec's default quads, drawn once for the fault tests."""
    tmp = tmp_path_factory.mktemp("quad_defaults")
    out = {}
    for v in default_variants(kit, cells=["quad"]):
        p = v.params
        dev = generate_devices(kit, [p.unit], tmp / "devices")
        gds = tmp / f"{v.name}.gds"
        write_gds(draw_quad(kit, p, dev), gds)
        out[v.name] = (p, gds, ROOT / "xschem" / f"{v.name}.sch")
    return out


@pytest.mark.parametrize("cell", DEFAULTS)
def test_fault_spacing_cut_fails_both_drcs(kit, default_quads, cell, tmp_path):
    """A dummy slipped 0.15 um toward its neighbour: a 0.25 um diffusion gap fails the
    KLayout deck's difftap.3 (0.27) and Magic's drc(full) (diff/tap.15a, 0.30)."""
    p, gds, _ = default_quads[cell]
    bad = faults.spacing_cut(kit, gds, cell, tmp_path / f"{cell}.gds")
    k = klayout_drc(kit, bad, cell, tmp_path)
    m = magic_drc(kit, bad, cell, tmp_path)
    assert not k.clean and "difftap.3" in k.errors, k.summary()
    assert not m.clean and any("15a" in e for e in m.errors), m.summary()


@pytest.mark.parametrize("kind, arrangement", [("pfet", "cc"), ("nfet", "row")])
def test_fault_merged_fingers_passes_lvs_fails_geometry(kit, kind, arrangement, tmp_path):
    """Two fingers of one device drawn as one finger of the same total width: netgen
    merges fingers and passes it; the geometry check reads the unit's fingers."""
    name = f"quad_merged_{kind[0]}"
    p = quad_params(kit, name, kind, 1.0, 1.0, nf=2, units=2, arrangement=arrangement)
    gds = faults.merged_fingers(kit, p, tmp_path / "devices", tmp_path / f"{name}.gds")
    sch = tmp_path / f"{name}.sch"
    sch.write_text(quad_schematic(p))
    (tmp_path / f"{name}.sym").write_text(quad_symbol(p))
    rep = _lvs(kit, gds, name, sch, tmp_path / "lvs")
    assert rep.clean, rep.problems
    geo = check_quad_geometry(kit, gds, p)
    assert not geo.passed
    assert any("with 1 fingers, asked 2" in x for x in geo.problems), geo.problems
    assert any("fingers 2 um wide, asked 1 um" in x for x in geo.problems), geo.problems


@pytest.mark.parametrize("cell", DEFAULTS)
def test_fault_ring_segment_deleted_fails_geometry(kit, default_quads, cell, tmp_path):
    p, gds, _ = default_quads[cell]
    assert check_quad_geometry(kit, gds, p).passed
    bad = faults.delete_ring_segment(kit, gds, cell, tmp_path / f"{cell}.gds")
    geo = check_quad_geometry(kit, bad, p)
    assert not geo.passed and not geo.layout.ring_closed
    assert any("ring" in x for x in geo.problems), geo.problems


def test_geometry_counts_the_units(kit, default_quads):
    p, gds, _ = default_quads["quad_cc_nmos"]
    more = QuadParams(p.name, p.kind, p.unit, p.units + 2, p.arrangement, p.nets)
    rep = check_quad_geometry(kit, gds, more)
    assert not rep.passed and any("expected 4 units, found 2" in x for x in rep.problems), rep.problems


def test_geometry_tells_a_device_by_its_nets(kit, default_quads):
    """The layout of the one-source quad held against a split-source request: C and D's
    units carry the wrong source, so they belong to no device."""
    p, gds, _ = default_quads["quad_row_pmos"]
    nets = tuple((k, "SCD" if k == "scd" else v) for k, v in p.nets)
    rep = check_quad_geometry(kit, gds, QuadParams(p.name, p.kind, p.unit, p.units, p.arrangement, nets))
    assert not rep.passed and any("connections of no device" in x for x in rep.problems), rep.problems


def test_a_quad_past_the_latchup_reach_fails_magic_and_geometry(kit, tmp_path):
    """Why the check refuses it: one drawable step past the tallest finger it accepts
    (13.84 um in the longest two rows of the sweep's edge), drawn anyway, fails Magic's
    LU.3 and the geometry's own latch-up reading; the KLayout deck has no such rule."""
    kw = dict(nf=4, units=6, arrangement="cc", scd="SCD")
    quad_params(kit, "ok", "pfet", 13.84, 4.0, **kw)
    with pytest.raises(ParameterError, match=r"LU\.2/LU\.3.*at most 13\.84 um"):
        quad_params(kit, "tall", "pfet", 13.86, 4.0, **kw)
    nets = tuple((k, "SCD" if k == "scd" else NET_DEFAULTS[k]) for k in NET_PARAMS)
    p = QuadParams("tall", "pfet", Mos("pfet", 13.86, 4.0, 4), 6, "cc", nets)
    gds = tmp_path / "tall.gds"
    write_gds(draw_quad(kit, p, generate_devices(kit, [p.unit], tmp_path / "devices")), gds)
    m = magic_drc(kit, gds, "tall", tmp_path)
    assert not m.clean and set(m.errors) == {"LU.3"}, m.summary()
    assert klayout_drc(kit, gds, "tall", tmp_path).clean
    geo = check_quad_geometry(kit, gds, p)
    assert not geo.passed and any("LU.2/LU.3" in x for x in geo.problems), geo.problems
