"""The OTA's curves and plots (issue 9): the CMRR against temperature (benches/ota_sym/
cmrr_temp.spice, avidcells/sim/ota_sweeps.py), the curves the cmrr and loop decks leave
(cmrr_psrr_f, loop_gain), and avidcells/plots.py, on the reference OTAs of
tests/cases/ota_sym_ref.spice at tt.

The ngspice runs are few and shared by the module: the cmrr and loop decks at -40, 27 and
100 C on both OTAs (4 processes, one after another) and, on the second core, the sweep
(2 processes); each costs ~6 s, most of it loading the models.  The other helpers' curves
(gm_vd, noise, fft) and the Monte Carlo samples are made here, in the curve files' format.
"""

from __future__ import annotations

import json
import math
import random
import shutil
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells import plots
from avidcells.errors import ParameterError
from avidcells.kit import Kit
from avidcells.plots import (ota_plots, plot_cmrr_histogram, plot_cmrr_psrr_frequency, plot_cmrr_temperature,
                             plot_fft, plot_gm, plot_loop_gain, plot_noise)
from avidcells.sim.curves import Curve, find_curves, read_curve, write_curve
from avidcells.sim.ota_sweeps import SWEEP_TEMPS, run_ota_sweeps
from avidcells.sim.ota_sym import run_ota_benches
from avidcells.spec import Figure

from tests.cases.ota_reference import CASES, CONDITIONS, DUTS, PREFIXES, REF
TEMPS = (-40.0, 27.0, 100.0)
JOBS = 2                     # never more than 2 ngspice processes at once on this machine
# The sweep against the cmrr deck: the same method in another process, so at -40 and 100 C
# the two agree to the 6 digits ngspice prints; 27 C lies between the sweep's 20 and 30 C
# points, and a straight line between them stands ~0.1 dB off the curve there.
SWEEP_TOL_DB = 0.5
# The frequency curve's point at fcm against the single-frequency figure: the same analysis,
# 3e-5 of the frequency apart (cmrr.spice), printed to 6 digits.
FCM_TOL_DB = 0.01
PNG_MAX_BYTES = 100_000
PNG_SIZE = {"tall": (450, 600), "wide": (350, 600)}       # rows, columns at 100 dpi
MC_RUNS = 40
PLOTS = {"loop_gain", "cmrr_psrr_f", "cmrr_temp_tt", "cmrr_temp_ss", "cmrr_mc", "gm_vd", "noise", "fft"}


# ---------------------------------------------------------------------------------------
# curves and figures made here: the other helpers' curve names, a second corner, the
# Monte Carlo samples


def _log_grid(lo: float, hi: float, per_decade: int) -> list[float]:
    n = round(per_decade * math.log10(hi / lo))
    return [lo * 10 ** (k / per_decade) for k in range(n + 1)]


def synthetic_curves(folder: Path, sweep: dict[str, Curve]) -> None:
    """gm_vd, noise and fft per DUT at tt 27 C, in the form avidcells/sim/ota_thd.py and
    ota_noise.py write them (series, marks and conditions by their names), and a cmrr_temp
    at ss (3 dB under tt's)."""
    cond = {"supply": 3.3, "vcm": 1.65, "iref": 150e-9, "view": "pre", "rc": ""}
    for k, dut in enumerate(("comp", "twin")):
        gm0 = 2.7e-6 * (1 + k)
        vd = [-0.5 + 0.01 * i for i in range(101)]
        write_curve(folder, Curve("gm_vd", dut, "tt", 27.0, "vd", "V", vd,
                                  {"Gm": ("S", [gm0 / (1 + (v / 0.25) ** 2) for v in vd])},
                                  {"gm_peak": gm0, "vd_low": -0.083, "vd_high": 0.083, "gm_linear_range": 0.166,
                                   "gm_linear_range_est": 0.2},
                                  dict(cond, output="held at vdd/2", gm_drop=0.1)))
        f = _log_grid(0.1, 1e4, 20)
        vn_in = [80e-9 * math.sqrt((1 + k) * (1 + 200 / x)) for x in f]
        write_curve(folder, Curve("noise", dut, "tt", 27.0, "frequency", "Hz", f,
                                  {"input-referred": ("V/sqrt(Hz)", vn_in),
                                   "output": ("V/sqrt(Hz)", [1000 * v for v in vn_in]),
                                   "|A|": ("V/V", [1000.0] * len(f))},
                                  {"band_lo": 0.5, "band_hi": 500.0, "vn_in_rms": 3.1e-6 * (1 + k),
                                   "vn_in_1hz": 1.1e-6},
                                  dict(cond, connection="open loop, OUT at mid-supply by a loop closed at DC only "
                                                        "(1 GH from OUT to INN, 1 F from INN to ground)",
                                       load="none on OUT", noise_source="INP")))
        fsig, fund = 10.0, 0.25
        harmonics = [0.0, fund, 2.5e-4 / (1 + k), 6e-5, 1e-5] + [1e-9] * 16
        relative = [20 * math.log10(max(m, 1e-15 * fund) / fund) for m in harmonics]
        write_curve(folder, Curve("fft", dut, "tt", 27.0, "frequency", "Hz", [h * fsig for h in range(21)],
                                  {"|V(out)|": ("V", harmonics), "relative": ("dBc", relative),
                                   "linear RC (floor)": ("V", [1e-12] * 21)},
                                  {"thd": 1.03e-3 / (1 + k), "thd_fourier": 1.0e-3, "thd_floor": 1e-9,
                                   "fundamental": fsig},
                                  dict(cond, load=10e-12, connection="buffer", vpp=0.5, frequency=fsig,
                                       window="the third of 3 periods, rectangular, 1024 samples",
                                       harmonics="2..9")))
        tt = sweep[dut]
        write_curve(folder, Curve("cmrr_temp", dut, "ss", tt.temp, tt.x_label, tt.x_unit, tt.x,
                                  {"CMRR": ("dB", [v - 3 for v in tt.series["CMRR"][1]])}, {}, tt.conditions))


