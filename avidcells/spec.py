"""Specifications as data, and the verdicts held against them.

One table per cell in spec/<cell>.yaml.  Each row names a figure the benches measure,
its unit, min and/or max, whether it is binding or stretch (or a reported figure with
no limit), the set of conditions it holds over, and its origin: the customer's
requirements, or a named design decision of the library.  A row without a limit says
which side of it is worse (`worse: low | high | both`), so its worst case is not its
best.

A limit never changes.  Every limit of every table is held against one register,
spec/origins.yaml: who set it (the requirements, cited by title and the row's words,
or a design decision with its reason) and the figure, unit, sense, kind and condition
set as it was set.  A table whose limit differs from its origin's by any amount, in
either direction, fails to load with one line naming the file, the row, the limit and
the origin; so does a row with a key the schema does not know (a `revision:`, say).

A row holds over every point of its set: each corner at each temperature, and for a
Monte Carlo row each of its seeds.  A view of a row is met only when every point was
measured, is a number, and passes; a point not measured, a NaN or an unparsed value is
never a pass, and the verdict names how many points and which cause.  Figures arrive
in SI units (fractions, V, A, ohm, ...) and are shown in the row's unit.  A binding
row is met only when it is met in every view it names (pre-layout, and post-layout).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from .errors import ParameterError

# binding: the requirements' rows (and the library's gates), judged in every verdict;
# stretch: measured and printed, gating nothing; report: a figure without a limit;
# target: a design target the library set itself (origin: a named decision), judged at
# every point of its set and standing in the not-yet-met list until met, gating no verdict
KINDS = ("binding", "stretch", "report", "target")
# Factor from the SI value a bench reports to the unit a row is written in.
UNITS = {
    "%": 100.0, "V": 1.0, "mV": 1e3, "A": 1.0, "uA": 1e6, "nA": 1e9, "ohm": 1.0,
    "Mohm": 1e-6, "Gohm": 1e-9, "dB": 1.0, "deg": 1.0, "Hz": 1.0, "kHz": 1e-3,
    "S": 1.0, "uS": 1e6, "mm2": 1.0, "um2": 1.0, "uVrms": 1e6, "V/V": 1.0,
    "count": 1.0, "1": 1.0,
}
VIEWS = ("pre", "post")

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
# Not tables: the register every table's limits are held against, and the register of
# everything the requirements ask for (status.py).
ORIGINS = SPEC_DIR / "origins.yaml"
NOT_TABLES = ("origins.yaml", "register.yaml")
WORSE = ("low", "high", "both")
# The keys a row may have; anything else (a `revision:`, a misspelt limit) is refused.
ROW_KEYS = ("id", "title", "figure", "unit", "kind", "min", "max", "abs", "where", "views", "worse",
            "origin", "samples")
# Where a limit comes from: the customer's requirements, or a named design decision.
REQUIREMENTS = "requirements"
DECISION = re.compile(r"decision (\w+)")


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
    where: str                       # the name of its condition set ("typical", "corners", ...)
    conditions: dict                 # that set: corners, temperatures, and what else holds
    origin: str | None               # "requirements" or "decision <name>"; None for a report row
    views: tuple[str, ...]
    worse: str | None = None         # a row without a limit: "low", "high" or "both" (a range)
    cite: str | None = None          # its origin in words, from the register
    samples: str | None = None       # a Monte Carlo row: the figure of its per-seed samples

    @property
    def has_limit(self) -> bool:
        return self.min is not None or self.max is not None

    def passes(self, value: float) -> bool:
        """The gate itself: inclusive at both limits; a NaN never passes."""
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
        if not vals:
            raise ValueError(f"row {self.id}: no value to take the worst of")
        if self.max is not None and self.min is None:
            return max(vals)
        if self.min is not None and self.max is None:
            return min(vals)
        if self.min is None and self.max is None:
            if self.worse == "both":
                return None
            return max(vals) if self.worse == "high" else min(vals)
        return min(vals, key=lambda v: min(v - self.min, self.max - v))

    def points(self) -> list[tuple[str, float]]:
        """Every (corner, temperature) of the row's set, in the set's order."""
        return [(c, float(t)) for c in self.conditions["corners"] for t in self.conditions["temps"]]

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


# --- the register of origins --------------------------------------------------------

@dataclass(frozen=True)
class Origin:
    """One limit as its origin set it: the register's entry `<cell>.<row id>`."""

    key: str
    origin: str                 # "requirements" or "decision <name>"
    words: str                  # the origin in words: the requirements' title and row, or the decision's reason
    figure: str
    unit: str
    min: float | None
    max: float | None
    use_abs: bool
    conditions: dict            # the corners, temperatures and settings it holds over
    decided: dict               # condition -> the design decision that set it (not the requirements)
    kind: str
    register: Path

    @property
    def cell(self) -> str:
        return self.key.split(".", 1)[0]

    @property
    def row_id(self) -> str:
        return self.key.split(".", 1)[1]

    @property
    def has_limit(self) -> bool:
        return self.min is not None or self.max is not None

    def limit_text(self) -> str:
        return limit_text(self.min, self.max, self.unit, self.use_abs)

    def who(self) -> str:
        """Short: 'the customer requirements' or 'design decision <name>'."""
        return "the customer requirements" if self.origin == REQUIREMENTS else f"design decision {self.origin.split()[1]}"


