"""Input checked at the edge of a designer's run, past what test_cli.py covers:

  - a condition a bench cannot run with (a supply over the kit's, an output outside the
    rails, ...) is refused before anything is built, like a wrong size: exit 2, one line
    naming where, the condition, its value and its range, and no folder made;
  - a negative number after a cell's flag (`--iref -1e-6`) reaches the cell's own check
    rather than argparse's "expected one argument";
  - every error of one variant, of its conditions and of a variants file's variants is
    reported in one go, one line each.

Nothing here builds or simulates: run_variants is replaced by a stub that raises
`Reached` (as in test_cli.py), so an accepted input is seen to reach the build.
"""

from __future__ import annotations

from pathlib import Path

import pytest
import yaml

import avidcells.__main__ as cli
from avidcells.cells import get_cell
from avidcells.cells.mirror import mirror_params
from avidcells.cells.ota_sym import ota_params
from avidcells.errors import ParameterError
from avidcells.spec import SPEC_DIR

MIRROR = ["mirror", "--kind", "nfet", "--w", "3", "--l", "8", "--n", "4"]
QUAD = ["quad", "--kind", "nfet", "--w", "2", "--l", "4"]
OTA = ["ota_sym"]                 # every OTA parameter has a default
PREFIX = "avidcells: "


class Reached(Exception):
    """Input checking let the run through to the build."""


@pytest.fixture(autouse=True)
def no_build(monkeypatch):
    def run_variants(variants, *args, **kwargs):
        raise Reached([v.name for v in variants])

    monkeypatch.setattr(cli, "run_variants", run_variants)
    # the tools are looked for after input checking: their absence is no concern here
    monkeypatch.setattr(cli, "check_tools", lambda: {})


def run(capsys, argv: list[str], out: Path) -> tuple[int, str]:
    """`run ARGV` in-process: its exit code and stderr, having checked no traceback,
    nothing on stdout and no `out`."""
    try:
        rc = cli.main(["run", *argv, "--mode", "short", "--out", str(out)])
    except SystemExit as e:          # argparse's own usage errors leave this way
        rc = e.code
    except Reached as e:
        pytest.fail(f"{argv} reached the build with {e.args[0]}")
    cap = capsys.readouterr()
    assert "Traceback" not in cap.out + cap.err
    assert cap.out == "", cap.out
    assert not out.exists(), f"{out} was written"
    return rc, cap.err


def refused(capsys, argv: list[str], out: Path) -> list[str]:
    """The error lines of `run ARGV` (without their prefix), having checked exit 2 and
    every line prefixed alike."""
    rc, err = run(capsys, argv, out)
    assert rc == 2, err
    lines = err.splitlines()
    assert lines and all(line.startswith(PREFIX) and line[len(PREFIX):].strip() for line in lines), err
    return [line[len(PREFIX):] for line in lines]


def accepted(capsys, argv: list[str], out: Path) -> None:
    """The command line passes input checking: it reaches the build, having written nothing."""
    with pytest.raises(Reached):
        cli.main(["run", *argv, "--mode", "short", "--out", str(out)])
    assert not out.exists()
    assert capsys.readouterr().err == ""


def write_yaml(path: Path, data: dict) -> Path:
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


# --- a condition the benches refuse -----------------------------------------------------

@pytest.mark.parametrize("flag, value, what", [
    ("--vout", "5", "vout=5 V is outside 0 < vout < supply = 3.3 V"),
    ("--supply", "12", "supply=12 V is outside 0 < supply <= 5.5 V (the sky130A devices' maximum)"),
])
def test_vout_5_and_supply_12_are_refused_before_the_build(capsys, tmp_path, flag, value, what):
    [line] = refused(capsys, [*MIRROR, flag, value], tmp_path / "x")
    assert line.startswith(f"command line: {what}"), line


