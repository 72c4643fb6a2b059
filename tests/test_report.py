"""The verdicts of a results folder and the exit code that follows them, from results
written by hand (no tool runs): each way a run can fail, a cell without a layout, a
short run judged with the committed figures of a full run, the one list, the release
rule and the release check."""

from __future__ import annotations

import json
import subprocess
from pathlib import Path

import pytest
import yaml

from avidcells.__main__ import main
from avidcells.errors import ParameterError
from avidcells.evidence import load_evidence, row_figures, write_evidence
from avidcells.release import full_run_of_head, released
from avidcells.report import SIGNOFF_KEYS, report
from avidcells.spec import SPEC_DIR, Figure, load_spec
from avidcells.status import REGISTER, full_list, load_items

MIRROR = load_spec(SPEC_DIR / "mirror.yaml")
OTA = load_spec(SPEC_DIR / "ota_sym.yaml")
DIGEST = "d" * 64


def _result(name: str, designer: bool, sigma: float = 0.01, signoff_ok: bool = True, errors=(),
            points=None, digest: str = DIGEST) -> dict:
    """A mirror result whose every binding row is met at `points` (default: every point),
    but for the mismatch sigma given."""
    c = MIRROR.conditions
    points = points or [(corner, t) for corner in c["corners"] for t in c["temps"]]
    figs = []
    for view in ("pre", "post"):
        for corner, t in points:
            figs += [{"figure": "ratio_error", "value": 0.004, "view": view, "corner": corner, "temp": t},
                     {"figure": "compliance", "value": 0.3, "view": view, "corner": corner, "temp": t}]
        figs.append({"figure": "mc_ratio_sigma", "value": sigma, "view": view, "corner": "tt", "temp": 27})
        figs += [{"figure": "mc_sample", "value": 4.0, "view": view, "corner": "tt", "temp": 27, "seed": 1000 + k}
                 for k in range(40)]
    return {"cell": name, "type": "mirror", "designer": designer, "spec": str(MIRROR.path), "layout": True,
            "signoff": {k: {"passed": signoff_ok or k != "lvs", "summary": "x"} for k in SIGNOFF_KEYS},
            "errors": list(errors), "figures": figs, "design_digest": digest, "mode": "full",
            "provenance": {"commit": "abc1234", "date": "2026-12-17T00:00:00Z"}}


def _ota_result(designer: bool) -> dict:
    """The OTA at schematic level, every binding row met before layout at every point."""
    figs = []
    for r in OTA.rows:
        if r.kind != "binding":
            continue
        value = (r.min if r.min is not None else r.max) / r.to_unit(1.0)
        for corner, t in r.points():
            figs.append({"figure": r.figure, "value": value, "view": "pre", "corner": corner, "temp": t})
            if r.samples:
                figs += [{"figure": r.samples, "value": 80.0, "view": "pre", "corner": corner, "temp": t,
                          "seed": 2000 + k} for k in range(40)]
    return {"cell": "ota_sym", "type": "ota_sym", "designer": designer, "spec": str(OTA.path), "layout": False,
            "signoff": {}, "errors": [], "figures": figs, "design_digest": DIGEST}


@pytest.fixture
def no_evidence(tmp_path: Path) -> Path:
    folder = tmp_path / "figures"
    folder.mkdir()
    return folder


def test_a_designer_cell_that_meets_every_row_at_every_point_passes(no_evidence):
    rep = report({"m": _result("m", True)}, evidence_dir=no_evidence)
    assert rep.exit_code(released=False) == 0 and rep.verdicts == {"m": "PASS"}
    assert rep.text.splitlines()[-1].startswith("VERDICT m: PASS")


def test_a_designer_cell_one_row_past_its_limit_fails(no_evidence):
    rep = report({"m": _result("m", True, sigma=0.02 * (1 + 1e-6))}, evidence_dir=no_evidence)
    assert rep.designer_missed == ["m: FAIL"]
    assert rep.exit_code(released=False) == 1
    line = rep.text.splitlines()[-1]
    assert line.startswith("VERDICT m: FAIL") and "mismatch_sigma pre: 2.000 % MISSED" in line
    assert report({"m": _result("m", True, sigma=0.02)}, evidence_dir=no_evidence).exit_code(False) == 0


