"""Specification tables and their gates.

Each limit, each side: just past it fails and at it passes.  A limit never changes:
each is held against its origin in spec/origins.yaml, so a copy of a table with one
limit moved by 1 % either way, or with a `revision:` key, fails to load with one line
naming the file, the row, the limit and the origin.  A row holds over every point of
its set: one point missing, a NaN, a figure without its value, or a Monte Carlo point
short of its samples is a miss with its cause, never a pass.  One list holds every row
not met and everything not built."""

from __future__ import annotations

import math
from pathlib import Path

import pytest
import yaml

from avidcells.errors import ParameterError
from avidcells.spec import (ORIGINS, SPEC_DIR, Figure, evaluate_row, format_not_met, load_all, load_origins,
                            load_register, load_spec, not_yet_met)

EPS = 1e-6
OTA = load_spec(SPEC_DIR / "ota_sym.yaml")
EVERY_CORNER = ["tt", "ss", "ff", "sf", "fs"]
EVERY_TEMP = [-40, 27, 100]


def _all_rows():
    for spec in load_all():
        for row in spec.rows:
            yield spec, row


def _ids(x):
    return x if isinstance(x, str) else getattr(x, "id", getattr(x, "cell", ""))


def test_the_tables_hold_rows():
    rows = list(_all_rows())
    assert len(rows) >= 40 and {s.cell for s, _ in rows} == {"mirror", "quad", "ota_sym"}


@pytest.mark.parametrize("spec,row", [(s, r) for s, r in _all_rows() if r.has_limit], ids=_ids)
def test_every_limit_fails_just_past_it_and_passes_at_it(spec, row):
    sides = [(lim, past) for lim, past in ((row.max, +1), (row.min, -1)) if lim is not None]
    assert sides
    for limit, past in sides:
        step = EPS * max(1.0, abs(limit))
        assert row.passes(limit)
        assert not row.passes(limit + past * step)
        if row.use_abs:
            # a figure of either sign is held by its magnitude
            assert row.passes(-limit) and not row.passes(-(limit + past * step))
    assert not row.passes(math.nan)


def _every_point(row, value: float, views=("pre",), samples: int | None = None) -> list[Figure]:
    """`value` (SI) at every point of the row's set in each view, with its samples."""
    out = []
    for view in views:
        for corner, temp in row.points():
            out.append(Figure(row.figure, value, view, corner, temp))
            if row.samples:
                out += [Figure(row.samples, 1.0, view, corner, temp, seed=1000 + k)
                        for k in range(row.conditions["runs"] if samples is None else samples)]
    return out


