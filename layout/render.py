"""Writes a PNG of a drawn cell for the datasheet (generated, not drawn by hand)."""
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, largest=900):
    if not Path(gds).is_file():
        sys.exit(f"render: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    scale = largest / max(box.width(), box.height())
    width, height = max(60, int(box.width() * scale)), max(60, int(box.height() * scale))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