def test_a_designer_short_run_is_incomplete_and_fails(no_evidence):
    short = [(c, float(t)) for c, t in MIRROR.conditions["short"]]
    rep = report({"m": _result("m", True, points=short)}, evidence_dir=no_evidence)
    assert rep.verdicts == {"m": "INCOMPLETE"} and rep.exit_code(released=False) == 1
    assert "ratio_error_corners pre: 0.4000 % met at 3 of 15 points; 12 not measured in this run" in rep.text


def test_a_cell_without_a_layout_is_schematic_only_never_pass(no_evidence):
    rep = report({"ota_sym": _ota_result(designer=True)}, evidence_dir=no_evidence)
    assert rep.verdicts == {"ota_sym": "SCHEMATIC ONLY"}
    line = rep.text.splitlines()[-1]
    assert line.startswith("VERDICT ota_sym: SCHEMATIC ONLY") and "PASS" not in line
    assert rep.exit_code(released=False) == 1
    # a default cell without a layout: on the list, not a failure before the first release
    rep = report({"ota_sym": _ota_result(designer=False)}, evidence_dir=no_evidence)
    assert rep.verdicts == {"ota_sym": "SCHEMATIC ONLY"} and rep.exit_code(released=False) == 0
    assert rep.not_met and rep.exit_code(released=True) == 1


def test_a_failed_signoff_step_or_a_step_that_could_not_run_fails_any_cell(no_evidence):
    assert report({"m": _result("m", False, signoff_ok=False)}, evidence_dir=no_evidence).exit_code(False) == 1
    rep = report({"m": _result("m", False, errors=["sim post tt: ngspice failed"])}, evidence_dir=no_evidence)
    assert rep.exit_code(released=False) == 1 and "COULD NOT RUN: m sim post tt" in rep.text
    assert rep.verdicts["m"] == "FAIL"


def test_default_cells_misses_fail_only_once_released(no_evidence):
    rep = report({"mirror_nmos": _result("mirror_nmos", False, sigma=0.03)}, evidence_dir=no_evidence)
    assert rep.not_met >= 1 and not rep.designer_missed
    assert "NOT-YET-MET" in rep.text and "mirror_nmos.mismatch_sigma" in rep.text
    assert rep.exit_code(released=False) == 0
    assert rep.exit_code(released=True) == 1
    met = report({"mirror_nmos": _result("mirror_nmos", False), "mirror_pmos": _result("mirror_pmos", False)},
                 evidence_dir=no_evidence)
    assert "mirror_nmos." not in met.text and "mirror_pmos." not in met.text


def test_an_unmeasured_binding_row_is_not_met(no_evidence):
    r = _result("m", True)
    r["figures"] = [f for f in r["figures"] if f["figure"] != "compliance"]
    rep = report({"m": r}, evidence_dir=no_evidence)
    assert rep.designer_missed == ["m: INCOMPLETE"] and "compliance pre: not measured in this run" in rep.text


def test_a_results_file_with_a_figure_that_cannot_be_placed_names_it(no_evidence):
    r = _result("m", True)
    del r["figures"][3]["corner"]
    r["_file"] = "build/x/results/m.json"
    with pytest.raises(ParameterError, match=r"build/x/results/m.json: figures\[3\] cannot be read"):
        report({"m": r}, evidence_dir=no_evidence)


# ------------------------------------------------------------ a short run and the committed full run

def _committed(folder: Path, name: str, digest: str = DIGEST) -> None:
    full = _result(name, False)
    figs = [Figure.from_dict(d) for d in full["figures"]]
    write_evidence(folder, name, "mirror", digest, {"commit": "f00d123", "date": "2026-12-16T00:00:00Z",
                                                    "command": "make"}, row_figures(MIRROR, figs))


def _short(name: str, digest: str = DIGEST, **kw) -> dict:
    return _result(name, False, points=[(c, float(t)) for c, t in MIRROR.conditions["short"]], digest=digest, **kw)


def test_a_short_run_leaves_the_list_only_with_a_full_run_of_the_same_design(tmp_path):
    folder = tmp_path / "figures"
    for n in ("mirror_nmos", "mirror_pmos"):
        _committed(folder, n)
    rep = report({n: _short(n) for n in ("mirror_nmos", "mirror_pmos")}, evidence_dir=folder)
    assert "mirror_nmos." not in rep.text and "mirror_pmos." not in rep.text
    assert rep.verdicts == {"mirror_nmos": "PASS", "mirror_pmos": "PASS"}
    assert "with the committed full run of f00d123 (2026-12-16T00:00:00Z)" in rep.text
    # another design: the committed figures are stale, the rows go back on the list
    rep = report({n: _short(n, digest="e" * 64) for n in ("mirror_nmos", "mirror_pmos")}, evidence_dir=folder)
    assert "mirror_nmos.ratio_error_corners" in rep.text and "12 not measured in this run" in rep.text
    assert "committed figures not used, made from other design inputs: mirror_nmos, mirror_pmos" in rep.text
    assert rep.verdicts["mirror_nmos"] == "INCOMPLETE"