@dataclass(frozen=True)
class Register:
    """spec/origins.yaml: the requirements' title, the named design decisions with
    their reasons, and every limit as its origin set it."""

    title: str
    decisions: dict[str, str]
    limits: dict[str, Origin]
    path: Path


def load_register(path: Path = ORIGINS) -> Register:
    rd = YamlReader(path)
    data = rd.load()
    unknown = [k for k in data if k not in ("sources", "decisions", "limits")]
    if unknown:
        raise rd.fail(str(unknown[0]), "unknown key (the register has sources, decisions, limits)")
    sources = rd.mapping(rd.need(data, "sources", ""), "sources")
    title = rd.word(rd.need(sources, REQUIREMENTS, "sources"), f"sources.{REQUIREMENTS}")
    decisions = {}
    for name, reason in rd.mapping(rd.need(data, "decisions", ""), "decisions").items():
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise rd.fail(f"decisions.{name}", "a decision is named by one word")
        decisions[name] = rd.word(reason, f"decisions.{name}")
    out = {}
    keys = ("origin", "cite", "figure", "unit", "min", "max", "abs", "conditions", "decided", "kind")
    for key, raw in rd.mapping(rd.need(data, "limits", ""), "limits").items():
        where = f"limits.{key}"
        if not isinstance(key, str) or not re.fullmatch(r"\w+\.\w+", key):
            raise rd.fail(where, "must be named <cell>.<row id>")
        rd.mapping(raw, where)
        unknown = [k for k in raw if k not in keys]
        if unknown:
            raise rd.fail(f"{where}.{unknown[0]}", f"unknown key (an entry has {', '.join(keys)})")
        origin = rd.word(rd.need(raw, "origin", where), f"{where}.origin")
        m = DECISION.fullmatch(origin)
        if origin == REQUIREMENTS:
            words = f"{title}, {rd.word(rd.need(raw, 'cite', where), f'{where}.cite')}"
        elif m:
            if m.group(1) not in decisions:
                raise rd.fail(f"{where}.origin", f"no decision {m.group(1)!r} under decisions")
            words = f"design decision {m.group(1)}: {decisions[m.group(1)]}"
        else:
            raise rd.fail(f"{where}.origin", f"must be '{REQUIREMENTS}' or 'decision <name>', got {origin!r}")
        unit = rd.word(rd.need(raw, "unit", where), f"{where}.unit")
        if unit not in UNITS:
            raise rd.fail(f"{where}.unit", f"unknown unit {unit!r}")
        lo, hi = rd.number(raw.get("min"), f"{where}.min"), rd.number(raw.get("max"), f"{where}.max")
        kind = raw.get("kind")
        if kind not in KINDS:
            raise rd.fail(f"{where}.kind", f"must be one of {', '.join(KINDS)}, got {kind!r}")
        if lo is None and hi is None and kind in ("binding", "target"):
            raise rd.fail(where, f"a {kind} entry needs the min or the max its origin set")
        if kind == "target" and not m:
            raise rd.fail(f"{where}.origin", "a target is the library's own: its origin is 'decision <name>'")
        use_abs = raw.get("abs", False)
        if not isinstance(use_abs, bool):
            raise rd.fail(f"{where}.abs", f"must be true or false, got {use_abs!r}")
        cond = rd.mapping(rd.need(raw, "conditions", where), f"{where}.conditions")
        for k in ("corners", "temps"):
            rd.need(cond, k, f"{where}.conditions")
        _temp_list(rd, cond["temps"], f"{where}.conditions.temps")
        decided = rd.mapping(raw.get("decided") or {}, f"{where}.decided")
        for k, name in decided.items():
            if k not in cond:
                raise rd.fail(f"{where}.decided.{k}", "names no condition of the entry")
            if name not in decisions:
                raise rd.fail(f"{where}.decided.{k}", f"no decision {name!r} under decisions")
        out[key] = Origin(key, origin, words, rd.word(rd.need(raw, "figure", where), f"{where}.figure"), unit, lo,
                          hi, use_abs, cond, decided, kind, Path(path))
    return Register(title, decisions, out, Path(path))


