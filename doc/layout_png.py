# ----------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell for the documents
# ----------------------------------------------------------------------

# Run with KLayout's Python ($PYTHON_EXE):
#   layout_png.py build/layout/stage1.gds doc/stage1_layout.png

import os
import sys

import klayout.lay as lay

WIDTH  = 1200
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
