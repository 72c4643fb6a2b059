"""Distortion and linear ranges of the symmetric OTA and its twin (benches/ota_sym/thd.spice
and linrange.spice).

THD (thd.spice), buffer connection, cl on OUT, a 50 Hz sine on INP about vcm at each
amplitude (Vpp, default 0.1, 0.5 and 1), three periods from the operating point: the first
settles, the second is a check, the third is the window (one whole period, rectangular,
so no taper).  Three methods on the same window:
  own FFT      numpy's rfft of the deck's linearized samples (nper a period, uniform):
               THD = sqrt(sum of harmonics 2..9 squared) / harmonic 1 (HARMONICS)
  fourier      ngspice's `fourier 50 v(out)`, parsed from its printout: the last period of
               the transient, interpolated linearly onto 200 points, harmonics 0..9 (its
               defaults nfreqs = 10, gridsize 200, polydegree 1), THD over 2..9 as here
  static       the buffer's DC transfer curve (a DC sweep of INP, OUT on INN), the sine
               evaluated through it at the window's sample phases, then the own FFT: the
               distortion a curve without memory gives.  It holds where the distortion is
               static: at 50 Hz the current into cl needs a differential input of only
               (f/ugf) ~ 1e-3 of the swing, in quadrature, and the internal poles (0.3 MHz
               and up) lie far above the 9th harmonic, so the harmonics are the static
               curve's.  It does not hold where the buffer leaves its linear range: above
               ~2.07 V of input the DC curve snaps to ~2.65 V (the input pair's tail out of
               headroom), while the transient at 1 Vpp, which spends ~2 ms a period up
               there, tops out near 2.05..2.09 V: at 1 Vpp the static THD (~0.3) says
               nothing about the transient's (5..7 %)
The floor: a linear RC of the buffer's own time constant on INP (REF) goes through the
same steps, window and both methods; its THD (the larger of the two methods') is the
floor that a figure is held against.

Linear ranges (linrange.spice):
  output_range    buffer, DC sweep of INP over 0..vdd, gain dVout/dVin by central
                  differences: the span of input around vcm where |gain - 1| <= 1 %
                  (GAIN_ERROR), and output_low/output_high, the outputs at its ends (V)
  gm_linear_range output held at vdd/2, differential DC sweep of +-0.5 V about vcm, Gm(vd)
                  by central differences: the differential span around 0 where Gm stays
                  within 10 % of its peak (GM_DROP) (V, the full span)
Their estimates, from the operating point the deck prints (output held, inputs at vcm):
  output_range_est  the output devices' saturation (out >= |vdsat| of the output NMOS,
                  out <= vdd - |vdsat| of the output PMOS), the input pair's common-mode
                  range (its tail and the device itself in saturation: the gate may move
                  by (1 + gmbs/gm) times the headroom |vds| - |vdsat| that the operating
                  point leaves, the source following it by 1/(1 + gmbs/gm) through the body
                  effect) and, where the cell has one, the compensation pair's: its gate VC
                  follows vdd - vcm (the extractor's gain of -1), so its tail runs out of
                  headroom at the low end
  gm_linear_range_est  the smaller of two limits:
      _pair_est   square law (the pair's Vdmax relations): dI = (beta/2) vd sqrt(4 I/beta -
                  vd^2) with I the tail current switches fully at Vdmax = sqrt(2 I/beta);
                  Gm(vd)/Gm(0) = (1 - 2 x^2)/sqrt(1 - x^2), x = vd/(2 Vov), falls by 10 % at
                  x = 0.255, i.e. vd = 0.360 Vdmax; Vov = 2/(gm/Id) from the input device's
                  simulated gm/Id.  Full span 1.02 Vov
      _load_est   the load mirrors starve: with the output held, iout = B (iY - iX), and
                  one load's current reaches zero when iout reaches twice an output
                  branch's bias current: |vd| = 2 I_branch/Gm, full span 4 I_branch/Gm.
                  The bleeders run the loads at a quarter of the node current, so this
                  comes first in both OTAs (and at half the span in the twin, whose Gm is
                  twice)

Figures (SI; THD as a fraction, the spec's "%" multiplies by 100; the twin's with the
prefix twin_), per corner and temperature, <a> the amplitude's tag (100mvpp, 500mvpp,
1vpp):
  thd_<a>, thd_fourier_<a>, thd_static_<a>, thd_prev_<a> (the own FFT over the period
  before the window: the settling check), thd_floor_<a>; thd = thd_500mvpp (the spec row's)
  output_range, output_low, output_high, output_range_est, output_low_est,
  output_high_est (V); gm_linear_range, gm_linear_range_est, gm_linear_range_pair_est,
  gm_linear_range_load_est (V); gm_peak (S)
Curves (curves.py) beside the runs: fft (the window's spectrum at 0.5 Vpp, harmonics 0..20),
buffer_dc (vout and gain against vin), gm_vd (Gm against vd).
`thd_problems` and `linrange_problems` hold the figures against their checks.
"""

