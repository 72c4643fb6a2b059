"""Running an ngspice bench deck and reading the numbers it prints.

A bench is a plain ngspice deck a designer can run by hand.  It `.include`s a file
`setup.spice` that sits beside it; the setup holds everything that changes from run to
run (model library and corner, the device under test and a wrapper subcircuit that maps
the bench's pins to the cell's pins by name, the parameters, the temperatures).  This
module writes that setup, copies the deck and the kit's spinit (as .spiceinit, which
ngspice reads from the deck's folder) into a run folder of its own, runs `ngspice -b`,
and parses the result lines the deck echoes:

    RES key=value key=value ...

Each such line is one record.  A deck may print several records for the same
conditions (e.g. one per analysis, because a vector is gone once the next analysis
makes a new plot); `merge_records` joins them on key fields such as `temp`.

ngspice exits 0 after many failures (a failed `meas`, a singular matrix rescued by
gmin stepping into nonsense), so success is judged on the log and the records, never
on the exit code alone.  No time limit is set on a run: ngspice bounds its own work by
iteration counts (itl1/itl2/itl4), and the decks loop a fixed number of times.
"""

from __future__ import annotations

import math
import numbers
import re
import shutil
import time
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..tools import run

SETUP_NAME = "setup.spice"
SPICEINIT_NAME = ".spiceinit"
RESULT_TAG = "RES"
LOG_TAIL_LINES = 25

# Lines that mean the run cannot be trusted, whatever the exit code.  ngspice prints
# "Error..." for parse errors, unknown subcircuits or models, failed measurements and
# missing vectors; the convergence messages can be followed by a "successful" op that
# holds nonsense (a floating node rescued by gmin stepping), so they fail the run too.
ERROR_PATTERNS: tuple[str, ...] = (
    r"^\s*error\b",
    # ngspice can glue an error onto the end of a progress line, with no blank between
    # ("Reference value :  0.00000e+00Error: no such parameter"): no word boundary there
    r"error:",
    r"fatal error",
    r"doanalyses",
    r"timestep too small",
    r"singular matrix",
    r"\bmeas\w*\b.*\bfailed\b",
    r"checkvalid",
    r"no such vector",
    r"simulation interrupted",
    r"could not find a valid modelname",
)

def _tag_line(tag: str) -> re.Pattern[str]:
    # ngspice keeps the quotes of an echo line in some cases: allow them around the line.
    return re.compile(r"^\s*[\"']?" + re.escape(tag) + r"\s+(.*?)[\"']?\s*$")


_RES_LINE = _tag_line(RESULT_TAG)
_TOKEN = re.compile(r"^([A-Za-z_][\w.]*)=(.*)$")
_TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def positive(name: str, value: object) -> float:
    """A bench parameter that must be a finite number above zero (a current, a supply)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)) \
            or float(value) <= 0:
        raise ParameterError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def integer(name: str, value: object, lowest: int) -> int:
    """A bench count (runs, a seed) of at least `lowest`."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or int(value) < lowest:
        raise ParameterError(f"{name} must be an integer >= {lowest}, got {value!r}")
    return int(value)


