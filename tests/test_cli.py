"""Bad input at the command line: a spec or variants file that does not parse, lacks a
key, names an unknown corner or a size the kit refuses; an unknown cell, flag, value,
kit or tool; a results folder without results.  Each ends in exit 2 and ONE line on
stderr naming the file (or the command line), the key and what is wrong: no traceback,
nothing written.

Nothing here builds or simulates.  run_variants is replaced by a stub that raises
`Reached`, so a case that slipped through input checking fails at once instead of
starting a build; test_valid_input_reaches_the_build shows the unbroken inputs get there.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest
import yaml

import avidcells.__main__ as cli
from avidcells.cells import CELLS, get_cell
from avidcells.cells.base import Cell, Param
from avidcells.errors import ParameterError
from avidcells.spec import SPEC_DIR, load_spec
from avidcells.variants import command_line_variant, default_variants, file_variants

CASES = Path(__file__).parent / "cases" / "cli"
VARIANTS = CASES / "variants.yaml"
MIRROR = ["mirror", "--kind", "nfet", "--w", "3", "--l", "8", "--nf", "2", "--n", "6"]
DROP = object()


class Reached(Exception):
    """Input checking let the run through to the build."""


@pytest.fixture(autouse=True)
def no_build(monkeypatch):
    def run_variants(variants, *args, **kwargs):
        raise Reached([v.name for v in variants])

    def run_sweep(points, *args, **kwargs):
        raise Reached([p.name for p in points])

    monkeypatch.setattr(cli, "run_variants", run_variants)
    monkeypatch.setattr(cli, "run_sweep", run_sweep)


def fails(capsys, argv: list[str], out: Path | None, code: int = 2) -> str:
    """Run the command line in-process; return its one error line, having checked the
    exit code, that it is one line, no traceback, nothing on stdout, and no `out`."""
    try:
        rc = cli.main(argv)
    except SystemExit as e:          # argparse's own usage errors leave this way
        rc = e.code
    cap = capsys.readouterr()
    assert "Traceback" not in cap.out + cap.err
    assert rc == code, cap.err
    lines = cap.err.splitlines()
    assert len(lines) == 1 and lines[0].strip(), f"want one line on stderr, got {cap.err!r}"
    assert cap.out == "", cap.out
    if out is not None:
        assert not out.exists(), f"{out} was written"
    return lines[0]


def after_file(line: str, path: Path) -> str:
    """What the line says after the file it names first (as printed: relative to the
    working folder when inside it)."""
    prefix = "avidcells: "
    assert line.startswith(prefix), line
    printed, _, rest = line[len(prefix):].partition(": ")
    assert Path(printed).resolve() == Path(path).resolve(), f"{line!r} does not start with {path}"
    return rest


def says(rest: str, key: str | None, what: str) -> None:
    if key is not None:
        assert rest.startswith(f"{key}: "), f"{rest!r} does not name key {key}"
    assert what in rest, f"{rest!r} does not say {what!r}"


def change(data: dict, key: str, value) -> dict:
    """Set (or with DROP delete) the value at `key`, written as the errors write it:
    conditions.short[1][0], rows.gm.unit (a row by its id), variants.big.w."""
    tokens = [int(i) if i else name for i, name in re.findall(r"\[(\d+)\]|([^.\[\]]+)", key)]
    node = data
    for t in tokens[:-1]:
        node = next(r for r in node if r.get("id") == t) if isinstance(node, list) and isinstance(t, str) else node[t]
    if value is DROP:
        del node[tokens[-1]]
    else:
        node[tokens[-1]] = value
    return data


def write_yaml(path: Path, data: dict) -> Path:
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


# --- a spec file: run mirror ... --spec FILE ----------------------------------------

def run_with_spec(spec: Path, out: Path) -> list[str]:
    return ["run", *MIRROR, "--spec", str(spec), "--mode", "short", "--out", str(out)]


def case_id(key: str, value) -> str:
    return f"{key} dropped" if value is DROP else f"{key}={value!r}"


SPEC_BREAKS = [     # table, key broken, its new value, key named (default: that key), what
    ("mirror", "conditions.supply", DROP, None, "missing"),
    ("mirror", "conditions.rc", DROP, None, "missing"),
    ("mirror", "conditions.rc.ss", DROP, None, "missing: every corner needs its extraction style"),
    ("mirror", "rows.mismatch_sigma.figure", DROP, None, "missing"),
    ("mirror", "conditions.iref", DROP, None, "missing (reference current, A; the mirror benches need it)"),
    ("mirror", "conditions.iref", "lots", "conditions", "iref must be a number, got 'lots'"),
    ("mirror", "conditions.corners[4]", "zz", None, "unknown corner 'zz' (kit sky130A has tt, ss, ff, sf, fs)"),
    ("mirror", "conditions.short[1][0]", "zz", None, "unknown corner 'zz'"),
    ("mirror", "conditions.short[1]", ["tt"], None, "must be a [corner, temperature] pair"),
    ("mirror", "conditions.monte_carlo.corners[0]", "zz", None, "unknown corner 'zz'"),
    ("mirror", "conditions.monte_carlo.temps[0]", 85, "conditions.monte_carlo.temps",
     "temperature 85.0 not in conditions.temps"),
    ("mirror", "conditions.monte_carlo.runs", 1, None, "must be an integer >= 2, got 1"),
    ("mirror", "conditions.sets.corners.corners[1]", "zz", None, "unknown corner 'zz'"),
    ("mirror", "conditions.rc.zz", "ngspice()", None, "unknown corner 'zz'"),
    ("mirror", "conditions.rc.ss", "ngspice(zz)", None, "unknown extraction style 'ngspice(zz)'"),
    ("mirror", "conditions.temps[1]", "hot", None, "must be a number, got 'hot'"),
    ("mirror", "rows.iout.unit", ["uA"], None, "unknown unit ['uA']"),
    ("mirror", "rows.iout.where", ["corners"], None, "condition set ['corners'] is not defined"),
    ("ota_sym", "rows.gm.unit", "furlong", None, "unknown unit 'furlong'"),
]


@pytest.mark.parametrize("base, key, value, named, what", SPEC_BREAKS,
                         ids=[f"{c[0]} {case_id(c[1], c[2])}" for c in SPEC_BREAKS])
def test_a_broken_spec_file_is_one_line_naming_file_and_key(capsys, tmp_path, base, key, value, named, what):
    data = yaml.safe_load((SPEC_DIR / f"{base}.yaml").read_text())
    spec = write_yaml(tmp_path / "table.yaml", change(data, key, value))
    out = tmp_path / "out"
    line = fails(capsys, run_with_spec(spec, out), out)
    says(after_file(line, spec), named or key, what)


def test_a_spec_file_that_does_not_parse_names_line_and_column(capsys, tmp_path):
    spec = CASES / "spec_does_not_parse.yaml"
    out = tmp_path / "out"
    rest = after_file(fails(capsys, run_with_spec(spec, out), out), spec)
    says(rest, None, "does not parse as YAML")
    assert rest.endswith("at line 7, column 8")


@pytest.mark.parametrize("text, what", [
    ((SPEC_DIR / "mirror.yaml").read_text() + "\ncell: mirror\n", "key 'cell' is given twice at line"),
    (b"cell: mirror\n\xff\n", "not UTF-8 text"),
    ("", "must be a mapping of keys"),
    ("- cell: mirror\n", "must be a mapping of keys"),
], ids=["key twice", "not utf-8", "empty", "a list"])
def test_a_spec_file_that_is_no_table_is_one_line(capsys, tmp_path, text, what):
    spec = tmp_path / "table.yaml"
    spec.write_bytes(text if isinstance(text, bytes) else text.encode())
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_with_spec(spec, out), out), spec), None, what)


def test_a_table_for_another_cell_is_refused(capsys, tmp_path):
    spec = SPEC_DIR / "ota_sym.yaml"
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_with_spec(spec, out), out), spec), "cell",
         "the table is for 'ota_sym', not 'mirror'")


def test_a_spec_file_that_does_not_exist_is_named(capsys, tmp_path):
    spec = tmp_path / "nothere.yaml"
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_with_spec(spec, out), out), spec), None, "no such spec file for cell mirror")


# --- a variants file: run --variants FILE -------------------------------------------

def run_variants_file(path: Path, out: Path) -> list[str]:
    return ["run", "--variants", str(path), "--mode", "short", "--out", str(out)]


VARIANTS_BREAKS = [     # key broken in variants.yaml, its new value, key named, what
    ("cell", DROP, "cell", "missing"),
    ("variants", DROP, "variants", "missing"),
    ("variants", {}, "variants", "lists no variant"),
    ("cell", "nocell", "cell", f"unknown cell 'nocell' (registered: {', '.join(CELLS)})"),
    ("cell", ["mirror"], "cell", "must be a word"),
    ("corners", ["tt"], "corners", "unknown key (a variants file has cell, spec, conditions, variants)"),
    ("variants.big.width", 3, "variants.big", "unknown parameter 'width' (cell mirror takes kind, w, l, nf, n)"),
    ("variants.big.kind", DROP, "variants.big", "kind is missing"),
    ("variants.big.w", DROP, "variants.big", "w is missing"),
    ("variants.big.l", DROP, "variants.big", "l is missing"),
    ("variants.big.n", DROP, "variants.big", "n is missing"),
    ("variants.big.w", "abc", "variants.big", "w must be a number, got 'abc'"),
    ("variants.big.n", 6.5, "variants.big", "n must be an integer, got 6.5"),
    ("variants.big.n", True, "variants.big", "n must be an integer, got True"),
    ("variants.big.kind", "bjt", "variants.big", "kind must be one of nfet, pfet, got 'bjt'"),
    ("variants.big", 3, "variants.big", "must be a mapping"),
    # sizes the kit refuses: the line names the variant
    ("variants.big.w", 0.3, "variants.big", "w=0.3 um is outside [0.42, 100.0] um"),
    ("variants.big.l", 21, "variants.big", "l=21.0 um is outside [0.5, 20.0] um"),
    ("variants.big.w", 3.001, "variants.big", "w=3.001 um is off the 0.005 um manufacturing grid"),
    ("variants.big.n", 0, "variants.big", "ratio n must be an integer from 1 to 16, got 0"),
    ("variants.big.n", 17, "variants.big", "ratio n must be an integer from 1 to 16, got 17"),
    ("variants.big.nf", 0, "variants.big", "nf must be between 1 and 64, got 0"),
    # the run's conditions
    ("conditions.ireff", 1e-6, "conditions", "unknown condition 'ireff'"),
    ("conditions.iref", "lots", "conditions", "iref must be a number, got 'lots'"),
    ("conditions", ["iref"], "conditions", "must be a mapping"),
    ("spec", ["table.yaml"], "spec", "must be a word"),
]


@pytest.mark.parametrize("key, value, named, what", VARIANTS_BREAKS,
                         ids=[case_id(c[0], c[1]) for c in VARIANTS_BREAKS])
def test_a_broken_variants_file_is_one_line_naming_file_and_key(capsys, tmp_path, key, value, named, what):
    path = write_yaml(tmp_path / "mine.yaml", change(yaml.safe_load(VARIANTS.read_text()), key, value))
    out = tmp_path / "out"
    line = fails(capsys, run_variants_file(path, out), out)
    says(after_file(line, path), named, what)


@pytest.mark.parametrize("name, what", [
    ("variants_does_not_parse.yaml", "does not parse as YAML: expected <block end>, but found "
                                     "'<block mapping start>' at line 5, column 4"),
    ("variants_twice.yaml", "key 'big' is given twice at line 5, column 3"),
], ids=["does not parse", "variant twice"])
def test_a_variants_file_that_does_not_parse_is_named(capsys, tmp_path, name, what):
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_variants_file(CASES / name, out), out), CASES / name), None, what)


def test_a_variants_file_that_does_not_exist_is_named(capsys, tmp_path):
    path, out = tmp_path / "nothere.yaml", tmp_path / "out"
    says(after_file(fails(capsys, run_variants_file(path, out), out), path), None, "cannot be read")


def test_a_number_or_boolean_key_of_a_variant_is_an_unknown_parameter(capsys, tmp_path):
    # YAML reads `5:` as a number, not a word
    path = tmp_path / "mine.yaml"
    path.write_text(VARIANTS.read_text().replace("nf: 2, n: 6}", "nf: 2, n: 6, 5: x}"))
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_variants_file(path, out), out), path), "variants.big", "unknown parameter 5")


def test_a_broken_spec_named_by_a_variants_file_names_the_spec(capsys, tmp_path):
    # variants_broken_spec.yaml names its table relative to itself
    out = tmp_path / "out"
    rest = after_file(fails(capsys, run_variants_file(CASES / "variants_broken_spec.yaml", out), out),
                      CASES / "spec_does_not_parse.yaml")
    says(rest, None, "does not parse as YAML")
    assert rest.endswith("at line 7, column 8")


def test_a_missing_spec_named_by_a_variants_file_is_named(capsys, tmp_path):
    path = write_yaml(tmp_path / "mine.yaml", change(yaml.safe_load(VARIANTS.read_text()), "spec", "nothere.yaml"))
    out = tmp_path / "out"
    says(after_file(fails(capsys, run_variants_file(path, out), out), tmp_path / "nothere.yaml"), None,
         "no such spec file for cell mirror")


# --- the command line ---------------------------------------------------------------

def flags(**changes) -> list[str]:
    """MIRROR with flags changed (a value) or dropped (None)."""
    out, given = [], dict(zip(MIRROR[1::2], MIRROR[2::2]))
    for k, v in changes.items():
        given[f"--{k}"] = v
    for k, v in given.items():
        if v is not None:
            out += [k, str(v)]
    return ["mirror", *out]


FLAG_CASES = [     # case, what the designer typed after `run`, the line that comes back
    ("unknown cell", ["nocell", "--w", "3"], "avidcells: unknown cell 'nocell': registered cells are mirror"),
    ("no --kind", flags(kind=None), "avidcells: command line: kind is missing"),
    ("no --w", flags(w=None), "avidcells: command line: w is missing"),
    ("no --l", flags(l=None), "avidcells: command line: l is missing"),
    ("no --n", flags(n=None), "avidcells: command line: n is missing"),
    ("--w abc", flags(w="abc"), "avidcells: command line: w must be a number, got 'abc'"),
    ("--w nan", flags(w="nan"), "avidcells: command line: w must be finite, got nan"),
    ("--nf 1.5", flags(nf="1.5"), "avidcells: command line: nf must be an integer, got '1.5'"),
    ("--kind bjt", flags(kind="bjt"), "avidcells: command line: kind must be one of nfet, pfet, got 'bjt'"),
    ("--iref lots", flags(iref="lots"), "avidcells: command line: iref must be a number, got 'lots'"),
    ("--width 3", [*flags(), "--width", "3"], "avidcells run: unrecognized arguments: --width 3"),
    ("--mode medium", [*flags(), "--mode", "medium"], "avidcells run: argument --mode: invalid choice: 'medium'"),
    ("--jobs 0", [*flags(), "--jobs", "0"], "avidcells: --jobs must be at least 1, got 0"),
    ("cell and --variants", [*flags(), "--variants", str(VARIANTS)],
     "avidcells: give either CELL with its flags or --variants FILE"),
    ("--variants and --name", ["--variants", str(VARIANTS), "--name", "big"],
     "avidcells: --name and --spec go with CELL"),
    ("--name big-one", flags(name="big-one"),
     "avidcells: command line, variant big-one: variant name must be an identifier"),
]


@pytest.mark.parametrize("argv, what", [c[1:] for c in FLAG_CASES], ids=[c[0] for c in FLAG_CASES])
def test_bad_flags_are_one_line(capsys, tmp_path, argv, what):
    out = tmp_path / "out"
    line = fails(capsys, ["run", *argv, "--mode", "short", "--out", str(out)], out)
    assert line.startswith(what), line


def _values_of(argv: list[str]) -> dict:
    """The parsed values of a command line's mirror flags, for the name it defaults to."""
    given = {k[2:]: v for k, v in zip(argv[1::2], argv[2::2]) if k[2:] != "name"}
    return get_cell("mirror").values(given, "test")


