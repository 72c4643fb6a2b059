"""Benches of the symmetric OTA over a range of their own: the CMRR at the CMRR frequency
against temperature, -40 .. 100 C in steps of 10 C, once per corner.

benches/ota_sym/cmrr_temp.spice holds the output at vdd/2 and forms the CMRR by cmrr.spice's
two-source method (INP alone, then INN alone: Ad = (G+ - G-)/2, Acm = G+ + G-), the
temperatures looped inside one process.  A deck of its own rather than cmrr.spice over more
temperatures, so that cmrr.spice's cmrr_50hz at -40, 27 and 100 C stays an independent run
to hold the sweep against (tests/test_ota_plots.py: within 0.5 dB; 27 C, which the sweep's
10 C grid misses, interpolated between 20 and 30 C).

Results, per DUT ("comp", "twin"):
  figures  cmrr_50hz_tsweep (dB; twin_cmrr_50hz_tsweep for the twin), one per sweep
           temperature, stamped with it
  curve    cmrr_temp (curves.py; x: temperature in C, series CMRR in dB) per corner, in the
           run folder workdir/<dut>/cmrr_temp_<corner>
"""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from pathlib import Path

from ..errors import ParameterError
from ..kit import Kit
from ..spec import Figure
from .curves import Curve, write_curve
from .ota_sym import BENCH_DIR, _by_temp, _Context, _corner, _Dut, _run, _temps, bench_context, curve_conditions

SWEEP_DECK = "cmrr_temp"
SWEEP_TEMPS = tuple(float(t) for t in range(-40, 101, 10))
SWEEP_FIGURE = "cmrr_50hz_tsweep"
SWEEP_CURVE = "cmrr_temp"
# A curve over temperature has no temperature of its own: it is filed (and its file named)
# under the room temperature of the typical figures.
CURVE_TEMP = 27.0


def run_cmrr_temperature(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float] = SWEEP_TEMPS) -> list[Figure]:
    """The CMRR at ctx.fcm of one DUT at `corner` over `temps` (C, at least two), from one
    ngspice process; writes the cmrr_temp curve beside the run.  `ctx` and `dut` come from
    ota_sym.bench_context."""
    corner = _corner(ctx.kit, "corner", corner)
    temps = _temps(temps)
    if len(temps) < 2:
        raise ParameterError(f"temps: a sweep needs at least two temperatures, got {list(temps)}")
    run = _run(ctx, dut, SWEEP_DECK, corner, temps)
    rec = _by_temp(run, temps, ("cmrr2",), f"{SWEEP_DECK}.spice in {run.run_dir}")
    order = sorted(temps)
    write_curve(run.run_dir, Curve(
        SWEEP_CURVE, dut.key, corner, CURVE_TEMP, "temperature", "C", order,
        {"CMRR": ("dB", [rec[t]["cmrr2"] for t in order])}, {},
        curve_conditions(ctx, output="held at vdd/2", method="two sources", cmrr_frequency=ctx.fcm,
                         temperature=f"{order[0]:g} .. {order[-1]:g} C")))
    return [Figure(dut.prefix + SWEEP_FIGURE, rec[t]["cmrr2"], ctx.view, corner, t, ctx.rc) for t in temps]


def run_ota_sweeps(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str, view: str,
                   rc: str, workdir: Path, *, temps: Sequence[float] = SWEEP_TEMPS,
                   ground_pins: Sequence[str] = ("VSUBS",), bench_dir: Path = BENCH_DIR,
                   vcm: float | None = None) -> list[Figure]:
    """The temperature sweep on each DUT at one corner: the arguments as
    ota_sym.run_ota_benches takes them (each deck runs in workdir/<dut>/cmrr_temp_<corner>).
    Raises ParameterError on bad input, before any run; ToolError when ngspice fails."""
    corner = _corner(kit, "corner", corner)
    temps = _temps(temps)
    if len(temps) < 2:
        raise ParameterError(f"temps: a sweep needs at least two temperatures, got {list(temps)}")
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir, decks=(SWEEP_DECK,),
                                 ground_pins=ground_pins, bench_dir=bench_dir, vcm=vcm)
    return [f for dut in checked for f in run_cmrr_temperature(ctx, dut, corner, temps)]
