"""Parasitic (R+C) extraction of one cell with Magic in a chosen RC corner style.

The cell is flattened first because extresist works on the top cell only.  Magic keeps
the previous style when it does not know the one asked for, with only a message, so the
switch is confirmed from its output and the netlist is checked for R, C and devices.

The benches get a reduced network: resistance on the signal nets only, capacitance
everywhere.  A cell's rails carry most of the resistors (7,400 of the 1:4 mirror's 8,800,
in its tap rings) and most of a post-layout bench's cost, while the drop along them at
the currents the cells run is far below any limit (LVS/PEX notes, section 8).  The full
network stays available (`full=True`) as the bound the reduced one is held against.
Every netlist, reduced or full, is read back before it is returned (signoff/rcnet.py):
its devices must reach the nets Magic's LVS extraction has them on, and each coupling
capacitance must be counted once.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..kit import Kit
from ..magic import run_magic
from ..netlist import subckt_pins
from .files import cell_name, fresh_dir, input_file
from .lvs import extract_lvs
from .rcnet import check_capacitance, check_connectivity, count_coupling_once

# extresist's threshold for replacing a net by a resistor network; 10 is the value
# this flow was checked with on this machine (see the LVS/PEX notes).
EXTRESIST_TOLERANCE = 10


def style_code(style: str) -> str:
    """A file-name form of a style: 'ngspice()' -> 'ngspice', 'ngspice(hrhc)' -> 'ngspice_hrhc'."""
    return re.sub(r"[^A-Za-z0-9]+", "_", style).strip("_")


def extract_rc_tcl(gds: Path, top: str, style: str, work: Path, out: Path, c_out: Path,
                   ignore: tuple[str, ...] = ()) -> str:
    """Magic script: the C-only netlist `c_out` and the R+C netlist `out` from one .ext,
    so the capacitance check compares the same extraction; extresist skips the nets in
    `ignore` (they keep their capacitance, lumped)."""
    flat = f"{top}_avidflat"
    ignores = "".join(f"extresist ignore {net}\n" for net in ignore)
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
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{{c_out}}}
ext2sim labels on
ext2sim
extresist tolerance {EXTRESIST_TOLERANCE}
{ignores}extresist all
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


def substrate_node(ext: Path) -> str:
    """The name Magic gave the substrate in .ext file `ext` (VSS when a tap ring ties it
    to the rail, VSUBS when nothing does)."""
    if not ext.is_file():
        raise ToolError(f"magic wrote no {ext}")
    m = re.search(r'^substrate\s+"([^"]+)"', ext.read_text(errors="replace"), re.M)
    if not m:
        raise ToolError(f"{ext} has no substrate line")
    return m.group(1)


def extract_rc(kit: Kit, gds: Path, top: str, style: str, workdir: Path, rails: tuple[str, ...] = (),
               full: bool = False) -> Path:
    """R+C netlist of cell `top` of `gds` in extraction style `style` (one of kit.pex_styles).

    rails: the cell's supply pins (Cell.rails); extresist leaves them out, so they keep
           their capacitance but get no resistor network.
    full:  the full network, rails included (the bound for the reduced one).
    Writes workdir/<top>_<style code>.spice (full: <top>_<style code>_full.spice); Magic's
    files stay in workdir/pex_<style code>[_full], with the C-only netlist and the LVS
    extraction the checks compare with.
    Raises ParameterError for an unknown style before Magic runs, ToolError when Magic
    fails, keeps another style, writes a netlist without R, C or devices, leaves a device
    terminal off its net, or counts a coupling capacitance twice.
    """
    if style not in kit.pex_styles:
        raise ParameterError(f"unknown extraction style {style!r} for kit {kit.name}; "
                             f"known: {', '.join(kit.pex_styles)}")
    gds = input_file(gds, "GDS")
    top = cell_name(top, "top cell")
    ignore = () if full else tuple(cell_name(r, "rail") for r in rails)
    code = style_code(style) + ("_full" if full else "")
    workdir = Path(workdir).resolve()
    work = fresh_dir(workdir / f"pex_{code}")
    out = workdir / f"{top}_{code}.spice"
    c_out = work / f"{top}_c.spice"
    out.unlink(missing_ok=True)
    stdout = run_magic(kit, extract_rc_tcl(gds, top, style, work, out, c_out, ignore), work, "extract_rc",
                       outputs=[out, c_out])
    check_style_switched(stdout, style)
    check_rc_netlist(out, top, [d.cell for d in kit.devices.values()])
    count_coupling_once(out, c_out, top, substrate_node(work / f"{top}.ext"))
    expose_substrate(out, top)
    # the checks read the netlist the benches get, after every change to it
    check_connectivity(out, extract_lvs(kit, gds, top, work / "lvs"), top, added_pins=(SUBSTRATE,))
    check_capacitance(out, c_out, top)
    return out
