"""Command line: `python -m avidcells run|report|release-check`.

  run     build, sign off and simulate the default mirror cells (full or short form),
          write results, the datasheet, and print the verdicts
  report  print sign-off lines, stretch rows and the not-yet-met list of a results folder
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import AvidError
from .flow import (MODES, ROOT, SIGNOFF_KEYS, default_jobs, report, run_mirrors, run_signoff,
                   signoff_failures)
from .kit import load_kit
from .tools import check_tools
from .release import released


def gate_exit(signoff_failed: bool, missing: int, is_released: bool) -> int:
    """A failed sign-off always fails; a binding row not met fails only once released."""
    if signoff_failed:
        return 1
    return 1 if (missing and is_released) else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="avidcells")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="build, sign off and simulate the default cells")
    r.add_argument("--mode", choices=MODES, default="full")
    r.add_argument("--build", type=Path, default=None)
    r.add_argument("--cells", nargs="*", default=None)
    r.add_argument("--jobs", type=int, default=None)
    r.add_argument("--datasheets", type=Path, default=None, help="write datasheets (and PNGs) here")
    p = sub.add_parser("report", help="print the verdicts of a results folder")
    p.add_argument("--results", type=Path, default=ROOT / "build" / "short" / "results")
    sub.add_parser("release-check", help="fail while a binding row is not met")
    st = sub.add_parser("signoff", help="build the default cells and run sign-off steps")
    st.add_argument("steps", nargs="*", choices=["gds", *SIGNOFF_KEYS], default=["gds"])
    st.add_argument("--build", type=Path, default=None)
    st.add_argument("--jobs", type=int, default=None)
    sub.add_parser("check", help="check the EDA tools and the process kit")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "run":
            runs = run_mirrors(args.mode, args.build, args.cells, args.jobs or default_jobs(),
                               datasheet_dir=args.datasheets, images=args.datasheets is not None)
            build = args.build or ROOT / "build" / args.mode
            text, missing = report(build / "results")
            print(text)
            if args.datasheets:
                print((args.datasheets / "mirror.md").read_text())
            bad = [n for n, run in runs.items() if not run.signoff_passed]
            if bad:
                print(f"SIGN-OFF FAILED: {', '.join(bad)}", file=sys.stderr)
            return gate_exit(bool(bad), missing, released())
        if args.cmd == "report":
            text, missing = report(args.results)
            print(text)
            failed = signoff_failures(args.results)
            if failed:
                print("SIGN-OFF FAILED: " + ", ".join(failed), file=sys.stderr)
            if missing and released():
                print("released: every binding row must be met", file=sys.stderr)
            return gate_exit(bool(failed), missing, released())
        if args.cmd == "check":
            for tool, path in check_tools().items():
                print(f"{tool:<8} {path}")
            kit = load_kit()
            print(f"kit      {kit.name} at {kit.root}")
            return 0
        if args.cmd == "signoff":
            steps = tuple(s for s in args.steps if s != "gds")
            runs = run_signoff(steps, "full", args.build, None, args.jobs)
            failed = []
            for name, run in runs.items():
                print(f"{name:<14} gds          {run.gds}")
                for key in steps:
                    s = run.signoff[key]
                    print(f"{name:<14} {key:<12} {'PASS' if s['passed'] else 'FAIL'}  {s['summary']}")
                    if not s["passed"]:
                        failed.append(f"{name} {key}")
            if failed:
                print("SIGN-OFF FAILED: " + ", ".join(failed), file=sys.stderr)
            return gate_exit(bool(failed), 0, False)
        if args.cmd == "release-check":
            text, missing = report(ROOT / "build" / "full" / "results")
            print(text)
            if missing:
                print(f"no release: {missing} binding rows are not met", file=sys.stderr)
                return 1
            return 0
    except AvidError as e:
        print(f"avidcells: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
