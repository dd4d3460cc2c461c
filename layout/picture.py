"""Pelbuck power stage picture from its GDS."""

# Run with a Python that has the klayout module: python layout/picture.py GDS PNG

import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]

# layers drawn, bottom to top: GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0xB0B0B0),  # n-well
    (65, 20, 0x40A040),  # diffusion
    (65, 44, 0x40A040),  # tap
    (66, 20, 0xD03030),  # poly
    (68, 20, 0x3070E0),  # metal1
    (69, 20, 0xE0A020),  # metal2
    (70, 20, 0x20B0B0),  # metal3
    (71, 20, 0xC04090),  # metal4
    (72, 20, 0x707070),  # metal5
]

print("picture: reading %s" % source)
view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
for layer, datatype, colour in LAYERS:
    properties = lay.LayerProperties()
    properties.source = "%d/%d" % (layer, datatype)
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer < 70 else 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
print("picture: stage is %.1f x %.1f um" % (box.width(), box.height()))
view.save_image(target, 720, int(720 * box.height() / box.width()))
print("picture: wrote %s" % target)
