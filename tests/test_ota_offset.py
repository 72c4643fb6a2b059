"""The OTA's input offset under mismatch (avidcells/sim/ota_offset.py, benches/ota_sym/
offset.spice): the buffer's V(out) - V(inp) per fixed seed beside its check, the held
output current over Gm, on both OTAs.

Tool runs here are small (tt 27 C, 8 seeds on both OTAs, 3 seeds on the compensated OTA
for the decks that print too little or garbage; the reported runs use the spec's 40).  The
statistics and worst-case helpers are tested on planted numbers.  A missing ngspice or
xschem fails these tests: nothing here is skipped.
"""

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from avidcells.errors import MissingToolError, ParameterError, ToolError
from avidcells.flow import ROOT
from avidcells.signoff.lvs import xschem_netlist
from avidcells.sim import ota_offset
from avidcells.sim.ota_offset import (CHECK_ABS, CHECK_REL, OFFSET_DECK, check_problems, offset_figures,
                                      offset_table, run_offset, sample_sigma, worst_disagreement, worst_point)
from avidcells.sim.ota_sym import BENCH_DIR
from avidcells.spec import SPEC_DIR, Figure, load_spec
from avidcells.variants import default_variants

SEEDS = 8          # here; the spec's 40 in the reported runs
SEED_BASE = 2000   # the spec's monte_carlo seed_base (test_the_runs_use_the_spec_seeds holds it)


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC_DIR / "ota_sym.yaml")


@pytest.fixture(scope="module")
def duts(kit, tmp_path_factory) -> dict[str, tuple[Path, str]]:
    """The committed xschem views of both OTAs, netlisted for simulation."""
    p = next(v for v in default_variants(kit, cells=["ota_sym"]) if v.name == "ota_sym").params
    out = {}
    for key, top in (("comp", p.name), ("twin", p.twin)):
        work = tmp_path_factory.mktemp(top)
        out[key] = (xschem_netlist(kit, ROOT / "xschem" / f"{top}.sch", work / "sim", lvs=False), top)
    return out


@pytest.fixture(scope="module")
def offsets(kit, spec, duts, tmp_path_factory):
    """Both OTAs at tt 27 C over SEEDS seeds (and the nominal devices), with the progress
    lines and the run folder."""
    lines: list[str] = []
    work = tmp_path_factory.mktemp("offset")
    figs = run_offset(kit, duts, spec.conditions, "tt", (27.0,), "pre", "", work, runs=SEEDS, jobs=2,
                      progress=lines.append)
    return figs, lines, work


def _value(figs, name, corner="tt", temp=27.0):
    got = [f.value for f in figs if f.figure == name and f.corner == corner and f.temp == temp and f.seed is None]
    assert len(got) == 1, (name, got)
    return got[0]


def _samples(figs, name) -> dict[int, float]:
    got = {f.seed: f.value for f in figs if f.figure == name and f.seed is not None}
    assert len(got) == len([f for f in figs if f.figure == name and f.seed is not None]), name
    return got


# ------------------------------------------------------------------ the runs

def test_the_runs_use_the_spec_seeds_and_the_mismatch_section(spec, offsets):
    figs, lines, work = offsets
    assert spec.conditions["monte_carlo"]["seed_base"] == SEED_BASE
    assert len(lines) == 4 and all(re.match(r"\[\d/4\] offset .* ok ", ln) for ln in lines), lines
    for prefix in ("", "twin_"):
        for name in ("offset_mc", "offset_check_mc"):
            assert sorted(_samples(figs, prefix + name)) == list(range(SEED_BASE, SEED_BASE + SEEDS)), prefix + name
    for key in ("comp", "twin"):
        setup = (work / key / "offset_tt_mm" / "setup.spice").read_text()
        assert re.search(r'^\.lib ".*" tt_mm$', setup, re.M), setup
        assert f".param mc_runs={SEEDS}\n" in setup and f".param seed_base={SEED_BASE}\n" in setup
        nominal = (work / key / "offset_tt" / "setup.spice").read_text()
        assert re.search(r'^\.lib ".*" tt$', nominal, re.M)
    deck = (BENCH_DIR / f"{OFFSET_DECK}.spice").read_text()
    control = deck[deck.index(".control"):]
    assert "set num_threads=1" in control and "setseed $&seed" in control and "mc_source" in control
    assert not re.search(r"^\s*\.option.*seed", deck, re.M | re.I)


