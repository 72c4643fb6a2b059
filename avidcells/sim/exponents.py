"""How a device's small-signal conductances follow its drain current at a fixed source
and bulk: d ln gm / d ln Id, d ln gmb / d ln Id, d ln gds / d ln Id, from two operating
points of the one device (benches/ota_sym/exponents.spice), its gate moved by a millivolt.

A threshold difference between the two devices of a pair shifts their currents apart at
a shared source; the pair then converts a common mode into a differential current by the
differences of these exponents (avidcells/hand/ota_sym.py, mismatch_cmrr).  The
exponents are not the square law's or EKV's: in the kit's BSIM4 models gmb follows the
current a little more steeply than gm does, and gds more steeply still.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..kit import Kit
from .ngspice import Setup, run_deck

DECK = Path(__file__).resolve().parent.parent.parent / "benches" / "ota_sym" / "exponents.spice"
GATE_STEP = 1e-3      # V: small against the overdrive, large against the solver's tolerance


@dataclass(frozen=True)
class Exponents:
    gm: float
    gmb: float
    gds: float


def device_exponents(kit: Kit, corner: str, temp: float, kind: str, w: float, l: float, m: float,
                     vs: float, vg: float, vd: float, vb: float, workdir: Path) -> Exponents:
    """The three exponents of one kit device (`kind` pfet|nfet, one unit W and L in um, m
    units) at node voltages vs, vg, vd, vb (V) and `temp` (C), at `corner`."""
    if kind not in kit.devices:
        raise ParameterError(f"device kind must be one of {', '.join(kit.devices)}, got {kind!r}")
    for name, v in (("w", w), ("l", l), ("m", m)):
        if not isinstance(v, (int, float)) or not v > 0:
            raise ParameterError(f"{name} must be a positive number, got {v!r}")
    model = kit.devices[kind].cell
    lib, section = kit.spice_lib(corner)
    step = -GATE_STEP if kind == "pfet" else GATE_STEP      # more current either way
    sub = (f".subckt exp_dut d g s b\nXdev d g s b {model} W={w:g} L={l:g} mult={m:g} m={m:g}\n.ends exp_dut\n"
           f".control\nset dev = m.xe.xdev.m{model}\n.endc")
    setup = Setup(lib=lib, section=section, subckts=(sub,), temps=(float(temp),),
                  params={"vs": vs, "vg": vg, "vd": vd, "vb": vb, "dvg": step},
                  comment=f"exponents of {kind} W {w:g} L {l:g} m {m:g} at {temp:g} C, {corner}")
    run = run_deck(DECK, Path(workdir), setup, kit.paths["spinit"], expect=("id", "gm", "gmb", "gds"))
    recs = {int(r["step"]): r for r in run.records}
    if sorted(recs) != [0, 1]:
        raise ToolError(f"{DECK.name} in {workdir}: expected steps 0 and 1, got {sorted(recs)}")
    a, b = recs[0], recs[1]
    di = math.log(b["id"] / a["id"])
    if not di > 0:
        raise ToolError(f"{DECK.name} in {workdir}: the gate step did not raise the current ({a['id']} -> {b['id']})")

    def exp(key: str) -> float:
        return math.log(abs(b[key]) / abs(a[key])) / di
    return Exponents(exp("gm"), exp("gmb"), exp("gds"))


def pair_exponents(kit: Kit, op: dict, corner: str, temp: float, vdd: float, gates: dict[str, float],
                   workdir: Path) -> dict[str, Exponents]:
    """Each input pair's exponents, from one of its devices at its operating point in the
    OTA (ngspice's: vgs, vds, w, l, m of the role; magnitudes for a PMOS): `gates` maps a
    pair ('ab', 'cd') to its device's role and gate voltage, e.g. {'ab': ('in_a', 1.65)}.
    The bulk is the device's rail (VDD for a PMOS: the input wells)."""
    out = {}
    for pair, (role, vg) in gates.items():
        d = op.get(role)
        if not isinstance(d, dict):
            raise ParameterError(f"pair_exponents: no operating point of {role}")
        kind = d.get("kind")
        vgs, vds = abs(float(d["vgs"])), abs(float(d["vds"]))
        w, l = float(d["w"]), float(d["l"])
        if w < 1e-3:                      # ngspice reports metres
            w, l = w * 1e6, l * 1e6
        if kind == "pfet":
            vs, vb = vg + vgs, vdd
            vd = vs - vds
        else:
            vs, vb = vg - vgs, 0.0
            vd = vs + vds
        out[pair] = device_exponents(kit, corner, temp, kind, round(w, 4), round(l, 4), float(d["m"]),
                                     vs, vg, vd, vb, Path(workdir) / f"{pair}_{temp:g}")
    return out
