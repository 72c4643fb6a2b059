"""Block `ota_sym`: the symmetric OTA with gate-gate common-mode compensation, 3.3 V,
inputs in strong inversion, and its uncompensated twin, both drawn from the library's
primitives (schematic level: the layout is the next issue's).

    IBIAS --+-- PMOS mirror 1:tail_ratio --> TAIL_AB (sources of A, B)
            +-- PMOS mirror 1:tail_ratio --> TAIL_CD (sources of C, D)
            +-- PMOS mirror 1:nb_ratio   --> NB
    NB ----- two NMOS mirrors 1:bleed_ratio: bleeders that take a fixed DC current
             out of X and Y, so the loads carry a quarter of the node current
    quad (PMOS): A gate INN, drain X;  B gate INP, drain Y;   (T1, T2)
                 C gate VC,  drain X;  D gate VC,  drain Y    (T1b, T2b; the twin: INN, INP)
    NMOS mirrors 1:out_ratio: X -> X2 and Y -> OUT; PMOS mirror 1:1: X2 -> OUT
    extractor (bare devices, no primitive fits): T13/T14 (gates INP/INN) from VDD to VC,
             T15 (two units) a diode from VC to VSS with its n-well on VC

Why the compensation pair has a tail of its own: with one shared tail the compensation
holds the tail node still, every input device sees the whole common-mode swing on its
Vgs, and the gm mismatch of the four devices converts it into a differential current
(Monte Carlo median CMRR ~38 dB at tt).  On its own tail the pair C-D follows VC
(= -vcm) and draws the opposite tail-conductance current to A-B's, so the common-mode
currents cancel at X and Y without any node held still (see spec/ota_sym.md).

The twin is the same circuit with C and D on the inputs and no extractor: the same
primitives, currents and load operating points, twice the Gm.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from .. import schematic
from ..devices import Mos, mos
from ..errors import ParameterError
from ..hand import ota_sym as hand
from ..kit import Kit
from ..plots import mc_histogram_point, ota_plots
from ..estimate import ota_area_estimate
from ..sim.ota_cm import attribution_table, cm_table, run_attribution, run_cm_sweep, vcm_offset
from ..sim.ota_offset import offset_table, run_offset
from ..sim.ota_stretch import run_ota_stretch
from ..sim.ota_sweeps import run_ota_sweeps
from ..sim.ota_sym import run_ota_benches
from ..sim.ota_thd import AMPLITUDES
from ..spec import Figure
from .base import Cell, Check, Param, Problems, outside
from .mirror import MirrorParams, mirror_params, mirror_schematic, mirror_symbol
from .quad import QuadParams, quad_params, quad_schematic, quad_symbol

PINS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
RAILS = ("VDD", "VSS")
# Each device's role (the hand analysis's names) -> its instance path in the netlist the
# schematic gives: primitive instance, then the primitive's device (xschem's names).
ROLE_PATHS = {
    "in_a": "xinput.xma", "in_b": "xinput.xmb", "in_c": "xinput.xmc", "in_d": "xinput.xmd",
    "load_x": "xload_x.xm1", "out_n9": "xload_x.xm2", "load_y": "xload_y.xm1", "out_n": "xload_y.xm2",
    "mirror_p": "xout_p.xm1", "out_p": "xout_p.xm2",
    "tail_ab": "xtail_ab.xm2", "tail_cd": "xtail_cd.xm2", "nb": "xbias_nb.xm2",
    "bleed_x": "xbleed_x.xm2", "bleed_y": "xbleed_y.xm2",
    "ext_13": "xm13", "ext_14": "xm14", "ext_15": "xm15",
}


@dataclass(frozen=True)
class OtaParams:
    """A checked OTA: its primitives (each checked by its own cell's rules) and the
    extractor's unit device."""

    name: str
    twin: str
    sizes: hand.OtaSizes
    quad: QuadParams                      # the compensated OTA's input devices
    quad_twin: QuadParams                 # the twin's: C and D on the inputs
    mirrors: tuple[tuple[str, MirrorParams, dict[str, str]], ...]   # (role, params, pin -> net)
    ext: Mos

    @property
    def primitives(self) -> tuple[str, ...]:
        return tuple(m.name for _, m, _ in self.mirrors) + (self.quad.name, self.quad_twin.name)


# (role, kind, size prefix, ratio attribute, IREF net, OUT net): the mirrors both OTAs share
MIRRORS = (
    ("tail_ab", "pfet", "tail", "tail_ratio", "IBIAS", "TAIL_AB"),
    ("tail_cd", "pfet", "tail", "tail_ratio", "IBIAS", "TAIL_CD"),
    ("bias_nb", "pfet", "tail", "nb_ratio", "IBIAS", "NB"),
    ("bleed_x", "nfet", "load", "bleed_ratio", "NB", "X"),
    ("bleed_y", "nfet", "load", "bleed_ratio", "NB", "Y"),
    ("load_x", "nfet", "load", "out_ratio", "X", "X2"),
    ("load_y", "nfet", "load", "out_ratio", "Y", "OUT"),
    ("out_p", "pfet", "pout", None, "X2", "OUT"),
)


def ota_params(kit: Kit, name: str, values: dict) -> OtaParams:
    """Every primitive checked by its own cell's rules at the edge; ParameterError names
    each wrong one, one line each."""
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"ota name must be an identifier, got {name!r}")
    problems = Problems()
    twin = values.get("twin") or f"{name}_twin"
    twin_ok = twin.isidentifier() and twin != name
    if not twin_ok:
        problems.add(f"ota {name}: twin must be an identifier other than the OTA's name, got {twin!r}")
    try:
        sizes = hand.OtaSizes(**{k: values[k] for k in hand.OtaSizes.__dataclass_fields__})
    except ParameterError as e:
        # every primitive is drawn from the sizes: nothing more to check without them
        problems.add(f"ota {name}: {e}")
        problems.raise_all()
    mirrors = []
    # Mirrors of one size share their problems (a tail_w the kit refuses is every PMOS
    # mirror's): one line each, naming every mirror it holds for.
    refused: dict[str, list[str]] = {}
    for role, kind, prefix, ratio, iref, out in MIRRORS:
        n = getattr(sizes, ratio) if ratio else 1
        try:
            m = mirror_params(kit, f"{name}_{role}", kind, getattr(sizes, f"{prefix}_w"),
                              getattr(sizes, f"{prefix}_l"), n=n)
        except ParameterError as e:
            for line in str(e).splitlines():
                refused.setdefault(line, []).append(role)
            continue
        mirrors.append((role, m, {"IREF": iref, "OUT": out, m.rail: m.rail}))
    for line, roles in refused.items():
        problems.add(f"ota {name}, mirror{'s' if len(roles) > 1 else ''} {', '.join(roles)}: {line}")
    common = dict(ga="INN", gb="INP", da="X", db="Y", dc="X", dd="Y", sab="TAIL_AB", scd="TAIL_CD")
    quad = quad_twin = None
    with problems.catch(f"ota {name}"):
        quad = quad_params(kit, f"{name}_input", "pfet", sizes.in_w, sizes.in_l, units=sizes.in_units,
                           arrangement=values["in_arrangement"], gc="VC", gd="VC", **common)
        # the twin's quad has the same sizes: checked once the OTA's passes, so a wrong
        # size is named once (and a wrong twin name once, above)
        if twin_ok:
            quad_twin = quad_params(kit, f"{twin}_input", "pfet", sizes.in_w, sizes.in_l, units=sizes.in_units,
                                    arrangement=values["in_arrangement"], gc="INN", gd="INP", **common)
    ext = None
    with problems.catch(f"ota {name}"):
        ext = mos(kit, "pfet", sizes.ext_w, sizes.ext_l)
    problems.raise_all()
    return OtaParams(name, twin, sizes, quad, quad_twin, tuple(mirrors), ext)


