"""Checks and one repair on Magic's R+C netlists, before a bench trusts them.

Connectivity.  extresist can leave a device terminal on a resistor node that no longer
reaches its net (`extresist threshold` cuts device nodes off the rail); ngspice then
runs, and the benches report nonsense without failing.  So every R+C netlist is read
back: resistor-joined nodes are collapsed into nets, and the devices' terminal nets are
held against Magic's LVS extraction of the same layout, pins by name and internal nets
by their place among the devices.

Capacitance.  extresist counts each coupling capacitance again, once on each of its two
nets: Magic's ResSimCapacitor (resis/ResReadSim.c; ResReadCapacitor in newer versions)
adds a coupling capacitor's value to the capacitance of both of its nets, "moving the
capacitance to the substrate", and spreads that over the net's resistor nodes, while
ext2spice still writes the coupling capacitor itself from the .ext file.  Measured on the 1:4 NMOS mirror: the
resistor nodes of IREF and of OUT each carry 14.0002 fF to the substrate, exactly the
IREF-OUT coupling capacitor the netlist also holds (total 96.5 fF against 68.5 fF).  The
net's own capacitance to the substrate is the .ext's, which ext2spice lumps on the net's
main node.  `count_coupling_once` takes the substrate part of every net from the C-only
extraction of the same .ext, and `check_capacitance` holds each net's total against it.
"""

from __future__ import annotations

import re
from collections import Counter, defaultdict
from pathlib import Path

from ..errors import ParameterError, ToolError
from ..netlist import flat_instances, spice_value, subckt_bodies

# A net's total capacitance in an R+C netlist may differ from the C-only extraction's
# by this fraction, plus CAP_FLOOR: ext2spice prints 5-6 digits per capacitor and drops
# values under about 1 aF, while a coupling capacitor counted twice moves a net's total
# by tens of per cent (IREF of the NMOS mirror: +34 %, OUT: +108 %).
CAP_TOLERANCE = 0.01
CAP_FLOOR = 1e-17          # F

# Magic names the nodes extresist makes on net N "N.t<k>" (device terminals) and
# "N.n<k>" (the rest).
_SUBNODE = re.compile(r"\.[tn]\d+$")


def net_of(node: str) -> str:
    """The net a node of Magic's R+C netlist belongs to by name: 'IREF.t3' -> 'IREF'."""
    return _SUBNODE.sub("", node)


def _top_body(netlist: Path, top: str) -> tuple[list[str], list[list[str]]]:
    bodies = subckt_bodies(netlist)
    if top.lower() not in bodies:
        raise ToolError(f"{netlist} holds no .subckt {top}")
    return bodies[top.lower()]


# --------------------------------------------------------------------- connectivity

class _Sets:
    def __init__(self) -> None:
        self.parent: dict[str, str] = {}

    def find(self, x: str) -> str:
        self.parent.setdefault(x, x)
        root = x
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[x] != root:
            self.parent[x], x = root, self.parent[x]
        return root

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[ra] = rb


def _device_key(model: str, params: dict[str, str]) -> tuple:
    size = []
    for p in ("w", "l"):
        try:
            size.append(round(spice_value(params[p]), 3) if p in params else None)
        except ParameterError:
            size.append(params[p])
    return (model.lower(), *size)


def _roles(n: int) -> tuple[str, ...]:
    # A MOS device's source and drain are interchangeable: Magic may write them either way.
    return ("sd", "g", "sd", "b") if n == 4 else tuple(f"t{i}" for i in range(n))


Device = tuple[str, tuple, list[str]]          # (instance name, key, terminal nets)


def _refine(sides: list[tuple[list[Device], set[str]]]) -> list[Counter]:
    """Colour every net of both netlists by its place among the devices (pins keep their
    names), the same colours on both sides, and return each side's multiset of devices
    with their terminals coloured.  Equal multisets: the same circuit up to the names of
    internal nets."""
    ids: dict[tuple, int] = {}

    def intern(sig: tuple) -> int:
        return ids.setdefault(sig, len(ids))

    colors = []
    for devices, pins in sides:
        nets = {n for _, _, ts in devices for n in ts}
        colors.append({n: intern(("pin", n) if n in pins else ("net",)) for n in nets})
    rounds = max((len(c) for c in colors), default=0) + 1
    for _ in range(rounds):
        new = []
        for (devices, _), col in zip(sides, colors):
            seen: dict[str, list] = defaultdict(list)
            for _, key, ts in devices:
                roles = _roles(len(ts))
                around = tuple(sorted((r, col[t]) for r, t in zip(roles, ts)))
                for r, t in zip(roles, ts):
                    seen[t].append((key, r, around))
            new.append({n: intern((c, tuple(sorted(seen[n])))) for n, c in col.items()})
        stable = all(len(set(a.values())) == len(set(b.values())) for a, b in zip(colors, new))
        colors = new
        if stable:
            break
    out = []
    for (devices, _), col in zip(sides, colors):
        out.append(Counter((key, tuple(sorted((r, col[t]) for r, t in zip(_roles(len(ts)), ts))))
                           for _, key, ts in devices))
    return out


