# ------------------------------------------------------------------------
# render.py                picture of the core layout
# ------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/arbquad_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"{top.name}: {box.width():.2f} um by {box.height():.2f} um, "
      f"{box.width() * box.height():.0f} um2")
