"""Fitting the hand-analysis constants of avidcells/kit.py (kp, vth, lambda_l, a_vt) to the
kit's models, and checking kit.py's values against the fit.

The measurements come from the ngspice deck benches/kit/characterize.spice: per device kind
and width, Vgs of a diode at Id, gm/Id (log-centred secant around Id), and the current of a
copy held at |Vds| = vout.  All arithmetic on simulated vectors happens in the deck; Python
only turns those numbers into square-law constants, in strong inversion:

    Vov = 2/(gm/Id)      Vth = Vgs - Vov      KP = 2 Id / ((W/L) Vov^2)
    lambda_l = L (Iout/Id - 1) / (Vds_out - Vgs)

averaged over the widths whose gm/Id is below GM_ID_STRONG_MAX.  a_vt is not simulated: it
is the kit's own Pelgrom parameter sw_mm_vth0_<cell> (V um), read from the files the kit's
model library section includes.

Run `python -m avidcells.sim.characterize` for the table of kit.py's values against the fit.
"""

from __future__ import annotations

import functools
import math
import re
import statistics
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError, ParameterError, ToolError
from ..kit import Kit, MosDevice
from .ngspice import Setup, analysis_temps, merge_records, run_deck

BENCH_DIR = Path(__file__).resolve().parent.parent.parent / "benches" / "kit"
DECK = BENCH_DIR / "characterize.spice"
KINDS = ("nfet", "pfet")            # the deck holds one block of instances per kind
PORTS = ("d", "g", "s", "b")

# The conditions kit.py documents its constants at (MosDevice's docstring).
CORNER = "tt"
TEMP = 27.0
IREF = 250e-9                       # A
LENGTH = 16.0                       # um
# The deck has three width slots.  At 250 nA, W = 1..4 um spans gm/Id from ~4 to ~12, so
# each kind keeps at least two widths inside strong inversion and shows where it ends.
WIDTHS = (1.0, 2.0, 4.0)            # um
GM_STEP = 0.1                       # the gm/Id diodes run at Id/sqrt(1.1) and Id*sqrt(1.1)
VOUT = 1.65                         # |Vds| of the copies: mid-rail of the 3.3 V benches
VDD = 3.3                           # the pfets' rail; any value above VOUT + |Vgs| serves

# The square law only holds in strong inversion; above ~10 /V the device approaches
# moderate inversion and 2/(gm/Id) no longer measures an overdrive.
GM_ID_STRONG_MAX = 10.0             # 1/V

# How far kit.py may sit from the fit: the constants only size devices and cross-check
# simulations within a factor of 2, so that is the tolerance; Vth enters additively.
KP_FACTOR = 2.0
LAMBDA_FACTOR = 2.0
VTH_TOL = 0.15                      # V
A_VT_RTOL = 1e-6                    # a_vt is copied from the model file, not fitted

MM_VTH0_PREFIX = "sw_mm_vth0_"      # the kit's Pelgrom parameter is sw_mm_vth0_<cell>
UA_PER_A = 1e6
MV_PER_V = 1e3


@dataclass(frozen=True)
class Point:
    """One width of one kind, as the deck measured it (SI units, W and L in um)."""

    kind: str
    w: float
    l: float
    id: float               # A, drain current of the diode
    vgs: float              # V, magnitude
    gm_id: float            # 1/V, secant of ln Id vs Vgs around id
    gm_id_ac: float         # 1/V, small-signal (gm + gds)/Id of the same diode
    vds_out: float          # V, |Vds| of the copy
    iout_error: float       # Iout/Id - 1 of the copy at vds_out

    @property
    def strong(self) -> bool:
        return self.gm_id < GM_ID_STRONG_MAX

    @property
    def vov(self) -> float:
        return 2.0 / self.gm_id

    @property
    def vth(self) -> float:
        return self.vgs - self.vov

    @property
    def kp(self) -> float:
        """uA/V^2."""
        return 2.0 * self.id / ((self.w / self.l) * self.vov ** 2) * UA_PER_A

    @property
    def lambda_l(self) -> float:
        """um/V.  The copy and the diode share Vgs, so Iout/Id - 1 is lambda (Vds_out - Vgs)."""
        return self.l * self.iout_error / (self.vds_out - self.vgs)


@dataclass(frozen=True)
class Constants:
    """The hand-analysis constants in kit.py's units: kp uA/V^2, vth V (magnitude),
    lambda_l um/V, a_vt mV um.  points: every width measured (empty for kit.py's own
    values); the fit averages those in strong inversion."""

    kp: float
    vth: float
    lambda_l: float
    a_vt: float
    points: tuple[Point, ...] = ()

    @property
    def widths(self) -> tuple[float, ...]:
        return tuple(p.w for p in self.points if p.strong)


