"""PNG plots of the OTA's bench curves (sim/curves.py) and of its Monte Carlo figures.

Each plot is a small picture for a datasheet page: 6 x 3.5 in at 100 dpi (6 x 4.5 in for
two panels), titled with what it shows, its conditions on a line below the title, read
from the curve files alone (corner, temperature, supply, load, reference current, view).
Both OTAs share each plot: the compensated one in blue, the twin in red.

    plot_loop_gain            loop_gain: |T| and its phase in buffer connection, UGF and phase
                              margin marked (two panels)
    plot_cmrr_psrr_frequency  cmrr_psrr_f: CMRR and PSRR against frequency, output held
    plot_cmrr_temperature     cmrr_temp: CMRR at 50 Hz against temperature, one corner
    plot_cmrr_histogram       the Monte Carlo samples cmrr_50hz_mc / twin_cmrr_50hz_mc of one
                              point (corner and temperature), with the median row's limit
                              and both medians
    plot_gm, plot_noise, plot_fft
                              gm_vd, noise and fft (ota_thd.py's and ota_noise.py's): the
                              series Gm, input-referred, and the spectrum in dBc (else a
                              curve's first), axes from its units, its marks named
    ota_plots                 every plot a run folder has data for

As in render.py, matplotlib is imported inside the functions (the rest of the library runs
without it) and draws on a Figure with its own Agg canvas: no pyplot, so no display and no
global figure list.
"""

from __future__ import annotations

import contextlib
import math
import statistics
import textwrap
from collections.abc import Callable, Mapping, Sequence
from pathlib import Path

from .errors import ParameterError
from .render import MATPLOTLIB_LOCK
from .sim.curves import Curve, find_curves
from .spec import SPEC_DIR, Figure, load_spec

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
TALL_IN = 4.5            # two panels
DPI = 100
TITLE_PT = 10
TEXT_PT = 7.5
LABEL_PT = 8.5
CONDITIONS_CHARS = 105   # a conditions line wider than this wraps (7.5 pt across 6 in)
CONDITION_CHARS = 60     # one condition's words longer than this are cut
SPECTRUM_DB = 160        # a spectrum in dB is drawn this far under its top, emptier bins at the floor

DUT_ORDER = ("comp", "twin")
DUT_LABELS = {"comp": "compensated OTA", "twin": "twin (uncompensated)"}
DUT_COLORS = {"comp": "#1f5fa8", "twin": "#c0392b"}
OTHER_COLORS = ("#2e8b57", "#8e44ad", "#d68910", "#555555")
LIMIT_COLOR = "#111111"
TYPICAL = ("tt", 27.0)
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
# a post-layout curve says more than a pre-layout one of the same point
VIEW_ORDER = ("post", "pre")
MC_FIGURE = "cmrr_50hz_mc"
MC_MEDIAN = "cmrr_50hz_median"
MC_ROW = "cmrr_median_mc"
SPEC_FILE = SPEC_DIR / "ota_sym.yaml"
# units drawn as they come: a prefix would mean nothing on them
PLAIN_UNITS = ("deg", "C", "%", "1", "", "V/V", "count", "Vpp")
PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"))
# conditions a plot names in words: key -> (label, SI unit)
NAMED = {"supply": ("VDD", "V"), "load": ("CL", "F"), "iref": ("Iref", "A"), "vcm": ("Vcm", "V"),
         "cmrr_frequency": ("at", "Hz"), "vpp": ("amplitude", "Vpp"), "frequency": ("sine at", "Hz")}
UNSHOWN = ("view", "rc", "method")


@contextlib.contextmanager
def _drawing():
    """One plot at a time, in matplotlib's default style (its style state is global, shared
    with the layout pictures: render.MATPLOTLIB_LOCK)."""
    from matplotlib import style
    with MATPLOTLIB_LOCK, style.context("default"):
        yield


# ---------------------------------------------------------------------------------------
# numbers and words


def _plain(unit: str) -> bool:
    return unit in PLAIN_UNITS or unit.startswith("dB")