def load_origins(path: Path = ORIGINS) -> dict[str, Origin]:
    """The register's limits: `<cell>.<row id>` -> the limit as its origin set it."""
    return load_register(path).limits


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
    """The row against its register entry: the same origin, figure, sense, kind and
    set, and exactly the same limit: a limit never changes, eased or tightened."""
    reg = f"{shown(o.register)} {o.key}"
    if r.origin != o.origin:
        raise fail(f"origin {r.origin!r} is not {o.origin!r}, which set this row ({reg})")
    for what, got, want in (("figure", r.figure, o.figure), ("unit", r.unit, o.unit),
                            ("kind", r.kind, o.kind), ("abs", r.use_abs, o.use_abs)):
        if got != want:
            raise fail(f"{what} {got} differs from {want}, as {o.who()} set it ({reg})")
    # a corner or a temperature dropped from the row's set loosens it as surely as its limit
    if not _same_conditions(r.conditions, o.conditions):
        raise fail(f"conditions {r.conditions} (set {r.where}) differ from {o.conditions}, "
                   f"as {o.who()} set them ({reg})")
    u = r.unit
    for side, got, want in (("min", r.min, o.min), ("max", r.max, o.max)):
        if got is None and want is None:
            continue
        if want is None:
            raise fail(f"{side} {got:g} {u}, but {o.who()} set no {side} ({reg}); a limit never changes")
        if got is None:
            raise fail(f"no {side}, but {o.who()} set {side} {want:g} {u} ({reg}); a limit never changes")
        if not math.isclose(got, want, rel_tol=1e-12, abs_tol=1e-12):
            raise fail(f"{side} {got:g} {u} is not the {want:g} {u} that {o.who()} set ({reg}); "
                       f"a limit never changes")


def _corner_list(rd: YamlReader, v, key: str, corners: tuple[str, ...] | None, kit_name: str) -> list[str]:
    out = []
    for i, c in enumerate(rd.seq(v, key)):
        out.append(_corner(rd, c, f"{key}[{i}]", corners, kit_name))
    if len(set(out)) != len(out):
        raise rd.fail(key, f"names a corner twice: {out}")
    return out


def _corner(rd: YamlReader, c, key: str, corners: tuple[str, ...] | None, kit_name: str) -> str:
    rd.word(c, key)
    if corners is not None and c not in corners:
        raise rd.fail(key, f"unknown corner {c!r} (kit {kit_name} has {', '.join(corners)})")
    return c


def _temp_list(rd: YamlReader, v, key: str) -> list[float]:
    out = [rd.number(t, f"{key}[{i}]") for i, t in enumerate(rd.seq(v, key))]
    if len(set(out)) != len(out):
        raise rd.fail(key, f"names a temperature twice: {out}")
    return out


def _subset(rd: YamlReader, key: str, what: str, got: list, within: list, of: str) -> None:
    extra = [x for x in got if not any(x == y or (isinstance(x, float) and math.isclose(x, float(y)))
                                       for y in within)]
    if extra:
        raise rd.fail(key, f"{what} {', '.join(map(str, extra))} not in {of}")