def ota_condition_problems(kit: Kit, c: dict) -> dict[str, str]:
    """The run's conditions against what the OTA's benches take: condition -> what is
    wrong.  Each is positive already (its Param); the supply is held to the devices'
    rating (sim/ota_sym.py's bench_context) and must hold the THD bench's largest sine
    about mid-supply (sim/ota_thd.py's AMPLITUDES, refused by its _amplitudes)."""
    supply = c["supply"]
    lowest = max(AMPLITUDES)
    if not lowest <= supply <= kit.supply_max:
        return {"supply": outside("supply", supply, "V", f"{lowest:g} <= supply <= {kit.supply_max:g} V",
                                  f"the THD bench's {lowest:g} Vpp sine about mid-supply stays between the rails, "
                                  f"and the {kit.name} devices' maximum")}
    problems = {}
    sweep = c.get("cm_sweep") or {}
    offsets = sweep.get("offsets") or []
    if not offsets or any(not isinstance(o, (int, float)) or not 0 < supply / 2 + o < supply for o in offsets):
        problems["cm_sweep"] = (f"cm_sweep.offsets {offsets!r}: the input common mode offsets (V from "
                                f"mid-supply) must be numbers that keep it inside the {supply:g} V supply")
    elif 0 not in offsets or not isinstance(sweep.get("range"), (int, float)) or \
            not all(any(math.isclose(o, s * sweep["range"]) for o in offsets) for s in (-1, 1)):
        problems["cm_sweep"] = (f"cm_sweep: the offsets must hold mid-supply (0) and +-range "
                                f"(range {sweep.get('range')!r})")
    mc = c.get("monte_carlo") or {}
    for pt in (c.get("attribution") or {}).get("points") or [None]:
        if not (isinstance(pt, list) and len(pt) == 2 and pt[0] in mc.get("corners", ())
                and any(math.isclose(float(pt[1]), t) for t in mc.get("temps", ()))):
            problems["attribution"] = (f"attribution.points: {pt!r} is not a [corner, temperature] of the "
                                       f"Monte Carlo's set")
            break
    return problems


# --- schematic side -----------------------------------------------------------------