def _si(value: float, unit: str, digits: int = 3) -> str:
    """`value` with an SI prefix, e.g. 1e-11 F -> '10 pF', 42013.6 Hz -> '42 kHz'."""
    if _plain(unit) or value == 0 or not math.isfinite(value):
        return f"{value:.{digits}g} {unit}".strip()
    scale, prefix = next(((s, p) for s, p in PREFIXES if abs(value) >= s * 0.9995), PREFIXES[-1])
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def _axis_scale(values: Sequence[float], unit: str) -> tuple[float, str]:
    """The factor that brings the largest magnitude of `values` into 1 .. 1000, and the unit
    with its prefix."""
    if _plain(unit):
        return 1.0, unit
    top = max((abs(v) for v in values), default=0.0)
    if top == 0:
        return 1.0, unit
    scale, prefix = next(((s, p) for s, p in PREFIXES if top >= s * 0.9995), PREFIXES[-1])
    return scale, prefix + unit


def _axis_label(label: str, unit: str) -> str:
    return f"{label} ({unit})" if unit else label


def _temp_text(temp: float) -> str:
    return f"{temp:g} C"


def _number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _words(value: object) -> str:
    """A condition's value as a plot states it: a long explanation cut at its first
    parenthesis or comma (the curve file keeps it whole)."""
    if _number(value):
        return f"{value:g}"
    text = str(value)
    if len(text) <= CONDITION_CHARS:
        return text
    for stop in (" (", ", "):
        cut = text.find(stop)
        if 0 < cut <= CONDITION_CHARS:
            return text[:cut]
    return text[:CONDITION_CHARS - 3].rstrip() + "..."


def _conditions_text(corner: str | None, temp: float | None, conditions: Mapping[str, object]) -> str:
    """What a plot was simulated under, in words: one line, wrapped if long."""
    parts = []
    if corner is not None:
        parts.append(f"corner {corner}")
    if temp is not None:
        parts.append(_temp_text(temp))
    for key, (label, unit) in NAMED.items():
        value = conditions.get(key)
        if _number(value):
            parts.append(f"{label} {_si(float(value), unit)}")
    for key, value in conditions.items():
        if key in UNSHOWN or (key in NAMED and _number(value)):
            continue
        parts.append(f"{NAMED.get(key, (key.replace('_', ' '),))[0]} {_words(value)}")
    view = conditions.get("view")
    if view:
        rc = conditions.get("rc")
        parts.append(f"{view}-layout" + (f" ({rc})" if rc else ""))
    return "\n".join(textwrap.wrap("; ".join(parts), CONDITIONS_CHARS))


def _dut_key(dut: str) -> tuple[int, str]:
    return (DUT_ORDER.index(dut) if dut in DUT_ORDER else len(DUT_ORDER), dut)


def _color(dut: str, k: int) -> str:
    return DUT_COLORS.get(dut, OTHER_COLORS[k % len(OTHER_COLORS)])


def _label(dut: str) -> str:
    return DUT_LABELS.get(dut, dut)


# ---------------------------------------------------------------------------------------
# checks at the edge


def _curves(curves: object, name: str, where: str, *, same_temp: bool = True) -> list[Curve]:
    """`curves` as a list of `name` curves at one corner (and temperature), one per DUT, in
    DUT order."""
    if isinstance(curves, Curve) or not isinstance(curves, Sequence) or not curves \
            or not all(isinstance(c, Curve) for c in curves):
        raise ParameterError(f"{where}: curves must be a non-empty list of {name} curves, got {curves!r}")
    wrong = sorted({c.name for c in curves if c.name != name})
    if wrong:
        raise ParameterError(f"{where}: takes {name} curves, got {', '.join(wrong)}")
    points = sorted({(c.corner, c.temp if same_temp else None) for c in curves},
                    key=lambda p: _point_key((p[0], p[1] or 0.0)))
    if len(points) > 1:
        shown = ", ".join(f"{c} {t:g} C" if t is not None else c for c, t in points)
        raise ParameterError(f"{where}: the curves are at more than one point ({shown}); one plot shows one")
    duts = [c.dut for c in curves]
    twice = sorted({d for d in duts if duts.count(d) > 1})
    if twice:
        raise ParameterError(f"{where}: more than one {name} curve of {', '.join(twice)}")
    return sorted(curves, key=lambda c: _dut_key(c.dut))