def mc_figures(seed: int = 1) -> list[Figure]:
    """40 samples per OTA around the reference OTAs' medians, and the medians."""
    rnd = random.Random(seed)
    figs = []
    for prefix, mean, sigma in (("", 87.3, 5.0), ("twin_", 47.0, 8.0)):
        values = [rnd.gauss(mean, sigma) for _ in range(MC_RUNS)]
        figs += [Figure(prefix + "cmrr_50hz_mc", v, "pre", "tt", 27.0, "", seed=2000 + k) for k, v in enumerate(values)]
        figs.append(Figure(prefix + "cmrr_50hz_median", statistics.median(values), "pre", "tt", 27.0, ""))
    return figs


# ---------------------------------------------------------------------------------------
# fixtures


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("ota_plots")


@pytest.fixture(scope="module")
def runs(kit: Kit, work: Path) -> dict:
    """The benches and the sweep into one run folder, two processes at a time; then the
    curves made here, in a folder of their own inside it."""
    folder = work / "run"

    def benches() -> list[Figure]:
        return run_ota_benches(kit, DUTS, CONDITIONS, "tt", list(TEMPS), "pre", "", folder, 0, decks=("cmrr", "loop"))

    def sweep() -> list[Figure]:
        return run_ota_sweeps(kit, DUTS, CONDITIONS, "tt", "pre", "", folder)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        a, b = pool.submit(benches), pool.submit(sweep)
        out = {"folder": folder, "benches": a.result(), "sweep": b.result()}
    out["sweep_curves"] = {c.dut: c for c in find_curves(folder, "cmrr_temp")}
    synthetic_curves(folder / "synthetic", out["sweep_curves"])
    return out


@pytest.fixture(scope="module")
def made(runs: dict, work: Path) -> dict[str, Path]:
    paths = ota_plots(runs["folder"], runs["benches"] + runs["sweep"] + mc_figures(), work / "png", "ota_sym")
    return {p.name.removeprefix("ota_sym_").removesuffix(".png"): p for p in paths}


def figure(figs: list[Figure], name: str, temp: float) -> float:
    found = [f.value for f in figs if f.figure == name and math.isclose(f.temp, temp) and f.seed is None]
    assert len(found) == 1, f"{name} at {temp} C: {found}"
    return found[0]


def curve(folder: Path, name: str, dut: str, temp: float, corner: str = "tt") -> Curve:
    found = [c for c in find_curves(folder, name)
             if c.name == name and c.dut == dut and c.corner == corner and math.isclose(c.temp, temp)]
    assert len(found) == 1, f"{name} {dut} {corner} {temp} C: {len(found)} curves"
    return found[0]


def nearest(c: Curve, x: float) -> int:
    return min(range(len(c.x)), key=lambda i: abs(math.log(c.x[i] / x)))


# ---------------------------------------------------------------------------------------
# the sweep


