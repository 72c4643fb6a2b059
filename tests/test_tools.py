"""A missing tool is named, and nothing runs."""

from __future__ import annotations

import pytest

from avidcells.errors import ToolError
from avidcells.tools import check_tools, run


def test_missing_tools_are_all_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError) as e:
        check_tools()
    for t in ("magic", "netgen", "ngspice", "xschem", "klayout"):
        assert t in str(e.value)


def test_running_a_missing_tool_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        run(["ngspice", "-b", "x.spice"], tmp_path, "x")


def test_the_machine_has_every_tool():
    assert set(check_tools()) == {"magic", "netgen", "ngspice", "xschem", "klayout"}


def test_a_failing_tool_is_reported_with_its_log(tmp_path):
    with pytest.raises(ToolError, match="exit 3") as e:
        run(["sh", "-c", "echo broken >&2; exit 3"], tmp_path, "fail")
    assert "broken" in str(e.value)
    assert "--- stderr\nbroken" in (tmp_path / "fail.log").read_text()