def test_the_two_estimates_agree_per_sample(offsets):
    """The check (held output current over Gm) meets the buffer's offset within
    CHECK_REL |vos| + CHECK_ABS at every seed; it is a measurement of its own, not the
    same number (held and free differ by vos/A, A ~ 60 dB); and the linearization with
    the output conductance and the common-mode move of INN (-iout0/gt) comes closer."""
    figs, _, _ = offsets
    assert check_problems(figs) == []
    for prefix in ("", "twin_"):
        vos, check = _samples(figs, prefix + "offset_mc"), _samples(figs, prefix + "offset_check_mc")
        assert max(abs(v) for v in vos.values()) > 1e-3, "no mismatch drawn"
        for s, v in vos.items():
            assert abs(check[s] - v) <= CHECK_REL * abs(v) + CHECK_ABS, (prefix, s, v, check[s])
        rel = [abs(check[s] - v) / abs(v) for s, v in vos.items() if abs(v) > 1e-4]
        assert max(rel) > 1e-5, "the check printed the offset itself"
        worst = _value(figs, prefix + "offset_check_worst")
        assert worst == pytest.approx(max(abs(check[s] - v) for s, v in vos.items()), rel=1e-12)
        assert _value(figs, prefix + "offset_linear_worst") < worst


def test_the_sigma_is_the_sample_standard_deviation(offsets):
    figs, _, _ = offsets
    for prefix in ("", "twin_"):
        vos = list(_samples(figs, prefix + "offset_mc").values())
        check = list(_samples(figs, prefix + "offset_check_mc").values())
        assert _value(figs, prefix + "offset_sigma") == pytest.approx(float(np.std(vos, ddof=1)), rel=1e-12)
        assert _value(figs, prefix + "offset_sigma") != pytest.approx(float(np.std(vos, ddof=0)), rel=1e-6)
        assert _value(figs, prefix + "offset_mean") == pytest.approx(float(np.mean(vos)), rel=1e-12, abs=1e-15)
        assert _value(figs, prefix + "offset_check_sigma") == pytest.approx(float(np.std(check, ddof=1)), rel=1e-12)
        # the nominal devices' offset lies within the mean's scatter
        se = _value(figs, prefix + "offset_sigma") / math.sqrt(len(vos))
        assert abs(_value(figs, prefix + "offset_mean") - _value(figs, prefix + "offset_nominal")) < 4 * se


# ------------------------------------------------------------------ runs that cannot be trusted

VOS_ECHO = 'echo "RES temp=$t k=$&k seed=$&seed vos=$&vos vout=$&vout"'


def _garbled(tmp_path: Path, old: str, new: str) -> Path:
    bench = tmp_path / "bench"
    shutil.copytree(BENCH_DIR, bench)
    deck = bench / f"{OFFSET_DECK}.spice"
    text = deck.read_text()
    assert old in text, old
    deck.write_text(text.replace(old, new))
    return bench


@pytest.mark.parametrize("old, new, words", [
    # one sample's buffer line never printed
    (VOS_ECHO, f"if k <> 1\n      {VOS_ECHO}\n    end", r"seed 2001 at 27 C has no vos, vout"),
    # a line the parser cannot read
    (VOS_ECHO, VOS_ECHO.replace("vos=$&vos", "vos=oops"), r"result vos on line \d+ is not a number"),
    # fewer samples than asked
    ("while k < mc_runs", "while k < mc_runs - 1", r"1 of 3 sample\(s\) missing at 27 C \(seeds 2002\)"),
    # a deck ngspice fails on
    ("let vos = v(out) - v(inp)", "let vos = v(nowhere) - v(inp)", r"ngspice reported errors in offset\.spice"),
])
def test_a_garbled_deck_fails_with_one_line(kit, spec, duts, tmp_path, old, new, words):
    bench = _garbled(tmp_path, old, new)
    lines: list[str] = []
    with pytest.raises(ToolError, match=words) as e:
        run_offset(kit, {"comp": duts["comp"]}, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run",
                   runs=3, nominal=False, progress=lines.append, bench_dir=bench)
    message = str(e.value)
    assert "\n" not in message and str(tmp_path / "run" / "comp" / "offset_tt_mm") in message, message
    assert len(lines) == 1 and "FAILED" in lines[0], lines


