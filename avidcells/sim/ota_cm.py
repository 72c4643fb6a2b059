"""The symmetric OTA's common-mode rejection taken apart: which devices' mismatch sets it
(attribution), and how it moves with the input common mode (the CM sweep).  Both run on the
compensated OTA and its twin, with the decks of benches/ota_sym/ (mc.spice, cmrr.spice).

Attribution (`run_attribution`)
-------------------------------
mc.spice's mismatch Monte Carlo (the kit's *_mm section, the spec's seeds seed_base + k)
with the mismatch on in ONE device group at a time, every other device at its nominal
threshold; also with every group on (the netlist as it is: the flow's own Monte Carlo) and
with none on.  Groups are data (GROUPS), built from the cell's roles (ROLE_PATHS of
avidcells/cells/ota_sym.py): a revised OTA with new roles only needs new entries, and a
kit device that no group holds (and that is not inert, see below) becomes a group of its
own, "other", so nothing is left out of the sum.

How a group is switched off.  In the kit's models (combined/continuous/models_fet.spice,
the library the benches load) the subcircuits sky130_fd_pr__{n,p}fet_g5v0d10v5 take
`mult` (default 1) as a subcircuit parameter and use it in one place only, the mismatch
term of the BSIM4 instance's threshold shift:

    delvto = <corner shift> + sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH
                              * AGAUSS(0, 1.0, 1) / sqrt(l * w * mult)

(sw_mm_vth0 is 8.2 mV um for the NMOS, 12 mV um for the PMOS; the NMOS's swx_vth holds no
mismatch term, unlike the ESD devices').  The older per-device models the kit also ships
(libs.ref/sky130_fd_pr/spice/*g5v0d10v5*.pm3.spice, through libs.tech/ngspice) draw four
terms, toxe, vth0, voff and nfactor, each over the same sqrt(l*w*mult).  Neither passes
`mult` to the device's current: the multiplicity is the X line's `m`, which ngspice hands
to the BSIM4 instance (its `m` reads 6 for `mult=6 m=6`).  xschem writes both, equal.  So a
copy of the netlist whose group devices carry `mult` times MULT_OFF (1e12), `m` untouched,
keeps every device's size and current and divides the group's draws by 1e6, while the
AGAUSS calls, their order and so every other device's draw for a seed stay as they were.
Devices whose four terminals sit on one net (the primitives' dummies) carry no current and
no signal whatever their threshold: they are left as they are in every copy.

Checked (benches/ota_sym/mc_draws.spice, run by `device_draws`, prints each device's delvto and
drain current per seed; tests/test_ota_cm.py holds the OTA lines):
  - one PMOS W 24 L 20 `mult=6 m=6` beside two others, tt_mm, seeds 2000-2002: with
    mult=6e12 its delvto fell from -7.65e-5 V to -1.87e-10 V (the 1/sqrt(1e12)), the other
    two devices' delvto stayed equal to all six printed digits, and its current was 1.33815 uA
    at every seed, the nominal tt section's value; in sf_mm its delvto was -0.0799351 V,
    sf's own shift, as in sf;
  - the default OTA (xschem netlist), tt 27 C, seeds 2000-2002: in the copy with only one
    group on (inputs_ab, pair_cd) that group's devices draw what they draw in the unchanged
    netlist, digit for digit, and every other device's delvto is 1e-6 of its draw (the
    nominal section's 0); in the copy with every group off every device carries the drain
    current of the nominal section, to the 6 digits printed: the operating point of no
    mismatch.  (With the mismatch on, the loads' currents move by up to 20 % per seed:
    they carry a quarter of the node current, the bleeders take the rest.)
  - a seed's phasors add up: the all-on common-mode output current less the nominal one is
    the sum of the groups' changes within 4-9 % of its rms at tt 27 C and sf -40 C (40
    seeds; gcm_superposition_mm); had the copies drawn other numbers per seed it would be
    of the order of 100 %.  What is left is the groups' interaction: one group's mismatch
    moves the operating point (the load currents above) on which another's acts.

Figures per OTA (twin_ prefix for the twin), run R (all, none, then the GROUPS the OTA has)
and temperature, at the corner asked for:
  cmrr_50hz_mc_mm_<R>      each seed's CMRR (dB), seed set
  cmrr_50hz_median_mm_<R>  their median (dB); all: the flow's cmrr_50hz_median
  gcm_ms_mm_<R>            mean over the seeds of |gcm|^2, the common-mode transconductance
                           squared ((A/V)^2)
  gcm_ms_share_mm_<G>      a group's part of the all-on excess: (ms_G - |c0|^2)/(ms_all - |c0|^2)
and the sum check (c0: the nominal common-mode phasor, the none run's; a_G: a group's
change of the phasor, per seed; e: what the groups' sum misses of the all-on phasor):
  gcm_ms_sum_mm            |c0|^2 + sum over groups of (ms_G - |c0|^2): what the groups add to
  gcm_ms_sum_ratio_mm      that over ms_all
  gcm_ms_cross_mm          over ms_all: the cross terms between groups, mean over seeds of
                           sum over pairs G < H of 2 Re(a_G conj a_H)
  gcm_ms_residual_mm       over ms_all: ms_all - sum - cross, what superposition leaves:
                           mean(2 Re(lin conj e)) + mean|e|^2, lin = c0 + sum a_G
  gcm_ms_interaction_mm    over ms_all: mean|e|^2, the residual's mean part
  gcm_ms_sum_sigma_mm      over ms_all: the expected spread of sum_ratio - 1 = -(cross +
                           residual), from the same samples: the groups draw independently,
                           so the cross terms have mean zero and a spread of sqrt(sum over
                           pairs of 4 E[Re(a_G conj a_H)^2] / N); the residual's first part
                           has mean zero (odd in the draws) and its own spread
  gcm_superposition_mm     rms over seeds of |e| over the rms of the all-on phasor
The stated error: sum_ratio = 1 within SUM_SIGMAS (3) expected spreads less the
interactions' mean square (`sum_problems`), and the per-seed superposition within
SUPERPOSITION_TOLERANCE (0.3) of the rms.  The spread is statistical and large where two
groups share the mean square: in the compensated OTA the input pair A, B and the
compensation pair C, D hold ~34 % and ~54 %, so at 40 seeds the groups add up to 1 +- 0.14
(measured 0.879 at tt 27 C and 0.878 at sf -40 C, the cross terms +11.7 %); in the twin the
loads hold ~95-98 % and it is 1 +- 0.05..0.08 (measured 1.000 and 1.003).  More seeds narrow
it as 1/sqrt(N).

CM sweep (`run_cm_sweep`)
-------------------------
cmrr.spice's CMRR (two-source method, the flow's cmrr_50hz) and mc.spice's Monte Carlo at
each input common mode vcm = supply/2 + offset (OFFSETS: -0.3 .. +0.3 V in 0.1 V steps), the
output held at the same vcm, at one corner and its temperatures:
  cmrr_50hz_vcm_<tag>, cmrr_50hz_sep_vcm_<tag>  (dB; the second by separate Ad and Acm runs)
  cmrr_50hz_mc_vcm_<tag> (per seed), cmrr_50hz_median_vcm_<tag>, _min_, _p10_vcm_<tag> (dB)
<tag> is the offset in mV: m300mv .. 0mv .. p300mv (`vcm_tag`, `vcm_offset`).  At offset 0
the figures are the flow's cmrr_50hz and cmrr_50hz_median (same decks, same setup).
`cm_range` reads the figures back: the contiguous common-mode range around mid-supply,
within the swept points, over which a CMRR figure stays at or above a limit.

Every run is an ngspice process (`set num_threads=1` in the decks); one that fails, prints
a line the parser cannot read or lacks a sample is an error (ToolError), never a figure.
The command line: python -m avidcells.sim.ota_cm attribution|cm-sweep --help
"""

