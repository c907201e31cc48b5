# Renders a drawn cell's GDS to a small PNG with the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Implants, markers and boundaries hide the devices, so only wells and conductors are drawn.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
