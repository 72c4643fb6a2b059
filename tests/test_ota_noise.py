"""The OTA's noise bench (benches/ota_sym/noise.spice, avidcells/sim/ota_noise.py) and the
hand's noise estimate (avidcells/hand/ota_sym.py) on the reference OTAs
(tests/cases/ota_sym_ref.spice: `ota_sym_ref` and its twin `ota_twin_ref`) at tt 27 C:
each figure against its independent checks, the compensated OTA against its twin, and
planted faults (a gain off by 2 fed to the check, a broken deck, bad input).

Three ngspice processes, at most two at a time: the compensated OTA, the twin, and a
broken copy of the deck; each costs ~6 s, most of it loading the models.
"""

from __future__ import annotations

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells.sim.characterize import card_values
from avidcells.errors import KitError, ParameterError, ToolError
from avidcells.hand import ota_sym as hand
from avidcells.kit import Kit
from avidcells.sim.curves import find_curves
from avidcells.sim.ota_noise import (BAND, CURVE, DECK, FIGURES, SPOTS, Spectrum, band_power, noise_problems,
                                     out_over_gain_rms, run_noise, spectrum_from_curve)
from avidcells.sim.ota_sym import BENCH_DIR, bench_context
from avidcells.spec import Figure

from tests.cases.ota_reference import CASES, CONDITIONS, DUTS, PREFIXES, REF, SIZES, TEMP
JOBS = 2                     # never more than 2 ngspice processes at once on this machine
BROKEN_LINE = ("let vn_in_rms = inoise_total", "let vn_in_rms = no_such_vector")

# The twin's noise currents are the compensated OTA's (same devices, same currents) and its
# input transconductance twice as large, so its input-referred noise is half: the
# extractor's and the tails' noise, common mode to both sides, shows only through the
# output mirror's residue.  ngspice gives 2.000 at tt 27 C.
TWIN_RATIO = 2.0
TWIN_RATIO_TOLERANCE = 0.02


def values(figs: list[Figure], prefix: str) -> dict[str, float]:
    """name (without the DUT's prefix) -> value, for one DUT's noise figures."""
    out = {}
    for f in figs:
        name = f.figure[len(prefix):] if f.figure.startswith(prefix) else None
        if name in FIGURES:
            assert name not in out, f"{f.figure} twice"
            out[name] = f.value
    return out


def replaced(figs: list[Figure], figure: str, value: float) -> list[Figure]:
    return [dataclasses.replace(f, value=value) if f.figure == figure else f for f in figs]


# ---------------------------------------------------------------------------------------
# fixtures


