"""The area estimate of a block from its primitives' measured boxes (avidcells/estimate.py).

Layouts are drawn into pytest's own folders; the unit devices come from the flow's
device cache (build/cache/devices, or $AVID_CACHE), except where a test plants a
primitive that must fail, which gets a device folder of its own.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from avidcells.cells import get_cell
from avidcells.cells.mirror import MirrorParams, mirror_params
from avidcells.cells.ota_sym import ota_schematic
from avidcells.cells.quad import quad_params
from avidcells.devices import Mos
from avidcells.errors import AvidError, ParameterError
from avidcells.estimate import (OTA_EXTRACTOR, ROUTING_FACTOR, ROUTING_REASON, Primitive, device_folder,
                                estimate_area, ota_area_estimate)
from avidcells.layout import write_gds
from avidcells.magic import generate_devices
from avidcells.variants import default_variants

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def mirrors(kit) -> dict:
    """The default mirrors of spec/mirror.yaml, by variant name."""
    return {v.name: v.params for v in default_variants(kit, cells=["mirror"])}


@pytest.fixture(scope="module")
def ota(kit):
    return next(v for v in default_variants(kit, cells=["ota_sym"]) if v.name == "ota_sym").params


def own_box(kit, cell_name: str, params, folder: Path) -> float:
    """The primitive's bounding box (um2), drawn here without the estimate's help."""
    cell = get_cell(cell_name)
    dev = generate_devices(kit, cell.devices(params), device_folder(folder))
    gds = folder / "own" / f"{params.name}.gds"
    write_gds(cell.layout(kit, params, dev), gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(params.name).dbbox()
    return box.width() * box.height()


def one_line(e: pytest.ExceptionInfo) -> str:
    text = str(e.value)
    assert "\n" not in text.strip(), text
    return text


# --- one primitive, two, both orders -------------------------------------------------------

def test_one_default_mirror_is_its_own_box(kit, mirrors, tmp_path):
    """One primitive alone is its own layout: the estimate is its bounding box, factor 1."""
    p = mirrors["mirror_nmos"]
    est = estimate_area(kit, [Primitive("mirror", p)], tmp_path / "est")
    box = own_box(kit, "mirror", p, tmp_path)
    assert est.factor == 1.0
    assert est.area_um2 == pytest.approx(box, rel=1e-12)
    assert est.largest == p.name
    (m,) = est.primitives
    u = p.unit
    # n outputs and the reference active, the two dummies apart
    assert m.units == p.n + 1 and m.dummies == 2
    assert m.gate_um2 == pytest.approx((p.n + 1) * u.w * u.l * u.nf, rel=1e-9)
    assert m.dummy_gate_um2 == pytest.approx(2 * u.w * u.l * u.nf, rel=1e-9)
    assert m.gds.is_file() and (tmp_path / "est") in m.gds.parents


def test_two_primitives_sum_times_the_factor(kit, mirrors, tmp_path):
    a, b = mirrors["mirror_nmos"], mirrors["mirror_pmos"]
    alone = {p.name: estimate_area(kit, [Primitive("mirror", p)], tmp_path / p.name).area_um2 for p in (a, b)}
    est = estimate_area(kit, [Primitive("mirror", a), Primitive("mirror", b)], tmp_path / "both")
    assert est.factor == ROUTING_FACTOR and est.reason == ROUTING_REASON
    assert est.parts_um2 == pytest.approx(alone[a.name] + alone[b.name], rel=1e-12)
    assert est.area_um2 == pytest.approx(ROUTING_FACTOR * (alone[a.name] + alone[b.name]), rel=1e-12)
    assert {p.label: p.box_um2 for p in est.primitives} == pytest.approx(alone, rel=1e-12)


def test_unequal_primitives_in_both_orders(kit, tmp_path):
    small = mirror_params(kit, "small_mirror", "nfet", 1.0, 2.0, n=1)
    big = quad_params(kit, "big_quad", "pfet", 4.0, 10.0, units=2, arrangement="cc")
    one = estimate_area(kit, [Primitive("mirror", small), Primitive("quad", big)], tmp_path / "ab")
    two = estimate_area(kit, [Primitive("quad", big), Primitive("mirror", small)], tmp_path / "ba")
    assert one.area_um2 == two.area_um2
    assert one.largest == two.largest == "big_quad"
    boxes = {p.label: p.box_um2 for p in one.primitives}
    assert boxes["big_quad"] > 2 * boxes["small_mirror"]
    assert {p.label: p.box_um2 for p in two.primitives} == boxes
    assert one.share("big_quad") == pytest.approx(boxes["big_quad"] / sum(boxes.values()))


# --- what fails, and how -------------------------------------------------------------------

def test_a_primitive_that_cannot_be_built_fails_with_one_line(kit, mirrors, tmp_path):
    """A mirror the cell's check refuses (fingers too tall for the ring's latch-up reach),
    made by hand: it draws, fails its geometry check, and the whole estimate fails naming
    it: no zero area, no estimate without it."""
    tall = Mos("pfet", 40.0, 2.0)
    with pytest.raises(ParameterError):
        mirror_params(kit, "too_tall", "pfet", tall.w, tall.l, n=8)
    bad = MirrorParams("too_tall", "pfet", tall, 8)
    good = mirrors["mirror_nmos"]
    with pytest.raises(AvidError) as e:
        estimate_area(kit, [Primitive("mirror", good), Primitive("mirror", bad)], tmp_path / "w",
                      devices=tmp_path / "devices")
    text = one_line(e)
    assert "too_tall" in text and "cannot be built" in text and "LU.2" in text


@pytest.mark.parametrize("case", [
    "not_a_list", "empty", "unknown_cell", "block_cell", "wrong_params", "loose_not_mos", "loose_off_grid",
    "loose_without_its_kind", "committed_tree", "factor_below_1", "factor_nan", "twice", "ota_duck",
])
def test_bad_inputs_fail_at_the_edge_with_one_line(kit, mirrors, ota, tmp_path, case):
    """Each wrong input is refused before anything is drawn, one line naming it."""
    m = mirrors["mirror_nmos"]
    prim = Primitive("mirror", m)
    calls = {
        "not_a_list": (lambda: estimate_area(kit, prim, tmp_path), "must be a list"),
        "empty": (lambda: estimate_area(kit, [], tmp_path), "no primitive"),
        "unknown_cell": (lambda: estimate_area(kit, [Primitive("mirrror", m)], tmp_path), "mirrror"),
        "block_cell": (lambda: estimate_area(kit, [Primitive("ota_sym", ota)], tmp_path), "no layout"),
        "wrong_params": (lambda: estimate_area(kit, [Primitive("quad", m)], tmp_path), "takes QuadParams"),
        "loose_not_mos": (lambda: estimate_area(kit, [prim], tmp_path, loose=[{"w": 1}]), "devices.Mos"),
        "loose_off_grid": (lambda: estimate_area(kit, [prim], tmp_path, loose=[Mos("nfet", 0.505, 20.0)]),
                           "w=0.505"),
        "loose_without_its_kind": (lambda: estimate_area(kit, [prim], tmp_path, loose=[("t1", Mos("pfet", 1.0, 20.0))]),
                                   "no primitive of its kind"),
        "committed_tree": (lambda: estimate_area(kit, [prim], ROOT / "avidcells" / "x"), "committed tree"),
        "factor_below_1": (lambda: estimate_area(kit, [prim], tmp_path, factor=0.9), "factor"),
        "factor_nan": (lambda: estimate_area(kit, [prim], tmp_path, factor=float("nan")), "factor"),
        "twice": (lambda: estimate_area(kit, [prim, prim], tmp_path), "named twice"),
        "ota_duck": (lambda: ota_area_estimate(kit, m, tmp_path), "lack"),
    }
    fn, words = calls[case]
    with pytest.raises(ParameterError) as e:
        fn()
    assert words in one_line(e)
    assert not any(tmp_path.rglob("*.gds"))


def test_the_module_loads_no_cell():
    """A block's module may import the estimate at load time: the estimate imports no
    cell (nor the registry) until it runs."""
    code = ("import sys, avidcells.estimate; "
            "sys.exit(any(m.startswith('avidcells.cells') for m in sys.modules))")
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


# --- the default OTA ----------------------------------------------------------------------

def test_extractor_units_as_the_ota_draws_them(ota):
    """OTA_EXTRACTOR's counts are the extractor's devices in the OTA's schematic."""
    sch = ota_schematic(ota, compensated=True)
    mults = {f"ext_{m[0][1:]}": int(m[1]) for m in re.findall(r"name=(M1[345])\n.*?mult=(\d+)", sch, re.S)}
    assert mults == dict(OTA_EXTRACTOR)