@pytest.mark.parametrize("dut", list(PREFIXES))
def test_the_sweep_gives_a_figure_at_each_temperature(runs: dict, dut: str) -> None:
    name = PREFIXES[dut] + "cmrr_50hz_tsweep"
    figs = [f for f in runs["sweep"] if f.figure == name]
    assert [f.temp for f in figs] == list(SWEEP_TEMPS) and len(figs) == 15
    for f in figs:
        assert (f.view, f.corner, f.rc, f.seed) == ("pre", "tt", "", None) and math.isfinite(f.value), f
    # the twin is some 40 dB under the compensated OTA at every temperature, and both stay
    # far above the Monte Carlo's 70 dB at nominal devices
    assert all(f.value > 100 for f in figs)
    c = runs["sweep_curves"][dut]
    assert c.corner == "tt" and c.x_unit == "C" and c.x == tuple(sorted(SWEEP_TEMPS))
    assert c.series["CMRR"] == ("dB", tuple(f.value for f in sorted(figs, key=lambda f: f.temp)))
    assert c.conditions["supply"] == 3.3 and c.conditions["cmrr_frequency"] == 50.0


def test_the_compensated_otas_sweep_stays_above_the_twins(runs: dict) -> None:
    for t in SWEEP_TEMPS:
        comp = figure(runs["sweep"], "cmrr_50hz_tsweep", t)
        twin = figure(runs["sweep"], "twin_cmrr_50hz_tsweep", t)
        assert comp - twin > 30, (t, comp, twin)


@pytest.mark.parametrize("dut", list(PREFIXES))
@pytest.mark.parametrize("temp", TEMPS)
def test_the_sweep_meets_the_cmrr_deck(runs: dict, dut: str, temp: float) -> None:
    """The independent check: the cmrr deck's cmrr_50hz (another process) at -40, 27 and 100 C."""
    prefix = PREFIXES[dut]
    sweep = {f.temp: f.value for f in runs["sweep"] if f.figure == prefix + "cmrr_50hz_tsweep"}
    if temp in sweep:
        got = sweep[temp]
    else:
        lo = max(t for t in sweep if t < temp)
        hi = min(t for t in sweep if t > temp)
        got = sweep[lo] + (sweep[hi] - sweep[lo]) * (temp - lo) / (hi - lo)
    want = figure(runs["benches"], prefix + "cmrr_50hz", temp)
    assert abs(got - want) <= SWEEP_TOL_DB, (dut, temp, got, want)


def test_the_sweep_refuses_bad_input_with_one_line_before_any_run(kit: Kit, tmp_path: Path) -> None:
    for kwargs, words in (({"temps": [27.0]}, "at least two temperatures"),
                          ({"temps": [27.0, 27.0]}, "temps must be distinct"),
                          ({"temps": "hot"}, "temps must be a list"),
                          ({"corner": "xx"}, "corner: kit sky130A has no corner 'xx'"),
                          ({"bench_dir": tmp_path}, "cmrr_temp.spice does not exist")):
        args = dict(corner="tt")
        args.update(kwargs)
        corner = args.pop("corner")
        with pytest.raises(ParameterError) as e:
            run_ota_sweeps(kit, DUTS, CONDITIONS, corner, "pre", "", tmp_path / "run", **args)
        assert "\n" not in str(e.value) and words in str(e.value), str(e.value)
        assert not (tmp_path / "run").exists()


# ---------------------------------------------------------------------------------------
# the curves of the cmrr and loop decks


@pytest.mark.parametrize("dut", list(PREFIXES))
@pytest.mark.parametrize("temp", TEMPS)
def test_the_frequency_curve_at_50_hz_is_the_cmrr_figure(runs: dict, dut: str, temp: float) -> None:
    c = curve(runs["folder"], "cmrr_psrr_f", dut, temp)
    assert c.x[0] <= 1.0 and c.x[-1] >= 1e6 and c.x_unit == "Hz"
    # 20 points a decade
    assert len(c.x) == pytest.approx(20 * math.log10(c.x[-1] / c.x[0]) + 1, abs=1)
    assert c.marks["fcm"] == 50.0
    k = nearest(c, 50.0)
    assert c.x[k] == pytest.approx(50.0, rel=1e-4)
    prefix = PREFIXES[dut]
    assert c.series["CMRR"][1][k] == pytest.approx(figure(runs["benches"], prefix + "cmrr_50hz", temp), abs=FCM_TOL_DB)
    assert c.series["PSRR"][1][k] == pytest.approx(figure(runs["benches"], prefix + "psrr_50hz", temp), abs=FCM_TOL_DB)
    # the CMRR falls with frequency past its flat start (the held output's current follows Ad)
    cmrr = c.series["CMRR"][1]
    assert cmrr[0] > cmrr[-1] + 50


