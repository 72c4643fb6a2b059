"""THD and linear ranges of the OTA (benches/ota_sym/thd.spice and linrange.spice,
avidcells/sim/ota_thd.py) on the hand-written reference OTAs (tests/cases/ota_sym_ref.spice:
`ota_sym_ref` and its twin `ota_twin_ref`) at tt 27 C: each figure against its independent
method, and planted faults (tests/cases/ota_thd_faults.py).

Five ngspice processes, at most two at a time: thd and linrange on each OTA, and a broken
thd deck.  thd costs ~10 s (three amplitudes, ~5 s of it loading the models), linrange ~15 s
(two copies of the OTA through two sweeps).
"""

from __future__ import annotations

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from avidcells.errors import ParameterError, ToolError
from avidcells.kit import Kit
from avidcells.sim import ota_thd
from avidcells.sim.curves import find_curves
from avidcells.sim.ota_sym import BENCH_DIR, bench_context
from avidcells.sim.ota_thd import (AMPLITUDES, FLOOR_MARGIN, PERIODS, linrange_problems, read_wave, thd_problems,
                                   vpp_tag)
from avidcells.spec import Figure
from cases import ota_thd_faults as faults

from tests.cases.ota_reference import CASES, CONDITIONS, DUTS, PREFIXES, REF
SUPPLY = CONDITIONS["supply"]
TEMP = 27.0
JOBS = 2                     # never more than 2 ngspice processes at once on this machine
FACTOR = 2.0

THD_FIGURES = tuple(f"thd_{kind}{vpp_tag(a)}" for a in AMPLITUDES
                    for kind in ("", "fourier_", "static_", "prev_", "floor_")) + ("thd",)
RANGE_FIGURES = ("output_range", "output_low", "output_high", "output_range_est", "output_low_est",
                 "output_high_est", "gm_linear_range", "gm_linear_range_est", "gm_linear_range_pair_est",
                 "gm_linear_range_load_est", "gm_peak")
BROKEN_LINE = "fourier $&fsig v(out) v(ref)"


def values(figs: list[Figure], prefix: str) -> dict[str, float]:
    out = {}
    for f in figs:
        assert f.figure.startswith(prefix), f
        out[f.figure[len(prefix):]] = f.value
    return out


