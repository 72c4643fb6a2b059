"""The verdicts of a run folder, read from its results alone.

For each cell: its sign-off lines, then at the end one verdict line that holds every
sign-off step and every binding row, met or missed, with value and limit.  For the
default cells, the one list of what is not met or not built yet (status.py) and the
stretch rows are printed too.

A verdict is one of:
  PASS            every sign-off step passed and every binding row is met at every point
  FAIL            a sign-off step failed or could not run, or a binding row is missed
                  (a point past its limit, a NaN, a figure that did not parse)
  INCOMPLETE      nothing failed, but a binding row was not measured at every point of
                  its set (a short run measures three of fifteen)
  SCHEMATIC ONLY  a cell without a layout: its pre-layout figures, nothing signed off
A default cell's rows are judged on the run's figures and, where the run measured
fewer points, on the committed figures of a full run made from the same design inputs
(evidence.py).

The exit code follows the verdicts: a failed sign-off step or a step that could not
run always fails; a designer's cell fails unless its verdict is PASS; the default cells'
list fails only once the project has cut its first release.
"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ParameterError
from .evidence import EVIDENCE_DIR, Evidence, load_evidence, merge
from .signoff import SIGNOFF_KEYS
from .spec import (SPEC_DIR, STRETCH_HEAD, Figure, RowVerdict, Spec, evaluate, format_not_met, format_stretch,
                   load_all, load_spec, result_has_layout, stretch_line)
from .status import REGISTER, full_list

VERDICTS = ("PASS", "FAIL", "INCOMPLETE", "SCHEMATIC ONLY")


@dataclass
class Report:
    lines: list[str] = field(default_factory=list)
    signoff_failed: list[str] = field(default_factory=list)     # "<cell> <step>"
    errors: list[str] = field(default_factory=list)             # "<cell> <step>: <why>"
    designer_missed: list[str] = field(default_factory=list)    # "<cell>: <verdict>"
    verdicts: dict[str, str] = field(default_factory=dict)      # cell -> one of VERDICTS
    not_met: int = 0                                            # items of the default cells' list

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


def verdict_of(result: dict, verdicts: list[RowVerdict]) -> str:
    """One of VERDICTS for a cell's result and its rows' verdicts."""
    signoff = result.get("signoff", {})
    binding = [v for v in verdicts if v.row.kind == "binding"]
    failed = bool(result.get("errors")) or any(v.status == "NOT MET" for v in binding)
    if result_has_layout(result):
        failed = failed or not all(signoff.get(k, {}).get("passed") for k in SIGNOFF_KEYS)
    if failed:
        return "FAIL"
    if not result_has_layout(result):
        return "SCHEMATIC ONLY"
    return "PASS" if all(v.met for v in binding) else "INCOMPLETE"


def verdict_line(name: str, result: dict, verdicts: list[RowVerdict], evidence: Evidence | None = None) -> str:
    """One line: the cell's verdict, every sign-off step and every binding row."""
    signoff = result.get("signoff", {})
    if result_has_layout(result):
        steps = [f"{k} {step_word(signoff[k]) if k in signoff else 'not run'}" for k in SIGNOFF_KEYS]
    else:
        steps = ["none (schematic level: no layout, pre-layout figures only)"]
    rows = []
    for v in verdicts:
        if v.row.kind != "binding":
            continue
        # met: the worst value of each view; otherwise each view in words (MISSED, or met
        # at k of N points, or not measured)
        said = f"met {v.shown()}" if v.met else v.why()
        rows.append(f"{v.row.id} {said} (limit {v.row.limit_text()})")
    errors = f" | could not run: {len(result['errors'])} step(s)" if result.get("errors") else ""
    using = f" | with {evidence.made()} for the points this run did not measure" if evidence else ""
    return (f"VERDICT {name}: {verdict_of(result, verdicts)} | sign-off: {', '.join(steps)} | "
            f"binding rows: {'; '.join(rows) or 'none'}{errors}{using}")


def figures_of(result: dict, where: str) -> list[Figure]:
    """A result's figures; an entry without its keys names the file and the entry."""
    out = []
    for i, d in enumerate(result.get("figures", [])):
        try:
            out.append(Figure.from_dict(d))
        except (KeyError, TypeError, ValueError, AttributeError) as e:
            raise ParameterError(f"{where}: figures[{i}] cannot be read ({type(e).__name__}: {e})") from None
    return out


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
        d["_file"] = str(f)
    return out


def _spec_of(result: dict, cache: dict[str, Spec]) -> Spec:
    path = result.get("spec")
    if not path:
        raise ParameterError(f"result of {result.get('cell')} names no spec file")
    if path not in cache:
        cache[path] = load_spec(Path(path))
    return cache[path]


def report(results: dict[str, dict], spec_dir: Path = SPEC_DIR, evidence_dir: Path = EVIDENCE_DIR,
           register: Path = REGISTER) -> Report:
    rep = Report()
    specs: dict[str, Spec] = {}
    verdicts: dict[str, list[RowVerdict]] = {}
    merged: dict[str, list[Figure]] = {}
    used: dict[str, Evidence] = {}
    committed = load_evidence(evidence_dir) if any(not d.get("designer") for d in results.values()) else {}
    width = max([len(n) for n in results] + [12])
    for name, d in results.items():
        spec = _spec_of(d, specs)
        figures = figures_of(d, d.get("_file", name))
        ev = committed.get(name)
        # the committed figures of a full run stand in for the points this run did not
        # measure, only when they were made from the same design inputs
        if not d.get("designer") and ev is not None and d.get("design_digest") and \
                ev.digest == d["design_digest"]:
            figures, added = merge(figures, ev.figures)
            if added:
                used[name] = ev
        merged[name] = figures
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
        rep.verdicts[name] = verdict_of(d, verdicts[name])
        if d.get("designer") and rep.verdicts[name] != "PASS":
            rep.designer_missed.append(f"{name}: {rep.verdicts[name]}")
    for e in rep.errors:
        rep.lines.append(f"COULD NOT RUN: {e}")
    default = {n: d for n, d in results.items() if not d.get("designer")}
    if default:
        tables = load_all(spec_dir)
        figs = {n: (merged[n], result_has_layout(d)) for n, d in default.items()}
        sources = sorted({ev.made() for ev in used.values()})
        run = "in this run" + (f" or {', '.join(sources)}" if sources else "")
        items = full_list(tables, figs, run, register)
        rep.not_met = len(items)
        rep.lines += ["", format_stretch(tables, figs), "", format_not_met(items)]
        stale = [n for n, ev in committed.items() if n in default and ev.digest != default[n].get("design_digest")]
        if stale:
            rep.lines.append(f"(committed figures not used, made from other design inputs: {', '.join(stale)}; "
                             f"`make` writes them again)")
    designer = [n for n, d in results.items() if d.get("designer")]
    if designer:
        stretch = [stretch_line(n, v) for n in designer for v in verdicts[n] if v.row.kind == "stretch"]
        if stretch:
            rep.lines += ["", STRETCH_HEAD] + stretch
    rep.lines.append("")
    for name, d in results.items():
        rep.lines.append(verdict_line(name, d, verdicts[name], used.get(name)))
    return rep

