#!/usr/bin/env python3
"""Small driver: write setup.spice for a (netlist, subckt, deck, corner, temps), run ngspice
(taskset -c 4,5, at most 2 at once), parse RES/DEV/MC lines.

Usage as a library:  from run import job, run_all
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"


def subckt_text(netfile: Path, name: str) -> str:
    txt = Path(netfile).read_text()
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", txt, re.S | re.M | re.I)
    if not m:
        raise SystemExit(f"no subckt {name} in {netfile}")
    return m.group(0)


def devices_of(sub: str) -> list[str]:
    devs = []
    for line in sub.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx":
            model = [w for w in t if w.startswith("sky130_fd_pr__")]
            if model:
                devs.append(f"{t[0].lower()}.m{model[0].lower()}")
    return devs


def nomm(sub: str, insts: list[str]) -> str:
    """Turn off the kit mismatch of the named instances: mult huge (m unchanged)."""
    out = []
    for line in sub.splitlines():
        t = line.split()
        if t and t[0] in insts:
            line = re.sub(r"\bmult=\S+", "", line) + " mult=1e12"
        out.append(line)
    return "\n".join(out)


def job(net, sub, deck, corner, temps=(27,), params=None, probes=(), nomm_insts=(), tag=""):
    return dict(net=str(net), sub=sub, deck=deck, corner=corner, temps=list(temps),
                params=dict(params or {}), probes=list(probes), nomm=list(nomm_insts), tag=tag)


def _run(j: dict) -> dict:
    p = dict(vdd=3.3, vcm=1.65, vhold=1.65, iref=150e-9, cl=10e-12, fcm=50, mc_runs=0, seed_base=2000)
    p.update(j["params"])
    vcms = p.pop("vcms", [p["vcm"]])
    sub = subckt_text(HERE / j["net"] if not os.path.isabs(j["net"]) else j["net"], j["sub"])
    if j["nomm"]:
        sub = nomm(sub, j["nomm"])
    key = hashlib.sha1(json.dumps([j, sub], sort_keys=True).encode()).hexdigest()[:10]
    d = HERE / "runs" / f"{j['sub']}_{Path(j['deck']).stem}_{j['corner']}_{key}"
    res_file = d / "res.json"
    if res_file.exists():
        return json.loads(res_file.read_text())
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / "decks" / j["deck"], d / j["deck"])
    shutil.copy(HERE / "decks" / "spinit", d / ".spiceinit")
    devs = devices_of(sub)
    lines = [f'.lib "{LIB}" {j["corner"]}', sub,
             ".subckt bench_dut INP INN OUT IBIAS VDD VSS",
             f"X1 OUT INN INP VSS IBIAS VDD {j['sub']}", ".ends bench_dut", ".control"]
    for i in range(0, len(devs), 6):
        lines.append(f"set devices = ( {'$devices ' if i else ''}{' '.join(devs[i:i+6])} )")
    if not devs:
        lines.append("set devices = ( )")
    lines.append(f"set probes = ( {' '.join(j['probes'])} )")
    lines.append(f"set temps = ( {' '.join(str(t) for t in j['temps'])} )")
    lines.append(f"set vcms = ( {' '.join(str(v) for v in vcms)} )")
    lines.append(".endc")
    plist = " ".join(f"{k}={v}" for k, v in p.items())
    lines.append(f".param {plist}")
    lines.append(".csparam " + " ".join(f"{k}={{{k}}}" for k in p))
    (d / "setup.spice").write_text("\n".join(lines) + "\n")
    t0 = time.time()
    r = subprocess.run(["taskset", "-c", "4,5", "ngspice", "-b", j["deck"]], cwd=d,
                       capture_output=True, text=True)
    (d / "log.txt").write_text(r.stdout + "\n--- stderr\n" + r.stderr)
    out = dict(job=j, dir=str(d), secs=round(time.time() - t0, 1), res=[], dev=[], mc=[])
    for line in r.stdout.splitlines():
        for kind in ("RES", "DEV", "MC"):
            if line.startswith(kind + " "):
                rec = {}
                for kv in line.split()[1:]:
                    if "=" in kv:
                        k, v = kv.split("=", 1)
                        try:
                            rec[k] = float(v)
                        except ValueError:
                            rec[k] = v
                out[kind.lower()].append(rec)
    errs = [l for l in r.stdout.splitlines() + r.stderr.splitlines() if re.search(r"\berror\b", l, re.I)]
    out["errors"] = errs[:10]
    res_file.write_text(json.dumps(out))
    return out


def run_all(jobs: list[dict], workers: int = 2) -> list[dict]:
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(_run, jobs))


def merged(out: dict) -> dict:
    """RES records merged per temperature: {temp: {key: value}}"""
    m: dict = {}
    for rec in out["res"]:
        t = rec.get("temp")
        m.setdefault(t, {}).update({k: v for k, v in rec.items() if k != "temp"})
    return m