@pytest.mark.parametrize("spec,row", [(s, r) for s, r in _all_rows() if r.has_limit], ids=_ids)
def test_gate_holds_through_the_unit_conversion(spec, row):
    """A figure in SI units just past the limit fails once converted to the row's unit,
    at one point of the set while every other point sits at the limit and passes."""
    for limit, sign in ((row.max, 1), (row.min, -1)):
        if limit is None:
            continue
        si = limit / row.to_unit(1.0)
        figs = _every_point(row, si)
        assert evaluate_row(row, "x", figs, ("pre",)).met
        past = si * (1 + sign * 1e-4) if si else sign * 1e-9
        one = row.points()[len(row.points()) // 2]
        figs = [Figure(f.figure, past, f.view, f.corner, f.temp) if (f.figure == row.figure and
                (f.corner, f.temp) == one) else f for f in figs]
        v = evaluate_row(row, "x", figs, ("pre",))
        assert v.measured and not v.met and v.status == "NOT MET"
        assert [(c, t) for c, t, _ in v.views[0].failed] == [one]


# ------------------------------------------------------------ every point of the set

# a min row and a max row of the OTA table, over 15 points, each with a passing value
MIN_ROW, MAX_ROW = OTA.row("dc_gain"), OTA.row("supply_current")
GOOD = {MIN_ROW.id: 60.0, MAX_ROW.id: 1.7e-6}


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
def test_every_point_measured_and_passing_is_met(row):
    v = evaluate_row(row, "o", _every_point(row, GOOD[row.id]), ("pre",))
    assert len(row.points()) == 15
    assert v.met and v.status == "met" and v.views[0].expected == 15 and len(v.views[0].points) == 15


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
@pytest.mark.parametrize("which", [0, 7, 14])
def test_one_point_missing_is_not_met(row, which):
    figs = _every_point(row, GOOD[row.id])
    gone = row.points()[which]
    figs = [f for f in figs if (f.corner, f.temp) != gone]
    v = evaluate_row(row, "o", figs, ("pre",))
    assert not v.met and v.status == "INCOMPLETE"
    assert v.views[0].missing == (gone,)
    assert "met at 14 of 15 points; 1 not measured in this run" in v.why()


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
def test_a_nan_at_one_point_is_a_miss_naming_it(row):
    figs = _every_point(row, GOOD[row.id])
    figs[4] = Figure(row.figure, math.nan, "pre", figs[4].corner, figs[4].temp)
    v = evaluate_row(row, "o", figs, ("pre",))
    assert not v.met and v.status == "NOT MET"
    assert v.views[0].bad[0][:2] == (figs[4].corner, figs[4].temp)
    assert "MISSED" in v.why() and "no number" in v.why()


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
@pytest.mark.parametrize("damage, cause", [
    (lambda d: d.pop("value"), "no value"),
    (lambda d: d.__setitem__("value", "1.7e-6 uA"), "unparsed value '1.7e-6 uA'"),
    (lambda d: d.__setitem__("value", None), "unparsed value None"),
    (lambda d: d.__setitem__("value", True), "unparsed value True"),
])
def test_a_figure_without_its_value_is_a_miss_with_its_cause(row, damage, cause):
    """As a results file holds it: an entry whose value was removed or does not parse."""
    dicts = [f.to_dict() for f in _every_point(row, GOOD[row.id])]
    damage(dicts[9])
    v = evaluate_row(row, "o", [Figure.from_dict(d) for d in dicts], ("pre",))
    assert not v.met and v.status == "NOT MET"
    assert v.views[0].bad == ((dicts[9]["corner"], float(dicts[9]["temp"]), cause),)
    assert cause in v.why()


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
def test_a_point_measured_twice_is_not_taken_either_way(row):
    figs = _every_point(row, GOOD[row.id])
    figs.append(Figure(row.figure, GOOD[row.id], "pre", figs[0].corner, figs[0].temp))
    assert evaluate_row(row, "o", figs, ("pre",)).status == "NOT MET"


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW], ids=_ids)
def test_a_short_run_says_how_many_points_it_measured(row):
    short = [(c, float(t)) for c, t in OTA.conditions["short"]]
    figs = [f for f in _every_point(row, GOOD[row.id]) if (f.corner, f.temp) in short]
    v = evaluate_row(row, "o", figs, ("pre",))
    assert v.status == "INCOMPLETE" and not v.met
    assert v.why() .endswith("met at 3 of 15 points; 12 not measured in this run")


def test_figures_outside_the_set_do_not_count_for_it():
    row = OTA.row("cmrr_50hz_margin")          # tt 27 C only
    assert row.points() == [("tt", 27.0)]
    figs = [Figure("cmrr_50hz_margin", 10.0, "pre", "ss", -40), Figure("cmrr_50hz_margin", 40.0, "pre", "tt", 27)]
    assert evaluate_row(row, "o", figs, ("pre",)).met


def test_the_median_cmrr_is_held_at_every_corner_and_temperature_with_its_40_samples():
    row = OTA.row("cmrr_median_mc")
    assert row.samples == "cmrr_50hz_mc" and row.conditions["runs"] == 40
    assert sorted(row.conditions["corners"]) == sorted(EVERY_CORNER) and row.conditions["temps"] == EVERY_TEMP
    assert evaluate_row(row, "o", _every_point(row, 80.0), ("pre",)).met
    # one point short of one sample
    figs = _every_point(row, 80.0)
    gone = next(i for i, f in enumerate(figs) if f.figure == row.samples and f.corner == "sf" and f.temp == 100)
    v = evaluate_row(row, "o", figs[:gone] + figs[gone + 1:], ("pre",))
    assert v.status == "NOT MET" and v.views[0].bad == (("sf", 100.0, "39 of 40 Monte Carlo samples"),)
    # the same seed twice is not two samples
    figs = _every_point(row, 80.0)
    twice = [Figure(f.figure, f.value, f.view, f.corner, f.temp, seed=1000) if f.figure == row.samples and
             f.corner == "tt" and f.temp == 27 and f.seed == 1001 else f for f in figs]
    assert evaluate_row(row, "o", twice, ("pre",)).status == "NOT MET"


