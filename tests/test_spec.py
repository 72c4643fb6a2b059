"""Specification tables and their gates: each limit, each side, just past it fails and
at it passes; revisions are bounded; each limit is held against where it was set
(spec/origins.yaml), so one loosened in a table alone fails to load; one not-yet-met
list; stretch rows gate nothing."""

from __future__ import annotations

import math
from pathlib import Path

import pytest
import yaml

from avidcells.errors import ParameterError

from avidcells.release import released
from avidcells.spec import (ORIGINS, SPEC_DIR, Figure, evaluate_row, format_not_met, load_all, load_origins,
                            load_spec, not_yet_met)

EPS = 1e-6


def _all_rows():
    for spec in load_all():
        for row in spec.rows:
            yield spec, row


@pytest.mark.parametrize("spec,row", list(_all_rows()), ids=lambda x: getattr(x, "id", getattr(x, "cell", "")))
def test_every_limit_fails_just_past_it_and_passes_at_it(spec, row):
    if row.min is None and row.max is None:
        assert row.kind != "binding"
        return
    for limit, past in ((row.max, +1), (row.min, -1)):
        if limit is None:
            continue
        step = EPS * max(1.0, abs(limit))
        assert row.passes(limit)
        assert not row.passes(limit + past * step)
        if row.use_abs:
            # a figure of either sign is held by its magnitude
            assert row.passes(-limit) and not row.passes(-(limit + past * step))
    assert not row.passes(math.nan)


@pytest.mark.parametrize("spec,row", list(_all_rows()), ids=lambda x: getattr(x, "id", getattr(x, "cell", "")))
def test_gate_holds_through_the_unit_conversion(spec, row):
    """A figure in SI units just past the limit fails once converted to the row's unit."""
    limit = row.max if row.max is not None else row.min
    if limit is None:
        return
    sign = 1 if row.max is not None else -1
    si = limit / row.to_unit(1.0)
    f = [Figure(row.figure, si * (1 + sign * 1e-4) if si else sign * 1e-9, "pre", c, t)
         for c in row.conditions["corners"][:1] for t in row.conditions["temps"][:1]]
    v = evaluate_row(row, "x", f, ("pre",))
    assert v.measured and not v.met


def test_worst_is_the_max_for_a_max_and_the_min_for_a_min(mirror_spec):
    row = mirror_spec.row("ratio_error_corners")          # |x| <= 5 %
    figs = [Figure("ratio_error", v, "pre", "tt", t) for v, t in ((0.01, -40), (-0.051, 27), (0.02, 100))]
    v = evaluate_row(row, "m", figs, ("pre",)).views[0]
    assert math.isclose(v.worst, 5.1) and not v.passed
    ota = load_spec(SPEC_DIR / "ota_sym.yaml")
    gm = ota.row("gm")                                     # 1.3 .. 5 uS
    figs = [Figure("gm", x * 1e-6, "pre", "tt", 27) for x in (1.31, 4.0, 4.99)]
    assert math.isclose(evaluate_row(gm, "o", figs, ("pre",)).views[0].worst, 1.31)
    gain = ota.row("dc_gain")                              # >= 50 dB
    figs = [Figure("adm_dc", x, "pre", "tt", 27) for x in (61, 49.9, 55)]
    v = evaluate_row(gain, "o", figs, ("pre",)).views[0]
    assert v.worst == 49.9 and not v.passed


def test_a_row_is_met_only_when_every_view_passes(mirror_spec):
    row = mirror_spec.row("ratio_error_typ")
    ok, bad = 0.01, 0.021
    both = [Figure("ratio_error", ok, "pre", "tt", 27), Figure("ratio_error", bad, "post", "tt", 27)]
    assert not evaluate_row(row, "m", both, ("pre", "post")).met
    only_pre = [Figure("ratio_error", ok, "pre", "tt", 27)]
    v = evaluate_row(row, "m", only_pre, ("pre", "post"))
    assert not v.measured and not v.met


