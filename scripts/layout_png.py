# Generates the layout pictures doc/CELL_layout.png from build/layout/CELL.gds.
# Usage: $PYTHON_EXE scripts/layout_png.py CELL [WIDTH_PX], from the project's root,
# with a Python that has the klayout module.
import os
import sys

import klayout.lay as lay

# Implants, markers and cuts make the picture busy and the file large
HIDDEN = {
    (64, 16), (64, 59), (65, 44), (66, 44), (66, 13), (67, 44), (68, 44), (69, 44),
    (70, 44), (71, 44), (79, 20), (81, 4), (93, 44), (94, 20), (95, 20), (235, 4),
}


def save_picture(gds, png, width, hidden, texts=True):
    """Draw a GDS with the kit's layer colours on white, with the given layers hidden."""
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(gds, False)
    view.load_layer_props(layer_file)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")


def main():
    cell = sys.argv[1]
    width = int(sys.argv[2]) if len(sys.argv) > 2 else 560
    save_picture(os.path.join("build", "layout", f"{cell}.gds"), os.path.join("doc", f"{cell}_layout.png"), width, HIDDEN)


if __name__ == "__main__":
    main()