def _rc_devices(rc: Path, top: str) -> tuple[list[str], list[Device], list[tuple[str, str, str, str]]]:
    """Pins, devices with their terminal nets (resistor-joined nodes collapsed), and the
    terminals cut off their own pin: (device, terminal, node, pin) for a node Magic named
    as part of a pin's net that the resistors do not join to that pin."""
    pins, body = _top_body(rc, top)
    sets = _Sets()
    for words in body:
        if words[0][0].upper() == "R" and len(words) >= 4:
            sets.join(words[1], words[2])
    on_pin: dict[str, str] = {}
    for p in pins:
        other = on_pin.setdefault(sets.find(p), p)
        if other != p:
            raise ToolError(f"R+C netlist {rc}: resistors join pins {other} and {p} into one net")
    _, leaves = flat_instances(rc, top)
    devices: list[Device] = []
    cut: list[tuple[str, str, str, str]] = []
    for name, nodes, model, params in leaves:
        if "/" in name:
            raise ToolError(f"R+C netlist {rc} is not flat: {name} sits in a subcircuit")
        nets = []
        for i, n in enumerate(nodes):
            root = sets.find(n)
            if root in on_pin:
                nets.append(on_pin[root])
                continue
            nets.append("~" + root)      # "~" cannot start a pin name
            if net_of(n) in pins:
                role = "dgsb"[i] if len(nodes) == 4 else str(i)
                cut.append((name, role, n, net_of(n)))
        devices.append((name, _device_key(model, params), nets))
    return pins, devices, cut


def check_connectivity(rc: Path, reference: Path, top: str, added_pins: tuple[str, ...] = ()) -> None:
    """ToolError unless every device of R+C netlist `rc` has its terminals on the nets
    Magic's LVS extraction `reference` (hierarchy allowed) has them on: the same multiset
    of (model, w, l, terminal nets), pins by name, internal nets matched consistently,
    and no two pins joined by resistors.  `added_pins` are pins the extraction may add
    that the LVS netlist lacks (the substrate, for capacitors only)."""
    rc, reference = Path(rc), Path(reference)
    pins, devices, cut = _rc_devices(rc, top)
    if cut:
        name, role, node, pin = cut[0]
        raise ToolError(f"R+C netlist {rc}: {len(cut)} device terminal(s) do not reach their pin through the "
                        f"resistors, first {name} terminal {role} (node {node} of net {pin})")
    ref_pins, leaves = flat_instances(reference, top)
    ref_devices = [(name, _device_key(model, params), nodes) for name, nodes, model, params in leaves]
    if set(pins) - set(added_pins) != set(ref_pins) - set(added_pins):
        raise ToolError(f"R+C netlist {rc} has pins {' '.join(pins)} but Magic's LVS extraction {reference} "
                        f"has {' '.join(ref_pins)}")
    # Pins by name and internal nets as one wildcard first: what differs there can be
    # named device by device.
    coarse = [Counter(_coarse(key, ts, p) for _, key, ts in devs)
              for devs, p in ((devices, set(pins)), (ref_devices, set(ref_pins)))]
    if coarse[0] != coarse[1]:
        extra = coarse[0] - coarse[1]
        name, key, ts = next(d for d in devices if _coarse(d[1], d[2], set(pins)) in extra)
        shown = " ".join(t if t in pins else "(internal)" for t in ts)
        raise ToolError(f"R+C netlist {rc}: {sum(extra.values())} of its {len(devices)} devices have no match in "
                        f"Magic's LVS extraction {reference} ({len(ref_devices)} devices), first {name} "
                        f"{key[0]} w={key[1]} l={key[2]} on {shown}")
    got, want = _refine([(devices, set(pins)), (ref_devices, set(ref_pins))])
    if got != want:
        raise ToolError(f"R+C netlist {rc}: its internal nets join the devices otherwise than in Magic's LVS "
                        f"extraction {reference}")


def _coarse(key: tuple, terminals: list[str], pins: set[str]) -> tuple:
    return key, tuple(sorted((r, t if t in pins else "*") for r, t in zip(_roles(len(terminals)), terminals)))


# --------------------------------------------------------------------- capacitance

