#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py : renders a layout to a PNG
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vaslo_slice.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_layout.png"
HEIGHT = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# Drawn layers worth seeing, bottom up; implants and markers stay hidden.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (86, 20), (89, 44)}


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    width = int(HEIGHT * box.width() / box.height())
    view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
