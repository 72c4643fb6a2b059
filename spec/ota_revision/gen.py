#!/usr/bin/env python3
"""Netlist generator for the revised symmetric OTA (compensated and twin) from a parameter dict.

Devices: only sky130_fd_pr__pfet_g5v0d10v5 / nfet_g5v0d10v5, L <= 20 um per device; a longer
device is a series stack of s equal devices (each its own kit instance, so each draws its own
mismatch), p parallel units per stack element (m = mult = p).

Nets: IBIAS = PB (PMOS reference gate). Pins OUT INN INP VSS IBIAS VDD (the benches map by name).
"""
from __future__ import annotations

P = "sky130_fd_pr__pfet_g5v0d10v5"
N = "sky130_fd_pr__nfet_g5v0d10v5"


class Net:
    def __init__(self):
        self.lines: list[str] = []
        self.area = 0.0
        self.groups: dict[str, list[str]] = {}

    def dev(self, name, kind, d, g, s, b, w, l, p=1, ns=1, group=None, body="fixed"):
        """A (p parallel) x (ns series) stack from s (source end) to d (drain end).
        body: 'fixed' -> every element's bulk on b; 'source' -> each element's bulk on its own
        source (own well per element, PMOS only); 'stack' -> all elements' bulk on the stack's
        source s (one well for the stack)."""
        model = P if kind == "p" else N
        assert l <= 20.0 + 1e-9, f"{name}: L {l} > 20"
        nodes = [d] + [f"{name}_n{k}" for k in range(1, ns)] + [s]
        for k in range(ns):
            dd, ss = nodes[k], nodes[k + 1]
            bb = {"fixed": b, "source": ss, "stack": s}[body]
            inst = f"X{name}" if ns == 1 else f"X{name}_{k}"
            pm = f" mult={p} m={p}" if p != 1 else ""
            self.lines.append(f"{inst} {dd} {g} {ss} {bb} {model} W={w:g} L={l:g}{pm}")
            self.area += w * l * p
            self.groups.setdefault(group or name, []).append(inst)


