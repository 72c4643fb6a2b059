"""Input-referred noise of the symmetric OTA and its twin (benches/ota_sym/noise.spice).

The deck runs the OTA open loop with its output biased at mid-supply by a loop closed only
at DC (gain.spice's 1 GH and 1 F), no load on OUT, and the noise source on INP.  Per
temperature it prints ngspice's input-referred integral over the spec's band (0.5 .. 500
Hz, from a `noise` run over that band alone), the output integral over it, spot densities
and the gain at 10 Hz, and the spectrum from 0.1 Hz to 10 kHz (20 points a decade): output
and input-referred densities from `noise`, and |v(out)| per volt on INP from an `ac` sweep
on the same points.

Python's independent checks of ngspice's input-referred integral:
  vn_check_out_over_gain  the output density divided by the ac gain point by point,
                 squared and integrated over the band (power law between points, as ngspice
                 integrates; the band's ends interpolated the same way): exact whatever the
                 gain's shape, and it uses neither ngspice's referral nor its integral
  vn_check_flat_gain  ngspice's output integral over the band divided by the gain at 10 Hz:
                 right only where the gain is flat over the band.  It is here: with nothing
                 on OUT the output pole lies near 50 kHz, and the bias loop's inductor loads
                 OUT by under 1 % at 0.5 Hz (the gain moves 0.7 % over the band at tt 27 C)
  vn_hand        avidcells/hand/ota_sym.py's estimate (thermal 4kT gamma gm and the kit's
                 BSIM4 unified flicker model per device, referred through gm_in or Gm): a
                 tt estimate at the run's temperature whatever the corner, since the hand has
                 the kit's typical constants only.

Figures (SI; the twin's with the prefix twin_), per corner and temperature:
  vn_in_rms (V rms, 0.5 .. 500 Hz), vn_in_1hz, vn_in_10hz, vn_in_100hz, vn_in_1khz
  (V/sqrt(Hz)), vn_check_out_over_gain, vn_check_flat_gain, vn_hand (V rms).
Curve `noise` (curves.py) per DUT and temperature, beside the run: x frequency (Hz), series
input-referred and output (V/sqrt(Hz)) and |A| (V/V), marks the band, vn_in_rms and the
spot densities.  `noise_problems` holds the figures against their checks.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from dataclasses import dataclass

from ..errors import ParameterError, ToolError
from ..hand import ota_sym as hand
from ..spec import Figure
from .curves import Curve, write_curve
from .ota_sym import DUTS, _by_temp, _Context, _corner, _curve_points, _Dut, _run, _temps, curve_conditions

DECK = "noise"
CURVE = "noise"
BAND = hand.NOISE_BAND                    # Hz, the spec's input_noise row
SPOTS = (("vn_in_1hz", 1.0), ("vn_in_10hz", 10.0), ("vn_in_100hz", 100.0), ("vn_in_1khz", 1000.0))
SERIES_IN, SERIES_OUT, SERIES_GAIN = "input-referred", "output", "|A|"
FIGURES = ("vn_in_rms",) + tuple(name for name, _ in SPOTS) + (
    "vn_check_out_over_gain", "vn_check_flat_gain", "vn_hand")
# The point-by-point check integrates what ngspice integrates, on another grid: at 20
# points a decade the two agree to 1e-4; a gain off by any factor that matters is far out.
CHECK_TOLERANCE = 0.01
# The gain moves 0.7 % over the band at tt 27 C (the inductor's loading at the low end,
# the output pole at the high end), and the flat form agrees within 0.05 % at every
# corner and temperature.
FLAT_TOLERANCE = 0.02
HAND_FACTOR = 2.0
# A spot density is read at a point of the spectrum's grid, not between points.
GRID_MATCH = 1e-4
# Both come from the same vector, printed alike.
SAME_VALUE = 1e-6


# ---------------------------------------------------------------------------------------
# the arithmetic


@dataclass(frozen=True)
class Spectrum:
    """One DUT's noise spectrum at one temperature: f (Hz, rising), the output and
    input-referred densities (V/sqrt(Hz)) and the ac gain |v(out)/v(inp)| (V/V)."""

    f: tuple[float, ...]
    vn_out: tuple[float, ...]
    vn_in: tuple[float, ...]
    gain: tuple[float, ...]

    def __post_init__(self) -> None:
        n = len(self.f)
        if n < 2 or any(len(s) != n for s in (self.vn_out, self.vn_in, self.gain)):
            raise ParameterError(f"a spectrum needs at least two points and as many values in each series, got "
                                 f"{n} frequencies and {len(self.vn_out)}, {len(self.vn_in)}, {len(self.gain)} values")
        if any(not (v > 0 and math.isfinite(v)) for s in (self.f, self.vn_out, self.vn_in, self.gain) for v in s):
            raise ParameterError("a spectrum's frequencies, densities and gains must be finite and > 0")
        if any(b <= a for a, b in zip(self.f, self.f[1:])):
            raise ParameterError("a spectrum's frequencies must rise")

    def at(self, f: float) -> int:
        """The index of the grid point at f; ToolError if f is not on the grid."""
        for i, x in enumerate(self.f):
            if math.isclose(x, f, rel_tol=GRID_MATCH):
                return i
        raise ToolError(f"the spectrum ({self.f[0]:g} .. {self.f[-1]:g} Hz) has no point at {f:g} Hz")


def band_power(f: Sequence[float], density: Sequence[float], band: tuple[float, float] = BAND) -> float:
    """The integral over `band` of density^2 (density in X/sqrt(Hz): X^2), the density
    taken as a power law of f between points (ngspice's rule for its noise integrals), and
    the band's ends inside a segment interpolated on the same law."""
    lo, hi = band
    if not (len(f) == len(density) >= 2 and 0 < lo < hi):
        raise ParameterError(f"band_power needs matching points (>= 2) and a band 0 < low < high, got "
                             f"{len(f)} and {len(density)} points, band {band!r}")
    if lo < f[0] * (1 - GRID_MATCH) or hi > f[-1] * (1 + GRID_MATCH):
        raise ParameterError(f"the band {lo:g} .. {hi:g} Hz reaches outside the points {f[0]:g} .. {f[-1]:g} Hz")
    total = 0.0
    for f1, f2, d1, d2 in zip(f, f[1:], density, density[1:]):
        u, v = max(f1, lo), min(f2, hi)
        if v <= u:
            continue
        s1, s2 = d1 * d1, d2 * d2
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if math.isclose(slope, -1.0, abs_tol=1e-9):
            total += s1 * f1 * math.log(v / u)
        else:
            total += s1 * f1 / (slope + 1) * ((v / f1) ** (slope + 1) - (u / f1) ** (slope + 1))
    return total


def out_over_gain_rms(spectrum: Spectrum, band: tuple[float, float] = BAND) -> float:
    """The output noise divided by the gain at each point, integrated over `band` (V rms):
    the input-referred integral formed without ngspice's referral or integral."""
    ratio = [o / g for o, g in zip(spectrum.vn_out, spectrum.gain)]
    return math.sqrt(band_power(spectrum.f, ratio, band))


def spectrum_from_curve(curve: Curve) -> Spectrum:
    """The spectrum a `noise` curve holds (read_curve's)."""
    if curve.name != CURVE:
        raise ParameterError(f"curve {curve.name} is not a {CURVE} curve")
    missing = [s for s in (SERIES_IN, SERIES_OUT, SERIES_GAIN) if s not in curve.series]
    if missing:
        raise ParameterError(f"curve {curve.file_name()} lacks the series {', '.join(missing)}")
    return Spectrum(tuple(curve.x), tuple(curve.series[SERIES_OUT][1]), tuple(curve.series[SERIES_IN][1]),
                    tuple(curve.series[SERIES_GAIN][1]))


def noise_problems(figures: Iterable[Figure]) -> list[str]:
    """Each DUT's noise figures (FIGURES) at each view, corner and temperature held against
    their checks: all present, finite and > 0; vn_in_rms within CHECK_TOLERANCE of
    vn_check_out_over_gain and FLAT_TOLERANCE of vn_check_flat_gain; and at the hand's
    corner (tt) within HAND_FACTOR of vn_hand.  The problems found, one line each."""
    groups: dict[tuple, dict[str, float]] = {}
    for f in figures:
        for key, prefix in DUTS.items():
            if f.figure.startswith(prefix) and f.figure[len(prefix):] in FIGURES:
                groups.setdefault((key, f.view, f.corner, f.temp, f.rc), {})[f.figure[len(prefix):]] = f.value
    problems = []
    for (key, view, corner, temp, rc), v in sorted(groups.items(), key=lambda kv: tuple(map(str, kv[0]))):
        where = f"{key} {view} {corner}{' ' + rc if rc else ''} {temp:g} C"
        bad = [n for n in FIGURES if not (n in v and math.isfinite(v[n]) and v[n] > 0)]
        if bad:
            problems.append(f"{where}: {', '.join(bad)} missing, not finite or not > 0")
            continue
        rms = v["vn_in_rms"]

        def near(name: str, tolerance: float) -> None:
            if abs(rms / v[name] - 1) > tolerance:
                problems.append(f"{where}: vn_in_rms {rms:.6g} V against {name} {v[name]:.6g} V "
                                f"(ratio {rms / v[name]:.4f}, allowed 1 +- {tolerance:g})")

        near("vn_check_out_over_gain", CHECK_TOLERANCE)
        near("vn_check_flat_gain", FLAT_TOLERANCE)
        if corner == hand.HAND_CORNER and not 1 / HAND_FACTOR <= rms / v["vn_hand"] <= HAND_FACTOR:
            problems.append(f"{where}: vn_in_rms {rms:.6g} V against vn_hand {v['vn_hand']:.6g} V "
                            f"(ratio {rms / v['vn_hand']:.3f}, allowed within a factor of {HAND_FACTOR:g})")
    return problems


# ---------------------------------------------------------------------------------------
# the run


def _one_line(e: ToolError) -> str:
    # the runner's message heads a list of ngspice's error lines and the log's tail: its
    # first line with the first error line it introduces says what failed and where
    lines = [line.strip() for line in str(e).splitlines() if line.strip()]
    head = lines[0] if lines else "ngspice failed"
    return f"{head} {lines[1]}" if head.endswith(":") and len(lines) > 1 else head


def run_noise(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], *,
              sizes: hand.OtaSizes) -> list[Figure]:
    """The noise deck on one DUT at `corner` over `temps` (C, looped in one ngspice
    process): its figures (FIGURES, with the DUT's prefix), and the `noise` curve of each
    temperature written beside the run.  `ctx` and `dut` come from ota_sym.bench_context;
    `sizes` are the DUT's (the hand estimate vn_hand needs them; the DUT is only a netlist).
    Raises ParameterError on bad input before any run, and a one-line ToolError when
    ngspice fails or prints less than asked."""
    if not isinstance(ctx, _Context) or not isinstance(dut, _Dut):
        raise ParameterError("run_noise takes the context and a DUT from ota_sym.bench_context")
    if not isinstance(sizes, hand.OtaSizes):
        raise ParameterError(f"sizes must be the DUT's hand.OtaSizes, got {type(sizes).__name__}")
    corner = _corner(ctx.kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("temps: the noise bench needs at least one temperature")
    try:
        result = _run(ctx, dut, DECK, corner, temps)
    except ToolError as e:
        raise ToolError(_one_line(e)) from None
    where = f"{DECK}.spice in {result.run_dir}"
    rec = _by_temp(result, temps, ("band_lo", "band_hi", "vn_in_rms", "vn_out_rms", "gain_10hz")
                   + tuple(name for name, _ in SPOTS), where)
    points = _curve_points(result, temps, ("vn_out", "vn_in", "gain"), where)

    figures: list[Figure] = []
    for t in temps:
        r = rec[t]
        if not (math.isclose(r["band_lo"], BAND[0], rel_tol=SAME_VALUE)
                and math.isclose(r["band_hi"], BAND[1], rel_tol=SAME_VALUE)):
            raise ToolError(f"{where}: the deck integrates over {r['band_lo']:g} .. {r['band_hi']:g} Hz at {t:g} C, "
                            f"the figure's band is {BAND[0]:g} .. {BAND[1]:g} Hz")
        pts = points[t]
        try:
            spectrum = Spectrum(*(tuple(p[k] for p in pts) for k in ("f", "vn_out", "vn_in", "gain")))
            for name, f in SPOTS + (("gain_10hz", 10.0),):
                i = spectrum.at(f)
                value = spectrum.gain[i] if name == "gain_10hz" else spectrum.vn_in[i]
                if not math.isclose(r[name], value, rel_tol=SAME_VALUE):
                    raise ToolError(f"{name} {r[name]:.6g} is not the spectrum's {value:.6g} at {f:g} Hz")
            check = out_over_gain_rms(spectrum)
        except (ParameterError, ToolError) as e:
            raise ToolError(f"{where} at {t:g} C: {e}") from None
        h = hand.predict(ctx.kit, sizes, compensated=dut.key == "comp", iref=ctx.iref, vdd=ctx.supply, vcm=ctx.vcm,
                         cl=ctx.load, temp=t)
        values = {"vn_in_rms": r["vn_in_rms"], **{name: r[name] for name, _ in SPOTS},
                  "vn_check_out_over_gain": check, "vn_check_flat_gain": r["vn_out_rms"] / r["gain_10hz"],
                  "vn_hand": hand.input_noise(ctx.kit, h).rms(BAND)}
        figures += [Figure(dut.prefix + name, values[name], ctx.view, corner, t, ctx.rc) for name in FIGURES]
        write_curve(result.run_dir, Curve(
            CURVE, dut.key, corner, t, "frequency", "Hz", spectrum.f,
            {SERIES_IN: ("V/sqrt(Hz)", spectrum.vn_in), SERIES_OUT: ("V/sqrt(Hz)", spectrum.vn_out),
             SERIES_GAIN: ("V/V", spectrum.gain)},
            {"band_lo": BAND[0], "band_hi": BAND[1], "vn_in_rms": r["vn_in_rms"],
             **{name: r[name] for name, _ in SPOTS}},
            curve_conditions(ctx, connection="open loop, OUT at mid-supply by a loop closed at DC only "
                                             "(1 GH from OUT to INN, 1 F from INN to ground)",
                             load="none on OUT", noise_source="INP")))
    return figures
