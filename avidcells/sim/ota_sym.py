"""Test benches of the symmetric OTA (`ota_sym`) and its uncompensated twin.

The benches are the ngspice decks in benches/ota_sym/ (see its README): op, gain, gm,
cmrr, loop and startup at each corner and temperature, and mc, the mismatch Monte Carlo
(at each corner and temperature it is asked for).
This module fills their setup, runs them one after another (one ngspice process per deck
and DUT, its temperatures looped inside) and turns what they print into `Figure`s.  The
arithmetic on node voltages and currents is the decks'; Python adds only what needs
figures from two decks or from the netlist:

  idd_branches   the drain currents of the devices whose source is the VDD pin, summed (the
                 independent check of idd)
  adm_gm_rout    20 log10(gm_ac x rout), the check of adm_dc
  ugf_gm         gm_ac / (2 pi cl), the check of ugf
  gm_id_in, ic_in  gm/Id of the input device on INN and its inversion coefficient (EKV)
  op_states, vout_settle_spread  the distinct states the startup runs settled in
  pair_ad, pair_acm  |v(X)| per volt of differential and of common-mode input (the cmrr
                 deck's numbers); pair_ad_<net>, pair_acm_<net> the same at TAIL_AB,
                 TAIL_CD and VC, where the cell has them
  cmrr_50hz_margin  comp minus twin
  Monte Carlo: each sample's CMRR, and per (corner, temperature) their median, minimum and
                 10th percentile and the margin of the two OTAs' medians

The cmrr and loop decks also print curves (`CRV` lines), which land beside their runs as
curve files (curves.py) for the plots: cmrr_psrr_f (CMRR and PSRR against frequency, the
point at cmrr_frequency being the cmrr_50hz figure's) and loop_gain (|T| and its phase in
buffer connection, marks ugf and phase_margin), per DUT and temperature.  `bench_context`
checks the conditions and DUTs once for any runner of these decks (ota_sweeps.py).

The device under test is any netlist holding `.subckt <cell>` with pins named OUT INN INP
VSS IBIAS VDD in any order (plus optional substrate pins such as Magic's VSUBS, which go to
ground).  Its devices are found by flattening the subckt: X lines of subcircuits the file
defines are expanded, X lines of the kit's MOS devices are the leaves.  A device's path is
its instance names from the cell down, joined by dots (`xa`, or `x1.xm3` in an xschem
netlist that places primitives); its nets are the cell's (`TAIL_AB`), or the instance path
and the net for a net inside a primitive (`x1.net3`).

Figures are in SI units (A, S, ohm, Hz, deg, V; dB where the name says so), stamped with
the view, corner, temperature and extraction style; the twin's carry the prefix `twin_`.
"""

from __future__ import annotations

import json
import logging
import math
import statistics
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError, ParameterError, ToolError
from ..kit import Kit
from ..netlist import flat_instances, subckt_pins
from ..spec import Figure
from .curves import Curve, write_curve
from .ngspice import (DeckRun, Setup, analysis_temps, fmt, integer, merge_records, parse_records, positive, run_deck,
                      temperature, wrapper_subckt)

log = logging.getLogger(__name__)

BENCH_DIR = Path(__file__).resolve().parent.parent.parent / "benches" / "ota_sym"
DECKS = ("op", "gain", "gm", "cmrr", "loop", "startup")
MC_DECK = "mc"
WRAPPER = "bench_dut"
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
# The decks place the wrapper as XDUT; ngspice.wrapper_subckt places the cell as X1.
DUT_PATH = "xdut.x1"
# DUT key -> figure prefix
DUTS = {"comp": "", "twin": "twin_"}
# Internal nets the cmrr deck probes, as the cell names them; the first is the pair's load
# node that pair_ad and pair_acm read.
PROBES = ("X", "TAIL_AB", "TAIL_CD", "VC")
PAIR_PROBE = "X"
# The EKV slope factor behind ic_in, fixed for every corner and temperature: ic_in labels
# the inversion level (strong from ~10), it is not a fit of n.
EKV_SLOPE_FACTOR = 1.3
BOLTZMANN = 1.380649e-23        # J/K
ELEMENTARY_CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15
# Two startup runs that settled within this of each other are one operating point; a run
# that moved more than this over the last fifth of its transient has not settled and
# counts as a state of its own.
STATE_TOLERANCE = 0.01          # V
# ngspice echoes numbers with 6 significant digits, and `setseed $&seed` goes through the
# same formatting: a larger seed would be silently rounded to another one.
MAX_SEED = 999_999
# startup.spice's run with the supply ramped from 0 V (no held start)
RAMP_MODE = 2
# Names per `set` line of the device list: ngspice's control lines are not meant to be long.
NAMES_PER_LINE = 6
OP_KEYS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vth", "vdsat", "w", "l", "m")
# The decks print a curve's points under a tag of their own: as RES records they would
# clash with the figures' records of the same temperature.
CURVE_TAG = "CRV"
MC_PERCENTILE = 10


