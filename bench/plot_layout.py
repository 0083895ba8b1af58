"""Picture of the routed mamvo_ctrl from the flow's final GDS, drawn with KLayout.

Usage: plot_layout.py GDS LAYER_PROPERTIES PNG
"""
import sys
from pathlib import Path

import klayout.lay as lay

# Pixels a side; the die is square, and a PNG of this size stays well under 300 kB
PIXELS = 900

# Drawn routing metals M2 to M7 (GDS layer, datatype 0) in the kit's colours; M1 inside the cells would hide them
METALS = {20, 30, 40, 50, 60, 70}


def plot(gds, properties, png):
    for path in (gds, properties):
        if not Path(path).exists():
            sys.exit(f"plot_layout: {path} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    if view.active_cellview().layout().top_cell() is None:
        sys.exit(f"plot_layout: {gds} holds no top cell")
    view.load_layer_props(str(properties))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plot(*sys.argv[1:])
