"""candidate parameter sets"""
REF_TAIL = dict(w=24, l=20, p_ref=3, p_tail=6, p_nb=3)
EXT0 = dict(w=0.5, l=20, p=1, p15=2, s=1)
revA = dict(
    tail=REF_TAIL,
    bleed=dict(w=1, l=20, s=4, p_diode=2, p_bleed=3),
    quad=dict(w=1, l=20, p=4, s=2, well="tail"),
    load=dict(w=1, l=20, p=1, s=1, r=3),
    pout=dict(w=1, l=20, p=1, s=1),
    ext=EXT0,
)
CASC_L = dict(w=40, l=2, p_ref=1, p_tail=2, p_nb=1, wb=0.5, lb=20, pb=1, sink_w=0.5, p_sink=1)
revB = dict(
    tail=dict(w=20, l=4, p_ref=1, p_tail=2, p_nb=1, casc=CASC_L),
    bleed=dict(w=1, l=20, s=4, p_diode=2, p_bleed=3),
    quad=dict(w=1, l=20, p=2, s=1, well="tail"),
    load=dict(w=1, l=20, p=1, s=1, r=3),
    pout=dict(w=1, l=20, p=1, s=1),
    ext=EXT0,
)
CASC_C = dict(w=40, l=2, p_ref=1, p_tail=4, p_nb=1, wb=0.5, lb=20, pb=1, sink_w=0.5, sink_s=12, p_sink=1)
revC = dict(
    tail=dict(w=20, l=4, p_ref=1, p_tail=4, p_nb=1, casc=CASC_C),
    bleed=dict(w=0.5, l=20, s=6, p_diode=2, p_bleed=6),
    quad=dict(w=1.2, l=20, p=4, s=1, well="tail"),
    load=dict(w=0.5, l=20, p=2, s=2, r=1.5),
    pout=dict(w=1, l=20, p=1, s=1),
    ext=dict(w=0.5, l=20, p=1, p15=2, s=2),
)
CASC_D = dict(w=40, l=2, p_ref=1, p_tail=5, p_nb=1, wb=0.5, lb=20, pb=1, sink_w=0.5, sink_s=12, p_sink=1)
revD = dict(
    tail=dict(w=20, l=4, p_ref=1, p_tail=5, p_nb=1, casc=CASC_D),
    bleed=dict(w=0.5, l=20, s=6, p_diode=2, p_bleed=4),
    quad=dict(w=1.5, l=20, p=4, s=1, well="tail", cd=dict(w=1.8, l=20, p=1, s=1)),
    dump=dict(p=7, wc=2, lc=4, pc=1),
    load=dict(w=0.5, l=20, p=5, s=2, r=1.2),
    pout=dict(w=1, l=20, p=1, s=2),
    ext=dict(w=0.5, l=20, p=1, p15=2, s=2),
)
# ---- Rev E: tail-current compensation
revE = dict(
    tail=dict(w=20, l=4, cw=40, cl=2, p_ref=1, p_nb=1, p_cd=1, p_ab=5,
              pcb=dict(w=0.8, l=20, p=1, s=1, sink_w=0.5, sink_s=12, p_sink=1)),
    cd=dict(w=1.2, l=20, p=1),            # C, D each at 75 nA (C||D = the 150 nA tail)
    chain=dict(nw=1, nl=20, np=1, ns=3),
    bleed=dict(w=0.5, l=20, s=6, p_diode=2, p_bleed=3),
    quad=dict(w=1.5, l=20, p=4),
    load=dict(w=0.5, l=20, p=5, pout=6, s=2),
    pout=dict(w=1, l=20, p=1, s=2),
    ext=dict(w=0.5, l=20, p=1, p15=2, s=2),
)
revE2 = dict(
    tail=dict(w=10, l=4, cw=20, cl=2, p_ref=4, p_nb=4, p_cd=5, p_ab=20,
              pcb=dict(w=0.8, l=20, p=1, s=1, sink_w=0.5, sink_s=12, p_sink=1)),
    cd=dict(w=1.5, l=20, p=1),            # C, D each at 93.75 nA = A's current density
    chain=dict(nw=1, nl=20, np=1, ns=3),
    bleed=dict(w=0.5, l=20, s=6, p_diode=2, p_bleed=3),
    quad=dict(w=1.5, l=20, p=4),
    load=dict(w=0.5, l=20, p=5, pout=6, s=2),
    pout=dict(w=1, l=20, p=1, s=2),
    ext=dict(w=0.5, l=20, p=1, p15=2, s=2),
)
# E3: always-on main tail (16 of 20 units from PB), chain carries a 4-unit correction over a fixed
# sink at Z (150 nA), NB2 start branch for PC
revE3 = dict(
    tail=dict(w=10, l=4, cw=20, cl=2, p_ref=4, p_nb=4, p_cd=5, p_ab=None, p_main=16, p_corr=4, p_w=1, start=True,
              pcb=dict(w=0.8, l=20, p=1, s=1, sink_w=0.5, sink_s=12, p_sink=1)),
    cd=dict(w=1.5, l=20, p=1),
    chain=dict(nw=0.5, nl=20, np=1, ns=3, fix_p=2),
    bleed=dict(w=0.5, l=20, s=6, p_diode=2, p_bleed=3),
    quad=dict(w=1.5, l=20, p=4),
    load=dict(w=0.5, l=20, p=5, pout=6, s=2),
    pout=dict(w=1, l=20, p=1, s=2),
    ext=dict(w=0.5, l=20, p=1, p15=2, s=2),
)
# E3f: E3 with the PC bias branch shortened (NB2 diode and PC sink W0.5 L20 x3 series instead of x12;
# the sink still mirrors the 37.5 nA start branch 1:1)
import copy as _copy
revE3f = _copy.deepcopy(revE3)
revE3f["tail"]["pcb"]["sink_s"] = 3