# ---------------------------------------------------------------------------------------
# checks at the edge


def _corner(kit: Kit, name: str, corner: object) -> str:
    if not isinstance(corner, str):
        raise ParameterError(f"{name} must be a corner name ({', '.join(kit.corners)}), got {corner!r}")
    try:
        kit.spice_lib(corner)
    except KitError as e:
        raise ParameterError(f"{name}: {e}") from None
    return corner


def _temp_tag(temp: float) -> str:
    return f"{float(temp):g}"


def _temp_match(t: float, temps: Sequence[float]) -> bool:
    return any(math.isclose(t, u, abs_tol=1e-6) for u in temps)


def _temps(temps: object) -> tuple[float, ...]:
    if isinstance(temps, (str, bytes)) or not isinstance(temps, Sequence):
        raise ParameterError(f"temps must be a list of temperatures in C, got {temps!r}")
    out = tuple(temperature("temps", t) for t in temps)
    if len(set(out)) != len(out):
        raise ParameterError(f"temps must be distinct, got {list(temps)}")
    return out


# ---------------------------------------------------------------------------------------
# the device under test


@dataclass(frozen=True)
class _Device:
    """One kit MOS device of the cell: its path from the cell, kind and terminal nets."""

    path: str
    kind: str            # "nfet" | "pfet"
    model: str           # the kit's device subcircuit
    d: str
    g: str
    s: str
    b: str

    @property
    def spice_name(self) -> str:
        """The BSIM4 instance inside the kit's subcircuit, as ngspice names it in the benches."""
        return f"m.{DUT_PATH}.{self.path}.m{self.model}".lower()

    @property
    def polarity(self) -> int:
        return 1 if self.kind == "nfet" else -1


@dataclass(frozen=True)
class _Dut:
    key: str
    netlist: Path
    cell: str
    pins: tuple[str, ...]
    wrapper: str
    devices: tuple[_Device, ...]
    probes: tuple[tuple[str, str], ...]     # (probe name, node path in the cell)
    input_device: _Device

    def pin(self, port: str) -> str:
        return next(p for p in self.pins if p.lower() == port.lower())

    @property
    def prefix(self) -> str:
        return DUTS[self.key]


def _cell_devices(kit: Kit, netlist: Path, cell: str) -> list[_Device]:
    """The kit MOS devices of `.subckt cell` in `netlist`, hierarchy expanded (netlist.
    flat_instances), in netlist order, each with its path from the cell (instance names,
    lower case, joined by dots: xinput.xma) and its nets resolved to the cell's."""
    _, leaves = flat_instances(netlist, cell)
    models = {d.cell.lower(): d for d in kit.devices.values()}
    devices: list[_Device] = []
    others: list[str] = []
    for name, nodes, model, _ in leaves:
        path = name.replace("/", ".").lower()
        if model.lower() not in models:
            others.append(f"{path} ({model})")
            continue
        if len(nodes) != 4:
            raise ParameterError(f"{netlist}: {path} gives {len(nodes)} nodes to {model}, which has d g s b")
        dev = models[model.lower()]
        devices.append(_Device(path, dev.kind, dev.cell, *(n.replace("/", ".") for n in nodes)))
    if others:
        log.info("%s %s: not kit MOS devices, left out of the operating points: %s", netlist, cell,
                 ", ".join(others))
    if not devices:
        raise ParameterError(f"{netlist}: .subckt {cell} holds no {' or '.join(sorted(models))} device")
    paths = [d.path for d in devices]
    dup = sorted({p for p in paths if paths.count(p) > 1})
    if dup:
        raise ParameterError(f"{netlist}: .subckt {cell} names device(s) {', '.join(dup)} twice")
    return devices


def _probes(devices: Sequence[_Device]) -> tuple[tuple[str, str], ...]:
    """Each probe net the cell has: a net of the cell itself, or else the one net of that
    name inside one of its primitives.  A net it lacks (the twin's VC) is skipped."""
    nets = {n.lower() for dev in devices for n in (dev.d, dev.g, dev.s, dev.b)}
    found = []
    for probe in PROBES:
        name = probe.lower()
        if name in nets:
            found.append((probe, name))
            continue
        deeper = sorted(n for n in nets if n.rsplit(".", 1)[-1] == name)
        if len(deeper) == 1:
            found.append((probe, deeper[0]))
    return tuple(found)


