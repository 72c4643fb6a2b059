"""Planted faults of the THD method (avidcells/sim/ota_thd.py), computed from a run's own
waveforms (thd.spice's linearized transient), so that `thd_problems` must catch each one
against ngspice's fourier on the same window:

- WRONG_HARMONICS: the THD summed over another set than 2..9: with the fundamental (1..9),
  the odd harmonics alone (3, 5, 7, 9), or from the third (3..9).  The last two differ from
  the right sum only where the second harmonic matters: at 0.1 Vpp, where it is 15 (comp)
  and 100 (twin) times the third.
- fractional_window_thd: the last 1.25 periods taken as if they were one: the fundamental
  no longer falls on a bin and leaks into all of them.
"""

from __future__ import annotations

from collections.abc import Callable, Mapping, Sequence

import numpy as np

from avidcells.sim.ota_thd import PERIODS, harmonic_magnitudes, thd_of, vpp_tag

WRONG_HARMONICS = {
    "with the fundamental": tuple(range(1, 10)),
    "odd only": (3, 5, 7, 9),
    "from the third": tuple(range(3, 10)),
}
FRACTIONAL_PERIODS = 1.25


def window(wave: np.ndarray, nper: int) -> np.ndarray:
    """vo over the analysed window: the last whole period before the end, as the driver takes it."""
    return wave[(PERIODS - 1) * nper:PERIODS * nper, 1]


def wrong_harmonic_thd(harmonics: Sequence[int]) -> Callable[[np.ndarray, int], float]:
    def thd(wave: np.ndarray, nper: int) -> float:
        return thd_of(harmonic_magnitudes(window(wave, nper)), harmonics)
    return thd


def fractional_window_thd(wave: np.ndarray, nper: int, periods: float = FRACTIONAL_PERIODS) -> float:
    n = round(periods * nper)
    return thd_of(harmonic_magnitudes(wave[PERIODS * nper - n:PERIODS * nper, 1]))


def planted(v: Mapping[str, float], waves: Mapping[float, np.ndarray], nper: int,
            thd: Callable[[np.ndarray, int], float]) -> dict[str, float]:
    """One DUT's figures (without prefix) with each amplitude's own-FFT THD (thd_<a>, and
    thd_prev_<a> the same way, so that the settling check does not give the fault away)
    recomputed by the faulty `thd` from that amplitude's waveform."""
    bad = dict(v)
    for vpp, wave in waves.items():
        a = vpp_tag(vpp)
        bad[f"thd_{a}"] = thd(wave, nper)
        bad[f"thd_prev_{a}"] = bad[f"thd_{a}"]
    return bad