def check_conditions(rd: YamlReader, cond: dict, kit=None) -> None:
    """The conditions every table shares: corners, temperatures, the short form, the
    corner-RC pairs, the Monte Carlo's points, runs and seeds, and the named condition
    sets.  With a kit, corners and extraction styles must be the kit's."""
    kc = tuple(kit.corners) if kit is not None else None
    kn = kit.name if kit is not None else "?"
    corners = _corner_list(rd, rd.need(cond, "corners", "conditions"), "conditions.corners", kc, kn)
    temps = _temp_list(rd, rd.need(cond, "temps", "conditions"), "conditions.temps")
    rd.number(rd.need(cond, "supply", "conditions"), "conditions.supply")
    for i, pair in enumerate(rd.seq(rd.need(cond, "short", "conditions"), "conditions.short")):
        key = f"conditions.short[{i}]"
        if not isinstance(pair, list) or len(pair) != 2:
            raise rd.fail(key, f"must be a [corner, temperature] pair, got {pair!r}")
        c = _corner(rd, pair[0], f"{key}[0]", kc, kn)
        if c not in corners:
            raise rd.fail(f"{key}[0]", f"corner {c!r} is not in conditions.corners")
        _subset(rd, f"{key}[1]", "temperature", [rd.number(pair[1], f"{key}[1]")], temps, "conditions.temps")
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
    # the Monte Carlo runs at every point of its own corners and temperatures, the same
    # seeds at each, so a sample is one draw wherever it runs
    mc = rd.mapping(rd.need(cond, "monte_carlo", "conditions"), "conditions.monte_carlo")
    unknown = [k for k in mc if k not in ("corners", "temps", "runs", "seed_base")]
    if unknown:
        raise rd.fail(f"conditions.monte_carlo.{unknown[0]}",
                      "unknown key (the Monte Carlo has corners, temps, runs, seed_base)")
    mc_corners = _corner_list(rd, rd.need(mc, "corners", "conditions.monte_carlo"),
                              "conditions.monte_carlo.corners", kc, kn)
    _subset(rd, "conditions.monte_carlo.corners", "corner", mc_corners, corners, "conditions.corners")
    mc_temps = _temp_list(rd, rd.need(mc, "temps", "conditions.monte_carlo"), "conditions.monte_carlo.temps")
    _subset(rd, "conditions.monte_carlo.temps", "temperature", mc_temps, temps, "conditions.temps")
    runs = rd.integer(rd.need(mc, "runs", "conditions.monte_carlo"), "conditions.monte_carlo.runs", 2)
    rd.integer(rd.need(mc, "seed_base", "conditions.monte_carlo"), "conditions.monte_carlo.seed_base", 1)
    sets = rd.mapping(rd.need(cond, "sets", "conditions"), "conditions.sets")
    for name, st in sets.items():
        key = f"conditions.sets.{name}"
        rd.mapping(st, key)
        # a set names its points: without them a row would hold over nothing
        set_corners = _corner_list(rd, rd.need(st, "corners", key), f"{key}.corners", kc, kn)
        set_temps = _temp_list(rd, rd.need(st, "temps", key), f"{key}.temps")
        if "runs" in st:
            if rd.integer(st["runs"], f"{key}.runs", 2) != runs:
                raise rd.fail(f"{key}.runs", f"{st['runs']} runs, but conditions.monte_carlo runs {runs}")
            _subset(rd, f"{key}.corners", "corner", set_corners, mc_corners, "conditions.monte_carlo.corners")
            _subset(rd, f"{key}.temps", "temperature", set_temps, mc_temps, "conditions.monte_carlo.temps")


