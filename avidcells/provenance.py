"""What a datasheet states about how it was made: when, from which commit, with which
tools and which kit.

Tool versions are asked of the tools themselves (once per process); kit versions are
read from the kit's own files.  Nothing here raises for a missing tool or file: the
datasheet says "not found" or "unknown" instead, so a page is never lost to it.
"""

from __future__ import annotations

import functools
import json
import os
import re
import subprocess
import tempfile
from datetime import datetime, timezone
from pathlib import Path

from .kit import Kit

NOT_FOUND = "not found"
UNKNOWN = "unknown"
NOT_GIT = "not a git checkout"

# command, and the pattern whose first group is the version in its output
_ASK = {
    "magic": (["magic", "--version"], r"^\s*(\d+(?:\.\d+)+)"),
    "netgen": (["netgen", "-batch", "quit"], r"Netgen\s+(\d+(?:\.\d+)+)"),
    "ngspice": (["ngspice", "-v"], r"ngspice-(\d+(?:\.\d+)*)"),
    "klayout": (["klayout", "-v"], r"KLayout\s+(\d+(?:\.\d+)+)"),
    "xschem": (["xschem", "-v"], r"XSCHEM\s+V?(\d+(?:\.\d+)+)"),
}
# Ample for a version query; only a tool that waits on something else takes longer.
_TIMEOUT = 60


@functools.lru_cache(maxsize=None)
def tool_version(tool: str) -> str:
    """The version `tool` reports, "not found" when it is not on PATH, "unknown" when
    it runs but says nothing recognisable."""
    cmd, pattern = _ASK[tool]
    # A fresh HOME and folder: xschem writes ~/.xschem, and none of the tools should
    # read a user's start-up files into a version query.
    with tempfile.TemporaryDirectory(prefix="avid-version-") as home:
        env = dict(os.environ, HOME=home)
        try:
            proc = subprocess.run(cmd, cwd=home, env=env, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, errors="replace",
                                  timeout=_TIMEOUT)
        except FileNotFoundError:
            return NOT_FOUND
        except (OSError, subprocess.TimeoutExpired):
            return UNKNOWN
    m = re.search(pattern, proc.stdout + "\n" + proc.stderr, re.MULTILINE)
    return m.group(1) if m else UNKNOWN


@functools.lru_cache(maxsize=None)
def _klayout_module() -> str:
    try:
        from importlib.metadata import version
        return version("klayout")
    except Exception:
        pass
    try:
        import klayout
        return str(klayout.__version__)
    except Exception:
        return NOT_FOUND


def tool_versions() -> dict[str, str]:
    out = {tool: tool_version(tool) for tool in _ASK}
    out["klayout.db (python)"] = _klayout_module()
    return out


def _git(root: Path, *args: str) -> str | None:
    try:
        proc = subprocess.run(["git", "-C", str(root), *args], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace", timeout=_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return proc.stdout if proc.returncode == 0 else None


UNCOMMITTED = "(with uncommitted changes)"


def git_head(root: Path) -> str | None:
    """Short hash of HEAD under `root`, or None outside a git checkout."""
    head = _git(root, "rev-parse", "--short", "HEAD")
    return head.strip() if head and head.strip() else None


def git_commit(root: Path) -> str:
    """Short hash of HEAD under `root`, marked when the working tree differs from it."""
    head = git_head(root)
    if head is None:
        return NOT_GIT
    status = _git(root, "status", "--porcelain")
    if status is None:
        return NOT_GIT
    return head + (f" {UNCOMMITTED}" if status.strip() else "")


def magic_tech_version(tech: Path) -> str:
    """The `version` line of the `version` section of a Magic tech file."""
    try:
        lines = tech.read_text(errors="replace").splitlines()
    except OSError:
        return UNKNOWN
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["version"]
        elif words[0] == "end":
            break
        elif words[0] == "version" and len(words) > 1:
            return " ".join(words[1:])
    return UNKNOWN


def primitive_commit(kit_root: Path) -> str:
    """Commit of sky130_fd_pr the kit was built from, per the kit's nodeinfo.json."""
    try:
        info = json.loads((kit_root / ".config" / "nodeinfo.json").read_text())
    except (OSError, ValueError):
        return UNKNOWN
    for section in ("primitive", "reference"):
        value = info.get(section, {}) if isinstance(info, dict) else {}
        if isinstance(value, dict) and isinstance(value.get("sky130_fd_pr"), str):
            return value["sky130_fd_pr"]
    return UNKNOWN


def provenance(kit: Kit, root: Path, command: str = "") -> dict:
    """Date (UTC), commit of `root`, the command that made the run, tool versions and kit
    versions, as a plain dict."""
    tech = kit.paths.get("magic_tech", kit.root / "libs.tech" / "magic" / f"{kit.name}.tech")
    return {
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "commit": git_commit(Path(root)),
        "command": command or UNKNOWN,
        "tools": tool_versions(),
        "kit": {
            "name": kit.name,
            "root": str(kit.root),
            "magic_tech": magic_tech_version(tech),
            "sky130_fd_pr": primitive_commit(kit.root),
        },
    }


def provenance_lines(prov: dict) -> list[str]:
    """A markdown list for a datasheet: date, commit, tool versions, kit."""
    tools = prov.get("tools", {})
    kit = prov.get("kit", {})
    return [
        f"- Made: {prov.get('date', UNKNOWN)}",
        f"- Commit: {prov.get('commit', UNKNOWN)}",
        f"- Command: `{prov.get('command', UNKNOWN)}`",
        "- Tools: " + ", ".join(f"{name} {version}" for name, version in tools.items()),
        f"- Kit: {kit.get('name', UNKNOWN)} at {kit.get('root', UNKNOWN)}"
        f" (Magic tech {kit.get('magic_tech', UNKNOWN)}, sky130_fd_pr {kit.get('sky130_fd_pr', UNKNOWN)})",
    ]
