"""Specifications as data, and the verdicts held against them.

One table per cell in spec/<cell>.yaml.  Each row names a figure the benches measure,
its unit, min and/or max, whether it is binding or stretch (or a reported figure with
no limit), the conditions it is measured under, and where its limit comes from: the
brief's figure, or for a limit the brief does not give, the issue that set it
(`origin`); a limit with neither is refused.  A row without a limit says which side
of it is worse (`worse: low | high | both`), so its worst case is not its best.

The project's tables are held against one register, spec/origins.yaml: for every limit,
who set it (the brief, or the issue) and the figure, unit, sense, kind and conditions
as it was set.  A limit moved in a table alone fails to load; a limit that differs from its origin
carries its revision in the row: the reason, and a change of at most a factor of 2
(6 dB, 10 degrees).

Figures arrive in SI units (fractions, V, A, ohm, ...) and are shown in the row's unit.
A binding row is met only when it is measured and passes in every view (pre-layout,
and post-layout once a layout exists); every binding row that is not met goes in ONE
list, which CI prints.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from .errors import ParameterError

KINDS = ("binding", "stretch", "report")
# Factor from the SI value a bench reports to the unit a row is written in.
UNITS = {
    "%": 100.0, "V": 1.0, "mV": 1e3, "A": 1.0, "uA": 1e6, "nA": 1e9, "ohm": 1.0,
    "Mohm": 1e-6, "Gohm": 1e-9, "dB": 1.0, "deg": 1.0, "Hz": 1.0, "kHz": 1e-3,
    "S": 1.0, "uS": 1e6, "mm2": 1.0, "um2": 1.0, "uVrms": 1e6, "V/V": 1.0,
    "count": 1.0, "1": 1.0,
}
# How far a revised limit may move from the brief's figure.
LOG_UNITS = {"dB": 6.0, "deg": 10.0}
MAX_REVISION_FACTOR = 2.0
VIEWS = ("pre", "post")

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
# Not a table: the register every table's limits are held against.
ORIGINS = SPEC_DIR / "origins.yaml"
WORSE = ("low", "high", "both")


@dataclass(frozen=True)
class Row:
    id: str
    title: str
    figure: str
    unit: str
    kind: str
    min: float | None
    max: float | None
    use_abs: bool
    where: str                       # "typical", "corners", "monte_carlo", or a named set
    conditions: dict
    brief: str | None
    brief_value: float | None
    revision: str | None
    origin: str | None               # where a limit the brief does not give comes from
    views: tuple[str, ...]
    worse: str | None = None         # a row without a limit: "low", "high" or "both" (a range)
    set_limit: str | None = None     # the limit as its origin set it, when the register has it

    @property
    def has_limit(self) -> bool:
        return self.min is not None or self.max is not None

    def passes(self, value: float) -> bool:
        """The gate itself: inclusive at both limits."""
        if math.isnan(value):
            return False
        v = abs(value) if self.use_abs else value
        if self.min is not None and v < self.min:
            return False
        if self.max is not None and v > self.max:
            return False
        return True

    def to_unit(self, si: float) -> float:
        return si * UNITS[self.unit]

    def worst(self, values: list[float]) -> float | None:
        """The value nearest to failing: the largest for a max, the smallest for a min,
        and for a window the one with the least margin.  Without a limit, the side the
        row names as worse; None when both ends matter (the row shows a range)."""
        vals = [abs(v) if self.use_abs else v for v in values]
        if self.max is not None and self.min is None:
            return max(vals)
        if self.min is not None and self.max is None:
            return min(vals)
        if self.min is None and self.max is None:
            if self.worse == "both":
                return None
            return max(vals) if self.worse == "high" else min(vals)
        return min(vals, key=lambda v: min(v - self.min, self.max - v))

    def limit_text(self) -> str:
        return limit_text(self.min, self.max, self.unit, self.use_abs)


def limit_text(lo: float | None, hi: float | None, unit: str, use_abs: bool = False) -> str:
    a = "|x| " if use_abs else ""
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g} {unit}"
    if hi is not None:
        return f"{a}<= {hi:g} {unit}"
    if lo is not None:
        return f"{a}>= {lo:g} {unit}"
    return "(no limit)"


@dataclass(frozen=True)
class Spec:
    cell: str
    path: Path
    source: str
    conditions: dict
    variants: dict[str, dict]
    rows: tuple[Row, ...]
    notes: dict = field(default_factory=dict)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise ParameterError(f"spec {self.cell} has no row '{row_id}'")

    def with_conditions(self, overrides: dict) -> "Spec":
        """This table under a run's own conditions (a designer's reference current, say)."""
        return replace(self, conditions={**self.conditions, **overrides}) if overrides else self


def shown(path: Path) -> str:
    """A path as a designer reads it: relative to the working folder when inside it."""
    p = Path(path)
    try:
        return str(p.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


class _Loader(yaml.SafeLoader):
    """safe_load, but a key given twice in one mapping is an error: PyYAML keeps the
    last silently, and a variant or a limit would be dropped without a word."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue   # `<<` overrides on purpose
            key = self.construct_object(key_node, deep=deep)
            try:
                twice = key in seen
            except TypeError:
                continue   # unhashable: the base class names it
            if twice:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} is given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


