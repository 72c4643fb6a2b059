"""The verdicts of a run folder, read from its results alone.

For each cell: its sign-off lines, then at the end one verdict line that holds every
sign-off step and every binding row, met or missed, with value and limit.  For the
default cells the brief's one list of binding rows not yet met (every table, built or
not) and the stretch rows are printed too.

The exit code follows the verdicts: a failed sign-off step or a step that could not
run always fails; a binding row a designer's cell misses fails; a default cell's row
not yet met fails only once the project has cut its first release.
"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ParameterError
from .signoff import SIGNOFF_KEYS
from .spec import (SPEC_DIR, STRETCH_HEAD, Figure, RowVerdict, Spec, evaluate, format_not_met,
                   format_stretch, load_all, load_spec, not_yet_met, result_has_layout, stretch_line)


@dataclass
class Report:
    lines: list[str] = field(default_factory=list)
    signoff_failed: list[str] = field(default_factory=list)     # "<cell> <step>"
    errors: list[str] = field(default_factory=list)             # "<cell> <step>: <why>"
    designer_missed: list[str] = field(default_factory=list)    # "<cell> <row>"
    not_met: int = 0                                            # the default cells' list

    @property
    def text(self) -> str:
        return "\n".join(self.lines)

    def exit_code(self, released: bool) -> int:
        if self.signoff_failed or self.errors or self.designer_missed:
            return 1
        return 1 if (self.not_met and released) else 0


def step_word(step: dict) -> str:
    """PASS or FAIL; n/a for a step the cell has no use for (it passes: nothing to do)."""
    if step.get("applicable") is False:
        return "n/a"
    return "PASS" if step.get("passed") else "FAIL"


def verdict_line(name: str, result: dict, verdicts: list[RowVerdict]) -> str:
    """One line: the cell's verdict, every sign-off step and every binding row."""
    signoff = result.get("signoff", {})
    if result_has_layout(result):
        steps = [f"{k} {step_word(signoff[k]) if k in signoff else 'not run'}" for k in SIGNOFF_KEYS]
        ok = all(signoff.get(k, {}).get("passed") for k in SIGNOFF_KEYS) and not result.get("errors")
    else:
        # a block at schematic level: its verdict is its pre-layout rows', and says so
        steps = ["none yet (schematic level, pre-layout figures only)"]
        ok = not result.get("errors")
    rows = []
    for v in verdicts:
        if v.row.kind != "binding":
            continue
        word = "met" if v.met else ("MISSED" if v.measured else "NOT MEASURED")
        ok = ok and v.met
        rows.append(f"{v.row.id} {word} {v.shown()} (limit {v.row.limit_text()})")
    errors = f" | could not run: {len(result['errors'])} step(s)" if result.get("errors") else ""
    text = (f"VERDICT {name}: {'PASS' if ok else 'FAIL'} | sign-off: {', '.join(steps)} | "
            f"binding rows: {'; '.join(rows) or 'none'}{errors}")
    return text


def load_results(folder: Path) -> dict[str, dict]:
    """Every result of a run folder, by variant; ParameterError when there is none."""
    folder = Path(folder)
    files = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not files:
        raise ParameterError(f"no results in {folder}: run `python -m avidcells run` (or make) first")
    out = {}
    for f in files:
        try:
            d = json.loads(f.read_text())
            out[d["cell"]] = d
        except (ValueError, KeyError, TypeError):
            raise ParameterError(f"{f}: not a results file of this library") from None
    return out


def _spec_of(result: dict, cache: dict[str, Spec]) -> Spec:
    path = result.get("spec")
    if not path:
        raise ParameterError(f"result of {result.get('cell')} names no spec file")
    if path not in cache:
        cache[path] = load_spec(Path(path))
    return cache[path]


def report(results: dict[str, dict], spec_dir: Path = SPEC_DIR) -> Report:
    rep = Report()
    specs: dict[str, Spec] = {}
    verdicts: dict[str, list[RowVerdict]] = {}
    width = max([len(n) for n in results] + [12])
    for name, d in results.items():
        spec = _spec_of(d, specs)
        figures = [Figure.from_dict(x) for x in d.get("figures", [])]
        verdicts[name] = evaluate(spec, name, figures, result_has_layout(d))
        if not result_has_layout(d):
            rep.lines.append(f"{name:<{width}} sign-off     n/a   schematic level: no layout yet")
        for key in SIGNOFF_KEYS if result_has_layout(d) else ():
            s = d.get("signoff", {}).get(key)
            if s is not None:
                rep.lines.append(f"{name:<{width}} {key:<12} {step_word(s):<4}  {s.get('summary', '')}")
            if not (s or {}).get("passed"):
                rep.signoff_failed.append(f"{name} {key}")
        rep.errors += [f"{name} {e}" for e in d.get("errors", [])]
        if d.get("designer"):
            rep.designer_missed += [f"{name} {v.row.id}" for v in verdicts[name]
                                    if v.row.kind == "binding" and not v.met]
    for e in rep.errors:
        rep.lines.append(f"COULD NOT RUN: {e}")
    default = {n: d for n, d in results.items() if not d.get("designer")}
    if default:
        tables = load_all(spec_dir)
        figs = {n: ([Figure.from_dict(x) for x in d.get("figures", [])], result_has_layout(d))
                for n, d in default.items()}
        items = not_yet_met(tables, figs)
        rep.not_met = len(items)
        rep.lines += ["", format_stretch(tables, figs), "", format_not_met(items)]
    designer = [n for n, d in results.items() if d.get("designer")]
    if designer:
        stretch = [stretch_line(n, v) for n in designer for v in verdicts[n] if v.row.kind == "stretch"]
        if stretch:
            rep.lines += ["", STRETCH_HEAD] + stretch
    rep.lines.append("")
    for name, d in results.items():
        rep.lines.append(verdict_line(name, d, verdicts[name]))
    return rep
