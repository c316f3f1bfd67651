# ------------------------------------------------------------------------------
# png.py  picture of a layout, KLayout in batch mode
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

# ---- arguments ---------------------------------------------------------------

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---- render ------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} px of {box.width():.1f} x {box.height():.1f} um")