def test_the_brief_ota_table_is_whole():
    ota = load_spec(SPEC_DIR / "ota_sym.yaml")
    binding = {r.id for r in ota.rows if r.kind == "binding"}
    stretch = {r.id for r in ota.rows if r.kind == "stretch"}
    brief = {r.id for r in ota.rows if r.kind == "binding" and r.brief}
    assert brief == {"supply_current", "dc_gain", "gm", "cmrr_50hz_margin", "cmrr_median_mc",
                     "ugf_buffer", "phase_margin_buffer"}
    # issue 8 adds one gate of its own: a second stable state fails the block
    assert binding - brief == {"single_operating_point"}
    assert ota.row("single_operating_point").origin.startswith("issue 8")
    assert stretch == {"input_noise", "thd", "linear_output_range", "area"}
    limits = {r.id: (r.min, r.max, r.unit) for r in ota.rows}
    assert limits["supply_current"] == (None, 3.0, "uA")
    assert limits["dc_gain"] == (50, None, "dB")
    assert limits["gm"] == (1.3, 5.0, "uS")
    assert limits["cmrr_50hz_margin"] == (20, None, "dB")
    assert limits["cmrr_median_mc"] == (70, None, "dB")
    assert limits["ugf_buffer"] == (10, None, "kHz")
    assert limits["phase_margin_buffer"] == (60, None, "deg")
    assert limits["area"] == (None, 0.036, "mm2")
    c = ota.conditions
    assert c["supply"] == 3.3 and c["load_buffer"] == 10e-12 and c["cmrr_frequency"] == 50
    assert c["corners"] == ["tt", "ss", "ff", "sf", "fs"] and c["temps"] == [-40, 27, 100]
    assert c["monte_carlo"]["runs"] == 40
    for rid in ("ugf_buffer", "phase_margin_buffer"):
        cond = ota.row(rid).conditions
        assert cond["connection"] == "buffer" and cond["load"] == 10e-12
        assert cond["corners"] == c["corners"] and cond["temps"] == c["temps"]
    assert ota.row("cmrr_50hz_margin").conditions["frequency"] == 50
    assert ota.row("cmrr_median_mc").conditions["frequency"] == 50
    # every row with a limit says where the limit comes from; the reported rows carry none
    for r in ota.rows:
        assert r.brief or r.origin or r.kind == "report", r.id


def test_corner_rc_pairs_are_the_projects(mirror_spec):
    for spec in load_all():
        rc = spec.conditions["rc"]
        assert rc["tt"] == "ngspice()" and rc["ss"] == "ngspice(hrhc)" and rc["ff"] == "ngspice(lrlc)"
        assert set(rc) == set(spec.conditions["corners"])


# The smallest conditions block a table may have.
BASE_CONDITIONS = {
    "supply": 3.3, "corners": ["tt"], "temps": [27], "short": [["tt", 27]], "rc": {"tt": "ngspice()"},
    "monte_carlo": {"corner": "tt", "temp": 27, "runs": 40, "seed_base": 1},
    "sets": {"typical": {"corners": ["tt"], "temps": [27]}},
}


def _spec_with(tmp_path: Path, **row) -> Path:
    base = {"cell": "t", "conditions": BASE_CONDITIONS,
            "rows": [{"id": "r", "figure": "f", "unit": "uA", "kind": "binding", "where": "typical",
                      "origin": "a test", **row}]}
    p = tmp_path / "t.yaml"
    p.write_text(yaml.safe_dump(base))
    return p


@pytest.mark.parametrize("row, ok", [
    ({"max": 3.0, "brief_value": 3.0}, True),
    ({"max": 6.0, "brief_value": 3.0, "revision": "hand analysis: ..."}, True),
    ({"max": 6.01, "brief_value": 3.0, "revision": "too far"}, False),
    ({"max": 1.5, "brief_value": 3.0, "revision": "tighter, by 2"}, True),
    ({"max": 1.49, "brief_value": 3.0, "revision": "too far"}, False),
    ({"max": 4.0, "brief_value": 3.0}, False),                    # no written reason
    ({"min": 56, "unit": "dB", "brief_value": 50, "revision": "6 dB"}, True),
    ({"min": 56.1, "unit": "dB", "brief_value": 50, "revision": "more than 6 dB"}, False),
    ({"min": 50, "unit": "deg", "brief_value": 60, "revision": "10 degrees"}, True),
    ({"min": 49.9, "unit": "deg", "brief_value": 60, "revision": "more than 10 degrees"}, False),
    ({}, False),                                                  # binding row without a limit
    ({"max": 1, "unit": "furlong"}, False),
    ({"max": 1, "kind": "maybe"}, False),
    ({"max": 1, "where": "nowhere"}, False),
    ({"min": 2, "max": 1}, False),
    ({"max": 1, "origin": None}, False),                          # a limit from nowhere
    ({"max": 1, "origin": None, "brief": "<= 1 uA", "brief_value": 1}, True),
])
def test_spec_rows_are_checked_on_loading(tmp_path, row, ok):
    path = _spec_with(tmp_path, **row)
    if ok:
        load_spec(path)
    else:
        with pytest.raises(ParameterError):
            load_spec(path)