from __future__ import annotations

import math
import numbers
import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ParameterError, ToolError
from ..spec import Figure
from .curves import Curve, write_curve
from .ngspice import fmt, parse_records
from .ota_sym import _by_temp, _Context, _corner, _Dut, _operating_points, _run, _temps, curve_conditions

THD_DECK = "thd"
LINRANGE_DECK = "linrange"
AMPLITUDES = (0.1, 0.5, 1.0)            # Vpp
ROW_VPP = 0.5                           # the spec row's amplitude: figure `thd`, curve `fft`
# Harmonics in the THD: ngspice's fourier computes harmonics 0..nfreqs-1 (nfreqs = 10 by
# default) and sums 2..nfreqs-1; the own FFT sums the same.
FOURIER_NFREQS = 10
HARMONICS = tuple(range(2, FOURIER_NFREQS))
# thd.spice runs the sine for three periods and analyses the last.
PERIODS = 3
FOURIER_NODES = ("v(out)", "v(ref)")
FFT_CURVE_HARMONICS = 20
# The deck's line of amplitudes, which run_thd writes with the ones it is asked for.
# fourier prints 6 significant digits
FOURIER_DIGITS_TOLERANCE = 1e-4
# A sample grid is uniform when each step is within this of T/nper: wrdata prints 9
# digits, 1e-10 s of a 60 ms time, 5e-6 of a 20 us step.
GRID_TOLERANCE = 1e-4

GAIN_ERROR = 0.01                       # the linear output range: |dVout/dVin - 1| <= 1 %
GM_DROP = 0.10                          # the Gm range: within 10 % of the peak

FACTOR = 2.0
# A THD within this factor of its floor is the solver's, not the circuit's: not compared.
FLOOR_MARGIN = 10.0
# The settled buffer repeats itself: the period before the window gives the same THD.
SETTLE_TOLERANCE = 0.05
# The static curve holds the whole distortion only while the static part dominates: under
# ~5 ppm of THD a dynamic residue of ~1 ppm shows (0.1 Vpp at ss -40 C: transient 1.2e-6,
# static 5e-7, the same with the DC solver's tolerances tightened 1000-fold), so the static
# check takes the smallest amplitude above this whose swing stays inside the linear output
# range (a clipping buffer has no static curve to speak of).
STATIC_FLOOR = 5e-6
GM_RANGE_MAX = 2.0                      # V: a Gm range beyond this is no pair's
# The square law's 10 % point, x = vd/(2 Vov): (1 - 2x^2)/sqrt(1 - x^2) = 1 - GM_DROP.
_R = 1 - GM_DROP
SQUARE_LAW_X10 = math.sqrt(((4 - _R**2) - math.sqrt((4 - _R**2) ** 2 - 16 * (1 - _R**2))) / 8)


# ---------------------------------------------------------------------------------------
# the arithmetic (plain functions, so that tests can plant faults into their inputs)


def vpp_tag(vpp: float) -> str:
    """The figure suffix of an amplitude: 0.1 -> 100mvpp, 0.5 -> 500mvpp, 1 -> 1vpp."""
    mv = round(vpp * 1000)
    return f"{mv // 1000}vpp" if mv % 1000 == 0 else f"{mv}mvpp"


