"""Plain-SPICE schematics of the test layout in dut_layout, from the same parameters."""

from __future__ import annotations

from pathlib import Path

from avidcells.kit import Kit

from .dut_layout import CELL, DUT_L, DUT_W


def plain_spice(kit: Kit, out: Path, w: float = DUT_W, l: float = DUT_L,
                extra_device: bool = False) -> Path:
    """`.subckt CELL D G S B` with the nfet M1; `extra_device` adds a diode-connected M2.

    The devices use the X prefix: the kit's models are subcircuits, and netgen does not
    match an M-prefixed device to the extracted one.
    """
    cell = kit.device("nfet").cell
    lines = [f".subckt {CELL} D G S B", f"XM1 D G S B {cell} w={w:g} l={l:g}"]
    if extra_device:
        lines.append(f"XM2 D D S B {cell} w={w:g} l={l:g}")
    lines.append(".ends")
    out.write_text("\n".join(lines) + "\n")
    return out
