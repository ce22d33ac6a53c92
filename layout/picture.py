"""Writes doc/core_layout.png, the picture of the drawn core: python3 layout/picture.py CORE.gds OUT.png"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, markers and cuts hide the devices at this scale
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (235, 4)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 760)