from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import sys
import time
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from ..errors import AvidError, KitError, MissingToolError, ParameterError, ToolError
from ..kit import Kit
from ..netlist import _logical_lines, spice_value, split_words, subckt_bodies
from ..spec import Figure
from ..tools import which
from .ngspice import integer, merge_records
from .ota_sym import (BENCH_DIR, DUTS, MAX_SEED, MC_DECK, _by_temp, _Context, _corner, _db, _Dut, _monte_carlo,
                      _run, _temps, bench_context)

CMRR_DECK = "cmrr"
DRAWS_DECK = "mc_draws"
# a group's mismatch is divided by sqrt(MULT_OFF): 1e-6 of its spread
MULT_OFF = 1e12
OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)      # V from mid-supply
# the sum check (sum_problems): the groups' sum within this many expected spreads (plus the
# interactions' mean square) of the all-on mean square; per seed, the groups' phasors add up
# to the all-on one within SUPERPOSITION_TOLERANCE of its rms
SUM_SIGMAS = 3.0
SUPERPOSITION_TOLERANCE = 0.3
# the none run's phasors may differ from one another by this much of the all-on rms (the
# 6 digits ngspice prints, and the 1e-6 left of each draw); more means a group stayed on
NONE_SPREAD = 1e-3
ALL, NONE, OTHER = "all", "none", "other"


# ---------------------------------------------------------------------------------------
# groups


@dataclass(frozen=True)
class Group:
    """Devices whose mismatch is switched on together: the devices of `roles` (ROLE_PATHS);
    with `primitive`, every device of the primitive instances those roles sit in (a
    mirror's diode and dummies with its output device)."""

    name: str
    roles: tuple[str, ...]
    primitive: bool
    words: str


GROUPS = (
    Group("inputs_ab", ("in_a", "in_b"), False, "input pair A, B"),
    Group("pair_cd", ("in_c", "in_d"), False, "compensation pair C, D (the twin's second input pair)"),
    Group("tails", ("tail_ab", "tail_cd"), True, "tail mirrors, their diodes included"),
    Group("loads", ("load_x", "out_n9", "load_y", "out_n", "mirror_p", "out_p"), True,
          "NMOS load mirrors and the PMOS output mirror"),
    Group("bleeders", ("nb", "bleed_x", "bleed_y"), True, "NB mirror and the bleeders"),
    Group("extractor", ("ext_13", "ext_14", "ext_15"), False, "extractor T13-T15 (compensated OTA only)"),
)


def _role_paths(role_paths: Mapping[str, str] | None) -> Mapping[str, str]:
    if role_paths is not None:
        return role_paths
    # imported here: the cell module imports the bench drivers
    from ..cells.ota_sym import ROLE_PATHS
    return ROLE_PATHS


def inert(dev) -> bool:
    """A device whose four terminals sit on one net: no current, no signal."""
    return len({n.lower() for n in (dev.d, dev.g, dev.s, dev.b)}) == 1


def device_groups(dut: _Dut, groups: Sequence[Group] = GROUPS,
                  role_paths: Mapping[str, str] | None = None) -> dict[str, tuple[str, ...]]:
    """Group name -> the device paths of `dut` it holds, in GROUPS order; a group none of
    whose roles the cell has (the twin's extractor) is left out, one with only some of
    them is an error.  Devices of no group that are not inert form the group `other`."""
    paths = _role_paths(role_paths)
    have = {d.path: d for d in dut.devices}
    out: dict[str, tuple[str, ...]] = {}
    owner: dict[str, str] = {}
    for g in groups:
        if g.name in (ALL, NONE, OTHER):
            raise ParameterError(f"group name {g.name!r} is reserved")
        unknown = [r for r in g.roles if r not in paths]
        if unknown:
            raise ParameterError(f"group {g.name}: no role {', '.join(unknown)} in the cell's ROLE_PATHS")
        found = [r for r in g.roles if paths[r].lower() in have]
        if not found:
            continue
        if len(found) != len(g.roles):
            missing = [f"{r} ({paths[r]})" for r in g.roles if r not in found]
            raise ParameterError(f"{dut.netlist}: group {g.name} has roles {', '.join(found)} but no device "
                                 f"{', '.join(missing)}")
        members: list[str] = []
        for r in g.roles:
            p = paths[r].lower()
            if g.primitive:
                if "." not in p:
                    raise ParameterError(f"group {g.name}: role {r} ({p}) sits in no primitive instance")
                inst = p.split(".", 1)[0] + "."
                members += [q for q in have if q.startswith(inst)]
            else:
                members.append(p)
        members = list(dict.fromkeys(members))
        for q in members:
            if q in owner and owner[q] != g.name:
                raise ParameterError(f"device {q} is in groups {owner[q]} and {g.name}")
            owner[q] = g.name
        out[g.name] = tuple(members)
    rest = tuple(p for p, d in have.items() if p not in owner and not inert(d))
    if rest:
        out[OTHER] = rest
    return out


# ---------------------------------------------------------------------------------------
# the netlist copy with some devices' mismatch off


