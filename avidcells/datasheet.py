"""Datasheets: one markdown page per cell type, written from a run's results alone.

The page states its provenance (date, commit, command, tool versions, kit), then for
each variant its parameters, hand analysis, layout picture and sign-off, and each spec
row per corner and temperature, pre- and post-layout (with the extraction style of the
post-layout figure), beside its limit, its origin (the customer's requirements, or a
design decision of the library) and its verdict over every point of its set; then the
worst case: the value nearest to the limit, or for a row without one the side the row
names as worse, or the range where both ends matter.  read_page reads all of it back,
so a test can hold every printed figure against the results.

A page is rewritten only when something on it other than its provenance changed: its
provenance names the run whose figures it shows, and `make` on an unchanged tree
leaves the committed pages as they are.
"""

from __future__ import annotations

import re
from pathlib import Path

from .provenance import provenance_lines
from .signoff import SIGNOFF_KEYS
from .spec import REQUIREMENTS, Figure, Row, Spec, ViewVerdict, evaluate, load_register, result_has_layout

SIGNOFF_TITLES = {"drc_klayout": "KLayout DRC (sky130A_mr.drc: feol, beol, offgrid)",
                  "drc_magic": "Magic DRC (drc(full))",
                  "lvs": "LVS (netgen, kit setup)",
                  "geometry": "geometry (ring, dummies, unit count)",
                  "matching": "matching (centroids, orientation, dummies, well and diffusion distances, routing)",
                  "pex": "R+C extraction (Magic)"}


def _fmt(v: float | None) -> str:
    if v is None:
        return "-"
    return f"{v:.4g}"


def origin_text(r: Row) -> str:
    """'; origin: Customer requirements for avid-cells, the OTA's binding rows: ...', or
    '; origin: design decision NAME' (its reason is printed once, at the page's end)."""
    if r.origin is None:
        return ""
    if r.origin == REQUIREMENTS:
        return f"; origin: {r.cite}"
    return f"; origin: design {r.origin}"


DECISIONS_HEAD = "## Design decisions"


def decision_lines(spec: Spec) -> list[str]:
    """The reasons of the design decisions the page's rows name (spec/origins.yaml)."""
    names = sorted({r.origin.split()[1] for r in spec.rows if r.origin and r.origin != REQUIREMENTS})
    if not names:
        return []
    reasons = load_register().decisions
    return [DECISIONS_HEAD, "", "Limits set by the library, not by the customer's requirements "
            "(spec/origins.yaml):", ""] + [f"- {n}: {reasons[n]}" for n in names] + [""]


def signoff_lines(signoff: dict) -> list[str]:
    out = ["| check | result | detail |", "|---|---|---|"]
    for key in SIGNOFF_KEYS:
        title = SIGNOFF_TITLES.get(key, key)
        s = signoff.get(key)
        if s is None:
            out.append(f"| {title} | not run | |")
            continue
        word = "n/a" if s.get("applicable") is False else ("PASS" if s.get("passed") else "FAIL")
        out.append(f"| {title} | {word} | {s.get('summary', '')} |")
    return out