def test_default_ota_estimate(kit, ota, tmp_path):
    area, est = ota_area_estimate(kit, ota, tmp_path)
    print()
    print("\n".join(est.lines()))
    print(f"the default OTA: {area:.0f} um2 = {area * 1e-6:.4f} mm2 (stretch row <= 0.036 mm2)")
    assert area == est.area_um2 and est.factor == ROUTING_FACTOR
    # the gate areas read from the layouts are the sizes' (dummies apart)
    s = ota.sizes
    per = {"tail": s.tail_w * s.tail_l, "load": s.load_w * s.load_l, "pout": s.pout_w * s.pout_l}
    want_active = ((2 * s.tail_ratio + s.nb_ratio + 3) * per["tail"] + (2 * s.out_ratio + 2 * s.bleed_ratio + 4)
                   * per["load"] + 2 * per["pout"] + 4 * s.in_units * s.in_w * s.in_l + 4 * s.ext_w * s.ext_l)
    want_dummy = (6 * per["tail"] + 8 * per["load"] + 2 * per["pout"]
                  + 2 * len(ota.quad.rows) * s.in_w * s.in_l)
    assert est.gate_um2 == pytest.approx(want_active, rel=1e-9)
    assert est.dummy_gate_um2 == pytest.approx(want_dummy, rel=1e-9)
    gates = est.gate_um2 + est.dummy_gate_um2
    assert gates < area < 10 * gates
    assert est.largest in ("tail_ab", "tail_cd")
    assert {p.label for p in est.parts} == {r for r, _, _ in ota.mirrors} | {"input"} | dict(OTA_EXTRACTOR).keys()


