"""Magic in batch: Python writes the Tcl, Magic runs it, Python checks what came out.

Magic exits 0 after a Tcl error, and with PDK_ROOT unset it quits quietly without its
tech file, so every script is wrapped in a catch that prints a marker and exits 3,
ends by printing a done-marker, and its output files are checked.
"""

from __future__ import annotations

import hashlib
import json
import os
import shutil
import tempfile
from pathlib import Path

from .devices import Mos
from .errors import ToolError
from .kit import Kit
from .tools import run

DONE = "AVID-DONE"
FAIL = "AVID-ERROR"


def tcl_dict(d: dict[str, object]) -> str:
    return "{" + " ".join(f"{k} {v}" for k, v in d.items()) + "}"


def run_magic(kit: Kit, body: str, cwd: Path, log: str, outputs: list[Path] | None = None) -> str:
    """Run a Tcl body in Magic (no display) in `cwd`; return its stdout.

    Raises ToolError naming the Tcl error, a missing done-marker, or a missing output.
    """
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / f"{log}_body.tcl").write_text(body)
    wrapper = (
        f"if {{[catch {{source {log}_body.tcl}} err]}} {{\n"
        f"  puts stdout \"{FAIL}: $err\"\n  quit -noprompt\n}}\n"
        f"puts stdout \"{DONE}\"\nquit -noprompt\n"
    )
    (cwd / f"{log}.tcl").write_text(wrapper)
    env = {"PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    r = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")), f"{log}.tcl"],
            cwd=cwd, log=log, env=env, check=False)
    for line in r.stdout.splitlines():
        if line.startswith(FAIL):
            raise ToolError(f"magic: Tcl error in {cwd / (log + '_body.tcl')}: {line[len(FAIL) + 1:].strip()}")
    if r.returncode != 0 or DONE not in r.stdout:
        tail = "\n".join(r.output.strip().splitlines()[-10:])
        raise ToolError(f"magic did not finish {log} in {cwd} (exit {r.returncode}):\n{tail}")
    for out in outputs or []:
        if not out.exists():
            raise ToolError(f"magic finished {log} but wrote no {out}")
    return r.stdout


def _cache_key(kit: Kit, dev: Mos) -> str:
    # Everything the drawn device depends on: the kit's generator and tech files, Magic's
    # version, the parameters, and this module's Tcl.
    from .cache import code_digest, kit_file_digest, kit_identity, tools
    record = {"kit": kit_identity(kit), "cell": kit.device(dev.kind).cell, "params": dev.generator_params(),
              "generator": kit_file_digest(kit, "magic_generator"), "tech": kit_file_digest(kit, "magic_tech"),
              "tools": tools("magic"), "code": code_digest("magic.py", "devices.py")}
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:16]


def _whole(path: Path) -> bool:
    """A cached device is used only when its record names the GDS's own digest: a GDS cut
    short or written over is generated again."""
    from .cache import file_digest
    try:
        record = json.loads(path.with_suffix(".json").read_text())
        return record.get("sha256") == file_digest(path)
    except (OSError, ValueError, AttributeError):
        return False


def device_tcl(kit: Kit, jobs: list[tuple[Mos, Path]]) -> str:
    """Tcl that draws each device into a cell of its own name and writes its GDS.

    The generator's _check proc clamps bad values with only a message on stderr; the
    script compares its result with the request and stops on any clamp.
    """
    lines = [
        "gds nodatestamp yes",
        "proc avid_device {cell dev params out} {",
        "  load $cell -silent",
        "  box values 0 0 0 0",
        "  set p [dict merge [sky130::${dev}_defaults] $params]",
        "  set c [sky130::${dev}_check $p]",
        "  foreach k {w l nf m} {",
        "    if {[dict get $c $k] != [dict get $p $k]} {",
        "      error \"generator changed $k of $cell from [dict get $p $k] to [dict get $c $k]\"",
        "    }",
        "  }",
        "  sky130::${dev}_draw $c",
        "  property library sky130",
        "  property gencell $dev",
        "  property parameters $c",
        "  gds write $out",
        "}",
    ]
    for dev, out in jobs:
        cell = kit.device(dev.kind).cell
        lines.append(f"avid_device {dev.name} {cell} {tcl_dict(dev.generator_params())} {out}")
    return "\n".join(lines) + "\n"


def generate_devices(kit: Kit, devices: list[Mos], cache: Path) -> dict[Mos, Path]:
    """GDS of each device, from the cache or from one Magic run for all that are missing.

    Cache entries are named <size code>-<digest of kit, generator, Magic, parameters>.gds
    and carry a JSON record beside them with the GDS's own digest, checked on each use.
    """
    cache.mkdir(parents=True, exist_ok=True)
    from .cache import file_digest
    result: dict[Mos, Path] = {}
    todo: list[tuple[Mos, Path]] = []
    for dev in dict.fromkeys(devices):
        path = cache / f"{dev.name}-{_cache_key(kit, dev)}.gds"
        result[dev] = path
        if not _whole(path):
            todo.append((dev, path))
    if not todo:
        return result
    # A fresh folder: Magic's `load` would pick up a same-named .mag left in the cwd.
    work = Path(tempfile.mkdtemp(prefix="magic-dev-", dir=cache))
    try:
        staged = [(dev, work / f"{dev.name}.gds") for dev, _ in todo]
        run_magic(kit, device_tcl(kit, staged), work, "devices", outputs=[p for _, p in staged])
        for (dev, tmp), (_, final) in zip(staged, todo):
            record = {"generator": f"sky130::{kit.device(dev.kind).cell}_draw", "kit": kit.name,
                      "params": dev.generator_params(), "cell": dev.name, "sha256": file_digest(tmp)}
            # the GDS first, its record last: a record always names a whole file
            os.replace(tmp, final)
            meta = final.with_suffix(f".json.{os.getpid()}.tmp")
            meta.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
            os.replace(meta, final.with_suffix(".json"))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return result
