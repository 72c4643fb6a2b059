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


# SPICE scale suffixes; "meg" must be tried before "m".
_SUFFIX = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
           ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.I)


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix ('14.0002f', '0.1843p', '1k', '0') in SI units."""
    m = _NUMBER.match(text)
    if not m:
        raise ParameterError(f"{text!r} is not a SPICE number")
    rest = text[m.end():].lower()
    for suffix, scale in _SUFFIX:
        if rest.startswith(suffix):
            return float(m.group(0)) * scale
    return float(m.group(0))


def split_words(line: str) -> list[str]:
    """A netlist line's words, a quoted or braced expression kept whole: xschem writes
    `ad='int((nf+1)/2) * W/nf * 0.29'`, which a split on blanks would cut apart."""
    out: list[str] = []
    for w in line.split():
        if out and (out[-1].count("'") % 2 or out[-1].count("{") > out[-1].count("}")):
            out[-1] += " " + w
        else:
            out.append(w)
    return out


def subckt_bodies(netlist: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Every `.subckt` of `netlist`: lower-cased name -> (pins, element lines split into words).

    Inline comments are dropped; parameters on the .subckt line are not pins.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParameterError(f"netlist {netlist} does not exist")
    out: dict[str, tuple[list[str], list[list[str]]]] = {}
    current: list[list[str]] | None = None
    for line in _logical_lines(netlist.read_text(errors="replace")):
        words = split_words(re.split(r";|\s\$\s", line, maxsplit=1)[0])
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            pins = []
            for w in words[2:]:
                if w.lower() == "params:" or "=" in w:
                    break
                pins.append(w)
            current = []
            out[words[1].lower()] = (pins, current)
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current.append(words)
    return out


def instance_parts(words: list[str]) -> tuple[list[str], str, dict[str, str]]:
    """An X line's nodes, the subcircuit or model it instantiates, and its name=value parameters."""
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if not positional:
        raise ParameterError(f"instance {words[0]} names no subcircuit")
    return positional[:-1], positional[-1], {k.lower(): v for k, v in params.items()}


def flat_instances(netlist: Path, cell: str) -> tuple[list[str], list[tuple[str, list[str], str, dict[str, str]]]]:
    """The pins of `cell` and every leaf instance inside it, hierarchy expanded.

    A leaf is an X line whose subcircuit the file does not define (a kit device).
    Each leaf is (hierarchical name, nodes, model, parameters); a node of a subcircuit
    that is not one of its pins is named <instance path>/<node>, so internal nets of
    different instances stay apart.
    """
    bodies = subckt_bodies(netlist)
    if cell.lower() not in bodies:
        known = ", ".join(sorted(bodies)) or "none"
        raise ParameterError(f"{netlist} holds no '.subckt {cell}' (subcircuits found: {known})")
    pins = bodies[cell.lower()][0]
    leaves: list[tuple[str, list[str], str, dict[str, str]]] = []

    def expand(name: str, prefix: str, mapping: dict[str, str], depth: int) -> None:
        if depth > 50:
            raise ParameterError(f"{netlist}: subcircuit {name} nests deeper than 50 levels")
        sub_pins, body = bodies[name.lower()]
        for words in body:
            if words[0][0].upper() != "X":
                continue
            nodes, model, params = instance_parts(words)
            # SPICE names are case-blind: a node is its level's pin whatever its case
            nodes = [mapping.get(n.lower(), prefix + n) for n in nodes]
            path = prefix + words[0]
            if model.lower() in bodies:
                inner_pins = bodies[model.lower()][0]
                if len(inner_pins) != len(nodes):
                    raise ParameterError(f"{netlist}: {path} gives {len(nodes)} nodes to {model} "
                                         f"with {len(inner_pins)} pins")
                expand(model, path + "/", {p.lower(): n for p, n in zip(inner_pins, nodes)}, depth + 1)
            else:
                leaves.append((path, nodes, model, params))

    expand(cell, "", {p.lower(): p for p in pins}, 0)
    return pins, leaves
