# Generated doc/qvco_core_layout.png: run as klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(189, 4), (111, 0)}  # cell outline and resistor marker

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(TECH):
    view.load_layer_props(TECH)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1800)