def harmonic_magnitudes(samples: Sequence[float], periods: int = 1) -> np.ndarray:
    """Amplitudes of the harmonics 0, 1, 2, ... of uniform `samples` that span `periods`
    whole periods (the first sample at the window's start, none at its end): harmonic h
    falls on bin h x periods of the rectangular window."""
    x = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(x)) / len(x)
    # a sine's amplitude is split between its bin and its mirror; the Nyquist bin has none
    spectrum[1:(len(x) + 1) // 2] *= 2
    return spectrum[::periods]


def thd_of(magnitudes: Sequence[float], harmonics: Sequence[int] = HARMONICS) -> float:
    """sqrt(sum of the given harmonics squared) / the fundamental."""
    m = np.asarray(magnitudes, dtype=float)
    if len(m) <= max(harmonics) or not m[1] > 0:
        raise ToolError(f"a spectrum of {len(m)} harmonics with fundamental {m[1] if len(m) > 1 else None} "
                        f"has no THD over harmonics {harmonics[0]}..{harmonics[-1]}")
    return float(math.sqrt(sum(m[h] ** 2 for h in harmonics)) / m[1])


def static_samples(vin: Sequence[float], vout: Sequence[float], vcm: float, vpp: float, n: int,
                   where: str = "the static curve") -> np.ndarray:
    """The sine vcm + vpp/2 sin(2 pi k/n), k = 0..n-1, through the static curve vout(vin)
    (linear between its points: the error goes with the curve's curvature times the step
    squared, 1e-3 of the second harmonic itself at 2 mV steps and 0.1 Vpp)."""
    vin = np.asarray(vin, dtype=float)
    lo, hi = vcm - vpp / 2, vcm + vpp / 2
    if vin[0] > lo or vin[-1] < hi:
        raise ToolError(f"{where} spans {vin[0]:.4g} .. {vin[-1]:.4g} V, not the sine's {lo:.4g} .. {hi:.4g} V")
    phase = 2 * math.pi * np.arange(n) / n
    return np.interp(vcm + vpp / 2 * np.sin(phase), vin, np.asarray(vout, dtype=float))


def span_around(x: Sequence[float], y: Sequence[float], limit: float, x0: float) -> tuple[float, float]:
    """The interval of x around x0 where y >= limit, each end where y crosses the limit
    (linear between the points), or the sweep's end where it never does.  (nan, nan)
    where y is below the limit at the point nearest x0."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    i = int(np.argmin(np.abs(x - x0)))
    if not y[i] >= limit:
        return math.nan, math.nan
    lo = i
    while lo > 0 and y[lo - 1] >= limit:
        lo -= 1
    hi = i
    while hi < len(x) - 1 and y[hi + 1] >= limit:
        hi += 1

    def cross(a: int, b: int) -> float:
        return float(x[a] + (limit - y[a]) * (x[b] - x[a]) / (y[b] - y[a]))

    return (cross(lo - 1, lo) if lo > 0 else float(x[0]),
            cross(hi, hi + 1) if hi < len(x) - 1 else float(x[-1]))


def square_law_gm_range(gm_id: float) -> float:
    """The full differential span (V) over which a square-law pair's Gm stays within GM_DROP
    of its value at balance, from the device's gm/Id (1/V): Vov = 2/(gm/Id)."""
    return 4 * SQUARE_LAW_X10 * 2 / gm_id


def load_gm_range(i_branch: float, gm: float) -> float:
    """The full differential span (V) at which a load mirror starves: |vd| = 2 I_branch/Gm
    each way, I_branch an output branch's bias current (A), Gm the OTA's (S)."""
    return 4 * i_branch / gm


# ---------------------------------------------------------------------------------------
# the checks


def thd_problems(v: Mapping[str, float], vpps: Sequence[float] = AMPLITUDES, vcm: float | None = None) -> list[str]:
    """One DUT's THD figures (names without the DUT's prefix) against their checks: the own
    FFT against fourier within FACTOR where either is FLOOR_MARGIN above the floor; the
    window against the period before (settled); THD rising with the amplitude; the static
    curve against the FFT at the smallest amplitude above STATIC_FLOOR that, given `vcm`,
    stays inside the point's linear output range.  The problems found."""
    problems = []
    order = sorted(vpps)
    for vpp in order:
        a = vpp_tag(vpp)
        own, four, prev, floor = v[f"thd_{a}"], v[f"thd_fourier_{a}"], v[f"thd_prev_{a}"], v[f"thd_floor_{a}"]
        values = (own, four, prev, floor, v[f"thd_static_{a}"])
        if not all(math.isfinite(x) and x >= 0 for x in values):
            problems.append(f"{a}: a THD figure is not a finite number >= 0: {values}")
            continue
        bar = FLOOR_MARGIN * floor
        if max(own, four) > bar and not (own > 0 and four > 0 and 1 / FACTOR <= own / four <= FACTOR):
            problems.append(f"{a}: own FFT {own:.4g} against fourier {four:.4g} (allowed a factor {FACTOR:g}; "
                            f"floor {floor:.3g})")
        if own > bar and not abs(prev / own - 1) <= SETTLE_TOLERANCE:
            problems.append(f"{a}: not settled: THD {own:.4g} in the window, {prev:.4g} a period before")
    own = [v[f"thd_{vpp_tag(x)}"] for x in order]
    if any(b <= a for a, b in zip(own, own[1:])):
        problems.append(f"THD does not rise with the amplitude: {dict(zip(map(vpp_tag, order), own))}")
    vpp = static_check_amplitude(v, order, vcm)
    if vpp is None:
        return problems      # no amplitude the static curve speaks for at this point
    a = vpp_tag(vpp)
    fft, static = v[f"thd_{a}"], v[f"thd_static_{a}"]
    if not (static > 0 and 1 / FACTOR <= static / fft <= FACTOR):
        problems.append(f"{a}: static {static:.4g} against FFT {fft:.4g} (allowed a factor {FACTOR:g})")
    return problems


def static_check_amplitude(v: Mapping[str, float], vpps: Sequence[float] = AMPLITUDES,
                           vcm: float | None = None) -> float | None:
    """The amplitude (Vpp) the static check takes at one point: the smallest whose THD lies
    above STATIC_FLOOR (and FLOOR_MARGIN times its floor) and, given `vcm` (the sine's
    centre) and the point's range figures, whose swing stays inside the linear output
    range; None when no amplitude qualifies (a buffer that clips at every amplitude whose
    distortion the static curve would show)."""
    low, high = v.get("output_low", -math.inf), v.get("output_high", math.inf)
    for x in sorted(vpps):
        a = vpp_tag(x)
        if v[f"thd_{a}"] < max(STATIC_FLOOR, FLOOR_MARGIN * v[f"thd_floor_{a}"]):
            continue
        if vcm is not None and not (vcm - x / 2 >= low and vcm + x / 2 <= high):
            continue
        return x
    return None


def linrange_problems(v: Mapping[str, float], supply: float) -> list[str]:
    """One DUT's range figures (names without prefix) against sense and their estimates."""
    problems = []
    lo, hi, span = v["output_low"], v["output_high"], v["output_range"]
    if not (0 <= lo < hi <= supply and math.isclose(span, hi - lo, abs_tol=1e-12)):
        problems.append(f"output range {lo:.4g} .. {hi:.4g} V (span {span:.4g}) is not inside 0 .. {supply:g} V")
    if not (v["output_range_est"] > 0 and span > 0 and 1 / FACTOR <= span / v["output_range_est"] <= FACTOR):
        problems.append(f"output_range {span:.4g} V against its estimate {v['output_range_est']:.4g} V "
                        f"(allowed a factor {FACTOR:g})")
    gm = v["gm_linear_range"]
    if not 0 < gm < GM_RANGE_MAX:
        problems.append(f"gm_linear_range {gm:.4g} V is not within 0 .. {GM_RANGE_MAX:g} V")
    est = v["gm_linear_range_est"]
    if not (est > 0 and gm > 0 and 1 / FACTOR <= gm / est <= FACTOR):
        problems.append(f"gm_linear_range {gm:.4g} V against its estimate {est:.4g} V (allowed a factor {FACTOR:g})")
    return problems


# ---------------------------------------------------------------------------------------
# reading what the decks leave


@dataclass(frozen=True)
class FourierBlock:
    node: str
    thd: float                   # a fraction (ngspice prints %)
    magnitudes: tuple[float, ...]   # harmonics 0..nfreqs-1 (V)


_FOURIER_HEAD = re.compile(r"^\s*Fourier analysis for (\S+):\s*$")
_FOURIER_THD = re.compile(r"No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%")
_FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_fourier(output: str, where: str) -> dict[tuple[float, int], dict[str, FourierBlock]]:
    """ngspice's fourier printouts, each under the (temp, run) of the `RES temp= run=
    vpp=` line before it.  Checks that each THD is the one its harmonics 2..nfreqs-1 give."""
    lines = output.splitlines()
    out: dict[tuple[float, int], dict[str, FourierBlock]] = {}
    key = None
    i = 0
    while i < len(lines):
        rec = parse_records(lines[i])
        if rec and "run" in rec[0] and "vpp" in rec[0]:
            key = (rec[0]["temp"], int(rec[0]["run"]))
        head = _FOURIER_HEAD.match(lines[i])
        if head:
            if key is None:
                raise ToolError(f"{where}: a fourier printout before any run's RES line")
            node = head.group(1).lower()
            m = _FOURIER_THD.search(lines[i + 1]) if i + 1 < len(lines) else None
            if not m:
                raise ToolError(f"{where}: no THD line after 'Fourier analysis for {node}'")
            nfreqs, thd_pct = int(m.group(1)), float(m.group(2))
            rows: dict[int, float] = {}
            j = i + 2
            while j < len(lines) and len(rows) < nfreqs:
                r = _FOURIER_ROW.match(lines[j])
                if r:
                    rows[int(r.group(1))] = float(r.group(3))
                j += 1
            if sorted(rows) != list(range(nfreqs)) or nfreqs != FOURIER_NFREQS:
                raise ToolError(f"{where}: fourier of {node} printed harmonics {sorted(rows)}, expected "
                                f"0..{FOURIER_NFREQS - 1}")
            mags = tuple(rows[h] for h in range(nfreqs))
            thd = thd_pct / 100
            # its THD is sqrt(sum of harmonics 2..nfreqs-1 squared)/harmonic 1, as printed
            again = thd_of(mags, tuple(range(2, nfreqs)))
            if not math.isclose(again, thd, rel_tol=FOURIER_DIGITS_TOLERANCE, abs_tol=1e-15):
                raise ToolError(f"{where}: fourier of {node} prints THD {thd:.6g}, its harmonics give {again:.6g}")
            out.setdefault(key, {})[node] = FourierBlock(node, thd, mags)
            i = j
            continue
        i += 1
    return out


def read_columns(path: Path, names: Sequence[str]) -> np.ndarray:
    """A wrdata file (with wr_vecnames and wr_singlescale) whose vectors after the scale
    are `names`: an array of rows, the scale first."""
    try:
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise ToolError(f"{path}: not a wrdata file of the deck ({e})") from None
    if [h.lower() for h in head[1:]] != [n.lower() for n in names] or data.shape[1] != len(names) + 1:
        raise ToolError(f"{path}: columns {head}, expected the scale and {' '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise ToolError(f"{path}: holds values that are not finite numbers")
    return data


def read_wave(run_dir: Path, temp: float, run: int) -> np.ndarray:
    """thd.spice's linearized transient of run `run` (1-based: the amplitudes' order) at
    `temp`: rows of time, vo, vr (V, less vcm)."""
    return read_columns(Path(run_dir) / f"thd_{fmt(temp)}_{run}.txt", ("vo", "vr"))


def _uniform(t: np.ndarray, step: float, where: str) -> None:
    if not np.all(np.abs(np.diff(t) - step) <= GRID_TOLERANCE * step) or abs(t[0]) > GRID_TOLERANCE * step:
        raise ToolError(f"{where}: the samples are not on the uniform grid 0, {step:.6g} s, ...")


# ---------------------------------------------------------------------------------------
# running


def _amplitudes(amplitudes: object, ctx: _Context) -> tuple[float, ...]:
    if isinstance(amplitudes, (str, bytes)) or not isinstance(amplitudes, Sequence) or not amplitudes:
        raise ParameterError(f"amplitudes must be a list of Vpp values, got {amplitudes!r}")
    out = []
    for a in amplitudes:
        if isinstance(a, bool) or not isinstance(a, numbers.Real) or not (math.isfinite(a) and a > 0):
            raise ParameterError(f"amplitudes: {a!r} is not a positive Vpp value")
        if not math.isclose(a * 1000, round(a * 1000), abs_tol=1e-6):
            raise ParameterError(f"amplitudes: {a!r} Vpp is not a whole number of mV (the figures are named by it)")
        if ctx.vcm - a / 2 < 0 or ctx.vcm + a / 2 > ctx.supply:
            raise ParameterError(f"amplitudes: {a:g} Vpp about vcm={ctx.vcm:g} V leaves the supply "
                                 f"0 .. {ctx.supply:g} V")
        out.append(float(a))
    if len({vpp_tag(a) for a in out}) != len(out):
        raise ParameterError(f"amplitudes must be distinct, got {list(amplitudes)}")
    return tuple(out)


def run_thd(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float],
            amplitudes: Sequence[float] = AMPLITUDES) -> list[Figure]:
    """THD of one DUT in buffer connection at `corner` and `temps` (C), a sine of each of
    `amplitudes` (Vpp, whole mV) about ctx.vcm, by the own FFT, ngspice's fourier and the
    static curve, with the floor; one ngspice process (workdir/<dut>/thd_<corner>), which
    also holds the waveforms and the `fft` curve at ROW_VPP.  `ctx` and `dut` come from
    ota_sym.bench_context.  ParameterError on bad input before any run; ToolError when
    ngspice fails or leaves less than asked."""
    corner = _corner(ctx.kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("temps: no temperature to simulate")
    vpps = _amplitudes(amplitudes, ctx)
    run = _run(ctx, dut, THD_DECK, corner, temps, lists={"thd_vpp": vpps})
    where = f"{THD_DECK}.spice in {run.run_dir}"
    fourier = parse_fourier(run.output, where)
    static_points = _by_temp(run, temps, ("static_points",), where)
    runs = {(r["temp"], int(r["run"])): r for r in run.records if "run" in r and "vpp" in r}
    counts = {(r["temp"], int(r["run"])): r["samples"] for r in run.records if "samples" in r}

    figures: list[Figure] = []
    for t in temps:
        def fig(name: str, value: float) -> None:
            figures.append(Figure(dut.prefix + name, float(value), ctx.view, corner, t, ctx.rc))

        curve = read_columns(run.run_dir / f"thd_static_{fmt(t)}.txt", ("vo",))
        if len(curve) != static_points[t]["static_points"]:
            raise ToolError(f"{where}: thd_static_{fmt(t)}.txt holds {len(curve)} points, the deck made "
                            f"{static_points[t]['static_points']:g}")
        for k, vpp in enumerate(vpps, 1):
            key = next((q for q in runs if q[1] == k and math.isclose(q[0], t, abs_tol=1e-6)), None)
            if key is None or not math.isclose(runs[key]["vpp"], vpp, rel_tol=1e-9) or key not in counts:
                raise ToolError(f"{where}: no run {k} at {vpp:g} Vpp and {t} C")
            blocks = fourier.get(key, {})
            if sorted(blocks) != sorted(FOURIER_NODES):
                raise ToolError(f"{where}: fourier printed {sorted(blocks)} for run {k} at {t} C, expected "
                                f"{' '.join(FOURIER_NODES)}")
            fsig, nper = runs[key]["fsig"], int(runs[key]["nper"])
            wave = read_wave(run.run_dir, t, k)
            if len(wave) != counts[key] or len(wave) != PERIODS * nper + 1:
                raise ToolError(f"{where}: run {k} at {t} C left {len(wave)} samples, expected "
                                f"{PERIODS * nper + 1} ({PERIODS} periods of {nper})")
            _uniform(wave[:, 0], 1 / (fsig * nper), f"{where}, run {k} at {t} C")
            window = slice((PERIODS - 1) * nper, PERIODS * nper)
            before = slice((PERIODS - 2) * nper, (PERIODS - 1) * nper)
            spectrum = harmonic_magnitudes(wave[window, 1])
            floor = max(thd_of(harmonic_magnitudes(wave[window, 2])), blocks["v(ref)"].thd)
            a = vpp_tag(vpp)
            fig(f"thd_{a}", thd_of(spectrum))
            fig(f"thd_fourier_{a}", blocks["v(out)"].thd)
            static = static_samples(curve[:, 0], curve[:, 1], ctx.vcm, vpp, nper,
                                    f"{where}: thd_static_{fmt(t)}.txt")
            fig(f"thd_static_{a}", thd_of(harmonic_magnitudes(static)))
            fig(f"thd_prev_{a}", thd_of(harmonic_magnitudes(wave[before, 1])))
            fig(f"thd_floor_{a}", floor)
            if math.isclose(vpp, ROW_VPP):
                fig("thd", thd_of(spectrum))
                _write_fft(ctx, dut, corner, t, run.run_dir, fsig, nper, vpp, spectrum,
                           harmonic_magnitudes(wave[window, 2]), blocks["v(out)"].thd, floor)
    return figures


def _write_fft(ctx: _Context, dut: _Dut, corner: str, t: float, folder: Path, fsig: float, nper: int, vpp: float,
               spectrum: np.ndarray, floor_spectrum: np.ndarray, thd_fourier: float, floor: float) -> None:
    n = FFT_CURVE_HARMONICS + 1
    fund = spectrum[1]
    write_curve(folder, Curve(
        "fft", dut.key, corner, t, "frequency", "Hz", [h * fsig for h in range(n)],
        {"|V(out)|": ("V", spectrum[:n]),
         "relative": ("dBc", [20 * math.log10(max(m, 1e-15 * fund) / fund) for m in spectrum[:n]]),
         "linear RC (floor)": ("V", floor_spectrum[:n])},
        {"thd": thd_of(spectrum), "thd_fourier": thd_fourier, "thd_floor": floor, "fundamental": fsig},
        curve_conditions(ctx, load=ctx.load, connection="buffer", vpp=vpp, frequency=fsig,
                         window=f"the last of {PERIODS} periods, rectangular, {nper} samples",
                         harmonics=f"{HARMONICS[0]}..{HARMONICS[-1]}")))


# ---------------------------------------------------------------------------------------
# linear ranges


def _range_estimate(dut: _Dut, op: Mapping[str, Mapping[str, float]], supply: float,
                    vcm: float) -> tuple[float, float]:
    """The buffer's output (= input) span from the operating point at vcm: each output device
    in saturation, and each tail-fed device whose gate follows the common mode (INP, INN;
    VC, which the extractor moves against it) with its tail and itself in saturation.  The
    source follows the gate by 1/(1 + gmbs/gm) (the body effect), so the gate may move by
    (1 + gmbs/gm) times the headroom the operating point leaves (|vds| - |vdsat|)."""
    rails = {dut.pin("VDD").lower(), dut.pin("VSS").lower()}
    out = dut.pin("OUT").lower()
    follows = {dut.pin("INP").lower(): 1, dut.pin("INN").lower(): 1}
    if "VC" in dict(dut.probes):
        follows[dict(dut.probes)["VC"]] = -1
    lows, highs = [], []
    for dev in dut.devices:
        d = op[dev.path]
        if dev.d.lower() == out and dev.s.lower() in rails:
            if dev.kind == "nfet":
                lows.append(abs(d["vdsat"]))
            else:
                highs.append(supply - abs(d["vdsat"]))
        sign = follows.get(dev.g.lower())
        if sign is None or dev.s.lower() in rails:
            continue
        tail = next((x for x in dut.devices if x.d.lower() == dev.s.lower() and x.s.lower() in rails), None)
        if tail is None:
            continue
        k = 1 + abs(d["gmbs"]) / abs(d["gm"]) if d["gm"] else 1.0
        own = k * (abs(d["vds"]) - abs(d["vdsat"]))
        feed = k * (abs(op[tail.path]["vds"]) - abs(op[tail.path]["vdsat"]))
        # a PMOS pair's tail runs out as the gate rises, the device itself as it falls
        up, down = (feed, own) if dev.kind == "pfet" else (own, feed)
        if sign < 0:
            up, down = down, up
        lows.append(vcm - down)
        highs.append(vcm + up)
    return max(lows, default=0.0), min(highs, default=supply)


def _branch_current(dut: _Dut, op: Mapping[str, Mapping[str, float]]) -> float:
    rails = {dut.pin("VDD").lower(), dut.pin("VSS").lower()}
    out = dut.pin("OUT").lower()
    currents = [abs(op[d.path]["id"]) for d in dut.devices if d.d.lower() == out and d.s.lower() in rails]
    if not currents:
        raise ToolError(f"{dut.cell}: no device from OUT to a rail: no output branch")
    return min(currents)


def run_linrange(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float]) -> list[Figure]:
    """The linear output range in buffer connection and the input linear range of Gm of one
    DUT at `corner` and `temps` (C), with their estimates; one ngspice process
    (workdir/<dut>/linrange_<corner>), which also holds the curves buffer_dc and gm_vd.
    ParameterError on bad input before any run; ToolError when ngspice fails."""
    corner = _corner(ctx.kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("temps: no temperature to simulate")
    run = _run(ctx, dut, LINRANGE_DECK, corner, temps)
    where = f"{LINRANGE_DECK}.spice in {run.run_dir}"
    points = _operating_points(dut, run, temps, where)
    rec = _by_temp(run, temps, ("gm_points", "buf_points"), where)

    figures: list[Figure] = []
    for t in temps:
        def fig(name: str, value: float) -> None:
            figures.append(Figure(dut.prefix + name, float(value), ctx.view, corner, t, ctx.rc))

        gm_data = read_columns(run.run_dir / f"linrange_gm_{fmt(t)}.txt", ("io",))
        buf = read_columns(run.run_dir / f"linrange_buf_{fmt(t)}.txt", ("vo",))
        made = (rec[t]["gm_points"], rec[t]["buf_points"])
        if (len(gm_data), len(buf)) != made or min(made) < 3:
            raise ToolError(f"{where}: the sweeps' files at {t} C hold {len(gm_data)} and {len(buf)} points, the "
                            f"deck made {rec[t]['gm_points']:g} and {rec[t]['buf_points']:g}")

        vd, gm = gm_data[:, 0], np.gradient(gm_data[:, 1], gm_data[:, 0])
        peak = float(gm.max())
        lo, hi = span_around(vd, gm, (1 - GM_DROP) * peak, 0.0)
        if not math.isfinite(lo) or lo <= vd[0] or hi >= vd[-1]:
            raise ToolError(f"{where}: at {t} C Gm stays within {GM_DROP:.0%} of its peak from {lo:.4g} to {hi:.4g} "
                            f"V of the sweep's {vd[0]:.4g} .. {vd[-1]:.4g} V: no range to read")
        gm0 = float(np.interp(0.0, vd, gm))
        pair_est = square_law_gm_range(points[t][dut.input_device.path]["gm"] /
                                       points[t][dut.input_device.path]["id"])
        load_est = load_gm_range(_branch_current(dut, points[t]), gm0)
        fig("gm_peak", peak)
        fig("gm_linear_range", hi - lo)
        fig("gm_linear_range_pair_est", pair_est)
        fig("gm_linear_range_load_est", load_est)
        fig("gm_linear_range_est", min(pair_est, load_est))

        vin, vout = buf[:, 0], buf[:, 1]
        gain = np.gradient(vout, vin)
        in_lo, in_hi = span_around(vin, -np.abs(gain - 1), -GAIN_ERROR, ctx.vcm)
        if math.isfinite(in_lo):
            out_lo, out_hi = (float(v) for v in np.interp([in_lo, in_hi], vin, vout))
        else:
            out_lo = out_hi = float(np.interp(ctx.vcm, vin, vout))
        est_lo, est_hi = _range_estimate(dut, points[t], ctx.supply, ctx.vcm)
        fig("output_range", out_hi - out_lo)
        fig("output_low", out_lo)
        fig("output_high", out_hi)
        fig("output_range_est", est_hi - est_lo)
        fig("output_low_est", est_lo)
        fig("output_high_est", est_hi)

        write_curve(run.run_dir, Curve(
            "buffer_dc", dut.key, corner, t, "vin", "V", vin,
            {"vout": ("V", vout), "gain": ("V/V", gain)},
            {"output_low": out_lo, "output_high": out_hi, "input_low": in_lo if math.isfinite(in_lo) else ctx.vcm,
             "input_high": in_hi if math.isfinite(in_hi) else ctx.vcm, "output_low_est": est_lo,
             "output_high_est": est_hi},
            curve_conditions(ctx, connection="buffer", load="none (DC)", gain_error=GAIN_ERROR)))
        write_curve(run.run_dir, Curve(
            "gm_vd", dut.key, corner, t, "vd", "V", vd, {"Gm": ("S", gm)},
            {"gm_peak": peak, "vd_low": lo, "vd_high": hi, "gm_linear_range": hi - lo,
             "gm_linear_range_est": min(pair_est, load_est)},
            curve_conditions(ctx, output="held at vdd/2", gm_drop=GM_DROP)))
    return figures