class YamlReader:
    """Reads one YAML file and names the file and the key in every error it raises."""

    def __init__(self, path: Path):
        self.path = Path(path)

    def fail(self, key: str, what: str) -> ParameterError:
        return ParameterError(f"{shown(self.path)}: {key}: {what}" if key else f"{shown(self.path)}: {what}")

    def load(self) -> dict:
        try:
            text = self.path.read_text()
        except OSError as e:
            raise ParameterError(f"{shown(self.path)}: cannot be read ({e.strerror or e})") from None
        except UnicodeDecodeError as e:
            raise ParameterError(f"{shown(self.path)}: does not parse as YAML: not UTF-8 text "
                                 f"(byte {e.start})") from None
        try:
            data = yaml.load(text, Loader=_Loader)
        except yaml.YAMLError as e:
            mark = getattr(e, "problem_mark", None)
            where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark is not None else ""
            problem = getattr(e, "problem", None) or str(e).splitlines()[0]
            raise ParameterError(f"{shown(self.path)}: does not parse as YAML: {problem}{where}") from None
        if not isinstance(data, dict):
            raise self.fail("", f"must be a mapping of keys, got {type(data).__name__}")
        return data

    def need(self, d: dict, key: str, where: str):
        if not isinstance(d, dict) or key not in d or d[key] is None:
            raise self.fail(f"{where}.{key}" if where else key, "missing")
        return d[key]

    def mapping(self, v, key: str) -> dict:
        if not isinstance(v, dict):
            raise self.fail(key, f"must be a mapping, got {v!r}")
        return v

    def seq(self, v, key: str, nonempty: bool = True) -> list:
        if not isinstance(v, list) or (nonempty and not v):
            raise self.fail(key, f"must be a {'non-empty ' if nonempty else ''}list, got {v!r}")
        return v

    def number(self, v, key: str) -> float | None:
        if v is None:
            return None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise self.fail(key, f"must be a number, got {v!r}")
        return float(v)

    def integer(self, v, key: str, lowest: int) -> int:
        if isinstance(v, bool) or not isinstance(v, int) or v < lowest:
            raise self.fail(key, f"must be an integer >= {lowest}, got {v!r}")
        return v

    def word(self, v, key: str) -> str:
        if not isinstance(v, str) or not v:
            raise self.fail(key, f"must be a word, got {v!r}")
        return v


def _beyond(got: float, want: float, unit: str) -> str | None:
    """Why a revision from `want` to `got` goes too far, or None."""
    if unit in LOG_UNITS:
        if abs(got - want) > LOG_UNITS[unit] + 1e-12:
            return f"more than {LOG_UNITS[unit]:g} {unit}"
        return None
    ratio = got / want if want else math.inf
    if not 1 / MAX_REVISION_FACTOR - 1e-12 <= ratio <= MAX_REVISION_FACTOR + 1e-12:
        return f"more than a factor of {MAX_REVISION_FACTOR:g}"
    return None


def _check_revision(r: Row, fail) -> None:
    if r.brief_value is None:
        return
    limit = r.max if r.max is not None else r.min
    if limit is None:
        raise fail("a brief figure needs a limit")
    if math.isclose(limit, r.brief_value, rel_tol=1e-12, abs_tol=1e-12):
        return
    if not r.revision:
        raise fail(f"limit {limit:g} differs from the brief's {r.brief_value:g} without a written revision")
    beyond = _beyond(limit, r.brief_value, r.unit)
    if beyond:
        raise fail(f"revision moves the limit by {beyond}")