def _mult_scaled(words: list[str], factor: float) -> list[str]:
    """An X line's words with its mult times `factor` (mult=factor when it has none)."""
    out, done = [], False
    for w in words:
        if "=" in w and w.split("=", 1)[0].lower() == "mult":
            raw = w.split("=", 1)[1].strip().strip("'\"{}")
            try:
                value = f"{spice_value(raw) * factor:.12g}" if re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", raw) else None
            except ParameterError:
                value = None
            out.append(f"mult={value}" if value else f"mult={{({raw})*{factor:g}}}")
            done = True
        else:
            out.append(w)
    if not done:
        out.append(f"mult={factor:g}")
    return out


def mismatch_off(netlist: Path, cell: str, paths: Sequence[str], out: Path, factor: float = MULT_OFF) -> Path:
    """A copy of `netlist` at `out` in which the kit devices at `paths` (device paths from
    `cell`, as _Dut names them: xtail_ab.xm2) carry `mult` times `factor`, their `m` and
    every other word unchanged.  A subcircuit that holds such a device and is placed more
    than once under `cell` is copied for this path (name__mmN), so only the devices named
    change.  Comments are dropped; a relative .include or .lib is refused (the copy lives
    elsewhere)."""
    netlist = Path(netlist)
    bodies = subckt_bodies(netlist)
    if cell.lower() not in bodies:
        raise ParameterError(f"{netlist} holds no '.subckt {cell}'")
    lines = [re.split(r";|\s\$\s", ln, maxsplit=1)[0].rstrip() for ln in _logical_lines(netlist.read_text())]
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() in (".include", ".inc", ".lib") and len(w) > 1 \
                and not Path(w[1].strip("'\"")).is_absolute():
            raise ParameterError(f"{netlist}: a relative {w[0]} ({w[1]}) would not be found from a copy")
    # the copy's subcircuits: name -> [header, body lines..., .ends]; other lines kept in place
    order: list[str | tuple[str]] = []
    subs: dict[str, list[str]] = {}
    current = None
    for ln in lines:
        w = ln.split()
        head = w[0].lower() if w else ""
        if head == ".subckt" and len(w) >= 2:
            current = w[1].lower()
            subs[current] = [ln]
            order.append((current,))
        elif head == ".ends" and current is not None:
            subs[current].append(ln)
            current = None
        elif current is not None:
            subs[current].append(ln)
        else:
            order.append(ln)

    # how many times each subcircuit is placed under `cell`, flattened
    placed: dict[str, int] = {}

    def count(name: str, times: int, depth: int) -> None:
        if depth > 50:
            raise ParameterError(f"{netlist}: subcircuit {name} nests deeper than 50 levels")
        placed[name] = placed.get(name, 0) + times
        for words in bodies[name][1]:
            if words[0][0].upper() == "X":
                model = [x for x in words[1:] if "=" not in x][-1].lower()
                if model in bodies:
                    count(model, times, depth + 1)

    count(cell.lower(), 1, 0)
    clones: dict[str, str] = {}          # instance path prefix -> its own copy of the subcircuit

    def find(sub: str, inst: str) -> int:
        for i, ln in enumerate(subs[sub]):
            w = ln.split()
            if w and w[0].lower() == inst and w[0][0].upper() == "X":
                return i
        raise ParameterError(f"{netlist}: no instance {inst} in .subckt {sub}")

    for path in dict.fromkeys(p.lower() for p in paths):
        parts = path.split(".")
        sub = cell.lower()
        for depth, inst in enumerate(parts):
            i = find(sub, inst)
            words = split_words(subs[sub][i])
            if depth == len(parts) - 1:
                subs[sub][i] = " ".join(_mult_scaled(words, factor))
                break
            prefix = ".".join(parts[:depth + 1])
            if prefix in clones:
                sub = clones[prefix]
                continue
            k = max(j for j, x in enumerate(words) if "=" not in x)
            model = words[k].lower()
            if model not in bodies:
                raise ParameterError(f"{netlist}: {prefix} is a device, not a subcircuit")
            if placed.get(model, 0) > 1:
                name = f"{model}__mm{len(clones) + 1}"
                head = subs[model][0].split()
                head[1] = name
                subs[name] = [" ".join(head)] + list(subs[model][1:-1]) + [".ends"]
                order.append((name,))
                clones[prefix] = name
                words[k] = name
                subs[sub][i] = " ".join(words)
                model = name
            sub = model
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {netlist.name} with the mismatch of {len(paths)} device(s) divided by sqrt({factor:g}) (mult x "
            f"{factor:g}, m unchanged): avidcells/sim/ota_cm.py", f"* from {netlist.resolve()}"]
    for item in order:
        text += subs[item[0]] if isinstance(item, tuple) else [item]
    out.write_text("\n".join(text) + "\n")
    return out


# ---------------------------------------------------------------------------------------
# running: a plan of independent ngspice runs, `jobs` at once, one progress line each


@dataclass(frozen=True)
class _Task:
    label: str
    call: Callable[[], object]


def _execute(tasks: Sequence[_Task], jobs: int, progress: Callable[[str], None] | None) -> list[object]:
    """Each task's result, in order; one progress line per finished task.  After a failure
    no further task starts, and every failure is raised at the end as one ToolError."""
    jobs = integer("jobs", jobs, 1)
    say = progress or (lambda line: None)
    n = len(tasks)
    results: list[object] = [None] * n
    failed: list[str] = []
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending: dict[Future, tuple[int, float]] = {}
        nxt = 0
        while nxt < n or pending:
            while nxt < n and len(pending) < jobs and not failed:
                pending[pool.submit(tasks[nxt].call)] = (nxt, time.monotonic())
                nxt += 1
            if not pending:
                break
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for fut in finished:
                i, start = pending.pop(fut)
                done += 1
                seconds = time.monotonic() - start
                try:
                    results[i] = fut.result()
                    say(f"[{done}/{n}] {tasks[i].label} ok {seconds:.1f} s")
                except AvidError as e:
                    first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
                    say(f"[{done}/{n}] {tasks[i].label} FAILED {seconds:.1f} s: {first}")
                    failed.append(f"{tasks[i].label}: {e}")
    if failed:
        skipped = n - done
        raise ToolError("\n".join(failed) + (f"\n({skipped} run(s) not started after the failure)" if skipped else ""))
    return results


def _checked(kit: Kit, conditions: Mapping, corner: object, temps: object, runs: object) -> tuple[str, tuple, int, int]:
    if not isinstance(conditions, Mapping) or not isinstance(conditions.get("monte_carlo"), Mapping):
        raise ParameterError("conditions must be the spec's, with monte_carlo {runs, seed_base}")
    mc = conditions["monte_carlo"]
    runs = integer("runs", mc.get("runs") if runs is None else runs, 1)
    seed_base = integer("monte_carlo.seed_base", mc.get("seed_base"), 1)
    if seed_base + runs - 1 > MAX_SEED:
        raise ParameterError(f"seeds up to {seed_base + runs - 1} exceed {MAX_SEED} (ngspice prints 6 digits)")
    corner = _corner(kit, "corner", corner)
    temps = _temps(temps)
    if not temps:
        raise ParameterError("nothing to simulate: no temperatures")
    which("ngspice")          # a missing simulator stops the run before anything is written
    return corner, temps, runs, seed_base


