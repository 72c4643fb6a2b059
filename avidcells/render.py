"""A PNG of a layout, drawn in batch with the kit's layer colours."""

from __future__ import annotations

from pathlib import Path

from .kit import load_kit


def layout_png(gds: Path, top: str, png: Path, width: int = 1600) -> Path:
    import klayout.lay as lay   # only here: the rest of the library needs no view

    kit = load_kit()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.name}.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)) + 40)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
