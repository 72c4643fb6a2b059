"""Whether the project has cut its first release.

Before it, a binding row that is not met is listed and CI goes on; from it on, a miss
fails CI.  The release is recorded in release.yaml, which `make release` writes
only when the not-yet-met list is empty.
"""

from __future__ import annotations

from pathlib import Path

import yaml

RELEASE_FILE = Path(__file__).resolve().parent.parent / "release.yaml"


def released(path: Path = RELEASE_FILE) -> bool:
    if not path.exists():
        return False
    data = yaml.safe_load(path.read_text()) or {}
    return bool(data.get("released", False))
