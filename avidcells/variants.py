"""What a run builds: cells at sizes, each judged against its table.

Three sources, all checked in full before anything is built or written:
  - the default cells: the variants each registered cell's table lists (spec/<cell>.yaml);
  - a designer's variant from the command line (`run CELL --PARAM VALUE ...`);
  - a designer's variants file:

        cell: mirror                 # a registered cell
        spec: spec/mirror.yaml       # optional: the table to judge against (default: the cell's)
        conditions: {iref: 5.0e-7}   # optional: the cell's bench conditions for this run
        variants:
          big_n: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}

Every error names the file (or the command line), the key and what is wrong.
"""

from __future__ import annotations

from pathlib import Path

from .cells import CELLS, get_cell
from .cells.base import Cell, Variant
from .errors import ParameterError
from .kit import Kit
from .spec import SPEC_DIR, Spec, YamlReader, load_spec, shown

# Keys of a table's variant that are the reasons for its sizes, not parameters.
NOTE_PREFIX = "why"


def cell_spec(kit: Kit, cell: Cell, path: Path | None = None, spec_dir: Path = SPEC_DIR) -> Spec:
    """The cell's table, checked against the kit and holding every condition its benches need."""
    path = Path(path) if path is not None else cell.spec_path(spec_dir)
    if not path.is_file():
        raise ParameterError(f"{shown(path)}: no such spec file for cell {cell.name}")
    spec = load_spec(path, kit)
    if spec.cell != cell.name:
        raise ParameterError(f"{shown(path)}: cell: the table is for {spec.cell!r}, not {cell.name!r}")
    rd = YamlReader(path)
    for p in cell.conditions:
        if p.name not in spec.conditions or spec.conditions[p.name] is None:
            unit = f", {p.unit}" if p.unit else ""
            raise rd.fail(f"conditions.{p.name}", f"missing ({p.help}{unit}; the {cell.name} benches need it)")
        p.parse(spec.conditions[p.name], f"{shown(path)}: conditions")
    return spec


def condition_overrides(cell: Cell, given: dict, where: str) -> dict:
    """A run's own values of the cell's conditions; unknown names are errors."""
    known = {p.name: p for p in cell.conditions}
    unknown = [k for k in given if k not in known]
    if unknown:
        raise ParameterError(f"{where}: unknown condition {', '.join(map(repr, unknown))} "
                             f"(cell {cell.name} takes {', '.join(known)})")
    return {k: known[k].parse(v, where) for k, v in given.items() if v is not None}


def _variant(kit: Kit, cell: Cell, name: str, raw: dict, spec: Spec, where: str, origin: str,
             designer: bool, overrides: dict) -> Variant:
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"{where}: variant name must be an identifier, got {name!r}")
    # A key YAML reads as a number or a boolean is no note: cell.values names it unknown.
    is_note = {k: isinstance(k, str) and k.startswith(NOTE_PREFIX) for k in raw}
    notes = tuple(str(v) for k, v in raw.items() if is_note[k])
    values = cell.values({k: v for k, v in raw.items() if not is_note[k]}, where)
    try:
        params = cell.check(kit, name, values)
    except ParameterError as e:
        raise ParameterError(f"{where}: {e}") from None
    return Variant(cell, name, params, values, spec.with_conditions(overrides), origin, designer, notes)


def _unique(variants: list[Variant]) -> list[Variant]:
    seen: dict[str, str] = {}
    for v in variants:
        if v.name in seen:
            raise ParameterError(f"variant {v.name} is asked for twice ({seen[v.name]} and {v.origin})")
        seen[v.name] = v.origin
    return variants


def default_variants(kit: Kit, spec_dir: Path = SPEC_DIR, cells: list[str] | None = None) -> list[Variant]:
    """The variants every registered cell's table lists: the default cells of `make`."""
    out = []
    for name in cells or list(CELLS):
        cell = get_cell(name)
        spec = cell_spec(kit, cell, spec_dir=spec_dir)
        for vname, raw in spec.variants.items():
            out.append(_variant(kit, cell, vname, raw, spec, f"{shown(spec.path)}: variants.{vname}",
                                shown(spec.path), designer=False, overrides={}))
    return _unique(out)


def command_line_variant(kit: Kit, cell_name: str, params: dict, conditions: dict, name: str | None = None,
                         spec_path: Path | None = None, spec_dir: Path = SPEC_DIR) -> Variant:
    """A designer's variant from the command line's flags (values as strings or numbers)."""
    cell = get_cell(cell_name)
    spec = cell_spec(kit, cell, spec_path, spec_dir)
    given = {k: v for k, v in params.items() if v is not None}
    values = cell.values(given, "command line")
    name = name or cell.default_name(values)
    overrides = condition_overrides(cell, conditions, "command line")
    return _variant(kit, cell, name, given, spec, f"command line, variant {name}", "command line",
                    designer=True, overrides=overrides)


def file_variants(kit: Kit, path: Path, spec_dir: Path = SPEC_DIR) -> list[Variant]:
    """A designer's variants file (see the module's docstring)."""
    rd = YamlReader(Path(path))
    data = rd.load()
    unknown = [k for k in data if k not in ("cell", "spec", "conditions", "variants")]
    if unknown:
        raise rd.fail(unknown[0], "unknown key (a variants file has cell, spec, conditions, variants)")
    cell_name = rd.word(rd.need(data, "cell", ""), "cell")
    if cell_name not in CELLS:
        raise rd.fail("cell", f"unknown cell {cell_name!r} (registered: {', '.join(CELLS)})")
    cell = CELLS[cell_name]
    spec_path = None
    if data.get("spec") is not None:
        spec_path = Path(rd.word(data["spec"], "spec"))
        if not spec_path.is_absolute():
            # relative to the file, so a variants file travels with its table
            spec_path = (Path(path).parent / spec_path).resolve()
    spec = cell_spec(kit, cell, spec_path, spec_dir)
    overrides = condition_overrides(cell, rd.mapping(data.get("conditions") or {}, "conditions"),
                                    f"{shown(path)}: conditions")
    variants = rd.mapping(rd.need(data, "variants", ""), "variants")
    if not variants:
        raise rd.fail("variants", "lists no variant")
    out = []
    for vname, raw in variants.items():
        where = f"{shown(path)}: variants.{vname}"
        rd.mapping(raw, f"variants.{vname}")
        out.append(_variant(kit, cell, vname, raw, spec, where, shown(path), designer=True, overrides=overrides))
    return _unique(out)