def _dut(kit: Kit, key: object, entry: object, ground_pins: Sequence[str]) -> _Dut:
    if key not in DUTS:
        raise ParameterError(f"duts: unknown DUT {key!r} (known: {', '.join(DUTS)})")
    if not isinstance(entry, (tuple, list)) or len(entry) != 2 or not isinstance(entry[1], str) or not entry[1]:
        raise ParameterError(f"duts[{key!r}] must be (netlist file, subckt name), got {entry!r}")
    netlist, cell = Path(entry[0]).resolve(), entry[1]
    pins = tuple(subckt_pins(netlist, cell))
    connect = {p: p for p in PORTS}
    connect.update({g: "0" for g in ground_pins if g.lower() not in {p.lower() for p in PORTS}})
    try:
        wrapper = wrapper_subckt(WRAPPER, PORTS, cell, pins, connect)
    except ParameterError as e:
        raise ParameterError(f"{netlist}: {e}") from None
    devices = _cell_devices(kit, netlist, cell)
    low = {p.lower(): p for p in pins}
    inn, rails = low["inn"].lower(), {low["vdd"].lower(), low["vss"].lower()}
    inputs = [d for d in devices if d.g.lower() == inn and d.s.lower() not in rails]
    if not inputs:
        raise ParameterError(f"{netlist}: .subckt {cell} has no input device (gate on {low['inn']}, source "
                             f"off the rails)")
    probes = _probes(devices)
    absent = [p for p in PROBES if p not in dict(probes)]
    if absent:
        log.info("%s %s: no net %s to probe in cmrr.spice", netlist, cell, ", ".join(absent))
    return _Dut(key, netlist, cell, pins, wrapper, tuple(devices), probes, inputs[0])


def _lists(dut: _Dut, lists: Mapping[str, Sequence[float]] | None = None) -> str:
    """The .control block of setup.spice that names the devices (op) and the probes (cmrr),
    and sets each of `lists` (a deck's own list of values, such as thd.spice's amplitudes)."""
    lines = [".control",
             f"* the kit devices of {dut.cell}, by the names of their BSIM4 instances (op.spice: dev=K is",
             "* the K-th), and its internal nodes by their path in the cell (cmrr.spice)"]
    names = [d.spice_name for d in dut.devices]
    for i in range(0, len(names), NAMES_PER_LINE):
        head = "( $devices " if i else "( "
        lines.append(f"set devices = {head}{' '.join(names[i:i + NAMES_PER_LINE])} )")
    lines.append(f"set probes = ( {' '.join(path for _, path in dut.probes)} )")
    for name, values in (lists or {}).items():
        lines.append(f"set {name} = ( {' '.join(fmt(v) for v in values)} )")
    lines.append(".endc")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------
# figures


def _db(ratio: float, what: str) -> float:
    if not (ratio > 0 and math.isfinite(ratio)):
        raise ToolError(f"{what} is {ratio!r}: no dB value")
    return 20 * math.log10(ratio)


def _ic_from_gm_id(gm_id: float, temp: float) -> float:
    """The inversion coefficient that the EKV relation gm/Id = 2/(n UT (1 + sqrt(1 + 4 IC)))
    gives for a measured gm/Id (1/V) at `temp` (C), with n = EKV_SLOPE_FACTOR; 0 where gm/Id
    reaches the weak-inversion limit 1/(n UT) (a real n below the fixed one)."""
    ut = BOLTZMANN * (temp + ZERO_CELSIUS) / ELEMENTARY_CHARGE
    root = 2 / (EKV_SLOPE_FACTOR * ut * gm_id) - 1
    return (root * root - 1) / 4 if root > 1 else 0.0


def _percentile(values: Sequence[float], q: float) -> float:
    """The q-th percentile, linear between order statistics at rank q/100 (n - 1)."""
    v = sorted(values)
    if not v:
        raise ParameterError("percentile of no values")
    pos = q / 100 * (len(v) - 1)
    lo = math.floor(pos)
    hi = min(lo + 1, len(v) - 1)
    return v[lo] + (v[hi] - v[lo]) * (pos - lo)


def _settled_states(finals: Sequence[tuple[float, float]], tolerance: float = STATE_TOLERANCE) -> list[list[float]]:
    """Group the startup runs' (vout, vlate) into distinct states, each a list of outputs: a
    settled output within `tolerance` of a settled state's first one joins it; a run that
    has not settled (vout and vlate further apart than `tolerance`) is a state of its own."""
    settled: list[list[float]] = []
    unsettled: list[list[float]] = []
    for vout, vlate in finals:
        if abs(vout - vlate) > tolerance:
            unsettled.append([vout])
            continue
        home = next((s for s in settled if abs(s[0] - vout) <= tolerance), None)
        if home is None:
            settled.append([vout])
        else:
            home.append(vout)
    return settled + unsettled