@pytest.mark.parametrize("changes, what", [
    (dict(w="0.3"), "w=0.3 um is outside [0.42, 100.0] um"),
    (dict(l="21"), "l=21.0 um is outside [0.5, 20.0] um"),
    (dict(w="3.001"), "off the 0.005 um manufacturing grid"),
    (dict(n="0"), "ratio n must be an integer from 1 to 16, got 0"),
    (dict(n="17"), "ratio n must be an integer from 1 to 16, got 17"),
    (dict(nf="0"), "nf must be between 1 and 64, got 0"),
], ids=["w 0.3", "l 21", "w 3.001", "n 0", "n 17", "nf 0"])
@pytest.mark.parametrize("name", ["tiny", None], ids=["--name tiny", "unnamed"])
def test_a_size_error_names_the_variant(capsys, tmp_path, changes, what, name):
    out = tmp_path / "out"
    argv = flags(**changes) + (["--name", name] if name else [])
    line = fails(capsys, ["run", *argv, "--mode", "short", "--out", str(out)], out)
    # a variant not named on the command line is named after its size
    shown_name = name or get_cell("mirror").default_name(_values_of(argv))
    assert line.startswith(f"avidcells: command line, variant {shown_name}: "), line
    assert what in line


@pytest.mark.parametrize("route", ["cell", "variants"])
def test_an_unknown_kit_is_named(capsys, tmp_path, monkeypatch, route):
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "out"
    argv = ["run", *MIRROR] if route == "cell" else ["run", "--variants", str(VARIANTS)]
    line = fails(capsys, [*argv, "--mode", "short", "--out", str(out)], out)
    assert line.startswith("avidcells: unknown kit 'nokit'"), line


