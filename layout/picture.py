"""Writes the picture of one drawn block: python3 layout/picture.py BLOCK.gds OUT.png [WIDTH HEIGHT]"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 760)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, markers and cuts hide the devices at this scale
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (235, 4), (75, 20), (81, 60)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, width, height)