def _by_temp(result: DeckRun, temps: Sequence[float], keys: Sequence[str], where: str) -> dict[float, dict[str, float]]:
    """One record per temperature (the runs' records without a device index), holding `keys`."""
    merged = merge_records([r for r in result.records if "dev" not in r and "run" not in r], ("temp",))
    out = {}
    for t in temps:
        rec = next((v for k, v in merged.items() if math.isclose(k[0], t, abs_tol=1e-6)), None)
        missing = [k for k in keys if rec is None or k not in rec]
        if missing:
            raise ToolError(f"{where}: no {', '.join(missing)} at {t} C")
        out[t] = rec
    return out


def _check_temps(result: DeckRun, temps: Sequence[float], where: str) -> None:
    # The loop is trusted only if ngspice says it simulated each temperature.
    simulated = analysis_temps(result.output)
    for t in temps:
        if not _temp_match(t, simulated):
            raise ToolError(f"{where}: ngspice never simulated at {t} C (it did at {sorted(set(simulated))})")
    extra = sorted({r["temp"] for r in result.records if "temp" in r and not _temp_match(r["temp"], temps)})
    if extra:
        raise ToolError(f"{where}: results for temperatures not asked for: {extra}")


def _operating_points(dut: _Dut, result: DeckRun, temps: Sequence[float], where: str) -> dict[float, dict]:
    """device path -> its nets, size and operating point, per temperature."""
    out: dict[float, dict] = {}
    for t in temps:
        recs = {int(r["dev"]): r for r in result.records if "dev" in r and math.isclose(r["temp"], t, abs_tol=1e-6)}
        if sorted(recs) != list(range(1, len(dut.devices) + 1)):
            raise ToolError(f"{where}: expected devices 1..{len(dut.devices)} at {t} C, got {sorted(recs)}")
        points = {}
        for k, dev in enumerate(dut.devices, 1):
            missing = [q for q in OP_KEYS if q not in recs[k]]
            if missing:
                raise ToolError(f"{where}: device {dev.path} has no {', '.join(missing)} at {t} C")
            points[dev.path] = {"kind": dev.kind, "d": dev.d, "g": dev.g, "s": dev.s, "b": dev.b,
                                **{q: recs[k][q] for q in OP_KEYS}}
        out[t] = points
    return out


def _op_path(workdir: Path, dut: str, temp: float) -> Path:
    return Path(workdir) / f"op_{dut}_{_temp_tag(temp)}.json"


def read_operating_points(workdir: Path, dut: str, temp: float) -> dict:
    """The operating points a run wrote for `dut` ("comp" | "twin") at `temp` (C):
    {device path: {kind, d, g, s, b, w, l, m, id, gm, gds, gmbs, vgs, vds, vth, vdsat}}, SI
    units, each quantity as the device's BSIM4 instance reports it (in its own sense: a
    conducting PMOS has id, vgs, vds, vth > 0; currents and conductances include m; w and l
    of one unit)."""
    if dut not in DUTS:
        raise ParameterError(f"unknown DUT {dut!r} (known: {', '.join(DUTS)})")
    path = _op_path(workdir, dut, temperature("temp", temp))
    if not path.is_file():
        raise ParameterError(f"no operating points for {dut} at {temp} C: {path} does not exist")
    return json.loads(path.read_text())


# ---------------------------------------------------------------------------------------
# running


@dataclass(frozen=True)
class _Context:
    kit: Kit
    supply: float
    vcm: float            # the inputs' DC common mode
    iref: float
    load: float
    fcm: float
    seed_base: int
    view: str
    rc: str
    workdir: Path
    bench_dir: Path
    # where mc.spice and cmrr.spice hold the output (V); None: mid-supply, the spec's
    vhold: float | None = None


def _run(ctx: _Context, dut: _Dut, deck: str, corner: str, temps: Sequence[float], mismatch: bool = False,
         mc_runs: int = 0, lists: Mapping[str, Sequence[float]] | None = None) -> DeckRun:
    lib, section = ctx.kit.spice_lib(corner, mismatch=mismatch)
    params = {"vdd": ctx.supply, "vcm": ctx.vcm, "vhold": ctx.supply / 2 if ctx.vhold is None else ctx.vhold,
              "iref": ctx.iref, "cl": ctx.load, "fcm": ctx.fcm, "mc_runs": mc_runs, "seed_base": ctx.seed_base}
    setup = Setup(lib=lib, section=section, includes=(dut.netlist,), subckts=(dut.wrapper, _lists(dut, lists)),
                  params=params, temps=tuple(temps),
                  comment=f"ota_sym bench {deck} ({dut.key}), cell {dut.cell} from {dut.netlist}")
    folder = f"{deck}_{corner}{'_mm' if mismatch else ''}"
    result = run_deck(ctx.bench_dir / f"{deck}.spice", ctx.workdir / dut.key / folder, setup,
                      ctx.kit.path("spinit"))
    log.info("%s %s %s: %.1f s", dut.key, deck, corner, result.seconds)
    where = f"{deck}.spice in {result.run_dir}"
    _check_temps(result, temps, where)
    return result