def test_the_command_line_fails_on_a_garbled_deck(duts, tmp_path, capsys):
    bench = _garbled(tmp_path, VOS_ECHO, VOS_ECHO.replace("vos=$&vos ", ""))
    net, cell = duts["comp"]
    code = ota_offset.main(["--corner", "tt", "--temps", "27", "--out", str(tmp_path / "cli"), "--netlist", str(net),
                            "--cell", cell, "--runs", "2", "--no-nominal", "--bench-dir", str(bench)])
    out = capsys.readouterr()
    assert code == 1, out
    assert re.search(r"\[1/1\] offset .* FAILED", out.out) and "has no vos" in out.err
    assert not (tmp_path / "cli" / "offset_figures.json").exists()


def test_no_ngspice_is_an_error_before_any_run(kit, spec, duts, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MissingToolError, match="ngspice"):
        run_offset(kit, duts, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run", runs=2)
    assert not (tmp_path / "run").exists()


def test_bad_input_is_refused_before_any_run(kit, spec, duts, tmp_path, capsys):
    for kwargs, words in (({"runs": 1}, "runs must be an integer >= 2"), ({"jobs": 0}, "jobs must be")):
        with pytest.raises(ParameterError, match=words):
            run_offset(kit, duts, spec.conditions, "tt", (27.0,), "pre", "", tmp_path / "run", **kwargs)
    with pytest.raises(ParameterError, match="corner"):
        run_offset(kit, duts, spec.conditions, "xx", (27.0,), "pre", "", tmp_path / "run", runs=2)
    assert not (tmp_path / "run").exists()
    assert ota_offset.main(["--corner", "tt", "--out", str(tmp_path / "cli"), "--netlist", "x.spice"]) == 2
    assert "--netlist and its cell name go together" in capsys.readouterr().err


# ------------------------------------------------------------------ the helpers, on planted numbers

def _rows(vos: list[float], gm: float = 3e-6, gain: float = 1000.0) -> list[tuple[int, dict]]:
    """Samples as the deck prints them for a buffer of open-loop gain `gain`."""
    gt = -gm * (1 + 1 / gain)
    return [(SEED_BASE + k, {"iout0": -v * gt, "gm": gm, "gt": gt, "vos": v, "vout": 1.65 + v})
            for k, v in enumerate(vos)]


def test_the_figures_of_planted_samples():
    vos = [3e-3, -1e-3, 4e-3, 0.5e-3, -6e-3]
    figs = offset_figures("twin_", _rows(vos), "pre", "sf", -40.0, "")
    by = {f.figure: f for f in figs if f.seed is None}
    assert by["twin_offset_sigma"].value == pytest.approx(float(np.std(vos, ddof=1)), rel=1e-12)
    assert by["twin_offset_mean"].value == pytest.approx(float(np.mean(vos)), rel=1e-12)
    # iout0/gm = vos (1 + 1/A): the worst at the largest offset
    assert by["twin_offset_check_worst"].value == pytest.approx(6e-3 / 1000, rel=1e-9)
    assert by["twin_offset_linear_worst"].value == pytest.approx(0, abs=1e-15)
    assert all(f.seed is None or f.figure in ("twin_offset_mc", "twin_offset_check_mc") for f in figs)
    assert check_problems(figs) == []
    with pytest.raises(ParameterError, match="1 sample"):
        offset_figures("", _rows([1e-3]), "pre", "tt", 27.0, "")
    bad = _rows(vos)
    bad[2][1]["gm"] = -3e-6
    with pytest.raises(ToolError, match="seed 2002: gm"):
        offset_figures("", bad, "pre", "tt", 27.0, "")


def test_sample_sigma():
    assert sample_sigma([1.0, 2.0, 4.0]) == pytest.approx(float(np.std([1.0, 2.0, 4.0], ddof=1)))
    with pytest.raises(ParameterError):
        sample_sigma([1.0])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_disagreement_on_unequal_inputs_in_both_orders(reverse):
    """The seed where the two estimates differ most, whichever is passed first and in
    whatever order the seeds come: at the first position, in the middle, at the last."""
    a = {2000: 1.0e-3, 2001: -2.0e-3, 2002: 5.0e-3, 2003: 0.0}
    for worst in (2000, 2002, 2003):
        b = {s: v + 1e-6 for s, v in a.items()}
        b[worst] = a[worst] - 7e-6
        if reverse:
            a_, b_ = dict(reversed(list(a.items()))), dict(reversed(list(b.items())))
        else:
            a_, b_ = a, b
        assert worst_disagreement(a_, b_) == (worst, pytest.approx(-7e-6))
        assert worst_disagreement(b_, a_) == (worst, pytest.approx(7e-6))
    # a tie: the lowest seed, in either order
    tie = {2000: 1.0, 2001: 2.0}
    other = {2000: 1.5, 2001: 1.5}
    assert worst_disagreement(tie, other)[0] == 2000 and worst_disagreement(other, tie)[0] == 2000
    with pytest.raises(ParameterError, match="different seeds"):
        worst_disagreement({2000: 0.0, 2001: 0.0}, {2000: 0.0})


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_point_on_unequal_inputs_in_both_orders(reverse):
    figs = [Figure("offset_sigma", 4.62e-3, "pre", "tt", 27.0), Figure("offset_sigma", 4.73e-3, "pre", "sf", -40.0),
            Figure("twin_offset_sigma", 9.0e-3, "pre", "tt", 27.0),           # another OTA: not read
            Figure("offset_sigma", 1.0, "pre", "ss", 27.0, seed=2000)]        # a sample: not read
    if reverse:
        figs.reverse()
    w = worst_point(figs, "offset_sigma")
    assert (w.corner, w.temp, w.value) == ("sf", -40.0, 4.73e-3)
    # the largest magnitude of a signed figure, and a tie goes to the first point in corner order
    means = [Figure("offset_mean", 2e-4, "pre", "sf", -40.0), Figure("offset_mean", -3e-4, "pre", "tt", 27.0),
             Figure("offset_mean", 3e-4, "pre", "ss", 27.0)]
    if reverse:
        means.reverse()
    w = worst_point(means, "offset_mean")
    assert (w.corner, w.value) == ("tt", -3e-4)
    # a value that is no number is the worst of all
    nan = [Figure("offset_sigma", 5e-3, "pre", "tt", 27.0), Figure("offset_sigma", math.nan, "pre", "ff", 27.0)]
    if reverse:
        nan.reverse()
    assert worst_point(nan, "offset_sigma").corner == "ff"
    assert worst_point(figs, "no_such_figure") is None
    # the report names the worst point of each OTA
    table = offset_table(figs + [Figure("twin_offset_sigma", 2.4e-3, "pre", "sf", -40.0)],
                         {"comp": "ota_sym", "twin": "ota_twin"})
    assert "largest offset sigma of ota_sym: 4.730 mV (pre sf -40 C" in "\n".join(table)
    assert "largest offset sigma of ota_twin: 9.000 mV (pre tt 27 C" in "\n".join(table)


def test_check_problems_name_the_seed_that_misses():
    rows = _rows([3e-3, -1e-3, 4e-3])
    rows[1][1]["iout0"] = rows[1][1]["gm"] * (-1e-3 * (1 + 2 * CHECK_REL))      # 2 % off
    problems = check_problems(offset_figures("", rows, "pre", "tt", 27.0, ""))
    assert len(problems) == 1 and "comp pre tt 27 C, seed 2001" in problems[0], problems
    figs = offset_figures("", _rows([3e-3, -1e-3, 4e-3]), "pre", "tt", 27.0, "")
    fewer = [f for f in figs if not (f.figure == "offset_check_mc" and f.seed == 2002)]
    assert "different seeds ([2002])" in check_problems(fewer)[0]
    assert check_problems([]) == ["no offset samples"]