def test_a_row_is_met_only_when_every_view_passes(mirror_spec):
    row = mirror_spec.row("ratio_error_typ")
    both = [Figure("ratio_error", 0.01, "pre", "tt", 27), Figure("ratio_error", 0.021, "post", "tt", 27)]
    assert not evaluate_row(row, "m", both, ("pre", "post")).met
    v = evaluate_row(row, "m", both[:1], ("pre", "post"))
    assert not v.met and v.status == "INCOMPLETE" and "post: not measured" in v.why()


@pytest.mark.parametrize("values, worst", [((0.01, -0.051, 0.02), 5.1), ((-0.051, 0.02, 0.01), 5.1),
                                           ((0.02, 0.01, -0.051), 5.1)])
def test_worst_is_the_largest_magnitude_for_a_max_in_any_order(mirror_spec, values, worst):
    row = mirror_spec.row("ratio_error_corners")          # |x| <= 5 %
    figs = [Figure("ratio_error", v, "pre", "tt", t) for v, t in zip(values, EVERY_TEMP)]
    v = evaluate_row(row, "m", figs, ("pre",)).views[0]
    assert math.isclose(v.worst, worst) and not v.passed


@pytest.mark.parametrize("values", [(1.31, 4.0, 4.99), (4.99, 4.0, 1.31), (4.0, 1.31, 4.99)])
def test_worst_of_a_window_is_the_least_margin_in_any_order(values):
    figs = [Figure("gm", x * 1e-6, "pre", "tt", t) for x, t in zip(values, EVERY_TEMP)]
    assert math.isclose(evaluate_row(OTA.row("gm"), "o", figs, ("pre",)).views[0].worst, 1.31)
    figs = [Figure("gm", x * 1e-6, "pre", "tt", t) for x, t in zip((4.98, 1.4, 3.0), EVERY_TEMP)]
    assert math.isclose(evaluate_row(OTA.row("gm"), "o", figs, ("pre",)).views[0].worst, 4.98)


@pytest.mark.parametrize("values", [(61, 49.9, 55), (49.9, 55, 61), (55, 61, 49.9)])
def test_worst_of_a_min_is_the_smallest_in_any_order(values):
    figs = [Figure("adm_dc", x, "pre", "tt", t) for x, t in zip(values, EVERY_TEMP)]
    v = evaluate_row(OTA.row("dc_gain"), "o", figs, ("pre",)).views[0]
    assert v.worst == 49.9 and not v.passed and [x for _, _, x in v.failed] == [49.9]


# ------------------------------------------------------------ the tables as the requirements give them

def test_the_requirements_ota_table_is_whole():
    binding = {r.id for r in OTA.rows if r.kind == "binding"}
    stretch = {r.id for r in OTA.rows if r.kind == "stretch"}
    required = {r.id for r in OTA.rows if r.kind == "binding" and r.origin == "requirements"}
    assert required == {"supply_current", "dc_gain", "gm", "cmrr_50hz_margin", "cmrr_median_mc",
                        "ugf_buffer", "phase_margin_buffer"}
    # one gate of the library's own: a second stable state fails the block
    assert binding - required == {"single_operating_point"}
    assert OTA.row("single_operating_point").origin == "decision single_operating_point"
    assert stretch == {"input_noise", "thd", "linear_output_range", "area"}
    assert all(OTA.row(r).origin == "requirements" for r in stretch)
    limits = {r.id: (r.min, r.max, r.unit) for r in OTA.rows}
    assert limits["supply_current"] == (None, 3.0, "uA")
    assert limits["dc_gain"] == (50, None, "dB")
    assert limits["gm"] == (1.3, 5.0, "uS")
    assert limits["cmrr_50hz_margin"] == (20, None, "dB")
    assert limits["cmrr_median_mc"] == (70, None, "dB")
    assert limits["ugf_buffer"] == (10, None, "kHz")
    assert limits["phase_margin_buffer"] == (60, None, "deg")
    assert limits["area"] == (None, 0.036, "mm2")
    c = OTA.conditions
    assert c["supply"] == 3.3 and c["load_buffer"] == 10e-12 and c["cmrr_frequency"] == 50
    assert c["corners"] == EVERY_CORNER and c["temps"] == EVERY_TEMP
    # the Monte Carlo: 40 fixed seeds at every corner and temperature
    assert c["monte_carlo"] == {"corners": EVERY_CORNER, "temps": EVERY_TEMP, "runs": 40, "seed_base": 2000}
    for rid in ("supply_current", "dc_gain", "gm", "cmrr_median_mc", "ugf_buffer", "phase_margin_buffer",
                "single_operating_point"):
        cond = OTA.row(rid).conditions
        assert cond["corners"] == c["corners"] and cond["temps"] == c["temps"], rid
    for rid in ("ugf_buffer", "phase_margin_buffer"):
        cond = OTA.row(rid).conditions
        assert cond["connection"] == "buffer" and cond["load"] == 10e-12
    assert OTA.row("cmrr_50hz_margin").conditions == {"corners": ["tt"], "temps": [27], "frequency": 50}
    assert OTA.row("cmrr_median_mc").conditions["frequency"] == 50
    # every row with a limit names its origin in words; the reported rows carry none
    for r in OTA.rows:
        assert (r.origin is not None and r.cite) or (r.kind == "report" and r.origin is None), r.id