def _samples(result, temps: Sequence[float], seeds: Sequence[int], keys: Sequence[str],
             where: str) -> dict[float, list[dict[str, float]]]:
    """temp -> one record per seed, in seed order, each holding `keys`; anything else
    (a seed missing or extra, a key missing) is a ToolError."""
    merged = merge_records([r for r in result.records if "seed" in r and "dev" not in r], ("temp", "k", "seed"))
    out = {}
    for t in temps:
        got = sorted((int(k[2]), v) for k, v in merged.items() if math.isclose(k[0], t, abs_tol=1e-6))
        if [s for s, _ in got] != list(seeds):
            raise ToolError(f"{where}: expected seeds {seeds[0]}..{seeds[-1]} at {t:g} C, got {[s for s, _ in got]}")
        lacking = sorted({k for _, v in got for k in keys if k not in v})
        if lacking:
            raise ToolError(f"{where}: no {', '.join(lacking)} for some seeds at {t:g} C")
        out[t] = [v for _, v in got]
    extra = sorted({k[0] for k in merged if not any(math.isclose(k[0], t, abs_tol=1e-6) for t in temps)})
    if extra:
        raise ToolError(f"{where}: samples at temperatures not asked for: {extra}")
    return out


# ---------------------------------------------------------------------------------------
# attribution


def _mean_square(values: Sequence[complex]) -> float:
    return sum(abs(v) ** 2 for v in values) / len(values)


def attribution_figures(prefix: str, samples: Mapping[str, Sequence[tuple[int, float, float, complex]]], view: str,
                        corner: str, temp: float, rc: str) -> list[Figure]:
    """The figures of one OTA at one point from its runs' samples: run name (all, none, the
    groups) -> [(seed, gm, gcm, common-mode phasor)] as mc.spice prints them (gm and gcm
    magnitudes, A/V: each seed's CMRR is gm/gcm, as the flow's), the same seeds in the same
    order in each."""
    if ALL not in samples or NONE not in samples:
        raise ParameterError("attribution needs the all and none runs")
    seeds = [row[0] for row in samples[ALL]]
    for name, rows in samples.items():
        if [row[0] for row in rows] != seeds:
            raise ToolError(f"{prefix or 'comp'} {name} at {corner} {temp:g} C: seeds {[row[0] for row in rows]}, "
                            f"the all-on run's {seeds}")
    n = len(seeds)
    groups = [g for g in samples if g not in (ALL, NONE)]

    def fig(name: str, value: float, seed: int | None = None) -> Figure:
        return Figure(prefix + name, value, view, corner, temp, rc, seed=seed)

    out: list[Figure] = []
    phasors = {name: [row[3] for row in rows] for name, rows in samples.items()}
    for name, rows in samples.items():
        cmrr = [_db(gm / gcm, f"CMRR of seed {s} ({name}) at {corner} {temp:g} C") for s, gm, gcm, _ in rows]
        out += [fig(f"cmrr_50hz_mc_mm_{name}", v, row[0]) for v, row in zip(cmrr, rows)]
        out.append(fig(f"cmrr_50hz_median_mm_{name}", statistics.median(cmrr)))
        out.append(fig(f"gcm_ms_mm_{name}", _mean_square(phasors[name])))
    c0 = sum(phasors[NONE]) / n
    ms_all = _mean_square(phasors[ALL])
    rms_all = math.sqrt(ms_all)
    spread = max(abs(c - c0) for c in phasors[NONE])
    if spread > NONE_SPREAD * rms_all:
        raise ToolError(f"{prefix or 'comp'} at {corner} {temp:g} C: with every group off the common-mode phasor "
                        f"still moves by {spread:.3g} A/V from seed to seed ({spread / rms_all:.2g} of the all-on "
                        f"rms): some mismatch was not switched off")
    c0_sq = abs(c0) ** 2
    excess_all = ms_all - c0_sq
    dev = {g: [c - c0 for c in phasors[g]] for g in groups}
    total = c0_sq
    for g in groups:
        ms_g = _mean_square(phasors[g])
        total += ms_g - c0_sq
        out.append(fig(f"gcm_ms_share_mm_{g}", (ms_g - c0_sq) / excess_all if excess_all > 0 else math.nan))
    cross = 0.0
    var = 0.0

    def mean(x: Sequence[complex], f: Callable[[complex], float]) -> float:
        return sum(f(a) for a in x) / n

    for i, g in enumerate(groups):
        for h in groups[i + 1:]:
            cross += 2 * sum((a * b.conjugate()).real for a, b in zip(dev[g], dev[h])) / n
            # E[Re(a conj b)^2] for independent a, b
            rr = mean(dev[g], lambda a: a.real ** 2) * mean(dev[h], lambda a: a.real ** 2)
            ri = mean(dev[g], lambda a: a.real * a.imag) * mean(dev[h], lambda a: a.real * a.imag)
            ii = mean(dev[g], lambda a: a.imag ** 2) * mean(dev[h], lambda a: a.imag ** 2)
            var += 4 * (rr + 2 * ri + ii) / n
    linear = [c0 + sum(dev[g][k] for g in groups) for k in range(n)]
    err = [phasors[ALL][k] - linear[k] for k in range(n)]
    residual = ms_all - total - cross
    # the residual is mean(2 Re(lin conj err)) + mean|err|^2: the first has mean zero (odd in
    # the draws) and this spread, the second is the interactions' own mean square
    var += sum((2 * (a * b.conjugate()).real) ** 2 for a, b in zip(linear, err)) / n / n
    out += [fig("gcm_ms_sum_mm", total), fig("gcm_ms_sum_ratio_mm", total / ms_all),
            fig("gcm_ms_cross_mm", cross / ms_all), fig("gcm_ms_residual_mm", residual / ms_all),
            fig("gcm_ms_interaction_mm", _mean_square(err) / ms_all),
            fig("gcm_ms_sum_sigma_mm", math.sqrt(var) / ms_all),
            fig("gcm_superposition_mm", math.sqrt(_mean_square(err) / ms_all))]
    return out


