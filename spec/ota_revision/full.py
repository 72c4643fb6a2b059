"""full characterization of a candidate at 15 points: nominal, MC (vcm list), noise, startup"""
import sys, json, importlib
from ev import *
net, sub, r = sys.argv[1], sys.argv[2], float(sys.argv[3])
what = sys.argv[4].split(",") if len(sys.argv) > 4 else ["nom", "mc", "startup"]
vcms = [float(x) for x in sys.argv[5].split(",")] if len(sys.argv) > 5 else [1.65, 1.55, 1.75, 1.45, 1.85]
pts = {c: [-40, 27, 100] for c in ["tt", "ss", "ff", "sf", "fs"]}
probes = ["x", "tail_ab", "tail_cd", "vc"]
out = {}
if "nom" in what:
    rows = nominal(net, sub, pts, r, probes)
    show_nominal(rows, probes)
    out["nom"] = rows
if "mc" in what:
    res = mc(net, sub, pts, vcms)
    show_mc(res, sub)
    out["mc"] = {f"{k[0]}|{k[1]}|{k[2]}": v for k, v in res.items()}
if "startup" in what:
    st = startup(net, sub, pts)
    for s in st: print("startup", s)
    out["startup"] = st
json.dump(out, open(f"runs/full_{sub}_{'_'.join(what)}.json", "w"), default=str)
