# ============================================================================
# plot_layout.py -- PNG of a drawn cell for the datasheet
# ============================================================================
# Run inside KLayout: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")
WIDTH = 900
HEIGHT = 700

gds = globals()["gds"]
png = globals()["png"]

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