@pytest.mark.parametrize("dut", list(PREFIXES))
@pytest.mark.parametrize("temp", TEMPS)
def test_the_loop_gain_curve_carries_the_figures(runs: dict, dut: str, temp: float) -> None:
    c = curve(runs["folder"], "loop_gain", dut, temp)
    prefix = PREFIXES[dut]
    ugf = figure(runs["benches"], prefix + "ugf", temp)
    pm = figure(runs["benches"], prefix + "phase_margin", temp)
    assert c.marks == {"ugf": ugf, "phase_margin": pm}
    assert c.conditions["load"] == 10e-12 and c.conditions["connection"] == "buffer"
    mag, phase = c.series["|T|"][1], c.series["phase"][1]
    assert c.series["|T|"][0] == "dB" and c.series["phase"][0] == "deg"
    # |T| falls through 0 dB between the curve's points around the UGF, and the phase there
    # (interpolated on log f) is the margin's
    k = max(i for i in range(len(c.x)) if c.x[i] <= ugf)
    assert mag[k] >= 0 > mag[k + 1]
    w = math.log(ugf / c.x[k]) / math.log(c.x[k + 1] / c.x[k])
    assert phase[k] + w * (phase[k + 1] - phase[k]) == pytest.approx(pm - 180, abs=0.5)
    assert mag[0] > 50 and abs(phase[0]) < 5


# ---------------------------------------------------------------------------------------
# the plots


def test_every_plot_is_made(made: dict[str, Path]) -> None:
    assert set(made) == PLOTS


@pytest.mark.parametrize("plot", sorted(PLOTS))
def test_each_png_opens_and_is_small(made: dict[str, Path], plot: str) -> None:
    from matplotlib.image import imread

    path = made[plot]
    assert path.is_file() and path.stat().st_size < PNG_MAX_BYTES, (path, path.stat().st_size)
    image = imread(path)
    assert image.shape[:2] == PNG_SIZE["tall" if plot == "loop_gain" else "wide"], image.shape
    # not a blank page: a good share of the pixels are drawn
    assert (image[..., :3] < 0.9).mean() > 0.02


def test_the_conditions_are_stated(runs: dict) -> None:
    loop = curve(runs["folder"], "loop_gain", "comp", 27.0)
    text = plots._conditions_text(loop.corner, loop.temp, loop.conditions)
    for words in ("corner tt", "27 C", "VDD 3.3 V", "CL 10 pF", "Iref 150 nA", "pre-layout"):
        assert words in text, text
    assert plots._si(42013.6, "Hz") == "42 kHz" and plots._si(1e-11, "F") == "10 pF"


def test_a_missing_curve_skips_its_plot(runs: dict, tmp_path: Path) -> None:
    only = tmp_path / "only_sweep"
    for c in find_curves(runs["folder"], "cmrr_temp"):
        if c.corner == "tt":
            write_curve(only, c)
    got = ota_plots(only, [], tmp_path / "png", "x")
    assert [p.name for p in got] == ["x_cmrr_temp_tt.png"]
    # a DUT without its curve: the plot shows the other
    comp_only = tmp_path / "comp_only"
    write_curve(comp_only, curve(runs["folder"], "loop_gain", "comp", 27.0))
    assert [p.name for p in ota_plots(comp_only, [], tmp_path / "png", "y")] == ["y_loop_gain.png"]
    empty = tmp_path / "empty"
    empty.mkdir()
    assert ota_plots(empty, [], tmp_path / "png", "z") == []
    # the histogram alone, from figures
    assert [p.name for p in ota_plots(empty, mc_figures(), tmp_path / "png", "z")] == ["z_cmrr_mc.png"]


def test_the_loop_gain_is_drawn_at_tt_27(runs: dict, tmp_path: Path) -> None:
    """ota_plots picks tt 27 C among the three temperatures: the same picture as the plot
    of those two curves alone."""
    direct = plot_loop_gain([curve(runs["folder"], "loop_gain", d, 27.0) for d in PREFIXES], tmp_path / "a.png")
    chosen = [c for c in find_curves(runs["folder"], "loop_gain")]
    via = plot_loop_gain(plots._at_typical(plots._one_view(chosen)), tmp_path / "b.png")
    assert direct.read_bytes() == via.read_bytes()