def test_one_not_yet_met_list_holds_unmeasured_and_failing_binding_rows(mirror_spec):
    specs = load_all()
    good = [Figure("ratio_error", 0.001, v, c, t) for v in ("pre", "post")
            for c in mirror_spec.conditions["corners"] for t in mirror_spec.conditions["temps"]]
    good += [Figure("compliance", 0.3, v, c, t) for v in ("pre", "post")
             for c in mirror_spec.conditions["corners"] for t in mirror_spec.conditions["temps"]]
    good += [Figure("mc_ratio_sigma", 0.01, v, "tt", 27) for v in ("pre", "post")]
    bad_post = [f if not (f.figure == "compliance" and f.view == "post" and f.corner == "ss")
                else Figure(f.figure, 0.51, f.view, f.corner, f.temp) for f in good]
    items = not_yet_met(specs, {"mirror_nmos": (good, True), "mirror_pmos": (bad_post, True)})
    ids = {(i.variant, i.row.id) for i in items}
    assert ("mirror_pmos", "compliance") in ids
    assert not any(v == "mirror_nmos" for v, _ in ids)
    ota_binding = {r.id for r in load_spec(SPEC_DIR / "ota_sym.yaml").rows if r.kind == "binding"}
    assert {r for v, r in ids if v == "ota_sym"} == ota_binding
    text = format_not_met(items)
    assert text.startswith(f"NOT-YET-MET binding rows: {len(items)}")
    assert "brief: <= 3 uA" in text


def test_stretch_rows_never_enter_the_list():
    specs = load_all()
    area = [Figure("area", 1.0, "post", "tt", 27)]          # 28x the 0.036 mm2 stretch limit
    items = not_yet_met(specs, {"ota_sym": (area, True)})
    assert all(i.row.kind == "binding" for i in items)
    assert not any(i.row.id == "area" for i in items)


def test_release_gate(tmp_path):
    f = tmp_path / "release.yaml"
    assert not released(f)
    f.write_text("released: false\n")
    assert not released(f)
    f.write_text("released: true\n")
    assert released(f)


# ------------------------------------------------------------ limits held against their origins

def test_the_register_holds_the_mirror_limits_as_issue_2_set_them():
    """Issue 2: ratio error 2 % typical and 5 % over corners and temperature, mismatch
    sigma 2 %, compliance 0.5 V."""
    reg = load_origins()
    mirror = {k: (o.set_by, o.figure, o.min, o.max, o.unit, o.use_abs, o.kind)
              for k, o in reg.items() if k.startswith("mirror.")}
    assert mirror == {
        "mirror.ratio_error_typ": ("issue 2", "ratio_error", None, 2.0, "%", True, "binding"),
        "mirror.ratio_error_corners": ("issue 2", "ratio_error", None, 5.0, "%", True, "binding"),
        "mirror.mismatch_sigma": ("issue 2", "mc_ratio_sigma", None, 2.0, "%", False, "binding"),
        "mirror.compliance": ("issue 2", "compliance", None, 0.5, "V", False, "binding"),
    }
    every = ["tt", "ss", "ff", "sf", "fs"]
    assert reg["mirror.ratio_error_corners"].conditions == {"corners": every, "temps": [-40, 27, 100]}
    assert reg["mirror.compliance"].conditions == {"corners": every, "temps": [-40, 27, 100]}
    assert {o.set_by for k, o in reg.items() if k.startswith("ota_sym.")} == {"brief", "issue 8"}
    assert [k for k, o in reg.items() if o.set_by == "issue 8"] == ["ota_sym.single_operating_point"]


def test_every_limit_of_every_table_is_in_the_register():
    reg = load_origins()
    limited = {f"{s.cell}.{r.id}" for s in load_all() for r in s.rows if r.has_limit}
    assert limited == set(reg)


def _limited_rows():
    for spec in load_all():
        for row in spec.rows:
            for side in ("min", "max"):
                if getattr(row, side) is not None:
                    yield spec, row, side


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


@pytest.mark.parametrize("spec,row,side", list(_limited_rows()),
                         ids=lambda x: x if isinstance(x, str) else getattr(x, "id", getattr(x, "cell", "")))
def test_a_limit_loosened_by_5_percent_fails_to_load(tmp_path, spec, row, side):
    """The planted fault: one limit loosened a little in a copy of the table.  It fails
    with one line naming the file, the row and both values; with a written revision
    (at most a factor of 2) it loads."""
    old = getattr(row, side)
    new = old * (1.05 if side == "max" else 0.95)
    data = _table(spec, lambda d: _row_of(d, row.id).__setitem__(side, new))
    msg = _load_line(tmp_path, data)
    assert f"rows.{row.id}: {side} {new:g} {row.unit} differs from the {old:g} {row.unit}" in msg, msg
    assert "without a written revision" in msg and "origins.yaml" in msg
    _row_of(data, row.id)["revision"] = "a test: loosened by 5 % with its reason written"
    path = tmp_path / "revised.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    assert getattr(load_spec(path).row(row.id), side) == new


