"""Renders a GDS as a PNG with the kit's layer colours.

usage: klayout -zz -r tools/layout_png.py -rd gds=FILE.gds -rd png=FILE.png [-rd width=PIXELS]
"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit(__doc__)
width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
