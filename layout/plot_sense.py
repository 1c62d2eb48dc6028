# -----------------------------------------------------------------------------
# plot_sense.py  PNG of the drawn sense cell, from its GDS
# -----------------------------------------------------------------------------

import os
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/sense.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_layout.png"
height = 800

# GDS layer, datatype and colour
layers = [
    (64, 20, "#c8d8ff"),   # n-well
    (65, 20, "#3cb043"),   # diffusion
    (66, 20, "#e03030"),   # poly
    (67, 20, "#8a5a2b"),   # local interconnect
    (68, 20, "#3050e0"),   # metal1
    (69, 20, "#d040d0"),   # metal2
    (70, 20, "#20b0b0"),   # metal3
    (71, 20, "#e0a020"),   # metal4
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0 if layer == 64 else 2
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
width = int(height * box.width() / box.height())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png} ({width} x {height})")