def build(name: str, prm: dict, compensated: bool = True) -> Net:
    q = prm
    n = Net()
    VDD, VSS = "VDD", "VSS"
    # ---- reference: IBIAS sinks Iref out of PB.  PMOS reference diode MR (unit: tail unit)
    t = q["tail"]
    casc = t.get("casc")
    if casc:
        # wide-swing cascode mirror: MR (gate PB) -> NR -> MRC (gate PC) -> PB (diode through the cascode)
        n.dev("MR", "p", "NR", "PB", VDD, VDD, t["w"], t["l"], t["p_ref"], t.get("s", 1), group="bias")
        n.dev("MRC", "p", "PB", "PC", "NR", VDD if not casc.get("body_src") else "NR", casc["w"], casc["l"], casc["p_ref"], casc.get("s", 1), group="bias")
    else:
        n.dev("MR", "p", "PB", "PB", VDD, VDD, t["w"], t["l"], t["p_ref"], t.get("s", 1), group="bias")
    # tails
    for tl in ("AB", "CD"):
        if t.get("ideal"):
            n.lines.append(f"IT{tl} VDD TAIL_{tl} DC {t['ideal']}")
        elif casc:
            n.dev(f"MT{tl}", "p", f"NT{tl}", "PB", VDD, VDD, t["w"], t["l"], t["p_tail"], t.get("s", 1), group="tails")
            n.dev(f"MC{tl}", "p", f"TAIL_{tl}", "PC", f"NT{tl}", VDD if not casc.get("body_src") else f"NT{tl}",
                  casc["w"], casc["l"], casc["p_tail"], casc.get("s", 1), group="tails")
        else:
            n.dev(f"MT{tl}", "p", f"TAIL_{tl}", "PB", VDD, VDD, t["w"], t["l"], t["p_tail"], t.get("s", 1), group="tails")
    # NMOS bias: PMOS mirror from PB into the NMOS diode NB (current = p_nb/p_ref Iref)
    b = q["bleed"]
    if casc:
        n.dev("MNBP", "p", "NNBP", "PB", VDD, VDD, t["w"], t["l"], t["p_nb"], t.get("s", 1), group="bias")
        n.dev("MNBC", "p", "NB", "PC", "NNBP", VDD if not casc.get("body_src") else "NNBP", casc["w"], casc["l"], casc["p_nb"], casc.get("s", 1), group="bias")
    else:
        n.dev("MNBP", "p", "NB", "PB", VDD, VDD, t["w"], t["l"], t["p_nb"], t.get("s", 1), group="bias")
    n.dev("MNB", "n", "NB", "NB", VSS, VSS, b["w"], b["l"], b["p_diode"], b.get("s", 1), group="bias")
    if casc:
        # cascode gate bias: PMOS diode MPC (VDD -> PC) fed by an NMOS sink from NB
        n.dev("MPC", "p", "PC", "PC", VDD, VDD, casc["wb"], casc["lb"], casc["pb"], casc.get("sb", 1), group="bias")
        n.dev("MPCN", "n", "PC", "NB", VSS, VSS, casc.get("sink_w", b["w"]), b["l"], casc.get("p_sink", 1), casc.get("sink_s", b.get("s", 1)), group="bias")
    # bleeders (NMOS, gate NB) out of X and Y
    if b.get("p_bleed", 0):
        n.dev("MBLX", "n", "X", "NB", VSS, VSS, b["w"], b["l"], b["p_bleed"], b.get("s", 1), group="bleed")
        n.dev("MBLY", "n", "Y", "NB", VSS, VSS, b["w"], b["l"], b["p_bleed"], b.get("s", 1), group="bleed")
    # input quad
    qd = q["quad"]
    wellmode = qd.get("well", "vdd")   # 'vdd' | 'tail' (each pair in its own n-well tied to its tail)
    gc, gd = ("VC", "VC") if compensated else ("INN", "INP")
    qc = qd.get("casc")
    for nm, d, g, tl in (("A", "X", "INN", "AB"), ("B", "Y", "INP", "AB"), ("C", "X", gc, "CD"), ("D", "Y", gd, "CD")):
        s = f"TAIL_{tl}"
        if qc:
            # composite: the input (stack) drains into a wide cascode whose gate is the same input
            # gate: the input device's Vsd no longer moves with the common mode
            cb = s if wellmode != "vdd" else VDD
            n.dev(nm + "K", "p", d, g, f"{nm}_D", cb, qc["w"], qc["l"], qc.get("p", 1), 1, group="quadcasc")
            d = f"{nm}_D"
        dq = qd.get("cd", qd) if nm in ("C", "D") else qd
        grp = "quad" if nm in ("A", "B") else "quadcd"
        if wellmode == "vdd":
            n.dev(nm, "p", d, g, s, VDD, dq["w"], dq["l"], dq["p"], dq.get("s", 1), group=grp)
        else:
            n.dev(nm, "p", d, g, s, s, dq["w"], dq["l"], dq["p"], dq.get("s", 1), group=grp, body="stack")
    dm = q.get("dump")
    if dm:
        # cascoded NMOS sink from TAIL_CD: the CD tail stays a copy of the AB tail (same current, same
        # output conductance), the compensation pair carries only what the sink leaves
        n.dev("MDC", "n", "TAIL_CD", dm.get("gate_c", "PC"), "NDMP", VSS, dm["wc"], dm["lc"], dm.get("pc", 1), 1, group="dump")
        n.dev("MDB", "n", "NDMP", "NB", VSS, VSS, b["w"], b["l"], dm["p"], b.get("s", 1), group="dump")
    # loads and output mirrors (NMOS), optional NMOS cascodes on the output branches
    ld = q["load"]
    r = ld["r"]
    n.dev("L3", "n", "X", "X", VSS, VSS, ld["w"], ld["l"], ld["p"], ld.get("s", 1), group="loads")
    n.dev("L4", "n", "Y", "Y", VSS, VSS, ld["w"], ld["l"], ld["p"], ld.get("s", 1), group="loads")
    oc = q.get("outcasc")
    dx2, dout = ("X2C", "OUTC") if oc else ("X2", "OUT")
    n.dev("L9", "n", dx2, "X", VSS, VSS, ld["w"], ld["l"], ld["p"] * r, ld.get("s", 1), group="outn")
    n.dev("L10", "n", dout, "Y", VSS, VSS, ld["w"], ld["l"], ld["p"] * r, ld.get("s", 1), group="outn")
    po = q["pout"]
    if oc:
        n.dev("NC9", "n", "X2", "NCB", "X2C", VSS, oc["wn"], oc["ln"], oc["pn"], 1, group="outcasc")
        n.dev("NC10", "n", "OUTP", "NCB", "OUTC", VSS, oc["wn"], oc["ln"], oc["pn"], 1, group="outcasc")
        # NMOS cascode bias NCB: NMOS diode stack fed from VDD through PMOS mirror of PB? -> use a PMOS
        # mirror branch (PB) into an NMOS diode of small W/L
        n.dev("MNCP", "p", "NNCP", "PB", VDD, VDD, t["w"], t["l"], oc["p_src"], t.get("s", 1), group="bias")
        n.dev("MNCPC", "p", "NCB", "PC", "NNCP", VDD, casc["w"], casc["l"], oc["p_src"], casc.get("s", 1), group="bias") if casc else None
        n.dev("MNCB", "n", "NCB", "NCB", VSS, VSS, oc["wb"], oc["lb"], oc["pb"], oc.get("sb", 1), group="bias")
        # PMOS output mirror with cascode: P11 diode through its cascode (X2 side)
        n.dev("P11", "p", "X2P", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
        n.dev("PC11", "p", "X2", "PCB", "X2P", VDD, oc["wp"], oc["lp"], oc["pp"], 1, group="outcasc")
        n.dev("P12", "p", "OUTPP", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
        n.dev("PC12", "p", "OUT", "PCB", "OUTPP", VDD, oc["wp"], oc["lp"], oc["pp"], 1, group="outcasc")
        # join: NMOS cascode drain OUTP is OUT
        n.lines = [l.replace(" OUTP ", " OUT ") for l in n.lines]
        # PMOS cascode bias PCB: PMOS diode from VDD, sunk by NMOS from NB
        n.dev("MPCB", "p", "PCB", "PCB", VDD, VDD, oc["wpb"], oc["lpb"], oc["ppb"], oc.get("spb", 1), group="bias")
        n.dev("MPCBN", "n", "PCB", "NB", VSS, VSS, b["w"], b["l"], oc["p_sinkp"], b.get("s", 1), group="bias")
    else:
        n.dev("P11", "p", "X2", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
        n.dev("P12", "p", "OUT", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
    # extractor
    if compensated:
        e = q["ext"]
        n.dev("E13", "p", "VC", "INP", VDD, VDD, e["w"], e["l"], e.get("p", 1), e.get("s", 1), group="ext")
        n.dev("E14", "p", "VC", "INN", VDD, VDD, e["w"], e["l"], e.get("p", 1), e.get("s", 1), group="ext")
        n.dev("E15", "p", VSS, VSS, "VC", "VC", e["w"], e["l"], e.get("p15", 2), e.get("s", 1), group="ext", body="stack")
    return n


def subckt(name: str, prm: dict, compensated: bool = True) -> tuple[str, Net]:
    n = build(name, prm, compensated)
    text = f".subckt {name} OUT INN INP VSS IBIAS VDD\n"
    import re
    body = "\n".join(re.sub(r"(?<=\s)PB(?=\s|$)", "IBIAS", l) for l in n.lines)
    text += body + f"\n.ends {name}\n"
    return text, n


def write(path: str, name: str, prm: dict) -> dict:
    comp, nc = subckt(name, prm, True)
    twin, nt = subckt(name + "_twin", prm, False)
    with open(path, "w") as f:
        f.write(f"* generated by gen.py: {name}\n* params: {prm}\n")
        f.write(comp + "\n" + twin)
    return dict(area_comp=nc.area, area_twin=nt.area, groups=nc.groups, groups_twin=nt.groups)