# --- the register of origins --------------------------------------------------------

SET_BY = re.compile(r"brief|issue \d+")


@dataclass(frozen=True)
class Origin:
    """One limit as its origin set it: the register's entry `<cell>.<row id>`."""

    key: str
    set_by: str                 # "brief" or "issue N"
    figure: str
    unit: str
    min: float | None
    max: float | None
    use_abs: bool
    conditions: dict            # the corners, temperatures and settings it holds over
    kind: str
    register: Path

    def limit_text(self) -> str:
        return limit_text(self.min, self.max, self.unit, self.use_abs)


def load_origins(path: Path = ORIGINS) -> dict[str, Origin]:
    """The register: `<cell>.<row id>` -> the limit as the brief or an issue set it."""
    rd = YamlReader(path)
    data = rd.load()
    out = {}
    for key, raw in rd.mapping(rd.need(data, "limits", ""), "limits").items():
        where = f"limits.{key}"
        if not isinstance(key, str) or not re.fullmatch(r"\w+\.\w+", key):
            raise rd.fail(where, "must be named <cell>.<row id>")
        rd.mapping(raw, where)
        keys = ("set_by", "figure", "unit", "min", "max", "abs", "conditions", "kind")
        unknown = [k for k in raw if k not in keys]
        if unknown:
            raise rd.fail(f"{where}.{unknown[0]}", f"unknown key (an entry has {', '.join(keys)})")
        set_by = rd.word(rd.need(raw, "set_by", where), f"{where}.set_by")
        if not SET_BY.fullmatch(set_by):
            raise rd.fail(f"{where}.set_by", f"must be 'brief' or 'issue N', got {set_by!r}")
        unit = rd.word(rd.need(raw, "unit", where), f"{where}.unit")
        if unit not in UNITS:
            raise rd.fail(f"{where}.unit", f"unknown unit {unit!r}")
        lo, hi = rd.number(raw.get("min"), f"{where}.min"), rd.number(raw.get("max"), f"{where}.max")
        if lo is None and hi is None:
            raise rd.fail(where, "an entry needs the min or the max its origin set")
        kind = raw.get("kind")
        if kind not in KINDS:
            raise rd.fail(f"{where}.kind", f"must be one of {', '.join(KINDS)}, got {kind!r}")
        use_abs = raw.get("abs", False)
        if not isinstance(use_abs, bool):
            raise rd.fail(f"{where}.abs", f"must be true or false, got {use_abs!r}")
        cond = rd.mapping(rd.need(raw, "conditions", where), f"{where}.conditions")
        if "temps" in cond:
            _temp_list(rd, cond["temps"], f"{where}.conditions.temps")
        out[key] = Origin(key, set_by, rd.word(rd.need(raw, "figure", where), f"{where}.figure"), unit, lo, hi,
                          use_abs, cond, kind, Path(path))
    return out


def _same_conditions(a: dict, b: dict) -> bool:
    """Equal condition sets: corners and temperatures in any order, the rest by value."""
    def norm(k, v):
        if k == "corners" and isinstance(v, list):
            return sorted(map(str, v))
        if k == "temps" and isinstance(v, list):
            return sorted(float(t) for t in v)
        return v
    return set(a) == set(b) and all(norm(k, a[k]) == norm(k, b[k]) for k in a)