def si(value: float, unit: str) -> str:
    """250 nA rather than 2.5e-07 A; a number without a unit as it is."""
    if not unit or value == 0:
        return f"{value:g}{' ' + unit if unit else ''}"
    for factor, prefix in ((1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")):
        if abs(value) < factor * 1000:
            return f"{value / factor:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def _conditions_text(result: dict) -> str:
    units = result.get("condition_units", {})
    return ", ".join(f"{k} {si(v, units.get(k, ''))}" for k, v in result.get("conditions", {}).items())


def cell_section(spec: Spec, variant: str, result: dict) -> list[str]:
    figures = [Figure.from_dict(d) for d in result.get("figures", [])]
    has_layout = result_has_layout(result)
    lines = [f"## {variant}", ""]
    if result.get("title"):
        lines += [f"{result['title']}.", ""]
    params = result.get("params", {})
    if params:
        lines.append("Parameters: " + ", ".join(f"{k} = {v}" for k, v in params.items())
                     + f" (lengths in um); asked for in {result.get('origin', '?')}.")
    for note in result.get("notes", []):
        lines.append(f"- {note}")
    lines.append("")
    if result.get("image"):
        lines += [f"![{variant} layout]({result['image']})", ""]
    if has_layout:
        lines += ["### Sign-off", ""] + signoff_lines(result["signoff"]) + [""]
        lines += matching_lines(result["signoff"].get("matching") or {})
    if result.get("errors"):
        lines += ["### Steps that could not run", ""] + [f"- {e}" for e in result["errors"]] + [""]
    if not spec.rows and not figures:
        lines += ["### Figures", "", "None: no bench measures this cell; it is judged by its sign-off alone.", ""]
        return lines
    lines += ["### Figures", "", f"Conditions: {_conditions_text(result)}; run: {result.get('mode', '?')}.", ""]
    rc = spec.conditions.get("rc", {})
    for v in evaluate(spec, variant, figures, has_layout):
        r = v.row
        limit = f"Limit {r.limit_text()}" if r.has_limit else "No limit"
        lines.append(f"**{r.id}** - {r.title}. {limit} ({r.kind}{origin_text(r)}). Verdict: **{v.status}**")
        extra = {k: x for k, x in r.conditions.items() if k not in ("corners", "temps")}
        if extra:
            lines[-1] += " Conditions: " + ", ".join(f"{k} {x}" for k, x in extra.items()) + "."
        n, nc, nt = len(r.points()), len(r.conditions['corners']), len(r.conditions['temps'])
        if n == 1:
            lines[-1] += f" Held at one point ({r.conditions['corners'][0]} {r.conditions['temps'][0]:g} C)."
        else:
            lines[-1] += f" Held at {n} points ({nc} corner{'s' if nc > 1 else ''} x {nt} temperature" \
                         f"{'s' if nt > 1 else ''}{', ' + str(r.conditions['runs']) + ' seeds each' if r.samples else ''})."
        if v.status not in ("met", "reported"):
            lines.append("")
            lines.append(f"Status: {v.why('in this run')}" + (" (no layout yet)" if not has_layout and "post" in r.views else "") + ".")
        lines.append("")
        pts: dict[tuple[str, float], dict[str, float]] = {}
        for view in v.views:
            for corner, temp, val in view.points:
                pts.setdefault((corner, temp), {})[view.view] = val
        if not pts:
            lines += ["(not measured)", ""]
            continue
        lines += [f"| corner | temp (C) | pre ({r.unit}) | post ({r.unit}) | RC style |", "|---|---|---|---|---|"]
        order = {c: i for i, c in enumerate(spec.conditions.get("corners", []))}
        for (corner, temp), vals in sorted(pts.items(), key=lambda kv: (order.get(kv[0][0], len(order)), kv[0][1])):
            lines.append(f"| {corner} | {temp:g} | {_fmt(vals.get('pre'))} | {_fmt(vals.get('post'))} | {rc.get(corner, '')} |")
        lines += ["", worst_line(v.row, [x for x in v.views if x.measured]), ""]
    # what the cell adds of its own (a block's figures beside their independent checks)
    for line in result.get("sections", []):
        lines.append(line)
    if result.get("sections"):
        lines.append("")
    return lines


# The matching table: one line per device of a group (signoff/matching.py), read back
# by read_matching.
MATCHING_COLUMNS = (("device", "device", str), ("units", "units", int), ("centroid x (um)", "x", float),
                    ("centroid y (um)", "y", float), ("from common (um)", "offset", float),
                    ("orientation", "orientation", str), ("well (um)", "well", float), ("SA (um)", "sa", float),
                    ("SB (um)", "sb", float),
                    ("gate net", "gate_net", str), ("gate routing (um)", "gate_length", float),
                    ("gate vias", "gate_vias", int),
                    ("drain net", "drain_net", str), ("drain routing (um)", "drain_length", float),
                    ("drain vias", "drain_vias", int))
MATCHING_HEAD = ("Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel "
                 "area, its distance taken from the group's; orientation is the gate's axis and the side of its "
                 "source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the "
                 "ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) "
                 "and its mcon and via cuts.")
GROUP_LINE = re.compile(r"^Group (?P<name>\S+) \(centroid: (?P<claim>common|designed|none)\): common centroid "
                        r"(?:\((?P<x>[-\d.]+), (?P<y>[-\d.]+)\) um|-), centroid error (?P<error>[-\d.]+ um|-); "
                        r"rows: (?P<rows>.*?); pairs: (?P<pairs>.*?)\. (?P<verdict>PASS|FAIL)$")


def _um(v: float | None, digits: int = 3) -> str:
    return "-" if v is None else f"{v:.{digits}f}"


def matching_lines(matching: dict) -> list[str]:
    """The "Matching" section: per group its claim, common centroid, error, rows and
    pairs, then a table of its devices; nothing for a cell without matched groups."""
    groups = matching.get("groups") or []
    if not groups:
        return []
    out = ["### Matching", "", MATCHING_HEAD, ""]
    for g in groups:
        claim = "designed" if isinstance(g["centroid"], dict) else (g["centroid"] or "none")
        common = "-" if g["common"] is None else f"({g['common'][0]:.4f}, {g['common'][1]:.4f}) um"
        error = "-" if g["error"] is None else f"{g['error']:.4f} um"
        pairs = ", ".join(f"{a}-{b}" for a, b in g["pairs"]) or "none"
        out += [f"Group {g['name']} (centroid: {claim}): common centroid {common}, centroid error {error}; "
                f"rows: {' / '.join(g['rows']) or '-'}; pairs: {pairs}. {'FAIL' if g['problems'] else 'PASS'}", ""]
        out += ["| " + " | ".join(c[0] for c in MATCHING_COLUMNS) + " |", "|" + "---|" * len(MATCHING_COLUMNS)]
        for d in g["devices"]:
            c = d["centroid"] or (None, None)
            vias = {k: "-" if d[k]["vias"] is None else str(d[k]["vias"]) for k in ("gate", "drain")}
            cells = [d["device"], str(len(d["units"])), _um(c[0], 4), _um(c[1], 4), _um(d["offset"], 4),
                     d["orientation"] or "-", _um(d["well"]), _um(d["sa"]), _um(d["sb"]),
                     d["gate"]["net"], _um(d["gate"]["length"]), vias["gate"],
                     d["drain"]["net"], _um(d["drain"]["length"]), vias["drain"]]
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
        out += [f"- {p}" for p in g["problems"]] + [f"- Not gated: {n}" for n in g.get("notes", [])]
        out += [""] if g["problems"] or g.get("notes") else []
    return out


def read_matching(text: str) -> dict[str, dict[str, dict]]:
    """The matching tables a page prints, read back: variant -> group -> {claim, common
    (x, y) or None, error, rows, pairs, verdict, devices: device -> {column key: value}}
    (keys of MATCHING_COLUMNS; "-" reads as None).  A line of the section it cannot read
    raises ValueError naming the line."""
    out: dict = {}
    variant = group = None
    section = ""
    for n, line in enumerate(text.splitlines(), 1):
        if line == DECISIONS_HEAD:
            variant, group, section = None, None, ""
        elif line.startswith("## "):
            variant, group, section = line[3:].strip(), None, ""
            out[variant] = {}
        elif line.startswith("### "):
            section, group = line[4:].strip(), None
        elif section != "Matching" or variant is None:
            continue
        elif line.startswith("Group "):
            m = GROUP_LINE.match(line)
            if not m:
                raise ValueError(f"line {n}: cannot read the group line {line!r}")
            group = {"claim": m["claim"], "common": None if m["x"] is None else (float(m["x"]), float(m["y"])),
                     "error": None if m["error"] == "-" else float(m["error"].split()[0]),
                     "rows": [] if m["rows"] == "-" else m["rows"].split(" / "),
                     "pairs": [] if m["pairs"] == "none" else [tuple(p.split("-")) for p in m["pairs"].split(", ")],
                     "verdict": m["verdict"], "devices": {}}
            out[variant][m["name"]] = group
        elif line.startswith("| ") and group is not None:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells[0] == "device" or cells[0].startswith("---"):
                continue
            if len(cells) != len(MATCHING_COLUMNS):
                raise ValueError(f"line {n}: {len(cells)} cells, the matching table has {len(MATCHING_COLUMNS)}")
            try:
                row = {key: None if (cell == "-" and kind is not str) else kind(cell)
                       for (_, key, kind), cell in zip(MATCHING_COLUMNS, cells)}
            except ValueError:
                raise ValueError(f"line {n}: cannot read the matching line {line!r}") from None
            group["devices"][row["device"]] = row
    return {v: g for v, g in out.items() if g}


WORST_NOTES = {"low": "the lowest: lower is worse", "high": "the highest: higher is worse"}
RANGE_NOTE = "both ends matter"


def worst_line(r: Row, views: list[ViewVerdict]) -> str:
    """'Worst case: pre 0.36, post 0.35 %.'; a row without a limit names its worse side,
    or shows its range when both ends matter."""
    if not r.has_limit and r.worse not in WORST_NOTES:
        vals = ", ".join(f"{x.view} {_fmt(x.low)} .. {_fmt(x.high)}" for x in views)
        return f"Range ({RANGE_NOTE}): {vals} {r.unit}."
    note = WORST_NOTES.get(r.worse) if not r.has_limit else ("largest magnitude" if r.use_abs else None)
    vals = ", ".join(f"{x.view} {_fmt(x.worst)}" for x in views)
    return f"Worst case{f' ({note})' if note else ''}: {vals} {r.unit}."


def write_datasheet(spec: Spec, results: dict[str, dict], path: Path, only_given: bool = False) -> Path:
    """The page of one cell type.  `only_given`: the variants in `results` only (a
    designer's run); otherwise every variant the table lists, built or not.  The
    provenance is the run's, taken when it started (before it wrote anything)."""
    prov = next(iter(results.values()))["provenance"]
    lines = [f"# {spec.cell}", "",
             f"Written by avidcells from a run's results; the specification is {spec.path.parent.name}/{spec.path.name} "
             f"({spec.source}).", ""]
    lines += provenance_lines(prov) + [""]
    names = list(results) if only_given else list(spec.variants or {spec.cell: {}})
    names += [n for n in results if n not in names]
    for variant in names:
        if variant in results:
            lines += cell_section(spec, variant, results[variant])
        else:
            lines += [f"## {variant}", "", "Not built or measured yet.", ""]
    lines += decision_lines(spec)
    text = "\n".join(lines).rstrip() + "\n"
    if path.is_file() and _without_run(path.read_text()) == _without_run(text):
        return path     # the same page: it keeps the provenance of the run that made its figures
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# The lines of a page that name the run, not what it found.
RUN_LINES = ("- Made: ", "- Commit: ", "- Command: ")


def _without_run(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if not ln.startswith(RUN_LINES)]


def read_tables(text: str) -> dict[str, dict[str, dict[tuple[str, float], dict[str, float]]]]:
    """The figures a datasheet prints, read back: variant -> row id -> (corner, temp) ->
    {"pre": value, "post": value} in the row's unit.  Tests hold a page against the
    results it was written from, and a later run against a committed page."""
    out: dict = {}
    variant = row = None
    for line in text.splitlines():
        if line == DECISIONS_HEAD:
            variant, row = None, None
        elif line.startswith("## "):
            variant, row = line[3:].strip(), None
            out[variant] = {}
        elif line.startswith("### "):
            row = None      # a section of the cell's own after its rows holds no row's table
        elif line.startswith("**") and variant is not None:
            row = line[2:].split("**", 1)[0]
            out[variant][row] = {}
        elif line.startswith("| ") and row is not None:
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) != 5 or cells[0] in ("corner",) or cells[0].startswith("---"):
                continue
            try:
                key = (cells[0], float(cells[1]))
            except ValueError:
                continue
            vals = {view: float(v) for view, v in (("pre", cells[2]), ("post", cells[3])) if v != "-"}
            out[variant][row][key] = vals
    return out


HEADER = re.compile(r"^\*\*(?P<id>[^*]+)\*\* - (?P<title>.*?)\. (?:Limit (?P<limit>.+?)|No limit) "
                    r"\((?P<kind>binding|stretch|report|target)(?P<source>.*?)\)\. Verdict: \*\*(?P<verdict>[^*]+)\*\*")
WORST = re.compile(r"^(?P<what>Worst case|Range)(?: \((?P<note>[^)]*)\))?: (?P<values>.*) (?P<unit>\S+)\.$")


def read_page(text: str) -> dict[str, dict[str, dict]]:
    """Everything a page prints of each row, read back: variant -> row id -> {title,
    limit (text or None), kind, source, verdict, points (as read_tables), worst
    {view: value} or range {view: (low, high)}, note, unit}.  A row line, a table line
    or a worst-case line it cannot read raises ValueError naming the line."""
    out: dict = {}
    variant = row = None
    for n, line in enumerate(text.splitlines(), 1):
        if line == DECISIONS_HEAD:
            variant, row = None, None
        elif line.startswith("## "):
            variant, row = line[3:].strip(), None
            out[variant] = {}
        elif line.startswith("### "):
            row = None      # a section of the cell's own after its rows: read by the cell's tests
        elif line.startswith("**") and variant is not None:
            m = HEADER.match(line)
            if not m:
                raise ValueError(f"line {n}: cannot read the row line {line!r}")
            row = {"title": m["title"], "limit": m["limit"], "kind": m["kind"], "source": m["source"],
                   "verdict": m["verdict"], "points": {}, "worst": None, "range": None, "note": None, "unit": None}
            out[variant][m["id"]] = row
        elif line.startswith("| ") and row is not None:
            cells = [c.strip() for c in line.strip("|").split("|")]
            if cells[0] == "corner" or cells[0].startswith("---"):
                continue
            try:
                key = (cells[0], float(cells[1]))
                row["points"][key] = {view: float(v) for view, v in (("pre", cells[2]), ("post", cells[3]))
                                      if v != "-"}
            except (ValueError, IndexError):
                raise ValueError(f"line {n}: cannot read the table line {line!r}") from None
        elif (line.startswith("Worst case") or line.startswith("Range")) and row is not None:
            m = WORST.match(line)
            if not m:
                raise ValueError(f"line {n}: cannot read the worst-case line {line!r}")
            row["note"], row["unit"] = m["note"], m["unit"]
            vals = {}
            for part in m["values"].split(", "):
                view, _, val = part.partition(" ")
                try:
                    lo, dots, hi = val.partition(" .. ")
                    vals[view] = (float(lo), float(hi)) if dots else float(val)
                except ValueError:
                    raise ValueError(f"line {n}: cannot read {part!r} in {line!r}") from None
            row["range" if m["what"] == "Range" else "worst"] = vals
            row = None
    return out
