"""Process-kit facts in one place: layers, the rule values the cells draw to, devices,
and the paths of the kit's decks, set-up and rc files.

Only sky130A is known.  Every other module takes its layers, rules and paths from a
`Kit`; none of them writes a layer number or a rule value of its own.
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

DEFAULT_KIT = "sky130A"


@dataclass(frozen=True)
class Layer:
    """A GDS layer with its drawing, pin and label datatypes."""

    name: str
    layer: int
    datatype: int = 20
    pin: int | None = None
    label: int | None = None

    @property
    def drawing(self) -> tuple[int, int]:
        return (self.layer, self.datatype)

    @property
    def pin_purpose(self) -> tuple[int, int]:
        if self.pin is None:
            raise KitError(f"layer {self.name} has no pin purpose")
        return (self.layer, self.pin)


@dataclass(frozen=True)
class Rules:
    """Rule values (um) the cells draw to.  Names follow the sky130 periphery rules;
    each value is the kit's minimum unless the comment says why it is larger."""

    grid: float = 0.005
    # diffusion and tap
    diff_space_mv: float = 0.30        # difftap.3 is 0.27; Magic's MV diff/tap.15a is 0.30
    diff_row_gap: float = 0.40         # gap between unit devices in a row: MV spacing + 0.10 so a
                                       # 0.15 um slip (planted fault) falls below difftap.3
    tap_width: float = 0.29            # wide enough for a 0.17 licon with 0.06 each side
    diff_tap_space_mv: float = 0.38    # the generator's MV diff-to-tap spacing
    tap_implant_enclosure: float = 0.125   # nsdm/psdm over tap (n/psd.5a)
    implant_space: float = 0.38        # nsdm.2 / psdm.2
    # poly and contacts
    licon: float = 0.17
    licon_space: float = 0.17
    li_width: float = 0.17
    li_space: float = 0.17
    mcon: float = 0.17
    mcon_space: float = 0.19
    met1_mcon_enclosure: float = 0.03
    met1_mcon_enclosure_end: float = 0.06
    # metal 1/2 and via
    met1_width: float = 0.14
    met1_space: float = 0.14
    met1_min_area: float = 0.083
    via: float = 0.15
    via_space: float = 0.17
    via_enclosure: float = 0.055       # met1 and met2 over via, all sides
    via_enclosure_end: float = 0.085   # ... and on two opposite sides
    met2_width: float = 0.14
    met2_space: float = 0.14
    met2_min_area: float = 0.0676
    # wells and HV markers
    nwell_enclosure_mv: float = 0.33   # nwell over MV p-diff and MV n-tap (diff/tap.17, .19)
    nwell_space_hv: float = 2.0        # nwell.8
    hvi_space: float = 0.7
    hvntm_space: float = 0.7
    hvi_over_tap: float = 0.185        # the generator's guard ring: hvi 0.185 past the tap edge
    latchup_tap_distance: float = 15.0 # LU.2/LU.3: diffusion within 15 um of a tap contact's centre
    # The generator's diffusion: a contacted source/drain strip (0.29) between and outside
    # the gates, so a device of nf fingers is nf * (L + 0.29) + 0.29 wide.
    sd_strip: float = 0.29
    # DC electromigration limits: the average current a wire may carry per um of its
    # width (A/um), and a cut per contact (A), at a junction temperature of 90 C.
    # Source: the kit's technology LEF, libs.ref/sky130_fd_sc_hd/techlef/
    # sky130_fd_sc_hd__nom.tlef ("DCCURRENTDENSITY AVERAGE ... Iavg_max at Tj = 90oC";
    # the same file as published at https://github.com/The-OpenROAD-Project/
    # OpenROAD-flow-scripts/blob/master/flow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef):
    # met1 and met2 2.8 mA/um, mcon 0.36 mA and via 0.29 mA per cut.
    em_dc_met1: float = 2.8e-3
    em_dc_met2: float = 2.8e-3
    em_dc_mcon: float = 0.36e-3
    em_dc_via: float = 0.29e-3
    # li1 is not stated in the kit's LEF or documentation that we found.  Taken at
    # met1's current per unit cross-section, scaled by the LEF's thicknesses (li1
    # 0.10 um, met1 0.35 um): 2.8 * 0.10 / 0.35 = 0.8 mA/um.  This is our own
    # conservative estimate, more than 3 times tighter than the least documented
    # per-width value (2.8 mA/um); replace it when the kit states li1's limit.
    em_dc_li1: float = 0.8e-3
    # How far the generator's unit device reaches past its diffusion, for cells that lay
    # out from the diffusion's edges before the device is drawn: above it, npc and poly over
    # the top gate contacts (0.505 for the pfet, 0.46 for the nfet); beside it, the nfet's
    # hvntm/hvi and the pfet's implant 0.185 (a narrow pfet's n-well reaches 0.605, inside
    # the cell's own well).  Read off generated devices of both kinds from W 0.42 to 100,
    # L 0.5 to 20, nf 1 to 4; cells check them against each device they draw.
    generator_above_diff: float = 0.505
    generator_beside_diff: float = 0.185


