# PNG of a layout with the kit's layer colours, for doc/plots
#   klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/sampler.gds -rd png=doc/plots/sampler_layout.png
#   optional: -rd layers=8,10,30 (GDS layers shown, datatype 0; default all) -rd size=800x600
import os
import sys

import pya


# KLayout exits 0 on sys.exit with a message, so a failure writes its message and exits 1 itself
def fail(message):
    sys.stderr.write(f"plot_layout: {message}\n")
    sys.exit(1)


gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"{gds} is missing: run make layout or make flow")

try:
    width, height = (int(n) for n in globals().get("size", "800x600").split("x"))
    shown = {int(n) for n in globals()["layers"].split(",")} if globals().get("layers") else None
except ValueError:
    fail("size is WIDTHxHEIGHT and layers a list of GDS layer numbers")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    fail(f"{properties} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

if shown is not None:
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.source_layer in shown and props.source_datatype == 0
        view.set_layer_properties(layer, props)
        layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
