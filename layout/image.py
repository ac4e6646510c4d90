"""Writes a picture of the drawn lh_dcmp for the documentation."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(sys.argv[3])
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, 1200, int(1200 * (box.height() + 4) / (box.width() + 4)))