NAMES = ("kp", "vth", "lambda_l", "a_vt")
UNITS = {"kp": "uA/V2", "vth": "V", "lambda_l": "um/V", "a_vt": "mV um"}


def kit_constants(device: MosDevice) -> Constants:
    """kit.py's values for `device`, in the form the fit returns."""
    return Constants(kp=device.kp, vth=device.vth, lambda_l=device.lambda_l, a_vt=device.a_vt)


# ---------------------------------------------------------------------------------------
# a_vt from the kit's model files


def section_includes(lib: Path, section: str) -> list[Path]:
    """The files `.include`d by `.lib <section>` ... `.endl` of library `lib`, in order."""
    files: list[Path] = []
    inside = False
    for raw in lib.read_text(errors="replace").splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif key == ".endl" and inside:
            return files
        elif key == ".include" and inside and len(words) >= 2:
            p = Path(words[1].strip("\"'"))
            files.append(p if p.is_absolute() else lib.parent / p)
    raise KitError(f"{lib} has no complete section '.lib {section}' ... '.endl'")


# The MOS instance line inside a kit device's subcircuit: its fifth word names the model.
MOS_INSTANCE = re.compile(r"^\s*M\S*\s+(?:\S+\s+){4}(\S+)", re.I)


@functools.lru_cache(maxsize=None)
def card_values(files: tuple[str, ...], cell: str, names: tuple[str, ...]) -> tuple[float, ...]:
    """The value of each parameter of `names` (lower case), in that order, on the model
    cards (every bin) of the MOS instance inside `.subckt cell`: each must be a plain
    number, the same in every bin."""
    text = "\n".join(Path(f).read_text(errors="replace") for f in files)
    lines = text.splitlines()
    model = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for body in lines[i + 1:]:
                if body.split()[:1] and body.split()[0].lower() == ".ends":
                    break
                m = MOS_INSTANCE.match(body)
                if m:
                    model = m.group(1)
                    break
            break
    if model is None:
        raise KitError(f"no .subckt {cell} with a MOS instance in {', '.join(files)}")
    card = re.compile(r"^\.model\s+" + re.escape(model) + r"(\.\d+)?\s", re.I)
    param = re.compile(r"(?<![\w])(" + "|".join(re.escape(n) for n in names) + r")\s*=\s*([^\s;{}]+)", re.I)
    found: dict[str, set[float]] = {n: set() for n in names}
    inside = False
    for line in lines:
        if card.match(line):
            inside = True
        elif inside and not line.lstrip().startswith(("+", "*")) and line.strip():
            inside = False
        if inside and not line.lstrip().startswith("*"):
            for name, value in param.findall(line):
                try:
                    found[name.lower()].add(float(value))
                except ValueError:
                    raise KitError(f"model {model}: {name} = {value} is not a plain number") from None
    for name, values in found.items():
        if len(values) != 1:
            raise KitError(f"model {model} of {cell} must give one {name} over its bins, found {sorted(values)}")
    return tuple(found[n].pop() for n in names)


def model_card_values(kit: Kit, kind: str, names: tuple[str, ...], corner: str = CORNER) -> tuple[float, ...]:
    """card_values of the kit's `kind` device in the files its library section for
    `corner` includes (a gate oxide, flicker-noise parameters)."""
    lib, section = kit.spice_lib(corner)
    files = section_includes(lib, section)
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise KitError(f"{lib} section {section} includes {', '.join(missing)}, which do not exist")
    return card_values(tuple(str(f) for f in files), kit.device(kind).cell, tuple(names))


def model_a_vt(kit: Kit, kind: str, corner: str = CORNER) -> float:
    """The kit's Pelgrom constant of `kind` in mV um: the value of sw_mm_vth0_<cell> (V um,
    W and L in um as the models take them) defined in the files the corner's mismatch
    section includes.  Exactly one definition must exist, so a second one that would
    shadow the first cannot go unnoticed."""
    device = kit.device(kind)
    lib, section = kit.spice_lib(corner, mismatch=True)
    name = MM_VTH0_PREFIX + device.cell
    # A definition is `name = value` (on a `.param` or `+` line); uses are `name*...`.
    pattern = re.compile(r"(?<![\w])" + re.escape(name) + r"\s*=\s*([^\s;{}]+)", re.I)
    found: list[tuple[Path, float]] = []
    for f in section_includes(lib, section):
        if not f.is_file():
            raise KitError(f"{lib} section {section} includes {f}, which does not exist")
        text = f.read_text(errors="replace")
        if name.lower() not in text.lower():
            continue
        for line in text.splitlines():
            if line.lstrip().startswith("*"):
                continue
            m = pattern.search(line)
            if m:
                try:
                    found.append((f, float(m.group(1))))
                except ValueError:
                    raise KitError(f"{f}: {name} = {m.group(1)} is not a plain number") from None
    if len(found) != 1:
        where = "; ".join(f"{f}: {v}" for f, v in found) or "nowhere"
        raise KitError(f"{name} must be defined once in the files of {lib} section {section}; found {where}")
    return found[0][1] * MV_PER_V