def sum_problems(figures: Sequence[Figure], sigmas: float = SUM_SIGMAS,
                 superposition: float = SUPERPOSITION_TOLERANCE) -> list[str]:
    """Each OTA and point where the groups' mean squares do not add up to the all-on one:
    |sum_ratio - 1| above `sigmas` expected spreads (gcm_ms_sum_sigma_mm) plus the
    interactions' mean square (gcm_ms_interaction_mm), or a per-seed superposition error
    (rms, over the all-on rms) above `superposition`.  A point without the figures is a
    problem."""
    names = ("gcm_ms_sum_ratio_mm", "gcm_ms_sum_sigma_mm", "gcm_ms_interaction_mm", "gcm_superposition_mm")
    by: dict[tuple, dict[str, float]] = {}
    for f in figures:
        if f.figure.endswith("gcm_ms_mm_all"):
            by.setdefault((f.figure[:-len("gcm_ms_mm_all")], f.corner, f.temp), {})
        for name in names:
            if f.figure.endswith(name) and f.figure[:-len(name)] in ("", "twin_"):
                by.setdefault((f.figure[:-len(name)], f.corner, f.temp), {})[name] = f.value
    if not by:
        return ["no attribution figures"]
    out = []
    for (prefix, corner, temp), v in sorted(by.items()):
        who = f"{'twin' if prefix else 'comp'} {corner} {temp:g} C"
        if len(v) < len(names) or any(not math.isfinite(x) for x in v.values()):
            out.append(f"{who}: sum check figures missing or not numbers: {v}")
            continue
        bound = sigmas * v["gcm_ms_sum_sigma_mm"] + v["gcm_ms_interaction_mm"]
        if abs(v["gcm_ms_sum_ratio_mm"] - 1) > bound:
            out.append(f"{who}: the groups add up to {v['gcm_ms_sum_ratio_mm']:.4f} of the all-on mean square, "
                       f"more than {bound:.4f} from 1")
        if v["gcm_superposition_mm"] > superposition:
            out.append(f"{who}: per seed, the groups' phasors miss the all-on one by {v['gcm_superposition_mm']:.3f} "
                       f"of its rms (limit {superposition:g})")
    return out


def device_draws(ctx: _Context, dut: _Dut, corner: str, temps: Sequence[float], runs: int, *,
                 mismatch: bool = True) -> dict[tuple[float, int, str], tuple[float, float]]:
    """Each device's threshold shift (V) and drain current (A) per temperature and seed
    (mc_draws.spice, mc.spice's seeds and loop): (temp, seed, device path) -> (delvto, id).
    The check of the mult method: run it on the netlist and on a copy from `mismatch_off`
    (dut with that netlist).  `ctx` and `dut` come from ota_sym.bench_context; the run is
    ctx.workdir/<dut>/mc_draws_<corner>[_mm].  Raises ToolError when a value is missing."""
    corner = _corner(ctx.kit, "corner", corner)
    temps = _temps(temps)
    runs = integer("runs", runs, 1)
    run = _run(ctx, dut, DRAWS_DECK, corner, temps, mismatch=mismatch, mc_runs=runs)
    where = f"{DRAWS_DECK}.spice in {run.run_dir}"
    out = {}
    for r in run.records:
        if "dev" not in r:
            continue
        if not 1 <= int(r["dev"]) <= len(dut.devices) or "delvto" not in r or "id" not in r:
            raise ToolError(f"{where}: a device line it cannot place: {r}")
        t = next((x for x in temps if math.isclose(x, r["temp"], abs_tol=1e-6)), None)
        out[(t, int(r["seed"]), dut.devices[int(r["dev"]) - 1].path)] = (r["delvto"], r["id"])
    want = {(t, ctx.seed_base + k, d.path) for t in temps for k in range(runs) for d in dut.devices}
    if set(out) != want:
        raise ToolError(f"{where}: expected every device at each seed and temperature; "
                        f"{len(want - set(out))} missing, {len(set(out) - want)} not asked for")
    return out


def run_attribution(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str,
                    temps: Sequence[float], view: str, rc: str, workdir: Path, *, runs: int | None = None,
                    groups: Sequence[Group] = GROUPS, role_paths: Mapping[str, str] | None = None,
                    jobs: int = 1, progress: Callable[[str], None] | None = None,
                    ground_pins: Sequence[str] = ("VSUBS",), bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """The Monte Carlo with mismatch in one device group at a time (module docstring).

    duts, conditions, corner, temps, view, rc: as ota_sym.run_ota_benches takes them (the
    spec's conditions: supply, iref, cmrr_frequency, monte_carlo {runs, seed_base}).
    runs:      seeds (default the spec's monte_carlo runs), seed_base + k.
    groups:    the device groups (GROUPS), built from `role_paths` (default the cell's
               ROLE_PATHS); a group the OTA lacks is skipped, devices of no group form
               `other`.
    workdir:   netlist copies in workdir/netlists, runs in workdir/<run>/<dut>/mc_<corner>_mm.
    jobs:      ngspice processes at once; `progress` gets one line per finished run.
    Returns the figures of the module docstring for each OTA, run and temperature.
    Raises ParameterError on bad input before any run, ToolError when a run fails.
    """
    corner, temps, runs, seed_base = _checked(kit, conditions, corner, temps, runs)
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir, decks=(MC_DECK,),
                                 ground_pins=ground_pins, bench_dir=bench_dir)
    seeds = list(range(seed_base, seed_base + runs))
    workdir = Path(workdir)
    plan: list[tuple[_Dut, str, _Dut]] = []
    for dut in checked:
        members = device_groups(dut, groups, role_paths)
        switchable = [p for ps in members.values() for p in ps]
        copies = {ALL: dut.netlist, NONE: None, **{g: None for g in members}}
        for name in copies:
            if name == ALL:
                continue
            off = switchable if name == NONE else [p for p in switchable if p not in members[name]]
            copies[name] = mismatch_off(dut.netlist, dut.cell, off, workdir / "netlists" / f"{dut.key}_{name}.spice")
        plan += [(dut, name, replace(dut, netlist=Path(net))) for name, net in copies.items()]

    def task(dut: _Dut, name: str, copy: _Dut) -> _Task:
        def call():
            run = _run(replace(ctx, workdir=workdir / name), copy, MC_DECK, corner, temps, mismatch=True, mc_runs=runs)
            return _samples(run, temps, seeds, ("gm", "gcm", "gcm_re", "gcm_im"), f"{MC_DECK}.spice in {run.run_dir}")
        return _Task(f"attribution {dut.cell} {name} {corner} {'/'.join(f'{t:g}' for t in temps)} C, {runs} seeds",
                     call)

    results = _execute([task(*p) for p in plan], jobs, progress)
    figures: list[Figure] = []
    for dut in checked:
        for t in temps:
            samples = {name: [(s, r["gm"], r["gcm"], complex(r["gcm_re"], r["gcm_im"])) for s, r in zip(seeds, res[t])]
                       for (d, name, _), res in zip(plan, results) if d is dut}
            figures += attribution_figures(dut.prefix, samples, ctx.view, corner, t, ctx.rc)
    return figures


