# KLayout script: doc/layout.png from the bank's GDS, the whole bank turned on its side
# and one sampling cell enlarged 16 times below it.
# klayout -zz -r layout/png.py -rd gds=build/layout/bank.gds -rd png=doc/layout.png
import os
import sys

import pya

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CELL_MAGNIFICATION = 16
WIDTH = 1600

layout = pya.Layout()
layout.read(gds)
bank = layout.cell("bank")
cell = layout.cell("cell")
if bank is None or cell is None:
    print("layout/png.py: no bank or cell in " + gds)
    sys.exit(1)

# both views as instances of one new top cell
view = layout.create_cell("layout_png")
bank_box = bank.dbbox()
turn = pya.DCplxTrans(1, 90, False, pya.DVector(bank_box.top, -bank_box.left))
view.insert(pya.DCellInstArray(bank.cell_index(), turn))
turned = turn * bank_box
gap = 0.2 * turned.height()
cell_box = cell.dbbox()
enlarge = pya.DCplxTrans(CELL_MAGNIFICATION, 0, False,
                         pya.DVector(turned.left - CELL_MAGNIFICATION * cell_box.left,
                                     turned.bottom - gap - CELL_MAGNIFICATION * cell_box.top))
view.insert(pya.DCellInstArray(cell.cell_index(), enlarge))

layout_view = pya.LayoutView()
index = layout_view.show_layout(layout, False)
layout_view.active_cellview().cell = view
layout_view.load_layer_props(LYP)
layout_view.max_hier()
layout_view.set_config("background-color", "#ffffff")
layout_view.set_config("grid-visible", "false")
layout_view.set_config("text-visible", "false")
layout_view.zoom_fit()
extent = view.dbbox()
height = int(WIDTH * extent.height() / extent.width()) + 20
layout_view.save_image_with_options(png, WIDTH, height, 0, 1, 0, extent.enlarged(5, 5), False)