def test_post_layout_curves_are_preferred(runs: dict) -> None:
    pre = curve(runs["folder"], "loop_gain", "comp", 27.0)
    post = Curve(pre.name, pre.dut, pre.corner, pre.temp, pre.x_label, pre.x_unit, pre.x, pre.series, pre.marks,
                 dict(pre.conditions, view="post", rc="ngspice()"))
    other = Curve("noise", "comp", "tt", 27.0, "frequency", "Hz", (1.0, 2.0), {"v": ("V", (1.0, 1.0))})
    kept = plots._one_view([pre, post, other])
    assert kept == [post, other]


def test_the_histogram_marks_the_spec_limit(tmp_path: Path) -> None:
    assert plots.mc_limit() == 70
    figs = mc_figures()
    path = plot_cmrr_histogram(figs, tmp_path / "h.png")
    assert path.is_file()
    # the medians drawn are the median figures; without them, the samples' own
    no_medians = [f for f in figs if not f.figure.endswith("median")]
    assert plot_cmrr_histogram(no_medians, tmp_path / "h2.png", limit=70.0).read_bytes() == path.read_bytes()
    # one sample of one OTA still makes a bin
    one = [Figure("cmrr_50hz_mc", 80.0, "pre", "tt", 27.0, "", seed=1)]
    assert plot_cmrr_histogram(one, tmp_path / "h3.png", limit=70.0).is_file()


