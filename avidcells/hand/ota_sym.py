"""Hand analysis of the symmetric OTA with gate-gate common-mode compensation (`ota_sym`)
and its uncompensated twin: the dissertation's Table 1 and Sec. 3.2 relations as code, the
square-law bias point of every device, and the OTA's predicted figures, as the independent
estimate the benches are held against (within a factor of 2: these serve sizing and
cross-checks only, never a verdict).

The circuit (tests/cases/ota_sym_ref.spice).  A PMOS input quad: A (gate INN) and C = T1b
(gate VC) drain into X, B (gate INP) and D = T2b (gate VC) into Y; A and B share TAIL_AB,
C and D share TAIL_CD.  NMOS diode loads on X and Y copy 1:B (B = out_ratio) to X2 and
OUT; a PMOS 1:1 mirror turns X2's copy round onto OUT.  NMOS bleeders take part of each
node's current, so the loads run at a fraction of it and the gain rises.  The extractor
T13/T14 (gates INP/INN, sources at VDD) into T15 (a diode from VC to VSS, its well on VC)
gives vc = VDD - vcm in the square law; the twin drives C with INN and D with INP instead.

Table 1 (gate-gate compensated pair, relation -1) is written for one tail shared by the
four devices.  Here each pair has its own tail: the main pair's tail moves with vcm and
its conductance sends -gob_ab vcm / 2 into each node; the compensation pair's tail moves
with vc = A vcm (A the extractor's signed gain, ~ -1) and sends -A gob_cd vcm / 2.  Their
sum is -(gob_ab vcm / 2) Eext' with

    Eext' = |1 + A gob_cd / gob_ab|,

so Table 1 holds for the split tails with Eext' in place of Eext and gob = 2 gob_ab (Eext'
is referred to the main pair's tail; with equal tails, gob is both tails' conductance,
what one tail shared by both pairs would have).  No node needs pinning: with one shared
tail the compensation pins it, every input device sees the whole common mode on its Vgs,
and the four devices' gm mismatch turns it into a differential current.  The twin is the
same with A = +1 (C's gate on INN), Eext' = 2.

gob_cd equals gob_ab only while both tails sit at the same |Vds|, that is while vc = vcm:
at vcm = VDD/2.  Elsewhere Eext' grows with the tails' gds difference, which the lambda
model below (gds = lambda Id, whatever |Vds|) cannot show; the tails' 0.3-0.4 V of
headroom puts them where ngspice's gds moves fast with |Vds|.

The input-referred noise (input_noise, NoiseHand; the last section says how each device is
referred and which flicker form the kit's models reduce to) serves the noise bench's
factor-of-2 check (sim/ota_noise.py).
"""

from __future__ import annotations

import functools
import math
from collections.abc import Mapping
from dataclasses import dataclass, fields
from pathlib import Path

from ..errors import KitError, ParameterError
from ..kit import Kit, MosDevice
from ..sim.characterize import model_card_values

# Physical constants (CODATA), not kit facts.
BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
EPSILON_0 = 8.8541878128e-12           # F/m
KELVIN_AT_0C = 273.15

# kit.py's constants were fitted at 27 C (MosDevice's docstring); the scaling below starts
# there.  Both laws are the textbook round figures, good enough for sizing only: mobility
# falls as T^-1.5 (lattice scattering; BSIM's default UTE is -1.5), and |Vth| falls about
# 1 mV/K (the kit's own models, kt1 of the g5v0d10v5 bins, put it between 1 and 2 mV/K).
T_FIT_C = 27.0
MOBILITY_EXPONENT = -1.5
VTH_DRIFT = -1.0e-3                    # V/K, on |Vth|

# The subthreshold slope factor hand/mirror.py and hand/quad.py cap gm/Id with (1/(n Ut)).
SLOPE_FACTOR = 1.4
TEMPS = (-40.0, 27.0, 100.0)           # C, the spec's temperatures

# The topology's fixed counts (not sizes): one PMOS diode on IBIAS per mirror it feeds
# (the two tails and NB), one NMOS diode on NB per bleeder, T15 twice T13 so that the
# extractor's gain is -1 and its level VDD - vcm, and a 1:1 PMOS output mirror.
BIAS_P_DIODES = 3
BIAS_N_DIODES = 2
EXT_15_UNITS = 2

UM2_PER_M2 = 1e12

# The MOS instance line inside a kit device's subcircuit, whose model cards are read.


# ---------------------------------------------------------------------------------------
# checking at the edge


