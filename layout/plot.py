# ==============================================================================
# plot.py
# Picture of the drawn comparator for the datasheet
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SCALE  = 10       # pixels per um

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/comparator_layout.png"

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

bbox = view.active_cellview().cell.dbbox()
view.zoom_box(bbox.enlarged(1.0, 1.0))
width  = int((bbox.width() + 2.0) * SCALE)
height = int((bbox.height() + 2.0) * SCALE)
view.save_image(target, width, height)
print(f"{target}: {width} x {height} pixels")