def _series(curve: Curve, label: str, where: str) -> tuple[str, tuple[float, ...]]:
    if label not in curve.series:
        raise ParameterError(f"{where}: curve {curve.file_name()} has no series {label!r} (it has "
                             f"{', '.join(curve.series) or 'none'})")
    return curve.series[label]


def _out(out: object, where: str) -> Path:
    if not isinstance(out, (str, Path)) or not str(out).endswith(".png"):
        raise ParameterError(f"{where}: the output must be a path ending in .png, got {out!r}")
    return Path(out)


# ---------------------------------------------------------------------------------------
# drawing


def _figure(height_in: float, title: str, conditions: str, panels: int = 1):
    """A Figure on its own Agg canvas with the title and conditions at the top, and its axes
    (one per panel, sharing x)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure as MplFigure

    fig = MplFigure(figsize=(WIDTH_IN, height_in), dpi=DPI, facecolor="white")
    FigureCanvasAgg(fig)
    lines = conditions.count("\n") + 1 if conditions else 0
    head_in = 0.12 + 0.22 + 0.15 * lines + 0.1
    fig.text(0.5, 1 - 0.1 / height_in, title, ha="center", va="top", fontsize=TITLE_PT, fontweight="bold")
    if conditions:
        fig.text(0.5, 1 - 0.34 / height_in, conditions, ha="center", va="top", fontsize=TEXT_PT, color="0.3",
                 linespacing=1.25)
    axes = fig.subplots(panels, 1, sharex=True, squeeze=False)[:, 0]
    fig.subplots_adjust(left=0.11, right=0.97, bottom=0.5 / height_in, top=1 - head_in / height_in,
                        hspace=0.12)
    for ax in axes:
        ax.grid(True, which="major", color="0.85", lw=0.6)
        ax.grid(True, which="minor", color="0.93", lw=0.4)
        ax.tick_params(labelsize=TEXT_PT + 0.5)
    return fig, list(axes)


def _save(fig, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, facecolor="white", metadata={"Software": None}, pil_kwargs={"optimize": True})
    return out


def _legend(ax, loc: str = "best") -> None:
    ax.legend(fontsize=TEXT_PT, loc=loc, framealpha=0.9, handlelength=2.2)


def _value_at(x: Sequence[float], y: Sequence[float], at: float) -> float:
    """y at the point of x nearest `at` (on a log scale)."""
    k = min(range(len(x)), key=lambda i: abs(math.log(x[i] / at)) if x[i] > 0 else math.inf)
    return y[k]


# ---------------------------------------------------------------------------------------
# the plots


def plot_loop_gain(curves: Sequence[Curve], out: Path) -> Path:
    """|T| (dB) and the phase of T (deg) against frequency in buffer connection, both OTAs,
    each curve's UGF (where |T| crosses 0 dB) and phase margin (its phase there, above
    -180 deg) marked and named in the legend."""
    where = "plot_loop_gain"
    cs = _curves(curves, "loop_gain", where)
    out = _out(out, where)
    first = cs[0]
    with _drawing():
        fig, (top, bottom) = _figure(TALL_IN, "Loop gain T in buffer connection, both OTAs",
                                     _conditions_text(first.corner, first.temp, first.conditions), panels=2)
        for k, c in enumerate(cs):
            color = _color(c.dut, k)
            _, mag = _series(c, "|T|", where)
            _, phase = _series(c, "phase", where)
            ugf, pm = c.marks.get("ugf"), c.marks.get("phase_margin")
            label = _label(c.dut)
            if ugf is not None and pm is not None:
                label += f": UGF {_si(ugf, 'Hz')}, PM {pm:.1f} deg"
            top.semilogx(c.x, mag, color=color, lw=1.4, label=label)
            bottom.semilogx(c.x, phase, color=color, lw=1.4)
            if ugf is not None:
                top.plot([ugf], [0.0], "o", ms=5, mfc="white", mec=color, mew=1.5, zorder=4)
                top.axvline(ugf, color=color, lw=0.7, ls=":")
                bottom.axvline(ugf, color=color, lw=0.7, ls=":")
                if pm is not None:
                    bottom.plot([ugf], [pm - 180], "o", ms=5, mfc="white", mec=color, mew=1.5, zorder=4)
                    bottom.annotate("", xy=(ugf, pm - 180), xytext=(ugf, -180),
                                    arrowprops=dict(arrowstyle="<->", color=color, lw=1.0,
                                                    shrinkA=0, shrinkB=0))
        top.axhline(0, color="0.4", lw=0.8)
        bottom.axhline(-180, color="0.4", lw=0.8, ls="--")
        top.set_ylabel("|T| (dB)", fontsize=LABEL_PT)
        bottom.set_ylabel("phase of T (deg)", fontsize=LABEL_PT)
        bottom.set_xlabel(_axis_label(first.x_label, first.x_unit), fontsize=LABEL_PT)
        low = min(min(_series(c, "phase", where)[1]) for c in cs)
        bottom.set_yticks(range(int(math.floor(low / 90) * 90), 1, 90))
        _legend(top, "upper right")
        return _save(fig, out)


def plot_cmrr_psrr_frequency(curves: Sequence[Curve], out: Path) -> Path:
    """CMRR (solid) and PSRR (dashed) in dB against frequency, output held, both OTAs; the
    CMRR frequency marked, each curve's values there in the legend."""
    where = "plot_cmrr_psrr_frequency"
    cs = _curves(curves, "cmrr_psrr_f", where)
    out = _out(out, where)
    first = cs[0]
    with _drawing():
        fig, (ax,) = _figure(HEIGHT_IN, "CMRR and PSRR against frequency, output held at vdd/2",
                             _conditions_text(first.corner, first.temp, first.conditions))
        for k, c in enumerate(cs):
            color = _color(c.dut, k)
            fcm = c.marks.get("fcm")
            for label, ls in (("CMRR", "-"), ("PSRR", "--")):
                unit, y = _series(c, label, where)
                text = f"{_label(c.dut)} {label}"
                if fcm is not None:
                    text += f" ({_value_at(c.x, y, fcm):.1f} {unit} at {_si(fcm, 'Hz')})"
                ax.semilogx(c.x, y, color=color, ls=ls, lw=1.4, label=text)
        fcms = sorted({c.marks["fcm"] for c in cs if "fcm" in c.marks})
        for fcm in fcms:
            ax.axvline(fcm, color="0.45", lw=0.8, ls=":")
        ax.set_ylabel("dB", fontsize=LABEL_PT)
        ax.set_xlabel(_axis_label(first.x_label, first.x_unit), fontsize=LABEL_PT)
        _legend(ax, "lower left")
        return _save(fig, out)


