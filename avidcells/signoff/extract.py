"""Parasitic (R+C) extraction of one cell with Magic in a chosen RC corner style.

The cell is flattened first because extresist works on the top cell only.  Magic keeps
the previous style when it does not know the one asked for, with only a message, so the
switch is confirmed from its output and the netlist is checked for R, C and devices.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..kit import Kit
from ..magic import run_magic
from ..netlist import subckt_pins
from .files import cell_name, fresh_dir, input_file

# extresist's threshold for replacing a net by a resistor network; 10 is the value
# this flow was checked with on this machine (see the LVS/PEX notes).
EXTRESIST_TOLERANCE = 10


def style_code(style: str) -> str:
    """A file-name form of a style: 'ngspice()' -> 'ngspice', 'ngspice(hrhc)' -> 'ngspice_hrhc'."""
    return re.sub(r"[^A-Za-z0-9]+", "_", style).strip("_")


def extract_rc_tcl(gds: Path, top: str, style: str, work: Path, out: Path) -> str:
    flat = f"{top}_avidflat"
    return f"""gds read {{{gds}}}
if {{[cellname list exists {top}] eq "0"}} {{ error "cell {top} is not in {gds}" }}
load {top}
select top cell
if {{[port first] < 0}} {{ port makeall }}
flatten {flat}
load {flat}
cellname delete {top}
cellname rename {flat} {top}
select top cell
extract path {{{work}}}
extract style {style}
extract all
ext2sim labels on
ext2sim
extresist tolerance {EXTRESIST_TOLERANCE}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {{{out}}}
"""


def check_style_switched(stdout: str, style: str) -> None:
    """ToolError unless Magic said it switched to `style` (it keeps the old one silently otherwise)."""
    said = re.findall(r'Extraction style is now "([^"]*)"', stdout)
    if style not in said:
        raise ToolError(f"magic did not switch to extraction style {style} (it reported: {said or 'nothing'})")


def check_rc_netlist(path: Path, top: str, device_cells: list[str]) -> None:
    """ToolError unless the netlist has the top .subckt with pins, R and C elements and devices."""
    try:
        pins = subckt_pins(path, top)
    except ParameterError:
        pins = []
    if not pins:
        raise ToolError(f"{path} has no .subckt {top} with pins")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    kinds = {"R": 0, "C": 0, "X": 0}
    for words in lines:
        head = words[0][0].upper()
        if head in ("R", "C"):
            kinds[head] += 1
        elif head == "X" and any(cell in words for cell in device_cells):
            kinds["X"] += 1
    missing = [name for name, key in (("resistors", "R"), ("capacitors", "C"), ("kit devices", "X"))
               if kinds[key] == 0]
    if missing:
        raise ToolError(f"RC netlist {path} has no {', '.join(missing)}")


SUBSTRATE = "VSUBS"


def expose_substrate(path: Path, top: str) -> bool:
    """Make Magic's substrate node a pin of the flat top cell, if it is only internal.

    A cell with no substrate tap of its own (a PMOS cell in its n-well) leaves the
    p-substrate as an internal node that only capacitors touch, which no DC analysis can
    solve.  The substrate is the chip's, so it becomes a pin a bench ties to ground.
    Returns whether the netlist was changed.
    """
    lines = path.read_text().splitlines()
    head = next((i for i, ln in enumerate(lines)
                 if ln.split()[:2] == [".subckt", top]), None)
    if head is None:
        return False
    end = head + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    pins = " ".join(lines[head:end]).replace("+", " ").split()[2:]
    used = any(SUBSTRATE in ln.split()[1:] for ln in lines[end:] if ln and ln[0] in "RCXrcx")
    if SUBSTRATE in pins or not used:
        return False
    lines[end - 1] += f" {SUBSTRATE}"
    path.write_text("\n".join(lines) + "\n")
    return True


def extract_rc(kit: Kit, gds: Path, top: str, style: str, workdir: Path) -> Path:
    """R+C netlist of cell `top` of `gds` in extraction style `style` (one of kit.pex_styles).

    Writes workdir/<top>_<style code>.spice; Magic's files stay in workdir/pex_<style code>.
    Raises ParameterError for an unknown style before Magic runs, ToolError when Magic
    fails, keeps another style, or writes a netlist without R, C or devices.
    """
    if style not in kit.pex_styles:
        raise ParameterError(f"unknown extraction style {style!r} for kit {kit.name}; "
                             f"known: {', '.join(kit.pex_styles)}")
    gds = input_file(gds, "GDS")
    top = cell_name(top, "top cell")
    code = style_code(style)
    workdir = Path(workdir).resolve()
    work = fresh_dir(workdir / f"pex_{code}")
    out = workdir / f"{top}_{code}.spice"
    out.unlink(missing_ok=True)
    stdout = run_magic(kit, extract_rc_tcl(gds, top, style, work, out), work, "extract_rc", outputs=[out])
    check_style_switched(stdout, style)
    expose_substrate(out, top)
    check_rc_netlist(out, top, [d.cell for d in kit.devices.values()])
    return out
