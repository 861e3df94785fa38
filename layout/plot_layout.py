import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