def curve_conditions(ctx: _Context, **extra: object) -> dict:
    """What a curve of these benches was simulated under, for a plot to state."""
    return {"supply": ctx.supply, "vcm": ctx.vcm, "iref": ctx.iref, "view": ctx.view, "rc": ctx.rc, **extra}


def _curve_points(result: DeckRun, temps: Sequence[float], keys: Sequence[str],
                  where: str) -> dict[float, list[dict[str, float]]]:
    """The deck's curve lines (`CRV temp= f= <keys>`) per temperature, frequency rising."""
    records = parse_records(result.output, CURVE_TAG)
    untagged = [r for r in records if "temp" not in r]
    if untagged:
        raise ToolError(f"{where}: a {CURVE_TAG} line without temp: {untagged[0]}")
    extra = sorted({r["temp"] for r in records if not _temp_match(r["temp"], temps)})
    if extra:
        raise ToolError(f"{where}: curve lines for temperatures not asked for: {extra}")
    out = {}
    for t in temps:
        points = [r for r in records if math.isclose(r["temp"], t, abs_tol=1e-6)]
        if len(points) < 2 or any(k not in r for r in points for k in ("f", *keys)):
            raise ToolError(f"{where}: expected {CURVE_TAG} lines with f {' '.join(keys)} at {t} C, got "
                            f"{len(points)} line(s){': ' + str(points[0]) if points else ''}")
        f = [r["f"] for r in points]
        if any(b <= a for a, b in zip(f, f[1:])):
            raise ToolError(f"{where}: the curve's frequencies at {t} C do not rise")
        out[t] = points
    return out


def _write_curves(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], runs: Mapping[str, DeckRun],
                  rec: Mapping[str, Mapping[float, Mapping[str, float]]]) -> None:
    """cmrr_psrr_f from the cmrr deck and loop_gain from the loop deck, beside their runs."""
    if "cmrr" in runs:
        run = runs["cmrr"]
        points = _curve_points(run, temps, ("cmrr", "psrr"), f"cmrr.spice in {run.run_dir}")
        for t in temps:
            pts = points[t]
            write_curve(run.run_dir, Curve(
                "cmrr_psrr_f", dut.key, corner, t, "frequency", "Hz", [p["f"] for p in pts],
                {"CMRR": ("dB", [p["cmrr"] for p in pts]), "PSRR": ("dB", [p["psrr"] for p in pts])},
                {"fcm": ctx.fcm}, curve_conditions(ctx, output="held at vdd/2", method="two sources")))
    if "loop" in runs:
        run = runs["loop"]
        points = _curve_points(run, temps, ("tdb", "tph"), f"loop.spice in {run.run_dir}")
        for t in temps:
            pts = points[t]
            write_curve(run.run_dir, Curve(
                "loop_gain", dut.key, corner, t, "frequency", "Hz", [p["f"] for p in pts],
                {"|T|": ("dB", [p["tdb"] for p in pts]), "phase": ("deg", [p["tph"] for p in pts])},
                {"ugf": rec["loop"][t]["ugf"], "phase_margin": rec["loop"][t]["phase_margin"]},
                curve_conditions(ctx, load=ctx.load, connection="buffer")))


def _startup_states(dut: _Dut, result: DeckRun, t: float, corner: str, where: str) -> tuple[int, float]:
    """The count of distinct states the startup runs settled in at `t`, and the spread of
    their final outputs (V)."""
    starts = [r for r in result.records if "run" in r and math.isclose(r["temp"], t, abs_tol=1e-6)]
    if len(starts) < 2 or any(k not in r for r in starts for k in ("mode", "v0", "vhold", "vout", "vlate")):
        raise ToolError(f"{where}: expected the startup runs' v0, vhold, vout and vlate at {t} C, got {starts}")
    # a run that did not start where it was held searched nothing
    astray = [r for r in starts if r["mode"] != RAMP_MODE and abs(r["vhold"] - r["v0"]) > STATE_TOLERANCE]
    if astray:
        raise ToolError(f"{where}: OUT was not held at its start at {t} C: " +
                        "; ".join(f"run {int(r['run'])} at {r['vhold']:.4g} V, not {r['v0']:.4g} V" for r in astray))
    states = _settled_states([(r["vout"], r["vlate"]) for r in starts])
    if len(states) > 1:
        log.warning("%s at %s %s C: the startup runs settled in %d states: %s", dut.cell, corner, t, len(states),
                    "; ".join(f"{min(s):.4f}..{max(s):.4f} V ({len(s)} runs)" for s in states))
    finals = [r["vout"] for r in starts]
    return len(states), max(finals) - min(finals)


