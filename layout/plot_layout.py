"""Draw a block's GDS to a PNG: $PYTHON_EXE layout/plot_layout.py GDS PNG [WIDTH HEIGHT]"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
LONGEST_SIDE = 1600

# LAYERS, BOTTOM UP
LAYERS = [
    ("nwell", 64, 20, 0xd8d8f0),
    ("diff", 65, 20, 0x4caf50),
    ("poly", 66, 20, 0xd32f2f),
    ("li1", 67, 20, 0x9575cd),
    ("met1", 68, 20, 0x1e88e5),
    ("met2", 69, 20, 0x2f6fd0),
    ("met3", 70, 20, 0x3fa34d),
    ("capm", 89, 44, 0xe0a020),
    ("met4", 71, 20, 0xc0392b),
]

# IMAGE SIZE FROM THE CELL'S ASPECT
if len(sys.argv) > 4:
    width, height = int(sys.argv[3]), int(sys.argv[4])
else:
    layout = db.Layout()
    layout.read(GDS)
    box = layout.top_cell().dbbox()
    scale = LONGEST_SIDE / max(box.width(), box.height())
    width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))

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
view.save_image(PNG, width, height)
