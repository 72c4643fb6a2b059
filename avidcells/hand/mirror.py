"""Hand analysis of the ratioed mirror: square law with channel-length modulation, and
Pelgrom's threshold mismatch.  It sizes the unit device and predicts the figures the
benches measure, as the independent estimate each measured figure is held against.

Sizing, in strong inversion (gm/Id = 2/Vov, Id = KP/2 W/L Vov^2):
  sigma(ratio) = gm/Id * A_VT / sqrt(W L) * sqrt(1 + 1/N)
               = 2 A_VT sqrt(1 + 1/N) / (L sqrt(2 Id / KP))      -- W drops out,
so the mismatch target sets L, and the overdrive target (compliance) sets W.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..kit import Kit

THERMAL_VOLTAGE_27C = 0.02585


@dataclass(frozen=True)
class MirrorHand:
    """Predicted figures of a mirror at one bias point (tt, 27 C)."""

    kind: str
    w: float
    l: float
    n: int
    iref: float
    vov: float            # V
    vgs: float            # V, magnitude
    gm_id: float          # 1/V
    sigma_vth: float      # V, one unit
    sigma_ratio: float    # fraction of N
    ratio_error: float    # fraction, systematic, from Vds difference
    vdsat: float          # V
    compliance: float     # V from the rail, where Id is compliance_drop under saturation
    rout: float           # ohm, output


def predict(kit: Kit, kind: str, w_total: float, l: float, n: int, iref: float,
            vout: float, vdd: float, compliance_drop: float) -> MirrorHand:
    dev = kit.device(kind)
    kp = dev.kp * 1e-6
    vov_strong = math.sqrt(2 * iref / (kp * w_total / l))
    # Below about 2 n Ut the device leaves strong inversion: gm/Id stops rising and
    # Vdsat stays near 4 Ut, whatever the square law says.
    gm_id = min(2 / vov_strong, 1 / (1.4 * THERMAL_VOLTAGE_27C))
    vdsat = max(vov_strong, 4 * THERMAL_VOLTAGE_27C)
    vgs = dev.vth + vov_strong
    lam = dev.lambda_l / l
    vds_out = vout if kind == "nfet" else vdd - vout
    sigma_vth = dev.a_vt * 1e-3 / math.sqrt(w_total * l)
    return MirrorHand(
        kind=kind, w=w_total, l=l, n=n, iref=iref, vov=vov_strong, vgs=vgs, gm_id=gm_id,
        sigma_vth=sigma_vth,
        sigma_ratio=gm_id * sigma_vth * math.sqrt(1 + 1 / n),
        ratio_error=lam * (vds_out - vgs),
        vdsat=vdsat,
        # square law: Id/Isat = 1 - (1 - Vds/Vov)^2 falls short by the drop at this Vds
        compliance=(1 - math.sqrt(compliance_drop)) * vdsat,
        rout=1 / (lam * n * iref),
    )


@dataclass(frozen=True)
class MirrorSizing:
    kind: str
    w: float
    l: float
    n: int
    why_l: str
    why_w: str
    predicted: MirrorHand


def size_mirror(kit: Kit, kind: str, n: int, iref: float, vout: float, vdd: float,
                sigma_limit: float, compliance_limit: float, compliance_drop: float,
                l_step: float = 0.5, w_step: float = 0.1) -> MirrorSizing:
    """Size the unit device for half of each limit.

    Half, because a 40-run estimate of sigma scatters by about 11 % (1/sqrt(2*39)), the
    PMOS A_VT in the kit is itself an estimate, and the overdrive grows about 10 % from
    27 C to 100 C as the mobility falls.
    """
    dev = kit.device(kind)
    kp = dev.kp * 1e-6
    a_vt = dev.a_vt * 1e-3
    sigma_target = sigma_limit / 2
    vov_target = compliance_limit / 2
    l_need = 2 * a_vt * math.sqrt(1 + 1 / n) / (sigma_target * math.sqrt(2 * iref / kp))
    l = min(dev.lmax, max(dev.lmin, math.ceil(l_need / l_step - 1e-9) * l_step))
    w_need = l * 2 * iref / (kp * vov_target ** 2)
    w = max(dev.wmin, math.ceil(w_need / w_step - 1e-9) * w_step)
    w, l = round(w, 3), round(l, 3)
    why_l = (f"L >= {l_need:.1f} um puts the Pelgrom sigma of the 1:{n} ratio at {sigma_target:.1%} "
             f"(half the {sigma_limit:.0%} limit; A_VT {dev.a_vt} mV um); ")
    if l < l_need:
        sigma_at_l = sigma_target * l_need / l
        why_l += (f"the models end at L = {dev.lmax:g} um, so L = {l:g} um and sigma {sigma_at_l:.2%}, "
                  f"still {sigma_limit / sigma_at_l:.1f}x under the limit")
    else:
        why_l += f"rounded up to {l:g} um"
    why_w = (f"W = {w_need:.2f} um gives Vov = {vov_target * 1e3:.0f} mV at {iref * 1e9:.0f} nA "
             f"(half the {compliance_limit} V compliance limit; KP {dev.kp} uA/V2); rounded up to {w:g} um")
    return MirrorSizing(kind, w, l, n, why_l, why_w, predict(kit, kind, w, l, n, iref, vout, vdd, compliance_drop))
