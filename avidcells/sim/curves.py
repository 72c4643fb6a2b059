"""Curves a bench leaves for the datasheet's plots: one JSON file per curve, in the
bench's run folder (so the flow's cache keeps it with the figures it came with).

    {"name": "loop_gain", "dut": "comp", "corner": "tt", "temp": 27.0,
     "x": {"label": "frequency", "unit": "Hz", "values": [...]},
     "series": {"|T|": {"unit": "dB", "values": [...]}, ...},
     "marks": {"ugf": 4.2e4, ...},            # points a plot names (SI units)
     "conditions": {"supply": 3.3, "load": 1e-11, ...}}

A plot states its conditions from the file alone.
"""

from __future__ import annotations

import json
import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ParameterError, ToolError

PREFIX = "curve_"


@dataclass(frozen=True)
class Curve:
    name: str
    dut: str
    corner: str
    temp: float
    x_label: str
    x_unit: str
    x: tuple[float, ...]
    series: Mapping[str, tuple[str, tuple[float, ...]]]   # label -> (unit, values)
    marks: Mapping[str, float] = field(default_factory=dict)
    conditions: Mapping[str, object] = field(default_factory=dict)

    def file_name(self) -> str:
        return f"{PREFIX}{self.name}_{self.dut}_{self.corner}_{self.temp:g}.json"


def _finite(values: Sequence[float], what: str) -> tuple[float, ...]:
    out = tuple(float(v) for v in values)
    bad = [v for v in out if not math.isfinite(v)]
    if bad:
        raise ToolError(f"curve {what} holds {len(bad)} value(s) that are not finite numbers")
    return out


def write_curve(folder: Path, curve: Curve) -> Path:
    """The curve as JSON in `folder`; every series as long as x, every value finite."""
    x = _finite(curve.x, f"{curve.name} x")
    series = {}
    for label, (unit, values) in curve.series.items():
        vals = _finite(values, f"{curve.name} {label}")
        if len(vals) != len(x):
            raise ToolError(f"curve {curve.name}: series {label} has {len(vals)} values for {len(x)} x values")
        series[label] = {"unit": unit, "values": list(vals)}
    data = {"name": curve.name, "dut": curve.dut, "corner": curve.corner, "temp": curve.temp,
            "x": {"label": curve.x_label, "unit": curve.x_unit, "values": list(x)},
            "series": series, "marks": {k: float(v) for k, v in curve.marks.items()},
            "conditions": dict(curve.conditions)}
    path = Path(folder) / curve.file_name()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=0) + "\n")
    return path


def read_curve(path: Path) -> Curve:
    try:
        d = json.loads(Path(path).read_text())
        return Curve(d["name"], d["dut"], d["corner"], float(d["temp"]), d["x"]["label"], d["x"]["unit"],
                     tuple(d["x"]["values"]),
                     {k: (v["unit"], tuple(v["values"])) for k, v in d["series"].items()},
                     d.get("marks", {}), d.get("conditions", {}))
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ParameterError(f"{path}: not a curve file of this library ({e})") from None


def find_curves(folder: Path, name: str | None = None) -> list[Curve]:
    """Every curve under `folder` (recursively), or those called `name`, in a stable order."""
    pattern = f"{PREFIX}{name}_*.json" if name else f"{PREFIX}*.json"
    return [read_curve(p) for p in sorted(Path(folder).rglob(pattern))]