def _nominal(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], decks: Sequence[str]) -> list[Figure]:
    """`decks` (of op .. startup) on one DUT at one corner, and their figures; a figure
    that needs two decks (adm_gm_rout, ugf_gm) only when both ran."""
    runs = {deck: _run(ctx, dut, deck, corner, temps) for deck in decks}
    where = {deck: f"{deck}.spice in {r.run_dir}" for deck, r in runs.items()}
    pair = tuple(f"{side}_{path}" for side in ("ad", "acm") for _, path in dut.probes)
    need = {"op": ("idd",), "gain": ("adm_dc", "rout"), "gm": ("gm", "gm_ac"),
            "cmrr": ("cmrr2", "cmrr", "psrr") + pair, "loop": ("ugf", "phase_margin")}
    rec = {deck: _by_temp(runs[deck], temps, keys, where[deck]) for deck, keys in need.items() if deck in runs}
    points = _operating_points(dut, runs["op"], temps, where["op"]) if "op" in runs else {}
    vdd_pin = dut.pin("VDD").lower()

    figures: list[Figure] = []
    for t in temps:
        def fig(name: str, value: float) -> None:
            figures.append(Figure(dut.prefix + name, value, ctx.view, corner, t, ctx.rc))

        if "op" in runs:
            _op_path(ctx.workdir, dut.key, t).write_text(json.dumps(points[t], indent=1, sort_keys=True) + "\n")
            fig("idd", rec["op"][t]["idd"])
            # the current from VDD into each source on it: BSIM4's id runs drain to source
            # in an NMOS, source to drain in a PMOS
            fig("idd_branches", sum(-dev.polarity * points[t][dev.path]["id"] for dev in dut.devices
                                    if dev.s.lower() == vdd_pin))
            inp = points[t][dut.input_device.path]
            gm_id = inp["gm"] / inp["id"]
            fig("gm_id_in", gm_id)
            fig("ic_in", _ic_from_gm_id(gm_id, t))
        if "gain" in runs:
            fig("adm_dc", rec["gain"][t]["adm_dc"])
            fig("rout", rec["gain"][t]["rout"])
        if "gm" in runs:
            fig("gm", rec["gm"][t]["gm"])
            fig("gm_ac", rec["gm"][t]["gm_ac"])
        if "gm" in runs and "gain" in runs:
            fig("adm_gm_rout", _db(abs(rec["gm"][t]["gm_ac"]) * rec["gain"][t]["rout"], f"gm_ac x rout at {t} C"))
        if "cmrr" in runs:
            c = rec["cmrr"][t]
            fig("cmrr_50hz", c["cmrr2"])
            fig("cmrr_50hz_sep", c["cmrr"])
            fig("psrr_50hz", c["psrr"])
            for probe, path in dut.probes:
                suffix = "" if probe == PAIR_PROBE else "_" + probe.lower()
                fig("pair_ad" + suffix, c[f"ad_{path}"])
                fig("pair_acm" + suffix, c[f"acm_{path}"])
        if "loop" in runs:
            fig("ugf", rec["loop"][t]["ugf"])
            fig("phase_margin", rec["loop"][t]["phase_margin"])
        if "gm" in runs and "loop" in runs:
            fig("ugf_gm", abs(rec["gm"][t]["gm_ac"]) / (2 * math.pi * ctx.load))
        if "startup" in runs:
            states, spread = _startup_states(dut, runs["startup"], t, corner, where["startup"])
            fig("op_states", float(states))
            fig("vout_settle_spread", spread)
    _write_curves(ctx, dut, corner, temps, runs, rec)
    return figures


