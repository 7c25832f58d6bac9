# Layout picture for KLayout
#
# Run as: klayout -zz -rd gds=build/gds/NAME.gds -rd png=doc/img/NAME.png -r scripts/picture.py

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise RuntimeError("give -rd gds=FILE -rd png=FILE")
if not os.path.exists(gds):
    raise RuntimeError(f"{gds}: no such layout")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
width = 1600
height = max(200, round(width * box.height() / box.width() * 1.1))
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.05))
view.save_image(png, width, height)
print(f"picture: {png} ({width} x {height})")