# ---------------------------------------------------------------------------------------
# the deck


def _wrapper(kind: str, cell: str) -> str:
    # The deck sizes every instance through the wrapper's w and l; the kit's cell takes
    # W and L in um (hsa mode with the models' scale).
    return "\n".join([
        f".subckt dut_{kind} {' '.join(PORTS)} w=1 l=1",
        f"X1 {' '.join(PORTS)} {cell} W={{w}} L={{l}}",
        f".ends dut_{kind}",
    ])


def _check_size(device: MosDevice, w: float, l: float) -> None:
    if not (device.wmin <= w <= device.wmax and device.lmin <= l <= device.lmax):
        raise ParameterError(
            f"{device.kind} W={w} L={l} um lies outside the kit's W {device.wmin}..{device.wmax}, "
            f"L {device.lmin}..{device.lmax} um")


def measure(kit: Kit, workdir: Path, *, corner: str = CORNER, temp: float = TEMP, iref: float = IREF,
            length: float = LENGTH, widths: Sequence[float] = WIDTHS, gm_step: float = GM_STEP,
            vout: float = VOUT, vdd: float = VDD, deck: Path = DECK) -> dict[str, list[Point]]:
    """Run the characterization deck once (one ngspice process, in workdir) and return the
    points of each kind, in the order of `widths`."""
    if len(widths) != 3 or len(set(widths)) != 3:
        raise ParameterError(f"the deck has three width slots: give three distinct widths, got {list(widths)}")
    for v, n in ((iref, "iref"), (length, "length"), (gm_step, "gm_step"), (vout, "vout"), (vdd, "vdd")):
        if not (math.isfinite(v) and v > 0):
            raise ParameterError(f"{n} must be a positive number, got {v!r}")
    if vdd > kit.supply_max or vout >= vdd:
        raise ParameterError(f"need 0 < vout ({vout}) < vdd ({vdd}) <= {kit.supply_max} V")
    devices = {k: kit.device(k) for k in KINDS}
    for d in devices.values():
        for w in widths:
            _check_size(d, w, length)
    lib, section = kit.spice_lib(corner)
    params = {"vdd": vdd, "iref": iref, "gm_step": gm_step, "vout": vout, "l": length,
              "w1": widths[0], "w2": widths[1], "w3": widths[2]}
    setup = Setup(lib=lib, section=section, subckts=tuple(_wrapper(k, d.cell) for k, d in devices.items()),
                  params=params, temps=(temp,),
                  comment=f"characterization of {', '.join(d.cell for d in devices.values())} at {corner}")
    result = run_deck(deck, Path(workdir), setup, kit.path("spinit"), log="characterize",
                      expect=("vgs", "gm_id", "gm_id_ac", "iout_error"))
    where = f"{result.deck} in {result.run_dir}"
    if not any(math.isclose(t, temp, abs_tol=1e-6) for t in analysis_temps(result.output)):
        raise ToolError(f"{where}: ngspice never simulated at {temp} C")
    merged = merge_records(result.records, ("polarity", "w"))
    points: dict[str, list[Point]] = {}
    for kind, d in devices.items():
        points[kind] = []
        for w in widths:
            rec = next((r for (pol, rw), r in merged.items()
                        if pol == d.polarity and math.isclose(rw, w, rel_tol=1e-5)), None)
            need = ("l", "id", "vgs", "gm_id", "gm_id_ac", "vds_out", "iout_error")
            if rec is None or any(k not in rec for k in need):
                raise ToolError(f"{where}: no complete record for {kind} W={w} (got {rec})")
            if rec["gm_id"] <= 0 or rec["vds_out"] <= rec["vgs"]:
                raise ToolError(f"{where}: {kind} W={w} is not a saturated diode and copy: {rec}")
            points[kind].append(Point(kind, w, rec["l"], rec["id"], rec["vgs"], rec["gm_id"], rec["gm_id_ac"],
                                      rec["vds_out"], rec["iout_error"]))
    extra = len(merged) - sum(len(p) for p in points.values())
    if extra:
        raise ToolError(f"{where}: {extra} record(s) for devices not asked for: {sorted(merged)}")
    return points


