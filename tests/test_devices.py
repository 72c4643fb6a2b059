"""Device parameters and Magic batch generation: bad sizes are named before Magic runs;
Magic's hidden failures are caught; the cache does not regenerate."""

from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from avidcells.devices import Mos, mos
from avidcells.errors import ToolError
from avidcells.layout import read_device_geometry
from avidcells.magic import generate_devices, run_magic


@pytest.mark.parametrize("kw, what", [
    ({"w": 0.41}, "w=0.41"), ({"w": 101}, "w=101"), ({"l": 0.45}, "l=0.45"), ({"l": 20.5}, "l=20.5"),
    ({"w": 1.0001}, "off the 0.005 um"), ({"w": "2"}, "w must be a number"), ({"w": float("nan")}, "finite"),
    ({"nf": 0}, "nf must be between"), ({"nf": 2.0}, "nf must be an integer"), ({"m": "1"}, "m must be an integer"),
    ({"nf": 65}, "nf must be between"), ({"kind": "nfet3"}, "no device 'nfet3'"),
    # on the grid but an odd multiple of it: the centred generator would draw it 0.005 um larger
    ({"w": 2.305}, "w=2.305 um cannot be drawn as asked"), ({"l": 0.505}, "l=0.505 um cannot be drawn"),
    ({"l": 19.995}, "multiple of 0.01 um"),
])
def test_impossible_sizes_are_named(kit, kw, what):
    args = {"kind": "nfet", "w": 1.0, "l": 1.0, "nf": 1, "m": 1} | kw
    with pytest.raises(Exception, match=re.escape(what)):
        mos(kit, args["kind"], args["w"], args["l"], nf=args["nf"], m=args["m"])


def test_names_encode_the_size(kit):
    assert mos(kit, "nfet", 2.3, 20).name == "n5_w2p300_l20p000_nf1"
    assert mos(kit, "pfet", 1, 0.5, nf=4, m=2).name == "p5_w1p000_l0p500_nf4_m2"
    # sizes a grid step apart never share a cell name (Magic would write one over the other)
    assert Mos("nfet", 0.42, 1.0).name != Mos("nfet", 0.425, 1.0).name
    assert mos(kit, "pfet", 1, 0.5, nf=4, m=2).total_width == 8


def test_many_devices_in_one_magic_run_and_cached(kit, tmp_path):
    devs = [mos(kit, "nfet", 1.0, 1.0, nf=2), mos(kit, "pfet", 2.0, 0.5, nf=3)]
    paths = generate_devices(kit, devs, tmp_path)
    assert [p.name.split("-")[0] for p in paths.values()] == [d.name for d in devs]
    runs = [p for p in tmp_path.iterdir() if p.name.startswith("magic-dev-")]
    assert runs == [], "the Magic run folder is removed"
    stamp = {d: p.stat().st_mtime_ns for d, p in paths.items()}
    again = generate_devices(kit, devs, tmp_path)
    assert {d: p.stat().st_mtime_ns for d, p in again.items()} == stamp
    for d, p in paths.items():
        ly = kdb.Layout()
        ly.read(str(p))
        g = read_device_geometry(kit, ly.top_cell())
        assert len(g.columns) == d.nf + 1 and len(g.gate_pads) == d.nf
        assert abs(g.diff.height() - d.w) < 1e-6
        assert p.with_suffix(".json").is_file()


def test_generator_clamp_is_caught(kit, tmp_path):
    # Bypass the Python check: the Tcl must catch the generator quietly clamping w.
    with pytest.raises(ToolError, match="generator changed w"):
        generate_devices(kit, [Mos("nfet", 0.3, 1.0)], tmp_path)


def test_magic_tcl_error_behind_exit_0_is_caught(kit, tmp_path):
    with pytest.raises(ToolError, match="Tcl error.*no_such_command"):
        run_magic(kit, "no_such_command 1 2\n", tmp_path, "broken")


def test_magic_missing_output_is_caught(kit, tmp_path):
    with pytest.raises(ToolError, match="wrote no"):
        run_magic(kit, "puts hello\n", tmp_path, "noout", outputs=[tmp_path / "x.gds"])


def _drawn(kit, gds) -> tuple[set, set, int]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(ly.layer(*kit.layer("diff").drawing))).merged()
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*kit.layer("poly").drawing))).merged()
    gates = list((diff & poly).each())
    return ({round(g.bbox().height() * ly.dbu, 4) for g in gates},
            {round(g.bbox().width() * ly.dbu, 4) for g in gates}, len(gates))


def test_every_accepted_size_is_drawn_exactly(kit, tmp_path):
    """The sizes the check accepts, at the limits and one step inside them, come out of
    the generator at exactly W, L and nf (read from the GDS)."""
    sizes = [("nfet", 0.42, 0.5, 1), ("pfet", 0.44, 19.99, 2), ("nfet", 2.31, 0.51, 3),
             ("pfet", 99.99, 20.0, 1), ("nfet", 1.01, 7.77, 4)]
    devs = [mos(kit, k, w, l, nf=nf) for k, w, l, nf in sizes]
    for d, gds in generate_devices(kit, devs, tmp_path).items():
        assert _drawn(kit, gds) == ({d.w}, {d.l}, d.nf), d


def test_an_odd_grid_size_is_drawn_at_another_size(kit, tmp_path):
    # Why the check refuses W 2.305 and L 0.505: past the check, the generator draws them
    # half a grid step out on each side, and netgen's 1 % tolerance would not notice.
    gds = generate_devices(kit, [Mos("nfet", 2.305, 0.505)], tmp_path)[Mos("nfet", 2.305, 0.505)]
    assert _drawn(kit, gds) == ({2.31}, {0.51}, 1)
