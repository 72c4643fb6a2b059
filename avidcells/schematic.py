"""Writing xschem schematics: the pieces every cell's schematic is made of.

Each cell writes its own schematic and symbol from its checked parameters (so layout
and schematic cannot drift apart); the file header, a kit device placed with its size,
a net label and a port are written here once.
"""

from __future__ import annotations

from .devices import Mos

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def device(unit: Mos, name: str, x: int, y: int, mult: int) -> str:
    """A g5v0d10v5 device of the kit's symbols at (x, y): W is the total of its fingers,
    `mult` copies in parallel; the geometry formulas are xschem's own, for simulation."""
    model = "nfet_g5v0d10v5" if unit.kind == "nfet" else "pfet_g5v0d10v5"
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={unit.l:g}\nW={unit.w * unit.nf:g}\n"
            f"nf={unit.nf}\nmult={mult * unit.m}\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            f"pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            f"as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}\n")


def label(x: int, y: int, net: str, k: int, rot: int = 0) -> str:
    """A net label on a pin of a placed device."""
    return f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{k} sig_type=std_logic lab={net}}}\n"


def of_devices(unit: Mos, rail: str, rows: list[tuple[str, int, dict[str, str]]], pins: tuple[str, ...]) -> str:
    """A schematic of devices of one size in a row: each (name, mult, {G, D, S: net}),
    bulks on `rail`, then the ports `pins` in the subcircuit's order."""
    # Pin offsets of the kit's g5v0d10v5 symbols: gate left, bulk right, and the drain
    # on top for the NMOS but at the bottom for the PMOS.
    d_y, s_y = (-30, 30) if unit.kind == "nfet" else (30, -30)
    text = HEADER
    k = 0
    for i, (name, mult, nets) in enumerate(rows):
        x, y = 200 * i, 0
        text += device(unit, name, x, y, mult)
        for pin, (dx, dy) in (("D", (20, d_y)), ("G", (-20, 0)), ("S", (20, s_y)), ("B", (20, 0))):
            net = rail if pin == "B" else nets[pin]
            text += label(x + dx, y + dy, net, k, rot=2 if pin == "G" else 0)
            k += 1
    for j, pin in enumerate(pins):
        text += f"C {{iopin.sym}} {-200} {-60 + 40 * j} 0 0 {{name=p{j + 1} lab={pin}}}\n"
    return text
