"""Hand analysis of the matched quad: Pelgrom's threshold mismatch of each pair, and
the square-law bias point, as the independent estimate the offset bench is held against.

The bench (benches/quad/offset.spice) measures each pair's input-referred offset as the
gate-voltage difference of its two devices at equal drain currents.  With threshold
mismatch only (the kit's mismatch model varies vth0 alone, by sw_mm_vth0 / sqrt(W L mult)),
that difference is the two thresholds' difference, whose sigma is

    sigma(offset) = sqrt(2) * A_VT / sqrt(W L)

with W the total width of ONE device of the pair (all its units) and A_VT in V um.  The
bias point does not enter, so one figure serves every corner and temperature.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import ParameterError
from ..kit import Kit

THERMAL_VOLTAGE_27C = 0.02585


def pelgrom_offset_sigma(kit: Kit, kind: str, w_total: float, l: float) -> float:
    """Sigma (V) of the offset of a pair of devices of total width `w_total` and length
    `l` (um) each: sqrt(2) A_VT / sqrt(W L), A_VT from the kit (mV um)."""
    if not (w_total > 0 and l > 0):
        raise ParameterError(f"a device needs a positive width and length, got W={w_total} L={l} um")
    a_vt = kit.device(kind).a_vt * 1e-3
    return math.sqrt(2) * a_vt / math.sqrt(w_total * l)


@dataclass(frozen=True)
class QuadHand:
    """Predicted figures of one device of the quad and its pair (tt, 27 C)."""

    kind: str
    w_total: float        # um, one device (all its units)
    l: float              # um
    id: float             # A, per device
    a_vt: float           # mV um
    sigma_vth: float      # V, one device
    sigma_offset: float   # V, a pair
    vov: float            # V, square law
    gm_id: float          # 1/V, square law capped at weak inversion

    def note(self, runs: int) -> str:
        """The datasheet's line of hand analysis (`runs`: the bench's Monte Carlo samples)."""
        return (f"Hand analysis (Pelgrom; tt 27 C): each pair's offset sigma sqrt(2) A_VT / sqrt(W L) = "
                f"{self.sigma_offset * 1e3:.2f} mV (A_VT {self.a_vt:g} mV um, W {self.w_total:g} um per device, "
                f"L {self.l:g} um); the bench's {runs}-run sigma should fall within a factor of 2 of it. "
                f"Square law at {self.id * 1e9:.0f} nA: Vov {self.vov * 1e3:.0f} mV, gm/Id {self.gm_id:.1f} /V.")


def predict(kit: Kit, kind: str, w_total: float, l: float, id: float) -> QuadHand:
    dev = kit.device(kind)
    if not id > 0:
        raise ParameterError(f"the drain current must be positive, got {id!r} A")
    sigma = pelgrom_offset_sigma(kit, kind, w_total, l)
    vov = math.sqrt(2 * id / (dev.kp * 1e-6 * w_total / l))
    # Below about 2 n Ut the device leaves strong inversion and gm/Id stops rising.
    gm_id = min(2 / vov, 1 / (1.4 * THERMAL_VOLTAGE_27C))
    return QuadHand(kind=kind, w_total=w_total, l=l, id=id, a_vt=dev.a_vt,
                    sigma_vth=sigma / math.sqrt(2), sigma_offset=sigma, vov=vov, gm_id=gm_id)
