"""Sign-off units: each check passes a good cell and fails a cell with one planted fault.

The test layout is a lone guarded nfet from the kit's generator with pins (tests/cases/
dut_layout.py), built into tmp folders; nothing here is a committed GDS.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.rdb as rdb
import pytest

from avidcells.errors import ParameterError, ToolError
from avidcells.kit import Kit, load_kit
from avidcells.signoff import (SignoffError, extract_lvs, extract_rc, klayout_drc, magic_drc,
                               netgen_lvs, xschem_netlist)
from avidcells.signoff.drc import parse_magic_drc, read_lyrdb
from avidcells.signoff.extract import check_rc_netlist, check_style_switched
from avidcells.signoff.lvs import read_netgen
from cases.dut_layout import CELL, DUT_L, DUT_W, build_dut, generate_guarded_nfet
from cases.dut_schematic import plain_spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> Kit:
    return load_kit()


@pytest.fixture(scope="session")
def device_gds(kit: Kit, tmp_path_factory) -> Path:
    return generate_guarded_nfet(kit, DUT_W, DUT_L, tmp_path_factory.mktemp("device"))


@pytest.fixture(scope="session")
def layout_spice(kit: Kit, device_gds: Path, tmp_path_factory) -> Path:
    run = tmp_path_factory.mktemp("lvs_layout")
    gds = build_dut(kit, device_gds, run / "dut.gds")
    return extract_lvs(kit, gds, CELL, run)


def _gds(kit: Kit, device_gds: Path, tmp_path: Path, **kw) -> Path:
    return build_dut(kit, device_gds, tmp_path / "dut.gds", **kw)


# ---------------------------------------------------------------- DRC

def test_clean_cell_passes_klayout_and_magic(kit, device_gds, tmp_path):
    # the met1 pair exactly at the minimum spacing: the limit itself is legal
    gds = _gds(kit, device_gds, tmp_path, met1_gap=kit.rules.met1_space)
    k = klayout_drc(kit, gds, CELL, tmp_path)
    assert k.categories > 100, k.summary()   # the deck's groups really ran
    assert k.clean and k.total == 0 and k.errors == {}, k.summary()
    assert k.require_clean() is k
    m = magic_drc(kit, gds, CELL, tmp_path)
    assert m.clean and m.total == 0 and m.errors == {}, m.summary()
    assert m.deck == "drc(full)"


def test_planted_met1_spacing_fails_klayout_with_that_rule_only(kit, device_gds, tmp_path):
    gap = round(kit.rules.met1_space - 0.04, 3)      # 0.10 um
    gds = _gds(kit, device_gds, tmp_path, met1_gap=gap)
    k = klayout_drc(kit, gds, CELL, tmp_path)
    assert not k.clean
    assert k.errors == {"m1.2": 1}, k.summary()
    assert k.total == 1 and k.categories > 100
    with pytest.raises(SignoffError, match=r"m1\.2"):
        k.require_clean()


def test_planted_met1_spacing_fails_magic(kit, device_gds, tmp_path):
    gds = _gds(kit, device_gds, tmp_path, met1_gap=round(kit.rules.met1_space - 0.04, 3))
    m = magic_drc(kit, gds, CELL, tmp_path)
    assert not m.clean
    assert set(m.errors) == {"met1.2"}, m.summary()
    assert m.total > 0
    with pytest.raises(SignoffError, match=r"met1\.2"):
        m.require_clean()


def test_report_without_categories_is_a_failure(tmp_path):
    # what the deck writes when its rule groups are off: no categories, no items
    db = rdb.ReportDatabase("empty")
    db.top_cell_name = CELL
    path = tmp_path / "empty.lyrdb"
    db.save(str(path))
    rep = read_lyrdb(path, CELL)
    assert rep.categories == 0 and rep.total == 0 and rep.errors == {}
    assert not rep.clean
    assert "nothing was checked" in rep.summary()
    with pytest.raises(SignoffError):
        rep.require_clean()


def test_lyrdb_counts_per_rule(tmp_path):
    db = rdb.ReportDatabase("two rules")
    db.top_cell_name = CELL
    cell = db.create_cell(CELL)
    cats = {name: db.create_category(name) for name in ("m1.2", "li.3", "ct.1")}
    for name, n in (("m1.2", 3), ("li.3", 1)):
        for _ in range(n):
            db.create_item(cell.rdb_id(), cats[name].rdb_id())
    path = tmp_path / "two.lyrdb"
    db.save(str(path))
    rep = read_lyrdb(path, CELL)
    assert rep.categories == 3 and rep.errors == {"m1.2": 3, "li.3": 1} and rep.total == 4
    with pytest.raises(ToolError, match="not other"):
        read_lyrdb(path, "other")


def test_magic_report_is_clean_only_with_no_rules_and_no_tiles(tmp_path):
    log = tmp_path / "x.log"
    ok = "AVID-DRC-STYLE drc(full)\nAVID-DRC-TILES 0\n"
    assert parse_magic_drc(ok, CELL, log).clean
    tiles_only = parse_magic_drc("AVID-DRC-STYLE drc(full)\nAVID-DRC-TILES 3\n", CELL, log)
    assert not tiles_only.clean
    rule_only = parse_magic_drc(ok + "AVID-DRC-RULE 2 Metal1 spacing < 0.14um (met1.2)\n", CELL, log)
    assert not rule_only.clean and rule_only.errors == {"met1.2": 2}
    with pytest.raises(ToolError):
        parse_magic_drc("AVID-DRC-STYLE drc(fast)\nAVID-DRC-TILES 0\n", CELL, log)
    with pytest.raises(ToolError):
        parse_magic_drc("", CELL, log)


def test_magic_drc_of_a_missing_cell_is_a_tool_error(kit, device_gds, tmp_path):
    # Magic's `load` would make an empty cell of that name and call it clean
    gds = _gds(kit, device_gds, tmp_path)
    with pytest.raises(ToolError, match="not in"):
        magic_drc(kit, gds, "no_such_cell", tmp_path)


# ---------------------------------------------------------------- LVS

def test_layout_netlist_has_the_pins(layout_spice):
    text = layout_spice.read_text()
    sub = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    assert sub and sorted(sub.group(1).split()) == ["B", "D", "G", "S"]


def test_lvs_against_matching_plain_spice_is_clean(kit, layout_spice, tmp_path):
    sch = plain_spice(kit, tmp_path / "sch.spice")
    rep = netgen_lvs(kit, layout_spice, CELL, sch, CELL, tmp_path)
    assert rep.clean, rep.summary()
    cell = kit.device("nfet").cell
    assert rep.devices == ({cell: 1}, {cell: 1}) and rep.nets == (4, 4)
    assert rep.require_clean() is rep


def test_lvs_w_two_percent_off_is_a_property_problem(kit, layout_spice, tmp_path):
    sch = plain_spice(kit, tmp_path / "sch.spice", w=round(DUT_W * 1.02, 3))
    rep = netgen_lvs(kit, layout_spice, CELL, sch, CELL, tmp_path)
    assert not rep.clean
    # netgen still says "Circuits match uniquely." here; the property must fail it
    assert "match uniquely" in rep.result
    assert any(p.startswith("property w:") and f"{DUT_W * 1.02:g}" in p and "M1" in p
               for p in rep.problems), rep.problems
    with pytest.raises(SignoffError, match="property w"):
        rep.require_clean()


def test_lvs_missing_device_fails(kit, layout_spice, tmp_path):
    sch = plain_spice(kit, tmp_path / "sch.spice", extra_device=True)
    rep = netgen_lvs(kit, layout_spice, CELL, sch, CELL, tmp_path)
    assert not rep.clean
    assert any(p.startswith("devices 1 vs 2") for p in rep.problems), rep.problems


def test_lvs_renamed_pin_fails(kit, device_gds, tmp_path):
    gds = build_dut(kit, device_gds, tmp_path / "dut.gds", pins={"D": "DRAIN"})
    lay = extract_lvs(kit, gds, CELL, tmp_path)
    sch = plain_spice(kit, tmp_path / "sch.spice")
    rep = netgen_lvs(kit, lay, CELL, sch, CELL, tmp_path)
    assert not rep.clean
    assert any(p.startswith("pins differ") for p in rep.problems), rep.problems


def test_netgen_final_result_text_is_also_required(tmp_path):
    dev = [["nfet", 1]]
    record = {"name": [CELL, CELL], "devices": [dev, dev], "nets": [4, 4], "badnets": [],
              "badelements": [], "pins": [["D", "G"], ["D", "G"]]}
    js, out = tmp_path / "r.json", tmp_path / "r.out"
    js.write_text(json.dumps([record]))
    out.write_text("Final result: Circuits match uniquely.\n")
    assert read_netgen(js, out, CELL, CELL).clean
    out.write_text("Final result: Circuits match uniquely.\nProperty errors were found.\n")
    rep = read_netgen(js, out, CELL, CELL)
    assert not rep.clean and rep.problems[0].startswith("netgen final result")
    out.write_text("Final result: Netlists do not match.\n")
    assert not read_netgen(js, out, CELL, CELL).clean
    js.write_text(json.dumps([{"pins": [["1"], ["1"]]}]))       # no record with a name
    out.write_text("Final result: Circuits match uniquely.\n")
    assert "netgen compared no cell" in read_netgen(js, out, CELL, CELL).problems
    out.write_text("netgen stopped before comparing\n")
    with pytest.raises(ToolError, match="no final result"):
        read_netgen(js, out, CELL, CELL)


def test_label_only_layout_gets_ports(kit, device_gds, tmp_path):
    gds = build_dut(kit, device_gds, tmp_path / "dut.gds", labels_only=True)
    lay = extract_lvs(kit, gds, CELL, tmp_path)
    sub = re.search(rf"^\.subckt {CELL} (.*)$", lay.read_text(), re.M)
    assert sub and sorted(sub.group(1).split()) == ["B", "D", "G", "S"]
    assert "AVID-LVS-PORTS-MADE" in (tmp_path / "lvs_extract" / "extract_lvs.log").read_text()


def test_extract_lvs_of_a_missing_cell_is_a_tool_error(kit, device_gds, tmp_path):
    gds = _gds(kit, device_gds, tmp_path)
    with pytest.raises(ToolError, match="not in"):
        extract_lvs(kit, gds, "no_such_cell", tmp_path)


def test_netgen_with_a_missing_cell_is_a_tool_error(kit, layout_spice, tmp_path):
    sch = plain_spice(kit, tmp_path / "sch.spice")
    with pytest.raises(ToolError, match="no report"):
        netgen_lvs(kit, layout_spice, "no_such_cell", sch, CELL, tmp_path)


def test_xschem_hierarchical_schematic_matches_layout(kit, layout_spice, tmp_path):
    net = xschem_netlist(kit, CASES / "xschem" / f"{CELL}.sch", tmp_path)
    text = net.read_text()
    assert ".subckt avid_tunit" in text and "IS MISSING" not in text
    assert (tmp_path / "xschem_home" / ".xschem").is_dir()   # HOME was the run's own
    rep = netgen_lvs(kit, layout_spice, CELL, net, CELL, tmp_path)
    assert rep.clean, rep.summary()


def test_xschem_missing_symbol_is_a_tool_error(kit, tmp_path):
    src = (CASES / "xschem" / "avid_tunit.sch").read_text()
    bad = tmp_path / "sch" / "broken.sch"
    bad.parent.mkdir()
    bad.write_text(src.replace("nfet_g5v0d10v5.sym", "nfet_g5v0d10v5_nosuch.sym"))
    with pytest.raises(ToolError, match="lacks symbols"):
        xschem_netlist(kit, bad, tmp_path / "run")


# ---------------------------------------------------------------- RC extraction

def _caps(spice: Path) -> dict[frozenset[str], float]:
    caps = {}
    for line in spice.read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("C") and len(w) >= 4:
            caps[frozenset(w[1:3])] = float(w[3].rstrip("f"))
    return caps


def test_rc_corner_style_changes_coupling_c(kit, device_gds, tmp_path):
    gds = _gds(kit, device_gds, tmp_path)
    nom = extract_rc(kit, gds, CELL, "ngspice()", tmp_path)
    hi = extract_rc(kit, gds, CELL, "ngspice(hrhc)", tmp_path)
    assert nom.name == f"{CELL}_ngspice.spice" and hi.name == f"{CELL}_ngspice_hrhc.spice"
    c_nom, c_hi = _caps(nom), _caps(hi)
    pair = frozenset({"D", "G"})     # gate-to-drain coupling, two signal nets
    assert pair in c_nom and pair in c_hi
    assert c_hi[pair] > c_nom[pair] * 1.05, (c_nom[pair], c_hi[pair])
    assert re.search(r"^R\d+ ", hi.read_text(), re.M)


def test_unknown_style_is_rejected_before_magic(kit, device_gds, tmp_path):
    gds = _gds(kit, device_gds, tmp_path)
    with pytest.raises(ParameterError, match="unknown extraction style"):
        extract_rc(kit, gds, CELL, "ngspice(xyz)", tmp_path)
    assert not list(tmp_path.glob("pex_*"))


def test_style_switch_and_netlist_checks(kit, tmp_path):
    check_style_switched('Extraction style is now "ngspice(hrhc)"\n', "ngspice(hrhc)")
    with pytest.raises(ToolError, match="did not switch"):
        check_style_switched('Extraction style is now "ngspice()"\n', "ngspice(hrhc)")
    net = tmp_path / "n.spice"
    dev = kit.device("nfet").cell
    net.write_text(f".subckt T A B\nX0 A B A B {dev} w=1 l=1\nC0 A B 1f\n.ends\n")
    with pytest.raises(ToolError, match="resistors"):
        check_rc_netlist(net, "T", [dev])
    net.write_text(f".subckt T A B\nX0 A B A B {dev} w=1 l=1\nR0 A B 1\nC0 A B 1f\n.ends\n")
    check_rc_netlist(net, "T", [dev])