def load_spec(path: Path, kit=None, origins: Path = ORIGINS) -> Spec:
    """The table in `path`, every key checked; with `kit`, its corners and extraction
    styles too; each limit of a cell the register `origins` knows held against it.
    Raises ParameterError naming the file, the key and what is wrong."""
    rd = YamlReader(path)
    data = rd.load()
    cell = rd.word(rd.need(data, "cell", ""), "cell")
    # Held against every table of the cell, wherever it lies: a copy elsewhere with a
    # looser limit is still the cell's table.
    reg = load_register(origins)
    register = {o.row_id: o for o in reg.limits.values() if o.cell == cell}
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
        unknown = [k for k in raw if k not in ROW_KEYS]
        if unknown:
            why = " (a limit never changes: there is no revision)" if unknown[0] == "revision" else ""
            raise rd.fail(f"{where}.{unknown[0]}", f"unknown key{why}; a row has {', '.join(ROW_KEYS)}")
        kind = raw.get("kind")
        if kind not in KINDS:
            raise rd.fail(f"{where}.kind", f"must be one of {', '.join(KINDS)}, got {kind!r}")
        unit = raw.get("unit")
        if not isinstance(unit, str) or unit not in UNITS:
            raise rd.fail(f"{where}.unit", f"unknown unit {unit!r} (known: {', '.join(UNITS)})")
        lo, hi = rd.number(raw.get("min"), f"{where}.min"), rd.number(raw.get("max"), f"{where}.max")
        if kind in ("binding", "target") and lo is None and hi is None:
            raise rd.fail(where, f"a {kind} row needs a min or a max")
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
        use_abs = raw.get("abs", False)
        if not isinstance(use_abs, bool):
            raise rd.fail(f"{where}.abs", f"must be true or false, got {use_abs!r}")
        samples = raw.get("samples")
        if samples is not None:
            rd.word(samples, f"{where}.samples")
            if "runs" not in sets[set_name]:
                raise rd.fail(f"{where}.samples", f"set {set_name} has no runs: samples are a Monte Carlo's")
        origin = raw.get("origin")
        if origin is not None:
            rd.word(origin, f"{where}.origin")
        row = Row(
            id=rid, title=str(raw.get("title", rid)),
            figure=rd.word(rd.need(raw, "figure", where), f"{where}.figure"),
            unit=unit, kind=kind, min=lo, max=hi, use_abs=use_abs, where=set_name,
            conditions=sets[set_name], origin=origin, views=tuple(views), worse=worse, samples=samples,
        )
        if rid in register:
            o = register[rid]
            _check_origin(row, o, lambda what, w=where: rd.fail(w, what))
            row = replace(row, cite=o.words)
        elif row.has_limit or origin is not None:
            raise rd.fail(where, f"{'limit ' + row.limit_text() if row.has_limit else 'origin ' + repr(origin)} "
                                 f"is not in the register {shown(Path(origins))}: record there who set it, "
                                 f"as {cell}.{rid}")
        rows.append(row)
    for rid, o in register.items():
        if rid not in seen:
            raise rd.fail("rows", f"no row {rid}: {o.who()} set it ({o.limit_text()}; "
                                  f"{shown(o.register)} {o.key})")
    variants = data.get("variants") or {}
    rd.mapping(variants, "variants")
    for name, v in variants.items():
        rd.mapping(v, f"variants.{name}")
    notes = data.get("notes") or {}
    return Spec(cell=cell, path=Path(path), source=str(data.get("source", "")),
                conditions=conditions, variants=variants, rows=tuple(rows), notes=notes)


def load_all(spec_dir: Path = SPEC_DIR, kit=None) -> list[Spec]:
    return [load_spec(p, kit) for p in sorted(Path(spec_dir).glob("*.yaml")) if p.name not in NOT_TABLES]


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
    note: str = ""       # why the value is no number (a value that did not parse)

    def to_dict(self) -> dict:
        d = {"figure": self.figure, "value": self.value, "view": self.view,
             "corner": self.corner, "temp": self.temp, "rc": self.rc}
        if self.seed is not None:
            d["seed"] = self.seed
        if self.note:
            d["note"] = self.note
        return d

    @staticmethod
    def from_dict(d: dict) -> "Figure":
        """A figure as a results file holds it.  A value that is missing or no number
        becomes a NaN that says so (the row it belongs to is then missed, with that
        cause); a figure that cannot be placed (no name, view, corner or temperature)
        raises KeyError or ValueError."""
        if "value" not in d:
            value, note = math.nan, "no value"
        else:
            raw = d["value"]
            try:
                if isinstance(raw, bool):
                    raise TypeError
                value, note = float(raw), str(d.get("note", ""))
            except (TypeError, ValueError):
                value, note = math.nan, f"unparsed value {raw!r}"
        return Figure(d["figure"], value, d["view"], d["corner"], float(d["temp"]), d.get("rc", ""),
                      d.get("seed"), note)


def selects(cond: dict, f: Figure) -> bool:
    corners = cond.get("corners")
    temps = cond.get("temps")
    if corners is not None and f.corner not in corners:
        return False
    if temps is not None and not any(math.isclose(f.temp, t) for t in temps):
        return False
    return True


def _point_text(corner: str, temp: float) -> str:
    return f"{corner} {temp:g} C"


