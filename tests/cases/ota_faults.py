"""Planted faults of the OTA, written into a copy of its simulation netlist or into its
Table 1 code, and the devices of a netlist flattened to compare two netlists by.

- extractor_opened: the compensation gates (quad devices C and D) cut from the
  extractor's output VC.  They keep their DC through 1e15 ohm, so the operating point
  stands and only the signal path is opened, as a broken via would leave it at 50 Hz.
- tail_doubled: the tail mirrors' multiplicity doubled (1:6 -> 1:12).
- shared_tail: not a fault but the reading of the dissertation's Fig. 14 this design left:
  the compensation pair on the input pair's own tail (both tail mirrors on one node).
- TRANSPOSED: the dissertation's Table 1 with every gm and go swapped, to plant into
  avidcells.hand.ota_sym in place of ad, acm, cmrr and gm_pair.
"""

from __future__ import annotations

import re
from pathlib import Path

from avidcells.netlist import flat_instances, spice_value


def flat_devices(path: Path, top: str) -> list[tuple]:
    """Every kit device under subckt `top`, flattened: (kind, D, G, S, B, W, L, m), W and L
    in um, with the nets of `top` upper-cased (an inner net that is no pin of `top` keeps
    its instance path)."""
    _, leaves = flat_instances(path, top)
    out = []
    for _, nodes, model, params in leaves:
        kind = model.split("__", 1)[1][:4]
        out.append((kind, *(n.upper() for n in nodes), spice_value(params["w"]), spice_value(params["l"]),
                    int(spice_value(params.get("m", "1")))))
    return out


def extractor_opened(netlist: Path, top: str, out: Path) -> Path:
    text = Path(netlist).read_text()
    pattern = re.compile(rf"^(xinput\s+\S+\s+\S+\s+)VC(\s)", re.M | re.I)
    text, n = pattern.subn(r"\1VC_CUT\2", text)
    assert n == 1, "the input quad's VC pin was not found"
    text = re.sub(rf"^(\.subckt\s+{top}\b.*)$", r"\1\nR_cut VC_CUT VC 1e15", text, count=1, flags=re.M | re.I)
    out.write_text(text)
    return out


def shared_tail(netlist: Path, top: str, out: Path) -> Path:
    text = Path(netlist).read_text()
    block = re.search(rf"^\.subckt {top}\b.*?^\.ends", text, re.M | re.S | re.I)
    assert block and "TAIL_CD" in block[0], "the OTA's TAIL_CD was not found"
    out.write_text(text.replace(block[0], block[0].replace("TAIL_CD", "TAIL_AB")))
    return out


def tail_doubled(netlist: Path, top: str, out: Path) -> Path:
    text = Path(netlist).read_text()
    n_total = 0
    for tail in ("tail_ab", "tail_cd"):
        block = re.search(rf"^\.subckt {top}_{tail}\b.*?^\.ends", text, re.M | re.S | re.I)
        assert block, tail
        new, n = re.subn(r"mult=6 m=6", "mult=12 m=12", block[0])
        n_total += n
        text = text.replace(block[0], new)
    assert n_total == 2, "the tail mirrors' 1:6 outputs were not found"
    out.write_text(text)
    return out


# --- Table 1 with gm and go transposed -----------------------------------------------

def _ad_t(gm1, go1, gm3, go3):
    return -go1 / (2 * (gm1 + go3 + gm3))


def _acm_t(gm1, go1, gm3, go3, gob, eext):
    return gob * go1 * eext / (2 * gob * (gm1 + gm3 + go3) + 4 * go1 * (gm3 + go3))


def _cmrr_t(gm1, go1, gm3, go3, gob, eext):
    return (1 + 2 * go1 * (gm3 + go3) / (gob * (gm1 + gm3 + go3))) / eext


def _gm_pair_t(gm1, go1, gm3, go3):
    return go1 * (gm3 + go3) / (gm1 + gm3 + go3)


TRANSPOSED = {"ad": _ad_t, "acm": _acm_t, "cmrr": _cmrr_t, "gm_pair": _gm_pair_t}
