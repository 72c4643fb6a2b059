"""A PNG of a layout that reads on a page: title, scale bar, pin names and marks.

KLayout draws the layout with the kit's layer colours; matplotlib (Agg) composes it
with the text.  A long thin cell is folded into strips stacked on the page, so a
150 x 6 um row is not squeezed into a line.  Both libraries are imported inside the
functions: the rest of the library runs without a view or a plotting package.
"""

from __future__ import annotations

import io
import math
import threading
from pathlib import Path
from typing import Sequence

from .errors import ToolError
from .kit import Kit
from .layout import pin_texts

# Picture geometry, in output pixels.  1800 px shown at page width (~17 cm) scales
# text by about 0.4, so text is drawn 2.5 times the size it should read at.
WIDTH = 1800
DPI = 100
MARGIN = 40
TITLE_PX = 38
LABEL_PX = 28
SMALL_PX = 25
LABEL_PAD = 6          # inside a label's box
LABEL_GAP = 14         # between two labels in a row
LEADER = 30            # free drop from the nearest label row to the layout
STRIP_GAP = 26
MAX_LAYOUT_PX = 1100   # a squat or tall cell is drawn no taller than this

# Folding: n strips are stacked when that brings the whole picture, label bands
# included, nearest this width:height.
TARGET_ASPECT = 1.5
FRAME_PX = 170         # title and scale bar
BAND_PX = 236          # per strip: its x-range, one row of marks, one row of pins, a gap
OVERLAP = 0.03         # each strip repeats this fraction of its neighbour's range

# Layers that blanket the devices (implants, wells, high-voltage markers, the
# boundary) would hide everything under their stipple; they are drawn as outlines.
_BLANKET_LAYERS = ("hvi", "hvntm", "npc", "boundary")

MATPLOTLIB_LOCK = threading.Lock()   # matplotlib's style state is global: the layout pictures' and the plots'


def strips(bbox_width: float, bbox_height: float, band_px: float = BAND_PX,
           overlap: float = OVERLAP) -> list[tuple[float, float]]:
    """The x-ranges (from the cell's left edge) of the strips a cell is folded into.

    As many strips as bring the picture nearest TARGET_ASPECT, each strip drawn at
    the page's width with `band_px` of labels around it; more strips draw the devices
    larger, so a long row is folded rather than shrunk.  Neighbours overlap by
    `overlap` of a strip's width so a device cut at a seam is seen whole on one side.
    """
    if bbox_width <= 0 or bbox_height <= 0:
        return [(0.0, max(bbox_width, 0.0))]

    def aspect(n: int) -> float:
        span = bbox_width / n * (1 + (2 * overlap if n > 1 else 0))
        img = min(MAX_LAYOUT_PX, (WIDTH - 2 * MARGIN) * bbox_height / span)
        return WIDTH / (FRAME_PX + n * (img + band_px))

    n = 1
    while aspect(n) > TARGET_ASPECT and n < 100:
        n += 1
    if n > 1 and abs(math.log(aspect(n - 1) / TARGET_ASPECT)) < abs(math.log(aspect(n) / TARGET_ASPECT)):
        n -= 1
    step = bbox_width / n
    extra = overlap * step if n > 1 else 0.0
    return [(max(0.0, k * step - extra), min(bbox_width, (k + 1) * step + extra)) for k in range(n)]


def _strip_of(x: float, ranges: list[tuple[float, float]]) -> int:
    # The seam is the middle of an overlap: a point belongs to one strip only.
    for k in range(len(ranges) - 1):
        if x < (ranges[k][1] + ranges[k + 1][0]) / 2:
            return k
    return len(ranges) - 1


