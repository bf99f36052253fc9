"""Layout picture of a drawn cell."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers worth showing: metals, MIM and resistor marks above the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (36, 0), (31, 0), (128, 0)}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # Hide the implant, marker and text layers
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    # Fit the picture to the cell's outline
    outline = layout.top_cell().dbbox()
    height = int(width * outline.height() / outline.width())
    view.resize(width, height)
    view.zoom_box(outline.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height} pixels)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    plot(sys.argv[1], sys.argv[2])
