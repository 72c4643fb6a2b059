"""The reference OTAs the bench tests run on (tests/cases/ota_sym_ref.spice, hand-written,
the compensated `ota_sym_ref` and its twin `ota_twin_ref`) and the spec's conditions
they run at: one place for every OTA bench test.  Their sizes are the default design's
(tests/test_ota_sym.py holds the xschem netlist of that design to this file device by
device)."""

from __future__ import annotations

from pathlib import Path

from avidcells.cells.ota_sym import CELL
from avidcells.hand.ota_sym import OtaSizes

CASES = Path(__file__).resolve().parent
REF = CASES / "ota_sym_ref.spice"
DUTS = {"comp": (REF, "ota_sym_ref"), "twin": (REF, "ota_twin_ref")}
PREFIXES = {"comp": "", "twin": "twin_"}
CONDITIONS = {"supply": 3.3, "iref": 150e-9, "load": 10e-12, "cmrr_frequency": 50.0,
              "monte_carlo": {"corners": ["tt", "ss", "ff", "sf", "fs"], "temps": [-40.0, 27.0, 100.0], "runs": 40,
                              "seed_base": 2000}}
TEMP = 27.0
# the sizes the reference netlist is drawn at: the cell's defaults
SIZES = OtaSizes(**{p.name: p.default for p in CELL.params if p.name in OtaSizes.__dataclass_fields__})
