"""Primitive `strap`: a wire sized for its current by the kit's electromigration limits.

strap() draws the width max(minimum, current / limit) with enough cuts where an end
changes layer; the strap alone is clean in both DRC decks on each layer at several
currents, straight and L-shaped; its LVS checks its ends are one net; its geometry
check fails a strap narrower than its current needs, an end short of cuts, and a
strap cut in two (which LVS fails too); bad parameters are named."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from avidcells.cells import get_cell
from avidcells.cells.strap import (MAX_WIDTH, STRAP_LAYERS, current_density, cut_of, cuts_needed, draw_strap,
                                   min_width, steps_between, strap, strap_params, strap_schematic, strap_width)
from avidcells.errors import ParameterError
from avidcells.layout import Canvas, write_gds
from avidcells.signoff import CHECKS, extract_lvs, klayout_drc, magic_drc, netgen_lvs, xschem_netlist
from avidcells.sweep import Point, run_point

sys.path.insert(0, str(Path(__file__).parent))
from cases import ring_faults  # noqa: E402

CELL = get_cell("strap")


# --- the kit's limits and the sizes they give ---------------------------------------------

def test_the_kits_current_limits(kit):
    r = kit.rules
    # the kit's LEF: 2.8 mA/um on metal 1 and 2, 0.36 mA per mcon, 0.29 mA per via (Tj 90 C)
    assert (r.em_dc_met1, r.em_dc_met2, r.em_dc_mcon, r.em_dc_via) == (2.8e-3, 2.8e-3, 0.36e-3, 0.29e-3)
    # li1 is not stated: our estimate must be tighter than every stated per-width limit
    assert r.em_dc_li1 < min(r.em_dc_met1, r.em_dc_met2)


@pytest.mark.parametrize("layer", STRAP_LAYERS)
@pytest.mark.parametrize("current", (1e-7, 1e-4, 1e-3, 1e-2))
def test_width_follows_the_current_and_the_minimum(kit, layer, current):
    w = strap_width(kit, layer, current)
    need = max(min_width(kit, layer), current / current_density(kit, layer))
    step = 2 * kit.rules.grid
    assert need <= w < need + step + 1e-9
    assert abs(w / step - round(w / step)) < 1e-6


def test_cut_counts_follow_the_current(kit):
    via = cut_of(kit, "met1", "met2")
    assert cuts_needed(kit, via, 1e-6) == 1
    assert cuts_needed(kit, via, 0.29e-3) == 1
    assert cuts_needed(kit, via, 0.30e-3) == 2
    assert cuts_needed(kit, via, 2e-3) == math.ceil(2e-3 / kit.rules.em_dc_via)
    assert [c for c in steps_between("li1", "met2")] == [("li1", "met1"), ("met1", "met2")]


# --- the strap alone, signed off ------------------------------------------------------------

POINTS = [
    dict(layer="li1", length=5.0, current=1e-6, end_layer="same"),
    dict(layer="li1", length=10.0, current=5e-4, end_layer="met2"),
    dict(layer="li1", length=60.0, current=16e-3, end_layer="met1"),
    dict(layer="met1", length=20.0, current=1e-6, end_layer="same"),
    dict(layer="met1", length=20.0, current=1e-3, end_layer="li1"),
    dict(layer="met1", length=60.0, current=56e-3, end_layer="met2"),
    dict(layer="met2", length=1.0, current=1e-6, end_layer="met1"),
    dict(layer="met2", length=40.0, current=2e-3, end_layer="met1"),
    dict(layer="met2", length=200.0, current=20e-3, end_layer="same"),
]


@pytest.fixture(scope="module")
def signed_off(tmp_path_factory):
    out = tmp_path_factory.mktemp("straps")
    results = []
    for values in POINTS:
        point = Point(CELL.name, CELL.default_name(values), values, "test")
        results.append(run_point(point, str(out / point.name)))
    return results


@pytest.mark.parametrize("i", range(len(POINTS)), ids=lambda i: CELL.default_name(POINTS[i]))
def test_the_strap_alone_signs_off(signed_off, i):
    r = signed_off[i]
    assert r.clean, r.failures()
    assert set(r.checks) >= set(CHECKS)
    assert "clean, 0 devices, 1 nets" in r.checks["lvs"]["summary"]


@pytest.mark.parametrize("bend", ("xy", "yx"))
def test_an_l_shaped_strap_with_layer_changes_is_clean(kit, tmp_path, bend):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("l_strap")
    c = Canvas(kit, ly, top)
    s = strap(c, "met1", kdb.DPoint(0, 0), kdb.DPoint(12, 8), 3e-3, ends=("met2", "li1"), bend=bend)
    assert len(s.points) == 3 and s.pads[0] is not None and s.pads[1] is not None
    assert s.cuts[0]["via"] >= cuts_needed(kit, cut_of(kit, "met1", "met2"), 3e-3)
    assert s.cuts[1]["mcon"] >= cuts_needed(kit, cut_of(kit, "li1", "met1"), 3e-3)
    gds = tmp_path / "l.gds"
    write_gds(ly, gds)
    assert klayout_drc(kit, gds, top.name, tmp_path).clean
    assert magic_drc(kit, gds, top.name, tmp_path).clean
    m1 = kdb.Region(top.shapes(ly.layer(*kit.layer("met1").drawing))).merged()
    assert m1.count() == 1 and m1.width_check(round(s.width / ly.dbu)).is_empty()


def test_strap_refuses_what_it_cannot_draw(kit):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = Canvas(kit, ly, ly.create_cell("t"))
    with pytest.raises(ParameterError, match="strap layer must be one of li1, met1, met2, got 'met3'"):
        strap(c, "met3", kdb.DPoint(0, 0), kdb.DPoint(5, 0), 1e-6)
    with pytest.raises(ParameterError, match=r"strap p2 \(5.002, 0\) is off the 0.005 um grid"):
        strap(c, "met1", kdb.DPoint(0, 0), kdb.DPoint(5.002, 0), 1e-6)
    with pytest.raises(ParameterError, match="has no length"):
        strap(c, "met1", kdb.DPoint(1, 1), kdb.DPoint(1, 1), 1e-6)
    with pytest.raises(ParameterError, match="current must be a positive number of A, got -1"):
        strap(c, "met1", kdb.DPoint(0, 0), kdb.DPoint(5, 0), -1)


# --- parameters ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    (dict(layer="met4", length=5, current=1e-6), r"layer must be one of li1, met1, met2, got 'met4'"),
    (dict(layer="met1", length=5.005, current=1e-6), r"length 5.005 um is off the 0.01 um grid"),
    (dict(layer="met1", length=0.5, current=1e-6), r"length 0.5 um is outside 1 .. 200 um"),
    (dict(layer="met1", length=201, current=1e-6), r"length 201 um is outside 1 .. 200 um"),
    (dict(layer="li1", length=50, current=17e-3),
     r"0.017 A needs li1 21.25 um wide, over the 20 um a strap may be: at most 0.016 A on li1"),
    (dict(layer="met1", length=20, current=0), r"current must be positive, got 0"),
    (dict(layer="met1", length=20, current=1e-3, end_layer="poly"), r"end_layer must be one of same, li1"),
    (dict(layer="met1", length=20, current=1e-3, end_layer="met1"), r"end_layer met1 is the strap's own layer: say same"),
    (dict(layer="met1", length=1.0, current=56e-3, end_layer="met2"),
     r"length 1 um is outside 40 .. 200 um \(its end pads and one width between them"),
])
def test_bad_parameters_are_named(kit, values, message):
    with pytest.raises(ParameterError, match=message) as e:
        CELL.check(kit, "strap_x", CELL.values(values, "test"))
    msg = str(e.value)
    assert ("strap_x" in msg or msg.startswith("test: ")) and "\n" not in msg, msg


def test_the_widest_strap_is_the_limit(kit):
    for layer in STRAP_LAYERS:
        most = MAX_WIDTH * current_density(kit, layer)
        strap_params(kit, "ok", layer, 60.0, most)
        with pytest.raises(ParameterError):
            strap_params(kit, "too_much", layer, 60.0, most * 1.01)


# --- faults ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def good_strap(kit, tmp_path_factory):
    p = strap_params(kit, "strap_good", "met2", 20.0, 2e-3, "met1")
    gds = tmp_path_factory.mktemp("good") / f"{p.name}.gds"
    write_gds(draw_strap(kit, p), gds)
    assert CELL.geometry(kit, gds, p).passed
    return p, gds


def test_a_strap_narrower_than_its_current_needs_fails_the_geometry(kit, good_strap, tmp_path):
    p, gds = good_strap
    bad = ring_faults.narrow_strap(kit, gds, p.name, tmp_path / "narrow.gds", "met2", 0.1)
    chk = CELL.geometry(kit, bad, p)
    assert not chk.passed and "met2 narrower than the 0.72 um that 0.002 A needs" in chk.summary, chk.summary


def test_an_end_short_of_vias_fails_the_geometry(kit, good_strap, tmp_path):
    p, gds = good_strap
    bad = ring_faults.strap_cuts_missing(kit, gds, p.name, tmp_path / "cuts.gds", "via", keep=1)
    chk = CELL.geometry(kit, bad, p)
    assert not chk.passed and "end of the strap: 1 via where 0.002 A needs 7" in chk.summary, chk.summary


def test_a_strap_cut_in_two_fails_the_geometry_and_lvs(kit, good_strap, tmp_path):
    p, gds = good_strap
    e = ring_faults.Edited(kit, gds, p.name)
    e.cut(("met2",), kdb.DBox(p.length / 2 - 0.5, -1, p.length / 2 + 0.5, 1))
    bad = e.save(tmp_path / "open.gds")
    chk = CELL.geometry(kit, bad, p)
    assert not chk.passed and "met2 is 2 pieces" in chk.summary
    sch = tmp_path / f"{p.name}.sch"
    sch.write_text(strap_schematic(p))
    lay = extract_lvs(kit, bad, p.name, tmp_path)
    rep = netgen_lvs(kit, lay, p.name, xschem_netlist(kit, sch, tmp_path), p.name, tmp_path)
    assert not rep.clean and "pin A is 2 separate nets in the layout" in rep.summary(), rep.summary()