# Each limit the edge adds, from the bench code that enforces it, just inside and just
# past: (cell's flags, flag, a value just inside, a value just past, what the line says).
LIMITS = [
    # sim/mirror.py run_mirror_benches: vdd <= kit.supply_max
    (MIRROR, "--supply", "5.5", "5.51", "supply=5.51 V is outside 0 < supply <= 5.5 V"),
    # ... vout < vdd (the table's supply, 3.3 V); and above 0: the Param's own sign
    (MIRROR, "--vout", "3.29", "3.3", "vout=3.3 V is outside 0 < vout < supply = 3.3 V"),
    (MIRROR, "--vout", "0.01", "0", "vout must be positive, got 0.0"),
    # benches/mirror/sweep.spice: a drop of the whole current is never crossed
    (MIRROR, "--compliance-drop", "0.99", "1", "compliance_drop=1 is outside 0 < compliance_drop < 1"),
    (MIRROR, "--compliance-drop", "0.001", "0", "compliance_drop must be positive, got 0.0"),
    # sim/mirror.py: vstep <= MAX_VSTEP
    (MIRROR, "--sweep-step", "0.01", "0.0101", "sweep_step=0.0101 V is outside 0 < sweep_step <= 0.01 V"),
    (MIRROR, "--sweep-step", "0.001", "0", "sweep_step must be positive, got 0.0"),
    # sim/quad.py run_quad_benches: supply <= kit.supply_max
    (QUAD, "--supply", "5.5", "5.51", "supply=5.51 V is outside 0 < supply <= 5.5 V"),
    # sim/ota_sym.py bench_context: supply <= kit.supply_max; sim/ota_thd.py: the largest
    # sine (1 Vpp) about mid-supply within the rails
    (OTA, "--supply", "5.5", "5.51", "supply=5.51 V is outside 1 <= supply <= 5.5 V"),
    (OTA, "--supply", "1", "0.99", "supply=0.99 V is outside 1 <= supply <= 5.5 V"),
]


@pytest.mark.parametrize("cell, flag, inside, past, what", LIMITS,
                         ids=[f"{c[0][0]} {c[1]} {c[2]}|{c[3]}" for c in LIMITS])
def test_a_condition_just_inside_its_limit_is_run_and_just_past_it_is_refused(capsys, tmp_path, cell, flag,
                                                                              inside, past, what):
    accepted(capsys, [*cell, flag, inside], tmp_path / "inside")
    [line] = refused(capsys, [*cell, flag, past], tmp_path / "past")
    assert line.startswith(f"command line: {what}"), line


def test_the_line_says_why_the_limit_holds(capsys, tmp_path):
    # the range and where it comes from, not just "out of range"
    [line] = refused(capsys, [*MIRROR, "--sweep-step", "0.1"], tmp_path / "x")
    assert "(the sweep must resolve the knee of the output characteristic)" in line
    [line] = refused(capsys, [*OTA, "--supply", "0.5"], tmp_path / "x")
    assert "1 Vpp sine about mid-supply stays between the rails" in line


def test_a_designers_supply_under_the_tables_vout_names_the_tables_vout(capsys, tmp_path):
    # the value out of range is the table's: the line names the table and its key
    [line] = refused(capsys, [*MIRROR, "--supply", "1.5"], tmp_path / "x")
    printed, _, rest = line.partition(": ")
    assert Path(printed).resolve() == (SPEC_DIR / "mirror.yaml").resolve(), line
    assert rest == "conditions: vout=1.65 V is outside 0 < vout < supply = 1.5 V (the output is held between the rails)"


def test_a_tables_own_condition_is_checked(capsys, tmp_path):
    data = yaml.safe_load((SPEC_DIR / "mirror.yaml").read_text())
    data["conditions"]["vout"] = 5.0
    spec = write_yaml(tmp_path / "table.yaml", data)
    [line] = refused(capsys, [*MIRROR, "--spec", str(spec)], tmp_path / "x")
    printed, _, rest = line.partition(": ")
    assert Path(printed).resolve() == spec.resolve()
    assert rest.startswith("conditions: vout=5 V is outside 0 < vout < supply = 3.3 V"), line


