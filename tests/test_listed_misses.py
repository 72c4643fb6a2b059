"""The register of listed misses (tests/listed_misses.py), on a tiny project of its own.

Each case writes a `tests/` folder holding copies of the project's conftest.py and
listed_misses.py, a register and a few test files, and runs pytest on it in a
subprocess: a listed failing case does not fail the run and is printed with its reason,
what it got and this run's message; a listed case that passes fails the run (strict); a
stale node id fails it; a malformed register fails it with one line naming the file and
the entry; a listed case whose fixture fails is an error, not a listed miss."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from listed_misses import Entry, RegisterError, load_register

pytest_plugins = ["pytester"]

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent

TEST_A = '''
import pytest

def test_ok():
    assert True

def test_miss():
    sigma = 2.6
    assert sigma <= 2.0, f"mismatch sigma {sigma} % over the 2 % limit"

@pytest.mark.parametrize("cell", ["nmos", "pmos"])
def test_param(cell):
    assert cell == "nmos", f"{cell} misses"

@pytest.fixture
def tool():
    pytest.fail("ngspice is not on PATH: the benches need it", pytrace=False)

def test_needs_a_tool(tool):
    assert False, "never reached"
'''
TEST_B = '''
def test_other():
    assert 1 + 1 == 2
'''


def entry(test: str, reason: str = "the models end at L = 20 um; kept until a longer unit is drawn",
          got: str = "2.6 % against the 2 % limit") -> str:
    return f"- test: {test}\n  reason: {reason}\n  got: \"{got}\"\n"


@pytest.fixture
def project(pytester: pytest.Pytester, monkeypatch: pytest.MonkeyPatch):
    """Writes the tiny project; returns run(register text, *args) -> (result, section file)."""
    tests = pytester.path / "tests"
    tests.mkdir()
    shutil.copy(TESTS / "conftest.py", tests / "conftest.py")
    shutil.copy(TESTS / "listed_misses.py", tests / "listed_misses.py")
    (tests / "test_a.py").write_text(TEST_A)
    (tests / "test_b.py").write_text(TEST_B)
    out = pytester.path / "build" / "listed_misses.txt"
    monkeypatch.setenv("PYTHONPATH", str(ROOT))                    # the copied conftest imports avidcells
    monkeypatch.setenv("AVID_SHORT_BUILD", str(pytester.path / "build" / "short"))
    monkeypatch.setenv("AVID_LISTED_MISSES", str(out))

    def run(register: str, *args: str):
        (tests / "listed_misses.yaml").write_text(register)
        result = pytester.runpytest_subprocess("-p", "no:cacheprovider", *(args or ("tests",)))
        return result, out
    return run


def section(text: str) -> list[str]:
    """The LISTED MISSES section printed at the end of a session: its heading and entries."""
    lines = text.splitlines()
    start = max(i for i, ln in enumerate(lines) if ln.startswith("LISTED MISSES: "))
    end = next((i for i in range(start + 1, len(lines)) if not lines[i].startswith("tests/")), len(lines))
    return lines[start:end]


def error_lines(result) -> list[str]:
    return [ln for ln in result.stderr.lines if ln.startswith("ERROR: ")]


# ------------------------------------------------------------ a register that holds

def test_an_empty_register_prints_a_section_of_none(project) -> None:
    result, out = project("[]\n")
    assert result.ret == 1
    result.assert_outcomes(passed=3, failed=2, errors=1)
    assert section(result.stdout.str()) == ["LISTED MISSES: 0"]
    assert out.read_text() == "LISTED MISSES: 0\n"


def test_a_listed_failing_case_does_not_fail_the_run_and_is_printed(project) -> None:
    register = entry("tests/test_a.py::test_miss") + entry("tests/test_a.py::test_param[pmos]", reason="pmos reason",
                                                           got="pmos misses")
    result, out = project(register, "tests/test_a.py::test_ok", "tests/test_a.py::test_miss",
                          "tests/test_a.py::test_param", "tests/test_b.py")
    assert result.ret == 0, result.stdout.str()
    result.assert_outcomes(passed=3, xfailed=2)
    got = section(result.stdout.str())
    assert got == [
        "LISTED MISSES: 2",
        "tests/test_a.py::test_miss | reason: the models end at L = 20 um; kept until a longer unit is drawn | "
        "got: 2.6 % against the 2 % limit | this run: failed: AssertionError: mismatch sigma 2.6 % over the 2 % limit",
        "tests/test_a.py::test_param[pmos] | reason: pmos reason | got: pmos misses | "
        "this run: failed: AssertionError: pmos misses",
    ]
    # the same section, for `make test` to print after the not-yet-met list
    assert out.read_text().splitlines() == got


def test_a_listed_case_that_did_not_run_is_printed_without_a_message(project) -> None:
    result, out = project(entry("tests/test_a.py::test_miss"), "tests/test_b.py")
    assert result.ret == 0
    assert section(result.stdout.str())[1] == ("tests/test_a.py::test_miss | reason: the models end at L = 20 um; "
                                               "kept until a longer unit is drawn | got: 2.6 % against the 2 % limit")
    # deselected by -k: not run, not stale
    result, _ = project(entry("tests/test_a.py::test_miss"), "tests", "-k", "not test_miss and not tool and not param")
    assert result.ret == 0
    result.assert_outcomes(passed=2)


# ------------------------------------------------------------ what fails the run

def test_a_listed_case_that_passes_fails_the_run(project) -> None:
    result, out = project(entry("tests/test_a.py::test_ok", reason="was failing"), "tests/test_a.py::test_ok")
    assert result.ret == 1
    result.assert_outcomes(failed=1)
    assert "[XPASS(strict)] listed miss (tests/listed_misses.yaml): was failing" in result.stdout.str()
    assert section(result.stdout.str())[1].endswith(
        "| this run: PASSED: take it off tests/listed_misses.yaml, with a note")
    assert out.is_file()


def test_a_listed_case_whose_fixture_fails_is_an_error(project) -> None:
    """A missing tool is a check that cannot run: an error, whatever the register says."""
    result, _ = project(entry("tests/test_a.py::test_needs_a_tool"), "tests/test_a.py::test_needs_a_tool")
    assert result.ret == 1
    result.assert_outcomes(errors=1)
    assert "ngspice is not on PATH: the benches need it" in result.stdout.str()
    assert section(result.stdout.str())[1].endswith(
        "| this run: ERROR in setup, the test did not run: Failed: ngspice is not on PATH: the benches need it")


@pytest.mark.parametrize("stale, why", [
    ("tests/test_a.py::test_gone", "matches no collected test"),
    ("tests/test_a.py::test_param[cmos]", "matches no collected test"),
    ("tests/test_gone.py::test_miss", "tests/test_gone.py does not exist"),
])
def test_a_stale_entry_fails_the_run(project, stale: str, why: str) -> None:
    result, out = project(entry("tests/test_a.py::test_miss") + entry(stale))
    assert result.ret != 0
    assert error_lines(result) == [f"ERROR: tests/listed_misses.yaml: entry 2 ({stale}): {why}; "
                                   f"take the entry off the list" + ("" if "exist" in why else
                                                                     " or name the test as pytest does")]
    assert "passed" not in result.stdout.str()          # stopped before any test ran
    assert not out.exists()


def test_a_run_of_other_files_does_not_judge_an_entry_it_did_not_collect(project) -> None:
    """A subset run (a file, or some of its tests) cannot tell a stale entry of the rest."""
    register = entry("tests/test_a.py::test_gone")
    result, _ = project(register, "tests/test_b.py")
    assert result.ret == 0 and not error_lines(result)
    result, _ = project(register, "tests/test_a.py::test_ok")
    assert result.ret == 0 and not error_lines(result)
    result, _ = project(register, "tests/test_a.py")
    assert result.ret != 0 and len(error_lines(result)) == 1


@pytest.mark.parametrize("register, words", [
    ("- test: tests/test_a.py::test_miss\n  reason: r\n", "entry 1 (tests/test_a.py::test_miss): no got"),
    (entry("tests/test_a.py::test_ok") + "- test: tests/test_a.py::test_miss\n  reason: r\n  got: 2.6\n",
     "entry 2 (tests/test_a.py::test_miss): got must be non-empty text (quote a number), got 2.6"),
    (entry("tests/test_a.py::test_miss") + "  why: extra\n", "entry 1 (tests/test_a.py::test_miss): unknown key(s) why"),
    ("- tests/test_a.py::test_miss\n", "entry 1: must be a mapping with keys test, reason, got"),
    (entry("test_miss"), "entry 1 (test_miss): test must be a pytest node id"),
    (entry("tests/test_a.py::test_miss") * 2, "entry 2 (tests/test_a.py::test_miss): listed twice (also entry 1)"),
    ("- test: tests/test_a.py::test_miss\n  reason: [unclosed\n", "not YAML at line"),
    ("test: tests/test_a.py::test_miss\n", "the register must be a YAML list"),
    ("", "the register must be a YAML list"),
], ids=["missing key", "number", "unknown key", "not a mapping", "not a node id", "twice", "not yaml", "not a list",
        "empty file"])
def test_a_malformed_register_fails_with_one_line(project, register: str, words: str) -> None:
    result, out = project(register)
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    (line,) = error_lines(result)
    assert line.startswith("ERROR: tests/listed_misses.yaml: ") and words in line, line
    assert not out.exists()


# ------------------------------------------------------------ the loader alone, and the wiring

def test_the_loader_reads_entries_to_one_line(tmp_path: Path) -> None:
    reg = tmp_path / "r.yaml"
    reg.write_text("- test: tests/test_a.py::test_miss[x-1]\n  reason: >\n    two\n    lines\n  got: '2.6 %'\n")
    assert load_register(reg) == [Entry("tests/test_a.py::test_miss[x-1]", "two lines", "2.6 %")]
    with pytest.raises(RegisterError, match=re.escape(f"{tmp_path / 'none.yaml'}: cannot read the register")):
        load_register(tmp_path / "none.yaml")


def test_the_projects_register_loads() -> None:
    """The committed register parses (the conftest loads it before any test, too)."""
    assert isinstance(load_register(TESTS / "listed_misses.yaml"), list)


def test_make_test_prints_the_section_after_the_report_and_fails_without_it() -> None:
    """The Makefile's test target: pytest writes the section, the report prints the
    not-yet-met list, then the section is printed; no section after pytest fails it."""
    text = (ROOT / "Makefile").read_text()
    recipe = re.search(r"^test: .*\n((?:\t.*\n)+)", text, re.M).group(1)
    assert "AVID_LISTED_MISSES=$$listed" in recipe and "rm -f $$listed" in recipe
    assert recipe.index("-m pytest") < recipe.index("avidcells report") < recipe.index("cat $$listed")
    assert "status=1" in recipe[recipe.index("cat $$listed"):]
