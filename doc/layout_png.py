# layout picture of a drawn leaf
#
# Generates doc/CELL.png from build/CELL.gds with KLayout's LayoutView. Run it as
# `klayout -zz -rd cell=CELL -r doc/layout_png.py` after make layout (make layout-png
# runs it for every drawn leaf). The PNG is generated, so edit this script, never the PNG.

import os
import sys

import pya

cell = globals().get("cell", "sampling_core")
gds = f"build/{cell}.gds"
png = f"doc/{cell}.png"

# layers drawn, bottom up: GDS layer, datatype, name, colour
layers = [
    (1, 0, "Activ", 0x00cc00),
    (5, 0, "GatPoly", 0xbf4026),
    (8, 0, "Metal1", 0x3939ff),
    (10, 0, "Metal2", 0xccccd9),
    (30, 0, "Metal3", 0xd80000),
    (50, 0, "Metal4", 0x93e837),
    (67, 0, "Metal5", 0xdcd146),
    (36, 0, "MIM", 0x268c6b),
    (126, 0, "TopMetal1", 0xc8a000),
    (134, 0, "TopMetal2", 0xff8000),
]

# check the input
if not os.path.exists(gds):
    sys.exit(f"layout_png: {gds} is missing, run make layout first")

# load the flattened view with one style for each layer
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, name, colour in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
view.zoom_fit()

# save a small picture, 640 pixels wide, with the cell's own aspect
box = view.cellview(index).layout().top_cell().dbbox()
height = max(160, min(1600, round(640 * box.height() / box.width())))
view.save_image_with_options(png, 640, height, 0, 0, 0, pya.DBox(), False)
print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)")