def test_the_runs_own_figure_wins_over_the_committed_one(tmp_path):
    folder = tmp_path / "figures"
    _committed(folder, "mirror_nmos")
    bad = _short("mirror_nmos")
    for f in bad["figures"]:
        if f["figure"] == "compliance" and f["corner"] == "ss":
            f["value"] = 0.6
    rep = report({"mirror_nmos": bad}, evidence_dir=folder)
    assert rep.verdicts["mirror_nmos"] == "FAIL" and "mirror_nmos.compliance" in rep.text


def test_a_garbled_committed_file_fails_naming_it(tmp_path):
    folder = tmp_path / "figures"
    _committed(folder, "mirror_nmos")
    path = folder / "mirror_nmos.json"
    text = path.read_text()
    for garbled in (text.replace('"figures"', '"figs"'), text[: len(text) // 2], text.replace(", 0.004]", "]", 1)):
        path.write_text(garbled)
        with pytest.raises(ParameterError, match="mirror_nmos.json: not a figures file"):
            load_evidence(folder)


def test_the_committed_file_is_rewritten_only_when_its_figures_change(tmp_path):
    folder = tmp_path / "figures"
    _committed(folder, "mirror_nmos")
    path = folder / "mirror_nmos.json"
    first = path.read_text()
    figs = [Figure.from_dict(d) for d in _result("mirror_nmos", False)["figures"]]
    later = {"commit": "0000000", "date": "2027-01-01T00:00:00Z", "command": "make"}
    assert not write_evidence(folder, "mirror_nmos", "mirror", DIGEST, later, row_figures(MIRROR, figs))
    assert path.read_text() == first
    figs[0] = Figure(figs[0].figure, 0.005, figs[0].view, figs[0].corner, figs[0].temp)
    assert write_evidence(folder, "mirror_nmos", "mirror", DIGEST, later, row_figures(MIRROR, figs))
    assert "0000000" in path.read_text()
    ev = load_evidence(folder)["mirror_nmos"]
    assert ev.provenance["commit"] == "0000000" and len(ev.figures) == len(row_figures(MIRROR, figs))


# ------------------------------------------------------------ the one list

def test_the_list_names_every_unbuilt_item_of_the_requirements(tmp_path):
    items = full_list([MIRROR, OTA], {"ota_sym": ([Figure.from_dict(d) for d in _ota_result(False)["figures"]],
                                                  False)})
    names = {i.name for i in items}
    for want in ("ota_sym layout", "ota_twin layout", "ota_sym.area", "buffer_ab.quiescent_current",
                 "buffer_ab.output_swing", "class-AB output buffer", "rail-to-rail complementary-input variant",
                 "5 V option", "extractor output opened in the layout", "an OTA input gate shorted to its drain fails LVS",
                 "every OTA bench after extraction (both OTAs, each corner with its RC pair)"):
        assert want in names, want
    # every binding row of the OTA, met before layout, waits for its post-layout figures
    for r in OTA.rows:
        if r.kind == "binding":
            item = next(i for i in items if i.name == f"ota_sym.{r.id}")
            assert "post: not measured" in item.reason and "(no layout yet)" in item.reason, item.reason
    # the mirror, not measured in this run, waits for its figures
    assert "mirror_nmos.ratio_error_corners" in names


def test_a_built_item_whose_evidence_is_missing_fails_the_list(tmp_path):
    data = yaml.safe_load(REGISTER.read_text())
    item = next(i for i in data["items"] if i["state"] == "built" and "test" in i["evidence"])
    item["evidence"]["test"] = item["evidence"]["test"] + "_gone"
    path = tmp_path / "register.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(ParameterError, match=f"items.{item['name']}.evidence: claims built, but .* has no function"):
        load_items(path)


@pytest.mark.parametrize("change, says", [
    (lambda d: d["items"][0].__setitem__("state", "done"), "state: must be one of built, not built"),
    (lambda d: d["items"][0].__setitem__("evidence", {}), "evidence: a built item names its evidence"),
    (lambda d: d["items"][0]["evidence"].__setitem__("cell", "mirrorr"), "claims built, but no registered cell"),
    (lambda d: d["items"][0]["evidence"].__setitem__("table", "nope"), "claims built, but no table spec/nope.yaml"),
    (lambda d: d["items"][0]["evidence"].__setitem__("deck", "benches/nope.spice"), "no bench deck"),
    (lambda d: d["items"][0]["evidence"].__setitem__("layout", "ota_sym"), "cell ota_sym draws no layout"),
    (lambda d: d["items"][0]["evidence"].__setitem__("post", "ota_sym"), "runs no bench after extraction"),
    (lambda d: d["items"].append(dict(d["items"][0])), "is listed twice"),
    (lambda d: d["items"][-1].pop("why"), "why: must be a word"),
])
def test_a_broken_register_of_items_is_one_line(tmp_path, change, says):
    data = yaml.safe_load(REGISTER.read_text())
    change(data)
    path = tmp_path / "register.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(ParameterError) as e:
        load_items(path)
    assert says in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_the_register_loads_and_its_built_items_hold():
    items = load_items()
    assert len(items) >= 30
    assert {i.what for i in items} == {"cell", "view", "bench", "check", "fault"}
    assert sum(i.state == "built" for i in items) >= 15 and sum(i.state != "built" for i in items) >= 10


# ------------------------------------------------------------ the release

def test_the_release_state_is_read_from_a_file_that_must_exist(tmp_path):
    f = tmp_path / "release.yaml"
    with pytest.raises(ParameterError, match="cannot be read"):
        released(f)
    for text, want in (("released: false\n", False), ("released: true\n", True)):
        f.write_text(text)
        assert released(f) is want
    for text in ("", "released: maybe\n", "released:\n", "- true\n", "released: [\n"):
        f.write_text(text)
        with pytest.raises(ParameterError):
            released(f)


def test_the_committed_release_state_is_unreleased():
    assert released() is False


def _git(root: Path, *args: str) -> str:
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def repo(tmp_path: Path) -> tuple[Path, str]:
    root = tmp_path / "repo"
    root.mkdir()
    _git(root, "init", "-q")
    (root / "a").write_text("a\n")
    _git(root, "add", "a")
    _git(root, "-c", "user.email=t@t", "-c", "user.name=t", "commit", "-qm", "a")
    return root, _git(root, "rev-parse", "--short", "HEAD")


def test_release_check_takes_only_a_full_run_of_head_with_a_clean_tree(repo):
    root, head = repo

    def res(commit: str, mode: str = "full") -> dict:
        return {"m": {"mode": mode, "provenance": {"commit": commit, "date": "2026-12-17T00:00:00Z"}}}

    ok, words = full_run_of_head(res(head), root)
    assert ok and f"a full run of HEAD ({head}) with a clean tree" in words
    for bad, why in ((res(head, "short"), "is from a short run"),
                     (res(f"{head} (with uncommitted changes)"), "uncommitted changes"),
                     (res("1234567"), f"was made from 1234567, HEAD is {head}")):
        ok, words = full_run_of_head(bad, root)
        assert not ok and why in words and words.startswith("found a "), words


def test_release_check_refuses_while_the_list_holds_an_item(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / "ota_sym.json").write_text(json.dumps(_ota_result(False)))
    monkeypatch.setattr("avidcells.__main__.full_run_of_head", lambda results, root: (True, "found a test run"))
    assert main(["release-check", "--results", str(folder)]) == 1
    err = capsys.readouterr().err
    assert "no release: the not-yet-met list holds" in err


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


def test_the_committed_figures_hold_every_row_the_list_reads():
    """Binding, target and stretch rows' figures and samples go into figures/; a report
    row's alone does not: what a short run leans on is what the list judges."""
    from avidcells.spec import SPEC_DIR, load_spec
    ota = load_spec(SPEC_DIR / "ota_sym.yaml")
    names = {r.figure for r in ota.rows if r.kind in ("binding", "target", "stretch")}
    names |= {r.samples for r in ota.rows if r.kind in ("binding", "target", "stretch") and r.samples}
    figs = [Figure(n, 1.0, "pre", "tt", 27.0) for n in sorted(names | {"twin_idd", "psrr_50hz"})]
    kept = {f.figure for f in row_figures(ota, figs)}
    assert kept == names and {"cmrr_50hz_p10", "offset_sigma", "cmrr_50hz_median_cm02", "area_estimate"} <= kept
    assert "twin_idd" not in kept and "psrr_50hz" not in kept

