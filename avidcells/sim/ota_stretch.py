"""The OTA's stretch-row benches, on each DUT at one corner: input noise (ota_noise.py),
THD of a buffered sine and the linear ranges (ota_thd.py).  The cell runs them beside
the binding rows' benches (ota_sym.run_ota_benches) with the same arguments.
"""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from pathlib import Path

from ..errors import ParameterError
from ..hand import ota_sym as hand
from ..kit import Kit
from ..spec import Figure
from .ota_noise import run_noise
from .ota_sym import BENCH_DIR, _corner, _temps, bench_context
from .ota_thd import run_linrange, run_thd

STRETCH_DECKS = ("noise", "thd", "linrange")


def run_ota_stretch(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str,
                    temps: Sequence[float], view: str, rc: str, workdir: Path, *, sizes: hand.OtaSizes,
                    decks: Sequence[str] = STRETCH_DECKS, ground_pins: Sequence[str] = ("VSUBS",),
                    bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """`decks` (of noise, thd, linrange) on each DUT at `corner` over `temps` (each deck one
    ngspice process, its temperatures looped inside); `sizes` are the OTA's, for the noise's
    hand estimate.  ParameterError on bad input before any run; ToolError when ngspice fails."""
    if isinstance(decks, str) or not set(decks) <= set(STRETCH_DECKS) or not decks:
        raise ParameterError(f"decks must be among {', '.join(STRETCH_DECKS)}, got {decks!r}")
    corner = _corner(kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("temps: the stretch benches need at least one temperature")
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir, decks=tuple(decks),
                                 ground_pins=ground_pins, bench_dir=bench_dir)
    figures: list[Figure] = []
    for dut in checked:
        if "noise" in decks:
            figures += run_noise(ctx, dut, corner, temps, sizes=sizes)
        if "thd" in decks:
            figures += run_thd(ctx, dut, corner, temps)
        if "linrange" in decks:
            figures += run_linrange(ctx, dut, corner, temps)
    return figures