def test_the_design_targets_are_the_librarys_own_and_gate_no_verdict():
    """The revision's targets (decision ota_revision_targets): each with its limit, judged
    before layout at every point of its set, in the not-yet-met list until met, never in a
    verdict's binding rows."""
    targets = {r.id: (r.figure, r.min, r.max, r.unit, r.where) for r in OTA.rows if r.kind == "target"}
    assert targets == {
        "cmrr_median_target": ("cmrr_50hz_median", 100, None, "dB", "monte_carlo"),
        "cmrr_p10_target": ("cmrr_50hz_p10", 95, None, "dB", "monte_carlo"),
        "cmrr_cm_range_target": ("cmrr_50hz_median_cm02", 70, None, "dB", "monte_carlo"),
        "noise_target": ("vn_in_rms", None, 12, "uVrms", "corners"),
        "offset_target": ("offset_sigma", None, 2.5, "mV", "monte_carlo"),
        "area_target": ("area_estimate", None, 0.018, "mm2", "typical")}
    for rid in targets:
        r = OTA.row(rid)
        assert r.origin == "decision ota_revision_targets" and r.views == ("pre",) and "ota_revision_targets" in r.cite
    # the common-mode reach the target names is the table's sweep's
    assert OTA.conditions["cm_sweep"]["range"] == 0.2
    assert {-0.2, 0, 0.2} <= set(OTA.conditions["cm_sweep"]["offsets"])
    # a target just past its limit at one point of fifteen stands in the list; met, it leaves
    row = OTA.row("noise_target")
    good = [Figure("vn_in_rms", 11e-6, "pre", c, t) for c in EVERY_CORNER for t in EVERY_TEMP]
    bad = [f if (f.corner, f.temp) != ("sf", -40) else Figure("vn_in_rms", 12.01e-6, "pre", "sf", -40) for f in good]
    for figs, listed in ((good, False), (bad, True), (list(reversed(bad)), True)):
        items = [i for i in not_yet_met([OTA], {"ota_sym": (figs, False)}) if i.name == "ota_sym.noise_target"]
        assert bool(items) == listed and all(i.what == "target" for i in items)
        if listed:
            assert "MISSED at 1 of 15 points" in items[0].reason, items[0].reason
    v = evaluate_row(row, "ota_sym", bad, ("pre",))
    assert v.status == "NOT MET"


def test_the_cites_name_the_requirements_by_title():
    reg = load_register()
    assert reg.title == "Customer requirements for avid-cells"
    for key, o in reg.limits.items():
        if o.origin == "requirements":
            assert o.words.startswith("Customer requirements for avid-cells, "), key
        else:
            assert o.words.startswith(f"design decision {o.origin.split()[1]}: "), key


def test_the_10pf_load_and_the_corner_set_are_design_decisions():
    reg = load_register()
    for rid in ("ugf_buffer", "phase_margin_buffer", "single_operating_point"):
        assert reg.limits[f"ota_sym.{rid}"].decided["load"] == "buffer_load"
    assert "10 pF" in reg.decisions["buffer_load"] and "give no load" in reg.decisions["buffer_load"]
    for o in reg.limits.values():
        if len(o.conditions["corners"]) > 1:
            assert o.decided.get("corners") == "pvt_set" and o.decided.get("temps") == "pvt_set", o.key


def test_corner_rc_pairs_are_the_projects():
    specs = load_all()
    assert specs
    for spec in specs:
        rc = spec.conditions["rc"]
        assert rc["tt"] == "ngspice()" and rc["ss"] == "ngspice(hrhc)" and rc["ff"] == "ngspice(lrlc)"
        assert set(rc) == set(spec.conditions["corners"])


