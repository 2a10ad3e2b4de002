# PNG of the controller's routed block from the OpenROAD flow, for doc/plots (generated, see make flow-plots)
#   klayout -zz -r scripts/plot_flow.py -rd gds=build/flow/results/ihp-sg13g2/azorel_ctrl/base/6_final.gds -rd png=doc/plots/flow_layout.png
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("plot_flow: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"plot_flow: {gds} is missing: run make flow")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"plot_flow: {layers} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Routing and the power grid only: the cells' own layers would cover the wires
shown = {8, 10, 30, 50, 67, 126, 134}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer in shown and props.source_datatype == 0
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 700)