def _pack_row(items: list[tuple[float, float]], lo: float, hi: float) -> list[float] | None:
    """Left edges for labels (centre, width), sorted by centre, kept apart and inside
    [lo, hi]; None when they do not fit in one row."""
    lefts: list[float] = []
    edge = lo
    for c, w in items:
        left = max(c - w / 2, edge)
        lefts.append(left)
        edge = left + w + LABEL_GAP
    limit = hi
    for i in range(len(items) - 1, -1, -1):
        w = items[i][1]
        lefts[i] = min(lefts[i], limit - w)
        limit = lefts[i] - LABEL_GAP
    if lefts and lefts[0] < lo:
        return None
    return lefts


def _pack(items: list[tuple[float, float]], lo: float, hi: float) -> list[tuple[int, float]]:
    """(row, left) of each label: as few rows as fit, neighbours in x alternating rows."""
    if not items:
        return []
    order = sorted(range(len(items)), key=lambda i: (items[i][0], i))
    for rows in range(1, len(items) + 1):
        placed: dict[int, tuple[int, float]] = {}
        for r in range(rows):
            idx = order[r::rows]
            lefts = _pack_row([items[i] for i in idx], lo, hi)
            if lefts is None:
                break
            placed.update({i: (r, left) for i, left in zip(idx, lefts)})
        else:
            return [placed[i] for i in range(len(items))]
    # wider than the page even one per row: let them run off the right edge
    return [(r, max(lo, items[i][0] - items[i][1] / 2)) for r, i in enumerate(order)]