def test_no_table_or_register_speaks_of_a_brief_or_an_issue():
    for path in sorted(SPEC_DIR.glob("*.yaml")):
        text = path.read_text().lower()
        assert "brief" not in text and "issue" not in text, path.name


# The smallest conditions block a table may have.
BASE_CONDITIONS = {
    "supply": 3.3, "corners": ["tt"], "temps": [27], "short": [["tt", 27]], "rc": {"tt": "ngspice()"},
    "monte_carlo": {"corners": ["tt"], "temps": [27], "runs": 40, "seed_base": 1},
    "sets": {"typical": {"corners": ["tt"], "temps": [27]}},
}


def _spec_with(tmp_path: Path, **row) -> Path:
    base = {"cell": "t", "conditions": BASE_CONDITIONS,
            "rows": [{"id": "r", "figure": "f", "unit": "uA", "kind": "binding", "where": "typical", **row}]}
    p = tmp_path / "t.yaml"
    p.write_text(yaml.safe_dump(base))
    return p


@pytest.mark.parametrize("row, says", [
    ({}, "a binding row needs a min or a max"),
    ({"max": 1, "unit": "furlong"}, "unknown unit 'furlong'"),
    ({"max": 1, "kind": "maybe"}, "must be one of binding, stretch, report"),
    ({"max": 1, "where": "nowhere"}, "condition set 'nowhere' is not defined"),
    ({"min": 2, "max": 1}, "min 2 > max 1"),
    ({"max": 1}, "limit <= 1 uA is not in the register"),                     # a limit from nowhere
    ({"max": 1, "origin": "requirements"}, "limit <= 1 uA is not in the register"),
    ({"max": 1, "revision": "hand analysis"}, "rows.r.revision: unknown key (a limit never changes"),
    ({"max": 1, "brief": "<= 1 uA"}, "rows.r.brief: unknown key"),
    ({"max": 1, "samples": "f_mc"}, "set typical has no runs"),
])
def test_spec_rows_are_checked_on_loading(tmp_path, row, says):
    path = _spec_with(tmp_path, **row)
    with pytest.raises(ParameterError) as e:
        load_spec(path)
    assert says in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_a_report_row_needs_no_origin(tmp_path):
    load_spec(_spec_with(tmp_path, kind="report", worse="low"))


@pytest.mark.parametrize("change, says", [
    (lambda c: c["monte_carlo"].__setitem__("corners", ["ss"]), "conditions.monte_carlo.corners: corner ss not in"),
    (lambda c: c["monte_carlo"].__setitem__("temps", [100]), "conditions.monte_carlo.temps: temperature 100.0 not in"),
    (lambda c: c["monte_carlo"].__setitem__("corner", "tt"), "conditions.monte_carlo.corner: unknown key"),
    (lambda c: c["monte_carlo"].pop("temps"), "conditions.monte_carlo.temps: missing"),
    (lambda c: c["sets"]["typical"].pop("temps"), "conditions.sets.typical.temps: missing"),
    (lambda c: c["sets"]["typical"].__setitem__("runs", 20), "conditions.sets.typical.runs: 20 runs"),
    (lambda c: c.__setitem__("temps", [27, 27]), "names a temperature twice"),
])
def test_conditions_are_checked_on_loading(tmp_path, change, says):
    cond = yaml.safe_load(yaml.safe_dump(BASE_CONDITIONS))
    change(cond)
    p = tmp_path / "t.yaml"
    p.write_text(yaml.safe_dump({"cell": "t", "conditions": cond, "rows": []}))
    with pytest.raises(ParameterError) as e:
        load_spec(p)
    assert says in str(e.value), str(e.value)


# ------------------------------------------------------------ a limit never changes

