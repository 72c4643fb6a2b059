"""No work done twice: a step whose inputs are unchanged comes from the cache, a changed
input runs what depends on it again, and a damaged entry is never used."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from avidcells.cache import ENTRY, Cache, inputs_digest, netlist_digest
from avidcells.flow import run_variants
from avidcells.variants import command_line_variant

STEPS = ("drc_klayout", "drc_magic", "lvs", "geometry", "matching")


# ------------------------------------------------------------ the store itself

def _entry(cache: Cache, step: str, inputs: dict) -> Path:
    d = inputs_digest(step, inputs)
    return cache.root / step / d[:2] / d


def test_a_result_and_its_files_come_back_whole(tmp_path):
    cache = Cache(tmp_path / "cache")
    made = tmp_path / "made"
    (made / "sub").mkdir(parents=True)
    (made / "sub" / "report.txt").write_text("clean\n")
    (made / "waves.raw").write_bytes(b"\0" * 10)
    cache.store("drc", {"gds": "abc"}, {"passed": True}, files_from=made)
    hit = cache.lookup("drc", {"gds": "abc"}, restore_to=tmp_path / "again")
    assert hit is not None and hit.result == {"passed": True}
    assert (tmp_path / "again" / "sub" / "report.txt").read_text() == "clean\n"
    assert not (tmp_path / "again" / "waves.raw").exists(), "waveforms are not kept"


def test_other_inputs_miss(tmp_path):
    cache = Cache(tmp_path)
    cache.store("drc", {"gds": "abc", "deck": "1"}, 1)
    assert cache.lookup("drc", {"gds": "abc", "deck": "2"}) is None
    assert cache.lookup("lvs", {"gds": "abc", "deck": "1"}) is None
    assert cache.lookup("drc", {"deck": "1", "gds": "abc"}).result == 1, "key order is no input"


@pytest.mark.parametrize("damage", ["truncated file", "edited file", "missing file", "garbage entry",
                                    "entry of other inputs"])
def test_a_damaged_entry_is_removed_and_missed(tmp_path, damage):
    cache = Cache(tmp_path / "cache")
    made = tmp_path / "made"
    made.mkdir()
    (made / "netlist.spice").write_text("R1 a b 10\n" * 100)
    inputs = {"gds": "abc"}
    cache.store("pex", inputs, "netlist.spice", files_from=made)
    entry = _entry(cache, "pex", inputs)
    f = entry / "files" / "netlist.spice"
    if damage == "truncated file":
        f.write_text(f.read_text()[:50])
    elif damage == "edited file":
        f.write_text(f.read_text().replace("10", "11"))
    elif damage == "missing file":
        f.unlink()
    elif damage == "garbage entry":
        (entry / ENTRY).write_text("{not json")
    else:
        meta = json.loads((entry / ENTRY).read_text())
        meta["digest"] = "0" * 64
        (entry / ENTRY).write_text(json.dumps(meta))
    assert cache.lookup("pex", inputs, restore_to=tmp_path / "out") is None
    assert not entry.exists(), "a damaged entry is removed, so the step's next result replaces it"
    cache.store("pex", inputs, "netlist.spice", files_from=made)
    assert cache.lookup("pex", inputs) is not None


def test_a_half_written_entry_is_not_seen(tmp_path):
    # a worker killed while writing leaves only its own temporary folder
    cache = Cache(tmp_path)
    inputs = {"gds": "abc"}
    d = inputs_digest("drc", inputs)
    half = tmp_path / "drc" / d[:2] / f".{d[:8]}-dead"
    half.mkdir(parents=True)
    (half / "files").mkdir()
    assert cache.lookup("drc", inputs) is None


def test_off_means_off(tmp_path, monkeypatch):
    monkeypatch.setenv("AVID_CACHE", "off")
    cache = Cache.default()
    cache.store("drc", {"a": 1}, 1)
    assert not cache.enabled and cache.lookup("drc", {"a": 1}) is None


def test_netlist_digest_ignores_comments(tmp_path):
    a, b, c = tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "c.spice"
    a.write_text("** sch_path: /build/full/x.sch\nX1 a b c d nfet w=1\n")
    b.write_text("** sch_path: /build/short/x.sch\nX1 a b c d nfet w=1\n")
    c.write_text("** sch_path: /build/full/x.sch\nX1 a b c d nfet w=2\n")
    assert netlist_digest(a) == netlist_digest(b) != netlist_digest(c)


# ------------------------------------------------------------ the flow with it

def _statuses(lines: list[str]) -> dict[str, str]:
    """step -> status, from the progress lines '[k/N] cell step status seconds'."""
    out = {}
    for ln in lines:
        m = re.match(r"\[\s*\d+/\d+\] (\S+)\s+(.+?)\s+(done|cached|FAILED|skipped)\s+[\d.]+ s", ln)
        if m:
            out[m.group(2).strip()] = m.group(3)
    return out


def _variant(kit, n: int):
    return command_line_variant(kit, "mirror", {"kind": "nfet", "w": 1.0, "l": 0.5, "n": n}, {},
                                name="cache_probe")


@pytest.fixture(scope="module")
def first_runs(kit, tmp_path_factory):
    """One short run into an empty cache, then the same run again into another folder."""
    base = tmp_path_factory.mktemp("cache_flow")
    cache = Cache(base / "cache")
    lines_a: list[str] = []
    runs_a = run_variants([_variant(kit, 1)], "short", base / "a", jobs=2, kit=kit, out=lines_a.append,
                          cache=cache)
    lines_b: list[str] = []
    runs_b = run_variants([_variant(kit, 1)], "short", base / "b", jobs=2, kit=kit, out=lines_b.append,
                          cache=cache)
    return {"base": base, "cache": cache, "a": (runs_a, _statuses(lines_a)), "b": (runs_b, _statuses(lines_b))}


def test_an_unchanged_run_reuses_every_step(first_runs):
    runs_a, first = first_runs["a"]
    runs_b, again = first_runs["b"]
    assert runs_a["cache_probe"].signoff_passed
    tool_steps = [s for s in first if s in STEPS or s.startswith(("pex ", "sim "))]
    assert tool_steps and all(first[s] == "done" for s in tool_steps), first
    assert all(again[s] == "cached" for s in tool_steps), again
    key = lambda f: (f.figure, f.view, f.corner, f.temp, f.seed)   # noqa: E731
    assert sorted(map(key, runs_a["cache_probe"].figures)) == sorted(map(key, runs_b["cache_probe"].figures))
    assert {key(f): f.value for f in runs_a["cache_probe"].figures} == \
           {key(f): f.value for f in runs_b["cache_probe"].figures}
    # what a designer or a test reads back is in the new folder too
    b = first_runs["base"] / "b" / "cache_probe"
    assert list(b.glob("sim/*/*/*/*/setup.spice")) and list(b.glob("pex/*/*.spice"))
    assert runs_b["cache_probe"].marks, "the geometry's marks come back with it"


def test_a_changed_parameter_runs_again(kit, first_runs):
    lines: list[str] = []
    runs = run_variants([_variant(kit, 2)], "short", first_runs["base"] / "c", jobs=2, kit=kit,
                        out=lines.append, cache=first_runs["cache"], steps=STEPS + ("pex",), simulate=False)
    st = _statuses(lines)
    assert runs["cache_probe"].signoff_passed
    assert all(st[s] == "done" for s in STEPS), st
    assert all(v == "done" for s, v in st.items() if s.startswith("pex ")), st


def test_a_corrupt_entry_is_rebuilt_not_used(kit, first_runs):
    cache: Cache = first_runs["cache"]
    for entry in (cache.root / "drc_magic").glob("*/*"):
        files = sorted((entry / "files").rglob("*.log"))
        files[0].write_text("")          # a half-written log
    lines: list[str] = []
    runs = run_variants([_variant(kit, 1)], "short", first_runs["base"] / "d", jobs=2, kit=kit,
                        out=lines.append, cache=cache, steps=STEPS, simulate=False)
    st = _statuses(lines)
    assert st["drc_magic"] == "done" and st["drc_klayout"] == "cached", st
    assert runs["cache_probe"].signoff["drc_magic"]["passed"]


# ------------------------------------------------------------ each Monte Carlo point apart

def test_each_monte_carlo_point_is_kept_apart(kit, tmp_path, monkeypatch):
    """The OTA's benches written here (tests/cases/mc_stub.py), through the flow's
    simulate_task: a short run's task runs its nominal benches and its Monte Carlo once,
    then takes both from the cache; a full run's task at the same corner runs only the
    temperatures the cache lacks (one call for the nominal benches, one for the Monte
    Carlo), one Monte Carlo entry per point; a short run after it takes everything from
    the cache, and the figures are those the full run's call gave."""
    import dataclasses

    from avidcells.flow import Reused, sim_tasks, simulate_task

    from cases.mc_stub import ota_cell_run, stub_ota

    cache = Cache(tmp_path / "cache")
    calls = stub_ota(monkeypatch)
    run = ota_cell_run(kit, tmp_path / "run")
    short = next(t for t in sim_tasks(run, "short") if t.corner == "tt")
    full = next(t for t in sim_tasks(run, "full") if t.corner == "tt")
    assert (short.temps, short.mc_temps, full.temps, full.mc_temps) == ((27.0,), (27.0,), (-40.0, 27.0, 100.0),
                                                                        (-40.0, 27.0, 100.0))

    def key(figs) -> dict:
        return {(f.figure, f.corner, f.temp, f.seed): f.value for f in figs}

    first = simulate_task(kit, short, cache)
    assert not isinstance(first, Reused) and calls == [("pre", "tt", (27.0,), 0), ("pre", "tt", (27.0,), 40)]
    calls.clear()
    again = simulate_task(kit, short, cache)
    assert isinstance(again, Reused) and calls == [] and key(again.result) == key(first)
    got = simulate_task(kit, full, cache)
    assert not isinstance(got, Reused)
    assert calls == [("pre", "tt", (-40.0, 100.0), 0), ("pre", "tt", (-40.0, 100.0), 40)], calls
    assert len(list((cache.root / "sim_mc").glob("*/*"))) == 3 and len(list((cache.root / "sim").glob("*/*"))) == 3
    for t in full.temps:
        for prefix in ("", "twin_"):
            assert sorted(f.seed for f in got if f.figure == prefix + "cmrr_50hz_mc" and f.temp == t) == \
                list(range(2000, 2040)), (prefix, t)
    calls.clear()
    later = simulate_task(kit, short, cache)
    assert isinstance(later, Reused) and calls == []
    assert key(later.result) == {k: v for k, v in key(got).items() if k[2] == 27.0}
    # another seed base is another Monte Carlo: its points run again, the nominal ones do not
    other = run.variant.spec.with_conditions(
        {"monte_carlo": {**run.variant.spec.conditions["monte_carlo"], "seed_base": 3000}})
    run.variant = dataclasses.replace(run.variant, spec=other)
    calls.clear()
    moved = simulate_task(kit, next(t for t in sim_tasks(run, "short") if t.corner == "tt"), cache)
    assert calls == [("pre", "tt", (27.0,), 40)]
    assert {f.seed for f in moved if f.seed is not None} == set(range(3000, 3040))