def _check_origin(r: Row, o: Origin, fail) -> None:
    """The row against its register entry: the same figure, sense and set, and the same
    limit unless a written revision moves it by at most a factor of 2 (6 dB, 10 deg)."""
    reg = f"{shown(o.register)} {o.key}"
    if o.set_by == "brief":
        if not r.brief:
            raise fail(f"the brief set this limit ({reg}): the row must quote it in `brief`")
    elif not re.match(rf"{re.escape(o.set_by)}\b", r.origin or ""):
        raise fail(f"origin {r.origin!r} does not name {o.set_by}, which set this limit ({reg})")
    for what, got, want in (("figure", r.figure, o.figure), ("unit", r.unit, o.unit),
                            ("kind", r.kind, o.kind), ("abs", r.use_abs, o.use_abs)):
        if got != want:
            raise fail(f"{what} {got} differs from {want}, as {o.set_by} set it ({reg})")
    # a corner or a temperature dropped from the row's set loosens it as surely as its limit
    if not _same_conditions(r.conditions, o.conditions):
        raise fail(f"conditions {r.conditions} (set {r.where}) differ from {o.conditions}, "
                   f"as {o.set_by} set them ({reg})")
    u = r.unit
    for side, got, want in (("min", r.min, o.min), ("max", r.max, o.max)):
        if got is None and want is None:
            continue
        if want is None:
            raise fail(f"{side} {got:g} {u}, but {o.set_by} set no {side} ({reg})")
        if got is None:
            raise fail(f"no {side}, but {o.set_by} set {side} {want:g} {u} ({reg})")
        if math.isclose(got, want, rel_tol=1e-12, abs_tol=1e-12):
            continue
        if not r.revision:
            raise fail(f"{side} {got:g} {u} differs from the {want:g} {u} that {o.set_by} set ({reg}) "
                       f"without a written revision")
        beyond = _beyond(got, want, u)
        if beyond:
            raise fail(f"revision moves the {side} from the {want:g} {u} that {o.set_by} set ({reg}) "
                       f"to {got:g} {u}: {beyond}")
    if r.brief_value is not None:
        want = o.max if r.max is not None else o.min
        if o.set_by != "brief" or want is None or not math.isclose(r.brief_value, want, rel_tol=1e-12, abs_tol=1e-12):
            raise fail(f"brief_value {r.brief_value:g} {u} is not the brief's figure in {reg}")


def _corner_list(rd: YamlReader, v, key: str, corners: tuple[str, ...] | None, kit_name: str) -> list[str]:
    out = []
    for i, c in enumerate(rd.seq(v, key)):
        out.append(_corner(rd, c, f"{key}[{i}]", corners, kit_name))
    return out


def _corner(rd: YamlReader, c, key: str, corners: tuple[str, ...] | None, kit_name: str) -> str:
    rd.word(c, key)
    if corners is not None and c not in corners:
        raise rd.fail(key, f"unknown corner {c!r} (kit {kit_name} has {', '.join(corners)})")
    return c


def _temp_list(rd: YamlReader, v, key: str) -> list[float]:
    return [rd.number(t, f"{key}[{i}]") for i, t in enumerate(rd.seq(v, key))]


def check_conditions(rd: YamlReader, cond: dict, kit=None) -> None:
    """The conditions every table shares: corners, temperatures, the short form, the
    corner-RC pairs, the Monte Carlo point and the named condition sets.  With a kit,
    corners and extraction styles must be the kit's."""
    kc = tuple(kit.corners) if kit is not None else None
    kn = kit.name if kit is not None else "?"
    corners = _corner_list(rd, rd.need(cond, "corners", "conditions"), "conditions.corners", kc, kn)
    _temp_list(rd, rd.need(cond, "temps", "conditions"), "conditions.temps")
    rd.number(rd.need(cond, "supply", "conditions"), "conditions.supply")
    for i, pair in enumerate(rd.seq(rd.need(cond, "short", "conditions"), "conditions.short")):
        key = f"conditions.short[{i}]"
        if not isinstance(pair, list) or len(pair) != 2:
            raise rd.fail(key, f"must be a [corner, temperature] pair, got {pair!r}")
        c = _corner(rd, pair[0], f"{key}[0]", kc, kn)
        if c not in corners:
            raise rd.fail(f"{key}[0]", f"corner {c!r} is not in conditions.corners")
        rd.number(pair[1], f"{key}[1]")
    rc = rd.mapping(rd.need(cond, "rc", "conditions"), "conditions.rc")
    for c in corners:
        if c not in rc:
            raise rd.fail(f"conditions.rc.{c}", "missing: every corner needs its extraction style")
    for c, style in rc.items():
        _corner(rd, c, f"conditions.rc.{c}", kc, kn)
        rd.word(style, f"conditions.rc.{c}")
        if kit is not None and style not in kit.pex_styles:
            raise rd.fail(f"conditions.rc.{c}",
                          f"unknown extraction style {style!r} (kit {kn} has {', '.join(kit.pex_styles)})")
    mc = rd.mapping(rd.need(cond, "monte_carlo", "conditions"), "conditions.monte_carlo")
    _corner(rd, rd.need(mc, "corner", "conditions.monte_carlo"), "conditions.monte_carlo.corner", kc, kn)
    rd.number(rd.need(mc, "temp", "conditions.monte_carlo"), "conditions.monte_carlo.temp")
    rd.integer(rd.need(mc, "runs", "conditions.monte_carlo"), "conditions.monte_carlo.runs", 2)
    rd.integer(rd.need(mc, "seed_base", "conditions.monte_carlo"), "conditions.monte_carlo.seed_base", 1)
    sets = rd.mapping(rd.need(cond, "sets", "conditions"), "conditions.sets")
    for name, st in sets.items():
        key = f"conditions.sets.{name}"
        rd.mapping(st, key)
        if "corners" in st:
            _corner_list(rd, st["corners"], f"{key}.corners", kc, kn)
        if "temps" in st:
            _temp_list(rd, st["temps"], f"{key}.temps")


