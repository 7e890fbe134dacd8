import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} is missing")

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
if os.path.isfile(layer_properties):
    view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