def _number(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _conductance(name: str, value: object, positive: bool = False) -> float:
    v = _number(name, value)
    if v < 0 or (positive and v == 0):
        raise ParameterError(f"{name} must be a conductance {'> 0' if positive else '>= 0'} S, got {value!r}")
    return v


# ---------------------------------------------------------------------------------------
# Table 1: the gate-gate compensated pair (relation -1).  gm1, go1: the input device on the
# node (with the twin, both input-driven devices); gm3, go3: the diode load on the node;
# gob: the tail's output conductance; eext: the extractor's error (eq 3.3).  Every
# conductance in S.


def ad(gm1: float, go1: float, gm3: float, go3: float) -> float:
    """Table 1, Ad = -gm1 / (2 (go1 + go3 + gm3)): the differential gain to one load
    node (V/V).  go1 is every conductance at the node besides the load's: here both input
    devices' go and the bleeder's."""
    gm1, go1 = _conductance("gm1", gm1, True), _conductance("go1", go1)
    gm3, go3 = _conductance("gm3", gm3, True), _conductance("go3", go3)
    return -gm1 / (2 * (go1 + go3 + gm3))


def acm(gm1: float, go1: float, gm3: float, go3: float, gob: float, eext: float) -> float:
    """Table 1, Acm = gob gm1 Eext / (2 gob (go1 + go3 + gm3) + 4 gm1 (go3 + gm3)): the
    common-mode gain to one load node (V/V); eext the extractor's error (eq 3.3), or
    Eext' (eext_split) for split tails."""
    gm1, go1 = _conductance("gm1", gm1, True), _conductance("go1", go1)
    gm3, go3 = _conductance("gm3", gm3, True), _conductance("go3", go3)
    gob, eext = _conductance("gob", gob), _number("eext", eext)
    if eext < 0:
        raise ParameterError(f"eext is an absolute error, >= 0, got {eext!r}")
    return gob * gm1 * eext / (2 * gob * (go1 + go3 + gm3) + 4 * gm1 * (go3 + gm3))


def cmrr(gm1: float, go1: float, gm3: float, go3: float, gob: float, eext: float) -> float:
    """Table 1, CMRR = (1/Eext) (1 + 2 gm1 (go3 + gm3) / (gob (go1 + go3 + gm3))), as a
    ratio; eq 3.5: it tends to 1/Eext as gob grows without bound (no tail source), and to
    eq 3.4's 1 with Eext = 1.  Infinite for a perfect extractor or an ideal tail."""
    gm1, go1 = _conductance("gm1", gm1, True), _conductance("go1", go1)
    gm3, go3 = _conductance("gm3", gm3, True), _conductance("go3", go3)
    gob, eext = _conductance("gob", gob), _number("eext", eext)
    if eext < 0:
        raise ParameterError(f"eext is an absolute error, >= 0, got {eext!r}")
    if eext == 0 or gob == 0:
        return math.inf
    return (1 + 2 * gm1 * (go3 + gm3) / (gob * (go1 + go3 + gm3))) / eext


def gm_pair(gm1: float, go1: float, gm3: float, go3: float) -> float:
    """Table 1, G = gm1 (go3 + gm3) / (go1 + go3 + gm3): the pair's transconductance into
    one load (S), the input current less what the node's other conductances take."""
    gm1, go1 = _conductance("gm1", gm1, True), _conductance("go1", go1)
    gm3, go3 = _conductance("gm3", gm3, True), _conductance("go3", go3)
    return gm1 * (go3 + gm3) / (go1 + go3 + gm3)


# ---------------------------------------------------------------------------------------
# Sec. 3.2: the twin (the level-shifted symmetric OTA without compensation)


def twin_adm(gm1: float, go10: float, go12: float) -> float:
    """Eq 3.7, Adm = -gm1 / (go10 + go12): the OTA's DC differential gain (V/V), the
    output devices' conductances go10 (NMOS copy, L10) and go12 (PMOS copy, P12) alone at
    the output.  gm1 is the transconductance that reaches the output: the dissertation's
    mirrors are 1:1, here it is B times the pair's (and the form serves both OTAs)."""
    gm1 = _conductance("gm1", gm1, True)
    go10, go12 = _conductance("go10", go10), _conductance("go12", go12)
    if go10 + go12 == 0:
        return -math.inf
    return -gm1 / (go10 + go12)


def twin_acm(gm1: float, gm3a: float, go7: float) -> float:
    """Eq 3.9, Acm = go7 gm1 / (gm3a (2 gm1 - go7)): the uncompensated pair's common-mode
    gain to one load node (V/V), its tail's conductance go7 over a pair of input devices
    of gm1 each, into the load's gm3a.  (The exact KCL has 2 gm1 + go7: eq 3.9 keeps the
    dissertation's sign, a difference of go7 / gm1, under 1 % here.)"""
    gm1, gm3a, go7 = _conductance("gm1", gm1, True), _conductance("gm3a", gm3a, True), _conductance("go7", go7)
    if go7 >= 2 * gm1:
        raise ParameterError(f"eq 3.9 needs go7 < 2 gm1, got go7={go7!r} gm1={gm1!r}")
    return go7 * gm1 / (gm3a * (2 * gm1 - go7))


# ---------------------------------------------------------------------------------------
# the common-mode extractor


def extractor_gain(gm13: float, gm14: float, go13: float, go14: float, gm15: float, go15: float) -> float:
    """vc / vcm of T13/T14 (gates INP/INN, sources at the AC-grounded VDD, drains at VC)
    into the diode T15 (VC to VSS, its well on VC, so no body effect):
    -(gm13 + gm14) / (gm15 + go15 + go13 + go14), which with T13 = T14 is eq 3.10's form
    -2 gm13 / (gm15 + go15 + 2 go13), close to -1 when gm15 = 2 gm13."""
    named = {"gm13": gm13, "gm14": gm14, "gm15": gm15}
    g = {k: _conductance(k, v, True) for k, v in named.items()}
    go = {k: _conductance(k, v) for k, v in {"go13": go13, "go14": go14, "go15": go15}.items()}
    return -(g["gm13"] + g["gm14"]) / (g["gm15"] + go["go15"] + go["go13"] + go["go14"])


def eext(gain: float, relation: float) -> float:
    """Eq 3.3, Eext = |vc/vcm / relation - 1|: the extractor's error from its ideal
    relation (-1 for the gate-gate compensation: the error of |vc/vcm| from 1)."""
    gain, relation = _number("gain", gain), _number("relation", relation)
    if relation == 0:
        raise ParameterError("the compensation relation must be non-zero")
    return abs(gain / relation - 1)


def eext_split(gain: float, gob_ab: float, gob_cd: float) -> float:
    """The split tails' effective error Eext' = |1 + gain gob_cd / gob_ab|: gain is the
    signed vc / vcm at the compensation pair's gates (the extractor's, ~ -1; +1 for the
    twin), gob_ab and gob_cd the two tails' output conductances.  Table 1 holds with
    Eext' for Eext and gob = 2 gob_ab (see the module's docstring)."""
    gain = _number("gain", gain)
    gob_ab, gob_cd = _conductance("gob_ab", gob_ab, True), _conductance("gob_cd", gob_cd)
    return abs(1 + gain * gob_cd / gob_ab)


# ---------------------------------------------------------------------------------------
# Table 1 at an operating point (ngspice's or the hand's)

def op_roles(op: Mapping[str, Mapping[str, float]], paths: Mapping[str, str]) -> dict[str, Mapping[str, float]]:
    """ngspice's operating points keyed by device path, re-keyed by role: {role: op[path]}
    for each (role, path) of `paths` (the cell's role -> instance path) that `op` holds.
    A role whose device is absent is left out (the twin has no extractor):
    table1_from_op names any role it needs and lacks."""
    if not isinstance(op, Mapping) or not isinstance(paths, Mapping):
        raise ParameterError("op_roles takes the operating points and the role paths as mappings")
    roles = {role: op[path] for role, path in paths.items() if path in op}
    if not roles:
        raise ParameterError(f"the operating points hold none of the paths {', '.join(sorted(paths.values()))}")
    return roles


def _op_value(op: Mapping[str, Mapping[str, float]], device: str, key: str, positive: bool) -> float:
    try:
        value = op[device][key]
    except KeyError:
        raise ParameterError(f"operating point lacks {device}[{key}]") from None
    except TypeError:
        raise ParameterError(f"operating point {device} must map 'gm' and 'gds' to numbers, "
                             f"got {op[device]!r}") from None
    return _conductance(f"{device}[{key}]", value, positive)


def table1_from_op(op: Mapping[str, Mapping[str, float]], compensated: bool) -> dict[str, float]:
    """Table 1 fed by one operating point: for each device, its 'gm' and 'gds' (S, the
    whole device: all its units) under the keys 'in_a' (T1, on X), 'in_c' (T1b, on X),
    'load_x' (the diode on X), 'bleed_x', 'tail_ab', 'tail_cd' and, compensated,
    'ext_13', 'ext_14', 'ext_15'; 'out_n' (L10, the load's copy to OUT) is optional.
    Other keys are ignored.

    At node X sum the input devices' go (A's and C's), the bleeder's go and the diode
    load's gm + go; go1 is every one of them but the load's.  The input-driven gm1 is A's
    alone when compensated (C's gate is VC, which a differential input leaves still) and
    A's plus C's in the twin.  gob is twice the main tail's go, Eext' as in eext_split.

    Returns the quantities fed in, eext (Eext'), ext_gain (vc/vcm; +1 for the twin's C
    gate on INN), and Table 1: ad (signed; |ad| is the benches' pair_ad = |v(X)|/vd),
    acm (the benches' pair_acm = |v(X)|/vcm), cmrr (ratio) and cmrr_db, gm_pair (S);
    with 'out_n', gm_ota = gm_pair gm_out_n / (gm3 + go3) (S), the OTA's Gm: the load
    turns the pair's current into v(X), its copies into output current, and X's copy
    reaches the output through the PMOS mirror as Y's does directly.

    The wells of the input devices are on VDD, so the tails follow vcm by only
    gm/(gm + gmb) and Table 1, which leaves the body effect out, reads acm some 30 %
    high against ngspice.
    """
    if not isinstance(compensated, bool):
        raise ParameterError(f"compensated must be True or False, got {compensated!r}")
    if not isinstance(op, Mapping):
        raise ParameterError(f"the operating point must map device keys to values, got {type(op).__name__}")
    gm_a = _op_value(op, "in_a", "gm", True)
    gm_c = _op_value(op, "in_c", "gm", True)
    go_a = _op_value(op, "in_a", "gds", False)
    go_c = _op_value(op, "in_c", "gds", False)
    go_bleed = _op_value(op, "bleed_x", "gds", False)
    gm3 = _op_value(op, "load_x", "gm", True)
    go3 = _op_value(op, "load_x", "gds", False)
    gob_ab = _op_value(op, "tail_ab", "gds", True)
    gob_cd = _op_value(op, "tail_cd", "gds", False)
    if compensated:
        gain = extractor_gain(_op_value(op, "ext_13", "gm", True), _op_value(op, "ext_14", "gm", True),
                              _op_value(op, "ext_13", "gds", False), _op_value(op, "ext_14", "gds", False),
                              _op_value(op, "ext_15", "gm", True), _op_value(op, "ext_15", "gds", False))
        gm1 = gm_a
    else:
        gain = 1.0
        gm1 = gm_a + gm_c
    go1 = go_a + go_c + go_bleed
    gob = 2 * gob_ab
    e = eext_split(gain, gob_ab, gob_cd)
    ratio = cmrr(gm1, go1, gm3, go3, gob, e)
    out = {
        "gm1": gm1, "go1": go1, "gm3": gm3, "go3": go3, "gob": gob, "ext_gain": gain, "eext": e,
        "ad": ad(gm1, go1, gm3, go3),
        "acm": acm(gm1, go1, gm3, go3, gob, e),
        "cmrr": ratio,
        "cmrr_db": 20 * math.log10(ratio) if math.isfinite(ratio) else math.inf,
        "gm_pair": gm_pair(gm1, go1, gm3, go3),
    }
    if "out_n" in op:
        out["gm_ota"] = out["gm_pair"] * _op_value(op, "out_n", "gm", True) / (gm3 + go3)
    return out


# ---------------------------------------------------------------------------------------
# sizes


@dataclass(frozen=True)
class OtaSizes:
    """The OTA's sizes: widths and lengths in um (one unit), counts as whole numbers.

    in_*: each input device (A, B, C, D) is in_units units of in_w x in_l.
    load_*: the NMOS load diodes, their 1:out_ratio copies, the two NMOS diodes on NB and
    their 1:bleed_ratio bleeders, all of load_w x load_l.
    tail_*: three PMOS diodes on IBIAS, two 1:tail_ratio tail mirrors and a 1:nb_ratio
    mirror to NB, all of tail_w x tail_l.
    pout_*: the PMOS 1:1 output mirror.  ext_*: T13, T14 one unit each, T15 two units.
    """

    in_w: float
    in_l: float
    in_units: int
    load_w: float
    load_l: float
    out_ratio: int
    bleed_ratio: int
    tail_w: float
    tail_l: float
    tail_ratio: int
    nb_ratio: int
    pout_w: float
    pout_l: float
    ext_w: float
    ext_l: float

    _COUNTS = ("in_units", "out_ratio", "bleed_ratio", "tail_ratio", "nb_ratio")
    # (kind, width, length) of each device size, for the kit's ranges
    _DEVICES = (("pfet", "in_w", "in_l"), ("nfet", "load_w", "load_l"), ("pfet", "tail_w", "tail_l"),
                ("pfet", "pout_w", "pout_l"), ("pfet", "ext_w", "ext_l"))

    def __post_init__(self) -> None:
        for f in fields(self):
            value = getattr(self, f.name)
            if f.name in self._COUNTS:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise ParameterError(f"{f.name} must be a whole number of units >= 1, got {value!r}")
            else:
                is_number = isinstance(value, (int, float)) and not isinstance(value, bool)
                if not (is_number and math.isfinite(value) and value > 0):
                    raise ParameterError(f"{f.name} must be a positive size in um, got {value!r}")
        # Each node carries one tail, tail_ratio/3 Iref; its bleeder takes bleed_ratio *
        # nb_ratio/6 Iref, and the load must keep some.
        if self.bleed_ratio * self.nb_ratio >= BIAS_N_DIODES * self.tail_ratio:
            raise ParameterError(
                f"bleed_ratio {self.bleed_ratio} x nb_ratio {self.nb_ratio} bleeds "
                f"{self.bleed_ratio * self.nb_ratio / (BIAS_P_DIODES * BIAS_N_DIODES):g} Iref from a load node "
                f"that carries {self.tail_ratio / BIAS_P_DIODES:g} Iref (tail_ratio {self.tail_ratio}): "
                f"the loads would carry nothing")

    def check(self, kit: Kit) -> None:
        """Each device's W and L within the kit's range (one line naming the first that
        is not)."""
        for kind, w_name, l_name in self._DEVICES:
            dev = kit.device(kind)
            for name, lo, hi in ((w_name, dev.wmin, dev.wmax), (l_name, dev.lmin, dev.lmax)):
                value = getattr(self, name)
                if not lo <= value <= hi:
                    raise ParameterError(f"{name}={value:g} um lies outside the kit's {kind} range {lo:g}..{hi:g} um")




@dataclass(frozen=True)
class Branches:
    """Branch currents (A) with ideal mirrors, each for one device (all its units)."""

    iref: float
    bias_diode: float     # each of the three PMOS diodes on IBIAS
    tail: float           # each tail
    input: float          # each input device, half its tail
    nb: float             # the PMOS mirror into NB
    bleed_diode: float    # each NMOS diode on NB
    bleed: float          # each bleeder
    load: float           # each load diode: its node's current less the bleeder's
    out: float            # each 1:B load copy, and each device of the PMOS output mirror


def branch_currents(sizes: OtaSizes, iref: float) -> Branches:
    """The branch currents the ratios set from Iref, mirrors taken as ideal.  The load
    current is a difference (a tail less a bleeder), so the mirrors' errors reach it
    enlarged by tail / load (4x at the reference sizes)."""
    if not isinstance(sizes, OtaSizes):
        raise ParameterError(f"sizes must be an OtaSizes, got {type(sizes).__name__}")
    iref = _number("iref", iref)
    if iref <= 0:
        raise ParameterError(f"iref must be a positive current in A, got {iref!r}")
    unit_p = iref / BIAS_P_DIODES
    tail = sizes.tail_ratio * unit_p
    nb = sizes.nb_ratio * unit_p
    bleed_diode = nb / BIAS_N_DIODES
    bleed = sizes.bleed_ratio * bleed_diode
    load = tail - bleed
    return Branches(iref=iref, bias_diode=unit_p, tail=tail, input=tail / 2, nb=nb, bleed_diode=bleed_diode,
                    bleed=bleed, load=load, out=sizes.out_ratio * load)


# ---------------------------------------------------------------------------------------
# the kit's gate oxide


def gate_cox(kit: Kit, kind: str, corner: str = "tt") -> float:
    """The thick oxide's Cox (F/um^2) = epsrox eps0 / toxe, both read from the model
    cards (every bin) of the kit's `kind` device in the files the corner's library
    section includes; kit.py has no oxide constant.  Used for gate capacitances only."""
    dev = kit.device(kind)
    toxe, epsrox = model_card_values(kit, kind, ("toxe", "epsrox"), corner)
    return epsrox * EPSILON_0 / toxe / UM2_PER_M2


# ---------------------------------------------------------------------------------------
# the square law at a temperature


def _kelvin(temp: float) -> float:
    t = _number("temp", temp)
    if t <= -KELVIN_AT_0C:
        raise ParameterError(f"temp is in C and must lie above absolute zero, got {temp!r}")
    return t + KELVIN_AT_0C


def thermal_voltage(temp: float) -> float:
    """kT/q (V) at `temp` C."""
    return BOLTZMANN_OVER_Q * _kelvin(temp)


def kp_at(dev: MosDevice, temp: float) -> float:
    """kit kp (A/V^2) scaled from 27 C as mobility, (T/T27)^-1.5."""
    return dev.kp * 1e-6 * (_kelvin(temp) / _kelvin(T_FIT_C)) ** MOBILITY_EXPONENT


def vth_at(dev: MosDevice, temp: float) -> float:
    """kit |vth| (V) falling 1 mV/K from 27 C."""
    return dev.vth + VTH_DRIFT * (_number("temp", temp) - T_FIT_C)


@dataclass(frozen=True)
class DeviceOp:
    """One device's square-law bias point (W: all its units, um)."""

    kind: str
    w: float
    l: float
    id: float             # A
    vov: float            # V, square law
    vgs: float            # V, magnitude: |vth| + vov
    gm: float             # S, 2 Id / Vov capped at Id / (n Ut)
    gds: float            # S, lambda Id, lambda = lambda_l / L
    ic: float             # inversion coefficient Id / (2 n kp Ut^2 W/L)

    def op(self) -> dict[str, float]:
        """In the form table1_from_op reads (ngspice's names)."""
        return {"id": self.id, "gm": self.gm, "gds": self.gds}

    def __getitem__(self, key: str) -> float:
        # read like ngspice's record of the same device, so one check serves both
        try:
            return self.op()[key]
        except KeyError:
            raise KeyError(f"a hand operating point has id, gm and gds, not {key!r}") from None


def device_op(kit: Kit, kind: str, w: float, l: float, id: float, temp: float) -> DeviceOp:
    """Square law with channel-length modulation at `temp` C; gm/Id is capped at
    1/(n Ut) where the device leaves strong inversion, as in hand/mirror.py."""
    dev = kit.device(kind)
    w, l, id = _number("w", w), _number("l", l), _number("id", id)
    if not (w > 0 and l > 0 and id > 0):
        raise ParameterError(f"a device needs a positive W, L and Id, got W={w} L={l} um, Id={id} A")
    kp, ut = kp_at(dev, temp), thermal_voltage(temp)
    vov = math.sqrt(2 * id / (kp * w / l))
    return DeviceOp(kind=kind, w=w, l=l, id=id, vov=vov, vgs=vth_at(dev, temp) + vov,
                    gm=min(2 * id / vov, id / (SLOPE_FACTOR * ut)), gds=dev.lambda_l / l * id,
                    ic=id / (2 * SLOPE_FACTOR * kp * ut ** 2 * w / l))


def inversion_coefficients(kit: Kit, sizes: OtaSizes, iref: float,
                           temps: tuple[float, ...] = TEMPS) -> dict[float, float]:
    """The input device's IC = Id / (2 n kp Ut^2 W/L) at each temperature (C); above
    about 10 it is in strong inversion."""
    sizes.check(kit)
    b = branch_currents(sizes, iref)
    return {t: device_op(kit, "pfet", sizes.in_w * sizes.in_units, sizes.in_l, b.input, t).ic for t in temps}


# ---------------------------------------------------------------------------------------
# the OTA

# Device roles as the cell names them (avidcells/cells/ota_sym.py's ROLE_PATHS), and the
# bias diodes that have no copy there.
ROLES = ("in_a", "in_b", "in_c", "in_d", "load_x", "load_y", "out_n9", "out_n", "mirror_p", "out_p",
         "tail_ab", "tail_cd", "nb", "bleed_x", "bleed_y", "bias_diode", "bleed_diode")
EXT_ROLES = ("ext_13", "ext_14", "ext_15")
HAND_CORNER = "tt"     # the corner kit.py's constants were fitted at


@dataclass(frozen=True)
class OtaHand:
    """Predicted figures of the OTA (or its twin) at one temperature, typical models."""

    compensated: bool
    temp: float           # C
    vdd: float            # V
    vcm: float            # V, the inputs' common mode; the output held at it
    cl: float             # F, the buffer's load
    branches: Branches
    devices: Mapping[str, DeviceOp]   # by role (ROLES, and EXT_ROLES when compensated)
    vc: float | None      # V, the extractor's output (None: the twin has none)
    tail_vsd: tuple[float, float]     # V, |Vds| of the AB and CD tails: their headroom
    idd: float            # A, from VDD, the bias branch (Iref) included
    gm: float             # S, the OTA's Gm (Table 1's G times B)
    adm: float            # V/V, eq 3.7 with that Gm
    ugf: float            # Hz, Gm / (2 pi CL), buffer connection
    c_x: float            # F, at X (and Y): the load diode's and its copy's gate area times Cox
    c_x2: float           # F, at X2: both output-mirror gates times Cox
    f_x: float            # Hz, the load-mirror pole
    f_x2: float           # Hz, the output-mirror pole (a doublet with its zero at 2 f_x2)
    phase_margin: float   # deg
    pair: Mapping[str, float]         # table1_from_op at the hand's operating point
    mirror_leak: float    # the fraction of X's copy the PMOS output mirror loses
    cmrr: float           # ratio, output held: 2 pair cmrr / mirror_leak

    @property
    def adm_db(self) -> float:
        return 20 * math.log10(self.adm)

    @property
    def cmrr_db(self) -> float:
        return 20 * math.log10(self.cmrr) if math.isfinite(self.cmrr) else math.inf

    @property
    def ic_in(self) -> float:
        return self.devices["in_a"].ic

    def figures(self) -> dict[str, float]:
        """Keyed like the benches' figures: idd (A), gm (S), adm_dc (dB), ugf (Hz),
        phase_margin (deg), cmrr_50hz (dB, output held; the poles lie far above 50 Hz, so
        the DC figure), ic_in."""
        return {"idd": self.idd, "gm": self.gm, "adm_dc": self.adm_db, "ugf": self.ugf,
                "phase_margin": self.phase_margin, "cmrr_50hz": self.cmrr_db, "ic_in": self.ic_in}


def predict(kit: Kit, sizes: OtaSizes, *, compensated: bool, iref: float, vdd: float, vcm: float, cl: float,
            temp: float) -> OtaHand:
    """The OTA's square-law bias point and predicted figures at `temp` C, typical models.

    iref: the bias current the bench sinks from IBIAS (A); vdd (V); vcm: the inputs'
    common mode, the output held at it (V); cl: the buffer's load (F).

    Phase margin, buffer connection: the output pole sets UGF = Gm / (2 pi CL); the load
    node X (and Y) has a pole at its conductance over C_X, and half the signal then
    passes the output mirror's pole at X2, which with the direct half makes a doublet
    (pole f_x2, zero 2 f_x2): PM = 90 - atan(fu/f_x) - atan(fu/f_x2) + atan(fu/(2 f_x2)).
    Each node's capacitance is its gates' whole area times the model's Cox (gate_cox):
    more than their saturated Cgs (2/3 of it), the surplus standing in for the junctions
    and overlaps left out.

    The OTA's CMRR (output held): a common-mode v(X) = v(Y) reaches the output only
    through the output mirrors' residue: X's copy passes the PMOS mirror, which loses
    leak = (gds11 + gds9) / (gm11 + gds11 + gds9) of it at X2, while Y's copy does not.
    The differential signal reaches the output from both nodes: CMRR = 2 pair cmrr / leak.
    Left out: the copies' gm also differ by lambda times their Vds difference, which
    cancels part of the leak; and gds = lambda Id, fitted in strong inversion, reads the
    bias mirrors' outputs (tails, NB, bleeders: moderate inversion, the tails near their
    knee) 2 to 5 times low.  The two err in opposite senses.
    """
    if not isinstance(compensated, bool):
        raise ParameterError(f"compensated must be True or False, got {compensated!r}")
    if not isinstance(sizes, OtaSizes):
        raise ParameterError(f"sizes must be an OtaSizes, got {type(sizes).__name__}")
    sizes.check(kit)
    vdd, vcm, cl = _number("vdd", vdd), _number("vcm", vcm), _number("cl", cl)
    if not 0 < vdd <= kit.supply_max:
        raise ParameterError(f"vdd must lie in 0..{kit.supply_max} V, got {vdd!r}")
    if not 0 < vcm < vdd:
        raise ParameterError(f"vcm must lie between the rails 0 and {vdd} V, got {vcm!r}")
    if not cl > 0:
        raise ParameterError(f"cl must be a positive capacitance in F, got {cl!r}")
    b = branch_currents(sizes, iref)
    s = sizes
    dev = functools.partial(device_op, kit, temp=temp)
    inp = dev("pfet", s.in_w * s.in_units, s.in_l, b.input)
    tail = dev("pfet", s.tail_w * s.tail_ratio, s.tail_l, b.tail)
    load = dev("nfet", s.load_w, s.load_l, b.load)
    copy = dev("nfet", s.load_w * s.out_ratio, s.load_l, b.out)
    bleed = dev("nfet", s.load_w * s.bleed_ratio, s.load_l, b.bleed)
    pout = dev("pfet", s.pout_w, s.pout_l, b.out)
    d: dict[str, DeviceOp] = {
        "in_a": inp, "in_b": inp, "in_c": inp, "in_d": inp, "load_x": load, "load_y": load,
        "out_n9": copy, "out_n": copy, "mirror_p": pout, "out_p": pout, "tail_ab": tail, "tail_cd": tail,
        "nb": dev("pfet", s.tail_w * s.nb_ratio, s.tail_l, b.nb), "bleed_x": bleed, "bleed_y": bleed,
        "bias_diode": dev("pfet", s.tail_w, s.tail_l, b.bias_diode),
        "bleed_diode": dev("nfet", s.load_w, s.load_l, b.bleed_diode),
    }
    idd = b.iref + 2 * b.tail + b.nb + 2 * b.out
    # T13's gate at vcm, source at VDD; T15 twice as wide at the same current density
    # has the same overdrive, so vc = Vsg15 = VDD - vcm.
    vc = None
    pfet = kit.device("pfet")
    if compensated:
        vov_ext = vdd - vcm - vth_at(pfet, temp)
        if vov_ext <= 0:
            raise ParameterError(f"the extractor is off: VDD - vcm = {vdd - vcm:g} V is not above the PMOS "
                                 f"|vth| {vth_at(pfet, temp):.3f} V at {temp:g} C")
        i13 = kp_at(pfet, temp) / 2 * s.ext_w / s.ext_l * vov_ext ** 2
        d["ext_13"] = d["ext_14"] = dev("pfet", s.ext_w, s.ext_l, i13)
        d["ext_15"] = dev("pfet", s.ext_w * EXT_15_UNITS, s.ext_l, EXT_15_UNITS * i13)
        idd += EXT_15_UNITS * i13
        vc = vdd - vcm
    v_tail_cd = (vc if compensated else vcm) + inp.vgs
    tail_vsd = (vdd - (vcm + inp.vgs), vdd - v_tail_cd)

    pair = table1_from_op({k: v.op() for k, v in d.items()}, compensated)
    gm = pair["gm_ota"]
    adm = abs(twin_adm(gm, d["out_n"].gds, d["out_p"].gds))

    c_x = gate_cox(kit, "nfet") * s.load_w * s.load_l * (1 + s.out_ratio)
    c_x2 = gate_cox(kit, "pfet") * s.pout_w * s.pout_l * 2
    g_x = pair["gm3"] + pair["go3"] + pair["go1"]
    g_x2 = d["mirror_p"].gm + d["mirror_p"].gds + d["out_n9"].gds
    f_x, f_x2 = g_x / (2 * math.pi * c_x), g_x2 / (2 * math.pi * c_x2)
    ugf = gm / (2 * math.pi * cl)
    pm = 90 - math.degrees(math.atan(ugf / f_x) + math.atan(ugf / f_x2) - math.atan(ugf / (2 * f_x2)))

    leak = (d["mirror_p"].gds + d["out_n9"].gds) / g_x2
    return OtaHand(compensated=compensated, temp=float(temp), vdd=vdd, vcm=vcm, cl=cl, branches=b, devices=d,
                   vc=vc, tail_vsd=tail_vsd, idd=idd, gm=gm, adm=adm, ugf=ugf, c_x=c_x, c_x2=c_x2, f_x=f_x,
                   f_x2=f_x2, phase_margin=pm, pair=pair, mirror_leak=leak, cmrr=2 * pair["cmrr"] / leak)


# ---------------------------------------------------------------------------------------
# from the spec's conditions (spec/ota_sym.yaml)


def _spec_conditions(conditions: Mapping[str, object]) -> dict[str, float]:
    if not isinstance(conditions, Mapping):
        raise ParameterError(f"conditions must be the spec's conditions mapping, got {type(conditions).__name__}")
    out = {}
    for key, name in (("supply", "vdd"), ("iref", "iref"), ("load_buffer", "cl")):
        if key not in conditions:
            raise ParameterError(f"the spec's conditions lack '{key}'")
        out[name] = _number(f"conditions '{key}'", conditions[key])
    # The benches hold the inputs and the output at mid-supply (spec/ota_sym.yaml).
    out["vcm"] = out["vdd"] / 2
    return out


def analyse(kit: Kit, sizes: OtaSizes, conditions: Mapping[str, object], corner: str = HAND_CORNER,
            temp: float = T_FIT_C, compensated: bool = True) -> OtaHand:
    """predict() at the spec's conditions: supply, iref and load_buffer from `conditions`
    (spec/ota_sym.yaml), the inputs and output at mid-supply.  The kit's constants are
    typical ones: any corner but tt is refused, not silently taken as tt."""
    if corner != HAND_CORNER:
        raise ParameterError(f"the hand analysis has the kit's {HAND_CORNER} constants only, got corner {corner!r}")
    return predict(kit, sizes, compensated=compensated, temp=temp, **_spec_conditions(conditions))


def hand_figures(kit: Kit, sizes: OtaSizes, conditions: Mapping[str, object], corner: str = HAND_CORNER,
                 temp: float = T_FIT_C, compensated: bool = True) -> dict[str, float]:
    """The hand's figures at the spec's conditions, keyed like the benches' (SI units,
    gains in dB, angles in deg; OtaHand.figures), and for the compensated OTA
    cmrr_50hz_margin (dB over the twin at the same conditions)."""
    h = analyse(kit, sizes, conditions, corner, temp, compensated)
    figures = h.figures()
    if compensated:
        twin = analyse(kit, sizes, conditions, corner, temp, compensated=False)
        figures["cmrr_50hz_margin"] = h.cmrr_db - twin.cmrr_db
    return figures


# ---------------------------------------------------------------------------------------
# input-referred noise
#
# Each device's drain-current noise is referred to the input through the transconductance
# that carries a signal to the same place.  A current into X (or Y) reaches the output as
# the input device's own current would: the noise of A, B, C, D, the loads and the
# bleeders is divided by gm_in, the signal gm per side: A's alone when compensated (C's
# gate is VC, which a differential input leaves still), A's plus C's in the twin.  (A's
# noise current partly returns through the shared tail into B, but the difference between
# the two sides is the whole of it.)  A current into X2 or OUT (the load copies, the PMOS
# output mirror) is divided by the OTA's Gm.  Left out, because they enter as common mode
# that the output mirror rejects: the tails and their bias diodes, NB and the bleeders'
# diodes (one gate for both bleeders), and the extractor (VC drives C and D alike).
#
# The compensation pair adds noise without adding signal: C and D carry the same current
# as A and B, so in the compensated OTA they add as much noise power as A and B do.  The
# twin puts the same devices on the inputs: with the same currents everywhere its noise
# currents are the same and its gm_in and Gm twice the compensated OTA's, so its
# input-referred noise is half (6 dB under) the compensated OTA's at every frequency.
# Where the noise comes from (power over 0.5 .. 500 Hz, tt 27 C), ngspice / this estimate:
# the bleeders 75 / 59 %, the loads 10 / 20 %, A B C D 11 / 14 % (C and D alone 5.6 / 7 %),
# the load copies 3.4 / 6.6 %, the PMOS output mirror 0.6 / 1.6 %.  The bleeders lead
# because they carry three times the loads' current at the same density, and the flicker
# current grows with the current; ngspice gives them more than the hand because its
# bleeders run above their ideal 1.5 Iref and its loads under their 0.5 Iref.
#
# Thermal: 4 k T gamma gm per device, gamma = 2/3 (long-channel saturation).
#
# Flicker: the kit's g5v0d10v5 cards use BSIM4's unified model (FNOIMOD 1; KF is 0), with
# NOIA NOIB NOIC and EF read from the cards (every bin alike: pfet 3e40, 8.53e24, 8.4e7,
# 0.88; nfet 2.6e41, 0, 0, 0.89).  In saturation of a long device (Esat L ~400 V at L 20
# um) Vdseff ~ Vdsat ~ (Vgsteff + 2 Ut)/Abulk, so the charge density at the drain end, Nl,
# is near 0 and the model's strong-inversion term becomes
#     Ssi = q^2 k T Id mu_eff / (1e10 Abulk Cox L^2 f^ef) [NOIA ln(1 + N0/N*) + NOIB N0 + NOIC N0^2/2]
# with N0 = Cox Vgsteff / q (Vgsteff taken as the square law's Vov) and N* = n Cox Ut / q
# (N* = Ut (Cox + Cdep + Cit) / q, n = 1 + (Cdep + Cit)/Cox, taken as SLOPE_FACTOR), and
# mu_eff/Abulk as the kit's kp/Cox (the square law's Id = kp/2 W/L Vov^2 is BSIM's
# mu Cox W/(2 Abulk L) Vgsteff^2).  BSIM4 combines it with the weak-inversion term
#     Swi = NOIA k T Id^2 / (1e10 W L N*^2 f^ef)
# as Ssi Swi / (Ssi + Swi); at these sizes Ssi is 5 to 20 times smaller and sets it.  Left
# out: the channel-length modulation term (Swi times DeltaL/L, ~0.5 % at L 20 um) and the
# 1e10 is BSIM4's own (its manual's unit convention for NOIA .. NOIC, and ngspice's b4noi.c).
# Both terms scale so that a device of m units is the same as one of m times the width.

BOLTZMANN = 1.380649e-23               # J/K
ELEMENTARY_CHARGE = 1.602176634e-19    # C
M_PER_UM = 1e-6
THERMAL_GAMMA = 2.0 / 3.0
BSIM4_FLICKER_SCALE = 1e10
UNIFIED_FLICKER = 1                    # BSIM4 FNOIMOD of the form above
NOISE_BAND = (0.5, 500.0)              # Hz, the spec's input_noise row
FLICKER_CARD = ("fnoimod", "noia", "noib", "noic", "ef", "lintnoi")
# where a device's noise current lands: X or Y (referred by gm_in), X2 or OUT (by Gm)
NODE_ROLES = ("in_a", "in_b", "in_c", "in_d", "load_x", "load_y", "bleed_x", "bleed_y")
OUTPUT_ROLES = ("out_n9", "out_n", "mirror_p", "out_p")


@dataclass(frozen=True)
class Flicker:
    """A kit device's BSIM4 flicker parameters, from its model cards (every bin alike)."""

    noia: float
    noib: float
    noic: float
    ef: float             # the density falls as 1/f^ef
    lintnoi: float        # m, taken off each end of L


def flicker_params(kit: Kit, kind: str, corner: str = HAND_CORNER) -> Flicker:
    """The flicker parameters of the kit's `kind` device in the files of the corner's library
    section; KitError unless its cards use the unified model (FNOIMOD 1) the hand's form
    is derived from."""
    dev = kit.device(kind)
    fnoimod, noia, noib, noic, ef, lintnoi = model_card_values(kit, kind, FLICKER_CARD, corner)
    if fnoimod != UNIFIED_FLICKER:
        raise KitError(f"{dev.cell}: fnoimod = {fnoimod:g}, but the hand's flicker form is BSIM4's unified model "
                       f"(fnoimod {UNIFIED_FLICKER})")
    return Flicker(noia, noib, noic, ef, lintnoi)


def flicker_coefficient(kit: Kit, d: DeviceOp, temp: float) -> tuple[float, float]:
    """(A, ef) of the drain current's flicker density A / f^ef (A^2/Hz, f in Hz) of a
    saturated device at its hand bias point `d` (all its units) at `temp` C: BSIM4's
    unified model reduced as this section's comment says, typical models."""
    fl = flicker_params(kit, d.kind)
    cox = gate_cox(kit, d.kind) * UM2_PER_M2          # F/m^2
    kt = BOLTZMANN * _kelvin(temp)
    w, l = d.w * M_PER_UM, d.l * M_PER_UM - 2 * fl.lintnoi
    n0 = cox * d.vov / ELEMENTARY_CHARGE
    nstar = SLOPE_FACTOR * cox * thermal_voltage(temp) / ELEMENTARY_CHARGE
    traps = fl.noia * math.log(1 + n0 / nstar) + fl.noib * n0 + fl.noic * n0 * n0 / 2
    strong = (ELEMENTARY_CHARGE ** 2 * kt * d.id * kp_at(kit.device(d.kind), temp) * traps
              / (BSIM4_FLICKER_SCALE * cox * cox * l * l))
    weak = fl.noia * kt * d.id ** 2 / (BSIM4_FLICKER_SCALE * w * l * nstar * nstar)
    return strong * weak / (strong + weak), fl.ef


def _band(band: tuple[float, float]) -> tuple[float, float]:
    if not (isinstance(band, (tuple, list)) and len(band) == 2):
        raise ParameterError(f"band must be (low, high) in Hz, got {band!r}")
    lo, hi = _number("band low", band[0]), _number("band high", band[1])
    if not 0 < lo < hi:
        raise ParameterError(f"band must run from a positive frequency upwards, got {lo:g} .. {hi:g} Hz")
    return lo, hi


@dataclass(frozen=True)
class NoiseHand:
    """The hand's input-referred noise of the OTA (or its twin) at one temperature, typical
    models, by device role: white thermal densities and flicker terms b / f^ef (V^2/Hz)."""

    compensated: bool
    temp: float           # C
    gm_in: float          # S: refers a noise current into X or Y to the input
    gm_ota: float         # S: refers one into X2 or OUT
    thermal: Mapping[str, float]                  # role -> V^2/Hz
    flicker: Mapping[str, tuple[float, float]]    # role -> (b in V^2 Hz^(ef-1), ef)

    def _roles(self, roles: tuple[str, ...] | None) -> tuple[str, ...]:
        if roles is None:
            return tuple(self.thermal)
        unknown = [r for r in roles if r not in self.thermal]
        if unknown:
            raise ParameterError(f"no noise of role(s) {', '.join(unknown)} (known: {', '.join(self.thermal)})")
        return tuple(roles)

    def density(self, f: float, roles: tuple[str, ...] | None = None) -> float:
        """Input-referred density at f Hz (V/sqrt(Hz)), of `roles` (default all)."""
        f = _number("f", f)
        if f <= 0:
            raise ParameterError(f"f must be a positive frequency in Hz, got {f!r}")
        return math.sqrt(sum(self.thermal[r] + self.flicker[r][0] / f ** self.flicker[r][1]
                             for r in self._roles(roles)))

    def power(self, band: tuple[float, float] = NOISE_BAND, roles: tuple[str, ...] | None = None) -> float:
        """Input-referred noise power over `band` (V^2), of `roles` (default all)."""
        lo, hi = _band(band)
        total = 0.0
        for r in self._roles(roles):
            b, ef = self.flicker[r]
            span = math.log(hi / lo) if ef == 1 else (hi ** (1 - ef) - lo ** (1 - ef)) / (1 - ef)
            total += self.thermal[r] * (hi - lo) + b * span
        return total

    def rms(self, band: tuple[float, float] = NOISE_BAND) -> float:
        """Input-referred noise over `band` (V rms)."""
        return math.sqrt(self.power(band))

    def shares(self, band: tuple[float, float] = NOISE_BAND) -> dict[str, float]:
        """Each role's fraction of the noise power over `band`."""
        total = self.power(band)
        return {r: self.power(band, (r,)) / total for r in self.thermal}


def input_noise(kit: Kit, h: OtaHand) -> NoiseHand:
    """The input-referred noise of the OTA `h` (predict's, typical models, at h.temp)."""
    if not isinstance(h, OtaHand):
        raise ParameterError(f"input_noise takes predict()'s OtaHand, got {type(h).__name__}")
    kt = BOLTZMANN * _kelvin(h.temp)
    gm_in, gm_ota = h.pair["gm1"], h.gm
    thermal, flicker = {}, {}
    for roles, g in ((NODE_ROLES, gm_in), (OUTPUT_ROLES, gm_ota)):
        for r in roles:
            d = h.devices[r]
            thermal[r] = 4 * kt * THERMAL_GAMMA * d.gm / g ** 2
            a, ef = flicker_coefficient(kit, d, h.temp)
            flicker[r] = (a / g ** 2, ef)
    return NoiseHand(compensated=h.compensated, temp=h.temp, gm_in=gm_in, gm_ota=gm_ota, thermal=thermal,
                     flicker=flicker)


# ---------------------------------------------------------------------------------------
# Under mismatch: what converts the common mode, and the offset
#
# The kit's mismatch is a threshold shift per device, sigma a_vt / sqrt(W L m) (its only
# term in the models the benches load).  In a pair on a tail of output conductance g_t,
# with a common mode v_c on both gates, the source node moves by v_s = G v_c / S, where
# G = gm_1 + gm_2, S = G + Gmb + Gds + g_t (the wells on VDD: the body sees v_s).  Each
# device's current moves by gm_k (v_s - v_c) + (gmb_k + gds_k) v_s (its drain sits on a
# diode load), so the pair's differential current per volt of common mode is
#     i_d / v_c = [-(gm_1 - gm_2)(Gmb + Gds + g_t) + (gmb_1 - gmb_2 + gds_1 - gds_2) G] / S.
# A threshold difference dV between the two splits the tail current at the shared source:
# dI = gm dV, and each conductance follows the current with its own exponent at a fixed
# source and bulk (a = d ln gm / d ln I, a_b for gmb, a_d for gds; sim/exponents.py
# measures them on the kit's models: a_b exceeds a by 0 .. 0.02 and a_d by 0.01 .. 0.09
# over -40 .. 100 C for the input devices).  With G = 2 gm, Gmb = 2 gmb, Gds = 2 gds:
#     i_d / v_c = (gm^2 dV / I) [2 (a_b - a) gmb + 2 (a_d - a) gds - a g_t] / S
# three first-order terms of one threshold mismatch: the tail's common-mode current
# (g_t v_s) divided by the unequal gm, against the body effect and the devices' own
# output conductance, which the source's swing drives and which follow the current a
# little more steeply than gm.  gmb is ten times g_t, so a difference of a few hundredths
# in its exponent is as large as the tail term: the two cancel where they are equal
# (near 100 C in this design).

def vt_sigma(kit: Kit, dev: Mapping[str, float]) -> float:
    """A device's threshold sigma (V) from the kit's Pelgrom constant, for an operating
    point that gives its kind, w and l of one unit (um or m) and m."""
    kind = dev.get("kind") if isinstance(dev, Mapping) else None
    if kind not in kit.devices:
        raise ParameterError(f"device kind must be one of {', '.join(kit.devices)}, got {kind!r}")
    w, l, m = (_number(k, dev.get(k)) for k in ("w", "l", "m"))
    scale = 1e6 if w < 1e-3 else 1.0       # ngspice reports metres
    return kit.devices[kind].a_vt * 1e-3 / math.sqrt(w * scale * l * scale * m)


@dataclass(frozen=True)
class PairConversion:
    """One pair's common-mode conversion under its own threshold mismatch, per volt of
    threshold difference (A/V per V): the tail term, the body term, the output-conductance
    term; the gm exponent and the sigma of the threshold difference (V)."""

    tail: float
    body: float
    gds: float
    alpha: float
    sigma_dv: float

    @property
    def per_volt(self) -> float:
        return self.tail + self.body + self.gds

    @property
    def rms(self) -> float:
        """The rms differential current per volt of common mode (A/V)."""
        return abs(self.per_volt) * self.sigma_dv


def pair_conversion(kit: Kit, a: Mapping[str, float], b: Mapping[str, float], g_tail: float,
                    exponents) -> PairConversion:
    """The formula above for the pair of devices `a`, `b` (ngspice operating points: id, gm,
    gds, gmbs, kind, w, l, m) on a tail of output conductance `g_tail` (S), with the
    device's exponents (`gm`, `gmb`, `gds` attributes: sim/exponents.py's Exponents)."""
    for name, d in (("a", a), ("b", b)):
        if not isinstance(d, Mapping):
            raise ParameterError(f"pair_conversion: device {name} must be an operating point, got {d!r}")
    try:
        al, al_b, al_d = (_number(f"exponent {k}", getattr(exponents, k)) for k in ("gm", "gmb", "gds"))
    except AttributeError:
        raise ParameterError(f"pair_conversion: exponents must give gm, gmb and gds, got {exponents!r}") from None
    gm = (_op_value({"a": a}, "a", "gm", True) + _op_value({"b": b}, "b", "gm", True)) / 2
    gds = (_op_value({"a": a}, "a", "gds", False) + _op_value({"b": b}, "b", "gds", False)) / 2
    gmb = (abs(_number("a gmbs", a.get("gmbs"))) + abs(_number("b gmbs", b.get("gmbs")))) / 2
    i = (abs(_number("a id", a.get("id"))) + abs(_number("b id", b.get("id")))) / 2
    g_t = _conductance("g_tail", g_tail)
    s = 2 * gm + 2 * gmb + 2 * gds + g_t
    k = gm * gm / i / s
    sigma = math.hypot(vt_sigma(kit, a), vt_sigma(kit, b))
    return PairConversion(tail=-k * al * g_t, body=k * 2 * (al_b - al) * gmb, gds=k * 2 * (al_d - al) * gds,
                          alpha=al, sigma_dv=sigma)


# The median of |x| for x normal with mean 0: 0.674 sigma (a common-mode transconductance
# under mismatch is such a sum of independent draws, at 50 Hz practically real).
MEDIAN_OF_ABS_NORMAL = 0.6745


def mismatch_cmrr(kit: Kit, op: Mapping[str, Mapping[str, float]], compensated: bool,
                  exponents: Mapping[str, object]) -> dict:
    """The median CMRR under threshold mismatch predicted from one operating point (roles as
    table1_from_op's, with 'tail_ab', 'tail_cd' and 'in_a'..'in_d'): each pair's rms
    conversion, the loads' for the twin (its input pairs' common-mode current, which the
    compensated OTA cancels at X and Y, meets the mismatch of the load mirrors: sigma of
    the copy error gm_load dV / I_load on each side), and the CMRR of the rms sum over the
    input Gm; the median is MEDIAN_OF_ABS_NORMAL of the rms.  `exponents` maps 'ab' and
    'cd' to each pair's device exponents (sim/exponents.py)."""
    if not isinstance(compensated, bool):
        raise ParameterError(f"compensated must be True or False, got {compensated!r}")
    g_ab = _op_value(op, "tail_ab", "gds", True)
    g_cd = _op_value(op, "tail_cd", "gds", True)
    if not isinstance(exponents, Mapping) or not {"ab", "cd"} <= set(exponents):
        raise ParameterError(f"mismatch_cmrr: exponents must map 'ab' and 'cd', got {exponents!r}")
    ab = pair_conversion(kit, op["in_a"], op["in_b"], g_ab, exponents["ab"])
    cd = pair_conversion(kit, op["in_c"], op["in_d"], g_cd, exponents["cd"])
    gm_a = _op_value(op, "in_a", "gm", True)
    gm_c = _op_value(op, "in_c", "gm", True)
    groups = {"inputs_ab": ab.rms, "pair_cd": cd.rms}
    if compensated:
        gm_in = gm_a
        loads = 0.0
    else:
        gm_in = gm_a + gm_c
        # the nominal common-mode current into each load node: half of each tail's
        # common-mode current, the source following by about G/S (the same in both pairs)
        gm2, gmb2, gds2 = 2 * gm_a, 2 * abs(op["in_a"]["gmbs"]), 2 * _op_value(op, "in_a", "gds", False)
        follow = gm2 / (gm2 + gmb2 + gds2 + g_ab)
        i_node = (g_ab + g_cd) / 2 * follow
        rel = []
        for role in ("load_x", "load_y", "out_n9", "out_n"):
            d = op[role]
            rel.append(_op_value(op, role, "gm", True) / abs(_number(f"{role} id", d.get("id"))) * vt_sigma(kit, d))
        # a copy ratio's error is the difference of the diode's and the output device's
        loads = i_node * math.sqrt(sum(r * r for r in rel))
    groups["loads"] = loads
    rms = math.sqrt(sum(g * g for g in groups.values()))
    median = gm_in / (MEDIAN_OF_ABS_NORMAL * rms)
    return {"groups": groups, "rms": rms, "gm_in": gm_in, "median_cmrr_db": 20 * math.log10(median),
            "alpha_ab": ab.alpha, "tail_term_ab": ab.tail, "body_term_ab": ab.body, "gds_term_ab": ab.gds,
            "alpha_cd": cd.alpha, "tail_term_cd": cd.tail, "body_term_cd": cd.body, "gds_term_cd": cd.gds,
            "group_median_db": {g: 20 * math.log10(gm_in / (MEDIAN_OF_ABS_NORMAL * v)) if v > 0 else math.inf
                                for g, v in groups.items()}}


def offset_sigma(kit: Kit, op: Mapping[str, Mapping[str, float]], compensated: bool) -> dict:
    """The input offset sigma from one operating point: every device's threshold sigma
    turned into a current error at X or Y (gm dV) and referred to the input by the input
    Gm at that node (A's gm; A's plus C's in the twin); the output mirror's at the output,
    by the OTA's Gm.  The compensation devices C and D carry current but no signal: their
    errors count in full while the Gm that divides them is half the twin's.  Returns the
    sigma (V) and each role's share of its square."""
    gm_a = _op_value(op, "in_a", "gm", True)
    gm_in = gm_a if compensated else gm_a + _op_value(op, "in_c", "gm", True)
    node = ("in_a", "in_b", "in_c", "in_d", "load_x", "load_y", "bleed_x", "bleed_y")
    out_side = ("out_n9", "out_n", "mirror_p", "out_p")
    var = {}
    for role in node:
        if role in op:
            var[role] = (_op_value(op, role, "gm", True) * vt_sigma(kit, op[role]) / gm_in) ** 2
    # the output devices copy X and Y: an error of theirs is a fraction of the node's
    # current, gm dV / I of it, referred as that fraction of the node's signal current
    for role in out_side:
        if role in op:
            d = op[role]
            frac = _op_value(op, role, "gm", True) / abs(_number(f"{role} id", d.get("id"))) * vt_sigma(kit, d)
            i_node = abs(_number("load_x id", op["load_x"].get("id")))
            var[role] = (frac * i_node / gm_in) ** 2
    total = sum(var.values())
    return {"sigma": math.sqrt(total), "shares": {r: v / total for r, v in var.items()}}