def test_a_variants_files_condition_names_the_file_and_key(capsys, tmp_path):
    path = write_yaml(tmp_path / "mine.yaml", {"cell": "mirror", "conditions": {"supply": 12, "sweep_step": 0.1},
                                               "variants": {"big": {"kind": "nfet", "w": 3, "l": 8, "n": 6}}})
    lines = refused(capsys, ["--variants", str(path)], tmp_path / "x")
    assert all(Path(line.split(": ", 1)[0]).resolve() == path.resolve() for line in lines), lines
    assert [line.split(": ", 1)[1] for line in lines] == [
        "conditions: supply=12 V is outside 0 < supply <= 5.5 V (the sky130A devices' maximum)",
        "conditions: sweep_step=0.1 V is outside 0 < sweep_step <= 0.01 V "
        "(the sweep must resolve the knee of the output characteristic)"], lines


# --- a negative number after a flag -----------------------------------------------------

@pytest.mark.parametrize("argv, what", [
    ([*MIRROR, "--iref", "-1e-6"], "command line: iref must be positive, got -1e-06"),
    ([*MIRROR, "--iref=-1e-6"], "command line: iref must be positive, got -1e-06"),
    ([*MIRROR, "--compliance_drop", "-.5"], "command line: compliance_drop must be positive, got -0.5"),
    ([*QUAD, "--id", "-2.5E-7"], "command line: id must be positive, got -2.5e-07"),
    ([*OTA, "--load-buffer", "-1e-11"], "command line: load_buffer must be positive, got -1e-11"),
], ids=["--iref -1e-6", "--iref=-1e-6", "--compliance_drop -.5", "quad --id -2.5E-7", "ota --load-buffer -1e-11"])
def test_a_negative_number_reaches_the_cells_own_check(capsys, tmp_path, argv, what):
    assert refused(capsys, argv, tmp_path / "x") == [what]


def test_a_negative_size_reaches_the_cells_own_check(capsys, tmp_path):
    # `-3e0`, unlike `-3`, is no number to argparse
    argv = [*MIRROR[:3], "--w", "-3e0", *MIRROR[5:], "--name", "neg"]
    [line] = refused(capsys, argv, tmp_path / "x")
    assert line == "command line, variant neg: sky130_fd_pr__nfet_g5v0d10v5: w=-3.0 um is outside [0.42, 100.0] um"


def test_only_the_cells_flags_take_a_negative_number(capsys, tmp_path):
    # --name is the run's, not the cell's: argparse's own word stands
    rc, err = run(capsys, [*MIRROR, "--name", "-1e-6"], tmp_path / "x")
    assert rc == 2 and err == "avidcells run: argument --name: expected one argument (see avidcells run --help)\n"


# --- every error at once ----------------------------------------------------------------

def test_w_l_and_nf_wrong_together_give_three_lines(capsys, tmp_path):
    argv = ["mirror", "--kind", "nfet", "--w", "0.3", "--l", "21", "--nf", "0", "--n", "4"]
    lines = refused(capsys, argv, tmp_path / "x")
    variant = "command line, variant mirror_n_w0p3_l21_nf0_x4: "
    assert len(lines) == 3 and all(line.startswith(variant) for line in lines), lines
    assert "w=0.3 um is outside [0.42, 100.0] um" in lines[0]
    assert "l=21.0 um is outside [0.5, 20.0] um" in lines[1]
    assert "nf must be between 1 and 64, got 0" in lines[2]


def test_several_bad_conditions_give_a_line_each(capsys, tmp_path):
    argv = [*MIRROR, "--vout", "5", "--compliance-drop", "2", "--sweep-step", "0.1", "--iref", "-1e-6"]
    lines = refused(capsys, argv, tmp_path / "x")
    assert [line.split(": ", 1)[0] for line in lines] == ["command line"] * 4, lines
    said = " | ".join(lines)
    for what in ("iref must be positive", "vout=5 V", "compliance_drop=2", "sweep_step=0.1 V"):
        assert said.count(what) == 1, f"{what!r} not said once in {lines}"