def _view(kit: Kit, gds: Path, top: str):
    import klayout.lay as lay

    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as e:
        raise ToolError(f"{gds}: cannot be read as a layout ({str(e).splitlines()[0]})") from None
    cv = view.cellview(0)
    layout = cv.layout()
    if not layout.has_cell(top):
        tops = ", ".join(sorted(layout.cell(i).name for i in layout.each_top_cell())) or "none"
        raise ToolError(f"{gds} has no cell '{top}' (top cells: {tops})")
    cv.set_cell_name(top)
    lyp = kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.name}.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"),
                       ("grid-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(key, value)

    blanket = set(_BLANKET_LAYERS)
    for dev in kit.devices.values():
        blanket |= {dev.implant, dev.tap_implant} | ({dev.well} if dev.well else set())
    outline = {kit.layers[n].drawing for n in blanket if n in kit.layers}
    # Label-purpose texts and boxes repeat the pins the picture names itself.
    hidden = {(lay_.layer, lay_.label) for lay_ in kit.layers.values() if lay_.label is not None}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        if key in outline:
            props.dither_pattern = 1     # KLayout's "hollow"
            props.width = 2
        if key in hidden:
            props.visible = False
        it.next()
    return view, layout, layout.cell(top)


def _nice_length(target: float) -> float:
    exp = math.floor(math.log10(target))
    best = 10.0 ** exp
    for m in (1, 2, 5, 10):
        if m * 10.0 ** exp <= target:
            best = m * 10.0 ** exp
    return best


def _fmt_um(v: float) -> str:
    return f"{v:.1f}".replace("-0.0", "0.0")


def layout_png(kit: Kit, gds: Path, top: str, png: Path, title: str,
               marks: Sequence[tuple[float, float, str]] = ()) -> Path:
    """Draw cell `top` of `gds` into `png`; return `png`.

    `marks` are (x_um, y_um, text) in the top cell's coordinates, each named by a label
    above the layout with a leader to the point.  Pin texts are read from the GDS and
    named below the layout with an arrow.  Raises ToolError naming the file when it
    cannot be read or lacks `top`.
    """
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise ToolError(f"{gds}: no such layout file")
    with MATPLOTLIB_LOCK:
        return _render(kit, gds, top, png, title, list(marks))


def _render(kit: Kit, gds: Path, top: str, png: Path, title: str,
            marks: list[tuple[float, float, str]]) -> Path:
    import klayout.db as kdb
    from matplotlib import patheffects, style
    from matplotlib.backends.backend_agg import FigureCanvasAgg, RendererAgg
    from matplotlib.figure import Figure
    from matplotlib.font_manager import FontProperties
    from matplotlib.image import imread
    from matplotlib.patches import Rectangle

    view, layout, cell = _view(kit, gds, top)
    pins = pin_texts(kit, layout, cell)
    box = cell.dbbox()
    if box.empty():
        raise ToolError(f"{gds}: cell '{top}' is empty")

    row_h = LABEL_PX * 1.25 + 2 * LABEL_PAD + 8
    band = SMALL_PX * 1.6 + STRIP_GAP + (row_h + LEADER) * ((1 if marks else 0) + (1 if pins else 0))
    ranges = strips(box.width(), box.height(), band)
    folded = len(ranges) > 1
    # a margin in proportion to the strip's shorter side: a thin row keeps its height
    pad = 0.06 * min(box.height(), max(b - a for a, b in ranges))
    spans = [(box.left + a - pad, box.left + b + pad) for a, b in ranges]
    y_lo, y_hi = box.bottom - pad, box.top + pad
    avail = WIDTH - 2 * MARGIN
    scale = min(avail / max(b - a for a, b in spans), MAX_LAYOUT_PX / (y_hi - y_lo))  # px per um
    img_h = max(1, round((y_hi - y_lo) * scale))

    def font(px: float, bold: bool = False) -> FontProperties:
        return FontProperties(family="DejaVu Sans", size=px * 72 / DPI,
                              weight="bold" if bold else "normal")

    f_label, f_small = font(LABEL_PX), font(SMALL_PX)
    measure = RendererAgg(WIDTH, 100, DPI)

    def text_w(s: str, f: FontProperties) -> float:
        return measure.get_text_width_height_descent(s, f, ismath=False)[0]

    # Each strip's labels, packed into rows inside the strip's pixel width.
    per_strip = []
    for k, (x1, x2) in enumerate(spans):
        img_w = max(1, round((x2 - x1) * scale))
        left = MARGIN + (avail - img_w) / 2 if not folded else MARGIN

        def to_px(x: float, y: float, x1: float = x1, left: float = left) -> tuple[float, float]:
            return left + (x - x1) * scale, (y_hi - y) * scale

        mk = [(to_px(x, y), str(t)) for x, y, t in marks if _strip_of(x - box.left, ranges) == k]
        pn = [(to_px(p.x, p.y), f"{p.name} ({p.layer})") for p in pins if _strip_of(p.x - box.left, ranges) == k]
        lo, hi = MARGIN / 2, WIDTH - MARGIN / 2
        mk_rows = _pack([(xy[0], text_w(t, f_label) + 2 * LABEL_PAD) for xy, t in mk], lo, hi)
        pn_rows = _pack([(xy[0], text_w(t, f_label) + 2 * LABEL_PAD) for xy, t in pn], lo, hi)
        per_strip.append(dict(x1=x1, x2=x2, left=left, img_w=img_w, mk=mk, pn=pn,
                              mk_rows=mk_rows, pn_rows=pn_rows))

    # Each strip is as tall as its own labels need: a strip without pins takes no band.
    head_h = SMALL_PX * 1.6 if folded else 0
    for s in per_strip:
        n_mk = max((r for r, _ in s["mk_rows"]), default=-1) + 1
        n_pn = max((r for r, _ in s["pn_rows"]), default=-1) + 1
        s["mk_band"] = n_mk * row_h + LEADER if n_mk else 10
        s["pn_band"] = n_pn * row_h + LEADER if n_pn else 10

    title_size = TITLE_PX
    while title_size > 14 and text_w(title, font(title_size, True)) > WIDTH - 2 * MARGIN:
        title_size -= 1
    f_title = font(title_size, True)
    y = MARGIN / 2 + title_size * 1.3 + 12
    for s in per_strip:
        s["top"] = y
        y += head_h + s["mk_band"] + img_h + s["pn_band"] + STRIP_GAP
    bar_y = y + 10
    height = round(bar_y + SMALL_PX * 2.5 + MARGIN / 2)

    def strip_pixels(x1: float, img_w: int):
        target = kdb.DBox(x1, y_lo, x1 + img_w / scale, y_lo + img_h / scale)
        buf = view.get_pixels_with_options(img_w, img_h, 0, 1, 0, target)
        return imread(io.BytesIO(buf.to_png_data()), format="png")

    with style.context("default"):
        fig = Figure(figsize=(WIDTH / DPI, height / DPI), dpi=DPI, facecolor="white")
        FigureCanvasAgg(fig)
        ax = fig.add_axes((0, 0, 1, 1))
        ax.set_xlim(0, WIDTH)
        ax.set_ylim(height, 0)
        ax.set_axis_off()
        halo = [patheffects.withStroke(linewidth=4, foreground="white")]

        ax.text(MARGIN, MARGIN / 2, title, fontproperties=f_title, va="top", ha="left")
        for k, s in enumerate(per_strip):
            t = s["top"]
            if folded:
                ax.text(s["left"], t, f"x {_fmt_um(s['x1'])} to {_fmt_um(s['x2'])} um  (part {k + 1} of {len(spans)})",
                        fontproperties=f_small, color="0.35", va="top", ha="left")
            img_top = t + head_h + s["mk_band"]
            ax.imshow(strip_pixels(s["x1"], s["img_w"]), interpolation="nearest", aspect="auto",
                      extent=(s["left"], s["left"] + s["img_w"], img_top + img_h, img_top))
            ax.add_patch(Rectangle((s["left"], img_top), s["img_w"], img_h,
                                                      fill=False, lw=1, ec="0.6"))
            # Marks go above the layout and pins below, so the two never compete for room;
            # labels sit over the lines so a leader from a far row never crosses a name.
            for ((px, py), text), (row, left) in zip(s["mk"], s["mk_rows"]):
                w = text_w(text, f_label) + 2 * LABEL_PAD
                ly = img_top - LEADER - row * row_h
                ax.plot([left + w / 2, px], [ly, img_top + py], color="black", lw=1.5,
                        path_effects=halo, solid_capstyle="butt", zorder=3)
                ax.plot([px], [img_top + py], marker="o", ms=9, mfc="white", mec="black", mew=2, zorder=4)
                ax.text(left + w / 2, ly - LABEL_PAD, text, fontproperties=f_label, ha="center", va="bottom", zorder=5,
                        bbox=dict(boxstyle=f"round,pad={LABEL_PAD / LABEL_PX:.3f}", fc="white", ec="0.2", lw=1.2))
            for ((px, py), text), (row, left) in zip(s["pn"], s["pn_rows"]):
                w = text_w(text, f_label) + 2 * LABEL_PAD
                ly = img_top + img_h + LEADER + row * row_h
                ax.annotate("", xy=(px, img_top + py), xytext=(left + w / 2, ly),
                            arrowprops=dict(arrowstyle="-|>", color="black", lw=1.8, mutation_scale=18,
                                            shrinkA=0, shrinkB=0, path_effects=halo), zorder=3)
                ax.text(left + w / 2, ly + LABEL_PAD, text, fontproperties=f_label, ha="center", va="top", zorder=5,
                        bbox=dict(boxstyle=f"square,pad={LABEL_PAD / LABEL_PX:.3f}", fc="#fff3b0", ec="0.2", lw=1.2))

        length = _nice_length((avail / 6) / scale)
        bar_px = length * scale
        bx = WIDTH - MARGIN - bar_px
        ax.add_patch(Rectangle((bx, bar_y), bar_px, 8, color="black", lw=0))
        ax.text(bx + bar_px / 2, bar_y + 14, f"{length:g} um", fontproperties=f_small, ha="center", va="top")
        legend = "; ".join(k for k, there in (("yellow: pins (layer)", pins), ("white: marks", marks)) if there)
        if legend:
            ax.text(MARGIN, bar_y + 14, legend, fontproperties=f_small, color="0.35", ha="left", va="top")

        png.parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(png, dpi=DPI, facecolor="white", metadata={"Software": None},
                    pil_kwargs={"optimize": True})
    return png
