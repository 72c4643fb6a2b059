"""Primitive `guard_ring`: the drawing function the mirror and the quad call, and the
ring alone as a registered cell.

Alone, both kinds are clean in both DRC decks at the smallest opening, the OTA-sized
one and the largest the check accepts, with LVS (one pin, one net, no device) and the
geometry check passing; bad sizes are named; a deleted ring segment and a side
without contacts fail the geometry check (neither DRC deck sees them)."""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from avidcells.cells import get_cell
from avidcells.cells.guard_ring import (MAX_SIDE, RAIL, draw_ring, guard_ring, max_short_side, min_opening,
                                        ring_params, ring_schematic)
from avidcells.errors import ParameterError
from avidcells.layout import Canvas, write_gds
from avidcells.signoff import CHECKS, extract_lvs, klayout_drc, magic_drc, netgen_lvs, xschem_netlist
from avidcells.sweep import Point, run_point
from avidcells.tools import run

sys.path.insert(0, str(Path(__file__).parent))
from cases import ring_faults  # noqa: E402

CELL = get_cell("guard_ring")


def _ring(kit, kind: str, inner: kdb.DBox):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(f"ring_{kind}")
    c = Canvas(kit, ly, top)
    return ly, top, guard_ring(c, kind, inner)


@pytest.mark.parametrize("kind", ("ptap", "ntap"))
def test_ring_alone_is_clean(kit, kind, tmp_path):
    ly, top, ring = _ring(kit, kind, kdb.DBox(0, 0, 12, 5))
    gds = tmp_path / "ring.gds"
    write_gds(ly, gds)
    assert klayout_drc(kit, gds, top.name, tmp_path).clean
    assert magic_drc(kit, gds, top.name, tmp_path).clean
    assert ring.outer.width() == pytest.approx(12 + 2 * kit.rules.tap_width)
    if kind == "ntap":
        assert ring.well is not None and (ring.well & ring.outer) == ring.outer


def test_ring_sides_are_its_metal(kit):
    _, _, ring = _ring(kit, "ptap", kdb.DBox(0, 0, 10, 4))
    assert ring.side("bottom").height() == pytest.approx(kit.rules.tap_width)
    assert ring.side("left").width() == pytest.approx(kit.rules.tap_width)


def test_bad_rings_are_named(kit):
    with pytest.raises(ParameterError, match="kind"):
        _ring(kit, "xtap", kdb.DBox(0, 0, 10, 4))
    with pytest.raises(ParameterError, match="smaller than"):
        _ring(kit, "ptap", kdb.DBox(0, 0, 0.3, 4))


# --- the ring alone, as a cell ----------------------------------------------------------

def _sizes(kit):
    """Smallest opening, the OTA-sized quad's, the largest the check accepts (each kind)."""
    lo, short = min_opening(kit), max_short_side(kit)
    return [(lo, lo), (20.0, 12.0), (MAX_SIDE, short)]


@pytest.fixture(scope="module")
def signed_off(kit, tmp_path_factory):
    """Every size of each kind built and checked by the sweep's own runner: layout, the
    KLayout deck, Magic drc(full), LVS, geometry."""
    out = tmp_path_factory.mktemp("rings")
    results = {}
    for kind in RAIL:
        for width, height in _sizes(kit):
            values = {"kind": kind, "width": width, "height": height}
            point = Point(CELL.name, CELL.default_name(values), values, "test")
            results[(kind, width, height)] = run_point(point, str(out / point.name))
    return results


@pytest.mark.parametrize("kind", tuple(RAIL))
@pytest.mark.parametrize("size", ("smallest", "quad", "largest"))
def test_the_ring_alone_signs_off_at_every_size(kit, signed_off, kind, size):
    width, height = _sizes(kit)[("smallest", "quad", "largest").index(size)]
    r = signed_off[(kind, width, height)]
    assert r.clean, r.failures()
    assert set(r.checks) >= set(CHECKS)
    lvs = r.checks["lvs"]["summary"]
    assert "clean, 0 devices, 1 nets" in lvs and "Magic's extraction" in lvs, lvs


def test_the_ring_alone_has_its_rail_pin_and_no_device(kit):
    for kind, rail in RAIL.items():
        p = ring_params(kit, f"r_{kind}", kind, 6.0, 4.0)
        assert p.rail == rail and CELL.devices(p) == [] and CELL.views == ()
        assert f"lab={rail}" in ring_schematic(p) and "C {sky130_fd_pr" not in ring_schematic(p)
        ly = draw_ring(kit, p)
        pins = [s.text_string for s in ly.top_cell().shapes(ly.layer(*kit.layer("met1").pin_purpose)).each()
                if s.is_text()]
        assert pins == [rail]


