"""The committed figures of the last full run of the default cells: figures/<variant>.json.

A short run (CI's) measures three points of a row that holds over fifteen; the row
leaves the not-yet-met list only on evidence that covers every point: the run itself,
or the figures a full run made from the same design inputs.  `make` writes them here,
one file per default variant, holding what the verdicts read (each binding and stretch
row's figure, and its Monte Carlo samples) and the digest of the design inputs the
figures were made from: the cell's parameters and conditions, its bench decks, the
library code that draws, extracts and simulates it, the kit's files and the tools'
versions.  A report uses a file only when that digest equals the run's own: a changed
cell, bench, model or tool makes the committed figures stale, and the rows they
covered go back on the list until `make` is run again.

A file is rewritten only when what it holds changed (its provenance aside), so `make`
on an unchanged tree leaves the tree unchanged.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .cache import code_digest, file_digest, inputs_digest, kit_file_digest, kit_identity, tools
from .errors import ParameterError
from .spec import Figure, Spec, shown

ROOT = Path(__file__).resolve().parent.parent
EVIDENCE_DIR = ROOT / "figures"
# What a figure is made from, of the library's own code: drawing, extraction, netlists,
# benches and the flow that pairs them.  The verdict code (spec, report, datasheet) is
# not: it judges the figures, it does not make them.
DESIGN_CODE = ("cells/", "sim/", "hand/", "signoff/", "devices.py", "magic.py", "layout.py", "kit.py",
               "netlist.py", "schematic.py", "flow.py", "estimate.py")
DESIGN_TOOLS = ("ngspice", "magic", "netgen", "xschem", "klayout")


def design_digest(kit, variant) -> str:
    """The digest of everything a variant's figures are made from."""
    kit_files = {k: kit_file_digest(kit, k) for k in ("spice_lib", "spinit", "magic_tech", "magicrc",
                                                         "netgen_setup", "xschemrc")}
    return inputs_digest("design", {
        "cell": variant.cell.name, "params": variant.values, "conditions": variant.spec.conditions,
        "benches": {p.name: file_digest(p) for p in variant.cell.bench_files()},
        "code": code_digest(*DESIGN_CODE), "kit": kit_identity(kit), "kit_files": kit_files,
        "tools": tools(*DESIGN_TOOLS)})


def row_figures(spec: Spec, figures: list[Figure]) -> list[Figure]:
    """The figures the verdicts and the not-yet-met list read: each binding, target and
    stretch row's figure and its samples."""
    names = set()
    for r in spec.rows:
        if r.kind in ("binding", "target", "stretch"):
            names.add(r.figure)
            if r.samples:
                names.add(r.samples)
    return [f for f in figures if f.figure in names]


@dataclass(frozen=True)
class Evidence:
    variant: str
    cell: str
    digest: str
    provenance: dict
    figures: tuple[Figure, ...]
    path: Path

    def made(self) -> str:
        """'the committed full run of 1a2b3c4 (2026-12-17T12:00:00Z)'."""
        p = self.provenance
        return f"the committed full run of {p.get('commit', '?')} ({p.get('date', '?')})"


def _key(f: Figure) -> tuple:
    return (f.figure, f.view, f.corner, round(f.temp, 6), f.seed)


def _body(variant: str, cell: str, digest: str, figures: list[Figure]) -> list[str]:
    rows = sorted(figures, key=lambda f: (f.figure, f.view, f.corner, f.temp, -1 if f.seed is None else f.seed))
    lines = [json.dumps([f.figure, f.view, f.corner, f.temp, f.rc, f.seed,
                         f.value if math.isfinite(f.value) else str(f.value)]) for f in rows]
    return [f'  "variant": {json.dumps(variant)},', f'  "cell": {json.dumps(cell)},',
            f'  "design_digest": {json.dumps(digest)},', '  "figures": [',
            ",\n".join("   " + ln for ln in lines), "  ]"]


def write_evidence(folder: Path, variant: str, cell: str, digest: str, provenance: dict,
                   figures: list[Figure]) -> bool:
    """figures/<variant>.json; True when written, False when the file already held the
    same variant, digest and figures (its provenance then still names the run that
    made them)."""
    path = Path(folder) / f"{variant}.json"
    prov = {k: provenance.get(k) for k in ("date", "commit", "command")}
    lines = "\n".join(["{", f'  "provenance": {json.dumps(prov)},', *_body(variant, cell, digest, figures),
                       "}"]).splitlines()
    # everything but the provenance, the second line
    if path.is_file() and (old := path.read_text().splitlines())[:1] + old[2:] == lines[:1] + lines[2:]:
        return False
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


def load_evidence(folder: Path = EVIDENCE_DIR) -> dict[str, Evidence]:
    """Every committed file, by variant.  A file that does not parse, lacks a key or
    holds a figure it cannot read is an error naming the file: a check that cannot read
    its evidence fails, it does not run without it."""
    out = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            d = json.loads(path.read_text())
            figs = []
            for i, row in enumerate(d["figures"]):
                if not isinstance(row, list) or len(row) != 7:
                    raise ValueError(f"figures[{i}] is not [figure, view, corner, temp, rc, seed, value]")
                name, view, corner, temp, rc, seed, value = row
                figs.append(Figure.from_dict({"figure": name, "view": view, "corner": corner, "temp": temp,
                                              "rc": rc, "seed": seed, "value": value}))
            ev = Evidence(str(d["variant"]), str(d["cell"]), str(d["design_digest"]), dict(d["provenance"]),
                          tuple(figs), path)
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise ParameterError(f"{shown(path)}: not a figures file of this library ({e})") from None
        if ev.variant != path.stem:
            raise ParameterError(f"{shown(path)}: holds variant {ev.variant!r}, not {path.stem!r}")
        out[ev.variant] = ev
    return out


def merge(own: list[Figure], committed: tuple[Figure, ...]) -> tuple[list[Figure], int]:
    """The run's figures, and the committed ones for points the run did not measure
    (the run's own figure wins where both have it); how many came from the file."""
    have = {_key(f) for f in own}
    added = [f for f in committed if _key(f) not in have]
    return list(own) + added, len(added)
