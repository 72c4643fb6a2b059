"""Listed misses: test cases that fail today and are kept, each with its reason and the
figure it got.  A failing case is never dropped, nor swapped for one that passes: it is
listed here until it is mended.

The register (tests/listed_misses.yaml) is a YAML list, `[]` when nothing is listed:

    - test: tests/test_mirror.py::test_x[mirror_pmos]   # a pytest node id, from the repository root
      reason: why it fails, and why it is kept rather than mended now
      got: the figure it got, as text ("2.6 % against the 2 % limit")

tests/conftest.py registers ListedMisses with pytest.  Then:
- each listed case is marked xfail(strict=True): while it fails, CI does not; once it
  passes, CI fails (XPASS(strict)) until it is taken off the list, with a note;
- a listed case that cannot reach its body (a fixture fails: a missing tool, a kit that
  does not load) is an error, as for any test: a check that cannot run fails;
- a node id that matches no collected test (a stale entry) fails the session, as does a
  malformed register, with one line naming the file and the entry;
- the session ends with a section headed `LISTED MISSES: N`, one line per entry (node id,
  reason, what it got and, for a case that ran, the first line of this run's failure),
  printed and written to a file that `make test` prints after the not-yet-met list.
"""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest
import yaml

KEYS = ("test", "reason", "got")


class RegisterError(pytest.UsageError):
    """The register does not parse, or names a test that does not exist: one line each."""


@dataclasses.dataclass(frozen=True)
class Entry:
    test: str       # node id, its path relative to the repository root
    reason: str
    got: str


def one_line(text: str) -> str:
    return " ".join(str(text).split())