def _monte_carlo(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], mc_runs: int) -> list[Figure]:
    """`mc_runs` samples of one DUT at `corner` and each of `temps`, in one process (mc.spice
    loops the temperatures inside each sample: sample k is one draw, seed seed_base + k, at
    every temperature); each sample's CMRR and, per temperature, their median, minimum and
    10th percentile: a point's statistics are of its own samples alone."""
    result = _run(ctx, dut, MC_DECK, corner, temps, mismatch=True, mc_runs=mc_runs)
    where = f"{MC_DECK}.spice in {result.run_dir}"
    merged = merge_records([r for r in result.records if "seed" in r], ("temp", "k", "seed"))
    want = [ctx.seed_base + k for k in range(mc_runs)]
    figures: list[Figure] = []
    for temp in temps:
        samples = sorted((int(k[1]), int(k[2]), v) for k, v in merged.items()
                         if math.isclose(k[0], temp, abs_tol=1e-6))
        if [s for _, s, _ in samples] != want or any("gm" not in v or "gcm" not in v for _, _, v in samples):
            raise ToolError(f"{where}: expected gm and gcm for seeds {want[0]}..{want[-1]} at {temp} C, got "
                            f"seeds {[s for _, s, _ in samples]}")

        def fig(name: str, value: float, seed: int | None = None, temp: float = temp) -> Figure:
            return Figure(dut.prefix + name, value, ctx.view, corner, temp, ctx.rc, seed=seed)

        values = [_db(v["gm"] / v["gcm"], f"{where}: CMRR of seed {s} at {temp:g} C") for _, s, v in samples]
        figures += [fig("cmrr_50hz_mc", c, s) for c, (_, s, _) in zip(values, samples)]
        figures += [fig("cmrr_50hz_median", statistics.median(values)), fig("cmrr_50hz_min", min(values)),
                    fig("cmrr_50hz_p10", _percentile(values, MC_PERCENTILE))]
    return figures


def bench_context(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, view: str, rc: str,
                  workdir: Path, *, decks: Sequence[str] = (), ground_pins: Sequence[str] = ("VSUBS",),
                  bench_dir: Path = BENCH_DIR, vcm: float | None = None,
                  vhold: float | None = None) -> tuple[_Context, list[_Dut]]:
    """The checked conditions and DUTs that a deck's runner takes (run_ota_benches, and
    the sweeps of ota_sweeps.py): arguments as run_ota_benches names them; `decks` must be
    found in `bench_dir`; `vhold` (V, default mid-supply) is where mc.spice and cmrr.spice
    hold the output (the other decks hold it at vdd/2).  Raises ParameterError on bad input
    and writes nothing until all is checked; then creates `workdir`."""
    if not isinstance(duts, Mapping) or not duts:
        raise ParameterError(f"duts must map 'comp' and/or 'twin' to (netlist, subckt), got {duts!r}")
    if not isinstance(conditions, Mapping):
        raise ParameterError(f"conditions must be a mapping, got {conditions!r}")
    supply = positive("supply", conditions.get("supply"))
    if supply > kit.supply_max:
        raise ParameterError(f"supply={supply} V exceeds the {kit.name} devices' {kit.supply_max} V")
    iref = positive("iref", conditions.get("iref"))
    # the spec table calls the load load_buffer (it is the buffer rows' load)
    key = "load" if "load" in conditions or "load_buffer" not in conditions else "load_buffer"
    load = positive(key, conditions.get(key))
    if "load" in conditions and "load_buffer" in conditions and conditions["load"] != conditions["load_buffer"]:
        raise ParameterError(f"conditions give load={conditions['load']!r} and load_buffer="
                             f"{conditions['load_buffer']!r}, which differ")
    fcm = positive("cmrr_frequency", conditions.get("cmrr_frequency"))
    mc = conditions.get("monte_carlo")
    if not isinstance(mc, Mapping):
        raise ParameterError(f"conditions.monte_carlo must be a mapping {{corners, temps, runs, seed_base}}, "
                             f"got {mc!r}")
    seed_base = integer("monte_carlo.seed_base", mc.get("seed_base"), 1)
    for name, value in (("view", view), ("rc", rc)):
        if not isinstance(value, str):
            raise ParameterError(f"{name} must be a string, got {value!r}")
    if not view:
        raise ParameterError("view must name the view (pre or post)")
    bench_dir = Path(bench_dir)
    for deck in decks:
        if not (bench_dir / f"{deck}.spice").is_file():
            raise ParameterError(f"bench deck {bench_dir / f'{deck}.spice'} does not exist")
    checked = [_dut(kit, k, v, ground_pins) for k, v in duts.items()]
    vcm = supply / 2 if vcm is None else positive("vcm", vcm)
    if vcm >= supply:
        raise ParameterError(f"vcm={vcm} V must lie inside the supply (0 .. {supply} V)")
    vhold = supply / 2 if vhold is None else positive("vhold", vhold)
    if vhold >= supply:
        raise ParameterError(f"vhold={vhold} V must lie inside the supply (0 .. {supply} V)")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return _Context(kit, supply, vcm, iref, load, fcm, seed_base, view, rc, workdir, bench_dir, vhold), checked


