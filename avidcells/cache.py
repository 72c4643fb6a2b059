"""Finished steps, kept by the digest of everything they were made from.

A step (a DRC run, an extraction, a bench at one corner and temperature) is worth
running again only when one of its inputs changed: the layout or netlist it reads, its
parameters and conditions, the code that drives it, the kit's files and the tools'
versions.  Each step names those inputs; their digest names its entry:

    <root>/<step>/<digest[:2]>/<digest>/entry.json     inputs, result, file digests
    <root>/<step>/<digest[:2]>/<digest>/files/...      the files the step wrote

An entry is written into a folder of its own and renamed into place whole, entry.json
last inside it, so a reader sees a complete entry or none.  Reading one checks every
file against its digest: a corrupt or half-written entry is removed and the step runs
again; it is never used.

The cache lives in build/cache (make clean removes it), or where $AVID_CACHE says;
AVID_CACHE=off turns it off.
"""

from __future__ import annotations

import functools
import hashlib
import json
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .kit import Kit

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
ENTRY = "entry.json"
# A step's folder may hold waveforms or tool scratch: they are not what later steps or
# a designer read back, and would make the cache as big as the runs.
SKIP_SUFFIXES = (".raw", ".ext", ".mag", ".res.ext", ".sim", ".nodes")
MAX_FILE = 20 * 1024 * 1024


def digest_bytes(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def file_digest(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def netlist_digest(path: Path) -> str:
    """A SPICE netlist's digest without its comment lines: the netlisters write the
    folder they ran in and the date there, which are no part of the circuit."""
    lines = [ln.rstrip() for ln in Path(path).read_text(errors="replace").splitlines()]
    kept = [ln for ln in lines if ln.strip() and not ln.lstrip().startswith("*")]
    return digest_bytes("\n".join(kept).encode())


@functools.lru_cache(maxsize=None)
def code_digest(*modules: str) -> str:
    """Digest of the library's own source files, given as paths under the package
    ('signoff/drc.py', 'cells/') — a folder stands for every .py in it."""
    h = hashlib.sha256()
    for m in modules:
        p = PACKAGE / m
        files = sorted(p.rglob("*.py")) if p.is_dir() else [p]
        for f in files:
            h.update(str(f.relative_to(PACKAGE)).encode())
            h.update(f.read_bytes())
    return h.hexdigest()


@functools.lru_cache(maxsize=None)
def _kit_file(path: str, mtime_ns: int, size: int) -> str:
    return file_digest(Path(path))


def kit_file_digest(kit: Kit, key: str) -> str:
    """Digest of one of the kit's files (a deck, the tech file), read once per process
    and again only when the file changes."""
    p = kit.path(key)
    st = p.stat()
    return _kit_file(str(p), st.st_mtime_ns, st.st_size)


def kit_identity(kit: Kit) -> dict:
    from .provenance import magic_tech_version, primitive_commit
    return {"name": kit.name, "root": str(kit.root), "magic_tech": magic_tech_version(kit.path("magic_tech")),
            "sky130_fd_pr": primitive_commit(kit.root)}


def tools(*names: str) -> dict[str, str]:
    from .provenance import tool_version
    return {n: tool_version(n) for n in names}


def inputs_digest(step: str, inputs: dict) -> str:
    text = json.dumps({"step": step, "inputs": inputs}, sort_keys=True, default=str)
    return digest_bytes(text.encode())


@dataclass(frozen=True)
class Hit:
    """An entry found whole: its result, and its files restored where asked."""

    result: Any
    folder: Path


class Cache:
    def __init__(self, root: Path | None):
        self.root = None if root is None else Path(root).resolve()

    @staticmethod
    def default() -> "Cache":
        where = os.environ.get("AVID_CACHE", "")
        if where.lower() in ("off", "0", "no", "none"):
            return Cache(None)
        return Cache(Path(where) if where else ROOT / "build" / "cache")

    @property
    def enabled(self) -> bool:
        return self.root is not None

    def _entry(self, step: str, digest: str) -> Path:
        return self.root / step / digest[:2] / digest

    def lookup(self, step: str, inputs: dict, restore_to: Path | None = None) -> Hit | None:
        """The step's result if an entry for these inputs is whole; its files copied
        into `restore_to`.  A damaged entry is removed and counts as a miss."""
        if not self.enabled:
            return None
        digest = inputs_digest(step, inputs)
        folder = self._entry(step, digest)
        if not folder.is_dir():
            return None
        try:
            meta = json.loads((folder / ENTRY).read_text())
            if meta.get("digest") != digest:
                raise ValueError("entry names other inputs")
            for rel, want in meta["files"].items():
                if file_digest(folder / "files" / rel) != want:
                    raise ValueError(f"{rel} differs from its digest")
        except (OSError, ValueError, KeyError, TypeError):
            self._remove(folder)
            return None
        if restore_to is not None:
            for rel in meta["files"]:
                dst = Path(restore_to) / rel
                dst.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(folder / "files" / rel, dst)
        return Hit(meta["result"], folder)

    def store(self, step: str, inputs: dict, result: Any, files_from: Path | None = None) -> None:
        """Keep `result` (plain JSON data) and the files under `files_from`."""
        if not self.enabled:
            return
        digest = inputs_digest(step, inputs)
        final = self._entry(step, digest)
        final.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{digest[:8]}-", dir=final.parent))
        try:
            files = {}
            if files_from is not None and Path(files_from).is_dir():
                for src in sorted(Path(files_from).rglob("*")):
                    if not src.is_file() or src.name.endswith(SKIP_SUFFIXES) or src.stat().st_size > MAX_FILE:
                        continue
                    rel = str(src.relative_to(files_from))
                    dst = tmp / "files" / rel
                    dst.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copyfile(src, dst)
                    files[rel] = file_digest(dst)
            meta = {"step": step, "digest": digest, "inputs": inputs, "result": result, "files": files}
            (tmp / ENTRY).write_text(json.dumps(meta, indent=1, sort_keys=True, default=str) + "\n")
            if final.exists():
                # another worker finished the same step first: its entry is as good
                self._remove(tmp)
                return
            os.rename(tmp, final)
        except OSError:
            self._remove(tmp)

    @staticmethod
    def _remove(folder: Path) -> None:
        shutil.rmtree(folder, ignore_errors=True)