def plot_cmrr_temperature(curves: Sequence[Curve], out: Path) -> Path:
    """CMRR (dB) at the CMRR frequency against temperature at one corner, both OTAs."""
    where = "plot_cmrr_temperature"
    cs = _curves(curves, "cmrr_temp", where, same_temp=False)
    out = _out(out, where)
    first = cs[0]
    fcm = first.conditions.get("cmrr_frequency")
    at = f" at {_si(float(fcm), 'Hz')}" if _number(fcm) else ""
    conditions = {k: v for k, v in first.conditions.items() if k != "cmrr_frequency"}
    with _drawing():
        fig, (ax,) = _figure(HEIGHT_IN, f"CMRR{at} against temperature, corner {first.corner}, both OTAs",
                             _conditions_text(None, None, conditions))
        for k, c in enumerate(cs):
            unit, y = _series(c, "CMRR", where)
            ax.plot(c.x, y, "o-", color=_color(c.dut, k), lw=1.4, ms=3.5,
                    label=f"{_label(c.dut)}: {min(y):.1f} .. {max(y):.1f} {unit}")
        ax.set_ylabel("CMRR (dB)", fontsize=LABEL_PT)
        ax.set_xlabel(_axis_label(first.x_label, first.x_unit), fontsize=LABEL_PT)
        _legend(ax)
        return _save(fig, out)