def test_the_register_holds_the_mirror_limits_as_the_library_set_them():
    reg = load_origins()
    mirror = {k: (o.origin, o.figure, o.min, o.max, o.unit, o.use_abs, o.kind)
              for k, o in reg.items() if k.startswith("mirror.")}
    d = "decision mirror_accuracy"
    assert mirror == {
        "mirror.ratio_error_typ": (d, "ratio_error", None, 2.0, "%", True, "binding"),
        "mirror.ratio_error_corners": (d, "ratio_error", None, 5.0, "%", True, "binding"),
        "mirror.mismatch_sigma": (d, "mc_ratio_sigma", None, 2.0, "%", False, "binding"),
        "mirror.compliance": (d, "compliance", None, 0.5, "V", False, "binding"),
    }
    assert reg["mirror.ratio_error_corners"].conditions == {"corners": EVERY_CORNER, "temps": EVERY_TEMP}
    assert reg["mirror.compliance"].conditions == {"corners": EVERY_CORNER, "temps": EVERY_TEMP}
    assert reg["mirror.mismatch_sigma"].conditions == {"corners": ["tt"], "temps": [27], "runs": 40}
    assert {o.origin for k, o in reg.items() if k.startswith("ota_sym.")} == \
        {"requirements", "decision single_operating_point", "decision ota_revision_targets"}
    # the library's targets are targets, never binding rows of the requirements
    assert {o.kind for k, o in reg.items() if o.origin == "decision ota_revision_targets"} == {"target"}


def test_every_row_with_an_origin_is_in_the_register():
    reg = load_origins()
    tables = load_all()
    named = {f"{s.cell}.{r.id}" for s in tables for r in s.rows if r.has_limit or r.origin}
    cells = {s.cell for s in tables}
    assert named == {k for k, o in reg.items() if o.cell in cells}
    # the rest are rows of cells not built yet: the class-AB buffer's
    assert {k for k, o in reg.items() if o.cell not in cells} == {"buffer_ab.quiescent_current",
                                                                  "buffer_ab.output_swing"}


def _limited_rows():
    for spec in load_all():
        for row in spec.rows:
            for side in ("min", "max"):
                if getattr(row, side) is not None:
                    yield spec, row, side


LIMITED = list(_limited_rows())


def test_every_kind_of_limit_is_planted():
    """A min, a max, both ends of a window, in each table with limits."""
    assert {(s.cell, side) for s, _, side in LIMITED} == {("mirror", "max"), ("ota_sym", "min"), ("ota_sym", "max")}
    assert ("gm", "min") in {(r.id, side) for _, r, side in LIMITED}
    assert ("gm", "max") in {(r.id, side) for _, r, side in LIMITED}


def _table(spec, change) -> dict:
    data = yaml.safe_load(spec.path.read_text())
    change(data)
    return data


def _row_of(data: dict, rid: str) -> dict:
    return next(r for r in data["rows"] if r["id"] == rid)


def _load_line(tmp_path: Path, data: dict) -> str:
    """The one-line error of loading `data` as a table in tmp_path."""
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(ParameterError) as e:
        load_spec(path)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{path}: "), msg
    return msg


@pytest.mark.parametrize("factor", [1.01, 0.99], ids=["up", "down"])
@pytest.mark.parametrize("spec,row,side", LIMITED, ids=_ids)
def test_a_limit_moved_by_1_percent_either_way_fails_to_load(tmp_path, spec, row, side, factor):
    """The planted fault: one limit eased (or tightened) by 1 % in a copy of the table.
    It fails with one line naming the file, the row, the limit and its origin."""
    old = getattr(row, side)
    new = old * factor
    msg = _load_line(tmp_path, _table(spec, lambda d: _row_of(d, row.id).__setitem__(side, new)))
    who = "the customer requirements" if row.origin == "requirements" else f"design {row.origin}"
    assert f"rows.{row.id}: {side} {new:g} {row.unit} is not the {old:g} {row.unit} that {who} set" in msg, msg
    assert f"origins.yaml {spec.cell}.{row.id}" in msg and "a limit never changes" in msg


@pytest.mark.parametrize("spec", [s for s in load_all() if any(r.has_limit for r in s.rows)], ids=_ids)
def test_a_copy_with_a_revision_fails_to_load(tmp_path, spec):
    row = next(r for r in spec.rows if r.has_limit)
    side = "max" if row.max is not None else "min"
    # even with the limit where its origin set it, a revision is no key of a row
    for limit in (getattr(row, side), getattr(row, side) * (2 if side == "max" else 0.5)):
        msg = _load_line(tmp_path, _table(spec, lambda d: _row_of(d, row.id).update(
            {side: limit, "revision": "hand analysis at the milestone"})))
        assert f"rows.{row.id}.revision: unknown key (a limit never changes" in msg, msg