def test_pdk_root_unset_is_named(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "out"
    line = fails(capsys, ["run", *MIRROR, "--mode", "short", "--out", str(out)], out)
    assert line.startswith("avidcells: PDK_ROOT is not set"), line


def test_pdk_root_without_the_kit_is_named(capsys, tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    out = tmp_path / "out"
    line = fails(capsys, ["run", *MIRROR, "--mode", "short", "--out", str(out)], out)
    assert line.startswith("avidcells: kit sky130A is not installed"), line
    assert str(empty) in line
    assert list(empty.iterdir()) == []


def test_a_missing_tool_is_named_before_anything_is_written(capsys, tmp_path, monkeypatch):
    # bad set-up, like a missing kit: exit 2, one line, nothing written
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    out = tmp_path / "out"
    line = fails(capsys, ["run", *MIRROR, "--mode", "short", "--out", str(out)], out, code=2)
    assert line.startswith("avidcells: missing EDA tools: magic"), line


# --- sweep ----------------------------------------------------------------------------

SWEEP_CASES = [     # case, what the designer typed after `sweep`, the line that comes back
    ("unknown cell", ["nocell"], "avidcells: unknown cell 'nocell': registered cells are mirror"),
    ("--points 0", ["mirror", "--points", "0"], "avidcells: --points must be at least 1, got 0"),
    ("--points -5", ["mirror", "--points", "-5"], "avidcells: --points must be at least 1, got -5"),
    ("--points abc", ["mirror", "--points", "abc"], "avidcells sweep: argument --points: invalid int value: 'abc'"),
    ("--points 3", ["mirror", "--points", "3"],
     "avidcells: --points 3 is fewer than the 7 edge points of cell mirror's sweep"),
    ("--seed x", ["mirror", "--seed", "x"], "avidcells sweep: argument --seed: invalid int value: 'x'"),
    ("--jobs 0", ["mirror", "--jobs", "0"], "avidcells: --jobs must be at least 1, got 0"),
    ("--subset all", ["mirror", "--subset", "all"], "avidcells sweep: argument --subset: invalid choice: 'all'"),
    ("--subset and --points", ["mirror", "--subset", "ci", "--points", "9"],
     "avidcells: --points and --subset ci exclude each other"),
    ("--width", ["mirror", "--width", "3"], "avidcells sweep: unrecognized arguments: --width"),
]


@pytest.mark.parametrize("argv, what", [c[1:] for c in SWEEP_CASES], ids=[c[0] for c in SWEEP_CASES])
def test_bad_sweep_input_is_one_line(capsys, tmp_path, argv, what):
    out = tmp_path / "out"
    line = fails(capsys, ["sweep", *argv, "--out", str(out)], out)
    assert line.startswith(what), line


def test_a_sweep_on_a_scheduler_without_dask_is_one_line(capsys, tmp_path, monkeypatch):
    # dask.distributed is no requirement of the library: asking for it without it is bad set-up
    monkeypatch.setitem(sys.modules, "distributed", None)
    out = tmp_path / "out"
    line = fails(capsys, ["sweep", "mirror", "--scheduler", "tcp://127.0.0.1:8786", "--out", str(out)], out)
    assert line.startswith("avidcells: --scheduler tcp://127.0.0.1:8786: dask.distributed is not installed"), line


def test_a_sweep_of_good_input_reaches_its_points(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "check_tools", lambda tools=(): {})
    out = tmp_path / "out"
    with pytest.raises(Reached) as e:
        cli.main(["sweep", "mirror", "--subset", "ci", "--out", str(out)])
    assert len(e.value.args[0]) == 8
    with pytest.raises(Reached) as e:
        cli.main(["sweep", "--points", "12", "--out", str(out)])
    # no cell named: every registered cell with a sweep space
    swept = [c for c in CELLS.values() if type(c).sweep_space is not Cell.sweep_space]
    assert len(e.value.args[0]) == 12 * len(swept)
    assert not out.exists()
    assert capsys.readouterr().err == ""


# --- report ---------------------------------------------------------------------------

@pytest.mark.parametrize("make", [True, False], ids=["empty folder", "missing folder"])
def test_report_without_results_says_so(capsys, tmp_path, make):
    results = tmp_path / "results"
    if make:
        results.mkdir()
    line = fails(capsys, ["report", "--results", str(results)], None)
    assert line.startswith(f"avidcells: no results in {results}"), line
    assert (list(results.iterdir()) == []) if make else not results.exists()


# --- the unbroken inputs, and the loaders themselves ----------------------------------

def test_valid_input_reaches_the_build(capsys, tmp_path, monkeypatch):
    """The base of every case above passes input checking: each case breaks one thing."""
    monkeypatch.setattr(cli, "check_tools", lambda: {})
    out = tmp_path / "out"
    with pytest.raises(Reached) as e:
        cli.main(["run", "--variants", str(VARIANTS), "--mode", "short", "--out", str(out)])
    assert e.value.args[0] == ["big", "wide_p"]
    with pytest.raises(Reached) as e:
        cli.main(["run", *MIRROR, "--name", "tiny", "--mode", "short", "--out", str(out)])
    assert e.value.args[0] == ["tiny"]
    spec = write_yaml(tmp_path / "table.yaml", yaml.safe_load((SPEC_DIR / "mirror.yaml").read_text()))
    with pytest.raises(Reached):
        cli.main(run_with_spec(spec, out))
    assert not out.exists()
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("param, raw, want", [
    (Param("w", float, "width"), "3", 3.0),
    (Param("w", float, "width"), 3, 3.0),
    (Param("w", float, "width"), "2.5e-7", 2.5e-7),
    (Param("n", int, "ratio"), "6", 6),
    (Param("n", int, "ratio"), 6.0, 6),
    (Param("kind", str, "device", choices=("nfet", "pfet")), "pfet", "pfet"),
])
def test_param_parse_takes_yaml_and_command_line_values(param, raw, want):
    got = param.parse(raw, "here")
    assert got == want and type(got) is type(want)


@pytest.mark.parametrize("param, raw, what", [
    (Param("w", float, "width"), "abc", "here: w must be a number, got 'abc'"),
    (Param("w", float, "width"), True, "here: w must be a number, got True"),
    (Param("w", float, "width"), [3], "here: w must be a number, got [3]"),
    (Param("w", float, "width"), "inf", "here: w must be finite, got inf"),
    (Param("n", int, "ratio"), "1.5", "here: n must be an integer, got '1.5'"),
    (Param("n", int, "ratio"), 6.5, "here: n must be an integer, got 6.5"),
    (Param("n", int, "ratio"), False, "here: n must be an integer, got False"),
    (Param("kind", str, "device", choices=("nfet", "pfet")), "bjt", "here: kind must be one of nfet, pfet, got 'bjt'"),
    (Param("kind", str, "device"), 5, "here: kind must be a word, got 5"),
])
def test_param_parse_names_where_and_the_parameter(param, raw, what):
    with pytest.raises(ParameterError) as e:
        param.parse(raw, "here")
    assert str(e.value) == what


def test_a_variants_file_gives_the_designers_variants_under_its_conditions(kit):
    variants = file_variants(kit, VARIANTS)
    table = load_spec(SPEC_DIR / "mirror.yaml", kit)
    assert [v.name for v in variants] == ["big", "wide_p"]
    assert all(v.designer for v in variants)
    assert all(v.origin.endswith("variants.yaml") for v in variants)
    for v in variants:
        assert v.spec.conditions["iref"] == 5.0e-7
        # only the override changes: every other condition is the table's
        assert {k: c for k, c in v.spec.conditions.items() if k != "iref"} == \
               {k: c for k, c in table.conditions.items() if k != "iref"}
    assert table.conditions["iref"] == 2.5e-7
    big = variants[0]
    assert big.values == {"kind": "nfet", "w": 3.0, "l": 8.0, "nf": 2, "n": 6}
    assert (big.params.unit.w, big.params.unit.l, big.params.unit.nf, big.params.n) == (3.0, 8.0, 2, 6)
    # sizes of the designer's own, not any the table lists
    listed = [{k: x for k, x in raw.items() if not k.startswith("why")} for raw in table.variants.values()]
    assert all(v.values != dict(raw, nf=raw.get("nf", 1)) for v in variants for raw in listed)


def test_the_default_variants_are_the_tables(kit):
    variants = [v for v in default_variants(kit) if v.cell.name == "mirror"]
    table = load_spec(SPEC_DIR / "mirror.yaml", kit)
    assert [v.name for v in variants] == ["mirror_nmos", "mirror_pmos"]
    for v in variants:
        assert not v.designer
        raw = table.variants[v.name]
        assert v.values == {k: raw[k] for k in ("kind", "w", "l", "nf", "n")}
        assert v.spec.conditions == table.conditions
        assert v.notes                      # the table's reasons for its sizes travel along


def test_a_command_line_variant_parses_strings_and_defaults_its_name(kit):
    v = command_line_variant(kit, "mirror", {"kind": "nfet", "w": "3", "l": "8", "nf": None, "n": "6"},
                             {"iref": "5e-7"})
    assert v.name == "mirror_n_w3_l8_nf1_x6"
    assert v.designer and v.origin == "command line"
    assert v.values == {"kind": "nfet", "w": 3.0, "l": 8.0, "nf": 1, "n": 6}
    assert v.spec.conditions["iref"] == 5e-7


def test_default_variants_name_a_missing_table(kit, tmp_path):
    with pytest.raises(ParameterError) as e:
        default_variants(kit, spec_dir=tmp_path)
    assert "mirror.yaml: no such spec file for cell mirror" in str(e.value)
