"""The reference OTAs the bench tests run on (tests/cases/ota_sym_ref.spice, hand-written,
the compensated `ota_sym_ref` and its twin `ota_twin_ref`) and the spec's conditions
they run at: one place for every OTA bench test."""

from __future__ import annotations

from pathlib import Path

CASES = Path(__file__).resolve().parent
REF = CASES / "ota_sym_ref.spice"
DUTS = {"comp": (REF, "ota_sym_ref"), "twin": (REF, "ota_twin_ref")}
PREFIXES = {"comp": "", "twin": "twin_"}
CONDITIONS = {"supply": 3.3, "iref": 150e-9, "load": 10e-12, "cmrr_frequency": 50.0,
              "monte_carlo": {"corner": "tt", "temp": 27.0, "runs": 40, "seed_base": 2000}}
TEMP = 27.0