def load_spec(path: Path, kit=None, origins: Path = ORIGINS) -> Spec:
    """The table in `path`, every key checked; with `kit`, its corners and extraction
    styles too; each limit of a cell the register `origins` knows held against it.
    Raises ParameterError naming the file, the key and what is wrong."""
    rd = YamlReader(path)
    data = rd.load()
    cell = rd.word(rd.need(data, "cell", ""), "cell")
    # Held against every table of the cell, wherever it lies: a copy elsewhere with a
    # looser limit is still the cell's table.
    register = {k.split(".", 1)[1]: o for k, o in load_origins(origins).items() if k.split(".", 1)[0] == cell}
    conditions = rd.mapping(rd.need(data, "conditions", ""), "conditions")
    check_conditions(rd, conditions, kit)
    sets = conditions["sets"]
    rows = []
    seen = set()
    # `rows: []` is a table of a cell no bench measures (judged by its sign-off alone);
    # a missing key is still an error, so a forgotten table is not read as an empty one
    for i, raw in enumerate(rd.seq(rd.need(data, "rows", ""), "rows", nonempty=False)):
        where = f"rows[{i}]"
        rd.mapping(raw, where)
        rid = rd.word(rd.need(raw, "id", where), f"{where}.id")
        if rid in seen:
            raise rd.fail(f"{where}.id", f"row id {rid!r} is repeated")
        seen.add(rid)
        where = f"rows.{rid}"
        kind = raw.get("kind")
        if kind not in KINDS:
            raise rd.fail(f"{where}.kind", f"must be one of {', '.join(KINDS)}, got {kind!r}")
        unit = raw.get("unit")
        if not isinstance(unit, str) or unit not in UNITS:
            raise rd.fail(f"{where}.unit", f"unknown unit {unit!r} (known: {', '.join(UNITS)})")
        lo, hi = rd.number(raw.get("min"), f"{where}.min"), rd.number(raw.get("max"), f"{where}.max")
        if kind == "binding" and lo is None and hi is None:
            raise rd.fail(where, "a binding row needs a min or a max")
        if lo is not None and hi is not None and lo > hi:
            raise rd.fail(where, f"min {lo:g} > max {hi:g}")
        set_name = raw.get("where", "typical")
        if not isinstance(set_name, str) or set_name not in sets:
            raise rd.fail(f"{where}.where", f"condition set {set_name!r} is not defined under conditions.sets")
        views = raw.get("views", list(VIEWS))
        for v in rd.seq(views, f"{where}.views"):
            if v not in VIEWS:
                raise rd.fail(f"{where}.views", f"unknown view {v!r} (known: {', '.join(VIEWS)})")
        worse = raw.get("worse")
        if (lo is not None or hi is not None) and worse is not None:
            raise rd.fail(f"{where}.worse", "a row with a limit is worse towards its limit; "
                                            "worse is for a row without one")
        if lo is None and hi is None and worse not in WORSE:
            raise rd.fail(f"{where}.worse", "a row without a limit must say which side is worse: "
                                            f"low, high or both (a range), got {worse!r}")
        revision = raw.get("revision")
        if revision is not None:
            rd.word(revision, f"{where}.revision")
        row = Row(
            id=rid, title=str(raw.get("title", rid)),
            figure=rd.word(rd.need(raw, "figure", where), f"{where}.figure"),
            unit=unit, kind=kind, min=lo, max=hi, use_abs=bool(raw.get("abs", False)), where=set_name,
            conditions=sets[set_name], brief=raw.get("brief"),
            brief_value=rd.number(raw.get("brief_value"), f"{where}.brief_value"),
            revision=revision, views=tuple(views), origin=raw.get("origin"), worse=worse,
        )
        if (lo is not None or hi is not None) and not (row.brief or row.origin):
            raise rd.fail(where, "a limit needs its origin: the brief's figure (brief) or where it was set (origin)")
        if rid in register:
            o = register[rid]
            _check_origin(row, o, lambda what, w=where: rd.fail(w, what))
            row = replace(row, set_limit=f"{o.limit_text()} ({o.set_by})")
        elif register and row.has_limit:
            raise rd.fail(where, f"limit {row.limit_text()} is not in the register {shown(Path(origins))}: "
                                 f"record there who set it, as {cell}.{rid}")
        _check_revision(row, lambda what, w=where: rd.fail(w, what))
        rows.append(row)
    for rid, o in register.items():
        if rid not in seen:
            raise rd.fail("rows", f"no row {rid}: {o.set_by} set its limit {o.limit_text()} "
                                  f"({shown(o.register)} {o.key})")
    variants = data.get("variants") or {}
    rd.mapping(variants, "variants")
    for name, v in variants.items():
        rd.mapping(v, f"variants.{name}")
    notes = data.get("notes") or {}
    return Spec(cell=cell, path=Path(path), source=str(data.get("source", "")),
                conditions=conditions, variants=variants, rows=tuple(rows), notes=notes)


