# Writes the layout picture of the datasheet, doc/lna_core.png, from the built GDS.
import os
import sys

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# the kit cells' own device texts hide the port labels
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer in (51, 63):
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()

view.zoom_fit()
view.save_image(sys.argv[2], 1400, 440)