def _mc_samples(figures: Sequence[Figure], prefix: str) -> list[Figure]:
    return [f for f in figures if f.figure == prefix + MC_FIGURE and f.seed is not None]


def plot_cmrr_histogram(figures: Sequence[Figure], out: Path, limit: float | None = None,
                        conditions: Mapping[str, object] | None = None) -> Path:
    """Histogram of the CMRR of each mismatch sample (figures cmrr_50hz_mc and
    twin_cmrr_50hz_mc, dB) at one point, both OTAs on shared 2 dB bins, with the median
    row's limit (`limit`, dB; default the spec's cmrr_median_mc) and each OTA's median
    (its cmrr_50hz_median figure, or the samples' median where there is none).  Samples
    of more than one corner, temperature or view are refused: a point's statistics are
    never pooled with another's (ota_plots picks the point).  The title names the point;
    `conditions` (a curve's: supply, reference current) are stated with it."""
    where = "plot_cmrr_histogram"
    if isinstance(figures, (str, bytes)) or not isinstance(figures, Sequence) \
            or not all(isinstance(f, Figure) for f in figures):
        raise ParameterError(f"{where}: figures must be a list of Figure, got {figures!r}")
    out = _out(out, where)
    if limit is None:
        limit = mc_limit()
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise ParameterError(f"{where}: limit must be a number of dB, got {limit!r}")
    per_dut = {dut: _mc_samples(figures, prefix) for dut, prefix in (("comp", ""), ("twin", "twin_"))}
    per_dut = {d: s for d, s in per_dut.items() if s}
    if not per_dut:
        raise ParameterError(f"{where}: no {MC_FIGURE} or twin_{MC_FIGURE} figures (Monte Carlo samples)")
    every = [f for s in per_dut.values() for f in s]
    points = sorted({(f.corner, f.temp, f.view) for f in every}, key=str)
    if len(points) > 1:
        raise ParameterError(f"{where}: the samples are at more than one corner, temperature or view: {points}")
    corner, temp, view = points[0]
    seeds = sorted({f.seed for f in every})
    values = [f.value for f in every]
    lo, hi = math.floor(min(values) / 2) * 2, math.ceil(max(values) / 2) * 2
    width = 2.0 if hi - lo <= 120 else 5.0
    bins = [lo + width * k for k in range(max(1, math.ceil((hi - lo) / width)) + 1)]
    cond = dict(conditions or {})
    cond["view"] = view
    with _drawing():
        runs = max(len(s) for s in per_dut.values())
        # the point in the title: the samples of one corner and temperature, both OTAs (legend)
        fig, (ax,) = _figure(HEIGHT_IN, f"CMRR at 50 Hz, {corner} {_temp_text(temp)}: {runs} mismatch runs "
                                        f"(seeds {seeds[0]} .. {seeds[-1]})",
                             _conditions_text(corner, temp, cond))
        for k, (dut, samples) in enumerate(sorted(per_dut.items(), key=lambda kv: _dut_key(kv[0]))):
            color = _color(dut, k)
            prefix = "" if dut == "comp" else "twin_"
            given = [f.value for f in figures if f.figure == prefix + MC_MEDIAN and f.seed is None
                     and (f.corner, f.temp, f.view) == (corner, temp, view)]
            median = given[0] if given else statistics.median(f.value for f in samples)
            ax.hist([f.value for f in samples], bins=bins, color=color, alpha=0.55, edgecolor=color, lw=0.8,
                    label=f"{_label(dut)}: {len(samples)} runs, median {median:.1f} dB")
            ax.axvline(median, color=color, lw=1.6, ls="--")
        ax.axvline(limit, color=LIMIT_COLOR, lw=1.8, label=f"limit on the median: {limit:g} dB")
        ax.set_xlabel("CMRR at 50 Hz (dB)", fontsize=LABEL_PT)
        ax.set_ylabel("runs", fontsize=LABEL_PT)
        ax.yaxis.get_major_locator().set_params(integer=True)
        _legend(ax, "upper left")
        return _save(fig, out)


