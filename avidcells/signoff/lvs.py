"""Layout versus schematic: Magic extracts the layout, xschem netlists the schematic,
netgen compares them.

netgen exits 0 on a mismatch and prints "Circuits match uniquely." beside property
errors, so the verdict is read from its JSON record by record, and the final result
text of its report is checked as well.
"""

from __future__ import annotations

import json
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..errors import ParameterError, SignoffError, ToolError
from ..kit import Kit
from ..magic import run_magic
from ..netlist import subckt_bodies, subckt_pins
from ..tools import run
from .files import cell_name, fresh_dir, input_file

_MARK = "AVID-LVS"
NO_PIN = "(no matching pin)"
MATCH = "Circuits match uniquely."


def extract_lvs_tcl(gds: Path, top: str, work: Path, out: Path) -> str:
    return f"""gds read {{{gds}}}
if {{[cellname list exists {top}] eq "0"}} {{ error "cell {top} is not in {gds}" }}
load {top}
select top cell
# pins drawn as <layer>/16 shapes with a text become ports on reading; a layout with
# label texts only gets its ports from them here
if {{[port first] < 0}} {{
  port makeall
  puts "{_MARK}-PORTS-MADE"
  if {{[port first] < 0}} {{ error "cell {top} has neither pins nor labels to make ports of" }}
}}
extract path {{{work}}}
extract all
ext2spice lvs
ext2spice -o {{{out}}}
"""


def extract_lvs(kit: Kit, gds: Path, top: str, workdir: Path) -> Path:
    """Extract cell `top` of `gds` for LVS; return workdir/<top>.spice.

    The .ext files stay in workdir/lvs_extract.  Raises ToolError when Magic fails or
    the netlist's .subckt has no pins (netgen would then match nothing by name).
    """
    gds = input_file(gds, "GDS")
    top = cell_name(top, "top cell")
    workdir = Path(workdir).resolve()
    work = fresh_dir(workdir / "lvs_extract")
    out = workdir / f"{top}.spice"
    out.unlink(missing_ok=True)
    run_magic(kit, extract_lvs_tcl(gds, top, work, out), work, "extract_lvs", outputs=[out])
    try:
        pins = subckt_pins(out, top)
    except ParameterError:
        raise ToolError(f"magic wrote {out} without a .subckt {top}") from None
    if not pins:
        raise ToolError(f".subckt {top} in {out} has no pins: draw pins as <layer>/16 shapes with a text")
    return out


def xschem_netlist(kit: Kit, sch: Path, workdir: Path, lvs: bool = True) -> Path:
    """The netlist of schematic `sch` (top level wrapped in a .subckt); workdir/xschem/<name>.spice.

    `lvs` selects the symbols' LVS format (sizes only); without it xschem writes the
    simulation netlist, with the kit symbols' area and perimeter formulas.

    xschem runs with HOME set to an empty folder of the run (it writes ~/.xschem) and
    with the schematic's folder on its symbol path for hierarchical symbols.  Raises
    ToolError on a missing symbol or output, which xschem reports with exit 0.
    """
    sch = input_file(sch, "schematic")
    if sch.suffix != ".sch":
        raise ParameterError(f"schematic {sch} is not an xschem .sch file")
    if any(c in str(sch.parent) for c in "{}\\"):
        raise ParameterError(f"schematic folder {sch.parent} cannot be put on xschem's Tcl path")
    workdir = Path(workdir).resolve()
    out_dir = fresh_dir(workdir / ("xschem" if lvs else "xschem_sim"))
    home = fresh_dir(workdir / ("xschem_home" if lvs else "xschem_sim_home"))
    out = out_dir / f"{sch.stem}.spice"
    tcl = (f"set bespice_listen_port {{}}; set lvs_netlist {int(lvs)}; set top_is_subckt 1; "
           f"append XSCHEM_LIBRARY_PATH {{:{sch.parent}}}")
    env = {"HOME": str(home), "PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    r = run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(kit.path("xschemrc")),
             "--tcl", tcl, "-o", str(out_dir), str(sch)], cwd=out_dir, log="xschem", env=env)
    if not out.is_file():
        raise ToolError(f"xschem wrote no netlist {out} (log {out_dir / 'xschem.log'})")
    text = out.read_text()
    missing = [ln.strip() for ln in (text + r.output).splitlines()
               if "IS MISSING" in ln or "Symbol not found" in ln]
    if missing:
        raise ToolError(f"xschem netlist of {sch} lacks symbols:\n  " + "\n  ".join(dict.fromkeys(missing)))
    return out


