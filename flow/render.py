import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 800
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}: run make flow first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
view.save_image(png, int(size * box.width() / box.height()), size)