def test_bad_sizes_and_bad_conditions_come_together(capsys, tmp_path):
    argv = ["mirror", "--kind", "nfet", "--w", "0.3", "--l", "8", "--n", "17", "--supply", "12"]
    lines = refused(capsys, argv, tmp_path / "x")
    assert len(lines) == 3, lines
    assert lines[0].startswith("command line: supply=12 V")
    assert any("ratio n must be an integer from 1 to 16, got 17" in line for line in lines[1:])
    assert any("w=0.3 um is outside" in line for line in lines[1:])


def test_several_bad_values_of_one_variant_give_a_line_each(capsys, tmp_path):
    # parsing names every value too: a missing one and a bad one together
    lines = refused(capsys, ["mirror", "--w", "abc", "--l", "8", "--n", "4"], tmp_path / "x")
    assert lines == ["command line: kind is missing (device type)",
                     "command line: w must be a number, got 'abc'"], lines


def test_a_variants_file_with_two_bad_variants_names_both(capsys, tmp_path):
    path = write_yaml(tmp_path / "mine.yaml", {"cell": "mirror", "variants": {
        "big": {"kind": "nfet", "w": 0.3, "l": 8, "n": 6},
        "good": {"kind": "nfet", "w": 3, "l": 8, "n": 6},
        "small_p": {"kind": "pfet", "w": 6, "l": 21, "n": 0},
    }})
    lines = refused(capsys, ["--variants", str(path)], tmp_path / "x")
    where = [line.split(": ", 2)[1] for line in lines]
    assert where == ["variants.big", "variants.small_p", "variants.small_p"], lines
    assert "w=0.3 um is outside" in lines[0]
    assert "ratio n must be an integer from 1 to 16, got 0" in lines[1]
    assert "l=21.0 um is outside" in lines[2]


def test_an_otas_shared_size_is_one_line_naming_each_mirror(kit):
    cell = get_cell("ota_sym")
    values = cell.values({"tail_w": 0.3}, "test")
    with pytest.raises(ParameterError) as e:
        ota_params(kit, "ota_x", values)
    assert str(e.value).splitlines() == [
        "ota ota_x, mirrors tail_ab, tail_cd, bias_nb: sky130_fd_pr__pfet_g5v0d10v5: w=0.3 um is outside "
        "[0.42, 100.0] um"]


def test_mirror_params_names_every_wrong_parameter(kit):
    with pytest.raises(ParameterError) as e:
        mirror_params(kit, "1bad", "nfet", 0.3, 8.0, nf=1, n=0)
    assert str(e.value).splitlines() == ["mirror name must be an identifier, got '1bad'",
                                         "mirror ratio n must be an integer from 1 to 16, got 0",
                                         "sky130_fd_pr__nfet_g5v0d10v5: w=0.3 um is outside [0.42, 100.0] um"]


@pytest.mark.parametrize("cell, values, lines", [
    ("guard_ring", {"kind": "ptap", "width": 5.005, "height": 0.5},
     ["guard ring r_x: width 5.005 um is off the 0.01 um grid",
      "guard ring r_x: height 0.5 um is outside 0.68 .. 100 um"]),
    ("strap", {"layer": "li1", "length": 10.001, "current": 1.0},
     ["strap r_x: 1 A needs li1 1250 um wide, over the 20 um a strap may be: at most 0.016 A on li1, "
      "or run several straps",
      "strap r_x: length 10.001 um is off the 0.01 um grid"]),
], ids=["guard_ring", "strap"])
def test_the_other_cells_name_every_wrong_parameter(kit, cell, values, lines):
    c = get_cell(cell)
    with pytest.raises(ParameterError) as e:
        c.check(kit, "r_x", c.values(values, "test"))
    assert [line.split(" (", 1)[0] for line in str(e.value).splitlines()] == lines, str(e.value)