def load_all(spec_dir: Path = SPEC_DIR, kit=None) -> list[Spec]:
    return [load_spec(p, kit) for p in sorted(Path(spec_dir).glob("*.yaml")) if p.name != ORIGINS.name]


# --- figures and verdicts -----------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """One measured value, in SI units, and what it was measured under."""

    figure: str
    value: float
    view: str            # "pre" | "post"
    corner: str
    temp: float
    rc: str = ""         # extraction style of a post-layout figure
    seed: int | None = None   # Monte Carlo samples only

    def to_dict(self) -> dict:
        d = {"figure": self.figure, "value": self.value, "view": self.view,
             "corner": self.corner, "temp": self.temp, "rc": self.rc}
        if self.seed is not None:
            d["seed"] = self.seed
        return d

    @staticmethod
    def from_dict(d: dict) -> "Figure":
        return Figure(d["figure"], float(d["value"]), d["view"], d["corner"], float(d["temp"]),
                      d.get("rc", ""), d.get("seed"))


def selects(cond: dict, f: Figure) -> bool:
    corners = cond.get("corners")
    temps = cond.get("temps")
    if corners is not None and f.corner not in corners:
        return False
    if temps is not None and not any(math.isclose(f.temp, t) for t in temps):
        return False
    return True


@dataclass(frozen=True)
class ViewVerdict:
    view: str
    measured: bool
    worst: float | None        # in the row's unit; None for a row where both ends matter
    passed: bool
    points: tuple[tuple[str, float, float], ...] = ()   # (corner, temp, value in unit)
    low: float | None = None   # the extremes, magnitudes for an |x| row
    high: float | None = None

    def text(self) -> str:
        """'pre 0.9857', or 'pre 1.003 .. 1.004' where both ends matter."""
        if self.worst is None:
            return f"{self.view} {self.low:#.4g} .. {self.high:#.4g}"
        return f"{self.view} {self.worst:#.4g}"


@dataclass(frozen=True)
class RowVerdict:
    row: Row
    variant: str
    views: tuple[ViewVerdict, ...]

    @property
    def measured(self) -> bool:
        return all(v.measured for v in self.views)

    @property
    def met(self) -> bool:
        return self.measured and all(v.passed for v in self.views)

    def shown(self) -> str:
        """The worst value of each measured view, in the row's unit: 'pre 1.000, post 0.9857 %'."""
        vals = [x.text() for x in self.views if x.measured]
        return (", ".join(vals) + f" {self.row.unit}") if vals else "not measured"

    @property
    def status(self) -> str:
        # a row without a limit can be neither met nor missed
        if self.row.kind == "report" or not self.row.has_limit:
            return "reported" if self.measured else "not measured"
        if not self.measured:
            return "not measured"
        return "met" if self.met else "NOT MET"