def test_the_histogram_is_drawn_at_tt_27_among_every_point(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """Samples at the short run's three points (the OTA's Monte Carlo runs at every point):
    ota_plots draws those of tt 27 C alone, the same picture as the histogram of that
    point's samples, its title naming the point; never a pool of points.  Without tt 27 C,
    the first point in the corners' order."""
    figs = []
    for (corner, temp), seed in ((("ss", -40.0), 1), (("ff", 100.0), 2), (("tt", 27.0), 3)):
        figs += [Figure(f.figure, f.value - (temp == 27.0) * 5, f.view, corner, temp, f.rc, f.seed)
                 for f in mc_figures(seed)]
    assert plots.mc_histogram_point(figs) == ("pre", "tt", 27.0)
    titles: list[tuple[str, str]] = []
    real = plots._figure

    def spy(height_in, title, conditions, panels=1):
        titles.append((title, conditions))
        return real(height_in, title, conditions, panels)

    monkeypatch.setattr(plots, "_figure", spy)
    empty = tmp_path / "empty"
    empty.mkdir()
    got = ota_plots(empty, figs, tmp_path / "png", "z")
    assert [p.name for p in got] == ["z_cmrr_mc.png"]
    alone = plot_cmrr_histogram([f for f in figs if (f.corner, f.temp) == ("tt", 27.0)], tmp_path / "alone.png")
    assert got[0].read_bytes() == alone.read_bytes()
    title, conditions = titles[0]
    assert title.startswith(f"CMRR at 50 Hz, tt 27 C: {MC_RUNS} mismatch runs (seeds 2000 .. 2039)"), title
    assert conditions.startswith("corner tt; 27 C"), conditions
    assert plots.mc_histogram_point([f for f in figs if f.corner != "tt"]) == ("pre", "ss", -40.0)
    assert plots.mc_histogram_point([f for f in figs if f.seed is None]) is None


def test_the_other_helpers_plots_take_their_series(tmp_path: Path) -> None:
    """gm_vd, noise and fft draw the series by its name, else the first of a dB unit (fft),
    else the first; x in V is drawn in mV."""
    x = [-0.2, -0.1, 0.0, 0.1, 0.2]
    g = Curve("gm_vd", "comp", "tt", 27.0, "vd", "V", x,
              {"iout": ("A", [0.0] * 5), "Gm": ("S", [1e-6, 2e-6, 3e-6, 2e-6, 1e-6])})
    assert plots._pick(g, ("Gm",), "t") == "Gm" and plot_gm([g], tmp_path / "g.png").is_file()
    assert plots._axis_scale(x, "V") == (1e-3, "mV") and plots._axis_scale([2.7e-6], "S") == (1e-6, "uS")
    n = Curve("noise", "twin", "ss", -40.0, "frequency", "Hz", [1.0, 10.0, 1000.0],
              {"vn": ("V/sqrt(Hz)", [1e-6, 3e-7, 1e-7])})
    assert plots._pick(n, ("input-referred",), "t") == "vn" and plot_noise([n], tmp_path / "n.png").is_file()
    f = Curve("fft", "comp", "tt", 27.0, "frequency", "Hz", [0.0, 100.0, 200.0],
              {"v": ("V", [0.0, 0.25, 1e-4]), "dbc": ("dBc", [-300, 0, -68])})
    assert plots._pick(f, ("relative",), "t", unit_prefix="dB") == "dbc" and plot_fft([f], tmp_path / "f.png").is_file()
    # one axis, one unit
    f2 = Curve("fft", "twin", "tt", 27.0, "frequency", "Hz", [0.0, 100.0], {"v": ("V", [0.0, 0.25])})
    with pytest.raises(ParameterError) as e:
        plot_fft([f, f2], tmp_path / "f2.png")
    _one_line(e, "the curves' series are in dBc and V")


def test_long_conditions_are_cut_in_the_plot() -> None:
    text = plots._conditions_text("tt", 27.0, {"connection": "open loop, OUT at mid-supply by a loop closed at DC only "
                                                             "(1 GH from OUT to INN, 1 F from INN to ground)",
                                              "vpp": 0.5, "load": "none on OUT"})
    assert "closed at DC only;" in text and "1 GH" not in text
    assert "amplitude 0.5 Vpp" in text and "CL none on OUT" in text


def _one_line(e: pytest.ExceptionInfo, words: str) -> None:
    msg = str(e.value)
    assert "\n" not in msg and words in msg, msg


def test_bad_input_is_refused_with_one_line(runs: dict, tmp_path: Path) -> None:
    folder = runs["folder"]
    at27 = [curve(folder, "loop_gain", d, 27.0) for d in PREFIXES]
    at100 = curve(folder, "loop_gain", "comp", 100.0)
    with pytest.raises(ParameterError) as e:
        plot_loop_gain([at27[0], at100], tmp_path / "x.png")
    _one_line(e, "more than one point (tt 27 C, tt 100 C)")
    with pytest.raises(ParameterError) as e:
        plot_loop_gain([at27[0], at27[0]], tmp_path / "x.png")
    _one_line(e, "more than one loop_gain curve of comp")
    with pytest.raises(ParameterError) as e:
        plot_cmrr_psrr_frequency(at27, tmp_path / "x.png")
    _one_line(e, "takes cmrr_psrr_f curves, got loop_gain")
    with pytest.raises(ParameterError) as e:
        plot_cmrr_temperature([], tmp_path / "x.png")
    _one_line(e, "plot_cmrr_temperature: curves must be a non-empty list")
    broken = Curve("loop_gain", "comp", "tt", 27.0, "frequency", "Hz", at27[0].x, {"|T|": at27[0].series["|T|"]})
    with pytest.raises(ParameterError) as e:
        plot_loop_gain([broken], tmp_path / "x.png")
    _one_line(e, "has no series 'phase'")
    with pytest.raises(ParameterError) as e:
        plot_loop_gain(at27, tmp_path / "x.jpg")
    _one_line(e, "must be a path ending in .png")
    with pytest.raises(ParameterError) as e:
        plot_cmrr_histogram([f for f in mc_figures() if f.seed is None], tmp_path / "x.png")
    _one_line(e, "no cmrr_50hz_mc or twin_cmrr_50hz_mc figures")
    mixed = mc_figures() + [Figure("cmrr_50hz_mc", 80.0, "pre", "ss", 27.0, "", seed=3000)]
    with pytest.raises(ParameterError) as e:
        plot_cmrr_histogram(mixed, tmp_path / "x.png")
    _one_line(e, "more than one corner, temperature or view")
    with pytest.raises(ParameterError) as e:
        ota_plots(tmp_path / "nowhere", [], tmp_path / "png", "x")
    _one_line(e, "is not a folder")
    with pytest.raises(ParameterError) as e:
        ota_plots(folder, [], tmp_path / "png", "a/b")
    _one_line(e, "name must be a file-name stem")
    assert not (tmp_path / "x.png").exists() and not (tmp_path / "png").exists()


def test_a_broken_curve_file_is_named(runs: dict, tmp_path: Path) -> None:
    bad = tmp_path / "bad"
    shutil.copytree(runs["folder"] / "synthetic", bad)
    target = next(bad.glob("curve_noise_comp_*.json"))
    data = json.loads(target.read_text())
    del data["x"]
    target.write_text(json.dumps(data))
    with pytest.raises(ParameterError) as e:
        ota_plots(bad, [], tmp_path / "png", "x")
    _one_line(e, target.name)
    assert read_curve(next(bad.glob("curve_fft_comp_*.json"))).name == "fft"