def _pick(curve: Curve, wanted: Sequence[str], where: str, *, unit_prefix: str = "") -> str:
    """The series a plot draws: the first of `wanted` the curve has, else its first series
    whose unit starts with `unit_prefix`, else its first series."""
    if not curve.series:
        raise ParameterError(f"{where}: curve {curve.file_name()} has no series")
    for label in wanted:
        if label in curve.series:
            return label
    return next((lb for lb, (u, _) in curve.series.items() if unit_prefix and u.startswith(unit_prefix)),
                next(iter(curve.series)))


def _spans(values: Sequence[float]) -> bool:
    return bool(values) and min(values) > 0 and max(values) / min(values) > 100


def _plot_one_series(curves: Sequence[Curve], out: Path, name: str, title: str, where: str,
                     wanted: Sequence[str], legend: Callable[[Curve], str], *, log_y: bool = False,
                     unit_prefix: str = "", stems: bool = False,
                     decorate: Callable[..., None] | None = None) -> Path:
    """One series of each curve (see _pick) against its x, both OTAs.  Log axes where the
    values are positive and span more than two decades (x only in Hz), or for any positive
    y with `log_y` (a density); an SI prefix on a linear one.  `stems` draws each point as
    a line from the axis' floor (a spectrum's bins), the OTAs side by side.  `legend`
    names a curve's figures (its marks); `decorate(ax, curve, color, x_scale)` adds its own
    marks."""
    cs = _curves(curves, name, where)
    out = _out(out, where)
    first = cs[0]
    chosen = [(c, _pick(c, wanted, where, unit_prefix=unit_prefix)) for c in cs]
    unit = first.series[chosen[0][1]][0]
    other = sorted({c.series[lb][0] for c, lb in chosen} - {unit})
    if other:
        raise ParameterError(f"{where}: the curves' series are in {unit} and {', '.join(other)}; one axis shows one")
    xs = [v for c in cs for v in c.x]
    ys = [v for c, lb in chosen for v in c.series[lb][1]]
    log_x = _spans(xs) and first.x_unit == "Hz"
    log_y = not _plain(unit) and bool(ys) and min(ys) > 0 and (log_y or _spans(ys))
    x_scale, x_unit = (1.0, first.x_unit) if log_x else _axis_scale(xs, first.x_unit)
    y_scale, y_unit = _axis_scale(ys, unit)
    with _drawing():
        fig, (ax,) = _figure(HEIGHT_IN, title, _conditions_text(first.corner, first.temp, first.conditions))
        floor = min(ys) / y_scale
        if stems and unit.startswith("dB"):
            # an empty bin written as -300 dBc would squeeze the harmonics into a line
            floor = max(floor, max(ys) - SPECTRUM_DB)
        for k, (c, label) in enumerate(chosen):
            color = _color(c.dut, k)
            x = [v / x_scale for v in c.x]
            y = [v / y_scale for v in c.series[label][1]]
            text = legend(c)
            if stems:
                step = min((b - a for a, b in zip(x, x[1:])), default=1.0)
                x = [v + (k - (len(chosen) - 1) / 2) * 0.18 * step for v in x]
                y = [max(v, floor) for v in y]
                ax.vlines(x, floor - 10, y, color=color, lw=1.6)
                ax.plot(x, y, "o", ms=3.5, color=color, label=text)
            else:
                ax.plot(x, y, lw=1.4, color=color, label=text)
            if decorate:
                decorate(ax, c, color, x_scale)
        if stems:
            ax.set_ylim(bottom=floor - 10)
        if log_x:
            ax.set_xscale("log")
        if log_y:
            ax.set_yscale("log")
        ax.set_xlabel(_axis_label(first.x_label, x_unit), fontsize=LABEL_PT)
        ax.set_ylabel(_axis_label(chosen[0][1], y_unit), fontsize=LABEL_PT)
        _legend(ax)
        return _save(fig, out)


