"""Draw a GDS as a small PNG for the documents: klayout -b -r scripts/layout_png.py -rd gds=IN -rd png=OUT"""

import os

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, the routing metals and the MIM plates; implants and markers only clutter
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
WIDTH = 1000

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()) + 20)  # noqa: F821
