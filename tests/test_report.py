"""The verdicts of a results folder and the exit code that follows them, from results
written by hand (no tool runs): each way a run can fail, and the release rule."""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from avidcells.__main__ import main
from avidcells.report import SIGNOFF_KEYS, report
from avidcells.spec import SPEC_DIR, load_spec

MIRROR = load_spec(SPEC_DIR / "mirror.yaml")


def _result(name: str, designer: bool, sigma: float = 0.01, signoff_ok: bool = True, errors=()) -> dict:
    """A mirror result whose every binding row is met, but for the mismatch sigma given."""
    c = MIRROR.conditions
    figs = []
    for view in ("pre", "post"):
        for corner in c["corners"]:
            for t in c["temps"]:
                figs += [{"figure": "ratio_error", "value": 0.004, "view": view, "corner": corner, "temp": t},
                         {"figure": "compliance", "value": 0.3, "view": view, "corner": corner, "temp": t}]
        figs.append({"figure": "mc_ratio_sigma", "value": sigma, "view": view, "corner": "tt", "temp": 27})
    return {"cell": name, "type": "mirror", "designer": designer, "spec": str(MIRROR.path),
            "signoff": {k: {"passed": signoff_ok or k != "lvs", "summary": "x"} for k in SIGNOFF_KEYS},
            "errors": list(errors), "figures": figs}


def test_a_designer_cell_that_meets_every_row_passes():
    rep = report({"m": _result("m", True)})
    assert rep.exit_code(released=False) == 0
    assert rep.text.splitlines()[-1].startswith("VERDICT m: PASS")


def test_a_designer_cell_one_row_past_its_limit_fails():
    rep = report({"m": _result("m", True, sigma=0.02 * (1 + 1e-6))})
    assert rep.designer_missed == ["m mismatch_sigma"]
    assert rep.exit_code(released=False) == 1
    line = rep.text.splitlines()[-1]
    assert line.startswith("VERDICT m: FAIL") and "mismatch_sigma MISSED pre 2.000, post 2.000 %" in line
    assert report({"m": _result("m", True, sigma=0.02)}).exit_code(False) == 0     # at the limit


def test_a_failed_signoff_step_or_a_step_that_could_not_run_fails_any_cell():
    assert report({"m": _result("m", False, signoff_ok=False)}).exit_code(released=False) == 1
    rep = report({"m": _result("m", False, errors=["sim post tt: ngspice failed"])})
    assert rep.exit_code(released=False) == 1 and "COULD NOT RUN: m sim post tt" in rep.text


def test_default_cells_misses_fail_only_once_released():
    rep = report({"mirror_nmos": _result("mirror_nmos", False, sigma=0.03)})
    assert rep.not_met >= 1 and not rep.designer_missed
    assert "NOT-YET-MET binding rows" in rep.text and "mirror_nmos    mismatch_sigma" in rep.text
    assert rep.exit_code(released=False) == 0
    assert rep.exit_code(released=True) == 1
    met = report({"mirror_nmos": _result("mirror_nmos", False), "mirror_pmos": _result("mirror_pmos", False)})
    assert not any(ln.startswith("  mirror_") for ln in met.text.splitlines() if "NOT-YET" not in ln)


def test_an_unmeasured_binding_row_is_not_met():
    r = _result("m", True)
    r["figures"] = [f for f in r["figures"] if f["figure"] != "compliance"]
    rep = report({"m": r})
    assert "m compliance" in rep.designer_missed and "compliance NOT MEASURED" in rep.text


@pytest.mark.parametrize("make", ["empty", "missing", "junk"])
def test_report_on_a_folder_without_results_says_so_and_fails(tmp_path: Path, capsys, make):
    folder = tmp_path / "results"
    if make != "missing":
        folder.mkdir()
    if make == "junk":
        (folder / "x.json").write_text(json.dumps({"no": "cell"}))
    assert main(["report", "--results", str(folder)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(folder) in err[0]