@pytest.fixture(scope="module")
def runs(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict:
    work = tmp_path_factory.mktemp("ota_thd")
    ctx, duts = bench_context(kit, DUTS, CONDITIONS, "pre", "", work / "run", decks=("thd", "linrange"))
    broken_dir = work / "broken_benches"
    shutil.copytree(BENCH_DIR, broken_dir)
    deck = broken_dir / "thd.spice"
    assert BROKEN_LINE in deck.read_text()
    deck.write_text(deck.read_text().replace(BROKEN_LINE, "fourier $&fsig v(out) v(no_such_node)"))
    broken_ctx, _ = bench_context(kit, {"comp": DUTS["comp"]}, CONDITIONS, "pre", "", work / "broken",
                                  decks=("thd",), bench_dir=broken_dir)

    def broken() -> ToolError | None:
        try:
            ota_thd.run_thd(broken_ctx, duts[0], "tt", [TEMP])
        except ToolError as e:
            return e
        return None

    jobs = {(d.key, "thd"): (ota_thd.run_thd, d) for d in duts}
    jobs.update({(d.key, "linrange"): (ota_thd.run_linrange, d) for d in duts})
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {k: pool.submit(fn, ctx, dut, "tt", [TEMP]) for k, (fn, dut) in jobs.items()}
        futures["broken"] = pool.submit(broken)
        out = {k: f.result() for k, f in futures.items()}
    out["ctx"] = ctx
    return out


def figures(runs: dict, dut: str) -> dict[str, float]:
    return {**values(runs[(dut, "thd")], PREFIXES[dut]), **values(runs[(dut, "linrange")], PREFIXES[dut])}


def waves(runs: dict, dut: str) -> tuple[dict[float, np.ndarray], int]:
    run_dir = runs["ctx"].workdir / dut / "thd_tt"
    w = {vpp: read_wave(run_dir, TEMP, k) for k, vpp in enumerate(AMPLITUDES, 1)}
    nper = (len(next(iter(w.values()))) - 1) // PERIODS
    return w, nper


# ---------------------------------------------------------------------------------------
# the figures


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_every_figure_is_present_finite_and_stamped(runs: dict, dut: str) -> None:
    for what, names in (("thd", THD_FIGURES), ("linrange", RANGE_FIGURES)):
        figs = runs[(dut, what)]
        got = values(figs, PREFIXES[dut])
        assert sorted(got) == sorted(names), (dut, what)
        for f in figs:
            assert math.isfinite(f.value), f
            assert (f.view, f.corner, f.temp, f.rc, f.seed) == ("pre", "tt", TEMP, "", None), f
    v = figures(runs, dut)
    assert v["thd"] == v["thd_500mvpp"]


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_thd_meets_its_checks(runs: dict, dut: str) -> None:
    v = figures(runs, dut)
    assert thd_problems(v) == []
    tags = [vpp_tag(a) for a in sorted(AMPLITUDES)]
    thd = [v[f"thd_{a}"] for a in tags]
    assert thd == sorted(thd) and len(set(thd)) == len(thd), "THD rises with the amplitude"
    for a in tags:
        # every comparison was made: each THD stands well above the method's floor
        assert v[f"thd_{a}"] > FLOOR_MARGIN * v[f"thd_floor_{a}"], a
        assert 1 / FACTOR <= v[f"thd_{a}"] / v[f"thd_fourier_{a}"] <= FACTOR, a
    assert 1 / FACTOR <= v["thd_static_100mvpp"] / v["thd_100mvpp"] <= FACTOR


def test_the_floor_is_far_below_the_otas_distortion(runs: dict) -> None:
    """The linear RC through the same steps and methods: ~1e-10 while the buffer stays
    linear, ~2e-7 at 1 Vpp, where the clipping OTA forces uneven steps that the linear
    interpolation of both methods turns into harmonics."""
    for dut in PREFIXES:
        v = figures(runs, dut)
        assert v["thd_floor_100mvpp"] < 1e-8 and v["thd_floor_500mvpp"] < 1e-8, dut
        assert v["thd_floor_1vpp"] < 1e-5, dut


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_ranges_are_sensible_and_meet_their_estimates(runs: dict, dut: str) -> None:
    v = figures(runs, dut)
    assert linrange_problems(v, SUPPLY) == []
    assert 0 <= v["output_low"] < SUPPLY / 2 < v["output_high"] <= SUPPLY
    assert 0 < v["gm_linear_range"] < 2.0
    assert 1 / FACTOR <= v["output_range"] / v["output_range_est"] <= FACTOR
    assert 1 / FACTOR <= v["gm_linear_range"] / v["gm_linear_range_est"] <= FACTOR


def test_the_reference_otas_match_the_design(runs: dict) -> None:
    """What the circuit gives at tt 27 C.  The loads run at a quarter of the node current
    (the bleeders), so they starve before the pair leaves its square law: the Gm range is
    4 I_branch/Gm, and the twin's, with twice the Gm, half the comp's.  The compensation
    pair's tail runs out of headroom as VC = vdd - vcm rises: the comp's buffer range ends
    ~1 V above the twin's at the low end."""
    comp, twin = figures(runs, "comp"), figures(runs, "twin")
    assert comp["gm_linear_range"] == pytest.approx(0.17, rel=0.05)
    assert twin["gm_linear_range"] == pytest.approx(0.085, rel=0.05)
    for v in (comp, twin):
        assert v["gm_linear_range_est"] == v["gm_linear_range_load_est"] < v["gm_linear_range_pair_est"]
    assert comp["output_low"] == pytest.approx(1.23, abs=0.03) and comp["output_high"] == pytest.approx(2.06, abs=0.03)
    assert twin["output_low"] == pytest.approx(0.23, abs=0.03) and twin["output_high"] == pytest.approx(2.00, abs=0.03)
    assert comp["thd_500mvpp"] == pytest.approx(8.3e-6, rel=0.1)
    assert twin["thd_500mvpp"] == pytest.approx(2.1e-5, rel=0.1)
    # 1 Vpp (1.15 .. 2.15 V) leaves both buffers' linear range: percent-level THD
    assert comp["thd_1vpp"] > 0.01 and twin["thd_1vpp"] > 0.01


def test_the_curves_are_left_beside_the_runs(runs: dict) -> None:
    root = runs["ctx"].workdir
    for dut in PREFIXES:
        v = figures(runs, dut)
        (fft,) = find_curves(root / dut / "thd_tt", "fft")
        assert fft.conditions["vpp"] == 0.5 and fft.x[1] == 50.0
        assert fft.marks["thd"] == pytest.approx(v["thd_500mvpp"], rel=1e-12)
        (buf,) = find_curves(root / dut / "linrange_tt", "buffer_dc")
        assert buf.x[0] == 0.0 and buf.x[-1] == pytest.approx(SUPPLY)
        assert buf.marks["output_low"] == v["output_low"]
        (gm,) = find_curves(root / dut / "linrange_tt", "gm_vd")
        assert max(gm.series["Gm"][1]) == pytest.approx(v["gm_peak"])


# ---------------------------------------------------------------------------------------
# planted faults


@pytest.mark.parametrize("dut", list(PREFIXES))
@pytest.mark.parametrize("name", list(faults.WRONG_HARMONICS))
def test_fault_a_wrong_harmonic_set_fails_against_fourier(runs: dict, dut: str, name: str) -> None:
    w, nper = waves(runs, dut)
    v = figures(runs, dut)
    # the right set, recomputed from the file, is the driver's figure
    assert faults.wrong_harmonic_thd(ota_thd.HARMONICS)(w[0.1], nper) == pytest.approx(v["thd_100mvpp"], rel=1e-12)
    bad = faults.planted(v, w, nper, faults.wrong_harmonic_thd(faults.WRONG_HARMONICS[name]))
    problems = thd_problems(bad)
    assert any("against fourier" in p for p in problems), problems


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_fault_b_a_window_of_no_whole_number_of_periods_fails(runs: dict, dut: str) -> None:
    w, nper = waves(runs, dut)
    problems = thd_problems(faults.planted(figures(runs, dut), w, nper, faults.fractional_window_thd))
    assert any("against fourier" in p for p in problems), problems


@pytest.mark.parametrize("change, words", [
    ({"output_range_est": 3.0}, "against its estimate"),
    ({"gm_linear_range_est": 0.05}, "against its estimate"),
    ({"output_high": 3.5, "output_range": 3.5 - 1.23}, "not inside"),
])
def test_fault_a_range_off_its_estimate_fails(runs: dict, change: dict, words: str) -> None:
    v = dict(figures(runs, "comp"), **change)
    problems = linrange_problems(v, SUPPLY)
    assert any(words in p for p in problems), problems


def test_fault_a_broken_deck_fails_the_run(runs: dict) -> None:
    e = runs["broken"]
    assert isinstance(e, ToolError), "a deck asking fourier for a node that does not exist ran through"
    first = str(e).splitlines()[0]
    assert "thd.spice" in first and "error" in first, first


@pytest.mark.parametrize("amplitudes, words", [
    ((), "amplitudes must be a list"),
    ((0.1, -0.5), "is not a positive Vpp value"),
    ((0.1, 0.1), "must be distinct"),
    ((0.1234,), "not a whole number of mV"),
    ((3.4,), "leaves the supply"),
])
def test_bad_amplitudes_are_refused_with_one_line_before_any_run(kit: Kit, tmp_path: Path, amplitudes: tuple,
                                                                 words: str) -> None:
    ctx, duts = bench_context(kit, {"comp": DUTS["comp"]}, CONDITIONS, "pre", "", tmp_path / "run",
                              decks=("thd",))
    with pytest.raises(ParameterError) as e:
        ota_thd.run_thd(ctx, duts[0], "tt", [TEMP], amplitudes)
    msg = str(e.value)
    assert "\n" not in msg and words in msg, msg
    assert not (tmp_path / "run" / "comp").exists()


def test_a_bad_corner_or_no_temperature_is_refused(kit: Kit, tmp_path: Path) -> None:
    ctx, duts = bench_context(kit, {"comp": DUTS["comp"]}, CONDITIONS, "pre", "", tmp_path / "run",
                              decks=("thd", "linrange"))
    for fn in (ota_thd.run_thd, ota_thd.run_linrange):
        with pytest.raises(ParameterError, match="corner"):
            fn(ctx, duts[0], "xx", [TEMP])
        with pytest.raises(ParameterError, match="no temperature"):
            fn(ctx, duts[0], "tt", [])


# ---------------------------------------------------------------------------------------
# the arithmetic, on made-up numbers


def test_the_fft_reads_a_known_spectrum() -> None:
    n = 1000
    ph = 2 * np.pi * np.arange(n) / n
    x = 1.0 + 0.5 * np.sin(ph) + 1e-3 * np.cos(2 * ph) + 2e-4 * np.sin(9 * ph) + 1e-2 * np.sin(10 * ph)
    m = ota_thd.harmonic_magnitudes(x)
    assert m[0] == pytest.approx(1.0) and m[1] == pytest.approx(0.5) and m[2] == pytest.approx(1e-3)
    # harmonics 2..9, as ngspice's fourier: the 10th is left out
    assert ota_thd.thd_of(m) == pytest.approx(math.hypot(1e-3, 2e-4) / 0.5, rel=1e-9)
    # three periods in the window: the harmonics fall on every third bin
    assert ota_thd.thd_of(ota_thd.harmonic_magnitudes(np.tile(x, 3), periods=3)) == pytest.approx(
        ota_thd.thd_of(m), rel=1e-9)


def test_the_square_law_gm_drops_by_10_percent_at_its_point() -> None:
    x = ota_thd.SQUARE_LAW_X10
    assert (1 - 2 * x * x) / math.sqrt(1 - x * x) == pytest.approx(0.9, rel=1e-12)
    # in Vdmax = sqrt(2 I/beta) = sqrt(2) Vov: 0.360 Vdmax
    assert 2 * x / math.sqrt(2) == pytest.approx(0.360, abs=1e-3)
    assert ota_thd.square_law_gm_range(2 / 0.3) == pytest.approx(4 * x * 0.3)


def test_the_span_is_read_around_the_operating_point() -> None:
    x = np.linspace(-1, 1, 201)
    y = 1 - x * x
    assert ota_thd.span_around(x, y, 0.75, 0.0) == pytest.approx((-0.5, 0.5), abs=1e-3)
    # a second region above the limit, away from x0, is not part of the span
    y2 = np.where(x < -0.8, 1.0, y)
    assert ota_thd.span_around(x, y2, 0.75, 0.0) == pytest.approx((-0.5, 0.5), abs=1e-3)
    assert all(math.isnan(e) for e in ota_thd.span_around(x, -y, 0.5, 0.0))


FOURIER_PRINTOUT = """RES temp=27 run=1 vpp=0.1 fsig=50 nper=1000
Fourier analysis for v(out):
  No. Harmonics: 10, THD: {thd} %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           1.65031     0           0           0
 1       50          0.05        -0.067283   1           0
 2       100         3e-07       -121.49     6e-06       -121.42
 3       150         4e-07       169.787     8e-06       169.855
 4       200         0           0           0           0
 5       250         0           0           0           0
 6       300         0           0           0           0
 7       350         0           0           0           0
 8       400         0           0           0           0
 9       450         0           0           0           0
"""


def test_fouriers_printout_is_parsed_and_its_thd_held_to_its_harmonics() -> None:
    blocks = ota_thd.parse_fourier(FOURIER_PRINTOUT.format(thd="0.001"), "here")
    (block,) = blocks[(27.0, 1)].values()
    assert block.node == "v(out)" and block.thd == pytest.approx(1e-5) and block.magnitudes[3] == 4e-07
    with pytest.raises(ToolError) as e:
        ota_thd.parse_fourier(FOURIER_PRINTOUT.format(thd="0.002"), "here")
    assert "\n" not in str(e.value) and "its harmonics give" in str(e.value)
