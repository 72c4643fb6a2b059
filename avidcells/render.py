"""A PNG of a layout, drawn in batch with the kit's layer colours."""

from __future__ import annotations

from pathlib import Path

from .kit import load_kit


def layout_png(gds: Path, top: str, png: Path, width: int = 2400) -> Path:
    import klayout.lay as lay   # only here: the rest of the library needs no view

    kit = load_kit()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.name}.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(120, int(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    return png