# ---------------------------------------------------------------------------------------
# CM sweep


def vcm_tag(offset: float) -> str:
    """An offset from mid-supply (V) as a figure suffix: -0.3 -> m300mv, 0 -> 0mv, 0.1 -> p100mv."""
    mv = round(offset * 1000)
    if not math.isclose(mv, offset * 1000, abs_tol=1e-6):
        raise ParameterError(f"common-mode offset {offset} V is not a whole number of mV")
    return f"{'m' if mv < 0 else 'p' if mv > 0 else ''}{abs(mv)}mv"


_TAG = re.compile(r"^(.*)_vcm_(m|p)?(\d+)mv$")


def vcm_offset(figure: str) -> tuple[str, float] | None:
    """A CM sweep figure's name split into the figure it repeats and its offset (V):
    cmrr_50hz_median_vcm_m300mv -> (cmrr_50hz_median, -0.3); None for any other name."""
    m = _TAG.match(figure)
    if not m:
        return None
    return m.group(1), (-1 if m.group(2) == "m" else 1) * int(m.group(3)) / 1000


def run_cm_sweep(kit: Kit, duts: Mapping[str, tuple[Path, str]], conditions: Mapping, corner: str,
                 temps: Sequence[float], view: str, rc: str, workdir: Path, *, runs: int | None = None,
                 offsets: Sequence[float] = OFFSETS, jobs: int = 1, progress: Callable[[str], None] | None = None,
                 ground_pins: Sequence[str] = ("VSUBS",), bench_dir: Path = BENCH_DIR) -> list[Figure]:
    """The CMRR at each input common mode supply/2 + offset, the output held at the same
    voltage: cmrr.spice (nominal devices) and mc.spice (`runs` seeds, default the spec's)
    on each DUT at `corner` and `temps`; the figures of the module docstring.  Runs in
    workdir/vcm_<tag>/<dut>/{cmrr_<corner>, mc_<corner>_mm}.  Raises ParameterError on bad
    input before any run (an offset that leaves the supply, two offsets in one mV),
    ToolError when a run fails."""
    corner, temps, runs, _ = _checked(kit, conditions, corner, temps, runs)
    if isinstance(offsets, (str, bytes)) or not isinstance(offsets, Sequence) or not offsets:
        raise ParameterError(f"offsets must be a list of voltages from mid-supply, got {offsets!r}")
    tags = [vcm_tag(float(o)) for o in offsets]
    if len(set(tags)) != len(tags):
        raise ParameterError(f"offsets must be distinct to the mV, got {list(offsets)}")
    ctx, checked = bench_context(kit, duts, conditions, view, rc, workdir, decks=(MC_DECK, CMRR_DECK),
                                 ground_pins=ground_pins, bench_dir=bench_dir)
    points = []
    for o, tag in zip(offsets, tags):
        vcm = ctx.supply / 2 + float(o)
        if not 0 < vcm < ctx.supply:
            raise ParameterError(f"offset {o} V puts the common mode at {vcm:g} V, outside the supply")
        points.append((tag, replace(ctx, vcm=vcm, vhold=vcm, workdir=Path(workdir) / f"vcm_{tag}")))

    def cmrr(c: _Context, dut: _Dut, tag: str) -> list[Figure]:
        run = _run(c, dut, CMRR_DECK, corner, temps)
        rec = _by_temp(run, temps, ("cmrr2", "cmrr"), f"{CMRR_DECK}.spice in {run.run_dir}")
        return [Figure(f"{dut.prefix}{name}_vcm_{tag}", rec[t][key], c.view, corner, t, c.rc)
                for t in temps for name, key in (("cmrr_50hz", "cmrr2"), ("cmrr_50hz_sep", "cmrr"))]

    def mc(c: _Context, dut: _Dut, tag: str) -> list[Figure]:
        return [replace(f, figure=f"{f.figure}_vcm_{tag}") for f in _monte_carlo(c, dut, corner, temps, runs)]

    tasks = []
    for dut in checked:
        for tag, c in points:
            where = f"{dut.cell} vcm {c.vcm:.4g} V {corner} {'/'.join(f'{t:g}' for t in temps)} C"
            tasks.append(_Task(f"cm-sweep {where} cmrr", lambda c=c, d=dut, g=tag: cmrr(c, d, g)))
            tasks.append(_Task(f"cm-sweep {where} mc {runs} seeds", lambda c=c, d=dut, g=tag: mc(c, d, g)))
    return [f for figs in _execute(tasks, jobs, progress) for f in figs]


@dataclass(frozen=True)
class CmRange:
    """The offsets (V from mid-supply) around mid-supply over which a figure held its
    limit: lo .. hi (None when mid-supply itself missed it); lo_edge/hi_edge: the limit
    held up to the last swept point on that side (the range may reach further);
    lo_stop/hi_stop: the first point beyond the range on each side, and why it stops it."""

    corner: str
    temp: float | None           # None: every temperature of the corner at once
    lo: float | None
    hi: float | None
    lo_edge: bool
    hi_edge: bool
    lo_stop: str
    hi_stop: str

    def text(self, supply: float | None = None) -> str:
        where = f"{self.corner}" + ("" if self.temp is None else f" {self.temp:g} C")
        if self.lo is None or self.hi is None:
            return f"{where}: not even at mid-supply ({self.lo_stop})"

        def v(o: float) -> str:
            return f"{o:+.3g} V" + ("" if supply is None else f" ({supply / 2 + o:.3g} V)")
        if self.lo == self.hi == 0:
            return (f"{where}: only at mid-supply{'' if supply is None else f' ({supply / 2:.3g} V)'} of the "
                    f"swept points; below: {self.lo_stop}; above: {self.hi_stop}")
        return (f"{where}: {v(self.lo)}{' or lower' if self.lo_edge else ''} .. {v(self.hi)}"
                f"{' or higher' if self.hi_edge else ''}; below: {self.lo_stop}; above: {self.hi_stop}")


