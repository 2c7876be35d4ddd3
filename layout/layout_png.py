"""Write a PNG of a GDS with the kit's KLayout layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH_PX = 1200


def render(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