@dataclass(frozen=True)
class ViewVerdict:
    """One view of a row over every point of its set."""

    view: str
    expected: int                                          # points of the row's set
    points: tuple[tuple[str, float, float], ...] = ()      # (corner, temp, value in unit) that are numbers
    missing: tuple[tuple[str, float], ...] = ()            # points without a figure
    bad: tuple[tuple[str, float, str], ...] = ()           # (corner, temp, cause): NaN, unparsed, twice, samples short
    failed: tuple[tuple[str, float, float], ...] = ()      # numbers past the limit
    worst: float | None = None  # in the row's unit; None for a row where both ends matter
    low: float | None = None    # the extremes, magnitudes for an |x| row
    high: float | None = None

    @property
    def measured(self) -> bool:
        return bool(self.points or self.bad)

    @property
    def complete(self) -> bool:
        return not self.missing and not self.bad

    @property
    def passed(self) -> bool:
        return self.complete and not self.failed

    def coverage(self) -> str:
        """'' when every point is a number; else how many were and why the others are not."""
        parts = []
        if self.missing or self.bad:
            parts.append(f"{len(self.points)} of {self.expected} points")
        if self.missing:
            parts.append(f"{len(self.missing)} not measured")
        for corner, temp, cause in self.bad[:3]:
            parts.append(f"{_point_text(corner, temp)}: {cause}")
        if len(self.bad) > 3:
            parts.append(f"{len(self.bad) - 3} more points not numbers")
        return "; ".join(parts)

    def text(self) -> str:
        """'pre 0.9857', 'pre 1.003 .. 1.004' where both ends matter, with the coverage
        when a point is missing or no number."""
        if not self.points:
            value = f"{self.view} -"
        elif self.worst is None:
            value = f"{self.view} {self.low:#.4g} .. {self.high:#.4g}"
        else:
            value = f"{self.view} {self.worst:#.4g}"
        cov = self.coverage()
        return f"{value} ({cov})" if cov else value


@dataclass(frozen=True)
class RowVerdict:
    row: Row
    variant: str
    views: tuple[ViewVerdict, ...]

    @property
    def measured(self) -> bool:
        """Some point measured in every view the row is held in."""
        return all(v.measured for v in self.views)

    @property
    def met(self) -> bool:
        return bool(self.views) and all(v.passed for v in self.views)

    def shown(self) -> str:
        """The worst value of each measured view, in the row's unit: 'pre 1.000, post 0.9857 %'."""
        vals = [x.text() for x in self.views if x.measured]
        return (", ".join(vals) + f" {self.row.unit}") if vals else "not measured"

    @property
    def status(self) -> str:
        measured = [v for v in self.views if v.measured]
        if self.row.kind == "report" or not self.row.has_limit:
            # a row without a limit can be neither met nor missed
            if not measured:
                return "not measured"
            return "reported" if all(v.complete for v in self.views) else "reported in part"
        if any(v.failed or v.bad for v in self.views):
            return "NOT MET"
        if not measured:
            return "not measured"
        return "met" if self.met else "INCOMPLETE"

    def why(self, run: str = "in this run") -> str:
        """The status in words, per view: 'pre: met at 3 of 15 points; 12 not measured in this run'."""
        parts = []
        # a row without a limit is reported, never met
        ok = "met" if self.row.has_limit and self.row.kind != "report" else "reported"
        for v in self.views:
            if not v.measured:
                parts.append(f"{v.view}: not measured {run}")
                continue
            value = v.text().split(" ", 1)[1].split(" (", 1)[0] + f" {self.row.unit}"
            if v.failed or v.bad:
                what = f"{value} MISSED" + (f" at {len(v.failed)} of {v.expected} points" if v.failed else "")
                causes = [f"{_point_text(c, t)}: {cause}" for c, t, cause in v.bad[:3]]
                parts.append(f"{v.view}: {what}" + (f" ({'; '.join(causes)})" if causes else ""))
            elif v.missing:
                parts.append(f"{v.view}: {value} {ok} at {len(v.points)} of {v.expected} points; "
                             f"{len(v.missing)} not measured {run}")
            else:
                parts.append(f"{v.view}: {value} {ok}")
        return "; ".join(parts)


