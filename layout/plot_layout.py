"""Draw the CDAC array's GDS to a PNG: $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]"""
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_array_layout.png"

# LAYERS, BOTTOM UP
LAYERS = [
    ("met2", 69, 20, 0x2f6fd0),
    ("met3", 70, 20, 0x3fa34d),
    ("capm", 89, 44, 0xe0a020),
    ("met4", 71, 20, 0xc0392b),
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.name = name
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 640)
