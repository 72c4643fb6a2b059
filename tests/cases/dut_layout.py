"""Test layouts the project builds for its own sign-off tests.

A lone nfet_g5v0d10v5 from the kit's generator with its own guard ring (guard=1: the
library's unit devices come without one and are not DRC-clean alone), copied into a
top cell that carries pins D, G, S and B.  Terminals are found from the generated
geometry, not from coordinates typed here, so a generator change moves the pins too.
Optionally a pair of met1 boxes at a chosen gap sits beside the device, for DRC cases.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from avidcells.kit import Kit
from avidcells.magic import run_magic, tcl_dict

CELL = "avid_tdut"
# the device size; the schematic side takes the same values
DUT_W = 2.0
DUT_L = 0.5
DEVICE_CELL = "avid_tnfet"
CLEARANCE = 1.0   # um from the guard ring to the met1 pair: far from every rule distance there


def generate_guarded_nfet(kit: Kit, w: float, l: float, workdir: Path) -> Path:
    """GDS of one guarded nfet (nf=1) drawn by the kit's generator into DEVICE_CELL."""
    dev = kit.device("nfet").cell
    out = workdir / f"{DEVICE_CELL}.gds"
    params = {"w": w, "l": l, "nf": 1, "m": 1, "guard": 1}
    body = (
        "gds nodatestamp yes\n"
        f"load {DEVICE_CELL} -silent\n"
        "box values 0 0 0 0\n"
        f"set p [dict merge [sky130::{dev}_defaults] {tcl_dict(params)}]\n"
        f"set p [sky130::{dev}_check $p]\n"
        f"sky130::{dev}_draw $p\n"
        f"gds write {out}\n"
    )
    run_magic(kit, body, workdir, "gen_tnfet", outputs=[out])
    return out


def _merged(ly: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> list[kdb.Box]:
    li = ly.find_layer(*layer)
    if li is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(li))
    region.merge()
    return [p.bbox() for p in region.each()]


def _pin(ly: kdb.Layout, top: kdb.Cell, kit: Kit, layer: str, box: kdb.Box, name: str,
         labels_only: bool) -> None:
    lay = kit.layer(layer)
    text = kdb.Text(name, kdb.Trans(box.center().x, box.center().y))
    if labels_only:
        # a text on the label purpose only names the net; Magic makes no port of it
        top.shapes(ly.layer(lay.layer, lay.label)).insert(text)
        return
    li = ly.layer(*lay.pin_purpose)
    top.shapes(li).insert(box)
    top.shapes(li).insert(text)


def build_dut(kit: Kit, device_gds: Path, out: Path, pins: dict[str, str] | None = None,
              met1_gap: float | None = None, labels_only: bool = False) -> Path:
    """Write `out`: DEVICE_CELL placed in CELL with pins; `pins` renames D/G/S/B.

    With `met1_gap`, two met1 squares that far apart are drawn right of the guard ring.
    With `labels_only`, the terminals get label texts but no pin shapes.
    """
    names = {"D": "D", "G": "G", "S": "S", "B": "B", **(pins or {})}
    ly = kdb.Layout()
    ly.dbu = 0.001
    src = kdb.Layout()
    src.read(str(device_gds))
    dev = ly.create_cell(src.top_cell().name)
    dev.copy_tree(src.top_cell())
    top = ly.create_cell(CELL)
    top.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans()))

    # met1 on the device: two tall S/D columns (drain west, as the generator draws
    # column 0) and the gate pads above and below the channel.
    met1 = _merged(ly, dev, kit.layer("met1").drawing)
    columns = sorted((b for b in met1 if b.height() > b.width()), key=lambda b: b.left)
    pads = sorted((b for b in met1 if b.width() >= b.height()), key=lambda b: b.bottom)
    if len(columns) != 2 or not pads:
        raise RuntimeError(f"unexpected device met1: {met1}")
    ring = max(_merged(ly, dev, kit.layer("li1").drawing), key=lambda b: b.area())
    li_w = round(kit.rules.li_width / ly.dbu)

    def centre_part(b: kdb.Box) -> kdb.Box:
        # a square pin in the middle of a tall column
        c, half = b.center(), b.width() // 2
        return kdb.Box(c.x - half, c.y - half, c.x + half, c.y + half)

    _pin(ly, top, kit, "met1", centre_part(columns[0]), names["D"], labels_only)
    _pin(ly, top, kit, "met1", centre_part(columns[1]), names["S"], labels_only)
    _pin(ly, top, kit, "met1", pads[-1], names["G"], labels_only)
    # the ring's east side: li1 only (the generator draws no met1 on the ring)
    east = kdb.Box(ring.right - li_w, -li_w, ring.right, li_w)
    _pin(ly, top, kit, "li1", east, names["B"], labels_only)

    if met1_gap is not None:
        # squares 4x the minimum width also pass the minimum-area rule
        side = round(4 * kit.rules.met1_width / ly.dbu)
        x0 = ring.right + round(CLEARANCE / ly.dbu)
        gap = round(met1_gap / ly.dbu)
        li = ly.layer(*kit.layer("met1").drawing)
        top.shapes(li).insert(kdb.Box(x0, -side // 2, x0 + side, side // 2))
        top.shapes(li).insert(kdb.Box(x0 + side + gap, -side // 2, x0 + 2 * side + gap, side // 2))

    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(out), opts)
    return out
