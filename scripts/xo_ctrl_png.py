# Generates doc/xo_ctrl_layout.png from the routed GDS of the flow bench.
# Usage: $PYTHON_EXE scripts/xo_ctrl_png.py GDS PNG [WIDTH_PX], from the project's root.
import os
import sys

import klayout.lay as lay

# implants, wells and markers hide the routing
HIDDEN = {(64, 16), (64, 20), (64, 59), (65, 44), (66, 44), (81, 4), (93, 44), (94, 20), (95, 20), (235, 4)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 560
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(layer_file)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
