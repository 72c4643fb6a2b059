"""Faults planted in a datasheet page written from tests/cases/mirror_results.py: each
edits one printed figure, worst case, verdict or limit, as a writer with that bug would
print it, and leaves the rest of the page as it was."""

from __future__ import annotations

import re


def _block(lines: list[str], variant: str, row: str) -> range:
    """The lines of one row of one variant: from its row line to the next row or variant."""
    start = lines.index(f"## {variant}")
    first = next(i for i in range(start + 1, len(lines)) if lines[i].startswith(f"**{row}** - "))
    end = next((i for i in range(first + 1, len(lines)) if lines[i].startswith(("**", "## "))), len(lines))
    return range(first, end)


def _points(lines: list[str], block: range, view: str) -> list[float]:
    col = 2 if view == "pre" else 3
    out = []
    for i in block:
        cells = [c.strip() for c in lines[i].strip("|").split("|")]
        if lines[i].startswith("| ") and cells[0] not in ("corner",) and not cells[0].startswith("---"):
            out.append(float(cells[col]))
    return out


def _edit_worst(text: str, variant: str, row: str, view: str, value) -> str:
    """The worst-case line of a row with `view`'s value replaced by value(points of that view)."""
    lines = text.splitlines()
    b = _block(lines, variant, row)
    new = f"{view} {value(_points(lines, b, view)):.4g}"
    i = next(i for i in b if lines[i].startswith("Worst case"))
    lines[i], n = re.subn(rf"\b{view} [-\d.e+]+", new, lines[i], count=1)
    assert n == 1, lines[i]
    return "\n".join(lines) + "\n"


def _edit_point(text: str, variant: str, row: str, corner: str, temp: str, view: str, scale: float) -> str:
    lines = text.splitlines()
    for i in _block(lines, variant, row):
        cells = [c.strip() for c in lines[i].strip("|").split("|")]
        if lines[i].startswith("| ") and cells[:2] == [corner, temp]:
            col = 2 if view == "pre" else 3
            cells[col] = f"{float(cells[col]) * scale:.4g}"
            lines[i] = "| " + " | ".join(cells) + " |"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {corner} {temp} line in {variant} {row}")


def _edit_line(text: str, variant: str, row: str, old: str, new: str) -> str:
    lines = text.splitlines()
    i = _block(lines, variant, row)[0]
    assert old in lines[i], lines[i]
    lines[i] = lines[i].replace(old, new, 1)
    return "\n".join(lines) + "\n"


# name -> (the edit, the variant and row it touches)
FAULTS = {
    # the best case printed as the worst
    "compliance worst case is the lowest (min reported for max)":
        (lambda t: _edit_worst(t, "mirror_nmos", "compliance", "pre", min), "mirror_nmos", "compliance"),
    "rout worst case is the highest (lower is worse)":
        (lambda t: _edit_worst(t, "mirror_nmos", "rout", "post", max), "mirror_nmos", "rout"),
    "|ratio error| worst case is the largest signed value, not the largest magnitude":
        (lambda t: _edit_worst(t, "mirror_nmos", "ratio_error_corners", "pre", max),
         "mirror_nmos", "ratio_error_corners"),
    # swapped verdicts
    "a missed row printed as met":
        (lambda t: _edit_line(t, "mirror_pmos", "compliance", "Verdict: **NOT MET**", "Verdict: **met**"),
         "mirror_pmos", "compliance"),
    "a met row printed as NOT MET":
        (lambda t: _edit_line(t, "mirror_nmos", "mismatch_sigma", "Verdict: **met**", "Verdict: **NOT MET**"),
         "mirror_nmos", "mismatch_sigma"),
    # figures off by a factor of 2
    "one table figure doubled":
        (lambda t: _edit_point(t, "mirror_nmos", "ratio_error_corners", "sf", "27", "post", 2.0),
         "mirror_nmos", "ratio_error_corners"),
    "one table figure halved":
        (lambda t: _edit_point(t, "mirror_pmos", "iout", "ff", "100", "pre", 0.5), "mirror_pmos", "iout"),
    "a worst case doubled":
        (lambda t: _edit_worst(t, "mirror_nmos", "mismatch_sigma", "post", lambda p: 2 * max(p)),
         "mirror_nmos", "mismatch_sigma"),
    # a limit printed other than the table's
    "a limit printed looser than the table's":
        (lambda t: _edit_line(t, "mirror_nmos", "compliance", "Limit <= 0.5 V", "Limit <= 0.55 V"),
         "mirror_nmos", "compliance"),
}


# --- faults in the matching tables ----------------------------------------------------

def _edit_matching(text: str, variant: str, device: str | None, column: int | None, old: str, new: str) -> str:
    """In `variant`'s Matching section: a cell of `device`'s table line (`column` from 0),
    or with no device the group line, `old` replaced by `new`."""
    lines = text.splitlines()
    start = lines.index(f"## {variant}")
    section = lines.index("### Matching", start)
    end = next(i for i in range(section + 1, len(lines)) if lines[i].startswith(("### ", "## ")))
    for i in range(section, end):
        if device is None and lines[i].startswith("Group "):
            assert old in lines[i], lines[i]
            lines[i] = lines[i].replace(old, new, 1)
            return "\n".join(lines) + "\n"
        if device is not None and lines[i].startswith(f"| {device} |"):
            cells = lines[i].strip().strip("|").split("|")
            assert cells[column].strip() == old, (cells[column], old)
            cells[column] = f" {new} "
            lines[i] = "|" + "|".join(cells) + "|"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"{variant} {device}: not in the matching section")


# name -> (the edit, the variant it touches)
MATCHING_FAULTS = {
    "a device's well distance printed as its farthest unit's":
        (lambda t: _edit_matching(t, "mirror_pmos", "out", 6, "1.000", "1.630"), "mirror_pmos"),
    "SB printed as the largest of the units'":
        (lambda t: _edit_matching(t, "mirror_nmos", "out", 8, "0.290", "0.294"), "mirror_nmos"),
    "a centroid printed one grid step off":
        (lambda t: _edit_matching(t, "mirror_nmos", "ref", 2, "62.9400", "62.9450"), "mirror_nmos"),
    "a failing group printed as passing":
        (lambda t: _edit_matching(t, "mirror_pmos", None, None, ". FAIL", ". PASS"), "mirror_pmos"),
    "the drain's vias printed as the gate's":
        (lambda t: _edit_matching(t, "mirror_nmos", "out", 14, "83", "289"), "mirror_nmos"),
}