@pytest.mark.parametrize("what, change, says", [
    ("tightened without a reason", lambda d: _row_of(d, "compliance").__setitem__("max", 0.45),
     "rows.compliance: max 0.45 V differs from the 0.5 V that issue 2 set"),
    ("revised past a factor of 2", lambda d: _row_of(d, "mismatch_sigma").update(max=4.1, revision="why not"),
     "rows.mismatch_sigma: revision moves the max from the 2 % that issue 2 set"),
    ("demoted to stretch", lambda d: _row_of(d, "compliance").__setitem__("kind", "stretch"),
     "rows.compliance: kind stretch differs from binding"),
    ("no longer held by magnitude", lambda d: _row_of(d, "ratio_error_typ").pop("abs"),
     "rows.ratio_error_typ: abs False differs from True"),
    ("held at typical only", lambda d: _row_of(d, "ratio_error_corners").__setitem__("where", "typical"),
     "rows.ratio_error_corners: conditions"),
    ("a corner dropped from the set", lambda d: d["conditions"]["sets"]["corners"]["corners"].remove("ss"),
     "rows.ratio_error_corners: conditions"),
    ("another figure", lambda d: _row_of(d, "mismatch_sigma").__setitem__("figure", "mc_ratio_mean"),
     "rows.mismatch_sigma: figure mc_ratio_mean differs from mc_ratio_sigma"),
    ("a min added", lambda d: _row_of(d, "compliance").__setitem__("min", 0.0),
     "rows.compliance: min 0 V, but issue 2 set no min"),
    ("another unit", lambda d: _row_of(d, "compliance").update(unit="mV", max=500),
     "rows.compliance: unit mV differs from V"),
    ("renamed", lambda d: _row_of(d, "compliance").__setitem__("id", "compliance_v"),
     "rows.compliance_v: limit <= 0.5 V is not in the register"),
    ("dropped", lambda d: d["rows"].remove(_row_of(d, "compliance")),
     "rows: no row compliance: issue 2 set its limit <= 0.5 V"),
    ("its origin another issue", lambda d: _row_of(d, "compliance").__setitem__("origin", "issue 9: faster"),
     "rows.compliance: origin 'issue 9: faster' does not name issue 2"),
])
def test_other_single_edits_that_loosen_a_mirror_limit_fail(tmp_path, mirror_spec, what, change, says):
    assert says in _load_line(tmp_path, _table(mirror_spec, change))


def test_a_brief_figure_moved_with_its_limit_still_fails(tmp_path):
    ota = load_spec(SPEC_DIR / "ota_sym.yaml")
    msg = _load_line(tmp_path, _table(ota, lambda d: _row_of(d, "supply_current").update(max=3.15, brief_value=3.15)))
    assert "rows.supply_current: max 3.15 uA differs from the 3 uA that brief set" in msg
    msg = _load_line(tmp_path, _table(ota, lambda d: _row_of(d, "gm").__setitem__("min", 1.2)))
    assert "rows.gm: min 1.2 uS differs from the 1.3 uS that brief set" in msg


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
    assert math.isclose(v.views[0].worst, 210.0) and v.status == "reported"
    iout = evaluate_row(mirror_spec.row("iout"), "m",
                        [Figure("iout", x, "pre", "tt", t) for x, t in ((1.01e-6, -40), (0.99e-6, 27))], ("pre",))
    assert iout.views[0].worst is None and iout.shown() == "pre 0.9900 .. 1.010 uA"


@pytest.mark.parametrize("change, says", [
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("set_by", "a hunch"),
     "limits.mirror.compliance.set_by: must be 'brief' or 'issue N', got 'a hunch'"),
    (lambda d: d["limits"]["mirror.compliance"].pop("figure"), "limits.mirror.compliance.figure: missing"),
    (lambda d: d["limits"]["mirror.compliance"].pop("max"),
     "limits.mirror.compliance: an entry needs the min or the max its origin set"),
    (lambda d: d["limits"]["mirror.compliance"].__setitem__("value", 0.5),
     "limits.mirror.compliance.value: unknown key"),
    (lambda d: d["limits"].__setitem__("compliance", d["limits"].pop("mirror.compliance")),
     "limits.compliance: must be named <cell>.<row id>"),
])
def test_a_broken_register_is_one_line_naming_it(tmp_path, mirror_spec, change, says):
    data = yaml.safe_load(ORIGINS.read_text())
    change(data)
    reg = tmp_path / "origins.yaml"
    reg.write_text(yaml.safe_dump(data))
    with pytest.raises(ParameterError) as e:
        load_spec(mirror_spec.path, origins=reg)
    assert str(e.value).startswith(f"{reg}: {says}") and "\n" not in str(e.value), str(e.value)
