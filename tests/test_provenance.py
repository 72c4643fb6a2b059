"""Provenance: the tools' versions as they report them, the commit and whether the tree
differs from it, the kit's versions from its files; nothing missing raises."""

from __future__ import annotations

import dataclasses
import re
import subprocess

from avidcells.provenance import (NOT_FOUND, NOT_GIT, UNKNOWN, git_commit, magic_tech_version,
                                  provenance, provenance_lines, tool_version)

VERSION = re.compile(r"^\d+(\.\d+)*$")
TOOLS = ("magic", "netgen", "ngspice", "klayout", "xschem", "klayout.db (python)")


def git(repo, *args):
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=test", "-c", "user.email=test@example.com",
                    "-c", "commit.gpgsign=false", *args], check=True, capture_output=True)


def test_keys_and_tool_versions(kit, tmp_path):
    prov = provenance(kit, tmp_path)
    assert set(prov) == {"date", "commit", "command", "tools", "kit"}
    assert prov["command"] == "unknown"      # no command given: said, not left empty
    assert provenance(kit, tmp_path, "make")["command"] == "make"
    assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", prov["date"])
    assert prov["commit"] == NOT_GIT
    assert set(prov["tools"]) == set(TOOLS)
    for tool, version in prov["tools"].items():
        assert VERSION.match(version), f"{tool}: {version!r}"
    assert prov["kit"]["name"] == kit.name
    assert prov["kit"]["root"] == str(kit.root)
    assert VERSION.match(prov["kit"]["magic_tech"])
    assert re.fullmatch(r"[0-9a-f]{7,40}", prov["kit"]["sky130_fd_pr"])


def test_commit_clean_and_dirty(tmp_path):
    repo = tmp_path / "repo"
    repo.mkdir()
    git(repo, "init", "-q")
    (repo / "a.txt").write_text("one\n")
    git(repo, "add", "a.txt")
    git(repo, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert git_commit(repo) == head
    (repo / "a.txt").write_text("two\n")
    assert git_commit(repo) == f"{head} (with uncommitted changes)"
    (repo / "a.txt").write_text("one\n")
    (repo / "new.txt").write_text("untracked\n")
    assert git_commit(repo) == f"{head} (with uncommitted changes)"


def test_a_missing_tool_is_recorded_not_raised(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert tool_version.__wrapped__("xschem") == NOT_FOUND
    assert git_commit(tmp_path) == NOT_GIT


def test_kit_versions_from_files_only(kit, tmp_path):
    tech = tmp_path / "x.tech"
    tech.write_text("tech\n  format 35\n  x\nend\n\nversion\n  version 9.8.7\n  description \"d\"\nend\n")
    assert magic_tech_version(tech) == "9.8.7"
    assert magic_tech_version(tmp_path / "missing.tech") == UNKNOWN
    bare = dataclasses.replace(kit, root=tmp_path, paths={"magic_tech": tmp_path / "missing.tech"})
    prov = provenance(bare, tmp_path)
    assert prov["kit"]["magic_tech"] == UNKNOWN
    assert prov["kit"]["sky130_fd_pr"] == UNKNOWN


def test_lines_name_each_tool_and_the_kit(kit, tmp_path):
    prov = provenance(kit, tmp_path)
    text = "\n".join(provenance_lines(prov))
    for tool in TOOLS:
        assert f"{tool} {prov['tools'][tool]}" in text
    assert kit.name in text
    assert prov["date"] in text and prov["commit"] in text
