"""Sign-off of a cell: DRC with KLayout and Magic, LVS with Magic + netgen, the geometry
and matching read from the GDS, RC extraction.

Each function works inside a run folder it is given and keeps its tool's files in a
sub-folder of it, so LVS extraction, RC extraction and DRC of one cell never read each
other's .ext files.  Give each worker its own run folder.
"""

from .drc import DrcReport, klayout_drc, magic_drc
from .extract import extract_rc, style_code
from .lvs import LvsReport, extract_lvs, netgen_lvs, xschem_netlist
from ..errors import SignoffError

# The steps a layout must pass, in the order reports print them: the checks, then the
# extraction that the post-layout benches run on.
CHECKS = ("drc_klayout", "drc_magic", "lvs", "geometry", "matching")
SIGNOFF_KEYS = CHECKS + ("pex",)

__all__ = [
    "CHECKS", "SIGNOFF_KEYS",
    "DrcReport", "LvsReport", "SignoffError", "extract_lvs", "extract_rc", "klayout_drc",
    "magic_drc", "netgen_lvs", "style_code", "xschem_netlist",
]
