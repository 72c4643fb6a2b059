"""Specification tables and their gates: each limit, each side, just past it fails and
at it passes; revisions are bounded; one not-yet-met list; stretch rows gate nothing."""

from __future__ import annotations

import math
from pathlib import Path

import pytest
import yaml

from avidcells.errors import ParameterError

from avidcells.release import released
from avidcells.spec import (SPEC_DIR, Figure, evaluate_row, format_not_met, load_all, load_spec,
                            not_yet_met)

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
    assert binding == {"supply_current", "dc_gain", "gm", "cmrr_50hz_margin", "cmrr_median_mc",
                       "ugf_buffer", "phase_margin_buffer"}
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
    for r in ota.rows:
        assert r.brief, r.id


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
