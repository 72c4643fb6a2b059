#!/usr/bin/env python3
"""Evaluate a candidate: nominal figures, MC, noise breakdown, startup.

python3 ev.py NETFILE SUB [--pts tt:27,sf:-40] [--mc sf:-40,tt:27] [--vcms 1.65,1.45,1.85]
              [--nb tt:27] [--startup tt:27] [--twin] [--r 3]
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from collections import defaultdict

from mcstat import mcstats
from run import job, merged, run_all

UT = lambda T: 1.380649e-23 * (T + 273.15) / 1.602176634e-19


def ic_of(gmid, T):
    root = 2 / (1.3 * UT(T) * gmid) - 1
    return (root * root - 1) / 4 if root > 1 else 0.0


def parse_pts(s):
    out = defaultdict(list)
    for item in s.split(","):
        c, t = item.split(":")
        out[c].append(float(t))
    return out


def nominal(net, sub, pts, r, probes, vcm=1.65, extra=None):
    jobs = [job(net, sub, "nom.spice", c, ts, params=dict(vcm=vcm, vhold=vcm, **(extra or {})), probes=probes) for c, ts in pts.items()]
    rows = []
    for o in run_all(jobs):
        if o["errors"]:
            print("ERRORS", o["job"]["corner"], o["errors"][:3])
        m = merged(o)
        devs = defaultdict(dict)
        for d in o["dev"]:
            devs[d["temp"]][d["dev"].split(".")[0]] = d
        for t, v in m.items():
            dd = devs[t]
            ia = dd.get("xa_0", dd.get("xa", {})).get("id", float("nan"))
            gm1 = v["gm"] / r
            gmid = gm1 / ia if ia else float("nan")
            worst = min(((d["marg"], k) for k, d in dd.items() if not re.search(r"_[1-9]\d*$", k)), default=(0, ""))
            rows.append(dict(corner=o["job"]["corner"], temp=t, ic=ic_of(gmid, t), worst_marg=worst, **v))
    return rows


def show_nominal(rows, probes):
    for v in sorted(rows, key=lambda x: (x["corner"], x["temp"])):
        tails = " ".join(f"{p}={v.get('v_'+p, float('nan')):.3f}" for p in probes)
        print(f"{v['corner']:3s} {v['temp']:5.0f} idd={v['idd']*1e6:.3f}uA gm={v['gm']*1e6:.3f}uS adm={v['adm_dc']:.1f}dB "
              f"cmrr={v['cmrr']:.1f} psrr={v['psrr']:.1f} ugf={v['ugf']/1e3:.1f}k pm={v['pm']:.1f} vn={v['vn_in']*1e6:.2f}uV "
              f"IC={v['ic']:.1f} vout={v['vout_buf']:.3f} {tails} minmarg={v['worst_marg'][0]:.3f}({v['worst_marg'][1]})")


def mc(net, sub, pts, vcms, nomm=()):
    jobs = [job(net, sub, "mc.spice", c + "_mm", ts, params=dict(mc_runs=40, vcms=vcms), nomm_insts=list(nomm)) for c, ts in pts.items()]
    res = {}
    for o in run_all(jobs):
        if o["errors"]:
            print("ERRORS", o["job"]["corner"], o["errors"][:3])
        for k, v in mcstats(o).items():
            res[(o["job"]["corner"].replace("_mm", ""),) + k] = v
    return res


def show_mc(res, label=""):
    for k, v in sorted(res.items()):
        print(f"{label} MC {k[0]:3s} {k[1]:5.0f} vcm={k[2]:.2f} med={v['med']:.1f} p10={v['p10']:.1f} min={v['min']:.1f} "
              f"off_sig={v['off_sig_mV']:.2f}mV off_mean={v['off_mean_mV']:.2f}mV")


def noise_bd(net, sub, corner, temp, groups_by_inst=None):
    o = run_all([job(net, sub, "noisebd.spice", corner, [temp])])[0]
    txt = open(o["dir"] + "/nbout.txt").read()
    vals = {}
    for l in txt.splitlines():
        mm = re.match(r"\s*(\S+)\s*=\s*(\S+)", l)
        if mm:
            try:
                vals[mm.group(1)] = float(mm.group(2))
            except ValueError:
                pass
    grp = defaultdict(float)
    for k, v in vals.items():
        if k.startswith("onoise_") and k != "onoise_total":
            mm = re.search(r"x1\.(x[^.]+)", k)
            inst = mm.group(1) if mm else k
            g = (groups_by_inst or {}).get(inst, re.sub(r"_\d+$", "", inst))
            grp[g] += v ** 2
    s = sum(grp.values())
    vin = vals["inoise_total"]
    return vin, {g: v / s for g, v in sorted(grp.items(), key=lambda x: -x[1])}


def startup(net, sub, pts):
    jobs = [job(net, sub, "startup.spice", c, ts) for c, ts in pts.items()]
    out = []
    for o in run_all(jobs):
        if o["errors"]:
            print("ERRORS", o["job"]["corner"], o["errors"][:3])
        by_t = defaultdict(list)
        for r in o["res"]:
            by_t[r["temp"]].append(r)
        for t, rs in by_t.items():
            finals = [r["vout"] for r in rs]
            unsettled = [r["run"] for r in rs if abs(r["vout"] - r["vlate"]) > 0.01]
            spread = max(finals) - min(finals)
            out.append((o["job"]["corner"], t, len(rs), spread, min(finals), max(finals), unsettled))
    return out


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("net")
    ap.add_argument("sub")
    ap.add_argument("--pts", default="")
    ap.add_argument("--mc", default="")
    ap.add_argument("--vcms", default="1.65")
    ap.add_argument("--nb", default="")
    ap.add_argument("--startup", default="")
    ap.add_argument("--r", type=float, default=3)
    ap.add_argument("--vcm", type=float, default=1.65)
    ap.add_argument("--probes", default="x,tail_ab,tail_cd,vc")
    ap.add_argument("--nomm", default="")
    a = ap.parse_args()
    probes = [p for p in a.probes.split(",") if p]
    if a.pts:
        show_nominal(nominal(a.net, a.sub, parse_pts(a.pts), a.r, probes, a.vcm), probes)
    if a.mc:
        show_mc(mc(a.net, a.sub, parse_pts(a.mc), [float(x) for x in a.vcms.split(",")], [x for x in a.nomm.split(",") if x]), a.sub)
    if a.nb:
        for item in a.nb.split(","):
            c, t = item.split(":")
            vin, g = noise_bd(a.net, a.sub, c, float(t))
            print(f"noise {c} {t}: {vin*1e6:.2f} uVrms; " + ", ".join(f"{k} {100*v:.1f}%" for k, v in g.items() if v > 0.005))
    if a.startup:
        for r in startup(a.net, a.sub, parse_pts(a.startup)):
            print("startup", r)