def _symbol_pins(sym: str) -> dict[str, tuple[float, float]]:
    """Pin name -> centre of its pin box, read from a symbol's `B 5` lines."""
    pins = {}
    for line in sym.splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            x1, y1, x2, y2 = (float(v) for v in line.split()[2:6])
            name = line.split("name=", 1)[1].split()[0].rstrip("}")
            pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _instance(sym_name: str, sym_text: str, inst: str, x: int, y: int, nets: dict[str, str], k: int) -> tuple[str, int]:
    """A subcircuit symbol placed at (x, y) with a label on every pin: pin -> net."""
    text = f"C {{{sym_name}.sym}} {x} {y} 0 0 {{name={inst}}}\n"
    for pin, (px, py) in _symbol_pins(sym_text).items():
        if pin not in nets:
            raise ParameterError(f"{sym_name}: pin {pin} has no net in the OTA")
        text += schematic.label(int(x + px), int(y + py), nets[pin], k, rot=2 if px < 0 else 0)
        k += 1
    return text, k


def _extractor(p: OtaParams, k: int) -> tuple[str, int]:
    """T13, T14 and T15 as kit devices: a common-source pair whose drains join and a
    diode whose n-well rides on its source fit no primitive."""
    text = ""
    devices = (("M13", 1, {"D": "VC", "G": "INP", "S": "VDD", "B": "VDD"}),
               ("M14", 1, {"D": "VC", "G": "INN", "S": "VDD", "B": "VDD"}),
               ("M15", 2, {"D": "VSS", "G": "VSS", "S": "VC", "B": "VC"}))
    for i, (name, mult, nets) in enumerate(devices):
        x, y = 1600 + 200 * i, 600
        text += schematic.device(p.ext, name, x, y, mult)
        # the kit's PMOS symbol: drain at the bottom, source on top, gate left, bulk right
        for pin, (dx, dy) in (("D", (20, 30)), ("G", (-20, 0)), ("S", (20, -30)), ("B", (20, 0))):
            text += schematic.label(x + dx, y + dy, nets[pin], k, rot=2 if pin == "G" else 0)
            k += 1
    return text, k