@pytest.fixture(scope="module")
def runs(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict:
    work = tmp_path_factory.mktemp("ota_noise")
    ctx, duts = bench_context(kit, DUTS, CONDITIONS, "pre", "", work / "run", decks=(DECK,))
    broken = work / "broken_benches"
    broken.mkdir()
    deck = (BENCH_DIR / f"{DECK}.spice").read_text()
    assert BROKEN_LINE[0] in deck
    (broken / f"{DECK}.spice").write_text(deck.replace(*BROKEN_LINE))
    broken_ctx, broken_duts = bench_context(kit, {"comp": DUTS["comp"]}, CONDITIONS, "pre", "", work / "broken",
                                            decks=(DECK,), bench_dir=broken)

    def noise(dut) -> list[Figure]:
        return run_noise(ctx, dut, "tt", [TEMP], sizes=SIZES)

    def broken_run() -> ToolError | None:
        try:
            run_noise(broken_ctx, broken_duts[0], "tt", [TEMP], sizes=SIZES)
        except ToolError as e:
            return e
        return None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        figs = [pool.submit(noise, dut) for dut in duts]
        bad = pool.submit(broken_run)
        return {"figures": [f for job in figs for f in job.result()], "broken": bad.result(), "ctx": ctx,
                "duts": duts, "work": work}


@pytest.fixture(scope="module")
def spectra(runs: dict) -> dict[str, Spectrum]:
    curves = find_curves(runs["work"] / "run", CURVE)
    assert sorted((c.dut, c.corner, c.temp) for c in curves) == [("comp", "tt", TEMP), ("twin", "tt", TEMP)]
    return {c.dut: spectrum_from_curve(c) for c in curves}


# ---------------------------------------------------------------------------------------
# the figures


def test_every_figure_is_present_finite_positive_and_stamped(runs: dict) -> None:
    figs = runs["figures"]
    for dut, prefix in PREFIXES.items():
        v = values(figs, prefix)
        assert sorted(v) == sorted(FIGURES), dut
        assert all(math.isfinite(x) and x > 0 for x in v.values()), (dut, v)
    assert len(figs) == 2 * len(FIGURES)
    for f in figs:
        assert (f.view, f.corner, f.temp, f.rc, f.seed) == ("pre", "tt", TEMP, "", None), f


def test_each_ota_meets_its_independent_checks(runs: dict) -> None:
    """ngspice's input-referred integral against the output noise over the ac gain point by
    point (1 %), against the output integral over the gain at 10 Hz (2 %: the gain is flat
    over the band in this connection), and against the hand estimate (a factor of 2)."""
    assert len(runs["figures"]) == len(PREFIXES) * len(FIGURES)     # no figure, no problem found
    assert noise_problems(runs["figures"]) == []


def test_the_check_is_the_curves_output_over_its_gain(runs: dict, spectra: dict) -> None:
    for dut, prefix in PREFIXES.items():
        v = values(runs["figures"], prefix)
        s = spectra[dut]
        assert out_over_gain_rms(s) == pytest.approx(v["vn_check_out_over_gain"], rel=1e-12)
        # the input-referred spectrum integrated the same way is ngspice's integral too
        assert math.sqrt(band_power(s.f, s.vn_in)) == pytest.approx(v["vn_in_rms"], rel=1e-3)
        for name, f in SPOTS:
            assert s.vn_in[s.at(f)] == v[name], (dut, name)
        assert (s.f[0], s.f[-1]) == pytest.approx((0.1, 1e4)) and len(s.f) == 101
        # the gain is flat over the band: the flat-gain form of the check holds
        inside = [g for f, g in zip(s.f, s.gain) if BAND[0] <= f <= BAND[1]]
        assert max(inside) / min(inside) < 1.01, dut


def test_the_reference_otas_match_the_design(runs: dict) -> None:
    """tt 27 C, 150 nA, 3.3 V: flicker noise dominates the band; the bleeders, which carry
    three times the loads' current at the same density, give three quarters of it."""
    comp, twin = values(runs["figures"], ""), values(runs["figures"], "twin_")
    assert comp["vn_in_rms"] == pytest.approx(28.1e-6, rel=0.02)
    assert comp["vn_in_1hz"] == pytest.approx(8.33e-6, rel=0.02)
    assert comp["vn_in_1khz"] == pytest.approx(0.636e-6, rel=0.02)
    assert twin["vn_in_rms"] == pytest.approx(14.1e-6, rel=0.02)
    for v in (comp, twin):
        assert v["vn_in_1hz"] > v["vn_in_10hz"] > v["vn_in_100hz"] > v["vn_in_1khz"]


def test_the_compensated_otas_noise_is_twice_the_twins(runs: dict, kit: Kit) -> None:
    comp, twin = values(runs["figures"], ""), values(runs["figures"], "twin_")
    for name in ("vn_in_rms",) + tuple(n for n, _ in SPOTS):
        assert comp[name] / twin[name] == pytest.approx(TWIN_RATIO, rel=TWIN_RATIO_TOLERANCE), name
    # the hand's ratio is exact: the same currents and noise, half the input transconductance
    assert comp["vn_hand"] / twin["vn_hand"] == pytest.approx(TWIN_RATIO, rel=1e-9)


# ---------------------------------------------------------------------------------------
# the hand estimate


def _hand_noise(kit: Kit, compensated: bool) -> hand.NoiseHand:
    h = hand.predict(kit, SIZES, compensated=compensated, iref=CONDITIONS["iref"],
                     vdd=CONDITIONS["supply"], vcm=CONDITIONS["supply"] / 2, cl=CONDITIONS["load"], temp=TEMP)
    return hand.input_noise(kit, h)


def test_the_flicker_parameters_are_the_kits(kit: Kit) -> None:
    assert hand.flicker_params(kit, "pfet") == hand.Flicker(noia=3e40, noib=8.53e24, noic=8.4e7, ef=0.88, lintnoi=0)
    assert hand.flicker_params(kit, "nfet") == hand.Flicker(noia=2.6e41, noib=0, noic=0, ef=0.89, lintnoi=0)


def test_the_hand_estimate_is_the_figure_and_flicker_sets_it(runs: dict, kit: Kit) -> None:
    for dut, prefix in PREFIXES.items():
        n = _hand_noise(kit, dut == "comp")
        assert n.rms(BAND) == pytest.approx(values(runs["figures"], prefix)["vn_hand"], rel=1e-12)
        thermal = sum(n.thermal.values()) * (BAND[1] - BAND[0])
        assert thermal < 0.2 * n.power(BAND)
    comp = _hand_noise(kit, True).shares(BAND)
    # the compensation pair adds as much noise as the input pair; the bleeders lead
    assert comp["in_c"] + comp["in_d"] == pytest.approx(comp["in_a"] + comp["in_b"], rel=1e-12)
    assert max(comp, key=comp.get) in ("bleed_x", "bleed_y")
    assert sum(comp.values()) == pytest.approx(1.0, rel=1e-12)


def test_a_model_with_disagreeing_noise_bins_is_refused(tmp_path: Path) -> None:
    f = tmp_path / "m.spice"
    f.write_text(".subckt dev d g s b\nMdev d g s b dev_model l=1 w=1\n.ends dev\n"
                 ".model dev_model.1 pmos\n+ fnoimod = 1 noia = 3e40 tnoia = 1.5\n"
                 ".model dev_model.2 pmos\n+ fnoimod = 1 noia = 4e40 tnoia = 1.5\n")
    with pytest.raises(KitError, match="one noia over its bins"):
        card_values((str(f),), "dev", ("fnoimod", "noia"))


# ---------------------------------------------------------------------------------------
# planted faults


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fault_a_gain_off_by_2_fails_the_check(runs: dict, spectra: dict, factor: float) -> None:
    s = spectra["comp"]
    wrong = dataclasses.replace(s, gain=tuple(g * factor for g in s.gain))
    figs = replaced(runs["figures"], "vn_check_out_over_gain", out_over_gain_rms(wrong))
    problems = noise_problems(figs)
    assert len(problems) == 1 and problems[0].startswith("comp pre tt 27 C: vn_in_rms"), problems
    assert "vn_check_out_over_gain" in problems[0]
    # the flat-gain form fed a gain at 10 Hz off by the same factor
    v = values(runs["figures"], "")
    problems = noise_problems(replaced(runs["figures"], "vn_check_flat_gain", v["vn_check_flat_gain"] / factor))
    assert len(problems) == 1 and "vn_check_flat_gain" in problems[0], problems


def test_fault_a_missing_figure_is_named(runs: dict) -> None:
    figs = [f for f in runs["figures"] if f.figure != "twin_vn_hand"]
    assert noise_problems(figs) == ["twin pre tt 27 C: vn_hand missing, not finite or not > 0"]


def test_fault_a_broken_deck_fails_with_one_line(runs: dict) -> None:
    e = runs["broken"]
    assert isinstance(e, ToolError), "a deck reading a vector ngspice never made ran through"
    msg = str(e)
    assert "\n" not in msg and f"{DECK}.spice" in msg and "no_such_vector" in msg, msg


@pytest.mark.parametrize("change, words", [
    ({"corner": "xx"}, "corner: kit sky130A has no corner 'xx'"),
    ({"temps": []}, "the noise bench needs at least one temperature"),
    ({"temps": "27"}, "temps must be a list of temperatures"),
    ({"temps": [27.0, 27.0]}, "temps must be distinct"),
    ({"sizes": None}, "sizes must be the DUT's hand.OtaSizes"),
])
def test_bad_input_is_refused_with_one_line_before_any_run(runs: dict, change: dict, words: str) -> None:
    args = {"corner": "tt", "temps": [TEMP], "sizes": SIZES, **change}
    ctx, dut = runs["ctx"], runs["duts"][0]
    before = sorted(p.name for p in (ctx.workdir / dut.key).iterdir())
    with pytest.raises(ParameterError) as e:
        run_noise(ctx, dut, args["corner"], args["temps"], sizes=args["sizes"])
    msg = str(e.value)
    assert "\n" not in msg and words in msg, msg
    assert sorted(p.name for p in (ctx.workdir / dut.key).iterdir()) == before


# ---------------------------------------------------------------------------------------
# the arithmetic, without ngspice


@pytest.mark.parametrize("slope", [0.0, -0.88, -1.0, -2.0])
def test_band_power_is_exact_for_a_power_law(slope: float) -> None:
    """density^2 = f^slope on a grid whose points miss the band's ends."""
    f = [0.1 * 10 ** (k / 7) for k in range(29)]
    d = [x ** (slope / 2) for x in f]
    lo, hi = BAND
    want = math.log(hi / lo) if slope == -1 else (hi ** (slope + 1) - lo ** (slope + 1)) / (slope + 1)
    assert band_power(f, d) == pytest.approx(want, rel=1e-12)


def test_band_power_refuses_a_band_beyond_its_points() -> None:
    with pytest.raises(ParameterError, match="reaches outside the points"):
        band_power([1.0, 10.0, 100.0], [1.0, 1.0, 1.0])


def test_a_spectrum_reads_spots_on_its_grid_only() -> None:
    s = Spectrum((1.0, 10.0, 100.0), (1.0, 1.0, 1.0), (1e-6, 1e-6, 1e-6), (1e3, 1e3, 1e3))
    assert s.at(10.0) == 1
    with pytest.raises(ToolError, match="no point at 5 Hz"):
        s.at(5.0)
    with pytest.raises(ParameterError, match="must rise"):
        Spectrum((1.0, 1.0), (1.0, 1.0), (1.0, 1.0), (1.0, 1.0))