def _marks_text(c: Curve, shown: Sequence[tuple[str, str, str]]) -> str:
    """The DUT's name and those of its marks `shown` (name, words, unit) it has."""
    parts = [f"{words} {_si(c.marks[m], unit)}" for m, words, unit in shown if m in c.marks]
    return _label(c.dut) + (": " + ", ".join(parts) if parts else "")


def plot_gm(curves: Sequence[Curve], out: Path) -> Path:
    """Gm against the differential input (gm_vd curves: series Gm), output held, both OTAs;
    the range where Gm stays near its peak (marks vd_low, vd_high) dotted, and the peak and
    the range's width in the legend."""
    def decorate(ax, c: Curve, color: str, x_scale: float) -> None:
        for m in ("vd_low", "vd_high"):
            if m in c.marks:
                ax.axvline(c.marks[m] / x_scale, color=color, lw=0.8, ls=":")

    return _plot_one_series(
        curves, out, "gm_vd", "Gm against differential input, output held, both OTAs", "plot_gm", ("Gm",),
        lambda c: _marks_text(c, (("gm_peak", "peak", "S"), ("gm_linear_range", "range", "V"))),
        decorate=decorate)


def plot_noise(curves: Sequence[Curve], out: Path) -> Path:
    """The input-referred noise density against frequency (noise curves: series
    input-referred), both OTAs, log-log; the integration band (marks band_lo, band_hi)
    shaded and each OTA's rms noise over it (mark vn_in_rms) in the legend."""
    def decorate(ax, c: Curve, color: str, x_scale: float) -> None:
        if "band_lo" in c.marks and "band_hi" in c.marks and not ax.patches:
            ax.axvspan(c.marks["band_lo"] / x_scale, c.marks["band_hi"] / x_scale, color="0.92", zorder=0,
                       label=f"band {_si(c.marks['band_lo'], 'Hz')} .. {_si(c.marks['band_hi'], 'Hz')}")

    return _plot_one_series(
        curves, out, "noise", "Input-referred noise density, both OTAs", "plot_noise", ("input-referred",),
        lambda c: _label(c.dut) + (f": {_si(c.marks['vn_in_rms'], 'Vrms')} over the band" if "vn_in_rms" in c.marks
                                   else ""), log_y=True, decorate=decorate)


def plot_fft(curves: Sequence[Curve], out: Path) -> Path:
    """The FFT spectrum of the buffered sine (fft curves: the series in dB relative to the
    fundamental), each harmonic a stem, both OTAs side by side; each THD (mark thd, a
    ratio) in the legend in %."""
    def legend(c: Curve) -> str:
        return _label(c.dut) + (f": THD {100 * c.marks['thd']:.3g} %" if "thd" in c.marks else "")

    return _plot_one_series(
        curves, out, "fft", "Output spectrum of the buffered sine by FFT, both OTAs", "plot_fft", ("relative",),
        legend, unit_prefix="dB", stems=True)


# ---------------------------------------------------------------------------------------
# every plot of a run


def mc_limit() -> float:
    """The limit of the median CMRR row (dB), from spec/ota_sym.yaml."""
    row = load_spec(SPEC_FILE).row(MC_ROW)
    if row.min is None:
        raise ParameterError(f"{SPEC_FILE}: row {MC_ROW} has no minimum to mark")
    return row.min


def _one_view(curves: list[Curve]) -> list[Curve]:
    """The curves of the preferred view (post before pre; a curve that names none goes with
    any), one per name, DUT, corner and temperature."""
    views = {c.conditions.get("view") for c in curves} - {None}
    view = next((v for v in VIEW_ORDER if v in views), min(views, default=None))
    kept: dict[tuple, Curve] = {}
    for c in curves:
        if c.conditions.get("view") in (view, None):
            kept.setdefault((c.name, c.dut, c.corner, c.temp), c)
    return list(kept.values())


def _at_typical(curves: list[Curve]) -> list[Curve]:
    """The curves at tt 27 C, or else at the first corner and temperature there are."""
    points = sorted({(c.corner, c.temp) for c in curves}, key=_point_key)
    point = TYPICAL if TYPICAL in points else points[0]
    return [c for c in curves if (c.corner, c.temp) == point]