def cm_range(figures: Sequence[Figure], limit: float, *, figure: str = "cmrr_50hz_median", prefix: str = "",
             per_corner: bool = False) -> dict[tuple, CmRange]:
    """Where `prefix + figure` (a CM sweep figure, e.g. the Monte Carlo median) stays at
    or above `limit` (dB), walking out from mid-supply (offset 0) point by point on each
    side; the range ends before the first swept point that misses it, is no number or is
    missing.  Keyed by (corner, temp), or with per_corner by (corner,), a point then
    holding only when it holds at every temperature the corner has figures for."""
    if not math.isfinite(limit):
        raise ParameterError(f"limit must be a number, got {limit!r}")
    name = prefix + figure
    points: dict[tuple[str, float], dict[float, float]] = {}
    for f in figures:
        parsed = vcm_offset(f.figure)
        if parsed is None or parsed[0] != name or f.seed is not None:
            continue
        at = points.setdefault((f.corner, f.temp), {})
        v = float(f.value) if math.isfinite(f.value) else math.nan
        if parsed[1] in at and not (at[parsed[1]] == v or (math.isnan(v) and math.isnan(at[parsed[1]]))):
            raise ParameterError(f"{f.figure} at {f.corner} {f.temp:g} C given twice: {at[parsed[1]]} and {v}")
        at[parsed[1]] = v
    if not points:
        raise ParameterError(f"no CM sweep figures {name}_vcm_<offset>")
    # the swept offsets: every offset any point has; a point without one was not measured there
    offs = sorted({o for at in points.values() for o in at})
    if not any(math.isclose(o, 0.0, abs_tol=1e-9) for o in offs):
        raise ParameterError(f"{name}: no point at mid-supply (offset 0)")
    i0 = next(i for i, o in enumerate(offs) if math.isclose(o, 0.0, abs_tol=1e-9))
    values: dict[tuple, dict[float, float | None]] = {}
    if per_corner:
        # a point holds at a corner when it holds at each of its temperatures: the lowest
        # value; not measured where a temperature lacks it
        for corner in sorted({c for c, _ in points}):
            temps = [at for (c, _), at in points.items() if c == corner]
            values[(corner,)] = {o: (None if any(o not in at for at in temps)
                                     else math.nan if any(math.isnan(at[o]) for at in temps)
                                     else min(at[o] for at in temps)) for o in offs}
    else:
        values = {key: {o: at.get(o) for o in offs} for key, at in points.items()}
    out = {}
    for key, at in values.items():
        def why(o: float, at: dict = at) -> str:
            v = at[o]
            return (f"{o:+.3g} V: not measured" if v is None else f"{o:+.3g} V: not a number" if math.isnan(v)
                    else f"{o:+.3g} V: {v:.2f} dB < {limit:g} dB")

        def walk(step: int, at: dict = at) -> tuple[float | None, bool, str]:
            last = None
            i = i0
            while 0 <= i < len(offs):
                v = at[offs[i]]
                if v is None or math.isnan(v) or v < limit:
                    return last, False, why(offs[i])
                last = offs[i]
                i += step
            return last, True, "the sweep ends"

        lo, lo_edge, lo_stop = walk(-1)
        hi, hi_edge, hi_stop = walk(+1)
        out[key] = CmRange(key[0], None if per_corner else key[1], lo, hi, lo_edge and lo is not None,
                           hi_edge and hi is not None, lo_stop, hi_stop)
    return out


# ---------------------------------------------------------------------------------------
# command line


def default_duts(kit: Kit, out: Path) -> tuple[dict[str, tuple[Path, str]], dict, object]:
    """The default OTA and its twin netlisted as the flow does (views written from the
    cell, xschem's simulation netlist of each), under out/; the spec's conditions; the
    variant."""
    from ..cells.ota_sym import CELL
    from ..signoff.lvs import xschem_netlist
    from ..variants import default_variants
    v = next(x for x in default_variants(kit, cells=[CELL.name]) if x.name == CELL.name)
    p = v.params
    xdir = Path(out) / "xschem"
    xdir.mkdir(parents=True, exist_ok=True)
    (xdir / f"{p.name}.sch").write_text(CELL.schematic(p))
    (xdir / f"{p.name}.sym").write_text(CELL.symbol(p))
    for fname, text in CELL.extra_views(p).items():
        (xdir / fname).write_text(text)
    sub = Path(out) / "sim_netlist"
    duts = {"comp": (xschem_netlist(kit, xdir / f"{p.name}.sch", sub, lvs=False), p.name),
            "twin": (xschem_netlist(kit, xdir / f"{p.twin}.sch", sub / p.twin, lvs=False), p.twin)}
    return duts, v.spec.conditions, v


def attribution_table(figures: Sequence[Figure], names: Mapping[str, str]) -> list[str]:
    """One line per OTA, run and temperature: median CMRR, rms common-mode transconductance,
    share of the all-on excess; then the sum check per OTA and temperature."""
    val = {(f.figure, f.corner, f.temp): f.value for f in figures if f.seed is None}
    points = sorted({(f.corner, f.temp) for f in figures if f.figure.endswith("gcm_ms_mm_all")}, key=lambda p: p[1])
    lines = [f"{'OTA':<12} {'point':<10} {'mismatch on in':<12} {'median CMRR (dB)':>17} {'gcm rms (pS)':>13} "
             f"{'share (%)':>10}"]
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        for corner, t in points:
            runs = [f.figure[len(prefix + 'gcm_ms_mm_'):] for f in figures
                    if f.figure.startswith(prefix + "gcm_ms_mm_") and f.corner == corner and f.temp == t
                    and not (prefix == "" and f.figure.startswith("twin_"))]
            for r in runs:
                med = val.get((f"{prefix}cmrr_50hz_median_mm_{r}", corner, t))
                ms = val.get((f"{prefix}gcm_ms_mm_{r}", corner, t))
                share = val.get((f"{prefix}gcm_ms_share_mm_{r}", corner, t))
                lines.append(f"{names[key]:<12} {corner + ' ' + format(t, 'g') + ' C':<10} {r:<12} "
                             f"{med:>17.1f} {math.sqrt(ms) * 1e12:>13.3f} "
                             f"{'' if share is None else format(100 * share, '.1f'):>10}")
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        for corner, t in points:
            g = {n: val.get((prefix + n, corner, t)) for n in (
                "gcm_ms_sum_ratio_mm", "gcm_ms_cross_mm", "gcm_ms_residual_mm", "gcm_ms_interaction_mm",
                "gcm_ms_sum_sigma_mm", "gcm_superposition_mm")}
            if None in g.values():
                continue
            lines.append(f"sum check {names[key]} {corner} {t:g} C: groups' mean squares / all-on = "
                         f"{g['gcm_ms_sum_ratio_mm']:.4f} (expected 1 +- {g['gcm_ms_sum_sigma_mm']:.4f}, less "
                         f"{g['gcm_ms_interaction_mm']:.4f} of interactions); cross terms "
                         f"{100 * g['gcm_ms_cross_mm']:+.2f} %, residual {100 * g['gcm_ms_residual_mm']:+.2f} %; "
                         f"per seed the groups miss the all-on phasor by {100 * g['gcm_superposition_mm']:.1f} % "
                         f"of its rms")
    return lines