@pytest.mark.parametrize("values, message", [
    ({"kind": "xtap", "width": 5, "height": 5}, r"kind must be one of ptap, ntap, got 'xtap'"),
    ({"kind": "ptap", "width": 5.005, "height": 5}, r"width 5.005 um is off the 0.01 um grid"),
    ({"kind": "ptap", "width": 5, "height": 0.5}, r"height 0.5 um is outside 0.68 .. 100 um"),
    ({"kind": "ntap", "width": 100.01, "height": 5}, r"width 100.01 um is outside 0.68 .. 100 um"),
    ({"kind": "ntap", "width": 40, "height": 30}, r"shorter side at most 29.7 um"),
])
def test_bad_parameters_are_named(kit, values, message):
    with pytest.raises(ParameterError, match=message) as e:
        CELL.check(kit, "ring_x", CELL.values(values, "test"))
    # one line naming where: the variant (its check) or the source of the values (their parsing)
    msg = str(e.value)
    assert ("ring_x" in msg or msg.startswith("test: ")) and "\n" not in msg, msg


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter 'w' \(cell guard_ring takes kind, width, height\)"):
        CELL.values({"kind": "ptap", "w": 5, "height": 5}, "test")


def test_the_largest_opening_keeps_the_middle_within_latch_up_reach(kit):
    r = kit.rules
    short = max_short_side(kit)
    # the middle of the opening to the nearest contact's centre, on the ring's centre line
    assert short / 2 + r.tap_width / 2 <= r.latchup_tap_distance
    with pytest.raises(ParameterError):
        ring_params(kit, "too_wide", "ptap", short + 0.01, short + 0.01)


# --- faults ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=tuple(RAIL))
def good_ring(kit, tmp_path_factory, request):
    p = ring_params(kit, f"ring_{request.param}", request.param, 8.0, 5.0)
    gds = tmp_path_factory.mktemp("good") / f"{p.name}.gds"
    write_gds(draw_ring(kit, p), gds)
    assert CELL.geometry(kit, gds, p).passed
    return p, gds


def test_a_deleted_ring_segment_fails_the_geometry_not_the_drc(kit, good_ring, tmp_path):
    """The ring with a segment cut out is a legal U of tap: both DRC decks pass it (they
    have no rule that a ring be closed); the geometry check names it."""
    p, gds = good_ring
    bad = ring_faults.delete_ring_segment(kit, gds, p.name, tmp_path / "open.gds", side="right")
    chk = CELL.geometry(kit, bad, p)
    assert not chk.passed and "no closed tap ring" in chk.summary and "OPEN" in chk.summary
    assert klayout_drc(kit, bad, p.name, tmp_path).clean
    assert magic_drc(kit, bad, p.name, tmp_path).clean


@pytest.mark.parametrize("side", ("right", "top"))
def test_contacts_missing_along_a_side_fail_the_geometry(kit, good_ring, tmp_path, side):
    p, gds = good_ring
    bad = ring_faults.ring_contacts_missing(kit, gds, p.name, tmp_path / "bare.gds", side=side)
    chk = CELL.geometry(kit, bad, p)
    assert not chk.passed
    assert f"ring's {side} side has no licon" in chk.summary and f"ring's {side} side has no mcon" in chk.summary


def _lvs(kit, gds, p, sch_text, work):
    work.mkdir(parents=True, exist_ok=True)
    sch = work / f"{p.name}.sch"
    sch.write_text(sch_text)
    lay = extract_lvs(kit, gds, p.name, work)
    return netgen_lvs(kit, lay, p.name, xschem_netlist(kit, sch, work), p.name, work)


def test_netgen_compares_no_circuit_without_devices(kit, good_ring, tmp_path):
    """Why the ring's LVS is not netgen's: given the ring's two netlists, netgen says it
    checked nothing.  The comparison of pins and nets is then made from Magic's nets."""
    p, gds = good_ring
    lay = extract_lvs(kit, gds, p.name, tmp_path)
    sch = tmp_path / f"{p.name}.sch"
    sch.write_text(ring_schematic(p))
    ref = xschem_netlist(kit, sch, tmp_path)
    out = tmp_path / "netgen.out"
    run(["netgen", "-batch", "lvs", f"{lay} {p.name}", f"{ref} {p.name}", str(kit.path("netgen_setup")),
         str(out)], cwd=tmp_path, log="netgen")
    assert "has no elements and/or nodes.  Not checked." in out.read_text()


def test_the_rings_lvs_fails_on_a_wrong_pin_and_on_a_stray_net(kit, good_ring, tmp_path):
    p, gds = good_ring
    wrong = ring_schematic(p).replace(f"lab={p.rail}", "lab=VXX")
    rep = _lvs(kit, gds, p, wrong, tmp_path / "wrong")
    assert not rep.clean and f"pins differ: layout ['{p.rail}'] vs schematic ['VXX']" in rep.summary()
    # a piece of metal 1 inside the ring that reaches no pin is a net the schematic lacks
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*kit.layer("met1").drawing)).insert(kdb.DBox(3, 2, 4, 3))
    stray = tmp_path / "stray.gds"
    write_gds(ly, stray)
    rep = _lvs(kit, stray, p, ring_schematic(p), tmp_path / "stray")
    assert not rep.clean and "reaches no pin" in rep.summary(), rep.summary()
