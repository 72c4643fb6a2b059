"""Reading SPICE netlists: logical lines and the pins of a subcircuit.

Shared by sign-off (the netlists Magic and xschem write) and simulation (the device
under test a bench wraps), so both read a `.subckt` line the same way.
"""

from __future__ import annotations

import re
from pathlib import Path

from .errors import ParameterError


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comment lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_pins(netlist: Path, cell: str) -> list[str]:
    """The pins of `.subckt <cell>` in `netlist`, in their order.

    Subcircuit names compare case-insensitively, as in SPICE.  Parameters on the
    .subckt line (`name=value`, also after `params:`) are not pins.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParameterError(f"device-under-test netlist {netlist} does not exist")
    found: list[str] = []
    for line in _logical_lines(netlist.read_text(errors="replace")):
        # An inline comment (`;` or ` $ `) is not part of the pin list.
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0]
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        found.append(words[1])
        if words[1].lower() != cell.lower():
            continue
        pins: list[str] = []
        for w in words[2:]:
            if w.lower() == "params:" or "=" in w:
                break
            pins.append(w)
        return pins
    known = ", ".join(found) if found else "none"
    raise ParameterError(f"{netlist} holds no '.subckt {cell}' (subcircuits found: {known})")
