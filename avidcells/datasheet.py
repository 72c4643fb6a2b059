"""Datasheets: one markdown page per cell, written from a run's results.

Each spec row is shown per corner and temperature, pre- and post-layout (with the
extraction style of the post-layout figure), beside its limit, the brief's figure
where there is one, and its verdict.  Sign-off results head the page.
"""

from __future__ import annotations

from pathlib import Path

from .spec import Figure, Spec, evaluate


def _fmt(v: float | None) -> str:
    if v is None:
        return "-"
    return f"{v:.4g}"


def signoff_lines(signoff: dict) -> list[str]:
    out = ["| check | result | detail |", "|---|---|---|"]
    for key, title in (("drc_klayout", "KLayout DRC (sky130A_mr.drc: feol, beol, offgrid)"),
                       ("drc_magic", "Magic DRC (drc(full))"),
                       ("lvs", "LVS (netgen, kit setup)"),
                       ("geometry", "geometry (ring, dummies, unit count)"),
                       ("pex", "R+C extraction (Magic)")):
        s = signoff.get(key)
        if s is None:
            out.append(f"| {title} | not run | |")
            continue
        out.append(f"| {title} | {'PASS' if s.get('passed') else 'FAIL'} | {s.get('summary', '')} |")
    return out


def cell_section(spec: Spec, variant: str, result: dict) -> list[str]:
    figures = [Figure.from_dict(d) for d in result.get("figures", [])]
    has_layout = bool(result.get("signoff"))
    params = spec.variants.get(variant, {})
    lines = [f"## {variant}", ""]
    if params:
        lines.append("Unit device: " + ", ".join(f"{k} = {params[k]}" for k in ("kind", "w", "l", "nf", "n") if k in params)
                     + " (w and l in um; n outputs per reference)")
        for k in ("why_l", "why_w"):
            if k in params:
                lines.append(f"- {params[k]}")
        lines.append("")
    if result.get("image"):
        lines += [f"![{variant} layout]({result['image']})", ""]
    if has_layout:
        lines += ["### Sign-off", ""] + signoff_lines(result["signoff"]) + [""]
    lines += ["### Figures", "",
              f"Conditions: supply {spec.conditions.get('supply')} V"
              + (f", Iref {spec.conditions['iref'] * 1e9:g} nA" if "iref" in spec.conditions else "")
              + (f", output at {spec.conditions['vout']} V" if "vout" in spec.conditions else "")
              + f"; run: {result.get('mode', '?')}.", ""]
    rc = spec.conditions.get("rc", {})
    for v in evaluate(spec, variant, figures, has_layout):
        r = v.row
        brief = f"; brief: {r.brief}" if r.brief else ""
        if r.min is None and r.max is None:
            lines.append(f"**{r.id}** - {r.title}. No limit ({r.kind}{brief}): **{v.status}**")
        else:
            lines.append(f"**{r.id}** - {r.title}. Limit {r.limit_text()} ({r.kind}{brief}). Verdict: **{v.status}**")
        extra = {k: v for k, v in r.conditions.items() if k not in ("corners", "temps")}
        if extra:
            lines[-1] += " Conditions: " + ", ".join(f"{k} {v}" for k, v in extra.items()) + "."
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
        worst = ", ".join(f"{x.view} {_fmt(x.worst)}" for x in v.views if x.measured)
        lines += ["", f"Worst case: {worst} {r.unit}.", ""]
    return lines


def write_datasheet(spec: Spec, results: dict[str, dict], path: Path) -> Path:
    lines = [f"# {spec.cell}", "",
             f"Written by `make` from the run's results; the specification is {spec.path.parent.name}/{spec.path.name} "
             f"({spec.source}).", ""]
    for variant in spec.variants or {spec.cell: {}}:
        if variant in results:
            lines += cell_section(spec, variant, results[variant])
        else:
            lines += [f"## {variant}", "", "Not built or measured yet.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path
