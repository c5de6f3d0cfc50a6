import os

import pya

gds = os.environ.get("GDS", "build/gds/x2_core.gds")
png = os.environ.get("PNG", "doc/x2_core_layout.png")
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# keep the drawing layers of the devices and the wiring
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if not node.has_children():
        node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