def _point_key(point: tuple[str, float]) -> tuple:
    corner, temp = point
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner, temp)


def mc_histogram_point(figures: Sequence[Figure]) -> tuple[str, str, float] | None:
    """The (view, corner, temperature) whose Monte Carlo samples the histogram draws: the
    preferred view (post before pre), at tt 27 C, else the first point there is (in the
    corners' order); None without samples."""
    samples = _mc_samples(figures, "") + _mc_samples(figures, "twin_")
    if not samples:
        return None
    views = {f.view for f in samples}
    view = next((v for v in VIEW_ORDER if v in views), min(views))
    points = sorted({(f.corner, f.temp) for f in samples if f.view == view}, key=_point_key)
    corner, temp = next((p for p in points if p[0] == TYPICAL[0] and math.isclose(p[1], TYPICAL[1])), points[0])
    return view, corner, temp


def ota_plots(run_folder: Path, figures: list[Figure], out_dir: Path, name: str) -> list[Path]:
    """Every plot the curves under `run_folder` (searched recursively) and the Monte Carlo
    `figures` have data for, as out_dir/<name>_<plot>.png; a plot without data is skipped.

        loop_gain, cmrr_psrr_f, gm_vd, noise, fft   at tt 27 C (else the first point there is)
        cmrr_temp_<corner>                          one per corner of the sweep
        cmrr_mc                                     the Monte Carlo histogram at tt 27 C (else
                                                    the first point with samples)

    Where a run has curves of both views, the post-layout ones are drawn."""
    where = "ota_plots"
    if not isinstance(run_folder, (str, Path)) or not Path(run_folder).is_dir():
        raise ParameterError(f"{where}: run_folder {run_folder!r} is not a folder")
    if not isinstance(out_dir, (str, Path)):
        raise ParameterError(f"{where}: out_dir must be a path, got {out_dir!r}")
    if not isinstance(name, str) or not name or "/" in name or "\\" in name:
        raise ParameterError(f"{where}: name must be a file-name stem, got {name!r}")
    if isinstance(figures, (str, bytes)) or not isinstance(figures, Sequence) \
            or not all(isinstance(f, Figure) for f in figures):
        raise ParameterError(f"{where}: figures must be a list of Figure, got {type(figures).__name__}")
    out_dir = Path(out_dir)
    curves = _one_view(find_curves(Path(run_folder)))
    by_name: dict[str, list[Curve]] = {}
    for c in curves:
        by_name.setdefault(c.name, []).append(c)
    made: list[Path] = []

    def draw(plot: str, fn: Callable[..., Path], data, **kw) -> None:
        made.append(fn(data, out_dir / f"{name}_{plot}.png", **kw))

    for curve, fn in (("loop_gain", plot_loop_gain), ("cmrr_psrr_f", plot_cmrr_psrr_frequency)):
        if curve in by_name:
            draw(curve, fn, _at_typical(by_name[curve]))
    sweeps = by_name.get("cmrr_temp", [])
    for corner in sorted({c.corner for c in sweeps}, key=lambda k: _point_key((k, 0.0))):
        draw(f"cmrr_temp_{corner}", plot_cmrr_temperature, [c for c in sweeps if c.corner == corner])
    point = mc_histogram_point(figures)
    if point is not None:
        # one point's samples (the Monte Carlo runs at every point of its set: samples of
        # different points are never pooled into one picture)
        view, corner, temp = point
        chosen = [f for f in figures if f.view == view and f.corner == corner and math.isclose(f.temp, temp)]
        # the supply and bias the samples ran under: a cmrr curve of the same point states them
        same = [c for c in by_name.get("cmrr_psrr_f", []) if c.corner == corner and math.isclose(c.temp, temp)]
        conditions = {k: v for k, v in same[0].conditions.items() if k not in ("view", "rc")} if same else None
        draw("cmrr_mc", plot_cmrr_histogram, chosen, conditions=conditions)
    for curve, fn in (("gm_vd", plot_gm), ("noise", plot_noise), ("fft", plot_fft)):
        if curve in by_name:
            draw(curve, fn, _at_typical(by_name[curve]))
    return made