def evaluate_row(row: Row, variant: str, figures: list[Figure], views: tuple[str, ...]) -> RowVerdict:
    out = []
    for view in views:
        pts = [f for f in figures if f.figure == row.figure and f.view == view and selects(row.conditions, f)]
        if not pts:
            out.append(ViewVerdict(view, False, None, False))
            continue
        vals = [row.to_unit(f.value) for f in pts]
        worst = row.worst(vals)
        passed = (row.min is None and row.max is None) or all(row.passes(v) for v in vals)
        held = [abs(v) if row.use_abs else v for v in vals]
        out.append(ViewVerdict(view, True, worst, passed,
                               tuple((f.corner, f.temp, v) for f, v in zip(pts, vals)), min(held), max(held)))
    return RowVerdict(row, variant, tuple(out))


def result_has_layout(result: dict) -> bool:
    """Whether a run's result is of a cell with a layout (a block at schematic level has
    none yet; results older than that key have a layout when they were signed off)."""
    return bool(result.get("layout", bool(result.get("signoff"))))


def evaluate(spec: Spec, variant: str, figures: list[Figure], has_layout: bool) -> list[RowVerdict]:
    views_available = VIEWS if has_layout else ("pre",)
    return [evaluate_row(r, variant, figures, tuple(v for v in r.views if v in views_available) or ("pre",))
            for r in spec.rows]


@dataclass(frozen=True)
class NotMet:
    cell: str
    variant: str
    row: Row
    reason: str


def not_yet_met(specs: list[Spec], results: dict[str, tuple[list[Figure], bool]]) -> list[NotMet]:
    """Every binding row of every table that is not met or not yet measured.

    A binding row is held in every view it names, whether or not the cell has a layout
    yet: a block at schematic level stays in the list, with its pre-layout value, until
    the row is met after extraction.  `results` maps a variant name to its figures and
    whether it has a layout; a spec without variants is judged under its own cell name."""
    rows = []
    for spec in specs:
        for variant in (spec.variants or {spec.cell: {}}):
            figures, has_layout = results.get(variant, ([], False))
            for v in evaluate(spec, variant, figures, True):
                if v.row.kind != "binding" or v.met:
                    continue
                if not figures:
                    reason = "not measured"
                else:
                    parts = []
                    for x in v.views:
                        if not x.measured:
                            why = "" if has_layout or x.view == "pre" else " (no layout yet)"
                            parts.append(f"{x.view}: not measured{why}")
                        else:
                            shown_ = x.text().split(" ", 1)[1]
                            parts.append(f"{x.view}: {shown_} {v.row.unit} {'met' if x.passed else 'MISSED'}")
                    reason = "; ".join(parts)
                rows.append(NotMet(spec.cell, variant, v.row, reason))
    return rows


def format_not_met(items: list[NotMet]) -> str:
    lines = [f"NOT-YET-MET binding rows: {len(items)}"]
    for it in items:
        brief = f" [brief: {it.row.brief}]" if it.row.brief else ""
        lines.append(f"  {it.variant:<14} {it.row.id:<26} {it.row.limit_text():<18}{brief}  -- {it.reason}")
    return "\n".join(lines)


STRETCH_HEAD = "Stretch rows (measured and printed; they gate nothing):"


def stretch_line(variant: str, v: RowVerdict) -> str:
    return f"  {variant:<14} {v.row.id:<26} {v.row.limit_text():<18} {v.shown()}"


def format_stretch(specs: list[Spec], results: dict[str, tuple[list[Figure], bool]]) -> str:
    lines = [STRETCH_HEAD]
    for spec in specs:
        for variant in (spec.variants or {spec.cell: {}}):
            figures, has_layout = results.get(variant, ([], False))
            lines += [stretch_line(variant, v) for v in evaluate(spec, variant, figures, has_layout)
                      if v.row.kind == "stretch"]
    return "\n".join(lines)
