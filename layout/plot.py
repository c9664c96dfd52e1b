# ---------------------------------------------------------------------------------------------
# plot.py: picture of a drawn layout
# ---------------------------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS -rd height=PIXELS]
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  (set by -rd)
view.max_hier()
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for layer in view.each_layer():
    if layer.source_layer in (51, 63):
        layer.visible = False  # the PCells' device names and heat markers
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(globals().get("width", 560)), int(globals().get("height", 1000)))  # noqa: F821
