"""Running the EDA tools: find them, run them in a folder of their own, keep their output.

Several tools exit 0 after a failure (Magic after a Tcl error, netgen on a mismatch,
xschem on a missing symbol), so callers check the files and markers, not only the code.
"""

from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import MissingToolError, ToolError

TOOLS = ("magic", "netgen", "ngspice", "xschem", "klayout")


def available_cores() -> int:
    """The cores this process may use (its CPU affinity, not the machine's count)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # not on Linux
        return os.cpu_count() or 1


def which(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise MissingToolError(f"{tool} is not on PATH: install it or add its folder to PATH")
    return path


def check_tools(tools: tuple[str, ...] = TOOLS) -> dict[str, str]:
    """Path of each tool; one MissingToolError naming every missing tool."""
    missing, found = [], {}
    for t in tools:
        p = shutil.which(t)
        if p is None:
            missing.append(t)
        else:
            found[t] = p
    if missing:
        raise MissingToolError("missing EDA tools: " + ", ".join(missing) + " (not on PATH)")
    return found


@dataclass
class Run:
    cmd: list[str]
    cwd: Path
    returncode: int
    stdout: str
    stderr: str

    @property
    def output(self) -> str:
        return self.stdout + self.stderr


def run(cmd: list[str], cwd: Path, log: str, env: dict[str, str] | None = None,
        stdin_devnull: bool = True, check: bool = True) -> Run:
    """Run `cmd` in `cwd`; write its stdout and stderr to cwd/<log>.log.

    Raises ToolError on a non-zero exit when `check` is set.  A step limit, not a time
    limit, bounds each tool: the tools here all end on their own.
    """
    which(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ)
    if env:
        full_env.update(env)
    proc = subprocess.run(
        cmd, cwd=cwd, env=full_env, text=True, capture_output=True,
        stdin=subprocess.DEVNULL if stdin_devnull else None,
    )
    (cwd / f"{log}.log").write_text(
        f"$ {' '.join(cmd)}\n# rc={proc.returncode}\n--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}\n"
    )
    result = Run(cmd, cwd, proc.returncode, proc.stdout, proc.stderr)
    if check and proc.returncode != 0:
        tail = "\n".join(result.output.strip().splitlines()[-15:])
        raise ToolError(f"{cmd[0]} failed with exit {proc.returncode} in {cwd} (log {log}.log):\n{tail}")
    return result
