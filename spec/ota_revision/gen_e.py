#!/usr/bin/env python3
"""Rev E family: tail-current compensation.

The compensation pair C, D (gates on the extractor's VC, in an n-well on their own tail node)
sits on a scaled copy of the input pair's tail (1 unit of the cascoded tail cell, TAIL_CD moves
-vcm); its current, which rises by gob1*vcm, is mirrored (NMOS 1:1, then PMOS 1:N, both
cascoded on the PMOS side) into the input pair's tail node TAIL_AB, whose own cascoded source
(the same N units) loses N*gob1*vcm: the input pair's tail current no longer moves with the
common mode, so no common-mode current reaches the input devices and nothing is left for their
gm mismatch to split.  C and D drain into one node Z, so their mismatch sets neither the offset
nor the CMRR, and they add no noise to the signal path.

twin: C, D gates on INN/INP (the library's twin convention: the compensation devices on the
inputs instead of on VC), no extractor.
"""
from __future__ import annotations

import re

from gen import Net, P, N


def build(prm: dict, compensated: bool = True, twin_mode: str = "inputs") -> Net:
    q = prm
    n = Net()
    VDD, VSS = "VDD", "VSS"
    t = q["tail"]          # unit cell: top w,l ; cascode cw, cl ; unit current = Iref / p_ref
    b = q["bleed"]
    # reference, wide-swing cascoded: MR -> NR -> MRC -> PB(=IBIAS)
    n.dev("MR", "p", "NR", "PB", VDD, VDD, t["w"], t["l"], t["p_ref"], 1, group="bias")
    n.dev("MRC", "p", "PB", "PC", "NR", VDD, t["cw"], t["cl"], t["p_ref"], 1, group="bias")
    # NB: PMOS (cascoded) from PB into NMOS diode
    n.dev("MNBP", "p", "NNBP", "PB", VDD, VDD, t["w"], t["l"], t["p_nb"], 1, group="bias")
    n.dev("MNBC", "p", "NB", "PC", "NNBP", VDD, t["cw"], t["cl"], t["p_nb"], 1, group="bias")
    n.dev("MNB", "n", "NB", "NB", VSS, VSS, b["w"], b["l"], b["p_diode"], b.get("s", 1), group="bias")
    # PC: PMOS diode fed by an NMOS sink.  start=True: the sink's gate NB2 comes from a plain
    # (uncascoded) PMOS branch on PB, so PC cannot sit at VDD with every cascode off.
    c = t["pcb"]
    n.dev("MPC", "p", "PC", "PC", VDD, VDD, c["w"], c["l"], c.get("p", 1), c.get("s", 1), group="bias")
    if t.get("start"):
        n.dev("MNB2P", "p", "NB2", "PB", VDD, VDD, t["w"], t["l"], 1, 1, group="bias")
        n.dev("MNB2", "n", "NB2", "NB2", VSS, VSS, c["sink_w"], b["l"], 1, c["sink_s"], group="bias")
        n.dev("MPCN", "n", "PC", "NB2", VSS, VSS, c["sink_w"], b["l"], 1, c["sink_s"], group="bias")
    else:
        n.dev("MPCN", "n", "PC", "NB", VSS, VSS, c["sink_w"], b["l"], c.get("p_sink", 1), c["sink_s"], group="bias")
    # compensation tail: p_cd units from PB
    n.dev("MTCD", "p", "NTCD", "PB", VDD, VDD, t["w"], t["l"], t["p_cd"], 1, group="tails")
    n.dev("MCCD", "p", "TAIL_CD", "PC", "NTCD", VDD, t["cw"], t["cl"], t["p_cd"], 1, group="tails")
    cd = q["cd"]
    gc, gd = ("VC", "VC")
    if not compensated:
        gc, gd = {"inputs": ("INN", "INP"), "vss": ("VSS", "VSS")}[twin_mode]
    n.dev("C", "p", "Z", gc, "TAIL_CD", "TAIL_CD", cd["w"], cd["l"], cd["p"], 1, group="quadcd")
    n.dev("D", "p", "Z", gd, "TAIL_CD", "TAIL_CD", cd["w"], cd["l"], cd["p"], 1, group="quadcd")
    # chain: Z (NMOS diode) -> 1:1 -> W (PMOS diode through cascode) -> 1:N -> TAIL_AB
    ch = q["chain"]
    n.dev("MN1", "n", "Z", "Z", VSS, VSS, ch["nw"], ch["nl"], ch["np"], ch.get("ns", 1), group="chain")
    n.dev("MN2", "n", "W", "Z", VSS, VSS, ch["nw"], ch["nl"], ch["np"], ch.get("ns", 1), group="chain")
    pw = t.get("p_w", t["p_cd"])
    pcorr = t.get("p_corr", t["p_ab"])
    n.dev("MP1T", "p", "NP1", "W", VDD, VDD, t["w"], t["l"], pw, 1, group="chain")
    n.dev("MP1C", "p", "W", "PC", "NP1", VDD, t["cw"], t["cl"], pw, 1, group="chain")
    n.dev("MP2T", "p", "NP2", "W", VDD, VDD, t["w"], t["l"], pcorr, 1, group="tails")
    n.dev("MP2C", "p", "TAIL_AB", "PC", "NP2", VDD, t["cw"], t["cl"], pcorr, 1, group="tails")
    if t.get("p_main"):
        # the always-on part of the input tail, straight from PB: the OTA stays alive when the
        # compensation branch starves (input CM far off), and the chain carries only a correction
        n.dev("MTAB", "p", "NTAB", "PB", VDD, VDD, t["w"], t["l"], t["p_main"], 1, group="tails")
        n.dev("MCAB", "p", "TAIL_AB", "PC", "NTAB", VDD, t["cw"], t["cl"], t["p_main"], 1, group="tails")
    if ch.get("fix_p"):
        # fixed sink at Z: the chain mirrors only the CD tail current above it
        n.dev("MFIX", "n", "Z", "NB", VSS, VSS, b["w"], b["l"], ch["fix_p"], b.get("s", 1), group="chain")
    # input pair, own n-well on TAIL_AB
    qd = q["quad"]
    n.dev("A", "p", "X", "INN", "TAIL_AB", "TAIL_AB", qd["w"], qd["l"], qd["p"], 1, group="quad")
    n.dev("B", "p", "Y", "INP", "TAIL_AB", "TAIL_AB", qd["w"], qd["l"], qd["p"], 1, group="quad")
    # bleeders
    if b.get("p_bleed"):
        n.dev("MBLX", "n", "X", "NB", VSS, VSS, b["w"], b["l"], b["p_bleed"], b.get("s", 1), group="bleed")
        n.dev("MBLY", "n", "Y", "NB", VSS, VSS, b["w"], b["l"], b["p_bleed"], b.get("s", 1), group="bleed")
    ld = q["load"]
    n.dev("L3", "n", "X", "X", VSS, VSS, ld["w"], ld["l"], ld["p"], ld.get("s", 1), group="loads")
    n.dev("L4", "n", "Y", "Y", VSS, VSS, ld["w"], ld["l"], ld["p"], ld.get("s", 1), group="loads")
    n.dev("L9", "n", "X2", "X", VSS, VSS, ld["w"], ld["l"], ld["pout"], ld.get("s", 1), group="outn")
    n.dev("L10", "n", "OUT", "Y", VSS, VSS, ld["w"], ld["l"], ld["pout"], ld.get("s", 1), group="outn")
    po = q["pout"]
    n.dev("P11", "p", "X2", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
    n.dev("P12", "p", "OUT", "X2", VDD, VDD, po["w"], po["l"], po["p"], po.get("s", 1), group="outp")
    if compensated:
        e = q["ext"]
        n.dev("E13", "p", "VC", "INP", VDD, VDD, e["w"], e["l"], e.get("p", 1), e.get("s", 1), group="ext")
        n.dev("E14", "p", "VC", "INN", VDD, VDD, e["w"], e["l"], e.get("p", 1), e.get("s", 1), group="ext")
        n.dev("E15", "p", VSS, VSS, "VC", "VC", e["w"], e["l"], e.get("p15", 2), e.get("s", 1), group="ext", body="stack")
    return n


def subckt(name, prm, compensated=True, twin_mode="inputs"):
    n = build(prm, compensated, twin_mode)
    body = "\n".join(re.sub(r"(?<=\s)PB(?=\s|$)", "IBIAS", l) for l in n.lines)
    return f".subckt {name} OUT INN INP VSS IBIAS VDD\n{body}\n.ends {name}\n", n


def write(path, name, prm, twin_mode="inputs"):
    comp, nc = subckt(name, prm, True)
    twin, nt = subckt(name + "_twin", prm, False, twin_mode)
    twin2, _ = subckt(name + "_twinvss", prm, False, "vss")
    with open(path, "w") as f:
        f.write(f"* generated by gen_e.py: {name}\n* params: {prm}\n")
        f.write("* <name>: compensated; <name>_twin: C, D gates on INN/INP (library convention), no extractor;\n")
        f.write("* <name>_twinvss: C, D gates on VSS (the compensation path carries no common mode), no extractor\n")
        f.write(comp + "\n" + twin + "\n" + twin2)
    return dict(area_comp=nc.area, area_twin=nt.area, groups=nc.groups, groups_twin=nt.groups)
