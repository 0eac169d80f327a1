import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants and markers hide the devices
hidden = {(93, 44), (94, 20), (86, 20), (95, 20), (66, 13), (81, 4)}
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    item.next()

box = view.active_cellview().layout().top_cell().dbbox()
width = 600
view.zoom_fit()
view.save_image(png, width, round(width * box.height() / box.width()))
