# Layout picture of the drawn core
#
# Renders build/layout/moltro_core.gds with the kit's layer colours into doc/core.png.
# Run as: klayout -b -r doc/layout_picture.py [-rd gds=...] [-rd png=...] [-rd width=...]
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/moltro_core.gds")
png = globals().get("png", "doc/core.png")
width = int(globals().get("width", "900"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout and the kit's colours
print(f"layout_picture: reading {gds}")
if not os.path.exists(gds):
    raise SystemExit(f"layout_picture: {gds} is missing; run make layout first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_picture: wrote {png}, {width} x {height} pixels")