def fit(points: Sequence[Point], a_vt: float) -> Constants:
    """Square-law constants averaged over the points in strong inversion; a_vt as given."""
    strong = [p for p in points if p.strong]
    if not strong:
        shown = ", ".join(f"W={p.w}: {p.gm_id:.3g}" for p in points)
        raise ToolError(f"no width in strong inversion (gm/Id < {GM_ID_STRONG_MAX}): {shown}")
    return Constants(kp=statistics.fmean(p.kp for p in strong), vth=statistics.fmean(p.vth for p in strong),
                     lambda_l=statistics.fmean(p.lambda_l for p in strong), a_vt=a_vt, points=tuple(points))


def characterize(kit: Kit, workdir: Path) -> dict[str, Constants]:
    """Fitted constants of each device kind of the kit, from one ngspice run in workdir."""
    points = measure(kit, workdir)
    return {kind: fit(pts, model_a_vt(kit, kind)) for kind, pts in points.items()}


# ---------------------------------------------------------------------------------------
# comparison


def disagreements(stated: Constants, fitted: Constants, label: str = "") -> list[str]:
    """What in `stated` (kit.py's values) lies outside the tolerances around `fitted`;
    empty when they agree."""
    out: list[str] = []
    pre = f"{label}: " if label else ""
    for name, factor in (("kp", KP_FACTOR), ("lambda_l", LAMBDA_FACTOR)):
        s, f = getattr(stated, name), getattr(fitted, name)
        if not (s > 0 and f > 0 and 1 / factor <= s / f <= factor):
            out.append(f"{pre}{name} {s:.4g} {UNITS[name]} is not within a factor {factor:g} of the fitted {f:.4g}")
    if not abs(stated.vth - fitted.vth) <= VTH_TOL:
        out.append(f"{pre}vth {stated.vth:.4g} V is not within {VTH_TOL} V of the fitted {fitted.vth:.4g}")
    if not math.isclose(stated.a_vt, fitted.a_vt, rel_tol=A_VT_RTOL):
        out.append(f"{pre}a_vt {stated.a_vt:.6g} mV um differs from the model file's {fitted.a_vt:.6g}")
    return out


def table(kit: Kit, fitted: Mapping[str, Constants]) -> str:
    """kit.py's value against the fitted one, per device and constant, and the points."""
    lines = [f"{'device':6s} {'constant':9s} {'kit.py':>9s} {'fitted':>9s} {'kit/fit':>8s}  unit"]
    for kind, fc in fitted.items():
        kc = kit_constants(kit.device(kind))
        for name in NAMES:
            k, f = getattr(kc, name), getattr(fc, name)
            lines.append(f"{kind:6s} {name:9s} {k:9.4g} {f:9.4g} {k / f:8.3f}  {UNITS[name]}")
    lines += ["", f"points ({CORNER}, {TEMP:g} C, Id {IREF * 1e9:g} nA, |Vds_out| {VOUT} V; "
                  f"fit over gm/Id < {GM_ID_STRONG_MAX:g}):",
              f"{'device':6s} {'W':>5s} {'L':>5s} {'Vgs':>8s} {'gm/Id':>7s} {'(ac)':>7s} {'Vov':>7s} {'Vth':>7s} "
              f"{'KP':>7s} {'Iout/Id-1':>10s} {'lambda_l':>8s}  used"]
    for kind, fc in fitted.items():
        for p in fc.points:
            lines.append(f"{kind:6s} {p.w:5g} {p.l:5g} {p.vgs:8.4f} {p.gm_id:7.3f} {p.gm_id_ac:7.3f} {p.vov:7.4f} "
                         f"{p.vth:7.4f} {p.kp:7.2f} {p.iout_error:10.3e} {p.lambda_l:8.4f}  {'yes' if p.strong else 'no'}")
    return "\n".join(lines)


def _main() -> int:
    import argparse

    from ..kit import load_kit

    ap = argparse.ArgumentParser(description="Fit kit.py's hand-analysis constants to the kit's models and "
                                             "compare; exits 1 when a constant is outside its tolerance.")
    ap.add_argument("--workdir", type=Path, default=Path("build") / "characterize",
                    help="run folder (default: build/characterize)")
    a = ap.parse_args()
    kit = load_kit()
    fitted = characterize(kit, a.workdir)
    print(table(kit, fitted))
    bad = [m for kind, fc in fitted.items() for m in disagreements(kit_constants(kit.device(kind)), fc, kind)]
    for m in bad:
        print("DISAGREES:", m)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(_main())