def ota_schematic(p: OtaParams, compensated: bool) -> str:
    """The OTA from its primitives' symbols (and the extractor's kit devices when compensated)."""
    text = schematic.HEADER
    k = 0
    for i, (role, m, nets) in enumerate(p.mirrors):
        part, k = _instance(m.name, mirror_symbol(m), f"x{role}", 400 * (i % 4), 300 * (i // 4), nets, k)
        text += part
    quad = p.quad if compensated else p.quad_twin
    part, k = _instance(quad.name, quad_symbol(quad), "xinput", 600, 700, {n: n for n in quad.pins}, k)
    text += part
    if compensated:
        part, k = _extractor(p, k)
        text += part
    for j, pin in enumerate(PINS):
        text += f"C {{iopin.sym}} -400 {-60 + 40 * j} 0 0 {{name=p{j + 1} lab={pin}}}\n"
    return text


def ota_symbol(p: OtaParams, compensated: bool) -> str:
    """Inputs left, output right, IBIAS below the inputs, VDD on top, VSS at the bottom."""
    what = "gate-gate compensated" if compensated else "uncompensated twin"
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        "P 4 4 -60 -60 -60 60 60 0 -60 -60 {}",
        "L 4 -80 -30 -60 -30 {}", "L 4 -80 30 -60 30 {}", "L 4 60 0 80 0 {}",
        "L 4 0 -30 0 -60 {}", "L 4 0 30 0 60 {}", "L 4 -80 50 -60 50 {}",
        "B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}",
        "B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}",
        "B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}",
        "B 5 -82.5 47.5 -77.5 52.5 {name=IBIAS dir=inout}",
        "B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}",
        "B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}",
        "T {+} -55 -40 0 0 0.2 0.2 {}", "T {-} -55 20 0 0 0.2 0.2 {}",
        "T {@symname} -60 -80 0 0 0.25 0.25 {}",
        "T {@name} -60 65 0 0 0.25 0.25 {}",
        f"T {{{what}}} -45 -8 0 0 0.12 0.12 {{}}",
    ]
    return "\n".join(lines) + "\n"


# --- datasheet ----------------------------------------------------------------------

# (heading, figure, factor to the unit, format): each figure beside its independent check
CHECK_COLUMNS = (
    ("Idd (uA)", "idd", 1e6, ".3f"), ("sum of branches (uA)", "idd_branches", 1e6, ".3f"),
    ("Gm DC sweep (uS)", "gm", 1e6, ".3f"), ("Gm AC 50 Hz (uS)", "gm_ac", 1e6, ".3f"),
    ("DC gain (dB)", "adm_dc", 1, ".1f"), ("Gm x Rout (dB)", "adm_gm_rout", 1, ".1f"),
    ("CMRR two-source (dB)", "cmrr_50hz", 1, ".1f"), ("CMRR Ad/Acm runs (dB)", "cmrr_50hz_sep", 1, ".1f"),
    ("PSRR (dB)", "psrr_50hz", 1, ".1f"),
    ("UGF probe (kHz)", "ugf", 1e-3, ".1f"), ("Gm/(2 pi CL) (kHz)", "ugf_gm", 1e-3, ".1f"),
    ("phase margin (deg)", "phase_margin", 1, ".1f"), ("states", "op_states", 1, ".0f"),
    ("IC input", "ic_in", 1, ".1f"),
)
# the Monte Carlo statistics of each OTA per point: (heading, figure without the OTA's prefix)
MC_FIGURES = (("median", "cmrr_50hz_median"), ("min", "cmrr_50hz_min"), ("P10", "cmrr_50hz_p10"))
MC_SAMPLE = "cmrr_50hz_mc"
MC_MARGIN = "cmrr_50hz_margin_mc_median"
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
# the stretch rows' figures, each beside its independent check
STRETCH_COLUMNS = (
    ("noise 0.5-500 Hz (uVrms)", "vn_in_rms", 1e6, ".2f"),
    ("output noise / gain (uVrms)", "vn_check_out_over_gain", 1e6, ".2f"),
    ("hand, tt (uVrms)", "vn_hand", 1e6, ".2f"),
    ("THD 0.1 Vpp (%)", "thd_100mvpp", 100, ".2e"), ("THD 0.5 Vpp (%)", "thd_500mvpp", 100, ".2e"),
    ("fourier 0.5 Vpp (%)", "thd_fourier_500mvpp", 100, ".2e"), ("static 0.5 Vpp (%)", "thd_static_500mvpp", 100, ".2e"),
    ("THD 1 Vpp (%)", "thd_1vpp", 100, ".3f"), ("fourier 1 Vpp (%)", "thd_fourier_1vpp", 100, ".3f"),
    ("output range (V)", "output_range", 1, ".3f"), ("its estimate (V)", "output_range_est", 1, ".3f"),
    ("from (V)", "output_low", 1, ".3f"), ("to (V)", "output_high", 1, ".3f"),
    ("Gm range (V)", "gm_linear_range", 1, ".3f"), ("its estimate (V)", "gm_linear_range_est", 1, ".3f"),
)
PLOT_WORDS = {
    "loop_gain": "loop gain in buffer connection, 10 pF, UGF and phase margin marked",
    "cmrr_psrr_f": "CMRR and PSRR against frequency, output held",
    # the point it is drawn at is added (mc_words)
    "cmrr_mc": "Monte Carlo of the CMRR at 50 Hz, both OTAs, the 70 dB limit and the medians marked",
    "gm_vd": "Gm against the differential input, output held",
    "noise": "input-referred noise density",
    "fft": "spectrum of the buffered 0.5 Vpp sine at 50 Hz",
}


def _table_value(figs: dict, key: tuple, factor: float, fmt: str) -> str:
    v = figs.get(key)
    return "-" if v is None else format(v * factor, fmt)


def _check_table(head: list[str], columns: tuple, nominal: dict, points: list, p: OtaParams) -> list[str]:
    out = ["| " + " | ".join(head + [c[0] for c in columns]) + " |", "|" + "---|" * (len(head) + len(columns))]
    for view, corner, temp in points:
        for who, prefix in ((p.name, ""), (p.twin, "twin_")):
            cells = [view, corner, f"{temp:g}", who]
            cells += [_table_value(nominal, (prefix + fig, view, corner, temp), k, fmt) for _, fig, k, fmt in columns]
            out.append("| " + " | ".join(cells) + " |")
    return out


def _point_order(point: tuple[str, str, float]) -> tuple:
    view, corner, temp = point
    return (view, CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner, temp)


def mc_head(p: OtaParams) -> list[str]:
    """The Monte Carlo table's headings."""
    return (["view", "corner", "temp (C)", "runs"]
            + [f"{who} {word} (dB)" for who in (p.name, p.twin) for word, _ in MC_FIGURES]
            + ["margin of the medians (dB)"])


def mc_lines(p: OtaParams, figures: list[Figure]) -> list[str]:
    """The Monte Carlo of both OTAs, one line per point (view, corner, temperature): each
    OTA's median, minimum and 10th percentile of that point's samples, and the margin of
    the medians.  Samples of different points are never pooled into one statistic."""
    stats = {(f.figure, f.view, f.corner, f.temp): f.value for f in figures if f.seed is None}
    samples: dict[tuple, dict[str, list[int]]] = {}
    for f in figures:
        if f.seed is not None and f.figure in (MC_SAMPLE, "twin_" + MC_SAMPLE):
            samples.setdefault((f.view, f.corner, f.temp), {}).setdefault(f.figure, []).append(f.seed)
    points = {k[1:] for k in stats if k[0] in (MC_FIGURES[0][1], "twin_" + MC_FIGURES[0][1], MC_MARGIN)}
    points = sorted(points | set(samples), key=_point_order)
    if not points:
        return []
    seeds = sorted({s for at in samples.values() for got in at.values() for s in got})
    out = ["", "### Monte Carlo of the CMRR at 50 Hz, per corner and temperature", "",
           f"Fixed-seed mismatch runs of both OTAs at each point (the kit's *_mm sections; seeds "
           + (f"{seeds[0]} .. {seeds[-1]}" if seeds else "-") + ", the same seeds at every point, sample k the same "
           "draw at each; each sample's differential and common-mode responses from one mismatched instance). Each "
           "point's median, minimum and 10th percentile are of that point's samples alone, never pooled across "
           "points; the median row (cmrr_median_mc) is judged at every point of its set.", ""]
    head = mc_head(p)
    out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def value(key: tuple) -> str:
        v = stats.get(key)
        return "-" if v is None else f"{v:.1f}"

    for view, corner, temp in points:
        counts = [len(samples.get((view, corner, temp), {}).get(prefix + MC_SAMPLE, [])) for prefix in ("", "twin_")]
        cells = [view, corner, f"{temp:g}", str(counts[0]) if counts[0] == counts[1] else f"{counts[0]}/{counts[1]}"]
        cells += [value((prefix + fig, view, corner, temp)) for prefix in ("", "twin_") for _, fig in MC_FIGURES]
        cells.append(value((MC_MARGIN, view, corner, temp)))
        out.append("| " + " | ".join(cells) + " |")
    lows = []
    median = MC_FIGURES[0][1]
    for words, fig in ((f"median of {p.name}", median), (f"median of {p.twin}", "twin_" + median),
                       ("margin of the medians", MC_MARGIN)):
        at = [(stats[(fig, *pt)], pt) for pt in points if (fig, *pt) in stats]
        if at:
            v, (view, corner, temp) = min(at, key=lambda x: x[0])
            lows.append(f"{words} {v:.1f} dB ({view} {corner} {temp:g} C)")
    if lows:
        out += ["", f"Lowest over the {len(points)} point(s): " + "; ".join(lows) + "."]
    return out


def read_mc_table(text: str, p: OtaParams) -> dict[tuple[str, str, float], dict[str, float]]:
    """The Monte Carlo table a page prints, read back: (view, corner, temp) -> {figure
    (with the twin's prefix; runs as `runs`): value}; a line it cannot read raises
    ValueError."""
    head = mc_head(p)
    names = ([f"{prefix}{fig}" for prefix in ("", "twin_") for _, fig in MC_FIGURES] + [MC_MARGIN])
    out: dict = {}
    inside = False
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            inside = False
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells == head:
            inside = True
            continue
        if not inside or cells[0].startswith("---"):
            continue
        if len(cells) != len(head):
            raise ValueError(f"line {n}: {len(cells)} cells, the Monte Carlo table has {len(head)}")
        try:
            row = {"runs": float(cells[3].split("/")[0])}
            row.update({name: float(v) for name, v in zip(names, cells[4:]) if v != "-"})
            out[(cells[0], cells[1], float(cells[2]))] = row
        except ValueError:
            raise ValueError(f"line {n}: cannot read the Monte Carlo table line {line!r}") from None
    return out


def cm_range_figures(figures: list[Figure], reach: float) -> list[Figure]:
    """The lowest Monte Carlo median CMRR over the swept input common modes within
    `reach` (V) of mid-supply, per OTA and point: cmrr_50hz_median_cm02 (twin_ for the
    twin).  A point short of a swept offset inside the reach gets NaN with the missing
    offsets named, never the lowest of what is there."""
    wanted: dict[tuple[str, str, str, float], dict[float, float]] = {}
    swept = set()
    for f in figures:
        got = vcm_offset(f.figure)
        if got is None:
            continue
        name, offset = got
        prefix = "twin_" if name.startswith("twin_") else ""
        if name != f"{prefix}cmrr_50hz_median" or abs(offset) > reach + 1e-9:
            continue
        swept.add(round(offset, 4))
        wanted.setdefault((prefix, f.view, f.corner, f.temp, f.rc), {})[round(offset, 4)] = f.value
    out = []
    for (prefix, view, corner, temp, rc), by in sorted(wanted.items(), key=lambda kv: (kv[0][0], kv[0][2], kv[0][3])):
        missing = sorted(swept - set(by))
        name = f"{prefix}cmrr_50hz_median_cm{round(reach * 10):02d}"
        if missing or any(math.isnan(v) for v in by.values()):
            out.append(Figure(name, math.nan, view, corner, temp, rc,
                              note=f"no median at offset(s) {', '.join(f'{o:+g} V' for o in missing) or 'NaN'}"))
        else:
            out.append(Figure(name, min(by.values()), view, corner, temp, rc))
    return out


def mc_words(figures: list[Figure]) -> str:
    """The histogram's caption, naming the point it is drawn at."""
    point = mc_histogram_point(figures)
    words = PLOT_WORDS["cmrr_mc"]
    if point is None:
        return words
    view, corner, temp = point
    return words.replace("at 50 Hz,", f"at 50 Hz at {corner} {temp:g} C ({view}-layout samples),", 1)


def under_mismatch_lines(p: OtaParams, figures: list[Figure]) -> list[str]:
    """The attribution, the CMRR against the input common mode with the range over which
    each CMRR row holds, the offset, and the area estimate: each section only where the
    run measured it."""
    names = {"comp": p.name, "twin": p.twin}
    out = []
    if any(f.figure.endswith("gcm_ms_mm_all") for f in figures):
        out += ["", "### Which devices set the CMRR under mismatch", "",
                "The Monte Carlo of the CMRR (the same 40 seeds) with the mismatch on in one device group at a "
                "time, every other device at its nominal threshold (avidcells/sim/ota_cm.py: the kit's threshold "
                "mismatch, its only mismatch term in these models, scales as 1/sqrt(l w mult); a copy of the "
                "netlist with a group's mult raised 1e12-fold, m unchanged, switches that group off and leaves "
                "every other draw as it was). Share: the group's part of the mean-square common-mode "
                "transconductance above the nominal one; the sum check holds the groups' sum against the "
                "whole. `make attribution` prints the same table.", "", "```"]
        out += attribution_table(figures, names) + ["```"]
    if any(vcm_offset(f.figure) for f in figures):
        limit = 70.0
        out += ["", "### CMRR against the input common mode", "",
                "Nominal CMRR (two-source method) and the Monte Carlo median, min over the same seeds, with the "
                "input common mode moved from mid-supply and the output held at the same voltage. The range "
                f"lines say over which swept common modes the median holds the {limit:g} dB row "
                "(cmrr_median_mc, whose limit is judged at mid-supply); the design target cmrr_cm_range_target "
                "asks it within 0.2 V of mid-supply.", "", "```"]
        out += cm_table(figures, names, None, limit) + ["```"]
    if any(f.figure == "offset_sigma" for f in figures):
        out += ["", "### Input offset under mismatch", "",
                "The same seeds, buffer connection (OUT on INN, INP at mid-supply): the offset V(out) - V(inp) of "
                "each sample; its check is the output current with the output held, over the sample's own Gm "
                "(avidcells/sim/ota_offset.py, benches/ota_sym/offset.spice).", "", "```"]
        out += offset_table(figures, names) + ["```"]
    area = [f for f in figures if f.figure == "area_estimate"]
    if area:
        out += ["", "### Area estimate", "",
                f"{area[0].value:.4f} mm2: the primitives' own layouts (the OTA's mirrors, its input quad, the "
                "extractor's devices priced at the quad's area per um2 of gate) measured box by box, times 1.3 for "
                "assembly and routing (avidcells/estimate.py gives the reason); not the block's layout, which "
                "does not exist yet (the area row waits for it)."]
    return out


def datasheet_lines(p: OtaParams, figures: list[Figure], plots: list[str] = ()) -> list[str]:
    """Both OTAs at every corner and temperature, each figure beside its independent
    check; the stretch rows beside theirs; the Monte Carlo of both; the plots."""
    nominal = {(f.figure, f.view, f.corner, f.temp): f.value for f in figures if f.seed is None}
    points = sorted({(f.view, f.corner, f.temp) for f in figures if f.seed is None and f.figure == "idd"},
                    key=_point_order)
    out = ["### Both OTAs, each figure beside its independent check", "",
           f"{p.name} (compensated) and {p.twin} (twin: the same primitives, C and D on the inputs, no "
           "extractor); output held at mid-supply for Gm, CMRR and PSRR; buffer connection with the load for the "
           "UGF, the phase margin and the operating-point search (stable states found by transients from five "
           "output voltages and a supply ramp; more than one fails the block).", ""]
    head = ["view", "corner", "temp (C)", "OTA"]
    out += _check_table(head, CHECK_COLUMNS, nominal, points, p)
    # in corner and temperature order, whatever order the parallel runs finished in, so an
    # unchanged design writes an unchanged page
    margins = sorted(((f.view, f.corner, f.temp, f.value) for f in figures if f.figure == "cmrr_50hz_margin"),
                     key=lambda m: _point_order(m[:3]))
    if margins:
        out += ["", "CMRR at 50 Hz of the compensated OTA above its twin (dB), nominal devices: " +
                ", ".join(f"{c} {t:g} C {v:.1f}" for _, c, t, v in margins) + "."]
    if any(f.figure == "vn_in_rms" for f in figures):
        out += ["", "### Stretch rows, each beside its independent check", "",
                "Noise: ngspice's input-referred integral over 0.5 .. 500 Hz, the output noise divided by the "
                "gain point by point, and the hand estimate (typical constants, at the run's temperature). THD of a "
                "buffered 50 Hz sine around mid-supply with 10 pF, one whole period after two (rectangular window), "
                "harmonics 2 to 9: the project's FFT, ngspice's fourier on the same period, and the static transfer "
                "curve (valid while the distortion is static; not at 1 Vpp, where the buffer clips). Output range: "
                "the span where the buffer's gain error stays within 1 %, against the output devices' and input "
                "pairs' headroom at the operating point. Gm range: where Gm stays within 10 % of its peak, "
                "against the load starving or the square law, whichever comes first.", ""]
        out += _check_table(head, STRETCH_COLUMNS, nominal, points, p)
    out += mc_lines(p, figures)
    out += under_mismatch_lines(p, figures)
    if plots:
        out += ["", "### Plots", "", "Each plot states its conditions (corner, temperature, load, supply)."]
        for name in plots:
            key = name[len(p.name) + 1:].rsplit(".", 1)[0]
            words = PLOT_WORDS.get(key) or (f"CMRR at 50 Hz against temperature, corner {key.rsplit('_', 1)[1]}, both OTAs"
                                            if key.startswith("cmrr_temp_") else key)
            if key == "cmrr_mc":
                words = mc_words(figures)
            out += ["", f"![{words}]({name})"]
    return out


def read_check_table(text: str) -> dict[tuple[str, str, str, float], dict[str, float]]:
    """The check table a page prints, read back: (OTA, view, corner, temp) -> {figure:
    value in the column's unit}; a line of the table it cannot read raises ValueError."""
    out: dict = {}
    head = ["view", "corner", "temp (C)", "OTA"] + [c[0] for c in CHECK_COLUMNS]
    inside = False
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            inside = False
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells == head:
            inside = True
            continue
        if not inside or cells[0].startswith("---"):
            continue
        if len(cells) != len(head):
            raise ValueError(f"line {n}: {len(cells)} cells, the check table has {len(head)}")
        try:
            key = (cells[3], cells[0], cells[1], float(cells[2]))
            out[key] = {fig: float(v) for (_, fig, _, _), v in zip(CHECK_COLUMNS, cells[4:]) if v != "-"}
        except ValueError:
            raise ValueError(f"line {n}: cannot read the check table line {line!r}") from None
    return out


def hand_notes(kit: Kit, p: OtaParams, conditions: dict) -> list[str]:
    """The hand analysis the sizes come from (avidcells/hand/ota_sym.py), for the datasheet."""
    figs = hand.hand_figures(kit, p.sizes, conditions)
    return [f"Hand analysis (square law from the kit constants, tt 27 C): supply {figs['idd'] * 1e6:.2f} uA, "
            f"Gm {figs['gm'] * 1e6:.2f} uS, DC gain {figs['adm_dc']:.1f} dB, UGF {figs['ugf'] / 1e3:.1f} kHz "
            f"at {conditions['load_buffer'] * 1e12:g} pF, phase margin {figs['phase_margin']:.0f} deg; the "
            f"milestone report spec/ota_sym.md gives the reasons for each size and row."]


# --- the cell -----------------------------------------------------------------------

# Each size: (what it is, the default design's value).  The default design is the
# table's (spec/ota_sym.yaml gives each value's reason; a test holds the two equal), so
# a designer re-sizes one thing with one flag.
SIZES = {
    "in_w": ("input quad: width of one unit device (um)", 1.0),
    "in_l": ("input quad: channel length (um)", 20.0),
    "in_units": ("input quad: unit devices per device, even", 2),
    "load_w": ("NMOS loads and bleeders: unit width (um)", 2.0),
    "load_l": ("NMOS loads and bleeders: channel length (um)", 20.0),
    "out_ratio": ("load mirrors 1:B (the OTA's current gain B)", 3),
    "bleed_ratio": ("bleeder mirrors 1:j from NB", 3),
    "tail_w": ("PMOS bias and tail mirrors: unit width (um)", 24.0),
    "tail_l": ("PMOS bias and tail mirrors: channel length (um)", 20.0),
    "tail_ratio": ("tail mirrors 1:n from IBIAS (each tail)", 6),
    "nb_ratio": ("NB mirror 1:k from IBIAS", 3),
    "pout_w": ("PMOS output mirror: unit width (um)", 1.0),
    "pout_l": ("PMOS output mirror: channel length (um)", 20.0),
    "ext_w": ("extractor devices T13-T15: width (um)", 0.5),
    "ext_l": ("extractor devices T13-T15: channel length (um)", 20.0),
}


class OtaSym(Cell):
    name = "ota_sym"
    params = tuple(Param(k, type(d), h, default=d) for k, (h, d) in SIZES.items()) + (
        Param("in_arrangement", str, "input quad: cc (two cross-coupled rows) or row", default="cc",
              choices=("cc", "row")),
        Param("twin", str, "name of the uncompensated twin's schematic (default <name>_twin)", default=""),
    )
    conditions = (
        Param("supply", float, "supply voltage", positive=True, unit="V"),
        Param("iref", float, "bias reference current (the bench's ideal source)", positive=True, unit="A"),
        Param("load_buffer", float, "load capacitance of the buffer-connection rows", positive=True, unit="F"),
        Param("cmrr_frequency", float, "frequency of the CMRR and PSRR rows", positive=True, unit="Hz"),
    )
    views = ("pre",)          # schematic level: no layout yet
    has_layout = False

    def check(self, kit: Kit, name: str, values: dict) -> OtaParams:
        return ota_params(kit, name, values)

    def check_conditions(self, kit: Kit, conditions: dict) -> dict[str, str]:
        return ota_condition_problems(kit, conditions)

    def default_name(self, values: dict) -> str:
        return (f"ota_sym_in{values['in_w']:g}x{values['in_l']:g}_b{values['out_ratio']}"
                f"_j{values['bleed_ratio']}").replace(".", "p")

    def title(self, p: OtaParams) -> str:
        s = p.sizes
        return (f"{p.name}: symmetric OTA with gate-gate common-mode compensation (split tails), PMOS input "
                f"quad {s.in_units}x W {s.in_w:g} L {s.in_l:g} um, B = {s.out_ratio}, and its twin {p.twin}")

    def devices(self, p: OtaParams) -> list[Mos]:
        return sorted({m.unit for _, m, _ in p.mirrors} | {p.quad.unit, p.ext}, key=repr)

    def layout(self, kit: Kit, p: OtaParams, device_gds: dict[Mos, Path]) -> kdb.Layout:
        raise ParameterError(f"{p.name} is drawn at schematic level only: its layout is the next issue's")

    def schematic(self, p: OtaParams) -> str:
        return ota_schematic(p, compensated=True)

    def symbol(self, p: OtaParams) -> str:
        return ota_symbol(p, compensated=True)

    def extra_views(self, p: OtaParams) -> dict[str, str]:
        """The twin and every primitive's views, beside the OTA's (xschem finds them there)."""
        views = {f"{p.twin}.sch": ota_schematic(p, compensated=False),
                 f"{p.twin}.sym": ota_symbol(p, compensated=False)}
        for _, m, _ in p.mirrors:
            views[f"{m.name}.sch"], views[f"{m.name}.sym"] = mirror_schematic(m), mirror_symbol(m)
        for q in (p.quad, p.quad_twin):
            views[f"{q.name}.sch"], views[f"{q.name}.sym"] = quad_schematic(q), quad_symbol(q)
        return views

    def sim_tops(self, p: OtaParams) -> tuple[str, ...]:
        """The schematics the benches run on besides the cell's own: the twin."""
        return (p.twin,)

    def rails(self, p: OtaParams) -> tuple[str, ...]:
        return RAILS

    def geometry(self, kit: Kit, gds: Path, p: OtaParams) -> Check:
        raise ParameterError(f"{p.name} has no layout yet")

    def notes(self, kit: Kit, p: OtaParams, conditions: dict) -> list[str]:
        return hand_notes(kit, p, conditions)

    def datasheet_lines(self, p: OtaParams, figures: list[Figure], plots: list[str]) -> list[str]:
        return datasheet_lines(p, figures, plots)

    def simulate(self, kit: Kit, p: OtaParams, conditions: dict, dut: Path, view: str, corner: str,
                 temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int,
                 others: dict[str, Path] | None = None) -> list[Figure]:
        others = others or {}
        if p.twin not in others:
            raise ParameterError(f"{p.name}: no netlist of the twin {p.twin} to simulate")
        duts = {"comp": (Path(dut), p.name), "twin": (Path(others[p.twin]), p.twin)}
        if mc_runs:
            return self._monte_carlo(kit, p, duts, conditions, view, corner, tuple(temps), rc, Path(workdir), mc_runs)
        figures = run_ota_benches(kit, duts, conditions, corner, tuple(temps), view, rc, Path(workdir), 0)
        figures += run_ota_stretch(kit, duts, conditions, corner, tuple(temps), view, rc, Path(workdir),
                                   sizes=p.sizes)
        typical = conditions["sets"]["typical"]
        for t in temps:
            if corner in typical["corners"] and any(math.isclose(t, x) for x in typical["temps"]):
                # the area from the primitives' own measured layouts: a figure of the design,
                # not of the corner, kept at the typical point (the area rows' set)
                area, _ = ota_area_estimate(kit, p, Path(workdir) / "area")
                figures.append(Figure("area_estimate", area * 1e-6, view, corner, t, rc))
        return figures

    def _monte_carlo(self, kit: Kit, p: OtaParams, duts: dict, conditions: dict, view: str, corner: str,
                     temps: tuple[float, ...], rc: str, workdir: Path, mc_runs: int) -> list[Figure]:
        """Everything under mismatch, both OTAs, at `corner` and each of `temps` (the same
        seeds everywhere): the CMRR's Monte Carlo (one process per OTA: mc.spice loops the
        temperatures inside each sample), the offset in buffer connection, the CMRR
        against the input common mode, and, at the attribution's points, the Monte Carlo
        with mismatch on one device group at a time."""
        figures = run_ota_benches(kit, duts, conditions, corner, temps, view, rc, workdir, mc_runs, nominal=False)
        figures += run_offset(kit, duts, conditions, corner, temps, view, rc, workdir / "offset", runs=mc_runs)
        sweep = conditions["cm_sweep"]
        cm = run_cm_sweep(kit, duts, conditions, corner, temps, view, rc, workdir / "cm", runs=mc_runs,
                          offsets=tuple(float(o) for o in sweep["offsets"]))
        figures += cm + cm_range_figures(cm, float(sweep["range"]))
        points = [(c, float(t)) for c, t in conditions["attribution"]["points"] if c == corner]
        at = tuple(t for t in temps if any(math.isclose(t, x) for _, x in points))
        if at:
            figures += run_attribution(kit, duts, conditions, corner, at, view, rc, workdir / "attribution",
                                       runs=mc_runs)
        return figures

    def simulate_corner(self, kit: Kit, p: OtaParams, conditions: dict, dut: Path, view: str, corner: str,
                        rc: str, workdir: Path, others: dict[str, Path] | None = None) -> list[Figure]:
        """The CMRR at 50 Hz against temperature, over the spec's temperature_sweep set."""
        others = others or {}
        if p.twin not in others:
            raise ParameterError(f"{p.name}: no netlist of the twin {p.twin} to simulate")
        duts = {"comp": (Path(dut), p.name), "twin": (Path(others[p.twin]), p.twin)}
        temps = conditions["sets"]["temperature_sweep"]["temps"]
        return run_ota_sweeps(kit, duts, conditions, corner, view, rc, Path(workdir), temps=temps)

    def plots(self, p: OtaParams, run_folder: Path, figures: list[Figure], out_dir: Path) -> list[str]:
        return [path.name for path in ota_plots(Path(run_folder), figures, Path(out_dir), p.name)]


CELL = OtaSym()