def pair_capacitance(netlist: Path, top: str) -> dict[frozenset[str], float]:
    """Capacitance (F) between each pair of nets of `top`, nodes grouped into nets by
    Magic's names; capacitors between two nodes of one net are left out."""
    _, body = _top_body(netlist, top)
    pairs: dict[frozenset[str], float] = defaultdict(float)
    for words in body:
        if words[0][0].upper() != "C" or len(words) < 4:
            continue
        a, b = net_of(words[1]), net_of(words[2])
        if a != b:
            pairs[frozenset((a, b))] += spice_value(words[3])
    return dict(pairs)


def net_capacitance(pairs: dict[frozenset[str], float]) -> dict[str, float]:
    """Each net's total capacitance to all other nets."""
    total: dict[str, float] = defaultdict(float)
    for pair, c in pairs.items():
        for net in pair:
            total[net] += c
    return dict(total)


def check_capacitance(rc: Path, c_only: Path, top: str, tolerance: float = CAP_TOLERANCE) -> None:
    """ToolError unless each net's total capacitance in R+C netlist `rc` is within
    `tolerance` (a fraction, plus CAP_FLOOR) of the C-only extraction `c_only` of the
    same layout and style: more means a coupling capacitor counted twice."""
    got = net_capacitance(pair_capacitance(rc, top))
    want = net_capacitance(pair_capacitance(c_only, top))
    # the net furthest off first, relative to its own capacitance
    for net in sorted(set(got) | set(want),
                      key=lambda n: -abs(got.get(n, 0.0) - want.get(n, 0.0)) / (want.get(n, 0.0) + CAP_FLOOR)):
        g, w = got.get(net, 0.0), want.get(net, 0.0)
        if abs(g - w) <= tolerance * w + CAP_FLOOR:
            continue
        what = "a coupling capacitance is counted twice" if g > w else "capacitance is missing"
        change = f"{(g / w - 1) * 100:+.0f} %" if w else "none expected"
        raise ToolError(f"R+C netlist {rc}: net {net} has {g * 1e15:.4g} fF against {w * 1e15:.4g} fF in the "
                        f"C-only extraction {c_only} ({change}, tolerance {tolerance:.0%}): {what}")


def count_coupling_once(rc: Path, c_only: Path, top: str, substrate: str) -> float:
    """Rewrite R+C netlist `rc` so each net's capacitance to `substrate` is the C-only
    extraction's, as one capacitor on the net's main node; return what was removed (F).

    Magic's R+C netlist holds the net's own substrate capacitance (from the .ext, on the
    main node) plus extresist's copies of the net's coupling capacitors, spread over its
    resistor nodes and partly merged into the main node by ext2spice (see the module
    notes).  On the main node the copies cannot be told apart from the rest, but their
    sum can: it is everything above the C-only value.  Removing them leaves the
    capacitance where Magic's own extraction puts it, which the resistor networks here
    (a few hundred ohms at most) cannot move measurably.  Coupling capacitors between
    two signal nets stay as Magic wrote them, so check_capacitance still compares them
    with the C-only netlist.
    """
    rc = Path(rc)
    want = pair_capacitance(c_only, top)
    had = pair_capacitance(rc, top)
    lines = rc.read_text().splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and ln.split()[1].lower() == top.lower()),
                 None)
    if start is None:
        raise ToolError(f"{rc} holds no .subckt {top}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and
                lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ToolError(f"{rc}: .subckt {top} has no .ends")
    mains: dict[str, str] = {}
    kept: list[str] = []
    skipping = False
    for ln in lines[start + 1:end]:
        words = ln.split()
        if skipping and ln.startswith("+"):
            continue
        skipping = False
        if words and words[0][0].upper() == "C" and len(words) >= 3:
            a, b = net_of(words[1]), net_of(words[2])
            if a != b and substrate in (a, b):
                skipping = True
                continue
        if words and words[0][0].upper() in "RC":
            nodes = words[1:3]
        elif words and words[0][0].upper() == "X":
            nodes = [w for w in words[1:] if "=" not in w][:-1]
        else:
            nodes = []
        for node in nodes:
            net = net_of(node)
            if node == net or net not in mains:
                mains[net] = node
        kept.append(ln)
    mains.setdefault(substrate, substrate)
    added = [f"* substrate capacitance per net from the C-only extraction (extresist's copies of the "
             f"coupling capacitors removed)"]
    for k, (pair, c) in enumerate(sorted(want.items(), key=lambda pc: sorted(pc[0]))):
        if substrate not in pair or c <= 0:
            continue
        (net,) = pair - {substrate}
        added.append(f"Csub{k} {mains.get(net, net)} {mains[substrate]} {c * 1e15:.6g}f")
    rc.write_text("\n".join(lines[:start + 1] + kept + added + lines[end:]) + "\n")
    removed = sum(c for p, c in had.items() if substrate in p) - sum(c for p, c in want.items() if substrate in p)
    return removed