def run_ota_benches(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str,
                    temps: Sequence[float], view: str, rc: str, workdir: Path, mc_runs: int, *,
                    nominal: bool = True, decks: Sequence[str] = DECKS, ground_pins: Sequence[str] = ("VSUBS",),
                    bench_dir: Path = BENCH_DIR, vcm: float | None = None) -> list[Figure]:
    """Run the OTA's benches on each DUT and return their figures.

    duts:       "comp" and/or "twin" -> (netlist file, subckt name); the cell's pins are
                found by name (OUT INN INP VSS IBIAS VDD, any order; `ground_pins`, such as
                Magic's VSUBS, to ground).  The twin's figures carry the prefix twin_.
    conditions: the spec's (spec/ota_sym.yaml): supply (V), iref (A), load (F, on OUT in the
                gain, loop and startup decks; the spec table's load_buffer if there is no
                load), cmrr_frequency (Hz), monte_carlo {seed_base, ...} (the points it runs
                at are the caller's to choose: `corner` and `temps`).
    corner:     the process corner of the decks.
    temps:      their temperatures (C), looped inside each deck (never empty).
    view, rc:   stamped on each figure (pre/post, extraction style).
    workdir:    each deck runs in workdir/<dut>/<deck>_<corner>[_mm]; the operating points
                go to workdir/op_<dut>_<temp>.json (see read_operating_points).
    mc_runs:    mismatch samples (0: none) at `corner`'s *_mm section and each of `temps`,
                sample k seeded seed_base + k at every temperature (one draw per sample:
                mc.spice loops the temperatures inside it), one process per DUT; each
                sample's CMRR (cmrr_50hz_mc, with its seed) and, per (corner, temperature),
                their median, minimum and 10th percentile, and the margin of the medians
                (cmrr_50hz_margin_mc_median, comp minus twin).
    nominal:    False: the Monte Carlo alone (the flow caches the nominal figures and each
                Monte Carlo point apart, and asks for them in two calls).
    decks:      which of op gain gm cmrr loop startup to run with the nominal benches (default
                all); a figure that needs two decks (adm_gm_rout: gain and gm; ugf_gm: loop
                and gm) only when both run.
    bench_dir:  where the decks are (default benches/ota_sym).
    vcm:        the inputs' DC common mode (V; default mid-supply, the spec's); the outputs the
                decks hold stay at mid-supply.
    The decks run one after another, one ngspice process per deck and DUT (one thread each).  The cmrr and
    loop decks also leave curves in their run folders (curves.py): cmrr_psrr_f (CMRR and
    PSRR against frequency) and loop_gain (|T| and its phase, marks ugf and phase_margin),
    one per DUT and temperature.  Raises ParameterError on bad input, before any run;
    ToolError when ngspice fails or prints less than asked.
    """
    if not isinstance(conditions, Mapping):
        raise ParameterError(f"conditions must be a mapping, got {conditions!r}")
    mc = conditions.get("monte_carlo")
    if not isinstance(mc, Mapping):
        raise ParameterError(f"conditions.monte_carlo must be a mapping {{corners, temps, runs, seed_base}}, "
                             f"got {mc!r}")
    mc_runs = integer("mc_runs", mc_runs, 0)
    seed_base = integer("monte_carlo.seed_base", mc.get("seed_base"), 1)
    if seed_base + max(mc_runs, 1) - 1 > MAX_SEED:
        raise ParameterError(f"seeds up to {seed_base + mc_runs - 1} exceed {MAX_SEED} (ngspice prints 6 digits)")
    corner = _corner(kit, "corner", corner)
    temps_t = _temps(temps)
    if not temps_t:
        raise ParameterError("nothing to simulate: no temperatures")
    nominal = bool(nominal)
    if not nominal and not mc_runs:
        raise ParameterError("nothing to simulate: no nominal run and no Monte Carlo runs")
    if isinstance(decks, str) or not isinstance(decks, Sequence) or not decks \
            or any(d not in DECKS for d in decks) or len(set(decks)) != len(decks):
        raise ParameterError(f"decks must be distinct names among {', '.join(DECKS)}, got {decks!r}")
    decks = tuple(d for d in DECKS if d in decks)
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir,
                                 decks=(decks if nominal else ()) + ((MC_DECK,) if mc_runs else ()),
                                 ground_pins=ground_pins, bench_dir=bench_dir, vcm=vcm)

    figures: list[Figure] = []
    for dut in checked:
        if nominal:
            figures += _nominal(ctx, dut, corner, temps_t, decks)
        if mc_runs:
            figures += _monte_carlo(ctx, dut, corner, temps_t, mc_runs)

    # comp minus twin, where both have the figure at the same corner and temperature
    for name in ("cmrr_50hz", "cmrr_50hz_median"):
        comp = {(f.corner, f.temp): f.value for f in figures if f.figure == name}
        twin = {(f.corner, f.temp): f.value for f in figures if f.figure == "twin_" + name}
        margin = "cmrr_50hz_margin" + ("_mc_median" if name.endswith("median") else "")
        figures += [Figure(margin, comp[k] - twin[k], view, k[0], k[1], rc) for k in comp if k in twin]
    return figures
