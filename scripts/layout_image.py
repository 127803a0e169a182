#---------------------------------------------------------------------
# layout_image.py  Generates the picture of one drawn block
#---------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 2:
    sys.exit("usage: layout_image.py CELL")
CELL = sys.argv[1]
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/img/{CELL}_layout.png"
WIDTH = 900

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
print(f"wrote {PNG}, {WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB")
