"""The one list of what is not met or not built yet.

It holds, in this order:
  - every row of the tables that is not met at every point of its set in every view it
    names (binding rows), and every stretch row never measured (spec.not_yet_met);
  - every limit of spec/origins.yaml whose cell has no table yet: a row of the
    requirements not built;
  - every item of spec/register.yaml (cells, views, benches, checks, planted faults)
    that is not built.
A built item of the register carries evidence, and each piece is checked whenever the
list is made: a claim that no longer holds is an error, never a pass.  The list is
empty only when everything is built and met; `make release` refuses while it holds an
item.
"""

from __future__ import annotations

import ast
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS
from .errors import ParameterError
from .spec import (ORIGINS, REQUIREMENTS, SPEC_DIR, DECISION, Figure, NotMet, Spec, YamlReader, load_register,
                   not_yet_met, shown)

REGISTER = SPEC_DIR / "register.yaml"
ROOT = SPEC_DIR.parent
WHAT = ("cell", "view", "bench", "check", "fault")
STATES = ("built", "not built")
EVIDENCE = ("cell", "layout", "post", "deck", "test", "table")


@dataclass(frozen=True)
class Item:
    name: str
    what: str
    origin: str
    cite: str
    state: str
    evidence: dict
    why: str


def _test_exists(spec: str, root: Path) -> str | None:
    """Why `tests/FILE.py::FUNCTION` does not name a test function, or None."""
    file, sep, func = spec.partition("::")
    if not sep or not func:
        return f"{spec!r} is not FILE::FUNCTION"
    path = root / file
    try:
        tree = ast.parse(path.read_text(), str(path))
    except OSError:
        return f"{file} does not exist"
    except SyntaxError as e:
        return f"{file} does not parse ({e.msg}, line {e.lineno})"
    names = {n.name for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return None if func in names else f"{file} has no function {func}"


def evidence_problems(ev: dict, root: Path = ROOT, spec_dir: Path = SPEC_DIR) -> list[str]:
    """What of a built item's evidence does not hold (empty: all of it does)."""
    out = []
    for kind, value in ev.items():
        if kind == "cell" and value not in CELLS:
            out.append(f"no registered cell {value}")
        elif kind == "layout" and (value not in CELLS or not CELLS[value].has_layout):
            out.append(f"cell {value} draws no layout")
        elif kind == "post" and (value not in CELLS or not CELLS[value].has_layout
                                 or "post" not in CELLS[value].views):
            out.append(f"cell {value} runs no bench after extraction")
        elif kind == "deck" and not (root / value).is_file():
            out.append(f"no bench deck {value}")
        elif kind == "table" and not (spec_dir / f"{value}.yaml").is_file():
            out.append(f"no table spec/{value}.yaml")
        elif kind == "test":
            why = _test_exists(value, root)
            if why:
                out.append(why)
    return out


def load_items(path: Path = REGISTER, origins: Path = ORIGINS, root: Path = ROOT,
               spec_dir: Path = SPEC_DIR) -> list[Item]:
    """The register, every key checked, and every built item's evidence held; a
    ParameterError names the file, the item and what is wrong."""
    rd = YamlReader(path)
    data = rd.load()
    decisions = load_register(origins).decisions
    raw_items = rd.seq(rd.need(data, "items", ""), "items")
    out, seen = [], set()
    for i, raw in enumerate(raw_items):
        where = f"items[{i}]"
        rd.mapping(raw, where)
        keys = ("name", "what", "origin", "cite", "state", "evidence", "why")
        unknown = [k for k in raw if k not in keys]
        if unknown:
            raise rd.fail(f"{where}.{unknown[0]}", f"unknown key (an item has {', '.join(keys)})")
        name = rd.word(rd.need(raw, "name", where), f"{where}.name")
        where = f"items.{name}"
        if name in seen:
            raise rd.fail(where, "is listed twice")
        seen.add(name)
        what = raw.get("what")
        if what not in WHAT:
            raise rd.fail(f"{where}.what", f"must be one of {', '.join(WHAT)}, got {what!r}")
        origin = rd.word(rd.need(raw, "origin", where), f"{where}.origin")
        m = DECISION.fullmatch(origin)
        if origin != REQUIREMENTS and not (m and m.group(1) in decisions):
            raise rd.fail(f"{where}.origin", f"must be '{REQUIREMENTS}' or 'decision <name>' of a decision in "
                                             f"{shown(origins)}, got {origin!r}")
        cite = raw.get("cite") or ""
        if origin == REQUIREMENTS:
            cite = rd.word(cite, f"{where}.cite")
        state = raw.get("state")
        if state not in STATES:
            raise rd.fail(f"{where}.state", f"must be one of {', '.join(STATES)}, got {state!r}")
        ev = rd.mapping(raw.get("evidence") or {}, f"{where}.evidence")
        for k in ev:
            if k not in EVIDENCE:
                raise rd.fail(f"{where}.evidence.{k}", f"unknown kind (evidence is {', '.join(EVIDENCE)})")
        why = raw.get("why") or ""
        if state == "built":
            if not ev:
                raise rd.fail(f"{where}.evidence", "a built item names its evidence")
            problems = evidence_problems(ev, root, spec_dir)
            if problems:
                raise rd.fail(f"{where}.evidence", "claims built, but " + "; ".join(problems))
        else:
            why = rd.word(why, f"{where}.why")
        out.append(Item(name, what, origin, cite, state, ev, why))
    return out


def unbuilt_rows(specs: list[Spec], origins: Path = ORIGINS) -> list[NotMet]:
    """Limits the register holds for cells that have no table yet."""
    cells = {s.cell for s in specs}
    out = []
    for o in load_register(origins).limits.values():
        if o.cell not in cells:
            out.append(NotMet("row", o.key, o.limit_text() if o.has_limit else "(no limit)",
                              f"{o.kind} row of a cell not built yet (no table spec/{o.cell}.yaml)", o.origin))
    return out


def full_list(specs: list[Spec], results: dict[str, tuple[list[Figure], bool]], run: str = "in this run",
              register: Path = REGISTER, origins: Path = ORIGINS) -> list[NotMet]:
    """The one list: rows not met, rows of cells not built, items not built."""
    items = not_yet_met(specs, results, run)
    items += unbuilt_rows(specs, origins)
    items += [NotMet(it.what, it.name, "", f"not built: {it.why}", it.origin)
              for it in load_items(register, origins) if it.state != "built"]
    return items

