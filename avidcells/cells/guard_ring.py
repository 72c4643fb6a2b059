"""Primitive `guard_ring`: a closed tap ring, contacted to metal 1 all round.

A p-tap ring ties the substrate around NMOS devices; an n-tap ring sits in one n-well
that also holds the PMOS devices inside it.  For the 5 V devices the whole ring and
what it encloses are covered by hvi, as the kit's own generator does.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..errors import ParameterError
from ..layout import Canvas

RING_KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class GuardRing:
    kind: str
    inner: kdb.DBox          # inner edge of the tap
    outer: kdb.DBox          # outer edge of the tap (the metal-1 ring has the same edges)
    well: kdb.DBox | None    # n-well of an n-tap ring
    extent: kdb.DBox         # everything the ring draws, markers included

    def side(self, which: str) -> kdb.DBox:
        """The metal-1 strip of one side: 'bottom', 'top', 'left' or 'right'."""
        i, o = self.inner, self.outer
        return {
            "bottom": kdb.DBox(o.left, o.bottom, o.right, i.bottom),
            "top": kdb.DBox(o.left, i.top, o.right, o.top),
            "left": kdb.DBox(o.left, o.bottom, i.left, o.top),
            "right": kdb.DBox(i.right, o.bottom, o.right, o.top),
        }[which]


def _ring(c: Canvas, layer: str, inner: kdb.DBox, outer: kdb.DBox) -> None:
    c.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    c.box(layer, outer.left, inner.top, outer.right, outer.top)
    c.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    c.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def guard_ring(c: Canvas, kind: str, inner: kdb.DBox, hv: bool = True) -> GuardRing:
    """Draw a ring whose tap's inner edge is `inner`; return its edges.

    `hv` covers the ring (and, for an n-tap, its well) with hvi for 5 V devices.
    """
    if kind not in RING_KINDS:
        raise ParameterError(f"guard ring kind must be one of {RING_KINDS}, got {kind!r}")
    r = c.kit.rules
    min_side = 2 * (r.licon + r.licon_space)
    if inner.width() < min_side or inner.height() < min_side:
        raise ParameterError(f"guard ring interior {inner} is smaller than {min_side} um")
    tw = r.tap_width
    outer = inner.enlarged(tw, tw)
    implant = "psdm" if kind == "ptap" else "nsdm"

    _ring(c, "tap", inner, outer)
    e = r.tap_implant_enclosure
    _ring(c, implant, inner.enlarged(-e, -e), outer.enlarged(e, e))
    # li1 and metal 1 follow the tap; contacts stop short of the corners, where the
    # rows of two sides would otherwise come closer than their spacing.
    li_in = (tw - r.li_width) / 2
    _ring(c, "li1", inner.enlarged(li_in, li_in), outer.enlarged(-li_in, -li_in))
    _ring(c, "met1", inner, outer)
    for cut, size, space in (("licon", r.licon, r.licon_space), ("mcon", r.mcon, r.mcon_space)):
        x1, x2 = inner.left + space, inner.right - space
        y1, y2 = inner.bottom + space, inner.top - space
        c.contact_row(cut, size, space, x1, x2, outer.bottom, inner.bottom)
        c.contact_row(cut, size, space, x1, x2, inner.top, outer.top)
        c.contact_row(cut, size, space, outer.left, inner.left, y1, y2)
        c.contact_row(cut, size, space, inner.right, outer.right, y1, y2)

    well = None
    extent = outer.enlarged(e, e)
    if kind == "ntap":
        n = r.nwell_enclosure_mv
        well = c.dbox("nwell", outer.enlarged(n, n))
        extent = well
    if hv:
        hvi = well if well is not None else outer.enlarged(r.hvi_over_tap, r.hvi_over_tap)
        c.dbox("hvi", hvi)
        extent = extent + hvi
    return GuardRing(kind, inner, outer, well, extent)
