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

Every condition of a run, the table's own included, is held to the limits the cell's
benches enforce (Cell.check_conditions), so a run they would refuse stops before the
build.  Every error names the file (or the command line), the key and what is wrong;
every error of a source is raised at once, one line each (a ParameterError of several
lines), so a designer mends them all in one go.
"""

from __future__ import annotations

from pathlib import Path

from .cells import CELLS, get_cell
from .cells.base import Cell, Problems, Variant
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


def run_spec(kit: Kit, cell: Cell, spec: Spec, given: dict, where: str) -> Spec:
    """The cell's table under a run's own values of its conditions (`given`, as strings
    or numbers, at `where`).  Unknown names, values that do not parse and values past the
    limits the cell's benches enforce, the table's own too, are errors, every one of them
    raised at once: a run the benches would refuse stops here, before anything is built,
    not in its first bench."""
    known = {p.name: p for p in cell.conditions}
    table = f"{shown(spec.path)}: conditions"
    problems = Problems()
    unknown = [k for k in given if k not in known]
    if unknown:
        problems.add(f"{where}: unknown condition {', '.join(map(repr, unknown))} "
                     f"(cell {cell.name} takes {', '.join(known)})")
    overrides = {}
    for k, v in given.items():
        if k in known and v is not None:
            with problems.catch():
                overrides[k] = known[k].parse(v, where)
    unparsed = {k for k, v in given.items() if k in known and v is not None and k not in overrides}
    # cell_spec parsed each of the table's conditions already: no error here.  The table's
    # value stands in for one given that did not parse, whose own line is above.
    # the table's structural conditions (sets, Monte Carlo, a cell's own sweeps) ride along
    # for the cell's check; its Params' values are the run's
    values = dict(spec.conditions) | {
        p.name: overrides[p.name] if p.name in overrides else p.parse(spec.conditions[p.name], table)
        for p in cell.conditions}
    for k, what in cell.check_conditions(kit, values).items():
        if k not in unparsed:
            problems.add(f"{where if k in overrides else table}: {what}")
    problems.raise_all()
    return spec.with_conditions(overrides)


def _variant(kit: Kit, cell: Cell, name: str, raw: dict, spec: Spec, where: str, origin: str,
             designer: bool) -> Variant:
    """One variant of `spec` (the table under the run's conditions), every error of it
    raised at once."""
    problems = Problems()
    named = isinstance(name, str) and name.isidentifier()
    if not named:
        problems.add(f"{where}: variant name must be an identifier, got {name!r}")
    # A key YAML reads as a number or a boolean is no note: cell.values names it unknown.
    is_note = {k: isinstance(k, str) and k.startswith(NOTE_PREFIX) for k in raw}
    notes = tuple(str(v) for k, v in raw.items() if is_note[k])
    values = params = None
    with problems.catch():
        values = cell.values({k: v for k, v in raw.items() if not is_note[k]}, where)
    # the check names its errors after the variant: only a good name goes in
    if values is not None and named:
        with problems.catch(where):
            params = cell.check(kit, name, values)
    problems.raise_all()
    return Variant(cell, name, params, values, spec, origin, designer, notes)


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
    problems = Problems()
    for name in cells or list(CELLS):
        cell = get_cell(name)
        spec = cell_spec(kit, cell, spec_dir=spec_dir)
        with problems.catch():
            spec = run_spec(kit, cell, spec, {}, shown(spec.path))
            for vname, raw in spec.variants.items():
                with problems.catch():
                    out.append(_variant(kit, cell, vname, raw, spec, f"{shown(spec.path)}: variants.{vname}",
                                        shown(spec.path), designer=False))
    problems.raise_all()
    return _unique(out)


def command_line_variant(kit: Kit, cell_name: str, params: dict, conditions: dict, name: str | None = None,
                         spec_path: Path | None = None, spec_dir: Path = SPEC_DIR) -> Variant:
    """A designer's variant from the command line's flags (values as strings or numbers);
    every error of it, its sizes' and its conditions', raised at once."""
    cell = get_cell(cell_name)
    spec = cell_spec(kit, cell, spec_path, spec_dir)
    given = {k: v for k, v in params.items() if v is not None}
    problems = Problems()
    variant = None
    with problems.catch():
        spec = run_spec(kit, cell, spec, conditions, "command line")
    with problems.catch():
        # a variant not named on the command line is named after its size
        name = name or cell.default_name(cell.values(given, "command line"))
        variant = _variant(kit, cell, name, given, spec, f"command line, variant {name}", "command line",
                           designer=True)
    problems.raise_all()
    return variant


def file_variants(kit: Kit, path: Path, spec_dir: Path = SPEC_DIR) -> list[Variant]:
    """A designer's variants file (see the module's docstring); every error of its
    conditions and its variants raised at once."""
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
    problems = Problems()
    with problems.catch():
        spec = run_spec(kit, cell, spec, rd.mapping(data.get("conditions") or {}, "conditions"),
                        f"{shown(path)}: conditions")
    out = []
    with problems.catch():
        variants = rd.mapping(rd.need(data, "variants", ""), "variants")
        if not variants:
            raise rd.fail("variants", "lists no variant")
        for vname, raw in variants.items():
            with problems.catch():
                rd.mapping(raw, f"variants.{vname}")
                out.append(_variant(kit, cell, vname, raw, spec, f"{shown(path)}: variants.{vname}", shown(path),
                                    designer=True))
    problems.raise_all()
    return _unique(out)
