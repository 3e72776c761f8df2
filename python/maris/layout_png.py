"""Small PNG of a drawn cell, for the datasheet and the design notes.

Usage: $PYTHON_EXE -m maris.layout_png build/layout/rnet.gds doc/rnet_layout.png [width]
"""
import os
import sys

import klayout.lay as lay


def render(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * width))


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
