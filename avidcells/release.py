"""Whether the project has cut its first release, and whether a run may cut one.

Before the first release, an item of the not-yet-met list is printed and CI goes on;
from it on, any item fails CI.  The release is recorded in release.yaml, which `make
release` writes only when the list is empty.  The file must exist and say `released:
true` or `released: false`: a missing, unreadable or unclear file is an error, never
"not released".

A release is cut only from the results of a full run made from HEAD with a clean
tree, as the results themselves record it (provenance.py takes the commit when the
run starts).
"""

from __future__ import annotations

from pathlib import Path

import yaml

from .errors import ParameterError
from .provenance import UNCOMMITTED, git_head

RELEASE_FILE = Path(__file__).resolve().parent.parent / "release.yaml"


def released(path: Path = RELEASE_FILE) -> bool:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise ParameterError(f"{path}: the release state cannot be read ({e.strerror or e}); "
                             f"it must exist and say released: true or false") from None
    except yaml.YAMLError as e:
        raise ParameterError(f"{path}: does not parse as YAML ({str(e).splitlines()[0]})") from None
    value = data.get("released") if isinstance(data, dict) else None
    if not isinstance(value, bool):
        raise ParameterError(f"{path}: released: must be true or false, got {value!r}")
    return value


def full_run_of_head(results: dict[str, dict], root: Path) -> tuple[bool, str]:
    """Whether every result is of a full run made from HEAD with a clean tree, and what
    was found, in words."""
    head = git_head(root)
    found = set()
    problems = []
    for name, d in results.items():
        prov = d.get("provenance") or {}
        commit, mode = str(prov.get("commit", "unknown")), d.get("mode", "unknown")
        found.add(f"a {mode} run of {commit} ({prov.get('date', 'unknown date')})")
        if mode != "full":
            problems.append(f"{name} is from a {mode} run")
        if UNCOMMITTED in commit:
            problems.append(f"{name} was made from a tree with uncommitted changes")
        elif head is None or commit != head:
            problems.append(f"{name} was made from {commit}, HEAD is {head or 'unknown'}")
    words = "found " + "; ".join(sorted(found))
    if problems:
        return False, words + ": " + "; ".join(problems[:4]) + (f"; and {len(problems) - 4} more" if len(problems) > 4 else "")
    return True, words + f": a full run of HEAD ({head}) with a clean tree"
