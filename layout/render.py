# ---------------------------------------------------------------------------
# render.py   writes doc/core_layout.png from the drawn core
# ---------------------------------------------------------------------------

import os

import pya

SOURCE  = "build/layout/core.gds"
PICTURE = "doc/core_layout.png"
WIDTH   = 1000                  # pixels; the height follows the cell
LAYERS  = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

cell = view.cellview(0).layout().top_cell()
box = cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PICTURE, WIDTH, height, 0, 1, 0, box, False)
