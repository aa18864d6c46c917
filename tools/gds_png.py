import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, globals().get("gds") or "build/gds/ramis_cmp.gds")
PNG = os.path.join(ROOT, globals().get("png") or "doc/ramis_cmp_layout.png")
WIDTH = int(globals().get("width") or 1200)
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    print(f"gds_png: missing {GDS}", file=sys.stderr)
    sys.exit(1)

view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.isfile(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image_with_options(PNG, WIDTH, height, 1, 2, 0, db.DBox(), False)
print(f"gds_png: {os.path.relpath(PNG, ROOT)}, {WIDTH} x {height}, {os.path.getsize(PNG) // 1024} kB")