def load_register(path: Path, shown: str | None = None) -> list[Entry]:
    """The register's entries, in its order; RegisterError (one line) when malformed."""
    name = shown or str(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise RegisterError(f"{name}: cannot read the register: {e.strerror or e}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        raise RegisterError(f"{name}: not YAML{where}: {one_line(getattr(e, 'problem', None) or e)}") from None
    if not isinstance(data, list):
        raise RegisterError(f"{name}: the register must be a YAML list of entries with keys "
                            f"{', '.join(KEYS)} ([] for none), got {type(data).__name__}")
    entries: list[Entry] = []
    seen: dict[str, int] = {}
    for i, item in enumerate(data, 1):
        where = f"{name}: entry {i}"
        if not isinstance(item, dict):
            raise RegisterError(f"{where}: must be a mapping with keys {', '.join(KEYS)}, got {one_line(repr(item))}")
        if isinstance(item.get("test"), str):
            where += f" ({one_line(item['test'])})"
        missing = [k for k in KEYS if k not in item]
        extra = sorted(str(k) for k in item if k not in KEYS)
        if missing or extra:
            raise RegisterError(f"{where}: " + "; ".join(
                ([f"no {', '.join(missing)}"] if missing else []) + ([f"unknown key(s) {', '.join(extra)}"] if extra else []))
                + f" (an entry has exactly {', '.join(KEYS)})")
        for k in KEYS:
            if not isinstance(item[k], str) or not item[k].strip():
                raise RegisterError(f"{where}: {k} must be non-empty text (quote a number), got {one_line(repr(item[k]))}")
        test = item["test"].strip()
        file, sep, rest = test.partition("::")
        if not sep or not file.endswith(".py") or not rest or " " in test:
            raise RegisterError(f"{where}: test must be a pytest node id, path/to/test_file.py::test_name[params], "
                                f"got {test!r}")
        if test in seen:
            raise RegisterError(f"{where}: listed twice (also entry {seen[test]})")
        seen[test] = i
        entries.append(Entry(test, one_line(item["reason"]), one_line(item["got"])))
    return entries


def _first_line(excinfo: pytest.ExceptionInfo) -> str:
    lines = [ln.strip() for ln in excinfo.exconly().splitlines() if ln.strip()]
    return lines[0] if lines else excinfo.typename


class ListedMisses:
    """The pytest plugin of the register (tests/conftest.py registers it)."""

    def __init__(self, register: Path, root: Path, out: Path | None = None):
        self.root = root.resolve()
        self.out = out
        if out is not None:
            out.unlink(missing_ok=True)          # no section of an earlier session stands in for this one
        register = register.resolve()
        try:
            self.shown = register.relative_to(self.root).as_posix()
        except ValueError:
            self.shown = str(register)
        self.entries = load_register(register, self.shown)
        self.listed: dict[str, Entry] = {}       # the collected item's node id -> its entry
        self.ran: dict[str, str] = {}            # entry's node id -> what this session gave
        self.stale = False

    # -- collection

    def _root_id(self, item: pytest.Item) -> str | None:
        """The item's node id with its path from the repository root (the register's form)."""
        _, sep, rest = item.nodeid.partition("::")
        try:
            rel = Path(item.path).resolve().relative_to(self.root)
        except ValueError:
            return None
        return f"{rel.as_posix()}::{rest}" if sep else None

    def _narrowed(self, config: pytest.Config) -> dict[str, list[str]]:
        """Files the command line narrowed to some of their tests (file.py::name): file -> names."""
        out: dict[str, list[str]] = {}
        for arg in config.args:
            file, sep, rest = str(arg).partition("::")
            if not sep:
                continue
            try:
                rel = (Path(config.invocation_params.dir) / file).resolve().relative_to(self.root).as_posix()
            except ValueError:
                continue
            out.setdefault(rel, []).append(rest)
        return out

    @pytest.hookimpl(tryfirst=True)      # before -k, -m and --deselect take items away
    def pytest_collection_modifyitems(self, session: pytest.Session, config: pytest.Config,
                                      items: list[pytest.Item]) -> None:
        collected = {}
        for item in items:
            rid = self._root_id(item)
            if rid is not None:
                collected[rid] = item
        files = {rid.partition("::")[0] for rid in collected}
        narrowed = self._narrowed(config)
        last_failed = bool(config.getoption("lf", False))
        stale = []
        for e in self.entries:
            file, _, rest = e.test.partition("::")
            item = collected.get(e.test)
            if item is not None:
                item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss ({self.shown}): {e.reason}"))
                self.listed[item.nodeid] = e
            elif not (self.root / file).is_file():
                stale.append(f"{self.shown}: entry {self.entries.index(e) + 1} ({e.test}): {file} does not exist; "
                             f"take the entry off the list")
            elif file in files and not last_failed and (
                    file not in narrowed
                    or any(rest == r or rest.startswith((r + "::", r + "[")) for r in narrowed[file])):
                # its file was collected in full (or down to this name): no such test there
                stale.append(f"{self.shown}: entry {self.entries.index(e) + 1} ({e.test}): matches no collected "
                             f"test; take the entry off the list or name the test as pytest does")
        if stale:
            self.stale = True
            raise RegisterError(*stale)

    # -- running

    @pytest.hookimpl(wrapper=True, tryfirst=True)      # around the xfail plugin's own wrapper
    def pytest_runtest_makereport(self, item: pytest.Item, call: pytest.CallInfo):
        rep = yield
        e = self.listed.get(item.nodeid)
        if e is None or item.config.option.runxfail:
            return rep
        excinfo = call.excinfo
        if call.when != "call":
            if (excinfo is not None and getattr(rep, "wasxfail", None) is not None
                    and not isinstance(excinfo.value, (pytest.skip.Exception, pytest.xfail.Exception))):
                # a fixture failed: the check never ran, which is an error, not the listed miss
                rep.outcome = "failed"
                del rep.wasxfail
                self.ran[e.test] = f"ERROR in {call.when}, the test did not run: {_first_line(excinfo)}"
            elif rep.skipped and excinfo is not None and e.test not in self.ran:
                self.ran[e.test] = f"skipped: {_first_line(excinfo)}"
            return rep
        if excinfo is None:
            if rep.failed:                   # XPASS(strict)
                self.ran[e.test] = f"PASSED: take it off {self.shown}, with a note"
        elif getattr(rep, "wasxfail", None) is not None:
            self.ran[e.test] = f"failed: {_first_line(excinfo)}"
        return rep

    # -- the section

    def lines(self) -> list[str]:
        out = [f"LISTED MISSES: {len(self.entries)}"]
        for e in self.entries:
            line = f"{e.test} | reason: {e.reason} | got: {e.got}"
            if e.test in self.ran:
                line += f" | this run: {self.ran[e.test]}"
            out.append(line)
        return out

    def pytest_terminal_summary(self, terminalreporter, exitstatus, config: pytest.Config) -> None:
        if self.stale:
            return            # the session stopped at collection, on the error above
        lines = self.lines()
        terminalreporter.write_line("")
        for ln in lines:
            terminalreporter.write_line(ln)
        if self.out is not None:
            self.out.parent.mkdir(parents=True, exist_ok=True)
            self.out.write_text("\n".join(lines) + "\n")
