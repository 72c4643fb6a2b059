"""Specifications as data, and the verdicts held against them.

One table per cell in spec/<cell>.yaml.  Each row names a figure the benches measure,
its unit, min and/or max, whether it is binding or stretch (or a reported figure with
no limit), the conditions it is measured under, and the brief's figure where the brief
has one.  A limit that differs from the brief's figure carries its revision: the
reason, and a change of at most a factor of 2 (6 dB, 10 degrees).

Figures arrive in SI units (fractions, V, A, ohm, ...) and are shown in the row's unit.
A binding row is met only when it is measured and passes in every view (pre-layout,
and post-layout once a layout exists); every binding row that is not met goes in ONE
list, which CI prints.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import ParameterError

KINDS = ("binding", "stretch", "report")
# Factor from the SI value a bench reports to the unit a row is written in.
UNITS = {
    "%": 100.0, "V": 1.0, "mV": 1e3, "A": 1.0, "uA": 1e6, "nA": 1e9, "ohm": 1.0,
    "Mohm": 1e-6, "Gohm": 1e-9, "dB": 1.0, "deg": 1.0, "Hz": 1.0, "kHz": 1e-3,
    "S": 1.0, "uS": 1e6, "mm2": 1.0, "um2": 1.0, "uVrms": 1e6, "V/V": 1.0,
}
# How far a revised limit may move from the brief's figure.
LOG_UNITS = {"dB": 6.0, "deg": 10.0}
MAX_REVISION_FACTOR = 2.0
VIEWS = ("pre", "post")

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"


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
    views: tuple[str, ...]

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

    def worst(self, values: list[float]) -> float:
        """The value nearest to failing: the largest for a max, the smallest for a min,
        and for a window the one with the least margin."""
        vals = [abs(v) if self.use_abs else v for v in values]
        if self.max is not None and self.min is None:
            return max(vals)
        if self.min is not None and self.max is None:
            return min(vals)
        if self.min is None and self.max is None:
            return max(vals, key=abs)
        return min(vals, key=lambda v: min(v - self.min, self.max - v))

    def limit_text(self) -> str:
        a = "|x| " if self.use_abs else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} .. {self.max:g} {self.unit}"
        if self.max is not None:
            return f"{a}<= {self.max:g} {self.unit}"
        if self.min is not None:
            return f"{a}>= {self.min:g} {self.unit}"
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


def _num(v, what: str) -> float | None:
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ParameterError(f"{what} must be a number, got {v!r}")
    return float(v)


def _check_revision(r: Row) -> None:
    if r.brief_value is None:
        return
    limit = r.max if r.max is not None else r.min
    if limit is None:
        raise ParameterError(f"row {r.id}: a brief figure needs a limit")
    if math.isclose(limit, r.brief_value, rel_tol=1e-12, abs_tol=1e-12):
        return
    if not r.revision:
        raise ParameterError(f"row {r.id}: limit {limit:g} differs from the brief's {r.brief_value:g} "
                             "without a written revision")
    if r.unit in LOG_UNITS:
        if abs(limit - r.brief_value) > LOG_UNITS[r.unit] + 1e-12:
            raise ParameterError(f"row {r.id}: revision moves the limit by more than {LOG_UNITS[r.unit]} {r.unit}")
    else:
        ratio = limit / r.brief_value if r.brief_value else math.inf
        if not 1 / MAX_REVISION_FACTOR - 1e-12 <= ratio <= MAX_REVISION_FACTOR + 1e-12:
            raise ParameterError(f"row {r.id}: revision moves the limit by more than a factor of {MAX_REVISION_FACTOR:g}")


def load_spec(path: Path) -> Spec:
    data = yaml.safe_load(Path(path).read_text())
    if not isinstance(data, dict) or "cell" not in data or "rows" not in data:
        raise ParameterError(f"{path}: a spec needs 'cell' and 'rows'")
    conditions = data.get("conditions", {})
    rows = []
    seen = set()
    for raw in data["rows"]:
        rid = raw.get("id")
        if not rid or rid in seen:
            raise ParameterError(f"{path}: row id {rid!r} missing or repeated")
        seen.add(rid)
        kind = raw.get("kind")
        if kind not in KINDS:
            raise ParameterError(f"{path}: row {rid}: kind must be one of {KINDS}, got {kind!r}")
        unit = raw.get("unit")
        if unit not in UNITS:
            raise ParameterError(f"{path}: row {rid}: unknown unit {unit!r}")
        lo, hi = _num(raw.get("min"), f"{rid}.min"), _num(raw.get("max"), f"{rid}.max")
        if kind == "binding" and lo is None and hi is None:
            raise ParameterError(f"{path}: row {rid}: a binding row needs a min or a max")
        if lo is not None and hi is not None and lo > hi:
            raise ParameterError(f"{path}: row {rid}: min {lo} > max {hi}")
        where = raw.get("where", "typical")
        if where not in conditions.get("sets", {}):
            raise ParameterError(f"{path}: row {rid}: condition set {where!r} is not defined under conditions.sets")
        row = Row(
            id=rid, title=raw.get("title", rid), figure=raw["figure"], unit=unit, kind=kind,
            min=lo, max=hi, use_abs=bool(raw.get("abs", False)), where=where,
            conditions=conditions["sets"][where], brief=raw.get("brief"),
            brief_value=_num(raw.get("brief_value"), f"{rid}.brief_value"),
            revision=raw.get("revision"), views=tuple(raw.get("views", VIEWS)),
        )
        for v in row.views:
            if v not in VIEWS:
                raise ParameterError(f"{path}: row {rid}: unknown view {v!r}")
        _check_revision(row)
        rows.append(row)
    return Spec(cell=data["cell"], path=Path(path), source=data.get("source", ""),
                conditions=conditions, variants=data.get("variants", {}) or {},
                rows=tuple(rows), notes=data.get("notes", {}) or {})


def load_all(spec_dir: Path = SPEC_DIR) -> list[Spec]:
    return [load_spec(p) for p in sorted(Path(spec_dir).glob("*.yaml"))]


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
    worst: float | None        # in the row's unit
    passed: bool
    points: tuple[tuple[str, float, float], ...] = ()   # (corner, temp, value in unit)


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

    @property
    def status(self) -> str:
        if self.row.kind == "report":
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
        out.append(ViewVerdict(view, True, worst, passed,
                               tuple((f.corner, f.temp, v) for f, v in zip(pts, vals))))
    return RowVerdict(row, variant, tuple(out))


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

    `results` maps a variant name to its figures and whether it has a layout; a spec
    without variants is judged under its own cell name."""
    rows = []
    for spec in specs:
        for variant in (spec.variants or {spec.cell: {}}):
            figures, has_layout = results.get(variant, ([], False))
            for v in evaluate(spec, variant, figures, has_layout):
                if v.row.kind != "binding" or v.met:
                    continue
                if not v.measured:
                    missing = [x.view for x in v.views if not x.measured]
                    reason = "not measured" + (f" ({', '.join(missing)})" if figures else "")
                else:
                    bad = [x for x in v.views if not x.passed]
                    reason = "; ".join(f"{x.view}: {x.worst:.4g} {v.row.unit}" for x in bad)
                rows.append(NotMet(spec.cell, variant, v.row, reason))
    return rows


def format_not_met(items: list[NotMet]) -> str:
    lines = [f"NOT-YET-MET binding rows: {len(items)}"]
    for it in items:
        brief = f" [brief: {it.row.brief}]" if it.row.brief else ""
        lines.append(f"  {it.variant:<14} {it.row.id:<26} {it.row.limit_text():<18}{brief}  -- {it.reason}")
    return "\n".join(lines)


def format_stretch(specs: list[Spec], results: dict[str, tuple[list[Figure], bool]]) -> str:
    lines = ["Stretch rows (measured and printed; they gate nothing):"]
    for spec in specs:
        for variant in (spec.variants or {spec.cell: {}}):
            figures, has_layout = results.get(variant, ([], False))
            for v in evaluate(spec, variant, figures, has_layout):
                if v.row.kind != "stretch":
                    continue
                vals = ", ".join(f"{x.view} {x.worst:.4g}" for x in v.views if x.measured) or "not measured"
                lines.append(f"  {variant:<14} {v.row.id:<26} {v.row.limit_text():<18} {vals}")
    return "\n".join(lines)