@dataclass(frozen=True)
class MosDevice:
    """A thick-oxide MOS device of the kit, with the constants the hand analysis uses.

    kp, vth, lambda_l and a_vt are square-law and Pelgrom constants fitted to the kit's
    models at tt, 27 C, 250 nA, L = 16 um (scripts: `make characterize`); they serve
    sizing and the factor-of-2 cross-checks only, never a verdict.
    """

    kind: str                # "nfet" | "pfet"
    cell: str                # the kit's device and gencell name
    wmin: float
    lmin: float
    wmax: float
    lmax: float
    kp: float                # uA/V^2, mu*Cox
    vth: float               # V, magnitude
    lambda_l: float          # um/V: lambda = lambda_l / L
    a_vt: float              # mV*um, from the kit's sw_mm_vth0 mismatch parameter
    diff: str                # layer names the generator draws for this device
    implant: str
    tap_implant: str
    well: str | None         # the well drawn around the device (None: substrate)

    @property
    def polarity(self) -> int:
        return 1 if self.kind == "nfet" else -1


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict[str, Layer]
    rules: Rules
    devices: dict[str, MosDevice]
    corners: tuple[str, ...]
    pex_styles: tuple[str, ...]
    supply_max: float
    paths: dict[str, Path] = field(default_factory=dict)

    def layer(self, name: str) -> Layer:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def device(self, kind: str) -> MosDevice:
        try:
            return self.devices[kind]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"kit {self.name} has no device '{kind}' (known: {known})") from None

    def path(self, key: str) -> Path:
        p = self.paths[key]
        if not p.exists():
            raise KitError(f"kit {self.name}: {key} file {p} is missing")
        return p

    def spice_lib(self, corner: str, mismatch: bool = False) -> tuple[Path, str]:
        """The model library and its section for a process corner."""
        if corner not in self.corners:
            raise KitError(f"kit {self.name} has no corner '{corner}' (known: {', '.join(self.corners)})")
        return self.path("spice_lib"), f"{corner}_mm" if mismatch else corner


def _sky130a(root: Path) -> Kit:
    tech = root / "libs.tech"
    layers = {
        "nwell": Layer("nwell", 64, 20, pin=16, label=5),
        "diff": Layer("diff", 65, 20),
        "tap": Layer("tap", 65, 44),
        "psdm": Layer("psdm", 94, 20),
        "nsdm": Layer("nsdm", 93, 44),
        "poly": Layer("poly", 66, 20, pin=16, label=5),
        "licon": Layer("licon", 66, 44),
        "npc": Layer("npc", 95, 20),
        "li1": Layer("li1", 67, 20, pin=16, label=5),
        "mcon": Layer("mcon", 67, 44),
        "met1": Layer("met1", 68, 20, pin=16, label=5),
        "via": Layer("via", 68, 44),
        "met2": Layer("met2", 69, 20, pin=16, label=5),
        "via2": Layer("via2", 69, 44),
        "met3": Layer("met3", 70, 20, pin=16, label=5),
        "hvi": Layer("hvi", 75, 20),
        "hvntm": Layer("hvntm", 125, 20),
        "boundary": Layer("boundary", 235, 4),
    }
    # The models' bins end at L = 20.2 um: a longer device draws but cannot be simulated.
    common = dict(wmin=0.42, lmin=0.50, wmax=100.0, lmax=20.0)
    devices = {
        "nfet": MosDevice("nfet", "sky130_fd_pr__nfet_g5v0d10v5", kp=70.0, vth=0.77,
                          lambda_l=0.09, a_vt=8.2, diff="diff", implant="nsdm",
                          tap_implant="psdm", well=None, **common),
        "pfet": MosDevice("pfet", "sky130_fd_pr__pfet_g5v0d10v5", kp=27.0, vth=0.95,
                          lambda_l=0.25, a_vt=12.0, diff="diff", implant="psdm",
                          tap_implant="nsdm", well="nwell", **common),
    }
    paths = {
        "magicrc": tech / "magic" / "sky130A.magicrc",
        "magic_tech": tech / "magic" / "sky130A.tech",
        "magic_generator": tech / "magic" / "sky130A.tcl",   # the device generators' Tcl
        "klayout_drc": tech / "klayout" / "drc" / "sky130A_mr.drc",
        "netgen_setup": tech / "netgen" / "sky130A_setup.tcl",
        "xschemrc": tech / "xschem" / "xschemrc",
        "spice_lib": tech / "combined" / "sky130.lib.spice",
        "spinit": tech / "combined" / "spinit",
    }
    return Kit(
        name="sky130A",
        root=root,
        layers=layers,
        rules=Rules(),
        devices=devices,
        corners=("tt", "ss", "ff", "sf", "fs"),
        pex_styles=("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)", "ngspice(hrlc)", "ngspice(lrhc)"),
        supply_max=5.5,
        paths=paths,
    )


_KITS = {"sky130A": _sky130a}


def known_kits() -> tuple[str, ...]:
    return tuple(_KITS)


def load_kit(name: str | None = None, pdk_root: str | os.PathLike | None = None) -> Kit:
    """The kit `name` (default: $PDK, else sky130A) under `pdk_root` (default: $PDK_ROOT).

    Raises KitError naming the unknown kit, the unset PDK_ROOT, or the missing folder.
    """
    name = name or os.environ.get("PDK") or DEFAULT_KIT
    if name not in _KITS:
        raise KitError(f"unknown kit '{name}': this library knows {', '.join(_KITS)}")
    root_env = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root_env:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    root = Path(root_env) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed: {root} does not exist (PDK_ROOT={root_env})")
    kit = _KITS[name](root)
    missing = [f"{k}: {p}" for k, p in kit.paths.items() if not p.exists()]
    if missing:
        raise KitError(f"kit {name} under {root} lacks " + "; ".join(missing))
    return kit
