# Picture of a drawn cell
#
# Usage: $PYTHON_EXE scripts/plot_layout.py LAYOUT.gds OUTPUT.png array|mos width=N|height=N

import sys

import klayout.lay as lay

source, target, kind, size = sys.argv[1:5]

# Layers shown with colour and KLayout fill pattern (0 solid, 1 hollow)
LAYERS = {
    # PolyRes, Metal1 to Metal5
    "array": [
        ((128, 0), 0xD07020, 0),
        ((8, 0), 0x3060C0, 1),
        ((10, 0), 0x30A0A0, 1),
        ((30, 0), 0x40A040, 1),
        ((50, 0), 0xA0A020, 1),
        ((67, 0), 0xA050C0, 1),
    ],
    # NWell, Activ, GatPoly, Metal1 to Metal3, Via2
    "mos": [
        ((31, 0), 0xE0E0A0, 0),
        ((1, 0), 0x40A040, 0),
        ((5, 0), 0xD03030, 0),
        ((8, 0), 0x3060C0, 1),
        ((10, 0), 0x30A0A0, 1),
        ((30, 0), 0xA0A020, 1),
        ((29, 0), 0x303030, 0),
    ],
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS[kind]:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# Keep the picture's aspect close to the layout's, with the given side fixed
box = view.active_cellview().cell.dbbox()
side, pixels = size.split("=")
if side == "width":
    width = int(pixels)
    height = max(100, int(width * box.height() / box.width()))
else:
    height = int(pixels)
    width = max(200, int(height * box.width() / box.height()))
view.save_image(target, width, height)
print(f"plot_layout: wrote {target} ({width} x {height})")