def test_the_factor_holds_a_floorplan_of_the_default_ota(kit, ota, tmp_path):
    """ROUTING_REASON's floorplan, from the measured boxes: rows of a PMOS tail beside the
    NB mirror, the other tail beside the quad over the output mirror and the extractor
    (at its charged area, as wide as the output mirror), the NMOS mirrors two by two,
    2 um between neighbours: it packs within the factor, and at what the reason says."""
    _, est = ota_area_estimate(kit, ota, tmp_path)
    b = {p.label: (p.width_um, p.height_um) for p in est.primitives}
    ext = sum(d.area_um2 for d in est.loose)
    gap = 2.0
    ext_h = ext / b["out_p"][0]
    row1 = (b["tail_ab"][0] + gap + b["bias_nb"][0], max(b["tail_ab"][1], b["bias_nb"][1]))
    stack = b["input"][1] + gap + b["out_p"][1] + gap + ext_h
    row2 = (b["tail_cd"][0] + gap + max(b["input"][0], b["out_p"][0]), max(b["tail_cd"][1], stack))
    nmos = (b["load_x"][0] + gap + b["load_y"][0], b["load_x"][1] + gap + b["bleed_x"][1])
    width = max(row1[0], row2[0], nmos[0])
    height = row1[1] + gap + row2[1] + gap + nmos[1]
    packed = width * height / est.parts_um2
    print(f"\nfloorplan {width:.1f} x {height:.1f} um: {packed:.3f} x the parts' sum (factor {ROUTING_FACTOR})")
    assert packed < ROUTING_FACTOR
    assert f"{packed:.2f}" in ROUTING_REASON
