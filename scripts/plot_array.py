# Picture of the drawn array
#
# Usage: $PYTHON_EXE scripts/plot_array.py LAYOUT.gds OUTPUT.png

import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]

# Layers shown with colour and KLayout fill pattern (0 solid, 1 hollow): PolyRes, Metal1 to Metal5
LAYERS = [
    ((128, 0), 0xD07020, 0),
    ((8, 0), 0x3060C0, 1),
    ((10, 0), 0x30A0A0, 1),
    ((30, 0), 0x40A040, 1),
    ((50, 0), 0xA0A020, 1),
    ((67, 0), 0xA050C0, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# Tall array: keep the picture's aspect close to the layout's
box = view.active_cellview().cell.dbbox()
height = 1200
width = max(200, int(height * box.width() / box.height()))
view.save_image(target, width, height)
print(f"plot_array: wrote {target} ({width} x {height})")