def evaluate_row(row: Row, variant: str, figures: list[Figure], views: tuple[str, ...]) -> RowVerdict:
    runs = row.conditions.get("runs")
    out = []
    for view in views:
        at: dict[tuple[str, float], list[Figure]] = {}
        for f in figures:
            if f.figure == row.figure and f.view == view and selects(row.conditions, f):
                at.setdefault((f.corner, f.temp), []).append(f)
        samples: dict[tuple[str, float], list[Figure]] = {}
        if row.samples:
            for f in figures:
                if f.figure == row.samples and f.view == view and selects(row.conditions, f):
                    samples.setdefault((f.corner, f.temp), []).append(f)
        points, missing, bad, failed = [], [], [], []
        for corner, temp in row.points():
            key = next((k for k in at if k[0] == corner and math.isclose(k[1], temp)), None)
            if key is None:
                missing.append((corner, temp))
                continue
            fs = at[key]
            if len(fs) > 1:
                bad.append((corner, temp, f"measured {len(fs)} times"))
                continue
            f = fs[0]
            if math.isnan(f.value) or math.isinf(f.value):
                bad.append((corner, temp, f.note or f"{f.value} (no number)"))
                continue
            if row.samples:
                got = next((v for k, v in samples.items() if k[0] == corner and math.isclose(k[1], temp)), [])
                seeds = {s.seed for s in got if s.seed is not None and math.isfinite(s.value)}
                if len(seeds) != runs or len(got) != runs:
                    bad.append((corner, temp, f"{len(seeds)} of {runs} Monte Carlo samples"))
                    continue
            v = row.to_unit(f.value)
            points.append((corner, temp, v))
            if row.has_limit and not row.passes(v):
                failed.append((corner, temp, v))
        held = [abs(v) if row.use_abs else v for _, _, v in points]
        out.append(ViewVerdict(view, len(row.points()), tuple(points), tuple(missing), tuple(bad), tuple(failed),
                               row.worst([v for _, _, v in points]) if points else None,
                               min(held) if held else None, max(held) if held else None))
    return RowVerdict(row, variant, tuple(out))


def result_has_layout(result: dict) -> bool:
    """Whether a run's result is of a cell with a layout (a block at schematic level has
    none yet; results older than that key have a layout when they were signed off)."""
    return bool(result.get("layout", bool(result.get("signoff"))))


def evaluate(spec: Spec, variant: str, figures: list[Figure], has_layout: bool = True) -> list[RowVerdict]:
    """Every row in every view it names.  A cell without a layout is still held in the
    post view: it stands there not measured, so it cannot be met."""
    return [evaluate_row(r, variant, figures, r.views) for r in spec.rows]


@dataclass(frozen=True)
class NotMet:
    """One item of the list: a row not met (or a stretch row never measured), a row of a
    cell not built yet, or a cell, view, bench or fault not built yet."""

    what: str            # "row", "cell", "view", "bench", "fault"
    name: str            # "<variant>.<row id>", or the item's name
    limit: str           # the limit in words ("" for an item that is no row)
    reason: str          # its state: the best figure so far, or why it is not built
    origin: str = ""     # "requirements" or "decision <name>"

    def line(self) -> str:
        lim = f" {self.limit}" if self.limit else ""
        org = f" [{self.origin}]" if self.origin else ""
        return f"  {self.what:<6} {self.name:<40}{lim}{org}  -- {self.reason}"


def not_yet_met(specs: list[Spec], results: dict[str, tuple[list[Figure], bool]],
                run: str = "in this run") -> list[NotMet]:
    """Every row of the tables that is not met yet: each binding row not met at every
    point of its set in every view it names (a block at schematic level stays with its
    pre-layout value until it is met after extraction), and each stretch row never
    measured.  `results` maps a variant to its figures and whether it has a layout; a
    table without variants is judged under its cell's name."""
    items = []
    for spec in specs:
        for variant in (spec.variants or {spec.cell: {}}):
            figures, has_layout = results.get(variant, ([], False))
            for v in evaluate(spec, variant, figures, has_layout):
                name = f"{variant}.{v.row.id}"
                if v.row.kind == "binding" and not v.met:
                    reason = v.why(run) if figures else f"not measured {run}"
                    if figures and not has_layout and "post" in v.row.views:
                        reason += " (no layout yet)"
                    items.append(NotMet("row", name, v.row.limit_text(), reason, v.row.origin or ""))
                elif v.row.kind == "target" and not v.met:
                    reason = v.why(run) if figures else f"not measured {run}"
                    items.append(NotMet("target", name, v.row.limit_text(), reason, v.row.origin or ""))
                elif v.row.kind == "stretch" and not any(x.measured for x in v.views):
                    why = " (no layout yet)" if figures and not has_layout and "post" in v.row.views else ""
                    items.append(NotMet("row", name, v.row.limit_text(), f"stretch row not built: never measured{why}",
                                        v.row.origin or ""))
    return items


def format_not_met(items: list[NotMet]) -> str:
    lines = [f"NOT-YET-MET (rows not met, and what is not built yet): {len(items)}"]
    lines += [it.line() for it in items]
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
