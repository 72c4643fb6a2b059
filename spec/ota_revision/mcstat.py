import numpy as np, math
from run import *
def mcstats(o):
    """per (temp,vcm): median, P10, min CMRR dB, offset sigma (mV), Gm mean"""
    m={}
    for r in o["mc"]:
        m.setdefault((r["temp"],r["vcm"],r["k"]),{}).update(r)
    g={}
    for (t,v,k),r in m.items():
        g.setdefault((t,v),[]).append(r)
    out={}
    for key,rs in sorted(g.items()):
        c=np.array([20*math.log10(r["gm"]/r["gcm"]) for r in rs])
        off=np.array([r["iout0"]/r["gm"] for r in rs])
        n=len(c); s=np.sort(c); pos=0.1*(n-1); lo=int(math.floor(pos)); p10=s[lo]+(s[min(lo+1,n-1)]-s[lo])*(pos-lo)
        out[key]=dict(n=n,med=float(np.median(c)),p10=float(p10),min=float(s[0]),off_sig_mV=float(np.std(off,ddof=1)*1e3),off_mean_mV=float(np.mean(off)*1e3))
    return out
def show(o,label=""):
    for k,v in mcstats(o).items():
        print(f"{label} {o['job']['corner']:6s} T={k[0]:5g} vcm={k[1]:.2f} n={v['n']} med={v['med']:.1f} p10={v['p10']:.1f} min={v['min']:.1f} off_sig={v['off_sig_mV']:.2f}mV mean={v['off_mean_mV']:.2f}mV")
