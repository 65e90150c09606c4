import os
import sys

import klayout.db as db
import klayout.lay as lay

# Run as: klayout -zz -r layout/render.py -rd gds=build/layout/dll_slave_line.gds -rd png=doc/img/dll_slave_line.png
# PNG of a drawn block with the kit's layer colours, for the docs.

GDS = globals().get("gds")
PNG = globals().get("png")
if not GDS or not PNG:
    sys.exit("render.py: give -rd gds=FILE.gds -rd png=FILE.png")
if not os.path.isfile(GDS):
    sys.exit("render.py: no layout %s; run make layout" % GDS)
LYP = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(LYP):
    sys.exit("render.py: no layer properties %s; set KLAYOUT_PATH to the kit's klayout folder" % LYP)

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
width = int(globals().get("width") or 900)
height = max(200, int(width * bbox.height() / bbox.width()) + 40)
tmp = PNG[:-4] + ".tmp.png"
view.save_image(tmp, width, height)
os.replace(tmp, PNG)
print("%s: %d x %d px" % (PNG, width, height))