def cm_table(figures: Sequence[Figure], names: Mapping[str, str], supply: float | None, limit: float) -> list[str]:
    """One line per OTA, temperature and offset: nominal CMRR and the Monte Carlo median;
    then the range where the median holds `limit`, per point and per corner.  Without
    `supply` the common mode is given as its offset from mid-supply."""
    val = {(f.figure, f.corner, f.temp): f.value for f in figures if f.seed is None}
    rows = sorted({(f.corner, f.temp, vcm_offset(f.figure)[1]) for f in figures
                   if vcm_offset(f.figure) and vcm_offset(f.figure)[0] == "cmrr_50hz"})
    vhead = "vcm (V)" if supply is not None else "vcm - mid (V)"
    lines = [f"{'OTA':<12} {'point':<10} {vhead:>13} {'CMRR nominal (dB)':>18} {'MC median (dB)':>15} "
             f"{'MC min (dB)':>12}"]
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        for corner, t, o in rows:
            tag = vcm_tag(o)
            nom = val.get((f"{prefix}cmrr_50hz_vcm_{tag}", corner, t), math.nan)
            med = val.get((f"{prefix}cmrr_50hz_median_vcm_{tag}", corner, t), math.nan)
            mn = val.get((f"{prefix}cmrr_50hz_min_vcm_{tag}", corner, t), math.nan)
            vcm = f"{supply / 2 + o:.3f}" if supply is not None else f"{o:+.3f}"
            lines.append(f"{names[key]:<12} {corner + ' ' + format(t, 'g') + ' C':<10} {vcm:>13} "
                         f"{nom:>18.1f} {med:>15.1f} {mn:>12.1f}")
    for key, prefix in DUTS.items():
        if key not in names:
            continue
        for per in (False, True):
            for r in cm_range(figures, limit, prefix=prefix, per_corner=per).values():
                lines.append(f"MC median >= {limit:g} dB, {names[key]}, {r.text(supply)}")
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avidcells.sim.ota_cm", description=(
        "The symmetric OTA's CMRR taken apart: attribution (the mismatch Monte Carlo with one device group's "
        "mismatch on at a time) or cm-sweep (the CMRR against the input common mode, output held there)."))
    ap.add_argument("command", choices=("attribution", "cm-sweep"))
    ap.add_argument("--corner", required=True, help="process corner (tt ss ff sf fs)")
    ap.add_argument("--temps", type=float, nargs="+", help="temperatures (C; default the spec's)")
    ap.add_argument("--out", type=Path, required=True, help="the run's folder")
    ap.add_argument("--runs", type=int, default=None, help="Monte Carlo seeds (default the spec's, 40)")
    ap.add_argument("--ota", choices=("comp", "twin", "both"), default="both")
    ap.add_argument("--netlist", type=Path, help="the compensated OTA's netlist (default: the default OTA's, "
                                                 "netlisted as the flow does)")
    ap.add_argument("--cell", help="its subckt name (with --netlist)")
    ap.add_argument("--twin-netlist", type=Path, help="the twin's netlist")
    ap.add_argument("--twin-cell", help="its subckt name (with --twin-netlist)")
    ap.add_argument("--offsets", type=float, nargs="+", default=list(OFFSETS),
                    help="cm-sweep: common-mode offsets from mid-supply (V)")
    ap.add_argument("--limit", type=float, default=None,
                    help="cm-sweep: the CMRR limit of the range (dB; default the spec's median row, 70)")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    ap.add_argument("--bench-dir", type=Path, default=BENCH_DIR, help=argparse.SUPPRESS)
    try:
        args = ap.parse_args(list(sys.argv[1:] if argv is None else argv))
    except SystemExit as e:
        return int(e.code or 0)
    try:
        from ..kit import load_kit
        from ..spec import SPEC_DIR, load_spec
        kit = load_kit()
        out = Path(args.out)
        if args.netlist or args.twin_netlist:
            for flag, net, cell in (("--netlist", args.netlist, args.cell), ("--twin-netlist", args.twin_netlist,
                                                                                args.twin_cell)):
                if (net is None) != (cell is None):
                    raise ParameterError(f"{flag} and its cell name go together")
            duts = {}
            if args.netlist:
                duts["comp"] = (args.netlist, args.cell)
            if args.twin_netlist:
                duts["twin"] = (args.twin_netlist, args.twin_cell)
            spec = load_spec(SPEC_DIR / "ota_sym.yaml")
            conditions = spec.conditions
        else:
            duts, conditions, v = default_duts(kit, out)
            spec = v.spec
        if args.ota != "both":
            if args.ota not in duts:
                raise ParameterError(f"--ota {args.ota}: no such netlist given")
            duts = {args.ota: duts[args.ota]}
        names = {k: cell for k, (_, cell) in duts.items()}
        temps = args.temps if args.temps else conditions["temps"]
        say = lambda line: print(line, flush=True)  # noqa: E731
        if args.command == "attribution":
            figures = run_attribution(kit, duts, conditions, args.corner, temps, "pre", "", out / "attribution",
                                      runs=args.runs, jobs=args.jobs, progress=say, bench_dir=args.bench_dir)
            table = attribution_table(figures, names)
            problems = sum_problems(figures)
        else:
            limit = args.limit if args.limit is not None else spec.row("cmrr_median_mc").min
            figures = run_cm_sweep(kit, duts, conditions, args.corner, temps, "pre", "", out / "cm_sweep",
                                   runs=args.runs, offsets=args.offsets, jobs=args.jobs, progress=say,
                                   bench_dir=args.bench_dir)
            table = cm_table(figures, names, float(conditions["supply"]), limit)
            problems = []
    except (ParameterError, KitError, MissingToolError) as e:
        for line in str(e).splitlines():
            print(f"ota_cm: {line}", file=sys.stderr)
        return 2
    except AvidError as e:
        print(f"ota_cm: a run failed:\n{e}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.command}_figures.json").write_text(json.dumps([f.to_dict() for f in figures], indent=1) + "\n")
    (out / f"{args.command}.txt").write_text("\n".join(table + problems) + "\n")
    print("\n".join(table))
    for p in problems:
        print(f"SUM CHECK FAILED: {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