@pytest.mark.parametrize("what, change, says", [
    ("demoted to stretch", lambda d: _row_of(d, "compliance").__setitem__("kind", "stretch"),
     "rows.compliance: kind stretch differs from binding"),
    ("no longer held by magnitude", lambda d: _row_of(d, "ratio_error_typ").pop("abs"),
     "rows.ratio_error_typ: abs False differs from True"),
    ("held at typical only", lambda d: _row_of(d, "ratio_error_corners").__setitem__("where", "typical"),
     "rows.ratio_error_corners: conditions"),
    ("a corner dropped from the set", lambda d: d["conditions"]["sets"]["corners"]["corners"].remove("ss"),
     "rows.ratio_error_corners: conditions"),
    ("fewer Monte Carlo runs", lambda d: (d["conditions"]["sets"]["monte_carlo"].__setitem__("runs", 20),
                                          d["conditions"]["monte_carlo"].__setitem__("runs", 20)),
     "rows.mismatch_sigma: conditions"),
    ("another figure", lambda d: _row_of(d, "mismatch_sigma").__setitem__("figure", "mc_ratio_mean"),
     "rows.mismatch_sigma: figure mc_ratio_mean differs from mc_ratio_sigma"),
    ("a min added", lambda d: _row_of(d, "compliance").__setitem__("min", 0.0),
     "rows.compliance: min 0 V, but design decision mirror_accuracy set no min"),
    ("another unit", lambda d: _row_of(d, "compliance").update(unit="mV", max=500),
     "rows.compliance: unit mV differs from V"),
    ("renamed", lambda d: _row_of(d, "compliance").__setitem__("id", "compliance_v"),
     "rows.compliance_v: limit <= 0.5 V is not in the register"),
    ("dropped", lambda d: d["rows"].remove(_row_of(d, "compliance")),
     "rows: no row compliance: design decision mirror_accuracy set it"),
    ("its origin another", lambda d: _row_of(d, "compliance").__setitem__("origin", "requirements"),
     "rows.compliance: origin 'requirements' is not 'decision mirror_accuracy'"),
])
def test_other_single_edits_that_move_a_mirror_limit_fail(tmp_path, mirror_spec, what, change, says):
    assert says in _load_line(tmp_path, _table(mirror_spec, change))


def test_an_ota_window_end_moved_fails_naming_the_requirements(tmp_path):
    msg = _load_line(tmp_path, _table(OTA, lambda d: _row_of(d, "gm").__setitem__("min", 1.2)))
    assert "rows.gm: min 1.2 uS is not the 1.3 uS that the customer requirements set" in msg
    msg = _load_line(tmp_path, _table(OTA, lambda d: _row_of(d, "gm").__setitem__("max", 5.05)))
    assert "rows.gm: max 5.05 uS is not the 5 uS that the customer requirements set" in msg


def test_a_row_without_a_limit_names_its_worse_side(tmp_path, mirror_spec):
    assert mirror_spec.row("rout").worse == "low" and mirror_spec.row("iout").worse == "both"
    msg = _load_line(tmp_path, _table(mirror_spec, lambda d: _row_of(d, "rout").pop("worse")))
    assert "rows.rout.worse: a row without a limit must say which side is worse" in msg
    msg = _load_line(tmp_path, _table(mirror_spec, lambda d: _row_of(d, "rout").__setitem__("worse", "up")))
    assert "rows.rout.worse" in msg and "'up'" in msg
    msg = _load_line(tmp_path, _table(mirror_spec, lambda d: _row_of(d, "compliance").__setitem__("worse", "low")))
    assert "rows.compliance.worse: a row with a limit is worse towards its limit" in msg
    rout = mirror_spec.row("rout")
    figs = [Figure("rout_ac", x, "pre", "tt", t) for x, t in ((2.1e8, -40), (2.4e8, 100), (2.3e8, 27))]
    v = evaluate_row(rout, "m", figs, ("pre",))
    assert math.isclose(v.views[0].worst, 210.0) and v.status == "reported in part"
    # a row without a limit is reported, never "met", in its words too
    assert "met" not in v.why() and "reported at 3 of 15 points" in v.why(), v.why()
    iout = evaluate_row(mirror_spec.row("iout"), "m",
                        [Figure("iout", x, "pre", "tt", t) for x, t in ((1.01e-6, -40), (0.99e-6, 27))], ("pre",))
    assert iout.views[0].worst is None and iout.shown().startswith("pre 0.9900 .. 1.010")


