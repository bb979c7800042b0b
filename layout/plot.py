# Generates doc/duftank_core_layout.png from the core GDS (make layout-png)
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, with their fill colours
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff", "#81c784"),
    ((66, 20), "poly", "#e57373"),
    ((67, 20), "li", "#b39ddb"),
    ((68, 20), "met1", "#64b5f6"),
    ((69, 20), "met2", "#f06292"),
    ((70, 20), "met3", "#4db6ac"),
    ((89, 44), "capm", "#ffb74d"),
    ((71, 20), "met4", "#9575cd"),
]


def main(gds, png):
    print(f"plot: reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 1 if layer in (71, 89) else 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell and the file small
    box = top.dbbox()
    height = 900
    width = max(300, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"plot: wrote {png}, {width} x {height}, {size // 1024} kB")
    if size > 300 * 1024:
        print("plot: the image is over 300 kB")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot.py LAYOUT.gds OUTPUT.png")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