def temperature(name: str, value: object) -> float:
    """A temperature in C: any finite number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)):
        raise ParameterError(f"{name} must be a temperature in C, got {value!r}")
    return float(value)


def fmt(value: float) -> str:
    """A number as ngspice reads it back exactly (12 significant digits, no SI suffix)."""
    if isinstance(value, bool) or not math.isfinite(float(value)):
        raise ParameterError(f"cannot write {value!r} into a deck: not a finite number")
    return f"{float(value):.12g}"


# ---------------------------------------------------------------------------------------
# The device under test: a wrapper that maps its pins (netlist.subckt_pins) by name


def wrapper_subckt(name: str, ports: Sequence[str], cell: str, cell_pins: Sequence[str],
                   connect: Mapping[str, str]) -> str:
    """A `.subckt name ports...` that instantiates `cell` with each of its pins joined
    to the node `connect[pin]` (a port of the wrapper, or a global node such as 0).

    Pin names compare case-insensitively.  Every pin of the cell must be connected and
    every port of the wrapper used, so a pin that is missing or misnamed is an error
    here rather than a floating node in the simulation.
    """
    by_pin = {k.lower(): v for k, v in connect.items()}
    unknown = [p for p in cell_pins if p.lower() not in by_pin]
    if unknown:
        raise ParameterError(
            f"cell {cell} has pins {' '.join(cell_pins)}; no bench node for {', '.join(unknown)} "
            f"(the bench knows {', '.join(connect)})")
    dup = sorted({p for p in cell_pins if [q.lower() for q in cell_pins].count(p.lower()) > 1})
    if dup:
        raise ParameterError(f"cell {cell} lists pin(s) {', '.join(dup)} more than once")
    nodes = [by_pin[p.lower()] for p in cell_pins]
    unused = [p for p in ports if p not in nodes]
    if unused:
        raise ParameterError(
            f"cell {cell} has pins {' '.join(cell_pins)}: none of them maps to bench port(s) "
            f"{', '.join(unused)} (expected pins named {', '.join(connect)})")
    return "\n".join([
        f".subckt {name} {' '.join(ports)}",
        f"* {cell} pins: {' '.join(cell_pins)}",
        f"X1 {' '.join(nodes)} {cell}",
        f".ends {name}",
    ])


# ---------------------------------------------------------------------------------------
# The setup include


@dataclass(frozen=True)
class Setup:
    """What a run's setup.spice holds.

    lib, section: the model library and its section (corner), from `Kit.spice_lib`.
    includes:     netlists to include (the device under test).
    subckts:      subcircuit texts written after the includes (the pin-mapping wrapper).
    params:       each written as `.param` (netlist) and `.csparam` (.control block).
    temps:        `set temps = ( ... )` in a .control block the deck's own one follows.
    comment:      a header line saying what the run is.
    """

    lib: Path
    section: str
    includes: tuple[Path, ...] = ()
    subckts: tuple[str, ...] = ()
    params: Mapping[str, float] = field(default_factory=dict)
    temps: tuple[float, ...] = ()
    comment: str = ""

    def text(self) -> str:
        lines = [f"* {SETUP_NAME}: written by avidcells.sim.ngspice, included by the bench deck."]
        if self.comment:
            lines.append(f"* {self.comment}")
        lines += ["* model library and corner", f'.lib "{Path(self.lib).resolve()}" {self.section}']
        for inc in self.includes:
            lines.append(f'.include "{Path(inc).resolve()}"')
        lines += list(self.subckts)
        if self.params:
            names = list(self.params)
            for name in names:
                if not re.fullmatch(r"[A-Za-z_]\w*", name):
                    raise ParameterError(f"parameter name {name!r} is not a SPICE identifier")
            lines.append("* parameters: .param for the netlist, .csparam for the .control block")
            lines += [f".param {n}={fmt(self.params[n])}" for n in names]
            lines += [f".csparam {n}={{{n}}}" for n in names]
        if self.temps:
            lines += ["* temperatures (C) the deck loops over",
                      ".control", f"set temps = ( {' '.join(fmt(t) for t in self.temps)} )", ".endc"]
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------
# Result parsing


def parse_records(output: str, tag: str = RESULT_TAG) -> list[dict[str, float]]:
    """Every `RES key=value ...` line of `output`, as a dict of floats, in order.

    A value that is empty (ngspice could not expand `$&vector`), not a number, NaN or
    infinite is an error: a figure is either measured or the run failed.
    """
    pattern = _RES_LINE if tag == RESULT_TAG else _tag_line(tag)
    records: list[dict[str, float]] = []
    for n, line in enumerate(output.splitlines(), 1):
        m = pattern.match(line)
        if not m:
            continue
        rec: dict[str, float] = {}
        for token in m.group(1).split():
            t = _TOKEN.match(token.strip("\"'"))
            if not t:
                raise ToolError(f"result line {n} has a token that is not key=value ({token!r}): {line.strip()}")
            key, raw = t.group(1), t.group(2)
            if not raw:
                raise ToolError(f"result {key} on line {n} is empty (ngspice could not evaluate it): {line.strip()}")
            try:
                value = float(raw)
            except ValueError:
                raise ToolError(f"result {key} on line {n} is not a number ({raw!r}): {line.strip()}") from None
            if not math.isfinite(value):
                raise ToolError(f"result {key} on line {n} is {raw}: {line.strip()}")
            rec[key] = value
        if rec:
            records.append(rec)
    return records


def merge_records(records: Iterable[Mapping[str, float]], keys: Sequence[str]) -> dict[tuple[float, ...], dict[str, float]]:
    """Join records that share the values of `keys` (e.g. ("temp",)).

    A name printed twice under the same keys with different values is an error.
    """
    merged: dict[tuple[float, ...], dict[str, float]] = {}
    for rec in records:
        missing = [k for k in keys if k not in rec]
        if missing:
            raise ToolError(f"result record {dict(rec)} lacks {', '.join(missing)}")
        key = tuple(rec[k] for k in keys)
        into = merged.setdefault(key, {})
        for name, value in rec.items():
            if name in into and into[name] != value:
                raise ToolError(f"result {name} printed twice for {dict(zip(keys, key))}: {into[name]} and {value}")
            into[name] = value
    return merged


def analysis_temps(output: str) -> list[float]:
    """The temperatures ngspice reports it simulated at ("Doing analysis at TEMP = ...")."""
    return [float(m.group(1)) for m in _TEMP_LINE.finditer(output)]


# ---------------------------------------------------------------------------------------
# Running


@dataclass(frozen=True)
class DeckRun:
    deck: str
    run_dir: Path
    records: list[dict[str, float]]
    output: str
    seconds: float


def _tail(text: str, n: int = LOG_TAIL_LINES) -> str:
    lines = [l for l in text.splitlines() if l.strip()]
    return "\n".join(lines[-n:])


def check_output(output: str, where: str, allow: Sequence[str] = ()) -> None:
    """Raise ToolError if the ngspice output holds an error or convergence message.

    `allow` lists regexes of lines a caller knows to be harmless.
    """
    bad: list[str] = []
    for line in output.splitlines():
        if any(re.search(a, line, re.I) for a in allow):
            continue
        if any(re.search(p, line, re.I) for p in ERROR_PATTERNS):
            bad.append(line.strip())
    if bad:
        shown = "\n".join(bad[:8]) + (f"\n... ({len(bad) - 8} more)" if len(bad) > 8 else "")
        raise ToolError(f"ngspice reported errors in {where}:\n{shown}\n--- log tail ---\n{_tail(output)}")


def run_deck(deck: Path, run_dir: Path, setup: Setup, spinit: Path, *,
             expect: Sequence[str] = (), allow: Sequence[str] = (), log: str = "ngspice") -> DeckRun:
    """Run one bench deck in `run_dir` and return its result records.

    Writes run_dir/setup.spice, copies the deck and `spinit` (as .spiceinit) beside it,
    runs `ngspice -b <deck>` there with one thread, and keeps the log as run_dir/<log>.log.
    Raises ToolError with the log tail on a non-zero exit, an error or convergence
    message, a NaN or missing result, or when a name in `expect` is never printed.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise ParameterError(f"bench deck {deck} does not exist")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / SETUP_NAME).write_text(setup.text())
    shutil.copyfile(deck, run_dir / deck.name)
    shutil.copyfile(spinit, run_dir / SPICEINIT_NAME)
    where = f"{deck.name} in {run_dir} (log {log}.log)"
    start = time.monotonic()
    # OMP_NUM_THREADS: the decks also `set num_threads=1`; an OpenMP build honours either.
    result = run(["ngspice", "-b", deck.name], cwd=run_dir, log=log,
                 env={"OMP_NUM_THREADS": "1"}, check=False)
    seconds = time.monotonic() - start
    output = result.output
    if result.returncode != 0:
        raise ToolError(f"ngspice exited {result.returncode} on {where}:\n{_tail(output)}")
    check_output(output, where, allow)
    try:
        records = parse_records(output)
    except ToolError as e:
        raise ToolError(f"{e}\nin {where}\n--- log tail ---\n{_tail(output)}") from None
    if not records:
        raise ToolError(f"ngspice printed no '{RESULT_TAG}' result lines for {where}:\n{_tail(output)}")
    printed = {k for r in records for k in r}
    missing = [k for k in expect if k not in printed]
    if missing:
        raise ToolError(f"ngspice never printed {', '.join(missing)} for {where}:\n{_tail(output)}")
    return DeckRun(deck.name, run_dir, records, output, seconds)
