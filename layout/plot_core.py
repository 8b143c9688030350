# ----------------------------------------------------------------------------
# plot_core.py    writes doc/seam_core.png from the drawn core
# ----------------------------------------------------------------------------

import os

import klayout.db as db
import klayout.lay as lay

GDS        = globals().get("gds", "build/layout/seam_core.gds")
PNG        = globals().get("png", "doc/seam_core.png")
WIDTH      = int(globals().get("width", 440))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers worth seeing at this scale: Activ, GatPoly, PolyRes, NWell, Metal1 to 5, MIM, TopMetal1
SHOWN = {1, 5, 128, 31, 8, 10, 30, 50, 67, 36, 126}

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.visible = properties.source_layer in SHOWN and properties.source_datatype == 0
    view.set_layer_properties(layers, properties)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 1, 2, 0, box, False)
print(f"{PNG}: core {box.width() - 4:.2f} x {box.height() - 4:.2f} um")