@dataclass(frozen=True)
class LvsReport:
    """netgen's verdict on one layout/schematic pair; clean when no problem was found.

    devices and nets are the top cell's counts, layout first: device class -> count.
    """

    layout_cell: str
    sch_cell: str
    problems: list[str]
    devices: tuple[dict[str, int], dict[str, int]]
    nets: tuple[int, int]
    result: str
    report: Path
    records: int = 0
    method: str = ""      # how it was compared, when not by netgen

    @property
    def clean(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        head = f"LVS {self.layout_cell} (layout) vs {self.sch_cell} (schematic):"
        if self.clean:
            n = sum(self.devices[0].values())
            return f"{head} clean, {n} devices, {self.nets[0]} nets" + (f" ({self.method})" if self.method else "")
        return f"{head} {len(self.problems)} problems: " + "; ".join(self.problems)

    def require_clean(self) -> "LvsReport":
        if not self.clean:
            raise SignoffError(self.summary() + f"\n  report: {self.report}")
        return self


def _short(device: str) -> str:
    # "sky130_fd_pr__nfet_g5v0d10v5:M1" -> "M1"; "x/sky130...:0" keeps its instance path
    cls, _, inst = device.rpartition(":")
    path = cls.rpartition("/")[0]
    return f"{path}/{inst}" if path else inst or device


def _property_problems(properties: list) -> list[str]:
    problems = []
    for pair in properties:
        try:
            (ldev, lprops), (sdev, sprops) = pair
        except (TypeError, ValueError):
            problems.append(f"property mismatch: {pair}")
            continue
        lmap = {str(k).lower(): v for k, v in lprops}
        smap = {str(k).lower(): v for k, v in sprops}
        where = _short(sdev) or _short(ldev)
        for key in sorted(lmap.keys() | smap.keys()):
            problems.append(f"property {key}: {lmap.get(key, 'missing')} vs {smap.get(key, 'missing')}"
                            f" on {where} (layout {_short(ldev)})")
    return problems


def _names(side: list) -> list[str]:
    """Net or instance names of one side of a netgen bad-net or bad-element group."""
    names = []
    for entry in side or []:
        if isinstance(entry, list) and entry and isinstance(entry[0], str) and not entry[0].startswith("(no"):
            names.append(_short(entry[0]) if ":" in entry[0] else entry[0])
    return names


def _counter(devices: list) -> Counter[str]:
    return Counter({str(name): int(n) for name, n in devices})


def read_netgen(json_path: Path, out_path: Path, layout_cell: str, sch_cell: str) -> LvsReport:
    """An LvsReport from netgen's -json file and its text report."""
    try:
        records = json.loads(json_path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ToolError(f"netgen JSON {json_path} cannot be read: {e}") from None
    text = out_path.read_text()
    if "Final result:" not in text:
        raise ToolError(f"netgen report {out_path} has no final result")
    result = text.rsplit("Final result:", 1)[1].strip()

    problems: list[str] = []
    named = [r for r in records if isinstance(r, dict) and "name" in r]
    if not named:
        problems.append("netgen compared no cell")
    top = next((r for r in named if [n.lower() for n in r["name"]] == [layout_cell.lower(), sch_cell.lower()]),
               named[-1] if named else None)
    for rec in named:
        where = "" if rec is top else f" in {'/'.join(rec['name'])}"
        for group in rec.get("badnets", []):
            sides = [_names(s) for s in group] if isinstance(group, list) else [[], []]
            sides += [[], []]
            problems.append(f"unmatched nets{where}: layout {sides[0]} vs schematic {sides[1]}")
        for group in rec.get("badelements", []):
            sides = [_names(s) for s in group] if isinstance(group, list) else [[], []]
            sides += [[], []]
            problems.append(f"unmatched devices{where}: layout {sides[0]} vs schematic {sides[1]}")
        if "properties" in rec:
            problems += [p + where for p in _property_problems(rec["properties"])]
        ldev, sdev = (_counter(d) for d in rec.get("devices", [[], []]))
        if ldev != sdev:
            diff = ", ".join(f"{k} {ldev.get(k, 0)} vs {sdev.get(k, 0)}"
                             for k in sorted(ldev.keys() | sdev.keys()) if ldev.get(k, 0) != sdev.get(k, 0))
            problems.append(f"devices {sum(ldev.values())} vs {sum(sdev.values())}{where} ({diff})")
        nets = rec.get("nets", [0, 0])
        if nets[0] != nets[1]:
            problems.append(f"nets {nets[0]} vs {nets[1]}{where}")
        pins = rec.get("pins", [[], []])
        if pins[0] != pins[1] or any(NO_PIN in side for side in pins):
            problems.append(f"pins differ{where}: layout {pins[0]} vs schematic {pins[1]}")
    if MATCH not in result or "Property errors" in result:
        verdict = result.split("\n\n", 1)[0]     # the lines after it list cells
        problems.append("netgen final result: " + " ".join(verdict.split()))

    devices = tuple(dict(_counter(d)) for d in top.get("devices", [[], []])) if top else ({}, {})
    nets = tuple(top.get("nets", [0, 0])) if top else (0, 0)
    return LvsReport(layout_cell=layout_cell, sch_cell=sch_cell, problems=problems,
                     devices=devices, nets=nets, result=result, report=out_path, records=len(named))


def netgen_lvs(kit: Kit, layout_spice: Path, layout_cell: str, sch_spice: Path, sch_cell: str,
               workdir: Path) -> LvsReport:
    """Compare `layout_cell` of `layout_spice` with `sch_cell` of `sch_spice` using the kit's
    netgen set-up; reports go to workdir/netgen/<layout_cell>.out and .json.

    Raises ToolError when netgen writes no report (e.g. a cell is not in its file).
    """
    layout_spice = input_file(layout_spice, "layout netlist")
    sch_spice = input_file(sch_spice, "schematic netlist")
    for p in (layout_spice, sch_spice):
        if any(c.isspace() for c in str(p)):
            raise ParameterError(f"netgen takes 'file cell' as one word list: {p} has a space")
    layout_cell = cell_name(layout_cell, "layout cell")
    sch_cell = cell_name(sch_cell, "schematic cell")
    work = fresh_dir(Path(workdir) / "netgen")
    out = work / f"{layout_cell}.out"
    lay_elements, sch_elements = _elements(layout_spice, layout_cell), _elements(sch_spice, sch_cell)
    if lay_elements == [] and sch_elements == []:
        return deviceless_lvs(layout_spice, layout_cell, sch_spice, sch_cell, out)
    r = run(["netgen", "-batch", "lvs", f"{layout_spice} {layout_cell}", f"{sch_spice} {sch_cell}",
             str(kit.path("netgen_setup")), str(out), "-json"], cwd=work, log="netgen")
    json_path = out.with_suffix(".json")
    if not out.is_file() or not json_path.is_file():
        tail = "\n".join(r.output.strip().splitlines()[-6:])
        raise ToolError(f"netgen wrote no report {out} (log {work / 'netgen.log'}):\n{tail}")
    return read_netgen(json_path, out, layout_cell, sch_cell)


# --- cells without devices ------------------------------------------------------------

DEVICELESS = ("no device on either side, which netgen does not compare (\"has no elements and/or nodes. "
              "Not checked.\"): pins and nets compared from the netlists and Magic's extraction")


def _elements(netlist: Path, cell: str) -> list[list[str]] | None:
    """The element lines of `.subckt cell`; None when the file lacks it (netgen then
    says so in its own words)."""
    body = subckt_bodies(netlist).get(cell.lower())
    return None if body is None else body[1]


def ext_nets(ext: Path) -> tuple[list[set[str]], list[str]]:
    """The nets of Magic's .ext file of one cell, each as the set of names Magic gave
    it (its node's name and `equiv` aliases), and the names of the cell's ports.

    Each `node` record is a net of its own even when two share a name: two pieces
    labelled alike are two nets, which ext2spice would silently join under one name.
    The substrate is a net only when a port shares its name (a p-tap ties it to the
    rail); otherwise it is the unconnected bulk Magic always records."""
    if not ext.is_file():
        raise ToolError(f"Magic's extraction {ext} is missing: a cell without devices is compared from it")
    nodes: list[str] = []
    ports: list[str] = []
    equiv: list[tuple[str, str]] = []
    substrate = None
    for line in ext.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        name = words[1].strip('"')
        if words[0] == "node":
            nodes.append(name)
        elif words[0] == "port":
            ports.append(name)
        elif words[0] == "substrate":
            substrate = name
        elif words[0] == "equiv" and len(words) >= 3:
            equiv.append((name, words[2].strip('"')))
    if substrate is not None and substrate in ports and substrate not in nodes:
        nodes.append(substrate)
    nets = [{n} for n in nodes]
    for x, y in equiv:
        # an alias names the node that already carries the other name
        for net in nets:
            if x in net or y in net:
                net |= {x, y}
    return nets, list(dict.fromkeys(ports))


def deviceless_lvs(layout_spice: Path, layout_cell: str, sch_spice: Path, sch_cell: str, out: Path) -> LvsReport:
    """LVS of a cell without devices (a guard ring, a strap): netgen cannot compare two
    circuits without elements, so the comparison is made here, and it is all LVS can
    say of such a cell.  In the schematic every pin is a net of its own (no device can
    join two); in the layout the nets and ports are Magic's.  Each layout net must carry
    exactly one pin, and the pin names must be the schematic's: a piece that reaches no
    pin, two pins joined, a pin split in two or a pin missing is a problem."""
    sch_pins = subckt_pins(sch_spice, sch_cell)
    nets, lay_pins = ext_nets(Path(layout_spice).parent / "lvs_extract" / f"{layout_cell}.ext")
    problems = []
    if sorted(lay_pins) != sorted(set(sch_pins)):
        problems.append(f"pins differ: layout {sorted(lay_pins)} vs schematic {sorted(set(sch_pins))}")
    known = set(lay_pins) | set(sch_pins)
    for net in nets:
        on = sorted(net & known)
        if not on:
            problems.append(f"layout net {sorted(net)[0]} reaches no pin")
        elif len(on) > 1:
            problems.append(f"pins {', '.join(on)} are one net in the layout and apart in the schematic")
    for pin in sorted(known):
        pieces = sum(1 for net in nets if pin in net)
        if pieces > 1:
            problems.append(f"pin {pin} is {pieces} separate nets in the layout")
    result = ("Circuits match: " if not problems else "Circuits differ: ") + DEVICELESS
    text = [f"Cell {layout_cell} (layout, {layout_spice}) vs {sch_cell} (schematic, {sch_spice})",
            DEVICELESS, f"layout pins {lay_pins}, nets {[sorted(n) for n in nets]}",
            f"schematic pins {sch_pins}, one net each", *problems, "", f"Final result: {result}"]
    Path(out).write_text("\n".join(text) + "\n")
    return LvsReport(layout_cell=layout_cell, sch_cell=sch_cell, problems=problems, devices=({}, {}),
                     nets=(len(nets), len(sch_pins)), result=result, report=Path(out), records=0,
                     method="no devices: pins and nets compared from Magic's extraction, which netgen cannot do")
