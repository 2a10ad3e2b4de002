# PNG of a drawn block with the kit's layer colours, for doc/plots
#   klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/sampler.gds -rd png=doc/plots/sampler_layout.png
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("plot_layout: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: {gds} is missing: run make layout")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"plot_layout: {layers} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 600)
