"""Fixtures shared by the tests: the kit, and one short-form run of the default cells;
and the register of listed misses (tests/listed_misses.py, tests/listed_misses.yaml).

The short run is the CI run itself (build/short): the cell tests read its layouts,
results and bench folders, and `make test` prints its not-yet-met list afterwards, then
the listed misses (the section this session writes to $AVID_LISTED_MISSES, by default
<short build>/listed_misses.txt).
"""

from __future__ import annotations


import os
from pathlib import Path

import pytest

from avidcells.flow import ROOT, default_jobs, run_variants
from avidcells.report import load_results
from avidcells.kit import Kit, load_kit
from avidcells.spec import SPEC_DIR, Spec, load_spec
from avidcells.variants import default_variants

from listed_misses import ListedMisses

# AVID_SHORT_BUILD: another folder, so two people testing at once do not share one
SHORT_BUILD = Path(os.environ.get("AVID_SHORT_BUILD", ROOT / "build" / "short")).resolve()
LISTED_MISSES = Path(__file__).resolve().with_name("listed_misses.yaml")
LISTED_MISSES_OUT = Path(os.environ.get("AVID_LISTED_MISSES", SHORT_BUILD / "listed_misses.txt")).resolve()


def pytest_configure(config: pytest.Config) -> None:
    # a malformed register stops the session here, with one line naming the file and the entry
    config.pluginmanager.register(ListedMisses(LISTED_MISSES, Path(__file__).resolve().parent.parent,
                                               LISTED_MISSES_OUT), "listed_misses")


@pytest.fixture(scope="session")
def kit() -> Kit:
    return load_kit()


@pytest.fixture(scope="session")
def mirror_spec() -> Spec:
    return load_spec(SPEC_DIR / "mirror.yaml")


@pytest.fixture(scope="session")
def short_run(kit: Kit) -> dict:
    """Build, sign off and simulate the default cells once (CI's short form)."""
    runs = run_variants(default_variants(kit), "short", SHORT_BUILD, jobs=default_jobs(), kit=kit)
    results = load_results(SHORT_BUILD / "results")
    assert set(results) == set(runs)
    return {"build": SHORT_BUILD, "runs": runs, "results": results}
