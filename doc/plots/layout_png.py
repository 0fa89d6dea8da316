# ============================================================================
# layout_png.py    PNG pictures of the drawn columns
# ============================================================================
# usage: $PYTHON_EXE doc/plots/layout_png.py GDS CELL PNG

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
layout = view.cellview(index).layout()
column = layout.cell(cell)
if column is None:
    sys.exit(f"{gds} has no cell {cell}")

# The column is tall and narrow, so it is drawn lying on its side, with the
# sense amplifier on the left.
lying = layout.create_cell(cell + "_lying")
lying.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
view.select_cell(lying.cell_index(), index)
view.max_hier()
box = lying.dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
width = 1600
view.save_image(png, width, int(width * (box.height() + 1) / (box.width() + 1)))