@pytest.mark.parametrize("change, says", [
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("origin", "a hunch"),
     "limits.mirror.compliance.origin: must be 'requirements' or 'decision <name>', got 'a hunch'"),
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("origin", "decision nobody"),
     "limits.mirror.compliance.origin: no decision 'nobody' under decisions"),
    (lambda d: d["limits"]["ota_sym.gm"].pop("cite"), "limits.ota_sym.gm.cite: missing"),
    (lambda d: d["limits"]["mirror.compliance"].pop("figure"), "limits.mirror.compliance.figure: missing"),
    (lambda d: d["limits"]["mirror.compliance"].pop("max"),
     "limits.mirror.compliance: a binding entry needs the min or the max its origin set"),
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("value", 0.5),
     "limits.mirror.compliance.value: unknown key"),
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("set_by", "issue 2"),
     "limits.mirror.compliance.set_by: unknown key"),
    (lambda d: d["limits"]["ota_sym.ugf_buffer"]["decided"].__setitem__("load", "a whim"),
     "limits.ota_sym.ugf_buffer.decided.load: no decision 'a whim'"),
    (lambda d: d["limits"].__setitem__("compliance", d["limits"].pop("mirror.compliance")),
     "limits.compliance: must be named <cell>.<row id>"),
    (lambda d: d.pop("decisions"), "decisions: missing"),
    (lambda d: d["limits"]["ota_sym.noise_target"].update(origin="requirements", cite="stretch rows: input noise"),
     "limits.ota_sym.noise_target.origin: a target is the library's own"),
    (lambda d: d["limits"]["ota_sym.offset_target"].pop("max"),
     "limits.ota_sym.offset_target: a target entry needs the min or the max its origin set"),
])
def test_a_broken_register_is_one_line_naming_it(tmp_path, mirror_spec, change, says):
    data = yaml.safe_load(ORIGINS.read_text())
    change(data)
    reg = tmp_path / "origins.yaml"
    reg.write_text(yaml.safe_dump(data))
    with pytest.raises(ParameterError) as e:
        load_spec(mirror_spec.path, origins=reg)
    assert str(e.value).startswith(f"{reg}: {says}") and "\n" not in str(e.value), str(e.value)


# ------------------------------------------------------------ the rows of the one list

def _met_mirror(spec) -> list[Figure]:
    out = []
    for view in ("pre", "post"):
        for corner in spec.conditions["corners"]:
            for t in spec.conditions["temps"]:
                out += [Figure("ratio_error", 0.001, view, corner, t), Figure("compliance", 0.3, view, corner, t)]
        out.append(Figure("mc_ratio_sigma", 0.01, view, "tt", 27))
        out += [Figure("mc_sample", 4.0, view, "tt", 27, seed=1000 + k) for k in range(40)]
    return out


def test_the_list_holds_unmeasured_and_failing_binding_rows(mirror_spec):
    specs = load_all()
    good = _met_mirror(mirror_spec)
    bad_post = [f if not (f.figure == "compliance" and f.view == "post" and f.corner == "ss" and f.temp == 27)
                else Figure(f.figure, 0.51, f.view, f.corner, f.temp) for f in good]
    items = not_yet_met(specs, {"mirror_nmos": (good, True), "mirror_pmos": (bad_post, True)})
    names = {i.name for i in items}
    assert "mirror_pmos.compliance" in names
    assert not any(n.startswith("mirror_nmos.") for n in names)
    ota_binding = {f"ota_sym.{r.id}" for r in OTA.rows if r.kind == "binding"}
    assert ota_binding <= names
    text = format_not_met(items)
    assert text.startswith(f"NOT-YET-MET (rows not met, and what is not built yet): {len(items)}")
    assert "mirror_pmos.compliance" in text and "MISSED at 1 of 15 points" in text
    assert "[decision mirror_accuracy]" in text


def test_a_stretch_row_never_measured_stands_in_the_list_and_a_measured_one_does_not():
    specs = load_all()
    items = not_yet_met(specs, {"ota_sym": ([Figure("area", 1.0, "post", "tt", 27)], True)})
    assert not any(i.name == "ota_sym.area" for i in items)      # 28x its limit: a stretch row gates nothing
    items = not_yet_met(specs, {"ota_sym": ([Figure("idd", 1e-6, "pre", "tt", 27)], False)})
    area = [i for i in items if i.name == "ota_sym.area"]
    assert len(area) == 1 and "never measured" in area[0].reason
    assert not any(i.name == "ota_sym.thd" for i in not_yet_met(
        specs, {"ota_sym": ([Figure("thd", 1e-4, "pre", "tt", 27)], False)}))
