# ------------------------------------------------------------------------------
# routed_png.py  picture of the routed controller from its GDS
# ------------------------------------------------------------------------------
# klayout -zz -r flow/routed_png.py -rd gds=6_final.gds -rd png=out.png
import os
import sys

import pya

PIXELS = 600

if not os.path.isfile(gds):  # noqa: F821 (set by klayout -rd)
    sys.exit(f"routed_png: missing {gds}")  # noqa: F821

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, PIXELS, PIXELS)  # noqa: F821
