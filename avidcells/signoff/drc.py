"""Design-rule checks of one cell: the kit's KLayout deck and Magic's drc(full) style.

The two tools catch different rules (KLayout: drawn implant and marker gaps; Magic:
well enclosure, MV spacing, latch-up taps, HV well spacing), so a cell is signed off
only when both are clean.  Density and fill decks are for a finished tile and are never
run here: on a cell they divide by a missing boundary area and report nothing.
"""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SignoffError, ToolError
from ..kit import Kit
from ..magic import run_magic
from ..tools import run
from .files import cell_name, fresh_dir, input_file

# The deck's rule groups are all off by default; without them it checks nothing and
# still writes a report.  seal and floating_met are chip-level checks.
KLAYOUT_GROUPS = ("feol", "beol", "offgrid")
# "full" adds the variant rules "fast" drops: nwell.4, nwell.8, latch-up, hvi.5.
MAGIC_STYLE = "drc(full)"

_MARK = "AVID-DRC"
_RULE_ID = re.compile(r"\(([^()]+)\)\s*$")


@dataclass(frozen=True)
class DrcReport:
    """What one DRC tool found in one cell.

    `errors` maps a rule name to its count: KLayout items, or Magic error boxes.
    `total` is KLayout's item count, or Magic's error-tile count (a different count
    from its boxes, which is why both must be zero).  `categories` is the number of
    rule categories the KLayout deck wrote; None for Magic, which lists only rules hit.
    """

    tool: str
    top: str
    deck: str
    categories: int | None
    errors: dict[str, int]
    total: int
    report: Path
    descriptions: dict[str, str] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        if self.categories is not None and self.categories == 0:
            return False
        return self.total == 0 and not any(self.errors.values())

    def summary(self) -> str:
        head = f"{self.tool} DRC ({self.deck}) of {self.top}:"
        if self.categories == 0:
            return f"{head} FAILED: the report has no rule categories, nothing was checked ({self.report})"
        if self.clean:
            checked = f", {self.categories} rule categories checked" if self.categories else ""
            return f"{head} clean{checked}"
        hits = ", ".join(f"{rule} x{n}" for rule, n in sorted(self.errors.items()))
        unit = "error tile(s)" if self.tool == "magic" else "error(s)"
        return f"{head} {self.total} {unit} in {len(self.errors)} rule(s): {hits or 'no rule named'}"

    def require_clean(self) -> "DrcReport":
        """This report, or SignoffError naming every rule hit."""
        if self.clean:
            return self
        lines = [self.summary()]
        for rule, n in sorted(self.errors.items()):
            lines.append(f"  {rule} x{n}: {self.descriptions.get(rule, '')}".rstrip(": "))
        lines.append(f"  report: {self.report}")
        raise SignoffError("\n".join(lines))


def read_lyrdb(path: Path, top: str, deck: str = "") -> DrcReport:
    """A DrcReport from a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise ToolError(f"klayout report {path} cannot be read: {e}") from None
    if db.top_cell_name and db.top_cell_name != top:
        raise ToolError(f"klayout report {path} is for cell {db.top_cell_name}, not {top}")

    def walk(cats):
        for c in cats:
            yield c
            yield from walk(c.each_sub_category())

    categories = list(walk(db.each_category()))
    descriptions = {c.name(): c.description for c in categories}
    counts: Counter[str] = Counter()
    for item in db.each_item():
        counts[db.category_by_id(item.category_id()).name()] += 1
    return DrcReport(tool="klayout", top=top, deck=deck or path.name, categories=len(categories),
                     errors=dict(counts), total=db.num_items(), report=path,
                     descriptions={k: descriptions.get(k, "") for k in counts})


def klayout_drc(kit: Kit, gds: Path, top: str, workdir: Path) -> DrcReport:
    """Run the kit's KLayout DRC deck (sky130A_mr.drc) on cell `top` of `gds`.

    Works in workdir/klayout_drc.  Raises ToolError when KLayout fails or writes no
    report; the returned report is not clean when the deck wrote no rule category.
    """
    gds = input_file(gds, "GDS")
    top = cell_name(top, "top cell")
    deck = kit.path("klayout_drc")
    work = fresh_dir(Path(workdir) / "klayout_drc")
    report = work / f"{top}.lyrdb"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"]
    for group in KLAYOUT_GROUPS:
        cmd += ["-rd", f"{group}=1"]
    # Without top_cell a GDS with two top cells stops the deck.
    cmd += ["-rd", f"top_cell={top}"]
    run(cmd, cwd=work, log="klayout_drc")
    if not report.is_file():
        raise ToolError(f"klayout finished but wrote no report {report} (log {work / 'klayout_drc.log'})")
    return read_lyrdb(report, top, deck.name)


def magic_drc_tcl(gds: Path, top: str) -> str:
    return f"""drc off
gds read {{{gds}}}
if {{[cellname list exists {top}] eq "0"}} {{ error "cell {top} is not in {gds}" }}
load {top}
# Flat, so a generated device checked alone (no tap of its own, which the cell's
# ring provides) neither reports out-of-context errors nor hides real ones.
flatten {top}_avidflat
load {top}_avidflat
select top cell
drc euclidean on
drc style {MAGIC_STYLE}
if {{[drc list style] ne "{MAGIC_STYLE}"}} {{ error "DRC style is [drc list style], not {MAGIC_STYLE}" }}
drc check
drc catchup
puts "{_MARK}-STYLE [drc list style]"
puts "{_MARK}-TILES [drc listall count total]"
foreach {{why boxes}} [drc listall why] {{ puts "{_MARK}-RULE [llength $boxes] $why" }}
"""


def parse_magic_drc(stdout: str, top: str, log: Path) -> DrcReport:
    """A DrcReport from the marker lines magic_drc_tcl prints."""
    tiles: int | None = None
    style = ""
    errors: Counter[str] = Counter()
    descriptions: dict[str, str] = {}
    for line in stdout.splitlines():
        if line.startswith(f"{_MARK}-TILES "):
            tiles = int(line.split()[1])
        elif line.startswith(f"{_MARK}-STYLE "):
            style = line.split(maxsplit=1)[1].strip()
        elif line.startswith(f"{_MARK}-RULE "):
            _, n, why = line.split(" ", 2)
            m = _RULE_ID.search(why)
            rule = m.group(1) if m else why.strip()
            errors[rule] += int(n)
            descriptions[rule] = why.strip()
    if tiles is None or style != MAGIC_STYLE:
        raise ToolError(f"magic DRC of {top} printed no result in style {MAGIC_STYLE} (log {log})")
    return DrcReport(tool="magic", top=top, deck=style, categories=None, errors=dict(errors),
                     total=tiles, report=log, descriptions=descriptions)


def magic_drc(kit: Kit, gds: Path, top: str, workdir: Path) -> DrcReport:
    """Run Magic's drc(full) on cell `top` of `gds` (Euclidean distances), in workdir/magic_drc.

    Raises ToolError on a Tcl error, a missing cell or a style that did not load.
    """
    gds = input_file(gds, "GDS")
    top = cell_name(top, "top cell")
    work = fresh_dir(Path(workdir) / "magic_drc")
    stdout = run_magic(kit, magic_drc_tcl(gds, top), work, "magic_drc")
    return parse_magic_drc(stdout, top, work / "magic_drc.log")
